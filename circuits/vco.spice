* vco: the loop's LC oscillator in 16 bands; VT tunes within a band (f falls as VT rises). Drawn: layout/vco.py (docs/layout.md).
* Ports: VDD VSS TP TN VT B3 B2 B1 B0 IB VS1 VS2 VS3 FAST (VS1, VS3 unused inside; FAST = 1, the logic's PRESET, high
* at every band change, bypasses the tail gate's filter).
* f = 1 / (2 pi sqrt(L_diff C_diff)), L_diff = 1.0 nH, C_diff = 0.95-1.31 pF; A = k (4/pi) I_tail R_p, R_p = 300 ohm
* (f/4.77 GHz)^2; tail gate filter pole f_p = 1 / (2 pi R_f (C_f + C_gates)).
* Block note. Complementary cross-coupled pairs on a pfet tail of 148 I_ref plus code-scaled segments (I_tail follows
* C_tank, so A is about flat over the bands); I_ref = 2/3 IB + V_GS/R_x falls less than IB where IB is least. The tail
* devices' gates sit at pf, pb through R_f C_f, far below the loop's 4-8 MHz: the reference's flicker stays out of the
* tank; FAST shorts R_f, so the bias's start and a band change settle within the logic's BIAS and band times. Coarse:
* code k = 8B3+4B2+2B1+B0 puts MIM-nfet-MIM bits across the tank (f falls as k rises), off bits' inner nodes at VM =
* VDD/2 (RV-8). Fine: three nfet varactor slices a side, AC-coupled, gates at VT through R_b, sources at levels that
* follow each slice's threshold: VS2 from the bias, VS1X and VS3X from followers here (1/g_m C ~10-20 ns).
* Power-down: IB = 0 leaves the V_GS/R loop on, holding 35-53 % of the tail current (tailf deck, EN low).
.subckt vco VDD VSS TP TN VT B3 B2 B1 B0 IB VS1 VS2 VS3 FAST
* --- tail bias: I_ref = I_g + I_x into the pfet diode pb; tail = 148 I_ref + code-scaled segments, gates at pf
xmi IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; diode for IB (constant-gm, 16-41 uA over corners); L = 1 for matching
xmm pb IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; I_g = 2/3 IB (16 uA at tt): the constant-gm part of I_ref, rises with T; also starts the V_GS/R loop
xmc nd pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.5 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 ; 1/4 copy of xmd: ~6 uA into xmx1, closes the V_GS/R loop
xmx1 nd ng VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; V_GS/R reference: its V_GS (~Vth, rises when cold and at ss) sits across xrx
xmx2 pb nd ng VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; follower: draws I_x = V_GS(xmx1)/R_x from pb; xmx1's gain holds it there
xrx ng VSS VSS sky130_fd_pr__res_high_po w=0.35 l=65 ; R_x ~65 k: I_x ~8-9 uA = 1/3 of I_ref at tt, so I_ref falls less where the constant-gm current is least (ss, -40 C)
xmd pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; lvt diode (V_SG ~0.7 V leaves xmx2 its headroom at 1.71 V), I_ref ~24 uA; unit of the tail (5 um fingers = 2 units)
xmt tail pf VDD VDD sky130_fd_pr__pfet_01v8_lvt w=370 l=0.5 nf=74 ad=53.65 as=55.1 pd=391.46 ps=402.04 ; base tail 148 x xmd (~3.1 mA at tt: V_SD 0.4 V here vs ~0.8 V on the diode), enough for band 0 at ss/125 C; L = 0.5 for r_o and 1/f; its gate (1.07 pF) is part of the filter's C
xcpb pb VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 0.8 pF: holds pb at high frequency against the bypass's and the segment switches' kicks
* the tail gate's filter: R_f from pb to pf, C_f from pf to VDD; FAST = 1 shorts R_f (PRESET: BIAS, SEARCH, the presets)
xrf pb pf VSS sky130_fd_pr__res_high_po w=0.35 l=213 ; R_f ~208 kOhm: with C_f and the tail gates (5.1-5.4 pF) f_p 0.11-0.19 MHz over bands and corners, ~20 x under the loop's 4 MHz (tailf deck); R_f's own 4kT R_f below f_p is in the noise estimate
xcf pf VDD sky130_fd_pr__cap_mim_m3_1 w=44.72 l=44.72 ; C_f 4 pF to VDD, the tail's source: V_SG holds when VDD moves and pf starts at VDD (tail off) as VDD rises; R_f's noise goes as sqrt(f_p / C_f), FAST's settling as C_f
xbn pb FAST pf VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; bypass, n side: lvt for drive at pb = 0.72-1.25 V (with xbp ~2.4 kOhm); sized with xbp so that their charges on FAST's fall nearly cancel
xbp pb fastb pf VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; bypass, p side (lvt's least L)
xfn fastb FAST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; FAST's inverter for xbp
xfp fastb FAST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; FAST's inverter
* code-scaled segments: ~7.5 um (~63 uA at tt) a code, so that the current follows the tank's C (R_p ~ f^2)
xt0 tail g0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58 ; bit 0 segment, 3 units (~60 uA a code at tt)
xt1 tail g1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.5 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16 ; bit 1 segment, 6 units
xt2 tail g2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74 ; bit 2 segment, 16 units (4 more than binary): codes 12-15, the lowest bands, where the switches lose most at 125 C
xt3 tail g3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9 ; bit 3 segment, 24 units
xp0 pf B0 g0 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; Bk = 1: segment gate to pf; lvt: with its source at pf (body effect) a standard nfet took ~0.3 us to turn the segment on, this ~0.1 us
xp1 pf B1 g1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xp0
xp2 pf B2 g2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xp0
xp3 pf B3 g3 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xp0
xu0 g0 B0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; Bk = 0: segment gate to VDD (off); L = 1: at L = 0.15 an off one leaked 5.6 nA (ff/125 C) through xp into pf, 1.2 mV on R_f
xu1 g1 B1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xu0
xu2 g2 B2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xu0
xu3 g3 B3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xu0
xctl tail VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; 0.45 pF: holds the tail at 2f so the swing is symmetric
* --- cross-coupled core
xmp1 TP TN tail VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2 ; 2 mA at V_SG ~0.7 V, g_m ~ 11 mS at balance; lvt for tail headroom; L = 0.35 is lvt's minimum
xmp2 TN TP tail VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2 ; pair of xmp1
xmn1 TP TN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 ; 2 mA at V_GS ~0.72 V, g_m ~ 22 mS at balance (sum 33 mS >= 24.7); sets the tank common mode
xmn2 TN TP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 ; pair of xmn1
xcfp TP VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 ; fixed: sets the bands' centre; 19.2 um before the core was drawn, less the ~120 fF (diff) of drawn wiring (docs/layout.md)
xcfn TN VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 ; fixed, TN side
* --- fine tuning: three varactor slices a side
xcc1p TP g1p sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 ; C_c ~1.0 pF = 4.1 C_var,max (slice 1)
xcc1n TN g1n sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 ; as xcc1p
xv1p vs1x g1p vs1x VSS sky130_fd_pr__nfet_01v8_lvt w=29.12 l=1 nf=7 ad=4.826 as=4.826 pd=35.6 ps=35.6 ; lvt at VS1X (VS2 - 0.21 V): carries the low end of the window (VT 0.4-0.7 V); 1.3 x slice 3 (at equal widths the low end fell ~15 % short); +4 % with slice 3 for the drawn core's fine range at ff 125 C (its slice gates' wiring to ground); C_var ~90-245 fF
xv1n vs1x g1n vs1x VSS sky130_fd_pr__nfet_01v8_lvt w=29.12 l=1 nf=7 ad=4.826 as=4.826 pd=35.6 ps=35.6 ; as xv1p
xrb1p g1p VT VSS sky130_fd_pr__res_high_po w=0.69 l=3.8 ; R_b ~2.5 k: 1/(2 pi R_b (C_c + C_var)) ~50 MHz at tt, ~41 MHz at ss (cap and res high)
xrb1n g1n VT VSS sky130_fd_pr__res_high_po w=0.69 l=3.8 ; as xrb1p
xcc2p TP g2p sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7 ; C_c ~90 fF >= 5 C_var,max (slice 2)
xcc2n TN g2n sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7 ; as xcc2p
xv2p VS2 g2p VS2 VSS sky130_fd_pr__nfet_01v8 w=1.75 l=1 nf=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 ; C_var ~6-16 fF; small: slices 1 and 3 already meet at VMID
xv2n VS2 g2n VS2 VSS sky130_fd_pr__nfet_01v8 w=1.75 l=1 nf=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 ; as xv2p
xrb2p g2p VT VSS sky130_fd_pr__res_high_po w=0.35 l=26 ; R_b ~25 k: pole ~60 MHz
xrb2n g2n VT VSS sky130_fd_pr__res_high_po w=0.35 l=26 ; as xrb2p
xcc3p TP g3p sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 ; C_c ~1.0 pF = 5.3 C_var,max (slice 3)
xcc3n TN g3n sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 ; as xcc3p
xv3p vs3x g3p vs3x VSS sky130_fd_pr__nfet_01v8 w=22.89 l=1 nf=7 ad=3.793 as=3.793 pd=28.48 ps=28.48 ; standard Vt at VS3X (VS2 + 0.39-0.47 V): carries the high end (VT 1.0-1.3 V); +4 % with slice 1; C_var ~70-185 fF
xv3n vs3x g3n vs3x VSS sky130_fd_pr__nfet_01v8 w=22.89 l=1 nf=7 ad=3.793 as=3.793 pd=28.48 ps=28.48 ; as xv3p
xrb3p g3p VT VSS sky130_fd_pr__res_high_po w=0.69 l=3.8 ; R_b ~2.5 k, as xrb1p
xrb3n g3n VT VSS sky130_fd_pr__res_high_po w=0.69 l=3.8 ; as xrb3p
xcs1 vs1x VSS sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 ; 1 pF: holds VS1X against the slices' 2f channel current (10-17 mV pp left; the oscillating level within 0.3 mV of rest); xf1's 1/g_m C of 9-20 ns settles it (was 10 pF behind ~110 kOhm: ~1 us)
xcs2 VS2 VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 ; 2 pF: slice 2 is ~1/13 of slice 3
xcs3 vs3x VSS sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 ; 1 pF, as xcs1 (8-16 mV pp, within 0.8 mV of rest; xf3's 1/g_m C 8-15 ns)
* --- varactor source/drain levels: followers on taps of the VC string, apart from the bank's VM string
xcvc3 vc3 VSS sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62 ; 2 pF: filters the VC3 tap (~58 kOhm: 1.4 MHz) against VDD noise and xf3's gate kickback
xf3 VDD vc3 vs3x VSS sky130_fd_pr__nfet_01v8 w=18 l=1 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74 ; follower: VS3X = VC3 - V_GS,n; standard nfet as slice 3, so VS3X follows its threshold; 4 fingers of 4.5/1 at ~4.3 uA: the density of Release 2's 2 fingers at ~2.1 uA (moderate inversion: V_GS and its temperature drift kept), twice the g_m
xf3s vs3x IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1.7 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 ; sink 0.17 IB (4.3 uA at tt, 2.6-7.8 over corners) from xmi: two of Release 2's 0.42/1.7 sink, so the ratio tracks as before
xrm1 VDD vc3 VSS sky130_fd_pr__res_high_po w=0.35 l=70 ; VC string, top: VDD to VC3 = 0.825 VDD (~400 kOhm in all, 4.5 uA)
xrm1b vc3 vc1 VSS sky130_fd_pr__res_high_po w=0.35 l=229.4 ; VC3 to VC1
xrm3 vc1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=100.6 ; VC1 = 0.25 VDD to VSS
xcvc1 vc1 VSS sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62 ; 2 pF: filters the VC1 tap (~75 kOhm: 1.1 MHz), and holds it against xf1's gate kickback (xf1's C_gs is ~1 pF)
xf1 VDD vc1 vs1x VSS sky130_fd_pr__nfet_01v8_lvt w=432 l=1 nf=96 ad=62.64 as=63.945 pd=459.84 ps=469.42 ; follower: VS1X = VC1 - V_GS,lvt; lvt as slice 1, 96 fingers of 4.5/1 at ~4 uA: Release 2's density (the bias replica's: its V_GS is where the C-V is steepest), so VS1X follows slice 1's threshold; 12 x the g_m
xf1s vs1x IB VSS VSS sky130_fd_pr__nfet_01v8 w=5.04 l=6.9 nf=12 ad=0.7308 as=0.8526 pd=8.52 ps=9.94 ; sink: 12 fingers of Release 2's 0.42/6.9 (4.0 uA at tt, 1.4-7.9 over corners); it runs out of headroom near 0.04 V (ss/-40 C: VS1X sits there)
* --- VM string: the bank's off level, apart from the VC taps (on one string the bank's rectified current into VM moved VC1 and VC3 by 5-10 mV as the tank started)
xrv1 VDD vm VSS sky130_fd_pr__res_xhigh_po w=0.35 l=82 ; ~0.6 MOhm a leg, 1.5 uA; VM's noise does not reach the tank (the kit's xhigh_po body carries no noise in ngspice: no matter here)
xrv2 vm VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=82 ; VM = VDD/2, the off level of the bank's inner nodes
xcvm vm VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF: holds VM against the inner nodes' 2f common-mode current through the 20 k
* --- coarse bank: bit k = MIM (TP) - nfet switch - MIM (TN), weight 2^k: each MIM 2^k unit MIMs (m = 2^k), as drawn
xi0p b0b B0 vm VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; bit inverter, high level VM = VDD/2: the off nodes sit mid-rail (RV-8); lvt passes VM with 0.9 V of drive
xi0n b0b B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; bit inverter
xc0p TP a0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6 ; LSB: one unit MIM, ~45 fF a side (4.6 um so that 15 units hold the bank's total near that of the plates they replaced: failure notes, Release 3): ~19 fF diff through the switch, ~42 MHz a code at 4.7 GHz
xc0n TN c0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6 ; LSB, TN side
xs0 a0 B0 c0 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; R_on ~ 20 ohm: Q of the bit ~ 80 at 4.3 GHz (switch loss cost 8% of the ss amplitude at half this width)
xr0a a0 b0b VSS sky130_fd_pr__res_high_po w=0.35 l=20 ; 20 k to Bk_bar: DC of the bit's inner node
xr0c c0 b0b VSS sky130_fd_pr__res_high_po w=0.35 l=20 ; as xr0a
xi1p b1b B1 vm VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; bit inverter, high level VM = VDD/2: the off nodes sit mid-rail (RV-8); lvt passes VM with 0.9 V of drive
xi1n b1b B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; bit inverter
xc1p TP a1 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6 m=2 ; 2 x LSB as 2 units: perimeter and fringe scale with the weight
xc1n TN c1 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6 m=2 ; 2 x LSB
xs1 a1 B1 c1 VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 ; 2 x LSB switch, same Q
xr1a a1 b1b VSS sky130_fd_pr__res_high_po w=0.35 l=20 ; 20 k bias
xr1c c1 b1b VSS sky130_fd_pr__res_high_po w=0.35 l=20 ; 20 k bias
xi2p b2b B2 vm VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; bit inverter, high level VM = VDD/2: the off nodes sit mid-rail (RV-8); lvt passes VM with 0.9 V of drive
xi2n b2b B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; bit inverter
xc2p TP a2 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6 m=4 ; 4 x LSB, 4 units
xc2n TN c2 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6 m=4 ; 4 x LSB
xs2 a2 B2 c2 VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 ; 4 x LSB switch
xr2a a2 b2b VSS sky130_fd_pr__res_high_po w=0.35 l=20 ; 20 k bias
xr2c c2 b2b VSS sky130_fd_pr__res_high_po w=0.35 l=20 ; 20 k bias
xi3p b3b B3 vm VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; bit inverter, high level VM = VDD/2: the off nodes sit mid-rail (RV-8); lvt passes VM with 0.9 V of drive
xi3n b3b B3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; bit inverter
xc3p TP a3 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6 m=8 ; 8 x LSB, 8 units
xc3n TN c3 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6 m=8 ; 8 x LSB
xs3 a3 B3 c3 VSS sky130_fd_pr__nfet_01v8 w=128 l=0.15 nf=32 ad=18.56 as=19.72 pd=137.3 ps=145.9 ; 8 x LSB switch
xr3a a3 b3b VSS sky130_fd_pr__res_high_po w=0.35 l=20 ; 20 k bias
xr3c c3 b3b VSS sky130_fd_pr__res_high_po w=0.35 l=20 ; 20 k bias
.ends vco
