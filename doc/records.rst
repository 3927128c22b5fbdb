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

Passband edge against vtune
---------------------------

The Verilog-A model gives the passband edge over the whole range of ``vtune`` at the four corners.
At every 10 mV of vtune from 0.8 to 1.8 V, vddq is set to vtune less 30 mV, the drop of the pin's
1 uA pull-down through a 10 kOhm source and the input limit's 20 kOhm, and vdd is set to the
small-signal lossless point of the master's cell at that vddq. The curve therefore holds for a pin
driven through 10 kOhm, as in the datasheet. With another source resistance R, vddq moves by
1 uA times the change in R. The model has no supply buffers, so buffer B's own offset is not in
the curve, and the checks at tt below measure it.

Each corner's model is fitted by the model bench's code at every 100 mV of vddq from 0.8 to 1.8 V, with vdd
10 mV lower, to DC and AC runs of the schematic ``gm_cell`` and ``gm_cell_master``, and with the node
capacitances of the extracted core. Between two fits every parameter is interpolated linearly in
vddq. A fit fails where gm is no longer linear in vdd near the threshold sum, and below the lowest
fit the model extrapolates that fit's linear laws. The edge is f_3dB / 1.2218 of the model's AC,
with the macro benches' source and load.

The figures come from the model, run by ``make records`` (``signoff sim records/records.toml edge_vtune --corner tt --out build/records/runs/edge_vtune_tt`` at commit 72c3dda, and the same at
ss_cold, ss_hot and ff_hot). The checks at tt come from the extracted core in the schematic macro.
This section is written by ``scripts/model_records.py``, and edits by hand are lost on its next run. The
points at every 0.05 V are kept in ``build/records/edge_vtune.csv`` and drawn in ``doc/edge_vtune.png``.

.. list-table::
   :header-rows: 1

   * - vtune (V)
     - Edge at tt (MHz)
     - Edge at ss_cold (MHz)
     - Edge at ss_hot (MHz)
     - Edge at ff_hot (MHz)
   * - 0.80
     - none
     - none
     - none
     - 6.56
   * - 0.85
     - none
     - none
     - none
     - 10.26
   * - 0.90
     - none
     - none
     - none
     - 14.01
   * - 0.95
     - none
     - none
     - none
     - 17.66
   * - 1.00
     - none
     - none
     - 5.01
     - 21.31
   * - 1.05
     - 6.10
     - none
     - 8.19
     - 25.13
   * - 1.10
     - 10.83
     - none
     - 11.41
     - 28.97
   * - 1.15
     - 15.60
     - none
     - 14.58
     - 32.86
   * - 1.20
     - 20.42
     - none
     - 17.81
     - 36.73
   * - 1.25
     - 25.10
     - none
     - 21.22
     - 40.58
   * - 1.30
     - 29.62
     - none
     - 24.66
     - 44.42
   * - 1.35
     - 34.23
     - 9.54
     - 28.13
     - 48.25
   * - 1.40
     - 38.80
     - 16.15
     - 31.56
     - 52.09
   * - 1.45
     - 43.38
     - 22.82
     - 34.96
     - 55.94
   * - 1.50
     - 47.96
     - 29.55
     - 38.32
     - 59.82
   * - 1.55
     - 52.52
     - 36.06
     - 41.62
     - 63.72
   * - 1.60
     - 57.12
     - 42.16
     - 44.93
     - 67.66
   * - 1.65
     - 61.72
     - 48.27
     - 48.20
     - 71.61
   * - 1.70
     - 66.36
     - 54.29
     - 51.46
     - 75.59
   * - 1.75
     - 71.00
     - 60.26
     - 54.70
     - 79.61
   * - 1.80
     - 75.66
     - 66.22
     - 57.97
     - 83.64

A figure shown as none was not measured:

- tt, vtune 0.80 to 0.98 V: vdd at or below the fitted threshold sum
- tt, vtune 0.99 to 1.03 V: edge below 5 MHz, where 1 MHz is no passband reference
- ss_cold, vtune 0.80 to 1.27 V: vdd at or below the fitted threshold sum
- ss_cold, vtune 1.28 to 1.31 V: edge below 5 MHz, where 1 MHz is no passband reference
- ss_hot, vtune 0.80 to 0.92 V: vdd at or below the fitted threshold sum
- ss_hot, vtune 0.93 to 0.99 V: edge below 5 MHz, where 1 MHz is no passband reference

