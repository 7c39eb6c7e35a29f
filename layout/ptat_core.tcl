# =============================================================================
# ptat_core.tcl  -  PTAT core layout, drawn and written by Magic
# =============================================================================

# -----------------------------------------------------------------------------
# Device sizes, um (xschem/gen_ptat_core.py holds the same)
# -----------------------------------------------------------------------------
# name      model  w      l

set core_sizes {
    MSA1     pmos   5      45
    MSA2     pmos   5      45
    MSB1     pmos   5      45
    MSB2     pmos   5      45
    MCA1     pmos   5      5
    MCA2     pmos   5      5
    MCB1     pmos   5      5
    MCB2     pmos   5      5
    MT       pmos   6.4    9
    MTC      pmos   6      2
    MI1      pmos   150    3
    MI2      pmos   150    3
    MN1      nmos   12     42
    MN2      nmos   12     42
    MNC1     nmos   5      5
    MNC2     nmos   5      5
    MLA      pmos   2      18
    MLB      pmos   2      18
    MLCA     pmos   3      3
    MLCB     pmos   3      3
    MNT      nmos   3      42
    MPT      pmos   1      9
    MNV      nmos   1      5
    MPV      pmos   1      30
    RU       rppd   1      13
    CT       cmim   36.5   36.5
    CK       cmim   18.3   18.3
}

# OTA bias and start-up: placed and wired from these sizes alone
set free_sizes {
    MPN      pmos   2      18
    MNB      nmos   2.9    42
    MPK      pmos   0.5    9
    MNK      nmos   0.5    32
    MSS      pmos   1      18
    MSD      nmos   0.5    5
    MSQ      pmos   1      18
    MSX1     pmos   4      4
    MSX2     pmos   4      4
    MSY1     pmos   4      4
    MSY2     pmos   4      4
    MSY3     pmos   4      4
    MSE      nmos   1      10
    MSN      nmos   1      10
    MSG      nmos   0.5    5
    MSR      nmos   4      1
    MSP      pmos   0.3    20
    MSW      nmos   2      1
    MSU      pmos   0.5    10
    MSL      pmos   0.3    20
    MSI      nmos   1      10
    MSF      nmos   1      4
    MSV      nmos   1      4
    MST      nmos   2      4
    MSC      nmos   1      4
    MSM      nmos   0.3    10
}

# The input pair is drawn as separate fingers of one width, an even number
# of them a side.
set pair_fingers 6

set output build/layout/ptat_core_magic.gds

foreach {name model w l} [concat $core_sizes $free_sizes] {
    set size($name) [list $model $w $l]
}

# sink and load units, two of equal width a side
foreach name {MN1 MN2 MLA MLB} {
    lassign $size($name) model w l
    foreach k {1 2} {
        set size(${name}_$k) [list $model [expr {$w / 2.0}] $l]
    }
}

# -----------------------------------------------------------------------------
# Set-up
# -----------------------------------------------------------------------------

drc off
crashbackups stop
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
cellname create ptat_core

proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# -----------------------------------------------------------------------------
# Generated cells
# -----------------------------------------------------------------------------

proc generated {device args} {
    global made
    set key "$device $args"
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sg13g2::$device {*}$args]
    }
    return $made($key)
}

proc put {cell name x y {flip ""}} {
    load ptat_core
    box values 0 0 0 0
    if {$flip eq ""} {
        getcell $cell child 0 0 parent [snap $x] [snap $y]
    } else {
        getcell $cell $flip child 0 0 parent [snap $x] [snap $y]
    }
    identify $name
}

# -----------------------------------------------------------------------------
# MOS placement and pins
# -----------------------------------------------------------------------------
# The generator draws the gate across x, drain strip on the left, source strip
# on the right and a contacted gate strip along the top and the bottom, each on
# Metal1 and Metal2. A flipped device has its drain on the right.

proc half_width {name} {
    global size
    lassign $size($name) model w l
    return [expr {$model eq "pmos" ? $l / 2.0 + 0.96 : $l / 2.0 + 0.61}]
}

proc half_height {name} {
    global size
    lassign $size($name) model w l
    return [expr {$model eq "pmos" ? $w / 2.0 + 0.62 : $w / 2.0 + 0.37}]
}

proc mos {name x y {flip 0} {cellsize ""}} {
    global size device
    if {$cellsize ne ""} {
        set size($name) $cellsize
    }
    lassign $size($name) model w l
    set cell [generated sg13_hv_$model w $w l $l nf 1 guard 0]
    put $cell $name $x $y [expr {$flip ? "h" : ""}]
    set device($name) [list [snap $x] [snap $y] $w $l $flip]

    # The generator's strips on a narrow device miss the Metal1 area rule.
    if {$w < 0.5} {
        foreach side {-1 1} {
            set edge [expr {$x + $side * ($l / 2.0 + 0.1)}]
            rect m1 $edge [expr {$y - $w / 2.0 + 0.03}] [expr {$edge + $side * 0.5}] [expr {$y + $w / 2.0 - 0.03}]
        }
    }
}

