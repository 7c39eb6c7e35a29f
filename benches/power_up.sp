* WURL-RAMP power-up bench
* ============================================================================
* power_up.sp  -  conversions through a slow VDDA ramp and reset release
* ============================================================================

.include $ROOT/spice/wurl_ramp_afe.spice
.include $ROOT/benches/wurl_ramp_cosim.inc

.param tramp      = 100u
.param vddd_delay = 0
.param window     = 48u
.param release    = {max(tramp * 3.0 / vdd, vddd_delay + 1u) + 5u}
.csparam rstn_at  = {release}
.csparam run_end  = {window + release}

* ----------------------------------------------------------------------------
* Supplies and pins
* ----------------------------------------------------------------------------
* Every node starts at zero. VDDA ramps from 0 to vdd in tramp, and VDDD is
* up from the start, or rises in 1 us at vddd_delay. rst_n rises 5 us after
* VDDA has reached 3.0 V and VDDD is up, and start pulses every 2 us from
* 1 us on. Every logic pin follows VDDD, so nothing drives a pin above an
* unpowered cell. window is long enough for two conversions at ss_cold.
* The trim code is 16, as in the conversion bench.

VA       vdda    0 pwl(0 0 {tramp} {vdd})
VD       vddd    0 pwl(0 {vddd_delay > 0 ? 0 : vddd} {max(vddd_delay, 1n)} {vddd_delay > 0 ? 0 : vddd}
+                      {max(vddd_delay, 1n) + 1u} {vddd})

Vclk_u   clk_u   0 pulse(0 1 1n 0.1n 0.1n 7.7125n 15.625n)
Vrstn_u  rstn_u  0 pwl(0 0 {release} 0 {release + 0.2n} 1)
Vstart_u start_u 0 pulse(0 1 1u 0.2n 0.2n 0.5u 2u)
Bclk     clk_s   0 v = v(vddd) * v(clk_u)
Brstn    rstn_s  0 v = v(vddd) * v(rstn_u)
Bstart   start_s 0 v = v(vddd) * v(start_u)

Rclk     clk_s   clk   500
xw_clk   clk     0     cparasitic c=40f
Rrstn    rstn_s  rst_n 1k
Rstart   start_s start 1k
Vlo      code_0  0     0
Rt0      code_0  t0    1k
Rt1      code_0  t1    1k
Rt2      code_0  t2    1k
Rt3      code_0  t3    1k
Rt4      vddd    t4    1k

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

.option reltol=1e-3

.control
set num_threads=1
save v(vdda) v(vddd) v(rst_n) v(done) v(busy) v(overflow) v(early_trip)
+ v(xmacro.ramp_rst_x) v(xmacro.clk_i) v(xmacro.cmp_i)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10)
tran 10n $&run_end 0 10n uic

* ----------------------------------------------------------------------------
* Waveforms for the conversion check
* ----------------------------------------------------------------------------
* The count pins are folded into one vector, so the file holds eleven
* vectors. wurl_ramp.power_up reads it and prints the figures.

let last  = length(time) - 1
let half  = v(vddd)[last] / 2
let count_level = 0
let weight = 1
foreach node c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10
  let count_level = count_level + weight * (v($node) gt half)
  let weight = weight * 2
end
set filetype=binary
write power_up.raw v(vdda) v(vddd) v(rst_n) v(done) v(busy) v(overflow) v(early_trip)
+ v(xmacro.ramp_rst_x) v(xmacro.clk_i) v(xmacro.cmp_i) count_level

let rstn_at_us = rstn_at * 1e6
echo "rstn_at_us = $&rstn_at_us"
rusage time
.endc
.end
