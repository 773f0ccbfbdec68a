* pulser: the sscp's charge window. PULSE rises just after REF's fall (the sampler's hold edge) and
* stays high for tau = 0.70 ns +-8 %, set by a bias current discharging a gate-oxide capacitor.
* Ports: VDD VSS REF PULSE IB (IB: 25 uA sourced in by the bias).
* Sizes from tau = C_R * dV / I_r + t_logic = 24 fF * 1.15 V / 50 uA + 0.15 ns = 0.70 ns: I_r = 2 IB,
* dV = R's fall from its held VDD - 0.1 V to the detector's trip near 0.55 V (its V_SG), C_R = about
* 24 fF on R averaged over the ramp (14 fF of gate oxide in xcr trims it; the rest is devices and wire).
* Note: tau was 0.5 ns; it is 0.7 ns so that K_d = g_m A tau f_ref rises by 1.4 for the re-sized
* loop filter (R = 6 kOhm, C1 = 60 pF against the varactor's 3.0-3.7 pF on VT). While REF is high
* the ramp node R is held near VDD and PULSE is low. At REF's fall the NOR lets PULSE rise and R
* starts to fall at I_r / C_r; when it is one detector V_SG (about 1.25 V) below VDD the detector's
* drain D rises and the NOR ends the pulse. C_R is gate oxide and device capacitance
* (stable to a few percent over corners, unlike MIM at +-11.5 %); I_r is IB x 2. The detector's V_SG
* falls at hot/slow while the logic slows, so the two drifts largely cancel: tau within -1.1/+0.9 %
* over corners. C_R is small (dV / I_r = 23 ps a fF), so the drawn wiring on R must be re-trimmed into
* xcr. With IB = 0 the ramp never falls and PULSE stays low, so the pump sees no window.
.subckt pulser VDD VSS REF PULSE IB
xmb IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; diode for IB = 25 uA; L = 1 for mirror accuracy
xms R IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; I_r = 50 uA ramp sink, 2 units
xcr VSS R VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1.4 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; Cox W L = 17 fF, about 14 fF over the ramp to 0.55 V; trims tau to 0.70 ns
* REF inverted: precharge control
xi1p refb REF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; inverter, light load
xi1n refb REF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; inverter, light load
xpp R refb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; precharge: resets R to VDD - 0.1 V within 0.55 ns against I_r (REF high 3.2 ns)
* detector: pfet common source against a 25 uA sink
xdp D R VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; trips when VDD - R reaches its V_SG at 25 uA
xdn D IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 25 uA sink: D rests low while R is high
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