# pin NAME TERM ?where?: the via point on a terminal strip. D and S take
# top, bottom or middle, or a fraction of the strip from -1 to 1. GT and GB
# are the gate strips and take an offset from the gate's centre.
proc pin {name term {where 0}} {
    global device
    lassign $device($name) x y w l flip
    switch $term {
        D - S {
            set side [expr {($term eq "D") == !$flip ? -1 : 1}]
            set px [expr {$x + $side * ($l / 2.0 + 0.19)}]
            set reach [expr {max(0.0, $w / 2.0 - 0.18)}]
            switch $where {
                top    { set where 1 }
                bottom { set where -1 }
                middle { set where 0 }
            }
            return [list [snap $px] [snap [expr {$y + $where * $reach}]]]
        }
        GT { return [list [snap [expr {$x + $where}]] [snap [expr {$y + $w / 2.0 + 0.22}]]] }
        GB { return [list [snap [expr {$x + $where}]] [snap [expr {$y - $w / 2.0 - 0.22}]]] }
    }
    error "no terminal $term on $name"
}

# -----------------------------------------------------------------------------
# Paint, wires and vias
# -----------------------------------------------------------------------------
# Every wire and via pad drawn here is kept with its net in the list drawn,
# so that the spacing check at the end can tell shorts from joins.

