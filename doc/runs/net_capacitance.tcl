# Sums the extracted capacitance on each named net, coupling included.
# Usage: tclsh doc/runs/net_capacitance.tcl NETLIST NET ...
# A net is its root node and, in an "rc" extraction, its pieces NET__*.

namespace eval ::runs::capacitance {}

proc ::runs::capacitance::net_of {node} {
    regsub {__.*$} $node {} net
    return $net
}

proc ::runs::capacitance::read_netlist {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set capacitors {}
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        switch -glob -nocase -- $line {
            .subckt* - .end* - X* - R* {
                continue
            }
            C* {
                if {[llength $line] != 4 || ![regexp $number [lindex $line 3]]} {
                    error "unparsed capacitor line: $line"
                }
                lappend capacitors [lrange $line 1 3]
            }
            default {
                error "unparsed line: $line"
            }
        }
    }
    if {[llength $capacitors] == 0} {
        error "no capacitors in $path"
    }
    return $capacitors
}

# A capacitor with both ends on one net loads nothing and is left out.
proc ::runs::capacitance::totals {capacitors nets} {
    set total [dict create]
    foreach net $nets {
        dict set total $net 0.0
    }
    foreach capacitor $capacitors {
        lassign $capacitor a b value
        set net_a [net_of $a]
        set net_b [net_of $b]
        if {$net_a eq $net_b} {
            continue
        }
        foreach net [list $net_a $net_b] {
            if {[dict exists $total $net]} {
                dict set total $net [expr {[dict get $total $net] + $value}]
            }
        }
    }
    dict for {net value} $total {
        if {$value == 0.0} {
            error "no capacitor on net $net"
        }
    }
    return $total
}

proc ::runs::capacitance::main {arguments} {
    if {[llength $arguments] < 2} {
        error "usage: tclsh doc/runs/net_capacitance.tcl NETLIST NET ..."
    }
    set capacitors [read_netlist [lindex $arguments 0]]
    dict for {net value} [totals $capacitors [lrange $arguments 1 end]] {
        puts [format "%s = %.2f fF" $net [expr {$value * 1e15}]]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::runs::capacitance::main $::argv} message]} {
        puts stderr "net_capacitance: $message"
        exit 1
    }
}
