* fll_cp: the FLL's charge pump on VT. UP (DIV late: raise f) SINKS I from VT, DN SOURCES I into VT,
* since the oscillator's frequency falls as VT rises.
* Ports: VDD VSS UP DN EN VT IB.
* I = 6 x IB: nfet mirror 1:6 at L = 1 (sink), pfet mirror 1:6 at L = 0.5 (source), each sized for
* V_ov ~ 0.15 V so that source + switch fit in 0.41 V (VT = 1.3 V at VDD = 1.71 V). IB is the bias
* block's IVR7 (V/R, 20.1 - 31.3 uA over the five corners; 25.1 uA at tt), so I = 113 - 188 uA over
* corners and VT 0.4 - 1.3 V (145 - 151 up, 139 - 144 down at tt) inside 150 uA +-30 %.
*
* Note. Current steering: the sink and the source stay on while EN = 1 and are switched between VT
* and a dummy node DM, so the switches move only when UP or DN moves (none while both are low: no
* charge into VT when idle). DM is held at VT by two unity-gain followers in parallel (an lvt nfet
* pair for the upper part of the window, an lvt pfet pair for the lower, 1 x IB each) and carries
* 1 pF, so the steered nodes ns and ps sit at the same level whichever way they are switched and give
* VT no charge when they turn; the sink's dummy switch opens only after its VT switch has closed, so
* ns never floats onto VT. With the PFD at DZEN = 0 the FLL settles 15 - 29 ps from REF = DIV at VT =
* 0.85 V over the corners (fllcp bench, dz0_offset_ps; 47 - 226 ps with Release 1's diode clamps on DM).
* Range: at ss, -40 C, 1.71 V (the followers' worst case) DM sits 49 / 62 / 244 mV below VT at VT =
* 0.4 / 0.85 / 1.3 V: near the window's top the nfet pair runs short of headroom and the settling
* offset there is larger than the bench's figure (not yet measured). Current: 6 IB steered, 2 IB in
* the followers (50 uA at tt more than Release 1).
* EN = 0: the mirror gates are pulled to the rails (nfet gate to VSS, pfet gate to VDD), which also
* stops both followers; both VT switches are held off, so VT is untouched and leakage is the
* switches' junctions only. IB (IVR7) still flows in its diode.
.subckt fll_cp VDD VSS UP DN EN VT IB

* ---- control: upe = UP.EN drives the sink's VT switch, upd = not upe its dummy switch; dnn = not(DN.EN)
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
xml15 upd upe VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; upd = not upe: the dummy switch opens after the VT switch closes (ns never floats onto VT)
xml16 upd upe VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; unit
* wire load
cw1 upn VSS 5f
* wire load
cw2 upe VSS 5f
* wire load
cw3 dnn VSS 5f
* wire load
cw4 dne VSS 5f
* wire load
cw8 upd VSS 5f

* ---- bias: IB into the diode xmb1; EN connects its gate to the sink line ng (transmission gate) or
* ---- grounds ng; xmb5 copies IB into the pfet diode xmb6, whose gate line pg EN = 0 pulls to VDD
xmb1 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; diode, IVR7 (20 - 31 uA) at V_ov ~ 0.15 V; L = 1 for r_o and match
xmb2 ng EN IB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; gate-line switch, no DC current through it
xmb3 ng enb IB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; gate-line switch, pfet half
xmb4 ng enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; EN = 0: sink line to VSS (sink off)
xmb5 pg ng VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; 1:1 copy of IB for the pfet mirror
xmb6 pg pg VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; pfet diode, IB at V_ov ~ 0.17 V
xmb7 pg EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; EN = 0: source line to VDD (source off)

* ---- sink (UP): 150 uA, switched between VT (upe) and DM (upd)
xmn1 ns ng VSS VSS sky130_fd_pr__nfet_01v8 w=42 l=1 nf=6 ad=6.09 as=8.12 pd=43.74 ps=58.32 ; 6 x xmb1: 6 IB (150 uA at tt), V_DS,sat ~ 0.15 V at VT = 0.4 V
xsn1 VT upe ns VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 pd=8.58 as=1.16 ps=8.58 ; VT switch: R_on ~ 0.2 kOhm, 30 mV at 150 uA; drawn junctions for leakage
xsn2 DM upd ns VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; dummy switch, as xsn1
* wire load
cw5 ns VSS 5f

* ---- source (DN): 150 uA, switched between VT (dnn low) and DM (dne low)
xmp1 ps pg VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=6 ad=13.92 as=18.56 pd=97.74 ps=130.3 ; 6 x xmb6: 6 IB (150 uA at tt), fits 0.41 V with its switch
xsp1 VT dnn ps VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 pd=16.58 as=2.32 ps=16.58 ; VT switch: R_on ~ 0.3 kOhm at VT = 1.3 V
xsp2 DM dne ps VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; dummy switch, as xsp1
* wire load
cw6 ps VSS 5f

* ---- DM held at VT: two 5-transistor followers in parallel, an lvt nfet pair (works for VT above
* ---- ~0.6 V) and an lvt pfet pair (VT below ~1.0 V), each with 1 x IB; their output currents add on
* ---- DM, whose 1 pF takes the full pump current between the UP and DN edges (150 uA x 100 ps = 15 mV)
xbn0 tn ng VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; nfet follower's tail: 1 x IB, off with EN
xbn1 d1 VT tn VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; + input on VT
xbn2 DM DM tn VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; - input on DM (unity gain)
xbn3 d1 d1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; mirror load, diode
xbn4 DM d1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; mirror load, output onto DM
xbp0 tq pg VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; pfet follower's tail: 1 x IB (copy of xmb6), off with EN
xbp1 e1 VT tq VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; + input on VT
xbp2 DM DM tq VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; - input on DM (unity gain)
xbp3 e1 e1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror load, diode
xbp4 DM e1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror load, output onto DM
xcdm DM VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF: DM moves 15 mV while one current alone flows into it for 100 ps
* wire load
cw7 DM VSS 5f
.ends fll_cp
