# Review table: the design review's findings and what covers them

Each finding of the design review of the architecture (DR-1 to DR-12, in "EUPSA design review of
the architecture") with the test or run that covers it in this project and its result. Results
name the run that made them: `signoff sim signoff/eupsa.toml BENCH --corner CORNER` (the same
decks that `signoff run` runs), or the loop bench `model/measure.py loop`. Findings of the second
review (of the plan, by reading) are in `docs/design_review.rst`.

| finding | test or run | result (Release 1) |
|---|---|---|
| DR-1 varactor C-V outside the tuning window | `osc` bench: f(VT) for every band at VT = 0.4 / 0.85 / 1.3 V and K_v at six more points, tank common mode printed, three corners; `bias` bench: the replica's C-V centre against VMID (`bias_varactor_centre`); `vtload`: the R_b pole (`vt_load_pole`) | f falls as VT rises over the whole window in every band at every corner (docs/tuning.png); the C-V centre is -2 / +16 / -17 mV from VMID (tt / ss / ff); tank common mode 0.61 V at tt; R_b pole 61.6 / 47.2 / 80.7 MHz. K_v is not flat (22 - 43% spread, row `osc_kv_flat` pending) |
| DR-2 band-search count aliases | cocotb test of the logic's counter (Release 2) | not yet covered: pending key `dr2_count_test` |
| DR-3 buffer A cannot drive the sampler | `bufa` bench: buffer A loaded by the real sampler and its dummy, -3 dB and the amplitude held on Cs at both frequencies, three corners | held amplitude 0.395 / 0.383 / 0.401 V at 4.6875 GHz (0.38 - 0.42), -3 dB 12.0 / 9.1 / 16.5 GHz: ss misses 9.76 GHz (pending row `bufa_bandwidth`) |
| DR-4 dead zone sees the reset pulse | `pfd` bench: OUTSIDE's set point in dt by bisection, DZEN = 1, three corners; planted fault `dz_fed_by_up` (the dead zone fed by UP) | set point 259 / 325 / 204 ps >= 166.7 ps; the fault brings it to 125 / 163 / 94 ps and fails `pfd_outside_threshold` |
| DR-5 loop-gain spread | model at each corner and N with the lock point forced (Release 2); GM31 scaling in the `sscp` bench | GM31 ratio 0.910 / 0.913 / 0.906 (`sscp_gm31`); the model run is not yet covered: pending key `dr5_lock_point_test` |
| DR-6 band 0, flag blind spot, FLL timeout | cocotb with the model (Release 2) | not yet covered: pending key `dr6_band_edge_test` |
| DR-7 monitor thresholds | pem bench (Release 4) | not yet covered: pending key `dr7_monitor_test` |
| DR-8 dividers under-budgeted | `div` bench: buffer B and the chain at 5.38 / 5.16 / 5.59 GHz (the corner's top band + 5%), N = 30 and 31, supply power | divides by 30.001 / 31.00 at all three corners; chain 6.90 mW, buffer B 3.90 mW at tt (budgets 7.4, 4.0) |
| DR-9 oscillator amplitude | `osc` bench: least amplitude over every band and VT at 0.4 / 0.85 / 1.3 V, three corners | 1.124 / 1.030 / 1.171 V (tt / ss / ff), at least 1.0: met after the tail moved to a constant-gm current (0.90 V at ss on the V/R current) |
| DR-10 band coverage margin | `osc` bench's locked rows at every corner | lowest 4.451 / 4.251 / 4.624 GHz (<= 4.65), highest 5.138 / 4.948 / 5.286 GHz (>= 4.88), overlap 50.8 / 41.2 / 59.1 MHz (>= 20): met |
| DR-11 whole-loop run time | the loop bench's `lock_run_minutes` and `run_minutes`, CI's time | not met: 56.6 - 63.9 minutes a run (1.2 us, 6 ps steps, six runs sharing 8 cores); CI's sign-off 65 minutes (within 75). Pending key `dr11_run_time` |
| DR-12 f falls as VT rises | `osc` bench takes both ends of the window for every band (fmin/fmax at whichever end) | f_bNN_lo (VT 0.4) above f_bNN_hi (VT 1.3) in every band |
