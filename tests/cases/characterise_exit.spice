* A deck that ends ngspice with exit status 3 and no error line, for the
* runner's test of the exit status

.include corner.spice

r1 a 0 1k
v1 a 0 1

.control
op
quit 3
.endc
.end
