set grid 0.005

# DRAWING HELPERS

proc um {value} {
    global grid
    return [format %.3fum [expr {round($value / $grid) * $grid}]]
}

# A head centre lies on a half step of the grid. Vias around it are drawn from a snapped centre,
# or their edges round apart and Magic writes no cut.
proc on_grid {value} {
    global grid
    return [expr {round($value / $grid) * $grid}]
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

# CONTACT AREAS
# Magic fills a contact area with cuts at minimum pitch. The metals are grown past the area by what
# the cut's own border leaves short of the enclosure rules, along the area's longer side (or the
# side given). Contacts are painted before their metals, so the metal keeps the contact below it.

set enclosures {
    mcon {m1 0.03 0.06}
    via1 {m1 0 0.03 m2 0 0.03}
    via2 {m2 0 0.045 m3 0.025 0.025}
    via3 {m3 0 0.05 m4 0.005 0.005}
}

proc contact {type x1 y1 x2 y2 {along ""}} {
    global enclosures
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top [expr {max($y1, $y2)}]
    if {$along eq ""} {
        set along [expr {$right - $left > $top - $bottom ? "x" : "y"}]
    }
    rect $type $left $bottom $right $top
    foreach {metal across lengthwise} [dict get $enclosures $type] {
        set grow_x [expr {$along eq "x" ? $lengthwise : $across}]
        set grow_y [expr {$along eq "x" ? $across : $lengthwise}]
        rect $metal [expr {$left - $grow_x}] [expr {$bottom - $grow_y}] \
            [expr {$right + $grow_x}] [expr {$top + $grow_y}]
    }
}

proc mcon {x y} {contact mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]}
proc via1 {x y} {contact via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] y}
proc via2 {x y} {contact via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}] y}
proc via3 {x y} {contact via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}] x}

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
# track of its net in the channel under the row. Nets that carry bias or supply current get a
# column of via1 cuts along the stripe and a wider drop.

set power {vdd vss tail a1 a2 ar b1 b2}

proc pin {net x y {height 0.26} {width 0.26}} {
    global row_pins
    set x [on_grid $x]
    set y [on_grid $y]
    contact via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y - 0.13 + $height}] y
    lappend row_pins [list $net $x [expr {$y - 0.13 + $height}] $width]
}

proc pin_at_m2 {net x y {width 0.26} {double ""}} {
    global row_pins
    lappend row_pins [list $net $x $y $width $double]
}

# MOS UNIT
# The gates are contacted at the bottom and joined by a metal1 strap that runs out to a gate pin
# left of the unit. Stripes alternate drain and source from the left. The offsets are those of the
# generator's drawing: with the gate contacts at the bottom the diffusion sits shift above the
# cell's origin, the gate pads contact below the diffusion, and the stripes repeat every L + 0.29.
# A unit marked both is contacted at the top as well, and a metal1 bar left of the unit joins the
# two straps.

set stripe_gap 1.4
set placed [dict create]

