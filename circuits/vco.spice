* vco: the loop's LC oscillator, 4.41-5.17 GHz at tt in 16 bands; VT tunes within a band (f falls as VT rises).
* Ports: VDD VSS TP TN VT B3 B2 B1 B0 IB VS1 VS2 VS3 (VS1 and VS3 are not used inside: see Fine).
* f = 1 / (2 pi sqrt(L_diff C_diff)), L_diff = 1.0 nH: C_diff = 0.95-1.31 pF over bands and VT; LSB ~19 fF diff (~36-53 MHz).
* Amplitude (current-limited): A = k (4/pi) I_tail R_p, R_p = 300 ohm (f/4.77 GHz)^2 from the coil's Q = 10, k ~0.8 hot
* (varactor and switch loss) to ~1.05 cold; start-up g_m,n + g_m,p >= 3 x 2/R_p (24.7 mS at 4.25 GHz).
* Block note. Complementary cross-coupled pairs reuse the tail current twice and hold the tank common mode
* near V_GS,n (~0.6 V). Tail: I_ref = 2/3 IB (IB = the bias's constant-gm IGM3, 16.4-40.7 uA, least at ss/-40 C)
* + I_x = V_GS/R_x (a self-biased V_GS/R loop in this cell, started by IB, largest where IB is least), so I_ref
* falls to ~0.71 of tt at ss/-40 C instead of 0.67, and holds ~0.94 at ss/125 C; tail = 148 I_ref + code-scaled
* segments (bits 0-3 add 3, 6, 16, 24 units of 2.5 um): I_tail ~ C_tank, so A is about flat over the bands (R_p ~ f^2
* ~ 1/C), and the low bands get the current they need without it being spent in the lock band (3.4 mA at code 0,
* 4.4 at code 15, tt; bit 2 is 4 units over binary for codes 12-15, where the on switches lose most at 125 C).
* A still spreads 1.03-1.29 V over the corners (lock band, ss/-40 C to ff/125 C); Fine is sized so K_v does not follow it.
* Coarse: 4-bit binary bank, each bit MIM-nfet-MIM across the tank; Bk = 1 puts the bit's capacitor in, so
* band code k = 8B3+4B2+2B1+B0 LOWERS f as k rises (code 0 = highest band, code 15 = lowest). The bit's two
* inner nodes sit at Bk_bar through 20 kohm: 0 V when on, VM = VDD/2 when off (RV-8: at VDD they swung to ~2.4 V
* against the 0 V gate at ff; at VM they swing ~0.35-1.5 V, so |V_GD|, |V_GS|, |V_DS| stay within VDD + 0.1 V,
* 1.94 V at most (ff/-40 C) against the 1.98 V rating; the largest is the on switch's V_GS, VDD plus the inner
* nodes' 2f dip below 0 V).
* Fine: three nfet inversion-mode varactor slices a side, gates AC-coupled to the tank by MIM C_c (~1 pF), gates at
* VT through R_b (R_b (C_c + C_var) pole >= 40 MHz at every corner), each slice's source/drain at a level that
* follows its own device's threshold at every corner, held by its own MIM (10 / 2 / 10 pF) against the slices'
* channel charge: slice 2 (small, standard) at VS2 = VMID - V_GS,replica from the bias (C-V centre at VMID);
* slice 1 (lvt) at VS1X = VC1 - V_GS,lvt(xf1) and slice 3 (standard) at VS3X = VC3 - V_GS,n(xf3), followers in
* this cell with VC1 = 0.25 VDD and VC3 = 0.825 VDD taps of the VM divider: VS1X = VS2 - 0.20-0.23 V (0.04 V
* at ss/-40 C, near the follower's floor), VS3X = VS2 + 0.39-0.47 V over the corners (tt: 0.11 / 0.32 / 0.75 V).
* Why (K_v over corners): the gate swing a ~ 0.85 A/2 (0.44-0.56 V) smears each slice's C-V over ~2a of VT. A slice
* whose C-V centre lies well within a of VT gives |K_v| ~ 1/a; one whose centre lies about a away gives more as a
* grows (the swing reaches further into its C-V). The bias's VS1 (VS2 - 0.3 V, clamped at 0.04-0.13 V) did not
* follow the threshold, so slice 1 sat ~0.1 V nearer VMID at ss/-40 C than at ff/125 C, and with slices 1 and 3
* inside the swing |K_v| went as 1/A: 122-172 MHz/V at VT = 0.85 V (|K_v| A = 176-179 V MHz/V with all levels
* tracking at 0.19 V spacing, probe runs). With the outer slices set wide (0.21 and ~0.43 V from VS2) VT = 0.85 V
* sits near both slices' reach and the two trends cancel: |K_v| at VT = 0.85 V 129.1 / 141.6 / 118.9 / 132.4 /
* 126.3 MHz/V at tt / ss 125 C / ff -40 C / ss -40 C / ff 125 C (was 144.4 / 143.6 / 140.5 / 172.2 / 122.3), within
* 2.9 / 5.0 / 5.4 / 12.9 / 10.3 % over VT 0.5-1.2 V, least fine range 91.0 MHz (ff 125 C's lowest band)
* (osc deck, `signoff sim signoff/eupsa.toml osc --corner C`, five corners, run vcokv/a3).
* xf3 runs at ~2 uA in 9 um (moderate inversion, not the bias replica's weak inversion): its overdrive grows hot
* (sqrt(IB/mu)), so VS3X sits ~0.03 V lower at 125 C and ~0.015 V higher at -40 C than a pure VDD-scaled level:
* slice 3 comes nearer the window's top where the swing is widest (ff/125 C), which holds that corner's lowest-band
* fine range >= 90 MHz, and lowers |K_v| at ss/-40 C. VS1 and VS3 from the bias are not used (ports kept for the
* top level). C rises as VT rises, so f falls.
* Power-down: IB = 0 stops I_g and with it the V_GS/R loop's only start-up current, so the loop is meant to rest
* in its zero state and the tail to be off (not yet run with IB = 0); the bank and varactors draw no current, the
* followers' sinks are off (VS1X, VS3X rise to VC - V_th), the VM divider draws 4.5 uA.
.subckt vco VDD VSS TP TN VT B3 B2 B1 B0 IB VS1 VS2 VS3
* --- tail bias: I_ref = I_g + I_x into the pfet diode pb; tail = 148 I_ref + code-scaled segments
xmi IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; diode for IB (constant-gm, 16-41 uA over corners); L = 1 for matching
xmm pb IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; I_g = 2/3 IB (16 uA at tt): the constant-gm part of I_ref, rises with T; also starts the V_GS/R loop
xmc nd pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.5 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 ; 1/4 copy of xmd: ~6 uA into xmx1, closes the V_GS/R loop
xmx1 nd ng VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; V_GS/R reference: its V_GS (~Vth, rises when cold and at ss) sits across xrx
xmx2 pb nd ng VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; follower: draws I_x = V_GS(xmx1)/R_x from pb; xmx1's gain holds it there
xrx ng VSS VSS sky130_fd_pr__res_high_po w=0.35 l=65 ; R_x ~65 k: I_x ~8-9 uA = 1/3 of I_ref at tt, so I_ref falls less where the constant-gm current is least (ss, -40 C)
xmd pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; lvt diode (V_SG ~0.7 V leaves xmx2 its headroom at 1.71 V), I_ref ~24 uA; unit of the tail (5 um fingers = 2 units)
xmt tail pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=370 l=0.5 nf=74 ad=53.65 as=55.1 pd=391.46 ps=402.04 ; base tail 148 x xmd (~3.3 mA at tt: V_SD 0.4 V here vs ~0.7 V on the diode), enough for band 0 at ss/125 C; L = 0.5 for r_o and 1/f
xcpb pb VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 0.8 pF: filters the mirror gate (noise of xmd, xmm, xmx2)
* code-scaled segments: ~7.5 um (~63 uA at tt) a code, so that the current follows the tank's C (R_p ~ f^2)
xt0 tail g0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58 ; bit 0 segment, 3 units (~60 uA a code at tt)
xt1 tail g1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.5 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16 ; bit 1 segment, 6 units
xt2 tail g2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74 ; bit 2 segment, 16 units (4 more than binary): codes 12-15, the lowest bands, where the switches lose most at 125 C
xt3 tail g3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9 ; bit 3 segment, 24 units
xp0 pb B0 g0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; Bk = 1: segment gate to pb (passes ~0.9 V with 0.9 V of drive)
xp1 pb B1 g1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xp0
xp2 pb B2 g2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xp0
xp3 pb B3 g3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xp0
xu0 g0 B0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; Bk = 0: segment gate to VDD (off)
xu1 g1 B1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xu0
xu2 g2 B2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xu0
xu3 g3 B3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xu0
xctl tail VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; 0.45 pF: holds the tail at 2f so the swing is symmetric
* --- cross-coupled core
xmp1 TP TN tail VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2 ; 2 mA at V_SG ~0.7 V, g_m ~ 11 mS at balance; lvt for tail headroom; L = 0.35 is lvt's minimum
xmp2 TN TP tail VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2 ; pair of xmp1
xmn1 TP TN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 ; 2 mA at V_GS ~0.72 V, g_m ~ 22 mS at balance (sum 33 mS >= 24.7); sets the tank common mode
xmn2 TN TP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 ; pair of xmn1
xcfp TP VSS sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2 ; fixed: puts band 0 at 5.21 GHz (VT = 0.4, tt), so ss/125 C reaches 5.02 and ff/-40 C 4.57 GHz (4.88 and 4.65 needed)
xcfn TN VSS sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2 ; fixed, TN side
* --- fine tuning: three varactor slices a side
xcc1p TP g1p sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 ; C_c ~1.0 pF = 4.3 C_var,max (slice 1)
xcc1n TN g1n sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 ; as xcc1p
xv1p vs1x g1p vs1x VSS sky130_fd_pr__nfet_01v8_lvt w=28 l=1 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32 ; lvt at VS1X (VS2 - 0.21 V): carries the low end of the window (VT 0.4-0.7 V); 1.3 x slice 3 (at equal widths the low end fell ~15 % short); C_var ~85-235 fF
xv1n vs1x g1n vs1x VSS sky130_fd_pr__nfet_01v8_lvt w=28 l=1 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32 ; as xv1p
xrb1p g1p VT VSS sky130_fd_pr__res_high_po w=0.69 l=3.8 ; R_b ~2.5 k: 1/(2 pi R_b (C_c + C_var)) ~50 MHz at tt, ~41 MHz at ss (cap and res high)
xrb1n g1n VT VSS sky130_fd_pr__res_high_po w=0.69 l=3.8 ; as xrb1p
xcc2p TP g2p sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7 ; C_c ~90 fF >= 5 C_var,max (slice 2)
xcc2n TN g2n sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7 ; as xcc2p
xv2p VS2 g2p VS2 VSS sky130_fd_pr__nfet_01v8 w=1.75 l=1 nf=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 ; C_var ~6-16 fF; small: slices 1 and 3 already meet at VMID
xv2n VS2 g2n VS2 VSS sky130_fd_pr__nfet_01v8 w=1.75 l=1 nf=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 ; as xv2p
xrb2p g2p VT VSS sky130_fd_pr__res_high_po w=0.35 l=26 ; R_b ~25 k: pole ~60 MHz
xrb2n g2n VT VSS sky130_fd_pr__res_high_po w=0.35 l=26 ; as xrb2p
xcc3p TP g3p sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 ; C_c ~1.0 pF = 5.6 C_var,max (slice 3)
xcc3n TN g3n sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 ; as xcc3p
xv3p vs3x g3p vs3x VSS sky130_fd_pr__nfet_01v8 w=22.0 l=1 nf=7 ad=3.646 as=3.646 pd=27.46 ps=27.46 ; standard Vt at VS3X (VS2 + 0.39-0.47 V): carries the high end (VT 1.0-1.3 V); C_var ~65-180 fF
xv3n vs3x g3n vs3x VSS sky130_fd_pr__nfet_01v8 w=22.0 l=1 nf=7 ad=3.646 as=3.646 pd=27.46 ps=27.46 ; as xv3p
xrb3p g3p VT VSS sky130_fd_pr__res_high_po w=0.69 l=3.8 ; R_b ~2.5 k, as xrb1p
xrb3n g3n VT VSS sky130_fd_pr__res_high_po w=0.69 l=3.8 ; as xrb3p
xcs1 vs1x VSS sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56 ; 10 pF: holds VS1X against the slices' channel charge, which moves with VT and with the swing (with 0.2 pF on the bias's VS levels they wandered 0.1 V through its 76 kOhm ladder and K_v had a slow part, loop bench); xf1's ~70 kOhm output settles it in 0.7 us
xcs2 VS2 VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 ; 2 pF: slice 2 is ~1/13 of slice 3
xcs3 vs3x VSS sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56 ; 10 pF, as xcs1 (xf3's output ~25 kOhm)
* --- varactor source/drain levels: slice 3's follower (slice 1's follows the VM divider)
xcvc3 vc3 VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 ; 1 pF: filters the VC3 tap (~70 kOhm: 2 MHz) against VDD noise and xf3's gate kickback
xf3 VDD vc3 vs3x VSS sky130_fd_pr__nfet_01v8 w=9 l=1 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16 ; follower: VS3X = VC3 - V_GS,n; standard nfet as slice 3, so VS3X follows its threshold; 2 fingers of 4.5/1 at ~2 uA: moderate inversion (see Fine)
xf3s vs3x IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; sink 0.082 IB (2.0 uA at tt, 1.3-3.3 over corners) from xmi; L = 1.7 for the ratio
* --- VM divider: the bank's off level VM, with taps VC3 (slice 3's follower, above) and VC1 (slice 1's follower)
xrm1 VDD vc3 VSS sky130_fd_pr__res_high_po w=0.35 l=70 ; VM divider, top: VDD to VC3 = 0.825 VDD (4 legs of ~100 kOhm in all, 4.5 uA)
xrm1b vc3 vm VSS sky130_fd_pr__res_high_po w=0.35 l=130 ; VC3 to VM: VM = VDD/2, the off level of the bank's inner nodes
xrm2 vm vc1 VSS sky130_fd_pr__res_high_po w=0.35 l=99.4 ; VM to VC1
xrm3 vc1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=100.6 ; VC1 = 0.25 VDD to VSS
xcvc1 vc1 VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 ; 1 pF: filters the VC1 tap (~75 kOhm: 2 MHz)
xf1 VDD vc1 vs1x VSS sky130_fd_pr__nfet_01v8_lvt w=36 l=1 nf=8 ad=5.22 as=6.525 pd=38.32 ps=47.9 ; follower: VS1X = VC1 - V_GS,lvt; lvt as slice 1, 8 fingers of 4.5/1 at ~0.5 uA: the bias replica's density (its V_GS is where the C-V is steepest), so VS1X follows slice 1's threshold
xf1s vs1x IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=6.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; sink IB/49 (0.50 uA at tt, 0.33-0.83 over corners, as the bias replica's sink follows IGM); L = 6.9 for the ratio; it runs out of headroom near 0.04 V (ss/-40 C)
xcvm vm VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF: holds VM against the inner nodes' 2f common-mode current through the 20 k
* --- coarse bank: bit k = MIM (TP) - nfet switch - MIM (TN), weight 2^k
xi0p b0b B0 vm VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; bit inverter, high level VM = VDD/2: the off nodes sit mid-rail (RV-8); lvt passes VM with 0.9 V of drive
xi0n b0b B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; bit inverter
xc0p TP a0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7 ; LSB ~44 fF a side: ~19 fF diff through the switch, ~42 MHz a code at 4.7 GHz
xc0n TN c0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7 ; LSB, TN side
xs0 a0 B0 c0 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; R_on ~ 20 ohm: Q of the bit ~ 80 at 4.3 GHz (switch loss cost 8% of the ss amplitude at half this width)
xr0a a0 b0b VSS sky130_fd_pr__res_high_po w=0.35 l=20 ; 20 k to Bk_bar: DC of the bit's inner node
xr0c c0 b0b VSS sky130_fd_pr__res_high_po w=0.35 l=20 ; as xr0a
xi1p b1b B1 vm VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; bit inverter, high level VM = VDD/2: the off nodes sit mid-rail (RV-8); lvt passes VM with 0.9 V of drive
xi1n b1b B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; bit inverter
xc1p TP a1 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=9.4 ; 2 x LSB
xc1n TN c1 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=9.4 ; 2 x LSB
xs1 a1 B1 c1 VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 ; 2 x LSB switch, same Q
xr1a a1 b1b VSS sky130_fd_pr__res_high_po w=0.35 l=20 ; 20 k bias
xr1c c1 b1b VSS sky130_fd_pr__res_high_po w=0.35 l=20 ; 20 k bias
xi2p b2b B2 vm VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; bit inverter, high level VM = VDD/2: the off nodes sit mid-rail (RV-8); lvt passes VM with 0.9 V of drive
xi2n b2b B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; bit inverter
xc2p TP a2 sky130_fd_pr__cap_mim_m3_1 w=9.4 l=9.4 ; 4 x LSB
xc2n TN c2 sky130_fd_pr__cap_mim_m3_1 w=9.4 l=9.4 ; 4 x LSB
xs2 a2 B2 c2 VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 ; 4 x LSB switch
xr2a a2 b2b VSS sky130_fd_pr__res_high_po w=0.35 l=20 ; 20 k bias
xr2c c2 b2b VSS sky130_fd_pr__res_high_po w=0.35 l=20 ; 20 k bias
xi3p b3b B3 vm VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; bit inverter, high level VM = VDD/2: the off nodes sit mid-rail (RV-8); lvt passes VM with 0.9 V of drive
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
