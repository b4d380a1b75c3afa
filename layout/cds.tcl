set um_per_unit 0.005  ;# internal grid of the sky130A rc file

# DRAWING PRIMITIVES

proc um {value} {
    global um_per_unit
    return [format %.3fum [expr {round($value / $um_per_unit) * $um_per_unit}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc via1 {x y} {
    centred m1 $x $y 0.26 0.36
    centred m2 $x $y 0.26 0.36
    centred via1 $x $y 0.26 0.26
}

proc via2 {x y} {
    centred m2 $x $y 0.28 0.38
    centred m3 $x $y 0.38 0.33
    centred via2 $x $y 0.28 0.28
}

proc via3 {x y} {
    centred m3 $x $y 0.42 0.32
    centred m4 $x $y 0.34 0.34
    centred via3 $x $y 0.32 0.32
}

proc via4 {x y} {
    centred m4 $x $y 1.3 1.3
    centred m5 $x $y 1.6 1.6
    centred via4 $x $y 1.18 1.18
}

proc port_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# MOS DEVICES
# Devices come from the kit's generator with their own guard ring. The pin positions below follow
# the generator's drawing rules, with the gate contacts on one side only (pad top or bottom).

proc mos {name model width length fingers x y pad} {
    global um_per_unit
    set finger [expr {$width / $fingers}]
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__$model $name w $finger l $length nf $fingers m 1 \
        topc [expr {$pad eq "top"}] botc [expr {$pad eq "bottom"}] guard 1 full_metal 1
    lassign [cellname list property [instance list celldef $name] FIXED_BBOX] left bottom right top
    set span [expr {($right - $left) * $um_per_unit}]
    set height [expr {($top - $bottom) * $um_per_unit}]
    set cx [expr {$x + $span / 2.0}]
    set cy [expr {$y + $height / 2.0}]

    set contact [expr {[string match p* $model] ? 0.32 : 0.275}]
    set shift [expr {ceil(($contact + 0.165 - 0.13) / 2.0 / $um_per_unit - 1e-6) * $um_per_unit}]
    set pitch [expr {$length + 0.29}]
    if {$pad eq "top"} {
        set diff [expr {$cy - $shift}]
        set pady [expr {$diff + $finger / 2.0 + $contact}]
    } else {
        set diff [expr {$cy + $shift}]
        set pady [expr {$diff - $finger / 2.0 - $contact}]
    }
    set strips {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend strips [expr {$cx + ($k - $fingers / 2.0) * $pitch}]
    }
    set gates {}
    for {set k 0} {$k < $fingers} {incr k} {
        lappend gates [expr {$cx + ($k + 0.5 - $fingers / 2.0) * $pitch}]
    }

    # gate contacts joined and brought out to the left ring line
    rect m1 [expr {$x - 0.13}] [expr {$pady - 0.115}] [lindex $gates end] [expr {$pady + 0.115}]

    return [dict create left $x right [expr {$x + $span}] bottom $y top [expr {$y + $height}] \
        diff $diff pady $pady strips $strips]
}

# ROWS
# A row cell holds PMOS over NMOS. Every pin runs straight to a horizontal metal3 track of its net:
# drains and sources on metal2 from the middle of their contact strip, gates on metal1 from the
# left ring line of their device. vdd and vss sources also go to metal1 rails at the top and bottom.

set track_pitch 0.9
set ring_space 0.5  ;# between guard rings, so their taps and contacts keep their spacing
set track_width 0.4

proc stub {net layer x y1 y2 width} {
    global stubs
    lappend stubs [list $net $layer $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}] $width]
}

proc check_stubs {cell} {
    global stubs
    set count [llength $stubs]
    set clashes 0
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $stubs $i] net layer x low high width
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $stubs $j] other layer2 x2 low2 high2 width2
            if {$net eq $other || $layer ne $layer2} continue
            if {abs($x - $x2) < ($width + $width2) / 2.0 + 0.14 && $low < $high2 + 0.3 && $low2 < $high + 0.3} {
                puts stderr "$cell: $net and $other collide on $layer at x [format %.2f $x] and [format %.2f $x2]"
                incr clashes
            }
        }
    }
    if {$clashes} {exit 1}
}

