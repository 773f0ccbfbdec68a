sscp: DC transfer I(VT) against SP - SN (+-60 mV about the held common mode) with PULSE high; g_m, GM31 ratio, offset, g_m over VT = 0.4 and 1.3 V, leakage with PULSE low, power; charge into VT a cycle with SP = SN and PULSE pulsing
* include: nothing (signoff supplies the models and the cells)
* options
.options method=trap
* parameters
.param vcm=0.2
* sources
vdd VDD 0 {vdd}
iib VDD IB 25u
vcm CM 0 {vcm}
vdp SP CM dc 0
esn SN CM SP CM -1
vpul PULSE 0 {vdd}
ven EN 0 {vdd}
vg31 GM31 0 0
vvt VT 0 0.85
* a second copy for the charge a cycle: SP = SN at the common mode, PULSE 0.7 ns every 6.4 ns
* (the pulser's width at f_ref), VT held at 0.9 V; with no input the charge that reaches VT is the
* switches' injection, which the loop must cancel with a held error (static phase error budget)
vdd2 VDD2 0 {vdd}
iib2 VDD2 IB2 25u
vpul2 PULSE2 0 pulse(0 {vdd} 1n 30p 30p 0.7n 6.4n)
vvt2 VT2 0 0.9
* DUT
xdut VDD 0 SP SN PULSE EN GM31 VT IB sscp
xdut2 VDD2 0 CM CM PULSE2 EN GM31 VT2 IB2 sscp
* probes: I(VT) into VT is i(vvt) (current into the source's + node, through it to ground)
* control
.control
set num_threads=1
option method=trap
* g_m and offset at VT = 0.85 V, GM31 = 0: SP - SN = 2 vdp, -60..+60 mV in 1 mV steps
dc vdp -0.03 0.03 0.0005
let iv = i(vvt)
let vd = 2*v(sp) - 2*v(cm)
let g0 = (iv[61] - iv[59])/(vd[61] - vd[59])*1e6
let off = -iv[60]/(g0*1e-6)*1e3 + vd[60]*1e3
let ivdd = i(vdd)
let pw = -ivdd[60]*v(vdd)[60]*1e3
set s_g0 = "$&g0"
set s_off = "$&off"
set s_pw = "$&pw"
* GM31 = 1
alter vg31 dc = {vdd}
dc vdp -0.03 0.03 0.0005
let iv = i(vvt)
let vd = 2*v(sp) - 2*v(cm)
let g31 = (iv[61] - iv[59])/(vd[61] - vd[59])*1e6
set s_g31 = "$&g31"
alter vg31 dc = 0
* compliance: g_m at VT = 0.4 and 1.3 V
alter vvt dc = 0.4
dc vdp -0.03 0.03 0.0005
let iv = i(vvt)
let vd = 2*v(sp) - 2*v(cm)
let gl = (iv[61] - iv[59])/(vd[61] - vd[59])*1e6
set s_gl = "$&gl"
alter vvt dc = 1.3
dc vdp -0.03 0.03 0.0005
let iv = i(vvt)
let vd = 2*v(sp) - 2*v(cm)
let gh = (iv[61] - iv[59])/(vd[61] - vd[59])*1e6
set s_gh = "$&gh"
* leakage: PULSE low, SP = SN, VT = 0.4, 0.85, 1.3 V
alter vpul dc = 0
dc vvt 0.4 1.3 0.45
let il = abs(i(vvt))*1e9
let leak_na = vecmax(il)
let gm_uav = $s_g0
let gm31_ratio = $s_g31/gm_uav
let offset_mv = $s_off
let gl = $s_gl
let gh = $s_gh
let gm_min_uav = gm_uav
let gm_max_uav = gm_uav
if gl < gm_min_uav
  let gm_min_uav = gl
end
if gh < gm_min_uav
  let gm_min_uav = gh
end
if gl > gm_max_uav
  let gm_max_uav = gl
end
if gh > gm_max_uav
  let gm_max_uav = gh
end
let power_mw = $s_pw
print gm_uav gm31_ratio offset_mv gm_min_uav gm_max_uav leak_na power_mw
* charge into VT2 a cycle, over four cycles after settling; as a held-voltage offset at g_m tau
set sgm = "$&gm_uav"
tran 2p 40n 0 10p
let iv2 = i(vvt2)
meas tran qc integ iv2 from=13.8n to=39.4n > /dev/null
let inject_fc = abs(qc/4)*1e15
let inject_mv = inject_fc*1e-15/($sgm*1e-6*0.7e-9)*1e3
echo "inject_fc = $&inject_fc"
echo "inject_mv = $&inject_mv"
.endc
.end
