=============================
TyrSleepRam design review
=============================

1 Plan review
=============

The plan was reviewed before any design work, from the requirements and the
plan alone. The findings below are listed with their failing case, severity,
fix and the bench or run that covers each. No limit was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Rails need 20 to 70 us at 27 C and milliseconds at -40 C to fall to
       the retention rail, so a short bench reads back data held near VDD.
     - high
     - Every bench that sleeps starts from the deck's own DC solution with
       both headers off and the cells nodeset to their data, CLK held.
     - ``sleep``, ``wake`` and ``retention`` print the array rail at the wake
       request (``vdda_request_v``) for comparison with ``sleep.rail_v``.
       The retention bench's wake run also prints its step from its own DC
       rail (``rail_step_mv``), held to 10 mV at every corner by the project
       row ``wake_rail_held``. In the CI run ``retention`` lies within 0.1 mV
       of ``sleep.rail_v`` at every corner.
   * - 2
     - A write accepted on the edge that samples SLEEP is cut off by ISO.
     - high
     - DRAIN state between ACTIVE and ISOLATE.
     - ``retention`` puts its last write on the SLEEP edge, with the
       sequencer's gates in the macro. The sequencer bench checks that an
       access on the SLEEP sampling edge completes before ISO rises (row
       ``sequencer_bench``).
   * - 3
     - Output latches power up at random, so Q is not 0 after wake.
     - medium
     - Output latches are cleared while ISO is 1.
     - ``retention`` and ``wake`` print ``q_before_read_pct``, the highest Q
       from READY to the first read, held to 10% of VDD at every corner by
       the project row ``output_cleared`` on the retention bench.
   * - 4
     - The clocked sequencer shares VDD and draws about 3 uA in sleep.
     - medium
     - Sequencer and its clock buffer sit on VDDC. The isolation gates first
       sat there too and moved to VDD after finding 10.
     - ``sleep`` prints ``current_ua`` (VDD) and ``vddc_current_ua``
       apart, and ``sleep_clock`` repeats the sleep at ff with CLK running
       at 50 MHz. In the CI run on commit 8cd9060 VDD draws 0.803 uA and
       VDDC 9.81 uA (0.537 uA with CLK held), so the sequencer's clock
       stays off the VDD figure. Project row
       ``sleep_current_clocked`` holds the VDD figure to 1.5 uA.
   * - 5
     - Input latches open while the wordline is still up, so the next word's
       data and address reach the array.
     - medium
     - Edge-triggered input registers.
     - ``rw`` changes inputs 0.3 ns after each edge and prints
       ``wl_unselected_pct``, held to 10% of VDD by a project row.
   * - 6
     - The periphery powers up with CS = WE = 1 in its registers and writes
       into cells near the retention rail.
     - medium
     - WLEN, WDE and SAE gated by !ISO, the request register takes
       CS & READY, WL clamps sized against a fully on driver at sf.
     - ``wake`` holds CS = WE = 1 with D the inverse of the stored word
       through the wake and reads that word first. The same bench showed
       the held inputs feeding the collapsed VDDP through the registers,
       which now take their inputs on gates only (design failure 6).
   * - 7
     - Sleep current read while VDDP still falls, so a leaky HDRP can pass.
     - medium
     - VDDA, VDDP and the bitlines start from one DC solution with both
       headers off.
     - ``sleep`` reports ``current_ua`` only where both rails drift by less
       than 1 mV/us, and prints the current fed into VDDA by the clamp and
       HDRA beside it. The array's own current is not compared with it,
       because the array is simulated from its extraction and its devices
       are not probed (finding 27).
   * - 8
     - A counted wake cannot catch a narrow header, so a planted header fault
       moves no row.
     - medium
     - The model-moving fault is a clamp with one diode shorted. It could
       not fail ``sleep_current`` (finding 12) and is aimed at
       ``retention_drop``.
     - The planted faults are in ``signoff/tyrsleepram.toml`` (finding 22).
       ``wake`` prints ``vdda_ready_v`` and ``vddp_ready_v`` at the edge
       where READY rises, and the share of VDD that VDDA reaches 20 ns
       after HDRA turns on (``recovery_pct``).
   * - 9
     - CI time under-budgeted for about 2,900 devices.
     - medium
     - Budget rescaled per simulated cycle, sleep holds with CLK held, long
       benches set ``minutes``.
     - CPU time of every bench from the sign-off logs, in Section 9 of the
       datasheet. The CI run took 40 minutes on 8 cores, 311 CPU minutes,
       with its longest run (rw at ss) at 18 minutes.

