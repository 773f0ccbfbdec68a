#!/usr/bin/env python3
"""EUPSA loop bench: band table, preset, whole transistor loop, lock figures.

Run by signoff as the command bench `loop` (one corner and one N a run):
    python3 model/measure.py loop
It reads SIGNOFF_HEADER (models, corner, temperature, seed), SIGNOFF_NETLIST (the cells),
SIGNOFF_DIR (its run folder), SIGNOFF_VDD and SIGNOFF_NDIV, and prints `name = value` figures.
Outside signoff (make lock) it builds the same header for tt itself, with the cells of circuits/:
    python3 model/measure.py loop --ndiv 30 [--steps 50] [--plot docs/lock.png]

Steps, each a fresh simulation (benches share no results and keep no cache):
  1. band table: the oscillator with its bias, coil and both buffers, one instance a band,
     VT = VMID: f(band). The band is the one nearest the target f = N f_ref, as the logic's
     search picks the nearer band (DR-6).
  2. fine curve: the chosen band at several VT: the VT preset by interpolation, K_v there.
  2a. starting state (start_state): no DC operating point of the whole loop; the bias and pulser
     settled in their own deck, the oscillator's and both pumps' DC points, the rest brought up in
     a 20 ns start deck; the lock run starts from it (.ic on every node but the
     tank's, whose operating point ngspice solves with them clamped). start_check compares it with
     the whole loop's DC op where that converges (tt, ss 125 C): start_state_max_mv.
  3. lock run: the whole loop in one deck whose .control script runs the sequence (below, by
     the constants): VT held and moved twice to the target frequency by the fine curve's K_v (stops
     A and B, measured in this run), REF placed on this run's own DIV and buffer A edges at stop B
     (the first hold +-0.4 T_vco from a zero crossing, DIV where the FLL leaves it, RV-10), the
     hand-off as the logic does it with its counts shortened to one reference period (FLL with
     DZEN = 0, DZEN = 1, SSEN = 1, an OUTSIDE re-arming the latch and restarting the count: the
     logic's sequence in the deck, not the logic itself), the pull-in until the sampled error has
     settled within 2 ps, a 15 ps reference phase step, then the 500 ns frequency window.
     Figures from its waveforms: sampled phase error, fabric-clock frequency, OUTSIDE, supply
     power, the varactor levels' drift; the model comparison on its step response.
Every deck of the bench uses the same largest time step, T_vco / STEPS_PER_CYCLE, but the start
deck (nothing measured: four times it). cpu_*_minutes: each deck's ngspice CPU time (user +
system), cpu_minutes their sum: the run's cost alone on one thread (RV-7).
"""
import argparse
import os
import pathlib
import re
import resource
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
F_REF = 156.25e6            # reference, Hz
T_REF = 1.0 / F_REF         # 6.4 ns
VMID = 0.85                 # VT's preset centre, V
# The lock run, one deck whose .control script runs the sequence (ngspice stops the transient at
# each step of it, measures what has run so far, alters the bench's sources and resumes):
#   0 - T_B   a settled start: VT and C1's plate held by a bench switch, first at the fine curve's
#             preset, then moved twice by the fine curve's K_v to the target frequency (stop A: the
#             tank over one reference period of cycles from T_A0; stop B: over the period before
#             T_B0 + T_REF; whole periods, so that the reference's ripple on the crossings cancels);
#             CLR high, pumps off; REF running at the trial phase PHI0. This stands in for the band
#             search; the logic's own acquisition is the model's cold-start row.
#   T_B       REF placed on this run's own edges (RV-10): its buffered rise DIV_LEAD after DIV's rise,
#             where the FLL with DZEN = 0 leaves DIV (the fllcp bench's settle point), and its fall,
#             the hold, phase0(N) after a rising zero crossing of buffer A (+0.4 T_vco at N = 30,
#             -0.4 T_vco at N = 31: in the chip the first hold lands anywhere within half a period,
#             as the divider's delay puts it). With one delay fixing the tank against DIV, both edges
#             are met by REF's high phase, T/2 + skew with |skew| <= T_vco/2 (50 +- 1.7 % duty),
#             which stands for a divider delay that lands the hold there. Each edge from the last
#             crossing, the last DIV edge and the ref buffer's rise and fall delays, all measured in
#             this run. REF is held low from its old fall to the new phase's first rise r1: one long
#             low phase, no runt pulse.
#   r1 + 3T/4 the hand-off as the logic does it, with its counts shortened to one reference period:
#             CLR falls, FLLEN = 1 with DZEN = 0, VT released; after each period with OUTSIDE clear the
#             next step (DZEN = 1, then SSEN = 1); an OUTSIDE instead clears DZEN, re-arms the latch
#             with a 1 ns CLR pulse and restarts the count (the logic: 128 and 16 + 128 periods, a CLR
#             pulse and the count restarted). After MAX_REARMS the deck gives up: SSEN stays 0.
#   pull-in   every CHECK_PERIODS periods from T_PRESTEP after SSEN: the held values of the last
#             T_PRESTEP (read HOLD_READ after each predicted hold) settled to within SETTLE_PS, that
#             is within a band of SETTLE_PS (each within PRESTEP_PS of their mean) at the held slope;
#             OUTSIDE set, or T_PULL_MAX after SSEN unsettled, ends the run there without a step.
#             loop.locked judges the last T_SETTLE of the run again, after the step.
#   t_step    at the next quarter period after REF's rise (REF flat), its edges PHSTEP later; T_RESP
#             of it recorded; the T_FREQ frequency window T_AFTER after it, to the run's end.
T_START = 20e-9             # the start deck's length: the blocks come up around the bias, s
PHI0 = 1e-9                 # REF's first rise before the placement, s
T_A0, T_A = 6e-9, 16e-9     # stop A: frequency over one reference period from T_A0 (the tank's swing
                            # has grown by then: the osc deck reads from 4 ns), stop at T_A
T_B = PHI0 + 4.75 * T_REF   # stop B in the middle of REF's 5th low phase (31.4 ns): DIV has divided
                            # steadily for at least one period by then at every corner (ss 125 C,
                            # N = 31: its first regular period ends at 22.7 ns), checked each run
T_B0 = T_B - T_REF - 0.5e-9  # stop B's frequency: one reference period of cycles from T_B0
PHASE0_T = {30: 0.4, 31: -0.4}   # the first hold's phase after buffer A's rising zero crossing, in
                            # oscillator periods at N (RV-10: every corner runs both signs)
DIV_LEAD = 22e-12           # DIV's rise before the buffered REF's: the FLL's settle point with
                            # DZEN = 0 (fllcp bench dz0_offset_ps, -15 to -29 ps over the corners)
MAX_REARMS = 3              # OUTSIDE events the deck's sequence re-arms before it gives up
K_EDGE = 44.8               # REF = VDD/2 (1 + tanh(K (sin(2 pi f_ref (t - phi)) - c))): 10 - 90 % in
                            # 50 ps; c skews the high phase by -asin(c) / (pi f_ref)
PHSTEP = 15e-12             # reference phase step once settled (REF's edges later by this), s
HOLD_READ = 50e-12          # the held value is read this long after the buffered REF's fall, s
CHECK_PERIODS = 2           # the pull-in's settling test every 2 reference periods (12.8 ns)
T_PRESTEP = 16 * T_REF      # its window: the held values of the last 16 periods (102.4 ns) ...
PRESTEP_PS = 1.0            # ... each within 1 ps of their mean: a 2 ps band. The pull-in's slow
                            # tail (about 3 ps from +-0.4 T_vco, decaying with the loop zero's 0.5 -
                            # 0.9 us) moves it by about 0.4 ps over the window, so the test passes
                            # once the fast pull-in is over; loop.locked's 300 ns test waited about
                            # 200 ns longer for the same tail (first runs of this bench at tt)
T_PULL_MAX = 1.5e-6         # the pull-in's limit after SSEN (the committed fits pass the test 0.51 -
                            # 0.62 us after SSEN from +-0.4 T_vco at the five corners), s
T_RESP = 100e-9             # the step response recorded for the model comparison, s
N_PRE = 16                  # the settled samples before the step the comparison starts from
T_AFTER = 150e-9            # from the step to the frequency window: the step's response out of
                            # the window (tt, N = 30 / 31: -4.4 / -7.8 ppm with the window 100 ns
                            # after the step, +0.1 / -3.2 with 150 ns)
T_FREQ = 500e-9             # the frequency row's window: the last 500 ns
T_STOP = T_B + 4 * T_REF + T_PULL_MAX + T_REF + T_AFTER + T_FREQ   # the transient's bound; the
                            # deck's sequence ends it earlier: T_AFTER + T_FREQ after the step
T_SETTLE = 300e-9           # lock is judged on the sampled error over the last 300 ns
SETTLE_PS = 2.0             # loop.locked: sampled phase error settles within 2 ps
FREQ_PPM = 20.0             # and the fabric clock is within 20 ppm, and OUTSIDE is clear at the end
STEPS_PER_CYCLE = 25        # largest time step = T_vco / 25 in every deck of this bench (band
                            # table, fine curve, lock run), so the preset is the loop's own; a run
                            # at 50 steps a cycle (--steps 50) is compared in the README. The run's
                            # cost is set by its points: about 7 - 17 ms a point (about 600 fets)
CELLS = ["bias", "vco", "coil", "cml_buf_a", "cml_buf_b", "sampler", "pulser", "sscp",
         "div23_cml", "div23_tspc", "cml2cmos", "cml2cmos_div", "div4_cml", "ref_buf", "tspc_div2",
         "pfd_dz", "fll_cp", "lpf", "fabric_gate", "vpre"]


# ---------------------------------------------------------------- waveform arithmetic

def crossings(t, v, level=0.0, rising=True):
    """Times where v crosses level (rising or falling), linearly interpolated between points."""
    t = np.asarray(t, float)
    v = np.asarray(v, float) - level
    if rising:
        idx = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        idx = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    frac = v[idx] / (v[idx] - v[idx + 1])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def frequency(times):
    """Mean frequency from successive crossing times: f = (n - 1) / (t_last - t_first)."""
    times = np.asarray(times, float)
    if len(times) < 2:
        raise ValueError("fewer than two crossings: no frequency")
    return (len(times) - 1) / (times[-1] - times[0])


def sample_at(t, v, instants):
    """v at each instant, linearly interpolated (the held value read after each hold edge)."""
    return np.interp(instants, t, v)


def phase0(ndiv):
    """The first hold's phase after buffer A's rising zero crossing (s): PHASE0_T[N] T_vco."""
    return PHASE0_T[ndiv] / (ndiv * F_REF)


