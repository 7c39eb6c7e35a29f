#!/usr/bin/env python3
# =============================================================================
# gen_ptat_core.py  -  writes ptat_core.sch in labels-only style
# =============================================================================
import sys

PMOS = "sg13g2_pr/sg13_hv_pmos.sym"
NMOS = "sg13g2_pr/sg13_hv_nmos.sym"
NPN  = "sg13g2_pr/npn13G2.sym"
RPPD = "sg13g2_pr/rppd.sym"
CMIM = "sg13g2_pr/cap_cmim.sym"

PINS = {
    PMOS: [("S", 20, -30), ("G", -20, 0), ("D", 20, 30), ("B", 20, 0)],
    NMOS: [("D", 20, -30), ("G", -20, 0), ("S", 20, 30), ("B", 20, 0)],
    NPN:  [("C", 20, -30), ("B", -20, 0), ("E", 20, 30), ("S", 20, 0)],
    RPPD: [("P", 0, -30), ("M", 0, 30)],
    CMIM: [("P", 0, -30), ("M", 0, 30)],
}

# -----------------------------------------------------------------------------
# sizes
# -----------------------------------------------------------------------------
S = dict(
    unit_w="5u", unit_l="45u", casc_w="5u", casc_l="5u",
    res_w="1e-6", res_l="13e-6", res_n=16,
    tail_w="6.4u", tail_l="9u", tailc_w="6u", tailc_l="2u",
    pair_w="150u", pair_l="3u",
    sink_w="12u", sink_l="42u",
    ncas_w="5u", ncas_l="5u",
    load_w="2u", load_l="18u", loadc_w="3u", loadc_l="3u",
    nb_w="2u", nb_l="18u", nt_w="3u", nt_l="42u", pt_w="1u", pt_l="9u", nbd_w="2.9u", nbd_l="42u",
    nk_w="0.5u", nk_l="9u", nkd_w="0.5u", nkd_l="32u",
    vbpc_w="1u", vbpc_l="30u",
    sense_w="1u", sense_l="18u", sensed_w="0.5u", sensed_l="5u",
    pair_s_w="4u", pair_s_l="4u", mir_s_w="1u", mir_s_l="10u", diff_w="0.5u", diff_l="5u",
    rel_w="4u", rel_l="1u", pull_w="0.3u", pull_l="20u",
    inv_w="2u", inv_l="1u", invp_w="0.5u", invp_l="10u", lift_w="0.3u", lift_l="20u",
    inj_w="1u", inj_l="10u", pre_w="1u", pre_l="4u", vpd_w="1u", vpd_l="4u", nv_w="1u", nv_l="5u",
    tpre_w="2u", tpre_l="4u", cpre_w="1u", cpre_l="4u", mpre_w="0.3u", mpre_l="10u",
    tailcap_side="36.5e-6", ncascap_side="18.3e-6",
)

devices = []   # (group, symbol, name, params, pins, note)


def mos(group, sym, name, w, l, d, g, s, b, note=""):
    pins = {"D": d, "G": g, "S": s, "B": b}
    model = "sg13_hv_pmos" if sym == PMOS else "sg13_hv_nmos"
    params = f"l={l} w={w} ng=1 m=1 model={model} spiceprefix=X"
    devices.append((group, sym, name, params, pins, note))


def npn(group, name, c, b, e, note=""):
    devices.append((group, NPN, name, "model=npn13G2 spiceprefix=X Nx=1",
                    {"C": c, "B": b, "E": e, "S": "VSS"}, note))


def cap(group, name, p, m, side, note=""):
    params = f"model=cap_cmim w={side} l={side} m=1 spiceprefix=X"
    devices.append((group, CMIM, name, params, {"P": p, "M": m}, note))


def res(group, name, p, m, note=""):
    params = f"w={S['res_w']} l={S['res_l']} model=rppd body=VSS spiceprefix=X b=0 m=1"
    devices.append((group, RPPD, name, params, {"P": p, "M": m}, note))


