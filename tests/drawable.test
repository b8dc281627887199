package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set ::auto_path [linsert $::auto_path 0 [file join $root lib]]
package require gonmix::drawable
package require json

# The ranges as the tests expect them, written out apart from the rule
set expected_ranges {
    q1 nx {whole 1 10}
    q1 units {whole 1 8}
    q2 nx {whole 1 10}
    q2 units {whole 1 8}
    q3 nx {whole 1 10}
    q4 nx {whole 1 10}
    q5 nx {whole 1 10}
    q6 nx {whole 1 10}
    load w {length 0.5 2.0 0.005}
    load l {length 0.5 4.0 0.005}
    degeneration w {length 0.5 10.0 0.005}
    degeneration l {length 0.5 2.0 0.005}
    rf_termination w {length 0.5 10.0 0.005}
    rf_termination l {length 0.5 2.0 0.005}
    lo_termination w {length 0.5 10.0 0.005}
    lo_termination l {length 0.5 2.0 0.005}
    lo_replica units {whole 1 40}
    rf_replica units {whole 1 40}
    mirror l {length 1.0 4.0 0.005}
    mirror reference {whole 1 8}
    mirror reference_w {length 0.3 10.0 0.01}
    mirror tail {whole 1 100}
    mirror tail_w {length 0.3 10.0 0.01}
    mirror bias {whole 1 8}
    mirror bias_w {length 0.3 10.0 0.01}
}

test drawable-ranges {the rule holds the expected ranges} -body {
    expr {[list {*}[::gonmix::drawable::ranges]] eq [list {*}$expected_ranges]}
} -result 1

# Each edge of each range: the limit is taken, one grid step past it is not
proc step_past {value step} {
    return [format %.3f [expr {$value + $step}]]
}

foreach {entry key range} $expected_ranges {
    lassign $range kind least greatest grid
    set step [expr {$kind eq "whole" ? 1 : $grid}]
    foreach {value accepted} [list \
        $least 1 $greatest 1 \
        [expr {$kind eq "whole" ? $least - 1 : [step_past $least -$step]}] 0 \
        [expr {$kind eq "whole" ? $greatest + 1 : [step_past $greatest $step]}] 0] {
        test drawable-edge-$entry-$key-$value "$entry $key $value at the edge of its range" -body {
            expr {[::gonmix::drawable::refusal $entry $key $value] eq ""}
        } -result $accepted
    }
}

test drawable-grid-rppd {an rppd length off the 5 nm grid is refused} -body {
    ::gonmix::drawable::check degeneration w 8.0025
} -returnCodes error -result {degeneration w 8.0025 um is off the 5 nm grid}

test drawable-grid-rppd-on {an rppd length on the 5 nm grid is taken} -body {
    ::gonmix::drawable::check degeneration w 8.005
} -result 8.005

foreach key {reference_w tail_w bias_w} {
    test drawable-grid-finger-$key "a $key off the 10 nm grid is refused" -body {
        ::gonmix::drawable::check mirror $key 5.005
    } -returnCodes error -result "mirror $key 5.005 um is off the 10 nm grid"

    test drawable-grid-finger-$key-on "a $key on the 10 nm grid is taken" -body {
        ::gonmix::drawable::check mirror $key 5.01
    } -result 5.01
}

foreach {name entry key value} {
    hex q1 nx 0x8
    exponent q1 nx 1e1
    octal_like q1 nx 08
    signed q1 nx +8
    empty q1 nx {}
    units_hex q1 units 0x4
    units_fraction q2 units 4.0
    units_signed q2 units +4
    length_exponent load w 1e0
    length_signed load w +1.0
    length_comma load w 1,0
    length_bare_point load w 1.
} {
    test drawable-garbled-$name "$entry $key '$value' is refused as no number" -body {
        ::gonmix::drawable::refusal $entry $key $value
    } -match glob -result "$entry $key is not a *: '$value'"
}

test drawable-unknown-key {a key with no range is an error} -body {
    ::gonmix::drawable::refusal load x 1.0
} -returnCodes error -result {no drawable range for load x}

test drawable-quad-units {the quad has no units} -body {
    ::gonmix::drawable::refusal q3 units 1
} -returnCodes error -result {no drawable range for q3 units}

# The kit's own limits, from the PCell library's technology file
proc kit_limits {} {
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout python \
        sg13g2_pycell_lib sg13g2_tech.json]
    set channel [open $path r]
    set limits [dict get [::json::json2dict [read $channel]] techParams]
    close $channel
    return $limits
}

proc microns {value} {
    if {![regexp {^([0-9.]+)u$} $value -> number]} {
        error "'$value' is not in um"
    }
    return $number
}

test drawable-kit-npn {the Nx range is the kit's npn13G2 range} -constraints kit -body {
    set kit [kit_limits]
    list [lrange [::gonmix::drawable::range q1 nx] 1 2] \
        [dict get $kit npn13G2_minNX] [dict get $kit npn13G2_maxNX]
} -result {{1 10} 1 10}

test drawable-kit-rppd {no rppd range starts under the kit's least width or length} -constraints kit -body {
    set kit [kit_limits]
    set under {}
    foreach entry {load degeneration rf_termination lo_termination} {
        foreach {key limit} {w rppd_minW l rppd_minL} {
            set least [lindex [::gonmix::drawable::range $entry $key] 1]
            if {$least < [microns [dict get $kit $limit]] - 1e-9} {
                lappend under $entry $key
            }
        }
    }
    set under
} -result {}

test drawable-kit-mos {the mirror stays within the kit's sg13_hv_nmos limits} -constraints kit -body {
    set kit [kit_limits]
    set within {}
    foreach key {reference_w tail_w bias_w} {
        lappend within \
            [expr {[lindex [::gonmix::drawable::range mirror $key] 1] >= [microns [dict get $kit nmosHV_minW]]}] \
            [expr {[lindex [::gonmix::drawable::range mirror $key] 2] <= [microns [dict get $kit nmosHV_maxW]]}]
    }
    lappend within \
        [expr {[lindex [::gonmix::drawable::range mirror l] 1] >= [microns [dict get $kit nmosHV_minL]]}] \
        [expr {[lindex [::gonmix::drawable::range mirror l] 2] <= [microns [dict get $kit nmosHV_maxL]]}]
    foreach key {reference tail bias} {
        lappend within [expr {[lindex [::gonmix::drawable::range mirror $key] 2] <= [dict get $kit nmosHV_maxNG]}]
    }
    set within
} -result {1 1 1 1 1 1 1 1 1 1 1}

cleanupTests
