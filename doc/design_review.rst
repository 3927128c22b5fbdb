Design review
=============

The plan was reviewed before any design work, by reviewers who had only the requirements and the plan,
and again later by reading the plan and the specification. Each finding that held is kept here with its
failing case, its severity, the fix and the test or run that covers it. Rows named in the last column
are judged by ``signoff run signoff/gmc_filter.toml`` at tt, ss_cold, ss_hot and ff_hot unless the row
says otherwise. A row that is not met stands in ``signoff/pending`` with its best figure.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR1
     - high
     - A fixed Vb of 0.1 V leaves the master 3 to 5% of Io for its amplitude at the top of the range,
       so a 5% copy error or 20 mV of vddm above vddq stops it; at the bottom Va cuts the devices off.
     - Vb from a replica ladder on vddq, a fixed share of the overdrive sum. The cells are lossless with
       vddm below vddq, which adds to the amplitude, so the share is 0.1 (see DR3). The x4 copy has
       matched drain voltages.
     - The tuning bench prints the master amplitude and vddm minus vddq at ``vtune`` 1.8 V and at the
       bottom setting. A run outside CI with the copy 5% low still oscillated at tt and ff, 85 C
       (block bench of qbias, before Vb was halved; not repeated since).
   * - DR2
     - high
     - A five-transistor amplifier's systematic offset puts vdd 16 to 24 mV above vddm at ff, 85 C.
     - 46 dB or more of loop gain, mirror level near the follower gate at tt and 40 MHz.
     - Rows ``tracking_40``, ``tracking_top`` and ``tracking_mismatch`` (vdd minus vddm at the held
       point within 5 mV).
   * - DR3
     - high
     - The master settles where its cells are lossless at its amplitude, several mV above the filter
       cell's small-signal lossless vdd, which adds ripple.
     - Cells of 1 um length and Vb of 0.1 of the overdrive sum. The shunt pair is 0.95 of the cross pair
       in the filter and 0.94 in the master, which places vddm near the integrators' zero-phase point
       (see the design failures).
     - Row ``lossless_error`` (settled vddm minus the small-signal lossless vdd of one filter cell at
       the same vddq, at the 25 and 45 MHz settings), unmet and listed in ``signoff/pending`` after
       three recorded attempts. Row ``ripple_40``.
   * - DR4
     - high
     - A search that stops anywhere within 1% of 25 MHz can read 25.2 MHz when ``vtune`` could go lower.
     - ``vtune`` stepped down until the edge is 24.75 MHz or less with the master oscillating and vddm
       settled.
     - Row ``edge_bottom``; the tuning bench prints the ``vtune`` reached and the stop reason.
   * - DR5
     - high
     - vdd above 1.8 V at ``vtune`` 1.8 V; an open or vpp-driven ``vtune`` puts 2.5 to 3 V on the
       thin-oxide rails.
     - Lossless vdd below vddq at every corner, follower gate clamps against vref, a limit on buffer B's
       input, a 1 uA pull-down on ``vtune`` behind the limit's 20 kOhm series resistor.
     - Row ``rail_top``. Rows ``rail_peak_198``, ``rail_settled_198``, ``rail_peak_pulled``,
       ``rail_settled_pulled`` and ``rail_peak_wakeup``.
   * - DR6
     - high
     - A hold applied before the master has settled misreads the ripple.
     - A settle counts only if two half-microsecond means of vddm agree within 1 mV and the amplitude is
       within 10% of its last value; otherwise no figure is printed.
     - The benches print the window difference, the amplitude and the hold error. Outside CI, the 20
       ss_cold samples were run with a 2 us and a 5 us settle (Records, Settle comparison at ss_cold).
       No 2 us settle was accepted, because vddm was still rising 0.2 to 0.7 V below its settled value
       (``make settle-comparison`` at commit 4449198, schematic macro with the extracted core).
   * - DR7
     - high
     - At ``vtune`` 0.8 V the rails carry microamps, the follower pole drops to kHz and the buffers
       ring; a follower cannot pull a rail down.
     - 100 uA bleeder on each rail, 75 pF of rail decoupling, a feedback lead in each buffer.
     - Rows ``pm_vdd``, ``pm_vddq``, ``pm_qbias`` at ``vtune`` 0.8 and 1.8 V. Row ``vtune_step``.
   * - DR8
     - high
     - The benches' CPU time exceeds the 30 minute target.
     - One staircase and one confirming settle per setting, the tone merged into the tuned40 settle.
       The settles grew to 4 and 5 us once the rails waited for vref's ready signal.
     - The CPU and wall time of the whole ``.ci/run`` on a clean clone, recorded in the README with
       its commit.
   * - DR9
     - high
     - A pMOS diode cannot hold the replica pair at Vdd'; a supply 10 to 30 mV low moves vddm.
     - Pass device and error amplifier hold the replica supply, with a x4 copy.
     - Row ``pm_qbias``; the benches print the replica supply minus vddq.
   * - DR10
     - medium
     - Before the amplitude builds, buffer A copies a high vddm and the filter bursts at wake-up.
     - Vb as a share of the overdrive sum; vddm starts from below its settled value.
     - Row ``burst_peak``: the wakeup bench's confirming settle at the 25 and 45 MHz settings runs with
       the input quiet, and the highest differential output from ``pd`` release must stay at 2 mV or
       less, at every corner.
   * - DR11
     - medium
     - A kick from ``en`` is spent before the master has a supply, and nothing restarts the master.
     - A permanent 3 uA sink from the bias line on y_p, with an equal device held off on y_n (a 20 fF
       capacitor from vddm and a 0.1 uA sink on osc_p were tried first, see the design failures).
     - Row ``seed`` (master differential voltage when vddm first reaches its final value, 1 mV or more).
       Row ``restart``: at the 45 MHz setting the wakeup bench's tone run drops ``vtune`` to 0.5 V for
       1 us and returns it, and the master's amplitude must be back within 10% in 3 us, at every corner.
   * - DR12
     - medium
     - A hold switch of a few hundred Ohm moves vddm by tens of mV.
     - An ideal bench resistor of 1 Ohm switched by ``alter``, outside the macro.
     - Rows ``hold_error`` and ``tone_against_ac``.
   * - DR13
     - medium
     - HD3 is worst at ff, 85 C, where the 40 MHz point has the least overdrive.
     - Cells of 1 um length.
     - Row ``hd3_40``.
   * - DR14
     - low
     - f_3dB/f_edge of the prototype is 1.2218.
     - Factor corrected.
     - ``tests/test_measure.py`` finds the design edge on the ideal prototype's response.
   * - DR15
     - low
     - An amplitude window is not a sign of the Q loop in control.
     - The bottom search stops on a master that no longer oscillates or a vddm that still moves.
     - The tuning bench prints its stop reason.
   * - DR16
     - low
     - A dc-gain budget of 50 at 3 sigma needs 12 times the gate area.
     - Per-inverter gm sigma and buffer A offset budgets.
     - Row ``mismatch_ripple_25`` with the first-cut cell. Outside CI, the ripple over 200 draws of
       the model's parameters (Records, ``make records``).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - SR1
     - high
     - The macro has no oscillator output, so the later frequency loop has nothing to compare with its
       reference. Adding a buffer later changes the master's loading and its Q tuning.
     - ``osc_buffer`` and the pin ``osc_out`` (see CR1).
     - Rows ``osc_out_frequency``, ``osc_out_duty`` and ``osc_out_powerdown``.
   * - SR2
     - high
     - vddm has no follower and could overshoot at wake-up, while ``rail_max_v`` reads settled rails
       only.
     - The qbias Miller capacitor is a quarter of Cdd, so vddm follows the replica supply at release.
     - Rows ``rail_peak_wakeup`` and ``rail_peak_198`` judge the peak of vdd, vddq and vddm.
   * - SR3
     - high
     - The rows are judged on the schematic; drawn wires can move the edge and the ripple.
     - The core is drawn, ``signoff/gmc_filter.toml`` gives it its layout key, so every macro bench runs
       on the freshly extracted core, and ``signoff/gmc_core.toml`` holds the core alone to DRC, LVS
       and ``core_function``.
     - Every row of ``signoff run signoff/gmc_filter.toml``; the CPU time of the whole CI run in the
       README.
   * - SR4
     - high
     - A clamp must pass 1.80 V and stop before 1.98 V over every corner, which no threshold stack does.
     - Each clamp compares 0.975 of its output with vref, a bandgap that holds 1.82 to 1.84 V over the
       corners and crossings, and buffer B's input is limited at vref (see CR2 and CR3).
     - Rows ``rail_peak_pulled``, ``rail_settled_pulled``, ``rail_peak_pulled_10k``,
       ``rail_settled_pulled_10k``, ``rail_peak_198``, ``rail_settled_198``, ``clamp_pass``,
       ``clamp_peak_step`` and ``clamp_peak_wake`` at every corner.

