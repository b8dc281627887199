package require Tcl 8.6
package provide gonmix::sizes 0.1
package require gonmix::drawable

namespace eval ::gonmix::sizes {
    namespace export read devices
}

# WHERE is the path, or the path and line as PATH:LINE
proc ::gonmix::sizes::fail {where message} {
    return -code error -errorcode {GONMIX SIZES} "$where: $message"
}

# Refuse at an entry's line, or say plainly that we found none
proc ::gonmix::sizes::fail_at {path line entry message} {
    if {$line ne ""} {
        fail $path:$line $message
    }
    fail $path "$message (we find no line for $entry in the file)"
}

# Read a sizes file into a checked dict. The file is evaluated in a safe
# interpreter, so it can set variables but reach nothing else.
proc ::gonmix::sizes::read {path} {
    if {![file readable $path]} {
        fail $path "cannot read the sizes file"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    # Evaluate in a safe interpreter
    set safe [interp create -safe]
    set code [$safe eval [list catch $text message options]]
    set status [catch {
        set message [$safe eval {set message}]
        set options [$safe eval {set options}]
        set written [$safe eval {info exists sizes}]
        if {$written} {
            set sizes [$safe eval {set sizes}]
        }
    } failure]
    interp delete $safe
    if {$status} {
        fail $path "garbled: $failure"
    }

    # Errors of the file. A return at its top ends it with the return's
    # own code, as source would.
    if {$code == 2 && [dict exists $options -code]} {
        set code [dict get $options -code]
    }
    if {$code == 1 && [dict exists $options -errorline]} {
        fail $path:[dict get $options -errorline] "garbled: $message"
    }
    if {$code == 1} {
        fail $path "garbled: $message"
    }
    if {$code != 0} {
        fail $path "garbled: the file ends with return code $code"
    }
    if {!$written} {
        fail $path "no variable sizes"
    }
    if {[catch {dict size $sizes}]} {
        fail $path "sizes is not a list of key and value"
    }

    # Entries, in the list as written, since a dict keeps the last of a
    # repeated key without a word
    set known [::gonmix::drawable::entries]
    set places [entry_lines $text $sizes]
    set lines {}
    set index 0
    foreach {entry value} $sizes {
        set line [lindex $places $index]
        incr index
        if {$entry ni $known} {
            fail_at $path $line $entry \
                "unknown entry '$entry'; the entries are [join $known {, }]"
        }
        if {[dict exists $lines $entry]} {
            set message "$entry is given a second time"
            if {$line ne ""} {
                append message ", first at line [dict get $lines $entry]"
            }
            fail_at $path $line $entry $message
        }
        dict set lines $entry $line
    }
    foreach entry $known {
        if {![dict exists $sizes $entry]} {
            fail $path "no entry for $entry"
        }
    }

    # Keys and values
    foreach entry $known {
        set value [dict get $sizes $entry]
        set keys [::gonmix::drawable::keys $entry]
        set line [dict get $lines $entry]
        if {[catch {dict size $value}]} {
            fail_at $path $line $entry "$entry is not a list of key and value"
        }
        set given {}
        foreach {key setting} $value {
            if {$key ni $keys} {
                fail_at $path $line $entry \
                    "$entry has an unknown key '$key'; its keys are [join $keys {, }]"
            }
            if {$key in $given} {
                fail_at $path $line $entry "$entry has $key twice"
            }
            lappend given $key
        }
        foreach key $keys {
            if {![dict exists $value $key]} {
                fail_at $path $line $entry "$entry has no $key"
            }
            set reason [::gonmix::drawable::refusal $entry $key [dict get $value $key]]
            if {$reason ne ""} {
                fail_at $path $line $entry $reason
            }
        }
    }
    return $sizes
}

# The line of each entry in the list as written, or none when the value
# is not the text of a `set sizes {...}` block that gives each entry a
# line of its own. A value that was built, or changed after the block, has
# no line that we could name.
proc ::gonmix::sizes::entry_lines {text sizes} {
    # Block that holds the value
    set found ""
    set pattern {^[ \t]*set[ \t]+sizes[ \t]+\{}
    foreach match [regexp -all -inline -indices -lineanchor $pattern $text] {
        set open [lindex $match 1]
        set close [string first \} $text $open]
        while {$close >= 0 && ![info complete "x [string range $text $open $close]"]} {
            set close [string first \} $text [expr {$close + 1}]]
        }
        if {$close >= 0 && [string range $text $open+1 $close-1] eq $sizes} {
            set found $open
            set block [string range $text $open+1 $close-1]
        }
    }
    if {$found eq ""} {
        return {}
    }

    # Lines that begin an entry
    set number [expr {[regexp -all \n [string range $text 0 $found]] + 1}]
    set lines {}
    set chunk ""
    foreach row [split $block \n] {
        if {[string trim $chunk] eq ""} {
            set start $number
        }
        append chunk $row \n
        incr number
        if {[string trim $chunk] eq "" || ![info complete $chunk]} {
            continue
        }
        if {[catch {llength $chunk} count] || $count % 2 != 0} {
            return {}
        }
        if {$count > 2 && [string first \n [string trim $chunk]] >= 0} {
            return {}
        }
        for {set entry 0} {$entry < $count} {incr entry 2} {
            lappend lines $start
        }
        set chunk ""
    }
    return $lines
}

