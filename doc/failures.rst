===========================
TyrSleepRam design failures
===========================

Each design failure met while building the macro is kept here with its cause
and its fix, newest last.

1 Cells settled at their metastable point
=========================================

The first macro decks nodeset every cell to its data. The operating point
then went through gmin stepping, which drops the nodesets, and settled all
256 cells with Q = QB = 0.48 V. The array drew 380 uA through HDRA and VDDA
sat at 0.98 V. The fix holds the low node of each cell at 0 V by .ic through
the operating point, so each cell has one solution and the high node follows
its rail.


2 Sleep currents with the wrong sign
====================================

The first sleep bench that summed the currents into VDDA gave the array
header a current of -0.80 nA (tt process, 1.32 V, 105 C), flowing out of VDDA. The PSP model
reports a PMOS terminal current with the sign of the device type, so the
header term had been negated twice. With the sign corrected, clamp and header
together feed 57.9 nA against the array's 57.9 nA.

3 First read after wake lost its one-bits
=========================================

With the first cut of the control block, the wake bench at tt and -40 C read
the stored word with all eight one-bits at 0, so no wake time was reported.
The control block was then changed to take CS & READY and to hold WLEN until
the delayed clock, and the same read became correct.

The failure was reproduced later on a copy of the project, with the
deliberate test patch ``tests/cases/first_control_block.patch`` (the control
block as that record describes it) and the wake bench that reads on every
edge, by ``signoff sim signoff/tyrsleepram.toml wake --corner tt --at
temp=-40``. None of the eight reads after READY was correct, and the bench
printed 249 ns, the end of the run less the request. With the request
register alone taken back to CS the result was the same, and with the
wordline enable alone taken back the first read was correct at 71.3 ns. The
cause is the request register. The edge on which READY rises still samples
CS = WE = 1 from the held disturbing inputs, and without the AND with READY
the write of the inverse word goes ahead once ISO falls, so every later read
returns the inverse.

4 Time step collapsed when the sense amplifiers fired
=====================================================

With reltol 1e-3 and a 500 ps step limit, rw stopped with "timestep too small"
at ss and 105 C (493.5 ns), and also at tt and fs at -40 C (392 ns), each time
about 2 to 3 ns after a read edge, when all 16 sense amplifiers fired
together. The trapezoidal method failed in the same way. The node that
ngspice named was the same bench buffer node in every case, even at an
operating point, so it does not point at the cause. A vntol of 10 uV alone
moved the failure to 1.21 us at ss and 105 C. A 100 ps step limit, reltol
1e-4 or maxord 1 each carried tt at -40 C past the failure, and the 100 ps
limit was the fastest of the three. Every macro deck now uses vntol 10 uV and a
100 ps step limit, and rw at ss and 105 C runs to the end in 17 minutes.

5 Sleep operating point did not converge at -40 C
=================================================

The sleep and retention decks at ss and -40 C failed their operating point
(gmin stepping, source stepping and the transient operating point all
failed), at reltol 1e-3 and at 1e-4. The wake deck at the same corner, whose
held inputs feed VDDP through the input registers, converged. With every input
low, VDDP floated at a level set by femtoampere leakage. An NMOS of
0.3/0.13 um, driven by the header gate, now holds VDDP at VSS in sleep, and
the sleep deck at ss converges at reltol 1e-4. A shunt of 10 Tohm on every
node also converged, but it loads each cell with about 60 fA, which is of the
order of a cell's own leakage at -40 C, so it was not kept.

6 Held inputs fed the collapsed periphery
=========================================

The wake bench holds CS = WE = 1 and half of the D inputs high through
sleep. Its sleep operating point at tt had VDDP at 0.52 V and VDDA 12 mV above
the rail of the sleep bench, whose inputs are low, while the bench's input
buffers delivered 96 uA. The input registers took D straight onto the
diffusion of a transmission gate, so a high pin forward-biased the PMOS
junction into the n-well on the collapsed VDDP. Each register now takes D
through an inverter, so the pins meet gates only, and the output is taken
from the other side of the slave latch to keep its polarity. The wake bench
at tt then starts at 0.8101 V, equal to the sleep bench's rail.

