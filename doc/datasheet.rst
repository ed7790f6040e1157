=====================
TyrSleepRam datasheet
=====================

1 Design
========

TyrSleepRam is a 16-word by 16-bit single-port SRAM macro on IHP SG13G2 that
keeps its data through sleep on a lowered array rail. It is built from sg13_lv
MOS only. A word is one row of 16 six-transistor cells, so every column has its
own precharge, write driver, sense amplifier and output latch, and there is no
column multiplexer.

The array sits on its own rail VDDA. In sleep the array header HDRA turns off,
and a stack of two diode-connected NMOS between VDD and VDDA (the clamp) holds
VDDA where the clamp current equals the array leakage. The clamp is built from
the same lv NMOS as the cell pull-downs, so the retention rail follows the
array leakage over process and temperature. The cell and the clamp are sized
together from the critical current of the cell's N-curve under mismatch, on
the rail that the clamp sets. The periphery sits on VDDP, whose header HDRP
turns off in sleep, and a small NMOS driven by the header gate then holds VDDP
at VSS, so no periphery node floats. A sequencer on the always-on supply VDDC
turns the headers off and on, isolates the outputs, holds the wordlines low
and counts the wake delay. The output isolation gates, the wordline clamps and
the header gate buffers sit on VDD, so their leakage counts in the sleep
current.

The blocks and their supplies are shown in the following diagram.

::

   VDD ──┬────────────────┬────────────────────────────────┬────────── always on
         │ HDRA ‖ clamp   │ HDRP                           │ VDDC
         │   (VDDA)       │   (VDDP)                       │
   A[3:0] ─► registers, predecode, 16 NAND2, WL drivers ──WL[15:0]── WL clamps (ISO)
   CLK, CS, WE ─► control: PRE_N, WLEN, WDE, SAE                       │
   D[15:0] ─► 16 columns: precharge, write driver ──BL/BLB── 16 x 16 6T array (VDDA)
              sense amplifier, output latch ─► Q_CORE ─► isolation (VDD) ─► Q[15:0]
   SLEEP, RST_N ─► sequencer (VDDC) ─► SLP_A, SLP_P, ISO, READY

The devices that set the retention rail and the sleep current are listed in
the following table, with W/L in um.

.. list-table::
   :header-rows: 1

   * - Device
     - W/L (um)
     - Reason
   * - Cell pull-up
     - 0.15/0.50
     - long L cuts PMOS leakage and keeps the pull-up weaker than the access
       device for writes
   * - Cell pull-down
     - 0.30/0.13
     - minimum L, where lv NMOS leak least per um
   * - Cell access device
     - 0.15/0.13
     - half the pull-down width, for read stability at fs
   * - Clamp, two diodes in series
     - 1.0/1.0 each
     - large gate area for small threshold mismatch, body at VSS to lower the
       rail at ff
   * - HDRA
     - 2.0/0.2, 2 fingers
     - VDDA restored within 20 ns at ss
   * - HDRP
     - 300/0.5, 30 fingers
     - VDDP droop at most 5% in a write at ss, long L for leakage
   * - VDDP discharge NMOS
     - 0.3/0.13
     - holds the collapsed VDDP at VSS

The array is drawn and is simulated from its extraction in every macro bench.
The periphery, headers and clamp are simulated from their schematics with
estimated wire loads, and from CI-S the sequencer from its gate netlist.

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
     - 1.08 to 1.32 V core supply of the array, periphery, headers and output
       isolation, and ground
   * - VDDC
     - supply
     - always-on supply of the sequencer and its clock buffer, tied to VDD on
       chip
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
   * - SLEEP
     - input
     - synchronous sleep request, held at 1 for as long as the macro is to
       sleep
   * - RST_N
     - input
     - asynchronous reset of the sequencer, active low, after which the
       macro wakes
   * - Q[15:0]
     - output
     - read data, held until the next read, 0 while ISO is 1 and after wake
       until the first read
   * - READY
     - output
     - 1 when an access on the next rising edge is accepted

The sequencer's outputs are internal nets of the macro. They are listed in the
following table because the testbenches probe them.