set drawn {}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
               [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

proc keep {net layer x1 y1 x2 y2} {
    global drawn
    lappend drawn [list $net $layer [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
                                    [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]]
    rect $layer $x1 $y1 $x2 $y2
}

# wire NET LAYER x1 y1 x2 y2 ?width?: a straight centre line with square ends
proc wire {net layer x1 y1 x2 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        keep $net $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] \
                         [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    } elseif {$y1 == $y2} {
        keep $net $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] \
                         [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    } else {
        error "wire $net from ($x1 $y1) to ($x2 $y2) is not straight"
    }
}

set via_layers {v1 {m1 m2 via1} v2 {m2 m3 via2} v3 {m3 m4 via3} v4 {m4 m5 via4}}

# via NET KIND x y ?LOWER? ?UPPER?: one cut, with pads given as {w h} that
# meet the minimum metal areas on their own
proc via {net kind x y {lower {0.3 0.5}} {upper ""}} {
    global via_layers
    lassign [dict get $via_layers $kind] bottom top cut
    if {$upper eq ""} {
        set upper [expr {$kind eq "v3" ? {0.5 0.3} : {0.3 0.5}}]
    }
    foreach layer [list $bottom $top] pad [list $lower $upper] {
        lassign $pad w h
        keep $net $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
    }
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# A via2 onto a device strip. Its Metal2 pad grows outward from a drain or
# source strip, away from the gate strips, and along a gate strip.
proc tap {net name term {where 0}} {
    global device
    lassign [pin $name $term $where] x y
    if {$term in {D S}} {
        lassign $device($name) cx
        set out [expr {$x < $cx ? -1 : 1}]
        keep $net m2 [expr {$x - 0.1 + min(0, $out) * 0.32}] [expr {$y - 0.15}] [expr {$x + 0.1 + max(0, $out) * 0.32}] [expr {$y + 0.15}]
        via $net v2 $x $y {0.2 0.3}
    } else {
        via $net v2 $x $y {0.5 0.29}
    }
    return [list $x $y]
}

# drop NET POINT y: a Metal3 line from a via2 point to a Metal4 trunk at y
proc drop {net point y} {
    lassign $point x y0
    wire $net m3 $x $y0 $x $y
    via $net v3 $x $y
}

proc trunk {net y x1 x2 {width 0.3}} {
    wire $net m4 $x1 $y $x2 $y $width
}

# -----------------------------------------------------------------------------
# Ties and wells
# -----------------------------------------------------------------------------

# A substrate tie along x, 0.5 um of contacted p+ active with its Metal1
proc ptie {net x1 x2 y} {
    rect hvpsd $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect hvpsc [expr {$x1 + 0.17}] [expr {$y - 0.08}] [expr {$x2 - 0.17}] [expr {$y + 0.08}]
    keep $net m1 [expr {$x1 + 0.1}] [expr {$y - 0.15}] [expr {$x2 - 0.1}] [expr {$y + 0.15}]
}

proc ntie {net x1 x2 y} {
    rect nwell [expr {$x1 - 0.62}] [expr {$y - 0.87}] [expr {$x2 + 0.62}] [expr {$y + 0.87}]
    rect hvnsd $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect hvnsc [expr {$x1 + 0.17}] [expr {$y - 0.08}] [expr {$x2 - 0.17}] [expr {$y + 0.08}]
    keep $net m1 [expr {$x1 + 0.1}] [expr {$y - 0.15}] [expr {$x2 - 0.1}] [expr {$y + 0.15}]
}

# A tie reaches Metal3 through a via1 and a via2 at x.
proc tie_up {net x y} {
    via $net v1 $x $y {0.3 0.3}
    via $net v2 $x $y
}

# -----------------------------------------------------------------------------
# Row blocks
# -----------------------------------------------------------------------------
# The small devices stand in rows, each over a tie strip. One Metal4 trunk
# for each net of a row runs over the row itself, every pin rises or drops to
# it on Metal3, and a Metal3 bus line for each shared net at the block's side
# joins the rows. Rows keep to the bus side with their drains toward it, so
# that the start-up nodes stay short. Positions follow from the sizes alone.

# terminal nets: drain gate source
array set terminal {
    MLA_1 {la     pmir    VDDA}
    MLA_2 {la     pmir    VDDA}
    MLB_1 {lb     pmir    VDDA}
    MLB_2 {lb     pmir    VDDA}
    MLCA {pmir    vbpc    la}
    MLCB {ota_out vbpc    lb}
    MT   {tc      ptg     VDDA}
    MTC  {tail    vbpc    tc}
    MPT  {ptg     ptg     VDDA}
    MPV  {vbpc    vbpc    VDDA}
    MPN  {nbias   vbp     VDDA}
    MPK  {ncas    vbp     VDDA}
    MSS  {sen     vbp     VDDA}
    MSQ  {stail   vbp     VDDA}
    MSX1 {sdef    nb      stail}
    MSX2 {sdef    nb      stail}
    MSY1 {rel     na      stail}
    MSY2 {rel     na      stail}
    MSY3 {rel     na      stail}
    MSP  {sux     ncas    VDDA}
    MSW  {sxb     sux     VSS}
    MSU  {sxb     vbp     VDDA}
    MSL  {nbias   sxb     VDDA}
    MNB  {nbias   nbias   VSS}
    MNK  {ncas    ncas    VSS}
    MNV  {vbpc    sen     VSS}
    MSD  {sen     sen     VSS}
    MSE  {sdef    sdef    VSS}
    MSN  {rel     sdef    VSS}
    MSG  {rel     rel     VSS}
    MSR  {sux     rel     VSS}
    MSI  {vbp     sux     VSS}
    MSF  {VDDA    sux     nbias}
    MSV  {vbpc    sux     VSS}
    MST  {VDDA    sux     tail}
    MSC  {VDDA    sux     ncas}
    MSM  {pmir    sux     VSS}
}

# The via on a drain or source strip sits level with its trunk where the
# strip reaches that far, and at the strip's nearer end otherwise.
proc rise {net name term y} {
    global device
    lassign $device($name) x0 y0 w
    set reach [expr {max(0.0, $w / 2.0 - 0.18)}]
    if {$term in {D S}} {
        set where [expr {$reach > 0 ? max(-1.0, min(1.0, ($y - $y0) / $reach)) : 0}]
        set point [tap $net $name $term $where]
    } else {
        set point [tap $net $name [expr {$y > $y0 ? "GT" : "GB"}]]
    }
    if {abs([lindex $point 1] - $y) < 0.001} {
        via $net v3 {*}$point
    } else {
        drop $net $point $y
    }
    return [lindex $point 0]
}

proc row_width {row gap} {
    set width [expr {-$gap}]
    foreach name $row { set width [expr {$width + 2 * [half_width $name] + $gap}] }
    return $width
}

# rowblock TAG X0 Y0 ROWS BUS ?BUS_X?: ROWS lists the devices of each row
# from the bottom and BUS the nets that leave a row, in bus order. The bus
# stands right of the rows, or at BUS_X. Sets block(TAG,...) with the extent,
# the rows' own extent and each bus line.
proc rowblock {tag x0 y0 rows order {bus_at ""}} {
    global size terminal block
    set kind [lindex $size([lindex $rows 0 0]) 0]
    set supply [expr {$kind eq "pmos" ? "VDDA" : "VSS"}]
    set gap [expr {$kind eq "pmos" ? 0.3 : 0.6}]
    set pitch 0.6

    set widest 0
    foreach row $rows { set widest [expr {max($widest, [row_width $row $gap])}] }
    if {$bus_at eq ""} {
        set bus_at [expr {$x0 + $widest + 1.4}]
    }
    foreach net $order {
        set bus($net) [expr {$bus_at + 0.7 * [lsearch $order $net]}]
    }
    set tie_x [expr {$x0 + $widest + 0.6}]

    set y $y0
    array unset reach
    foreach row $rows {
        # bus nets first, then the row's own
        set used [list $supply]
        foreach name $row { lappend used {*}$terminal($name) }
        set nets {}
        foreach net [concat $order [lsort -unique $used]] {
            if {$net in $used && $net ni $nets} { lappend nets $net }
        }

        set tie_y [expr {$y + 0.45}]
        set k 0
        foreach net $nets { set track($net) [expr {$y + 1.3 + $pitch * $k}]; incr k }
        set tall 0
        foreach name $row { set tall [expr {max($tall, [half_height $name])}] }
        set height [expr {max(2 * $tall, $pitch * $k + 0.1)}]
        set center [expr {$y + 1.0 + $height / 2.0}]

        # devices and their pins, drains toward the bus
        set x [expr {$x0 + $widest - [row_width $row $gap]}]
        foreach net $nets {
            set ends($net) [expr {$net in $order ? [list $bus($net)] : {}}]
        }
        foreach name $row {
            set half [half_width $name]
            mos $name [expr {$x + $half}] $center 1
            set x [expr {$x + 2 * $half + $gap}]
            foreach term {D G S} net $terminal($name) {
                lappend ends($net) [rise $net $name $term $track($net)]
            }
        }

        # tie strip, joined to the supply trunk beside the devices
        set tie_from [expr {$x0 - 1.0}]
        set tie_to [expr {$x0 + $widest + 1.0}]
        if {$kind eq "pmos"} {
            ntie $supply $tie_from $tie_to $tie_y
        } else {
            ptie $supply $tie_from $tie_to $tie_y
        }
        tie_up $supply $tie_x $tie_y
        drop $supply [list $tie_x $tie_y] $track($supply)
        lappend ends($supply) $tie_x

        foreach net $nets {
            set xs [lsort -real $ends($net)]
            trunk $net $track($net) [lindex $xs 0] [lindex $xs end]
            if {$net in $order} {
                via $net v3 $bus($net) $track($net)
                lappend reach($net) $track($net)
            }
        }
        set y [expr {$center + $height / 2.0 + 0.3}]
    }

    # bus lines
    foreach net $order {
        if {![info exists reach($net)]} { continue }
        set ys [lsort -real $reach($net)]
        set block($tag,bus,$net) [list $bus($net) [lindex $ys 0] [lindex $ys end]]
        if {[llength $ys] > 1} {
            wire $net m3 $bus($net) [lindex $ys 0] $bus($net) [lindex $ys end]
        }
    }
    set block($tag,box) [list [expr {$x0 - 1.0}] $y0 [expr {$bus([lindex $order end]) + 0.2}] $y]
    set block($tag,rows) [list $x0 [expr {$x0 + $widest}]]
}

# =============================================================================
# Placement
# =============================================================================

load ptat_core

# -----------------------------------------------------------------------------
# Sinks and fold cascodes (bottom left)
# -----------------------------------------------------------------------------
# The sink units stand in one column over MNT in the order A B B A, all with
# their gates on nbias. The fold cascodes stand beside them, and f1, f2 and
# ptg rise in the gap between the two.

set tie_low 1.0
mos MNC1 3.6 6.0
mos MNC2 3.6 12.6

set sink_units {MN1_1 MN2_1 MN2_2 MN1_2}
set sink_x [expr {10.4 + [half_width MN1]}]
set y [expr {$tie_low + 0.25 + 0.62 + [half_height MNT]}]
mos MNT $sink_x $y
set below MNT
foreach name $sink_units {
    set y [expr {$y + [half_height $below] + 0.4 + [half_height $name]}]
    mos $name $sink_x $y
    set below $name
}
set tie_high [snap [expr {$y + [half_height $below] + 0.85}]]
set sink_right [expr {$sink_x + [half_width MN1]}]

# -----------------------------------------------------------------------------
# Start-up and OTA bias (bottom right)
# -----------------------------------------------------------------------------
# The NMOS and PMOS rows share one bus, so that the start-up's own nets pass
# straight between them. The release pair's units alternate in one row.

set cluster_order {VSS VDDA nbias sux sxb sen rel sdef stail ncas vbp na nb pmir vbpc tail}
set cluster_own {sux sxb sen rel sdef stail}
set cluster_x [expr {$sink_right + 3.0}]
set nmos_rows {
    {MNB MSE MSN MSW}
    {MNK MSI MSG}
    {MSM MSD MSR MSF}
    {MSV MST MSC MNV}
}
set pmos_rows {
    {MSP MPK MSQ MSU MSL}
    {MSS MPN MSY1 MSX1 MSY2 MSX2 MSY3}
}
set widest 0
foreach row [concat $nmos_rows $pmos_rows] {
    set widest [expr {max($widest, [row_width $row 0.6])}]
}
set cluster_bus [expr {$cluster_x + $widest + 1.4}]
rowblock startn $cluster_x 0.0 $nmos_rows $cluster_order $cluster_bus
lassign $block(startn,box) - - - top
rowblock startp $cluster_x [expr {$top + 0.7}] $pmos_rows $cluster_order $cluster_bus
lassign $block(startp,box) - bottom - top
lassign $block(startp,rows) left right
rect nwell [expr {$left - 1.2}] [expr {$bottom - 0.1}] [expr {$right + 0.7}] $top
foreach net $cluster_order {
    if {[info exists block(startn,bus,$net)] && [info exists block(startp,bus,$net)]} {
        lassign $block(startn,bus,$net) x - low
        lassign $block(startp,bus,$net) x high
        wire $net m3 $x $low $x $high
    }
}

# -----------------------------------------------------------------------------
# Channel between the bottom and middle bands
# -----------------------------------------------------------------------------

set lower_order {VSS VDDA vbp vbpc nbias ncas pmir ota_out ptg tail f1 f2 na nb}
set base [expr {max($tie_high, [lindex $block(startp,box) 3]) + 1.0}]
foreach net $lower_order {
    set lower($net) [expr {$base + 0.6 * [lsearch $lower_order $net]}]
}
set load_bottom [snap [expr {$lower([lindex $lower_order end]) + 1.0}]]

# -----------------------------------------------------------------------------
# Load, tail and bias PMOS (middle left)
# -----------------------------------------------------------------------------
# The load units form a cross-coupled quad in the two lower rows, and la and
# lb join the cascodes above on bus lines of their own.

set load_order {VDDA ptg pmir ota_out vbpc tail la lb}
set load_rows {
    {MLA_1 MLB_1}
    {MLB_2 MLA_2}
    {MPT MT MTC MLCA MLCB}
    {MPV}
}
rowblock load 1.0 $load_bottom $load_rows $load_order
lassign $block(load,box) - bottom right top
lassign $block(load,rows) x1 x2
rect nwell [expr {$x1 - 1.2}] [expr {$bottom - 0.1}] [expr {$x2 + 0.7}] $top
set load_top $top
set load_right $right

# -----------------------------------------------------------------------------
# Input pair (middle right)
# -----------------------------------------------------------------------------
# The fingers stand in the order ABBA ABBA ..., so both sides share one
# centroid. The well is the tail's, tied along both ends of the fingers.

lassign $size(MI1) - pair_w pair_l
set finger [list pmos [expr {$pair_w / $pair_fingers}] $pair_l]
# The gap also keeps the risers of na and nb clear of the array's right
# emitter column, which comes down to the upper channel at the same height.
set pair_left [expr {$load_right + 5.1}]
set pair_pitch [expr {2 * ($pair_l / 2.0 + 0.96)}]
set pair_bottom [expr {$load_bottom + 0.45}]
set pair_y [expr {$pair_bottom + [lindex $finger 1] / 2.0 + 1.4}]
set pair_top [expr {2 * $pair_y - $pair_bottom}]
set pair_right [expr {$pair_left + 2 * $pair_fingers * $pair_pitch}]

set pair_track(tail) [expr {$pair_y - [lindex $finger 1] / 2.0 + 1.5}]
set pair_track(f1)   [expr {$pair_track(tail) + 0.6}]
set pair_track(f2)   [expr {$pair_track(tail) + 1.2}]
set pair_track(na)   [expr {$pair_y + [lindex $finger 1] / 2.0 - 1.5}]
set pair_track(nb)   [expr {$pair_track(na) - 0.6}]
set pair_bus(tail) [expr {$pair_left - 2.8}]
set pair_bus(f1)   [expr {$pair_left - 2.1}]
set pair_bus(f2)   [expr {$pair_left - 1.4}]
set pair_bus(nb)   [expr {$pair_left - 2.1}]
set pair_bus(na)   [expr {$pair_left - 1.4}]
foreach net {tail f1 f2 na nb} { set ends($net) [list $pair_bus($net)] }

set order [string repeat "A B B A " [expr {$pair_fingers / 2}]]
set count(A) 0
set count(B) 0
for {set k 0} {$k < 2 * $pair_fingers} {incr k} {
    set side [lindex $order $k]
    set number [incr count($side)]
    if {$side eq "A"} {
        set name MI1_$number
        set nets {f1 nb}
    } else {
        set name MI2_$number
        set nets {f2 na}
    }
    mos $name [expr {$pair_left + ($k + 0.5) * $pair_pitch}] $pair_y 0 $finger
    lassign $nets drain gate
    set terminal($name) [list $drain $gate tail]
    foreach term {D G S} net $terminal($name) {
        lappend ends($net) [rise $net $name $term $pair_track($net)]
    }
}

set tie_x [expr {$pair_right + 0.5}]
foreach y [list $pair_bottom $pair_top] {
    ntie tail [expr {$pair_left - 0.3}] [expr {$pair_right + 0.8}] $y
    tie_up tail $tie_x $y
}
wire tail m3 $tie_x $pair_bottom $tie_x $pair_top
via tail v3 $tie_x $pair_track(tail)
lappend ends(tail) $tie_x
rect nwell [expr {$pair_left - 0.92}] [expr {$pair_bottom - 0.87}] [expr {$pair_right + 1.42}] [expr {$pair_top + 0.87}]

foreach net {tail f1 f2 na nb} {
    set xs [lsort -real $ends($net)]
    trunk $net $pair_track($net) [lindex $xs 0] [lindex $xs end]
    via $net v3 $pair_bus($net) $pair_track($net)
}

# -----------------------------------------------------------------------------
# Channel between the middle and top bands
# -----------------------------------------------------------------------------

set upper_order {VSS na nb VDDA vbp vbpc}
foreach net $upper_order {
    set upper($net) [expr {$pair_top + 1.4 + 0.6 * [lsearch $upper_order $net]}]
}
set top_bottom [snap [expr {$upper(vbpc) + 0.6}]]

# -----------------------------------------------------------------------------
# Q1 and Q2 array with the resistor string (top left)
# -----------------------------------------------------------------------------
# Q2's eight units stand around Q1. The string's two halves stand left and
# right of the array, mirrored about its centre, and a dummy stands on each
# side of every unit. Every npn13G2 is the kit's own cell. Its base and
# collector are joined on Metal1 beside the emitter, on the left for Q2 and on
# the right for Q1.

set npn_dx    7.2
set npn_dy    7.6
set res_pitch 1.8
set res_side  17
set array_x [expr {$npn_dx + 6.9 + ($res_side - 1) * $res_pitch}]
set array_y [expr {$top_bottom + 12.6}]

set unit 0
foreach j {-1 0 1} {
    foreach i {-1 0 1} {
        set x [expr {$array_x + $i * $npn_dx}]
        set y [expr {$array_y + $j * $npn_dy}]
        if {$i == 0 && $j == 0} {
            set name Q1
            set side 1
        } else {
            set name Q2_[incr unit]
            set side -1
        }
        put npn13G2 $name $x $y
        set loop [expr {$x + $side * 2.0}]
        rect m1 [expr {$x + $side * 0.5}] [expr {$y - 1.26}] [expr {$x + $side * 2.15}] [expr {$y - 1.02}]
        rect m1 [expr {$x + $side * 0.5}] [expr {$y + 1.01}] [expr {$x + $side * 2.15}] [expr {$y + 1.25}]
        rect m1 [expr {$loop - 0.15}] [expr {$y - 1.26}] [expr {$loop + 0.15}] [expr {$y + 1.25}]
        set net [expr {$name eq "Q1" ? "na" : "nc"}]
        via $net v1 $loop $y
        via $net v2 $loop $y
        via VSS v2 $x $y
    }
}

# columns: emitters to VSS, base-collector lines, Q1 down its own line
set array_low [expr {$array_y - $npn_dy - 3.33}]
set nc_track [expr {$array_low - 0.5}]
set array_tie [expr {$array_low - 1.2}]
foreach i {-1 0 1} {
    set x [expr {$array_x + $i * $npn_dx}]
    wire VSS m3 $x [expr {$array_y + $npn_dy}] $x $upper(VSS)
    via VSS v3 $x $upper(VSS)
    lappend reach_upper(VSS) $x
    set loop [expr {$x - 2.0}]
    wire nc m3 $loop [expr {$array_y + $npn_dy}] $loop $nc_track
    via nc v3 $loop $nc_track
}
set loop [expr {$array_x + 2.0}]
wire na m3 $loop $array_y $loop $upper(na)
via na v3 $loop $upper(na)
lappend reach_upper(na) $loop

# resistor string, left half from its outer end and right half from its inner end
set res_cell [generated rppd w [lindex $size(RU) 1] l [lindex $size(RU) 2] bar 0 guard 0]
set res_inner [expr {$array_x + $npn_dx + 3.35 + 1.5 + 0.7}]
set res_head [expr {[lindex $size(RU) 2] / 2.0 + 0.24}]
set string {}
set dummy 0
for {set k 1} {$k <= 16} {incr k} {
    if {$k % 8 == 1} { lappend string RD[incr dummy] }
    lappend string RU$k RD[incr dummy]
}
set places {}
for {set k 0} {$k < $res_side} {incr k} {
    lappend places [expr {2 * $array_x - $res_inner - ($res_side - 1 - $k) * $res_pitch}]
}
for {set k 0} {$k < $res_side} {incr k} {
    lappend places [expr {$res_inner + $k * $res_pitch}]
}
foreach name $string x $places {
    put $res_cell $name $x $array_y
    set res_x($name) [snap $x]
}
set top_y [snap [expr {$array_y + $res_head}]]
set bottom_y [snap [expr {$array_y - $res_head}]]

# Series links alternate between the bottom and top heads along each half.
# A link runs on Metal2 beyond the heads, because the dummy between its two
# units has a Metal2 pad of its own on its head.
proc head_link {net a b y out} {
    global res_x
    set bar [expr {$y + $out * 0.6}]
    foreach name [list $a $b] {
        wire $net m2 $res_x($name) $y $res_x($name) $bar
    }
    wire $net m2 $res_x($a) $bar $res_x($b) $bar
}
for {set k 1} {$k < 16} {incr k} {
    if {$k == 8} { continue }
    set half [expr {$k < 8 ? $k : $k - 8}]
    if {$half % 2} {
        head_link r$k RU$k RU[expr {$k + 1}] $bottom_y -1
    } else {
        head_link r$k RU$k RU[expr {$k + 1}] $top_y 1
    }
}

# Each dummy head drops on Metal1, under the links, to a Metal2 VSS bar along
# its half.
foreach first {RD1 RD10} last {RD9 RD18} {
    foreach {head out} [list $top_y 1 $bottom_y -1] {
        set bar [expr {$head + $out * 1.4}]
        wire VSS m2 $res_x($first) $bar $res_x($last) $bar
    }
}
foreach name $string {
    if {![string match RD* $name]} { continue }
    set x $res_x($name)
    foreach {head out} [list $top_y 1 $bottom_y -1] {
        set bar [expr {$head + $out * 1.4}]
        wire VSS m1 $x $head $x $bar
        via VSS v1 $x $bar {0.3 0.3} {0.3 0.3}
    }
}
set cross [snap [expr {$array_y + $npn_dy + 3.78 + 0.6}]]
foreach name {RU8 RU9} {
    via r8 v2 $res_x($name) $top_y {0.3 0.37}
    drop r8 [list $res_x($name) $top_y] $cross
}
trunk r8 $cross $res_x(RU8) $res_x(RU9)

via nb v2 $res_x(RU1) $top_y {0.3 0.37}
wire nb m3 $res_x(RU1) $top_y $res_x(RU1) $upper(nb)
via nb v3 $res_x(RU1) $upper(nb)
lappend reach_upper(nb) $res_x(RU1)
via nc v2 $res_x(RU16) $top_y {0.3 0.37}
drop nc [list $res_x(RU16) $top_y] $nc_track
trunk nc $nc_track [expr {$array_x - $npn_dx - 2.0}] $res_x(RU16)
foreach name {RD1 RD18} {
    set x $res_x($name)
    via VSS v2 $x $top_y {0.3 0.37}
    via VSS v2 $x $bottom_y {0.3 0.37}
    wire VSS m3 $x $top_y $x $upper(VSS)
    via VSS v3 $x $upper(VSS)
    lappend reach_upper(VSS) $x
}

# substrate ties below and above the array, on the emitter lines
set array_high [expr {$array_y + $npn_dy + 3.78 + 0.6}]
foreach y [list $array_tie $array_high] {
    ptie VSS [expr {$array_x - $npn_dx - 3.0}] [expr {$array_x + $npn_dx + 3.0}] $y
    foreach i {-1 0 1} {
        set x [expr {$array_x + $i * $npn_dx}]
        tie_up VSS $x $y
        wire VSS m3 $x [expr {$array_y + $npn_dy}] $x $y
    }
}

# -----------------------------------------------------------------------------
# Branch sources and cascodes (top right)
# -----------------------------------------------------------------------------
# The source units stand in one column in the order A B B A, each with its
# cascode to the left. na and nb leave on the left, the gate lines and VDDA
# run down the columns.

set branch_left [expr {$res_x(RD18) + 2.0}]
set branch_line(na) [expr {$branch_left + 0.5}]
set branch_line(nb) [expr {$branch_left + 1.3}]
set casc_x [expr {$branch_left + 2.0 + [half_width MCA1]}]
set source_x [expr {$casc_x + [half_width MCA1] + [half_width MSA1]}]
set branch_tie_low [expr {$top_bottom + 0.45}]
set y [expr {$branch_tie_low + 0.85 + [half_height MSA1]}]
set rows {{MSA1 MCA1 na} {MSB1 MCB1 nb} {MSB2 MCB2 nb} {MSA2 MCA2 na}}
set gate_line [expr {$source_x - 10.0}]
set vdda_line [snap [expr {$source_x + [lindex $size(MSA1) 2] / 2.0 + 0.19}]]
foreach row $rows {
    lassign $row source cascode net
    mos $cascode $casc_x $y
    mos $source $source_x $y
    lassign [pin $source D] dx
    lassign [pin $cascode S] sx
    set link [expr {$net eq "na" ? "sa" : "sb"}]
    keep $link m2 [expr {$sx - 0.1}] [expr {$y - 0.15}] [expr {$dx + 0.1}] [expr {$y + 0.15}]
    set link_x [expr {$link eq "sa" ? $sx : $dx}]
    via $link v2 $link_x $y {0.3 0.3}
    lappend link_y($link) $y
    lassign [pin $cascode D] cx
    keep $net m2 $branch_line($net) [expr {$y - 0.15}] [expr {$cx + 0.1}] [expr {$y + 0.15}]
    via $net v2 $branch_line($net) $y
    tap vbpc $cascode GT
    tap vbp $source GT [expr {$gate_line - $source_x}]
    tap VDDA $source S
    set y [expr {$y + 2 * [half_height MSA1]}]
}
set branch_tie_high [expr {$y - [half_height MSA1] + 0.85}]

# sa joins the two A rows and sb the two B rows, on lines of their own
foreach link {sa sb} {
    set x [lindex [pin [expr {$link eq "sa" ? "MCA1" : "MSB1"}] [expr {$link eq "sa" ? "S" : "D"}]] 0]
    wire $link m3 $x [lindex $link_y($link) 0] $x [lindex $link_y($link) end]
}
set branch_right [expr {$source_x + [half_width MSA1]}]
foreach tie [list $branch_tie_low $branch_tie_high] {
    ntie VDDA [expr {$casc_x - [half_width MCA1]}] $branch_right $tie
    tie_up VDDA $vdda_line $tie
}
rect nwell [expr {$casc_x - [half_width MCA1]}] [expr {$branch_tie_low - 0.87}] $branch_right [expr {$branch_tie_high + 0.87}]
set top_y [lindex [pin MSA2 GT] 1]
foreach {net x} [list na $branch_line(na) nb $branch_line(nb) vbpc $casc_x vbp $gate_line VDDA $vdda_line] {
    set high [expr {$net eq "VDDA" ? $branch_tie_high : ($net in {na nb} ? [lindex [pin MSA2 D] 1] : $top_y)}]
    wire $net m3 $x $upper($net) $x $high
    via $net v3 $x $upper($net)
    lappend reach_upper($net) $x
}

# =============================================================================
# Wiring between the groups
# =============================================================================

# link NET X Y CHANNEL: a Metal3 line from y to the net's trunk in a channel
proc link {net x y channel} {
    global lower upper reach_lower reach_upper
    set track [set ${channel}($net)]
    wire $net m3 $x $y $x $track
    via $net v3 $x $track
    lappend reach_${channel}($net) $x
}

# -----------------------------------------------------------------------------
# Sinks and fold cascodes
# -----------------------------------------------------------------------------

set f1_line 7.7
set f2_line 8.5
set ptg_line 9.3
set nbias_line 22.0
set pmir_line -0.5

proc jog {net name term y x} {
    lassign [pin $name $term] sx
    keep $net m2 [expr {min($sx, $x) - 0.15}] [expr {$y - 0.15}] [expr {max($sx, $x) + 0.15}] [expr {$y + 0.15}]
    via $net v2 $x $y
}
jog f1 MNC1 S 6.0 $f1_line
jog f2 MNC2 S 12.6 $f2_line
foreach name $sink_units {
    set net [expr {[string match MN1_* $name] ? "f1" : "f2"}]
    jog $net $name D [lindex $device($name) 1] [set ${net}_line]
}
jog ptg MNT D [lindex $device(MNT) 1] $ptg_line
jog pmir MNC1 D 6.0 $pmir_line
link f1 $f1_line 6.0 lower
link f2 $f2_line 12.6 lower
link ptg $ptg_line [lindex $device(MNT) 1] lower
link pmir $pmir_line 6.0 lower
lassign [tap ota_out MNC2 D top] x y
link ota_out $x $y lower

tap ncas MNC1 GT
lassign [tap ncas MNC2 GT] x
link ncas $x [lindex [pin MNC1 GT] 1] lower

foreach name [concat MNT $sink_units] {
    tap nbias $name GT [expr {$nbias_line - $sink_x}]
}
link nbias $nbias_line [lindex [pin MNT GT] 1] lower

set vss_line [lindex [pin MN1_1 S] 0]
foreach name [concat MNT $sink_units] {
    tap VSS $name S
}
foreach y [list $tie_low $tie_high] {
    ptie VSS 0.0 [expr {$sink_right + 0.5}] $y
    tie_up VSS $vss_line $y
}
link VSS $vss_line $tie_low lower

# -----------------------------------------------------------------------------
# Blocks to the channels
# -----------------------------------------------------------------------------

foreach net $load_order {
    if {$net in {la lb}} { continue }
    lassign $block(load,bus,$net) x low
    link $net $x $low lower
}
foreach net $cluster_order {
    if {$net in $cluster_own} { continue }
    set high ""
    foreach part {startn startp} {
        if {[info exists block($part,bus,$net)]} {
            lassign $block($part,bus,$net) x - high
        }
    }
    link $net $x $high lower
}
foreach net {tail f1 f2} {
    link $net $pair_bus($net) $pair_track($net) lower
}
foreach net {na nb} {
    link $net $pair_bus($net) $pair_track($net) upper
}

# risers between the channels, outside the groups
link VSS -1.5 $lower(VSS) upper
via VSS v3 -1.5 $lower(VSS)
lappend reach_lower(VSS) -1.5
set x [expr {max($pair_right + 2.1, $branch_right + 0.6)}]
foreach net {VDDA vbp vbpc na nb} {
    link $net $x $lower($net) upper
    via $net v3 $x $lower($net)
    lappend reach_lower($net) $x
    set x [expr {$x + 0.7}]
}

# -----------------------------------------------------------------------------
# MIM capacitors
# -----------------------------------------------------------------------------
# Both stand over devices. The Metal5 bottom plate reaches VSS through a via4
# onto the VSS trunk beneath it. The top plate leaves on a TopMetal1 tab to a
# Metal5 island over its own trunk, outside the bottom plate.

proc mim {name x y net tab_x} {
    global size lower reach_lower
    lassign $size($name) - w
    set cell [generated cap_cmim w $w l $w]
    put $cell $name $x $y
    set edge [expr {$y + $w / 2.0 + 0.6}]
    if {$lower(VSS) > $edge - 0.3 || $lower(VSS) < $y - $w / 2.0} {
        error "$name does not cover the VSS trunk"
    }
    via VSS v4 $x $lower(VSS) {0.5 0.3} {0.5 0.5}
    lappend reach_lower(VSS) $x
    set track $lower($net)
    if {$track - 0.45 < $edge + 0.6} {
        error "$name reaches too near its own trunk"
    }
    rect m6 [expr {$tab_x - 0.82}] [expr {$y + $w / 2.0 - 1.0}] [expr {$tab_x + 0.82}] [expr {$track + 0.9}]
    keep $net m5 [expr {$tab_x - 0.45}] [expr {$track - 0.45}] [expr {$tab_x + 1.0}] [expr {$track + 0.45}]
    rect via5 [expr {$tab_x - 0.31}] [expr {$track - 0.31}] [expr {$tab_x + 0.31}] [expr {$track + 0.31}]
    via $net v4 [expr {$tab_x + 0.7}] $track {0.5 0.3} {0.5 0.5}
    lappend reach_lower($net) [expr {$tab_x + 0.7}]
}
mim CT $sink_x [expr {[lindex $size(CT) 1] / 2.0 + 0.6}] tail [expr {$sink_x + 8.0}]
mim CK [expr {$cluster_x + 22.0}] [expr {$lower(VSS) + 0.3 - [lindex $size(CK) 1] / 2.0 - 0.6 + 1.0}] ncas [expr {$cluster_x + 22.0}]

# -----------------------------------------------------------------------------
# Channel trunks
# -----------------------------------------------------------------------------

foreach channel {lower upper} {
    foreach net [array names reach_$channel] {
        set xs [lsort -real [set reach_${channel}($net)]]
        trunk $net [set ${channel}($net)] [lindex $xs 0] [lindex $xs end]
    }
}

# =============================================================================
# Ports, labels and the spacing check
# =============================================================================

proc tag {text layer x y {port 0}} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $text c $layer
    if {$port} {
        port make
    }
}

foreach net {VDDA VSS vbp vbpc ota_out} {
    tag $net m4 [lindex [lsort -real $reach_lower($net)] 0] $lower($net) 1
}
foreach net {na nb} {
    tag $net m4 [lindex [lsort -real $reach_upper($net)] 0] $upper($net)
}
foreach net {nbias ncas pmir tail} {
    tag $net m4 [lindex [lsort -real $reach_lower($net)] 0] $lower($net)
}
lassign $block(startn,bus,sux) x y
tag sux m3 $x $y
tag nc m4 $res_x(RU16) $nc_track

# Wires of two nets closer than the layer's spacing are an error of this
# script, and stop it before any GDS is written.
set spacing {m1 0.18 m2 0.21 m3 0.21 m4 0.21 m5 0.21}
set faults {}
foreach layer [dict keys $spacing] {
    set gap [dict get $spacing $layer]
    set shapes [lsort -real -index 2 [lmap shape $drawn {
        if {[lindex $shape 1] ne $layer} { continue }
        set shape
    }]]
    set total [llength $shapes]
    for {set i 0} {$i < $total} {incr i} {
        lassign [lindex $shapes $i] net - ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $total} {incr j} {
            lassign [lindex $shapes $j] other - bx1 by1 bx2 by2
            if {$bx1 >= $ax2 + $gap} { break }
            if {$net eq $other} { continue }
            if {$by1 < $ay2 + $gap && $ay1 < $by2 + $gap} {
                lappend faults "$layer: $net ($ax1 $ay1 $ax2 $ay2) against $other ($bx1 $by1 $bx2 $by2)"
            }
        }
    }
}
if {[llength $faults]} {
    puts stderr [join $faults \n]
    error "[llength $faults] wires of different nets are too close"
}

# =============================================================================
# Output
# =============================================================================

select clear
box values 0 0 0 0
file mkdir [file dirname $output]
gds write $output
puts "wrote $output"
quit -noprompt
