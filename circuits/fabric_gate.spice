* fabric_gate: holds the fabric clock low until the loop is locked: cml2cmos's output -> CLK_FABRIC (200 fF), passed only while FABRIC_EN (from eupsa_ctrl, 1 in LOCKED) is 1.
* Ports: VDD VSS CK EN OUT (CK: cml2cmos's output; EN: FABRIC_EN; OUT: CLK_FABRIC, in phase with CK).
* Sizes from the output's t(20-80 %) = ln(4) R_on C_L <= 150 ps into 215 fF (cml2cmos's driver, R_on
* ~300 ohm at ss), one NAND2 stage before it at fan-out ~4, and the timing at 1.21 GHz at ss/-40 C:
* t_cq(flop 2) + t_DQ(latch) << T/2 = 413 ps, t_cq(flop 1) + t_setup(flop 2) << T = 826 ps.
*
* Note. Chain: two flops clocked by CK synchronise EN (flop 1's D is VDD, both reset while EN = 0),
* a latch open while CK is low (the enable changes only while CK is low), and NAND2(CK, L) with an
* inverter to the load: OUT = CK AND L (as the kit's dlclkp). EN = 0 resets flop 1 at once; flop 2
* and the latch clear from flop 1 on the next CK edges, so with CK running the enable falls one or two
* cycles later and always during a low phase: the last pulse is whole. Flop 2 and the latch are not
* reset by EN at once, since a reset of the latch's input just before CK rises would leave a runt.
* They get a delayed reset, RD = EN OR EN delayed by an RC (3.0 - 5.5 ns after EN falls; released at
* once when EN rises, while their inputs are still 0): it forces L = 0 when CK has stopped (either
* level) and holds every state element in reset while EN = 0 and div4_cml runs free without an
* input (1.2 - 1.9 GHz), so nothing needs to meet timing there. EN rising: flop 1 takes 1 on the
* first CK rise after it (it may go metastable at that edge: flop 2 samples it a period later), flop
* 2 on the next, the latch in the following low phase, so the first pulse is whole, 2 - 3 cycles
* after EN rises. The latch switches on CK and ckb, the flops on ckb and ckd, one inverter later:
* flop 2's output moves 190 - 350 ps after the latch has closed (hold) and settles before it opens.
* Range: CK up to ~2 GHz (the latch must settle within CK's low phase: ~100 ps at ss/-40 C; flop
* 2's output must settle within its high phase: ~250 ps); EN held >= one CLK_LOGIC period (12.8 ns)
* either way. Delay CK to OUT 90 - 170 ps over the corners, the same both edges within 25 ps.
* Power-down: with EN = 0 OUT is 0 and only the clock inverters and the NAND's input switch with
* CK; no static current. The kit's standard cells (dfrtp, dlclkp) are not used: their SPICE
* netlists carry no junction areas (RV-3).
.subckt fabric_gate VDD VSS CK EN OUT
* ---- clocks: ckb = NOT CK; the latch switches on CK and ckb, the flops on ckb and ckd (one
* inverter later), so flop 2's output moves after the latch has closed
xci1n ckb CK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; ~14 fF of TGs, keepers and wire: ~40 ps at ss/-40 C
xci1p ckb CK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; p:n = 2: equal edges
xci2n ckd ckb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; the flops' true clock
xci2p ckd ckb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; p:n = 2
* ---- enable: rn = EN buffered (flop 1's reset, active low), r = its inverse (active high)
xei1n r EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one small gate on the logic's wire
xei1p r EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; p:n = 2
xei2n rn r VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; drives the RC and flop 1's NAND
xei2p rn r VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; p:n = 2
* delayed reset: rdel is pulled to VDD at once while EN = 1 and falls through R C once EN = 0
* (tau = 28 kohm x ~105 fF = 2.9 ns at tt; the NOR, its pfets in series, trips below VDD/2, about
* 1.2 tau); rd = NOR(rn, rdel) is 1 only when both are low
xrd rn rdel VSS sky130_fd_pr__res_high_po w=0.35 l=30 ; 28 kohm: 325 ohm/sq x 86 sq
xrc rdel r VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; charges C within ~0.3 ns when EN rises: the delay does not depend on how long EN was 1
xcd rdel VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 98 fF: with R, delay > 1.5 T + t_cq (1.6 ns at 1.06 GHz, the lowest band's /4)
xnd1p rdx rn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; NOR2 series pfets, slow node: small
xnd2p rd rdel rdx VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; NOR2 series pfet on the RC node
xnd1n rd rn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; releases the reset at once when EN rises
xnd2n rd rdel VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; NOR2
xndin rdn rd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; rdn: the delayed reset, active low
xndip rdn rd VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; p:n = 2
* ---- flop 1: D = VDD, positive edge, reset by rn (at once). Master open while CK is low.
xa_tn am ckb VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; master TG n side (D = VDD: the p side passes the full level)
xa_tp am ckd VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; master TG p side
* amb = NAND(am, rn): the master's inverted state, forced 1 (stored 0) by the reset
xa_n1 amb am ax VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; NAND2 series n, 2 x min
xa_n2 ax rn VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; NAND2 series n on the reset
xa_p1 amb am VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; NAND2 pfet
xa_p2 amb rn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; NAND2 pfet on the reset
* master keeper: am = NOT amb while CK is high
xa_k1p ak1 amb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; clocked keeper inverter
xa_k2p am ckb ak1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; on while CK is high
xa_k2n am ckd ak2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; on while CK is high
xa_k1n ak2 amb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; clocked keeper inverter
* slave: open while CK is high
xa_sn asl ckd amb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; slave TG n side
xa_sp asl ckb amb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; slave TG p side
* q1 = NOR(asl, r): forced 0 by the reset
xa_q1p aqx r VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; NOR2 series p on the reset
xa_q2p q1 asl aqx VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; NOR2 series p
xa_q1n q1 asl VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; NOR2 n
xa_q2n q1 r VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; NOR2 n on the reset: q1 falls at once
* slave keeper: asl = NOT q1 while CK is low
xa_l1p al1 q1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; clocked keeper inverter
xa_l2p asl ckd al1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; on while CK is low
xa_l2n asl ckb al2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; on while CK is low
xa_l1n al2 q1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; clocked keeper inverter
* ---- flop 2: D = q1, the same cell, reset by the delayed reset (rdn, rd)
xb_tn bm ckb q1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; master TG n side
xb_tp bm ckd q1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; master TG p side
xb_n1 bmb bm bx VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; NAND2 series n, 2 x min
xb_n2 bx rdn VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; NAND2 series n on the delayed reset
xb_p1 bmb bm VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; NAND2 pfet
xb_p2 bmb rdn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; NAND2 pfet on the delayed reset
xb_k1p bk1 bmb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; clocked keeper inverter
xb_k2p bm ckb bk1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; on while CK is high
xb_k2n bm ckd bk2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; on while CK is high
xb_k1n bk2 bmb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; clocked keeper inverter
xb_sn bs ckd bmb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; slave TG n side
xb_sp bs ckb bmb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; slave TG p side
xb_q1p bqx rd VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; NOR2 series p on the delayed reset
xb_q2p q2 bs bqx VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; NOR2 series p
xb_q1n q2 bs VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; NOR2 n
xb_q2n q2 rd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; NOR2 n on the delayed reset
xb_l1p bl1 q2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; clocked keeper inverter
xb_l2p bs ckd bl1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; on while CK is low
xb_l2n bs ckb bl2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; on while CK is low
xb_l1n bl2 q2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; clocked keeper inverter
* ---- latch: open while CK is low (TG on CK and ckb), D = q2 buffered, output lm straight into the NAND;
* lmb = NAND(lm, rdn) closes the loop through a clocked inverter while CK is high and, with the
* delayed reset, forces lm = 0 (through that inverter while CK is high, through q2 = 0 while low)
xc_d1n q2b q2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; buffers q2 (a NOR with series pfets) for the TG's ~17 fF
xc_d1p q2b q2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; p:n = 2
xc_d2n q2d q2b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives lm through the TG
xc_d2p q2d q2b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; p:n = 2
xc_tn lm ckb q2d VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; latch TG n side: passes lm's fall
xc_tp lm CK q2d VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; latch TG p side: passes lm's rise, on as soon as CK falls
xc_n1 lmb lm lx VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; NAND2 series n (keeper loop only: not in the clock's path)
xc_n2 lx rdn VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; NAND2 series n on the delayed reset
xc_p1 lmb lm VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; NAND2 pfet
xc_p2 lmb rdn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; NAND2 pfet on the delayed reset
xc_k1p lk1 lmb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; clocked inverter: holds lm while CK is high
xc_k2p lm ckb lk1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; on while CK is high (ckb low)
xc_k2n lm CK lk2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; on while CK is high
xc_k1n lk2 lmb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; clocked inverter n side
* ---- output: g = NAND(CK, lm), OUT = NOT g into 200 fF
xg_n1 g CK gx VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; series n on CK (top: CK's edge sets the delay), 2 x 2 for the stack
xg_n2 gx lm VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; series n on the enable
xg_p1 g CK VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16 ; one pfet pulls g up (OUT falls): 9 against the n stack's 2 x 4 in series, for equal delays both ways (duty)
xg_p2 g lm VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; holds g high while lm = 0 (CK then low or high): static only, small
xo_n OUT g VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16 ; R_on ~ 300 ohm at ss into 215 fF (as cml2cmos's driver)
xo_p OUT g VDD VDD sky130_fd_pr__pfet_01v8 w=27 l=0.15 nf=6 ad=3.915 as=5.22 pd=28.74 ps=38.32 ; 3 x n: equal rise and fall
* wire load
cw1 ckb VSS 5f
* wire load
cw2 ckd VSS 5f
* wire load
cw3 g VSS 5f
* wire load (buffer output)
cw4 OUT VSS 15f
.ends fabric_gate
