namespace eval ::gonmix::dft {
    # Record of each bench
    # Each deck's tran line is step, settle + record, settle and the
    # maximum step, and its integration method stands in its option line.
    # dft.test holds the decks to this table. conv's step needs trap,
    # because gear damps the 24 GHz lines at steps of 2 ps and more. At the
    # cold corners trap and gear settle on supply currents some uA apart,
    # and idle must read within 1 uA of the reference run, which uses gear,
    # so idle takes gear at the reference's step (CI budget, section
    # Levers).
    variable benches {
        conv {settle 3e-9 record 40e-9 step 0.5e-12 maximum_step 2e-12 method trap}
        idle {settle 3e-9 record 5e-9 step 0.5e-12 maximum_step 0.5e-12 method gear}
    }

    # Record of the reference run, which benches/reference.tcl writes into
    # a copy of each deck. It is the benches' record before they were
    # shortened, at the output step.
    variable reference {settle 10e-9 record 40e-9 step 0.5e-12 maximum_step 0.5e-12 method gear}

    # IF offsets of the conv comb after its first line at frf - flo
    variable comb_offsets {0.5e9 1e9 2e9 3e9 4e9 6e9 8e9}

    # A decimal number as ngspice writes it, without nan, inf or hex
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    variable tables {}
}

proc ::gonmix::dft::fail {message} {
    return -code error -errorcode {GONMIX DFT} $message
}

# Records

# An entry of the table, whole and on its own step grid
proc ::gonmix::dft::check_record {bench entry} {
    variable number
    if {[catch {dict size $entry} size] || 2 * $size != [llength $entry]} {
        fail "the record of $bench is no list of keys and values: $entry"
    }
    set keys {settle record step maximum_step method}
    dict for {key value} $entry {
        if {$key ni $keys} {
            fail "the record of $bench has an unknown key $key"
        }
    }
    foreach key $keys {
        if {![dict exists $entry $key]} {
            fail "the record of $bench has no $key"
        }
    }
    foreach key {settle record step maximum_step} {
        set value [dict get $entry $key]
        if {![regexp $number $value] || !($value > 0) || $value > 1e300} {
            fail "the $key of $bench is '$value', not a positive number"
        }
    }
    set method [dict get $entry method]
    if {$method ni {trap gear}} {
        fail "the method of $bench is '$method', not trap or gear"
    }
    set step [dict get $entry step]
    foreach key {settle record} {
        set value [dict get $entry $key]
        set steps [expr {$value / $step}]
        if {abs($steps - round($steps)) > 0.01} {
            fail "the $key of $bench, [format %.9g $value] s, is no whole number of [format %.9g $step] s steps"
        }
    }
    return $entry
}

proc ::gonmix::dft::record_of {bench} {
    variable benches
    if {[catch {dict size $benches} size] || 2 * $size != [llength $benches]} {
        fail "the table of records is no list of benches and records"
    }
    if {![dict exists $benches $bench]} {
        fail "no record of bench $bench in the table"
    }
    return [check_record $bench [dict get $benches $bench]]
}

# Every tone that conv drives or reads, RF and LO first, then the IF lines
proc ::gonmix::dft::conv_tones {frf flo} {
    variable comb_offsets
    set tones [list $frf $flo]
    foreach offset $comb_offsets {
        lappend tones [expr {$flo + $offset}]
    }
    return [list {*}$tones [expr {$frf - $flo}] {*}$comb_offsets]
}

# A tone that makes no whole number of periods in the record leaks into
# every bin, so such a record is refused before any figure is read.
proc ::gonmix::dft::coherent {record tones} {
    foreach frequency $tones {
        if {!($frequency > 0)} {
            fail "[format %.9g $frequency] Hz is no tone"
        }
        set periods [expr {$frequency * $record}]
        if {abs($periods - round($periods)) > 1e-6} {
            fail [format "the %.9g ns record holds %.12g periods of %.12g GHz" \
                [expr {$record * 1e9}] $periods [expr {$frequency / 1e9}]]
        }
    }
}

