package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set ::auto_path [linsert $::auto_path 0 [file join $root lib]]
package require gonmix::sizes

proc case {name} {
    return [file join $::root tests cases sizes_$name.tcl]
}

# Refused files, at the line of the entry or of the failing command, or
# with no line when the refusal belongs to the whole file
foreach {name line message} {
    missing_q4 - {no entry for q4}
    garbled 4 {garbled: missing close-brace}
    entry_not_list 12 {degeneration is not a list of key and value}
    not_number 11 {load w is not a length in um: '1,0'}
    nx_hex 5 {q1 nx is not a whole number: '0x8'}
    units_fraction 15 {lo_replica units is not a whole number: '2.5'}
    unknown_key 5 {q1 has an unknown key 'mx'; its keys are nx, units}
    load_no_length 11 {load has no l}
    rppd_short 12 {degeneration l 0.49 um is below the drawable 0.5 to 2.0 um}
    nx_eleven 7 {q3 nx 11 is outside the drawable 1 to 10}
    mirror_short 17 {mirror l 0.99 um is below the drawable 1.0 to 4.0 um}
    mirror_old_width 17 {mirror has an unknown key 'w'; its keys are l, reference, reference_w, tail, tail_w, bias, bias_w}
    reference_w_missing 17 {mirror has no reference_w}
    reference_w_garbled 17 {mirror reference_w is not a length in um: '10,0'}
    reference_w_under 17 {mirror reference_w 0.29 um is below the drawable 0.3 to 10.0 um}
    reference_w_over 17 {mirror reference_w 10.01 um is above the drawable 0.3 to 10.0 um}
    reference_w_off_grid 17 {mirror reference_w 5.005 um is off the 10 nm grid}
    tail_w_missing 17 {mirror has no tail_w}
    tail_w_garbled 17 {mirror tail_w is not a length in um: '10.0u'}
    tail_w_under 17 {mirror tail_w 0.29 um is below the drawable 0.3 to 10.0 um}
    tail_w_over 17 {mirror tail_w 10.01 um is above the drawable 0.3 to 10.0 um}
    tail_w_off_grid 17 {mirror tail_w 5.005 um is off the 10 nm grid}
    bias_w_missing 17 {mirror has no bias_w}
    bias_w_garbled 17 {mirror bias_w is not a length in um: '5e0'}
    bias_w_under 17 {mirror bias_w 0.29 um is below the drawable 0.3 to 10.0 um}
    bias_w_over 17 {mirror bias_w 10.01 um is above the drawable 0.3 to 10.0 um}
    bias_w_off_grid 17 {mirror bias_w 5.005 um is off the 10 nm grid}
    replica_zero 15 {lo_replica units 0 is outside the drawable 1 to 40}
    replica_over 16 {rf_replica units 41 is outside the drawable 1 to 40}
    q1_units_missing 5 {q1 has no units}
    q2_units_missing 6 {q2 has no units}
    q1_units_garbled 5 {q1 units is not a whole number: '0x4'}
    q2_units_garbled 6 {q2 units is not a whole number: '4.0'}
    q1_units_zero 5 {q1 units 0 is outside the drawable 1 to 8}
    q2_units_zero 6 {q2 units 0 is outside the drawable 1 to 8}
    q1_units_nine 5 {q1 units 9 is outside the drawable 1 to 8}
    q2_units_nine 6 {q2 units 9 is outside the drawable 1 to 8}
    quad_units 7 {q3 has an unknown key 'units'; its keys are nx}
    repeated_entry 12 {load is given a second time, first at line 11}
    repeated_key 11 {load has l twice}
    exec 4 {garbled: invalid command name "exec"}
    no_variable - {no variable sizes}
    odd_list - {sizes is not a list of key and value}
    break - {garbled: the file ends with return code 3}
    return_error - {garbled: sizes withdrawn}
    set_renamed - {garbled: invalid command name "set"}
    built - {q3 nx 11 is outside the drawable 1 to 10 (we find no line for q3 in the file)}
    repeated_entry_built - {load is given a second time (we find no line for load in the file)}
    line_multiline 13 {q3 nx 11 is outside the drawable 1 to 10}
    line_shared 6 {q3 nx 11 is outside the drawable 1 to 10}
    line_split - {q2 units 9 is outside the drawable 1 to 8 (we find no line for q2 in the file)}
    line_name_alone - {q3 nx 11 is outside the drawable 1 to 10 (we find no line for q3 in the file)}
} {
    set where [case $name]
    if {$line ne "-"} {
        append where :$line
    }
    test sizes-refuses-$name "a sizes file with $name is refused" -body {
        ::gonmix::sizes::read [case $name]
    } -returnCodes error -result "$where: $message"
}

test sizes-unknown-entry {an unknown entry is refused at its line with the valid entries} -body {
    ::gonmix::sizes::read [case unknown]
} -returnCodes error -result "[case unknown]:11: unknown entry 'q7'; the entries are\
    q1, q2, q3, q4, q5, q6, load, degeneration, rf_termination, lo_termination,\
    lo_replica, rf_replica, mirror"

# File system from a sizes file
# The case deletes a relative path, so the test runs it in a folder of its own.
test sizes-file-delete {a sizes file that deletes a file is refused and the file is kept} -setup {
    close [file tempfile folder gonmix_sizes]
    file delete $folder
    file mkdir $folder
    set victim [file join $folder sizes_file_delete.victim]
    close [open $victim w]
    set before [pwd]
    cd $folder
} -body {
    set status [catch {::gonmix::sizes::read [case file_delete]} message]
    list $status $message [file exists $victim]
} -cleanup {
    cd $before
    file delete -force $folder
} -result [list 1 "[case file_delete]:4: garbled: invalid command name \"file\"" 1]

test sizes-missing-file {a missing sizes file is refused} -body {
    ::gonmix::sizes::read [case no_such_case]
} -returnCodes error -result "[case no_such_case]: cannot read the sizes file"

test sizes-error-code {a refusal carries the sizes error code} -body {
    catch {::gonmix::sizes::read [case nx_eleven]} message options
    dict get $options -errorcode
} -result {GONMIX SIZES}

# Accepted files
test sizes-first-cut {the first cut is read as written} -body {
    set sizes [::gonmix::sizes::read [case first_cut]]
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

test sizes-return {a return at the top of the file ends it, and the lines after it are not run} -body {
    dict get [::gonmix::sizes::read [case return]] q3
} -result {nx 4}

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
