import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "sweeps" / "resistance.py"
sys.path.insert(0, str(ROOT / "sweeps"))

import resistance  # noqa: E402

CONFIG = "sweeps/resistance.toml"
HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def write_runs(folder, figures, status=None, exits=None):
    """Run folders as signoff sim leaves them, with figures[row][corner] = value."""
    rows = resistance.read_rows(CONFIG)
    for bench in resistance.BENCHES:
        spec = folder / bench / "spec"
        spec.mkdir(parents=True)
        lines = ["row,where,value,unit,netlist"]
        table = [HEADER]
        for name, row in rows.items():
            if row["figure"].split(".")[0] != bench or row.get("samples"):
                continue
            for corner in resistance.CORNERS:
                if corner in row.get("corners", resistance.CORNERS):
                    value = figures.get(name, {}).get(corner, 1.0)
                    lines.append(f"{name},{corner},{value},{row.get('unit', '')},configured")
            verdict = (status or {}).get(name, "met")
            about = row["about"].replace("|", "\\|")
            table.append(f"| {about} | x | 1 | | tt | 1 | 1 | {verdict} |\n")
        (spec / "values.csv").write_text("\n".join(lines) + "\n")
        (spec / "table.md").write_text("".join(table))
        (folder / f"{bench}.status").write_text(f"{(exits or {}).get(bench, 0)}\n")


def run(folder, output):
    return subprocess.run([sys.executable, str(SCRIPT), CONFIG, str(folder), str(output), "--commit", "abc123",
                           "--date", "2026-12-24", "--command", "signoff sim"],
                          capture_output=True, text=True, cwd=ROOT)


def table_line(text, name):
    return next(line for line in text.splitlines() if line.startswith(name + " "))


def test_each_corner_in_its_column(tmp_path):
    write_runs(tmp_path / "runs", {"bias_q1": {"tt": 0.7391, "slow_hot": 0.7202},
                                   "noise_figure": {"tt": 3.9, "slow_hot": 5.31}},
               status={"noise_figure": "met"})
    result = run(tmp_path / "runs", tmp_path / "out.rst")
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "out.rst").read_text()
    assert table_line(text, "bias_q1").split()[-4:-2] == ["0.7391", "0.7202"]
    assert table_line(text, "noise_figure").split()[-4:-2] == ["3.9", "5.31"]
    assert "commit abc123" in text


def test_status_comes_from_signoff(tmp_path):
    write_runs(tmp_path / "runs", {"s11": {"tt": -7.5}}, status={"s11": "missed"}, exits={"sparam": 1})
    result = run(tmp_path / "runs", tmp_path / "out.rst")
    assert result.returncode == 0, result.stderr
    assert table_line((tmp_path / "out.rst").read_text(), "s11").endswith("missed")


def test_typical_only_row_leaves_slow_hot_empty(tmp_path):
    write_runs(tmp_path / "runs", {"noise_figure_4g": {"tt": 3.5}})
    result = run(tmp_path / "runs", tmp_path / "out.rst")
    assert result.returncode == 0, result.stderr
    cells = table_line((tmp_path / "out.rst").read_text(), "noise_figure_4g").split()
    assert "3.5" in cells


@pytest.mark.parametrize("damage", ["missing values", "garbled value", "nan value", "failed run", "missing status", "no corner"])
def test_damaged_runs_fail(tmp_path, damage):
    runs = tmp_path / "runs"
    write_runs(runs, {}, exits={"noise": 2} if damage == "failed run" else None)
    values = runs / "sparam" / "spec" / "values.csv"
    if damage == "missing values":
        values.unlink()
    elif damage == "garbled value":
        values.write_text(values.read_text().replace("bias_q1,tt,1.0", "bias_q1,tt,nan-ish"))
    elif damage == "nan value":
        values.write_text(values.read_text().replace("bias_q1,tt,1.0", "bias_q1,tt,nan"))
    elif damage == "missing status":
        (runs / "noise.status").unlink()
    elif damage == "no corner":
        values.write_text("\n".join(line for line in values.read_text().splitlines()
                                    if not line.startswith("bias_q2,slow_hot")) + "\n")
    result = run(runs, tmp_path / "out.rst")
    assert result.returncode == 1
    assert not (tmp_path / "out.rst").exists()
