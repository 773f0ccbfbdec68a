spe: static phase error; the detector and pump closed around an ideal oscillator whose phase the pump's charge moves; the locked held SP - SN over the held transfer's slope (held values 5 ps apart), both from this chain
* How. The tank is an ideal differential sine (0.6 V common mode, 1.15 V diff pk, ndiv f_ref: 4.6875 or 4.84375 GHz)
* whose phase is ph = PH0 - 2 pi f kt V(X) + 2 pi f 1e-12 V(OFS). X is a 1 pF capacitor that a copy of
* the pump's output current charges: a type-1 loop in which the pump's net charge a cycle q retards the
* phase by kt q / C_x, 0.4 - 0.8 of the error a cycle over the corners, so it settles where the net
* charge a cycle is zero, as the real loop does (there VT integrates the charge and the oscillator its
* frequency). The pump's VT port sits on an ideal copy of the bias's VMID (the tuning window's centre),
* or on vtl, or on the loop runs' lock VT for the corner and N (lockvt = 1, the table below), through a
* 0 V sensor. The first REF fall (the first hold) comes 0.9 ns after t = 0, the rest one tref
* apart. Run 1 (to the first pump window, 20 ps steps, three passes): PH0 puts buffer A's rising zero
* crossing dh after REF's 50 % fall (dh: the hold instant's lag at tt), then zeroes the first held
* value. Run 2, three cycles (k = 0..2), cycle k from the k-th REF input fall to the next. Cycles 0 and
* 1 lock (v_k: SP - SN averaged over the pump's window; q_k: the pump's charge over the whole cycle).
* Then X is frozen and the phase is stepped 5 ps ahead for cycle 2: with the phase of each hold known
* (p_k = -kt V(X at hold k) + OFS), the held transfer's slope is S = (v_2 - v_1)/(p_2 - p_1) and the
* pump's charge against the held voltage dq/dv = (q'_2 - q'_1)/(v_2 - v_1) (q': charge over the window
* and 0.5 ns after it). The held value at zero net charge a cycle is v_lock = v_1 - q_1/(dq/dv): a
* Newton step from the last locked cycle (printed as newton_mv, small against v_lock when the loop has
* settled). Static phase error = v_lock / S; its sign: positive means a positive held value at lock, the
* tank's zero crossing that much before the hold instant. Three cycles keep a mismatch sample within 10
* s on one thread (RV-7): 11.7 - 12.4 s a sample with the machine's 8 cores loaded (pending spe_sample_time).
* No leakage on VT is carried here: a current I on VT moves the lock by I T_ref / (dq/dps), about 4 ps a nA
* at tt (the pump's ~1.5 fC a ps); the filter's preset switch leaks 0.21 nA at 125 C (lpf bench), about 1 ps.
* Chain as in eupsa_pll: tank -> cml_buf_a (IVR1) -> sampler and dummy (REF, REFB from ref_buf) -> sscp
* (IGM1) with the pulser (IGM2), all fed by one bias cell; GM31 = 1 at ndiv = 31 (g_m / 1.10, DR-5).

* ---- include: nothing (signoff supplies the models and the cells)

* ---- options
.options method=trap

* ---- parameters
* kt: seconds of phase a volt on X. With C_x = 1 pF and the pump's ~1.5 fC a ps of error (tt) the loop
* gain is kt 1.5 fC/ps / 1 pF = 0.65 a cycle at tt (printed as loop_gain; 0.40 at ss/125 C, 0.83 at
* ff/-40 C); anything in 0.3 - 1.7 converges, and the Newton step takes the rest.
* dh: buffer A's rising crossing, relative to REF's 50 % fall, at which the held value is zero (tt).
* tstep: 50 steps a cycle of the oscillator.
* ndiv: the division N; the tank runs at ndiv f_ref
.param ndiv=30
.param fref=156.25e6 tref={1/fref} fvco={ndiv*fref} vcm=0.6 vpk=0.575 kt=0.46e-9 dh=-7e-12
.param t0=0.9e-9 tstep={1/(50*fvco)}
* vtl: the pump's output voltage; 0 puts it at the bias's VMID. lockvt = 1: at the lock VT below (vtl ignored)
.param vtl=0 lockvt=0
* ---- the lock VT (V) of each corner at N = 30 and 31: UPDATE HERE when the loop runs are re-run.
* tt, ss 125 C and ff -40 C: VT at the hand-off in the loop runs of commit eb325b7's tree (loop bench,
* `signoff sim signoff/eupsa.toml loop --corner C --at ndiv=N`, the README's loop table). ss -40 C and
* ff 125 C have no loop run: the model's lock VT (n30_vt_lock_v, n31_vt_lock_v: model/blocks.py's
* preset_vt on the lock band's fine curve) in the model runs of the same tree.
.param vlk_tt_30=0.694 vlk_tt_31=0.755 vlk_ss125_30=0.923 vlk_ss125_31=0.865
.param vlk_ffm40_30=0.711 vlk_ffm40_31=0.764 vlk_ssm40_30=0.957 vlk_ssm40_31=0.804
.param vlk_ff125_30=0.862 vlk_ff125_31=0.841
.csparam lockvt={lockvt} ndiv={ndiv} vsup={vdd}
.csparam vlk_tt_30={vlk_tt_30} vlk_tt_31={vlk_tt_31} vlk_ss125_30={vlk_ss125_30} vlk_ss125_31={vlk_ss125_31}
.csparam vlk_ffm40_30={vlk_ffm40_30} vlk_ffm40_31={vlk_ffm40_31} vlk_ssm40_30={vlk_ssm40_30}
.csparam vlk_ssm40_31={vlk_ssm40_31} vlk_ff125_30={vlk_ff125_30} vlk_ff125_31={vlk_ff125_31}
* the pulser's start: its width loop (VC on a 0.4 pF integrator, A the 10 ns mean of PULSE) takes about
* 0.3 us to settle from its operating point (VC = 0, pulses 3.2 ns long), far longer than this deck may
* run, so VC starts at the value that gives tau = tref / 8 (found in run 1) and A near its steady
* value just before a pulse; tau then drifts by at most 4 % over the run (printed each cycle)
.param vcic=0.8 aic={0.12*vdd}
.ic v(xpul.vc)={vcic} v(xpul.a)={aic}
.param tfrz={t0+2*tref} tstop={t0+2*tref+1.8e-9}
.csparam tref={tref} fvco={fvco} tstop={tstop} kt={kt} dh={dh} t0={t0} tstep={tstep} tfrz={tfrz}

* ---- sources
vdd VDD 0 {vdd}
ven EN 0 {vdd}
vg31 GM31 0 {ndiv > 30 ? vdd : 0}
* the reference: a 156.25 MHz square with 100 ps edges, high at t = 0 (the sampler tracks at the
* operating point), falling at t0 + k tref; squared by ref_buf
vin RIN 0 pulse({vdd} 0 {t0} 100p 100p {tref/2-100p} {tref})
* tank phase: PH0 (set by run 1), X (the loop), OFS (the step, in ps), which ramps over 0.1 ns at the
* start of cycle 2's tracking, long after cycle 1's pump window
vph0 PH0 0 dc 0
vofs OFS 0 pwl(0 0 {t0+1.5*tref} 0 {t0+1.5*tref+100p} 5)
bph PH 0 v = v(PH0) - 2*pi*{fvco}*{kt}*v(X) + 2*pi*{fvco}*1e-12*v(OFS)
* the sine starts at t = 0+: the operating point sees the common mode on both sides, so buffer A's
* coupling capacitors start without a differential charge (it decays with R_b C_c, about 4 ns, and
* skewed the first cycles by 13 ps when the operating point saw the sine's value at t = 0)
btp TPI 0 v = {vcm} + {vpk}*sin(2*pi*{fvco}*time + v(PH))*(time > 0 ? 1 : 0)
btn TNI 0 v = {vcm} - {vpk}*sin(2*pi*{fvco}*time + v(PH))*(time > 0 ? 1 : 0)
* 10 ohm source resistance, as in the bufa bench
rsp TPI TP 10
rsn TNI TN 10
* the pump's output: VT held at the bias's VMID by an ideal follower (or at vtl where vtl > 0, for the
* ends of the tuning window); vsen senses the pump's current
bvt VT 0 v = {vtl} > 0 ? {vtl} : v(VMID)
vsen VTP VT 0
* the loop's integrator: C_x fed by a copy of the pump's current until tfrz (the end of cycle 1), then
* frozen; 1 Gohm gives X its operating point (time constant 1 ms)
bx 0 X i = i(vsen)*u({tfrz} - time)
cx X 0 1p
rx X 0 1G

* ---- DUT
xbias VDD 0 EN IGM1 IGM2 IGM3 IGM4 IVR1 IVR2 IVR3 IVR4 IVR5 IVR6 IVR7 VMID VS1 VS2 VS3 bias
* the bias outputs this deck does not use end in 30 kohm (25 uA at a diode's level)
rt3 IGM3 0 30k
rt4 IGM4 0 30k
rt5 IVR2 0 30k
rt6 IVR3 0 30k
rt7 IVR4 0 30k
rt8 IVR5 0 30k
rt9 IVR6 0 30k
rt10 IVR7 0 30k
xref VDD 0 RIN REF REFB REFBE ref_buf
xbufa VDD 0 TP TN AP AN IVR1 cml_buf_a
xsmp VDD 0 AP AN REF REFBE SP SN sampler
xdum VDD 0 AP AN REFB REF DSP DSN sampler
xpul VDD 0 REF PULSE IGM2 pulser
xcp VDD 0 SP SN PULSE EN GM31 VTP IGM1 sscp

* ---- probes
.save v(xpul.vc) v(SP) v(SN) v(AP) v(AN) v(REF) v(PULSE) v(X) v(VDD) v(VMID) v(VT) i(vsen) v(TP) v(TN)

* ---- control
.control
set num_threads=1
option method=trap
let ok = 1
* ---- lockvt = 1: the pump's output at the table's lock VT, the corner told by its supply and temperature
if lockvt > 0
  let tc = $temp
  let n31 = ndiv gt 30.5
  let vsel = -1
  if abs(vsup - 1.8) < 1e-3 and abs(tc - 27) < 1
    let vsel = vlk_tt_30*(1 - n31) + vlk_tt_31*n31
  end
  if abs(vsup - 1.71) < 1e-3 and abs(tc - 125) < 1
    let vsel = vlk_ss125_30*(1 - n31) + vlk_ss125_31*n31
  end
  if abs(vsup - 1.89) < 1e-3 and abs(tc + 40) < 1
    let vsel = vlk_ffm40_30*(1 - n31) + vlk_ffm40_31*n31
  end
  if abs(vsup - 1.71) < 1e-3 and abs(tc + 40) < 1
    let vsel = vlk_ssm40_30*(1 - n31) + vlk_ssm40_31*n31
  end
  if abs(vsup - 1.89) < 1e-3 and abs(tc - 125) < 1
    let vsel = vlk_ff125_30*(1 - n31) + vlk_ff125_31*n31
  end
  if vsel < 0
    echo "no lock VT in the table for this supply and temperature: figures voided"
    let ok = 0
    let vsel = 0
  end
  alterparam vtl = $&vsel
end
* ---- run 1, three passes to the end of the first pump window (20 ps steps). The first moves PH0 so that
* buffer A's rising zero crossing comes dh after REF's fall; the next two by the held value 60 ps after
* the fall over 14 mV/ps (each pass starts the sine at the new phase, as run 2 does; the last held
* value, as time, is printed as ph_resid_ps). Each sets the pulser's VC by a secant on 1/width towards
* tau = tref / 8; the width is the integral of PULSE over VDD, the mean that the pulser's loop holds.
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
  set sph0 = "$&ph0"
  alter vph0 dc = $sph0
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
set sph0 = "$&ph0"
alter vph0 dc = $sph0
let tfall_ns = tf*1e9
let vc_set_v = vcp
let tau_pass_ps = ws[2]*1e12
print tfall_ns ph_resid_ps vc_set_v tau_pass_ps
let vmidv = v(vt)[0]
set svmid = "$&vmidv"
* ---- run 2: three cycles
tran $&tstep $&tstop 0 $&tstep
let vd = v(sp) - v(sn)
let held = vector(3)
let qcyc = vector(3)
let qwin = vector(3)
let xh = vector(3)
let k = 0
while k < 3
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
  let qc = 0
  let qw = 1e99
  let xv = 1e99
  if ok > 0
    set s1 = "$&tr"
    set s2 = "$&tw"
    let ta = t0 + k*tref
    let tb = t0 + (k + 1)*tref
    let tc = tw + 0.5e-9
    set s3 = "$&ta"
    set s4 = "$&tb"
    set s5 = "$&tc"
    meas tran vh avg vd from=$s1 to=$s2 > /dev/null
    meas tran qw integ i(vsen) from=$s1 to=$s5 > /dev/null
    meas tran xv find v(x) at=$s1 > /dev/null
    if k < 2
      let qc = 1e99
      meas tran qc integ i(vsen) from=$s3 to=$s4 > /dev/null
    end
  end
  if vh > 1e98
    let ok = 0
  end
  if qc > 1e98
    let ok = 0
  end
  if qw > 1e98
    let ok = 0
  end
  if xv > 1e98
    let ok = 0
  end
  let held[k] = vh
  let qcyc[k] = qc
  let qwin[k] = qw
  let xh[k] = xv
  let hm = vh*1e3
  let qf = qc*1e15
  let tp = (tw - tr)*1e12
  echo "cycle $&k: held $&hm mV, charge $&qf fC, pulse $&tp ps"
  let k = k + 1
end
* the phase step between the holds of cycles 1 and 2: 5 ps, less what the loop moved after cycle 1
let dp_ps = 5 - kt*(xh[2] - xh[1])*1e12
let slope_mvps = 0
let dqdv_fc_mv = 0
if abs(held[2] - held[1]) > 0
  let slope_mvps = (held[2] - held[1])*1e3/dp_ps
  let dqdv_fc_mv = (qwin[2] - qwin[1])*1e15/((held[2] - held[1])*1e3)
end
let loop_gain = dqdv_fc_mv*slope_mvps*kt*1e9
let newton_mv = 1e3
let held_lock_mv = 1e3
if dqdv_fc_mv > 0
  let newton_mv = -qcyc[1]*1e15/dqdv_fc_mv
  let held_lock_mv = held[1]*1e3 + newton_mv
end
let spe_signed_ps = 1e3
let static_phase_error_ps = 1e3
let hold_lag_ps = 1e3
if slope_mvps <= 0
  let ok = 0
end
if dqdv_fc_mv <= 0
  let ok = 0
end
if ok > 0
  let spe_signed_ps = held_lock_mv/slope_mvps
  let static_phase_error_ps = abs(spe_signed_ps)
  let hold_lag_ps = (dh + kt*xh[1])*1e12 + held[1]*1e3/slope_mvps
else
  echo "a measure failed, or the slope or the pump's gain is not positive: figures voided"
end
let vt_v = $svmid
let held0_mv = held[0]*1e3
let held1_mv = held[1]*1e3
let q1_fc = qcyc[1]*1e15
print ndiv vt_v hold_lag_ps held0_mv held1_mv q1_fc dp_ps dqdv_fc_mv newton_mv loop_gain
print held_lock_mv slope_mvps spe_signed_ps static_phase_error_ps
* the deck's CPU time so far, this corner (README, run time)
shell sh $ROOT/benches/cpu_minutes.sh
.endc
.end
