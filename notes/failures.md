# Design failures: cause and fix

One short note for each failure met while designing, newest last. A run named here can be repeated
with the command beside it.

## Behavioural loop (make behavioural, tt, N = 30)
- **Loop deck did not reach an operating point.** Cause: SPICE names are blind to case, so the top
  level's internal net `ref` (buffered reference) was the port `REF` itself, shorted onto the
  reference buffer's input; the same in the stand-ins, where digital nodes `ck` and `clr` were the
  ports `CK` and `CLR`. Fix: internal nets renamed (`rclk`, `rclkb`, `dck`, `dclr`); no internal
  net shares a port's name in any case.
- **Behavioural oscillator would not start from the loop's initial condition.** Cause: the
  transistor oscillator's start-up nudge (`.ic` on TP/TN) was applied to the behavioural stand-in,
  whose TP/TN are ideal sources, and the operating point failed. Fix: the nudge only where the
  oscillator is the transistor cell.

## Swapping the behavioural stand-ins for transistors (model/measure.py loop --view mixed:..., tt, N = 30)
Each swap was run as a whole lock run; the record of each (figures in the run's own log under
build/loop/):
- **bias**: locked (settle 0.01 ps, 0.004 ppm). The lock run's time went from 0.9 to 3.2 minutes
  for 46 devices: the first sign that the whole loop would be slow.
- **+ pfd_dz, fll_cp, lpf**: locked, but OUTSIDE was set at the end. Cause: CLR was tied low from
  t = 0, so the PFD's random first edges while the oscillator and dividers started set the latch.
  Fix: the deck holds CLR high until the hand-off (T_EN), as the logic will.
- **+ cml_buf_a, sampler, pulser, sscp**: locked (settle 1.1 ps, 2.3 ppm) with a static phase
  error of -7.8 ps, ten times the sscp's input offset (-7.6 mV, 0.65 ps). Cause not yet found: a
  net 1.3 uA into VT, e.g. about 8 fC a pulse of switch charge in the pump (not measured by the
  sscp bench, which is DC). Left for the spe bench (Release 2): the static phase error row is pending.
- **all transistors**: the remaining blocks (vco and coil, buffer B, the divider chain, ref_buf,
  tspc_div2, div4_cml, cml2cmos) went in together, not one at a time: each mixed run took 17 to 24
  minutes once a third of the devices were transistors, and the block decks had already shown
  each of these blocks working. See below.

## Whole transistor loop (model/measure.py loop, tt)
- **Band table took over 13 minutes and the tank never started.** Cause: an `.ic` on the tank
  nodes makes this ngspice hang (also seen on the osc bench). Fix: a 0.2 pC differential current
  kick at t = 0, and the band table as one oscillator with its sources altered between runs
  (38 s) instead of sixteen instances in one matrix.
- **The dividers did not run in the pre-run.** Cause: `.options bypass=1` let ngspice accept a
  false operating point (CML tails off, 50 mA from the supply). Fix: no bypass in any loop deck.
- **"Timestep too small" at 35.6 ns in the pre-run** (trap and gear alike, 4 ps steps), at a REF
  rising edge. Cause not isolated; with a 6 ps largest step the same run passes. The loop runs use
  6 ps (35 steps a cycle at 4.84 GHz), also for their cost: 25 ms a time point for 520 device
  lines and 3077 equations.
- **First whole-loop runs did not lock (tt, N = 30 and 31).** The held sampled voltage went from
  +300 mV through zero to the sine's negative peak (-380 mV) and stayed there for 300 ns while the
  integral path slewed VT at the pump's largest current; at N = 31 DIV drifted to 322 ps from REF
  and OUTSIDE set. Cause: the pumps were enabled at 30 ns, while VT was still recovering from the
  start-up dip (the tank's common mode falls as the oscillation builds and couples onto VT
  through the varactor branch: 0.93 to 0.81 V in 1 ns, back with R C_vt = 20 ns), so the loop
  started 5 MHz above the target and overshot into the sampler's flat top. Fix: the hand-off at
  100 ns, after the dip has settled, and an initial phase error of 30 ps (inside the sampler's
  linear range) instead of 40.
- **Still slow to settle after the hand-off (CI run, 1.2 us).** tt N = 30 and ff lock; tt N = 31
  settles to 0.75 ps but reads 39.9 ppm over the last 500 ns, and ss does not lock. Cause: the
  sscp puts 6.6 fC a cycle into VT with no input (now measured by the sscp bench, row
  sscp_injection): the loop holds 72 - 91 mV of error to cancel it and slews for 0.5 - 0.7 us at
  the pump's largest current first. Not fixed in this release (pending).
