# Draws a fixed-seed sample of legal sizes, builds each as a cell and
# reports how many pass the build, DRC and LVS. Run from the project's root.

package require Tcl 8.6
set ::auto_path [linsert $::auto_path 0 [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib]]
package require gonmix::drawable
package require gonmix::sizes
package require json

namespace eval ::runs::sample {
    variable usage "usage: tclsh doc/runs/sizes_sample.tcl ?--count N? ?--seed N? ?--jobs N?"
    variable folder build/sample
    variable configuration build/sample/sample.toml
    variable report build/signoff/sample/report.json
    variable ports "vdd vss rfp rfn lop lon ifp ifn ibias"
}

# Drawing

# Lengths are written in the grid's decimals, trailing zeros dropped.
proc ::runs::sample::draw_value {range} {
    lassign $range kind least greatest grid
    if {$kind eq "whole"} {
        return [expr {$least + int(rand() * ($greatest - $least + 1))}]
    }
    set steps [expr {round(($greatest - $least) / $grid)}]
    set places [string length [lindex [split $grid .] 1]]
    set value [format %.${places}f [expr {$least + int(rand() * ($steps + 1)) * $grid}]]
    set value [string trimright $value 0]
    if {[string index $value end] eq "."} {
        append value 0
    }
    return $value
}

# One sizes dict for each sample, every value drawn in the rule's order
proc ::runs::sample::draw {seed count} {
    expr {srand($seed)}
    set samples {}
    for {set index 1} {$index <= $count} {incr index} {
        set sizes {}
        foreach {entry key range} [::gonmix::drawable::ranges] {
            dict set sizes $entry $key [draw_value $range]
        }
        lappend samples $sizes
    }
    return $samples
}