def whole_period_frequency(zc, t0, n_cycles):
    """Mean frequency over n_cycles whole cycles from the first crossing after t0:
    f = n / (z_n - z_0). With n = N cycles a reference period (or a multiple), both ends sit at the
    same point of the reference cycle, so a ripple at f_ref on the crossings cancels."""
    zc = np.asarray(zc, float)
    k = int(np.searchsorted(zc, t0))
    if k + n_cycles >= len(zc):
        raise ValueError("fewer crossings than the window's cycles")
    return n_cycles / (zc[k + n_cycles] - zc[k])


def settled_at(t_hold, err_ps, t_from, t_until=None, check=CHECK_PERIODS * T_REF,
               window=T_PRESTEP, limit=PRESTEP_PS):
    """The deck's pull-in test on a record of sampled errors: the first check time t_c (t_from +
    window, then every `check`) at which the samples of (t_c - window, t_c] depart from their mean
    by at most limit (a band of 2 limit); None when no check up to t_until (the record's last
    sample unless given) passes."""
    t_hold = np.asarray(t_hold, float)
    err_ps = np.asarray(err_ps, float)
    t_until = t_hold[-1] if t_until is None else t_until
    t_c = t_from + window
    while t_c <= t_until + 1e-15:
        last = err_ps[(t_hold > t_c - window) & (t_hold <= t_c)]
        if len(last) >= 10 and np.max(np.abs(last - np.mean(last))) <= limit:
            return t_c
        t_c += check
    return None


def pull_in_time(t_hold, err_ps, t_from, t_to, window=T_PRESTEP, limit=SETTLE_PS):
    """Pull-in time to within limit: from t_from to the first sample after which every sample up
    to t_to lies within limit of the mean over the last `window` before t_to (where it settled)."""
    t_hold = np.asarray(t_hold, float)
    err_ps = np.asarray(err_ps, float)
    keep = (t_hold >= t_from) & (t_hold < t_to)
    t, e = t_hold[keep], err_ps[keep]
    final = np.mean(e[t >= t_to - window])
    out = np.nonzero(np.abs(e - final) > limit)[0]
    k = out[-1] + 1 if len(out) else 0
    if k >= len(t):
        raise ValueError("the samples never come within the limit of where they settled")
    return t[k] - t_from


def choose_band(freqs, f_target):
    """The band whose frequency at VT = VMID lies nearest the target (the nearer band, DR-6)."""
    freqs = np.asarray(freqs, float)
    return int(np.argmin(np.abs(freqs - f_target)))


def preset_vt(vts, freqs, f_target):
    """VT that gives f_target on the measured fine curve, by linear interpolation (f monotonic
    in VT); clipped to the measured range. Also |K_v| (Hz/V) at that VT from the nearest pair."""
    vts = np.asarray(vts, float)
    freqs = np.asarray(freqs, float)
    order = np.argsort(freqs)
    vt = float(np.interp(f_target, freqs[order], vts[order]))
    i = int(np.clip(np.searchsorted(vts, vt), 1, len(vts) - 1))
    kv = abs((freqs[i] - freqs[i - 1]) / (vts[i] - vts[i - 1]))
    return vt, kv


def lock_figures(t_hold, err_ps, clk_edges, f_target_clk, t_end, outside_end, t_ss):
    """Figures of the lock run.
    err_ps: sampled phase error (ps) at each hold instant t_hold.
    settle_ps: largest departure of err_ps from its mean over the last T_SETTLE.
    freq_error_ppm: |f_clk - f_target| / f_target over the last T_FREQ from clk_edges.
    locked: 1 when settle_ps <= SETTLE_PS, freq_error_ppm <= FREQ_PPM and OUTSIDE is clear at
    the end (outside_end = 0: it never set after the hand-off began, being a latch); t_ss, when
    SSEN rose, must lie before the frequency window."""
    if t_end < T_FREQ + t_ss:
        raise ValueError("run shorter than the frequency window")
    t_hold = np.asarray(t_hold, float)
    err_ps = np.asarray(err_ps, float)
    last = err_ps[t_hold >= t_end - T_SETTLE]
    if len(last) < 10:
        raise ValueError("too few samples in the settling window")
    mean = float(np.mean(last))
    settle = float(np.max(np.abs(last - mean)))
    edges = np.asarray(clk_edges, float)
    edges = edges[edges >= t_end - T_FREQ]
    f_clk = frequency(edges)
    ppm = abs(f_clk - f_target_clk) / f_target_clk * 1e6
    locked = int(settle <= SETTLE_PS and ppm <= FREQ_PPM and not outside_end)
    return {"locked": locked, "settle_ps": settle, "static_error_ps": mean,
            "freq_error_ppm": ppm, "f_clk_mhz": f_clk / 1e6}


def read_events(path):
    """The lock deck's events.txt: `name = value` lines written by its .control script (seconds,
    hertz, volts); every stop's values must be there, else the deck did not run its sequence."""
    ev = {}
    for line in pathlib.Path(path).read_text().splitlines():
        if "=" in line:
            key, val = line.split("=", 1)
            try:
                ev.setdefault(key.strip(), float(val))
            except ValueError:
                raise RuntimeError(f"{path}: unparsed line {line!r}")
        elif line.strip():
            raise RuntimeError(f"{path}: unparsed line {line!r}")
    for key in ("fa", "vt1", "fb", "vt2", "zl", "d1", "d0", "bdf", "bdr", "eps", "skew", "phi",
                "r1", "t_fll", "rearms", "end_state", "t_end"):
        if key not in ev:
            raise RuntimeError(f"{path}: the lock deck's sequence wrote no {key}")
    return ev


def read_wrdata(path):
    """ngspice wrdata: pairs of columns (time, value) per vector; returns time and the values."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[0] < 2:
        raise RuntimeError(f"{path}: no waveform")
    t = data[:, 0]
    return t, [data[:, k] for k in range(1, data.shape[1], 2)]


# ---------------------------------------------------------------- simulation plumbing

class Run:
    """Where and how this run simulates: header, cells, folder, corner."""

    def __init__(self, ndiv, steps=STEPS_PER_CYCLE, sub=None):
        self.ndiv = ndiv
        self.steps = steps
        self.cpu = {}                     # ngspice CPU seconds by deck name
        # largest time step: T_vco / steps at the target frequency, rounded down to 0.01 ps
        self.t_step = np.floor(1.0 / (ndiv * F_REF * steps) * 1e14) / 1e14
        self.dir = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "loop" / f"n{ndiv}")
        if sub:                           # a run of its own inside the bench's folder
            self.dir = self.dir / sub
        self.dir.mkdir(parents=True, exist_ok=True)
        self.vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
        self.corner = os.environ.get("SIGNOFF_CORNER", "tt_27C_1v80")
        if os.environ.get("SIGNOFF_HEADER"):
            self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.cells = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        else:
            pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
            self.header = (f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
                           ".temp 27\n.param vdd=1.8\n")
            self.cells = self._cells()
        # the same ngspice settings in every deck: one thread, the kit's compatibility mode
        (self.dir / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")

    @staticmethod
    def _cells():
        """Outside signoff: every cell's netlist from circuits/."""
        return "\n".join((ROOT / "circuits" / f"{cell}.spice").read_text() for cell in CELLS)

    def run_deck(self, name, body):
        """Write and run one deck; (return code, log)."""
        deck = self.dir / f"{name}.sp"
        deck.write_text(f"* EUPSA loop bench: {name}\n{self.header}\n{self.cells}\n"
                        f".include {ROOT}/circuits/eupsa_pll.spice\n{body}\n.end\n")
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=self.dir,
                              capture_output=True, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        # CPU time of this deck's ngspice (user + system): the run's cost alone on one thread
        cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        self.cpu[name] = self.cpu.get(name, 0.0) + cpu
        log = proc.stdout + proc.stderr
        (self.dir / f"{name}.log").write_text(log)
        return proc.returncode, log

    def ngspice(self, name, body):
        """Run one deck; fail loudly on any ngspice error."""
        code, log = self.run_deck(name, body)
        bad = [l for l in log.splitlines()
               if l.lower().startswith("error") or "fatal" in l.lower() or "timestep too small" in l
               or "Transient op started" in l]
        if code != 0 or bad:
            sys.stdout.write(log[-3000:])
            raise RuntimeError(f"ngspice failed in {name}: {bad[:3]}")


def bits(value, width):
    return [(value >> k) & 1 for k in reversed(range(width))]


def osc_instance(tag, band, vt, vdd):
    """One oscillator with its own bias, coil and both buffers (their real loads on the tank)."""
    b3, b2, b1, b0 = (vdd * b for b in bits(band, 4))
    return f"""
vb{tag} b{tag}3 0 {b3}
vc{tag} b{tag}2 0 {b2}
vd{tag} b{tag}1 0 {b1}
ve{tag} b{tag}0 0 {b0}
vt{tag} vt{tag} 0 {vt}
xbias{tag} vdd 0 vdd g1{tag} g2{tag} g3{tag} g4{tag} r1{tag} r2{tag} r3{tag} r4{tag} r5{tag} r6{tag} r7{tag} vmid{tag} s1{tag} s2{tag} s3{tag} bias
xvco{tag} vdd 0 tp{tag} tn{tag} vt{tag} b{tag}3 b{tag}2 b{tag}1 b{tag}0 g3{tag} s1{tag} s2{tag} s3{tag} 0 vco
xcoil{tag} tp{tag} tn{tag} 0 coil
xba{tag} vdd 0 tp{tag} tn{tag} ap{tag} an{tag} r1{tag} cml_buf_a
xbb{tag} vdd 0 tp{tag} tn{tag} bp{tag} bn{tag} r2{tag} cml_buf_b
* wire load on the buffers' outputs, and the bias outputs this deck leaves unused into diodes
cwa{tag} ap{tag} an{tag} 30f
cwb{tag} bp{tag} bn{tag} 30f
"""


def unused_bias_loads(tag):
    out = []
    for k, node in enumerate(["g1", "g2", "g4", "r3", "r4", "r5", "r6", "r7"]):
        out.append(f"xdl{tag}{k} {node}{tag} {node}{tag} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58")
    return "\n".join(out)


