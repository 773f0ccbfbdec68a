fllcp: fll_cp fed by the bias block's IVR7 - output current into VT held at 0.4 / 0.85 / 1.3 V (DC sweep) with UP, DN, idle and EN = 0; then pfd_dz + fll_cp with DZEN = 0: net charge into VT a cycle against dt
* UP sinks from VT: iup = -i(vvt); DN sources into VT: idn = +i(vvt) (a wrong sign fails the rows).
* leak_na: UP = DN = 0, EN = 1 (worst |i| of the three VT points); off_leak_na: EN = 0 with UP = DN = 1
* (the enable must hold both VT switches off whatever the detector does). ib_ua: IVR7 into the pump.
* DZEN = 0 (the FLL's mode until OUTSIDE stays clear): the detector (pfd_dz, a second instance) drives a
* second pump into VT2 = 0.85 V; cycle 1 with REF and DIV together and CLR = 1, cycle 2 with DIV dt late
* (dt < 0: early). q(dt) = charge into VT2 over cycle 2 less the idle current's share. The gain
* -(q(+dt) - q(-dt))/(2 dt) is the pump current the loop sees: at dt = 5 ps (gain_small) and 50 ps
* (gain_large); linearity = small/large is 1 with no dead zone. offset_ps = q(0)/gain_large: the
* phase the FLL settles to (the pumps' up/down mismatch over the ~160 ps reset overlap).

* ---- include: nothing (signoff supplies the models and the cells)

* ---- options
.options method=trap

* ---- parameters
.param vtmid=0.85
.param d=0
.param tl={max(d,0)}
.param te={max(-d,0)}
.param tr=30p
.param tp=6.4n

* ---- sources
vdd VDD 0 {vdd}
ven EN 0 {vdd}
vup UP 0 0
vdn DN 0 0
vpen PEN 0 {vdd}
vvt VT 0 {vtmid}
vvt2 VT2 0 {vtmid}
vref REF 0 pwl(0 0 1n 0 {1n+tr} {vdd} {1n+tp/2} {vdd} {1n+tp/2+tr} 0 {1n+tp+te} 0 {1n+tp+te+tr} {vdd} {1n+1.5*tp+te} {vdd} {1n+1.5*tp+te+tr} 0)
vdiv DIV 0 pwl(0 0 1n 0 {1n+tr} {vdd} {1n+tp/2} {vdd} {1n+tp/2+tr} 0 {1n+tp+tl} 0 {1n+tp+tl+tr} {vdd} {1n+1.5*tp+tl} {vdd} {1n+1.5*tp+tl+tr} 0)
vclr CLR 0 pwl(0 {vdd} 4.6n {vdd} {4.6n+tr} 0)
vdz DZEN 0 0

* ---- DUT: the bias block; IVR7 feeds the pump under test, IVR6 the pump behind the detector (the
* ---- same mirror, the same current at each corner); the other outputs end in 30 kOhm loads
xbias VDD 0 EN igm1 igm2 igm3 igm4 ivr1 ivr2 ivr3 ivr4 ivr5 ivr6 ivr7 vmid vs1 vs2 vs3 bias
vib ivr7 IB 0
rtg1 igm1 0 30k ; termination: ~25 uA into 30 kOhm, a diode's level
rtg2 igm2 0 30k ; termination
rtg3 igm3 0 30k ; termination
rtg4 igm4 0 30k ; termination
rtv1 ivr1 0 30k ; termination
rtv2 ivr2 0 30k ; termination
rtv3 ivr3 0 30k ; termination
rtv4 ivr4 0 30k ; termination
rtv5 ivr5 0 30k ; termination
xdut VDD 0 UP DN EN VT IB fll_cp
xpfd VDD 0 REF DIV DZEN PUP PDN OUTSIDE CLR pfd_dz
xcp2 VDD 0 PUP PDN PEN VT2 ivr6 fll_cp

* ---- probes: i(vvt), i(vvt2), i(vib), i(vdd)

.control
set num_threads=1
option method=trap
* every vector is made here, before the first analysis, so that it lives in the const plot
let bad = 0
let vsup = 0
let ibias = 0
let iupmin = -1
let iupmax = -1
let idnmin = -1
let idnmax = -1
let iup1 = 0
let idn1 = 0
let leak = 1
let offleak = 1
let idd = 0
let dd = 0
let jq = 0
let q = 0
let qb = 0
let qp5 = 0
let qm5 = 0
let qp50 = 0
let qm50 = 0
let q0 = 0
let lo = 0
let hi = 0
let k = 0
* DC leakage in nA beside 100 uA currents: tolerances tight enough that the solution's own error
* (8.6 nA at ss/-40 C with the defaults) stays far below the row; the transients keep the defaults
option reltol=1e-4 abstol=1e-14
op
let vsup = v(vdd)
let ibias = i(vib)*1e6
if ibias < 10
  let bad = 1
end
* UP = 1
alter vup = $&vsup
dc vvt 0.4 1.3 0.45
let iu = -i(vvt)*1e6
let iupmin = vecmin(iu)
let iupmax = vecmax(iu)
let iup1 = iu[1]
* DN = 1
alter vup = 0
alter vdn = $&vsup
dc vvt 0.4 1.3 0.45
let id = i(vvt)*1e6
let idnmin = vecmin(id)
let idnmax = vecmax(id)
let idn1 = id[1]
* idle: UP = DN = 0, EN = 1
alter vdn = 0
dc vvt 0.4 1.3 0.45
let leak = vecmax(abs(i(vvt)))*1e9
let idd = -i(vdd)[1]*1e6
* EN = 0, UP = DN = 1
alter ven = 0
alter vup = $&vsup
alter vdn = $&vsup
dc vvt 0.4 1.3 0.45
let offleak = vecmax(abs(i(vvt)))*1e9
alter ven = $&vsup
alter vup = 0
alter vdn = 0
option reltol=1e-3 abstol=1e-12

* ---- DZEN = 0: detector and pump, q(dt) at dt = 0, +5, -5, +50, -50 ps
let jq = 0
while jq < 5
  let dd = 0
  if jq = 1
    let dd = 5e-12
  end
  if jq = 2
    let dd = -5e-12
  end
  if jq = 3
    let dd = 50e-12
  end
  if jq = 4
    let dd = -50e-12
  end
  alterparam d = $&dd
  reset
  tran 1p 13.4n 0 20p
  let q = 1
  let qb = 1
  meas tran q integ i(vvt2) from=7.0n to=13.4n > /dev/null
  meas tran qb avg i(vvt2) from=5.0n to=7.0n > /dev/null
  if q = 1 | qb = 1
    let bad = 1
  end
  let q = q - qb*6.4e-9
  if jq = 0
    let q0 = q
  end
  if jq = 1
    let qp5 = q
  end
  if jq = 2
    let qm5 = q
  end
  if jq = 3
    let qp50 = q
  end
  if jq = 4
    let qm50 = q
  end
  let jq = jq + 1
end

* ---- DZEN = 0 settle point: the dt at which the charge a cycle crosses zero (where the FLL rests),
* ---- bisected over -450 .. +450 ps in 9 runs (1.8 ps); q falls as dt rises
let lo = -450e-12
let hi = 450e-12
let k = 0
while k < 9
  let dd = (lo + hi)/2
  alterparam d = $&dd
  reset
  tran 1p 13.4n 0 20p
  let q = 1
  let qb = 1
  meas tran q integ i(vvt2) from=7.0n to=13.4n > /dev/null
  meas tran qb avg i(vvt2) from=5.0n to=7.0n > /dev/null
  if q = 1 | qb = 1
    let bad = 1
  end
  let q = q - qb*6.4e-9
  if q > 0
    let lo = dd
  else
    let hi = dd
  end
  let k = k + 1
end

* ---- figures (a failed run prints values that fail every row)
let mism = 100*abs(iup1 - idn1)/((iup1 + idn1)/2)
let gsmall = -(qp5 - qm5)/10e-12*1e6
let glarge = -(qp50 - qm50)/100e-12*1e6
let lin = 0
if glarge > 1
  let lin = gsmall/glarge
end
let offs = (lo + hi)/2*1e12
if hi > 449e-12 | lo < -449e-12
  let offs = 9999
end
if bad > 0
  let iupmin = 0
  let iupmax = 9999
  let idnmin = 0
  let idnmax = 9999
  let leak = 9999
  let offleak = 9999
  let gsmall = 0
  let glarge = 0
  let lin = 0
  let offs = 9999
end
echo "iup_min_ua = $&iupmin"
echo "iup_max_ua = $&iupmax"
echo "idn_min_ua = $&idnmin"
echo "idn_max_ua = $&idnmax"
echo "mismatch_pct = $&mism"
echo "leak_na = $&leak"
echo "off_leak_na = $&offleak"
echo "ib_ua = $&ibias"
echo "dz0_gain_small_ua = $&gsmall"
echo "dz0_gain_large_ua = $&glarge"
echo "dz0_linearity = $&lin"
echo "dz0_offset_ps = $&offs"
let q0fc = q0*1e15
echo "dz0_q0_fc = $&q0fc"
echo "info: idle supply current at VT 0.85 V, uA, the bias block and the detector's divider included: $&idd"
* the deck's CPU time so far, this corner (README, run time)
shell sh $ROOT/benches/cpu_minutes.sh
.endc
.end
