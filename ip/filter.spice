* filter: third-order elliptic gm-C ladder

.subckt filter inp inn outp outn vdd vddq vss

* input, two units for 0 dB passband gain
xg1a inp inn n1p n1n vdd vddq vss gm_cell
xg1b inp inn n1p n1n vdd vddq vss gm_cell

* source termination
xg2 n1p n1n n1n n1p vdd vddq vss gm_cell

* gyrator for the floating inductor
xg3 n1p n1n nlp nln vdd vddq vss gm_cell
xg4 nlp nln n1n n1p vdd vddq vss gm_cell
xg5 outp outn nln nlp vdd vddq vss gm_cell
xg6 nlp nln outp outn vdd vddq vss gm_cell

* load termination
xg7 outp outn outn outp vdd vddq vss gm_cell

* node 1, C1 = 1.2123 gm_d / (2 pi f_edge)
* 2.31 pF of MIM plus 2.52 pF of four cell outputs, two cell inputs and wire
xc1p n1p vss sky130_fd_pr__cap_mim_m3_1 w=33.81 l=33.81
xc1n n1n vss sky130_fd_pr__cap_mim_m3_1 w=33.81 l=33.81

* gyrator node, CL = 1.0283 gm_d / (2 pi f_edge)
* 2.55 pF of MIM plus 1.55 pF of cells and wire
xclp nlp vss sky130_fd_pr__cap_mim_m3_1 w=35.53 l=35.53
xcln nln vss sky130_fd_pr__cap_mim_m3_1 w=35.53 l=35.53

* node 3, C3 = 1.2123 gm_d / (2 pi f_edge)
* 3.26 pF of MIM plus 1.47 pF of cells and wire leaves room for the 100 fF output load
xc3p outp vss sky130_fd_pr__cap_mim_m3_1 w=40.2 l=40.2
xc3n outn vss sky130_fd_pr__cap_mim_m3_1 w=40.2 l=40.2

* notch capacitor C2 = 0.1242 gm_d / (2 pi f_edge)
xc2p n1p outp sky130_fd_pr__cap_mim_m3_1 w=15.57 l=15.57
xc2n n1n outn sky130_fd_pr__cap_mim_m3_1 w=15.57 l=15.57

* estimated wire loads
cw1p n1p vss 30f
cw1n n1n vss 30f
cwlp nlp vss 30f
cwln nln vss 30f
cw3p outp vss 30f
cw3n outn vss 30f

.ends filter
