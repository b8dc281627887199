package require tcltest
namespace import ::tcltest::*

set here [file join [file dirname [file dirname [file normalize [info script]]]] doc runs]
source [file join $here net_capacitance.tcl]
source [file join $here wire_resistance.tcl]
source [file join $here leakage_summary.tcl]

proc netlist {text} {
    set path [makeFile $text netlist.spice]
    return $path
}

# Equal to nine digits, whatever the scale
proc near {value expected} {
    return [expr {abs($value - $expected) <= 1e-9 * abs($expected)}]
}

# Capacitance

test runs-capacitance-coupling {a coupling capacitor counts on both nets} -body {
    set capacitors [::runs::capacitance::read_netlist [netlist "C1 a b 1e-15\nC2 a 0 2e-15\nC3 b vss 3e-15\n"]]
    set total [::runs::capacitance::totals $capacitors {a b}]
    list [near [dict get $total a] 3e-15] [near [dict get $total b] 4e-15]
} -result {1 1}

test runs-capacitance-order {the same sums with the coupling written the other way round} -body {
    set capacitors [::runs::capacitance::read_netlist [netlist "C1 b a 1e-15\nC2 a 0 2e-15\nC3 b vss 3e-15\n"]]
    set total [::runs::capacitance::totals $capacitors {b a}]
    list [near [dict get $total a] 3e-15] [near [dict get $total b] 4e-15]
} -result {1 1}

test runs-capacitance-pieces {pieces NET__* belong to NET and a capacitor within one net is left out} -body {
    set capacitors [::runs::capacitance::read_netlist [netlist "C1 a__p1 0 1e-15\nC2 a a__p1 5e-15\nC3 a b 2e-15\n"]]
    near [dict get [::runs::capacitance::totals $capacitors a] a] 3e-15
} -result 1

test runs-capacitance-garbled {a capacitor value with a unit suffix fails} -body {
    ::runs::capacitance::read_netlist [netlist "C1 a 0 1f\n"]
} -returnCodes error -match glob -result {unparsed capacitor line*}

test runs-capacitance-continuation {a continued line fails} -body {
    ::runs::capacitance::read_netlist [netlist "C1 a 0\n+ 1e-15\n"]
} -returnCodes error -match glob -result {unparsed*}

test runs-capacitance-absent-net {a net with no capacitor fails} -body {
    set capacitors [::runs::capacitance::read_netlist [netlist "C1 a 0 1e-15\n"]]
    ::runs::capacitance::totals $capacitors {a b}
} -returnCodes error -result {no capacitor on net b}

test runs-capacitance-empty {a netlist without capacitors fails} -body {
    ::runs::capacitance::read_netlist [netlist ".subckt x a\n.ends\n"]
} -returnCodes error -match glob -result {no capacitors in*}

test runs-capacitance-missing {a missing netlist fails from the command line} -body {
    exec tclsh [file join $here net_capacitance.tcl] [file join [temporaryDirectory] absent.spice] a
} -returnCodes error -match glob -result {*net_capacitance:*}

# Wire resistance

test runs-wires-series {root to resistor end through two wires in series} -body {
    lassign [::runs::wires::read_netlist [netlist "Rw0 e1 e1__p1 1.0\nRw1 e1__p1 e1__p2 2.0\nX1 e1__p2 tail vss rppd w=8u l=0.5u\n"]] wires ends
    near [::runs::wires::root_to_resistor $wires $ends e1] 3.0
} -result 1

test runs-wires-parallel {two unequal paths in parallel} -body {
    lassign [::runs::wires::read_netlist [netlist "Rw0 e1 e1__p1 1.0\nRw1 e1 e1__p1 3.0\nX1 e1__p1 tail vss rppd w=8u l=0.5u\n"]] wires ends
    near [::runs::wires::root_to_resistor $wires $ends e1] 0.75
} -result 1

test runs-wires-bridge {an unbalanced bridge reads the same in both directions} -body {
    set text "Rw0 t__a t__b 1.0\nRw1 t__a t__c 2.0\nRw2 t__b t__d 3.0\nRw3 t__c t__d 4.0\nRw4 t__b t__c 5.0\n"
    lassign [::runs::wires::read_netlist [netlist $text]] wires ends
    set forward [::runs::wires::between $wires t__a t__d]
    set backward [::runs::wires::between $wires t__d t__a]
    list [near $forward [expr {170.0 / 71.0}]] [near $backward $forward]
} -result {1 1}

test runs-wires-across {the tail between its two resistor ends, other nets left out} -body {
    set text "Rw0 tail__a tail 2.0\nRw1 tail tail__b 3.0\nRw2 vss vss__x 0.1\nX1 e1 tail__a vss rppd w=8u l=0.5u\nX2 e2 tail__b vss rppd w=8u l=0.5u\nX3 tail ibias vss vss sg13_hv_nmos w=5u l=1u\n"
    lassign [::runs::wires::read_netlist [netlist $text]] wires ends
    near [::runs::wires::across $wires $ends tail] 5.0
} -result 1

test runs-wires-two-ends {a root-to-resistor net with two rppd ends fails} -body {
    lassign [::runs::wires::read_netlist [netlist "Rw0 a a__p 1.0\nX1 a__p b vss rppd w=1u l=1u\nX2 a c vss rppd w=1u l=1u\n"]] wires ends
    ::runs::wires::root_to_resistor $wires $ends a
} -returnCodes error -result {net a has 2 rppd ends, not one}

