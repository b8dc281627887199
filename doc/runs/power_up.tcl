# Post script of the power-up study: the highest V_CE of any npn13G2 in
# each case that doc/runs/power_up.spice writes, once the supply is in
# range and, where it rises, before.
# Usage: SIGNOFF_DIR=FOLDER tclsh doc/runs/power_up.tcl

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] benches dft.tcl]

namespace eval ::runs::power_up {
    # Each case with the scale of its file and whether its supply rises
    variable cases {
        specified time 1
        fast_rise time 1
        large_coupling time 1
        slow_rise time 1
        reference_off time 0
        dc_sweep v-sweep 1
    }

    # 0.1 mV under the 2.97 V of the low corners, so that the supply's end
    # point there counts as in range
    variable in_range 2.9699

    variable devices {q1 q2 q3 q4 q5 q6}
}

# The highest V_CE and its device over the points that keep is 1 for
proc ::runs::power_up::highest {waveform keep} {
    variable devices
    set best {}
    foreach device $devices {
        foreach volts [dict get $waveform $device] kept $keep {
            if {$kept && ($best eq {} || $volts > [lindex $best 0])} {
                set best [list $volts $device]
            }
        }
    }
    return $best
}

proc ::runs::power_up::figures {waveform rising} {
    variable in_range
    variable devices
    foreach column [concat supply $devices] {
        if {![dict exists $waveform $column]} {
            error "no column $column"
        }
    }

    set after {}
    set before {}
    foreach volts [dict get $waveform supply] {
        lappend after [expr {$volts >= $in_range}]
        lappend before [expr {$volts < $in_range}]
    }
    if {[lsearch $after 1] < 0} {
        error "no point with the supply at $in_range V or more"
    }
    set result [dict create in_range [highest $waveform $after]]
    if {$rising} {
        if {[lsearch $before 1] < 0} {
            error "no point with the supply under $in_range V"
        }
        dict set result ramp [highest $waveform $before]
    } elseif {[lsearch $before 1] >= 0} {
        error "the supply of a steady case falls under $in_range V"
    }
    return $result
}

proc ::runs::power_up::main {folder} {
    variable cases
    set lines {}
    foreach {case scale rising} $cases {
        set path [file join $folder power_up_$case.dat]
        if {[catch {figures [::gonmix::dft::read_waveform $path $scale] $rising} result]} {
            error "$path: $result"
        }
        dict for {window best} $result {
            lassign $best volts device
            lappend lines [format "%s_%s_v = %.6g" $case $window $volts] \
                "note: ${case}_${window}_v in $device"
        }
    }
    puts [join $lines \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {![info exists ::env(SIGNOFF_DIR)] || [llength $::argv] != 0} {
        puts stderr "usage: SIGNOFF_DIR=FOLDER tclsh doc/runs/power_up.tcl"
        exit 2
    }
    if {[catch {::runs::power_up::main $::env(SIGNOFF_DIR)} message]} {
        puts stderr "power_up: $message"
        exit 1
    }
}