7 Wordline check summed the unselected rows
===========================================

The first rw bench took the sum of all wordlines less the selected one, and
reported 16.7 to 23.2% of VDD at every corner, above the 10% row. Fifteen
unselected wordlines each about 12 mV off VSS add up to that. The bench
now measures each unselected wordline on its own in every access, and the
highest is 1.1 to 1.6% of VDD.

8 Split figure capped at its start value
========================================

The smallest split was started at 1 V, and the bitlines at SAE are split by
about 1 V at most corners, so rw printed exactly 1000 mV where every split
was larger. The start value is now 10 V, and rw prints the real smallest
split (981 to 1022 mV).


9 Critical-current bench rail off by up to 5 mV
===============================================

The icrit bench left its bitlines floating, and they settled at about 32 mV
at tt. In the sleeping macro the precharge, write driver and sense amplifier
on the collapsed VDDP hold them at about 12 mV. The floating bitlines drew
less leakage through the access devices of the cells that hold a one, so the
bench's rail sat 5.4 mV above the sleep bench's. Tying the bitlines to VSS
overshot by 4.4 mV the other way. The bench now loads each column with the
macro's own precharge, write driver and sense amplifier, on a VDDP held at
VSS with their controls low. Its bitlines then sit at 11.80 mV against
11.83 mV in the macro, and its rail lies within 0.15 mV of the sleep bench's
at all five corners.

10 Dummy rows started at their metastable point
===============================================

The drawn array has a ring of dummy cells. The dummy rows share the n-well of
the edge rows, so they sit on VDDA, and they were first drawn with BL, BLB and
WL at VSS. Such a cell is bistable, and the operating point of every sleeping
deck left the 32 dummy-row cells at their metastable point, as in the first
failure. At ff the clamp then fed 4.13 uA, VDDA sat at 0.49 V and the sleep
current read 4.48 uA. The extraction gives the dummy nodes no names, because
the 32 dummies are alike to LVS, so no deck could set their state by .ic.

The dummy rows were then wired with WL and BLB on VDDA and BL on VSS, so that
the access devices would force Q low. That holds only where the access device
beats the pull-up. At sf and -40 C on the retention rail both states stayed
stable, the sleeping operating point found the wrong one, every dummy drew
about 2.6 nA through its access devices, and VDDA fell to 0.385 V with the
clamp feeding 84 nA (``signoff sim signoff/tyrsleepram.toml sleep --corner
sf``).

The dummy-row cell is now its own leaf cell, ``bitcell_dummy``, with Q tied
to VSS by a Metal1 strap and WL, BL and BLB on VSS. Its QB then sits at VDDA
and it has one operating point at any rail. The same sleep run gives 0.654 V
at sf and 0.779 V with 0.802 uA at ff, and an operating point of the extracted
array on a held 0.40 V rail at sf and -40 C, with no hint on the dummies,
draws 35 pA.

11 Time step collapsed again without the step limit
===================================================

To cut the CPU time of the macro benches on the extracted array, the 100 ps
step limit of the active decks was taken out on a copy. The power bench at tt
then took 1737 time points against 3729 and 2.7 minutes against 4.2, with the
same read-back and an average current 1.2% lower. The rw bench at tt, -40 C
and 1.08 V stopped with "timestep too small" at 1.13 us, again on the bench
clock buffer's node that ngspice names in every such failure
(``signoff sim signoff/tyrsleepram.toml rw --corner tt --at temp=-40 --at
vdd=1.08`` on that copy). The limit stays on every deck that clocks the
macro. The decks that start asleep now run at reltol 1e-3 like the others,
since the fix of failure 5 lets their operating point converge at ss and
-40 C at that tolerance, and only the sleep deck keeps 1e-4.

12 A recovered solver warning failed a margin sample
====================================================

