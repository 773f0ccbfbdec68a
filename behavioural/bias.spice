* bias (behavioural): ideal currents into the blocks' IB diodes and ideal reference voltages.
.subckt bias VDD VSS EN IGM1 IGM2 IGM3 IGM4 IVR1 IVR2 IVR3 IVR4 IVR5 IVR6 IVR7 VMID VS1 VS2 VS3
ig1 VDD IGM1 25u
ig2 VDD IGM2 25u
iv1 VDD IVR1 25u
iv2 VDD IVR2 25u
iv3 VDD IVR3 25u
iv4 VDD IVR4 25u
iv5 VDD IVR5 25u
iv6 VDD IVR6 25u
iv7 VDD IVR7 25u
ig4 VDD IGM4 25u
ig3 VDD IGM3 25u
vmid VMID VSS 0.85
vs1 VS1 VSS 0.15
vs2 VS2 VSS 0.45
vs3 VS3 VSS 0.75
.ends bias
