refpath: ref_buf on a 156.25 MHz square with 100 ps edges into the sampler gates, tspc_div2 on REF; break-before-make (REFB's rise after REF's fall), REFBE's lead (its rise before REF's fall), REF and REFB edges, /2 ratio and power from one transient, interpolated crossings
* include: nothing (signoff supplies the models and the cells)
* options
.options method=trap
* parameters
.param fref=156.25e6 tref={1/fref} tedge=100p
.csparam vsup = {vdd}
* sources
vdd VDD 0 {vdd}
vin in 0 pulse(0 {vdd} 0.5n {tedge} {tedge} {tref/2-tedge} {tref})
* DUT
xbuf VDD 0 in ref refb refbe ref_buf
xdiv VDD 0 ref clkl tspc_div2
* loads (assumed): the sampler's switch gates and the dummy's charge dummies 30 fF on REF, the
* dummy's switch gates 20 fF on REFB, the sampler's charge dummies 10 fF on REFBE, the PFD's REF
* input 10 fF on REF, a logic clock input 10 fF on CLK_LOGIC
cs1 ref 0 30f
cpfd ref 0 10f
cs2 refb 0 20f
cs3 refbe 0 10f
clg clkl 0 10f
* probes
.save v(ref) v(refb) v(refbe) v(clkl) i(vdd)
.control
set num_threads=1
option method=trap
* 2 ps steps: a 30 ps edge gets 15 points; 72 ns = 11 reference periods
tran 2p 72n 0 2p
* crossings without meas (meas would print its own name = value lines): for each wave, level
* and direction, the interpolated crossing times inside the window 12.8 - 70.4 ns (9 periods,
* window ends far from any edge); cnt_* counts them, mean_* is their mean time, and for the
* two 50 % crossings that make the break-before-make figure, first_* the first one.
let tt = time
let n = length(tt)
let ta = tt[0,n-2]
let tb = tt[1,n-1]
let win = (ta gt 12.8e-9) and (ta lt 70.4e-9)
let wr = v(ref)
let wb = v(refb)
let wc = v(clkl)
* REF falling at 50 %
let lv = 0.5*vsup
let a = wr[0,n-2] - lv
let b = wr[1,n-1] - lv
let m = (a gt 0) and (b le 0) and win
let tc = ta + (tb-ta)*a/(a-b+1e-30)
let cnt_rf50 = mean(m)*length(m)
let mean_rf50 = mean(tc*m)*length(m)/(cnt_rf50+1e-30)
let first_rf50 = vecmin(tc*m + (1-m))
* REFB rising at 50 %
let a = wb[0,n-2] - lv
let b = wb[1,n-1] - lv
let m = (a lt 0) and (b ge 0) and win
let tc = ta + (tb-ta)*a/(a-b+1e-30)
let cnt_br50 = mean(m)*length(m)
let mean_br50 = mean(tc*m)*length(m)/(cnt_br50+1e-30)
let first_br50 = vecmin(tc*m + (1-m))
* REFBE rising at 50 %
let we = v(refbe)
let a = we[0,n-2] - lv
let b = we[1,n-1] - lv
let m = (a lt 0) and (b ge 0) and win
let tc = ta + (tb-ta)*a/(a-b+1e-30)
let cnt_er50 = mean(m)*length(m)
let mean_er50 = mean(tc*m)*length(m)/(cnt_er50+1e-30)
* REF rising at 20 % and 80 %, falling at 80 % and 20 %
let lv = 0.2*vsup
let a = wr[0,n-2] - lv
let b = wr[1,n-1] - lv
let tc = ta + (tb-ta)*a/(a-b+1e-30)
let m = (a lt 0) and (b ge 0) and win
let cnt_rr20 = mean(m)*length(m)
let mean_rr20 = mean(tc*m)*length(m)/(cnt_rr20+1e-30)
let m = (a gt 0) and (b le 0) and win
let cnt_rf20 = mean(m)*length(m)
let mean_rf20 = mean(tc*m)*length(m)/(cnt_rf20+1e-30)
let lv = 0.8*vsup
let a = wr[0,n-2] - lv
let b = wr[1,n-1] - lv
let tc = ta + (tb-ta)*a/(a-b+1e-30)
let m = (a lt 0) and (b ge 0) and win
let cnt_rr80 = mean(m)*length(m)
let mean_rr80 = mean(tc*m)*length(m)/(cnt_rr80+1e-30)
let m = (a gt 0) and (b le 0) and win
let cnt_rf80 = mean(m)*length(m)
let mean_rf80 = mean(tc*m)*length(m)/(cnt_rf80+1e-30)
* REFB rising at 20 % and 80 %, falling at 80 % and 20 %
let lv = 0.2*vsup
let a = wb[0,n-2] - lv
let b = wb[1,n-1] - lv
let tc = ta + (tb-ta)*a/(a-b+1e-30)
let m = (a lt 0) and (b ge 0) and win
let cnt_br20 = mean(m)*length(m)
let mean_br20 = mean(tc*m)*length(m)/(cnt_br20+1e-30)
let m = (a gt 0) and (b le 0) and win
let cnt_bf20 = mean(m)*length(m)
let mean_bf20 = mean(tc*m)*length(m)/(cnt_bf20+1e-30)
let lv = 0.8*vsup
let a = wb[0,n-2] - lv
let b = wb[1,n-1] - lv
let tc = ta + (tb-ta)*a/(a-b+1e-30)
let m = (a lt 0) and (b ge 0) and win
let cnt_br80 = mean(m)*length(m)
let mean_br80 = mean(tc*m)*length(m)/(cnt_br80+1e-30)
let m = (a gt 0) and (b le 0) and win
let cnt_bf80 = mean(m)*length(m)
let mean_bf80 = mean(tc*m)*length(m)/(cnt_bf80+1e-30)
* the track edge: REFB falling and REF rising at 50 % (REF's crossings also give its period)
let lv = 0.5*vsup
let a = wb[0,n-2] - lv
let b = wb[1,n-1] - lv
let tc = ta + (tb-ta)*a/(a-b+1e-30)
let m = (a gt 0) and (b le 0) and win
let cnt_bf50 = mean(m)*length(m)
let mean_bf50 = mean(tc*m)*length(m)/(cnt_bf50+1e-30)
* REF and CLK_LOGIC rising at 50 %: first and last crossing in the window give the periods
let a = wr[0,n-2] - lv
let b = wr[1,n-1] - lv
let tc = ta + (tb-ta)*a/(a-b+1e-30)
let m = (a lt 0) and (b ge 0) and win
let cnt_ref = mean(m)*length(m)
let mean_rr50 = mean(tc*m)*length(m)/(cnt_ref+1e-30)
let per_ref = (vecmax(tc*m) - vecmin(tc*m + (1-m)))/(cnt_ref-1+1e-30)
let a = wc[0,n-2] - lv
let b = wc[1,n-1] - lv
let tc = ta + (tb-ta)*a/(a-b+1e-30)
let m = (a lt 0) and (b ge 0) and win
let cnt_clk = mean(m)*length(m)
let per_clk = (vecmax(tc*m) - vecmin(tc*m + (1-m)))/(cnt_clk-1+1e-30)
* supply power over the 9 periods of the window (whole periods of CLK_LOGIC are 2 of them: 8 used)
let pm = (tt ge 12.8e-9) and (tt le 64e-9)
let iv = -i(vdd)
let pw = 1e3*vsup*mean(iv*pm)*length(pm)/(mean(pm)*length(pm))
* every figure needs its crossings: 9 of each edge, 9 REF and >= 4 CLK_LOGIC rising edges; the
* hold edge's REF fall and REFB rise pair up when each comes first in the window (REF's fall at
* 3.7 ns into a period, REFB's rise within 0.5 ns after it)
let ok = (cnt_rf50 eq 9) and (cnt_br50 eq 9) and (cnt_bf50 eq 9) and (cnt_ref eq 9)
let ok = ok and (cnt_rr20 eq 9) and (cnt_rr80 eq 9) and (cnt_rf20 eq 9) and (cnt_rf80 eq 9)
let ok = ok and (cnt_br20 eq 9) and (cnt_br80 eq 9) and (cnt_bf20 eq 9) and (cnt_bf80 eq 9)
let ok = ok and (cnt_clk ge 4) and (cnt_er50 eq 9)
let ok = ok and (first_br50 gt first_rf50 - 0.5e-9) and (first_br50 lt first_rf50 + 0.5e-9)
if ok
* bbm_ps: REFB's rise after REF's fall, mean of the 9 hold edges
  let bbm_ps = 1e12*(mean_br50 - mean_rf50)
* lead_e_ps: REF's fall after REFBE's rise (positive: the charge dummies form before the switch opens)
  let lead_e_ps = 1e12*(mean_rf50 - mean_er50)
* the track edge: REF's rise after REFB's fall (positive: the two are never high together)
  let track_gap_ps = 1e12*(mean_rr50 - mean_bf50)
  let ref_rise_ps = 1e12*(mean_rr80 - mean_rr20)
  let ref_fall_ps = 1e12*(mean_rf20 - mean_rf80)
  let refb_rise_ps = 1e12*(mean_br80 - mean_br20)
  let refb_fall_ps = 1e12*(mean_bf20 - mean_bf80)
  let div2_ratio = per_clk/per_ref
  let power_mw = pw
else
  let bbm_ps = -1e6
  let lead_e_ps = -1e6
  let track_gap_ps = -1e6
  let ref_rise_ps = 1e6
  let ref_fall_ps = 1e6
  let refb_rise_ps = 1e6
  let refb_fall_ps = 1e6
  let div2_ratio = 0
  let power_mw = 1e6
end
echo "bbm_ps = $&bbm_ps"
echo "lead_e_ps = $&lead_e_ps"
echo "track_gap_ps = $&track_gap_ps"
echo "ref_rise_ps = $&ref_rise_ps"
echo "ref_fall_ps = $&ref_fall_ps"
echo "refb_rise_ps = $&refb_rise_ps"
echo "refb_fall_ps = $&refb_fall_ps"
echo "div2_ratio = $&div2_ratio"
echo "power_mw = $&power_mw"
* the deck's CPU time so far, this corner (README, run time)
shell sh $ROOT/benches/cpu_minutes.sh
.endc
.end