- **At ff the loop's operating point took over 20 minutes.** Cause: gmin and source stepping both
  fail on the whole loop at ff (bistable latches, the bias's two states), and ngspice falls back
  to its slow transient operating point. Fix: the loop bench tries a fixed list of settings on a
  one-step transient (default, then gmin = 1e-10 with 50 gmin steps), each within 240 s, and uses
  the first that converges: the default at tt (27 s) and ss (45 s), the second at ff.
- **Filter sized without the oscillator's load on VT.** Cause: the plan's loop equations leave out
  the varactor branch; the vtload bench measures 3.0 - 3.7 pF on VT through R_b (61.6 MHz pole at
  tt), and with the plan's R = 10 kOhm, C1 = 30 pF, C2 = 1.2 pF the loop would have had 3.1 dB of
  peaking. Fix: R = 6 kOhm, C1 = 60 pF, no separate C2, tau = 0.7 ns (model/loop_gain.py).
- **The vco's amplitude at ss was 0.90 V** (DR-9 asks 1.0) on a V/R tail current (20 uA at ss).
  Fix: the tail is fed from a constant-gm output, IGM3: 1.03 V at ss.
- **The divider chain's CML-to-CMOS converter dropped edges at ss at N = 31** on a V/R current of
  20 uA. Fix: it is fed from a constant-gm output, IGM4.

## Blocks (each block's own bench, signoff sim)
### bias
- IGM 19 uA: R_b too large; shortened (l 16 to 13.6).
- The V/R OTA's output had no room for the sky130 pfet's 1.2 - 1.3 V V_SG at 25 uA: unit pfets widened (w=16 l=1 nf=4).
- VS2 0.1 V high: the replica follower was starved by mismatched ladder currents; ladder retuned and the follower given its own sink.
- IVR settled after 1.1 us (OTA slewing 2.2 pF of mirror gates on 3.7 uA): tail doubled, compensation capacitor removed.
- IGM spiked to 105 - 140 uA when EN rose: the kick device was too strong; now w=0.42 l=2.
- VS outputs floated at 0.09 V with EN = 0: an nfet clamp added on VS2.
- Left as it is: the varactor centre moves -2 / +16 / -17 mV (tt / ss / ff) from VMID; a DC replica cannot follow the C-V's own temperature terms.
### vco and coil
- No tail headroom with regular-Vt pairs (V_GS,n + V_SG,p about 1.8 V at 2 mA): lvt pairs.
- First cut ran at 6.8 GHz (device capacitance far below the estimate): 20.4 um MIM to ground each side, bank rescaled.
- K_v bell-shaped: the 0.5 V gate swing smears each slice's C-V over about 1 V of VT and VS1 cannot go below 0 V; slices reweighted 1.5 : 0.125 : 1.0. Still 22 - 43% spread (pending row).
- BSIM4 "Dsub negative" fatal for nfet_01v8 L = 1 with 2 um fingers: 3 um fingers or one finger.
- Tail only 3.55 mA at x40 (V_SD 0.4 V against the diode's 0.9 V): x45.
- Bank switch loss cost 8% of the ss amplitude: switch widths doubled.
- The osc bench's stop time per point was too short for the lowest bands at ss once the tail current rose (no 21st crossing): the stop time now allows a 8% lower frequency and 0.25 GHz more.
### cml_buf_a, sampler, pulser, sscp
- First buffer (nfet pair, output at VDD - 0.2 V): only the sampler's pfet conducted, R_on about 630 ohm, amplitude 0.85 - 1.03 of target over corners. Fix: pfet pair with loads to VSS, so the nfet switches get 1.5 V of drive (R_on about 175 ohm); half-size dummy switches.
- Tail stuck at 1.5 - 1.6 mA (standard pfet in triode): lvt tail mirror.
- Pulser timing capacitor wired drain-to-R (a port-order slip): fixed.
- sscp offset -164 mV, then -43 mV (lvt pair in triode; L = 0.25 mirrors): standard-Vt pair, L = 1 mirrors; -8 mV left.
- sscp leakage 6 nA at ss (narrow short pfet switch): L = 0.35 switches in 1.2 um units; 0.034 nA.
- The pulser's header equation did not describe the circuit (dV 1.15 V, not 0.7; C about 24 fF): rewritten when tau went to 0.7 ns.
### pfd_dz, fll_cp, lpf
- Reset overlap 380 ps (NAND and three inverters): RST = NOR(QBU, QBD), one stage earlier; 170 ps.
- Dead zone 392 - 491 ps: sharper threshold inverter and a smaller RC line; 204 - 328 ps now.
- The pump passed 100 - 220 ps pulses before OUTSIDE set: one strong set nfet driven by the excess, matched edges along the path to UP.
- A two-inverter delay on the pump path swallowed the excess pulses: removed.
- Preset took 787 ns at ss with a 2 um switch (V_GS 0.86 V near V_th with body effect): 8 um.
- Leakage read as gmin only (ad/as = 0 models no junctions): drawn ad/pd on the switches that face VT.
### buffer B and dividers
- Two stacked nfet pairs do not fit at 1.71 V: lvt switching pairs, the clock AC-coupled and re-biased at about 1.1 V.
- The chain did not divide at ss: the second CML cell (2.58 GHz, 0.37 V clock) had ring gain below 1 about its balanced state, where the operating point starts; hold pairs 3 to 5 um.
- `.options bypass=1` gave a false operating point (tails off, about 50 mA): removed.
- N = 31 read as 30 with the NOT-MI pair at 0.05 mA (too slow for MI's pulse): kept at 0.1 mA.
- The CML-to-CMOS converter dropped edges after a /3 cycle at 0.41 V input: CML swing 0.5 to 0.6 V.
- ref_buf: REFB 10 ps early: TG widths set by simulation and a 10 fF dummy on REFB; edges 50 - 53 ps at ss: larger final stage.
### div4_cml and cml2cmos
- cml2cmos latched up (a cross-coupled pair on high-impedance nodes): a weak pair on the near-full-swing nodes of two equal inverter chains instead.
- cml2cmos duty 39 - 44% at ss: one more inverter, the two chains joined so common trip errors cancel; 51.8%.
- div4_cml never divided (clock DC-coupled at VDD - 0.25 V kept both clock devices on): clocks AC-coupled onto gates biased at 0.64 VDD.
- div4_cml latch lost its state in hold (loop gain < 1): 8 um hold pair, 16 um clock pair.

## Benches
- ngspice's `meas` prints `name = value` lines that signoff would judge: every `meas` goes to /dev/null or figures are computed with vectors.
- In `let`, `<` and `>` are file redirection: `lt`, `gt`, `ge`.
- A control vector named `vdd` clashes with the node: `.csparam`.

## Release 2: the first review's repairs (block decks at five corners, on the bias cell)
Runs: `signoff sim signoff/eupsa.toml BENCH --corner CORNER`, one bench at one corner.
- **Every block measured without junctions (RV-3).** Cause: the kit's fets default to
  ad = as = pd = ps = 0. Fix: every fet line carries them for its w and nf (tools notes' formula);
  bands moved down about 1 %, the fixed capacitors were re-centred.
- **sscp's charge came after the pulse (RV-1).** Cause: output devices switched at their sources,
  which charged back into VT after each pulse (7.4 fC a cycle at tt). Fix: output devices always on,
  their drains steered by transmission gates between VT and a dummy node a unity-gain buffer holds
  at VT. Along the way: minimum gates at mid-rail were 11 - 13 kOhm (share 0.62; fix: 2 um lvt gates
  on one shared drain node); the standard-V_t pair put the tail in triode (fix: lvt pair); the
  dummy node sat 45 - 100 mV off VT (fix: buffer tails doubled; 27 - 61 mV left).
- **Pulse width followed the bias current (RV-5, RV-6).** Cause: tau = C dV / (2 IGM2), 452 - 1170 ps
  over the five corners once fed from the bias cell. Fix: the width locked to the reference period
  by a loop on PULSE's mean against (7/64) VDD: 706 - 713 ps. Its start-up takes 0.17 - 0.43 us, so
  the sscp, spe and loop decks start it settled (a source of its width, or .ic on its loop nodes).
- **Dead zone 380 ps at ss/-40 C, and a 1.9 ps "pulse" inside it at ff/125 C (RV-5).** Cause: an
  inverter reading a slow RC ramp trips at the pfet's |V_th| (0.41 - 0.75 V); the "pulse" was UP's
  0.55 mV leakage level integrated over 6.4 ns by the bench. Fix: the ramp is held at the pulse's
  end and read by a clocked comparator against a resistor-ratio reference (182 - 319 ps); the bench
  subtracts each output's level before the edge.
- **FLL settled 47 - 226 ps off with DZEN = 0.** Cause: fll_cp's idle node rested at a diode clamp,
  not at VT, and the sink's dummy switch opened before its VT switch closed. Fix: followers hold the
  idle node at VT, 1 pF on it, the dummy switch driven by the inverse of the VT switch's gate.
- **No fabric clock at ff/125 C nor at ss/-40 C (RV-5).** Causes: div4_cml's hold pairs could not
  regenerate on their share of the tail at ff/125 C; cml2cmos's standard-V_t inverters ran at 4 uA
  at ss/-40 C and 1.71 V. Fix: hold pairs w 8 -> 20 and 5.2 -> 13; cml2cmos's mid-rail stages lvt.
  The same cml2cmos change restored the divider chain at ss/-40 C.
- **Oscillator amplitude 0.93 V at ss/-40 C once settled (RV-5).** Cause: tail = 160 x a constant-gm
  current of 16.4 uA there. Fix: a V_GS/R share in the tail's reference and band-scaled tail
  segments (1.031 V). The first V_GS/R loop latched at ss (a standard pfet diode left its follower
  in triode): lvt diode and tail.
- **Bank switches saw 2.4 V at ff (RV-8).** Cause: the off nodes sat at VDD and swung through the
  MIMs. Fix: off level VDD/2: worst 1.94 V.
- **osc deck measured while the varactor gates settled (RV-8).** Cause: 1 ns after the kick the gates
  were up to 0.12 V off VT and the amplitude read 6 % high. Fix: a 10 ns wait, the gates' remaining
  offset printed.
- **Sampler's pfets did nothing (RV-8).** Cause: at the 0.18 V common mode they never conduct, and
  their overlap cancelled against their own dummies. Fix: removed; the switch is a 10 um lvt nfet.
- **The held amplitude differed by N (0.44 V at N = 30, 0.39 V at N = 31).** Cause: at REF's fall the
  dummy sampler reconnects capacitors that hold buffer A's output from T_ref/2 earlier, 15 cycles
  (N = 30, in phase) or 15.5 (N = 31, anti-phase), while the main switch is still closing. Fix:
  break-before-make in ref_buf (REFB rises after REF has fallen).
- **bias off current 2.07 uA at ff/125 C.** Cause: the VMID divider's pfet switch at L = 0.15. Fix:
  L = 0.5, w = 40.
- **bias_starts failed at ff/125 C by design.** Cause: it asked every output within 12.5 - 37.5 uA,
  but the constant-gm outputs are 40.7 uA there by design. Fix: every output within 10 % of the same
  corner's settled current (EN stepped with VDD on), none below 12.5 uA, and the start-up off.
- **Planted faults stale.** Cause: their context lines lacked the junction areas. Fix: regenerated
  from the current files; each applies with `patch -p1` and was run on a copy.
- **ngspice:** a `meas` made before `linearize` is not in the new plot; `alter` before `alterparam`
  and `reset` is lost; `u(0)` is 0.5 (a sine gated by it still moves the operating point); node
  names are blind to case (`ib2` shorted `IB2`); kit nfet w=4 nf=2 l=1 stops at ff/125 C (Dsub
  negative in nshort_model.21): nf = 1; `signoff sim` empties its --out folder each run.

## Release 2: the loop bench (model/measure.py loop, tt, N = 30)
- **Each lock run 18 - 21 minutes on a loaded machine.** Cause: about 9 - 14 ms a time point with
  520 devices; the points are set by the largest step (3.8 Newton iterations a point; looser
  tolerances saved 11 %). Fix: the run is only as long as its rows need (732 ns) at 25 steps a cycle.
- **VT dipped 50 mV at start and the loop started 4 MHz off.** Cause: the varactors' mean
  capacitance under the growing tank swing draws charge from VT. Fix: the bench holds VT and C1's
  plate at the preset through a switch until 20 ns (a settled start).
- **The loop settled 26 mV of VT away from the fine curve's preset (1.2 MHz).** Cause: the fine curve's
  oscillator instance has other loads than the loop's. Fix: the pre-run measures the loop's own
  frequency with VT held and moves the preset by the fine curve's K_v.
- **The loop's K_v had a slow part, and the oscillator drifted after start-up.** Cause: the varactor
  slices' source/drain levels VS1..VS3 hang on the bias's 76 kOhm ladder with 0.2 pF: the slices'
  channel charge, which moves with VT and with the tank's swing, moved VS by up to 0.1 V; a 30 mV VT
  step gave 3.2 MHz at once and 1.2 MHz more over 0.1 us, and the pre-run's two-point K_v read 85
  against the fine curve's 138 MHz/V (tt, N = 31). Fix: 10 / 2 / 10 pF on VS1..VS3 in the vco: the step
  is one step (4.44 MHz, 148 MHz/V) and the start-up drift fell from 2.4 to under 1 MHz.
- **The operating point of the loop deck was chosen under a time limit.** Cause: each setting was
  tried for at most 240 s; on a loaded machine both timed out at ff, N = 30 ("no setting converged").
  Fix: one setting (gmin = 1e-10, 50 gmin steps, 300 iterations) and no time limit: a failed
  stepping fails the bench.
- **The loop's operating point failed with the chain's new converter (CI run).** Cause: the
  converter's self-biased inverters sit at their trip point with very high gain; gmin and source
  stepping failed at four of six loop runs, and ngspice's transient fallback (10 us by default, an
  oscillator in the circuit) ran 40 minutes before the runs were stopped. Fix: the converter's DC
  levels, solved alone at the corner, as .nodeset hints, and the transient fallback bounded to 2 ns,
  under which true gmin stepping converges at tt and ss. At ff -40 C stepping still fails (with the
  bias's levels as hints too); the bounded fallback there left the bias starting up and the
  oscillator started only after 80 ns, so the bench now refuses an operating point not found by
  stepping: the ff loop rows are pending.
- **The loop's first hold edges read 20 ps where 30 ps was set.** Cause: the held transfer flattens
  beyond about 18 ps, so the pump slews and the loop pulls in slowly from there. Fix: an initial
  phase error of 15 ps, inside the linear range.

## Release 2: the divider chain's converter (div bench, five corners)
- **No DIV at the 1.71 V corners, and a miss at 4.7 GHz at ss/125 C.** Cause: the chain used the
  output path's cml2cmos, built to drive 200 fF: 312 - 625 ps of delay, and a 0.55 V pp input need
  at ss/-40 C; its delay sits inside the Vaucher loop through d1 and pushed the loop onto T or 3T,
  so edges were dropped after each /3 cycle. With an ideal converter of the same delay the chain
  divided. Fix: a cell of its own, cml2cmos_div: AC-coupled self-biased lvt inverters, two stages,
  64 - 135 ps; divides at every corner's top + 5 % and at 4.25 - 5.1 GHz at both ss corners.
- **The div deck's operating point hung at ss/-40 C** (gmin and source stepping failed; the
  transient operating point ran 5 - 18 minutes). Fix: gmin = 1e-10 with 50 steps, as the loop bench.

## Release 2: the model bench (model/blocks.py, tt)
- **20 pfd_dz instances in one transient** took 4 minutes and 2 GB for 8 of 22 ns. Fix: one
  instance, DIV's pulse altered between short runs.
- **"Timestep too small" at REF edges while bisecting OUTSIDE's set point** (it passes 1 ps smaller
  or 0.5 ps off). Fix: a fixed grid; a case that stops early is re-run at 5 / 4 / 3 ps and fails loudly
  if none reaches the end.
- **The pulser's width read 3.2 ns** in a 5-cycle deck (its width loop settles in 0.17 - 0.43 us).
  Fix: the width read after 0.8 us; the sscp deck takes an ideal PULSE of the measured width.

## Release 2: the detector benches (spur, spe)
- **spe's first cycles skewed by 13 ps.** Cause: the operating point saw the sine's value at t = 0
  (ngspice's u(0) is 0.5). Fix: the sine gated with (time > 0 ? 1 : 0).
- **spe took 29 s a mismatch sample** with ten closed-loop cycles. Fix: three cycles and a Newton step
  to zero net charge a cycle: about 9 s.
- **spur needed 25 cycles of the whole detector to settle the filter.** Fix: the harmonics of the
  current into VT at zero net charge, times the impedance on VT from an AC analysis in the same deck,
  checked once against a 26-cycle transient (322 - 328 against 330 uV at tt).

## Release 2: the logic (logic/, cocotb on Icarus)
- **The lock bit stayed set for one cycle after the state left LOCKED** (found by n_change_in_lock).
  Cause: its input was the current state. Fix: its input is "stays in LOCKED", so it falls on the
  edge the state leaves.
- **Hand-off stuck one oscillator period out** (model bench, ff 125 C, band 0's edge). Cause: the
  FLL handed off while its phase still rang (+132 ps); the sampler took the edge at +201 ps = T_vco,
  where pfd_dz's OUTSIDE (181 ps) fires but its dead zone (206 ps) stops the FLL, so HANDOFF waited
  for the 12 us timer and then tried the wrong band. Fix: an OUTSIDE in HANDOFF returns to the FLL
  with DZEN = 0, under the same timer (tests handoff_slip, handoff_outside_stuck).

## Release 2: the model comparison (model/agreement.py)
- **The model started from the loop's printed hand-off figures disagreed by 11 - 42 %.** Cause: the
  loop is still pulling in when the step comes (3 - 6 ps), and freq_error_handoff_ppm averages the
  10 ns before SSEN while the FLL still moves VT. Fix: the model's start (frequency offset, constant
  charge a cycle) is estimated from the loop's own samples between the hand-off and the step.
- **The model's Plant started locked rang +-25 ps every cycle.** Cause: Plant places DIV N cycles
  after the first REF edge, a near-full-period UP pulse in the first cycle. Fix: the comparison puts
  DIV on REF's edge (acquire() is not affected: PRESET blocks the FLL there).

## Release 2: the oscillator's K_v over the corners
- **|K_v| at VT = 0.85 V spread 122 - 172 MHz/V over the corners, and the lowest band's fine range
  was 86 MHz at ff 125 C.** Cause: the bias's VS1 is clamped at 0.04 - 0.13 V and does not track the
  lvt threshold, so slice 1 sat about 0.1 V nearer VMID at ss -40 C; with the outer slices inside the
  swing, |K_v| goes as 1/A, and A spreads 1.03 - 1.30 V (|K_v| A = 176 - 179 once the levels
  track). Fix: the vco makes slice 1's and slice 3's levels with replica followers on VM-divider taps
  (VS2 - 0.21 V, VS2 + about 0.43 V), wide enough that VT = 0.85 V lies near both slices' reach;
  slice 1 is 1.3 x slice 3. Result: 118.9 - 141.6 MHz/V, flat within 2.9 - 12.9 %, fine range at
  least 91.0 MHz.
- **An amplitude loop on the tail (not kept).** Cause: a single-ended peak detector on TP/TN against
  the tank mean plus a VDD fraction compares a peak whose height differs from A/2 (the waveform is
  asymmetric); its soft transition left A at 0.95 - 1.23 V. Not taken further: holding A would be the
  root fix (a differential peak detector and an error amplifier settling inside the deck's wait).

## Release 2: the noise estimate (model/noise.py)
- **No MOS noise found.** Cause: in the kit's compatibility mode ngspice names MOS noise vectors
  `onoise.m.X....id` (dot separators) and resistor vectors `onoise_r.X_thermal`; the first parser
  found no MOS devices, so the white noise came from resistors only. Fix: split_noise_name reads both.
- **The ISF's kicks clustered in phase.** Cause: the deck runs 0.5 % above N f_ref, which adds
  8.6 e of a cycle to each kick's phase; with a 1/K step the kicks paired up, with a golden-ratio step
  the increment fell near 2/3, leaving 0.23 - 0.27 cycle gaps and a 6 % error in the ISF's mean.
  Fix: the frequency predicted with the 1.005 ratio and the golden-ratio step kept (gaps 0.08 - 0.10
  cycles); the largest gap is printed and one over 0.3 cycles fails the bench.

## Release 2: the fabric clock's gate (circuits/fabric_gate.spice)
- **Flop 1 never set (unit deck, ss -40 C).** Cause: the transmission gates' nfets were written
  drain, source, gate. Fix: drain, gate, source, bulk order on every pass device.
- **The first pulse's enable arrived 6 ps before CK rose (ss -40 C).** Cause: minimum inverters into
  5 fF wire loads; the flops' clock lagged CK by 390 ps. Fix: one 1/2 um clock inverter (latch on
  CK / ckb, flops on ckb / ckd), the latch's output straight into the NAND, flop 2's output
  buffered: 201 ps of slack in the outpath deck.
- **Fabric duty +2.9 % at tt.** Cause: the NAND's single 6 um pull-up made OUT's fall 26 - 40 ps
  slower than its rise. Fix: pull-up 9 um; the edges agree within 3 - 25 ps.
- **The delayed reset depended on how long FABRIC_EN had been high.** Cause: the RC node charged
  through R too. Fix: a pfet pulls it to VDD at once while FABRIC_EN = 1.
- **The outpath deck took 10 minutes.** Cause: device count times 3 ps steps; .if with alterparam
  cannot split the netlist with the sky130 models. Fix: the phase sweep on the real paths, one
  static extra gate, a 35 ns ratio window (91 - 124 s).
- **Crossing counts dropped the last edge** (mean() x length() rounding). Fix: floor(x + 0.5).

## Release 2: the loop filter re-centred (circuits/lpf.spice)
- **The lpf sized for the old loop-gain spread peaked 2.09 dB at ss -40 C** (DR-5, VT 1.25 V) once
  the vco's K_v and the sscp's g_m R tracked over the corners. Cause: the pole
  1/(2 pi R (C2 + C_vt)) at the crossover at the highest-gain corner. Fix: R 3.95 kOhm, C1 180 pF
  (1.39 dB at DR-5's points, 1.17 dB at the lock points). DR-5's least bandwidth at ff 125 C, VT
  0.45 V is 3.51 MHz: no R meets both DR-5 rows with today's spread (pending dr5_bandwidth).

## Release 2: the loop bench's start
- **No whole-loop operating point at ff -40 C.** Cause: gmin stepping fails at 1e-4 and source
  stepping stalls at 39.6 %, KLU reporting a singular matrix; the 2 ns transient fallback left the
  bias starting up (VMID 0.19 V) and the pre-run read K_v = 3682 MHz/V. Fix: the loop decks start
  from a built state: the bias and pulser settled in their own deck, the oscillator's DC point,
  the pumps' own DC points, and a 20 ns start deck with the tank held at rest.
- **The built start with .ic and uic kicked every pfet.** Cause: uic leaves the devices' internal
  body nodes at 0 V (no .ic reaches them), so the junctions kicked drains and sources at t = 0 and
  the oscillator ran up to 200 ppm slow over its first 20 ns; the sources' own nodes left out of
  .ic had put a 1.8 V step on every capacitor to VDD. Fix: every node but the tank's clamped by
  .ic without uic (ngspice solves the rest); start_check compares the built state with the whole
  loop's DC op where it converges: slow nodes within 3.1 mV at tt and 4.6 mV at ss 125 C.
- **The hand-off frequency error read +-100 - 200 ppm from a 10 ns window.** Cause: the window
  (1.56 reference periods) reads the oscillator's ripple at f_ref. Fix: a one-period figure
  (freq_error_handoff_tref_ppm) beside it.

## Release 2: the lock run's sequence in its own deck
- **ss 125 C, N = 31 did not lock: OUTSIDE fired in the FLL phase and stayed set.** Cause: REF's
  phase came from a separate pre-run, and the divider's phase after the tank's kick is not the same
  in two runs: in the lock run DIV rose 636 ps (3 oscillator periods) before the buffered REF, where
  the pre-run had put them 17 ps apart; the deck's fixed schedule never re-armed the latch. Fix:
  one lock deck whose .control script stops the transient, measures this run's own DIV edge, buffer
  A's crossings and the ref buffer's delay, places REF (held low over one long phase, no runt) and
  runs the hand-off as the logic does, re-arming OUTSIDE's latch and restarting the count; the
  pre-run is gone (its frequency and VT moves now come from stops A and B of the lock run).
- **The first placement put the buffered REF 420 ps after DIV.** Cause: REF's source rise was set
  on DIV, so the ref buffer's 335 ps delay (ss 125 C) came on top. Fix: the source's rise is DIV's
  minus the measured buffer delay; a test on ideal sources (tests/test_lock_sequence.py) checks
  the placement, the hand-off order, the re-arm and the give-up.
- **With the window 64 ns after the phase step, ss 125 C, N = 31 read 18 ppm.** Cause: the step's
  slow tail (the loop's zero: 12 ps above the static error decaying with about 165 ns) moves the
  fabric clock's phase inside the frequency window. Fix: 150 ns from the step to the window.

## Release 2: the static phase error's cause (spe, mismatch)
- **The sscp's down mirror sets 94 % of the locked phase's spread.** Found by the spe deck with
  mismatch off and one device's V_th moved at a time (ff 125 C, ss -40 C): the 2:1 nfet mirror
  xna : xdo : xdx at L = 0.3 carries 4 IB, 0.7 - 1.1 ps a mV of V_th. Tried: source degeneration
  of about 1 kOhm (it lifts node da and the pair leaves saturation at ff 125 C: g_m R 0.43,
  injection 4.8 fC), an hvt pair with a standard-nfet mirror (headroom back, but the tails' V_SD
  falls at ss -40 C: injection 5.1 - 6.5 fC, pulse gain 0.92), both together (7.8 ps worst). Not
  fixed: the fix is a pump whose standing current passes no fast mirror (pending static_phase_error).
- **bypass=1 in the outpath deck gave a false run at ff -40 C** (off level 11.9 %, every other
  figure failed) while it cut the device loading by 35 %. Cause: bypassed BSIM4 evaluations (as in
  the Release 1 pre-run). Fix: no bypass; the deck's time came down by one bias cell for both
  paths, a largest step of 1/(50 f_top), a shorter FABRIC_EN period and ratio window, pulse sources
  that stop after their last pulse, and KLU (50 - 69 CPU seconds a corner, was 107 - 125).

## The second review's repairs: the preset (circuits/vpre.spice, lpf, logic; lpf deck, five corners)
- **The preset starved every CML tail (RV-9).** Cause: PRESET tied C1 (180 pF) to the bias's VMID, a
  22 kOhm divider that is also the V/R reference; the lpf deck's ideal VMID and the model's instant
  preset hid it. Fix: the vpre cell (a res_high_po divider at VMID's ratio, 330 Ohm, on only while
  PRESET is high, VPRE at VDD when off), PRESET through BIAS, T_PRESET 79 cycles. The lpf deck on the
  bias cell reads 314 - 770 ns of settling and an IVR droop under 3e-5 % (a copy of the deck with both
  filters tied to VMID read 36 % and did not settle in 15.5 us).
- **C1's switch saturated from 1.3 V.** Cause: xs2 at w = 16 sits in saturation with its source at the
  level (V_GS about 0.9 V and body effect): C1 took 1032 / 1057 ns at ss 125 C / ss -40 C. Fix: w = 48
  (739 / 770 ns).
- **A search restarted outside BIAS would have had 153 ns of preset.** Cause: the first trial's wait
  shortened to T_BAND everywhere once PRESET covered BIAS. Fix: the flag pre_ok; the cocotb case
  n_change_in_lock checks VT at the first window (-6.6 mV without the flag).

## The second review's repairs: the vco (tailf and osc decks, model bench; five corners)
- **One flicker source was the jitter (RV-13).** Cause: the tail's reference (xmm, xmi, the bias's xm1)
  reached the tank times 148; xcpb's pole was tens of MHz. Fix: R_f C_f on the tail's gate, 0.11 - 0.19
  MHz, bypassed by FAST (PRESET): the estimate 0.21 - 0.43 ps (was 0.54 - 1.26).
- **The noise estimate left out thermal noise that reaches the tank only at low frequency.** Cause:
  noise.py took only flicker below the oscillator's offset band, so the reference's thermal noise
  behind xcpb, and now R_f's, were missing. Fix: a low-frequency thermal term for each such device.
- **Segments turned on in about 0.3 us.** Cause: the segment switches xp have their source at pf (mid
  rail) and body effect left them weak. Fix: lvt (83 - 141 ns).
- **An off segment pull-up leaked 5.6 nA into the filter node at ff 125 C** (1.2 mV on R_f). Fix: L = 1.
- **The varactor levels drifted through the lock run (RV-11).** Cause: 10 pF behind followers of about
  110 kOhm (about 1 us), and the bank's rectified current into VM moved the followers' taps on a shared
  string by 5 - 10 mV as the tank started. Fix: followers at 12 and 2 times the current at the same
  density, 1 pF (9 - 20 ns), VM on a string of its own; the loop run's drift over its last 300 ns is
  -0.01 to 0.3 mV.
- **Short benches read the levels' step.** Cause: with fast levels, a deck that measures 10 ns after the
  tank starts sees the slices' charge step (K_v off by up to 5.4 %, ss -40 C's spread 20.2 %). Fix: the
  osc deck's K_v points after 80 ns, the model bench's fine curves at 55 - 60 ns (the osc deck now takes
  5.5 - 8.5 CPU minutes a corner: pending osc_deck_run_time).
- **res_xhigh_po carries no noise in the kit's ngspice model** (its body is a behavioural resistor);
  res_high_po is noisy in the combined models that signoff loads. Not a fault here (VM's noise does not
  reach the tank), noted for any later use.

## The second review's repairs: the lock run from the chip's hand-off phase (loop bench)
- **The lock runs never ran the pull-in the chip needs (RV-10).** Cause: the first hold was placed
  15 ps after a crossing, inside the held transfer's linear range. Fix: +0.4 T_vco at N = 30, -0.4 T_vco
  at N = 31, DIV at the FLL's settle point through REF's high phase (T/2 + skew, |skew| <= T_vco/2),
  and the step only once the pull-in has settled within 2 ps.
- **Judging "settled" by loop.locked's 300 ns test before the step cost about 200 ns a run.** Cause:
  after an 85 ps pull-in the loop's zero leaves a tail of about 3 ps decaying with 0.5 - 0.9 us, and the
  300 ns window waited out part of it (the first runs took 51 - 54 CPU minutes). Fix: the pre-step
  test is a 2 ps band over the last 16 periods; loop.locked still judges the last 300 ns after the step.
- **The model's PFD counted a pulse that straddles REF's rise twice.** Cause: Plant._pfd added the
  pulse's part up to the cycle's end, then its whole width again at the next REF edge (at ff 125 C,
  N = 30 from -0.45 T_vco a 118 ps pulse read 236 ps, past the dead zone). Fix: each cycle counts its
  own part.
- **The hand-off frequency error is not ripple.** Cause: the old column read buffer A's crossings over
  a part of a period; read from the tank over two whole reference periods it is still +119 to +125 ppm
  at tt: the oscillator drifts after stop B's VT move. Fix: the column reads the tank over whole
  periods.

## The second review's repairs: the crossings (block decks outside CI, signoff/crossings.toml)
- **div23_cml lost /31 at ff 125 C 1.71 V from 5.0 GHz.** Cause: NOT MI swung only 0.6 V while the
  chain's swings shrink at speed, so the mode latch's NOR never switched. Fix: NOT MI at 0.8 V (0.15 mA
  into 5.3 kOhm); 8 kOhm at 0.1 mA was too slow at ss -40 C, 0.6 V at twice the current still failed.
  Kept as rows div_n30_ff125_1v71 and div_n31_ff125_1v71 (ff 125 C at vdd = 1.71).
- **The div deck did not finish at ss -40 C 1.89 V.** Cause: the operating point fell through to
  ngspice's transient operating point (the latches' clocks are AC-coupled, balanced at DC), which ran
  for over 30 minutes. Fix: KLU with gmin 1e-10, dynamic gmin stepping and rshunt 1e10: all 11
  operating points by stepping in 1.3 - 6 s.
- **The div deck's /30 window read the chain's settling** (29.988 - 29.991). Fix: the window starts at
  20 ns.
- **The div and outpath decks' test frequencies were older than the oscillator table**, and no deck
  sees the passives. Fix: div follows temperature only (the top band + 5 % at -40 / 27 / 125 C);
  outpath's table by supply raised; the passive crossings run with the frequency given.

## The second review's repairs: after the first CI run of the tree (481bb06)
- **The jitter goal measured no figure.** Cause: the [[goal]] named the bench's figure
  (model.jitter_ps); a goal reads the run's figures, which are the rows' (spec.ROW). Fix: the goal
  names spec.jitter, the jitter row's figure (model.jitter_ps at the larger N).
- **The loop runs' static error does not match the spe deck's** (up to 12.4 ps against about 1 ps at
  N = 31). A likely cause, from drift runs of the oscillator alone (not yet shown to be the whole of
  it): the loop bench starts the bank's off level VM and the tail filter's node from the oscillator
  at rest; VM takes about 1 us to settle once the tank swings and the filter's node creeps with its
  1 us time constant, so VT is still ramping (5 - 12 mV/us) when the error is read. Not mended in
  this issue (pending `loop_static_error_gap`).

## Release 3: the oscillator core drawn (layout/vco.py)
- **The drawn core's bands fell 4 - 6 %** (tt: highest band 5174 -> 4856 MHz, lowest 4408 -> 4231 MHz;
  coverage margin -24 MHz). Cause: Magic's extraction puts 265 fF of wiring on TP and 267 fF on TN
  against the schematic's 15 fF estimate: the MIM plates' fringe, the pair's rails over the tail's
  strips, TP to TN. Fix: the fixed MIMs cut from 19.2 to 15.8 um a side (about 120 fF differential);
  the bands came back within a few MHz of the schematic's (docs/bandshift.md).
- **The drawn core ran 2.2 times the schematic's time** in the vcocore deck (Magic writes one device
  a finger: 465 transistors for 49). Fix: the project's extraction (layout/merge.py) joins each
  device's fingers into one multi-finger device, as the schematic writes it; what remains (1.7 -
  2 times) is the strings' 75 resistor segments and the wiring capacitors on them.
