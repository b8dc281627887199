# Sizes case for the layout tests: a tail of 100 fingers of 0.33 um in parts of 34, 33 and 33 fingers, whose widths of 11.22 and 10.89 um need two decimals where the tail's 33.0 um has one, and 11.22 rounds down at one.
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
    mirror {l 1.0 reference 1 reference_w 10.0 tail 100 tail_w 0.33 bias 1 bias_w 5.0}
}
