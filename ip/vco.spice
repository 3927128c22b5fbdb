* vco: master oscillator

.subckt vco vddm vddq vss osc_p osc_n y_p y_n

* two lossless integrators in a loop
xa osc_p osc_n y_p y_n vddm vddq vss gm_cell_master
xb y_p y_n osc_n osc_p vddm vddq vss gm_cell_master

* node capacitors
* 3.15 pF plus 0.79 pF of cells and wire. With 3.19 pF the filter's edge sat 1% above the master's
* frequency at tt, so the master's capacitors are 1% smaller.
xc_osc_p osc_p vss sky130_fd_pr__cap_mim_m3_1 w=39.54 l=39.54
xc_osc_n osc_n vss sky130_fd_pr__cap_mim_m3_1 w=39.54 l=39.54
xc_y_p y_p vss sky130_fd_pr__cap_mim_m3_1 w=39.54 l=39.54
xc_y_n y_n vss sky130_fd_pr__cap_mim_m3_1 w=39.54 l=39.54

* supply capacitor Cdd
* 5 pF, within the 10 pF that the amplitude loop allows for a damping factor of 0.5
xc_dd vddm vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

* estimated wire loads
cw_osc_p osc_p vss 20f
cw_osc_n osc_n vss 20f
cw_y_p y_p vss 20f
cw_y_n y_n vss 20f

.ends vco
