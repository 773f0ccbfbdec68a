#!/usr/bin/env python3
"""EUPSA noise: integrated jitter of the fabric clock, 10 kHz to 78 MHz, an ESTIMATE.

Each source is measured at the corner in a deck of its own (through measure.Run: SIGNOFF_HEADER
and SIGNOFF_NETLIST under signoff, one ngspice thread, the default sparse solver: KLU breaks
.noise), then carried through the fitted z-domain loop (model/loop.py, blocks.linear_loop at the
N's lock VT) to the fabric clock, at N = 30 and 31. Timing is kept in seconds throughout: the divide
by four lowers the phase noise by 12 dB and leaves the jitter in seconds the oscillator's. The
output path's own noise (div4_cml, cml2cmos) is not in the estimate.

1. Oscillator, impulse sensitivity (isf deck). The oscillator in the lock band at the lock VT, with
   the noise decks' loads: buffer A into the sampler (tracking) and its dummy (holding), buffer B
   into 30 fF, the bank at the band's code, the bias cell.
   One transient at STEPS a cycle: after ISF_SETTLE, ISF_KICKS charge kicks of ISF_Q into TP,
   ISF_SPACING + ISF_STEP cycles apart, so that their phases cover the cycle evenly. A
   kick's timing jump is the gap, at the kick, between straight lines through the zero crossings of
   TP - TN before it and after it (the ISF_SKIP cycles after a kick left out while the amplitude
   recovers):   s(phi) = dt / q   [s/C] at the kick's phase phi (cycles after a rising crossing).
   TN's sensitivity is TP's half a cycle on (the circuit is symmetric):  s_n(phi) = s(phi + 1/2).
   Check (tt, N = 30, once, not part of the bench): 20 uA of DC into TP moved f by -652 kHz in a
   transient; the ISF's mean predicts -614 kHz. 40 uA into the tail moved it by -2.94 MHz (pushing).
2. Oscillator, sources (osc_noise deck), a cyclostationary estimate: the tank frozen at BIAS_POINTS
   instants of one cycle of the isf transient (TP and TN by voltage sources, whose currents are the
   sources' Norton currents into the tank; the tail, the varactor gates and the bank's inner nodes
   held at their instantaneous values through 1 kH, open for the noise). At each instant m:
       white sources: .noise at f_vco of  o_m = s(phi_m) i_TP + s_n(phi_m) i_TN  (correlations kept)
           S_theta(f) = mean_m S_o,m / (2 pi f)^2        (timing, s^2/Hz; the sources taken white
                                                          about every harmonic: Parseval over m)
       slow (every generator of every device): .noise at SLOW_F of i_TP, i_TN and i_TP + i_TN
           c_X(f) = mean_m [ s(phi_m) a_X,m + s_n(phi_m) b_X,m ]   (slow noise converts through the
           ISF's mean only), a, b the amplitudes into TP and TN, their relative sign from the sum.
           Flicker (the 1/f generator):  S_theta(f) = sum_X c_X(f)^2 / (2 pi f)^2.
           Thermal generators of a device that reaches the tank at low frequency only (the tail
           gate's filter resistor, the reference behind the filter: white term W_X < max_f c_X,th^2
           / SLOW_ONLY):  S_theta(f) = sum_X c_X,th(f)^2 / (2 pi f)^2. Any other device's thermal
           noise is in its white term already (Parseval over m holds the mean's part).
   Grouped by device: tail (the tail mirror, its reference and the bias cell), tail_filter (the
   tail gate's R and its bypass), pairs, R_b of the slices (at f_vco), varactors, bank (switches,
   bias resistors), coil (its loss), loads (buffers).
3. Fine-tuning node (vt_noise deck): the lpf (PRESET low), the oscillator's varactor branch at the
   lock VT, the idle FLL pump and the sscp outside its pulse, VT's DC through 1 Gohm (noiseless):
   .noise of the slices' mean gate-to-source voltage v_g (each slice's gate less its source level:
   VS2 from the bias, VS1X and VS3X from the vco's followers; weighted by their coupling capacitors,
   SLICE_WEIGHT), open loop:  S_theta(f) = (K_v / f_vco)^2 S_vg(f) / (2 pi f)^2,  through |1 - H|^2
   (the filter's R, the slices' R_b at low frequency, the source levels' noise, the idle pumps).
4. Sampler (sampler_noise deck): buffer A at the zero crossing into the tracking sampler and its
   holding dummy: the held node's total noise  v_n^2 = int S_(SP-SN) df  (.noise 1 kHz - 100 GHz:
   kT/C and buffer A's noise as the hold freezes them), as timing v_n / S once a reference cycle:
       S_theta,in(f) = 2 (v_n / S)^2 / f_ref  over 0 - f_ref/2,  through |H|^2.
5. Pump (pump_noise deck): the sscp with SP = SN at the detector deck's held common mode at the lock
   point, PULSE and EN high, VT held at the lock VT:
   its output noise current S_i(f) into VT, flowing for the pulse only (d = tau f_ref):
       white S_w:  S_theta,in = S_w / (d (g_m S)^2),   flicker:  S_fl(f) / (g_m S)^2,  through |H|^2.
The reference is noiseless: its transfer H (-3 dB, peaking) is reported. H is the z-domain phase
transfer (loop.phase_transfer), 1 - H the oscillator's. Then
       jitter_ps = sqrt( int_{10 kHz}^{78 MHz} sum_sources S_theta(f) df ) * 1e12,
the larger of N = 30 and 31 (each N's figures printed with its prefix).
Deterministic jitter from VT's ripple (deterministic_jitter): a ripple a_k at k f_ref moves the
oscillator's timing by K_v a_k / (2 pi k f_ref f_vco) peak; its lines lie at f_ref and above, outside
the 78 MHz band, so it is reported apart, peak to peak (the harmonics' peaks added, doubled), from the
spur bench's printed ripple (--dj-from-spur LOG) or from its deck run here (--ripple; the model
bench leaves it out for time). The ripple at VT overstates the gates' (R_b's pole lies below f_ref).
Usage:  python3 model/noise.py --fit FIT.pkl [--ripple]     (outside signoff: tt, cells of circuits/)
        python3 model/noise.py --dj-from-spur SPUR_LOG ...
The model bench calls noise_bench(run, fit): 4.3 CPU minutes a corner for both N (model run at tt on a
loaded machine; the two isf transients are 3.6 of it).
"""
import argparse
import math
import pathlib
import pickle
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import blocks                                  # noqa: E402
import loop                                    # noqa: E402
from measure import F_REF, ROOT, Run, bits, crossings, preset_vt, read_wrdata  # noqa: E402

