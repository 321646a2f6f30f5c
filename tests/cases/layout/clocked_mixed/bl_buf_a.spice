* bl_buf_a: clocked boost stacks of unequal length in PMOS and NMOS, boosts on PHI
.subckt bl_buf_a A A_N X X_N PHI PHIB VLH VLL VDD VSS
* LOGIC STAGE, X RAIL: TWO HEADERS
XP1 N1 A_N VLH VDD sg13_lv_pmos w=0.50u l=0.20u ng=1 m=1
XP2 N1 PHI N1B VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
XP2B X PHI N1B VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
XN2 X PHIB M1 VSS sg13_lv_nmos w=0.30u l=0.40u ng=1 m=1
XN1 M1 A_N VLL VSS sg13_lv_nmos w=0.15u l=0.20u ng=1 m=1
* LOGIC STAGE, X_N RAIL: TWO HEADERS
XP4 N2 A VLH VDD sg13_lv_pmos w=0.50u l=0.20u ng=1 m=1
XP3 N2 PHI N2B VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
XP3B X_N PHI N2B VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
XN3 X_N PHIB M2 VSS sg13_lv_nmos w=0.30u l=0.40u ng=1 m=1
XN4 M2 A VLL VSS sg13_lv_nmos w=0.15u l=0.20u ng=1 m=1
* BOOST STAGE: PMOS ONE ON THE OUTPUT AND TWO CLOCKED, NMOS TWO ON THE OUTPUT AND ONE CLOCKED
XP5 X X_N P5 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XP7 P5 PHIB P7 VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XP7B P7 PHIB PHI VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XP6 X_N X P6 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XP8 P6 PHIB P8 VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XP8B P8 PHIB PHI VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XN5 X X_N N5 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN5B N5 X_N N5B VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN7 N5B PHI PHIB VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XN6 X_N X N6 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN6B N6 X N6B VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN8 N6B PHI PHIB VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
.ends
