namespace eval ::gonmix::dft {
    # Record of each bench
    # Each deck's tran line is step, settle + record, settle and the
    # maximum step, and its integration method stands in its option line.
    # dft.test holds the decks to this table. conv's step needs trap,
    # because gear damps the 24 GHz lines at steps of 2 ps and more. At the
    # cold corners trap and gear settle on supply currents some uA apart,
    # and idle must read within 1 uA of the reference run, which uses gear,
    # so idle takes gear at the reference's step. compression keeps to the
    # 1 ps of design review case U2. The IM3 lines of twotone read 0.3 dB
    # off with trap at 1 ps, so twotone takes gear at 0.5 ps as well. They
    # also follow the self-heating of the npn13G2, whose thermal time
    # constant is about 5 ns, so twotone settles for 20 ns (CI budget,
    # section Levers). match reads the phase of the input current, which
    # trap at 2 ps reads 0.05 dB of return loss off (same section), and
    # 10 ns is the shortest record that holds whole periods of both 24.1
    # and 24.0 GHz.
    variable benches {
        conv {settle 3e-9 record 40e-9 step 0.5e-12 maximum_step 2e-12 method trap}
        idle {settle 3e-9 record 5e-9 step 0.5e-12 maximum_step 0.5e-12 method gear}
        compression {settle 3e-9 record 40e-9 step 0.5e-12 maximum_step 1e-12 method trap
            levels {-40 -12 -11 -10 -9 -8}}
        twotone {settle 20e-9 record 40e-9 step 0.5e-12 maximum_step 0.5e-12 method gear
            levels {-30 -25}}
        match {settle 3e-9 record 10e-9 step 0.5e-12 maximum_step 1e-12 method trap}
    }

    # Levels are RF tones in dBm available from 100 ohm differential, one
    # transient each. The compression bench runs the LO alone before them,
    # and its first level is the small-signal reference.
    variable leveled {compression twotone}

    # The source EMF of each compression step must give the step's level
    # within this fraction.
    variable source_tolerance 1e-3

    # Outputs of the cell, on which the quad's collectors sit
    variable if_ports {ifp ifn}

    # Second tone of twotone above the first at frf
    variable twotone_spacing 25e6

    # The cell whose every npn13G2 the compression bench must write
    variable cell_netlist cells/mixer_core.spice

    # Record of the reference run, which benches/reference.tcl writes into
    # a copy of each deck. It is the benches' 40 ns record at the output
    # step, after four of the npn13G2's thermal time constants.
    variable reference {settle 20e-9 record 40e-9 step 0.5e-12 maximum_step 0.5e-12 method gear}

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
    variable leveled
    if {[catch {dict size $entry} size] || 2 * $size != [llength $entry]} {
        fail "the record of $bench is no list of keys and values: $entry"
    }
    set keys {settle record step maximum_step method}
    if {$bench in $leveled} {
        lappend keys levels
    }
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
    if {$bench in $leveled} {
        check_levels $bench [dict get $entry levels]
    }
    return $entry
}