F_LO, F_HI = 10e3, 78e6          # the row's band, Hz
STEPS = 100                      # time steps a cycle in the isf transient. Against 200 steps with
                                  # buffer B into the dividers (model run at tt): jitter 0.8 % lower
                                  # (N = 30) and 0.1 % higher (N = 31), the ISF's rms within 1.0 %
                                  # and its mean within 1.7 %, at about 0.3 of the deck's CPU time
ISF_KICKS = 20                   # charge kicks in the one transient
ISF_SPACING = 8                  # cycles between kicks
ISF_STEP = (math.sqrt(5) - 1) / 2  # each kick this share of a cycle later than the last: the golden
                                  # ratio covers the cycle evenly (1/ISF_KICKS paired the kicks up)
ISF_F_RATIO = 1.005              # the isf deck's oscillator runs this much above N f_ref at the fine
                                  # curve's lock VT (measured: +0.47 to +0.53 % at the five corners,
                                  # N = 30 and 31); a frequency error e moves each kick 8.6 e cycles
                                  # more: the largest gap between kick phases is printed (isf_gap_cycles)
ISF_GAP_MAX = 0.3                # cycles: a wider gap fails the bench
ISF_SKIP = 4                     # cycles after a kick left out of the line fits (amplitude recovery)
ISF_SETTLE = 7e-9                # first kick: the varactor gates settle in R_b C ~3-4 ns after start
ISF_Q = 20e-15                   # kick charge: ~1.6 % of the tank's q_max (C_node V_pk ~1.2 pC)
ISF_EDGE = 2e-12                 # kick: a triangle 2 ps up, 2 ps down
SLOW_ONLY = 100                  # a device whose white term is this much under its slow thermal
                                  # term reaches the tank at low frequency only
BIAS_POINTS = 12                 # .noise at this many instants of one cycle
SLOW_F = (1e4, 1e8, 4)           # the slow part's .noise: from, to (Hz), points a decade (the tail
                                  # gate's filter pole, ~0.1 - 0.2 MHz, lies between points)
FREEZE = ["tail", "g1p", "g1n", "g2p", "g2n", "g3p", "g3n",
          "a0", "c0", "a1", "c1", "a2", "c2", "a3", "c3"]
SLICE_WEIGHT = {"g1p": 1.0, "g1n": 1.0, "g2p": 0.09, "g2n": 0.09, "g3p": 1.0, "g3n": 1.0}


# ---------------------------------------------------------------- decks

def lock_point(fit, ndiv):
    """The band N picks and the lock VT on its fine curve (as the model bench)."""
    fine = fit["bands"]["fine"][ndiv]
    vt, _ = preset_vt(blocks.FINE_VT, fine["f"], ndiv * F_REF)
    return fine["band"], vt


def osc_lines(run, band, vt):
    """Oscillator, coil, bias cell, buffer A into the tracking sampler and the holding dummy
    (REF high, as half the time: the dummy keeps the load the same in hold), buffer B into 30 fF
    (the dividers' latches have no operating point for .noise)."""
    b = bits(band, 4)
    v = run.vdd
    used = {"igm3": "ibv", "ivr1": "iba", "ivr2": "ibb", "ivr3": "ibd", "ivr5": "ib4"}
    lines = [f"vdd vdd 0 {v}",
             f"vb3 b3 0 {v * b[0]}", f"vb2 b2 0 {v * b[1]}", f"vb1 b1 0 {v * b[2]}",
             f"vb0 b0 0 {v * b[3]}", f"vvt vt 0 {vt:.4f}",
             blocks.bias_cell(used),
             "xvco vdd 0 tp tn vt b3 b2 b1 b0 ibv vs1 vs2 vs3 0 vco",
             "xcoil tp tn 0 coil",
             "xba vdd 0 tp tn ap an iba cml_buf_a",
             f"vrf ref 0 {v}", "vrfb refb 0 0",
             "xsm vdd 0 ap an ref refb sp sn sampler",
             "xsd vdd 0 ap an refb ref dsp dsn sampler",
             "* the sscp's input pair on SP/SN: a gate load",
             "cgp sp 0 2f", "cgn sn 0 2f",
             "xbb vdd 0 tp tn bp bn ibb cml_buf_b"]
    lines += ["cbb bp bn 30f", "rd0 ibd 0 30k", "rd4 ib4 0 30k"]
    return lines