.. list-table::
   :header-rows: 1

   * - Net
     - Function
   * - SLP_A
     - turns HDRA off while 1
   * - SLP_P
     - turns HDRP off while 1
   * - ISO
     - clears the output latches, forces Q to 0, holds every wordline low and
       blocks WLEN, WDE and SAE while 1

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
The outputs are Q = Q_CORE & !ISO, taken through a NAND2 and an inverter on
VDD, so a floating Q_CORE meets an off NMOS in series and draws no current.

3.2 Sleep and wake
------------------

The sequencer has five states, listed in the following table. Every
transition happens on a rising CLK edge, and every output is registered, so
no decode glitch reaches a header or the isolation.

.. list-table::
   :header-rows: 1

   * - State
     - SLP_A
     - SLP_P
     - ISO
     - READY
     - Next state
   * - ACTIVE
     - 0
     - 0
     - 0
     - 1
     - DRAIN when SLEEP is 1
   * - DRAIN
     - 0
     - 0
     - 0
     - 0
     - ISOLATE when SLEEP is 1, else ACTIVE
   * - ISOLATE
     - 0
     - 0
     - 1
     - 0
     - SLEEP when SLEEP is 1, else WAKE
   * - SLEEP
     - 1
     - 1
     - 1
     - 0
     - WAKE when SLEEP is 0
   * - WAKE
     - 0
     - 0
     - 1
     - 0
     - ACTIVE after N_WAKE = 2 edges

Reset enters WAKE, so the macro powers up as it wakes. An access taken on the
edge that samples SLEEP completes in DRAIN, because ISO rises only on the next
edge. ISO rises one edge before the headers turn off and falls N_WAKE edges
after they turn on, so no wordline can rise while VDDA or VDDP is low. A SLEEP
request withdrawn in DRAIN or ISOLATE turns back without turning a header off,
and a header is never off while ISO is 0. N_WAKE is sized from the slowest
recovery of VDDA and VDDP over the corners. In CI-S the slowest is VDDP at
ss, with a time constant of 3.2 ns in the model bench's block simulation
(VDDA is slowest at fs, with 2.7 ns), so it is within 5% of VDD about 10 ns
after HDRP turns on. N_WAKE = 2 leaves the second cycle for a full precharge
of the bitlines, and VDDA stands at 100.1% of VDD where READY rises at ss
(row ``wake_rail_ready``, CI-S).

3.3 Rails in sleep
------------------

In sleep VDDA settles where the current of the clamp and the off HDRA equals
the leakage of the array. The rails decay through leakage alone, which takes
tens of microseconds at 27 C and milliseconds at -40 C, so every bench that
sleeps starts from the DC solution of its own deck with both headers off and
the cells set to their data. VDDP is held at VSS, the bitlines sit near VSS,
the registers lose their state and the output latches are cleared.

4 Electrical characteristics
============================

4.1 Runs and netlists
---------------------

Every figure in this section and the following ones names the run that made
it. The runs are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Run
     - What was run
     - Code
     - Sequencer pins
   * - CI-A
     - ``.ci/run`` on a clean clone with an empty HOME, 8 cores, 46 minutes
       26 seconds of wall time
     - commit 3753f92, the code of db2c783
     - driven by the testbench with the timing of the state table
   * - CI-B
     - the same, 44 minutes 51 seconds with equal figures, of which only the
       wall time is used
     - the code of CI-A, with only documents changed
     - driven by the testbench
   * - CI-S
     - the first CI run with the sequencer's gate netlist inside the macro
     - commit 8cd9060, 60 minutes 23 seconds of wall time, 421 CPU-minutes
     - driven by the sequencer from SLEEP and RST_N
   * - CI-S2
     - the same, 58 minutes 25 seconds and 405 CPU-minutes with a
       ``spec/values.csv`` identical to CI-S, of which only the wall time is
       used
     - commit cd03b3f, CI-S with documents, a test and the crossings'
       cell list changed
     - driven by the sequencer

The netlist behind each bench is given in the following table.

.. list-table::
   :header-rows: 1

   * - Benches
     - Netlist
   * - rw, retention, sleep, wake, power
     - extracted array (capacitance only) inside the schematic periphery,
       headers and clamp, and from CI-S the sequencer's gates, mapped by Yosys
       to kit standard cells on VDDC
   * - icrit, tcrit
     - schematic array with every column's precharge, write driver and sense
       amplifier on a VDDP held at VSS
   * - column, sense
     - schematic
   * - model
     - real-number model fed by block simulations at its own corner

