# Run in the cell's build folder with the kit's magicrc, after
# layout/devices.py has written devices.gds and devices.tcl there. Lengths
# are in um.

set defaults [dict create \
    devices devices.gds \
    table devices.tcl \
    output mixer_core.gds \
    top mixer_core \
    hbt_gap 0.6 \
    ring_gap 0.6 \
    tie_width 0.46 \
    ring_space 1.0 \
    tie_drop 1.07 \
    gate_bar 0.38 \
    mos_gap 0.5 \
    track_pitch 0.6 \
    track_drop 0.74 \
    wire 0.3 \
    pad 0.4 \
    cut 0.2 \
    unit_space 0.42 \
    unit_rows 2 \
    chain_row_space 0.68 \
    space 0.6 \
    wide_space 0.3 \
    metal_space 0.21 \
    enclosure 0.05 \
    tail_foot 0.5 \
    load_foot 0.4 \
    strap 1.0 \
    bus 1.2 \
]

# Top cell and output
# The Makefile names the cell in LAYOUT_TOP, so that one script draws the
# core and the range cells. The GDS file takes the cell's name unless
# LAYOUT_OUTPUT names another.
if {[info exists ::env(LAYOUT_TOP)]} {
    dict set defaults top $::env(LAYOUT_TOP)
    dict set defaults output $::env(LAYOUT_TOP).gds
}
if {[info exists ::env(LAYOUT_OUTPUT)]} {
    dict set defaults output $::env(LAYOUT_OUTPUT)
}

# The floorplan as it grows: rows, tracks and rings that later steps reach.
set plan [dict create]

proc setting {key} {
    return [dict get $::defaults $key]
}