test runs-wires-one-end {a tail with one rppd end fails} -body {
    lassign [::runs::wires::read_netlist [netlist "Rw0 tail tail__p 1.0\nX1 e1 tail__p vss rppd w=1u l=1u\n"]] wires ends
    ::runs::wires::across $wires $ends tail
} -returnCodes error -result {net tail has 1 rppd ends, not two}

test runs-wires-no-path {pieces of a net without a wire between them fail} -body {
    lassign [::runs::wires::read_netlist [netlist "Rw0 a a__p 1.0\nRw1 a__q a__r 1.0\nX1 a__r b vss rppd w=1u l=1u\n"]] wires ends
    ::runs::wires::root_to_resistor $wires $ends a
} -returnCodes error -result {no wire path from a to a__r}

test runs-wires-garbled {a resistor value with a unit suffix fails} -body {
    ::runs::wires::read_netlist [netlist "Rw0 a a__p 1k\n"]
} -returnCodes error -match glob -result {unparsed resistor line*}

test runs-wires-zero {a wire of zero ohm fails} -body {
    ::runs::wires::read_netlist [netlist "Rw0 a a__p 0\n"]
} -returnCodes error -match glob -result {unparsed resistor line*}

test runs-wires-not-rc {a capacitance-only extraction fails} -body {
    ::runs::wires::read_netlist [netlist "C1 a 0 1e-15\nX1 a b vss rppd w=1u l=1u\n"]
} -returnCodes error -match glob -result {no wire resistors*}

test runs-wires-missing {a missing netlist fails from the command line} -body {
    exec tclsh [file join $here wire_resistance.tcl] [file join [temporaryDirectory] absent.spice]
} -returnCodes error -match glob -result {*wire_resistance:*}

# Leakage summary

proc samples {values} {
    set folder [makeDirectory spec]
    file delete -force [file join $folder idle]
    set sample 0
    foreach value $values {
        incr sample
        file mkdir [file join $folder idle tt_sample_$sample]
        set channel [open [file join $folder idle tt_sample_$sample post.log] w]
        puts $channel "idd_ma = 3.5873\n$value"
        close $channel
    }
    return $folder
}

test runs-leakage-worst {the worst is the greatest leakage, in either order} -body {
    list [lindex [::runs::leakage::summary {-60.0 -50.0}] 0] [lindex [::runs::leakage::summary {-50.0 -60.0}] 0]
} -result {-50.0 -50.0}

test runs-leakage-power-mean {the mean is taken in milliwatts} -body {
    near [lindex [::runs::leakage::summary {-50.0 -60.0}] 1] [expr {10.0 * log10((1e-5 + 1e-6) / 2.0)}]
} -result 1

test runs-leakage-folder {twelve samples read from their post logs} -body {
    set values {}
    for {set i 1} {$i <= 12} {incr i} {
        lappend values "lo_leak_dbm = -[expr {40 + $i}]"
    }
    exec tclsh [file join $here leakage_summary.tcl] [samples $values] 12
} -result {samples = 12, worst = -41.00 dBm, power mean = -45.21 dBm}

test runs-leakage-missing-sample {a sample short fails} -body {
    exec tclsh [file join $here leakage_summary.tcl] [samples {{lo_leak_dbm = -50} {lo_leak_dbm = -51}}] 3
} -returnCodes error -match glob -result {*leakage_summary:*}

test runs-leakage-extra-sample {more samples than asked for fails} -body {
    exec tclsh [file join $here leakage_summary.tcl] [samples {{lo_leak_dbm = -50} {lo_leak_dbm = -51}}] 1
} -returnCodes error -match glob -result {*more than 1 samples*}

test runs-leakage-no-value {a sample that printed no leakage fails} -body {
    ::runs::leakage::main [list [samples {{lo_leak_dbm = -50} {gain_db = 12}}] 2]
} -returnCodes error -match glob -result {*holds 0 values of lo_leak_dbm*}

test runs-leakage-garbled {a garbled leakage value fails} -body {
    ::runs::leakage::main [list [samples {{lo_leak_dbm = -5O}}] 1]
} -returnCodes error -match glob -result {unparsed line*}

# Mismatch groups

# A group's pattern as doc/runs/mismatch.sh gives it to awk
proc mismatch_pattern {script group} {
    set channel [open $script r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\s*\\\[$group\\\]='(\[^'\]*)'\$" $text -> pattern]} {
        error "no pattern for $group in [file tail $script]"
    }
    return $pattern
}

# The instances of a netlist whose mismatch the group keeps on
proc kept_by {group names} {
    set pattern [mismatch_pattern [file join $::here mismatch.sh] $group]
    set lines [join [lmap name $names {string cat $name " c1 rfp e1 vss npn13G2 Nx=2"}] \n]
    return [split [exec awk -v kept=$pattern {$0 ~ kept { print $1 }} << $lines] \n]
}

set mismatch_names {xq1 xq2 xq1_1 xq1_4 xq2_8 xq3 xq6 xq1x xq12 xre1}

test runs-mismatch-pair {the pair group keeps q1 and q2, drawn whole or as units, and nothing else} -body {
    kept_by pair $mismatch_names
} -result {xq1 xq2 xq1_1 xq1_4 xq2_8}