Sign-off's own table marks every row of ``signoff/tyrsleepram.toml`` as
measured on the schematic, because each bench holds blocks that have no
layout. Its notes list every block but the array as simulated without
extraction in the macro benches.

4.2 Access and active current
-----------------------------

The access figures are given in the following table, at 1.08 V unless noted.
Where a row runs at several corners, the worst value is given with its
corner. The rows of the column and sense benches do not contain the sequencer
and stay as CI-A made them.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - CI-A
     - Corner
     - Netlist
     - CI-S
   * - ``checkerboard``, wrong bits of a checkerboard and its inverse
     - 0
     - 0 at every corner
     - all
     - extracted array
     - 0 at every corner
   * - ``read_access``, clock edge to last correct Q
     - at most 6 ns
     - 3.61 ns
     - ss, -40 C
     - extracted array
     - 3.630 ns
   * - ``read_access_hot``, the same at 105 C
     - at most 6 ns
     - 4.03 ns
     - ss, 105 C
     - extracted array
     - 4.056 ns
   * - ``unselected_wordline``, highest unselected wordline
     - at most 10% of VDD
     - 4.58%
     - ff
     - extracted array
     - 4.648% (ff)
   * - ``sense_split``, smallest bitline split at SAE
     - at least 90 mV
     - 999 mV
     - ss
     - extracted array
     - 1000.0 mV (ss)
   * - ``active_current``, 50 MHz, 1.2 V
     - at most 150 uA
     - 92.0 uA
     - tt
     - extracted array
     - 99.74 uA
   * - ``active_reads``, wrong bits on the reads of that run
     - 0
     - 0
     - tt
     - extracted array
     - 0
   * - ``sense_offset``, sigma of 30 samples
     - at most 10 mV
     - 5.56 mV
     - ss
     - schematic
     - no sequencer
   * - ``column_errors``, one column under mismatch, 4 samples
     - 0
     - 0 on every sample
     - all
     - schematic
     - no sequencer
   * - ``column_split``, split at SAE less that sample's offset
     - at least 30 mV
     - 1011.8 mV
     - fs
     - schematic
     - no sequencer

The unselected wordlines rise to 4.2 to 4.6% of VDD on the extracted array,
against 1.1 to 1.6% with the estimated wire loads, because each wordline
couples to its neighbours. The column bench fires SAE after the low bitline
has fully discharged, so its split is close to the full swing on every sample.
The active current includes the VDDC current.

4.3 Sleep and wake
------------------

The sleep and wake figures are given in the following table. The sleep
current is the VDD current and includes the output isolation gates. The
sequencer on VDDC is excluded, as the specification requires.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - CI-A
     - Corner
     - CI-S
   * - ``function_tt``, ``function``, wrong bits after sleep and wake
     - 0
     - 0 at every corner
     - all
     - 0 at every corner
   * - ``sleep_current``, 1.32 V, 105 C
     - at most 1.5 uA
     - 0.802 uA
     - ff
     - 0.8023 uA
   * - ``sleep_current_clocked``, the same with CLK running
     - at most 1.5 uA
     - not run
     - ff
     - 0.8026 uA, VDDC 9.81 uA
   * - VDDC current in sleep, CLK held (``sleep`` bench,
       ``vddc_current_ua``)
     - none
     - nothing on VDDC
     - ff
     - 0.537 uA
   * - ``wake_time``, wake request to first correct read
     - at most 100 ns
     - 72.7 ns
     - ss
     - 72.73 ns
   * - ``output_cleared``, highest Q from READY to the first read
     - at most 10% of VDD
     - 0.003%
     - ff
     - 0.0046% (ff)
   * - ``wake_rail_held``, VDDA at the request against the start
     - at most 10 mV
     - 0.014 mV
     - tt
     - 0.0137 mV (tt)
   * - ``wake_rail_ready``, VDDA where READY rises
     - at least 95% of VDD
     - 99.98%
     - ss
     - 100.1%
   * - ``wake_rail_recovery``, VDDA 20 ns after HDRA turns on
     - at least 95% of VDD
     - 100.0%
     - ss
     - 100.1%
   * - ``rail_drop_retention``, VDD less VDDA at the wake request
     - at least 0.3 V
     - 0.395 V
     - tt
     - 0.3951 V (tt)
   * - ``rail_drop_wake``, the same in the wake bench
     - at least 0.3 V
     - 0.395 V
     - tt
     - 0.3951 V (tt)

