# The drawn oscillator core (Release 3)

`layout/vco.py` draws the `vco` cell of `circuits/vco.spice` in klayout.db shapes: the
cross-coupled pairs, the tail and its filter, the varactor slices with their coupling MIMs and
R_b, the fixed MIMs, the 4-bit bank with its switches and bias resistors, and the bias, follower
and divider devices of the cell. The coil stays a pi model outside (`circuits/coil.spice`); its
two ports are the labels TP and TN at the lower ends of the tank's two MIM columns. `make layout`
builds `build/layout/vco.gds` (never committed), Magic's extraction of it and the project's
netlist from that extraction; `make layout-plot` writes `docs/layout.png` from the built GDS.

Figures on this page come from `make layout` of this tree (the bank in unit MIMs, the slices 4 %
wider), unless a line names another run.

## Floor plan

![layout](layout.png)

*`make layout-plot` (layout/plot.py) from the GDS of `make layout`.*

| | |
|---|---|
| cell | 150.7 x 365.6 um, 55,111 um² (`signoff run signoff/vco.toml`: vco.area_um2) |
| MIM | 9,964 um² of cap_mim_m3_1 (18 % of the cell) |
| devices | 49 transistors (465 drawn fingers), 75 straight poly resistor segments, 47 MIM plates (the schematic's 29 MIMs, the bank's 8 as 30 unit MIMs) |

From the bottom up:

- **The tank.** Two columns of MIMs, TP's on the left and TN's on the right, mirror images about
  the cell's vertical axis. Every tank MIM has the tank net as its top plate (met4), so a met4
  spine 4 um wide over the inner edge of each column joins all of a side's top plates. The
  largest MIMs (fixed, then the slice-1 and slice-3 coupling MIMs) sit at the bottom, next to
  the pairs and the coil's ports; the bank's MIMs above them, largest bit first. Each bottom
  plate (met3) leaves by a tab under its MIM and met2 toward the centre.
- **The bank's bits in unit MIMs.** Bit k is 2^k unit MIMs of 4.6 x 4.6 um (the schematic's
  xc0p - xc3n with m = 2^k) on one met3 bottom plate, in a grid two units wide (8 units: 2 x 4),
  0.9 um apart, each unit's met4 top plate bridged to the one beside it. With one plate of 2^k
  units' area a bit, the plates' perimeter (and the kit's perimeter term and Magic's fringe with it)
  grew only as 2^(k/2); as units, both grow as 2^k, so the bits' ratios hold. The unit is 4.6 um so
  that the 15 units hold the bank's total near that of the plates they replace (the failure notes,
  Release 3).
- **The device channel** (34 um wide, between the columns). Rows of one or two devices, each row
  on its own substrate or well tap strip: the nfet pair (32 fingers, halves interdigitated in
  pairs of fingers), the pfet pair in two rows of 40 fingers with the second row's halves swapped
  (common centroid in two dimensions), the three varactor slices (P side left, N side right),
  R_b, the bank's switches (their drains a_k on the left, sources c_k on the right) and bias
  resistors, the bit inverters, then the tail (2 x 37 fingers), its code-scaled segments, their
  switches, and above them the bias devices, the level followers and their sinks.
- **Spines.** Between the channel and each column, vertical met3 spines 0.5 um wide (1.3 um for
  VDD, VSS and tail) carry each net over the span of its terminals; every device's met2 rails,
  gate bars, resistor heads and MIM tabs reach their spine at their own height. A net needed on
  both sides has a met4 bridge across the channel. The ports leave on their spines at the top
  edge (met3 labels); TP and TN are met4 labels at the columns' lower ends.
- **Above the tank columns:** the resistor strings (VC: VSS - vc1 - vc3 - VDD on the left; VM,
  R_x and R_f on the right), then the bias and filter MIMs (top plates to their spines in met4).

How the plan serves the tank:

- **Q.** The pair and the large tank MIMs are adjacent and the coil lands at the same end: the
  tank current's path runs over 4 um met4 spines, not through the channel. The bank's switches
  sit beside their MIMs; each switch's a and c rails leave toward their own column.
- **Symmetry.** The columns are mirror images; the slices and the bank's resistors are drawn in
  mirrored pairs; the pairs' halves are interleaved. Magic's extraction reads TP 270.0 fF of
  wiring against TN's 271.6 fF, g1p / g1n 73.0 / 72.4 fF, g3p / g3n 70.0 / 68.0 fF, a3 / c3
  59.6 / 56.6 fF; the spines are placed by their spans, not mirrored, so the small nets differ
  by up to 4 fF (g2p / g2n 20.7 / 17.1 fF).
- **Wiring capacitance on the tank.** Of TP's 270 fF: 61 fF to VSS (largely the fringe of the
  fixed MIM's plates and the spine's), 37 fF to the tail (the pair's TP rails over the tail's
  strips), 15 fF to VDD, 26 fF to TN, 89 fF to the slice-1 and slice-3 gates (the fringe
  between each coupling MIM's plates, in parallel with that MIM) and 36 fF to the bank's inner
  nodes (19.3 / 9.7 / 4.9 / 2.4 fF to a3 - a0: binary, as the units are). The schematic's
  estimate had been 15 fF a side. Against the schematic the drawn core's
  bands fell by 4 % (lowest band) to 6 % (highest band) at tt. The fixed MIMs were cut from
  19.2 to 15.8 um a side (737 to 507 fF) to take that back: the bands then land within a few
  MHz of where the schematic had them (band shift table below).

## The netlist that the benches simulate

Magic extracts one transistor a finger, under numbers of its own: 465 for the cell's 49.
`layout/merge.py` writes the project's extraction (`build/extracted/vco_merged.spice`, set as
`extracted` in both configurations): the fingers of a device joined into one device of their summed
width, nf their count and their summed junction areas, the form the schematic uses; every device
named as the schematic names it, a transistor's drain and source in the schematic's order (so the
benches' probes such as @m.xdut.xmt...[id] and the noise estimate's device groups still find them,
with the schematic's sign; a resistor's straight segments are xrf_1 ... xrf_15);
every resistor segment, MIM and all 604 of Magic's wiring capacitors (2,898 fF) as Magic wrote them;
a bank bit's unit MIMs keep the schematic MIM's name with their number (xc3p_1 ... xc3p_8).
signoff checks that it matches the schematic and holds at least half of Magic's capacitance (it
holds all of it).

Run time: one point of the vcocore deck costs 1.7 - 2.2 times the schematic's (vcocore runs: 3.4 -
4.1 CPU minutes a corner against 1.8 - 2.0; a study with ngspice alone on 3 points at tt: 33 s
against 15 s; the same with the 75 resistor segments made ideal resistors of their values: 27 s;
the schematic has 21 resistors). Where the rest goes was not traced.

## Checks

`signoff run signoff/vco.toml` (CI runs it after the main sign-off):

- design rules: the kit's KLayout deck and Magic's full rules, no violation;
- layout against schematic: netgen, match;
- the row vco_drawn_coverage on the drawn core (vcocore deck) at five corners;
- the planted fault `vco_switch_gate_open` (the bit-0 switch's gate bar left unstrapped) fails
  layout against schematic.