These figures lie outside the fitted span of vddq and extrapolate the nearest fit:

- tt, vtune 1.04 to 1.22 V: from the fit at vddq 1.2 V
- ss_cold, vtune 1.32 to 1.52 V: from the fit at vddq 1.5 V
- ss_hot, vtune 1.00 to 1.13 V: from the fit at vddq 1.1 V
- ff_hot, vtune 0.80 to 0.92 V: from the fit at vddq 0.9 V

The fits of each corner set the model's threshold sum and its lossless points, and with them the
model's settings. The parameters shown are those at vddq 1.5 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Fitted vddq (V)
     - vt (V)
     - Master's lossless vdd less vddq (mV)
     - Filter unit's lossless vdd less the master's (mV)
     - vtune of 25 / 40 / 45 MHz (V)
   * - tt (3.3 V, 27 C)
     - 1.2 to 1.8
     - 0.977
     - -12.2
     - +5.8
     - 1.249 / 1.413 / 1.468
   * - ss_cold (3.0 V, -40 C)
     - 1.5 to 1.8
     - 1.244
     - -8.8
     - +3.2
     - 1.466 / 1.582 / 1.623
   * - ss_hot (3.0 V, 85 C)
     - 1.1 to 1.8
     - 0.924
     - -12.0
     - +6.0
     - 1.305 / 1.526 / 1.601
   * - ff_hot (3.6 V, 85 C)
     - 0.9 to 1.8
     - 0.733
     - -5.9
     - +7.7
     - 1.048 / 1.243 / 1.308

On transistors the Q loop does not hold vddm at a small-signal lossless point. The master settles
where its cells are lossless at their own amplitude, 5 to 12 mV below the filter cell's small-signal
lossless vdd, as the README's Known issues describe. The model's vdd, the master cell's own
small-signal point, lies 3.2 to 7.7 mV below the filter cell's at vddq 1.5 V, so the
model's vdd stands a few mV above the transistors' held vdd, which the checks below measure.

Checks at tt
^^^^^^^^^^^^

The transistor runs found the 25, 40 and 45 MHz settings and held their rails for AC. The model is
read from its grid at tt (vddq in 10 mV steps, vdd in 5 mV steps from the lossless point) by
bilinear interpolation: at the run's vtune (vddq 30 mV lower), at the run's held vddq with vdd at
the model's lossless point, and at both held rails. The difference is the last of these against
the transistors' edge.

The transistor figures come from the extracted core in the schematic macro, run by ``signoff sim signoff/gmc_filter.toml wakeup --at edge_mhz=25 --corner tt --out build/datasheet/wakeup25`` and ``signoff sim signoff/gmc_filter.toml tuned40 --corner tt --out build/datasheet/tuned40`` and ``signoff sim signoff/gmc_filter.toml wakeup --at edge_mhz=45 --corner tt --out build/datasheet/wakeup45`` at commit 72c3dda.

.. list-table::
   :header-rows: 1

   * - Setting
     - vtune (V)
     - Edge, transistors (MHz)
     - Held vddq / vdd (V)
     - Model at the run's vtune (MHz)
     - Model at the held vddq (MHz)
     - Held vdd less the model's (mV)
     - Model at the held rails (MHz)
     - Difference (%)
   * - 25 MHz
     - 1.2589
     - 25.068
     - 1.2234 / 1.2128
     - 25.897
     - 25.412
     - -1.7
     - 25.137
     - +0.28
   * - 40 MHz
     - 1.4249
     - 39.777
     - 1.3890 / 1.3731
     - 41.062
     - 40.529
     - -4.7
     - 39.728
     - -0.12
   * - 45 MHz
     - 1.4837
     - 44.998
     - 1.4477 / 1.4303
     - 46.472
     - 45.921
     - -5.6
     - 44.967
     - -0.07

In the macro vddq sits 35.4 to 36.0 mV below vtune, 30 mV from the pull-down and the rest from buffer B,
which sits a few mV low. The model's curve leaves out buffer B's part, so at a given vtune it
stands that much vddq above the macro's.
The held vdd lies -5.6 to -1.7 mV from the model's lossless vdd at the same vddq,
and at the held rails the model's edge lies -0.12% to +0.28% from the transistors'.

.. end edge against vtune

.. begin distortion

HD3 and IM3 against input level
-------------------------------

