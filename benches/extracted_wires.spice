* gmc_filter_wires: none on the extracted macro

* The benches of the macro hang estimated wire loads on its instance (benches/wires.spice). On the
* extraction of the drawn macro the wires are already in the netlist, so the cell is empty here.
.subckt gmc_filter_wires vdd vddq vddm en en_b ibias osc_p osc_n y_p y_n osc_out vref ready ready_b vss
.ends gmc_filter_wires
