* WURL-RAMP ripple bench
* ============================================================================
* ripple.sp  -  reading shift under 50 MHz ground and supply ripple
* ============================================================================

.include $ROOT/spice/wurl_ramp_afe.spice
.include $ROOT/benches/afe_harness.inc

.param trel   = 2u
.param ripple = 0
.param phase  = 0
.param code   = 16

* ----------------------------------------------------------------------------
* Supplies with ripple
* ----------------------------------------------------------------------------
* VSS bounces up while VDDD droops, each by a 100 mV square wave at 50 MHz
* with 0.5 ns edges through 1 Ohm. VDDA stays on the bench ground, so it
* ripples against VSS as well. The release falls on a whole ripple period
* at phase 0, and half a period before a ripple edge at phase 180.

VA    vdda   0      {vdd}
VD    vddd_s vss_s  pulse({vddd} {vddd-2*ripple} {phase} 0.5n 0.5n 9.5n 20n)
RD    vddd_s vddd   1
VS    vss_s  0      pulse(0 {ripple} {phase} 0.5n 0.5n 9.5n 20n)
RS    vss_s  vss    1

* ----------------------------------------------------------------------------
* Reset and trim code
* ----------------------------------------------------------------------------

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

xdut vdda vddd vss rst_in t0 t1 t2 t3 t4 cmp afe_harness

* corner temperature, read back by the control block
Btemp tcorner 0 v = temper
Rtemp tcorner 0 1meg

.control
set num_threads=1

* Every run ends once the comparator is well past its trip. A stop holds
* for one run only, so it is set again before each.
save v(cmp) v(vss) v(xdut.rst) v(tcorner)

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
* Quiet run and the ripple phases
* ----------------------------------------------------------------------------
* The phases are in degrees of the 20 ns ripple period against the release.
* make ripple-phases runs a copy of this deck with twenty of them. Every
* window holds code 16 at ss_cold, which trips about 22.4 us into the run.

set phases_deg = ( 0 180 )

alterparam ripple = 0
reset
option temp = $corner_temp
stop when v(cmp) > 0.85
tran 2n 26u
let rst_local = v(xdut.rst) - v(vss)
let cmp_local = v(cmp) - v(vss)
meas tran t_rel  when rst_local=0.5 fall=1
meas tran t_trip when cmp_local=0.6 rise=1 td=t_rel
let ramp = (t_trip - t_rel) * 1e6
set ramp_quiet = "$&ramp"
set shift_worst = 0

foreach phase_deg $phases_deg
  let phase_s = $phase_deg / 360 * 20e-9
  alterparam ripple = 0.1
  alterparam phase = $&phase_s
  reset
  option temp = $corner_temp
  stop when v(cmp) > 0.85
  tran 1n 26u
  let rst_local = v(xdut.rst) - v(vss)
  let cmp_local = v(cmp) - v(vss)
  meas tran t_rel  when rst_local=0.5 fall=1
  meas tran t_trip when cmp_local=0.6 rise=1 td=t_rel
  let shift_phase_ns = ((t_trip - t_rel) * 1e6 - $ramp_quiet) * 1e3
  echo "shift_ns_$phase_deg = $&shift_phase_ns"
  if abs(shift_phase_ns) > $shift_worst
    let shift_abs = abs(shift_phase_ns)
    set shift_worst = "$&shift_abs"
  end
end

* ----------------------------------------------------------------------------
* Slope from two quiet runs 4 K apart, one-sided at the range ends
* ----------------------------------------------------------------------------

alterparam ripple = 0
alterparam phase = 0
reset
option temp = $slope_low
stop when v(cmp) > 0.85
tran 2n 26u
let rst_local = v(xdut.rst) - v(vss)
let cmp_local = v(cmp) - v(vss)
meas tran t_rel  when rst_local=0.5 fall=1
meas tran t_trip when cmp_local=0.6 rise=1 td=t_rel
let ramp = (t_trip - t_rel) * 1e6
set ramp_cool = "$&ramp"

reset
option temp = $slope_high
stop when v(cmp) > 0.85
tran 2n 26u
let rst_local = v(xdut.rst) - v(vss)
let cmp_local = v(cmp) - v(vss)
meas tran t_rel  when rst_local=0.5 fall=1
meas tran t_trip when cmp_local=0.6 rise=1 td=t_rel
let ramp = (t_trip - t_rel) * 1e6
set ramp_warm = "$&ramp"

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

let ramp_us_quiet = $ramp_quiet
let shift_ns = $shift_worst
let us_per_k = ($ramp_warm - $ramp_cool) / 4
let shift_k  = shift_ns * 1e-3 / abs(us_per_k)
echo "ramp_us_quiet = $&ramp_us_quiet"
echo "us_per_k = $&us_per_k"
echo "shift_ns = $&shift_ns"
echo "shift_k = $&shift_k"
.endc
.end
