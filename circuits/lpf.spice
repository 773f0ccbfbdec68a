* lpf: the loop's passive second-order filter from VT to VSS: R in series with C1, C2 across.
* Ports: VT VSS PRESET VMID.
* Z(s) = 1 / (s C2 + 1/(R + 1/(s C1)) + 1/(R_b + 1/(s C_vt))): R = 6 kOhm, C1 = 60 pF, and no C2 of its
* own: the oscillator's varactor branch (C_vt = 3.0 - 3.7 pF through R_b, pole 47 - 81 MHz: vtload
* bench) is the loop's C2. model/loop_gain.py: -3 dB 4.5 - 7.2 MHz, peaking <= 1.06 dB over the
* budget's 0.75 - 1.31 gain spread with tau = 0.7 ns (the plan's R = 10 kOhm, C1 = 30 pF, C2 = 1.2 pF
* with the measured C_vt gave 3.1 dB of peaking: second design review, case 1).
*
* Note. R is one res_high_po (the same resistor type as the bias's beta multiplier, so g_m.R tracks
* over corners); C1 and C2 are cap_mim_m3_1 at 2 fF/um^2. C1 is one device here (173 um square);
* at layout it becomes an array of equal cells. PRESET = 1 ties VT to VMID and also the C1 node n1 to
* VMID, so that when PRESET falls both plates sit at VMID: no charge moves between C1 and C2 and the
* filter starts settled. The preset switches are single nfets, not transmission gates: the block has
* no VDD port for a pfet's n-well or for an inverted PRESET; with the gate at VDD >= 1.71 V and the
* source at VMID = 0.85 V the nfet has V_GS >= 0.86 V, enough to settle 64 pF in < 0.6 us at every corner. Off
* (PRESET = 0), each nfet has V_GS = -min(VT, VMID) <= -0.4 V: only its junctions leak.
.subckt lpf VT VSS PRESET VMID
xr1 VT n1 VSS sky130_fd_pr__res_high_po w=1.41 l=24.81 ; R = 6 kOhm: 5.78 kOhm body (17.7 sq) + 0.22 kOhm head
xc1 n1 VSS sky130_fd_pr__cap_mim_m3_1 w=173.05 l=173.05 ; C1 = 60 pF: (w + 0.15 um)^2 x 2 fF/um^2; the zero at 0.44 MHz
* No C2 device: the oscillator already puts 3.0 - 3.7 pF on VT, more than the planned 1.2 pF.
xs1 VT PRESET VMID VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 pd=16.58 as=2.32 ps=16.58 ; preset VT: V_GS 0.86 V at ss, 125 C is near V_th, so 8 um: < 0.3 us to 1 mV
xs2 n1 PRESET VMID VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 pd=16.58 as=2.32 ps=16.58 ; preset C1's plate n1, as xs1
.ends lpf
