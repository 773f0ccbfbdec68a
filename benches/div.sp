div: buffer B and the divider chain (2 x div23_cml, cml2cmos_div, 2 x div23_tspc) fed by the bias cell and driven by a tank sine at the corner's highest band + 5% (or ftest), N = 30 then N = 31 (P0 stepped in the run); the ratio from the mean of the DIV periods (interpolated edges), each within 0.5 of it, supply power by block; the converter's delay from d1's output crossing (q1 falling) to the next rising edge of ck2
* include: nothing (signoff supplies the models and the cells)

* options
.options method=trap

* parameters
* Test frequency: ftest when it is set (a sweep: --at ftest=4.25e9,4.7e9), else the oscillator's
* highest band + 5 % at this temperature (the B source ft below: temper is not known to .param).
* The top follows temperature; process and supply move it less (osc bench, highest band, GHz): 5.294
* ff -40 C 1.89 V, 5.288 ss -40 C 1.71 V, 5.284 ss -40 C 1.89 V; 5.174 tt; 5.019 ff 125 C 1.71 V,
* 5.006 ff 125 C 1.89 V, 4.989 ss 125 C 1.71 V. The line 5.31 - 0.29 (T + 40)/165 GHz lies above
* each: ft = 5.576 GHz at -40 C, 5.452 at 27 C, 5.271 at 125 C. The passives move it more (tt with
* res and cap low 5.219, ss -40 C with them low 5.439): the deck cannot see them, so the crossings
* that pair a process with the other passives are run with ftest.
.param ftest = 0
* tank: common mode 0.6 V (the vco's), 1.0 V differential peak (DR-9's least amplitude)
.param vcm = 0.6 vpk = 0.5
* time plan: N = 30 counted from 20 ns to tsw, N = 31 from tsw + 8 ns to tstop; >= 3 DIV periods
* each down to 4.25 GHz (7.1 ns), >= 4 at 5.58 GHz. The chain's delay settles over the first 20 ns
* (DIV periods 29.966, 29.987, 29.995, 29.998 after the operating point at ff 125 C, 1.71 V): a
* window from 8 ns read 29.988 - 29.991 of a chain that divides by 30
.param tsw = 44n tstop = 84n
.csparam vsup = {vdd}
.csparam tsw = {tsw}
.csparam tstop = {tstop}

* sources: one supply a block group, so each power is read alone; the bias cell on its own
* supply, and each bias output through a 0 V source, so its current is counted with its block
vbias VBI 0 {vdd}
vbuf VB 0 {vdd}
vchain VC 0 {vdd}
vd4 VO 0 {vdd}
bft ft 0 v = {ftest} > 0 ? {ftest}*1e-9 : 1.05*(5.31 - 0.29*(temper + 40)/165)
rft ft 0 1meg
btp tp 0 v = {vcm} + {vpk}*sin(6.283185307*1e9*v(ft)*time)
btn tn 0 v = {vcm} - {vpk}*sin(6.283185307*1e9*v(ft)*time)
* P0 = 0 (N = 30) until tsw, then P0 = 1 (N = 31); P1 = P2 = P3 = 1 (P = 0111 and 1111)
vp0 p0 0 pwl(0 0 {tsw} 0 {tsw+0.1n} {vdd})

* DUT: the bias cell as in eupsa_pll (bufb IVR2, d0 IVR3, d1 IVR4, cml2cmos_div IGM4, div4_cml IVR5)
xbias VBI 0 VBI igm1 igm2 igm3 igm4 ivr1 ivr2 ivr3 ivr4 ivr5 ivr6 ivr7 vmid vs1 vs2 vs3 bias
vib2 ivr2 ib2 0
vib3 ivr3 ib3 0
vib4 ivr4 ib4 0
vibc igm4 ibc 0
vib5 ivr5 ib5 0
* buffer B loaded by the chain and div4_cml; the last cell's MI at VDD (active high)
xbuf VB 0 tp tn bp bn ib2 cml_buf_b
xd4 VO 0 bp bn fp fn ib5 div4_cml
xd0 VC 0 bp bn m1 m0 p0 c1p c1n ib3 div23_cml
xd1 VC 0 c1p c1n m2 m1 VC c2p c2n ib4 div23_cml
xcc VC 0 c2p c2n ck2 ibc cml2cmos_div
xd2 VC 0 ck2 m3 m2 VC q2 div23_tspc
xd3 VC 0 q2 VC m3 VC div div23_tspc
* DIV (to the PFD) is the last cell's Q; its load: the PFD's DIV input and tspc_div2, ~15 fF
cl div 0 15f

