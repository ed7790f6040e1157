* ============================================================================
*  column.sp    bitline periphery for one data bit
* ============================================================================

.subckt column BL BLB D CLKI PRE_N WDE SAE ISO Q_CORE VDDP VSS

* data register
Xdata     D      CLKI   DATA   VDDP   VSS                 in_flop

* bitline access
Xpre      BL     BLB    PRE_N  VDDP                       precharge
Xwrite    BL     BLB    DATA   WDE    VDDP   VSS          write_driver

* read path
Xsense    BL     BLB    SAE    SET    RESET  VDDP   VSS   sense_amp
Xlatch    SET    RESET  ISO    Q_CORE VDDP   VSS          out_latch

.ends column
