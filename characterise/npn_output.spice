* npn13G2 output curves at V_BE = 0.7 V, Nx 1, 2, 4 and 8

.include corner.spice

vce c 0 0.9
vbe b 0 0.7
vc1 c c1 0
vc2 c c2 0
vc4 c c4 0
vc8 c c8 0
x1 c1 b 0 0 npn13G2 Nx=1
x2 c2 b 0 0 npn13G2 Nx=2
x4 c4 b 0 0 npn13G2 Nx=4
x8 c8 b 0 0 npn13G2 Nx=8

.control
dc vce 0.5 1.5 0.05
let ic1 = i(vc1)
let ic2 = i(vc2)
let ic4 = i(vc4)
let ic8 = i(vc8)
set wr_singlescale
set wr_vecnames
wrdata output.dat ic1 ic2 ic4 ic8
.endc
.end
