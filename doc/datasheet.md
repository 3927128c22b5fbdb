# gmc_filter datasheet

`gmc_filter` is a SKY130 hard macro that you place in front of the converter of a wideband receiver.
It is a third-order elliptic low-pass channel filter (0.25 dB ripple, 34 dB stopband from 2.45 times
the edge) built from gm-C integrators, and you tune its passband edge from 25 to 45 MHz with one
analog pin, `vtune`. Every transconductor is Nauta's six-inverter cell, and the Q of the filter is
tuned inside the macro by a master oscillator whose supply current senses its own amplitude (B.
Nauta, "A CMOS Transconductance-C Filter Technique for Very High Frequencies", IEEE Journal of
Solid-State Circuits, vol. 27, no. 2, 1992, Section IV). You never trim Q. The macro powers down
between bursts and returns to a tuned response within a few microseconds, and it gives you the
master's frequency on `osc_out`, so that a frequency loop on your chip can set `vtune`.

Every block of the macro is drawn: the core (`gmc_core`, the eight filter cells, the two master cells
and all their capacitors) and the bias, reference, level shifter, input limit, supply buffers,
Q-tuning current, common-mode reference and oscillator output around it, and the blocks are placed
together as one hard macro of 694 by 590 um with its straps, pins and LEF (Layout). Every figure below
says which netlist it comes from. "Extracted blocks in the schematic top level" is the macro's
schematic with every block replaced by its Magic extraction and estimated loads on the wires between
the blocks.
"Whole drawn macro" is the Magic extraction of the assembled macro, capacitance only. "Model" is the
Verilog-A model of the filter.

## Pins

| Pin | Direction | Level | Function | Layer and place on the outline (um) |
|---|---|---|---|---|
| vpp | supply | 3.0 to 3.6 V | supply buffers, bias, reference and Q-tuning current | met5, north edge, x 268 to 694 |
| vccd | supply | 1.62 to 1.98 V | logic level of `pd` and supply of the oscillator output | met4, east edge, y 254.6 to 255.4 |
| vss | ground | 0 V | common ground and substrate | met5, south edge, x 0 to 485 |
| pd | input | vccd logic | high selects power-down | met5, east edge, y 249.2 to 250.8 |
| vtune | input | 25 MHz setting to 1.8 V | sets the filter's Vdd' rail and so the edge, from the 25 MHz setting up to 1.8 V. From a wake-up below the 25 MHz setting the master can stay stopped, and the filter then passes no signal. High impedance with a 1 uA pull-down to vss | met3, east edge, y 370.7 to 371.3 |
| inp, inn | input | 200 mVpp differential full scale, common mode at `vcm` | filter input | met3, west edge, y 88.8 and 87.6 |
| outp, outn | output | load up to 100 fF per side | filter output | met3, west edge, y 78.0 and 76.8 |
| vcm | output | about vdd/2 | common-mode level for the stage that drives the input | met3, west edge, y 118.69 |
| osc_out | output | vccd logic | square wave at the master's frequency, low in power-down | met5, east edge, y 167.2 to 168.8 |

The layers and places are those of the abstract `build/layout/gmc_filter.lef` that `make layout`
writes; the signal pins on metal3 are 0.4 um (inputs and outputs) or 0.6 um (`vcm`, `vtune`) wide.
Connect vss along the south edge, where the core's whole current returns, and vpp along the north
edge above the supply buffers.

## Operating conditions

| Parameter | Min | Max | Unit | Note |
|---|---|---|---|---|
| vpp | 3.0 | 3.6 | V | |
| vccd | 1.62 | 1.98 | V | without vccd the macro stays in power-down |
| Temperature | -40 | 85 | C | |
| vtune | 25 MHz setting | 1.8 | V | sets the edge from the 25 MHz setting (Tuning) up to 1.8 V. From a wake-up below the 25 MHz setting the master can stay stopped, and the filter then passes no signal. An open pin is pulled to vss, where the master stops and the filter passes no signal. A pin above 1.8 V is clamped near 1.83 V |
| Input signal | | 200 | mVpp | differential, common mode at `vcm` |
| Load on outp and outn | | 100 | fF | each side |
| Load on osc_out | | 100 | fF | |
| Load on vcm | 20 | | kOhm | |

