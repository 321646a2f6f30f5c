* bl_buf_a: minimum-length plain Boost pair, boosts on PHI
* Written by benches/sizing/write_variants.py (.venv/bin/python benches/sizing/write_variants.py plain_min); do not edit.
.subckt bl_buf_a A A_N X X_N PHI PHIB VLH VLL VDD VSS
* LOGIC STAGE, X RAIL
XP1 N1 A_N VLH VDD sg13_lv_pmos w=0.65u l=0.13u ng=1 m=1
XP2 X PHI N1 VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XN2 X PHIB M1 VSS sg13_lv_nmos w=0.45u l=0.30u ng=1 m=1
XN1 M1 A_N VLL VSS sg13_lv_nmos w=0.15u l=0.25u ng=1 m=1
* LOGIC STAGE, X_N RAIL
XP4 N2 A VLH VDD sg13_lv_pmos w=0.65u l=0.13u ng=1 m=1
XP3 X_N PHI N2 VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XN3 X_N PHIB M2 VSS sg13_lv_nmos w=0.45u l=0.30u ng=1 m=1
XN4 M2 A VLL VSS sg13_lv_nmos w=0.15u l=0.25u ng=1 m=1
* BOOST STAGE
XP5 X X_N PHI VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XP6 X_N X PHI VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XN5 X X_N PHIB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN6 X_N X PHIB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends
