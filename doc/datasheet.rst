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
VDDP at VSS, so no periphery node floats. The output isolation gates, the
wordline clamps and the header gate buffers sit on VDD, so their leakage
counts in the sleep current. The always-on supply VDDC is kept for the
sequencer and its clock buffer.

The array is drawn and is simulated from its extraction in every macro bench.
The periphery, headers and clamp are simulated from their schematics with
estimated wire loads.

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
     - 1.08 to 1.32 V core supply of array, periphery, headers and output
       isolation; ground
   * - VDDC
     - supply
     - always-on supply of the sequencer and its clock buffer, tied to VDD on
       chip; nothing draws from it until the sequencer is added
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
sit near VSS, the registers lose their state and the output latches are
cleared.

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
the clamp sets for a sleeping array at the same corner. The bench (icrit)
holds the whole array netlist, dummy rows included, with every column loaded
by its precharge, write driver and sense amplifier on a VDDP held at VSS, as
the sleeping macro loads it. Each peak found on a 33-point sweep is measured
again on a dense 13-point sweep around it before Newton iteration on the
spline's slope. The following table gives the nominal cell at each corner's
own supply, from the schematic, in the CI run described in Section 4.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rail V_ret (V)
     - VDD less V_ret (V)
     - Critical current (nA)
   * - tt, 1.20 V, 27 C
     - 0.804
     - 0.396
     - 2810
   * - ss, 1.08 V, -40 C
     - 0.663
     - 0.417
     - 800
   * - ff, 1.32 V, 105 C
     - 0.779
     - 0.541
     - 3044
   * - sf, 1.08 V, -40 C
     - 0.648
     - 0.432
     - 1611
   * - fs, 1.08 V, 105 C
     - 0.637
     - 0.443
     - 918

The N-curves of these runs are shown in the following figure. It was made by
``python3 doc/plot_ncurve.py doc/ncurve.png CORNER=FOLDER ...`` from the
``ncurve.txt`` and ``command.log`` that each nominal run left in its folder.

.. image:: ncurve.png
   :alt: N-curves of the nominal cell on the retention rail at the five corners

The bench's rail lies within 0.16 mV of the sleep bench's at every corner
when both run on the schematic array (``signoff sim
signoff/tyrsleepram.toml sleep --corner C --schematic`` with the decks built
by ``make netlists ARRAY=schematic``: tt 0.8040, ss 0.6631, ff 0.7790, sf
0.6483, fs 0.6370 V). The extracted array sits 4.0 mV higher at ss and
5.6 mV higher at sf, both at -40 C, and within 1 mV at the other corners,
which gives the cells more margin than the schematic row shows.

On a dense sweep the peaks differ from a 1,000-point sweep of the same
nominal cell by at most 0.002%, where the 33-point spline alone read the
high peak at ss 5.71% high (``python3 benches/icrit.py --reference 1000``
under the sign-off environment of the corner, on the array before its
dummy cells were tied off).

The critical time, the time for a pulse of twice the critical current to carry
the cell across its separatrix, is 0.560 ns at tt on the 0.804 V rail of
1.2 V (row ``critical_time_stretch``). It misses the 1 ns stretch goal.

4 Characteristics
=================

The figures below come from one CI run, ``.ci/run`` on a clean clone with an
empty HOME, which ran ``signoff run`` on both configurations. The macro
benches (rw, retention, sleep, wake, power) simulate the extracted array
inside the schematic periphery, and the benches icrit, tcrit, column and
sense simulate schematics only. No figure comes from the model. Where a row
runs at several corners, the worst value is given with its corner.

4.1 Access
----------

The access figures are given in the following table, at 1.08 V unless noted.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Result
     - Corner
     - Netlist
   * - ``checkerboard``, wrong bits of a checkerboard and its inverse
     - 0
     - 0 at every corner
     - all
     - extracted array
   * - ``read_access``, clock edge to last correct Q
     - at most 6 ns
     - 3.61 ns
     - ss, -40 C
     - extracted array
   * - ``read_access_hot``, the same at 105 C
     - at most 6 ns
     - 4.03 ns
     - ss, 105 C
     - extracted array
   * - ``unselected_wordline``, highest unselected wordline
     - at most 10% of VDD
     - 4.58%
     - ff
     - extracted array
   * - ``sense_split``, smallest bitline split at SAE
     - at least 90 mV
     - 999 mV
     - ss
     - extracted array
   * - ``sense_offset``, sigma of 30 samples
     - at most 10 mV
     - 5.56 mV
     - ss
     - schematic
   * - ``column_errors``, one column under mismatch, 4 samples
     - 0
     - 0 on every sample
     - all
     - schematic
   * - ``column_split``, split at SAE less that sample's offset
     - at least 30 mV
     - 1011.8 mV
     - fs
     - schematic
   * - ``active_current``, 50 MHz, 1.2 V
     - at most 150 uA
     - 92.0 uA
     - tt
     - extracted array
   * - ``active_reads``, wrong bits on the reads of that run
     - 0
     - 0
     - tt
     - extracted array