* probes
.save v(ft) v(div) v(ck2) v(c2p) v(c2n) i(vbuf) i(vchain) i(vd4) i(vib2) i(vib3) i(vib4) i(vibc) i(vib5)

.control
set num_threads=1
option method=trap
* KLU; no bypass: with bypass ngspice accepts a false operating point (tails off, 50 mA).
* The operating point must come from gmin or source stepping: the balanced latches (the clocks are
* AC-coupled, so they are balanced at DC) and the bias's start-up defeat plain Newton everywhere,
* and ngspice's last resort, a transient from zero with the sources at their DC values, took from
* 2 s to over 30 minutes (ss/-40 C 1.89 V: the run did not finish). gmin 1e-10 with dynamic gmin
* stepping and 0.1 nS from every node to ground (rshunt) reach it by stepping at the five corners
* and the six crossings (1.3 - 6 s); with 50 spice3 gmin steps, with the default gmin, without
* rshunt or with the sparse solver, one to three of the eleven fell through to the transient.
* 0.1 nA/V and 0.1 nS are nothing here
option klu
option rshunt=1e10
option gmin=1e-10
* the operating point gives the test frequency (v(ft) in GHz), then 50 steps a cycle of it
op
let fin = v(ft)*1e9
set fins = "$&fin"
let tstep = 1/(50*fin)
tran $&tstep $&tstop 0 $&tstep
let fin = $fins
let lv = 0.5*vsup
* rising DIV crossings, interpolated between time points; then the first 16 after 8 ns, one by
* one (1e3 s marks none)
let n = length(time)
let ta = time[0,n-2]
let tb = time[1,n-1]
let a = v(div)[0,n-2] - lv
let b = v(div)[1,n-1] - lv
let up = (a lt 0) and (b ge 0)
let tc = ta + (tb - ta)*a/(a - b + 1e-30)
let ed = vector(16)*0 + 1e3
let tlast = 8n
let k = 0
repeat 16
  let m = up and (tc gt tlast)
  let ed[k] = vecmin(tc*m + 1e3*(1 - m))
  let tlast = ed[k]
  let k = k + 1
end
* each N: the DIV periods inside its window (both edges in it): the ratio f_in/f_DIV from their
* mean; every period must also lie within 0.5 of that mean (no 29/31 alternation averaging to 30)
let w1a = 20n
let w1b = tsw
let w2a = tsw + 8n
let w2b = tstop
let c30 = 0
let c31 = 0
let s30 = 0
let s31 = 0
let lo30 = 1e3
let hi30 = 0
let lo31 = 1e3
let hi31 = 0
let k = 1
repeat 15
  let ea = ed[k-1]
  let eb = ed[k]
  if eb lt 1
    let pr = (eb - ea)*fin
    if ea ge w1a & eb le w1b
      let c30 = c30 + 1
      let s30 = s30 + pr
      if pr lt lo30
        let lo30 = pr
      end
      if pr gt hi30
        let hi30 = pr
      end
    end
    if ea ge w2a & eb le w2b
      let c31 = c31 + 1
      let s31 = s31 + pr
      if pr lt lo31
        let lo31 = pr
      end
      if pr gt hi31
        let hi31 = pr
      end
    end
  end
  let k = k + 1
end
* fewer than 3 periods in a window, or a period 0.5 off the mean: the ratio is 0 and the row fails
let ratio_n30 = 0
let ratio_n31 = 0
let spread_n30 = 99
let spread_n31 = 99
if c30 ge 1
  let spread_n30 = hi30 - lo30
end
if c31 ge 1
  let spread_n31 = hi31 - lo31
end
if c30 ge 3
  if spread_n30 lt 0.5
    let ratio_n30 = s30/c30
  end
end
if c31 ge 3
  if spread_n31 lt 0.5
    let ratio_n31 = s31/c31
  end
