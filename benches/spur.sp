spur: reference spur at the oscillator; the detector and pump locked around an ideal sine, the harmonics of their current into VT times the impedance of the filter and the oscillator's VT load at k f_ref, and the oscillator's gain at the lock VT, all in this deck
* How, in four steps, one bias cell feeding everything as in eupsa_pll (RV-6).
* 1. Oscillator (the vco cell with its coil, loaded by a buffer A and a buffer B with 70 fF each, as in
*    the osc bench; VT held through the lpf's preset switches at VTSET): short transients (kick, 8 ns for
*    the varactor gates, then 8 periods between interpolated rising zero crossings). The band: code 8 at
*    VT = VMID, then the code that the target N f_ref suggests and its neighbour towards the target,
*    the nearer kept. Then two transients at VT_e +- 20 mV (VT_e: the band's frequency at VMID moved to
*    the target with 130 MHz/V): K_v = their frequency difference over 40 mV, and the lock VT is VT_e
*    moved to the target with that K_v.
* 2. Detector at lock, as in the spe bench: tank = ideal sine (0.6 V common mode, 1.15 V diff pk,
*    N f_ref) whose phase a copy of the pump's current moves through X (a type-1 loop); buffer A, the
*    sampler and its dummy, ref_buf, the pulser and the sscp; on the pump's output node also the idle
*    FLL pump (UP = DN = 0, enabled) and an lpf with PRESET low, so their leakage counts; that node is
*    held at the lock VT by an ideal source through a 0 V sensor, whose current is the current into VT.
*    Four cycles: 0 and 1 settle, 2 is the lock cycle, 3 is 5 ps ahead with X frozen. The current's
*    harmonics I_k (k = 1..3) are Fourier integrals over cycles 2 and 3 (from one REF input fall to the
*    next); the lock state is where the net charge a cycle is zero, reached from cycle 2 by a Newton
*    step along the line to cycle 3 (fraction s = -q_2/(q_3 - q_2)): I_k = I_k,2 + s (I_k,3 - I_k,2).
* 3. Impedance at VT: an AC current into the oscillator copy's VT node with its lpf (PRESET low) and its
*    VT port (the varactor branch at the lock VT), 1 Gohm to VTSET for the operating point: Z_k at k f_ref.
* 4. VT ripple a_k = |I_k| |Z_k| (the ripple is microvolts, so the pump's current does not depend on it:
*    superposition holds and no filter transient has to settle); spur_k = 20 log10(K_v a_k / (2 k f_ref)).
*    ref_spur_dbc is the largest of k = 1..3. N = 30 (GM31 = 0) unless ndiv says 31.
* Check of step 4 (tt, once, not part of the bench): the pump driving the real filter and the vco's VT
* for 26 cycles, VT detrended over the last 4: a_1 = 322 - 328 uV against 330 uV here, a_2 437 - 444
* against 464, a_3 451 against 490 (superposition is within 2 % at f_ref and errs high above it).

* ---- include: nothing (signoff supplies the models and the cells)

* ---- options
.options method=trap

* ---- parameters
* kt, dh, t0, tstep, the pulser's start: as in the spe bench. twait: the varactor gates' settling
* (R_b C about 3 ns) after the kick; the same in every trial, so it cancels in K_v.
* ndiv: N (30 or 31); the target and the sine are N f_ref, GM31 = 1 at N = 31
.param ndiv=30
.param fref=156.25e6 tref={1/fref} fvco={ndiv*fref} vcm=0.6 vpk=0.575 kt=0.46e-9 dh=-7e-12
.param t0=0.9e-9 tstep={1/(50*fvco)} twait=8e-9
.param tfrz={t0+3*tref} tstop={t0+4*tref}
.csparam tref={tref} fref={fref} fvco={fvco} tstop={tstop} kt={kt} dh={dh} t0={t0} tstep={tstep} tfrz={tfrz} twait={twait}
* the pulser's width loop takes about 0.3 us to settle from its operating point: VC starts at the value
* that gives tau = tref / 8 (found in step 2) and A near its value just before a pulse
.param vcic=0.8 aic={0.12*vdd}
.ic v(xpul.vc)={vcic} v(xpul.a)={aic}

* ---- sources
vdd VDD 0 {vdd}
ven EN 0 {vdd}
vg31 GM31 0 {ndiv > 30.5 ? vdd : 0}
vup UP 0 0
vdn DN 0 0
vpre1 PRE1 0 0
* the reference: 156.25 MHz, 100 ps edges, high at t = 0, falling at t0 + k tref; squared by ref_buf
vin RIN 0 pulse({vdd} 0 {t0} 100p 100p {tref/2-100p} {tref})
* detector's tank: phase PH0 + loop (X) + the 5 ps step (OFS, ps) at the start of cycle 3's tracking;
* AMP turns the sine off during the oscillator's trials; the sine starts at t = 0+
vph0 PH0 0 dc 0
vamp AMP 0 dc 1
vofs OFS 0 pwl(0 0 {t0+2.5*tref} 0 {t0+2.5*tref+100p} 5)
bph PH 0 v = v(PH0) - 2*pi*{fvco}*{kt}*v(X) + 2*pi*{fvco}*1e-12*v(OFS)
btp TPI 0 v = {vcm} + {vpk}*v(AMP)*sin(2*pi*{fvco}*time + v(PH))*(time > 0 ? 1 : 0)
btn TNI 0 v = {vcm} - {vpk}*v(AMP)*sin(2*pi*{fvco}*time + v(PH))*(time > 0 ? 1 : 0)
rsp TPI TP 10
rsn TNI TN 10
* the pump's node VTP held at the lock VT (set in control); vsen senses the current into VT
vvtd VTD 0 dc 0.85
vsen VTP VTD 0
bx 0 X i = i(vsen)*u({tfrz} - time)
cx X 0 1p
rx X 0 1G
* oscillator copy: band code B3..B0, VT through the preset of its lpf to VTSET, the kick (off until
* the trials turn it on), the AC current for the impedance, 1 Gohm for the AC operating point
vb3 B3 0 0
vb2 B2 0 0
vb1 B1 0 0
vb0 B0 0 0
vpre2 PRE2 0 {vdd}
vtset VTSET 0 dc 0.85
ikick TP2 TN2 pulse(0 0 0 20p 20p 100p 1)
iac 0 VTZ dc 0 ac 1
rz VTZ VTSET 1G

* ---- DUT
xbias VDD 0 EN IGM1 IGM2 IGM3 IGM4 IVR1 IVR2 IVR3 IVR4 IVR5 IVR6 IVR7 VMID VS1 VS2 VS3 bias
rt4 IGM4 0 30k
rt5 IVR4 0 30k
rt6 IVR5 0 30k
rt7 IVR6 0 30k
* detector, as in eupsa_pll
xref VDD 0 RIN REF REFB REFBE ref_buf
xbufa VDD 0 TP TN AP AN IVR1 cml_buf_a
xsmp VDD 0 AP AN REF REFBE SP SN sampler
xdum VDD 0 AP AN REFB REF DSP DSN sampler
xpul VDD 0 REF PULSE IGM2 pulser
xcp VDD 0 SP SN PULSE EN GM31 VTP IGM1 sscp
xfcp VDD 0 UP DN EN VTP IVR7 fll_cp
xlpf1 VTP 0 PRE1 VMID lpf
* oscillator, its tank's two loads, and the filter on its VT
xvco VDD 0 TP2 TN2 VTZ B3 B2 B1 B0 IGM3 VS1 VS2 VS3 0 vco
xcoil TP2 TN2 0 coil
xbufa2 VDD 0 TP2 TN2 oap2 oan2 IVR3 cml_buf_a
xbufb VDD 0 TP2 TN2 obp obn IVR2 cml_buf_b
cloa oap2 0 70f
clob oan2 0 70f
clbb obp 0 70f
clbn obn 0 70f
xlpf2 VTZ 0 PRE2 VTSET lpf

* ---- probes
.save v(xpul.vc) v(SP) v(SN) v(AP) v(AN) v(REF) v(PULSE) v(X) v(VDD) v(VMID) i(vsen) v(TP2) v(TN2) v(VTZ)

