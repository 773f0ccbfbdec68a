outpath: sine at buffer B's levels -> div4_cml -> cml2cmos -> 200 fF, at 4.6875 GHz and at the corner's top; ratio from edge times over >= 100 ns, duty, 20-80 % edges, supply power
* include: none (signoff supplies the models and the cells)

* options
.options method=trap

* parameters
* The deck sees its corner only through {vdd}: the three corners run at 1.8 (tt), 1.71 (ss) and
* 1.89 V (ff), so vdd picks the highest band + 5 % of that corner: 5.38, 5.16 or 5.59 GHz.
.param fin = 4.6875e9
.param ftop = {vdd < 1.755 ? 5.16e9 : (vdd > 1.845 ? 5.59e9 : 5.38e9)}
.param vcm = {vdd - 0.25}
.csparam vsup = {vdd}
.csparam fin = {fin}
.csparam ftop = {ftop}

* sources: each path has its own supplies so each block's power reads apart; IB = 25 uA into
* each block from its own supply (the bias's mirror output counted with the block it feeds)
vddd1 VDDD1 0 {vdd}
vddb1 VDDB1 0 {vdd}
vddd2 VDDD2 0 {vdd}
vddb2 VDDB2 0 {vdd}
iibd1 VDDD1 IBD1 25u
iibb1 VDDB1 IBB1 25u
iibd2 VDDD2 IBD2 25u
iibb2 VDDB2 IBB2 25u
* buffer B's output taken as ideal: common mode vdd - 0.25 V, 0.25 V pk a side
vp1 INP1 0 sin({vcm} 0.25 {fin} 0 0 0)
vn1 INN1 0 sin({vcm} 0.25 {fin} 0 0 180)
vp2 INP2 0 sin({vcm} 0.25 {ftop} 0 0 0)
vn2 INN2 0 sin({vcm} 0.25 {ftop} 0 0 180)

* DUT: path 1 at 4.6875 GHz, path 2 at the corner's top frequency
xd1 VDDD1 0 INP1 INN1 DP1 DN1 IBD1 div4_cml
xb1 VDDB1 0 DP1 DN1 OUT1 IBB1 cml2cmos
cl1 OUT1 0 200f
xd2 VDDD2 0 INP2 INN2 DP2 DN2 IBD2 div4_cml
xb2 VDDB2 0 DP2 DN2 OUT2 IBB2 cml2cmos
cl2 OUT2 0 200f
* start from an unbalanced state: a perfectly balanced latch pair is a metastable point that
* only noise would leave; the two paths start from opposite states (m1p/m1n: stage-1 master)
.ic v(xd1.m1p)={vdd} v(xd1.m1n)={vdd-0.4} v(xd2.m1p)={vdd-0.4} v(xd2.m1n)={vdd}

* probes: the two outputs and the supply currents
.save v(out1) v(out2) i(vddd1) i(vddb1) i(vddd2) i(vddb2)

.control
set num_threads=1
option method=trap
* >= 50 steps a cycle at 5.59 GHz (179 ps): 3 ps
tran 3p 125n 0 3p
let vh = 0.5*vsup
let v20 = 0.2*vsup
let v80 = 0.8*vsup
* cycles counted: the first over 100 ns at f_in/4, from 22 ns (edge phase settles to 0.5 ps by 20 ns)
let k1 = ceil(100e-9*fin/4)
let k2 = ceil(100e-9*ftop/4)
let k1e = k1 + 1
let k2e = k2 + 1
* sentinels: a meas that fails leaves these, and the check below prints a failing figure
let ta1 = -1
let tb1 = -1
let ta2 = -1
let tb2 = -1
meas tran ta1 when v(out1)=$&vh rise=1 td=22n > /dev/null
meas tran tb1 when v(out1)=$&vh rise=$&k1e td=22n > /dev/null
meas tran ta2 when v(out2)=$&vh rise=1 td=22n > /dev/null
meas tran tb2 when v(out2)=$&vh rise=$&k2e td=22n > /dev/null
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
* duty and edges on path 1, over the last whole cycles of the window
let duty_pct = 0
let rise_ps = 1e6
let fall_ps = 1e6
let div4_power_mw = 1e6
let cml2cmos_power_mw = 1e6
if ratio > 0
  let tper = (tb1 - ta1)/k1
  let tx = tb1 - 4*tper
  let tr = -1
  let tf = -1
  let tr2 = -1
  meas tran tr when v(out1)=$&vh rise=1 td=$&tx > /dev/null
  meas tran tf when v(out1)=$&vh fall=1 td=$&tr > /dev/null
  meas tran tr2 when v(out1)=$&vh rise=1 td=$&tf > /dev/null
  if tr > 0 & tf > tr & tr2 > tf
    let duty_pct = 100*(tf - tr)/(tr2 - tr)
  end
  let ty = tf + tper/4
  let a20 = -1
  let a80 = -1
  meas tran a20 when v(out1)=$&v20 rise=1 td=$&ty > /dev/null
  meas tran a80 when v(out1)=$&v80 rise=1 td=$&ty > /dev/null
  if a20 > 0 & a80 > a20
    let rise_ps = 1e12*(a80 - a20)
  end
  let tz = tr2 + tper/4
  let b80 = -1
  let b20 = -1
  meas tran b80 when v(out1)=$&v80 fall=1 td=$&tz > /dev/null
  meas tran b20 when v(out1)=$&v20 fall=1 td=$&tz > /dev/null
  if b80 > 0 & b20 > b80
    let fall_ps = 1e12*(b20 - b80)
  end
  let idiv = 1
  let ibuf = 1
  meas tran idiv avg i(vddd1) from=$&ta1 to=$&tb1 > /dev/null
  meas tran ibuf avg i(vddb1) from=$&ta1 to=$&tb1 > /dev/null
  if idiv < 0
    let div4_power_mw = -1e3*vsup*idiv
  end
  if ibuf < 0
    let cml2cmos_power_mw = -1e3*vsup*ibuf
  end
end
echo "duty_pct = $&duty_pct"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "div4_power_mw = $&div4_power_mw"
echo "cml2cmos_power_mw = $&cml2cmos_power_mw"
.endc
.end
