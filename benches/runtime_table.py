"""The sign-off's simulation cost, a bench a row and a corner a column, in CPU minutes (user +
system), from the run folders of one `signoff run` (README, "Run time").

Every deck ends with benches/cpu_minutes.sh, which prints its ngspice process's CPU time as
`cpu_minutes`; the model bench prints `cpu_total_minutes` (its decks, its logic tests and its own
Python), the loop bench `cpu_minutes` (its decks' ngspice). A run folder is one run: a corner, a
sample or an --at point; a bench's cell sums its runs at that corner. A run whose log holds neither
figure is counted and named under the table ("not printed"), never read as zero.

    python3 benches/runtime_table.py build/signoff/eupsa [build/signoff/vco ...] > build/runtime.md
"""
import pathlib
import re
import sys

CORNERS = ["tt_27C_1v80", "ss_125C_1v71", "ff_n40C_1v89", "ss_n40C_1v71", "ff_125C_1v89"]
SHORT = {"tt_27C_1v80": "tt", "ss_125C_1v71": "ss 125 C", "ff_n40C_1v89": "ff -40 C",
         "ss_n40C_1v71": "ss -40 C", "ff_125C_1v89": "ff 125 C"}
FIGURE = re.compile(r"^(cpu_total_minutes|cpu_minutes)\s*=\s*([0-9.eE+-]+)\s*$")


def run_cpu(log):
    """The run's CPU minutes from its log, or None when it printed neither figure."""
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        m = FIGURE.match(line.strip())
        if m:
            found[m.group(1)] = float(m.group(2))
    return found.get("cpu_total_minutes", found.get("cpu_minutes"))


def corner_of(name):
    """The corner a run folder's name starts with (CORNER, CORNER_ndiv_30, CORNER_sample_4)."""
    return next((c for c in CORNERS if name.startswith(c)), "other")


def collect(root):
    """{(group, bench): {corner: minutes}} and the runs without a figure, for one signoff folder.
    group is the path before spec/ (empty for the sign-off's own runs, faults/NAME for a fault)."""
    cells, missing = {}, []
    for log in sorted(root.rglob("*.log")):
        if log.name not in ("run.log", "command.log"):
            continue
        parts = log.relative_to(root).parts
        if "spec" not in parts[:-1]:
            continue
        k = parts.index("spec")
        if len(parts) < k + 4:
            continue
        group = "/".join(parts[:k])
        bench, run = parts[k + 1], parts[k + 2]
        key = (f"{root.name}: {group}" if group else root.name, bench)
        cpu = run_cpu(log)
        if cpu is None:
            missing.append(str(log))
            continue
        corner = corner_of(run)
        cells.setdefault(key, {})
        cells[key][corner] = cells[key].get(corner, 0.0) + cpu
    return cells, missing


def main(folders):
    cells, missing = {}, []
    for f in folders:
        root = pathlib.Path(f)
        if not root.is_dir():
            raise SystemExit(f"no run folder {f}")
        c, m = collect(root)
        cells.update(c)
        missing += m
    if not cells:
        raise SystemExit(f"no run with a CPU figure under {' '.join(folders)}")
    cols = CORNERS + (["other"] if any("other" in v for v in cells.values()) else [])
    print("| runs | bench | " + " | ".join(SHORT.get(c, c) for c in cols) + " | all |")
    print("|---|---|" + "---|" * (len(cols) + 1))
    total = 0.0
    for (group, bench), row in sorted(cells.items()):
        s = sum(row.values())
        total += s
        print(f"| {group} | {bench} | " + " | ".join(f"{row[c]:.2f}" if c in row else "-" for c in cols)
              + f" | {s:.1f} |")
    print(f"\nAll of it: {total:.1f} CPU minutes (core-minutes) over {len(cells)} benches and faults.")
    if missing:
        print(f"\nNot printed ({len(missing)} runs whose log holds no CPU figure, not counted):")
        for m in missing:
            print(f"- {m}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit(__doc__)
    sys.exit(main(sys.argv[1:]))