end
* converter delay: from each falling crossing of c2p - c2n (q1 falls, INN rises) to the next
* rising VDD/2 crossing of ck2, the first 8 in the N = 31 window; its mean and largest
let dq = v(c2p) - v(c2n)
let qa = dq[0,n-2]
let qb = dq[1,n-1]
let qdn = (qa gt 0) and (qb le 0)
let tq = ta + (tb - ta)*qa/(qa - qb + 1e-30)
let ka = v(ck2)[0,n-2] - lv
let kb = v(ck2)[1,n-1] - lv
let kup = (ka lt 0) and (kb ge 0)
let tk = ta + (tb - ta)*ka/(ka - kb + 1e-30)
let cd = 0
let sd = 0
let hd = 0
let tlast = w2a
repeat 8
  let m = qdn and (tq gt tlast)
  let tq0 = vecmin(tq*m + 1e3*(1 - m))
  let m = kup and (tk gt tq0)
  let tk0 = vecmin(tk*m + 1e3*(1 - m))
  if tk0 lt 1
    let dd = tk0 - tq0
    let cd = cd + 1
    let sd = sd + dd
    if dd gt hd
      let hd = dd
    end
  end
  let tlast = tq0
end
* no edge pair measured: 1e4 ps, which no reading takes for a delay
let c2c_delay_ps = 1e4
let c2c_delay_max_ps = 1e4
if cd ge 1
  let c2c_delay_ps = 1e12*sd/cd
  let c2c_delay_max_ps = 1e12*hd
end
* power over the N = 31 window (the architecture's power row is at N = 31), each bias
* output's current counted with the block it feeds; sentinels make a failed meas fail the row
let ab = 1
let ac = 1
let ao = 1
let a2 = -1
let a3 = -1
let a4 = -1
let a5 = -1
let ac2 = -1
meas tran ab avg i(vbuf) from=$&w2a to=$&w2b > /dev/null
meas tran ac avg i(vchain) from=$&w2a to=$&w2b > /dev/null
meas tran ao avg i(vd4) from=$&w2a to=$&w2b > /dev/null
meas tran a2 avg i(vib2) from=$&w2a to=$&w2b > /dev/null
meas tran a3 avg i(vib3) from=$&w2a to=$&w2b > /dev/null
meas tran a4 avg i(vib4) from=$&w2a to=$&w2b > /dev/null
meas tran ac2 avg i(vibc) from=$&w2a to=$&w2b > /dev/null
meas tran a5 avg i(vib5) from=$&w2a to=$&w2b > /dev/null
let bufb_power_mw = 1e3*vsup*(a2 - ab)
let chain_power_mw = 1e3*vsup*(a3 + a4 + ac2 - ac)
let div4_power_mw = 1e3*vsup*(a5 - ao)
let ib_bufb_ua = 1e6*a2
let ib_cml_ua = 1e6*a3
let ib_c2c_ua = 1e6*ac2
if ab ge 0 | ac ge 0 | ao ge 0 | a2 lt 0 | a3 lt 0 | a4 lt 0 | ac2 lt 0 | a5 lt 0
  let bufb_power_mw = 1e3
  let chain_power_mw = 1e3
  let div4_power_mw = 1e3
end
let fin_ghz = fin/1e9
echo "fin_ghz = $&fin_ghz"
echo "ratio_n30 = $&ratio_n30"
echo "ratio_n31 = $&ratio_n31"
echo "periods_n30 = $&c30"
echo "periods_n31 = $&c31"
echo "spread_n30 = $&spread_n30"
echo "spread_n31 = $&spread_n31"
echo "chain_power_mw = $&chain_power_mw"
echo "bufb_power_mw = $&bufb_power_mw"
echo "div4_power_mw = $&div4_power_mw"
echo "ib_bufb_ua = $&ib_bufb_ua"
echo "ib_cml_ua = $&ib_cml_ua"
echo "ib_c2c_ua = $&ib_c2c_ua"
echo "c2c_delay_ps = $&c2c_delay_ps"
echo "c2c_delay_max_ps = $&c2c_delay_max_ps"
* the deck's CPU time so far, this corner (README, run time)
shell sh $ROOT/benches/cpu_minutes.sh
.endc
.end
