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

cleanupTests