In the first whole CI run one of the 500 critical-current samples (ss,
sample 65) stopped the row. Its coarse sweep began with "singular matrix" at
a pull-down's internal node, ngspice recovered by gmin stepping and the sweep
finished, but the margin code counted every singular-matrix warning as a
failed run. The warning is no longer a failure, while a failed gmin or source
stepping, a non-converged or aborted analysis and every error still are.
Repeated alone, that sample gives 676 nA, and the next CI run passed all 500.

13 Time step collapsed as VDDP came up behind the sequencer's gates
===================================================================

With the sequencer's gate netlist in the macro, the wake deck at tt stopped
with "timestep too small" at 73.1 ns, while VDDP passed 0.95 V on its way up
after HDRP turned on at the 70 ns edge. ngspice again named the bench clock
buffer's node. The failure repeated in a standalone run of the same deck,
and a copy that only stopped earlier (74 ns) went through, so the step
sequence sat on an edge of convergence. A current tolerance of 100 pA
(abstol 1e-10) on the decks that wake from sleep carried the wake deck at
all five corners (``signoff sim signoff/tyrsleepram.toml wake -j 5``, 71.1
to 72.7 ns), at 5.2 CPU-minutes for the standalone run at tt. A tighter
reltol of 1e-4 also carried it past 73 ns, in a run stopped at 100 ns that
took more than twice the CPU time of the failing one. The sleep decks keep
the default abstol, because they read picoampere rail currents.

14 A resynthesised sequencer used cells that the command benches did not list
=============================================================================

After a change of coding style in the sequencer's next-state logic, Yosys
mapped it onto sg13g2_and4_1 and sg13g2_mux2_1 in place of five other cells.
The plain decks still ran, but the retention bench, which includes only the
cells listed for it, stopped with "unknown subckt". The cell lists follow
the netlist's own list of cells, and a test (tests/test_sequencer_netlist.py)
now fails when a cell of the sequencer's netlist is missing from the
configuration or from a command bench that simulates the macro.

15 A wake crossing stopped on the time step
===========================================

With the sequencer's gates in the macro, ``make crossings
CROSSING_BENCHES=wake`` ran six of its seven crossings through, but the wake
deck at ss with the bcs wiring, -40 C and 1.08 V stopped with "timestep too
small" at 132.9 ns, during the first read after wake, again on the bench
clock buffer's node. None of the five CI corners stops. The same deck was run
alone with other settings: the default abstol stopped at 272.8 ns, and 1e-11
and 1e-9 at 132.9 ns, while a 50 ps step limit (72.64 ns, 418 s), reltol
1e-4 (72.61 ns, 502 s), trtol 1 (72.61 ns, 458 s) and the trapezoidal method
(72.68 ns, 288 s) ran through with every wake row met (VDDA at READY 100.1%,
drop 0.413 V). The circuit wakes correctly there, but the committed deck
does not finish, so the crossing stands in ``signoff/pending``. A change of
the waking decks' integration settings needs its own run at every corner and
every crossing, and was not made.

16 The node named in every step collapse was the first node of the matrix
==========================================================================

Design failures 4, 11, 13 and 15 each named the bench clock buffer's internal
node (``xdrv_clk.net1``). ngspice names the first node in its node list that
fails the Newton convergence test, and the fixture places the CLK driver first
after the three supplies, so that node is the first free node of every macro
deck. With the CLK driver moved to the end of the fixture, the wake deck at ss
MOS with bcs wiring, -40 C and 1.08 V stopped at the same 132.914 ns and named
``xdrv_cs.net1``, the new first node. The clock buffer is not the cause.

Every node was then saved up to the stop. The collapses come at two events.
One is the sense enable of a read, with SAE halfway up and the tails of all 16
sense amplifiers falling. The other is VDDP rising after HDRP turns on at
wake, with VDDP between 0.4 and 0.8 V and the clock buffer, the register
inputs and the decoder moving by up to 0.3 V in one step. At both, Newton
fails at the step that the truncation error allowed and then fails at every
smaller step down to 1e-22 s, where KLU reports a singular matrix at an array
node.

