* ============================================================================
*  column.sp    one column under mismatch, split against offset
* ============================================================================

.include $ROOT/spice/column.sp
.include $ROOT/spice/decoder.sp
.include $ROOT/spice/control.sp

* starting bit of the target cell (its 15 neighbours start at the other)
.param target  = 0
* 1 writes a neighbour in the first cycle, 0 reads there (offset runs)
.param opening = 1

* ----------------------------------------------------------------------------
*  Supplies and rails
* ----------------------------------------------------------------------------

Vvdd      vdd       0         {vdd}
Vvbench   vbench    0         {vdd}

Xheader_array   slp_a vdd vdda 0  header_array
Xclamp          vdd vdda 0        clamp
Xheader_periph  slp_p vdd vddp 0  header_periph
Xcvdda          vdda  0  cparasitic C=330f
Xcvddp          vddp  0  cparasitic C=150f

* ----------------------------------------------------------------------------
*  Inputs through kit buffers, 100 ps edges
* ----------------------------------------------------------------------------

* Edges at 2, 22, 42 and 62 ns. The first access is at row 0 (a neighbour),
* the other three at row 15 (the target): write, read, write, read.
Vclk      clk_in    0  PWL(0 0 2n 0 2.1n {vdd} 12n {vdd} 12.1n 0
+                          22n 0 22.1n {vdd} 32n {vdd} 32.1n 0
+                          42n 0 42.1n {vdd} 52n {vdd} 52.1n 0
+                          62n 0 62.1n {vdd} 72n {vdd} 72.1n 0)
Vwe       we_in     0  PWL(0 {vdd*opening} 2.3n {vdd*opening} 2.4n 0
+                          22.3n 0 22.4n {vdd} 42.3n {vdd} 42.4n 0)
Vaddress  a_in      0  PWL(0 0 2.3n 0 2.4n {vdd})
Vdata     d_in      0  {vdd*(1-target)}
Vhigh     high_in   0  {vdd}
Vlow      low_in    0  0

Xdrv_clk    clk     clk_in   vbench 0 sg13g2_buf_2
Xdrv_cs     cs      high_in  vbench 0 sg13g2_buf_2
Xdrv_ready  ready   high_in  vbench 0 sg13g2_buf_2
Xdrv_we     we      we_in    vbench 0 sg13g2_buf_2
Xdrv_a0     a0      a_in     vbench 0 sg13g2_buf_2
Xdrv_a1     a1      a_in     vbench 0 sg13g2_buf_2
Xdrv_a2     a2      a_in     vbench 0 sg13g2_buf_2
Xdrv_a3     a3      a_in     vbench 0 sg13g2_buf_2
Xdrv_d      d       d_in     vbench 0 sg13g2_buf_2
Xdrv_slp_a  slp_a   low_in   vbench 0 sg13g2_buf_2
Xdrv_slp_p  slp_p   low_in   vbench 0 sg13g2_buf_2
Xdrv_iso    iso     low_in   vbench 0 sg13g2_buf_2

* ----------------------------------------------------------------------------
*  Control, decoder and wordline clamps
* ----------------------------------------------------------------------------

Xcontrol clk cs ready we iso clki pre_n wlen wde sae vddp 0 control

Xdecoder clki a0 a1 a2 a3 wlen
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vddp 0 decoder

Xwlc0   wl0   iso 0 wl_clamp
Xwlc1   wl1   iso 0 wl_clamp
Xwlc2   wl2   iso 0 wl_clamp
Xwlc3   wl3   iso 0 wl_clamp
Xwlc4   wl4   iso 0 wl_clamp
Xwlc5   wl5   iso 0 wl_clamp
Xwlc6   wl6   iso 0 wl_clamp
Xwlc7   wl7   iso 0 wl_clamp
Xwlc8   wl8   iso 0 wl_clamp
Xwlc9   wl9   iso 0 wl_clamp
Xwlc10  wl10  iso 0 wl_clamp
Xwlc11  wl11  iso 0 wl_clamp
Xwlc12  wl12  iso 0 wl_clamp
Xwlc13  wl13  iso 0 wl_clamp
Xwlc14  wl14  iso 0 wl_clamp
Xwlc15  wl15  iso 0 wl_clamp

* ----------------------------------------------------------------------------
*  Loads of the other 15 columns
* ----------------------------------------------------------------------------

* Gate charge per column over a full swing at tt and 1.2 V, times 15, plus
* the column control wire of the macro. Per column: PRE_N 3.6 fF, WDE
* 2.9 fF, SAE 9.7 fF, ISO 1.9 fF, data register clock 1.5 fF, and 0.38 fF
* for each cell on a wordline. The supply current of the other columns is
* not drawn, so VDDP droops less here than in the macro.
Xload_pre   pre_n  0  cparasitic C=73f
Xload_wde   wde    0  cparasitic C=64f
Xload_sae   sae    0  cparasitic C=166f
Xload_iso   iso    0  cparasitic C=58f
Xload_clki  clki   0  cparasitic C=23f

