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
source=${SOURCE:-build/signoff/mixer}
bench=$source/spec/twotone/tt
out=build/runs/iip3_levels

# The one number that a post log gives a figure, where two lines fail
figure() {
    local values
    values=$(sed -n "s/^$1 = //p" $2)
    if ! [[ $values =~ ^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$ ]]; then
        echo "iip3_levels: $2 holds no single number of $1" >&2
        return 1
    fi
    echo $values
}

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

# The bench's run and figure
for file in $bench/run.sp $bench/cells.spice $bench/post.log $source/spice/.spiceinit; do
    [ -f $file ] || { echo "iip3_levels: no $file; run signoff first" >&2; exit 1; }
done
bench_iip3=$(figure iip3_dbm $bench/post.log)
bench_slope=$(figure im3_slope $bench/post.log)
[ "$(grep -c '^foreach level ' $bench/run.sp)" = 1 ] && grep -qxF "foreach level $table" $bench/run.sp || {
    echo "iip3_levels: $bench/run.sp does not step the table's levels $table" >&2
    exit 1
}
frf=$(sed -n 's/^\.param frf=//p' $bench/run.sp | head -1)
flo=$(sed -n 's/^\.param flo=//p' $bench/run.sp | head -1)

# The deck with the study's levels
rm -rf $out
mkdir -p $out
cp $bench/cells.spice $out/
sed "s/^foreach level .*/foreach level $pair/" $bench/run.sp > $out/run.sp

spice=$(realpath $source/spice)
if ! (cd $out && SPICE_USERINIT_DIR=$spice /usr/bin/time -f "seconds = %e" -o time.log \
        ngspice -b run.sp > run.log 2>&1) || grep -qiE '^ *error' $out/run.log; then
    echo "iip3_levels: ngspice failed; see $out/run.log" >&2
    exit 1
fi

# The post script with the study's levels in the bench's record
if ! SIGNOFF_DIR=$out SIGNOFF_FRF=$frf SIGNOFF_FLO=$flo tclsh /dev/stdin $out "$pair" > $out/post.log 2>&1 <<'EOF'
source benches/dft.tcl
lassign $argv folder levels
set entry [dict replace [::gonmix::dft::record_of twotone] levels $levels]
exit [expr {![::gonmix::dft::post twotone $folder $entry]}]
EOF
then
    echo "iip3_levels: the post script failed; see $out/post.log" >&2
    exit 1
fi
iip3=$(figure iip3_dbm $out/post.log)
slope=$(figure im3_slope $out/post.log)

echo "bench, levels $table dBm: iip3_dbm = $bench_iip3, im3_slope = $bench_slope"
echo "study, levels $pair dBm: iip3_dbm = $iip3, im3_slope = $slope"
tclsh <<< "puts [format {difference = %.3f dB} [expr {$iip3 - $bench_iip3}]]"
grep '^note:' $out/post.log || true
cat $out/time.log
