"""Arithmetic of the z-domain loop model (model/loop.py) and the model bench's fits (model/blocks.py)."""
import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import blocks  # noqa: E402
import loop  # noqa: E402


def test_expm_matches_eigen_decomposition():
    m = np.random.RandomState(3).randn(5, 5) * 4
    w, v = np.linalg.eig(m)
    ref = (v @ np.diag(np.exp(w)) @ np.linalg.inv(v)).real
    assert np.allclose(loop.expm(m), ref, rtol=1e-9, atol=1e-9 * np.abs(ref).max())


def test_filter_step_conserves_charge():
    """A current I for tau, then nothing to T: the network holds I tau, however it shares it."""
    flt = loop.Filter(r=5e3, c1=60e-12, c2=1e-12, r_b=760.0, c_vt=3.4e-12)
    i, tau = 50e-6, 0.7e-9
    phi, gamma = flt.piece(tau)
    x = gamma * i
    phi2, _ = flt.piece(loop.T_REF - tau)
    x = phi2 @ x
    assert flt.charge(x) == pytest.approx(i * tau, rel=1e-9)
    # and after a long time every node sits at the same voltage, I tau / C_total
    phi_long, _ = flt.piece(2e-6)
    x = phi_long @ x
    v = i * tau / (flt.c1 + flt.c2 + flt.c_vt)
    assert x[:3] == pytest.approx([v, v, v], rel=1e-6)


def test_filter_impedance_at_low_frequency_is_the_total_capacitance():
    flt = loop.Filter()
    s = 2j * math.pi * 1e3
    c = (1 / flt.impedance(s)).imag / (2 * math.pi * 1e3)
    assert c == pytest.approx(flt.c1 + flt.c2 + flt.c_vt, rel=1e-4)


def test_first_order_loop_matches_its_analytic_bandwidth():
    """C1 a short, C2 and the varactor branch fast: VT = I R inside the pulse, so a cycle adds
    beta (r - theta) with beta = g_m S R tau K_v / f_vco, H(z) = beta / (z - 1 + beta), whose
    -3 dB satisfies cos(w T) = (1 + (1 - beta)^2 - 2 beta^2) / (2 (1 - beta))."""
    lp = loop.Loop(g_m=20e-6, tau=0.7e-9, slope=14.3e9, kv=130e6, f_vco=30 * loop.F_REF,
                   filt=loop.Filter(r=5e3, c1=1e-6, c2=1e-14, r_b=10.0, c_vt=1e-15))
    beta = lp.g_m * lp.slope * lp.filt.r * lp.tau * lp.kv / lp.f_vco
    cos_wt = (1 + (1 - beta) ** 2 - 2 * beta ** 2) / (2 * (1 - beta))
    f3 = math.acos(cos_wt) / (2 * math.pi * loop.T_REF)
    bw, pk = loop.bandwidth_peaking(lp, n=3000)
    assert bw == pytest.approx(f3, rel=0.01)
    assert pk < 0.05


def test_z_domain_approaches_continuous_time_for_a_slow_loop():
    """With the bandwidth far below f_ref the sampled loop is the continuous one."""
    lp = loop.Loop(g_m=130e-6 * 0.1, filt=loop.Filter(r=20e3, c1=600e-12))
    bz, pz = loop.bandwidth_peaking(lp, n=3000)
    bc, pc = loop.continuous_bandwidth_peaking(lp)
    assert bz == pytest.approx(bc, rel=0.03)
    assert pz == pytest.approx(pc, abs=0.1)


def test_k_d_is_the_architecture_figure():
    """130 uA/V, 0.7 ns, 14.3 mV/ps at 4.6875 GHz: 6.9 uA/rad."""
    assert loop.k_d(loop.Loop()) == pytest.approx(6.9e-6, rel=0.01)


def test_too_much_gain_is_unstable():
    lp = loop.Loop(g_m=130e-6 * 200)
    assert not loop.stable(lp)
    assert math.isinf(loop.bandwidth_peaking(lp)[1])


