* npn13G2 emitter resistance with the collector open, Nx 1, 2, 4 and 8

* With no collector current, V_CE is the two junctions' difference, which
* hardly moves with the base current, plus the emitter current times r_e.

.include corner.spice

* Each device takes the base current of Nx times the first one's.
ib 0 b 0
vb1 b b1 0
f2 0 b2 vb1 2
f4 0 b4 vb1 4
f8 0 b8 vb1 8
x1 c1 b1 0 0 npn13G2 Nx=1
x2 c2 b2 0 0 npn13G2 Nx=2
x4 c4 b4 0 0 npn13G2 Nx=4
x8 c8 b8 0 0 npn13G2 Nx=8
rc1 c1 0 1e12
rc2 c2 0 1e12
rc4 c4 0 1e12
rc8 c8 0 1e12

.control
dc ib 0.05m 0.5m 0.025m
let vce1 = v(c1)
let vce2 = v(c2)
let vce4 = v(c4)
let vce8 = v(c8)
set wr_singlescale
set wr_vecnames
wrdata flyback.dat vce1 vce2 vce4 vce8
.endc
.end
