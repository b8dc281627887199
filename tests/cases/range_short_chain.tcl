# Range case: a mirror of several rows beside an RF replica of 6 units, where brf passes the ring's side just above the top row's ground via, as sample 6 of the sizes sample with seed 1 drew it.
# Lengths in um. A replica is a chain of load-resistor units in series.

set sizes {
    q1 {nx 10 units 2}
    q2 {nx 2 units 3}
    q3 {nx 9}
    q4 {nx 7}
    q5 {nx 2}
    q6 {nx 7}
    load {w 1.08 l 1.855}
    degeneration {w 5.25 l 0.72}
    rf_termination {w 6.08 l 1.77}
    lo_termination {w 6.105 l 1.935}
    lo_replica {units 23}
    rf_replica {units 6}
    mirror {l 3.95 reference 4 reference_w 1.67 tail 57 tail_w 2.74 bias 4 bias_w 4.8}
}
