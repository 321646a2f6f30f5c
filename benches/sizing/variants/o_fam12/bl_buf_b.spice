* bl_buf_b: Boost Logic buffer, boosts on PHIB
* Written by benches/sizing/write_variants.py (.venv/bin/python benches/sizing/write_variants.py o_fam12); do not edit.
.subckt bl_buf_b A A_N X X_N PHI PHIB VLH VLL VDD VSS
* LOGIC STAGE, X RAIL
XP1 XI1 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP2 XI1 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP3 XI1 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP4 XI1 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP5 XI1 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP6 XI1 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP7 XI1 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP8 XI1 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP9 X A_N XI1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP10 X A_N XI1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP11 X A_N XI1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN1 XI2 PHI VLL VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN2 XI2 PHI VLL VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN3 XI2 PHI VLL VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN4 XI2 PHI VLL VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN5 X A_N XI2 VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
* LOGIC STAGE, X_N RAIL
XP12 X_NI3 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP13 X_NI3 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP14 X_NI3 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP15 X_NI3 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP16 X_NI3 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP17 X_NI3 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP18 X_NI3 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP19 X_NI3 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP20 X_N A X_NI3 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP21 X_N A X_NI3 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP22 X_N A X_NI3 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN6 X_NI4 PHI VLL VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN7 X_NI4 PHI VLL VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN8 X_NI4 PHI VLL VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN9 X_NI4 PHI VLL VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN10 X_N A X_NI4 VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
* BOOST STAGE
XP23 X X_N PHIB VDD sg13_lv_pmos w=0.15u l=0.14u ng=1 m=1
XN11 X X_N BNXA VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN12 BNXA PHIB PHI VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN13 X X_N BNXB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN14 BNXB PHIB PHI VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN15 X X_N BNXC VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN16 BNXC PHIB PHI VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP24 X_N X PHIB VDD sg13_lv_pmos w=0.15u l=0.14u ng=1 m=1
XN17 X_N X BNXNA VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN18 BNXNA PHIB PHI VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN19 X_N X BNXNB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN20 BNXNB PHIB PHI VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN21 X_N X BNXNC VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN22 BNXNC PHIB PHI VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ends
