package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# The stall of the core with its wire resistance is held by a count of
# accepted steps. conv's first 0.5 ns takes 260 steps with the sign-off
# options and stalls near 0.1 ns at ngspice's default pivot threshold, so
# a run stops at the limit whatever the machine's speed.
set step_limit 1000
set stop_ns 0.5

proc contents {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Sign-off options and the core's cell block of a configuration's text
proc spice_options {text} {
    if {![regexp {(?:^|\n)\[spice\]\noptions = "([^"\n]*)"\n} $text -> options]} {
        error "no \[spice\] options line in the configuration"
    }
    return $options
}

proc core_block {text} {
    if {![regexp {(?:^|\n)(\[\[cell\]\]\nname = "mixer_core"\n(?:[^\n]+\n)*)} $text -> block]} {
        error "no \[\[cell\]\] block of mixer_core in the configuration"
    }
    return $block
}

# conv's deck with a control block that counts the steps of its start
proc steps_deck {text} {
    set start [string first "\n.control\n" $text]
    set end [string first "\n.endc" $text]
    if {$start < 0 || $end < $start} {
        error "no control block in the deck"
    }
    set control [join [list .control "stop after $::step_limit" "tran 0.5p ${::stop_ns}n 0 2p" \
        {let steps = length(time)} {let reached_ns = time[length(time) - 1] * 1e9} \
        {print steps} {print reached_ns} .endc] \n]
    return "[string range $text 0 $start]$control\n"
}

proc steps_configuration {text options folder} {
    set lines [list {include = "signoff/mixer.limits.toml"} "name = \"rc_steps\"" ""]
    if {$options ne ""} {
        lappend lines {[spice]} "options = \"$options\"" ""
    }
    lappend lines [string trimright [core_block $text] \n] "" {[[bench]]} {name = "steps"} \
        "deck = \"$folder/steps.spice\""
    return [join $lines \n]\n
}

# Accepted steps and the time reached, from signoff sim's figure line
proc steps_figures {output corner} {
    if {![regexp -line "^steps $corner: steps=(\\d+), reached_ns=(\[0-9.eE+-\]+)\$" $output -> steps reached]} {
        error "no figure line of the steps bench at $corner in: $output"
    }
    return [list $steps $reached]
}

proc steps_run {options corner} {
    set folder build/tests/rc_steps/[expr {$options eq "" ? "default" : "options"}]
    file delete -force [file join $::root $folder]
    file mkdir [file join $::root $folder]
    set configuration [file join $::root $folder steps.toml]
    set channel [open $configuration w]
    puts -nonewline $channel [steps_configuration [contents [file join $::root signoff mixer.toml]] $options $folder]
    close $channel
    set channel [open [file join $::root $folder steps.spice] w]
    puts -nonewline $channel [steps_deck [contents [file join $::root benches conv.spice]]]
    close $channel
    set status [catch {
        exec -ignorestderr sh -c {cd "$1" && shift && exec signoff sim "$@"} sh $::root \
            $folder/steps.toml steps --corner $corner --samples 0 --out $folder/run 2>@1
    } output]
    if {$status} {
        error "signoff sim failed: $output"
    }
    return [steps_figures $output $corner]
}

proc within {figures} {
    lassign $figures steps reached
    list [expr {$steps < $::step_limit}] [expr {abs($reached - $::stop_ns) < 1e-6}]
}

# Sign-off configuration

test rc-core-resistance {the sign-off configuration extracts the core with its wire resistance} -body {
    regexp -line {^parasitics = "rc"$} [core_block [contents [file join $root signoff mixer.toml]]]
} -result 1

test rc-options-pivot {the sign-off options set the relative pivot threshold to 1e-2} -body {
    spice_options [contents [file join $root signoff mixer.toml]]
} -result {pivrel=1e-2}

# Step counts

test rc-steps-signoff {with the sign-off options conv's first 0.5 ns of the core with wire resistance takes fewer steps than the limit} -constraints kit -body {
    within [steps_run [spice_options [contents [file join $root signoff mixer.toml]]] slow_hot]
} -result {1 1}

test rc-steps-default {at ngspice's default pivot threshold the same run reaches the limit short of 0.5 ns} -constraints kit -body {
    within [steps_run "" slow_hot]
} -result {0 0}

# Inputs that can't be read

test rc-options-missing {a configuration without [spice] options fails} -body {
    spice_options "include = \"x\"\n\n\[\[cell\]\]\nname = \"mixer_core\"\n"
} -returnCodes error -result {no [spice] options line in the configuration}

test rc-core-missing {a configuration without the core's cell block fails} -body {
    core_block "\[\[cell\]\]\nname = \"mixer_range_odd\"\nparasitics = \"rc\"\n"
} -returnCodes error -result {no [[cell]] block of mixer_core in the configuration}

test rc-deck-no-control {a deck without a control block fails} -body {
    steps_deck "* conv\nvdd vdd 0 3.3\n"
} -returnCodes error -result {no control block in the deck}

test rc-figures-garbled {a figure line without the time reached fails} -body {
    steps_figures "steps slow_hot: steps=260\n" slow_hot
} -returnCodes error -match glob -result {no figure line of the steps bench at slow_hot in:*}

test rc-figures-other-corner {a figure line of another corner fails} -body {
    steps_figures "steps tt: steps=260, reached_ns=0.5\n" slow_hot
} -returnCodes error -match glob -result {no figure line of the steps bench at slow_hot in:*}

test rc-within-orders {a count at the limit and a time short of it are told from a count under it and the whole time, in either order} -body {
    list [within {260 0.5}] [within {1000 0.1018}] [within {999 0.5}] [within {1000 0.5}]
} -result {{1 1} {0 0} {1 1} {0 1}}

cleanupTests
