* WURL-RAMP supply bench
* ============================================================================
* supply.sp  -  reading shift over VDDA 3.0 to 3.6 V
* ============================================================================

.include $ROOT/spice/wurl_ramp_afe.spice
.include $ROOT/benches/afe_harness.inc

.param vset  = 0
.param trel  = 2u
.param code  = 16

* ----------------------------------------------------------------------------
* Supplies, reset and trim code
* ----------------------------------------------------------------------------
* The run starts from the operating point, and the start-up bench covers
* the supply ramp. A vset of zero leaves VDDA at the corner's supply.

VA   vdda   0 {vset > 0 ? vset : vdd}
VD   vddd   0 {vddd}
Vrst rst_s  0 pwl(0 {vddd} {trel} {vddd} {trel+0.2n} 0)
Rrst rst_s  rst_in 1k
Vt0  code_0 0 {vddd * (floor(code / 1)  - 2 * floor(code / 2))}
Vt1  code_1 0 {vddd * (floor(code / 2)  - 2 * floor(code / 4))}
Vt2  code_2 0 {vddd * (floor(code / 4)  - 2 * floor(code / 8))}
Vt3  code_3 0 {vddd * (floor(code / 8)  - 2 * floor(code / 16))}
Vt4  code_4 0 {vddd * (floor(code / 16) - 2 * floor(code / 32))}
Rt0  code_0 t0 1k
Rt1  code_1 t1 1k
Rt2  code_2 t2 1k
Rt3  code_3 t3 1k
Rt4  code_4 t4 1k

xdut vdda vddd 0 rst_in t0 t1 t2 t3 t4 cmp afe_harness

* corner temperature, read back by the control block
Btemp tcorner 0 v = temper
Rtemp tcorner 0 1meg

.control
set num_threads=1

* Every run ends once the comparator is well past its trip. A stop holds
* for one run only, so it is set again before each.
save v(cmp) v(xdut.rst) v(tcorner) v(xdut.xafe.xafe.ramp) v(xdut.xafe.xafe.vbe)
+ v(xdut.xafe.xafe.xcore.na) v(xdut.xafe.xafe.xcore.nb)

op
let temp_corner = v(tcorner)
let temp_low = temp_corner
if temp_corner > 121
  let temp_low = temp_corner - 4
end
let temp_high = temp_low + 4
set corner_temp = "$&temp_corner"
set slope_low = "$&temp_low"
set slope_high = "$&temp_high"

* ----------------------------------------------------------------------------
* Trip time at 3.0 and 3.6 V, corner temperature
* ----------------------------------------------------------------------------
* Every window holds code 16 at ss_cold, which trips about 22.4 us into
* the run.

alterparam vset = 3.0
reset
option temp = $corner_temp
stop when v(cmp) > 0.9
tran 2n 26u
meas tran t_rel  when v(xdut.rst)=0.5 fall=1
meas tran t_trip when v(cmp)=0.6 rise=1 td=t_rel
let ramp = (t_trip - t_rel) * 1e6
set ramp_supply_low = "$&ramp"
meas tran t_low  when v(xdut.xafe.xafe.ramp)=0.2 rise=1 td=t_rel
meas tran t_high when v(xdut.xafe.xafe.ramp)=0.4 rise=1 td=t_rel
let slope = 0.2 / ((t_high - t_low) * 1e6)
set slope_supply_low = "$&slope"
let core_error = v(xdut.xafe.xafe.xcore.nb) - v(xdut.xafe.xafe.xcore.na)
meas tran balance avg core_error from=t_low to=t_high
let balance_uv = balance * 1e6
set balance_supply_low = "$&balance_uv"
let over = v(xdut.xafe.xafe.ramp) - v(xdut.xafe.xafe.vbe)
meas tran trip_level find over at=t_trip
let trip_mv = trip_level * 1e3
set trip_supply_low = "$&trip_mv"

