bias: start-up from a 1 us VDD ramp (from 0, EN with VDD), output currents into nfet diodes, VMID/VS levels, replica C-V centre by a gate ramp, power, settling after an EN step with VDD on (second copy), EN=0 current
* include: nothing (signoff supplies models and cells)

* ---- options
.options method=trap xmu=0.45

* ---- parameters
.param tramp=1u

* ---- sources: supply and EN ramp together from 0 (the core's zero state is the initial state);
* their dc values serve the EN = 0 operating point
vdd VDD 0 dc {vdd} pwl(0 0 {tramp} {vdd})
ven EN 0 dc {vdd} pwl(0 0 {tramp} {vdd})
* varactor-slice gate ramp for the C-V centre, 1 V/us from 2.0 us (the bias has settled)
vg VG 0 dc 0 pwl(0 0.35 2u 0.35 3u 1.35)

* second copy for the BIAS state: VDD on from the start, EN steps up at 0.5 us
vdd2 VDD2 0 dc {vdd}
ven2 EN2 0 dc 0 pwl(0 0 0.5u 0 0.51u {vdd})

* ---- DUT
xdut VDD 0 EN IGM1 IGM2 IGM3 IGM4 IVR1 IVR2 IVR3 IVR4 IVR5 IVR6 IVR7 VMID VS1 VS2 VS3 bias
xdut2 VDD2 0 EN2 JGM1 JGM2 JGM3 JGM4 JVR1 JVR2 JVR3 JVR4 JVR5 JVR6 JVR7 WMID WS1 WS2 WS3 bias

* ---- probes: every current output into an nfet diode (w=2 l=1) through a 0 V ammeter
vag1 IGM1 DG1 0
xlg1 DG1 DG1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vag2 IGM2 DG2 0
xlg2 DG2 DG2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vav1 IGM3 DV1 0
xlv1 DV1 DV1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vav2 IVR1 DV2 0
xlv2 DV2 DV2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vav3 IVR2 DV3 0
xlv3 DV3 DV3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vav4 IVR3 DV4 0
xlv4 DV4 DV4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vav5 IVR4 DV5 0
xlv5 DV5 DV5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vav6 IVR5 DV6 0
xlv6 DV6 DV6 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vav7 IVR6 DV7 0
xlv7 DV7 DV7 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vav8 IVR7 DV8 0
xlv8 DV8 DV8 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vav9 IGM4 DV9 0
xlv9 DV9 DV9 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VS loads: the three varactor slices' source/drain (about 1 pF each, DC-free)
cls1 VS1 0 1p
cls2 VS2 0 1p
cls3 VS3 0 1p
* the second copy's loads: the same diodes (IGM1 and IVR1 through ammeters) and capacitors
vbg1 JGM1 EG1 0
xkg1 EG1 EG1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkg2 JGM2 JGM2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vbv1 JVR1 EV1 0
xkv1 EV1 EV1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkv2 JVR2 JVR2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkv3 JVR3 JVR3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkv4 JVR4 JVR4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkv5 JVR5 JVR5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkv6 JVR6 JVR6 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkv7 JVR7 JVR7 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkg4 JGM4 JGM4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkg3 JGM3 JGM3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ckm WMID 0 1p
cks1 WS1 0 1p
cks2 WS2 0 1p
cks3 WS3 0 1p
* a varactor slice (the vco's VS2 slice, w=4.5 l=1) with its source/drain on VS2; its gate ramps; i(vgm) gives C(VG)
vgm VG VGM 0
xvar VS2 VGM VS2 0 sky130_fd_pr__nfet_01v8 w=4.5 l=1 ad=1.305 as=1.305 pd=9.58 ps=9.58

* ---- control
.control
set num_threads=1
option method=trap xmu=0.45
tran 2n 3u 0 2n
* a uniform 2 ns grid: index k is t = k*2 ns; 1000 = 2 us, 1495 = 2.99 us (the end)
linearize
let ok = 0
if length(time) >= 1496
  let ok = 1
end

* currents in uA (each ammeter carries its output's current from + to -)
let ig1 = i(vag1)*1e6
let ig2 = i(vag2)*1e6
let iv1 = i(vav1)*1e6
* iv1 is IGM3 (the vco's constant-gm current), iv9 IGM4 (the chain's converter); iv2..iv8 are IVR1..IVR7
let iv2 = i(vav2)*1e6
let iv3 = i(vav3)*1e6
let iv4 = i(vav4)*1e6
let iv5 = i(vav5)*1e6
let iv6 = i(vav6)*1e6
let iv7 = i(vav7)*1e6
let iv8 = i(vav8)*1e6
let iv9 = i(vav9)*1e6
let isup = -i(vdd)

* figures default to failing values; each is replaced only if the run reached 2.99 us
let started = 0
let start_dev_pct = 1e3
let startup_us = 1e3
let igm_ua = 0
let ivr_ua = 0
let ivr_spread_pct = 1e3
let vmid_v = -1
let vs1_v = -1
let vs2_v = -1
let vs3_v = -1
let vcv_err_mv = 1e3
let power_mw = 1e3
let settle_us = 1e3
if ok = 1
  * started: over the whole of 2..2.99 us every constant-gm output (IGM1..4) lies within 10 % of
  * IGM1 of the second copy (VDD on, EN stepped: the settled state at this corner) and every V/R
  * output (IVR1..7) within 10 % of that copy's IVR1; no output below 12.5 uA (the zero state reads
  * about 0; the design's least current, at ss/-40 C, is 16.4 uA); and the start-up's kick node STU
  * below 0.1 V at the end (the start-up turned itself off). The window is the corner's own settled
  * current, since the constant-gm outputs span 16.4 - 40.7 uA over the five corners by design.
  let jgs = i(vbg1)*1e6
  let jvs = i(vbv1)*1e6
  let jgref = jgs[1495]
  let jvref = jvs[1495]
  let lo = 1e9
  let dev = 0
  let nw = 0
  foreach out ig1 ig2 iv1 iv9
    let tmp = $out
    let w = tmp[1000,1495]
    if length(w) = 496
      let nw = nw + 1
    end
    if vecmin(w) < lo
      let lo = vecmin(w)
    end
    let d = vecmax(abs(w - jgref))/abs(jgref)
    if d > dev
      let dev = d
    end
  end
  foreach out iv2 iv3 iv4 iv5 iv6 iv7 iv8
    let tmp = $out
    let w = tmp[1000,1495]
    if length(w) = 496
      let nw = nw + 1
    end
    if vecmin(w) < lo
      let lo = vecmin(w)
    end
    let d = vecmax(abs(w - jvref))/abs(jvref)
    if d > dev
      let dev = d
    end
  end
  let stu_end = v(xdut.STU)[1495]
  if nw = 11 & lo >= 12.5 & dev <= 0.1 & stu_end < 0.1
    let started = 1
  end
  let start_dev_pct = dev*100
  * end values
  let igm_ua = ig1[1495]
  let ivr_ua = iv2[1495]
  let e = vector(7)
  let e[0] = iv2[1495]
  let e[1] = iv3[1495]
  let e[2] = iv4[1495]
  let e[3] = iv5[1495]
  let e[4] = iv6[1495]
  let e[5] = iv7[1495]
  let e[6] = iv8[1495]
  if mean(e) > 0
    let ivr_spread_pct = floor((vecmax(e) - vecmin(e))/mean(e)*1e6 + 0.5)/1e4
  end
  let vmid_v = v(VMID)[1495]
  let vs1_v = v(VS1)[1495]
  let vs2_v = v(VS2)[1495]
  let vs3_v = v(VS3)[1495]
  let power_mw = isup[1495]*v(VDD)[1495]*1e3
  * start-up time: first time IGM1 reaches 90 % of its end value (none if it ends below half its 25 uA)
  if igm_ua ge 12.5
    let above = ig1 ge 0.9*igm_ua
    let tfirst = vecmin(time*above + 1*(1 - above))
    if tfirst < 1
      let startup_us = tfirst*1e6
    end
  end
  * replica C-V centre: C = i_gate/(dVG/dt) while VG ramps 1 V/us over 2..3 us;
  * the centre is the VG where dC/dVG is greatest (searched over 2.05..2.95 us)
  let cg = i(vgm)/1e6
  let dcg = deriv(cg)
  let dw = dcg[1025,1475]
  let vw = v(VG)[1025,1475]
  let peak = dw ge vecmax(dw)
  let vsteep = vecmax(vw*peak)
  if vsteep > 0.4
    let vcv_err_mv = (vsteep - vmid_v)*1e3
  end
  * BIAS state: from EN's step (0.5 us, VDD on) until IGM1 and IVR1 stay within 1 % and
  * VMID, VS1..VS3 within 5 mV of their end values (the last time any is outside, after the step)
  let jg = i(vbg1)*1e6
  let jv = i(vbv1)*1e6
  let jge = jg[1495]
  let jve = jv[1495]
  let wm = v(WMID)
  let w1 = v(WS1)
  let w2 = v(WS2)
  let w3 = v(WS3)
  let wme = wm[1495]
  let w1e = w1[1495]
  let w2e = w2[1495]
  let w3e = w3[1495]
  let b1 = abs(jg - jge) gt 0.01*abs(jge)
  let b2 = abs(jv - jve) gt 0.01*abs(jve)
  let b3 = abs(wm - wme) gt 5m
  let b4 = abs(w1 - w1e) gt 5m
  let b5 = abs(w2 - w2e) gt 5m
  let b6 = abs(w3 - w3e) gt 5m
  let bad = b1 + b2 + b3 + b4 + b5 + b6
  let badany = bad gt 0
  let tlast = vecmax(time*badany)
  if jge > 1 & jve > 1 & tlast < 2.9u
    let settle_us = (tlast - 0.5u)*1e6
  end
end

* ---- figures
echo "started = $&started"
echo "startup_us = $&startup_us"
echo "igm_ua = $&igm_ua"
echo "ivr_ua = $&ivr_ua"
echo "ivr_spread_pct = $&ivr_spread_pct"
echo "vmid_v = $&vmid_v"
echo "vs1_v = $&vs1_v"
echo "vs2_v = $&vs2_v"
echo "vs3_v = $&vs3_v"
echo "vcv_err_mv = $&vcv_err_mv"
echo "power_mw = $&power_mw"
echo "settle_us = $&settle_us"
echo "start_dev_pct = $&start_dev_pct"

* EN = 0: operating point with VDD at its dc value, EN at 0
alter ven dc=0
op
let off_ua = 1e3
let ioff = -i(vdd)*1e6
if length(ioff) = 1
  let off_ua = ioff
end
echo "off_ua = $&off_ua"
* the deck's CPU time so far, this corner (README, run time)
shell sh $ROOT/benches/cpu_minutes.sh
.endc
.end