def kick_times(f0):
    """Kick k at ISF_SETTLE + k (ISF_SPACING + ISF_STEP) / (ISF_F_RATIO f0)."""
    return ISF_SETTLE + np.arange(ISF_KICKS) * (ISF_SPACING + ISF_STEP) / (ISF_F_RATIO * f0)


def measure_isf(run, band, vt, f0, tag):
    """The isf transient; returns the kicks' phases (cycles after a rising crossing of TP - TN),
    s(phi) (s/C), the tank's frozen states at BIAS_POINTS instants and the measured frequency."""
    step = math.floor(1 / (STEPS * f0) * 1e15) / 1e15
    tk = kick_times(f0)
    t_stop = tk[-1] + (ISF_SPACING + 1) / f0
    pts = ["0 0"]
    i_pk = ISF_Q / ISF_EDGE
    for t in tk:
        pts += [f"{t:.6e} 0", f"{t + ISF_EDGE:.6e} {i_pk:.6e}", f"{t + 2 * ISF_EDGE:.6e} 0"]
    pwl = "\n+ ".join(" ".join(pts[k:k + 6]) for k in range(0, len(pts), 6))
    nodes = ["v(tp)", "v(tn)"] + [f"v(xvco.{n})" for n in FREEZE]
    body = osc_lines(run, band, vt) + [
        "* start: a 0.2 pC differential kick",
        "ikick tp tn PULSE(0 2m 0 20p 20p 100p 1)",
        "* the charge kicks into TP",
        f"iisf 0 tp PWL({pwl})",
        f".save {' '.join(nodes)}",
        ".options method=trap",
        ".control", "set num_threads=1",
        f"tran {step} {t_stop:.6e} {ISF_SETTLE - 3e-9:.6e} {step}",
        f"wrdata isf_{tag}.txt {' '.join(nodes)}",
        ".endc"]
    run.ngspice(f"isf_{tag}", "\n".join(body))
    t, vals = read_wrdata(run.dir / f"isf_{tag}.txt")
    vd = vals[0] - vals[1]
    up = crossings(t, vd, 0.0)
    dn = crossings(t, vd, 0.0, rising=False)
    f_meas = 1 / np.median(np.diff(up))
    z = np.sort(np.concatenate([up, dn]))          # every half period
    phases, jumps = [], []
    for k, t_k in enumerate(tk):
        t_prev = tk[k - 1] if k else ISF_SETTLE - 2.5e-9 - ISF_SKIP / f0
        t_next = tk[k + 1] if k + 1 < len(tk) else t[-1]
        before = z[(z > t_prev + ISF_SKIP / f_meas) & (z < t_k)]
        after = z[(z > t_k + ISF_SKIP / f_meas) & (z < t_next)]
        if len(before) < 6 or len(after) < 6:
            raise RuntimeError(f"isf: too few crossings about kick {k}")
        # index the crossings on one grid of half periods; a line on each side, both at t_k
        # (with a term alternating between rising and falling crossings, so that a difference
        # between the two half periods does not bias the lines)
        j_b = np.round((before - before[-1]) * 2 * f_meas)
        j_a = np.round((after - before[-1]) * 2 * f_meas)
        j_k = (t_k + ISF_EDGE - before[-1]) * 2 * f_meas   # the kick's charge centre
        line_b = np.linalg.lstsq(np.column_stack([np.ones_like(j_b), j_b, (-1.0) ** j_b]), before,
                                 rcond=None)[0]
        line_a = np.linalg.lstsq(np.column_stack([np.ones_like(j_a), j_a, (-1.0) ** j_a]), after,
                                 rcond=None)[0]
        jumps.append((line_a[0] + line_a[1] * j_k) - (line_b[0] + line_b[1] * j_k))
        last_up = up[up < t_k + ISF_EDGE]
        if not len(last_up):
            raise RuntimeError("isf: no rising crossing before a kick")
        phases.append(((t_k + ISF_EDGE - last_up[-1]) * f_meas) % 1.0)
    order = np.argsort(phases)
    phi = np.array(phases)[order]
    gap = float(np.max(np.diff(np.concatenate([phi, [phi[0] + 1]]))))
    if gap > ISF_GAP_MAX:
        raise RuntimeError(f"isf: the kicks leave {gap:.2f} of a cycle unsampled (f {f_meas / 1e9:.4f} GHz)")
    s = np.array(jumps)[order] / ISF_Q
    # frozen states: the cycle that ends half a cycle before the last kick (settled: 36 ns in,
    # the kick before it 8.6 cycles back), from a rising crossing
    c0 = up[(up < tk[-1] - 1.5 / f_meas)][-1]
    t_m = c0 + np.arange(BIAS_POINTS) / BIAS_POINTS / f_meas
    states = np.array([np.interp(t_m, t, v_) for v_ in vals])      # (nodes, BIAS_POINTS)
    return {"phi": phi, "s": s, "phi_m": np.arange(BIAS_POINTS) / BIAS_POINTS,
            "states": states, "f": f_meas, "t_stop": t_stop}


