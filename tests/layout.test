package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set kit_klayout ""
if {[info exists ::env(PDK_ROOT)]} {
    set kit_klayout [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]
}

proc case {name} {
    return [file join $::cases $name]
}

proc scratch {} {
    close [file tempfile folder gonmix_layout]
    file delete $folder
    file mkdir $folder
    return $folder
}

# A scratch copy of some of the tree, with a deliberate bug patched in
proc patched_tree {patch parts} {
    set tree [scratch]
    foreach part $parts {
        file mkdir [file dirname [file join $tree $part]]
        file copy [file join $::root $part] [file join $tree $part]
    }
    exec patch --quiet --no-backup-if-mismatch -p1 -d $tree -i [case $patch]
    return $tree
}

# Device cells and table of a sizes file, as the Makefile draws them
proc draw_devices {sizes {tree ""}} {
    if {$tree eq ""} {
        set tree $::root
    }
    set folder [scratch]
    set output [file join $folder devices.gds]
    set table [file join $folder devices.tcl]
    # The kit's PCell library writes its modules to fixed names in TMPDIR
    # while KLayout starts, so runs side by side each need their own.
    set status [catch {
        exec -ignorestderr env KLAYOUT_PATH=$::kit_klayout TMPDIR=$folder \
            klayout -zz -r [file join $tree layout devices.py] \
            -rd sizes=$sizes -rd output=$output -rd table=$table 2>@1
    } message]
    set written [file exists $output]
    set text ""
    if {[file exists $table]} {
        set channel [open $table r]
        set text [read $channel]
        close $channel
    }
    file delete -force $folder
    return [list $status $written $message $text]
}

proc table_of {text} {
    set safe [interp create -safe]
    $safe eval $text
    set devices [$safe eval {set devices}]
    interp delete $safe
    return $devices
}

# Cell, gate count and row fit of each part of an instance
proc parts_of {text name} {
    set devices [table_of $text]
    set result {}
    foreach cell [dict get $devices instances $name] {
        lassign [dict get $devices cells $cell bbox] left bottom right top
        lappend result [list $cell [llength [dict get $devices cells $cell gates]] [expr {$right - $left <= 50.0}]]
    }
    return $result
}

proc refused {result pattern} {
    lassign $result status written message text
    list $status $written [string match $pattern $message]
}

test layout-tools {KLayout and the kit's klayout folder are there} -body {
    list [expr {[auto_execok klayout] ne ""}] \
        [file isfile [file join $kit_klayout python sg13g2_pycell_lib __init__.py]]
} -result {1 1}

# First cut

test layout-devices-first-cut {the first cut's devices are drawn, the tail in two rows of 34} -body {
    lassign [draw_devices [file join $root designs mixer sizes.tcl]] status written message text
    list $status $written [regexp -all -line {^\S+: [\d.]+ x [\d.]+ um$} $message] \
        [string match "# Written by layout/devices.py from *" [lindex [split $text \n] 0]] \
        [parts_of $text mref] [parts_of $text mtail] [parts_of $text mbias]
} -result [list 0 1 8 1 \
    {{sg13_hv_nmos_w10p0u_l1p0u_ng2 2 1}} \
    {{sg13_hv_nmos_w170p0u_l1p0u_ng34 34 1} {sg13_hv_nmos_w170p0u_l1p0u_ng34 34 1}} \
    {{sg13_hv_nmos_w5p0u_l1p0u_ng1 1 1}}]

# Rows of 50 um

test layout-devices-split-one {35 fingers stay in one row} -body {
    lassign [draw_devices [case sizes_split_one.tcl]] status written message text
    list $status [parts_of $text mtail]
} -result {0 {{sg13_hv_nmos_w175p0u_l1p0u_ng35 35 1}}}

test layout-devices-split-two {36 fingers go in two rows of 18} -body {
    lassign [draw_devices [case sizes_split_two.tcl]] status written message text
    list $status [parts_of $text mtail]
} -result {0 {{sg13_hv_nmos_w90p0u_l1p0u_ng18 18 1} {sg13_hv_nmos_w90p0u_l1p0u_ng18 18 1}}}

test layout-devices-split-three {71 fingers go in three rows, the larger first} -body {
    lassign [draw_devices [case sizes_split_three.tcl]] status written message text
    list $status [parts_of $text mtail]
} -result {0 {{sg13_hv_nmos_w120p0u_l1p0u_ng24 24 1} {sg13_hv_nmos_w120p0u_l1p0u_ng24 24 1} {sg13_hv_nmos_w115p0u_l1p0u_ng23 23 1}}}

