* a MOS with three nodes
.subckt short_mos D1 G S
XM1 D1 G S sg13_lv_nmos w=1.4u l=0.13u
.ends short_mos
