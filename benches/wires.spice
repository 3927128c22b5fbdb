* gmc_filter_wires: estimated loads of the wires between the macro's blocks

* The schematic top level joins the extracted blocks with ideal wires, so every bench of the macro's
* schematic hangs these loads on its instance. signoff/gmc_macro.toml defines the cell empty, because
* the extraction of the drawn macro holds its wires.
.subckt gmc_filter_wires vdd vddq vddm en en_b ibias osc_p osc_n y_p y_n osc_out vref ready ready_b vss
cw_vdd vdd vss 0.5p
cw_vddq vddq vss 0.5p
cw_vddm vddm vss 0.1p
cw_en en vss 0.3p
cw_en_b en_b vss 0.3p
cw_ibias ibias vss 0.3p
cw_route_osc_p osc_p vss 10f
cw_route_osc_n osc_n vss 10f
cw_route_y_p y_p vss 10f
cw_route_y_n y_n vss 10f
cw_osc_out osc_out vss 20f
cw_vref vref vss 0.2p
cw_ready ready vss 0.3p
cw_ready_b ready_b vss 0.3p
.ends gmc_filter_wires
