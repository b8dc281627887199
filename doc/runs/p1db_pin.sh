#!/bin/bash
# P1dB of the compression bench, which is referred to the source EMF,
# against the pin-referred P1dB plus the measured compression of the pin
# voltage: the bench's step files at one corner read again, without
# ngspice. To first order the EMF-referred P1dB is P1dB_pin - c / s, with c
# the drop of 20 log10 |V_pin / E| from the small-signal level and s the
# slope of the pin-referred drop, both at P1dB_pin. Run from the project's
# root after a whole signoff run, or with SOURCE set to the --out folder of
# `signoff sim signoff/mixer.toml compression --samples 0`.
# Usage: bash doc/runs/p1db_pin.sh [CORNER]
set -euo pipefail

if [ $# -gt 1 ]; then
    echo "usage: bash doc/runs/p1db_pin.sh [CORNER], tt unless given" >&2
    exit 2
fi
corner=${1:-tt}
study=p1db_pin
source=${SOURCE:-build/signoff/mixer}
bench=$source/spec/compression/$corner
. "$(dirname "${BASH_SOURCE[0]}")/rerun.sh"
[[ $corner =~ ^[a-z0-9_]+$ ]] || { echo "p1db_pin: '$corner' is no corner name" >&2; exit 1; }

# The bench's run and figure
for file in $bench/run.sp $bench/post.log; do
    [ -f $file ] || { echo "p1db_pin: no $file; run signoff first" >&2; exit 1; }
done
bench_p1db=$(figure p1db_dbm $bench/post.log)
table=$(tclsh <<< 'source benches/dft.tcl; puts [dict get [::gonmix::dft::record_of compression] levels]')
check_steps "lo_alone $table" "lo_alone and the table's levels $table"
frf=$(parameter frf $bench/run.sp)
flo=$(parameter flo $bench/run.sp)
rsource=$(parameter rsource $bench/run.sp)
rload=$(parameter rload_diff $bench/run.sp)

tclsh /dev/stdin $bench $frf $flo $rsource $rload $bench_p1db <<'EOF'
source benches/dft.tcl
lassign $argv folder frf flo rsource rload bench_p1db
proc refuse {message} {
    puts stderr "p1db_pin: $message"
    exit 1
}
set entry [::gonmix::dft::record_of compression]
set levels [dict get $entry levels]
set record [dict get $entry record]
set stop [expr {[dict get $entry settle] + $record}]
if {[catch {::gonmix::dft::coherent $record [list $frf $flo [expr {$frf - $flo}]]} message]} {
    refuse $message
}

# Step 1 is the LO alone
set extra [file join $folder compression_[expr {[llength $levels] + 2}].dat]
if {[file exists $extra]} {
    refuse "$extra: more steps than the [expr {[llength $levels] + 1}] of the table"
}

# Gains and pin ratio at each level
set gains {}
set power_gains {}
set ratios {}
set index 1
foreach level $levels {
    incr index
    set path [file join $folder compression_$index.dat]
    if {[catch {
        set kept [::gonmix::dft::window [::gonmix::dft::read_waveform $path] $record $stop]
        ::gonmix::dft::check_source $kept $frf $level $rsource
        lappend gains [::gonmix::dft::gain_db $kept $frf $flo]
        lappend power_gains [::gonmix::dft::power_gain_db $kept $frf $flo $rsource $rload]
        set pin [::gonmix::dft::input_line $kept vrf $frf]
        lappend ratios [::gonmix::dft::decibels [expr {$pin / [::gonmix::dft::input_line $kept vemf $frf]}]]
    } message]} {
        refuse [expr {[string first $path $message] >= 0 ? $message : "$path: $message"}]
    }
}

# Drops from the small-signal level
set drops {}
set compressions {}
foreach gain $gains ratio $ratios {
    lappend drops [expr {[lindex $gains 0] - $gain}]
    lappend compressions [expr {[lindex $ratios 0] - $ratio}]
}

# Pin-referred P1dB and the straddling levels
lassign [::gonmix::dft::p1db $levels $gains] pin_p1db bound
if {$bound} {
    refuse [format "the pin-referred gain falls by less than 1 dB up to %g dBm" $pin_p1db]
}
set high [lsearch -exact [lmap drop $drops {expr {$drop >= 1}}] 1]
if {$high < 1} {
    refuse "the pin-referred gain has no level after the first that falls by 1 dB"
}
set low [expr {$high - 1}]
set fraction [expr {($pin_p1db - [lindex $levels $low]) / ([lindex $levels $high] - [lindex $levels $low])}]
set compression [expr {[lindex $compressions $low] + $fraction * ([lindex $compressions $high] - [lindex $compressions $low])}]
set slope [expr {([lindex $drops $high] - [lindex $drops $low]) / ([lindex $levels $high] - [lindex $levels $low])}]
set estimate [expr {$pin_p1db - $compression / $slope}]

foreach level $levels gain $gains power_gain $power_gains pin $compressions {
    puts [format "at %g dBm: gain_db = %.4f, power_gain_db = %.4f, pin compression = %.4f dB" \
        $level $gain $power_gain $pin]
}
puts [format "pin-referred: p1db_dbm = %.3f" $pin_p1db]
puts [format "at %.3f dBm, between %g and %g dBm: c = %.4f dB, s = %.4f dB per dB" \
    $pin_p1db [lindex $levels $low] [lindex $levels $high] $compression $slope]
puts [format "estimate, P1dB_pin - c / s: p1db_dbm = %.3f" $estimate]
puts "bench: p1db_dbm = $bench_p1db"
puts [format "difference = %.3f dB" [expr {$estimate - $bench_p1db}]]
EOF
