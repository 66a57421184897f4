* a pair on the plain substrate, already in the kit's element letters
.subckt pair_plain D1 D1P G S VSS
MM1 D1 G S VSS sg13_lv_nmos w=4.2u l=0.13u ng=3
MM1P D1P G S VSS sg13_lv_nmos w=1.4u
+ l=0.13u ng=1
.ends pair_plain
