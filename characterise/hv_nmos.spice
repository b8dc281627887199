* sg13_hv_nmos at the mirror's finger widths and L = 1 and 2 um, in the
* linear region at V_DS = 0.1 V and against V_DS and V_GS

.include corner.spice

vds d 0 0.1
vgs g 0 0.7
vd_w1_l1 d d_w1_l1 0
x_w1_l1 d_w1_l1 g 0 0 sg13_hv_nmos w=1e-6 l=1e-6 ng=1
vd_w1_l2 d d_w1_l2 0
x_w1_l2 d_w1_l2 g 0 0 sg13_hv_nmos w=1e-6 l=2e-6 ng=1
vd_w2p5_l1 d d_w2p5_l1 0
x_w2p5_l1 d_w2p5_l1 g 0 0 sg13_hv_nmos w=2.5e-6 l=1e-6 ng=1
vd_w2p5_l2 d d_w2p5_l2 0
x_w2p5_l2 d_w2p5_l2 g 0 0 sg13_hv_nmos w=2.5e-6 l=2e-6 ng=1
vd_w5_l1 d d_w5_l1 0
x_w5_l1 d_w5_l1 g 0 0 sg13_hv_nmos w=5e-6 l=1e-6 ng=1
vd_w5_l2 d d_w5_l2 0
x_w5_l2 d_w5_l2 g 0 0 sg13_hv_nmos w=5e-6 l=2e-6 ng=1
vd_w10_l1 d d_w10_l1 0
x_w10_l1 d_w10_l1 g 0 0 sg13_hv_nmos w=10e-6 l=1e-6 ng=1
vd_w10_l2 d d_w10_l2 0
x_w10_l2 d_w10_l2 g 0 0 sg13_hv_nmos w=10e-6 l=2e-6 ng=1

.control
set wr_singlescale
set wr_vecnames
dc vgs 0 2 0.01
let id_w1_l1 = i(vd_w1_l1)
let id_w1_l2 = i(vd_w1_l2)
let id_w2p5_l1 = i(vd_w2p5_l1)
let id_w2p5_l2 = i(vd_w2p5_l2)
let id_w5_l1 = i(vd_w5_l1)
let id_w5_l2 = i(vd_w5_l2)
let id_w10_l1 = i(vd_w10_l1)
let id_w10_l2 = i(vd_w10_l2)
wrdata hv_nmos_linear.dat id_w1_l1 id_w1_l2 id_w2p5_l1 id_w2p5_l2 id_w5_l1 id_w5_l2 id_w10_l1 id_w10_l2
destroy
dc vds 0 3.3 0.05 vgs 0.5 1.5 0.01
let vg = v(g)
let id_w1_l1 = i(vd_w1_l1)
let id_w1_l2 = i(vd_w1_l2)
let id_w2p5_l1 = i(vd_w2p5_l1)
let id_w2p5_l2 = i(vd_w2p5_l2)
let id_w5_l1 = i(vd_w5_l1)
let id_w5_l2 = i(vd_w5_l2)
let id_w10_l1 = i(vd_w10_l1)
let id_w10_l2 = i(vd_w10_l2)
wrdata hv_nmos_output.dat vg id_w1_l1 id_w1_l2 id_w2p5_l1 id_w2p5_l2 id_w5_l1 id_w5_l2 id_w10_l1 id_w10_l2
.endc
.end
