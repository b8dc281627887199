* A deck that ngspice refuses, for the runner's failure test

.include corner.spice

r1 a 0 1k
v1 a 0 1
q1 a a 0 no_such_model

.control
op
.endc
.end
