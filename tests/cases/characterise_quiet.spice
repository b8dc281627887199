* A deck that runs and writes one table, for the runner's tests

.include corner.spice

r1 a 0 1k
v1 a 0 1

.control
dc v1 1 1 1
set wr_singlescale
set wr_vecnames
wrdata quiet.dat i(v1)
.endc
.end
