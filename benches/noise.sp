* WURL-RAMP noise bench
* ============================================================================
* noise.sp  -  noise spectra of the ramp current, threshold and comparator
* ============================================================================

.include $ROOT/spice/wurl_ramp_afe.spice
.include $ROOT/benches/afe_harness.inc

* ----------------------------------------------------------------------------
* Front end at its operating point
* ----------------------------------------------------------------------------
* The ramp is held in reset, so the operating point is the one the threshold
* and the core have during a conversion.

VA   vdda   0 {vdd}
VD   vddd   0 {vddd}
Vlo  code_0 0 0
Vhi  code_1 0 {vddd}
Rr   code_1 rst 1k
Rt0  code_0 t0 1k
Rt1  code_0 t1 1k
Rt2  code_0 t2 1k
Rt3  code_0 t3 1k
Rt4  code_1 t4 1k
xdut vdda vddd 0 rst t0 t1 t2 t3 t4 cmp afe_harness

* ----------------------------------------------------------------------------
* Ramp current
* ----------------------------------------------------------------------------
* A copy of the contract's source and cascode units on the core's own vbp
* and vbpc, held at a mid-ramp 0.4 V. Hsense reads its current noiselessly
* as 1 V per uA. The copies sit on a follower of the filtered rail vdda_f,
* which keeps the rail's noise on their sources and their current out of it.

Erail   rail_copy 0 xdut.xafe.xafe.vdda_f 0 1
xcopy_s copy_d xdut.xafe.vbp rail_copy rail_copy sg13_hv_pmos w=5u l=45u ng=1 m=1
xcopy_c copy_o xdut.xafe.xafe.vbpc copy_d rail_copy sg13_hv_pmos w=5u l=5u ng=1 m=1
Vsense copy_o 0 0.4
Hsense sense 0 Vsense 1e6
Rsense sense 0 1g

* ----------------------------------------------------------------------------
* Comparator at its trip point
* ----------------------------------------------------------------------------
* A second comparator sees the threshold on both inputs through noiseless
* copies, with Vinput in series with inp. Its output carries the kit cell and
* the wire of the macro's cmp line, so the transfer from Vinput to check_out
* holds both stages and every wire load. Vinput's DC value is set to the
* check comparator's own offset in the control block below. The check
* comparator draws its current from the macro's rail vdda_f, because on the
* follower the last trip sweep lost convergence at ss_cold.
* Its VDDD stage stays on the bench's VDDD, without the macro's VDDD filter.

Ethreshold thr 0 xdut.xafe.xafe.vbe 0 1
Vinput     inp thr dc 0 ac 1
Einn       inn 0 xdut.xafe.xafe.vbe 0 1
xcheck      xdut.xafe.xafe.vdda_f vddd 0 xdut.xafe.vbp xdut.xafe.xafe.vbpc inp inn check_out comparator
xcheck_load check_load check_out vddd 0 sg13g2_buf_1
xcheck_wire check_out 0 cparasitic c=10f

* corner temperature, read back by the control block
Btemp tcorner 0 v = temper
Rtemp tcorner 0 1meg

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Operating point and its temperature slope
* ----------------------------------------------------------------------------

op
let temp_c     = v(tcorner)
let i_ramp_a   = i(vsense)
let vbe_v      = v(xdut.xafe.xafe.vbe)
let temp_step  = 4
if temp_c > 121
  let temp_step = -4
end
let temp_other = temp_c + temp_step
set base_temp  = "$&temp_c"
set other_temp = "$&temp_other"
echo "noise_temp_c = $&temp_c"
echo "temp_step_k = $&temp_step"
echo "i_ramp_a = $&i_ramp_a"
echo "vbe_v = $&vbe_v"

option temp = $other_temp
op
let i_ramp_other_a = i(vsense)
let vbe_other_v    = v(xdut.xafe.xafe.vbe)
echo "i_ramp_other_a = $&i_ramp_other_a"
echo "vbe_other_v = $&vbe_other_v"
option temp = $base_temp

* ----------------------------------------------------------------------------
* Trip point of the check comparator
* ----------------------------------------------------------------------------
* The output swings rail to rail over a few uV at the input, so the offset
* is found by three sweeps around the last crossing, of +-50 mV, +-0.5 mV
* and +-5 uV, the last in 12.5 nV steps, and checked by an operating point.
* Each sweep begins with an operating point of its own, which 50 nV from
* the trip did not converge at ss_cold, so there is no finer fourth sweep.
* A sweep that finds no crossing leaves the output at a rail there, which
* the post script refuses.

let trip_half = v(vddd) / 2
set trip_half   = "$&trip_half"
set trip_centre = 0
foreach trip_span 0.05 5e-4 5e-6
  let trip_lo   = $trip_centre - $trip_span
  let trip_hi   = $trip_centre + $trip_span
  let trip_step = $trip_span / 100
  if $trip_span < 1e-5
    let trip_step = $trip_span / 400
  end
  dc Vinput $&trip_lo $&trip_hi $&trip_step
  meas dc trip_x when v(check_out)=$trip_half rise=1
  set trip_centre = "$&trip_x"
end
alter Vinput dc = $trip_centre
op
let trip_offset_uv = $trip_centre * 1e6
let trip_out_v     = v(check_out)
let trip_vddd_v    = v(vddd)
echo "trip_offset_uv = $&trip_offset_uv"
echo "trip_out_v = $&trip_out_v"
echo "trip_vddd_v = $&trip_vddd_v"

ac lin 1 1 1
let trip_gain = mag(v(check_out))
let trip_gain_db = db(trip_gain)
echo "comparator_gain_db = $&trip_gain_db"

* ----------------------------------------------------------------------------
* Spectra
* ----------------------------------------------------------------------------
* After each noise run the current plot holds the totals, and the one
* before it the spectra.

noise v(sense) Vinput dec 20 1 1g
setplot previous
wrdata noise_ramp.txt onoise_spectrum

noise v(xdut.xafe.xafe.vbe) Vinput dec 20 1 1g
setplot previous
wrdata noise_vbe.txt onoise_spectrum

noise v(check_out) Vinput dec 20 1 1g
setplot previous
wrdata noise_comparator.txt onoise_spectrum inoise_spectrum
.endc
.end
