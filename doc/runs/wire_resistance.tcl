# Wire resistance of the signal nets in an extraction with parasitics "rc".
# Usage: tclsh doc/runs/wire_resistance.tcl NETLIST
# e1, e2, rfp, rfn, ifp and ifn are taken from the net's root node, where
# the npn13G2 pins and the port sit, to the one rppd end on the net. The tail
# is taken between the two rppd ends on it, those of the degeneration.

namespace eval ::runs::wires {}

proc ::runs::wires::net_of {node} {
    regsub {__.*$} $node {} net
    return $net
}

# Wire resistors and the two ends of every rppd
proc ::runs::wires::read_netlist {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set wires {}
    set ends {}
    set number {^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        switch -glob -nocase -- $line {
            .subckt* - .end* - C* {
                continue
            }
            Rfloat* {
                continue
            }
            R* {
                if {[llength $line] != 4 || ![regexp $number [lindex $line 3]]
                        || !([lindex $line 3] > 0)} {
                    error "unparsed resistor line: $line"
                }
                lappend wires [lrange $line 1 3]
            }
            X* {
                if {[llength $line] < 5} {
                    error "unparsed device line: $line"
                }
                if {[string equal -nocase [lindex $line 4] rppd]} {
                    lappend ends [lindex $line 1] [lindex $line 2]
                }
            }
            default {
                error "unparsed line: $line"
            }
        }
    }
    if {[llength $wires] == 0} {
        error "no wire resistors in $path: not an rc extraction"
    }
    return [list $wires $ends]
}

proc ::runs::wires::resistor_ends {ends net} {
    set found {}
    foreach node $ends {
        if {[net_of $node] eq $net} {
            lappend found $node
        }
    }
    return $found
}

# Resistance between two nodes of one net: 1 A in at the first, the second
# held at 0 V, nodal equations solved by Gaussian elimination.
proc ::runs::wires::between {wires from to} {
    if {$from eq $to} {
        return 0.0
    }
    set net [net_of $from]
    if {[net_of $to] ne $net} {
        error "$from and $to are on different nets"
    }

    set index [dict create]
    set conductances {}
    foreach wire $wires {
        lassign $wire a b value
        if {[net_of $a] ne $net || [net_of $b] ne $net || $a eq $b} {
            continue
        }
        foreach node [list $a $b] {
            if {$node ne $to && ![dict exists $index $node]} {
                dict set index $node [dict size $index]
            }
        }
        lappend conductances [list $a $b [expr {1.0 / $value}]]
    }
    if {![dict exists $index $from]} {
        error "no wire reaches $from"
    }

    set size [dict size $index]
    set row [lrepeat [expr {$size + 1}] 0.0]
    set matrix [lrepeat $size $row]
    foreach conductance $conductances {
        lassign $conductance a b g
        set ia [expr {[dict exists $index $a] ? [dict get $index $a] : -1}]
        set ib [expr {[dict exists $index $b] ? [dict get $index $b] : -1}]
        if {$ia >= 0} {
            lset matrix $ia $ia [expr {[lindex $matrix $ia $ia] + $g}]
        }
        if {$ib >= 0} {
            lset matrix $ib $ib [expr {[lindex $matrix $ib $ib] + $g}]
        }
        if {$ia >= 0 && $ib >= 0} {
            lset matrix $ia $ib [expr {[lindex $matrix $ia $ib] - $g}]
            lset matrix $ib $ia [expr {[lindex $matrix $ib $ia] - $g}]
        }
    }
    set source [dict get $index $from]
    lset matrix $source $size 1.0

    # A piece with no path to the second node leaves the matrix singular.
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            if {abs([lindex $matrix $i $k]) > abs([lindex $matrix $pivot $k])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $k]) < 1e-12} {
            error "no wire path from $from to $to"
        }
        if {$pivot != $k} {
            set swap [lindex $matrix $k]
            lset matrix $k [lindex $matrix $pivot]
            lset matrix $pivot $swap
        }
        set diagonal [lindex $matrix $k $k]
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            set factor [expr {[lindex $matrix $i $k] / $diagonal}]
            if {$factor == 0.0} {
                continue
            }
            for {set j $k} {$j <= $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $k $j]}]
            }
        }
    }
    set voltage [lrepeat $size 0.0]
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $matrix $i $size]
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $voltage $j]}]
        }
        lset voltage $i [expr {$sum / [lindex $matrix $i $i]}]
    }
    return [lindex $voltage $source]
}

proc ::runs::wires::root_to_resistor {wires ends net} {
    set found [resistor_ends $ends $net]
    if {[llength $found] != 1} {
        error "net $net has [llength $found] rppd ends, not one"
    }
    return [between $wires $net [lindex $found 0]]
}

proc ::runs::wires::across {wires ends net} {
    set found [resistor_ends $ends $net]
    if {[llength $found] != 2} {
        error "net $net has [llength $found] rppd ends, not two"
    }
    return [between $wires {*}$found]
}

proc ::runs::wires::main {arguments} {
    if {[llength $arguments] != 1} {
        error "usage: tclsh doc/runs/wire_resistance.tcl NETLIST"
    }
    lassign [read_netlist [lindex $arguments 0]] wires ends
    foreach net {e1 e2 rfp rfn ifp ifn} {
        puts [format "%s, root to rppd = %.3f ohm" $net [root_to_resistor $wires $ends $net]]
    }
    puts [format "tail, rppd to rppd = %.3f ohm" [across $wires $ends tail]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::runs::wires::main $::argv} message]} {
        puts stderr "wire_resistance: $message"
        exit 1
    }
}