# one side of a row: pin each device's drain, gate and source to its track or rail
proc wire_device {geometry drain gate source rail_net rail_y tracks} {
    set strips [dict get $geometry strips]
    set diff [dict get $geometry diff]
    for {set k 0} {$k < [llength $strips]} {incr k} {
        set net [expr {$k % 2 ? $source : $drain}]
        set x [lindex $strips $k]
        via1 $x $diff
        if {$net eq $rail_net} {
            rect m2 [expr {$x - 0.13}] $diff [expr {$x + 0.13}] $rail_y
            via1 $x $rail_y
            stub $net m2 $x $diff $rail_y 0.28
        }
        if {[dict exists $tracks $net]} {
            set y [dict get $tracks $net]
            rect m2 [expr {$x - 0.13}] $diff [expr {$x + 0.13}] $y
            via2 $x $y
            stub $net m2 $x $diff $y 0.28
        }
    }
    if {![dict exists $tracks $gate]} {
        error "no track for gate net $gate"
    }
    set x [dict get $geometry left]
    set pady [dict get $geometry pady]
    set y [dict get $tracks $gate]
    rect m1 [expr {$x - 0.13}] [expr {min($pady - 0.115, $y)}] [expr {$x + 0.13}] [expr {max($pady + 0.115, $y)}]
    via1 $x $y
    via2 $x $y
    stub $gate m1 $x $pady $y 0.26
    stub $gate m2 $x [expr {$y - 0.1}] [expr {$y + 0.1}] 0.36
}

# track list from the bottom up; returns net -> y
proc track_set {nets base} {
    global track_pitch
    set tracks [dict create]
    set y $base
    foreach net $nets {
        dict set tracks $net $y
        set y [expr {$y + $track_pitch}]
    }
    return $tracks
}

proc pin_nets {devices} {
    set nets {}
    foreach device $devices {
        lappend nets {*}[lrange $device 5 7]
    }
    return $nets
}

# devices side by side from x = 0, bottom aligned at y; returns their geometry and right and top edges
proc place_devices {devices y pad} {
    global ring_space
    set x [expr {-$ring_space}]
    set top $y
    set geometry {}
    foreach device $devices {
        lassign $device name model width length fingers
        set shape [mos $name $model $width $length $fingers [expr {$x + $ring_space}] $y $pad]
        lappend geometry $shape
        set x [dict get $shape right]
        set top [expr {max($top, [dict get $shape top])}]
    }
    return [list $geometry $x $top]
}