Without the 100 ps step limit the wake deck at that crossing stops at VDDP's
rise (72 to 76 ns) with each of the following changes on its own: the
trapezoidal method, abstol 1e-6, itl4 = 30, a 0.5 ohm resistance in series
with each bench supply, the periphery clock gated low by ISO while VDDP comes
up, the VDDP decoupling device removed, the 32 extracted devices with every
terminal on VSS removed, all 408 dummy devices removed with their wiring,
every extracted wiring capacitor removed, every extracted junction area
recomputed by the kit, and every extracted device turned so that its source
faces VDDA, VSS or the cell node as in the schematic cell. The same deck with
the schematic array (``make netlists ARRAY=schematic``) ran through without
the limit, with a wake of 83.42 ns at 4.0 CPU-minutes. The rw deck without
the limit ran through at tt, ss, sf, fs and ss at 105 C, but stopped at ff
(1.08 V, 105 C) at 412.4 ns, again during a read (``signoff sim
signoff/tyrsleepram.toml rw`` on commit 18faa30 with the limit taken out of
rw and power). The power deck at tt ran through without it (98.69 against
99.74 uA). A truncation tolerance of trtol = 1
carried the whole deck (72.61 ns), but it took 6.6 CPU-minutes for the wake
deck at tt against 6.0 with the limit and 4.2 without it. The cause was not
found in these runs. Failure 20 gives the cause found afterwards.

17 Every operating point fell back on gmin stepping
===================================================

Each macro deck spent about 65 to 70 s of CPU time in its operating point,
over a quarter of a wake run. The first Newton iteration starts with every
node at 0 V, where the kit's PSP model gives an off device a zero conductance
on its internal noise node. KLU then reports a singular matrix (for example
at ``x577`` of the extracted array, an access device), and ngspice goes to
dynamic gmin stepping, which took about 800 iterations. A shunt of 1 Tohm on
every node (rshunt) and a larger first-iteration limit did not remove the
singular matrix. Gmin steps of a factor of 100 with up to 100 iterations each
(gminfactor 100, itl2 100) take the rw deck's operating point at tt in 367
iterations (29 s against 65 s). The sleep deck at ss with bcs wiring, -40 C,
gives the same rail (0.66711 V) and sleep current to five digits with the
new settings, in 59 s against 84 s. Every macro deck now uses them.
Source stepping in place of gmin stepping took the asleep wake deck's
operating point at tt in 21 s, but failed on the awake macro, on the sleep
deck at reltol 1e-4 and on the core at ss, so it was not used. In the icrit
deck, .ic in place of the cells' nodesets, and noopiter, each converged to a
wrong state (rail 0.588 and 0.595 V against 0.658 V), so the nodesets stay.

18 Critical time did not settle at the slow corners
===================================================

When the critical time was moved onto the drawn cell, the bench was also run
at every corner. At ss it stopped with "a start has not settled within 20n",
because at -40 C a start near the separatrix takes far longer than 20 ns to
reach a stable state. The settling and pulse windows now grow fourfold, up to
5.12 us and 2.56 us, until every start has settled, and the tt windows are
unchanged. At ss the critical time is then 45.0 ns. This was first put down
to the 0.42 fF Q-to-QB wiring capacitance of the drawn cell, which kicks QB
80 mV below VSS. The TyrSleepRam design review (finding 30) showed that most
of it is the ideal source that holds VDDA in this bench: after the pulse Q
creeps for about 40 ns while the pull-up draws about 70 fC from that source.
The same pulse into an inner cell of the whole extracted array gave 25.9 ns
with VDDA on its clamp and HDRA, against 44.7 ns with VDDA held, so the
figure at ss overstates the margin 1.7 times. At tt the two agree (0.861 and
0.864 ns). The critical time is now taken on the clamp-fed rail at every
corner (failure 23).

19 An address setup test passed without testing the address
===========================================================

