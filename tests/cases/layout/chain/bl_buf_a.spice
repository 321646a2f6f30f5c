* bl_buf_a in the class that the generator draws, with one stack per network, for the generator's tests
.subckt bl_buf_a A A_N X X_N PHI PHIB VLH VLL VDD VSS
XP1 XU A_N VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP2 X PHI XU VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN1 X PHIB XD VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN2 XD A_N VLL VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XP3 X_NU A VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP4 X_N PHI X_NU VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN3 X_N PHIB X_ND VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN4 X_ND A VLL VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XP5 X X_N PHI VDD sg13_lv_pmos w=0.15u l=0.14u ng=1 m=1
XN5 X X_N BX VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 m=1
XN6 BX PHI PHIB VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP6 X_N X PHI VDD sg13_lv_pmos w=0.15u l=0.14u ng=1 m=1
XN7 X_N X BXN VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 m=1
XN8 BXN PHI PHIB VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ends
