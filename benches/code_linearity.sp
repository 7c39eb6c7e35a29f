* WURL-RAMP code linearity bench
* ============================================================================
* code_linearity.sp  -  ramp capacitance against trim code
* ============================================================================

.include $ROOT/spice/wurl_ramp_afe.spice
.include $ROOT/benches/afe_harness.inc

.param trel = 2u
.param code = 16

* ----------------------------------------------------------------------------
* Supplies, reset and code
* ----------------------------------------------------------------------------
* The time from 0.05 to 0.25 V on the ramp is C/I times 0.2 V, and I is the
* same in every run, so the times give C(code) up to one factor.

VA   vdda   0 {vdd}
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

.control
set num_threads=1

* Every run ends once the ramp has passed 0.25 V. A stop holds for one run
* only, so it is set again before each. Code 31 at ss_cold reaches 0.25 V
* about 11.9 us into the run, so the window is 14 us.
save v(xdut.xafe.xafe.ramp)

foreach trim_code 0 1 2 4 8 16 31
  alterparam code = $trim_code
  reset
  stop when v(xdut.xafe.xafe.ramp) > 0.3
  tran 2n 14u
  meas tran t_low  when v(xdut.xafe.xafe.ramp)=0.05 rise=1
  meas tran t_high when v(xdut.xafe.xafe.ramp)=0.25 rise=1
  let span_us = (t_high - t_low) * 1e6
  echo "span_us_code$trim_code = $&span_us"
end
.endc
.end
