* rppd values of mixer_core at tt, 27 C, from the kit's ngspice models

* Run in a scratch folder that holds a copy of this deck and of the kit's
* .spiceinit, with PDK_ROOT and PDK=ihp-sg13g2 set: ngspice -b rppd.spice
.lib cornerRES.lib res_typ
.temp 27

* 1 mV across each resistor
vload load 0 1m
vdegeneration degeneration 0 1m
vtermination termination 0 1m

xload load 0 0 rppd w=1.0u l=1.5u
xdegeneration degeneration 0 0 rppd w=8.0u l=0.5u
xtermination termination 0 0 rppd w=4.0u l=0.5u

.control
op
let load_ohm = -1e-3 / vload#branch
let degeneration_ohm = -1e-3 / vdegeneration#branch
let termination_ohm = -1e-3 / vtermination#branch
print load_ohm degeneration_ohm termination_ohm
.endc
.end