proc grid {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

proc max_of {values} { return [tcl::mathfunc::max {*}$values] }
proc min_of {values} { return [tcl::mathfunc::min {*}$values] }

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

# A device drawn as units in parallel is NAME_1 to NAME_K; one unit keeps
# the name alone.
proc units {name} {
    set all [dict keys [dict get $::devices instances]]
    if {$name in $all} {
        return [list $name]
    }
    set found [lsort -dictionary [lsearch -all -inline -regexp $all "^${name}_\[0-9\]+\$"]]
    if {[llength $found] == 0} {
        error "no instance $name in the device table"
    }
    return $found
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

proc cell_width {cell} {
    lassign [shape $cell bbox] x0 - x1
    return [expr {$x1 - $x0}]
}

proc cell_height {cell} {
    lassign [shape $cell bbox] - y0 - y1
    return [expr {$y1 - $y0}]
}

# Equal steps across a span, for straps
proc spread {x0 x1 count} {
    set step [expr {($x1 - $x0) / $count}]
    for {set index 0} {$index < $count} {incr index} {
        lappend found [expr {$x0 + ($index + 0.5) * $step}]
    }
    return $found
}

# As many straps as fit a span at the given pitch, four at most
proc strap_count {x0 x1 pitch} {
    return [expr {max(1, min(4, int(floor(($x1 - $x0) / $pitch))))}]
}

# Origin that puts a cell's box edge (left or right) and bottom at a point
proc origin_for {cell x y side} {
    lassign [shape $cell bbox] x0 y0 x1 y1
    set edge [expr {$side eq "left" ? $x0 : $x1}]
    return [list [expr {$x - $edge}] [expr {$y - $y0}]]
}

# Mirror

# The tail's parts one a row, the reference at the start of the first row
# and the RF bias source at the end of the last. Each part's active is
# centred on x = 0 to the nearest grid point, so that a neighbour placed
# from it abuts exactly; an active an odd number of grid steps wide would
# otherwise leave its neighbour a step apart, under the thick oxide's
# least space. Neighbours keep the MOS gap between their actives and
# their boxes apart, because Magic writes slivers of thick oxide where two
# boxes of unequal height overlap. The devices of a row may have unequal
# finger widths, so they share one gate top, and the row's tie strip stands
# under the tallest. A row's tie strip stands a gate bar's height above the
# box of the row below, clear of that row's bar. Gates join in a poly bar
# over each row, sources drop to the tie strip under it, drains meet on
# metal2 across its middle.
proc place_mirror {} {
    set parts [dict get $::devices instances mtail]
    set gap [setting mos_gap]
    set rows {}
    set ties {}
    set y 0
    for {set index 0} {$index < [llength $parts]} {incr index} {
        # Devices of the row, each with its cell and x
        set name mtail_[expr {$index + 1}]
        set cell [lindex $parts $index]
        lassign [shape $cell active] ax0 - ax1
        set x [grid [expr {-($ax0 + $ax1) / 2}]]
        set row [dict create $name [list $cell $x]]
        lassign [shape $cell bbox] cx0 - cx1
        if {$index == 0} {
            set reference [cell_of mref]
            lassign [shape $reference active] rx0 - rx1
            lassign [shape $reference bbox] - - bbox_x1
            set left [expr {min($x + $ax0 - $gap - $rx1, $x + $cx0 - $bbox_x1)}]
            set row [dict merge [dict create mref [list $reference $left]] $row]
        }
        if {$index == [llength $parts] - 1} {
            set bias [cell_of mbias]
            lassign [shape $bias active] bx0
            lassign [shape $bias bbox] bbox_x0
            dict set row mbias [list $bias [expr {max($x + $ax1 + $gap - $bx0, $x + $cx1 - $bbox_x0)}]]
        }

        # One gate top, the tallest device at y and the tie strip under it
        set gates [max_of [lmap {device entry} $row {gate_top [lindex $entry 0]}]]
        dict for {device entry} $row {
            lassign $entry cell x
            place $device $cell $x [expr {$y + $gates - [gate_top $cell]}]
        }
        set tie [expr {[min_of [lmap device [dict keys $row] {lindex $::placed($device) 2}]] - [setting tie_drop]}]
        foreach device [dict keys $row] {
            dict set ::plan mirror tie_of $device $tie
        }
        lappend rows [dict keys $row]
        lappend ties $tie
        set top [max_of [lmap device [dict keys $row] {lindex [bbox $device] 3}]]
        set y [expr {$top + [setting gate_bar] + [setting tie_drop] + [setting tie_width] / 2}]
    }
    dict set ::plan mirror rows $rows
    dict set ::plan mirror ties $ties
    dict set ::plan mirror parts [lmap row $rows {lsearch -inline -glob $row mtail_*}]
}

# Top of a MOS cell's gates above its origin
proc gate_top {cell} {
    return [max_of [lmap gate [shape $cell gates] {lindex $gate 3}]]
}

# Poly bar over the gate ends, a contact on each gate, metal1 along it
proc gate_bar {devices} {
    set first [pin [lindex $devices 0] gates 0]
    set last [lindex [pin [lindex $devices end] gates end] 2]
    set top [lindex $first 3]
    rect poly [lindex $first 0] $top $last [expr {$top + [setting gate_bar]}]
    rect metal1 [lindex $first 0] [expr {$top + 0.04}] $last [expr {$top + 0.34}]
    foreach device $devices {
        for {set index 0} {$index < [count $device gates]} {incr index} {
            square pc [centre_x [pin $device gates $index]] [expr {$top + 0.19}] 0.16
        }
    }
    return [expr {$top + 0.19}]
}

# Odd diffusions are drains
proc drains {device} {
    set found {}
    for {set index 1} {$index < [count $device diffusions]} {incr index 2} {
        lappend found $index
    }
    return $found
}

# A drain bus is no taller than the active, which keeps a narrow finger's
# bus clear of its gate bar.
proc bus_height {device} {
    lassign [pin $device active] - y0 - y1
    return [expr {min([setting bus], $y1 - $y0)}]
}

# Even diffusions are sources, which drop to the row's tie strip. Odd ones
# go up to the gate bar, onto a metal2 bus, or are left for the caller.
proc diffusions {device drain} {
    set tie [dict get $::plan mirror tie_of $device]
    for {set index 0} {$index < [count $device diffusions]} {incr index} {
        lassign [pin $device diffusions $index] x0 y0 x1 y1
        if {$index % 2 == 0} {
            rect metal1 $x0 $tie $x1 [expr {$y0 + 0.05}]
        } elseif {$drain eq "gate"} {
            rect metal1 $x0 [expr {$y1 - 0.05}] $x1 [expr {$y1 + 0.3}]
        } elseif {$drain eq "bus"} {
            set x [expr {($x0 + $x1) / 2}]
            set y [centre_y [pin $device active]]
            set half [expr {[bus_height $device] / 2}]
            via_area [expr {$x - [setting wire] / 2}] [expr {$y - $half}] [expr {$x + [setting wire] / 2}] [expr {$y + $half}] metal1 metal2
        }
    }
}

proc wire_mirror {} {
    set rows [dict get $::plan mirror rows]
    foreach row $rows y [dict get $::plan mirror ties] {
        set left [lindex [bbox [lindex $row 0]] 0]
        set right [lindex [bbox [lindex $row end]] 2]
        tie_strip $left $right $y
        lappend strips [list $left $right $y]
        lappend gates [gate_bar $row]
    }
    dict set ::plan mirror strips $strips
    dict set ::plan mirror gates $gates

    # Sources, drains and the diode
    diffusions mref gate
    diffusions mbias none
    foreach part [dict get $::plan mirror parts] {
        diffusions $part bus
        set first [lindex [pin $part diffusions [lindex [drains $part] 0]] 0]
        set last [lindex [pin $part diffusions [lindex [drains $part] end]] 2]
        set y [centre_y [pin $part active]]
        set height [bus_height $part]
        hwire metal2 [expr {$first - 0.05}] [expr {$last + 0.05}] $y $height
        lappend buses [list $y [expr {$first - 0.05}] [expr {$last + 0.05}] $height]
    }
    dict set ::plan mirror buses $buses

    # Every gate bar to ibias, over the reference's last gate
    set x [centre_x [pin mref gates end]]
    foreach row [lrange $rows 1 end] bar [lrange $gates 1 end] {
        hwire metal1 [expr {$x - 0.3}] [lindex [pin [lindex $row 0] gates 0] 0] $bar
    }
    set low [lindex $gates 0]
    set high [lindex $gates end]
    if {[llength $gates] == 1} {
        port ibias metal1 $x $low
    } else {
        foreach bar $gates {
            via $x $bar metal1 metal2
        }
        vwire metal2 $x $low $high
        port ibias metal2 $x [expr {$low + 1}]
    }
    dict set ::plan mirror ibias [list $x $low $high]

    # RF bias source drains
    set drains [lmap index [drains mbias] {pin mbias diffusions $index}]
    set y [centre_y [lindex $drains 0]]
    foreach drain $drains {
        via [centre_x $drain] $y metal1 metal2
    }
    if {[llength $drains] > 1} {
        hwire metal2 [centre_x [lindex $drains 0]] [centre_x [lindex $drains end]] $y
    }
    dict set ::plan mirror brf [list [centre_x [lindex $drains 0]] $y]
}

# HBT rows

# Centres of cells side by side, the middle gap straddling x = 0, so that
# the halves of a row fall either side of it whatever their sizes.
proc row_centres {left right middle} {
    set centres {}
    set edge [expr {-$middle / 2.0}]
    foreach name [lreverse $left] {
        set width [cell_width [cell_of $name]]
        set centres [linsert $centres 0 [expr {$edge - $width / 2}]]
        set edge [expr {$edge - $width - [setting hbt_gap]}]
    }
    set edge [expr {$middle / 2.0}]
    foreach name $right {
        set width [cell_width [cell_of $name]]
        lappend centres [expr {$edge + $width / 2}]
        set edge [expr {$edge + $width + [setting hbt_gap]}]
    }
    return $centres
}

# Cells at their centres. Gives their joint box.
proc hbt_row {names centres y} {
    foreach name $names x $centres {
        set cell [cell_of $name]
        lassign [shape $cell bbox] x0 - x1
        place $name $cell [expr {$x - ($x0 + $x1) / 2}] $y
    }
    lassign [bbox [lindex $names 0]] left bottom
    lassign [bbox [lindex $names end]] - - right top
    return [list $left $bottom $right $top]
}

# Two metal2 tracks under the bases, the first net on the upper one
proc base_tracks {names nets} {
    set base [min_of [lmap name $names {lindex [pin $name base] 1}]]
    set upper [expr {$base - [setting track_drop]}]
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

# The row runs q1's units right to left, then q2's left to right, so that
# each side's units stand together and equal sides mirror about x = 0.
# Each resistor stands under the middle of its side. The sides move apart
# until the resistors leave a strap's width of tail plate between them,
# and the ring takes in resistors wider than the units.
proc place_rf_pair {} {
    set sides [list [lreverse [units q1]] [units q2]]
    set cell [cell_of re1]
    lassign [shape $cell bbox] rx0 y0 rx1 y1
    lassign [shape $cell ends] bottom
    set y [expr {[lindex [dict get $::plan mirror gates] end] + 0.8 - $y0}]
    set apart [expr {$rx1 - $rx0 + 2 * [setting wide_space] + [setting strap]}]
    set widths [expr {([side_width [lindex $sides 0]] + [side_width [lindex $sides 1]]) / 2}]
    set centres [row_centres {*}$sides [expr {max([setting hbt_gap], $apart - $widths)}]]
    set count [llength [lindex $sides 0]]
    set middles [list \
        [expr {([lindex $centres 0] + [lindex $centres $count-1]) / 2}] \
        [expr {([lindex $centres $count] + [lindex $centres end]) / 2}]]
    foreach resistor {re1 re2} x $middles {
        place $resistor $cell [expr {$x - [centre_x $bottom]}] $y
    }

    set margin [expr {[setting space] + [setting tie_width] + [setting ring_gap]}]
    lassign [shape [cell_of [lindex $sides 0 0]] bbox] - qy0
    lassign [hbt_row [concat {*}$sides] $centres [expr {$y + $y1 + $margin - $qy0}]] left bottom right top
    set left [expr {min($left, [lindex [bbox re1] 0])}]
    set right [expr {max($right, [lindex [bbox re2] 2])}]
    dict set ::plan rf sides $sides
    dict set ::plan rf box [list $left $bottom $right $top]
    dict set ::plan rf ring [tie_ring $left $bottom $right $top]
}

# Units side by side, box to box
proc side_width {names} {
    set widths [lmap name $names {cell_width [cell_of $name]}]
    return [expr {[tcl::mathop::+ {*}$widths] + ([llength $names] - 1) * [setting hbt_gap]}]
}

proc wire_rf_pair {} {
    set sides [dict get $::plan rf sides]
    set nets [concat [lrepeat [llength [lindex $sides 0]] rfp] [lrepeat [llength [lindex $sides 1]] rfn]]
    dict set ::plan rf tracks [base_tracks [concat {*}$sides] $nets]
    set ring [expr {[lindex [dict get $::plan rf ring] 1] - [setting tie_width] / 2}]

    # Each side's emitters on one metal3 plate, straight down to its
    # degeneration through a neck as wide as the resistor. The plate
    # across the units starts at the ring, clear of the tail plate
    # between the resistors. The resistor's top end grows up to the ring
    # for a second row of cuts.
    foreach side $sides resistor {re1 re2} {
        lassign [pin $resistor ends 1] tx0 ty0 tx1 ty1
        set reach [expr {$ring - [setting wide_space]}]
        rect metal1 $tx0 $ty0 $tx1 $reach
        via_area $tx0 $ty0 $tx1 $reach metal1 metal3
        set emitters [lmap unit $side {pin $unit emitter}]
        foreach emitter $emitters {
            via_area {*}$emitter metal2 metal3
        }
        set ex0 [min_of [lmap emitter $emitters {lindex $emitter 0}]]
        set ex1 [max_of [lmap emitter $emitters {lindex $emitter 2}]]
        set ey1 [max_of [lmap emitter $emitters {lindex $emitter 3}]]
        rect metal3 $tx0 $ty0 $tx1 $ey1
        rect metal3 $ex0 $reach $ex1 $ey1
    }

    # Tail plate on metal2 and metal3 from one bottom end to the other,
    # down over the top row's tail bus. Only the stretch between the two
    # ends carries the signal, so between them it fills the height of the
    # resistors. Where it comes down it keeps to the bus, clear of the
    # drains beside the tail.
    lassign [pin re1 ends 0] left low - high
    lassign [pin re2 ends 0] - - right
    set foot [expr {$low - [setting tail_foot]}]
    foreach resistor {re1 re2} {
        lassign [pin $resistor ends 0] x0 - x1
        rect metal1 $x0 $foot $x1 $high
        via_area $x0 $foot $x1 $high metal1 metal3
    }
    rect metal1 $left $foot $right $high
    set buses [dict get $::plan mirror buses]
    lassign [lindex $buses end] y bus_left bus_right height
    set bus [expr {$y - $height / 2}]
    set drop_left [expr {max($left, $bus_left)}]
    set drop_right [expr {min($right, $bus_right)}]
    set top [expr {[lindex [bbox re1] 3] - [setting wide_space]}]
    lassign [bbox re1] - - gap_start
    lassign [bbox re2] gap_end
    foreach layer {metal2 metal3} {
        rect $layer $left $foot $right $high
        rect $layer $drop_left $bus $drop_right $foot
        rect $layer [expr {$gap_start + [setting wide_space]}] $high [expr {$gap_end - [setting wide_space]}] $top
    }

    # Down to the lower tail buses in metal3, over the stretch that all
    # of them share
    set lower [lrange $buses 0 end-1]
    if {[llength $lower] == 0} {
        return
    }
    set from [max_of [concat $drop_left [lmap entry $lower {lindex $entry 1}]]]
    set to [min_of [concat $drop_right [lmap entry $lower {lindex $entry 2}]]]
    set half [expr {[setting strap] / 2}]
    set pitch [expr {[setting strap] + 2 * [setting wide_space]}]
    foreach x [spread $from $to [strap_count $from $to $pitch]] {
        vwire metal3 $x [lindex $lower 0 0] $bus [setting strap]
        foreach entry $lower {
            lassign $entry y - - height
            via_area [expr {$x - $half}] [expr {$y - $height / 2}] [expr {$x + $half}] [expr {$y + $height / 2}] metal2 metal3
        }
    }
}

# LO quad

# The row runs q3 q4 q6 q5, so that c1 feeds the left half and c2 the right,
# each LO phase meets both halves, and ifp and ifn alternate. The rings
# part further where the LO terminations would otherwise reach below the
# channel between them.
proc place_quad {} {
    lassign [shape [cell_of q3] bbox] - y0
    set ring [lindex [dict get $::plan rf ring] 3]
    set names {q3 q4 q6 q5}
    set base [min_of [lmap name $names {lindex [shape [cell_of $name] base] 1}]]
    lassign [shape [cell_of rln] ends] bottom top
    set hang [expr {$y0 - $base + [setting track_drop] + 2 * [setting track_pitch] + [centre_y $top] - [centre_y $bottom]}]
    set space [expr {max([setting ring_space], 2 * ($hang - [setting ring_gap]) - [setting tie_width])}]
    set y [expr {$ring + [setting tie_width] + $space + [setting ring_gap] - $y0}]
    set centres [row_centres {q3 q4} {q6 q5} [setting hbt_gap]]
    set box [hbt_row $names $centres $y]
    dict set ::plan quad centres $centres
    dict set ::plan quad box $box
    dict set ::plan quad ring [tie_ring {*}$box]
    dict set ::plan channel [expr {$ring + ([setting tie_width] + $space) / 2}]
}

# The collectors of each side of the RF pair join on a metal3 bar, from
# which straps rise where the bar and the emitters of its half of the quad
# overlap. Over a small transistor the cuts sit above its collector's
# middle, clear of the emitter, and the bar grows upward from there.
proc wire_quad {} {
    dict set ::plan quad tracks [base_tracks {q3 q4 q6 q5} {lop lon lon lop}]

    # Emitter pairs and their straps down to the RF collectors
    foreach pair {{q3 q4} {q6 q5}} side [dict get $::plan rf sides] {
        set left [pin [lindex $pair 0] emitter]
        set right [pin [lindex $pair 1] emitter]
        hwire metal2 [lindex $left 2] [lindex $right 0] [centre_y $left] 1.2

        set collectors [lmap unit $side {pin $unit collector}]
        set clear [expr {[lindex [pin [lindex $side 0] emitter] 3] + [setting metal_space] + [setting pad] / 2}]
        set y [expr {max([centre_y [lindex $collectors 0]], $clear)}]
        foreach collector $collectors {
            lassign $collector x0 - x1
            foreach x [spread $x0 $x1 [strap_count $x0 $x1 [setting track_pitch]]] {
                via $x $y metal1 metal3
            }
        }
        set bar_left [min_of [lmap collector $collectors {lindex $collector 0}]]
        set bar_right [max_of [lmap collector $collectors {lindex $collector 2}]]
        set bottom [expr {$y - [setting wire] / 2}]
        rect metal3 $bar_left $bottom $bar_right [expr {$bottom + [setting strap]}]

        set from [expr {max($bar_left, [lindex $left 0])}]
        set to [expr {min($bar_right, [lindex $right 2])}]
        if {$from >= $to} {
            error "the collectors of [join $side {, }] stand clear of the emitters of [join $pair { and }]"
        }
        foreach x [spread $from $to [strap_count $from $to [setting track_pitch]]] {
            via $x [centre_y $left] metal2 metal3
            vwire metal3 $x $y [centre_y $left]
        }
    }

    # Collectors up to two tracks, ifp on the lower
    set reach [max_of [lmap name {q3 q4 q6 q5} {lindex [pin $name collector] 3}]]
    set lower [expr {$reach + 0.69}]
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

# Each load stands between the two transistors of its half, over both IF tracks.
proc place_loads {} {
    set cell [cell_of rl1]
    lassign [shape $cell bbox] x0 y0 x1 y1
    lassign [dict get $::plan quad centres] q3 q4 q6 q5
    set ring [lindex [dict get $::plan quad ring] 3]
    set y [expr {$ring + [setting tie_width] / 2 + [setting space] - $y0}]
    place rl1 $cell [expr {($q3 + $q4) / 2 - ($x0 + $x1) / 2}] $y
    place rl2 $cell [expr {($q6 + $q5) / 2 - ($x0 + $x1) / 2}] $y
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

# Row lengths, top row first. Every row is odd, so that it leaves at the
# bottom over where the next row begins and every link is straight. The
# full rows come last; an even remainder stands above them as a row of one
# over a row of the rest.
proc chain_rows {units} {
    set longest [expr {($units + [setting unit_rows] - 1) / [setting unit_rows]}]
    if {$longest % 2 == 0} {
        incr longest
    }
    set rest [expr {$units % $longest}]
    set rows {}
    if {$rest % 2 == 1} {
        lappend rows $rest
    } elseif {$rest > 0} {
        lappend rows 1 [expr {$rest - 1}]
    }
    for {set row 0} {$row < $units / $longest} {incr row} {
        lappend rows $longest
    }
    return $rows
}

# Row and column of each unit. The rows snake downward; the given row
# (first or last) runs to the left.
proc chain_grid {units leftward} {
    set rows [chain_rows $units]
    set anchor [expr {$leftward eq "first" ? 0 : [llength $rows] - 1}]
    set column 0
    set cells {}
    foreach length $rows row [lsearch -all $rows *] {
        set step [expr {($row - $anchor) % 2 == 0 ? -1 : 1}]
        for {set index 0} {$index < $length} {incr index} {
            if {$index > 0} {
                incr column $step
            }
            lappend cells [list $row $column $index]
        }
    }
    set least [min_of [lmap entry $cells {lindex $entry 1}]]
    return [lmap entry $cells {lset entry 1 [expr {[lindex $entry 1] - $least}]}]
}

proc unit_pitch {cell} {
    return [expr {[cell_width $cell] + [setting unit_space]}]
}

proc chain_row_pitch {cell} {
    return [expr {[cell_height $cell] + [setting chain_row_space]}]
}

proc chain_width {prefix leftward} {
    set cell [cell_of [lindex [instances $prefix] 0]]
    set grid [chain_grid [llength [instances $prefix]] $leftward]
    set columns [expr {[max_of [lmap entry $grid {lindex $entry 1}]] + 1}]
    return [expr {($columns - 1) * [unit_pitch $cell] + [cell_width $cell]}]
}

proc chain_height {prefix} {
    set cell [cell_of [lindex [instances $prefix] 0]]
    set rows [llength [chain_rows [llength [instances $prefix]]]]
    return [expr {($rows - 1) * [chain_row_pitch $cell] + [cell_height $cell]}]
}

# Units from the origin of the top row's first column
proc place_chain {prefix x y leftward} {
    set names [instances $prefix]
    set cell [cell_of [lindex $names 0]]
    set grid [chain_grid [llength $names] $leftward]
    foreach name $names entry $grid {
        lassign $entry row column
        place $name $cell [expr {$x + $column * [unit_pitch $cell]}] [expr {$y - $row * [chain_row_pitch $cell]}]
    }
    dict set ::plan chain $prefix $grid
    return $names
}

# Each row's first unit enters at the top. In a row the links alternate
# bottom and top; a row's last unit leaves at the bottom for the row below.
proc wire_chain {prefix names} {
    set grid [dict get $::plan chain $prefix]
    for {set index 0} {$index < [llength $names] - 1} {incr index} {
        set this [lindex $names $index]
        set next [lindex $names [expr {$index + 1}]]
        lassign [lindex $grid $index] row - order
        if {[lindex $grid [expr {$index + 1}] 0] != $row} {
            set from [pin $this ends 0]
            set to [pin $next ends 1]
            rect metal1 [lindex $from 0] [lindex $to 1] [lindex $from 2] [lindex $from 3]
        } else {
            set end [expr {$order % 2}]
            set from [pin $this ends $end]
            set to [pin $next ends $end]
            rect metal1 [lindex $from 0] [lindex $from 1] [lindex $to 2] [lindex $to 3]
        }
    }
}

# LO side

# Terminations beside both rings under the quad's base tracks, and the LO
# chain above them beside the loads. The chain's last unit is at the left
# end of its bottom row, and stands left of the terminations; a chain that
# reaches down past their tops stands wholly left of them.
proc place_lo_side {} {
    set space [setting space]
    set half [expr {[setting tie_width] / 2}]
    set ring [expr {min([lindex [dict get $::plan quad ring] 0], [lindex [dict get $::plan rf ring] 0])}]
    set edge [expr {$ring - $half - $space}]
    set cell [cell_of rln]
    lassign [shape $cell ends] bottom top
    set y [expr {[lindex [dict get $::plan quad tracks] 1] - [setting track_pitch] - [centre_y $top]}]
    place rln $cell [lindex [origin_for $cell $edge 0 right] 0] $y
    place rlp $cell [lindex [origin_for $cell [expr {[lindex [bbox rln] 0] - $space}] 0 right] 0] $y

    set unit [cell_of rlo1]
    lassign [shape $unit bbox] x0 - - y1
    set terminations [lindex [bbox rlp] 0]
    set left [expr {min($edge - [chain_width rlo last], $terminations - $space - [cell_width $unit])}]
    set chain_bottom [expr {[dict get $::plan loads] + $y1 - [chain_height rlo]}]
    if {$chain_bottom < [lindex [bbox rlp] 3] + $space} {
        set left [expr {min($left, $terminations - 2 * $space - [chain_width rlo last])}]
    }
    dict set ::plan lo chain [place_chain rlo [expr {$left - $x0}] [dict get $::plan loads] last]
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

# The chain's last unit down to the far termination. A chain that stands
# lower than that end goes under its own bottom row and up beside the
# terminations.
proc wire_lo_side {} {
    lassign [dict get $::plan quad tracks] upper lower
    set right [lindex [dict get $::plan quad box] 2]

    # Terminations, lon on the lower track ending at the nearer one
    wire_terminations {rlp rln} {lop lon} [list $upper $lower] $right
    set far [pin rlp ends 0]
    set near [pin rln ends 0]

    # Chain from the supply down to blo
    set chain [dict get $::plan lo chain]
    wire_chain rlo $chain
    set first [pin [lindex $chain 0] ends 1]
    vwire metal1 [centre_x $first] [lindex $first 1] [dict get $::plan vdd]
    set last [pin [lindex $chain end] ends 0]
    set x [expr {[lindex $last 0] + 0.15}]
    set y [centre_y $far]
    if {[lindex $last 1] - [setting wide_space] - [setting wire] >= $y} {
        vwire metal1 $x $y [lindex $last 3]
        hwire metal1 $x [lindex $far 0] $y
    } else {
        set under [expr {[lindex [bbox [lindex $chain end]] 1] - 0.4}]
        set beside [expr {[lindex [bbox rlp] 0] - [setting space]}]
        vwire metal1 $x $under [lindex $last 3]
        hwire metal1 $x $beside $under
        vwire metal1 $beside $under $y
        hwire metal1 $beside [lindex $far 0] $y
    }
    dict set ::plan blo [list [expr {[lindex $near 2] - 0.3}] [centre_y $near]]
}

# RF side

# Terminations beside the RF pair under its base tracks, and the RF chain
# under them beside the bias source. The brf riser climbs between the bias
# source and the chain, clear of the ring's side, to the terminations'
# joined bottom ends; where it passes them it turns back along that line.
proc place_rf_side {} {
    set space [setting space]
    set half [expr {[setting tie_width] / 2}]
    set ring [lindex [dict get $::plan rf ring] 2]
    set edge [expr {$ring + $half + $space}]
    set cell [cell_of rtn]
    lassign [shape $cell ends] bottom top
    set y [expr {[lindex [dict get $::plan rf tracks] 1] - [setting track_pitch] - [centre_y $top]}]
    place rtn $cell [lindex [origin_for $cell $edge 0 left] 0] $y
    place rtp $cell [lindex [origin_for $cell [expr {[lindex [bbox rtn] 2] + $space}] 0 left] 0] $y

    set joined [expr {[lindex [pin rtn ends 0] 0] + 0.15}]
    set riser [expr {max([lindex [bbox mbias] 2] + 0.3, $edge, $joined)}]
    dict set ::plan rf riser $riser
    lassign [shape [cell_of rrf1] bbox] x0 - - y1
    set x [expr {max([lindex [bbox mbias] 2] + $space, $riser + [setting wire]) - $x0}]
    set y [expr {[lindex [bbox rtn] 1] - $space - $y1}]
    dict set ::plan rf chain [place_chain rrf $x $y first]
}

proc wire_rf_side {} {
    lassign [dict get $::plan rf tracks] upper lower
    set left [lindex [dict get $::plan rf box] 0]

    # Terminations, rfn on the lower track ending at the nearer one
    wire_terminations {rtp rtn} {rfp rfn} [list $upper $lower] $left
    set near [pin rtn ends 0]
    set far [pin rtp ends 0]

    # Chain from blo down to brf
    set chain [dict get $::plan rf chain]
    wire_chain rrf $chain
    set first [pin [lindex $chain 0] ends 1]
    set last [pin [lindex $chain end] ends 0]

    # blo crosses between the rings, then comes down east of the chain
    # and of the terminations
    set channel [dict get $::plan channel]
    set east [expr {max([lindex $first 2] + 0.6, [lindex [bbox rtp] 2] + [setting space])}]
    lassign [dict get $::plan blo] x y
    via $x $y metal1 metal2
    vwire metal2 $x $channel $y
    hwire metal2 $x $east $channel
    vwire metal2 $east [centre_y $first] $channel
    hwire metal2 [centre_x $first] $east [centre_y $first]
    via [centre_x $first] [centre_y $first] metal1 metal2

    # brf from the bias source under the chain to its end, and up the
    # riser to the terminations west of it. Where the wire under the chain
    # would pass the ring's side less than a metal space above the top
    # row's ground via, brf first runs along that row to the riser, so
    # that nothing on metal2 meets the vias of the tie strips beside the
    # ring.
    lassign [dict get $::plan mirror brf] x y
    set south [expr {min([lindex [bbox [lindex $chain end]] 1] - 0.4, $y)}]
    set riser [dict get $::plan rf riser]
    set clear [expr {[setting wire] / 2 + [setting metal_space] + [setting pad] / 2}]
    if {$south < [lindex [dict get $::plan mirror ties] end] + $clear} {
        hwire metal2 $x $riser $y
        set x $riser
    }
    vwire metal2 $x $south $y
    hwire metal2 $x [centre_x $last] $south
    vwire metal2 [centre_x $last] $south [centre_y $last]
    via [centre_x $last] [centre_y $last] metal1 metal2
    vwire metal2 $riser $south [centre_y $near]
    set joint [expr {min($riser, [lindex $far 2] - 0.15)}]
    if {$joint < $riser} {
        hwire metal2 $joint $riser [centre_y $near]
    }
    via $joint [centre_y $near] metal1 metal2
}

# Ground and supply

# The rings meet across the channel between them, and reach every tie strip
# under the mirror on metal3 down the RF ring's sides. A strip short of a
# side grows out to it. Where the ibias riser crosses a strip near the left
# side, the cut moves out past the riser on a metal3 stub.
proc wire_ground {} {
    lassign [dict get $::plan rf ring] left bottom right top
    lassign [dict get $::plan quad ring] quad_left quad_bottom quad_right
    set half [expr {[setting tie_width] / 2}]
    set links [list [expr {max($left, $quad_left)}] [expr {min($right, $quad_right)}]]
    foreach x $links {
        vwire metal1 $x $top $quad_bottom [setting tie_width]
    }

    lassign [dict get $::plan mirror ibias] riser low high
    set clear [expr {[setting wire] / 2 + [setting metal_space] + [setting pad] / 2}]
    set ties [dict get $::plan mirror ties]
    set cuts {}
    foreach y $ties {
        set cut $left
        if {$y > $low && $y < $high && abs($cut - $riser) < $clear} {
            set cut [expr {$riser - $clear}]
        }
        lappend cuts $cut
    }
    foreach strip [dict get $::plan mirror strips] cut $cuts {
        lassign $strip x0 x1 y
        set from [expr {min($x0, $left - $half, $cut - $half)}]
        set to [expr {max($x1, $right + $half)}]
        if {$from < $x0 || $to > $x1} {
            tie_strip $from $to $y
        }
    }
    foreach x [list $left $right] {
        via $x $bottom metal1 metal3
        foreach y $ties cut $cuts {
            if {$x == $right} {
                set cut $right
            }
            via $cut $y metal1 metal3
            if {$cut != $x} {
                hwire metal3 $cut $x $y
            }
        }
        vwire metal3 $x [lindex $ties 0] $bottom
    }
    port vss metal1 [lindex $links 0] [expr {($top + $quad_bottom) / 2}]
}

proc wire_supply {} {
    set left [lindex [bbox [lindex [dict get $::plan lo chain] 0]] 0]
    set right [lindex [bbox [lindex [dict get $::plan rf chain] 0]] 2]
    set y [dict get $::plan vdd]
    hwire metal1 $left $right $y 0.6
    port vdd metal1 [expr {($left + $right) / 2}] $y
}

# Build

# Magic's load looks for NAME.mag. On a first build it finds none, says
# "Cell NAME couldn't be read" and makes an empty cell; a stale file would
# be read and drawn over. The cell is made empty in memory first, which load
# then takes as it is.
proc build {} {
    if {![regexp {^[a-z][a-z0-9_]*$} [setting top]]} {
        error "'[setting top]' is no cell name: lower case letters, digits and _"
    }
    read_devices
    cellname create [setting top]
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
        error "Magic left [feedback count] problems in the feedback list:\n[problems]"
    }

    # Writing can add problems of its own, such as slivers where the
    # layers of overlapping cells merge. The last good GDS stays in place
    # until the new one is clean.
    set written [file rootname [setting output]].new.gds
    gds write $written
    if {[feedback count] > 0} {
        set found [problems]
        file delete $written
        error "Magic left [feedback count] problems in the feedback list while writing [setting output]:\n$found"
    }
    file rename -force $written [setting output]
}

# Each feedback entry's text and box in um. Magic prints an entry's text
# rather than return it, so the texts are read back from a saved list.
proc problems {} {
    set saved [file rootname [setting output]].feedback
    feedback save $saved
    set channel [open $saved r]
    set texts [regexp -all -inline -line {^feedback add "(.*)" \S+$} [read $channel]]
    close $channel
    if {[llength $texts] != 2 * [feedback count]} {
        return "  [feedback count] entries, but [expr {[llength $texts] / 2}] texts in $saved"
    }
    file delete $saved
    set lines {}
    for {set index 1} {$index <= [feedback count]} {incr index} {
        feedback find $index
        lappend lines "  [lindex $texts [expr {2 * $index - 1}]] at [box values] um"
    }
    return [join $lines \n]
}

if {[catch build problem]} {
    puts stderr "mixer_core.tcl: $problem"
    exit 1
}
quit -noprompt
