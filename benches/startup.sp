* WURL-RAMP start-up bench
* ============================================================================
* startup.sp  -  core start-up from all nodes at zero, whole vbp line
* ============================================================================

.include $ROOT/spice/wurl_ramp_afe.spice
.include $ROOT/benches/afe_harness.inc

.param tramp      = 0
.param ramp       = {tramp > 0 ? tramp : 1u}
.param vddd_delay = 0
.param hold       = 0
.param released   = 1
.csparam ramp_alone  = {tramp}
.csparam vddd_on     = {vddd_delay}
.csparam settle_from = {ramp + hold}
.csparam run_end     = {max(ramp + hold, vddd_delay + 1u) + 20u}

* ----------------------------------------------------------------------------
* Supplies and pins
* ----------------------------------------------------------------------------
* Every node starts at zero with VDDA, which ramps linearly in ramp. With
* tramp = 0 the run repeats for VDDA ramps of 1, 3, 5, 10 and 20 us, and
* startup_us is the worst of them; any other tramp runs that ramp alone
* (make crossings also runs 100 us). VDDD is up from the start and holds the
* ramp in reset, as the sequencer does, or rises vddd_delay after VDDA, when
* the ramp clamp alone holds the ramp. The dc values serve the reference
* operating point only.

VA   vdda   0 dc {vdd} pwl(0 0 {ramp} {vdd})
VD   vddd   0 dc {vddd} pwl(0 {vddd_delay > 0 ? 0 : vddd} {max(vddd_delay, 1n)} {vddd_delay > 0 ? 0 : vddd}
+                 {max(vddd_delay, 1n) + 1u} {vddd})
Vlo  code_0 0 0
Rr   vddd   rst 1k
Rt0  code_0 t0 1k
Rt1  code_0 t1 1k
Rt2  code_0 t2 1k
Rt3  code_0 t3 1k
Rt4  vddd   t4 1k

xdut vdda vddd 0 rst t0 t1 t2 t3 t4 cmp afe_harness

* ----------------------------------------------------------------------------
* Resistor replica
* ----------------------------------------------------------------------------
* The same 16 rppd units, held at the core string's end voltages, give the
* model's R at this corner, temperature and bias: I_R = i(vreplica).

Ehigh rp 0 xdut.xafe.xafe.xcore.nb 0 1
Elow  rm 0 xdut.xafe.xafe.xcore.nc 0 1
Vreplica rp q0 0
xr1  q0  q1  0 rppd w=1e-6 l=13e-6 b=0 m=1
xr2  q1  q2  0 rppd w=1e-6 l=13e-6 b=0 m=1
xr3  q2  q3  0 rppd w=1e-6 l=13e-6 b=0 m=1
xr4  q3  q4  0 rppd w=1e-6 l=13e-6 b=0 m=1
xr5  q4  q5  0 rppd w=1e-6 l=13e-6 b=0 m=1
xr6  q5  q6  0 rppd w=1e-6 l=13e-6 b=0 m=1
xr7  q6  q7  0 rppd w=1e-6 l=13e-6 b=0 m=1
xr8  q7  q8  0 rppd w=1e-6 l=13e-6 b=0 m=1
xr9  q8  q9  0 rppd w=1e-6 l=13e-6 b=0 m=1
xr10 q9  q10 0 rppd w=1e-6 l=13e-6 b=0 m=1
xr11 q10 q11 0 rppd w=1e-6 l=13e-6 b=0 m=1
xr12 q11 q12 0 rppd w=1e-6 l=13e-6 b=0 m=1
xr13 q12 q13 0 rppd w=1e-6 l=13e-6 b=0 m=1
xr14 q13 q14 0 rppd w=1e-6 l=13e-6 b=0 m=1
xr15 q14 q15 0 rppd w=1e-6 l=13e-6 b=0 m=1
xr16 q15 rm  0 rppd w=1e-6 l=13e-6 b=0 m=1

* ----------------------------------------------------------------------------
* Start-up device replica
* ----------------------------------------------------------------------------
* The extracted core numbers its devices anew, so the currents of the six
* devices that sux drives, and of the nbias lift MSL that its inverse sxb
* drives, are read from copies held at their terminal voltages. The copies
* keep the sizes of MSI, MSV, MSF, MST, MSC, MSM and MSL, and the terminals
* on the core's rail are held at the filtered rail vdda_f.

