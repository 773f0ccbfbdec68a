# Behavioural stand-ins (a fast view, never the signed-off netlist)

One file a block, with the same subcircuit name and ports as the transistor block in
`circuits/`, so that `circuits/eupsa_pll.spice` runs with any mix of the two. They served to close
the loop at tt before the transistor blocks existed (`make behavioural`, deck
`benches/loop_behavioural.sp`, plain ngspice with the kit's models); the swap of each block for
transistors is recorded in `notes/failures.md`. Typical-corner numbers only; XSPICE gates and
bridges have their delays set (their default is 1 ns).
