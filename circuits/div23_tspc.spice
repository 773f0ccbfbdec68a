* div23_tspc: Vaucher /2/3 cell in TSPC logic, the last two cells of the program counter (P2, P3).
* Ports: VDD VSS CK MI MO P Q (all CMOS; MI, MO ACTIVE HIGH; Q = this cell's output, the next CK).
* Sizes from the loop CK -> Z1 -> q1 -> AOI -> X1 inside one period of 1.4 GHz (714 ps) at ss:
* each stage ~60-90 ps into ~5 fF, so minimum-length devices of 0.84 - 1.68 um do it.
* Logic (two TSPC flip-flops on the rising edge of CK):
*   q1+ = NOT (q1 OR (m AND P))  (AOI21)     m+ = q1 AND MI  (NAND2 into the inverting flop)
* Note: each flop is the nine-device true single-phase clock flop (p-latch, precharged n-stage,
* n-latch); its third-stage node Z = NOT D is buffered by an inverter before any logic or output,
* so the dynamic node sees a fixed load. Stage 2 is wide and stage 3's stack narrow, so the
* precharge glitch on Z at the clock's rise stays below the buffer's threshold. Starts from any
* state (every state of (q1, m) reaches the cycle). The last cell's MI is tied to VDD.
.subckt div23_tspc VDD VSS CK MI MO P Q
* ---- logic in front of flop 1: d1 = NOT (q1 OR (MO AND P))
xa1 d1 Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; AOI21 pull-down branch q1
xa2 d1 MO na VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; AOI21 m AND P branch: 1.5x for the series pair
xa3 na P VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; as xa2
xa4 pa Q VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 ; AOI21 pull-up: q1 pfet in series, 2x for the stack
xa5 d1 MO pa VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 ; as xa4
xa6 d1 P pa VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 ; as xa4
* ---- flop 1 (D = d1, Z1 = NOT d1, Q = q1 = NOT Z1)
xf1p1 f1n1 d1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; stage 1 pull-up, two in series: 2x pfet
xf1p2 f1x CK f1n1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; as xf1p1
xf1n1 f1x d1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; stage 1 pull-down
xf1p3 f1y CK VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; stage 2 precharge
xf1n2 f1y f1x f1n2 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; stage 2 evaluate: wide, Y falls fast (glitch on Z short)
xf1n3 f1n2 CK VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; as xf1n2
xf1p4 f1z f1y VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; stage 3 pull-up
xf1n4 f1z CK f1n3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; stage 3 stack: narrow, keeps the glitch small
xf1n5 f1n3 f1y VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as xf1n4
xf1i1 Q f1z VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; output inverter: drives the next cell's CK (~10 fF)
xf1i2 Q f1z VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 ; 2x n: equal edges
* ---- logic in front of flop 2: d2 = NAND(q1, MI)
xb1 d2 Q nb VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; NAND2 series pair: 1.5x
xb2 nb MI VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; as xb1
xb3 d2 Q VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; NAND2 pull-ups in parallel
xb4 d2 MI VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; as xb3
* ---- flop 2 (D = d2, Z2 = NOT d2 = q1 AND MI = m; mb = NOT Z2, MO = NOT mb)
xf2p1 f2n1 d2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; as xf1p1
xf2p2 f2x CK f2n1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; as xf1p1
xf2n1 f2x d2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as xf1n1
xf2p3 f2y CK VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; as xf1p3
xf2n2 f2y f2x f2n2 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; as xf1n2
xf2n3 f2n2 CK VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; as xf1n2
xf2p4 f2z f2y VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; as xf1p4
xf2n4 f2z CK f2n3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as xf1n4
xf2n5 f2n3 f2y VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as xf1n4
xf2i1 mb f2z VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; buffer of the dynamic node
xf2i2 mb f2z VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; 2x n
xf2i3 MO mb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; MO driver: previous cell's MI (a few fF)
xf2i4 MO mb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; 2x n
* ---- wire load (5 fF a fast node)
cw1 CK VSS 5f ; wire load
cw2 d1 VSS 5f ; wire load
cw3 f1x VSS 5f ; wire load
cw4 f1y VSS 5f ; wire load
cw5 f1z VSS 5f ; wire load
cw6 Q VSS 5f ; wire load
cw7 d2 VSS 5f ; wire load
cw8 f2x VSS 5f ; wire load
cw9 f2y VSS 5f ; wire load
cw10 f2z VSS 5f ; wire load
cw11 MO VSS 5f ; wire load
.ends div23_tspc
