package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set dft_script [file join $root benches dft.tcl]
source $dft_script

set pi [expr {acos(-1)}]
set dft_scratch {}

# Each expected figure is a value and a relative tolerance, with 0 for an
# exact match. A result that is no number never matches.
proc near_match {expected actual} {
    if {[llength $expected] != 2 * [llength $actual]} {
        return 0
    }
    foreach {value tolerance} $expected figure $actual {
        if {![string is double -strict $figure]
                || [catch {expr {abs($figure - $value) <= $tolerance * abs($value)}} close]
                || !$close} {
            return 0
        }
    }
    return 1
}
customMatch near near_match

proc dft_case {name} {
    return [file join $::root tests cases dft_$name.dat]
}

proc scratch_folder {} {
    close [file tempfile path gonmix_dft]
    file delete $path
    file mkdir $path
    lappend ::dft_scratch $path
    return $path
}

# Sum of a DC level and sines {amplitude frequency phase ...} at each time
proc tones {time dc lines} {
    set values {}
    foreach t $time {
        set x $dc
        foreach {amplitude frequency phase} $lines {
            set x [expr {$x + $amplitude * sin(2 * $::pi * $frequency * $t + $phase)}]
        }
        lappend values $x
    }
    return $values
}

# A waveform as read_waveform returns it, count samples from first at step,
# each column given as {dc {amplitude frequency phase ...}}
proc waveform_of {first step count columns} {
    set time {}
    for {set n 0} {$n < $count} {incr n} {
        lappend time [expr {$first + $n * $step}]
    }
    set waveform [dict create time $time]
    dict for {name spec} $columns {
        dict set waveform $name [tones $time {*}$spec]
    }
    return $waveform
}

# The short record most cases use, 4 ns kept of 5 ns at 0.5 ps (N = 8000,
# bins 250 MHz apart), sampled from the record's start with the end point
proc short_kept {columns} {
    return [::gonmix::dft::window [waveform_of 1e-9 0.5e-12 8001 $columns] 4e-9 5e-9]
}

# Written as ngspice's wrdata writes with wr_singlescale and wr_vecnames
proc write_dat {path waveform} {
    set channel [open $path w]
    set names [dict keys $waveform]
    set columns [dict values $waveform]
    puts $channel " [join $names {               }]"
    set count [llength [lindex $columns 0]]
    for {set n 0} {$n < $count} {incr n} {
        set row {}
        foreach column $columns {
            append row [format " %.10e" [lindex $column $n]]
        }
        puts $channel "$row "
    }
    close $channel
}

