#!/bin/bash
# Mismatch study of the core's page: the schematic idle bench at tt over
# the 40 samples of the lo_leakage_mc row, with the RF pair's eight
# emitters a side drawn as one, two, four or eight units. Run from the
# project's root after make build.
set -euo pipefail

out=build/runs/pair_units
mkdir -p $out

for units in ${UNITS:-1 2 4 8}; do
    nx=$((8 / units))
    if [ $((nx * units)) != 8 ]; then
        echo "pair_units: $units units do not divide eight emitters" >&2
        exit 1
    fi

    # Sizes and schematic with the pair's units changed
    sizes=$out/sizes_$units.tcl
    sed -E "s/^( +q[12]) \{nx [0-9]+ units [0-9]+\}$/\1 {nx $nx units $units}/" designs/mixer/sizes.tcl > $sizes
    if [ "$(grep -cE "^ +q[12] \{nx $nx units $units\}$" $sizes)" != 2 ]; then
        echo "pair_units: designs/mixer/sizes.tcl has no q1 and q2 lines of nx and units" >&2
        exit 1
    fi
    tclsh lib/gonmix/netlist.tcl $sizes $out/mixer_core_$units.spice

    # signoff sim exits non-zero when a row is missed; its row line below
    # says whether every sample printed its figure.
    signoff sim doc/runs/pair_units.toml idle -D units=$units --schematic --corner tt \
        --samples 40 -j ${JOBS:-2} --out $out/run_$units > $out/run_$units.txt || true
    row=$(grep '^row lo_leakage_mc' $out/run_$units.txt) || {
        echo "pair_units: $units units: no lo_leakage_mc row in $out/run_$units.txt" >&2
        exit 1
    }
    echo "$units units of Nx $nx: $row"
done
