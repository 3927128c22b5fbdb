Design failures
===============

Each entry gives what failed, why, and what was changed. Figures come from simulations at the corner
named. Once the core was drawn, the macro benches simulated its extraction and the block benches stayed
schematic.

Master settled away from the filter's lossless point
----------------------------------------------------

With 0.5 um cells and Vb at 0.2 of the overdrive sum, the master oscillated at 0.36 to 0.54 V
differential and settled 12 mV (tt, vddq 1.35 V) to 27 mV (ff, 85 C, vddq 1.8 V) above the filter
cell's small-signal lossless vdd. At ff, 85 C this put vddm at 1.831 V with vtune at 1.8 V, and at
tt the ripple read 0.68 dB on its own. The cause is the cells' departure from square law at a large
amplitude. The cells were lengthened to 1 um (widths doubled), Vb was halved to one ladder unit and
the shunt pair was set to 0.92 of the cross pair. The error then stayed between -7 and +8 mV over the
four corners at vddq 1.35 and 1.8 V, and vddm at ff, 85 C fell to 1.787 V.

HD3 read through a settling tail
--------------------------------

The first HD3 measurement took a plain DFT over whole periods of the tone and read -38 dBc, with an
apparent second harmonic at -35 dBc that a balanced filter cannot make. The rails were still settling
from the tone's turn-on, and that slow tail leaked into the harmonic bins. The measurement now removes
a straight-line drift and applies a Hann window over whole periods, and reads -47 dBc on the same
waveform.

Held operating point in power-down
----------------------------------

The AC analysis after the settle first ran at the power-down operating point, because an ``op`` takes
the time-zero value of the ``pd`` driver's PWL. The driver now has a DC value of 0 V (operating), which
``op`` uses, while the transient still starts in power-down.

Master seed too small
---------------------

A 20 fF capacitor from vddm into one master node left only 2 uV of differential voltage when vddm first
reached its final value (tt, 45 MHz setting), because the kick arrived while the cells were still
lossy and decayed. It was replaced by a 0.1 uA sink from the bias line on one master node, which is
permanent and so also restarts the master after vtune returns from below its range. It still gives only
4 to 23 uV at that moment at tt, against the 1 mV that the review asks for. The master starts from it
within 1.5 us. This stays open in the pending list.

vtune pin pulled above vpp
--------------------------

With vtune pulled to vpp through 1 GOhm, the pin rose to 4.37 V at tt, because charge coupled from
buffer B's input pair at wake-up had nowhere to go, and the 0.1 uA pull-down needed about 40 us to
remove it. The pull-down was raised to about 1 uA, which pulls the pin down within a few us. The
rails still rise to 1.98 to 2.05 V for a moment at wake-up in that case, because the buffer clamp
level follows the bias current (see the second review, SR4).

Loop margins from the closed-loop response
------------------------------------------

The first loop bench took the loop gain A of each follower from its closed-loop response T as
T / (1 - T). That holds only for unity feedback, and the buffers feed back through a lead network, so
it misstates the margin near crossover. The loop bench now opens each loop at the gate of its
amplifier's feedback input in a copy of the netlists made at run time, and takes the loop gain from
Middlebrook's voltage and current injections.

Mismatch sample without a figure
--------------------------------

With 3 us settles, one of the 20 ss_cold mismatch samples ended its settle with the two vddm windows
6.2 mV apart, so it printed no ripple and the yield row went unmeasured. The Q loop is slowest at
ss, -40 C near 25 MHz, where the master starts in up to 2 us. The mismatch samples now settle for
5 us, and all 20 gave a figure.

Staircase step that still held the wake-up
------------------------------------------

The bottom search stopped at its first step with "vddm not settled", because that step also held the
wake-up from power-down. Every staircase now gives its first step 1.5 us more.

qbias regulation loop
---------------------

* A symmetrical amplifier with long pMOS mirrors gave 26 to 49 degrees of phase margin at vddq 0.8 V,
  because its mirror poles sat near 10 MHz, and 7 mV of systematic offset. A five-transistor amplifier
  whose mirror runs at the pass device's current density replaced it (1.5 mV offset or less).