# Runs the post script as sign-off does, with only the given SIGNOFF_
# variables set, and returns its exit code, stdout lines and stderr lines.
proc run_post {arguments folder settings} {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    if {$folder ne {}} {
        set ::env(SIGNOFF_DIR) $folder
    }
    dict for {name value} $settings {
        set ::env(SIGNOFF_$name) $value
    }
    set capture [scratch_folder]
    set out [file join $capture stdout]
    set err [file join $capture stderr]
    set status [catch {exec [info nameofexecutable] $::dft_script {*}$arguments >$out 2>$err} message options]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $saved

    if {$status == 0} {
        set code 0
    } elseif {[lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        set code [lindex [dict get $options -errorcode] 2]
    } else {
        return -options $options $message
    }
    set lines {}
    foreach path [list $out $err] {
        set channel [open $path r]
        lappend lines [split [string trimright [read $channel] \n] \n]
        close $channel
    }
    return [list $code {*}$lines]
}

set conv_settings {FRF 24.1e9 FLO 24e9 RLOAD_DIFF 2000}
set idle_settings {FLO 24e9 RLOAD_DIFF 2000}

# The record of a bench as dft.tcl sets it, here on a 5 ps grid so that a
# case runs fast, with the end point
proc bench_waveform {bench columns {entry {}}} {
    if {$entry eq {}} {
        set entry [::gonmix::dft::record_of $bench]
    }
    set count [expr {round([dict get $entry record] / 5e-12) + 1}]
    return [waveform_of [dict get $entry settle] 5e-12 $count $columns]
}

# A conv record as the bench writes it. Every IF line has gain 4 over its
# RF line, less a single pole. The RF line at the offset missing, if given,
# is left out.
proc conv_folder {pole {missing {}} {entry {}}} {
    set offsets {0.1e9 0.5e9 1e9 2e9 3e9 4e9 6e9 8e9}
    set vrf_lines {}
    set vif_lines {}
    set phase 0.3
    foreach offset $offsets {
        if {$missing eq {} || $offset != $missing} {
            lappend vrf_lines 4e-3 [expr {24e9 + $offset}] $phase
        }
        lappend vif_lines [expr {16e-3 / sqrt(1 + ($offset / $pole) ** 2)}] $offset [expr {$phase + 1.1}]
        set phase [expr {$phase + 0.7}]
    }
    # LO and RF feedthrough on their own bins
    lappend vif_lines 2e-3 24e9 0.2 1e-3 24.1e9 0.9
    set folder [scratch_folder]
    write_dat [file join $folder conv.dat] [bench_waveform conv [list vif [list -0.05 $vif_lines] vrf [list 0.0 $vrf_lines]] $entry]
    return $folder
}

# DFT

test dft-amplitude-on-bin {a 0.25 V sine on bin 40 reads 0.25 V within 0.1 %} -body {
    set kept [short_kept {x {0.7 {0.25 10e9 0.4 0.1 12.5e9 1.0}}}]
    list [::gonmix::dft::amplitude $kept x 10e9]
} -match near -result {0.25 1e-3}

test dft-amplitude-bin-one {a tone on the lowest bin is read} -body {
    set kept [short_kept {x {0.7 {0.25 250e6 0.4}}}]
    list [::gonmix::dft::amplitude $kept x 250e6]
} -match near -result {0.25 1e-3}

test dft-refuses-dc {a frequency of 0 is no tone} -body {
    set kept [short_kept {x {0.7 {0.25 250e6 0.4}}}]
    ::gonmix::dft::amplitude $kept x 0
} -returnCodes error -match glob -result {*is no tone}

test dft-amplitude-under-nyquist {a tone on bin N/2 - 1 is read} -body {
    set kept [short_kept {x {0.0 {0.25 999.75e9 0.4}}}]
    list [::gonmix::dft::amplitude $kept x 999.75e9]
} -match near -result {0.25 1e-3}

test dft-refuses-nyquist {a tone on bin N/2 is refused} -body {
    set kept [short_kept {x {0.0 {0.25 1000e9 0.4}}}]
    ::gonmix::dft::amplitude $kept x 1000e9
} -returnCodes error -match glob -result {too few samples for *}

# A real tone A sin(2 pi kt n / N + phi) read at bin k gives
# A / N |exp(j phi) D(kt - k) - exp(-j phi) D(-(kt + k))|, where
# D(nu) = exp(j pi nu (N - 1) / N) sin(pi nu) / sin(pi nu / N) is the
# Dirichlet kernel. Half a bin off, the first term alone is near 2 A / pi.
proc leakage {amplitude tone_bin bin phase count} {
    set real 0.0
    set imaginary 0.0
    foreach nu [list [expr {$tone_bin - $bin}] [expr {-($tone_bin + $bin)}]] sign {1 -1} {
        set magnitude [expr {sin($::pi * $nu) / sin($::pi * $nu / $count)}]
        set angle [expr {$::pi * $nu * ($count - 1) / $count + $sign * $phase}]
        set real [expr {$real + $sign * $magnitude * cos($angle)}]
        set imaginary [expr {$imaginary + $sign * $magnitude * sin($angle)}]
    }
    return [expr {$amplitude / $count * hypot($real, $imaginary)}]
}

foreach {name bin} {lower 40 upper 41} {
    test dft-leakage-$name "a tone at bin 40.5 leaks into bin $bin as the Dirichlet kernel says" -body {
        set kept [::gonmix::dft::window [waveform_of 0 0.5e-12 8001 {x {0.0 {1.0 10.125e9 0.6}}}] 4e-9 4e-9]
        set measured [::gonmix::dft::amplitude $kept x [expr {$bin * 250e6}]]
        list $measured [expr {$measured / [leakage 1.0 40.5 $bin 0.6 8000]}]
    } -match near -result [list [expr {2 / $pi}] 0.02 1.0 1e-6]
}

test dft-refuses-off-bin {a tone 2e-6 of a bin off the grid is refused} -body {
    set kept [short_kept {x {0.0 {0.25 10e9 0.4}}}]
    ::gonmix::dft::amplitude $kept x [expr {10e9 + 2e-6 * 250e6}]
} -returnCodes error -result {1.00000005e+10 Hz is not on a bin of the 4e-09 s record}

test dft-amplitude-near-bin {a frequency 0.5e-6 of a bin off the grid is taken as on it} -body {
    set kept [short_kept {x {0.0 {0.25 10e9 0.4}}}]
    list [::gonmix::dft::amplitude $kept x [expr {10e9 + 0.5e-6 * 250e6}]]
} -match near -result {0.25 1e-3}

# Window

# A start-up step, a burst on the tone and a decaying transient lie before
# the kept window. One kept sample of the burst would move the figure
# by up to about 0.5 %.
test dft-window-drops-transient {a start-up transient before the window leaves the figure unchanged} -body {
    set waveform [waveform_of 0 0.5e-12 10001 {x {0.0 {0.25 10e9 0.4}}}]
    set values {}
    foreach t [dict get $waveform time] x [dict get $waveform x] {
        set x [expr {$x + 1.5 * exp(-$t / 0.05e-9) * sin(2 * $pi * 10.3e9 * $t)}]
        if {$t < 1e-9 - 0.25e-12} {
            set x [expr {$x + 2.0 + 3.0 * sin(2 * $pi * 10e9 * $t)}]
        }
        lappend values $x
    }
    dict set waveform x $values
    set kept [::gonmix::dft::window $waveform 4e-9 5e-9]
    list [::gonmix::dft::amplitude $kept x 10e9] [llength [dict get $kept column x]] \
        [lindex [dict get $kept column x] 0]
} -match near -result [list 0.25 1e-3 8000 0 [expr {0.25 * sin(0.4)}] 1e-6]

test dft-window-end-point {the end point is dropped, so a record with or without it reads the same} -body {
    set columns {x {0.0 {0.25 10e9 0.4 0.5 1e12 0.0}}}
    set with [::gonmix::dft::window [waveform_of 1e-9 0.5e-12 8001 $columns] 4e-9 5e-9]
    set without [::gonmix::dft::window [waveform_of 1e-9 0.5e-12 8000 $columns] 4e-9 5e-9]
    list [dict get $with samples] [dict get $without samples] \
        [expr {[::gonmix::dft::amplitude $with x 10e9] - [::gonmix::dft::amplitude $without x 10e9]}]
} -result {8000 8000 0.0}

test dft-window-start-within-tolerance {a first sample 0.5 % of a step after the start is taken} -body {
    set kept [::gonmix::dft::window [waveform_of [expr {1e-9 + 0.005 * 0.5e-12}] 0.5e-12 8001 {x {0.0 {0.25 10e9 0.4}}}] 4e-9 5e-9]
    list [dict get $kept samples]
} -result 8000

test dft-window-refuses-late-start {a first sample 2 % of a step after the start is refused} -body {
    ::gonmix::dft::window [waveform_of [expr {1e-9 + 0.02 * 0.5e-12}] 0.5e-12 8001 {x {0.0 {0.25 10e9 0.4}}}] 4e-9 5e-9
} -returnCodes error -match glob -result {the samples start at *, after the record's start at *}

# With the grid 0.3 of a step early, the nearest sample to the start lies
# before it, so a window rounded to the nearest sample would keep one
# sample of the start-up.
test dft-window-refuses-start-between-samples {a grid that misses the record's start is refused} -body {
    ::gonmix::dft::window [waveform_of [expr {1e-9 - 0.3 * 0.5e-12}] 0.5e-12 8001 {x {0.0 {0.25 10e9 0.4}}}] 4e-9 5e-9
} -returnCodes error -result {the record's start at 1e-09 s falls between samples, which would keep one from before it}

test dft-window-refuses-short {samples that end a step before the record's last are refused} -body {
    ::gonmix::dft::window [waveform_of 1e-9 0.5e-12 7999 {x {0.0 {0.25 10e9 0.4}}}] 4e-9 5e-9
} -returnCodes error -match glob -result {the samples end at *, not at the record's end at 5e-09 s}

test dft-window-refuses-long {samples that run a step past the record's end are refused} -body {
    ::gonmix::dft::window [waveform_of 1e-9 0.5e-12 8002 {x {0.0 {0.25 10e9 0.4}}}] 4e-9 5e-9
} -returnCodes error -match glob -result {the samples end at *, not at the record's end at 5e-09 s}

foreach {name shift result} {
    jitter-within-tolerance 0.005 {8000}
    refuses-non-uniform 0.02 {samples not uniform: sample 4000 at *}
} {
    test dft-window-$name "one sample moved by $shift of a step" -body {
        set waveform [waveform_of 1e-9 0.5e-12 8001 {x {0.0 {0.25 10e9 0.4}}}]
        dict set waveform time [lreplace [dict get $waveform time] 4000 4000 [expr {1e-9 + (4000 + $shift) * 0.5e-12}]]
        dict get [::gonmix::dft::window $waveform 4e-9 5e-9] samples
    } -returnCodes [expr {$shift > 0.01}] -match glob -result $result
}

test dft-window-refuses-partial-step {a record that is no whole number of steps is refused} -body {
    ::gonmix::dft::window [waveform_of 1e-9 0.6e-12 6668 {x {0.0 {0.25 10e9 0.4}}}] 4e-9 5e-9
} -returnCodes error -result {the record of 4e-09 s is no whole number of 6e-13 s steps}

test dft-window-refuses-one-sample {a single sample is refused} -body {
    ::gonmix::dft::window [dict create time {1e-9} x {0.5}] 4e-9 5e-9
} -returnCodes error -result {too few samples: 1}

# Time that does not advance
test dft-window-refuses-repeated-time {two samples at the same time are refused} -body {
    ::gonmix::dft::window [dict create time {5e-9 5e-9} x {0.5 0.5}] 4e-9 5e-9
} -returnCodes error -result {time does not advance}

test dft-window-refuses-falling-time {a record in falling time is refused} -body {
    set waveform [waveform_of 1e-9 0.5e-12 8001 {x {0.0 {0.25 10e9 0.4}}}]
    dict set waveform time [lreverse [dict get $waveform time]]
    ::gonmix::dft::window $waveform 4e-9 5e-9
} -returnCodes error -result {time does not advance}

test dft-window-refuses-one-repeated-time {one sample at the time of the one before is refused} -body {
    set waveform [waveform_of 1e-9 0.5e-12 8001 {x {0.0 {0.25 10e9 0.4}}}]
    dict set waveform time [lreplace [dict get $waveform time] 4000 4000 [lindex [dict get $waveform time] 3999]]
    ::gonmix::dft::window $waveform 4e-9 5e-9
} -returnCodes error -match glob -result {samples not uniform: sample 4000 at *}

# Column length
foreach {name column figure} {
    amplitude x {::gonmix::dft::amplitude $kept x 10e9}
    mean ivdd {::gonmix::dft::idd_ma $kept}
} {
    test dft-window-refuses-short-column-$name "a column shorter than time is refused before the $name is taken" -body {
        set waveform [waveform_of 1e-9 0.5e-12 8001 {x {0.0 {0.25 10e9 0.4}} ivdd {-3.5e-3 {}}}]
        dict set waveform $column [lrange [dict get $waveform $column] 0 end-1000]
        set kept [::gonmix::dft::window $waveform 4e-9 5e-9]
        eval $figure
    } -returnCodes error -result "column $column holds 7001 samples where time holds 8001"
}

# Waveform file

test dft-read-rows {an ngspice file is read by column} -body {
    set waveform [::gonmix::dft::read_waveform [dft_case three_rows]]
    list [dict keys $waveform] [dict get $waveform vrf]
} -result {{time vif vrf} {-0.004548033354 -0.0021134287584 0.00032101}}

test dft-read-missing {a missing waveform file is refused} -body {
    ::gonmix::dft::read_waveform [dft_case no_such_file]
} -returnCodes error -match glob -result {no waveform file *dft_no_such_file.dat}

foreach {name pattern} {
    not_number {*dft_not_number.dat:3: '-5.07453x8499e-02' is not a number}
    short_row {*dft_short_row.dat:4: 2 fields where the header names 3}
    no_header {*dft_no_header.dat:1: no header of column names}
    nan {*dft_nan.dat:3: NaN in column vif}
    infinite {*dft_infinite.dat:3: 'inf' is not a number}
    no_time {*dft_no_time.dat: the first column is vif, not time}
    empty {*dft_empty.dat: empty}
    long_row {*dft_long_row.dat:3: 4 fields where the header names 3}
    past_limit {*dft_past_limit.dat:3: '1.0000010000e+300' is not a number}
    past_limit_negative {*dft_past_limit_negative.dat:3: '-1.0000010000e+300' is not a number}
    hex {*dft_hex.dat:3: '0x1A' is not a number}
} {
    test dft-read-refuses-$name "a waveform file with $name is refused" -body {
        ::gonmix::dft::read_waveform [dft_case $name]
    } -returnCodes error -match glob -result $pattern
}

test dft-read-at-limit {values of 1e300 and -1e300 are read} -body {
    dict get [::gonmix::dft::read_waveform [dft_case at_limit]] vif
} -result {-0.050770892552 1e+300 -1e+300}

test dft-refuses-header-only {a file with a header and no samples is refused} -body {
    ::gonmix::dft::window [::gonmix::dft::read_waveform [dft_case header_only]] 4e-9 5e-9
} -returnCodes error -result {too few samples: 0}

# Gain

# On the short record the IF of 24.25 GHz against 24 GHz is bin 1.
foreach {name ratio decibels} {output-larger 2.0 6.020599913 output-smaller 0.5 -6.020599913} {
    test dft-gain-$name "an IF $ratio times the RF reads $decibels dB" -body {
        set kept [short_kept [list vif [list 0.01 [list [expr {$ratio * 3e-3}] 250e6 0.2 1e-3 24e9 0.0]] \
            vrf {0.0 {3e-3 24.25e9 1.3}}]]
        list [::gonmix::dft::gain_db $kept 24.25e9 24e9]
    } -match near -result [list $decibels 1e-4]
}

# 24.1 GHz makes 96.4 periods in 4 ns.
test dft-gain-refuses-off-grid {an RF that makes no whole number of periods in the record is refused} -body {
    set kept [short_kept {vif {0.0 {6e-3 100e6 0.2}} vrf {0.0 {3e-3 24.1e9 1.3}}}]
    ::gonmix::dft::gain_db $kept 24.1e9 24e9
} -returnCodes error -result {100000000 Hz is not on a bin of the 4e-09 s record}

test dft-gain-refuses-no-input {a record with no RF line is refused, not read as a gain near 300 dB} -body {
    set kept [short_kept {vif {0.0 {6e-3 250e6 0.2}} vrf {0.0 {3e-3 25e9 1.3}}}]
    ::gonmix::dft::gain_db $kept 24.25e9 24e9
} -returnCodes error -match glob -result {no line at 2.425e+10 Hz in vrf: * V against a peak of 0.003 V}

# An input line must exceed 1e-6 of its column's peak.
foreach {name line result} {
    input-over-floor 2e-6 {0 {-6.0206 1e-4}}
    refuses-input-under-floor 0.5e-6 {1 {no line at 2.425e+10 Hz in vrf: 5e-07 V against a peak of 1 V}}
} {
    test dft-gain-$name "an RF line $line of the column's peak" -body {
        set kept [short_kept [list vif [list 0.0 [list [expr {0.5 * $line}] 250e6 0.2]] \
            vrf [list 0.0 [list 1.0 25e9 0.0 $line 24.25e9 1.3]]]]
        list [::gonmix::dft::gain_db $kept 24.25e9 24e9]
    } -returnCodes [lindex $result 0] -match [expr {[lindex $result 0] ? "exact" : "near"}] -result [lindex $result 1]
}

# The column's negative peak of 1 V is larger than its positive one of
# 0.4 V, or the other way round.
foreach {name dc} {negative-peak -0.3 positive-peak 0.3} {
    test dft-gain-refuses-input-under-floor-$name "an RF line 0.5e-6 of the column's larger peak, the $name" -body {
        set kept [short_kept [list vif {0.0 {0.25e-6 250e6 0.2}} \
            vrf [list $dc {0.7 25e9 0.0 0.5e-6 24.25e9 1.3}]]]
        ::gonmix::dft::gain_db $kept 24.25e9 24e9
    } -returnCodes error -result {no line at 2.425e+10 Hz in vrf: 5e-07 V against a peak of 1 V}
}

test dft-gain-no-output {an IF with no line reads as a gain far under any limit} -body {
    set kept [short_kept {vif {0.1 {}} vrf {0.0 {3e-3 24.25e9 1.3}}}]
    expr {[::gonmix::dft::gain_db $kept 24.25e9 24e9] < -200}
} -result 1

test dft-gain-refuses-zero-output {an IF of exact zeros is refused} -body {
    set kept [short_kept {vif {0.0 {}} vrf {0.0 {3e-3 24.25e9 1.3}}}]
    ::gonmix::dft::gain_db $kept 24.25e9 24e9
} -returnCodes error -result {no ratio to take the log of: 0.0}

test dft-gain-refuses-missing-column {a record without vrf is refused} -body {
    set kept [short_kept {vif {0.0 {6e-3 250e6 0.2}}}]
    ::gonmix::dft::gain_db $kept 24.25e9 24e9
} -returnCodes error -result {no column vrf in the waveform}

# IF bandwidth

# Gains at the conv comb, 0.1 to 8 GHz, from a reference of 12 dB and the
# drops below it
proc comb {drops} {
    set gains {}
    foreach frequency {0.1e9 0.5e9 1e9 2e9 3e9 4e9 6e9 8e9} drop $drops {
        lappend gains $frequency [expr {12.0 - $drop}]
    }
    return $gains
}

foreach {name drops bandwidth} {
    inside {0 0.1 0.5 2 4 6 9 12} 2.5e9
    first-interval {0 4 6 8 9 10 11 12} 0.4e9
    line-at-3.01 {0 0.1 0.5 2 3.01 6 9 12} 2.99009900990099e9
    line-at-2.99 {0 0.1 0.5 2 2.99 4 9 12} 3.00990099009901e9
    line-at-3.00 {0 0.1 0.5 2 3 6 9 12} 3e9
    top-line-at-3.01 {0 0.1 0.2 0.4 0.6 1 2 3.01} 7.98019801980198e9
    top-line-at-3.00 {0 0.1 0.2 0.4 0.6 1 2 3} 8e9
    shallow-dip-first {0 0.5 4 1 6 9 10 12} 0.857142857142857e9
    deep-dip-first {0 0.5 6 1 4 9 10 12} 0.727272727272727e9
    peaking {0 -1 -2 -1 0 4 9 12} 3.75e9
} {
    test dft-bandwidth-$name "drops $drops dB give $bandwidth Hz" -body {
        ::gonmix::dft::if_bandwidth [comb $drops]
    } -match near -result [list $bandwidth 1e-9 0 0]
}

test dft-bandwidth-line-at-3.00-decimal {a drop of 10.001 - 7.001 dB, 3 less an ulp in binary, still lands on the line} -body {
    ::gonmix::dft::if_bandwidth {0.1e9 10.001 0.5e9 9.9 1e9 9.5 2e9 8.5 3e9 7.001 4e9 5.0 6e9 3.0 8e9 1.0}
} -match near -result {3e9 1e-9 0 0}

test dft-bandwidth-beyond-top {a top line 2.99 dB down gives the top line as a lower bound} -body {
    ::gonmix::dft::if_bandwidth [comb {0 0.1 0.2 0.4 0.6 1 2 2.99}]
} -result {8e9 1}

test dft-bandwidth-refuses-one-line {a comb of one line is refused} -body {
    ::gonmix::dft::if_bandwidth {0.1e9 12.0}
} -returnCodes error -result {too few comb lines for a bandwidth: 1}

foreach {name gains result} {
    two-lines-down {0.1e9 12.0 8e9 8.0} {6.025e9 1e-9 0 0}
    two-lines-within {0.1e9 12.0 8e9 10.0} {8e9 1e-9 1 0}
} {
    test dft-bandwidth-$name "a comb of two lines, $gains" -body {
        ::gonmix::dft::if_bandwidth $gains
    } -match near -result $result
}

foreach gains {{0.1e9 12.0 0.5e9} {0.1e9 12.0 0.5e9 11.0 1e9}} {
    test dft-bandwidth-refuses-odd-[llength $gains] "a list of [llength $gains] values is refused" -body {
        ::gonmix::dft::if_bandwidth $gains
    } -returnCodes error -result "the comb gains are no list of IF and gain pairs: [llength $gains] values"
}

# Comb gains on the short record, an IF of 0.25 GHz and the conv comb above
# it. Each IF line is the gain times its RF line, and the RF line at the
# offset missing, if given, is left out.
proc comb_kept {gains {missing {}}} {
    set vrf_lines {}
    set vif_lines {}
    set phase 0.3
    foreach offset [list 0.25e9 {*}$::gonmix::dft::comb_offsets] gain $gains {
        if {$missing eq {} || $offset != $missing} {
            lappend vrf_lines 3e-3 [expr {24e9 + $offset}] $phase
        }
        lappend vif_lines [expr {3e-3 * $gain}] $offset [expr {$phase + 0.9}]
        set phase [expr {$phase + 0.7}]
    }
    return [short_kept [list vif [list 0.01 $vif_lines] vrf [list 0.0 $vrf_lines]]]
}

test dft-comb-gains {each comb line is read against its own RF line} -body {
    ::gonmix::dft::comb_gains [comb_kept {4.0 3.5 3.0 2.5 2.0 1.5 1.25 0.5}] 24.25e9 24e9
} -match near -result {0.25e9 0 12.04119983 1e-6 0.5e9 0 10.88136089 1e-6 1e9 0 9.542425094 1e-6
    2e9 0 7.958800173 1e-6 3e9 0 6.020599913 1e-6 4e9 0 3.521825181 1e-6 6e9 0 1.938200260 1e-6 8e9 0 -6.020599913 1e-6}

test dft-comb-refuses-missing-input {a comb line whose RF tone is missing is refused} -body {
    ::gonmix::dft::comb_gains [comb_kept {4.0 3.5 3.0 2.5 2.0 1.5 1.25 0.5} 4e9] 24.25e9 24e9
} -returnCodes error -match glob -result {no line at 2.8e+10 Hz in vrf: * V against a peak of * V}

# Supply current and LO leakage

test dft-idd-sign {a supply delivering 3.5 mA, a branch current of -3.5 mA, reads +3.5 mA} -body {
    set kept [short_kept {ivdd {-3.5e-3 {0.2e-3 48e9 0.1 0.05e-3 24e9 0.0}}}]
    list [::gonmix::dft::idd_ma $kept]
} -match near -result {3.5 1e-9}

test dft-idd-refuses-reverse {a supply that takes current in is refused, not read as negative mA} -body {
    set kept [short_kept {ivdd {3.5e-3 {0.2e-3 48e9 0.1}}}]
    ::gonmix::dft::idd_ma $kept
} -returnCodes error -match glob -result {the supply delivers no current*}

test dft-idd-refuses-zero {a supply current of zero is refused} -body {
    set kept [short_kept {ivdd {0.0 {}}}]
    ::gonmix::dft::idd_ma $kept
} -returnCodes error -match glob -result {the supply delivers no current*}

test dft-idd-refuses-missing-column {a record without ivdd is refused} -body {
    ::gonmix::dft::idd_ma [short_kept {vif {0.0 {1e-3 24e9 0.3}}}]
} -returnCodes error -result {no column ivdd in the waveform}

# 1 mV peak across 2 kohm is 10 log10(1e-6 / 4000 / 1e-3) = -66.0206 dBm.
test dft-lo-leak-hand {1 mV peak at the LO across 2 kohm reads -66.0206 dBm} -body {
    set kept [short_kept {vif {0.02 {1e-3 24e9 0.3 5e-3 12e9 0.0}}}]
    list [::gonmix::dft::lo_leak_dbm $kept 24e9 2000]
} -match near -result {-66.02059991 1e-6}

# A balanced core leaks nothing, and its IF holds only DC and numerical noise.
test dft-lo-leak-balanced {an IF with no LO line reads far under any limit} -body {
    expr {[::gonmix::dft::lo_leak_dbm [short_kept {vif {0.02 {}}}] 24e9 2000] < -200}
} -result 1

test dft-lo-leak-refuses-zero {an IF of exact zeros is refused} -body {
    ::gonmix::dft::lo_leak_dbm [short_kept {vif {0.0 {}}}] 24e9 2000
} -returnCodes error -result {no LO line to express in dBm}

foreach load {0 -2000} {
    test dft-lo-leak-refuses-load-$load "a load of $load ohm is refused" -body {
        ::gonmix::dft::lo_leak_dbm [short_kept {vif {0.02 {1e-3 24e9 0.3}}}] 24e9 $load
    } -returnCodes error -result "the IF load of $load ohm is not positive"
}

test dft-lo-leak-refuses-off-grid {an LO that makes no whole number of periods in the record is refused} -body {
    ::gonmix::dft::lo_leak_dbm [short_kept {vif {0.02 {1e-3 24e9 0.3}}}] 24.1e9 2000
} -returnCodes error -result {2.41e+10 Hz is not on a bin of the 4e-09 s record}

# Records

# post run here, not as a script, to hand it the record
proc post_in_process {bench folder entry settings} {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    dict for {name value} $settings {
        set ::env(SIGNOFF_$name) $value
    }
    set status [catch {::gonmix::dft::post $bench $folder $entry} result]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $saved
    return -code $status $result
}

# The table of records set to table while script runs
proc with_table {table script} {
    set saved $::gonmix::dft::benches
    set ::gonmix::dft::benches $table
    set status [catch {uplevel 1 $script} result options]
    set ::gonmix::dft::benches $saved
    return -options $options $result
}

set conv_entry {settle 3e-9 record 40e-9 step 0.5e-12 maximum_step 2e-12 method trap}
set idle_entry {settle 3e-9 record 5e-9 step 0.5e-12 maximum_step 0.5e-12 method gear}

test dft-record-table {the table gives each bench its own record} -body {
    list [::gonmix::dft::record_of conv] [::gonmix::dft::record_of idle]
} -result [list $conv_entry $idle_entry]

test dft-record-refuses-missing-bench {a table without idle fails} -body {
    with_table [list conv $conv_entry] {::gonmix::dft::record_of idle}
} -returnCodes error -result {no record of bench idle in the table}

test dft-record-refuses-odd-table {a table of an odd number of words fails} -body {
    with_table [list conv $conv_entry idle] {::gonmix::dft::record_of conv}
} -returnCodes error -result {the table of records is no list of benches and records}

test dft-record-refuses-repeated-bench {a table that names idle twice fails} -body {
    with_table [list conv $conv_entry idle $idle_entry idle $idle_entry] {::gonmix::dft::record_of conv}
} -returnCodes error -result {the table of records is no list of benches and records}

test dft-record-refuses-unbalanced-table {a table with an open brace fails} -body {
    with_table "conv \{settle 3e-9 idle [list $idle_entry]" {::gonmix::dft::record_of idle}
} -returnCodes error -result {the table of records is no list of benches and records}

foreach {name entry result} {
    odd {settle 5e-9 record 5e-9 step 0.5e-12 maximum_step 2e-12 method}
        {the record of idle is no list of keys and values: settle 5e-9 record 5e-9 step 0.5e-12 maximum_step 2e-12 method}
    repeated-key {settle 5e-9 record 5e-9 record 10e-9 step 0.5e-12 maximum_step 2e-12 method trap}
        {the record of idle is no list of keys and values: settle 5e-9 record 5e-9 record 10e-9 step 0.5e-12 maximum_step 2e-12 method trap}
    no-settle {record 5e-9 step 0.5e-12 maximum_step 2e-12 method trap}
        {the record of idle has no settle}
    no-record {settle 5e-9 step 0.5e-12 maximum_step 2e-12 method trap}
        {the record of idle has no record}
    no-step {settle 5e-9 record 5e-9 maximum_step 2e-12 method trap}
        {the record of idle has no step}
    no-maximum-step {settle 5e-9 record 5e-9 step 0.5e-12 method trap}
        {the record of idle has no maximum_step}
    no-method {settle 5e-9 record 5e-9 step 0.5e-12 maximum_step 2e-12}
        {the record of idle has no method}
    unknown-key {settle 5e-9 record 5e-9 step 0.5e-12 most 2e-12 method trap}
        {the record of idle has an unknown key most}
    record-not-number {settle 5e-9 record 5x-9 step 0.5e-12 maximum_step 2e-12 method trap}
        {the record of idle is '5x-9', not a positive number}
    settle-hex {settle 0x10 record 5e-9 step 0.5e-12 maximum_step 2e-12 method trap}
        {the settle of idle is '0x10', not a positive number}
    step-zero {settle 5e-9 record 5e-9 step 0 maximum_step 2e-12 method trap}
        {the step of idle is '0', not a positive number}
    maximum-step-negative {settle 5e-9 record 5e-9 step 0.5e-12 maximum_step -2e-12 method trap}
        {the maximum_step of idle is '-2e-12', not a positive number}
    record-past-limit {settle 5e-9 record 1.000001e300 step 0.5e-12 maximum_step 2e-12 method trap}
        {the record of idle is '1.000001e300', not a positive number}
    method-unknown {settle 5e-9 record 5e-9 step 0.5e-12 maximum_step 2e-12 method gearshift}
        {the method of idle is 'gearshift', not trap or gear}
    record-off-grid {settle 5e-9 record 5.00001e-9 step 0.5e-12 maximum_step 2e-12 method trap}
        {the record of idle, 5.00001e-09 s, is no whole number of 5e-13 s steps}
    settle-off-grid {settle 5.00001e-9 record 5e-9 step 0.5e-12 maximum_step 2e-12 method trap}
        {the settle of idle, 5.00001e-09 s, is no whole number of 5e-13 s steps}
} {
    test dft-record-refuses-$name "a record of idle with $name fails" -body {
        with_table [list conv $conv_entry idle $entry] {::gonmix::dft::record_of idle}
    } -returnCodes error -result $result
}

# The grid takes a record 1 % of a step off it, as window does.
foreach {name fraction code} {within 0.005 0 past 0.02 1} {
    test dft-record-step-grid-$name "a record $fraction of a step off the grid" -body {
        set entry [dict replace $idle_entry record [expr {5e-9 + $fraction * 0.5e-12}]]
        with_table [list conv $conv_entry idle $entry] {dict get [::gonmix::dft::record_of idle] method}
    } -returnCodes $code -match glob -result [expr {$code ? "the record of idle, * s, is no whole number of 5e-13 s steps" : [dict get $idle_entry method]}]
}

test dft-post-refuses-missing-record {post of idle without idle in the table fails before reading a file} -body {
    with_table [list conv $conv_entry] {post_in_process idle [scratch_folder] {} $idle_settings}
} -returnCodes error -result {no record of bench idle in the table}

test dft-post-refuses-garbled-record {post of conv with a garbled record fails} -body {
    set folder [conv_folder 2.5e9]
    with_table [list conv {settle 3e-9 record 40e-9 step 0.5p maximum_step 3e-12 method trap} idle $idle_entry] {
        post_in_process conv $folder {} $conv_settings
    }
} -returnCodes error -result {the step of conv is '0.5p', not a positive number}

test dft-post-refuses-garbled-given-record {post with a given record that lacks the settle fails} -body {
    post_in_process idle [scratch_folder] {record 10e-9 step 0.5e-12 maximum_step 2e-12 method trap} $idle_settings
} -returnCodes error -result {the record of idle has no settle}

# Coherence

test dft-conv-tones {conv reads RF, LO, every comb RF tone and every IF line} -body {
    ::gonmix::dft::conv_tones 24.1e9 24e9
} -match near -result {24.1e9 0 24e9 0 24.5e9 0 25e9 0 26e9 0 27e9 0 28e9 0 30e9 0 32e9 0
    0.1e9 1e-9 0.5e9 0 1e9 0 2e9 0 3e9 0 4e9 0 6e9 0 8e9 0}

test dft-coherent-conv {conv's record holds whole periods of its locked tones} -body {
    ::gonmix::dft::coherent [dict get [::gonmix::dft::record_of conv] record] [::gonmix::dft::conv_tones 24.1e9 24e9]
} -result {}

# 1e-6 of a period over the 40 ns record is 25 Hz
foreach {name shift code result} {
    within 0.5e-6 0 {}
    past 2e-6 1 {the 40 ns record holds 964.000002 periods of 24.10000005 GHz}
} {
    test dft-coherent-conv-rf-$name "an RF $shift of a period of the record off the grid" -body {
        ::gonmix::dft::coherent [dict get [::gonmix::dft::record_of conv] record] \
            [::gonmix::dft::conv_tones [expr {24.1e9 + $shift / 40e-9}] 24e9]
    } -returnCodes $code -result $result
}

test dft-coherent-conv-lo-off {an LO 2e-6 of a period off the grid is refused} -body {
    ::gonmix::dft::coherent 40e-9 [::gonmix::dft::conv_tones 24.1e9 [expr {24e9 + 2e-6 / 40e-9}]]
} -returnCodes error -result {the 40 ns record holds 960.000002 periods of 24.00000005 GHz}

test dft-coherent-conv-comb-off {a comb line 2e-6 of a period off the grid is refused by its RF tone} -body {
    set saved $::gonmix::dft::comb_offsets
    set ::gonmix::dft::comb_offsets [lreplace $saved 3 3 [expr {3e9 + 2e-6 / 40e-9}]]
    set status [catch {::gonmix::dft::coherent 40e-9 [::gonmix::dft::conv_tones 24.1e9 24e9]} result]
    set ::gonmix::dft::comb_offsets $saved
    list $status $result
} -result {1 {the 40 ns record holds 1080.000002 periods of 27.00000005 GHz}}

test dft-coherent-if-line-off {an IF line 2e-6 of a period off the grid is refused} -body {
    ::gonmix::dft::coherent 40e-9 [list 24.1e9 24e9 [expr {0.1e9 + 2e-6 / 40e-9}]]
} -returnCodes error -result {the 40 ns record holds 4.000002 periods of 0.10000005 GHz}

test dft-coherent-refuses-no-tone {a tone of 0 Hz is refused} -body {
    ::gonmix::dft::coherent 40e-9 {24e9 0}
} -returnCodes error -result {0 Hz is no tone}

foreach {flo code result} {
    24.0e9 0 {}
    24.1e9 1 {the 5 ns record holds 120.5 periods of 24.1 GHz}
} {
    test dft-coherent-idle-$flo "idle's record with the LO at $flo Hz" -body {
        ::gonmix::dft::coherent [dict get [::gonmix::dft::record_of idle] record] [list $flo]
    } -returnCodes $code -result $result
}

# Post script

# A single pole at 2.5 GHz drops 2.14150 dB at 2 GHz and 3.86696 dB at
# 3 GHz against 0.1 GHz. Linear in f between them, 3 dB falls at
# 2.49755 GHz, 0.1 % under the pole.
test dft-post-conv {conv prints the gain and the interpolated bandwidth} -body {
    run_post conv [conv_folder 2.5e9] $conv_settings
} -result {0 {{gain_db = 12.0343} {if_bw_ghz = 2.49755}} {}}

test dft-post-conv-reference {conv on the reference run's record reads as on its own} -body {
    run_post {conv reference} [conv_folder 2.5e9 {} $::gonmix::dft::reference] $conv_settings
} -result {0 {{gain_db = 12.0343} {if_bw_ghz = 2.49755}} {}}

test dft-post-conv-reference-own-record {the reference run's file read on the bench's own record is refused} -body {
    lindex [run_post conv [conv_folder 2.5e9 {} $::gonmix::dft::reference] $conv_settings] 0
} -result 1

test dft-post-bench-on-reference {the bench's file read on the reference record is refused} -body {
    lindex [run_post {conv reference} [conv_folder 2.5e9] $conv_settings] 0
} -result 1

test dft-post-unknown-record {a record other than the reference is refused with the usage} -body {
    lindex [run_post {conv fast} [conv_folder 2.5e9] $conv_settings] 0
} -result 2

test dft-post-conv-bound {a bandwidth past the top line prints the top line and a note} -body {
    run_post conv [conv_folder 20e9] $conv_settings
} -result {0 {{gain_db = 12.0411} {if_bw_ghz = 8} {note: if_bw_ghz is a lower bound, the gain at the top line (8 GHz) is still within 3 dB}} {}}

# The one case at full size, the bench run from t = 0 on the grid of its
# tran line. The supply is off for 0.5 ns, then has an inrush current and a
# start-up burst on the IF that die out before the record's start.
test dft-post-idle-full {idle on a full record with a start-up prints the hand figures} -body {
    set entry [::gonmix::dft::record_of idle]
    set step [dict get $entry step]
    set start [dict get $entry settle]
    set count [expr {round(($start + [dict get $entry record]) / $step) + 1}]
    set waveform [waveform_of 0 $step $count {vif {1e-12 {1e-3 24e9 0.4}} ivdd {-3.5e-3 {0.2e-3 48e9 0.1}}}]
    set vif {}
    set ivdd {}
    foreach t [dict get $waveform time] x [dict get $waveform vif] i [dict get $waveform ivdd] {
        if {$t < 0.5e-9} {
            set i 0.0
        } else {
            set i [expr {$i - 20e-3 * exp(-($t - 0.5e-9) / 0.2e-9)}]
        }
        if {$t < $start - 0.5 * $step} {
            set x [expr {$x + 0.05 * sin(2 * $pi * 24e9 * $t)}]
        }
        lappend vif $x
        lappend ivdd $i
    }
    dict set waveform vif $vif
    dict set waveform ivdd $ivdd
    set folder [scratch_folder]
    write_dat [file join $folder idle.dat] $waveform
    run_post idle $folder $idle_settings
} -result {0 {{idd_ma = 3.5} {lo_leak_dbm = -66.0206}} {}}

test dft-post-missing-file {conv without conv.dat fails} -body {
    run_post conv [scratch_folder] $conv_settings
} -match glob -result {1 {} {{dft: no waveform file */conv.dat}}}

test dft-post-missing-variable {conv without SIGNOFF_FLO fails} -body {
    run_post conv [conv_folder 2.5e9] {FRF 24.1e9 RLOAD_DIFF 2000}
} -result {1 {} {{dft: SIGNOFF_FLO is not set}}}

foreach {name value} {word 2k nan nan infinite inf} {
    test dft-post-not-number-$name "SIGNOFF_RLOAD_DIFF of $value fails" -body {
        set folder [scratch_folder]
        write_dat [file join $folder idle.dat] [bench_waveform idle {vif {0.0 {1e-3 24e9 0.4}} ivdd {-3.5e-3 {}}}]
        run_post idle $folder [list FLO 24e9 RLOAD_DIFF $value]
    } -result [list 1 {} [list "dft: SIGNOFF_RLOAD_DIFF is '$value', not a number"]]
}

# Parameter limits
# In a C locale Tcl carries the environment in ASCII, and the Arabic-Indic
# digits below would come back as question marks. The system encoding is
# UTF-8 while the parameter is set and read.
proc rload_parameter {value} {
    set encoding [encoding system]
    encoding system utf-8
    set ::env(SIGNOFF_RLOAD_DIFF) $value
    set status [catch {::gonmix::dft::parameter rload_diff} result]
    unset ::env(SIGNOFF_RLOAD_DIFF)
    encoding system $encoding
    return -code $status $result
}

test dft-parameter-at-limit {a parameter of 1e300 or -1e300 is read} -body {
    list [rload_parameter 1e300] [rload_parameter -1e300]
} -result {1e300 -1e300}

foreach {name value} {past-limit 1.000001e300 past-limit-negative -1.000001e300 hex 0x7D0 arabic-indic-digits \u0662\u0660\u0660\u0660} {
    test dft-parameter-refuses-$name "a parameter of $value is refused" -body {
        rload_parameter $value
    } -returnCodes error -result "SIGNOFF_RLOAD_DIFF is '$value', not a number"
}

test dft-post-off-grid {conv with an RF off the record's grid prints no figure and fails} -body {
    run_post conv [conv_folder 2.5e9] {FRF 24.11e9 FLO 24e9 RLOAD_DIFF 2000}
} -result {1 {} {{dft: the 40 ns record holds 964.4 periods of 24.11 GHz}}}

test dft-post-missing-column {idle without ivdd prints the LO leakage and fails} -body {
    set folder [scratch_folder]
    write_dat [file join $folder idle.dat] [bench_waveform idle {vif {0.0 {1e-3 24e9 0.4}}}]
    run_post idle $folder $idle_settings
} -result {1 {{lo_leak_dbm = -66.0206}} {{dft: idd_ma: no column ivdd in the waveform}}}

# Each figure on its own
test dft-post-idle-no-leak {idle with an IF of exact zeros prints the supply current and fails} -body {
    set folder [scratch_folder]
    write_dat [file join $folder idle.dat] [bench_waveform idle {vif {0.0 {}} ivdd {-3.5e-3 {}}}]
    run_post idle $folder $idle_settings
} -result {1 {{idd_ma = 3.5}} {{dft: lo_leak_dbm: no LO line to express in dBm}}}

test dft-post-conv-no-top-input {conv without the RF line at 8 GHz over the LO prints the gain and fails} -body {
    run_post conv [conv_folder 2.5e9 8e9] $conv_settings
} -match glob -result {1 {{gain_db = 12.0343}} {{dft: if_bw_ghz: no line at 3.2e+10 Hz in vrf: * V against a peak of * V}}}

# The bandwidth is taken against the gain line, so it fails with it.
test dft-post-conv-no-rf-input {conv without the RF line at frf fails on both figures} -body {
    run_post conv [conv_folder 2.5e9 0.1e9] $conv_settings
} -match glob -result {1 {} {{dft: gain_db: no line at 2.41e+10 Hz in vrf: * V against a peak of * V} {dft: if_bw_ghz: no line at 2.41e+10 Hz in vrf: * V against a peak of * V}}}

# The LO of the sizing path makes no whole number of periods in idle's
# record of 5 ns.
foreach {flo other periods gigahertz} {24.1e9 24.125e9 120.5 24.1 24.125e9 24.1e9 120.625 24.125} {
    test dft-post-idle-lo-$flo "idle on the bench record with the LO at $flo Hz is refused" -body {
        set folder [scratch_folder]
        write_dat [file join $folder idle.dat] [bench_waveform idle \
            [list vif [list 0.02 [list 1e-3 $flo 0.4 3e-3 $other 1.1]] ivdd [list -3.5e-3 [list 0.2e-3 [expr {2 * $flo}] 0.1]]]]
        run_post idle $folder [list FLO $flo RLOAD_DIFF 2000]
    } -result [list 1 {} [list "dft: the 5 ns record holds $periods periods of $gigahertz GHz"]]
}

# A record of 10 ns holds 241 periods of an LO at 24.1 GHz, with the other
# LO line on the next bin at 24.2 GHz.
set idle_10ns {settle 5e-9 record 10e-9 step 0.5e-12 maximum_step 2e-12 method trap}

proc idle_10ns_waveform {} {
    return [waveform_of 5e-9 5e-12 2001 {vif {0.02 {1e-3 24.1e9 0.4 3e-3 24.2e9 1.1}} ivdd {-3.5e-3 {0.2e-3 48.2e9 0.1}}}]
}

test dft-window-idle-lo-24.1e9-10ns {a 10 ns record read through window gives the hand figures at 24.1 GHz} -body {
    ::gonmix::dft::coherent 10e-9 {24.1e9}
    set kept [::gonmix::dft::window [idle_10ns_waveform] 10e-9 15e-9]
    list [dict get $kept samples] [::gonmix::dft::idd_ma $kept] [::gonmix::dft::lo_leak_dbm $kept 24.1e9 2000]
} -match near -result {2000 0 3.5 1e-9 -66.02059991 1e-6}

test dft-post-idle-lo-24.1e9-10ns {post with a 10 ns record prints the hand figures at 24.1 GHz} -body {
    set folder [scratch_folder]
    write_dat [file join $folder idle.dat] [idle_10ns_waveform]
    post_in_process idle $folder $idle_10ns {FLO 24.1e9 RLOAD_DIFF 2000}
} -output "idd_ma = 3.5\nlo_leak_dbm = -66.0206\n" -result 1

test dft-post-idle-lo-24.125e9-10ns {post with a 10 ns record refuses an LO at 24.125 GHz} -body {
    set folder [scratch_folder]
    write_dat [file join $folder idle.dat] [idle_10ns_waveform]
    post_in_process idle $folder $idle_10ns {FLO 24.125e9 RLOAD_DIFF 2000}
} -returnCodes error -result {the 10 ns record holds 241.25 periods of 24.125 GHz}

test dft-post-unknown-bench {an unknown bench fails} -body {
    run_post compression [scratch_folder] $conv_settings
} -result {1 {} {{dft: no bench compression: conv or idle}}}

test dft-post-no-folder {without SIGNOFF_DIR the script prints its usage and fails} -body {
    run_post conv {} $conv_settings
} -result {2 {} {{usage: tclsh benches/dft.tcl conv|idle [reference], with SIGNOFF_DIR set to the run folder}}}

# The comb is written twice, as sources in conv.spice and as offsets here
proc deck_comb {path side} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach {- frequency} [regexp -all -inline -line "^vrf${side}\\d+ \\S+ \\S+ sin\\(0 \\S+ \\{(\\S+)\\}\\)" $text] {
        lappend lines $frequency
    }
    return $lines
}

test dft-comb-matches-deck {conv.spice drives the comb that dft.tcl reads} -body {
    set expected [list frf]
    foreach offset $::gonmix::dft::comb_offsets {
        lappend expected flo+[format %g $offset]
    }
    set found {}
    foreach side {p n} {
        set lines {}
        foreach line [deck_comb [file join $root benches conv.spice] $side] {
            if {[regexp {^flo\+([0-9.e]+)$} $line - offset]} {
                set line flo+[format %g $offset]
            }
            lappend lines $line
        }
        lappend found [expr {$lines eq $expected}]
    }
    set found
} -result {1 1}

# The record is written twice, in the decks' tran and option lines and in
# dft.tcl
proc spice_number {word} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?$} $word - mantissa suffix]} {
        error "'$word' is no number that we read"
    }
    set scales {{} 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
}

proc deck_lines {path pattern} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [regexp -all -inline -line $pattern $text]
}