test runs-mismatch-hbt {the hbt group keeps every transistor, the pair's units among them} -body {
    kept_by hbt $mismatch_names
} -result {xq1 xq2 xq1_1 xq1_4 xq2_8 xq3 xq6}

test runs-mismatch-quad {the quad group keeps the quad alone} -body {
    kept_by quad $mismatch_names
} -result {xq3 xq6}

test runs-mismatch-no-group {a group that the script does not hold fails} -body {
    kept_by mirror $mismatch_names
} -returnCodes error -result {no pattern for mirror in mismatch.sh}

# KLU study

# A scratch project root holding a signoff idle deck, or none
proc klu_root {deck} {
    close [file tempfile root gonmix_klu]
    file delete $root
    set folder [file join $root build signoff mixer spec idle tt]
    file mkdir $folder
    if {$deck ne ""} {
        set channel [open [file join $folder run.sp] w]
        puts $channel $deck
        close $channel
    }
    return $root
}

proc run_klu {root} {
    set status [catch {exec bash -c "cd [list $root] && bash [list [file join $::here klu.sh]]"} message]
    file delete -force $root
    return [list $status $message]
}

test runs-klu-no-deck {the KLU study fails without a signoff deck} -body {
    run_klu [klu_root ""]
} -match glob -result {1 {klu: no build/signoff/mixer/spec/idle/tt/run.sp; run signoff first*}}

test runs-klu-no-option {the KLU study fails on a deck without the KLU option line} -body {
    run_klu [klu_root "* idle\n.option method=gear\n.end"]
} -match glob -result {1 {klu: * has no KLU option line*}}

# Pair units study

proc pair_root {sizes} {
    close [file tempfile root gonmix_pair]
    file delete $root
    file mkdir [file join $root designs mixer]
    set channel [open [file join $root designs mixer sizes.tcl] w]
    puts -nonewline $channel $sizes
    close $channel
    return $root
}

proc run_pair_units {root units} {
    set status [catch {exec env UNITS=$units bash -c "cd [list $root] && bash [list [file join $::here pair_units.sh]]"} message]
    file delete -force $root
    return [list $status $message]
}

test runs-pair-units-not-dividing {a unit count that does not divide eight emitters fails} -body {
    run_pair_units [pair_root "set sizes {\n    q1 {nx 2 units 4}\n    q2 {nx 2 units 4}\n}\n"] 3
} -match glob -result {1 {pair_units: 3 units do not divide eight emitters*}}

test runs-pair-units-no-units {sizes whose pair has no units key fail} -body {
    run_pair_units [pair_root "set sizes {\n    q1 {nx 8}\n    q2 {nx 8}\n}\n"] 4
} -match glob -result {1 {pair_units: designs/mixer/sizes.tcl has no q1 and q2 lines of nx and units*}}

test runs-pair-units-one-side {sizes with units on one side of the pair fail} -body {
    run_pair_units [pair_root "set sizes {\n    q1 {nx 2 units 4}\n    q2 {nx 8}\n}\n"] 4
} -match glob -result {1 {pair_units: designs/mixer/sizes.tcl has no q1 and q2 lines of nx and units*}}

# Step study

proc steps_root {deck} {
    close [file tempfile root gonmix_steps]
    file delete $root
    set folder [file join $root build reference fast spec idle tt]
    file mkdir $folder
    if {$deck ne ""} {
        set channel [open [file join $folder run.sp] w]
        puts $channel $deck
        close $channel
        close [open [file join $folder cells.spice] w]
    }
    return $root
}

proc run_steps {root arguments} {
    set status [catch {exec bash -c "cd [list $root] && bash [list [file join $::here steps.sh]] $arguments"} message]
    file delete -force $root
    return [list $status $message]
}

set steps_deck "* idle\n.option method=gear klu\n.control\ntran 0.5p 8n 3n 0.5p\n.endc"

test runs-steps-usage {the step study without its five arguments prints its usage} -body {
    run_steps [steps_root $steps_deck] "idle tt"
} -match glob -result {1 {usage: bash doc/runs/steps.sh *}}

test runs-steps-no-run {the step study fails without the reference run's folder} -body {
    run_steps [steps_root ""] "idle tt case 'tran 0.5p 8n 3n 1p' trap"
} -match glob -result {1 {steps: no build/reference/fast/spec/idle/tt/run.sp; run make reference first*}}

test runs-steps-short-tran {a tran line without its maximum step fails} -body {
    run_steps [steps_root $steps_deck] "idle tt case 'tran 0.5p 8n 3n' trap"
} -match glob -result {1 {steps: 'tran 0.5p 8n 3n' is no tran line of step, stop, start and maximum step*}}

test runs-steps-long-tran {a tran line with a fifth value fails} -body {
    run_steps [steps_root $steps_deck] "idle tt case 'tran 0.5p 8n 3n 1p uic' trap"
} -match glob -result {1 {steps: 'tran 0.5p 8n 3n 1p uic' is no tran line*}}

test runs-steps-method {a method other than trap or gear fails} -body {
    run_steps [steps_root $steps_deck] "idle tt case 'tran 0.5p 8n 3n 1p' euler"
} -match glob -result {1 {steps: method euler is not trap or gear*}}

