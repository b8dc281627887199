#!/bin/bash
# Crossing runs of the design review's case S1, on the schematic.
# Run from the project's root after make build, with PDK_ROOT set.
set -euo pipefail

out=build/runs/crossings
signoff sim signoff/mixer.toml conv --schematic --corner slow_hot,fast_hot -j 2 --out $out/base

# Edited decks
# slow_hot keeps ss, cap wcs and hbt wcs and takes res_bcs and 3.3 V.
# fast_hot keeps ff, cap bcs and hbt bcs and takes res_wcs and 3.3 V.
# The deck sets vdd twice, in its header and again after .endc, and the
# second one wins, so both are edited.
cross() {
    local corner=$1 from=$2 to=$3 vdd=$4
    local folder=$out/${corner}_$to
    rm -rf $folder
    mkdir -p $folder
    cp $out/base/spec/conv/$corner/cells.spice $folder/
    sed -e "1s/res ${from#res_}/res ${to#res_}/" -e "1s/, [0-9.]* V,/, $vdd V,/" \
        -e "s/cornerRES.lib $from\$/cornerRES.lib $to/" -e "s/^\.param vdd=.*/.param vdd=$vdd/" \
        $out/base/spec/conv/$corner/run.sp > $folder/run.sp
    diff $out/base/spec/conv/$corner/run.sp $folder/run.sp > $folder/deck.diff || true
    if [ "$(grep -c '^[<>]' $folder/deck.diff)" != 8 ]; then
        echo "crossings: $corner: expected four edited lines, got:" >&2
        cat $folder/deck.diff >&2
        exit 1
    fi
    (cd $folder && SPICE_USERINIT_DIR=$OLDPWD/$out/base/spice ngspice -b run.sp > run.log 2>&1)
    SIGNOFF_DIR=$folder SIGNOFF_FRF=24.1e9 SIGNOFF_FLO=24.0e9 tclsh benches/dft.tcl conv \
        | sed "s/^/$corner $to $vdd V: /"
}

cross slow_hot res_wcs res_bcs 3.3 &
cross fast_hot res_bcs res_wcs 3.3 &
wait %1
wait %2
