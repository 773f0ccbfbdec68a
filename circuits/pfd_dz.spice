* pfd_dz: the FLL's tri-state phase-frequency detector; its dead zone (DZ) and OUTSIDE act on the
* difference pulses UD = UPp.~DNp and DU = DNp.~UPp (DR-4).
* Ports: VDD VSS REF DIV DZEN UP DN OUTSIDE CLR.
* DZ = R_dz C_dz ln(VDD/VREF) = R_dz C_dz ln(120/75): a difference pulse discharges C_dz from VDD
* through R_dz; the ramp holds when the pulse ends, and a clocked comparator asks whether it has passed
* VREF = (75/120) VDD. R_dz = 11.4 kOhm (+0.4 kOhm switch), C_dz = 27 fF MIM + ~15 fF gates, junctions,
* poly and wire: DZ = 234 ps at tt, 182 - 319 ps over the five corners (limits 166.7 and 350 ps).
*
* Note. Why a ratio. DZ must fit 166.7 - 350 ps (2.1 : 1) at all five corners. An inverter tripping on
* a slow ramp follows the pfet's |Vth| (about 1 V at ss, -40 C, 1.71 V): Release 1's line tripped at
* 0.41 - 0.75 V and spanned 140 - 374 ps. A bias current into a MIM holds no better: IVR = VMID/R_vr
* (R_vr a res_high_po, VMID a VDD fraction) makes C/I an R.C again, and IGM ~ 1/(mu R_b^2) spans
* 16 - 41 uA; there is no absolute reference in the bias. So the threshold is a resistor ratio of VDD,
* the time an R.C of res_high_po and MIM, and only R.C's own spread remains: +13.8 % res with +11.5 %
* cap at ss (and -13.8 / -11.5 % at ff), res_high_po +0.05 %/K: 0.78 - 1.36 of tt, inside the window
* with 9 % margin on both sides. The block takes no IB (nothing to wire in eupsa_pll).
* Sequence, each side: UD high turns the ramp switch on; UD's fall freezes the ramp cu; the clock CK =
* NOR(UD, a3) is high for three slow stages of the hold chain (UD's rise runs through it in ~30 ps,
* its fall crawls), and the StrongARM compares cu with VREF (Vth cancels in its pair; the kick is alike
* on both inputs, ~40 fF each); a held ramp below VREF pulses sd, which sets the OUTSIDE latch; a4
* then closes the series reset and cu returns to VDD within the cycle. The comparator decides after
* the pulse, so a pulse that never ends (REF or DIV stopped) is caught by a continuous path: the tap
* tp at 0.6 of the ramp trips an inverter (t1) at 1.7 - 2.4 DZ, and with UD still high sets the latch
* (0.5 - 1.1 ns after the first missing REF edge).
* DZEN = 1: UP = EU = UD.tu1, DN = ED = DU.td1: only the part of the pulse beyond t1's trip (309 - 744
* ps over corners), so the pump acts only where OUTSIDE has set already and is quiet inside DZ by
* construction. DZEN = 0: UP = UPp, DN = DNp, the plain PFD pulses (~160 ps overlap at dt = 0): no dead
* zone, UP - DN width = dt. OUTSIDE works alike in both modes (its set point moves < 3 ps).
* Power: 15 uA static in the VREF divider (27 uW) and 0.05 - 0.09 mW dynamic at 156.25 MHz; no
* power-down port: with REF and DIV stopped only the divider draws.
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

* ---- VREF = 0.625 VDD for both comparators from two res_high_po
xrv1 VDD VREF VSS sky130_fd_pr__res_high_po w=0.69 l=94.5 ; 45 kOhm top: VREF = (75/120) VDD, 15 uA, the one static current
xrv2 VREF VSS VSS sky130_fd_pr__res_high_po w=0.69 l=158.1 ; 75 kOhm bottom: the ratio holds at every corner, VREF ~1.1 V keeps the comparator nfets well on
xcv VREF VSS sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 ; holds VREF against the comparator's kick, as C_dz does on the ramp

