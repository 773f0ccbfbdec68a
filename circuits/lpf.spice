* lpf: the loop's passive second-order filter from VT to VSS: R in series with C1, C2 across.
* Ports: VT VSS PRESET VMID.
* Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2))): R = 10 kOhm, C1 = 30 pF, C2 = 1.2 pF
* (architecture, loop equations: crossover 3.75 MHz, phase margin 67 deg at K_d = 4 uA/rad).
*
* Note. R is one res_high_po (the same resistor type as the bias's beta multiplier, so g_m.R tracks
* over corners); C1 and C2 are cap_mim_m3_1 at 2 fF/um^2. C1 is one device here (122 um square);
* at layout it becomes an array of equal cells. PRESET = 1 ties VT to VMID and also the C1 node n1 to
* VMID, so that when PRESET falls both plates sit at VMID: no charge moves between C1 and C2 and the
* filter starts settled. The preset switches are single nfets, not transmission gates: the block has
* no VDD port for a pfet's n-well or for an inverted PRESET; with the gate at VDD >= 1.71 V and the
* source at VMID = 0.85 V the nfet has V_GS >= 0.86 V, enough to settle 31 pF in < 0.3 us at every corner. Off
* (PRESET = 0), each nfet has V_GS = -min(VT, VMID) <= -0.4 V: only its junctions leak.
.subckt lpf VT VSS PRESET VMID
xr1 VT n1 VSS sky130_fd_pr__res_high_po w=1.41 l=42.15 ; R = 10 kOhm: 9.78 kOhm body (29.9 sq) + 0.22 kOhm head
xc1 n1 VSS sky130_fd_pr__cap_mim_m3_1 w=122.32 l=122.32 ; C1 = 30 pF: (w + 0.15 um)^2 x 2 fF/um^2
* C2 = design C2 (1.2 pF) minus the oscillator's load on VT (varactor gates through R_b, about 1 pF
* by the review's estimate, not yet measured: the lead sets it). One device: change w = l only.
xc2 VT VSS sky130_fd_pr__cap_mim_m3_1 w=24.34 l=24.34 ; C2 = 1.2 pF now (design value, no VT load taken off)
xs1 VT PRESET VMID VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 pd=16.58 as=2.32 ps=16.58 ; preset VT: V_GS 0.86 V at ss, 125 C is near V_th, so 8 um: < 0.3 us to 1 mV
xs2 n1 PRESET VMID VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 pd=16.58 as=2.32 ps=16.58 ; preset C1's plate n1, as xs1
.ends lpf
