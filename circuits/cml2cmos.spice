* cml2cmos: CML-to-CMOS clock buffer: div4_cml -> fabric_gate -> CLK_FABRIC (200 fF). (The divider chain has its own, cml2cmos_div: this one is too slow inside the Vaucher loop.)
* Load: since the fabric gate (fabric_gate) went in after it, it drives the gate's input (about 35 fF
* with wire load), not the 200 fF its driver below was sized for; the driver is left at that size
* (smaller would save part of its 1.09 mW at tt: not done yet).
* Ports: VDD VSS INP INN OUT IB (OUT in phase with INP).
* Sizes from t(20-80 %) = ln(4) R_on C_L <= 150 ps: driver R_on <= 490 ohm into 215 fF at ss;
* it is sized for ~300 ohm. Gain stages before full swing: lvt, n:p = 1:2.6 (equal current at
* mid-rail).
*
* Note: MIM coupling drops the CML common mode, and each input inverter, biased through its own
* feedback resistor, sits at its own trip point, so the clock is cut at the centre of its swing at
* every corner with no level to match. Both inputs get a chain; a weak cross-coupled pair joins the
* chains once they are near full swing, so a trip error common to both cancels: duty 50 +- 3.5 %
* from div4_cml at all five corners up to 1.4 GHz (outpath bench; worst 53.3 % at ss/125 C, 1.39
* GHz). The stages that work around mid-rail (input inverters, two gain stages, the pair) are lvt:
* at ss/-40 C/1.71 V the standard devices' V_th,n + |V_th,p| is about VDD, so at |V_GS| = VDD/2 a
* standard pfet passes 0.5 uA/um (lvt at l = 0.35: 10.6) and the self-biased inverters ran at ~4 uA:
* too slow at 1.2 GHz, the chains stayed small, the pair latched and OUT stayed low (RV-5: 0 to 0.87
* V). Range: the high-pass (~60 MHz) sets the low end; with 0.25 V pk a side it is rail to rail from
* 0.3 to 1.4 GHz (f_vco/4 at the top) at all five corners, duty 50 +- 2 % at 1.17-1.4 GHz from an
* ideal sine; at 2 GHz the ss duty falls to 22-41 %. 0.12 V pk still toggles to 1.4 GHz (duty 63 %
* at ss/-40 C). No power-down: IB is only terminated (this cell needs no bias); with no input the
* pair settles the chains to a rail and the self-biased stages draw 0.8-2.3 mA over corners (IB
* excluded).
.subckt cml2cmos VDD VSS INP INN OUT IB
* IB terminated by a diode (the bias block's output must not float)
xmb IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 25 uA at V_GS 0.82 V, as in div4_cml: inside the bias mirror's compliance
* AC coupling: moves the CML common mode (VDD - 0.25 V) to each inverter's own trip point
xcp INP na sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; 128 fF against ~15 fF of inverter input: 0.9 of the swing passes
xcn INN nc sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; same as xcp: equal load on both CML outputs
xrp na nb VSS sky130_fd_pr__res_high_po w=0.35 l=100 ; 100 kohm / (1 + A) ~ 20 kohm with 140 fF: high-pass ~60 MHz << 1.2 GHz
xrn nc nd VSS sky130_fd_pr__res_high_po w=0.35 l=100 ; same as xrp
* input inverters, self-biased at their trip point, so the CML wave is cut at its centre
xm1n nb na VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; lvt, small: at its trip point it carries ~37 uA (tt), ~13 uA at ss/-40 C
xm1p nb na VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.3 l=0.35 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; lvt at its least length 0.35, 2.6 x n for a mid-rail trip point
xm2n nd nc VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; same as xm1n
xm2p nd nc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.3 l=0.35 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; same as xm1p
* two equal gain chains. INN side: nd (INP phase) -> ne -> nf; INP side: nb -> nbe -> nbf.
* Stages before full swing keep the input inverters' ratio, so they share one trip point.
xm5n ne nd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 ; fan-out 1.5, lvt: gain at 1.4 GHz for a 0.35 V pp input
xm5p ne nd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lvt, 2.6 x n, same trip point as xm2
xm6n nf ne VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; fan-out 2, lvt
xm6p nf ne VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt, 2.6 x n
xm5bn nbe nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 ; copy of xm5n
xm5bp nbe nb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of xm5p
xm6bn nbf nbe VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; copy of xm6n
xm6bp nbf nbe VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; copy of xm6p
* weak cross-coupled pair at near-full swing: a trip-point error delays the same edge on both
* chains, and the pair pulls each edge to the mean of the two, so duty stays 50 %
xm10n nf nbf VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 1/3 of xm6n, lvt like the chains: aligns, does not latch while the chains drive
xm10p nf nbf VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.3 l=0.35 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; 1/3 of xm6p, lvt
xm11n nbf nf VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; same as xm10n
xm11p nbf nf VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.3 l=0.35 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; same as xm10p
* output: nf -> ng -> OUT (INP phase)
xm7n ng nf VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 ; fan-out 2 from nf
xm7p ng nf VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16 ; 3 x n: faster rise into the driver
xm8n OUT ng VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16 ; R_on ~ 300 ohm at ss into 215 fF
xm8p OUT ng VDD VDD sky130_fd_pr__pfet_01v8 w=27 l=0.15 nf=6 ad=3.915 as=5.22 pd=28.74 ps=38.32 ; 3 x n: equal rise and fall
* dummy: loads nbf as xm7 loads nf, so the two chains stay equal
xm9n nx nbf VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 ; copy of xm7n
xm9p nx nbf VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16 ; copy of xm7p
* wire load
cw1 na VSS 5f
* wire load
cw2 nc VSS 5f
* wire load
cw3 nb VSS 5f
* wire load
cw4 nd VSS 5f
* wire load
cw5 ne VSS 5f
* wire load (buffer output)
cw6 OUT VSS 15f
* wire load
cw7 nf VSS 5f
* wire load
cw8 ng VSS 5f
* wire load
cw9 nbe VSS 5f
* wire load
cw10 nbf VSS 5f
.ends cml2cmos
