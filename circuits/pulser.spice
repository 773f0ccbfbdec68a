* pulser: the sscp's charge window. PULSE rises just after REF's fall (the sampler's hold edge) and
* stays high for tau = 0.80 ns +-8 %, a fixed fraction of the reference period: tau = T_ref / 8.
* Ports: VDD VSS REF PULSE IB (IB: the bias's constant-gm IGM2, 16.4 - 40.7 uA sourced in).
* Sizes from the loop's balance: the mean of PULSE (a rail-to-rail logic output, VDD while high) is
* VDD tau / T_ref, and the loop holds it at T = VDD R_u / (R_u + 7 R_u) = VDD / 8, so
* tau = T_ref / 8 = 0.800 ns at 156.25 MHz: a resistor ratio and the reference's period. tau sets the
* detector's charge gain G = g_m tau S, for which the loop filter is sized (README, model section).
* Note: why a loop. A width set by a current into a capacitor (C dV / I) follows the current: on
* IGM2 it spanned 452 - 1170 ps over the five corners. The only time in the chip that holds is the
* reference period, so the width is locked to it. The core is a ramp as before: while REF is high
* the ramp node R is held at VDD; at REF's fall the NOR raises PULSE and an nfet sink (gate VC)
* discharges R; when R is one detector V_SG below VDD the detector ends the pulse (or REF's rise
* ends it, whichever comes first: at most T_ref / 2). The loop: PULSE through R_f into C_f (10 ns)
* gives its mean A; an OTA compares A with the divider's T and integrates the difference on C_c
* into VC: a pulse too wide raises A, raises VC, raises the ramp current and shortens the pulse.
* The logic's delays, the detector's threshold and the ramp capacitance are all inside the loop,
* and A and T are both fractions of the same VDD, so neither the corner nor the supply moves tau;
* what is left is the OTA's offset (systematic: its gain against VC's range) and the pulse edges'
* shape (the mean of a trapezoid is its width at half height): 806 - 813 ps at the five corners.
* Start-up: from VC = 0 (the first pulses last until REF rises, 2.5 - 2.8 ns) the loop settles
* within 1 % in 0.20 - 0.49 us (the pulser bench's settle_ns; slowest at ss/-40 C on 16 uA): the
* logic's BIAS state (1 us) covers it, a bench that starts the pump 32 ns after the bias does not.
* VC settles at 0.68 - 0.82 V. Power-down: with IB = 0 the OTA's tail is off and VC is left to
* leakage, so the width is undefined; the sscp's EN gates the pump.
.subckt pulser VDD VSS REF PULSE IB
* bias: IB into a diode; the detector's sink and the OTA's tail from it
xmb IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; diode for IB (16 - 41 uA); L = 1 for mirror accuracy
xmo pt IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; IB / 4 into the OTA's pfet diode
xpt pt pt VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pfet diode for the tail, L = 2 for mirror accuracy
xtl ts pt VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; OTA tail IB / 8: 2 - 5 uA
* OTA: pfet pair at the 0.2 V inputs, nfet mirror load; VC follows A (the diode side's input)
xia od A ts VDD sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; input on the diode side: VC rises with A; small W/L so g_m is low (slow, wide linear range)
xib VC T ts VDD sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched to xia; its source near 1.1 V lets VC reach 1.0 V
xla od od VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror load, L = 2 for gain (offset = VC's range / gain)
xlb VC od VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched to xla
xcc VC VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14 ; C_c = 0.4 pF: the integrator, crossover below the C_f pole
* mean of PULSE and the reference fraction
xrf PULSE A VSS sky130_fd_pr__res_high_po w=0.35 l=107 ; R_f = 100 kOhm: 18 uA peak from PULSE, a light load
xcf A VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; C_f = 100 fF: R_f C_f = 10 ns, ripple on A about VDD tau / 10 ns
xrd0 T VSS VSS sky130_fd_pr__res_high_po w=0.35 l=42 ; R_u = 43 kOhm, the bottom leg: T = VDD / 8
xrd1 VDD n1 VSS sky130_fd_pr__res_high_po w=0.35 l=42 ; top leg unit 1 of 7 (units identical, heads included, so the ratio is exact)
xrd2 n1 n2 VSS sky130_fd_pr__res_high_po w=0.35 l=42 ; top leg unit 2 of 7
xrd3 n2 n3 VSS sky130_fd_pr__res_high_po w=0.35 l=42 ; top leg unit 3 of 7
xrd4 n3 n4 VSS sky130_fd_pr__res_high_po w=0.35 l=42 ; top leg unit 4 of 7
xrd5 n4 n5 VSS sky130_fd_pr__res_high_po w=0.35 l=42 ; top leg unit 5 of 7
xrd6 n5 n6 VSS sky130_fd_pr__res_high_po w=0.35 l=42 ; top leg unit 6 of 7
xrd7 n6 T VSS sky130_fd_pr__res_high_po w=0.35 l=42 ; top leg unit 7 of 7: the top is 7 R_u, T = VDD / 8; divider 5.2 uA
xct T VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 100 fF: T's pole (5 MHz) matches A's filtering of VDD's ripple
* ramp: REF inverted precharges R; VC sets the sink
xi1p refb REF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; inverter, light load
xi1n refb REF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; inverter, light load
xpp R refb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; precharge: resets R to VDD within 0.5 ns (REF high 3.2 ns)
xms R VC VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; ramp sink: its current is what the loop asks; VC 0.68 - 0.82 V over the corners, inside the OTA's range
xcr VSS R VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1.4 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 14 fF of gate oxide on R: a slower ramp, so the detector's delay is a small part of tau
* detector: pfet common source against an IB sink
xdp D R VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; trips when VDD - R reaches its V_SG
xdn D IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; IB sink: D rests low while R is high
xi2p d1 D VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sharpens D
xi2n d1 D VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; sharpens D
xi3p d2 d1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sharpens D
xi3n d2 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; sharpens D
* PULSE = NOR(REF, d2), then two inverters to drive the pump's switches
xo1a no1 REF VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; NOR pull-up, series pair
xo1b nor d2 no1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; NOR pull-up, series pair
xo1c nor REF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NOR pull-down
xo1d nor d2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NOR pull-down
xo2p norb nor VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; buffer, fan-out 2.5
xo2n norb nor VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; buffer
xo3p PULSE norb VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; drives the sscp's switch gates, about 20 fF
xo3n PULSE norb VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; drives the sscp's switch gates
* wire load
cw1 R VSS 5f
* wire load
cw2 D VSS 5f
* wire load
cw3 PULSE VSS 5f
.ends pulser
