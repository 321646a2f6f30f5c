* bl_nand2_b: Boost Logic NAND2, boosts on PHIB
* Written by benches/sizing/write_variants.py (.venv/bin/python benches/sizing/write_variants.py o_fam12); do not edit.
.subckt bl_nand2_b A A_N B B_N Y Y_N PHI PHIB VLH VLL VDD VSS
* LOGIC STAGE, Y RAIL
XP1 YI1 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP2 YI1 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP3 YI1 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP4 YI1 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP5 YI1 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP6 YI1 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP7 YI1 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP8 YI1 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP9 YI1 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP10 YI1 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP11 YI1 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP12 YI1 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP13 Y A YI1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP14 Y A YI1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP15 Y B YI1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP16 Y B YI1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN1 YI2 PHI VLL VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN2 YI2 PHI VLL VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN3 YI2 PHI VLL VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN4 YI2 PHI VLL VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN5 YI2 PHI VLL VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN6 YI2 PHI VLL VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN7 YI3 A YI2 VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN8 Y B YI3 VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
* LOGIC STAGE, Y_N RAIL
XP17 Y_NI4 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP18 Y_NI4 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP19 Y_NI4 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP20 Y_NI4 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP21 Y_NI4 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP22 Y_NI4 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP23 Y_NI4 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP24 Y_NI4 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP25 Y_NI4 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP26 Y_NI4 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP27 Y_NI4 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP28 Y_NI4 PHIB VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP29 Y_NI5 A_N Y_NI4 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP30 Y_N B_N Y_NI5 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP31 Y_NI6 A_N Y_NI4 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP32 Y_N B_N Y_NI6 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN9 Y_NI7 PHI VLL VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN10 Y_NI7 PHI VLL VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN11 Y_NI7 PHI VLL VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN12 Y_NI7 PHI VLL VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN13 Y_NI7 PHI VLL VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN14 Y_NI7 PHI VLL VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN15 Y_N A_N Y_NI7 VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XN16 Y_N B_N Y_NI7 VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
* BOOST STAGE
XP33 Y Y_N PHIB VDD sg13_lv_pmos w=0.15u l=0.14u ng=1 m=1
XN17 Y Y_N BNYA VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN18 BNYA PHIB PHI VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN19 Y Y_N BNYB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN20 BNYB PHIB PHI VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN21 Y Y_N BNYC VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN22 BNYC PHIB PHI VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP34 Y_N Y PHIB VDD sg13_lv_pmos w=0.15u l=0.14u ng=1 m=1
XN23 Y_N Y BNYNA VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN24 BNYNA PHIB PHI VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN25 Y_N Y BNYNB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN26 BNYNB PHIB PHI VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN27 Y_N Y BNYNC VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN28 BNYNC PHIB PHI VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ends