Every figure in this table comes from the extracted array. The wake request
is the falling edge of SLEEP, 1 ns after a falling CLK edge. In CI-A the
testbench counted the same two wake edges as the sequencer, so a header at a
tenth of its width still restored VDDA before READY rose. The row
``wake_rail_recovery`` holds HDRA to its own sizing rule, and the planted
narrow header fails it at 88.8%.

The wake sequence at ss is shown in the following figure, which
``python3 doc/plot_datasheet.py RUN --only wake`` draws from the waveforms
that the wake run writes to ``wake_waves.txt`` in its folder.

.. image:: wake_sequence.png
   :alt: SLEEP, VDDA, VDDP, READY and Q0 through a wake at ss

4.4 Retention rail at every corner
----------------------------------

The retention rail V_ret at each corner's own supply and temperature is given
in the following table, from CI-A. The sleep bench holds the extracted array,
and the icrit bench holds the schematic array with its nominal devices.

.. list-table::
   :header-rows: 1

   * - Corner
     - V_ret, sleep bench (V)
     - V_ret, icrit bench (V)
     - VDD less V_ret, ``retention_drop`` (V)
     - Critical current, nominal cell (nA)
   * - tt, 1.20 V, 27 C
     - 0.805
     - 0.804
     - 0.396
     - 2810
   * - ss, 1.08 V, -40 C
     - 0.667
     - 0.663
     - 0.417
     - 800
   * - ff, 1.32 V, 105 C
     - 0.779
     - 0.779
     - 0.541
     - 3044
   * - sf, 1.08 V, -40 C
     - 0.654
     - 0.648
     - 0.432
     - 1611
   * - fs, 1.08 V, 105 C
     - 0.637
     - 0.637
     - 0.443
     - 918

With the sequencer's gates in the macro, CI-S gives the same sleep rail at every corner (tt 0.8049, ss 0.6671, ff 0.7791, sf 0.6539, fs 0.6370 V), since the gates sit on VDDC and the sleep deck starts them in SLEEP.

The sleep bench's rail (row ``sleep_rail``) is shown over the corners in the
following figure, made by ``python3 doc/plot_datasheet.py RUN --only vret``
from the ``spec/values.csv`` of CI-A.

.. image:: vret_corners.png
   :alt: retention rail in sleep at the five corners

On the schematic array both benches agree within 0.16 mV at every corner
(``signoff sim signoff/tyrsleepram.toml sleep --corner C --schematic`` with
the decks built by ``make netlists ARRAY=schematic``: tt 0.8040, ss 0.6631, ff
0.7790, sf 0.6483, fs 0.6370 V). The extracted array sits 4.0 mV higher at ss
and 5.6 mV higher at sf, both at -40 C, and within 1 mV at the other corners,
which gives the cells more margin than the icrit bench shows.

4.5 Critical current and critical time
--------------------------------------

The critical current is the smaller N-curve peak of one cell on the rail that
the clamp sets for a sleeping array at the same corner. The icrit bench holds
the whole array netlist, dummy rows included, with every column loaded as the
sleeping macro loads it. Each peak found on a 33-point sweep is measured again
on a dense 13-point sweep around it before Newton iteration on the spline's
slope. On the nominal cell the dense peaks differ from a 1,000-point sweep by
at most 0.002%, where the 33-point spline alone read the high peak at ss 5.71%
high (``python3 benches/icrit.py --reference 1000`` under the sign-off
environment of the corner, on the array before its dummy cells were tied off).

