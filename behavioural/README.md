# Behavioural stand-ins (a fast view, never the signed-off netlist)

One file a block, with the same subcircuit name and ports as the transistor block in
`circuits/`, so that `circuits/eupsa_pll.spice` runs with any mix of the two. They served to close
the loop at tt before the transistor blocks existed (`make behavioural`, deck
`benches/loop_behavioural.sp`, plain ngspice with the kit's models); the swap of each block for
transistors is recorded in `notes/failures.md`. Typical-corner numbers only; XSPICE gates and
bridges have their delays set (their default is 1 ns).

With the re-sized filter (R = 6 kOhm, C1 = 60 pF, C2 = 3.4 pF standing in for the oscillator's
varactor branch) and tau = 0.7 ns, the behavioural loop at tt, N = 30 settles to 2.5 ps over its
last 300 ns at 0.84 ppm (`python3 model/measure.py loop --view behavioural`): just outside the
2 ps lock criterion. Its stand-ins were not re-tuned to the transistor blocks' figures.
