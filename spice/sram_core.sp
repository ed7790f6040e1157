* ============================================================================
*  sram_core.sp    array, periphery and retention rail
* ============================================================================

.subckt sram_core VDD VSS CLK CS READY WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q_CORE0 Q_CORE1 Q_CORE2 Q_CORE3 Q_CORE4 Q_CORE5 Q_CORE6 Q_CORE7
+ Q_CORE8 Q_CORE9 Q_CORE10 Q_CORE11 Q_CORE12 Q_CORE13 Q_CORE14 Q_CORE15
+ SLP_A SLP_P ISO

* ----------------------------------------------------------------------------
*  Rails
* ----------------------------------------------------------------------------

Xheader_array   SLP_A VDD VDDA VSS  header_array
Xclamp          VDD VDDA VSS        clamp
Xheader_periph  SLP_P VDD VDDP VSS  header_periph

* periphery rail mesh
Xcvddp VDDP VSS cparasitic C=150f

* ----------------------------------------------------------------------------
*  Control and row decoder
* ----------------------------------------------------------------------------

Xcontrol CLK CS READY WE ISO CLKI PRE_N WLEN WDE SAE VDDP VSS control

Xdecoder CLKI A0 A1 A2 A3 WLEN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDP VSS decoder

* column control wire, across 16 columns
Xcpre PRE_N VSS cparasitic C=20f
Xcwde WDE   VSS cparasitic C=20f
Xcsae SAE   VSS cparasitic C=20f
Xciso ISO   VSS cparasitic C=30f

* ----------------------------------------------------------------------------
*  Wordline clamps on VDD domain gate
* ----------------------------------------------------------------------------

Xwlc0  WL0  ISO VSS wl_clamp
Xwlc1  WL1  ISO VSS wl_clamp
Xwlc2  WL2  ISO VSS wl_clamp
Xwlc3  WL3  ISO VSS wl_clamp
Xwlc4  WL4  ISO VSS wl_clamp
Xwlc5  WL5  ISO VSS wl_clamp
Xwlc6  WL6  ISO VSS wl_clamp
Xwlc7  WL7  ISO VSS wl_clamp
Xwlc8  WL8  ISO VSS wl_clamp
Xwlc9  WL9  ISO VSS wl_clamp
Xwlc10 WL10 ISO VSS wl_clamp
Xwlc11 WL11 ISO VSS wl_clamp
Xwlc12 WL12 ISO VSS wl_clamp
Xwlc13 WL13 ISO VSS wl_clamp
Xwlc14 WL14 ISO VSS wl_clamp
Xwlc15 WL15 ISO VSS wl_clamp

* ----------------------------------------------------------------------------
*  Array
* ----------------------------------------------------------------------------

Xarray
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDA VSS array

* ----------------------------------------------------------------------------
*  Columns
* ----------------------------------------------------------------------------

Xcol0  BL0  BLB0  D0  CLKI PRE_N WDE SAE ISO Q_CORE0  VDDP VSS column
Xcol1  BL1  BLB1  D1  CLKI PRE_N WDE SAE ISO Q_CORE1  VDDP VSS column
Xcol2  BL2  BLB2  D2  CLKI PRE_N WDE SAE ISO Q_CORE2  VDDP VSS column
Xcol3  BL3  BLB3  D3  CLKI PRE_N WDE SAE ISO Q_CORE3  VDDP VSS column
Xcol4  BL4  BLB4  D4  CLKI PRE_N WDE SAE ISO Q_CORE4  VDDP VSS column
Xcol5  BL5  BLB5  D5  CLKI PRE_N WDE SAE ISO Q_CORE5  VDDP VSS column
Xcol6  BL6  BLB6  D6  CLKI PRE_N WDE SAE ISO Q_CORE6  VDDP VSS column
Xcol7  BL7  BLB7  D7  CLKI PRE_N WDE SAE ISO Q_CORE7  VDDP VSS column
Xcol8  BL8  BLB8  D8  CLKI PRE_N WDE SAE ISO Q_CORE8  VDDP VSS column
Xcol9  BL9  BLB9  D9  CLKI PRE_N WDE SAE ISO Q_CORE9  VDDP VSS column
Xcol10 BL10 BLB10 D10 CLKI PRE_N WDE SAE ISO Q_CORE10 VDDP VSS column
Xcol11 BL11 BLB11 D11 CLKI PRE_N WDE SAE ISO Q_CORE11 VDDP VSS column
Xcol12 BL12 BLB12 D12 CLKI PRE_N WDE SAE ISO Q_CORE12 VDDP VSS column
Xcol13 BL13 BLB13 D13 CLKI PRE_N WDE SAE ISO Q_CORE13 VDDP VSS column
Xcol14 BL14 BLB14 D14 CLKI PRE_N WDE SAE ISO Q_CORE14 VDDP VSS column
Xcol15 BL15 BLB15 D15 CLKI PRE_N WDE SAE ISO Q_CORE15 VDDP VSS column

.ends sram_core
