* twotone: input third-order intercept of mixer_core

* Two RF tones, at frf and 25 MHz above it, each at the level of the step
* in dBm available from 100 ohm differential
.param level = -30
.param arf = {0.5*sqrt(8*1e-3*pow(10, level/10)*2*rsource)}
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
vrfp1 srfp1 0 sin(0 {arf} {frf})
vrfp2 srfp2 srfp1 sin(0 {arf} {frf+25e6})
vrfn1 srfn1 0 sin(0 {-arf} {frf})
vrfn2 srfn2 srfn1 sin(0 {-arf} {frf+25e6})
rrfp srfp2 crfp {rsource}
rrfn srfn2 crfn {rsource}
crfp crfp rfp 10p
crfn crfn rfn 10p

* IF load
rload ifp ifn {rload_diff}
cloadp ifp 0 {cload}
cloadn ifn 0 {cload}

* KLU and gear, see CI budget, section Levers
.option method=gear klu

* Levels, record and sample grid as set in benches/dft.tcl
.control
save v(ifp) v(ifn) v(rfp) v(rfn)
let index = 0
foreach level -30 -25
  let index = index + 1
  alterparam level = $level
  reset
  tran 0.5p 60n 20n 0.5p
  set polydegree = 3
  set original = $curplot
  linearize v(ifp)
  let vif = interpolate({$original}.v(ifp)) - interpolate({$original}.v(ifn))
  let vrf = interpolate({$original}.v(rfp)) - interpolate({$original}.v(rfn))
  set wr_singlescale
  set wr_vecnames
  wrdata twotone_{$&index}.dat vif vrf
  destroy $curplot
  destroy $original
end
.endc
