package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set ::auto_path [linsert $::auto_path 0 [file join $root lib]]
package require gonmix::characterise
package require gonmix::drawable

set cases [file join $root tests cases]
set limits [file join $root signoff mixer.limits.toml]
set process_path [file join $root designs process sg13g2.process]
set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The committed process file, without its first line
proc process {args} {
    set text [read_text $::process_path]
    set values [join [lrange [split $text \n] 1 end] \n]
    return [dict get $values {*}$args]
}

# The numbers of a row of the process specification's fixture, in the
# order the document prints them
proc specification {name} {
    foreach line [split [read_text [file join $::root tests fixtures sg13g2_process_spec.txt]] \n] {
        set words [regexp -all -inline {\S+} $line]
        set index [lsearch -exact $words $name]
        if {$index >= 0} {
            set numbers {}
            foreach word [lrange $words $index+2 end] {
                if {[string is double -strict $word]} {
                    lappend numbers $word
                }
            }
            return $numbers
        }
    }
    error "no row $name in the fixture"
}

proc within {value expected fraction} {
    expr {abs($value - $expected) <= $fraction * abs($expected)}
}

proc refusal {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [list [lindex [dict get $options -errorcode] 1] $message]
    }
    return [list none ""]
}

# A wrdata table in FOLDER
proc write_table {folder name columns} {
    file mkdir $folder
    set lines [list [join [dict keys $columns]]]
    set count [llength [lindex [dict values $columns] 0]]
    for {set row 0} {$row < $count} {incr row} {
        set fields {}
        foreach column [dict values $columns] {
            lappend fields [format %.10e [lindex $column $row]]
        }
        lappend lines [join $fields]
    }
    set channel [open [file join $folder $name] w]
    puts $channel [join $lines \n]
    close $channel
}

proc range_of {first last step} {
    set values {}
    for {set k 0} {$first + $k * $step <= $last + 1e-9} {incr k} {
        lappend values [expr {$first + $k * $step}]
    }
    return $values
}

close [file tempfile scratch_root gonmix_characterise]
file delete $scratch_root
file mkdir $scratch_root