proc ::runs::sample::text {sizes seed index} {
    set lines [list "# Written by doc/runs/sizes_sample.tcl, seed $seed, sample $index." \
        "# Lengths in um. A replica is a chain of load-resistor units in series." \
        "" "set sizes \{"]
    dict for {entry value} $sizes {
        lappend lines "    $entry [list $value]"
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

# Each sample as FOLDER/sample_K/sizes.tcl, read back through the rule
proc ::runs::sample::write_samples {folder seed count} {
    set paths {}
    set index 0
    foreach sizes [draw $seed $count] {
        incr index
        set path [file join $folder sample_$index sizes.tcl]
        file mkdir [file dirname $path]
        set channel [open $path w]
        puts -nonewline $channel [text $sizes $seed $index]
        close $channel
        if {[catch {::gonmix::sizes::read $path} message]} {
            error "the rule refuses a drawn sample: $message"
        }
        foreach {entry key range} [::gonmix::drawable::ranges] {
            if {[dict get $message $entry $key] ne [dict get $sizes $entry $key]} {
                error "$path reads back $entry $key as other than was drawn"
            }
        }
        lappend paths $path
    }
    return $paths
}

# The sizes in one line: q1 and q2 as nx x units, q3 to q6 as nx,
# resistors as w/l, replicas as units, the mirror as l then fingers x w
proc ::runs::sample::short {sizes} {
    set pair [lmap name {q1 q2} {string cat [dict get $sizes $name nx] x [dict get $sizes $name units]}]
    set quad [lmap name {q3 q4 q5 q6} {dict get $sizes $name nx}]
    set resistors [lmap name {load degeneration rf_termination lo_termination} {
        string cat [dict get $sizes $name w] / [dict get $sizes $name l]
    }]
    set replicas [lmap name {lo_replica rf_replica} {dict get $sizes $name units}]
    set mirror [dict get $sizes mirror]
    set devices [lmap role {reference tail bias} {
        string cat [dict get $mirror $role] x [dict get $mirror ${role}_w]
    }]
    return [join [list [join $pair ,] [join $quad ,] [join $resistors " "] \
        [join $replicas ,] "[dict get $mirror l] [join $devices ,]"] " | "]
}

# Arguments

proc ::runs::sample::arguments {words} {
    variable usage
    set settings {count 40 seed 1 jobs 4}
    if {[llength $words] % 2 != 0} {
        error $usage
    }
    foreach {option value} $words {
        if {$option ni {--count --seed --jobs}} {
            error $usage
        }
        if {![regexp {^(0|[1-9][0-9]*)$} $value]} {
            error "[string range $option 2 end] '$value' is not a whole number"
        }
        dict set settings [string range $option 2 end] $value
    }
    foreach name {count jobs} {
        if {[dict get $settings $name] < 1} {
            error "$name must be at least 1"
        }
    }
    return $settings
}

# Builds

# The last lines of a failed build's log, most of which is KLayout's and
# Magic's chatter; the error is at the end.
proc ::runs::sample::tail {text {count 6}} {
    set lines [lmap line [split [string trimright $text] \n] {
        if {[string trim $line] eq ""} continue
        set line
    }]
    return [lrange $lines end-[expr {$count - 1}] end]
}

proc ::runs::sample::start {index} {
    variable folder
    variable running
    set cell sample_$index
    set place [file join $folder $cell]
    set command [list make --no-print-directory view SIZES=$place/sizes.tcl CELL=$cell FOLDER=$place]
    set channel [open "|$command 2>@1" r]
    fconfigure $channel -blocking 0
    dict set running $channel [list $index ""]
    fileevent $channel readable [list ::runs::sample::collect $channel]
}

proc ::runs::sample::collect {channel} {
    variable running
    variable builds
    variable folder
    lassign [dict get $running $channel] index log
    append log [read $channel]
    if {![eof $channel]} {
        dict set running $channel [list $index $log]
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message options]
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        append log "\n$message"
    }
    set write [open [file join $folder sample_$index build.log] w]
    puts -nonewline $write $log
    close $write
    dict unset running $channel
    dict set builds $index [expr {$status ? [tail $log] : "ok"}]
}

# Every sample built, up to JOBS at once. Result: index to "ok" or the
# last lines of the failed build.
proc ::runs::sample::build_all {count jobs} {
    variable running {}
    variable builds {}
    set next 1
    while {[dict size $builds] < $count} {
        while {$next <= $count && [dict size $running] < $jobs} {
            start $next
            incr next
        }
        vwait ::runs::sample::builds
    }
    return $builds
}

# Signoff

proc ::runs::sample::configuration_text {cells} {
    variable ports
    set lines [list "# Written by doc/runs/sizes_sample.tcl: the cells of the drawn sample that built." \
        "" {include = "signoff/mixer.limits.toml"}]
    foreach cell $cells {
        lappend lines "" {[[cell]]} "name = \"$cell\"" \
            "layout = \"build/sample/$cell/$cell.gds\"" \
            "schematic = \"build/sample/$cell/$cell.spice\"" \
            "ports = \"$ports\""
    }
    return [join $lines \n]\n
}

# Each cell's DRC and LVS from signoff's report, as a dict of cell, check
# and then status, error count (DRC alone) and the texts of the items that
# did not pass. A cell's items are named CELL or CELL/PART. An item of status
# error is a check that could not run on that cell.
proc ::runs::sample::read_report {path cells} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[catch {::json::json2dict $text} report] || [catch {dict get $report verdict}]
        || [catch {dict get $report checks} checks] || [catch {dict size $checks}]} {
        error "$path is no report of signoff"
    }

    set results {}
    foreach check {drc lvs} {
        if {![dict exists $checks $check items]} {
            error "$path holds no $check check with items"
        }
        set items [dict get $checks $check items]
        foreach cell $cells {
            dict set results $cell $check [outcome $path $check $cell $items]
        }
    }
    return $results
}

