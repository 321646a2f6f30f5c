* bl_mux2_b: Boost Logic two-input multiplexer, boosts on PHIB
* Written by benches/sizing/write_variants.py (.venv/bin/python benches/sizing/write_variants.py o_sr6p2sf3); do not edit.
.subckt bl_mux2_b A0 A0_N A1 A1_N S S_N X X_N PHI PHIB VLH VLL VDD VSS
* LOGIC STAGE, X RAIL
XP1 HI1 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP2 HI1 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP3 HI1 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP4 HI1 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP5 HI1 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP6 HI1 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP7 XI2 S_N HI1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP8 X A1_N XI2 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP9 XI3 S_N HI1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP10 X A1_N XI3 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP11 XI4 S HI1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP12 X A0_N XI4 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP13 XI5 S HI1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP14 X A0_N XI5 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN1 FI6 PHI VLL VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN2 FI6 PHI VLL VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN3 FI6 PHI VLL VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN4 XI7 S FI6 VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN5 X A1_N XI7 VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN6 XI8 S_N FI6 VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN7 X A0_N XI8 VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
* LOGIC STAGE, X_N RAIL
XP15 X_NI9 S_N HI1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP16 X_N A1 X_NI9 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP17 X_NI10 S_N HI1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP18 X_N A1 X_NI10 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP19 X_NI11 S HI1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP20 X_N A0 X_NI11 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP21 X_NI12 S HI1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP22 X_N A0 X_NI12 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN8 X_NI13 S FI6 VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN9 X_N A1 X_NI13 VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN10 X_NI14 S_N FI6 VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN11 X_N A0 X_NI14 VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
* BOOST STAGE
XP23 X X_N PHIB VDD sg13_lv_pmos w=0.15u l=0.14u ng=1 m=1
XN12 X X_N BNXA VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN13 BNXA PHIB PHI VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN14 X X_N BNXB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN15 BNXB PHIB PHI VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN16 X X_N BNXC VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN17 BNXC PHIB PHI VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP24 X_N X PHIB VDD sg13_lv_pmos w=0.15u l=0.14u ng=1 m=1
XN18 X_N X BNXNA VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN19 BNXNA PHIB PHI VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN20 X_N X BNXNB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN21 BNXNB PHIB PHI VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN22 X_N X BNXNC VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN23 BNXNC PHIB PHI VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ends
