* sscp: sub-sampling charge pump. While PULSE (and EN) is high it puts I = g_m (SP - SN) into VT,
* SP > SN sourcing (VT rises, the oscillator slows); K_d = g_m * A * tau * f_ref = 130 uA/V x 0.395 V x 0.70 ns x 156.25 MHz = 5.6 uA/rad.
* Ports: VDD VSS SP SN PULSE EN GM31 VT IB (IB: 25 uA constant-g_m current sourced in by the bias).
* Sizes from g_m = 2 I_D / V_ov = 128 uA/V at I_D = 25 uA a side (V_ov about 0.39 V, also the linear range).
* Note: a pfet pair, since the held common mode is buffer A's, about 0.2 V. Each side's current
* goes into an nfet diode; side SP is mirrored straight to the down device (sink on VT), side SN
* through a pfet diode to the up device (source into VT), so I(VT) = I_SN - I_SP = g_m (SP - SN).
* The output devices' drains sit on VT at all times; the pulse switches their sources (nfet to VSS,
* pfet to VDD), so there is no drain node to share charge with VT, and with the switches open VT
* sees only the source switches' sub-threshold current, throttled by the output device above them.
* The mirrors run at L = 1 for ratio (offset); their settling after a new held value is to be checked.
* Each output is 10 + 1 units against an 11-unit diode; GM31 = 1 opens the extra unit's source:
* g_m x 10/11 = g_m / 1.10. EN = 0 keeps every source switch open (pump off, VT untouched).
.subckt sscp VDD VSS SP SN PULSE EN GM31 VT IB
* bias: IB into an nfet diode, 2 x to a pfet diode, 1 x to the tail
xmb IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; diode for IB = 25 uA; L = 1 for mirror accuracy
xmn pb IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 units: 50 uA into the pfet diode
xmpb pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; pfet diode at 50 uA
xmt tail pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 50 uA tail, 25 uA a side
* input pair
xm1 da SP tail VDD sky130_fd_pr__pfet_01v8 w=2.9 l=0.35 nf=1 ad=0.841 as=0.841 pd=6.38 ps=6.38 ; g_m 128 uA/V at 25 uA; standard V_th lifts the tail so the pair stays saturated
xm2 db SN tail VDD sky130_fd_pr__pfet_01v8 w=2.9 l=0.35 nf=1 ad=0.841 as=0.841 pd=6.38 ps=6.38 ; matched to xm1
* side SP: nfet diode, mirrored to the down device (sink on VT)
xna da da ra VSS sky130_fd_pr__nfet_01v8 w=5.5 l=1 nf=11 ad=0.87 as=0.87 pd=9.48 ps=9.48 ; 11 units of 0.5/1; L = 1 keeps the copies' ratio as VT moves
xra ra VDD VSS VSS sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 nf=2 ad=0.638 as=1.276 pd=4.98 ps=9.96 ; replica of the down switches, always on, keeps the ratio
xdo VT da sd1 VSS sky130_fd_pr__nfet_01v8 w=5 l=1 nf=10 ad=0.725 as=0.87 pd=7.9 ps=9.48 ; down device, 10 units
xsd1 sd1 on VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; down switch: 25 mV at 25 uA
xdx VT da sd2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; down device, the GM31 unit
xsd2 sd2 on31 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; its switch, about the drop of xsd1 (minimum width)
* side SN: nfet diode, copied into a pfet diode, mirrored to the up device (source into VT)
xnb db db rb VSS sky130_fd_pr__nfet_01v8 w=5.5 l=1 nf=11 ad=0.87 as=0.87 pd=9.48 ps=9.48 ; matched to xna
xrb rb VDD VSS VSS sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 nf=2 ad=0.638 as=1.276 pd=4.98 ps=9.96 ; matched to xra
xnc pu db rc VSS sky130_fd_pr__nfet_01v8 w=5.5 l=1 nf=11 ad=0.87 as=0.87 pd=9.48 ps=9.48 ; copies I_SN 1:1 into the pfet diode
xrc rc VDD VSS VSS sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 nf=2 ad=0.638 as=1.276 pd=4.98 ps=9.96 ; matched to xra
xpu pu pu ru VDD sky130_fd_pr__pfet_01v8_lvt w=11 l=1 nf=11 ad=1.74 as=1.74 pd=15.48 ps=15.48 ; pfet diode, 11 units of 1/1
xru ru VSS VDD VDD sky130_fd_pr__pfet_01v8 w=13.2 l=0.35 nf=11 ad=2.088 as=2.088 pd=17.88 ps=17.88 ; replica of the up switches (11 units), always on
xuo VT pu su1 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=10 ad=1.45 as=1.74 pd=12.9 ps=15.48 ; up device, 10 units; saturated to VT = 1.3 V at 1.71 V
xsu1 su1 onb VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.35 nf=10 ad=1.74 as=2.088 pd=14.9 ps=17.88 ; up switch, 10 units: 30 mV at 25 uA; L = 0.35 for leakage at 125 C
xux VT pu su2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; up device, the GM31 unit
xsu2 su2 onb31 VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.35 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; its switch, one unit of xsu1
* control: on = PULSE.EN, on31 = PULSE.EN.!GM31, with complements
xl1a onb PULSE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND2 pull-up
xl1b onb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND2 pull-up
xl1c onb PULSE l1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND2 pull-down
xl1d l1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND2 pull-down
xl2p on onb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the down switches
xl2n on onb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the down switches
xl3p g31b GM31 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; static inverter
xl3n g31b GM31 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; static inverter
xl4a onb31 PULSE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND3 pull-up
xl4b onb31 EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND3 pull-up
xl4c onb31 g31b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND3 pull-up
xl4d onb31 PULSE l2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; NAND3 pull-down, same speed as the NAND2
xl4e l2 EN l3 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; NAND3 pull-down
xl4f l3 g31b VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; NAND3 pull-down
xl5p on31 onb31 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; drives one unit's switch
xl5n on31 onb31 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; drives one unit's switch
* wire load
cw1 tail VSS 5f
* wire load
cw2 da VSS 5f
* wire load
cw3 db VSS 5f
* wire load
cw4 pu VSS 5f
* wire load
cw5 on VSS 5f
* wire load
cw6 onb VSS 5f
.ends sscp
