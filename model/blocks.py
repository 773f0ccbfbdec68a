#!/usr/bin/env python3
"""EUPSA model bench: each block measured in its own deck, then the z-domain loop fitted to it.

Each deck is a fresh simulation through measure.Run (SIGNOFF_HEADER and SIGNOFF_NETLIST under
signoff, a tt header of its own outside), one ngspice thread, bias from the bias cell in the deck.
The decks measure whatever is in circuits/ when run: no block value is written here.
  bands    the oscillator (bias, coil, both buffers): f at VT = VMID in every band, and the fine
           curves f(VT) of the bands that N = 30 and 31 pick (K_v at the lock VT and DR-5's VTs)
  pulser   tau, PULSE's width after REF's fall, once the pulser's width loop has settled
  detector the sampled chain at each N's lock point (the oscillator in its band, its coil, bias and
           buffer B, buffer A, the sampler and its dummy, the pulser and the sscp pulsing, VT held
           at the lock VT, GM31 as N sets it), REF's period T_ref + T_vco / 29, so each hold lands
           1/29 of an oscillator period later: the held transfer h(t_e) and the charge into VT a
           cycle q(t_e) over one period; at q's null the charge gain G = dq/dt_e and S = dh/dt_e
  fllcp    I_up and I_dn from the charge of 1 and 2 ns UP and DN pulses
  pfd      pfd_dz with DZEN = 1 at REF-to-DIV delays dt: excess width against dt (DZ) and the dt
           where OUTSIDE sets
  vtload   AC admittance into the oscillator's VT at 0.45, 0.85 and 1.25 V: C_vt and R_b
  lpf      AC admittance of the lpf: R, C1, C2
Then model_figures(run) fits model/loop.py and returns the figures:
    K_d = g_m tau f_ref S / (2 pi f_vco) = G f_ref / (2 pi f_vco),  g_m = G / (S tau)
The pump's g_m is the detector's in sampled operation at the lock point (held common mode, VT, the
held value stepping in at each hold, the real pulse), not a DC deck's.
Usage (outside signoff, tt): python3 model/blocks.py [--ndiv 30]
"""
import argparse
import json
import math
import pathlib
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import loop                                    # noqa: E402
from measure import (F_REF, T_REF, VMID, Run, bits, choose_band, crossings,  # noqa: E402
                     frequency, osc_frequencies, preset_vt, read_wrdata)

FINE_VT = (0.40, 0.50, 0.65, 0.80, 0.90, 1.05, 1.20, 1.30)   # pairs about 0.45, 0.85 and 1.25 V
FINE_STOP, FINE_MEAS = 30e-9, 25e-9   # fine curves: each VT's run, read from (s)
DR5_VT = (0.45, 0.85, 1.25)      # DR-5: the lock point forced to these VT
DET_M = 32                       # detector: holds read, each 1/DET_WALK of an oscillator period
DET_WALK = 29                    # later than the one before (7.4 ps at N = 30): 32 holds cover 1.10
                                 # periods, so a tank up to 300 ppm off N f_ref leaves no gap
DET_SETTLE = 3                   # reference periods before the first hold read (the tank's start)
DET_WIDTH_TOL = 0.02             # each hold's PULSE width within 2 % of the deck's last three
DET_SPAN = 25e-12                # the lock point's slopes: a cubic through the holds within this
                                 # (a line through +-12 ps read 2 - 3 % low on the sine-like curve
                                 # and moved 5 % with where the holds fell; the cubic reads about
                                 # 1 % low and moves under 1 %)
DET_GAP = 12e-12                 # the largest gap allowed between neighbouring holds in t_e
PULSER_CYCLES = 60               # pulser run: 0.38 us from VC and A near their settled levels (at
                                 # 0.31 us the width was within 0.011 ps of the 0.8 us run's from
                                 # VC = 0 at tt and ss 125 C; it moved 0.01 and 0.10 ps over the
                                 # last 10 periods there)
PULSER_VC0 = 0.76                # V: VC's start (it settles at 0.68 - 0.82 V), A's at VDD / 8
PULSER_SETTLED = 0.2e-12         # s: the last 3 widths' mean within this of the 3 ten periods before
# (ps, UP 1 / DN -1): OUTSIDE's set point lies near DZ; the pump may pass only beyond a later trip
PFD_COARSE = ((0, 1), (150, 1), (250, 1), (350, 1), (500, 1), (700, 1), (900, 1), (500, -1), (900, -1))
PFD_FINE = 3                     # halvings of the coarse bracket of OUTSIDE's set point (to 1/8)
PFD_CYCLES = 2                   # pfd cases: the width in the last of these cycles, OUTSIDE at its end
PFD_STEPS = ("5p", "4p", "3p")   # largest steps tried in turn on a pfd case that stops early
BIAS_PORTS = ["igm1", "igm2", "igm3", "igm4", "ivr1", "ivr2", "ivr3", "ivr4", "ivr5", "ivr6", "ivr7"]


def bias_cell(used):
    """The bias cell; the outputs named in used (port -> node) feed the blocks, the others go
    into nfet diodes as a block's input would load them."""
    nodes = [used.get(p, f"nb_{p}") for p in BIAS_PORTS]
    lines = [f"xbias vdd 0 vdd {' '.join(nodes)} vmidb vs1 vs2 vs3 bias"]
    for p in BIAS_PORTS:
        if p not in used:
            lines.append(f"xdl_{p} nb_{p} nb_{p} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 "
                         "ad=0.58 as=0.58 pd=4.58 ps=4.58")
    return "\n".join(lines)


