# Sizes case for the netlist writer tests: q3 at Nx 5 and q2 at Nx 6, the RF pair in one unit a side, rf termination 3 um wide.
# Lengths in um. A replica is a chain of load-resistor units in series.

set sizes {
    q1 {nx 8 units 1}
    q2 {nx 6 units 1}
    q3 {nx 5}
    q4 {nx 4}
    q5 {nx 4}
    q6 {nx 4}
    load {w 1.0 l 1.5}
    degeneration {w 8.0 l 0.5}
    rf_termination {w 3.0 l 0.5}
    lo_termination {w 4.0 l 0.5}
    lo_replica {units 22}
    rf_replica {units 22}
    mirror {l 1.0 reference 1 reference_w 10.0 tail 34 tail_w 10.0 bias 1 bias_w 5.0}
}
