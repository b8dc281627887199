* match_ac: RF return loss of mixer_core against 100 ohm differential, AC analysis with the LO off

* supply and reference
vdd vdd 0 {vdd}
iref vdd ibias 100u

xdut vdd 0 rfp rfn lop lon ifp ifn ibias mixer_core

* LO source terminated, no swing, so the quad sits half on at its bias
rlop clop 0 {rsource}
rlon clon 0 {rsource}
clop clop lop 10p
clon clon lon 10p

* RF, differential
vrfp srfp 0 dc 0 ac 0.5
vrfn srfn 0 dc 0 ac -0.5
rrfp srfp crfp {rsource}
rrfn srfn crfn {rsource}
crfp crfp rfp 10p
crfn crfn rfn 10p

* IF load
rload ifp ifn {rload_diff}
cloadp ifp 0 {cload}
cloadn ifn 0 {cload}

.ac lin 1 {frf} {frf}

* Voltage and current at the pins, real and imaginary parts apart
* A source's branch current flows into its positive node, so the current
* into rfp is -i(vrfp).
.control
run
let vd = v(rfp) - v(rfn)
let id = (i(vrfn) - i(vrfp)) / 2
let vd_re = real(vd)
let vd_im = imag(vd)
let id_re = real(id)
let id_im = imag(id)
set wr_singlescale
set wr_vecnames
wrdata match.dat vd_re vd_im id_re id_im
.endc