def integrate(t, i, t0, t1):
    """int_t0^t1 i dt on the waveform (trapezoid on the points inside, ends interpolated); the
    waveform must cover [t0, t1] (a run that stopped early fails here, not silently)."""
    if t0 < t[0] or t1 > t[-1]:
        raise RuntimeError(f"waveform ends at {t[-1]:.3e} s, before the window's end {t1:.3e} s")
    keep = (t > t0) & (t < t1)
    tt = np.concatenate([[t0], t[keep], [t1]])
    ii = np.concatenate([[np.interp(t0, t, i)], i[keep], [np.interp(t1, t, i)]])
    return float(np.sum(0.5 * (ii[1:] + ii[:-1]) * np.diff(tt)))


# ---------------------------------------------------------------- decks

def measure_bands(run, ndivs=(30, 31)):
    """Band table at VMID, and the fine curves of the bands each N of ndivs picks (nearer band). The
    fine curves (K_v, the lock VT) are read over [FINE_MEAS, FINE_STOP], 25 - 30 ns after the
    tank's start: the vco's slice levels VS1X and VS3X take the start as a charge step (2 - 9 mV at
    5 - 10 ns) that their followers settle in 35 - 75 ns (tailf deck). On 60 ns runs at tt and
    ff 125 C (model bench) this window gave |K_v| at the lock VT and at DR-5's VTs within 1.1 % of
    the 55 - 60 ns window's and the lock VT within 1.5 mV; two windows after 45 ns differ by up to
    0.8 % (the window's own spread). The band table (counts) does not need the levels settled."""
    f_mid, amp, cm = osc_frequencies(run, "mb_bands", [(b, VMID) for b in range(16)], t_meas=5e-9)
    out = {"f_mid": f_mid, "amp": amp, "cm": cm, "fine": {}}
    for n in ndivs:
        band = choose_band(f_mid, n * F_REF)
        f, a, c = osc_frequencies(run, f"mb_fine{n}", [(band, v) for v in FINE_VT], t_stop=FINE_STOP,
                                  t_meas=FINE_MEAS)
        out["fine"][n] = {"band": band, "f": f, "amp": a, "cm": c}
    return out


def measure_detector(run, ndiv, band, vt, pulser):
    """The detector at the lock point: the sampled chain as eupsa_pll wires it (the oscillator in the
    band N picks with its coil, bias and buffer B, buffer A, the sampler and its dummy, ref_buf, the
    pulser and the sscp pulsing, EN on, GM31 as N sets it), VT held by a source at the lock VT vt,
    the sscp's VT port on a source of its own at vt, whose current is the pump's charge. REF's period
    is T_ref + T_vco / DET_WALK, so each hold lands 1/DET_WALK of an oscillator period later on the
    tank than the one before: DET_M holds after DET_SETTLE walk through a little more than one
    period, and no two neighbours in t_e may lie more than DET_GAP apart. The pulser starts
    from its own deck's settled VC and A (pulser). The deck runs at the bench's time step (the fine
    curve's, so the tank runs at N f_ref at the lock VT and the walk is as planned; at ff 125 C the
    charge gain over the held slope read within 0.3 % of a run at 50 steps a cycle). For each hold,
    at REF's measured fall t_h:
      t_e  t_h less the tank's (TP - TN) last rising zero crossing, wrapped to one period
      v    the held SP - SN over [t_h + 0.1 ns, t_h + 0.6 ns] (inside the pump's pulse), and cm
      q    the charge into VT over [t_h - 0.2 ns, t_h + T - 0.2 ns]
      w    PULSE's width after t_h, which must lie within DET_WIDTH_TOL of the deck's settled width
           (its last three pulses)
    and f_tank, the tank's mean frequency over the holds read."""
    f = ndiv * F_REF
    t_ref = T_REF + 1 / (f * DET_WALK)
    t_stop = (DET_SETTLE + DET_M + 1.5) * t_ref
    step = run.t_step
    b = bits(band, 4)
    body = f"""
vdd vdd 0 {run.vdd}
vb3 b3 0 {run.vdd * b[0]}
vb2 b2 0 {run.vdd * b[1]}
vb1 b1 0 {run.vdd * b[2]}
vb0 b0 0 {run.vdd * b[3]}
vvt vt 0 {vt:.5f}
vvtp vtp 0 {vt:.5f}
ven en 0 {run.vdd}
vg31 gm31 0 {run.vdd if ndiv == 31 else 0}
* REF through ref_buf, high (tracking) until t_ref/2; the hold instants are REF's measured falls
vin refin 0 pulse({run.vdd} 0 {t_ref / 2:.6e} 50p 50p {t_ref / 2 - 50e-12:.6e} {t_ref:.6e})
xrb vdd 0 refin ref refb refbe ref_buf
{bias_cell({"igm1": "ibs", "igm2": "ibp", "igm3": "ibv", "ivr1": "iba", "ivr2": "ibb"})}
xvco vdd 0 tp tn vt b3 b2 b1 b0 ibv vs1 vs2 vs3 0 vco
xcoil tp tn 0 coil
* buffer B with the fine-curve deck's load (the lock VT is that deck's)
xbb vdd 0 tp tn bp bn ibb cml_buf_b
cwb bp bn 30f
xba vdd 0 tp tn ap an iba cml_buf_a
xs vdd 0 ap an ref refbe sp sn sampler
xd vdd 0 ap an refb ref dsp dsn sampler
xp vdd 0 ref pulse ibp pulser
xcp vdd 0 sp sn pulse en gm31 vtp ibs sscp
ikick tp tn PULSE(0 2m 0 20p 20p 100p 1)
.ic v(xp.vc)={pulser["vc"]:.5f} v(xp.a)={pulser["a"]:.5f}
.save v(tp) v(tn) v(sp) v(sn) v(ref) v(pulse) i(vvtp)
.options method=trap klu
.control
set num_threads=1
tran {step} {t_stop:.6e} 0 {step}
wrdata mb_det{ndiv}.txt v(tp)-v(tn) v(sp)-v(sn) v(sp)+v(sn) v(ref) v(pulse) i(vvtp)
.endc
"""
    run.ngspice(f"mb_det{ndiv}", body)
    t, (vtank, vd, vs, vr, vp, i) = read_wrdata(run.dir / f"mb_det{ndiv}.txt")
    half = run.vdd / 2
    falls = crossings(t, vr, half, rising=False)
    zc = crossings(t, vtank)
    p_up, p_dn = crossings(t, vp, half), crossings(t, vp, half, rising=False)
    if len(falls) < DET_SETTLE + DET_M:
        raise RuntimeError("detector: too few REF falls")
    rows = []
    for k in range(DET_SETTLE, DET_SETTLE + DET_M):
        t_h = falls[k]
        j = np.searchsorted(zc, t_h)
        if j < 1 or j >= len(zc):
            raise RuntimeError("detector: no tank crossing about a hold")
        period = zc[j] - zc[j - 1]
        te = t_h - zc[j - 1]
        te = te - period if te > period / 2 else te
        w = (t >= t_h + 0.1e-9) & (t <= t_h + 0.6e-9)
        if w.sum() < 5:
            raise RuntimeError("detector: too few points in a pulse window")
        u = p_up[p_up > t_h]
        if not len(u):
            raise RuntimeError("detector: no PULSE after a hold")
        d = p_dn[p_dn > u[0]]
        if not len(d):
            raise RuntimeError("detector: PULSE does not end")
        rows.append((te, float(np.mean(vd[w])), 0.5 * float(np.mean(vs[w])),
                     integrate(t, i, t_h - 0.2e-9, t_h + t_ref - 0.2e-9), d[0] - u[0]))
    settled = float(np.mean([r[4] for r in rows[-3:]]))
    rows.sort()
    t_e, v, cm, q, width = (np.array(c) for c in zip(*rows))
    gap = np.max(np.diff(np.concatenate([t_e, [t_e[0] + 1 / f]])))
    if gap > DET_GAP:
        raise RuntimeError(f"detector: the holds leave a gap of {gap * 1e12:.1f} ps in t_e")
    off = np.abs(width / settled - 1)
    if np.max(off) > DET_WIDTH_TOL:
        raise RuntimeError(f"detector: a PULSE width {np.max(off) * 100:.1f} % off its settled width")
    return {"t_e": t_e, "v": v, "cm": cm, "q": q, "width": width, "f": f, "band": band, "vt": vt,
            "f_tank": float(frequency(zc[zc > falls[DET_SETTLE - 1]]))}