* ---- UP dead-zone detector
xmru1 hu ua4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; ramp reset, series pair: on once UD is low and a4 has fallen (four slow stages after UD)
xmru2 cu UD hu VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; off the moment UD rises: the ramp starts from VDD
xmru3 ru UD VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; ramp switch: R_on ~0.4 kOhm, 4 % of R_dz; off at UD fall: the ramp holds
xrdu1 ru tpu VSS sky130_fd_pr__res_high_po w=0.69 l=13.4 ; R_dz lower part, 6.8 kOhm: the tap tp sits at 0.6 of the ramp
xrdu2 tpu cu VSS sky130_fd_pr__res_high_po w=0.69 l=8.55 ; R_dz upper part, 4.6 kOhm: R_dz = 11.4 kOhm in all
xcdu cu VSS sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 ; C_dz 27 fF MIM (+ ~15 fF of gates, junctions, poly and wire)
xmdu1p ua1 UD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; hold chain, odd stage: weak long pfet, so UD's fall crawls (the window) and its rise runs
xmdu1n ua1 UD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; strong: passes UD's rise in ~10 ps
xmdu2p ua2 ua1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; hold chain, even stage: strong pfet passes UD's rise
xmdu2n ua2 ua1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak long nfet: UD's fall crawls
xmdu3p ua3 ua2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; hold chain, odd stage: weak long pfet, so UD's fall crawls (the window) and its rise runs
xmdu3n ua3 ua2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; strong: passes UD's rise in ~10 ps
xmdu4p ua4 ua3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; hold chain, even stage: strong pfet passes UD's rise
xmdu4n ua4 ua3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak long nfet: UD's fall crawls
xmku1 kup UD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; clock = NOR(UD, a3): high from UD fall for three slow stages
xmku2 cku ua3 kup VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series pull-up
xmku3 cku UD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pull-down
xmku4 cku ua3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; ends the window
xmcu0 tu cku VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; comparator tail: evaluates while the clock is high
xmcu1 xua cu tu VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; input on the held ramp
xmcu2 xub VREF tu VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; input on VREF = 0.625 VDD: the same device, so Vth cancels
xmcu3 oua oub xua VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cross-coupled nfet
xmcu4 oub oua xub VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cross-coupled nfet
xmcu5 oua oub VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; cross-coupled pfet
xmcu6 oub oua VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; cross-coupled pfet
xmcu7 oua cku VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; precharge while the clock is low
xmcu8 oub cku VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; precharge
xmcu9 xua cku VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; precharge of the inner node: no memory
xmcu10 xub cku VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; precharge of the inner node
xmou1 sdu oub VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; sdu = not ob: rises when the held ramp is below VREF (pulse wider than DZ)
xmou2 sdu oub VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; unit
xmou3 smu oua VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; dummy on oa: equal loads, no systematic offset
xmou4 smu oua VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; dummy
xmtu1 tu1 tpu VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; continuous trip on the tap (0.6 of the ramp) at 0.22-0.40 VDD: 1.4-2x DZ, never before the comparator
xmtu2 tu1 tpu VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; its nfet
xmeu1 EBU UD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; EB = NAND(UD, tu1): the pump's excess
xmeu2 EBU tu1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; its second input: the pulse only from the tap's trip on
xmeu3 EBU tu1 eun VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; stack of two
xmeu4 eun UD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; stack of two
xmiu1 EU EBU VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; excess to the select
xmiu2 EU EBU VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1.5x unit
* wire load
cw_cu cu VSS 5f
* wire load
cw_tpu tpu VSS 5f
* wire load
cw_ua1 ua1 VSS 5f
* wire load
cw_ua2 ua2 VSS 5f
* wire load
cw_ua3 ua3 VSS 5f
* wire load
cw_ua4 ua4 VSS 5f
* wire load
cw_cku cku VSS 5f
* wire load
cw_oua oua VSS 5f
* wire load
cw_oub oub VSS 5f
* wire load
cw_sdu sdu VSS 5f
* wire load
cw_tu1 tu1 VSS 5f
* wire load
cw_EBU EBU VSS 5f
* wire load
cw_EU EU VSS 5f

