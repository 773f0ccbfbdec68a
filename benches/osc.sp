osc: vco + coil + buffers A and B + bias; f, amplitude, common mode, K_v, bank stress over 16 bands x VT 0.4/0.85/1.3 V, and the band coverage margin, from one transient a point
* How: bank code and VT altered in a .control loop; each point starts from the DC point with a short differential
* kick and is measured after a wait, twait = 10 ns for a band point, twaitkv = 50 ns for a K_v point (printed as
* settle_wait_ns, settle_wait_kv_ns; why these: docs/vco.md, "The osc deck's waits"). f = 8 / (t_rise9 - t_rise1)
* from interpolated rising zero crossings of TP - TN, 50 steps a cycle at 1.03 x the band's top; amplitude, common
* mode, power, the gates' offset from VT (gate_settle_max_mv) and bank stress (largest |V_GD|, |V_GS|, |V_DS| of a
* bank switch) over the same 8 cycles. Band code k = 8 B3 + 4 B2 + 2 B1 + B0, f FALLS as k rises;
* f_bNN_lo/mid/hi_ghz are band NN at VT = 0.4 / 0.85 / 1.3 V. K_v: six points VT = 0.5 .. 1.2 V in the band whose
* 0.85 V frequency is nearest 4.6875 GHz, five secants; amp_creep_kv_pct: how far their amplitude at 10 ns lies
* above that at the K_v wait (the band points' amplitudes read that early). amp_band0_v: the lowest band's
* amplitude at 0.85 V. margin_mhz: least of 4650 - fmin, fmax - 4880, overlap_min_mhz - 20 (MHz; signoff/vco.toml's
* row). A point without its crossings counts in meas_failures and fails every range figure. With the ngspice
* variable osc_band_edges (vco.toml's [spice] init) only the 32 band ends run. Bias, coil and buffers come from
* circuits/ (eupsa.toml lists them as cells and puts in its own copies); VS2 and IGM3 feed the vco, IVR1 and IVR2
* buffers A and B, as in eupsa_pll (RV-6); FAST = 0.

* ---- include: the cells around the core (signoff supplies the models and the vco)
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
vddo VDDO 0 {vdd}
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
xdut VDDO 0 TP TN VT B3 B2 B1 B0 IB VS1 VS2 VS3 0 vco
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
* reltol 3e-3 saves ~14 % of the run; it moves f by ~0.1 MHz
option reltol=3e-3
* keep only what is measured, and only from the settling wait on: a third of the run time
save v(TP) v(TN) i(vddo) i(vib) v(vdd) v(xdut.g1p) v(xdut.g1n) v(xdut.g3p) v(xdut.g3n) v(xdut.a0) v(xdut.c0) v(xdut.a1) v(xdut.c1) v(xdut.a2) v(xdut.c2) v(xdut.a3) v(xdut.c3)
op
let vddv = v(vdd)
let ibv = i(vib)
set vdds = "$&vddv"
set ibs = "$&ibv"
setplot const
let vddc = $vdds
let ibias = $ibs
let fres = vector(48)*0
let ares = vector(48)*0
let cres = vector(48)*0
let pres = vector(48)*0
let kvf = vector(6)*0
let nfail = 0
let rf = 1.05
let spcmin = 1000
let smaxall = 0
let smaxband = -1
let smaxvt = -1
let gsetmax = 0
let creepmax = -99
let twait = 10e-9
let twaitkv = 50e-9
* osc_band_edges (signoff/vco.toml's [spice] init): the 32 band ends alone
let edges = 0
if $?osc_band_edges
  let edges = 1
end
let nlast = 54 - 6*edges
let npt = 0
* --- 16 bands x 3 VT, then 6 VT points in the K_v band (index 48..53)
while npt < nlast
  let dopt = 1
  if npt < 48
    let band = floor(npt/3)
    let vtv = 0.4 + 0.45*(npt - 3*band)
    if edges > 0
      if npt - 3*band eq 1
        let dopt = 0
      end
    end
  else
    let vtv = 0.5 + 0.14*(npt - 48)
  end
  if dopt > 0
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
    let tw = twait
    if npt > 47
      let tw = twaitkv
    end
    let ts = tw + 9/(0.92*(fe - 0.25)*1e9)
    let tsave = tw - 0.05e-9
    if npt > 47
      * a K_v point keeps its waveform from the band points' wait on, for amp_creep_kv_pct
      let tsave = twait - 0.05e-9
    end
    set stm = "$&tm"
    set sts = "$&ts"
    set stsv = "$&tsave"
    tran $stm $sts $stsv $stm
    let vd = v(TP) - v(TN)
    let vc = (v(TP) + v(TN))/2
    let pw = -i(vddo)*vddc*1000
    let ta = -1
    let tb = -1
    let gm1 = (v(xdut.g1p) + v(xdut.g1n))/2
    let gm3 = (v(xdut.g3p) + v(xdut.g3n))/2
    let a10 = 1
    if npt > 47
      * amplitude over 8 cycles from the band points' wait (10 ns), against the K_v wait's below
      let a10 = 0
      set stw0 = "$&twait"
      meas tran ta when vd=0 rise=1 td=$stw0 > /dev/null
      meas tran tb when vd=0 rise=9 td=$stw0 > /dev/null
      if ta > 0
        if tb > ta
          set sta = "$&ta"
          set stb = "$&tb"
          let vmx = -9
          let vmn = 9
          meas tran vmx max vd from=$sta to=$stb > /dev/null
          meas tran vmn min vd from=$sta to=$stb > /dev/null
          let a10 = (vmx - vmn)/2
        end
      end
      let ta = -1
      let tb = -1
    end
    set stw = "$&tw"
    meas tran ta when vd=0 rise=1 td=$stw > /dev/null
    meas tran tb when vd=0 rise=9 td=$stw > /dev/null
    let ok = 0
    if ta > 0
      if tb > ta
        let ok = 1
      end
    end
    if ok > 0
      set sta = "$&ta"
      set stb = "$&tb"
      let vmx = -9
      let vmn = 9
      let cm = -1
      let pa = -1
      meas tran vmx max vd from=$sta to=$stb > /dev/null
      meas tran vmn min vd from=$sta to=$stb > /dev/null
      meas tran cm avg vc from=$sta to=$stb > /dev/null
      meas tran pa avg pw from=$sta to=$stb > /dev/null
      let ga1 = -9
      let ga3 = -9
      meas tran ga1 avg gm1 from=$sta to=$stb > /dev/null
      meas tran ga3 avg gm3 from=$sta to=$stb > /dev/null
      let gset = 1000*abs(ga1 - vtv)
      if abs(ga3 - vtv)*1000 > gset
        let gset = 1000*abs(ga3 - vtv)
      end
      * bank stress: each switch's gate is its bit (0 or VDD), drain/source its two inner nodes
      let vbit = vector(4)
      let vbit[0] = v0
      let vbit[1] = v1
      let vbit[2] = v2
      let vbit[3] = v3
      let smx = -1
      let k = 0
      while k < 4
        set kk = "$&k"
        let gv = vbit[k]
        let sgd = abs(v(xdut.a{$kk}) - gv)
        let sgs = abs(v(xdut.c{$kk}) - gv)
        let sds = abs(v(xdut.a{$kk}) - v(xdut.c{$kk}))
        let q1 = -1
        let q2 = -1
        let q3 = -1
        meas tran q1 max sgd from=$sta to=$stb > /dev/null
        meas tran q2 max sgs from=$sta to=$stb > /dev/null
        meas tran q3 max sds from=$sta to=$stb > /dev/null
        if q1 < 0
          let ok = 0
        end
        if q2 < 0
          let ok = 0
        end
        if q3 < 0
          let ok = 0
        end
        if q1 > smx
          let smx = q1
        end
        if q2 > smx
          let smx = q2
        end
        if q3 > smx
          let smx = q3
        end
        let k = k + 1
      end
      let fx = 8/(tb - ta)/1e9
      let spc = 1/(fx*1e9*tm)
      let ax = (vmx - vmn)/2
      if cm < 0
        let ok = 0
      end
      if pa < 0
        let ok = 0
      end
    end
    if a10 <= 0
      let ok = 0
    end
    let creep = 0
    if ok > 0
      let creep = (a10/ax - 1)*100
    end
    if ok < 1
      let spc = 0
      let fx = 0
      let ax = 0
      let cm = 0
      let pa = 0
      let smx = 0
      let gset = 0
    end
    set sf = "$&fx"
    set sa = "$&ax"
    set sc = "$&cm"
    set sp = "$&pa"
    set sok = "$&ok"
    set sspc = "$&spc"
    set ssmx = "$&smx"
    set sgset = "$&gset"
    set screep = "$&creep"
    set sbnd = "$&band"
    setplot const
    if $ssmx > smaxall
      let smaxall = $ssmx
      let smaxband = $sbnd
      let smaxvt = $svt
    end
    if $sgset > gsetmax
      let gsetmax = $sgset
    end
    if $sok < 1
      let nfail = nfail + 1
    else
      if $sspc < spcmin
        let spcmin = $sspc
      end
    end
    if npt eq 0
      * corner shift from band 0 at VT = 0.4 (5.15 GHz at tt); stays 1.05 if it failed
      if $sf > 1
        let rf = $sf/5.15
      end
    end
    if npt < 48
      let fres[npt] = $sf
      let ares[npt] = $sa
      let cres[npt] = $sc
      let pres[npt] = $sp
    else
      let kvf[npt - 48] = $sf
      if $screep > creepmax
        let creepmax = $screep
      end
    end
    destroy all
  end
  let npt = npt + 1
  * after the 48 band points choose the K_v band: VT = 0.85 frequency nearest 4.6875 GHz
  if npt eq 48
    let band = 0
    let bestd = 99
    let k = 0
    while k < 16
      let fm = fres[3*k + 1]
      let dd = abs(fm - 4.6875)
      if dd < bestd
        let bestd = dd
        let band = k
      end
      let k = k + 1
    end
    let kvband = band
  end
end

* --- figures (with osc_band_edges the VT = 0.85 V points and K_v are not run, and their figures not printed)
let flo = vector(16)
let fhi = vector(16)
let k = 0
while k < 16
  let fa = fres[3*k]
  let fb = fres[3*k + 1]
  let fc = fres[3*k + 2]
  if edges > 0
    let fb = fa
  end
  let lo = fa
  let hi = fa
  if fb < lo
    let lo = fb
  end
  if fc < lo
    let lo = fc
  end
  if fb > hi
    let hi = fb
  end
  if fc > hi
    let hi = fc
  end
  let flo[k] = lo
  let fhi[k] = hi
  let k = k + 1
end
let fmin = vecmin(flo)
let fmax = vecmax(fhi)
let fine = (fhi - flo)*1000
let finemin = vecmin(fine)
let ovmin = 1e9
let k = 0
while k < 15
  let ohi = fhi[k]
  let olo = flo[k]
  let nhi = fhi[k + 1]
  let nlo = flo[k + 1]
  if nhi < ohi
    let ohi = nhi
  end
  if nlo > olo
    let olo = nlo
  end
  let ov = (ohi - olo)*1000
  if ov < ovmin
    let ovmin = ov
  end
  let k = k + 1
end
let ampmin = vecmin(ares)
* lowest-frequency band: the band whose lowest frequency is least
let kl = 0
let k = 0
while k < 16
  if flo[k] < flo[kl]
    let kl = k
  end
  let k = k + 1
end
let ampb0 = ares[3*kl + 1]
let vcm = cres[3*kvband + 1]
let pmid = pres[3*kvband + 1]
* K_v secants over 0.5 .. 1.2 V (centres 0.57 .. 1.13); the middle one is centred at 0.85 V
let kvs = vector(5)
let k = 0
while k < 5
  let kvs[k] = abs(kvf[k] - kvf[k + 1])*1000/0.14
  let k = k + 1
end
let kvmid = kvs[2]
let kvspread = 999
if edges < 1
  let kvspread = (vecmax(kvs) - vecmin(kvs))/mean(kvs)*100
end
let ibua = ibias*1e6
if ibua < 10
  let nfail = nfail + 1
end
if nfail > 0
  * a missing measure fails every range figure
  let fmin = 99
  let fmax = 0
  let ovmin = -999
  let finemin = -999
  let ampmin = 0
  let ampb0 = 0
  let kvspread = 999
  let smaxall = 99
  let gsetmax = 999
end
* signoff/vco.toml's row: the band coverage margin (MHz)
let mg = 4650 - fmin*1000
if fmax*1000 - 4880 < mg
  let mg = fmax*1000 - 4880
end
if ovmin - 20 < mg
  let mg = ovmin - 20
end
let twns = twait*1e9
let twkvns = twaitkv*1e9
echo "meas_failures = $&nfail"
echo "fmin_ghz = $&fmin"
echo "fmax_ghz = $&fmax"
echo "overlap_min_mhz = $&ovmin"
echo "margin_mhz = $&mg"
echo "fine_min_mhz = $&finemin"
echo "ib_vco_ua = $&ibua"
echo "steps_per_cycle_min = $&spcmin"
echo "settle_wait_ns = $&twns"
echo "gate_settle_max_mv = $&gsetmax"
if edges < 1
  echo "amp_min_v = $&ampmin"
  echo "bank_stress_max_v = $&smaxall"
  echo "bank_stress_band = $&smaxband"
  echo "bank_stress_vt_v = $&smaxvt"
  echo "amp_band0_v = $&ampb0"
  echo "vcm_v = $&vcm"
  echo "kv_band = $&kvband"
  echo "kv_mid_mhzv = $&kvmid"
  echo "kv_spread_pct = $&kvspread"
  echo "power_mw = $&pmid"
  echo "settle_wait_kv_ns = $&twkvns"
  echo "amp_creep_kv_pct = $&creepmax"
end
let k = 0
while k < 16
  let a = fres[3*k]
  let b = fres[3*k + 1]
  let c = fres[3*k + 2]
  let am = ares[3*k + 1]
  set bn = "$&k"
  if k < 10
    set bn = "0$bn"
  end
  echo "f_b{$bn}_lo_ghz = $&a"
  echo "f_b{$bn}_hi_ghz = $&c"
  if edges < 1
    echo "f_b{$bn}_mid_ghz = $&b"
    echo "amp_b{$bn}_v = $&am"
  end
  let k = k + 1
end
if edges < 1
  let k = 0
  while k < 5
    let kx = kvs[k]
    set bn = "$&k"
    echo "kv_s{$bn}_mhzv = $&kx"
    let k = k + 1
  end
end
* the deck's CPU time so far, this corner (README, run time)
shell sh $ROOT/benches/cpu_minutes.sh
.endc
.end