The figures were simulated with the input driven through 100 Ohm per side from `vcm` and with
`vtune` driven through 10 kOhm. The two rows at vtune 1.8 V of the electrical characteristics drive
the pin through 100 Ohm instead.

## Electrical characteristics

The table gives the least and greatest figure over the corners tt (3.3 V, 27 C), ss_cold (3.0 V,
-40 C), ss_hot (3.0 V, 85 C) and ff_hot (3.6 V, 85 C), and the figure at tt. Power is judged at tt
only, and the mismatch row at ss_cold only.

Source: printed by `scripts/key_parameters.py` from the `values.csv` files of the run of `.ci/run` on
a clean clone of commit 4b683e1. "Extracted blocks without the core" is a bench of some blocks
without the core, "extracted core alone" the drawn core with its rails applied by the testbench,
and "extracted block alone" a block in its own testbench.

| Parameter | Min | Typ | Max | Unit | Conditions | Netlist |
|---|---|---|---|---|---|---|
| Passband edge, vtune 1.8 V | 57.17 | 74.47 | 82.25 | MHz | Q loop settled | extracted blocks in the schematic top level |
| Passband edge where the downward staircase stopped | 18.81 | 19.96 | 24 | MHz | vtune stepped down from a running master until the edge is 24.75 MHz or less | extracted blocks in the schematic top level |
| Highest settled rail, vtune 1.8 V | 1.762 | 1.775 | 1.785 | V | vdd, vddq, vddm | extracted blocks in the schematic top level |
| Passband ripple | 0.3103 | 0.315 | 0.4044 | dB | 40 MHz setting | extracted blocks in the schematic top level |
| HD3, 200 mVpp at edge/3 | -53.39 | -50.76 | -47.23 | dBc | 40 MHz setting | extracted blocks in the schematic top level |
| Master's frequency at the quiet output | -152.8 | -146.9 | -142.5 | dB | 40 MHz setting, against a 100 mV peak tone | extracted blocks in the schematic top level |
| Stopband beyond 2.5 x edge (stretch) | 32.77 | 33.71 | 33.79 | dB | 40 MHz setting | extracted blocks in the schematic top level |
| Input noise, 1 MHz to edge (stretch) | 95.74 | 115.8 | 131.9 | uV | 40 MHz setting, from .noise | extracted blocks in the schematic top level |
| Power from all supplies | 15.39 | 15.39 | 15.39 | mW | 40 MHz setting | extracted blocks in the schematic top level |
| Power-down current | 0.0001929 | 0.0002566 | 0.006159 | uA | pd high, vtune 1.8 V | extracted blocks in the schematic top level |
| Wake-up to 0.5 dB at the edge | 2.067 | 2.44 | 3.16 | us | 25 and 45 MHz settings | extracted blocks in the schematic top level |
| Master start to 10% of amplitude | 1.978 | 2.28 | 3 | us | 25 and 45 MHz settings | extracted blocks in the schematic top level |
| Bias start to 10% | 0.2468 | 0.3014 | 0.3884 | us | 25 and 45 MHz settings | extracted blocks in the schematic top level |
| Master's offset when vddm first reaches its final value | 1.301 | 4.856 | 8.585 | mV | 25 and 45 MHz settings | extracted blocks in the schematic top level |
| Highest output in a quiet wake-up | 0.04379 | 0.06152 | 0.07173 | mV | 25 and 45 MHz settings, input quiet | extracted blocks in the schematic top level |
| Master restart after vtune at 0.5 V for 1 us | 1.156 | 1.178 | 1.733 | us | 45 MHz setting, to 10% of amplitude | extracted blocks in the schematic top level |
| vddm less the filter cell's small-signal lossless vdd | -12.19 | -6.53 | -4.695 | mV | 25 and 45 MHz settings | extracted blocks in the schematic top level |
| osc_out frequency against the master's | -0.01364 | 0.0003662 | 0.01743 | % | 25 and 45 MHz settings | extracted blocks in the schematic top level |
| osc_out duty cycle | 48.34 | 51.46 | 52.94 | % | 25 and 45 MHz settings | extracted blocks in the schematic top level |
| Gain 5 MHz less gain 200 MHz | 33.4 | 33.97 | 37.77 | dB | vtune 1.5 V | extracted blocks in the schematic top level |
| Gain 5 MHz less gain 200 MHz, whole macro | 33.59 | 34.02 | 37.81 | dB | vtune 1.5 V | whole drawn macro, extracted |
| Gain 5 MHz less gain 200 MHz, core alone | 30.87 | 31.85 | 33.1 | dB | vddq 1.5 V, vdd and vddm 40 mV lower | extracted core alone, with wire resistance |
| Highest rail at wake-up, vtune at vpp | 1.831 | 1.846 | 1.847 | V | through 10 kOhm | extracted blocks in the schematic top level |
| Highest rail at wake-up, vtune 1.98 V | 1.827 | 1.843 | 1.845 | V | through 10 kOhm | extracted blocks in the schematic top level |
| vddq settling after vtune falls 0.5 V | 0.2115 | 0.3389 | 0.9169 | us | within 10 mV | extracted blocks in the schematic top level |
| Phase margin, buffer A | 54.9 | 56.45 | 68.13 | deg | vtune 0.8 and 1.8 V | extracted blocks in the schematic top level |
| Phase margin, buffer B | 54.01 | 54.67 | 61.72 | deg | vtune 0.8 and 1.8 V | extracted blocks in the schematic top level |
| Phase margin, qbias regulation | 53.65 | 70.12 | 89.3 | deg | vtune 0.8 and 1.8 V | extracted blocks in the schematic top level |
| vref | 1.826 | 1.832 | 1.832 | V | block alone | extracted blocks without the core |
| vref start to 1% | 0.4759 | 0.5188 | 0.7081 | us | block alone, from en | extracted blocks without the core |
| vref mismatch sigma | 0.01131 |  | 0.01131 | V | 20 samples at tt | extracted blocks without the core |
| Charge drawn from vtune at wake-up | 0.02165 | 0.02401 | 0.0319 | pC | pin from 1.8 V through 10 kOhm | extracted blocks in the schematic top level |
| Buffer output peak, input stepped to vpp | 1.892 | 1.914 | 1.914 | V | block alone | extracted blocks without the core |
| Model's gain at the edge against the transistors' | 0.04331 | 0.0902 | 0.1178 | dB | 40 MHz setting, magnitude | Verilog-A model against the extracted blocks in the schematic top level |
| Mismatch samples with ripple within 1.5 dB | 1 |  | 1 |  | ss, -40 C, 3.0 V, 25 MHz | extracted blocks in the schematic top level |
| Largest spread of a core rail over the units | 0.1836 | 0.4992 | 0.8193 | mV | rail taps, vddq 1.5 V | extracted core alone, with wire resistance |
| Supply buffer output less its input | -0.834 | -0.238 | 0.425 | mV | input 1.5 V, 10 mA load | extracted block alone, with wire resistance |
| Input limit level, vtune at vpp | 1.83 | 1.833 | 1.836 | V | through 10 kOhm | extracted block alone |
| vref | 1.827 | 1.832 | 1.832 | V | after a start from power-down | extracted block alone |
| Bias start to 1% of its current | 0.2155 | 0.2287 | 0.2672 | us | from en | extracted block alone |
| Level shifter static current | 0.1145 | 0.2948 | 0.5746 | uA | pd high and pd low | extracted block alone |
| Copy into vddm against four times the replica, less one | 0.2205 | 0.2913 | 0.3204 | % | vddq and vddm 1.5 V | extracted block alone, with wire resistance |
| Spread of the load on the four master nodes | 0.1008 | 0.1008 | 0.1616 | fF | 40 MHz, 0.6 V common mode | extracted block alone |
| vcm move with 20 kOhm to either rail | 7.901 | 8.996 | 13.79 | mV | vdd 1.5 V | extracted block alone |

