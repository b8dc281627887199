#!/bin/bash
# IIP3 of the two-tone bench at tt against another pair of levels: the
# bench's deck on the extracted core again, with a first level DEPTH dB
# under the table's lower level and then that lower level. The post script
# takes the intercept at the first level. Run from the project's root after
# a whole signoff run, or with SOURCE set to the --out folder of
# `signoff sim signoff/mixer.toml twotone --corner tt --samples 0`.
# Usage: bash doc/runs/iip3_levels.sh DEPTH
set -euo pipefail

if [ $# != 1 ]; then
    echo "usage: bash doc/runs/iip3_levels.sh DEPTH, in dB under the table's lower level" >&2
    exit 2
fi
study=iip3_levels
source=${SOURCE:-build/signoff/mixer}
bench=$source/spec/twotone/tt
out=build/runs/iip3_levels
. "$(dirname "${BASH_SOURCE[0]}")/rerun.sh"

# The table's levels, then the study's
levels=$(tclsh /dev/stdin "$1" <<'EOF'
source benches/dft.tcl
set depth [lindex $argv 0]
if {![regexp $::gonmix::dft::number $depth] || !($depth > 0) || $depth > 1e3} {
    puts stderr "iip3_levels: '$depth' is no depth in dB above zero"
    exit 1
}
set table [dict get [::gonmix::dft::record_of twotone] levels]
set lower [lindex $table 0]
puts $table
puts [list [format %g [expr {$lower - $depth}]] $lower]
EOF
)
{ read -r table; read -r pair; } <<< "$levels"

# The bench's run and figures
check_bench
bench_iip3=$(figure iip3_dbm $bench/post.log)
bench_slope=$(figure im3_slope $bench/post.log)
check_steps "$table" "the table's levels $table"

# The deck and the post script with the study's levels
write_deck "$pair"
run_ngspice
run_post twotone "$pair"
iip3=$(figure iip3_dbm $out/post.log)
slope=$(figure im3_slope $out/post.log)

echo "bench, levels $table dBm: iip3_dbm = $bench_iip3, im3_slope = $bench_slope"
echo "study, levels $pair dBm: iip3_dbm = $iip3, im3_slope = $slope"
tclsh <<< "puts [format {difference = %.3f dB} [expr {$iip3 - $bench_iip3}]]"
grep '^note:' $out/post.log || true
cat $out/time.log
