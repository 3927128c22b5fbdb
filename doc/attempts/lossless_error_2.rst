Lossless error, second attempt
==============================

Design: the filter's shunt pair at 0.95 of the cross pair and the master's at 0.94, so that the
master settles a few mV below the filter's lossless point and the filter keeps a small loss.

Run: ``signoff sim signoff/gmc_filter.toml wakeup`` at tt and ff_hot on the extracted core, and the
clean-clone run of ``.ci/run`` at commit b00b18d at all four corners.

Result: -4.7 to -12.2 mV over the corners, worst at ss, 85 C and 45 MHz, while ripple_40 improved to
0.31 to 0.40 dB. The integrator's zero-phase point lies 2 to 14 mV below its small-signal lossless
point, more at the higher settings, and the Q loop places vddm near the zero-phase point. See the
design failures, section "Lossless error, second attempt".
