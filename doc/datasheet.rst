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
and counts the wake delay. The output isolation gates with the buffer that
drives ISO, the wordline clamps and the header gate buffers sit on VDD, so
their leakage counts in the sleep current.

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
     - 1.0/4.0 each
     - long L lifts the rail at -40 C and lowers it at 105 C (design failure
       24), large gate area for small threshold mismatch, body at VSS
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
estimated wire loads, and the sequencer from its gate netlist.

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
     - access clock, up to 100 MHz
   * - CS
     - input
     - chip select, taken as CS & READY, so it may be held at 1 through a
       wake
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
The outputs are Q = Q_CORE & !ISO, taken through a NAND2 of Q_CORE and ISO_N
and a NOR2 of its output and ISO, on VDD. A floating Q_CORE meets an off NMOS
in series, and in sleep every gate holds an off stack, so the isolation
leaks a third of what a NAND2 and an inverter would (design failure 25).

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
recovery of VDDA and VDDP over the corners. In CI-8 the slowest is VDDA at
fs, which reaches 95% of VDD 5.21 ns after SLP_A falls in the model bench's
macro wake (VDDP is slowest at ss, with 4.08 ns). N_WAKE = 2 leaves the
second cycle for a full precharge of the bitlines, and VDDA stands at 100.1%
of VDD where READY rises at ss (row ``wake_rail_ready``, CI-8).

SLEEP comes from a register of the chip on CLK, so it changes a clock to
output after a rising edge and is sampled one period later. From that change
the wake takes N_WAKE + 2 periods, less the clock to output, plus the read
access: one period to the sampling edge, N_WAKE periods in WAKE and one more
to the first accepted edge. With T the CLK period, the wake time at ss is
4T - 0.3 ns + 3.76 ns in CI-8, which is 83.46 ns at
50 MHz. It meets the specification's 100 ns for T up to 24.13 ns, so the
lowest CLK frequency for the wake limit is 41.4 MHz. A slower clock leaves
the rails more time, so only the counted periods grow. The wake time and the
41.4 MHz hold with the first read on CS, WE and A at the first rising edge at
which READY is 1, as when it is presented from the wake request on, and the
macro takes it on that edge. A controller that raises CS only after it has
seen READY at 1 on an edge has its read taken one period later: the wake
time is then 5T - 0.3 ns + 3.76 ns, 103.46 ns at 50 MHz, and meets 100 ns for
T up to 19.30 ns, so the lowest CLK frequency for such a controller is
51.8 MHz.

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

4.1 Run and netlists
--------------------

Every figure in this section and the following ones comes from CI-8 unless it
names another run. CI-8 is ``.ci/run`` on a clean clone of commit 0193d03
with an empty HOME and a copy of the shared folder beside it, on 8 cores. It
took 67 minutes 24 seconds of wall time and 463 CPU-minutes. The array's configuration
ended SIGNOFF PASS and the macro's SIGNOFF OPEN, with the two failed rows,
``critical_current_on_clamp`` and ``critical_current_on_clamp_worst`` at ss,
in ``signoff/pending``. The netlist behind each bench is given in the
following table.

.. list-table::
   :header-rows: 1

   * - Benches
     - Netlist
   * - rw, retention, sleep, sleep_clock, wake, power, the macro runs of
       model
     - extracted array (capacitance only) inside the schematic periphery,
       headers and clamp, with the sequencer's gates, mapped by Yosys to kit
       standard cells on VDDC
   * - icrit, icrit_clamp
     - schematic array with every column's precharge, write driver and sense
       amplifier on a VDDP held at VSS
   * - tcrit
     - one inner cell cut out of the extracted array, with its wiring
       capacitance and its neighbours held at their sleeping voltages, for
       the separatrix and the held-rail pulse; the whole extracted array on
       its clamp, with the same bitline periphery, for the clamp-fed pulse
   * - column, sense
     - schematic
   * - model rows
     - real-number model fed by block simulations at its own corner

Sign-off's own table marks every row of ``signoff/tyrsleepram.toml`` as
measured on the schematic, because each bench holds blocks that have no
layout. Its notes list every block but the array as simulated without
extraction in the macro benches.

4.2 Access and active current
-----------------------------

The access figures are given in the following table, at 1.08 V unless noted.
Where a row runs at several corners, the worst value is given with its
corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - CI-8
     - Worst at
     - Netlist
   * - ``checkerboard``, wrong bits of a checkerboard and its inverse
     - 0
     - 0 at every corner
     - all five
     - extracted array
   * - ``read_access``, clock edge to last correct Q
     - at most 6 ns
     - 3.725 ns
     - ss, -40 C
     - extracted array
   * - ``read_access_hot``, the same at 105 C
     - at most 6 ns
     - 4.265 ns
     - ss, 105 C
     - extracted array
   * - ``unselected_wordline``, highest unselected wordline
     - at most 10% of VDD
     - 4.66%
     - ff
     - extracted array
   * - ``sense_split``, smallest bitline split at SAE
     - at least 90 mV
     - 999.8 mV
     - ss
     - extracted array
   * - ``active_current``, 50 MHz, 1.2 V, VDD and VDDC
     - at most 150 uA
     - 100.33 uA
     - tt
     - extracted array
   * - ``active_reads``, wrong bits on the reads of that run
     - 0
     - 0
     - tt
     - extracted array
   * - ``sense_offset``, sigma of 30 samples
     - at most 10 mV
     - 5.56 mV
     - ss
     - schematic
   * - ``column_errors``, one column under mismatch, 4 samples
     - 0
     - 0 on every sample
     - all five
     - schematic
   * - ``column_split``, split at SAE less that sample's offset
     - at least 30 mV
     - 1011.8 mV
     - fs
     - schematic

