# EUPSA: a sub-sampling LC PLL in SKY130

EUPSA is product IP that clocks a switch die's fabric: a sub-sampling LC PLL from a 156.25 MHz
reference to a 4.6875 or 4.84375 GHz oscillator (N = 30 or 31), divided by four to a 1.171875 or
1.2109375 GHz fabric clock into 200 fF, on SKY130 at 1.8 V. A sampler locks the oscillator's zero
crossing to the reference's falling edge; a frequency-locked helper with a dead-zone PFD holds the
divider near the reference and stays quiet in lock; a SystemVerilog controller searches the band,
hands the loop from the helper to the sampler and watches lock.

This tree is Release 2 in progress: every block repaired after the first review of the built design
and run at the five corners of the locked limits, the logic with its tests, the z-domain model
fitted at each corner, and the detector's spur and static-phase-error benches. Not built yet: the
noise estimate (jitter), the model-to-transistor comparison, the monitor, the layout, the flow.

## Block diagram (as built: `circuits/eupsa_pll.spice`, `logic/eupsa_ctrl.sv`)

```
 REF ─ ref_buf ─┬─ REF (rclk) ──────────── sampler ─ SP/SN ─ sscp ──────────┐
                ├─ REFB (after REF falls) ─ dummy sampler     │ PULSE        │
                ├─ REFBE (before REF falls): the sampler's charge dummies    │
                ├─ pulser (tau = 7/64 T_ref, locked to REF) ──┘              ├─ VT ─ lpf (R, C1, C2)
                ├─ tspc_div2 ─ CLK_LOGIC ─ eupsa_ctrl ─ BAND, P, FLLEN, DZEN, SSEN, GM31, PRESET, CLR
                └─ pfd_dz ◄─ DIV   OUTSIDE ─► eupsa_ctrl        ▲ DIV2                │
                   UP/DN ─ fll_cp ─────────────────────────────┼─────────────────────┤
  tspc_div2 ◄─ div23_tspc ×2 ◄─ cml2cmos_div ◄─ div23_cml ×2 ◄─ cml_buf_b ◄─ vco + coil ◄─ VT, B3..B0
    DIV2                                        cml_buf_a ◄─┘ (to the sampler)  └─ div4_cml ─ cml2cmos ─ CLK_FABRIC (200 fF)
 bias: beta multiplier + start-up (IGM1..4, constant-gm), V/R reference (IVR1..7), VMID, VS1..VS3
```

The loop filter is R = 4.3 kOhm in series with C1 = 90 pF, with C2 = 1 pF of its own; the
oscillator's varactor branch (4.1 - 5.2 pF through R_b) sits beside it. The architecture's
R = 6 kOhm and C1 = 60 pF with no C2 peaked over 2 dB in the z-domain model once the held slope
(RV-2) and a C2 in the lpf (RV-8) were in: see `circuits/lpf.spice` and `docs/review.md`.
Where the built circuit departs from the architecture, the block's header says why: ref_buf has a
sixth port (REFBE), the divider chain has its own CML-to-CMOS converter, the pulser's width is
locked to the reference period, the sscp is single-sided, the vco's varactor source/drain levels
carry 10 pF each.

## Results

Figures from transistor-level runs of this tree's schematics (no layout yet). "CI run" is
`signoff run signoff/eupsa.toml` as `.ci/run` runs it, on a clean clone of this tree before its last
bench-script fixes (report `build/signoff/eupsa/report.json`, table `spec/table.md`); "loop run" is
`signoff sim signoff/eupsa.toml loop --corner C --at ndiv=N` of the final tree, one run each, four
to nine sharing the 8 cores. Corners: tt 27 C 1.8 V / ss 125 C 1.71 V / ff -40 C 1.89 V /
ss -40 C 1.71 V / ff 125 C 1.89 V. Unmet rows are in `signoff/pending` with their attempts.

### Whole loop on transistors (the loop bench; tt, ss 125 C, ff -40 C; N = 30 and 31)

