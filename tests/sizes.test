package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set ::auto_path [linsert $::auto_path 0 [file join $root lib]]
package require gonmix::sizes

proc case {name} {
    return [file join $::root tests cases sizes_$name.tcl]
}

# Refused files
foreach {name pattern} {
    missing_q4 {*: no entry for q4}
    garbled {*: garbled: *}
    entry_not_list {*: degeneration is not a list of key and value}
    not_number {*: load w is not a length in um: '1,0'}
    nx_hex {*: q1 nx is not a whole number: '0x8'}
    units_fraction {*: lo_replica units is not a whole number: '2.5'}
    unknown_key {*: q1 has an unknown key 'mx'; its keys are nx, units}
    load_no_length {*: load has no l}
    rppd_short {*: degeneration l 0.49 um is below the drawable 0.5 to 2.0 um}
    nx_eleven {*: q3 nx 11 is outside the drawable 1 to 10}
    mirror_short {*: mirror l 0.99 um is below the drawable 1.0 to 4.0 um}
    mirror_old_width {*: mirror has an unknown key 'w'; its keys are l, reference, reference_w, tail, tail_w, bias, bias_w}
    reference_w_missing {*: mirror has no reference_w}
    reference_w_garbled {*: mirror reference_w is not a length in um: '10,0'}
    reference_w_under {*: mirror reference_w 0.29 um is below the drawable 0.3 to 10.0 um}
    reference_w_over {*: mirror reference_w 10.01 um is above the drawable 0.3 to 10.0 um}
    reference_w_off_grid {*: mirror reference_w 5.005 um is off the 10 nm grid}
    tail_w_missing {*: mirror has no tail_w}
    tail_w_garbled {*: mirror tail_w is not a length in um: '10.0u'}
    tail_w_under {*: mirror tail_w 0.29 um is below the drawable 0.3 to 10.0 um}
    tail_w_over {*: mirror tail_w 10.01 um is above the drawable 0.3 to 10.0 um}
    tail_w_off_grid {*: mirror tail_w 5.005 um is off the 10 nm grid}
    bias_w_missing {*: mirror has no bias_w}
    bias_w_garbled {*: mirror bias_w is not a length in um: '5e0'}
    bias_w_under {*: mirror bias_w 0.29 um is below the drawable 0.3 to 10.0 um}
    bias_w_over {*: mirror bias_w 10.01 um is above the drawable 0.3 to 10.0 um}
    bias_w_off_grid {*: mirror bias_w 5.005 um is off the 10 nm grid}
    replica_zero {*: lo_replica units 0 is outside the drawable 1 to 40}
    replica_over {*: rf_replica units 41 is outside the drawable 1 to 40}
    q1_units_missing {*: q1 has no units}
    q2_units_missing {*: q2 has no units}
    q1_units_garbled {*: q1 units is not a whole number: '0x4'}
    q2_units_garbled {*: q2 units is not a whole number: '4.0'}
    q1_units_zero {*: q1 units 0 is outside the drawable 1 to 8}
    q2_units_zero {*: q2 units 0 is outside the drawable 1 to 8}
    q1_units_nine {*: q1 units 9 is outside the drawable 1 to 8}
    q2_units_nine {*: q2 units 9 is outside the drawable 1 to 8}
    quad_units {*: q3 has an unknown key 'units'; its keys are nx}
} {
    test sizes-refuses-$name "a sizes file with $name is refused" -body {
        ::gonmix::sizes::read [case $name]
    } -returnCodes error -match glob -result $pattern
}

test sizes-unknown-entry {an unknown entry is refused with the valid entries} -body {
    ::gonmix::sizes::read [case unknown]
} -returnCodes error -result "[case unknown]: unknown entry 'q7'; the entries are\
    q1, q2, q3, q4, q5, q6, load, degeneration, rf_termination, lo_termination,\
    lo_replica, rf_replica, mirror"

test sizes-missing-file {a missing sizes file is refused} -body {
    ::gonmix::sizes::read [case no_such_case]
} -returnCodes error -match glob -result {*: cannot read the sizes file}

test sizes-error-code {a refusal carries the sizes error code} -body {
    catch {::gonmix::sizes::read [case nx_eleven]} message options
    dict get $options -errorcode
} -result {GONMIX SIZES}

# Accepted files
test sizes-first-cut {the first cut is read as written} -body {
    set sizes [::gonmix::sizes::read [file join $root designs mixer sizes.tcl]]
    list [dict get $sizes q1] [dict get $sizes q2] [dict get $sizes q3] [dict get $sizes load] [dict get $sizes mirror]
} -result {{nx 2 units 4} {nx 2 units 4} {nx 4} {w 1.0 l 1.5} {l 1.0 reference 1 reference_w 10.0 tail 34 tail_w 10.0 bias 1 bias_w 5.0}}

test sizes-finger-least {mirror fingers at the kit's least width are taken} -body {
    set mirror [dict get [::gonmix::sizes::read [case finger_least]] mirror]
    lmap key {reference_w tail_w bias_w} {dict get $mirror $key}
} -result {0.3 0.3 0.3}

test sizes-at-limits {sizes on the edge of the drawable range are taken} -body {
    set sizes [::gonmix::sizes::read [case at_limits]]
    list [dict get $sizes q1] [dict get $sizes q2] [dict get $sizes q5] [dict get $sizes q6] [dict get $sizes degeneration]
} -result {{nx 1 units 8} {nx 10 units 1} {nx 10} {nx 1} {w 0.5 l 0.5}}

# Unit rows of the RF pair
proc pair_rows {name} {
    set rows [::gonmix::sizes::devices [::gonmix::sizes::read [case $name]]]
    lmap row $rows {
        if {![string match {q[12]*} [lindex $row 0]]} continue
        lrange $row 0 1
    }
}

test sizes-units-unequal {q1 in three units and q2 in one give three rows q1_N and one row q2} -body {
    pair_rows units_unequal
} -result {{q1_1 npn13G2} {q1_2 npn13G2} {q1_3 npn13G2} {q2 npn13G2}}

test sizes-units-unequal-swapped {q1 in one unit and q2 in three give one row q1 and three rows q2_N} -body {
    pair_rows units_unequal_swapped
} -result {{q1 npn13G2} {q2_1 npn13G2} {q2_2 npn13G2} {q2_3 npn13G2}}

cleanupTests
