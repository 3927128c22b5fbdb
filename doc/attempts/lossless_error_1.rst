Lossless error, first attempt
=============================

Design: the first cut, with every cell's shunt pair at 0.92 of the cross pair and Vb at 0.1 of the
master's overdrive sum.

Run: ``signoff run signoff/gmc_filter.toml`` on the schematic macro, clean-clone run of commit
284f5da.

Result: vddm settled -5.0 mV from the filter cell's small-signal lossless vdd at tt and the 45 MHz
setting, against the limit of 5 mV, and ripple_40 read 0.67 dB at ff, 85 C. A fit of the response
showed one excess phase of 1.2 degrees in every integrator, which the master's Q loop takes out by
settling below the small-signal point. The cause and the move to a shunt pair of 0.95 in the filter
and 0.94 in the master are in the design failures, section "Filter peaking at ff, 85 C".