def osc_frequencies(run, name, points, t_stop=10e-9, t_meas=4e-9):
    """Frequency, differential amplitude and common mode of the oscillator (with its bias, coil
    and buffers) at each (band, VT) point: one instance, its band and VT sources altered between
    transients (the loop bench and the model bench use this one deck)."""
    body = [f"vdd vdd 0 {run.vdd}", osc_instance(0, 0, VMID, run.vdd), unused_bias_loads(0),
            "ikick0 tp0 tn0 PULSE(0 2m 0 20p 20p 100p 1)",
            ".options method=trap klu", ".control", "set num_threads=1"]
    for k, (band, vt) in enumerate(points):
        for src, bit in zip(["vb0", "vc0", "vd0", "ve0"], bits(band, 4)):
            body.append(f"alter {src} dc = {run.vdd * bit}")
        body += [f"alter vt0 dc = {vt}",
                 f"tran {run.t_step} {t_stop} 0 {run.t_step}",
                 f"wrdata {name}_{k}.txt v(tp0)-v(tn0) v(tp0)+v(tn0)",
                 "destroy all"]
    body.append(".endc")
    run.ngspice(name, "\n".join(body))
    freqs, amps, cms = [], [], []
    for k in range(len(points)):
        t, (vd, vs) = read_wrdata(run.dir / f"{name}_{k}.txt")
        keep = t >= t_meas
        freqs.append(frequency(crossings(t[keep], vd[keep])))
        amps.append(0.5 * (np.max(vd[keep]) - np.min(vd[keep])))
        cms.append(0.5 * np.mean(vs[keep]))
    return np.array(freqs), np.array(amps), np.array(cms)


BIAS_PORTS = {"g1": "igm1", "g2": "igm2", "g3": "igm3", "g4": "igm4", "vmid": "vmid",
              "s1": "vs1", "s2": "vs2", "s3": "vs3", **{f"r{k}": f"ivr{k}" for k in range(1, 8)}}


def settled_state(run, t_stop=600e-9):
    """The bias's and the pulser's settled state: this deck (bias, ref_buf and pulser at the
    corner, the bias's other outputs into diode loads) run to t_stop; its last node voltages, named
    as in the loop (the bias's internal nodes and outputs, the pulser's loop nodes VC and A).
    The pulser's width loop settles in 0.17 - 0.43 us from its start-up state (pulser bench), the
    bias's own start-up takes 15 ns at ff -40 C, VMID (Thevenin 22 kOhm into the replica's gate)
    about 20 ns and VS1..VS3 (10 pF in the vco, 76 kOhm ladder) 0.76 us: all longer than the
    lock run's start, so the loop decks start from these values (start_state)."""
    body = [f"vdd vdd 0 {run.vdd}",
            f"vref refin 0 PULSE(0 {run.vdd} 1n 50p 50p {T_REF / 2 - 50e-12} {T_REF})",
            "xbias vdd 0 vdd g1 g2 g3 g4 r1 r2 r3 r4 r5 r6 r7 vmid s1 s2 s3 bias",
            "xrefb vdd 0 refin rclk rclkb rclkbe ref_buf",
            "xpul vdd 0 rclk pulse g2 pulser",
            "cpl pulse 0 10f",
            ".options method=trap klu",
            ".control", "set num_threads=1", "set filetype=ascii",
            f"tran 20p {t_stop} {t_stop - 60e-12:.6e} 20p",
            "write settled.raw", ".endc"]
    for k, node in enumerate(["g1", "g3", "g4", "r1", "r2", "r3", "r4", "r5", "r6", "r7"]):
        body.append(f"xdl{k} {node} {node} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58")
    run.ngspice("pulser", "\n".join(body))
    names, (kinds, values) = read_raw_last(run.dir / "settled.raw")
    state = {}
    for name, kind, value in zip(names, kinds, values):
        name = name[2:-1] if name.startswith("v(") else name
        if kind != "voltage" or "#" in name:
            continue
        if name.startswith("xbias.") or name in ("xpul.vc", "xpul.a", "xpul.t"):
            state["xpll." + name] = value
        elif name in BIAS_PORTS:
            state["xpll." + BIAS_PORTS[name]] = value
    for node in ("xpll.xpul.vc", "xpll.xpul.a", "xpll.vmid", "xpll.vs1", "xpll.xbias.vp"):
        if node not in state:
            raise RuntimeError(f"the pulser deck wrote no {node}")
    return state


def read_raw_last(path):
    """An ascii ngspice raw file: variable names, their kinds and the last point's values."""
    text = path.read_text().splitlines()
    nvar = int(next(l for l in text if l.startswith("No. Variables:")).split(":")[1])
    k = text.index("Variables:")
    names, kinds = [], []
    for line in text[k + 1:k + 1 + nvar]:
        words = line.split()
        names.append(words[1])
        kinds.append(words[2])
    words = " ".join(text[text.index("Values:") + 1:]).split()
    npts = len(words) // (nvar + 1)
    if npts < 1:
        raise RuntimeError(f"{path}: no values")
    last = words[(npts - 1) * (nvar + 1) + 1:npts * (nvar + 1)]
    return names, (kinds, [float(w) for w in last])


def loop_deck(run, band, vt0, state, kv=None, s_held=None, start=False, dcop=None,
              top="eupsa_pll", osc=None, ph0=None, cycles=None):
    """The whole loop: eupsa_pll with the band, N, VT's initial condition and REF.
    The lock run (start False): from state (.ic on every node but the tank's: the operating point
    is solved with them clamped, so the devices' internal nodes start consistent) with VT and C1's
    plate at vt0, the tank from a kick; its .control script runs the sequence of the module's
    header (stops A and B, the hand-off, the pull-in, the phase step), with kv the fine curve's
    |K_v| (Hz/V) for VT's two moves and s_held the held slope (V/s) for the pull-in's test; it
    writes wave.txt and events.txt (each step's time and measurement).
    start: the start deck instead (start_state): state holds the supplies and control levels and
    the bias's and the pulser's settled nodes, REF stays low, no kick, and the deck writes its
    last time points. dcop (with start: the .nodeset hints): the whole loop's DC operating point
    under the start deck's holds instead (start_check), written to dcop.raw.
    top: eupsa_pll (the whole transistor loop) or settle_pll (the settling run: the oscillator and
    the dividers behavioural, osc the osc_bhv cell that settle_osc wrote). ph0: the first hold's
    phase after buffer A's rising crossing (s; phase0(N) unless given). cycles: the ten-cycle run
    (lock_control)."""
    n = run.ndiv
    p = bits(n - 16, 4)                   # P3 P2 P1 P0
    vdd = run.vdd
    half = vdd / 2
    gm31 = vdd if n == 31 else 0
    lines = [f"vdd vdd 0 {vdd}"]
    if top == "settle_pll":
        lines += [f".include {ROOT}/benches/settle_pll.spice", osc]
    if start:
        lines.append("vref refin 0 0")
    else:
        lines += [
            "* REF: VDD/2 (1 + tanh(K (sin(2 pi f_ref (t - phi - dph)) - c))), held low before the time",
            "* TG; phi, c (the high phase's skew) and TG are set by the .control script at stop B, the",
            "* step's time TST once the pull-in has settled (times in ns, as volts)",
            f"vphi phi 0 {PHI0 * 1e9:g}",
            "vcdu cdu 0 0",
            "vtg tg 0 0",
            "vtst tst 0 1e6",
            f"bdph dph 0 v = {PHSTEP * 1e9:g}*u(time - v(tst)*1e-9)",
            f"bref refin 0 v = {half:g}*(1 + tanh({K_EDGE:g}*(sin({2 * np.pi * F_REF:.10g}*(time - "
            "(v(phi) + v(dph))*1e-9)) - v(cdu))))*u(time - v(tg)*1e-9)"]
    for name, val in zip(["b3", "b2", "b1", "b0"], bits(band, 4)):
        lines.append(f"v{name} {name} 0 {vdd * val}")
    for name, val in zip(["p3", "p2", "p1", "p0"], p):
        lines.append(f"v{name} {name} 0 {vdd * val}")
    lines += [f"ven en 0 {vdd}",
              "* the hand-off's controls, set by the .control script (the logic's outputs)",
              "vssen ssen 0 0", "vfllen fllen 0 0", "vdzen dzen 0 0",
              f"vgm31 gm31 0 {gm31}", "vpreset preset 0 0",
              "* CLR holds OUTSIDE clear while the chain starts; from the hand-off OUTSIDE is watched",
              f"vclr clr 0 {vdd}",
              "* FABRIC_EN at 1 from the start: the logic raises it in LOCKED, which this run's window stands for",
              f"vfen fen 0 {vdd}",
              "xpll vdd 0 refin clk en b3 b2 b1 b0 p3 p2 p1 p0 fllen dzen ssen gm31 preset clr fen "
              f"outside clkl div2 {top}",
              "* fabric clock load (the specification's 200 fF)",
              "cload clk 0 200f",
              "* the starting state, VT and C1's plate at the preset: in the start deck .ic with uic;",
              "* in the lock deck .ic on every node but the tank's, whose operating point ngspice then",
              "* solves with those nodes clamped (the devices' internal body nodes, which no .ic reaches,",
              "* start consistent: with uic they start at 0 V and kick every pfet's drain and source)"]
    ic = {**state, "xpll.vt": vt0, "xpll.xlpf.n1": vt0, "vhold": vt0}
    if top == "settle_pll":
        # the behavioural cell's state: its phase and the varactor branch's node; the nodes its
        # sources drive, and the band, N and FABRIC_EN inputs it leaves unconnected, take no .ic
        ic = {k: v for k, v in ic.items() if not k.startswith("xpll.xosc.")
              and k not in ("xpll.div", "clk", "fen", "b3", "b2", "b1", "b0", "p3", "p2", "p1", "p0")}
        if start:
            ic.update({"xpll.xosc.ph": 0.0, "xpll.xosc.vg": vt0})
        else:
            ic.update({k: state[k] for k in ("xpll.xosc.ph", "xpll.xosc.vg")})
    if not start:
        ic = {k: v for k, v in ic.items() if k not in ("xpll.tp", "xpll.tn", "xpll.xcoil.nm")}
    words = [f"v({k})={v:.6g}" for k, v in ic.items()]
    if dcop is None:
        lines += [".ic " + " ".join(words[k:k + 6]) for k in range(0, len(words), 6)]
    lines += ["* the bench's hold: VT and C1's plate tied to the preset until the hand-off (a settled start)",
              f"vhold vhold 0 {vt0:.4f}",
              "vhctl hctl 0 1",
              "shold1 vhold xpll.vt hctl 0 swhold",
              "shold2 vhold xpll.xlpf.n1 hctl 0 swhold",
              ".model swhold sw(vt=0.5 vh=0.1 ron=10 roff=1e12)"]
    if start:
        lines += ["* the tank held at rest (a bench switch across it): it starts in the lock deck from",
                  "* its kick, and its swing does not push charge into VS1..VS3 here",
                  "stank xpll.tp xpll.tn hctl 0 swhold",
                  "* the pulser's width loop held at its settled VC and A (REF is low here: left free it",
                  "* drifts, A from 0.18 to 0.04 V in 20 ns at tt)",
                  f"vpvc pvc 0 {state['xpll.xpul.vc']:.6g}", f"vpa pa 0 {state['xpll.xpul.a']:.6g}",
                  "spvc pvc xpll.xpul.vc hctl 0 swhold", "spa pa xpll.xpul.a hctl 0 swhold"]
        if dcop is not None:
            lines += [f".options method=trap klu {OP_SETTING}", dcop, """
.control
set num_threads=1
set filetype=ascii
* ngspice's transient operating point bounded to 2 ns (the bench then reports no DC op)
optran 1 1 1 10p 2n 0
op
write dcop.raw
.endc
"""]
            return "\n".join(lines)
        lines += [".options method=trap klu", f"""
.control
set num_threads=1
set filetype=ascii
* the blocks come up around the started bias; nothing is measured on the way, so the step is
* four times the bench's; the last points written
tran {4 * run.t_step:.4e} {T_START} {T_START - 12 * run.t_step:.6e} {4 * run.t_step:.4e} uic
write start.raw
rusage all
.endc
"""]
        return "\n".join(lines)
    if top == "eupsa_pll":
        lines += ["* a 0.2 pC differential kick starts the tank (an .ic on the tank hangs this ngspice)",
                  "ikick xpll.tp xpll.tn PULSE(0 2m 0 20p 20p 100p 1)"]
    lines.append(".options method=trap klu")
    saved = [term for vec in wave_vectors(top) for term in re.findall(r"[vi]\([^)]*\)", vec)]
    lines.append(".save " + " ".join(saved))
    lines.append(lock_control(run, vt0, kv, s_held, top, ph0, cycles))
    return "\n".join(lines)