The unselected wordlines rise to 4.2 to 4.6% of VDD on the extracted array,
against 1.1 to 1.6% with the estimated wire loads, because each wordline now
couples to its neighbours. The column bench fires SAE after the low bitline
has fully discharged, so its split is close to the full swing on every sample.

4.2 Sleep and wake
------------------

The sleep and wake figures are given in the following table. The sleep
current includes the output isolation gates, which sit on VDD.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Result
     - Corner
     - Netlist
   * - ``function_tt``, ``function``, wrong bits after sleep and wake
     - 0
     - 0 at every corner
     - all
     - extracted array
   * - ``sleep_current``, 1.32 V, 105 C
     - at most 1.5 uA
     - 0.802 uA
     - ff
     - extracted array
   * - ``sleep_rail``, VDDA in sleep
     - none
     - 0.637 (fs) to 0.805 V (tt)
     - all
     - extracted array
   * - ``wake_time``, wake request to first correct read
     - at most 100 ns
     - 72.7 ns
     - ss
     - extracted array
   * - ``output_cleared``, highest Q from READY to the first read
     - at most 10% of VDD
     - 0.003%
     - ff
     - extracted array
   * - ``wake_rail_held``, VDDA at the request against the start
     - at most 10 mV
     - 0.014 mV
     - tt
     - extracted array
   * - ``wake_rail_ready``, VDDA where READY rises
     - at least 95% of VDD
     - 99.98%
     - ss
     - extracted array
   * - ``wake_rail_recovery``, VDDA 20 ns after HDRA turns on
     - at least 95% of VDD
     - 100.0%
     - ss
     - extracted array
   * - ``rail_drop_retention``, VDD less VDDA at the wake request
     - at least 0.3 V
     - 0.395 V
     - tt
     - extracted array
   * - ``rail_drop_wake``, the same in the wake bench
     - at least 0.3 V
     - 0.395 V
     - tt
     - extracted array
   * - ``retention_drop``, VDD less the rail of the nominal cell
     - at least 0.3 V
     - 0.396 V
     - tt
     - schematic
   * - ``critical_current``, worst of 100 samples, 1.08 V
     - at least 50 nA
     - 628 nA
     - ss
     - schematic

Every sleeping bench starts with SLP_A, SLP_P and ISO at VDD. Without the
sequencer the wake count is the bench's own, two edges, so a header at a
tenth of its width still restores VDDA before READY rises. The row
``wake_rail_recovery`` holds HDRA to its own sizing rule, and the planted
narrow header fails it at 88.8%.

The critical current over the 100 fixed mismatch samples is given per corner
in the following table, at 1.08 V. The rail moves with the mismatch of the
clamp and of every cell of the array.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rail over the samples (V)
     - Smallest (nA)
     - Mean (nA)
     - Largest (nA)
   * - tt
     - 0.693 to 0.717
     - 1474
     - 1687
     - 2053
   * - ss
     - 0.655 to 0.673
     - 628
     - 804
     - 1077
   * - ff
     - 0.570 to 0.594
     - 1101
     - 1251
     - 1522
   * - sf
     - 0.639 to 0.659
     - 1096
     - 1606
     - 2001
   * - fs
     - 0.619 to 0.644
     - 754
     - 876
     - 1101

4.3 Planted faults
------------------

Three planted faults, each a deliberate test patch in ``tests/faults/``, are
run by ``signoff run`` in copies of the project. They are listed in the
following table with the figure that caught each and its run time.

.. list-table::
   :header-rows: 1

   * - Fault
     - Caught by
     - Figure under the fault
     - Run time
   * - One clamp diode shorted (``clamp_diode_shorted.patch``)
     - ``retention_drop``
     - 0.215 V at tt, all five corners under 0.3 V
     - 17 s
   * - HDRA at a tenth of its width (``header_array_narrow.patch``)
     - ``wake_rail_recovery``
     - 88.8% at ss
     - 238 s
   * - One bitline contact left out of the cell
       (``array_bitline_contact.patch``)
     - LVS of ``signoff/array.toml``
     - BLB0 to BLB15 each lack 16 access devices
     - 5 s

5 Corners and crossings
=======================

