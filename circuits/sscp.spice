* sscp: sub-sampling charge pump with current steering. While PULSE and EN are high it puts
* I = g_m (SP - SN) into VT, SP > SN sourcing (VT rises, the oscillator slows); q = g_m v tau a cycle.
* Ports: VDD VSS SP SN PULSE EN GM31 VT IB (IB: the bias's constant-gm IGM1, 16.4 - 40.7 uA sourced in).
* Sizes from g_m = 2 I_D / V_ov = 130 uA/V at I_D = 25 uA a side of an lvt pfet pair (V_ov about 0.38 V),
* and I(VT) = I_up - 2 (10/11) I_SP with I_up = (10/11) I_tail = (10/11)(I_SP + I_SN), so
* I(VT) = (10/11)(I_SN - I_SP) = (10/11) g_m (SP - SN) at GM31 = 1 and (11/11) g_m (SP - SN) at GM31 = 0.
* Note: why this topology (design review RV-1). The output devices never switch: the down device
* (a 2:1 copy of side SP's nfet diode) and the up device (a copy of the tail's pfet mirror) conduct all
* the time, their drains joined at node o. Two transmission gates steer o: to VT while on = PULSE.EN,
* else to the dummy node VD, which a unity-gain buffer (two 5-transistor followers, nfet and pfet
* pairs, so that VD follows VT over 0.4 - 1.3 V) and 0.45 pF hold at VT. No source node charges
* back after the pulse, and o moves only by the gates' drop. The pump is single-sided (one nfet
* mirror in the signal path, no pfet mirror) for speed: the held voltage steps in at the hold edge,
* ~130 ps before PULSE, and side SP's mirror must settle inside that. Side SN's current goes to a
* matched dummy diode so that both drains of the pair sit alike. The up current is the tail current's
* copy, so a tail error cancels only through the tail mirror's match (both lvt, L = 1).
* GM31 = 1 steers the extra unit (1 of 11 on each side, node x) to VD for good: g_m x 10/11.
* Range and power-down. VT 0.4 - 1.3 V: the up device keeps 0.4 V at 1.71 V, the down device's
* mirror drops g_m by about 5 % at 0.4 V and raises it 5 % at 1.3 V (L = 0.4 for speed); VD follows
* VT within 35 - 80 mV at the range's ends (the idle current times the buffer's 1/g_m), which moves
* the charge a cycle there (C_o (VD - VT)). EN = 0 steers every output to VD: VT sees only the
* steering gates' off leakage at V_DS = VD - VT (pA). The VT-side pfet gates sit in an n-well of
* their own tied to VT (VD-side to VD): no body effect, so they still conduct at mid-rail at
* ss/-40 C. IB = 0 turns everything off. 0.36 mW at tt (sscp deck): pair tail 2 IB, up/down 2 IB,
* buffer 4 IB, bias 3 IB.
.subckt sscp VDD VSS SP SN PULSE EN GM31 VT IB
* bias: IB into an nfet diode, 2 x into the pfet diode pb, which feeds the tail, the up devices and the buffer's pfet tail
xmb IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; diode for IB; L = 1 for mirror accuracy
xmn pb IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 units: 2 IB into the pfet diode
xmpb pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=11 l=1 nf=11 ad=1.74 as=1.74 pd=15.48 ps=15.48 ; pfet diode, 11 units of 1/1 at 2 IB
xmt tail pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=11 l=1 nf=11 ad=1.74 as=1.74 pd=15.48 ps=15.48 ; tail 2 IB, 11 units; lvt pair keeps it 0.7 V from triode
* input pair at the held common mode, about 0.2 V
xm1 da SP tail VDD sky130_fd_pr__pfet_01v8_lvt w=3.4 l=0.35 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38 ; g_m 130 uA/V at 25 uA; lvt so the tail sits near 1.0 V
xm2 db SN tail VDD sky130_fd_pr__pfet_01v8_lvt w=3.4 l=0.35 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38 ; matched to xm1
* side SP: nfet diode, copied 2:1 to the down devices; side SN: a matched dummy diode
xna da da VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.5 l=0.4 nf=11 ad=0.87 as=0.87 pd=9.48 ps=9.48 ; 11 units of 0.5/0.4: L = 0.4 sets the mirror's settling after the hold edge
xnb db db VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.5 l=0.4 nf=11 ad=0.87 as=0.87 pd=9.48 ps=9.48 ; matched to xna: side SN's load, no output
xdo o da VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.4 nf=20 ad=1.45 as=1.595 pd=15.8 ps=17.38 ; down device, 20 units: 2 x (10/11) I_SP, always on
xdx x da VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.4 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16 ; down device, the GM31 unit pair: 2 x (1/11) I_SP
* up devices: copies of the tail current, always on
xuo o pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=10 ad=1.45 as=1.74 pd=12.9 ps=15.48 ; up device, 10 units: (10/11) I_tail; saturated to 1.3 V at 1.71 V
xux x pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; up device, the GM31 unit: (1/11) I_tail
* steering: o (and x) to VT inside the window, to VD outside it; make-before-break by the drive order
xs1n o on VT VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; VT gate, nfet: conducts at the window's low end
xs1p o onb VT VT sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; VT gate, pfet in an n-well on VT (no body effect); w balances xs1n's channel charge
xs2n o onb VD VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; dummy-side gate, matched to xs1n so o sits alike in both states
xs2p o on VD VD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; dummy-side gate, matched to xs1p, n-well on VD
xs3n x on31 VT VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; GM31 unit's VT gate (minimum width: it carries 1/11)
xs3p x onb31 VT VT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; GM31 unit's VT gate, n-well on VT
xs4n x onb31 VD VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; GM31 unit's dummy-side gate
xs4p x on31 VD VD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; GM31 unit's dummy-side gate, n-well on VD
* unity-gain buffer: VD follows VT; nfet follower for the upper part of the range, pfet follower for the lower
xbt1 tn IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; nfet pair's tail, 2 IB; starves below VT = 0.5 V, where the pfet pair takes over
xba1 n1 VT tn VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; + input on VT; wide, near weak inversion: g_m about 0.4 mS
xba2 VD VD tn VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; - input on VD (unity gain), matched to xba1
xbl1 n1 n1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; mirror load; lvt keeps n1 high so xba1 stays saturated to VT = 1.3 V
xbl2 VD n1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; mirror output, matched to xbl1; L = 2 for gain
xbt2 tp pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=11 l=1 nf=11 ad=1.74 as=1.74 pd=15.48 ps=15.48 ; pfet pair's tail, 2 IB (11 units of pb); starves above VT = 1.0 V
xbp1 m1 VT tp VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; + input on VT; works from VT = 0.4 V
xbp2 VD VD tp VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; - input on VD, matched to xbp1
xbk1 m1 m1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; mirror load, lvt: m1 low so xbp1 stays saturated at VT = 0.4 V
xbk2 VD m1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; mirror output, matched to xbk1
xcd VD VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; 0.45 pF: holds VD through the pulse and the tracking ripple (a few mV at 4.7 GHz); dominant pole of the followers
* control: on = PULSE.EN and its complement onb through a pass gate of one inverter's delay, so the
* two gates trade places at once; on31 = PULSE.EN.!GM31 with complement, for the GM31 unit
xl1a nd PULSE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; NAND2 pull-up
xl1b nd EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; NAND2 pull-up
xl1c nd PULSE l1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; NAND2 pull-down, drives the inverter and the pass gate
xl1d l1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; NAND2 pull-down
xl2p on nd VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; on driver: four gates and 5 fF, edges about 30 ps
xl2n on nd VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; on driver
xl6n onb VDD nd VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; always-on pass gate: onb = nd, delayed like the inverter
xl6p onb VSS nd VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; pass gate, pfet half
xl3p g31b GM31 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; static inverter
xl3n g31b GM31 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; static inverter
xl4a onb31 PULSE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND3 pull-up
xl4b onb31 EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND3 pull-up
xl4c onb31 g31b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND3 pull-up
xl4d onb31 PULSE l2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; NAND3 pull-down
xl4e l2 EN l3 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; NAND3 pull-down
xl4f l3 g31b VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; NAND3 pull-down
xl5p on31 onb31 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; drives the GM31 unit's gates
xl5n on31 onb31 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; drives the GM31 unit's gates
* wire load
cw1 tail VSS 5f
* wire load
cw2 da VSS 5f
* wire load
cw3 db VSS 5f
* wire load
cw4 o VSS 5f
* wire load
cw5 on VSS 5f
* wire load
cw6 onb VSS 5f
* wire load
cw7 nd VSS 5f
.ends sscp
