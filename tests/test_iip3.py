import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from test_benches import Z0, errors, run_bench, tone_amplitudes

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "sweeps" / "iip3.py"
HEADER = " time            output          v(src)          v(mid)         "
LEVELS = [-55, -52.5, -50, -47.5, -45, -42.5, -40]
# ngspice's window after linearize: 50 to 100 ns in 2.5 ps, both ends included
TIME = 50e-9 + 2.5e-12 * np.arange(20001)
LINEAR, CUBIC = 10.0, 1333.0


def incident(pin_dbm):
    return math.sqrt(2 * Z0 * 1e-3 * 10 ** (pin_dbm / 10))


def cosine(amplitude, frequency, phase=0.0):
    return amplitude * np.cos(2 * np.pi * frequency * (TIME - 50e-9) + phase)


def write_window(path, out, src, mid, header=HEADER):
    rows = "".join(f" {t:.8e}  {a:.8e}  {b:.8e}  {c:.8e} \n" for t, a, b, c in zip(TIME, out, src, mid))
    path.write_text(header + "\n" + rows)


def sources(pin_dbm):
    emf = 2 * incident(pin_dbm)
    tone1, tone2 = cosine(emf, 4.60e9, 0.3), cosine(emf, 4.62e9, 1.1)
    return tone1 + tone2, tone2


def write_cubic(folder, levels=LEVELS):
    folder.mkdir(exist_ok=True)
    for index, level in enumerate(levels, 1):
        src, mid = sources(level)
        rfin = src / 2
        write_window(folder / f"tones{index}.txt", LINEAR * rfin + CUBIC * rfin * rfin * rfin, src, mid)
    return folder


def write_tones(folder, gains, levels=LEVELS):
    """Each component is gain * A^order at the output, for a tone of incident amplitude A."""
    folder.mkdir(exist_ok=True)
    for index, level in enumerate(levels, 1):
        src, mid = sources(level)
        amplitude = incident(level)
        out = sum(cosine(gain * amplitude ** order, frequency, 0.7 * number)
                  for number, (frequency, (gain, order)) in enumerate(gains.items()))
        write_window(folder / f"tones{index}.txt", out, src, mid)
    return folder


def output_dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / (2 * Z0) / 1e-3)


def run(folder, output):
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder), str(output), "--commit", "0123456789ab",
                             "--date", "2000-01-02", "--command", "signoff sim sweeps/schematic.toml iip3_sweep"],
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = float(value)
    return result, figures


def expected_cubic(levels, factor=(1.0, 1.0)):
    """Fitted slopes and intercepts of y = 10 x + 1333 x^3, with x the tones times factor at rfin."""
    rows = []
    for level in levels:
        a1, a2 = factor[0] * incident(level), factor[1] * incident(level)
        tones = [LINEAR * a1 + CUBIC * (0.75 * a1 ** 3 + 1.5 * a1 * a2 ** 2),
                 LINEAR * a2 + CUBIC * (0.75 * a2 ** 3 + 1.5 * a2 * a1 ** 2)]
        products = [0.75 * CUBIC * a1 ** 2 * a2, 0.75 * CUBIC * a2 ** 2 * a1]
        rows.append([level] + [output_dbm(value) for value in tones + products])
    rows = np.array(rows)
    slopes = [np.polyfit(rows[:, 0], rows[:, column], 1)[0] for column in range(1, 5)]
    fundamental = np.polyfit(rows[:, 0], rows[:, 1:3].mean(axis=1), 1)
    im3 = np.polyfit(rows[:, 0], rows[:, 3:5].mean(axis=1), 1)
    crossing = (fundamental[1] - im3[1]) / (im3[0] - fundamental[0])
    point = rows[list(levels).index(-45)]
    return slopes, crossing, -45 + (point[1:3].mean() - point[3:5].mean()) / 2


# known answers

