# The crossings (RV-14)

The specification's ranges allow supply, temperature and the passives to fall together in ways the
five corners of the locked limits do not: fast and hot at low supply, slow and cold at high supply,
and the kit's resistors and capacitors high or low against typical or extreme transistors. Each
block's deck was run once at six such crossings, outside CI (`signoff/crossings.toml`, which includes
`signoff/eupsa.toml` and adds the six corners):

    signoff sim -j 1 signoff/crossings.toml BENCH --corner X --out build/RUN

Each column of the table below is one of those corners: process, temperature, supply, and the kit's
resistors and capacitors (both high or both low).

Runs: the decks of commit eb325b7's tree (this issue's circuits). bias, pulser, refpath, pfd,
pfdstop, fllcp, bufa, sscp, spur and lpf ran once at each crossing; div and outpath ran again after
their mends (below), and the table shows the last run; osc, vtload and tailf ran again on the
committed tree (their first crossing runs, of the vco before its last edits, read the same
figures). The loop and model benches did not run at the crossings. A row that a deck holds only at
the typical corner (the power budgets, the pump's g_m at tt, the osc power) is printed at every
crossing but is not judged there; those rows are listed at the foot. The osc, vtload and tailf rows of the first table are
of the vco's schematic; the drawn core's runs of the third review's tree are in the last section,
and one loop settling pair at a crossing after them.

What the crossings found, and what became of each:
- **div: /31 lost at ff 125 C 1.71 V** (the first div23_cml's mode gate swung 0.6 V; from 5.0 GHz it
  divided by 30). Mended: the mode gate at 0.15 mA into 5.3 kOhm, 0.8 V. Kept as rows
  `div_n30_ff125_1v71` and `div_n31_ff125_1v71` of signoff/eupsa.toml (the ff 125 C corner at
  vdd = 1.71, on the div bench alone: one run, about 1.5 CPU minutes in the sign-off).
- **div: the deck did not finish in 30 minutes at ss -40 C 1.89 V** (its operating point fell
  through to ngspice's transient operating point). Mended in the deck: KLU with gmin 1e-10, gmin
  stepping and rshunt; the /30 window from 20 ns. Now 94 CPU seconds there.
- **outpath: its top test frequency** (the highest band + 5 %, by supply) came from an older
  oscillator table. Mended in the deck: 5.58 / 5.45 / 5.59 GHz at 1.71 / 1.80 / 1.89 V; at tt and
  ss -40 C with the kit's passives low, where every band is higher, the crossing runs give it
  (`--at ftop=5.48e9`, `5.711e9`; the div deck's `ftest` the same).
  outpath's runs at ss -40 C 1.89 V and at ff 125 C with res and cap high are of the deck before
  this mend (both met).
- **Listed, not mended** (signoff/pending, with their figures): buffer A's bandwidth and held
  amplitude (the bufa rows), the pump's injection at three crossings and its pulse gain and range at
  ss -40 C 1.71 V low (`sscp_crossings` and the sscp rows), the oscillator's K_v, K_v spread and
  bank stress at ss -40 C 1.89 V, its fine range at ff 125 C high and its lowest frequency at ss
  -40 C 1.71 V low (`osc_crossings`: the core is drawn next and its extracted capacitance moves every
  band), and the tt power budgets with the kit's resistors low (`power_tt_passives_low`).


The table: `python3 benches/crossings_table.py RUN.out ...` on the runs' printed output (generated;
a value in bold missed its limit, given beside it).

| row | ff 125 C 1.71 V, R C low | ss -40 C 1.89 V, R C high | tt 27 C 1.80 V, R C high | tt 27 C 1.80 V, R C low | ss -40 C 1.71 V, R C low | ff 125 C 1.89 V, R C high |
|---|---|---|---|---|---|---|
| bias_starts | 1 | 1 | 1 | 1 | 1 | 1 |
| bias_startup_time | 0.818 us | 0.8 us | 0.796 us | 0.808 us | 0.878 us | 0.714 us |
| bias_settles | 0.452 us | 0.554 us | 0.568 us | 0.426 us | 0.432 us | 0.606 us |
| bias_vmid | 0.8066 V | 0.8925 V | 0.8498 V | 0.8492 V | 0.8064 V | 0.8925 V |
| bias_varactor_centre | -6.605 mV | -0.5114 mV | 6.188 mV | -13.16 mV | -12.37 mV | 15.51 mV |
| bias_off | 0.01432 uA | 5.419e-05 uA | 8.632e-05 uA | 8.632e-05 uA | 4.087e-05 uA | 0.01533 uA |
| bias_power | **0.8475 mW** (at most 0.75) | 0.6248 mW | 0.5999 mW | **0.8587 mW** (at most 0.75) | 0.7348 mW | 0.6868 mW |
| pulser_width | 708.3 ps | 709.9 ps | 709.3 ps | 710.6 ps | 715 ps | 705.3 ps |
| pulser_settle | 211.2 ns | 390.4 ns | 364.8 ns | 211.2 ns | 294.4 ns | 313.6 ns |
| ref_bbm | 35.76 ps | 38.53 ps | 36.46 ps | 34.96 ps | 46.53 ps | 32.3 ps |
| ref_lead_e | 63.53 ps | 61.32 ps | 61.9 ps | 61.9 ps | 74.24 ps | 55.91 ps |
| refb_rise | 31.42 ps | 30.73 ps | 30.33 ps | 28.7 ps | 34.89 ps | 29.73 ps |
| refb_fall | 30.45 ps | 28.28 ps | 29.75 ps | 28.43 ps | 30.81 ps | 29.52 ps |
| ref_rise | 39.78 ps | 36.55 ps | 36.96 ps | 36.96 ps | 43.74 ps | 35.85 ps |
| ref_fall | 36.13 ps | 32.17 ps | 33.79 ps | 33.79 ps | 36.95 ps | 33.17 ps |
| logic_clock_ratio | 2 | 2 | 2 | 2 | 2 | 2 |
| pfd_outside_threshold | 199.2 ps | 280.1 ps | 276.6 ps | 202.7 ps | 255.5 ps | 274.2 ps |
| pfd_dead_zone_max | 201.6 ps | 281.2 ps | 280.1 ps | 203.9 ps | 256.6 ps | 276.6 ps |
| pfd_quiet_in_dead_zone | 0.001424 ps | 0.001441 ps | 0.001957 ps | 0.001871 ps | 0.002481 ps | 0.002649 ps |
| pfd_outside_threshold_dzen0 | 198.2 ps | 278.1 ps | 275.6 ps | 202.7 ps | 253.5 ps | 271.2 ps |
| pfd_no_false_outside | 0 | 0 | 0 | 0 | 0 | 0 |
| pfd_ref_stop | 1 | 1 | 1 | 1 | 1 | 1 |
| fll_up_low | 149.5 uA | 140.7 uA | 127.9 uA | 170.1 uA | 168.8 uA | 124.5 uA |
| fll_up_high | 155.6 uA | 146.7 uA | 133 uA | 176.7 uA | 174 uA | 130.6 uA |
| fll_down_low | 144.8 uA | 133.3 uA | 122.6 uA | 162.2 uA | 152.6 uA | 125.7 uA |
| fll_down_high | 154 uA | 136.1 uA | 127.2 uA | 168.2 uA | 157.3 uA | 132 uA |
| fll_dz0_linearity | 0.9574 | 1.152 | 1.088 | 1.069 | 0.8443 | 1.264 |
| fll_dz0_offset | -18.46 ps | -21.97 ps | -21.97 ps | -21.97 ps | -27.25 ps | -18.46 ps |
| fll_idle_leakage | 0.01882 nA | 0.001175 nA | 0.001028 nA | 0.001028 nA | 0.0009225 nA | 0.01905 nA |
| fll_off_leakage | 0.06184 nA | 0.001175 nA | 0.001028 nA | 0.001028 nA | 0.0009225 nA | 0.01359 nA |
| bufa_bandwidth | 12.74 GHz | **9.324 GHz** (at least 9.76) | **9.468 GHz** (at least 9.76) | 12.75 GHz | 12.35 GHz | **9.535 GHz** (at least 9.76) |
| bufa_amplitude_n30 | **0.3686 V** (at least 0.38, at most 0.42) | **0.476 V** (at least 0.38, at most 0.42) | **0.4486 V** (at least 0.38, at most 0.42) | 0.4172 V | 0.3982 V | **0.4389 V** (at least 0.38, at most 0.42) |
| bufa_amplitude_n31 | **0.3673 V** (at least 0.38, at most 0.42) | **0.4751 V** (at least 0.38, at most 0.42) | **0.4473 V** (at least 0.38, at most 0.42) | 0.4169 V | 0.3991 V | **0.4364 V** (at least 0.38, at most 0.42) |
| sampler_ron_cs | 3.325 ps | 2.564 ps | 2.969 ps | 2.744 ps | 2.582 ps | 3.279 ps |
| bufa_power | **3.609 mW** (at most 3.6) | 3.518 mW | 3.184 mW | **4.077 mW** (at most 3.6) | 3.49 mW | 3.446 mW |
| sscp_gm | 129.8 uA/V | 119 uA/V | **111.6 uA/V** (at least 115, at most 141) | **147.4 uA/V** (at least 115, at most 141) | **153.8 uA/V** (at least 115, at most 141) | **101 uA/V** (at least 115, at most 141) |
| sscp_linear_range | 307.7 mV | 294.5 mV | 301.4 mV | 298.5 mV | **105.4 mV** (at least 200) | 315.2 mV |
| sscp_gm_r | 0.4665 | 0.5161 | 0.5014 | 0.4968 | 0.5007 | 0.4839 |
| sscp_gm31 | 0.9067 | 0.9147 | 0.9093 | 0.9093 | 0.9157 | 0.9057 |
| sscp_injection | 0.4855 fC | **2.113 fC** (at most 2.1) | 1.767 fC | **2.767 fC** (at most 2.1) | **4.424 fC** (at most 2.1) | 0.7734 fC |
| sscp_pulse_gain_pos | 1.002 | 1.045 | 1.026 | 1.018 | **0.9045** (at least 0.95) | 1.029 |
| sscp_pulse_gain_neg | 1 | 1.037 | 1.021 | 1.012 | **0.9251** (at least 0.95) | 1.026 |
| sscp_leakage | 0.7815 nA | 0.002683 nA | 0.002718 nA | 0.002734 nA | 0.002719 nA | 0.07383 nA |
| reference_spur | -71.51 dBc | -68.35 dBc | -70.45 dBc | -70.59 dBc | -73.09 dBc | -70.47 dBc |
| reference_spur_stretch | -71.51 dBc | -68.35 dBc | -70.45 dBc | -70.59 dBc | -73.09 dBc | -70.47 dBc |
| lpf_preset_settle | 404.9 ns | 567 ns | 590.5 ns | 373.7 ns | 503.7 ns | 615 ns |
| lpf_preset_ivr_droop | 8.21e-06 % | 1.475e-05 % | 1.723e-06 % | 1.361e-05 % | 9.963e-06 % | 7.374e-06 % |
| lpf_preset_level | 6.765 mV | -2.57 mV | -1.04 mV | 3.102 mV | 2.811 mV | 0.9227 mV |
| lpf_preset_release | -0.325 mV | -0.2292 mV | -0.2441 mV | -0.3008 mV | -0.2319 mV | -0.3097 mV |
| lpf_preset_leakage | 0.2077 nA | 0.0026 nA | 0.002619 nA | 0.002619 nA | 0.0026 nA | 0.2077 nA |
| div_n30 | 30 | 30 | 30 | 30 | 30 | 29.99 |
| div_n31 | 31 | 31 | 31 | 31 | 31 | 31 |
| div_chain_power | 6.769 mW | **7.681 mW** (at most 7.4) | 6.484 mW | **8.099 mW** (at most 7.4) | **7.636 mW** (at most 7.4) | 6.996 mW |
| bufb_power | 3.46 mW | **4.328 mW** (at most 4) | 3.454 mW | **4.455 mW** (at most 4) | **4.501 mW** (at most 4) | 3.263 mW |
| outpath_ratio | 4 | 4 | 4 | 4 | 4 | 4 |
| outpath_ratio_top | 4 | 4 | 4 | 4 | 4 | 4 |
| outpath_duty | 48.15 % | 48.95 % | 48.82 % | 48.79 % | 51.32 % | 48.14 % |
| outpath_rise | 71.76 ps | 76.21 ps | 73.31 ps | 73.32 ps | 92.91 ps | 64.54 ps |
| outpath_fall | 73.18 ps | 63.31 ps | 67.83 ps | 67.83 ps | 71.78 ps | 66.8 ps |
| outpath_rails | 0 % | 0 % | 0 % | 0 % | 0 % | 0 % |
| div4_power | 4.245 mW | 4.848 mW | 4.026 mW | 5.202 mW | 4.789 mW | 4.151 mW |
| cml2cmos_power | 1.196 mW | 1.094 mW | 1.087 mW | 1.099 mW | 0.8603 mW | 1.503 mW |
| outpath_off_level | 0.1385 % | 0.1125 % | 0.1236 % | 0.1234 % | 0.1042 % | 0.1751 % |
| outpath_edge_pulse | 46.27 % | 47.41 % | 47.28 % | 47.78 % | 42.4 % | 48.09 % |
| outpath_edge_partial | 0 | 0 | 0 | 0 | 0 | 0 |
| gate_stop_clear | 3.175 ns | 4.842 ns | 4.668 ns | 3.2 ns | 3.908 ns | 4.731 ns |
| gate_latch_setup | 277.1 ps | 255 ps | 260.5 ps | 271.7 ps | 198.8 ps | 278.2 ps |
| gate_latch_hold | 233.5 ps | 277.6 ps | 255.4 ps | 255.4 ps | 343.7 ps | 204.2 ps |
| gate_sync_setup | 555 ps | 524.8 ps | 563.4 ps | 553.9 ps | 458.9 ps | 517.3 ps |
| gate_power | 1.113 mW | 1.318 mW | 1.207 mW | 1.207 mW | 1.075 mW | 1.368 mW |
| osc_low_edge | 4.379 GHz | 4.417 GHz | 4.298 GHz | 4.505 GHz | **4.653 GHz** (at most 4.65) | 4.167 GHz |
| osc_high_edge | 5.019 GHz | 5.284 GHz | 5.107 GHz | 5.219 GHz | 5.439 GHz | 4.893 GHz |
| osc_band_overlap | 72.04 MHz | 58.12 MHz | 58.49 MHz | 68.56 MHz | 84.71 MHz | 48.75 MHz |
| osc_all_points_measured | 0 | 0 | 0 | 0 | 0 | 0 |
| osc_amplitude | 1.167 V | 1.097 V | 1.031 V | 1.249 V | 1.233 V | 1.015 V |
| osc_fine_range | 102 MHz | 96.91 MHz | 94.93 MHz | 103.9 MHz | 121.5 MHz | **82.39 MHz** (at least 90) |
| osc_kv_flat | 7.969 % | **29.08 %** (at most 20) | 12.76 % | 11.9 % | 15.24 % | 8.222 % |
| osc_kv_mid | 141.4 MHz/V | **114.4 MHz/V** (at least 117, at most 143) | 123 MHz/V | 136.8 MHz/V | **149.7 MHz/V** (at least 117, at most 143) | 121 MHz/V |
| osc_power | **8.7 mW** (at most 7.2) | 6.016 mW | 6.109 mW | **8.766 mW** (at most 7.2) | **7.225 mW** (at most 7.2) | **7.248 mW** (at most 7.2) |
| osc_steps_per_cycle | 50.79 | 51.99 | 51.96 | 51.35 | 51.5 | 51.93 |
| osc_bank_stress | 1.748 V | **1.984 V** (at most 1.98) | 1.881 V | 1.848 V | 1.769 V | 1.951 V |
| vt_load_pole | 70.74 MHz | 48.1 MHz | 46.27 MHz | 75.42 MHz | 78.15 MHz | 43.6 MHz |
| tailf_all_measured | 0 | 0 | 0 | 0 | 0 | 0 |
| tail_filter_pole | 168.5 kHz | 125.2 kHz | 117 kHz | 185.6 kHz | 196.1 kHz | 106.1 kHz |
| tail_filter_bias_settle | 305 ns | 292.4 ns | 380.1 ns | 256 ns | 207.7 ns | 430.3 ns |
| tail_filter_band_window | 0.0276 % | 0.01166 % | 0.01861 % | 0.003291 % | 0.001359 % | 0.02642 % |
| tail_filter_fast_fall | 0.06708 % | 0.08245 % | 0.05712 % | 0.05489 % | 0.07762 % | 0.08308 % |
| vco_levels_settle | 40 ns | 65 ns | 60 ns | 45 ns | 65 ns | 50 ns |

Rows that signoff/eupsa.toml judges at the typical corner only, printed above but not judged at a
crossing: bias_power, bufa_power, sscp_gm, div_chain_power, bufb_power, div4_power, cml2cmos_power,
gate_power, osc_power. At tt with res and cap low the power rows read over their tt budgets (the V/R
currents are VMID / R): pending `power_tt_passives_low`. sscp_gm follows 1/R_s by design (g_m R
holds: row sscp_gm_r, met at every crossing).

## The drawn core at the crossings (third review, RV-17)

RV-17 read the crossing runs' "met on the schematic" as the vco's schematic. It is not: signoff
prints "on the schematic" for a row whose bench holds any cell without layout, and the osc, vtload
and tailf decks hold the bias cell, the coil and buffers A and B, which are schematics. Each run
folder's cells.spice names its vco "extracted by the project" (build/extracted/vco_merged.spice,
from `make layout`); `signoff sim signoff/crossings.toml vtload --corner ss_n40C_1v89` of this tree
was read for that. The osc, vtload and tailf decks of this tree (the osc deck with its 50 ns K_v
wait) ran at the six crossings on the drawn core:

    signoff sim -j 1 signoff/crossings.toml BENCH --corner X --out build/xdev/BENCH_X

(generated by benches/crossings_table.py from those runs' printed output; in bold a row missed,
its limit beside it)

| row | ff 125 C 1.71 V, R C low | ss -40 C 1.89 V, R C high | tt 27 C 1.80 V, R C high | tt 27 C 1.80 V, R C low | ss -40 C 1.71 V, R C low | ff 125 C 1.89 V, R C high |
|---|---|---|---|---|---|---|
| osc_low_edge | 4.38 GHz | 4.438 GHz | 4.319 GHz | 4.507 GHz | **4.652 GHz** (at most 4.65) | 4.187 GHz |
| osc_high_edge | 4.963 GHz | 5.282 GHz | 5.106 GHz | 5.159 GHz | 5.368 GHz | 4.892 GHz |
| osc_band_overlap | 74.46 MHz | 56.16 MHz | 57.24 MHz | 71.03 MHz | 86.86 MHz | 47.83 MHz |
| osc_all_points_measured | 0 | 0 | 0 | 0 | 0 | 0 |
| osc_amplitude | 1.16 V | 1.095 V | 1.031 V | 1.244 V | 1.229 V | 1.013 V |
| osc_fine_range | 102.3 MHz | 98.58 MHz | 96.79 MHz | 104.2 MHz | 121.3 MHz | **84.06 MHz** (at least 90) |
| osc_kv_flat | 7.203 % | **33.44 %** (at most 20) | 14.55 % | 8.508 % | 13.31 % | 9.669 % |
| osc_kv_mid | 141.7 MHz/V | **114.3 MHz/V** (at least 117, at most 143) | 123.9 MHz/V | 133 MHz/V | **148.7 MHz/V** (at least 117, at most 143) | 122.2 MHz/V |
| osc_power | **8.529 mW** (at most 7.2) | 5.955 mW | 6.047 mW | **8.652 mW** (at most 7.2) | 7.131 mW | 7.169 mW |
| osc_steps_per_cycle | 50.21 | 51.94 | 51.91 | 50.73 | 51 | 51.88 |
| osc_bank_stress | 1.75 V | **1.988 V** (at most 1.98) | 1.885 V | 1.85 V | 1.772 V | 1.954 V |
| vt_load_pole | 67.28 MHz | 46.23 MHz | 44.46 MHz | 71.73 MHz | 74.34 MHz | 41.89 MHz |
| tailf_all_measured | 0 | 0 | 0 | 0 | 0 | 0 |
| tail_filter_pole | 149 kHz | 111.4 kHz | 104.3 kHz | 163.6 kHz | 173 kHz | 94.83 kHz |
| tail_filter_bias_settle | 326.6 ns | 320.6 ns | 412.4 ns | 278.7 ns | 226.2 ns | 458.1 ns |
| tail_filter_band_window | 0.05216 % | 0.02167 % | 0.03091 % | 0.005678 % | 0.003045 % | 0.05158 % |
| tail_filter_fast_fall | 0.1446 % | 0.1552 % | 0.1161 % | 0.1162 % | 0.153 % | 0.1741 % |
| vco_levels_settle | 40 ns | 70 ns | 60 ns | 45 ns | 65 ns | 50 ns |

The drawn core misses at four crossings (listed in signoff/pending `osc_crossings`, not mended):
the lowest frequency at ss -40 C 1.71 V with the passives low (4.652 GHz, 4.65 at most: the
MIM bank and the varactors both low move every band up by about 8 %, and the lowest band's low end
sits 2 MHz above the limit), |K_v| at VT 0.85 V there (148.7 MHz/V, 143 at most) and at ss -40 C
1.89 V (114.3, 117 at least), the spread of |K_v| over VT 0.5 - 1.2 V at ss -40 C 1.89 V (33.4 %,
20 at most), the bank switch stress there (1.988 V, 1.98 at most) and the fine range at ff 125 C
1.89 V with the passives high (84.1 MHz, 90 at least). The reviewer's figures (4.652 GHz,
84 MHz, 33 %, 1.988 V) are these runs' own: they were of the drawn core too. osc_power misses at
ff 125 C 1.71 V and tt with the passives low; it is a tt row, printed here and not judged. vtload
and tailf meet every row at the six crossings.

