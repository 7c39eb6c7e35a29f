#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gen_comparator.py  -  writes comparator.sch from a device table
# ---------------------------------------------------------------------------
import sys

SIZES = dict(
    pw="20u", pl="1.25u",       # input pair
    nw="0.5u", nl="1u",         # hv NMOS load unit, short for a light a and b
    nt=3,                       # tail units
    nd=2, nc=1,                 # load units per side: diode, cross
    nm=6,                       # mirror units per side
    cw="0.5u", cl="0.5u",       # hv NMOS cascodes under VDDD
    lw="0.3u", ll="0.5u",       # lv PMOS load mirror
    fwp="0.3u", fwn="0.15u",    # first inverter on y, skewed toward VDDD
    fln="0.3u",
    swp="0.3u", swn="0.15u",    # second inverter
    iwp="0.6u", iwn="0.3u",     # output inverter, drives the cmp line
    il="0.13u",
)
OUTPUT = sys.argv[1]

# Estimated wire loads, from a 60 x 50 um floorplan: pair and tail on top,
# the NMOS load rows below them, the VDDD stage at the bottom edge. The two
# cascodes stand in the VDDD row beside the lv load and the inverters, so the
# long run from the load rows is on their sources (pc, yc), which the
# cascodes hold at a low impedance, and p and y stay short. 0.15 fF per um
# is minimum Metal1 or Metal2 with its area and fringe caps from the kit's
# extraction rules, plus half again for neighbouring lines.
FF_PER_UM = 0.15
WIRES = (
    ("t1",   6,  "source unit to its cascode"),
    ("t2",   6,  "source unit to its cascode"),
    ("t3",   6,  "source unit to its cascode"),
    ("tail", 40, "three cascodes across the pair, both wells"),
    ("a",    35, "pair drain down the load row, cross gate of b"),
    ("b",    35, "pair drain down the load row, cross gate of a"),
    ("pc",   30, "mirror drains down to the cascode in the VDDD row"),
    ("yc",   30, "mirror drains down to the cascode in the VDDD row"),
    ("p",    8,  "cascode drain beside both lv gates"),
    ("y",    8,  "cascode drain, lv load, first inverter gates, abutted"),
    ("n1",   4,  "first inverter to second, abutted"),
    ("n2",   4,  "second inverter to output inverter, abutted"),
)

S = SIZES

PINS = {
    "n": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "p": {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)},
}
MODELS = {"hvn": "sg13_hv_nmos", "hvp": "sg13_hv_pmos",
          "lvn": "sg13_lv_nmos", "lvp": "sg13_lv_pmos"}

# ---------------------------------------------------------------------------
# Device table, one row of the sheet for each group
# ---------------------------------------------------------------------------
groups = []


def group(title, note):
    groups.append({"title": title, "note": note, "devices": []})


def dev(kind, name, w, l, d, g, s, b):
    groups[-1]["devices"].append((kind, name, w, l, d, g, s, b))


group("Tail", f"{S['nt']} source and cascode units, {S['nt'] * 0.5:g} uA at tt\n"
              "The tail needs no matching, so its sources are small and keep\n"
              "the vbp line, which sets the core's start-up, light.")
for i in range(1, S["nt"] + 1):
    dev("hvp", f"MT{i}", "1u", "9u", f"t{i}", "vbp", "VDDA", "VDDA")
    dev("hvp", f"MC{i}", "5u", "5u", "tail", "vbpc", f"t{i}", "VDDA")

group("Input pair", f"{S['pw']}/{S['pl']} weak inversion, wells on tail")
dev("hvp", "MA", S["pw"], S["pl"], "a", "inp", "tail", "tail")
dev("hvp", "MB", S["pw"], S["pl"], "b", "inn", "tail", "tail")

group("Load", f"unit {S['nw']}/{S['nl']}, strong inversion for copy match\n"
              f"{S['nd']} diode, {S['nc']} cross, {S['nm']} mirror units a side\n"
              "Cross units are half the diode width, so the load doubles the gain "
              "without latching and shows no hysteresis.\n"
              "The gates on a and b set the first stage's lag, so the units are 1 um long.")
for side, node, other, copy in (("A", "a", "b", "pc"), ("B", "b", "a", "yc")):
    for i in range(S["nd"]):
        dev("hvn", f"ND{side}{i}", S["nw"], S["nl"], node, node, "VSS", "VSS")
    for i in range(S["nc"]):
        dev("hvn", f"NX{side}{i}", S["nw"], S["nl"], node, other, "VSS", "VSS")
    for i in range(S["nm"]):
        dev("hvn", f"NM{side}{i}", S["nw"], S["nl"], copy, node, "VSS", "VSS")

group("Second stage", "cascodes match copy drains, isolate y\n"
                      "lv load mirror small, low y capacitance\n"
                      "The load copies the inp branch, so y compares the two branch currents.\n"
                      f"{S['nm']} mirror units a side hold the trip within 40 ns with wcs passives on ff\n"
                      "transistors, for about 1.2 uA more idle VDDD at tt than four.")
