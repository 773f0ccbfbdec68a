sscp: g_m, GM31 ratio, offset, g_m at VT 0.4/1.3 V, leakage, power and g_m R_lpf by DC; charge into VT a cycle against the held SP - SN out to +-300 mV (real sampler on a 4.6875 GHz sine, PULSE 0.80 ns after each hold edge), its share inside the pulse, the linear range, and with SP = SN
* How. Copy 1 (DC): SP - SN swept +-60 mV about 0.2 V with PULSE high at VT = 0.85 V (g_m, offset,
* power), with GM31 = 1 (ratio), at VT = 0.4 and 1.3 V (g_m range); PULSE low, VT 0.4 - 1.3 V (leakage
* into VT, and vd_err_mv, the dummy node's largest distance from VT); a copy of the loop filter's R
* (res_high_po w=1.41 l=15.94, lpf xr1) at 1 V gives rlpf_kohm and gm_r_lpf = g_m R, the product the
* loop gain follows (kept in step with circuits/lpf.spice by hand). Copy 2 (transient): the sampler
* tracks an ideal differential sine (common mode 0.2 V, 0.4 V differential peak, 4.6875 GHz = 30 f_ref:
* the same phase at every hold edge) while REF is high and holds at its fall; PULSE is a source of the
* pulser's locked width, T_ref / 8 = 0.80 ns, 150 ps after REF's fall (the pulser's own delay at tt;
* the pulser's width loop needs 0.2 - 0.4 us to settle from its start-up state, longer than this deck's
* runs: the pulser deck judges its width, this deck the pump under the pulse the loop gives it); VT is held at 0.9 V by a source whose current is the charge into VT. One run per sine phase,
* each integrated over its first reference cycle. The run with the sine's amplitude at 0 holds SP = SN:
* inject_fc is the magnitude of its charge a cycle (row sscp_injection), inject_signed_fc keeps the sign
* (positive into VT). The others aim at held SP - SN of -80, -10, +10, +80 mV and, for the large-signal
* range, -200, -300, +200, +300 mV (a first run finds the
* sine's phase at the held zero crossing). tau_ns is PULSE's width at 50 %; window_ns the pump's own
* window (where its VT and dummy-side gates trade places); q_zero_fc the charge a cycle at the held
* zero crossing, from the line through the +-10 mV runs. Shares: (q(v) - q(0)) / (g_m v w) at -80 and
* +80 mV with g_m from copy 1, v the held SP - SN averaged over the window, w the window:
* q_pulse_ratio_* counts the charge inside the window, q_cycle_ratio_* the whole cycle's.
* linear_range_mv: walking out from 80 mV on each side, the held voltage where the whole cycle's share
* first leaves 0.9 - 1.1 (a line between the runs either side), the smaller side's; a side inside to
* its last run reports that run's held voltage (about 290 mV, the deck's reach). Both copies
* take IB from a `bias` cell of their own (IGM1 to the pump, as in eupsa_pll); the
* bias cells have their own supply, and the pump's power counts its IB current with the pump.

* ---- include: nothing (signoff supplies the models and the cells)

* ---- options
.options method=trap

* ---- parameters
.param vcm=0.2 fref=156.25e6 tref={1/fref} fvco={30*fref} vtt=0.9

* ---- sources
* copy 1: DC
vdd VDD 0 {vdd}
vddb VDDB 0 {vdd}
ven EN 0 {vdd}
vcm CM 0 {vcm}
vdp SP CM dc 0
esn SN CM SP CM -1
vpul PULSE 0 {vdd}
vg31 GM31 0 0
vvt VT 0 0.85
* copy 2: transient; REF high (tracking) for the first half period, hold edge at tref/2 + k tref
vdd2 VDD2 0 {vdd}
vddb2 VDDB2 0 {vdd}
vref REF 0 pulse({vdd} 0 {tref/2} 20p 20p {tref/2-20p} {tref})
vrefb REFB 0 pulse(0 {vdd} {tref/2} 20p 20p {tref/2-20p} {tref})
* the sine: each side 0.2 V +- 0.2 V, opposite; its phase at REF's fall is the last argument (degrees),
* since every fall is an integer number of oscillator periods from t = 0 (set by alter in control)
vinp INP 0 dc {vcm} sin({vcm} 0.2 {fvco} 0 0 0)
vinn INN 0 dc {vcm} sin({vcm} -0.2 {fvco} 0 0 0)
vvt2 VT2 0 {vtt}

* ---- DUT
xb1 VDDB 0 EN go1 g2a g3a g4a r1a r2a r3a r4a r5a r6a r7a vma s1a s2a s3a bias
vib1 go1 IB 0
xdut VDD 0 SP SN PULSE EN GM31 VT IB sscp
xb2 VDDB2 0 EN go2 ip2 g3b g4b r1b r2b r3b r4b r5b r6b r7b vmb s1b s2b s3b bias
vib2 go2 IB2 0
xsmp VDD2 0 INP INN REF REFB SP2 SN2 sampler
vpul2 PULSE2 0 pulse(0 {vdd} {tref/2+150p} 30p 30p 770p {tref})
xdut2 VDD2 0 SP2 SN2 PULSE2 EN GM31 VT2 IB2 sscp
* the bias cells' unused outputs end in 30 kohm (25 uA at a diode's level)
rt1 g2a 0 30k
rt2 g3a 0 30k
rt3 g4a 0 30k
rt4 r1a 0 30k
rt5 r2a 0 30k
rt6 r3a 0 30k
rt7 r4a 0 30k
rt8 r5a 0 30k
rt9 r6a 0 30k
rt10 r7a 0 30k
rt11 g3b 0 30k
rt12 g4b 0 30k
rt13 r1b 0 30k
rt14 r2b 0 30k
rt15 r3b 0 30k
rt16 r4b 0 30k
rt17 r5b 0 30k
rt18 r6b 0 30k
rt19 r7b 0 30k
rt20 ip2 0 30k
* a copy of the loop filter's R (lpf xr1: res_high_po w=1.41 l=15.94), for g_m R; 1 V across it
vrl RL 0 1
xrl RL 0 0 sky130_fd_pr__res_high_po w=1.41 l=15.94