2 Second review
===============

A second reading of the plan and the requirements gave four more cases. Each
was checked with the shortest run that shows it, and is listed below with its
outcome.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - No.
     - Failing case
     - Outcome
     - Fix
     - Covered by
   * - 1
     - A write requested with CS = WE = 1 on the edge after the SLEEP edge,
       while READY is 0, starts while ISO is still 0 and is cut off when ISO
       rises.
     - fixed
     - The request register takes CS & READY, so no access starts while
       READY is 0.
     - ``retention`` holds CS = WE = 1 with the inverse data of word 0 on the
       two edges after the SLEEP edge, and compares the cells at the end of
       its entry run with the written pattern (``entry_errors``).
   * - 2
     - No bench measures the split at SAE or the sense amplifier offset, so
       an early SAE passes every row while a share of macros misreads.
     - fixed
     - Bench ``sense`` finds the amplifier offset by bisection under
       fixed-seed mismatch. ``rw`` prints the smallest split at SAE over all
       reads.
     - Project rows ``sense_offset`` (sigma of 30 samples at most 10 mV at
       every corner) and ``sense_split`` (at least 90 mV, six sigmas of
       10 mV plus 30 mV, at every corner). The split is taken on nominal
       devices there, and under mismatch by the column bench (rows
       ``column_errors`` and ``column_split``).
   * - 3
     - The retention bench started its sleep with the cells set to the
       intended pattern, so a cell lost on entry into sleep read back
       correctly.
     - fixed
     - The entry run goes past header turn-off, and the sleep run starts
       from the cell states that the entry run ended with.
     - ``retention`` prints ``entry_errors`` and compares its read-back with
       the pattern.
   * - 4
     - A wake request one cycle after the SLEEP request waits for the
       sequencer to reach SLEEP, and the first read comes 114 to 124 ns
       after the request.
     - medium
     - The sequencer goes from DRAIN back to ACTIVE, and from ISOLATE to
       WAKE, when SLEEP is sampled 0.
     - The sequencer bench (row ``sequencer_bench``) drives a one-cycle
       SLEEP pulse in every state and holds the wake to 100 ns. In its run
       alone the longest wake was 69 ns, and 29 ns for a pulse in ACTIVE.

3 Review of the built macro and of the plan for the drawn array
===============================================================

