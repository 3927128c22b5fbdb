// gm_unit: six-inverter transconductor

`include "disciplines.vams"

module gm_unit(inp, inn, outp, outn, vdd, vddq, vss);
    inout inp, inn, outp, outn, vdd, vddq, vss;
    electrical inp, inn, outp, outn, vdd, vddq, vss;
    electrical lag;

    // V-I pair, gm_d = k (vdd - vtn - |vtp|)
    parameter real k = 2.5e-3 from (0:inf);
    parameter real vt = 0.95;
    // relative drop of the V-I current with the square of the input, for HD3; negative where the
    // devices leave square law upwards, as at ss and -40 C
    parameter real cubic = 0.0;

    // shunt pair on vddq less cross pair on vdd, plus the inverters' own output conductance
    parameter real kshunt = 2.4e-3 from [0:inf);
    parameter real kcross = 2.5e-3 from [0:inf);
    parameter real gout = 0.0;
    // third-order output current against the differential output swing, A/V^3, inputs at vc
    parameter real cubic_out = 0.0;

    // common mode held by the load inverters at a share of vdd
    parameter real kcommon = 5e-3 from [0:inf);
    parameter real middle = 0.5 from (0:1);

    // the unit's own capacitance per side, and its excess delay
    parameter real cin = 0.0 from [0:inf);
    parameter real cout = 0.0 from [0:inf);
    parameter real tau = 0.0 from [0:inf);

    real overdrive, overdrive_q, gm, go, vid, vod, vc, common;

    analog begin
        overdrive = V(vdd, vss) - vt;
        overdrive_q = V(vddq, vss) - vt;
        gm = k * overdrive;
        go = kshunt * overdrive_q - kcross * overdrive + gout;

        // excess phase as one pole on the converted input
        vid = V(inp, inn);
        I(lag, vss) <+ V(lag, vss) - vid * (1.0 - cubic * vid * vid);
        I(lag, vss) <+ tau * ddt(V(lag, vss));

        // differential output current into outp, out of outn
        vod = V(outp, outn);
        I(outp, vss) <+ -0.5 * (gm * V(lag, vss) - go * vod) + cubic_out * vod * vod * vod;
        I(outn, vss) <+ 0.5 * (gm * V(lag, vss) - go * vod) - cubic_out * vod * vod * vod;

        // hold the common mode
        vc = middle * V(vdd, vss);
        common = 0.5 * (V(outp, vss) + V(outn, vss));
        I(outp, vss) <+ kcommon * overdrive * (common - vc);
        I(outn, vss) <+ kcommon * overdrive * (common - vc);

        // unit capacitances
        I(inp, vss) <+ cin * ddt(V(inp, vss));
        I(inn, vss) <+ cin * ddt(V(inn, vss));
        I(outp, vss) <+ cout * ddt(V(outp, vss));
        I(outn, vss) <+ cout * ddt(V(outn, vss));
    end
endmodule
