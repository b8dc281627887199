* Second figures at tt and 27 C for tests/characterise.test

* The biases are the process file's at tt and 27 C, rounded: V_BE 0.79 V
* near the reference current of Nx = 1, 0.94 V near the f_T peak of
* Nx = 4, and V_GS of 0.92, 1.02 and 1.12 V at 0.2, 0.3 and 0.4 V over
* V_th at L = 1 um.

.include corner.spice

* Output slope at V_BE = 0.7 V and V_CE = 0.9 V, from a DC sweep: with
* the self-heating on, ngspice's AC output conductance of the npn13G2 at
* 1 kHz is 2.7 times lower than the slope of its DC curve
vce1 c1 0 0.9
vbe1 b1 0 0.7
x1 c1 b1 0 0 npn13G2 Nx=1

* Input admittance at the reference current
vce2 c2 0 1.2
vbe2 b2 0 dc 0.79 ac 1
x2 c2 b2 0 0 npn13G2 Nx=1

* Transconductance and input capacitance near the f_T peak
vce3 c3 0 1.2
vbe3 b3 0 dc 0.94 ac 1
x3 c3 b3 0 0 npn13G2 Nx=4

* sg13_hv_nmos in saturation
vds4 d4 0 1.0
vgs4 g4 0 0.92
x4 d4 g4 0 0 sg13_hv_nmos w=10e-6 l=1e-6 ng=1
vds5 d5 0 dc 1.0 ac 1
vgs5 g5 0 1.02
x5 d5 g5 0 0 sg13_hv_nmos w=10e-6 l=1e-6 ng=1
vds6 d6 0 1.0
vgs6 g6 0 1.12
x6 d6 g6 0 0 sg13_hv_nmos w=10e-6 l=1e-6 ng=1

.control
set wr_singlescale
set wr_vecnames
dc vce1 0.85 0.95 0.05
let ic1 = -i(vce1)
let id4 = -i(vds4)
let id5 = -i(vds5)
let id6 = -i(vds6)
wrdata second_dc.dat ic1 id4 id5 id6
destroy
ac lin 1 1e3 1e3
let gds5 = real(-i(vds5))
wrdata second_low.dat gds5
destroy
ac lin 1 1e9 1e9
let gm3 = real(-i(vce3))
let b3 = imag(-i(vbe3))
wrdata second_1g.dat gm3 b3
destroy
ac lin 1 60e9 60e9
let yr2 = real(-i(vbe2))
let yi2 = imag(-i(vbe2))
wrdata second_60g.dat yr2 yi2
.endc
.end
