* supply_buffer: rail against its input at 10 mA

.option num_threads=1

* supply
vpp vpp 0 {vdd}

* power-down released at 100 ns, vpp-level drives with 1 ns edges
ven en_source 0 dc 0 pwl(0 0 100n 0 101n {vdd})
ren en_source en 100
ven_b en_b_source 0 dc {vdd} pwl(0 {vdd} 100n {vdd} 101n 0)
ren_b en_b_source en_b 100

* hold lifted once vref is ready, as from the reference
vhold hold_source 0 dc {vdd} pwl(0 {vdd} 300n {vdd} 301n 0)
rhold hold_source hold 100

* bias line: 10 uA into a diode, as the bias block's output
ibias vpp ibias dc 10u
xdiode ibias ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_ibias ibias 0 0.3p

* clamp reference
vvref vref_source 0 dc 1.835
rvref vref_source vref 5k
cw_vref vref 0 0.2p

* input at 1.5 V, from the master node's impedance
vref_in ref_source 0 dc 1.5
rref ref_source ref 1k
cref ref 0 10p

* 75 pF rail of MIM and 10 mA of load at 1.5 V
xc_rail1 out 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65
xc_rail2 out 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65
xc_rail3 out 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65
rload out 0 150

* buffer sensing out at its label
xdut vpp 0 ref out out en en_b hold ibias vref supply_buffer

.control
save v(out) v(ref)
tran 1n 3u 0 1n
meas tran out_v avg v(out) from=2.5u to=3u
meas tran ref_v avg v(ref) from=2.5u to=3u
let tracking_mv = (out_v - ref_v) * 1000
print tracking_mv
.endc
.end
