#!/usr/bin/env python3
"""The logic's bench: lint, synthesis and the cocotb tests of eupsa_ctrl, with their figures.

    lint_warnings = warnings of `verilator --lint-only -Wall` on the logic
    cells         = sky130_fd_sc_hd cells after `yosys` synthesis (tt Liberty)
    tests         = cocotb test cases run (Icarus), failures = those that failed (each named)
    lock_time_n30_us, lock_time_n31_us = enable to the lock bit, band search included (plant named)

A failing test is a figure; a tool that cannot run (missing, a compile error, a simulator that
leaves no results) makes the script exit non-zero. It is the sign-off's `logic` command bench
(no corner); it works in $SIGNOFF_DIR, or build/logic when run by hand:
    python3 logic/run_tests.py [--out DIR] [--only lint,synth,tests]
"""
import argparse
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET

ROOT = pathlib.Path(__file__).resolve().parent.parent
LOGIC = ROOT / "logic"
SOURCES = [LOGIC / f for f in ("eupsa_sync.sv", "eupsa_band_counter.sv", "eupsa_seq.sv",
                               "eupsa_regs.sv", "eupsa_ctrl.sv")]
TOP = "eupsa_ctrl"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


class ToolError(Exception):
    """A tool that could not run: the bench fails, whatever the figures."""


def tool(name):
    path = shutil.which(name)
    if not path:
        raise ToolError(f"{name} is not on the PATH")
    return path


def lint(out):
    """Verilator's lint at -Wall; -Wno-fatal lets it finish so that every warning is counted."""
    cmd = [tool("verilator"), "--lint-only", "-Wall", "-Wno-fatal", "--top-module", TOP,
           *map(str, SOURCES)]
    r = subprocess.run(cmd, capture_output=True, text=True, cwd=out)
    (out / "lint.log").write_text(r.stdout + r.stderr)
    warnings = [l for l in (r.stdout + r.stderr).splitlines() if l.startswith("%Warning")]
    if r.returncode != 0:
        raise ToolError(f"verilator exited {r.returncode} (see {out / 'lint.log'})")
    for w in warnings:
        print("lint:", w)
    return len(warnings)


def synth(out):
    """Yosys: read_slang, generic synthesis, flops and gates mapped to sky130_fd_sc_hd (tt)."""
    lib = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LIBERTY
    if not lib.exists():
        raise ToolError(f"no Liberty at {lib}")
    avoid = "-dont_use *lpflow* -dont_use *probe*"       # low-power and probe cells: not for logic
    script = out / "synth.ys"
    script.write_text("\n".join([
        f"read_slang {' '.join(map(str, SOURCES))} --top {TOP}",
        f"synth -top {TOP} -flatten",
        f"dfflibmap -liberty {lib} {avoid}",
        f"abc -liberty {lib} {avoid}",
        "opt_clean",
        f"tee -o {out / 'stat.txt'} stat -liberty {lib}",
        f"write_verilog -noattr {out / 'eupsa_ctrl_sky130hd.v'}",
    ]) + "\n")
    r = subprocess.run([tool("yosys"), "-q", "-l", str(out / "yosys.log"), "-s", str(script)],
                       capture_output=True, text=True, cwd=out)
    if r.returncode != 0:
        raise ToolError(f"yosys exited {r.returncode}: {r.stderr.strip()[-400:]}")
    stat = (out / "stat.txt").read_text()
    m = re.search(r"^\s*(\d+)\s+\S+\s+cells\s*$", stat, re.M)
    if not m:
        raise ToolError("no cell count in yosys's statistics")
    if re.search(r"\$_(DLATCH|SR)", stat):
        raise ToolError("synthesis left latches or unmapped cells")
    return int(m.group(1))


def tests(out, cases=None, fit=None):
    """The cocotb tests in tests/logic/tb_ctrl.py on Icarus (all, or the named cases), with the
    plant fitted at a corner when fit names the model bench's pickle; returns (run, failed names,
    figures)."""
    tool("iverilog")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as e:
        raise ToolError(f"cocotb is not installed: {e}") from e
    results = out / "figures.json"
    results.unlink(missing_ok=True)
    xml = out / "results.xml"
    xml.unlink(missing_ok=True)
    runner = get_runner("icarus")
    env = {"LOGIC_RESULTS": str(results)}
    if fit:
        env["EUPSA_FIT"] = str(fit)
    try:
        runner.build(sources=SOURCES, hdl_toplevel=TOP, build_dir=out / "sim", always=True,
                     log_file=out / "build.log")
        runner.test(test_module="tb_ctrl", hdl_toplevel=TOP, build_dir=out / "sim",
                    test_dir=ROOT / "tests" / "logic", results_xml=str(xml), seed=1,
                    testcase=cases, extra_env=env, log_file=out / "sim.log")
    except (SystemExit, subprocess.CalledProcessError, RuntimeError) as e:
        if not xml.exists():
            raise ToolError(f"the simulation did not run: {e!r} (see {out})") from e
    if not xml.exists():
        raise ToolError("the simulator left no results")
    cases = list(ET.parse(xml).getroot().iter("testcase"))
    failed = [c.get("name") for c in cases
              if c.find("failure") is not None or c.find("error") is not None]
    figures = json.loads(results.read_text()) if results.exists() else {}
    return len(cases), failed, figures


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")))
    ap.add_argument("--only", default="lint,synth,tests")
    ap.add_argument("--cases", help="comma-separated test cases (default: every case)")
    ap.add_argument("--fit", help="the model bench's fit at a corner (pickle): the tests' plant")
    args = ap.parse_args()
    out = pathlib.Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    steps = args.only.split(",")
    try:
        if "tests" in steps:
            cases = args.cases.split(",") if args.cases else None
            n, failed, figures = tests(out, cases, args.fit)
            for name in failed:
                print(f"miss: {name}")
            print(f"plant: {figures.get('plant', 'none')}")
            print(f"tests = {n}")
            print(f"failures = {len(failed)}")
            for ndiv in (30, 31):
                t = figures.get(f"lock_time_n{ndiv}_us")
                if t is None:                       # no lock: a figure past any limit
                    print(f"lock_time_n{ndiv}_us = 999")
                else:
                    print(f"lock_time_n{ndiv}_us = {t:.2f}")
            if n == 0:
                raise ToolError("no test ran")
        if "lint" in steps:
            print(f"lint_warnings = {lint(out)}")
        if "synth" in steps:
            print(f"cells = {synth(out)}")
    except ToolError as e:
        print(f"logic bench: a tool could not run: {e}")
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
