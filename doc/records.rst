Records
=======

The macro wakes from power-down, and every macro bench finds its setting with a ``vtune`` staircase on
the master's frequency and one confirming settle before it holds vddm and runs AC. CI judges the rows
of the specification at the four corners. The runs kept here answer design questions that CI does not
run, each made once outside CI by its own make target from ``records/records.toml``.

The settle comparison runs the whole macro on transistors. The records of ``make records`` after it
run the Verilog-A model of the filter, which takes seconds where the macro takes minutes, and each of
them checks a few of its points against transistor runs at tt.

Each section lies between two marker comments of its own and is rewritten only by its own make target,
so you can rerun one record without touching the others.

.. begin settle comparison

Settle comparison at ss_cold
----------------------------

Each of the 20 fixed-seed mismatch samples at ss_cold (ss, -40 C, 3.0 V) found its 25 MHz
setting as the mismatch bench does: one staircase, 5 us settles and at most one correction. It
then settled once more for 2 us after the release of pd at the same vtune, and was held and swept
in AC whether or not that settle was accepted. Acceptance is the settle's own test, described under
Design in the README. Each cell of the table gives the 5 us settle, then the 2 us settle.

The figures come from the schematic macro with the extracted core, run by ``make settle-comparison``
(``signoff sim records/records.toml settle_comparison --corner ss_cold --samples 20``) at
commit 4449198. This section is written by ``scripts/settle_table.py``, and edits by hand are lost
on its next run.

