* cml2cmos: CML-to-CMOS clock buffer: div4_cml -> CLK_FABRIC (200 fF); also in the divider chain.
* Ports: VDD VSS INP INN OUT IB (OUT in phase with INP).
* Sizes from t(20-80 %) = ln(4) R_on C_L <= 150 ps: driver R_on <= 490 ohm into 215 fF at ss;
* it is sized for ~300 ohm.
*
* Note: MIM coupling drops the CML common mode, and each input inverter, biased through its own
* feedback resistor, sits at its own trip point, so the clock is cut at the centre of its swing at
* every corner with no level to match. Both inputs get a chain; a weak cross-coupled pair joins
* the chains once they are near full swing, so a trip error common to both cancels and the duty
* stays 50 +- 2 %. Range: the high-pass (~60 MHz) sets the low end; at 1.2-1.45 GHz it wants
* >= 0.2 V pk a side (0.12 V pk still toggles, duty 63 % at ss). No power-down: IB is only
* terminated (this cell needs no bias); with no input every inverter rests at its trip point,
* OUT near mid-rail, drawing 0.26-0.61 mA over corners (IB included).
.subckt cml2cmos VDD VSS INP INN OUT IB
* IB terminated by a diode (the bias block's output must not float)
xmb IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 25 uA at V_GS 0.82 V, as in div4_cml: inside the bias mirror's compliance
* AC coupling: moves the CML common mode (VDD - 0.25 V) to each inverter's own trip point
xcp INP na sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; 128 fF against ~15 fF of inverter input: 0.9 of the swing passes
xcn INN nc sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; same as xcp: equal load on both CML outputs
xrp na nb VSS sky130_fd_pr__res_high_po w=0.35 l=100 ; 100 kohm / (1 + A) ~ 20 kohm with 140 fF: high-pass ~60 MHz << 1.2 GHz
xrn nc nd VSS sky130_fd_pr__res_high_po w=0.35 l=100 ; same as xrp
* input inverters, self-biased at their trip point, so the CML wave is cut at its centre
xm1n nb na VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; small: its trip-point bias current is ~0.1 mA
xm1p nb na VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; 2.4 x n for a mid-rail trip point
xm2n nd nc VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; same as xm1n
xm2p nd nc VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; same as xm1p
* two equal gain chains. INN side: nd (INP phase) -> ne -> nf; INP side: nb -> nbe -> nbf.
* Stages before full swing keep the input inverters' ratio, so they share one trip point.
xm5n ne nd VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 ; fan-out 1.5: gain at 1.2 GHz for a 0.35 V pp input
xm5p ne nd VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 ; 2.4 x n, same trip point as xm2
xm6n nf ne VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; fan-out 2
xm6p nf ne VDD VDD sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 ; 2.4 x n
xm5bn nbe nb VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 ; copy of xm5n
xm5bp nbe nb VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 ; copy of xm5p
xm6bn nbf nbe VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; copy of xm6n
xm6bp nbf nbe VDD VDD sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 ; copy of xm6p
* weak cross-coupled pair at near-full swing: a trip-point error delays the same edge on both
* chains, and the pair pulls each edge to the mean of the two, so duty stays 50 %
xm10n nf nbf VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 1/3 of xm6n: aligns, does not latch
xm10p nf nbf VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; 1/3 of xm6p
xm11n nbf nf VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; same as xm10n
xm11p nbf nf VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; same as xm10p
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
