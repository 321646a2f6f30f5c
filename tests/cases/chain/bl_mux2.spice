* Stand-in bl_mux2 masters: the inputs 0.49 of a period later (half a period would put their edges on the next stage's source edges and stall ngspice), regenerated to a swing of frac*VDD
.subckt bl_mux2_a A0 A0_N A1 A1_N S S_N X X_N PHI PHIB VLH VLL VDD VSS
T0 A0 0 D0 0 Z0=1k TD={0.49*per}
R0 D0 0 1k
T0N A0_N 0 D0N 0 Z0=1k TD={0.49*per}
R0N D0N 0 1k
T1 A1 0 D1 0 Z0=1k TD={0.49*per}
R1 D1 0 1k
T1N A1_N 0 D1N 0 Z0=1k TD={0.49*per}
R1N D1N 0 1k
TS S 0 DS 0 Z0=1k TD={0.49*per}
RS DS 0 1k
TSN S_N 0 DSN 0 Z0=1k TD={0.49*per}
RSN DSN 0 1k
BY Y 0 V = (1 + tanh(50*(v(DS) - v(DSN))))/2*tanh(50*(v(D1) - v(D1N))) + (1 - tanh(50*(v(DS) - v(DSN))))/2*tanh(50*(v(D0) - v(D0N)))
BX X 0 V = v(VDD)/2*(1 + {frac_bl_mux2_a}*v(Y))
BXN X_N 0 V = v(VDD)/2*(1 - {frac_bl_mux2_a}*v(Y))
.ends
.subckt bl_mux2_b A0 A0_N A1 A1_N S S_N X X_N PHI PHIB VLH VLL VDD VSS
T0 A0 0 D0 0 Z0=1k TD={0.49*per}
R0 D0 0 1k
T0N A0_N 0 D0N 0 Z0=1k TD={0.49*per}
R0N D0N 0 1k
T1 A1 0 D1 0 Z0=1k TD={0.49*per}
R1 D1 0 1k
T1N A1_N 0 D1N 0 Z0=1k TD={0.49*per}
R1N D1N 0 1k
TS S 0 DS 0 Z0=1k TD={0.49*per}
RS DS 0 1k
TSN S_N 0 DSN 0 Z0=1k TD={0.49*per}
RSN DSN 0 1k
BY Y 0 V = (1 + tanh(50*(v(DS) - v(DSN))))/2*tanh(50*(v(D1) - v(D1N))) + (1 - tanh(50*(v(DS) - v(DSN))))/2*tanh(50*(v(D0) - v(D0N)))
BX X 0 V = v(VDD)/2*(1 + {frac_bl_mux2_b}*v(Y))
BXN X_N 0 V = v(VDD)/2*(1 - {frac_bl_mux2_b}*v(Y))
.ends