The bench (`model/measure.py loop`) measures the band table and the chosen band's fine curve at the
corner, the pulser's settled loop and the chain converter's DC levels, then a pre-run with both
pumps off and VT held (the loop's own frequency and K_v, from which VT's preset and REF's phase
are set: 15 ps of initial phase error), then the lock run: VT held for 40 ns while the tank starts,
FLL with DZEN = 0 and OUTSIDE watched, DZEN = 1 at 46 ns, SSEN = 1 at 52 ns (the logic's order on a
fixed schedule, not the logic itself), a 15 ps reference phase step at 172 ns, and the 500 ns
frequency window to 772 ns. Locked = the sampled phase error settles within 2 ps over the last
300 ns, the fabric clock is within 20 ppm over the last 500 ns, and OUTSIDE is clear at the end.

| corner, N | band | locked | fabric clock error (ppm) | settling, last 300 ns (ps) | static error (ps) | power (mW) | VT at hand-off (V), frequency error there (ppm) | run (min) |
|---|---|---|---|---|---|---|---|---|
| tt, 30 | 9 | **1** | 8.1 | 0.17 | 0.43 | 29.53 | 0.869, +65 | 21.0 |
| tt, 31 | 5 | **1** | 10.2 | 0.70 | 2.87 | 29.28 | 0.924, +75 | 21.8 |
| ss 125 C, 30 | 5 | 0 | 22.2 | 1.15 | 4.75 | 23.83 | 0.776, -53 | 23.6 |
| ss 125 C, 31 | 2 | **1** | 17.3 | 1.37 | 6.89 | 23.46 | 0.706, +105 | 21.8 |
| ff -40 C, 30 | 12 | no run | | | | | | |
| ff -40 C, 31 | 8 | no run | | | | | | |

