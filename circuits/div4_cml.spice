* div4_cml: divides buffer B's CML clock at f_vco by 4 to the fabric clock; two CML /2 stages.
* Ports: VDD VSS INP INN OUTP OUTN IB.
* Sizes from swing = I_tail R_L = 0.45 V single-ended pp (a resistor ratio with the bias's V/R),
* with R_L C_node <= (T_in/2)/3 = 30 ps at 5.6 GHz so a latch settles within half a clock period.
*
* Note: each /2 is a master-slave pair of CML latches with the slave's inverted output fed back
* to the master: a ring of two latches and one inversion, so it toggles from any state (no reset
* and no illegal state). Each stage's clock is AC-coupled (MIM) onto gates biased at VC = 0.64 VDD
* by a res_high_po divider: a clock at a CML level (VDD - 0.25 V) would hold both clock devices on
* above a data pair whose gates sit at VDD - 0.23 V, so the clock could not steer the tail. This
* also frees the cell from buffer B's common mode (assumed VDD - 0.25 V, 0.25 V pk a side).
* Tails mirror IB (V/R from the bias: 20-31 uA over corners), loads are res_high_po, so the swing is
* a resistor ratio. Hold pairs: the coupled clock is only 0.13-0.18 V pk, so track and hold pairs
* share the tail through much of each cycle and the hold pair must regenerate on part of the tail.
* At ff/125 C (R_L -14 %, least g_m/I) hold pairs of w=8 (stage 1) left the ring settled at its
* balanced point and nothing divided (RV-5); w=16 divided down to 0.2 V pk input, w=20 (13 in stage
* 2) to 0.15 V pk. Range (0.25 V pk a side, bias from the bias cell): divides from 2.5 to 7 GHz at
* all five corners; at ff/125 C below ~1.5 GHz the ring runs free (both latches open through the
* slow clock crossing), far below the oscillator's lowest band. With no input it runs free at
* 1.2-1.9 GHz out (ff/125 C: rests balanced in the div deck; the outpath deck saw it run free at
* 0.8 GHz there), which fabric_gate keeps from the fabric until the logic's FABRIC_EN (LOCKED).
* Stage 1 has the larger current. No power-down port: with IB = 0 every tail is off and the
* outputs sit at VDD.
.subckt div4_cml VDD VSS INP INN OUTP OUTN IB
xmb IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror reference: IB = 25 uA at V_GS 0.82 V; L = 0.3 for the tails' output resistance
* clock bias VC = 0.64 VDD: tail 0.17-0.37 V over the five corners, clock devices saturated under
* the data pair (its source 0.52-0.79 V)
xrv1 VDD VC VSS sky130_fd_pr__res_high_po w=0.35 l=15.5 ; 14.4 kohm: ratio 0.64 with xrv2, 45 uA
xrv2 VC VSS VSS sky130_fd_pr__res_high_po w=0.35 l=27.6 ; 25.6 kohm
* clock coupling, stage 1 (from buffer B) and stage 2 (from stage 1)
xck1p INP ck1p sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 98 fF against the clock gate: 0.65-0.75 of the swing passes (0.13-0.18 V pk a side measured)
xrbk1p ck1p VC VSS sky130_fd_pr__res_high_po w=0.35 l=21 ; 20 kohm to VC: high-pass 65 MHz << f_in/2
* wire load
cwk1p ck1p VSS 5f
xck1n INN ck1n sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 98 fF against the clock gate: 0.65-0.75 of the swing passes (0.13-0.18 V pk a side measured)
xrbk1n ck1n VC VSS sky130_fd_pr__res_high_po w=0.35 l=21 ; 20 kohm to VC: high-pass 65 MHz << f_in/2
* wire load
cwk1n ck1n VSS 5f
xck2p s1p ck2p sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 98 fF against the clock gate: 0.65-0.75 of the swing passes (0.13-0.18 V pk a side measured)
xrbk2p ck2p VC VSS sky130_fd_pr__res_high_po w=0.35 l=21 ; 20 kohm to VC: high-pass 65 MHz << f_in/2
* wire load
cwk2p ck2p VSS 5f
xck2n s1n ck2n sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 98 fF against the clock gate: 0.65-0.75 of the swing passes (0.13-0.18 V pk a side measured)
xrbk2n ck2n VC VSS sky130_fd_pr__res_high_po w=0.35 l=21 ; 20 kohm to VC: high-pass 65 MHz << f_in/2
* wire load
cwk2n ck2n VSS 5f
* m1: stage-1 master, tracks while INP is high; D = slave's inverted output
xrm1p VDD m1p VSS sky130_fd_pr__res_high_po w=1.41 l=1.58 ; R_L 643 ohm = 0.45 V / 0.7 mA
xrm1n VDD m1n VSS sky130_fd_pr__res_high_po w=1.41 l=1.58 ; same as xrm1p
xmm1d1 m1n s1n am1 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; track pair: steers 0.7 mA on the other latch's 0.45 V swing
xmm1d2 m1p s1p am1 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; same as d1
xmm1x1 m1p m1n bm1 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; hold pair: regenerates on part of the tail with a 0.15 V pk clock at ff/125 C (w=8 did not)
xmm1x2 m1n m1p bm1 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; same as x1
xmm1c1 am1 ck1p tm1 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; clock pair: V_ov ~ 0.15 V: the coupled clock steers the whole tail only near its peaks
xmm1c2 bm1 ck1n tm1 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; same as c1
xmm1t tm1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=56.0 l=0.3 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9 ; tail 0.7 mA = 28 x IB
* wire load
cwm1m1p m1p VSS 5f
* wire load
cwm1m1n m1n VSS 5f
* wire load
cwm1am1 am1 VSS 5f
* wire load
cwm1bm1 bm1 VSS 5f
* wire load
cwm1tm1 tm1 VSS 5f
* s1: stage-1 slave, tracks while INN is high; s1p/s1n at f_in/2
xrs1p VDD s1p VSS sky130_fd_pr__res_high_po w=1.41 l=1.58 ; R_L 643 ohm = 0.45 V / 0.7 mA
xrs1n VDD s1n VSS sky130_fd_pr__res_high_po w=1.41 l=1.58 ; same as xrs1p
xms1d1 s1n m1p as1 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; track pair: steers 0.7 mA on the other latch's 0.45 V swing
xms1d2 s1p m1n as1 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; same as d1
xms1x1 s1p s1n bs1 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; hold pair: regenerates on part of the tail with a 0.15 V pk clock at ff/125 C (w=8 did not)
xms1x2 s1n s1p bs1 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; same as x1
xms1c1 as1 ck1n ts1 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; clock pair: V_ov ~ 0.15 V: the coupled clock steers the whole tail only near its peaks
xms1c2 bs1 ck1p ts1 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; same as c1
xms1t ts1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=56.0 l=0.3 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9 ; tail 0.7 mA = 28 x IB
* wire load
cws1s1p s1p VSS 5f
* wire load
cws1s1n s1n VSS 5f
* wire load
cws1as1 as1 VSS 5f
* wire load
cws1bs1 bs1 VSS 5f
* wire load
cws1ts1 ts1 VSS 5f
* m2: stage-2 master, clocked by stage 1 at f_in/2
xrm2p VDD m2p VSS sky130_fd_pr__res_high_po w=1.41 l=3.13 ; R_L 1000 ohm = 0.45 V / 0.45 mA
xrm2n VDD m2n VSS sky130_fd_pr__res_high_po w=1.41 l=3.13 ; same as xrm2p
xmm2d1 m2n OUTN am2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; track pair: steers 0.45 mA on the other latch's 0.45 V swing
xmm2d2 m2p OUTP am2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same as d1
xmm2x1 m2p m2n bm2 VSS sky130_fd_pr__nfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58 ; hold pair: 0.65 x stage 1's, as the tail (its clock is stage 1's output through the same coupling)
xmm2x2 m2n m2p bm2 VSS sky130_fd_pr__nfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58 ; same as x1
xmm2c1 am2 ck2p tm2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; clock pair: V_ov ~ 0.15 V: the coupled clock steers the whole tail only near its peaks
xmm2c2 bm2 ck2n tm2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; same as c1
xmm2t tm2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=36.0 l=0.3 nf=5 ad=6.264 as=6.264 pd=44.94 ps=44.94 ; tail 0.45 mA = 18 x IB
* wire load
cwm2m2p m2p VSS 5f
* wire load
cwm2m2n m2n VSS 5f
* wire load
cwm2am2 am2 VSS 5f
* wire load
cwm2bm2 bm2 VSS 5f
* wire load
cwm2tm2 tm2 VSS 5f
* s2: stage-2 slave; OUTP/OUTN at f_in/4
xrs2p VDD OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=3.13 ; R_L 1000 ohm = 0.45 V / 0.45 mA
xrs2n VDD OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=3.13 ; same as xrs2p
xms2d1 OUTN m2p as2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; track pair: steers 0.45 mA on the other latch's 0.45 V swing
xms2d2 OUTP m2n as2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same as d1
xms2x1 OUTP OUTN bs2 VSS sky130_fd_pr__nfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58 ; hold pair: 0.65 x stage 1's, as the tail (its clock is stage 1's output through the same coupling)
xms2x2 OUTN OUTP bs2 VSS sky130_fd_pr__nfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58 ; same as x1
xms2c1 as2 ck2n ts2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; clock pair: V_ov ~ 0.15 V: the coupled clock steers the whole tail only near its peaks
xms2c2 bs2 ck2p ts2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; same as c1
xms2t ts2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=36.0 l=0.3 nf=5 ad=6.264 as=6.264 pd=44.94 ps=44.94 ; tail 0.45 mA = 18 x IB
* wire load
cws2OUTP OUTP VSS 5f
* wire load
cws2OUTN OUTN VSS 5f
* wire load
cws2as2 as2 VSS 5f
* wire load
cws2bs2 bs2 VSS 5f
* wire load
cws2ts2 ts2 VSS 5f
.ends div4_cml
