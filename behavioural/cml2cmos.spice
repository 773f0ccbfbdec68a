* cml2cmos (behavioural): OUT = 0 / 1.8 V by the sign of INP - INN, 30 ps edges.
.subckt cml2cmos VDD VSS INP INN OUT IB
rib IB VSS 10k
bd ind VSS V = V(INP) - V(INN)
aad [ind] [d] bh_adcd
aout [d] [OUT] bh_dac
.ends cml2cmos