The first setup and hold bisections of A in ``benches/timing.py`` wrote and
read a pair of words that started with the same data. A run in which every
access landed on the other word then still read back correctly, so the
bisection widened on false passes. The other word of each pair now starts
with its own pattern, a test in ``tests/test_timing.py`` covers it, and the
setup and hold of A at -40 C were run again.

20 The step collapse is ngspice's own
=====================================

The cause of failures 4, 11, 13, 15 and 16 was traced in the TyrSleepRam
design review (finding 31) with a build of the PSP103 model that prints
every evaluation. In the wake deck at ss MOS with bcs wiring, -40 C, without
the step limit, a step of 0.303 ns was allowed across a latch that resolves
inside it. Within 14 Newton iterations a gate of the output isolation went
to -20 V, -1051 V and NaN, after periphery flop nodes had reached -8 V.
ngspice 45 then retries the shorter step from the diverged solution, which
the OSDI devices evaluate, while its built-in models predict again from their
history. Every retry down to 1e-21 s starts from NaN, and the node that is
named is the first node of the matrix. The schematic array and the extracted
one both stop (75.78 and 74.28 ns), so the drawn array is not the cause.
rshunt = 1e12 carries the run but moves the ss rail from 0.667 to 0.553 V,
which masks a fault, and pre_layout, swign = 0, noopiter and reltol 1e-4 do
not help.

No bench or circuit change cures a defect of the simulator, so the clocked
decks keep a maximum step as the workaround, sized per deck to what carries
every corner and crossing. The wake deck, which the crossings run, takes
50 ps: at 100 ps it stopped at 132.914 ns in the first read after wake at
that crossing. The decks' own option line sets reltol 1e-3 and overrides the
sign-off configuration's 1e-4, because ngspice takes the last option line.


21 Sign-off over its CPU budget
===============================

CI must stay within 150 CPU-minutes summed over its runs, so that a runner of
two cores finishes inside two hours. Three attempts are recorded.

The first, for the drawn array (commit f8353bd), gave the sleep run with CLK
held a 10 ns step, cut the hold before a wake to 20 ns and ran the two
configurations side by side. CI on commit db2c783 took 44 minutes 51 seconds
and 320 user CPU-minutes, and the sequencer, the model and the flow then
added about 100.

The second (commit 72065e3) halved every operating point (failure 17), wrote
two words over a held pattern in the retention entry, cut the clocked sleep
run to six edges and moved the critical-current sweeps onto a small deck. CI
took 370 CPU-minutes and 52 minutes 21 seconds.

The third (commit b16bf4e) clocks rw at 100 MHz, reads only the two end words
for the hot access, runs the wake bench at ss alone with the wake rows of
every corner moved onto the retention bench's wake run, and clocks that run at
100 MHz. CI took 301 CPU-minutes and 44 minutes 18 seconds, with every
figure of the second attempt's rows kept but the hot access (4.156 ns on the
end words, 4.056 ns on the whole checkerboard at 50 MHz) and the wake time
(83.36 ns with the 50 ps step, 83.43 ns with 100 ps). The run on commit
b1d1520, which adds the on-clamp critical current, took 299 CPU-minutes and
41 minutes 24 seconds with the same figures.

Two causes keep it over. A macro transient costs at least one time step every
100 ps of clocked time, because the step limit stays (failure 20). The locked
rows take the main function, the wake time and the model's agreement from
three benches, retention, wake and model, and sign-off lets no bench use
another's run, so one sleep-and-wake transient a corner cannot carry all
three. The figure stands in ``signoff/pending`` as ``ci_time``.

22 The sleeping rail has no DC strength at ss
=============================================

With VDDA left on its clamp, header and array, the nominal cell at ss, 1.08 V,
-40 C gives up its stored state at 8.37 nA drawn from its high node, against
800 nA on a held rail (row ``critical_current_on_clamp``, at least 50 nA).
The clamp carries only the array's 31 pA there, so the rail sags with the
node, from 0.663 to 0.439 V at the peak. At sf the figure is 60.4 nA, and at
tt, ff and fs it is 191 to 694 nA, where the array leaks 0.1 to 461 nA.

