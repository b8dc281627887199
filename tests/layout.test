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

test layout-tools {KLayout and the kit's klayout folder are there} -constraints kit -body {
    list [expr {[auto_execok klayout] ne ""}] \
        [file isfile [file join $kit_klayout python sg13g2_pycell_lib __init__.py]]
} -result {1 1}

test layout-devices-no-klayout-path {without KLAYOUT_PATH the device script names the folder that it needs} -constraints kit -body {
    set folder [scratch]
    set status [catch {
        exec -ignorestderr env -u KLAYOUT_PATH TMPDIR=$folder klayout -zz -r [file join $root layout devices.py] \
            -rd sizes=[case sizes_first_cut.tcl] -rd output=[file join $folder devices.gds] 2>@1
    } message]
    set written [file exists [file join $folder devices.gds]]
    file delete -force $folder
    list $status $written [string match "*devices.py: no library SG13_dev; KLayout loads it at start from KLAYOUT_PATH=$kit_klayout*" $message]
} -result {1 0 1}

# First cut

test layout-devices-first-cut {the first cut's devices are drawn, the tail in one row of 34 fingers} -constraints kit -body {
    lassign [draw_devices [case sizes_first_cut.tcl]] status written message text
    list $status $written [regexp -all -line {^\S+: [\d.]+ x [\d.]+ um$} $message] \
        [string match "# Written by layout/devices.py from *" [lindex [split $text \n] 0]] \
        [parts_of $text mref] [parts_of $text mtail] [parts_of $text mbias]
} -result [list 0 1 8 1 \
    {{sg13_hv_nmos_w10p0u_l1p0u_ng1 1 1}} \
    {{sg13_hv_nmos_w340p0u_l1p0u_ng34 34 1}} \
    {{sg13_hv_nmos_w5p0u_l1p0u_ng1 1 1}}]

test layout-devices-units {each unit of the RF pair is an instance of the table, and the units share one cell} -constraints kit -body {
    lassign [draw_devices [case sizes_first_cut.tcl]] status written message text
    set instances [dict get [table_of $text] instances]
    list $status [lsearch -all -inline [dict keys $instances] {q[12]*}] \
        [lsort -unique [lmap name [dict keys $instances] {
            if {![string match {q[12]*} $name]} continue
            dict get $instances $name
        }]] \
        [regexp -all -line {^npn13G2_Nx2: } $message]
} -result {0 {q1_1 q1_2 q1_3 q1_4 q2_1 q2_2 q2_3 q2_4} npn13G2_Nx2 1}

test layout-devices-one-unit {a pair of one unit a side keeps the names q1 and q2} -constraints kit -body {
    lassign [draw_devices [case range_unequal.tcl]] status written message text
    set instances [dict get [table_of $text] instances]
    list $status [lsearch -all -inline [dict keys $instances] {q[12]*}] [dict get $instances q2]
} -result {0 {q1_1 q1_2 q2} npn13G2_Nx10}

# Each part of a split tail keeps the tail's finger width, and each device
# is held to its own, which the kit's PCell would otherwise snap unseen.
test layout-devices-unequal-fingers {mirror devices of unequal finger widths are each drawn at their own} -constraints kit -body {
    lassign [draw_devices [case sizes_mirror_unequal.tcl]] status written message text
    list $status [parts_of $text mref] [parts_of $text mtail] [parts_of $text mbias]
} -result [list 0 \
    {{sg13_hv_nmos_w22p5u_l1p0u_ng3 3 1}} \
    {{sg13_hv_nmos_w10p2u_l1p0u_ng34 34 1} {sg13_hv_nmos_w9p9u_l1p0u_ng33 33 1}} \
    {{sg13_hv_nmos_w5p0u_l1p0u_ng2 2 1}}]

# Rows of 50 um

test layout-devices-split-one {35 fingers stay in one row} -constraints kit -body {
    lassign [draw_devices [case sizes_split_one.tcl]] status written message text
    list $status [parts_of $text mtail]
} -result {0 {{sg13_hv_nmos_w175p0u_l1p0u_ng35 35 1}}}

