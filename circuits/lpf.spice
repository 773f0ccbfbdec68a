* lpf: the loop's passive second-order filter from VT to VSS: R in series with C1, C2 across.
* Ports: VT VSS PRESET VMID.
* Z(s) = 1 / (s C2 + 1/(R + 1/(s C1)) + 1/(R_b + 1/(s C_vt))): R = 3.95 kOhm, C1 = 180 pF, C2 = 1 pF of its
* own, and the oscillator's varactor branch beside it (C_vt = 4.3 - 5.3 pF through R_b = 490 - 680 Ohm:
* model bench's vtload deck). The crossover is f_c = K_d R |K_v| (K_d = g_m tau f_ref S / (2 pi f_vco)):
* 4.0 MHz at tt (7.9 uA/rad, 129 MHz/V), the -3 dB about 1.4 f_c. R sets two things at once: the loop
* gain (f_c grows as R) and the pole 1/(2 pi R (C2 + C_vt)), which falls as 1/R; at ss -40 C (R 4.3 kOhm,
* C_vt 5.3 pF: pole 5.7 MHz, the highest loop gain: |K_v| 148 MHz/V at VT = 1.25 V) that pole sits at
* the crossover and sets the peaking. C1 sets the zero 1/(2 pi R C1) = 224 kHz (R C1 = 0.71 us): peaking
* falls as C1 grows, by less each step, since the C_vt pole stays. Sized on the fitted model at the
* five corners (model/blocks.py, today's vco and sscp): R 4.3 kOhm, C1 90 pF peaked 2.09 dB at ss -40 C
* (DR-5, VT 1.25 V); R 3.95 kOhm, C1 180 pF give the least -3 dB 4.24 MHz (ff 125 C), the most 6.12 MHz,
* peaking at most 1.18 dB at the lock points and 1.39 dB at DR-5's forced VTs. DR-5's least -3 dB is
* 3.52 MHz (ff 125 C, VT = 0.45 V, where |K_v| falls to 104 - 116 MHz/V): no R meets both DR-5 rows
* (R >= 4.45 kOhm for 4 MHz there, where ss -40 C peaks 1.5 dB or more even with C1 = 400 pF).
* Release 1 had R = 6 kOhm, C1 = 60 pF and no C2; the second release R = 4.3 kOhm, C1 = 90 pF.
*
* Note. R is one res_high_po (the same resistor type as the bias's beta multiplier and the sscp's
* degeneration, so g_m R tracks over corners); C1 and C2 are cap_mim_m3_1 at 2 fF/um^2. C1 is one
* device here (300 um square, 0.090 mm^2); at layout it becomes an array of equal cells. PRESET = 1
* ties VT to VMID and also the C1 node n1 to VMID, so that when PRESET falls both plates sit at VMID:
* no charge moves between C1 and C2 and the filter starts settled. The preset switches are single
* nfets, not transmission gates: the block has no VDD port for a pfet's n-well or for an inverted
* PRESET; with the gate at VDD >= 1.71 V and the source at VMID = 0.85 V the nfet has V_GS >= 0.86 V,
* so lvt nfets (a standard nfet took 1.17 us at ss/-40 C with C1 = 90 pF). Their width follows C1
* (16 um for 180 pF, 8 um had 90 pF), so the preset time stays that of the second release (lpf deck;
* the logic's first preset is 614 ns). Off (PRESET = 0), each nfet has V_GS = -min(VT, VMID) <= -0.4 V.
.subckt lpf VT VSS PRESET VMID
xr1 VT n1 VSS sky130_fd_pr__res_high_po w=1.41 l=15.94 ; R = 3.95 kOhm: 0.230 kOhm/um of l (4.30 kOhm at l = 17.47, 5.02 at 20.6 in the lpf deck) less 1.53 um
xc1 n1 VSS sky130_fd_pr__cap_mim_m3_1 w=299.85 l=299.85 ; C1 = 180 pF: (w + 0.15 um)^2 x 2 fF/um^2 (0.090 mm^2); the zero 1/(2 pi R C1) at 224 kHz
xc2 VT VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; C2 = 1 pF: (w + 0.15 um)^2 x 2 fF/um^2; the filter's own pole with R, kept when the vco is drawn (RV-8)
xs1 VT PRESET VMID VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 pd=16.58 as=4.64 ps=33.16 ; preset VT: lvt for V_GS 0.86 V cold; w with C1 (8 um had 90 pF), drain (one strip) on VT
xs2 n1 PRESET VMID VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 pd=16.58 as=4.64 ps=33.16 ; preset C1's plate n1 (180 pF): as xs1
.ends lpf