A first attempt put a bleed from VDDA to VSS into the clamp cell, a PMOS of
0.15/10 um with its gate on VSS, which sinks about 30 nA at 0.6 V and ss and
90 nA at ff, and widened both clamp diodes so that the cold rail stays up.
The trials were run on the nominal cell at every corner with the icrit and
icrit_clamp benches, on a copy of the clamp's netlist that was not committed.
They are listed in the following table, with the sleep current of array,
clamp, header and bleed at ff.

.. list-table::
   :header-rows: 1

   * - Clamp diodes (um)
     - Bleed (um)
     - On-clamp at ss (nA)
     - Held rail at ss (nA)
     - Rail at ss (V)
     - Drop at fs (V)
     - Rail current at ff (nA)
   * - 1/1, no bleed
     - none
     - 8.4
     - 800
     - 0.663
     - 0.443
     - 461
   * - 4/1
     - 0.15/10
     - 29.3
     - 102
     - 0.524
     - 0.361
     - 739
   * - 6/1
     - 0.15/10
     - 45.6
     - 153
     - 0.544
     - 0.325
     - 781
   * - 8/1
     - 0.15/10
     - 62.9
     - 203
     - 0.559
     - 0.297
     - 813
   * - 8/1
     - 0.15/5
     - 60.0
     - 149
     - 0.543
     - 0.317
     - 1086

The leakage that the clamp must balance spans 31 pA at ss to 461 nA at ff,
and a diode's current changes e-fold in about 52 mV at -40 C but 85 mV at
105 C. A clamp strong enough to hold the cold rail up with a bleed that
gives it DC strength therefore lifts the hot rail towards VDD. The 8/1 clamp
meets 50 nA at ss but leaves fs 3 mV short of the 0.3 V retention drop, and
the stronger bleed would bring the macro's sleep current at ff to about
1.48 uA, against its 1.5 uA limit. That figure is an estimate, the rail
current plus the 0.39 uA that the rest of the macro draws at ff in the CI run on commit b16bf4e; the
sleep bench was not run on the trials. None was taken into the circuit.

A second attempt tried the cell instead: the pull-up shortened from 0.50 to
0.25 um, on the committed clamp. The held-rail figure at ss rose from 800 to
1300 nA, but the on-clamp figure fell from 8.37 to 7.48 nA at ss and moved
from 60.4 to 59.2 nA at sf, while the rail current at ff rose from 461 to
542 nA. The cell is not what gives way on the clamp: the rail sags until no
cell could hold, so a stronger hold does not replace DC strength in the
rail. In that sweep the point past the fold needed source stepping, which the
bench now accepts where a fold is expected (``dsm.spice.failures``).

A third attempt sat between the trials of the first: clamp diodes of 7/1 um
and a bleed of 0.15/7 um. It gave 53.0 nA on the clamp at ss (rail 0.543 V,
sagging to 0.498 V at the peak), 151 nA on the held rail at ss, a retention
drop of 0.320 V at fs and 913 nA of rail current at ff, which with the rest
of the macro's 0.39 uA in that CI run would be about 1.30 uA of sleep current
against the 1.5 uA limit. Every margin is under 7% on the nominal cell, the
mismatch samples on the clamp were not run, and the sleep current would move
further from the 0.5 uA stretch row, so it was not taken into the circuit
either. The three attempts show that the two-diode clamp cannot give the
cold rail DC strength without lifting the hot rail towards VDD, because the
leakage that it balances spans four decades over the corners. The row stays
pending with the committed design's 8.37 nA at ss.

23 A clamp-fed pulse crossed the separatrix below VSS
=====================================================

