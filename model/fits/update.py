#!/usr/bin/env python3
"""Regenerate the committed fits model/fits/CORNER.json: one command.

Runs the model bench (`signoff sim signoff/eupsa.toml model --corner C`, which runs
`python3 model/measure.py model`: every block measured in its own deck at the corner and the
z-domain model fitted) at each corner, at most --jobs at once, each into OUT/C, then copies each
run's fit.json here with a first key "generated" saying by what, from which run and tree.
    PATH=build/venv/bin:$PATH python3 model/fits/update.py --out /path/to/runs [--jobs 2]
    python3 model/fits/update.py --copy /path/to/runs      (copy from runs already made)
The loop bench's model comparison (model/agreement.py) reads these files, and the model bench
prints fit_drift_pct against them, so a fit left stale after a circuit changes is caught.
"""
import argparse
import datetime
import pathlib
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[2]
FITS = ROOT / "model" / "fits"
CORNERS = ["tt_27C_1v80", "ss_125C_1v71", "ff_n40C_1v89", "ss_n40C_1v71", "ff_125C_1v89"]
sys.path.insert(0, str(ROOT / "model"))
import blocks                                       # noqa: E402


def lines(text):
    """A netlist's statements, comments dropped, spaces and case normalised."""
    out = set()
    for line in text.splitlines():
        line = " ".join(line.split(";")[0].split()).lower()
        if line and not line.startswith("*"):
            out.add(line)
    return out


def cells_state(cells):
    """Which commit's cells a run simulated: HEAD's, or HEAD's but for the cells (circuits/CELL.spice,
    CELL defined in the run's netlist cells.spice) whose committed statements are not all in it."""
    git = lambda *a: subprocess.run(["git", *a], cwd=ROOT, capture_output=True, text=True).stdout
    head = git("rev-parse", "--short", "HEAD").strip() or "unknown"
    have = lines(cells.read_text()) if cells.exists() else set()
    listed = {line.split()[1] for line in have if line.startswith(".subckt ")}
    differ = [f for f in git("ls-files", "circuits").split()
              if f.endswith(".spice") and pathlib.Path(f).stem in listed
              and not lines(git("show", f"HEAD:{f}")) <= have]
    return f"tree {head}" + (f" except {', '.join(differ)}" if differ else " as committed")


def simulate(out, corners, jobs):
    """The model bench at each corner, at most jobs at once; the corners whose run failed."""
    todo, running, failed = list(corners), {}, []
    while todo or running:
        while todo and len(running) < jobs:
            c = todo.pop(0)
            log = open(out / f"{c}.log", "w")
            cmd = ["signoff", "sim", "signoff/eupsa.toml", "model", "--corner", c,
                   "--out", str(out / c)]
            running[c] = (subprocess.Popen(cmd, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT), log)
            print(f"started {c}: {' '.join(cmd)}", flush=True)
        time.sleep(5)
        for c, (proc, log) in list(running.items()):
            if proc.poll() is not None:
                log.close()
                del running[c]
                print(f"finished {c}: status {proc.returncode}", flush=True)
                if not list((out / c).rglob("fit.json")):
                    failed.append(c)
    return failed


def copy(out, corners):
    """Each run's fit.json to model/fits/CORNER.json with its header; the corners without one."""
    missing = []
    for c in corners:
        found = sorted((out / c).rglob("fit.json")) if (out / c).exists() else []
        if not found:
            missing.append(c)
            continue
        src = found[0]
        fit = blocks.fit_from_json(src.read_text())
        state = cells_state(src.parent / "cells.spice")
        stamp = datetime.datetime.fromtimestamp(src.stat().st_mtime, datetime.timezone.utc)
        header = (f"generated, do not edit: the model bench's fit at {c} "
                  f"(python3 model/measure.py model, run by signoff sim signoff/eupsa.toml model "
                  f"--corner {c}), run folder {src.parent}, written {stamp:%Y-%m-%d %H:%M} UTC, "
                  f"its cells those of {state}; copied by model/fits/update.py")
        (FITS / f"{c}.json").write_text(blocks.fit_json(fit, header))
        print(f"wrote model/fits/{c}.json from {src}")
    return missing


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", help="run the model bench at each corner into OUT/CORNER, then copy")
    ap.add_argument("--copy", help="copy only, from runs already in COPY/CORNER")
    ap.add_argument("--corners", default=",".join(CORNERS))
    ap.add_argument("--jobs", type=int, default=2, help="model benches at once (one thread each)")
    a = ap.parse_args()
    corners = a.corners.split(",")
    if bool(a.out) == bool(a.copy):
        ap.error("give --out (simulate and copy) or --copy (copy only)")
    out = pathlib.Path(a.out or a.copy).resolve()
    failed = []
    if a.out:
        out.mkdir(parents=True, exist_ok=True)
        failed = simulate(out, corners, a.jobs)
    missing = copy(out, corners)
    for c in sorted(set(failed) | set(missing)):
        print(f"no fit at {c}: see {out / c}.log")
    return 1 if failed or missing else 0


if __name__ == "__main__":
    sys.exit(main())
