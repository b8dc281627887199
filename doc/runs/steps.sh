#!/bin/bash
# Step study of the CI budget: one run of the fast half of `make reference`
# again with another tran line and integration method. The post script
# reads the record that the tran line sets. Run from the project's root
# after make reference.
# Usage: bash doc/runs/steps.sh BENCH PLACE NAME 'tran STEP STOP START MAXIMUM' METHOD
set -euo pipefail

if [ $# != 5 ]; then
    echo "usage: bash doc/runs/steps.sh BENCH PLACE NAME 'tran STEP STOP START MAXIMUM' METHOD" >&2
    exit 2
fi
bench=$1 place=$2 name=$3 tran=$4 method=$5
source=build/reference/fast/spec/$bench/$place
out=build/runs/steps/$name
[ -f $source/run.sp ] || { echo "steps: no $source/run.sp; run make reference first" >&2; exit 1; }
read -r word step stop start maximum extra <<< "$tran"
if [ "$word" != tran ] || [ -z "$maximum" ] || [ -n "$extra" ]; then
    echo "steps: '$tran' is no tran line of step, stop, start and maximum step" >&2
    exit 1
fi
case $method in trap|gear) ;; *) echo "steps: method $method is not trap or gear" >&2; exit 1 ;; esac

# The run's deck with its tran and option lines replaced
[ "$(grep -c '^tran ' $source/run.sp)" = 1 ] || { echo "steps: $source/run.sp holds no single tran line" >&2; exit 1; }
[ "$(grep -cE '^\.option method=(trap|gear) klu$' $source/run.sp)" = 1 ] || { echo "steps: $source/run.sp holds no single option line of a method" >&2; exit 1; }
rm -rf $out
mkdir -p $out
cp $source/cells.spice $out/
sed -E -e "s/^tran .*/$tran/" -e "s/^\.option method=(trap|gear) klu$/.option method=$method klu/" $source/run.sp > $out/run.sp

(cd $out && SPICE_USERINIT_DIR=$OLDPWD/build/reference/fast/spice \
    /usr/bin/time -f "seconds = %e" ngspice -b run.sp > run.log 2> time.log)

# The record that the tran line sets, in seconds
seconds() {
    tclsh <<< "puts [expr {[string map {f e-15 p e-12 n e-9 u e-6} $1]}]"
}
settle=$(seconds $start)
record=$(tclsh <<< "puts [expr {$(seconds $stop) - $settle}]")
entry="settle $settle record $record step $(seconds $step) maximum_step $(seconds $maximum) method $method"
SIGNOFF_DIR=$out SIGNOFF_FRF=24.1e9 SIGNOFF_FLO=24.0e9 SIGNOFF_RSOURCE=50 SIGNOFF_RLOAD_DIFF=2000 \
    tclsh <<< "source benches/dft.tcl; exit [expr {![::gonmix::dft::post $bench $out {$entry}]}]"
tail -1 $out/time.log