test layout-devices-split-two {36 fingers go in two rows of 18} -constraints kit -body {
    lassign [draw_devices [case sizes_split_two.tcl]] status written message text
    list $status [parts_of $text mtail]
} -result {0 {{sg13_hv_nmos_w90p0u_l1p0u_ng18 18 1} {sg13_hv_nmos_w90p0u_l1p0u_ng18 18 1}}}

test layout-devices-split-three {71 fingers go in three rows, the larger first} -constraints kit -body {
    lassign [draw_devices [case sizes_split_three.tcl]] status written message text
    list $status [parts_of $text mtail]
} -result {0 {{sg13_hv_nmos_w120p0u_l1p0u_ng24 24 1} {sg13_hv_nmos_w120p0u_l1p0u_ng24 24 1} {sg13_hv_nmos_w115p0u_l1p0u_ng23 23 1}}}

test layout-devices-parts-round-down {parts whose widths round down at the tail's decimals keep the decimals they need} -constraints kit -body {
    lassign [draw_devices [case sizes_parts_round_down.tcl]] status written message text
    list $status [parts_of $text mtail]
} -result {0 {{sg13_hv_nmos_w11p22u_l1p0u_ng34 34 1} {sg13_hv_nmos_w10p89u_l1p0u_ng33 33 1} {sg13_hv_nmos_w10p89u_l1p0u_ng33 33 1}}}

test layout-devices-finger-too-wide {a finger wider than a row stops the build} -constraints kit -body {
    set tree [patched_tree layout_rule_mirror_long.patch {layout/devices.py lib/gonmix}]
    set result [draw_devices [case sizes_mirror_long.tcl] $tree]
    file delete -force $tree
    refused $result {*devices.py: mref: one finger is 50.22 um wide, over the 50 um of a row*}
} -result {1 0 1}

# Sizes the reader refuses

test layout-devices-missing-sizes {a missing sizes file stops the build} -constraints kit -body {
    refused [draw_devices [case sizes_absent.tcl]] {*devices.py: cannot read *sizes_absent.tcl: cannot read the sizes file*}
} -result {1 0 1}

test layout-devices-finger-off-grid {a finger off the 10 nm grid stops the build} -constraints kit -body {
    refused [draw_devices [case sizes_tail_w_off_grid.tcl]] {*devices.py: cannot read *mirror tail_w 5.005 um is off the 10 nm grid*}
} -result {1 0 1}

test layout-devices-short-rppd {an rppd under 0.5 um stops the build} -constraints kit -body {
    refused [draw_devices [case sizes_rppd_short.tcl]] {*devices.py: cannot read *degeneration l 0.49 um is below the drawable*}
} -result {1 0 1}

# Sizes the kit's PCells would change

test layout-devices-pcell-message {a PCell that prints while drawing stops the build} -constraints kit -body {
    set tree [patched_tree layout_rule_degeneration_short.patch {layout/devices.py lib/gonmix}]
    set result [draw_devices [case sizes_rppd_short.tcl] $tree]
    file delete -force $tree
    refused $result {*devices.py: re1: PCell rppd * says: *Length < 0.5*}
} -result {1 0 1}

test layout-devices-unknown-key {a parameter the PCell does not know stops the build} -constraints kit -body {
    set tree [patched_tree layout_rows_npn_key.patch {layout/devices.py lib/gonmix}]
    set result [draw_devices [case sizes_first_cut.tcl] $tree]
    file delete -force $tree
    refused $result {*devices.py: q1_1: PCell npn13G2 has no parameter nx*}
} -result {1 0 1}

test layout-devices-read-back {a PCell variant that reads back another size than asked stops the build} -constraints kit -body {
    set tree [patched_tree layout_npn_read_back.patch {layout/devices.py lib/gonmix}]
    set result [draw_devices [case sizes_first_cut.tcl] $tree]
    file delete -force $tree
    refused $result {*devices.py: q1_1: PCell npn13G2 drew Nx 3, not 2*}
} -result {1 0 1}

test layout-devices-gate-snapped {a gate length the PCell snaps stops the build} -constraints kit -body {
    set tree [patched_tree layout_rule_mirror_1nm.patch {layout/devices.py lib/gonmix}]
    set result [draw_devices [case sizes_mirror_length_1nm.tcl] $tree]
    file delete -force $tree
    refused $result {*devices.py: mref: PCell nmosHV drew a gate length of 1 um, not 1.001 um*}
} -result {1 0 1}

