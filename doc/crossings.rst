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
     - 33.576
     - dB
     - met on the schematic
   * - ss_3v6_cold
     - gain at 5 MHz less gain at 200 MHz, Vdd' pin at 1.5 V (at least 25)
     - 33.576
     - dB
     - met on the schematic
   * - ss_3v6_cold
     - current from all supplies in power-down (at most 5)
     - 0.00020578
     - uA
     - met on the schematic
   * - ss_3v6_cold
     - phase margin of the Vdd buffer loop with the filter rail as load, lightest and heaviest rail current (at least 45)
     - 56.213
     - deg
     - met on the schematic
   * - ss_3v6_cold
     - phase margin of the Vdd' buffer loop with the filter rail as load, lightest and heaviest rail current (at least 45)
     - 55.47
     - deg
     - met on the schematic
   * - ss_3v6_cold
     - phase margin of the loop that holds the qbias replica pair at Vdd' (at least 45)
     - 60.052
     - deg
     - met on the schematic
   * - ss_3v6_cold
     - highest level of osc_out with pd high (at most 0.05)
     - 9.7794e-10
     - V
     - met on the schematic
   * - ss_3v6_cold
     - highest rail in the wake-up transient with vtune at 1.98 V (at most 1.98)
     - 1.8501
     - V
     - met on the schematic
   * - ss_3v6_cold
     - highest settled rail with vtune at 1.98 V (at most 1.98)
     - 1.8361
     - V
     - met on the schematic
   * - ss_3v6_cold
     - highest rail in the wake-up transient with vtune pulled to vpp through 1 GOhm (at most 1.98)
     - 0.97702
     - V
     - met on the schematic
   * - ss_3v6_cold
     - highest settled rail with vtune pulled to vpp through 1 GOhm (at most 1.98)
     - 0.17723
     - V
     - met on the schematic
   * - ss_3v6_cold
     - highest rail in the wake-up transient with vtune tied to vpp through 10 kOhm (at most 1.98)
     - 1.8517
     - V
     - met on the schematic
   * - ss_3v6_cold
     - highest settled rail with vtune tied to vpp through 10 kOhm (at most 1.98)
     - 1.8377
     - V
     - met on the schematic
   * - ss_3v6_cold
     - supply buffer output with its input at 1.80 V, settled (at least 1.79)
     - 1.7999
     - V
     - met on the schematic
   * - ss_3v6_cold
     - highest supply buffer output after its input steps from 1.8 V to vpp in 10 ns, 2 mA load (at most 1.98)
     - 1.9082
     - V
     - met on the schematic
   * - ss_3v6_cold
     - highest supply buffer output at wake-up with its input at vpp, no load (at most 1.98)
     - 1.9281
     - V
     - met on the schematic
   * - ss_3v6_cold
     - clamp reference, settled after a start from power-down (at least 1.8, at most 1.87)
     - 1.8355
     - V
     - met on the schematic
   * - ss_3v6_cold
     - from enable until the clamp reference stays within 1% of its final value (at most 1)
     - 0.40921
     - us
     - met on the schematic
   * - ss_3v6_cold
     - time from vref settling within 1% until ready releases the follower gates and the input limit (at least 0.05)
     - 0.46958
     - us
     - met on the schematic
   * - ss_3v6_cold
     - lowest vtune pin level at wake-up below its settled level, pin driven from 1.8 V through 10 kOhm (at most 25)
     - 14.832
     - mV
     - met on the schematic
   * - ss_3v6_cold
     - charge drawn from the vtune pin at wake-up above its settled current, pin driven from 1.8 V through 10 kOhm (at most 0.1)
     - 0.036355
     - pC
     - met on the schematic
   * - ss_3v6_cold
     - time for vddq to come within 10 mV of its final value after vtune steps from 1.4 to 0.9 V (at most 1)
     - 0.89625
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
     - 2.7778
     - us
     - met on the schematic
   * - ss_3v6_cold
     - from pd release until the bias current is within 10% of its final value (at most 1)
     - 0.25982
     - us
     - met on the schematic
   * - ss_3v6_cold
     - from pd release until the master oscillator amplitude is within 10% of its final value, noiseless (at most 3)
     - 2.6667
     - us
     - met on the schematic
   * - ss_3v6_cold
     - settled vddm minus the filter cell's small-signal lossless vdd (at least -5, at most 5)
     - -8.7873
     - mV
     - missed on the schematic
   * - ss_3v6_cold
     - frequency at osc_out against the master's own, settled (at least -0.1, at most 0.1)
     - -0.0037604
     - %
     - met on the schematic
   * - ss_3v6_cold
     - duty cycle of osc_out, settled (at least 40, at most 60)
     - 50.395
     - %
     - met on the schematic
   * - ss_3v6_cold
     - gain of a settled tone at the edge less the AC gain at the held point (at least -0.2, at most 0.2)
     - -0.02233
     - dB
     - met on the schematic
   * - ss_3v6_cold
     - master differential voltage when vddm first reaches its final value (at least 1)
     - 1.358
     - mV
     - met on the schematic
   * - ss_3v6_cold
     - highest differential output in the quiet wake-up at the setting, which a burst of the filter would take to hundreds of mV (at most 2)
     - 0.044634
     - mV
     - met on the schematic
   * - ss_3v6_cold
     - from vtune's return to the 45 MHz setting, after 1 us at 0.5 V, until the master's amplitude stays within 10% of its settled value (at most 3)
     - 1.5556
     - us
     - met on the schematic
   * - ss_3v6_cold
     - highest of vdd, vddq and vddm in the wake-up transient (at most 1.98)
     - 1.6146
     - V
     - met on the schematic
   * - ff_3v0_hot
     - gain at 5 MHz less gain at 200 MHz, Vdd' pin at 1.5 V, typical corner (at least 25)
     - 37.701
     - dB
     - met on the schematic
   * - ff_3v0_hot
     - gain at 5 MHz less gain at 200 MHz, Vdd' pin at 1.5 V (at least 25)
     - 37.701
     - dB
     - met on the schematic
   * - ff_3v0_hot
     - current from all supplies in power-down (at most 5)
     - 0.0045297
     - uA
     - met on the schematic
   * - ff_3v0_hot
     - phase margin of the Vdd buffer loop with the filter rail as load, lightest and heaviest rail current (at least 45)
     - 68.19
     - deg
     - met on the schematic
   * - ff_3v0_hot
     - phase margin of the Vdd' buffer loop with the filter rail as load, lightest and heaviest rail current (at least 45)
     - 61.876
     - deg
     - met on the schematic
   * - ff_3v0_hot
     - phase margin of the loop that holds the qbias replica pair at Vdd' (at least 45)
     - 91.215
     - deg
     - met on the schematic
   * - ff_3v0_hot
     - highest level of osc_out with pd high (at most 0.05)
     - 1.9854e-07
     - V
     - met on the schematic
   * - ff_3v0_hot
     - highest rail in the wake-up transient with vtune at 1.98 V (at most 1.98)
     - 1.814
     - V
     - met on the schematic
   * - ff_3v0_hot
     - highest settled rail with vtune at 1.98 V (at most 1.98)
     - 1.798
     - V
     - met on the schematic
   * - ff_3v0_hot
     - highest rail in the wake-up transient with vtune pulled to vpp through 1 GOhm (at most 1.98)
     - 0.92212
     - V
     - met on the schematic
   * - ff_3v0_hot
     - highest settled rail with vtune pulled to vpp through 1 GOhm (at most 1.98)
     - 0.11606
     - V
     - met on the schematic
   * - ff_3v0_hot
     - highest rail in the wake-up transient with vtune tied to vpp through 10 kOhm (at most 1.98)
     - 1.8224
     - V
     - met on the schematic
   * - ff_3v0_hot
     - highest settled rail with vtune tied to vpp through 10 kOhm (at most 1.98)
     - 1.8059
     - V
     - met on the schematic
   * - ff_3v0_hot
     - supply buffer output with its input at 1.80 V, settled (at least 1.79)
     - 1.7969
     - V
     - met on the schematic
   * - ff_3v0_hot
     - highest supply buffer output after its input steps from 1.8 V to vpp in 10 ns, 2 mA load (at most 1.98)
     - 1.8898
     - V
     - met on the schematic
   * - ff_3v0_hot
     - highest supply buffer output at wake-up with its input at vpp, no load (at most 1.98)
     - 1.9142
     - V
     - met on the schematic
   * - ff_3v0_hot
     - clamp reference, settled after a start from power-down (at least 1.8, at most 1.87)
     - 1.8219
     - V
     - met on the schematic
   * - ff_3v0_hot
     - from enable until the clamp reference stays within 1% of its final value (at most 1)
     - 0.49001
     - us
     - met on the schematic
   * - ff_3v0_hot
     - time from vref settling within 1% until ready releases the follower gates and the input limit (at least 0.05)
     - 0.11716
     - us
     - met on the schematic
   * - ff_3v0_hot
     - lowest vtune pin level at wake-up below its settled level, pin driven from 1.8 V through 10 kOhm (at most 25)
     - 3.834
     - mV
     - met on the schematic
   * - ff_3v0_hot
     - charge drawn from the vtune pin at wake-up above its settled current, pin driven from 1.8 V through 10 kOhm (at most 0.1)
     - 0.021397
     - pC
     - met on the schematic
   * - ff_3v0_hot
     - time for vddq to come within 10 mV of its final value after vtune steps from 1.4 to 0.9 V (at most 1)
     - 0.19676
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
     - 2
     - us
     - met on the schematic
   * - ff_3v0_hot
     - from pd release until the bias current is within 10% of its final value (at most 1)
     - 0.20967
     - us
     - met on the schematic
   * - ff_3v0_hot
     - from pd release until the master oscillator amplitude is within 10% of its final value, noiseless (at most 3)
     - 1.9333
     - us
     - met on the schematic
   * - ff_3v0_hot
     - settled vddm minus the filter cell's small-signal lossless vdd (at least -5, at most 5)
     - -9.6052
     - mV
     - missed on the schematic
   * - ff_3v0_hot
     - frequency at osc_out against the master's own, settled (at least -0.1, at most 0.1)
     - -0.02478
     - %
     - met on the schematic
   * - ff_3v0_hot
     - duty cycle of osc_out, settled (at least 40, at most 60)
     - 50.95
     - %
     - met on the schematic
   * - ff_3v0_hot
     - gain of a settled tone at the edge less the AC gain at the held point (at least -0.2, at most 0.2)
     - -0.052915
     - dB
     - met on the schematic
   * - ff_3v0_hot
     - master differential voltage when vddm first reaches its final value (at least 1)
     - 4.0836
     - mV
     - met on the schematic
   * - ff_3v0_hot
     - highest differential output in the quiet wake-up at the setting, which a burst of the filter would take to hundreds of mV (at most 2)
     - 0.075571
     - mV
     - met on the schematic
   * - ff_3v0_hot
     - from vtune's return to the 45 MHz setting, after 1 us at 0.5 V, until the master's amplitude stays within 10% of its settled value (at most 3)
     - 1.1111
     - us
     - met on the schematic
   * - ff_3v0_hot
     - highest of vdd, vddq and vddm in the wake-up transient (at most 1.98)
     - 1.2976
     - V
     - met on the schematic
   * - ss_rc_low
     - gain at 5 MHz less gain at 200 MHz, Vdd' pin at 1.5 V, typical corner (at least 25)
     - 33.781
     - dB
     - met on the schematic
   * - ss_rc_low
     - gain at 5 MHz less gain at 200 MHz, Vdd' pin at 1.5 V (at least 25)
     - 33.781
     - dB
     - met on the schematic
   * - ss_rc_low
     - current from all supplies in power-down (at most 5)
     - 0.00016884
     - uA
     - met on the schematic
   * - ss_rc_low
     - phase margin of the Vdd buffer loop with the filter rail as load, lightest and heaviest rail current (at least 45)
     - 50.891
     - deg
     - met on the schematic
   * - ss_rc_low
     - phase margin of the Vdd' buffer loop with the filter rail as load, lightest and heaviest rail current (at least 45)
     - 49.269
     - deg
     - met on the schematic
   * - ss_rc_low
     - phase margin of the loop that holds the qbias replica pair at Vdd' (at least 45)
     - 56.794
     - deg
     - met on the schematic
   * - ss_rc_low
     - highest level of osc_out with pd high (at most 0.05)
     - 6.5788e-10
     - V
     - met on the schematic
   * - ss_rc_low
     - highest rail in the wake-up transient with vtune at 1.98 V (at most 1.98)
     - 1.8399
     - V
     - met on the schematic
   * - ss_rc_low
     - highest settled rail with vtune at 1.98 V (at most 1.98)
     - 1.826
     - V
     - met on the schematic
   * - ss_rc_low
     - highest rail in the wake-up transient with vtune pulled to vpp through 1 GOhm (at most 1.98)
     - 0.94675
     - V
     - met on the schematic
   * - ss_rc_low
     - highest settled rail with vtune pulled to vpp through 1 GOhm (at most 1.98)
     - 0.15357
     - V
     - met on the schematic
   * - ss_rc_low
     - highest rail in the wake-up transient with vtune tied to vpp through 10 kOhm (at most 1.98)
     - 1.8415
     - V
     - met on the schematic
   * - ss_rc_low
     - highest settled rail with vtune tied to vpp through 10 kOhm (at most 1.98)
     - 1.8277
     - V
     - met on the schematic
   * - ss_rc_low
     - supply buffer output with its input at 1.80 V, settled (at least 1.79)
     - 1.7987
     - V
     - met on the schematic
   * - ss_rc_low
     - highest supply buffer output after its input steps from 1.8 V to vpp in 10 ns, 2 mA load (at most 1.98)
     - 1.9086
     - V
     - met on the schematic
   * - ss_rc_low
     - highest supply buffer output at wake-up with its input at vpp, no load (at most 1.98)
     - 1.9209
     - V
     - met on the schematic
   * - ss_rc_low
     - clamp reference, settled after a start from power-down (at least 1.8, at most 1.87)
     - 1.8332
     - V
     - met on the schematic
   * - ss_rc_low
     - from enable until the clamp reference stays within 1% of its final value (at most 1)
     - 0.40921
     - us
     - met on the schematic
   * - ss_rc_low
     - time from vref settling within 1% until ready releases the follower gates and the input limit (at least 0.05)
     - 0.12951
     - us
     - met on the schematic
   * - ss_rc_low
     - lowest vtune pin level at wake-up below its settled level, pin driven from 1.8 V through 10 kOhm (at most 25)
     - 15.194
     - mV
     - met on the schematic
   * - ss_rc_low
     - charge drawn from the vtune pin at wake-up above its settled current, pin driven from 1.8 V through 10 kOhm (at most 0.1)
     - 0.029766
     - pC
     - met on the schematic
   * - ss_rc_low
     - time for vddq to come within 10 mV of its final value after vtune steps from 1.4 to 0.9 V (at most 1)
     - 0.55018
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
     - 1.8
     - us
     - met on the schematic
   * - ss_rc_low
     - from pd release until the bias current is within 10% of its final value (at most 1)
     - 0.24124
     - us
     - met on the schematic
   * - ss_rc_low
     - from pd release until the master oscillator amplitude is within 10% of its final value, noiseless (at most 3)
     - 1.7111
     - us
     - met on the schematic
   * - ss_rc_low
     - settled vddm minus the filter cell's small-signal lossless vdd (at least -5, at most 5)
     - -8.2875
     - mV
     - missed on the schematic
   * - ss_rc_low
     - frequency at osc_out against the master's own, settled (at least -0.1, at most 0.1)
     - -0.0013945
     - %
     - met on the schematic
   * - ss_rc_low
     - duty cycle of osc_out, settled (at least 40, at most 60)
     - 49.55
     - %
     - met on the schematic
   * - ss_rc_low
     - gain of a settled tone at the edge less the AC gain at the held point (at least -0.2, at most 0.2)
     - -0.020659
     - dB
     - met on the schematic
   * - ss_rc_low
     - master differential voltage when vddm first reaches its final value (at least 1)
     - 2.4546
     - mV
     - met on the schematic
   * - ss_rc_low
     - highest differential output in the quiet wake-up at the setting, which a burst of the filter would take to hundreds of mV (at most 2)
     - 0.057778
     - mV
     - met on the schematic
   * - ss_rc_low
     - from vtune's return to the 45 MHz setting, after 1 us at 0.5 V, until the master's amplitude stays within 10% of its settled value (at most 3)
     - 0.82222
     - us
     - met on the schematic
   * - ss_rc_low
     - highest of vdd, vddq and vddm in the wake-up transient (at most 1.98)
     - 1.5568
     - V
     - met on the schematic
   * - ff_rc_high
     - gain at 5 MHz less gain at 200 MHz, Vdd' pin at 1.5 V, typical corner (at least 25)
     - 34.138
     - dB
     - met on the schematic
   * - ff_rc_high
     - gain at 5 MHz less gain at 200 MHz, Vdd' pin at 1.5 V (at least 25)
     - 34.138
     - dB
     - met on the schematic
   * - ff_rc_high
     - current from all supplies in power-down (at most 5)
     - 0.0061321
     - uA
     - met on the schematic
   * - ff_rc_high
     - phase margin of the Vdd buffer loop with the filter rail as load, lightest and heaviest rail current (at least 45)
     - 75.853
     - deg
     - met on the schematic
   * - ff_rc_high
     - phase margin of the Vdd' buffer loop with the filter rail as load, lightest and heaviest rail current (at least 45)
     - 70.579
     - deg
     - met on the schematic
   * - ff_rc_high
     - phase margin of the loop that holds the qbias replica pair at Vdd' (at least 45)
     - 99.925
     - deg
     - met on the schematic
   * - ff_rc_high
     - highest level of osc_out with pd high (at most 0.05)
     - 2.6915e-07
     - V
     - met on the schematic
   * - ff_rc_high
     - highest rail in the wake-up transient with vtune at 1.98 V (at most 1.98)
     - 1.8439
     - V
     - met on the schematic
   * - ff_rc_high
     - highest settled rail with vtune at 1.98 V (at most 1.98)
     - 1.8272
     - V
     - met on the schematic
   * - ff_rc_high
     - highest rail in the wake-up transient with vtune pulled to vpp through 1 GOhm (at most 1.98)
     - 0.7662
     - V
     - met on the schematic
   * - ff_rc_high
     - highest settled rail with vtune pulled to vpp through 1 GOhm (at most 1.98)
     - 0.12842
     - V
     - met on the schematic
   * - ff_rc_high
     - highest rail in the wake-up transient with vtune tied to vpp through 10 kOhm (at most 1.98)
     - 1.8474
     - V
     - met on the schematic
   * - ff_rc_high
     - highest settled rail with vtune tied to vpp through 10 kOhm (at most 1.98)
     - 1.8306
     - V
     - met on the schematic
   * - ff_rc_high
     - supply buffer output with its input at 1.80 V, settled (at least 1.79)
     - 1.8003
     - V
     - met on the schematic
   * - ff_rc_high
     - highest supply buffer output after its input steps from 1.8 V to vpp in 10 ns, 2 mA load (at most 1.98)
     - 1.9058
     - V
     - met on the schematic
   * - ff_rc_high
     - highest supply buffer output at wake-up with its input at vpp, no load (at most 1.98)
     - 1.9457
     - V
     - met on the schematic
   * - ff_rc_high
     - clamp reference, settled after a start from power-down (at least 1.8, at most 1.87)
     - 1.829
     - V
     - met on the schematic
   * - ff_rc_high
     - from enable until the clamp reference stays within 1% of its final value (at most 1)
     - 0.40504
     - us
     - met on the schematic
   * - ff_rc_high
     - time from vref settling within 1% until ready releases the follower gates and the input limit (at least 0.05)
     - 0.56399
     - us
     - met on the schematic
   * - ff_rc_high
     - lowest vtune pin level at wake-up below its settled level, pin driven from 1.8 V through 10 kOhm (at most 25)
     - 8.946
     - mV
     - met on the schematic
   * - ff_rc_high
     - charge drawn from the vtune pin at wake-up above its settled current, pin driven from 1.8 V through 10 kOhm (at most 0.1)
     - 0.024072
     - pC
     - met on the schematic
   * - ff_rc_high
     - time for vddq to come within 10 mV of its final value after vtune steps from 1.4 to 0.9 V (at most 1)
     - 0.27884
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
     - 2.9333
     - us
     - met on the schematic
   * - ff_rc_high
     - from pd release until the bias current is within 10% of its final value (at most 1)
     - 0.21752
     - us
     - met on the schematic
   * - ff_rc_high
     - from pd release until the master oscillator amplitude is within 10% of its final value, noiseless (at most 3)
     - 2.8444
     - us
     - met on the schematic
   * - ff_rc_high
     - settled vddm minus the filter cell's small-signal lossless vdd (at least -5, at most 5)
     - -8.5608
     - mV
     - missed on the schematic
   * - ff_rc_high
     - frequency at osc_out against the master's own, settled (at least -0.1, at most 0.1)
     - -0.034301
     - %
     - met on the schematic
   * - ff_rc_high
     - duty cycle of osc_out, settled (at least 40, at most 60)
     - 51.19
     - %
     - met on the schematic
   * - ff_rc_high
     - gain of a settled tone at the edge less the AC gain at the held point (at least -0.2, at most 0.2)
     - -0.048475
     - dB
     - met on the schematic
   * - ff_rc_high
     - master differential voltage when vddm first reaches its final value (at least 1)
     - 2.3056
     - mV
     - met on the schematic
   * - ff_rc_high
     - highest differential output in the quiet wake-up at the setting, which a burst of the filter would take to hundreds of mV (at most 2)
     - 0.056781
     - mV
     - met on the schematic
   * - ff_rc_high
     - from vtune's return to the 45 MHz setting, after 1 us at 0.5 V, until the master's amplitude stays within 10% of its settled value (at most 3)
     - 1.7778
     - us
     - met on the schematic
   * - ff_rc_high
     - highest of vdd, vddq and vddm in the wake-up transient (at most 1.98)
     - 1.3968
     - V
     - met on the schematic
   * - sf_cold
     - gain at 5 MHz less gain at 200 MHz, Vdd' pin at 1.5 V, typical corner (at least 25)
     - 33.617
     - dB
     - met on the schematic
   * - sf_cold
     - gain at 5 MHz less gain at 200 MHz, Vdd' pin at 1.5 V (at least 25)
     - 33.617
     - dB
     - met on the schematic
   * - sf_cold
     - current from all supplies in power-down (at most 5)
     - 0.00018919
     - uA
     - met on the schematic
   * - sf_cold
     - phase margin of the Vdd buffer loop with the filter rail as load, lightest and heaviest rail current (at least 45)
     - 54.156
     - deg
     - met on the schematic
   * - sf_cold
     - phase margin of the Vdd' buffer loop with the filter rail as load, lightest and heaviest rail current (at least 45)
     - 52.891
     - deg
     - met on the schematic
   * - sf_cold
     - phase margin of the loop that holds the qbias replica pair at Vdd' (at least 45)
     - 51.333
     - deg
     - met on the schematic
   * - sf_cold
     - highest level of osc_out with pd high (at most 0.05)
     - 7.4968e-10
     - V
     - met on the schematic
   * - sf_cold
     - highest rail in the wake-up transient with vtune at 1.98 V (at most 1.98)
     - 1.8415
     - V
     - met on the schematic
   * - sf_cold
     - highest settled rail with vtune at 1.98 V (at most 1.98)
     - 1.8286
     - V
     - met on the schematic
   * - sf_cold
     - highest rail in the wake-up transient with vtune pulled to vpp through 1 GOhm (at most 1.98)
     - 0.83902
     - V
     - met on the schematic
   * - sf_cold
     - highest settled rail with vtune pulled to vpp through 1 GOhm (at most 1.98)
     - 0.10162
     - V
     - met on the schematic
   * - sf_cold
     - highest rail in the wake-up transient with vtune tied to vpp through 10 kOhm (at most 1.98)
     - 1.8431
     - V
     - met on the schematic
   * - sf_cold
     - highest settled rail with vtune tied to vpp through 10 kOhm (at most 1.98)
     - 1.8302
     - V
     - met on the schematic
   * - sf_cold
     - supply buffer output with its input at 1.80 V, settled (at least 1.79)
     - 1.7995
     - V
     - met on the schematic
   * - sf_cold
     - highest supply buffer output after its input steps from 1.8 V to vpp in 10 ns, 2 mA load (at most 1.98)
     - 1.9119
     - V
     - met on the schematic
   * - sf_cold
     - highest supply buffer output at wake-up with its input at vpp, no load (at most 1.98)
     - 1.9363
     - V
     - met on the schematic
   * - sf_cold
     - clamp reference, settled after a start from power-down (at least 1.8, at most 1.87)
     - 1.8294
     - V
     - met on the schematic
   * - sf_cold
     - from enable until the clamp reference stays within 1% of its final value (at most 1)
     - 0.34315
     - us
     - met on the schematic
   * - sf_cold
     - time from vref settling within 1% until ready releases the follower gates and the input limit (at least 0.05)
     - 0.31365
     - us
     - met on the schematic
   * - sf_cold
     - lowest vtune pin level at wake-up below its settled level, pin driven from 1.8 V through 10 kOhm (at most 25)
     - 14.406
     - mV
     - met on the schematic
   * - sf_cold
     - charge drawn from the vtune pin at wake-up above its settled current, pin driven from 1.8 V through 10 kOhm (at most 0.1)
     - 0.030738
     - pC
     - met on the schematic
   * - sf_cold
     - time for vddq to come within 10 mV of its final value after vtune steps from 1.4 to 0.9 V (at most 1)
     - 0.72226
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
     - 2.2222
     - us
     - met on the schematic
   * - sf_cold
     - from pd release until the bias current is within 10% of its final value (at most 1)
     - 0.23751
     - us
     - met on the schematic
   * - sf_cold
     - from pd release until the master oscillator amplitude is within 10% of its final value, noiseless (at most 3)
     - 2.1333
     - us
     - met on the schematic
   * - sf_cold
     - settled vddm minus the filter cell's small-signal lossless vdd (at least -5, at most 5)
     - -7.9551
     - mV
     - missed on the schematic
   * - sf_cold
     - frequency at osc_out against the master's own, settled (at least -0.1, at most 0.1)
     - 0.009176
     - %
     - met on the schematic
   * - sf_cold
     - duty cycle of osc_out, settled (at least 40, at most 60)
     - 48.95
     - %
     - met on the schematic
   * - sf_cold
     - gain of a settled tone at the edge less the AC gain at the held point (at least -0.2, at most 0.2)
     - -0.023038
     - dB
     - met on the schematic
   * - sf_cold
     - master differential voltage when vddm first reaches its final value (at least 1)
     - 2.0401
     - mV
     - met on the schematic
   * - sf_cold
     - highest differential output in the quiet wake-up at the setting, which a burst of the filter would take to hundreds of mV (at most 2)
     - 0.049308
     - mV
     - met on the schematic
   * - sf_cold
     - from vtune's return to the 45 MHz setting, after 1 us at 0.5 V, until the master's amplitude stays within 10% of its settled value (at most 3)
     - 1.1778
     - us
     - met on the schematic
   * - sf_cold
     - highest of vdd, vddq and vddm in the wake-up transient (at most 1.98)
     - 1.5746
     - V
     - met on the schematic
   * - sf_hot
     - gain at 5 MHz less gain at 200 MHz, Vdd' pin at 1.5 V, typical corner (at least 25)
     - 33.694
     - dB
     - met on the schematic
   * - sf_hot
     - gain at 5 MHz less gain at 200 MHz, Vdd' pin at 1.5 V (at least 25)
     - 33.694
     - dB
     - met on the schematic
   * - sf_hot
     - current from all supplies in power-down (at most 5)
     - 0.0046475
     - uA
     - met on the schematic
   * - sf_hot
     - phase margin of the Vdd buffer loop with the filter rail as load, lightest and heaviest rail current (at least 45)
     - 57.837
     - deg
     - met on the schematic
   * - sf_hot
     - phase margin of the Vdd' buffer loop with the filter rail as load, lightest and heaviest rail current (at least 45)
     - 55.404
     - deg
     - met on the schematic
   * - sf_hot
     - phase margin of the loop that holds the qbias replica pair at Vdd' (at least 45)
     - 76.503
     - deg
     - met on the schematic
   * - sf_hot
     - highest level of osc_out with pd high (at most 0.05)
     - 8.0153e-09
     - V
     - met on the schematic
   * - sf_hot
     - highest rail in the wake-up transient with vtune at 1.98 V (at most 1.98)
     - 1.833
     - V
     - met on the schematic
   * - sf_hot
     - highest settled rail with vtune at 1.98 V (at most 1.98)
     - 1.8193
     - V
     - met on the schematic
   * - sf_hot
     - highest rail in the wake-up transient with vtune pulled to vpp through 1 GOhm (at most 1.98)
     - 0.9156
     - V
     - met on the schematic
   * - sf_hot
     - highest settled rail with vtune pulled to vpp through 1 GOhm (at most 1.98)
     - 0.14606
     - V
     - met on the schematic
   * - sf_hot
     - highest rail in the wake-up transient with vtune tied to vpp through 10 kOhm (at most 1.98)
     - 1.8365
     - V
     - met on the schematic
   * - sf_hot
     - highest settled rail with vtune tied to vpp through 10 kOhm (at most 1.98)
     - 1.8229
     - V
     - met on the schematic
   * - sf_hot
     - supply buffer output with its input at 1.80 V, settled (at least 1.79)
     - 1.7995
     - V
     - met on the schematic
   * - sf_hot
     - highest supply buffer output after its input steps from 1.8 V to vpp in 10 ns, 2 mA load (at most 1.98)
     - 1.9123
     - V
     - met on the schematic
   * - sf_hot
     - highest supply buffer output at wake-up with its input at vpp, no load (at most 1.98)
     - 1.9533
     - V
     - met on the schematic
   * - sf_hot
     - clamp reference, settled after a start from power-down (at least 1.8, at most 1.87)
     - 1.8241
     - V
     - met on the schematic
   * - sf_hot
     - from enable until the clamp reference stays within 1% of its final value (at most 1)
     - 0.45604
     - us
     - met on the schematic
   * - sf_hot
     - time from vref settling within 1% until ready releases the follower gates and the input limit (at least 0.05)
     - 0.30101
     - us
     - met on the schematic
   * - sf_hot
     - lowest vtune pin level at wake-up below its settled level, pin driven from 1.8 V through 10 kOhm (at most 25)
     - 7.264
     - mV
     - met on the schematic
   * - sf_hot
     - charge drawn from the vtune pin at wake-up above its settled current, pin driven from 1.8 V through 10 kOhm (at most 0.1)
     - 0.018176
     - pC
     - met on the schematic
   * - sf_hot
     - time for vddq to come within 10 mV of its final value after vtune steps from 1.4 to 0.9 V (at most 1)
     - 0.37559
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
     - 2.3333
     - us
     - met on the schematic
   * - sf_hot
     - from pd release until the bias current is within 10% of its final value (at most 1)
     - 0.22272
     - us
     - met on the schematic
   * - sf_hot
     - from pd release until the master oscillator amplitude is within 10% of its final value, noiseless (at most 3)
     - 2.2444
     - us
     - met on the schematic
   * - sf_hot
     - settled vddm minus the filter cell's small-signal lossless vdd (at least -5, at most 5)
     - -12.038
     - mV
     - missed on the schematic
   * - sf_hot
     - frequency at osc_out against the master's own, settled (at least -0.1, at most 0.1)
     - 0.0077379
     - %
     - met on the schematic
   * - sf_hot
     - duty cycle of osc_out, settled (at least 40, at most 60)
     - 49.85
     - %
     - met on the schematic
   * - sf_hot
     - gain of a settled tone at the edge less the AC gain at the held point (at least -0.2, at most 0.2)
     - -0.023488
     - dB
     - met on the schematic
   * - sf_hot
     - master differential voltage when vddm first reaches its final value (at least 1)
     - 3.0533
     - mV
     - met on the schematic
   * - sf_hot
     - highest differential output in the quiet wake-up at the setting, which a burst of the filter would take to hundreds of mV (at most 2)
     - 0.065496
     - mV
     - met on the schematic
   * - sf_hot
     - from vtune's return to the 45 MHz setting, after 1 us at 0.5 V, until the master's amplitude stays within 10% of its settled value (at most 3)
     - 1.3778
     - us
     - met on the schematic
   * - sf_hot
     - highest of vdd, vddq and vddm in the wake-up transient (at most 1.98)
     - 1.5171
     - V
     - met on the schematic
   * - fs_cold
     - gain at 5 MHz less gain at 200 MHz, Vdd' pin at 1.5 V, typical corner (at least 25)
     - 35.495
     - dB
     - met on the schematic
   * - fs_cold
     - gain at 5 MHz less gain at 200 MHz, Vdd' pin at 1.5 V (at least 25)
     - 35.495
     - dB
     - met on the schematic
   * - fs_cold
     - current from all supplies in power-down (at most 5)
     - 0.00018752
     - uA
     - met on the schematic
   * - fs_cold
     - phase margin of the Vdd buffer loop with the filter rail as load, lightest and heaviest rail current (at least 45)
     - 55.91
     - deg
     - met on the schematic
   * - fs_cold
     - phase margin of the Vdd' buffer loop with the filter rail as load, lightest and heaviest rail current (at least 45)
     - 55.416
     - deg
     - met on the schematic
   * - fs_cold
     - phase margin of the loop that holds the qbias replica pair at Vdd' (at least 45)
     - 67.928
     - deg
     - met on the schematic
   * - fs_cold
     - highest level of osc_out with pd high (at most 0.05)
     - 8.1601e-10
     - V
     - met on the schematic
   * - fs_cold
     - highest rail in the wake-up transient with vtune at 1.98 V (at most 1.98)
     - 1.8501
     - V
     - met on the schematic
   * - fs_cold
     - highest settled rail with vtune at 1.98 V (at most 1.98)
     - 1.832
     - V
     - met on the schematic
   * - fs_cold
     - highest rail in the wake-up transient with vtune pulled to vpp through 1 GOhm (at most 1.98)
     - 0.93431
     - V
     - met on the schematic
   * - fs_cold
     - highest settled rail with vtune pulled to vpp through 1 GOhm (at most 1.98)
     - 0.19529
     - V
     - met on the schematic
   * - fs_cold
     - highest rail in the wake-up transient with vtune tied to vpp through 10 kOhm (at most 1.98)
     - 1.8518
     - V
     - met on the schematic
   * - fs_cold
     - highest settled rail with vtune tied to vpp through 10 kOhm (at most 1.98)
     - 1.8337
     - V
     - met on the schematic
   * - fs_cold
     - supply buffer output with its input at 1.80 V, settled (at least 1.79)
     - 1.7996
     - V
     - met on the schematic
   * - fs_cold
     - highest supply buffer output after its input steps from 1.8 V to vpp in 10 ns, 2 mA load (at most 1.98)
     - 1.9115
     - V
     - met on the schematic
   * - fs_cold
     - highest supply buffer output at wake-up with its input at vpp, no load (at most 1.98)
     - 1.929
     - V
     - met on the schematic
   * - fs_cold
     - clamp reference, settled after a start from power-down (at least 1.8, at most 1.87)
     - 1.8347
     - V
     - met on the schematic
   * - fs_cold
     - from enable until the clamp reference stays within 1% of its final value (at most 1)
     - 0.38443
     - us
     - met on the schematic
   * - fs_cold
     - time from vref settling within 1% until ready releases the follower gates and the input limit (at least 0.05)
     - 0.31736
     - us
     - met on the schematic
   * - fs_cold
     - lowest vtune pin level at wake-up below its settled level, pin driven from 1.8 V through 10 kOhm (at most 25)
     - 13.401
     - mV
     - met on the schematic
   * - fs_cold
     - charge drawn from the vtune pin at wake-up above its settled current, pin driven from 1.8 V through 10 kOhm (at most 0.1)
     - 0.032224
     - pC
     - met on the schematic
   * - fs_cold
     - time for vddq to come within 10 mV of its final value after vtune steps from 1.4 to 0.9 V (at most 1)
     - 0.44079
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
     - 2.2444
     - us
     - met on the schematic
   * - fs_cold
     - from pd release until the bias current is within 10% of its final value (at most 1)
     - 0.24556
     - us
     - met on the schematic
   * - fs_cold
     - from pd release until the master oscillator amplitude is within 10% of its final value, noiseless (at most 3)
     - 2.1556
     - us
     - met on the schematic
   * - fs_cold
     - settled vddm minus the filter cell's small-signal lossless vdd (at least -5, at most 5)
     - -10.02
     - mV
     - missed on the schematic
   * - fs_cold
     - frequency at osc_out against the master's own, settled (at least -0.1, at most 0.1)
     - -0.010377
     - %
     - met on the schematic
   * - fs_cold
     - duty cycle of osc_out, settled (at least 40, at most 60)
     - 50.855
     - %
     - met on the schematic
   * - fs_cold
     - gain of a settled tone at the edge less the AC gain at the held point (at least -0.2, at most 0.2)
     - -0.038167
     - dB
     - met on the schematic
   * - fs_cold
     - master differential voltage when vddm first reaches its final value (at least 1)
     - 1.7092
     - mV
     - met on the schematic
   * - fs_cold
     - highest differential output in the quiet wake-up at the setting, which a burst of the filter would take to hundreds of mV (at most 2)
     - 0.055045
     - mV
     - met on the schematic
   * - fs_cold
     - from vtune's return to the 45 MHz setting, after 1 us at 0.5 V, until the master's amplitude stays within 10% of its settled value (at most 3)
     - 0.95556
     - us
     - met on the schematic
   * - fs_cold
     - highest of vdd, vddq and vddm in the wake-up transient (at most 1.98)
     - 1.4065
     - V
     - met on the schematic
   * - fs_hot
     - gain at 5 MHz less gain at 200 MHz, Vdd' pin at 1.5 V, typical corner (at least 25)
     - 35.476
     - dB
     - met on the schematic
   * - fs_hot
     - gain at 5 MHz less gain at 200 MHz, Vdd' pin at 1.5 V (at least 25)
     - 35.476
     - dB
     - met on the schematic
   * - fs_hot
     - current from all supplies in power-down (at most 5)
     - 0.0038781
     - uA
     - met on the schematic
   * - fs_hot
     - phase margin of the Vdd buffer loop with the filter rail as load, lightest and heaviest rail current (at least 45)
     - 72.758
     - deg
     - met on the schematic
   * - fs_hot
     - phase margin of the Vdd' buffer loop with the filter rail as load, lightest and heaviest rail current (at least 45)
     - 66.893
     - deg
     - met on the schematic
   * - fs_hot
     - phase margin of the loop that holds the qbias replica pair at Vdd' (at least 45)
     - 96.586
     - deg
     - met on the schematic
   * - fs_hot
     - highest level of osc_out with pd high (at most 0.05)
     - 2.0868e-07
     - V
     - met on the schematic
   * - fs_hot
     - highest rail in the wake-up transient with vtune at 1.98 V (at most 1.98)
     - 1.8354
     - V
     - met on the schematic
   * - fs_hot
     - highest settled rail with vtune at 1.98 V (at most 1.98)
     - 1.8195
     - V
     - met on the schematic
   * - fs_hot
     - highest rail in the wake-up transient with vtune pulled to vpp through 1 GOhm (at most 1.98)
     - 0.83418
     - V
     - met on the schematic
   * - fs_hot
     - highest settled rail with vtune pulled to vpp through 1 GOhm (at most 1.98)
     - 0.080807
     - V
     - met on the schematic
   * - fs_hot
     - highest rail in the wake-up transient with vtune tied to vpp through 10 kOhm (at most 1.98)
     - 1.8404
     - V
     - met on the schematic
   * - fs_hot
     - highest settled rail with vtune tied to vpp through 10 kOhm (at most 1.98)
     - 1.8244
     - V
     - met on the schematic
   * - fs_hot
     - supply buffer output with its input at 1.80 V, settled (at least 1.79)
     - 1.7997
     - V
     - met on the schematic
   * - fs_hot
     - highest supply buffer output after its input steps from 1.8 V to vpp in 10 ns, 2 mA load (at most 1.98)
     - 1.9041
     - V
     - met on the schematic
   * - fs_hot
     - highest supply buffer output at wake-up with its input at vpp, no load (at most 1.98)
     - 1.9499
     - V
     - met on the schematic
   * - fs_hot
     - clamp reference, settled after a start from power-down (at least 1.8, at most 1.87)
     - 1.8282
     - V
     - met on the schematic
   * - fs_hot
     - from enable until the clamp reference stays within 1% of its final value (at most 1)
     - 0.49108
     - us
     - met on the schematic
   * - fs_hot
     - time from vref settling within 1% until ready releases the follower gates and the input limit (at least 0.05)
     - 0.30868
     - us
     - met on the schematic
   * - fs_hot
     - lowest vtune pin level at wake-up below its settled level, pin driven from 1.8 V through 10 kOhm (at most 25)
     - 11.535
     - mV
     - met on the schematic
   * - fs_hot
     - charge drawn from the vtune pin at wake-up above its settled current, pin driven from 1.8 V through 10 kOhm (at most 0.1)
     - 0.024826
     - pC
     - met on the schematic
   * - fs_hot
     - time for vddq to come within 10 mV of its final value after vtune steps from 1.4 to 0.9 V (at most 1)
     - 0.23377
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
     - 2.5778
     - us
     - met on the schematic
   * - fs_hot
     - from pd release until the bias current is within 10% of its final value (at most 1)
     - 0.2276
     - us
     - met on the schematic
   * - fs_hot
     - from pd release until the master oscillator amplitude is within 10% of its final value, noiseless (at most 3)
     - 2.5111
     - us
     - met on the schematic
   * - fs_hot
     - settled vddm minus the filter cell's small-signal lossless vdd (at least -5, at most 5)
     - -7.6379
     - mV
     - missed on the schematic
   * - fs_hot
     - frequency at osc_out against the master's own, settled (at least -0.1, at most 0.1)
     - -0.010141
     - %
     - met on the schematic
   * - fs_hot
     - duty cycle of osc_out, settled (at least 40, at most 60)
     - 52.04
     - %
     - met on the schematic
   * - fs_hot
     - gain of a settled tone at the edge less the AC gain at the held point (at least -0.2, at most 0.2)
     - -0.075199
     - dB
     - met on the schematic
   * - fs_hot
     - master differential voltage when vddm first reaches its final value (at least 1)
     - 2.7581
     - mV
     - met on the schematic
   * - fs_hot
     - highest differential output in the quiet wake-up at the setting, which a burst of the filter would take to hundreds of mV (at most 2)
     - 0.064379
     - mV
     - met on the schematic
   * - fs_hot
     - from vtune's return to the 45 MHz setting, after 1 us at 0.5 V, until the master's amplitude stays within 10% of its settled value (at most 3)
     - 1.4889
     - us
     - met on the schematic
   * - fs_hot
     - highest of vdd, vddq and vddm in the wake-up transient (at most 1.98)
     - 1.3612
     - V
     - met on the schematic
