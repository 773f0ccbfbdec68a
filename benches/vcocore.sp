vcocore: the drawn vco core (extracted) + coil pi model + buffers A and B + bias block; f of all 16 bands at VT 0.4 and 1.3 V from zero crossings of one transient a point; band coverage margin
* How: the osc deck's hook-up, start and frequency measure, at two VT points a band. One transient a point
* (bank code and VT altered in a .control loop): the tank starts from a short differential current kick and
* runs twait (printed as settle_wait_ns) before it is measured; then f = 8 / (t_rise9 - t_rise1) from
* interpolated rising zero crossings of TP - TN. Step 50 a cycle at 1.03 x the band's top (the osc deck's rule).
* Band code k = 8 B3 + 4 B2 + 2 B1 + B0; a 1 puts the bit's capacitor in, so f FALLS as k rises (code 0 =
* highest band, 15 = lowest), and within a band f falls as VT rises:
*   f<k>_hi_mhz  band k at VT = 0.4 V (its high end);  f<k>_lo_mhz  band k at VT = 1.3 V (its low end)
*   fmin_mhz, fmax_mhz   least and greatest of the 32 points
*   overlap_min_mhz      least over k = 0..14 of f<k+1>_hi - f<k>_lo: how far adjacent bands overlap
*   margin_mhz           least of (4650 - fmin_mhz), (fmax_mhz - 4880), (overlap_min_mhz - 20): the row
* A point whose crossings are not found counts in meas_failures, prints 0 as its frequency, and forces
* fmin_mhz, fmax_mhz, overlap_min_mhz and margin_mhz to failing values (the bench's may_fail lists ta, tb).
* Names: _hi and _lo are the band's high and low FREQUENCY ends (the osc deck's f_bNN_lo/hi name the VT ends).
* Settling wait: twait = 8 ns in place of the osc deck's 10 ns. The frequency still falls after the start (the
* varactor gates, R_b C ~3-4 ns, and the slices' levels VS1X, VS3X, 35 - 75 ns): at 8 ns every one of the 32
* points lies within 0.53 MHz (tt) and 0.85 MHz (ss -40 C) of its value at 10 ns, at 6 ns within 1.21 and
* 2.14 MHz, at 7 ns within 0.83 and 1.43 MHz; both waits read high against the value at 30 ns (10 ns: by 1.86
* and 2.65 MHz; 8 ns: by 2.39 and 3.47 MHz), and the value still falls 0.6 - 0.9 MHz from 20 to 30 ns. Shown
* by one run a corner of a copy of this deck that runs each point for 30 ns and reads the window from 4, 5, 6,
* 7, 8, 10, 15, 20 and 30 ns (`signoff sim -j 1 ... --corner tt_27C_1v80,ss_n40C_1v71 --schematic`, the
* circuits of commit 89ef776). Its 10 ns values equal the osc deck's to the 10 kHz that it prints.
* Run time (user CPU of `signoff sim -j 1 --schematic`, one ngspice thread, two runs at once on the shared
* machine): 1.80 min at tt, 2.03 min at ss -40 C, 2.01 min at ss 125 C (the osc deck: 8.4 - 8.8 min there).
* Against the osc deck (10 ns) every point reads 0.2 - 0.9 MHz higher, overlap_min_mhz within 0.2 MHz.
* VS1..VS3 come from the bias block as in eupsa_pll; IGM3 (constant-gm) feeds the vco's IB, IVR1 and IVR2
* (V/R) feed buffers A and B (RV-6); FAST = 0 (the tail filter in place, as in lock).

* ---- include: the cells around the core, which signoff/vco.toml does not list (signoff supplies the
* models and the drawn vco)
.include "$ROOT/circuits/bias.spice"
.include "$ROOT/circuits/coil.spice"
.include "$ROOT/circuits/cml_buf_a.spice"
.include "$ROOT/circuits/cml_buf_b.spice"

* ---- options
.options method=trap reltol=3e-3

* ---- parameters
.param vtmid=0.85

* ---- sources
vdd VDD 0 {vdd}
ven EN 0 {vdd}
vvt VT 0 {vtmid}
vb3 B3 0 0
vb2 B2 0 0
vb1 B1 0 0
vb0 B0 0 0

