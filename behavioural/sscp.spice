* sscp (behavioural): I into VT = g_m (SP - SN) while PULSE and EN; g_m = 128 uA/V, /1.10 with GM31.
.subckt sscp VDD VSS SP SN PULSE EN GM31 VT IB
rib IB VSS 10k
bcp VSS VT I = 128e-6*(1 - u(V(GM31)-0.9)*0.0909)*(V(SP)-V(SN))*u(V(PULSE)-0.9)*u(V(EN)-0.9)
.ends sscp
