.subckt mixer_core vdd vss rfp rfn lop lon ifp ifn ibias

* RF pair
xq1_1 c1 rfp e1 vss npn13G2 Nx=2

* LO quad
xq3 ifp lop c1 vss npn13G2 Nx=4
xq4 ifn lon c1 vss npn13G2 Nx=4

* emitter on a port
xq7 ifn lop vss vss npn13G2 Nx=1

* load
xrl1 vdd ifp vss rppd w=1.0u l=1.5u
.ends