# tran step stop start maximum_step
proc deck_tran {path} {
    set lines [deck_lines $path {^tran\s.*$}]
    if {[llength $lines] != 1} {
        error "$path holds [llength $lines] tran lines"
    }
    set words [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $words] != 5} {
        error "$path: '[lindex $lines 0]' is no tran line of step, stop, start and maximum step"
    }
    set values {}
    foreach word [lrange $words 1 end] {
        lappend values [spice_number $word]
    }
    return $values
}

test dft-record-matches-decks {the tran and option lines of each deck run the record that dft.tcl keeps} -body {
    set found {}
    foreach deck {conv idle} {
        set entry [::gonmix::dft::record_of $deck]
        set settle [dict get $entry settle]
        set record [list [dict get $entry step] [expr {$settle + [dict get $entry record]}] $settle [dict get $entry maximum_step]]
        set path [file join $root benches $deck.spice]
        foreach value [deck_tran $path] expected $record name {step stop start maximum_step} {
            if {abs($value - $expected) > 1e-9 * abs($expected)} {
                lappend found "$deck $name [format %g $value], not [format %g $expected]"
            }
        }
        set options [deck_lines $path {^\.option.*$}]
        set expected ".option method=[dict get $entry method] klu"
        if {$options ne [list $expected]} {
            lappend found "$deck options {$options}, not {$expected}"
        }
    }
    set found
} -result {}

foreach folder $dft_scratch {
    file delete -force $folder
}

cleanupTests