def isf_at(isf, phi):
    """s(phi) by periodic linear interpolation of the kicks' samples."""
    return np.interp(np.asarray(phi) % 1.0, isf["phi"], isf["s"], period=1.0)


def read_raw(path):
    """An ngspice ascii raw file: {name: array}."""
    lines = pathlib.Path(path).read_text().splitlines()
    names, values, mode, npts = [], [], None, 0
    for line in lines:
        if line.startswith("No. Points:"):
            npts = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            mode = "vars"
        elif line.startswith("Values:"):
            mode = "vals"
        elif mode == "vars" and line.strip():
            names.append(line.split()[1])
        elif mode == "vals" and line.strip():
            parts = line.split()
            values.append(float(parts[-1]))
    data = np.array(values).reshape(npts, len(names))
    return {n: data[:, k] for k, n in enumerate(names)}


NOISE_GENERATORS = ("1overf", "thermal", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps",
                    "rbsb", "rd", "rg", "rs")


def split_noise_name(key):
    """ngspice's per-device noise vector (onoise.m.X.msky130... / onoise_r.X[_thermal]) as (device,
    generator), generator None for the device's total; (None, None) for the sums."""
    if not key.startswith("onoise") or key in ("onoise_spectrum", "onoise_total"):
        return None, None
    name = key[7:]
    for gen in NOISE_GENERATORS:
        for sep in (".", "_"):
            if name.endswith(sep + gen):
                return name[:-len(gen) - 1], gen
    return name, None


# the input every .noise here refers to (1 V AC into 1 kOhm, noiseless) and the control's opening
NOISE_HEAD = ["vnin nin 0 dc 0 ac 1", "rnin nin 0 1k noisy=0",
              ".options method=trap", ".control", "set num_threads=1", "set filetype=ascii"]


def noise_run(name, out, src, sweep):
    """Control lines: one .noise with per-device parts, written as ascii raw to name.raw."""
    return [f"noise {out} {src} {sweep} 1", "setplot noise1", f"write {name}.raw", "destroy all"]


def measure_osc_noise(run, band, vt, isf, tag):
    """The frozen-tank .noise at each bias point (module docstring, 2). Returns per-device white
    S_theta' (s^2/s^2/Hz, mean over the cycle), flicker c_X(f) (s/s/sqrt(Hz) at the SLOW_F grid) and
    the slow thermal sum over generators of c_X,gen(f)^2 (1/Hz)."""
    st = isf["states"]
    s_p = isf_at(isf, isf["phi_m"])
    s_n = isf_at(isf, isf["phi_m"] + 0.5)
    f0 = isf["f"]
    body = osc_lines(run, band, vt) + [
        f"vfp tp 0 dc {st[0][0]:.5f}", f"vfn tn 0 dc {st[1][0]:.5f}",
        "* the tank's Norton currents, weighted by the ISF at this instant: o = w_p i_TP + w_n i_TN",
        "hip ip 0 vfp 1", "hin in 0 vfn 1",
        "vwp wp 0 dc 1", "vwn wn 0 dc 0",
        "bo o 0 v = v(wp) * v(ip) + v(wn) * v(in)",
        "vnin nin 0 dc 0 ac 1", "rnin nin 0 1k noisy=0"]
    for k, n in enumerate(FREEZE):
        body += [f"vz{k} z{k} 0 dc {st[2 + k][0]:.5f}", f"lz{k} z{k} xvco.{n} 1k"]
    body += [".options method=trap", ".control", "set num_threads=1", "set filetype=ascii"]
    scale = 1e12          # o in ps/s (s/C x A x 1e12) so the densities stay far above ngspice's floor
    fl = f"dec {SLOW_F[2]} {SLOW_F[0]:g} {SLOW_F[1]:g}"
    for m in range(BIAS_POINTS):
        body += [f"alter vfp dc = {st[0][m]:.5f}", f"alter vfn dc = {st[1][m]:.5f}"]
        body += [f"alter vz{k} dc = {st[2 + k][m]:.5f}" for k in range(len(FREEZE))]
        body += [f"alter vwp dc = {s_p[m] * scale:.6e}", f"alter vwn dc = {s_n[m] * scale:.6e}"]
        body += noise_run(f"on_{tag}_w{m}", "v(o)", "vnin", f"lin 1 {f0:.6e} {f0:.6e}")
        for lab, wp, wn in (("p", 1, 0), ("n", 0, 1), ("s", 1, 1)):
            body += [f"alter vwp dc = {wp * 1e6}", f"alter vwn dc = {wn * 1e6}"]
            body += noise_run(f"on_{tag}_{lab}{m}", "v(o)", "vnin", fl)
    body.append(".endc")
    run.ngspice(f"osc_noise_{tag}", "\n".join(body))
    white, flick, slow = {}, {}, {}
    for m in range(BIAS_POINTS):
        w = read_raw(run.dir / f"on_{tag}_w{m}.raw")
        for key, val in w.items():
            dev, gen = split_noise_name(key)
            if dev and gen is None:
                white[dev] = white.get(dev, 0.0) + (val[0] / scale) ** 2 / BIAS_POINTS
        raws = {lab: read_raw(run.dir / f"on_{tag}_{lab}{m}.raw") for lab in "pns"}
        freqs = raws["p"]["frequency"]
        for key in raws["p"]:
            dev, gen = split_noise_name(key)
            if gen is None:
                continue
            a = raws["p"][key] / 1e6          # A/sqrt(Hz) into TP
            b = raws["n"][key] / 1e6
            ab = raws["s"][key] / 1e6
            # a and b are real at these frequencies (the network is resistive there); their
            # relative sign from |a + b|^2. The larger-side reference: a device on one side only
            # (the other's amplitude at ngspice's floor) keeps one sign over the cycle.
            sign = np.where(ab ** 2 >= a ** 2 + b ** 2, 1.0, -1.0)
            ref_a = a >= 1e-3 * b
            c_m = np.where(ref_a, s_p[m] * a + sign * s_n[m] * b, sign * s_p[m] * a + s_n[m] * b)
            if gen == "1overf":
                flick[dev] = flick.get(dev, np.zeros(len(freqs))) + c_m / BIAS_POINTS
            else:
                slow[(dev, gen)] = slow.get((dev, gen), np.zeros(len(freqs))) + c_m / BIAS_POINTS
    slow_th = {}
    for (dev, gen), c in slow.items():
        slow_th[dev] = slow_th.get(dev, np.zeros(len(freqs))) + c ** 2
    return {"white": white, "flicker": flick, "slow": slow_th, "flicker_f": freqs}


