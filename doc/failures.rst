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