# the lock deck's waveforms, in wave.txt's order (read back in main); the last two are the
# varactor slices' levels (eupsa_pll) or the behavioural cell's phase and varactor node (settle_pll)
WAVE_VECTORS = ["v(xpll.vt)", "v(xpll.sp)-v(xpll.sn)", "v(xpll.rclk)", "v(clk)", "i(vdd)",
                "v(xpll.ap)-v(xpll.an)", "v(xpll.div)", "v(outside)", "v(ssen)", "v(refin)",
                "v(xpll.tp)-v(xpll.tn)", "v(xpll.xvco.vs1x)", "v(xpll.xvco.vs3x)"]


def wave_vectors(top):
    if top == "settle_pll":
        return WAVE_VECTORS[:-2] + ["v(xpll.xosc.ph)", "v(xpll.xosc.vg)"]
    return WAVE_VECTORS


def lock_control(run, vt0, kv, s_held, top="eupsa_pll", ph0=None, cycles=None):
    """The lock deck's .control script: the sequence of the module's header. Every time it uses is
    measured in this run (ngspice `meas` on the transient so far at each stop); events.txt gets
    each measurement and each step's time (s), which the bench reads back. kv: the fine curve's
    |K_v| (Hz/V) for VT's two moves; s_held: the held transfer's slope (V/s) for the pull-in's test.
    ph0: the first hold's phase after buffer A's rising crossing (s), phase0(N) unless given.
    cycles (the ten-cycle run, started in lock): no pull-in test; the step at the first quarter
    period after REF's rise 2 periods after SSEN, the run's end `cycles` periods after SSEN."""
    ph0 = phase0(run.ndiv) if ph0 is None else ph0
    vdd, half, T = run.vdd, run.vdd / 2, T_REF
    n = run.ndiv
    f_t = n * F_REF
    za = "v(xpll.ap)=v(xpll.an)"          # buffer A's zero crossing (the placement's)
    zt = "v(xpll.tp)=v(xpll.tn)"          # the tank's (its frequency, over whole reference periods)
    t_stop = T_STOP + 20 * T              # the bound, with room for the hand-off's re-arms

    def step_at_tc(indent):
        """The reference step at the first quarter period after REF's rise at or after tc."""
        return "".join(f"{indent}{line}\n" for line in [
            f"let kst = ceil((tc - r1 - {T / 4:.8e})/{T:.8e})",
            f"let qtst = r1 + kst*{T:.8e} + {T / 4:.8e}",
            "let tstn = qtst*1e9",
            "alter vtst dc = tstn",
            'echo "t_step = $&qtst" >> events.txt'])
    step = step_at_tc("    ")
    ten = ""
    if cycles is not None:
        # the ten-cycle run: no pull-in test; the step 2 periods after SSEN, the end cycles after
        ten = (f"if st = 3\n  let tc = tss + {2 * T:.8e}\n  let endst = 1\n"
               '  echo "t_check = $&tc" >> events.txt\n' + step_at_tc("  ")
               + f"  let tend = tss + {cycles * T:.8e}\n  stop when time > $&tend\n  resume\n"
               "  let st = 5\nend\n")
    return f"""
.control
set num_threads=1
* from the built state: its operating point with every node but the tank's clamped by .ic
* (ngspice's transient operating point bounded to 2 ns: the bench fails if it starts)
optran 1 1 1 10p 2n 0
* ---- stop A: the tank at the fine curve's preset, N cycles (one reference period) from T_A0; VT
*      moved by the fine curve's K_v to the target frequency (f falls as VT rises)
stop when time > {T_A:.6e}
tran {run.t_step} {t_stop:.6e} 0 {run.t_step}
delete all
meas tran za1 WHEN {zt} RISE=1 TD={T_A0:.6e}
meas tran za2 WHEN {zt} RISE={n + 1} TD={T_A0:.6e}
let fa = {n}/(za2 - za1)
let vt1 = {vt0:.6f} + (fa - {f_t:.8e})/{kv:.6e}
alter vhold dc = vt1
echo "fa = $&fa" > events.txt
echo "vt1 = $&vt1" >> events.txt
* ---- stop B: the tank's frequency again over one reference period (VT's second move), then REF
*      placed on this run's edges: the last rising zero crossing zl of buffer A, DIV's last rise d1
*      (and the one before, d0), the ref buffer's fall and rise delays bdf, bdr; the buffered REF
*      rises rb = DIV_LEAD after a DIV rise and falls (the hold) eps from half a period later, on a
*      crossing plus phase0(N): its high phase is T/2 + skew; phi = REF's new phase
stop when time > {T_B:.6e}
resume
delete all
meas tran zb1 WHEN {zt} RISE=1 TD={T_B0:.6e}
meas tran zb2 WHEN {zt} RISE={n + 1} TD={T_B0:.6e}
meas tran zl WHEN {za} RISE=LAST
meas tran d1 WHEN v(xpll.div)={half:g} RISE=LAST
let tdp = d1 - {T + 1e-9:.6e}
meas tran d0 WHEN v(xpll.div)={half:g} RISE=1 TD=$&tdp
meas tran rf WHEN v(refin)={half:g} FALL=LAST
meas tran cf WHEN v(xpll.rclk)={half:g} FALL=LAST
meas tran rr WHEN v(refin)={half:g} RISE=LAST
meas tran cr WHEN v(xpll.rclk)={half:g} RISE=LAST
let fb = {n}/(zb2 - zb1)
let vt2 = vt1 + (fb - {f_t:.8e})/{kv:.6e}
alter vhold dc = vt2
let bdf = cf - rf
let bdr = cr - rr
let tv = {1 / f_t:.8e}
let rb = d1 + {DIV_LEAD:.4e}
let x = zl + {ph0:.6e} - rb - {T / 2:.8e}
let eps = x - tv*floor(x/tv + 0.5)
let skew = eps + bdr - bdf
let cdu = -sin({np.pi * F_REF:.10e}*skew)
alter vcdu dc = cdu
let rs = rb - bdr
let qphi = rs + skew/2
let qphi = qphi - {T:.8e}*floor(qphi/{T:.8e})
let q0 = qphi - skew/2
let r1 = q0 + {T:.8e}*ceil(({T_B:.8e} - q0)/{T:.8e})
let phin = qphi*1e9
alter vphi dc = phin
let gate = (r1 - {T / 4:.8e})*1e9
alter vtg dc = gate
let hf0 = rb + {T / 2:.8e} + eps
echo "fb = $&fb" >> events.txt
echo "vt2 = $&vt2" >> events.txt
echo "zl = $&zl" >> events.txt
echo "d1 = $&d1" >> events.txt
echo "d0 = $&d0" >> events.txt
echo "bdf = $&bdf" >> events.txt
echo "bdr = $&bdr" >> events.txt
echo "eps = $&eps" >> events.txt
echo "skew = $&skew" >> events.txt
echo "phi = $&qphi" >> events.txt
echo "r1 = $&r1" >> events.txt
* ---- the hand-off: CLR falls, FLLEN = 1 with DZEN = 0, VT released; then a step each period
*      with OUTSIDE clear (DZEN = 1, then SSEN = 1); an OUTSIDE clears DZEN, re-arms the latch and
*      restarts the count
let tnext = r1 + {0.75 * T:.8e}
stop when time > $&tnext
resume
delete all
alter vclr dc = 0
alter vfllen dc = {vdd:g}
alter vhctl dc = 0
echo "t_fll = $&tnext" >> events.txt
let tchk = tnext + 1e-9
let tnext = tnext + {T:.8e}
let st = 1
let rearms = 0
let tss = 0
while st < 3
  stop when time > $&tnext
  resume
  delete all
  meas tran om MAX v(outside) FROM=$&tchk TO=$&tnext
  if om > {half:g}
    let rearms = rearms + 1
    echo "t_rearm = $&tnext" >> events.txt
    alter vdzen dc = 0
    alter vclr dc = {vdd:g}
    let tclr = tnext + 1e-9
    stop when time > $&tclr
    resume
    delete all
    alter vclr dc = 0
    let tchk = tclr + 1e-9
    let tnext = tnext + {T:.8e}
    let st = 1
    if rearms > {MAX_REARMS}
      let st = 4
    end
  else
    if st = 1
      alter vdzen dc = {vdd:g}
      echo "t_dz = $&tnext" >> events.txt
      let st = 2
    else
      alter vssen dc = {vdd:g}
      echo "t_ss = $&tnext" >> events.txt
      let tss = tnext
      let st = 3
    end
    let tchk = tnext
    let tnext = tnext + {T:.8e}
  end
end
echo "rearms = $&rearms" >> events.txt
* ---- the pull-in: every {CHECK_PERIODS} periods from T_PRESTEP after SSEN, the held values read
*      HOLD_READ after each hold of the last T_PRESTEP: settled (1) when they depart from their mean
*      by at most PRESTEP_PS at the held slope (a band of SETTLE_PS); OUTSIDE set (2), T_PULL_MAX
*      passed (3) or a failed measure (5) end the run with no step
let endst = 0
let tend = tnext
{ten}if st = 3
  let tc = tss + {T_PRESTEP:.6e}
  let lim = {PRESTEP_PS * 1e-12 * s_held:.6e}
  while endst = 0
    stop when time > $&tc
    resume
    delete all
    let om = 99
    meas tran om MAX v(outside) FROM=$&tss TO=$&tc
    let hd = v(xpll.sp) - v(xpll.sn)
    let k = ceil((tc - {T_PRESTEP:.6e} - hf0 - {HOLD_READ:.4e})/{T:.8e})
    let kl = floor((tc - hf0 - {HOLD_READ:.4e})/{T:.8e})
    let nh = 0
    let hsum = 0
    let hmax = -10
    let hmin = 10
    let bad = 0
    while k <= kl
      let th = hf0 + k*{T:.8e} + {HOLD_READ:.4e}
      let hk = 99
      meas tran hk FIND hd AT=$&th
      if hk = 99
        let bad = 1
      end
      let hsum = hsum + hk
      if hk > hmax
        let hmax = hk
      end
      if hk < hmin
        let hmin = hk
      end
      let nh = nh + 1
      let k = k + 1
    end
    let hm = hsum/nh
    let dev = hmax - hm
    if hm - hmin > dev
      let dev = hm - hmin
    end
    if om = 99 | bad = 1 | nh < 10
      let endst = 5
    else
      if om > {half:g}
        let endst = 2
      else
        if dev <= lim
          let endst = 1
        else
          if tc > tss + {T_PULL_MAX:.6e}
            let endst = 3
          else
            let tc = tc + {CHECK_PERIODS * T:.8e}
          end
        end
      end
    end
  end
  let tend = tc
  echo "t_check = $&tc" >> events.txt
  if endst = 1
*   ---- the step at the next quarter period after REF's rise (REF flat), then its response and
*        the frequency window to the run's end
{step}    let tend = qtst + {T_AFTER + T_FREQ:.6e}
    stop when time > $&tend
    resume
  end
end
echo "end_state = $&endst" >> events.txt
echo "t_end = $&tend" >> events.txt
wrdata wave.txt {' '.join(wave_vectors(top))}
rusage all
.endc
"""