def slice_sources(run):
    """The node each varactor slice's source and drain sit on (the device xv<k><p|n> whose gate is
    g<k><p|n> in the vco cell), as seen from the decks' xvco instance: a port (VS1, VS2, VS3) maps to
    the deck's vs1, vs2, vs3; an inner node is xvco.<node>."""
    text = run.cells.lower()
    body = text[text.index(".subckt vco "):text.index(".ends vco")]
    ports = body.splitlines()[0].split()[2:]
    deck = "vdd 0 tp tn vt b3 b2 b1 b0 ibv vs1 vs2 vs3 0".split()
    out = {}
    for line in body.splitlines():
        words = line.split(";")[0].split()
        if len(words) > 4 and words[0].startswith("xv") and words[2] in SLICE_WEIGHT:
            node = words[1]
            out[words[2]] = deck[ports.index(node)] if node in ports else f"xvco.{node}"
    if set(out) != set(SLICE_WEIGHT):
        raise RuntimeError(f"vt noise: varactor slices not found in the vco cell: {sorted(out)}")
    return out


def measure_vt_noise(run, band, vt, tag):
    """.noise of the varactor gates' weighted mean voltage with VT left to the lpf (module, 3)."""
    b = bits(band, 4)
    v = run.vdd
    wsum = sum(SLICE_WEIGHT.values())
    # each slice's capacitance follows its gate-to-source voltage: the gate less its source node
    src = slice_sources(run)
    expr = " + ".join(f"{w / wsum:.4f} * (v(xvco.{n}) - v({src[n]}))" for n, w in SLICE_WEIGHT.items())
    body = [f"vdd vdd 0 {v}",
            f"vb3 b3 0 {v * b[0]}", f"vb2 b2 0 {v * b[1]}", f"vb1 b1 0 {v * b[2]}",
            f"vb0 b0 0 {v * b[3]}",
            blocks.bias_cell({"igm3": "ibv", "igm1": "ibs", "ivr7": "ibf"}),
            "xvco vdd 0 tp tn vt b3 b2 b1 b0 ibv vs1 vs2 vs3 0 vco", "xcoil tp tn 0 coil",
            "vpre pre 0 0", "xl vt 0 pre vmidb lpf",
            "* the idle FLL pump and the sscp outside its pulse, on VT",
            "vup up 0 0", "vdn dn 0 0", f"ven en 0 {v}", "vpul pulse 0 0", "vg31 gm31 0 0",
            "xf vdd 0 up dn en vt ibf fll_cp",
            "vspc spc 0 0.2", "xcp vdd 0 spc spc pulse en gm31 vt ibs sscp",
            "* VT's DC at the lock VT through 1 Gohm, noiseless",
            f"vvts vts 0 {vt:.4f}", "rvt vts vt 1G noisy=0",
            f"bg vg 0 v = {expr}",
            *NOISE_HEAD]
    body += noise_run(f"vtn_{tag}", "v(vg)", "vnin", f"dec 10 {F_LO / 2:g} {2 * F_HI:g}")
    body.append(".endc")
    run.ngspice(f"vt_noise_{tag}", "\n".join(body))
    r = read_raw(run.dir / f"vtn_{tag}.raw")
    return {"f": r["frequency"], "s_vg": r["onoise_spectrum"] ** 2, "parts": {
        k[7:]: v_ ** 2 for k, v_ in r.items() if k.startswith("onoise_") and k != "onoise_spectrum"}}


