#!/bin/bash
# KLU against ngspice's default sparse solver on one idle run of the
# extracted core at tt. Run from the project's root after a whole signoff
# run has left its decks in build/signoff/mixer/. Each run is pinned to a
# core of its own, given as CORES (two core numbers, default 2 and 3).
set -euo pipefail

source=build/signoff/mixer/spec/idle/tt
out=build/runs/klu
cores=(${CORES:-2 3})
[ -f $source/run.sp ] || { echo "klu: no $source/run.sp; run signoff first" >&2; exit 1; }
grep -Eq '^\.option method=(gear|trap) klu$' $source/run.sp || { echo "klu: $source/run.sp has no KLU option line" >&2; exit 1; }

# Two decks, one line apart
for solver in klu sparse; do
    rm -rf $out/$solver
    mkdir -p $out/$solver
    cp $source/cells.spice $out/$solver/
done
cp $source/run.sp $out/klu/run.sp
sed -E 's/^\.option method=(gear|trap) klu$/.option method=\1 sparse/' $source/run.sp > $out/sparse/run.sp

# Both at once, each on its own core
run() {
    local solver=$1 core=$2
    (cd $out/$solver && SPICE_USERINIT_DIR=$OLDPWD/build/signoff/mixer/spice \
        /usr/bin/time -f "$solver seconds = %e" taskset -c $core ngspice -b run.sp > run.log 2> time.log)
    SIGNOFF_DIR=$out/$solver SIGNOFF_FLO=24.0e9 SIGNOFF_RLOAD_DIFF=2000 tclsh benches/dft.tcl idle \
        | sed "s/^/$solver /"
    tail -1 $out/$solver/time.log
}
run klu ${cores[0]} > $out/klu.txt &
run sparse ${cores[1]} > $out/sparse.txt &
wait %1
wait %2
cat $out/klu.txt $out/sparse.txt
