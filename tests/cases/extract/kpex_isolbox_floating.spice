* an isolbox whose nBuLay terminal KLayout-PEX left on a net of its own
.SUBCKT ring_small VDD VSS
X$1 VSS \$I2 VSS isolbox w=2.91e-05 l=1.282e-05
Cext_1 VDD VSS 0.0120f
.ENDS ring_small