Review of the changes for the drawn core
----------------------------------------

The oscillator output, the clamp reference, the drawn core and the simulation budget were added to
the plan after the first cut, and reviewed by reading and hand calculation against the first cut's
netlists and figures. The last row is a case found while the corners were being closed.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - CR1
     - high
     - An oscillator buffer supplied from vddm takes its current outside the x4 copy, which can stop the
       master (its amplitude current is only 40 to 130 uA), and its output high level is then below a
       vccd inverter's trip point at the bottom of the range.
     - ``osc_buffer`` runs from vccd with a bias copied from ibias, and draws nothing from vddm or the
       master's nodes; a copy of its input stage loads y_p and y_n.
     - Rows ``osc_out_frequency`` and ``osc_out_duty`` at the 25 and 45 MHz settings, and
       ``osc_out_powerdown``. Rows ``lossless_error``, ``tracking_40``, ``tracking_top`` and
       ``tracking_mismatch`` with the buffer in place. The block bench ``osc_buffer`` at the crossings.
   * - CR2
     - medium
     - With ``vtune`` at vpp and buffer B limited at the clamp level, vddm stands 85 to 95 mV above
       lossless until the master's amplitude builds, so the master's devices see up to 2.02 V.
     - Buffer B's input is limited near 1.80 to 1.85 V against vref; the clamps keep their own level.
     - Rows of the highest of vdd, vddq and vddm at wake-up and settled, with ``vtune`` at vpp through
       10 kOhm and through 1 GOhm (bench ``clamp``).
   * - CR3
     - medium
     - A reference that starts from the bias current starts after it, and the clamps then hold the
       rails down for about 1 us more of wake-up.
     - vref has its own start-up from en; the clamps do not act on a reference that is still starting.
     - The wakeup bench prints vref's start time; rows ``wakeup``, ``bias_start`` and ``vco_start``.
   * - CR4
     - medium
     - The HD3 tone's third harmonic lies within 1% of the master's frequency, so 6 fF of unbalanced
       coupling from a master node into a filter node reads as HD3 at the limit.
     - The master units sit at one end of the row behind a grounded dummy unit, master nets run apart
       from filter nets with vss shields, and the two capacitor fields are separated by a vss strap.
     - Row ``master_spur`` on the extracted core (output at the master's frequency with the input quiet,
       at least 60 dB below a 100 mV peak tone, 40 MHz setting). Magic extracts no master-to-filter
       coupling.
   * - CR5
     - medium
     - An extraction with one device per gate finger multiplies the core's transistors and the CPU
       time of every macro bench.
     - One finger per device; one bench at one corner measured on the extracted core before the budget
       was set.
     - The CPU time of the whole ``.ci/run`` from process accounting, recorded in the README.
   * - XC1
     - medium
     - The four sign-off corners do not hold the crossings of the specification's ranges (slow devices
       at 3.6 V and -40 C, fast devices at 3.0 V and 85 C, passives against transistors, sf and fs at
       both temperature ends), where a block may stop working.
     - Each block's shortest bench is run once at eight crossings outside CI.
     - ``make crossings`` writes ``doc/crossings.rst``, failures included.