The Verilog-A model was driven at tt at its own 40 MHz setting: vtune 1.4132 V, vddq 1.3832 V,
vdd 1.3721 V at the master cell's small-signal lossless point, edge 40.008 MHz. One tone at a third of the edge (13.336 MHz)
gives HD3. Two tones of half the level each, so that their sum peaks at the level of the single
tone, at 13.4 and 14.4 MHz give IM3, the larger product at 2 f1 - f2 or 2 f2 - f1 against the smaller
tone. Each is read from the transient after 1 us, over whole periods with a Hann window, and every
level and test runs as its own copy of the model in one transient.

The figures come from the model, run by ``make records`` (``signoff sim records/records.toml distortion --corner tt --out build/records/runs/distortion`` at commit 72c3dda).
This section is written by ``scripts/model_records.py``, and edits by hand are lost on its next run. The
figures are kept in ``build/records/hd3.csv`` and drawn in ``doc/hd3.png``.

.. list-table::
   :header-rows: 1

   * - Level (mVpp)
     - HD3 (dBc)
     - IM3 (dBc)
     - Gain at the tone (dB)
   * - 50
     - -84.64
     - -89.23
     - -0.509
   * - 71
     - -78.56
     - -83.14
     - -0.510
   * - 100
     - -72.62
     - -77.19
     - -0.513
   * - 141
     - -66.66
     - -71.23
     - -0.517
   * - 200
     - -60.61
     - -65.17
     - -0.527
   * - 283
     - -54.63
     - -59.15
     - -0.546
   * - 400
     - -48.70
     - -53.18
     - -0.584

Check at tt
^^^^^^^^^^^

.. list-table::
   :header-rows: 1

   * - Netlist
     - HD3 at 200 mVpp (dBc)
     - Run
   * - Verilog-A model, rails from ideal sources
     - -60.61
     - above
   * - extracted core alone, the model's rails from ideal sources
     - -57.22
     - the distortion run above
   * - extracted core in the schematic macro, rails from the supply buffers
     - -50.65
     - ``signoff sim signoff/gmc_filter.toml tuned40 --corner tt --out build/datasheet/tuned40`` at commit 72c3dda

Like is compared with like in the first two rows. Both hold vdd and vddq from ideal sources at
the model's setting, and the model's HD3 lies 3.4 dB below the core's alone.
The unit has two odd terms, each fitted at the rails of every fit from a DC sweep of ``gm_cell``:
the relative cubic of its V-I pair against the input swing with its outputs held together, and the
cubic of its output current against the differential output swing with its inputs at vc, from the
shunt and cross pairs. At the setting the model's output term is 43.8 uA/V³, and the cell's own
sweeps at the same rails give 44.5 uA/V³ against the output swing and 35.5 uA/V³ against the
input swing. The rest of the gap comes from the cells' higher-order and cross terms, which the
unit leaves out.

The macro's HD3 lies 6.6 dB above the core's alone and 10.0 dB above the model's.
In the macro vdd and vddq come from the supply buffers and carry their ripple, and the master
runs at 40 MHz. Neither the model nor the core alone with ideal rails holds those paths, so their
HD3 stands for the cells and the ladder only. The datasheet gives the macro's HD3 from tuned40.

.. end distortion

.. begin long spectrum

Long spectrum
-------------

A 200 mVpp tone at a third of the edge (13.3361 MHz) drove the Verilog-A model at tt at its 40 MHz
setting (vtune 1.4132 V, vdd 1.3721 V, edge 40.008 MHz) for 21.02 us. One FFT with a Hann
window spans the 267 whole periods after the first 1 us, 49.9 kHz a bin. The highest other
component is the largest bin outside two bins of DC, the fundamental and HD2 to HD5.

The figures come from the model, run by ``make records`` (``signoff sim records/records.toml long_spectrum --corner tt --out build/records/runs/long_spectrum`` at commit 72c3dda).
This section is written by ``scripts/model_records.py``, and edits by hand are lost on its next run.

.. list-table::
   :header-rows: 1

   * - Component
     - Frequency (MHz)
     - Level
   * - Fundamental
     - 13.3361
     - 94.11 mV peak, gain -0.527 dB
   * - HD2
     - 26.6722
     - -213.4 dBc
   * - HD3
     - 40.0083
     - -60.6 dBc
   * - HD4
     - 53.3444
     - -230.6 dBc
   * - HD5
     - 66.6805
     - -118.8 dBc
   * - Highest other (not a harmonic)
     - 255.4840
     - -115.0 dBc

The model holds no noise and its two halves match exactly, so the even harmonics and the other
components show the numerical floor of the transient and of its interpolation onto the FFT grid,
not the macro's.