def test_fll_pump_dead_zone_and_sign():
    p = loop.FllPump(i_up=150e-6, i_dn=140e-6, dz=250e-12, t_outside=260e-12)
    assert p.charge(400e-12, dzen=0) == pytest.approx(-150e-6 * 400e-12)   # UP sinks
    assert p.charge(-400e-12, dzen=1) == pytest.approx(140e-6 * 150e-12)   # DN sources the excess
    assert p.charge(200e-12, dzen=1) == 0.0


def test_held_transfer_default_slope_and_table():
    h = loop.HeldTransfer()
    f = 30 * loop.F_REF
    assert (h(0.5e-12, f) - h(-0.5e-12, f)) / 1e-12 == pytest.approx(14.3e9, rel=1e-3)
    t = np.linspace(-100e-12, 100e-12, 21)
    ht = loop.HeldTransfer(table_t=t, table_v=1e9 * t)
    assert ht(10e-12, f) == pytest.approx(0.01)


@pytest.mark.parametrize("ndiv", [30, 31])
def test_plant_locks(ndiv):
    plant = loop.Plant()
    f_t = ndiv * loop.F_REF
    band = int(np.argmin(np.abs(plant.bands.f_mid - f_t)))
    out = loop.acquire(plant, band, ndiv)
    f = np.array([o[0] for o in out[-200:]])
    assert abs(np.mean(f) - f_t) / f_t < 1e-6
    assert not any(o[1] for o in out[-500:])
    assert abs(plant.t_e) < 2e-12


def test_plant_outside_flags_a_wrong_band():
    plant = loop.Plant()
    out = [plant.step(0, 0, 1, 1, 1, 0, 30) for _ in range(300)]
    assert any(o[1] for o in out[-50:])


def test_phase_step_settles_and_matches_the_linear_loop():
    """A small (1 ps) step on the Plant follows the linearised loop; 15 ps settles to its start."""
    plant = loop.Plant()
    band = int(np.argmin(np.abs(plant.bands.f_mid - 30 * loop.F_REF)))
    loop.acquire(plant, band, 30)
    base = plant.t_e
    t, e, _ = loop.phase_step(plant, band, 0, 30, step=1e-12, settle=200, cycles=150)
    lp = loop.Loop(filt=plant.filt, kv=abs(plant.bands.kv))
    _, el = loop.phase_step_linear(lp, step=1e-12, cycles=150)
    assert np.max(np.abs((e - base) - el)) < 0.1e-12
    t, e, _ = loop.phase_step(plant, band, 0, 30, step=15e-12, settle=300, cycles=300)
    assert e[0] - base == pytest.approx(15e-12, abs=1e-12)
    assert abs(e[-1] - base) < 0.2e-12


def test_step_error_pct():
    t = np.linspace(0, 100e-9, 50)
    e = 15e-12 * np.exp(-t / 30e-9)
    assert loop.step_error_pct(t, e, t, e) == 0.0
    assert loop.step_error_pct(t, e, t, e + 1.5e-12) == pytest.approx(10.0)


def test_budget_box_spans_the_gain_spread():
    lo, hi, pk, rows = loop.budget_box(4.3e3, 90e-12, 1e-12)
    assert len(rows) == 2 * 3 * 3 * 3 * 3
    assert lo < hi and pk > 0


def test_zero_slope_and_pfd_fit():
    x = np.linspace(-50e-12, 50e-12, 101)
    x0, s = blocks.zero_slope(x, 2e9 * (x - 5e-12), 0.0)
    assert x0 == pytest.approx(5e-12, abs=1e-15) and s == pytest.approx(2e9)
    rows = [(dt * 1e-12, max(dt - 250, 0) * 1e-12, int(dt >= 275)) for dt in range(0, 425, 25)]
    fit = blocks.fit_pfd(rows)
    assert fit["dz"] == pytest.approx(250e-12)
    assert fit["t_outside"] == pytest.approx(262.5e-12)


