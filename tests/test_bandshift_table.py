"""benches/bandshift_table.py: the drawn core's band shift from two vcocore runs' logs (the osc deck's figures)."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import bandshift_table  # noqa: E402


def write_run(root, scale, drop=None):
    for c in bandshift_table.CORNERS:
        d = root / "spec" / "vcocore" / c
        d.mkdir(parents=True)
        # the osc deck's names: GHz, and a band's ends by VT (lo = VT 0.4 V, the high frequency end)
        lines = ["fmin_ghz = %g" % (4.400 * scale), "fmax_ghz = %g" % (5.150 * scale),
                 "overlap_min_mhz = 60", "margin_mhz = 40"]
        for k in range(16):
            for x, f in (("lo", 5.150 - 0.040 * k), ("hi", 5.010 - 0.040 * k)):
                name = "f_b%02d_%s_ghz" % (k, x)
                if name != drop:
                    lines.append("%s = %g" % (name, f * scale))
        (d / "run.log").write_text("\n".join(lines) + "\n")


def test_shift_in_percent(tmp_path):
    write_run(tmp_path / "s", 1.0)
    write_run(tmp_path / "e", 0.99)
    sch = {c: bandshift_table.figures(str(tmp_path / "s"), c) for c in bandshift_table.CORNERS}
    ext = {c: bandshift_table.figures(str(tmp_path / "e"), c) for c in bandshift_table.CORNERS}
    out = bandshift_table.table(sch, ext).splitlines()
    assert "-1.00 / -1.00 %" in out[2]
    assert out[-1].startswith("| 15 | -45.5 / -44.1 |")   # 1 % of 4550 and 4410 MHz


def test_missing_band_end_fails(tmp_path):
    write_run(tmp_path / "s", 1.0, drop="f_b07_hi_ghz")
    with pytest.raises(SystemExit):
        bandshift_table.figures(str(tmp_path / "s"), "tt_27C_1v80")
