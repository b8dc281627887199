# Sizes case for the netlist writer tests: mirror fingers 3 x 7.5 um, 67 x 0.3 um and 2 x 2.5 um, each count and width a different one.
# Lengths in um. A replica is a chain of load-resistor units in series.

set sizes {
    q1 {nx 2 units 4}
    q2 {nx 2 units 4}
    q3 {nx 4}
    q4 {nx 4}
    q5 {nx 4}
    q6 {nx 4}
    load {w 1.0 l 1.5}
    degeneration {w 8.0 l 0.5}
    rf_termination {w 4.0 l 0.5}
    lo_termination {w 4.0 l 0.5}
    lo_replica {units 22}
    rf_replica {units 22}
    mirror {l 1.0 reference 3 reference_w 7.5 tail 67 tail_w 0.3 bias 2 bias_w 2.5}
}
