#!/usr/bin/env python3
"""EUPSA model against transistors: the loop bench's reference phase step, run on the fitted model.

The loop bench (model/measure.py loop) hands the transistor loop to the sampler (SSEN, at t_ss) with
the first hold +-0.4 T_vco from a zero crossing (RV-10), lets it pull in until the sampled error has
settled within 2 ps (its deck's test), delays REF's edges by 15 ps (at t_step) and writes the
sampled phase error at each hold for T_RESP = 100 ns after it (step_response.txt):
e_k = v_k / S, v_k the held SP - SN just after the k-th hold and S the held transfer's slope (the
bench's held_slope_mvps, from the run's own detector deck). Here the fitted z-domain model
(loop.Plant, values from the fit the loop bench made in the same run; from the command line, the
run folder's fit.json or, without --fit, the committed fit model/fits/CORNER.json) runs the same
schedule from the settled state before the step, one reference period a step, and
    step_error_pct = 100 * max_k |e_k(transistors) - e_k(model)| / 15 ps
over the samples after the step, each model sample at the same hold (k-th after the hand-off).
The model's sampled error is its held voltage over the same S: h(t_e) / S.

The model is nonlinear where the circuit is: the held transfer h(t_e) over one oscillator period
(it bends well before its peak, so a large error gets a smaller held voltage than S t_e and the
pull-back is slower) and the pump's measured charge a cycle against the held voltage q(v) (not
g_m v tau), the filter with the varactor branch stepped exactly, the dead-zone FLL pump idle.

Where each value of the start and the lock point comes from:
  the loop run (facts of that run's state, which no block deck measures):
    VT at the first of the N_PRE settled samples before the step (vt_pre_step_v: the network at
    rest there; K_v, C_vt and R_b are read there), its sampled error, S, and from those N_PRE
    samples the two values the bench does not print (estimate_start): the oscillator's frequency
    offset there (the pull-in's slow tail, the loop's zero, as a drift) and the held error where
    the pump's charge a cycle balances (its offset at the lock VT, leakage on VT and the
    oscillator's slow settling drift: a constant charge a cycle in the model).
  the fit (the blocks measured at the corner):
    |K_v| at that VT (the lock band's fine curve), h(t_e) and q(v) from the detector deck at N's
    lock point (GM31 in at N = 31), tau, PULSE's delay, R, C1, C2, C_vt and R_b at that VT.
The model's K_v is the fit's, not one the loop run measures: taking the loop's would hide a
disagreement in K_v between model and circuit.
model_pull_in runs the same fitted model from the hand-off itself (the first hold's held value
and phase, VT, the frequency and DIV's place at SSEN, as the bench measured them) with the deck's
settling test: the model's pull-in time beside the bench's (printed, not a row).
Usage, on a loop run's folder (command.log, step_response.txt, pull_in.txt):
    python3 model/agreement.py RUN_FOLDER [--fit FIT.json] [--out FOLDER: agreement.png]
"""
import argparse
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import blocks                                   # noqa: E402
import loop                                     # noqa: E402
from measure import (F_REF, N_PRE, T_REF, pull_in_time, settled_at,  # noqa: E402
                     SETTLE_PS)

STEP = 15e-12                   # the bench's reference phase step, s


def rising_branch(held):
    """The held transfer's rising branch through its null: (t_e ascending, v ascending), from the
    table's minimum to its maximum (one oscillator period, wrapped)."""
    return blocks.rising_branch(held.table_t, held.table_v)


