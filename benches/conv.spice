* conv: conversion gain and IF bandwidth of mixer_core

* Each RF tone is -40 dBm available from 100 ohm differential.
.param arf = {0.5*sqrt(8*1e-7*2*rsource)}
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

* RF comb at the LO plus 0.1 to 8 GHz
vrfp1 srfp1 0 sin(0 {arf} {frf})
vrfp2 srfp2 srfp1 sin(0 {arf} {flo+0.5e9})
vrfp3 srfp3 srfp2 sin(0 {arf} {flo+1e9})
vrfp4 srfp4 srfp3 sin(0 {arf} {flo+2e9})
vrfp5 srfp5 srfp4 sin(0 {arf} {flo+3e9})
vrfp6 srfp6 srfp5 sin(0 {arf} {flo+4e9})
vrfp7 srfp7 srfp6 sin(0 {arf} {flo+6e9})
vrfp8 srfp8 srfp7 sin(0 {arf} {flo+8e9})
vrfn1 srfn1 0 sin(0 {-arf} {frf})
vrfn2 srfn2 srfn1 sin(0 {-arf} {flo+0.5e9})
vrfn3 srfn3 srfn2 sin(0 {-arf} {flo+1e9})
vrfn4 srfn4 srfn3 sin(0 {-arf} {flo+2e9})
vrfn5 srfn5 srfn4 sin(0 {-arf} {flo+3e9})
vrfn6 srfn6 srfn5 sin(0 {-arf} {flo+4e9})
vrfn7 srfn7 srfn6 sin(0 {-arf} {flo+6e9})
vrfn8 srfn8 srfn7 sin(0 {-arf} {flo+8e9})
rrfp srfp8 crfp {rsource}
rrfn srfn8 crfn {rsource}
crfp crfp rfp 10p
crfn crfn rfn 10p

* IF load
rload ifp ifn {rload_diff}
cloadp ifp 0 {cload}
cloadn ifn 0 {cload}

* KLU and trap, see CI budget, section Levers
.option method=trap klu

* Record and sample grid as set in benches/dft.tcl
* linearize interpolates to first order. Here it only makes the uniform
* time scale of a new plot, and interpolate() resamples each raw vector
* onto it to third order.
.control
tran 0.5p 43n 3n 2p
set polydegree = 3
set original = $curplot
linearize v(ifp)
let vif = interpolate({$original}.v(ifp)) - interpolate({$original}.v(ifn))
let vrf = interpolate({$original}.v(rfp)) - interpolate({$original}.v(rfn))
let vemf = interpolate({$original}.v(srfp8)) - interpolate({$original}.v(srfn8))
set wr_singlescale
set wr_vecnames
wrdata conv.dat vif vrf vemf
.endc
