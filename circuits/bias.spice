* bias: the loop's references: constant-gm currents for the gm stages (IGM), V/R currents for the CML
* tails (IVR), the filter's preset and varactor centre VMID, the varactor source/drain levels VS1..VS3.
* Ports: VDD VSS EN IGM1 IGM2 IGM3 IGM4 IVR1 IVR2 IVR3 IVR4 IVR5 IVR6 IVR7 VMID VS1 VS2 VS3
* Sizes from: g_m1 = 2 (1 - 1/sqrt(K))/R_b (beta multiplier, K = 4) and I_vr = VMID/R_vr, VMID = (17/36) VDD.
*
* Block note. IGM: an nfet beta multiplier with R_b a res_high_po, so the sscp's and pulser's g_m follow
* one resistor type (DR-5; g_m1 R_b = 0.84 at all three corners). IGM3 feeds the vco's tail: its
* current is flat over corners (24.6 / 25.7 / 25.1 uA), where a V/R current left the tail at 3.2 mA at
* ss and the lowest band's amplitude at 0.90 V (DR-9 asks >= 1.0 V). IGM4 feeds the divider chain's
* CML-to-CMOS converter, which dropped edges at ss on a V/R current (20 uA) at N = 31. IVR: V/R with V = VMID, a VDD fraction
* (not a stable voltage), so a CML swing I_vr R_L is VDD x a resistor ratio; I_vr itself moves with R
* (-20 % ss, +25 % ff). An OTA holds X, the source of pfet xmvr, at VMID across R_vr; xmvr's gate VR
* feeds the IVR mirrors. Start-up: while VN rests at 0 a VN-gated pfet lifts STU and xms1 pulls VP
* down; once VN ~0.7 V xms3 holds STU at VSS, xms1 is off and 0.1 uA remains. VMID: a resistor divider
* (Thevenin ~22 kOhm). VS2 = VMID - Vgs of a follower of 80 fingers of the vco's VS2 varactor slice
* (nfet_01v8 w=4.5 l=1) at the density where the slice's C-V is steepest, so that slice is centred at
* VT = VMID (-2 mV tt, +16 ss, -17 ff: a DC replica cannot follow the C-V's own temperature terms).
* VS3, VS1 = VS2 +- 0.3 V on a V/R-fed ladder (I R = 0.3 V x VDD/1.8). Range: VS2 - 0.3 is only 0-0.06 V,
* so VS1 rests at 65-105 mV, where the ladder's sink runs out of headroom (its shortfall, 0.7 uA, flows
* in the follower's sink). EN = 0: VP, VR at VDD; VN, STU, VS2 at VSS; the divider's switch open: no
* mirror, follower or ladder current (< 0.1 uA in all) and every output at VSS.
.subckt bias VDD VSS EN IGM1 IGM2 IGM3 IGM4 IVR1 IVR2 IVR3 IVR4 IVR5 IVR6 IVR7 VMID VS1 VS2 VS3

* ---- enable inverter
xmi1 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic inverter, minimum size, no static current
xmi2 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic inverter, minimum size

* ---- beta multiplier core, 25 uA a branch
xm1 VN VN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; (W/L)_1 = 5: V_ov ~0.2 V at 25 uA, strong inversion as the g_m law needs; L=2 for r_o
xm2 VP VN NR VSS sky130_fd_pr__nfet_01v8 w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 ; K = 4 copies of xm1: I R_b = V_ov1/2
xrb NR VSS VSS sky130_fd_pr__res_high_po w=1.41 l=13.6 ; R_b 3.4 kOhm sets 25 uA (I R_b = 85 mV); wide for matching
xm3 VN VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; feeds xm1; the unit of every output: V_sg ~1.2 V at 25 uA (|Vth| ~1 V), wide to keep it low
xm4 VP VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; pfet diode of the core, the unit of every IGM output
* wire load
cw1 VP VSS 5f
* wire load
cw2 VN VSS 5f

* ---- start-up, off once the core runs
xms2 SU ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; EN switch of the pull-up: no start-up current when EN = 0
xms5 STU VN SU VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pull-up gated by VN: ~1 uA while VN rests at 0, 0.1 uA at VN ~0.75 V (|Vth| ~1 V)
xms3 STU VN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong pull-down once VN > Vth: turns the start-up off
xms4 STU ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds STU low when EN = 0
xms1 VP STU VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak kick pulls VP low, xm4/xm3 lift VN out of zero; weak so IGM does not overshoot; off once STU is at VSS
* wire load
cw3 STU VSS 5f

* ---- power-down clamps
xmp1 VP EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; EN = 0: pfet mirrors off
xmp2 VN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; EN = 0: nfet mirrors off
xmp3 VR EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; EN = 0: V/R mirrors off
xmp4 VS2 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; EN = 0: VS1..VS3 to VSS through the ladder (no current flows)

* ---- constant-gm outputs, sourced into the blocks' nfet diodes
xmg1 IGM1 VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; 1:1 copy of xm4, 25 uA to sscp
xmg2 IGM2 VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; 1:1 copy of xm4, 25 uA to pulser

* ---- VMID divider: VMID = (17/36) VDD = 0.85 V at 1.8 V
xmd1 DT ENB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 ; divider switch, R_on ~0.2 kOhm: 0.4 % of the top leg; L = 0.5: off-state leakage 2 uA at ff/125 C with L = 0.15
xrd1 DT VMID VSS sky130_fd_pr__res_high_po w=0.69 l=99.2 ; top leg ~47.3 kOhm: 19 uA divider, Thevenin ~22 kOhm
xrd2 VMID VSS VSS sky130_fd_pr__res_high_po w=0.69 l=89 ; bottom leg ~42.5 kOhm: ratio 17/36

* ---- V/R reference: OTA holds X at VMID, I_vr = VMID/R_vr = 25 uA
xmo5 OT VN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; OTA tail, 2/5 of xm1: ~8 uA slews VR 1.2 V in < 0.3 us
xmo1 OD X OT VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; input on the diode side (X); wide for a low V_gs: tail keeps 0.19 V; g_m 86 uA/V
xmo2 VR VMID OT VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; input on the output side (VMID), matches xmo1
xmo3 OD OD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror load, V_sg ~1.2 V like xmvr's, so OD ~ VR and the offset stays small
xmo4 VR OD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror load, output VR
xmvr X VR VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; V/R pass device, the unit of every IVR output; the mirrors' 1.4 pF of gate on VR is the loop's dominant pole
xrvr X VSS VSS sky130_fd_pr__res_high_po w=0.69 l=71 ; R_vr ~34 kOhm: 0.85 V / 34 kOhm = 25 uA
* wire load
cw4 VR VSS 5f
* wire load
cw5 X VSS 5f

* ---- V/R outputs, sourced into the blocks' nfet diodes
xmv0 IGM3 VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; 1:1 copy of xm4, 25 uA constant-gm to the vco's tail mirror (DR-9)
xmv1 IVR1 VR VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; 1:1, 25 uA to buffer A
xmv2 IVR2 VR VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; 1:1, 25 uA to buffer B
xmv3 IVR3 VR VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; 1:1, 25 uA to div23_cml 1
xmv4 IVR4 VR VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; 1:1, 25 uA to div23_cml 2
xmv5 IVR5 VR VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; 1:1, 25 uA to div4_cml
xmv6 IVR6 VR VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; 1:1, 25 uA to cml2cmos
xmv7 IVR7 VR VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; 1:1, 25 uA to fll_cp
xmg4 IGM4 VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; 1:1 copy of xm4, 25 uA constant-gm to the divider chain's CML-to-CMOS (at 20 uA, ss, it dropped edges)

* ---- varactor replica and VS ladder
xmr VDD VMID VS2 VSS sky130_fd_pr__nfet_01v8 w=360 l=1 nf=80 ad=52.2 as=53.5 pd=383.2 ps=392.8 ; replica: 80 fingers of the vco's VS2 slice (w=4.5 l=1) at the C-V steepest density
xmrs VS2 VN VSS VSS sky130_fd_pr__nfet_01v8 w=2.82 l=2 ad=0.8178 as=0.8178 pd=6.22 ps=6.22 ; follower sink 6.1 uA: 5.4 uA in the replica (C-V steepest density, set at tt), 0.7 uA ladder shortfall
xmlp VS3 VR VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=1.1 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; ladder source, ~1/6.4 of xmvr: 3.9 uA (narrow: W set by simulation)
xrl1 VS3 VS2 VSS sky130_fd_pr__res_high_po w=0.35 l=75 ; 76 kOhm x 3.9 uA = 0.3 V: VS3 = VS2 + 0.3; 76 kOhm x 1 pF settles in 0.4 us
xrl2 VS2 VS1 VSS sky130_fd_pr__res_high_po w=0.35 l=75 ; same: VS1 = VS2 - 0.3 where that is above VSS
xmlq LN VR VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=1.1 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; copy of the ladder current for the sink
xmln LN LN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; nfet diode of the ladder current; wide so the sink keeps it down to ~0.1 V
xmls VS1 LN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; ladder sink 3.9 uA, so the follower keeps its own current
.ends bias
