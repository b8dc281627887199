package require Tcl 8.6
package provide gonmix::sizes 0.1
package require gonmix::drawable

namespace eval ::gonmix::sizes {
    namespace export read devices
}

proc ::gonmix::sizes::fail {path message} {
    return -code error -errorcode {GONMIX SIZES} "$path: $message"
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

    set safe [interp create -safe]
    set status [catch {$safe eval $text} message]
    if {!$status && ![$safe eval {info exists sizes}]} {
        set status 1
        set message "no variable sizes"
    }
    if {!$status} {
        set sizes [$safe eval {set sizes}]
    }
    interp delete $safe
    if {$status} {
        fail $path "garbled: $message"
    }
    if {[catch {dict size $sizes}]} {
        fail $path "sizes is not a list of key and value"
    }

    # Entries
    set known [::gonmix::drawable::entries]
    foreach entry [dict keys $sizes] {
        if {$entry ni $known} {
            fail $path "unknown entry '$entry'; the entries are [join $known {, }]"
        }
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
        if {[catch {dict size $value}]} {
            fail $path "$entry is not a list of key and value"
        }
        foreach key [dict keys $value] {
            if {$key ni $keys} {
                fail $path "$entry has an unknown key '$key'; its keys are [join $keys {, }]"
            }
        }
        foreach key $keys {
            if {![dict exists $value $key]} {
                fail $path "$entry has no $key"
            }
            set reason [::gonmix::drawable::refusal $entry $key [dict get $value $key]]
            if {$reason ne ""} {
                fail $path $reason
            }
        }
    }
    return $sizes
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