The rows of ``signoff/tyrsleepram.toml`` run at five corners, given in the
following table. The wiring corners (res, cap and hbt) follow the process on
ss and ff and are typical on sf and fs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Wiring
   * - tt
     - tt
     - 1.20
     - 27
     - typical
   * - ss
     - ss
     - 1.08
     - -40
     - wcs
   * - ff
     - ff
     - 1.32
     - 105
     - bcs
   * - sf
     - sf
     - 1.08
     - -40
     - typical
   * - fs
     - fs
     - 1.08
     - 105
     - typical

Each block's shortest bench was also run once, outside CI, at the crossings
of the specification's ranges that these corners leave out. The crossings are
named in ``crossings/crossings.toml``, and ``make crossings`` runs them. The
results are given in the following table: the critical current and rail drop
of one nominal cell (icrit), the column bench with 4 fixed-seed samples
(errors and least margin of the split at SAE over that sample's own offset),
the sigma of the sense amplifier offset over 30 samples, and the wake time.
The column and sense figures were made by ``make crossings
CROSSING_BENCHES="column sense"`` and the icrit and wake figures by
``make crossings CROSSING_BENCHES="icrit wake"``, with the array extracted in
the wake runs. Every row is met at every crossing, so no case was added to
CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, VDD, temperature, wiring
     - Critical current (nA)
     - Rail drop (V)
     - Column errors
     - Column margin (mV)
     - Offset sigma (mV)
     - Wake (ns)
   * - ss_cold
     - ss, 1.08 V, -40 C, wcs
     - 800
     - 0.417
     - 0
     - 1025.6
     - 5.56
     - 72.7
   * - ff_hot_low
     - ff, 1.08 V, 105 C, bcs
     - 1308
     - 0.491
     - 0
     - 1020.1
     - 5.22
     - 71.8
   * - ff_cold_high
     - ff, 1.32 V, -40 C, bcs
     - 5763
     - 0.442
     - 0
     - 1253.0
     - 5.47
     - 70.7
   * - sf_hot
     - sf, 1.08 V, 105 C, typical
     - 1324
     - 0.444
     - 0
     - 1038.9
     - 5.25
     - 72.3
   * - fs_cold
     - fs, 1.08 V, -40 C, typical
     - 1611
     - 0.367
     - 0
     - 1017.6
     - 5.55
     - 72.0
   * - ss_passives_fast
     - ss, 1.08 V, -40 C, bcs
     - 800
     - 0.417
     - 0
     - 1023.4
     - 5.54
     - 72.7
   * - ff_passives_slow
     - ff, 1.32 V, 105 C, wcs
     - 3044
     - 0.541
     - 0
     - 1241.5
     - 5.27
     - 71.1

The critical current here is that of the nominal cell at the crossing's own
supply. The smallest rail drop, 0.367 V at fs and -40 C, is the closest any
crossing comes to a row's limit (0.3 V).

6 Layout and area
=================

The array is drawn by ``layout/bitcell.tcl`` and ``layout/array.tcl``, which
Magic runs with the kit's technology (``make layout``). The cell is
4.40 um by 1.28 um (5.63 um2). Its two halves are mirror images in devices and
wells, and the cross-coupling crosses on Metal1 for Q and on Metal2 for QB.
Cells are tiled 16 by 16, mirrored so that neighbours share contacts, wells
and rails, with bitlines on Metal2, wordlines on Metal3 and a substrate and
well tie in every cell.

A ring of 68 dummy cells gives every edge cell the neighbours of an inner
one. The dummies are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Dummies
     - Cells
     - Connections
   * - Rows, top and bottom
     - 32
     - ``bitcell_dummy``: Q tied to VSS, WL, BL and BLB on VSS, on VDDA
       because they share the n-well of the edge rows
   * - Columns, left and right
     - 32
     - ``bitcell`` on its own n-well, bitlines and supply on VSS, access
       gates on the row's wordline
   * - Corners
     - 4
     - ``bitcell`` with every port on VSS

With Q tied to VSS, a dummy-row cell has one operating point at any rail and
leaks like a stored cell. An earlier drawing without that tie let the
sleeping operating point leave the dummy rows in a state that loaded the rail
(design failure 10). The 32 dummy-row cells add about 12% to the array
leakage in sleep.

The layout is shown in the following figure, made by
``python3 doc/plot_layout.py`` from the GDS that ``make layout`` writes.

.. image:: array_layout.png
   :alt: layout of the 16 by 16 array with its dummy ring

The array passes the kit's DRC deck with no error and matches
``spice/array.sp`` in LVS, both in ``signoff run signoff/array.toml``.
Two of the kit's rules are also measured by the project's own script
``layout/rules.py`` (``make rules``), each as a margin in um.

.. list-table::
   :header-rows: 1

   * - Rule
     - Limit
     - Margin (um)
   * - LU.b, N+ area outside a well to the nearest substrate tie
     - at most 20 um
     - 18.739
   * - Space beside wide lines (Metal1 over 0.3 um, Metal2 to Metal5 over
       0.39 um, TopMetal2 over 5 um)
     - 0.22, 0.24, 0.6 and 5 um by width and run
     - 0.480

The worst N+ point lies 1.26 um from a tie, because every cell carries one.
The tightest wide-line space is on Metal1 at the array's edge.

The area of the drawn array and a comparison with the kit's own SRAM macro
are given in the following table. The periphery is not drawn, so no macro
area is given.

.. list-table::
   :header-rows: 1

   * - Item
     - Area
     - Per bit
     - Source
   * - Bitcell, 4.40 um by 1.28 um
     - 5.63 um2
     - 5.63 um2
     - drawn
   * - Array with its dummy ring and edge rails (``array.area_um2``)
     - 2120.4 um2
     - 8.28 um2
     - drawn, ``signoff run signoff/array.toml``
   * - Kit macro RM_IHPSG13_1P_256x16_c2_bm_bist, 236.8 um by 118.78 um
     - 28127 um2
     - 6.87 um2
     - kit LEF, periphery included
   * - Bitcell block of the same kit macro, 5.92 um by 18.92 um for 32 bits
     - 112.0 um2
     - 3.50 um2
     - kit GDS

The project's cell is 1.6 times the kit's own cell. It carries a substrate
and well tie in every cell, which sets its width, and it was not compacted.
Its extracted bitline, one column with its 16 access devices, is 7.50 fF at
ss (row ``bitline_load`` of ``signoff/array.toml``, at most 25 fF), a third of
what the read-access budget allows.

7 Simulation time
=================

The following table gives the time of each bench of
``signoff/tyrsleepram.toml`` in the CI run, summed over its runs. Every run
is one single-threaded ngspice process, so the times are taken from the
start and end times of each run's files and stand for CPU time. The whole CI
run took 46 minutes 26 seconds of wall time and 329 CPU-minutes on 8 cores.
The two configurations run side by side, and ``signoff/array.toml`` (DRC,
LVS, extraction, its bitline row and its fault) took 0.9 minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Total (min)
     - Longest run (min)
   * - rw
     - 6
     - 132.7
     - 23.4
   * - icrit
     - 505
     - 83.6
     - 0.3
   * - retention
     - 5
     - 70.2
     - 14.7
   * - wake
     - 5
     - 21.7
     - 4.8
   * - column
     - 20
     - 9.8
     - 0.6
   * - sense
     - 150
     - 6.7
     - 0.1
   * - power
     - 1
     - 4.6
     - 4.6
   * - sleep
     - 5
     - 3.0
     - 0.7
   * - tcrit
     - 1
     - 0.5
     - 0.5
   * - planted faults
     - 2
     - 4.3
     - 4.0
   * - Total
     -
     - 337.1
     -

The run misses the 45-minute aim by a minute and a half. A later run of the
same code on the final commit, after only the documents had changed, took
44 minutes 51 seconds with equal figures, so the wall time sits at the aim
and moves with the order in which the long runs start. The extracted array
made the longest rw run about 30% longer than on the estimated wire loads
(23.4 against 17.9 minutes), and the 100 ps step limit that the macro decks
need (design failure 11) sets most of their cost. Six rw runs of up to 23
minutes and five retention runs of 15 minutes leave three cores waiting for a
second long run. The critical-current bench costs about 10 s a run with the
bitline periphery and the dense sweeps, against 6 s before. The sleep runs,
at a 10 ns step with CLK held, take 0.6 minutes each against 6 before.

8 Unmet and open items
======================

The following items are not met or not built yet. Each stands in
``signoff/pending`` with its reason.

.. list-table::
   :header-rows: 1

   * - Item
     - State
   * - Sleep and wake sequencer, its bench, reset test, flow and planted fault
     - not built; the benches drive SLP_A, SLP_P, ISO and READY with the
       timing of the state table
   * - Real-number model and its agreement with the transistors on wake time
     - not built; the clamp fault's second entry waits for the model's
       rail-drop row
   * - Sleep run with CLK running at ff
     - waits for the sequencer and its clock buffer on VDDC
   * - Stretch row on the sleep current, at most 0.5 uA at ff
     - missed, 0.802 uA at ff, 1.32 V, 105 C
   * - Stretch row on the critical time, above 1 ns at tt
     - missed, 0.560 ns at tt
   * - CI time
     - 46 minutes 26 seconds on 8 cores against the 45-minute aim (Section 7)

The model, the sequencer and the periphery layout are not drawn or built, so
no figure here comes from the model, and only the array comes from a layout.