The built macro was read at its first review, netlists and waveforms
included, and the plan for the drawn array, sequencer and model was reviewed
once more from the specification, the plan and the built macro. The findings
are numbered on from the plan review and listed below with the run that covers
each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The output isolation gates sat on VDDC, so about 0.17 uA of their
       leakage at ff was left out of the sleep current.
     - high
     - The isolation gates moved to VDD. VDDC feeds the sequencer and its
       clock buffer alone, and nothing until the sequencer is added.
     - ``sleep`` at ff prints ``current_ua`` (VDD) and
       ``vddc_current_ua`` apart. In the CI run ``sleep_current`` reads
       0.802 uA at ff with the isolation counted (0.576 uA before the move,
       on the array without dummies), and the VDDC current is 0. The VDDC
       figure against a run of the sequencer alone waits for the sequencer.
   * - 11
     - Rows with differing ``at`` tables ran the same conditions twice,
       about 27 CPU-minutes of CI.
     - medium
     - The locked rows name conditions only where they differ from the
       corner, and read access at 105 C is its own row ``read_access_hot``.
     - In the CI run ``rw`` ran six times (five corners at 1.08 V and ss at
       105 C), ``sleep``, ``wake`` and ``retention`` five times each and
       ``power`` once, with no condition run twice.
   * - 12
     - With one clamp diode shorted no row failed, since even with VDDA at
       VDD the sleep current stays under 1.5 uA.
     - high
     - Project row ``retention_drop``: VDD less the rail of the icrit
       bench's nominal cell, clamp and array load, at least 0.3 V at every
       corner.
     - ``icrit`` prints ``drop_v``. In the CI run the row reads 0.396 to
       0.541 V over the corners, and with the planted shorted diode
       (``tests/faults/clamp_diode_shorted.patch``) 0.215 V at tt, under
       0.3 V at all five corners, in 17 s.
   * - 13
     - On 33 points the spline overshoots a steep N-curve peak by 1 to 6%.
     - medium
     - Each peak found on the coarse sweep is measured again on a dense
       local sweep of the same sample (13 points over the two coarse steps
       beside it) before Newton iteration.
     - Tests in ``tests/test_dsm.py``: both peaks of a synthetic cell within
       1% of a 1,000-point sweep, and a known-answer curve with a steep step
       5 mV past a peak. On the nominal cell at ss and 1.08 V the coarse
       spline read the high peak 5.71% over a 1,000-point ngspice sweep and
       the refined figure 0.002% under it (``python3 benches/icrit.py
       --reference 1000`` under the sign-off environment of that corner).
   * - 14
     - The recorded failure of the first read after wake was inferred from
       waveforms and not shown by a run.
     - medium
     - The old control block is a deliberate test patch,
       ``tests/cases/first_control_block.patch``, run once on a copy.
     - Design failure 3 names the runs: with the patch none of eight reads
       is correct (249 ns printed), and the cause is the request register
       without the AND with READY.
   * - 15
     - CI took 40 to 47 minutes, and one generated deck was three quarters
       of the project's lines.
     - medium
     - The macro decks are typed out by ``benches/gen_decks.py`` into
       ``build/benches`` and not committed, the sleep run limits its step to
       10 ns, and the array is simulated from its extraction.
     - The CI run took 46 minutes 26 seconds, over the plan's 45-minute
       ceiling and the specification's 30-minute aim (datasheet Section 9). The extracted array made the macro runs longer, and the
       step limit could not be dropped (design failure 11). Listed in
       ``signoff/pending``.
   * - 16
     - The critical-current bench left its bitlines floating, so its rail
       differed from the macro's by about 4 mV at fs.
     - low
     - The bench loads every column with the macro's precharge, write driver
       and sense amplifier on a VDDP held at VSS, and includes the array
       netlist itself (design failure 9).
     - With both on the schematic array, the bench's nominal rail lies within
       0.16 mV of the sleep bench's at every corner (datasheet Section 4.4).
       The extracted array's rail is 4.0 mV and 5.6 mV higher at ss and sf
       at -40 C.
   * - 17
     - The power bench read nothing back, so a broken read path could pass
       with a low current.
     - low
     - ``power`` strobes every read and prints ``read_errors``.
     - Project row ``active_reads``, zero wrong bits at tt in the CI run.
   * - 18
     - With CLK held from the operating point the kit's reset flops settle
       in WAKE, so a sleeping bench with the sequencer's gates would keep
       both headers on.
     - high
     - The sequencer's flops are named after their register bits in the
       gate netlist, and every deck that starts asleep holds each flop's
       low slave node by .ic: to the SLEEP code in the sleep and wake
       decks, and to the state that the entry run ended with in the
       retention bench. Decks that start awake pulse RST_N. Every sleeping
       bench prints SLP_A, SLP_P and ISO at its start and VDD less VDDA at
       the wake request.
     - Project rows ``rail_drop_retention``, at least 0.3 V at every
       corner, and ``rail_drop_wake`` at ss, where the wake bench runs. In the CI run on commit 8cd9060, with
       the sequencer's gates in every macro deck, both read 0.395 V at tt
       and up to 0.541 V at ff, and every sleeping run starts with SLP_A,
       SLP_P and ISO at VDD. The same decks with the
       flop .ic lines removed (``tests/cases/no_sequencer_ic.patch`` on a
       copy) start with SLP_A and SLP_P at 0 V and VDDA at VDD, and read
       0.0012 V: retention at tt misses ``rail_drop_retention``, and the
       wake run at tt finds no correct read and no header turn-on.
   * - 19
     - The extracted array is flat, so .ic lines that name cell nodes three
       levels down named missing nodes.
     - high
     - One function, ``cell_node`` in ``benches/stimulus.py``, names the cell
       nodes of the schematic and of the extracted array, and every deck
       and ``benches/retention.py`` use it. The decks read one cell node
       back, which stops a run with an error where the node is missing, and
       ``retention.py`` also fails on "non-existent node" in its logs. The
       sleep bench probes only the clamp and HDRA, which stay schematic.
     - Every macro bench of the CI run simulates the extracted array with no
       warning of a missing node, and ``rw`` at tt and ``sleep`` at ff
       were also run alone with the layout key set. The dummy cells have no
       names in the extraction, so they are tied off to one state instead
       of being given one by .ic (design failure 10).
   * - 20
     - The plan's CPU budget did not fit 45 minutes, and the sleep deck
       forced 10,000 steps of 100 ps over a microsecond in which nothing
       switches.
     - high
     - The sleep run with CLK held limits its step to 10 ns, holds before a
       wake last 20 ns, and the configurations run side by side.
     - The sleep runs take 0.6 to 1.3 minutes each instead of 6. Each
       bench's CPU time in the CI run is in Section 9 of the datasheet. With
       the sequencer's gates, the model and the flow, CI took 60 minutes 23
       seconds (commit 8cd9060), so the budget is still not met; it stands
       in ``signoff/pending`` as ``ci_time``.
   * - 21
     - The wake bench read once, at a fixed edge, so it could not print a
       failing wake time.
     - medium
     - ``wake`` reads on every edge after READY, reports the first correct
       read, and prints the end of the run less the request when neither of
       its two reads is correct. A read after the second lies past the
       100 ns limit, so more reads would only say by how much it is missed.
     - A copy with the wake count one edge longer (``WAKE_EDGES = 3`` in
       ``benches/gen_decks.py``) reports 92.7 ns at ss, one cycle over the
       72.7 ns of the design (``signoff sim signoff/tyrsleepram.toml wake
       --corner ss`` on that copy). Design failure 3 shows the bench
       printing 249 ns where no read is correct.
   * - 22
     - Two planted faults had no short row that caught them.
     - medium
     - The clamp-diode fault is aimed at ``retention_drop``, the narrow
       HDRA at the wake bench and the layout slip at the array's LVS. The
       clamp fault's second entry is aimed at ``model_rail_drop``, VDD
       less the model's V_ret at tt, and the fourth fault (ISO released one
       edge early) at the sequencer bench.
     - In the CI run the shorted clamp diode fails ``retention_drop``
       (17 s), the narrow HDRA fails ``wake_rail_recovery`` with 88.8% at ss
       (238 s) and the missing bitline contact fails the array's LVS (5 s).
       The narrow HDRA still restores VDDA to 95% of VDD in 23.6 ns at ss,
       inside the two-edge wake count, so ``wake_rail_ready`` reads 99.1%
       under it and cannot catch it. The row ``wake_rail_recovery`` holds
       HDRA to its own sizing rule, VDDA within 5% of VDD 20 ns after it
       turns on. In the CI run on commit 8cd9060 the clamp fault's second
       entry moves the model's V_ret from 0.804 to 0.985 V and fails
       ``model_rail_drop`` with 0.215 V (402 s), and the early ISO release
       fails 17 checks of the sequencer bench (1 s).

