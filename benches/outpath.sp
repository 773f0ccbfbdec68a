outpath: sine at buffer B's levels -> div4_cml -> cml2cmos -> fabric_gate -> 200 fF, at 4.6875 GHz and at the supply pair's top, bias from the bias cell: first the divider's input at zero with FABRIC_EN = 0 (highest output level), then driven with FABRIC_EN toggled at 7 phases of each path's cycle (narrowest pulse, partial pulses, latch setup and hold, flop 1 to flop 2), then held at 1 (ratio at the gate's input over >= 30 ns, duty, 20-80 % edges, output levels, supply power, the gate's delay); beside them one gate on a clock stopped high (delayed reset)
* include: none (signoff supplies the models and the cells)

* options
.options method=trap
* KLU: the same solution as the default sparse solver, factored faster
.options klu

* parameters
* Top test frequency: the corner's highest band + 5 %. Two corners share each supply and the deck
* sees only {vdd}, so it drives the higher figure of each pair at both (osc bench, highest band):
* 1.71 V: 5.58 GHz (ss/-40 C, top 5.288; ss/125 C needs 5.24), 1.89 V: 5.59 GHz (ff/-40 C, top
* 5.294; ff/125 C needs 5.26), 1.80 V: 5.45 GHz (tt, top 5.174). The crossings take their supply's
* figure, which covers their temperature's (ss/-40 C at 1.89 V: about 5.58, an estimate).
.param fin = 4.6875e9
.param ftop = {vdd < 1.755 ? 5.58e9 : (vdd > 1.845 ? 5.59e9 : 5.45e9)}
.param vcm = {vdd - 0.25}
* both paths: the divider's input at zero (buffer B's common mode on both sides) and FABRIC_EN = 0
* until ton = 8 ns, when the sine starts. FABRIC_EN then rises first at ten = 9 ns and toggles on
* each path with period P = 5 T + T/7 (T the path's output period), high 3 T (two pulses pass), low
* 2 T + T/7 (flop 2 takes a 0 before flop 1 is set again): its 7 rises and 6 falls step by T/7
* through the path's clock cycle. After the 7th rise it stays at 1 (from tfix), for the rows
* measured over the window's end. The rows' window: tw = 30 ns of cml2cmos's output (the gate's
* input) from 18 ns, so the ratio does not depend on FABRIC_EN; it ends >= 9 ns after the gate's
* output runs again after the last rise (tfix + 3 T: the gate's power). The run ends 1.5 ns after the
* window (tstop).
.param ton = 8n
.param ten = 9n
.param t1 = {4/fin}
.param t2 = {4/ftop}
.param tfix1 = {ten + 6*(5*t1 + t1/7) + 1n}
.param tfix2 = {ten + 6*(5*t2 + t2/7) + 1n}
.param tw = 30n
.param tstop = 51.2n
* the largest time step: 50 steps a cycle at the top frequency (3.58 - 3.67 ps); the run's cost is
* its number of points (about 14500)
.param tmax = {1/(50*ftop)}
* the stopped clock's gate: a 1.2109375 GHz clock (N = 31) until 3.2 ns, then held high
.param fsw = 1.2109375e9
.param tsw = {1/fsw}
.param tck0 = 0.5n
.csparam vsup = {vdd}
.csparam fin = {fin}
.csparam ftop = {ftop}
.csparam ton = {ton}
.csparam ten = {ten}
.csparam tfix = {max(tfix1, tfix2)}
.csparam tfix1 = {tfix1}
.csparam tw = {tw}
.csparam tstop = {tstop}
.csparam tmax = {tmax}

* sources: each path has its own supplies, so each block's power reads apart; one bias cell feeds
* both paths from its identical V/R mirrors (path 1: IVR5 to div4_cml, IVR6 to cml2cmos, as in the
* loop; path 2: IVR3, IVR4), each counted with the block it feeds through a 0 V ammeter; the gate on
* path 1 has its own supply
vbias1 VBI1 0 {vdd}
vddd1 VDDD1 0 {vdd}
vddb1 VDDB1 0 {vdd}
vddg1 VDDG1 0 {vdd}
vddd2 VDDD2 0 {vdd}
vddb2 VDDB2 0 {vdd}
vdds VDDS 0 {vdd}
* buffer B's output taken as ideal: common mode vdd - 0.25 V, 0.25 V pk a side, from ton
vp1 INP1 0 sin({vcm} 0.25 {fin} {ton} 0 0)
vn1 INN1 0 sin({vcm} 0.25 {fin} {ton} 0 180)
vp2 INP2 0 sin({vcm} 0.25 {ftop} {ton} 0 0)
vn2 INN2 0 sin({vcm} 0.25 {ftop} {ton} 0 180)
* FABRIC_EN of each path (eupsa_ctrl's flop: 100 ps edges), toggling, then held at 1 from tfix
* (inside a high time); the pulse sources stop after their last pulse (7 here, 4 on the stopped
* clock), so that they set no more breakpoints (each costs a few short steps)
vfp1 FP1 0 pulse(0 {vdd} {ten - 50p} 100p 100p {3*t1 - 100p} {5*t1 + t1/7} 7)
bfe1 FEN1 0 v = v(FP1)*u({tfix1} - time) + {vdd}*u(time - {tfix1})
vfp2 FP2 0 pulse(0 {vdd} {ten - 50p} 100p 100p {3*t2 - 100p} {5*t2 + t2/7} 7)
bfe2 FEN2 0 v = v(FP2)*u({tfix2} - time) + {vdd}*u(time - {tfix2})
* the stopped clock (cml2cmos's output into the gate's ~30 fF has 20-80 % edges of 15 - 30 ps:
* 40 ps 0-100 % here), held high from 3.2 ns (inside the 4th high phase); its FABRIC_EN is 1 until 4 ns
vcks CKS 0 pulse(0 {vdd} {tck0} 40p 40p {tsw/2 - 40p} {tsw} 4)
bckt CKT 0 v = v(CKS)*u(3.2e-9 - time) + {vdd}*u(time - 3.2e-9)
vent ENT 0 pwl(0 {vdd} 4n {vdd} 4.1n 0)

* DUT: path 1 at 4.6875 GHz, path 2 at the top frequency; bias enabled (EN at its supply); one gate
* alone on the stopped clock
xbias1 VBI1 0 VBI1 g11 g12 g13 g14 r11 r12 r13 r14 r15 r16 r17 vm1 s11 s12 s13 bias
vamd1 r15 IBD1 0
vamb1 r16 IBB1 0
xd1 VDDD1 0 INP1 INN1 DP1 DN1 IBD1 div4_cml
xb1 VDDB1 0 DP1 DN1 CK1 IBB1 cml2cmos
xg1 VDDG1 0 CK1 FEN1 OUT1 fabric_gate
cl1 OUT1 0 200f
vamd2 r13 IBD2 0
vamb2 r14 IBB2 0
xd2 VDDD2 0 INP2 INN2 DP2 DN2 IBD2 div4_cml
xb2 VDDB2 0 DP2 DN2 CK2 IBB2 cml2cmos
xg2 VDDB2 0 CK2 FEN2 OUT2 fabric_gate
cl2 OUT2 0 200f
xst VDDS 0 CKT ENT OST fabric_gate
cst OST 0 200f
* the bias outputs the deck leaves unused, each into an nfet diode as in the loop
xu11 g11 g11 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu12 g12 g12 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu13 g13 g13 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu14 g14 g14 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu15 r11 r11 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu16 r12 r12 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu19 r17 r17 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VS1..VS3 load: the varactor slices' source/drain (about 1 pF each, DC-free)
cs11 s11 0 1p
cs12 s12 0 1p
cs13 s13 0 1p
* start from an unbalanced state: a perfectly balanced latch pair is a metastable point that
* only noise would leave; the two paths start from opposite states (m1p/m1n: stage-1 master), so
* that with no input each divider runs free where it can (the case the gate must hold off)
.ic v(xd1.m1p)={vdd} v(xd1.m1n)={vdd-0.4} v(xd2.m1p)={vdd-0.4} v(xd2.m1n)={vdd}

* probes: the outputs and the gates' inputs, the supply and bias currents, the path gates' latch
* output (lm) and input (q2d) and flop 1's output (q1)
.save v(out1) v(out2) v(ck1) v(ck2) v(ost) v(fen1) v(fen2)
.save i(vddd1) i(vddb1) i(vddg1) i(vddd2) i(vddb2) i(vamd1) i(vamb1) i(vamd2) i(vamb2)
.save v(xg1.q2d) v(xg2.q2d) v(xg1.lm) v(xg2.lm) v(xg1.q1) v(xg2.q1)

.control
set num_threads=1
option method=trap
* >= 50 steps a cycle at the top frequency (tmax)
tran $&tmax $&tstop 0 $&tmax
let vh = 0.5*vsup
let v20 = 0.2*vsup
let v80 = 0.8*vsup
* the bias currents (from the operating point on): a dead bias cell fails every figure below
let ibd_ua = 1e6*mean(i(vamd1))
let ibb_ua = 1e6*mean(i(vamb1))
echo "ib_div4_ua = $&ibd_ua"
echo "ib_cml2cmos_ua = $&ibb_ua"
* cycles counted at the gates' inputs (cml2cmos's outputs: FABRIC_EN toggles until tfix): the
* first over tw = 30 ns at f_in/4, from 18 ns, 10 ns after the sine starts (the AC couplings and
* the edge phase still settle by a fraction of a ps: the ratio reads 4 +- 1e-4 over windows of 14 -
* 28 ns from 12 - 18 ns at ff/-40 C, against 1e-3 allowed; one cycle missed or added moves it by
* 1/36). 30 ns: the window must end 9 ns after the gate runs again (its power), the deck within 2 min
let k1 = ceil(tw*fin/4)
let k2 = ceil(tw*ftop/4)
let k1e = k1 + 1
let k2e = k2 + 1
* sentinels: a meas that fails leaves these, and the check below prints a failing figure
let ta1 = -1
let tb1 = -1
let ta2 = -1
let tb2 = -1
meas tran ta1 when v(ck1)=$&vh rise=1 td=18n > /dev/null
meas tran tb1 when v(ck1)=$&vh rise=$&k1e td=18n > /dev/null
meas tran ta2 when v(ck2)=$&vh rise=1 td=18n > /dev/null
meas tran tb2 when v(ck2)=$&vh rise=$&k2e td=18n > /dev/null
let ratio = 0
let ratio_top = 0
if ta1 > 0 & tb1 > ta1
  let ratio = fin*(tb1 - ta1)/k1
end
if ta2 > 0 & tb2 > ta2
  let ratio_top = ftop*(tb2 - ta2)/k2
end
echo "ratio = $&ratio"
echo "ratio_top = $&ratio_top"
* duty, edges and levels on both paths over the window's last cycles; each figure is the worse of
* the two paths (duty: the farther from 50 %), and a path whose measures fail fails the figure
let duty_pct = 0
let rise_ps = 1e6
let fall_ps = 1e6
let swing_min_v = 0
let rail_gap_pct = 100
let out_high_min_v = 0
let out_low_max_v = 1e3
let dev = -1
let rmax = 0
let fmax = 0
let smin = 1e3
let gmax = 0
let hlo = 1e3
let lhi = -1e3
let nok = 0
foreach p 1 2
  if $p = 1
    let fx = fin
    let rx = ratio
    let tax = ta1
    let tbx = tb1
    let kx = k1
  else
    let fx = ftop
    let rx = ratio_top
    let tax = ta2
    let tbx = tb2
    let kx = k2
  end
  if rx > 0
    let tper = (tbx - tax)/kx
    let tx = tbx - 4*tper
    let tr = -1
    let tf = -1
    let tr2 = -1
    meas tran tr when v(out{$p})=$&vh rise=1 td=$&tx > /dev/null
    meas tran tf when v(out{$p})=$&vh fall=1 td=$&tr > /dev/null
    meas tran tr2 when v(out{$p})=$&vh rise=1 td=$&tf > /dev/null
    let a20 = -1
    let a80 = -1
    let b80 = -1
    let b20 = -1
    let ty = tf + tper/4
    meas tran a20 when v(out{$p})=$&v20 rise=1 td=$&ty > /dev/null
    meas tran a80 when v(out{$p})=$&v80 rise=1 td=$&a20 > /dev/null
    let tz = tr2 + tper/4
    meas tran b80 when v(out{$p})=$&v80 fall=1 td=$&tz > /dev/null
    meas tran b20 when v(out{$p})=$&v20 fall=1 td=$&b80 > /dev/null
    * levels: over each of the last 8 cycles, the highest and lowest value; the least high level
    * and the greatest low level across them. rail_gap_pct: the larger of (VDD - least high level)
    * and (greatest low level), in % of VDD; a level past its rail (ringing) counts as 0
    let hmin = 1e3
    let lmax = -1e3
    let nc = 0
    let tc = tbx - 8*tper
    repeat 8
      let hx = -1e3
      let lx = 1e3
      let tc2 = tc + tper
      meas tran hx max v(out{$p}) from=$&tc to=$&tc2 > /dev/null
      meas tran lx min v(out{$p}) from=$&tc to=$&tc2 > /dev/null
      if hx > -1e3 & lx < 1e3
        let nc = nc + 1
        if hx < hmin
          let hmin = hx
        end
        if lx > lmax
          let lmax = lx
        end
      end
      let tc = tc2
    end
    if tr > 0 & tf > tr & tr2 > tf & a20 > 0 & a80 > a20 & b80 > 0 & b20 > b80 & nc = 8
      let nok = nok + 1
      let dx = 100*(tf - tr)/(tr2 - tr)
      if abs(dx - 50) > dev
        let dev = abs(dx - 50)
        let duty_pct = dx
      end
      if 1e12*(a80 - a20) > rmax
        let rmax = 1e12*(a80 - a20)
      end
      if 1e12*(b20 - b80) > fmax
        let fmax = 1e12*(b20 - b80)
      end
      if hmin - lmax < smin
        let smin = hmin - lmax
      end
      if hmin < hlo
        let hlo = hmin
      end
      if lmax > lhi
        let lhi = lmax
      end
      let gx = 100*(vsup - hmin)/vsup
      if gx > gmax
        let gmax = gx
      end
      if 100*lmax/vsup > gmax
        let gmax = 100*lmax/vsup
      end
    end
  end
end
if nok = 2
  let rise_ps = rmax
  let fall_ps = fmax
  let swing_min_v = smin
  let rail_gap_pct = gmax
  let out_high_min_v = hlo
  let out_low_max_v = lhi
else
  let duty_pct = 0
end
echo "duty_pct = $&duty_pct"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "swing_min_v = $&swing_min_v"
echo "rail_gap_pct = $&rail_gap_pct"
echo "out_high_min_v = $&out_high_min_v"
echo "out_low_max_v = $&out_low_max_v"
* power on path 1 (4.6875 GHz): supply plus the bias current fed in, over the counted window; the
* gate's own supply (its 200 fF load included) over the window's last 9 ns (FABRIC_EN = 1)
let div4_power_mw = 1e6
let cml2cmos_power_mw = 1e6
let gate_power_mw = 1e6
if ratio > 0
  let idiv = 1
  let ibuf = 1
  let igat = 1
  let iad = -1
  let iab = -1
  meas tran idiv avg i(vddd1) from=$&ta1 to=$&tb1 > /dev/null
  meas tran ibuf avg i(vddb1) from=$&ta1 to=$&tb1 > /dev/null
  * the gate's window must start after its output runs again from FABRIC_EN's last rise (2 - 3
  * cycles after it), else the figure fails
  let tg1 = tb1 - 9e-9
  if tg1 > tfix1 + 3*4/fin
    meas tran igat avg i(vddg1) from=$&tg1 to=$&tb1 > /dev/null
  end
  meas tran iad avg i(vamd1) from=$&ta1 to=$&tb1 > /dev/null
  meas tran iab avg i(vamb1) from=$&ta1 to=$&tb1 > /dev/null
  if idiv < 0 & iad > 0
    let div4_power_mw = 1e3*vsup*(iad - idiv)
  end
  if ibuf < 0 & iab > 0
    let cml2cmos_power_mw = 1e3*vsup*(iab - ibuf)
  end
  if igat < 0
    let gate_power_mw = -1e3*vsup*igat
  end
end
echo "div4_power_mw = $&div4_power_mw"
echo "cml2cmos_power_mw = $&cml2cmos_power_mw"
echo "gate_power_mw = $&gate_power_mw"
* the gate's delay on path 1 (CK1 at cml2cmos's output to OUT1, 50 %), both edges, at the window's
* end; and CK1's 20-80 % rise (cml2cmos into the gate's input)
let gate_rise_delay_ps = 1e6
let gate_fall_delay_ps = 1e6
let gate_in_rise_ps = 1e6
if ratio > 0
  let tq = tb1 - 3/(fin/4)
  let c1 = -1
  let o1 = -1
  let c2 = -1
  let o2 = -1
  let c20 = -1
  let c80 = -1
  meas tran c1 when v(ck1)=$&vh rise=1 td=$&tq > /dev/null
  meas tran o1 when v(out1)=$&vh rise=1 td=$&c1 > /dev/null
  meas tran c2 when v(ck1)=$&vh fall=1 td=$&c1 > /dev/null
  meas tran o2 when v(out1)=$&vh fall=1 td=$&c2 > /dev/null
  meas tran c20 when v(ck1)=$&v20 rise=1 td=$&c2 > /dev/null
  meas tran c80 when v(ck1)=$&v80 rise=1 td=$&c20 > /dev/null
  if c1 > 0 & o1 > c1 & c2 > c1 & o2 > c2
    let gate_rise_delay_ps = 1e12*(o1 - c1)
    let gate_fall_delay_ps = 1e12*(o2 - c2)
  end
  if c20 > 0 & c80 > c20
    let gate_in_rise_ps = 1e12*(c80 - c20)
  end
