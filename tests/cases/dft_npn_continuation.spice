* Two npn13G2, each continued on a second line
.subckt pair vdd vss inp inn outp outn tail
xqa outp inp
+ tail vss npn13G2 Nx=2
xqb outn inn tail vss npn13G2
+ Nx=2
xrl vdd outp vss rppd w=1.0u l=1.5u
.ends pair
