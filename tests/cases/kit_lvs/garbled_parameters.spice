* a parameter sits between the nodes
.subckt mixed D1 G S VSS
XM1 D1 G w=1.4u S VSS sg13_lv_nmos l=0.13u
.ends mixed