- **The model bench could not find the varactor slices** in the drawn core (noise.py reads them by
  name, and the tailf deck probes xmt and the segments by name; Magic numbers its devices). Fix: the
  project's extraction names every device as the schematic does (layout/merge.py).
- **The merged extraction wrote 26 of the 49 transistors source first** (xmt, xt0 - xt2, xmn1, xf1,
  the bank switches xs1 and xs2, ...; xt3 drain first), and would have dropped without a word a
  device of a kind it did not know (none in this extraction; design review RV-19). Cause:
  layout/merge.py wrote each device in the order of the first finger Magic listed, and rewrote only
  transistors, resistors and MIMs. The circuit was the same, but ngspice's [id] is the current into
  the drain as written: tailf's sum of xmt's and the segments' [id] mixed signs once xt3 was on. Fix:
  drain and source in the schematic's order (areas with them); a device of another kind, or outside
  the vco cell, stops the merge; tests/test_merge.py. tailf's drawn-core figures predate the fix.
- **The tail stepped 0.33 % when the bypass opened** (tailf at tt, row tail_filter_fast_fall, at
  most 0.2 %; 0.057 % on the schematic). Cause: FAST's met2 ran beside pf's and pb's to the same
  spine band (1.8 fF into pf, 10 fF into pb), which the bypass pair's charge balance did not hold.
  Fix: FAST leaves its devices toward the other band: 0.1 fF into each, 0.118 % at tt.
