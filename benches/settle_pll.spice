* settle_pll: the whole loop of the loop bench's settling run: eupsa_pll with the oscillator, its tank and
* the dividers (the /N chain and the /4 output path) behavioural, every other block on transistors.
* Ports: as eupsa_pll. osc_bhv is written into the deck by the loop bench from this run's own oscillator
* measurements at the corner (model/measure.py settle_osc): f(VT) of the lock band, amplitude, common mode,
* and the varactor branch's R_b and C_vt seen at VT.
.subckt settle_pll VDD VSS REF CLK_FABRIC EN B3 B2 B1 B0 P3 P2 P1 P0 FLLEN DZEN SSEN GM31
+ PRESET CLR FABRIC_EN OUTSIDE CLK_LOGIC DIV2
xbias VDD VSS EN igm1 igm2 igm3 igm4 ivr1 ivr2 ivr3 ivr4 ivr5 ivr6 ivr7 vmid vs1 vs2 vs3 bias
* oscillator, tank, /N (DIV) and /4 (the fabric clock) in one behavioural cell
xosc tp tn vt div CLK_FABRIC VSS osc_bhv
* the bias outputs of the blocks made behavioural, each into an nfet diode as their input devices load them
xdl3 igm3 igm3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; vco's IB
xdl4 igm4 igm4 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; chain converter
xdv2 ivr2 ivr2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; buffer B
xdv3 ivr3 ivr3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; first /2/3
xdv4 ivr4 ivr4 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; second /2/3
xdv5 ivr5 ivr5 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; /4
xdv6 ivr6 ivr6 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; CML to CMOS
* sub-sampling detector: buffer A, sampler and its dummy, pulser, pulsed gm pump (as in eupsa_pll)
xbufa VDD VSS tp tn ap an ivr1 cml_buf_a
xsmp VDD VSS ap an rclk rclkbe sp sn sampler
xdum VDD VSS ap an rclkb rclk dsp dsn sampler
xpul VDD VSS rclk pulse igm2 pulser
xcp VDD VSS sp sn pulse SSEN GM31 vt igm1 sscp
* reference path
xrefb VDD VSS REF rclk rclkb rclkbe ref_buf
xlogc VDD VSS rclk CLK_LOGIC tspc_div2
xdiv2 VDD VSS div DIV2 tspc_div2
* frequency-locked helper: dead-zone PFD and its pump
xpfd VDD VSS rclk div DZEN up dn OUTSIDE CLR pfd_dz
xfcp VDD VSS up dn FLLEN vt ivr7 fll_cp
* loop filter
xvpre VDD VSS PRESET vpre vpre
xlpf vt VSS PRESET vpre lpf
.ends settle_pll