proc mos_unit {unit x base} {
    global stripe_gap power placed
    lassign $unit name model width length fingers drain gate source ends
    set both [expr {$ends eq "both"}]
    set finger [expr {$width / double($fingers)}]
    set nmos [string match n* $model]
    set shift [expr {$both ? 0 : ($nmos ? 0.155 : 0.18)}]
    set contact [expr {$nmos ? 0.275 : 0.32}]
    set pitch [expr {$length + 0.29}]

    set first [expr {$x + 0.95}]
    set cx [expr {$first + $fingers * $pitch / 2.0}]
    set cy [expr {$base - $shift + $finger / 2.0}]
    set def [device_cell sky130_fd_pr__${model} [list w $finger l $length nf $fingers m 1 \
        topc $both botc 1 guard 0 full_metal 1]]
    place $def $name $cx $cy

    set pad [expr {$base - $contact}]
    set gate_x [expr {$first - 0.75}]
    set last_gate [expr {$cx + ($fingers / 2.0 - 0.5) * $pitch}]
    rect m1 [expr {$gate_x - 0.13}] [expr {$pad - 0.115}] [expr {$last_gate + $length / 2.0 - 0.02}] [expr {$pad + 0.115}]
    if {$both} {
        set top_pad [expr {$base + $finger + $contact}]
        rect m1 [expr {$gate_x - 0.13}] [expr {$top_pad - 0.115}] [expr {$last_gate + $length / 2.0 - 0.02}] [expr {$top_pad + 0.115}]
        rect m1 [expr {$gate_x - 0.13}] $pad [expr {$gate_x + 0.13}] $top_pad
    }
    pin $gate $gate_x $pad

    # current-carrying stripes get a via column and a 0.6 um drop where the pitch leaves room
    set via_y [expr {$base + min(0.35, $finger / 2.0)}]
    set column [expr {max(0.26, min($finger - 0.5, 2.5))}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set net [expr {$k % 2 ? $source : $drain}]
        set stripe [expr {$first + $k * $pitch}]
        if {$net in $power} {
            pin $net $stripe [expr {$base + 0.25}] $column [expr {$pitch >= 0.7 ? 0.6 : 0.26}]
        } else {
            pin $net $stripe $via_y
        }
    }
    set last [expr {$first + $fingers * $pitch}]
    dict set placed $name [list $first $last]
    return [list [expr {$last + $stripe_gap - 0.95}] [expr {$base + $finger + ($both ? 2 * $contact : 0)}]]
}

# RESISTOR UNIT
# The bottom head is its own pin. The top head comes out on metal1 to a pin beside the body. A unit
# between supply or degeneration nets carries a square via array on each head, and both its drops
# run in metal1 and metal2, wider than the unit, so its wiring stays well under 1 ohm a head.