* Wordline: 22 fF of wire in the extracted array, plus the access gates
* of the 15 other cells and the two dummy columns.
Xload_wl0   wl0    0  cparasitic C=28.6f
Xload_wl1   wl1    0  cparasitic C=28.6f
Xload_wl2   wl2    0  cparasitic C=28.6f
Xload_wl3   wl3    0  cparasitic C=28.6f
Xload_wl4   wl4    0  cparasitic C=28.6f
Xload_wl5   wl5    0  cparasitic C=28.6f
Xload_wl6   wl6    0  cparasitic C=28.6f
Xload_wl7   wl7    0  cparasitic C=28.6f
Xload_wl8   wl8    0  cparasitic C=28.6f
Xload_wl9   wl9    0  cparasitic C=28.6f
Xload_wl10  wl10   0  cparasitic C=28.6f
Xload_wl11  wl11   0  cparasitic C=28.6f
Xload_wl12  wl12   0  cparasitic C=28.6f
Xload_wl13  wl13   0  cparasitic C=28.6f
Xload_wl14  wl14   0  cparasitic C=28.6f
Xload_wl15  wl15   0  cparasitic C=28.6f

* ----------------------------------------------------------------------------
*  Column under test
* ----------------------------------------------------------------------------

* The rows see the same lumped wire load, so the worst position is set by
* the data. Row 15 is the target, so that all four address bits change
* before its first read.
Xcell0   bl blb wl0   vdda 0 bitcell
Xcell1   bl blb wl1   vdda 0 bitcell
Xcell2   bl blb wl2   vdda 0 bitcell
Xcell3   bl blb wl3   vdda 0 bitcell
Xcell4   bl blb wl4   vdda 0 bitcell
Xcell5   bl blb wl5   vdda 0 bitcell
Xcell6   bl blb wl6   vdda 0 bitcell
Xcell7   bl blb wl7   vdda 0 bitcell
Xcell8   bl blb wl8   vdda 0 bitcell
Xcell9   bl blb wl9   vdda 0 bitcell
Xcell10  bl blb wl10  vdda 0 bitcell
Xcell11  bl blb wl11  vdda 0 bitcell
Xcell12  bl blb wl12  vdda 0 bitcell
Xcell13  bl blb wl13  vdda 0 bitcell
Xcell14  bl blb wl14  vdda 0 bitcell
Xcell15  bl blb wl15  vdda 0 bitcell

* bitline wire of an inner column in the extracted array
Xcbl     bl   0  cparasitic C=5.5f
Xcblb    blb  0  cparasitic C=4.9f

Xcolumn bl blb d clki pre_n wde sae iso q_core vddp 0 column

* isolation gate input on VDD
Xiso_inv   iso_n  iso     vdd 0 sg13g2_inv_1
Xiso_nand  q_n    q_core  iso_n vdd 0 sg13g2_nand2_1

* ----------------------------------------------------------------------------
*  Bitline force for the offset runs
* ----------------------------------------------------------------------------

* The resistors are open while the column runs and drop to 10 ohm for the
* offset bisection, so the offset belongs to the same mismatch draw.
Vforce_bl   vddp      force_bl   DC 0
Vforce_blb  vddp      force_blb  DC 0
Rforce_bl   force_bl  bl         1e15
Rforce_blb  force_blb blb        1e15

* ----------------------------------------------------------------------------
*  Initial state
* ----------------------------------------------------------------------------

* cells
.ic v(xcell15.q)={vdd*target}     v(xcell15.qb)={vdd*(1-target)}
.ic v(xcell0.q)={vdd*(1-target)}  v(xcell0.qb)={vdd*target}
.ic v(xcell1.q)={vdd*(1-target)}  v(xcell1.qb)={vdd*target}
.ic v(xcell2.q)={vdd*(1-target)}  v(xcell2.qb)={vdd*target}
.ic v(xcell3.q)={vdd*(1-target)}  v(xcell3.qb)={vdd*target}
.ic v(xcell4.q)={vdd*(1-target)}  v(xcell4.qb)={vdd*target}
.ic v(xcell5.q)={vdd*(1-target)}  v(xcell5.qb)={vdd*target}
.ic v(xcell6.q)={vdd*(1-target)}  v(xcell6.qb)={vdd*target}
.ic v(xcell7.q)={vdd*(1-target)}  v(xcell7.qb)={vdd*target}
.ic v(xcell8.q)={vdd*(1-target)}  v(xcell8.qb)={vdd*target}
.ic v(xcell9.q)={vdd*(1-target)}  v(xcell9.qb)={vdd*target}
.ic v(xcell10.q)={vdd*(1-target)} v(xcell10.qb)={vdd*target}
.ic v(xcell11.q)={vdd*(1-target)} v(xcell11.qb)={vdd*target}
.ic v(xcell12.q)={vdd*(1-target)} v(xcell12.qb)={vdd*target}
.ic v(xcell13.q)={vdd*(1-target)} v(xcell13.qb)={vdd*target}
.ic v(xcell14.q)={vdd*(1-target)} v(xcell14.qb)={vdd*target}

