pulser: PULSE width (50 % crossings) and delay after REF's fall on the last of 160 periods, each period's width from PULSE's area and the loop's settling time from the op (VC at VSS), REF from ref_buf on a 156.25 MHz square, IB = IGM2 from the bias cell; pulser power
* include: nothing (signoff supplies the models and the cells)
* options
.options method=trap
* parameters
.param fref=156.25e6 tref={1/fref}
.csparam tref={tref}
* np: periods simulated; the row's width is read on the last
.param np=160
.csparam np={np}
* sources
vdd VDD 0 {vdd}
vddb VDDB 0 {vdd}
* the reference: 100 ps edges into ref_buf, which gives REF the edges the pulser sees in the loop
vin RIN 0 pulse({vdd} 0 {tref/2} 100p 100p {tref/2-100p} {tref})
* DUT: the bias cell (EN on, its own supply) feeds IGM2 to the pulser as in the loop; its other
* outputs sink into VSS
xbias VDDB 0 VDDB IGM1 IGM2 IGM3 IGM4 IVR1 IVR2 IVR3 IVR4 IVR5 IVR6 IVR7 VMID VS1 VS2 VS3 bias
vib IGM2 IB 0
vgo1 IGM1 0 0
vgo3 IGM3 0 0
vgo4 IGM4 0 0
vvo1 IVR1 0 0
vvo2 IVR2 0 0
vvo3 IVR3 0 0
vvo4 IVR4 0 0
vvo5 IVR5 0 0
vvo6 IVR6 0 0
vvo7 IVR7 0 0
xref VDDB 0 RIN REF REFB REFBE ref_buf
xdut VDD 0 REF PULSE IB pulser
* loads: the sscp's switch gates on PULSE; the sampler and dummy gates on REF and REFB
cl PULSE 0 20f
cs1 REF 0 30f
cs2 REFB 0 30f
* probes
.save v(VDD) v(REF) v(PULSE) v(xdut.vc) i(vdd) i(vib)
* control
.control
set num_threads=1
option method=trap
op
let ib_ua = i(vib)*1e6
let vc_op_v = v(xdut.vc)
print ib_ua vc_op_v
let tstop = np*tref
tran 10p $&tstop 0 10p
* each period's width from PULSE's area: VDD w = the integral of PULSE over the period (a
* trapezoid's area over its height is its width at half height); period k spans [k T, (k+1) T]
let wk = vector(np)
let vdd0 = v(vdd)[0]
let k = 0
while k < np
  let ta = k*tref
  let tb = (k+1)*tref
  meas tran ak integ v(pulse) from=$&ta to=$&tb
  let wk[k] = ak/vdd0*1e12
  let k = k + 1
end
let width_first_ps = wk[0]
let width_area_ps = wk[np-1]
* settling: the end of the last period whose width is more than 1 % from the last period's
let settle_ns = -1
if width_area_ps > 0
  let bad = abs(wk/width_area_ps - 1) gt 0.01
  let kb = vecmax(bad*(vector(np)+1))
  let settle_ns = kb*tref*1e9
end
print width_first_ps width_area_ps settle_ns
* the row's width and delay in the last period: PULSE's first rise at VDD/2 after tm = (np-1) T + 1 ns
* to its first fall after tm, and REF's first fall after tm to PULSE's rise (each a trig/targ pair,
* so the difference keeps full precision); each is preset to -1, so one that did not run reads -1
let th = vdd0/2
let tm = (np-1)*tref + 1e-9
let wd = -1
let dl = -1
meas tran wd trig v(pulse) val=$&th rise=1 td=$&tm targ v(pulse) val=$&th fall=1 td=$&tm
meas tran dl trig v(ref) val=$&th fall=1 td=$&tm targ v(pulse) val=$&th rise=1 td=$&tm
let width_ps = -1
let delay_ps = -1
if wd > 0
  if dl > 0
    let width_ps = wd*1e12
    let delay_ps = dl*1e12
  end
end
print width_ps delay_ps
* VC at the end (the loop's control, for the record)
let tend = np*tref
meas tran vc_end_v find v(xdut.vc) at=$&tend
print vc_end_v
* supply power over the last five periods
let power_mw = -1
let tp0 = tend - 5*tref
meas tran iavg avg i(vdd) from=$&tp0 to=$&tend
let power_mw = -iavg*vdd0*1e3
print power_mw
* the deck's CPU time so far, this corner (README, run time)
shell sh $ROOT/benches/cpu_minutes.sh
.endc
.end
