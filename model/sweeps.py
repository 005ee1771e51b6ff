import argparse
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "sweeps"))

from model import twoport  # noqa: E402
from model.amplifier import CENTRE_HZ, at, band_figures  # noqa: E402
from model.bench import model_from  # noqa: E402
from tables import simple_table  # noqa: E402

CORNERS = ["tt", "slow_hot", "slow_cold", "fast_cold", "fast_hot"]
# the project's rows on the model's band figures, whose limits the curves are drawn against
LIMIT_ROWS = {"s21": ("model_s21_min", "min"), "s11": ("model_s11", "max"), "nf": ("model_noise_figure", "max")}


class SweepError(Exception):
    pass


def temperature_corners(config):
    with open(config, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    found = sorted((corner["temp"], corner["name"]) for corner in corners
                   if re.fullmatch(r"tt_m?\d+c", corner["name"]))
    if len(found) < 2:
        raise SweepError(f"{config}: no temperature corners")
    steps = np.diff([temp for temp, _ in found])
    if found[0][0] > -20 or found[-1][0] < 85 or steps.max() > 15:
        raise SweepError(f"{config}: the temperatures do not reach -20 to 85 C in steps of 15 C")
    return found


def spec_rows(config):
    """The [[spec]] rows of a configuration and of the ones that it includes, by name."""
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    rows = spec_rows(ROOT / data["include"]) if "include" in data else {}
    rows.update({row["name"]: row for row in data.get("spec", [])})
    return rows


def limits(config):
    rows = spec_rows(config)
    missing = [name for name, _ in LIMIT_ROWS.values() if name not in rows]
    if missing:
        raise SweepError(f"{config}: no row {', '.join(missing)}")
    return {curve: rows[name][bound] for curve, (name, bound) in LIMIT_ROWS.items()}


def model_at(runs, corner):
    """The model's amplifier at one corner, from the stage files of that corner's own run."""
    folder = runs / corner
    if not folder.is_dir():
        raise SweepError(f"{folder}: no run at {corner}")
    return model_from(folder)


def plot_band(models, limit, path):
    figure, axes = plt.subplots(3, 1, figsize=(6.0, 7.2), sharex=True)
    for corner, network in models.items():
        frequency = network.frequency.f / 1e9
        axes[0].plot(frequency, network.s_db[:, 1, 0], label=corner)
        axes[1].plot(frequency, network.s_db[:, 0, 0], label=corner)
        axes[2].plot(frequency, twoport.noise_figure_db(network), label=corner)
    labels = ["S21 (dB)", "S11 (dB)", "NF (dB)"]
    for axis, curve, label in zip(axes, ["s21", "s11", "nf"], labels):
        axis.axhline(limit[curve], color="black", linestyle="--", linewidth=0.8)
        axis.set_ylabel(label)
        axis.grid(True, linewidth=0.3)
    axes[0].legend(fontsize=7, ncol=3)
    axes[2].set_xlabel("frequency (GHz)")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_temperature(rows, limit, path):
    temps = [row["temp"] for row in rows]
    figure, axes = plt.subplots(2, 1, figsize=(6.0, 5.0), sharex=True)
    axes[0].plot(temps, [row["s21_min_db"] for row in rows], "o-", label="S21 min in band")
    axes[0].plot(temps, [row["s21_4g6_db"] for row in rows], "s-", label="S21 at 4.6 GHz")
    axes[0].axhline(limit["s21"], color="black", linestyle="--", linewidth=0.8)
    axes[0].set_ylabel("gain (dB)")
    axes[0].legend(fontsize=7)
    axes[1].plot(temps, [row["nf_max_db"] for row in rows], "o-", label="NF max in band")
    axes[1].plot(temps, [row["nf_4g6_db"] for row in rows], "s-", label="NF at 4.6 GHz")
    axes[1].axhline(limit["nf"], color="black", linestyle="--", linewidth=0.8)
    axes[1].set_ylabel("noise figure (dB)")
    axes[1].set_xlabel("temperature (C), tt, 1.2 V")
    axes[1].legend(fontsize=7)
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def table(rows, first):
    columns = [first, "S21 min", "ripple", "S11 max", "NF max", "S21 4.6 GHz", "NF 4.6 GHz"]
    keys = ["s21_min_db", "s21_ripple_db", "s11_max_db", "nf_max_db", "s21_4g6_db", "nf_4g6_db"]
    return simple_table(columns, [[row["name"]] + [f"{row[key]:.2f}" for key in keys] for row in rows])


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("config")
    parser.add_argument("runs", type=Path)
    parser.add_argument("doc", type=Path)
    parser.add_argument("--source", required=True, help="the run that made the sweeps")
    options = parser.parse_args(arguments)

    try:
        temperatures = temperature_corners(options.config)
        limit = limits(options.config)
        models = {corner: model_at(options.runs, corner) for corner in CORNERS}
        corner_rows = [{"name": corner, **band_figures(network)} for corner, network in models.items()]
        temperature_rows = []
        for temp, corner in temperatures:
            figures = band_figures(model_at(options.runs, corner))
            temperature_rows.append({"name": f"{temp} C", "temp": temp, **figures})
        step = np.diff(models["tt"].frequency.f)
        if step.max() > 10e6 * (1 + 1e-6):
            raise SweepError(f"the band is swept in steps of {step.max() / 1e6:g} MHz, not 10 MHz")
        at(models["tt"], CENTRE_HZ)
    except (SweepError, ValueError, OSError) as error:
        print(f"model sweeps: {error}", file=sys.stderr)
        return 1

    plot_band(models, limit, options.doc / "model_band.png")
    plot_temperature(temperature_rows, limit, options.doc / "model_temperature.png")
    lines = [
        "Model sweeps",
        "============",
        "",
        ".. generated by model/sweeps.py from `make model-sweeps`, do not edit",
        "",
        f"Run: {options.source}. Every curve and figure below is the behavioural model: the pad, the "
        "three stages and the mixer load in cascade, each stage from its own simulation on the "
        "extracted core at that corner or temperature, swept from 3.1 to 6.1 GHz in 10 MHz steps. "
        "Gains and matches are in dB, and the noise figure is taken from a 50 ohm source at 290 K.",
        "",
        "Corners",
        "-------",
        "",
        *table(corner_rows, "corner"),
        "",
        ".. image:: model_band.png",
        "",
        "Temperature",
        "-----------",
        "",
        "Typical process, 1.2 V.",
        "",
        *table(temperature_rows, "temperature"),
        "",
        ".. image:: model_temperature.png",
        "",
    ]
    (options.doc / "model_sweeps.rst").write_text("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