end
echo "gate_rise_delay_ps = $&gate_rise_delay_ps"
echo "gate_fall_delay_ps = $&gate_fall_delay_ps"
echo "gate_in_rise_ps = $&gate_in_rise_ps"
* crossings of a level by a vector, counted from the time points (rising, falling)
let n = length(time)
let nm1 = n - 1
let nm2 = n - 2
* divider input at zero, FABRIC_EN = 0 (0 to ten): the highest level of either CLK_FABRIC (% of
* VDD), and the clock that cml2cmos gives path 1's gate meanwhile (rising crossings, 0.5 ns to ton:
* div4_cml running free)
let off_peak_pct = 100
let opk1 = 1e3
let opk2 = 1e3
meas tran opk1 max v(out1) from=0 to=$&ten > /dev/null
meas tran opk2 max v(out2) from=0 to=$&ten > /dev/null
if opk1 < 1e3 & opk2 < 1e3
  let off_peak_pct = 100*opk1/vsup
  if opk2 > opk1
    let off_peak_pct = 100*opk2/vsup
  end
end
echo "off_peak_pct = $&off_peak_pct"
let mw = (time gt 0.5e-9)*(time lt ton)
let xa = (v(ck1) gt vh)*mw
let xd = xa[1,$&nm1] - xa[0,$&nm2]
let off_clock_ghz = floor(mean(xd gt 0)*length(xd) + 0.5)/(ton - 0.5e-9)/1e9
echo "off_clock_ghz = $&off_clock_ghz"
* stopped clock: FABRIC_EN falls at 4 ns with the clock held high since 3.2 ns; the time to
* CLK_FABRIC at 50 %, which must then stay low (<= 0.1 VDD) to the end, else a failing 1e3
let stop_clear_ns = 1e3
let tcl = -1
let h4 = -1
meas tran h4 min v(ost) from=3.6n to=4n > /dev/null
meas tran tcl when v(ost)=$&vh fall=1 td=4n > /dev/null
if tcl > 4e-9 & h4 > 0.9*vsup
  let tcl5 = tcl + 0.5e-9
  let pst = 1e3
  meas tran pst max v(ost) from=$&tcl5 to=$&tstop > /dev/null
  if pst < 0.1*vsup
    let stop_clear_ns = 1e9*(tcl - 4.05e-9)
  end