# A device is {name model width length fingers drain gate source}. With gates "inner" the gate
# contacts face the channel between the rows, with "outer" they face the rails and their own tracks.
proc row {cell pfets nfets inner nouter pouter gates {reach_left {}}} {
    global stubs track_pitch track_width
    set stubs {}
    cellname create $cell
    load $cell

    set npad [expr {$gates eq "inner" ? "top" : "bottom"}]
    set ppad [expr {$gates eq "inner" ? "bottom" : "top"}]

    # The NMOS pins use the lower half of the channel and the PMOS pins the upper half, so no
    # stub of one row crosses a stub of the other. Nets in both halves are joined at the right end.
    # The upper half runs in the reverse order, so the track order given keeps its neighbours.
    set lower {}
    set upper {}
    foreach net $inner {
        if {$net in [pin_nets $nfets]} {lappend lower $net}
        if {$net in [pin_nets $pfets]} {set upper [linsert $upper 0 $net]}
    }

    lassign [place_devices $nfets 0 $npad] ngeometry nright ntop
    set channel [expr {$ntop + 0.9}]
    set middle [expr {$channel + [llength $lower] * $track_pitch + 0.4}]
    set pbase [expr {$middle + [llength $upper] * $track_pitch + 0.5}]
    lassign [place_devices $pfets $pbase $ppad] pgeometry pright ptop
    set devices_right [expr {max($pright, $nright)}]
    rect nwell -0.3 [expr {$pbase - 0.3}] [expr {$pright + 0.3}] [expr {$ptop + 0.3}]

    # tracks and rails
    set nouter_base [expr {-0.8 - ([llength $nouter] - 1) * $track_pitch}]
    set tracks_n [dict merge [track_set $lower $channel] [track_set [lreverse $nouter] $nouter_base]]
    set tracks_p [dict merge [track_set $upper $middle] [track_set $pouter [expr {$ptop + 0.8}]]]
    set vss_y [expr {$nouter_base - 1.0 + ([llength $nouter] == 0 ? 0.2 : 0)}]
    set vdd_y [expr {$ptop + 0.8 + [llength $pouter] * $track_pitch + 0.2}]

    foreach device $nfets geometry $ngeometry {
        lassign $device name model w l f drain gate source
        wire_device $geometry $drain $gate $source vss $vss_y $tracks_n
        rect li [dict get $geometry left] $vss_y [dict get $geometry right] [dict get $geometry bottom]
    }
    foreach device $pfets geometry $pgeometry {
        lassign $device name model w l f drain gate source
        wire_device $geometry $drain $gate $source vdd $vdd_y $tracks_p
        rect li [dict get $geometry left] [dict get $geometry top] [dict get $geometry right] $vdd_y
    }
    check_stubs $cell

    # halves joined on metal4 beyond the devices
    set x [expr {$devices_right + 0.8}]
    foreach net $lower {
        if {$net ni $upper} continue
        set low [dict get $tracks_n $net]
        set high [dict get $tracks_p $net]
        via3 $x $low
        via3 $x $high
        rect m4 [expr {$x - 0.17}] $low [expr {$x + 0.17}] $high
        set x [expr {$x + 0.8}]
    }
    set width [expr {$x + 0.2}]

    foreach rail [list $vss_y $vdd_y] {
        rect li 0 [expr {$rail - 0.3}] $devices_right [expr {$rail + 0.3}]
        rect mcon 0.2 [expr {$rail - 0.085}] [expr {$devices_right - 0.2}] [expr {$rail + 0.085}]
        rect m1 0 [expr {$rail - 0.3}] $width [expr {$rail + 0.3}]
    }

    # Tracks run from their first pin to the right end, where the level above and the joins reach
    # them. Those in reach_left also run to the left end.
    set first [dict create]
    foreach entry $stubs {
        lassign $entry net layer x
        if {![dict exists $first $net] || $x < [dict get $first $net]} {dict set first $net $x}
    }
    set all {}
    foreach {net y} [concat $tracks_n [track_set $pouter [expr {$ptop + 0.8}]] [track_set $upper $middle]] {
        lappend all $net $y
        set start [expr {$net in $reach_left ? 0 : [dict get $first $net] - 0.3}]
        rect m3 $start [expr {$y - $track_width / 2.0}] $width [expr {$y + $track_width / 2.0}]
    }
    return [dict create width $width bottom [expr {$vss_y - 0.3}] top [expr {$vdd_y + 0.3}] \
        vss $vss_y vdd $vdd_y tracks $all]
}

# PHASE DRIVER
set driver [row cds_driver {
    {M1 pfet_01v8 0.42 0.5 1 pdb pd vdd}
    {M3 pfet_01v8 0.84 0.15 1 a ph vdd}
    {M4 pfet_01v8 0.84 0.15 1 a pdb vdd}
    {M7 pfet_01v8 0.84 0.5 1 b a vdd}
    {M19 pfet_01v8 0.42 0.15 1 pb pdb vdd}
    {M18 pfet_01v8 4 2 1 pb pb vdd}
    {M15 pfet_01v8 19.0 2 5 sp pb vdd}
    {M14 pfet_01v8 6 0.15 1 gp b sp}
    {M16 pfet_01v8 0.42 0.15 1 gp pdb vdd}
    {M9 pfet_01v8 1 0.5 1 gn a vdd}
} {
    {M2 nfet_01v8 0.42 0.15 1 pdb pd vss}
    {M6 nfet_01v8 0.84 0.15 1 n1 ph vss}
    {M5 nfet_01v8 0.84 0.15 1 a pdb n1}
    {M8 nfet_01v8 0.42 0.15 1 b a vss}
    {M17 nfet_01v8 2 1 1 pb nbias vss}
    {M11 nfet_01v8 11.6 2 4 vss nbias sn}
    {M10 nfet_01v8 2 0.15 1 gn a sn}
    {M12 nfet_01v8 0.42 0.15 1 gn pd vss}
    {M13 nfet_01v8 1 0.15 1 gp b vss}
} {n1 sn nbias ph a b gn pd pdb gp pb sp} {} {} inner]

