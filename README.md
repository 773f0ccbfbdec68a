# EUPSA: a sub-sampling LC PLL in SKY130

EUPSA is product IP that clocks a switch die's fabric: a sub-sampling LC PLL from a 156.25 MHz
reference to a 4.6875 or 4.84375 GHz oscillator (N = 30 or 31), divided by four to a 1.171875 or
1.2109375 GHz fabric clock into 200 fF, on SKY130 at 1.8 V. A sampler locks the oscillator's zero
crossing to the reference's falling edge; a frequency-locked helper with a dead-zone PFD holds the
divider near the reference and stays quiet in lock. This is Release 1: every analog block as
first-cut transistors, and the whole transistor loop locking at typical.

## Block diagram (as built: `circuits/eupsa_pll.spice`)

```
 REF ─ ref_buf ─┬─ rclk/rclkb ─────────────────────┬──────────────┐
                ├─ tspc_div2 ─ CLK_LOGIC           │              │
                │                        sampler + dummy ─ SP/SN ─ sscp ─┐
                │                                  │  pulser ─ PULSE ─┘   │
                └─ pfd_dz ◄─ DIV ─────┐         cml_buf_a                 ├─ VT ─ lpf (R, C1)
                   UP/DN ─ fll_cp ────┼────────────┼──────────────────────┤
                   OUTSIDE (to logic) │            │                      │
  tspc_div2 ◄─ div23_tspc ×2 ◄─ cml2cmos ◄─ div23_cml ×2 ◄─ cml_buf_b ◄─ vco + coil ◄─ VT, B3..B0
    DIV2                                                    └─ div4_cml ─ cml2cmos ─ CLK_FABRIC (200 fF)
 bias: beta multiplier + start-up (IGM1..4, constant-gm), V/R reference (IVR1..7), VMID, VS1..VS3
```

The oscillator's varactor branch (coupling MIMs and varactors through R_b) loads VT with
3.0 - 3.7 pF and is the loop filter's C2; the filter is R = 6 kOhm in series with C1 = 60 pF
(second design review, case 1: `docs/design_review.rst`).

**Status (Release 1).** The whole transistor loop locks at the typical corner for N = 30
(3.6 ppm, sampled phase error settled within 0.44 ps, 28.9 mW) and at ff for both N. At tt for
N = 31 it settles (0.75 ps) but its last 500 ns still holds the end of the acquisition: 39.9 ppm
against the 20 ppm row, so `loop_locks` is not met there; at ss it does not lock (N = 30 slips
cycles). The cause is measured: the pulsed pump (`sscp`) puts 6.6 fC a cycle into VT with no
input, about 1 uA that the loop must cancel with a large held error, so after the hand-off it
slews for 0.5 - 0.7 us at the pump's largest current. Its fix is the first item of the next
release. The run also takes 57 - 64 minutes against DR-11's 30. All of this stands in
`signoff/pending`; `signoff run` ends SIGNOFF OPEN.

## Results