end
echo "stop_clear_ns = $&stop_clear_ns"
* pulses around FABRIC_EN's edges: every pulse of OUT1 and OUT2 from ten to the middle of the low
* time after the last fall before the window's end (the output still runs there), at 50 %: the
* narrowest high time and the narrowest low time between two pulses, as % of the path's period; an
* excursion past 10 % of VDD that does not reach 90 % (or a dip past 90 % that does not reach 10 %)
* is a partial pulse, counted, and sets the figure to 0; so does a path with fewer than 20 pulses
* (every FABRIC_EN high must pass at least one)
let edge_pulse_min_pct = 1e3
let edge_partial = 0
let nbad = 0
let npulse = 0
foreach p 1 2
  if $p = 1
    let tp = 4/fin
    let tbx = tb1
  else
    let tp = 4/ftop
    let tbx = tb2
  end
  let tlf = -1
  let tbm = tbx - 1.5*tp
  meas tran tlf when v(out{$p})=$&vh fall=1 td=$&tbm > /dev/null
  if tlf < tbm
    let nbad = nbad + 1
  end
  let tcut = tlf + tp/4
  let medge = (time gt ten)*(time lt tcut)
  if $p = 1
    let ve = v(out1)*medge
  else
    let ve = v(out2)*medge
  end
  let r10 = ve gt 0.1*vsup
  let r50 = ve gt vh
  let r90 = ve gt 0.9*vsup
  let d10 = r10[1,$&nm1] - r10[0,$&nm2]
  let d50 = r50[1,$&nm1] - r50[0,$&nm2]
  let d90 = r90[1,$&nm1] - r90[0,$&nm2]
  let u10 = floor(mean(d10 gt 0)*length(d10) + 0.5)
  let u90 = floor(mean(d90 gt 0)*length(d90) + 0.5)
  let w10 = floor(mean(d10 lt 0)*length(d10) + 0.5)
  let w90 = floor(mean(d90 lt 0)*length(d90) + 0.5)
  let u50 = floor(mean(d50 gt 0)*length(d50) + 0.5)
  let w50 = floor(mean(d50 lt 0)*length(d50) + 0.5)
  let edge_partial = edge_partial + abs(u10 - u90) + abs(w10 - w90)
  if u50 < 20
    let nbad = nbad + 1
  end
  let npulse = npulse + u50
  * the last rise may have no fall before the end of the run
  let nfull = w50
  let ix = 1
  let tfp = -1
  while ix <= nfull
    let tr = -1
    let tf = -1
    meas tran tr when v(out{$p})=$&vh rise=$&ix td=$&ten > /dev/null
    meas tran tf when v(out{$p})=$&vh fall=1 td=$&tr > /dev/null
    if tr > 0 & tf > tr
      if 100*(tf - tr)/tp < edge_pulse_min_pct
        let edge_pulse_min_pct = 100*(tf - tr)/tp
      end
      if tfp > 0 & 100*(tr - tfp)/tp < edge_pulse_min_pct
        let edge_pulse_min_pct = 100*(tr - tfp)/tp
      end
    else
      let nbad = nbad + 1
    end
    let tfp = tf
    let ix = ix + 1
  end