# core branches
for i in (1, 2):
    mos("core", PMOS, f"MSA{i}", S["unit_w"], S["unit_l"], "sa", "vbp", "VDDA", "VDDA",
        "source unit, Q1 branch" if i == 1 else "")
    mos("core", PMOS, f"MCA{i}", S["casc_w"], S["casc_l"], "na", "vbpc", "sa", "VDDA",
        "cascode unit" if i == 1 else "")
for i in (1, 2):
    mos("core", PMOS, f"MSB{i}", S["unit_w"], S["unit_l"], "sb", "vbp", "VDDA", "VDDA",
        "source unit, R branch" if i == 1 else "")
    mos("core", PMOS, f"MCB{i}", S["casc_w"], S["casc_l"], "nb", "vbpc", "sb", "VDDA",
        "cascode unit" if i == 1 else "")

npn("bjt", "Q1", "na", "na", "VSS", "Q1, unit emitter")
for i in range(1, 9):
    npn("bjt", f"Q2_{i}", "nc", "nc", "VSS", "Q2, 8 units around Q1" if i == 1 else "")

# resistor string, a dummy on each side of every unit
n = S["res_n"]
dummy = 0
for i in range(1, n + 1):
    if i in (1, n // 2 + 1):
        dummy += 1
        res("res", f"RD{dummy}", "VSS", "VSS", "dummy" if i == 1 else "")
    top = "nb" if i == 1 else f"r{i-1}"
    bot = "nc" if i == n else f"r{i}"
    res("res", f"RU{i}", top, bot,
        f"{n} units, dVBE/R = 1.0 uA at 27 C" if i == 1 else "")
    dummy += 1
    res("res", f"RD{dummy}", "VSS", "VSS")

# OTA tail and input pair
mos("ota", PMOS, "MT", S["tail_w"], S["tail_l"], "tc", "ptg", "VDDA", "VDDA", "tail, 6.4x mirror, 3.4 uA sets loop bandwidth")
mos("ota", PMOS, "MTC", S["tailc_w"], S["tailc_l"], "tail", "vbpc", "tc", "VDDA", "tail cascode")
mos("ota", PMOS, "MI1", S["pair_w"], S["pair_l"], "f1", "nb", "tail", "tail", "input +, R branch, 450 um2")
mos("ota", PMOS, "MI2", S["pair_w"], S["pair_l"], "f2", "na", "tail", "tail", "input -, Q1 branch, 450 um2")
cap("ota", "CT", "tail", "VSS", S["tailcap_side"], "2 pF, tail held to VSS against ripple")

# folding sinks and cascodes
mos("ota", NMOS, "MN1", S["sink_w"], S["sink_l"], "f1", "nbias", "VSS", "VSS", "sink, 500 um2, low gm")
mos("ota", NMOS, "MN2", S["sink_w"], S["sink_l"], "f2", "nbias", "VSS", "VSS", "sink, 500 um2, low gm")
mos("ota", NMOS, "MNC1", S["ncas_w"], S["ncas_l"], "pmir", "ncas", "f1", "VSS", "fold cascode")
mos("ota", NMOS, "MNC2", S["ncas_w"], S["ncas_l"], "ota_out", "ncas", "f2", "VSS", "fold cascode")

# mirror loads
mos("ota", PMOS, "MLA", S["load_w"], S["load_l"], "la", "pmir", "VDDA", "VDDA", "load, small for a fast mirror pole")
mos("ota", PMOS, "MLB", S["load_w"], S["load_l"], "lb", "pmir", "VDDA", "VDDA", "")
mos("ota", PMOS, "MLCA", S["loadc_w"], S["loadc_l"], "pmir", "vbpc", "la", "VDDA", "load cascode")
mos("ota", PMOS, "MLCB", S["loadc_w"], S["loadc_l"], "ota_out", "vbpc", "lb", "VDDA", "")

# bias lines from vbp
mos("bias", NMOS, "MNT", S["nt_w"], S["nt_l"], "ptg", "nbias", "VSS", "VSS", "tail follows the sinks")
mos("bias", PMOS, "MPT", S["pt_w"], S["pt_l"], "ptg", "ptg", "VDDA", "VDDA", "tail mirror diode")
mos("bias", PMOS, "MPN", S["nb_w"], S["nb_l"], "nbias", "vbp", "VDDA", "VDDA", "0.56 uA, about a quarter of the sink current")
mos("bias", NMOS, "MNB", S["nbd_w"], S["nbd_l"], "nbias", "nbias", "VSS", "VSS", "sink diode, 4x narrower than a sink")
mos("bias", PMOS, "MPK", S["nk_w"], S["nk_l"], "ncas", "vbp", "VDDA", "VDDA", "0.3 uA to ncas")
mos("bias", NMOS, "MNK", S["nkd_w"], S["nkd_l"], "ncas", "ncas", "VSS", "VSS", "fold nodes 0.5 to 0.75 V")
cap("bias", "CK", "ncas", "VSS", S["ncascap_side"], "0.5 pF, ncas held to VSS against ripple")
mos("bias", NMOS, "MNV", S["nv_w"], S["nv_l"], "vbpc", "sen", "VSS", "VSS", "2x sense, vbpc up before nbias")
mos("bias", PMOS, "MPV", S["vbpc_w"], S["vbpc_l"], "vbpc", "vbpc", "VDDA", "VDDA", "vbpc 0.37 to 0.70 V below vbp, ss_cold to ff_hot")

# start-up
mos("start", PMOS, "MSS", S["sense_w"], S["sense_l"], "sen", "vbp", "VDDA", "VDDA", "current sense, 0.25 uA")
mos("start", NMOS, "MSD", S["sensed_w"], S["sensed_l"], "sen", "sen", "VSS", "VSS", "sense diode")
mos("start", PMOS, "MSQ", S["sense_w"], S["sense_l"], "stail", "vbp", "VDDA", "VDDA", "release pair tail, 0.25 uA")
for i in (1, 2):
    mos("start", PMOS, f"MSX{i}", S["pair_s_w"], S["pair_s_l"], "sdef", "nb", "stail", "VDDA",
        "release pair, nb side, 2 units" if i == 1 else "")
for i in (1, 2, 3):
    mos("start", PMOS, f"MSY{i}", S["pair_s_w"], S["pair_s_l"], "rel", "na", "stail", "VDDA",
        "na side, 3 units: trips near 3/4 of the PTAT current" if i == 1 else "")
mos("start", NMOS, "MSE", S["mir_s_w"], S["mir_s_l"], "sdef", "sdef", "VSS", "VSS", "mirror diode")
mos("start", NMOS, "MSN", S["mir_s_w"], S["mir_s_l"], "rel", "sdef", "VSS", "VSS", "takes the nb side off rel")
mos("start", NMOS, "MSG", S["diff_w"], S["diff_l"], "rel", "rel", "VSS", "VSS", "difference diode, 0 V while nb side wins")
mos("start", NMOS, "MSR", S["rel_w"], S["rel_l"], "sux", "rel", "VSS", "VSS", "release, 40x the difference")
mos("start", NMOS, "MSW", S["inv_w"], S["inv_l"], "sxb", "sux", "VSS", "VSS", "inverts sux; short, so it outruns MSU")
mos("start", PMOS, "MSU", S["invp_w"], S["invp_l"], "sxb", "vbp", "VDDA", "VDDA", "sxb up once released, no current then")
mos("start", PMOS, "MSL", S["lift_w"], S["lift_l"], "nbias", "sxb", "VDDA", "VDDA", "lifts nbias while injecting; 0.5/10 overshot at 3.6 V, 0.3/40 came late")
mos("start", PMOS, "MSP", S["pull_w"], S["pull_l"], "sux", "ncas", "VDDA", "VDDA", "pull-up, weak once ncas is up")
mos("start", NMOS, "MSI", S["inj_w"], S["inj_l"], "vbp", "sux", "VSS", "VSS", "injector on vbp")
mos("start", NMOS, "MSF", S["pre_w"], S["pre_l"], "VDDA", "sux", "nbias", "VSS", "precharges nbias while injecting")
mos("start", NMOS, "MSV", S["vpd_w"], S["vpd_l"], "vbpc", "sux", "VSS", "VSS", "pulls vbpc down while injecting")
mos("start", NMOS, "MST", S["tpre_w"], S["tpre_l"], "VDDA", "sux", "tail", "VSS", "2x MSF, charges CT while injecting")
mos("start", NMOS, "MSC", S["cpre_w"], S["cpre_l"], "VDDA", "sux", "ncas", "VSS", "lifts ncas so the folds conduct")
mos("start", NMOS, "MSM", S["mpre_w"], S["mpre_l"], "pmir", "sux", "VSS", "VSS", "turns the load mirror on")

# -----------------------------------------------------------------------------
# sheet
# -----------------------------------------------------------------------------
out = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}", "K {}", "V {}", "S {}", "E {}"]
rule = "=" * 56
out.append(f"T {{{rule}\nptat_core.sch  PTAT core, OTA, cascode bias, start-up\n{rule}\nGenerated by gen_ptat_core.py; edit the sizes there.}} -200 -560 0 0 0.3 0.3 {{}}")
note = ("The R branch (nb) drives the non-inverting input. Its small-signal impedance is\n"
        "R + 1/gm against 1/gm for Q1, so the loop through nb is the negative one and wins.\n"
        "The injector, vbpc pull-down and the nbias, tail, ncas and pmir precharges all follow\n"
        "sux, which the weak pull-up MSP holds high until the release pair lets MSR pull it\n"
        "down. MSL lifts nbias from VDDA while sux is high, through the inverter MSW and MSU,\n"
        "so the sinks are near their bias when the start-up lets go. Below the operating\n"
        "point na - nb = (1 - I/I0) NF VT ln 8, and the pair's 3:2 units balance at\n"
        "na - nb = n VT ln 1.5, so the start-up lets go near 3/4 of the PTAT current at any\n"
        "temperature and VDDA.\n"
        "CT holds the tail, and through the input gates na and nb, to VSS at high frequency.\n"
        "Without it VDDA-VSS ripple reaches Q1 far more than Q2, and the diodes rectify it\n"
        "into a DC error of the PTAT current.")
