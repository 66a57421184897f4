* the .ends is missing
.subckt open_cell D1 G S VSS
XM1 D1 G S VSS sg13_lv_nmos w=1.4u l=0.13u