- **The coverage row could never pass with the side cells listed in signoff/vco.toml.** Cause: a row
  fails while any cell of its bench has no layout. Fix: the vcocore deck includes the bias, coil and
  buffer cells itself; the configuration lists the drawn cell alone.
- **The planted layout fault's build failed instead of LVS.** Cause: `signoff extract` (part of
  `make layout`) refuses a layout that does not match its schematic. Fix: the fault rebuilds the GDS
  alone (`make layout-gds`).
- **Design rules while drawing**: neighbouring precision resistors 1.5 um apart broke rpm's 0.84 um
  spacing (now one rpm region over close neighbours); two met2 pads of one net 0.075 um apart at a
  spine, and two via2 fields of one net overlapping (now one field and a met2 join); a MIM tab
  0.075 um from another terminal's met2 (a MIM now moves up until its tab clears every terminal on
  its side). The script's own check (selfcheck) names such meetings of two nets before LVS does.
- **The bank's bits as unit MIMs cost the amplitude at ss 125 C.** Units of 4.7 um (the old LSB's
  plate) raised the bank by 4 %: a bit's plate perimeter, with the kit's perimeter term and
  Magic's fringe, now grows as 2^k instead of 2^(k/2). The lowest bands fell and the least amplitude
  at ss 125 C went from 1.012 to 0.998 V (locked at least 1.0; osc drawn-core runs). Fix: the unit
  is 4.6 um, so 15 units hold about the old total (1.008 V).
