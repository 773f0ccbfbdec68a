* sampler: differential nfet sampler of buffer A's output; tracks while REF is high, holds at REF's
* fall. SP - SN is the phase error that the sscp converts to charge.
* Ports: VDD VSS INP INN REF REFB SP SN.
* Sizes from tau = R_on * C_h <= 5 ps at every corner, where C_h is everything on the held node:
* C_h = C_mim + C_wire + C_j,switch + C_channel,dummy = 5.4 + 5 + about 20 = 28 - 34 fF over the
* corners (kT/C 0.35 - 0.38 mV a side, within DR-3's 25 fF budget), and R_on = 1/(u Cox W/L (VDD -
* V_in - V_th)) at the 0.18 V input: 10 um of lvt nfet gives tau = 2.3 ps at tt and 4.1 ps at
* ss/125 C, the worst corner (the bufa bench prints tau at every corner as track_tau_ps).
* Note: buffer A's outputs sit at 0.0 - 0.4 V, so only an nfet switch conducts: a pfet with its gate
* at VSS sees V_SG <= 0.4 V, under its |V_th|, and would add only capacitance (the first cut carried
* one and claimed a feed-through balance from it that it could not give: removed, RV-8). The switch
* is lvt for 0.25 V more drive at 1.71 V and 125 C; in hold its V_GS is -0.2 V, so its leakage moves
* the held value by far under 1 mV in 3.2 ns. Two fingers put the switch's single inner diffusion on
* the held node, half the junction of one finger. Half-size dummies (source and drain on the held
* node, opposite clock) take back the channel charge the switch leaves on the held node, with its
* signal dependence; both sides are identical, so what is left is common mode. The dummy sampler is
* this same cell instantiated with REF and REFB swapped (it tracks while REFB is high), its SP/SN
* left unconnected: buffer A sees one tracking and one holding sampler in both phases, a constant
* load (about 38 - 45 fF tracking plus 7 - 9 fF holding, a side). Held common mode: buffer A's,
* about 0.18 V. No power-down: with REF held low it holds.
* Timing (found in the bufa deck): at the hold edge the dummy reconnects capacitors that hold buffer
* A's output from T_ref/2 earlier (15 oscillator cycles at N = 30, in phase; 15.5 at N = 31,
* anti-phase); with REFB rising as REF fell, the held amplitude read 0.44 V at N = 30 and 0.39 V at
* N = 31 at tt. ref_buf therefore makes REFB rise 26 - 53 ps after REF falls (break before make),
* and gives this cell's REFB port (its half-size charge dummies) an early copy, REFBE, that rises
* 47 - 81 ps before REF falls, so the charge dummies form while the switch still conducts: N = 30
* and 31 then hold within 4 mV of each other (bufa deck, five corners).
.subckt sampler VDD VSS INP INN REF REFB SP SN
xn1 SP REF INP VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; R_on about 78 ohm at tt, 120 at ss/125 C: tau 2.3 / 4.1 ps; inner diffusion (drain) on SP
xnd1 SP REFB SP VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 ; half-size dummy of xn1: takes back half its channel charge
xcs1 SP VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 ; 5.4 fF: with the junctions, the dummy's channel and the wire, C_h = 30 fF at tt
xn2 SN REF INN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; matched to xn1
xnd2 SN REFB SN VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 ; matched to xnd1
xcs2 SN VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 ; matched to xcs1
* wire load
cw1 SP VSS 5f
* wire load
cw2 SN VSS 5f
.ends sampler
