pfd: pfd_dz dead zone - OUTSIDE's set point in dt (DIV late and early) by bisection on one REF/DIV edge pair a run, excess and quiet pump pulses, power at 156.25 MHz
* Each run: cycle 1 (REF and DIV rise together at 1 ns, CLR = 1) puts the flops and the latch in a
* known state; CLR falls at 4.6 ns; cycle 2 (REF at 7.4 ns, DIV dt later, dt < 0: DIV early) is the
* measured cycle; OUTSIDE is read at 12.5 ns, after both clocks have fallen again (it must latch).
* The bisection (10 runs a side, 600 ps / 2^9 = 1.2 ps) gives the first dt at which OUTSIDE sets.

* ---- include: nothing (signoff supplies the models and the cells)

* ---- options
.options method=trap

* ---- parameters
.param d=0
.param dzen=1
.param tl={max(d,0)}
.param te={max(-d,0)}
.param tr=30p
.param tp=6.4n

* ---- sources: REF and DIV at 156.25 MHz (ideal, 30 ps edges), CLR, DZEN
vdd VDD 0 {vdd}
vref REF 0 pwl(0 0 1n 0 {1n+tr} {vdd} {1n+tp/2} {vdd} {1n+tp/2+tr} 0 {1n+tp+te} 0 {1n+tp+te+tr} {vdd} {1n+1.5*tp+te} {vdd} {1n+1.5*tp+te+tr} 0)
vdiv DIV 0 pwl(0 0 1n 0 {1n+tr} {vdd} {1n+tp/2} {vdd} {1n+tp/2+tr} 0 {1n+tp+tl} 0 {1n+tp+tl+tr} {vdd} {1n+1.5*tp+tl} {vdd} {1n+1.5*tp+tl+tr} 0)
vclr CLR 0 pwl(0 {vdd} 4.6n {vdd} {4.6n+tr} 0)
vdz DZEN 0 {dzen*vdd}

* ---- DUT, with the pump's input gates as its load
xdut VDD 0 REF DIV DZEN UP DN OUTSIDE CLR pfd_dz
cup UP 0 5f
cdn DN 0 5f

* ---- probes: v(outside), v(up), v(dn), i(vdd)

.control
set num_threads=1
option method=trap
* every vector is made here, before the first analysis, so that it lives in the const plot
let bad = 0
let dd = 0
let sgn = 1
let lo = 0
let hi = 0
let k = 0
let jq = 0
let frac = 0
let wq = 0
let wx = -1
let qu = -1
let qd = -1
let iav = 1
let vpre = -1
let vo = -1
let vsup = -1
let thr0 = 0
let thr1 = 0
let exc0 = -1
let exc1 = -1
let vh = 0
let quiet = 0
let pwr = -1
let vs = 0

* ---- bisection for the set point, DIV late (side 0) and DIV early (side 1)
let side = 0
while side < 2
  let sgn = 1 - 2*side
  let lo = 0
  let hi = 600e-12
  let k = 0
  while k < 10
    if k = 0
      let dd = hi*sgn
    else
      let dd = (lo + hi)/2*sgn
    end
    alterparam d = $&dd
    reset
    tran 1p 13.4n 0 20p
    let vpre = -1
    let vo = -1
    let vsup = -1
    meas tran vsup find v(vdd) at=1n > /dev/null
    meas tran vpre find v(outside) at=7.3n > /dev/null
    meas tran vo find v(outside) at=12.5n > /dev/null
    if vsup < 0 | vpre < -0.5 | vo < -0.5
      let bad = 1
    end
    let vs = vsup
    let vh = vsup/2
    if vpre > vsup/2
      let bad = 1
    end
    if k = 0
      if vo < vsup/2
        let bad = 1
      end
    else
      if vo > vsup/2
        let hi = abs(dd)
      else
        let lo = abs(dd)
      end
    end
    let k = k + 1
  end
  if side = 0
    let thr0 = hi
  else
    let thr1 = hi
  end
  let side = side + 1
end

* ---- excess: the pump pulse at dt = set point + 100 ps (UP when DIV late, DN when early)
let side = 0
while side < 2
  if side = 0
    let dd = thr0 + 100e-12
  else
    let dd = -(thr1 + 100e-12)
  end
  alterparam d = $&dd
  reset
  tran 1p 13.4n 0 20p
  let wx = -1
  if side = 0
    meas tran wx trig v(up) val=$&vh rise=1 targ v(up) val=$&vh fall=1 > /dev/null
  else
    meas tran wx trig v(dn) val=$&vh rise=1 targ v(dn) val=$&vh fall=1 > /dev/null
  end
  if wx < 0
    let bad = 1
  end
  if side = 0
    let exc0 = wx
  else
    let exc1 = wx
  end
  let side = side + 1
end

* ---- quiet: charge-equivalent UP and DN widths (integral / VDD) at dt = 0, +-(DZ - 20 ps)/2,
* ---- +-(DZ - 20 ps), each side's own set point as DZ; the dt = 0 run also gives the power
let jq = 0
while jq < 5
  if jq = 0
    let dd = 0
  else
    let frac = 0.5
    if jq = 2 | jq = 4
      let frac = 1
    end
    if jq < 3
      let dd = frac*(thr0 - 20e-12)
    else
      let dd = -frac*(thr1 - 20e-12)
    end
  end
  alterparam d = $&dd
  reset
  tran 1p 13.4n 0 20p
  let qu = -1
  let qd = -1
  meas tran qu integ v(up) from=7.0n to=13.4n > /dev/null
  meas tran qd integ v(dn) from=7.0n to=13.4n > /dev/null
  if qu = -1 | qd = -1
    let bad = 1
  end
  let wq = abs(qu)/vs
  if abs(qd)/vs > wq
    let wq = abs(qd)/vs
  end
  if wq > quiet
    let quiet = wq
  end
  if jq = 0
    let iav = 1
    meas tran iav avg i(vdd) from=7.0n to=13.4n > /dev/null
    if iav = 1
      let bad = 1
    end
    let pwr = -iav*vs
  end
  let jq = jq + 1
end

* ---- figures (a failed run prints values that fail every row)
let olate = thr0*1e12
let oearly = thr1*1e12
let omin = olate
let dzmax = oearly
if oearly < olate
  let omin = oearly
  let dzmax = olate
end
let ex = exc0*1e12
if abs(exc1*1e12 - 100) > abs(ex - 100)
  let ex = exc1*1e12
end
let qps = quiet*1e12
let pmw = pwr*1e3
if bad > 0
  let olate = 0
  let oearly = 0
  let omin = 0
  let dzmax = 9999
  let ex = 0
  let qps = 9999
  let pmw = 9999
end
echo "outside_late_ps = $&olate"
echo "outside_early_ps = $&oearly"
echo "outside_min_ps = $&omin"
echo "dz_max_ps = $&dzmax"
echo "excess_ps = $&ex"
echo "quiet_ps = $&qps"
echo "power_mw = $&pmw"
.endc
.end
