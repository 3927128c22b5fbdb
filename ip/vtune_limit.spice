* vtune_limit: input limit of buffer B

.subckt vtune_limit vpp vss ready ibias vref vtune limited

* series resistor
* 20 kOhm bounds the clamp current at 90 uA with the pin tied straight to vpp, and adds only about
* 15 ns to the input. In normal operation only the pull-down's 1 uA flows through it, which sets
* limited about 20 mV below the pin.
xr_series vtune limited vss sky130_fd_pr__res_high_po w=0.5 l=29.6

* error amplifier
* 20 uA pair compares limited with vref. 52 kOhm between the two tail halves cuts the
* transconductance to about 35 uS, so 0.5 pF on the output puts the loop crossing at 1 to 6 MHz with
* about 90 degrees of margin, while the whole tail still slews the output at 40 V/us.
xtail_lim tail_lim ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail_ref tail_ref ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr_degen tail_lim tail_ref vss sky130_fd_pr__res_high_po w=0.5 l=80
* 10/1 draws half the charge from the pin that a 20/2 pair did when its tail starts at wake-up,
* for 2.6 mV of offset sigma on each side.
xin_lim out limited tail_lim vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xin_ref mirror vref tail_ref vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* long mirror keeps the systematic offset within a few mV up to vpp 3.6 V
xld_diode mirror mirror vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xld_out out mirror vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc_out out vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* level shift
* The amplifier output cannot fall below its tail, so a source follower brings the clamp gate down
* to where the clamp conducts at ss and -40 C.
xshift vpp out gate vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xshift_sink gate ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* clamp
* A pMOS follower in its own well holds limited one Vgs above gate. Its low source impedance keeps
* the loop single-pole, and it sinks the pin's full current at once when it turns on.
xclamp drain gate limited limited sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* The switch opens the clamp until vref is ready. Buffer B waits for the same signal, so a pin held
* above the range cannot reach vddq before the clamp acts.
xswitch drain ready vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* power-down
* Hold the amplifier output at vpp until vref is ready, so the clamp starts off and draws nothing
* from a pin within its range. A clamp that started on pulled limited to about 1.15 V and drew 13 to
* 33 uA from the pin until vref was up. The clamp gate is left to the level shift: held at vpp as
* well, it fell by 1.6 V at release and pulled limited down by 140 mV through the clamp's gate.
xoff_out out ready vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends vtune_limit
