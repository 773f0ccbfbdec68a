* vco (behavioural): quadrature integrator x' = -w y, y' = w x with amplitude control,
* f = f0 - fstep*band - kv*(VT - 0.85 V) in GHz; f falls as VT rises (as in the transistor vco).
* TP/TN = 0.8 V +- 0.6 V * x: 1.2 V diff pk. Band code k = 8 B3 + 4 B2 + 2 B1 + B0.
.subckt vco VDD VSS TP TN VT B3 B2 B1 B0 IB VS1 VS2 VS3
rib IB VSS 10k
bband band VSS V = 8*u(V(B3)-0.9) + 4*u(V(B2)-0.9) + 2*u(V(B1)-0.9) + u(V(B0)-0.9)
bf fghz VSS V = 5.12 - 0.045*V(band) - 0.1*(V(VT)-0.85)
bx VSS x I = 1e-12*(-6.283185307e9*V(fghz)*V(y) + 2e9*(1 - V(x)*V(x) - V(y)*V(y))*V(x))
by VSS y I = 1e-12*( 6.283185307e9*V(fghz)*V(x) + 2e9*(1 - V(x)*V(x) - V(y)*V(y))*V(y))
cx x VSS 1p
cy y VSS 1p
ikick VSS x PULSE(0 1m 0 1p 1p 20p 1)
btp TP VSS V = 0.8 + 0.6*V(x)
btn TN VSS V = 0.8 - 0.6*V(x)
rvt VT VSS 1e12
.ends vco