test runs-steps-two-tran {a deck with two tran lines fails} -body {
    run_steps [steps_root "$steps_deck\ntran 1p 2n"] "idle tt case 'tran 0.5p 8n 3n 1p' trap"
} -match glob -result {1 {steps: * holds no single tran line*}}

test runs-steps-no-option {a deck without the method's option line fails} -body {
    run_steps [steps_root "* idle\n.control\ntran 0.5p 8n 3n 0.5p\n.endc"] "idle tt case 'tran 0.5p 8n 3n 1p' trap"
} -match glob -result {1 {steps: * holds no single option line of a method*}}

# Studies of the compression, two-tone and V_CE figures

set project [file dirname [file dirname $here]]
source [file join $project benches dft.tcl]
set compression_levels [dict get [::gonmix::dft::record_of compression] levels]
set twotone_levels [dict get [::gonmix::dft::record_of twotone] levels]

proc write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A scratch project root: the post script, which a stand-in replaces where
# RUNS_POST is set, a cell netlist, ngspice's stand-in, and the bench's run
# at one corner with its deck and post log, where a deck is given
proc study_root {bench corner deck post} {
    close [file tempfile root gonmix_study]
    file delete $root
    foreach folder {benches cells bin} {
        file mkdir [file join $root $folder]
    }
    write [file join $root benches dft.tcl] [string map [list @DFT@ [list [file join $::project benches dft.tcl]]] {source @DFT@
if {[info exists ::env(RUNS_POST)]} {
    proc ::gonmix::dft::post {bench folder {entry {}}} {
        if {$::env(RUNS_POST) eq "fail"} {
            fail "stand-in post failed"
        }
        puts "note: stand-in post of $bench, levels [dict get $entry levels]"
        puts -nonewline [subst -nocommands -novariables $::env(RUNS_POST)]
        return 1
    }
}
}]
    file copy [file join $::project tests cases runs_mixer_core.spice] [file join $root cells mixer_core.spice]
    file copy [file join $::project tests cases runs_ngspice.sh] [file join $root bin ngspice]
    file attributes [file join $root bin ngspice] -permissions 0755
    set run [file join $root build signoff mixer]
    file mkdir [file join $run spice]
    write [file join $run spice .spiceinit] "set num_threads=1\n"
    if {$deck ne ""} {
        set folder [file join $run spec $bench $corner]
        file mkdir $folder
        write [file join $folder run.sp] $deck
        write [file join $folder cells.spice] ""
        write [file join $folder post.log] $post
    }
    return $root
}

# Status and output of a study, then the text of each file asked for
proc run_study {root script arguments {environment {}} {files {}}} {
    set status [catch {exec env PATH=[file join $root bin]:$::env(PATH) {*}$environment \
        bash -c "cd [list $root] && bash [list [file join $::here $script]] $arguments"} message]
    set result [list $status $message]
    foreach file $files {
        if {[file exists [file join $root $file]]} {
            set channel [open [file join $root $file] r]
            lappend result [read $channel]
            close $channel
        } else {
            lappend result absent
        }
    }
    file delete -force $root
    return $result
}

proc study_deck {bench steps} {
    return "* $bench\n.param frf=24100000000.0\n.param flo=24000000000.0\nxdut vdd 0 rfp rfn lop lon ifp ifn ibias mixer_core\n.control\nsave v(ifp)\nforeach level $steps\ntran 0.5p 43n 3n 1p\nend\n.endc\n.end\n"
}

# The lines of a deck's control block
proc control_block {deck} {
    set lines [split $deck \n]
    return [lrange $lines [lsearch -exact $lines .control] [lsearch -exact $lines .endc]]
}

set compression_deck [study_deck compression "lo_alone $compression_levels"]
set compression_post "gain_db_at_m40 = 12.4\np1db_dbm = -9.45\nvce_max_v = 1.08\nnote: vce_max_v in xq3 at step -9 dBm"
set twotone_deck [study_deck twotone $twotone_levels]
set twotone_post "iip3_dbm = 1.5\nim3_slope = 3.01"

proc p1db_root {{post {}} {deck {}}} {
    if {$post eq ""} {
        set post $::compression_post
    }
    if {$deck eq ""} {
        set deck $::compression_deck
    }
    return [study_root compression tt $deck $post]
}

# Finer P1dB sweep

test runs-p1db-usage {the P1dB sweep without its two arguments prints its usage} -body {
    run_study [p1db_root] p1db_sweep.sh "-10"
} -match glob -result {1 {usage: bash doc/runs/p1db_sweep.sh FROM TO*}}

test runs-p1db-not-number {a garbled level fails} -body {
    run_study [p1db_root] p1db_sweep.sh "-1O -8"
} -match glob -result {1 {p1db_sweep: '-1O' is not a level in dBm*}}

test runs-p1db-falling {a span that does not rise fails} -body {
    run_study [p1db_root] p1db_sweep.sh "-8 -10"
} -match glob -result {1 {p1db_sweep: the span from -8 to -10 dBm does not rise*}}

test runs-p1db-off-grid {a span of no whole number of 0.25 dB steps fails} -body {
    run_study [p1db_root] p1db_sweep.sh "-10 -8.1"
} -match glob -result {1 {p1db_sweep: the span from -10 to -8.1 dBm is no whole number of 0.25 dB steps*}}

