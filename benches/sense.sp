* ============================================================================
*  sense.sp    sense amplifier input offset by bisection
* ============================================================================

* supply and enable
Vdd       vddp    0        {vdd}
Vsae      sae_in  0        PWL(0 0 1n 0 1.15n {vdd})
Xbuffer   sae     sae_in   vddp    0        sg13g2_buf_2
Xsae_wire sae     0        cparasitic C=30f

* bitlines
* The sources hold each bitline below VDDP by their value, which keeps
* the supply figure out of the bisection.
Vbl       vddp    bl_in    DC 0
Vblb      vddp    blb_in   DC 0
Xbl_res   bl_in   bl       0        rppd     w=0.5e-6 l=2e-6
Xblb_res  blb_in  blb      0        rppd     w=0.5e-6 l=2e-6
Xbl_wire  bl      0        cparasitic C=25f
Xblb_wire blb     0        cparasitic C=25f

* amplifier and its load
Xsense    bl      blb      sae     s        r       vddp    0       sense_amp
Xlatch    s       r        0       q_core   vddp    0       out_latch
Xoutput   q_out   q_core   vddp    vddp     0       sg13g2_nand2_1

.control
set num_threads=1
save v(s) v(r)

* bisection on dv = BL - BLB
* The first two steps check that the limits bracket the offset. The
* decision is read from the last time point instead of a measure,
* because a failed measure would keep its old value in the loop.
let low = -0.06
let high = 0.06
let valid = 1
let step = 0
dowhile step lt 12
  if step eq 0
    let dv = low
  else
    if step eq 1
      let dv = high
    else
      let dv = (low + high) / 2
    end
  end

  if dv gt 0
    alter vbl dc = 0
    alter vblb dc = dv
  else
    alter vbl dc = -dv
    alter vblb dc = 0
  end
  tran 5p 3n

  let high_side = v(s)[length(v(s)) - 1]
  let low_side = v(r)[length(v(r)) - 1]
  let decision = high_side gt low_side
  if step lt 2
    if abs(high_side - low_side) lt 0.5
      let valid = 0
    end
    if decision ne step
      let valid = 0
    end
  else
    if decision eq 1
      let high = dv
    else
      let low = dv
    end
  end
  destroy all
  let step = step + 1
end

* result, signed so that its sigma can be taken
let offset = 1000 * (low + high) / 2
if valid eq 1
  echo "offset_mv = $&offset"
else
  echo "limits do not bracket the offset, no figure"
end
.endc

.end
