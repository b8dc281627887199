package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set ::auto_path [linsert $::auto_path 0 [file join $root lib]]
package require gonmix::sizes

# The range cells of the sign-off configuration are drawn from these cases.
# These tests hold each case to the drawable rule, so that a changed range
# can't leave a range cell short of the ends it was written for.

proc range_sizes {name} {
    return [::gonmix::sizes::read [file join $::root tests cases range_$name.tcl]]
}

# Keys that are not at the given end of their range
proc off_end {sizes end} {
    set found {}
    foreach {entry key range} [::gonmix::drawable::ranges] {
        lassign $range kind least greatest
        set wanted [expr {$end eq "least" ? $least : $greatest}]
        if {abs([dict get $sizes $entry $key] - $wanted) > 1e-9} {
            lappend found "$entry $key"
        }
    }
    return $found
}

proc range_end {entry key end} {
    lassign [::gonmix::drawable::range $entry $key] kind least greatest
    return [expr {$end eq "least" ? $least : $greatest}]
}

# One replica count even and the other odd
proc mixed_parity {sizes} {
    set lo [dict get $sizes lo_replica units]
    set rf [dict get $sizes rf_replica units]
    return [expr {$lo % 2 != $rf % 2}]
}

# The reference's and the RF bias source's finger widths against the
# tail's, with which they share a row
proc finger_orders {sizes} {
    set mirror [dict get $sizes mirror]
    lmap key {reference_w bias_w} {
        set difference [expr {[dict get $mirror $key] - [dict get $mirror tail_w]}]
        expr {$difference > 1e-9 ? "wider" : $difference < -1e-9 ? "narrower" : "equal"}
    }
}

# The RF pair's units, q1's against q2's
proc unit_order {sizes} {
    set difference [expr {[dict get $sizes q1 units] - [dict get $sizes q2 units]}]
    expr {$difference > 0 ? "more" : $difference < 0 ? "fewer" : "equal"}
}

# The device table that layout/devices.py writes for a sizes file
proc device_table {sizes_path} {
    close [file tempfile folder gonmix_range]
    file delete $folder
    file mkdir $folder
    set table [file join $folder devices.tcl]
    set klayout_path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]
    set status [catch {
        exec -ignorestderr env KLAYOUT_PATH=$klayout_path TCLLIBPATH=[file join $::root lib] TMPDIR=$folder \
            klayout -zz -r [file join $::root layout devices.py] \
            -rd sizes=$sizes_path -rd output=[file join $folder devices.gds] -rd table=$table 2>@1
    } message]
    if {!$status} {
        set status [catch {
            set safe [interp create -safe]
            set channel [open $table r]
            $safe eval [read $channel]
            close $channel
            $safe eval {set devices}
        } message]
        interp delete $safe
    }
    file delete -force $folder
    if {$status} {
        return -code error $message
    }
    return $message
}

# Finger counts of the tail's parts
proc tail_parts {sizes_path} {
    set devices [device_table $sizes_path]
    lmap cell [dict get $devices instances mtail] {
        if {![regexp {_ng([0-9]+)$} $cell -> fingers]} {
            error "no finger count in the cell name $cell"
        }
        set fingers
    }
}

# Length keys on an even number of their grid steps
proc even_lengths {sizes} {
    set found {}
    foreach {entry key range} [::gonmix::drawable::ranges] {
        lassign $range kind least greatest grid
        if {$kind eq "length" && round([dict get $sizes $entry $key] / $grid) % 2 == 0} {
            lappend found "$entry $key"
        }
    }
    return $found
}

test range-least {every key of range_least is at its least} -body {
    off_end [range_sizes least] least
} -result {}

test range-greatest {every key of range_greatest is at its greatest} -body {
    off_end [range_sizes greatest] greatest
} -result {}

test range-least-step-inside {a key one grid step inside its least is found} -body {
    set sizes [range_sizes least]
    dict set sizes mirror tail_w 0.31
    dict set sizes lo_replica units 2
    dict set sizes q2 units 2
    off_end $sizes least
} -result {{q2 units} {lo_replica units} {mirror tail_w}}

test range-greatest-step-inside {a key one grid step inside its greatest is found} -body {
    set sizes [range_sizes greatest]
    dict set sizes degeneration l 1.995
    dict set sizes mirror tail 99
    dict set sizes q1 units 7
    off_end $sizes greatest
} -result {{q1 units} {degeneration l} {mirror tail}}

test range-mixed-pair {range_mixed has the smallest transistors under the widest degeneration} -body {
    set sizes [range_sizes mixed]
    list [expr {[dict get $sizes q1 nx] == [range_end q1 nx least]}] \
        [expr {[dict get $sizes q2 nx] == [range_end q2 nx least]}] \
        [expr {[dict get $sizes degeneration w] == [range_end degeneration w greatest]}]
} -result {1 1 1}

test range-mixed-replicas {range_mixed has one even and one odd replica chain, so that the chain layout is built with both} -body {
    set sizes [range_sizes mixed]
    list [mixed_parity $sizes] [dict get $sizes lo_replica units] [dict get $sizes rf_replica units]
} -result {1 24 23}