def vco_dc_state(run, band, vt0):
    """The oscillator's DC operating point in the band at vt0: the band table's instance (bias,
    vco, coil, both buffers; its DC point converges at every corner) solved by `op`; its nodes
    renamed to the loop's. The vco's slow nodes (the tail mirror's gate on 0.8 pF, its V_GS/R
    loop, the bank's off level VM on 0.2 pF through 200 kOhm: tens of ns) start the loop there."""
    body = [f"vdd vdd 0 {run.vdd}", osc_instance(0, band, vt0, run.vdd), unused_bias_loads(0),
            ".options method=trap klu", ".control", "set num_threads=1", "set filetype=ascii",
            "op", "write vcodc.raw", ".endc"]
    run.ngspice("vcodc", "\n".join(body))
    names, (kinds, values) = read_raw_last(run.dir / "vcodc.raw")
    rename = {"xvco0.": "xpll.xvco.", "xba0.": "xpll.xbufa.", "xbb0.": "xpll.xbufb.",
              "xcoil0.": "xpll.xcoil."}
    ports = {"tp0": "xpll.tp", "tn0": "xpll.tn", "ap0": "xpll.ap", "an0": "xpll.an",
             "bp0": "xpll.bp", "bn0": "xpll.bn"}
    state = {}
    for name, kind, value in zip(names, kinds, values):
        name = name[2:-1] if name.startswith("v(") else name
        if kind != "voltage" or "#" in name:
            continue
        for old, new in rename.items():
            if name.startswith(old):
                state[new + name[len(old):]] = value
        if name in ports:
            state[ports[name]] = value
    if "xpll.xvco.pb" not in state:
        raise RuntimeError("the oscillator's DC point wrote no xvco.pb")
    return state


def settle_osc(fine_vt, fine_f, amp, cm, r_b, c_vt, ndiv, vdd):
    """settle_pll's behavioural cell (osc_bhv) from this run's own measurements at the corner:
        f(VG)    the lock band's fine curve (piecewise linear through the measured points, the end
                 segments carried on), VG the varactor branch's node behind R_b and C_vt (vtload)
        ph       the phase beyond f0 t in cycles: d ph / dt = f(VG) - f0, f0 = N f_ref
        TP - TN  amp sin(2 pi (f0 t + ph)) about cm: a sine at the fine curve's amplitude
        DIV      VDD/2 (1 + tanh(K sin(2 pi (f0 t + ph) / N))): rises as the tank's phase passes a
                 whole multiple of N cycles (the /N chain with no delay), REF's 50 ps edges
        CLK      the same at N = 4 (the /4 output path), 30 ps edges."""
    f0 = ndiv * F_REF
    vts = np.asarray(fine_vt, float)
    df = np.asarray(fine_f, float) - f0
    lo = df[0] - (df[1] - df[0]) / (vts[1] - vts[0]) * (vts[0] + 1.0)
    hi = df[-1] + (df[-1] - df[-2]) / (vts[-1] - vts[-2]) * (3.0 - vts[-1])
    pts = [(-1.0, lo), *zip(vts, df), (3.0, hi)]
    pwl = ", ".join(f"{v:.4f}, {d * 1e-9:.9e}" for v, d in pts)
    arg = f"6.283185307179586*({f0:.10e}*time + v(ph))"
    k_clk = 2.2 / (30e-12 * 2 * np.pi * f0 / 4)
    return f"""
.subckt osc_bhv TP TN VT DIV CLK VSS
* the varactor branch seen at VT (this run's vtload deck): R_b into C_vt
rvb VT vg {r_b:.1f}
cvg vg VSS {c_vt:.4e}
* the phase beyond f0 t, in cycles: 1 nF integrating (f(VG) - f0) nA
bph VSS ph i = pwl(v(vg), {pwl})
cph ph VSS 1n
* the tank at the fine curve's amplitude and common mode, through 10 ohm (buffer A's gates load it)
btp tps VSS v = {cm:.5f} + {amp / 2:.5f}*sin({arg})
btn tns VSS v = {cm:.5f} - {amp / 2:.5f}*sin({arg})
rtp tps TP 10
rtn tns TN 10
* /N and /4
bdiv DIV VSS v = {vdd / 2:g}*(1 + tanh({K_EDGE:g}*sin({arg}/{ndiv})))
bclk CLK VSS v = {vdd / 2:g}*(1 + tanh({k_clk:.3f}*sin({arg}/4)))
.ends osc_bhv
"""


def start_state(run, band, vt0, settled, top="eupsa_pll", osc=None):
    """The loop decks' starting state. The whole loop's DC operating point is not solved: gmin
    and source stepping fail on it at ff -40 C (the matrix goes singular; the free-running CML
    dividers and the converter's high-gain trip points), and ngspice's transient fallback left
    the bias in its start-up (a pre-run of the loop then read a K_v of 3682 MHz/V). Instead each part comes
    from where it converges: the bias's and the pulser's settled nodes (settled_state), the
    oscillator's and its buffers' DC point (vco_dc_state), the sources' levels; every other node
    starts at zero (uic) in the start deck (loop_deck with start), which runs T_START while the
    dividers, sampler, pumps and filter come up around them, the tank held at rest and the
    pulser's VC and A held at their settled values (its width loop drifts while REF is low: A fell
    from 0.18 to 0.04 V at tt, and the loop then pulled in with a slow tail). Returns its last
    node voltages (device-internal nodes left out), with VMID and VS1..VS3 (20 ns, 0.76 us) put
    back at their settled values and both pumps' nodes from their own DC points (block_dc_state,
    their ports at the start deck's last levels: the sscp's mirror line pb and the fll_cp's DM sat
    15 - 25 mV and 65 - 112 mV from the whole loop's DC op after the start deck at tt and ss 125 C);
    the bias must still be at its settled state, else the run fails."""
    n = run.ndiv
    levels = {"vdd": run.vdd, "en": run.vdd, "clr": run.vdd, "gm31": run.vdd if n == 31 else 0.0,
              "refin": 0.0, "ssen": 0.0, "fllen": 0.0, "dzen": 0.0, "preset": 0.0}
    for name, val in zip(["b3", "b2", "b1", "b0", "p3", "p2", "p1", "p0"],
                         bits(band, 4) + bits(n - 16, 4)):
        levels[name] = run.vdd * val
    vco_dc = vco_dc_state(run, band, vt0)
    if top == "settle_pll":                # buffer A's DC point alone: the rest is behavioural
        vco_dc = {k: v for k, v in vco_dc.items()
                  if k.startswith("xpll.xbufa.") or k in ("xpll.ap", "xpll.an")}
    run.ngspice("start", loop_deck(run, band, vt0, {**levels, **vco_dc, **settled},
                                   start=True, top=top, osc=osc))
    names, (kinds, values) = read_raw_last(run.dir / "start.raw")
    state = {}
    for name, kind, value in zip(names, kinds, values):
        name = name[2:-1] if name.startswith("v(") else name
        if kind == "voltage" and "#" not in name and name not in ("hctl", "pvc", "pa"):
            state[name] = value     # hctl: a switch's control alone, no matrix element for .ic;
                                    # pvc, pa: the start deck's holds on the pulser
    for node in ("xpll.xbias.vp", "xpll.xbias.vn", "xpll.vmid", "xpll.vs2"):   # not its loads
        if abs(state.get(node, 99) - settled[node]) > 0.02:
            raise RuntimeError(f"the bias left its settled state in the start deck: {node} "
                               f"{state.get(node)} V against {settled[node]:.4f} V")
    for node in ("xpll.vmid", "xpll.vs1", "xpll.vs2", "xpll.vs3", "xpll.xpul.vc", "xpll.xpul.a",
                 "xpll.xpul.t"):
        state[node] = settled[node]       # the slow nodes (20 ns, 0.76 us; the pulser's width
                                          # loop, held at its settled state in the start deck, and
                                          # its threshold T: 100 fF on 38 kOhm, 8 mV short at ss)
    # the pumps' own DC points, their ports at the start deck's last levels (their mirror lines and
    # dummy nodes settle over tens of ns or, the fll_cp's off, on leakage alone)
    for cell, inst, ports in PUMP_PORTS:
        state.update(block_dc_state(run, cell, inst, ports, state))
    return state


# the pumps' ports as nets of the loop (their order in the subcircuit)
PUMP_PORTS = [("fll_cp", "xfcp", ["vdd", "0", "xpll.up", "xpll.dn", "fllen", "xpll.vt", "xpll.ivr7"]),
              ("sscp", "xcp", ["vdd", "0", "xpll.sp", "xpll.sn", "xpll.pulse", "ssen", "gm31",
                               "xpll.vt", "xpll.igm1"])]


