* bl_buf_b: first sizes of the plain Boost pair, boosts on PHIB
* Written by benches/sizing/write_variants.py (.venv/bin/python benches/sizing/write_variants.py first_guess); do not edit.
.subckt bl_buf_b A A_N X X_N PHI PHIB VLH VLL VDD VSS
* LOGIC STAGE, X RAIL
XP1 N1 A_N VLH VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XP2 X PHIB N1 VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XN2 X PHI M1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XN1 M1 A_N VLL VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
* LOGIC STAGE, X_N RAIL
XP4 N2 A VLH VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XP3 X_N PHIB N2 VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XN3 X_N PHI M2 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XN4 M2 A VLL VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
* BOOST STAGE
XP5 X X_N PHIB VDD sg13_lv_pmos w=0.15u l=0.50u ng=1 m=1
XP6 X_N X PHIB VDD sg13_lv_pmos w=0.15u l=0.50u ng=1 m=1
XN5 X X_N PHI VSS sg13_lv_nmos w=0.15u l=0.50u ng=1 m=1
XN6 X_N X PHI VSS sg13_lv_nmos w=0.15u l=0.50u ng=1 m=1
.ends
