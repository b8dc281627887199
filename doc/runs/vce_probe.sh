#!/bin/bash
# V_CE of the compression bench against a probe of one device: one step of
# the bench's deck on the extracted core at one corner, whose collector and
# emitter voltages are read at ngspice's own time points over the bench's
# record, where the bench reads them resampled. LEVEL is lo_alone or a
# level of the table. Run from the project's root after a whole signoff
# run, or with SOURCE set to the --out folder of
# `signoff sim signoff/mixer.toml compression --samples 0`.
# Usage: bash doc/runs/vce_probe.sh CORNER LEVEL DEVICE
set -euo pipefail

if [ $# != 3 ]; then
    echo "usage: bash doc/runs/vce_probe.sh CORNER LEVEL DEVICE" >&2
    exit 2
fi
corner=$1 level=$2 device=$3
study=vce_probe
source=${SOURCE:-build/signoff/mixer}
bench=$source/spec/compression/$corner
out=build/runs/vce_probe
. "$(dirname "${BASH_SOURCE[0]}")/rerun.sh"

# The step and the device's collector and emitter nets
[[ $corner =~ ^[a-z0-9_]+$ ]] || { echo "vce_probe: '$corner' is no corner name" >&2; exit 1; }
nets=$(tclsh /dev/stdin "$level" "$device" <<'EOF'
source benches/dft.tcl
lassign $argv level device
set steps [concat lo_alone [dict get [::gonmix::dft::record_of compression] levels]]
if {$level ni $steps} {
    puts stderr "vce_probe: '$level' is no step of the V_CE sweep: $steps"
    exit 1
}
if {[catch {::gonmix::dft::npn_devices $::gonmix::dft::cell_netlist} devices]} {
    puts stderr "vce_probe: $devices"
    exit 1
}
foreach candidate $devices {
    lassign $candidate name collector base emitter
    if {[string equal -nocase $name $device]} {
        puts "$name $collector $emitter"
        exit 0
    }
}
puts stderr "vce_probe: $device is no npn13G2 of $::gonmix::dft::cell_netlist"
exit 1
EOF
)
read -r device collector emitter <<< "$nets"

# The bench's run and figure
check_bench
bench_vce=$(figure vce_max_v $bench/post.log)
bench_note=$(grep '^note: vce_max_v in ' $bench/post.log) || {
    echo "vce_probe: $bench/post.log names no device of vce_max_v" >&2
    exit 1
}

# The deck with one step and a control block that writes V_CE as simulated
new_folder
probe=$(tclsh /dev/stdin $bench/run.sp $out/run.sp "$level" $collector $emitter <<'EOF'
source benches/dft.tcl
lassign $argv from to level collector emitter
proc refuse {message} {
    puts stderr "vce_probe: $message"
    exit 1
}

# cell ports to deck nodes
set channel [open $::gonmix::dft::cell_netlist r]
set cell [read $channel]
close $channel
if {![regexp -line {^\.subckt\s+mixer_core\s+(.*)$} $cell -> ports]} {
    refuse "$::gonmix::dft::cell_netlist has no .subckt line of mixer_core"
}
set channel [open $from r]
set lines [split [read $channel] \n]
close $channel
set instances [lsearch -all -inline -regexp $lines {^xdut\s.*\smixer_core$}]
if {[llength $instances] != 1} {
    refuse "$from holds [llength $instances] instances of mixer_core, not one"
}
set nodes [lrange [regexp -all -inline {\S+} [lindex $instances 0]] 1 end-1]
if {[llength $nodes] != [llength $ports]} {
    refuse "$from connects [llength $nodes] nodes to the [llength $ports] ports of mixer_core"
}
set voltages {}
foreach net [list $collector $emitter] {
    set index [lsearch -exact [string tolower $ports] $net]
    set node [expr {$index < 0 ? "xdut.$net" : [lindex $nodes $index]}]
    lappend voltages [expr {$node eq "0" ? "0" : "v($node)"}]
}

# one control block with one tran line
set start [lsearch -all -exact $lines .control]
set end [lsearch -all -exact $lines .endc]
if {[llength $start] != 1 || [llength $end] != 1 || $end < $start} {
    refuse "$from holds no single control block"
}
set tran [lsearch -all -inline -regexp [lrange $lines $start $end] {^tran }]
if {[llength $tran] != 1} {
    refuse "$from holds no single tran line in its control block"
}
set control [list .control "save [lsearch -all -inline -not -exact $voltages 0]"]
if {$level eq "lo_alone"} {
    lappend control "alterparam rf_on = 0"
} else {
    lappend control "alterparam rf_on = 1" "alterparam level = $level"
}
lappend control reset [lindex $tran 0] "let vce = [join $voltages { - }]" \
    "set wr_singlescale" "set wr_vecnames" "wrdata vce_probe.dat vce" .endc
set channel [open $to w]
puts -nonewline $channel [join [lreplace $lines $start $end {*}$control] \n]
close $channel
puts [join $voltages " - "]
EOF
)

run_ngspice

# The peak over the bench's record at ngspice's time points
peak=$(tclsh /dev/stdin $out/vce_probe.dat <<'EOF'
source benches/dft.tcl
set entry [::gonmix::dft::record_of compression]
set settle [dict get $entry settle]
set stop [expr {$settle + [dict get $entry record]}]
if {[catch {::gonmix::dft::read_waveform [lindex $argv 0]} waveform]} {
    puts stderr "vce_probe: $waveform"
    exit 1
}
if {![dict exists $waveform vce]} {
    puts stderr "vce_probe: no column vce in [lindex $argv 0]"
    exit 1
}
set best {}
set points 0
foreach time [dict get $waveform time] volts [dict get $waveform vce] {
    if {$time < $settle - 1e-15 || $time > $stop + 1e-15} {
        continue
    }
    incr points
    if {$best eq {} || $volts > [lindex $best 0]} {
        set best [list $volts $time]
    }
}
if {$points < 2} {
    puts stderr "vce_probe: [lindex $argv 0] holds $points time points in the record"
    exit 1
}
lassign $best volts time
puts [format "%.6g %.4f %d" $volts [expr {$time * 1e9}] $points]
EOF
)
read -r volts time points <<< "$peak"

echo "bench at $corner: vce_max_v = $bench_vce"
echo "bench at $corner: $bench_note"
echo "probe at $corner, step $level, $device: $probe peaks at $volts V at $time ns, over $points time points"
tclsh <<< "puts [format {difference = %.4f V} [expr {$volts - $bench_vce}]]"
cat $out/time.log