def block_dc_state(run, cell, inst, ports, state):
    """One block's DC operating point with each port held by a source at its level in state (as
    the oscillator's, vco_dc_state; the whole loop's DC op setting, OP_SETTING, so that a node left
    to leakage, such as the fll_cp's DM while FLLEN = 0, takes the value the whole loop's op gives
    it); its internal nodes renamed to the loop's (xpll.INST.node)."""
    lines, pins = [], []
    for k, net in enumerate(ports):
        if net == "0":
            pins.append("0")
            continue
        lines.append(f"vp{k} p{k} 0 {state[net]:.6g}")
        pins.append(f"p{k}")
    body = lines + [f"x1 {' '.join(pins)} {cell}", f".options klu {OP_SETTING}", ".control",
                    "set num_threads=1", "set filetype=ascii", "optran 1 1 1 10p 2n 0", "op",
                    f"write {inst}dc.raw", ".endc"]
    run.ngspice(f"{inst}dc", "\n".join(body))
    names, (kinds, values) = read_raw_last(run.dir / f"{inst}dc.raw")
    out = {}
    for name, kind, value in zip(names, kinds, values):
        name = name[2:-1] if name.startswith("v(") else name
        if kind == "voltage" and "#" not in name and name.startswith("x1."):
            out[f"xpll.{inst}.{name[3:]}"] = value
    if not out:
        raise RuntimeError(f"the {cell} DC point wrote no internal node")
    return out


# The old bench's operating-point setting (before the built start): gmin = 1e-10 with 50 gmin steps
# and 300 iterations; the whole loop's DC op converges with it at tt and ss 125 C, not at ff -40 C.
OP_SETTING = "gmin=1e-10 gminsteps=50 itl1=300"


def slow_node(name):
    """"slow": a node where a start state holds charge that the running loop does not reset within
    a few reference cycles: the bias and its outputs to the analog blocks, the vco (VS1..VS3 on
    10 pF), the filter, the pulser's width loop (VC, A, its threshold T), the sscp's bias and VD
    buffer (VD on 0.45 pF), the fll_cp's mirror lines and DM (1 pF), the pfd's VREF and ramps.
    "chain": the divider chain's bias nodes, which follow the chain's own activity: the CML cells'
    bias lines and references (200 fF on a diode, ns) and the chain converter's AC-coupled
    self-bias (100 kOhm x 250 fF = 25 ns). With the tank at rest the CML dividers run free (their
    clock pairs balanced), so in the start deck these nodes sit where the free-running chain puts
    them, and in the DC op where its metastable balanced point does; in the loop decks they settle
    to the clocked chain's levels from either. None: the latches and logic (the DC op leaves them
    at mid-rail), the sampler's hold nodes and the sscp's input pair (resampled every reference
    period), the fll_cp's followers (off while FLLEN = 0)."""
    part = name.split(".")
    if len(part) < 2 or part[0] != "xpll":
        return None
    if len(part) == 2:
        if part[1] in ("vt", "vmid", "vs1", "vs2", "vs3", "igm1", "igm2", "igm3", "igm4", "ivr1",
                       "ivr7"):
            return "slow"
        return "chain" if part[1] in ("ivr2", "ivr3", "ivr4", "ivr5", "ivr6") else None
    block, rest = part[1], ".".join(part[2:])
    if (block in ("xbias", "xvco", "xlpf")
            or (block == "xpul" and rest in ("vc", "a", "t"))
            or (block == "xcp" and rest in ("pb", "vd", "n1", "m1", "tn", "tp", "o", "x"))
            or (block == "xfcp" and rest in ("dm", "ns", "ps", "ng", "pg"))
            or (block == "xpfd" and rest in ("vref", "cu", "cd", "tpu", "tpd"))):
        return "slow"
    if ((block == "xc2c" and rest in ("a", "a2", "xrn.rb", "xrp.rb"))
            or (block in ("xd0", "xd1") and rest in ("ib", "vref", "ndio"))
            or (block == "xd4" and rest == "vc") or (block == "xout" and rest in ("na", "nc"))):
        return "chain"
    return None


def converter_hint(run):
    """The chain converter's DC levels, solved alone at the corner, as .nodeset hints for the whole
    loop's DC op (the old bench's route: without them gmin and source stepping failed at most
    corners). Its levels do not depend on its inputs (AC-coupled)."""
    body = "\n".join([f"vdd vdd 0 {run.vdd}", f"vip inp 0 {run.vdd - 0.3}", f"vin inn 0 {run.vdd - 0.3}",
                      "x1 vdd 0 inp inn out ib cml2cmos_div", "rib ib 0 30k",
                      f".options {OP_SETTING}", ".control", "set num_threads=1", "op",
                      "print v(x1.a) v(x1.oa) v(x1.a2) v(x1.oa2) v(out)", ".endc"])
    run.ngspice("converter", body)
    vals = {}
    for line in (run.dir / "converter.log").read_text().splitlines():
        for node in ("x1.a", "x1.oa", "x1.a2", "x1.oa2", "out"):
            if line.strip().startswith(f"v({node}) ="):
                vals[node] = float(line.split("=")[1])
    if len(vals) != 5:
        raise RuntimeError("the converter's operating point printed no levels")
    return (f".nodeset v(xpll.xc2c.a)={vals['x1.a']:.4f} v(xpll.xc2c.oa)={vals['x1.oa']:.4f} "
            f"v(xpll.xc2c.a2)={vals['x1.a2']:.4f} v(xpll.xc2c.oa2)={vals['x1.oa2']:.4f} "
            f"v(xpll.ck2)={vals['out']:.4f}")


def start_check(run, band, vt0, settled, state):
    """The built start state against the whole loop's DC operating point under the same holds (VT
    and C1's plate at vt0, the pulser's VC and A at their settled values, the tank at rest, REF low,
    both pumps off), on the slow nodes and on the chain's bias nodes (slow_node): for each kind
    the largest difference (V), its node and how many nodes were compared; None where the DC op
    does not converge by gmin or source stepping (ff -40 C), and then no figure is printed."""
    hold = {k: settled[k] for k in ("xpll.xpul.vc", "xpll.xpul.a")}
    (run.dir / "dcop.raw").unlink(missing_ok=True)
    code, log = run.run_deck("dcop", loop_deck(run, band, vt0, hold, start=True,
                                               dcop=converter_hint(run)))
    if code != 0 or "Transient op started" in log or not (run.dir / "dcop.raw").exists():
        return None
    names, (kinds, values) = read_raw_last(run.dir / "dcop.raw")
    diffs = {"slow": [], "chain": []}
    for name, kind, value in zip(names, kinds, values):
        name = name[2:-1] if name.startswith("v(") else name
        if kind == "voltage" and slow_node(name) and name in state:
            diffs[slow_node(name)].append((abs(state[name] - value), name))
    if not diffs["slow"] or not diffs["chain"]:
        raise RuntimeError("the DC op and the built state share no slow node")
    return {k: (*max(v), len(v)) for k, v in diffs.items()}


WHOLE = ("tt_27C_1v80", 30)  # the whole transistor run's corner and N (the main job, make lock); at
                             # the other corners and N the two runs (the settling run, ten cycles)
TEN_CYCLES = 10              # the transistor run started in lock: reference periods after SSEN


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("what", choices=["loop", "model"])
    ap.add_argument("--ndiv", type=int, default=int(float(os.environ.get("SIGNOFF_NDIV", "30"))))
    ap.add_argument("--steps", type=int, default=STEPS_PER_CYCLE,
                    help="largest time step as steps a cycle (the comparison run uses 50)")
    ap.add_argument("--plot", help="write the lock plot here as well")
    args = ap.parse_args()
    start = time.time()
    run = Run(args.ndiv, args.steps)
    if args.what == "model":
        return model_bench(run, start)
    # EUPSA_LOOP=whole (make lock-corners) or two chooses the runs at any corner and N, also
    # under signoff sim; unset, the whole run at WHOLE and the two runs elsewhere
    mode = os.environ.get("EUPSA_LOOP", "")
    if mode not in ("", "whole", "two"):
        raise SystemExit(f"EUPSA_LOOP={mode}: whole or two")
    whole = mode == "whole" or (mode == "" and (run.corner, args.ndiv) == WHOLE)
    f_target = args.ndiv * F_REF
    print(f"# loop bench, corner {run.corner}, N {args.ndiv}, folder {run.dir}")
    if whole:
        print("# run: the whole transistor loop from the preset state to lock, the step and the "
              "frequency window (lock/)")
    else:
        print("# runs: the settling run (settle/: the oscillator and the dividers behavioural, fitted "
              "to this run's own oscillator decks; every other block on transistors) gives locked, "
              "freq_error_ppm, step_error_pct and the pull-in figures; the ten-cycle run (ten/: the "
              "whole loop on transistors started in lock) gives the tr_ figures and power_mw")
    print(f"steps_per_cycle = {1 / (f_target * run.t_step):.1f}")

    # 1. this run's own block measurements (model/blocks.py, as the model bench): the band table,
    #    the fine curves, the held slope and the model comparison's fit (RV-16: no committed result)
    import blocks
    fit = blocks.fit_model(run, (args.ndiv,))
    # kept in the run folder for model/agreement.py --fit (the comparison's plot, sample by sample)
    (run.dir / "fit.json").write_text(blocks.fit_json(fit))
    for b, f in enumerate(fit["bands"]["f_mid"]):
        print(f"band_{b:02d}_ghz = {f / 1e9:.5f}")
    band = choose_band(fit["bands"]["f_mid"], f_target)
    fine = fit["bands"]["fine"][args.ndiv]
    if fine["band"] != band:
        raise RuntimeError(f"the fit's fine curve is of band {fine['band']}, not {band}")
    vt0, kv = preset_vt(blocks.FINE_VT, fine["f"], f_target)
    s_held = float(fit["slope"][args.ndiv])
    print(f"band = {band}")
    print(f"vt_preset_v = {vt0:.4f}")
    print(f"kv_mhzv = {kv / 1e6:.2f}")
    print(f"held_slope_mvps = {s_held * 1e-9:.3f}")
    settled = settled_state(run)
    print(f"pulser_vc_v = {settled['xpll.xpul.vc']:.4f}")

    if whole:
        # 2. the starting state, checked against the whole loop's DC op where that converges
        state = start_state(run, band, vt0, settled)
        print(f"start_tank_mv = {abs(state['xpll.tp'] - state['xpll.tn']) * 1e3:.2f}")
        check = start_check(run, band, vt0, settled, state)
        if check is None:
            print("# start_state_max_mv: the whole loop's DC operating point did not converge here")
        else:
            print(f"start_state_max_mv = {check['slow'][0] * 1e3:.2f}")
            print(f"# start_state_max_node = {check['slow'][1]} (of {check['slow'][2]} slow nodes)")
            print(f"start_state_chain_max_mv = {check['chain'][0] * 1e3:.2f}")
            print(f"# start_state_chain_max_node = {check['chain'][1]} (of {check['chain'][2]} nodes)")
        # 3. the lock run
        lock_run(run, "eupsa_pll", band, vt0, kv, s_held, fit, state, args.plot)
    else:
        # 2. the settling run: settle_pll, its oscillator fitted to this run's decks at the lock VT
        vl = fit["vtload"]
        amp = float(np.interp(vt0, blocks.FINE_VT, fine["amp"]))
        cm = float(np.interp(vt0, blocks.FINE_VT, fine["cm"]))
        osc = settle_osc(blocks.FINE_VT, fine["f"], amp, cm, float(np.interp(vt0, vl["vt"], vl["r_b"])),
                         float(np.interp(vt0, vl["vt"], vl["c_vt"])), args.ndiv, run.vdd)
        print(f"settle_amp_v = {amp:.4f}")
        print(f"settle_cm_v = {cm:.4f}")
        rs = Run(args.ndiv, args.steps, sub="settle")
        state = start_state(rs, band, vt0, settled, "settle_pll", osc)
        lock = lock_run(rs, "settle_pll", band, vt0, kv, s_held, fit, state, args.plot, osc=osc)
        # 3. ten reference cycles on transistors, started in lock: the hold at the settling run's
        #    lock phase, the step 2 periods after SSEN
        rt = Run(args.ndiv, args.steps, sub="ten")
        state = start_state(rt, band, vt0, settled)
        ph0 = lock.get("lock_phase", 0.0)
        print(f"tr_start_phase_ps = {ph0 * 1e12:.2f}")
        ten_cycles(rt, band, vt0, kv, s_held, fit, state, ph0)
        for sub in (rs, rt):
            for name, sec in sub.cpu.items():
                run.cpu[f"{sub.dir.name}_{name}"] = sec
    for name, sec in run.cpu.items():
        print(f"cpu_{name}_minutes = {sec / 60:.2f}")
    print(f"cpu_minutes = {sum(run.cpu.values()) / 60:.2f}")
    print(f"run_minutes = {(time.time() - start) / 60:.2f}")
    return 0


