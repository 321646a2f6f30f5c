* bl_buf_b: Boost Logic buffer, boosts on PHIB
* Written by benches/sizing/write_variants.py (.venv/bin/python benches/sizing/write_variants.py o_b2eqc); do not edit.
.subckt bl_buf_b A A_N X X_N PHI PHIB VLH VLL VDD VSS
* LOGIC STAGE, X RAIL
XP1 XU1A1 A_N VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP2 X PHIB XU1A1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN1 X PHI XD1A0 VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN2 XD1A0 A_N VLL VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
* LOGIC STAGE, X_N RAIL
XP3 X_NU1A1 A VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP4 X_N PHIB X_NU1A1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN3 X_N PHI X_ND1A0 VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN4 X_ND1A0 A VLL VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
* BOOST STAGE
XP5 X X_N PHIB VDD sg13_lv_pmos w=0.15u l=0.14u ng=1 m=1
XN5 X X_N BNXA VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN6 BNXA PHIB PHI VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN7 X X_N BNXB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN8 BNXB PHIB PHI VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN9 X X_N BNXC VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN10 BNXC PHIB PHI VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP6 X_N X PHIB VDD sg13_lv_pmos w=0.15u l=0.14u ng=1 m=1
XN11 X_N X BNX_NA VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN12 BNX_NA PHIB PHI VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN13 X_N X BNX_NB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN14 BNX_NB PHIB PHI VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN15 X_N X BNX_NC VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN16 BNX_NC PHIB PHI VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ends
