# Sizes case for the netlist writer tests: q1 in 8 units of Nx 1, q2 in 1 unit of Nx 10, and other sizes at the edge of their drawable range.
# Lengths in um. A replica is a chain of load-resistor units in series.

set sizes {
    q1 {nx 1 units 8}
    q2 {nx 10 units 1}
    q3 {nx 4}
    q4 {nx 4}
    q5 {nx 10}
    q6 {nx 1}
    load {w 1.0 l 1.5}
    degeneration {w 0.5 l 0.5}
    rf_termination {w 4.0 l 0.5}
    lo_termination {w 4.0 l 0.5}
    lo_replica {units 22}
    rf_replica {units 22}
    mirror {l 1.0 reference 1 reference_w 10.0 tail 34 tail_w 10.0 bias 1 bias_w 5.0}
}