* registers idle at row 0, output latch opposite to the first read
.ic v(xcontrol.xselect.slave)=0      v(xcontrol.xselect.slaveb)={vdd}
.ic v(xcontrol.xwrite.slave)=0       v(xcontrol.xwrite.slaveb)={vdd}
.ic v(xdecoder.xregister0.slave)=0   v(xdecoder.xregister0.slaveb)={vdd}
.ic v(xdecoder.xregister1.slave)=0   v(xdecoder.xregister1.slaveb)={vdd}
.ic v(xdecoder.xregister2.slave)=0   v(xdecoder.xregister2.slaveb)={vdd}
.ic v(xdecoder.xregister3.slave)=0   v(xdecoder.xregister3.slaveb)={vdd}
.ic v(xcolumn.xdata.slave)=0         v(xcolumn.xdata.slaveb)={vdd}
.ic v(q_core)={vdd*(1-target)}       v(xcolumn.xlatch.qn)={vdd*target}

* A looser tolerance than the configuration's keeps a sample near half a
* minute.
.option klu reltol=1e-3 vntol=1e-5

.control
set num_threads=1
save v(bl) v(blb) v(sae) v(q_core) v(xcolumn.set) v(xcolumn.reset)

* ----------------------------------------------------------------------------
*  Writes and reads, target 0 then target 1
* ----------------------------------------------------------------------------

* Each pass reads the target against 15 neighbours that hold the other
* bit, right after a neighbour write has pulled the bitline that must stay
* high, then writes the target over and reads it back.
set errors = 0
set split = 10
let value = 0
dowhile value lt 2
  if value eq 1
    alterparam target = 1
    reset
  end
  tran 10p 70n 0 200p
  let vhalf = @vvdd[dc] / 2
  let expected = value
  if value eq 0
    let sign = -1
  else
    let sign = 1
  end

  meas tran first_q find v(q_core) at=41n > /dev/null
  meas tran second_q find v(q_core) at=69.5n > /dev/null
  let split_now = v(bl) - v(blb)
  meas tran first_split find split_now when v(sae)=$&vhalf rise=1 > /dev/null
  meas tran second_split find split_now when v(sae)=$&vhalf rise=2 > /dev/null

  let wrong = ((first_q gt vhalf) ne expected) + ((second_q gt vhalf) eq expected)
  let least = sign * first_split
  if -sign * second_split lt least
    let least = -sign * second_split
  end
  let total = $errors + wrong
  set errors = "$&total"
  if least lt $split
    set split = "$&least"
  end
  destroy all
  let value = value + 1
end

* ----------------------------------------------------------------------------
*  Offset of the same sense amplifier
* ----------------------------------------------------------------------------

* Bisection on dv = BL - BLB, forced from VDDP, read in the first cycle.
* A limit that never moved means that the offset lies beyond it. The
* decision is read from the last time point instead of a measure, because
* a failed measure would keep its old value in the loop. Through 1 ohm
* the time step stalled once (fs, -40 C), so the force is 10 ohm. The read
* current of the row 0 cell moves its bitline by under 0.5 mV through it.
alterparam opening = 0
reset
alter rforce_bl = 10
alter rforce_blb = 10

let low = -0.03
let high = 0.03
let resolved = 1
let step = 0
dowhile step lt 5
  let dv = (low + high) / 2
  if dv gt 0
    alter vforce_bl dc = 0
    alter vforce_blb dc = dv
  else
    alter vforce_bl dc = -dv
    alter vforce_blb dc = 0
  end
  tran 10p 7n 0 100p

  let high_side = v(xcolumn.set)[length(v(xcolumn.set)) - 1]
  let low_side = v(xcolumn.reset)[length(v(xcolumn.reset)) - 1]
  if abs(high_side - low_side) lt 0.5
    let resolved = 0
  end
  if high_side gt low_side
    let high = dv
  else
    let low = dv
  end
  destroy all
  let step = step + 1
end
let valid = resolved * (low gt -0.03) * (high lt 0.03)

* ----------------------------------------------------------------------------
*  Figures
* ----------------------------------------------------------------------------

let errors = $errors
let split_mv = 1000 * $split
let offset_mv = 1000 * (low + high) / 2
let split_margin_mv = split_mv - abs(offset_mv)
echo "errors = $&errors"
echo "split_mv = $&split_mv"
if valid eq 1
  echo "offset_mv = $&offset_mv"
  echo "split_margin_mv = $&split_margin_mv"
else
  echo "limits do not bracket the offset, no figure"
end
.endc

.end
