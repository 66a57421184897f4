.SUBCKT ind_pc LB LA sub!
Traceback (most recent call last):
X$1 LA LB sub! inductor w=5e-06 s=2.097e-06 d=6.0026e-05 nr_r=2
.ENDS ind_pc