## One settling pair at a crossing (third review, RV-18)

The loop bench's two runs at ss -40 C 1.89 V with the passives high, N = 30 (`signoff sim -j 1
signoff/crossings.toml loop --corner ss_n40C_1v89 --at ndiv=30`, this tree; the corner has no
committed fit, so the run stood on its own block measurements, RV-16). 27.2 CPU minutes (the
settling run's lock deck 15.3, the ten cycles' 5.1), beside two other runs.

| run | figure | value |
|---|---|---|
| blocks | band, preset VT, \|K_v\|, held slope | 10, 0.684 V, 135.3 MHz/V, 15.59 mV/ps |
| settling run | first hold: phase, held; re-arms | +84.2 ps, +386 mV; 0 |
| settling run | pull-in to 2 ps, the model's from the same first hold | 261 ns, 229 ns |
| settling run | locked; fabric clock error; settling over the last 300 ns | 1; 5.03 ppm (at most 20); 0.75 ps |
| settling run | static error; the model's step error | -3.64 ps; 13.7 % (at most 20) |
| ten cycles | divider's count | 30 |
| ten cycles | held value before the step; its change at the step | -113.6 mV; +220.5 mV |
| ten cycles | the pump's first three corrections (VT's jump less the jump before the step) | +8.88, +8.84, +8.33 mV: all three the right way |
| ten cycles | supply power | 30.37 mW |

The ten cycles start at the settling run's lock phase (+1.9 ps) but read -113.6 mV held before the
step, about -7 ps at the held slope; where that offset comes from (the ten-cycle run's own
placement of the first hold, or its first two periods) was not traced. The corrections are read
against the pump's jump before the step, so they hold their sign about that offset. The reviewer's whole transistor run here
read 19.9 % of model step error; this settling run reads 13.7 %. No whole transistor run was made at
this crossing in this tree (pending `model_agreement_margin`).

