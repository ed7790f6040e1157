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
HDRP turns off in sleep. The output isolation gates sit on the always-on supply
VDDC.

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

RAIL_SECTION

4 Characteristics
=================

CHAR_SECTION

5 Area
======

The array is not drawn yet, so no area is reported.
