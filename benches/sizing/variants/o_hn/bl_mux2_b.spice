* bl_mux2_b: Boost Logic two-input multiplexer, boosts on PHIB
* Written by benches/sizing/write_variants.py (.venv/bin/python benches/sizing/write_variants.py o_hn); do not edit.
.subckt bl_mux2_b A0 A0_N A1 A1_N S S_N X X_N PHI PHIB VLH VLL VDD VSS
* LOGIC STAGE, X RAIL
XP1 XI1 S_N VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP2 XI2 A1_N XI1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP3 X PHIB XI2 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN1 X PHI XI2 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP4 XI3 S_N VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP5 XI4 A1_N XI3 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP6 X PHIB XI4 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN2 X PHI XI4 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP7 XI5 S_N VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP8 XI6 A1_N XI5 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP9 X PHIB XI6 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN3 X PHI XI6 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP10 XI7 S VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP11 XI8 A0_N XI7 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP12 X PHIB XI8 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN4 X PHI XI8 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP13 XI9 S VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP14 XI10 A0_N XI9 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP15 X PHIB XI10 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN5 X PHI XI10 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP16 XI11 S VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP17 XI12 A0_N XI11 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP18 X PHIB XI12 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN6 X PHI XI12 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN7 XI13 S VLL VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN8 XI14 A1_N XI13 VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN9 X PHI XI14 VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN10 XI15 S_N VLL VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN11 XI16 A0_N XI15 VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN12 X PHI XI16 VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
* LOGIC STAGE, X_N RAIL
XP19 X_NI17 S_N VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP20 X_NI18 A1 X_NI17 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP21 X_N PHIB X_NI18 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN13 X_N PHI X_NI18 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP22 X_NI19 S_N VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP23 X_NI20 A1 X_NI19 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP24 X_N PHIB X_NI20 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN14 X_N PHI X_NI20 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP25 X_NI21 S_N VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP26 X_NI22 A1 X_NI21 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP27 X_N PHIB X_NI22 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN15 X_N PHI X_NI22 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP28 X_NI23 S VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP29 X_NI24 A0 X_NI23 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP30 X_N PHIB X_NI24 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN16 X_N PHI X_NI24 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP31 X_NI25 S VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP32 X_NI26 A0 X_NI25 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP33 X_N PHIB X_NI26 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN17 X_N PHI X_NI26 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP34 X_NI27 S VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP35 X_NI28 A0 X_NI27 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP36 X_N PHIB X_NI28 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN18 X_N PHI X_NI28 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN19 X_NI29 S VLL VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN20 X_NI30 A1 X_NI29 VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN21 X_N PHI X_NI30 VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN22 X_NI31 S_N VLL VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN23 X_NI32 A0 X_NI31 VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN24 X_N PHI X_NI32 VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
* BOOST STAGE
XP37 X X_N PHIB VDD sg13_lv_pmos w=0.15u l=0.14u ng=1 m=1
XN25 X X_N BNXA VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN26 BNXA PHIB PHI VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN27 X X_N BNXB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN28 BNXB PHIB PHI VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN29 X X_N BNXC VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN30 BNXC PHIB PHI VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP38 X_N X PHIB VDD sg13_lv_pmos w=0.15u l=0.14u ng=1 m=1
XN31 X_N X BNXNA VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN32 BNXNA PHIB PHI VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN33 X_N X BNXNB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN34 BNXNB PHIB PHI VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN35 X_N X BNXNC VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN36 BNXNC PHIB PHI VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ends
