=====================
TyrSleepRam datasheet
=====================

1 Description
=============

TyrSleepRam is a 16-word by 16-bit single-port SRAM macro on IHP SG13G2 that
keeps its data through sleep on a lowered array rail. It is built from sg13_lv
MOS only. A word is one row of 16 six-transistor cells, so every column has its
own precharge, write driver, sense amplifier and output latch.

The array sits on its own rail VDDA. In sleep the array header HDRA turns off,
and a stack of two diode-connected NMOS between VDD and VDDA (the clamp) holds
VDDA where the clamp current equals the array leakage. The clamp is built from
the same lv NMOS as the cell pull-downs, so the retention rail follows the array
leakage over process and temperature. The periphery sits on VDDP, whose header
HDRP turns off in sleep, and a small NMOS driven by the header gate then holds
VDDP at VSS, so no periphery node floats. The output isolation gates sit on
the always-on supply VDDC.

2 Pins
======

The macro's pins are listed in the following table. Inputs are sampled on the
rising edge of CLK.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V core supply of array, periphery and headers; ground
   * - VDDC
     - supply
     - always-on supply of the output isolation, tied to VDD on chip
   * - CLK
     - input
     - access clock, up to 50 MHz
   * - CS
     - input
     - chip select, taken as CS & READY
   * - WE
     - input
     - 1 writes D to word A, 0 reads word A to Q
   * - A[3:0]
     - input
     - word address
   * - D[15:0]
     - input
     - write data
   * - Q[15:0]
     - output
     - read data, held until the next read, 0 while ISO is 1 and after wake
       until the first read
   * - SLP_A, SLP_P
     - input
     - array and periphery header off while 1
   * - ISO
     - input
     - isolates the outputs and holds every wordline low while 1
   * - READY
     - input
     - 1 when an access on the next rising edge is accepted

SLP_A, SLP_P, ISO and READY are driven by the testbench with the timing of the
sequencer's state table until the sequencer is added, and then become internal.

3 Operation
===========

3.1 Access cycle
----------------

On the rising CLK edge the input registers take A, D, WE and CS & READY, and
the precharge turns off. One wordline rises while CLK is high. In a write the
write driver pulls BL or BLB of every column to VSS. In a read a delay chain
started by the wordline enable fires the sense amplifiers, which isolate their
bitlines and latch, and the output latches update Q_CORE. The wordline falls
with the falling CLK edge and the bitlines are precharged while CLK is low.

3.2 Sleep and wake
------------------

ISO rises one edge before the headers turn off and falls two edges after they
turn on, so no wordline rises while VDDA or VDDP is low. In sleep the bitlines
float, the registers lose their state and the output latches are cleared.

3.3 Retention rail
------------------

In sleep VDDA settles where the current of the clamp and the off header
equals the leakage of the array. The clamp is two diode-connected NMOS of
W = 1.0 um and L = 1.0 um in series, with their body at VSS. The large gate
area keeps the clamp's threshold mismatch small, and the body at VSS raises
the threshold of both devices by the body effect, which lowers the rail and
the sleep current at ff. The cell uses pull-ups of 0.15/0.50 um, pull-downs
of 0.30/0.13 um and access devices of 0.15/0.13 um. The long pull-up cuts
PMOS leakage and keeps the pull-up weaker than the access device for writes.

The critical current is the smaller N-curve peak of one cell on the rail that
the clamp sets for a sleeping 16 x 16 array at the same corner. The following
table gives the rail and the nominal critical current at 1.08 V. Each figure
comes from the schematic, by
``signoff sim signoff/tyrsleepram.toml icrit --corner C --samples 0`` with
``--at vdd=1.08`` added for tt and ff.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - Rail V_ret (V)
     - Critical current (nA)
   * - tt
     - 27
     - 0.722
     - 1914
   * - ss
     - -40
     - 0.667
     - 831
   * - ff
     - 105
     - 0.612
     - 1487
   * - sf
     - -40
     - 0.652
     - 1695
   * - fs
     - 105
     - 0.652
     - 1015

The N-curves of these runs are shown in the following figure. It was made
by ``python3 doc/plot_ncurve.py doc/ncurve.png CORNER=FOLDER ...`` from the
``ncurve.txt`` that each run left in its folder.

.. image:: ncurve.png
   :alt: N-curves of the cell on the retention rail at the five corners

Ten fixed mismatch seeds of the same bench
(``signoff sim signoff/tyrsleepram.toml icrit --corner C --samples 10``) give
the smallest critical currents below. The rail moves with the mismatch of the
clamp and of every cell of the array.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rail over 10 seeds (V)
     - Critical current over 10 seeds (nA)
   * - ss
     - 0.661 to 0.671
     - 755 to 901
   * - fs
     - 0.640 to 0.652
     - 902 to 1050