The critical current over the 100 fixed-seed mismatch samples of each corner
is given in the following table, at 1.08 V, from CI-A on the schematic. The
rail moves with the mismatch of the clamp and of every cell of the array. The
limit is at least 50 nA on every sample.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rail over the samples (V)
     - Smallest (nA)
     - Mean (nA)
     - Sigma (nA)
     - Largest (nA)
   * - tt
     - 0.693 to 0.717
     - 1474
     - 1687
     - 97
     - 2053
   * - ss
     - 0.655 to 0.673
     - 628
     - 804
     - 72
     - 1077
   * - ff
     - 0.570 to 0.594
     - 1101
     - 1251
     - 71
     - 1522
   * - sf
     - 0.639 to 0.659
     - 1096
     - 1606
     - 113
     - 2001
   * - fs
     - 0.619 to 0.644
     - 754
     - 876
     - 60
     - 1101

The smallest sample, 628 nA at ss (sample 68), is 12.6 times the limit and
lies 2.4 sigmas below its corner's mean. The samples are shown in the
following figure, made by ``python3 doc/plot_datasheet.py RUN --only icrit``
from the ``spec/values.csv`` of CI-A.

.. image:: icrit_distribution.png
   :alt: critical current of 100 mismatch samples at each corner with the 50 nA limit

The N-curves of the nominal cell at each corner's own supply are shown in the
following figure. It was made by ``python3 doc/plot_ncurve.py doc/ncurve.png
CORNER=FOLDER ...`` from the ``ncurve.txt`` and ``command.log`` that each
nominal icrit run of CI-A left in its folder.

.. image:: ncurve.png
   :alt: N-curves of the nominal cell on the retention rail at the five corners

The critical time is the time for a pulse of twice the critical current to
carry the cell across its separatrix. It is 0.560 ns at tt, on the 0.804 V
rail of 1.2 V (row ``critical_time_stretch``, CI-A, schematic), and misses the
1 ns stretch goal. The tcrit bench runs the nominal cell alone, so the
critical time has no mismatch distribution.

4.6 Planted faults
------------------

Each planted fault is a deliberate test patch in ``tests/faults/``, which
``signoff run`` applies to a copy of the project. The faults are listed in the
following table with the row that caught each, the figure under the fault and
the run time.

.. list-table::
   :header-rows: 1

   * - Fault
     - Caught by
     - Figure under the fault
     - Run time
   * - One clamp diode shorted (``clamp_diode_shorted.patch``)
     - ``retention_drop``
     - 0.215 V at tt, all five corners under 0.3 V (CI-A)
     - 17 s
   * - The same patch on the model bench (``clamp_diode_shorted_model``)
     - ``model_rail_drop``
     - 0.215 V at tt, model V_ret 0.985 V against 0.804 V (CI-S)
     - 402 s
   * - HDRA at a tenth of its width (``header_array_narrow.patch``)
     - ``wake_rail_recovery``
     - 88.8% at ss (CI-A)
     - 238 s
   * - One bitline contact left out of the cell
       (``array_bitline_contact.patch``)
     - LVS of ``signoff/array.toml``
     - BLB0 to BLB15 each lack 16 access devices (CI-A)
     - 5 s
   * - ISO released one edge before the wake count ends
       (``seq_iso_early.patch``)
     - ``sequencer_bench``
     - 17 failed checks (CI-S)
     - 1 s

5 Real-number model
===================

The model ``rtl/tyrsleepram_model.sv`` is the macro's view for chip
simulation. It contains the sequencer's own RTL and carries VDDA and VDDP as
reals. In sleep VDDA relaxes towards V_ret, and on wake each rail recovers
with its own time constant. Every word is lost once VDDA falls below the hold
voltage, and a read on a rail short of 95% of VDD returns unknown bits.

The model bench (``benches/model.py``) feeds the model from three block
simulations at its own corner: the sleeping array on its clamp (V_ret), the
core with its headers turned on from sleep equilibrium (the recovery time
constants and the sleep current) and one macro transient (wake, access time
and active current). The model then runs in Icarus on the wake timing of the
macro run. The parameters that CI-S gives the model are listed in the
following table. The core sleep current is that of the array, clamp, headers
and periphery before the headers switch on, without the output isolation and
the sequencer.

