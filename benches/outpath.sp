outpath: sine at buffer B's levels -> div4_cml -> cml2cmos -> 200 fF, at 4.6875 GHz and at the supply pair's top, bias from the bias cell; ratio from edge times over >= 60 ns, duty, 20-80 % edges, output levels, supply power
* include: none (signoff supplies the models and the cells)

* options
.options method=trap

* parameters
* Top test frequency: the corner's highest band + 5 %. Two corners share each supply and the deck
* sees only {vdd}, so it drives the higher figure of each pair at both: 1.71 V: 5.55 GHz (ss/-40 C;
* ss/125 C needs 5.20), 1.89 V: 5.59 GHz (ff/-40 C; ff/125 C needs 5.16: highest band 4.918 GHz,
* osc bench at ff_125C_1v89), 1.80 V: 5.39 GHz (tt).
.param fin = 4.6875e9
.param ftop = {vdd < 1.755 ? 5.55e9 : (vdd > 1.845 ? 5.59e9 : 5.39e9)}
.param vcm = {vdd - 0.25}
.csparam vsup = {vdd}
.csparam fin = {fin}
.csparam ftop = {ftop}

* sources: each path has its own bias cell and supplies, so each block's power reads apart; the
* bias's mirror output (IVR5 to div4_cml, IVR6 to cml2cmos, as in the loop) is counted with the block
* it feeds through a 0 V ammeter
vbias1 VBI1 0 {vdd}
vddd1 VDDD1 0 {vdd}
vddb1 VDDB1 0 {vdd}
vbias2 VBI2 0 {vdd}
vddd2 VDDD2 0 {vdd}
vddb2 VDDB2 0 {vdd}
* buffer B's output taken as ideal: common mode vdd - 0.25 V, 0.25 V pk a side
vp1 INP1 0 sin({vcm} 0.25 {fin} 0 0 0)
vn1 INN1 0 sin({vcm} 0.25 {fin} 0 0 180)
vp2 INP2 0 sin({vcm} 0.25 {ftop} 0 0 0)
vn2 INN2 0 sin({vcm} 0.25 {ftop} 0 0 180)

* DUT: path 1 at 4.6875 GHz, path 2 at the top frequency; bias enabled (EN at its supply)
xbias1 VBI1 0 VBI1 g11 g12 g13 g14 r11 r12 r13 r14 r15 r16 r17 vm1 s11 s12 s13 bias
vamd1 r15 IBD1 0
vamb1 r16 IBB1 0
xd1 VDDD1 0 INP1 INN1 DP1 DN1 IBD1 div4_cml
xb1 VDDB1 0 DP1 DN1 OUT1 IBB1 cml2cmos
cl1 OUT1 0 200f
xbias2 VBI2 0 VBI2 g21 g22 g23 g24 r21 r22 r23 r24 r25 r26 r27 vm2 s21 s22 s23 bias
vamd2 r25 IBD2 0
vamb2 r26 IBB2 0
xd2 VDDD2 0 INP2 INN2 DP2 DN2 IBD2 div4_cml
xb2 VDDB2 0 DP2 DN2 OUT2 IBB2 cml2cmos
cl2 OUT2 0 200f
* the bias outputs the deck leaves unused, each into an nfet diode as in the loop
xu11 g11 g11 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu12 g12 g12 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu13 g13 g13 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu14 g14 g14 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu15 r11 r11 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu16 r12 r12 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu17 r13 r13 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu18 r14 r14 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu19 r17 r17 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu21 g21 g21 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu22 g22 g22 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu23 g23 g23 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu24 g24 g24 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu25 r21 r21 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu26 r22 r22 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu27 r23 r23 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu28 r24 r24 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu29 r27 r27 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VS1..VS3 load: the varactor slices' source/drain (about 1 pF each, DC-free)
cs11 s11 0 1p
cs12 s12 0 1p
cs13 s13 0 1p
cs21 s21 0 1p
cs22 s22 0 1p
cs23 s23 0 1p
* start from an unbalanced state: a perfectly balanced latch pair is a metastable point that
* only noise would leave; the two paths start from opposite states (m1p/m1n: stage-1 master)
.ic v(xd1.m1p)={vdd} v(xd1.m1n)={vdd-0.4} v(xd2.m1p)={vdd-0.4} v(xd2.m1n)={vdd}

* probes: the two outputs, the supply and bias currents
.save v(out1) v(out2) i(vddd1) i(vddb1) i(vddd2) i(vddb2) i(vamd1) i(vamb1) i(vamd2) i(vamb2)

.control
set num_threads=1
option method=trap
* >= 50 steps a cycle at 5.59 GHz (179 ps): 3 ps
tran 3p 82n 0 3p
let vh = 0.5*vsup
let v20 = 0.2*vsup
let v80 = 0.8*vsup
* the bias currents (from the operating point on): a dead bias cell fails every figure below
let ibd_ua = 1e6*mean(i(vamd1))
let ibb_ua = 1e6*mean(i(vamb1))
echo "ib_div4_ua = $&ibd_ua"
echo "ib_cml2cmos_ua = $&ibb_ua"
* cycles counted: the first over 60 ns at f_in/4, from 18 ns (the AC couplings and the edge phase
* are still settling by a few ps: 9e-5 of the ratio at most, at ss/125 C, against 1e-3 allowed)
let k1 = ceil(60e-9*fin/4)
let k2 = ceil(60e-9*ftop/4)
let k1e = k1 + 1
let k2e = k2 + 1
* sentinels: a meas that fails leaves these, and the check below prints a failing figure
let ta1 = -1
let tb1 = -1
let ta2 = -1
let tb2 = -1
meas tran ta1 when v(out1)=$&vh rise=1 td=18n > /dev/null
meas tran tb1 when v(out1)=$&vh rise=$&k1e td=18n > /dev/null
meas tran ta2 when v(out2)=$&vh rise=1 td=18n > /dev/null
meas tran tb2 when v(out2)=$&vh rise=$&k2e td=18n > /dev/null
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
* power on path 1 (4.6875 GHz): supply plus the bias current fed in, over the counted window
let div4_power_mw = 1e6
let cml2cmos_power_mw = 1e6
if ratio > 0
  let idiv = 1
  let ibuf = 1
  let iad = -1
  let iab = -1
  meas tran idiv avg i(vddd1) from=$&ta1 to=$&tb1 > /dev/null
  meas tran ibuf avg i(vddb1) from=$&ta1 to=$&tb1 > /dev/null
  meas tran iad avg i(vamd1) from=$&ta1 to=$&tb1 > /dev/null
  meas tran iab avg i(vamb1) from=$&ta1 to=$&tb1 > /dev/null
  if idiv < 0 & iad > 0
    let div4_power_mw = 1e3*vsup*(iad - idiv)
  end
  if ibuf < 0 & iab > 0
    let cml2cmos_power_mw = 1e3*vsup*(iab - ibuf)
  end
end
echo "div4_power_mw = $&div4_power_mw"
echo "cml2cmos_power_mw = $&cml2cmos_power_mw"
.endc
.end
