# Run in build/layout with the kit's magicrc, after layout/devices.py has
# written devices.gds and devices.tcl there. Lengths are in um.

set defaults [dict create \
    devices devices.gds \
    table devices.tcl \
    output mixer_core.gds \
    top mixer_core \
    hbt_gap 0.6 \
    ring_gap 0.6 \
    tie_width 0.46 \
    ring_space 1.0 \
    row_pitch 7.2 \
    tie_drop 1.07 \
    mos_gap 0.5 \
    track_pitch 0.6 \
    track_drop 0.74 \
    wire 0.3 \
    pad 0.4 \
    cut 0.2 \
    unit_pitch 1.82 \
    unit_rows 2 \
    chain_row_pitch 3.4 \
    space 0.6 \
    wide_space 0.3 \
    enclosure 0.05 \
    tail_foot 0.5 \
    load_foot 0.4 \
    strap 1.0 \
    bus 1.2 \
]

# The floorplan as it grows: rows, tracks and rings that later steps reach.
set plan [dict create]

proc setting {key} {
    return [dict get $::defaults $key]
}

proc grid {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

# Drawing

proc rect {layer x0 y0 x1 y1} {
    box values [grid [expr {min($x0, $x1)}]] [grid [expr {min($y0, $y1)}]] \
        [grid [expr {max($x0, $x1)}]] [grid [expr {max($y0, $y1)}]]
    paint $layer
}

proc hwire {layer x0 x1 y {width ""}} {
    if {$width eq ""} { set width [setting wire] }
    rect $layer $x0 [expr {$y - $width / 2}] $x1 [expr {$y + $width / 2}]
}

proc vwire {layer x y0 y1 {width ""}} {
    if {$width eq ""} { set width [setting wire] }
    rect $layer [expr {$x - $width / 2}] $y0 [expr {$x + $width / 2}] $y1
}

# A centre off the 5 nm grid would shrink a cut below its size.
proc square {layer x y size} {
    set x [grid $x]
    set y [grid $y]
    rect $layer [expr {$x - $size / 2}] [expr {$y - $size / 2}] [expr {$x + $size / 2}] [expr {$y + $size / 2}]
}

# The end pads are as wide as a wire, so that a wire leaves them with no
# notch. A pad between two cuts is larger, for the metal's least area.
proc via {x y from to} {
    set metals {metal1 metal2 metal3 metal4 metal5}
    set cuts {via1 via2 via3 via4}
    set low [lsearch $metals $from]
    set high [lsearch $metals $to]
    for {set level $low} {$level <= $high} {incr level} {
        set size [expr {$level == $low || $level == $high ? [setting wire] : [setting pad]}]
        square [lindex $metals $level] $x $y $size
    }
    for {set level $low} {$level < $high} {incr level} {
        square [lindex $cuts $level] $x $y [setting cut]
    }
}

# Cuts over a whole box, the metals around them. Magic's GDS output fills
# the box with as many cuts as fit, and its extraction counts them all.
proc via_area {x0 y0 x1 y1 from to} {
    set metals {metal1 metal2 metal3 metal4 metal5}
    set cuts {via1 via2 via3 via4}
    set low [lsearch $metals $from]
    set high [lsearch $metals $to]
    set inset [setting enclosure]
    for {set level $low} {$level <= $high} {incr level} {
        rect [lindex $metals $level] $x0 $y0 $x1 $y1
    }
    for {set level $low} {$level < $high} {incr level} {
        rect [lindex $cuts $level] [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    }
}

# Cuts across a wire of the given width at a point
proc via_across {x y width from to} {
    set half [expr {$width / 2}]
    set wire [expr {[setting wire] / 2}]
    via_area [expr {$x - $half}] [expr {$y - $wire}] [expr {$x + $half}] [expr {$y + $wire}] $from $to
}

proc port {name layer x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
}

# Substrate ties

proc tie_strip {x0 x1 y} {
    set half [expr {[setting tie_width] / 2}]
    rect psubdiff $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
    rect metal1 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
    rect psc [expr {$x0 + 0.15}] [expr {$y - 0.08}] [expr {$x1 - 0.15}] [expr {$y + 0.08}]
}

proc tie_column {x y0 y1} {
    set half [expr {[setting tie_width] / 2}]
    rect psubdiff [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
    rect metal1 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
    rect psc [expr {$x - 0.08}] [expr {$y0 + 0.15}] [expr {$x + 0.08}] [expr {$y1 - 0.15}]
}

# A closed ring ring_gap outside a box. Gives the centre lines of its sides.
proc tie_ring {x0 y0 x1 y1} {
    set gap [setting ring_gap]
    set half [expr {[setting tie_width] / 2}]
    set left [expr {$x0 - $gap - $half}]
    set right [expr {$x1 + $gap + $half}]
    set bottom [expr {$y0 - $gap - $half}]
    set top [expr {$y1 + $gap + $half}]
    tie_strip [expr {$left - $half}] [expr {$right + $half}] $bottom
    tie_strip [expr {$left - $half}] [expr {$right + $half}] $top
    tie_column $left [expr {$bottom - $half}] [expr {$top + $half}]
    tie_column $right [expr {$bottom - $half}] [expr {$top + $half}]
    return [list $left $bottom $right $top]
}

# Device cells and their pins

proc read_devices {} {
    gds readonly true
    gds flatten false
    gds read [setting devices]
    uplevel #0 [list source [setting table]]
}

proc cell_of {instance {part 0}} {
    return [lindex [dict get $::devices instances $instance] $part]
}

proc shape {cell key} {
    return [dict get $::devices cells $cell $key]
}

proc instances {prefix} {
    set found [dict keys [dict get $::devices instances] $prefix*]
    return [lsort -dictionary [lsearch -all -inline -regexp $found "^$prefix\[0-9\]+\$"]]
}

proc place {name cell x y} {
    set x [grid $x]
    set y [grid $y]
    box values $x $y $x $y
    getcell $cell child 0 0 parent $x $y
    identify $name
    set ::placed($name) [list $cell $x $y]
}

# A pin's box in the top cell; index picks one of a list of shapes.
proc pin {name key {index ""}} {
    lassign $::placed($name) cell x y
    set found [shape $cell $key]
    if {$index ne ""} { set found [lindex $found $index] }
    lassign $found x0 y0 x1 y1
    return [list [expr {$x0 + $x}] [expr {$y0 + $y}] [expr {$x1 + $x}] [expr {$y1 + $y}]]
}

proc count {name key} {
    return [llength [shape [lindex $::placed($name) 0] $key]]
}

proc bbox {name} { return [pin $name bbox] }
proc centre_x {box} { return [expr {([lindex $box 0] + [lindex $box 2]) / 2.0}] }
proc centre_y {box} { return [expr {([lindex $box 1] + [lindex $box 3]) / 2.0}] }

# Equal steps across a span, for straps
proc spread {x0 x1 count} {
    set step [expr {($x1 - $x0) / $count}]
    for {set index 0} {$index < $count} {incr index} {
        lappend found [expr {$x0 + ($index + 0.5) * $step}]
    }
    return $found
}

# Origin that puts a cell's box edge (left or right) and bottom at a point
proc origin_for {cell x y side} {
    lassign [shape $cell bbox] x0 y0 x1 y1
    set edge [expr {$side eq "left" ? $x0 : $x1}]
    return [list [expr {$x - $edge}] [expr {$y - $y0}]]
}

# Mirror

# Two rows: the reference and half of the tail, then the other half and the
# RF bias source. Gates join in a poly bar over each row, sources drop to a
# tie strip under it, drains meet on metal2 across its middle.
proc place_mirror {} {
    set tail [cell_of mtail]
    set reference [cell_of mref]
    set bias [cell_of mbias]
    set gap [setting mos_gap]
    set second [setting row_pitch]
    lassign [shape $tail active] ax0 ay0 ax1 ay1
    set x [expr {-($ax0 + $ax1) / 2}]

    place mtail_1 $tail $x 0
    place mtail_2 $tail $x $second
    lassign [shape $reference active] rx0 ry0 rx1 ry1
    place mref $reference [expr {$x + $ax0 - $gap - $rx1}] 0
    lassign [shape $bias active] bx0 by0 bx1 by1
    place mbias $bias [expr {$x + $ax1 + $gap - $bx0}] $second
    dict set ::plan mirror rows [list {mref mtail_1} {mtail_2 mbias}]
    dict set ::plan mirror ties [list [expr {-[setting tie_drop]}] [expr {$second - [setting tie_drop]}]]
}

# Poly bar over the gate ends, a contact on each gate, metal1 along it
proc gate_bar {devices} {
    set first [pin [lindex $devices 0] gates 0]
    set last [lindex [pin [lindex $devices end] gates end] 2]
    set top [lindex $first 3]
    rect poly [lindex $first 0] $top $last [expr {$top + 0.38}]
    rect metal1 [lindex $first 0] [expr {$top + 0.04}] $last [expr {$top + 0.34}]
    foreach device $devices {
        for {set index 0} {$index < [count $device gates]} {incr index} {
            set x [centre_x [pin $device gates $index]]
            rect pc [expr {$x - 0.08}] [expr {$top + 0.11}] [expr {$x + 0.08}] [expr {$top + 0.27}]
        }
    }
    return [expr {$top + 0.19}]
}

# Even diffusions are sources. Odd ones go up to the gate bar, onto a
# metal2 bus, or are left for the caller.
proc diffusions {device drain} {
    set tie [expr {[lindex $::placed($device) 2] - [setting tie_drop]}]
    for {set index 0} {$index < [count $device diffusions]} {incr index} {
        lassign [pin $device diffusions $index] x0 y0 x1 y1
        if {$index % 2 == 0} {
            rect metal1 $x0 $tie $x1 [expr {$y0 + 0.05}]
        } elseif {$drain eq "gate"} {
            rect metal1 $x0 [expr {$y1 - 0.05}] $x1 [expr {$y1 + 0.3}]
        } elseif {$drain eq "bus"} {
            set x [expr {($x0 + $x1) / 2}]
            set y [expr {($y0 + $y1) / 2}]
            set half [expr {[setting bus] / 2}]
            via_area [expr {$x - [setting wire] / 2}] [expr {$y - $half}] [expr {$x + [setting wire] / 2}] [expr {$y + $half}] metal1 metal2
        }
    }
}

proc wire_mirror {} {
    foreach row [dict get $::plan mirror rows] y [dict get $::plan mirror ties] {
        tie_strip [lindex [bbox [lindex $row 0]] 0] [lindex [bbox [lindex $row end]] 2] $y
        lappend gates [gate_bar $row]
    }
    dict set ::plan mirror gates $gates

    # Sources, drains and the diode
    diffusions mref gate
    diffusions mtail_1 bus
    diffusions mtail_2 bus
    diffusions mbias none
    foreach part {mtail_1 mtail_2} {
        set first [lindex [pin $part diffusions 1] 0]
        set last [lindex [pin $part diffusions end-1] 2]
        set y [centre_y [pin $part active]]
        hwire metal2 [expr {$first - 0.05}] [expr {$last + 0.05}] $y [setting bus]
        lappend tail $y
    }
    dict set ::plan mirror tail $tail

    # Both gate bars to ibias, over the reference's last gate
    set x [centre_x [pin mref gates end]]
    lassign $gates low high
    hwire metal1 [expr {$x - 0.3}] [lindex [pin mtail_2 gates 0] 0] $high
    via $x $low metal1 metal2
    via $x $high metal1 metal2
    vwire metal2 $x $low $high
    port ibias metal2 $x [expr {$low + 1}]

    # RF bias source drain
    set drain [pin mbias diffusions 1]
    via [centre_x $drain] [centre_y $drain] metal1 metal2
    dict set ::plan mirror brf [list [centre_x $drain] [centre_y $drain]]
}

# HBT rows

# Cells side by side, centred on x = 0. Gives their centres and joint box.
proc hbt_row {names y} {
    set cell [cell_of [lindex $names 0]]
    lassign [shape $cell bbox] x0 y0 x1 y1
    set pitch [expr {$x1 - $x0 + [setting hbt_gap]}]
    set count [llength $names]
    set centres {}
    for {set index 0} {$index < $count} {incr index} {
        set x [expr {($index - ($count - 1) / 2.0) * $pitch}]
        place [lindex $names $index] $cell [expr {$x - ($x0 + $x1) / 2}] $y
        lappend centres $x
    }
    lassign [bbox [lindex $names 0]] left bottom
    lassign [bbox [lindex $names end]] - - right top
    return [list $centres [list $left $bottom $right $top]]
}

# Two metal2 tracks under the bases, the first net on the upper one
proc base_tracks {names nets} {
    set upper [expr {[lindex [pin [lindex $names 0] base] 1] - [setting track_drop]}]
    set lower [expr {$upper - [setting track_pitch]}]
    foreach name $names net $nets {
        set bar [pin $name base]
        set x [centre_x $bar]
        set y [expr {$net eq [lindex $nets 0] ? $upper : $lower}]
        vwire metal1 $x $y [lindex $bar 3]
        via_across $x $y [setting strap] metal1 metal2
    }
    return [list $upper $lower]
}

# RF pair and degeneration

proc place_rf_pair {} {
    set cell [cell_of re1]
    lassign [shape $cell bbox] - y0 - y1
    lassign [shape $cell ends] bottom
    set y [expr {[lindex [dict get $::plan mirror gates] end] + 0.8 - $y0}]
    lassign [shape [cell_of q1] bbox] x0 qy0 x1
    set half [expr {($x1 - $x0 + [setting hbt_gap]) / 2}]
    place re1 $cell [expr {-$half - [centre_x $bottom]}] $y
    place re2 $cell [expr {$half - [centre_x $bottom]}] $y

    set margin [expr {[setting space] + [setting tie_width] + [setting ring_gap]}]
    lassign [hbt_row {q1 q2} [expr {$y + $y1 + $margin - $qy0}]] centres box
    dict set ::plan rf box $box
    dict set ::plan rf ring [tie_ring {*}$box]
}

proc wire_rf_pair {} {
    dict set ::plan rf tracks [base_tracks {q1 q2} {rfp rfn}]
    set ring [expr {[lindex [dict get $::plan rf ring] 1] - [setting tie_width] / 2}]

    # Each emitter on a metal3 plate straight down to its degeneration.
    # The resistor's top end grows up to the ring for a second row of cuts.
    foreach transistor {q1 q2} resistor {re1 re2} {
        lassign [pin $transistor emitter] ex0 ey0 ex1 ey1
        lassign [pin $resistor ends 1] tx0 ty0 tx1 ty1
        set reach [expr {$ring - [setting wide_space]}]
        rect metal1 $tx0 $ty0 $tx1 $reach
        via_area $tx0 $ty0 $tx1 $reach metal1 metal3
        via_area $ex0 $ey0 $ex1 $ey1 metal2 metal3
        rect metal3 $tx0 $ty0 $tx1 $ey1
    }

    # Tail plate on metal2 and metal3 from one bottom end to the other,
    # down over the upper tail bus. Only the stretch between the two ends
    # carries the signal, so it is short and wide.
    lassign [pin re1 ends 0] left low - high
    lassign [pin re2 ends 0] - - right
    set foot [expr {$low - [setting tail_foot]}]
    foreach resistor {re1 re2} {
        lassign [pin $resistor ends 0] x0 - x1
        rect metal1 $x0 $foot $x1 $high
        via_area $x0 $foot $x1 $high metal1 metal3
    }
    rect metal1 $left $foot $right $high
    lassign [dict get $::plan mirror tail] first second
    set bus [expr {$second - [setting bus] / 2}]
    set top [expr {[lindex [bbox re1] 3] - [setting wide_space]}]
    lassign [bbox re1] - - gap_start
    lassign [bbox re2] gap_end
    foreach layer {metal2 metal3} {
        rect $layer $left $bus $right $high
        rect $layer [expr {$gap_start + [setting wide_space]}] $high [expr {$gap_end - [setting wide_space]}] $top
    }

    # Down to the lower tail bus in metal3
    foreach x [spread $left $right 4] {
        vwire metal3 $x $first $bus [setting strap]
        via_area [expr {$x - [setting strap] / 2}] [expr {$first - [setting bus] / 2}] \
            [expr {$x + [setting strap] / 2}] [expr {$first + [setting bus] / 2}] metal2 metal3
    }
}

# LO quad

# The row runs q3 q4 q6 q5, so that c1 feeds the left half and c2 the right,
# each LO phase meets both halves, and ifp and ifn alternate.
proc place_quad {} {
    lassign [shape [cell_of q3] bbox] - y0
    set ring [lindex [dict get $::plan rf ring] 3]
    set y [expr {$ring + [setting tie_width] + [setting ring_space] + [setting ring_gap] - $y0}]
    lassign [hbt_row {q3 q4 q6 q5} $y] centres box
    dict set ::plan quad centres $centres
    dict set ::plan quad box $box
    dict set ::plan quad ring [tie_ring {*}$box]
}

proc wire_quad {} {
    dict set ::plan quad tracks [base_tracks {q3 q4 q6 q5} {lop lon lon lop}]

    # Emitter pairs and their straps down to the RF collectors
    foreach pair {{q3 q4} {q6 q5}} transistor {q1 q2} {
        set left [pin [lindex $pair 0] emitter]
        set right [pin [lindex $pair 1] emitter]
        hwire metal2 [lindex $left 2] [lindex $right 0] [centre_y $left] 1.2
        set collector [pin $transistor collector]
        foreach x [spread [lindex $collector 0] [lindex $collector 2] 4] {
            via $x [centre_y $left] metal2 metal3
            via $x [centre_y $collector] metal1 metal3
            vwire metal3 $x [centre_y $collector] [centre_y $left]
        }
    }

    # Collectors up to two tracks, ifp on the lower
    set lower [expr {[lindex [pin q3 collector] 3] + 0.69}]
    set upper [expr {$lower + [setting track_pitch]}]
    foreach name {q3 q4 q6 q5} net {ifp ifn ifp ifn} {
        set bar [pin $name collector]
        set x [centre_x $bar]
        set y [expr {$net eq "ifp" ? $lower : $upper}]
        vwire metal1 $x [lindex $bar 1] $y
        via_across $x $y [setting strap] metal1 metal2
    }
    set half [expr {[setting strap] / 2}]
    hwire metal2 [expr {[centre_x [pin q3 collector]] - $half}] [expr {[centre_x [pin q6 collector]] + $half}] $lower
    hwire metal2 [expr {[centre_x [pin q4 collector]] - $half}] [expr {[centre_x [pin q5 collector]] + $half}] $upper
    dict set ::plan quad outputs [list $lower $upper]
}

# Loads and supply

# The loads stand one quad pitch either side of the centre, over both IF tracks.
proc place_loads {} {
    set cell [cell_of rl1]
    lassign [shape $cell bbox] x0 y0 x1 y1
    lassign [dict get $::plan quad centres] first second
    set pitch [expr {$second - $first}]
    set ring [lindex [dict get $::plan quad ring] 3]
    set y [expr {$ring + [setting tie_width] / 2 + [setting space] - $y0}]
    place rl1 $cell [expr {-$pitch - ($x0 + $x1) / 2}] $y
    place rl2 $cell [expr {$pitch - ($x0 + $x1) / 2}] $y
    dict set ::plan loads $y
}

proc wire_loads {} {
    set vdd [expr {[lindex [pin rl1 ends 1] 3] + 0.7}]
    foreach resistor {rl1 rl2} net {ifp ifn} y [dict get $::plan quad outputs] {
        lassign [pin $resistor ends 0] x0 y0 x1 y1
        set x [expr {($x0 + $x1) / 2}]
        set foot [expr {$y0 - [setting load_foot]}]
        rect metal1 $x0 $foot $x1 $y1
        via_area $x0 $foot $x1 $y1 metal1 metal3
        via_across $x $y [expr {$x1 - $x0}] metal2 metal3
        rect metal3 $x0 $y $x1 $y1
        port $net metal3 $x [expr {($foot + $y) / 2}]
        lassign [pin $resistor ends 1] x0 y0 x1
        rect metal1 $x0 $y0 $x1 $vdd
    }
    dict set ::plan vdd $vdd
}

# Bias chains

# Units in rows that snake downward, the first row running to the given
# side. A row of odd length leaves at the bottom over where the next row
# begins, so that every link is straight.
proc place_chain {prefix x y direction} {
    set names [instances $prefix]
    set cell [cell_of [lindex $names 0]]
    set per_row [expr {([llength $names] + [setting unit_rows] - 1) / [setting unit_rows]}]
    if {$per_row % 2 == 0} {
        error "a chain row of $per_row units would not end over the next row"
    }
    foreach name $names index [lsearch -all $names *] {
        set row [expr {$index / $per_row}]
        set column [expr {$index % $per_row}]
        if {($row % 2 == 1) != ($direction eq "left")} {
            set column [expr {$per_row - 1 - $column}]
        }
        place $name $cell [expr {$x + $column * [setting unit_pitch]}] [expr {$y - $row * [setting chain_row_pitch]}]
    }
    return $names
}

proc chain_width {prefix} {
    set names [instances $prefix]
    lassign [shape [cell_of [lindex $names 0]] bbox] x0 - x1
    set per_row [expr {([llength $names] + [setting unit_rows] - 1) / [setting unit_rows]}]
    return [expr {($per_row - 1) * [setting unit_pitch] + $x1 - $x0}]
}

# Each unit enters at the top. In a row the links alternate bottom and top.
proc wire_chain {names} {
    set per_row [expr {([llength $names] + [setting unit_rows] - 1) / [setting unit_rows]}]
    for {set index 0} {$index < [llength $names] - 1} {incr index} {
        set this [lindex $names $index]
        set next [lindex $names [expr {$index + 1}]]
        if {($index + 1) % $per_row == 0} {
            set from [pin $this ends 0]
            set to [pin $next ends 1]
            rect metal1 [lindex $from 0] [lindex $to 1] [lindex $from 2] [lindex $from 3]
        } else {
            set end [expr {$index % $per_row % 2}]
            set from [pin $this ends $end]
            set to [pin $next ends $end]
            rect metal1 [lindex $from 0] [lindex $from 1] [lindex $to 2] [lindex $to 3]
        }
    }
}

# LO side

# Terminations beside the quad under its base tracks, and the LO chain
# above them beside the loads
proc place_lo_side {} {
    set space [setting space]
    set edge [expr {[lindex [dict get $::plan quad ring] 0] - [setting tie_width] / 2 - $space}]
    set cell [cell_of rln]
    lassign [shape $cell ends] bottom top
    set y [expr {[lindex [dict get $::plan quad tracks] 1] - [setting track_pitch] - [centre_y $top]}]
    place rln $cell [lindex [origin_for $cell $edge 0 right] 0] $y
    place rlp $cell [lindex [origin_for $cell [expr {[lindex [bbox rln] 0] - $space}] 0 right] 0] $y

    lassign [shape [cell_of rlo1] bbox] x0
    set x [expr {$edge - [chain_width rlo] - $x0}]
    dict set ::plan lo chain [place_chain rlo $x [dict get $::plan loads] right]
}

# A termination pair: each top end out to its track and port, the bottom
# ends joined
proc wire_terminations {resistors nets tracks edge} {
    foreach resistor $resistors y $tracks net $nets {
        set top [pin $resistor ends 1]
        set x [centre_x $top]
        hwire metal2 $x $edge $y
        vwire metal2 $x [centre_y $top] $y
        via_area {*}$top metal1 metal2
        port $net metal2 $x $y
    }
    lassign [pin [lindex $resistors 0] ends 0] x0 y0 x1 y1
    lassign [pin [lindex $resistors 1] ends 0] u0 - u1
    rect metal1 [expr {min($x0, $u0)}] $y0 [expr {max($x1, $u1)}] $y1
}

proc wire_lo_side {} {
    lassign [dict get $::plan quad tracks] upper lower
    set right [lindex [dict get $::plan quad box] 2]

    # Terminations, lon on the lower track ending at the nearer one
    wire_terminations {rlp rln} {lop lon} [list $upper $lower] $right
    set far [pin rlp ends 0]
    set near [pin rln ends 0]

    # Chain from the supply down to blo
    set chain [dict get $::plan lo chain]
    wire_chain $chain
    set first [pin [lindex $chain 0] ends 1]
    vwire metal1 [centre_x $first] [lindex $first 1] [dict get $::plan vdd]
    set last [pin [lindex $chain end] ends 0]
    set x [expr {[lindex $last 0] + 0.15}]
    vwire metal1 $x [centre_y $far] [lindex $last 3]
    hwire metal1 $x [lindex $far 0] [centre_y $far]
    dict set ::plan blo [list [expr {[lindex $near 2] - 0.3}] [centre_y $near]]
}

# RF side

# Terminations beside the RF pair under its base tracks, and the RF chain
# under them beside the bias source
proc place_rf_side {} {
    set space [setting space]
    set edge [expr {[lindex [dict get $::plan rf ring] 2] + [setting tie_width] / 2 + $space}]
    set cell [cell_of rtn]
    lassign [shape $cell ends] bottom top
    set y [expr {[lindex [dict get $::plan rf tracks] 1] - [setting track_pitch] - [centre_y $top]}]
    place rtn $cell [lindex [origin_for $cell $edge 0 left] 0] $y
    place rtp $cell [lindex [origin_for $cell [expr {[lindex [bbox rtn] 2] + $space}] 0 left] 0] $y

    lassign [shape [cell_of rrf1] bbox] x0 - - y1
    set x [expr {[lindex [bbox mbias] 2] + $space - $x0}]
    set y [expr {[lindex [bbox rtn] 1] - $space - $y1}]
    dict set ::plan rf chain [place_chain rrf $x $y left]
}

proc wire_rf_side {} {
    lassign [dict get $::plan rf tracks] upper lower
    set left [lindex [dict get $::plan rf box] 0]

    # Terminations, rfn on the lower track ending at the nearer one
    wire_terminations {rtp rtn} {rfp rfn} [list $upper $lower] $left
    set near [pin rtn ends 0]

    # Chain from blo down to brf
    set chain [dict get $::plan rf chain]
    wire_chain $chain
    set first [pin [lindex $chain 0] ends 1]
    set last [pin [lindex $chain end] ends 0]

    # blo crosses between the rings, then comes down east of the chain
    set channel [expr {[lindex [dict get $::plan rf ring] 3] + ([setting tie_width] + [setting ring_space]) / 2}]
    set east [expr {[lindex $first 2] + 0.6}]
    lassign [dict get $::plan blo] x y
    via $x $y metal1 metal2
    vwire metal2 $x $channel $y
    hwire metal2 $x $east $channel
    vwire metal2 $east [centre_y $first] $channel
    hwire metal2 [centre_x $first] $east [centre_y $first]
    via [centre_x $first] [centre_y $first] metal1 metal2

    # brf from the bias source under the chain to its end, and up to the
    # terminations west of it
    lassign [dict get $::plan mirror brf] x y
    set south [expr {[lindex [bbox [lindex $chain end]] 1] - 0.4}]
    set riser [expr {[lindex [bbox mbias] 2] + 0.3}]
    vwire metal2 $x $south $y
    hwire metal2 $x [centre_x $last] $south
    vwire metal2 [centre_x $last] $south [centre_y $last]
    via [centre_x $last] [centre_y $last] metal1 metal2
    vwire metal2 $riser $south [centre_y $near]
    via $riser [centre_y $near] metal1 metal2
}

# Ground and supply

# The rings meet across the channel between them, and reach both tie
# strips under the mirror on metal3 down their sides.
proc wire_ground {} {
    lassign [dict get $::plan rf ring] left bottom right top
    set quad [lindex [dict get $::plan quad ring] 1]
    lassign [dict get $::plan mirror ties] first second
    foreach x [list $left $right] {
        vwire metal1 $x $top $quad [setting tie_width]
        foreach y [list $bottom $second $first] {
            via $x $y metal1 metal3
        }
        vwire metal3 $x $first $bottom
    }
    port vss metal1 $left [expr {($top + $quad) / 2}]
}

proc wire_supply {} {
    set left [lindex [bbox [lindex [dict get $::plan lo chain] 0]] 0]
    set right [lindex [bbox [lindex [dict get $::plan rf chain] 0]] 2]
    set y [dict get $::plan vdd]
    hwire metal1 $left $right $y 0.6
    port vdd metal1 [expr {($left + $right) / 2}] $y
}

# Build

proc build {} {
    read_devices
    load [setting top]

    place_mirror
    wire_mirror
    place_rf_pair
    wire_rf_pair
    place_quad
    wire_quad
    place_loads
    wire_loads
    place_lo_side
    wire_lo_side
    place_rf_side
    wire_rf_side
    wire_ground
    wire_supply

    select top cell
    puts "[setting top]: [box values]"
    if {[feedback count] > 0} {
        error "Magic left [feedback count] problems in the feedback list"
    }
    gds write [setting output]
}

if {[catch build problem]} {
    puts stderr "mixer_core.tcl: $problem"
    exit 1
}
quit -noprompt