# A wrdata file written with wr_singlescale and wr_vecnames holds a header
# of column names and then one row of numbers per sample.
proc ::gonmix::dft::read_waveform {path} {
    variable number
    if {![file readable $path]} {
        fail "no waveform file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set names {}
    set columns {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {[llength $names] == 0} {
            if {[lsearch -regexp $words $number] >= 0} {
                fail "$path:$line_number: no header of column names"
            }
            set names $words
            set columns [lrepeat [llength $names] {}]
            continue
        }
        if {[llength $words] != [llength $names]} {
            fail "$path:$line_number: [llength $words] fields where the header names [llength $names]"
        }
        set index 0
        foreach word $words {
            if {[string match -nocase *nan* $word]} {
                fail "$path:$line_number: NaN in column [lindex $names $index]"
            }
            if {![regexp $number $word] || abs(double($word)) > 1e300} {
                fail "$path:$line_number: '$word' is not a number"
            }
            lset columns $index end+1 [expr {double($word)}]
            incr index
        }
    }
    if {[llength $names] == 0} {
        fail "$path: empty"
    }

    set waveform {}
    foreach name $names column $columns {
        dict set waveform $name $column
    }
    if {[lindex $names 0] ne "time"} {
        fail "$path: the first column is [lindex $names 0], not time"
    }
    return $waveform
}

# Keeps the samples of [stop - record, stop) and checks that they are N
# uniform samples of that record. The end point, where the file has it, is
# dropped. The result holds N, dt and the kept columns other than time.
proc ::gonmix::dft::window {waveform record stop} {
    set time [dict get $waveform time]
    set count [llength $time]
    if {$count < 2} {
        fail "too few samples: $count"
    }
    dict for {name column} $waveform {
        if {[llength $column] != $count} {
            fail "column $name holds [llength $column] samples where time holds $count"
        }
    }

    # uniform steps
    set first [lindex $time 0]
    set last [lindex $time end]
    set step [expr {($last - $first) / ($count - 1)}]
    if {$step <= 0} {
        fail "time does not advance"
    }
    set tolerance [expr {0.01 * $step}]
    set index 0
    foreach t $time {
        if {abs($t - ($first + $index * $step)) > $tolerance} {
            fail "samples not uniform: sample $index at [format %.9g $t] s, [format %.9g [expr {$first + $index * $step}]] s expected"
        }
        incr index
    }

    # the record on the grid
    set start [expr {$stop - $record}]
    set samples [expr {round($record / $step)}]
    if {abs($record / $step - $samples) > 0.01} {
        fail "the record of [format %.9g $record] s is no whole number of [format %.9g $step] s steps"
    }
    if {$first > $start + $tolerance} {
        fail "the samples start at [format %.9g $first] s, after the record's start at [format %.9g $start] s"
    }
    if {$last < $stop - $step - $tolerance || $last > $stop + $tolerance} {
        fail "the samples end at [format %.9g $last] s, not at the record's end at [format %.9g $stop] s"
    }
    set offset [expr {($start - $first) / $step}]
    set begin [expr {round($offset)}]
    if {abs($offset - $begin) > 0.01} {
        fail "the record's start at [format %.9g $start] s falls between samples, which would keep one from before it"
    }
    set end [expr {$begin + $samples - 1}]

    set kept [dict create samples $samples dt [expr {double($record) / $samples}]]
    dict for {name column} $waveform {
        if {$name ne "time"} {
            dict set kept column $name [lrange $column $begin $end]
        }
    }
    return $kept
}

proc ::gonmix::dft::column {kept name} {
    if {![dict exists $kept column $name]} {
        fail "no column $name in the waveform"
    }
    return [dict get $kept column $name]
}

proc ::gonmix::dft::table {samples} {
    variable tables
    if {![dict exists $tables $samples]} {
        set cosines {}
        set sines {}
        set angle [expr {2 * acos(-1) / $samples}]
        for {set n 0} {$n < $samples} {incr n} {
            lappend cosines [expr {cos($angle * $n)}]
            lappend sines [expr {sin($angle * $n)}]
        }
        dict set tables $samples [list $cosines $sines]
    }
    return [dict get $tables $samples]
}

# Peak amplitude of the real sine at frequency in the kept column name,
# 2/N |sum x_n exp(-j 2 pi k n / N)| with k the frequency's bin.
proc ::gonmix::dft::amplitude {kept name frequency} {
    set values [column $kept $name]
    set samples [dict get $kept samples]
    set record [expr {$samples * [dict get $kept dt]}]
    set exact [expr {$frequency * $record}]
    set bin [expr {round($exact)}]
    if {abs($exact - $bin) > 1e-6} {
        fail "[format %.9g $frequency] Hz is not on a bin of the [format %.9g $record] s record"
    }
    if {$bin < 1} {
        fail "[format %.9g $frequency] Hz is no tone"
    }
    if {2 * $bin >= $samples} {
        fail "too few samples for [format %.9g $frequency] Hz: $samples over [format %.9g $record] s"
    }

    # The angle index is kept as an integer, so the phase stays exact.
    lassign [table $samples] cosines sines
    set real 0.0
    set imaginary 0.0
    set index 0
    foreach x $values {
        set real [expr {$real + $x * [lindex $cosines $index]}]
        set imaginary [expr {$imaginary - $x * [lindex $sines $index]}]
        incr index $bin
        if {$index >= $samples} {
            incr index -$samples
        }
    }
    return [expr {2.0 / $samples * hypot($real, $imaginary)}]
}

# An input line must stand above the numerical floor of its column. A
# missing RF line would otherwise read as a gain near 300 dB.
proc ::gonmix::dft::input_line {kept name frequency} {
    set amplitude [amplitude $kept $name $frequency]
    set peak 0.0
    foreach x [column $kept $name] {
        set peak [expr {max($peak, abs($x))}]
    }
    if {!($amplitude > 1e-6 * $peak)} {
        fail "no line at [format %.9g $frequency] Hz in $name: [format %.3g $amplitude] V against a peak of [format %.3g $peak] V"
    }
    return $amplitude
}

proc ::gonmix::dft::mean {kept name} {
    set values [column $kept $name]
    set sum 0.0
    foreach x $values {
        set sum [expr {$sum + $x}]
    }
    return [expr {$sum / [llength $values]}]
}

proc ::gonmix::dft::decibels {ratio} {
    if {!($ratio > 0)} {
        fail "no ratio to take the log of: $ratio"
    }
    return [expr {20 * log10($ratio)}]
}

# Figures

proc ::gonmix::dft::gain_db {kept frf flo} {
    set output [amplitude $kept vif [expr {$frf - $flo}]]
    set input [input_line $kept vrf $frf]
    return [decibels [expr {$output / $input}]]
}

# The gain of each comb line over its own RF line, as {if_hz gain_db ...}
proc ::gonmix::dft::comb_gains {kept frf flo} {
    variable comb_offsets
    set gains {}
    foreach offset [list [expr {$frf - $flo}] {*}$comb_offsets] {
        set output [amplitude $kept vif $offset]
        set input [input_line $kept vrf [expr {$flo + $offset}]]
        lappend gains $offset [decibels [expr {$output / $input}]]
    }
    return $gains
}

# The first IF where the gain is 3 dB under that of the first line. Between
# the two lines that straddle it, the drop in dB is taken as linear in f,
# which for a single pole is nearer than linear in log f. Returns
# {bandwidth_hz bound}, bound 1 when no line is 3 dB down.
proc ::gonmix::dft::if_bandwidth {gains} {
    if {[llength $gains] % 2} {
        fail "the comb gains are no list of IF and gain pairs: [llength $gains] values"
    }
    if {[llength $gains] < 4} {
        fail "too few comb lines for a bandwidth: [expr {[llength $gains] / 2}]"
    }
    set reference [lindex $gains 1]
    set previous_frequency {}
    set previous_drop {}
    foreach {frequency gain} $gains {
        set drop [expr {$reference - $gain}]
        if {$drop >= 3} {
            set fraction [expr {(3 - $previous_drop) / ($drop - $previous_drop)}]
            return [list [expr {$previous_frequency + $fraction * ($frequency - $previous_frequency)}] 0]
        }
        set previous_frequency $frequency
        set previous_drop $drop
    }
    return [list $previous_frequency 1]
}

proc ::gonmix::dft::lo_leak_dbm {kept flo rload} {
    if {!($rload > 0)} {
        fail "the IF load of $rload ohm is not positive"
    }
    set peak [amplitude $kept vif $flo]
    set watts [expr {$peak ** 2 / (2.0 * $rload)}]
    if {!($watts > 0)} {
        fail "no LO line to express in dBm"
    }
    return [expr {10 * log10($watts / 1e-3)}]
}

# ngspice gives a source that delivers current a negative branch current.
# A mean of zero or above is a broken bench, not a small supply current.
proc ::gonmix::dft::idd_ma {kept} {
    set mean [mean $kept ivdd]
    if {!($mean < 0)} {
        fail "the supply delivers no current: the mean of ivdd is $mean A"
    }
    return [expr {-1e3 * $mean}]
}

# Post script

proc ::gonmix::dft::parameter {name} {
    variable number
    set variable SIGNOFF_[string toupper $name]
    if {![info exists ::env($variable)]} {
        fail "$variable is not set"
    }
    set value [string trim $::env($variable)]
    if {![regexp $number $value] || abs(double($value)) > 1e300} {
        fail "$variable is '$value', not a number"
    }
    return $value
}

proc ::gonmix::dft::report {name script} {
    if {[catch {uplevel 1 $script} value]} {
        puts stderr "dft: $name: $value"
        return 0
    }
    puts [format "%s = %.6g" $name $value]
    return 1
}

# The entry, where given, stands in for the bench's entry of the table.
proc ::gonmix::dft::post {bench folder {entry {}}} {
    if {$bench ni {conv idle}} {
        fail "no bench $bench: conv or idle"
    }
    if {$entry eq {}} {
        set entry [record_of $bench]
    } else {
        set entry [check_record $bench $entry]
    }
    set record [dict get $entry record]
    set stop [expr {[dict get $entry settle] + $record}]

    if {$bench eq "conv"} {
        set frf [parameter frf]
        set flo [parameter flo]
        coherent $record [conv_tones $frf $flo]
        set kept [window [read_waveform [file join $folder conv.dat]] $record $stop]
        set passed [report gain_db {gain_db $kept $frf $flo}]
        if {[catch {if_bandwidth [comb_gains $kept $frf $flo]} result]} {
            puts stderr "dft: if_bw_ghz: $result"
            return 0
        }
        lassign $result bandwidth bound
        puts [format "if_bw_ghz = %.6g" [expr {$bandwidth / 1e9}]]
        if {$bound} {
            puts [format "note: if_bw_ghz is a lower bound, the gain at the top line (%g GHz) is still within 3 dB" [expr {$bandwidth / 1e9}]]
        }
        return $passed
    }

    set flo [parameter flo]
    set rload [parameter rload_diff]
    coherent $record [list $flo]
    set kept [window [read_waveform [file join $folder idle.dat]] $record $stop]
    set passed [report idd_ma {idd_ma $kept}]
    return [expr {[report lo_leak_dbm {lo_leak_dbm $kept $flo $rload}] && $passed}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] ni {1 2} || ([llength $::argv] == 2 && [lindex $::argv 1] ne "reference")
            || ![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "usage: tclsh benches/dft.tcl conv|idle \[reference\], with SIGNOFF_DIR set to the run folder"
        exit 2
    }
    set entry {}
    if {[llength $::argv] == 2} {
        set entry $::gonmix::dft::reference
    }
    if {[catch {::gonmix::dft::post [lindex $::argv 0] $::env(SIGNOFF_DIR) $entry} passed]} {
        puts stderr "dft: $passed"
        exit 1
    }
    exit [expr {$passed ? 0 : 1}]
}
