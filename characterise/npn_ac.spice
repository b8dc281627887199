* npn13G2 small-signal admittances at V_CE = 1.2 V against V_BE, Nx 1, 2, 4 and 8

* The first set of devices takes the AC drive at the base, with the
* collector at AC ground, for y11 and y21. The second takes it at the
* collector, with the base at AC ground, for y12.

.include corner.spice

vce c 0 1.2
vbe b 0 dc 0.7 ac 1
vcef cf 0 dc 1.2 ac 1
vbef bf 0 0.7
vc1 c c1 0
vb1 b b1 0
x1 c1 b1 0 0 npn13G2 Nx=1
vbf1 bf bf1 0
xf1 cf bf1 0 0 npn13G2 Nx=1
vc2 c c2 0
vb2 b b2 0
x2 c2 b2 0 0 npn13G2 Nx=2
vbf2 bf bf2 0
xf2 cf bf2 0 0 npn13G2 Nx=2
vc4 c c4 0
vb4 b b4 0
x4 c4 b4 0 0 npn13G2 Nx=4
vbf4 bf bf4 0
xf4 cf bf4 0 0 npn13G2 Nx=4
vc8 c c8 0
vb8 b b8 0
x8 c8 b8 0 0 npn13G2 Nx=8
vbf8 bf bf8 0
xf8 cf bf8 0 0 npn13G2 Nx=8

.control
set wr_singlescale
set wr_vecnames
dc vbe 0.6 1.1 0.01
let ic1 = i(vc1)
let ic2 = i(vc2)
let ic4 = i(vc4)
let ic8 = i(vc8)
wrdata ac_bias.dat ic1 ic2 ic4 ic8
destroy
let index = 0
foreach value 0.60 0.61 0.62 0.63 0.64 0.65 0.66 0.67 0.68 0.69 0.70 0.71 0.72 0.73 0.74 0.75 0.76 0.77 0.78 0.79 0.80 0.81 0.82 0.83 0.84 0.85 0.86 0.87 0.88 0.89 0.90 0.91 0.92 0.93 0.94 0.95 0.96 0.97 0.98 0.99 1.00 1.01 1.02 1.03 1.04 1.05 1.06 1.07 1.08 1.09 1.10
  let index = index + 1
  alter vbe dc = $value
  alter vbef dc = $value
  ac lin 1 1e+09 1e+09
  let bias = 0*real(frequency) + $value
  let y11r1 = real(i(vb1))
  let y11i1 = imag(i(vb1))
  let y21r1 = real(i(vc1))
  let y21i1 = imag(i(vc1))
  let y12i1 = imag(i(vbf1))
  let y11r2 = real(i(vb2))
  let y11i2 = imag(i(vb2))
  let y21r2 = real(i(vc2))
  let y21i2 = imag(i(vc2))
  let y12i2 = imag(i(vbf2))
  let y11r4 = real(i(vb4))
  let y11i4 = imag(i(vb4))
  let y21r4 = real(i(vc4))
  let y21i4 = imag(i(vc4))
  let y12i4 = imag(i(vbf4))
  let y11r8 = real(i(vb8))
  let y11i8 = imag(i(vb8))
  let y21r8 = real(i(vc8))
  let y21i8 = imag(i(vc8))
  let y12i8 = imag(i(vbf8))
  wrdata ac1_{$&index}.dat bias y11r1 y11i1 y21r1 y21i1 y12i1 y11r2 y11i2 y21r2 y21i2 y12i2 y11r4 y11i4 y21r4 y21i4 y12i4 y11r8 y11i8 y21r8 y21i8 y12i8
  destroy
  ac lin 1 4e+10 4e+10
  let bias = 0*real(frequency) + $value
  let y11r1 = real(i(vb1))
  let y11i1 = imag(i(vb1))
  let y21r1 = real(i(vc1))
  let y21i1 = imag(i(vc1))
  let y12i1 = imag(i(vbf1))
  let y11r2 = real(i(vb2))
  let y11i2 = imag(i(vb2))
  let y21r2 = real(i(vc2))
  let y21i2 = imag(i(vc2))
  let y12i2 = imag(i(vbf2))
  let y11r4 = real(i(vb4))
  let y11i4 = imag(i(vb4))
  let y21r4 = real(i(vc4))
  let y21i4 = imag(i(vc4))
  let y12i4 = imag(i(vbf4))
  let y11r8 = real(i(vb8))
  let y11i8 = imag(i(vb8))
  let y21r8 = real(i(vc8))
  let y21i8 = imag(i(vc8))
  let y12i8 = imag(i(vbf8))
  wrdata ac40_{$&index}.dat bias y11r1 y11i1 y21r1 y21i1 y12i1 y11r2 y11i2 y21r2 y21i2 y12i2 y11r4 y11i4 y21r4 y21i4 y12i4 y11r8 y11i8 y21r8 y21i8 y12i8
  destroy
end
.endc
.end