When the critical time's pulse was moved into the whole sleeping array, with
VDDA on its clamp and HDRA, the run at ss stopped with "crossing at V(Q) =
-0.03613 lies outside the traced separatrix". The pulse drives QB about
0.11 V below VSS, and as the rail sags from 0.667 to 0.62 V the cell flips
late, with Q already below VSS, where the separatrix had not been traced
(0.01 to 0.99 of the rail). The trace now starts at 0.15 of the rail below
VSS, in 12 points and 15 bisections, and the crossing at ss is 26.04 ns on
the clamp against 44.98 ns with the rail held. At tt the two are 0.866 and
0.869 ns.

24 The critical time at tt stays under 1 ns
===========================================

The critical time at tt, 1.20 V, 27 C was 0.866 ns with VDDA on its clamp
(stretch row ``critical_time_stretch``, above 1 ns), on a rail of 0.805 V.
At 1.08 V the same cell on its 0.711 V rail takes 1.373 ns, so the figure
rises as the rail falls, because the critical current falls faster than the
swing to the separatrix. Interpolated, 1 ns needs a tt rail of about 0.78 V
at 1.20 V. The clamp sets that rail, so the three attempts resized its two
diodes. Each was run on an uncommitted copy of the clamp netlist with the
icrit and icrit_clamp benches at every corner and the tcrit bench at tt
(``signoff sim`` on the code of commit ad2f591), and is listed in the
following table with the committed clamp and the one now taken.

.. list-table::
   :header-rows: 1

   * - Clamp diodes W/L (um)
     - Rail at tt, 1.20 V (V)
     - Critical time at tt (ns)
     - On the clamp at ss (nA)
     - On the clamp at sf (nA)
     - Rail at ff, 1.08 V (V)
   * - 1/1, committed
     - 0.805
     - 0.866
     - 8.37
     - 60.4
     - 0.589
   * - 0.5/2
     - 0.773
     - 0.990
     - 5.83
     - 42.4
     - 0.494
   * - 1/16
     - 0.764
     - 1.031
     - 9.33
     - 43.0
     - 0.147, cell lost
   * - 0.8/12
     - 0.761
     - 1.050
     - 8.15
     - 40.3
     - 0.151, cell lost
   * - 1/4, taken
     - 0.795
     - 0.899
     - 10.7
     - 62.0
     - 0.499

A narrower diode lowers the rail by about 30 mV for each halving of its
width at every corner, so the first attempt took the sf rail down with the
tt one and the on-clamp figure at sf fell under its 50 nA. A longer diode
lifts the rail at -40 C and lowers it at 105 C, since the clamp's current
at a given drop falls faster with temperature as L grows. At 16 and 12 um
the tt rail reached 0.76 V and the critical time 1.03 to 1.05 ns, but at
ff, 1.08 V, 105 C the clamp no longer carried the array's 0.72 uA of
leakage, VDDA fell to 0.15 V and the probe cell lost its state in the
operating point. Every clamp that gave 1 ns at tt therefore lost the
on-clamp row at sf, and the long ones also the hot rail.

The 1/4 um diodes were taken because they move the rail the right way at
both ends. At ss the rail rises from 0.663 to 0.678 V and the on-clamp
figure from 8.37 to 10.7 nA, sf keeps 62.0 nA, and at ff and fs the rail
falls, which lowers the sleep current and widens the retention drop at fs
from 0.443 to 0.497 V. The held-rail critical current falls at the hot
corners (743 nA at ff, 1.08 V on the nominal cell, against a mean of 1251 nA
over the 100 samples of CI-4), where it had
the most margin. The larger gate area also halves the diodes' threshold
mismatch. The critical time at tt rises to 0.899 ns in that single run,
and the row stays in ``signoff/pending`` with its figure from the CI run.

25 The sleep current at ff stays over 0.5 uA
============================================

The sleep current at ff, 1.32 V, 105 C was 0.853 uA against the 0.5 uA of
the stretch row ``sleep_current_stretch``. Operating points of each block
at that corner split it into the array's feed through clamp and HDRA
(458 nA), the off HDRP with its gate buffers (173 nA), the output isolation
(169 nA, 16 NAND2 and 16 inverters of the kit), the ISO buffer (25 nA, an
x4) and about 28 nA of other VDD leakage, the last by difference. The three
attempts were run on uncommitted copies of the macro netlist and of the
periphery header, with block-level operating points and transients and the
whole-macro sleep bench at ff.

