# gmc_filter: tunable gm-C channel filter for SKY130

`gmc_filter` is a hard macro for a wideband receiver: a third-order elliptic gm-C low-pass channel
filter whose passband edge is tuned from 25 to 45 MHz through the `vtune` pin. Every transconductor is
Nauta's six-inverter cell, and the Q of the filter is tuned by a master oscillator whose supply current
senses its own amplitude (B. Nauta, "A CMOS Transconductance-C Filter Technique for Very High
Frequencies", IEEE Journal of Solid-State Circuits, vol. 27, no. 2, 1992, Section IV). The macro powers
down between bursts and wakes to a tuned response within a few microseconds.

The design is a first cut at transistor level. The core, which holds the filter and the master with all
their capacitors, is drawn (see Layout). Every figure of the macro below still comes from schematic
simulation in ngspice with the kit's models, junction areas and estimated wire loads.

## Design

```
 vccd  pd                  vpp (3.0 to 3.6 V)
   |   |                    |
 [pd_shift]--en,en_b---->[bias]--ibias--+-------------+---------------+
                                        |             |               |
 vtune --(pull-down)----------------->[supply_buffer B]--> vddq rail --+--------------+
                                        |                              |              |
                                     [qbias: replica pair held at vddq, x4 copy]      |
                                        | Idd = 4 Io                   |              |
                                        v                              |              |
                                  vddm node, Cdd                       |              |
                                        |                              |              |
                             [vco: two gm cells, seed] <-- vddq -------+              |
                                        |                                             |
                                 vddm --+-->[supply_buffer A]--> vdd rail --+         |
                                                                            |         |
 inp,inn -->[filter: G1a,G1b, G2..G7, C1, C2, C3, CL] -- vdd, vddq ---------+---------+--> outp,outn
                                                    [vcm_ref on vdd] --> vcm
 osc_p,osc_n (y_p,y_n as dummies) -->[osc_buffer on vccd] --> osc_out
```

The filter is a doubly terminated Cauer ladder (0.25 dB ripple, 34 dB stopband from 2.45 times the
edge) built from eight unit cells: G1 as two units for 0 dB passband gain, G2 and G7 as the
terminations, and G3 to G6 as the gyrator that makes the floating inductor. Each cell holds its output
common mode with four load inverters. The cross-coupled pair runs from vdd and the shunt pair from
vddq (Vdd'). The shunt pair is 0.92 of the cross pair, so a cell is lossless with vdd 8 to 30 mV below
vddq. All cell devices are `nfet_01v8_lvt` (12/1) and `pfet_01v8_lvt` (36/1). The node capacitors are
`cap_mim_m3_1`, sized from the cells' own simulated loads.

The `vtune` voltage sets vddq through buffer B. The master oscillator runs from vddm, which is fed by
a constant current Idd = 4 Io from qbias. Io is the supply current of a replica inverter pair held at
vddq, with its inputs at Vc plus and minus Vb, and Vb is about 0.1 of the overdrive sum from a
resistor-ladder replica. The master therefore settles vddm where its cells are lossless, and buffer A
copies vddm onto the filter's vdd rail. A permanent 0.1 uA sink from the bias line on one master
node seeds the oscillation at every wake-up and after `vtune` returns from below its range. Both
buffers are native 5 V followers behind thick-oxide switches, each driven by a five-transistor
amplifier with a native input pair, and each has a gate clamp and a bleeder.

The master's frequency leaves the macro on `osc_out`, a vccd logic square wave for the later
frequency loop. A continuous-time comparator with a native input pair senses osc_p against osc_n, and
a copy of its input stage and mirrors sits on y_p and y_n, so the four master nodes carry the same
gate load within 0.05 fF (2.6 to 3.0 fF each). Its bias is a 10 uA copy of the bias line, and it draws
46 to 112 uA from vccd.

In power-down (`pd` high) the level shifter drives `en` low, the switches open and every bias stops.
The oscillator output is held low and its comparators are cut from vccd. Without `vccd` the level
shifter selects power-down.

The benches find a setting the way the later frequency loop will: one `vtune` staircase on the
master's own frequency, one confirming settle, and at most one correction. A settle counts only if two
half-microsecond means of vddm agree within 1 mV and the master's amplitude is within 10% of its last
value. AC and noise analyses run at a held point, where an ideal bench resistor of 1 Ohm holds vddm at
its transient mean. That hold is a measuring device of the bench, not part of the macro.

## Key parameters

The table gives the least and greatest figure over the corners tt (3.3 V, 27 C), ss_cold (3.0 V,
-40 C), ss_hot (3.0 V, 85 C) and ff_hot (3.6 V, 85 C), and the figure at tt. It was printed by
`scripts/key_parameters.py` from the `values.csv` of `signoff run signoff/gmc_filter.toml` on the
schematic of commit 284f5da, the run of `.ci/run` on a clean clone. Power is judged at tt only, and the
mismatch share (20 fixed-seed samples) at ss_cold only, where the samples' ripple spans 0.27 to
0.63 dB.

| Parameter | Min | Typ | Max | Unit | Conditions |
|---|---|---|---|---|---|
| Passband edge, vtune 1.8 V | 62.22 | 80.23 | 89.26 | MHz | Q loop settled |
| Lowest passband edge | 20.11 | 23.24 | 23.35 | MHz | vtune stepped down, master oscillating |
| Highest settled rail, vtune 1.8 V | 1.779 | 1.787 | 1.792 | V | vdd, vddq, vddm |
| Passband ripple | 0.2814 | 0.3674 | 0.6679 | dB | 40 MHz setting |
| HD3, 200 mVpp at edge/3 | -51.47 | -49.12 | -45.48 | dBc | 40 MHz setting |
| Stopband beyond 2.5 x edge (stretch) | 32.58 | 33.64 | 34.9 | dB | 40 MHz setting |
| Input noise, 1 MHz to edge (stretch) | 97.74 | 116.9 | 132.7 | uV | 40 MHz setting, from .noise |
| Power from all supplies | 13.29 | 13.29 | 13.29 | mW | 40 MHz setting |
| Power-down current | 9.48e-05 | 0.0001293 | 0.00249 | uA | pd high, vtune 1.8 V |
| Wake-up to 0.5 dB at the edge | 1.244 | 1.64 | 2.12 | us | 25 and 45 MHz settings |
| Master start to 10% of amplitude | 1.156 | 1.48 | 1.96 | us | 25 and 45 MHz settings |
| Bias start to 10% | 0.168 | 0.2079 | 0.2681 | us | 25 and 45 MHz settings |
| Gain 5 MHz less gain 200 MHz | 33.01 | 34.55 | 40.97 | dB | vtune 1.5 V |
| Phase margin, buffer A | 54.17 | 59.35 | 69.89 | deg | vtune 0.8 and 1.8 V |
| Phase margin, buffer B | 53.86 | 56.15 | 65.99 | deg | vtune 0.8 and 1.8 V |
| Phase margin, qbias regulation | 59.18 | 76.4 | 93.89 | deg | vtune 0.8 and 1.8 V |
| Mismatch samples with ripple within 1.5 dB | 1 |  | 1 |  | ss, -40 C, 3.0 V, 25 MHz |

Rows met at every corner in that run: function, edge_top, rail_top, edge_bottom, ripple_40, hd3_40,
mismatch_ripple_25, wakeup, pd_current, power, pm_vdd, pm_vddq, pm_qbias, bias_start and vco_start,
the two stretch rows, and the project's own rows tracking_40, tracking_top, tracking_mismatch,
hold_error, tone_against_ac, rail_peak_wakeup, rail_peak_198, rail_settled_198 and
rail_settled_pulled. The rows that are not met stand in `signoff/pending` with their best figures, and
the known issues below explain them.

## Signal interface

| Pin | Direction | Range | Function |
|---|---|---|---|
| vpp | supply | 3.0 to 3.6 V | buffers, bias, Q-tuning current |
| vccd | supply | 1.62 to 1.98 V | logic level of `pd`, supply of the oscillator output |
| vss | ground | 0 V | common ground and substrate |
| pd | input | vccd logic | high selects power-down |
| vtune | input | 0.8 to 1.8 V | Vdd' of the filter, sets the edge; a 1 uA pull-down selects the bottom when open |
| inp, inn | input | common mode at `vcm`, 200 mVpp differential full scale | filter input |
| outp, outn | output | load up to 100 fF per side | filter output |
| vcm | output | about vdd/2, drives 20 kOhm or more | common-mode level for the stage that drives the input |
| osc_out | output | vccd logic, load up to 100 fF | the master's frequency as a square wave; low in power-down |

## Testbenches

| Bench | Kind | What it checks |
|---|---|---|
| function | deck | gain at 5 MHz less gain at 200 MHz, `vtune` at 1.5 V, Fourier after 4 us |
| tuning | command | edge and highest settled rail at `vtune` 1.8 V; `vtune` stepped down until the edge is 24.75 MHz or less with the master oscillating and vddm settled, with the stop reason |
| tuned40 | command | 40 MHz search, ripple, stopband, input noise, power, HD3 of a 200 mVpp tone at a third of the edge, hold error, vdd minus vddm |
| mismatch | command | 20 seeded samples at ss, -40 C, each with its own 25 MHz search: ripple within 1.5 dB |
| wakeup | command | at the 25 and 45 MHz settings: time from `pd` release until the gain of a tone at the edge stays within 0.5 dB, master and bias start times, seed level, peak rail, tone against AC gain, master vddm against the filter cell's small-signal lossless vdd |
| powerdown | deck | current from all supplies with `pd` high, from a transient |
| loop | command | phase margins of buffer A, buffer B and the qbias regulation, each loop broken at its amplifier's feedback gate by Middlebrook's double injection, at `vtune` 0.8 and 1.8 V |
| clamp | deck | highest rail with `vtune` at 1.98 V, and with `vtune` pulled to vpp through 1 GOhm |
| vtune_step | deck | vddq follows a `vtune` step from 1.4 to 0.9 V |
| osc_buffer | deck | the oscillator output on the master alone: cycles missed over a `vddq` ramp from 0.8 to 1.8 V, then frequency error, duty cycle, input capacitance of each master node and vccd current at the 25 and 45 MHz settings, and the output level and current in power-down |

The command benches are `python3 -m gmcbench BENCH`. They build their decks from the netlists that
`signoff` supplies, run ngspice and print their figures. Their measurements (`gmcbench/measure.py`)
have known-answer tests in `tests/`.

## Layout

The core `gmc_core` is drawn by `layout/gmc_core.tcl`, a Magic script that places the kit's device
generators and draws its own straight wires. `make layout` writes `build/layout/gmc_core.gds`, which is
not committed.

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

| Capacitor | Units | Unit w by l (um) | MIM capacitance (pF) |
|---|---|---|---|
| C1, each side | 19 | 7.62 by 7.62 | 2.302 |
| CL, each side | 21 | 7.62 by 7.62 | 2.544 |
| C3, each side | 27 | 7.62 by 7.62 | 3.271 |
| C2, each side | 2 halves | 5.2 by 22.91 | 0.495 |
| Master node, each | 26 | 7.62 by 7.62 | 3.150 |
| Cdd | 4 | 24.84 by 24.84 | 5.002 |

`signoff run signoff/gmc_core.toml` holds the core alone to DRC, LVS and the row `core_function`. The
bench `core` applies the rails directly: vddq at 1.5 V, and vdd and vddm 40 mV below it, so that every
cell is lossy and the core is stable without the Q loop. The extracted netlist has 402 devices (156
transistors, 36 of them the dummies', and 246 MIM units) and 3.97 pF of wiring capacitance.

| Figure | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| Gain at 5 MHz less gain at 200 MHz | 33.85 | 31.22 | 38.66 | dB |

| Node | MIM to vss | Extracted wiring to vss | Unit |
|---|---|---|---|
| Node 1 (n1p, n1n) | 2302 | 198, 199 | fF |
| Node L (nlp, nln) | 2544 | 178, 182 | fF |
| Node 3 (outp, outn) | 3271 | 235, 231 | fF |
| Master (osc_p, osc_n, y_p, y_n) | 3150 | 206, 210, 211, 212 | fF |

Magic finds no coupling between a master net and a filter net. The whole run of
`signoff/gmc_core.toml` took 1.6 minutes of wall time and 3.3 CPU-minutes (user and system time of
all its processes) on 8 cores.

## Running

The project needs ngspice, Python 3 with NumPy and pytest, the SKY130 kit under `$PDK_ROOT`, and the
sign-off command `signoff`, which runs the benches at every corner and judges each figure against the
specification. The last line of `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make sim` | function and tuned40 benches at the typical corner (`CORNER=ss_cold` for another) |
| `make layout` | draws the core into `build/layout/gmc_core.gds` |
| `make png` | redraws `doc/gmc_core.png` from that layout |
| `make test` | unit tests, the core's layout, then `signoff run` whole on every configuration in `signoff/` |

`.ci/run` installs the Python packages and calls `make test`.

## Simulation time

The whole `signoff run` took 32 minutes of wall time on 8 cores (commit 284f5da, 1921 s for the
specification check). The CPU time of each bench, taken from its run folders in that run, is below.

| Bench | Runs | CPU minutes | Per run |
|---|---|---|---|
| function | 4 | 12.5 | 3.1 |
| tuning | 4 | 21.5 | 5.4 |
| tuned40 | 4 | 19.4 | 4.9 |
| wakeup | 8 | 64.2 | 8.0 |
| loop | 4 | 15.2 | 3.8 |
| clamp | 4 | 13.6 | 3.4 |
| vtune_step | 4 | 5.4 | 1.4 |
| powerdown | 4 | 0.6 | 0.2 |
| mismatch | 20 | 98.7 | 4.9 |
| total | | 251 | |

## Known issues

- The Verilog-A model and the planted circuit faults are not built yet, so `model_gain` is not
  measured. The core is drawn, but `signoff/gmc_filter.toml` does not take its layout yet, so no row
  of the macro is judged after extraction.
- Extraction puts 178 to 235 fF of wiring on each node of the core to vss, where the schematic had
  estimated 20 to 30 fF. About 6 fF of it for each MIM unit is Magic's overlap and fringe of the unit's
  metal4 top plate over its metal3 bottom plate. The master's nodes gain a little more than the
  filter's (about 4.8% against 3.5 to 4.3% of the node), so the master's capacitors need a new trim
  once the macro is simulated on the extracted core.
- The dummy cells' 36 shorted transistors stay in the extracted netlist, where they take about a
  quarter of the core bench's ngspice time (26 s against 19 s without them, ss_cold).
- The master settles within 5 mV of the filter cell's small-signal lossless vdd at every corner but
  one: -5.0 mV at tt and the 45 MHz setting (row `lossless_error`).
- The master's seed current leaves only 2 to 47 uV of differential voltage when vddm first reaches
  its final value, against the 1 mV that the review asks for (row `seed`). The master still starts
  from it in under 2 us at every corner.
- With `vtune` pulled to vpp through 1 GOhm, the rails reach 2.05 V (ff_hot) and 1.98 V (tt) for a
  moment at wake-up, before the pull-down takes the pin to the bottom (row `rail_peak_pulled`). The
  buffer clamp level follows the bias current, which spreads by about 20% over corners.
- vddq takes 1.02 us to follow a `vtune` step from 1.4 to 0.9 V at ss_cold (row `vtune_step`,
  limit 1 us). The bleeder current follows the bias current, which is lowest there.
- The wake-up run with the tone off (filter burst), the restart run after `vtune` drops below its range,
  and the comparison of 2 us and 5 us settles are not built yet.
- The oscillator output raised the CPU time of the function bench at tt from 112 s to 194 s, measured
  side by side on the same machine. Its timepoints grew by 2% and its Newton iterations by 47%,
  because the buffer's input pairs switch at the master's frequency. The simulation time table above
  was taken before the buffer was added.
- The whole run takes about 251 CPU-minutes. On a machine with 2 cores that is about 2 hours, above
  CI's 120-minute limit, so the benches must get shorter before CI runs on such a machine.