proc ::runs::sample::outcome {path check cell items} {
    set found 0
    set status pass
    set errors 0
    set texts {}
    foreach item $items {
        if {[catch {dict get $item name} name] || ($name ne $cell && ![string match $cell/* $name])} {
            continue
        }
        incr found
        if {[catch {dict get $item status} state] || [catch {dict get $item text} text]
            || $state ni {pass fail error}} {
            error "$path: the $check item $name has no status and text"
        }
        if {$state eq "pass"} {
            continue
        }
        lappend texts "$name: $text"
        if {$state eq "error" || $status eq "error"} {
            set status error
            continue
        }
        set status fail
        if {$check eq "drc"} {
            if {![regexp {^\S+: ([0-9]+) of '} $text -> count]} {
                error "$path: the drc item $name holds no error count: $text"
            }
            incr errors $count
        }
    }
    if {$found == 0} {
        error "$path holds no $check item for $cell"
    }
    if {$check eq "drc"} {
        return [list $status $errors $texts]
    }
    return [list $status $texts]
}

# Result

proc ::runs::sample::columns {rows} {
    set widths {}
    foreach row $rows {
        set column 0
        foreach field $row {
            set width [string length $field]
            if {$column >= [llength $widths]} {
                lappend widths $width
            } elseif {$width > [lindex $widths $column]} {
                lset widths $column $width
            }
            incr column
        }
    }
    set format [join [lmap width $widths {string cat %- $width s}] "  "]
    return [lmap row $rows {string trimright [format $format {*}$row]}]
}

# The printed result: the table, what failed, and the count of samples
# that pass. Result: the lines and the count of checks that could not run.
proc ::runs::sample::summary {seed samples builds results} {
    set rows [list [list sample sizes build DRC LVS]]
    set details {}
    set passed 0
    set errors 0
    set index 0
    foreach sizes $samples {
        incr index
        set build [dict get $builds $index]
        if {$build ne "ok"} {
            lappend rows [list $index [short $sizes] failed - -]
            lappend details "" "sample $index, build:" {*}[lmap line $build {string cat "    " $line}]
            continue
        }
        lassign [dict get $results sample_$index drc] drc count drc_texts
        lassign [dict get $results sample_$index lvs] lvs lvs_texts
        if {$drc eq "pass" && $lvs eq "pass"} {
            incr passed
        }
        incr errors [expr {($drc eq "error") + ($lvs eq "error")}]
        lappend rows [list $index [short $sizes] ok [expr {$drc eq "fail" ? "fail $count" : $drc}] $lvs]
        foreach check {DRC LVS} texts [list $drc_texts $lvs_texts] {
            if {[llength $texts] > 0} {
                lappend details "" "sample $index, $check:" {*}[lmap line $texts {string cat "    " $line}]
            }
        }
    }
    set lines [list "Sizes in short: q1,q2 as nx x units | q3 to q6 as nx | load, degeneration, RF and LO termination as w/l in um |" \
        "LO and RF replica units | mirror l, then reference, tail and bias as fingers x w." ""]
    lappend lines {*}[columns $rows]
    lappend lines {*}$details ""
    lappend lines "sizes_sample: $passed of [llength $samples] drawn sizes pass build, DRC and LVS (seed $seed)"
    return [list $lines $errors]
}

# The commit, and the files of the build that differ from it
proc ::runs::sample::run_name {} {
    set commit [exec git rev-parse --short HEAD]
    set changed [lmap line [split [exec git status --porcelain -- Makefile layout lib] \n] {
        string range $line 3 end
    }]
    if {[llength $changed] == 0} {
        return $commit
    }
    return "$commit with uncommitted changes to [join [lsort $changed] {, }]"
}

# Study

proc ::runs::sample::main {words} {
    variable folder
    variable configuration
    variable report
    set settings [arguments $words]
    dict with settings {}
    foreach tool {make tclsh klayout magic signoff} {
        if {[auto_execok $tool] eq ""} {
            error "no $tool on the PATH"
        }
    }
    if {![file exists Makefile] || ![file exists layout/mixer_core.tcl]} {
        error "run from the project's root"
    }

    set run [run_name]

    # Draw
    file delete -force $folder $report
    set samples [draw $seed $count]
    write_samples $folder $seed $count

    # Build
    set builds [build_all $count $jobs]
    set cells {}
    for {set index 1} {$index <= $count} {incr index} {
        if {[dict get $builds $index] eq "ok"} {
            lappend cells sample_$index
        }
    }

    # DRC and LVS
    # signoff exits 1 on a failing item, which is a result here.
    set results {}
    if {[llength $cells] > 0} {
        set channel [open $configuration w]
        puts -nonewline $channel [configuration_text $cells]
        close $channel
        if {[catch {exec signoff validate $configuration 2>@1} message]} {
            error "signoff refuses $configuration: $message"
        }
        set log [file join $folder signoff.log]
        set status [catch {exec signoff run $configuration --only drc,lvs > $log 2>@1} message options]
        if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            error "signoff did not run: $message"
        }
        if {$status && [lindex [dict get $options -errorcode] 2] != 1} {
            error "signoff ended with status [lindex [dict get $options -errorcode] 2]; see $log"
        }
        set results [read_report $report $cells]
    }

    # Result
    lassign [summary $seed $samples $builds $results] lines errors
    puts "# Written by doc/runs/sizes_sample.tcl from a run of $run, $count samples, seed $seed."
    puts ""
    puts [join $lines \n]
    if {$errors > 0} {
        error "$errors checks could not run on a built cell; see $report"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::runs::sample::main $::argv} message]} {
        puts stderr "sizes_sample: $message"
        exit 1
    }
}