def measure_pulser(run):
    """tau: PULSE's width at VDD/2 over the last 3 of PULSER_CYCLES REF falls, and its delay after
    REF's fall; the detector deck's start for its loop: VC at the last pulse's rise (VC moves about
    13 mV over a period) and A at the run's end, where REF rises. The pulser holds tau by a loop
    that settles in 0.20 - 0.49 us from VC = 0 (its header); here the loop starts near its settled
    point (.ic on VC and A, the operating point solved about them) and the width must have settled:
    the mean of the last 3 within PULSER_SETTLED of the mean of the 3 ten periods earlier, else the
    bench fails."""
    t_stop = PULSER_CYCLES * T_REF
    body = f"""
vdd vdd 0 {run.vdd}
vref ref 0 pulse({run.vdd} 0 {T_REF / 2} 50p 50p {T_REF / 2 - 50e-12} {T_REF})
{bias_cell({"igm2": "ibp"})}
xp vdd 0 ref pulse ibp pulser
cw pulse 0 5f
.ic v(xp.vc)={PULSER_VC0} v(xp.a)={run.vdd / 8:.4f}
.save v(pulse) v(ref) v(xp.vc) v(xp.a)
.options method=trap
.control
set num_threads=1
tran 5p {t_stop} 0 5p
wrdata mb_pulser.txt v(pulse) v(ref) v(xp.vc) v(xp.a)
.endc
"""
    run.ngspice("mb_pulser", body)
    t, (p, r, vc, a) = read_wrdata(run.dir / "mb_pulser.txt")
    half = run.vdd / 2
    up, down = crossings(t, p, half), crossings(t, p, half, rising=False)
    rf = crossings(t, r, half, rising=False)
    if len(rf) < PULSER_CYCLES - 2:
        raise RuntimeError("pulser: the run stopped early")
    widths, delays = [], []
    for t_r in np.concatenate([rf[-14:-11], rf[-4:-1]]):
        u = up[up > t_r]
        if not len(u):
            raise RuntimeError("pulser: no PULSE after REF's fall")
        d = down[down > u[0]]
        if not len(d):
            raise RuntimeError("pulser: PULSE does not end")
        widths.append(d[0] - u[0])
        delays.append(u[0] - t_r)
    if abs(np.mean(widths[3:]) - np.mean(widths[:3])) > PULSER_SETTLED:
        raise RuntimeError(f"pulser: the width moved {(np.mean(widths[3:]) - np.mean(widths[:3])) * 1e12:.3f}"
                           " ps over the last 10 periods: not settled")
    return {"tau": float(np.mean(widths[3:])), "delay": float(np.mean(delays[3:])),
            "vc": float(np.interp(up[-1], t, vc)), "a": float(a[-1])}