Erail  rail_r  0 xdut.xafe.xafe.vdda_f      0 1
Esux   sux_r   0 xdut.xafe.xafe.xcore.sux   0 1
Esxb   sxb_r   0 xdut.xafe.xafe.xcore.sxb   0 1
Evbp   vbp_r   0 xdut.xafe.vbp              0 1
Evbpc  vbpc_r  0 xdut.xafe.xafe.vbpc        0 1
Enbias nbias_r 0 xdut.xafe.xafe.xcore.nbias 0 1
Etail  tail_r  0 xdut.xafe.xafe.xcore.tail  0 1
Encas  ncas_r  0 xdut.xafe.xafe.xcore.ncas  0 1
Epmir  pmir_r  0 xdut.xafe.xafe.xcore.pmir  0 1
Vr_msi vbp_r   d_msi 0
Vr_msv vbpc_r  d_msv 0
Vr_msf rail_r  d_msf 0
Vr_mst rail_r  d_mst 0
Vr_msc rail_r  d_msc 0
Vr_msm pmir_r  d_msm 0
Vr_msl nbias_r d_msl 0
xr_msi d_msi sux_r 0       0 sg13_hv_nmos w=1u l=10u ng=1 m=1
xr_msv d_msv sux_r 0       0 sg13_hv_nmos w=1u l=4u ng=1 m=1
xr_msf d_msf sux_r nbias_r 0 sg13_hv_nmos w=1u l=4u ng=1 m=1
xr_mst d_mst sux_r tail_r  0 sg13_hv_nmos w=2u l=4u ng=1 m=1
xr_msc d_msc sux_r ncas_r  0 sg13_hv_nmos w=1u l=4u ng=1 m=1
xr_msm d_msm sux_r 0       0 sg13_hv_nmos w=0.3u l=10u ng=1 m=1
xr_msl d_msl sxb_r rail_r  rail_r sg13_hv_pmos w=0.3u l=20u ng=1 m=1

* ----------------------------------------------------------------------------
* Half-on hold
* ----------------------------------------------------------------------------
* With hold > 0, 1 mS of bench conductance ties vbp to a buffered copy of
* the gate of a replica of the Q1 branch source (MSA1 and MSA2, 5u/45u
* each) that carries half the reference current. The core's branches then
* run at about half their current from the start until hold after the VDDA
* ramp, and settling is counted from that release. released = 0 keeps the
* hold to the end, a core that stays at a wrong point, which must fail.
* Ihold is set once the reference is known, and hold_on is low in the
* operating point. The buffer keeps the OTA's output current out of the
* replica.

Vhold_on hold_on 0 dc 0 pwl(0 {hold > 0 ? 1 : 0} {ramp + hold} {hold > 0 ? 1 : 0}
+                         {ramp + hold + 10n} {released ? 0 : (hold > 0 ? 1 : 0)})
Ihold    vhold   0 dc 0
xh1      vhold   vhold rail_r rail_r sg13_hv_pmos w=5u l=45u ng=1 m=1
xh2      vhold   vhold rail_r rail_r sg13_hv_pmos w=5u l=45u ng=1 m=1
Ehold    vforce  0 vhold 0 1
Bhold    xdut.xafe.vbp vforce i = 1m * v(hold_on) * v(xdut.xafe.vbp, vforce)

* corner temperature, read back by the control block
Btemp tcorner 0 v = temper
Rtemp tcorner 0 1meg

.save v(xdut.xafe.xafe.ramp) v(tcorner) v(xdut.xafe.xafe.xcore.nb) v(xdut.xafe.xafe.xcore.nc) i(vreplica)
.save v(xdut.xafe.xafe.xcore.na)
.save @q.xdut.xafe.xafe.xcore.xq1.qnpn13g2[ic] @q.xdut.xafe.xafe.xcore.xq1.qnpn13g2[ib]
.save i(vr_msi) i(vr_msv) i(vr_msf) i(vr_mst) i(vr_msc) i(vr_msm) i(vr_msl)

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Reference
* ----------------------------------------------------------------------------
* The operating point of this run shares its mismatch draw with the power-up.
* A shunt of 1e11 ohm on every node finds the PTAT point from zero where a
* plain operating point can fail at 125 C, and is then set back off. It
* raises the reference by about 0.05 % at tt against a plain operating point.
*
* A failed operating point falls back on a transient one, which can end at
* zero current, so the reference must agree loosely with NF*kT/q*ln 8/R, R
* from the replica string, and the OTA must balance. The core's and the
* replica's own mismatch give 5.7 % sigma against the model, so 30 % is
* allowed, and the balance may take about 5 sigma of the 0.31 mV offset.

set i_ref = 0
set ref_model_pct = -100
set ref_balance_mv = 1000
option rshunt=1e11
op
let i_op  = @q.xdut.xafe.xafe.xcore.xq1.qnpn13g2[ic] + @q.xdut.xafe.xafe.xcore.xq1.qnpn13g2[ib]
let t_op  = v(tcorner)
let nf_op = 1.018 * (1 + 0.00015 * (t_op - 27))
let r_op  = (v(xdut.xafe.xafe.xcore.nb) - v(xdut.xafe.xafe.xcore.nc)) / i(vreplica)
let model_op = nf_op * 1.380649e-23 * (t_op + 273.15) / 1.602176634e-19 * ln(8) / r_op
let model_pct_op = 100 * (i_op / model_op - 1)
let balance_op = 1e3 * (v(xdut.xafe.xafe.xcore.na) - v(xdut.xafe.xafe.xcore.nb))
set i_ref = "$&i_op"
set ref_model_pct = "$&model_pct_op"
set ref_balance_mv = "$&balance_op"
option rshunt=1e30

