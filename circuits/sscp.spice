* sscp: sub-sampling charge pump with current steering. While PULSE and EN are high it puts
* I = g_m (SP - SN) into VT, SP > SN sourcing (VT rises, the oscillator slows); q = g_m v tau a cycle.
* Ports: VDD VSS SP SN PULSE EN GM31 VT IB (IB: the bias's constant-gm IGM1, 16.4 - 40.7 uA sourced in).
* Sizes from a degenerated pair: each side has its own tail, 2 IB, and R_s (res_high_po, 9.5 kOhm at tt)
* joins the two sources, so I_SN - I_SP = 2 v / (R_s + 2/g_m1) and, with I(VT) = I_up - 2 (10/11) I_SP,
* I_up = (10/11)(I_SP + I_SN): g_m = (11/11) 2/(R_s + 2/g_m1) at GM31 = 0, (10/11) of it at GM31 = 1.
* g_m1 (standard pfet, 10/0.15 at 2 IB) is about 0.4 mS, so 2/g_m1 is a third of R_s + 2/g_m1 and g_m
* follows 1/R_s: g_m R_lpf (the loop filter's res_high_po, 3.95 kOhm at tt) is 0.473 - 0.502 over
* the five corners (sscp deck; g_m 104 - 149 uA/V) where the undegenerated lvt pair gave 0.431 - 0.618. The largest
* signal current g_m 0.3 V = 39 uA stays under the side's 2 IB except at ss/-40 C (33 uA), where the
* + side compresses: the charge a cycle stays within 10 % of g_m v w to +-300 mV at four corners and
* to +181 / -289 mV at ss/-40 C (0.80 ns pulse). The cost: twice the standing current for the same g_m, so a
* mirror's relative mismatch refers to twice the input offset: the down device carries 4 IB, so 1 %
* of error in the down mirror is 5 (ss/-40 C) to 11 mV (ff/125 C) of held offset. Mismatch (spe
* bench, one device's V_th moved at a time, ff/125 C and ss/-40 C): the down mirror xna : xdo : xdx
* is 94 % of the locked phase's variance (0.7 - 1.1 ps a mV of V_th difference), the tails and the
* up device 2 %, the pair 1 %, buffer A and the sampler under 0.1 % (ff/125 C). The mirror can grow
* neither in area (L = 0.3 is set by its settling at ss/-40 C) nor in V_gs or source degeneration
* (the pair's drain is at the edge of saturation at ff/125 C): failure notes.
* Note: why this topology (design review RV-1). The output devices never switch: the down device
* (a 2:1 copy of side SP's nfet diode) and the up device (a copy of the tails' pfet mirror) conduct all
* the time, their drains joined at node o. Two transmission gates steer o: to VT while on = PULSE.EN,
* else to the dummy node VD, which a unity-gain buffer (two 5-transistor followers, nfet and pfet
* pairs, so that VD follows VT over 0.4 - 1.3 V) and 0.45 pF hold at VT. No source node charges
* back after the pulse, and o moves only by the gates' drop. The pump is single-sided (one nfet
* mirror in the signal path, no pfet mirror) for speed: the held voltage steps in at the hold edge,
* ~250 ps before the window, and side SP's mirror must settle inside that. Side SN's current goes to
* a matched dummy diode so that both drains of the pair sit alike. The up current is the tails'
* copy, untrimmed: a 1.5 % trim that centred this deck's first-cycle charge with SP = SN moved the
* locked offset (spe bench, no mismatch) from 0.2 - 1.4 ps to 0.8 - 3.1 ps. A tail mismatch dI
* enters as dI/g_m of offset.
* GM31 = 1 steers the extra unit (1 of 11 on each side, node x) to VD for good: g_m x 10/11.
* The steering gates are 4 um wide: at ss/-40 C a 2 um VT-side gate (R_on ~5 kOhm at mid-rail)
* left o settling through the window and the charge inside it at 0.74 - 0.84 of g_m v w.
* Range and power-down. VT 0.4 - 1.3 V: the up device keeps 0.4 V at 1.71 V; the down device's
* mirror (L = 0.3 for speed) and the up mirror (L = 2) move the idle current with VT (+7 to +8 uA at
* 0.45 V, -8 to -20 uA at 1.25 V over tt, ss/-40 C, ff/125 C), and VD follows VT only within the idle
* current times the buffer's 1/g_m (40 - 72 mV, sscp deck), which moves the charge a cycle there
* (C_o (VD - VT)): the spe bench's window row judges it, and misses (cascoded outputs were tried:
* failure notes). EN = 0 steers every output to VD: VT sees only the steering gates' off leakage at
* V_DS = VD - VT (pA). The VT-side pfet gates sit in
* an n-well of their own tied to VT (VD-side to VD): no body effect, so they still conduct at
* mid-rail at ss/-40 C. IB = 0 turns everything off. 0.54 mW at tt (sscp deck, 0.36 mW before the
* degenerated pair): tails 4 IB, up/down 4 IB, buffer 4 IB, bias 3 IB.
.subckt sscp VDD VSS SP SN PULSE EN GM31 VT IB
* bias: IB into an nfet diode, 2 x into the pfet diode pb, which feeds the two tails, the up devices and the buffer's pfet tail
xmb IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; diode for IB; L = 1 for mirror accuracy
xmn pb IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 units: 2 IB into the pfet diode
xmpb pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=22 l=2 nf=11 ad=3.48 as=3.48 pd=27.48 ps=27.48 ; pfet diode, 11 units of 2/2 at 2 IB; L = 2 halves the tails' and up device's V_SD dependence
xmta ta pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=22 l=2 nf=11 ad=3.48 as=3.48 pd=27.48 ps=27.48 ; side SP's tail, 2 IB (11 units of pb); ta sits at 1.0 - 1.3 V, 0.4 V from VDD at ss/-40 C
xmtb tb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=22 l=2 nf=11 ad=3.48 as=3.48 pd=27.48 ps=27.48 ; side SN's tail, matched to xmta
* input pair at the held common mode, about 0.2 V, degenerated by R_s between the two sources
xm1 da SP ta VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; g_m1 about 0.4 mS at 2 IB (tt), 2/g_m1 a third of R_s + 2/g_m1; standard pfet: its |V_th| keeps it saturated with its drain at 0.6 - 0.7 V and its gate at 0.05 V (an lvt pfet's 0.24 V at 125 C does not); L = 0.15: 1.5 um^2 of gate on the held node, as the lvt pair had
xm2 db SN tb VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; matched to xm1
xrs ta tb VSS sky130_fd_pr__res_high_po w=1.41 l=40 ; R_s 9.5 kOhm at tt: the lpf's resistor type and width, so g_m R_lpf holds over the corners
* side SP: nfet diode, copied 2:1 to the down devices; side SN: a matched dummy diode
xna da da VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.5 l=0.3 nf=11 ad=0.87 as=0.87 pd=9.48 ps=9.48 ; 11 units of 0.5/0.3 at 2 IB: L = 0.3 sets the mirror's settling after the hold edge (0.4 left the + side 3 % short at ss/-40 C)
xnb db db VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.5 l=0.3 nf=11 ad=0.87 as=0.87 pd=9.48 ps=9.48 ; matched to xna: side SN's load, no output
xdo o da VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3 nf=20 ad=1.45 as=1.595 pd=15.8 ps=17.38 ; down device, 20 units: 2 x (10/11) I_SP, always on
xdx x da VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16 ; down device, the GM31 unit pair: 2 x (1/11) I_SP
* up devices: copies of the tail current, always on
xuo o pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38 ; up device, 20 units: (10/11) of both tails; saturated to 1.3 V at 1.71 V
xux x pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; up device, the GM31 units: (1/11) of both tails
* steering: o (and x) to VT inside the window, to VD outside it; make-before-break by the drive order
xs1n o on VT VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; VT gate, nfet, 4 um: conducts at the window's low end; its width sets o's settling in the window (R_on C_o)
xs1p o onb VT VT sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; VT gate, pfet in an n-well on VT (no body effect); w balances xs1n's channel charge
xs2n o onb VD VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; dummy-side gate, matched to xs1n so o sits alike in both states
xs2p o on VD VD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; dummy-side gate, matched to xs1p, n-well on VD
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
xbt2 tp pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=22 l=2 nf=11 ad=3.48 as=3.48 pd=27.48 ps=27.48 ; pfet pair's tail, 2 IB (11 units of pb); starves above VT = 1.0 V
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
cw1 ta VSS 5f
* wire load
cw8 tb VSS 5f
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