At ss, -40 C and at fs, 105 C the rail stays high enough for a critical
current far above the 50 nA limit and the 100 nA target. At ff, 105 C and
1.32 V the rail is 0.804 V in this bench (``icrit --corner ff``). In the whole
macro the bitlines sit at VSS in sleep and draw more leakage through the
access devices, so the sleep bench gives 0.791 V there. The sleep current is
given in Section 4.

The critical time, the time for a pulse of twice the critical current to carry
the cell across its separatrix, is 0.531 ns at tt on the 0.816 V rail of
1.2 V (``signoff sim signoff/tyrsleepram.toml tcrit --corner tt``). It misses
the 1 ns stretch goal.

4 Characteristics
=================

The figures below were simulated on the schematic netlists with estimated
wire loads, by the benches of ``signoff/tyrsleepram.toml`` in one CI run of
``signoff run`` on a clean clone. No layout is drawn yet, so none comes from an
extracted netlist, and no figure comes from the model. Where a row runs at
several corners, the worst value is given with its corner.

4.1 Access
----------

The access figures are given in the following table, at 1.08 V unless noted.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
     - Corner
   * - Wrong bits, checkerboard and inverse (``rw.errors``)
     - 0
     - 0 at every corner
     - all
   * - Read access, clock edge to last correct Q (``rw.access_ns``)
     - at most 6 ns
     - 4.04 ns
     - ss, 105 C
   * - Highest unselected wordline (``rw.wl_unselected_pct``)
     - at most 10% of VDD
     - 1.57%
     - ff
   * - Smallest bitline split at SAE (``rw.split_mv``)
     - at least 90 mV
     - 981 mV
     - ss
   * - Sense amplifier offset, sigma of 30 samples (``sense.offset_mv``)
     - at most 10 mV
     - 5.56 mV
     - ss
   * - Average supply current at 50 MHz, tt, 1.2 V (``power.avg_current_ua``)
     - at most 150 uA
     - 102.0 uA
     - tt

4.2 Sleep and wake
------------------

The sleep and wake figures are given in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
     - Corner
   * - Wrong bits after sleep and wake (``retention.errors``)
     - 0
     - 0 at every corner
     - all
   * - Sleep current, ff, 1.32 V, 105 C (``sleep.current_ua``)
     - at most 1.5 uA
     - 0.576 uA
     - ff
   * - Array rail in sleep (``sleep.rail_v``)
     - none
     - 0.648 to 0.810 V
     - all
   * - Wake request to first correct read, ss, -40 C (``wake.wake_ns``)
     - at most 100 ns
     - 72.6 ns
     - ss
   * - Highest Q from READY to the first read (``wake.q_before_read_pct``)
     - at most 10% of VDD
     - 0.003%
     - all
   * - Smallest critical current, 100 samples (``icrit.icrit_na``)
     - at least 50 nA
     - 656 nA
     - ss

The critical current over the 100 fixed mismatch samples of the CI run is
given per corner in the following table, at 1.08 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Smallest (nA)
     - Mean (nA)
   * - tt
     - 1617
     - 1844
   * - ss
     - 656
     - 841
   * - ff
     - 1273
     - 1430
   * - sf
     - 1184
     - 1669
   * - fs
     - 849
     - 972

The retention bench reads VDDA at the wake request within 0.1 mV of
``sleep.rail_v`` at every corner (tt 0.8101 V, ss 0.6667 V, ff 0.7913 V,
sf 0.6523 V, fs 0.6476 V).

In the sleep bench the current that clamp and HDRA feed into VDDA agrees with
the array's own current within 0.7% at every corner, and both rails drift by
less than 0.01 mV/us.

5 Simulation time
=================

The following table gives the time of each bench in the CI run, summed over
its runs. Every run is one single-threaded ngspice process, so the times are
taken from the start and end times of each run's log files, and with one run
on each core they stand for CPU time. The whole CI run took 40 minutes of
wall time and 311 CPU minutes on 8 cores.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Total (min)
     - Longest run (min)
   * - rw
     - 7
     - 117.5
     - 17.9
   * - retention
     - 5
     - 78.9
     - 16.8
   * - icrit
     - 500
     - 48.8
     - 0.2
   * - sleep
     - 6
     - 36.5
     - 6.1
   * - wake
     - 6
     - 19.9
     - 3.5
   * - sense
     - 150
     - 7.7
     - 0.1
   * - power
     - 1
     - 3.6
     - 3.6
   * - tcrit
     - 1
     - 0.5
     - 0.5

One run each of rw, sleep and wake repeats the conditions of another,
because a row with its own ``at`` settings is run apart from the corner
itself.

6 Area
=======

The array is not drawn yet, so no area is reported.