def test_cubic_intercept_and_slopes(tmp_path):
    output = tmp_path / "iip3.rst"
    result, figures = run(write_cubic(tmp_path / "run"), output)
    assert result.returncode == 0, result.stderr
    slopes, crossing, point = expected_cubic(LEVELS)
    names = ["slope_tone_4g60", "slope_tone_4g62", "slope_im3_4g58", "slope_im3_4g64"]
    assert [figures[name] for name in names] == pytest.approx(slopes, abs=1e-3)
    # the cubic's own term adds to each tone, so the fundamental rises a little faster than 1
    assert 1 < slopes[0] < 1.02 and slopes[2] == pytest.approx(3, abs=1e-3)
    # 10 x = 0.75 1333 x^3 at x = 0.1 V, which is -10 dBm incident
    assert figures["iip3_fit_dbm"] == pytest.approx(crossing, abs=0.01)
    assert figures["iip3_fit_dbm"] == pytest.approx(-10, abs=0.3)
    assert figures["iip3_point_dbm"] == pytest.approx(point, abs=0.01)
    assert figures["iip3_point_dbm"] == pytest.approx(-10, abs=0.01)
    text = output.read_text()
    assert "**PASSED.**" in text and "FAILED" not in text
    assert "commit 0123456789ab" in text and "``signoff sim sweeps/schematic.toml iip3_sweep``" in text


def test_levels_in_any_order(tmp_path):
    levels = [-40, -55, -45, -41, -51, -46.5]
    result, figures = run(write_cubic(tmp_path / "run", levels), tmp_path / "iip3.rst")
    assert result.returncode == 0, result.stderr
    slopes, crossing, point = expected_cubic(levels)
    assert figures["slope_im3_4g64"] == pytest.approx(slopes[3], abs=1e-3)
    assert figures["iip3_fit_dbm"] == pytest.approx(crossing, abs=0.01)
    assert figures["iip3_point_dbm"] == pytest.approx(point, abs=0.01)
    lines = (tmp_path / "iip3.rst").read_text().splitlines()
    inputs = [float(line.split()[0]) for line in lines if line[:1] == "-" and line[1:2].isdigit()]
    assert inputs == sorted(levels)


@pytest.mark.parametrize("lower, upper", [(3e3, 1e3), (1e3, 3e3)])
def test_unequal_products(tmp_path, lower, upper):
    gains = {4.60e9: (10.0, 1), 4.62e9: (10.0, 1), 4.58e9: (lower, 3), 4.64e9: (upper, 3)}
    result, figures = run(write_tones(tmp_path / "run", gains), tmp_path / "iip3.rst")
    assert result.returncode == 0, result.stderr
    # the products are averaged in dB, so the intercept lies where 10 = sqrt(lower upper) A^2
    amplitude = math.sqrt(10 / math.sqrt(lower * upper))
    iip3 = output_dbm(amplitude)
    assert figures["iip3_point_dbm"] == pytest.approx(iip3, abs=0.01)
    assert figures["iip3_fit_dbm"] == pytest.approx(iip3, abs=0.01)
    assert figures["oip3_fit_dbm"] == pytest.approx(output_dbm(10 * amplitude), abs=0.01)
    assert figures["slope_im3_4g58"] == pytest.approx(3, abs=1e-3)
    assert figures["slope_tone_4g62"] == pytest.approx(1, abs=1e-3)


@pytest.mark.parametrize("name, frequency, order, other", [
    ("tone_4g60", 4.60e9, 1.35, 4.62e9), ("tone_4g62", 4.62e9, 1.35, 4.60e9),
    ("im3_4g58", 4.58e9, 2.65, 4.64e9), ("im3_4g64", 4.64e9, 3.35, 4.58e9)])
def test_one_slope_out_of_tolerance(tmp_path, name, frequency, order, other):
    gains = {4.60e9: (10.0, 1), 4.62e9: (10.0, 1), 4.58e9: (1e3, 3), 4.64e9: (1e3, 3)}
    gain, _ = gains[frequency]
    gains[frequency] = (gain * incident(-40) ** (gains[frequency][1] - order), order)
    output = tmp_path / "iip3.rst"
    result, figures = run(write_tones(tmp_path / "run", gains), output)
    # a missed slope is recorded, not a failure of the script
    assert result.returncode == 0, result.stderr
    assert figures[f"slope_{name}"] == pytest.approx(order, abs=1e-3)
    text = output.read_text()
    assert "**FAILED.**" in text and "PASSED" not in text
    assert f"at {frequency / 1e9:.2f} GHz has a slope of {order:.2f}" in text
    assert f"at {other / 1e9:.2f} GHz has a slope" not in text
    assert text.count(" missed\n") == 1


def test_slopes_just_inside_the_tolerance(tmp_path):
    gains = {4.60e9: (10.0, 1), 4.62e9: (10.0, 1), 4.58e9: (1e3, 2.72), 4.64e9: (1e3, 3.28)}
    result, figures = run(write_tones(tmp_path / "run", gains), tmp_path / "iip3.rst")
    assert result.returncode == 0, result.stderr
    assert "**PASSED.**" in (tmp_path / "iip3.rst").read_text()


