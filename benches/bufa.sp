bufa: buffer A fed by the bias cell's IVR1, loaded by the sampler, its dummy and the sscp cell, REF from ref_buf; AC -3 dB and the tracking time constant, then the held transfer over 24 walking samples at 4.6875 and 4.84375 GHz, each the held value's mean over the pump's window (0.15 - 0.85 ns after REF's fall), with amplitude, zero-crossing slope and values at +-20 ps from its trigonometric interpolation; buffer power
* include: nothing (signoff supplies the models and the cells)
* options
.options method=trap klu
* KLU: the same figures as the default solver, the factor and solve about 40 % quicker
* parameters
* f1, f2: each lock frequency plus fref/nw, so that the hold instant walks 1/nw of the oscillator's
* cycle a reference period: nw periods hold nw points of one cycle of the held transfer.
* nw = 24 holds the held transfer's harmonics up to the 11th: with 32 samples (tt) the 3rd is 22 mV, the
* 5th 2.3, the 7th 0.35, the 9th 0.12 and those above the 11th under 0.03 mV (the 24-point interpolation
* gives the 32-point one's amplitude within 0.02 mV; the slope reads 0.1 - 0.25 % higher, the values at
* +-20 ps move by at most 0.14 mV). nset = 3: the samples 3 and 35 periods after t = 0 differ by 0.02 mV,
* the figures from period 3 on match those from period 7 on to 0.0002 mV/ps and 0.01 mV (tt).
* vpk: 0.575 V a side, 1.15 V diff pk at the tank (the oscillator gives 1.03 - 1.17 V, DR-9).
.param fref=156.25e6 tref={1/fref}
.param vcm=0.6 vpk=0.575
.param nw=24 nset=3
.param f1={4.6875e9 + fref/nw} f2={4.84375e9 + fref/nw}
.csparam tref={tref} fref={fref} nw={nw} nset={nset}
* sources
vdd1 VDD1 0 {vdd}
vdd2 VDD2 0 {vdd}
vdds VDDS 0 {vdd}
vddb VDDB 0 {vdd}
* the reference: a 156.25 MHz square with 100 ps edges, high at t = 0 (the sampler tracks in .op
* and .ac), squared by ref_buf; its falling REF (the hold edge) crosses near tref/2 + 0.1 ns
vin RIN 0 pulse({vdd} 0 {tref/2} 100p 100p {tref/2-100p} {tref})
* tank: ideal sine at the tank's common mode (0.6 V, osc bench), 1.15 V diff pk; the first
* copy also carries the AC stimulus
vi1p TP1 0 dc {vcm} ac 0.5 sin({vcm} {vpk} {f1})
vi1n TN1 0 dc {vcm} ac 0.5 180 sin({vcm} {-vpk} {f1})
vi2p TP2 0 dc {vcm} sin({vcm} {vpk} {f2})
vi2n TN2 0 dc {vcm} sin({vcm} {-vpk} {f2})
* 10 ohm source resistance (the tank's is larger), which also keeps the source-capacitor loop solvable
rs1p TP1 INP1 10
rs1n TN1 INN1 10
rs2p TP2 INP2 10
rs2n TN2 INN2 10
* DUT: the bias cell (EN on) feeds IVR1 to the first buffer and IVR2, the same mirror, to the
* second, and IGM1 and IGM2 to the two sscp cells below; its other outputs sink into VSS. Two buffers, one a frequency, each with its sampler and
* dummy; one ref_buf drives all four samplers (60 fF of switch gates on each of REF and REFB).
xbias VDDB 0 VDDB IGM1 IGM2 IGM3 IGM4 IVR1 IVR2 IVR3 IVR4 IVR5 IVR6 IVR7 VMID VS1 VS2 VS3 bias
vib1 IVR1 IB1 0
vib2 IVR2 IB2 0
vgo3 IGM3 0 0
vgo4 IGM4 0 0
vvo3 IVR3 0 0
vvo4 IVR4 0 0
vvo5 IVR5 0 0
vvo6 IVR6 0 0
vvo7 IVR7 0 0
xref VDDS 0 RIN REF REFB REFBE ref_buf
xbuf1 VDD1 0 INP1 INN1 OUTP1 OUTN1 IB1 cml_buf_a
xs1 VDDS 0 OUTP1 OUTN1 REF REFBE SP1 SN1 sampler
xd1 VDDS 0 OUTP1 OUTN1 REFB REF DP1 DN1 sampler
xbuf2 VDD2 0 INP2 INN2 OUTP2 OUTN2 IB2 cml_buf_a
xs2 VDDS 0 OUTP2 OUTN2 REF REFBE SP2 SN2 sampler
xd2 VDDS 0 OUTP2 OUTN2 REFB REF DP2 DN2 sampler
* the held nodes' load as in the loop: the sscp cell itself on each sampler's held nodes (its
* degenerated input pair on 2 IB tails), EN on, GM31 = 0, PULSE low (the pair conducts all the time;
* PULSE only steers its output devices' drain), VT held at VMID; IB from IGM1 and IGM2, two outputs
* of the bias's one constant-gm unit (IGM2 feeds the pulser in the loop, which this deck does not have)
vvtl VTL 0 0.85
xp1 VDDS 0 SP1 SN1 0 VDDS 0 VTL IGM1 sscp
xp2 VDDS 0 SP2 SN2 0 VDDS 0 VTL IGM2 sscp
* probes
.save v(VDD1) v(OUTP1) v(OUTN1) v(SP1) v(SN1) v(SP2) v(SN2) v(REF) i(vdd1) i(vib1)
* control
.control
set num_threads=1
option method=trap
op
let ib_ua = i(vib1)*1e6
let vcm_out_v = v(outp1)
let vcm_held_v = v(sp1)
print ib_ua vcm_out_v vcm_held_v
ac dec 40 1e8 4e10
* -3 dB: the first frequency above 1 GHz where the gain is 3 dB under its 1 GHz value (AC coupling
* puts a high-pass near 65 MHz, so 1 GHz is mid-band), interpolated between the two points around it
let gd = db(v(outp1) - v(outn1))
let fr = real(frequency)
let n = length(gd)
let i = 0
let i1 = -1
while i < n
  if fr[i] >= 1e9
    if i1 < 0
      let i1 = i
    end
  end
  let i = i + 1
end
let f3db_ghz = -1
if i1 >= 0
  let g3 = gd[i1] - 3
  let i = i1
  let found = 0
  while i < n - 1
    if found = 0
      if gd[i+1] < g3
        let f3db_ghz = (fr[i] + (fr[i+1] - fr[i])*(gd[i] - g3)/(gd[i] - gd[i+1]))/1e9
        let found = 1
      end
    end
    let i = i + 1
  end
end
* tracking time constant: SP - SN follows OUTP - OUTN through R_on into the capacitance on SP and
* SN, H = 1/(1 + j w tau), so tau = Im(1/H)/w; read at the first point at or above 4.6875 GHz
* and at the first at or above 9.4 GHz (equal for a single pole). tau is R_on times everything on
* the held node (Cs, its wire, the switch's and the dummy's junctions), so it bounds R_on Cs above.
let hinv = (v(outp1) - v(outn1))/(v(sp1) - v(sn1))
let ia = -1
let ib = -1
let i = 0
while i < n
  if fr[i] >= 4.6875e9
    if ia < 0
      let ia = i
    end
  end
  if fr[i] >= 9.4e9
    if ib < 0
      let ib = i
    end
  end
  let i = i + 1
end
let track_tau_ps = 1e6
let track_tau_2f_ps = 1e6
if ia >= 0
  let track_tau_ps = imag(hinv[ia])/(2*pi*fr[ia])*1e12
end
if ib >= 0
  let track_tau_2f_ps = imag(hinv[ib])/(2*pi*fr[ib])*1e12
end
print f3db_ghz track_tau_ps track_tau_2f_ps
* held transfer: nw samples from period nset on (settled), each the mean of SP - SN over 0.15 -
* 0.85 ns after REF's fall in that period: the held value as the sscp integrates it while PULSE is
* high. REF's fall is measured once (the first after nset T) and the later ones are k T after it.
* The run stops 0.1 ns after period nset + nw ends (the last window closes 2 ns before that).
let tstop = (nset + nw)*tref + 0.1e-9
tran 2p $&tstop 0 4p
let vd1 = v(sp1) - v(sn1)
let vd2 = v(sp2) - v(sn2)
let iv1 = i(vdd1)
let vs1 = v(vdd1)
let vrf = v(ref)
linearize vd1 vd2 iv1 vs1 vrf
let tf7 = -1
let th = vs1[0]/2
let t7 = nset*tref
meas tran tf7 when vrf=$&th fall=1 td=$&t7
let nt = length(vd1)
let y1 = vector(nw)
let y2 = vector(nw)
let nok = 0
let k = 0
if tf7 > 0
  while k < nw
    let i0 = floor((tf7 + k*tref + 150e-12)/2e-12 + 0.5)
    let i1 = floor((tf7 + k*tref + 850e-12)/2e-12 + 0.5)
    if i1 < nt
      let nok = nok + 1
      let y1[k] = mean(vd1[i0,i1])
      let y2[k] = mean(vd2[i0,i1])
    end
    let k = k + 1
  end
end
* Sample k sees the oscillator at phase th_k = 2 pi k/nw (mod 2 pi) after sample 0, that is
* 1/nw of its period later in equivalent time. The held transfer y(th) is read from its
* trigonometric interpolation through the nw samples,
*   y(th) = a0 + sum_h (a_h cos(h th) + b_h sin(h th)),  h = 1 .. nh = nw/2 - 1,
* which is exact for a held waveform without harmonics above the nh-th. On a grid of 3200
* phases: the rising zero crossing th0 (SP - SN going up), the slope there, dy/dt = dy/dth 2 pi f
* (mV/ps), the held values at th0 +- 2 pi f 20 ps, and the amplitude, half the peak-to-peak of y.
let nh = floor(nw/2) - 1
let ng = 3200
let thg = vector(ng)*2*pi/ng
let thk = vector(nw)*2*pi/nw
let samp_amp_4p69_v = -1
let samp_amp_4p84_v = -1
let slope_4p69_mvps = -1
let slope_4p84_mvps = -1
let held_p20_4p69_mv = 1e6
let held_m20_4p69_mv = 1e6
let held_p20_4p84_mv = 1e6
let held_m20_4p84_mv = 1e6
let ncross_4p69 = 0
let ncross_4p84 = 0
if nok = nw
  let fq = vector(2)
  let fq[0] = 4.6875e9 + fref/nw
  let fq[1] = 4.84375e9 + fref/nw
  let j = 0
  while j < 2
    if j = 0
      let yk = y1
    else
      let yk = y2
    end
    * ya on the grid, yb one grid step later (cyclic), dyg = dy/dth on the grid
    let thn = thg + 2*pi/ng
    let ya = 0*thg + mean(yk)
    let yb = 0*thg + mean(yk)
    let dyg = 0*thg
    let h = 1
    while h <= nh
      let ah = 2*mean(yk*cos(h*thk))
      let bh = 2*mean(yk*sin(h*thk))
      let ya = ya + ah*cos(h*thg) + bh*sin(h*thg)
      let yb = yb + ah*cos(h*thn) + bh*sin(h*thn)
      let dyg = dyg + h*(bh*cos(h*thg) - ah*sin(h*thg))
      let h = h + 1
    end
    * rising crossings between grid points: count them (one expected), take the steepest
    let up = (ya lt 0) and (yb ge 0)
    let nc = mean(up)*ng
    let ig = 0
    let best = -1
    let th0 = 0
    let sl = 0
    while ig < ng
      if up[ig] > 0
        if dyg[ig] > best
          let best = dyg[ig]
          let th0 = thg[ig] + (2*pi/ng)*ya[ig]/(ya[ig] - yb[ig])
          let sl = dyg[ig]
        end
      end
      let ig = ig + 1
    end
    * values at th0 +- 20 ps, from the series directly
    let dth = 2*pi*fq[j]*20e-12
    let vp = mean(yk)
    let vm = mean(yk)
    let h = 1
    while h <= nh
      let ah = 2*mean(yk*cos(h*thk))
      let bh = 2*mean(yk*sin(h*thk))
      let vp = vp + ah*cos(h*(th0 + dth)) + bh*sin(h*(th0 + dth))
      let vm = vm + ah*cos(h*(th0 - dth)) + bh*sin(h*(th0 - dth))
      let h = h + 1
    end
    let amp = (vecmax(ya) - vecmin(ya))/2
    let slope = sl*2*pi*fq[j]*1e3/1e12
    if j = 0
      let samp_amp_4p69_v = amp
      let ncross_4p69 = nc
      if nc = 1
        let slope_4p69_mvps = slope
        let held_p20_4p69_mv = vp*1e3
        let held_m20_4p69_mv = vm*1e3
      end
    else
      let samp_amp_4p84_v = amp
      let ncross_4p84 = nc
      if nc = 1
        let slope_4p84_mvps = slope
        let held_p20_4p84_mv = vp*1e3
        let held_m20_4p84_mv = vm*1e3
      end
    end
    let j = j + 1
  end
end
print samp_amp_4p69_v samp_amp_4p84_v
print ncross_4p69 slope_4p69_mvps held_p20_4p69_mv held_m20_4p69_mv
print ncross_4p84 slope_4p84_mvps held_p20_4p84_mv held_m20_4p84_mv
* buffer power: mean supply current over the nw sampled periods, nset T to (nset + nw) T (the
* buffer's current repeats every nw T: f1 nw T is a whole number of cycles)
let power_mw = -1
let p0 = floor(nset*tref/2e-12 + 0.5)
let p1 = floor((nset + nw)*tref/2e-12 + 0.5) - 1
if nt > p1
  let power_mw = -mean(iv1[p0,p1])*vs1[0]*1e3
end
print power_mw
* the deck's CPU time so far, this corner (README, run time)
shell sh $ROOT/benches/cpu_minutes.sh
.endc
.end