# CLAMP REQUEST AND OPEN DETECTOR
set logic [row cds_logic {
    {M3c pfet_01v8 0.84 0.15 1 mid phc vdd}
    {M4c pfet_01v8 0.84 0.5 1 request sample_open mid}
    {M7c pfet_01v8 0.84 0.15 1 phase request vdd}
    {M6s pfet_01v8 0.42 0.5 1 trip gp_s vdd}
    {M13s pfet_01v8 0.84 0.15 1 sample_open trip vdd}
} {
    {M5c nfet_01v8 0.42 0.15 1 request phc vss}
    {M6c nfet_01v8 0.42 0.15 1 request sample_open vss}
    {M8c nfet_01v8 0.84 0.15 1 phase request vss}
    {M7s nfet_01v8 0.42 0.15 1 trip gp_s foot}
    {M8s nfet_01v8 0.42 3 1 foot vdd vss}
    {M14s nfet_01v8 0.42 0.5 1 sample_open trip vss}
} {foot phc request sample_open phase gp_s trip mid vdd} {} {} inner]

# TRANSMISSION GATES
# Gates are contacted on the rail side, so the channel between the rows carries only x, hold and
# vclamp, and no phase line crosses them.
set switch [row cds_switch {
    {M2c pfet_01v8_lvt 30 0.35 6 vclamp gp_c x}
    {M2s pfet_01v8_lvt 3.5 0.35 1 hold gp_s x}
    {M3s pfet_01v8_lvt 1.6 0.35 1 hold gn_s hold}
} {
    {M1c nfet_01v8_lvt 6 0.15 1 x gn_c vclamp}
    {M1s nfet_01v8_lvt 2 0.15 1 x gn_s hold}
    {M4s nfet_01v8_lvt 1.0 0.15 1 hold gp_s hold}
    {M9c nfet_01v8 4 0.75 1 vss gn_c vss}
} {hold vclamp x} {gn_c gn_s gp_s} {gp_c gp_s gn_s} outer {hold vclamp x}]

cellname create cds
load cds

# CAPACITOR ARRAY
# Cc (eight units, top plate x) and Ch (two units, top plate hold) share one common-centroid core of
# five rows by two columns, Ch in the middle row, with a ring of dummy units tied to vss.
set unit_x 18.72
set unit_y 17.26
set plate 8.76  ;# half the metal3 plate, with the bottom-plate contact
set plate_y 8.03
set pre_gap 1.6  ;# extra room between columns 1 and 2 for the pre line, clear of the Ch plates

# core rows from the bottom, columns 1 and 2; the ring around them is dummies
set top_plates {
    {x x}
    {x x}
    {hold hold}
    {x x}
    {x x}
}
set bottom_plates {
    {pre pre}
    {pre pre}
    {vss vss}
    {pre pre}
    {pre pre}
}

proc core {map column row} {
    if {$column < 1 || $column > 2 || $row < 1 || $row > 5} {return dummy}
    return [lindex $map [expr {$row - 1}] [expr {$column - 1}]]
}

proc bottom_net {column row} {
    global bottom_plates
    set net [core $bottom_plates $column $row]
    return [expr {$net eq "dummy" ? "vss" : $net}]
}

proc centre {column row} {
    global unit_x unit_y plate plate_y pre_gap
    set x [expr {$column * $unit_x + $plate + ($column > 1 ? $pre_gap : 0)}]
    return [list $x [expr {$row * $unit_y + $plate_y}]]
}

