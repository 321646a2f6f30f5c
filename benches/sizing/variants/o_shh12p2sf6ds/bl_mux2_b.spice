* bl_mux2_b: Boost Logic two-input multiplexer, boosts on PHIB
* Written by benches/sizing/write_variants.py (.venv/bin/python benches/sizing/write_variants.py o_shh12p2sf6ds); do not edit.
.subckt bl_mux2_b A0 A0_N A1 A1_N S S_N X X_N PHI PHIB VLH VLL VDD VSS
* LOGIC STAGE, X RAIL
XP1 XI1 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP2 XI1 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP3 XI1 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP4 XI1 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP5 XI1 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP6 XI1 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP7 XI1 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP8 XI1 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP9 XI1 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP10 XI1 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP11 XI1 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP12 XI1 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP13 XI2 A1_N XI1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP14 X S_N XI2 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP15 XI3 A1_N XI1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP16 X S_N XI3 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP17 XI4 A0_N XI1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP18 X S XI4 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP19 XI5 A0_N XI1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP20 X S XI5 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN1 XI6 PHI VLL VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN2 XI6 PHI VLL VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN3 XI6 PHI VLL VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN4 XI6 PHI VLL VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN5 XI6 PHI VLL VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN6 XI6 PHI VLL VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN7 XI7 A1_N XI6 VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN8 X S XI7 VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN9 XI8 A0_N XI6 VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN10 X S_N XI8 VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
* LOGIC STAGE, X_N RAIL
XP21 X_NI9 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP22 X_NI9 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP23 X_NI9 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP24 X_NI9 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP25 X_NI9 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP26 X_NI9 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP27 X_NI9 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP28 X_NI9 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP29 X_NI9 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP30 X_NI9 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP31 X_NI9 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP32 X_NI9 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP33 X_NI10 A1 X_NI9 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP34 X_N S_N X_NI10 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP35 X_NI11 A1 X_NI9 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP36 X_N S_N X_NI11 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP37 X_NI12 A0 X_NI9 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP38 X_N S X_NI12 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP39 X_NI13 A0 X_NI9 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP40 X_N S X_NI13 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN11 X_NI14 PHI VLL VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN12 X_NI14 PHI VLL VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN13 X_NI14 PHI VLL VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN14 X_NI14 PHI VLL VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN15 X_NI14 PHI VLL VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN16 X_NI14 PHI VLL VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN17 X_NI15 A1 X_NI14 VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN18 X_N S X_NI15 VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN19 X_NI16 A0 X_NI14 VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN20 X_N S_N X_NI16 VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
* BOOST STAGE
XP41 X X_N PHIB VDD sg13_lv_pmos w=0.15u l=0.14u ng=1 m=1
XN21 X X_N BNXA VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN22 BNXA PHIB PHI VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN23 X X_N BNXB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN24 BNXB PHIB PHI VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN25 X X_N BNXC VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN26 BNXC PHIB PHI VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP42 X_N X PHIB VDD sg13_lv_pmos w=0.15u l=0.14u ng=1 m=1
XN27 X_N X BNXNA VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN28 BNXNA PHIB PHI VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN29 X_N X BNXNB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN30 BNXNB PHIB PHI VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN31 X_N X BNXNC VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN32 BNXNC PHIB PHI VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ends
