fllcp: fll_cp output current into VT held by a source at 0.4, 0.85, 1.3 V (DC sweep), with UP = 1, DN = 1, both low, and EN = 0
* UP sinks from VT: iup = -i(vvt); DN sources into VT: idn = +i(vvt) (a wrong sign fails the rows).
* leak_na: UP = DN = 0, EN = 1 (worst |i| of the three VT points); off_leak_na: EN = 0 with UP = DN = 1
* (the enable must hold both VT switches off whatever the detector does).

* ---- include: nothing (signoff supplies the models and the cells)

* ---- options
.options method=trap

* ---- parameters
.param vtmid=0.85

* ---- sources
vdd VDD 0 {vdd}
vup UP 0 0
vdn DN 0 0
ven EN 0 {vdd}
iib VDD IB 25u
vvt VT 0 {vtmid}

* ---- DUT
xdut VDD 0 UP DN EN VT IB fll_cp

* ---- probes: i(vvt), i(vdd)

.control
set num_threads=1
option method=trap
* every vector is made here, before the first analysis, so that it lives in the const plot
let vsup = 0
let iupmin = -1
let iupmax = -1
let idnmin = -1
let idnmax = -1
let iup1 = 0
let idn1 = 0
let leak = 1
let offleak = 1
let idd = 0
op
let vsup = v(vdd)
* UP = 1
alter vup = $&vsup
dc vvt 0.4 1.3 0.45
let iu = -i(vvt)*1e6
let iupmin = vecmin(iu)
let iupmax = vecmax(iu)
let iup1 = iu[1]
* DN = 1
alter vup = 0
alter vdn = $&vsup
dc vvt 0.4 1.3 0.45
let id = i(vvt)*1e6
let idnmin = vecmin(id)
let idnmax = vecmax(id)
let idn1 = id[1]
* idle: UP = DN = 0, EN = 1
alter vdn = 0
dc vvt 0.4 1.3 0.45
let leak = vecmax(abs(i(vvt)))*1e9
let idd = -i(vdd)[1]*1e6
* EN = 0, UP = DN = 1
alter ven = 0
alter vup = $&vsup
alter vdn = $&vsup
dc vvt 0.4 1.3 0.45
let offleak = vecmax(abs(i(vvt)))*1e9
let mism = 100*abs(iup1 - idn1)/((iup1 + idn1)/2)
echo "iup_min_ua = $&iupmin"
echo "iup_max_ua = $&iupmax"
echo "idn_min_ua = $&idnmin"
echo "idn_max_ua = $&idnmax"
echo "mismatch_pct = $&mism"
echo "leak_na = $&leak"
echo "off_leak_na = $&offleak"
echo "info: idle supply current at VT 0.85 V, uA, the bench source IB of 25 uA included: $&idd"
.endc
.end