.. list-table::
   :header-rows: 1

   * - Sample
     - vtune (V)
     - Window difference (mV)
     - Amplitude (V)
     - Amplitude change (mV)
     - Held vddm (V)
     - Hold error (mV)
     - Gain at 1 MHz (dB)
     - Edge (MHz)
     - Ripple (dB)
     - Accepted
   * - 1
     - 1.4574
     - 0.03 / 804.77
     - 0.146 / 0.001
     - -0.00 / -0.37
     - 1.4250 / 0.8153
     - +0.037 / +0.311
     - -1.18 / -82.15
     - 24.837 / none
     - 0.572 / none
     - yes / no, vddm still moving
   * - 2
     - 1.4610
     - -0.03 / 1028.72
     - 0.123 / 0.001
     - +0.00 / -0.58
     - 1.4270 / 1.0546
     - +0.025 / +0.355
     - -0.93 / -54.90
     - 25.214 / 16.249
     - 0.573 / 2.384
     - yes / no, vddm still moving
   * - 3
     - 1.4572
     - -0.07 / 1169.95
     - 0.159 / 0.005
     - +0.01 / +3.24
     - 1.4253 / 1.2278
     - +0.043 / +0.424
     - -1.08 / -36.42
     - 24.930 / 12.828
     - 0.396 / 2.098
     - yes / no, vddm still moving
   * - 4
     - 1.4540
     - 0.01 / 1086.06
     - 0.154 / 0.001
     - +0.00 / -0.30
     - 1.4252 / 1.1229
     - +0.039 / +0.809
     - -0.88 / -48.32
     - 25.151 / 16.965
     - 0.413 / 2.478
     - yes / no, vddm still moving
   * - 5
     - 1.4500
     - 0.00 / 926.29
     - 0.118 / 0.002
     - -0.00 / -0.11
     - 1.4229 / 0.9417
     - +0.024 / +1.565
     - -0.04 / -66.49
     - 24.994 / none
     - 0.319 / none
     - yes / no, vddm still moving
   * - 6
     - 1.4601
     - -0.00 / 1115.06
     - 0.147 / 0.002
     - -0.00 / -1.54
     - 1.4266 / 1.1580
     - +0.039 / +1.609
     - -1.01 / -44.22
     - 25.038 / 14.528
     - 0.565 / 2.225
     - yes / no, vddm still moving
   * - 7
     - 1.4519
     - 0.03 / 1069.87
     - 0.120 / 0.002
     - +0.01 / +0.92
     - 1.4231 / 1.1032
     - +0.025 / +0.503
     - -0.45 / -49.35
     - 24.993 / 14.496
     - 0.311 / 2.264
     - yes / no, vddm still moving
   * - 8
     - 1.4576
     - 0.06 / 1150.19
     - 0.169 / 0.005
     - +0.01 / +2.85
     - 1.4249 / 1.1975
     - +0.048 / +1.553
     - -0.73 / -40.00
     - 25.119 / 13.414
     - 0.321 / 2.153
     - yes / no, vddm still moving
   * - 9
     - 1.4556
     - -0.04 / 710.12
     - 0.150 / 0.001
     - +0.00 / +0.04
     - 1.4260 / 0.7206
     - +0.039 / +0.607
     - -1.10 / -95.13
     - 25.029 / none
     - 0.639 / none
     - yes / no, vddm still moving
   * - 10
     - 1.4559
     - 0.03 / 1061.16
     - 0.136 / 0.003
     - +0.01 / +0.87
     - 1.4268 / 1.0923
     - +0.032 / +0.950
     - -0.57 / -51.45
     - 24.974 / 16.934
     - 0.397 / 2.472
     - yes / no, vddm still moving
   * - 11
     - 1.4514
     - -0.02 / 793.02
     - 0.122 / 0.004
     - +0.00 / +2.88
     - 1.4228 / 0.8036
     - +0.026 / +0.296
     - -0.69 / -83.42
     - 24.992 / none
     - 0.325 / none
     - yes / no, vddm still moving
   * - 12
     - 1.4547
     - 0.00 / 995.43
     - 0.138 / 0.000
     - -0.02 / -1.59
     - 1.4240 / 1.0157
     - +0.032 / +1.600
     - -0.74 / -59.07
     - 24.994 / none
     - 0.412 / none
     - yes / no, vddm still moving
   * - 13
     - 1.4528
     - -0.01 / 1079.01
     - 0.145 / 0.002
     - +0.01 / -0.51
     - 1.4235 / 1.1096
     - +0.035 / +1.291
     - -0.25 / -48.94
     - 24.993 / 14.725
     - 0.280 / 2.299
     - yes / no, vddm still moving
   * - 14
     - 1.4582
     - 0.04 / 1057.10
     - 0.135 / 0.002
     - +0.00 / -0.04
     - 1.4267 / 1.0858
     - +0.031 / +0.431
     - -1.00 / -51.92
     - 25.011 / 16.844
     - 0.567 / 2.447
     - yes / no, vddm still moving
   * - 15
     - 1.4460
     - -0.01 / 812.29
     - 0.115 / 0.001
     - -0.01 / -0.45
     - 1.4222 / 0.8243
     - +0.023 / +1.533
     - -0.18 / -80.15
     - 24.997 / none
     - 0.370 / none
     - yes / no, vddm still moving
   * - 16
     - 1.4509
     - -0.01 / 1053.37
     - 0.145 / 0.002
     - -0.07 / +0.05
     - 1.4224 / 1.0816
     - +0.037 / +1.409
     - -0.59 / -52.09
     - 24.992 / 16.317
     - 0.281 / 2.448
     - yes / no, vddm still moving
   * - 17
     - 1.4569
     - 0.00 / 967.88
     - 0.134 / 0.001
     - -0.00 / +0.55
     - 1.4267 / 0.9856
     - +0.030 / +1.157
     - -0.67 / -62.44
     - 25.195 / none
     - 0.397 / none
     - yes / no, vddm still moving
   * - 18
     - 1.4558
     - -0.06 / 787.59
     - 0.146 / 0.002
     - +0.00 / +1.27
     - 1.4265 / 0.7986
     - +0.036 / +0.947
     - -0.78 / -84.33
     - 25.121 / none
     - 0.461 / none
     - yes / no, vddm still moving
   * - 19
     - 1.4558
     - 0.02 / 975.06
     - 0.161 / 0.002
     - -0.05 / -0.01
     - 1.4266 / 0.9930
     - +0.044 / +1.340
     - -1.17 / -61.93
     - 24.990 / none
     - 0.469 / none
     - yes / no, vddm still moving
   * - 20
     - 1.4539
     - 0.03 / 982.03
     - 0.144 / 0.001
     - -0.00 / +0.11
     - 1.4252 / 0.9993
     - +0.035 / +0.458
     - -0.93 / -60.74
     - 24.842 / none
     - 0.440 / none
     - yes / no, vddm still moving

A figure shown as none was not measured:

- 2 us settle, edge, samples 1, 5, 9, 11, 12, 15 and 17 to 20: f3db: the gain never falls 3 dB below its 1 MHz value
- 2 us settle, ripple, samples 1, 5, 9, 11, 12, 15 and 17 to 20: no edge

Differences are the 2 us settle less the 5 us settle.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Sample
   * - 2 us settles accepted
     - 0 of 20
     -
   * - Largest ripple difference
     - +2.167 dB (from the 10 of 20 samples with both)
     - 16
   * - Largest held vddm difference
     - -705.47 mV
     - 9
   * - Largest gain at 1 MHz difference
     - -94.03 dB
     - 9

After 2 us the held vddm lay between 0.721 and 1.228 V and the gain at 1 MHz between -95.13 and -36.42 dB.
After 5 us the held vddm lay between 1.422 and 1.427 V and the gain at 1 MHz between -1.18 and -0.04 dB.

.. end settle comparison

.. begin edge against vtune
.. end edge against vtune

.. begin distortion
.. end distortion

.. begin long spectrum
.. end long spectrum

.. begin ripple spread
.. end ripple spread