- **The drawn core's fine range at ff 125 C (88.2 MHz, at least 90) and |K_v| at ff -40 C (113.3,
  117 - 143).** Cause: each slice-1 and slice-3 gate carries about 25 fF of wiring to ground (its
  coupling MIM's bottom plate over the substrate 17 - 19 fF, the rest the level's spine) beside
  C_var 90 - 245 fF, so the slices' share of the tank fell. Fix for the fine range: slices 1 and 3
  4 % wider (91.1 MHz). Not fixed for |K_v|: its spread over the corners (1.23 : 1) is wider
  than the row's window (1.22 : 1). Widening the slices moves every corner by about the same
  share, so at ff -40 C it reads 116.0 against ss 125 C's 142.5 (pending `osc_kv_mid`).
- **DR-5's peaking at ss -40 C read 1.53 dB on the drawn core** (at most 1.5; 1.46 on the
  schematic). Cause: the pole 1/(2 pi R (C2 + C_vt)) sits near the crossover, and the drawn core's
  K_v and held slope moved the crossover toward it. Fix: the lpf's own C2 cut from 1 to 0.5 pF.
  A sweep of R, C1 and C2 on the fits then committed (`loop.bandwidth_peaking` at DR-5's forced
  VTs; a few lines not kept in the tree) read 1.30 dB with the least bandwidth 3.54 against
  3.57 MHz. The model runs with the unit bank and the wider slices read 1.37 dB and 3.69 MHz.

