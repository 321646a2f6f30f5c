* bl_buf_b: boost stacks of three, logic channels above 0.13 um, boosts on PHIB
.subckt bl_buf_b A A_N X X_N PHI PHIB VLH VLL VDD VSS
* LOGIC STAGE, X RAIL
XP1 N1 A_N VLH VDD sg13_lv_pmos w=0.50u l=0.35u ng=1 m=1
XP2 X PHIB N1 VDD sg13_lv_pmos w=0.80u l=0.15u ng=1 m=1
XN2 X PHI M1 VSS sg13_lv_nmos w=0.80u l=0.40u ng=1 m=1
XN1 M1 A_N VLL VSS sg13_lv_nmos w=0.30u l=0.50u ng=1 m=1
* LOGIC STAGE, X_N RAIL
XP4 N2 A VLH VDD sg13_lv_pmos w=0.50u l=0.35u ng=1 m=1
XP3 X_N PHIB N2 VDD sg13_lv_pmos w=0.80u l=0.15u ng=1 m=1
XN3 X_N PHI M2 VSS sg13_lv_nmos w=0.80u l=0.40u ng=1 m=1
XN4 M2 A VLL VSS sg13_lv_nmos w=0.30u l=0.50u ng=1 m=1
* BOOST STAGE, THREE IN SERIES
XP5 X X_N P5 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XP5B P5 X_N P5C VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XP5C P5C X_N PHIB VDD sg13_lv_pmos w=0.65u l=0.13u ng=1 m=1
XP6 X_N X P6 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XP6B P6 X P6C VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XP6C P6C X PHIB VDD sg13_lv_pmos w=0.65u l=0.13u ng=1 m=1
XN5 X X_N N5 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN5B N5 X_N N5C VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN5C N5C X_N PHI VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN6 X_N X N6 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN6B N6 X N6C VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN6C N6C X PHI VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends
