* supply_buffer: rail follower

.subckt supply_buffer vpp vss ref out sense en en_b hold ibias vref

* supply switch
* 800/0.5 drops about 80 mV at 10 mA with vpp at 3.0 V and leaks under 1 nA when open
* It is drawn as eight fingers of 100 um, as tall as the follower.
xsw1 drain en_b vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.6 ps=200.6
xsw2 drain en_b vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.6 ps=200.6
xsw3 drain en_b vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.6 ps=200.6
xsw4 drain en_b vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.6 ps=200.6
xsw5 drain en_b vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.6 ps=200.6
xsw6 drain en_b vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.6 ps=200.6
xsw7 drain en_b vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.6 ps=200.6
xsw8 drain en_b vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.6 ps=200.6

* amplifier supply switch
* The native input pair conducts at zero gate drive, so the amplifier and clamp supply
* is cut in power-down to stop a path from vpp through the pair into the grounded gate.
xsw_amp vpp_amp en_b vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* follower
* 2000/1 needs 2.46 V of gate for 1.8 V out at 10 mA, ss and -40 C (body effect included)
xf1 drain gate out vss sky130_fd_pr__nfet_05v0_nvt w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
xf2 drain gate out vss sky130_fd_pr__nfet_05v0_nvt w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
xf3 drain gate out vss sky130_fd_pr__nfet_05v0_nvt w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
xf4 drain gate out vss sky130_fd_pr__nfet_05v0_nvt w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
xf5 drain gate out vss sky130_fd_pr__nfet_05v0_nvt w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
xf6 drain gate out vss sky130_fd_pr__nfet_05v0_nvt w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
xf7 drain gate out vss sky130_fd_pr__nfet_05v0_nvt w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
xf8 drain gate out vss sky130_fd_pr__nfet_05v0_nvt w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
xf9 drain gate out vss sky130_fd_pr__nfet_05v0_nvt w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
xf10 drain gate out vss sky130_fd_pr__nfet_05v0_nvt w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
xf11 drain gate out vss sky130_fd_pr__nfet_05v0_nvt w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
xf12 drain gate out vss sky130_fd_pr__nfet_05v0_nvt w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
xf13 drain gate out vss sky130_fd_pr__nfet_05v0_nvt w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
xf14 drain gate out vss sky130_fd_pr__nfet_05v0_nvt w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
xf15 drain gate out vss sky130_fd_pr__nfet_05v0_nvt w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
xf16 drain gate out vss sky130_fd_pr__nfet_05v0_nvt w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
xf17 drain gate out vss sky130_fd_pr__nfet_05v0_nvt w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
xf18 drain gate out vss sky130_fd_pr__nfet_05v0_nvt w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
xf19 drain gate out vss sky130_fd_pr__nfet_05v0_nvt w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
xf20 drain gate out vss sky130_fd_pr__nfet_05v0_nvt w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6

* error amplifier
* 40/5 native pair leaves the tail at 0.42 V with ref at 0.8 V, ss and -40 C. The usual
* 0.6 V is out of reach there because of the native Vgs with body effect. 200 um2 per side
* gives 0.6 to 0.7 mV of offset sigma.
xin_ref mirror ref tail vss sky130_fd_pr__nfet_05v0_nvt w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xin_fb gate feedback tail vss sky130_fd_pr__nfet_05v0_nvt w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 24/6 mirror sits 0.13 V above the follower gate at tt with ref 1.35 V. Exact centring
* needs W/L near 2, which puts the output device near triode at 3.0 V with ref 1.8 V.
xld_diode mirror mirror vpp_amp vpp_amp sky130_fd_pr__pfet_g5v0d10v5 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
xld_out gate mirror vpp_amp vpp_amp sky130_fd_pr__pfet_g5v0d10v5 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
* 20 uA tail sets the gate slew for start-up within 0.3 us
xtail1 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail2 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* compensation
* 1.8 pF dominant pole, with about 2 pF of follower gate capacitance in parallel
xcc gate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* feedback lead
* The amplifier senses the rail through 50 kOhm at low frequency and the follower gate through
* 0.4 pF above about 8 MHz, which bypasses the output pole of the 75 pF rail at light load.
* The resistor returns on sense, a line of its own that the macro ties to the rail at the load, so
* the drop along the rail's strap does not offset it. The line carries only the input pair's gate current.
xrf sense feedback vss sky130_fd_pr__res_high_po w=0.35 l=50
xcf gate feedback sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* bleeder
* 100 uA sets the lightest load for the phase margin at ref 0.8 V and lets the rail follow ref down.
* 80 uA took 1.02 us to follow a 0.5 V fall at ss, -40 C, where the bias current is lowest.
xbl_en out en bleed vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbl1 bleed ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbl2 bleed ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbl3 bleed ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbl4 bleed ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbl5 bleed ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbl6 bleed ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbl7 bleed ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbl8 bleed ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbl9 bleed ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbl10 bleed ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* power-down pull-downs
* hold keeps the follower gate low from power-down until vref is ready, while the amplifier and the
* clamp comparator are already biased. Waking the comparator with vref already up kicked vref by up
* to 0.6 V through the gate of xcl_ref.
xpd_gate gate hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpd_out out en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* clamp comparator
* 20 uA pair compares the tap with vref. Both drains sit one pMOS diode below vpp_amp, so the pair
* is balanced at the threshold.
xcl_tail1 ctail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcl_tail2 ctail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 10/1 keeps the channel charge small. When the rail trips the clamp, xcl_ref turns off and its gate
* charge lifts vref, by 20 to 30 mV with a 20/2 pair, which let a rail woken into a settled vref
* reach 1.99 V at ff, 85 C. The pair's offset sigma is 3.7 mV.
xcl_sense sensed tap ctail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcl_ref refd vref ctail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcl_sense_load sensed sensed vpp_amp vpp_amp sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcl_ref_load refd refd vpp_amp vpp_amp sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcl_copy excess sensed vpp_amp vpp_amp sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Only the part of the sense-side current above 10 uA reaches the diode, so the clamp
* draws nothing below its threshold and cannot add offset in normal operation.
xcl_offset excess ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1:8 copy onto the follower gate. Short devices keep the excess node fast. A 1:16 copy kept
* the unloaded rail in an 11 MHz limit cycle at fs and 85 C.
xcl_diode excess excess vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcl_pull gate excess pull_source vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* vref gates the pull, so the clamp cannot hold the follower gate down while vref is still low at wake-up
xcl_ready pull_source vref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* clamp divider
* The tap is about 0.99 of out, and the clamp holds a rail whose input is at vpp at 1.87 to 1.89 V.
* With a 3.5 um top resistor (1.89 to 1.92 V) the drawn clamp, whose nets carry 20 to 30 fF of wiring,
* let a rail woken with its input at vpp peak at 1.99 to 2.00 V at ff, 85 C.
xr_top out tap vss sky130_fd_pr__res_high_po w=0.35 l=1
xr_bottom tap vss vss sky130_fd_pr__res_high_po w=0.35 l=171

.ends supply_buffer