The checkerboard is written and read at 100 MHz, inside the shortest CLK
period of the timing table (Section 4.7), and the access and split rows come
from its reads. The read access is 0.095 ns longer than with an inverter at
each output, because the output isolation now ends in a NOR2 with ISO
(design failure 25). The hot access comes from a shorter run of the same bench,
which reads the two end words in both polarities so that every Q bit moves
in every read and the read cell sits at either end of every bitline. The
unselected wordlines rise to about 4 to 5% of VDD on the extracted array,
because each wordline couples to its neighbours. The bitlines are split by
about 1 V when SAE fires, since the delay chain waits for a nearly full swing.
The active current includes the VDDC current.

4.3 Sleep and wake
------------------

The sleep and wake figures are given in the following table. The sleep
current is the VDD current and includes the output isolation gates and the
buffer that drives ISO, which sits on VDD. The sequencer and its clock buffer
on VDDC are excluded, as the specification requires. Every figure comes from
the extracted array.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - CI-8
     - Worst at
   * - ``function_tt``, ``function``, wrong bits after sleep and wake
     - 0
     - 0 at every corner
     - all five
   * - ``sleep_current``, 1.32 V, 105 C, isolation and its driver included
     - at most 1.5 uA
     - 0.7136 uA
     - ff
   * - ``sleep_current_clocked``, the same with CLK running
     - at most 1.5 uA
     - 0.7139 uA, VDDC 9.76 uA
     - ff
   * - VDDC current in sleep, CLK held (``sleep`` bench, ``vddc_current_ua``)
     - none
     - 0.487 uA
     - ff
   * - ``wake_time``, wake request to first correct read
     - at most 100 ns
     - 83.46 ns
     - ss
   * - ``output_cleared``, highest Q from READY to the first read
     - at most 10% of VDD
     - 0.051%
     - fs
   * - ``wake_rail_held``, VDDA at the request against the start
     - at most 10 mV
     - 0.0169 mV
     - tt
   * - ``wake_rail_ready``, VDDA where READY rises
     - at least 95% of VDD
     - 100.13%
     - ss
   * - ``wake_rail_recovery``, VDDA 20 ns after HDRA turns on
     - at least 95% of VDD
     - 100.13%
     - ss
   * - ``rail_drop_retention``, VDD less VDDA at the wake request
     - at least 0.3 V
     - 0.3978 V
     - ss
   * - ``rail_drop_wake``, the same in the wake bench
     - at least 0.3 V
     - 0.3978 V
     - ss

The wake request is the falling edge of SLEEP, launched 0.3 ns after a rising
CLK edge as a register of the chip would launch it, so the wake counts four
periods from the request (Section 3.2). The wake bench runs at ss alone, at
50 MHz, where ``wake_time`` is judged. The retention bench wakes the held
pattern at every corner at 100 MHz, offering a write of the inverse of a
stored word on every edge while READY is low, and reads every word back. The
rows ``output_cleared``, ``wake_rail_held`` and ``rail_drop_retention`` come
from that run. The sleep bench judges its
equilibrium by the drift of VDDA and VDDP alone (under 1 mV/us over the
second half of a 1 us hold) and prints the clamp and HDRA currents that feed
VDDA beside it. The array's own current is not probed, because the array is
simulated from its extraction.

The wake sequence at ss is shown in the following figure, which
``python3 doc/plot_datasheet.py RUN --only wake`` draws from the waveforms
that the wake run writes to ``wake_waves.txt`` in its folder.

.. image:: wake_sequence.png
   :alt: SLEEP, VDDA, VDDP, READY and Q0 through a wake at ss

4.4 Retention rail at every corner
----------------------------------