Review of the later changes
---------------------------

The clamp reference, the input limit, the oscillator output and the crossings were reviewed again once
they were built, by reading their netlists and the run folders of the corners and the crossings.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - NR1
     - high
     - The first vref had 71 mV of mismatch sigma (20 samples, tt), so some parts would clamp below
       1.80 V or let a rail pass 1.98 V. Eight pnps gave only 54 mV of delta Vbe, and the mirrors 4 um
       long and the small amplifier pair set the spread.
     - 24 pnps around the single one (82 mV of delta Vbe), 20 um mirrors and a 26/10 native pair.
     - Rows ``vref_mismatch`` (every sample within 1.79 to 1.90 V) and ``vref_sigma`` (at most 15 mV),
       20 fixed-seed samples at tt; ``vref_level`` at every corner.
   * - NR2
     - medium
     - rail_top was read about 10 mV low, because the 1 uA pull-down dropped across the bench's pin
       resistor, so the settle ran with ``vtune`` below 1.8 V.
     - The top settle drives the pin through 100 Ohm, and the pull-down sits behind the limit's
       series resistor, so vddq stands about 20 mV under a 1.8 V pin.
     - Row ``rail_top`` at every corner.
   * - NR3
     - medium
     - At wake-up the input limit's clamp started fully on and drew 13 to 33 uA from the ``vtune`` pin
       until vref was up, a pulse that the later frequency loop would see as a step on its output.
     - vref gives a ready signal after it has settled. Until then the limit's amplifier holds the
       clamp off and both followers' gates are held low.
     - Rows ``vtune_wake_dip`` and ``vtune_wake_charge`` (bench ``vtune_wake``, pin driven from
       1.8 V through 10 kOhm), and ``vref_ready``.
   * - NR4
     - medium
     - The simulation budget was estimated from the wall times of run folders that shared the cores,
       which is not CPU time.
     - The CPU time is taken from process accounting around the whole ``.ci/run`` on a clean clone.
       Runs without a tone step at 0.8 ns and the mismatch staircase has three levels. The wake-up
       tone runs once, at the accepted setting, after quiet confirming settles.
     - The README's simulation time section, with the commit of that run: 99.0 CPU-minutes and
       16.7 minutes of wall time for the clean-clone run of commit b00b18d.
   * - NR5
     - medium
     - The first crossing table held no figures for runs that timed out while the machine was loaded,
       so a block that fails at a crossing could go unseen.
     - The crossings run eight at a time, one core each, and the table lists every row that a crossing
       left unmeasured with its reason.
     - ``make crossings`` and ``doc/crossings.rst``; the table script has its own tests.
   * - NR6
     - low
     - The README still described the 0.92 shunt ratio, a 0.1 uA seed and schematic-only figures.
     - The README gives the present design and the figures of the clean-clone run.
     - Read against the netlists and that run's ``values.csv``.
   * - NR7
     - medium
     - ``vtune`` below the 25 MHz setting or open can leave the master stopped, and it pushes charge
       out at wake-up.
     - The README and datasheet say so, unlike the plan's Ports section.
     - None (README, Known issues).

