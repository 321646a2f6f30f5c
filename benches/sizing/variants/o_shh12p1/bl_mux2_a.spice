* bl_mux2_a: Boost Logic two-input multiplexer, boosts on PHI
* Written by benches/sizing/write_variants.py (.venv/bin/python benches/sizing/write_variants.py o_shh12p1); do not edit.
.subckt bl_mux2_a A0 A0_N A1 A1_N S S_N X X_N PHI PHIB VLH VLL VDD VSS
* LOGIC STAGE, X RAIL
XP1 XI1 PHI VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP2 XI1 PHI VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP3 XI1 PHI VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP4 XI1 PHI VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP5 XI1 PHI VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP6 XI1 PHI VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP7 XI1 PHI VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP8 XI1 PHI VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP9 XI1 PHI VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP10 XI1 PHI VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP11 XI1 PHI VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP12 XI1 PHI VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP13 XI2 S_N XI1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP14 X A1_N XI2 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP15 XI3 S XI1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP16 X A0_N XI3 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN1 XI4 S VLL VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN2 XI5 A1_N XI4 VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN3 X PHIB XI5 VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN4 XI6 S_N VLL VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN5 XI7 A0_N XI6 VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN6 X PHIB XI7 VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
* LOGIC STAGE, X_N RAIL
XP17 X_NI8 PHI VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP18 X_NI8 PHI VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP19 X_NI8 PHI VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP20 X_NI8 PHI VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP21 X_NI8 PHI VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP22 X_NI8 PHI VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP23 X_NI8 PHI VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP24 X_NI8 PHI VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP25 X_NI8 PHI VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP26 X_NI8 PHI VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP27 X_NI8 PHI VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP28 X_NI8 PHI VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP29 X_NI9 S_N X_NI8 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP30 X_N A1 X_NI9 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP31 X_NI10 S X_NI8 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP32 X_N A0 X_NI10 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN7 X_NI11 S VLL VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN8 X_NI12 A1 X_NI11 VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN9 X_N PHIB X_NI12 VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN10 X_NI13 S_N VLL VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN11 X_NI14 A0 X_NI13 VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN12 X_N PHIB X_NI14 VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
* BOOST STAGE
XP33 X X_N PHI VDD sg13_lv_pmos w=0.15u l=0.14u ng=1 m=1
XN13 X X_N BNXA VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN14 BNXA PHI PHIB VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN15 X X_N BNXB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN16 BNXB PHI PHIB VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN17 X X_N BNXC VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN18 BNXC PHI PHIB VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP34 X_N X PHI VDD sg13_lv_pmos w=0.15u l=0.14u ng=1 m=1
XN19 X_N X BNXNA VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN20 BNXNA PHI PHIB VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN21 X_N X BNXNB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN22 BNXNB PHI PHIB VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN23 X_N X BNXNC VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN24 BNXNC PHI PHIB VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ends