The clamp's two diodes are 1/4 um NMOS. A long channel makes the clamp's
current at a given drop fall faster with temperature, so the rail rises at -40
C, where the margin on its clamp is smallest, and falls at 105 C, where it
lowers the sleep current (design failure 24). The rail, both critical
currents, the critical time and the sleep current at each corner are given in
the following table from CI-8. The rail, the held-rail critical current and
the critical time are taken at each corner's own supply and temperature, the
critical current on the clamp at 1.08 V (its row's supply). The sleep bench
holds the extracted array with the whole macro, and the icrit bench the
schematic array with its nominal devices and the bitline periphery.

.. list-table::
   :header-rows: 1

   * - Corner
     - V_ret, sleep bench (V)
     - V_ret, icrit bench (V)
     - VDD less V_ret, ``retention_drop`` (V)
     - Critical current, rail held (nA)
     - Critical current on the clamp at 1.08 V, nominal / worst sample (nA)
     - Critical time, rail on its clamp (ns)
     - Sleep current (uA)
   * - tt, 1.20 V, 27 C
     - 0.7958
     - 0.7949
     - 0.4051
     - 2697
     - 147 / 124
     - 0.899
     - 0.00758
   * - ss, 1.08 V, -40 C
     - 0.6822
     - 0.6784
     - 0.4016
     - 928
     - 10.7 / 7.75
     - 16.5
     - 0.000397
   * - ff, 1.32 V, 105 C
     - 0.6824
     - 0.6821
     - 0.6379
     - 2069
     - 352 / 291
     - 0.883
     - 0.714
   * - sf, 1.08 V, -40 C
     - 0.6637
     - 0.6582
     - 0.4218
     - 1723
     - 62 / 66.5
     - 2.18
     - 0.00142
   * - fs, 1.08 V, 105 C
     - 0.5827
     - 0.5826
     - 0.4974
     - 621
     - 226 / 190
     - 2.8
     - 0.179

The sleep bench's rail (row ``sleep_rail``) is shown over the corners in the
following figure, made by ``python3 doc/plot_datasheet.py RUN --only vret``
from the ``spec/values.csv`` of CI-8.

.. image:: vret_corners.png
   :alt: retention rail in sleep at the five corners

The extracted array sits a few millivolts above the schematic array at -40 C
(4.0 mV at ss and 5.6 mV at sf in a run of the sleep bench on both, design
failure 10), which gives the cells more margin than the icrit bench shows.

4.5 Critical current and critical time
--------------------------------------

The critical current is the smaller N-curve peak of one cell on the rail that
the clamp sets for a sleeping array at the same corner. The icrit bench finds
the rail from the whole array netlist, dummy rows included, with every column
loaded as the sleeping macro loads it. It then copies the probe cell's own
mismatch draw onto a small deck that holds the cell alone on that rail, where
each peak found on a 33-point sweep is measured again on a dense 13-point
sweep around it before Newton iteration on the spline's slope. The refined
peaks lie within 0.002% of a 1,000-point sweep, and within 0.004% of the
figures that the whole array deck gave on the same samples.

The critical current over the 100 fixed-seed mismatch samples of each corner
is given in the following table, at 1.08 V, on the schematic, from CI-8.
The rail moves with the mismatch of the clamp and of every cell of the
array. The limit is at least 50 nA on every sample.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rail over the samples (V)
     - Smallest (nA, sample)
     - Mean (nA)
     - Sigma (nA)
     - Largest (nA)
   * - tt
     - 0.689 to 0.702
     - 1389 (68)
     - 1597
     - 87
     - 1907
   * - ss
     - 0.674 to 0.683
     - 739 (68)
     - 932
     - 74
     - 1190
   * - ff
     - 0.482 to 0.496
     - 571 (68)
     - 684
     - 45
     - 851
   * - sf
     - 0.653 to 0.663
     - 1317 (22)
     - 1720
     - 105
     - 2077
   * - fs
     - 0.568 to 0.582
     - 478 (68)
     - 576
     - 43
     - 731

The smallest sample, 478 nA (fs, sample 68), is 9.6 times the limit and over the 100 nA
that the design keeps for its stretch figures. The samples are shown in the
following figure, made by ``python3 doc/plot_datasheet.py RUN --only icrit``
from the ``spec/values.csv`` of CI-8.

.. image:: icrit_distribution.png
   :alt: critical current of 100 mismatch samples at each corner with the 50 nA limit

The critical current above is taken with VDDA held where the clamp sets it.
In sleep, VDDA is fed only by the clamp and the off HDRA, which carry the
array's leakage, so a current drawn from a cell's high node also pulls the
rail down through its pull-up. The bench ``icrit_clamp`` pulls the cell's
high node down in the whole sleeping array, with VDDA left on its clamp,
header and array, and takes the largest current before the cell flips
(``dsm.branch_peak``, a spline through a 5 mV sweep and Newton iteration on
its slope). It does so for the nominal devices and for the binding run's
worst sample at the corner, which it draws again from the mismatch sections
with the sample's seed, as sign-off drew it. The same sample on the held
rail gives back the binding row's smallest figure at every corner in CI-8,
which shows that the draw is the same. The figures at 1.08 V are given in
the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rail (V)
     - Nominal cell (nA)
     - Rail at its peak (V)
     - Worst sample
     - Worst sample (nA)
     - Rail at its peak (V)
   * - tt, 27 C
     - 0.7014
     - 146.6
     - 0.452
     - 68
     - 123.6
     - 0.464
   * - ss, -40 C
     - 0.6784
     - 10.7
     - 0.446
     - 68
     - 7.753
     - 0.460
   * - ff, 105 C
     - 0.4990
     - 351.6
     - 0.410
     - 68
     - 291
     - 0.415
   * - sf, -40 C
     - 0.6582
     - 62.01
     - 0.401
     - 22
     - 66.5
     - 0.397
   * - fs, 105 C
     - 0.5826
     - 225.6
     - 0.477
     - 68
     - 189.7
     - 0.485

The two figures cover different disturbances. A DC current drawn from a cell
needs the rail's DC strength, which at -40 C is only the array's leakage of
tens of picoamperes through the clamp, so at ss the nominal cell gives way at
10.7 nA and the worst sample at 7.75 nA, under the 50 nA of the
project rows ``critical_current_on_clamp`` and
``critical_current_on_clamp_worst``. Both rows are missed at ss and stand in
``signoff/pending``; design failures 22 and 24 give the attempts. A pulse
whose charge is small against that of the rail's capacitance is carried by
the capacitance, and the held-rail figure and the critical time apply to it.

The nominal critical currents and the critical time at tt against the rail are
shown in the following figure, with the rail that each corner's clamp sets at
its own supply marked. The rail was moved by the supply, from 0.96 to 1.32 V,
in runs of the icrit, icrit_clamp and tcrit benches made by ``make margin`` on
the code of commit ec24710 before its Newton-step option for the on-clamp
sweep was added, which changes no converged figure, with the same clamp, cell
and array as CI-8. The figure was drawn by ``python3 doc/plot_datasheet.py RUN
--only margin --sweep build/signoff/margin`` with the corner rails of CI-8. As
the rail falls, the held-rail critical current falls from 3956 to 871 nA and
the one on the clamp from 470 to 67 nA, while the critical time rises from
0.640 to 3.03 ns. It crosses 1 ns at a rail of about 0.77 V, below the 0.795 V
that the clamp sets at tt, 1.20 V.

.. image:: margin_rail.png
   :alt: critical current held and on the clamp, and critical time, against the rail at tt

The N-curves of the nominal cell at each corner's own supply are shown in the
following figure. It was made by ``python3 doc/plot_ncurve.py doc/ncurve.png
CORNER=FOLDER ...`` from the ``ncurve.txt`` and ``command.log`` that each
nominal icrit run left in its folder in CI-8.

.. image:: ncurve.png
   :alt: N-curves of the nominal cell on the retention rail at the five corners

The critical time is the time for a pulse of twice the critical current to
carry the cell across its separatrix. The separatrix is traced on the drawn
cell, one inner cell cut out of the extracted array with its wiring
capacitance and its neighbours held at their sleeping voltages, from 0.15 of
the rail below VSS to 0.99 of it. The pulse then runs into the same cell
inside the whole sleeping extracted array, with VDDA on its clamp and HDRA,
so that the charge which the pull-up draws after the pulse comes from the
rail. The figures of both runs are given in the following table from CI-8.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rail (V)
     - Critical current, drawn cell (nA)
     - Critical time, rail on its clamp (ns)
     - Critical time, rail held (ns)
   * - tt, 1.20 V, 27 C
     - 0.7958
     - 2709
     - 0.8989
     - 0.9021
   * - ss, 1.08 V, -40 C
     - 0.6822
     - 961
     - 16.55
     - 24.1
   * - ff, 1.32 V, 105 C
     - 0.6821
     - 2070
     - 0.8831
     - 0.8854
   * - sf, 1.08 V, -40 C
     - 0.6636
     - 1787
     - 2.182
     - 2.215
   * - fs, 1.08 V, 105 C
     - 0.5827
     - 621
     - 2.799
     - 2.813

At tt the critical time is 0.899 ns on the clamp (row
``critical_time_stretch``, and ``critical_time_clamp`` at every corner) and
misses the 1 ns stretch goal (design failure 24). At the cold corners the
held rail overstates it, most at ss, where the held source feeds the slow
creep of Q after the pulse (design failures 18 and 23). The critical time has
no mismatch distribution, because the separatrix is traced on nominal
devices.

4.6 Planted faults
------------------

Each planted fault is a deliberate test patch in ``tests/faults/``, which
``signoff run`` applies to a copy of the project. The faults are listed in the
following table with the row that caught each, the figure under the fault and
the run time, from CI-8.

.. list-table::
   :header-rows: 1

   * - Fault
     - Caught by
     - Figure under the fault
     - Run time
   * - One clamp diode shorted (``clamp_diode_shorted.patch``)
     - ``retention_drop``
     - 0.220 V at tt, four of five corners under 0.3 V (0.345 V at ff)
     - 38 s
   * - The same patch on the model bench (``clamp_diode_shorted_model``)
     - ``model_rail_drop``
     - 0.220 V at tt
     - 364 s
   * - The model's read three times slower (``model_access_slow.patch``)
     - ``wake_uncounted_agreement_tt``
     - 192.1% at tt
     - 333 s
   * - The model's VDDA recovery twice as slow (``model_rail_slow.patch``)
     - ``vdda_recovery_agreement_tt``
     - 78.3% at tt
     - 338 s
   * - HDRA at a tenth of its width (``header_array_narrow.patch``)
     - ``wake_rail_recovery``
     - 89.6% at ss
     - 465 s
   * - One bitline contact left out of the cell
       (``array_bitline_contact.patch``)
     - LVS of ``signoff/array.toml``
     - LVS mismatch
     - 6 s
   * - ISO released one edge before the wake count ends
       (``seq_iso_early.patch``)
     - ``sequencer_bench``
     - 17 failed checks
     - under 1 s

Under the slow-access fault the specification's ``model_wake_agreement``
still read 5.98% at tt in CI-4, inside its 20%, which is why the uncounted
part has a row of its own (sign-off reports only the row that catches a
fault). With the clamp's 1/4 um diodes one diode drop at
ff, 1.32 V, 105 C is 0.345 V, so the shorted-clamp fault is caught at the
other four corners.

4.7 Timing at the slow corner
-----------------------------

The timing of the inputs and of CLK at ss, 1.08 V, is given in the following
table. Each figure was bisected by ``benches/timing.py`` (``make timing``) on
macro transients with the extracted array and the sequencer's gates, at the
macro's pins after the bench's kit buffers, and is the passing value nearest
the boundary. Setup and hold were taken on a 10 ns clock, every other figure
on the clock it names. A setup figure is the time before the rising CLK edge
at which the input reaches its new value, and a hold figure the time after the
edge at which it may leave it, so a negative figure means that the input may
change that long after (setup) or before (hold) the edge. The resolution is
50 ps at -40 C and 100 ps at 105 C. These runs were made outside CI on the
code of commit 72065e3, the -40 C figures before the operating-point settings
of design failure 17 were added, which change no figure of a transient.

.. list-table::
   :header-rows: 1

   * - Figure
     - -40 C (ns)
     - 105 C (ns)
   * - Setup of CS
     - 0.068
     - 0.070
   * - Hold of CS
     - 0.041
     - 0.039
   * - Setup of A
     - -0.030
     - -0.033
   * - Hold of A
     - 0.140
     - 0.133
   * - Setup of D
     - -0.037
     - -0.033
   * - Hold of D
     - 0.134
     - 0.133
   * - Setup of WE
     - -0.030
     - -0.028
   * - Hold of WE
     - 0.140
     - 0.138
   * - Setup of SLEEP
     - 0.359
     - 0.359
   * - Hold of SLEEP
     - -0.003
     - -0.005
   * - Least CLK high time
     - 2.405
     - 2.904
   * - Least CLK low time
     - 1.295
     - 1.296
   * - Shortest CLK period at 50% duty
     - 4.79
     - 5.69

The CLK high time is set by the sense enable, which fires only if CLK stays
high through the delay chain, and it sets the shortest period. At the
rated 100 MHz the high time of 5 ns is 2.1 times the least at -40 C and 1.7
times at 105 C. The largest hold time, 0.14 ns,
lies inside the 0.3 ns after the edge at which the benches change their
inputs, and a register of the chip launching SLEEP (clock to output about
0.2 to 0.4 ns in the kit's Liberty) meets the hold of SLEEP.

4.8 Reset during a write
------------------------

RST_N is asynchronous. Asserted in a write, it sets the sequencer to WAKE at
once, ISO rises and the wordline clamps pull the wordline down. The run of
``benches/timing.py reset`` at ss, -40 C, and at tt drops RST_N 2.0 ns after
the rising edge of a write, after the wordline has risen, and reads the word
after the macro has woken from the reset. Its events are given in the
following table, in ns after the write's edge.

.. list-table::
   :header-rows: 1

   * - Event
     - ss, -40 C
     - tt
   * - Wordline at 50%
     - 1.44
     - 0.90
   * - RST_N falls
     - 2.04
     - 2.03
   * - ISO rises
     - 2.77
     - 2.49
   * - Wordline falls
     - 2.92
     - 2.57
   * - Word read after wake
     - new data in all 16 bits
     - new data in all 16 bits

The wordline was up for about 1.5 ns before the clamps pulled it down, which
finished the write, and the other words were not disturbed. A reset that
falls closer to the rise of the wordline was not run, so a word written in the
cycle in which RST_N is asserted must be taken as unknown unless RST_N falls
at least 2 ns after the edge.

5 Real-number model
===================

The model ``rtl/tyrsleepram_model.sv`` is the macro's view for chip
simulation. It contains the sequencer's own RTL and carries VDDA and VDDP as
reals. Each rail follows one exponential from its last header change, towards
V_RET (VDDA) or V_SLEEP_P (VDDP) with the sleep time constants, and towards
VDD with the recovery time constants. Every word is lost when VDDA at wake has
fallen below V_HOLD, and a read on a rail short of 95% of VDD, the wake
count's sizing rule, returns unknown bits. A header charges its rail in
saturation first, so the rail rises almost linearly, and each recovery time
constant is fitted where the model judges the rail: the exponential from the
rail at the header's turn-on reaches 95% of VDD when the block run's rail
does (design failure 26). The supply current is I_SLEEP
asleep, I_ACTIVE in a cycle with an access and I_IDLE otherwise.

The model bench (``benches/model.py``) feeds the model from block simulations
at its own corner, none of which is the transistor run that the model is
compared with. They are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block simulation
   * - V_RET
     - the sleeping array on its clamp and HDRA, with the bitline periphery
       (the icrit bench's rail deck)
   * - V_HOLD
     - 100 fixed-seed mismatch samples of the cell on one held rail, each
       forced by its own source; the rail at which the worst sample's
       critical current falls to 50 nA, bisected to 1 mV
   * - TAU_SLEEP_A, TAU_SLEEP_P, V_SLEEP_P, TAU_A, TAU_P
     - the core from the awake state, headers turned off and the rails
       settling for 10 ms, then turned on again
   * - I_SLEEP
     - the whole macro held asleep, VDD current with the isolation and its
       driver, VDDC excluded
   * - T_ACCESS, I_ACTIVE, I_IDLE
     - the macro awake with a write and a read that toggles all 16 Q bits;
       I_IDLE before the first edge, with CLK stopped

The parameters from CI-8 are listed in the following table. Times are in ns
(TAU_SLEEP_A in us), currents in uA.

.. list-table::
   :header-rows: 1

   * - Corner
     - V_RET (V)
     - V_HOLD (V)
     - TAU_A
     - TAU_P
     - TAU_SLEEP_A (us)
     - TAU_SLEEP_P
     - T_ACCESS
     - I_SLEEP
     - I_IDLE
     - I_ACTIVE
   * - tt
     - 0.7949
     - 0.4193
     - 1.514
     - 1.084
     - 62.67
     - 37.17
     - 2.557
     - 0.00758
     - 0.1277
     - 100.34
   * - ss
     - 0.6784
     - 0.5407
     - 2.072
     - 1.492
     - 1521
     - 55.47
     - 3.738
     - 0.0003974
     - 0.01016
     - 85.22
   * - ff
     - 0.6821
     - 0.2868
     - 1.478
     - 0.899
     - 0.7134
     - 29.48
     - 2.094
     - 0.7136
     - 4.24
     - 124.62
   * - sf
     - 0.6582
     - 0.5034
     - 1.736
     - 1.330
     - 484.3
     - 48.31
     - 2.931
     - 0.001422
     - 0.03083
     - 88.16
   * - fs
     - 0.5826
     - 0.4010
     - 2.278
     - 1.354
     - 1.91
     - 44.23
     - 3.446
     - 0.1793
     - 0.7764
     - 91.55

V_HOLD comes from 100 draws in one deck with one seed, not from the 100 seeds
of the ``critical_current`` row, so it is the same kind of figure but not the
same samples. The parameter sets are written to the generated file
``rtl/tyrsleepram_corners.svh`` by ``rtl/gen_corners.py`` from the run folders
of CI-8, so that a chip simulation picks a corner without ngspice, for example
``tyrsleepram_model #(`TYRSLEEPRAM_SS) ram (...)``.

The model is compared with a transistor wake on the wake bench's timing,
stopped after the first correct read, at every corner. The comparison is given
in the following table. The counted part of the wake runs from the request to
the edge of the first correct read, the same in model and transistors by
construction, so the rows ``wake_uncounted_agreement`` (at most 20%) and
``ready_rail_agreement`` (VDDA where READY rises, at most 2%) hold what is not
counted, beside the specification's ``model_wake_agreement`` (at most 20%).

.. list-table::
   :header-rows: 1

   * - Corner
     - Wake, model / transistors (ns)
     - ``model_wake_agreement`` (%)
     - Uncounted part, model / transistors (ns)
     - ``wake_uncounted_agreement`` (%)
     - ``ready_rail_agreement`` (%)
   * - tt
     - 82.257 / 82.327
     - 0.085
     - 2.557 / 2.627
     - 2.65
     - 0.116
   * - ss
     - 83.438 / 83.543
     - 0.126
     - 3.738 / 3.843
     - 2.74
     - 0.129
   * - ff
     - 81.794 / 81.836
     - 0.051
     - 2.094 / 2.136
     - 1.97
     - 0.067
   * - sf
     - 82.631 / 82.691
     - 0.073
     - 2.931 / 2.991
     - 2.01
     - 0.132
   * - fs
     - 83.146 / 83.221
     - 0.090
     - 3.446 / 3.521
     - 2.13
     - 0.092

The rails are compared while they move as well. The rows
``vdda_recovery_agreement`` and ``vddp_recovery_agreement`` (at most 20%)
take the time from SLP_A (SLP_P) falling to VDDA (VDDP) at 95% of VDD in the
same wake, model against transistors. The model's time is the recovery time
constant, fitted in the block run, times ln((VDD - V_start) / (0.05 VDD)),
measured in Icarus on a 1 ps grid. The figures are given in the following
table.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDDA, model / transistors (ns)
     - ``vdda_recovery_agreement`` (%)
     - VDDP, model / transistors (ns)
     - ``vddp_recovery_agreement`` (%)
   * - tt
     - 2.891 / 3.244
     - 10.87
     - 3.248 / 3.042
     - 6.79
   * - ss
     - 4.159 / 4.262
     - 2.42
     - 4.469 / 4.077
     - 9.61
   * - ff
     - 3.354 / 3.354
     - 0.01
     - 2.693 / 2.567
     - 4.90
   * - sf
     - 3.570 / 3.600
     - 0.83
     - 3.984 / 3.790
     - 5.12
   * - fs
     - 5.058 / 5.215
     - 3.01
     - 4.058 / 3.788
     - 7.14


The model's own rail is held to a drop of at least 0.3 V below VDD at tt by
the row ``model_rail_drop``, 0.405 V in CI-8, which the shorted-clamp
fault must fail. The planted slow-access fault (``model_access_slow.patch``,
the model's read three times slower) is aimed at the copy of
``wake_uncounted_agreement`` at tt, and the slow-rail fault
(``model_rail_slow.patch``, TAU_A doubled in the model) at the copy of
``vdda_recovery_agreement`` at tt (Section 4.6).

6 Sequencer
===========

The sequencer ``rtl/tyrsleep_seq.sv`` goes through the kit's stock OpenROAD
flow on sg13g2_stdcell by one script (``flow/seq_flow.py``). The core is sized
from the synthesised cell area at a utilisation of 40%, with a 10 um margin
for the power ring. The stock power grid needs a core over 54 um wide, so the
flow uses the project's own grid (``flow/pdn.tcl``) with the same layers and
connections, a 2.2 um ring and straps every 20 um. Timing is taken at the
slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5%
derate. The same RTL is mapped by Yosys to kit standard cells, which every
macro deck simulates on VDDC.

The floorplan figures of a run of ``flow/seq_flow.py`` on commit 72065e3
(outside CI, through ``signoff sim signoff/tyrsleepram.toml seq_flow``) are
given in the following table.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Die
     - 58.3 um by 58.3 um (3396 um2)
   * - Core
     - 37.9 um by 34.0 um (1290 um2)
   * - Synthesised cells at floorplan
     - 586 um2, 45.4% of the core
   * - Placed logic after clock tree and repair
     - 622 um2 (48%), of which about 368 um2 are timing-repair buffers
   * - Placed cells with fill
     - 956 um2 (74%)

The rows of the sequencer from CI-8 are given in the following table.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - CI-8
   * - ``sequencer_bench``, failed checks of the self-checking bench around
       the model
     - 0
     - 0 failed
   * - ``sequencer_reset``, outputs unknown after reset in Icarus
     - 0
     - 0 unknown
   * - ``sequencer_route``, violations after detailed routing
     - 0
     - 0
   * - ``sequencer_slack_slow``, worst setup or hold slack, slow corner
     - at least 0 ns
     - 0.8968 ns
   * - ``sequencer_slack_fast``, worst setup or hold slack, fast corner
     - at least 0 ns
     - 0.3172 ns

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
signoff/array.toml`` of CI-8. Two of the kit's rules are also measured by the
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
``bitline_load`` of ``signoff/array.toml``, at most 25 fF, CI-8), a third of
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
     - drawn, ``signoff/array.toml`` in CI-8
   * - Periphery, headers and clamp, cell area before routing
     - 3493
     - 13.6
     - estimated, see below
   * - Macro without the sequencer, before routing
     - 5613
     - 21.9
     - estimated
   * - Sequencer, placed cells with fill (die 3396 um2)
     - 956
     -
     - placed in the flow (Section 6)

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
     - 508
   * - Devices of the own leaf cells (22 input registers, the precharge,
       write driver, sense amplifier and output latch of 16 columns, 16 row
       gates, the wordline drivers and clamps, the delay chain and the header
       buffers)
     - 1237 devices
     - 2244
   * - HDRP, VDDP decoupling, HDRA and the two clamp diodes
     - 5 devices
     - 741
   * - Total
     -
     - 3493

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
figures in the following table were made on the code of commit b16bf4e by
``signoff sim crossings/crossings.toml`` with the benches wake, and icrit,
column and sense, which is what ``make crossings`` runs. The critical current
and rail drop are those of the nominal cell at the crossing's own supply, the
column figures come from 4 fixed-seed samples (errors, and the least margin of
the split at SAE over that sample's own offset), and the offset sigma comes
from 30 samples. The wake is taken with SLEEP launched from a rising edge
(Section 3.2). The crossings were not run again after the clamp of design
failure 24 and the output isolation of design failure 25, so the table
describes the earlier clamp (1/1 um diodes) and output isolation (a NAND2 and
an inverter at each output). The new clamp lowers the rail at 105 C, so the
hot crossings at low supply are the ones to run first.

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
     - 83.36
   * - ff_hot_low
     - ff, 1.08 V, 105 C, bcs
     - 1308
     - 0.491
     - 0
     - 1020.1
     - 5.22
     - 82.45
   * - ff_cold_high
     - ff, 1.32 V, -40 C, bcs
     - 5763
     - 0.442
     - 0
     - 1253.0
     - 5.47
     - 81.39
   * - sf_hot
     - sf, 1.08 V, 105 C, typical
     - 1324
     - 0.444
     - 0
     - 1038.9
     - 5.25
     - 82.99
   * - fs_cold
     - fs, 1.08 V, -40 C, typical
     - 1611
     - 0.367
     - 0
     - 1017.6
     - 5.55
     - 82.69
   * - ss_passives_fast
     - ss, 1.08 V, -40 C, bcs
     - 800
     - 0.417
     - 0
     - 1023.4
     - 5.54
     - 83.34
   * - ff_passives_slow
     - ff, 1.32 V, 105 C, wcs
     - 3044
     - 0.541
     - 0
     - 1241.5
     - 5.27
     - 81.77

Every row is met at every crossing, so no case was added to CI. The smallest
rail drop, 0.367 V at fs and -40 C, is the closest any crossing comes to a
row's limit (0.3 V). At every crossing VDDA stands at 100.05% of VDD or more
where READY rises, and Q stays under 0.005% of VDD before the first read. The
wake deck at ss_passives_fast stopped on the time step at 132.9 ns with the
former 100 ps step limit, and runs through with the 50 ps limit that the wake
deck now sets (design failure 20).

9 Simulation time
=================

The CPU time of each bench of ``signoff/tyrsleepram.toml`` in CI-8, summed over
its runs, is given in the following table. Each run's time is taken from
the start and end times of its files, and for the model bench, which runs two
simulations at once, from those of each simulation. A run that shared a core
with another is counted at its wall time, so the table's total of 525.7
minutes is above the 463 CPU-minutes that ``.ci/run`` measured for the
whole of CI-8 and prints at its end. CI-8 took 67 minutes 24 seconds of wall time on 8
cores. The two configurations run side by side, and ``signoff/array.toml``
(DRC, LVS, extraction, its bitline row and its fault) finished within the
first minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Total (min)
     - Longest run (min)
   * - rw
     - 6
     - 168.7
     - 34.9
   * - retention
     - 5
     - 98.7
     - 20.4
   * - model
     - 5
     - 75.8
     - 19.3
   * - icrit
     - 505
     - 69.1
     - 0.18
   * - tcrit
     - 5
     - 15.3
     - 4.9
   * - column
     - 20
     - 15.2
     - 0.91
   * - sense
     - 150
     - 11.3
     - 0.11
   * - wake
     - 1
     - 11.3
     - 11.3
   * - sleep
     - 5
     - 10.9
     - 2.8
   * - power
     - 1
     - 10.8
     - 10.8
   * - icrit_clamp
     - 5
     - 7.3
     - 2.0
   * - sleep_clock
     - 1
     - 3.8
     - 3.8
   * - seq_flow
     - 1
     - 1.8
     - 1.8
   * - seq_bench
     - 1
     - 0.0
     - 0.01
   * - seq_reset
     - 1
     - 0.0
     - 0.01
   * - planted faults
     - 6
     - 25.6
     - 7.8
   * - Total
     -
     - 525.7
     -

Against CI-4 (commit ac9576b, 325 CPU-minutes), the binding run's worst
sample on its clamp adds two runs of the sleeping array a corner to
icrit_clamp, and the slow-rail fault adds one more model run at tt. The
macro benches also took longer: rw 168.7 against 104.6 minutes, with its
runs at fs and sf near 35 minutes each, and retention 98.7 against 49.2
minutes. Their decks changed only by the output isolation's NOR2 gates and
the clamp, and the cause of the rest was not found in this work. Each
macro transient still costs at least one time step every 100 ps of clocked
time, because the decks keep their step limit (design failure 20). The CPU
time varies by about 10% from run to run on this machine, and more when the
cores are shared: CI-6, on the same benches while other simulations ran,
took 424 CPU-minutes. CI-8 is over the 150 CPU-minutes of the TyrSleepRam
architecture, Section 5.7, and the specification's 30-minute aim, which
stands in ``signoff/pending`` as ``ci_time``.

10 Unmet and open items
=======================

Every binding row of the specification is met in CI-8. The items that are not
met, not built or not run are listed in the following table. Each item of
``signoff/pending`` stands there with its reason.

.. list-table::
   :header-rows: 1

   * - Item
     - State
   * - ``critical_current_on_clamp``, at least 50 nA with VDDA on its clamp
     - missed at ss, 10.7 nA on the nominal cell (CI-8), after three recorded
       attempts (design failure 22) and the clamp of design failure 24
   * - ``critical_current_on_clamp_worst``, the same for the binding run's
       worst sample
     - missed at ss, 7.75 nA on sample 68 (CI-8), for the same reason
   * - Stretch row on the sleep current, at most 0.5 uA at ff
     - missed, 0.7136 uA at ff, 1.32 V, 105 C (CI-8), after three recorded
       attempts (design failure 25); the array alone leaks 434 nA there
   * - Stretch row on the critical time, above 1 ns at tt
     - missed, 0.899 ns at tt on the drawn cell with the rail on its clamp
       (CI-8), after three recorded attempts (design failure 24)
   * - CI time
     - 463 CPU-minutes and 67 minutes 24 seconds in CI-8, against 150 CPU-minutes and
       30 minutes, after three recorded attempts (design failure 21)
   * - Step limit of the clocked decks
     - still needed, because the step collapse is ngspice's own (design
       failure 20); 100 ps, and 50 ps on the wake deck
   * - Netlist labels of sign-off's table
     - sign-off marks the rows of the macro benches as schematic although
       they simulate the extracted array (Section 4.1)
   * - Replica-timed read path and the read budget of 2.40 ns
     - not built (rows ``read_access_replica`` and fault
       ``replica_no_precharge`` in ``signoff/pending``); a faster read path
       was tried and taken back (design failure 27)
   * - Timing table and crossings with the new clamp and isolation
     - not run again (Sections 4.7 and 8)
   * - Critical time under mismatch
     - not run, because the separatrix is traced on nominal devices
   * - Reset during a write, RST_N just after the wordline rises
     - not run (Section 4.8)
   * - Periphery and sequencer layout in the macro
     - not drawn, so the periphery area is an estimate and the macro has no
       drawn outline
