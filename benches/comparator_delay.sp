* WURL-RAMP comparator delay bench
* ============================================================================
* comparator_delay.sp  -  comparator delay at both ends of the range
* ============================================================================

.include $ROOT/spice/wurl_ramp_afe.spice
.include $ROOT/benches/afe_harness.inc

.param trel = 2u

* ----------------------------------------------------------------------------
* Supplies, reset and code 16
* ----------------------------------------------------------------------------
* The delay is taken from the ramp crossing vbe to the comparator output at
* VDDD/2, with the ramp's own slope, at -40 and 125 C in one run.

VA   vdda   0 {vdd}
VD   vddd   0 {vddd}
Vrst rst_s  0 pwl(0 {vddd} {trel} {vddd} {trel+0.2n} 0)
Rrst rst_s  rst_in 1k
Vlo  code_0 0 0
Vhi  code_1 0 {vddd}
Rt0  code_0 t0 1k
Rt1  code_0 t1 1k
Rt2  code_0 t2 1k
Rt3  code_0 t3 1k
Rt4  code_1 t4 1k

xdut vdda vddd 0 rst_in t0 t1 t2 t3 t4 cmp afe_harness

.control
set num_threads=1

* Every run ends once the comparator is well past its trip. A stop holds
* for one run only, so it is set again before each.
save v(vddd) v(cmp) v(xdut.xafe.xafe.ramp) v(xdut.xafe.xafe.vbe)

option temp = -40
stop when v(cmp) > 1.0
tran 2n 24u
let last = length(time) - 1
let half = v(vddd)[last] / 2
let over = v(xdut.xafe.xafe.ramp) - v(xdut.xafe.xafe.vbe)
meas tran t_cross when over=0 rise=1
meas tran t_trip  when v(cmp)=half rise=1 td=t_cross
let delay = (t_trip - t_cross) * 1e9
set delay_cold = "$&delay"

option temp = 125
stop when v(cmp) > 1.0
tran 2n 24u
let last = length(time) - 1
let half = v(vddd)[last] / 2
let over = v(xdut.xafe.xafe.ramp) - v(xdut.xafe.xafe.vbe)
meas tran t_cross when over=0 rise=1
meas tran t_trip  when v(cmp)=half rise=1 td=t_cross
let delay = (t_trip - t_cross) * 1e9
set delay_hot = "$&delay"

let delay_cold_ns = $delay_cold
let delay_hot_ns  = $delay_hot
let delay_ns = delay_cold_ns
if delay_hot_ns > delay_ns
  let delay_ns = delay_hot_ns
end
let delay_spread_ns = abs(delay_cold_ns - delay_hot_ns)
echo "delay_cold_ns = $&delay_cold_ns"
echo "delay_hot_ns = $&delay_hot_ns"
echo "delay_ns = $&delay_ns"
echo "delay_spread_ns = $&delay_spread_ns"
.endc
.end