proc ::gonmix::dft::check_levels {bench levels} {
    variable number
    if {[catch {llength $levels} count] || $count < 2} {
        fail "the levels of $bench are no list of two or more: $levels"
    }
    set previous {}
    foreach level $levels {
        if {![regexp $number $level] || abs(double($level)) > 1e3} {
            fail "the level '$level' of $bench is not a number of dBm"
        }
        if {$previous ne {} && !($level > $previous)} {
            fail "the levels of $bench do not rise: $previous dBm then $level dBm"
        }
        set previous $level
    }
    return $levels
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
# of column names and then one row of numbers per sample. A complex vector
# would take two columns of one name, so decks write real and imaginary
# parts as vectors of their own, and a name given twice fails.
proc ::gonmix::dft::read_waveform {path {scale time}} {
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
            if {[llength [lsort -unique $words]] != [llength $words]} {
                fail "$path:$line_number: a column name given twice"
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
    if {[lindex $names 0] ne $scale} {
        fail "$path: the first column is [lindex $names 0], not $scale"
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

# Phasor of the real sine at frequency in the kept column name,
# 2/N sum x_n exp(-j 2 pi k n / N) with k the frequency's bin, as {real
# imaginary}. Its modulus is the sine's peak amplitude.
proc ::gonmix::dft::phasor {kept name frequency} {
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
    return [list [expr {2.0 / $samples * $real}] [expr {2.0 / $samples * $imaginary}]]
}

proc ::gonmix::dft::amplitude {kept name frequency} {
    lassign [phasor $kept $name $frequency] real imaginary
    return [expr {hypot($real, $imaginary)}]
}

# An input line, or an IM3 line, must stand above the numerical floor of
# its column. A missing RF line would otherwise read as a gain near 300 dB.
proc ::gonmix::dft::input_phasor {kept name frequency {unit V}} {
    set line [phasor $kept $name $frequency]
    set amplitude [expr {hypot([lindex $line 0], [lindex $line 1])}]
    set peak 0.0
    foreach x [column $kept $name] {
        set peak [expr {max($peak, abs($x))}]
    }
    if {!($amplitude > 1e-6 * $peak)} {
        fail "no line at [format %.9g $frequency] Hz in $name: [format %.3g $amplitude] $unit against a peak of [format %.3g $peak] $unit"
    }
    return $line
}

proc ::gonmix::dft::input_line {kept name frequency} {
    lassign [input_phasor $kept $name $frequency] real imaginary
    return [expr {hypot($real, $imaginary)}]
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

# Transducer gain, the IF power into the load resistor over the RF power
# available from the source, whose EMF is the column vemf. The source is
# rsource a side, so 2 rsource differential, and its available power is
# E^2 / (8 rsource).
proc ::gonmix::dft::power_gain_db {kept frf flo rsource rload} {
    foreach {name value} [list source $rsource load $rload] {
        if {!($value > 0)} {
            fail "the $name resistance of $value ohm is not positive"
        }
    }
    set output [amplitude $kept vif [expr {$frf - $flo}]]
    set emf [input_line $kept vemf $frf]
    return [expr {[decibels [expr {$output / $emf}]] + 10 * log10(8.0 * $rsource / $rload)}]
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

# The first point where the gain has fallen by depth dB from that at the
# first point, linear in dB between the two points that straddle it.
# Returns {point bound}, bound 1 when no point falls that far.
proc ::gonmix::dft::first_drop {points gains depth} {
    set reference [lindex $gains 0]
    set previous_point {}
    set previous_drop {}
    foreach point $points gain $gains {
        set drop [expr {$reference - $gain}]
        if {$drop >= $depth} {
            set fraction [expr {($depth - $previous_drop) / ($drop - $previous_drop)}]
            return [list [expr {$previous_point + $fraction * ($point - $previous_point)}] 0]
        }
        set previous_point $point
        set previous_drop $drop
    }
    return [list [lindex $points end] 1]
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
    set frequencies {}
    set values {}
    foreach {frequency gain} $gains {
        lappend frequencies $frequency
        lappend values $gain
    }
    return [first_drop $frequencies $values 3]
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

# Compression

# Every npn13G2 of a cell netlist as {instance collector base emitter}
proc ::gonmix::dft::npn_devices {path} {
    if {![file readable $path]} {
        fail "no cell netlist $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text " " text

    set devices {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $words 0]]} {
            continue
        }
        set positional {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                break
            }
            lappend positional $word
        }
        if {![string equal -nocase [lindex $positional end] npn13G2]} {
            if {[regexp -nocase {\mnpn13g2\M} $line]} {
                fail "$path: '$line' names npn13G2 but not as the model after the nodes"
            }
            continue
        }
        set nodes [lrange $positional 0 end-1]
        if {[llength $nodes] != 4} {
            fail "$path: [lindex $words 0] is an npn13G2 on [llength $nodes] nodes, not collector, base, emitter and substrate"
        }
        lappend devices [list [lindex $words 0] {*}[lmap node [lrange $nodes 0 2] {string tolower $node}]]
    }
    if {[llength $devices] == 0} {
        fail "$path holds no npn13G2"
    }
    return $devices
}

# The quad, the devices whose collector is an IF output
proc ::gonmix::dft::quad_devices {devices} {
    variable if_ports
    set quad {}
    foreach device $devices {
        if {[lindex $device 1] in $if_ports} {
            lappend quad $device
        }
    }
    if {[llength $quad] == 0} {
        fail "no npn13G2 has its collector on [join $if_ports { or }]"
    }
    return $quad
}

# The column of one device's voltage, vce_COLLECTOR_EMITTER or
# vbc_BASE_COLLECTOR, which devices on the same nets share
proc ::gonmix::dft::voltage_column {device voltage} {
    lassign $device name collector base emitter
    switch -- $voltage {
        vce {return vce_${collector}_$emitter}
        vbc {return vbc_${base}_$collector}
    }
    fail "no voltage $voltage: vce or vbc"
}

# Every vce_ column must belong to a device and every vbc_ column to a
# quad device, so that a deck written for another cell fails.
proc ::gonmix::dft::check_voltage_columns {kept devices quad} {
    set owned {}
    foreach device $devices {
        dict set owned [voltage_column $device vce] 1
    }
    foreach device $quad {
        dict set owned [voltage_column $device vbc] 1
    }
    dict for {name values} [dict get $kept column] {
        if {[string match vce_* $name] && ![dict exists $owned $name]} {
            fail "column $name belongs to no npn13G2 of the cell"
        }
        if {[string match vbc_* $name] && ![dict exists $owned $name]} {
            fail "column $name belongs to no quad device of the cell"
        }
    }
}

# The greatest or least of one voltage over the devices in one step's
# kept record, as {volts instance}
proc ::gonmix::dft::extreme {kept devices voltage sense} {
    if {$sense ni {greatest least}} {
        fail "no sense $sense: greatest or least"
    }
    set best {}
    foreach device $devices {
        set values [column $kept [voltage_column $device $voltage]]
        if {$sense eq "greatest"} {
            set volts [tcl::mathfunc::max {*}$values]
            set better [expr {$best eq {} || $volts > [lindex $best 0]}]
        } else {
            set volts [tcl::mathfunc::min {*}$values]
            set better [expr {$best eq {} || $volts < [lindex $best 0]}]
        }
        if {$better} {
            set best [list $volts [lindex $device 0]]
        }
    }
    return $best
}

# The source EMF of one step against its level, from the column vemf
proc ::gonmix::dft::check_source {kept frf level rsource} {
    variable source_tolerance
    if {!($rsource > 0)} {
        fail "the source resistance of $rsource ohm is not positive"
    }
    set expected [expr {sqrt(8e-3 * 10 ** ($level / 10.0) * 2 * $rsource)}]
    set emf [input_line $kept vemf $frf]
    if {abs($emf / $expected - 1) > $source_tolerance} {
        fail [format "the source EMF at %g dBm is %.6g V, where the level gives %.6g V" $level $emf $expected]
    }
    return $emf
}

# The level at which the gain has fallen by 1 dB from that at the first
# level, linear in dB between the two levels that straddle it. Returns
# {level_dbm bound}, bound 1 when no level reaches 1 dB.
proc ::gonmix::dft::p1db {levels gains} {
    variable number
    if {[llength $levels] != [llength $gains]} {
        fail "[llength $levels] levels but [llength $gains] gains"
    }
    if {[llength $levels] < 2} {
        fail "too few steps for a compression point: [llength $levels]"
    }
    foreach value [concat $levels $gains] {
        if {![regexp $number $value] || abs(double($value)) > 1e300} {
            fail "'$value' is no level or gain"
        }
    }
    check_levels compression $levels

    return [first_drop $levels $gains 1]
}

# A level as part of a figure's name, -11.75 as m11p75
proc ::gonmix::dft::level_name {level} {
    return [string map {- m . p} [format %g $level]]
}

proc ::gonmix::dft::step_name {step} {
    return [expr {$step eq "lo_alone" ? "LO alone" : "$step dBm"}]
}

# P1dB is taken on the transducer gain, which refers the IF to the power
# available from the source, so that the compression of the pin voltage
# counts. V_CE and V_BC are read over the LO alone and every level.
proc ::gonmix::dft::compression {folder entry frf flo rsource rload devices} {
    set levels [dict get $entry levels]
    set record [dict get $entry record]
    set stop [expr {[dict get $entry settle] + $record}]
    coherent $record [list $frf $flo [expr {$frf - $flo}]]
    set quad [quad_devices $devices]

    # the LO alone, then one step a level
    set steps [concat lo_alone $levels]
    set extra [file join $folder compression_[expr {[llength $steps] + 1}].dat]
    if {[file exists $extra]} {
        fail "$extra: more steps than the [llength $steps] of the table"
    }
    set gains {}
    set extremes {}
    set index 0
    foreach step $steps {
        incr index
        set kept [window [read_waveform [file join $folder compression_$index.dat]] $record $stop]
        check_voltage_columns $kept $devices $quad
        if {$step ne "lo_alone"} {
            check_source $kept $frf $step $rsource
            set gain [power_gain_db $kept $frf $flo $rsource $rload]
            lappend gains $gain
            puts [format "power_gain_db_at_%s = %.6g" [level_name $step] $gain]
        }
        foreach {figure group voltage sense} [list vce_max_v $devices vce greatest \
                vce_min_v $quad vce least vbc_max_v $quad vbc greatest] {
            lassign [extreme $kept $group $voltage $sense] volts device
            if {![dict exists $extremes $figure]
                    || ($sense eq "greatest" && $volts > [lindex [dict get $extremes $figure] 0])
                    || ($sense eq "least" && $volts < [lindex [dict get $extremes $figure] 0])} {
                dict set extremes $figure [list $volts $device $step]
            }
        }
    }

    lassign [p1db $levels $gains] level bound
    puts [format "p1db_dbm = %.6g" $level]
    if {$bound} {
        puts [format "note: p1db_dbm is a lower bound, the power gain at the top step (%g dBm) has fallen by less than 1 dB" $level]
    }
    dict for {figure extreme} $extremes {
        lassign $extreme volts device step
        puts [format "%s = %.6g" $figure $volts]
        puts "note: $figure in $device at step [step_name $step]"
    }
    return 1
}

# Two tones

# IIP3 of one side, from its fundamental and IM3 lines at two levels, in
# dB of any one reference. The intercept takes the lines' ideal slopes of 1
# and 3 through the first level, IIP3 = P + (P_fundamental - P_IM3) / 2.
# The second level gives the IM3 line's rise over the fundamental's, which
# is 3 in the cubic region. Returns {iip3_dbm slope}.
proc ::gonmix::dft::intercept {levels fundamentals products} {
    variable number
    foreach list [list $levels $fundamentals $products] {
        if {[llength $list] != 2} {
            fail "an intercept takes two levels: [llength $list] values"
        }
        foreach value $list {
            if {![regexp $number $value] || abs(double($value)) > 1e300} {
                fail "'$value' is no level or output"
            }
        }
    }
    lassign $levels low high
    lassign $fundamentals fundamental_low fundamental_high
    lassign $products product_low product_high
    if {!($high > $low)} {
        fail "the levels do not rise: $low dBm then $high dBm"
    }
    set fundamental_rise [expr {$fundamental_high - $fundamental_low}]
    if {!($fundamental_rise > 0)} {
        fail "the fundamental does not rise between [format %g $low] and [format %g $high] dBm"
    }
    set slope [expr {($product_high - $product_low) / $fundamental_rise}]
    if {$slope < 2.5 || $slope > 3.5} {
        fail [format "IM3 rises %.3g times as fast as the fundamental, outside 2.5 to 3.5: the levels are not in the cubic region" $slope]
    }
    return [list [expr {$low + ($fundamental_low - $product_low) / 2.0}] $slope]
}

# IIP3 of both sides, the lower reported. Each side pairs a fundamental
# with the IM3 line beside it at the IF: f1 with 2 f1 - f2, f2 with
# 2 f2 - f1.
proc ::gonmix::dft::twotone {folder entry frf flo} {
    variable twotone_spacing
    set levels [dict get $entry levels]
    if {[llength $levels] != 2} {
        fail "twotone takes two levels, not [llength $levels]"
    }
    set record [dict get $entry record]
    set stop [expr {[dict get $entry settle] + $record}]
    set first [expr {$frf - $flo}]
    set second [expr {$first + $twotone_spacing}]
    set lower [expr {2 * $first - $second}]
    set upper [expr {2 * $second - $first}]
    coherent $record [list $frf [expr {$frf + $twotone_spacing}] $flo $first $second $lower $upper]

    set extra [file join $folder twotone_3.dat]
    if {[file exists $extra]} {
        fail "$extra: more steps than the two levels of the table"
    }
    set outputs {}
    foreach level $levels index {1 2} {
        set kept [window [read_waveform [file join $folder twotone_$index.dat]] $record $stop]
        input_line $kept vrf $frf
        input_line $kept vrf [expr {$frf + $twotone_spacing}]
        foreach frequency [list $first $second $lower $upper] {
            dict lappend outputs $frequency [decibels [input_line $kept vif $frequency]]
        }
    }

    set worst {}
    foreach side {lower upper} fundamental [list $first $second] product [list $lower $upper] {
        set fundamentals [dict get $outputs $fundamental]
        set products [dict get $outputs $product]
        foreach level $levels fundamental_db $fundamentals product_db $products {
            puts [format "note: %s side at %g dBm, fundamental %.3f dBV at %g MHz, IM3 %.3f dBV at %g MHz" \
                $side $level $fundamental_db [expr {$fundamental / 1e6}] $product_db [expr {$product / 1e6}]]
        }
        lassign [intercept $levels $fundamentals $products] level slope
        if {$worst eq {} || $level < [lindex $worst 0]} {
            set worst [list $level $slope]
        }
    }
    lassign $worst level slope
    puts [format "iip3_dbm = %.6g" $level]
    puts [format "im3_slope = %.6g" $slope]
    return 1
}

# Match

# The differential input impedance at frequency from the phasors {real
# imaginary} of the pin voltage and of the current into the pins, against
# the reference impedance. Returns a dict of the return loss and of the
# resistance and capacitance in parallel on each side.
proc ::gonmix::dft::return_loss {voltage current frequency reference} {
    if {!($reference > 0)} {
        fail "the reference impedance of $reference ohm is not positive"
    }
    if {!($frequency > 0)} {
        fail "[format %.9g $frequency] Hz is no frequency"
    }
    lassign $voltage vd_re vd_im
    lassign $current id_re id_im

    # Z = V / I
    set magnitude [expr {$id_re ** 2 + $id_im ** 2}]
    if {!($magnitude > 0)} {
        fail "no input current at [format %.9g $frequency] Hz"
    }
    set z_re [expr {($vd_re * $id_re + $vd_im * $id_im) / $magnitude}]
    set z_im [expr {($vd_im * $id_re - $vd_re * $id_im) / $magnitude}]

    # reflection against the reference
    set denominator [expr {($z_re + $reference) ** 2 + $z_im ** 2}]
    set gamma_re [expr {(($z_re - $reference) * ($z_re + $reference) + $z_im ** 2) / $denominator}]
    set gamma_im [expr {(2 * $reference * $z_im) / $denominator}]
    set return_loss [expr {-[decibels [expr {hypot($gamma_re, $gamma_im)}]]}]

    # each side, half the differential impedance
    set side [expr {($z_re / 2) ** 2 + ($z_im / 2) ** 2}]
    set conductance [expr {($z_re / 2) / $side}]
    set susceptance [expr {-($z_im / 2) / $side}]
    if {!($conductance > 0)} {
        fail "the input has no positive resistance at [format %.9g $frequency] Hz"
    }
    return [dict create rf_rl_db $return_loss rin_side_ohm [expr {1 / $conductance}] \
        cin_side_ff [expr {1e15 * $susceptance / (2 * acos(-1) * $frequency)}]]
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
    variable cell_netlist
    if {$bench ni {conv idle compression twotone match}} {
        fail "no bench $bench: conv, idle, compression, twotone or match"
    }
    if {$entry eq {}} {
        set entry [record_of $bench]
    } else {
        set entry [check_record $bench $entry]
    }
    set record [dict get $entry record]
    set stop [expr {[dict get $entry settle] + $record}]

    if {$bench eq "compression"} {
        return [compression $folder $entry [parameter frf] [parameter flo] [parameter rsource] \
            [parameter rload_diff] [npn_devices $cell_netlist]]
    }
    if {$bench eq "twotone"} {
        return [twotone $folder $entry [parameter frf] [parameter flo]]
    }
    if {$bench eq "conv"} {
        set frf [parameter frf]
        set flo [parameter flo]
        coherent $record [conv_tones $frf $flo]
        set kept [window [read_waveform [file join $folder conv.dat]] $record $stop]
        set passed [report gain_db {gain_db $kept $frf $flo}]
        set passed [expr {[report power_gain_db {
            power_gain_db $kept $frf $flo [parameter rsource] [parameter rload_diff]
        }] && $passed}]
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
    if {$bench eq "match"} {
        set frf [parameter frf]
        set flo [parameter flo]
        coherent $record [list $frf $flo [expr {$frf - $flo}]]
        set kept [window [read_waveform [file join $folder match.dat]] $record $stop]
        set figures [return_loss [input_phasor $kept vd $frf] [input_phasor $kept id $frf A] \
            $frf [expr {2 * [parameter rsource]}]]
        foreach name {rf_rl_db rin_side_ohm cin_side_ff} {
            puts [format "%s = %.6g" $name [dict get $figures $name]]
        }
        return 1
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
        puts stderr "usage: tclsh benches/dft.tcl conv|idle|compression|twotone|match \[reference\], with SIGNOFF_DIR set to the run folder"
        exit 2
    }
    set entry {}
    if {[llength $::argv] == 2} {
        if {[catch {dict merge [::gonmix::dft::record_of [lindex $::argv 0]] $::gonmix::dft::reference} entry]} {
            puts stderr "dft: $entry"
            exit 1
        }
    }
    if {[catch {::gonmix::dft::post [lindex $::argv 0] $::env(SIGNOFF_DIR) $entry} passed]} {
        puts stderr "dft: $passed"
        exit 1
    }
    exit [expr {$passed ? 0 : 1}]
}
