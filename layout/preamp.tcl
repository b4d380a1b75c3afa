set grid 0.005

# DRAWING HELPERS

proc um {value} {
    global grid
    return [format %.3fum [expr {round($value / $grid) * $grid}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Centres are snapped first, so a via keeps its exact size.
proc centred {layer x y width height} {
    global grid
    set x [expr {round($x / $grid) * $grid}]
    set y [expr {round($y / $grid) * $grid}]
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Contacts are painted before their metals, so the metal keeps the contact below it.
proc mcon {x y} {
    centred mcon $x $y 0.17 0.17
    centred m1 $x $y 0.23 0.29
}

proc via1 {x y} {
    centred via1 $x $y 0.26 0.26
    centred m1 $x $y 0.26 0.32
    centred m2 $x $y 0.26 0.32
}

proc via2 {x y} {
    centred via2 $x $y 0.28 0.28
    centred m2 $x $y 0.28 0.37
    centred m3 $x $y 0.33 0.33
}

proc via3 {x y} {
    centred via3 $x $y 0.32 0.32
    centred m3 $x $y 0.42 0.32
    centred m4 $x $y 0.33 0.33
}

# DEVICE CELLS
# One cell per distinct device, placed by its origin. gencell clamps the fixed-width res_high_po
# generators to their nominal width, so units of another width call the same procedure directly.

set cells [dict create]

proc device_cell {procedure parameters} {
    global cells
    set key [list $procedure $parameters]
    if {[dict exists $cells $key]} {return [dict get $cells $key]}
    box values 0 0 0 0
    magic::gencell sky130::$procedure scratch {*}$parameters
    set def [instance list celldef scratch]
    select cell scratch
    delete
    dict set cells $key $def
    return $def
}

proc resistor_cell {procedure width length} {
    global cells
    set key [list $procedure $width $length]
    if {[dict exists $cells $key]} {return [dict get $cells $key]}
    set def [format "preamp_res_w%s_l%s" [string map {. p} $width] [string map {. p} $length]]
    cellname create $def
    pushstack $def
    box values 0 0 0 0
    set parameters [dict merge [sky130::${procedure}_defaults] \
        [list w $width l $length guard 0 full_metal 1]]
    sky130::${procedure}_draw $parameters
    property library sky130
    popstack
    dict set cells $key $def
    return $def
}

proc place {def name x y} {
    getcell $def child 0 0 parent [um $x] [um $y]
    identify $name
}

# PINS
# Every device terminal ends in a pin: a via1 from which a metal2 line drops straight down to the
# track of its net in the channel under the row.

proc pin {net x y} {
    global row_pins
    via1 $x $y
    lappend row_pins [list $net $x $y]
}

# MOS UNIT
# The gates are contacted at the bottom only and joined by a metal1 strap that runs out to a gate
# pin left of the unit. Stripes alternate drain and source from the left. The offsets are those of
# the generator's drawing: with the gate contacts at the bottom the diffusion sits shift above the
# cell's origin, the gate pads contact below the diffusion, and the stripes repeat every L + 0.29.

set stripe_gap 1.4

proc mos_unit {name model width length fingers drain gate source x base} {
    global stripe_gap
    set finger [expr {$width / double($fingers)}]
    set nmos [string match n* $model]
    set shift [expr {$nmos ? 0.155 : 0.18}]
    set contact [expr {$nmos ? 0.275 : 0.32}]
    set pitch [expr {$length + 0.29}]

    set first [expr {$x + 0.95}]
    set cx [expr {$first + $fingers * $pitch / 2.0}]
    set cy [expr {$base - $shift + $finger / 2.0}]
    set def [device_cell sky130_fd_pr__${model} [list w $finger l $length nf $fingers m 1 \
        topc 0 botc 1 guard 0 full_metal 1]]
    place $def $name $cx $cy

    set pad [expr {$base - $contact}]
    set gate_x [expr {$first - 0.75}]
    set last_gate [expr {$cx + ($fingers / 2.0 - 0.5) * $pitch}]
    rect m1 [expr {$gate_x - 0.13}] [expr {$pad - 0.115}] [expr {$last_gate + $length / 2.0 - 0.02}] [expr {$pad + 0.115}]
    pin $gate $gate_x $pad

    set via_y [expr {$base + min(0.35, $finger / 2.0)}]
    for {set k 0} {$k <= $fingers} {incr k} {
        pin [expr {$k % 2 ? $source : $drain}] [expr {$first + $k * $pitch}] $via_y
    }
    return [list [expr {$first + $fingers * $pitch + $stripe_gap - 0.95}] [expr {$base + $finger}]]
}

# RESISTOR UNIT
# The bottom head is its own pin. The top head comes out on metal1 to a pin beside the body.

proc resistor {name procedure width length bottom top direct x base} {
    set body [expr {$length / 2.0 - 0.08}]
    set cx [expr {$x + $width / 2.0 + 0.3}]
    set cy [expr {$base + $body + 2.13}]
    if {$direct} {
        set def [resistor_cell $procedure $width $length]
    } else {
        set def [device_cell $procedure [list w $width l $length m 1 nx 1 guard 0 full_metal 1]]
    }
    place $def $name $cx $cy

    set head [expr {$body + 1.0775}]
    pin $bottom $cx [expr {$cy - $head}]
    set side [expr {$cx + max($width / 2.0, 0.66) + 0.55}]
    rect m1 $cx [expr {$cy + $head - 0.16}] $side [expr {$cy + $head + 0.16}]
    pin $top $side [expr {$cy + $head}]
    return [list [expr {$side + 1.2}] [expr {$cy + $body + 2.13}]]
}

# MIM CAPACITOR
# Bottom plate (metal3) and top plate (metal4, through a via3 island) each come down to a pin under
# the plate's lower edge.

proc capacitor {name width length top bottom x base} {
    set cx [expr {$x + $width / 2.0 + 0.95}]
    set edge [expr {$base + 2.6}]
    set cy [expr {$edge + $length / 2.0 + 0.2}]
    set def [device_cell sky130_fd_pr__cap_mim_m3_1 [list w $width l $length nx 1 ny 1]]
    place $def $name $cx $cy

    set bottom_x [expr {$cx + $width / 4.0}]
    rect m3 [expr {$bottom_x - 0.3}] [expr {$base + 0.3}] [expr {$bottom_x + 0.3}] [expr {$edge + 0.5}]
    via2 $bottom_x [expr {$base + 0.45}]
    set top_x [expr {$cx - $width / 4.0}]
    rect m4 [expr {$top_x - 0.3}] [expr {$base + 0.3}] [expr {$top_x + 0.3}] [expr {$edge + 2.0}]
    via3 $top_x [expr {$base + 0.45}]
    via2 $top_x [expr {$base + 0.45}]
    centred m3 $top_x [expr {$base + 0.45}] 0.6 0.6
    pin_at_m2 $bottom $bottom_x [expr {$base + 0.45}]
    pin_at_m2 $top $top_x [expr {$base + 0.45}]
    return [list [expr {$cx + $width / 2.0 + 2.5}] [expr {$edge + $length + 0.4}]]
}

proc pin_at_m2 {net x y} {
    global row_pins
    lappend row_pins [list $net $x $y]
}

# TAP RING
# A tap ring around a row's transistors, tied to its supply through a pin at the lower left.

proc ring {kind net left bottom right top} {
    box values [um $left] [um $bottom] [um $right] [um $top]
    switch $kind {
        p {sky130::subconn_guard_draw}
        mvp {sky130::mvsubconn_guard_draw}
        n {sky130::nwell_draw}
    }

    # The thick-oxide ring is widened to 0.7 um, so its HVI meets the minimum width on every side
    # and not only where it merges with the devices' own.
    if {$kind eq "mvp"} {
        rect mvpsd [expr {$left - 0.35}] [expr {$bottom - 0.35}] [expr {$right + 0.35}] [expr {$bottom + 0.35}]
        rect mvpsd [expr {$left - 0.35}] [expr {$top - 0.35}] [expr {$right + 0.35}] [expr {$top + 0.35}]
        rect mvpsd [expr {$left - 0.35}] [expr {$bottom - 0.35}] [expr {$left + 0.35}] [expr {$top + 0.35}]
        rect mvpsd [expr {$right - 0.35}] [expr {$bottom - 0.35}] [expr {$right + 0.35}] [expr {$top + 0.35}]
    }
    set x [expr {$left + 0.6}]
    centred li $x $bottom 0.5 0.4
    mcon $x $bottom
    pin $net $x $bottom
}

# ROWS AND CHANNELS
# Rows are stacked from the bottom, each above its own channel of metal3 tracks. A track runs from
# its leftmost pin to its rightmost, or on to the net's metal4 trunk right of the rows. In every
# channel a supply track lies between the swinging nets and the bias nets. nbf lies between two
# supplies and nbr is the top track above one, because a few fF from out onto nbf stretch the
# settling tail at ff_hot by tens of ns. A supply track with no pin in its row is a shield and runs
# the whole channel.

set wide {vdd vss}
set segments {}
set row_right 0

proc track_width {net} {
    global wide
    return [expr {$net in $wide ? 0.8 : 0.3}]
}

proc row {tracks ring_kind ring_net transistors others} {
    global y row_pins segments row_right

    # channel
    set row_pins {}
    set track_y [dict create]
    set level [expr {$y + 0.3}]
    foreach net $tracks {
        set half [expr {[track_width $net] / 2.0}]
        dict set track_y $net [expr {$level + $half}]
        set level [expr {$level + 2 * $half + 0.6}]
    }
    set base [expr {$level + 1.2}]

    # transistors inside the ring
    set x 1.2
    set top $base
    foreach unit $transistors {
        lassign [mos_unit {*}$unit $x $base] x height
        set top [expr {max($top, $height)}]
    }
    if {$ring_kind ne ""} {
        set ring_right [expr {$x + 1.6}]
        set ring_top [expr {$top + 0.9}]
        ring $ring_kind $ring_net 0 [expr {$base - 1.2}] $ring_right $ring_top
        set x [expr {$ring_right + 2.0}]
        set top $ring_top
    }

    # resistors and capacitors beside it
    foreach item $others {
        set kind [lindex $item 0]
        lassign [$kind {*}[lrange $item 1 end] $x $base] x height
        set top [expr {max($top, $height)}]
    }
    set row_right [expr {max($row_right, $x)}]

    # drops to the tracks
    set spans [dict create]
    foreach entry $row_pins {
        lassign $entry net px py
        if {![dict exists $track_y $net]} {error "no track for $net in row at $y"}
        set ty [dict get $track_y $net]
        rect m2 [expr {$px - 0.13}] $ty [expr {$px + 0.13}] $py
        via2 $px $ty
        dict lappend spans $net $px
    }
    set channel_left [tcl::mathfunc::min {*}[concat {*}[dict values $spans]]]
    foreach net $tracks {
        set xs [expr {[dict exists $spans $net] ? [dict get $spans $net] : $channel_left}]
        lappend segments [list $net [dict get $track_y $net] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set y [expr {$top + 1.0}]
}

# PREAMP

cellname create preamp
load preamp
set y 0

# mirror M14/M15 interdigitated, with the tail, the second-stage sink and the bias legs
set units {{M19 nfet_01v8 80 1 8 out nbf vss} {M3 nfet_01v8 76 1 6 tail nbf vss}}
for {set k 0} {$k < 6} {incr k} {
    lappend units [list M14_$k nfet_01v8 30 1 2 s1 d2 b1] [list M15_$k nfet_01v8 30 1 2 s2 d2 b2]
}
lappend units {M7 nfet_01v8 5.05 1 1 pfold nbr vss} {M11 nfet_01v8 2 1 1 pcas nbr vss} \
    {M16 nfet_01v8 1 3.2 1 ncas ncas vss} {M21 nfet_01v8 0.5 0.15 1 pdb pd vss}
row {out s1 s2 d2 b1 b2 tail pfold pcas ncas pd pdb vss nbf vdd nbr} p vss $units {
    {resistor R4 sky130_fd_pr__res_high_po_1p41 2 2.5 vss b1 1}
    {resistor R5 sky130_fd_pr__res_high_po_1p41 2 2.5 vss b2 1}
}

# NMOS cascodes M12/M13 interdigitated, nulling resistor, both bias filters and fold filter
set units {}
for {set k 0} {$k < 4} {incr k} {
    lappend units [list M12_$k nfet_01v8 15 0.5 2 o1 ncas s1] [list M13_$k nfet_01v8 15 0.5 2 d2 ncas s2]
}
row {z o1 d2 s1 s2 ncas pfold nbias vss nbf vdd nbr} p vss $units {
    {resistor R6 sky130_fd_pr__res_high_po_0p69 1 1 o1 z 1}
    {resistor R7 sky130_fd_pr__res_high_po_0p35 0.35 3 nbias nbf 0}
    {resistor R8 sky130_fd_pr__res_high_po_0p35 0.35 3 nbias nbr 0}
    {capacitor C3 28 28 nbf vss}
    {capacitor C5 20 20 nbr vss}
    {capacitor C4 20 20 pfold vdd}
}

# native input pair, common centroid with end dummies, in its own ring, and beside it the feedback
# pair interleaved from one unit with end dummies, the fold resistors and the Miller capacitors
row {out z rf_mid fb rg_mid vref vss inn inp tail f1 f2 a1 a2 vdd ar} mvp vss {
    {DL nfet_03v3_nvt 9.5 0.5 1 vss vss vss}
    {M1_0 nfet_03v3_nvt 9.5 0.5 1 f1 inp tail}
    {M2_0 nfet_03v3_nvt 9.5 0.5 1 f2 inn tail}
    {M2_1 nfet_03v3_nvt 9.5 0.5 1 f2 inn tail}
    {M1_1 nfet_03v3_nvt 9.5 0.5 1 f1 inp tail}
    {DR nfet_03v3_nvt 9.5 0.5 1 vss vss vss}
} {
    {resistor RDL sky130_fd_pr__res_high_po_1p41 1.41 4.2 vss vss 0}
    {resistor RF1 sky130_fd_pr__res_high_po_1p41 1.41 4.2 out rf_mid 0}
    {resistor RG1 sky130_fd_pr__res_high_po_1p41 1.41 4.2 fb rg_mid 0}
    {resistor RF2 sky130_fd_pr__res_high_po_1p41 1.41 4.2 fb rf_mid 0}
    {resistor RG2 sky130_fd_pr__res_high_po_1p41 1.41 4.2 vref rg_mid 0}
    {resistor RDR sky130_fd_pr__res_high_po_1p41 1.41 4.2 vss vss 0}
    {resistor R1 sky130_fd_pr__res_high_po_1p41 2 1.0 vdd a1 1}
    {resistor R3 sky130_fd_pr__res_high_po_0p69 1 14.6 vdd ar 1}
    {resistor R2 sky130_fd_pr__res_high_po_1p41 2 1.0 vdd a2 1}
    {capacitor C1 30 30 z out}
    {capacitor C2 30 30 z out}
}

# PMOS cascodes M8/M9 interdigitated, second stage, bias diodes and power-down
set units {}
for {set k 0} {$k < 6} {incr k} {
    lappend units [list M8_$k pfet_01v8_lvt 20 1 2 o1 pcas f1] [list M9_$k pfet_01v8_lvt 20 1 2 d2 pcas f2]
}
lappend units {M18 pfet_01v8 200 0.35 20 out o1 vdd} {M10 pfet_01v8_lvt 2.0 2 1 pcas pcas vdd} \
    {M17 pfet_01v8 5 1 1 ncas pbias vdd} {M20 pfet_01v8 1 0.15 1 pdb pd vdd} \
    {M22 pfet_01v8 1 0.15 1 o1 pdb vdd}
row {out o1 d2 f1 f2 vdd pcas ncas pbias pd pdb} n vdd $units {}

# fold sources M4/M5 interdigitated ABBA with the fold reference
set units {}
for {set k 0} {$k < 14} {incr k 2} {
    set next [expr {$k + 1}]
    lappend units [list M4_$k pfet_01v8 50 1 2 f1 pfold a1] [list M5_$k pfet_01v8 50 1 2 f2 pfold a2] \
        [list M5_$next pfet_01v8 50 1 2 f2 pfold a2] [list M4_$next pfet_01v8 50 1 2 f1 pfold a1]
}
lappend units {M6 pfet_01v8 30.8 1 2 pfold pfold ar}
row {f1 f2 a1 a2 vdd pfold ar} n vdd $units {}

# TRUNKS AND PORTS
# Metal4 trunks right of the rows join the tracks of one net. The ports are labelled on them.

# Trunk order keeps the signal and bias groups apart, with nbf between vss and vdd and nbr beside vdd.
set ports {vdd vss inp inn fb vref out pd nbias pbias}
set trunk_order {out z o1 d2 s1 s2 f1 f2 a1 a2 fb vref inp inn tail vss nbf vdd nbr nbias pbias ncas pcas pfold ar pd pdb}
set trunk_x [expr {$row_right + 1.5}]
set trunks [dict create]
set rows_of [dict create]
foreach segment $segments {
    dict lappend rows_of [lindex $segment 0] [lindex $segment 1]
}
foreach net [dict keys $rows_of] {
    if {([llength [dict get $rows_of $net]] > 1 || $net in $ports) && $net ni $trunk_order} {
        error "$net needs a place in the trunk order"
    }
}
foreach net $trunk_order {
    set half [expr {[track_width $net] / 2.0}]
    dict set trunks $net [expr {$trunk_x + $half}]
    set trunk_x [expr {$trunk_x + 2 * $half + 0.6}]
}

foreach segment $segments {
    lassign $segment net ty left right
    set half [expr {[track_width $net] / 2.0}]
    if {[dict exists $trunks $net]} {
        set right [dict get $trunks $net]
        via3 $right $ty
    }
    rect m3 [expr {$left - 0.2}] [expr {$ty - $half}] [expr {$right + 0.2}] [expr {$ty + $half}]
}

foreach net [dict keys $trunks] {
    set x [dict get $trunks $net]
    set half [expr {[track_width $net] / 2.0}]
    set ys [dict get $rows_of $net]
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    if {$net in $ports} {
        set high [expr {max($high, $low + 2.0)}]
    }
    rect m4 [expr {$x - $half}] $low [expr {$x + $half}] $high
    if {$net in $ports} {
        box values [um [expr {$x - $half}]] [um [expr {$high - 1.0}]] [um [expr {$x + $half}]] [um $high]
        label $net c m4
        port make [expr {[lsearch $ports $net] + 1}]
    }
}

# OUTPUT
select top cell
file mkdir build/layout
gds write build/layout/preamp.gds
quit -noprompt
