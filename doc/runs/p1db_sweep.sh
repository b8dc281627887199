#!/bin/bash
# P1dB of the compression bench at tt against a finer sweep: the bench's
# deck on the extracted core again, with the table's small-signal level and
# then steps of 0.25 dB from FROM to TO dBm. Run from the project's root
# after a whole signoff run, or with SOURCE set to the --out folder of
# `signoff sim signoff/mixer.toml compression --corner tt --samples 0`.
# Usage: bash doc/runs/p1db_sweep.sh FROM TO
set -euo pipefail

if [ $# != 2 ]; then
    echo "usage: bash doc/runs/p1db_sweep.sh FROM TO, in dBm" >&2
    exit 2
fi
study=p1db_sweep
source=${SOURCE:-build/signoff/mixer}
bench=$source/spec/compression/tt
out=build/runs/p1db_sweep
. "$(dirname "${BASH_SOURCE[0]}")/rerun.sh"

# The table's levels, then the sweep's
levels=$(tclsh /dev/stdin "$1" "$2" <<'EOF'
source benches/dft.tcl
lassign $argv from to
foreach value [list $from $to] {
    if {![regexp $::gonmix::dft::number $value] || abs(double($value)) > 1e3} {
        puts stderr "p1db_sweep: '$value' is not a level in dBm"
        exit 1
    }
}
set table [dict get [::gonmix::dft::record_of compression] levels]
set reference [lindex $table 0]
set steps [expr {($to - $from) / 0.25}]
if {!($from > $reference)} {
    puts stderr "p1db_sweep: the span starts at $from dBm, not above the small-signal level of $reference dBm"
    exit 1
}
if {!($to > $from)} {
    puts stderr "p1db_sweep: the span from $from to $to dBm does not rise"
    exit 1
}
if {abs($steps - round($steps)) > 1e-9} {
    puts stderr "p1db_sweep: the span from $from to $to dBm is no whole number of 0.25 dB steps"
    exit 1
}

# Each level is a transient of about 45 s.
if {round($steps) + 1 > 16} {
    puts stderr "p1db_sweep: the span from $from to $to dBm holds [expr {round($steps) + 1}] levels, more than 16"
    exit 1
}
set sweep [list $reference]
for {set index 0} {$index <= round($steps)} {incr index} {
    lappend sweep [format %g [expr {$from + 0.25 * $index}]]
}
puts $table
puts $sweep
EOF
)
{ read -r table; read -r sweep; } <<< "$levels"
from=$1

# The bench's run and figure
check_bench
bench_p1db=$(figure p1db_dbm $bench/post.log)
check_steps "lo_alone $table" "lo_alone and the table's levels $table"

# The deck and the post script with the sweep's levels
write_deck "lo_alone $sweep"
run_ngspice
run_post compression "$sweep"
p1db=$(figure p1db_dbm $out/post.log)
if grep -q '^note: p1db_dbm is a lower bound' $out/post.log; then
    echo "p1db_sweep: the gain falls by less than 1 dB up to $p1db dBm; take a higher span" >&2
    exit 1
fi
if ! tclsh <<< "exit [expr {!($p1db > $from)}]"; then
    echo "p1db_sweep: the gain falls by 1 dB below the span, at $p1db dBm; take a lower span" >&2
    exit 1
fi

echo "bench, levels $table dBm: p1db_dbm = $bench_p1db"
echo "sweep, levels $sweep dBm: p1db_dbm = $p1db"
tclsh <<< "puts [format {difference = %.3f dB} [expr {$p1db - $bench_p1db}]]"
cat $out/time.log
