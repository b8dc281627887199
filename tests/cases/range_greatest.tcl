# Range case: every size at the greatest value that the drawable rule accepts, each mirror device's finger width 10.0 um and eight units a side of the RF pair among them.
# Lengths in um. A replica is a chain of load-resistor units in series.

set sizes {
    q1 {nx 10 units 8}
    q2 {nx 10 units 8}
    q3 {nx 10}
    q4 {nx 10}
    q5 {nx 10}
    q6 {nx 10}
    load {w 2.0 l 4.0}
    degeneration {w 10.0 l 2.0}
    rf_termination {w 10.0 l 2.0}
    lo_termination {w 10.0 l 2.0}
    lo_replica {units 40}
    rf_replica {units 40}
    mirror {l 4.0 reference 8 reference_w 10.0 tail 100 tail_w 10.0 bias 8 bias_w 10.0}
}
