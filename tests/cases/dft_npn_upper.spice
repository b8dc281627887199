* Two npn13G2 in upper and mixed case
.SUBCKT PAIR VDD VSS INP INN OUTP OUTN TAIL
XQA OUTP INP TAIL VSS NPN13G2 NX=2
xqb outn inn tail vss Npn13g2 Nx=2
XRL VDD OUTP VSS RPPD W=1.0U L=1.5U
.ENDS PAIR