out.append(f"T {{{note}}} 400 -480 0 0 0.2 0.2 {{}}")
ports = [("iopin", "VDDA"), ("iopin", "VSS"), ("opin", "vbp"), ("opin", "vbpc"), ("opin", "ota_out")]
for i, (kind, lab) in enumerate(ports):
    out.append(f"C {{{kind}.sym}} -180 {-400 + 30*i} 0 0 {{name=p{i+1} lab={lab}}}")

titles = {"core": "PTAT branches", "bjt": "Q1 and Q2 array", "res": "rppd string",
          "ota": "folded-cascode OTA", "bias": "bias lines", "start": "start-up"}
groups = list(titles)
lab_n = 0
col_w, row_h = 260, 140
y0 = -200
for gi, group in enumerate(groups):
    items = [d for d in devices if d[0] == group]
    out.append(f"T {{{titles[group]}}} 0 {y0 - 60} 0 0 0.4 0.4 {{}}")
    for j, (_, sym, name, params, pins, note) in enumerate(items):
        x = (j % 8) * col_w
        y = y0 + (j // 8) * row_h
        out.append(f"C {{{sym}}} {x} {y} 0 0 {{name={name} {params}}}")
        for pin, px, py in PINS[sym]:
            lab_n += 1
            flip = 0 if px < 0 or sym in (RPPD, CMIM) else 1
            out.append(f"C {{lab_pin.sym}} {x+px} {y+py} 0 {flip} {{name=l{lab_n} lab={pins[pin]}}}")
        if note:
            out.append(f"T {{{note}}} {x-30} {y+45} 0 0 0.15 0.15 {{}}")
    y0 += ((len(items) - 1) // 8 + 1) * row_h + 120

open(sys.argv[1], "w").write("\n".join(out) + "\n")