test runs-p1db-no-top {a span without a step at the top of the V_CE sweep fails, above, below or between steps} -body {
    list [run_study [p1db_root] p1db_sweep.sh "-8.75 -7"] [run_study [p1db_root] p1db_sweep.sh "-11 -9.25"] \
        [run_study [p1db_root] p1db_sweep.sh "-10.1 -8.1"]
} -match glob -result {{1 {p1db_sweep: * holds no step at -9 dBm*}} {1 {p1db_sweep: * holds no step at -9 dBm*}} {1 {p1db_sweep: * holds no step at -9 dBm*}}}

test runs-p1db-small-signal {a span from the small-signal level fails} -body {
    run_study [p1db_root] p1db_sweep.sh "[lindex $compression_levels 0] -9"
} -match glob -result {1 {p1db_sweep: the span starts at * dBm, not above the small-signal level*}}

test runs-p1db-levels {sixteen levels pass to the bench's run and seventeen fail} -body {
    list [run_study [study_root compression tt "" ""] p1db_sweep.sh "-12.25 -8.5"] \
        [run_study [study_root compression tt "" ""] p1db_sweep.sh "-12 -8"]
} -match glob -result {{1 {p1db_sweep: no build/signoff/mixer/spec/compression/tt/run.sp; run signoff first*}} {1 {p1db_sweep: the span from -12 to -8 dBm holds 17 levels, more than 16*}}}

test runs-p1db-no-startup {the sweep fails without the bench's start-up file of ngspice} -body {
    set root [p1db_root]
    file delete [file join $root build signoff mixer spice .spiceinit]
    run_study $root p1db_sweep.sh "-10 -9"
} -match glob -result {1 {p1db_sweep: no build/signoff/mixer/spice/.spiceinit; run signoff first*}}

test runs-p1db-no-figure {a bench's post log without P1dB fails} -body {
    run_study [p1db_root "gain_db_at_m40 = 12.4\nvce_max_v = 1.08"] p1db_sweep.sh "-10 -9"
} -match glob -result {1 {p1db_sweep: * holds no single number of p1db_dbm*}}

test runs-p1db-garbled-figure {a garbled P1dB in the bench's post log fails} -body {
    run_study [p1db_root "p1db_dbm = -9.4S"] p1db_sweep.sh "-10 -9"
} -match glob -result {1 {p1db_sweep: * holds no single number of p1db_dbm*}}

test runs-p1db-two-figures {a bench's post log with two P1dB lines fails} -body {
    run_study [p1db_root "p1db_dbm = -9.45\np1db_dbm = -9.40"] p1db_sweep.sh "-10 -9"
} -match glob -result {1 {p1db_sweep: * holds no single number of p1db_dbm*}}