The AC figures (edge, ripple, stopband, noise) are taken at a held operating point, where a 1 Ohm
bench resistor holds vddm at its transient mean after the Q loop has settled. The hold is part of the
testbench, not of the macro. The wakeup bench checks it by comparing a transient tone at the edge
with the AC gain, and the two agreed within 0.03 dB in both wakeup runs named under Tuning.

![Gain against frequency at tt](gain.png)

The gain at the 25, 40 and 45 MHz settings at tt is plotted above against the prototype ladder,
scaled to each measured edge (the edge is the 3 dB frequency divided by 1.2218). The curves come from
the runs listed in the table under Tuning, on the extracted core with schematic blocks around it. The passband
sits 0.67 to 0.78 dB below the prototype's 0 dB at 1 MHz, the shape follows the prototype through the
passband and the stopband peak, and the notch reaches -46.9 to -48.6 dB.

The gain at 1 MHz at the 40 MHz setting, and its change when the input's common mode is moved
100 mV above or below `vcm`, came from the `tuned40` runs of the same clean-clone run at the held
point (extracted blocks in the schematic top level). Drive the input at `vcm`: the V-I inverters'
transconductance follows their input level, so a common-mode offset of the stage before the filter
moves the passband gain by a few tenths of a dB per 100 mV.