The HD3 of the same tone in the macro's tuned40 run at tt was -50.65 dBc, 10.0 dB above the model's
(``signoff sim signoff/gmc_filter.toml tuned40 --corner tt --out build/datasheet/tuned40`` at commit 72c3dda, extracted core in the schematic macro).
The record on HD3 and IM3 above says why.

.. end long spectrum

.. begin ripple spread

Ripple spread over mismatch draws
---------------------------------

The Verilog-A model was drawn 200 times at ss_cold (ss, -40 C, 3.0 V) at its own 25 MHz setting: vtune
1.4663 V (vddq 1.4363 V), edge 24.998 MHz without mismatch. Each draw gives each of the eight units its own k,
kshunt and kcross and each of the eight node capacitors its own value, independently, with a fixed
NumPy seed. The vdd of every draw stays at the nominal master cell's small-signal lossless point
(1.4288 V), so the draws hold no mismatch of the master or of buffer A. The ripple is the
span of the gain from 1 MHz to each draw's own edge.

The sigmas come from 20 fixed-seed mismatch samples of the unit's characterisation at ss_cold at vddq 1.5 V and
vdd 1.49 V (schematic ``gm_cell`` and the kit's MIM units). A fit puts a unit's mismatch into its offset gout, not
into its slopes, so the sigmas of kshunt and kcross are referred from the spread of the output
conductance, shared equally between the two pairs, whose devices have equal areas.

The figures come from the model, run by ``make records`` (``UNIT_SAMPLES=build/records/runs/unit_mismatch signoff sim records/records.toml ripple_spread --corner ss_cold --out build/records/runs/ripple_spread`` at commit 72c3dda),
with the samples from ``signoff sim records/records.toml unit_mismatch --corner ss_cold --samples 20 -j 1 --out build/records/runs/unit_mismatch``. This section is written by ``scripts/model_records.py``,
and edits by hand are lost on its next run.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Sigma
     - From
   * - k of each unit
     - 0.533%
     - spread of gm at the centre rails
   * - kshunt of each unit
     - 0.811%
     - half the variance of go at the centre rails (sigma 9.00 uS), over the shunt pair's slope (0.115% by itself)
   * - kcross of each unit
     - 0.836%
     - the other half, over the cross pair's slope (0.155% by itself)
   * - MIM unit 5.2 by 22.91 um
     - 0.0290%
     - spread of the unit's capacitance
   * - MIM unit 7.62 by 7.62 um
     - 0.0630%
     - spread of the unit's capacitance
   * - c1p
     - 0.379 fF
     - its MIM units' sigmas added in power
   * - c1n
     - 0.379 fF
     - its MIM units' sigmas added in power
   * - clp
     - 0.398 fF
     - its MIM units' sigmas added in power
   * - cln
     - 0.398 fF
     - its MIM units' sigmas added in power
   * - c3p
     - 0.452 fF
     - its MIM units' sigmas added in power
   * - c3n
     - 0.452 fF
     - its MIM units' sigmas added in power
   * - c2p
     - 0.115 fF
     - its MIM units' sigmas added in power
   * - c2n
     - 0.115 fF
     - its MIM units' sigmas added in power

Check at ss_cold
^^^^^^^^^^^^^^^^

The transistor column holds the 20 mismatch samples of the settle comparison above, after their 5 us
settles (commit 4449198, extracted core in the schematic macro).

.. list-table::
   :header-rows: 1

   * - Figure
     - Model, 200 draws
     - Transistors, 20 samples
   * - Ripple without mismatch
     - 0.270 dB
     -
   * - Least ripple
     - 0.251 dB
     - 0.280 dB
   * - Median ripple
     - 0.308 dB
     - 0.404 dB
   * - Greatest ripple
     - 0.517 dB
     - 0.639 dB
   * - Within 1.5 dB
     - 200 of 200
     - 20 of 20
   * - Edge
     - 24.703 to 25.275 MHz
     - each sample's own setting

The specification's limit is a share of 0.9 of the samples within 1.5 dB (18 of 20), which the
model meets with 200 of 200. The model's ripple spans 0.25 to 0.52 dB, with a median of 0.31 dB,
against 0.28 to 0.64 dB and 0.40 dB for the transistors. Their samples also carry the mismatch of
the master, buffer A and the qbias copy, and a Q loop that settles below the small-signal lossless
point, which the draws leave out.

.. end ripple spread