dev("hvn", "NCA", S["cw"], S["cl"], "p", "VDDD", "pc", "VSS")
dev("hvn", "NCB", S["cw"], S["cl"], "y", "VDDD", "yc", "VSS")
dev("lvp", "MPA", S["lw"], S["ll"], "p", "p", "VDDD", "VDDD")
dev("lvp", "MPB", S["lw"], S["ll"], "y", "p", "VDDD", "VDDD")

group("Output", "three inverters, the first small and skewed toward VDDD on y\n"
                "y rides VDDD until the trip, and a first inverter switching near mid-supply let\n"
                "each VDDD ripple edge set the trip instant (6.5 ns at ff_hot), so its threshold\n"
                "sits high, as in the single inverter of the first cut.\n"
                "The chain keeps the cmp line and its kit cell off y.")
dev("lvp", "MP1", S["fwp"], S["il"], "n1", "y", "VDDD", "VDDD")
dev("lvn", "MN1", S["fwn"], S["fln"], "n1", "y", "VSS", "VSS")
dev("lvp", "MP2", S["swp"], S["il"], "n2", "n1", "VDDD", "VDDD")
dev("lvn", "MN2", S["swn"], S["il"], "n2", "n1", "VSS", "VSS")
dev("lvp", "MPO", S["iwp"], S["il"], "out", "n2", "VDDD", "VDDD")
dev("lvn", "MNO", S["iwn"], S["il"], "out", "n2", "VSS", "VSS")

# ---------------------------------------------------------------------------
# Sheet
# ---------------------------------------------------------------------------
lines = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}", "K {}", "V {}", "S {}", "E {}"]
rule = "-" * 60
lines.append(f"T {{{rule}\ncomparator.sch  -  ramp against vbe threshold\n{rule}\nGenerated by gen_comparator.py; edit the sizes there.}} "
             "-300 -520 0 0 0.4 0.4 {}")

ports = (("iopin", "VDDA"), ("iopin", "VDDD"), ("iopin", "VSS"), ("ipin", "vbp"),
         ("ipin", "vbpc"), ("ipin", "inp"), ("ipin", "inn"), ("opin", "out"))
for i, (kind, lab) in enumerate(ports):
    lines.append(f"C {{{kind}.sym}} -200 {-360 + 30 * i} 0 0 {{name=p{i + 1} lab={lab}}}")

label = 0
y = 0
for grp in groups:
    lines.append(f"T {{{grp['title']}\n{'-' * 40}}} 100 {y - 90} 0 0 0.35 0.35 {{}}")
    lines.append(f"T {{{grp['note']}}} 1300 {y - 90} 0 0 0.25 0.25 {{}}")
    for n, (kind, name, w, l, d, g, s, b) in enumerate(grp["devices"]):
        x = 200 + 220 * (n % 10)
        yy = y + 60 + 160 * (n // 10)
        model = MODELS[kind]
        pins = PINS[kind[-1]]
        lines.append(f"C {{sg13g2_pr/{model}.sym}} {x} {yy} 0 0 {{name={name} l={l} w={w} "
                     f"ng=1 m=1 model={model} spiceprefix=X}}")
        for pin, net in (("d", d), ("g", g), ("s", s), ("b", b)):
            dx, dy = pins[pin]
            label += 1
            flip = "0 1" if dx > 0 else "0 0"
            lines.append(f"C {{lab_pin.sym}} {x + dx} {yy + dy} {flip} "
                         f"{{name=l{label} lab={net}}}")
    rows = (len(grp["devices"]) + 9) // 10
    y += 160 * rows + 200

# wire loads
lines.append(f"T {{Wire loads\n{'-' * 40}}} 100 {y - 90} 0 0 0.35 0.35 {{}}")
lines.append(f"T {{length x {FF_PER_UM} fF/um in the floorplan of gen_comparator.py}} 1300 {y - 90} 0 0 0.25 0.25 {{}}")
for n, (net, length, route) in enumerate(WIRES):
    x = 200 + 220 * (n % 10)
    yy = y + 60 + 160 * (n // 10)
    farad = f"{length * FF_PER_UM:.2g}f"
    lines.append(f"C {{sg13g2_pr/cap_cpara.sym}} {x} {yy} 0 0 {{name=CW_{net} model=cparasitic C={farad} spiceprefix=X}}")
    for dy, lab in ((-30, net), (30, "VSS")):
        label += 1
        lines.append(f"C {{lab_pin.sym}} {x} {yy + dy} 0 0 {{name=l{label} lab={lab}}}")
    lines.append(f"T {{{length} um, {route}}} {x + 20} {yy + 40} 0 0 0.15 0.15 {{}}")

with open(OUTPUT, "w") as sheet:
    sheet.write("\n".join(lines) + "\n")
