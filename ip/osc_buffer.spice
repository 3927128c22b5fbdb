* osc_buffer: master oscillator output buffer

.subckt osc_buffer osc_p osc_n y_p y_n vccd vss ibias pd osc_out

* pd inverter
* l=0.18 or more on each pMOS that holds off vccd in power-down: at l=0.15 each um leaks about
* 60 nA at ff, 85 C
xpd_n pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd_p pd_b pd vccd vccd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26

* bias copy onto vccd
* same size as the bias diode, about 10 uA
xcopy pbias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref pbias pbias vccd vccd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* half copy, 5 uA into the tail diode
xnbias_src nbias pbias vccd vccd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bias off in power-down
xoff_pbias pbias pd_b vccd vccd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_nbias nbias pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* comparator on osc_p and osc_n
* The lvt loads leak about 0.7 uA each at ff, 85 C with no gate drive, so each comparator has its own
* rail behind a standard-threshold switch that opens in power-down. 16/0.25 drops under 10 mV at 25 uA.
xa_rail a_rail pd vccd vccd sky130_fd_pr__pfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58
* Native pair, because the master's common mode runs from 0.4 to 0.9 V. 2/0.5 keeps the load on each
* master node near 3 fF.
xa_in_p a_left osc_p a_tail vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa_in_n a_right osc_n a_tail vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 10 uA tail, still saturated at the lowest common mode, where its drain sits near 0.36 V
xa_tail a_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 8/0.5 lvt diodes leave 0.13 V across the pair with the common mode at 0.89 V and 1.62 V, ss, -40 C.
* 4/1 diodes of the same area left 34 mV there.
xa_load_l a_left a_left a_rail a_rail sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xa_load_r a_right a_right a_rail a_rail sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 1:1 mirrors onto a_out, so both drains of the pair swing alike and load the master alike
xa_mir_l a_mid a_left a_rail a_rail sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xa_mid a_mid a_mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa_down a_out a_mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa_up a_out a_right a_rail a_rail sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xa_off a_out pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* small first inverter, light load on a_out
xa_inv_n a_inv a_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xa_inv_p a_inv a_out vccd vccd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* gate with pd_b, high in power-down
xa_nand_n1 a_nand a_inv a_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa_nand_n2 a_stack pd_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa_nand_p1 a_nand a_inv vccd vccd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa_nand_p2 a_nand pd_b vccd vccd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output driver
* 2/6 gives edges within 0.4 ns into 100 fF at 1.62 V, ss, -40 C
xdrv_n osc_out a_nand vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrv_p osc_out a_nand vccd vccd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58

* dummy comparator on y_p and y_n
* A copy of the input stage and its mirrors, so the four master nodes carry the same load. Its
* output is a diode and never switches, which would otherwise add edges to every macro transient.
xb_rail b_rail pd vccd vccd sky130_fd_pr__pfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58
xb_in_p b_left y_p b_tail vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb_in_n b_right y_n b_tail vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb_tail b_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb_load_l b_left b_left b_rail b_rail sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xb_load_r b_right b_right b_rail b_rail sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xb_mir_l b_mid b_left b_rail b_rail sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xb_mid b_mid b_mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb_up b_out b_right b_rail b_rail sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xb_down b_out b_out vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends osc_buffer
