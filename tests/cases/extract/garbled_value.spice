.SUBCKT ind_pc LB LA sub!
X$1 LA LB sub! inductor w=5e-06 s=2.097e-06 d=6.0026e-05 nr_r=2
Cext_1 LA LB nan?f
.ENDS ind_pc
