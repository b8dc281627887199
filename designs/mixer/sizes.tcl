# Written by hand as the first cut of mixer_core; `gonmix size` will generate this file later.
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
    mirror {l 1.0 reference 1 reference_w 5.0 tail 17 tail_w 10.0 bias 1 bias_w 2.5}
}
