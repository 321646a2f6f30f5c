* bl_mux2_b: Boost Logic two-input multiplexer, boosts on PHIB
* Written by benches/sizing/write_variants.py (.venv/bin/python benches/sizing/write_variants.py o_hvlh); do not edit.
.subckt bl_mux2_b A0 A0_N A1 A1_N S S_N X X_N PHI PHIB VLH VLL VDD VSS
* LOGIC STAGE, X RAIL
XP1 XI1 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP2 XI2 S_N XI1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP3 X A1_N XI2 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP4 XI3 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP5 XI4 S_N XI3 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP6 X A1_N XI4 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP7 XI5 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP8 XI6 S_N XI5 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP9 X A1_N XI6 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP10 XI7 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP11 XI8 S XI7 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP12 X A0_N XI8 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP13 XI9 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP14 XI10 S XI9 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP15 X A0_N XI10 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP16 XI11 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP17 XI12 S XI11 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP18 X A0_N XI12 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN1 XI13 S VLL VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN2 XI14 A1_N XI13 VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN3 X PHI XI14 VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN4 XI15 S_N VLL VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN5 XI16 A0_N XI15 VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN6 X PHI XI16 VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
* LOGIC STAGE, X_N RAIL
XP19 X_NI17 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP20 X_NI18 S_N X_NI17 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP21 X_N A1 X_NI18 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP22 X_NI19 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP23 X_NI20 S_N X_NI19 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP24 X_N A1 X_NI20 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP25 X_NI21 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP26 X_NI22 S_N X_NI21 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP27 X_N A1 X_NI22 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP28 X_NI23 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP29 X_NI24 S X_NI23 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP30 X_N A0 X_NI24 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP31 X_NI25 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP32 X_NI26 S X_NI25 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP33 X_N A0 X_NI26 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP34 X_NI27 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP35 X_NI28 S X_NI27 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP36 X_N A0 X_NI28 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN7 X_NI29 S VLL VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN8 X_NI30 A1 X_NI29 VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN9 X_N PHI X_NI30 VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN10 X_NI31 S_N VLL VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN11 X_NI32 A0 X_NI31 VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN12 X_N PHI X_NI32 VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
* BOOST STAGE
XP37 X X_N PHIB VDD sg13_lv_pmos w=0.15u l=0.14u ng=1 m=1
XN13 X X_N BNXA VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN14 BNXA PHIB PHI VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN15 X X_N BNXB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN16 BNXB PHIB PHI VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN17 X X_N BNXC VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN18 BNXC PHIB PHI VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP38 X_N X PHIB VDD sg13_lv_pmos w=0.15u l=0.14u ng=1 m=1
XN19 X_N X BNXNA VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN20 BNXNA PHIB PHI VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN21 X_N X BNXNB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN22 BNXNB PHIB PHI VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN23 X_N X BNXNC VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN24 BNXNC PHIB PHI VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ends
