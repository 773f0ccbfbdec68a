* vco: the loop's LC oscillator, 4.45-5.13 GHz at tt in 16 bands; VT tunes within a band (f falls as VT rises).
* Ports: VDD VSS TP TN VT B3 B2 B1 B0 IB VS1 VS2 VS3.
* f = 1 / (2 pi sqrt(L_diff C_diff)), L_diff = 1.0 nH: C_diff = 0.96-1.31 pF over bands and VT; LSB ~19 fF diff (~42 MHz).
* Start-up: g_m,n + g_m,p >= 3 x 2/R_p, R_p = 300 ohm (f/4.77 GHz)^2 from the coil's Q = 10 (24.7 mS at 4.25 GHz).
* Block note. Complementary cross-coupled pairs reuse the tail current twice (swing up to ~V_tail) and hold
* the tank common mode near V_GS,n (~0.61 V at tt); lvt pairs leave the pfet tail ~0.4 V at 1.71 V. The tail
* is mirrored from the current the bias sources into IB: nfet diode at IB, x4 nfet into a pfet diode, x45
* pfet tail (x40 less the tail's lower V_SD), so I_tail = 160 x IB (4 mA at 25 uA). The amplitude is current-limited, (4/pi) I_tail R_p,eff:
* 1.0 V pk in the lowest band at ss needs I_tail >= ~4 mA there, i.e. an IB that does not fall at ss.
* Coarse: 4-bit binary bank, each bit MIM-nfet-MIM across the tank; Bk = 1 puts the bit's capacitor in, so
* band code k = 8B3+4B2+2B1+B0 LOWERS f as k rises (code 0 = highest band, code 15 = lowest). The bit's two
* inner nodes sit at Bk_bar through 20 kohm: 0 V when on, VDD when off (switch held off, junctions reverse
* biased, no static current). Fine: three nfet inversion-mode varactor slices a side, gates AC-coupled to the
* tank by MIM (C_c = 5 C_var,max), gates at VT through R_b (R_b (C_c + C_var) pole >= 46 MHz), source/drain at
* VS1/VS2/VS3 from the bias's replica (0.07/0.32/0.64 V at tt; VS1 rests near 0 V, so the low slice is the
* widest). Each slice's C-V is smeared over ~1 V of VT by the ~0.5 V gate swing, so the sum is a bell: |K_v|
* peaks at VT ~0.85 and falls ~20-35 % by 0.57 and 1.13 V. C rises as VT rises, so f falls.
* Power-down: IB = 0 turns the tail off and nothing oscillates; the bank and varactors draw no DC current.
.subckt vco VDD VSS TP TN VT B3 B2 B1 B0 IB VS1 VS2 VS3
* --- tail bias: IB (25 uA in) -> 100 uA -> 4 mA
xmi IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; diode for the 25 uA from the bias; L = 1 for matching
xmm pb IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 ; x4 of xmi: 100 uA into the pfet diode
xmd pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; pfet diode, 100 uA; unit of the x45 tail
xmt tail pb VDD VDD sky130_fd_pr__pfet_01v8 w=450 l=0.5 nf=90 ad=65.25 as=66.7 pd=476.1 ps=486.7 ; tail 4 mA = 45 x xmd (x40 gave 3.55 mA: V_SD 0.4 V here vs 0.9 V on the diode); L = 0.5 for r_o and 1/f
xcpb pb VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 0.8 pF: filters the mirror gate (noise of xmd, xmm)
xctl tail VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; 0.45 pF: holds the tail at 2f so the swing is symmetric
* --- cross-coupled core
xmp1 TP TN tail VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2 ; 2 mA at V_SG ~0.7 V, g_m ~ 11 mS at balance; lvt for tail headroom; L = 0.35 is lvt's minimum
xmp2 TN TP tail VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2 ; pair of xmp1
xmn1 TP TN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 ; 2 mA at V_GS ~0.72 V, g_m ~ 22 mS at balance (sum 33 mS >= 24.7); sets the tank common mode
xmn2 TN TP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 ; pair of xmn1
xcfp TP VSS sky130_fd_pr__cap_mim_m3_1 w=20.4 l=20.4 ; fixed: puts band 0 at 5.12 GHz (VT = 0.4)
xcfn TN VSS sky130_fd_pr__cap_mim_m3_1 w=20.4 l=20.4 ; fixed, TN side
* --- fine tuning: three varactor slices a side
xcc1p TP g1p sky130_fd_pr__cap_mim_m3_1 w=20.7 l=20.7 ; C_c ~ 860 fF = 5 C_var,max (slice 1)
xcc1n TN g1n sky130_fd_pr__cap_mim_m3_1 w=20.7 l=20.7 ; as xcc1p
xv1p VS1 g1p VS1 VSS sky130_fd_pr__nfet_01v8 w=18 l=1 nf=6 ad=2.61 as=3.48 pd=19.74 ps=26.32 ; C_var 60-170 fF; weight 1.5: holds K_v up at the low end of the window (VS1 clamps near 0)
xv1n VS1 g1n VS1 VSS sky130_fd_pr__nfet_01v8 w=18 l=1 nf=6 ad=2.61 as=3.48 pd=19.74 ps=26.32 ; as xv1p
xrb1p g1p VT VSS sky130_fd_pr__res_high_po w=0.69 l=4.5 ; R_b ~ 2.9 k: 1/(2 pi R_b (C_c + C_var)) ~ 46 MHz at ss
xrb1n g1n VT VSS sky130_fd_pr__res_high_po w=0.69 l=4.5 ; as xrb1p
xcc2p TP g2p sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2 ; C_c ~ 80 fF >= 5 C_var,max (slice 2)
xcc2n TN g2n sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2 ; as xcc2p
xv2p VS2 g2p VS2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; C_var 5-14 fF; weight 0.125: with VS1 clamped near 0 V the outer slices already overlap at VMID
xv2n VS2 g2n VS2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; as xv2p
xrb2p g2p VT VSS sky130_fd_pr__res_high_po w=0.35 l=30 ; R_b ~ 29 k: pole ~ 50 MHz at ss
xrb2n g2n VT VSS sky130_fd_pr__res_high_po w=0.35 l=30 ; as xrb2p
xcc3p TP g3p sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2 ; C_c ~ 590 fF = 5 C_var,max (slice 3)
xcc3n TN g3n sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2 ; as xcc3p
xv3p VS3 g3p VS3 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 ; C_var 40-115 fF; weight 1.0: holds K_v up at the high end of the window
xv3n VS3 g3n VS3 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 ; as xv3p
xrb3p g3p VT VSS sky130_fd_pr__res_high_po w=0.69 l=7 ; R_b ~ 4.3 k: pole ~ 46 MHz at ss
xrb3n g3n VT VSS sky130_fd_pr__res_high_po w=0.69 l=7 ; as xrb3p
xcs1 VS1 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF: returns the slices' 2f current locally
xcs2 VS2 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; as xcs1
xcs3 VS3 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; as xcs1
* --- coarse bank: bit k = MIM (TP) - nfet switch - MIM (TN), weight 2^k
xi0p b0b B0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; bit inverter: drives 20 k loads only
xi0n b0b B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; bit inverter
xc0p TP a0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7 ; LSB ~44 fF a side: ~19 fF diff through the switch, ~42 MHz a code at 4.7 GHz
xc0n TN c0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7 ; LSB, TN side
xs0 a0 B0 c0 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; R_on ~ 20 ohm: Q of the bit ~ 80 at 4.3 GHz (switch loss cost 8% of the ss amplitude at half this width)
xr0a a0 b0b VSS sky130_fd_pr__res_high_po w=0.35 l=20 ; 20 k to Bk_bar: DC of the bit's inner node
xr0c c0 b0b VSS sky130_fd_pr__res_high_po w=0.35 l=20 ; as xr0a
xi1p b1b B1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; bit inverter
xi1n b1b B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; bit inverter
xc1p TP a1 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=9.4 ; 2 x LSB
xc1n TN c1 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=9.4 ; 2 x LSB
xs1 a1 B1 c1 VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 ; 2 x LSB switch, same Q
xr1a a1 b1b VSS sky130_fd_pr__res_high_po w=0.35 l=20 ; 20 k bias
xr1c c1 b1b VSS sky130_fd_pr__res_high_po w=0.35 l=20 ; 20 k bias
xi2p b2b B2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; bit inverter
xi2n b2b B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; bit inverter
xc2p TP a2 sky130_fd_pr__cap_mim_m3_1 w=9.4 l=9.4 ; 4 x LSB
xc2n TN c2 sky130_fd_pr__cap_mim_m3_1 w=9.4 l=9.4 ; 4 x LSB
xs2 a2 B2 c2 VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 ; 4 x LSB switch
xr2a a2 b2b VSS sky130_fd_pr__res_high_po w=0.35 l=20 ; 20 k bias
xr2c c2 b2b VSS sky130_fd_pr__res_high_po w=0.35 l=20 ; 20 k bias
xi3p b3b B3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; bit inverter
xi3n b3b B3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; bit inverter
xc3p TP a3 sky130_fd_pr__cap_mim_m3_1 w=9.4 l=18.8 ; 8 x LSB
xc3n TN c3 sky130_fd_pr__cap_mim_m3_1 w=9.4 l=18.8 ; 8 x LSB
xs3 a3 B3 c3 VSS sky130_fd_pr__nfet_01v8 w=128 l=0.15 nf=32 ad=18.56 as=19.72 pd=137.3 ps=145.9 ; 8 x LSB switch
xr3a a3 b3b VSS sky130_fd_pr__res_high_po w=0.35 l=20 ; 20 k bias
xr3c c3 b3b VSS sky130_fd_pr__res_high_po w=0.35 l=20 ; 20 k bias
* --- estimated wiring
cwtp TP VSS 15f ; wire load
cwtn TN VSS 15f ; wire load
cwtl tail VSS 5f ; wire load
cwg1p g1p VSS 5f ; wire load
cwg1n g1n VSS 5f ; wire load
cwg2p g2p VSS 5f ; wire load
cwg2n g2n VSS 5f ; wire load
cwg3p g3p VSS 5f ; wire load
cwg3n g3n VSS 5f ; wire load
cwa0 a0 VSS 5f ; wire load
cwc0 c0 VSS 5f ; wire load
cwa1 a1 VSS 5f ; wire load
cwc1 c1 VSS 5f ; wire load
cwa2 a2 VSS 5f ; wire load
cwc2 c2 VSS 5f ; wire load
cwa3 a3 VSS 5f ; wire load
cwc3 c3 VSS 5f ; wire load
.ends vco