.. list-table::
   :header-rows: 1

   * - Corner
     - V_ret (V)
     - VDDA time constant (ns)
     - VDDP time constant (ns)
     - Access (ns)
     - Core sleep current (nA)
     - Active current (uA)
   * - tt
     - 0.8040
     - 1.905
     - 2.299
     - 2.499
     - 3.666
     - 98.13
   * - ss
     - 0.6631
     - 2.442
     - 3.235
     - 3.635
     - 0.0663
     - 83.55
   * - ff
     - 0.7789
     - 1.691
     - 1.950
     - 2.060
     - 633.3
     - 121.8
   * - sf
     - 0.6483
     - 2.010
     - 2.843
     - 2.875
     - 0.385
     - 86.22
   * - fs
     - 0.6370
     - 2.718
     - 2.878
     - 3.360
     - 170.1
     - 89.41

The model is compared with the transistors on wake time. The comparison is
given in the following table. The limit of ``model_wake_agreement`` is 20% at
every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model wake (ns)
     - Transistor wake (ns)
     - ``model_wake_agreement`` (%)
   * - tt
     - 71.50
     - 71.57
     - 0.0930
   * - ss
     - 72.64
     - 72.73
     - 0.1270
   * - ff
     - 71.06
     - 71.10
     - 0.0600
   * - sf
     - 71.88
     - 71.94
     - 0.0840
   * - fs
     - 72.36
     - 72.42
     - 0.0880

The model's own rail is held to a drop of at least 0.3 V below VDD at tt by
the row ``model_rail_drop``, which the shorted-clamp fault must fail.

In CI-S the row reads 0.396 V at tt, from a model V_ret of 0.804 V. Under the shorted clamp diode the model's V_ret moves to 0.985 V and the row reads 0.215 V, so the fault is caught (Section 4.6).

6 Sequencer
===========

The sequencer ``rtl/tyrsleep_seq.sv`` goes through the kit's stock OpenROAD
flow on sg13g2_stdcell by one script (``flow/seq_flow.py``). The die is
120 um by 120 um with a core of 70 um by 70 um at a placement density of 0.5,
because the stock power grid needs a core over 54 um wide, far more than the
logic takes. Timing is taken at the slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) Liberty corners with a 5% derate. The same RTL is mapped by Yosys to
kit standard cells, which every macro deck simulates on VDDC. The results of
CI-S are given in the following table.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - CI-S
   * - ``sequencer_bench``, failed checks of the self-checking bench around
       the model
     - 0
     - 0 checks
   * - ``sequencer_reset``, outputs unknown after reset in Icarus
     - 0
     - 0 outputs
   * - ``sequencer_route``, violations after detailed routing
     - 0
     - 0 violations
   * - ``sequencer_slack_slow``, worst setup or hold slack, slow corner
     - at least 0 ns
     - 0.7298 ns
   * - ``sequencer_slack_fast``, worst setup or hold slack, fast corner
     - at least 0 ns
     - 0.2289 ns

7 Layout and area
=================

7.1 Array
---------

The array is drawn by ``layout/bitcell.tcl`` and ``layout/array.tcl``, which
Magic runs with the kit's technology (``make layout``). The cell is 4.40 um by
1.28 um (5.63 um2). Its two halves are mirror images in devices and wells, and
the cross-coupling crosses on Metal1 for Q and on Metal2 for QB. Cells are
tiled 16 by 16, mirrored so that neighbours share contacts, wells and rails,
with bitlines on Metal2, wordlines on Metal3 and a substrate and well tie in
every cell.

A ring of 68 dummy cells gives every edge cell the neighbours of an inner one.
The dummies are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Dummies
     - Cells
     - Connections
   * - Rows, top and bottom
     - 32
     - ``bitcell_dummy`` with Q tied to VSS and WL, BL and BLB on VSS, on VDDA
       because they share the n-well of the edge rows
   * - Columns, left and right
     - 32
     - ``bitcell`` on its own n-well, bitlines and supply on VSS, access
       gates on the row's wordline
   * - Corners
     - 4
     - ``bitcell`` with every port on VSS

With Q tied to VSS, a dummy-row cell has one operating point at any rail and
leaks like a stored cell. The 32 dummy-row cells add about 12% to the array
leakage in sleep.

The layout is shown in the following figure, made by
``python3 doc/plot_layout.py`` from the GDS that ``make layout`` writes.

