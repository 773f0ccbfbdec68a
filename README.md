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

RESULTS_PLACEHOLDER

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
