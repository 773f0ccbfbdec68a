* fll_cp: the FLL's charge pump on VT. UP (DIV late: raise f) SINKS I from VT, DN SOURCES I into VT,
* since the oscillator's frequency falls as VT rises.
* Ports: VDD VSS UP DN EN VT IB.
* I = 6 x IB = 150 uA: nfet mirror 1:6 at L = 1 (sink), pfet mirror 1:6 at L = 0.5 (source), each
* sized for V_ov ~ 0.15 V so that source + switch fit in 0.41 V (VT = 1.3 V at VDD = 1.71 V).
*
* Note. Current steering: the sink and the source stay on while EN = 1 and are switched between VT
* and a dummy node DM, so the switches move only when UP or DN moves (none while both are low: no
* charge into VT when idle). When both idle, the source's current flows through DM into the sink;
* their difference, and each one's full current while the other is on VT, goes into two stacked-diode
* clamps that hold DM between ~0.5 V and ~1.2 V, inside both mirrors' compliance and near the VT window.
* EN = 0: the mirror gates are pulled to the rails (nfet gate to VSS, pfet gate to VDD) and both VT
* switches are held off with their inner nodes on DM, so each off switch sees V_GS <= -0.4 V: VT is
* untouched, leakage is the switches' junctions only. IB (25 uA from the bias) still flows in its diode.
.subckt fll_cp VDD VSS UP DN EN VT IB

* ---- control: upe = UP.EN drives the sink's VT switch, upn its dummy switch; dnn = not(DN.EN)
* ---- drives the source's VT pfet switch, dne its dummy pfet switch
xml1 upn UP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; NAND(UP, EN) pull-up, unit
xml2 upn EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; unit
xml3 upn UP upa VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; stack of two, 2x minimum
xml4 upa EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; stack of two
xml5 upe upn VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; drives the 4 um switch, 2x unit
xml6 upe upn VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; unit
xml7 dnn DN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; NAND(DN, EN) pull-up, unit
xml8 dnn EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; unit
xml9 dnn DN dna VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; stack of two
xml10 dna EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; stack of two
xml11 dne dnn VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; drives the 8 um dummy switch
xml12 dne dnn VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; unit
xml13 enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static EN inverter, unit
xml14 enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
* wire load
cw1 upn VSS 5f
* wire load
cw2 upe VSS 5f
* wire load
cw3 dnn VSS 5f
* wire load
cw4 dne VSS 5f

* ---- bias: IB into the diode xmb1; EN connects its gate to the sink line ng (transmission gate) or
* ---- grounds ng; xmb5 copies 25 uA into the pfet diode xmb6, whose gate line pg EN = 0 pulls to VDD
xmb1 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; diode, 25 uA at V_ov ~ 0.15 V; L = 1 for r_o and match
xmb2 ng EN IB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; gate-line switch, no DC current through it
xmb3 ng enb IB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; gate-line switch, pfet half
xmb4 ng enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; EN = 0: sink line to VSS (sink off)
xmb5 pg ng VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; 1:1 copy of IB for the pfet mirror
xmb6 pg pg VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; pfet diode, 25 uA at V_ov ~ 0.17 V
xmb7 pg EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; EN = 0: source line to VDD (source off)

* ---- sink (UP): 150 uA, switched between VT (upe) and DM (upn)
xmn1 ns ng VSS VSS sky130_fd_pr__nfet_01v8 w=42 l=1 nf=6 ad=6.09 as=8.12 pd=43.74 ps=58.32 ; 6 x xmb1: 150 uA, V_DS,sat ~ 0.15 V at VT = 0.4 V
xsn1 VT upe ns VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 pd=8.58 as=1.16 ps=8.58 ; VT switch: R_on ~ 0.2 kOhm, 30 mV at 150 uA; drawn junctions for leakage
xsn2 DM upn ns VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; dummy switch, as xsn1
* wire load
cw5 ns VSS 5f

* ---- source (DN): 150 uA, switched between VT (dnn low) and DM (dne low)
xmp1 ps pg VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=6 ad=13.92 as=18.56 pd=97.74 ps=130.3 ; 6 x xmb6: 150 uA, fits 0.41 V with its switch
xsp1 VT dnn ps VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 pd=16.58 as=2.32 ps=16.58 ; VT switch: R_on ~ 0.3 kOhm at VT = 1.3 V
xsp2 DM dne ps VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; dummy switch, as xsp1
* wire load
cw6 ps VSS 5f

* ---- DM clamps: two nfet diodes to VSS (conduct above ~1.1 V), two pfet diodes from VDD (below ~0.6 V)
xmc1 DM DM dc1 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; takes the source's 150 uA at DM ~ 1.2 V
xmc2 dc1 dc1 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; second diode: no standing current at VDD
xmc3 dc2 dc2 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; gives the sink's 150 uA at DM ~ 0.5 V
xmc4 DM DM dc2 VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; second diode
* wire load
cw7 DM VSS 5f
.ends fll_cp
