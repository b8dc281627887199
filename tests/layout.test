package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# Device cells of a sizes file, as the Makefile draws them
proc draw_devices {sizes} {
    close [file tempfile folder gonmix_layout]
    file delete $folder
    file mkdir $folder
    set output [file join $folder devices.gds]
    set klayout_path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]
    set status [catch {
        exec -ignorestderr env KLAYOUT_PATH=$klayout_path TCLLIBPATH=[file join $::root lib] \
            klayout -zz -r [file join $::root layout devices.py] \
            -rd sizes=$sizes -rd output=$output 2>@1
    } message]
    set written [file exists $output]
    file delete -force $folder
    return [list $status $written $message]
}

test layout-devices-first-cut {the first cut's devices are drawn} -body {
    lassign [draw_devices [file join $root designs mixer sizes.tcl]] status written message
    list $status $written [regexp -all -line {^\S+: [\d.]+ x [\d.]+ um$} $message]
} -result {0 1 8}

test layout-devices-finger-off-grid {a finger off the 10 nm grid stops the build} -body {
    lassign [draw_devices [file join $root tests cases sizes_finger_off_grid.tcl]] status written message
    list $status $written [string match {*finger width 5.005 um is not a multiple of 10 nm*} $message]
} -result {1 0 1}

test layout-devices-short-rppd {an rppd under 0.5 um stops the build} -body {
    lassign [draw_devices [file join $root tests cases sizes_rppd_short.tcl]] status written message
    list $status $written [string match {*0.49*} $message]
} -result {1 0 1}

test layout-devices-missing-sizes {a missing sizes file stops the build} -body {
    lassign [draw_devices [file join $root tests cases sizes_absent.tcl]] status written
    list $status $written
} -result {1 0}

cleanupTests