4 Review of the drawn, sequenced and modelled macro
===================================================

The macro with its drawn array, sequencer, model and datasheet was reviewed
by reading its cells, decks, benches, model, flow and datasheet, with
single-corner runs. Observation 23 came from the plan's review for the
stretch rows. The findings are listed below with the run that covers each.
CI-8 is the CI run that the datasheet names, CI-4 the one on commit ac9576b
and CI-1 the one on commit 72065e3, before the work on the sign-off cost.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - The cell's long pull-up costs retention margin rather than leakage.
     - low
     - The pull-up was kept. A pull-up of 0.15/0.25 um raised the held-rail
       figure at ss from 800 to 1300 nA but lowered the on-clamp one from
       8.37 to 7.48 nA (design failure 22), because on its clamp the rail
       gives way before the cell. The hot rail was lowered by the clamp
       instead: diodes of 1/4 um lift the rail at -40 C and lower it at
       105 C (design failure 24), and the isolation was rebuilt for leakage
       (design failure 25). The cell did not change, so write margin was
       not run again.
     - ``sleep_current_stretch`` and ``critical_current`` in CI-8; the worst
       critical current of 100 samples is 478 nA (fs), over the 100 nA
       kept for a stretch figure. The stretch rows stay missed and listed
       in ``signoff/pending``.
   * - 24
     - The critical current is taken on a held rail, while the sleeping
       array's rail has almost no DC strength (8.4 nA at ss on its own
       clamp against 800 nA held).
     - high
     - The icrit bench also pulls the nominal cell's high node down with
       VDDA left on its clamp, header and array (bench ``icrit_clamp``,
       ``dsm.branch_peak``), and does the same for the binding run's worst
       mismatch sample at each corner, drawn again from its seed. Three
       attempts at a rail with DC strength are in design failure 22; the
       clamp of design failure 24 raised the figure at ss from 8.37 to
       10.7 nA. The datasheet gives both figures, what each covers, and
       both against the rail at tt.
     - Project rows ``critical_current_on_clamp`` and
       ``critical_current_on_clamp_worst``, at least 50 nA at every corner:
       missed at ss (10.7 and 7.75 nA) and met at the other four, both
       listed in ``signoff/pending``.
   * - 25
     - The model's wake agreement could not fail, since most of the wake is
       counted edges and the access came from the compared run.
     - medium
     - Every model parameter comes from a block simulation other than the
       compared transistor wake, I_IDLE replaces I_ACTIVE when idle, and the
       corners' parameter sets are generated into
       ``rtl/tyrsleepram_corners.svh``.
     - Rows ``wake_uncounted_agreement`` and ``ready_rail_agreement`` at
       every corner. The planted ``model_access_slow.patch`` fails the tt
       copy of the first (datasheet, Section 4.6) while
       ``model_wake_agreement`` still passes.
   * - 26
     - The benches launched SLEEP 1 ns after a falling edge, the most
       favourable phase.
     - medium
     - SLEEP is launched 0.3 ns after a rising edge in the wake, retention
       and model benches, and the datasheet gives the wake as counted
       periods plus the access, with the lowest CLK frequency: 41.4 MHz with
       the first read on the pins at the first edge with READY at 1, 51.8 MHz
       for a read raised after READY is seen.
     - ``wake_time`` at ss in CI-8 (datasheet, Sections 3.2 and 4.3).
   * - 27
     - Lesser points: the ISO driver was left out of the sleep current, the
       table claimed a clamp-against-array check that the sleep bench did
       not make, reset during a write was not run, no timing table, tcrit on
       the schematic cell, the sequencer's die set by hand, run history in
       the datasheet.
     - low
     - The ISO buffer sits on VDD and counts in ``sleep_current``. The sleep
       bench's check is stated as it is (drift of the rails, with the clamp
       and HDRA currents printed; the extracted array's current is not
       probed), corrected in finding 7 above. A reset during a write was
       run at ss and tt, and a timing table was bisected at ss
       (``benches/timing.py``). Tcrit is taken on an inner cell cut out of
       the extracted array. The flow's core follows the cell area at 40%
       utilisation. The datasheet carries one run, CI-8.
     - ``sleep_current`` in CI-8; datasheet Sections 4.5, 4.7, 4.8 and 6.
       The reset was run only with RST_N 2 ns after the edge.
   * - 28
     - Sign-off cost seven CPU-hours, and every step collapse was met by a
       tighter step or tolerance.
     - high
     - The collapse was traced to ngspice itself (finding 31, design
       failure 20), so the step limit stays. The operating points take half
       their time (design failure 17). rw clocks its checkerboard at 100 MHz
       and reads only the two end words for the hot access, the wake bench
       runs at ss alone with the wake rows of every corner on the retention
       bench's 100 MHz wake run, and the retention entry, the clocked sleep
       run and the icrit sweeps are shorter.
     - CI-4's CPU time: 325 CPU-minutes against 370 in CI-1 (299 in the run before it, without
       the critical time at every corner). Not met after three recorded
       attempts (design failure 21): ``ci_time`` and ``step_limit`` stand in
       ``signoff/pending``.

