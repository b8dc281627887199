package require Tcl 8.6
package require json
package provide gonmix::characterise 0.1

namespace eval ::gonmix::characterise {
    namespace export corners plan run figures characterise

    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # The wrdata reader of the bench post script, one for every table
    source [file join $root benches dft.tcl]

    variable deck_folder [file join $root characterise]
    variable kit ihp-sg13g2
    variable temperatures {-40 27 125}
    variable decks {npn_gummel npn_output npn_flyback npn_ac rppd hv_nmos}
    variable emitters {1 2 4 8}
    variable rppd_widths {0.5 1 2 4}
    variable rppd_lengths {1 2 4 8}
    variable mos_widths {1 2.5 5 10}
    variable mos_lengths {1 2}
    variable osdi {mosvar psp103 psp103_nqs r3_cmc}

    # Conditions of every figure, written into the process file as they
    # stand. The npn13G2's self-heating is left on, as the benches have it.
    # Beta, IC07 and the Early voltage's V_CE window are the SG13G2 Process
    # Specification's (attachment A, A.n, A.ai and A.o), and f_T is read as
    # that document reads it (A.s), from |h21| at 40 GHz and V_CE = 1.2 V.
    # The Early voltage is taken at a fixed V_BE, since under the
    # specification's fixed base current the avalanche current of the model
    # brings it down tenfold between 0.7 and 1.1 V.
    variable conditions {
        npn13G2 {
            self_heating on
            gummel_vcb_v 0
            is_fit_vbe_v {0.5 0.65}
            beta_vbe_v 0.7
            reference_current_a 100e-6
            early_vbe_v 0.7
            early_vce_v {0.7 0.9 1.1}
            re_base_current_a {100e-6 200e-6}
            ac_vce_v 1.2
            ft_frequency_hz 40e9
            capacitance_frequency_hz 1e9
            capacitance_vbe_v 0.6
            rb_frequency_hz 40e9
        }
        rppd {
            voltage_v 0.1
            widths_um {0.5 1 2 4}
            lengths_um {1 2 4 8}
            reference_temperature_c 27
        }
        sg13_hv_nmos {
            widths_um {1 2.5 5 10}
            lengths_um {1 2}
            threshold_vds_v 0.1
            saturation_vds_v 1.0
            overdrive_v 0.3
            lambda_vds_v {0.8 1.0 1.2}
        }
    }
}

proc ::gonmix::characterise::fail {message} {
    return -code error -errorcode {GONMIX CHARACTERISE} $message
}