def measure_sampler_noise(run, cm, tag):
    """Buffer A at the zero crossing (TP = TN = the tank's common mode) into the tracking sampler
    and its holding dummy: the total noise of SP - SN, 1 kHz - 100 GHz (module, 4)."""
    v = run.vdd
    body = [f"vdd vdd 0 {v}", blocks.bias_cell({"ivr1": "iba"}),
            f"vtp tp 0 {cm:.4f}", f"vtn tn 0 {cm:.4f}",
            "xba vdd 0 tp tn ap an iba cml_buf_a",
            f"vrf ref 0 {v}", "vrfb refb 0 0",
            "xsm vdd 0 ap an ref refb sp sn sampler",
            "xsd vdd 0 ap an refb ref dsp dsn sampler",
            "cgp sp 0 2f", "cgn sn 0 2f",
            *NOISE_HEAD,
            "noise v(sp,sn) vnin dec 10 1k 100G", "print onoise_total",
            "setplot noise1", f"write smp_{tag}.raw", ".endc"]
    run.ngspice(f"sampler_noise_{tag}", "\n".join(body))
    r = read_raw(run.dir / f"smp_{tag}.raw")
    f, s = r["frequency"], r["onoise_spectrum"] ** 2
    return {"v_rms": float(math.sqrt(np.trapezoid(s, f)))}


def measure_pump_noise(run, cm, vt, ndiv, tag):
    """The sscp in its pulse (PULSE, EN high; SP = SN = cm), VT held at vt: the noise current
    into VT (module, 5), 10 kHz - 200 MHz."""
    v = run.vdd
    body = [f"vdd vdd 0 {v}", blocks.bias_cell({"igm1": "ibs"}),
            f"vsp sp 0 {cm:.4f}", f"vsn sn 0 {cm:.4f}",
            f"vpul pulse 0 {v}", f"ven en 0 {v}", f"vg31 gm31 0 {v if ndiv == 31 else 0}",
            f"vvt vt 0 {vt:.4f}",
            "xcp vdd 0 sp sn pulse en gm31 vt ibs sscp",
            "hi io 0 vvt 1",
            *NOISE_HEAD]
    body += noise_run(f"pmp_{tag}", "v(io)", "vnin", f"dec 10 {F_LO / 2:g} 200e6")
    body.append(".endc")
    run.ngspice(f"pump_noise_{tag}", "\n".join(body))
    r = read_raw(run.dir / f"pmp_{tag}.raw")
    return {"f": r["frequency"], "s_i": r["onoise_spectrum"] ** 2}


# ---------------------------------------------------------------- the budget

def device_group(name):
    """Which budget line a device's noise belongs to (by its instance path)."""
    n = name.lower()
    parts = n.split(".")
    inst = parts[2] if len(parts) > 2 else ""
    head, _, tail = inst.rpartition("_")
    if head and tail.isdigit():
        inst = head                   # a drawn resistor's segment (xrf_3) belongs to its resistor (xrf)
    if "xcoil" in parts:
        return "coil"
    if "xvco" not in parts:
        return "tail" if "xbias" in parts else "loads"
    if inst in ("xrf", "xbn", "xbp"):
        return "tail_filter"
    if inst.startswith("xrb"):
        return "r_b"
    if inst in ("xmp1", "xmp2", "xmn1", "xmn2"):
        return "pairs"
    if inst.startswith("xv"):
        return "varactors"
    if inst[:3] in ("xs0", "xs1", "xs2", "xs3") or inst.startswith(("xr0", "xr1", "xr2", "xr3", "xi", "xrm")):
        return "bank"
    return "tail"


def loglog(f, fx, y):
    """y(fx) at f by straight lines in log-log (ends extended by the end slopes)."""
    lf, lx = np.log(f), np.log(fx)
    ly = np.log(np.maximum(y, 1e-300))
    k = np.clip(np.searchsorted(lx, lf) - 1, 0, len(lx) - 2)
    slope = (ly[k + 1] - ly[k]) / (lx[k + 1] - lx[k])
    return np.exp(ly[k] + slope * (lf - lx[k]))


