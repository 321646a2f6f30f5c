* bl_mux2_a: Boost Logic two-input multiplexer, boosts on PHI
* Written by benches/sizing/write_variants.py (.venv/bin/python benches/sizing/write_variants.py o_shh12); do not edit.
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
XP17 XI4 S_N XI1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP18 X A1_N XI4 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP19 XI5 S XI1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP20 X A0_N XI5 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP21 XI6 S XI1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP22 X A0_N XI6 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP23 XI7 S XI1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP24 X A0_N XI7 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN1 XI8 S VLL VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN2 XI9 A1_N XI8 VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN3 X PHIB XI9 VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN4 XI10 S_N VLL VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN5 XI11 A0_N XI10 VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN6 X PHIB XI11 VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
* LOGIC STAGE, X_N RAIL
XP25 X_NI12 PHI VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP26 X_NI12 PHI VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP27 X_NI12 PHI VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP28 X_NI12 PHI VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP29 X_NI12 PHI VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP30 X_NI12 PHI VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP31 X_NI12 PHI VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP32 X_NI12 PHI VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP33 X_NI12 PHI VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP34 X_NI12 PHI VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP35 X_NI12 PHI VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP36 X_NI12 PHI VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP37 X_NI13 S_N X_NI12 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP38 X_N A1 X_NI13 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP39 X_NI14 S_N X_NI12 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP40 X_N A1 X_NI14 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP41 X_NI15 S_N X_NI12 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP42 X_N A1 X_NI15 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP43 X_NI16 S X_NI12 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP44 X_N A0 X_NI16 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP45 X_NI17 S X_NI12 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP46 X_N A0 X_NI17 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP47 X_NI18 S X_NI12 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP48 X_N A0 X_NI18 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN7 X_NI19 S VLL VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN8 X_NI20 A1 X_NI19 VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN9 X_N PHIB X_NI20 VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN10 X_NI21 S_N VLL VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN11 X_NI22 A0 X_NI21 VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN12 X_N PHIB X_NI22 VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
* BOOST STAGE
XP49 X X_N PHI VDD sg13_lv_pmos w=0.15u l=0.14u ng=1 m=1
XN13 X X_N BNXA VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN14 BNXA PHI PHIB VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN15 X X_N BNXB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN16 BNXB PHI PHIB VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN17 X X_N BNXC VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN18 BNXC PHI PHIB VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP50 X_N X PHI VDD sg13_lv_pmos w=0.15u l=0.14u ng=1 m=1
XN19 X_N X BNXNA VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN20 BNXNA PHI PHIB VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN21 X_N X BNXNB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN22 BNXNB PHI PHIB VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN23 X_N X BNXNC VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN24 BNXNC PHI PHIB VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ends
