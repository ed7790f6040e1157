* ============================================================================
*  bitline.sp    bitline capacitance of the array, wordlines low
* ============================================================================

* supply
Vvdda  vdda  0  {vdd}

* checkerboard write, then every wordline low
* Even rows take Q = 0 and odd rows Q = 1, written through the bitlines so
* that no cell starts metastable.
Vwl_even  wl_even  0  PWL(0 0 0.2n 0 0.3n {vdd} 1.2n {vdd} 1.3n 0)
Vwl_odd   wl_odd   0  PWL(0 0 1.5n 0 1.6n {vdd} 2.5n {vdd} 2.6n 0)

* bitlines
* BL0 (edge column) and BL8 (inner column) are ramped down by 100 mV, the
* split of the read budget, while every other bitline is back at VDD.
.param low = {vdd - 0.1}
Vbl0   bl0   0  PWL(0 {vdd} 0.1n 0 1.35n 0 1.45n {vdd} 4n {vdd} 5n {low} 5.5n {low})
Vbl8   bl8   0  PWL(0 {vdd} 0.1n 0 1.35n 0 1.45n {vdd} 4n {vdd} 5n {low} 5.5n {low})
Vbl    bl    0  PWL(0 {vdd} 0.1n 0 1.35n 0 1.45n {vdd})
Vblb   blb   0  PWL(0 {vdd} 1.4n {vdd} 1.45n 0 2.7n 0 2.8n {vdd})

Xarray
+ bl0 bl  bl  bl  bl  bl  bl  bl  bl8 bl  bl  bl  bl  bl  bl  bl
+ blb blb blb blb blb blb blb blb blb blb blb blb blb blb blb blb
+ wl_even wl_odd wl_even wl_odd wl_even wl_odd wl_even wl_odd
+ wl_even wl_odd wl_even wl_odd wl_even wl_odd wl_even wl_odd
+ vdda 0 array

.control
set num_threads=1
save i(vbl0) i(vbl8) v(vdda) v(xarray.xr0c0.q) v(xarray.xr15c8.q)
tran 10p 5.5n

* leakage before the ramp, then charge during it
meas tran leak0 avg i(vbl0) from=3.5n to=4n
meas tran leak8 avg i(vbl8) from=3.5n to=4n
meas tran charge0 integ i(vbl0) from=4n to=5n
meas tran charge8 integ i(vbl8) from=4n to=5n

* a cell that lost its data would change the load
meas tran low_end find v(xarray.xr0c0.q) at=5.5n
meas tran high_end find v(xarray.xr15c8.q) at=5.5n
meas tran supply find v(vdda) at=5.5n

let cap_edge = 1e15 * (charge0 - leak0 * 1n) / 0.1
let cap_inner = 1e15 * (charge8 - leak8 * 1n) / 0.1
let cap = cap_edge
if cap_inner gt cap
  let cap = cap_inner
end
let held = 1
if low_end gt 0.1
  let held = 0
end
if high_end lt supply - 0.1
  let held = 0
end

echo "cap_edge_ff = $&cap_edge"
echo "cap_inner_ff = $&cap_inner"
echo "cap_ff = $&cap"
echo "data_held = $&held"
.endc

.end