def test_detector_fit_reads_the_slopes_at_the_null():
    """A detector table as the deck writes it (32 holds walking 1/29 of a period, wrapped to one
    period, sorted): a flattened sine h(t_e) with slope S at t0 and a pump q = g_m tau (h - v0),
    whose null lies where h = v0. fit_detector finds the null and S and G = g_m tau S there, and
    g_m from their ratio exactly."""
    f = 30 * loop.F_REF
    held = loop.HeldTransfer(slope=14e9, a=0.5)
    t0, v0, gm_tau = 5e-12, 0.02, 100e-6 * 0.8e-9
    t = (-40e-12 + np.arange(32) / (29 * f)) % (1 / f)
    t_e = np.sort(np.where(t > 0.5 / f, t - 1 / f, t))
    v = np.array([held(x - t0, f) for x in t_e])
    det = {"t_e": t_e, "v": v, "q": gm_tau * (v - v0), "cm": np.zeros_like(v)}
    got = blocks.fit_detector(det, 0.8e-9)
    t_null = t0 + math.asin(math.atanh(v0 / 0.5) * 0.5 * 2 * math.pi * f / 14e9) / (2 * math.pi * f)
    s_null = 14e9 * math.cos(2 * math.pi * f * (t_null - t0)) * (1 - (v0 / 0.5) ** 2)
    assert got["t_lock"] == pytest.approx(t_null, abs=0.1e-12)
    assert got["slope"] == pytest.approx(s_null, rel=0.015)         # the cubic reads about 1 % low
    assert got["gain"] == pytest.approx(gm_tau * s_null, rel=0.015)
    assert got["g_m"] == pytest.approx(100e-6, rel=0.01)
    assert got["v_null"] == pytest.approx(v0, abs=1e-3)


def test_integrate_a_rectangle():
    t = np.linspace(0, 10e-9, 1001)
    i = np.where((t > 2e-9) & (t < 3e-9), 1e-3, 0.0)
    assert blocks.integrate(t, i, 0, 10e-9) == pytest.approx(1e-12, rel=0.02)
    with pytest.raises(RuntimeError):
        blocks.integrate(t, i, 0, 11e-9)


@pytest.mark.parametrize("ndiv,frac", [(30, 0.4), (31, -0.4), (30, -0.45), (31, 0.45)])
def test_model_pulls_in_from_the_hand_off_phase(ndiv, frac):
    """RV-10: the fitted model at tt (the committed fit) from the first hold frac T_vco after the
    held null, DIV 22 ps before REF: no OUTSIDE, no cycle slip, and the bench's settling test
    passes within T_PULL_MAX."""
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
    import agreement
    import measure
    fit = blocks.committed_fit("tt_27C_1v80")
    vt, _ = measure.preset_vt(blocks.FINE_VT, fit["bands"]["fine"][ndiv]["f"], ndiv * loop.F_REF)
    plant, _ = agreement.model_plant(fit, ndiv, vt, 0.0, fit["v_null"][ndiv])
    f = plant.bands.f(0, vt)
    t_b, v_b = agreement.rising_branch(plant.held)
    t0 = float(np.interp(0.0, v_b, t_b))
    v1 = plant.held(t0 + frac / f, f)
    # the first hold lands past the held transfer's peak: the root on that side is taken
    assert agreement.first_hold_te(plant.held, f, v1, frac / f) == pytest.approx(t0 + frac / f,
                                                                                abs=0.3e-12)
    r = agreement.model_pull_in(fit, ndiv, fit["slope"][ndiv], vt, v1, frac / f, 0.0,
                                -measure.DIV_LEAD, loop.T_REF / 2, cycles=600)
    assert r["outside"] == 0 and r["slips"] == 0
    assert r["settled"] is not None and r["settled"] < measure.T_PULL_MAX
    assert r["pull_in"] < r["settled"]
    assert abs(r["errs"][-1]) < 2
