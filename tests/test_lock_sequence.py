"""The loop bench's lock deck sequence (its .control script, model/measure.py lock_control) run by
ngspice on a stand-in for eupsa_pll made of ideal sources whose answers are known: the tank and
buffer A ideal sines at a set frequency, DIV a square wave at that frequency over N locked to it,
the ref buffer an ideal 300 ps delay line, OUTSIDE a latch set by a trigger the test chooses and
cleared by CLR, the held SP - SN a source the test chooses. The script must place REF on these
edges (the first hold phase0(N) after a crossing, DIV DIV_LEAD before REF), hand off in the logic's
order, re-arm or give up on OUTSIDE, and step only once the held values pass loop.locked's test,
as its header says."""
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import measure  # noqa: E402

BUF_DELAY = 300e-12                        # the stand-in ref buffer's delay, s
DIV_OFFSET = 0.37                          # DIV's rise this far (in oscillator periods) past a
                                           # rising zero crossing of buffer A
S_HELD = 14.4e9                            # the held slope the deck's test uses, V/s
NAMES = ["vt", "sp_sn", "rclk", "clk", "idd", "ap_an", "div", "outside", "ssen", "refin", "tank",
         "vs1x", "vs3x"]


def f_osc(n):
    return n * measure.F_REF * (1 + 40e-6)   # 40 ppm off the target, as after the bench's VT moves


class StandInRun:
    """What loop_deck and lock_control read of a measure.Run."""

    def __init__(self, folder, n):
        self.ndiv = n
        self.vdd = 1.8
        self.t_step = np.floor(1.0 / (n * measure.F_REF * measure.STEPS_PER_CYCLE) * 1e14) / 1e14
        self.dir = folder


def stand_in(n, trigger, held):
    """eupsa_pll's ports around ideal sources; trigger: OUTSIDE's set source (a PWL); held: the
    B source expression of SP - SN."""
    w = 2 * np.pi * f_osc(n)
    return f"""
.subckt eupsa_pll vdd vss refin clk en b3 b2 b1 b0 p3 p2 p1 p0 fllen dzen ssen gm31 preset clr fen
+ outside clkl div2
bap ap 0 v = 0.3*sin({w:.10g}*time)
ban an 0 v = -0.3*sin({w:.10g}*time)
btp tp 0 v = 0.5*sin({w:.10g}*time - 0.3)
btn tn 0 v = -0.5*sin({w:.10g}*time - 0.3)
bdiv div 0 v = 0.9*(1 + tanh(30*sin({w / n:.10g}*time - {2 * np.pi * DIV_OFFSET / n:.10g})))
t1 refin 0 rclk 0 z0=50 td={BUF_DELAY:g}
rterm rclk 0 50
xlpf vt lpfstand
xvco vcostand
cvt vt 0 1p
bsp sp 0 v = {held}
vsn sn 0 0
rclk clk 0 1k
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
.subckt vcostand
vs1 vs1x 0 0.11
vs3 vs3x 0 0.75
.ends
"""


