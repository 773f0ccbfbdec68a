# Design failures: cause and fix

One short note for each failure met while designing, newest last. A run named here can be repeated
with the command beside it.

## Behavioural loop (make behavioural, tt, N = 30)
- **Loop deck did not reach an operating point.** Cause: SPICE names are blind to case, so the top
  level's internal net `ref` (buffered reference) was the port `REF` itself, shorted onto the
  reference buffer's input; the same in the stand-ins, where digital nodes `ck` and `clr` were the
  ports `CK` and `CLR`. Fix: internal nets renamed (`rclk`, `rclkb`, `dck`, `dclr`); no internal
  net shares a port's name in any case.
- **Behavioural oscillator would not start from the loop's initial condition.** Cause: the
  transistor oscillator's start-up nudge (`.ic` on TP/TN) was applied to the behavioural stand-in,
  whose TP/TN are ideal sources, and the operating point failed. Fix: the nudge only where the
  oscillator is the transistor cell.
