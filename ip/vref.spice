* vref: clamp reference and its ready signal

.subckt vref vpp vss en vref ready ready_b

* invert the enable
xinp en_b en vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinn en_b en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* mirror the branch current
* At a given current the mirror's mismatch falls with gate length alone, so the length is the longest
* that the kit's models bin. The width leaves the output copy in saturation at 3.0 V, -40 C.
xp_a node_a gate vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp_b node_b gate vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp_out1 vref gate vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp_out2 vref gate vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
* The tail copy need not match, so it is short and keeps the gate node light.
xp_tail tail_bias gate vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=5 ad=0.35 as=0.35 pd=2.98 ps=2.98

* branch a
* 5% more resistance than branch b leaves the amplifier no balanced state with both pnps off.
xrc_a node_a vss vss sky130_fd_pr__res_high_po w=1.41 l=1072
xq_a vss vss node_a sky130_fd_pr__pnp_05v5_W3p40L3p40
* 0.3 pF makes node a lag as node b does while the pnp emitters of branch b charge through the PTAT
* resistor. Without it the amplifier overdrove the mirror at the start and vref peaked near 2.4 V.
xc_a node_a vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* branch b
* 24 pnps, a 5 by 5 array around xq_a, give 82 mV of delta Vbe, so 1 mV of amplifier offset moves
* vref by 12 mV. 1017 um to vss against 159 um in series with the pnps sets the temperature
* coefficient of the branch current near zero.
xrc_b node_b vss vss sky130_fd_pr__res_high_po w=1.41 l=1017
xr_ptat node_b emit_b vss sky130_fd_pr__res_high_po w=1.41 l=159
xq_b1 vss vss emit_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_b2 vss vss emit_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_b3 vss vss emit_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_b4 vss vss emit_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_b5 vss vss emit_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_b6 vss vss emit_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_b7 vss vss emit_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_b8 vss vss emit_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_b9 vss vss emit_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_b10 vss vss emit_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_b11 vss vss emit_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_b12 vss vss emit_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_b13 vss vss emit_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_b14 vss vss emit_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_b15 vss vss emit_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_b16 vss vss emit_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_b17 vss vss emit_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_b18 vss vss emit_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_b19 vss vss emit_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_b20 vss vss emit_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_b21 vss vss emit_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_b22 vss vss emit_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_b23 vss vss emit_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_b24 vss vss emit_b sky130_fd_pr__pnp_05v5_W3p40L3p40

* output
* two copies into 174 kOhm give 1.835 V at tt
xr_out vref vss vss sky130_fd_pr__res_high_po w=1.41 l=757

* error amplifier
* The pair takes the branch nodes directly. A series resistor to lift its inputs would turn mirror
* mismatch into offset. 260 um2 of native gate per side gives 0.37 mV of offset sigma, and a larger
* pair loads the branch nodes and costs phase margin.
xin_b mirror node_b tail vss sky130_fd_pr__nfet_05v0_nvt w=26 l=10 ad=7.54 as=7.54 pd=52.58 ps=52.58
xin_a gate node_a tail vss sky130_fd_pr__nfet_05v0_nvt w=26 l=10 ad=7.54 as=7.54 pd=52.58 ps=52.58
* The load offset is divided by about ten at the input. Longer loads lower the mirror pole.
xld_diode mirror mirror vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xld_out gate mirror vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtail_diode tail_bias tail_bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail tail tail_bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up
* kick pulls the mirror gate down until the amplifier tail carries current. 67 kOhm limits the pull,
* so the gate is fast at ss, 85 C and passes its final level by little at ff, -40 C.
xsu1 kick en_b pull_up vpp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu2 pull_up en_b vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsense kick tail_bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkick kick_drain kick vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr_kick gate kick_drain vss sky130_fd_pr__res_high_po w=0.35 l=67

* ready delay
* A copy of the branch current charges 1.5 pF from the moment the core runs, so ready follows the
* reference's own start and rises after vref has settled. The copy stops once the ramp reaches vpp.
xp_ready ramp gate vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=5 ad=0.35 as=0.35 pd=2.98 ps=2.98
xc_ready ramp vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xready_reset ramp en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* square the ramp
* Long first-stage devices limit the current while the slow ramp crosses the threshold.
xsq_p ramp_b ramp vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsq_n ramp_b ramp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xready_p ready ramp_b vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xready_n ready ramp_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* invert ready
xready_b_p ready_b ready vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xready_b_n ready_b ready vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-down
xoff_gate gate en vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_kick kick en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_tail tail_bias en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends vref
