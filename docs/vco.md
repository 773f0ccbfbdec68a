# vco: design notes

The derivations behind `circuits/vco.spice`, moved out of its header (the style notes: a cell's
header keeps its title, ports, equation and a short block note). Figures name their runs:
`signoff sim signoff/eupsa.toml BENCH --corner C`, corners tt / ss 125 C / ff -40 C / ss -40 C /
ff 125 C.

## Tank and amplitude
f = 1 / (2 pi sqrt(L_diff C_diff)), L_diff = 1.0 nH: C_diff = 0.95 - 1.31 pF over bands and VT; the
bank's LSB is about 19 fF differential (36 - 53 MHz). The amplitude is current-limited:
A = k (4/pi) I_tail R_p, R_p = 300 Ohm (f / 4.77 GHz)^2 from the coil's Q = 10, k about 0.8 hot
(varactor and switch loss) to about 1.05 cold; start-up needs g_m,n + g_m,p >= 3 x 2/R_p (24.7 mS at
4.25 GHz). Complementary cross-coupled pairs reuse the tail current twice and hold the tank's common
mode near V_GS,n (about 0.6 V).

The core is drawn (Release 3, docs/layout.md): its wiring puts about 265 fF more on each tank node
than the schematic's 15 fF estimate, and the fixed MIMs were cut from 19.2 to 15.8 um a side so that
the bands sit where the schematic had them (docs/bandshift.md).