def measure_fllcp(run, vt):
    """I_up, I_dn: charge into VT of 1 and 2 ns pulses, I = (q_2ns - q_1ns) / 1 ns."""
    v = run.vdd
    def pwl(starts):
        pts = ["0 0"]
        for t0, w in starts:
            pts += [f"{t0:.4e} 0", f"{t0 + 30e-12:.4e} {v}", f"{t0 + w:.4e} {v}",
                    f"{t0 + w + 30e-12:.4e} 0"]
        return "PWL(" + " ".join(pts) + ")"
    up = pwl([(T_REF + 1e-9, 1e-9), (2 * T_REF + 1e-9, 2e-9)])
    dn = pwl([(3 * T_REF + 1e-9, 1e-9), (4 * T_REF + 1e-9, 2e-9)])
    body = f"""
vdd vdd 0 {v}
{bias_cell({"ivr7": "ibf"})}
vup up 0 {up}
vdn dn 0 {dn}
ven en 0 {v}
vvt vt 0 {vt}
xf vdd 0 up dn en vt ibf fll_cp
.options method=trap
.control
set num_threads=1
tran 5p {5 * T_REF} 0 5p
wrdata mb_fll.txt i(vvt)
.endc
"""
    run.ngspice("mb_fll", body)
    t, (i,) = read_wrdata(run.dir / "mb_fll.txt")
    q = [integrate(t, i, k * T_REF, (k + 1) * T_REF) for k in range(1, 5)]
    return {"i_up": -(q[1] - q[0]) / 1e-9, "i_dn": (q[3] - q[2]) / 1e-9,
            "q_idle": integrate(t, i, 0.5e-9, T_REF)}


def measure_pfd(run, name, cases):
    """pfd_dz with DZEN = 1, one run a case (dt ps, 1: REF first, UP / -1: DIV first, DN), DIV's
    edges altered: the UP (DN) width in the 2nd cycle (the integral of v(UP) / VDD) and OUTSIDE at
    its end; CLR high for the first 2 ns. Rows (signed dt in s, width in s, OUTSIDE). In model runs
    at tt and ff 125 C that ran three cycles the 3rd cycle's width was the 2nd's within 0.02 ps and
    OUTSIDE the same at both ends, in every case.
    Some delays stop ngspice on "timestep too small" at a REF edge (the same deck passes with
    the largest step 1 ps smaller or the delay 0.5 ps off): a case that stops early is run again
    at the next of PFD_STEPS, a fixed list, and fails when none reaches the end."""
    v = run.vdd
    t_stop = 3e-9 + PFD_CYCLES * T_REF
    def div_pulse(d):
        return f"{0} {v} {d:.4e} 50p 50p {T_REF / 2 - 50e-12:.4e} {T_REF:.4e}"
    done = {}
    todo = list(range(len(cases)))
    for j, step in enumerate(PFD_STEPS):
        lines = [f"vdd vdd 0 {v}", f"vdzen dzen 0 {v}",
                 f"vclr clr 0 PWL(0 {v} 2n {v} 2.05n 0)",
                 f"vref ref 0 pulse(0 {v} 3n 50p 50p {T_REF / 2 - 50e-12} {T_REF})",
                 f"vdiv div 0 pulse({div_pulse(3e-9)})",
                 "xp vdd 0 ref div dzen up dn out clr pfd_dz",
                 "* the fll_cp's input gates",
                 "cu up 0 5f", "cd dn 0 5f",
                 ".save v(up) v(dn) v(out)",
                 ".options method=trap", ".control", "set num_threads=1"]
        for k in todo:
            dt, sgn = cases[k]
            lines += [f"alter @vdiv[pulse] = [ {div_pulse(3e-9 + sgn * dt * 1e-12)} ]",
                      f"tran 1p {t_stop} 0 {step}",
                      f"wrdata {name}_{j}_{k}.txt v(up) v(dn) v(out)", "destroy all"]
        lines.append(".endc")
        code, log = run.run_deck(f"{name}_{j}", "\n".join(lines))
        bad = [l for l in log.splitlines() if ("error" in l.lower() or "fatal" in l.lower())
               and "incomplete or empty netlist" not in l]
        if bad:
            raise RuntimeError(f"ngspice failed in {name}_{j}: {bad[:3]}")
        for k in todo:
            path = run.dir / f"{name}_{j}_{k}.txt"
            if path.exists():
                t, vs = read_wrdata(path)
                if t[-1] >= t_stop - 1e-12:
                    done[k] = (t, vs)
        todo = [k for k in todo if k not in done]
        if not todo:
            break
    if todo:
        raise RuntimeError(f"pfd: cases {[cases[k] for k in todo]} stopped early at every step")
    t0, t1 = 3e-9 + (PFD_CYCLES - 1) * T_REF - 1e-9, 3e-9 + PFD_CYCLES * T_REF - 1e-9
    rows = []
    for k, (dt, sgn) in enumerate(cases):
        t, (up, dn, out) = done[k]
        w = integrate(t, (up if sgn > 0 else dn) / v, t0, t1)
        rows.append((sgn * dt * 1e-12, w, int(out[-1] > v / 2)))
    return rows