| Corner | Gain at 1 MHz (dB) | Common mode +100 mV (dB) | Common mode -100 mV (dB) |
|---|---|---|---|
| tt | -0.762 | +0.460 | -0.559 |
| ss_cold | -0.834 | +0.796 | -0.584 |
| ss_hot | -0.692 | -0.107 | -0.104 |
| ff_hot | -0.490 | +0.327 | -0.678 |

## Power-down and wake-up

You select power-down by driving `pd` high. The level shifter then drives the internal enable low,
the thick-oxide switches of both supply buffers open and every bias current stops. `osc_out` is held
low and its comparators are cut from vccd. If vccd is absent, the macro selects power-down.

When `pd` falls, the bias starts first (about 0.3 us at tt in the clean-clone run named under
Electrical characteristics) and the bandgap reference follows. The
rails wait for the reference's ready signal, which rises 0.1 to 0.5 us after vref has settled, so
they start about 0.85 us (tt) to 1.0 us (ss_cold) after `pd` falls. vddq rises first, and vddm and
vdd follow as the master oscillator starts. While the master's amplitude is still growing, vdd and
vddm sit 20 to 30 mV above their final value and the filter's Q is too high. In the tt runs named
under Tuning the gain of a tone at the edge rose 3.4 dB (45 MHz setting) and 3.9 dB (25 MHz setting)
above its final value, and stayed more than 0.5 dB above it for about 0.8 us, until the master's
amplitude settled near 2.2 us. You should therefore not use the output until the wake-up time in the
table has passed.

![Wake-up at tt, 45 MHz setting](wakeup.png)

The plot shows the rails and the envelope of a 50 mV peak tone at the edge, from `pd` release, in
the 45 MHz run named under Tuning (extracted core with schematic blocks around it, tt). Keep `vtune` steady
through the wake-up. The pin draws less than 0.04 pC when the macro wakes, but just after `pd` falls
it pushes a larger charge out into its source, so drive `vtune` from a low-impedance source and not
from a held capacitor. A source that holds `vtune` on a capacitor, as a loop that parks its output in
power-down may do, keeps that charge as an offset of its setting.

