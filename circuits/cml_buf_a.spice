* cml_buf_a: buffer A. Isolates the tank and drives the sampler and its dummy (about 50 fF a side).
* Ports: VDD VSS INP INN OUTP OUTN IB (IB: the bias's V/R current IVR1, 20 - 31 uA over the corners).
* Sizes from A = I_tail * R_L (76 IB * 195 ohm = 0.37 V at tt; the held amplitude is a little more,
* 0.39 - 0.45 V, from the tail's 2f current and the sampler's hold) and f3db = 1/(2 pi R_L C_out)
* >= 9.76 GHz (12.3 GHz at tt with the sampler and dummy).
* Note: pfet pair with res_high_po loads to VSS, hard-switched by the tank's 1.0 - 1.2 V diff pk, so
* the output swing is the tail current steered through R_L: I_tail * R_L = 76 (VMID/R_vr) R_L, a
* resistor ratio times VMID = (17/36) VDD, so the swing follows the supply (+-5 % over 1.71 - 1.89 V).
* The outputs sit near VSS (common mode I_tail R_L / 2 = 0.18 V) so that the sampler's nfet
* switches get about 1.5 V of drive. Inputs are AC-coupled by MIM, so any tank common mode from
* 0.6 to 1.0 V works. The gates sit at VB from a replica stack (a copy of the mirror diode over a
* copy of one pair device at its balanced density, fed IB): VB = VDD - V_SG,diode - V_SG,pair, so
* the tail's V_SD equals its diode's and the mirror ratio holds where VB is above VSS; where the
* two V_SG exceed VDD (ss, -40 C) VB rests near VSS and the tail keeps 0.44 V. The gates may swing
* below VSS: no junction on them. Input load on the tank: about 40 fF a side (C_c = 167 fF in
* series with about 45 fF of gate and R_b parasitic). With IB = 0 the tail and the replica are off
* and both outputs rest at VSS.
.subckt cml_buf_a VDD VSS INP INN OUTP OUTN IB
* tail: IB x 2 into a pfet diode, x 38 to the tail; the gates' bias VB from a replica stack
xmb IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; diode for IB (20 - 31 uA over corners); L = 1 for mirror accuracy
xmn pd IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2 units: 2 IB into the pfet diode; L = 1: its drain sits 0.4 V above xmb's
xmpd pd pd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 ; lvt diode at 2 IB: V_SG 0.5 - 0.85 V, so the tail keeps its headroom; L = 0.5 against channel-length modulation
xmt tail pd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=456 l=0.5 nf=76 ad=66.12 as=67.86 pd=478 ps=490.6 ; 38 units of xmpd: I_t = 76 IB = 1.9 mA at tt
* switching pair
xm1 OUTN GP tail VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 ; carries I_tail at 1 - 1.3 V of drive when switched; no wider, its caps load OUTN
xm2 OUTP GN tail VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 ; matched to xm1
* loads
xrl1 OUTN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.16 ; R_L = 59 head + 136 body = 195 ohm; wide so the head is small
xrl2 OUTP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.16 ; matched to xrl1
* AC coupling from the tank and gate bias
xcc1 INP GP sky130_fd_pr__cap_mim_m3_1 w=9 l=9 ; C_c = 167 fF, about 4 x the gate: 0.8 of the tank swing reaches the gate
xcc2 INN GN sky130_fd_pr__cap_mim_m3_1 w=9 l=9 ; matched to xcc1
xrb1 VB GP VSS sky130_fd_pr__res_high_po w=0.35 l=20 ; R_b = 20 kohm: high-pass at 40 MHz with C_c + C_g, far below f_vco
xrb2 VB GN VSS sky130_fd_pr__res_high_po w=0.35 l=20 ; matched to xrb1
xnr VB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 unit: IB into the replica stack
xr1 rb1 rb1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; replica of xmpd at its density: V_SG of the mirror diode
xr2 VB VB rb1 VDD sky130_fd_pr__pfet_01v8 w=0.79 l=0.15 nf=1 ad=0.2291 as=0.2291 pd=2.16 ps=2.16 ; replica of one pair device at the pair's balanced density (I_t/2 on 30 um): its V_SG
xcb VB VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 210 fF holds VB against the gates' common-mode kick (the replica is 1/g_m of a few kohm)
* wire load
cw1 OUTP VSS 15f
* wire load
cw2 OUTN VSS 15f
* wire load
cw3 GP VSS 5f
* wire load
cw4 GN VSS 5f
* wire load
cw5 tail VSS 5f
.ends cml_buf_a
