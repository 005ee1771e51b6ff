import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from test_benches import Z0, errors, run_bench, tone_amplitudes

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "sweeps" / "compression.py"
FIGURES = ["compression_full_db", "gain_small_full_db", "gain_target_full_db", "pin_target_full_dbm"]
LINEAR = 10.0
# the cubic terms of tests/cases/dut_cubic.sp and dut_compressive.sp
CUBIC = {"dut_cubic": 1333.0, "dut_compressive": -2e4}


def incident(pin_dbm):
    return math.sqrt(2 * Z0 * 1e-3 * 10 ** (pin_dbm / 10))


def dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / (2 * Z0) / 1e-3)


def cubic_gain_db(pin_dbm, cubic):
    """Fundamental at rfout against the incident wave, for a tone through the fixture into the cubic."""
    emf = 2 * incident(pin_dbm)
    amplitude = tone_amplitudes((4.6e9,), emf)[0]
    return 20 * math.log10((LINEAR * amplitude + 0.75 * cubic * amplitude ** 3) / (emf / 2))


# the bench on memoryless cubics

@pytest.mark.parametrize("case", ["dut_cubic", "dut_compressive"])
def test_compression_of_a_cubic(tmp_path, case):
    figures, log = run_bench(tmp_path, "compression", case)
    assert not errors(log), errors(log)
    small, target = cubic_gain_db(-62, CUBIC[case]), cubic_gain_db(-32, CUBIC[case])
    assert figures["pin_target_full_dbm"] == pytest.approx(-32, abs=0.02)
    assert figures["gain_small_full_db"] == pytest.approx(small, abs=0.005)
    assert figures["gain_target_full_db"] == pytest.approx(target, abs=0.005)
    assert figures["compression_full_db"] == pytest.approx(small - target, abs=0.002)


def test_cubic_cases_differ_in_sign():
    # the positive cubic expands by 0.09 dB at -32 dBm, and the negative one compresses by 1.4 dB
    assert cubic_gain_db(-62, CUBIC["dut_cubic"]) - cubic_gain_db(-32, CUBIC["dut_cubic"]) < -0.05
    assert 1 < cubic_gain_db(-62, CUBIC["dut_compressive"]) - cubic_gain_db(-32, CUBIC["dut_compressive"]) < 2


def test_compression_stops_on_a_failed_run(tmp_path):
    figures, log = run_bench(tmp_path, "compression", "dut_cubic_unsolvable")
    assert errors(log)
    assert not figures.keys() & set(FIGURES)
    # the run at -62 dBm is complete, and the one at -32 dBm stops the deck before anything is printed
    assert "error: the run at -32 dBm ended before 35 ns" in log


def test_compression_stops_while_the_gain_moves(tmp_path):
    figures, log = run_bench(tmp_path, "compression", "dut_drifting")
    assert errors(log)
    assert "error: the gain at -62 dBm moves by" in log
    assert not figures.keys() & set(FIGURES)


# the record of the sweep, on windows of known cubics

HEADER = " time            output          v(src)         "
LEVELS = [-62, -45, -42.5, -40, -37.5, -35, -32.5, -30, -27.5, -25, -22.5]
# ngspice's window after linearize: 40 to 50 ns in 5 ps, both ends included
TIME = 40e-9 + 5e-12 * np.arange(2001)
LOSS = 1 - 10 ** (-1 / 20)


def write_window(path, out, src, header=HEADER):
    rows = "".join(f" {t:.8e}  {a:.8e}  {b:.8e} \n" for t, a, b in zip(TIME, out, src))
    path.write_text(header + "\n" + rows)


def write_cubic(folder, cubic, levels=LEVELS, settling=0.0):
    """Windows of y = 10 x + cubic x^3 for x the incident wave, and a gain that settles by settling over 10 ns."""
    folder.mkdir(exist_ok=True)
    for index, level in enumerate(levels, 1):
        src = 2 * incident(level) * np.cos(2 * np.pi * 4.6e9 * (TIME - 40e-9) + 0.4)
        x = src / 2
        out = (LINEAR * x + cubic * x * x * x) * (1 + settling * (TIME - 40e-9) / 10e-9)
        write_window(folder / f"full{index}.txt", out, src)
    return folder


