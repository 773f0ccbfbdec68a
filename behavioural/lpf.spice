* lpf (behavioural): ideal R = 6 kOhm, C1 = 60 pF, C2 = 3.4 pF (standing in for the oscillator's
* varactor branch, which the behavioural vco lacks); PRESET ties VT to VMID by 100 ohm.
.subckt lpf VT VSS PRESET VMID
r1 VT n1 6k
c1 n1 VSS 60p
c2 VT VSS 3.4p
sp VT VMID PRESET VSS bh_sw
.ends lpf