def budget(fit, ndiv, isf, osc, vtn, smp, pmp, n_f=600):
    """Timing PSD (s^2/Hz) of each source at the fabric clock on a log grid over the row's band,
    through the fitted loop; returns (f, {source: S_theta}, loop)."""
    band, vt = lock_point(fit, ndiv)
    lp = blocks.linear_loop(fit, ndiv, vt)
    f = np.logspace(math.log10(F_LO), math.log10(F_HI), n_f)
    h = loop.phase_transfer(lp, f)
    hp = np.abs(1 - h) ** 2
    lo = np.abs(h) ** 2
    w2 = (2 * math.pi * f) ** 2
    out = {}
    groups = {}
    for dev, val in osc["white"].items():
        g = device_group(dev)
        groups[g] = groups.get(g, 0.0) + val
    for dev, c in osc["flicker"].items():
        if not np.any(c):
            continue                      # resistors and capacitors: no 1/f generator
        g = device_group(dev)
        key = g + "_flicker"
        groups[key] = groups.get(key, 0.0) + loglog(f, osc["flicker_f"], c ** 2 + 1e-300)
    for dev, c2 in osc["slow"].items():
        if not np.any(c2) or osc["white"].get(dev, 0.0) * SLOW_ONLY >= np.max(c2):
            continue                      # it reaches the tank at f_vco too: in the white term
        key = device_group(dev) + "_slow"
        groups[key] = groups.get(key, 0.0) + loglog(f, osc["flicker_f"], c2 + 1e-300)
    for g, val in groups.items():
        out[f"osc_{g}"] = val / w2 * hp
    kv = lp.kv
    s_vt = loglog(f, vtn["f"], vtn["s_vg"]) * (kv / lp.f_vco) ** 2 / w2
    out["vt_node"] = s_vt * hp
    sigma_t = smp["v_rms"] / lp.slope
    out["sampler"] = 2 * sigma_t ** 2 / F_REF * lo
    d = lp.tau * F_REF
    gms = lp.g_m * lp.slope
    s_i = loglog(f, pmp["f"], pmp["s_i"])
    s_w = float(np.interp(math.log(100e6), np.log(pmp["f"]), pmp["s_i"]))
    s_fl = np.maximum(s_i - s_w, 0.0)
    out["pump"] = (s_w / (d * gms ** 2) + s_fl / gms ** 2) * lo
    return f, out, lp


def integrate_ps(f, s):
    """sqrt(int S df) in ps (trapezoid on the grid)."""
    return float(math.sqrt(np.trapezoid(s, f))) * 1e12


def deterministic_jitter(ripple_v, kv, f_vco):
    """Peak-to-peak timing from VT's ripple a_k (V) at k f_ref (k = 1, 2, ...): each harmonic moves the
    oscillator's timing sinusoidally by K_v a_k / (2 pi k f_ref f_vco) peak; the peaks add (s)."""
    return 2 * sum(kv * a / (2 * math.pi * (k + 1) * F_REF * f_vco) for k, a in enumerate(ripple_v))


def parse_spur_log(text):
    """VT's ripple at f_ref, 2 f_ref, 3 f_ref (V) and |K_v| (Hz/V) from the spur deck's printed
    figures (vt_ripple_uv, vt_ripple_2_uv, vt_ripple_3_uv, kv_mhzv); fails if it voided them."""
    got = {}
    for line in text.splitlines():
        if " = " in line:
            k, v = line.split(" = ", 1)
            try:
                got[k.strip().split(".")[-1]] = float(v.split()[0])
            except ValueError:
                pass
    need = ["vt_ripple_uv", "vt_ripple_2_uv", "vt_ripple_3_uv", "kv_mhzv", "ref_spur_dbc"]
    if any(k not in got for k in need) or got["ref_spur_dbc"] >= 100:
        raise RuntimeError("ripple: the spur deck printed no ripple or voided its figures")
    return {"ripple_v": [got[k] * 1e-6 for k in need[:3]], "kv": got["kv_mhzv"] * 1e6}


def measure_ripple(run, ndiv):
    """The spur bench's own deck (benches/spur.sp: the detector and pump locked, their current's
    harmonics through the filter's and the varactor branch's impedance) run here at this corner:
    parse_spur_log of its log."""
    text = (ROOT / "benches" / "spur.sp").read_text().splitlines()
    body = [l for l in text[1:] if l.strip().lower() != ".end"]
    body = [f".param ndiv={ndiv}" if l.startswith(".param ndiv=") else l for l in body]
    run.ngspice(f"ripple_n{ndiv}", "\n".join(body))
    return parse_spur_log((run.dir / f"ripple_n{ndiv}.log").read_text())


