"""Writes docs/lock-corners.md's table from the loop bench's whole transistor runs of `make
lock-corners` (EUPSA_LOOP=whole under `signoff sim ... loop`): one row a corner and N, from each
run folder's command.log (`name = value` lines). A run that printed no `locked` figure is a
failure: its row gives the last line the bench wrote (the error), never a blank.

    python3 benches/lock_table.py RUN_FOLDER > docs/lock-corners.md
"""
import pathlib
import re
import sys

COLUMNS = [("locked", "locked", "{:.0f}"), ("freq_error_ppm", "fabric clock error (ppm)", "{:.2f}"),
           ("settle_ps", "settling, last 300 ns (ps)", "{:.2f}"),
           ("pull_in_ns", "pull-in (ns)", "{:.0f}"), ("step_error_pct", "model's step error (%)", "{:.1f}"),
           ("tr_div_count", "divider's count", "{:.0f}"),
           ("tr_corrections_right", "first corrections right (of 3)", "{:.0f}"),
           ("power_mw", "power (mW)", "{:.2f}"), ("cpu_minutes", "CPU minutes", "{:.1f}")]
FOLDER = re.compile(r"^(\w+?)_ndiv_(\d+)(?:\.0)?$")


def figures(log):
    out = {}
    for line in log.splitlines():
        if " = " in line and not line.startswith("#"):
            key, val = line.split(" = ", 1)
            try:
                out[key.strip()] = float(val)
            except ValueError:
                pass
    return out


def main(folder):
    runs = sorted(pathlib.Path(folder).glob("spec/loop/*/command.log"))
    if not runs:
        raise SystemExit(f"no loop run under {folder}/spec/loop")
    print("| corner | N | " + " | ".join(head for _, head, _ in COLUMNS) + " |")
    print("|---|---|" + "---|" * len(COLUMNS))
    for log in runs:
        m = FOLDER.match(log.parent.name)
        if not m:
            raise SystemExit(f"unparsed run folder name {log.parent.name}")
        text = log.read_text()
        fig = figures(text)
        if "locked" not in fig:
            last = [l for l in text.splitlines() if l.strip()][-1:] or ["(empty log)"]
            print(f"| {m.group(1)} | {m.group(2)} | failed: {last[0].strip()[:160]} |"
                  + " |" * (len(COLUMNS) - 1))
            continue
        cells = [fmt.format(fig[key]) if key in fig else "not printed" for key, _, fmt in COLUMNS]
        print(f"| {m.group(1)} | {m.group(2)} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main(sys.argv[1])
