# Review table: the design reviews' findings and what covers them

Each finding with the test or run that covers it and its result. DR-1 to DR-12 are the review of
the architecture ("EUPSA design review of the architecture"); RV-1 to RV-8 the first review of the
built design, RV-9 to RV-15 its second and RV-16 to RV-19 its third (same document). The second review's cases are in `docs/design_review.rst`.
Results name the run that made them: `signoff sim signoff/eupsa.toml BENCH --corner CORNER`, one
bench at one corner (the decks that `signoff run` runs), `model/measure.py loop` or `model` (the
loop and model benches, run through `signoff sim ... loop|model --corner C --at ndiv=N`), or
`logic/run_tests.py` (the logic bench). Corners in the order tt / ss 125 C / ff -40 C /
ss -40 C / ff 125 C. "The sign-off run" is `signoff run signoff/eupsa.toml` of CI.

## Issue 26: the loop's bandwidth at the lock point

| finding | what was done | run | result |
|---|---|---|---|
| model's detector gain 6 - 27 % high, fitted off the lock point | detector deck at each lock point; pulse T_ref / 8 | model, loop, block runs of this tree | -3 dB 4.44 - 6.23 MHz, peaking <= 1.31 dB; step error 3.8 - 10.7 % |

## Third review of the built design (RV-16 to RV-19)

Runs of this tree: development runs `signoff sim signoff/eupsa.toml loop --corner C --at ndiv=N`
(the two runs at tt N = 31, ss 125 C N = 30 and ff -40 C N = 31, three at once beside other runs on
the 8 cores); `make lock-corners` (the whole transistor loop at the loop rows' three corners and both
N, docs/lock-corners.md); crossing runs `signoff sim signoff/crossings.toml BENCH --corner X` of osc,
vtload and tailf at the six crossings and of the loop at ss -40 C 1.89 V, N = 30 (docs/crossings.md);
pytest; and the CI run named in the README's run-time section.