proc ::gonmix::characterise::lines_of {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

proc ::gonmix::characterise::condition {device key} {
    variable conditions
    return [dict get $conditions $device $key]
}

# Corners

# The process corners of a limits file: each distinct process of its
# [[corner]] tables with the model sections that it names, and the
# temperatures that its corners take at that process.
proc ::gonmix::characterise::corners {path} {
    if {![file readable $path]} {
        fail "$path: cannot read the limits file"
    }
    set lines [lines_of $path]

    set tables {}
    set table {}
    set inside 0
    set number 0
    foreach line $lines {
        incr number
        set text [string trim [regsub {#.*$} $line {}]]
        if {[string match {\[*} $text]} {
            if {$inside} {
                lappend tables $table
            }
            set inside [expr {$text eq {[[corner]]}}]
            set table [dict create line $number]
            continue
        }
        if {!$inside || $text eq ""} {
            continue
        }
        if {![regexp {^([a-z_]+)\s*=\s*(.*)$} $text -> key value]} {
            fail "$path:$number: not a key = value line"
        }
        if {$key in {name process res hbt}} {
            if {![regexp {^"([a-z_]+)"$} $value -> value]} {
                fail "$path:$number: $key is not a quoted name"
            }
            dict set table $key $value
        } elseif {$key eq "temp"} {
            if {![regexp {^-?[0-9]+$} $value]} {
                fail "$path:$number: temp is not a whole number of degrees"
            }
            dict set table temp $value
        }
    }
    if {$inside} {
        lappend tables $table
    }
    if {[llength $tables] == 0} {
        fail "$path: no \[\[corner\]\] table"
    }

    set corners {}
    foreach table $tables {
        set where "$path:[dict get $table line]"
        foreach key {name process temp} {
            if {![dict exists $table $key]} {
                fail "$where: the corner has no $key"
            }
        }
        set process [dict get $table process]
        if {$process ni {tt ss ff}} {
            fail "$where: process '$process' is not tt, ss or ff"
        }
        set sections [dict create mos mos_$process res res_typ hbt hbt_typ]
        foreach key {res hbt} {
            if {[dict exists $table $key]} {
                dict set sections $key ${key}_[dict get $table $key]
            }
        }
        if {[dict exists $corners $process]} {
            if {[dict get $corners $process sections] ne $sections} {
                fail "$where: process $process with other model sections than before"
            }
        } else {
            dict set corners $process [dict create sections $sections temperatures {}]
        }
        dict lappend corners $process locked [dict get $table temp]
    }

    # Every process at the three temperatures and at each locked one
    variable temperatures
    dict for {process corner} $corners {
        set all [lsort -integer -unique [concat $temperatures [dict get $corner locked]]]
        dict set corners $process temperatures $all
        dict unset corners $process locked
    }
    return $corners
}

# Runs

proc ::gonmix::characterise::folder_name {process temperature} {
    if {$temperature < 0} {
        return ${process}_m[expr {-$temperature}]
    }
    return ${process}_$temperature
}

# One run a deck for each process and temperature
proc ::gonmix::characterise::plan {corners folder} {
    variable decks
    set runs {}
    dict for {process corner} $corners {
        foreach temperature [dict get $corner temperatures] {
            foreach deck $decks {
                lappend runs [dict create process $process temperature $temperature deck $deck \
                    sections [dict get $corner sections] \
                    folder [file join $folder [folder_name $process $temperature] $deck]]
            }
        }
    }
    return $runs
}

proc ::gonmix::characterise::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The run folder: the deck, the corner's model sections and temperature,
# and an ngspice start-up file of our own, since the kit's reads HOME
proc ::gonmix::characterise::prepare {run pdk_root} {
    variable deck_folder
    variable osdi
    set folder [dict get $run folder]
    file delete -force $folder
    file mkdir $folder

    set models [file join $pdk_root ihp-sg13g2 libs.tech ngspice models]
    set sections [dict get $run sections]
    set corner [list "* [dict get $run process] at [dict get $run temperature] C"]
    foreach {key library} {mos cornerMOShv.lib res cornerRES.lib hbt cornerHBT.lib} {
        lappend corner ".lib [file join $models $library] [dict get $sections $key]"
    }
    lappend corner ".temp [dict get $run temperature]"
    write_file [file join $folder corner.spice] [join $corner \n]\n

    set start {"set num_threads=1" "set ng_nomodcheck"}
    foreach name $osdi {
        set library [file join $pdk_root ihp-sg13g2 libs.tech ngspice osdi $name.osdi]
        if {![file readable $library]} {
            fail "no $library"
        }
        lappend start "osdi $library"
    }
    write_file [file join $folder .spiceinit] [join $start \n]\n

    set deck [file join $deck_folder [dict get $run deck].spice]
    if {![file readable $deck]} {
        fail "no deck $deck"
    }
    file copy $deck $folder
}

# The first line of an ngspice log that says an error, or ""
proc ::gonmix::characterise::log_error {path} {
    if {![file readable $path]} {
        return "$path: no log"
    }
    set number 0
    foreach line [lines_of $path] {
        incr number
        if {[regexp -nocase {^\s*(error|fatal)\M} $line] || [string match "*Unknown model type*" $line]} {
            return "$path:$number: [string trim $line]"
        }
    }
    return ""
}

# Runs every run, at most JOBS at once, each ngspice on one thread in its
# own folder. REPORT is called with a line as each run ends. The first
# failure stops new runs; those under way end, and the failure is raised.
proc ::gonmix::characterise::run {runs jobs pdk_root {report puts}} {
    variable state
    if {![string is integer -strict $jobs] || $jobs < 1} {
        fail "jobs must be a whole number of at least 1, not '$jobs'"
    }
    if {[auto_execok ngspice] eq ""} {
        fail "ngspice is not on PATH"
    }
    set state [dict create waiting $runs running 0 done 0 planned [llength $runs] failure ""]
    set here [pwd]
    try {
        while 1 {
            while {[dict get $state failure] eq "" && [dict get $state running] < $jobs
                    && [llength [dict get $state waiting]] > 0} {
                set next [lindex [dict get $state waiting] 0]
                dict set state waiting [lrange [dict get $state waiting] 1 end]
                prepare $next $pdk_root
                cd [dict get $next folder]
                set channel [open |[list ngspice -b [dict get $next deck].spice 2>@1] r]
                cd $here
                fconfigure $channel -blocking 0
                dict incr state running
                fileevent $channel readable [list ::gonmix::characterise::collect $channel $next \
                    [file join [dict get $next folder] run.log] $report]
            }
            if {[dict get $state running] == 0} {
                break
            }
            vwait ::gonmix::characterise::state
        }
    } finally {
        cd $here
    }
    if {[dict get $state failure] ne ""} {
        fail [dict get $state failure]
    }
}

proc ::gonmix::characterise::collect {channel run log report} {
    variable state
    set text [read $channel]
    set out [open $log a]
    puts -nonewline $out $text
    close $out
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    variable deck_folder
    set deck [file join [file tail $deck_folder] [dict get $run deck].spice]
    set name "[dict get $run process] [dict get $run temperature] C [dict get $run deck]"
    set problem ""
    set line [log_error $log]
    if {$line ne ""} {
        set problem "$name: $deck: $line"
    } elseif {$status} {
        set problem "$name: $deck: ngspice failed: [lindex [split $message \n] end]; log $log"
    }
    dict incr state running -1
    dict incr state done
    if {$problem ne "" && [dict get $state failure] eq ""} {
        dict set state failure $problem
    }
    {*}$report "characterise: [dict get $state done] of [dict get $state planned] runs, $name"
}

# Tables

proc ::gonmix::characterise::table {folder name scale} {
    if {[catch {::gonmix::dft::read_waveform [file join $folder $name] $scale} table]} {
        fail $table
    }
    return $table
}

proc ::gonmix::characterise::values {table name} {
    if {![dict exists $table $name]} {
        fail "no column $name"
    }
    return [dict get $table $name]
}

# The value of COLUMN in the row where SCALE is AT
proc ::gonmix::characterise::at {table scale at column} {
    set index 0
    foreach value [values $table $scale] {
        if {abs($value - $at) <= 1e-9 * max(1.0, abs($at))} {
            return [lindex [values $table $column] $index]
        }
        incr index
    }
    fail "no row at $scale = $at"
}

# Least-squares line through the points, as slope and intercept
proc ::gonmix::characterise::line {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        fail "a line needs two or more points, given $count"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$count * $sxx - $sx * $sx}]
    if {$denominator == 0} {
        fail "a line through points of one abscissa"
    }
    set slope [expr {($count * $sxy - $sx * $sy) / $denominator}]
    return [list $slope [expr {($sy - $slope * $sx) / $count}]]
}

# X where Y first reaches TARGET, interpolated in log Y
proc ::gonmix::characterise::crossing {xs ys target} {
    set previous_x ""
    foreach x $xs y $ys {
        if {$y >= $target} {
            if {$previous_x eq "" || $previous_y <= 0} {
                fail "the sweep starts above $target"
            }
            set fraction [expr {log($target / $previous_y) / log($y / $previous_y)}]
            return [expr {$previous_x + $fraction * ($x - $previous_x)}]
        }
        set previous_x $x
        set previous_y $y
    }
    fail "the sweep never reaches $target"
}

proc ::gonmix::characterise::thermal_voltage {temperature} {
    return [expr {1.380649e-23 * ($temperature + 273.15) / 1.602176634e-19}]
}

proc ::gonmix::characterise::positive {name value} {
    if {!($value > 0)} {
        fail "$name is $value, where it must be positive"
    }
    return $value
}

# npn13G2

proc ::gonmix::characterise::gummel {folder temperature} {
    variable emitters
    set table [table $folder gummel.dat v-sweep]
    set vbe [values $table v-sweep]
    lassign [condition npn13G2 is_fit_vbe_v] low high
    set reference [condition npn13G2 reference_current_a]
    set thermal [thermal_voltage $temperature]
    set figures {}
    foreach nx $emitters {
        set collector [values $table ic$nx]
        set xs {}
        set ys {}
        foreach v $vbe i $collector {
            if {$v >= $low - 1e-9 && $v <= $high + 1e-9} {
                lappend xs $v
                lappend ys [expr {log([positive "I_C at $v V" $i])}]
            }
        }
        lassign [line $xs $ys] slope intercept
        set beta_vbe [condition npn13G2 beta_vbe_v]
        set ic07 [positive I_C [at $table v-sweep $beta_vbe ic$nx]]
        set ib07 [positive I_B [at $table v-sweep $beta_vbe ib$nx]]
        dict set figures $nx is_a [expr {exp($intercept)}]
        dict set figures $nx n [expr {1.0 / ($slope * $thermal)}]
        dict set figures $nx beta [expr {$ic07 / $ib07}]
        dict set figures $nx ic07_a $ic07
        dict set figures $nx vbe_reference_v [crossing $vbe $collector [expr {$reference * $nx}]]
    }
    return $figures
}

proc ::gonmix::characterise::early {folder} {
    variable emitters
    set table [table $folder output.dat v-sweep]
    lassign [condition npn13G2 early_vce_v] low middle high
    set figures {}
    foreach nx $emitters {
        set slope [expr {([at $table v-sweep $high ic$nx] - [at $table v-sweep $low ic$nx]) / ($high - $low)}]
        positive "the output slope of Nx = $nx" $slope
        dict set figures $nx va_v [expr {[at $table v-sweep $middle ic$nx] / $slope - $middle}]
    }
    return $figures
}

proc ::gonmix::characterise::flyback {folder} {
    variable emitters
    set table [table $folder flyback.dat i-sweep]
    lassign [condition npn13G2 re_base_current_a] low high
    set figures {}
    foreach nx $emitters {
        set xs {}
        set ys {}
        foreach current [values $table i-sweep] voltage [values $table vce$nx] {
            if {$current >= $low * (1 - 1e-9) && $current <= $high * (1 + 1e-9)} {
                lappend xs [expr {$current * $nx}]
                lappend ys $voltage
            }
        }
        dict set figures $nx re_ohm [positive "r_e of Nx = $nx" [lindex [line $xs $ys] 0]]
    }
    return $figures
}

# The AC runs write one file for each V_BE, ac1_K.dat at 1 GHz and
# ac40_K.dat at 40 GHz, and the collector currents in ac_bias.dat.
proc ::gonmix::characterise::admittances {folder frequency_name} {
    set rows {}
    set paths [glob -nocomplain -directory $folder ${frequency_name}_*.dat]
    if {[llength $paths] < 3} {
        fail "$folder: [llength $paths] files ${frequency_name}_*.dat, where the sweep writes one for each V_BE"
    }
    foreach path $paths {
        set row [table $folder [file tail $path] frequency]
        if {[llength [dict get $row frequency]] != 1} {
            fail "$path: [llength [dict get $row frequency]] rows, not one"
        }
        set flat {}
        dict for {name column} $row {
            dict set flat $name [lindex $column 0]
        }
        lappend rows $flat
    }
    return [lsort -command {apply {{a b} {
        expr {[dict get $a bias] < [dict get $b bias] ? -1 : [dict get $a bias] > [dict get $b bias]}
    }}} $rows]
}

proc ::gonmix::characterise::row_value {row name} {
    if {![dict exists $row $name]} {
        fail "no column $name"
    }
    return [dict get $row $name]
}

proc ::gonmix::characterise::ac {folder} {
    variable emitters
    set bias [table $folder ac_bias.dat v-sweep]
    set low [admittances $folder ac1]
    set high [admittances $folder ac40]
    if {[llength $low] != [llength $high]} {
        fail "$folder: [llength $low] files at 1 GHz and [llength $high] at 40 GHz"
    }
    set f_low [condition npn13G2 capacitance_frequency_hz]
    set f_high [condition npn13G2 ft_frequency_hz]
    set capacitance_vbe [condition npn13G2 capacitance_vbe_v]
    set reference [condition npn13G2 reference_current_a]
    set pi [expr {acos(-1)}]

    set figures {}
    foreach nx $emitters {
        set best -1
        set peak 0.0
        set index 0
        set currents {}
        set inputs {}
        foreach slow $low fast $high {
            if {abs([row_value $slow bias] - [row_value $fast bias]) > 1e-9} {
                fail "$folder: the 1 GHz and 40 GHz files of one index are at other V_BE"
            }
            set v [row_value $fast bias]
            set y11 [list [row_value $fast y11r$nx] [row_value $fast y11i$nx]]
            set y21 [list [row_value $fast y21r$nx] [row_value $fast y21i$nx]]
            set h21 [expr {hypot([lindex $y21 0], [lindex $y21 1]) / hypot([lindex $y11 0], [lindex $y11 1])}]
            set ft [expr {$h21 * $f_high}]
            if {$ft > $peak} {
                set peak $ft
                set best $index
            }
            lappend currents [at $bias v-sweep $v ic$nx]
            lassign $y11 g b
            lappend inputs [expr {$g / ($g * $g + $b * $b)}]
            if {abs($v - $capacitance_vbe) < 1e-9} {
                set omega [expr {2 * $pi * $f_low}]
                set cjc [expr {-[row_value $slow y12i$nx] / $omega}]
                dict set figures $nx cjc_f [positive "C_jc of Nx = $nx" $cjc]
                dict set figures $nx cje_f [positive "C_je of Nx = $nx" \
                    [expr {[row_value $slow y11i$nx] / $omega - $cjc}]]
            }
            incr index
        }
        if {![dict exists $figures $nx cjc_f]} {
            fail "$folder: no AC run at V_BE = $capacitance_vbe V"
        }
        if {$best <= 0 || $best >= [llength $high] - 1} {
            fail "$folder: f_T of Nx = $nx peaks at the end of the V_BE sweep"
        }
        dict set figures $nx ft_peak_hz $peak
        dict set figures $nx ic_ft_peak_a [lindex $currents $best]

        # Input resistance at the reference current, interpolated in log I_C
        set target [expr {$reference * $nx}]
        set indices {}
        for {set i 0} {$i < [llength $currents]} {incr i} {
            lappend indices $i
        }
        set position [crossing $indices $currents $target]
        set lower [expr {int(floor($position))}]
        set fraction [expr {$position - $lower}]
        set upper [expr {min($lower + 1, [llength $inputs] - 1)}]
        dict set figures $nx input_resistance_ohm [expr {[lindex $inputs $lower] * (1 - $fraction)
            + [lindex $inputs $upper] * $fraction}]
    }
    return $figures
}

# rppd

proc ::gonmix::characterise::number_name {value} {
    return [string map {. p} $value]
}

proc ::gonmix::characterise::rppd {folder} {
    variable rppd_widths
    variable rppd_lengths
    set table [table $folder rppd.dat v-sweep]
    set inverse_slopes {}
    set heads {}
    foreach w $rppd_widths {
        set resistances {}
        foreach l $rppd_lengths {
            set column [values $table w[number_name $w]_l[number_name $l]]
            if {[llength $column] != 1} {
                fail "rppd.dat: [llength $column] rows, not one"
            }
            lappend resistances [positive "R at w $w l $l" [lindex $column 0]]
        }
        lassign [line $rppd_lengths $resistances] slope intercept
        lappend inverse_slopes [expr {1.0 / [positive "dR/dl at w $w" $slope]}]
        lappend heads [expr {$intercept / 2.0}]
    }

    # 1/(dR/dl) = (w + dw) / R_sheet, and each head is R_head / w
    lassign [line $rppd_widths $inverse_slopes] slope intercept
    set sheet [expr {1.0 / [positive "the sheet fit's slope" $slope]}]
    set numerator 0.0
    set denominator 0.0
    foreach w $rppd_widths head $heads {
        set numerator [expr {$numerator + $head / $w}]
        set denominator [expr {$denominator + 1.0 / ($w * $w)}]
    }
    return [dict create sheet_ohm $sheet width_delta_um [expr {$intercept * $sheet}] \
        head_ohm_um [positive "the head resistance" [expr {$numerator / $denominator}]]]
}

# R(T) = R(T0) (1 + tc1 (T - T0) + tc2 (T - T0)^2), through three
# temperatures of which one is T0
proc ::gonmix::characterise::temperature_coefficients {values reference} {
    if {![dict exists $values $reference] || [dict size $values] != 3} {
        fail "temperature coefficients need $reference C and two other temperatures, given [dict keys $values]"
    }
    set r0 [dict get $values $reference]
    set points {}
    dict for {temperature value} $values {
        if {$temperature != $reference} {
            lappend points [expr {$temperature - $reference}] [expr {$value / $r0 - 1}]
        }
    }
    lassign $points d1 y1 d2 y2
    set determinant [expr {$d1 * $d2 * $d2 - $d2 * $d1 * $d1}]
    set tc1 [expr {($y1 * $d2 * $d2 - $y2 * $d1 * $d1) / $determinant}]
    set tc2 [expr {($d1 * $y2 - $d2 * $y1) / $determinant}]
    return [list $tc1 $tc2]
}

# sg13_hv_nmos

proc ::gonmix::characterise::hv_nmos {folder} {
    variable mos_widths
    variable mos_lengths
    set linear [table $folder hv_nmos_linear.dat v-sweep]
    set output [table $folder hv_nmos_output.dat v-sweep]
    set figures {}
    foreach width $mos_widths {
        foreach length $mos_lengths {
            dict set figures $width $length [mos_figures $linear $output $width $length]
        }
    }
    return $figures
}

proc ::gonmix::characterise::mos_figures {linear output width length} {
    set vds_linear [condition sg13_hv_nmos threshold_vds_v]
    set overdrive [condition sg13_hv_nmos overdrive_v]
    set vds_saturation [condition sg13_hv_nmos saturation_vds_v]
    lassign [condition sg13_hv_nmos lambda_vds_v] vds_low vds_middle vds_high
    set column id_w[number_name $width]_l[number_name $length]

    # Threshold by the steepest slope at V_DS = 0.1 V
    set vgs [values $linear v-sweep]
    set id [values $linear $column]
    set best ""
    set steepest 0.0
    for {set k 1} {$k < [llength $vgs] - 1} {incr k} {
        set slope [expr {([lindex $id $k+1] - [lindex $id $k-1]) / ([lindex $vgs $k+1] - [lindex $vgs $k-1])}]
        if {$slope > $steepest} {
            set steepest $slope
            set best $k
        }
    }
    if {$best eq ""} {
        fail "no rising drain current at W = $width um and L = $length um"
    }
    set vth [expr {[lindex $vgs $best] - [lindex $id $best] / $steepest - $vds_linear / 2}]

    # The output table's gate step nearest V_th + overdrive
    set gate [expr {round(($vth + $overdrive) * 100) / 100.0}]
    set currents {}
    foreach vds [list $vds_low $vds_middle $vds_high] {
        set found ""
        foreach d [values $output v-sweep] g [values $output vg] i [values $output $column] {
            if {abs($d - $vds) < 1e-9 && abs($g - $gate) < 1e-9} {
                set found $i
            }
        }
        if {$found eq ""} {
            fail "hv_nmos_output.dat: no row at V_DS $vds V and V_GS $gate V"
        }
        lappend currents $found
    }
    lassign $currents low middle high
    set conductance [expr {($high - $low) / ($vds_high - $vds_low)}]
    set lambda [expr {$conductance / ([positive I_D $middle] - $conductance * $vds_middle)}]
    set drive [expr {$gate - $vth}]
    set factor [expr {2 * $middle * $length / ($width * $drive * $drive * (1 + $lambda * $vds_saturation))}]
    return [dict create vth_v $vth current_factor_a_per_v2 $factor lambda_per_v $lambda]
}

# Figures of one process and temperature from its run folders
proc ::gonmix::characterise::figures {folder temperature} {
    set npn [gummel [file join $folder npn_gummel] $temperature]
    foreach part [list [early [file join $folder npn_output]] [flyback [file join $folder npn_flyback]] \
            [ac [file join $folder npn_ac]]] {
        dict for {nx values} $part {
            dict set npn $nx [dict merge [dict get $npn $nx] $values]
        }
    }
    dict for {nx values} $npn {
        dict set npn $nx rb_ohm [positive "r_b of Nx = $nx" \
            [expr {[dict get $values input_resistance_ohm] - [dict get $values re_ohm]}]]
        dict unset npn $nx input_resistance_ohm
    }
    return [dict create npn13G2 $npn rppd [rppd [file join $folder rppd]] \
        sg13_hv_nmos [hv_nmos [file join $folder hv_nmos]]]
}

# Drawable ranges from the kit's PCell technology file

proc ::gonmix::characterise::micrometres {text} {
    if {![regexp {^([0-9.]+)u$} $text -> value]} {
        fail "'$text' is not a length in um"
    }
    return [expr {double($value)}]
}

proc ::gonmix::characterise::kit_ranges {pdk_root} {
    set path [file join $pdk_root ihp-sg13g2 libs.tech klayout python sg13g2_pycell_lib sg13g2_tech.json]
    if {![file readable $path]} {
        fail "no $path"
    }
    set channel [open $path r]
    set tech [::json::json2dict [read $channel]]
    close $channel
    set parameters [dict get $tech techParams]
    set get [list apply {{parameters key} {
        if {![dict exists $parameters $key]} {
            return -code error -errorcode {GONMIX CHARACTERISE} "the kit's technology file has no $key"
        }
        dict get $parameters $key
    }} $parameters]
    return [dict create \
        npn13G2 [dict create nx_least [{*}$get npn13G2_minNX] nx_greatest [{*}$get npn13G2_maxNX]] \
        rppd [dict create w_least_um [micrometres [{*}$get rppd_minW]] l_least_um [micrometres [{*}$get rppd_minL]]] \
        sg13_hv_nmos [dict create w_least_um [micrometres [{*}$get nmosHV_minW]] \
            w_greatest_um [micrometres [{*}$get nmosHV_maxW]] l_least_um [micrometres [{*}$get nmosHV_minL]]]]
}

# The process file

proc ::gonmix::characterise::format_value {value} {
    if {[string is double -strict $value] && ![string is integer -strict $value]} {
        return [format %.5g $value]
    }
    return $value
}

proc ::gonmix::characterise::format_dict {values} {
    set words {}
    dict for {key value} $values {
        lappend words $key [format_value $value]
    }
    return $words
}

proc ::gonmix::characterise::text {corners results ranges limits} {
    variable kit
    variable conditions
    set lines [list "# Generated by bin/gonmix characterise from the kit's ngspice models and [file tail $limits]; run it again rather than edit this file."]
    lappend lines "kit $kit" "range {"
    dict for {device values} $ranges {
        lappend lines "    $device [list [format_dict $values]]"
    }
    lappend lines "}" "conditions {"
    dict for {device values} $conditions {
        lappend lines "    $device {"
        dict for {key value} $values {
            lappend lines "        $key [list $value]"
        }
        lappend lines "    }"
    }
    lappend lines "}" "corners {"
    dict for {process corner} $corners {
        lappend lines "    $process [list [dict get $corner sections]]"
    }
    lappend lines "}"

    foreach device {npn13G2 sg13_hv_nmos} {
        lappend lines "$device {"
        dict for {process corner} $corners {
            lappend lines "    $process {"
            foreach temperature [dict get $corner temperatures] {
                lappend lines "        $temperature {"
                dict for {size values} [dict get $results $process $temperature $device] {
                    if {$device eq "npn13G2"} {
                        lappend lines "            $size [list [format_dict $values]]"
                        continue
                    }
                    lappend lines "            $size {"
                    dict for {length figures} $values {
                        lappend lines "                $length [list [format_dict $figures]]"
                    }
                    lappend lines "            }"
                }
                lappend lines "        }"
            }
            lappend lines "    }"
        }
        lappend lines "}"
    }

    lappend lines "rppd {"
    dict for {process corner} $corners {
        lappend lines "    $process {"
        set sheets {}
        set heads {}
        foreach temperature [dict get $corner temperatures] {
            set values [dict get $results $process $temperature rppd]
            lappend lines "        $temperature [list [format_dict $values]]"
            dict set sheets $temperature [dict get $values sheet_ohm]
            dict set heads $temperature [dict get $values head_ohm_um]
        }
        set reference [condition rppd reference_temperature_c]
        lassign [temperature_coefficients $sheets $reference] tc1 tc2
        lassign [temperature_coefficients $heads $reference] head_tc1
        lappend lines "        temperature [list [format_dict [dict create sheet_tc1 $tc1 sheet_tc2 $tc2 head_tc1 $head_tc1]]]"
        lappend lines "    }"
    }
    lappend lines "}"
    return [join $lines \n]\n
}

# Where the slow process corner is not slower than the fast one: rppd's
# sheet resistance must be higher at ss than at ff and the npn13G2's I_S
# lower, at every temperature and emitter count
proc ::gonmix::characterise::spread_problems {results} {
    set problems {}
    foreach process {ss ff} {
        if {![dict exists $results $process]} {
            return [list "no $process corner to compare"]
        }
    }
    dict for {temperature slow} [dict get $results ss] {
        if {![dict exists $results ff $temperature]} {
            lappend problems "no ff run at $temperature C"
            continue
        }
        set fast [dict get $results ff $temperature]
        set slow_sheet [dict get $slow rppd sheet_ohm]
        set fast_sheet [dict get $fast rppd sheet_ohm]
        if {!($slow_sheet > $fast_sheet)} {
            lappend problems "rppd sheet resistance at $temperature C is $slow_sheet ohm at ss and $fast_sheet ohm at ff"
        }
        dict for {nx values} [dict get $slow npn13G2] {
            set slow_is [dict get $values is_a]
            set fast_is [dict get $fast npn13G2 $nx is_a]
            if {!($slow_is < $fast_is)} {
                lappend problems "npn13G2 Nx = $nx I_S at $temperature C is $slow_is A at ss and $fast_is A at ff"
            }
        }
    }
    return $problems
}

# The whole command: plan, run, read and write. Nothing is written when a
# run or a reading fails.
proc ::gonmix::characterise::characterise {limits output runs_folder jobs pdk_root {report puts}} {
    set corners [corners $limits]
    set ranges [kit_ranges $pdk_root]
    set runs [plan $corners $runs_folder]
    run $runs $jobs $pdk_root $report
    set results {}
    dict for {process corner} $corners {
        foreach temperature [dict get $corner temperatures] {
            set folder [file join $runs_folder [folder_name $process $temperature]]
            if {[catch {figures $folder $temperature} values]} {
                fail "$folder: $values"
            }
            dict set results $process $temperature $values
        }
    }
    set problems [spread_problems $results]
    if {[llength $problems] > 0} {
        fail "the corners' spread has the wrong sense: [join $problems {; }]"
    }
    set text [text $corners $results $ranges $limits]
    file mkdir [file dirname $output]
    write_file $output.new $text
    file rename -force $output.new $output
    return $output
}
