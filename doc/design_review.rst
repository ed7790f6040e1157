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
       ``wake`` also prints its step from its own DC rail
       (``rail_step_mv``), held to 10 mV by the project row
       ``wake_rail_held``. In the CI run ``retention`` lies within 0.1 mV of
       ``sleep.rail_v`` at every corner.
   * - 2
     - A write accepted on the edge that samples SLEEP is cut off by ISO.
     - high
     - DRAIN state between ACTIVE and ISOLATE.
     - ``retention`` puts its last write on the SLEEP edge. The sequencer
       bench is not built yet (listed in ``signoff/pending``).
   * - 3
     - Output latches power up at random, so Q is not 0 after wake.
     - medium
     - Output latches are cleared while ISO is 1.
     - ``wake`` prints ``q_before_read_pct``, the highest Q from READY to
       the first read, held to 10% of VDD by a project row.
   * - 4
     - The clocked sequencer shares VDD and draws about 3 uA in sleep.
     - medium
     - Sequencer, its clock buffer and the isolation gates sit on VDDC.
     - ``sleep`` prints ``current_ua`` (VDD) and ``vddc_current_ua``
       apart. The run with CLK running at ff waits for the sequencer.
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
       than 1 mV/us and the current fed into VDDA by clamp and HDRA agrees
       with the array's own current, summed over its pull-ups, within 5%.
   * - 8
     - A counted wake cannot catch a narrow header, so a planted header fault
       moves no row.
     - medium
     - The model-moving fault is a clamp with one diode shorted, caught by
       ``sleep_current``.
     - Not built yet: the planted faults and the model are listed in
       ``signoff/pending``. ``wake`` prints ``vdda_ready_v`` and
       ``vddp_ready_v`` at the edge where READY rises.
   * - 9
     - CI time under-budgeted for about 2,900 devices.
     - medium
     - Budget rescaled per simulated cycle, sleep holds with CLK held, long
       benches set ``minutes``.
     - CPU time of every bench from the sign-off logs, in Section 5 of the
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
       devices; its mismatch run is listed in ``signoff/pending``.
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
     - not built yet
     - The sequencer goes from DRAIN back to ACTIVE, and from ISOLATE to
       WAKE, when SLEEP is sampled 0.
     - The one-cycle SLEEP pulse in the sequencer bench, listed with the
       sequencer in ``signoff/pending``.
