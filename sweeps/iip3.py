#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from tables import simple_table  # noqa: E402
from windows import SweepError, dbm, read_window, record_arguments  # noqa: E402

TONES = {"tone_4g60": 4.60e9, "tone_4g62": 4.62e9}
PRODUCTS = {"im3_4g58": 4.58e9, "im3_4g64": 4.64e9}
SLOPE = {**{name: 1.0 for name in TONES}, **{name: 3.0 for name in PRODUCTS}}
SLOPE_TOLERANCE = 0.3
POINT_DBM = -45.0
LOWEST_DBM = -55.0
HIGHEST_DBM = -40.0
LEAST_LEVELS = 5
# the deck's levels are exact, so a level further off than this is a wrong source
LEVEL_TOLERANCE_DB = 0.05
COLUMNS = ["time", "output", "v(src)", "v(mid)"]
WINDOW = re.compile(r"tones(\d+)\.txt")
HAND_WRITTEN = "Attempts to raise the intercept"


def spectrum(path):
    """Amplitudes of the tones and products at the output, and the available power of each tone."""
    time, out, src, mid = read_window(path, COLUMNS)
    step = np.diff(time)
    if step.min() <= 0 or step.max() - step.min() > 1e-3 * step.mean():
        raise SweepError(f"{path} is not on a uniform time grid")

    # the last sample closes the window, so it is left out and every bin is exactly orthogonal
    duration = time[-1] - time[0]
    for frequency in [*TONES.values(), *PRODUCTS.values()]:
        periods = frequency * duration
        if abs(periods - round(periods)) > 1e-3:
            raise SweepError(f"{path} holds {periods:.3f} periods at {frequency / 1e9:.2f} GHz, not a whole number")
    phase = 2j * np.pi * (time[:-1] - time[0])

    def amplitude(signal, frequency):
        return 2 * abs(np.mean(signal[:-1] * np.exp(-phase * frequency)))

    # each source is the open-circuit voltage of its tone, twice the incident wave in 50 ohm
    incident = [amplitude(src - mid, TONES["tone_4g60"]) / 2, amplitude(mid, TONES["tone_4g62"]) / 2]
    if min(incident) <= 0:
        raise SweepError(f"{path} holds no source tone")
    available = dbm(np.array(incident))
    if abs(available[0] - available[1]) > LEVEL_TOLERANCE_DB:
        raise SweepError(f"{path}: the tones differ in power ({available[0]:.3f} and {available[1]:.3f} dBm)")

    level = {"pin_dbm": float(available.mean())}
    for name, frequency in {**TONES, **PRODUCTS}.items():
        value = amplitude(out, frequency)
        if value <= 0:
            raise SweepError(f"{path} holds nothing at {frequency / 1e9:.2f} GHz")
        level[name] = float(dbm(value))
    level["fundamental_dbm"] = (level["tone_4g60"] + level["tone_4g62"]) / 2
    level["im3_dbm"] = (level["im3_4g58"] + level["im3_4g64"]) / 2
    level["iip3_dbm"] = level["pin_dbm"] + (level["fundamental_dbm"] - level["im3_dbm"]) / 2
    return level


def read_sweep(folder):
    if not folder.is_dir():
        raise SweepError(f"{folder} is not a folder")
    windows = {}
    for path in folder.iterdir():
        match = WINDOW.fullmatch(path.name)
        if match:
            windows[int(match[1])] = path
    if sorted(windows) != list(range(1, len(windows) + 1)):
        raise SweepError(f"{folder} holds the windows {sorted(windows)}, not 1 to {len(windows)}")
    if len(windows) < LEAST_LEVELS:
        raise SweepError(f"{folder} holds {len(windows)} levels, and the fit needs {LEAST_LEVELS} or more")
    levels = sorted((spectrum(windows[index]) for index in windows), key=lambda level: level["pin_dbm"])
    inputs = [level["pin_dbm"] for level in levels]
    if min(inputs) > LOWEST_DBM + LEVEL_TOLERANCE_DB or max(inputs) < HIGHEST_DBM - LEVEL_TOLERANCE_DB:
        raise SweepError(f"the levels run from {min(inputs):.2f} to {max(inputs):.2f} dBm, "
                         f"not from {LOWEST_DBM:g} to {HIGHEST_DBM:g} dBm")
    if len(set(np.round(inputs, 2))) != len(inputs):
        raise SweepError("two windows hold the same level")
    return levels


