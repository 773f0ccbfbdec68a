* pfd_dz: the FLL's tri-state phase-frequency detector with a dead zone on its difference pulses.
* Ports: VDD VSS REF DIV DZEN UP DN OUTSIDE CLR.
* DZ = t_drv + R_dz*C_dz*ln(VDD/V_M) + t_inv + t_set: R_dz*C_dz = 6.4 kOhm * 12 fF, with the gate terms
* (t_set: the least excess that sets OUTSIDE, ~70 ps) gives DZ = 260 ps at tt, 204-328 ps over corners.
*
* Note. Two resettable dynamic (TSPC-style) D = 1 flops, clocked by REF and DIV, make UPp = QU and
* DNp = QD. RST = NOR(QBU, QBD) resets both; the reset delay (NOR, XU's fall, QBU's rise) gives an
* overlap of UPp and DNp of 170 ps at tt (137-220 ps over corners), so neither flop sits in the
* dead zone of its own reset. The dead zone and OUTSIDE act on the difference pulses
* UD = UPp.~DNp = NOR(QBU, QD) and DU = DNp.~UPp = NOR(QBD, QU) (DR-4): each NOR takes its own side's
* QB, which moves one inverter before the other side's Q, so the pair never glitches at reset and the
* reset width cancels (UD is |dt| wide within a few ps). Each difference pulse drives an RC line
* (res_high_po into MIM) and a threshold inverter (tu1); EU = UD.tu1 starts DZ after UD and ends with
* it, so it carries only the excess beyond DZ. The RC term dominates DZ and follows the res and cap
* corners; the gate terms follow the transistor corners in the same direction.
* DZEN = 1: UP = EU, DN = ED (only the excess). DZEN = 0: UP = UPp, DN = DNp (plain PFD pulses,
* both ~160 ps wide at dt = 0, so the FLL settles to the PFD's centre).
* OUTSIDE: a latch set by EU or ED (either DZEN), cleared and held low while CLR = 1; its single set
* nfet catches a narrower excess than the pump's select gates pass, so no pump pulse goes unflagged.
* Power: dynamic only, 0.055 mW at 156.25 MHz (tt); no static current.
.subckt pfd_dz VDD VSS REF DIV DZEN UP DN OUTSIDE CLR

* ---- UP flop, clocked by REF: XU precharges while REF is low, QBU falls at REF's rise, RST ends it
xmu1 au REF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; precharge XU in < 100 ps while REF is low
xmu2 XU RST au VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; series with xmu1: no precharge during reset
xmu3 XU RST VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; reset discharges XU in ~20 ps
xmu4 QBU XU VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; restores QBU high after reset: its rise ends the pulse
xmu5 QBU REF bu VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; clock edge: stack of two, 3x unit for speed
xmu6 bu XU VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; enabled while XU is precharged
xmu7 QU QBU VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; output inverter, fanout 3 + 5 fF
xmu8 QU QBU VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; 2x unit
* wire load
cw1 QBU VSS 5f
* wire load
cw2 QU VSS 5f

* ---- DN flop, clocked by DIV: the same cell
xmd1 ad DIV VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xmu1
xmd2 XD RST ad VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xmu2
xmd3 XD RST VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; as xmu3
xmd4 QBD XD VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; as xmu4
xmd5 QBD DIV bd VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as xmu5
xmd6 bd XD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as xmu6
xmd7 QD QBD VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; as xmu7
xmd8 QD QBD VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; as xmu8
* wire load
cw3 QBD VSS 5f
* wire load
cw4 QD VSS 5f

* ---- reset: RST = NOR(QBU, QBD), one stage after both flops have fired; with the flop's own two
* ---- stages (XU fall, QBU rise) the overlap of UPp and DNp is ~170 ps at tt
xmr1 rp QBU VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; NOR series pull-up: RST's rise is the reset delay
xmr2 RST QBD rp VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; as xmr1
xmr3 RST QBU VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; ends the reset when either flop clears
xmr4 RST QBD VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; as xmr3
* wire load
cw5 rp VSS 5f
* wire load
cw6 RST VSS 5f

* ---- difference pulses (DR-4): UD = NOR(QBU, QD) = UPp.~DNp, DU = NOR(QBD, QU) = DNp.~UPp
xmdu1 udp QBU VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; NOR series pull-up: UD's rise starts DZ
xmdu2 UD QD udp VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; as xmdu1
xmdu3 UD QBU VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; NOR pull-down, wide: UD's fall ends the excess
xmdu4 UD QD VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; as xmdu3
xmdd1 ddp QBD VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; as xmdu1
xmdd2 DU QU ddp VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; as xmdu2
xmdd3 DU QBD VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; as xmdu3
xmdd4 DU QU VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; as xmdu4
* wire load
cw7 UD VSS 5f
* wire load
cw8 DU VSS 5f

* ---- UP dead-zone line: UDB drives R_dz into C_dz; cu falls as exp(-t/RC) and trips tu1 at V_M;
* ---- the excess EU = UD.tu1 = not NAND(UD, tu1): from DZ after UD's rise until UD's fall
xmbu1 UDB UD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; driver: R_on ~ 2 kOhm, recharges cu after a pulse
xmbu2 UDB UD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; driver: R_on ~ 0.7 kOhm << R_dz, starts cu's fall
xrdu UDB cu VSS sky130_fd_pr__res_high_po w=0.69 l=12 ; R_dz 6.4 kOhm (5.9 body + 0.4 head): RC sets DZ
xcdu cu VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 ; C_dz 9 fF (+3 fF gate, poly): RC ~ 80 ps, DZ centred
xmtu1 tu1 cu VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; threshold inverter, V_M ~ 0.8 V, 2x unit
xmtu2 tu1 cu VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x minimum
xmeu1 EBU UD VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; EBU = NAND(UD, tu1): ends the excess with UD, 4x unit
xmeu2 EBU tu1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; unit
xmeu3 EBU tu1 eun VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; stack of two, 3x unit: EBU's fall starts the excess
xmeu4 eun UD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as xmeu3
xmiu1 EU EBU VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; EU drives the latch's set and the select, 3x unit
xmiu2 EU EBU VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 2x unit: EU's fall as fast as its rise
* wire load
cw9 UDB VSS 5f
* wire load
cw10 tu1 VSS 5f
* wire load
cw11 EBU VSS 5f
* wire load
cw12 EU VSS 5f

* ---- DN dead-zone line: the same
xmbd1 DUB DU VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as xmbu1
xmbd2 DUB DU VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as xmbu2
xrdd DUB cd VSS sky130_fd_pr__res_high_po w=0.69 l=12 ; as xrdu
xcdd cd VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 ; as xcdu
xmtd1 td1 cd VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; as xmtu1
xmtd2 td1 cd VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as xmtu2
xmed1 EBD DU VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; as xmeu1
xmed2 EBD td1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; as xmeu2
xmed3 EBD td1 edn VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as xmeu3
xmed4 edn DU VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as xmeu4
xmid1 ED EBD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as xmiu1
xmid2 ED EBD VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; as xmiu2
* wire load
cw13 DUB VSS 5f
* wire load
cw14 td1 VSS 5f
* wire load
cw15 EBD VSS 5f
* wire load
cw16 ED VSS 5f

* ---- output select: UP = DZEN ? EU : UPp, DN = DZEN ? ED : DNp
* ---- su1 = NAND(DZEN, EU), su2 = NAND(~DZEN, QU), UP = NAND(su1, su2)
xmz1 dzb DZEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static select inverter, unit
xmz2 dzb DZEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xmsu1 su1 DZEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; static input, unit
xmsu2 su1 EU VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; ends the pump pulse with EU, 4x unit
xmsu4 su1 EU su1s VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; stack of two, 2x unit
xmsu6 su1s DZEN VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; stack of two, 2x unit
xmsu7 su2 dzb VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; NAND(~DZEN, QU) pull-up
xmsu8 su2 QU VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; 2x unit
xmsu9 su2 QU su2s VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; stack of two, 2x unit
xmsu10 su2s dzb VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; stack of two, 2x unit
xmsu11 UP su1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; NAND(su1, su2) drives the pump's input
xmsu12 UP su2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 3x unit
xmsu13 UP su1 su3s VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; stack of two, 3x unit
xmsu14 su3s su2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; stack of two, 3x unit
xmsd1 sd1 DZEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; as xmsu1
xmsd2 sd1 ED VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; as xmsu2
xmsd4 sd1 ED sd1s VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; as xmsu4
xmsd6 sd1s DZEN VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; as xmsu6
xmsd7 sd2 dzb VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; as xmsu7
xmsd8 sd2 QD VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; as xmsu8
xmsd9 sd2 QD sd2s VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; as xmsu9
xmsd10 sd2s dzb VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; as xmsu10
xmsd11 DN sd1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as xmsu11
xmsd12 DN sd2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as xmsu12
xmsd13 DN sd1 sd3s VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as xmsu13
xmsd14 sd3s sd2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as xmsu14
* wire load
cw17 su1 VSS 5f
* wire load
cw18 su2 VSS 5f
* wire load
cw19 sd1 VSS 5f
* wire load
cw20 sd2 VSS 5f
* wire load
cw21 UP VSS 5f
* wire load
cw22 DN VSS 5f

* ---- OUTSIDE latch: EU or ED high pulls LB low (set) against a weak keeper; CLR = 1 pulls LB high
* ---- (clear), and OUTSIDE = NOR(LB, CLR) stays low while CLR = 1. The single set nfet switches on
* ---- a narrower EU than the two select stages can pass, so the pump never sees an excess that
* ---- OUTSIDE has missed (quiet_ps).
xml1 LB EU VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; set by the UP excess: ~7x the keeper pfet
xml3 LB ED VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; set by the DN excess
xml5 clrb CLR VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static clear inverter, unit
xml6 clrb CLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xml7 LB clrb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clear: ~2.5x the keeper nfet
xml8 lq LB VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; latch inverter, fast: sets on the least excess
xml9 lq LB VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; unit
xml10 LB lq VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper, weak (long)
xml11 LB lq VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper, weak (long)
xmo1 op LB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; OUTSIDE = NOR(LB, CLR), series pull-up
xmo2 OUTSIDE CLR op VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as xmo1
xmo3 OUTSIDE LB VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; unit
xmo4 OUTSIDE CLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; holds OUTSIDE low while CLR = 1
* wire load
cw23 LB VSS 5f
* wire load
cw24 lq VSS 5f
* wire load
cw25 OUTSIDE VSS 5f
.ends pfd_dz