## RV-19: the model bench within CI's budget (model bench, tt and ff 125 C)
- **The fine curves' slice levels held through the tank's start.** VS1X and VS3X were held at their
  operating point (1 uF behind a bench switch) for the first 4 ns, so that the curves could be read
  early. Cause: at the window's ends (VT 0.40, 0.50 and 1.20 V) the oscillating level lies several
  mV from rest, so after the release the frequency still settled from 1.5 - 2.2 MHz off at 4 - 8 ns
  with the followers' 20 - 25 ns (tt, N = 30). Fix: no hold; the curves are read at 25 - 30 ns,
  |K_v| within 1.1 % of the 55 - 60 ns reading (blocks.measure_bands).
- **The held transfer at 25 steps a cycle** read the held slope 2.6 % (N = 30) and 1.3 % (N = 31)
  steeper than at 50 (tt) and saved only 30 - 40 % of the deck's time: the sampler's edges set the
  steps. Fix: 50 steps kept.
- **The ISF from 12 kicks** (100 steps a cycle, dividers on buffer B) read the jitter 6.2 % (N = 30)
  and 3.2 % (N = 31) lower and the ISF's rms 5.7 % lower: 12 phases up to 0.15 of a cycle apart
  are too coarse for its linear interpolation. Fix: 20 kicks kept, at 100 steps a cycle with
  buffer B into 30 fF (jitter within 0.8 %, tt).
