* lpf: the loop's passive second-order filter from VT to VSS: R in series with C1, C2 across.
* Ports: VT VSS PRESET VMID.
* Z(s) = 1 / (s C2 + 1/(R + 1/(s C1)) + 1/(R_b + 1/(s C_vt))): R = 4.3 kOhm, C1 = 90 pF, C2 = 1 pF of its
* own, and the oscillator's varactor branch beside it (C_vt = 4.1 - 5.2 pF through R_b, pole 46 - 78 MHz
* over the five corners: vtload bench). Release 1 had R = 6 kOhm, C1 = 60 pF and no C2; the held slope
* (RV-2: 14.3 mV/ps, not 2 pi f A) makes K_d 1.23 times what that was sized for, and RV-8 asks a C2 here
* so that drawing the vco does not move the filter. The z-domain model (model/loop.py, budget box of the
* architecture: g_m R tracking, tau +-8 %, |K_v| 117 - 143 MHz/V, C +-11.5 %) gives 4.4 - 6.7 MHz and at
* most 1.26 dB with these sizes; R = 5 kOhm with C1 = 60 pF peaked 2.05 dB. Peaking is U-shaped in R: the
* pole 1/(2 pi R (C2 + C_vt)) nears the crossover at high R, the zero 1/(2 pi R C1) at low R. With the
* five-corner measurements of this release (|K_v| 119 - 161 MHz/V, C_vt up to 5.2 pF) the worst corner,
* ss at -40 C, peaks higher: the model bench's rows judge it at each corner.
*
* Note. R is one res_high_po (the same resistor type as the bias's beta multiplier, so g_m.R tracks
* over corners); C1 and C2 are cap_mim_m3_1 at 2 fF/um^2. C1 is one device here (212 um square,
* 0.045 mm^2); at layout it becomes an array of equal cells. PRESET = 1 ties VT to VMID and also the C1
* node n1 to VMID, so that when PRESET falls both plates sit at VMID: no charge moves between C1 and C2
* and the filter starts settled. The preset switches are single nfets, not transmission gates: the block
* has no VDD port for a pfet's n-well or for an inverted PRESET; with the gate at VDD >= 1.71 V and the
* source at VMID = 0.85 V the nfet has V_GS >= 0.86 V: lvt nfets settle 95 pF within 1 mV in 37 - 228 ns
* over the five corners (a standard nfet took 1.17 us at ss/-40 C, past the 1 us row). Off
* (PRESET = 0), each nfet has V_GS = -min(VT, VMID) <= -0.4 V: 0.18 nA at 125 C (lpf deck).
.subckt lpf VT VSS PRESET VMID
xr1 VT n1 VSS sky130_fd_pr__res_high_po w=1.41 l=17.47 ; R = 4.3 kOhm: 4.03 kOhm body (12.4 sq) + 0.27 kOhm heads (the lpf deck read 5.02 kOhm at l = 20.6)
xc1 n1 VSS sky130_fd_pr__cap_mim_m3_1 w=211.98 l=211.98 ; C1 = 90 pF: (w + 0.15 um)^2 x 2 fF/um^2 (0.045 mm^2); the zero 1/(2 pi R C1) at 0.41 MHz
xc2 VT VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; C2 = 1 pF: (w + 0.15 um)^2 x 2 fF/um^2; the filter's own pole with R, kept when the vco is drawn (RV-8)
xs1 VT PRESET VMID VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 pd=16.58 as=2.32 ps=16.58 ; preset VT: V_GS 0.86 V is near a standard V_th cold (1.17 us to 1 mV at ss/-40 C with a standard nfet), so lvt
xs2 n1 PRESET VMID VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 pd=16.58 as=2.32 ps=16.58 ; preset C1's plate n1, as xs1
.ends lpf