def model_plant(fit, ndiv, vt_h, ppm_h, static_v):
    """The fitted Plant at the hand-off: the oscillator a straight line of slope -|K_v| through
    f = N f_ref (1 + ppm_h) at VG = vt_h; the network at rest at vt_h; the pump's q(v) less
    q(static_v), so that it holds still at the loop's static held voltage. Returns (plant, |K_v|)."""
    fine = blocks.fine_bands(fit, ndiv)
    kv = abs(fine.kv_at(vt_h, 0.05))
    f_h = ndiv * F_REF * (1 + ppm_h * 1e-6)
    bands = loop.Bands(f_mid=np.array([f_h + kv * (vt_h - loop.VMID)]), kv=-kv)
    vl, lp = fit["vtload"], fit["lpf"]
    q_static = blocks.sampler_pump(fit, ndiv).charge(static_v)
    plant = loop.Plant(
        bands=bands,
        held=blocks.held_transfer(fit, ndiv),
        sampler=blocks.sampler_pump(fit, ndiv, q_static),
        fll=loop.FllPump(fit["fll"]["i_up"], fit["fll"]["i_dn"], fit["pfd"]["dz"],
                         fit["pfd"]["t_outside"]),
        filt=loop.Filter(lp["r"], lp["c1"], lp["c2"], float(np.interp(vt_h, vl["vt"], vl["r_b"])),
                         float(np.interp(vt_h, vl["vt"], vl["c_vt"]))))
    plant.x = np.array([vt_h, vt_h, vt_h, 0.0])
    return plant, kv


def model_response(fit, ndiv, slope_loop, vt_h, e_first, ppm_h, static_ps, n_pre, n_post):
    """The model from its start (the first settled sample before the step): the oscillator ppm_h
    off N f_ref at VT = vt_h, its first hold reading e_first (ps, on the held transfer's rising
    branch), the pump held still at static_ps; n_pre holds, REF's edges then later by
    STEP, n_post holds. Returns the sampled errors (ps) before and after the step, each
    h(t_e) / slope_loop, and |K_v| used."""
    plant, kv = model_plant(fit, ndiv, vt_h, ppm_h, static_ps * 1e-12 * slope_loop)
    # the phase at the first REF edge that puts the first hold at t_e with h(t_e) = e_first S_loop
    t_b, v_b = rising_branch(plant.held)
    v1 = e_first * 1e-12 * slope_loop
    if not v_b[0] <= v1 <= v_b[-1]:
        raise ValueError(f"first sampled error {e_first:.2f} ps lies beyond the held transfer")
    t_e1 = float(np.interp(v1, v_b, t_b))
    f = plant.bands.f(0, vt_h)
    plant.theta = (t_e1 * f - f * T_REF / 2) % 1.0
    plant.div_at = plant.theta              # DIV on REF's edge: the PFD's pulses stay in its dead zone
    gm31 = int(ndiv == 31)
    def hold():
        plant.step(0, 0, 1, 1, 1, gm31, ndiv)
        return plant.held_v / slope_loop * 1e12
    pre = [hold() for _ in range(n_pre)]
    plant.theta += STEP * plant.bands.f(0, plant.x[2])
    post = [hold() for _ in range(n_post)]
    return np.array(pre), np.array(post), kv


def estimate_start(fit, ndiv, slope_loop, vt_h, e_pre, iterations=8):
    """The two values of the start that the bench does not measure, from the transistor loop's own
    settled samples before the step (e_pre, ps): the oscillator's frequency offset at the first of
    them (ppm) and the held error at which the pump's charge a cycle is balanced (ps, the
    constant charge of the pump's offset at the lock VT, leakage on VT and the oscillator's slow
    drift). Least squares over e_pre by Gauss-Newton (differences of 5 ppm and 0.2 ps) from
    (0 ppm, the last sample); the model's dynamics (K_v, S, q(v), filter) stay the fit's.
    Returns (ppm, static_ps, largest |model - transistors| over e_pre in ps)."""
    e_pre = np.asarray(e_pre, float)
    def resid(p):
        pre, _, _ = model_response(fit, ndiv, slope_loop, vt_h, e_pre[0], p[0], p[1], len(e_pre), 0)
        return pre - e_pre
    p = np.array([0.0, e_pre[-1]])
    h = np.array([5.0, 0.2])
    for _ in range(iterations):
        r = resid(p)
        jac = np.column_stack([(resid(p + h * np.eye(2)[k]) - r) / h[k] for k in range(2)])
        dp = np.linalg.lstsq(jac, -r, rcond=None)[0]
        p = p + dp
        if abs(dp[0]) < 0.05 and abs(dp[1]) < 0.002:
            break
    return float(p[0]), float(p[1]), float(np.max(np.abs(resid(p))))


