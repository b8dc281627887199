# Steps of the studies that run a bench's deck of a signoff run again. A
# study sets study, source, bench and out before it calls them.

# The one number that a post log gives a figure, where two lines fail
figure() {
    local values
    values=$(sed -n "s/^$1 = //p" $2)
    if ! [[ $values =~ ^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$ ]]; then
        echo "$study: $2 holds no single number of $1" >&2
        return 1
    fi
    echo $values
}

# The first value of a parameter line of a deck
parameter() {
    local value
    value=$(sed -n "s/^\.param $1=//p" $2 | head -1)
    if ! [[ $value =~ ^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$ ]]; then
        echo "$study: $2 holds no number of parameter $1" >&2
        return 1
    fi
    echo $value
}

# The bench's run
check_bench() {
    local file
    for file in $bench/run.sp $bench/cells.spice $bench/post.log $source/spice/.spiceinit; do
        [ -f $file ] || { echo "$study: no $file; run signoff first" >&2; exit 1; }
    done
}

# The bench's one foreach line against the steps of the table
check_steps() {
    local steps=$1 named=$2
    [ "$(grep -c '^foreach level ' $bench/run.sp)" = 1 ] && grep -qxF "foreach level $steps" $bench/run.sp || {
        echo "$study: $bench/run.sp does not step $named" >&2
        exit 1
    }
}

# An empty run folder with the bench's cells
new_folder() {
    rm -rf $out
    mkdir -p $out
    cp $bench/cells.spice $out/
}

# The bench's deck with other steps
write_deck() {
    new_folder
    sed "s/^foreach level .*/foreach level $1/" $bench/run.sp > $out/run.sp
}

run_ngspice() {
    local spice
    spice=$(realpath $source/spice)
    if ! (cd $out && SPICE_USERINIT_DIR=$spice /usr/bin/time -f "seconds = %e" -o time.log \
            ngspice -b run.sp > run.log 2>&1) || grep -qiE '^ *error' $out/run.log; then
        echo "$study: ngspice failed; see $out/run.log" >&2
        exit 1
    fi
}

# The post script, with other levels in the bench's record where given
run_post() {
    local name=$1 levels=${2:-} frf flo rsource rload
    frf=$(parameter frf $bench/run.sp)
    flo=$(parameter flo $bench/run.sp)
    rsource=$(parameter rsource $bench/run.sp)
    rload=$(parameter rload_diff $bench/run.sp)
    if ! SIGNOFF_DIR=$out SIGNOFF_FRF=$frf SIGNOFF_FLO=$flo SIGNOFF_RSOURCE=$rsource SIGNOFF_RLOAD_DIFF=$rload \
            tclsh /dev/stdin $name $out "$levels" > $out/post.log 2>&1 <<'EOF'
source benches/dft.tcl
lassign $argv bench folder levels
set entry [::gonmix::dft::record_of $bench]
if {$levels ne ""} {
    dict set entry levels $levels
}
exit [expr {![::gonmix::dft::post $bench $folder $entry]}]
EOF
    then
        echo "$study: the post script failed; see $out/post.log" >&2
        exit 1
    fi
}