def test_hand_written_part_is_kept(tmp_path):
    output = tmp_path / "iip3.rst"
    kept = "\nAttempts to raise the intercept\n-------------------------------\n\nFirst attempt.\n"
    output.write_text("Two-tone intercept\n==================\n\nan older record\n" + kept)
    result, _ = run(write_cubic(tmp_path / "run"), output)
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert text.endswith(kept)
    assert "an older record" not in text and text.count("Two-tone intercept\n") == 1


# inputs that cannot be read

def garble(folder, index, change):
    path = folder / f"tones{index}.txt"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(change(lines)))


def test_missing_folder(tmp_path):
    result, figures = run(tmp_path / "nothing", tmp_path / "iip3.rst")
    assert result.returncode != 0 and "error" in result.stderr
    assert not figures and not (tmp_path / "iip3.rst").exists()


@pytest.mark.parametrize("damage, says", [
    (lambda folder: (folder / "tones4.txt").unlink(), "not 1 to"),
    (lambda folder: [(folder / f"tones{index}.txt").unlink() for index in range(5, 8)], "needs 5 or more"),
    (lambda folder: garble(folder, 2, lambda lines: lines[:500] + [lines[500][:30] + "\n"] + lines[501:]), "values"),
    (lambda folder: garble(folder, 3, lambda lines: lines[:9] + [lines[9].replace("e-", "x-", 1)] + lines[10:]),
     "not a number"),
    (lambda folder: garble(folder, 5, lambda lines: [lines[0].replace("v(mid)", "v(rfin)")] + lines[1:]), "columns"),
    (lambda folder: garble(folder, 6, lambda lines: lines[:1]), "no waveform"),
    (lambda folder: garble(folder, 7, lambda lines: lines[:-400]), "periods"),
    (lambda folder: garble(folder, 1, lambda lines: lines[:100] + lines[101:]), "uniform"),
])
def test_garbled_window(tmp_path, damage, says):
    folder = write_cubic(tmp_path / "run")
    damage(folder)
    output = tmp_path / "iip3.rst"
    output.write_text("earlier record\n")
    result, figures = run(folder, output)
    assert result.returncode != 0
    assert "error" in result.stderr and says in result.stderr
    assert not figures and output.read_text() == "earlier record\n"


@pytest.mark.parametrize("levels, says", [
    ([-55, -52.5, -47.5, -42.5, -40], "at -45 dBm"),
    ([-53, -50, -45, -42.5, -40], "not from -55 to -40"),
    ([-55, -50, -45, -42.5, -41], "not from -55 to -40"),
    ([-55, -50, -45, -45, -40], "same level"),
])
def test_sweep_that_misses_a_level(tmp_path, levels, says):
    result, figures = run(write_cubic(tmp_path / "run", levels), tmp_path / "iip3.rst")
    assert result.returncode != 0
    assert "error" in result.stderr and says in result.stderr
    assert not figures


def test_unequal_tones(tmp_path):
    folder = tmp_path / "run"
    write_cubic(folder)
    src, mid = sources(LEVELS[4])
    write_window(folder / "tones5.txt", 10 * src / 2, src + 0.1 * mid, 1.1 * mid)
    result, figures = run(folder, tmp_path / "iip3.rst")
    assert result.returncode != 0 and "differ in power" in result.stderr


# the sweep deck on a memoryless cubic

def test_sweep_deck_on_a_cubic(tmp_path):
    _, log = run_bench(tmp_path, "iip3_sweep", "dut_cubic")
    assert not errors(log), errors(log)
    assert sorted(path.name for path in tmp_path.glob("tones*.txt")) == [f"tones{i}.txt" for i in range(1, len(LEVELS) + 1)]
    result, figures = run(tmp_path, tmp_path / "iip3.rst")
    assert result.returncode == 0, result.stderr

    # the pad's 100 fF and the vssrf bond divide each tone before the cubic
    factor = tone_amplitudes((4.60e9, 4.62e9), 2.0)
    slopes, crossing, point = expected_cubic(LEVELS, factor)
    names = ["slope_tone_4g60", "slope_tone_4g62", "slope_im3_4g58", "slope_im3_4g64"]
    assert [figures[name] for name in names] == pytest.approx(slopes, abs=5e-3)
    assert figures["iip3_fit_dbm"] == pytest.approx(crossing, abs=0.05)
    assert figures["iip3_point_dbm"] == pytest.approx(point, abs=0.05)