With the input quiet the output stays within 0.08 mV of zero through the wake-up at every corner, so
the filter does not burst while its Q is high. If `vtune` falls below the 25 MHz setting the master
can stop, and it restarts by itself when the pin returns to the 25 MHz setting or above. After 1 us
at 0.5 V its amplitude was back within 10% in 1.2 to 1.7 us over the four corners at the 45 MHz
setting (the clean-clone run named under Electrical characteristics).

## Tuning

The `vtune` pin sets Vdd' (the vddq rail) through supply buffer B, and the filter's edge rises with
it. You never drive vdd. The master oscillator runs from vddm, which a constant current sets where
the master's cells are lossless, and supply buffer A copies vddm onto the filter's vdd rail. The Q
of the filter therefore follows every change of `vtune`, temperature and supply without your
action.

| Setting | vtune (V) | Edge (MHz) | Master (MHz) | Edge / master | vddq (V) | vdd (V) | Bench |
|---|---|---|---|---|---|---|---|
| 25 MHz | 1.259 | 25.07 | 24.98 | 1.003 | 1.223 | 1.213 | `wakeup --at edge_mhz=25` |
| 40 MHz | 1.425 | 39.78 | 40.13 | 0.991 | 1.389 | 1.373 | `tuned40` |
| 45 MHz | 1.484 | 45.00 | 45.44 | 0.990 | 1.448 | 1.430 | `wakeup --at edge_mhz=45` |

The table comes from the extracted core with schematic blocks around it at tt, with `vtune` driven through
10 kOhm, in the runs of `signoff sim signoff/gmc_filter.toml BENCH --corner tt` that `make datasheet`
made at commit 298c6dc. Each bench prints the figures of its accepted settle. The 40 MHz setting lies
near vtune 1.4 V at tt, and the master's frequency rises by about 90 MHz/V around it. vddq sits about
35 mV below the pin, mostly from the pull-down current in the pin's source resistance and the 20 kOhm
series resistor of the input limit.

![Passband edge against vtune](edge_vtune.png)

The edge against `vtune` at the four corners comes from the Verilog-A model, fitted at every 0.1 V of
vddq at each corner with vddq set 30 mV below the pin and vdd at the master cell's small-signal
lossless point (`make records` at commit 72c3dda, see Records in `doc/records.rst`). At tt the model
read within 0.3% of the transistors' edge at their held rails at the 25, 40 and 45 MHz settings.
Points below a corner's lowest good fit are extrapolated, and the record lists them.

## Frequency loop

A frequency loop on your chip sets the edge by counting `osc_out` against a reference clock and
driving `vtune`. The master is built from the same cell and capacitor unit as the filter and is drawn
beside it, so the edge follows the master's frequency, but the ratio of the two is not fixed. It moves
with the corner, with the setting and with mismatch, because the master's nodes carry a little more
wiring than the filter's and the master's cells run at amplitude. `osc_out` follows the master's
frequency within 0.02% and its duty cycle stays between 48% and 53%.

| Edge / master | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 25 MHz | 1.0029 | 1.0136 | 1.0174 | 0.9957 |
| 40 MHz | 0.9907 | 1.0090 | 1.0052 | 0.9808 |
| 45 MHz | 0.9899 | 1.0089 | 1.0051 | 0.9794 |

Over 20 fixed-seed mismatch samples at ss_cold and the 25 MHz setting the ratio had a mean of 1.0152,
a sigma of 1.17% and a range of 0.9923 to 1.0415. Both tables were printed by
`scripts/edge_ratio.py` from the `tuned40`, `wakeup` and `mismatch` runs of the clean-clone run of
commit 4b683e1 (extracted blocks in the schematic top level). Over the corners and settings the
ratio runs from 0.979 to 1.017, so a loop that counts `osc_out` alone places the edge within about
2% of the target at a corner, and mismatch adds about 1.2% sigma. If your receiver needs the edge
closer than that, trim the loop's target once against a measured edge.