def point_dbm(cubic, small_dbm=-62, scale=1.0):
    """Incident power at which the gain is 1 dB below its value at small_dbm, for a cubic on scale times
    the incident wave."""
    k = -0.75 * cubic / LINEAR
    small = (scale * incident(small_dbm)) ** 2
    ratio = 10 ** (-1 / 20)
    return dbm(math.sqrt((1 - ratio + ratio * k * small) / k) / scale)


def run(folder, output):
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder), str(output), "--commit", "0123456789ab",
                             "--date", "2000-01-02", "--command",
                             "signoff sim sweeps/compression.toml compression_sweep"],
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = float(value)
    return result, figures


@pytest.mark.parametrize("cubic, status", [(-5e3, "met"), (-2e4, "met"), (-1.5e5, "missed"), (-1e6, "missed")])
def test_compression_point_of_a_cubic(tmp_path, cubic, status):
    output = tmp_path / "compression.rst"
    result, figures = run(write_cubic(tmp_path / "run", cubic), output)
    assert result.returncode == 0, result.stderr
    small = 20 * math.log10(LINEAR + 0.75 * cubic * incident(-62) ** 2)
    assert figures["gain_small_full_db"] == pytest.approx(small, abs=1e-4)
    assert figures["p1db_full_dbm"] == pytest.approx(point_dbm(cubic), abs=1e-3)
    # while -62 dBm is uncompressed, the point of a1 x - a3 x^3 is where x = sqrt(4/3 (1 - 10^(-1/20)) a1 / a3)
    if cubic >= -2e4:
        assert figures["p1db_full_dbm"] == pytest.approx(dbm(math.sqrt(LOSS * 4 / 3 * LINEAR / -cubic)), abs=0.01)
    text = output.read_text()
    assert f"{figures['p1db_full_dbm']:.2f} dBm" in text
    assert f" {status}\n" in text
    assert ("**PASSED.**" if status == "met" else "**FAILED.**") in text
    assert "NOT REACHED" not in text
    assert "commit 0123456789ab" in text and "``signoff sim sweeps/compression.toml compression_sweep``" in text


def test_levels_in_any_order(tmp_path):
    levels = [-30, -62, -22.5, -45, -33.3, -41, -27]
    result, figures = run(write_cubic(tmp_path / "run", -2e4, levels), tmp_path / "compression.rst")
    assert result.returncode == 0, result.stderr
    assert figures["p1db_full_dbm"] == pytest.approx(point_dbm(-2e4), abs=1e-3)
    lines = (tmp_path / "compression.rst").read_text().splitlines()
    inputs = [float(line.split()[0]) for line in lines if line[:1] == "-" and line[1:2].isdigit()]
    assert inputs == pytest.approx(sorted(levels), abs=0.01)


@pytest.mark.parametrize("cubic", [-500.0, 0.0, 2e4])
def test_sweep_that_never_compresses(tmp_path, cubic):
    output = tmp_path / "compression.rst"
    result, figures = run(write_cubic(tmp_path / "run", cubic), output)
    # the record says so, and no point is printed or written
    assert result.returncode == 0, result.stderr
    assert "p1db_full_dbm" not in figures
    text = output.read_text()
    assert "**NOT REACHED.**" in text and "PASSED" not in text
    assert "holds no 1 dB compression point" in text
    row = next(line for line in text.splitlines() if line.startswith("full gain"))
    assert row.endswith("not reached") and row.count("not reached") == 2
    assert "NOT REACHED" in result.stdout


def garble(folder, index, change):
    path = folder / f"full{index}.txt"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(change(lines)))


def test_missing_folder(tmp_path):
    result, figures = run(tmp_path / "nothing", tmp_path / "compression.rst")
    assert result.returncode != 0 and "error" in result.stderr
    assert not figures and not (tmp_path / "compression.rst").exists()