def step_error_pct(step_response_path, pull_in_path, corner, ndiv, slope_loop, vt_start,
                   pull_time, fit=None, detail=False, n_pre=N_PRE):
    """100 max |e_transistors - e_model| / 15 ps over the step response, the model fitted at the
    corner (the loop bench passes its own; model/fits/CORNER.json when fit is None) run from the
    loop run's settled state:
      step_response_path  the loop bench's step_response.txt: time after the step (s), sampled
                          error (ps), one a reference period
      pull_in_path        its pull_in.txt: time after the hand-off (s), sampled error (ps), from
                          the hand-off to the step; its last n_pre samples (the settled loop) are the
                          model's start (estimate_start)
      slope_loop          the held slope the bench divides the held voltage by (V/s)
      vt_start            VT at the first of those n_pre samples (V): the network's state there,
                          where K_v, C_vt and R_b are read
      pull_time           the step's time after the hand-off (s)
    With detail, a dict: the figure, K_v, the estimated start, the model's samples."""
    if fit is None:
        fit = blocks.committed_fit(corner)
        if fit is None:
            raise FileNotFoundError(f"no committed fit model/fits/{corner}.json")
    step = np.loadtxt(step_response_path, ndmin=2)
    pull = np.loadtxt(pull_in_path, ndmin=2)
    t_tr, e_tr = step[:, 0], step[:, 1]
    t_pre, e_pre = pull[-n_pre:, 0], pull[-n_pre:, 1]
    if len(t_tr) < 5 or len(t_pre) < n_pre:
        raise ValueError("too few samples in the step response or before the step")
    # the samples are the holds one reference period apart, the step between
    times = np.concatenate([t_pre, t_tr + pull_time])
    if np.max(np.abs(np.diff(times) / T_REF - 1)) > 0.02:
        raise ValueError("the samples are not one a reference period across the step")
    ppm, static, pre_err = estimate_start(fit, ndiv, slope_loop, vt_start, e_pre)
    pre, post, kv_used = model_response(fit, ndiv, slope_loop, vt_start, e_pre[0], ppm, static,
                                        len(e_pre), len(e_tr))
    out = {"t": t_tr, "transistors": e_tr, "t_pre": t_pre, "transistors_pre": e_pre,
           "step_error_pct": float(100 * np.max(np.abs(post - e_tr)) / (STEP * 1e12)),
           "kv_mhzv": kv_used / 1e6, "start_ppm": ppm, "start_static_ps": static,
           "pre_step_error_pct": 100 * pre_err / (STEP * 1e12), "model_pre": pre,
           "model_post": post}
    return out if detail else out["step_error_pct"]


def first_hold_te(held, f, v_first, phase_first):
    """The model's t_e of the bench's first hold: where h(t_e) = v_first, on the side of the held
    transfer's peak where the hold landed, the root nearest t_0 + phase_first (t_0 the rising
    null, phase_first the hold's time after buffer A's rising zero crossing); t_0 + phase_first
    when v_first lies beyond the table."""
    tv = 1 / f
    t_b, v_b = rising_branch(held)
    t0 = float(np.interp(0.0, v_b, t_b))
    grid = t0 + np.linspace(-tv / 2, tv / 2, 4001)
    d = np.array([held(t, f) for t in grid]) - v_first
    k = np.nonzero(np.sign(d[:-1]) != np.sign(d[1:]))[0]
    if not len(k):
        return t0 + phase_first
    roots = grid[k] - d[k] * (grid[k + 1] - grid[k]) / (d[k + 1] - d[k])
    return float(roots[np.argmin(np.abs(roots - t0 - phase_first))])