.. image:: array_layout.png
   :alt: layout of the 16 by 16 array with its dummy ring

The array passes the kit's DRC deck with no error and matches
``spice/array.sp`` in LVS (1944 devices and 50 ports), both in ``signoff run
signoff/array.toml`` of CI-A. Two of the kit's rules are also measured by the
project's own script ``layout/rules.py`` (``make rules``). The margins are
given in the following table.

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
The tightest wide-line space is on Metal1 at the array's edge. The extracted
bitline, one column with its 16 access devices, is 7.50 fF at ss (row
``bitline_load`` of ``signoff/array.toml``, at most 25 fF, CI-A), a third of
what the read-access budget allows.

7.2 Area
--------

Only the array is drawn. The area of each part is given in the following
table, each marked drawn or estimated.

.. list-table::
   :header-rows: 1

   * - Part
     - Area (um2)
     - Per bit (um2)
     - Source
   * - Bitcell, 4.40 um by 1.28 um
     - 5.63
     - 5.63
     - drawn
   * - Array with its dummy ring and edge rails (``array.area_um2``)
     - 2120.4
     - 8.28
     - drawn, ``signoff/array.toml`` in CI-A
   * - Periphery, headers and clamp, cell area before routing
     - 3448
     - 13.5
     - estimated, see below
   * - Macro without the sequencer, before routing
     - 5568
     - 21.8
     - estimated
   * - Sequencer
     - 940
     -
     - placed in the flow, CI-S

The periphery estimate is the sum of three parts, given in the following
table. The kit's standard cells (control, decoder and output isolation) count
at their LEF size. The devices of the project's own leaf cells count at
1.81 um2 each, the area per device of the kit's sg13g2_nand2_1. The headers,
the clamp and the 50 um by 4 um VDDP decoupling device count finger by finger
at L plus 0.38 um (a 0.16 um contact and 0.11 um to the gate on each side) by
W over the finger count plus 0.36 um (the gate end caps), with a 1 um border
for well and tie. No routing is included.

.. list-table::
   :header-rows: 1

   * - Part
     - Count
     - Area (um2)
   * - Kit standard cells
     - 61 cells
     - 483
   * - Devices of the own leaf cells (22 input registers, the precharge,
       write driver, sense amplifier and output latch of 16 columns, 16 row
       gates, the wordline drivers and clamps, the delay chain and the header
       buffers)
     - 1237 devices
     - 2244
   * - HDRP, VDDP decoupling, HDRA and the two clamp diodes
     - 5 devices
     - 721
   * - Total
     -
     - 3448

The area of the drawn array and a comparison with the kit's own SRAM macro
are given in the following table.

.. list-table::
   :header-rows: 1

   * - Item
     - Area (um2)
     - Per bit (um2)
     - Source
   * - Project array with dummy ring
     - 2120.4
     - 8.28
     - drawn
   * - Kit macro RM_IHPSG13_1P_256x16_c2_bm_bist, 236.8 um by 118.78 um
     - 28127
     - 6.87
     - kit LEF, periphery included
   * - Bitcell block of the same kit macro, 5.92 um by 18.92 um for 32 bits
     - 112.0
     - 3.50
     - kit GDS

The project's cell is 1.6 times the kit's own cell. It carries a substrate and
well tie in every cell, which sets its width, and it was not compacted. With
only 256 bits the periphery is larger than the array, because every column
has its own sense amplifier, write driver and output latch.

8 Corners and crossings
=======================