test layout-devices-finger-snapped {a tail finger width the PCell snaps stops the build, beside a reference whose own width is drawn} -constraints kit -body {
    set tree [patched_tree layout_rule_mirror_1nm.patch {layout/devices.py lib/gonmix}]
    set result [draw_devices [case sizes_finger_1nm.tcl] $tree]
    file delete -force $tree
    refused $result {*devices.py: mtail: PCell nmosHV drew a finger width of 5 um, not 5.001 um*}
} -result {1 0 1}

# Build

proc contents {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

test layout-build-refused-size {a size that devices.py refuses changes neither the netlist nor the layout} -constraints kit -body {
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
        [string match {*devices.py: mtail: PCell nmosHV drew a finger width of 5 um, not 5.001 um*} $message] \
        [string match {*sg13_hv_nmos w=170.034u*} [contents [file join $tree build layout mixer_core.new.spice]]] \
        [file exists [file join $tree build layout mixer_core.spice]] \
        [expr {[contents [file join $tree cells mixer_core.spice]] eq $netlist}] \
        [contents $layout]]
    file delete -force $tree
    set result
} -result [list 1 1 1 0 1 "the last layout\n"]

# Mirror rows

# What KLayout finds in a cell's GDS: for each instance of a mirror device
# its sources and drains on metal1 that reaches a tie strip drawn in the top
# cell, the poly shapes that hold the mirror's gates, and the instances of
# each cell.
set mirror_check {
import sys

import pya


def fail(message):
    sys.stderr.write(f"mirror check: {message}\n")
    sys.exit(1)


def index(number):
    found = layout.find_layer(number, 0)
    if found is None:
        fail(f"no layer {number}/0 in {gds}")
    return found


layout = pya.Layout()
layout.read(gds)
top = layout.cell(cell)
if top is None:
    fail(f"no cell {cell} in {gds}")


# Activ 1, GatPoly 5, Metal1 8, pSD 14
ties = pya.Region(top.shapes(index(1))) & pya.Region(top.shapes(index(14)))
tied = pya.Region(top.begin_shapes_rec(index(8))).merged().interacting(ties)
poly = list(pya.Region(top.begin_shapes_rec(index(5))).merged().each())

counts, bars = {}, set()
for instance in top.each_inst():
    child = instance.cell
    counts[child.name] = counts.get(child.name, 0) + 1
    if not child.name.startswith("sg13_hv_nmos"):
        continue
    metal = sorted(pya.Region(child.begin_shapes_rec(index(8))).merged().transformed(instance.trans).each(),
                   key=lambda shape: shape.bbox().left)
    on_tie = [not (pya.Region(shape) & tied).is_empty() for shape in metal]
    gates = pya.Region(child.begin_shapes_rec(index(5))).merged().transformed(instance.trans)
    bars.update(number for number, bar in enumerate(poly) if not gates.interacting(pya.Region(bar)).is_empty())
    print(f"device {child.name} sources {sum(on_tie[0::2])} of {len(on_tie[0::2])} drains {sum(on_tie[1::2])} of {len(on_tie[1::2])}")
for name, count in sorted(counts.items()):
    print(f"cell {name} {count}")
print(f"bars {len(bars)}")
for instance in top.each_inst():
    if instance.cell.name.startswith("npn13G2"):
        box = instance.dbbox()
        print(f"hbt {instance.cell.name} {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}")
}

# A cell drawn from its sizes as the Makefile draws it, once, in a scratch
# folder, and the check's lines
proc range_layout {name} {
    return [cell_layout mixer_range_$name [case range_$name.tcl]]
}

