* Stand-in bl_nand2 masters: the inputs 0.49 of a period later (half a period would put their edges on the next stage's source edges and stall ngspice), regenerated to a swing of frac*VDD
.subckt bl_nand2_a A A_N B B_N Y Y_N PHI PHIB VLH VLL VDD VSS
TA A 0 DA 0 Z0=1k TD={0.49*per}
RA DA 0 1k
TAN A_N 0 DAN 0 Z0=1k TD={0.49*per}
RAN DAN 0 1k
TB B 0 DB 0 Z0=1k TD={0.49*per}
RB DB 0 1k
TBN B_N 0 DBN 0 Z0=1k TD={0.49*per}
RBN DBN 0 1k
BZ Z 0 V = 1 - (1 + tanh(50*(v(DA) - v(DAN))))*(1 + tanh(50*(v(DB) - v(DBN))))/2
BY Y 0 V = v(VDD)/2*(1 + {frac_bl_nand2_a}*v(Z))
BYN Y_N 0 V = v(VDD)/2*(1 - {frac_bl_nand2_a}*v(Z))
.ends
.subckt bl_nand2_b A A_N B B_N Y Y_N PHI PHIB VLH VLL VDD VSS
TA A 0 DA 0 Z0=1k TD={0.49*per}
RA DA 0 1k
TAN A_N 0 DAN 0 Z0=1k TD={0.49*per}
RAN DAN 0 1k
TB B 0 DB 0 Z0=1k TD={0.49*per}
RB DB 0 1k
TBN B_N 0 DBN 0 Z0=1k TD={0.49*per}
RBN DBN 0 1k
BZ Z 0 V = 1 - (1 + tanh(50*(v(DA) - v(DAN))))*(1 + tanh(50*(v(DB) - v(DBN))))/2
BY Y 0 V = v(VDD)/2*(1 + {frac_bl_nand2_b}*v(Z))
BYN Y_N 0 V = v(VDD)/2*(1 - {frac_bl_nand2_b}*v(Z))
.ends
