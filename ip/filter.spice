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
* 19 units, 2.30 pF of MIM, plus 2.52 pF of four cell outputs, two cell inputs and wire
xc1p_1 n1p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc1p_2 n1p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc1p_3 n1p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc1p_4 n1p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc1p_5 n1p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc1p_6 n1p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc1p_7 n1p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc1p_8 n1p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc1p_9 n1p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc1p_10 n1p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc1p_11 n1p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc1p_12 n1p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc1p_13 n1p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc1p_14 n1p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc1p_15 n1p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc1p_16 n1p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc1p_17 n1p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc1p_18 n1p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc1p_19 n1p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc1n_1 n1n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc1n_2 n1n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc1n_3 n1n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc1n_4 n1n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc1n_5 n1n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc1n_6 n1n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc1n_7 n1n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc1n_8 n1n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc1n_9 n1n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc1n_10 n1n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc1n_11 n1n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc1n_12 n1n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc1n_13 n1n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc1n_14 n1n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc1n_15 n1n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc1n_16 n1n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc1n_17 n1n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc1n_18 n1n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc1n_19 n1n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62

* gyrator node, CL = 1.0283 gm_d / (2 pi f_edge)
* 21 units, 2.54 pF of MIM, plus 1.55 pF of cells and wire
xclp_1 nlp vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xclp_2 nlp vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xclp_3 nlp vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xclp_4 nlp vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xclp_5 nlp vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xclp_6 nlp vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xclp_7 nlp vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xclp_8 nlp vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xclp_9 nlp vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xclp_10 nlp vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xclp_11 nlp vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xclp_12 nlp vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xclp_13 nlp vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xclp_14 nlp vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xclp_15 nlp vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xclp_16 nlp vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xclp_17 nlp vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xclp_18 nlp vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xclp_19 nlp vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xclp_20 nlp vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xclp_21 nlp vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xcln_1 nln vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xcln_2 nln vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xcln_3 nln vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xcln_4 nln vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xcln_5 nln vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xcln_6 nln vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xcln_7 nln vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xcln_8 nln vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xcln_9 nln vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xcln_10 nln vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xcln_11 nln vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xcln_12 nln vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xcln_13 nln vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xcln_14 nln vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xcln_15 nln vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xcln_16 nln vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xcln_17 nln vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xcln_18 nln vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xcln_19 nln vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xcln_20 nln vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xcln_21 nln vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62

* node 3, C3 = 1.2123 gm_d / (2 pi f_edge)
* 27 units, 3.27 pF of MIM, plus 1.47 pF of cells and wire leaves room for the 100 fF output load
xc3p_1 outp vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc3p_2 outp vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc3p_3 outp vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc3p_4 outp vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc3p_5 outp vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc3p_6 outp vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc3p_7 outp vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc3p_8 outp vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc3p_9 outp vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc3p_10 outp vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc3p_11 outp vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc3p_12 outp vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc3p_13 outp vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc3p_14 outp vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc3p_15 outp vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc3p_16 outp vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc3p_17 outp vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc3p_18 outp vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc3p_19 outp vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc3p_20 outp vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc3p_21 outp vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc3p_22 outp vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc3p_23 outp vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc3p_24 outp vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc3p_25 outp vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc3p_26 outp vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc3p_27 outp vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc3n_1 outn vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc3n_2 outn vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc3n_3 outn vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc3n_4 outn vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc3n_5 outn vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc3n_6 outn vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc3n_7 outn vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc3n_8 outn vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc3n_9 outn vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc3n_10 outn vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc3n_11 outn vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc3n_12 outn vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc3n_13 outn vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc3n_14 outn vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc3n_15 outn vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc3n_16 outn vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc3n_17 outn vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc3n_18 outn vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc3n_19 outn vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc3n_20 outn vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc3n_21 outn vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc3n_22 outn vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc3n_23 outn vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc3n_24 outn vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc3n_25 outn vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc3n_26 outn vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc3n_27 outn vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62

* notch capacitor C2 = 0.1242 gm_d / (2 pi f_edge), top plate first
* Each side is two halves of opposite orientation, so that the bottom plate loads node 1 and node 3 alike.
xc2p_a n1p outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=22.91
xc2p_b outp n1p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=22.91
xc2n_a n1n outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=22.91
xc2n_b outn n1n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=22.91

.ends filter
