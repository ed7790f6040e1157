* ============================================================================
*  tyrsleepram.sp    macro with its output isolation
* ============================================================================

.subckt tyrsleepram VDD VDDC VSS CLK CS WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ SLEEP RST_N READY

* ----------------------------------------------------------------------------
*  Sequencer on VDDC
* ----------------------------------------------------------------------------

* The gate netlist comes from the RTL through Yosys (build/rtl/tyrsleep_seq.sp).
* clock buffer: seven flops of load, smallest drive so CLK sees one gate
Xseq_clk  CLK_SEQ CLK VDDC VSS sg13g2_buf_1
Xseq      CLK_SEQ RST_N SLEEP SLP_A SLP_P SEQ_ISO READY VDDC VSS tyrsleep_seq

* ISO buffer: 16 wordline clamps, 16 output latches, the isolation gates and
* 30 fF of wire, about 0.14 pF in all. ISO changes a cycle before it is
* needed, so an x2 buffer (0.9 ns edge at ss) is enough and leaks half of an
* x4. It serves the isolation, not the sequencer, so it sits on VDD and counts
* in the sleep current.
Xseq_iso  ISO SEQ_ISO VDD VSS sg13g2_buf_2

* ----------------------------------------------------------------------------
*  Core
* ----------------------------------------------------------------------------

Xcore VDD VSS CLK CS READY WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q_CORE0 Q_CORE1 Q_CORE2 Q_CORE3 Q_CORE4 Q_CORE5 Q_CORE6 Q_CORE7
+ Q_CORE8 Q_CORE9 Q_CORE10 Q_CORE11 Q_CORE12 Q_CORE13 Q_CORE14 Q_CORE15
+ SLP_A SLP_P ISO sram_core

* ----------------------------------------------------------------------------
*  Output isolation, Q = Q_CORE & !ISO
* ----------------------------------------------------------------------------

* NAND2 then NOR2 with ISO, so a floating Q_CORE meets an off NMOS in series
* and every gate holds an off stack in sleep, which leaks a third of an
* inverter's lone PMOS. ISO_N comes from a NOR2 with tied inputs for the same
* reason. The gates sit on VDD, so their leakage counts in the sleep current.
Xiso_inv ISO_N ISO ISO VDD VSS sg13g2_nor2_1

Xiso_nand0  QN0  Q_CORE0  ISO_N VDD VSS sg13g2_nand2_1
Xiso_nand1  QN1  Q_CORE1  ISO_N VDD VSS sg13g2_nand2_1
Xiso_nand2  QN2  Q_CORE2  ISO_N VDD VSS sg13g2_nand2_1
Xiso_nand3  QN3  Q_CORE3  ISO_N VDD VSS sg13g2_nand2_1
Xiso_nand4  QN4  Q_CORE4  ISO_N VDD VSS sg13g2_nand2_1
Xiso_nand5  QN5  Q_CORE5  ISO_N VDD VSS sg13g2_nand2_1
Xiso_nand6  QN6  Q_CORE6  ISO_N VDD VSS sg13g2_nand2_1
Xiso_nand7  QN7  Q_CORE7  ISO_N VDD VSS sg13g2_nand2_1
Xiso_nand8  QN8  Q_CORE8  ISO_N VDD VSS sg13g2_nand2_1
Xiso_nand9  QN9  Q_CORE9  ISO_N VDD VSS sg13g2_nand2_1
Xiso_nand10 QN10 Q_CORE10 ISO_N VDD VSS sg13g2_nand2_1
Xiso_nand11 QN11 Q_CORE11 ISO_N VDD VSS sg13g2_nand2_1
Xiso_nand12 QN12 Q_CORE12 ISO_N VDD VSS sg13g2_nand2_1
Xiso_nand13 QN13 Q_CORE13 ISO_N VDD VSS sg13g2_nand2_1
Xiso_nand14 QN14 Q_CORE14 ISO_N VDD VSS sg13g2_nand2_1
Xiso_nand15 QN15 Q_CORE15 ISO_N VDD VSS sg13g2_nand2_1

Xiso_out0  Q0  QN0 ISO VDD VSS sg13g2_nor2_1
Xiso_out1  Q1  QN1 ISO VDD VSS sg13g2_nor2_1
Xiso_out2  Q2  QN2 ISO VDD VSS sg13g2_nor2_1
Xiso_out3  Q3  QN3 ISO VDD VSS sg13g2_nor2_1
Xiso_out4  Q4  QN4 ISO VDD VSS sg13g2_nor2_1
Xiso_out5  Q5  QN5 ISO VDD VSS sg13g2_nor2_1
Xiso_out6  Q6  QN6 ISO VDD VSS sg13g2_nor2_1
Xiso_out7  Q7  QN7 ISO VDD VSS sg13g2_nor2_1
Xiso_out8  Q8  QN8 ISO VDD VSS sg13g2_nor2_1
Xiso_out9  Q9  QN9 ISO VDD VSS sg13g2_nor2_1
Xiso_out10 Q10 QN10 ISO VDD VSS sg13g2_nor2_1
Xiso_out11 Q11 QN11 ISO VDD VSS sg13g2_nor2_1
Xiso_out12 Q12 QN12 ISO VDD VSS sg13g2_nor2_1
Xiso_out13 Q13 QN13 ISO VDD VSS sg13g2_nor2_1
Xiso_out14 Q14 QN14 ISO VDD VSS sg13g2_nor2_1
Xiso_out15 Q15 QN15 ISO VDD VSS sg13g2_nor2_1

.ends tyrsleepram
