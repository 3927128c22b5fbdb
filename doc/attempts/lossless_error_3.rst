Lossless error, third attempt
=============================

Design: the master's shunt pair raised to 0.957 of the cross pair (11.48/1 and 34.44/1 um), with the
core drawn and extracted again.

Run: ``signoff sim signoff/gmc_filter.toml wakeup`` on the extracted core at tt, ss_hot and ff_hot
(45 MHz) and at ss_cold and ff_hot (25 MHz).

Result: the row was met, from -0.5 to -3.5 mV, but vco_start at ss, 85 C and 45 MHz rose from 2.76 to
3.38 us against its limit of 3 us, and at ss, -40 C and 25 MHz from 2.68 to 2.92 us. A stronger
shunt pair leaves the master less negative conductance while its amplitude grows. Meeting the row at
ss, 85 C needs about 0.953, which by the same runs puts vco_start near 3.2 us. The design keeps 0.94.
See the design failures, section "Lossless error, third attempt".