def run_sequence(tmp_path, n=30, trigger="0", held="0", **kw):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the sequence test cannot run")
    run = StandInRun(tmp_path, n)
    deck = ("* the lock deck's sequence on a stand-in\n" + stand_in(n, trigger, held)
            + measure.loop_deck(run, 5, 0.85, {}, kv=130e6, s_held=S_HELD, **kw) + "\n.end\n")
    (tmp_path / "seq.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    proc = subprocess.run(["ngspice", "-b", "seq.sp"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=300)
    assert proc.returncode == 0, proc.stdout[-2000:] + proc.stderr[-2000:]
    ev = measure.read_events(tmp_path / "events.txt")
    t, vecs = measure.read_wrdata(tmp_path / "wave.txt")
    assert len(vecs) == len(NAMES) == len(measure.WAVE_VECTORS)
    return ev, t, dict(zip(NAMES, vecs))


@pytest.mark.parametrize("n", [30, 31])
def test_ref_is_placed_on_this_runs_edges(tmp_path, n):
    ev, t, w = run_sequence(tmp_path, n)
    assert ev["rearms"] == 0
    assert ev["t_fll"] < ev["t_dz"] < ev["t_ss"] < ev["t_step"]
    assert ev["t_dz"] - ev["t_fll"] == pytest.approx(measure.T_REF, abs=20e-12)
    assert ev["t_ss"] - ev["t_dz"] == pytest.approx(measure.T_REF, abs=20e-12)
    assert ev["bdf"] == pytest.approx(BUF_DELAY, abs=2e-12)
    assert ev["bdr"] == pytest.approx(BUF_DELAY, abs=2e-12)
    # stops A and B read the tank over one whole reference period: 40 ppm
    for key in ("fa", "fb"):
        assert ev[key] == pytest.approx(f_osc(n), rel=2e-6)
    t_osc = 1 / f_osc(n)
    zc = measure.crossings(t, w["ap_an"], 0.0)
    holds = measure.crossings(t, w["rclk"], 0.9, rising=False)
    holds = holds[(holds > ev["r1"]) & (holds < ev["t_step"])]
    # the first hold phase0(N) after a rising zero crossing (wrapped to +-T_vco/2): the script
    # predicts the crossings at the target frequency (the bench's VT moves put the loop there), and
    # this stand-in stays 40 ppm off, 0.26 ps a period from stop B on; then the same drift each period
    x = holds - zc[0]
    since = x - t_osc * np.round(x / t_osc)
    assert since[0] == pytest.approx(measure.phase0(n), abs=1.5e-12)
    assert np.allclose(np.diff(since), 40e-6 * measure.T_REF, atol=0.1e-12)   # interpolation
    # the buffered REF's rise DIV_LEAD after DIV's (the FLL's settle point), the same drift
    rises = measure.crossings(t, w["rclk"], 0.9)
    d = measure.crossings(t, w["div"], 0.9)
    lead = [r - d[np.argmin(np.abs(d - r))] for r in rises[rises > ev["t_fll"]][:3]]
    assert lead[0] == pytest.approx(measure.DIV_LEAD, abs=1.5e-12)
    # REF's high phase is T/2 + skew, |skew| within half an oscillator period
    assert abs(ev["skew"]) <= t_osc / 2 + 1e-12
    up = measure.crossings(t, w["refin"], 0.9)
    down = measure.crossings(t, w["refin"], 0.9, rising=False)
    r = up[up > ev["r1"] - 1e-12][0]
    assert down[down > r][0] - r == pytest.approx(measure.T_REF / 2 + ev["skew"], abs=0.5e-12)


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


def test_a_settled_loop_steps_at_the_first_check(tmp_path):
    # SP - SN = 0 from the start: the first test, T_PRESTEP after SSEN, passes; the run ends
    # T_AFTER + T_FREQ after the step
    ev, t, w = run_sequence(tmp_path)
    assert ev["end_state"] == 1
    assert ev["t_check"] == pytest.approx(ev["t_ss"] + measure.T_PRESTEP, abs=1e-12)
    assert 0 < ev["t_step"] - ev["t_check"] <= measure.T_REF
    assert t[-1] == pytest.approx(ev["t_step"] + measure.T_AFTER + measure.T_FREQ, abs=0.1e-9)


def test_the_step_waits_for_the_pull_in(tmp_path):
    # SP - SN decays from 0.3 V with 150 ns after 40 ns: the deck's test must pass where the bench's
    # Python (measure.settled_at, on the held values read at each hold) says it does
    ev, t, w = run_sequence(tmp_path, held="0.3*exp(-max(time - 40n, 0)/150n)")
    assert ev["end_state"] == 1
    holds = measure.crossings(t, w["rclk"], 0.9, rising=False) + measure.HOLD_READ
    holds = holds[(holds > ev["t_ss"]) & (holds < ev["t_step"])]
    err = measure.sample_at(t, w["sp_sn"], holds) / S_HELD * 1e12
    t_c = measure.settled_at(holds, err, ev["t_ss"], ev["t_step"])
    assert t_c == pytest.approx(ev["t_check"], abs=1e-12)
    assert t_c > ev["t_ss"] + measure.T_PRESTEP + 10 * measure.T_REF


def test_outside_in_the_pull_in_ends_the_run(tmp_path):
    ev, t, w = run_sequence(tmp_path, trigger="PWL(0 0 200n 0 200.1n 1.8 200.5n 1.8 200.6n 0)",
                            held="0.3*exp(-max(time - 40n, 0)/150n)")
    assert ev["end_state"] == 2
    assert "t_step" not in ev
    assert t[-1] == pytest.approx(ev["t_check"], abs=0.1e-9)


def test_outside_restarts_the_count(tmp_path):
    # OUTSIDE set once at 45 ns, after CLR has fallen (t_fll is at most 42.6 ns)
    ev, t, w = run_sequence(tmp_path, trigger="PWL(0 0 45n 0 45.1n 1.8 45.5n 1.8 45.6n 0)")
    assert ev["rearms"] == 1
    # after the re-arm one quiet period to DZEN and one more to SSEN
    assert ev["t_ss"] - ev["t_rearm"] == pytest.approx(2 * measure.T_REF, abs=50e-12)
    assert w["outside"][-1] < 0.9


def test_outside_that_stays_makes_the_deck_give_up(tmp_path):
    ev, t, w = run_sequence(tmp_path, trigger="PWL(0 0 45n 0 45.1n 1.8)")
    assert ev["rearms"] == measure.MAX_REARMS + 1
    assert "t_ss" not in ev and ev["end_state"] == 0
    assert np.max(w["ssen"]) < 0.9


def test_the_ten_cycle_run_steps_two_periods_after_ssen(tmp_path):
    # the ten-cycle run (cycles = 10), its first hold at ph0: no pull-in test; the step at the first
    # quarter period after REF's rise 2 periods after SSEN, the end 10 periods after SSEN
    ph0 = -12e-12
    ev, t, w = run_sequence(tmp_path, ph0=ph0, cycles=measure.TEN_CYCLES)
    assert ev["end_state"] == 1
    assert ev["t_check"] == pytest.approx(ev["t_ss"] + 2 * measure.T_REF, abs=1e-12)
    assert 0 < ev["t_step"] - ev["t_check"] <= measure.T_REF
    assert t[-1] == pytest.approx(ev["t_ss"] + measure.TEN_CYCLES * measure.T_REF, abs=0.1e-9)
    zc = measure.crossings(t, w["ap_an"], 0.0)
    holds = measure.crossings(t, w["rclk"], 0.9, rising=False)
    x = holds[holds > ev["r1"]][0] - zc[0]
    t_osc = 1 / f_osc(30)
    assert x - t_osc * np.round(x / t_osc) == pytest.approx(ph0, abs=1.5e-12)
