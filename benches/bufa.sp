bufa: buffer A loaded by the sampler and its dummy; AC -3 dB with the sampler tracking, held amplitude over 32 walking samples at 4.69 and 4.84 GHz, buffer power
* include: nothing (signoff supplies the models and the cells)
* options
.options method=trap
* parameters
.param fref=156.25e6 tref={1/fref}
.param vcm=0.8 vpk=0.6
.param f1={4.6875e9 + fref/32} f2={4.84375e9 + fref/32}
* sources
vdd1 VDD1 0 {vdd}
vdd2 VDD2 0 {vdd}
vdds VDDS 0 {vdd}
* IB: the bias's V/R current, modelled as an ideal V across a replica of R_L (same kind and size),
* 25 uA at nominal; at the res corners it moves with R_L, as the bias's V/R reference does.
vvr nvr 0 dc 5.375m
xrr nvr nrr 0 sky130_fd_pr__res_high_po w=5.73 l=2.51
vsr nrr 0 dc 0
fib1 VDD1 IB1 vsr 1
fib2 VDD2 IB2 vsr 1
* REF high at t = 0 (sampler tracking in .op and .ac), falls at tref/2, sharp edges
vref REF 0 pulse({vdd} 0 {tref/2} 20p 20p {tref/2-20p} {tref})
vrefb REFB 0 pulse(0 {vdd} {tref/2} 20p 20p {tref/2-20p} {tref})
* tank: ideal sine at the tank's common mode, 1.2 V diff pk
vi1p TP1 0 dc {vcm} ac 0.5 sin({vcm} {vpk} {f1})
vi1n TN1 0 dc {vcm} ac 0.5 180 sin({vcm} {-vpk} {f1})
vi2p TP2 0 dc {vcm} sin({vcm} {vpk} {f2})
vi2n TN2 0 dc {vcm} sin({vcm} {-vpk} {f2})
* 10 ohm source resistance (the tank's is larger), which also keeps the source-capacitor loop solvable
rs1p TP1 INP1 10
rs1n TN1 INN1 10
rs2p TP2 INP2 10
rs2n TN2 INN2 10
* DUT: two copies, one a frequency, each with its sampler and dummy
xbuf1 VDD1 0 INP1 INN1 OUTP1 OUTN1 IB1 cml_buf_a
xs1 VDDS 0 OUTP1 OUTN1 REF REFB SP1 SN1 sampler
xd1 VDDS 0 OUTP1 OUTN1 REFB REF DP1 DN1 sampler
xbuf2 VDD2 0 INP2 INN2 OUTP2 OUTN2 IB2 cml_buf_a
xs2 VDDS 0 OUTP2 OUTN2 REF REFB SP2 SN2 sampler
xd2 VDDS 0 OUTP2 OUTN2 REFB REF DP2 DN2 sampler
* probes
.save v(VDD1) v(OUTP1) v(OUTN1) v(SP1) v(SN1) v(SP2) v(SN2) i(vdd1) i(vsr)
* control
.control
set num_threads=1
option method=trap
op
let ib_ua = i(vsr)*1e6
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
print f3db_ghz
* held values: 32 samples, 20 ps before each REF rise, from the 7th period on (settled)
tran 2p 256n 0 4p
let vd1 = v(sp1) - v(sn1)
let vd2 = v(sp2) - v(sn2)
let iv1 = i(vdd1)
let vs1 = v(vdd1)
linearize vd1 vd2 iv1 vs1
let k = 0
let mx1 = -10
let mn1 = 10
let mx2 = -10
let mn2 = 10
let nok = 0
let nt = length(vd1)
while k < 32
  let ik = ((k + 7)*6.4e-9 - 20e-12)/2e-12
  let ik = floor(ik + 0.5)
  if ik < nt
    let nok = nok + 1
    let h1 = vd1[ik]
    let h2 = vd2[ik]
    if h1 > mx1
      let mx1 = h1
    end
    if h1 < mn1
      let mn1 = h1
    end
    if h2 > mx2
      let mx2 = h2
    end
    if h2 < mn2
      let mn2 = h2
    end
  end
  let k = k + 1
end
let samp_amp_4p69_v = -1
let samp_amp_4p84_v = -1
if nok = 32
  let samp_amp_4p69_v = (mx1 - mn1)/2
  let samp_amp_4p84_v = (mx2 - mn2)/2
end
print samp_amp_4p69_v samp_amp_4p84_v
* buffer power: mean supply current over the 32 sampled periods
let power_mw = -1
if nt > 127000
  let power_mw = -mean(iv1[20000,127000])*vs1[0]*1e3
end
print power_mw
.endc
.end
