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
the delayed clock. After these changes the same read is correct at ss and
-40 C, with a wake time of 72.7 ns. The failure was not reproduced with the
old block, so which of the two changes cured it is not known.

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
