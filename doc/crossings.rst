Crossings
=========

This file is written by ``scripts/crossings_table.py`` from ``make crossings``; do not edit it by hand.

The macro's shortest benches were run once at crossings of the specification's ranges that the four
sign-off corners do not hold, with ``signoff sim crossings/crossings.toml``. Each line gives a row's
worst figure at that crossing and the status that signoff printed. A crossing whose run left no table
is listed as failed, with the reason taken from its log.


.. list-table::
   :header-rows: 1
   :widths: 14 40 12 8 26

   * - Crossing
     - Row
     - Worst
     - Unit
     - Status
   * - ss_3v6_cold
     - gain at 5 MHz less gain at 200 MHz, Vdd' pin at 1.5 V, typical corner (at least 25)
     - 33.345
     - dB
     - met on the schematic
   * - ss_3v6_cold
     - gain at 5 MHz less gain at 200 MHz, Vdd' pin at 1.5 V (at least 25)
     - 33.345
     - dB
     - met on the schematic
   * - ss_3v6_cold
     - current from all supplies in power-down (at most 5)
     - 0.0001855
     - uA
     - met on the schematic
   * - ss_3v6_cold
     - phase margin of the Vdd buffer loop with the filter rail as load, lightest and heaviest rail current (at least 45)
     - 
     - deg
     - not measured
   * - ss_3v6_cold
     - phase margin of the Vdd' buffer loop with the filter rail as load, lightest and heaviest rail current (at least 45)
     - 
     - deg
     - not measured
   * - ss_3v6_cold
     - phase margin of the loop that holds the qbias replica pair at Vdd' (at least 45)
     - 
     - deg
     - not measured
   * - ss_3v6_cold
     - highest level of osc_out with pd high (at most 0.05)
     - 9.7794e-10
     - V
     - met on the schematic
   * - ss_3v6_cold
     - highest rail in the wake-up transient with vtune at 1.98 V (at most 1.98)
     - 
     - V
     - not measured
   * - ss_3v6_cold
     - highest settled rail with vtune at 1.98 V (at most 1.98)
     - 
     - V
     - not measured
   * - ss_3v6_cold
     - highest rail in the wake-up transient with vtune pulled to vpp through 1 GOhm (at most 1.98)
     - 
     - V
     - not measured
   * - ss_3v6_cold
     - highest settled rail with vtune pulled to vpp through 1 GOhm (at most 1.98)
     - 
     - V
     - not measured
   * - ss_3v6_cold
     - highest rail in the wake-up transient with vtune tied to vpp through 10 kOhm (at most 1.98)
     - 
     - V
     - not measured
   * - ss_3v6_cold
     - highest settled rail with vtune tied to vpp through 10 kOhm (at most 1.98)
     - 
     - V
     - not measured
   * - ss_3v6_cold
     - supply buffer output with its input at 1.80 V, settled (at least 1.79)
     - 1.7999
     - V
     - met on the schematic
   * - ss_3v6_cold
     - highest supply buffer output after its input steps from 1.8 V to vpp in 10 ns, 2 mA load (at most 1.98)
     - 1.9122
     - V
     - met on the schematic
   * - ss_3v6_cold
     - highest supply buffer output at wake-up with its input at vpp, no load (at most 1.98)
     - 1.9479
     - V
     - met on the schematic
   * - ss_3v6_cold
     - clamp reference, settled after a start from power-down (at least 1.8, at most 1.87)
     - 1.8344
     - V
     - met on the schematic
   * - ss_3v6_cold
     - from enable until the clamp reference stays within 1% of its final value (at most 1)
     - 0.25604
     - us
     - met on the schematic
   * - ss_3v6_cold
     - time for vddq to come within 10 mV of its final value after vtune steps from 1.4 to 0.9 V (at most 1)
     - 0.87175
     - us
     - met on the schematic
   * - ss_3v6_cold
     - master periods without an osc_out period over a vddq ramp from 0.8 to 1.8 V (at most 0.5)
     - 0
     - 
     - met on the schematic
   * - ss_3v6_cold
     - osc_out frequency against the master's, 25 MHz (at least -0.1, at most 0.1)
     - 0.0067495
     - %
     - met on the schematic
   * - ss_3v6_cold
     - osc_out frequency against the master's, 45 MHz (at least -0.1, at most 0.1)
     - 0.00022485
     - %
     - met on the schematic
   * - ss_3v6_cold
     - osc_out duty cycle, 25 MHz (at least 40, at most 60)
     - 50.764
     - %
     - met on the schematic
   * - ss_3v6_cold
     - osc_out duty cycle, 45 MHz (at least 40, at most 60)
     - 50.222
     - %
     - met on the schematic
   * - ss_3v6_cold
     - largest difference of the four master nodes' load, 25 MHz (at most 1)
     - 0.033108
     - fF
     - met on the schematic
   * - ss_3v6_cold
     - from pd release until the gain at the edge stays within 0.5 dB of its final value (at most 5)
     - 
     - us
     - not measured
   * - ss_3v6_cold
     - from pd release until the bias current is within 10% of its final value (at most 1)
     - 
     - us
     - not measured
   * - ss_3v6_cold
     - from pd release until the master oscillator amplitude is within 10% of its final value, noiseless (at most 3)
     - 
     - us
     - not measured
   * - ss_3v6_cold
     - settled vddm minus the filter cell's small-signal lossless vdd (at least -5, at most 5)
     - 
     - mV
     - not measured
   * - ss_3v6_cold
     - frequency at osc_out against the master's own, settled (at least -0.1, at most 0.1)
     - 
     - %
     - not measured
   * - ss_3v6_cold
     - duty cycle of osc_out, settled (at least 40, at most 60)
     - 
     - %
     - not measured
   * - ss_3v6_cold
     - gain of a settled tone at the edge less the AC gain at the held point (at least -0.2, at most 0.2)
     - 
     - dB
     - not measured
   * - ss_3v6_cold
     - master differential voltage when vddm first reaches its final value (at least 1)
     - 
     - mV
     - not measured
   * - ss_3v6_cold
     - highest of vdd, vddq and vddm in the wake-up transient (at most 1.98)
     - 
     - V
     - not measured
   * - ff_3v0_hot
     - gain at 5 MHz less gain at 200 MHz, Vdd' pin at 1.5 V, typical corner (at least 25)
     - 39.109
     - dB
     - met on the schematic
   * - ff_3v0_hot
     - gain at 5 MHz less gain at 200 MHz, Vdd' pin at 1.5 V (at least 25)
     - 39.109
     - dB
     - met on the schematic
   * - ff_3v0_hot
     - current from all supplies in power-down (at most 5)
     - 0.0046768
     - uA
     - met on the schematic
   * - ff_3v0_hot
     - phase margin of the Vdd buffer loop with the filter rail as load, lightest and heaviest rail current (at least 45)
     - 
     - deg
     - not measured
   * - ff_3v0_hot
     - phase margin of the Vdd' buffer loop with the filter rail as load, lightest and heaviest rail current (at least 45)
     - 
     - deg
     - not measured
   * - ff_3v0_hot
     - phase margin of the loop that holds the qbias replica pair at Vdd' (at least 45)
     - 
     - deg
     - not measured
   * - ff_3v0_hot
     - highest level of osc_out with pd high (at most 0.05)
     - 1.9854e-07
     - V
     - met on the schematic
   * - ff_3v0_hot
     - highest rail in the wake-up transient with vtune at 1.98 V (at most 1.98)
     - 
     - V
     - not measured
   * - ff_3v0_hot
     - highest settled rail with vtune at 1.98 V (at most 1.98)
     - 
     - V
     - not measured
   * - ff_3v0_hot
     - highest rail in the wake-up transient with vtune pulled to vpp through 1 GOhm (at most 1.98)
     - 
     - V
     - not measured
   * - ff_3v0_hot
     - highest settled rail with vtune pulled to vpp through 1 GOhm (at most 1.98)
     - 
     - V
     - not measured
   * - ff_3v0_hot
     - highest rail in the wake-up transient with vtune tied to vpp through 10 kOhm (at most 1.98)
     - 
     - V
     - not measured
   * - ff_3v0_hot
     - highest settled rail with vtune tied to vpp through 10 kOhm (at most 1.98)
     - 
     - V
     - not measured
   * - ff_3v0_hot
     - supply buffer output with its input at 1.80 V, settled (at least 1.79)
     - 1.7968
     - V
     - met on the schematic
   * - ff_3v0_hot
     - highest supply buffer output after its input steps from 1.8 V to vpp in 10 ns, 2 mA load (at most 1.98)
     - 1.898
     - V
     - met on the schematic
   * - ff_3v0_hot
     - highest supply buffer output at wake-up with its input at vpp, no load (at most 1.98)
     - 1.8911
     - V
     - met on the schematic
   * - ff_3v0_hot
     - clamp reference, settled after a start from power-down (at least 1.8, at most 1.87)
     - 1.8247
     - V
     - met on the schematic
   * - ff_3v0_hot
     - from enable until the clamp reference stays within 1% of its final value (at most 1)
     - 0.30653
     - us
     - met on the schematic
   * - ff_3v0_hot
     - time for vddq to come within 10 mV of its final value after vtune steps from 1.4 to 0.9 V (at most 1)
     - 0.19133
     - us
     - met on the schematic
   * - ff_3v0_hot
     - master periods without an osc_out period over a vddq ramp from 0.8 to 1.8 V (at most 0.5)
     - 0
     - 
     - met on the schematic
   * - ff_3v0_hot
     - osc_out frequency against the master's, 25 MHz (at least -0.1, at most 0.1)
     - 0.0026273
     - %
     - met on the schematic
   * - ff_3v0_hot
     - osc_out frequency against the master's, 45 MHz (at least -0.1, at most 0.1)
     - -0.0027053
     - %
     - met on the schematic
   * - ff_3v0_hot
     - osc_out duty cycle, 25 MHz (at least 40, at most 60)
     - 50.417
     - %
     - met on the schematic
   * - ff_3v0_hot
     - osc_out duty cycle, 45 MHz (at least 40, at most 60)
     - 50.199
     - %
     - met on the schematic
   * - ff_3v0_hot
     - largest difference of the four master nodes' load, 25 MHz (at most 1)
     - 0.052206
     - fF
     - met on the schematic
   * - ff_3v0_hot
     - from pd release until the gain at the edge stays within 0.5 dB of its final value (at most 5)
     - 
     - us
     - not measured
   * - ff_3v0_hot
     - from pd release until the bias current is within 10% of its final value (at most 1)
     - 
     - us
     - not measured
   * - ff_3v0_hot
     - from pd release until the master oscillator amplitude is within 10% of its final value, noiseless (at most 3)
     - 
     - us
     - not measured
   * - ff_3v0_hot
     - settled vddm minus the filter cell's small-signal lossless vdd (at least -5, at most 5)
     - 
     - mV
     - not measured
   * - ff_3v0_hot
     - frequency at osc_out against the master's own, settled (at least -0.1, at most 0.1)
     - 
     - %
     - not measured
   * - ff_3v0_hot
     - duty cycle of osc_out, settled (at least 40, at most 60)
     - 
     - %
     - not measured
   * - ff_3v0_hot
     - gain of a settled tone at the edge less the AC gain at the held point (at least -0.2, at most 0.2)
     - 
     - dB
     - not measured
   * - ff_3v0_hot
     - master differential voltage when vddm first reaches its final value (at least 1)
     - 
     - mV
     - not measured
   * - ff_3v0_hot
     - highest of vdd, vddq and vddm in the wake-up transient (at most 1.98)
     - 
     - V
     - not measured
   * - ss_rc_low
     - gain at 5 MHz less gain at 200 MHz, Vdd' pin at 1.5 V, typical corner (at least 25)
     - 33.68
     - dB
     - met on the schematic
   * - ss_rc_low
     - gain at 5 MHz less gain at 200 MHz, Vdd' pin at 1.5 V (at least 25)
     - 33.68
     - dB
     - met on the schematic
   * - ss_rc_low
     - current from all supplies in power-down (at most 5)
     - 0.00015122
     - uA
     - met on the schematic
   * - ss_rc_low
     - phase margin of the Vdd buffer loop with the filter rail as load, lightest and heaviest rail current (at least 45)
     - 
     - deg
     - not measured
   * - ss_rc_low
     - phase margin of the Vdd' buffer loop with the filter rail as load, lightest and heaviest rail current (at least 45)
     - 
     - deg
     - not measured
   * - ss_rc_low
     - phase margin of the loop that holds the qbias replica pair at Vdd' (at least 45)
     - 
     - deg
     - not measured
   * - ss_rc_low
     - highest level of osc_out with pd high (at most 0.05)
     - 6.5788e-10
     - V
     - met on the schematic
   * - ss_rc_low
     - highest rail in the wake-up transient with vtune at 1.98 V (at most 1.98)
     - 
     - V
     - not measured
   * - ss_rc_low
     - highest settled rail with vtune at 1.98 V (at most 1.98)
     - 
     - V
     - not measured
   * - ss_rc_low
     - highest rail in the wake-up transient with vtune pulled to vpp through 1 GOhm (at most 1.98)
     - 
     - V
     - not measured
   * - ss_rc_low
     - highest settled rail with vtune pulled to vpp through 1 GOhm (at most 1.98)
     - 
     - V
     - not measured
   * - ss_rc_low
     - highest rail in the wake-up transient with vtune tied to vpp through 10 kOhm (at most 1.98)
     - 
     - V
     - not measured
   * - ss_rc_low
     - highest settled rail with vtune tied to vpp through 10 kOhm (at most 1.98)
     - 
     - V
     - not measured
   * - ss_rc_low
     - supply buffer output with its input at 1.80 V, settled (at least 1.79)
     - 1.7987
     - V
     - met on the schematic
   * - ss_rc_low
     - highest supply buffer output after its input steps from 1.8 V to vpp in 10 ns, 2 mA load (at most 1.98)
     - 1.9104
     - V
     - met on the schematic
   * - ss_rc_low
     - highest supply buffer output at wake-up with its input at vpp, no load (at most 1.98)
     - 1.9224
     - V
     - met on the schematic
   * - ss_rc_low
     - clamp reference, settled after a start from power-down (at least 1.8, at most 1.87)
     - 1.8294
     - V
     - met on the schematic
   * - ss_rc_low
     - from enable until the clamp reference stays within 1% of its final value (at most 1)
     - 0.21299
     - us
     - met on the schematic
   * - ss_rc_low
     - time for vddq to come within 10 mV of its final value after vtune steps from 1.4 to 0.9 V (at most 1)
     - 0.54111
     - us
     - met on the schematic
   * - ss_rc_low
     - master periods without an osc_out period over a vddq ramp from 0.8 to 1.8 V (at most 0.5)
     - 0
     - 
     - met on the schematic
   * - ss_rc_low
     - osc_out frequency against the master's, 25 MHz (at least -0.1, at most 0.1)
     - 0.0048704
     - %
     - met on the schematic
   * - ss_rc_low
     - osc_out frequency against the master's, 45 MHz (at least -0.1, at most 0.1)
     - 0.0002249
     - %
     - met on the schematic
   * - ss_rc_low
     - osc_out duty cycle, 25 MHz (at least 40, at most 60)
     - 49.206
     - %
     - met on the schematic
   * - ss_rc_low
     - osc_out duty cycle, 45 MHz (at least 40, at most 60)
     - 49.277
     - %
     - met on the schematic
   * - ss_rc_low
     - largest difference of the four master nodes' load, 25 MHz (at most 1)
     - 0.053551
     - fF
     - met on the schematic
   * - ss_rc_low
     - from pd release until the gain at the edge stays within 0.5 dB of its final value (at most 5)
     - 
     - us
     - not measured
   * - ss_rc_low
     - from pd release until the bias current is within 10% of its final value (at most 1)
     - 
     - us
     - not measured
   * - ss_rc_low
     - from pd release until the master oscillator amplitude is within 10% of its final value, noiseless (at most 3)
     - 
     - us
     - not measured
   * - ss_rc_low
     - settled vddm minus the filter cell's small-signal lossless vdd (at least -5, at most 5)
     - 
     - mV
     - not measured
   * - ss_rc_low
     - frequency at osc_out against the master's own, settled (at least -0.1, at most 0.1)
     - 
     - %
     - not measured
   * - ss_rc_low
     - duty cycle of osc_out, settled (at least 40, at most 60)
     - 
     - %
     - not measured
   * - ss_rc_low
     - gain of a settled tone at the edge less the AC gain at the held point (at least -0.2, at most 0.2)
     - 
     - dB
     - not measured
   * - ss_rc_low
     - master differential voltage when vddm first reaches its final value (at least 1)
     - 
     - mV
     - not measured
   * - ss_rc_low
     - highest of vdd, vddq and vddm in the wake-up transient (at most 1.98)
     - 
     - V
     - not measured
   * - ff_rc_high
     - gain at 5 MHz less gain at 200 MHz, Vdd' pin at 1.5 V, typical corner (at least 25)
     - 34.474
     - dB
     - met on the schematic
   * - ff_rc_high
     - gain at 5 MHz less gain at 200 MHz, Vdd' pin at 1.5 V (at least 25)
     - 34.474
     - dB
     - met on the schematic
   * - ff_rc_high
     - current from all supplies in power-down (at most 5)
     - 0.0062286
     - uA
     - met on the schematic
   * - ff_rc_high
     - phase margin of the Vdd buffer loop with the filter rail as load, lightest and heaviest rail current (at least 45)
     - 
     - deg
     - not measured
   * - ff_rc_high
     - phase margin of the Vdd' buffer loop with the filter rail as load, lightest and heaviest rail current (at least 45)
     - 
     - deg
     - not measured
   * - ff_rc_high
     - phase margin of the loop that holds the qbias replica pair at Vdd' (at least 45)
     - 
     - deg
     - not measured
   * - ff_rc_high
     - highest level of osc_out with pd high (at most 0.05)
     - 2.6915e-07
     - V
     - met on the schematic
   * - ff_rc_high
     - highest rail in the wake-up transient with vtune at 1.98 V (at most 1.98)
     - 
     - V
     - not measured
   * - ff_rc_high
     - highest settled rail with vtune at 1.98 V (at most 1.98)
     - 
     - V
     - not measured
   * - ff_rc_high
     - highest rail in the wake-up transient with vtune pulled to vpp through 1 GOhm (at most 1.98)
     - 
     - V
     - not measured
   * - ff_rc_high
     - highest settled rail with vtune pulled to vpp through 1 GOhm (at most 1.98)
     - 
     - V
     - not measured
   * - ff_rc_high
     - highest rail in the wake-up transient with vtune tied to vpp through 10 kOhm (at most 1.98)
     - 
     - V
     - not measured
   * - ff_rc_high
     - highest settled rail with vtune tied to vpp through 10 kOhm (at most 1.98)
     - 
     - V
     - not measured
   * - ff_rc_high
     - supply buffer output with its input at 1.80 V, settled (at least 1.79)
     - 1.8003
     - V
     - met on the schematic
   * - ff_rc_high
     - highest supply buffer output after its input steps from 1.8 V to vpp in 10 ns, 2 mA load (at most 1.98)
     - 1.9157
     - V
     - met on the schematic
   * - ff_rc_high
     - highest supply buffer output at wake-up with its input at vpp, no load (at most 1.98)
     - 1.9294
     - V
     - met on the schematic
   * - ff_rc_high
     - clamp reference, settled after a start from power-down (at least 1.8, at most 1.87)
     - 1.8317
     - V
     - met on the schematic
   * - ff_rc_high
     - from enable until the clamp reference stays within 1% of its final value (at most 1)
     - 0.34096
     - us
     - met on the schematic
   * - ff_rc_high
     - time for vddq to come within 10 mV of its final value after vtune steps from 1.4 to 0.9 V (at most 1)
     - 0.2669
     - us
     - met on the schematic
   * - ff_rc_high
     - master periods without an osc_out period over a vddq ramp from 0.8 to 1.8 V (at most 0.5)
     - 0
     - 
     - met on the schematic
   * - ff_rc_high
     - osc_out frequency against the master's, 25 MHz (at least -0.1, at most 0.1)
     - 0.004879
     - %
     - met on the schematic
   * - ff_rc_high
     - osc_out frequency against the master's, 45 MHz (at least -0.1, at most 0.1)
     - 0.013106
     - %
     - met on the schematic
   * - ff_rc_high
     - osc_out duty cycle, 25 MHz (at least 40, at most 60)
     - 51.234
     - %
     - met on the schematic
   * - ff_rc_high
     - osc_out duty cycle, 45 MHz (at least 40, at most 60)
     - 50.895
     - %
     - met on the schematic
   * - ff_rc_high
     - largest difference of the four master nodes' load, 25 MHz (at most 1)
     - 0.03434
     - fF
     - met on the schematic
   * - ff_rc_high
     - from pd release until the gain at the edge stays within 0.5 dB of its final value (at most 5)
     - 
     - us
     - not measured
   * - ff_rc_high
     - from pd release until the bias current is within 10% of its final value (at most 1)
     - 
     - us
     - not measured
   * - ff_rc_high
     - from pd release until the master oscillator amplitude is within 10% of its final value, noiseless (at most 3)
     - 
     - us
     - not measured
   * - ff_rc_high
     - settled vddm minus the filter cell's small-signal lossless vdd (at least -5, at most 5)
     - 
     - mV
     - not measured
   * - ff_rc_high
     - frequency at osc_out against the master's own, settled (at least -0.1, at most 0.1)
     - 
     - %
     - not measured
   * - ff_rc_high
     - duty cycle of osc_out, settled (at least 40, at most 60)
     - 
     - %
     - not measured
   * - ff_rc_high
     - gain of a settled tone at the edge less the AC gain at the held point (at least -0.2, at most 0.2)
     - 
     - dB
     - not measured
   * - ff_rc_high
     - master differential voltage when vddm first reaches its final value (at least 1)
     - 
     - mV
     - not measured
   * - ff_rc_high
     - highest of vdd, vddq and vddm in the wake-up transient (at most 1.98)
     - 
     - V
     - not measured
   * - sf_cold
     - gain at 5 MHz less gain at 200 MHz, Vdd' pin at 1.5 V, typical corner (at least 25)
     - 33.303
     - dB
     - met on the schematic
   * - sf_cold
     - gain at 5 MHz less gain at 200 MHz, Vdd' pin at 1.5 V (at least 25)
     - 33.303
     - dB
     - met on the schematic
   * - sf_cold
     - current from all supplies in power-down (at most 5)
     - 0.00016952
     - uA
     - met on the schematic
   * - sf_cold
     - phase margin of the Vdd buffer loop with the filter rail as load, lightest and heaviest rail current (at least 45)
     - 
     - deg
     - not measured
   * - sf_cold
     - phase margin of the Vdd' buffer loop with the filter rail as load, lightest and heaviest rail current (at least 45)
     - 
     - deg
     - not measured
   * - sf_cold
     - phase margin of the loop that holds the qbias replica pair at Vdd' (at least 45)
     - 
     - deg
     - not measured
   * - sf_cold
     - highest level of osc_out with pd high (at most 0.05)
     - 7.4968e-10
     - V
     - met on the schematic
   * - sf_cold
     - highest rail in the wake-up transient with vtune at 1.98 V (at most 1.98)
     - 
     - V
     - not measured
   * - sf_cold
     - highest settled rail with vtune at 1.98 V (at most 1.98)
     - 
     - V
     - not measured
   * - sf_cold
     - highest rail in the wake-up transient with vtune pulled to vpp through 1 GOhm (at most 1.98)
     - 
     - V
     - not measured
   * - sf_cold
     - highest settled rail with vtune pulled to vpp through 1 GOhm (at most 1.98)
     - 
     - V
     - not measured
   * - sf_cold
     - highest rail in the wake-up transient with vtune tied to vpp through 10 kOhm (at most 1.98)
     - 
     - V
     - not measured
   * - sf_cold
     - highest settled rail with vtune tied to vpp through 10 kOhm (at most 1.98)
     - 
     - V
     - not measured
   * - sf_cold
     - supply buffer output with its input at 1.80 V, settled (at least 1.79)
     - 1.7995
     - V
     - met on the schematic
   * - sf_cold
     - highest supply buffer output after its input steps from 1.8 V to vpp in 10 ns, 2 mA load (at most 1.98)
     - 1.9126
     - V
     - met on the schematic
   * - sf_cold
     - highest supply buffer output at wake-up with its input at vpp, no load (at most 1.98)
     - 1.9391
     - V
     - met on the schematic
   * - sf_cold
     - clamp reference, settled after a start from power-down (at least 1.8, at most 1.87)
     - 1.8273
     - V
     - met on the schematic
   * - sf_cold
     - from enable until the clamp reference stays within 1% of its final value (at most 1)
     - 0.21108
     - us
     - met on the schematic
   * - sf_cold
     - time for vddq to come within 10 mV of its final value after vtune steps from 1.4 to 0.9 V (at most 1)
     - 0.70451
     - us
     - met on the schematic
   * - sf_cold
     - master periods without an osc_out period over a vddq ramp from 0.8 to 1.8 V (at most 0.5)
     - 0
     - 
     - met on the schematic
   * - sf_cold
     - osc_out frequency against the master's, 25 MHz (at least -0.1, at most 0.1)
     - 0.00012505
     - %
     - met on the schematic
   * - sf_cold
     - osc_out frequency against the master's, 45 MHz (at least -0.1, at most 0.1)
     - -0.00044982
     - %
     - met on the schematic
   * - sf_cold
     - osc_out duty cycle, 25 MHz (at least 40, at most 60)
     - 49.49
     - %
     - met on the schematic
   * - sf_cold
     - osc_out duty cycle, 45 MHz (at least 40, at most 60)
     - 48.891
     - %
     - met on the schematic
   * - sf_cold
     - largest difference of the four master nodes' load, 25 MHz (at most 1)
     - 0.040618
     - fF
     - met on the schematic
   * - sf_cold
     - from pd release until the gain at the edge stays within 0.5 dB of its final value (at most 5)
     - 
     - us
     - not measured
   * - sf_cold
     - from pd release until the bias current is within 10% of its final value (at most 1)
     - 
     - us
     - not measured
   * - sf_cold
     - from pd release until the master oscillator amplitude is within 10% of its final value, noiseless (at most 3)
     - 
     - us
     - not measured
   * - sf_cold
     - settled vddm minus the filter cell's small-signal lossless vdd (at least -5, at most 5)
     - 
     - mV
     - not measured
   * - sf_cold
     - frequency at osc_out against the master's own, settled (at least -0.1, at most 0.1)
     - 
     - %
     - not measured
   * - sf_cold
     - duty cycle of osc_out, settled (at least 40, at most 60)
     - 
     - %
     - not measured
   * - sf_cold
     - gain of a settled tone at the edge less the AC gain at the held point (at least -0.2, at most 0.2)
     - 
     - dB
     - not measured
   * - sf_cold
     - master differential voltage when vddm first reaches its final value (at least 1)
     - 
     - mV
     - not measured
   * - sf_cold
     - highest of vdd, vddq and vddm in the wake-up transient (at most 1.98)
     - 
     - V
     - not measured
   * - sf_hot
     - gain at 5 MHz less gain at 200 MHz, Vdd' pin at 1.5 V, typical corner (at least 25)
     - 33.76
     - dB
     - met on the schematic
   * - sf_hot
     - gain at 5 MHz less gain at 200 MHz, Vdd' pin at 1.5 V (at least 25)
     - 33.76
     - dB
     - met on the schematic
   * - sf_hot
     - current from all supplies in power-down (at most 5)
     - 0.0049952
     - uA
     - met on the schematic
   * - sf_hot
     - phase margin of the Vdd buffer loop with the filter rail as load, lightest and heaviest rail current (at least 45)
     - 
     - deg
     - not measured
   * - sf_hot
     - phase margin of the Vdd' buffer loop with the filter rail as load, lightest and heaviest rail current (at least 45)
     - 
     - deg
     - not measured
   * - sf_hot
     - phase margin of the loop that holds the qbias replica pair at Vdd' (at least 45)
     - 
     - deg
     - not measured
   * - sf_hot
     - highest level of osc_out with pd high (at most 0.05)
     - 8.0153e-09
     - V
     - met on the schematic
   * - sf_hot
     - highest rail in the wake-up transient with vtune at 1.98 V (at most 1.98)
     - 
     - V
     - not measured
   * - sf_hot
     - highest settled rail with vtune at 1.98 V (at most 1.98)
     - 
     - V
     - not measured
   * - sf_hot
     - highest rail in the wake-up transient with vtune pulled to vpp through 1 GOhm (at most 1.98)
     - 
     - V
     - not measured
   * - sf_hot
     - highest settled rail with vtune pulled to vpp through 1 GOhm (at most 1.98)
     - 
     - V
     - not measured
   * - sf_hot
     - highest rail in the wake-up transient with vtune tied to vpp through 10 kOhm (at most 1.98)
     - 
     - V
     - not measured
   * - sf_hot
     - highest settled rail with vtune tied to vpp through 10 kOhm (at most 1.98)
     - 
     - V
     - not measured
   * - sf_hot
     - supply buffer output with its input at 1.80 V, settled (at least 1.79)
     - 1.7995
     - V
     - met on the schematic
   * - sf_hot
     - highest supply buffer output after its input steps from 1.8 V to vpp in 10 ns, 2 mA load (at most 1.98)
     - 1.9215
     - V
     - met on the schematic
   * - sf_hot
     - highest supply buffer output at wake-up with its input at vpp, no load (at most 1.98)
     - 1.9303
     - V
     - met on the schematic
   * - sf_hot
     - clamp reference, settled after a start from power-down (at least 1.8, at most 1.87)
     - 1.828
     - V
     - met on the schematic
   * - sf_hot
     - from enable until the clamp reference stays within 1% of its final value (at most 1)
     - 0.28447
     - us
     - met on the schematic
   * - sf_hot
     - time for vddq to come within 10 mV of its final value after vtune steps from 1.4 to 0.9 V (at most 1)
     - 0.29204
     - us
     - met on the schematic
   * - sf_hot
     - master periods without an osc_out period over a vddq ramp from 0.8 to 1.8 V (at most 0.5)
     - 0
     - 
     - met on the schematic
   * - sf_hot
     - osc_out frequency against the master's, 25 MHz (at least -0.1, at most 0.1)
     - 0.0028756
     - %
     - met on the schematic
   * - sf_hot
     - osc_out frequency against the master's, 45 MHz (at least -0.1, at most 0.1)
     - -0.010124
     - %
     - met on the schematic
   * - sf_hot
     - osc_out duty cycle, 25 MHz (at least 40, at most 60)
     - 50.416
     - %
     - met on the schematic
   * - sf_hot
     - osc_out duty cycle, 45 MHz (at least 40, at most 60)
     - 49.763
     - %
     - met on the schematic
   * - sf_hot
     - largest difference of the four master nodes' load, 25 MHz (at most 1)
     - 0.042893
     - fF
     - met on the schematic
   * - sf_hot
     - from pd release until the gain at the edge stays within 0.5 dB of its final value (at most 5)
     - 1.6444
     - us
     - met on the schematic
   * - sf_hot
     - from pd release until the bias current is within 10% of its final value (at most 1)
     - 0.21393
     - us
     - met on the schematic
   * - sf_hot
     - from pd release until the master oscillator amplitude is within 10% of its final value, noiseless (at most 3)
     - 1.5556
     - us
     - met on the schematic
   * - sf_hot
     - settled vddm minus the filter cell's small-signal lossless vdd (at least -5, at most 5)
     - -12.011
     - mV
     - missed on the schematic
   * - sf_hot
     - frequency at osc_out against the master's own, settled (at least -0.1, at most 0.1)
     - -0.033138
     - %
     - met on the schematic
   * - sf_hot
     - duty cycle of osc_out, settled (at least 40, at most 60)
     - 50.22
     - %
     - met on the schematic
   * - sf_hot
     - gain of a settled tone at the edge less the AC gain at the held point (at least -0.2, at most 0.2)
     - -0.013428
     - dB
     - met on the schematic
   * - sf_hot
     - master differential voltage when vddm first reaches its final value (at least 1)
     - 3.0625
     - mV
     - met on the schematic
   * - sf_hot
     - highest of vdd, vddq and vddm in the wake-up transient (at most 1.98)
     - 1.5155
     - V
     - met on the schematic
   * - fs_cold
     - gain at 5 MHz less gain at 200 MHz, Vdd' pin at 1.5 V, typical corner (at least 25)
     - 36
     - dB
     - met on the schematic
   * - fs_cold
     - gain at 5 MHz less gain at 200 MHz, Vdd' pin at 1.5 V (at least 25)
     - 36
     - dB
     - met on the schematic
   * - fs_cold
     - current from all supplies in power-down (at most 5)
     - 0.00016906
     - uA
     - met on the schematic
   * - fs_cold
     - phase margin of the Vdd buffer loop with the filter rail as load, lightest and heaviest rail current (at least 45)
     - 
     - deg
     - not measured
   * - fs_cold
     - phase margin of the Vdd' buffer loop with the filter rail as load, lightest and heaviest rail current (at least 45)
     - 
     - deg
     - not measured
   * - fs_cold
     - phase margin of the loop that holds the qbias replica pair at Vdd' (at least 45)
     - 
     - deg
     - not measured
   * - fs_cold
     - highest level of osc_out with pd high (at most 0.05)
     - 8.1601e-10
     - V
     - met on the schematic
   * - fs_cold
     - highest rail in the wake-up transient with vtune at 1.98 V (at most 1.98)
     - 
     - V
     - not measured
   * - fs_cold
     - highest settled rail with vtune at 1.98 V (at most 1.98)
     - 
     - V
     - not measured
   * - fs_cold
     - highest rail in the wake-up transient with vtune pulled to vpp through 1 GOhm (at most 1.98)
     - 
     - V
     - not measured
   * - fs_cold
     - highest settled rail with vtune pulled to vpp through 1 GOhm (at most 1.98)
     - 
     - V
     - not measured
   * - fs_cold
     - highest rail in the wake-up transient with vtune tied to vpp through 10 kOhm (at most 1.98)
     - 
     - V
     - not measured
   * - fs_cold
     - highest settled rail with vtune tied to vpp through 10 kOhm (at most 1.98)
     - 
     - V
     - not measured
   * - fs_cold
     - supply buffer output with its input at 1.80 V, settled (at least 1.79)
     - 1.7996
     - V
     - met on the schematic
   * - fs_cold
     - highest supply buffer output after its input steps from 1.8 V to vpp in 10 ns, 2 mA load (at most 1.98)
     - 1.9153
     - V
     - met on the schematic
   * - fs_cold
     - highest supply buffer output at wake-up with its input at vpp, no load (at most 1.98)
     - 1.9297
     - V
     - met on the schematic
   * - fs_cold
     - clamp reference, settled after a start from power-down (at least 1.8, at most 1.87)
     - 1.8325
     - V
     - met on the schematic
   * - fs_cold
     - from enable until the clamp reference stays within 1% of its final value (at most 1)
     - 0.15541
     - us
     - met on the schematic
   * - fs_cold
     - time for vddq to come within 10 mV of its final value after vtune steps from 1.4 to 0.9 V (at most 1)
     - 0.37014
     - us
     - met on the schematic
   * - fs_cold
     - master periods without an osc_out period over a vddq ramp from 0.8 to 1.8 V (at most 0.5)
     - 0
     - 
     - met on the schematic
   * - fs_cold
     - osc_out frequency against the master's, 25 MHz (at least -0.1, at most 0.1)
     - 0.00074506
     - %
     - met on the schematic
   * - fs_cold
     - osc_out frequency against the master's, 45 MHz (at least -0.1, at most 0.1)
     - -0.001574
     - %
     - met on the schematic
   * - fs_cold
     - osc_out duty cycle, 25 MHz (at least 40, at most 60)
     - 50.659
     - %
     - met on the schematic
   * - fs_cold
     - osc_out duty cycle, 45 MHz (at least 40, at most 60)
     - 50.668
     - %
     - met on the schematic
   * - fs_cold
     - largest difference of the four master nodes' load, 25 MHz (at most 1)
     - 0.039289
     - fF
     - met on the schematic
   * - fs_cold
     - from pd release until the gain at the edge stays within 0.5 dB of its final value (at most 5)
     - 
     - us
     - not measured
   * - fs_cold
     - from pd release until the bias current is within 10% of its final value (at most 1)
     - 
     - us
     - not measured
   * - fs_cold
     - from pd release until the master oscillator amplitude is within 10% of its final value, noiseless (at most 3)
     - 
     - us
     - not measured
   * - fs_cold
     - settled vddm minus the filter cell's small-signal lossless vdd (at least -5, at most 5)
     - 
     - mV
     - not measured
   * - fs_cold
     - frequency at osc_out against the master's own, settled (at least -0.1, at most 0.1)
     - 
     - %
     - not measured
   * - fs_cold
     - duty cycle of osc_out, settled (at least 40, at most 60)
     - 
     - %
     - not measured
   * - fs_cold
     - gain of a settled tone at the edge less the AC gain at the held point (at least -0.2, at most 0.2)
     - 
     - dB
     - not measured
   * - fs_cold
     - master differential voltage when vddm first reaches its final value (at least 1)
     - 
     - mV
     - not measured
   * - fs_cold
     - highest of vdd, vddq and vddm in the wake-up transient (at most 1.98)
     - 
     - V
     - not measured
   * - fs_hot
     - gain at 5 MHz less gain at 200 MHz, Vdd' pin at 1.5 V, typical corner (at least 25)
     - 35.898
     - dB
     - met on the schematic
   * - fs_hot
     - gain at 5 MHz less gain at 200 MHz, Vdd' pin at 1.5 V (at least 25)
     - 35.898
     - dB
     - met on the schematic
   * - fs_hot
     - current from all supplies in power-down (at most 5)
     - 0.0038672
     - uA
     - met on the schematic
   * - fs_hot
     - phase margin of the Vdd buffer loop with the filter rail as load, lightest and heaviest rail current (at least 45)
     - 
     - deg
     - not measured
   * - fs_hot
     - phase margin of the Vdd' buffer loop with the filter rail as load, lightest and heaviest rail current (at least 45)
     - 
     - deg
     - not measured
   * - fs_hot
     - phase margin of the loop that holds the qbias replica pair at Vdd' (at least 45)
     - 
     - deg
     - not measured
   * - fs_hot
     - highest level of osc_out with pd high (at most 0.05)
     - 2.0868e-07
     - V
     - met on the schematic
   * - fs_hot
     - highest rail in the wake-up transient with vtune at 1.98 V (at most 1.98)
     - 
     - V
     - not measured
   * - fs_hot
     - highest settled rail with vtune at 1.98 V (at most 1.98)
     - 
     - V
     - not measured
   * - fs_hot
     - highest rail in the wake-up transient with vtune pulled to vpp through 1 GOhm (at most 1.98)
     - 
     - V
     - not measured
   * - fs_hot
     - highest settled rail with vtune pulled to vpp through 1 GOhm (at most 1.98)
     - 
     - V
     - not measured
   * - fs_hot
     - highest rail in the wake-up transient with vtune tied to vpp through 10 kOhm (at most 1.98)
     - 
     - V
     - not measured
   * - fs_hot
     - highest settled rail with vtune tied to vpp through 10 kOhm (at most 1.98)
     - 
     - V
     - not measured
   * - fs_hot
     - supply buffer output with its input at 1.80 V, settled (at least 1.79)
     - 1.7997
     - V
     - met on the schematic
   * - fs_hot
     - highest supply buffer output after its input steps from 1.8 V to vpp in 10 ns, 2 mA load (at most 1.98)
     - 1.9174
     - V
     - met on the schematic
   * - fs_hot
     - highest supply buffer output at wake-up with its input at vpp, no load (at most 1.98)
     - 1.9214
     - V
     - met on the schematic
   * - fs_hot
     - clamp reference, settled after a start from power-down (at least 1.8, at most 1.87)
     - 1.8323
     - V
     - met on the schematic
   * - fs_hot
     - from enable until the clamp reference stays within 1% of its final value (at most 1)
     - 0.28188
     - us
     - met on the schematic
   * - fs_hot
     - time for vddq to come within 10 mV of its final value after vtune steps from 1.4 to 0.9 V (at most 1)
     - 0.22884
     - us
     - met on the schematic
   * - fs_hot
     - master periods without an osc_out period over a vddq ramp from 0.8 to 1.8 V (at most 0.5)
     - 0
     - 
     - met on the schematic
   * - fs_hot
     - osc_out frequency against the master's, 25 MHz (at least -0.1, at most 0.1)
     - -0.0033813
     - %
     - met on the schematic
   * - fs_hot
     - osc_out frequency against the master's, 45 MHz (at least -0.1, at most 0.1)
     - -0.0045183
     - %
     - met on the schematic
   * - fs_hot
     - osc_out duty cycle, 25 MHz (at least 40, at most 60)
     - 51.805
     - %
     - met on the schematic
   * - fs_hot
     - osc_out duty cycle, 45 MHz (at least 40, at most 60)
     - 51.399
     - %
     - met on the schematic
   * - fs_hot
     - largest difference of the four master nodes' load, 25 MHz (at most 1)
     - 0.041921
     - fF
     - met on the schematic
   * - fs_hot
     - from pd release until the gain at the edge stays within 0.5 dB of its final value (at most 5)
     - 1.8
     - us
     - met on the schematic
   * - fs_hot
     - from pd release until the bias current is within 10% of its final value (at most 1)
     - 0.22133
     - us
     - met on the schematic
   * - fs_hot
     - from pd release until the master oscillator amplitude is within 10% of its final value, noiseless (at most 3)
     - 1.7333
     - us
     - met on the schematic
   * - fs_hot
     - settled vddm minus the filter cell's small-signal lossless vdd (at least -5, at most 5)
     - -7.6281
     - mV
     - missed on the schematic
   * - fs_hot
     - frequency at osc_out against the master's own, settled (at least -0.1, at most 0.1)
     - 0.0087359
     - %
     - met on the schematic
   * - fs_hot
     - duty cycle of osc_out, settled (at least 40, at most 60)
     - 52.02
     - %
     - met on the schematic
   * - fs_hot
     - gain of a settled tone at the edge less the AC gain at the held point (at least -0.2, at most 0.2)
     - -0.064627
     - dB
     - met on the schematic
   * - fs_hot
     - master differential voltage when vddm first reaches its final value (at least 1)
     - 2.7662
     - mV
     - met on the schematic
   * - fs_hot
     - highest of vdd, vddq and vddm in the wake-up transient (at most 1.98)
     - 1.3594
     - V
     - met on the schematic
