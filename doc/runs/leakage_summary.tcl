# Worst and power-mean LO leakage over the mismatch samples of one idle run.
# Usage: tclsh doc/runs/leakage_summary.tcl SPEC_FOLDER COUNT
# SPEC_FOLDER is the spec folder that signoff sim leaves; each of the COUNT
# samples must have printed lo_leak_dbm once in its idle/tt_sample_N/post.log.

namespace eval ::runs::leakage {}

proc ::runs::leakage::read_sample {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set found {}
    set number {^-?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    foreach line [split $text \n] {
        if {[regexp {^lo_leak_dbm = (\S+)$} [string trim $line] -> value]} {
            if {![regexp $number $value]} {
                error "unparsed line in $path: $line"
            }
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        error "$path holds [llength $found] values of lo_leak_dbm, not one"
    }
    return [lindex $found 0]
}

# The power mean averages milliwatts, not dBm.
proc ::runs::leakage::summary {values} {
    if {[llength $values] == 0} {
        error "no samples"
    }
    set worst [lindex $values 0]
    set power 0.0
    foreach value $values {
        if {$value > $worst} {
            set worst $value
        }
        set power [expr {$power + pow(10.0, $value / 10.0)}]
    }
    return [list $worst [expr {10.0 * log10($power / [llength $values])}]]
}

proc ::runs::leakage::main {arguments} {
    if {[llength $arguments] != 2 || ![string is digit -strict [lindex $arguments 1]]} {
        error "usage: tclsh doc/runs/leakage_summary.tcl SPEC_FOLDER COUNT"
    }
    lassign $arguments folder count
    set values {}
    for {set sample 1} {$sample <= $count} {incr sample} {
        lappend values [read_sample [file join $folder idle tt_sample_$sample post.log]]
    }
    if {[file exists [file join $folder idle tt_sample_[expr {$count + 1}]]]} {
        error "$folder holds more than $count samples"
    }
    lassign [summary $values] worst mean
    puts [format "samples = %d, worst = %.2f dBm, power mean = %.2f dBm" $count $worst $mean]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::runs::leakage::main $::argv} message]} {
        puts stderr "leakage_summary: $message"
        exit 1
    }
}
