* ============================================================================
*  decoder.sp    row decoder with wordline drivers
* ============================================================================

.subckt decoder CLKI A0 A1 A2 A3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDP VSS

* address registers
Xregister0  A0      CLKI    ADDRESS0  VDDP VSS in_flop
Xregister1  A1      CLKI    ADDRESS1  VDDP VSS in_flop
Xregister2  A2      CLKI    ADDRESS2  VDDP VSS in_flop
Xregister3  A3      CLKI    ADDRESS3  VDDP VSS in_flop

* complements
* minimum gates: each drives four predecode inputs
Xinvert0    ADDRESS0B  ADDRESS0  VDDP VSS sg13g2_inv_1
Xinvert1    ADDRESS1B  ADDRESS1  VDDP VSS sg13g2_inv_1
Xinvert2    ADDRESS2B  ADDRESS2  VDDP VSS sg13g2_inv_1
Xinvert3    ADDRESS3B  ADDRESS3  VDDP VSS sg13g2_inv_1

* low pair, gated by WLEN
Xlow0       LOW0     WLEN    ADDRESS1B ADDRESS0B VDDP VSS sg13g2_and3_1
Xlow1       LOW1     WLEN    ADDRESS1B ADDRESS0  VDDP VSS sg13g2_and3_1
Xlow2       LOW2     WLEN    ADDRESS1  ADDRESS0B VDDP VSS sg13g2_and3_1
Xlow3       LOW3     WLEN    ADDRESS1  ADDRESS0  VDDP VSS sg13g2_and3_1

* high pair
Xhigh0      HIGH0    ADDRESS3B ADDRESS2B VDDP VSS sg13g2_and2_1
Xhigh1      HIGH1    ADDRESS3B ADDRESS2  VDDP VSS sg13g2_and2_1
Xhigh2      HIGH2    ADDRESS3  ADDRESS2B VDDP VSS sg13g2_and2_1
Xhigh3      HIGH3    ADDRESS3  ADDRESS2  VDDP VSS sg13g2_and2_1

* predecode wires
* estimated predecode wire along the 16 rows
Xwirelow0   LOW0  VSS cparasitic C=5f
Xwirelow1   LOW1  VSS cparasitic C=5f
Xwirelow2   LOW2  VSS cparasitic C=5f
Xwirelow3   LOW3  VSS cparasitic C=5f
Xwirehigh0  HIGH0 VSS cparasitic C=5f
Xwirehigh1  HIGH1 VSS cparasitic C=5f
Xwirehigh2  HIGH2 VSS cparasitic C=5f
Xwirehigh3  HIGH3 VSS cparasitic C=5f

* row gates, active low
Xrow0       LOW0  HIGH0  ROW0_N  VDDP VSS nand2
Xrow1       LOW1  HIGH0  ROW1_N  VDDP VSS nand2
Xrow2       LOW2  HIGH0  ROW2_N  VDDP VSS nand2
Xrow3       LOW3  HIGH0  ROW3_N  VDDP VSS nand2
Xrow4       LOW0  HIGH1  ROW4_N  VDDP VSS nand2
Xrow5       LOW1  HIGH1  ROW5_N  VDDP VSS nand2
Xrow6       LOW2  HIGH1  ROW6_N  VDDP VSS nand2
Xrow7       LOW3  HIGH1  ROW7_N  VDDP VSS nand2
Xrow8       LOW0  HIGH2  ROW8_N  VDDP VSS nand2
Xrow9       LOW1  HIGH2  ROW9_N  VDDP VSS nand2
Xrow10      LOW2  HIGH2  ROW10_N  VDDP VSS nand2
Xrow11      LOW3  HIGH2  ROW11_N  VDDP VSS nand2
Xrow12      LOW0  HIGH3  ROW12_N  VDDP VSS nand2
Xrow13      LOW1  HIGH3  ROW13_N  VDDP VSS nand2
Xrow14      LOW2  HIGH3  ROW14_N  VDDP VSS nand2
Xrow15      LOW3  HIGH3  ROW15_N  VDDP VSS nand2

* wordline drivers
Xdriver0    ROW0_N  WL0  VDDP VSS wl_driver
Xdriver1    ROW1_N  WL1  VDDP VSS wl_driver
Xdriver2    ROW2_N  WL2  VDDP VSS wl_driver
Xdriver3    ROW3_N  WL3  VDDP VSS wl_driver
Xdriver4    ROW4_N  WL4  VDDP VSS wl_driver
Xdriver5    ROW5_N  WL5  VDDP VSS wl_driver
Xdriver6    ROW6_N  WL6  VDDP VSS wl_driver
Xdriver7    ROW7_N  WL7  VDDP VSS wl_driver
Xdriver8    ROW8_N  WL8  VDDP VSS wl_driver
Xdriver9    ROW9_N  WL9  VDDP VSS wl_driver
Xdriver10   ROW10_N  WL10  VDDP VSS wl_driver
Xdriver11   ROW11_N  WL11  VDDP VSS wl_driver
Xdriver12   ROW12_N  WL12  VDDP VSS wl_driver
Xdriver13   ROW13_N  WL13  VDDP VSS wl_driver
Xdriver14   ROW14_N  WL14  VDDP VSS wl_driver
Xdriver15   ROW15_N  WL15  VDDP VSS wl_driver

.ends