def noise_figures(run, fit, ndivs=(30, 31), ripple=True):
    """Every deck and the budget at each N; the figures of the larger jitter's N without a prefix.
    Returns (figures, spectra for plot_noise.py)."""
    t0 = time.time()
    figs, spectra = {}, {}
    per_n = {}
    for n in ndivs:
        tag = f"n{n}"
        band, vt = lock_point(fit, n)
        isf = measure_isf(run, band, vt, n * F_REF, tag)
        osc = measure_osc_noise(run, band, vt, isf, tag)
        vtn = measure_vt_noise(run, band, vt, tag)
        tank_cm = float(np.mean(fit["bands"]["fine"][n]["cm"]))
        smp = measure_sampler_noise(run, tank_cm, tag)
        pmp = measure_pump_noise(run, fit["detector"][n]["cm"], vt, n, tag)
        f, parts, lp = budget(fit, n, isf, osc, vtn, smp, pmp)
        total = sum(parts.values())
        j = integrate_ps(f, total)
        spectra[n] = {"f": f, "parts": parts, "total": total, "f_vco": lp.f_vco, "jitter_ps": j,
                      "isf_phi": isf["phi"], "isf_s": isf["s"]}
        osc_white = sum(v for k, v in parts.items()
                        if k.startswith("osc_") and not k.endswith(("_flicker", "_slow")))
        osc_flicker = sum(v for k, v in parts.items() if k.endswith("_flicker"))
        osc_slow = sum(v for k, v in parts.items() if k.endswith("_slow"))
        bw, pk = loop.bandwidth_peaking(lp)
        grid = np.arange(1000) / 1000
        g = {"jitter_ps": j,
             "jitter_osc_ps": integrate_ps(f, osc_white + osc_flicker + osc_slow),
             "jitter_osc_white_ps": integrate_ps(f, osc_white),
             "jitter_osc_flicker_ps": integrate_ps(f, osc_flicker),
             "jitter_osc_slow_ps": integrate_ps(f, osc_slow),
             "jitter_vt_ps": integrate_ps(f, parts["vt_node"]),
             "jitter_sampler_ps": integrate_ps(f, parts["sampler"]),
             "jitter_pump_ps": integrate_ps(f, parts["pump"])}
        for k in sorted(parts):
            if k.startswith("osc_"):
                g[f"jitter_{k}_ps"] = integrate_ps(f, parts[k])
        # each source's share of the jitter's power (the parts are independent: the shares add to 100)
        p_tot = np.trapezoid(total, f)
        for k in sorted(parts):
            g[f"share_{k}_pct"] = 100 * float(np.trapezoid(parts[k], f) / p_tot)
        # the oscillator alone (open loop) at 1 MHz: L = S_phi / 2, S_phi = (2 pi f_vco)^2 S_theta
        k1 = int(np.argmin(np.abs(f - 1e6)))
        hp1 = abs(1 - loop.phase_transfer(lp, [f[k1]])[0]) ** 2
        s_open = (osc_white + osc_flicker + osc_slow)[k1] / hp1 * (2 * math.pi * lp.f_vco) ** 2
        g.update({"osc_pn_1mhz_dbchz": 10 * math.log10(s_open / 2),
                  "isf_rms_ps_per_fc": float(np.sqrt(np.mean(isf_at(isf, grid) ** 2))) * 1e-3,
                  "isf_dc_ps_per_fc": float(np.mean(isf_at(isf, grid))) * 1e-3,
                  "isf_gap_cycles": float(np.max(np.diff(np.concatenate([isf["phi"], [isf["phi"][0] + 1]])))),
                  "isf_f_ghz": isf["f"] / 1e9,
                  "sampler_vn_uv": smp["v_rms"] * 1e6,
                  "ref_transfer_bw_mhz": bw / 1e6,
                  "ref_transfer_peaking_db": pk})
        per_n[n] = g
        figs.update({f"{tag}_{k}": v for k, v in g.items()})
    worst = max(per_n, key=lambda n: per_n[n]["jitter_ps"])
    figs.update({k: v for k, v in per_n[worst].items() if k.startswith("jitter_")})
    figs["jitter_worst_ndiv"] = worst
    if ripple:
        rp = measure_ripple(run, ndivs[0])
        figs["dj_ripple_pp_ps"] = deterministic_jitter(rp["ripple_v"], rp["kv"], ndivs[0] * F_REF) * 1e12
        figs["dj_ripple_1_uv"] = rp["ripple_v"][0] * 1e6
    figs["noise_minutes"] = (time.time() - t0) / 60
    cpu = getattr(run, "cpu", None)           # ngspice CPU seconds by deck, where Run keeps them
    if cpu:
        mine = ("isf_", "osc_noise_", "vt_noise_", "sampler_noise_", "pump_noise_", "ripple_")
        figs["noise_cpu_minutes"] = sum(v for k, v in cpu.items() if k.startswith(mine)) / 60
    return figs, spectra


def noise_bench(run, fit, ndivs=(30, 31), ripple=False):
    """The model bench's noise part: prints every figure (name = value) and writes the spectra
    to noise_spectra.pkl in the run folder (plot_noise.py reads it)."""
    figs, spectra = noise_figures(run, fit, ndivs, ripple)
    print("# jitter: an estimate (model/noise.py): ISF from charge kicks, sources from .noise")
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    (run.dir / "noise_spectra.pkl").write_bytes(pickle.dumps(
        {"corner": run.corner, "dir": str(run.dir), "spectra": spectra, "figures": figs}))
    return figs


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--fit", help="fit.pkl written by the model bench")
    ap.add_argument("--ndiv", type=int, nargs="+", default=[30, 31])
    ap.add_argument("--ripple", action="store_true",
                    help="run the spur deck here too for the deterministic jitter (about 1 minute)")
    ap.add_argument("--dj-from-spur", nargs="+", metavar="LOG",
                    help="only the deterministic jitter, from spur bench logs (N = 30)")
    args = ap.parse_args()
    if args.dj_from_spur:
        for path in args.dj_from_spur:
            rp = parse_spur_log(pathlib.Path(path).read_text())
            dj = deterministic_jitter(rp["ripple_v"], rp["kv"], 30 * F_REF) * 1e12
            print(f"{path}: kv_mhzv = {rp['kv'] / 1e6:.1f}, vt_ripple_uv = "
                  f"{', '.join(f'{a * 1e6:.0f}' for a in rp['ripple_v'])}, dj_ripple_pp_ps = {dj:.4f}")
        return 0
    if not args.fit:
        ap.error("--fit is needed")
    run = Run(args.ndiv[0], STEPS)
    fit = pickle.loads(pathlib.Path(args.fit).read_bytes())
    print(f"# noise estimate, corner {run.corner}, folder {run.dir}, fit {args.fit}")
    noise_bench(run, fit, tuple(args.ndiv), args.ripple)
    return 0


if __name__ == "__main__":
    sys.exit(main())