The testbenches find a setting the way such a loop can. One staircase steps `vtune` by 0.15 V every
1 us and counts `osc_out` over the last 0.5 us of each step, the setting is interpolated between the
two steps that bracket the target, and one confirming settle of 4 to 5 us follows. A setting is
accepted when its AC edge lies within 1% of the target, and otherwise the benches correct it once
from that edge.

## Linearity

![HD3 and IM3 against input level](hd3.png)

The curves above come from the Verilog-A model with ideal rails at its own 40 MHz setting at tt, made
by `make records` (see Records in `doc/records.rst`). They show how HD3 and IM3 grow with the input
level, close to 20 dB for each doubling. The model reads lower distortion than the macro. At 200 mVpp
it gives -60.6 dBc, the extracted core alone with ideal rails -57.2 dBc, and the macro -50.76 dBc at
tt (the clean-clone run named under Electrical characteristics), because the macro's rails come from the supply buffers and carry their ripple. The
specification's HD3 row is judged on the extracted blocks in the schematic top level at 200 mVpp and the
40 MHz setting (table above), so read the macro's HD3 from that table and use the curves for their
slope only.

## Verilog-A model

You can simulate the filter in a system testbench with its Verilog-A model. `make model` compiles
`model/gm_unit.va` into `build/model/gm_unit.osdi`, which you load with `pre_osdi` in ngspice.
Include `model/filter_model.spice` and place `filter_model inp inn outp outn vdd vddq vss`. You
supply the rails yourself: vddq near the `vtune` you intend, less the 30 mV that the pin's pull-down
drops at a 10 kOhm source, and vdd at the master's settled vddm, about 16 mV below vddq at the 40 MHz
setting at tt (vdd 1.373 V at vddq 1.389 V in the run named under Tuning). The subcircuit's defaults
are the fit at tt at that setting. At each corner the `model` bench of `signoff/gmc_filter.toml`
prints the fitted parameters (`model_k_ms_per_v` and the figures beside it).

The model's gain at the edge agrees with the extracted blocks in the schematic top level within 0.5 dB at
every corner (row `model_gain`, table above). The model has no noise, no power-down, no supply
buffers and no Q loop, so it does not show the wake-up or the response to a `vtune` step.

## Layout

![Layout of the whole macro](gmc_filter.png)

The macro is 694 by 590 um (0.410 mm2). The core lies along the south edge with the filter's pins on
the west edge, the supply buffers above it beside the two columns of rail decouplers (75 pF on each of
vdd and vddq), and the bias blocks in a row above the buffers. The pins are listed with their layers
in Pins. `doc/layout.rst` gives the floorplan, the pins and the drops of every strap.

The straps are sized from the currents at ff, 85 C with `vtune` at 1.8 V. The drops below are computed
from the drawn geometry and the kit's sheet resistances. Buffers A and B sense their rails on the
units' own metal2 rails through Kelvin lines that carry no current, so the drop from a buffer to the
core does not move its rail.

| Strap | Current | Computed drop | Budget |
|---|---|---|---|
| buffer A output to the filter's vdd | 10 mA | 2.5 mV, taken out by the Kelvin line | spread along the row within 1 mV |
| buffer B output to the filter's vddq | 4 mA | 3.9 mV, taken out by the Kelvin line | |
| vddq from the landing to the master | 0.8 mA | 0.17 mV | master within 1 mV of the filter |
| vddq to the qbias replica, own line | 0.3 mA | 0.5 mV | replica within 1 mV of the filter |
| vss under the core, to the south pin | 16 mA | 0.5 mV along the row, up to 0.8 mV of tilt | |
| vpp to buffer A's switch | 10 mA | 5.2 mV | 20 mV |
| vpp to buffer B's switch | 4 mA | 2.6 mV | 20 mV |
| vpp to qbias's copies | 2.5 mA | 4.5 mV | |

