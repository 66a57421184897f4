* an include the deck form does not take
.include models.lib
.subckt inc D1 G S VSS
XM1 D1 G S VSS sg13_lv_nmos w=1.4u l=0.13u
.ends inc
