pulser: PULSE width and delay after REF's fall, 156.25 MHz REF with sharp edges, IB = 25 uA, measured on the 6th period
* include: nothing (signoff supplies the models and the cells)
* options
.options method=trap
* parameters
.param fref=156.25e6 tref={1/fref}
* sources
vdd VDD 0 {vdd}
iib VDD IB 25u
vref REF 0 pulse({vdd} 0 {tref/2} 20p 20p {tref/2-20p} {tref})
* DUT
xdut VDD 0 REF PULSE IB pulser
* probes: the sscp's switch gates
cl PULSE 0 20f
.save v(VDD) v(REF) v(PULSE) i(vdd)
* control
.control
set num_threads=1
option method=trap
tran 1p 40n 0 2p
let vr = v(ref)
let vp = v(pulse)
let iv = i(vdd)
let vs = v(vdd)
linearize vr vp iv vs
let n = length(vp)
let th = vs[0]/2
let tt = time
let big = 1
* REF's fall in the 6th period at 35.2 ns, PULSE's rise and fall after it: first crossing of each
* after 35 ns, as the least index whose step crosses, interpolated
let y0 = vr[0,n-2]
let y1 = vr[1,n-1]
let t0 = tt[0,n-2]
let t1 = tt[1,n-1]
let ix = vector(n-1)
let m = (y0 ge th) * (y1 lt th) * (t0 ge 35e-9)
let k = vecmin(ix*m + 1e9*(1-m))
let tref_fall = -1
if k < n - 1
  let tref_fall = t0[k] + (t1[k]-t0[k])*(y0[k]-th)/(y0[k]-y1[k])
end
let y0 = vp[0,n-2]
let y1 = vp[1,n-1]
let m = (y0 lt th) * (y1 ge th) * (t0 ge 35e-9)
let k = vecmin(ix*m + 1e9*(1-m))
let tp_rise = -1
if k < n - 1
  let tp_rise = t0[k] + (t1[k]-t0[k])*(th-y0[k])/(y1[k]-y0[k])
end
let m = (y0 ge th) * (y1 lt th) * (t0 ge 35e-9)
let k = vecmin(ix*m + 1e9*(1-m))
let tp_fall = -1
if k < n - 1
  let tp_fall = t0[k] + (t1[k]-t0[k])*(y0[k]-th)/(y0[k]-y1[k])
end
let width_ps = -1
let delay_ps = -1
if tref_fall > 0
  if tp_rise > tref_fall
    if tp_fall > tp_rise
      let width_ps = (tp_fall - tp_rise)*1e12
      let delay_ps = (tp_rise - tref_fall)*1e12
    end
  end
end
print width_ps delay_ps
* supply power over the last five periods
let power_mw = -mean(iv[8000,39999])*vs[0]*1e3
print power_mw
.endc
.end
