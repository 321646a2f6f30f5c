* bl_mux2_a: Boost Logic two-input multiplexer, boosts on PHI
* Written by benches/sizing/write_variants.py (.venv/bin/python benches/sizing/write_variants.py o_eqc05); do not edit.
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
XP15 XI3 S_N XI1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP16 X A1_N XI3 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP17 XI4 S XI1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP18 X A0_N XI4 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP19 XI5 S XI1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP20 X A0_N XI5 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN1 XI6 PHIB VLL VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN2 XI6 PHIB VLL VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN3 XI6 PHIB VLL VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN4 XI6 PHIB VLL VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN5 XI6 PHIB VLL VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN6 XI6 PHIB VLL VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN7 XI7 S XI6 VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN8 X A1_N XI7 VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN9 XI8 S_N XI6 VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN10 X A0_N XI8 VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
* LOGIC STAGE, X_N RAIL
XP21 X_NI9 PHI VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP22 X_NI9 PHI VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP23 X_NI9 PHI VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP24 X_NI9 PHI VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP25 X_NI9 PHI VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP26 X_NI9 PHI VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP27 X_NI9 PHI VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP28 X_NI9 PHI VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP29 X_NI9 PHI VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP30 X_NI9 PHI VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP31 X_NI9 PHI VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP32 X_NI9 PHI VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP33 X_NI10 S_N X_NI9 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP34 X_N A1 X_NI10 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP35 X_NI11 S_N X_NI9 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP36 X_N A1 X_NI11 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP37 X_NI12 S X_NI9 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP38 X_N A0 X_NI12 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP39 X_NI13 S X_NI9 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP40 X_N A0 X_NI13 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN11 X_NI14 PHIB VLL VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN12 X_NI14 PHIB VLL VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN13 X_NI14 PHIB VLL VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN14 X_NI14 PHIB VLL VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN15 X_NI14 PHIB VLL VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN16 X_NI14 PHIB VLL VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN17 X_NI15 S X_NI14 VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN18 X_N A1 X_NI15 VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN19 X_NI16 S_N X_NI14 VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN20 X_N A0 X_NI16 VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
* EQUALISER
XN21 X_N PHIB X VSS sg13_lv_nmos w=0.15u l=0.50u ng=1 m=1
* BOOST STAGE
XP41 X X_N PHI VDD sg13_lv_pmos w=0.15u l=0.14u ng=1 m=1
XN22 X X_N BNXA VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN23 BNXA PHI PHIB VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN24 X X_N BNXB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN25 BNXB PHI PHIB VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN26 X X_N BNXC VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN27 BNXC PHI PHIB VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP42 X_N X PHI VDD sg13_lv_pmos w=0.15u l=0.14u ng=1 m=1
XN28 X_N X BNXNA VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN29 BNXNA PHI PHIB VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN30 X_N X BNXNB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN31 BNXNB PHI PHIB VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN32 X_N X BNXNC VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN33 BNXNC PHI PHIB VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ends