test layout-devices-finger-too-wide {a finger wider than a row stops the build} -body {
    set tree [patched_tree layout_rule_mirror_long.patch {layout/devices.py lib/gonmix}]
    set result [draw_devices [case sizes_mirror_long.tcl] $tree]
    file delete -force $tree
    refused $result {*devices.py: mref: one finger is 50.22 um wide, over the 50 um of a row*}
} -result {1 0 1}

# Sizes the reader refuses

test layout-devices-missing-sizes {a missing sizes file stops the build} -body {
    refused [draw_devices [case sizes_absent.tcl]] {*devices.py: cannot read *sizes_absent.tcl: cannot read the sizes file*}
} -result {1 0 1}

test layout-devices-finger-off-grid {a finger off the 10 nm grid stops the build} -body {
    refused [draw_devices [case sizes_finger_off_grid.tcl]] {*devices.py: cannot read *mirror w 5.005 um is off the 10 nm grid*}
} -result {1 0 1}

test layout-devices-short-rppd {an rppd under 0.5 um stops the build} -body {
    refused [draw_devices [case sizes_rppd_short.tcl]] {*devices.py: cannot read *degeneration l 0.49 um is below the drawable*}
} -result {1 0 1}

# Sizes the kit's PCells would change

test layout-devices-pcell-message {a PCell that prints while drawing stops the build} -body {
    set tree [patched_tree layout_rule_degeneration_short.patch {layout/devices.py lib/gonmix}]
    set result [draw_devices [case sizes_rppd_short.tcl] $tree]
    file delete -force $tree
    refused $result {*devices.py: re1: PCell rppd * says: *Length < 0.5*}
} -result {1 0 1}

test layout-devices-unknown-key {a parameter the PCell does not know stops the build} -body {
    set tree [patched_tree layout_rows_npn_key.patch {layout/devices.py lib/gonmix}]
    set result [draw_devices [file join $root designs mixer sizes.tcl] $tree]
    file delete -force $tree
    refused $result {*devices.py: q1: PCell npn13G2 has no parameter nx*}
} -result {1 0 1}

test layout-devices-gate-snapped {a gate length the PCell snaps stops the build} -body {
    set tree [patched_tree layout_rule_mirror_1nm.patch {layout/devices.py lib/gonmix}]
    set result [draw_devices [case sizes_mirror_length_1nm.tcl] $tree]
    file delete -force $tree
    refused $result {*devices.py: mref: PCell nmosHV drew a gate length of 1 um, not 1.001 um*}
} -result {1 0 1}

test layout-devices-finger-snapped {a finger width the PCell snaps stops the build} -body {
    set tree [patched_tree layout_rule_mirror_1nm.patch {layout/devices.py lib/gonmix}]
    set result [draw_devices [case sizes_finger_1nm.tcl] $tree]
    file delete -force $tree
    refused $result {*devices.py: mref: PCell nmosHV drew a finger width of 5 um, not 5.001 um*}
} -result {1 0 1}

# Build

proc contents {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

test layout-build-refused-size {a size that devices.py refuses changes neither the netlist nor the layout} -body {
    set tree [patched_tree layout_rule_mirror_1nm.patch {Makefile lib layout designs cells}]
    file copy -force [case sizes_finger_1nm.tcl] [file join $tree designs mixer sizes.tcl]
    set netlist [contents [file join $tree cells mixer_core.spice]]
    file mkdir [file join $tree build layout]
    set layout [file join $tree build layout mixer_core.gds]
    set channel [open $layout w]
    puts $channel "the last layout"
    close $channel
    set status [catch {
        exec -ignorestderr env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL PDK_ROOT=$::env(PDK_ROOT) \
            TMPDIR=[file join $tree build] make -C $tree build 2>@1
    } message]
    set result [list $status \
        [string match {*devices.py: mref: PCell nmosHV drew a finger width of 5 um, not 5.001 um*} $message] \
        [string match {*sg13_hv_nmos w=10.002u*} [contents [file join $tree build layout mixer_core.spice]]] \
        [expr {[contents [file join $tree cells mixer_core.spice]] eq $netlist}] \
        [contents $layout]]
    file delete -force $tree
    set result
} -result [list 1 1 1 1 "the last layout\n"]

cleanupTests
