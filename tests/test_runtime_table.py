"""benches/runtime_table.py: a bench's runs summed by corner, the model bench's total preferred to its
decks' sum, and a run without a CPU figure named, not read as zero."""
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_sums_prefers_total_and_names_the_missing(tmp_path):
    run = tmp_path / "eupsa"
    write(run / "spec/spe/tt_27C_1v80_s1/run.log", "x = 1\ncpu_minutes = 0.25\n")
    write(run / "spec/spe/tt_27C_1v80_s2/run.log", "cpu_minutes = 0.5\n")
    write(run / "spec/model/ff_125C_1v89/command.log", "cpu_minutes = 3.0\ncpu_total_minutes = 4.5\n")
    write(run / "spec/osc/ss_125C_1v71/run.log", "osc ran, printed nothing\n")
    out = subprocess.run([sys.executable, str(ROOT / "benches/runtime_table.py"), str(run)],
                         capture_output=True, text=True, check=True).stdout
    spe = next(line for line in out.splitlines() if "| spe |" in line)
    assert "| 0.75 |" in spe
    model = next(line for line in out.splitlines() if "| model |" in line)
    assert "4.50" in model and "3.00" not in model
    assert "5.2 CPU minutes" in out
    assert "Not printed (1 runs" in out and "spec/osc/ss_125C_1v71/run.log" in out