def fit(levels):
    inputs = np.array([level["pin_dbm"] for level in levels])
    lines = {name: np.polyfit(inputs, [level[name] for level in levels], 1)
             for name in [*SLOPE, "fundamental_dbm", "im3_dbm"]}
    slopes = {name: float(lines[name][0]) for name in SLOPE}
    misses = [name for name in SLOPE if abs(slopes[name] - SLOPE[name]) > SLOPE_TOLERANCE]

    (fundamental_slope, fundamental_offset), (im3_slope, im3_offset) = lines["fundamental_dbm"], lines["im3_dbm"]
    crossing = (fundamental_offset - im3_offset) / (im3_slope - fundamental_slope)

    point = [level for level in levels if abs(level["pin_dbm"] - POINT_DBM) <= LEVEL_TOLERANCE_DB]
    if len(point) != 1:
        raise SweepError(f"the sweep holds {len(point)} levels at {POINT_DBM:g} dBm, not one")
    return {"slopes": slopes, "misses": misses, "iip3_fit_dbm": float(crossing),
            "oip3_fit_dbm": float(fundamental_offset + fundamental_slope * crossing),
            "iip3_point_dbm": point[0]["iip3_dbm"]}


def label(name):
    kind, frequency = ("tone", TONES[name]) if name in TONES else ("third-order product", PRODUCTS[name])
    return f"{kind} at {frequency / 1e9:.2f} GHz"


def render(levels, result, source):
    slopes, misses = result["slopes"], result["misses"]
    lines = [
        "Two-tone intercept",
        "==================",
        "",
        f"Generated by ``make iip3`` (sweeps/iip3.py) from commit {source['commit']} of hohband, with runs made on "
        f"{source['date']}. Everything above the section {HAND_WRITTEN} is rewritten by every run and never "
        "edited by hand.",
        "",
        "Two tones of equal available power at 4.60 and 4.62 GHz drive RFIN through 50 ohm, and RFOUT is loaded "
        "with 50 ohm and the mixer's 150 fF. The sweep ran with "
        f"``{source['command']}``, in which benches/iip3_sweep.sp steps the level with alterparam and takes one "
        "window of 50 ns per level, a whole number of periods of every tone and product. "
        "A straight line is fitted to the output power of each tone and each third-order product against the "
        "available power of one tone, and the slopes must be 1 and 3 within 0.3. "
        "The intercept from the fit is the input power at which the fitted lines of the mean fundamental and the "
        "mean product cross. "
        f"The point value is the intercept of the level at {POINT_DBM:g} dBm alone, which is how benches/iip3.sp "
        "takes the stretch row iip3.",
        "",
        "Result",
        "------",
        "",
    ]
    if misses:
        text = ", ".join(f"the {label(name)} has a slope of {slopes[name]:.2f} against {SLOPE[name]:g}"
                         for name in misses)
        lines.append(f"**FAILED.** {len(misses)} of the {len(SLOPE)} slopes miss by more than {SLOPE_TOLERANCE:g}: "
                     f"{text}. The fitted lines then do not describe a third-order intercept, and the intercept "
                     "from the fit below is given for information only.")
    else:
        lines.append(f"**PASSED.** Every slope is within {SLOPE_TOLERANCE:g} of 1 or 3.")
    lines.append("")

    rows = [[f"slope of the {label(name)}", f"{slopes[name]:.3f}", f"{SLOPE[name]:g}",
             "missed" if name in misses else "met"] for name in SLOPE]
    rows += [["input intercept from the fit", f"{result['iip3_fit_dbm']:.2f} dBm", "", ""],
             ["output intercept from the fit", f"{result['oip3_fit_dbm']:.2f} dBm", "", ""],
             [f"input intercept at {POINT_DBM:g} dBm", f"{result['iip3_point_dbm']:.2f} dBm", "", ""]]
    lines += simple_table(["figure", "value", "target", "status"], rows)

    lines += ["", "Levels", "------", "",
              "Powers are in dBm, the input per tone and the outputs in the 50 ohm load.", ""]
    lines += simple_table(
        ["input", *[f"{frequency / 1e9:.2f} GHz" for frequency in [*TONES.values(), *PRODUCTS.values()]],
         "intercept"],
        [[f"{level['pin_dbm']:.2f}", *[f"{level[name]:.2f}" for name in [*TONES, *PRODUCTS]],
          f"{level['iip3_dbm']:.2f}"] for level in levels])
    return "\n".join(lines) + "\n"


def kept_text(output):
    """The hand-written part of an earlier record, from its own heading on."""
    if not output.exists():
        return ""
    text = output.read_text()
    heading = f"\n{HAND_WRITTEN}\n{'-' * len(HAND_WRITTEN)}\n"
    start = text.find(heading)
    return text[start:] if start >= 0 else ""


def main():
    arguments = record_arguments("fit the two-tone sweep and write its record", "benches/iip3_sweep.sp")

    try:
        levels = read_sweep(arguments.windows)
        result = fit(levels)
        text = render(levels, result, vars(arguments)) + kept_text(arguments.output)
    except (SweepError, OSError) as error:
        print(f"iip3: error: {error}", file=sys.stderr)
        return 1

    arguments.output.write_text(text)
    for name, slope in result["slopes"].items():
        print(f"slope_{name} = {slope:.4f}")
    for name in ("iip3_fit_dbm", "oip3_fit_dbm", "iip3_point_dbm"):
        print(f"{name} = {result[name]:.4f}")
    print(f"iip3: {'FAILED' if result['misses'] else 'PASSED'}, wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