* A Miller capacitor alone left a right-half-plane zero near crossover at light load (27 degrees at
  ss, -40 C, vddq 0.8 V). A 15 kOhm series resistor moved it into the left half plane.
* With 3 pF of Miller capacitance, vddm ran ahead of the replica supply at wake-up and reached 1.18 V
  with vddq at 0.8 V. The capacitor was cut to 1.2 pF, about a quarter of Cdd, so vddm follows.
* Mirrors of 0.5 um into a ladder tied to vc made Vb 11% asymmetric. A ladder that copies the
  string's own voltage, with 1 um mirrors, fixed it.
* Unit string diodes of 2 um length collapsed Vb in weak inversion. Wide 1 um diodes and 11 string
  units fixed it.
* With 100 um pass devices the native input pair was left 0.15 V of drain-source voltage at ss,
  85 C and vddq 1.8 V. The pass devices were widened to 150 um.
* A 10 uA minimum load on the replica supply gave a 2.2% copy error at vddq 0.8 V. It was halved.

Bias reference spread
---------------------

A first pair of W/L = 4 units spread the output current by -25.6% and +22.6% over the corners.
Units of W/L = 8, closer to weak inversion, and a shorter resistor gave -22% and +23%.

Filter peaking at ff, 85 C
--------------------------

At ff, 85 C and the 40 MHz setting the response rose 0.46 dB above the ideal Cauer shape near 0.9 of
the edge, and ripple_40 read 0.67 dB (tuned40 bench on the schematic before the drawn core). A fit of
the measured response to the ladder matched it within 0.03 dB with one phase error of 1.2 degrees in
every integrator at the edge, and not with capacitor ratio errors. Two effects make that error:

* The filter cell's integrator has about 1.2 degrees of excess phase at the edge (86 ps at ff, 85 C),
  from the channel charge of the 1 um devices. The master has the same excess phase, and its Q loop
  takes it out by settling a few mV below the small-signal lossless point.
* At its amplitude the master's cells are lossless above their small-signal point, by about
  150 mV/V^2 times the square of the differential amplitude at ff, 85 C and 30 to 60 mV/V^2 at the
  other corners. At 0.28 V this was 12 mV at ff, 85 C, which cancelled the excess-phase correction.