## Tail
I_ref = 2/3 IB (IB is the bias's constant-gm IGM3, 16.4 - 40.7 uA, least at ss -40 C) + I_x = V_GS/R_x
(a self-biased V_GS/R loop in the cell, started by IB, largest where IB is least), so I_ref falls to
about 0.71 of tt at ss -40 C instead of 0.67 and holds about 0.94 at ss 125 C. Tail = 148 I_ref plus
code-scaled segments (bits 0 - 3 add 3, 6, 16, 24 units of 2.5 um): I_tail follows C_tank, so A is
about flat over the bands (R_p goes as f^2, as 1/C), and the low bands get the current they need
without it being spent in the lock band (3.4 mA at code 0, 4.4 mA at code 15, tt; bit 2 is 4 units
over binary for codes 12 - 15, where the on switches lose most at 125 C). A spreads 1.03 - 1.29 V over
the corners in the lock band.

## The tail gate's filter (RV-13, this release)
The estimate of Release 2 put 99 % of the jitter's power in the vco's flicker, 86 % of it from the tail's
reference (xmd, xmm, xmi and the bias's xm1) copied 148 times into the tail, up-converted by the
oscillator's pushing (73 kHz a uA at tt); xcpb's pole (tens of MHz) left it untouched. The tail devices'
gates (xmt and the segment switches' common node) now sit at pf, fed from the diode node pb through
R_f (res_high_po, about 208 kOhm) with C_f (4 pF MIM) from pf to VDD: with the tail gates (5.1 - 5.4 pF
in all) the pole is 0.11 - 0.19 MHz at the five corners (tailf deck), about twenty times under the
loop's least bandwidth. C_f goes to VDD, the tail's source, so V_SG holds when VDD moves and pf starts
at VDD (tail off) as VDD rises.

The resistor's own noise: below the pole its voltage is sqrt(4kT R_f), above it sqrt(4kT/R_f)/(w C_f).
The loop's high-pass on the oscillator's noise is about first-order between its zero (about 220 kHz) and
its bandwidth, so R_f's jitter power goes about as kT/C_f, while the reference flicker that the filter
leaves falls only as f_p over the bandwidth. At tt the filter cut the reference flicker's jitter power
about twenty times; what is left splits (N = 31, model run at tt): filtered reference flicker 54 %, R_f's
thermal noise 20 %, the reference's thermal noise 17 %, the VT node 5 %. noise.py counts the thermal
noise of devices that reach the tank only below the filter (R_f, the reference) in its low-frequency
part, which Release 2's estimate had left out.

FAST (the logic's PRESET, high in BIAS, SEARCH and the presets before a retry or a forced band, so at
every band change) closes an lvt transmission gate across R_f: the bias's start settles the tail
within 1 % in 218 - 453 ns with FAST high (row tail_filter_bias_settle, 1000 ns), a band change within
about 0.1 us. The two halves of the gate are sized so that their charges on FAST's fall nearly cancel
(tail step 0.044 - 0.083 %, row tail_filter_fast_fall). The segment switches xp are lvt (with their
source at pf a standard nfet took about 0.3 us to turn a segment on) and the off pull-ups xu have
L = 1 (at 0.15 one leaked 5.6 nA into pf at ff 125 C, 1.2 mV on R_f).

## Fine tuning: the varactor slices and their levels
Three nfet inversion-mode varactor slices a side, gates AC-coupled to the tank by MIM C_c (about
1 pF), gates at VT through R_b (R_b (C_c + C_var) pole >= 40 MHz at every corner), each slice's
source and drain at a level that follows its own device's threshold at every corner: slice 2 (small,
standard) at VS2 = VMID - V_GS,replica from the bias (C-V centre at VMID); slice 1 (lvt) at
VS1X = VC1 - V_GS,lvt(xf1) and slice 3 (standard) at VS3X = VC3 - V_GS,n(xf3), followers in the cell on
taps VC1 = 0.25 VDD and VC3 = 0.825 VDD: VS1X = VS2 - 0.20 - 0.23 V (0.04 V at ss -40 C, near the
follower's floor), VS3X = VS2 + 0.39 - 0.47 V. C rises as VT rises, so f falls.

Why, for K_v over the corners: the gate swing a (about 0.85 A/2, 0.44 - 0.56 V) smears each slice's C-V
over about 2a of VT. A slice whose C-V centre lies well within a of VT gives |K_v| about 1/a; one whose
centre lies about a away gives more as a grows (the swing reaches further into its C-V). The bias's VS1
(VS2 - 0.3 V, clamped at 0.04 - 0.13 V) did not follow the threshold, so slice 1 sat about 0.1 V nearer
VMID at ss -40 C than at ff 125 C, and with slices 1 and 3 inside the swing |K_v| went as 1/A:
122 - 172 MHz/V at VT = 0.85 V. With the outer slices set wide (0.21 and about 0.43 V from VS2) VT =
0.85 V sits near both slices' reach and the two trends cancel. xf3 runs in moderate inversion, so its
overdrive grows hot: VS3X sits about 0.03 V lower at 125 C and 0.015 V higher at -40 C than a pure
VDD-scaled level, which holds ff 125 C's lowest-band fine range >= 90 MHz and lowers |K_v| at ss -40 C.

This release (RV-11): the followers keep Release 2's current density (so each V_GS still tracks its
slice's threshold) at 12 (xf1) and 2 (xf3) times the current, and the level capacitors went from 10 pF
to 1 pF: 1/(g_m C) is 9 - 20 ns, and the levels settle within 0.5 mV 35 - 75 ns after the tank starts
(row vco_levels_settle), where Release 2's 10 pF behind about 110 kOhm took about 1 us, the length of a
lock run. The bank's off level VM has a string of its own (two res_xhigh_po legs, 1.5 uA): on one
string with the followers' taps, the bank's rectified current into VM moved VC1 and VC3 by 5 - 10 mV as
the tank started. Because the levels now move within tens of ns of a start, short benches read later:
the osc deck's six K_v points after 50 ns (below), the model bench's fine curves at 25 - 30 ns (blocks.measure_bands says why).

## The osc deck's waits
The osc deck (benches/osc.sp) starts each point from the DC point with a 0.2 pC kick and reads 8 cycles
after a wait. Three things move after the start: the swing, which is full within about 1 ns; the
varactor gates, which the growing swing pumps about 0.08 V below VT and which come back through R_b with
about 3 ns; and the slices' levels VS1X and VS3X, which take the start as a charge step and settle with
their followers' 1/(g_m C) of 9 - 20 ns. Figures below: K_v-wait runs, hand decks made from the osc
deck's run folder (the same netlist and models) that run the six K_v points to 80 ns and read the 8
cycles from 6, 7, 8, 10, 15, 20, 30, 40, 50, 60, 70 and 80 ns; at tt in band 9 (the osc deck's K_v
band there), at ss 125 C in band 6, ff -40 C band 13 and ss -40 C band 11 (bands near each corner's
lock band).

Band points: 10 ns. There the frequency still reads 1.5 - 2.1 MHz above its value at 80 ns, the
amplitude 0.15 % (tt), 0.24 % (ss 125 C), 0.05 % (ff -40 C) and 0.50 % (ss -40 C) above it, and the
tt band's range over VT 0.5 - 1.2 V 0.4 MHz wider. A shorter wait reads all three higher (at 8 ns:
f 0.2 - 0.7 MHz, the amplitude 0.05 - 0.2 %, the tt range 0.8 MHz more), on the two rows with the
least margin (the amplitude at ss 125 C, the fine range at ff 125 C), so the wait stays at 10 ns and
the deck prints how far the K_v band's amplitude falls from 10 ns to the K_v wait
(amp_creep_kv_pct).

K_v points: 50 ns (80 ns before). |K_v| at 0.85 V (mid) and the spread of the five secants, by the
reading's start:

| start | tt mid / spread | ss 125 C | ff -40 C | ss -40 C | largest f offset from 80 ns |
|---|---|---|---|---|---|
| 40 ns | 127.93 / 5.06 % | 139.00 / 3.00 % | 114.79 / 8.34 % | 128.50 / 17.38 % | 0.47 MHz |
| 50 ns | 127.57 / 5.06 % | 138.64 / 3.31 % | 114.57 / 8.49 % | 128.00 / 17.18 % | 0.30 MHz |
| 60 ns | 127.57 / 4.95 % | 138.79 / 3.26 % | 114.21 / 9.86 % | 128.00 / 16.79 % | 0.24 MHz |
| 80 ns | 127.29 / 4.40 % | 138.79 / 4.09 % | 114.64 / 8.42 % | 127.79 / 16.80 % | - |

At 50 ns the mid value lies within 0.3 MHz/V of 80 ns's and the spread within 0.8 points; two runs of
the same 80 ns points whose transients stop at different times differ by up to 0.35 MHz/V in a secant
(the step sequence moves f by a few tens of kHz), so that is about the figures' own resolution.

Not taken: the six K_v points in one transient with VT stepped. A 0.14 V step moves VS1X by about
12 mV within 5 ns (the slices' rectified channel charge changes with VT), half of which is still there
25 ns later (tt, band 8), so a stepped sweep reads K_v with the levels' memory of the previous VT: in band 9 at tt, read 20 ns after
each step, sweeping up gave 127.9 / 129.8 / 128.2 / 126.4 / 127.7 MHz/V and sweeping down 132.3 /
130.6 / 125.8 / 123.8 / 127.0, against 131.1 / 130.5 / 127.3 / 124.9 / 127.7 from separate starts
(mid: +0.9 and -1.5), more than the margins of the K_v rows at ss 125 C and ff -40 C.

## Coarse bank
Code k = 8 B3 + 4 B2 + 2 B1 + B0 puts MIM-nfet-MIM bits across the tank, so f falls as k rises (code 0 is
the highest band). Each bit's two inner nodes sit at Bk_bar through 20 kOhm: 0 V when on, VM = VDD/2
when off (RV-8: at VDD they swung to about 2.4 V against the 0 V gate at ff; at VM they swing about
0.35 - 1.5 V, so |V_GD|, |V_GS| and |V_DS| stay within VDD + 0.1 V, 1.94 V at most at ff -40 C against
the 1.98 V rating; the largest is the on switch's V_GS, VDD plus the inner nodes' 2f dip below 0 V).

## Power-down
With IB = 0 the V_GS/R loop was meant to rest in its zero state; the tailf deck (EN low) shows that it
starts itself and the tail keeps 35 - 53 % of its current (tail_en_low_ma). Open: signoff/pending
`vco_power_down`.