ss 125 C, N = 30 settles within 1.15 ps but its phase still drifts through the 500 ns window
(22.2 ppm against 20): the loop's bandwidth there is 3.5 - 3.6 MHz (model), below the 4 MHz row, and
the step response and its tail are slow. At ff -40 C the whole loop's operating point is not found
by gmin or source stepping (the chain's converter and the bias at their high-gain points); ngspice's
transient fallback leaves the bias starting up, so the bench refuses it: pending, with the cause in
`notes/failures.md`. In the CI run four of the six loop runs had hung in that fallback (the fixes
came after it); the figures above are loop runs of this tree (ss 125 C, N = 30 ran before the last
change to the operating-point handling and to the lpf's preset switches, which are off in the lock
run; its operating point came from source stepping, which the final bench accepts). OUTSIDE stayed clear through
every run, and no OUTSIDE was seen during the FLL's DZEN = 0 phase. The first held samples after the
hand-off read 3 - 8 ps rather than the 15 ps aimed at: the lock run's oscillator runs 50 - 120 ppm
off the pre-run's, which moves the phase before SSEN.

Limits: locked = 1 and at most 20 ppm (`loop_locks`, `loop_frequency`), power at most 36 mW at tt
(`power`). The static error is the held voltage over the held slope, without mismatch. Each lock
run is about 91,000 time points at 25 steps a cycle; RV-7's 10 minutes alone on one thread is not
shown (pending `loop_run_time`). The comparison with 50 steps a cycle (RV-8) is not shown: the run at
50 steps (tt, N = 30, the same cells as the 25-step run of 16:00) had not finished after 88 minutes
and was stopped; what it had printed shows the frequency warping at 25 steps moves the preset VT by
about 0.12 V (0.989 V at 50 steps against 0.869 V at 25 for the same target): pending
`steps_per_cycle_comparison`.

![lock transient](docs/lock.png)

docs/lock.png: VT, the held SP - SN and the phase error at each hold, tt, N = 30, from its loop run.

### Model, detector and logic (five corners)

| figure | limit | tt | ss 125 C | ff -40 C | ss -40 C | ff 125 C | run |
|---|---|---|---|---|---|---|---|
| closed-loop -3 dB, N = 30 / 31 (MHz) | 4 - 8 | 5.11 / 5.11 | 3.60 / 3.48 | 5.88 / 5.64 | 6.56 / 6.57 | 3.10 / 3.00 | model, CI |
| peaking, N = 30 / 31 (dB) | <= 1.5 | 1.18 / 1.19 | 1.17 / 1.17 | 1.22 / 1.24 | 2.14 / 2.20 | 1.63 / 1.66 | model, CI |
| -3 dB range and worst peaking, lock point forced to VT 0.45 / 0.85 / 1.25 V (DR-5) | 4 - 8, <= 1.5 | 3.65 - 5.14, 1.30 | 2.75 - 3.71, 1.29 | 3.75 - 5.96, 1.52 | 4.82 - 6.75, 2.27 | 2.30 - 3.24, 1.96 | model, CI |
| fitted \|K_v\| at the lock VT, N = 30 (MHz/V) | printed | 142.8 | 136.5 | 140.2 | 166.6 | 115.3 | model, CI |
| fitted pump g_m (uA/V) / held slope S (mV/ps) | printed | 113 / 13.7 | 84 / 11.4 | 135 / 15.8 | 142 / 12.5 | 92 / 13.5 | model, CI |
| cold-start lock, band search included (us) | <= 40 | 19.54 | 19.92 | 19.41 | 19.62 | 19.80 | model (logic in Icarus on the fitted plant), CI |
| out-of-band flag | 1 | 1 | 1 | 1 | 1 | 0 | model, CI |
| reference spur (dBc) | <= -40 (-45 stretch) | -77.0 | -77.4 | -77.0 | -74.9 | -77.4 | spur, CI |
| static phase error, 30 mismatch samples: worst / mean (ps) | <= 5 | 5.78 / 2.45 | 7.80 / 3.06 | 5.13 / 2.17 | 4.51 / 2.10 | 8.90 / 3.25 | spe, CI |
| static phase error at VT 0.45 / 1.25 V, no mismatch (ps) | <= 5 | 4.1 / 7.4 | 6.6 / 13.3 | 3.3 / 5.6 | 3.0 / 5.3 | 9.0 / 11.5 | spe, CI |
| jitter, 10 kHz - 78 MHz (ps rms) | <= 1.5 | not built | | | | | pending |
| logic: tests run / failed; lint warnings; sky130hd cells | 0 failed, 0 warnings | 10 / 0; 0; 864 | | | | | logic, CI |

The model is the z-domain loop at f_ref (`model/loop.py`): held transfer, dead zone, both pumps,
the filter with the varactor branch stepped exactly over a reference period, fitted at each corner
to the blocks measured in its own decks (`model/blocks.py`, about 9.5 minutes a corner). The fitted
plant also drives the logic's cold-start and band-edge tests. The loop gain spreads 2.2 to 1 over
the five corners: the row misses at ss -40 C (|K_v| 167 - 183 MHz/V) and at the hot corners
(pump g_m 84 - 92 uA/V, which does not track R) are pending.

### Oscillator (`osc`, `vtload`; five corners, CI run)

| figure | limit | tt | ss 125 C | ff -40 C | ss -40 C | ff 125 C |
|---|---|---|---|---|---|---|
| lowest frequency of any band (GHz) | <= 4.65 | 4.421 | 4.251 | 4.549 | 4.421 | 4.388 |
| highest frequency of any band (GHz) | >= 4.88 | 5.197 | 5.009 | 5.321 | 5.319 | 5.023 |
| least overlap of adjacent bands (MHz) | >= 20 | 65.3 | 60.3 | 65.9 | 81.2 | 54.0 |
| least amplitude, any band and VT (V diff pk) | >= 1.0 | 1.139 | 1.017 | 1.197 | 1.029 | 1.259 |
| least fine range of a band (MHz) | >= 90 | 101.9 | 94.1 | 105.1 | 119.5 | **86.3** |
| \|K_v\| at VT 0.85 V in the lock band (MHz/V) | 117 - 143 | **144.4** | **143.6** | 140.5 | **172.2** | 122.3 |
| \|K_v\| spread over VT 0.5 - 1.2 V (%) | <= 20 | 19.7 | 16.9 | **27.0** | **22.3** | 17.5 |
| vco power (mW) | <= 7.2 at tt | 7.17 | 6.08 | 9.07 | 4.95 | 10.83 |
| worst bank switch stress (V) | <= 1.98 | 1.87 | 1.79 | 1.94 | 1.81 | 1.92 |
| R_b pole seen at VT (MHz) | >= 40 | 59.7 | 45.3 | 77.9 | 48.7 | 73.7 |

The osc deck waits 10 ns after the kick for the varactor gates and measures 8 cycles at 51 - 52
steps a cycle. docs/tuning.png: every band at every corner (osc runs of the design work, before
the VS decoupling moved |K_v| by about 8 %; the band edges moved by less than 10 MHz).

![tuning curves](docs/tuning.png)

### Blocks (each block's own deck, fed by the bias cell; five corners, CI run)

| figure | limit | worst (corner) | range | bench |
|---|---|---|---|---|
| bias starts from a 1 us VDD ramp; start-up / settling (us) | 1; <= 1.5 / 1 | 1; 0.87 / 0.58 | | bias |
| varactor C-V centre from VMID (mV) | +-20 | 17.0 (ss 125 C) | -16.2 - 17.0 | bias |
| bias off current (uA); power at tt (mW) | <= 1; <= 0.75 | 0.015 (ff 125 C); 0.70 | | bias |
| buffer A -3 dB with sampler, dummy and pump pair (GHz) | >= 9.76 | **8.53** (ss 125 C) | 8.53 - 15.0 | bufa |
| held amplitude, 4.6875 / 4.84375 GHz (V) | 0.38 - 0.42 | 0.381 / **0.378** (ss 125 C) | 0.381 - 0.420 | bufa |
| held slope at the zero crossing (mV/ps), held values at +-20 ps (tt, mV) | printed | 13.6 at tt | +229 / -268 | bufa |
| sampler R_on x held-node C (ps) | <= 5 | 4.57 (ss 125 C) | 1.80 - 4.57 | bufa |
| pulse width (ps); loop settling (ns) | 644 - 756; <= 1000 | 712 (ss -40 C); 429 | 706 - 712 | pulser |
| pump charge a cycle with SP = SN (fC) | <= 2.1 | 0.77 (ff -40 C) | 0.08 - 0.77 | sscp |
| charge inside the window / g_m v w at +-80 mV | >= 0.95 | **0.74** / **0.84** (ss -40 C) | 0.74 - 1.08 | sscp |
| pump g_m at tt (uA/V); GM31 ratio | 115 - 141; 0.90 - 0.92 | 129.4; 0.904 - 0.914 | | sscp |
| chain divides at the corner's top + 5 %, N = 30 / 31 | +-0.01 | 29.991 (ss 125 C) / 31.001 | | div |
| chain / buffer B power at tt (mW) | <= 7.4 / 4.0 | 6.92 / 3.88 | | div |
| OUTSIDE's set point, DZEN = 1 / 0 (ps) | >= 166.7 | 181.6 / 180.6 (ff 125 C) | 181.6 - 316.4 | pfd |
| dead zone (ps); pump pulse inside it (ps) | <= 350; <= 1 | 318.8 (ss -40 C); 0.003 | | pfd |
| FLL pump up / down over VT 0.4 - 1.3 V (uA) | 105 - 195 | 112.7 (ss 125 C) - 188.2 (ff -40 C) | | fllcp |
| FLL settle point with DZEN = 0 (ps); idle leakage (nA) | +-60; <= 2 | -29.0; 0.019 | | fllcp |
| filter R / C1 / C2 at tt (kOhm / pF / pF); preset settling (ns) | printed; <= 1000 | 4.30 / 90.0 / 1.01; 228 (lvt switches, lpf runs of the final tree) | | lpf |
| fabric clock /4 at 4.6875 GHz and at the top | 4 +-0.001 | 4.0001 | | outpath |
| fabric clock duty (%); 20-80 % rise / fall (ps); rails | 45 - 55; <= 150; within 10 % | 53.3; 90.4 / 92.4; 0 % | | outpath |
| /4 and output buffer power at tt (mW) | <= 5.8 / 2.7 | 4.52 / 1.79 | | outpath |
| REFB after REF falls; REFBE before it (ps) | 20 - 60; >= 30 | 23.3; 46.6 (ff -40 C) | 23.3 - 48.4; 46.6 - 81.1 | refpath |
| REF / REFB 20-80 % edges (ps) | <= 50 | 46.0 (ss 125 C) | | refpath |

### Run time

The CI run's sign-off took 48 minutes on 8 cores; its simulations add up to about 336
core-minutes (loop 177, of which four runs hung 40 minutes each in the operating point before the
fixes of this tree; model 48; spe 27; osc 16; the rest 68) against RV-7's 240. On this tree the
loop runs take 21 - 24 minutes each on the shared machine. Both budgets are pending
(`loop_run_time`, `signoff_core_minutes`).


## Blocks

| block | what it is | file | bench |
|---|---|---|---|
| bias | beta multiplier with start-up, V/R reference, VMID, varactor replica levels | circuits/bias.spice | bias |
| vco | complementary LC core, lvt pfet tail from a constant-gm and V_GS/R mix with band-scaled segments, three AC-coupled varactor slices (VS1..VS3 on 10 / 2 / 10 pF), 4-bit MIM bank with off level VDD/2 | circuits/vco.spice | osc, vtload |
| coil | pi model, L_diff 1 nH, Q = 10 at 4.77 GHz | circuits/coil.spice | osc |
| cml_buf_a | buffer A, pfet pair, to the sampler | circuits/cml_buf_a.spice | bufa |
| sampler | lvt nfet sampler with half-size charge dummies, Cs 25 fF a side; its dummy is the same cell on REFB | circuits/sampler.spice | bufa |
| pulser | PULSE after REF's fall, width (7/64) T_ref = 0.70 ns held by a loop on its mean | circuits/pulser.spice | pulser |
| sscp | pulsed g_m pump: output devices always on, their drain steered between VT and a buffered dummy node; GM31 scales g_m by 1/1.10 | circuits/sscp.spice | sscp |
| cml_buf_b | buffer B, to the dividers and the /4 | circuits/cml_buf_b.spice | div |
| div23_cml | Vaucher /2/3 cell in CML (two in the chain) | circuits/div23_cml.spice | div |
| cml2cmos_div | the chain's CML to CMOS: two self-biased lvt inverter stages, 64 - 136 ps | circuits/cml2cmos_div.spice | div |
| div23_tspc | Vaucher /2/3 cell in TSPC (two in the chain) | circuits/div23_tspc.spice | div |
| pfd_dz | tri-state PFD; dead zone from a held RC ramp and a clocked comparator, OUTSIDE latch (DR-4) | circuits/pfd_dz.spice | pfd, pfdstop |
| fll_cp | 150 uA steered pump of the frequency-locked helper, idle node held at VT | circuits/fll_cp.spice | fllcp |
| lpf | R = 4.3 kOhm + C1 = 90 pF, C2 = 1 pF, PRESET to VMID | circuits/lpf.spice | lpf |
| div4_cml | two CML /2 stages to the fabric clock | circuits/div4_cml.spice | outpath |
| cml2cmos | CML to CMOS into 200 fF | circuits/cml2cmos.spice | outpath |
| ref_buf | REF, REFB (break before make) and REFBE | circuits/ref_buf.spice | refpath |
| tspc_div2 | TSPC /2: CLK_LOGIC and DIV2 | circuits/tspc_div2.spice | refpath |
| eupsa_ctrl | start-up, band search counting DIV2 in its own domain, FLL hand-off, lock, loss of lock, registers | logic/*.sv (logic/README.md) | logic, model |

The fast view of the loop is the fitted z-domain model (`model/loop.py`, its plant `Plant`): the
Release 1 behavioural stand-ins did not follow the blocks' measured figures (their loop did not
lock) and were removed. Design failures and their fixes: `notes/failures.md`. The reviews'
findings and what covers them: `docs/review.md`, `docs/design_review.rst`.

## Setting up a fresh machine

Needs what this machine kind provides: ngspice 45, the sky130A kit in `$PDK_ROOT`, Icarus Verilog,
Verilator and Yosys, and **`signoff`**, the project's sign-off tool. Only signoff's last line
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is on the pending list
(`signoff/pending`).

    make lock    # the main job: the lock run at tt, N = 30 (NDIV=31 for the other), prints its figures, writes docs/lock.png
    make test    # pytest on the scripts, then `signoff run signoff/eupsa.toml` (must end PASS or OPEN)

`.ci/run` runs `make test`. Both make a Python venv in build/venv from requirements.txt (numpy,
matplotlib, pytest, cocotb). `make logic` runs the logic's lint, synthesis and cocotb tests alone.

## What is not done

Everything not met or not built is listed, with its figure or reason, in `signoff/pending`, which CI
prints: the noise estimate (jitter), the model-to-transistor comparison of the phase-step response,
the loop run's time budget, the block rows still missed at some corners, the monitor (Release 4),
the layout (Release 3), the flow and the datasheet (Release 4).