test runs-p1db-stale-deck {a deck that steps other levels than the table fails} -body {
    run_study [p1db_root "" [study_deck compression "lo_alone -40 -14 -13 -12"]] p1db_sweep.sh "-10 -9"
} -match glob -result {1 {p1db_sweep: * does not step lo_alone and the table's levels*}}

test runs-p1db-two-loops {a deck with a second foreach line fails} -body {
    run_study [p1db_root "" [string map [list .endc "foreach level -5\ntran 0.5p 43n 3n 1p\nend\n.endc"] $compression_deck]] p1db_sweep.sh "-10 -9"
} -match glob -result {1 {p1db_sweep: * does not step lo_alone and the table's levels*}}

test runs-p1db-ngspice-fails {a run that ngspice ends with an error status fails} -body {
    run_study [p1db_root] p1db_sweep.sh "-10 -9" {RUNS_NGSPICE=fail}
} -match glob -result {1 {p1db_sweep: ngspice failed; see build/runs/p1db_sweep/run.log*}}

test runs-p1db-ngspice-error {a run that prints an error fails} -body {
    run_study [p1db_root] p1db_sweep.sh "-10 -9" {RUNS_NGSPICE=error}
} -match glob -result {1 {p1db_sweep: ngspice failed; see build/runs/p1db_sweep/run.log*}}

test runs-p1db-no-waveform {a run that wrote no waveform fails in the post script} -body {
    run_study [p1db_root] p1db_sweep.sh "-10 -9" {} {build/runs/p1db_sweep/post.log}
} -match glob -result {1 {p1db_sweep: the post script failed; see build/runs/p1db_sweep/post.log*} {*no waveform file*}}

test runs-p1db-post-fails {a post script that fails fails the study} -body {
    run_study [p1db_root] p1db_sweep.sh "-10 -9" {RUNS_POST=fail}
} -match glob -result {1 {p1db_sweep: the post script failed*}}

test runs-p1db-no-result {a post log without P1dB fails} -body {
    run_study [p1db_root] p1db_sweep.sh "-10 -9" {RUNS_POST=vce_max_v\ =\ 1.0}
} -match glob -result {1 {p1db_sweep: build/runs/p1db_sweep/post.log holds no single number of p1db_dbm*}}

test runs-p1db-lower-bound {a P1dB that is a lower bound fails} -body {
    run_study [p1db_root] p1db_sweep.sh "-10 -9" [list "RUNS_POST=p1db_dbm = -9\nnote: p1db_dbm is a lower bound, the gain at the top step (-9 dBm) has fallen by less than 1 dB\n"]
} -match glob -result {1 {p1db_sweep: the gain falls by less than 1 dB up to -9 dBm; take a higher span*}}

test runs-p1db-below-span {a P1dB at the span's first level fails and one just above it passes} -body {
    list [run_study [p1db_root] p1db_sweep.sh "-10 -9" [list "RUNS_POST=p1db_dbm = -10\n"]] \
        [lindex [run_study [p1db_root] p1db_sweep.sh "-10 -9" [list "RUNS_POST=p1db_dbm = -9.99\n"]] 0]
} -match glob -result {{1 {p1db_sweep: the gain falls by 1 dB below the span, at -10 dBm; take a lower span*}} 0}

test runs-p1db-sweep {the sweep steps the small-signal level and then 0.25 dB steps, in the deck and the post script} -body {
    lassign [run_study [p1db_root] p1db_sweep.sh "-10 -9" [list "RUNS_POST=p1db_dbm = -9.5\n"] \
        {build/runs/p1db_sweep/run.sp build/runs/p1db_sweep/post.log}] status output deck post
    set sweep "[lindex $compression_levels 0] -10 -9.75 -9.5 -9.25 -9"
    list $status [lrange [split $output \n] 0 2] [lsearch -inline [split $deck \n] {foreach *}] [lindex [split $post \n] 0]
} -result [list 0 [list "bench, levels $compression_levels dBm: p1db_dbm = -9.45" \
    "sweep, levels [lindex $compression_levels 0] -10 -9.75 -9.5 -9.25 -9 dBm: p1db_dbm = -9.5" \
    "difference = -0.050 dB"] \
    "foreach level lo_alone [lindex $compression_levels 0] -10 -9.75 -9.5 -9.25 -9" \
    "note: stand-in post of compression, levels [lindex $compression_levels 0] -10 -9.75 -9.5 -9.25 -9"]

# IIP3 at another pair of levels

proc iip3_root {{post {}} {deck {}}} {
    if {$post eq ""} {
        set post $::twotone_post
    }
    if {$deck eq ""} {
        set deck $::twotone_deck
    }
    return [study_root twotone tt $deck $post]
}

test runs-iip3-usage {the IIP3 study without its one argument prints its usage} -body {
    run_study [iip3_root] iip3_levels.sh "5 6"
} -match glob -result {1 {usage: bash doc/runs/iip3_levels.sh DEPTH*}}

test runs-iip3-depth {a depth of zero, below zero, garbled or in hex fails} -body {
    list [run_study [iip3_root] iip3_levels.sh 0] [run_study [iip3_root] iip3_levels.sh -5] \
        [run_study [iip3_root] iip3_levels.sh 5O] [run_study [iip3_root] iip3_levels.sh 0x5]
} -match glob -result {{1 {iip3_levels: '0' is no depth in dB above zero*}} {1 {iip3_levels: '-5' is no depth*}} {1 {iip3_levels: '5O' is no depth*}} {1 {iip3_levels: '0x5' is no depth*}}}

test runs-iip3-no-run {the IIP3 study fails without the bench's run} -body {
    run_study [study_root twotone tt "" ""] iip3_levels.sh 5
} -match glob -result {1 {iip3_levels: no build/signoff/mixer/spec/twotone/tt/run.sp; run signoff first*}}

test runs-iip3-no-slope {a bench's post log without the IM3 slope fails} -body {
    run_study [iip3_root "iip3_dbm = 1.5"] iip3_levels.sh 5
} -match glob -result {1 {iip3_levels: * holds no single number of im3_slope*}}

test runs-iip3-garbled-figure {a garbled IIP3 in the bench's post log fails} -body {
    run_study [iip3_root "iip3_dbm = 1.5 dBm\nim3_slope = 3.01"] iip3_levels.sh 5
} -match glob -result {1 {iip3_levels: * holds no single number of iip3_dbm*}}

test runs-iip3-stale-deck {a deck that steps other levels than the table fails} -body {
    run_study [iip3_root "" [study_deck twotone "-31 -26"]] iip3_levels.sh 5
} -match glob -result {1 {iip3_levels: * does not step the table's levels*}}

test runs-iip3-ngspice-fails {a run that ngspice ends with an error status fails} -body {
    list [run_study [iip3_root] iip3_levels.sh 5 {RUNS_NGSPICE=fail}] [run_study [iip3_root] iip3_levels.sh 5 {RUNS_NGSPICE=error}]
} -match glob -result {{1 {iip3_levels: ngspice failed; see build/runs/iip3_levels/run.log*}} {1 {iip3_levels: ngspice failed*}}}

test runs-iip3-no-waveform {a run that wrote no waveform fails in the post script} -body {
    run_study [iip3_root] iip3_levels.sh 5 {} {build/runs/iip3_levels/post.log}
} -match glob -result {1 {iip3_levels: the post script failed; see build/runs/iip3_levels/post.log*} {*no waveform file*}}

test runs-iip3-post-fails {a post script that fails fails the study} -body {
    run_study [iip3_root] iip3_levels.sh 5 {RUNS_POST=fail}
} -match glob -result {1 {iip3_levels: the post script failed*}}

test runs-iip3-no-result {a post log without the IM3 slope fails} -body {
    run_study [iip3_root] iip3_levels.sh 5 [list "RUNS_POST=iip3_dbm = 1.2\n"]
} -match glob -result {1 {iip3_levels: build/runs/iip3_levels/post.log holds no single number of im3_slope*}}

test runs-iip3-levels {the study steps DEPTH dB under the table's lower level and then that level} -body {
    lassign [run_study [iip3_root] iip3_levels.sh 5 [list "RUNS_POST=iip3_dbm = 1.2\nim3_slope = 2.98\n"] \
        {build/runs/iip3_levels/run.sp}] status output deck
    list $status [lrange [split $output \n] 0 3] [lsearch -inline [split $deck \n] {foreach *}]
} -result [list 0 [list "bench, levels $twotone_levels dBm: iip3_dbm = 1.5, im3_slope = 3.01" \
    "study, levels [expr {[lindex $twotone_levels 0] - 5}] [lindex $twotone_levels 0] dBm: iip3_dbm = 1.2, im3_slope = 2.98" \
    "difference = -0.300 dB" \
    "note: stand-in post of twotone, levels [expr {[lindex $twotone_levels 0] - 5}] [lindex $twotone_levels 0]"] \
    "foreach level [expr {[lindex $twotone_levels 0] - 5}] [lindex $twotone_levels 0]"]

# V_CE probe

proc vce_root {{post {}} {deck {}}} {
    if {$post eq ""} {
        set post $::compression_post
    }
    if {$deck eq ""} {
        set deck $::compression_deck
    }
    return [study_root compression slow_cold $deck $post]
}

proc waveform {name} {
    return RUNS_WAVEFORM=[file join $::project tests cases $name]
}

test runs-vce-usage {the V_CE probe without its three arguments prints its usage} -body {
    run_study [vce_root] vce_probe.sh "slow_cold -9"
} -match glob -result {1 {usage: bash doc/runs/vce_probe.sh CORNER LEVEL DEVICE*}}

test runs-vce-corner {a corner name that is no word fails} -body {
    run_study [vce_root] vce_probe.sh "'slow cold' -9 xq3"
} -match glob -result {1 {vce_probe: 'slow cold' is no corner name*}}

test runs-vce-level {a level above the top of the V_CE sweep or off the table fails} -body {
    set above [lindex $compression_levels [expr {[lsearch -exact $compression_levels $::gonmix::dft::vce_top] + 1}]]
    list [run_study [vce_root] vce_probe.sh "slow_cold $above xq3"] [run_study [vce_root] vce_probe.sh "slow_cold -9.5 xq3"]
} -match glob -result {{1 {vce_probe: '*' is no step of the V_CE sweep: lo_alone*}} {1 {vce_probe: '-9.5' is no step of the V_CE sweep*}}}

test runs-vce-device {a device that is no npn13G2 of the cell fails} -body {
    list [run_study [vce_root] vce_probe.sh "slow_cold -9 xrl1"] [run_study [vce_root] vce_probe.sh "slow_cold -9 xq9"]
} -match glob -result {{1 {vce_probe: xrl1 is no npn13G2 of cells/mixer_core.spice*}} {1 {vce_probe: xq9 is no npn13G2*}}}

test runs-vce-no-netlist {the probe fails without the cell netlist} -body {
    set root [vce_root]
    file delete [file join $root cells mixer_core.spice]
    run_study $root vce_probe.sh "slow_cold -9 xq3"
} -match glob -result {1 {vce_probe: no cell netlist cells/mixer_core.spice*}}

test runs-vce-no-subckt {a cell netlist without the core's subcircuit line fails} -body {
    set root [vce_root]
    write [file join $root cells mixer_core.spice] "xq3 ifp lop c1 vss npn13G2 Nx=4\n"
    run_study $root vce_probe.sh "slow_cold -9 xq3"
} -match glob -result {1 {vce_probe: cells/mixer_core.spice has no .subckt line of mixer_core*}}

test runs-vce-no-run {the probe fails without the bench's run at the corner} -body {
    run_study [vce_root] vce_probe.sh "tt -9 xq3"
} -match glob -result {1 {vce_probe: no build/signoff/mixer/spec/compression/tt/run.sp; run signoff first*}}

test runs-vce-garbled-figure {a garbled V_CE in the bench's post log fails} -body {
    run_study [vce_root "vce_max_v = nan\nnote: vce_max_v in xq3 at step -9 dBm"] vce_probe.sh "slow_cold -9 xq3"
} -match glob -result {1 {vce_probe: * holds no single number of vce_max_v*}}

test runs-vce-no-note {a bench's post log that names no device fails} -body {
    run_study [vce_root "vce_max_v = 1.08"] vce_probe.sh "slow_cold -9 xq3"
} -match glob -result {1 {vce_probe: * names no device of vce_max_v*}}

test runs-vce-two-blocks {a deck with two control blocks fails} -body {
    run_study [vce_root "" "$compression_deck.control\ntran 1p 2n\n.endc\n"] vce_probe.sh "slow_cold -9 xq3"
} -match glob -result {1 {vce_probe: * holds no single control block*}}

test runs-vce-no-tran {a control block without a tran line fails} -body {
    run_study [vce_root "" [string map {tran\  echo\ } $compression_deck]] vce_probe.sh "slow_cold -9 xq3"
} -match glob -result {1 {vce_probe: * holds no single tran line in its control block*}}

test runs-vce-no-instance {a deck without the core fails} -body {
    run_study [vce_root "" [string map {xdut xother} $compression_deck]] vce_probe.sh "slow_cold -9 xq3"
} -match glob -result {1 {vce_probe: * holds 0 instances of mixer_core, not one*}}

test runs-vce-short-instance {a core on fewer nodes than its ports fails} -body {
    run_study [vce_root "" [string map {" ibias mixer_core" " mixer_core"} $compression_deck]] vce_probe.sh "slow_cold -9 xq3"
} -match glob -result {1 {vce_probe: * connects 8 nodes to the 9 ports of mixer_core*}}

test runs-vce-ngspice-fails {a run that ngspice ends with an error status or that prints an error fails} -body {
    list [run_study [vce_root] vce_probe.sh "slow_cold -9 xq3" {RUNS_NGSPICE=fail}] \
        [run_study [vce_root] vce_probe.sh "slow_cold -9 xq3" {RUNS_NGSPICE=error}]
} -match glob -result {{1 {vce_probe: ngspice failed; see build/runs/vce_probe/run.log*}} {1 {vce_probe: ngspice failed*}}}

test runs-vce-no-waveform {a run that wrote no waveform fails} -body {
    run_study [vce_root] vce_probe.sh "slow_cold -9 xq3"
} -match glob -result {1 {vce_probe: no waveform file build/runs/vce_probe/vce_probe.dat*}}

test runs-vce-garbled {a garbled waveform fails} -body {
    run_study [vce_root] vce_probe.sh "slow_cold -9 xq3" [list RUNS_NGSPICE=copy [waveform runs_vce_garbled.dat]]
} -match glob -result {1 {vce_probe: *'0.9O' is not a number*}}

test runs-vce-no-column {a waveform without the V_CE column fails} -body {
    run_study [vce_root] vce_probe.sh "slow_cold -9 xq3" [list RUNS_NGSPICE=copy [waveform runs_vce_no_column.dat]]
} -match glob -result {1 {vce_probe: no column vce in *}}

test runs-vce-one-point {a waveform with one time point in the record fails} -body {
    run_study [vce_root] vce_probe.sh "slow_cold -9 xq3" [list RUNS_NGSPICE=copy [waveform runs_vce_one_point.dat]]
} -match glob -result {1 {vce_probe: * holds 1 time points in the record*}}

test runs-vce-peak {the peak within the record, rising or falling, with higher values outside it left out} -body {
    lmap name {runs_vce_rising.dat runs_vce_falling.dat} {
        lassign [run_study [vce_root] vce_probe.sh "slow_cold -9 xq3" [list RUNS_NGSPICE=copy [waveform $name]]] status output
        list $status [lrange [split $output \n] 0 3]
    }
} -result [list [list 0 [list "bench at slow_cold: vce_max_v = 1.08" "bench at slow_cold: note: vce_max_v in xq3 at step -9 dBm" \
    "probe at slow_cold, step -9, xq3: v(ifp) - v(xdut.c1) peaks at 1.1 V at 43.0000 ns, over 4 time points" "difference = 0.0200 V"]] \
    [list 0 [list "bench at slow_cold: vce_max_v = 1.08" "bench at slow_cold: note: vce_max_v in xq3 at step -9 dBm" \
    "probe at slow_cold, step -9, xq3: v(ifp) - v(xdut.c1) peaks at 1.1 V at 3.0000 ns, over 4 time points" "difference = 0.0200 V"]]]

test runs-vce-deck {the probe's control block runs one step and writes the device's V_CE, inner nets, ports and ground} -body {
    set blocks {}
    foreach arguments {"slow_cold -9 xq3" "slow_cold lo_alone XQ1_1" "slow_cold -9 xq7"} {
        lassign [run_study [vce_root] vce_probe.sh $arguments {} {build/runs/vce_probe/run.sp}] status output deck
        lappend blocks [control_block $deck]
    }
    set blocks
} -result [list \
    {.control {save v(ifp) v(xdut.c1)} {alterparam rf_on = 1} {alterparam level = -9} reset {tran 0.5p 43n 3n 1p} {let vce = v(ifp) - v(xdut.c1)} {set wr_singlescale} {set wr_vecnames} {wrdata vce_probe.dat vce} .endc} \
    {.control {save v(xdut.c1) v(xdut.e1)} {alterparam rf_on = 0} reset {tran 0.5p 43n 3n 1p} {let vce = v(xdut.c1) - v(xdut.e1)} {set wr_singlescale} {set wr_vecnames} {wrdata vce_probe.dat vce} .endc} \
    {.control {save v(ifn)} {alterparam rf_on = 1} {alterparam level = -9} reset {tran 0.5p 43n 3n 1p} {let vce = v(ifn) - 0} {set wr_singlescale} {set wr_vecnames} {wrdata vce_probe.dat vce} .endc}]

test runs-vce-deck-outside {the probe's deck keeps the bench's lines outside the control block} -body {
    lassign [run_study [vce_root] vce_probe.sh "slow_cold -9 xq3" {} {build/runs/vce_probe/run.sp}] status output deck
    set lines [split $deck \n]
    list [lrange $lines 0 [lsearch -exact $lines .control]-1] [lrange $lines [lsearch -exact $lines .endc]+1 end]
} -result [list [lrange [split $compression_deck \n] 0 3] {.end {}}]

cleanupTests
