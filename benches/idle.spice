* idle: supply current and LO leakage of mixer_core

.param alo = {0.5*sqrt(8*1e-3*pow(10, plo_dbm/10)*2*rsource)}

* supply and reference
vdd vdd 0 {vdd}
iref vdd ibias 100u

xdut vdd 0 rfp rfn lop lon ifp ifn ibias mixer_core

* LO
vlop slop 0 sin(0 {alo} {flo})
vlon slon 0 sin(0 {-alo} {flo})
rlop slop clop {rsource}
rlon slon clon {rsource}
clop clop lop 10p
clon clon lon 10p

* RF source terminated, no signal
rrfp crfp 0 {rsource}
rrfn crfn 0 {rsource}
crfp crfp rfp 10p
crfn crfn rfn 10p

* IF load
rload ifp ifn {rload_diff}
cloadp ifp 0 {cload}
cloadn ifn 0 {cload}

* KLU and gear, see CI budget, section Levers
.option method=gear klu

* Record and sample grid as set in benches/dft.tcl
* linearize interpolates to first order. Here it only makes the uniform
* time scale of a new plot, and interpolate() resamples each raw vector
* onto it to third order.
.control
tran 0.5p 8n 3n 0.5p
set polydegree = 3
set original = $curplot
linearize v(ifp)
let vif = interpolate({$original}.v(ifp)) - interpolate({$original}.v(ifn))
let ivdd = interpolate({$original}.vdd#branch)
set wr_singlescale
set wr_vecnames
wrdata idle.dat vif ivdd
.endc