def lock_run(run, top, band, vt0, kv, s_held, fit, state, plot=None, osc=None):
    """The lock run (one deck, its sequence in lock_control) of top from state, and its figures:
    the hand-off, the pull-in, loop.locked's test, the frequency window, the model comparison on the
    step response (this run's fit), and, for the whole transistor loop, the supply power and the
    varactor levels' drift. Returns {"lock_phase": the holds' phase after buffer A's rising crossing
    over the last T_SETTLE (s)} when the run stepped."""
    import agreement
    n = run.ndiv
    f_target = n * F_REF
    t0 = time.time()
    run.ngspice("lock", loop_deck(run, band, vt0, state, kv=kv, s_held=s_held, top=top, osc=osc))
    lock_minutes = (time.time() - t0) / 60
    ev = read_events(run.dir / "events.txt")
    (t, (vt, vs, ref, clk, idd, va, div, outside, ssen, refin, tank, w1, w2)
     ) = read_wrdata(run.dir / "wave.txt")
    half = run.vdd / 2
    print(f"freq_error_a_ppm = {(ev['fa'] - f_target) / f_target * 1e6:.1f}")
    print(f"freq_error_b_ppm = {(ev['fb'] - f_target) / f_target * 1e6:.1f}")
    print(f"vt_move_a_v = {ev['vt1']:.4f}")
    print(f"vt_move_b_v = {ev['vt2']:.4f}")
    # DIV must have divided steadily before the placement: its last period is N oscillator periods
    div_ppm = ((ev["d1"] - ev["d0"]) * ev["fb"] / n - 1) * 1e6
    print(f"div_period_error_ppm = {div_ppm:.1f}")
    if abs(div_ppm) > 5000:
        raise RuntimeError(f"DIV's last period before the placement is {div_ppm:.0f} ppm off N "
                           "oscillator periods: the divider had not settled at stop B")
    print(f"ref_buffer_fall_delay_ps = {ev['bdf'] * 1e12:.1f}")
    print(f"ref_buffer_rise_delay_ps = {ev['bdr'] * 1e12:.1f}")
    print(f"ref_high_skew_ps = {ev['skew'] * 1e12:.1f}")
    print(f"handoff_rearms = {int(ev['rearms'])}")
    end = int(ev["end_state"])
    if end == 0 or "t_ss" not in ev:
        raise RuntimeError(f"the hand-off gave up after {int(ev['rearms'])} OUTSIDE events: no SSEN")
    if end == 5:
        raise RuntimeError("a measure of the deck's pull-in test failed (events.txt t_check)")
    t_ss = ev["t_ss"]
    print(f"t_fll_ns = {ev['t_fll'] * 1e9:.3f}")
    print(f"t_ss_ns = {t_ss * 1e9:.3f}")
    # buffer A's continuous slope at its rising zero crossings before the placement (printed beside
    # the held slope; RV-2: it is not the held transfer's)
    zc = crossings(t, va, 0.0)
    near_b = zc[(zc > T_B0) & (zc < T_B)]
    slope_a = float(np.median(np.interp(near_b + 1e-12, t, va) - np.interp(near_b - 1e-12, t, va))) / 2e-12
    print(f"bufa_slope_mvps = {slope_a * 1e-9:.3f}")
    edges = crossings(t, ref, half, rising=False)
    edges = edges[edges + HOLD_READ > t_ss]
    holds = edges + HOLD_READ                       # read after the hold has settled
    held = sample_at(t, vs, holds)
    err_ps = held / s_held * 1e12
    # the first hold after SSEN: its held value and its phase after buffer A's rising zero crossing
    # (wrapped to +-T_vco/2), the hand-off's frequency from the tank over two whole reference
    # periods before SSEN, VT there, and DIV against REF at the first reference edge after SSEN
    # (the PFD's view: both buffered)
    tv = 1 / f_target
    x = edges[0] - zc[zc < edges[0]][-1]
    phase_first = x - tv * np.round(x / tv)
    f_handoff = whole_period_frequency(crossings(t, tank, 0.0), t_ss - 2 * T_REF, 2 * n)
    ppm_handoff = (f_handoff - f_target) / f_target * 1e6
    r_rise = crossings(t, ref, half)
    d_rise = crossings(t, div, half)
    r_first = r_rise[r_rise > t_ss][0]
    div_ref = d_rise[np.argmin(np.abs(d_rise - r_first))] - r_first
    vt_handoff = float(np.interp(t_ss, t, vt))
    print(f"first_held_mv = {held[0] * 1e3:.2f}")
    print(f"first_hold_phase_ps = {phase_first * 1e12:.2f}")
    print(f"# first hold's target phase0 = {phase0(n) * 1e12:.2f} ps (at the placement)")
    print(f"div_minus_ref_ps = {div_ref * 1e12:.1f}")
    print(f"vt_handoff_v = {vt_handoff:.4f}")
    print(f"freq_error_handoff_ppm = {ppm_handoff:.1f}")
    # the fitted model's pull-in from the same start (printed, not a row)
    try:
        mp = agreement.model_pull_in(fit, n, s_held, vt_handoff, held[0], phase_first,
                                     ppm_handoff, div_ref, holds[0] - t_ss)
        if mp["settled"] is None:
            print("# model_pull_in_ns: the model did not settle within 2000 periods")
        else:
            print(f"model_settled_ns = {mp['settled'] * 1e9:.1f}")
            print(f"model_pull_in_ns = {mp['pull_in'] * 1e9:.1f}")
        print(f"model_pull_in_final_ns = {mp['pull_in_final'] * 1e9:.1f}")
        print(f"model_outside_periods = {mp['outside']}")
        print(f"model_cycle_slips = {mp['slips']}")
    except Exception as e:
        print(f"# model_pull_in_ns: the model's pull-in did not run: {type(e).__name__}: {e}")
    outside_end = int(outside[-1] > half)
    out = {}
    if end != 1:
        # the pull-in set OUTSIDE (2) or did not settle by T_PULL_MAX (3): no step, not locked
        why = {2: "OUTSIDE set during the pull-in", 3: "not settled within 2 ps by T_PULL_MAX"}[end]
        print(f"# the lock run ended at {ev['t_end'] * 1e9:.1f} ns without the step: {why}")
        print("locked = 0")
        print(f"outside_final = {outside_end}")
        t_step = None
    else:
        t_step = ev["t_step"]
        print(f"t_step_ns = {t_step * 1e9:.3f}")
        print(f"settled_ns = {(ev['t_check'] - t_ss) * 1e9:.1f}")
        print(f"pull_in_ns = {pull_in_time(holds, err_ps, t_ss, t_step) * 1e9:.1f}")
        clk_edges = crossings(t, clk, half)
        fig = lock_figures(holds, err_ps, clk_edges, f_target / 4, t[-1], outside_end, t_ss)
        window = t >= t[-1] - T_FREQ
        print(f"locked = {fig['locked']}")
        print(f"freq_error_ppm = {fig['freq_error_ppm']:.3f}")
        print(f"settle_ps = {fig['settle_ps']:.3f}")
        print(f"static_error_ps = {fig['static_error_ps']:.3f}")
        print(f"static_held_mv = {fig['static_error_ps'] * s_held * 1e-9:.2f}")
        print(f"fabric_clock_mhz = {fig['f_clk_mhz']:.4f}")
        print(f"outside_final = {outside_end}")
        print(f"vt_final_v = {np.mean(vt[window]):.4f}")
        # the holds' phase after buffer A's rising crossing over the judged window (the ten-cycle
        # run's start)
        last = edges[edges >= t[-1] - T_SETTLE]
        ph = np.array([e - zc[zc < e][-1] for e in last])
        out["lock_phase"] = float(np.mean(ph - tv * np.round(ph / tv)))
        print(f"lock_hold_phase_ps = {out['lock_phase'] * 1e12:.2f}")
        if top == "eupsa_pll":
            power = -np.trapezoid(idd[window], t[window]) / (t[window][-1] - t[window][0]) * run.vdd
            print(f"power_mw = {power * 1e3:.2f}")
            # the varactor levels' drift over the judged 300 ns: each level's mean over the last
            # reference period less its mean over the period that ends T_SETTLE earlier (RV-11)
            for name, v in (("vs1x", w1), ("vs3x", w2)):
                late = t >= t[-1] - T_REF
                early = (t >= t[-1] - T_SETTLE - T_REF) & (t < t[-1] - T_SETTLE)
                drift = np.trapezoid(v[late], t[late]) / np.ptp(t[late]) - \
                    np.trapezoid(v[early], t[early]) / np.ptp(t[early])
                print(f"{name}_drift_mv = {drift * 1e3:.2f}")
        # the step response: sampled phase error from the reference phase step on (the model's
        # comparison reads this file), and the samples from the hand-off to the step (whose last
        # N_PRE, the settled loop, are the model's start)
        after = (holds >= t_step) & (holds <= t_step + T_RESP)
        np.savetxt(run.dir / "step_response.txt",
                   np.column_stack([holds[after] - t_step, err_ps[after]]),
                   header="time after the 15 ps reference phase step (s), sampled phase error (ps)")
        before = holds < t_step
        np.savetxt(run.dir / "pull_in.txt", np.column_stack([holds[before] - t_ss, err_ps[before]]),
                   header="time after the hand-off (s), sampled phase error (ps), to the phase step")
        vt_pre = float(np.interp(holds[before][-N_PRE], t, vt))
        print(f"vt_pre_step_v = {vt_pre:.4f}")
        # the model comparison (model/agreement.py, row model_agreement): this run's own fit run
        # through the same schedule from the settled loop; no figure when it cannot run
        try:
            agree = agreement.step_error_pct(run.dir / "step_response.txt", run.dir / "pull_in.txt",
                                             run.corner, n, s_held, vt_pre, t_step - t_ss,
                                             fit=fit, detail=True)
            print(f"step_error_pct = {agree['step_error_pct']:.2f}")
            print(f"model_kv_mhzv = {agree['kv_mhzv']:.2f}")
            print(f"model_start_ppm = {agree['start_ppm']:.1f}")
            print(f"model_start_static_ps = {agree['start_static_ps']:.3f}")
            print(f"model_pre_step_error_pct = {agree['pre_step_error_pct']:.2f}")
        except Exception as e:                      # the row model_agreement then has no figure
            print(f"# step_error_pct: the model comparison did not run: {type(e).__name__}: {e}")
        print(f"step_peak_error_ps = {np.max(np.abs(err_ps[after])):.3f}")
        if top == "eupsa_pll":                      # the divider's count and the first corrections
            first_corrections(t, vt, vs, ref, div, tank, t_ss, t_step, s_held, fit, n, half)
    print(f"lock_run_ns = {t[-1] * 1e9:.1f}")
    print(f"lock_run_minutes = {lock_minutes:.2f}")

    from plot_lock import plot_lock
    what = "whole transistor loop" if top == "eupsa_pll" else "settling run"
    title = f"loop bench, {run.corner}, N = {n}, {what}"
    marks = {"SSEN": t_ss, **({"step": t_step} if t_step else {})}
    plot_lock(run.dir / "lock.png", t, vt, held, holds, err_ps, title, marks)
    if plot:
        plot_lock(pathlib.Path(plot), t, vt, held, holds, err_ps, title, marks)
    return out