let half_ref = $i_ref / 2
set half_ref = "$&half_ref"

* ----------------------------------------------------------------------------
* Ramps
* ----------------------------------------------------------------------------
* Each ramp reloads the deck with its own tramp, which keeps the mismatch
* draw of the reference.

if ramp_alone > 0
  let ramp_us = ramp_alone * 1e6
  set ramps = ( "$&ramp_us" )
else
  set ramps = ( 1 3 5 10 20 )
end

* The worst of the ramps run; a ramp slow enough for the core to settle
* before it ends gives a negative time, so the times start far below any.
set startup_worst = -1e6
set final_error_worst = 0
set start_branch_worst = 0
set own_end_worst = -1e6
set ramp_unpowered_worst = 0

foreach ramp_us $ramps
  let tramp_s = $ramp_us * 1e-6
  alterparam tramp = $&tramp_s
  reset
  alter ihold dc = $half_ref
  tran 5n $&run_end 0 20n uic

* ----------------------------------------------------------------------------
* Settling
* ----------------------------------------------------------------------------
* startup_us is the last exit of the Q1 branch current from 1 % of the
* reference, counted from the end of the VDDA ramp (or of the hold). A
* current still outside at the end has not settled. The ramp node must stay
* below the 1.6 V junction limit while VDDD is down.

  let i_ref   = $i_ref
  let i_core  = @q.xdut.xafe.xafe.xcore.xq1.qnpn13g2[ic] + @q.xdut.xafe.xafe.xcore.xq1.qnpn13g2[ib]
* every device that sux or sxb drives injects into the core or its bias lines
  let i_start = abs(i(vr_msi)) + abs(i(vr_msv)) + abs(i(vr_msf))
  let i_start = i_start + abs(i(vr_mst)) + abs(i(vr_msc)) + abs(i(vr_msm))
  let i_start = i_start + abs(i(vr_msl))
  let last    = length(i_core) - 1
  let i_final = i_core[last]

  let settled = 0
  let settle_us = 1000
  if i_ref > 0
    let error   = abs(i_core / i_ref - 1)
    let outside = error gt 0.01
    let exit    = vecmax(outside * vector(length(error)))
    if exit < last
      let step  = error[exit] - error[exit + 1]
      let t_out = time[exit] + (time[exit + 1] - time[exit]) * (error[exit] - 0.01) / step
      let settle_us = (t_out - settle_from) * 1e6
      let settled = 1
    end
  end

* ----------------------------------------------------------------------------
* Final state against the reference
* ----------------------------------------------------------------------------
* A core that ends off its reference, or whose start-up branch still
* conducts, has not started however flat its current is.

  let ref_model_pct    = $ref_model_pct
  let ref_balance_mv   = $ref_balance_mv
  let final_error_pct  = 100 * (i_final / max(i_ref, 1e-15) - 1)
  let start_branch_pct = 100 * i_start[last] / i_final

  let startup_us = settle_us
  if settled = 0
    let startup_us = 1000
  end
  if abs(ref_model_pct) > 30
    let startup_us = 1000
  end
  if abs(ref_balance_mv) > 1.5
    let startup_us = 1000
  end
  if abs(final_error_pct) > 2
    let startup_us = 1000
  end
  if start_branch_pct > 0.05
    let startup_us = 1000
  end

* The same settling against the run's own end gates nothing; it shows what
* that older reference would pass.
  let error_end = abs(i_core / i_final - 1)
  let exit_end  = vecmax((error_end gt 0.01) * vector(length(error_end)))
  let own_end_settle_us = (time[exit_end] - settle_from) * 1e6
  let unpowered = time lt vddd_on
  let ramp_unpowered_v = vecmax(v(xdut.xafe.xafe.ramp) * unpowered)

  echo "final_error_pct_ramp$ramp_us = $&final_error_pct"
  echo "start_branch_pct_ramp$ramp_us = $&start_branch_pct"
  echo "startup_us_ramp$ramp_us = $&startup_us"

* worst of the ramps
  if startup_us > $startup_worst
    set startup_worst = "$&startup_us"
  end
  if abs(final_error_pct) > abs($final_error_worst)
    set final_error_worst = "$&final_error_pct"
  end
  if start_branch_pct > $start_branch_worst
    set start_branch_worst = "$&start_branch_pct"
  end
  if own_end_settle_us > $own_end_worst
    set own_end_worst = "$&own_end_settle_us"
  end
  if ramp_unpowered_v > $ramp_unpowered_worst
    set ramp_unpowered_worst = "$&ramp_unpowered_v"
  end
end

let i_ref_ua = $i_ref * 1e6
echo "i_ref_ua = $&i_ref_ua"
echo "ref_model_pct = $ref_model_pct"
echo "ref_balance_mv = $ref_balance_mv"
echo "final_error_pct = $final_error_worst"
echo "start_branch_pct = $start_branch_worst"
echo "own_end_settle_us = $own_end_worst"
echo "ramp_unpowered_v = $ramp_unpowered_worst"
echo "startup_us = $startup_worst"
rusage time
.endc
.end
