* cml_buf_a: buffer A. Isolates the tank and drives the sampler and its dummy (about 70 fF a side).
* Ports: VDD VSS INP INN OUTP OUTN IB (IB: 25 uA V/R current sourced in by the bias).
* Sizes from A = I_tail * R_L (1.8 mA * 195 ohm = 0.35 V, 0.42 V peak with the tail node's 2f current,
* 0.395 V held) and f3db = 1/(2 pi R_L C_out) >= 9.76 GHz.
* Note: pfet pair with res_high_po loads to VSS, hard-switched by the tank's 1.0-1.5 V diff pk, so the
* output swing is the tail current steered through R_L: I_tail * R_L, a resistor ratio with the bias's
* V/R current. The outputs sit near VSS (common mode I_tail R_L / 2 = 0.2 V) so that the sampler's
* nfet switches see 1.5 V of gate drive (R_on * Cs of 4 ps; pfet switches at VDD - 0.2 V would need
* three times the width and load this stage beyond its pole). Inputs are AC-coupled by MIM, so any
* tank common mode from 0.6 to 1.0 V works; gates sit at VB = 0.1 VDD (they may swing below VSS: no junction on them) from a resistor divider.
* Input load on the tank: about 40 fF a side (C_c = 167 fF in series with about 45 fF of gate and
* R_b parasitic). With IB = 0 the tail is off and both outputs rest at VSS.
.subckt cml_buf_a VDD VSS INP INN OUTP OUTN IB
* tail: IB x 2 into a pfet diode, x 38 to the tail
xmb IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; diode for IB = 25 uA; L = 0.5 for mirror accuracy
xmn pd IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 units: 50 uA into the pfet diode
xmpd pd pd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; lvt diode at 50 uA: V_SG about 0.65 V, so the tail keeps its headroom
xmt tail pd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=304 l=0.35 nf=76 ad=44.08 as=45.24 pd=326 ps=334.6 ; 38 units of xmpd: 1.9 mA tail, saturated down to 0.25 V
* switching pair
xm1 OUTN GP tail VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 ; carries 1.9 mA at 1.3 V of drive when switched; no wider, its caps load OUTN
xm2 OUTP GN tail VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 ; matched to xm1
* loads
xrl1 OUTN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.16 ; R_L = 59 head + 136 body = 195 ohm; wide so the head is small
xrl2 OUTP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.16 ; matched to xrl1
* AC coupling from the tank and gate bias
xcc1 INP GP sky130_fd_pr__cap_mim_m3_1 w=9 l=9 ; C_c = 167 fF, about 4 x the gate: 0.8 of the tank swing reaches the gate
xcc2 INN GN sky130_fd_pr__cap_mim_m3_1 w=9 l=9 ; matched to xcc1
xrb1 VB GP VSS sky130_fd_pr__res_high_po w=0.35 l=20 ; R_b = 20 kohm: high-pass at 40 MHz with C_c + C_g, far below f_vco
xrb2 VB GN VSS sky130_fd_pr__res_high_po w=0.35 l=20 ; matched to xrb1
xrd1 VDD VB VSS sky130_fd_pr__res_high_po w=0.35 l=135 ; VB = 0.1 VDD (0.18 V at tt): 0.5 V across the tail device
xrd2 VB VSS VSS sky130_fd_pr__res_high_po w=0.35 l=15 ; divider current 12 uA
xcb VB VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 210 fF holds VB against the gates' common-mode kick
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