# Instances of the core, in netlist order: name, device, nodes, parameters.
# The layout script places the same list, so both views share one topology.
proc ::gonmix::sizes::devices {sizes} {
    set rows {}
    set load [dict get $sizes load]

    # The RF pair's units are repeated instances, since ngspice can drop
    # m= on a subcircuit without a word. One unit keeps the device's name.
    foreach {name collector base emitter} {q1 c1 rfp e1  q2 c2 rfn e2} {
        set nx [dict get $sizes $name nx]
        set units [dict get $sizes $name units]
        foreach unit [unit_names $name $units] {
            lappend rows [list $unit npn13G2 [list $collector $base $emitter vss] [list Nx $nx]]
        }
    }

    foreach {name collector base emitter} {
        q3 ifp lop c1  q4 ifn lon c1  q5 ifn lop c2  q6 ifp lon c2
    } {
        set nx [dict get $sizes $name nx]
        lappend rows [list $name npn13G2 [list $collector $base $emitter vss] [list Nx $nx]]
    }

    foreach {name role plus minus} {
        rl1 load vdd ifp              rl2 load vdd ifn
        re1 degeneration e1 tail      re2 degeneration e2 tail
        rtp rf_termination rfp brf    rtn rf_termination rfn brf
        rlp lo_termination lop blo    rln lo_termination lon blo
    } {
        set size [dict get $sizes $role]
        lappend rows [list $name rppd [list $plus $minus vss] \
            [list w [dict get $size w]u l [dict get $size l]u]]
    }

    foreach {chain top bottom} {lo_replica vdd blo rf_replica blo brf} {
        set units [dict get $sizes $chain units]
        set prefix [expr {$chain eq "lo_replica" ? "rlo" : "rrf"}]
        for {set unit 1} {$unit <= $units} {incr unit} {
            set plus [expr {$unit == 1 ? $top : "${prefix}_n[expr {$unit - 1}]"}]
            set minus [expr {$unit == $units ? $bottom : "${prefix}_n$unit"}]
            lappend rows [list $prefix$unit rppd [list $plus $minus vss] \
                [list w [dict get $load w]u l [dict get $load l]u]]
        }
    }

    set mirror [dict get $sizes mirror]
    foreach {name drain role} {mref ibias reference mtail tail tail mbias brf bias} {
        set fingers [dict get $mirror $role]
        set width [times $fingers [dict get $mirror ${role}_w]]
        lappend rows [list $name sg13_hv_nmos [list $drain ibias vss vss] \
            [list w ${width}u l [dict get $mirror l]u ng $fingers]]
    }
    return $rows
}

proc ::gonmix::sizes::unit_names {name units} {
    if {$units == 1} {
        return [list $name]
    }
    set names {}
    for {set unit 1} {$unit <= $units} {incr unit} {
        lappend names ${name}_$unit
    }
    return $names
}

# A count times a length, in the fewest decimals that hold it exactly, at
# least one. Tcl alone writes 67 x 0.3 as 20.099999999999998.
proc ::gonmix::sizes::times {count length} {
    set value [expr {$count * $length}]
    for {set places 1} {$places < 6} {incr places} {
        set text [format %.${places}f $value]
        if {abs($text - $value) < 1e-9} {
            break
        }
    }
    return $text
}
