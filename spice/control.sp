* ============================================================================
*  control.sp    clock buffer, request registers and access timing
* ============================================================================

.subckt control CLK CS READY WE ISO CLKI PRE_N WLEN WDE SAE VDDP VSS

* clock buffer
* x8: 22 registers and the wire
Xclock        CLKI      CLK       VDDP VSS sg13g2_buf_8
* estimated clock wire across the periphery
Xwireclock    CLKI      VSS       cparasitic C=20f

* late clock
* The wordline enable rises only after this copy of CLKI, so the address
* registers have settled and the previous row cannot glitch.
* x1 buffers: delay, not drive
Xlate1        CLKLATE1  CLKI      VDDP VSS sg13g2_buf_1
Xlate2        CLKLATE   CLKLATE1  VDDP VSS sg13g2_buf_1

* precharge clock
* PRE_N rises with CLKI but falls only after the wordline has fallen.
Xlate3        CLKLATE3  CLKLATE   VDDP VSS sg13g2_buf_1
Xlate4        CLKLATE4  CLKLATE3  VDDP VSS sg13g2_buf_1
* x2 NOR into x8 inverter: PRE_N drives 16 precharge cells and 20 fF
Xprecharge1   PRECHARGE CLKI      CLKLATE4 VDDP VSS sg13g2_nor2_2
Xprecharge2   PRE_N     PRECHARGE VDDP VSS sg13g2_inv_8

* request registers
* minimum gates: one register input each
Xrequest      REQUEST   CS        READY   VDDP VSS sg13g2_and2_1
Xselect       REQUEST   CLKI      SELECT  VDDP VSS in_flop
Xwrite        WE        CLKI      WRITE   VDDP VSS in_flop
Xread         READ      WRITE     VDDP VSS sg13g2_inv_1

* wordline enable
Xenable1      ENABLE_N  CLKI      CLKLATE SELECT  VDDP VSS sg13g2_nand3_1
Xenable2      ENABLE    ENABLE_N  ISO     VDDP VSS sg13g2_nor2_1
* x4: WLEN drives 4 predecode gates, the write and sense gates and the delay chain
Xenable3      WLEN      ENABLE    VDDP VSS sg13g2_buf_4

* write enable
Xwriteenable1 WRITE_N   WLEN      WRITE   VDDP VSS sg13g2_nand2_1
* x4: WDE drives 32 write-driver gates and 20 fF
Xwriteenable2 WDE       WRITE_N   VDDP VSS sg13g2_inv_4

* sense delay chain, one line per stage
Xstage1       WLEN      SENSE1    VDDP VSS delay
Xstage2       SENSE1    SENSE2    VDDP VSS delay
Xstage3       SENSE2    SENSE     VDDP VSS delay

* sense enable
* WLEN joins the last gate so that SAE falls with it, not after the chain.
Xsense1       SENSE_N   SENSE     WLEN    READ    VDDP VSS sg13g2_nand3_1
* x4: SAE drives 16 sense amplifiers and 20 fF
Xsense2       SAE       SENSE_N   VDDP VSS sg13g2_inv_4

.ends
