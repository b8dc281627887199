* An npn13G2 whose parameter is written with spaces round the equals sign
.subckt pair vdd vss inp inn outp outn tail
xqa outp inp tail 0 npn13G2 Nx = 2
xqb outn inn tail vss npn13G2 Nx=2
.ends pair