* ---- DN dead-zone detector: the same
xmrd1 hd da4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xmru1
xmrd2 cd DU hd VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xmru2
xmrd3 rd DU VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; as xmru3
xrdd1 rd tpd VSS sky130_fd_pr__res_high_po w=0.69 l=13.4 ; as xrdu1
xrdd2 tpd cd VSS sky130_fd_pr__res_high_po w=0.69 l=8.55 ; as xrdu2
xcdd cd VSS sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 ; as xcdu
xmdd1p da1 DU VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as xmdu1p
xmdd1n da1 DU VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xmdu1n
xmdd2p da2 da1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as xmdu2p
xmdd2n da2 da1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xmdu2n
xmdd3p da3 da2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as xmdu3p
xmdd3n da3 da2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xmdu3n
xmdd4p da4 da3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as xmdu4p
xmdd4n da4 da3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xmdu4n
xmkd1 kdp DU VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as xmku1
xmkd2 ckd da3 kdp VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as xmku2
xmkd3 ckd DU VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xmku3
xmkd4 ckd da3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xmku4
xmcd0 td ckd VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as xmcu0
xmcd1 xda cd td VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; as xmcu1
xmcd2 xdb VREF td VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; as xmcu2
xmcd3 oda odb xda VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as xmcu3
xmcd4 odb oda xdb VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as xmcu4
xmcd5 oda odb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xmcu5
xmcd6 odb oda VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xmcu6
xmcd7 oda ckd VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; as xmcu7
xmcd8 odb ckd VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; as xmcu8
xmcd9 xda ckd VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xmcu9
xmcd10 xdb ckd VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xmcu10
xmod1 sdd odb VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; as xmou1
xmod2 sdd odb VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; as xmou2
xmod3 smd oda VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; as xmou3
xmod4 smd oda VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; as xmou4
xmtd1 td1 tpd VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as xmtu1
xmtd2 td1 tpd VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xmtu2
xmed1 EBD DU VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xmeu1
xmed2 EBD td1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xmeu2
xmed3 EBD td1 edn VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as xmeu3
xmed4 edn DU VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as xmeu4
xmid1 ED EBD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as xmiu1
xmid2 ED EBD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xmiu2
* wire load
cw_cd cd VSS 5f
* wire load
cw_tpd tpd VSS 5f
* wire load
cw_da1 da1 VSS 5f
* wire load
cw_da2 da2 VSS 5f
* wire load
cw_da3 da3 VSS 5f
* wire load
cw_da4 da4 VSS 5f
* wire load
cw_ckd ckd VSS 5f
* wire load
cw_oda oda VSS 5f
* wire load
cw_odb odb VSS 5f
* wire load
cw_sdd sdd VSS 5f
* wire load
cw_td1 td1 VSS 5f
* wire load
cw_EBD EBD VSS 5f
* wire load
cw_ED ED VSS 5f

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
* ---- OUTSIDE latch: LB is pulled low (set) by either comparator's decision sd (in its window) or by
* ---- a difference pulse still high at the continuous trip t1 (a pulse that never ends: REF stopped);
* ---- CLR = 1 pulls LB high (clear); OUTSIDE = NOR(LB, CLR) stays low while CLR = 1
xml1 LB sdu VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; set by the UP comparator: the held ramp below VREF
xml2 LB sdd VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; set by the DN comparator
xml3 LB UD ls1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; set while UD is still high at tu1 (REF stopped): stack of two
xml4 ls1 tu1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; stack of two
xml5 LB DU ls2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; the same for DU (DIV stopped)
xml6 ls2 td1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; stack of two
xml7 clrb CLR VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static clear inverter, unit
xml8 clrb CLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xml9 LB clrb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clear: ~2.5x the keeper nfet
xml10 lq LB VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; latch inverter
xml11 lq LB VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; unit
xml12 LB lq VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper, weak (long): a set nfet wins by ~7x
xml13 LB lq VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper, weak (long)
xmo1 op LB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; OUTSIDE = NOR(LB, CLR), series pull-up
xmo2 OUTSIDE CLR op VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as xmo1
xmo3 OUTSIDE LB VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; unit
xmo4 OUTSIDE CLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; holds OUTSIDE low while CLR = 1
* wire load
cwl1 LB VSS 5f
* wire load
cwl2 lq VSS 5f
* wire load
cwl3 OUTSIDE VSS 5f
.ends pfd_dz
