* lpf: the loop's passive second-order filter from VT to VSS: R in series with C1, C2 across, and its preset.
* Ports: VT VSS PRESET VPRE
* Z(s) = 1 / (s C2 + 1/(R + 1/(s C1)) + Y_vt(s)), Y_vt the oscillator's varactor branch (C_vt 4.3 - 5.3 pF through
* R_b 490 - 680 Ohm, vtload deck); crossover f_c = K_d R |K_v|, zero 1/(2 pi R C1) = 224 kHz, pole
* 1/(2 pi R (C2 + C_vt)). R 3.95 kOhm and C1 180 pF were sized on the fitted model at five corners (DR-5).
*
* Block note. R is one res_high_po (the bias's and the sscp's resistor type, so g_m R tracks over corners);
* C1 and C2 are cap_mim_m3_1 at 2 fF/um^2 (C1 one 300 um square here, an array of equal cells at layout).
* PRESET = 1 ties VT and C1's plate n1 to VPRE, the vpre cell's level (17/36 VDD, 330 Ohm), so that both
* plates sit at it when PRESET falls: no charge moves between C1 and C2. The switches are single lvt nfets
* (the block has no VDD for a pfet's n-well): V_GS >= 0.86 V at the level. Off, vpre holds VPRE at VDD, so
* each has V_GS = -VT <= -0.4 V.
.subckt lpf VT VSS PRESET VPRE
xr1 VT n1 VSS sky130_fd_pr__res_high_po w=1.41 l=15.94 ; R = 3.95 kOhm: 0.230 kOhm/um of l (4.30 kOhm at l = 17.47, 5.02 at 20.6 in the lpf deck) less 1.53 um
xc1 n1 VSS sky130_fd_pr__cap_mim_m3_1 w=299.85 l=299.85 ; C1 = 180 pF: (w + 0.15 um)^2 x 2 fF/um^2 (0.090 mm^2); the zero 1/(2 pi R C1) at 224 kHz
xc2 VT VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 ; C2 = 0.5 pF: (w + 0.15 um)^2 x 2 fF/um^2; the filter's own C2 (RV-8); 0.5 pF for DR-5's peaking on the drawn core (1.37 dB at ss -40 C in the model runs; 1 pF read 1.53)
xs1 VT PRESET VPRE VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 pd=16.58 as=4.64 ps=33.16 ; preset VT: lvt for V_GS 0.86 V cold; w with C1 (8 um had 90 pF), drain (one strip) on VT
xs2 n1 PRESET VPRE VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=6 ad=6.96 pd=49.74 as=9.28 ps=66.32 ; preset C1's plate n1 (180 pF): lvt as xs1; w=48 so that C1 from 1.3 V, the switch saturated, settles to 1 mV within 1000 ns at ss (w=16: 1057 ns)
.ends lpf
