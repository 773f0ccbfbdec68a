* cml_buf_b: buffer B, isolates the tank and drives the divider chain (div23_cml #1) and div4_cml.
* Ports: VDD VSS INP INN OUTP OUTN IB (IB: 25 uA sourced into the block by the bias's V/R output).
* Sizes from the swing: I_tail * R_L = 2.0 mA * 252 ohm = 0.5 V pp a side, so outputs sit at
* VDD .. VDD - 0.5 V (CM VDD - 0.25 V); swing = (V/R)*80*R_L, a resistor ratio.
* Note: a resistor-loaded nfet pair, inputs AC-coupled by 98 fF MIMs and re-biased at VB
* (~1.1 V) through 21 kOhm, so the tank's common mode (0.6 - 1.0 V) does not matter and the tail
* keeps ~0.3 V. Input load on each tank node ~20 fF (98 fF in series with ~25 fF of gate).
* The 1.0 - 1.5 V pk diff tank swing switches the pair fully (limiting), so the output is a
* clipped 0.5 V pp a side at any band. No power-down port: with IB = 0 every device is off.
.subckt cml_buf_b VDD VSS INP INN OUTP OUTN IB
* bias: IB flows through rs into the diode md; VB = Vgs(md) + 25 uA * rs sits ~0.3 V above the tail's Vgs
xrs IB ndio VSS sky130_fd_pr__res_high_po w=0.35 l=8 ; 9 kOhm: VB - V(ndio) = 0.22 V, tail Vds ~0.3 V at balance
xmd ndio ndio VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.3 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; tail replica at 25 uA, same density as xmt (1:80)
xcb IB VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 200 fF: VB quiet against the tank's 2f common-mode ripple
* input coupling and re-bias
xci1 INP gp sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 98 fF >= 4x the pair's gate: 0.8 of the tank swing reaches the gate
xci2 INN gn sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; as xci1
xrb1 gp IB VSS sky130_fd_pr__res_high_po w=0.35 l=20 ; 21 kOhm: high-pass corner 60 MHz, far below f_vco
xrb2 gn IB VSS sky130_fd_pr__res_high_po w=0.35 l=20 ; as xrb1
* pair, loads, tail
xm1 OUTN gp tail VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; lvt for headroom; steers all 2.0 mA with 0.4 V in
xm2 OUTP gn tail VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; as xm1
xrl1 VDD OUTP VSS sky130_fd_pr__res_high_po w=2.85 l=0.825 ; 252 ohm: 2.0 mA x R_L = 0.5 V swing; pole with 60 fF at 10.5 GHz
xrl2 VDD OUTN VSS sky130_fd_pr__res_high_po w=2.85 l=0.825 ; as xrl1
xmt tail ndio VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=0.3 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4 ; 80 x md = 2.0 mA (88x drew 4.31 mW > 4.0); L = 0.3 for output resistance
* wire load
cw1 OUTP VSS 15f
* wire load
cw2 OUTN VSS 15f
* wire load
cw3 gp VSS 5f
* wire load
cw4 gn VSS 5f
* wire load
cw5 tail VSS 5f
.ends cml_buf_b
