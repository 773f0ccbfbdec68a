vtload: small-signal admittance the vco's VT input presents to the loop filter, AC 100 kHz - 1 GHz at the operating point
* How: the vco (with coil and the tank's two buffers) sits at its DC operating point (tank at its common
* mode, not oscillating), band code 8 (the middle code), VS1..VS3 and IB from the bias block; the
* buffers' IB from the bias's IVR1 and IVR2, as in eupsa_pll (RV-6). VT is an AC source at VT = 0.4, 0.85
* and 1.3 V; Y = I/V into VT. c_vt_pf = Im(Y)/omega at 5 MHz (at VT = 0.85);
* rb_pole_mhz = frequency where Im(Y)/omega has fallen to half its 5 MHz value: the R_b (C_c + C_var) pole
* of the slices (for one R-C branch this is also where Re(Y) reaches half its high-frequency value).
* The large-signal average C_var in oscillation differs from this small-signal C_var; the MIM part
* (C_c, ~5/6 of the total) does not.

* ---- include: none (signoff supplies the models and the cells)

* ---- options
.options method=trap

* ---- parameters
.param vtmid=0.85

* ---- sources
vdd VDD 0 {vdd}
vddo VDDO 0 {vdd}
ven EN 0 {vdd}
vvt VT 0 dc {vtmid} ac 1
vb3 B3 0 {vdd}
vb2 B2 0 0
vb1 B1 0 0
vb0 B0 0 0

* ---- DUT
xbias VDD 0 EN igm1 igm2 IB igm4 iba ibb ivr3 ivr4 ivr5 ivr6 ivr7 VMID VS1 VS2 VS3 bias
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
xbufa VDD 0 TP TN oap oan iba cml_buf_a
xbufb VDD 0 TP TN obp obn ibb cml_buf_b
cloa oap 0 70f
clob oan 0 70f
clbb obp 0 70f
clbn obn 0 70f

* ---- probes: I(vvt) only

* ---- control
.control
set num_threads=1
option method=trap
let nfail = 0
let cv = vector(3)
let fpv = vector(3)
let j = 0
while j < 3
  let vtv = 0.4 + 0.45*j
  set svt = "$&vtv"
  alter vvt dc = $svt
  ac dec 40 100k 1G
  let y = -i(vvt)/v(VT)
  let cfr = imag(y)/(2*pi*real(frequency))
  let c5 = -1
  meas ac c5 find cfr at=5e6 > /dev/null
  let fp = -1
  if c5 > 0
    let chalf = c5/2
    set sch = "$&chalf"
    meas ac fp when cfr=$sch > /dev/null
  end
  let ok = 1
  if c5 <= 0
    let ok = 0
  end
  if fp <= 0
    let ok = 0
  end
  set sc = "$&c5"
  set sf = "$&fp"
  set sok = "$&ok"
  setplot const
  let cv[j] = $sc*1e12
  let fpv[j] = $sf/1e6
  if $sok < 1
    let nfail = nfail + 1
  end
  let j = j + 1
  destroy all
end
let cmid = cv[1]
let clo = cv[0]
let chi = cv[2]
let fmid = fpv[1]
let flo = fpv[0]
let fhi = fpv[2]
if nfail > 0
  let cmid = 999
  let fmid = 0
end
echo "meas_failures = $&nfail"
echo "c_vt_pf = $&cmid"
echo "rb_pole_mhz = $&fmid"
echo "c_vt_vt04_pf = $&clo"
echo "c_vt_vt13_pf = $&chi"
echo "rb_pole_vt04_mhz = $&flo"
echo "rb_pole_vt13_mhz = $&fhi"
* the deck's CPU time so far, this corner (README, run time)
shell sh $ROOT/benches/cpu_minutes.sh
.endc
.end
