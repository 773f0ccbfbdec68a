* lpf (behavioural): ideal R = 10 kOhm, C1 = 30 pF, C2 = 1.2 pF; PRESET ties VT to VMID by 1 kOhm.
.subckt lpf VT VSS PRESET VMID
r1 VT n1 10k
c1 n1 VSS 30p
c2 VT VSS 1.2p
sp VT VMID PRESET VSS bh_sw
.ends lpf
