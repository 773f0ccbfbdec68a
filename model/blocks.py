#!/usr/bin/env python3
"""EUPSA model bench: each block measured in its own deck, then the z-domain loop fitted to it.

Each deck is a fresh simulation through measure.Run (SIGNOFF_HEADER and SIGNOFF_NETLIST under
signoff, a tt header of its own outside), one ngspice thread, bias from the bias cell in the deck.
The decks measure whatever is in circuits/ when run: no block value is written here.
  bands    the oscillator (bias, coil, both buffers): f at VT = VMID in every band, and the fine
           curves f(VT) of the bands that N = 30 and 31 pick (K_v at the lock VT and DR-5's VTs)
  held     buffer A + sampler + dummy driven by a sine at the oscillator's measured amplitude and
           common mode, f = N f_ref + f_ref/M, so each hold lands 1/M of a period later: the held
           transfer h(t_e) over one period at N = 30 and 31, its slope S where q(h) = 0
  pulser   tau, PULSE's width after REF's fall, once the pulser's width loop has settled
  sscp     charge into VT a cycle against the held voltage q(v) (PULSE of the measured tau), GM31 ratio
  fllcp    I_up and I_dn from the charge of 1 and 2 ns UP and DN pulses
  pfd      pfd_dz with DZEN = 1 at REF-to-DIV delays dt: excess width against dt (DZ) and the dt
           where OUTSIDE sets
  vtload   AC admittance into the oscillator's VT at 0.45, 0.85 and 1.25 V: C_vt and R_b
  lpf      AC admittance of the lpf: R, C1, C2
Then model_figures(run) fits model/loop.py and returns the figures:
    K_d = g_m tau f_ref S / (2 pi f_vco),  with g_m tau = dq/dv at the lock's held voltage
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
                     osc_frequencies, preset_vt, read_wrdata)

FINE_VT = (0.40, 0.50, 0.65, 0.80, 0.90, 1.05, 1.20, 1.30)   # pairs about 0.45, 0.85 and 1.25 V
FINE_STOP, FINE_MEAS = 30e-9, 25e-9   # fine curves: each VT's run, read from (s)
DR5_VT = (0.45, 0.85, 1.25)      # DR-5: the lock point forced to these VT
HELD_M = 32                      # held transfer: samples over one oscillator period, 6.7 ps apart
                                 # at N = 30 (at tt the fit is within 1.7 % of 64 samples', which
                                 # cost twice the deck time)
PULSER_CYCLES = 60               # pulser run: 0.38 us from VC and A near their settled levels (at
                                 # 0.31 us the width was within 0.011 ps of the 0.8 us run's from
                                 # VC = 0 at tt and ss 125 C; it moved 0.01 and 0.10 ps over the
                                 # last 10 periods there)
PULSER_VC0 = 0.76                # V: VC's start (it settles at 0.70 - 0.83 V), A's at 7/64 VDD
PULSER_SETTLED = 0.2e-12         # s: the last 3 widths' mean within this of the 3 ten periods before
SSCP_CYCLES = 2                  # sscp cases: the charge of the last of these cycles
SSCP_V = (-0.45, -0.35, -0.25, -0.15, -0.08, -0.04, 0.0, 0.04, 0.08, 0.15, 0.25, 0.35, 0.45)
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


def tran_step(f):
    """Largest step: 50 a cycle of f (trap), rounded down to 0.01 ps."""
    return math.floor(1 / (50 * f) * 1e14) / 1e14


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


def measure_held(run, ndiv, amp, cm):
    """Held transfer: the tank as a sine at amplitude amp (diff pk) and common mode cm at
    f = N f_ref + f_ref / M; hold edges at REF's measured falls (ref_buf on a square); the held SP - SN averaged over
    [t_h + 0.1 ns, t_h + 0.6 ns] (inside the pump's pulse); t_e = t_h mod (1/f), wrapped."""
    f = ndiv * F_REF + F_REF / HELD_M
    # the first holds left out: each hold less the hold at its phase 32 periods on was 2 - 13 mV,
    # <= 0.4, 0.12, 0.05 and 0.02 mV for the 1st - 5th holds (model runs at tt and ff 125 C); the
    # run ends 1 ns after the last hold (its window ends 0.6 ns after it)
    settle = 3
    t_stop = (settle + HELD_M - 0.5) * T_REF + 1e-9
    step = tran_step(f)
    body = f"""
vdd vdd 0 {run.vdd}
vtp tps 0 sin({cm} {amp / 2} {f})
vtn tns 0 sin({cm} {-amp / 2} {f})
rtp tps tp 10
rtn tns tn 10
* REF through ref_buf (as in the loop: REFB rises after REF falls, REFBE before it), high
* (tracking) until about T/2; the hold instants are REF's measured falls
vin refin 0 pulse({run.vdd} 0 {T_REF / 2} 50p 50p {T_REF / 2 - 50e-12} {T_REF})
xrb vdd 0 refin ref refb refbe ref_buf
{bias_cell({"ivr1": "iba", "igm1": "ibs"})}
xba vdd 0 tp tn ap an iba cml_buf_a
xs vdd 0 ap an ref refbe sp sn sampler
xd vdd 0 ap an refb ref dsp dsn sampler
* the held nodes' load as in the loop: the sscp itself (its degenerated input pair on SP/SN), EN on,
* GM31 = 0, PULSE low (it steers only the output devices' drain), VT held at VMID; then the wire
vvtl vtl 0 {VMID}
xcp vdd 0 sp sn 0 vdd 0 vtl ibs sscp
cwp sp 0 2f
cwn sn 0 2f
.options method=trap klu
.control
set num_threads=1
tran {step} {t_stop} 0 {step}
wrdata mb_held{ndiv}.txt v(sp)-v(sn) v(sp)+v(sn) v(ref)
.endc
"""
    run.ngspice(f"mb_held{ndiv}", body)
    t, (vd, vs, vr) = read_wrdata(run.dir / f"mb_held{ndiv}.txt")
    falls = crossings(t, vr, run.vdd / 2, rising=False)
    if len(falls) < settle + HELD_M:
        raise RuntimeError("held transfer: too few REF falls")
    t_e, v, vcm = [], [], []
    for k in range(settle, settle + HELD_M):
        t_h = falls[k]
        w = (t >= t_h + 0.1e-9) & (t <= t_h + 0.6e-9)
        if w.sum() < 5:
            raise RuntimeError("held transfer: too few points in a pulse window")
        te = t_h % (1 / f)
        t_e.append(te - 1 / f if te > 0.5 / f else te)
        v.append(float(np.mean(vd[w])))
        vcm.append(0.5 * float(np.mean(vs[w])))
    order = np.argsort(t_e)
    return {"t_e": np.array(t_e)[order], "v": np.array(v)[order], "cm": float(np.mean(vcm)),
            "f": f}


def measure_pulser(run):
    """tau: PULSE's width at VDD/2 over the last 3 of PULSER_CYCLES REF falls, and its delay after
    REF's fall. The pulser holds tau by a loop that settles in 0.17 - 0.43 us from VC = 0 (its
    header); here the loop starts near its settled point (.ic on VC and A, the operating point
    solved about them) and the width must have settled: the mean of the last 3 within
    PULSER_SETTLED of the mean of the 3 ten periods earlier, else the bench fails."""
    t_stop = PULSER_CYCLES * T_REF
    body = f"""
vdd vdd 0 {run.vdd}
vref ref 0 pulse({run.vdd} 0 {T_REF / 2} 50p 50p {T_REF / 2 - 50e-12} {T_REF})
{bias_cell({"igm2": "ibp"})}
xp vdd 0 ref pulse ibp pulser
cw pulse 0 5f
.ic v(xp.vc)={PULSER_VC0} v(xp.a)={7 / 64 * run.vdd:.4f}
.save v(pulse) v(ref)
.options method=trap
.control
set num_threads=1
tran 5p {t_stop} 0 5p
wrdata mb_pulser.txt v(pulse) v(ref)
.endc
"""
    run.ngspice("mb_pulser", body)
    t, (p, r) = read_wrdata(run.dir / "mb_pulser.txt")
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
    return {"tau": float(np.mean(widths[3:])), "delay": float(np.mean(delays[3:]))}


def measure_sscp(run, cm, vt, tau, delay):
    """q(v): charge into VT in the 2nd cycle with SP - SN = v about the held common mode cm, VT
    held at vt, PULSE a logic pulse of the pulser's measured width tau, delay after REF's fall
    (the pulser's own loop takes 0.4 us to settle: it is measured apart); GM31 = 1 at +-0.08 V.
    The 3rd cycle's charge differs from the 2nd's by at most 0.04 fC of 50 (model runs at tt and
    ff 125 C that ran three cycles)."""
    body = [f"""
vdd vdd 0 {run.vdd}
vpul pulse 0 pulse(0 {run.vdd} {T_REF / 2 + delay - 15e-12:.4e} 30p 30p {tau - 30e-12:.4e} {T_REF})
{bias_cell({"igm1": "ibs"})}
vcm cmn 0 {cm}
vdp sp cmn 0
esn sn cmn sp cmn -1
ven en 0 {run.vdd}
vg31 gm31 0 0
vvt vt 0 {vt}
xcp vdd 0 sp sn pulse en gm31 vt ibs sscp
.options method=trap
.control
set num_threads=1"""]
    cases = [(v, 0) for v in SSCP_V] + [(-0.08, 1), (0.08, 1)]
    for k, (v, g31) in enumerate(cases):
        body += [f"alter vdp dc = {v / 2}", f"alter vg31 dc = {run.vdd * g31}",
                 f"tran 5p {SSCP_CYCLES * T_REF} 0 5p", f"wrdata mb_sscp_{k}.txt i(vvt)", "destroy all"]
    body.append(".endc")
    run.ngspice("mb_sscp", "\n".join(body))
    q = []
    for k in range(len(cases)):
        t, (i,) = read_wrdata(run.dir / f"mb_sscp_{k}.txt")
        q.append(integrate(t, i, (SSCP_CYCLES - 1) * T_REF, SSCP_CYCLES * T_REF))
    n = len(SSCP_V)
    q = np.array(q)
    ratio = (q[SSCP_V.index(0.08)] - q[SSCP_V.index(-0.08)]) / (q[n + 1] - q[n])
    return {"v": np.array(SSCP_V), "q": q[:n], "gm31_ratio": float(ratio)}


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

def zero_slope(x, y, y0=0.0, span=12e-12):
    """Where y crosses y0 (rising) and dy/dx there, by a line through the points within span."""
    i = np.nonzero((y[:-1] < y0) & (y[1:] >= y0))[0]
    if not len(i):
        raise RuntimeError("held transfer does not cross the pump's null")
    x0 = x[i[0]] + (y0 - y[i[0]]) * (x[i[0] + 1] - x[i[0]]) / (y[i[0] + 1] - y[i[0]])
    near = np.abs(x - x0) <= span
    slope = np.polyfit(x[near], y[near], 1)[0]
    return float(x0), float(slope)


def fit_model(run, ndivs=(30, 31)):
    """Every deck, then the model's values. Returns a dict of the measured and fitted values. ndivs:
    the N whose fine curve and held transfer are measured (the model bench both, the loop bench its
    own); the pump's common mode and vtload's band are the first's."""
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
    k_mid = FINE_VT.index(0.80)
    fit["held"] = {}
    for n in ndivs:
        fine = bands["fine"][n]
        amp = float(np.mean(fine["amp"][k_mid:k_mid + 2]))
        cm = float(np.mean(fine["cm"][k_mid:k_mid + 2]))
        fit["held"][n] = timed(f"held{n}", measure_held, run, n, amp, cm)
    fit["pulser"] = timed("pulser", measure_pulser, run)
    fit["sscp"] = timed("sscp", measure_sscp, run, fit["held"][ndivs[0]]["cm"], VMID,
                        fit["pulser"]["tau"], fit["pulser"]["delay"])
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
    # the pump's null (q = 0: its offset held voltage) and dq/dv there; the held transfer's
    # time and slope at that held voltage
    sc = fit["sscp"]
    v_null, dqdv = zero_slope(sc["v"], sc["q"], 0.0, span=0.09)
    fit["v_null"] = v_null
    fit["g_m"] = dqdv / fit["pulser"]["tau"]
    fit["t_lock"], fit["slope"] = {}, {}
    for n in ndivs:
        fit["t_lock"][n], fit["slope"][n] = zero_slope(fit["held"][n]["t_e"], fit["held"][n]["v"], v_null)
    fit["minutes"]["total"] = (time.time() - t0) / 60
    return fit


def fine_bands(fit, ndiv):
    """A Bands of the lock band's fine curve (f(VT) - f(VMID)) for every band."""
    fine = fit["bands"]["fine"][ndiv]
    vt = np.array(FINE_VT)
    f_vmid = np.interp(VMID, vt, fine["f"])
    return loop.Bands(f_mid=fit["bands"]["f_mid"], fine_vt=vt, fine_df=fine["f"] - f_vmid)


def linear_loop(fit, ndiv, vt):
    """The linear loop at N and a lock VT: |K_v| there from the fine curve, C_vt and R_b there."""
    bands = fine_bands(fit, ndiv)
    vl = fit["vtload"]
    lp = fit["lpf"]
    g_m = fit["g_m"] / (fit["sscp"]["gm31_ratio"] if ndiv == 31 else 1.0)
    filt = loop.Filter(lp["r"], lp["c1"], lp["c2"], float(np.interp(vt, vl["vt"], vl["r_b"])),
                       float(np.interp(vt, vl["vt"], vl["c_vt"])))
    return loop.Loop(g_m=g_m, tau=fit["pulser"]["tau"], slope=fit["slope"][ndiv],
                     kv=abs(bands.kv_at(vt, 0.05)), f_vco=ndiv * F_REF, filt=filt,
                     delay=fit["pulser"]["delay"])


def plant(fit, ndiv=30):
    """The fitted Plant for the logic's tests (the lock band's fine-curve shape in every band)."""
    h = fit["held"][ndiv]
    sc = fit["sscp"]
    return loop.Plant(
        bands=fine_bands(fit, ndiv),
        held=loop.HeldTransfer(slope=fit["slope"][ndiv], table_t=h["t_e"], table_v=h["v"]),
        sampler=loop.SamplerPump(g_m=fit["g_m"], tau=fit["pulser"]["tau"], delay=fit["pulser"]["delay"],
                                 gm31_ratio=sc["gm31_ratio"], table_v=sc["v"], table_q=sc["q"]),
        fll=loop.FllPump(fit["fll"]["i_up"], fit["fll"]["i_dn"], fit["pfd"]["dz"],
                         fit["pfd"]["t_outside"]),
        filt=loop.Filter(fit["lpf"]["r"], fit["lpf"]["c1"], fit["lpf"]["c2"],
                         float(np.interp(VMID, fit["vtload"]["vt"], fit["vtload"]["r_b"])),
                         float(np.interp(VMID, fit["vtload"]["vt"], fit["vtload"]["c_vt"]))))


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
        "n30_held_slope_mvps": fit["slope"][30] * 1e-9,
        "n31_held_slope_mvps": fit["slope"][31] * 1e-9,
        "n30_held_peak_v": float(np.max(np.abs(fit["held"][30]["v"]))),
        "n31_held_peak_v": float(np.max(np.abs(fit["held"][31]["v"]))),
        "held_cm_v": fit["held"][30]["cm"],
        "n30_lock_te_ps": fit["t_lock"][30] * 1e12,
        "tank_amp_v": float(np.mean(fit["bands"]["fine"][30]["amp"])),
        "tau_ns": fit["pulser"]["tau"] * 1e9,
        "pulse_delay_ns": fit["pulser"]["delay"] * 1e9,
        "gm_uav": fit["g_m"] * 1e6,
        "gm31_ratio": fit["sscp"]["gm31_ratio"],
        "pump_null_mv": fit["v_null"] * 1e3,
        "pump_offset_fc": float(np.interp(0.0, fit["sscp"]["v"], fit["sscp"]["q"])) * 1e15,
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
