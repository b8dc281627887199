* npn13G2 Gummel plot at V_CB = 0, Nx 1, 2, 4 and 8

.include corner.spice

vbe b 0 0.7
vc1 b c1 0
vc2 b c2 0
vc4 b c4 0
vc8 b c8 0
vb1 b b1 0
vb2 b b2 0
vb4 b b4 0
vb8 b b8 0
x1 c1 b1 0 0 npn13G2 Nx=1
x2 c2 b2 0 0 npn13G2 Nx=2
x4 c4 b4 0 0 npn13G2 Nx=4
x8 c8 b8 0 0 npn13G2 Nx=8

.control
dc vbe 0.4 1.0 0.005
let ic1 = i(vc1)
let ib1 = i(vb1)
let ic2 = i(vc2)
let ib2 = i(vb2)
let ic4 = i(vc4)
let ib4 = i(vb4)
let ic8 = i(vc8)
let ib8 = i(vb8)
set wr_singlescale
set wr_vecnames
wrdata gummel.dat ic1 ib1 ic2 ib2 ic4 ib4 ic8 ib8
.endc
.end