Figures from transistor-level runs of this tree's schematics (no layout yet). Each names the run
that made it: `signoff sim signoff/eupsa.toml BENCH --corner CORNER` (the decks that `signoff run`
runs), `model/measure.py loop` (the loop bench), or `model/loop_gain.py` (a continuous-time
estimate, not the specification's model).

### Whole loop on transistors (the loop bench, every corner, N = 30 and 31)

The bench (`model/measure.py loop`) measures the band table at the corner, picks the band nearest
N x 156.25 MHz and the VT preset from that band's fine curve, runs the loop with both pumps off to
place REF's rising edge within T_vco/2 of DIV's and its falling (hold) edge 30 ps after a zero
crossing, then runs the whole transistor loop for 1.2 us with the pumps enabled at 100 ns (the
logic's hand-off stands in). Locked = the sampled phase error settles within 2 ps over the last
300 ns and the fabric clock is within 20 ppm over the last 500 ns.

| corner, N | band | locked | fabric clock error (ppm) | settling, last 300 ns (ps) | static error (ps) | power (mW) | run (min) |
|---|---|---|---|---|---|---|---|
| tt, 30 | 9 | **1** | 3.6 | 0.44 | -6.4 | 28.88 | 57.2 |
| tt, 31 | 5 | 0 | 39.9 | 0.75 | -5.1 | 28.94 | 56.6 |
| ss, 30 | 4 | 0 | 548 | 29.5 | -6.3 | 24.23 | 57.3 |
| ss, 31 | 1 | 0 | 19.5 | 2.87 | -16.2 | 24.24 | 57.4 |
| ff, 30 | 14 | **1** | 2.4 | 0.23 | -4.4 | 34.66 | 63.9 |
| ff, 31 | 10 | **1** | 0.7 | 0.11 | -3.8 | 34.74 | 63.7 |

Limits: locked = 1, at most 20 ppm (`loop_locks`, `loop_frequency`, every corner), power at most
36 mW at tt (`power`: met, 28.9 mW). Run: the CI run of `signoff run signoff/eupsa.toml` on this
tree (loop bench at each corner and N); its sign-off took 65 minutes on 8 cores, each loop run
50 - 53 minutes of lock run on one thread (DR-11 asks 30: pending). The static error is the
held voltage over the zero-crossing slope, without mismatch (the spe bench is Release 2).

![lock transient](docs/lock.png)

docs/lock.png: VT, the held SP - SN and the phase error at each hold, tt, N = 30, from that run.

Estimate, not a row: `model/loop_gain.py` with the measured VT load, g_m = 130 uA/V, A = 0.395 V,
tau = 0.7 ns, |K_v| = 130 MHz/V, R = 6 kOhm, C1 = 60 pF: closed-loop -3 dB 4.5 / 5.8 / 7.2 MHz and
peaking 1.06 / 0.93 / 0.99 dB at 0.75 / 1 / 1.31 times the gain. The model rows themselves
(bandwidth, peaking, jitter, lock time) wait for the Release 2 model.

### Oscillator (`osc`, `vtload`; three corners)

| figure | limit | tt | ss | ff | row |
|---|---|---|---|---|---|
| lowest frequency of any band (GHz) | <= 4.65 | 4.451 | 4.251 | 4.624 | osc_low_edge (locked): met |
| highest frequency of any band (GHz) | >= 4.88 | 5.138 | 4.948 | 5.286 | osc_high_edge (locked): met |
| least overlap of adjacent bands (MHz) | >= 20 | 50.8 | 41.2 | 59.1 | osc_band_overlap (locked): met |
| least amplitude, any band and VT (V diff pk) | >= 1.0 | 1.124 | 1.030 | 1.171 | osc_amplitude (DR-9): met |
| least fine range of a band (MHz) | >= 90 | 83.2 | 74.7 | 89.7 | osc_fine_range: pending |
| K_v at VT = 0.85 V in the lock band (MHz/V) | 117 - 143 | 132.5 | 123.5 | 135.1 | osc_kv_mid: met |
| K_v spread over VT 0.5 - 1.2 V (%) | <= 20 | 33.9 | 25.1 | 41.7 | osc_kv_flat: pending |
| tank common mode (V) | printed (DR-1) | 0.609 | 0.637 | 0.588 | |
| vco power (mW) | <= 7.2 at tt | 7.32 | 6.95 | 7.84 | osc_power: pending |
| capacitance on VT at 5 MHz (pF) | printed (review case 1) | 3.39 | 3.74 | 3.05 | |
| R_b pole seen at VT (MHz) | >= 40 | 61.5 | 47.3 | 80.4 | vt_load_pole: met |

Run: `signoff sim signoff/eupsa.toml osc` and `... vtload` (the osc run also made docs/tuning.png).

![tuning curves](docs/tuning.png)

### Blocks (each block's own deck; three corners)

| figure | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| bias starts from a 1 us VDD ramp | 1 | 1 | 1 | 1 | bias |
| IGM1 / IVR1 (uA) | printed | 24.6 / 25.0 | 25.7 / 20.0 | 25.1 / 31.2 | bias |
| varactor C-V centre from VMID (mV) | +-20 | -2.3 | +16.3 | -16.8 | bias |
| bias power (mW) | <= 0.75 at tt | 0.70 | 0.60 | 0.85 | bias |
| buffer A -3 dB with sampler and dummy (GHz) | >= 9.76 | 12.04 | **9.14** | 16.54 | bufa (ss pending) |
| amplitude held on Cs, 4.6875 / 4.84375 GHz (V) | 0.38 - 0.42 | 0.395 / 0.394 | 0.383 / 0.380 | 0.401 / 0.398 | bufa |
| buffer A power (mW) | <= 3.6 at tt | 3.59 | 3.00 | 4.47 | bufa |
| pulse width (ps) | 644 - 756 | 706 | 692 | 705 | pulser |
| pump g_m (uA/V) | 115 - 141 at tt | 130.6 | 107.1 | 158.5 | sscp |
| GM31 ratio | 0.90 - 0.92 | 0.910 | 0.913 | 0.906 | sscp |
| pump leakage on VT (nA) | <= 1 | 0.003 | 0.034 | 0.003 | sscp |
| chain divides, N = 30 / 31, at the corner's top + 5% | 30 / 31 +-0.01 | 30.001 / 30.998 | 30.003 / 30.996 | 30.001 / 30.999 | div (5.38 / 5.16 / 5.59 GHz) |
| chain power / buffer B power (mW) | <= 7.4 / 4.0 at tt | 6.90 / 3.90 | 6.48 / 3.74 | 7.17 / 3.93 | div |
| OUTSIDE's set point, DZEN = 1 (ps) | >= 166.7 (DR-4) | 259.0 | 324.6 | 203.9 | pfd |
| dead zone, larger side (ps) | <= 350 | 261.3 | 328.1 | 203.9 | pfd |
| longest pump pulse inside the dead zone (ps) | <= 1 | 0.005 | 0.067 | 0.018 | pfd |
| OUTSIDE latches with REF stopped | 1 | 1 (0.54 ns) | 1 (0.66 ns) | 1 (0.42 ns) | pfdstop |
| FLL pump up / down over VT 0.4 - 1.3 V (uA) | 105 - 195 | 144.9-150.6 / 138.6-143.7 | 145.3-150.6 / 139.3-146.1 | 143.7-150.7 / 137.8-142.6 | fllcp |
| filter R / C1 (kOhm / pF) | printed | 5.99 / 60.0 | 7.17 / 67.0 | 5.01 / 53.3 | lpf |
| fabric clock duty into 200 fF (%) | 45 - 55 | 50.0 | 51.8 | 49.2 | outpath |
| fabric clock 20-80% rise / fall (ps) | <= 150 | 68.6 / 66.5 | 81.5 / 90.4 | 57.6 / 52.6 | outpath |
| /4 and output buffer power (mW) | <= 5.8 / 2.7 at tt | 4.51 / 1.57 | 4.23 / 1.43 | 4.57 / 1.74 | outpath |
| REF / REFB skew, REF edges (ps) | <= 10, <= 50 | 2.1, 34.8 | 0.02, 43.7 | 2.1, 28.4 | refpath |

Run: `signoff sim signoff/eupsa.toml bias pfd pfdstop fllcp lpf outpath div refpath bufa pulser sscp vtload`.
The bench for buffer A feeds its IB from an ideal V/R stand-in; every other bench feeds IB from an
ideal 25 uA (the osc bench from the real bias block).


## Blocks

| block | what it is | file | bench |
|---|---|---|---|
| bias | beta multiplier with start-up, V/R reference, VMID, varactor replica levels | circuits/bias.spice | bias |
| vco | complementary LC core, pfet tail 4 mA, three AC-coupled varactor slices, 4-bit MIM bank | circuits/vco.spice | osc, vtload |
| coil | pi model, L_diff 1 nH, Q = 10 at 4.77 GHz | circuits/coil.spice | osc |
| cml_buf_a | buffer A, pfet pair, to the sampler: 0.4 V held amplitude | circuits/cml_buf_a.spice | bufa |
| sampler | transmission-gate sampler, Cs = 25 fF a side; its dummy is the same cell on REFB | circuits/sampler.spice | bufa |
| pulser | 0.7 ns pulse after REF's fall, bias-tracked | circuits/pulser.spice | pulser |
| sscp | pulsed g_m pump, 130 uA/V, GM31 scales it by 1/1.10 | circuits/sscp.spice | sscp |
| cml_buf_b | buffer B, to the dividers and the /4 | circuits/cml_buf_b.spice | div |
| div23_cml | Vaucher /2/3 cell in CML (two in the chain) | circuits/div23_cml.spice | div |
| div23_tspc | Vaucher /2/3 cell in TSPC (two in the chain) | circuits/div23_tspc.spice | div |
| pfd_dz | tri-state PFD; dead zone and OUTSIDE on the difference pulses (DR-4) | circuits/pfd_dz.spice | pfd, pfdstop |
| fll_cp | 150 uA steered pump of the frequency-locked helper | circuits/fll_cp.spice | fllcp |
| lpf | R = 6 kOhm + C1 = 60 pF, PRESET to VMID | circuits/lpf.spice | lpf |
| div4_cml | two CML /2 stages to the fabric clock | circuits/div4_cml.spice | outpath |
| cml2cmos | CML to CMOS into 200 fF (also in the divider chain) | circuits/cml2cmos.spice | outpath |
| ref_buf | REF and REFB with matched edges | circuits/ref_buf.spice | refpath |
| tspc_div2 | TSPC /2: CLK_LOGIC and DIV2 | circuits/tspc_div2.spice | refpath |

Behavioural stand-ins with the same ports are in `behavioural/` (a fast view, `make
behavioural`; never the signed-off netlist). Design failures and their fixes: `notes/failures.md`.
The design review's findings and what covers them: `docs/review.md`.

## Setting up a fresh machine

Needs what this machine kind provides: ngspice 45, the sky130A kit in `$PDK_ROOT` and
**`signoff`**, the project's sign-off tool. Only signoff's last line `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that every failing item is on the pending list (`signoff/pending`).

    make lock    # the main job: the lock run at tt, N = 30 (NDIV=31 for the other), prints its figures, writes docs/lock.png
    make test    # pytest on the scripts, then `signoff run signoff/eupsa.toml` (must end PASS or OPEN)

`.ci/run` runs `make test`. Both make a Python venv in build/venv from requirements.txt.

## What is not done

Everything not met or not built is listed, with its figure or reason, in `signoff/pending`, which CI
prints: the logic, the z-domain model and noise (Release 2: the jitter, bandwidth, peaking,
cold-start and out-of-band rows), the spur and static-phase-error benches, the monitor (Release 4),
the layout (Release 3), the flow and the datasheet.
