tailf: the vco's tail-gate filter (settling from the bias's start and after a band change with FAST = 1, FAST's fall, the bias moving with FAST = 0, the pole) and the varactor levels' settling as the tank starts
* How: the bias cell and the vco (with its coil) as in eupsa_pll, the tank held at its common mode by 10 ohm
* across TP - TN (no oscillation: the tail's DC current is the quantity measured, and the run stays short).
* I_tail = the sum of the drain currents of xmt and the band segments xt0..xt3. Reference values from
* operating points: I0 (band 0000), I1 (band 1000), I2 (band 1000 with IB raised by IEXTRA).
* Sequence (the logic's, with the times that matter): VDD on; EN rises at T_EN with FAST = 1 (PRESET high in
* BIAS) and band 0000; at T_EN + 1.024 us (BIAS's end) the band goes to 1000 (bit 3's segment, 24 units: the
* largest gate to join the filter node at once in the search); FAST falls at T_FALL (the FLL's start); IB
* steps up by IEXTRA at T_IB with FAST = 0 (the bias moving in lock).
*   bias_settle_ns: EN rising to I_tail within 1 % of I0 for good (the BIAS state is 1024 ns)
*   band_window_err_pct: mean of (I_tail - I1)/I1 over the first search window, which opens 153.6 ns
*     after the band change and lasts 3.2768 us: the count's error is this times the pushing (0.1 % of
*     3.6 mA is ~0.26 MHz at 73 kHz/uA, 0.03 of a count of 9.2 MHz)
*   band_settle_ns, band_step_pct: the band change to I_tail within 1 % of I1 for good; I_tail's largest
*     departure from I1 after it (the segment gate's charge shared with the filter node and pb)
*   fast_step_pct: I_tail's largest departure from I1 within 300 ns of FAST's fall (the bypass's injection)
*   slow_t90_us: IB's step to I_tail 90 % of the way from I1 to I2 with FAST = 0 (~2.3 R C)
*   tail_en_low_ma: I_tail at the start, EN low (the bias off, IB = 0): the vco's V_GS/R loop holds it on
*   pole_khz / pole_b15_khz: -3 dB of v(pf)/v(pb) with FAST = 0, band 0000 (least gate C) / 1111 (most);
*   pole_fast_mhz: the same with FAST = 1 (the bypass).
* Then the 10 ohm is lifted and the tank kicked (band 1000, VT 0.85 V, FAST = 0, EN high; 160 ns at 5 ps, >= 40
* steps a cycle up to 5 GHz: levels, not frequency): VS1X and VS3X move from their rest levels to the oscillating
* tank's (the slices' channel charge), as at the lock run's start.
*   vs_settle_ns: the end of the last 5 ns window (0 - 120 ns) whose mean of VS1X or VS3X lies more than 0.5 mV
*     from its mean over 120 - 160 ns (0.5 mV on a slice's level is ~30 kHz); vs1x_shift_mv, vs3x_shift_mv:
*     oscillating less rest level; vs1x_ripple_mv, vs3x_ripple_mv: peak to peak over 150 - 160 ns; amp_v:
*     (max - min)/2 of TP - TN there (the tank oscillates).

* ---- include: none (signoff supplies the models and the cells)

* ---- options
.options method=trap

* ---- parameters
.param t_en=0.1u t_band=1.124u t_fall=4.6u t_ib=5.0u iextra=0.5u
* (the control script below writes these times and iextra as numbers: keep them in step)

* ---- sources
vdd VDD 0 {vdd}
vddo VDDO 0 {vdd}
* (dc values = the transient's start: this ngspice takes a source's dc value for the transient's operating point)
ven EN 0 dc 0 pwl(0 0 {t_en} 0 {t_en + 10n} {vdd})
vfast FAST 0 dc {vdd} pwl(0 {vdd} {t_fall} {vdd} {t_fall + 0.1n} 0)
vvt VT 0 0.85
vb3 B3 0 dc 0 pwl(0 0 {t_band} 0 {t_band + 0.1n} {vdd})
vb2 B2 0 0
vb1 B1 0 0
vb0 B0 0 0
iex 0 IB dc 0 ac 1 pwl(0 0 {t_ib} 0 {t_ib + 1n} {iextra})

* ---- DUT
xbias VDD 0 EN igm1 igm2 igm3 igm4 ivr1 ivr2 ivr3 ivr4 ivr5 ivr6 ivr7 VMID VS1 VS2 VS3 bias
vib igm3 IB 0
rtg1 igm1 0 30k ; termination: 25 uA into 30 kohm (0.75 V, a diode's level)
rtg2 igm2 0 30k ; termination
rtv1 ivr1 0 30k ; termination
rtv2 ivr2 0 30k ; termination
rtv4 ivr3 0 30k ; termination
rtv5 ivr4 0 30k ; termination
rtv6 ivr5 0 30k ; termination
rtv7 ivr6 0 30k ; termination
rtv8 ivr7 0 30k ; termination
rtv9 igm4 0 30k ; termination
xdut VDDO 0 TP TN VT B3 B2 B1 B0 IB VS1 VS2 VS3 FAST vco
xcoil TP TN 0 coil
rhold TP TN 10 ; the tank at its common mode: no oscillation, the tail's DC current unchanged (lifted for the last run)
ikick TP TN dc 0 pulse(0 2m 0 20p 20p 100p 1) ; a 0.2 pC kick at t = 0 (dead in the held tank) starts the last run's tank

* ---- probes: the tail devices' drain currents (the kit's fets are subcircuits; the model device is m.<path>.m<type>)
.control
set num_threads=1
option method=trap
save v(VDD) v(TP) v(TN) v(xdut.vs1x) v(xdut.vs3x) v(xdut.pb) v(xdut.pf) @m.xdut.xmt.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xt0.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xt1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xt2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xt3.msky130_fd_pr__pfet_01v8_lvt[id]
let nfail = 0
* --- operating points: I0 (band 0000), I1 (band 1000), I2 (band 1000, IB + iextra); EN high
op
let vddv = v(VDD)
set svdd = "$&vddv"
alter ven dc = $svdd
op
let i0 = @m.xdut.xmt.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xt3.msky130_fd_pr__pfet_01v8_lvt[id]
set si0 = "$&i0"
alter vb3 dc = $svdd
op
let i1 = @m.xdut.xmt.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xt3.msky130_fd_pr__pfet_01v8_lvt[id]
set si1 = "$&i1"
alter iex dc = 0.5e-6
op
let i2 = @m.xdut.xmt.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xt3.msky130_fd_pr__pfet_01v8_lvt[id]
set si2 = "$&i2"
alter iex dc = 0
alter vb3 dc = 0
alter ven dc = 0
* --- transient: the sequence (EN low at its start: the bias's zero state, as the bias deck's EN = 0 point)
tran 1n 11u 0 5n
let itail = abs(@m.xdut.xmt.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xt0.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xt1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xt2.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xt3.msky130_fd_pr__pfet_01v8_lvt[id])
let ioff = itail[0]*1000
set s0 = "$&ioff"
let i0v = abs($si0)
let i1v = abs($si1)
let i2v = abs($si2)
let e0 = abs(itail - i0v)/i0v
let e1 = abs(itail - i1v)/i1v
* the last crossing of 1 % in each window (no crossing after it: settled for good)
let tb0 = -1
let tb1 = -1
meas tran tb0 when e0=0.01 cross=LAST from=0.1u to=1.12u > /dev/null
meas tran tb1 when e1=0.01 cross=LAST from=1.124u to=4.59u > /dev/null
let ek0 = -1
let ek1 = -1
meas tran ek0 avg e0 from=1.0u to=1.12u > /dev/null
meas tran ek1 avg e1 from=4.4u to=4.59u > /dev/null
let ew = (itail - i1v)/i1v
let ewin = -1
meas tran ewin avg ew from=1.2776u to=4.5544u > /dev/null
let bstep = -1
let fstep = -1
meas tran bstep max e1 from=1.125u to=4.59u > /dev/null
meas tran fstep max e1 from=4.6u to=4.9u > /dev/null
let i90 = i1v + 0.9*(i2v - i1v)
let t90 = -1
meas tran t90 when itail=i90 cross=1 td=5.0u > /dev/null
if tb0 < 0
  let nfail = nfail + 1
end
if ek0 > 0.01
  let nfail = nfail + 1
end
if tb1 < 0
  let nfail = nfail + 1
end
if ek1 > 0.01
  let nfail = nfail + 1
end
if bstep < 0
  let nfail = nfail + 1
end
if ewin eq -1
  let nfail = nfail + 1
end
if fstep < 0
  let nfail = nfail + 1
end
if t90 < 0
  let nfail = nfail + 1
end
let bias_ns = (tb0 - 0.1e-6)*1e9
let band_ns = (tb1 - 1.124e-6)*1e9
let bstep_pct = bstep*100
let fstep_pct = fstep*100
let t90_us = (t90 - 5.0e-6)*1e6
let ewin_pct = abs(ewin)*100
let i0_ma = i0v*1000
let i1_ma = i1v*1000
let ib_step_pct = (i2v - i1v)/i1v*100
set s1 = "$&bias_ns"
set s2 = "$&band_ns"
set s3 = "$&bstep_pct"
set s4 = "$&fstep_pct"
set s5 = "$&t90_us"
set s6 = "$&i0_ma"
set s7 = "$&i1_ma"
set s8 = "$&ib_step_pct"
set s9 = "$&ewin_pct"
set snf = "$&nfail"
* --- AC: v(pf)/v(pb) with the IB input driven (iex ac 1), FAST = 0 and 1, band 0000 and 1111
destroy all
alter ven dc = $svdd
alter vfast dc = 0
ac dec 40 1k 1g
let h = abs(v(xdut.pf)/v(xdut.pb))
let fp0 = -1
meas ac fp0 when h=0.7071 fall=1 > /dev/null
set sfp0 = "$&fp0"
destroy all
alter vb3 dc = $svdd
alter vb2 dc = $svdd
alter vb1 dc = $svdd
alter vb0 dc = $svdd
ac dec 40 1k 1g
let h = abs(v(xdut.pf)/v(xdut.pb))
let fp15 = -1
meas ac fp15 when h=0.7071 fall=1 > /dev/null
set sfp15 = "$&fp15"
destroy all
alter vb3 dc = 0
alter vb2 dc = 0
alter vb1 dc = 0
alter vb0 dc = 0
alter vfast dc = $svdd
ac dec 40 1k 10g
let h = abs(v(xdut.pf)/v(xdut.pb))
let fpf = -1
meas ac fpf when h=0.7071 fall=1 > /dev/null
set sfpf = "$&fpf"
* --- the oscillating tank: band 1000, VT 0.85 V, FAST = 0, EN high
destroy all
alter rhold = 1e9
alter vb2 dc = 0
alter vb1 dc = 0
alter vb0 dc = 0
alter @ven[pwl] = [ 0 $svdd 1 $svdd ]
alter @vfast[pwl] = [ 0 0 1 0 ]
alter @vb3[pwl] = [ 0 $svdd 1 $svdd ]
alter @iex[pwl] = [ 0 0 1 0 ]
alter vb3 dc = $svdd
alter vfast dc = 0
alter iex dc = 0
tran 5p 160n 0 5p
let v1 = v(xdut.vs1x)
let v3 = v(xdut.vs3x)
let vd = v(TP) - v(TN)
let f1 = -9
let f3 = -9
meas tran f1 avg v1 from=120n to=160n > /dev/null
meas tran f3 avg v3 from=120n to=160n > /dev/null
let r1a = -9
let r1b = 9
let r3a = -9
let r3b = 9
let vda = -9
let vdb = 9
meas tran r1a max v1 from=150n to=160n > /dev/null
meas tran r1b min v1 from=150n to=160n > /dev/null
meas tran r3a max v3 from=150n to=160n > /dev/null
meas tran r3b min v3 from=150n to=160n > /dev/null
meas tran vda max vd from=150n to=160n > /dev/null
meas tran vdb min vd from=150n to=160n > /dev/null
let vsbad = 0
let vsok = 1
if f1 < -1
  let vsok = 0
end
if f3 < -1
  let vsok = 0
end
let k = 0
while k < 24
  let ta = 5e-9*k
  let tb = ta + 5e-9
  set sta = "$&ta"
  set stb = "$&tb"
  let w1 = -9
  let w3 = -9
  meas tran w1 avg v1 from=$sta to=$stb > /dev/null
  meas tran w3 avg v3 from=$sta to=$stb > /dev/null
  if w1 < -1
    let vsok = 0
  end
  if abs(w1 - f1) > 0.5e-3
    let vsbad = tb
  end
  if abs(w3 - f3) > 0.5e-3
    let vsbad = tb
  end
  let k = k + 1
end
let vs_ns = vsbad*1e9
let sh1 = (f1 - v1[0])*1000
let sh3 = (f3 - v3[0])*1000
let rp1 = (r1a - r1b)*1000
let rp3 = (r3a - r3b)*1000
let ampv = (vda - vdb)/2
if ampv < 0.3
  let vsok = 0
end
set s10 = "$&vs_ns"
set s11 = "$&sh1"
set s12 = "$&sh3"
set s13 = "$&rp1"
set s14 = "$&rp3"
set s15 = "$&ampv"
set s16 = "$&vsok"
setplot const
let nfail = $snf
let vs_ns = $s10
if $s16 < 1
  let nfail = nfail + 1
end
let fp0k = $sfp0/1000
let fp15k = $sfp15/1000
let fpfm = $sfpf/1e6
if $sfp0 < 0
  let nfail = nfail + 1
end
if $sfp15 < 0
  let nfail = nfail + 1
end
if $sfpf < 0
  let nfail = nfail + 1
end
let bias_ns = $s1
let band_ns = $s2
let fstep_pct = $s4
let ewin_pct = $s9
if nfail > 0
  * a missing measure fails every figure a row reads
  let bias_ns = 1e9
  let band_ns = 1e9
  let fstep_pct = 999
  let ewin_pct = 999
  let fp0k = 1e9
  let vs_ns = 1e9
end
echo "meas_failures = $&nfail"
echo "bias_settle_ns = $&bias_ns"
echo "band_window_err_pct = $&ewin_pct"
echo "band_settle_ns = $&band_ns"
echo "band_step_pct = $s3"
echo "fast_step_pct = $&fstep_pct"
echo "slow_t90_us = $s5"
echo "ib_step_pct = $s8"
echo "tail_en_low_ma = $s0"
echo "tail_b0_ma = $s6"
echo "tail_b8_ma = $s7"
echo "pole_khz = $&fp0k"
echo "pole_b15_khz = $&fp15k"
echo "pole_fast_mhz = $&fpfm"
echo "vs_settle_ns = $&vs_ns"
echo "vs1x_shift_mv = $s11"
echo "vs3x_shift_mv = $s12"
echo "vs1x_ripple_mv = $s13"
echo "vs3x_ripple_mv = $s14"
echo "amp_v = $s15"
* the deck's CPU time so far, this corner (README, run time)
shell sh $ROOT/benches/cpu_minutes.sh
.endc
.end
