Second design review of the plan: cases and what became of them
================================================================

Cases found by reading the plan and the specification (nothing was simulated by the reviewer).
Each case that held for the plan is entered here in our own words, with the run that showed it and
what was done. The project's review table for the first review (DR-1 to DR-12) is in
``docs/review.md``.

Case 1: the varactor branch loads VT, and the loop equations leave it out
-------------------------------------------------------------------------
*Held, and larger than estimated.* The varactor gates hang on VT through R_b, and with them the
coupling MIMs that must be at least five times each varactor. The ``vtload`` bench (AC admittance
at VT with the oscillator biased, band 8) reads 3.39 pF at 5 MHz at tt (3.74 ss, 3.05 ff), with the
R_b pole at 61.6 MHz (47.2 ss, 80.7 ff): nearly three times the planned C2 of 1.2 pF, where the
case estimated about 1.2 pF. Put into Z(s) with the plan's R = 10 kOhm, C1 = 30 pF, C2 = 1.2 pF and
the measured |K_v| of 130 MHz/V, ``model/loop_gain.py`` gives 41.8 deg of phase margin and
3.1 dB of peaking at nominal gain (limit 1.5 dB).

Fix: Z(s) now has the varactor branch (R_b in series with C_vt) beside the filter; the filter
was re-sized with it: R = 6 kOhm, C1 = 60 pF, no separate C2 (the oscillator's branch is C2), and
the pulse width tau raised from 0.5 to 0.7 ns to keep the crossover. ``model/loop_gain.py`` then
gives -3 dB 4.5 to 7.2 MHz and peaking at most 1.06 dB over the budget's 0.75 to 1.31 gain
spread. Rows: ``vt_load_pole`` (R_b pole at least 40 MHz) and the ``vtload`` figures in every run.
Still open: the fitted z-domain model (Release 2) must carry the measured VT admittance; its rows
(bandwidth, peaking) are pending until it exists.

Case 2: a stopped reference leaves the lock flag set
----------------------------------------------------
*Held for the plan; the part is not built yet.* With REF stopped the PFD sees only DIV edges, DN
stays high, and ``pfd_dz``'s OUTSIDE latch sets (it is asynchronous, with no clock). But the lock
status lives in the logic, clocked by CLK_LOGIC = REF/2, which stops with REF: the state machine
never reads OUTSIDE and the lock bit stays set. The rule for the logic (Release 2): the lock
status bit is cleared asynchronously by OUTSIDE, not through CLK_LOGIC, and a test stops REF while
LOCKED and expects the bit clear within one DIV period. It stands in ``signoff/pending`` under the
key ``ref_stop_clears_lock``.
