* WURL-RAMP model agreement bench, transistor side
* ============================================================================
* agreement.sp  -  release to trip of the front end at code 16
* ============================================================================

.include $ROOT/spice/wurl_ramp_afe.spice
.include $ROOT/benches/afe_harness.inc

.param trel = 2u

* ----------------------------------------------------------------------------
* Supplies, reset and code 16
* ----------------------------------------------------------------------------
* rst is released by a 0.2 ns edge through the harness's own driver, and the
* ramp runs from there to the comparator's trip at its load's input.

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
save v(vddd) v(cmp) v(xdut.rst)

* the agreement command sets the run's temperature on this line
option temp = 27
stop when v(cmp) > 1.0
tran 2n 30u

let last = length(time) - 1
let half = v(vddd)[last] / 2
meas tran t_release when v(xdut.rst)=half fall=1
meas tran t_trip    when v(cmp)=half rise=1 td=t_release
let ramp_s = t_trip - t_release
print ramp_s
.endc
.end
