# gmc_filter: tunable gm-C channel filter for SKY130

`gmc_filter` is a hard macro for a wideband receiver: a third-order elliptic gm-C low-pass channel
filter whose passband edge is tuned from 25 to 45 MHz through the `vtune` pin. Every transconductor is
Nauta's six-inverter cell, and the Q of the filter is tuned by a master oscillator whose supply current
senses its own amplitude (B. Nauta, "A CMOS Transconductance-C Filter Technique for Very High
Frequencies", IEEE Journal of Solid-State Circuits, vol. 27, no. 2, 1992, Section IV). The macro powers
down between bursts and wakes to a tuned response within a few microseconds. The master's frequency
leaves the macro on `osc_out` for a later on-chip frequency loop.

Every block is drawn: the core (`gmc_core`, the filter and the master with all their capacitors) and
the eight leaf blocks around it (bias, reference, level shifter, input limit, supply buffers, Q
tuning, common-mode reference and oscillator output), each by a Magic script of its own, and one more
script assembles them into the 694 by 590 um hard macro with its straps, pins and LEF
([`doc/layout.rst`](doc/layout.rst)). Every macro bench simulates the extracted netlists of all the
blocks joined by the schematic top level, and `signoff/gmc_macro.toml` holds the whole drawn macro to
DRC, LVS, its LEF and the main function. A Verilog-A model of the filter serves the records that are
too long for CI. The datasheet for users of the macro is
[`doc/datasheet.md`](doc/datasheet.md).

The macro has no clocked logic, so it has no logic bench, Icarus test or OpenROAD flow.

## Design

```
 vccd  pd                   vpp (3.0 to 3.6 V)
   |   |                     |
 [pd_shift]--en,en_b--+--->[bias]--ibias--+--------------+---------------+
                      |                   |              |               |
                      +--->[vref]--vref, ready---------->|               |
                                          |              |               |
 vtune --[vtune_limit: 20 kOhm, clamp at vref, 1 uA pull-down]           |
                                          |              |               |
                                  [supply_buffer B]--> vddq rail ---+----+---------+
                                          |                         |              |
                         [qbias: replica pair held at vddq, x4 copy]|              |
                                          | Idd = 4 Io              |              |
   +-------------------- drawn core gmc_core ---------------------- | ------------ | ---+
   |                            vddm node, Cdd                      |              |    |
   |                                  |                             |              |    |
   |                     [vco: two master cells, seed] <-- vddq ----+              |    |
   |                                  |                                            |    |
   |  inp,inn -->[filter: G1a,G1b, G2..G7, C1, C2, C3, CL] <-- vdd, vddq ----------+    |
   +------------------------------------------------------------------------------------+
                          vddm --->[supply_buffer A]--> vdd rail
                          vdd  --->[vcm_ref]--> vcm
 osc_p,osc_n (y_p,y_n as dummies) -->[osc_buffer on vccd] --> osc_out
```

Every block in brackets is drawn by its own script in `layout/` and simulated from its extraction.
Buffers A and B are one drawn cell placed twice.

The filter is a doubly terminated Cauer ladder (0.25 dB ripple, 34 dB stopband from 2.45 times the
edge) built from eight unit cells. G1 is two units for 0 dB passband gain, G2 and G7 are the
terminations, and G3 to G6 form the gyrator that makes the floating inductor. Each cell holds its
output common mode with four load inverters. The cross-coupled pair runs from vdd and the shunt pair
from vddq (Vdd'). All cell devices are `nfet_01v8_lvt` (12/1) and `pfet_01v8_lvt` (36/1), 1 um long to
keep them close to square law. The filter's shunt pair is 0.95 of the cross pair and the master's
0.94, so at the master's settling point the filter cells keep a small loss that offsets their excess
phase near the edge. The node capacitors are `cap_mim_m3_1` units.

The `vtune` voltage sets vddq through buffer B. The master oscillator runs from vddm, which is fed by a
constant current Idd = 4 Io from qbias. Io is the supply current of a replica inverter pair held at
vddq, with its inputs at Vc plus and minus Vb, and Vb is about 0.1 of the overdrive sum from a
resistor-ladder replica. The master therefore settles vddm where its cells are lossless, and buffer A
copies vddm onto the filter's vdd rail. A permanent 3 uA sink from the bias line on one master node,
with an equal device held off on the other, seeds the oscillation at every wake-up at the 25 MHz
setting or above, and again when `vtune` returns there from below. Both buffers are native 5 V
followers behind thick-oxide switches, each driven by a five-transistor amplifier with a native input
pair, and each has a bleeder of 100 uA.

The rails are protected against a `vtune` pin above its range. `vref` is a bandgap from the kit's
parasitic pnp (1.83 V) with its own start-up from en. Buffer B's input passes through `vtune_limit`,
a 20 kOhm series resistor and a pMOS clamp that holds the buffer's input at vref. Each buffer also has
a clamp that pulls its follower gate once the rail passes about 1.87 V. A 1 uA pull-down behind the
series resistor pulls an open pin to vss, where the master stops and the filter passes no signal. It
leaves vddq about 20 mV below a 1.8 V pin. vref raises a ready signal 0.1 to 0.5 us after it has
settled. Until then the followers' gates are held low and the limit's clamp is held off, so that no
clamp acts on a reference that is still rising.

The pin draws less than 0.04 pC when the macro wakes, but just after `pd` falls it pushes a larger
charge out into its source, so drive `vtune` from a low-impedance source and not from a held
capacitor. The charge comes from buffer B's native input pair. When the amplifier's supply switch
closes, it lifts the pair's drains and tail before the bias has started, and the pair's channel
couples that step onto the limited input, from where the charge leaves through the 20 kOhm series
resistor.

The master's frequency leaves the macro on `osc_out`, a vccd logic square wave. A continuous-time
comparator with a native input pair senses osc_p against osc_n, and a copy of its input stage sits on
y_p and y_n, so the four master nodes carry the same gate load within 0.05 fF. Its bias is a 10 uA
copy of the bias line, and it draws nothing from vddm or the master's nodes.

In power-down (`pd` high) the level shifter drives `en` low, the switches open and every bias stops.
The oscillator output is held low and its comparators are cut from vccd. Without `vccd` the level
shifter selects power-down.

The benches find a setting the way the later frequency loop will: one `vtune` staircase on the
master's frequency at `osc_out`, one confirming settle, and at most one correction. A settle counts
only if two half-microsecond means of vddm agree within 1 mV and the master's amplitude is within 10%
of its last value. AC and noise analyses run at a held point, where an ideal bench resistor of 1 Ohm
holds vddm at its transient mean. That hold is a measuring device of the bench, not part of the macro.

## Signal interface

| Pin | Direction | Range | Function |
|---|---|---|---|
| vpp | supply | 3.0 to 3.6 V | buffers, bias, reference, Q-tuning current |
| vccd | supply | 1.62 to 1.98 V | logic level of `pd`, supply of the oscillator output |
| vss | ground | 0 V | common ground and substrate |
| pd | input | vccd logic | high selects power-down |
| vtune | input | 25 MHz setting to 1.8 V | Vdd' of the filter, sets the edge from the 25 MHz setting up to 1.8 V. From a wake-up below the 25 MHz setting the master can stay stopped, and the filter then passes no signal. An open pin is pulled to vss, where the master stops and the filter passes no signal. A pin above 1.8 V is clamped near vref |
| inp, inn | input | common mode at `vcm`, 200 mVpp differential full scale | filter input |
| outp, outn | output | load up to 100 fF per side | filter output |
| vcm | output | about vdd/2, drives 20 kOhm or more | common-mode level for the stage that drives the input |
| osc_out | output | vccd logic, load up to 100 fF | the master's frequency as a square wave; low in power-down |

## Key parameters

The table gives the least and greatest figure over the corners tt (3.3 V, 27 C), ss_cold (3.0 V,
-40 C), ss_hot (3.0 V, 85 C) and ff_hot (3.6 V, 85 C), and the figure at tt. It was printed by
`scripts/key_parameters.py` from the `values.csv` files of the run of `.ci/run` on a clean clone of
commit 4b683e1. The Netlist column says what was simulated. "Extracted blocks in the schematic top
level" is the macro's schematic with every block replaced by its Magic extraction of capacitance and
estimated loads on the wires between blocks, "whole drawn macro, extracted" the assembled macro's
Magic extraction of capacitance (`signoff/gmc_macro.toml`),
"extracted blocks without the core" a bench of `signoff/gmc_filter.toml` that runs some of those
blocks alone, "extracted core alone" the core bench of `signoff/gmc_core.toml` and "extracted block
alone" the bench of a block's own configuration (tt, ss_cold and ff_hot each). Power and the vref
spread are judged at tt only, and the mismatch share (20 fixed-seed samples) at ss_cold only.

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

Every row of the specification and of the project was met at every corner in that run, except
`lossless_error` (-12.2 to -4.7 mV against 5 mV), which stands in `signoff/pending` as out of reach
with its three attempts in `doc/attempts/`, and the three drop rows of `signoff/gmc_macro.toml`, which
ran and failed because the macro is extracted without wire resistance, and stand in
`signoff/pending` with a reason that starts with "tool:". `signoff/gmc_core.toml` and the eight leaf
configurations ended in SIGNOFF PASS, `signoff/gmc_filter.toml` and `signoff/gmc_macro.toml` in
SIGNOFF OPEN, and both planted circuit faults and the two layout faults were caught. The whole drawn
macro passed DRC, LVS and its LEF check. The crossings of the specification's ranges
outside the four corners are in `doc/crossings.rst` (`make crossings` at commit 7212b6f, on the
schematic blocks around the extracted core, with the four wakeup runs whose quiet-output row signoff
had not yet read as printed in mV repeated at commit e8f532c), where every row was measured and met
except `lossless_error` (-12.0 to -7.6 mV).

## Testbenches

| Bench | Kind | What it checks |
|---|---|---|
| function | deck | gain at 5 MHz less gain at 200 MHz, `vtune` at 1.5 V, Fourier after 4 us; in `signoff/gmc_macro.toml` on the whole drawn macro |
| drops | command | `signoff/gmc_macro.toml` at ff_hot, `vtune` at 1.8 V: after 4 us, the mean over 0.5 us of vdd at the filter unit farthest from buffer A's sense point, and of vddq at the master's, the replica's and the filter's taps (`gmcbench/drops.py`); it fails on a netlist without wire resistance, where every drop would read zero |
| tuning | command | edge and highest settled rail with the pin driven to 1.8 V through 100 Ohm; `vtune` stepped down until the edge is 24.75 MHz or less with the master oscillating and vddm settled, each step confirmed by its AC edge, with the stop reason |
| tuned40 | command | 40 MHz search, ripple, stopband, input noise, power, HD3 of a 200 mVpp tone at a third of the edge, hold error, vdd minus vddm, and the output at the master's frequency before the tone starts; the edge over the master's frequency, and the gain at 1 MHz with the input common mode at vcm and 100 mV above and below it |
| mismatch | command | 20 seeded samples at ss, -40 C, each with its own 25 MHz search: ripple within 1.5 dB, vdd minus vddm |
| wakeup | command | at the 25 and 45 MHz settings: the confirming settles run with the input quiet and give the highest output before the master's amplitude builds; then one run from `pd` release at the accepted setting with a tone at the edge gives the time until the tone's gain stays within 0.5 dB, master, bias and vref start times, seed level, peak rail, tone against AC gain, osc_out frequency and duty cycle, and master vddm against the filter cell's small-signal lossless vdd; at 45 MHz that run goes on to drop `vtune` to 0.5 V for 1 us and gives the master's restart time |
| model | command | 40 MHz search on the transistors, the Verilog-A model's parameters fitted from `gm_cell` at the held rails and its node capacitances read from the extracted core, then the model's gain against the transistors' at their edge |
| powerdown | deck | current from all supplies and the level of `osc_out` with `pd` high, from a transient |
| loop | command | phase margins of buffer A, buffer B and the qbias regulation, each loop broken at its amplifier's feedback gate by Middlebrook's double injection, at `vtune` 0.8 and 1.8 V |
| clamp | deck | highest rail at wake-up and settled with `vtune` at 1.98 V, at vpp through 10 kOhm and at vpp through 1 GOhm |
| vtune_step | deck | vddq follows a `vtune` step from 1.4 to 0.9 V |
| vtune_wake | deck | dip and charge drawn from the `vtune` pin at wake-up, pin driven from 1.8 V through 10 kOhm |
| buffer_clamp | deck | the buffers and the input limit alone: pass level at 1.8 V, peak after a step to vpp and at wake-up into a settled vref |
| vref | deck | vref level, start time, ready margin, supply and power-down leakage; level and spread over 20 mismatch samples at tt |
| core | deck | the drawn core alone (`signoff/gmc_core.toml`, extracted with wire resistance), rails from bench sources: gain at 5 MHz less gain at 200 MHz, and the spread of each rail over the units' rail taps from an operating point (`gmcbench/rails.py`) |
| supply_buffer | deck | the drawn buffer alone, extracted with wire resistance (`signoff/supply_buffer.toml`): output at its label less its 1.5 V input with 10 mA of load, its sense input tied to the output there |
| vtune_limit | deck | the drawn input limit alone: its level with the pin pulled to vpp through 10 kOhm |
| vref (block) | deck | the `vref` deck on the drawn reference alone (`signoff/vref.toml`): its settled level |
| bias | deck | the drawn bias alone: start of a copied current to within 1% |
| pd_shift | deck | the drawn level shifter alone: largest static current from vpp or vccd with `pd` high and low |
| qbias_copy | deck | the drawn Q-tuning current alone, extracted with wire resistance: current into vddm against four times the replica pair's (`gmcbench/qbias.py`) |
| osc_buffer_load | deck | the drawn oscillator output alone: spread of the input capacitance of the four master nodes at 40 MHz |
| vcm_ref | deck | the drawn common-mode reference alone: larger move of vcm with 20 kOhm to vss or to vdd |
| osc_buffer | deck | outside CI (`crossings/crossings.toml`), the oscillator output on the master alone: cycles missed over a vddq ramp, frequency error, duty cycle, input capacitance of each master node and vccd current at 25 and 45 MHz, level and current in power-down |
| edge_vtune, distortion, long_spectrum, unit_mismatch, ripple_spread | command | outside CI (`records/records.toml`, `make records`), the Verilog-A model fitted at the run's corner: edge against `vtune`, HD3 and IM3 against level, a long spectrum, the unit's mismatch from one fixed-seed sample, and the ripple over 200 draws |
| settle_comparison | command | outside CI (`records/records.toml`), each mismatch sample at ss, -40 C: its 25 MHz setting found as in `mismatch`, then a 2 us settle at the same `vtune`, held and swept in AC whether or not it is accepted; both settles' window difference, amplitude, held vddm, hold error, edge, ripple and acceptance |

The command benches are `python3 -m gmcbench BENCH`. They build their decks from the netlists that
`signoff` supplies, run ngspice and print their figures. Their measurements (`gmcbench/measure.py`)
and the setting searches have known-answer tests in `tests/`. Their staircases and settles step at
0.8 ns, the settles with the wake-up tone at 0.4 ns and the settle with the HD3 tone at 0.2 ns.

## Verilog-A model

The model of the filter is the ladder of `ip/filter.spice` built from a Verilog-A unit cell
(`model/gm_unit.va`) and plain node capacitors (`model/filter_model.spice`). The unit's differential
transconductance follows the inverter's square law, gm_d = k (vdd - vt). Its output conductance is
kshunt (vddq - vt) - kcross (vdd - vt) + gout, so the unit is lossless where the shunt and cross pairs
cancel. Two cubic terms give HD3, one of the converted input and one of the output current against the
differential output swing (the shunt and cross pairs), each fitted from a DC sweep of `gm_cell`. Both
are flat at the operating point, so the small-signal model does not change. One pole gives the
excess phase, and the unit carries its own input and output capacitance and holds its output common
mode at a share of vdd. OpenVAF compiles the unit (`make model`), and ngspice loads it with
`pre_osdi`.

The command bench `model` finds the 40 MHz setting on the transistors as the other benches do. At the
held rails it fits every parameter of the unit from DC and AC runs of `gm_cell` at the run's corner,
and it reads the node capacitances (MIM units and wiring) from the extracted `gmc_core`. It then runs
the model's AC with the same source and loads, and prints `gain_error_db`, the magnitude of the
model's gain at the transistors' edge less the transistors' gain there, judged by `model_gain`
(0.5 dB), with the signed `gain_difference_db` beside it. The model has no noise and no supply
buffers, bias or master. Records that use it name the rails that they apply. The records fit the unit
and the master's cell at every 0.1 V of vddq and interpolate the parameters between fits.

## Planted faults

Each fault is a patch that `signoff run` applies to a copy of the project, and each must turn a passing
check into a failing one.

| Fault | Configuration | Slip | Check that must fail |
|---|---|---|---|
| `tests/faults/notch_plate_swapped.patch` | `signoff/gmc_core.toml` | one notch half drawn with its plates the wrong way round | lvs |
| `tests/faults/shunt_pair_at_cross_size.patch` | `signoff/gmc_filter.toml` | the gm cell's schematic with its shunt pair at the cross pair's size, while the drawn core is right, so the model is fitted to a cell that the filter does not contain | `model_gain` |
| `tests/faults/vref_one_output_copy.patch` | `signoff/gmc_filter.toml` | the clamp reference's output mirror with one copy of the branch device in place of two | `vref_level` |
| `tests/faults/kelvin_on_vddq.patch` | `signoff/gmc_macro.toml` | buffer A's Kelvin line landed on the filter's vddq rail, 0.46 um from the vdd rail it senses | lvs |

## Layout

Each block is drawn by its own Magic script in `layout/`, which places the kit's device generators and
draws its own straight wires. `make layout` runs every script and writes `build/layout/BLOCK.gds`,
which is not committed. The core `gmc_core` is drawn by `layout/gmc_core.tcl`, and
`layout/gmc_filter.tcl` assembles the macro.

![Layout of the whole macro](doc/gmc_filter.png)

The assembly places the core along the south edge with the filter's inputs and outputs on the west
edge, and `pd`, `vtune`, `osc_out` and `vccd` on the east edge. The supply buffers sit above the core
beside two columns of 25 pF decouplers (three on vdd, three on vddq), and the bias blocks in a row
above the buffers; qbias stands beside the master's end of the core and osc_buffer in the core's empty
corner above the master's channel. Signals run on metal3 rows over the buffers with metal5 drops to
the pins. Buffer A senses vdd, and buffer B vddq, on the units' own metal2 rails through Kelvin lines
that carry no current, and buffer A's reference comes from the master's vdd rail the same way. The
supplies run on metal4 and metal5 straps sized from their currents, with the computed drop beside
each wire. `doc/layout.rst` gives the floorplan, the pins from the LEF, the drops against their
budgets and the matching that each block keeps.

`signoff run signoff/gmc_macro.toml` holds the whole macro to DRC, LVS, its LEF (`lef write -hide`:
pins on their metal, obstructions over the rest) and the row `macro_function` at tt, ss_cold and
ff_hot on its extraction. The extraction is of capacitance only, because the sign-off command refuses
Magic's resistance extraction of the whole macro (Known issues), so its three drop rows run, fail and
stand in `signoff/pending`.

![Layout of the core](doc/gmc_core.png)

The gm cell is drawn once, with one finger per device, and placed thirteen times in one row, all in the
same orientation: a dummy, G1a to G7, a dummy, the master's two cells and a dummy. Every pin and rail of
a dummy is tied to vss, so LVS drops its devices. The six inverter columns of a cell run V-I, cross,
shunt, shunt, cross, V-I, so that the cross and shunt pairs share one centroid. The shunt pMOS sit in an
n-well of their own on vddq, the others in n-wells on the cell's vdd (vddm in the master).

A channel of metal3 tracks under the row carries each differential node as a pair of equal length, with
a vss shield track between pairs. The node capacitors lie under the channel as columns of equal MIM
units on a metal3 plane at vss, each column strapped to its node's track. The filter and the master use
the same unit. The master's tracks and capacitors start beyond the middle dummy, a grounded strap
separates the two capacitor fields, and no master net crosses a filter net. The halves of the notch
capacitor have opposite plate orientation, so that their bottom-plate parasitic loads node 1 and node 3
alike.

The rails run on metal5 straps over the row (the grey bands in the picture): vss over the nMOS, vdd
over the filter's pMOS, vddm over the master's and vddq above the row across both. Each strap carries
one label near the middle of the filter (vddm in the middle of the master), and every unit reaches its
straps through via stacks at its centre, with four vss stacks a unit, so that the units see equal
drops.

| Capacitor | Units | Unit w by l (um) | MIM capacitance (pF) |
|---|---|---|---|
| C1, each side | 19 | 7.62 by 7.62 | 2.302 |
| CL, each side | 21 | 7.62 by 7.62 | 2.544 |
| C3, each side | 27 | 7.62 by 7.62 | 3.271 |
| C2, each side | 2 halves | 5.2 by 22.91 | 0.495 |
| Master node, each | 26 | 7.62 by 7.62 | 3.150 |
| Cdd | 4 | 24.84 by 24.84 | 5.002 |

`signoff run signoff/gmc_core.toml` holds the core alone to DRC, LVS and the rows `core_function` and
`rail_spread`, extracted with wire resistance. The
bench `core` applies the rails directly: vddq at 1.5 V, and vdd and vddm 40 mV below it, so that every
cell is lossy and the core is stable without the Q loop. In the clean-clone run of commit 1783afa the
extracted netlist has 402 devices (156 transistors, 36 of them the dummies', and 246 MIM units) and
3.98 pF of wiring capacitance, and Magic finds no coupling between a master net and a filter net.

| Node | MIM to vss | Extracted wiring to vss | Unit |
|---|---|---|---|
| Node 1 (n1p, n1n) | 2302 | 198, 199 | fF |
| Node L (nlp, nln) | 2544 | 178, 182 | fF |
| Node 3 (outp, outn) | 3271 | 235, 231 | fF |
| Master (osc_p, osc_n, y_p, y_n) | 3150 | 206, 210, 211, 212 | fF |

Each leaf block has its own configuration, `signoff/BLOCK.toml` of kind analog on the corners of
`signoff/blocks.limits.toml`, which holds it to DRC, LVS and one row on the block alone (the last
nine rows of the key-parameter table). The supply buffer and qbias, whose rails carry milliamps, are
extracted with wire resistance there. Their sizes and the matching that each holds are in the
datasheet's Layout section. The buffer's follower is one row of twenty 100/1 um fingers with the
eight fingers of its switch beside it and its drain on ten metal3 bands, the drop written beside the
wires coming to about 5 mV at 10 mA.

## Running

You need ngspice, Magic, OpenVAF, Python 3 with NumPy, matplotlib and pytest, the SKY130 kit under
`$PDK_ROOT`, KLayout's Python module for the picture of the layout, and the sign-off command `signoff`,
which runs the
benches at every corner and judges each figure against the specification. The last line of
`signoff run` is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`, which `make test` prints first.

| Command | What it does |
|---|---|
| `make sim` | function and tuned40 benches at the typical corner (`CORNER=ss_cold` for another) |
| `make layout` | draws every block into `build/layout/BLOCK.gds`, then assembles `build/layout/gmc_filter.gds` and its LEF |
| `make model` | compiles the model's unit cell with OpenVAF into `build/model/gm_unit.osdi` |
| `make png` | redraws `doc/gmc_core.png` and `doc/gmc_filter.png` from that layout |
| `make test` | unit tests, the model, the core's layout, then `signoff run` whole on every configuration in `signoff/` |
| `make crossings` | the shortest benches once at eight crossings of the specification's ranges, outside CI, into `doc/crossings.rst` |
| `make settle-comparison` | the 20 mismatch samples at ss_cold with a 2 us and a 5 us settle, outside CI, into its section of `doc/records.rst` |
| `make records` | the model's records outside CI: the edge against `vtune` at the four corners, HD3 and IM3 against input level at tt, a long spectrum, and the ripple over 200 mismatch draws of the model's parameters at ss_cold, each checked against transistor runs at tt that it repeats; into their sections of `doc/records.rst` and the data behind `doc/edge_vtune.png` and `doc/hd3.png` |
| `make datasheet` | the datasheet's plots in `doc/` from three tt runs (`signoff sim` into `build/datasheet/`) and from the model records in `build/records/`, which must exist |

`.ci/run` installs what it needs and calls `make test`.

## Simulation time

The run of `.ci/run` on a clean clone of commit eb60fbe, with an empty HOME, took 27.4 minutes of
wall time and 129.7 CPU-minutes (7719 s user and 63 s system time of all its processes, from
`/usr/bin/time`) on 8 cores, within the 150 CPU-minutes that the plan allows, and printed the same
key-parameter table as the run of 4b683e1. `signoff run signoff/gmc_filter.toml` took 925 s of wall
time for its rows and 158 s for its two circuit faults. The clean-clone run of commit 4b683e1, whose
benches are the same, had taken 155.6 CPU-minutes (9264 s user) and 32.0 minutes, with 1139 s for
the rows of `signoff/gmc_filter.toml`, so the CPU time of one run varies by about a fifth on this
machine. The run of 2ac1908, before the estimated wire loads moved to the benches, took 154.1
CPU-minutes and 31.4 minutes. Eight mismatch samples took 676 CPU-s
in one run and 778 CPU-s in the next. `signoff run signoff/gmc_macro.toml` takes about 9
CPU-minutes of the whole: the configuration took 519 CPU-s with DRC, LVS, extraction, the three
function runs and its fault, and one corner of the whole extracted macro, `signoff sim
signoff/gmc_macro.toml function --corner tt`, 153 CPU-s with its extraction (tree of commit 87f390d).
The clean-clone runs of cfcd432 and dff938f, before the assembly, had taken 125.3 and 121.2
CPU-minutes.

With every block extracted, single macro runs take 1.4 to 1.6 times as long as on the schematic
blocks. The table gives the CPU time of single runs on this machine, each from `/usr/bin/time` around
`signoff sim ... --corner C` while two to eight other runs shared the cores. The runs marked f853598
were made with every leaf extracted on the tree that became that commit.

| Bench | Runs in CI | CPU seconds per run | Corner and commit of the measured run |
|---|---|---|---|
| mismatch | 20 | 45 | two samples at ss_cold, b58fbe6, schematic blocks |
| wakeup | 8 | 233 (45 MHz, with the restart) | tt, f853598 |
| clamp | 4 | 272 | tt, f853598 |
| tuned40 | 4 | 190 | tt, f853598 |
| tuning | 4 | 79 to 97 | ss_cold and tt, b58fbe6, schematic blocks |
| model | 4, and 4 more for its fault | 69 to 99 | tt to ff_hot, 35b9ad3 and 882534c, schematic blocks |
| function | 4 | 107 | tt, f853598 |
| loop | 4 | 82 | tt, f853598 |
| `signoff run signoff/gmc_core.toml` | 1 | 515 | whole configuration with wire resistance, 626327e |
| `signoff run signoff/supply_buffer.toml` | 1 | 74 | whole configuration with wire resistance, cfcd432 |
| `signoff run signoff/qbias.toml` | 1 | 56 | whole configuration with wire resistance, 09a90ce |
| `signoff run signoff/gmc_macro.toml` | 1 | 519 | whole configuration, capacitance only, 87f390d |
| function on the whole macro | 3 | 153 with the extraction | tt, `signoff sim`, 87f390d |

## Known issues

- The master settles 4.7 to 12.2 mV below the filter cell's small-signal lossless vdd over the four
  corners, worst at the 45 MHz setting, and 7.6 to 12.0 mV below it at the crossings (row
  `lossless_error`, limit 5 mV). The Q loop sets vddm near the integrators' zero-phase point, which
  sits below the small-signal lossless point. Three attempts are recorded in `doc/failures.rst`. A
  master shunt pair strong enough to meet the row slows the master's start past the 3 us of
  `vco_start` at ss_hot and 45 MHz, so the row stays printed as unmet, and the ripple meets its row
  with margin.
- The rails wait for vref's ready signal, so they start about 0.85 us (tt) to 1.0 us (ss, -40 C)
  after `pd` falls. With every block extracted the macro wakes in 2.07 to 3.16 us over the four
  corners (limit 5 us), against 1.96 to 2.96 us with the schematic blocks (clean-clone run of commit
  b00b18d), and the master's start at ss_hot and the 25 MHz setting reads 3.0 us, at the limit of
  `vco_start`, where it read 2.8 us.
- signoff prints every row of `signoff/gmc_filter.toml` as judged "on the schematic", because the gm
  cell's schematic is listed for the model bench and the top level is a schematic. The netlists of
  those runs hold every block as extracted by Magic, joined by the schematic's wires with estimated
  loads. The loads moved from `ip/gmc_filter.spice` to `benches/wires.spice`, which every bench of
  the macro hangs on its instance, because LVS of the drawn macro refuses ideal elements in its
  schematic; `signoff/gmc_macro.toml` defines that cell empty. Without them the wake-up bench ran 12
  to 20% longer. The extraction of the whole macro puts 75 to 326 fF on the control nets between
  blocks (en 192, en_b 326, ibias 297, vref 127, ready 76, ready_b 75 fF) and 66 fF on osc_out,
  where 0.2 to 0.3 pF are estimated. Only `macro_function` is simulated on the whole drawn macro.
- The drops of the straps between blocks are computed from the drawing, not extracted. Magic's
  resistance extraction of the whole macro leaves the collectors of three units of vref's pnp array on
  a piece of substrate with no resistor to the rest of vss, and the sign-off command refuses that
  netlist, so `signoff/gmc_macro.toml` extracts with capacitance only. Its rows
  `vdd_far_minus_sense`, `vddq_master_minus_filter` and `vddq_replica_minus_filter` run, fail with
  "extracted without wire resistance" and stand in `signoff/pending` with a reason that starts with
  "tool:". The computed drops in `doc/layout.rst` stand in for them.
- The macro's configuration simulates the core and the leaf blocks from their capacitance-only
  extraction. Magic's resistance extraction puts 206 to 244 Ohm in series with the source of every
  34.2 and 36 um pMOS and 12 to 15 Ohm with the master's 33.84 um and qbias's 108 um pMOS, although
  the kit's generator draws them alike. With the core so extracted the master's shunt pair sees vddq
  about 17 mV above the filter's, and the tuned40 bench read 1.87 dB of ripple at tt. The core's rail
  spread is therefore judged at the units' rail taps (Design failures, Core rails extracted with
  resistance).
- The CPU time of `.ci/run` varies by about a fifth on this machine: clean-clone runs of 4b683e1 and
  eb60fbe, with the same benches, took 155.6 and 129.7 CPU-minutes, the first over the 150 that the
  plan allows (Simulation time). The whole drawn macro's configuration adds about 9.
- No row judges the master's start from a wake-up below the 25 MHz setting (the loop bench wakes the
  macro at `vtune` 0.8 V for its phase margins only). The `vtune_wake` bench counts only the charge
  drawn into the pin, so no row holds the charge that the pin pushes out just after `pd` falls.
- vref overshoots to 1.92 to 2.10 V while it starts, before its ready signal, when neither a clamp nor
  a rail acts on it.
- The layout scripts of vref, bias and pd_shift repeat one routine that draws a device row with its
  routing channels, and every script repeats its few drawing helpers, so that each block is drawn by
  one script that stands alone.
- The model's HD3 at tt, 200 mVpp and the 40 MHz setting reads -60.6 dBc, 3.4 dB below the extracted
  core alone with ideal rails and 10 dB below the macro, whose rails carry the supply buffers' ripple
  (Records, `make records`). Use the model for the shape of the linearity curves, not for the macro's
  HD3.
- The dummy cells' 36 shorted transistors stay in the extracted netlist, where they take about a
  quarter of the core bench's ngspice time.
- Extraction puts 178 to 235 fF of wiring on each node of the core to vss, about 6 fF of it for each
  MIM unit from the overlap and fringe of its metal4 top plate. The master's nodes gain a little more
  than the filter's (4.8% against 3.5 to 4.3% of the node). The edge over the master's frequency
  runs from 0.979 to 1.017 over the corners and the 25, 40 and 45 MHz settings, with 1.16% sigma
  over 20 mismatch samples at ss_cold (`doc/datasheet.md`, Frequency loop), so a setting search often
  needs its one correction.
