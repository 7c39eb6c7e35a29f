* ============================================================================
* ripple_run.ctl  -  one trip-time run of the ripple bench
* ============================================================================
* make ripple-phases puts this block after the circuit of ripple.sp, so each
* phase, the quiet run and the two slope runs are separate runs that signoff
* can spread over several processes.

.param phase_deg = 0
.param slope_run = 0

Bphase  phase_node  0 v = {phase_deg}
Rphase  phase_node  0 1meg
Bslope  slope_node  0 v = {slope_run}
Rslope  slope_node  0 1meg
Bcode   code_node   0 v = {code}
Rcode   code_node   0 1meg
Bripple ripple_node 0 v = {ripple}
Rripple ripple_node 0 1meg

.control
set num_threads=1

* The circuit's settings are read back from the operating point and kept
* as variables, because the vectors of one plot are gone in the next.
save v(cmp) v(vss) v(xdut.rst) v(tcorner)
+ v(phase_node) v(slope_node) v(code_node) v(ripple_node)

op
let temp_corner = v(tcorner)
let phase_now = v(phase_node)
let slope_now = v(slope_node)
let code_now = v(code_node)
let ripple_now = v(ripple_node) * 1e3
set phase_deg = "$&phase_now"
set slope_run = "$&slope_now"
set code = "$&code_now"
set ripple_mv = "$&ripple_now"

* ----------------------------------------------------------------------------
* Run temperature
* ----------------------------------------------------------------------------
* slope_run 1 and 2 are the cool and warm runs of the slope, 4 K apart and
* one-sided at the range ends, as in ripple.sp.

let temp_low = temp_corner
if temp_corner > 121
  let temp_low = temp_corner - 4
end
let temp_run = temp_corner
if slope_now > 0.5
  let temp_run = temp_low
end
if slope_now > 1.5
  let temp_run = temp_low + 4
end
set run_temp = "$&temp_run"

* ----------------------------------------------------------------------------
* Trip time
* ----------------------------------------------------------------------------
* The phase reaches the sources through alterparam, as in ripple.sp.

let phase_s = phase_now / 360 * 20e-9
alterparam phase = $&phase_s
reset
option temp = $run_temp
stop when v(cmp) > 0.85
if $ripple_mv > 0
  tran 1n 26u
else
  tran 2n 26u
end
let rst_local = v(xdut.rst) - v(vss)
let cmp_local = v(cmp) - v(vss)
meas tran t_rel  when rst_local=0.5 fall=1
meas tran t_trip when cmp_local=0.6 rise=1 td=t_rel
let ramp_us = (t_trip - t_rel) * 1e6

echo "phase_deg = $phase_deg"
echo "slope_run = $slope_run"
echo "code = $code"
echo "ripple_mv = $ripple_mv"
echo "temp_c = $run_temp"
echo "ramp_us = $&ramp_us"
.endc
.end
