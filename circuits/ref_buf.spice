* ref_buf: squares the 156.25 MHz reference into REF (OUT) and REFB (OUTB) for the sampler and
* its dummy (and REF for the PFD and tspc_div2). Ports: VDD VSS IN OUT OUTB (CMOS).
* Sizes from the edge: t(20-80%) = 1.39 R_on C_L <= 50 ps into ~55 fF (30 fF of switch gates,
* 10 fF of PFD, 15 fF of wire) -> R_on <= 650 ohm: final nfet 6.5 um, pfet 18 um; fan-out ~4 before.
* Note: a shared input stage splits into an inverter path (3 inverters, OUT) and a transmission-
* gate path (TG + 2 inverters, OUTB); the always-on TG stands in for one inverter's delay, and weak
* cross-coupled inverters (0.8 of the pre-driver) between the two paths' last inner nodes pull their
* edges together, so OUT's fall and OUTB's rise line up within a few ps at all five corners. No power-down: it follows IN.
.subckt ref_buf VDD VSS IN OUT OUTB
xi1n a IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; input stage: small load on the pad path
xi1p a IN VDD VDD sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 ; 2.5x n: mid-rail trip for a symmetric square
* OUT path: a -> c -> d -> OUT
xi2n c a VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as xi1n
xi2p c a VDD VDD sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 ; as xi1p
xi3n d c VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 ; pre-driver: fan-out ~4 into the final stage
xi3p d c VDD VDD sky130_fd_pr__pfet_01v8 w=5.25 l=0.15 ad=1.522 as=1.522 pd=11.08 ps=11.08 ; 2.5x n
xi4n OUT d VSS VSS sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 nf=2 ad=0.9425 as=1.885 pd=7.08 ps=14.16 ; final: R_on ~300 ohm into ~55 fF: 45 ps edges at ss
xi4p OUT d VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16 ; 2.8x n: equal rise and fall
* OUTB path: a -> TG -> cb -> db -> OUTB
xtgn a VDD cb VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 ; always-on TG: one inverter's delay; width set by the skew sim (0.6: +3.6 ps, 0.84: -3.6 ps)
xtgp a VSS cb VDD sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 ; as xtgn
xi5n db cb VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 ; as xi3n
xi5p db cb VDD VDD sky130_fd_pr__pfet_01v8 w=5.25 l=0.15 ad=1.522 as=1.522 pd=11.08 ps=11.08 ; as xi3p
xi6n OUTB db VSS VSS sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 nf=2 ad=0.9425 as=1.885 pd=7.08 ps=14.16 ; as xi4n
xi6p OUTB db VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16 ; as xi4p
xcd OUTB VSS sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 ; 10 fF dummy: matches the PFD's REF input on OUT
* edge alignment: weak cross-coupled inverters between d and db
xk1n db d VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; 0.8 of the pre-driver: aligns, does not latch; at 0.4 of it REFB trailed REF by 10 - 12 ps at ss/-40 C
xk1p db d VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 ; as xk1n
xk2n d db VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; as xk1n
xk2p d db VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 ; as xk1n
cw1 a VSS 5f ; wire load
cw2 c VSS 5f ; wire load
cw3 d VSS 5f ; wire load
cw4 cb VSS 5f ; wire load
cw5 db VSS 5f ; wire load
cw6 OUT VSS 15f ; wire load (buffer output)
cw7 OUTB VSS 15f ; wire load (buffer output)
.ends ref_buf
