* a pair in an isolated ring, as pairloom writes it
.subckt pair_iso D1 D1P G S VSS VDD
XM1 D1 G S VSS sg13_lv_nmos w=4.2u l=0.13u ng=3
XM1P D1P G S VSS sg13_lv_nmos w=1.4u l=0.13u ng=1
XISO VSS VDD VSS isolbox w=10u l=8u
.ends pair_iso
