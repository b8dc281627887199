* match: RF return loss of mixer_core against 100 ohm differential, with the LO running

* One RF tone of -40 dBm available from 100 ohm differential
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

* RF
vrfp srfp 0 sin(0 {arf} {frf})
vrfn srfn 0 sin(0 {-arf} {frf})
rrfp srfp crfp {rsource}
rrfn srfn crfn {rsource}
crfp crfp rfp 10p
crfn crfn rfn 10p

* IF load
rload ifp ifn {rload_diff}
cloadp ifp 0 {cload}
cloadn ifn 0 {cload}

* KLU and trap, see CI budget, section Levers
.option method=trap klu

* Record and sample grid as set in benches/dft.tcl
* The post script divides the pin voltage by the current into the pins at
* the RF line. A source's branch current flows into its positive node, so
* the current into rfp is -i(vrfp).
.control
tran 0.5p 13n 3n 1p
set polydegree = 3
set original = $curplot
linearize v(rfp)
let vd = interpolate({$original}.v(rfp)) - interpolate({$original}.v(rfn))
let id = (interpolate({$original}.vrfn#branch) - interpolate({$original}.vrfp#branch)) / 2
set wr_singlescale
set wr_vecnames
wrdata match.dat vd id
.endc
