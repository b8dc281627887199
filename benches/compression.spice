* compression: input P1dB and HBT V_CE of mixer_core

* The RF is one tone at the level of each step, in dBm available from
* 100 ohm differential. The first step runs the LO alone.
.param level = -40
.param rf_on = 1
.param arf = {rf_on*0.5*sqrt(8*1e-3*pow(10, level/10)*2*rsource)}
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

* Steps, record and sample grid as set in benches/dft.tcl
* Each npn13G2's V_CE is written under vce_COLLECTOR_EMITTER and each quad
* device's V_BC under vbc_BASE_COLLECTOR, and the post script holds the
* columns to the devices of cells/mixer_core.spice. vemf is the source EMF,
* against which the post script refers the IF. The plots of each step are
* destroyed, since nine of them outgrow the memory of a small machine.
.control
save v(ifp) v(ifn) v(rfp) v(rfn) v(lop) v(lon) v(srfp) v(srfn) v(xdut.c1) v(xdut.c2) v(xdut.e1) v(xdut.e2)
let index = 0
foreach level lo_alone -40 -12 -11 -10 -9 -8
  let index = index + 1
  if index = 1
    alterparam rf_on = 0
  else
    alterparam rf_on = 1
    alterparam level = $level
  end
  reset
  tran 0.5p 43n 3n 1p
  set polydegree = 3
  set original = $curplot
  linearize v(ifp)
  let vif = interpolate({$original}.v(ifp)) - interpolate({$original}.v(ifn))
  let vrf = interpolate({$original}.v(rfp)) - interpolate({$original}.v(rfn))
  let vemf = interpolate({$original}.v(srfp)) - interpolate({$original}.v(srfn))
  let vce_c1_e1 = interpolate({$original}.v(xdut.c1)) - interpolate({$original}.v(xdut.e1))
  let vce_c2_e2 = interpolate({$original}.v(xdut.c2)) - interpolate({$original}.v(xdut.e2))
  let vce_ifp_c1 = interpolate({$original}.v(ifp)) - interpolate({$original}.v(xdut.c1))
  let vce_ifn_c1 = interpolate({$original}.v(ifn)) - interpolate({$original}.v(xdut.c1))
  let vce_ifp_c2 = interpolate({$original}.v(ifp)) - interpolate({$original}.v(xdut.c2))
  let vce_ifn_c2 = interpolate({$original}.v(ifn)) - interpolate({$original}.v(xdut.c2))
  let vbc_lop_ifp = interpolate({$original}.v(lop)) - interpolate({$original}.v(ifp))
  let vbc_lon_ifn = interpolate({$original}.v(lon)) - interpolate({$original}.v(ifn))
  let vbc_lop_ifn = interpolate({$original}.v(lop)) - interpolate({$original}.v(ifn))
  let vbc_lon_ifp = interpolate({$original}.v(lon)) - interpolate({$original}.v(ifp))
  set wr_singlescale
  set wr_vecnames
  wrdata compression_{$&index}.dat vif vrf vemf vce_c1_e1 vce_c2_e2 vce_ifp_c1 vce_ifn_c1 vce_ifp_c2 vce_ifn_c2 vbc_lop_ifp vbc_lon_ifn vbc_lop_ifn vbc_lon_ifp
  destroy $curplot
  destroy $original
end
.endc