for {set column 0} {$column < 4} {incr column} {
    for {set row 0} {$row < 7} {incr row} {
        set left [expr {[lindex [centre $column $row] 0] - $plate}]
        box values [um $left] [um [expr {$row * $unit_y}]] [um $left] [um [expr {$row * $unit_y}]]
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C${column}_$row w 15.66 l 15.66 nx 1 ny 1
    }
}

# bottom plates: bridges between neighbours of one net
for {set column 0} {$column < 4} {incr column} {
    for {set row 0} {$row < 7} {incr row} {
        lassign [centre $column $row] cx cy
        set net [bottom_net $column $row]
        if {$row < 6 && [bottom_net $column [expr {$row + 1}]] eq $net} {
            rect m3 [expr {$cx - $plate}] [expr {$cy + $plate_y}] [expr {$cx + $plate}] [expr {$cy + $unit_y - $plate_y}]
        }
        # the pre line passes between columns 1 and 2, so no vss bridge crosses it
        set crossing [expr {$column == 1 && $net eq "vss" && $row < 6}]
        if {$column < 3 && [bottom_net [expr {$column + 1}] $row] eq $net && !$crossing} {
            set next [lindex [centre [expr {$column + 1}] $row] 0]
            rect m3 [expr {$cx + $plate}] [expr {$cy - $plate_y}] [expr {$next - $plate}] [expr {$cy + $plate_y}]
        }
    }
}
set pre_x [expr {$unit_x + 2 * $plate + 0.6}]
rect m3 [expr {$pre_x - 0.2}] -4 [expr {$pre_x + 0.2}] [lindex [centre 1 5] 1]
port_label pre m3 [expr {$pre_x - 0.2}] -4 [expr {$pre_x + 0.2}] -3

# top plates: dummies to their own bottom plate, Cc and Ch to one metal5 stripe per net and core row
set array_right [expr {[lindex [centre 3 0] 0] + $plate}]
set x_bar [expr {$array_right + 1.6}]
set hold_drop [expr {$array_right + 5.3}]
for {set column 0} {$column < 4} {incr column} {
    for {set row 0} {$row < 7} {incr row} {
        lassign [centre $column $row] cx cy
        if {[core $top_plates $column $row] eq "dummy"} {
            rect m4 [expr {$cx + 6.8}] [expr {$cy - 2}] [expr {$cx + 8.4}] [expr {$cy + 2}]
        }
    }
}
set stripes {x {} hold {}}
for {set row 1} {$row <= 5} {incr row} {
    lassign [centre 1 $row] left cy
    set nets [lsort -unique [lindex $top_plates [expr {$row - 1}]]]
    foreach net $nets {
        set y [expr {[llength $nets] == 1 ? $cy : ($net eq "x" ? $cy + 2.5 : $cy - 2.5)}]
        dict lappend stripes $net $y
        set end [expr {$net eq "x" ? $x_bar : $hold_drop}]
        rect m5 [expr {$left - 6}] [expr {$y - 1}] [expr {$end + 0.8}] [expr {$y + 1}]
        via4 $end $y
        foreach column {1 2} {
            if {[core $top_plates $column $row] ne $net} continue
            set cx [lindex [centre $column $row] 0]
            via4 [expr {$cx - 4.5}] $y
            via4 [expr {$cx + 3.0}] $y
        }
    }
}
set x_stripes [dict get $stripes x]
set hold_stripes [dict get $stripes hold]
set hold_y [lindex $hold_stripes 0]
rect m4 [expr {$x_bar - 0.8}] [expr {[tcl::mathfunc::min {*}$x_stripes] - 0.8}] \
    [expr {$x_bar + 0.8}] [expr {[tcl::mathfunc::max {*}$x_stripes] + 0.8}]
rect m5 [expr {$hold_drop - 0.8}] [expr {[tcl::mathfunc::min {*}$hold_stripes] - 0.8}] \
    [expr {$hold_drop + 0.8}] [expr {[tcl::mathfunc::max {*}$hold_stripes] + 0.8}]