proc cell_layout {cell sizes} {
    if {[info exists ::range_layouts($cell)]} {
        return $::range_layouts($cell)
    }
    set folder [scratch]
    set check [file join $folder check.py]
    set channel [open $check w]
    puts $channel $::mirror_check
    close $channel
    set magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set status [catch {
        exec -ignorestderr env KLAYOUT_PATH=$::kit_klayout TMPDIR=$folder \
            klayout -zz -r [file join $::root layout devices.py] \
            -rd sizes=$sizes -rd output=[file join $folder devices.gds] \
            -rd table=[file join $folder devices.tcl] 2>@1
        exec -ignorestderr env LAYOUT_TOP=$cell TMPDIR=$folder sh -c {cd "$1" && exec magic -dnull -noconsole -rcfile "$2" "$3" < /dev/null} \
            sh $folder $magicrc [file join $::root layout mixer_core.tcl] 2>@1
        exec -ignorestderr env TMPDIR=$folder klayout -zz -r $check \
            -rd gds=[file join $folder $cell.gds] -rd cell=$cell 2>@1
    } message]
    file delete -force $folder
    if {$status} {
        return -code error "$cell: $message"
    }
    set ::range_layouts($cell) [split [string trim $message] \n]
    return $::range_layouts($cell)
}

# Mirror instances, the poly shapes that hold their gates, and the devices
# with a source off the tie strips or a drain on one
proc mirror_rows {lines} {
    set devices 0
    set bars ""
    set wrong {}
    foreach line $lines {
        regexp {^bars (\d+)$} $line -> bars
        if {[regexp {^device \S+ sources (\d+) of (\d+) drains (\d+) of \d+$} $line -> sources all drains]} {
            incr devices
            if {$sources != $all || $drains != 0} {
                lappend wrong $line
            }
        }
    }
    return [list $devices $bars $wrong]
}

proc instances_of {lines cell} {
    foreach line $lines {
        if {[regexp "^cell $cell (\\d+)\$" $line -> count]} {
            return $count
        }
    }
    return 0
}

# The RF pair's row, the lowest of the transistors: the cells left and
# right of x = 0 from the middle outward, and whether the boxes of the two
# halves mirror each other about x = 0
proc pair_row {lines} {
    set hbts {}
    foreach line $lines {
        if {[regexp {^hbt (\S+) (\S+) (\S+) (\S+) (\S+)$} $line -> cell x0 y0 x1 y1]} {
            lappend hbts [list $cell $x0 $y0 $x1 $y1]
        }
    }
    if {[llength $hbts] == 0} {
        error "no transistors in the check's lines"
    }
    set lowest [tcl::mathfunc::min {*}[lmap hbt $hbts {lindex $hbt 2}]]
    set row [lsort -real -index 1 [lsearch -all -inline -real -index 2 $hbts $lowest]]
    set left [lreverse [lmap hbt $row {if {[lindex $hbt 3] > 0} continue; set hbt}]]
    set right [lmap hbt $row {if {[lindex $hbt 1] < 0} continue; set hbt}]
    if {[llength $left] + [llength $right] != [llength $row]} {
        error "a transistor of the pair's row straddles x = 0"
    }
    set mirrored [expr {[llength $left] == [llength $right]}]
    foreach one $left other $right {
        if {$mirrored && (abs([lindex $one 1] + [lindex $other 3]) > 0.001 || abs([lindex $one 3] + [lindex $other 1]) > 0.001)} {
            set mirrored 0
        }
    }
    list [lmap hbt $left {lindex $hbt 0}] [lmap hbt $right {lindex $hbt 0}] $mirrored
}

test layout-pair-first-cut {the first cut's pair row holds four units of Nx 2 a side, mirrored about x = 0} -constraints kit -body {
    pair_row [cell_layout mixer_core [case sizes_first_cut.tcl]]
} -result [list [lrepeat 4 npn13G2_Nx2] [lrepeat 4 npn13G2_Nx2] 1]

test layout-pair-greatest {range_greatest's pair row holds eight units of Nx 10 a side, mirrored about x = 0} -constraints kit -body {
    pair_row [range_layout greatest]
} -result [list [lrepeat 8 npn13G2_Nx10] [lrepeat 8 npn13G2_Nx10] 1]

test layout-pair-fewer-left {range_mixed's pair row holds q1's one unit on the left and q2's three on the right} -constraints kit -body {
    pair_row [range_layout mixed]
} -result [list npn13G2_Nx1 [lrepeat 3 npn13G2_Nx1] 0]