def dead_zone(rows):
    """The pump's dead zone DZ = mean(|dt| - w) over the delays that pass more than 30 ps
    (w = |dt| - DZ beyond it); OUTSIDE's set point is fitted apart (fit_pfd)."""
    dz = [abs(dt) - w for dt, w, _ in rows if w > 30e-12]
    if not dz:
        raise RuntimeError("pfd: no delay passed the dead zone: (dt ps, width ps, OUTSIDE) "
                           + str([(round(dt * 1e12), round(w * 1e12, 1), o) for dt, w, o in rows]))
    return float(np.mean(dz))


def outside_bracket(rows):
    """The largest UP-side dt with OUTSIDE clear below the smallest with it set (s, s)."""
    up = sorted((dt, o) for dt, _, o in rows if dt >= 0)
    sets = [dt for dt, o in up if o]
    if not sets:
        raise RuntimeError("pfd: OUTSIDE never set")
    clear = [dt for dt, o in up if not o and dt < min(sets)]
    return (max(clear) if clear else 0.0), min(sets)


def fit_pfd(rows):
    """DZ (dead_zone); t_outside halfway across outside_bracket (UP side)."""
    lo, hi = outside_bracket(rows)
    return {"dz": dead_zone(rows), "t_outside": 0.5 * (lo + hi)}


def measure_vtload(run, band):
    """Admittance into VT (oscillator at its operating point, not oscillating): C_vt = Im(Y)/w at
    5 MHz, the R_b pole where Im(Y)/w halves, R_b = 1 / (2 pi f_p C_vt), at each of DR5_VT."""
    b = bits(band, 4)
    body = [f"""
vdd vdd 0 {run.vdd}
vvt vt 0 dc {VMID} ac 1
vb3 b3 0 {run.vdd * b[0]}
vb2 b2 0 {run.vdd * b[1]}
vb1 b1 0 {run.vdd * b[2]}
vb0 b0 0 {run.vdd * b[3]}
{bias_cell({"igm3": "ibv", "ivr1": "iba", "ivr2": "ibb"})}
xvco vdd 0 tp tn vt b3 b2 b1 b0 ibv vs1 vs2 vs3 0 vco
xcoil tp tn 0 coil
xba vdd 0 tp tn ap an iba cml_buf_a
xbb vdd 0 tp tn bp bn ibb cml_buf_b
cwa ap an 30f
cwb bp bn 30f
.options method=trap
.control
set num_threads=1"""]
    for k, vt in enumerate(DR5_VT):
        body += [f"alter vvt dc = {vt}", "ac dec 40 100k 1G",
                 f"wrdata mb_vtload_{k}.txt real(i(vvt)) imag(i(vvt))", "destroy all"]
    body.append(".endc")
    run.ngspice("mb_vtload", "\n".join(body))
    c, rb = [], []
    for k in range(len(DR5_VT)):
        data = np.loadtxt(run.dir / f"mb_vtload_{k}.txt")
        f = data[:, 0]
        y = -(data[:, 1] + 1j * data[:, 3])          # current into VT for 1 V
        cf = y.imag / (2 * np.pi * f)
        c5 = float(np.interp(5e6, f, cf))
        above = np.nonzero(cf < c5 / 2)[0]
        if c5 <= 0 or not len(above):
            raise RuntimeError("vtload: no capacitance or no pole")
        i = above[0]
        fp = float(np.exp(np.interp(c5 / 2, [cf[i], cf[i - 1]], [np.log(f[i]), np.log(f[i - 1])])))
        c.append(c5)
        rb.append(1 / (2 * np.pi * fp * c5))
    return {"vt": np.array(DR5_VT), "c_vt": np.array(c), "r_b": np.array(rb)}


def measure_lpf(run):
    """The lpf's admittance Y(jw) from VT (PRESET = 0): C1 + C2 = Im(Y)/w at 1 kHz, then R and C2
    from Y at 200 MHz by  C2 = Im(Y - 1/(R + 1/(jwC1)))/w,  R = Re(1/(Y - jwC2)),  C1 = C - C2."""
    body = f"""
vdd vdd 0 {run.vdd}
{bias_cell({})}
vvt vt 0 dc {VMID} ac 1
vpre pre 0 0
xl vt 0 pre vmidb lpf
.options method=trap
.control
set num_threads=1
ac dec 20 1k 1G
wrdata mb_lpf.txt real(i(vvt)) imag(i(vvt))
.endc
"""
    run.ngspice("mb_lpf", body)
    data = np.loadtxt(run.dir / "mb_lpf.txt")
    f = data[:, 0]
    y = -(data[:, 1] + 1j * data[:, 3])
    c_tot = float(y[0].imag / (2 * np.pi * f[0]))
    k = int(np.argmin(np.abs(f - 200e6)))
    w = 2 * np.pi * f[k]
    c2, r = 0.0, float(1 / y[k].real)
    for _ in range(20):
        c1 = c_tot - c2
        c2 = float((y[k] - 1 / (r + 1 / (1j * w * c1))).imag / w)
        r = float((1 / (y[k] - 1j * w * c2)).real)
    return {"r": r, "c1": c_tot - c2, "c2": c2}


# ---------------------------------------------------------------- fit and figures

def local_cubic(x, y, x0, span=DET_SPAN):
    """The cubic through the points within span of x0 (at least 5 of them), in powers of x - x0."""
    near = np.abs(x - x0) <= span
    if near.sum() < 5:
        raise RuntimeError(f"fewer than 5 points within {span * 1e12:.0f} ps of {x0 * 1e12:.1f} ps")
    return np.polyfit(x[near] - x0, y[near], 3)


