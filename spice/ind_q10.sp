* lumped inductor of quality factor 10 at 2.4 GHz
.subckt ind_q10 a b l=1n
l1 a mid {l}
r1 mid b {2*3.14159265*2.4e9*l/10}
.ends ind_q10