- **The pulser's run from near its settled point failed its own check at ss 125 C.** 50 periods
  from VC = 0.76 V with the width asked to move at most 0.05 ps over the last 10: it moved 0.10 ps
  (a slow tail, ~40 ns, 0.2 ps in size), though it read within 0.011 ps of the 0.8 us run from
  VC = 0. Fix: 60 periods and at most 0.2 ps (0.03 % of tau).

## RV-19: the osc deck's cost, and one deck for the band ends (benches/osc.sp)
- **Two decks measured the band ends.** benches/vcocore.sp (signoff/vco.toml) was a copy of the osc
  deck's hook-up, start and measure at VT 0.4 and 1.3 V, with an 8 ns wait where osc waits 10 ns. Fix:
  vco.toml's bench vcocore runs benches/osc.sp; its [spice] init sets osc_band_edges, so the deck runs
  only the 32 band ends there, and it prints margin_mhz in both; vcocore.sp removed.
  benches/bandshift_table.py reads the osc deck's names (GHz, band ends named by VT).
- **The osc deck's K_v points waited 80 ns each** (6 of its 54 transients, 46 % of the simulated
  time). Fix: 50 ns, where |K_v| at 0.85 V lies within 0.3 MHz/V of the 80 ns reading at four corners
  (docs/vco.md, "The osc deck's waits").
