package require Tcl 8.6
package require tcltest

set tests_dir [file dirname [file normalize [info script]]]
set root [file dirname $tests_dir]
set ::auto_path [linsert $::auto_path 0 [file join $root lib]]

# Listed misses
# A failing case named in signoff/pending as gonmix:miss:NAME is still run and
# counted as failed, but does not fail the run.
set listed_misses {}
set pending [file join $root signoff pending]
if {[file readable $pending]} {
    set channel [open $pending r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^gonmix:miss:(\S+)} $line -> name] && $name ne "*"} {
            lappend listed_misses $name
        }
    }
    close $channel
}

# The kit
# Tests that draw or read the kit's files carry the constraint kit. Without
# the kit they are skipped, and its absence is one failure, named once.
set kit_problem ""
if {![info exists ::env(PDK_ROOT)]} {
    set kit_problem "PDK_ROOT is not set, so the kit ihp-sg13g2 is not found"
} elseif {![file isdirectory [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech]]} {
    set kit_problem "no kit ihp-sg13g2 under PDK_ROOT $::env(PDK_ROOT)"
}
tcltest::testConstraint kit [expr {$kit_problem eq ""}]

# Counts by test name
set passed 0
set failed_names {}
rename ::tcltest::test ::tcltest::test_unnamed
proc ::tcltest::test {name args} {
    set passed_before $::tcltest::numTests(Passed)
    set failed_before $::tcltest::numTests(Failed)
    uplevel 1 [list ::tcltest::test_unnamed $name {*}$args]
    incr ::passed [expr {$::tcltest::numTests(Passed) - $passed_before}]
    if {$::tcltest::numTests(Failed) > $failed_before} {
        lappend ::failed_names $name
    }
}

# Files, as -file and -notfile select them
tcltest::configure -testdir $tests_dir {*}$argv
set file_errors {}
foreach path [lsort [tcltest::getMatchingFiles $tests_dir]] {
    puts [file tail $path]
    if {[catch {uplevel #0 [list source $path]} message]} {
        puts "test file error in [file tail $path]: $message"
        lappend file_errors [file tail $path]
    }
}

set failed [expr {[llength $failed_names] + [llength $file_errors]}]
set unlisted $file_errors
if {$kit_problem ne ""} {
    puts "kit: $kit_problem; the tests that need it did not run"
    incr failed
    lappend unlisted kit
}
foreach name $failed_names {
    if {$name in $listed_misses} {
        puts "listed miss: $name"
    } else {
        lappend unlisted $name
    }
}
if {$passed + $failed == 0} {
    puts "no test ran"
    lappend unlisted none
}
puts "$passed passed, $failed failed"
exit [expr {[llength $unlisted] > 0}]
