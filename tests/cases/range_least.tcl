# Range case: every size at the least value that the drawable rule accepts, each mirror device's finger width 0.3 um and one unit a side of the RF pair among them.
# Lengths in um. A replica is a chain of load-resistor units in series.

set sizes {
    q1 {nx 1 units 1}
    q2 {nx 1 units 1}
    q3 {nx 1}
    q4 {nx 1}
    q5 {nx 1}
    q6 {nx 1}
    load {w 0.5 l 0.5}
    degeneration {w 0.5 l 0.5}
    rf_termination {w 0.5 l 0.5}
    lo_termination {w 0.5 l 0.5}
    lo_replica {units 1}
    rf_replica {units 1}
    mirror {l 1.0 reference 1 reference_w 0.3 tail 1 tail_w 0.3 bias 1 bias_w 0.3}
}