| finding | what was done | run | result |
|---|---|---|---|
| RV-16 the loop bench reads another run's result (the committed fit's held slope) | the bench measures its own band table, fine curve, held transfer and the comparison's blocks in the same run (`model/blocks.py` fit_model for its own N; kept as fit.json in the run folder); the committed fits are only the model bench's drift row's reference | the three two-run development runs and the crossing loop run (ss -40 C 1.89 V: a corner with no committed fit) | every run measured its own fit and none read model/fits: the two runs locked at all five (corner, N) of the CI run of b816e78 (fabric clock 1.89 - 7.03 ppm, model's step error 5.9 - 19.2 %; README), and the crossing run at ss -40 C 1.89 V ran with no committed fit for its corner |
| RV-17 the crossing runs simulate the schematic vco | they did not: signoff's "on the schematic" names the benches' other cells (bias, coil, buffers A and B), and each run's cells.spice holds the vco "extracted by the project"; osc, vtload and tailf rerun at the six crossings on this tree | crossing runs of osc, vtload, tailf | vtload and tailf met at all six; osc misses the lowest frequency (4.652 GHz) and \|K_v\| (148.7) at ss -40 C 1.71 V low, \|K_v\| (114.3), its spread (33.4 %) and the bank stress (1.988 V) at ss -40 C 1.89 V, the fine range (84.1 MHz) at ff 125 C 1.89 V high: listed, not mended (pending `osc_crossings`) |
| RV-18 the loop at the crossings; the model comparison at its limit | the settling pair (settling run and ten cycles) at ss -40 C 1.89 V, N = 30 recorded in docs/crossings.md; the model's step response against the settling run's read sample by sample (model/agreement.py --fit on the run's fit.json) | crossing loop run; the ss 125 C, N = 30 development run | see docs/crossings.md for the pair; the model's step error at N = 30 stays near its limit: 19.2 % (ss 125 C settling run), 21.4 % in the whole run of `make lock-corners` at ss 125 C N = 30 (a miss of model_agreement, which CI judges on the settling run there); sample by sample the model falls faster than the transistors from 30 ns after the step; closed by issue 26's detector gain at the lock point (3.8 - 10.7 % at the loop corners, 9.8 % at ss -40 C 1.89 V) |
| RV-19 the sign-off's cost | the loop's two runs at every corner but tt N = 30 (the settling run with the oscillator and the dividers behavioural, fitted to this run's own decks, `benches/settle_pll.spice`; ten reference cycles on transistors started in lock, with the divider's count and the first three corrections' signs as rows `loop_divider_count` and `loop_first_corrections`); the whole run elsewhere as `make lock-corners`; the model bench leaner (fine curves read at 25 - 30 ns, the first holds and pump and pfd cycles fewer, OUTSIDE's set point by halving, the ISF at 100 steps a cycle: notes/failures.md); one deck (benches/osc.sp) for osc and vcocore, its K_v points at 50 ns; every deck prints its CPU minutes (benches/cpu_minutes.sh) and benches/runtime_table.py sums a run's; layout/merge.py's tests (tests/test_merge.py: a known merge, an unknown device kind and a device outside the vco fail, a finger drawn the other way round keeps the schematic's drain and source) | the CI run of the README's run-time section; pytest | the two-run loop bench 29.2 - 34.6 CPU minutes (fit 6 - 9, settling run 14.5 - 16.8, ten cycles 4.3 - 5.5) against 53.6 - 60.9 for a whole run (make lock-corners, six at once); the model bench 12.9 CPU minutes at tt (6 asked), the osc deck 10.1 - 12.6 at the crossings (4 asked), with six to ten runs on the 8 cores; the CI run of b816e78: 78 minutes, 527 core-minutes by the README's run-time table (the model bench 13.8 - 19.9 a corner, osc 9.7 - 12.6, vcocore 3.6 - 4.3), over the 60 minutes and 240 core-minutes asked (pending `signoff_core_minutes`, `loop_run_time`, `model_bench_run_time`, `osc_deck_run_time`, `vcocore_run_time`); every loop row met at its six (corner, N); the ff -40 C N = 30 whole run printed a divider count of 29 (DIV's rise within 1.3 ps of a tank crossing: the count between two rises read 29 and 31 in turn; its wave's period ratio is 29.992): the bench now rounds DIV's period over the tank's; merge.py's 4 tests pass |

## Release 3: the oscillator core drawn

The specification's Release 3 ("Draw the oscillator core with its switched bank by a klayout.db
script. Extract it, return it to the loop, and report the band shift") and RV-8's remark on C2.
Runs of this tree: `make layout`; `signoff run signoff/vco.toml` (the drawn core's own sign-off);
`signoff sim signoff/vco.toml vcocore --corner C [--schematic]` (vcocore runs); `signoff sim
signoff/eupsa.toml BENCH --corner C [--at ndiv=N]` with the drawn core extracted (drawn-core runs).

| item | what was done | run | result |
|---|---|---|---|
| the core and its bank drawn by a klayout.db script | `layout/vco.py`: shapes only; the tank's MIM columns mirrored about the axis, the pairs interdigitated (the pfets in two rows, common centroid), the bank's bits binary-weighted unit MIMs (bit k: 2^k units of 4.6 x 4.6 um on one bottom plate; the schematic's m = 2^k); every port labelled on metal in the top cell (docs/layout.md) | `signoff run signoff/vco.toml` of this tree | SIGNOFF PASS: design rules, no violation (KLayout deck and Magic's full rules); layout against schematic, match; the coverage row at five corners; the planted fault caught; 150.7 x 365.6 um. Magic's fringe from TP to the bank's inner nodes reads 19.3 / 9.7 / 4.9 / 2.4 fF for bits 3 - 0 |
| extracted and returned to the loop | Magic's extraction with each device's fingers merged and every device named as in the schematic (`layout/merge.py`; a bank bit's units numbered), set as `extracted` for the vco in signoff/eupsa.toml and signoff/vco.toml; the schematic's wire-load estimates removed; slices 1 and 3 4 % wider for the drawn core's fine range | drawn-core runs | every bench that holds the vco simulates the extraction (osc, vtload, tailf, spur, model, loop); the six loop runs lock, fabric clock 2.9 - 5.5 ppm, power at tt 30.3 / 30.1 mW; the fine range at ff 125 C 91.1 MHz (88.2 before the slices were widened); osc misses K_v at ff -40 C (116.0, at least 117; ss 125 C reads 142.5, at most 143): pending `osc_kv_mid` |
| the band shift | the vcocore deck on the schematic and on the extraction, every band at VT 0.4 and 1.3 V, five corners; the fixed MIMs re-centred (19.2 -> 15.8 um) after the first extraction had moved the bands down 4 - 6 % | vcocore runs with `--schematic`; `signoff run signoff/vco.toml` | docs/bandshift.md: every band down by 4.6 - 8.3 % (203 - 477 MHz) against the schematic without the wiring estimate |
| the drawn core's coverage (row vco_drawn_coverage) | vcocore deck: least of 4650 - fmin, fmax - 4880, least overlap - 20 | `signoff run signoff/vco.toml` | 43.9 / 43.6 / 41.8 / 52.4 / 41.5 MHz (at least 0) |
| RV-8: C2 is only in the varactor branch, so extracting the vco moves the filter | VT's wiring in the drawn core is 81 fF (Magic), beside the lpf's own C2 and the branch's 4.3 - 5.3 pF; C2 cut from 1 to 0.5 pF once DR-5's peaking read 1.53 dB at ss -40 C on the drawn core (the pole 1/(2 pi R (C2 + C_vt)) near the crossover) | the extraction; lpf block runs, model and loop drawn-core runs | C2 0.45 - 0.57 pF (lpf runs); the drawn-core model runs: closed-loop -3 dB 4.27 - 6.05 MHz, peaking at most 1.21 dB, DR-5's worst peaking 1.37 dB (met) and least bandwidth 3.69 MHz (pending); the loop runs' model agreement 4.8 - 19.5 % (20 % at most; the CI run of 9e39544) |
| a planted layout fault | `tests/faults/vco_switch_gate_open.patch`: the bit-0 switch's gate bar left unstrapped | `signoff run signoff/vco.toml --only faults` | caught by layout against schematic |

## Second review of the built design (RV-9 to RV-15)

Runs of commit eb325b7's tree: block runs and model runs at the five corners, the six loop runs (tt,
ss 125 C, ff -40 C; N = 30 and 31, six at once on the 8 cores), crossing runs (`signoff sim
signoff/crossings.toml BENCH --corner X`, docs/crossings.md), and `python3 logic/run_tests.py`.

| finding | what was done | run | result |
|---|---|---|---|
| RV-9 the preset starves every CML tail | a preset level of its own, `vpre`: a res_high_po divider at 17/36 VDD (VMID's ratio), 330 Ohm seen from VPRE, switched on by PRESET (VPRE at VDD and no current when off); the lpf's preset switches go to VPRE, and VMID is left to the V/R reference; the logic raises PRESET through BIAS (T_PRESET = 79 cycles of CLK_LOGIC, 1011 ns; BIAS one cycle longer). The lpf deck takes VMID from the bias cell and starts C1 at 0 V and at 1.3 V; the model's plant and the logic tests' plant charge C1 with the lpf deck's time constant at tt (70.2 ns) | `lpf` block runs at five corners and six crossings; logic tests `cold_start_n30`, `cold_start_n31` (C1 and VT from 0 V, PRESET through BIAS, within 1 mV before the first search window) | settling to 1 mV 332 - 770 ns (row lpf_preset_settle, at most 1000); IVR droop at most 2.4e-5 % (row lpf_preset_ivr_droop, at most 2 %); VPRE - VMID -3.0 to +6.0 mV at the corners, +6.8 at ff 125 C 1.71 V (at most 10); the step at release -0.19 to -0.38 mV (at most 5); all met at the six crossings too; logic 13 tests, 0 failures; the preset level draws 1.1 - 1.7 mA while PRESET is high (finding `preset_supply_draw`) |
| RV-10 the lock runs start the sampler where the chip never does | the loop bench places REF so that the first hold lands at +0.4 T_vco (N = 30) or -0.4 T_vco (N = 31), with DIV leading REF by the FLL's settle point (22 ps, from REF's duty); the 15 ps step comes only once the sampled phase has stayed within a 2 ps band for 16 periods, then 100 ns of response, 150 ns and the 500 ns frequency window; the bench prints the first held value, the pull-in time to 2 ps and the model's pull-in from the same first hold; the frequency at the hand-off is read from the tank over whole reference periods (the column from buffer A's crossings is gone) | six loop runs | all six locked, no OUTSIDE, no re-arm; first hold at +82.7 / -84.3 / +83.1 / -85.2 / +83.9 / -84.0 ps (held +359 / -199 / +344 / -100 / +349 / -269 mV); pull-in to 2 ps 274 / 306 / 351 / 300 / 312 / 197 ns (model 242 / 293 / 280 / 409 / 223 / 242); model's step error 6.7 - 17.7 % (row, at most 20); fabric clock 1.2 - 6.4 ppm; frequency at the hand-off -48.8 to +10.5 ppm; the tt, N = 30 pull-in slower than the model's (finding `sscp_charge_vt_free`) |
| RV-11 lock judged while the varactor levels drift | the vco's level followers made stiffer: xf1 x12 and xf3 x2 at the same current density, level capacitors 10 -> 1 pF; the loop bench prints VS1X's and VS3X's drift over the last 300 ns; its static error is the held value over the held transfer's slope (the fit's), not buffer A's; the spe deck runs N = 31 with GM31 at the loop runs' lock VT (row static_phase_error_n31) | `tailf` block runs (row vco_levels_settle, at most 100 ns); six loop runs; `spe` block runs at N = 31, lockvt = 1 | levels settle within 0.5 mV in 35 - 75 ns; their drift in the loop runs' last 300 ns at most 0.03 mV; spe at N = 31, lock VT: -1.18 / +0.80 / -1.11 / -0.18 / -0.42 ps (met; the CI run of 5f5ef60). The loop runs' static error still reads -0.5 to 12.4 ps: VT rises 5 - 12 mV/us to the end of every run, and the bank's off level VM, which the bench starts from the oscillator at rest, takes about 1 us to settle after the tank starts (finding `loop_static_error_gap`, open) |
| RV-12 lock holds over part of the temperature range | not built in this issue: the VT-window monitor and the datasheet's statement belong with the monitor (Release 4) | none | pending `vt_window_monitor` |
| RV-13 one flicker source is the jitter | the tail mirror's gate filtered: R_f about 208 kOhm of res_high_po and C_f 4 pF of MIM to VDD between the reference's gate and the 148-unit tail (pole 0.11 - 0.19 MHz, well below the 4.4 - 6.3 MHz loop), bypassed by an lvt transmission gate while PRESET (the vco's new FAST port) so that it settles within BIAS; model/noise.py carries the filter's resistor and the low-frequency thermal terms, and prints each source's share | `tailf` block runs at five corners and six crossings; `osc` block runs; model runs at five corners | pole 113 - 185 kHz (row tail_filter_pole, at most 400 kHz); settled within 0.1 % in 218 - 453 ns with the bypass (row tail_filter_bias_settle, at most 1000); the step when the bypass opens 0.044 - 0.083 % (at most 0.2 %); jitter 0.280 / 0.297, 0.216 / 0.234, 0.398 / 0.428, 0.210 / 0.213, 0.269 / 0.306 ps at N = 30 / 31 (goal model.jitter_ps, at most 0.6, met; the stretch row, 1.2, met at five corners; 0.85 - 1.26 before); open-loop phase noise at 1 MHz, N = 30: -101.7 / -107.3 / -96.8 / -105.6 / -103.7 dBc/Hz (-88.2 at tt before); the tail's flicker is now 37 - 61 % of the jitter's power, R_f's thermal noise 15 - 21 %; the osc rows met at five corners |
| RV-14 blocks miss rows at the crossings | every block's deck run once at ff 125 C 1.71 V, ss -40 C 1.89 V, tt with res and cap high and low, ss -40 C with them low, ff 125 C with them high (outside CI); the divider chain's first div23_cml (NOT-MI gate 0.15 mA into 5.3 kOhm, 0.8 V swing) mended so that /31 holds at ff 125 C 1.71 V, kept as rows div_n30_ff125_1v71 and div_n31_ff125_1v71; the div deck that ran over 30 minutes at ss -40 C 1.89 V mended (KLU with gmin 1e-10 and rshunt, the ratio window from 20 ns), the outpath deck's top frequency a table by temperature | crossing runs (docs/crossings.md) | bias, pulser, pfd, pfdstop, fllcp, refpath, spur, lpf, tailf, div (after the mend) and outpath met at all six; misses listed with their figures in signoff/pending: buffer A's bandwidth and amplitude (the bufa rows), the pump's injection, g_m and range (`sscp_crossings`), the oscillator's K_v, stress, fine range and lowest frequency (`osc_crossings`), the tt power rows with res and cap low (`power_tt_passives_low`); the kept rows add about 1.5 CPU minutes to the sign-off |
| RV-15 no circuit fault moves a model row; the model's scripts import each other in a circle | not done in this issue | none | pending `model_row_fault`, `model_import_circle` |

## First review of the built design (Release 2)

| finding | what was done | run | result |
|---|---|---|---|
| RV-1 the pump's charge comes after the pulse | sscp rebuilt: output devices always conducting, their shared drain steered by transmission gates between VT and a dummy node VD that a unity-gain buffer holds at VT; single-sided signal path (one nfet mirror) so it settles between the hold edge and PULSE; the sscp deck measures the charge a cycle against the held voltage, sign kept, with the real sampler on a sine and a 0.70 ns PULSE | `sscp` at five corners; fault `sscp_source_switched` (the switches back at the sources) on a copy at tt | charge with SP = SN 0.55 fC at tt, 0.30 at ff 125 C (limit 2.1; Release 1: 7.4); charge inside the window over g_m v w 0.98 / 1.00 (+-80 mV) at tt; the fault gives 15.5 fC |
| RV-2 the held waveform is a flattened sine | the bufa deck prints the held transfer at both frequencies, the held value read under the pump's window with the sscp's input pair on SP/SN: slope at the zero crossing and the values at +-20 ps; the model fits K_d from the slope | `bufa` at five corners; `model` | tt: 13.6 mV/ps at both N, +229 / -268 mV at +-20 ps (asymmetric: the monitor must use both values); 12.2 - 16.2 mV/ps over the corners before the ref_buf change below |
| RV-2 (found while measuring it) the held value depended on N | at REF's fall the dummy sampler reconnected capacitors holding buffer A's output from T_ref/2 earlier (in phase at N = 30, anti-phase at 31); ref_buf now raises REFB 26 - 53 ps after REF falls and gives the sampler's charge dummies an early REFBE | `refpath`, `bufa` at five corners | N = 30 and 31 held amplitudes within 4 mV (before: 13 - 71 mV apart) |
| RV-3 no junction capacitance | ad, as, pd, ps on every fet for its w and nf (tools notes' formula); osc, bufa and div re-run; the vco's fixed capacitors re-centred | `osc`, `bufa`, `div` at five corners | bands about 1 % lower before re-centring; coverage rows met at five corners |
| RV-4 the loop bench skips the frequency-locked step | the lock run follows the logic's order on a fixed schedule in the deck (not the logic itself): VT held at the preset while the tank starts (40 ns), FLL with DZEN = 0 and OUTSIDE watched, DZEN = 1 at 46 ns, SSEN = 1 at 52 ns; `locked` also needs OUTSIDE clear at the end; VT and the frequency error at the hand-off printed | `loop` at tt, ss 125 C, ff -40 C, both N | locked at tt (both N) and ss 125 C (N = 31); ss 125 C, N = 30 at 22.2 ppm; ff -40 C: no operating point by stepping. OUTSIDE clear in every run (README's loop table) |
| RV-5 blocks fail at the two added corners | every project row now runs at five corners; div4_cml hold pairs widened, cml2cmos's mid-rail stages lvt, the chain's converter a cell of its own (cml2cmos_div), pfd_dz's dead zone from a held RC ramp read by a clocked comparator, the vco's tail from a constant-gm and V_GS/R mix | every block deck at five corners | see the README's block tables; open items in `signoff/pending` |
| RV-6 block decks fed from ideal currents | every block deck instantiates the `bias` cell and feeds each block from the output that feeds it in `eupsa_pll` | every block deck | exposed the pulser (width 452 - 1170 ps on IGM2: now locked to T_ref, 706 - 713 ps) and the FLL pump (112 - 188 uA over the corners, within 105 - 195) |
| RV-7 the whole-loop run takes an hour | the lock run is only as long as its rows need (772 ns), at 25 steps a cycle, from a settled start (VT, the pulser's loop nodes); the run's minutes printed | `loop` | see the README: each run is still over the 10-minute budget (pending `loop_run_time`) |
| RV-8 C2 only in the vco's branch | the lpf has its own C2 = 1 pF; R and C1 re-sized in the z-domain model (R 4.3 kOhm, C1 90 pF at the first landing; R 3.95 kOhm, C1 180 pF since, below) | `lpf`, `model` | C2 1.01 pF at tt |
| RV-8 the bank's off nodes overstress the switches | off level VDD/2 from a divider instead of VDD | `osc` at five corners, `bank_stress_max_v` | 1.79 - 1.94 V (rating 1.98 V; Release 1: about 2.4 V at ff) |
| RV-8 the sampler's pfets do not conduct | removed; the switch is a 10 um lvt nfet; the header says only what was measured | `bufa` (`track_tau_ps`) | R_on times the held node's capacitance 1.8 - 4.6 ps (limit 5) |
| RV-8 the osc deck measures while the varactor gates settle | a 10 ns wait after the kick; the gates' remaining offset printed | `osc` | offset 0.5 - 8.3 mV at the measurement |
| RV-8 the loop bench's 34 steps a cycle | every deck of the loop bench (band table, fine curve, lock run) uses the same largest step, so the preset is the loop's own; 25 steps a cycle to fit the run time; a 50-step run of the same tree shown beside a 25-step one | `model/measure.py loop --steps 50` at tt, N = 30, against the tt, N = 30 loop run | the rows' figures do not move: locked 1 / 1, 1.68 / 0.75 ppm, 30.28 / 30.16 mW, step error 3.2 / 2.8 % (this tree's fits); the lock point does (band 9 at 0.82 V against band 8 at 0.99 V: trap's warping at 25 steps, about 0.3 %), and with it the static error without mismatch (2.51 / 6.74 ps), which the spe bench judges |

## Release 2, after its first landing: the loop gain, the start, the noise and the comparison

| finding | what was done | run | result |
|---|---|---|---|
| DR-5 / RV-8 the loop gain spread 2.2 to 1 over the corners (bandwidth 3.0 - 6.6 MHz, peaking up to 2.2 dB) | three causes taken apart: the vco's |K_v| (its outer slices' levels did not track their thresholds: replica followers in the vco now make them), the pump's g_m (lvt pair on a constant-gm current: now a standard pair degenerated by R_s of the loop filter's resistor type, so g_m R holds), then the filter re-centred on the fitted model (R 3.95 kOhm, C1 180 pF, C2 1 pF) | `osc`, `sscp`, `lpf` block runs at five corners; `model` runs at five corners | |K_v| 118.9 - 141.6 MHz/V (was 122 - 172); g_m R 0.473 - 0.502 (was 0.43 - 0.62); -3 dB 4.46 - 6.24 MHz, peaking at most 1.24 dB at the lock points and 1.42 dB at DR-5's (model runs with the sscp on the held deck); DR-5's least -3 dB 3.71 MHz at ff 125 C, VT 0.45 V (pending) |
| RV-1 the pump's range | the pump's charge a cycle measured to +-300 mV of held voltage (row sscp_linear_range, new) | `sscp` block runs | linear within 10 % to at least 300 mV at four corners; +140 mV at ss -40 C (pending, with the pulse gain there: 0.930 / 0.945) |
| RV-4 the loop's operating point at ff -40 C | no whole-loop DC operating point: the loop decks start from a built state (bias and pulser settled in their own deck, the oscillator's and the pumps' own DC points, a 20 ns start deck with the tank held), clamped by .ic without uic; start_check compares it with the whole loop's DC op where that converges | loop runs at tt, ss 125 C, ff -40 C (N = 30) on one tree, built start against DC-op start | slow nodes within 3.1 mV (tt) and 4.6 mV (ss 125 C) of the DC op; the two starts lock at 4.8 / 7.5 ppm (tt) and 5.3 / 2.0 ppm (ss 125 C); ff -40 C locks |
| DR-6 / RV-4 the hand-off one oscillator period out (found by the model bench at ff 125 C) | an OUTSIDE in HANDOFF returns the logic to the FLL with DZEN = 0 under the same timer | logic tests `handoff_slip`, `handoff_outside_stuck`; model runs' band-edge test | the old logic fails both tests; out-of-band flag 1 at all five corners (was 0 at ff 125 C) |
| fabric clock before lock (found in Release 2: div4_cml runs free at up to 1.87 GHz) | FABRIC_EN from the logic (1 in LOCKED only) and fabric_gate after cml2cmos | logic test `fabric_enable`; `outpath` block runs at five corners | CLK_FABRIC at most 0.17 % of VDD with FABRIC_EN = 0; narrowest pulse at FABRIC_EN's edges 46.6 % of the period; no partial pulse |
| part 4 noise | model/noise.py: the ISF from 20 charge kicks with the real loads, the sources from .noise at 12 instants of the cycle, the VT node, sampler and pump from .noise, through the fitted loop | `model` runs at five corners | 0.55 - 1.26 ps rms (at most 1.5), 97 % the vco tail reference's flicker; the 1.2 ps stretch misses at ff -40 C |
| model_agreement | model/agreement.py runs the committed fit (model/fits) through the loop bench's schedule from the start estimated from the loop's own samples before the step; the loop bench prints loop.step_error_pct; the model bench prints fit_drift_pct against the committed fit | loop runs | see the README's loop table |
| RV-7 run time | the loop bench prints its CPU minutes by deck; bypass and reltol tried (bypass moved the frequency by 34 MHz: rejected) | loop runs | 16 - 21 CPU minutes a run, the lock run 85 - 87 % of it: not met (pending loop_run_time) |
| RV-4 the hand-off on a fixed schedule (found in Release 2: ss 125 C, N = 31 did not lock) | one lock deck whose .control script stops the transient at each step: VT moved to the target frequency by the oscillator's own frequency (two stops), REF placed on this run's own DIV edge, buffer A crossings and ref buffer delay, then the logic's sequence with its counts shortened to one reference period: FLL with DZEN = 0, DZEN = 1, SSEN = 1 after each quiet period, an OUTSIDE clearing DZEN, re-arming the latch and restarting the count, giving up after three; the separate pre-run removed (its placement had put REF 636 ps off DIV: the divider's phase after the kick differs between runs) | loop runs at tt, ss 125 C, ff -40 C, both N; tests/test_lock_sequence.py on ideal sources | locked at all six, no re-arm needed, fabric clock 0.65 - 3.51 ppm; the test's re-arm and give-up cases pass |
| RV-7 run time (this tree) | the pre-run gone, the lock run 769 ns (the frequency window 150 ns after the step: at 64 ns the step's slow tail read 18 ppm): about 11 % fewer points than the old pre-run and lock run together | loop runs; the CI run of 2adbe41 | 15.2 - 18.6 CPU minutes a run in development runs with seven processes on the 8 cores, 18.8 - 22.8 in CI (19.8 - 21.9 in the previous landing's CI: the load moves the figure by as much as the cut); still over 10 (pending loop_run_time) |
| RV-7 block decks over 2 minutes (bufa) | the held transfer from 24 walking samples from the 3rd period (32 from the 7th), read through its trigonometric interpolation (the 32-sample spectrum has nothing above the 11th harmonic over 0.03 mV), the amplitude from the interpolated transfer; KLU | bufa block runs at five corners, old and new deck side by side at tt, ss 125 C, ff -40 C | 61 - 91 CPU seconds a corner (was 99 - 128); -3 dB and tracking unchanged, slope +0.03 - 0.25 %, amplitude +0.1 - 1.4 mV (the samples' peak sat up to 0.48 % under the transfer's) |
| RV-7 block decks over 2 minutes (outpath) | one bias cell for both paths (each fed by its own V/R mirrors through 0 V ammeters), largest step 1/(50 f_top), FABRIC_EN period 5 T + T/7 (the same 7 rise and 6 fall phases), 30 ns ratio window, pulse sources stopped after their last pulse, KLU | outpath block runs at five corners, old and new deck | 50 - 69 CPU seconds a corner (was 107 - 125); all 16 rows met; figures move by at most 1.3 % of their margin but the ratio (up to 12.6 %) and sync_setup at ss -40 C (470 -> 379 ps, a sample near flop 1's aperture: finding outpath_sync_sampling) |
| static phase error with mismatch (row static_phase_error, Release 2) | the spread split by device: the spe deck with mismatch off and one device's V_th moved 10 mV at a time (37 devices at ff 125 C, 7 at ss -40 C), weighted by each one's kit sigma; three pump changes tried (mirror degeneration, an hvt pair with a standard-nfet mirror, both) | spe and sscp block runs at ff 125 C and ss -40 C | the sscp's down mirror is 94 % of the variance (0.7 - 1.1 ps a mV); no change kept: each moves the pair out of saturation at ff 125 C or slows the mirror at ss -40 C; worst still 9.65 ps at ff 125 C (pending, with the next step) |

## Review of the architecture (DR-1 to DR-12)

| finding | test or run | result (Release 2) |
|---|---|---|
| DR-1 varactor C-V outside the tuning window | `osc`: every band at VT = 0.4 / 0.85 / 1.3 V and K_v at six more points; `bias`: the replica's C-V centre; `vtload`: the R_b pole | f falls as VT rises in every band at five corners (docs/tuning.png); C-V centre -1.5 / +16.3 / -16.8 / +2.3 / -9.9 mV from VMID (+-20); R_b pole 46 - 78 MHz (>= 40) |
| DR-2 band-search count aliases | logic bench: `dr2_count` (DIV2 at 78.125 MHz x (1 + d), d in 0, +-0.5 %, +-0.85 %, +-5 %, three random phases each, fixed seed); fault `count_by_clk_logic` | every count within 512 (1 + d) +- 1; the fault (count sampled by CLK_LOGIC) reads 0 - 26 and fails 12 of 13 tests |
| DR-3 buffer A cannot drive the sampler | `bufa`: buffer A into the real sampler, dummy and the sscp's input pair | -3 dB 11.2 / 8.5 / 15.0 / 9.6 / 13.2 GHz: the two slow corners miss 9.76 GHz (pending) |
| DR-4 dead zone sees the reset pulse | `pfd`: OUTSIDE's set point with DZEN = 1 and 0, no OUTSIDE inside DZ - 20 ps; fault `dz_fed_by_up` | set point 182 - 316 ps (>= 166.7), DZ <= 319 ps; the fault sets it at 93 ps at tt. OUTSIDE's set point sits below the dead zone's edge at every corner in the model's fits (181 / 206 ps at ff 125 C), so a phase one oscillator period out fires OUTSIDE while the FLL pumps nothing: the logic now returns to DZEN = 0 on it (below) |
| DR-5 loop-gain spread | model bench: the lock point forced to VT = 0.45, 0.85, 1.25 V at each corner and N (rows `dr5_*`); GM31 in the sscp deck | model at tt: see the README; GM31 ratio 0.906 - 0.914 |
| DR-6 band 0, flag blind spot, FLL timeout | logic bench: `dr6_band_edge` (counts landing on 515, 516, 517 and 509, 508, 507), `dr6_reference_sweep`, `fll_timeout`; model bench: the same band-edge test on the plant fitted at each corner (`oob_flag`) | 515/516 and 509/508 lock, 517 and 507 end in ERROR with the flag within 40 us at all five corners; one retry on the adjacent band, then ERROR at 24 us |
| DR-7 monitor thresholds | pem bench (Release 4) | not built: pending `dr7_monitor_test` |
| DR-8 dividers under-budgeted | `div`: the chain at each corner's top band + 5 % (chosen by supply and temperature), both N, supply power by block | see the README's block table |
| DR-9 oscillator amplitude | `osc`: least amplitude over every band and VT | 1.14 / 1.02 / 1.20 / 1.03 / 1.26 V (>= 1.0) |
| DR-10 band coverage margin | `osc`'s locked rows at five corners | lowest 4.43 / 4.26 / 4.56 / 4.43 / 4.40 GHz, highest 5.21 / 5.02 / 5.33 / 5.33 / 5.03 GHz, overlap >= 52 MHz: met |
| DR-11 whole-loop run time | the loop bench's minutes | see RV-7 |
| DR-12 f falls as VT rises | `osc` takes both ends of the window for every band | f at VT 0.4 above f at 1.3 V in every band at five corners |

## Second review (cases 1 and 2)

Case 1 (the varactor branch on VT): the model carries the measured admittance (C_vt and R_b at three
VT, with R_b's pole also on the oscillator's control); with the flatter K_v of this release C_vt is
4.1 - 5.2 pF. Case 2 (a stopped reference leaves the lock bit set): the logic clears it from OUTSIDE
without a clock; logic test `ref_stop_clears_lock`: LOCK and STATUS read 0 one DIV period after the
missing REF edge.
