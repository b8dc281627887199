# Range case: the smallest transistors under the widest degeneration, the RF pair's q1 in one unit against q2 in three, an even and an odd replica chain, and a tail drawn in two unequal parts of fingers shorter than those of the reference and the RF bias source.
# Lengths in um. A replica is a chain of load-resistor units in series.
# The 67 fingers of 1 um length need two rows of at most 50 um, 34 and 33 fingers.

set sizes {
    q1 {nx 1 units 1}
    q2 {nx 1 units 3}
    q3 {nx 4}
    q4 {nx 4}
    q5 {nx 4}
    q6 {nx 4}
    load {w 1.0 l 1.5}
    degeneration {w 10.0 l 0.5}
    rf_termination {w 4.0 l 0.5}
    lo_termination {w 4.0 l 0.5}
    lo_replica {units 24}
    rf_replica {units 23}
    mirror {l 1.0 reference 2 reference_w 10.0 tail 67 tail_w 5.0 bias 1 bias_w 7.5}
}
