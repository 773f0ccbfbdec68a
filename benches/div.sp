div: buffer B and the divider chain (2 x div23_cml, cml2cmos, 2 x div23_tspc) driven by an ideal tank sine at the corner's top test frequency, N = 30 then N = 31 (P0 stepped in the run); ratio from interpolated output edges over ~52 ns each, supply power by block
* include: nothing (signoff supplies the models and the cells)
* options
.options method=trap
* parameters
* vdd marks the corner (1.71 V only at ss_125C, 1.89 V only at ff_n40C): the test frequency is the
* highest band (5.12 GHz at tt) x the corner's shift x 1.05: 5.16 GHz ss, 5.38 GHz tt, 5.59 GHz ff
.param fin = {vdd < 1.755 ? 5.16e9 : (vdd > 1.845 ? 5.59e9 : 5.38e9)}
* tank: common mode 0.8 V, 1.0 V differential peak (0.5 V a side)
.param vcm = 0.8 vpk = 0.5
.csparam vsup = {vdd}
.csparam fin = {fin}
* sources: one supply a block group, so each power is read alone (IB sources included)
vbuf VB 0 {vdd}
vchain VC 0 {vdd}
vd4 VO 0 {vdd}
vtp tp 0 sin({vcm} {vpk} {fin} 0 0 0)
vtn tn 0 sin({vcm} {vpk} {fin} 0 0 180)
* P0 = 0 (N = 30) until 57 ns, then P0 = 1 (N = 31); P1 = P2 = P3 = 1
vp0 p0 0 pwl(0 0 57n 0 57.1n {vdd})
* bias currents: 25 uA sourced into every IB
iib1 VB ib1 25u
iib2 VC ib2 25u
iib3 VC ib3 25u
iib4 VC ib4 25u
iib5 VO ib5 25u
* DUT: buffer B loaded by the chain and div4_cml; the last cell's MI at VDD (active high); the
* chain's CML-to-CMOS converter is the cml2cmos cell (IB from the second CML cell's share)
xbuf VB 0 tp tn bp bn ib1 cml_buf_b
xd4 VO 0 bp bn fp fn ib5 div4_cml
xd0 VC 0 bp bn m1 m0 p0 c1p c1n ib2 div23_cml
xd1 VC 0 c1p c1n m2 m1 VC c2p c2n ib3 div23_cml
xcc VC 0 c2p c2n ck2 ib4 cml2cmos
xd2 VC 0 ck2 m3 m2 VC q2 div23_tspc
xd3 VC 0 q2 VC m3 VC div div23_tspc
* DIV (to the PFD) is the last cell's Q; its load: the PFD's DIV input and tspc_div2, ~15 fF
cl div 0 15f
* probes
.save v(div) v(bp) v(bn) v(c1p) v(c1n) v(ck2) i(vbuf) i(vchain) i(vd4)
.control
set num_threads=1
option method=trap
* KLU; no bypass: with bypass ngspice accepts a false operating point (tails off, 50 mA) after
* gmin stepping, and the chain then needs ~40 ns to recover. 50 steps a cycle of the input
option klu
let tstep = 1/(50*fin)
* time budget (<= 2 min a corner) allows ~115 ns of this chain. From the true operating point
* the chain divides within ~2 ns, so N = 30 is counted 4 - 56 ns and N = 31 61 - 114 ns
* (>= 9 output periods each at ss)
tran $&tstep 114n 0 $&tstep
let tt = time
let n = length(tt)
let ta = tt[0,n-2]
let tb = tt[1,n-1]
let lv = 0.5*vsup
let a = v(div)[0,n-2] - lv
let b = v(div)[1,n-1] - lv
let tc = ta + (tb-ta)*a/(a-b+1e-30)
let up = (a lt 0) and (b ge 0)
* N = 30 window
let m = up and (ta gt 4e-9) and (ta lt 56e-9)
let c30 = mean(m)*length(m)
let p30 = (vecmax(tc*m) - vecmin(tc*m + (1-m)))/(c30-1+1e-30)
* N = 31 window
let m = up and (ta gt 61e-9) and (ta lt 114e-9)
let c31 = mean(m)*length(m)
let p31 = (vecmax(tc*m) - vecmin(tc*m + (1-m)))/(c31-1+1e-30)
* power over the N = 31 window (the architecture's power row is at N = 31)
let pm = (tt ge 61e-9) and (tt le 114e-9)
let np = mean(pm)*length(pm)
let pb = -1e3*vsup*mean(i(vbuf)*pm)*length(pm)/np
let pc = -1e3*vsup*mean(i(vchain)*pm)*length(pm)/np
let po = -1e3*vsup*mean(i(vd4)*pm)*length(pm)/np
* a count needs >= 8 edges in its window (9 or 10 expected); otherwise the ratio fails
let ratio_n30 = 0
let ratio_n31 = 0
if c30 ge 8
  let ratio_n30 = p30*fin
end
if c31 ge 8
  let ratio_n31 = p31*fin
end
let fin_ghz = fin/1e9
echo "ratio_n30 = $&ratio_n30"
echo "ratio_n31 = $&ratio_n31"
echo "fin_ghz = $&fin_ghz"
echo "chain_power_mw = $&pc"
echo "bufb_power_mw = $&pb"
echo "div4_power_mw = $&po"
.endc
.end
