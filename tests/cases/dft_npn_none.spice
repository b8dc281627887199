* No npn13G2, only resistors and a mirror
.subckt load vdd vss outp outn ibias
xrl1 vdd outp vss rppd w=1.0u l=1.5u
xrl2 vdd outn vss rppd w=1.0u l=1.5u
xmref ibias ibias vss vss sg13_hv_nmos w=10.0u l=1.0u ng=1
.ends load