alterparam vset = 3.6
reset
option temp = $corner_temp
stop when v(cmp) > 0.9
tran 2n 26u
meas tran t_rel  when v(xdut.rst)=0.5 fall=1
meas tran t_trip when v(cmp)=0.6 rise=1 td=t_rel
let ramp = (t_trip - t_rel) * 1e6
set ramp_supply_high = "$&ramp"
meas tran t_low  when v(xdut.xafe.xafe.ramp)=0.2 rise=1 td=t_rel
meas tran t_high when v(xdut.xafe.xafe.ramp)=0.4 rise=1 td=t_rel
let slope = 0.2 / ((t_high - t_low) * 1e6)
set slope_supply_high = "$&slope"
let core_error = v(xdut.xafe.xafe.xcore.nb) - v(xdut.xafe.xafe.xcore.na)
meas tran balance avg core_error from=t_low to=t_high
let balance_uv = balance * 1e6
set balance_supply_high = "$&balance_uv"
let over = v(xdut.xafe.xafe.ramp) - v(xdut.xafe.xafe.vbe)
meas tran trip_level find over at=t_trip
let trip_mv = trip_level * 1e3
set trip_supply_high = "$&trip_mv"

* ----------------------------------------------------------------------------
* Slope from two quiet runs 4 K apart, one-sided at the range ends
* ----------------------------------------------------------------------------

alterparam vset = 0
reset
option temp = $slope_low
stop when v(cmp) > 0.9
tran 2n 26u
meas tran t_rel  when v(xdut.rst)=0.5 fall=1
meas tran t_trip when v(cmp)=0.6 rise=1 td=t_rel
let ramp = (t_trip - t_rel) * 1e6
set ramp_cool = "$&ramp"

reset
option temp = $slope_high
stop when v(cmp) > 0.9
tran 2n 26u
meas tran t_rel  when v(xdut.rst)=0.5 fall=1
meas tran t_trip when v(cmp)=0.6 rise=1 td=t_rel
let ramp = (t_trip - t_rel) * 1e6
set ramp_warm = "$&ramp"

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

* The ramp's slope stands for the ramp current, nb - na during the ramp
* for the core's error in delta VBE (the OTA's offset), and ramp less vbe
* at the trip for the comparator's level; each at both supplies.

let slope_v_per_us_3v0 = $slope_supply_low
let slope_v_per_us_3v6 = $slope_supply_high
let ramp_current_change_ppm = (slope_v_per_us_3v6 / slope_v_per_us_3v0 - 1) * 1e6
let core_error_uv_3v0 = $balance_supply_low
let core_error_uv_3v6 = $balance_supply_high
let core_error_change_uv = core_error_uv_3v6 - core_error_uv_3v0
let trip_mv_3v0 = $trip_supply_low
let trip_mv_3v6 = $trip_supply_high
let trip_change_mv = trip_mv_3v6 - trip_mv_3v0
echo "slope_v_per_us_3v0 = $&slope_v_per_us_3v0"
echo "slope_v_per_us_3v6 = $&slope_v_per_us_3v6"
echo "ramp_current_change_ppm = $&ramp_current_change_ppm"
echo "core_error_uv_3v0 = $&core_error_uv_3v0"
echo "core_error_uv_3v6 = $&core_error_uv_3v6"
echo "core_error_change_uv = $&core_error_change_uv"
echo "trip_mv_3v0 = $&trip_mv_3v0"
echo "trip_mv_3v6 = $&trip_mv_3v6"
echo "trip_change_mv = $&trip_change_mv"

let ramp_us_3v0 = $ramp_supply_low
let ramp_us_3v6 = $ramp_supply_high
let us_per_k    = ($ramp_warm - $ramp_cool) / 4
let shift_ns    = (ramp_us_3v6 - ramp_us_3v0) * 1e3
let shift_k     = abs(ramp_us_3v6 - ramp_us_3v0) / abs(us_per_k)
echo "ramp_us_3v0 = $&ramp_us_3v0"
echo "ramp_us_3v6 = $&ramp_us_3v6"
echo "us_per_k = $&us_per_k"
echo "shift_ns = $&shift_ns"
echo "shift_k = $&shift_k"
.endc
.end