test range-parity-orders {an even and an odd chain count in either order, never two alike} -body {
    set sizes [range_sizes mixed]
    lmap {lo rf} {24 23 23 24 24 22 23 21} {
        dict set sizes lo_replica units $lo
        dict set sizes rf_replica units $rf
        mixed_parity $sizes
    }
} -result {1 1 0 0}

test range-mixed-fingers {range_mixed has a reference and an RF bias source of wider fingers than the tail's} -body {
    finger_orders [range_sizes mixed]
} -result {wider wider}

test range-unequal-fingers {range_unequal has a reference and an RF bias source of narrower fingers than the tail's} -body {
    finger_orders [range_sizes unequal]
} -result {narrower narrower}

test range-finger-orders {either order of unequal finger widths is told apart from equal ones} -body {
    set sizes [range_sizes least]
    lmap {reference tail bias} {10.0 5.0 0.3 0.3 5.0 10.0 5.0 5.0 5.0} {
        dict set sizes mirror reference_w $reference
        dict set sizes mirror tail_w $tail
        dict set sizes mirror bias_w $bias
        finger_orders $sizes
    }
} -result {{wider narrower} {narrower wider} {equal equal}}

test range-mixed-units {range_mixed has fewer units of q1 than of q2, so that the layout draws a pair of unequal sides} -body {
    set sizes [range_sizes mixed]
    list [unit_order $sizes] [dict get $sizes q1 units] [dict get $sizes q2 units]
} -result {fewer 1 3}

test range-unequal-units {range_unequal has more units of q1 than of q2} -body {
    set sizes [range_sizes unequal]
    list [unit_order $sizes] [dict get $sizes q1 units] [dict get $sizes q2 units]
} -result {more 2 1}

test range-unit-orders {either order of unequal unit counts is told apart from equal ones} -body {
    set sizes [range_sizes least]
    lmap {q1 q2} {1 3 3 1 4 4} {
        dict set sizes q1 units $q1
        dict set sizes q2 units $q2
        unit_order $sizes
    }
} -result {fewer more equal}

test range-mixed-tail {range_mixed has a tail that is drawn in unequal parts} -constraints kit -body {
    set parts [tail_parts [file join $root tests cases range_mixed.tcl]]
    list [expr {[llength $parts] > 1}] [expr {[tcl::mathfunc::max {*}$parts] > [tcl::mathfunc::min {*}$parts]}] \
        [tcl::mathop::+ {*}$parts] [dict get [range_sizes mixed] mirror tail]
} -result {1 1 67 67}

test range-odd-lengths {every length of range_odd is an odd number of its grid steps} -body {
    even_lengths [range_sizes odd]
} -result {}

test range-odd-even-found {lengths on an even number of steps are found, and odd ones are not} -body {
    set sizes [range_sizes odd]
    dict set sizes load w 1.01
    dict set sizes mirror l 1.0
    dict set sizes mirror tail_w 4.98
    dict set sizes degeneration l 0.515
    even_lengths $sizes
} -result {{load w} {mirror l} {mirror tail_w}}

# A tail active an odd number of 5 nm steps wide can't be centred on the
# grid, which is what range_odd draws.
test range-odd-tail-active {range_odd's tail is one part whose active is an odd number of 5 nm steps wide} -constraints kit -body {
    set devices [device_table [file join $root tests cases range_odd.tcl]]
    set parts [dict get $devices instances mtail]
    lassign [dict get $devices cells [lindex $parts 0] active] x0 - x1
    list [llength $parts] [expr {round(($x1 - $x0) / 0.005) % 2}]
} -result {1 1}

test range-missing {a missing range case stops the test} -body {
    range_sizes absent
} -returnCodes error -match glob -result {*cannot read the sizes file}

test range-garbled {a garbled sizes file stops the tail count} -constraints kit -body {
    tail_parts [file join $root tests cases sizes_garbled.tcl]
} -returnCodes error -match glob -result {*garbled*}

# Every case is a cell that the Makefile builds and sign-off checks
test range-cells {each range case has its cell in signoff/mixer.toml} -body {
    set channel [open [file join $root signoff mixer.toml] r]
    set configuration [read $channel]
    close $channel
    set missing {}
    foreach path [lsort [glob [file join $root tests cases range_*.tcl]]] {
        set cell mixer_[file rootname [file tail $path]]
        set entry [join [list "name = \"$cell\"" "layout = \"build/$cell/$cell.gds\"" \
            "schematic = \"build/$cell/$cell.spice\""] \n]
        if {[string first $entry $configuration] < 0} {
            lappend missing $cell
        }
    }
    set missing
} -result {}

test range-first-line {each range case says what it is on its first line} -body {
    set unsaid {}
    foreach path [lsort [glob [file join $root tests cases range_*.tcl]]] {
        set channel [open $path r]
        gets $channel line
        close $channel
        if {![string match {# Range case: *} $line]} {
            lappend unsaid [file tail $path]
        }
    }
    set unsaid
} -result {}

cleanupTests