def zero_slope(x, y, y0=0.0, span=DET_SPAN):
    """Where y crosses y0 (rising) and dy/dx there, on the cubic through the points within span of
    the first rising crossing between neighbours."""
    i = np.nonzero((y[:-1] < y0) & (y[1:] >= y0))[0]
    if not len(i):
        raise RuntimeError("no rising crossing of the null")
    x0 = x[i[0]] + (y0 - y[i[0]]) * (x[i[0] + 1] - x[i[0]]) / (y[i[0] + 1] - y[i[0]])
    c = local_cubic(x, y - y0, x0, span)
    d = np.polyder(c)
    u = 0.0
    for _ in range(20):                      # Newton from the crossing between neighbours
        u -= np.polyval(c, u) / np.polyval(d, u)
    return float(x0 + u), float(np.polyval(d, u))


def fit_detector(det, tau):
    """The lock point on the detector's table (measure_detector): t_lock where the charge a cycle
    q(t_e) crosses 0 rising (the loop's null: past it the pump raises VT and slows the oscillator),
    and on cubics through the holds within DET_SPAN of it the charge gain G = dq/dt_e and the held
    slope S = dv/dt_e there. The pump's g_m as the loop sees it is g_m = G / (S tau) (GM31 in at
    N = 31), so that K_d = g_m tau f_ref S / (2 pi f_vco) = G f_ref / (2 pi f_vco); v_null and cm are the held
    voltage and its common mode there."""
    t_e = det["t_e"]
    t_lock, gain = zero_slope(t_e, det["q"], 0.0)
    c = local_cubic(t_e, det["v"], t_lock)
    slope = float(c[2])
    return {"t_lock": t_lock, "gain": gain, "slope": slope, "g_m": gain / (slope * tau),
            "v_null": float(c[3]), "cm": float(np.interp(t_lock, t_e, det["cm"]))}


def rising_branch(t, v, *more):
    """A table over one oscillator period (t ascending, wrapped) along its rising branch: from v's
    least to its greatest, t unwrapped past the period's end where the branch crosses it, strictly
    rising points of v only. Returns t, v and each of more on the branch."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    period = (t[-1] - t[0]) * len(t) / (len(t) - 1)
    i_lo, i_hi = int(np.argmin(v)), int(np.argmax(v))
    if i_hi < i_lo:
        i_hi += len(t)
    idx = np.arange(i_lo, i_hi + 1)
    keep = np.concatenate([[True], np.diff(v[idx % len(t)]) > 0])
    idx = idx[keep]
    return (t[idx % len(t)] + period * (idx // len(t)), v[idx % len(t)],
            *(np.asarray(m, float)[idx % len(t)] for m in more))


def fit_model(run, ndivs=(30, 31)):
    """Every deck, then the model's values. Returns a dict of the measured and fitted values. ndivs:
    the N whose fine curve and detector are measured (the model bench both, the loop bench its
    own); vtload's band is the first's. The detector is measured at each N's lock point (the VT
    preset on its fine curve), and fit_detector's values are kept by N: t_lock, slope (S), g_m,
    v_null, and the detector's charge gain and common mode there (detector)."""
    t0 = time.time()
    fit = {"minutes": {}}
    def timed(key, fn, *args):
        t = time.time()
        out = fn(*args)
        fit["minutes"][key] = (time.time() - t) / 60
        return out
    bands = timed("bands", measure_bands, run, ndivs)
    fit["bands"] = bands
    n0 = bands["fine"][ndivs[0]]
    fit["pulser"] = timed("pulser", measure_pulser, run)
    fit["held"], fit["detector"] = {}, {}
    for n in ndivs:
        fine = bands["fine"][n]
        vt, _ = preset_vt(FINE_VT, fine["f"], n * F_REF)
        fit["held"][n] = timed(f"detector{n}", measure_detector, run, n, fine["band"], vt,
                               fit["pulser"])
        fit["detector"][n] = fit_detector(fit["held"][n], fit["pulser"]["tau"])
    for key in ("t_lock", "slope", "g_m", "v_null"):
        fit[key] = {n: fit["detector"][n][key] for n in ndivs}
    fit["fll"] = timed("fll", measure_fllcp, run, VMID)
    rows = timed("pfd", measure_pfd, run, "mb_pfd", PFD_COARSE)
    # OUTSIDE's set point: the coarse bracket halved PFD_FINE times, one case a run
    t = time.time()
    for k in range(PFD_FINE):
        lo, hi = outside_bracket(rows)
        rows += measure_pfd(run, f"mb_pfdf{k}", [(round(0.5 * (lo + hi) * 1e12, 1), 1)])
    fit["minutes"]["pfd_fine"] = (time.time() - t) / 60
    fit["pfd"] = fit_pfd(rows)
    fit["vtload"] = timed("vtload", measure_vtload, run, n0["band"])
    fit["lpf"] = timed("lpf", measure_lpf, run)
    fit["minutes"]["total"] = (time.time() - t0) / 60
    return fit


def fine_bands(fit, ndiv):
    """A Bands of the lock band's fine curve (f(VT) - f(VMID)) for every band."""
    fine = fit["bands"]["fine"][ndiv]
    vt = np.array(FINE_VT)
    f_vmid = np.interp(VMID, vt, fine["f"])
    return loop.Bands(f_mid=fit["bands"]["f_mid"], fine_vt=vt, fine_df=fine["f"] - f_vmid)


