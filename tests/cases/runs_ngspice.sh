#!/bin/bash
# Stands in for ngspice in the tests of the studies in doc/runs. It runs
# nothing and does what RUNS_NGSPICE asks.
case ${RUNS_NGSPICE:-quiet} in
    fail) echo "ngspice stand-in: failed" >&2; exit 1 ;;
    error) echo "Error: no such vector vce" ;;
    copy) cp "$RUNS_WAVEFORM" vce_probe.dat ;;
    quiet) ;;
    *) echo "ngspice stand-in: no case ${RUNS_NGSPICE}" >&2; exit 1 ;;
esac
