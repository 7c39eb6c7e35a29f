* WURL-RAMP current bench
* ============================================================================
* current.sp  -  supply current over one conversion, sequencer as cells
* ============================================================================

.include $ROOT/spice/wurl_ramp_afe.spice
.include $ROOT/benches/wurl_ramp_gates.inc

* ----------------------------------------------------------------------------
* Supplies and pins
* ----------------------------------------------------------------------------
* The run starts from the operating point with the sequencer held in reset,
* so rst_n may rise at 0.2 us, and start comes after the 2 us hold; the window
* from start to done holds one conversion and nothing else. The start-up
* bench covers the supply ramp. The sequencer as cells is the slow part of
* this run, so reltol is 1e-3 here; an average current needs no finer step.
*
* Every pin is fed through its driver's resistance into its line's own
* capacitance. Through 50 ohm alone, with no line, the clock node stopped
* the run with "timestep too small".

VA     vdda    0 {vdd}
VD     vddd    0 {vddd}
Vclk   clk_s   0 pulse(0 {vddd} 1n 0.1n 0.1n 7.7125n 15.625n)
Rclk   clk_s   clk 500
xw_clk clk     0 cparasitic c=40f
Vrstn  rstn_s  0 pwl(0 0 0.2u 0 0.2002u {vddd})
Rrstn  rstn_s  rst_n 1k
Vstart start_s 0 pwl(0 0 2.4u 0 2.4002u {vddd} 2.9u {vddd} 2.9002u 0)
Rstart start_s start 1k
Vlo    code_0  0 0
Rt0    code_0  t0 1k
Rt1    code_0  t1 1k
Rt2    code_0  t2 1k
Rt3    code_0  t3 1k
Rt4    vddd    t4 1k

* The operating point needs a shunt from every node. From all zeros the
* HBTs' self-heating gets NaN on the first iteration, and with the cells in
* the matrix gmin and source stepping then fail; 1e12 ohm still fails, 1e11
* converges. The shunts draw about 0.02 uA from the supplies at tt, about
* 0.05 % of the figure, on the high side.
.option rshunt=1e11

* pin lines
xw_rstn  rst_n 0 cparasitic c=20f
xw_start start 0 cparasitic c=20f
xw_t0    t0    0 cparasitic c=20f
xw_t1    t1    0 cparasitic c=20f
xw_t2    t2    0 cparasitic c=20f
xw_t3    t3    0 cparasitic c=20f
xw_t4    t4    0 cparasitic c=20f

xmacro vdda vddd 0 clk rst_n start t0 t1 t2 t3 t4 done busy overflow early_trip wurl_ramp_gates
xw_done done 0 cparasitic c=5f

.option reltol=1e-3

.control
set num_threads=1
save v(vddd) v(done) v(start) i(va) i(vd)

* done rails at VDDD, so the run can end once it passes 1.0 V. With the
* default maximum step the run stopped at 1.02 us on "timestep too small"
* at an HBT of the core, after a change of the synthesised netlist; a 2 ns
* maximum step runs through at the same speed.
stop when v(done) > 1.0
tran 10n 24u 0 2n

* ----------------------------------------------------------------------------
* Average over the conversion
* ----------------------------------------------------------------------------

let last = length(time) - 1
let half = v(vddd)[last] / 2
meas tran t_start when v(start)=half rise=1
meas tran t_done  when v(done)=half rise=1 td=t_start
meas tran analog_a  avg i(va) from=t_start to=t_done
meas tran digital_a avg i(vd) from=t_start to=t_done
let analog_ua  = -analog_a * 1e6
let digital_ua = -digital_a * 1e6
let supply_current_ua = analog_ua + digital_ua
let conversion_us = (t_done - t_start) * 1e6
echo "analog_ua = $&analog_ua"
echo "digital_ua = $&digital_ua"
echo "conversion_us = $&conversion_us"
echo "supply_current_ua = $&supply_current_ua"
.endc
.end