end
if nbad > 0 | edge_partial > 0
  let edge_pulse_min_pct = 0
end
echo "edge_pulse_count = $&npulse"
echo "edge_partial = $&edge_partial"
echo "edge_pulse_min_pct = $&edge_pulse_min_pct"
* the path gates' timing against their clock's rises (cml2cmos's output at 50 %): the latch's output
* lm must settle before the rise that the NAND passes (setup: from lm's crossing to the next rise);
* the latch's input q2d must move only after the rise that closed the latch (hold: from the last
* rise before it); flop 1's output must rise before the rise at which flop 2 takes it (sync setup:
* from q1's rise to the next rise). Every crossing of lm and q2d, every rise of q1.
let latch_setup_ps = 1e6
let latch_hold_ps = 1e6
let sync_setup_ps = 1e6
let nlat = 0
let nsyn = 0
foreach p 1 2
  if $p = 1
    let tp = 4/fin
  else
    let tp = 4/ftop
  end
  foreach k 1 2 3
    if $k = 1
      let ve = v(xg{$p}.lm)
    end
    if $k = 2
      let ve = v(xg{$p}.q2d)
    end
    if $k = 3
      let ve = v(xg{$p}.q1)
    end
    let r50 = ve gt vh
    let d50 = r50[1,$&nm1] - r50[0,$&nm2]
    let nex = floor(mean(abs(d50))*length(d50) + 0.5)
    let ix = 1
    while ix <= nex
      let te = -1
      let tn = -1
      let tl = -1
      if $k = 1
        meas tran te when v(xg{$p}.lm)=$&vh cross=$&ix > /dev/null
      end
      if $k = 2
        meas tran te when v(xg{$p}.q2d)=$&vh cross=$&ix > /dev/null
      end
      if $k = 3
        meas tran te when v(xg{$p}.q1)=$&vh cross=$&ix > /dev/null
      end
      if te > ten
        let tb4 = te - tp
        meas tran tn when v(ck{$p})=$&vh rise=1 td=$&te > /dev/null
        meas tran tl when v(ck{$p})=$&vh rise=1 td=$&tb4 > /dev/null
        if $k = 1 & tn > te
          let nlat = nlat + 1
          if 1e12*(tn - te) < latch_setup_ps
            let latch_setup_ps = 1e12*(tn - te)
          end
        end
        if $k = 2 & tl > tb4 & tl < te & 1e12*(te - tl) < latch_hold_ps
          let latch_hold_ps = 1e12*(te - tl)
        end
        * q1 starts low (FABRIC_EN starts at 0): its odd crossings are its rises
        if $k = 3 & ix - 2*floor(ix/2) > 0.5 & tn > te
          let nsyn = nsyn + 1
          if 1e12*(tn - te) < sync_setup_ps
            let sync_setup_ps = 1e12*(tn - te)
          end
        end
      else
        let nlat = -1e3
      end
      let ix = ix + 1
    end
  end
end
* each path's lm rises 7 times and falls 6 times: 26 crossings in all; q1 rises 14 times
echo "latch_edges = $&nlat"
echo "sync_rises = $&nsyn"
if nlat < 26 | nsyn < 14
  let latch_setup_ps = -1e3
  let latch_hold_ps = -1e3
  let sync_setup_ps = -1e3
end
echo "latch_setup_ps = $&latch_setup_ps"
echo "latch_hold_ps = $&latch_hold_ps"
echo "sync_setup_ps = $&sync_setup_ps"
* the deck's CPU time so far, this corner (README, run time)
shell sh $ROOT/benches/cpu_minutes.sh
.endc
.end