# ROWS
# The switches sit beside the middle of the array, with the clamp driver above them and the sample
# driver below, to keep the starved gate lines short. The logic follows below the sample driver.
set row_left [expr {$array_right + 10.3}]
set row_gap 3.0  ;# room for a driver's substrate ring
set placed {}
proc place_row {cell frame name x y} {
    global placed
    getcell $cell child 0um 0um parent [um $x] [um $y]
    identify $name
    lappend placed [list $frame $x $y]
}

proc track_y {frame y net} {
    foreach {name offset} [dict get $frame tracks] {
        if {$name eq $net} {return [expr {$y + $offset}]}
    }
    error "no track $net"
}

set switch_y [expr {$hold_y - 1.5 - [track_y $switch 0 hold]}]
set clamp_driver_y [expr {$switch_y + [dict get $switch top] + $row_gap - [dict get $driver bottom]}]
set sample_driver_y [expr {$switch_y + [dict get $switch bottom] - $row_gap - [dict get $driver top]}]
set logic_y [expr {$sample_driver_y + [dict get $driver bottom] - $row_gap - [dict get $logic top]}]
place_row cds_switch $switch switch $row_left $switch_y
place_row cds_logic $logic logic $row_left $logic_y
place_row cds_driver $driver sample_driver $row_left $sample_driver_y
place_row cds_driver $driver clamp_driver $row_left $clamp_driver_y

# substrate ring around each phase driver, tied to the vss strap along its bottom side
set rings {}
foreach y [list $sample_driver_y $clamp_driver_y] {
    set bottom [expr {$y + [dict get $driver bottom] - 1.5}]
    set right [expr {$row_left + [dict get $driver width] + 1.5}]
    box values [um [expr {$row_left - 1.5}]] [um $bottom] [um $right] [um [expr {$y + [dict get $driver top] + 1.5}]]
    sky130::subconn_guard_draw
    rect mcon [expr {$row_left - 1.0}] [expr {$bottom - 0.085}] [expr {$right - 0.5}] [expr {$bottom + 0.085}]
    rect m1 [expr {$row_left - 3.2}] [expr {$bottom - 0.2}] [expr {$right - 0.4}] [expr {$bottom + 0.2}]
    lappend rings $bottom
}

# SUPPLIES
# vss and vdd straps on metal2 left of the rows; every rail and the array's dummy plates join them.
set vss_x [expr {$row_left - 2.8}]
set vdd_x [expr {$row_left - 1.4}]
set strap_bottom [expr {$logic_y + [dict get $logic bottom]}]
set strap_top [expr {$clamp_driver_y + [dict get $driver top]}]
rect m2 [expr {$vss_x - 0.4}] $strap_bottom [expr {$vss_x + 0.4}] $strap_top
rect m2 [expr {$vdd_x - 0.4}] $strap_bottom [expr {$vdd_x + 0.4}] $strap_top
foreach ring $rings {
    via1 [expr {$vss_x - 0.2}] $ring
    via1 [expr {$vss_x + 0.2}] $ring
}
foreach entry $placed {
    lassign $entry frame x y
    set vss_rail [expr {$y + [dict get $frame vss]}]
    set vdd_rail [expr {$y + [dict get $frame vdd]}]
    rect m1 [expr {$vss_x - 0.4}] [expr {$vss_rail - 0.3}] [expr {$x + 0.5}] [expr {$vss_rail + 0.3}]
    rect m1 [expr {$vdd_x - 0.4}] [expr {$vdd_rail - 0.3}] [expr {$x + 0.5}] [expr {$vdd_rail + 0.3}]
    via1 [expr {$vss_x - 0.2}] $vss_rail
    via1 [expr {$vss_x + 0.2}] $vss_rail
    via1 [expr {$vdd_x - 0.2}] $vdd_rail
    via1 [expr {$vdd_x + 0.2}] $vdd_rail
}
lassign [centre 3 0] cx cy
rect m3 [expr {$cx + 7}] [expr {$cy - 1}] [expr {$vss_x + 0.3}] [expr {$cy + 1}]
rect m2 [expr {$vss_x - 0.4}] [expr {$cy - 1}] [expr {$vss_x + 0.4}] [expr {max($strap_bottom, $cy + 1)}]
via2 $vss_x [expr {$cy - 0.3}]
via2 $vss_x [expr {$cy + 0.3}]
port_label vss m2 [expr {$vss_x - 0.4}] [expr {$cy - 1}] [expr {$vss_x + 0.4}] [expr {$cy}]
port_label vdd m2 [expr {$vdd_x - 0.4}] [expr {$strap_top - 1}] [expr {$vdd_x + 0.4}] $strap_top