proc scratch {name} {
    set folder [file join $::scratch_root $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Corners

test characterise-corners-locked {the locked limits give three processes at three temperatures} -body {
    set corners [::gonmix::characterise::corners $limits]
    list [dict keys $corners] [dict get $corners ss sections] [dict get $corners ff temperatures]
} -result {{tt ss ff} {mos mos_ss res res_wcs hbt hbt_wcs} {-40 27 125}}

test characterise-corners-extra-temperature {a locked temperature outside the three is characterised too} -body {
    set corners [::gonmix::characterise::corners [file join $cases characterise_limits_extra_temperature.toml]]
    list [dict get $corners ss temperatures] [dict get $corners tt sections]
} -result {{-40 27 85 125} {mos mos_tt res res_typ hbt hbt_typ}}

foreach {name file pattern} {
    missing characterise_limits_absent.toml {*cannot read the limits file}
    no-corner characterise_limits_no_corner.toml {*no \[\[corner\]\] table}
    no-process characterise_limits_no_process.toml {*:1: the corner has no process}
    unknown-process characterise_limits_unknown_process.toml {*process 'sf' is not tt, ss or ff}
    other-sections characterise_limits_other_sections.toml {*:8: process ss with other model sections than before}
    garbled characterise_limits_garbled.toml {*:3: not a key = value line}
    temperature-fraction characterise_limits_temperature_fraction.toml {*:4: temp is not a whole number of degrees}
} {
    test characterise-corners-refuses-$name "a limits file that is $name is refused" -body {
        lassign [refusal {::gonmix::characterise::corners [file join $cases $file]}] code message
        list $code [string match $pattern $message]
    } -result {CHARACTERISE 1}
}

test characterise-plan {one run a deck for each process and temperature} -body {
    set runs [::gonmix::characterise::plan [::gonmix::characterise::corners $limits] /tmp/runs]
    list [llength $runs] [dict get [lindex $runs 0] folder] [dict get [lindex $runs end] folder]
} -result {54 /tmp/runs/tt_m40/npn_gummel /tmp/runs/ff_125/hv_nmos}

# Fits

test characterise-line {a least-squares line through exact points} -body {
    lmap value [::gonmix::characterise::line {1 2 3 4} {5 7 9 11}] {format %.9g $value}
} -result {2 3}

test characterise-line-one-point {a line through one point is refused} -body {
    lindex [refusal {::gonmix::characterise::line {1} {5}}] 1
} -result {a line needs two or more points, given 1}

test characterise-crossing {the crossing is interpolated in log y} -body {
    format %.6f [::gonmix::characterise::crossing {0 1} {1e-6 1e-4} 1e-5]
} -result 0.500000

test characterise-crossing-never {a sweep that never reaches the target is refused} -body {
    lindex [refusal {::gonmix::characterise::crossing {0 1} {1e-6 1e-5} 1e-4}] 1
} -result {the sweep never reaches 1e-4}

test characterise-crossing-above {a sweep that starts above the target is refused} -body {
    lindex [refusal {::gonmix::characterise::crossing {0 1} {1e-3 1e-2} 1e-4}] 1
} -result {the sweep starts above 1e-4}

test characterise-temperature-coefficients {tc1 and tc2 come back from three temperatures} -body {
    set values {}
    foreach temperature {-40 27 125} {
        set d [expr {$temperature - 27}]
        dict set values $temperature [expr {260 * (1 + 170e-6 * $d + 0.4e-6 * $d * $d)}]
    }
    lmap value [::gonmix::characterise::temperature_coefficients $values 27] {format %.6g $value}
} -result {0.00017 4e-07}

test characterise-temperature-coefficients-no-reference {coefficients without the reference temperature are refused} -body {
    lindex [refusal {::gonmix::characterise::temperature_coefficients {-40 1 85 2 125 3} 27}] 0
} -result CHARACTERISE

# Corner spread

proc spread {slow_sheet fast_sheet slow_is fast_is} {
    dict create \
        ss [dict create 27 [dict create rppd [dict create sheet_ohm $slow_sheet] npn13G2 [dict create 1 [dict create is_a $slow_is]]]] \
        ff [dict create 27 [dict create rppd [dict create sheet_ohm $fast_sheet] npn13G2 [dict create 1 [dict create is_a $fast_is]]]]
}

test characterise-spread-right {a slow corner of higher sheet and lower I_S passes} -body {
    ::gonmix::characterise::spread_problems [spread 286 234 0.9e-17 1.4e-17]
} -result {}

test characterise-spread-sheet-swapped {a slow corner of lower sheet resistance fails} -body {
    llength [::gonmix::characterise::spread_problems [spread 234 286 0.9e-17 1.4e-17]]
} -result 1

test characterise-spread-is-swapped {a slow corner of higher I_S fails} -body {
    llength [::gonmix::characterise::spread_problems [spread 286 234 1.4e-17 0.9e-17]]
} -result 1

test characterise-spread-equal {equal corners fail} -body {
    llength [::gonmix::characterise::spread_problems [spread 260 260 1e-17 1e-17]]
} -result 2

test characterise-spread-committed {the committed file's slow corner is slower at every temperature} -body {
    set results {}
    foreach process {ss ff} {
        foreach temperature {-40 27 125} {
            dict set results $process $temperature rppd [process rppd $process $temperature]
            dict set results $process $temperature npn13G2 [process npn13G2 $process $temperature]
        }
    }
    ::gonmix::characterise::spread_problems $results
} -result {}

# Tables of known devices

proc ideal_gummel {folder} {
    set vbe [range_of 0.4 1.0 0.005]
    set columns [dict create v-sweep $vbe]
    set thermal [::gonmix::characterise::thermal_voltage 27]
    foreach nx {1 2 4 8} {
        set collector [lmap v $vbe {expr {1e-17 * $nx * exp($v / $thermal)}}]
        dict set columns ic$nx $collector
        dict set columns ib$nx [lmap i $collector {expr {$i / 500.0}}]
    }
    write_table $folder gummel.dat $columns
}

test characterise-gummel-ideal {an ideal diode gives its I_S, n = 1, beta and V_BE} -body {
    set folder [scratch gummel]
    ideal_gummel $folder
    set figures [::gonmix::characterise::gummel $folder 27]
    set thermal [::gonmix::characterise::thermal_voltage 27]
    list [format %.4g [dict get $figures 4 is_a]] [format %.5f [dict get $figures 2 n]] \
        [format %.4g [dict get $figures 8 beta]] \
        [expr {abs([dict get $figures 1 vbe_reference_v] - $thermal * log(1e-4 / 1e-17)) < 1e-6}]
} -result {4e-17 1.00000 500 1}

test characterise-gummel-no-column {a Gummel table without a base current column is refused} -body {
    set folder [scratch gummel_column]
    write_table $folder gummel.dat [dict create v-sweep {0.5 0.6 0.7} ic1 {1 2 3}]
    lindex [refusal {::gonmix::characterise::gummel $folder 27}] 1
} -result {no column ib1}

test characterise-gummel-missing {a run folder without its table is refused} -body {
    set folder [scratch gummel_missing]
    string match "no waveform file */gummel.dat" [lindex [refusal {::gonmix::characterise::gummel $folder 27}] 1]
} -result 1

test characterise-gummel-garbled {a garbled number in the table is refused} -body {
    set folder [scratch gummel_garbled]
    ideal_gummel $folder
    set text [read_text [file join $folder gummel.dat]]
    set channel [open [file join $folder gummel.dat] w]
    puts -nonewline $channel [regsub {\n(\S+)} $text "\n0.4x"]
    close $channel
    string match "*'0.4x' is not a number" [lindex [refusal {::gonmix::characterise::gummel $folder 27}] 1]
} -result 1

proc linear_output {folder early} {
    set vce [range_of 0.5 1.5 0.05]
    set columns [dict create v-sweep $vce]
    foreach nx {1 2 4 8} {
        dict set columns ic$nx [lmap v $vce {expr {3.7e-6 * $nx * (1 + $v / $early)}}]
    }
    write_table $folder output.dat $columns
}

test characterise-early-linear {a straight output curve gives its Early voltage} -body {
    set folder [scratch early]
    linear_output $folder 150.0
    format %.6g [dict get [::gonmix::characterise::early $folder] 4 va_v]
} -result 150

test characterise-early-falling {a falling output curve is refused} -body {
    set folder [scratch early_falling]
    linear_output $folder -150.0
    string match "the output slope of Nx = 1 is -*, where it must be positive" \
        [lindex [refusal {::gonmix::characterise::early $folder}] 1]
} -result 1

test characterise-early-no-row {an output table without the 0.9 V row is refused} -body {
    set folder [scratch early_row]
    write_table $folder output.dat [dict create v-sweep {0.7 1.1} ic1 {1e-6 2e-6} ic2 {1 2} ic4 {1 2} ic8 {1 2}]
    lindex [refusal {::gonmix::characterise::early $folder}] 1
} -result {no row at v-sweep = 0.9}

test characterise-flyback-linear {a straight flyback curve gives r_e over Nx} -body {
    set folder [scratch flyback]
    set current [range_of 0.05e-3 0.5e-3 0.025e-3]
    set columns [dict create i-sweep $current]
    foreach nx {1 2 4 8} {
        dict set columns vce$nx [lmap i $current {expr {0.005 + 28.0 / $nx * $i * $nx}}]
    }
    write_table $folder flyback.dat $columns
    set figures [::gonmix::characterise::flyback $folder]
    list [format %.5g [dict get $figures 1 re_ohm]] [format %.5g [dict get $figures 8 re_ohm]]
} -result {28 3.5}

proc ideal_rppd {folder} {
    set columns [dict create v-sweep 0.1]
    foreach w {0.5 1 2 4} {
        foreach l {1 2 4 8} {
            dict set columns w[string map {. p} $w]_l$l [expr {260.0 * $l / ($w + 0.006) + 2 * 35.0 / $w}]
        }
    }
    write_table $folder rppd.dat $columns
}

test characterise-rppd-ideal {resistors of known sheet, width delta and heads give them back} -body {
    set folder [scratch rppd]
    ideal_rppd $folder
    lmap value [dict values [::gonmix::characterise::rppd $folder]] {format %.5g $value}
} -result {260 0.006 35}

test characterise-rppd-no-size {a table without one of the sizes is refused} -body {
    set folder [scratch rppd_size]
    write_table $folder rppd.dat [dict create v-sweep 0.1 w0p5_l1 600]
    lindex [refusal {::gonmix::characterise::rppd $folder}] 1
} -result {no column w0p5_l2}

proc square_law_nmos {folder threshold factor lambda} {
    set vgs [range_of 0 2 0.01]
    set linear [dict create v-sweep $vgs]
    set output [dict create v-sweep {} vg {}]
    set sizes {}
    foreach width {1 2.5 5 10} {
        foreach length {1 2} {
            lappend sizes id_w[string map {. p} $width]_l$length [expr {$factor * $width / $length}]
        }
    }
    foreach {column beta} $sizes {
        dict set linear $column [lmap v $vgs {expr {$v > $threshold + 0.05 ?
            $beta * ($v - $threshold - 0.05) * 0.1 : 1e-12}}]
    }
    foreach gate [range_of 0.5 1.5 0.01] {
        foreach drain [range_of 0 3.3 0.05] {
            dict lappend output v-sweep $drain
            dict lappend output vg $gate
            foreach {column beta} $sizes {
                set drive [expr {max($gate - $threshold, 0.0)}]
                dict lappend output $column [expr {$beta / 2 * $drive * $drive * (1 + $lambda * $drain) + 1e-12}]
            }
        }
    }
    write_table $folder hv_nmos_linear.dat $linear
    write_table $folder hv_nmos_output.dat $output
}

test characterise-hv-nmos-square-law {a square-law device gives its threshold, current factor and lambda} -body {
    set folder [scratch nmos]
    square_law_nmos $folder 0.7 1.8e-4 0.05
    set figures [::gonmix::characterise::hv_nmos $folder]
    list [lmap value [dict values [dict get $figures 2.5 2]] {format %.4g $value}] [dict keys $figures]
} -result {{0.7 0.00018 0.05} {1 2.5 5 10}}

test characterise-hv-nmos-off {a device that never turns on is refused} -body {
    set folder [scratch nmos_off]
    write_table $folder hv_nmos_linear.dat [dict create v-sweep {0 1 2} id_w1_l1 {0 0 0}]
    write_table $folder hv_nmos_output.dat [dict create v-sweep {0} vg {0.5} id_w1_l1 {0}]
    lindex [refusal {::gonmix::characterise::hv_nmos $folder}] 1
} -result {no rising drain current at W = 1 um and L = 1 um}

# A transistor of fixed transconductance per current with a pole in h21:
# f_T = F at the middle bias and lower at the ends
proc synthetic_ac {folder peak_index} {
    set biases {0.6 0.7 0.8 0.9 1.0}
    write_table $folder ac_bias.dat [dict create v-sweep $biases \
        ic1 {1e-6 1e-5 1e-4 1e-3 1e-2} ic2 {2e-6 2e-5 2e-4 2e-3 2e-2} \
        ic4 {4e-6 4e-5 4e-4 4e-3 4e-2} ic8 {8e-6 8e-5 8e-4 8e-3 8e-2}]
    set pi [expr {acos(-1)}]
    set index 0
    foreach bias $biases {
        set ft [expr {$index == $peak_index ? 3e11 : 1e11 + 1e10 * $index}]
        foreach frequency {1e9 40e9} name {ac1 ac40} {
            set omega [expr {2 * $pi * $frequency}]
            set columns [dict create frequency $frequency bias $bias]
            foreach nx {1 2 4 8} {
                # y11 = g + j omega (C_pi + C_mu) and y21 = g_m, where h21 = g_m / |y11|
                set cmu [expr {1e-15 * $nx}]
                set cpi [expr {2e-15 * $nx}]
                set g [expr {1e-3 * $nx}]
                set b [expr {$omega * ($cpi + $cmu)}]
                set gm [expr {$ft / $frequency * hypot($g, $b)}]
                dict set columns y11r$nx $g
                dict set columns y11i$nx $b
                dict set columns y21r$nx $gm
                dict set columns y21i$nx 0
                dict set columns y12i$nx [expr {-$omega * $cmu}]
            }
            write_table $folder ${name}_[expr {$index + 1}].dat $columns
        }
        incr index
    }
}

test characterise-ac-synthetic {f_T, its current, the capacitances and the input resistance of a known admittance} -body {
    set folder [scratch ac]
    synthetic_ac $folder 2
    set figures [dict get [::gonmix::characterise::ac $folder] 4]
    set omega [expr {2 * acos(-1) * 40e9}]
    set g 4e-3
    set b [expr {$omega * 12e-15}]
    list [format %.4g [dict get $figures ft_peak_hz]] [format %.4g [dict get $figures ic_ft_peak_a]] \
        [format %.4g [dict get $figures cje_f]] [format %.4g [dict get $figures cjc_f]] \
        [expr {abs([dict get $figures input_resistance_ohm] - $g / ($g * $g + $b * $b)) < 1e-6}]
} -result {3e+11 0.0004 8e-15 4e-15 1}

test characterise-ac-peak-at-end {an f_T that peaks at the end of the sweep is refused} -body {
    set folder [scratch ac_end]
    synthetic_ac $folder 4
    string match "*f_T of Nx = 1 peaks at the end of the V_BE sweep" [lindex [refusal {::gonmix::characterise::ac $folder}] 1]
} -result 1

test characterise-ac-peak-at-start {an f_T that peaks at the start of the sweep is refused} -body {
    set folder [scratch ac_start]
    synthetic_ac $folder 0
    string match "*f_T of Nx = 1 peaks at the end of the V_BE sweep" [lindex [refusal {::gonmix::characterise::ac $folder}] 1]
} -result 1

test characterise-ac-few-files {an AC folder with too few bias files is refused} -body {
    set folder [scratch ac_few]
    synthetic_ac $folder 2
    foreach index {2 3 4 5} {
        file delete [file join $folder ac40_$index.dat]
    }
    string match "*1 files ac40_*.dat*" [lindex [refusal {::gonmix::characterise::ac $folder}] 1]
} -result 1

# Runner

test characterise-run-error {a deck that ngspice refuses stops the run with the deck and the log line} -constraints kit -body {
    set ::gonmix::characterise::deck_folder $cases
    set runs [list [dict create process tt temperature 27 deck characterise_error \
        sections {mos mos_tt res res_typ hbt hbt_typ} folder [file join [scratch run_error] tt_27 characterise_error]]]
    set result [refusal {::gonmix::characterise::run $runs 1 $pdk_root {apply {{line} {}}}}]
    set ::gonmix::characterise::deck_folder [file join $root characterise]
    set result
} -match regexp -result {^CHARACTERISE \{tt 27 C characterise_error: cases/characterise_error.spice: .*run.log:[0-9]+: .*\}$}

test characterise-run-lines {each run prints a line with the count done and planned} -constraints kit -body {
    set ::gonmix::characterise::deck_folder $cases
    set folder [scratch run_lines]
    set runs {}
    foreach temperature {-40 27} {
        lappend runs [dict create process tt temperature $temperature deck characterise_quiet \
            sections {mos mos_tt res res_typ hbt hbt_typ} folder [file join $folder $temperature]]
    }
    set ::lines {}
    ::gonmix::characterise::run $runs 2 $pdk_root {lappend ::lines}
    set ::gonmix::characterise::deck_folder [file join $root characterise]
    list [lsort [lmap line $::lines {regsub {, .*} $line {}}]] \
        [lsort [lmap line $::lines {regsub {.*runs, } $line {}}]] [file exists [file join $folder 27 quiet.dat]]
} -result {{{characterise: 1 of 2 runs} {characterise: 2 of 2 runs}} {{tt -40 C characterise_quiet} {tt 27 C characterise_quiet}} 1}

test characterise-run-jobs {a job count of zero is refused} -body {
    lindex [refusal {::gonmix::characterise::run {} 0 $pdk_root}] 1
} -result {jobs must be a whole number of at least 1, not '0'}

test characterise-run-no-ngspice {a run without ngspice on PATH fails} -body {
    set path $::env(PATH)
    set ::env(PATH) /nonexistent
    auto_reset
    set result [refusal {::gonmix::characterise::run {} 1 $pdk_root}]
    set ::env(PATH) $path
    auto_reset
    lindex $result 1
} -result {ngspice is not on PATH}

test characterise-run-no-kit {a kit that is not there fails before ngspice runs} -body {
    set runs [list [dict create process tt temperature 27 deck npn_gummel \
        sections {mos mos_tt res res_typ hbt hbt_typ} folder [file join [scratch run_kit] tt_27 npn_gummel]]]
    string match "no /nokit/ihp-sg13g2/*osdi" [lindex [refusal {::gonmix::characterise::run $runs 1 /nokit {apply {{line} {}}}}] 1]
} -result 1

test characterise-log-error {an error line in a log is found with its line number} -body {
    set folder [scratch log]
    set channel [open [file join $folder run.log] w]
    puts $channel "Circuit: x\nError: unknown subckt: q1 a a 0 foo\nDone"
    close $channel
    string match "*run.log:2: Error: unknown subckt*" [::gonmix::characterise::log_error [file join $folder run.log]]
} -result 1

# Drawable ranges of the kit

test characterise-kit-ranges {the kit's PCell limits as the process file records them} -constraints kit -body {
    set ranges [::gonmix::characterise::kit_ranges $pdk_root]
    set differences {}
    dict for {device values} $ranges {
        dict for {key value} $values {
            if {$value != [process range $device $key]} {
                lappend differences $device.$key
            }
        }
    }
    list $differences [dict get $ranges sg13_hv_nmos]
} -result {{} {w_least_um 0.3 w_greatest_um 10.0 l_least_um 0.45}}

test characterise-kit-ranges-nokit {a kit that is not there is refused} -body {
    string match "no /nokit/*sg13g2_tech.json" [lindex [refusal {::gonmix::characterise::kit_ranges /nokit}] 1]
} -result 1

test characterise-drawable-inside-kit {the drawable rule stays inside the kit's ranges (design review R2)} -body {
    set problems {}
    foreach {entry key range} [::gonmix::drawable::ranges] {
        lassign $range kind least greatest
        switch -glob -- $entry,$key {
            q*,nx {
                if {$least < [process range npn13G2 nx_least] || $greatest > [process range npn13G2 nx_greatest]} {
                    lappend problems $entry.$key
                }
            }
            *,w - *,l {
                if {$entry ne "mirror" && $least < [process range rppd ${key}_least_um]} {
                    lappend problems $entry.$key
                }
                if {$entry eq "mirror" && $least < [process range sg13_hv_nmos l_least_um]} {
                    lappend problems $entry.$key
                }
            }
            mirror,*_w {
                if {$least < [process range sg13_hv_nmos w_least_um] || $greatest > [process range sg13_hv_nmos w_greatest_um]} {
                    lappend problems $entry.$key
                }
            }
        }
    }
    set problems
} -result {}

# Comparisons with the process specification and by hand

test characterise-rppd-hand {one resistor against sheet resistance times squares and two heads} -constraints kit -body {
    set folder [scratch rppd_hand]
    set runs [list [dict create process tt temperature 27 deck rppd \
        sections {mos mos_tt res res_typ hbt hbt_typ} folder $folder]]
    ::gonmix::characterise::run $runs 1 $pdk_root {apply {{line} {}}}
    set table [::gonmix::dft::read_waveform [file join $folder rppd.dat] v-sweep]
    set resistance [lindex [dict get $table w2_l4] 0]
    lassign [specification RSRPPD] - sheet -
    lassign [specification DWRPPD] - delta -
    lassign [specification RCRPPD] head
    set hand [expr {$sheet * 4 / (2 + $delta * 1e-3) + 2 * $head / 2.0}]
    list [within $resistance $hand 0.02] [format %.1f $hand]
} -result {1 553.4}

test characterise-beta-specification {beta at tt and 27 C inside the process specification} -body {
    lassign [specification NPN13G2_BETA] least - greatest
    set beta [process npn13G2 tt 27 1 beta]
    expr {$beta >= $least && $beta <= $greatest}
} -result 1

test characterise-ic07-specification {the collector current at 0.7 V inside the process specification} -body {
    lassign [specification NPN13G2_IC07] least - greatest
    set current [expr {[process npn13G2 tt 27 1 ic07_a] * 1e6}]
    expr {$current >= $least && $current <= $greatest}
} -result 1

test characterise-sheet-specification {the rppd sheet resistance at tt and 27 C inside the process specification} -body {
    lassign [specification RSRPPD] least - greatest
    set sheet [process rppd tt 27 sheet_ohm]
    expr {$sheet >= $least && $sheet <= $greatest}
} -result 1

test characterise-rppd-temperature {the temperature coefficients against the process specification} -body {
    lassign [specification TC1NRPPD] tc1
    lassign [specification TC2NRPPD] tc2
    lassign [specification TC3NRPPD] tc3
    set values [process rppd tt temperature]
    list [within [dict get $values sheet_tc1] [expr {$tc1 * 1e-6}] 0.1] \
        [within [dict get $values sheet_tc2] [expr {$tc2 * 1e-6}] 0.25] \
        [within [dict get $values head_tc1] [expr {$tc3 * 1e-6}] 0.1]
} -result {1 1 1}

test characterise-is-scales {I_S of Nx = 4 is four times that of Nx = 1} -body {
    within [process npn13G2 tt 27 4 is_a] [expr {4 * [process npn13G2 tt 27 1 is_a]}] 0.05
} -result 1

# The model card's is is 4.81e-17 * Nx / 4 A at 27 C, and its ideality 1
test characterise-is-card {I_S of Nx = 1 against the model card} -body {
    within [process npn13G2 tt 27 1 is_a] [expr {4.81e-17 / 4}] 0.02
} -result 1

test characterise-ft-specification {the f_T peak of four emitters between 250 and 400 GHz and above the specification's least} -body {
    lassign [specification NPN13G2_FT] least target
    set ft [expr {[process npn13G2 tt 27 4 ft_peak_hz] / 1e9}]
    list [expr {$ft >= 250 && $ft <= 400}] [expr {$ft >= $least}]
} -result {1 1}

test characterise-vbe-hand {V_BE at the reference current against n V_T ln(I / I_S)} -body {
    set values [process npn13G2 tt 27 1]
    set thermal [::gonmix::characterise::thermal_voltage 27]
    set hand [expr {[dict get $values n] * $thermal * log(100e-6 / [dict get $values is_a])}]
    expr {abs([dict get $values vbe_reference_v] - $hand) < 0.005}
} -result 1

# Depletion capacitances from the model card at V_BE = 0.6 V and V_CB =
# 0.6 V: cje 8.418 fF, pe 0.92, me 0.12 and cbeo 0.8 fF for four emitters,
# and cjc 1.53 fF with the extrinsic cjep 3.56 fF, pc 0.558, mc 0.12 and
# cbco 2.36 fF, each scaled to Nx as the card scales it
test characterise-capacitance-hand {C_je and C_jc of Nx = 1 against the model card} -body {
    set values [process npn13G2 tt 27 1]
    set scale [expr {pow(0.25, 0.975)}]
    set cje [expr {8.418e-15 * $scale / pow(1 - 0.6 / 0.92, 0.12) + 8e-16 * $scale}]
    set cjc [expr {(1.53e-15 + 3.56e-15) * 0.25 / pow(1 + 0.6 / 0.558, 0.12) + 2.36e-15 * 0.25}]
    list [within [dict get $values cje_f] $cje 0.05] [within [dict get $values cjc_f] $cjc 0.05]
} -result {1 1}

# The card's re is 7.13 ohm for four emitters, scaled as 4 / Nx. The
# flyback slope falls from 42 to 25 ohm between 20 and 200 uA of base
# current, since the junctions' difference moves with it, so the figure
# between 100 and 200 uA reads about 12 % under the card.
test characterise-re-card {r_e of Nx = 1 against the model card} -body {
    within [process npn13G2 tt 27 1 re_ohm] [expr {7.13 * 4}] 0.15
} -result 1

test characterise-vth-specification {V_th at L = 1 and 2 um between the specification's short and long channel bounds} -body {
    lassign [specification VTNHV10x045] least - -
    lassign [specification VTNHV10x045] - - greatest
    lmap length {1 2} {
        set vth [process sg13_hv_nmos tt 27 10 $length vth_v]
        expr {$vth >= $least && $vth <= $greatest}
    }
} -result {1 1}

# Second figures from tests/cases/characterise_second.spice at tt and 27 C
set second_folder ""
proc second {name column} {
    if {$::second_folder eq ""} {
        set ::second_folder [scratch second]
        set ::gonmix::characterise::deck_folder $::cases
        set runs [list [dict create process tt temperature 27 deck characterise_second \
            sections {mos mos_tt res res_typ hbt hbt_typ} folder $::second_folder]]
        try {
            ::gonmix::characterise::run $runs 1 $::pdk_root {apply {{line} {}}}
        } finally {
            set ::gonmix::characterise::deck_folder [file join $::root characterise]
        }
    }
    set scale [expr {$name eq "second_dc.dat" ? "v-sweep" : "frequency"}]
    dict get [::gonmix::dft::read_waveform [file join $::second_folder $name] $scale] $column
}

test characterise-second-early {the Early voltage against the local slope of a finer sweep} -constraints kit -body {
    lassign [second second_dc.dat ic1] low middle high
    set early [expr {$middle / (($high - $low) / 0.1) - 0.9}]
    within [process npn13G2 tt 27 1 va_v] $early 0.05
} -result 1

test characterise-second-rb {r_b against the input resistance at 60 GHz} -constraints kit -body {
    set g [second second_60g.dat yr2]
    set b [second second_60g.dat yi2]
    set values [process npn13G2 tt 27 1]
    set rb [expr {$g / ($g * $g + $b * $b) - [dict get $values re_ohm]}]
    within [dict get $values rb_ohm] $rb 0.15
} -result 1

test characterise-second-ft {the f_T peak against g_m over 2 pi C_in at 1 GHz} -constraints kit -body {
    set gm [second second_1g.dat gm3]
    set b [second second_1g.dat b3]
    set ft [expr {$gm / $b * 1e9}]
    within [process npn13G2 tt 27 4 ft_peak_hz] $ft 0.15
} -result 1

test characterise-second-lambda {lambda against the AC output conductance} -constraints kit -body {
    set gds [second second_low.dat gds5]
    set current [lindex [second second_dc.dat id5] 0]
    within [process sg13_hv_nmos tt 27 10 1 lambda_per_v] [expr {$gds / ($current - $gds)}] 0.05
} -result 1

# The square law reads the current 13 % high at 0.4 V of overdrive and
# 21 % low at 0.2 V, where the device nears moderate inversion.
test characterise-second-current-factor {the square law from the current factor against the drain current at 0.4 V of overdrive} -constraints kit -body {
    set values [process sg13_hv_nmos tt 27 10 1]
    set drive [expr {1.12 - [dict get $values vth_v]}]
    set predicted [expr {[dict get $values current_factor_a_per_v2] / 2 * 10 * $drive * $drive
        * (1 + [dict get $values lambda_per_v])}]
    within $predicted [lindex [second second_dc.dat id6] 0] 0.15
} -result 1

test characterise-process-generator {the process file's first line names its generator} -body {
    string match "# Generated by bin/gonmix characterise *" [lindex [split [read_text $process_path] \n] 0]
} -result 1

# The command

proc gonmix {args} {
    set status [catch {exec tclsh [file join $::root bin gonmix] {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

test characterise-command-usage {gonmix without a subcommand prints its usage} -body {
    lassign [gonmix] code output
    list $code [string match "usage: gonmix characterise*" $output]
} -result {2 1}

test characterise-command-unknown-option {an unknown option is refused with the usage} -body {
    lassign [gonmix characterise --jobs 2] code output
    list $code [string match "gonmix characterise: unknown option --jobs*" $output]
} -result {2 1}

test characterise-command-refused-limits {a refused limits file stops the command and writes nothing} -body {
    set out [file join [scratch command] sg13g2.process]
    lassign [gonmix characterise --limits [file join $cases characterise_limits_unknown_process.toml] \
        --out $out --runs [file join [scratch command_runs]]] code output
    list $code [string match "*process 'sf' is not tt, ss or ff*" $output] [file exists $out]
} -result {1 1 0}

test characterise-command-no-kit {a kit that is not there stops the command and writes nothing} -body {
    set out [file join [scratch command_kit] sg13g2.process]
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) /nokit
    lassign [gonmix characterise --out $out --runs [scratch command_kit_runs]] code output
    set ::env(PDK_ROOT) $saved
    list $code [string match "*no /nokit/*" $output] [file exists $out]
} -result {1 1 0}

# Cases that breaking the package's checks one at a time showed were missing

test characterise-corners-refuses-unquoted {a process name without quotes is refused} -body {
    set folder [scratch unquoted]
    set path [file join $folder limits.toml]
    set channel [open $path w]
    puts $channel "\[\[corner\]\]\nname = \"tt\"\nprocess = tt\ntemp = 27"
    close $channel
    string match "*:3: process is not a quoted name" [lindex [refusal {::gonmix::characterise::corners $path}] 1]
} -result 1

test characterise-corners-refuses-no-name {a corner without a name is refused} -body {
    set folder [scratch no_name]
    set path [file join $folder limits.toml]
    set channel [open $path w]
    puts $channel "\[\[corner\]\]\nprocess = \"tt\"\ntemp = 27"
    close $channel
    string match "*:1: the corner has no name" [lindex [refusal {::gonmix::characterise::corners $path}] 1]
} -result 1

proc one_run {deck folder {temperature 27}} {
    dict create process tt temperature $temperature deck $deck \
        sections {mos mos_tt res res_typ hbt hbt_typ} folder $folder
}

test characterise-prepare-one-thread {each run folder starts ngspice on one thread} -constraints kit -body {
    set folder [file join [scratch prepare] run]
    ::gonmix::characterise::prepare [one_run npn_gummel $folder] $pdk_root
    lindex [split [read_text [file join $folder .spiceinit]] \n] 0
} -result {set num_threads=1}

test characterise-run-no-deck {a deck that is not there is refused} -constraints kit -body {
    set runs [list [one_run no_such_deck [file join [scratch no_deck] run]]]
    string match "no deck */no_such_deck.spice" [lindex [refusal {::gonmix::characterise::run $runs 1 $pdk_root {apply {{line} {}}}}] 1]
} -result 1

proc log_with {lines} {
    set path [file join [scratch log_with] run.log]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    ::gonmix::characterise::log_error $path
}

test characterise-log-fatal {a fatal line is an error} -body {
    string match "*run.log:2: Fatal: out of memory" [log_with {Circuit "Fatal: out of memory"}]
} -result 1

test characterise-log-no-error {a line that counts no errors is not an error} -body {
    log_with {Circuit {Note: 0 errors, 0 warnings}}
} -result {}

test characterise-log-unknown-model {a model that ngspice ignores is an error} -body {
    string match "*run.log:1: Unknown model type npn13G2 - ignored" [log_with {{Unknown model type npn13G2 - ignored}}]
} -result 1

test characterise-run-at-most-jobs {no more runs than the job count are under way} -constraints kit -body {
    set ::gonmix::characterise::deck_folder $cases
    set folder [scratch at_most]
    set runs [lmap temperature {-40 27 125} {one_run characterise_quiet [file join $folder $temperature] $temperature}]
    set ::running {}
    ::gonmix::characterise::run $runs 1 $pdk_root {apply {{line} {lappend ::running [dict get $::gonmix::characterise::state running]}}}
    set ::gonmix::characterise::deck_folder [file join $root characterise]
    set ::running
} -result {0 0 0}

test characterise-run-stops-after-failure {no run starts once one has failed} -constraints kit -body {
    set ::gonmix::characterise::deck_folder $cases
    set folder [scratch stops]
    set runs [list [one_run characterise_error [file join $folder error]] [one_run characterise_quiet [file join $folder quiet]]]
    set result [refusal {::gonmix::characterise::run $runs 1 $pdk_root {apply {{line} {}}}}]
    set ::gonmix::characterise::deck_folder [file join $root characterise]
    list [string match "*characterise_error*" [lindex $result 1]] [file exists [file join $folder quiet]]
} -result {1 0}

test characterise-run-exit-status {an ngspice run that exits non-zero fails without an error line} -constraints kit -body {
    set ::gonmix::characterise::deck_folder $cases
    set runs [list [one_run characterise_exit [file join [scratch exit] run]]]
    set result [refusal {::gonmix::characterise::run $runs 1 $pdk_root {apply {{line} {}}}}]
    set ::gonmix::characterise::deck_folder [file join $root characterise]
    string match "*characterise_exit.spice: ngspice failed*" [lindex $result 1]
} -result 1

test characterise-run-first-failure {the failure raised is the first to end} -constraints kit -body {
    set ::gonmix::characterise::deck_folder $cases
    set folder [scratch first]
    set runs [lmap temperature {-40 27} {one_run characterise_error [file join $folder $temperature] $temperature}]
    set ::lines {}
    set result [refusal {::gonmix::characterise::run $runs 2 $pdk_root {lappend ::lines}}]
    set ::gonmix::characterise::deck_folder [file join $root characterise]
    regexp {runs, (tt -?[0-9]+ C characterise_error)$} [lindex $::lines 0] -> first
    string match "$first: *" [lindex $result 1]
} -result 1

test characterise-crossing-last-point {a target at the last point is reached there} -body {
    format %.6g [::gonmix::characterise::crossing {0 1 2} {1e-6 1e-5 1e-4} 1e-4]
} -result 2

test characterise-crossing-from-zero {a sweep from zero current is refused as starting above} -body {
    lindex [refusal {::gonmix::characterise::crossing {0 1} {0 1e-4} 1e-5}] 1
} -result {the sweep starts above 1e-5}

test characterise-early-flat {a flat output curve is refused} -body {
    set folder [scratch early_flat]
    write_table $folder output.dat [dict create v-sweep {0.7 0.9 1.1} ic1 {1e-6 1e-6 1e-6} ic2 {1 1 1} ic4 {1 1 1} ic8 {1 1 1}]
    lindex [refusal {::gonmix::characterise::early $folder}] 1
} -result {the output slope of Nx = 1 is 0.0, where it must be positive}

test characterise-ac-two-files {an AC folder with two bias files is refused} -body {
    set folder [scratch ac_two]
    synthetic_ac $folder 1
    foreach index {3 4 5} {
        file delete [file join $folder ac1_$index.dat] [file join $folder ac40_$index.dat]
    }
    string match "*2 files ac1_*.dat*" [lindex [refusal {::gonmix::characterise::ac $folder}] 1]
} -result 1

test characterise-ac-other-bias {1 GHz and 40 GHz files of one index at other biases are refused} -body {
    set folder [scratch ac_other]
    synthetic_ac $folder 2
    set path [file join $folder ac40_2.dat]
    set text [read_text $path]
    set channel [open $path w]
    puts -nonewline $channel [string map {7.0000000000e-01 7.5000000000e-01} $text]
    close $channel
    string match "*of one index are at other V_BE" [lindex [refusal {::gonmix::characterise::ac $folder}] 1]
} -result 1

test characterise-temperature-coefficients-four {four temperatures are refused} -body {
    lindex [refusal {::gonmix::characterise::temperature_coefficients {-40 1 27 2 85 3 125 4} 27}] 0
} -result CHARACTERISE

test characterise-micrometres-no-unit {a kit length without its unit is refused} -body {
    lindex [refusal {::gonmix::characterise::micrometres 0.5}] 1
} -result {'0.5' is not a length in um}

test characterise-spread-missing-temperature {a slow temperature without its fast run is a problem} -body {
    set results [spread 286 234 0.9e-17 1.4e-17]
    dict set results ss 85 [dict get $results ss 27]
    ::gonmix::characterise::spread_problems $results
} -result {{no ff run at 85 C}}

test characterise-spread-no-fast-corner {a spread without the fast corner is a problem} -body {
    ::gonmix::characterise::spread_problems [dict remove [spread 286 234 0.9e-17 1.4e-17] ff]
} -result {{no ff corner to compare}}

# The command's own steps with the runs and the figures stubbed, so that
# the refusals that follow them are reached
proc stubbed {script} {
    rename ::gonmix::characterise::run ::gonmix::characterise::run_real
    proc ::gonmix::characterise::run {args} {}
    try {
        uplevel 1 $script
    } finally {
        rename ::gonmix::characterise::run {}
        rename ::gonmix::characterise::run_real ::gonmix::characterise::run
    }
}

test characterise-command-reading-refused {a run folder without its tables stops the command and writes nothing} -constraints kit -body {
    set out [file join [scratch reading] sg13g2.process]
    set result [stubbed {refusal {::gonmix::characterise::characterise $limits $out [scratch reading_runs] 1 $pdk_root}}]
    list [string match "*/tt_m40: no waveform file*" [lindex $result 1]] [file exists $out]
} -result {1 0}

test characterise-command-spread-refused {one temperature of the wrong sense stops the command and writes nothing} -constraints kit -body {
    set out [file join [scratch spread] sg13g2.process]
    rename ::gonmix::characterise::figures ::gonmix::characterise::figures_real
    proc ::gonmix::characterise::figures {folder temperature} {
        set process [lindex [split [file tail $folder] _] 0]
        set values [dict create npn13G2 [process npn13G2 $process $temperature] rppd [process rppd $process $temperature] \
            sg13_hv_nmos [process sg13_hv_nmos $process $temperature]]
        if {$process eq "ss" && $temperature == 27} {
            dict set values rppd sheet_ohm 200
        }
        return $values
    }
    set result [stubbed {refusal {::gonmix::characterise::characterise $limits $out [scratch spread_runs] 1 $pdk_root}}]
    rename ::gonmix::characterise::figures {}
    rename ::gonmix::characterise::figures_real ::gonmix::characterise::figures
    list [string match "*spread has the wrong sense*" [lindex $result 1]] [file exists $out]
} -result {1 0}

test characterise-command-odd-arguments {an option without its value is refused with the usage} -body {
    lassign [gonmix characterise -j] code output
    list $code [string match "usage: gonmix characterise*" $output]
} -result {2 1}

test characterise-command-default-jobs {the default job count runs, as far as the missing ngspice} -body {
    set out [file join [scratch default_jobs] sg13g2.process]
    set saved $::env(PATH)
    set ::env(PATH) [file dirname [info nameofexecutable]]
    lassign [gonmix characterise --out $out --runs [scratch default_jobs_runs]] code output
    set ::env(PATH) $saved
    list $code [string match "*ngspice is not on PATH*" $output] [file exists $out]
} -result {1 1 0}

test characterise-command-no-pdk-root {the command without PDK_ROOT is refused} -body {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    lassign [gonmix characterise] code output
    set ::env(PDK_ROOT) $saved
    list $code $output
} -result {1 {gonmix characterise: PDK_ROOT is not set}}

test characterise-ac-two-rows {an AC file of two rows is refused} -body {
    set folder [scratch ac_rows]
    synthetic_ac $folder 2
    set path [file join $folder ac1_2.dat]
    set lines [split [string trimright [read_text $path] \n] \n]
    set channel [open $path w]
    puts $channel [join [lappend lines [lindex $lines end]] \n]
    close $channel
    string match "*ac1_2.dat: 2 rows, not one" [lindex [refusal {::gonmix::characterise::ac $folder}] 1]
} -result 1

test characterise-rppd-two-rows {an rppd table of two rows is refused} -body {
    set folder [scratch rppd_rows]
    set columns [dict create v-sweep {0.1 0.2}]
    foreach w {0.5 1 2 4} {
        foreach l {1 2 4 8} {
            dict set columns w[string map {. p} $w]_l$l {600 600}
        }
    }
    write_table $folder rppd.dat $columns
    lindex [refusal {::gonmix::characterise::rppd $folder}] 1
} -result {rppd.dat: 2 rows, not one}

file delete -force $scratch_root
cleanupTests
