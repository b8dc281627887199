* An npn13G2 on three nodes
.subckt pair vdd vss inp inn outp outn tail
xqa outp inp tail vss npn13G2 Nx=2
xqb outn inn tail npn13G2 Nx=2
.ends pair
