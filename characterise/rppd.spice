* rppd resistance against width and length at 0.1 V

.include corner.spice

vr r 0 0.1
vw0p5_l1 r rw0p5_l1 0
xw0p5_l1 rw0p5_l1 0 0 rppd w=0.5e-6 l=1e-6
vw0p5_l2 r rw0p5_l2 0
xw0p5_l2 rw0p5_l2 0 0 rppd w=0.5e-6 l=2e-6
vw0p5_l4 r rw0p5_l4 0
xw0p5_l4 rw0p5_l4 0 0 rppd w=0.5e-6 l=4e-6
vw0p5_l8 r rw0p5_l8 0
xw0p5_l8 rw0p5_l8 0 0 rppd w=0.5e-6 l=8e-6
vw1_l1 r rw1_l1 0
xw1_l1 rw1_l1 0 0 rppd w=1e-6 l=1e-6
vw1_l2 r rw1_l2 0
xw1_l2 rw1_l2 0 0 rppd w=1e-6 l=2e-6
vw1_l4 r rw1_l4 0
xw1_l4 rw1_l4 0 0 rppd w=1e-6 l=4e-6
vw1_l8 r rw1_l8 0
xw1_l8 rw1_l8 0 0 rppd w=1e-6 l=8e-6
vw2_l1 r rw2_l1 0
xw2_l1 rw2_l1 0 0 rppd w=2e-6 l=1e-6
vw2_l2 r rw2_l2 0
xw2_l2 rw2_l2 0 0 rppd w=2e-6 l=2e-6
vw2_l4 r rw2_l4 0
xw2_l4 rw2_l4 0 0 rppd w=2e-6 l=4e-6
vw2_l8 r rw2_l8 0
xw2_l8 rw2_l8 0 0 rppd w=2e-6 l=8e-6
vw4_l1 r rw4_l1 0
xw4_l1 rw4_l1 0 0 rppd w=4e-6 l=1e-6
vw4_l2 r rw4_l2 0
xw4_l2 rw4_l2 0 0 rppd w=4e-6 l=2e-6
vw4_l4 r rw4_l4 0
xw4_l4 rw4_l4 0 0 rppd w=4e-6 l=4e-6
vw4_l8 r rw4_l8 0
xw4_l8 rw4_l8 0 0 rppd w=4e-6 l=8e-6

.control
dc vr 0.1 0.1 0.1
let w0p5_l1 = 0.1/i(vw0p5_l1)
let w0p5_l2 = 0.1/i(vw0p5_l2)
let w0p5_l4 = 0.1/i(vw0p5_l4)
let w0p5_l8 = 0.1/i(vw0p5_l8)
let w1_l1 = 0.1/i(vw1_l1)
let w1_l2 = 0.1/i(vw1_l2)
let w1_l4 = 0.1/i(vw1_l4)
let w1_l8 = 0.1/i(vw1_l8)
let w2_l1 = 0.1/i(vw2_l1)
let w2_l2 = 0.1/i(vw2_l2)
let w2_l4 = 0.1/i(vw2_l4)
let w2_l8 = 0.1/i(vw2_l8)
let w4_l1 = 0.1/i(vw4_l1)
let w4_l2 = 0.1/i(vw4_l2)
let w4_l4 = 0.1/i(vw4_l4)
let w4_l8 = 0.1/i(vw4_l8)
set wr_singlescale
set wr_vecnames
wrdata rppd.dat w0p5_l1 w0p5_l2 w0p5_l4 w0p5_l8 w1_l1 w1_l2 w1_l4 w1_l8 w2_l1 w2_l2 w2_l4 w2_l8 w4_l1 w4_l2 w4_l4 w4_l8
.endc
.end