Holding vddm away from its settled value showed the flattest response 12 mV below it at ff, 85 C,
5 mV below at ss, 85 C, 3 mV below at tt and at the settled value at ss, -40 C. The amplitude is set
mostly by vddm standing below vddq (the shunt pair's deficit), not by Vb. The shunt pair was moved
from 0.92 to 0.95 of the cross pair, which cut the amplitude at ff, 85 C from 0.28 to 0.24 V, and the
master's cells got a shunt pair of 0.94, which makes the master settle about 5 mV lower than the
filter's lossless point. The tuned40 bench on the schematic then read 0.41 dB at ss, -40 C, 0.32 dB
at ss, 85 C, 0.32 dB at tt and 0.34 dB at ff, 85 C. The remaining spread of the best point, from
-3 to +6 mV about the settled vddm, cannot be taken out by a fixed offset.

Master seed too small, second attempt
-------------------------------------

The 0.1 uA sink on osc_p gave 2 to 47 uV on osc_p - osc_n when vddm first reached its final value.
A sink on a master node turns into an offset on the other integrator's nodes, so the offset appeared
on y_p - y_n and the osc pair stayed near zero. The seed now draws about 3 uA from y_p, which leaves
a few mV between osc_p and osc_n, and an equal device held off on y_n balances the loading. The
wakeup bench on the extracted core read 2.4 to 8.7 mV at tt and ff, 85 C at the 25 and 45 MHz
settings (``signoff sim signoff/gmc_filter.toml wakeup --corner tt,ff_hot``).

Lossless error, second attempt
------------------------------

Row lossless_error compares the settled vddm with the filter cell's small-signal lossless vdd, and
the first cut read -5.0 mV at tt and the 45 MHz setting. The analysis above shows that this point is
not where the filter is flattest: the cell's excess phase puts the integrator's zero-phase point 2 to
14 mV below the small-signal lossless point, more at the higher settings, and the Q loop places vddm
near the zero-phase point on purpose. With the master's shunt pair at 0.94, the wakeup bench on the
extracted core read -6.3 to -11.5 mV at tt and ff, 85 C, worst at tt and the 45 MHz setting, while
ripple_40 improved. The row stays open. Meeting it would need less excess phase in the cell (shorter
devices, which the first cut left because of their larger amplitude error) together with a smaller
master amplitude.

Lossless error, third attempt
-----------------------------

The master's shunt pair was raised from 0.94 to 0.957 of the cross pair (11.48/1 and 34.44/1 um),
which lifts vddm towards the filter cell's small-signal lossless point, and the core was drawn and
extracted again. The wakeup bench (``signoff sim signoff/gmc_filter.toml wakeup``, extracted core)
then read a lossless error of -3.5 mV at tt, -3.0 mV at ss, 85 C and -2.6 mV at ff, 85 C at the
45 MHz setting, and -0.5 mV at ss, -40 C and -0.8 mV at ff, 85 C at the 25 MHz setting, all within
5 mV. The master started more slowly, though. vco_start at ss, 85 C and 45 MHz rose from 2.76 us
to 3.38 us and at ss, -40 C and 25 MHz from 2.68 us to 2.92 us, against the 3 us of the locked
vco_start row. A stronger shunt pair leaves the master less excess negative conductance while its
amplitude grows, so the start slows as vddm approaches the small-signal point. Meeting the row at ss,
85 C and 45 MHz (-12.2 mV with 0.94) needs a ratio of about 0.953, which by the same runs puts
vco_start near 3.2 us there. The ratio stays at 0.94. The row stays printed as unmet, with its best
figure of -12.2 mV from the corner runs (-12.0 mV at the crossings), and the ripple rows it stands for
are met with margin.

vtune step too slow at ss, -40 C, second attempt
------------------------------------------------

vddq took 1.02 us to come within 10 mV of its final value after vtune fell from 1.4 to 0.9 V at ss,
-40 C, because only the 80 uA bleeder pulls a rail down and the bias current is lowest there. The
bleeder of each buffer was raised to ten mirror units (100 uA at tt). The vtune_step bench then read
0.89 us at ss_cold, and the loop bench gave 55.9 and 55.2 degrees of phase margin for buffers A and B
at ss_cold (``signoff sim signoff/gmc_filter.toml vtune_step --corner ss_cold`` and ``loop --corner
ss_cold,ff_hot``, on the extracted core).

Oscillator output buffer
------------------------

* The first comparator let the macro draw 2.7 uA from vccd in power-down at ff, 85 C, because its lvt
  loads leak about 0.7 uA each with no gate drive, and pMOS of 0.15 um length leak about 57 nA per um.
  Each comparator now has its own rail behind a standard-threshold switch that opens in power-down,
  and every pMOS that holds vccd off is 0.18 um long or more (3 nA at ff, 85 C).
* Native input devices of 1/0.5 with 2/0.35 loads gave 32 mV of offset sigma, which spread the duty
  cycle from 37 to 57% under mismatch. Native devices of 2/0.5 and larger loads halved it.
* Loads of 4/1 left only 34 mV across the input pair at ss, -40 C with the master's common mode at
  0.89 V, so the pair entered triode at the top of the range, because a long lvt device has a higher
  threshold. Loads of 8/0.5 with the same area leave 0.13 V.
* The comparator's switching raised the Newton iterations of every macro transient by about half.
  A dummy stage that never switches took back only a little of it, and the runs without a tone now
  use a 0.4 ns time step.

Clamp reference and input limit
-------------------------------

* With equal branch resistors the bandgap settled at 1.46 V inside the macro, a second state with
  both pnps off. The series resistor of one branch is 4 kOhm longer, which removes that state.
* A strong start-up kick with 1 pF of compensation drove vref to 3.0 V, and it took 1.2 us to settle.
  A weak, long kick device and 0.5 pF with no output capacitor start it in 0.17 to 0.42 us.
* A temperature sweep of the operating point put the reference in false states (0.14 V and 3 V),
  while operating points and transients at each temperature did not. The vref bench runs each
  temperature on its own.
* The first input limit, an nMOS shunt driven through a Miller capacitor, rang at 0.55 V peak to
  peak with vtune at 1.98 V. Degenerating its amplifier moved the limit to 1.64 V at ff, 85 C, and a
  4 pF Miller capacitor was stable but let vddq reach 1.96 V at wake-up with the pin at vpp. A pMOS
  follower clamp with a level shift replaced it (wake-up peak 1.85 V).
* With vref in the macro, ngspice's first convergence method fails on the held operating point
  before its fallback succeeds, and the benches had taken that warning for an error. The benches now
  print vref at the held point and check it against the transient instead.
* A clamp pull of 1:16 kept an unloaded rail oscillating at 11 MHz (47 to 75 mV peak to peak at
  ss_cold). A pull of 1:8 fixed it, and the threshold was lowered to 1.88 V to keep the peak at
  wake-up at or below 1.94 V.
* While vref was still near 0 V at wake-up, the clamp held its rail near 0.7 V. The pull now acts only
  once vref is up.

Reference spread and the pin at wake-up
---------------------------------------

* The first vref had 71 mV of mismatch sigma over 20 samples at tt, far above the 2% that the
  clamps can spend. Eight pnps gave 54 mV of delta Vbe, so every mV of amplifier offset moved vref by
  about 17 mV, and the 4 um long mirrors and the small native pair added most of the offset. With 24
  pnps around the single one, 20 um mirrors and a 26/10 native pair the sigma is 9.8 mV
  (``signoff sim signoff/gmc_filter.toml vref --corner tt``, 20 samples).
* The larger pair and mirrors made vref overshoot to about 2.4 V at the start, because node a ran
  ahead of node b while the pnp emitters charged. 0.3 pF on node a makes the two nodes rise together.
* The input limit's clamp started fully on at wake-up and drew 13 to 33 uA from the ``vtune`` pin
  until vref was up. vref now gives a ready signal once it has settled, and until then the limit's
  amplifier holds the clamp off and both followers' gates are held low. Driven from 1.8 V through
  10 kOhm, the pin then draws 0.024 to 0.028 pC at wake-up (bench ``vtune_wake`` at tt, ss_cold
  and ff_hot).
* When a rail tripped a buffer clamp, the 20/2 reference device of the clamp comparator lifted vref by
  20 to 30 mV through its gate charge, and a rail woken into a settled vref reached 1.99 V at ff,
  85 C. A 10/1 pair keeps the wake-up peak at 1.93 to 1.96 V.
* Holding the followers until ready starts the rails 0.6 us (tt) to 0.8 us (ss, -40 C) later. The
  3 us settles of the benches then read vddm still moving by 1.8 mV between their two windows at tt,
  25 MHz, and the first staircase step at vtune 1.5 V read 7.6 mV of drift, which stopped the bottom
  search. In a 5 us run at ss, -40 C, vddm stopped moving near 3.1 us. The settles now last 4 us and
  the first staircase step 3.5 us.

Drawn core
----------

* Devices drawn while the gm cell was open landed inside a device cell, because the kit's generator
  draws into whichever cell is open. The script makes every device cell before the first gm cell.
* A via2 on the 0.26 um metal2 drain line lacked metal2 overlap (via2.4a). A metal2 pad was added at
  each such via.
* A riser of a notch half's bottom plate landed on a cell's pin drop on metal4. The notch block is
  shifted until its risers are clear.
* vss straps put a via2 where the master has no third shield track and at the plane's left edge
  (met3.1, met3.4, met3.6). Vias now go only where a shield is present, and the plane is 1 um wider.

Core rails extracted with resistance
------------------------------------

The drawn core's rails were 1 um of metal2 fed at one end. Extracted with wire resistance they dropped
27 mV on vdd and 25 mV on vddq along the row. The rails now run on metal5 straps over the row, each
fed at one label near the middle of the filter, with a via stack at the centre of every unit and four
vss stacks per unit. The core bench of ``signoff/gmc_core.toml`` (``parasitics = "rc"``) then read a
spread of 0.18 to 0.82 mV over the units' rail taps, worst on vss at ff_hot.

The spread over the transistors' source terminals reads 17.6 mV on vddq at tt, but it comes from the
extraction and not from the metal. Magic's resistance extraction puts 206 Ohm between the rail and the
source of every 36 um and 34.2 um pMOS, and 15 Ohm for the master's 33.84 um shunt pMOS, although the
kit's generator draws all three with full-length source strips of the same make (100 contacts a
side, checked in the GDS). qbias's 36 um reference pMOS shows the same 220 to 244 Ohm, against 12 Ohm
for its 108 um string devices, which put its replica current 9% below the schematic's. The row
``rail_spread`` is therefore taken at the rail taps (the transistors' body terminals), and the
source spreads are printed beside it. Run with the core so extracted, the tuned40 bench at tt read
1.87 dB of ripple, because the master's shunt pair saw vddq about 17 mV above the filter's and
vddm settled 14 mV above vddq instead of 16 mV below it. The macro's configuration takes the
capacitance-only extraction of the strapped core.

Drawn leaf blocks
-----------------

* A resistor row of the supply buffer started at a coordinate left over from the strap loop, so its
  p-well overlapped the switch's n-well and LVS found vpp shorted to vss. The row now starts at its
  own coordinate.
* Metal2 stubs that ended at their via centres, and 0.23 um strips and gate contacts narrower than a
  via pad, failed the via enclosure rules of both DRC decks. The stubs run past their vias, every via1
  has its own metal1 pad, and the guard rings are tapped from 0.5 by 0.32 um pads.
* The supply buffer read 2.27 mV of tracking error at ff_hot with wire resistance (0.45 mV on the
  schematic), because the bleeder's 100 uA ran along 120 um of metal3 between the output plane and the
  point where the feedback divider sensed the output. The output link now sits beside the power stage
  and the ``out`` label at the plane's corner where the sense track leaves (0.74 mV).
* vref started late after its first drawing. Every multi-row net ran to a metal4 spine at the block's
  far edge, which put 98 fF on the start-up node ``kick`` and 128 fF on ``tail_bias``, so vref peaked
  at 2.41 to 2.63 V and the ready margin fell to -0.2 us at ss_cold and ff_hot. Each spine now runs
  near the middle of its own terminals, and the start-up devices share a row with the tail bias (13 fF
  and 27 fF). vref still peaks at 1.92 to 2.10 V while it starts, before ready, when no clamp and no
  rail acts on it.
* Via centres off the 5 nm grid were rounded to 0.255 um, below the size at which Magic writes a cut,
  so some resistor contacts were open and LVS found 17 resistors in place of 5. Via centres are
  snapped to the grid before they are sized.
* The oscillator output buffer first loaded the four master nodes 0.46 fF apart after extraction
  (0.07 fF on the schematic), because the comparator's switching nets ran beside its bias and input
  nets. They now run on the upper tracks with an empty track below them (0.10 fF).
* With every leaf extracted, a supply buffer woken with its input at vpp peaked at 2.00 V at ff_hot
  (row ``clamp_peak_wake``, limit 1.98 V, clean-clone run of commit f853598), against 1.92 V on the
  schematic. Removing the wiring capacitance of the clamp's nets from that netlist took it back to
  1.96 V. Moving the clamp devices next to the links between the routing channels took their wiring
  from 30 to 40 fF to 25 to 31 fF and the peak to 1.99 V. The clamp's top divider resistor was then
  shortened from 3.5 to 1 um, which lowers the level at which the clamp holds the rail from 1.89 to
  1.92 V to 1.87 to 1.89 V, and the peak read 1.92 to 1.97 V over the four corners (``signoff sim
  signoff/gmc_filter.toml buffer_clamp``).
* With two shorted unit inverters, a 20 kOhm load returned to vdd moved vcm by 20.4 mV at ss_cold,
  on the schematic and on the extraction. vcm_ref now has three (13.8 mV at most).

Assembled macro
---------------

* The first assembly shorted vddq to vss and en, and vddm to vpp. Buffer B's Kelvin line ran north on
  metal3 into the metal3 plane that joins the decouplers' bottom plates, the vss drop of vtune_limit
  and buffer B's en drop shared x = 560 over 10 um of the same metal5, and a 5 um metal1 pad under
  qbias's vpp via array bridged a vpp finger to a vddm finger of the pass devices. LVS found each. The
  Kelvin line now turns east below the decouplers, the vss drop moved to x = 570, and the vpp array
  sits on the source bus above the fingers' ends.
* A flat netlist made of the blocks' own extractions with wire resistance, with ideal wires between
  them at the straps' labels, put the filter units' vdd taps about 3 mV below the sense point and the
  filter's vddq taps about 1 mV below the replica's supply at ff_hot, because each unit's current
  climbs a via stack to its strap. Every Kelvin line and the replica's supply now start on a unit
  rail on metal2, below the stacks.
* The capacitance-only extraction of the macro put 244 fF of wiring to vss on y_p against 216 fF on
  osc_p, where the core alone gives 211 to 216 fF. A vss riser from the south pin ran over the master's
  capacitor field, whose top plates are the master's nodes. The riser now runs beside the core, over
  qbias, and the four nodes read 216 to 223 fF.
* Extracted with wire resistance, the whole macro gives about 400,000 resistors before the sign-off
  command's reduction, and Magic leaves the collectors of three units of vref's pnp array on a piece
  of substrate with no resistor to the rest of vss. The command refuses that netlist ("Magic changed
  the circuit: pnp_05v5: 3 in the layout, 2 in the schematic"). vref alone extracts with resistance
  without it, and so does the macro cropped to vref's outline, but a crop with the blocks around vref
  shows it again (four collectors). ``signoff/gmc_macro.toml`` therefore extracts the macro with
  capacitance only, and its three drop rows stay open with a reason that starts with "tool:"
  (``doc/layout.rst``, Straps and their drops).

Verilog-A model
---------------

The first run of the model bench at ss_cold stopped before the model's AC run, because the unit's
cubic term was bounded at zero and the fit of the gm cell gave -0.023 per V² there (the V-I pair
expands slightly at ss, -40 C, where the other corners compress). ngspice refused the parameter as out
of bounds. The bound was dropped, since the term may take either sign.

Simulation time
---------------

The plan allowed 150 CPU-minutes for the whole CI run. With the extracted core, the oscillator output,
the clamp reference and the longer settles, single runs at tt (``/usr/bin/time``) pointed to about 270
CPU-minutes. The oscillator output's switching raises the Newton iterations of every macro transient by
about half, the clamp bench runs three macros for 5 us, and each of the 20 mismatch samples wakes the
macro twice. Runs without a tone now step at 0.8 ns, the wake-up tone runs in the confirming settle
instead of a run of its own, and the mismatch staircase has three levels. The clean-clone run of
``.ci/run`` at commit 1783afa then took 254 CPU-minutes and 40.9 minutes of wall time on 8 cores. What
is left to try is one staircase for both wake-up settings, a shorter clamp run, and settles that
start from the staircase's last step instead of from power-down.

On another machine of the same kind the same benches took much less CPU time. The whole ``signoff
run signoff/gmc_filter.toml`` of commit b58fbe6 took 67 CPU-minutes there, where the clean-clone run
of that commit had taken 242 CPU-minutes, and single runs took two to four times less CPU than the
figures above, so the drop came from the machine and not from the benches. With the model bench, the
two circuit faults, the quiet wake-up and the restart added, the clean-clone runs of ``.ci/run`` at
commits 240a133 and b00b18d took 92.4 and 99.0 CPU-minutes and 15.3 and 16.7 minutes of wall time on
8 cores, within the plan.
