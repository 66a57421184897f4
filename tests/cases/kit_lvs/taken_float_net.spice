* a cell that already has a net named NBL_FLOAT
.subckt taken D1 G S VSS VDD NBL_FLOAT
XM1 D1 G S VSS sg13_lv_nmos w=1.4u l=0.13u
XISO VSS VDD VSS isolbox w=10u l=8u
.ends taken