* ---- control
.control
set num_threads=1
option method=trap
let ok = 1
let ft = fvco
op
let vmidv = v(vmid)
let vddv = v(vdd)
set svmid = "$&vmidv"
set svdd = "$&vddv"
setplot const
let vddc = $svdd
let vmidc = $svmid
* state kept in the const plot across analyses
let fb = 0
let lsb = 0
let c1 = 8
let c2 = 8
let kv_mhzv = 0
let vt_lock = vmidc
let vt_lock_v = 0
let band_code = 0
let f3 = 3*fref
let ikl = vector(3)
* ---- 1. oscillator trials: n = 0 code 8, 1 the suggested code, 2 its neighbour, 3 and 4 VT_e -+ 20 mV
alter vamp dc = 0
alter @ikick[pulse] = [ 0 2m 0 20p 20p 100p 1 ]
let codes = vector(5)
let vts = vector(5)
let fs = vector(5)
let codes[0] = 8
let vts[0] = vmidc
let vts[1] = vmidc
let vts[2] = vmidc
let band = 8
let vte = vmidc
let ttr = twait + 9/(0.9*ft)
let tsv = twait - 0.05e-9
set sttr = "$&ttr"
set stsv = "$&tsv"
set stw = "$&twait"
let n = 0
while n < 5
  let b = codes[n]
  let v3 = vddc*floor(b/8)
  let v2 = vddc*(floor(b/4) - 2*floor(b/8))
  let v1 = vddc*(floor(b/2) - 2*floor(b/4))
  let v0 = vddc*(b - 2*floor(b/2))
  let vtv = vts[n]
  alter vb3 dc = $&v3
  alter vb2 dc = $&v2
  alter vb1 dc = $&v1
  alter vb0 dc = $&v0
  alter vtset dc = $&vtv
  tran $&tstep $sttr $stsv $&tstep
  let vdo = v(tp2) - v(tn2)
  let ta = -1
  let tb = -1
  meas tran ta when vdo=0 rise=1 td=$stw > /dev/null
  meas tran tb when vdo=0 rise=9 td=$stw > /dev/null
  let fq = 0
  if tb > ta
    if ta > 0
      let fq = 8/(tb - ta)
    end
  end
  if fq = 0
    let ok = 0
  end
  let fs[n] = fq
  let fm = fs[n]/1e6
  echo "trial $&n: code $&b, VT $&vtv V, $&fm MHz"
  * the next trial's code and VT
  if n = 0
    * f falls as the code rises, about 43 MHz a code (scaled by this corner's frequency)
    let lsb = 43e6*fs[0]/4.85e9
    let c1 = 8 + floor((fs[0] - ft)/lsb + 0.5)
    if c1 < 0
      let c1 = 0
    end
    if c1 > 15
      let c1 = 15
    end
    let codes[1] = c1
  end
  if n = 1
    let c2 = codes[1] - 1
    if fs[1] > ft
      let c2 = codes[1] + 1
    end
    if c2 < 0
      let c2 = 0
    end
    if c2 > 15
      let c2 = 15
    end
    let codes[2] = c2
  end
  if n = 2
    let band = codes[1]
    let fb = fs[1]
    if abs(fs[2] - ft) < abs(fs[1] - ft)
      let band = codes[2]
      let fb = fs[2]
    end
    let vte = vmidc + (fb - ft)/130e6
    if vte < 0.42
      let vte = 0.42
    end
    if vte > 1.28
      let vte = 1.28
    end
    let codes[3] = band
    let codes[4] = band
    let vts[3] = vte - 0.02
    let vts[4] = vte + 0.02
  end
  let n = n + 1
end
let kv_mhzv = (fs[3] - fs[4])/0.04/1e6
let vt_lock = vte
if kv_mhzv > 0
  let vt_lock = vte + ((fs[3] + fs[4])/2 - ft)/(kv_mhzv*1e6)
else
  let ok = 0
end
if vt_lock < 0.4
  let vt_lock = 0.4
end
if vt_lock > 1.3
  let vt_lock = 1.3
end
let vt_lock_v = vt_lock
let band_code = band
print band_code
* ---- 2. detector at lock: three passes (spe bench) set PH0 and the pulser's VC, then four cycles
setplot const
let tp1 = t0 + 1.5e-9
let ph0 = 0
let ph_resid_ps = 1e3
let vcs = vector(4)
let ws = vector(4)
let vcs[0] = 0.8
let vcs[1] = 0.9
let wt = tref/8
let pass = 0
while pass < 3
  let vcp = vcs[pass]
  alterparam vcic = $&vcp
  reset
  alter vph0 dc = $&ph0
  alter vvtd dc = $&vt_lock
  tran 20p $&tp1 0 20p
  let th = v(vdd)[0]/2
  set sth = "$&th"
  let tf = -1
  let tc = -1
  let vh = 1e99
  let pint = 0
  meas tran tf when v(ref)=$sth fall=1 > /dev/null
  meas tran pint integ v(pulse) from=0 to=$&tp1 > /dev/null
  let vda = v(ap) - v(an)
  let vdh = v(sp) - v(sn)
  if tf > 0
    let tlo = tf + dh - 0.5/fvco
    let th60 = tf + 60e-12
    set stlo = "$&tlo"
    set sth60 = "$&th60"
    meas tran tc when vda=0 rise=1 td=$stlo > /dev/null
    meas tran vh find vdh at=$sth60 > /dev/null
  end
  if tf < 0
    let ok = 0
  end
  if tc < 0
    let ok = 0
  end
  if vh > 1e98
    let ok = 0
  end
  if ok > 0
    if pass = 0
      let ph0 = ph0 + 2*pi*fvco*(tc - tf - dh)
    else
      let ph0 = ph0 - 2*pi*fvco*vh/14e9
    end
    let ph_resid_ps = vh/14e9*1e12
    let ws[pass] = pint/v(vdd)[0]
  end
  if pass > 0
    let dinv = 1/ws[pass] - 1/ws[pass-1]
    if abs(dinv) < 1e6
      let ok = 0
      echo "the pulser's width does not follow xpul.vc: its start-up can't be set"
      let vcs[pass+1] = vcs[pass]
    else
      let vcs[pass+1] = vcs[pass] + (1/wt - 1/ws[pass])*(vcs[pass] - vcs[pass-1])/dinv
    end
    if vcs[pass+1] < 0.3
      let vcs[pass+1] = 0.3
    end
    if vcs[pass+1] > 1.4
      let vcs[pass+1] = 1.4
    end
  end
  let pass = pass + 1
end
let vcp = vcs[3]
alterparam vcic = $&vcp
reset
alter vph0 dc = $&ph0
alter vvtd dc = $&vt_lock
print ph_resid_ps
tran $&tstep $&tstop 0 $&tstep
let vd = v(sp) - v(sn)
let held = vector(4)
let qcyc = vector(4)
let k = 0
while k < 4
  let tr = -1
  let tw = -1
  let kk = k + 1
  meas tran tr when v(pulse)=$sth rise=$&kk > /dev/null
  meas tran tw when v(pulse)=$sth fall=$&kk > /dev/null
  if tr < t0 + k*tref
    let ok = 0
  end
  if tw < tr
    let ok = 0
  end
  let vh = 1e99
  let qc = 1e99
  if ok > 0
    let ta = t0 + k*tref
    let tb = t0 + (k + 1)*tref
    meas tran vh avg vd from=$&tr to=$&tw > /dev/null
    meas tran qc integ i(vsen) from=$&ta to=$&tb > /dev/null
  end
  if vh > 1e98
    let ok = 0
  end
  if qc > 1e98
    let ok = 0
  end
  let held[k] = vh
  let qcyc[k] = qc
  let hm = vh*1e3
  let qf = qc*1e15
  let tp = (tw - tr)*1e12
  echo "cycle $&k: held $&hm mV, charge $&qf fC, pulse $&tp ps"
  let k = k + 1
end
* harmonics of the current into VT over cycles 2 and 3 (peak amplitudes, cosine and sine parts)
let ic2 = vector(3)
let is2 = vector(3)
let ic3 = vector(3)
let is3 = vector(3)
let t2a = t0 + 2*tref
let t2b = t0 + 3*tref
let t3b = t0 + 4*tref
let h = 1
while h < 4
  let wc = i(vsen)*cos(2*pi*h*fref*time)
  let wsn = i(vsen)*sin(2*pi*h*fref*time)
  let a2 = 1e99
  let b2 = 1e99
  let a3 = 1e99
  let b3 = 1e99
  meas tran a2 integ wc from=$&t2a to=$&t2b > /dev/null
  meas tran b2 integ wsn from=$&t2a to=$&t2b > /dev/null
  meas tran a3 integ wc from=$&t2b to=$&t3b > /dev/null
  meas tran b3 integ wsn from=$&t2b to=$&t3b > /dev/null
  if a2 > 1e98
    let ok = 0
  end
  if b2 > 1e98
    let ok = 0
  end
  if a3 > 1e98
    let ok = 0
  end
  if b3 > 1e98
    let ok = 0
  end
  let ic2[h-1] = 2*fref*a2
  let is2[h-1] = 2*fref*b2
  let ic3[h-1] = 2*fref*a3
  let is3[h-1] = 2*fref*b3
  let h = h + 1
end
* the lock state: zero net charge a cycle, on the line from cycle 2 to cycle 3
let s = 0
if abs(qcyc[3] - qcyc[2]) > 0
  let s = -qcyc[2]/(qcyc[3] - qcyc[2])
else
  let ok = 0
end
let held_lock_mv = (held[2] + s*(held[3] - held[2]))*1e3
let q_lock2_fc = qcyc[2]*1e15
let icl = ic2 + s*(ic3 - ic2)
let isl = is2 + s*(is3 - is2)
let ik_na = sqrt(icl*icl + isl*isl)*1e9
let ik2_na = sqrt(ic2*ic2 + is2*is2)*1e9
let lock_fraction = s
print lock_fraction held_lock_mv q_lock2_fc
let i1_na = ik_na[0]
let i2_na = ik_na[1]
let i3_na = ik_na[2]
let i1_cycle2_na = ik2_na[0]
print i1_na i2_na i3_na i1_cycle2_na
let ikl[0] = ik_na[0]
let ikl[1] = ik_na[1]
let ikl[2] = ik_na[2]
* ---- 3. impedance at VT: preset off, VT's operating point at the lock VT through 1 Gohm
let b = band
let v3 = vddc*floor(b/8)
let v2 = vddc*(floor(b/4) - 2*floor(b/8))
let v1 = vddc*(floor(b/2) - 2*floor(b/4))
let v0 = vddc*(b - 2*floor(b/2))
alter vb3 dc = $&v3
alter vb2 dc = $&v2
alter vb1 dc = $&v1
alter vb0 dc = $&v0
alter vpre2 dc = 0
alter vtset dc = $&vt_lock
alter vamp dc = 0
ac lin 3 $&fref $&f3
let zk = mag(v(vtz))
let z1_ohm = zk[0]
let z2_ohm = zk[1]
let z3_ohm = zk[2]
print z1_ohm z2_ohm z3_ohm
* ---- 4. ripple and sidebands
let ak = ikl*1e-9*zk
let vt_ripple_uv = ak[0]*1e6
let vt_ripple_2_uv = ak[1]*1e6
let vt_ripple_3_uv = ak[2]*1e6
let kvc = kv_mhzv*1e6
let spur_1_dbc = 20*log10(kvc*ak[0]/(2*fref))
let spur_2_dbc = 20*log10(kvc*ak[1]/(4*fref))
let spur_3_dbc = 20*log10(kvc*ak[2]/(6*fref))
let ref_spur_dbc = spur_1_dbc
if spur_2_dbc > ref_spur_dbc
  let ref_spur_dbc = spur_2_dbc
end
if spur_3_dbc > ref_spur_dbc
  let ref_spur_dbc = spur_3_dbc
end
if ok = 0
  let ref_spur_dbc = 100
  echo "a measure failed, or K_v is not positive: figures voided"
end
print kv_mhzv vt_lock_v vt_ripple_uv vt_ripple_2_uv vt_ripple_3_uv
print spur_1_dbc spur_2_dbc spur_3_dbc ref_spur_dbc
* the deck's CPU time so far, this corner (README, run time)
shell sh $ROOT/benches/cpu_minutes.sh
.endc
.end
