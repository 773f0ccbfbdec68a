* tspc_div2: TSPC divide-by-2; CLK_LOGIC = REF/2 (78.125 MHz) and DIV2 = DIV/2 for the logic.
* Ports: VDD VSS CK Q (CMOS).
* Sizes from the load, not the speed: at 156.25 MHz each stage has 3.2 ns; Q drives ~20 fF of
* logic clock input, so its inverter is 2x minimum and everything else is minimum.
* Note: a nine-device true single-phase clock flop whose third-stage node Z = NOT D is fed back
* as D (a toggle), buffered by two inverters to Q; no reset: every state toggles on the next
* rising edge, so it starts in any state. The dynamic nodes hold 3.2 ns, far below their leak
* time at 125 C.
.subckt tspc_div2 VDD VSS CK Q
xp1 n1 z VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; stage 1 pull-up pair: 2x nfet for the stack
xp2 x CK n1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as xp1
xn1 x z VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xp3 y CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; stage 2 precharge
xn2 y x n2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; stage 2 evaluate: wider than stage 3, short glitch on z
xn3 n2 CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as xn2
xp4 z y VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; stage 3 pull-up
xn4 z CK n3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; stage 3 stack: minimum
xn5 n3 y VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xn4
xi1n zb z VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; buffer of the dynamic node: minimum load on z
xi1p zb z VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x n
xi2n Q zb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; output: ~20 fF of logic in < 100 ps
xi2p Q zb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; 2x n
cw1 x VSS 5f ; wire load
cw2 y VSS 5f ; wire load
cw3 z VSS 5f ; wire load
cw4 Q VSS 5f ; wire load
.ends tspc_div2
