* XM1 calls a model that is neither a kit device nor defined here
.subckt stray D1 G S VSS
XM1 D1 G S VSS nokit_nmos w=1.4u l=0.13u
.ends stray
