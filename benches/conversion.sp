* WURL-RAMP conversion bench
* ============================================================================
* conversion.sp  -  one conversion of the whole circuit
* ============================================================================

.include $ROOT/spice/wurl_ramp_afe.spice
.include $ROOT/benches/wurl_ramp_cosim.inc

* ----------------------------------------------------------------------------
* Supplies and pins
* ----------------------------------------------------------------------------
* The run starts from the operating point with VDDA long settled, so rst_n
* may rise at 0.2 us. start comes after the 2 us hold, and the run ends once
* done has risen. The start-up bench covers the supply ramp.
*
* make power-up compares its conversions with a start at 40.4 us (start_at),
* because before the off trim plates were tied to the ramp a start at 2.4 us
* read 0.4 to 0.6 mV of pedestal still settling from the operating point.
* Code 16 at ss_cold raises done 21.3 us after the start, so the window is
* 24 us.

.param code = 16
.param start_at = 2.4u
.csparam run_end = {start_at + 24u}

VA     vdda    0 {vdd}
VD     vddd    0 {vddd}
Vclk   clk_s   0 pulse(0 {vddd} 1n 0.1n 0.1n 7.7125n 15.625n)
Rclk   clk_s   clk 500
xw_clk clk     0 cparasitic c=40f
Vrstn  rstn_s  0 pwl(0 0 0.2u 0 0.2002u {vddd})
Rrstn  rstn_s  rst_n 1k
Vstart start_s 0 pwl(0 0 {start_at} 0 {start_at + 0.2n} {vddd} {start_at + 0.5u} {vddd} {start_at + 0.5u + 0.2n} 0)
Rstart start_s start 1k
Vt0    code_0  0 {vddd * (floor(code / 1)  - 2 * floor(code / 2))}
Vt1    code_1  0 {vddd * (floor(code / 2)  - 2 * floor(code / 4))}
Vt2    code_2  0 {vddd * (floor(code / 4)  - 2 * floor(code / 8))}
Vt3    code_3  0 {vddd * (floor(code / 8)  - 2 * floor(code / 16))}
Vt4    code_4  0 {vddd * (floor(code / 16) - 2 * floor(code / 32))}
Rt0    code_0  t0 1k
Rt1    code_1  t1 1k
Rt2    code_2  t2 1k
Rt3    code_3  t3 1k
Rt4    code_4  t4 1k

* pin lines
xw_rstn  rst_n 0 cparasitic c=20f
xw_start start 0 cparasitic c=20f
xw_t0    t0    0 cparasitic c=20f
xw_t1    t1    0 cparasitic c=20f
xw_t2    t2    0 cparasitic c=20f
xw_t3    t3    0 cparasitic c=20f
xw_t4    t4    0 cparasitic c=20f

xmacro vdda vddd 0 clk rst_n start t0 t1 t2 t3 t4 done busy overflow early_trip
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 wurl_ramp_cosim

* The clock's edges set the time step here, and the count needs no tighter
* tolerance than the kit default.
.option reltol=1e-3

.control
set num_threads=1
save v(vddd) v(start) v(done) v(overflow) v(early_trip) v(xmacro.ramp_rst_x) v(xmacro.clk_i) v(xmacro.cmp_i) v(xmacro.xafe.xafe.ramp)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10)

* done rails at VDDD, which is 1.08 V or more at every corner
stop when v(done) > 1.0
tran 10n $&run_end

* ----------------------------------------------------------------------------
* Release, trip and count
* ----------------------------------------------------------------------------
* The release is the clock edge on which ramp_rst falls, and the trip is the
* comparator reaching the sequencer's bridge threshold after it.

let last = length(time) - 1
let half = v(vddd)[last] / 2
meas tran t_fall when v(xmacro.ramp_rst_x)=half fall=1
let t_from = t_fall - 5n
meas tran t_rel  when v(xmacro.clk_i)=half rise=1 td=t_from
meas tran t_trip when v(xmacro.cmp_i)=half rise=1 td=t_rel
meas tran t_start when v(start)=half rise=1
meas tran t_done  when v(done)=half rise=1 td=t_start

let count = 0
let weight = 1
foreach node c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10
  if v($node)[last] > half
    let count = count + weight
  end
  let weight = weight * 2
end
let expected = floor((t_trip - t_rel) * 64e6) + 2
let count_error_lsb = abs(count - expected)
let overflow_flag = v(overflow)[last] > half
let early_trip_flag = v(early_trip)[last] > half

* ----------------------------------------------------------------------------
* Pedestal
* ----------------------------------------------------------------------------
* The ramp's start, extrapolated back to the release from 0.5 and 1.5 us
* after it, so charge injection and the switch's on-voltage both count.

let t_a = t_rel + 0.5u
let t_b = t_rel + 1.5u
meas tran ramp_a find v(xmacro.xafe.xafe.ramp) at=t_a
meas tran ramp_b find v(xmacro.xafe.xafe.ramp) at=t_b
let pedestal_mv = (ramp_a - (ramp_b - ramp_a) * 0.5) * 1e3
let ramp_us = (t_trip - t_rel) * 1e6

echo "count = $&count"
echo "expected_count = $&expected"
echo "count_error_lsb = $&count_error_lsb"
echo "overflow_flag = $&overflow_flag"
echo "early_trip_flag = $&early_trip_flag"
echo "ramp_us = $&ramp_us"
let time_us = (t_done - t_start) * 1e6
echo "time_us = $&time_us"
echo "pedestal_mv = $&pedestal_mv"
.endc
.end