test layout-pair-more-left {range_unequal's pair row holds q1's two units of Nx 1 on the left and q2's one of Nx 10 on the right} -constraints kit -body {
    pair_row [range_layout unequal]
} -result [list [lrepeat 2 npn13G2_Nx1] npn13G2_Nx10 0]

test layout-pair-no-transistors {check lines without transistors fail} -body {
    pair_row {{cell rppd_w1p0u_l1p5u 4} {bars 2}}
} -returnCodes error -result {no transistors in the check's lines}

test layout-mirror-wider-ends {range_mixed, with a reference and an RF bias source of wider fingers than the tail's, has one gate bar a row and every source and no drain on its row's tie strip} -constraints kit -body {
    mirror_rows [range_layout mixed]
} -result {4 2 {}}

test layout-mirror-narrower-ends {range_unequal, with a reference and an RF bias source of narrower fingers than the tail's, has one gate bar a row and every source and no drain on its row's tie strip} -constraints kit -body {
    mirror_rows [range_layout unequal]
} -result {4 2 {}}

test layout-chains-even-odd {range_mixed builds with an even LO chain of 24 units and an odd RF chain of 23} -constraints kit -body {
    instances_of [range_layout mixed] rppd_w1p0u_l1p5u
} -result [expr {2 + 24 + 23}]

test layout-mirror-boxes-overlap {a reference whose box overlaps the tail's stops the build with Magic's problem and its place, and the last layout stays} -constraints kit -body {
    set tree [patched_tree layout_mirror_boxes_overlap.patch {Makefile lib layout tests/cases/range_unequal.tcl}]
    set folder [file join $tree build unequal]
    file mkdir $folder
    foreach view {gds spice} {
        set channel [open [file join $folder mixer_range_unequal.$view] w]
        puts $channel "the last $view"
        close $channel
    }
    set status [catch {
        exec -ignorestderr env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL PDK_ROOT=$::env(PDK_ROOT) \
            TMPDIR=$tree make -C $tree view SIZES=tests/cases/range_unequal.tcl \
            CELL=mixer_range_unequal FOLDER=build/unequal 2>@1
    } message]
    set result [list $status \
        [regexp {Magic left 1 problems in the feedback list while writing mixer_range_unequal.gds:\n  \S[^\n]* at -?[\d.]+ -?[\d.]+ -?[\d.]+ -?[\d.]+ um} $message] \
        [contents [file join $folder mixer_range_unequal.gds]] \
        [contents [file join $folder mixer_range_unequal.spice]] \
        [glob -nocomplain -tails -directory $folder mixer_range_unequal.new.gds mixer_range_unequal.feedback]]
    file delete -force $tree
    set result
} -result [list 1 1 "the last gds\n" "the last spice\n" {}]

test layout-view-usage {make view without its cell names what it needs} -body {
    set status [catch {
        exec -ignorestderr env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C $root --no-print-directory view 2>@1
    } message]
    list $status [string match {*usage: make view SIZES=FILE CELL=NAME FOLDER=FOLDER*} $message]
} -result {1 1}

# Lengths off the centring grid

test layout-odd-lengths {range_odd, every length an odd number of grid steps, is drawn with one gate bar a row and every source and no drain on its row's tie strip} -constraints kit -body {
    mirror_rows [range_layout odd]
} -result {3 1 {}}

# The check on a scratch file in place of a GDS
proc mirror_check_on {text} {
    set folder [scratch]
    set check [file join $folder check.py]
    set channel [open $check w]
    puts $channel $::mirror_check
    close $channel
    set gds [file join $folder mixer_range_absent.gds]
    if {$text ne ""} {
        set channel [open $gds w]
        puts $channel $text
        close $channel
    }
    set status [catch {
        exec -ignorestderr env TMPDIR=$folder klayout -zz -r $check -rd gds=$gds -rd cell=mixer_range_absent 2>@1
    } message]
    file delete -force $folder
    return $status
}

test layout-mirror-check-missing {a missing GDS stops the mirror check} -body {
    mirror_check_on ""
} -result 1

test layout-mirror-check-garbled {a GDS that is text stops the mirror check} -body {
    mirror_check_on "no layout"
} -result 1

cleanupTests