def linear_loop(fit, ndiv, vt):
    """The linear loop at N and a lock VT: |K_v| there from the fine curve, C_vt and R_b there; the
    detector's g_m and S from its deck at N's own lock point (at DR-5's forced VTs too: the pump's
    charge slope moved 6 % between VMID and the lock VT at ss 125 C, so this is an estimate there)."""
    bands = fine_bands(fit, ndiv)
    vl = fit["vtload"]
    lp = fit["lpf"]
    g_m = fit["g_m"][ndiv]
    filt = loop.Filter(lp["r"], lp["c1"], lp["c2"], float(np.interp(vt, vl["vt"], vl["r_b"])),
                       float(np.interp(vt, vl["vt"], vl["c_vt"])))
    return loop.Loop(g_m=g_m, tau=fit["pulser"]["tau"], slope=fit["slope"][ndiv],
                     kv=abs(bands.kv_at(vt, 0.05)), f_vco=ndiv * F_REF, filt=filt,
                     delay=fit["pulser"]["delay"])


def plant(fit, ndiv=30):
    """The fitted Plant for the logic's tests (the lock band's fine-curve shape in every band)."""
    return loop.Plant(
        bands=fine_bands(fit, ndiv),
        held=held_transfer(fit, ndiv),
        sampler=sampler_pump(fit, ndiv),
        fll=loop.FllPump(fit["fll"]["i_up"], fit["fll"]["i_dn"], fit["pfd"]["dz"],
                         fit["pfd"]["t_outside"]),
        filt=loop.Filter(fit["lpf"]["r"], fit["lpf"]["c1"], fit["lpf"]["c2"],
                         float(np.interp(VMID, fit["vtload"]["vt"], fit["vtload"]["r_b"])),
                         float(np.interp(VMID, fit["vtload"]["vt"], fit["vtload"]["c_vt"]))))


def held_transfer(fit, ndiv):
    """The detector deck's held transfer h(t_e) at N, with its slope S at the lock point."""
    h = fit["held"][ndiv]
    return loop.HeldTransfer(slope=fit["slope"][ndiv], table_t=h["t_e"], table_v=h["v"])


def sampler_pump(fit, ndiv, q0=0.0):
    """The detector deck's charge a cycle against the held voltage, q(v), along the held transfer's
    rising branch, less q0. The deck ran with GM31 as N sets it, so the table holds GM31's scaling
    and the pump's gm31_ratio is 1 (the logic raises GM31 only at N = 31)."""
    h = fit["held"][ndiv]
    _, v, q = rising_branch(h["t_e"], h["v"], h["q"])
    return loop.SamplerPump(g_m=fit["g_m"][ndiv], tau=fit["pulser"]["tau"],
                            delay=fit["pulser"]["delay"], gm31_ratio=1.0, table_v=v, table_q=q - q0)


def step_response(fit, ndiv, step=15e-12, cycles=100):
    """The fitted Plant acquired in the band N picks (loop.acquire), then the reference delayed by
    step (loop.phase_step): time after the step (s), the held voltage over S (s: what the loop bench
    reports as the sampled phase error) and the timing error t_e (s), each less its pre-step value."""
    p = plant(fit, ndiv)
    band = choose_band(fit["bands"]["f_mid"], ndiv * F_REF)
    loop.acquire(p, band, ndiv)
    base_v, base_t = p.held_v, p.t_e
    t, t_e, v = loop.phase_step(p, band, int(ndiv == 31), ndiv, step=step, settle=200, cycles=cycles)
    return t, (v - base_v) / fit["slope"][ndiv], t_e - base_t


def model_figures(run, fit=None):
    """Fit (unless given fit_model's result), then: -3 dB and peaking of the phase transfer at each
    N's lock point (the VT preset on the fine curve of the band the search picks), and at DR-5's
    forced VTs; the fitted values. Every value a float or an int."""
    fit = fit or fit_model(run)
    out = {}
    bws, pks, dbws, dpks = [], [], [], []
    for n in (30, 31):
        fine = fit["bands"]["fine"][n]
        vt_lock, _ = preset_vt(FINE_VT, fine["f"], n * F_REF)
        lp = linear_loop(fit, n, vt_lock)
        bw, pk = loop.bandwidth_peaking(lp)
        bws.append(bw)
        pks.append(pk)
        out[f"n{n}_band"] = fine["band"]
        out[f"n{n}_vt_lock_v"] = vt_lock
        out[f"n{n}_kv_mhzv"] = lp.kv / 1e6
        out[f"n{n}_kd_uarad"] = loop.k_d(lp) * 1e6
        out[f"n{n}_bw_mhz"] = bw / 1e6
        out[f"n{n}_peaking_db"] = pk
        det = fit["detector"][n]
        out[f"n{n}_held_slope_mvps"] = fit["slope"][n] * 1e-9
        out[f"n{n}_held_peak_v"] = float(np.max(np.abs(fit["held"][n]["v"])))
        out[f"n{n}_charge_gain_fc_ps"] = det["gain"] * 1e3
        out[f"n{n}_gm_lock_uav"] = fit["g_m"][n] * 1e6
        out[f"n{n}_held_cm_lock_mv"] = det["cm"] * 1e3
        out[f"n{n}_pump_null_mv"] = fit["v_null"][n] * 1e3
        out[f"n{n}_lock_te_ps"] = fit["t_lock"][n] * 1e12
        for vt in DR5_VT:
            lp = linear_loop(fit, n, vt)
            bw, pk = loop.bandwidth_peaking(lp)
            dbws.append(bw)
            dpks.append(pk)
            tag = f"n{n}_vt{int(round(vt * 100)):03d}"
            out[f"{tag}_kv_mhzv"] = lp.kv / 1e6
            out[f"{tag}_bw_mhz"] = bw / 1e6
            out[f"{tag}_peaking_db"] = pk
    out["bw_min_mhz"] = min(bws) / 1e6
    out["bw_max_mhz"] = max(bws) / 1e6
    out["peaking_db"] = max(pks)
    out["dr5_bw_min_mhz"] = min(dbws) / 1e6
    out["dr5_bw_max_mhz"] = max(dbws) / 1e6
    out["dr5_peaking_db"] = max(dpks)
    out.update({
        "held_cm_mean_mv": float(np.mean(fit["held"][30]["cm"])) * 1e3,
        "pump_offset_fc": float(sampler_pump(fit, 30).charge(0.0)) * 1e15,
        "tank_amp_v": float(np.mean(fit["bands"]["fine"][30]["amp"])),
        "tau_ns": fit["pulser"]["tau"] * 1e9,
        "pulse_delay_ns": fit["pulser"]["delay"] * 1e9,
        "i_fll_up_ua": fit["fll"]["i_up"] * 1e6,
        "i_fll_dn_ua": fit["fll"]["i_dn"] * 1e6,
        "fll_idle_fc": fit["fll"]["q_idle"] * 1e15,
        "dz_ps": fit["pfd"]["dz"] * 1e12,
        "outside_ps": fit["pfd"]["t_outside"] * 1e12,
        "c_vt_pf": float(np.interp(VMID, fit["vtload"]["vt"], fit["vtload"]["c_vt"])) * 1e12,
        "r_b_ohm": float(np.interp(VMID, fit["vtload"]["vt"], fit["vtload"]["r_b"])),
        "r_kohm": fit["lpf"]["r"] / 1e3,
        "c1_pf": fit["lpf"]["c1"] * 1e12,
        "c2_pf": fit["lpf"]["c2"] * 1e12,
        "model_minutes": fit["minutes"]["total"],
    })
    return out


