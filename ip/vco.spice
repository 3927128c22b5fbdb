* vco: master oscillator

.subckt vco vddm vddq vss osc_p osc_n y_p y_n

* two lossless integrators in a loop
xa osc_p osc_n y_p y_n vddm vddq vss gm_cell_master
xb y_p y_n osc_n osc_p vddm vddq vss gm_cell_master

* node capacitors, 26 units each
* 3.15 pF plus 0.79 pF of cells and wire. With 3.19 pF the filter's edge sat 1% above the master's
* frequency at tt, so the master's capacitors are 1% smaller. The unit is the filter's, so that they match.
xc_osc_p_1 osc_p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_osc_p_2 osc_p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_osc_p_3 osc_p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_osc_p_4 osc_p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_osc_p_5 osc_p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_osc_p_6 osc_p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_osc_p_7 osc_p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_osc_p_8 osc_p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_osc_p_9 osc_p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_osc_p_10 osc_p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_osc_p_11 osc_p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_osc_p_12 osc_p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_osc_p_13 osc_p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_osc_p_14 osc_p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_osc_p_15 osc_p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_osc_p_16 osc_p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_osc_p_17 osc_p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_osc_p_18 osc_p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_osc_p_19 osc_p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_osc_p_20 osc_p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_osc_p_21 osc_p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_osc_p_22 osc_p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_osc_p_23 osc_p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_osc_p_24 osc_p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_osc_p_25 osc_p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_osc_p_26 osc_p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_osc_n_1 osc_n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_osc_n_2 osc_n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_osc_n_3 osc_n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_osc_n_4 osc_n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_osc_n_5 osc_n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_osc_n_6 osc_n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_osc_n_7 osc_n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_osc_n_8 osc_n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_osc_n_9 osc_n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_osc_n_10 osc_n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_osc_n_11 osc_n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_osc_n_12 osc_n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_osc_n_13 osc_n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_osc_n_14 osc_n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_osc_n_15 osc_n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_osc_n_16 osc_n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_osc_n_17 osc_n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_osc_n_18 osc_n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_osc_n_19 osc_n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_osc_n_20 osc_n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_osc_n_21 osc_n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_osc_n_22 osc_n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_osc_n_23 osc_n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_osc_n_24 osc_n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_osc_n_25 osc_n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_osc_n_26 osc_n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_y_p_1 y_p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_y_p_2 y_p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_y_p_3 y_p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_y_p_4 y_p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_y_p_5 y_p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_y_p_6 y_p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_y_p_7 y_p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_y_p_8 y_p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_y_p_9 y_p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_y_p_10 y_p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_y_p_11 y_p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_y_p_12 y_p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_y_p_13 y_p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_y_p_14 y_p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_y_p_15 y_p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_y_p_16 y_p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_y_p_17 y_p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_y_p_18 y_p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_y_p_19 y_p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_y_p_20 y_p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_y_p_21 y_p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_y_p_22 y_p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_y_p_23 y_p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_y_p_24 y_p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_y_p_25 y_p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_y_p_26 y_p vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_y_n_1 y_n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_y_n_2 y_n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_y_n_3 y_n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_y_n_4 y_n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_y_n_5 y_n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_y_n_6 y_n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_y_n_7 y_n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_y_n_8 y_n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_y_n_9 y_n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_y_n_10 y_n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_y_n_11 y_n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_y_n_12 y_n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_y_n_13 y_n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_y_n_14 y_n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_y_n_15 y_n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_y_n_16 y_n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_y_n_17 y_n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_y_n_18 y_n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_y_n_19 y_n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_y_n_20 y_n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_y_n_21 y_n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_y_n_22 y_n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_y_n_23 y_n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_y_n_24 y_n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_y_n_25 y_n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc_y_n_26 y_n vss sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62

* supply capacitor Cdd
* 5 pF, within the 10 pF that the amplitude loop allows for a damping factor of 0.5
xc_dd_1 vddm vss sky130_fd_pr__cap_mim_m3_1 w=24.84 l=24.84
xc_dd_2 vddm vss sky130_fd_pr__cap_mim_m3_1 w=24.84 l=24.84
xc_dd_3 vddm vss sky130_fd_pr__cap_mim_m3_1 w=24.84 l=24.84
xc_dd_4 vddm vss sky130_fd_pr__cap_mim_m3_1 w=24.84 l=24.84

.ends vco
