* WURL-RAMP model block bench
* ============================================================================
* model_blocks.sp  -  block figures for the conversion model
* ============================================================================

.include $ROOT/spice/wurl_ramp_afe.spice
.include $ROOT/benches/afe_harness.inc

.param code        = 16
.param hold_ohm    = 1
.param hold_level  = 0.3
.param sweep_span  = 0
.param ramp_start  = 0.3

* ----------------------------------------------------------------------------
* Supplies, released ramp and code
* ----------------------------------------------------------------------------
* rst stays low, so the ramp source runs into the ramp node. Vhold holds
* that node at 0.3 V through Rhold, which reads the source current and drives
* the node for the capacitance runs and the comparator's offset sweep, where
* Vsweep adds a slow ramp of 2 sweep_span. Rhold is opened for the delay
* runs, where the .ic line starts the ramp just below the trip.

VA   vdda   0 {vdd}
VD   vddd   0 {vddd}
Vrst rst_s  0 0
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

Rhold  xdut.xafe.xafe.ramp hold {hold_ohm}
Vsweep hold  sweep pwl(0 {-sweep_span} 100u {sweep_span})
Vhold  sweep 0     dc {hold_level} ac 1

.ic v(xdut.xafe.xafe.ramp) = {ramp_start}

* At 125 C some draws find no operating point from zero, because the first
* Newton step is singular at the npn array's inner nodes; a transient power-up
* of the same draws starts normally. A 1e11 ohm shunt on every node finds
* the same point and moves no figure by more than its spread.
.option rshunt=1e11

.control
set num_threads=1
save v(vddd) v(cmp) i(vhold) v(xdut.xafe.xafe.ramp) v(xdut.xafe.xafe.vbe)
+ v(xdut.xafe.xafe.xcore.na) v(xdut.xafe.xafe.xcore.nb)

* ----------------------------------------------------------------------------
* OTA offset at the corner temperature
* ----------------------------------------------------------------------------
* nb drives the OTA's non-inverting input, so nb - na is its input-referred
* offset with the sinks and loads of this sample.

op
let ota_offset_mv = (v(xdut.xafe.xafe.xcore.nb) - v(xdut.xafe.xafe.xcore.na)) * 1e3
echo "ota_offset_mv = $&ota_offset_mv"
set supply_d = "$&v(vddd)"
let half = $supply_d / 2
set half = "$&half"

* ----------------------------------------------------------------------------
* C(code) at the corner temperature
* ----------------------------------------------------------------------------
* The trim sources are altered in place, which keeps the run's mismatch and
* avoids a reload for each code.

foreach trim_code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let value = $trim_code
  let bit0 = $supply_d * (floor(value / 1)  - 2 * floor(value / 2))
  let bit1 = $supply_d * (floor(value / 2)  - 2 * floor(value / 4))
  let bit2 = $supply_d * (floor(value / 4)  - 2 * floor(value / 8))
  let bit3 = $supply_d * (floor(value / 8)  - 2 * floor(value / 16))
  let bit4 = $supply_d * (floor(value / 16) - 2 * floor(value / 32))
  alter vt0 dc = $&bit0
  alter vt1 dc = $&bit1
  alter vt2 dc = $&bit2
  alter vt3 dc = $&bit3
  alter vt4 dc = $&bit4
  ac lin 1 100k 100k
  let cap_pf = abs(imag(i(vhold))) / (2 * pi * 100e3) * 1e12
  echo "cap_pf_code$trim_code = $&cap_pf"
  if $trim_code = 0
    set cap_low = "$&cap_pf"
  end
  if $trim_code = 31
    set cap_high = "$&cap_pf"
  end
end

* ----------------------------------------------------------------------------
* Ramp capacitance over the swing at code 16
* ----------------------------------------------------------------------------
* The junctions and the comparator's input make the ramp node's capacitance
* change by about 1 % between 0 V and the trip, so the model integrates it
* over the ramp instead of taking C at the 0.3 V hold level alone.

alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = $supply_d
foreach level_mv 0 100 200 300 400 500 600 700 800 900
  let level = $level_mv / 1000
  alter vhold dc = $&level
  ac lin 1 100k 100k
  let cap_pf = abs(imag(i(vhold))) / (2 * pi * 100e3) * 1e12
  echo "swing_cap_pf_mv$level_mv = $&cap_pf"
end
alter vhold dc = 0.3

* ----------------------------------------------------------------------------
* Ramp current and VBE over temperature
* ----------------------------------------------------------------------------

dc temp -40 125 5
wrdata ramp_temp.txt i(vhold) v(xdut.xafe.xafe.vbe)

* ----------------------------------------------------------------------------
* Comparator offset and delay, and the swing, over temperature
* ----------------------------------------------------------------------------
* The ramp node's capacitance over the swing is taken again at code 16 at
* each of these temperatures, because the comparator's input capacitance
* rises near its trip at VBE, which moves with temperature, and the switch
* junctions grow hot. Taken at the corner temperature alone, the swing put
* the ramp time at tt 0.2 % long at -40 C and 0.4 % short at 125 C.
* The offset is the ramp level at which the output crosses VDDD/2, less
* VBE, in a sweep of 0.5 mV/us from 25 mV below VBE. The output jumps within
* a few uV, and a DC sweep whose step lands in that span stopped with
* 'timestep too small' in one sample of 16, so the sweep is a transient, slow
* enough that the delay moves the level by well under 0.1 mV. Its step is
* at most 0.25 us. On the present core the output's jump still stops
* samples 7, 13 and 16 of 16 with 'timestep too small' (WURL-RAMP design
* failures, section 30). The delay runs
* at codes 0 and 31, the two ends of the ramp slope, and starts 0.3 us of
* ramp below the trip level, which leaves the comparator's first stage time
* to settle onto the slope.

set point = 0
foreach temp_c -40 0 40 85 125
  let point = $point + 1
  set point = "$&point"
  option temp = $temp_c
  op
  set vbe = "$&v(xdut.xafe.xafe.vbe)"
  set ramp_current = "$&i(vhold)"

  alter vt0 dc = 0
  alter vt1 dc = 0
  alter vt2 dc = 0
  alter vt3 dc = 0
  alter vt4 dc = $supply_d
  set suffix = "_$point"
  foreach level_mv 0 100 200 300 400 500 600 700 800 900
    let level = $level_mv / 1000
    alter vhold dc = $&level
    ac lin 1 100k 100k
    let cap_pf = abs(imag(i(vhold))) / (2 * pi * 100e3) * 1e12
    echo "swing_cap_pf_mv$level_mv$suffix = $&cap_pf"
  end

  let start = $vbe - 25m
  alterparam hold_level = $vbe
  alterparam sweep_span = 25m
  alterparam ramp_start = $&start
  reset
  option temp = $temp_c
  tran 1u 100u 0 0.25u
  meas tran ramp_trip find v(xdut.xafe.xafe.ramp) when v(cmp)=$half rise=1
  meas tran vbe_trip  find v(xdut.xafe.xafe.vbe)  when v(cmp)=$half rise=1
  let offset_mv = (ramp_trip - vbe_trip) * 1e3
  set trip = "$&ramp_trip"
  echo "comparator_temp_c_$point = $temp_c"
  echo "comparator_offset_mv_$point = $&offset_mv"

  alterparam hold_level = 0.3
  alterparam sweep_span = 0
  alterparam hold_ohm = 1e15
  foreach end_code 0 31
    if $end_code = 0
      set cap = $cap_low
    else
      set cap = $cap_high
    end
    let start = $trip - $ramp_current / ($cap * 1e-12) * 0.3u
    alterparam code = $end_code
    alterparam ramp_start = $&start
    reset
    option temp = $temp_c
    tran 5n 0.6u
    meas tran t_cross when v(xdut.xafe.xafe.ramp)=$trip rise=1
    meas tran t_trip  when v(cmp)=$half rise=1
    let delay_ns = (t_trip - t_cross) * 1e9
    if $end_code = 0
      echo "comparator_delay_low_ns_$point = $&delay_ns"
    else
      echo "comparator_delay_high_ns_$point = $&delay_ns"
    end
  end
  alterparam hold_ohm = 1
  reset
end
.endc
.end
