* vref: clamp reference

.subckt vref vpp vss en vref

* enable inverter
xinp en_b en vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinn en_b en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* current sources
* 6.4 uA each at tt. The length keeps the output copy, whose drain sits 0.9 V above the branch tops,
* within a few mV of the branch current.
xp_a top_a gate vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_b top_b gate vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_out1 vref gate vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_out2 vref gate vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_tail tail_bias gate vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* branch a
* The extra 6.5 um (4 kOhm) over branch b leaves the amplifier no balanced state with both pnps off.
xrs_a top_a node_a vss sky130_fd_pr__res_high_po w=0.5 l=56.5
xrc_a node_a vss vss sky130_fd_pr__res_high_po w=0.5 l=360
xq_a vss vss node_a sky130_fd_pr__pnp_05v5_W3p40L3p40

* branch b
* 360 um (235 kOhm) to vss against 36.4 um (24 kOhm) in series with the eight pnps sets the
* temperature coefficient of the branch current near zero.
xrs_b top_b node_b vss sky130_fd_pr__res_high_po w=0.5 l=50
xrc_b node_b vss vss sky130_fd_pr__res_high_po w=0.5 l=360
xr_ptat node_b emit_b vss sky130_fd_pr__res_high_po w=0.5 l=36.4
xq_b1 vss vss emit_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_b2 vss vss emit_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_b3 vss vss emit_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_b4 vss vss emit_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_b5 vss vss emit_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_b6 vss vss emit_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_b7 vss vss emit_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_b8 vss vss emit_b sky130_fd_pr__pnp_05v5_W3p40L3p40

* output
* two copies into 141 kOhm give 1.835 V at tt
xr_out vref vss vss sky130_fd_pr__res_high_po w=0.5 l=216.5

* error amplifier
* The native pair still has tail headroom with its inputs at 0.85 V (ff, 85 C). The loads run at the
* current density of the current sources, so the output rests at the mirror gate's level and the
* amplifier has no systematic offset.
xin_b mirror top_b tail vss sky130_fd_pr__nfet_05v0_nvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xin_a gate top_a tail vss sky130_fd_pr__nfet_05v0_nvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xld_diode mirror mirror vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xld_out gate mirror vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_diode tail_bias tail_bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail tail tail_bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* compensation
* 0.5 pF on the mirror gate, against about 10 MHz from the branch tops
xc_gate gate vpp sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5

* start-up
* kick pulls the mirror gate down until the amplifier tail carries current. The long kick device
* limits that pull, so the gate passes its final level by little and vref settles within 0.5 us.
xsu1 kick en_b pull_up vpp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu2 pull_up en_b vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsense kick tail_bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkick gate kick vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42

* power-down
xoff_gate gate en vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_kick kick en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_tail tail_bias en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends vref
