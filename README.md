# gmc_filter: tunable gm-C channel filter for SKY130

`gmc_filter` is a hard macro for a wideband receiver: a third-order elliptic gm-C low-pass channel
filter whose passband edge is tuned from 25 to 45 MHz through the `vtune` pin. Every transconductor is
Nauta's six-inverter cell, and the Q of the filter is tuned by a master oscillator whose supply current
senses its own amplitude (B. Nauta, "A CMOS Transconductance-C Filter Technique for Very High
Frequencies", IEEE Journal of Solid-State Circuits, vol. 27, no. 2, 1992, Section IV). The macro powers
down between bursts and wakes to a tuned response within a few microseconds.

The design is a first cut at transistor level. Every figure below comes from schematic simulation in
ngspice with the kit's models, junction areas and estimated wire loads. Nothing is drawn yet.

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
copies vddm onto the filter's vdd rail. A permanent 20 fF seed capacitor from vddm into one master node
starts the oscillation whenever vddm rises. Both buffers are native 5 V followers behind thick-oxide
switches, each driven by a five-transistor amplifier with a native input pair, and each has a gate
clamp and a bleeder.

In power-down (`pd` high) the level shifter drives `en` low, the switches open and every bias stops.
Without `vccd` the level shifter selects power-down.

The benches find a setting the way the later frequency loop will: one `vtune` staircase on the
master's own frequency, one confirming settle, and at most one correction. A settle counts only if two
half-microsecond means of vddm agree within 1 mV and the master's amplitude is within 10% of its last
value. AC and noise analyses run at a held point, where an ideal bench resistor of 1 Ohm holds vddm at
its transient mean. That hold is a measuring device of the bench, not part of the macro.

## Signal interface

| Pin | Direction | Range | Function |
|---|---|---|---|
| vpp | supply | 3.0 to 3.6 V | buffers, bias, Q-tuning current |
| vccd | supply | 1.62 to 1.98 V | logic level of `pd` |
| vss | ground | 0 V | common ground and substrate |
| pd | input | vccd logic | high selects power-down |
| vtune | input | 0.8 to 1.8 V | Vdd' of the filter, sets the edge; a 1 uA pull-down selects the bottom when open |
| inp, inn | input | common mode at `vcm`, 200 mVpp differential full scale | filter input |
| outp, outn | output | load up to 100 fF per side | filter output |
| vcm | output | about vdd/2, drives 20 kOhm or more | common-mode level for the stage that drives the input |

## Key parameters

RESULTS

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

The command benches are `python3 -m gmcbench BENCH`. They build their decks from the netlists that
`signoff` supplies, run ngspice and print their figures. Their measurements (`gmcbench/measure.py`)
have known-answer tests in `tests/`.

## Running

The project needs ngspice, Python 3 with NumPy and pytest, the SKY130 kit under `$PDK_ROOT`, and the
sign-off command `signoff`, which runs the benches at every corner and judges each figure against the
specification. The last line of `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make sim` | function and tuned40 benches at the typical corner (`CORNER=ss_cold` for another) |
| `make test` | unit tests, then `signoff run` whole on every configuration in `signoff/` |

`.ci/run` installs the Python packages and calls `make test`.

CPUTIME

## Known issues

ISSUES