# ---------------------------------------------------------------- the fit as JSON, its drift

FITS = pathlib.Path(__file__).resolve().parent / "fits"     # model/fits/CORNER.json, committed


def fit_json(fit, generated=None):
    """fit_model's dict as JSON text: arrays as lists, N's keys as "30" / "31"; generated, when
    given, goes first as the key "generated" (the committed copy's header line)."""
    def plain(x):
        if isinstance(x, dict):
            return {str(k): plain(v) for k, v in x.items()}
        if isinstance(x, (np.ndarray, list, tuple)):
            return [plain(v) for v in x]
        if isinstance(x, np.integer):
            return int(x)
        if isinstance(x, np.floating):
            return float(x)
        return x
    out = {"generated": generated} if generated else {}
    out.update(plain(fit))
    return json.dumps(out, indent=1) + "\n"


def fit_from_json(text):
    """fit_json's text back to fit_model's dict: "30" / "31" keys to ints, lists to arrays; the
    "generated" header is dropped."""
    def back(x):
        if isinstance(x, dict):
            return {(int(k) if k.isdigit() else k): back(v) for k, v in x.items() if k != "generated"}
        if isinstance(x, list):
            return np.array(x, float)
        return x
    return back(json.loads(text))


def committed_fit(corner):
    """The committed fit of a corner (model/fits/CORNER.json), or None when there is none."""
    path = FITS / f"{corner}.json"
    return fit_from_json(path.read_text()) if path.exists() else None


def step_values(fit):
    """The values the phase-step response depends on, by name: at each N's lock point (the fine
    curve's preset VT) the pump's g_m (GM31 in at N = 31), the held slope S and the held
    transfer's peak (where it flattens: the slew limit), |K_v|, C_vt and R_b; and tau, R, C1, C2."""
    out = {"tau": fit["pulser"]["tau"], "r": fit["lpf"]["r"], "c1": fit["lpf"]["c1"],
           "c2": fit["lpf"]["c2"]}
    for n in (30, 31):
        fine = fit["bands"]["fine"][n]
        vt_lock, _ = preset_vt(FINE_VT, fine["f"], n * F_REF)
        lp = linear_loop(fit, n, vt_lock)
        out.update({f"g_m_n{n}": lp.g_m, f"slope_n{n}": lp.slope, f"kv_n{n}": lp.kv,
                    f"held_peak_n{n}": float(np.max(np.abs(fit["held"][n]["v"]))),
                    f"c_vt_n{n}": lp.filt.c_vt, f"r_b_n{n}": lp.filt.r_b})
    return out


def fit_drift(fresh, committed):
    """Largest relative change of step_values between two fits, |fresh - committed| / |committed|
    (%), and the name of the value where it lies."""
    a, b = step_values(fresh), step_values(committed)
    drift = {k: 100 * abs(a[k] - b[k]) / abs(b[k]) for k in a}
    worst = max(drift, key=drift.get)
    return drift[worst], worst, a[worst], b[worst]


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--ndiv", type=int, default=30, help="N of the Run (its folder and time step)")
    args = ap.parse_args()
    run = Run(args.ndiv)
    fit = fit_model(run)
    for k, m in fit["minutes"].items():
        print(f"deck_{k}_minutes = {m:.2f}")
    for k, v in model_figures(run, fit).items():
        print(f"{k} = {v:.4f}" if isinstance(v, float) else f"{k} = {v}")
    t, err, _ = step_response(fit, args.ndiv)
    print(f"step_first_error_ps = {err[0] * 1e12:.3f}")
    print(f"step_error_after_50ns_ps = {np.interp(50e-9, t, err) * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
