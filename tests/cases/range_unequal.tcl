# Range case: unequal transistors in both rows, the RF pair's q1 in two units of Nx 1 against q2 in one of Nx 10, a reference and an RF bias source of fingers shorter than the tail's, and a LO chain of 39 of the tallest load units that reaches below the tops of the tallest LO terminations.
# Lengths in um. A replica is a chain of load-resistor units in series.
# The chain then stands wholly left of the terminations and reaches the far one
# under its own bottom row; q1's two units put the ring's side over the ibias riser.

set sizes {
    q1 {nx 1 units 2}
    q2 {nx 10 units 1}
    q3 {nx 1}
    q4 {nx 2}
    q5 {nx 1}
    q6 {nx 3}
    load {w 2.0 l 4.0}
    degeneration {w 4.0 l 0.5}
    rf_termination {w 4.0 l 0.5}
    lo_termination {w 0.5 l 2.0}
    lo_replica {units 39}
    rf_replica {units 39}
    mirror {l 1.0 reference 1 reference_w 0.3 tail 40 tail_w 10.0 bias 2 bias_w 2.5}
}