def first_corrections(t, vt, vs, ref, div, tank, t_ss, t_step, s_held, fit, n, half):
    """The tr_ figures of a transistor run with a reference phase step at t_step: the divider's
    count (DIV's last period over the tank's period, rounded, against N), the held value's
    change at the first hold after the step, and the pump's VT jump after each of the first three
    holds after it less the mean jump of the two holds before it (the corrections: with REF later
    both must be positive, the loop's negative feedback); tr_corrections_right counts the three
    corrections of the right sign, 0 when the held value moved the wrong way."""
    # DIV's last period in the tank's periods over it (their median), rounded: DIV's rise can lie
    # within a picosecond of a tank crossing (ff -40 C, N = 30: 0.13 and 1.25 ps in a whole run of
    # make lock-corners), where counting the crossings between two rises read 29 and 31 in turn
    d_rise = crossings(t, div, half)
    zt = crossings(t, tank, 0.0)
    inside = zt[(zt > d_rise[-2]) & (zt <= d_rise[-1])]
    if len(inside) < 3:
        raise RuntimeError("too few tank crossings in DIV's last period")
    ratio = (d_rise[-1] - d_rise[-2]) / float(np.median(np.diff(inside)))
    count = int(round(ratio))
    print(f"tr_div_ratio = {ratio:.4f}")
    print(f"tr_div_count = {count}")
    print(f"tr_div_count_error = {abs(count - n)}")
    holds = crossings(t, ref, half, rising=False)
    holds = holds[holds > t_ss - T_REF]
    held = sample_at(t, vs, holds + HOLD_READ)
    pre, post = holds < t_step, holds >= t_step
    if pre.sum() < 2 or post.sum() < 4:
        raise RuntimeError("too few holds about the step for the first corrections")
    # VT's jump over each hold's pump pulse: VT after the pulse less VT at the hold
    after_pulse = fit["pulser"]["delay"] + fit["pulser"]["tau"] + 0.3e-9
    jump = sample_at(t, vt, holds + after_pulse) - sample_at(t, vt, holds)
    base_held = float(np.mean(held[pre][-2:]))
    base_jump = float(np.mean(jump[pre][-2:]))
    d_held = held[post][0] - base_held
    corr = jump[post][:3] - base_jump
    print(f"tr_held_before_mv = {base_held * 1e3:.2f}")
    print(f"tr_step_held_change_mv = {d_held * 1e3:.2f}")
    print(f"# the step's held change at the held slope: {PHSTEP * s_held * 1e3:.2f} mV")
    for k, c in enumerate(corr):
        print(f"tr_correction_{k + 1}_mv = {c * 1e3:.3f}")
    print(f"tr_corrections_right = {int(d_held > 0) * int(np.sum(corr > 0))}")


def ten_cycles(run, band, vt0, kv, s_held, fit, state, ph0):
    """TEN_CYCLES reference periods of the whole transistor loop after SSEN, started in lock (VT
    moved to the target at stops A and B, the first hold at ph0 after buffer A's rising crossing,
    the hand-off in one period a step), a PHSTEP reference phase step 2 periods after SSEN. Prints
    (tr_ figures): the divider's count (DIV's last period over the tank's period, rounded, against
    N), the held value's change at the first hold after the step, the pump's VT jump after
    each of the first three holds after it less the jump before the step (the corrections: both
    must be positive for a later REF, the loop's negative feedback), and the supply power over the
    ten periods (first_corrections)."""
    n = run.ndiv
    half = run.vdd / 2
    run.ngspice("lock", loop_deck(run, band, vt0, state, kv=kv, s_held=s_held, ph0=ph0,
                                  cycles=TEN_CYCLES))
    ev = read_events(run.dir / "events.txt")
    if int(ev["end_state"]) != 1 or "t_step" not in ev:
        raise RuntimeError("the ten-cycle run did not reach its step (events.txt end_state)")
    (t, (vt, vs, ref, clk, idd, va, div, outside, ssen, refin, tank, w1, w2)
     ) = read_wrdata(run.dir / "wave.txt")
    t_ss, t_step = ev["t_ss"], ev["t_step"]
    first_corrections(t, vt, vs, ref, div, tank, t_ss, t_step, s_held, fit, n, half)
    print(f"tr_outside_final = {int(outside[-1] > half)}")
    window = t >= t_ss
    power = -np.trapezoid(idd[window], t[window]) / (t[window][-1] - t[window][0]) * run.vdd
    print(f"power_mw = {power * 1e3:.2f}")
    print(f"tr_run_ns = {t[-1] * 1e9:.1f}")


def model_bench(run, start):
    """The model bench: every block measured in its own deck at this corner (model/blocks.py), the
    z-domain loop fitted to them (model/loop.py) and its figures printed; then the logic
    (eupsa_ctrl in Icarus, cocotb) runs against the plant fitted here: the cold start through the
    band search at N = 30 and 31 (lock_time_us, the larger) and the DR-6 band-edge test, whose
    references beyond both end bands must raise the out-of-band flag (oob_flag = 1 when it passes).
    Last, its cost in CPU minutes (user + system): cpu_<deck>_minutes each deck's ngspice,
    cpu_minutes their sum, cpu_logic_minutes the logic's tests, cpu_python_minutes this script,
    cpu_total_minutes all of it (RV-19 asks at most 6 a corner)."""
    import pickle
    import blocks
    fit = blocks.fit_model(run)
    figs = blocks.model_figures(run, fit)
    for name, value in figs.items():
        print(f"{name} = {value:.6g}")
    fit_path = run.dir / "fit.pkl"                  # the logic's tests read the pickle
    fit_path.write_bytes(pickle.dumps(fit))
    # the fit as JSON (model/fits/update.py commits it as model/fits/CORNER.json, the drift row's
    # reference; the loop bench measures its own) and its drift from the committed copy
    (run.dir / "fit.json").write_text(blocks.fit_json(fit))
    committed = blocks.committed_fit(run.corner)
    if committed is None:                           # no figure: the drift row fails
        print(f"# fit_drift_pct: no committed fit model/fits/{run.corner}.json")
    else:
        drift, name, fresh, old = blocks.fit_drift(fit, committed)
        print(f"fit_drift_pct = {drift:.3f}")
        print(f"# fit drift largest in {name}: {fresh:.6g} now, {old:.6g} committed")
    cases = ["cold_start_n30", "cold_start_n31", "dr6_band_edge"]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    proc = subprocess.run([sys.executable, str(ROOT / "logic" / "run_tests.py"), "--only", "tests",
                           "--cases", ",".join(cases), "--fit", str(fit_path),
                           "--out", str(run.dir / "logic")], capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    logic_cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    (run.dir / "logic.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        sys.stdout.write(proc.stdout[-2000:] + proc.stderr[-2000:])
        raise RuntimeError("the logic's tests with the fitted plant could not run")
    got = {}
    for line in proc.stdout.splitlines():
        if line.startswith("miss: "):
            got.setdefault("miss", []).append(line[6:].strip())
        elif " = " in line:
            key, val = line.split(" = ", 1)
            got[key.strip()] = val.strip()
    if int(got.get("tests", "0")) != len(cases):
        raise RuntimeError(f"the logic's tests ran {got.get('tests')} cases, not {len(cases)}")
    misses = got.get("miss", [])
    lock = [float(got[f"lock_time_n{n}_us"]) for n in (30, 31)]
    print(f"lock_time_n30_us = {lock[0]:.2f}")
    print(f"lock_time_n31_us = {lock[1]:.2f}")
    print(f"lock_time_us = {max(lock):.2f}")
    print(f"cold_start_misses = {sum(c in misses for c in cases[:2])}")
    print(f"oob_flag = {int('dr6_band_edge' not in misses)}")
    # the noise estimate (model/noise.py, 4.3 CPU minutes at tt): model.jitter_ps at the larger of
    # N = 30 and 31, its budget by source, the reference's transfer; noise_spectra.pkl for the plot
    import noise
    noise.noise_bench(run, fit)
    # the run's cost: each deck's ngspice CPU, their sum, the logic's tests (Python, cocotb and
    # Icarus) and the whole run (this Python and every process it waited for), user + system
    for name, sec in run.cpu.items():
        print(f"cpu_{name}_minutes = {sec / 60:.3f}")
    print(f"cpu_minutes = {sum(run.cpu.values()) / 60:.2f}")
    print(f"cpu_logic_minutes = {logic_cpu / 60:.2f}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_python_minutes = {(own.ru_utime + own.ru_stime) / 60:.2f}")
    total = sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime
                for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
    print(f"cpu_total_minutes = {total / 60:.2f}")
    print(f"run_minutes = {(time.time() - start) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
    sys.exit(main())
