.SUBCKT inner A B
Rext_1 A B 1
.ENDS inner
.SUBCKT ind_pc LA LB VSS
X$1 LA LB inner
.ENDS ind_pc
