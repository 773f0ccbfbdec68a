#!/usr/bin/env python3
"""Continuous-time loop gain of the sub-sampling loop, with the oscillator's load on VT.

The first step of the Release 2 model: it sized the filter after the vtload bench showed that the
varactor branch (coupling MIMs and varactors, through R_b) loads VT with 3.0 - 3.7 pF, more than
the planned C2 (second design review, case 1). Equations (architecture, "Loop equations"):
    K_d  = g_m * A * tau * f_ref                       [A/rad of oscillator phase]
    Y(s) = s C2 + 1 / (R + 1/(s C1)) + 1 / (R_b + 1/(s C_vt))
    Z(s) = 1 / Y(s)
    G(s) = K_d * Z(s) * 2 pi |K_v| / s                 (no N: the sampler sees the oscillator)
    H(s) = G / (1 + G)
Usage: python3 model/loop_gain.py [--r 4e3 --c1 40e-12 ...] prints crossover, phase margin,
closed-loop -3 dB and peaking, at the nominal gain and at the budget's 0.75 and 1.31 times.
"""
import argparse

import numpy as np

F_REF = 156.25e6


def k_d(g_m, a, tau, f_ref=F_REF):
    """SSPD gain, A/rad: k_d = g_m * a * tau * f_ref."""
    return g_m * a * tau * f_ref


def impedance(s, r, c1, c2, r_b, c_vt):
    """Z(s) at VT: the filter (R + C1 || C2) in parallel with the varactor branch (R_b + C_vt)."""
    y = s * c2 + 1 / (r + 1 / (s * c1)) + 1 / (r_b + 1 / (s * c_vt))
    return 1 / y


def open_loop(f, kd, kv, **filt):
    """G(j 2 pi f) = K_d Z 2 pi |K_v| / s."""
    s = 2j * np.pi * f
    return kd * impedance(s, **filt) * 2 * np.pi * kv / s


def figures(kd, kv, **filt):
    """Crossover (Hz), phase margin (deg), closed-loop -3 dB (Hz), peaking (dB)."""
    f = np.logspace(4, 9, 4000)
    g = open_loop(f, kd, kv, **filt)
    h = np.abs(g / (1 + g))
    i = np.argmin(np.abs(np.abs(g) - 1))
    pm = 180 + np.degrees(np.angle(g[i]))
    f3 = f[np.nonzero(h >= 1 / np.sqrt(2))[0][-1]]
    return f[i], pm, f3, 20 * np.log10(h.max())


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gm", type=float, default=130e-6)
    ap.add_argument("--amp", type=float, default=0.395)
    ap.add_argument("--tau", type=float, default=0.7e-9)
    ap.add_argument("--kv", type=float, default=130e6)
    ap.add_argument("--r", type=float, default=6e3)
    ap.add_argument("--c1", type=float, default=60e-12)
    ap.add_argument("--c2", type=float, default=0.0)
    ap.add_argument("--rb", type=float, default=760.0)
    ap.add_argument("--cvt", type=float, default=3.39e-12)
    a = ap.parse_args()
    filt = dict(r=a.r, c1=a.c1, c2=a.c2, r_b=a.rb, c_vt=a.cvt)
    kd = k_d(a.gm, a.amp, a.tau)
    print(f"k_d_uarad = {kd * 1e6:.2f}")
    for scale in (0.75, 1.0, 1.31):
        fc, pm, f3, pk = figures(kd * scale, a.kv, **filt)
        print(f"gain x{scale:.2f}: crossover {fc / 1e6:.2f} MHz, phase margin {pm:.1f} deg, "
              f"-3 dB {f3 / 1e6:.2f} MHz, peaking {pk:.2f} dB")


if __name__ == "__main__":
    main()
