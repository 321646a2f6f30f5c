* bl_mux2_a: Boost Logic two-input multiplexer, boosts on PHI
* Written by benches/sizing/write_variants.py (.venv/bin/python benches/sizing/write_variants.py b2_hdrain); do not edit.
.subckt bl_mux2_a A0 A0_N A1 A1_N S S_N X X_N PHI PHIB VLH VLL VDD VSS
* LOGIC STAGE, X RAIL
XP1 XU1A1 S_N VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP2 XU1A2 A1_N XU1A1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP3 X PHI XU1A2 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1 as=0.204p ad=0.114p ps=1.88u pd=0.98u
XP4 XU1B1 S_N VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP5 XU1B2 A1_N XU1B1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP6 X PHI XU1B2 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1 as=0.204p ad=0.114p ps=1.88u pd=0.98u
XP7 XU1C1 S_N VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP8 XU1C2 A1_N XU1C1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP9 X PHI XU1C2 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1 as=0.204p ad=0.114p ps=1.88u pd=0.98u
XP10 XU2A1 S VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP11 XU2A2 A0_N XU2A1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP12 X PHI XU2A2 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1 as=0.204p ad=0.114p ps=1.88u pd=0.98u
XP13 XU2B1 S VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP14 XU2B2 A0_N XU2B1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP15 X PHI XU2B2 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1 as=0.204p ad=0.114p ps=1.88u pd=0.98u
XP16 XU2C1 S VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP17 XU2C2 A0_N XU2C1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP18 X PHI XU2C2 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1 as=0.204p ad=0.114p ps=1.88u pd=0.98u
XN1 X PHIB XD1A0 VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN2 XD1A0 A1_N XD1A1 VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN3 XD1A1 S VLL VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN4 X PHIB XD2A0 VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN5 XD2A0 A0_N XD2A1 VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN6 XD2A1 S_N VLL VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
* LOGIC STAGE, X_N RAIL
XP19 X_NU1A1 S_N VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP20 X_NU1A2 A1 X_NU1A1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP21 X_N PHI X_NU1A2 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1 as=0.204p ad=0.114p ps=1.88u pd=0.98u
XP22 X_NU1B1 S_N VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP23 X_NU1B2 A1 X_NU1B1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP24 X_N PHI X_NU1B2 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1 as=0.204p ad=0.114p ps=1.88u pd=0.98u
XP25 X_NU1C1 S_N VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP26 X_NU1C2 A1 X_NU1C1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP27 X_N PHI X_NU1C2 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1 as=0.204p ad=0.114p ps=1.88u pd=0.98u
XP28 X_NU2A1 S VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP29 X_NU2A2 A0 X_NU2A1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP30 X_N PHI X_NU2A2 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1 as=0.204p ad=0.114p ps=1.88u pd=0.98u
XP31 X_NU2B1 S VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP32 X_NU2B2 A0 X_NU2B1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP33 X_N PHI X_NU2B2 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1 as=0.204p ad=0.114p ps=1.88u pd=0.98u
XP34 X_NU2C1 S VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP35 X_NU2C2 A0 X_NU2C1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP36 X_N PHI X_NU2C2 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1 as=0.204p ad=0.114p ps=1.88u pd=0.98u
XN7 X_N PHIB X_ND1A0 VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN8 X_ND1A0 A1 X_ND1A1 VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN9 X_ND1A1 S VLL VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN10 X_N PHIB X_ND2A0 VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN11 X_ND2A0 A0 X_ND2A1 VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN12 X_ND2A1 S_N VLL VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
* BOOST STAGE
XP37 X X_N PHI VDD sg13_lv_pmos w=0.15u l=0.14u ng=1 m=1
XN13 X X_N BNXA VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN14 BNXA PHI PHIB VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN15 X X_N BNXB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN16 BNXB PHI PHIB VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN17 X X_N BNXC VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN18 BNXC PHI PHIB VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP38 X_N X PHI VDD sg13_lv_pmos w=0.15u l=0.14u ng=1 m=1
XN19 X_N X BNX_NA VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN20 BNX_NA PHI PHIB VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN21 X_N X BNX_NB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN22 BNX_NB PHI PHIB VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN23 X_N X BNX_NC VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN24 BNX_NC PHI PHIB VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ends
