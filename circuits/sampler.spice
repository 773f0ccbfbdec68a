* sampler: differential transmission-gate sampler of buffer A's output; tracks while REF is high,
* holds on Cs at REF's fall. SP - SN is the phase error the sscp converts to charge.
* Ports: VDD VSS INP INN REF REFB SP SN.
* Sizes from R_on * Cs <= 5 ps with Cs = 25 fF (kT/C = 0.66 mV): R_on <= 200 ohm at the 0.2 V input common mode.
* Note: buffer A's outputs sit at 0.0-0.4 V, where the nfet (gate at VDD, 1.5 V of drive) conducts and
* the pfet is nearly off; the small pfet stays so that the clock feed-through of the two halves partly
* cancels. Half-size dummies (source and drain on the held node, opposite clock) take back the channel
* charge the switch leaves on Cs, with its signal dependence; both sides are identical, so what is left
* is common mode. The dummy sampler is this same cell instantiated with REF and REFB swapped (it tracks
* while REFB is high), its SP/SN left unconnected: buffer A then sees one tracking and one holding
* sampler in both phases, a constant load. Held common mode: buffer A's, about 0.2 V.
.subckt sampler VDD VSS INP INN REF REFB SP SN
xn1 INP REF SP VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; R_on about 175 ohm at 1.6 V of drive: R_on Cs = 4.4 ps
xp1 INP REFB SP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nearly off at 0.2 V; balances part of xn1's feed-through
xnd1 SP REFB SP VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; half-size dummy of xn1
xpd1 SP REF SP VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; half-size dummy of xp1
xcs1 SP VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39 ; Cs = 2 fF/um2 * 3.54^2 = 25 fF
xn2 INN REF SN VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; matched to xn1
xp2 INN REFB SN VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched to xp1
xnd2 SN REFB SN VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; matched to xnd1
xpd2 SN REF SN VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matched to xpd1
xcs2 SN VSS sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39 ; matched to xcs1
* wire load
cw1 SP VSS 5f
* wire load
cw2 SN VSS 5f
.ends sampler