The first attempt sought to cut HDRP's leakage at the same on-resistance,
which VDDP's droop in a write at ss sets. Two PMOS of 600/0.5 um in series
leaked 185.6 nA, and one of 600/1 um 207.4 nA, both more than the 173 nA of
today's 300/0.5 um. The off current is almost all channel subthreshold
current and barely depends on the drain voltage (169 nA at 1.32 V and
145 nA at 0.12 V), so a stack biases itself by only 24 mV and doubling the
widths cancels the gain. The ratio of off current at ff to on current at ss
is flat in L from 0.25 to 0.7 um, so 0.5 um is already at its best, and
only a higher on-resistance, which the droop rule forbids, would lower it.

The second attempt replaced each output inverter by a kit NOR2 of its
NAND2's output and ISO, and the ISO inverter by a NOR2 with tied inputs,
so that every gate holds an off stack in sleep. The isolation then leaks
60.9 nA against 169 nA, and Q rises 93 ps later at ss (318 against 226 ps
from Q_CORE, with an inverter and 10 fF on Q). The third attempt gave ISO
an x1 buffer (9.8 nA, a 1.74 ns rising edge at ss on the 0.14 pF of the
new load) or an x2 (13.7 nA, 0.88 ns). With the second and third together
and the x1 buffer, the macro's sleep bench gave 0.733 uA at ff.

The second attempt and the x2 buffer were taken into the circuit, with the
clamp of design failure 24, which gave 0.7136 uA at ff in CI-8. Even with no HDRP at all the macro would draw
about 0.53 to 0.56 uA, because the array's own leakage through the clamp is
430 to 458 nA at that corner. The row stays in ``signoff/pending`` with its
figure from the CI run, and meeting it needs a cell or array that leaks
less, not a change of the periphery.

26 The model's rails reached 95% of VDD late
============================================

The first runs of the rows that compare each rail's recovery in the wake,
from its header's gate falling to 95% of VDD, gave at tt 7.24 ns in the
model against 3.04 ns on transistors for VDDP (138%), and 3.86 against
3.24 ns for VDDA (19%). The recovery time constants had been fitted where
the block run's rail closed its gap to 1/e, 2.42 ns for VDDP, and the model
then needs three of them to reach 95%. A header charges its rail in
saturation first, so the rail rises almost linearly and reaches 95% well
before an exponential through its 1/e point does. The model judges a rail
at 95% of VDD (RAIL_OK), so TAU_A and TAU_P are now fitted at that level:
each is the time constant of the exponential from the rail at the header's
turn-on that reaches 95% of VDD when the block run's rail does. The fit
at 1/e also had a latent fault, an interpolation on falling sample points
when the first point after the turn-on already lay past the target, which
the same change removed.

27 A faster read path stopped rw at ff and sf
=============================================

The read path was shortened on the schematic periphery: the sense
amplifier's enable inverter and series pull-ups widened, the output latch's
pull-up stack doubled, x2 NOR2s at the outputs, the address and request
registers clocked from the CLK pin ahead of the internal clock, and the
wordline enable driven by an x2 NOR2 without its buffer. On the hot rw run
at ss, 105 C the read access fell from 4.265 to 3.867 ns, CLK to the
wordline from 1.568 to 1.389 ns and SAE to Q from 0.895 to 0.658 ns, and
in a CI run on commit 95d3068 the cold access at ss fell from 3.725 to
3.410 ns. In the same run rw stopped at ff and sf on "timestep too small" at
262 ns, at the node of the bench's clock driver, the step collapse of design
failure 20 under the 100 ps step limit, and the on-clamp sweep of the worst
sample at ss, whose bitlines carry the changed sense amplifier, had run for
8.8 CPU-minutes without finishing when the run was stopped. The commit was
taken back, and the faster read path waits for the
replica-timed read path, whose decks must be sized to carry every corner.
