* bl_nand2_a: Boost Logic NAND2, boosts on PHI
* Written by benches/sizing/write_variants.py (.venv/bin/python benches/sizing/write_variants.py o_shh3); do not edit.
.subckt bl_nand2_a A A_N B B_N Y Y_N PHI PHIB VLH VLL VDD VSS
* LOGIC STAGE, Y RAIL
XP1 YU1A1 A VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP2 Y PHI YU1A1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP3 YU1B1 A VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP4 Y PHI YU1B1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP5 YU1C1 A VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP6 Y PHI YU1C1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP7 YU2A1 B VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP8 Y PHI YU2A1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP9 YU2B1 B VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP10 Y PHI YU2B1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP11 YU2C1 B VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP12 Y PHI YU2C1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN1 Y PHIB YD1A0 VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN2 YD1A0 B YD1A1 VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN3 YD1A1 A VLL VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
* LOGIC STAGE, Y_N RAIL
XP13 Y_NU1A1 A_N VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP14 Y_NU1A2 B_N Y_NU1A1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP15 Y_N PHI Y_NU1A2 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP16 Y_NU1B1 A_N VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP17 Y_NU1B2 B_N Y_NU1B1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP18 Y_N PHI Y_NU1B2 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP19 Y_NU1C1 A_N VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP20 Y_NU1C2 B_N Y_NU1C1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP21 Y_N PHI Y_NU1C2 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN4 Y_N PHIB Y_ND1A0 VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN5 Y_ND1A0 A_N VLL VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN6 Y_N PHIB Y_ND2A0 VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN7 Y_ND2A0 B_N VLL VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
* BOOST STAGE
XP22 Y Y_N PHI VDD sg13_lv_pmos w=0.15u l=0.14u ng=1 m=1
XN8 Y Y_N BNYA VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN9 BNYA PHI PHIB VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN10 Y Y_N BNYB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN11 BNYB PHI PHIB VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN12 Y Y_N BNYC VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN13 BNYC PHI PHIB VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP23 Y_N Y PHI VDD sg13_lv_pmos w=0.15u l=0.14u ng=1 m=1
XN14 Y_N Y BNY_NA VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN15 BNY_NA PHI PHIB VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN16 Y_N Y BNY_NB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN17 BNY_NB PHI PHIB VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN18 Y_N Y BNY_NC VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN19 BNY_NC PHI PHIB VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ends
