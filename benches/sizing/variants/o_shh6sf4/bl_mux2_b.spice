* bl_mux2_b: Boost Logic two-input multiplexer, boosts on PHIB
* Written by benches/sizing/write_variants.py (.venv/bin/python benches/sizing/write_variants.py o_shh6sf4); do not edit.
.subckt bl_mux2_b A0 A0_N A1 A1_N S S_N X X_N PHI PHIB VLH VLL VDD VSS
* LOGIC STAGE, X RAIL
XP1 XI1 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP2 XI1 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP3 XI1 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP4 XI1 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP5 XI1 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP6 XI1 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP7 XI2 S_N XI1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP8 X A1_N XI2 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP9 XI3 S_N XI1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP10 X A1_N XI3 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP11 XI4 S_N XI1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP12 X A1_N XI4 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP13 XI5 S XI1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP14 X A0_N XI5 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP15 XI6 S XI1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP16 X A0_N XI6 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP17 XI7 S XI1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP18 X A0_N XI7 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN1 XI8 PHI VLL VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN2 XI8 PHI VLL VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN3 XI8 PHI VLL VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN4 XI8 PHI VLL VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN5 XI9 S XI8 VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN6 X A1_N XI9 VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN7 XI10 S_N XI8 VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN8 X A0_N XI10 VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
* LOGIC STAGE, X_N RAIL
XP19 X_NI11 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP20 X_NI11 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP21 X_NI11 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP22 X_NI11 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP23 X_NI11 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP24 X_NI11 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP25 X_NI12 S_N X_NI11 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP26 X_N A1 X_NI12 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP27 X_NI13 S_N X_NI11 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP28 X_N A1 X_NI13 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP29 X_NI14 S_N X_NI11 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP30 X_N A1 X_NI14 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP31 X_NI15 S X_NI11 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP32 X_N A0 X_NI15 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP33 X_NI16 S X_NI11 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP34 X_N A0 X_NI16 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP35 X_NI17 S X_NI11 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP36 X_N A0 X_NI17 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN9 X_NI18 PHI VLL VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN10 X_NI18 PHI VLL VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN11 X_NI18 PHI VLL VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN12 X_NI18 PHI VLL VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN13 X_NI19 S X_NI18 VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN14 X_N A1 X_NI19 VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN15 X_NI20 S_N X_NI18 VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN16 X_N A0 X_NI20 VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
* BOOST STAGE
XP37 X X_N PHIB VDD sg13_lv_pmos w=0.15u l=0.14u ng=1 m=1
XN17 X X_N BNXA VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN18 BNXA PHIB PHI VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN19 X X_N BNXB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN20 BNXB PHIB PHI VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN21 X X_N BNXC VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN22 BNXC PHIB PHI VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP38 X_N X PHIB VDD sg13_lv_pmos w=0.15u l=0.14u ng=1 m=1
XN23 X_N X BNXNA VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN24 BNXNA PHIB PHI VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN25 X_N X BNXNB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN26 BNXNB PHIB PHI VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN27 X_N X BNXNC VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN28 BNXNC PHIB PHI VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ends
