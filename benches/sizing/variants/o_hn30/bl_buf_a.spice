* bl_buf_a: Boost Logic buffer, boosts on PHI
* Written by benches/sizing/write_variants.py (.venv/bin/python benches/sizing/write_variants.py o_hn30); do not edit.
.subckt bl_buf_a A A_N X X_N PHI PHIB VLH VLL VDD VSS
* LOGIC STAGE, X RAIL
XP1 XU1A1 A_N VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP2 X PHI XU1A1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN1 X PHIB XD1A0 VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN2 XD1A0 A_N VLL VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
* LOGIC STAGE, X_N RAIL
XP3 X_NU1A1 A VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP4 X_N PHI X_NU1A1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN3 X_N PHIB X_ND1A0 VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN4 X_ND1A0 A VLL VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
* BOOST STAGE
XP5 X X_N PHI VDD sg13_lv_pmos w=0.15u l=0.14u ng=1 m=1
XN5 X X_N BNXA VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN6 BNXA PHI PHIB VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN7 X X_N BNXB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN8 BNXB PHI PHIB VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN9 X X_N BNXC VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN10 BNXC PHI PHIB VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP6 X_N X PHI VDD sg13_lv_pmos w=0.15u l=0.14u ng=1 m=1
XN11 X_N X BNX_NA VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN12 BNX_NA PHI PHIB VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN13 X_N X BNX_NB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN14 BNX_NB PHI PHIB VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN15 X_N X BNX_NC VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN16 BNX_NC PHI PHIB VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ends