* ---- DUT
* bias: IGM3 -> vco IB through a 0 V probe, IVR1 -> buffer A, IVR2 -> buffer B; the other outputs end in 30 kohm loads
xbias VDD 0 EN igm1 igm2 igm3 igm4 iba ibb ivr3 ivr4 ivr5 ivr6 ivr7 VMID VS1 VS2 VS3 bias
vib igm3 IB 0
rtg1 igm1 0 30k ; termination: 25 uA into 30 kohm (0.75 V, a diode's level), cheaper than a diode in the transient
rtg2 igm2 0 30k ; termination
rtv4 ivr3 0 30k ; termination
rtv5 ivr4 0 30k ; termination
rtv6 ivr5 0 30k ; termination
rtv7 ivr6 0 30k ; termination
rtv8 ivr7 0 30k ; termination
rtv9 igm4 0 30k ; termination
* the drawn core (signoff simulates its extraction), FAST = 0; the coil's pi model outside it
xdut VDD 0 TP TN VT B3 B2 B1 B0 IB VS1 VS2 VS3 0 vco
xcoil TP TN 0 coil
* the tank's two loads as in the loop; their outputs carry the sampler's / divider's ~70 fF a side
xbufa VDD 0 TP TN oap oan iba cml_buf_a
xbufb VDD 0 TP TN obp obn ibb cml_buf_b
cloa oap 0 70f
clob oan 0 70f
clbb obp 0 70f
clbn obn 0 70f

* ---- probes: a 0.2 pC differential kick at t = 0 starts the tank (an .ic on the tank hangs this ngspice)
ikick TP TN pulse(0 2m 0 20p 20p 100p 1)

* ---- control
.control
set num_threads=1
option method=trap
* reltol 3e-3 saves ~14 % of the run; it moves f by ~0.1 MHz (osc deck)
option reltol=3e-3
* keep only what is measured, and only from the settling wait on
save v(TP) v(TN) v(vdd) i(vib)
op
let vddv = v(vdd)
let ibv = i(vib)
set vdds = "$&vddv"
set ibs = "$&ibv"
setplot const
let vddc = $vdds
let ibias = $ibs
* fres[2k] = band k at VT = 0.4, fres[2k + 1] = band k at VT = 1.3 (MHz; 0 where not measured)
let fres = vector(32)*0
let nfail = 0
let rf = 1.05
let spcmin = 1000
let twait = 8e-9
let npt = 0
while npt < 32
  let band = floor(npt/2)
  let vtv = 0.4 + 0.9*(npt - 2*band)
  let v3 = vddc*floor(band/8)
  let v2 = vddc*(floor(band/4) - 2*floor(band/8))
  let v1 = vddc*(floor(band/2) - 2*floor(band/4))
  let v0 = vddc*(band - 2*floor(band/2))
  set s3 = "$&v3"
  set s2 = "$&v2"
  set s1 = "$&v1"
  set s0 = "$&v0"
  set svt = "$&vtv"
  alter vb3 dc = $s3
  alter vb2 dc = $s2
  alter vb1 dc = $s1
  alter vb0 dc = $s0
  alter vvt dc = $svt
  * step: 50 a cycle at 1.03 x this band's top (5.18 GHz - 43 MHz a code at tt, times rf, the corner's
  * shift measured on the first point); stop: twait + 9 cycles at 0.92 x its bottom (-150 MHz over VT)
  let fe = rf*(5.18 - 0.043*band)
  let tm = 1/(50*1.03*fe*1e9)
  let ts = twait + 9/(0.92*(fe - 0.25)*1e9)
  let tsave = twait - 0.05e-9
  set stm = "$&tm"
  set sts = "$&ts"
  set stsv = "$&tsave"
  set stw = "$&twait"
  tran $stm $sts $stsv $stm
  let vd = v(TP) - v(TN)
  let ta = -1
  let tb = -1
  meas tran ta when vd=0 rise=1 td=$stw > /dev/null
  meas tran tb when vd=0 rise=9 td=$stw > /dev/null
  let ok = 0
  let fx = 0
  let spc = 0
  if ta > 0
    if tb > ta
      let ok = 1
      let fx = 8/(tb - ta)/1e6
      let spc = 1/(fx*1e6*tm)
    end
  end
  set sf = "$&fx"
  set sok = "$&ok"
  set sspc = "$&spc"
  setplot const
  if $sok < 1
    let nfail = nfail + 1
  else
    if $sspc < spcmin
      let spcmin = $sspc
    end
  end
  if npt eq 0
    * corner shift from band 0 at VT = 0.4 (5150 MHz at tt); stays 1.05 if it failed
    if $sf > 1000
      let rf = $sf/5150
    end
  end
  let fres[npt] = $sf
  let npt = npt + 1
  destroy all
end

* --- figures
let fhi = vector(16)
let flo = vector(16)
let k = 0
while k < 16
  let fhi[k] = fres[2*k]
  let flo[k] = fres[2*k + 1]
  let k = k + 1
end
let fmin = vecmin(fres)
let fmax = vecmax(fres)
let ovmin = 1e9
let k = 0
while k < 15
  let ov = fhi[k + 1] - flo[k]
  if ov < ovmin
    let ovmin = ov
  end
  let k = k + 1
end
let mg = 4650 - fmin
if fmax - 4880 < mg
  let mg = fmax - 4880
end
if ovmin - 20 < mg
  let mg = ovmin - 20
end
let ibua = ibias*1e6
if ibua < 10
  * the bias did not start: every point is void
  let nfail = nfail + 1
end
if nfail > 0
  * a missing point fails every range figure and the margin
  let fmin = 99999
  let fmax = 0
  let ovmin = -9999
  let mg = -9999
  let spcmin = 0
end
let twns = twait*1e9
echo "meas_failures = $&nfail"
echo "fmin_mhz = $&fmin"
echo "fmax_mhz = $&fmax"
echo "overlap_min_mhz = $&ovmin"
echo "margin_mhz = $&mg"
echo "ib_vco_ua = $&ibua"
echo "steps_per_cycle_min = $&spcmin"
echo "settle_wait_ns = $&twns"
let k = 0
while k < 16
  let a = fhi[k]
  let b = flo[k]
  set bn = "$&k"
  echo "f{$bn}_hi_mhz = $&a"
  echo "f{$bn}_lo_mhz = $&b"
  let k = k + 1
end
.endc
.end