The rows of ``signoff/tyrsleepram.toml`` run at the five corners given in the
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
column and sense figures were made by ``make crossings
CROSSING_BENCHES="column sense"`` and the icrit and wake figures by ``make
crossings CROSSING_BENCHES="icrit"``, and the wake figures by ``make
crossings CROSSING_BENCHES="wake"`` after CI-S, with the extracted array and
the sequencer's gates in the macro. The results are given in the following
table. The critical current and rail drop are those of
the nominal cell at the crossing's own supply, the column figures come from 4
fixed-seed samples (errors, and the least margin of the split at SAE over that
sample's own offset), and the offset sigma comes from 30 samples.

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
     - stopped, see below
   * - ff_passives_slow
     - ff, 1.32 V, 105 C, wcs
     - 3044
     - 0.541
     - 0
     - 1241.5
     - 5.27
     - 71.1

Every row is met at every crossing that ran through, so no case was added to
CI. The smallest rail drop, 0.367 V at fs and -40 C, is the closest any
crossing comes to a row's limit (0.3 V). The wake deck at ss_passives_fast
stopped with "timestep too small" at 132.9 ns, during the first read after
wake. Run alone with a 50 ps step limit, a reltol of 1e-4, a trtol of 1 or
the trapezoidal method, the same deck runs through with a wake of 72.6 to
72.7 ns and every wake row met (design failure 15). The committed deck does
not finish there, so that crossing stands in ``signoff/pending``.

9 Simulation time
=================

The time of each bench of ``signoff/tyrsleepram.toml`` in CI-S, summed over
its runs, is given in the following table. Every run is one single-threaded
process, so the times are taken from the start and end times of each run's
files and stand for CPU time. CI-S took 60 minutes 23 seconds of wall time and
421 CPU-minutes on 8 cores. The specification rows took 53.5 minutes and the
four planted faults, which sign-off runs after them, 6.7 minutes. The two
configurations run side by side, and ``signoff/array.toml`` (DRC, LVS,
extraction, its bitline row and its fault) finished within the first minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Total (min)
     - Longest run (min)
   * - rw
     - 6
     - 148.8
     - 26.4
   * - retention
     - 5
     - 85.4
     - 18.0
   * - icrit
     - 505
     - 80.8
     - 0.2
   * - model
     - 5
     - 37.2
     - 7.7
   * - wake
     - 5
     - 29.8
     - 6.2
   * - column
     - 20
     - 11.3
     - 0.6
   * - sense
     - 150
     - 7.4
     - 0.1
   * - power
     - 1
     - 6.3
     - 6.3
   * - sleep
     - 5
     - 5.3
     - 1.3
   * - sleep_clock
     - 1
     - 4.9
     - 4.9
   * - seq_flow
     - 1
     - 0.8
     - 0.8
   * - tcrit
     - 1
     - 0.5
     - 0.5
   * - seq_bench, seq_reset
     - 2
     - under 0.1
     - under 0.1
   * - planted faults
     - 4
     - 12.3
     - 6.7
   * - Total
     -
     - 430.7
     -

Against CI-A (46 minutes 26 seconds, 337 CPU-minutes) the sequencer's gates
made every macro run 10 to 30% longer (rw 148.8 against 132.7 minutes,
retention 85.4 against 70.2, wake 29.8 against 21.7), and the model bench,
the clocked sleep run and the fault on the model added 49 CPU-minutes. The
100 ps step limit that the macro decks need sets most of the cost (design
failure 11). CI-S is over the plan's 45-minute ceiling and the
specification's 30-minute aim, and this stands in ``signoff/pending`` as
``ci_time``. CI-S2, on the same circuits, took 58 minutes 25 seconds.

10 Unmet and open items
=======================

Every binding row of the specification is met in CI-S, and both
configurations end SIGNOFF PASS. The items that are not met or not run are
listed in the following table. Each item of ``signoff/pending`` stands there
with its reason.

.. list-table::
   :header-rows: 1

   * - Item
     - State
   * - Stretch row on the sleep current, at most 0.5 uA at ff
     - missed, 0.802 uA at ff, 1.32 V, 105 C (CI-S)
   * - Stretch row on the critical time, above 1 ns at tt
     - missed, 0.560 ns at tt (CI-S)
   * - CI time
     - 60 minutes 23 seconds in CI-S, against the specification's aim of
       30 minutes and the ceiling of 45 minutes in the TyrSleepRam
       architecture, Section 5.7
   * - Netlist labels of sign-off's table
     - sign-off marks the rows of the macro benches as schematic although
       they simulate the extracted array (Section 4.1)
   * - Wake crossing at ss with bcs wiring, -40 C
     - the committed deck stops on the time step; with other integration
       settings every wake row is met (Section 8)
   * - Critical time under mismatch
     - not run, because tcrit measures the nominal cell alone
   * - Periphery and sequencer layout
     - not drawn, so the periphery area is an estimate and the macro has no
       drawn outline