@pytest.mark.parametrize("damage, says", [
    (lambda folder: (folder / "full4.txt").unlink(), "not 1 to"),
    (lambda folder: [(folder / f"full{index}.txt").unlink() for index in range(1, 12)], "no full gain window"),
    (lambda folder: [(folder / f"full{index}.txt").unlink() for index in range(6, 12)], "needs 5 or more"),
    (lambda folder: garble(folder, 2, lambda lines: lines[:500] + [lines[500][:30] + "\n"] + lines[501:]), "values"),
    (lambda folder: garble(folder, 3, lambda lines: lines[:9] + [lines[9].replace("e-", "x-", 1)] + lines[10:]),
     "not a number"),
    (lambda folder: garble(folder, 5, lambda lines: [lines[0].replace("v(src)", "v(rfin)")] + lines[1:]), "columns"),
    (lambda folder: garble(folder, 6, lambda lines: lines[:1]), "no waveform"),
    (lambda folder: garble(folder, 7, lambda lines: lines[:-400]), "periods"),
    (lambda folder: garble(folder, 1, lambda lines: lines[:100] + lines[101:]), "uniform"),
    (lambda folder: garble(folder, 8, lambda lines: lines[:5] + [lines[5].replace(lines[5].split()[1], "nan")]
                           + lines[6:]), "not finite"),
])
def test_garbled_window(tmp_path, damage, says):
    folder = write_cubic(tmp_path / "run", -2e4)
    damage(folder)
    output = tmp_path / "compression.rst"
    output.write_text("earlier record\n")
    result, figures = run(folder, output)
    assert result.returncode != 0
    assert "error" in result.stderr and says in result.stderr
    assert not figures and output.read_text() == "earlier record\n"


@pytest.mark.parametrize("levels, says", [
    ([-45, -42.5, -40, -37.5, -35, -32.5, -30, -27.5, -25, -22.5], "not the small-signal level"),
    ([-62, -42.5, -40, -37.5, -35, -32.5, -30, -27.5, -25, -22.5], "not from -45 to -22.5"),
    ([-62, -45, -42.5, -40, -37.5, -35, -32.5, -30, -27.5, -25], "not from -45 to -22.5"),
    ([-62, -45, -40, -40, -35, -30, -25, -22.5], "same level"),
])
def test_sweep_that_misses_a_level(tmp_path, levels, says):
    result, figures = run(write_cubic(tmp_path / "run", -2e4, levels), tmp_path / "compression.rst")
    assert result.returncode != 0
    assert "error" in result.stderr and says in result.stderr
    assert not figures


def test_unsettled_window(tmp_path):
    # 1% over the window puts 0.043 dB between its halves
    result, figures = run(write_cubic(tmp_path / "run", -2e4, settling=0.01), tmp_path / "compression.rst")
    assert result.returncode != 0
    assert "not settled" in result.stderr
    assert not figures


# the sweep deck on a memoryless cubic

def test_sweep_deck_on_a_cubic(tmp_path):
    _, log = run_bench(tmp_path, "compression_sweep", "dut_compressive")
    assert not errors(log), errors(log)
    assert sorted(path.name for path in tmp_path.glob("full*.txt")) == sorted(f"full{i}.txt" for i in range(1, 12))
    result, figures = run(tmp_path, tmp_path / "compression.rst")
    assert result.returncode == 0, result.stderr

    # the fixture sets the tone at rfin, scale times the incident wave
    scale = 2 * tone_amplitudes((4.6e9,), 1.0)[0]
    assert figures["gain_small_full_db"] == pytest.approx(cubic_gain_db(-62, CUBIC["dut_compressive"]), abs=0.005)
    # the transient puts about 0.003 dB into the gains, and the compression rises by only 0.25 dB per dB here
    assert figures["p1db_full_dbm"] == pytest.approx(point_dbm(CUBIC["dut_compressive"], scale=scale), abs=0.02)
