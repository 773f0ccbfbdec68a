"""The loop bench's lock deck sequence (its .control script, model/measure.py lock_control) run by
ngspice on a stand-in for eupsa_pll made of ideal sources whose answers are known: buffer A an
ideal sine at a set frequency, DIV a square wave at that frequency over N locked to it, the ref
buffer an ideal 300 ps delay line, OUTSIDE a latch set by a trigger the test chooses and cleared by
CLR. The script must place REF on these edges, hand off in the logic's order and re-arm or give up
on OUTSIDE as its header says."""
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import measure  # noqa: E402

N = 30
F_OSC = N * measure.F_REF * (1 + 40e-6)   # 40 ppm off the target, as after the bench's VT moves
BUF_DELAY = 300e-12                        # the stand-in ref buffer's delay, s
DIV_OFFSET = 0.37                          # DIV's rise this far (in oscillator periods) past a
                                           # rising zero crossing of buffer A


class StandInRun:
    """What loop_deck and lock_control read of a measure.Run."""

    def __init__(self, folder):
        self.ndiv = N
        self.vdd = 1.8
        self.t_step = np.floor(1.0 / (N * measure.F_REF * measure.STEPS_PER_CYCLE) * 1e14) / 1e14
        self.dir = folder


def stand_in(trigger):
    """eupsa_pll's ports around ideal sources; trigger: OUTSIDE's set source (a PWL)."""
    w = 2 * np.pi * F_OSC
    return f"""
.subckt eupsa_pll vdd vss refin clk en b3 b2 b1 b0 p3 p2 p1 p0 fllen dzen ssen gm31 preset clr fen
+ outside clkl div2
bap ap 0 v = 0.3*sin({w:.10g}*time)
ban an 0 v = -0.3*sin({w:.10g}*time)
bdiv div 0 v = 0.9*(1 + tanh(30*sin({w / N:.10g}*time - {2 * np.pi * DIV_OFFSET / N:.10g})))
t1 refin 0 rclk 0 z0=50 td={BUF_DELAY:g}
rterm rclk 0 50
xlpf vt lpfstand
cvt vt 0 1p
vsp sp 0 0
vsn sn 0 0
rclk clk 0 1k
rtp tp 0 1k
rtn tn 0 1k
vtrig trig 0 {trigger}
sset vdd outside trig 0 swl
sclr outside 0 clr 0 swl
cout outside 0 100f
.model swl sw(vt=0.9 vh=0.1 ron=100 roff=1e12)
.ends
.subckt lpfstand a
r1 a n1 1k
c1 n1 0 1p
.ends
"""


def run_sequence(tmp_path, trigger="0"):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the sequence test cannot run")
    run = StandInRun(tmp_path)
    deck = ("* the lock deck's sequence on a stand-in\n" + stand_in(trigger)
            + measure.loop_deck(run, 5, 0.85, {}, kv=130e6) + "\n.end\n")
    (tmp_path / "seq.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    proc = subprocess.run(["ngspice", "-b", "seq.sp"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=300)
    assert proc.returncode == 0, proc.stdout[-2000:] + proc.stderr[-2000:]
    ev = measure.read_events(tmp_path / "events.txt")
    t, vecs = measure.read_wrdata(tmp_path / "wave.txt")
    names = ["vt", "sp_sn", "rclk", "clk", "idd", "ap_an", "div", "outside", "ssen", "refin"]
    assert len(vecs) == len(names) == len(measure.WAVE_VECTORS)
    return ev, t, dict(zip(names, vecs))


def test_ref_is_placed_on_this_runs_edges(tmp_path):
    ev, t, w = run_sequence(tmp_path)
    assert ev["rearms"] == 0
    assert ev["t_fll"] < ev["t_dz"] < ev["t_ss"] < ev["t_step"]
    assert ev["t_dz"] - ev["t_fll"] == pytest.approx(measure.T_REF, abs=20e-12)
    assert ev["t_ss"] - ev["t_dz"] == pytest.approx(measure.T_REF, abs=20e-12)
    assert ev["bd"] == pytest.approx(BUF_DELAY, abs=2e-12)
    t_osc = 1 / F_OSC
    zc = measure.crossings(t, w["ap_an"], 0.0)
    holds = measure.crossings(t, w["rclk"], 0.9, rising=False)
    holds = holds[(holds > ev["t_ss"]) & (holds < ev["t_step"])]
    # the first hold PHASE0 after a rising zero crossing: the script predicts the crossings at the
    # target frequency (the bench's VT moves put the loop there), and this stand-in stays 40 ppm
    # off, 0.26 ps a period from stop B on; then the same drift each period
    since = (holds - zc[0]) % t_osc
    assert since[0] == pytest.approx(measure.PHASE0, abs=1.5e-12)
    assert np.allclose(np.diff(since), 40e-6 * measure.T_REF, atol=0.1e-12)   # interpolation
    # the buffered REF's rise within half an oscillator period of DIV's
    rises = measure.crossings(t, w["rclk"], 0.9)
    d = measure.crossings(t, w["div"], 0.9)
    for r in rises[rises > ev["t_fll"]][:5]:
        assert np.min(np.abs(d - r)) <= t_osc / 2 + 1e-12


def test_ref_has_no_runt_pulse_and_steps_by_15_ps(tmp_path):
    ev, t, w = run_sequence(tmp_path)
    up = measure.crossings(t, w["refin"], 0.9)
    down = measure.crossings(t, w["refin"], 0.9, rising=False)
    edges = np.sort(np.concatenate([up, down]))
    assert np.min(np.diff(edges)) > measure.T_REF / 4
    before = up[(up > ev["r1"] - 1e-12) & (up < ev["t_step"])]
    after = up[up > ev["t_step"]]
    k = np.round((after[0] - before[0]) / measure.T_REF)
    assert after[0] - before[0] - k * measure.T_REF == pytest.approx(measure.PHSTEP, abs=0.5e-12)


def test_outside_restarts_the_count(tmp_path):
    # OUTSIDE set once at 45 ns, after CLR has fallen (t_fll is at most 42.6 ns)
    ev, t, w = run_sequence(tmp_path, "PWL(0 0 45n 0 45.1n 1.8 45.5n 1.8 45.6n 0)")
    assert ev["rearms"] == 1
    # after the re-arm one quiet period to DZEN and one more to SSEN
    assert ev["t_ss"] - ev["t_rearm"] == pytest.approx(2 * measure.T_REF, abs=50e-12)
    assert w["outside"][-1] < 0.9


def test_outside_that_stays_makes_the_deck_give_up(tmp_path):
    ev, t, w = run_sequence(tmp_path, "PWL(0 0 45n 0 45.1n 1.8)")
    assert ev["rearms"] == measure.MAX_REARMS + 1
    assert "t_ss" not in ev
    assert np.max(w["ssen"]) < 0.9
