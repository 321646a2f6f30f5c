* bl_buf_a with banks of headers and footers that its Logic stacks share, for the generator's tests
.subckt bl_buf_a A A_N X X_N PHI PHIB VLH VLL VDD VSS
XP1 XH PHI VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP2 XH PHI VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP3 X A_N XH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN1 XF PHIB VLL VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN2 XF PHIB VLL VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN3 X A_N XF VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XP4 X_NH PHI VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP5 X_NH PHI VLH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP6 X_N A X_NH VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XN4 X_NF PHIB VLL VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN5 X_NF PHIB VLL VSS sg13_lv_nmos w=0.50u l=0.30u ng=1 m=1
XN6 X_N A X_NF VSS sg13_lv_nmos w=0.50u l=0.25u ng=1 m=1
XP7 X X_N PHI VDD sg13_lv_pmos w=0.15u l=0.14u ng=1 m=1
XN7 X X_N BX VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 m=1
XN8 BX PHI PHIB VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP8 X_N X PHI VDD sg13_lv_pmos w=0.15u l=0.14u ng=1 m=1
XN9 X_N X BXN VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 m=1
XN10 BXN PHI PHIB VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ends
