* power_up: HBT V_CE of mixer_core as the supply rises and the reference switches

* Each case sets the supply's rise from 0 V, the coupling capacitance on
* each RF and LO pin, and whether the reference is switched off for 10 ns
* with the supply steady. The LO and RF pins carry no signal.
.param rise = 100u
.param ramp = 1
.param coupling = 20p
.param reference_off = 0
.param switch_at = 100n

* supply and reference
* The reference is drawn from vdd with a compliance of 0.3 V, so that it
* follows the supply as it rises.
vdd vdd 0 pwl(0 {vdd*(1-ramp)} {rise} {vdd})
vgate gate 0 pwl(0 1 {switch_at} 1 {switch_at+0.2n} {1-reference_off} {switch_at+10.2n} {1-reference_off} {switch_at+10.4n} 1)
bref vdd ibias i = 100u*v(gate)*min(1, max(0, v(vdd, ibias)/0.3))

xdut vdd 0 rfp rfn lop lon ifp ifn ibias mixer_core

* LO and RF pins, 50 ohm through the coupling
rlop lop_source 0 {rsource}
rlon lon_source 0 {rsource}
clop lop_source lop {coupling}
clon lon_source lon {coupling}
rrfp rfp_source 0 {rsource}
rrfn rfn_source 0 {rsource}
crfp rfp_source rfp {coupling}
crfn rfn_source rfn {coupling}

* IF load
rload ifp ifn {rload_diff}
cloadp ifp 0 {cload}
cloadn ifn 0 {cload}

.option method=trap klu

* Cases
* Each case writes the supply and every npn13G2's V_CE at ngspice's own
* points to power_up_CASE.dat, which doc/runs/power_up.tcl reads. The
* last case sweeps the supply in DC, with the reference steady.
.control
save v(vdd) v(ifp) v(ifn) v(xdut.c1) v(xdut.c2) v(xdut.e1) v(xdut.e2)
alterparam ramp = 0
reset
op
let top = v(vdd)
set top = "$&top"
destroy $curplot

compose rises values     100e-6 100e-9 100e-6 1e-3   1e-9   0
compose ramps values     1      1      1      1      0      1
compose couplings values 20e-12 1e-12  1e-9   20e-12 20e-12 20e-12
compose switches values  0      0      0      0      1      0
let index = 0
foreach case specified fast_rise large_coupling slow_rise reference_off dc_sweep
  let rise = rises[$&index]
  let ramp = ramps[$&index]
  let coupling = couplings[$&index]
  let switch = switches[$&index]
  alterparam ramp = $&ramp
  alterparam coupling = $&coupling
  alterparam reference_off = $&switch
  if rise > 0
    alterparam rise = $&rise
  end
  reset
  if rise = 0
    dc vdd 0 $top 0.01
  else
    if ramp = 1
      let stop = rise + 50e-6
      let step = rise/200
    else
      let stop = 5e-6
      let step = 1e-9
    end
    tran $&step $&stop
  end
  let supply = v(vdd)
  let q1 = v(xdut.c1) - v(xdut.e1)
  let q2 = v(xdut.c2) - v(xdut.e2)
  let q3 = v(ifp) - v(xdut.c1)
  let q4 = v(ifn) - v(xdut.c1)
  let q5 = v(ifn) - v(xdut.c2)
  let q6 = v(ifp) - v(xdut.c2)
  set wr_singlescale
  set wr_vecnames
  wrdata power_up_{$case}.dat supply q1 q2 q3 q4 q5 q6
  destroy $curplot
  let index = index + 1
end
.endc
