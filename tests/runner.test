package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

proc scratch {} {
    close [file tempfile folder gonmix_runner]
    file delete $folder
    file mkdir $folder
    return $folder
}

# The runner on one test file, with the environment given
proc runner {environment} {
    set status [catch {
        exec -ignorestderr env {*}$environment tclsh [file join $::root tests all.tcl] -file drawable.test 2>@1
    } output]
    set lines [split [string trim $output] \n]
    list $status [llength [lsearch -all $lines kit:*]] [lindex [lsearch -all -inline $lines kit:*] 0] \
        [regexp {^\d+ passed, 1 failed$} [lindex [lsearch -all -inline -regexp $lines {^\d+ passed, \d+ failed$}] end]]
}

test runner-no-kit-root {without PDK_ROOT the kit's absence is one failure, named once} -body {
    runner {-u PDK_ROOT}
} -result {1 1 {kit: PDK_ROOT is not set, so the kit ihp-sg13g2 is not found; the tests that need it did not run} 1}

test runner-wrong-kit {a PDK_ROOT that holds another kit is one failure, named once} -body {
    set folder [scratch]
    file mkdir [file join $folder nokit libs.tech]
    set result [runner [list PDK_ROOT=$folder]]
    file delete -force $folder
    lset result 2 [string map [list $folder FOLDER] [lindex $result 2]]
} -result {1 1 {kit: no kit ihp-sg13g2 under PDK_ROOT FOLDER; the tests that need it did not run} 1}

test runner-kit {with the kit the runner names no kit problem} -constraints kit -body {
    lrange [runner {}] 0 1
} -result {0 0}

cleanupTests
