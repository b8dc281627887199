# Range case: every length an odd multiple of 5 nm, where a centre falls off the grid, with the mirror's gates 1.005 um long.
# Lengths in um. A replica is a chain of load-resistor units in series.

set sizes {
    q1 {nx 3 units 2}
    q2 {nx 3 units 2}
    q3 {nx 5}
    q4 {nx 5}
    q5 {nx 5}
    q6 {nx 5}
    load {w 1.005 l 2.505}
    degeneration {w 4.995 l 0.505}
    rf_termination {w 3.005 l 0.995}
    lo_termination {w 2.995 l 1.005}
    lo_replica {units 15}
    rf_replica {units 16}
    mirror {l 1.005 reference 3 reference_w 2.35 tail 21 tail_w 4.99 bias 2 bias_w 7.01}
}
