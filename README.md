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
            |                           |             |               |
            +----------->[vref]--vref--> clamps of both buffers, vtune_limit
                                        |             |               |
 vtune --(pull-down)--[vtune_limit]-->[supply_buffer B]--> vddq rail --+--------------+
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
copies vddm onto the filter's vdd rail. A permanent 0.1 uA sink from the bias line on one master
node seeds the oscillation at every wake-up and after `vtune` returns from below its range. Both
buffers are native 5 V followers behind thick-oxide switches, each driven by a five-transistor
amplifier with a native input pair, and each has a gate clamp and a bleeder.

The clamps and the input limit compare against `vref`, a 1.835 V reference from the kit's vertical
pnp on vpp. It is a current-mode bandgap (Banba): a pMOS mirror feeds two branches that each hold a
pnp and a resistor to vss in parallel, one pnp against eight, and an amplifier with a native input
pair makes the two branch voltages equal, so the branch current is a sum of a PTAT part and a Vbe
part. One more copy of that current into a resistor gives `vref`. The series resistor of branch a is
4 kOhm longer than that of branch b, which leaves the amplifier no balanced state with both pnps off,
and a start-up device pulls the mirror gate down from `en` until the amplifier has current, so the
reference starts beside the bias. Run alone (vref bench) at the process corners tt, ss, ff, sf and
fs, vpp 3.0 and 3.6 V and -40, 27 and 85 C, it settles at 1.824 to 1.839 V, comes within 1% of that
in 0.17 to 0.42 us from `en`, and draws 33 to 47 uA.

Each buffer's clamp compares 0.975 of its output with `vref` and pulls the follower gate down by the
excess above a 10 uA offset, so it draws nothing below its threshold of about 1.88 V. With the input
at vpp the output settles at 1.89 to 1.92 V, and `vref` gates the pull, so a clamp does not hold its
rail down while `vref` is still starting. `vtune_limit` sits between the `vtune` pin and buffer B: a
20 kOhm series resistor, and a pMOS follower clamp whose gate an amplifier sets so that the buffer
input cannot rise above `vref`. Its switch is open in power-down with the clamp gate low, so at
release the clamp starts fully on and the buffer input rises with `vref`, whatever the pin does.
vddq therefore stays below 1.85 V, and vddm, which stands up to 90 mV above vddq until the master's
amplitude builds, stays below 1.98 V.

In power-down (`pd` high) the level shifter drives `en` low, the switches open and every bias stops.
Without `vccd` the level shifter selects power-down.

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
| vccd | supply | 1.62 to 1.98 V | logic level of `pd` |
| vss | ground | 0 V | common ground and substrate |
| pd | input | vccd logic | high selects power-down |
| vtune | input | 0.8 to 1.8 V | Vdd' of the filter, sets the edge; a 1 uA pull-down selects the bottom when open |
| inp, inn | input | common mode at `vcm`, 200 mVpp differential full scale | filter input |
| outp, outn | output | load up to 100 fF per side | filter output |
| vcm | output | about vdd/2, drives 20 kOhm or more | common-mode level for the stage that drives the input |

## Testbenches

| Bench | Kind | What it checks |
|---|---|---|
| function | deck | gain at 5 MHz less gain at 200 MHz, `vtune` at 1.5 V, Fourier after 4 us |
| tuning | command | edge and highest settled rail at `vtune` 1.8 V; `vtune` stepped down until the edge is 24.75 MHz or less with the master oscillating and vddm settled, with the stop reason |
| tuned40 | command | 40 MHz search, ripple, stopband, input noise, power, HD3 of a 200 mVpp tone at a third of the edge, hold error, vdd minus vddm |
| mismatch | command | 20 seeded samples at ss, -40 C, each with its own 25 MHz search: ripple within 1.5 dB |
| wakeup | command | at the 25 and 45 MHz settings: time from `pd` release until the gain of a tone at the edge stays within 0.5 dB, master, bias and `vref` start times, seed level, peak rail, tone against AC gain, master vddm against the filter cell's small-signal lossless vdd |
| powerdown | deck | current from all supplies with `pd` high, from a transient |
| loop | command | phase margins of buffer A, buffer B and the qbias regulation, each loop broken at its amplifier's feedback gate by Middlebrook's double injection, at `vtune` 0.8 and 1.8 V |
| clamp | deck | highest rail at wake-up and settled with `vtune` at 1.98 V through 10 kOhm, and with `vtune` tied to vpp through 10 kOhm and through 1 GOhm; start of `vref` |
| buffer_clamp | deck | supply buffers alone: output with the input at 1.80 V, highest output after the input steps to vpp and at wake-up with the input at vpp; buffer B behind `vtune_limit` with its pin stepped from 1.8 V to vpp |
| vref | deck | `vref` alone: level, start from `en`, supply current, leakage in power-down |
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

- The Verilog-A model, the layout of the core and the planted faults are not built yet, so
  `model_gain` is not measured and no figure comes from an extracted layout.
- The master settles within 5 mV of the filter cell's small-signal lossless vdd at every corner but
  one: -5.0 mV at tt and the 45 MHz setting (row `lossless_error`).
- The master's seed current leaves only 2 to 47 uV of differential voltage when vddm first reaches
  its final value, against the 1 mV that the review asks for (row `seed`). The master still starts
  from it in under 2 us at every corner.
- `vref` spreads with device mismatch. The vref bench at tt with the kit's mismatch models on (seeds
  1 to 20) gives 1.73 to 1.99 V (sigma 71 mV). A sample as low as 1.73 V would hold vddq and vdd
  below their settings at the top of the `vtune` range. The offset of its amplifier and the mismatch
  of its pMOS mirror are multiplied by about 12 on the way to `vref`, so both need larger devices,
  or a larger pnp ratio, with the start-up sized again.
- When `vtune` steps from 1.8 V to vpp within 10 ns, buffer B's output rises to 1.89 to 1.94 V
  (buffer_clamp bench, `limit_peak_step_v`) before `vtune_limit` pulls its input down, because the
  limit's amplifier must first slew the clamp gate from its idle level. Buffer B's clamp holds it
  there, but vddm may stand up to 90 mV higher until the master's amplitude builds.
- vddq takes 1.02 us to follow a `vtune` step from 1.4 to 0.9 V at ss_cold (row `vtune_step`,
  limit 1 us). The bleeder current follows the bias current, which is lowest there.
- The macro has no oscillator output yet, which the later frequency loop needs.
- The wake-up run with the tone off (filter burst), the restart run after `vtune` drops below its range,
  and the comparison of 2 us and 5 us settles are not built yet.
- The whole run takes about 251 CPU-minutes. On a machine with 2 cores that is about 2 hours, above
  CI's 120-minute limit, so the benches must get shorter before CI runs on such a machine.
