#!/usr/bin/env python3
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from tables import simple_table  # noqa: E402
from windows import SweepError, dbm, read_window, record_arguments  # noqa: E402

FREQUENCY = 4.6e9
COMPRESSION_DB = 1.0
SETTLED_DB = 0.02
LEAST_LEVELS = 5
# the deck's levels are exact, so a level further off than this is a wrong source
LEVEL_TOLERANCE_DB = 0.05
COLUMNS = ["time", "output", "v(src)"]


class Mode(NamedTuple):
    title: str
    small_dbm: float
    lowest_dbm: float
    highest_dbm: float
    budget_dbm: float


MODES = {"full": Mode("full gain", -62.0, -45.0, -22.5, -32.0)}
WINDOW = re.compile(rf"({'|'.join(MODES)})(\d+)\.txt")


def level(path):
    """Available power of the tone, and its gain from the incident wave to the output."""
    time, out, src = read_window(path, COLUMNS)
    step = np.diff(time)
    if step.min() <= 0 or step.max() - step.min() > 1e-3 * step.mean():
        raise SweepError(f"{path} is not on a uniform time grid")

    # the last sample closes the window, so it is left out and the projection is exactly orthogonal
    samples = time.size - 1
    periods = FREQUENCY * (time[-1] - time[0])
    if abs(periods - round(periods)) > 1e-3 or round(periods) % 2 or samples % 2:
        raise SweepError(f"{path} holds {periods:.3f} periods in {samples} samples, "
                         "not an even number of periods in an even number of samples")
    phase = 2j * np.pi * FREQUENCY * (time[:-1] - time[0])

    def amplitude(signal, part=slice(None)):
        return 2 * abs(np.mean(signal[:-1][part] * np.exp(-phase[part])))

    incident = amplitude(src) / 2
    output = amplitude(out)
    if incident <= 0 or output <= 0:
        raise SweepError(f"{path} holds no tone")

    # the halves of the window hold whole periods too, and a gain that moves between them is not settled
    early, late = amplitude(out, slice(0, samples // 2)), amplitude(out, slice(samples // 2, samples))
    drift = abs(20 * np.log10(late / early))
    if drift > SETTLED_DB:
        raise SweepError(f"{path}: the gain moves by {drift:.3f} dB within the window, so it is not settled")
    return {"pin_dbm": float(dbm(incident)), "output_dbm": float(dbm(output)),
            "gain_db": float(20 * np.log10(output / incident))}


def read_mode(mode, paths):
    if sorted(paths) != list(range(1, len(paths) + 1)):
        raise SweepError(f"the {mode.title} windows are {sorted(paths)}, not 1 to {len(paths)}")
    levels = sorted((level(paths[index]) for index in paths), key=lambda item: item["pin_dbm"])
    inputs = [item["pin_dbm"] for item in levels]
    if len(set(np.round(inputs, 2))) != len(inputs):
        raise SweepError(f"two {mode.title} windows hold the same level")
    if abs(inputs[0] - mode.small_dbm) > LEVEL_TOLERANCE_DB:
        raise SweepError(f"the lowest {mode.title} level is {inputs[0]:.2f} dBm, not the small-signal level "
                         f"of {mode.small_dbm:g} dBm")
    swept = inputs[1:]
    if len(swept) < LEAST_LEVELS:
        raise SweepError(f"the {mode.title} sweep holds {len(swept)} levels above the small-signal level, "
                         f"and needs {LEAST_LEVELS} or more")
    if swept[0] > mode.lowest_dbm + LEVEL_TOLERANCE_DB or swept[-1] < mode.highest_dbm - LEVEL_TOLERANCE_DB:
        raise SweepError(f"the {mode.title} levels run from {swept[0]:.2f} to {swept[-1]:.2f} dBm, "
                         f"not from {mode.lowest_dbm:g} to {mode.highest_dbm:g} dBm")

    small = levels[0]["gain_db"]
    for item in levels:
        item["compression_db"] = small - item["gain_db"]
    return levels


def read_sweep(folder):
    if not folder.is_dir():
        raise SweepError(f"{folder} is not a folder")
    windows = {name: {} for name in MODES}
    for path in folder.iterdir():
        match = WINDOW.fullmatch(path.name)
        if match:
            windows[match[1]][int(match[2])] = path
    sweep = {}
    for name, mode in MODES.items():
        if not windows[name]:
            raise SweepError(f"{folder} holds no {mode.title} window ({name}1.txt)")
        sweep[name] = read_mode(mode, windows[name])
    return sweep


def compression_point(levels):
    """Input level of the first 1 dB of compression, or None when the sweep never reaches it.

    The loss of voltage gain, as a fraction, is interpolated linearly in the input power between the
    two levels around the point, which is exact for a third-order nonlinearity."""
    loss = 1 - 10 ** (-COMPRESSION_DB / 20)
    for below, above in zip(levels, levels[1:]):
        if above["compression_db"] >= COMPRESSION_DB:
            fractions = [1 - 10 ** (-item["compression_db"] / 20) for item in (below, above)]
            powers = [10 ** (item["pin_dbm"] / 10) for item in (below, above)]
            power = powers[0] + (loss - fractions[0]) * (powers[1] - powers[0]) / (fractions[1] - fractions[0])
            return float(10 * np.log10(power))
    return None


def evaluate(sweep):
    results = {}
    for name, levels in sweep.items():
        mode = MODES[name]
        point = compression_point(levels)
        if point is None:
            status = "not reached"
        else:
            status = "met" if point >= mode.budget_dbm else "missed"
        results[name] = {"point_dbm": point, "status": status, "small_db": levels[0]["gain_db"],
                         "most": max(levels, key=lambda item: item["compression_db"])}
    return results


def verdict(results):
    statuses = {result["status"] for result in results.values()}
    return "NOT REACHED" if "not reached" in statuses else "FAILED" if "missed" in statuses else "PASSED"


def render(sweep, results, source):
    lines = [
        "Gain compression",
        "================",
        "",
        f"Generated by ``make compression`` (sweeps/compression.py) from commit {source['commit']} of hohband, "
        f"with runs made on {source['date']}. The file is rewritten by every run and never edited by hand.",
        "",
        "One tone at 4.6 GHz drives RFIN through 50 ohm, and RFOUT is loaded with 50 ohm and the mixer's "
        f"150 fF. The sweep ran with ``{source['command']}``, in which benches/compression_sweep.sp steps the "
        "available power of the tone with alterparam and takes one window of 46 periods per level, after the "
        "bias shift from rectification has settled. A level whose gain moves by more than "
        f"{SETTLED_DB:g} dB between the two halves of its window stops the record. "
        "The gain is the tone at RFOUT against the incident wave, and the small-signal gain is the gain at the "
        "lowest level, which is the small-signal level of benches/compression.sp. "
        f"The input {COMPRESSION_DB:g} dB compression point is the available power at which the gain first falls "
        f"{COMPRESSION_DB:g} dB below the small-signal gain. It is interpolated between the two levels around it, "
        "with the fractional loss of voltage gain taken as linear in the input power, which is exact for a "
        "third-order nonlinearity.",
        "",
        "Result",
        "------",
        "",
    ]
    sentences = []
    for name, result in results.items():
        mode, most = MODES[name], result["most"]
        if result["status"] == "not reached":
            highest = sweep[name][-1]["pin_dbm"]
            where = ("the highest level of the sweep" if most is sweep[name][-1]
                     else f"and the sweep ends at {highest:.2f} dBm")
            sentences.append(
                f"At {mode.title} the gain falls by at most {most['compression_db']:.2f} dB, at "
                f"{most['pin_dbm']:.2f} dBm, {where}, so the sweep holds no {COMPRESSION_DB:g} dB compression point.")
        elif result["status"] == "missed":
            sentences.append(f"At {mode.title} the input {COMPRESSION_DB:g} dB compression point is "
                             f"{result['point_dbm']:.2f} dBm, below the budget of {mode.budget_dbm:g} dBm.")
    outcome = verdict(results)
    if outcome == "PASSED":
        sentences.append(f"The input {COMPRESSION_DB:g} dB compression point meets its budget in every mode.")
    lines += [f"**{outcome}.** " + " ".join(sentences), ""]

    rows = []
    for name, result in results.items():
        point = "not reached" if result["point_dbm"] is None else f"{result['point_dbm']:.2f} dBm"
        rows.append([MODES[name].title, f"{result['small_db']:.2f} dB", point,
                     f"{MODES[name].budget_dbm:g} dBm or more", result["status"]])
    lines += simple_table(["mode", "small-signal gain", f"input {COMPRESSION_DB:g} dB compression", "budget",
                           "status"], rows)

    lines += ["", "Levels", "------", "",
              "The input is the available power of the tone and the output its power in the 50 ohm load."]
    for name, levels in sweep.items():
        title = MODES[name].title.capitalize()
        lines += ["", title, "~" * len(title), ""]
        lines += simple_table(
            ["input (dBm)", "output (dBm)", "gain (dB)", "compression (dB)"],
            [[f"{item['pin_dbm']:.2f}", f"{item['output_dbm']:.2f}", f"{item['gain_db']:.3f}",
              f"{item['compression_db']:.3f}"] for item in levels])
    return "\n".join(lines) + "\n"


def main():
    arguments = record_arguments("find the input 1 dB compression point and write its record", "benches/compression_sweep.sp")

    try:
        sweep = read_sweep(arguments.windows)
        results = evaluate(sweep)
        text = render(sweep, results, vars(arguments))
    except (SweepError, OSError) as error:
        print(f"compression: error: {error}", file=sys.stderr)
        return 1

    arguments.output.write_text(text)
    for name, result in results.items():
        print(f"gain_small_{name}_db = {result['small_db']:.4f}")
        if result["point_dbm"] is not None:
            print(f"p1db_{name}_dbm = {result['point_dbm']:.4f}")
    print(f"compression: {verdict(results)}, wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