The macro is extracted with capacitance only, because Magic's resistance extraction of the whole
macro leaves three collectors of vref's pnp array on a piece of substrate with no resistor and the
sign-off command refuses that netlist. The drops above are therefore computed, not extracted. The
core's own rails are extracted with wire resistance and stay within 1 mV over its units.

![Layout of the core](gmc_core.png)

Every block is drawn by its own Magic script from the kit's device generators. The sizes below are the
bounding boxes that `make layout` wrote at commit cfcd432.

| Block | Width (um) | Height (um) | Matching drawn |
|---|---|---|---|
| gmc_core | 442.3 | 141.8 | one gm cell in one row with dummies, filter and master alike |
| supply_buffer (twice) | 219.2 | 116.1 | native input pair in common centroid with dummies, feedback resistor and lead capacitor beside it |
| vref | 189.6 | 196.7 | 5 by 5 pnp array around the single unit, mirrors with dummies, branch resistors interleaved |
| qbias | 122.2 | 203.4 | pass device and its four copies as five units in one common-centroid row with dummies, replica pair drawn as the master's inverters, string and ladder interleaved |
| vtune_limit | 86.3 | 66.4 | input pair mirrored about its tails |
| bias | 84.3 | 59.4 | mirror and 1:4 pair each about its single device |
| osc_buffer | 62.6 | 39.8 | the input pair and its dummy pair alike, at equal pitch |
| pd_shift | 38.2 | 30.1 | none needed |
| vcm_ref | 10.6 | 55.4 | the filter cell's inverter columns |

The matching of the filter to its master sets both the Q and the ratio of the edge to the master's
frequency, and the core is drawn for it:

- One gm cell is drawn once and placed thirteen times in one row, in the same orientation: a dummy,
  G1a to G7, a dummy, the master's two cells and a dummy.
- The cross and shunt pairs of each cell are interdigitated about one centroid.
- The filter and the master use the same MIM unit, and each node capacitor is a column of equal units.
- The master's tracks and capacitors start beyond the middle dummy, a grounded strap separates the
  two capacitor fields, and no master net crosses a filter net.
- Each differential node runs as a pair of equal length, with a vss shield track between pairs.
- The halves of the notch capacitor have opposite plate orientation, so that their bottom-plate
  parasitic loads both ends alike.
- The rails run on metal5 straps over the row, fed near the middle, with a via stack at every unit.
  Extracted with wire resistance, each rail stays within 1 mV over the units (row `rail_spread`).

In the clean-clone run of commit 1783afa the extraction put 178 to 235 fF of wiring on each node to
vss, 3.5 to 4.3% of a filter node and 4.8% of a master node, and Magic found no coupling between a
master net and a filter net.

## Known limits

- The master settles vddm 4.7 to 12.2 mV below the filter cell's small-signal lossless vdd over the
  four corners, and 7.6 to 12.0 mV below it at the crossings of the specification's ranges, where the
  project's own limit is 5 mV. A stronger shunt pair in the master meets that limit but slows the
  master's start past 3 us at ss_hot. The ripple meets the specification's row with margin.
- Most figures come from the blocks' extractions with estimated loads on the wires between them. The
  whole drawn macro is simulated for its main function only (gain at 5 MHz less gain at 200 MHz).
- The figures come from extractions of capacitance only. The core's rails are strapped and stay
  within 1 mV over its units with wire resistance, but the drops of the straps between blocks are
  computed from the drawing, not extracted (Layout).
- The rails wait for the reference's ready signal, which adds 0.6 to 0.8 us to every wake-up.
- The ratio of the edge to the master's frequency moves over the corners, the settings and mismatch
  (Frequency loop). A loop that counts only `osc_out` sets the edge no closer than that spread.
- The Verilog-A model has no noise, no supply buffers and no Q loop. It takes vdd and vddq as inputs,
  so a system simulation must supply the rails that the macro would settle.