5 Review of the sign-off cost and the model fed by blocks
=========================================================

The work that fed the model from block simulations, launched SLEEP from the
rising edge, moved icrit onto a small deck and tcrit onto the drawn cell, and
added the timing table was reviewed by reading the model, icrit, tcrit and
timing benches and the pending list, with single-corner runs. The findings are
listed below with the run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - The model's rail rows compare VDDA at READY, where both rails sit at
       VDD, so a rail time constant five times too slow passes every row.
     - medium
     - Rows compare each rail's recovery in the wake, from its header's
       gate falling to 95% of VDD, model against transistors. Their first
       runs showed the model's rails late, and TAU_A and TAU_P are now
       fitted at 95% of VDD in the block run (design failure 26).
     - Rows ``vdda_recovery_agreement`` and ``vddp_recovery_agreement`` at
       every corner, at most 20%, in CI-8. The planted
       ``model_rail_slow.patch`` doubles TAU_A in the model and fails the
       tt copy ``vdda_recovery_agreement_tt``.
   * - 30
     - Tcrit at ss was taken with VDDA held by an ideal source, which feeds
       the slow creep after the pulse (45 ns held against 25.9 ns on the
       clamp-fed rail).
     - medium
     - The pulse runs in the whole sleeping extracted array with VDDA on its
       clamp and HDRA, while the cut-out cell keeps the separatrix trace,
       which now starts below VSS (design failure 23). The held-rail figure
       is printed beside it, and design failure 18 is corrected.
     - Stretch row ``critical_time_clamp`` at every corner, and
       ``critical_time_stretch`` at tt, from the clamp-fed run (datasheet,
       Section 4.5).
   * - 31
     - The step collapse is ngspice's own: a step diverged across a
       resolving latch is retried from its NaN solution, which the OSDI PSP
       devices evaluate.
     - high
     - The step limit stays as a workaround, sized per deck: 50 ps on the
       wake deck, which the crossings run, and 100 ps on the other clocked
       decks. The cause is design failure 20, and the decks say that their
       reltol overrides the configuration's.
     - The wake deck runs through at all seven crossings (wake 81.39 to
       83.36 ns, 83.34 ns at ss with bcs wiring; datasheet, Section 8), and
       at ss in CI-8 (83.46 ns).
   * - 32
     - Sign-off ran the same macro transients more than once: the wake at
       every corner in the wake and model benches, a third in retention,
       the whole checkerboard again at ss and 105 C.
     - high
     - rw clocks at 100 MHz (the timing table's shortest period is 5.69 ns)
       and its run at ss and 105 C reads only the two end words in both
       polarities. The wake bench runs at ss alone, and the retention
       bench's wake run, now at 100 MHz with writes offered before READY,
       carries the wake rows of every corner. The power bench stays at
       50 MHz. One transient cannot carry the retention, wake and model
       rows, because the locked rows take them from three benches and
       sign-off lets no bench use another's run. The faults were not
       re-aimed.
     - CI-4: 325 CPU-minutes, rw 104.6 (155.5 in CI-1), wake 8.0 (30.3),
       retention 49.2 (62.0). CI-8: 463 CPU-minutes, with the worst sample
       on its clamp and a fifth model fault added (datasheet, Section 9).
       ``ci_time`` stands in ``signoff/pending``.
   * - 33
     - dsm/ carried its own spline in place of scipy's, which the
       specification names.
     - low
     - dsm/ takes scipy's not-a-knot CubicSpline again, and the own spline
       and its tests are gone. The peak search stays Newton iteration on the
       spline's slope, because scipy's bracketed root finder moved the peak
       voltages by up to 7.7e-10 relative and needed more iterations.
     - ``tests/test_dsm.py`` (thesis cell, symmetric separatrix, unequal
       peaks in both orders, garbled output); icrit's CPU in CI-4, 52.9
       minutes against 47.5, in the datasheet's Section 9.

6 Review of the plan for the replica-timed read path
====================================================

The plan for the replica-timed read path was reviewed before any design, by
hand calculation and short runs of a copy of the column bench with a replica
added. The findings are listed below. None is covered yet, because the
replica is not built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 34
     - The gates after the replica set SAE: the driver into about 190 fF
       takes 0.36 ns, so a replica alone brings the read from 3.63 to about
       2.98 ns at ss and -40 C.
     - high
     - The whole read path is budgeted at ss (clock to wordline 1.25 ns,
       wordline to SAE 0.40 ns, SAE to Q 0.75 ns, 2.40 ns in all), with the
       SAE driver and the decoder taken along.
     - Not covered yet; ``read_access_replica`` stands in
       ``signoff/pending``.
   * - 35
     - A replica without its load cells fails no row.
     - high
     - The planted slip is the replica bitline's precharge left out, which
       makes SAE fire on its own offset.
     - Not covered yet; ``replica_no_precharge`` stands in
       ``signoff/pending``.
   * - 36
     - The split was sized on the slowest of four samples, not of 256
       cells, and gets about 85 mV against 90 mV.
     - medium
     - k, the trip point and the SAE timing are sized for a cell 3 sigma
       slow against a replica 3 sigma fast, with a column run of that case
       at every corner.
     - Not covered yet.
   * - 37
     - The work item let CI grow while its budget was missed.
     - medium
     - The replica's share sits inside the macro lines of the 150
       CPU-minutes, with no exception.
     - Not covered yet; CI's total stands in ``signoff/pending`` as
       ``ci_time``.
   * - 38
     - The replica's load left out the sense amplifier's input (9.6 against
       15.3 fF), and a tied-off cell sinks 1.52 to 1.64 times a real cell's
       current.
     - medium
     - The replica bitline carries the column's own periphery with its
       sense amplifier held off, and the hand calculation uses the tied-off
       cell's current.
     - Not covered yet.
