lpf: loop filter - admittance at VT (PRESET = 0) read at 1 MHz and 1 GHz for R, C1, C2; preset settling of VT from 0 V to within 1 mV of VMID; preset switches' off leakage
* C2 = Im(Y)/w at 1 GHz (C1's branch adds C1/(1 + (w R C1)^2) < 0.01 fF there); at 1 MHz the rest,
* Y - jwC2 = 1/(R + 1/(jwC1)), gives R and C1 exactly. The settling run starts VT and n1 at 0 V,
* PRESET rises at 1 ns; preset_settle_ns is from that edge to VT's last crossing of VMID - 1 mV.
* preset_leak_na: PRESET = 0, |DC current| into VT held at 0.4 and 1.3 V (both switches, to VMID).

* ---- include: nothing (signoff supplies the models and the cells)

* ---- options
.options method=trap

* ---- parameters
.param vm=0.85

* ---- sources
vdd VDD 0 {vdd}
vmid VMID 0 {vm}
vpre PRE 0 pwl(0 0 1n 0 1.03n {vdd})
vpoff PREOFF 0 0
vvt VTA 0 dc {vm} ac 1

* ---- DUT: xac for the impedance (VT held by vvt), xdut for the preset (VT free)
xac VTA 0 PREOFF VMID lpf
xdut VT 0 PRE VMID lpf
.ic v(VT)=0 v(xdut.n1)=0

* ---- probes: i(vvt), v(vt)

.control
set num_threads=1
option method=trap
* every vector is made here, before the first analysis, so that it lives in the const plot
let r = -1
let c1 = -1
let c2 = -1
let tset = -1
let leak = 1
let g = 0
let b = 0
let w = 0
let vend = 0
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
* preset settling
tran 0.2n 1.5u 0 1n
let tset = -1
meas tran tset when v(vt)=0.849 rise=last > /dev/null
meas tran vend find v(vt) at=1.5u > /dev/null
if abs(vend - 0.85) > 1e-3
  let tset = -1
end
if tset > 0
  let tset = (tset - 1e-9)*1e9
else
  let tset = 99999
end
* off leakage of the preset switches
dc vvt 0.4 1.3 0.9
let leak = vecmax(abs(i(vvt)))*1e9
let rk = r/1e3
let c1p = c1*1e12
let c2p = c2*1e12
echo "r_kohm = $&rk"
echo "c1_pf = $&c1p"
echo "c2_pf = $&c2p"
echo "preset_settle_ns = $&tset"
echo "preset_leak_na = $&leak"
.endc
.end
