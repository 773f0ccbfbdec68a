* cml2cmos_div: CML-to-CMOS converter inside the divider chain: d1's output -> the first TSPC /2/3
* cell's clock (one CK input, ~20 fF of gate, plus wire).
* Ports: VDD VSS INP INN OUT IB (OUT in phase with INN; IB is only terminated: the cell uses no bias).
* Sizes from the Vaucher loop through d1: d1 samples its MI on the clock edge that ends q1's high
* phase (q1 = INP is high for exactly one d1 clock period T = 2/f_in, low for T or 2T). OUT rises on
* that same edge (INN rising), so MI comes back d1 clk-q + t_c2c + TSPC clk-MO + MI inversion
* (~440 ps at ss/-40 C) after it and must land a setup time before the next such edge, 2T later
* (720 ps at 5.55 GHz): t_c2c <= ~200 ps at ss/-40 C, and no lower bound. Hence two stages: t_c2c
* = 135 ps at ss (both temperatures), 94 tt, 64 ff, measured in the div bench from the c2p - c2n
* crossing to ck2 at VDD/2. (In phase, as cml2cmos, the loop sat near T or 3T: failure notes.)
*
* Note: each input is AC-coupled into a self-biased lvt inverter (a feedback resistor holds it at its
* own trip point), so d1's CML level (VDD - 0.3 V) needs no level match and the inverter has its full
* gain at every corner: at ss/-40 C/1.71 V the standard devices' V_th,n + |V_th,p| is about VDD, and
* stages that had to cross a fixed threshold from a 0.5 V swing took 250-380 ps there. The INN
* inverter A drives the output inverter B; A's falling edge (the timed one) is pulled by the lvt
* nfet, B's rise by a 5:1 pfet. The INP input gets a copy of A as a dummy, so d1 sees equal loads.
* A weak resistor to VDD lifts each input node 20-50 mV above its trip point: at DC, oa is ~0.2 V
* low and OUT at VDD at all five corners (with OUT at mid-rail the deck's operating point failed at
* ss/125 C). Range: the high-pass (~7 MHz) sets the low end; d1's output runs at f_in/4 = 1.06-1.39
* GHz. No power-down: the two self-biased inverters draw class-A current, 0.25 mA (ss/-40 C) to
* 0.95 mA (ff/125 C), whenever VDD is up.
.subckt cml2cmos_div VDD VSS INP INN OUT IB
* IB terminated by a diode (the bias block's output must not float)
xmb IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 25 uA at V_GS 0.82 V: inside the bias mirror's compliance
* INN path: coupling, self-biased inverter A, output inverter B
xcn INN a sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 200 fF against ~40 fF of A's gates and wire: 0.8 of the swing passes
xrn a oa VSS sky130_fd_pr__res_high_po w=0.35 l=100 ; ~100 kohm feedback: holds a near A's trip point; with ~250 fF a high-pass near 7 MHz
xro VDD a VSS sky130_fd_pr__res_high_po w=0.35 l=400 ; ~400 kohm to VDD: lifts a a little above the trip point, so at DC oa is ~0.2 V low and OUT at VDD (no mid-rail clock into the TSPC cell)
xan oa a VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt: pulls oa down (the critical edge) at V_GS ~0.8 V + the swing at ss/-40 C
xap oa a VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; lvt at its least length; 2 x n: trip point 0.8-0.9 V, below B's
xin OUT oa VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; OUT's fall (not timed by the loop)
xip OUT oa VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; OUT's rise clocks the TSPC cell: ~1 mA at ss/-40 C into ~40 fF
* INP path: the same input network as a dummy, so both CML outputs of d1 see the same load
xcp INP a2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; as xcn
xrp a2 oa2 VSS sky130_fd_pr__res_high_po w=0.35 l=100 ; as xrn
xro2 VDD a2 VSS sky130_fd_pr__res_high_po w=0.35 l=400 ; as xro
xdn oa2 a2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as xan
xdp oa2 a2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; as xap
* wire load
cw1 a VSS 5f
* wire load
cw2 a2 VSS 5f
* wire load
cw3 oa VSS 5f
* wire load
cw4 oa2 VSS 5f
* wire load (buffer output)
cw8 OUT VSS 15f
.ends cml2cmos_div
