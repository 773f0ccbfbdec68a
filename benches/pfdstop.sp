pfdstop: pfd_dz with the reference stopped while DIV runs - OUTSIDE must set and stay set (review case 2)
* REF and DIV run together at 156.25 MHz for three cycles (CLR = 1 until 4.6 ns clears the latch);
* REF then stays low while DIV keeps running. DN rises at the next DIV edge and, with no REF edge,
* never resets: the difference pulse DN.~UP outlasts the dead zone and OUTSIDE must latch. Figures:
* outside_set = 1 when OUTSIDE is above VDD/2 at the end (40 ns), stop_to_outside_ns = time from the
* first missing REF edge (20.2 ns) to OUTSIDE crossing VDD/2; DZEN = 1 as in lock.

* ---- include: nothing (signoff supplies the models and the cells)

* ---- options
.options method=trap

* ---- parameters
.param tr=30p
.param tp=6.4n

* ---- sources
vdd VDD 0 {vdd}
vref REF 0 pulse(0 {vdd} 1n {tr} {tr} {tp/2-tr} {tp} 3)
vdiv DIV 0 pulse(0 {vdd} 1n {tr} {tr} {tp/2-tr} {tp})
vclr CLR 0 pwl(0 {vdd} 4.6n {vdd} {4.6n+tr} 0)
vdz DZEN 0 {vdd}

* ---- DUT, with the pump's input gates as its load
xdut VDD 0 REF DIV DZEN UP DN OUTSIDE CLR pfd_dz
cup UP 0 5f
cdn DN 0 5f

* ---- probes: v(outside)

.control
set num_threads=1
tran 2p 40n 0 20p
let vo = v(outside)
let nend = length(vo) - 1
let outside_set = 0
if vo[nend] gt 0.5*vdd
  let outside_set = 1
end
* the first crossing of OUTSIDE above VDD/2 after CLR falls; -1 if none
let after = (time gt 4.7n) * (vo gt 0.5*vdd)
let stop_to_outside_ns = -1
if vecmax(after) gt 0
  let tset = vecmin(time + 1e3*(1 - after))
  let stop_to_outside_ns = (tset - 20.2n)*1e9
end
echo "outside_set = $&outside_set"
echo "stop_to_outside_ns = $&stop_to_outside_ns"
* the deck's CPU time so far, this corner (README, run time)
shell sh $ROOT/benches/cpu_minutes.sh
.endc
.end
