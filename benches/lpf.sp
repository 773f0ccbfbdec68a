lpf: loop filter and its preset level - R, C1, C2 from the admittance at VT (PRESET = 0) at 1 MHz and 1 GHz; settling of VT and C1 to 1 mV of the vpre cell's level from 0 V and from 1.3 V beside a running bias cell, whose IVR currents' largest droop is read while PRESET is high; the step of VT and C1 when PRESET falls (100 ps and 1 ns edges); the preset switches' off leakage
* C2 = Im(Y)/w at 1 GHz (C1's branch adds C1/(1 + (w R C1)^2) < 0.01 fF there); at 1 MHz the rest,
* Y - jwC2 = 1/(R + 1/(jwC1)), gives R and C1 exactly.
* Preset: two vpre + lpf pairs, VT and C1's plate n1 at 0 V and at 1.3 V (.ic), each VT loaded by the
* oscillator's varactor branch at its largest (5.3 pF through 680 Ohm, vtload deck); PRESET rises at tp
* and falls at tr, 1200 ns later (the logic holds it at least T_PRESET, 1011 ns): in 100 ps on the pair
* from 0 V (a flop's edge), in 1 ns on the pair from 1.3 V (a slow top-level wire).
* preset_settle_ns: the larger over both starts of the last time before tr that VT or n1 lies more than
* 1 mV from VPRE's value 1 ns before tr, from PRESET's rise (99999 if either is out in that last ns).
* preset_tau_ns: n1's final time constant from 0 V (its error from 10 mV to 1 mV over ln 10), the figure
* model/loop.py's Plant uses. ivr_droop_pct: the largest |I/I0 - 1| of IVR1..IVR7 from PRESET's rise to
* the end (release included), I0 each one's value 1 ns before the rise; every bias output sinks into an
* nfet diode (w=2 l=1), as the blocks load them. vpre_vmid_mv: the level 1 ns before tr less the bias's
* VMID; vpre_ma: the vpre cell's supply current then.
* Release: vt_release_mv, n1_release_mv (100 ps) and vt_release_slow_mv, n1_release_slow_mv (1 ns): VT and
* n1 at tr + 300 ns (12 times VT-n1's R C1 C_vt/(C1 + C_vt) of 25 ns) less their values 1 ns before tr,
* sign kept; voided unless VT and n1 agree there within 0.1 mV. release_step_mv: the largest of the four
* in size, sign kept. vt_release_peak_mv: VT's largest excursion in size after either edge (the kick
* before C1 shares it), sign kept.
* preset_leak_na: PRESET = 0, |DC current| into VT held at 0.4 and 1.3 V (both switches, VPRE as vpre holds it).

* ---- include: nothing (signoff supplies the models and the cells)

* ---- options
.options method=trap

* ---- parameters
.param tp=200n tr=1.4u tend=1.71u
.csparam tp={tp} tr={tr} tend={tend}

* ---- sources
vdd VDD 0 {vdd}
ven EN 0 {vdd}
vpst PRE0 0 pwl(0 0 {tp} 0 {tp+100p} {vdd} {tr} {vdd} {tr+100p} 0)
vpsl PRE1 0 pwl(0 0 {tp} 0 {tp+100p} {vdd} {tr} {vdd} {tr+1n} 0)
vpoff PREOFF 0 0
vvt VTA 0 dc 0.85 ac 1
* each vpre cell on its own ammeter
vam0 VDD VDD0 0
vam1 VDD VDD1 0

* ---- DUT: the bias cell; xp0/xl0 from 0 V, xp1/xl1 from 1.3 V (VT free); xpa/xac for the admittance
* and the leakage (VT held by vvt, PRESET = 0)
xbias VDD 0 EN IGM1 IGM2 IGM3 IGM4 IVR1 IVR2 IVR3 IVR4 IVR5 IVR6 IVR7 VMID VS1 VS2 VS3 bias
xp0 VDD0 0 PRE0 VP0 vpre
xl0 VT0 0 PRE0 VP0 lpf
rb0 VT0 VG0 680
cv0 VG0 0 5.3p
xp1 VDD1 0 PRE1 VP1 vpre
xl1 VT1 0 PRE1 VP1 lpf
rb1 VT1 VG1 680
cv1 VG1 0 5.3p
xpa VDD 0 PREOFF VPA vpre
xac VTA 0 PREOFF VPA lpf
.ic v(VT0)=0 v(xl0.n1)=0 v(VG0)=0 v(VT1)=1.3 v(xl1.n1)=1.3 v(VG1)=1.3

* ---- probes: the bias outputs into nfet diodes through 0 V ammeters (IVR1..7 on va1..va7)
va1 IVR1 D1 0
xd1 D1 D1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
va2 IVR2 D2 0
xd2 D2 D2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
va3 IVR3 D3 0
xd3 D3 D3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
va4 IVR4 D4 0
xd4 D4 D4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
va5 IVR5 D5 0
xd5 D5 D5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
va6 IVR6 D6 0
xd6 D6 D6 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
va7 IVR7 D7 0
xd7 D7 D7 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg1 IGM1 IGM1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg2 IGM2 IGM2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg3 IGM3 IGM3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg4 IGM4 IGM4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the varactor slices' source/drain on VS1..VS3 (about 1 pF each, DC-free)
cs1 VS1 0 1p
cs2 VS2 0 1p
cs3 VS3 0 1p

* ---- control
.control
set num_threads=1
option method=trap
* every vector is made here, before the first analysis, so that it lives in the const plot
let r = -1
let c1 = -1
let c2 = -1
let leak = 1
let g = 0
let b = 0
let w = 0
* C2 from 1 GHz
ac lin 1 1e9 1e9
let w = 2*pi*1e9
let c2 = imag(-i(vvt))/w
* R and C1 from 1 MHz
ac lin 1 1e6 1e6
let w = 2*pi*1e6
let g = real(-i(vvt))
let b = imag(-i(vvt)) - w*c2
let r = g/(g^2 + b^2)
let c1 = (g^2 + b^2)/(w*b)
* ---- preset and its release
tran 0.2n $&tend 0 0.2n
let n = length(time)
let ok = 1
if time[n-1] < tend - 1n
  let ok = 0
end
* the levels, VT and n1 1 ns before the release (..b) and 300 ns after it (..a); -99 marks a failed measure
let tb = tr - 1n
let ta = tr + 300n
set stb = "$&tb"
set sta = "$&ta"
let vf0 = -99
let vf1 = -99
let vmb = -99
let iam = -99
let vt0b = -99
let n10b = -99
let vt1b = -99
let n11b = -99
let vt0a = -99
let n10a = -99
let vt1a = -99
let n11a = -99
meas tran vf0 find v(vp0) at=$stb > /dev/null
meas tran vf1 find v(vp1) at=$stb > /dev/null
meas tran vmb find v(vmid) at=$stb > /dev/null
meas tran iam find i(vam0) at=$stb > /dev/null
meas tran vt0b find v(vt0) at=$stb > /dev/null
meas tran n10b find v(xl0.n1) at=$stb > /dev/null
meas tran vt1b find v(vt1) at=$stb > /dev/null
meas tran n11b find v(xl1.n1) at=$stb > /dev/null
meas tran vt0a find v(vt0) at=$sta > /dev/null
meas tran n10a find v(xl0.n1) at=$sta > /dev/null
meas tran vt1a find v(vt1) at=$sta > /dev/null
meas tran n11a find v(xl1.n1) at=$sta > /dev/null
foreach m vf0 vf1 vmb iam vt0b n10b vt1b n11b vt0a n10a vt1a n11a
  if $m < -90
    echo "measure $m failed"
    let ok = 0
  end
end
* out: 1 where VT or n1 is more than 1 mV from the level, before the release
let pre = time lt tr
let out0 = (((abs(v(vt0) - vf0) gt 1e-3) + (abs(v(xl0.n1) - vf0) gt 1e-3)) gt 0)*pre
let out1 = (((abs(v(vt1) - vf1) gt 1e-3) + (abs(v(xl1.n1) - vf1) gt 1e-3)) gt 0)*pre
let ts0 = (vecmax(time*out0) - tp)*1e9
let ts1 = (vecmax(time*out1) - tp)*1e9
if vecmax(time*out0) > tb
  let ts0 = 99999
end
if vecmax(time*out1) > tb
  let ts1 = 99999
end
if vecmax(out0) < 1
  let ok = 0
end
if vecmax(out1) < 1
  let ok = 0
end
* n1's final time constant from 0 V: its error from 10 mV to 1 mV
let e10 = vecmax(time*((vf0 - v(xl0.n1)) gt 10e-3)*pre)
let e1 = vecmax(time*((vf0 - v(xl0.n1)) gt 1e-3)*pre)
let tau = (e1 - e10)/ln(10)*1e9
if e10 < tp
  let ok = 0
end
* IVR droop: each current against its value 1 ns before PRESET rises
let win = time ge tp
let t0 = tp - 1n
set st0 = "$&t0"
let droop = 0
foreach am va1 va2 va3 va4 va5 va6 va7
  let i0 = -1
  meas tran i0 find i($am) at=$st0 > /dev/null
  if i0 <= 0
    let ok = 0
    let i0 = 1
  end
  let d = vecmax(abs(i($am)/i0 - 1)*win)*100
  if d > droop
    let droop = d
  end
end
let vpre_v = vf0
let vmid_v = vmb
let vpre_vmid_mv = (vf0 - vmb)*1e3
let vpre_ma = iam*1e3
let preset_settle_0v_ns = ts0
let preset_settle_1v3_ns = ts1
let preset_settle_ns = ts0
if ts1 > ts0
  let preset_settle_ns = ts1
end
let preset_tau_ns = tau
let ivr_droop_pct = droop
* release: the settled steps (VT and n1 must agree within 0.1 mV at tr + 300 ns) and VT's kick
let vt_release_mv = (vt0a - vt0b)*1e3
let n1_release_mv = (n10a - n10b)*1e3
let vt_release_slow_mv = (vt1a - vt1b)*1e3
let n1_release_slow_mv = (n11a - n11b)*1e3
let release_step_mv = vt_release_mv
foreach m n1_release_mv vt_release_slow_mv n1_release_slow_mv
  if abs($m) > abs(release_step_mv)
    let release_step_mv = $m
  end
end
let post = time gt tr
let d0 = (v(vt0) - vt0b)*post
let d1 = (v(vt1) - vt1b)*post
let vt_release_peak_mv = vecmax(d0)*1e3
foreach m vecmin(d0) vecmax(d1) vecmin(d1)
  let pk = $m*1e3
  if abs(pk) > abs(vt_release_peak_mv)
    let vt_release_peak_mv = pk
  end
end
let rel_ok = 1
if abs(vt0a - n10a) > 1e-4
  let rel_ok = 0
end
if abs(vt1a - n11a) > 1e-4
  let rel_ok = 0
end
if ok < 1
  echo "a measure failed or a start never left the 1 mV band: figures voided"
  let preset_settle_ns = 99999
  let preset_tau_ns = -1
  let ivr_droop_pct = 1e3
  let rel_ok = 0
end
if rel_ok < 1
  echo "a release step is not settled at tr + 300 ns or a measure failed: release figures voided"
  let vt_release_mv = 99999
  let n1_release_mv = 99999
  let vt_release_slow_mv = 99999
  let n1_release_slow_mv = 99999
  let release_step_mv = 99999
  let vt_release_peak_mv = 99999
end
print preset_settle_0v_ns preset_settle_1v3_ns preset_settle_ns preset_tau_ns ivr_droop_pct
print vpre_v vmid_v vpre_vmid_mv vpre_ma
print vt_release_mv n1_release_mv vt_release_slow_mv n1_release_slow_mv release_step_mv vt_release_peak_mv
* ---- off leakage of the preset switches
dc vvt 0.4 1.3 0.9
let leak = vecmax(abs(i(vvt)))*1e9
let rk = r/1e3
let c1p = c1*1e12
let c2p = c2*1e12
echo "r_kohm = $&rk"
echo "c1_pf = $&c1p"
echo "c2_pf = $&c2p"
echo "preset_leak_na = $&leak"
* the deck's CPU time so far, this corner (README, run time)
shell sh $ROOT/benches/cpu_minutes.sh
.endc
.end
