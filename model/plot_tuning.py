"""Tuning curves of the vco: f versus VT for every band at every corner, from the osc bench's run logs.

The osc deck prints f_bNN_lo_ghz, f_bNN_mid_ghz and f_bNN_hi_ghz: the band-NN frequency at
VT = 0.4, 0.85 and 1.3 V. This script reads those lines and draws f(VT), one line a band, one
colour a corner, with the locked target range 4.65 - 4.88 GHz shaded.

    python3 model/plot_tuning.py --run build/tuning    # logs of `signoff sim ... osc --corner C --out build/tuning`,
                                                       # one corner at a time into the same folder
    python3 model/plot_tuning.py LOG [LOG ...]         # given run.log files (corner from the path)
    -o docs/tuning.png                                 # output (default)
"""
import argparse
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

VT = {"lo": 0.4, "mid": 0.85, "hi": 1.3}  # V, the deck's three tuning voltages
CORNERS = ["tt_27C_1v80", "ss_125C_1v71", "ff_n40C_1v89", "ss_n40C_1v71", "ff_125C_1v89"]
COLOURS = {"tt_27C_1v80": "tab:green", "ss_125C_1v71": "tab:blue", "ff_n40C_1v89": "tab:red",
           "ss_n40C_1v71": "tab:purple", "ff_125C_1v89": "tab:orange"}
LINE = re.compile(r"^f_b(\d\d)_(lo|mid|hi)_ghz = ([-+0-9.eE]+)\s*$")


def read_bands(log):
    """f[band][vt] in GHz from one run.log: every line 'f_bNN_<lo|mid|hi>_ghz = value'."""
    f = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        m = LINE.match(line.strip())
        if m:
            f.setdefault(int(m.group(1)), {})[VT[m.group(2)]] = float(m.group(3))
    return f


def corner_of(log):
    """The corner name is the run directory's name: .../spec/osc/<corner>/run.log."""
    return Path(log).parent.name


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("logs", nargs="*")
    ap.add_argument("--run", default="build/tuning", help="signoff's --out folder of the osc run")
    ap.add_argument("--label", default="signoff sim signoff/eupsa.toml osc", help="the run, for the title")
    ap.add_argument("-o", "--out", default="docs/tuning.png")
    a = ap.parse_args()
    logs = a.logs or [str(Path(a.run) / "spec/osc" / c / "run.log") for c in CORNERS]
    missing = [l for l in logs if not Path(l).exists()]
    if missing:
        raise SystemExit("no run.log: " + ", ".join(missing))

    fig, ax = plt.subplots(figsize=(8, 5), dpi=100)
    ax.axhspan(4.65, 4.88, color="0.9", zorder=0, label="4.65-4.88 GHz (locked range)")
    for log in logs:
        corner = corner_of(log)
        bands = read_bands(log)
        if len(bands) != 16 or any(len(fv) != 3 for fv in bands.values()):
            raise SystemExit("%s: expected 16 bands x 3 VT, found %d bands" % (log, len(bands)))
        for k, (band, fv) in enumerate(sorted(bands.items())):
            vts = sorted(fv)
            ax.plot(vts, [fv[v] for v in vts], "-o", ms=2.5, lw=1, color=COLOURS.get(corner, "k"),
                    label=corner if k == 0 else None)
        if bands:
            top, bot = bands[min(bands)], bands[max(bands)]
            ax.annotate("code %d" % min(bands), (0.4, top[0.4]), fontsize=7, xytext=(2, 2),
                        textcoords="offset points", color=COLOURS.get(corner, "k"))
            ax.annotate("code %d" % max(bands), (1.3, bot[1.3]), fontsize=7, xytext=(-34, -9),
                        textcoords="offset points", color=COLOURS.get(corner, "k"))
    ax.set_xlabel("VT (V)")
    ax.set_ylabel("f (GHz)")
    ax.set_xlim(0.35, 1.35)
    ax.set_title("vco tuning: 16 bands x VT 0.4/0.85/1.3 V; run: %s" % a.label, fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8, loc="upper right")
    fig.tight_layout()
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(a.out)
    print("wrote", a.out, "from", ", ".join(logs))


if __name__ == "__main__":
    main()