proc resistor {name procedure width length bottom top direct x base} {
    global power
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
    set span [expr {max(0.26, $width - 0.6)}]
    set half [expr {$span / 2.0}]
    set low [on_grid [expr {$cy - $head}]]
    set high [on_grid [expr {$cy + $head}]]

    if {$bottom in $power && $top in $power} {
        set drop [expr {$width + 0.6}]
        set side [expr {$cx + $drop / 2.0 + ($drop > 3 ? 1.3 : 1.14)}]
        set tall [expr {min($half, 0.7)}]
        contact via1 [expr {$cx - $half}] [expr {$low - $tall}] [expr {$cx + $half}] [expr {$low + $tall}] y
        pin_at_m2 $bottom $cx [expr {$low + $tall}] $drop double
        rect m1 [expr {$cx - $half}] [expr {$high - $tall - 0.03}] [expr {$side + 1.0}] [expr {$high + $tall + 0.03}]
        contact via1 [expr {$side - 1.0}] [expr {$high - $tall}] [expr {$side + 1.0}] [expr {$high + $tall}] y
        pin_at_m2 $top $side [expr {$high + $tall}] 2.0 double
        return [list [expr {$side + 1.6}] [expr {$cy + $body + 2.13}]]
    }

    contact via1 [expr {$cx - $half}] [expr {$low - 0.13}] [expr {$cx + $half}] [expr {$low + 0.13}] x
    pin_at_m2 $bottom $cx [expr {$low + 0.13}]
    lset ::row_pins end 3 $span
    set side [expr {$cx + max($width / 2.0, 0.66) + 0.55}]
    set strap [expr {$width >= 1.4 ? 0.3 : 0.16}]
    rect m1 [expr {$cx - $half}] [expr {$high - $strap}] [expr {$side + 0.3}] [expr {$high + $strap}]
    if {$width >= 1.4} {
        contact via1 [expr {$side - 0.29}] [expr {$high - 0.29}] [expr {$side + 0.29}] [expr {$high + 0.29}] y
        pin_at_m2 $top $side [expr {$high + 0.29}]
        lset ::row_pins end 3 0.58
    } else {
        pin $top $side $high
    }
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

# TAP RING
# The kit draws the ring in local interconnect only. It is strapped here in metal1 with contacts
# at minimum pitch all round. The left and right sides are tied through a via1 line along the side
# and a metal2 strap down to the supply track of the row's channel. The bottom side is tied where a
# supply drop crosses it and by short ties in between, the top side by ties up into the next
# channel, at most tie_pitch apart.

set tie_pitch 10.0

proc ring {kind net left bottom right top} {
    global row_pins ring_bottom
    puts "ring $net $left $bottom $right $top"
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

    # metal1 strap; the side contacts stop short of the corners to keep the cut grid clean
    foreach y [list $bottom $top] {
        contact mcon [expr {$left - 0.085}] [expr {$y - 0.085}] [expr {$right + 0.085}] [expr {$y + 0.085}]
        rect m1 [expr {$left - 0.2}] [expr {$y - 0.2}] [expr {$right + 0.2}] [expr {$y + 0.2}]
    }
    foreach x [list $left $right] {
        contact mcon [expr {$x - 0.085}] [expr {$bottom + 0.3}] [expr {$x + 0.085}] [expr {$top - 0.3}]
        rect m1 [expr {$x - 0.2}] [expr {$bottom - 0.2}] [expr {$x + 0.2}] [expr {$top + 0.2}]
        contact via1 [expr {$x - 0.13}] [expr {$bottom + 0.4}] [expr {$x + 0.13}] [expr {$top - 0.4}] y
        rect m2 [expr {$x - 0.2}] [expr {$bottom - 0.2}] [expr {$x + 0.2}] [expr {$top + 0.2}]
        lappend row_pins [list $net $x [expr {$top + 0.2}] 0.4]
    }
    set ring_bottom [list $net $left $bottom $right]
}

# Tie positions along a side from left to right, at most tie_pitch apart and clear of every drop.
# Drops of the ring's own net that cross the side count as ties.
proc tie_positions {net left right drops own} {
    global tie_pitch
    set blocked {}
    foreach drop $drops {
        lassign $drop other x top width
        set reach [expr {max($width, 0.28) / 2.0 + 0.14 + 0.14}]
        lappend blocked [list [expr {$x - $reach}] [expr {$x + $reach}]]
    }
    set fixed [lsort -real [concat $left $right $own]]
    set ties {}
    foreach start [lrange $fixed 0 end-1] end [lrange $fixed 1 end] {
        if {$end - $start <= $tie_pitch} continue
        set count [expr {int(ceil(($end - $start) / $tie_pitch)) - 1}]
        for {set k 1} {$k <= $count} {incr k} {
            set target [expr {$start + $k * ($end - $start) / ($count + 1.0)}]
            set best ""
            for {set step 0} {$step < 800} {incr step} {
                foreach candidate [list [expr {$target + $step * 0.005}] [expr {$target - $step * 0.005}]] {
                    if {$candidate <= $start + 1.0 || $candidate >= $end - 1.0} continue
                    set free 1
                    foreach interval $blocked {
                        if {$candidate > [lindex $interval 0] && $candidate < [lindex $interval 1]} {set free 0; break}
                    }
                    if {$free} {set best $candidate; break}
                }
                if {$best ne ""} break
            }
            if {$best eq ""} {error "no room for a $net tie near $target"}
            lappend ties $best
        }
    }
    return $ties
}

# ROWS AND CHANNELS
# Rows are stacked from the bottom, each above its own channel of metal3 tracks. A track runs from
# its leftmost pin to its rightmost, or on to the net's metal4 trunk right of the rows or its spine
# over them. In every channel a supply track lies between the swinging nets and the bias nets. nbf
# lies between two supplies and nbr is the top track above one, because a few fF from out onto nbf
# stretch the settling tail at ff_hot by tens of ns. A supply track with no pin in its row is a
# shield and runs the whole channel. A track is given as net or net:width.

set widths {vdd 3.0 vss 3.0 a1 4.0 a2 4.0 tail 1.5 ar 1.0 b1 2.0 b2 2.0}
set segments {}
set channels {}
set row_right 0
set row_ends {}
set previous_ring ""

proc track_width {net} {
    global widths
    return [expr {[dict exists $widths $net] ? [dict get $widths $net] : 0.3}]
}

# A doubled drop runs in metal1 as well and joins its metal2 through a via array above the track.
proc drop_to {net px top width ty track {double 0}} {
    set left [expr {$px - $width / 2.0}]
    set right [expr {$px + $width / 2.0}]
    rect m2 $left $ty $right $top
    if {$width > 0.3 && $track >= 0.6} {
        set half [expr {($track - 0.1) / 2.0}]
        contact via2 $left [expr {$ty - $half}] $right [expr {$ty + $half}] y
    } else {
        set half 0.14
        via2 $px $ty
    }
    if {$double} {
        set joint [expr {$ty + $half + 0.3}]
        contact via1 $left $joint $right [expr {$joint + 1.0}] y
        rect m1 $left $joint $right $top
    }
}

proc row {tracks ring_kind ring_net transistors others {gap 1.4}} {
    global y row_pins segments row_right row_ends stripe_gap previous_ring channels ring_bottom

    # channel
    set row_pins {}
    set track_y [dict create]
    set track_w [dict create]
    set level [expr {$y + 0.3}]
    foreach entry $tracks {
        lassign [split $entry :] net width
        if {$width eq ""} {set width [track_width $net]}
        dict set track_y $net [expr {$level + $width / 2.0}]
        dict set track_w $net $width
        set level [expr {$level + $width + 0.6}]
    }
    lappend channels $track_y
    set base [expr {$level + 1.2}]

    # transistors inside the ring
    set stripe_gap $gap
    set x 1.2
    set top $base
    foreach unit $transistors {
        lassign [mos_unit $unit $x $base] x height
        set top [expr {max($top, $height)}]
    }
    set ring_bottom ""
    set ring_top ""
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
    lappend row_ends $x

    # ties of this ring's bottom side down to its supply track
    set ties {}
    if {$ring_bottom ne ""} {
        lassign $ring_bottom net left side_y right
        set own {}
        foreach drop $row_pins {
            lassign $drop other px
            if {$other eq $net && $px > $left + 0.5 && $px < $right - 0.5} {
                via1 $px $side_y
                lappend own $px
            }
        }
        foreach tie [tie_positions $net $left $right $row_pins $own] {
            via1 $tie $side_y
            lappend ties [list $net $tie [expr {$side_y + 0.13}] 0.26]
        }
    }

    # ties of the ring below up into this channel
    if {$previous_ring ne ""} {
        lassign $previous_ring net left side_y right
        foreach tie [tie_positions $net $left $right [concat $row_pins $ties] {}] {
            via1 $tie $side_y
            set ty [dict get $track_y $net]
            rect m2 [expr {$tie - 0.13}] [expr {$side_y - 0.13}] [expr {$tie + 0.13}] $ty
            via2 $tie $ty
            lappend ties [list $net $tie "" 0.26]
        }
    }
    set previous_ring [expr {$ring_top eq "" ? "" : [list $ring_net 0 $ring_top [lindex $ring_bottom 3]]}]

    # drops to the tracks
    set spans [dict create]
    foreach entry [concat $row_pins $ties] {
        lassign $entry net px py width double
        if {![dict exists $track_y $net]} {error "no track for $net in row at $y"}
        if {$py ne ""} {
            drop_to $net $px $py $width [dict get $track_y $net] [dict get $track_w $net] [expr {$double eq "double"}]
        }
        dict lappend spans $net $px
    }
    set channel_left [tcl::mathfunc::min {*}[concat {*}[dict values $spans]]]
    foreach net [dict keys $track_y] {
        set xs [expr {[dict exists $spans $net] ? [dict get $spans $net] : $channel_left}]
        lappend segments [list $net [dict get $track_y $net] [dict get $track_w $net] \
            [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set y [expr {$top + 1.0}]
}

# PREAMP

cellname create preamp
load preamp
set y 0

# mirror M14/M15 interdigitated, with the tail, the second-stage sink and the bias legs, on one
# local ground with their bias reference
set units {{M19 nfet_01v8 80 1 8 out nbf vss} {M3 nfet_01v8 76 1 6 tail nbf vss}}
for {set k 0} {$k < 6} {incr k} {
    lappend units [list M14_$k nfet_01v8 30 1 2 s1 d2 b1] [list M15_$k nfet_01v8 30 1 2 s2 d2 b2]
}
lappend units {M7 nfet_01v8 5.05 1 1 pfold nbr vss} {M11 nfet_01v8 2 1 1 pcas nbr vss} \
    {M16 nfet_01v8 1 3.2 1 ncas ncas vss} {M24 nfet_01v8 8.6 1 4 nbl nbl vss} \
    {M25 nfet_01v8 0.5 0.15 1 nbl pd vss} {M21 nfet_01v8 0.5 0.15 1 pdb pd vss}
row {out s1 s2 d2 b1 b2 tail pfold pcas ncas nbl pd pdb vss nbf vdd:0.8 nbr} p vss $units {
    {resistor R4 sky130_fd_pr__res_high_po_1p41 2 2.5 vss b1 1}
    {resistor R5 sky130_fd_pr__res_high_po_1p41 2 2.5 vss b2 1}
}

# NMOS cascodes M12/M13 interdigitated, nulling resistor, both bias filters and fold filter
set units {}
for {set k 0} {$k < 4} {incr k} {
    lappend units [list M12_$k nfet_01v8 15 0.5 2 o1 ncas s1] [list M13_$k nfet_01v8 15 0.5 2 d2 ncas s2]
}
row {z o1 d2 s1 s2 ncas pfold nbias nbl vss:0.8 nbf vdd:0.8 nbr} p vss $units {
    {resistor R6 sky130_fd_pr__res_high_po_0p69 1 1.3 o1 z 1}
    {resistor R7 sky130_fd_pr__res_high_po_0p35 0.35 3 nbl nbf 0}
    {resistor R8 sky130_fd_pr__res_high_po_0p35 0.35 3 nbias nbr 0}
    {capacitor C3 28 28 nbf vss}
    {capacitor C5 20 20 nbr vss}
    {capacitor C4 20 20 pfold vdd}
} 2.0

# native input pair, common centroid with end dummies and its gates contacted at both ends, in its
# own ring, and beside it the feedback pair interleaved from one unit with end dummies, the Miller
# capacitors and the output capacitor
row {out z rf_mid fb rg_mid vref vss:0.8 inn inp tail f1 f2} mvp vss {
    {DL nfet_03v3_nvt 9.5 0.5 1 vss vss vss both}
    {M1_0 nfet_03v3_nvt 9.5 0.5 1 f1 inp tail both}
    {M2_0 nfet_03v3_nvt 9.5 0.5 1 f2 inn tail both}
    {M2_1 nfet_03v3_nvt 9.5 0.5 1 f2 inn tail both}
    {M1_1 nfet_03v3_nvt 9.5 0.5 1 f1 inp tail both}
    {DR nfet_03v3_nvt 9.5 0.5 1 vss vss vss both}
} {
    {resistor RDL sky130_fd_pr__res_high_po_1p41 1.41 4.2 vss vss 0}
    {resistor RF1 sky130_fd_pr__res_high_po_1p41 1.41 4.2 out rf_mid 0}
    {resistor RG1 sky130_fd_pr__res_high_po_1p41 1.41 4.2 fb rg_mid 0}
    {resistor RF2 sky130_fd_pr__res_high_po_1p41 1.41 4.2 fb rf_mid 0}
    {resistor RG2 sky130_fd_pr__res_high_po_1p41 1.41 4.2 vref rg_mid 0}
    {resistor RDR sky130_fd_pr__res_high_po_1p41 1.41 4.2 vss vss 0}
    {capacitor C1 30 30 z out}
    {capacitor C2 30 30 z out}
    {capacitor C6 24.5 24.5 out vss}
} 2.0

# PMOS cascodes M8/M9 interdigitated, second stage, bias diodes and power-down
set units {}
for {set k 0} {$k < 6} {incr k} {
    lappend units [list M8_$k pfet_01v8_lvt 20 1 2 o1 pcas f1] [list M9_$k pfet_01v8_lvt 20 1 2 d2 pcas f2]
}
lappend units {M18 pfet_01v8 200 0.35 20 out o1 vdd} {M10 pfet_01v8 40 1 4 pcas pcas vdd} \
    {M17 pfet_01v8 5 1 1 ncas pbias vdd} {M23 pfet_01v8 20 1 4 nbl pbias vdd} {M20 pfet_01v8 1 0.15 1 pdb pd vdd} \
    {M22 pfet_01v8 1 0.15 1 o1 pdb vdd}
row {vss:0.8 out o1 d2 f1 f2 vdd:1.5 pcas ncas pbias nbl pd pdb} n vdd $units {}

# fold sources M4/M5 interdigitated ABBA with the fold reference, and beside them their
# degeneration on the row's vdd track. f1 and f2 are the tracks nearest the row, so the drains'
# drops cross none of the wide tracks, whose capacitance on the fold nodes raises f0.
set units {}
for {set k 0} {$k < 14} {incr k 2} {
    set next [expr {$k + 1}]
    lappend units [list M4_$k pfet_01v8 50 1 2 f1 pfold a1] [list M5_$k pfet_01v8 50 1 2 f2 pfold a2] \
        [list M5_$next pfet_01v8 50 1 2 f2 pfold a2] [list M4_$next pfet_01v8 50 1 2 f1 pfold a1]
}
lappend units {M6 pfet_01v8 43 1 2 pfold pfold ar}
row {pfold ar vdd:4 a1 a2 f1 f2} n vdd $units {
    {resistor R1 sky130_fd_pr__res_high_po_1p41 12 1.0 vdd a1 1}
    {resistor R3 sky130_fd_pr__res_high_po_0p69 1 1.85 vdd ar 1}
    {resistor R2 sky130_fd_pr__res_high_po_1p41 12 1.0 vdd a2 1}
}

# vdd strap over the top row, which ties its ring's top side
row {vdd} "" "" {} {}

# SPINES, TRUNKS AND PORTS
# Metal4 trunks right of the rows join the tracks of one net. Two metal4 spines run over the rows
# instead: tail, from the tail M3 straight up to the pair, and vss, between the tail and the
# mirror, which joins every vss track and is where row 1's current enters the cell. The ports are
# labelled on their trunk or spine, but vdd on the top row's vdd track just right of R1 to R3,
# where the fold sources' current enters. Trunk order keeps the signal and bias groups apart, with
# nbf between vss and vdd and nbr beside vdd.

lassign [dict get $placed M19] m19_first m19_last
lassign [dict get $placed M3] m3_first m3_last
lassign [dict get $placed M14_0] m14_first m14_last
set spines [dict create \
    tail [list [expr {($m19_last + $m3_first) / 2.0}] 1.6] \
    vss [list [expr {($m3_last + $m14_first) / 2.0}] 3.0]]

set ports {vdd vss inp inn fb vref out pd nbias pbias}
set trunk_order {out z o1 d2 s1 s2 f1 f2 fb vref inp inn vss nbf vdd nbr nbl nbias pbias ncas pcas pfold pd pdb}
set trunk_x [expr {$row_right + 1.5}]
set trunks [dict create]
set rows_of [dict create]
foreach segment $segments {
    dict lappend rows_of [lindex $segment 0] [lindex $segment 1]
}
foreach net [dict keys $rows_of] {
    if {([llength [dict get $rows_of $net]] > 1 || $net in $ports) && $net ni $trunk_order \
        && ![dict exists $spines $net]} {
        error "$net needs a place in the trunk order"
    }
}
foreach net $trunk_order {
    set half [expr {[track_width $net] / 2.0}]
    dict set trunks $net [expr {$trunk_x + $half}]
    set trunk_x [expr {$trunk_x + 2 * $half + 0.6}]
}

# Every joint of a wide track with its trunk or spine gets a via3 array across the full overlap.
# Inner nets are labelled on their tracks, so a resistance extraction names them. The supply
# straps are logged for the same report, as are the rings.
proc joint {x ty trunk track} {
    if {$track > 0.3 && $trunk > 0.3} {
        set half_x [expr {($trunk - 0.1) / 2.0}]
        set half_y [expr {($track - 0.1) / 2.0}]
        contact via3 [expr {$x - $half_x}] [expr {$ty - $half_y}] [expr {$x + $half_x}] [expr {$ty + $half_y}]
    } else {
        via3 $x $ty
    }
}

foreach segment $segments {
    lassign $segment net ty width left right
    set half [expr {$width / 2.0}]
    if {[dict exists $trunks $net]} {
        set right [dict get $trunks $net]
        joint $right $ty [track_width $net] $width
    }
    if {[dict exists $spines $net]} {
        lassign [dict get $spines $net] spine_x spine_width
        set left [expr {min($left, $spine_x)}]
        set right [expr {max($right, $spine_x)}]
        joint $spine_x $ty $spine_width $width
    }
    rect m3 [expr {$left - 0.2}] [expr {$ty - $half}] [expr {$right + 0.2}] [expr {$ty + $half}]
    if {$net ni $ports} {
        box values [um [expr {$left - 0.2}]] [um [expr {$ty - $half}]] [um [expr {$left + 0.3}]] [um [expr {$ty + $half}]]
        label $net c m3
    }
    if {$net in {vdd vss}} {
        puts "strap $net m3 [expr {$left - 0.2}] [expr {$ty - $half}] [expr {$right + 0.2}] [expr {$ty + $half}]"
    }
}

proc port_label {net x1 y1 x2 y2 {layer m4}} {
    global ports
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $net c $layer
    port make [expr {[lsearch $ports $net] + 1}]
}

set port_at [dict create vss [dict get [lindex $channels 0] vss]]
set fold_vdd [dict get [lindex $channels 4] vdd]
set fold_end [lindex $row_ends 4]
port_label vdd $fold_end [expr {$fold_vdd - 1.5}] [expr {$fold_end + 1.0}] [expr {$fold_vdd + 1.5}] m3

foreach net [dict keys $trunks] {
    set x [dict get $trunks $net]
    set half [expr {[track_width $net] / 2.0}]
    set ys [dict get $rows_of $net]
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.3 - $half}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.3 + $half}]
    if {$net in $ports && $net ne "vdd" && ![dict exists $port_at $net]} {
        set high [expr {max($high, $low + 2.0)}]
    }
    rect m4 [expr {$x - $half}] $low [expr {$x + $half}] $high
    if {$net in {vdd vss}} {
        puts "strap $net m4 [expr {$x - $half}] $low [expr {$x + $half}] $high"
    }
    if {$net in $ports && $net ne "vdd" && ![dict exists $spines $net]} {
        if {[dict exists $port_at $net]} {
            set ty [dict get $port_at $net]
            port_label $net [expr {$x - $half}] [expr {$ty - $half}] [expr {$x + $half}] [expr {$ty + $half}]
        } else {
            port_label $net [expr {$x - $half}] [expr {$high - 1.0}] [expr {$x + $half}] $high
        }
    }
}

# The vss spine reaches down to the cell's lower edge, so the level above can join it there.
foreach net [dict keys $spines] {
    lassign [dict get $spines $net] x width
    set half [expr {$width / 2.0}]
    set ys [dict get $rows_of $net]
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.3 - [track_width $net] / 2.0}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.3 + [track_width $net] / 2.0}]
    if {$net eq "vss"} {set low 0}
    rect m4 [expr {$x - $half}] $low [expr {$x + $half}] $high
    if {$net in {vdd vss}} {
        puts "strap $net m4 [expr {$x - $half}] $low [expr {$x + $half}] $high"
    }
    if {$net in $ports} {
        set ty [dict get $port_at $net]
        set track [track_width $net]
        port_label $net [expr {$x - $half}] [expr {$ty - $track / 2.0}] [expr {$x + $half}] [expr {$ty + $track / 2.0}]
    }
}

# OUTPUT
select top cell
file mkdir build/layout
gds write build/layout/preamp.gds
quit -noprompt
