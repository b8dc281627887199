#!/bin/bash
# Stands in for ngspice in the tests of doc/runs/match_methods.sh. It runs
# nothing and does what RUNS_NGSPICE asks. With ac it writes RUNS_WAVEFORM
# as the AC deck's match.dat and nothing in a transient run.
case ${RUNS_NGSPICE:-quiet} in
    fail) echo "ngspice stand-in: failed" >&2; exit 1 ;;
    error) echo "Error: no such vector vd" ;;
    ac) if grep -q '^\.ac ' run.sp; then cp "$RUNS_WAVEFORM" match.dat; fi ;;
    quiet) ;;
    *) echo "ngspice stand-in: no case ${RUNS_NGSPICE}" >&2; exit 1 ;;
esac
