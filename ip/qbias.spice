* qbias: Q-tuning current

.subckt qbias vpp vddq vddm vss ibias en

* common-mode reference
* A shorted unit inverter on vddq gives the output level vc of the master's inverters.
xn_ref vc vc vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp_ref vc vc vddq vddq sky130_fd_pr__pfet_01v8_lvt w=36 l=1 ad=10.44 as=10.44 pd=72.58 ps=72.58

* overdrive replica string
* The lvt diodes are wide and run at a few uA, so the 11 units carry nearly all of
* vddq - vtn - abs(vtp), also where the master's inverters are in weak inversion.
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
* Both ends mirror the string current, and the ladder spans nearly the string's own voltage, so each
* mirror sits close to its diode's drain voltage and vb_p, vb_n stay symmetric about vc.
* Vb is 1 of the string's 11 units, about 0.1 of the master's overdrive sum. A larger Vb raises the
* master's amplitude, and its cells then settle several mV away from the filter's small-signal
* lossless point.
xp_vb lad_p str_p vddq vddq sky130_fd_pr__pfet_01v8_lvt w=108 l=1 ad=31.32 as=31.32 pd=216.58 ps=216.58
xr_lad1 lad_p lad_1 vss sky130_fd_pr__res_high_po w=0.5 l=30
xr_lad2 lad_1 lad_2 vss sky130_fd_pr__res_high_po w=0.5 l=30
xr_lad3 lad_2 lad_3 vss sky130_fd_pr__res_high_po w=0.5 l=30
xr_lad4 lad_3 vb_p vss sky130_fd_pr__res_high_po w=0.5 l=30
xr_lad5 vb_p vc vss sky130_fd_pr__res_high_po w=0.5 l=30
xr_lad6 vc vb_n vss sky130_fd_pr__res_high_po w=0.5 l=30
xr_lad7 vb_n lad_4 vss sky130_fd_pr__res_high_po w=0.5 l=30
xr_lad8 lad_4 lad_5 vss sky130_fd_pr__res_high_po w=0.5 l=30
xr_lad9 lad_5 lad_6 vss sky130_fd_pr__res_high_po w=0.5 l=30
xr_lad10 lad_6 lad_n vss sky130_fd_pr__res_high_po w=0.5 l=30
xn_vb lad_n str_n vss vss sky130_fd_pr__nfet_01v8_lvt w=36 l=1 ad=10.44 as=10.44 pd=72.58 ps=72.58

* replica pair on vrep
* matched to the master's inverters on vddm, outputs tied at the pair's own common-mode level
xn_pair_p pair_out vb_p vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp_pair_p pair_out vb_p vrep vrep sky130_fd_pr__pfet_01v8_lvt w=36 l=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
xn_pair_n pair_out vb_n vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp_pair_n pair_out vb_n vrep vrep sky130_fd_pr__pfet_01v8_lvt w=36 l=1 ad=10.44 as=10.44 pd=72.58 ps=72.58

* pass device and x4 copy into vddm
* L = 1 um holds the copy ratio within 0.5% for vddm 40 mV off vrep once the pair draws 10 uA.
* The width keeps the pass gate within 1.5 V of vpp at 0.5 mA in the slow corners, which leaves
* the amplifier's input pair its headroom at vddq = 1.8 V.
xp_pass vrep gate vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=150 l=1 ad=43.5 as=43.5 pd=300.58 ps=300.58
xp_copy1 vddm gate vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=150 l=1 ad=43.5 as=43.5 pd=300.58 ps=300.58
xp_copy2 vddm gate vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=150 l=1 ad=43.5 as=43.5 pd=300.58 ps=300.58
xp_copy3 vddm gate vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=150 l=1 ad=43.5 as=43.5 pd=300.58 ps=300.58
xp_copy4 vddm gate vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=150 l=1 ad=43.5 as=43.5 pd=300.58 ps=300.58

* minimum load
* About 5 uA on vrep keeps gm of the pass device, and with it the regulation loop's second pole,
* up when the pair draws nanoamps at vddq = 0.8 V. Four matched sinks on vddm take its copy back out.
xn_min vrep ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_min1 vddm ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_min2 vddm ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_min3 vddm ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_min4 vddm ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* error amplifier
* The native input pair works down to vddq = 0.8 V. The mirror matches the pass device's current
* density near 200 uA, which centres it on the pass gate and keeps the systematic offset near 1 mV.
xn_tail tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_in_fb amp_mir vrep tail vss sky130_fd_pr__nfet_05v0_nvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn_in_ref gate vddq tail vss sky130_fd_pr__nfet_05v0_nvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp_mir amp_mir amp_mir vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp_out gate amp_mir vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58

* Miller compensation
* 1.2 pF is close to a quarter of Cdd, so vddm follows vrep while the pass gate is slewing at wake-up.
* The 15 kOhm resistor sits above 1/gm of the pass device at its lightest load, which keeps the zero
* in the left half plane.
xc_comp gate comp sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
xr_comp comp vrep vss sky130_fd_pr__res_high_po w=1 l=45

* power-down
* en_b inverter, pass gate to vpp, vrep and vddm to vss
xp_en_b en_b en vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_en_b en_b en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_off gate en vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_off_rep vrep en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_off_dd vddm en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends qbias