* ---- probes: I(VT) into VT is i(vvt), i(vvt2) (current into the source's + node); IB in vib1
.save i(vvt) i(vvt2) i(vdd) i(vib1) i(vrl) v(SP) v(CM) v(VDD) v(VT) v(xdut.vd) v(VDD2) v(PULSE2) v(xdut2.on) v(xdut2.onb) v(SP2) v(SN2)

* ---- control
.control
set num_threads=1
option method=trap
let ok = 1
* g_m and offset at VT = 0.85 V, GM31 = 0: SP - SN = 2 vdp, -60..+60 mV in 1 mV steps
dc vdp -0.03 0.03 0.0005
let iv = i(vvt)
let vd = 2*v(sp) - 2*v(cm)
let g0 = (iv[61] - iv[59])/(vd[61] - vd[59])*1e6
let off = -iv[60]/(g0*1e-6)*1e3 + vd[60]*1e3
let pw = -(i(vdd)[60] + i(vib1)[60])*v(vdd)[60]*1e3
let rl = -1/i(vrl)[60]
set s_g0 = "$&g0"
set s_rl = "$&rl"
set s_off = "$&off"
set s_pw = "$&pw"
* GM31 = 1
alter vg31 dc = {vdd}
dc vdp -0.03 0.03 0.0005
let iv = i(vvt)
let vd = 2*v(sp) - 2*v(cm)
let g31 = (iv[61] - iv[59])/(vd[61] - vd[59])*1e6
set s_g31 = "$&g31"
alter vg31 dc = 0
* compliance: g_m at VT = 0.4 and 1.3 V
alter vvt dc = 0.4
dc vdp -0.03 0.03 0.0005
let iv = i(vvt)
let vd = 2*v(sp) - 2*v(cm)
let gl = (iv[61] - iv[59])/(vd[61] - vd[59])*1e6
set s_gl = "$&gl"
alter vvt dc = 1.3
dc vdp -0.03 0.03 0.0005
let iv = i(vvt)
let vd = 2*v(sp) - 2*v(cm)
let gh = (iv[61] - iv[59])/(vd[61] - vd[59])*1e6
set s_gh = "$&gh"
* leakage and the dummy node's error: PULSE low, SP = SN, VT = 0.4 - 1.3 V in 0.05 V steps
alter vpul dc = 0
dc vvt 0.4 1.3 0.05
let il = abs(i(vvt))*1e9
let leak_na = vecmax(il)
let ve = abs(v(xdut.vd) - v(vt))*1e3
let vd_err_mv = vecmax(ve)
let gm_uav = $s_g0
let gm31_ratio = $s_g31/gm_uav
let offset_mv = $s_off
let gl = $s_gl
let gh = $s_gh
let gm_min_uav = gm_uav
let gm_max_uav = gm_uav
if gl < gm_min_uav
  let gm_min_uav = gl
end
if gh < gm_min_uav
  let gm_min_uav = gh
end
if gl > gm_max_uav
  let gm_max_uav = gl
end
if gh > gm_max_uav
  let gm_max_uav = gh
end
let power_mw = $s_pw
let rlpf_kohm = $s_rl/1e3
let gm_r_lpf = gm_uav*1e-6*$s_rl
set sgm = "$&gm_uav"
print gm_uav gm31_ratio offset_mv gm_min_uav gm_max_uav leak_na vd_err_mv power_mw rlpf_kohm gm_r_lpf
* ---- transients: one per sine phase; run 0 is the SP = SN run (amplitude 0). Results are kept in a
* plot of their own (hp), since each tran makes a new current plot.
setplot new
set hp = $curplot
let gm = $sgm
* phases: a first run at -8.44 degrees (near the zero crossing at tt) finds the phase theta0 of the
* held zero crossing (held = A sin(theta - theta0), A = 0.4 V); four runs then aim at held
* -80, -10, +10, +80 mV: theta_k = theta0 + asin(v_k / A). Run 7 is that first run (printed too).
* Runs 8 - 11 aim at -200, -300, +200, +300 mV (large-signal range; runs 1 and 4 give +-80).
let vaim = vector(12)
let vaim[1] = -0.08
let vaim[2] = -0.01
let vaim[3] = 0.01
let vaim[4] = 0.08
let vaim[8] = -0.2
let vaim[9] = -0.3
let vaim[10] = 0.2
let vaim[11] = 0.3
let phs = vector(12)
let phs[7] = -8.44
let order = vector(10)
let order[1] = 7
let order[2] = 1
let order[3] = 2
let order[4] = 3
let order[5] = 4
let order[6] = 8
let order[7] = 9
let order[8] = 10
let order[9] = 11
let held = vector(12)
let qcyc = vector(12)
let qpul = vector(12)
let taus = vector(12)
let wins = vector(12)
let okr = unitvec(12)
let j = 0
while j < 10
  let k = order[j]
  let a = 0.2
  if k = 0
    let a = 0
  end
  if k = 1
    let hc = held[7]/0.4
    if abs(hc) > 0.95
      let hc = 0.95*hc/abs(hc)
    end
    let theta0 = phs[7] - atan(hc/sqrt(1 - hc*hc))*180/pi
    let i6 = 1
    while i6 < 12
      let x6 = vaim[i6]/0.4
      let phs[i6] = theta0 + atan(x6/sqrt(1 - x6*x6))*180/pi
      let i6 = i6 + 1
      if i6 = 5
        let i6 = 8
      end
    end
  end
  let ph = phs[k]
  let an = -a
  alter @vinp[sin] = [ 0.2 $&a 4.6875e9 0 0 $&ph ]
  alter @vinn[sin] = [ 0.2 $&an 4.6875e9 0 0 $&ph ]
  tran 4p 6.8n 0 4p
  set tp = $curplot
  let ok = 1
  let th = v(vdd2)[0]/2
  set sth = "$&th"
* the first reference cycle, 0.3 - 6.7 ns (hold edge at 3.2 ns; settled from the operating point to
* within 1 % of the next cycle's charge at ss/-40 C): PULSE's width (tau) and the pump's
* own window: its switch drives `on` (PULSE.EN) and `onb` each cross 50 %; the window runs from the
* mean of their first crossings to the mean of their second (where the VT and dummy switches trade
* places), a NAND and an inverter later than PULSE: the charge inside the pulse is taken over it
  let tr = -1
  let tf = -1
  let wr = -1
  let wf = -1
  meas tran tr when v(pulse2)=$sth rise=1
  meas tran tf when v(pulse2)=$sth fall=1
  let wr1 = -1
  let wf1 = -1
  let wr2 = -1
  let wf2 = -1
  meas tran wr1 when v(xdut2.on)=$sth rise=1
  meas tran wf1 when v(xdut2.on)=$sth fall=1
  meas tran wr2 when v(xdut2.onb)=$sth fall=1
  meas tran wf2 when v(xdut2.onb)=$sth rise=1
  let wr = (wr1 + wr2)/2
  let wf = (wf1 + wf2)/2
  if wr1 < 3.2e-9
    let ok = 0
  end
  if wr2 < 3.2e-9
    let ok = 0
  end
  if tr < 3.2e-9
    let ok = 0
  end
  if tf < tr
    let ok = 0
  end
  if wr < 3.2e-9
    let ok = 0
  end
  if wf < wr
    let ok = 0
  end
  set s1 = "$&wr"
  set s2 = "$&wf"
  let qc = 1e99
  let qp = 1e99
  let vh = 1e99
  let vhd = v(sp2) - v(sn2)
  meas tran qc integ i(vvt2) from=0.3n to=6.7n
  meas tran qp integ i(vvt2) from=$s1 to=$s2
  meas tran vh avg vhd from=$s1 to=$s2
  if qc = 1e99
    let ok = 0
  end
  if qp = 1e99
    let ok = 0
  end
  if vh = 1e99
    let ok = 0
  end
  let hq = vh
  let cq = qc
  let pq = qp
  let tq = tf - tr
  let wq = wf - wr
  setplot $hp
  let held[k] = {$tp}.hq
  let qcyc[k] = {$tp}.cq
  let qpul[k] = {$tp}.pq
  let taus[k] = {$tp}.tq
  let wins[k] = {$tp}.wq
  let okr[k] = {$tp}.ok
  let j = j + 1
end
let ok = vecmin(okr)
let tau_ns = taus[0]*1e9
let window_ns = wins[0]*1e9
let inject_signed_fc = qcyc[0]*1e15
let inject_fc = abs(inject_signed_fc)
let inject_mv = inject_fc*1e-15/(gm*1e-6*taus[0])*1e3
let held0_mv = held[0]*1e3
* charge a cycle against the held voltage, sign kept. The runs near +-10 mV (2 and 3) give, by a line
* through them, the charge at the sine's zero crossing (q_zero: what the loop cancels in lock, the
* tracking history included). Each other run's share = (q(v) - q_zero)/(g_m v w), w the pump's window,
* inside the window (pulse) and over the whole cycle, for the runs at -80 and +80 mV (1 and 4).
let s34 = (qpul[3] - qpul[2])/(held[3] - held[2])
let qp0 = qpul[2] - s34*held[2]
let c34 = (qcyc[3] - qcyc[2])/(held[3] - held[2])
let qc0 = qcyc[2] - c34*held[2]
let q_zero_fc = qc0*1e15
let q_pulse_ratio_pos = 1e9
let q_pulse_ratio_neg = 1e9
let q_cycle_ratio_pos = 1e9
let q_cycle_ratio_neg = 1e9
let cshare = vector(12)
let k = 1
while k < 12
  let hv = held[k]
  let r1 = (qpul[k] - qp0)/(gm*1e-6*hv*wins[k])
  let r2 = (qcyc[k] - qc0)/(gm*1e-6*hv*wins[k])
  let hm = held[k]*1e3
  let qf = qcyc[k]*1e15
  echo "held_mv_$&k = $&hm"
  echo "qcyc_fc_$&k = $&qf"
  if k = 2
    let r1 = 1e9
  end
  if k = 3
    let r1 = 1e9
  end
  let cshare[k] = r2
  if k > 6
    if k > 7
      echo "cycle_share_$&k = $&r2"
    end
    let r1 = 1e9
  end
  if r1 < 1e8
    echo "pulse_share_$&k = $&r1"
    echo "cycle_share_$&k = $&r2"
    if hv > 0
      if r1 < q_pulse_ratio_pos
        let q_pulse_ratio_pos = r1
      end
      if r2 < q_cycle_ratio_pos
        let q_cycle_ratio_pos = r2
      end
    else
      if r1 < q_pulse_ratio_neg
        let q_pulse_ratio_neg = r1
      end
      if r2 < q_cycle_ratio_neg
        let q_cycle_ratio_neg = r2
      end
    end
  end
  let k = k + 1
  if k = 5
    let k = 7
  end
end
* large-signal range: the cycle's share (q(v) - q_zero)/(g_m v w) at +-80, 200, 300 mV; walking out
* from 80 mV, the range ends where the share first leaves 0.9 - 1.1, the held voltage there found by a
* line between the last point inside and the first outside (the share at 0 taken as 1). A side that
* stays inside to its last run reports that run's held voltage (a lower bound: the deck stops there).
let linear_range_pos_mv = 0
let linear_range_neg_mv = 0
let sides = vector(2)
let sd = 0
while sd < 2
  let pts = vector(3)
  let pts[0] = 1
  let pts[1] = 8
  let pts[2] = 9
  if sd = 1
    let pts[0] = 4
    let pts[1] = 10
    let pts[2] = 11
  end
  let vin = 0
  let rin = 1
  let rng = -1
  let ip = 0
  while ip < 3
    let kp = pts[ip]
    let va = abs(held[kp])
    let ra = cshare[kp]
    if rng < 0
      if abs(ra - 1) > 0.1
        let lim = 0.9
        if ra > 1.1
          let lim = 1.1
        end
        let rng = vin + (va - vin)*(lim - rin)/(ra - rin)
      else
        let vin = va
        let rin = ra
      end
    end
    let ip = ip + 1
  end
  if rng < 0
    let rng = vin
  end
  let sides[sd] = rng*1e3
  let sd = sd + 1
end
let linear_range_neg_mv = sides[0]
let linear_range_pos_mv = sides[1]
let linear_range_mv = vecmin(sides)
* a failed measure, or no held voltage of one sign, voids the figures (shares -1, injection 1000 fC)
if q_pulse_ratio_pos > 1e8
  let ok = 0
end
if q_pulse_ratio_neg > 1e8
  let ok = 0
end
if ok = 0
  let q_pulse_ratio_pos = -1
  let q_pulse_ratio_neg = -1
  let q_cycle_ratio_pos = -1
  let q_cycle_ratio_neg = -1
  let linear_range_mv = 0
  let linear_range_pos_mv = 0
  let linear_range_neg_mv = 0
  let inject_fc = 1e3
  echo "a transient measure failed: figures voided"
end
print tau_ns window_ns inject_fc inject_signed_fc inject_mv held0_mv q_zero_fc
print q_pulse_ratio_pos q_pulse_ratio_neg q_cycle_ratio_pos q_cycle_ratio_neg
print linear_range_mv linear_range_pos_mv linear_range_neg_mv
* the deck's CPU time so far, this corner (README, run time)
shell sh $ROOT/benches/cpu_minutes.sh
.endc
.end
