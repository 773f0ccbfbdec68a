* fll_cp (behavioural): 150 uA; UP sinks from VT (raises f), DN sources into VT.
.subckt fll_cp VDD VSS UP DN EN VT IB
rib IB VSS 10k
bcp VSS VT I = 150e-6*u(V(EN)-0.9)*(u(V(DN)-0.9) - u(V(UP)-0.9))
.ends fll_cp
