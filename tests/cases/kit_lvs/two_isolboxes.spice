* two isolated wells
.subckt twin_wells A B VSS VDD
XMA A A VSS VSS sg13_lv_nmos w=1u l=0.13u
XMB B B VSS VSS sg13_lv_nmos w=1u l=0.13u
XISOA VSS VDD VSS isolbox w=10u l=8u
XISOB VSS VDD VSS isolbox w=10u l=8u
.ends twin_wells
