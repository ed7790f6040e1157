==========================
TyrSleepRam design failures
==========================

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