Review of the model, the records and the faults
-----------------------------------------------

The model bench, the records, the planted faults and the changed wakeup bench were reviewed once they
were built, by reading them against the specification and by the runs named below.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - MR1
     - high
     - The model's only nonlinearity was its input cubic, and it read HD3 at -72.1 dBc at tt against
       -57.4 dBc for the extracted core alone and -50.65 dBc for the macro, so its linearity records
       would have promised 20 dB that the macro does not have.
     - A cubic of the output current against the output swing, fitted from a DC sweep of ``gm_cell``.
       The model now reads -60.6 dBc. The record and the README state the remaining gap to the core
       and to the macro.
     - ``make records``, distortion section, checked against the core alone and ``tuned40`` at tt.
   * - MR2
     - medium
     - The records fitted the model once per corner at vddq 1.5 V, so at tt its edge at the
       transistors' held rails was 8.5% low at the 25 MHz setting.
     - The unit and the master's cell are fitted at every 0.1 V of vddq and interpolated, and vddq is
       set 30 mV below vtune, the pull-down's drop.
     - ``make records``, edge section: 0.3% or less at the 25, 40 and 45 MHz settings at tt.
   * - MR3
     - medium
     - The model is fitted to the schematic ``gm_cell`` while the macro runs the extracted core, so a
       schematic that no longer matches the drawn cell would mislead every record.
     - ``model_gain`` compares the model with the extracted filter at every corner.
     - Planted fault ``shunt_pair_at_cross_size`` (the schematic's shunt pair at the cross pair's size)
       must fail ``model_gain``.
   * - MR4
     - medium
     - The quiet output of the wake-up run is near 0.05 mV, and signoff took it for a figure in the
       wrong unit and left ``burst_peak`` unmeasured at four crossings.
     - The wakeup bench lists ``burst_peak_mv`` as printed.
     - Row ``burst_peak`` at every corner, and at the crossings in ``doc/crossings.rst``.
   * - MR5
     - low
     - With the tone moved out of the confirming settle, a 4 us quiet settle at ss, 85 C and 45 MHz was
       not accepted in the run with the master's shunt pair at 0.957 (third lossless attempt), where
       vddm still moved by 10 mV.
     - The quiet settle of the wakeup bench lasts as long as its tone run, 4.95 us after release.
     - Row ``wakeup`` and the rows of the wakeup bench at every corner.

Review of the drawn leaf blocks and the core's rails
----------------------------------------------------

