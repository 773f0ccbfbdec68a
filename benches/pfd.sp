pfd: pfd_dz OUTSIDE set point in dt (DIV late and early, DZEN = 1 and 0) by bisection on one REF/DIV edge pair a run; pump pulses inside and beyond the dead zone; DZEN = 0 pulse difference against dt; power
* Each run: cycle 1 (REF and DIV rise together at 1 ns, CLR = 1) puts the flops and the latch in a
* known state; CLR falls at 4.6 ns; cycle 2 (REF at 7.4 ns, DIV dt later, dt < 0: DIV early) is the
* measured cycle; OUTSIDE is read at 12.5 ns, after both clocks have fallen again (it must latch).
* Set point: bisection, 10 runs a side over 0 - 600 ps (1.2 ps); the first run (600 ps) must set.
* DZEN = 0: the same latch, bisected over the DZEN = 1 set point +-64 ps in 7 runs (1 ps).
* Pulse widths are charge-equivalent: the integral of v(UP) (v(DN)) over cycle 2 less the node's own
* level before the edge (its average over 5.0 - 7.0 ns, 0.6 mV at ff/125 C from leakage), over VDD.
* quiet_ps: the widest UP or DN with DZEN = 1 at dt = 0, +-(DZ - 20 ps)/2 and +-(DZ - 20 ps), each side
* with its own set point as DZ; OUTSIDE must stay clear in those runs (false_sets counts the others).
* pump_dz_min_ps: the least |dt| at which the pump pulse with DZEN = 1 exceeds 1 ps, the smaller side
* (the pump's own threshold: it must lie beyond the set point, so that the pump never acts unflagged).
* DZEN = 0 (the FLL's mode until OUTSIDE stays clear): gain_small = (w_UP - w_DN)(+5 ps) minus the
* same at -5 ps, over 10 ps; gain_large the same at +-50 ps: both 1 when there is no dead zone.
* A run that fails (supply not read, OUTSIDE set before the measured edge, the 600 ps run not set, a
* failed integral) sets bad and prints values that fail every row.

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

* ---- DUT, with the pump's input gates (fll_cp's NAND inputs) as its load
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
let side = 0
let frac = 0
let wq = 0
let qu = -1
let qd = -1
let bu = -1
let bd = -1
let iav = 1
let vpre = -1
let vo = -1
let vsup = -1
let vs = 0
let thr0 = 0
let thr1 = 0
let thz0 = 0
let thz1 = 0
let exc0 = -1
let exc1 = -1
let quiet = 0
let falses = 0
let pwr = -1
let wdif = 0
let dp5 = 0
let dm5 = 0
let dp50 = 0
let dm50 = 0
let ctr = 0
let half = 0

* ---- one run = alterparam d (and dzen), tran, then these measures; repeated inline below
* ---- DZEN = 1 set point, DIV late (side 0) and DIV early (side 1)
alterparam dzen = 1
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

* ---- DZEN = 0 set point: the same latch, bisected over the DZEN = 1 point +-64 ps
alterparam dzen = 0
let side = 0
while side < 2
  let sgn = 1 - 2*side
  let ctr = thr0
  if side = 1
    let ctr = thr1
  end
  let lo = ctr - 64e-12
  let hi = ctr + 64e-12
  let k = 0
  while k < 7
    let dd = (lo + hi)/2*sgn
    alterparam d = $&dd
    reset
    tran 1p 13.4n 0 20p
    let vpre = -1
    let vo = -1
    meas tran vpre find v(outside) at=7.3n > /dev/null
    meas tran vo find v(outside) at=12.5n > /dev/null
    if vpre < -0.5 | vo < -0.5 | vpre > vs/2
      let bad = 1
    end
    if vo > vs/2
      let hi = abs(dd)
    else
      let lo = abs(dd)
    end
    let k = k + 1
  end
  if side = 0
    let thz0 = hi
  else
    let thz1 = hi
  end
  let side = side + 1
end

* ---- DZEN = 0 pulse difference w_UP - w_DN at dt = +5, -5, +50, -50 ps
let jq = 0
while jq < 4
  let dd = 5e-12
  if jq = 1
    let dd = -5e-12
  end
  if jq = 2
    let dd = 50e-12
  end
  if jq = 3
    let dd = -50e-12
  end
  alterparam d = $&dd
  reset
  tran 1p 13.4n 0 20p
  let qu = -1
  let qd = -1
  let bu = -1
  let bd = -1
  meas tran qu integ v(up) from=7.0n to=13.4n > /dev/null
  meas tran qd integ v(dn) from=7.0n to=13.4n > /dev/null
  meas tran bu avg v(up) from=5.0n to=7.0n > /dev/null
  meas tran bd avg v(dn) from=5.0n to=7.0n > /dev/null
  if qu = -1 | qd = -1 | bu = -1 | bd = -1
    let bad = 1
  end
  let qu = qu - bu*6.4e-9
  let qd = qd - bd*6.4e-9
  let wdif = (qu - qd)/vs
  if jq = 0
    let dp5 = wdif
  end
  if jq = 1
    let dm5 = wdif
  end
  if jq = 2
    let dp50 = wdif
  end
  if jq = 3
    let dm50 = wdif
  end
  let jq = jq + 1
end

* ---- DZEN = 1 pump threshold: the least dt beyond the set point at which the pump pulse (UP when
* ---- DIV late, DN when early) exceeds 1 ps, bisected over set point + 0 .. 640 ps in 8 runs (2.5 ps)
alterparam dzen = 1
let side = 0
while side < 2
  let sgn = 1 - 2*side
  let ctr = thr0
  if side = 1
    let ctr = thr1
  end
  let lo = ctr
  let hi = ctr + 640e-12
  let k = 0
  while k < 8
    let dd = (lo + hi)/2*sgn
    alterparam d = $&dd
    reset
    tran 1p 13.4n 0 20p
    let qu = -1
    let qd = -1
    let bu = -1
    let bd = -1
    meas tran qu integ v(up) from=7.0n to=13.4n > /dev/null
    meas tran qd integ v(dn) from=7.0n to=13.4n > /dev/null
    meas tran bu avg v(up) from=5.0n to=7.0n > /dev/null
    meas tran bd avg v(dn) from=5.0n to=7.0n > /dev/null
    if qu = -1 | qd = -1 | bu = -1 | bd = -1
      let bad = 1
    end
    let wq = (qu - bu*6.4e-9)/vs
    if side = 1
      let wq = (qd - bd*6.4e-9)/vs
    end
    if wq > 1e-12
      let hi = abs(dd)
    else
      let lo = abs(dd)
    end
    let k = k + 1
  end
  if side = 0
    let exc0 = hi
  else
    let exc1 = hi
  end
  let side = side + 1
end

* ---- DZEN = 1 quiet: UP and DN widths at dt = 0, +-(DZ - 20 ps)/2, +-(DZ - 20 ps); OUTSIDE clear;
* ---- the dt = 0 run also gives the power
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
  let bu = -1
  let bd = -1
  let vo = -1
  meas tran qu integ v(up) from=7.0n to=13.4n > /dev/null
  meas tran qd integ v(dn) from=7.0n to=13.4n > /dev/null
  meas tran bu avg v(up) from=5.0n to=7.0n > /dev/null
  meas tran bd avg v(dn) from=5.0n to=7.0n > /dev/null
  meas tran vo find v(outside) at=12.5n > /dev/null
  if qu = -1 | qd = -1 | bu = -1 | bd = -1 | vo < -0.5
    let bad = 1
  end
  let qu = qu - bu*6.4e-9
  let qd = qd - bd*6.4e-9
  if vo > vs/2
    let falses = falses + 1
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
let ozlate = thz0*1e12
let ozearly = thz1*1e12
let ozmin = ozlate
if ozearly < ozlate
  let ozmin = ozearly
end
let pzmin = exc0*1e12
if exc1 < exc0
  let pzmin = exc1*1e12
end
let qps = quiet*1e12
let gsmall = (dp5 - dm5)/10e-12
let glarge = (dp50 - dm50)/100e-12
let pmw = pwr*1e3
if bad > 0
  let olate = 0
  let oearly = 0
  let omin = 0
  let dzmax = 9999
  let ozlate = 0
  let ozearly = 0
  let ozmin = 0
  let pzmin = 0
  let qps = 9999
  let falses = 9999
  let gsmall = 0
  let glarge = 0
  let pmw = 9999
end
echo "outside_late_ps = $&olate"
echo "outside_early_ps = $&oearly"
echo "outside_min_ps = $&omin"
echo "dz_max_ps = $&dzmax"
echo "outside_late_dz0_ps = $&ozlate"
echo "outside_early_dz0_ps = $&ozearly"
echo "outside_min_dz0_ps = $&ozmin"
echo "pump_dz_min_ps = $&pzmin"
echo "quiet_ps = $&qps"
echo "false_sets = $&falses"
echo "dz0_gain_small = $&gsmall"
echo "dz0_gain_large = $&glarge"
echo "power_mw = $&pmw"
* the deck's CPU time so far, this corner (README, run time)
shell sh $ROOT/benches/cpu_minutes.sh
.endc
.end
