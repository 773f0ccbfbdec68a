* ref_buf: squares the 156.25 MHz reference into REF (OUT) for the sampler's switches, the dummy
* sampler's charge dummies, the PFD, the pulser and tspc_div2; REFB (OUTB) for the dummy sampler's
* switches; REFBE (OUTBE) for the sampler's charge dummies. Ports: VDD VSS IN OUT OUTB OUTBE (CMOS).
* Sizes from the edge: t(20-80%) = 1.39 R_on C_L <= 50 ps into ~55 fF (30 fF of switch gates,
* 10 fF of PFD, 15 fF of wire) -> R_on <= 650 ohm: final nfet 7.5 um, pfet 18 um; fan-out ~4 before.
* Note: OUT = IN through four inverters (a, c, d, OUT). OUTB is the final inverter of db = NAND(a, d):
* at the hold edge (IN falls) it rises one NAND delay after d, the node that starts OUT's fall, so
* the dummy sampler reconnects its held capacitors (buffer A's output from T_ref/2 earlier) only
* after the sampler has opened (break before make, 23 - 48 ps at 50 %); at the track edge a's fall
* ends it two stages before OUT rises. OUTBE is a copy of d (an inverter from c, sized as the
* pre-driver): it rises 47 - 81 ps before OUT's fall, so the sampler's half-size charge dummies
* form their channels while its switch still conducts, from buffer A, as they did when one REFB
* fed both; fed from OUTB (after the switch opened) they took their charge from the held node
* alone and the held amplitude read 0.34 - 0.37 V (bufa deck), 0.378 - 0.420 V with OUTBE. No power-down: it
* follows IN.
.subckt ref_buf VDD VSS IN OUT OUTB OUTBE
xi1n a IN VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; input stage: fan-out ~3 into c and the NAND's a input
xi1p a IN VDD VDD sky130_fd_pr__pfet_01v8 w=3.15 l=0.15 ad=0.9135 as=0.9135 pd=6.88 ps=6.88 ; 2.5x n: mid-rail trip for a symmetric square
* OUT path: a -> c -> d -> OUT
xi2n c a VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; fan-out ~4 into the pre-driver and OUTBE's inverter
xi2p c a VDD VDD sky130_fd_pr__pfet_01v8 w=3.15 l=0.15 ad=0.9135 as=0.9135 pd=6.88 ps=6.88 ; 2.5x n
xi3n d c VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 ; pre-driver: fan-out ~4 into the final stage and the NAND's d input
xi3p d c VDD VDD sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18 ; 2.5x n
xi4n OUT d VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=2 ad=1.0875 as=2.175 pd=8.08 ps=16.16 ; final: R_on ~260 ohm into ~55 fF: fall 43 ps at ss/125 C (6.5 um: 49 ps)
xi4p OUT d VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16 ; 2.4x n: rise 46 ps at ss/125 C
* OUTB path: db = NAND(a, d) -> OUTB
xnd db d nx VSS sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18 ; stack top, the late input d: its rise sets OUTB's rise; width sets bbm (see the note)
xna nx a VSS VSS sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18 ; stack bottom, a (high two stages before d): as xnd
xpa db a VDD VDD sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18 ; a's fall ends OUTB at the track edge: as xi3p, for OUTB's fall edge
xpd db d VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; holds db high only while a has risen and d not yet: small load on d
xi6n OUTB db VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=2 ad=1.0875 as=2.175 pd=8.08 ps=16.16 ; as xi4n
xi6p OUTB db VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16 ; as xi4p
* OUTBE: a copy of d for the sampler's charge dummies: rises while REF's switch still conducts
xe1n OUTBE c VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 ; as xi3n: OUTBE rises with d
xe1p OUTBE c VDD VDD sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18 ; as xi3p
cw7 OUTBE VSS 15f ; wire load (buffer output)
xcd OUTB VSS sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 ; 10 fF dummy: matches the PFD's REF input on OUT, so both finals see one load
cw1 a VSS 5f ; wire load
cw2 c VSS 5f ; wire load
cw3 d VSS 5f ; wire load
cw4 db VSS 5f ; wire load
cw5 OUT VSS 15f ; wire load (buffer output)
cw6 OUTB VSS 15f ; wire load (buffer output)
.ends ref_buf