def model_pull_in(fit, ndiv, slope_loop, vt_h, v_first, phase_first, ppm_h=0.0, div_ref=0.0,
                  t_first=0.0, cycles=2000):
    """The fitted model's pull-in from the bench's hand-off: the oscillator ppm_h off N f_ref at
    VG = vt_h, the network at rest there, the first hold at the held value v_first (V) on its side
    of the peak (first_hold_te), DIV's rise div_ref after REF's (s), both pumps on with DZEN = 1,
    the pump's own q(v); `cycles` holds, the first t_first after SSEN. Returns the sampled errors
    h(t_e) / slope_loop (ps) at their times after SSEN, OUTSIDE's count, cycle slips (whole periods
    that the phase moved beyond the nearer null), the deck's settling time (measure.settled_at),
    the pull-in time to within SETTLE_PS of where it settled (measure.pull_in_time) and to within
    SETTLE_PS of its last sample (the slow tail of the loop's zero)."""
    plant, kv = model_plant(fit, ndiv, vt_h, ppm_h, fit["v_null"][ndiv])
    f = plant.bands.f(0, vt_h)
    t_e1 = first_hold_te(plant.held, f, v_first, phase_first)
    plant.theta = (t_e1 * f - f * T_REF / 2) % 1.0
    plant.div_at = plant.theta + div_ref * f
    gm31 = int(ndiv == 31)
    errs, outside, t_e = [], 0, []
    for _ in range(cycles):
        _, o = plant.step(0, 0, 1, 1, 1, gm31, ndiv)
        outside += o
        errs.append(plant.held_v / slope_loop * 1e12)
        t_e.append(plant.t_e)
    errs = np.array(errs)
    t = t_first + np.arange(cycles) * T_REF
    moved = np.unwrap(2 * np.pi * f * np.array(t_e)) / (2 * np.pi * f)
    slips = int(round(abs(moved[-1] - moved[0]) * f))
    t_set = settled_at(t, errs, 0.0)
    out = {"t": t, "errs": errs, "outside": outside, "slips": slips, "kv_mhzv": kv / 1e6,
           "t_e1": t_e1, "settled": t_set}
    out["pull_in"] = pull_in_time(t, errs, 0.0, t_set) if t_set is not None else None
    far = np.nonzero(np.abs(errs - errs[-1]) > SETTLE_PS)[0]
    out["pull_in_final"] = t[far[-1] + 1] if len(far) else t[0]
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run", help="a loop run's folder (command.log, step_response.txt, pull_in.txt)")
    ap.add_argument("--fit", help="a fit's JSON (default model/fits/CORNER.json)")
    ap.add_argument("--out", help="folder for the plot agreement.png")
    a = ap.parse_args()
    folder = pathlib.Path(a.run)
    text = (folder / "command.log").read_text()
    figs = {k: float(v) for k, v in re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", text, re.M)}
    corner, ndiv = re.search(r"corner (\S+), N (\d+)", text).groups()
    ndiv = int(ndiv)
    fit = blocks.fit_from_json(pathlib.Path(a.fit).read_text()) if a.fit else None
    pull_time = (figs["t_step_ns"] - figs["t_ss_ns"]) * 1e-9
    r = step_error_pct(folder / "step_response.txt", folder / "pull_in.txt", corner, ndiv,
                       figs["held_slope_mvps"] * 1e9, figs["vt_pre_step_v"], pull_time, fit,
                       detail=True)
    print(f"# {corner}, N = {ndiv}, {a.run}")
    for k in ("step_error_pct", "kv_mhzv", "start_ppm", "start_static_ps", "pre_step_error_pct"):
        print(f"{k} = {r[k]:.3f}")
    for t, e_t, e_m in zip(r["t"], r["transistors"], r["model_post"]):
        print(f"# {t * 1e9:7.2f} ns  transistors {e_t:7.3f} ps  model {e_m:7.3f} ps")
    if a.out:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        out = pathlib.Path(a.out)
        out.mkdir(parents=True, exist_ok=True)
        fig, ax = plt.subplots(figsize=(5, 3))
        t_pre = r["t_pre"] - pull_time
        ax.plot(t_pre * 1e9, r["transistors_pre"], "k.", label="transistors")
        ax.plot(r["t"] * 1e9, r["transistors"], "k.")
        ax.plot(t_pre * 1e9, r["model_pre"], "r-", label="model (fit's K_v)")
        ax.plot(r["t"] * 1e9, r["model_post"], "r-")
        ax.axvline(0, color="0.7", lw=0.8)
        ax.set_xlabel("time after the 15 ps reference step (ns)")
        ax.set_ylabel("sampled phase error (ps)")
        ax.set_title(f"{corner}, N = {ndiv}: step_error {r['step_error_pct']:.1f} %", fontsize=9)
        ax.legend(fontsize=8)
        fig.tight_layout()
        fig.savefig(out / "agreement.png", dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main())
