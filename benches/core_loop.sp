* WURL-RAMP core loop bench
* ============================================================================
* core_loop.sp  -  PTAT core loop gain with the vbp line's gates as load
* ============================================================================

* ----------------------------------------------------------------------------
* Core and supply
* ----------------------------------------------------------------------------

VA   vdda 0 {vdd}
xcore vdda 0 vbp vbpc ota_out ptat_core

* ----------------------------------------------------------------------------
* Gates on vbp and vbpc outside the core
* ----------------------------------------------------------------------------
* The copies in ramp_gen, vbe_ref and the comparator tail, with their
* drains as in the macro: the ramp copy through its reset steering device,
* the reference copy into its diode, and the comparator tail into its input
* pair with the ramp input low and the other input on the diode.

xramp_s  ramp_s    vbp  vdda      vdda sg13_hv_pmos w=5u l=45u ng=1 m=1
xramp_c  steer     vbpc ramp_s    vdda sg13_hv_pmos w=5u l=5u ng=1 m=1
xramp_d  0         0    steer     steer sg13_hv_pmos w=0.3u l=1u ng=1 m=1

xref_s   ref_s     vbp  vdda      vdda sg13_hv_pmos w=5u l=45u ng=1 m=1
xref_c   vbe       vbpc ref_s     vdda sg13_hv_pmos w=5u l=5u ng=1 m=1
xref_q   vbe       vbe  0         0    npn13G2 Nx=1
xref_cap vbe       0    cap_cmim  w=25.8e-6 l=25.8e-6 m=1

xcmp_t1  t1        vbp  vdda      vdda sg13_hv_pmos w=1u l=9u ng=1 m=1
xcmp_c1  tail      vbpc t1        vdda sg13_hv_pmos w=5u l=5u ng=1 m=1
xcmp_t2  t2        vbp  vdda      vdda sg13_hv_pmos w=1u l=9u ng=1 m=1
xcmp_c2  tail      vbpc t2        vdda sg13_hv_pmos w=5u l=5u ng=1 m=1
xcmp_t3  t3        vbp  vdda      vdda sg13_hv_pmos w=1u l=9u ng=1 m=1
xcmp_c3  tail      vbpc t3        vdda sg13_hv_pmos w=5u l=5u ng=1 m=1
xcmp_a   0         0    tail      tail sg13_hv_pmos w=20u l=1.25u ng=1 m=1
xcmp_b   0         vbe  tail      tail sg13_hv_pmos w=20u l=1.25u ng=1 m=1

* ----------------------------------------------------------------------------
* Loop break between ota_out and vbp
* ----------------------------------------------------------------------------
* Vbreak closes the loop at DC. One AC run injects a voltage through it and
* one a current beside it, which keeps the real loading on both sides.

Vbreak vbp ota_out dc 0 ac 1
Ibreak 0   vbp     dc 0 ac 0

.control
set num_threads=1

op
let i_core_ua = (@q.xcore.xq1.qnpn13g2[ic] + @q.xcore.xq1.qnpn13g2[ib]) * 1e6

ac dec 40 10 100meg
let forward = v(vbp)
let back    = v(ota_out)

alter vbreak acmag=0
alter ibreak acmag=1
ac dec 40 10 100meg
let i_forward = -i(vbreak)

* ----------------------------------------------------------------------------
* Loop gain from both injections
* ----------------------------------------------------------------------------

let t_voltage = -ac1.back / ac1.forward
let t_current = -i_forward / (i_forward + 1)
let loop_gain = (t_voltage * t_current - 1) / (t_voltage + t_current + 2)
let gain_db   = db(loop_gain)
let phase_deg = 180 / pi * cph(loop_gain)
meas ac unity_hz when gain_db=0 fall=1
meas ac phase_unity find phase_deg at=unity_hz
let phase_margin_deg = 180 + phase_unity
let dc_gain_db = gain_db[0]
let unity_khz  = unity_hz / 1e3

* A core that sits at its zero-current point has no loop to judge.
if op1.i_core_ua < 0.5
  let phase_margin_deg = 0
end

echo "i_core_ua = $&op1.i_core_ua"
echo "dc_gain_db = $&dc_gain_db"
echo "unity_khz = $&unity_khz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
