#!/bin/bash
# Return loss of the match bench at tt against second figures. With the LO
# running, the input impedance comes from the pin voltage against the
# source EMF at frf in the conv bench's run. With the LO off, the match
# deck runs again with no LO swing, beside the AC analysis of
# doc/runs/match_ac.spice, which was the match bench before it ran the LO.
# Run from the project's root after a whole signoff run, or with SOURCE set
# to the --out folder of
# `signoff sim signoff/mixer.toml conv match --corner tt --samples 0`.
# Usage: bash doc/runs/match_methods.sh
set -euo pipefail

if [ $# != 0 ]; then
    echo "usage: bash doc/runs/match_methods.sh" >&2
    exit 2
fi
study=match_methods
source=${SOURCE:-build/signoff/mixer}
bench=$source/spec/match/tt
conv=$source/spec/conv/tt
runs=build/runs/match_methods
. "$(dirname "${BASH_SOURCE[0]}")/rerun.sh"

# The bench's run and figure, and the conv run
check_bench
for file in $conv/run.sp $conv/conv.dat; do
    [ -f $file ] || { echo "match_methods: no $file; run signoff first" >&2; exit 1; }
done
bench_rl=$(figure rf_rl_db $bench/post.log)
frf=$(parameter frf $bench/run.sp)
rsource=$(parameter rsource $bench/run.sp)
for name in frf rsource; do
    value=$(parameter $name $conv/run.sp)
    if [ "$value" != "${!name}" ]; then
        echo "match_methods: $name is $value in $conv/run.sp and ${!name} in $bench/run.sp" >&2
        exit 1
    fi
done

# LO running, pin voltage against source EMF
emf_rl=$(tclsh /dev/stdin $conv/run.sp $conv/conv.dat $frf $rsource <<'EOF'
source benches/dft.tcl
lassign $argv deck waveform frf rsource
proc refuse {message} {
    puts stderr "match_methods: $message"
    exit 1
}

proc farads {value} {
    set scales {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6}
    if {![regexp {^(.*[0-9.])([fpnuFPNU]?)$} $value -> mantissa scale]
            || ![regexp $::gonmix::dft::number $mantissa] || !($mantissa > 0) || $mantissa > 1e300} {
        return -code error "'$value' is no capacitance"
    }
    return [expr {$mantissa * [dict get $scales [string tolower $scale]]}]
}

# Source impedance, rsource and one coupling capacitor a side
set channel [open $deck r]
set lines [split [read $channel] \n]
close $channel
set reactance 0.0
foreach side {p n} {
    set resistors [lsearch -all -inline -regexp $lines "^rrf$side\\s+\\S+\\s+crf$side\\s+\\{rsource\\}\\s*\$"]
    if {[llength $resistors] != 1} {
        refuse "$deck holds no single source resistor rrf$side of {rsource} into crf$side"
    }
    set capacitors [lsearch -all -inline -regexp $lines "^crf$side\\s+crf$side\\s+rf$side\\s+\\S+\\s*\$"]
    if {[llength $capacitors] != 1} {
        refuse "$deck holds no single coupling capacitor crf$side from crf$side to rf$side"
    }
    if {[catch {farads [lindex [regexp -all -inline {\S+} [lindex $capacitors 0]] 3]} capacitance]} {
        refuse "$deck: crf$side: $capacitance"
    }
    set reactance [expr {$reactance - 1.0 / (2 * acos(-1) * $frf * $capacitance)}]
}
set resistance [expr {2.0 * $rsource}]

# Phasors at frf over the conv record
set entry [::gonmix::dft::record_of conv]
set record [dict get $entry record]
if {[catch {
    ::gonmix::dft::coherent $record [list $frf]
    set kept [::gonmix::dft::window [::gonmix::dft::read_waveform $waveform] $record \
        [expr {[dict get $entry settle] + $record}]]
    lassign [::gonmix::dft::input_phasor $kept vrf $frf] v_re v_im
    lassign [::gonmix::dft::input_phasor $kept vemf $frf] e_re e_im
} message]} {
    refuse [expr {[string first $waveform $message] >= 0 ? $message : "$waveform: $message"}]
}

# Current into the pins, (E - V) / Z_s
set magnitude [expr {$resistance ** 2 + $reactance ** 2}]
set d_re [expr {$e_re - $v_re}]
set d_im [expr {$e_im - $v_im}]
set current [list [expr {($d_re * $resistance + $d_im * $reactance) / $magnitude}] \
    [expr {($d_im * $resistance - $d_re * $reactance) / $magnitude}]]
if {[catch {::gonmix::dft::return_loss [list $v_re $v_im] $current $frf $resistance} figures]} {
    refuse $figures
}
puts [format %.6g [dict get $figures rf_rl_db]]
EOF
)

# LO off, the match deck again
out=$runs/tran
if [ "$(grep -c '^\.param alo *=' $bench/run.sp)" != 1 ]; then
    echo "match_methods: $bench/run.sp holds no single .param line of alo" >&2
    exit 1
fi
new_folder
sed 's/^\.param alo *=.*/.param alo = 0/' $bench/run.sp > $out/run.sp
run_ngspice
run_post match
tran_rl=$(figure rf_rl_db $out/post.log)

# LO off, the AC analysis within the run's header and tail lines
out=$runs/ac
for line in .include\ cells.spice .endc; do
    if [ "$(grep -cxF "$line" $bench/run.sp)" != 1 ]; then
        echo "match_methods: $bench/run.sp holds no single line '$line'" >&2
        exit 1
    fi
done
new_folder
{
    sed '/^\.include cells\.spice$/q' $bench/run.sp
    cat "$(dirname "${BASH_SOURCE[0]}")/match_ac.spice"
    sed '1,/^\.endc$/d' $bench/run.sp
} > $out/run.sp
run_ngspice
ac_rl=$(tclsh /dev/stdin $out/match.dat $frf $rsource <<'EOF'
source benches/dft.tcl
lassign $argv path frf rsource
if {[catch {
    set table [::gonmix::dft::read_waveform $path frequency]
    foreach name {vd_re vd_im id_re id_im} {
        if {![dict exists $table $name]} {
            ::gonmix::dft::fail "no column $name in $path"
        }
    }
    set row [lsearch -exact [lmap frequency [dict get $table frequency] {
        expr {abs($frequency - $frf) <= 1e-9 * $frf}
    }] 1]
    if {$row < 0} {
        ::gonmix::dft::fail "no point at [format %.9g $frf] Hz in $path"
    }
    set values [lmap name {vd_re vd_im id_re id_im} {lindex [dict get $table $name] $row}]
    ::gonmix::dft::return_loss [lrange $values 0 1] [lrange $values 2 3] $frf [expr {2.0 * $rsource}]
} figures]} {
    puts stderr "match_methods: $figures"
    exit 1
}
puts [format %.6g [dict get $figures rf_rl_db]]
EOF
)

echo "match bench, LO running: rf_rl_db = $bench_rl"
echo "conv, LO running, pin voltage against source EMF: rf_rl_db = $emf_rl"
tclsh <<< "puts [format {difference = %.3f dB} [expr {$emf_rl - $bench_rl}]]"
echo "match deck, LO off: rf_rl_db = $tran_rl"
echo "AC analysis, LO off: rf_rl_db = $ac_rl"
tclsh <<< "puts [format {difference = %.3f dB} [expr {$tran_rl - $ac_rl}]]"
echo "match deck, LO off: $(cat $runs/tran/time.log)"
echo "AC analysis: $(cat $runs/ac/time.log)"
