* qbias: Q-tuning current

.subckt qbias vpp vddq vddm vss ibias en

* common-mode reference on vddq
* unit inverter shorted as in the master's cells, so vc tracks their output level
xn_ref vc vc vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp_ref vc vc vddq vddq sky130_fd_pr__pfet_01v8_lvt w=18 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58

* overdrive replica string
* Unit lvt diodes at a few uA leave nearly all of vddq - vtn - abs(vtp) across the resistor.
xp_str str_p str_p vddq vddq sky130_fd_pr__pfet_01v8_lvt w=108 l=1 ad=31.32 as=31.32 pd=216.58 ps=216.58
xr_str1 str_p str_1 vss sky130_fd_pr__res_high_po w=0.5 l=30
xr_str2 str_1 str_2 vss sky130_fd_pr__res_high_po w=0.5 l=30
xr_str3 str_2 str_3 vss sky130_fd_pr__res_high_po w=0.5 l=30
xr_str4 str_3 str_4 vss sky130_fd_pr__res_high_po w=0.5 l=30
xr_str5 str_4 str_5 vss sky130_fd_pr__res_high_po w=0.5 l=30
xr_str6 str_5 str_6 vss sky130_fd_pr__res_high_po w=0.5 l=30
xr_str7 str_6 str_7 vss sky130_fd_pr__res_high_po w=0.5 l=30
xr_str8 str_7 str_8 vss sky130_fd_pr__res_high_po w=0.5 l=30
xr_str9 str_8 str_9 vss sky130_fd_pr__res_high_po w=0.5 l=30
xr_str10 str_9 str_10 vss sky130_fd_pr__res_high_po w=0.5 l=30
xr_str11 str_10 str_n vss sky130_fd_pr__res_high_po w=0.5 l=30
xn_str str_n str_n vss vss sky130_fd_pr__nfet_01v8_lvt w=36 l=1 ad=10.44 as=10.44 pd=72.58 ps=72.58

* vb ladder centred on vc
* A copy of the string carries the mirrored string current, so both mirrors sit at the string's own
* drain voltages and only their residual mismatch flows into vc. Vb is 2 of the 10 units.
xp_vb lad_p str_p vddq vddq sky130_fd_pr__pfet_01v8_lvt w=108 l=1 ad=31.32 as=31.32 pd=216.58 ps=216.58
xr_lad1 lad_p lad_1 vss sky130_fd_pr__res_high_po w=0.5 l=30
xr_lad2 lad_1 lad_2 vss sky130_fd_pr__res_high_po w=0.5 l=30
xr_lad3 lad_2 vb_p vss sky130_fd_pr__res_high_po w=0.5 l=30
xr_lad4 vb_p lad_3 vss sky130_fd_pr__res_high_po w=0.5 l=30
xr_lad5 lad_3 vc vss sky130_fd_pr__res_high_po w=0.5 l=30
xr_lad6 vc lad_4 vss sky130_fd_pr__res_high_po w=0.5 l=30
xr_lad7 lad_4 vb_n vss sky130_fd_pr__res_high_po w=0.5 l=30
xr_lad8 vb_n lad_5 vss sky130_fd_pr__res_high_po w=0.5 l=30
xr_lad9 lad_5 lad_6 vss sky130_fd_pr__res_high_po w=0.5 l=30
xr_lad10 lad_6 lad_n vss sky130_fd_pr__res_high_po w=0.5 l=30
xn_vb lad_n str_n vss vss sky130_fd_pr__nfet_01v8_lvt w=36 l=1 ad=10.44 as=10.44 pd=72.58 ps=72.58

* replica pair on vrep
xn_pair_p pair_out vb_p vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp_pair_p pair_out vb_p vrep vrep sky130_fd_pr__pfet_01v8_lvt w=18 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58
xn_pair_n pair_out vb_n vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp_pair_n pair_out vb_n vrep vrep sky130_fd_pr__pfet_01v8_lvt w=18 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58

* pass device and x4 copy into vddm
xp_pass vrep gate vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=150 l=1 ad=43.5 as=43.5 pd=300.58 ps=300.58
xp_copy1 vddm gate vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=150 l=1 ad=43.5 as=43.5 pd=300.58 ps=300.58
xp_copy2 vddm gate vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=150 l=1 ad=43.5 as=43.5 pd=300.58 ps=300.58
xp_copy3 vddm gate vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=150 l=1 ad=43.5 as=43.5 pd=300.58 ps=300.58
xp_copy4 vddm gate vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=150 l=1 ad=43.5 as=43.5 pd=300.58 ps=300.58

* minimum load
* One sink on vrep keeps the pass device in moderate inversion at the bottom of the range, so the
* regulation loop keeps its second pole. Four matched sinks on vddm take its copy back out.
xn_min vrep ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_min1 vddm ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_min2 vddm ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_min3 vddm ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_min4 vddm ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* error amplifier
* Native input pair, so the inputs work down to 0.8 V. The mirror runs at the pass device's
* current density near 100 uA, which centres it on the pass gate and keeps the systematic offset low.
xn_tail tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_in_fb amp_mir vrep tail vss sky130_fd_pr__nfet_05v0_nvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xn_in_ref gate vddq tail vss sky130_fd_pr__nfet_05v0_nvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xp_mir amp_mir amp_mir vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp_out gate amp_mir vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Miller compensation
* The series resistor sits above 1/gm of the pass device at its lightest load, so the zero stays
* in the left half plane down to vddq = 0.8 V.
xc_comp gate comp sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
xr_comp comp vrep vss sky130_fd_pr__res_high_po w=1 l=15

* power-down
xp_en_b en_b en vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_en_b en_b en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_off gate en vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_off_rep vrep en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_off_dd vddm en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends qbias