# X, HOLD AND VCLAMP
set x_track [track_y $switch $switch_y x]
set hold_track [track_y $switch $switch_y hold]
set vclamp_track [track_y $switch $switch_y vclamp]
via3 $x_bar $x_track
rect m3 $x_bar [expr {$x_track - 0.2}] $row_left [expr {$x_track + 0.2}]
rect m4 [expr {$hold_drop - 0.3}] $hold_track [expr {$hold_drop + 0.3}] $hold_y
via3 $hold_drop $hold_track
rect m3 $hold_drop [expr {$hold_track - 0.2}] $row_left [expr {$hold_track + 0.2}]
port_label x m4 [expr {$x_bar - 0.8}] [expr {$x_track + 1}] [expr {$x_bar + 0.8}] [expr {$x_track + 2}]
port_label hold m4 [expr {$hold_drop - 0.3}] [expr {$hold_track + 0.3}] [expr {$hold_drop + 0.3}] [expr {$hold_y - 1}]
# vclamp, a decoupled level, runs between the x and hold lines as their shield
rect m3 [expr {$x_bar + 1.5}] [expr {$vclamp_track - 0.2}] $row_left [expr {$vclamp_track + 0.2}]
port_label vclamp m3 [expr {$row_left - 1.0}] [expr {$vclamp_track - 0.2}] $row_left [expr {$vclamp_track + 0.2}]

# PHASE AND BIAS COLUMNS
# Metal4 columns right of the rows join the drivers to the switches and logic. Each driver output
# has a quiet line (pd, nbias) or 2 um of space beside it, because its edges are current starved.
set rows_right 0
foreach entry $placed {
    set rows_right [expr {max($rows_right, [lindex $entry 1] + [dict get [lindex $entry 0] width])}]
}
set column_x [expr {$rows_right + 2.5}]
foreach {net ends} [list \
    phs [list sample_driver ph] \
    phc [list logic phc] \
    phase [list logic phase clamp_driver ph] \
    gn_c [list switch gn_c clamp_driver gn] \
    pd [list sample_driver pd clamp_driver pd] \
    gp_c [list switch gp_c clamp_driver gp] \
    gn_s [list switch gn_s sample_driver gn] \
    nbias [list sample_driver nbias clamp_driver nbias] \
    gp_s [list switch gp_s logic gp_s sample_driver gp]] {
    set ys {}
    foreach {instance track} $ends {
        set index [lsearch {switch logic sample_driver clamp_driver} $instance]
        lassign [lindex $placed $index] frame x y
        foreach {name offset} [dict get $frame tracks] {
            if {$name ne $track} continue
            set ty [expr {$y + $offset}]
            lappend ys $ty
            rect m3 [expr {$x + [dict get $frame width] - 0.5}] [expr {$ty - 0.2}] $column_x [expr {$ty + 0.2}]
            via3 $column_x $ty
        }
    }
    set low [expr {[tcl::mathfunc::min {*}$ys] - 2}]
    set high [tcl::mathfunc::max {*}$ys]
    rect m4 [expr {$column_x - 0.2}] $low [expr {$column_x + 0.2}] $high
    if {$net in {pd nbias phs phc}} {
        port_label $net m4 [expr {$column_x - 0.2}] $low [expr {$column_x + 0.2}] [expr {$low + 1}]
    }
    set column_x [expr {$column_x + 2.0}]
}

# OUTPUT
select top cell
gds write build/layout/cds.gds
quit -noprompt
