#!/bin/sh
# Stand-in of make for tests/runs.test: the build of sample_2 fails.
for word in "$@"; do
    case $word in
        CELL=*) cell=${word#CELL=} ;;
    esac
done
echo "klayout: writing devices of $cell"
if [ "$cell" = sample_2 ]; then
    echo "mixer_core.tcl: Magic left 1 problems in the feedback list:" >&2
    echo "  Cell sample_2 overlaps at 1.0 2.0 1.5 2.5 um" >&2
    exit 2
fi