The plan for the whole drawn macro was reviewed by reading it against the specification and the
built netlists, and two more cases came from runs of the landed design with the core extracted with
wire resistance. The findings on the frequency-lock mode and the assembly are kept with those parts.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - LR1
     - high
     - The drawn core's rails were 1 um of metal2 fed at one end. Extracted with wire resistance at
       the tt 40 MHz rails, vdd dropped 27 mV and vddq 25 mV along the row, vss rose 16 mV, and the
       macro read up to 1.21 dB of ripple at the 40 MHz setting. The capacitance-only extraction
       hid it.
     - Metal5 straps over the row, each fed at one label near the middle, with a via stack at the
       centre of every unit and four vss stacks a unit. ``signoff/gmc_core.toml`` extracts the core
       with wire resistance. Magic's resistance extraction gives equal pMOS sources 15 to 244 Ohm
       (Design failures, Core rails extracted with resistance), so the spread is taken at the rail
       taps and the macro keeps the capacitance-only extraction of the strapped core.
     - Row ``rail_spread`` (1 mV) and ``core_function`` in ``signoff/gmc_core.toml`` at tt,
       ss_cold and ff_hot, and every macro row on the strapped core. Clean-clone run of commit
       cfcd432: 0.18 to 0.82 mV, and ripple_40 0.31 to 0.40 dB.
   * - LR2
     - medium
     - The datasheet called the ratio of the edge to the master's frequency fixed, from tt runs
       alone. On the extracted core it runs from 0.976 to 1.017 over the corners and settings, with
       about 0.3% sigma under mismatch, so a loop on ``osc_out`` places the edge within about 2.5%.
     - The setting benches print the ratio at every corner and setting, and the mismatch bench for
       each sample. The datasheet gives the ratio with its spread from a named run, the gain at
       1 MHz over the corners and its change with the input common mode.
     - ``edge_to_master`` of ``tuned40``, ``wakeup`` (25 and 45 MHz) and ``mismatch`` (20 samples
       at ss_cold), tabulated by ``scripts/edge_ratio.py``. Clean-clone run of commit cfcd432:
       0.979 to 1.017 over the corners and settings, and 1.16% sigma over the samples, which is
       more than the 0.3% that the plan assumed.

Review of the assembled macro
-----------------------------

The assembly was reviewed by reading the script against the extraction of the whole macro, by
tracing every net of the drawn GDS with KLayout, and by hand calculation of the straps. FR5 comes from
the design review of the plan. The other rows are cases found while the macro was assembled.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - FR5
     - medium
     - Extraction of capacitance only sees neither a strap's resistance nor a Kelvin line tied at the
       wrong end, so a strap carrying 4 to 10 mA could drop several mV unseen.
     - Every strap is sized from its current with its computed drop beside it (``doc/layout.rst``).
       Buffers A and B sense their rails through Kelvin lines, and ``signoff/gmc_macro.toml`` holds
       three drop rows at ff_hot with ``vtune`` at 1.8 V. Magic's resistance extraction of the whole
       macro is refused by the sign-off command (Design failures, Assembled macro), so the macro is
       extracted with capacitance only.
     - Rows ``vdd_far_minus_sense``, ``vddq_master_minus_filter`` and ``vddq_replica_minus_filter``
       run and fail with "extracted without wire resistance" (``tests/test_drops.py`` holds the
       bench to its known answers), and stand in ``signoff/pending`` with a reason that starts with
       "tool:"; the computed drops stand in for them. The planted fault
       ``tests/faults/kelvin_on_vddq.patch`` fails lvs. One corner of the whole extracted macro was
       timed first: ``signoff sim signoff/gmc_macro.toml function --corner tt`` took 153 CPU-s.
   * - AR1
     - medium
     - Kelvin lines tied at the straps leave the units' taps below the sense points by the drop of
       their via stacks, about 3 mV on vdd and 1 mV on vddq at ff_hot on a flat netlist of the
       blocks' extractions with wire resistance.
     - The supply buffer gains a ``sense`` input, and every Kelvin line and the replica's supply
       start on a unit rail on metal2 below the stacks.
     - ``buffer_tracking`` in ``signoff/supply_buffer.toml`` with sense tied at the output label;
       the drop rows above.
   * - AR2
     - medium
     - A vss riser over the master's capacitor field put 28 fF more wiring on y_p than on osc_p,
       against the 1 fF to which osc_buffer holds the four master nodes.
     - The riser runs beside the core. No macro metal passes over the master's capacitors, and only
       the short drops of osc_buffer and the seeds cross its tracks.
     - The master nodes' wiring to vss in the extraction of ``signoff/gmc_macro.toml``
       (``doc/layout.rst``, Matching).
