* pd_shift: power-down level shifter

.subckt pd_shift vccd vpp vss pd en en_b

* pd inverter on vccd
* Thick-oxide devices switch at 1.62 V of gate drive and survive a vccd above 1.8 V.
xnin pd_b pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpin pd_b pd vccd vccd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled shifter on vpp
* Wide pull-downs against narrow long pull-ups flip the latch at ss, -40 C with 1.62 V of drive.
xnset hold pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnclr hold_b pd_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpset hold hold_b vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xpclr hold_b hold vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58

* default to power-down without vccd
* A weak pull-up holds hold_b high when both pull-downs are off. Its gate on vccd makes it weakest
* while vccd is present, where it only adds a few hundred nA against the clear device.
xpdef hold_b vccd vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* drivers for 1 pF
xnen en hold_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpen en hold_b vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnenb en_b en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpenb en_b en vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends pd_shift