- **The K_v points in one transient with VT stepped read the slices' levels' memory** (tried, not
  kept): each 0.14 V step moves VS1X by about 12 mV, half of it still there 25 ns later; sweeping up
  and down gave the mid secant +0.9 and -1.5 MHz/V off the separate starts at tt.
- **A shorter wait for the band points flatters the tightest rows** (looked at, not kept): at 8 ns the
  amplitude reads 0.05 - 0.2 % and a band's fine range 0.8 MHz (tt) above 10 ns's, which already read
  0.05 - 0.5 % and 0.4 MHz above the 80 ns values. The deck now prints amp_creep_kv_pct.

## RV-19: the loop's settling run (model/measure.py loop, benches/settle_pll.spice; tt, N = 31)
- **Fewer time steps in the settling run.** With the oscillator and the dividers behavioural, the
  step was tried at 16 and 12 a cycle to cut the run (development runs with the committed tt fit,
  kept outside the tree). Cause: buffer A, the sampler and the pump are still transistors on a
  4.8 GHz sine, and the hold's edge needs the steps: at 16 a cycle the model's step error read
  16 % against 5.7 % at 25 and the settling 1.5 against 0.5 ps, for 17.9 against 20.3 CPU minutes;
  at 12 the loop did not settle within 2 ps by T_PULL_MAX. Fix: 25 steps a cycle, as the whole run.
- **The loop bench read the committed fit (RV-16).** A corner without model/fits/CORNER.json could
  not run. Fix: the bench measures its own band table, fine curve, held transfer and the comparison's
  blocks (model/blocks.py fit_model, its own N only) in the same run, and keeps them as fit.json.

## Issue 26: the loop's bandwidth at the lock point (model/blocks.py, the model bench)
- **The model's detector gain was 6 - 27 % above the sampled chain's.** Cause: the model bench
  fitted the pump's g_m in a deck of its own with DC inputs at the held common mode averaged over the
  oscillator's cycle (20 - 31 mV) and VT at VMID, and the held slope S in a second deck with a sine
  for the tank. At the lock point the hold lands near the tank's zero crossing, where the held common
  mode is -10 to +7 mV (it runs from about 0 to 58 mV over the cycle), the pump's pair sits nearer the edge of
  saturation, and the held value steps in at each hold edge: the charge gain G = dq/dt_e there read
  0.79 - 0.94 of the old fit's g_m tau S (model runs of this tree, five corners, both N), and the filter,
  sized on the old fit, gave 3.89 MHz at ff 125 C (N = 31; row bandwidth_low, at least 4).
  The sscp deck's own DC g_m (126 uA/V at tt) and the lock point's (136 uA/V at tt, 115 at ff 125 C,
  134 at ss -40 C) differ by corner in both directions: the DC figure stays the block's budget row
  (sscp_gm), and only the lock point's reaches the model. Fix: one detector deck a N at the lock VT
  (the extracted vco, coil, buffers, the sampler and its dummy, the pulser and the sscp pulsing,
  GM31 as N sets it; REF's period T_ref + T_vco / 29, so each hold walks 7.4 ps over the tank),
  giving h(t_e) and q(t_e) over a period; K_d = G f_ref / (2 pi f_vco) at q's null. It replaces the
  sine-driven held deck and the DC pump deck. Row detector_charge_gain keeps G at tt within 8 % of
  the gain the filter is sized for.
- **The first detector runs read a line's slope through +-12 ps of the null** and moved 5 % (ff -40 C)
  between two walks of the same tank: the curve is a flattened sine and the holds fall 3 or 4 within
  the span. Fix: a cubic through the holds within +-25 ps (5 - 7 of them); two walks then agree
  within 1 %.
- **The walk left a 20 ps gap at the null at ss -40 C** when REF's period advanced each hold by
  exactly 1/32 of an oscillator period: the tank ran 60 ppm slow of N f_ref at the fine curve's lock
  VT, and 32 holds covered 0.94 of a period. Fix: 1/29 of a period a hold (32 holds cover 1.10
  periods); a gap over 12 ps in t_e fails the deck.
- **The pulser started 12 % wide in the detector deck.** Cause: VC moves 13 mV over a reference
  period, and the pulser deck's last VC (at REF's rise) was the low end of that ripple, while the
  pump's pulse sees the high end; the detector deck read widths of 792 ps settling to 706 over
  60 ns. Fix: the detector deck starts VC at its value at the pulser deck's last pulse (widths
  within 0.8 % from the first hold); each hold read must lie within 2 % of the deck's settled width.
- **With the chain's gain the lock-point bandwidth was 3.89 MHz at ff 125 C** (N = 31; 3.97 at N = 30).
  Cause: R, C1 and C2 were sized on the old fit's gain. Fix: the pulse at T_ref / 8 = 0.80 ns (the
  pulser's divider: the top leg 7 R_u, T = VDD / 8), which raised G 12.6 - 13.6 % at every corner
  (detector decks): 4.44 - 6.23 MHz, peaking at most 1.31 dB (model runs of this tree). Tried first in
  the sscp deck: R_s 9.5 -> 6.9 kOhm (g_m x 1.24) cut the + range at ss -40 C from 140 to 72 mV and
  its pulse gain to 0.907; a quarter more standing current with R_s 8 kOhm put the injection at
  2.78 fC at ss -40 C (at most 2.1). The longer pulse instead raised the pulse gain at ss -40 C
  (0.930 -> 0.938 and 0.945 -> 0.950) and the range there (140 -> 181 mV), and the injection fell
  (1.97 -> 1.75 fC at tt): the mirror's settling after the hold edge is a smaller share of the
  pulse. The filter's R 19 % up (C1 down as much) peaked 1.65 dB at ss -40 C in the model (the old
  fits with the chain's gain). T_ref / 7 (0.91 ns) was not taken: DR-5's peaking at ss -40 C reaches
  1.5 dB at 1.03 times the gain of T_ref / 8.
- **The spe and spur decks started the pulser's A at 0.105 VDD**, its level before a pulse of
  (7/64) T_ref; at T_ref / 8 it sits near 0.12 VDD, and A's start pulled VC through each short run.
  Fix: 0.12 VDD. The spe deck's mismatch draws moved with the pulser's device count (two resistors
  fewer in its divider), so its 30 samples a corner are a new draw.
