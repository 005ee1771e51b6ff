#!/usr/bin/env python3
import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sweeps"))

from config import read_config  # noqa: E402
from tables import limit_text, simple_table, unit_of  # noqa: E402


class CrossingError(Exception):
    pass


def own_corners(path):
    with open(ROOT / path, "rb") as handle:
        return tomllib.load(handle).get("corner", [])


def is_met(row, value):
    return row.get("min", -math.inf) <= value <= row.get("max", math.inf)


def read_run(runs, corner, bench):
    status_file = runs / f"{corner}.{bench}.status"
    values_file = runs / corner / bench / "spec" / "values.csv"
    if not status_file.exists():
        raise CrossingError(f"{bench} at {corner} was not run")
    status = status_file.read_text().strip()
    if status not in ("0", "1"):
        raise CrossingError(f"{bench} at {corner} failed (exit {status}), see {runs}/{corner}.{bench}.log")
    if not values_file.exists():
        raise CrossingError(f"{bench} at {corner} wrote no {values_file}")
    values = {}
    with open(values_file, newline="") as handle:
        for line in csv.DictReader(handle):
            if line["where"] != corner:
                raise CrossingError(f"{values_file} holds a run at {line['where']}, not at {corner}")
            try:
                values[line["row"]] = (float(line["value"]), line["netlist"])
            except ValueError:
                raise CrossingError(f"{values_file}: {line['row']} has no number ({line['value']!r})")
    return int(status), values


def read_statistic(runs, corner, bench, row):
    """The statistic of a row over the mismatch samples that one run drew at a crossing."""
    status_file = runs / f"{corner}.{bench}.mismatch.status"
    values_file = runs / corner / f"{bench}_mismatch" / "spec" / "values.csv"
    if not status_file.exists():
        raise CrossingError(f"{bench} with mismatch at {corner} was not run")
    status = status_file.read_text().strip()
    if status not in ("0", "1"):
        raise CrossingError(f"{bench} with mismatch at {corner} failed (exit {status}), "
                            f"see {runs}/{corner}.{bench}.mismatch.log")
    if not values_file.exists():
        raise CrossingError(f"{bench} with mismatch at {corner} wrote no {values_file}")
    with open(values_file, newline="") as handle:
        found = [line for line in csv.DictReader(handle)
                 if line["row"] == row["name"] and line["where"].startswith(corner + ", ")]
    if not found:
        raise CrossingError(f"{row['name']} has no statistic at {corner}")

    # a 3sigma statistic comes as mean - 3 sigma and mean + 3 sigma, and the limit holds the far one
    values = []
    for line in found:
        try:
            value = float(line["value"])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise CrossingError(f"{values_file}: {row['name']} has no number ({line['value']!r})")
        values.append(value)
    value = max(values) if "max" in row else min(values)
    return int(status), value, found[0]["where"], found[0]["netlist"]


def collect(config, runs):
    rows, benches = read_config(config)
    crossings = own_corners(config)
    if not crossings:
        raise CrossingError(f"{config} adds no corner")
    names = {corner["name"] for corner in crossings}

    # rows that a crossing can show
    shown, left_out, drawn = [], [], []
    for row in rows:
        bench = row["figure"].split(".")[0]
        if row.get("samples") and set(row.get("corners", [])) and set(row["corners"]) <= names:
            drawn.append(row)
        elif row.get("samples"):
            left_out.append((row, "its mismatch samples are drawn at the sign-off corners, not at the crossings"))
        elif bench not in benches:
            left_out.append((row, f"its bench {bench} is not in the configuration yet"))
        else:
            shown.append(row)

    # figures of every run
    figures = {}
    for corner in crossings:
        for bench in sorted({row["figure"].split(".")[0] for row in shown}):
            status, values = read_run(runs, corner["name"], bench)
            bench_rows = [row for row in shown if row["figure"].startswith(bench + ".")]
            gating_miss = False
            for row in bench_rows:
                if row["name"] not in values:
                    raise CrossingError(f"{row['name']} has no figure at {corner['name']}")
                value, netlist = values[row["name"]]
                figures[row["name"], corner["name"]] = (value, netlist)
                if not is_met(row, value) and not row.get("stretch"):
                    gating_miss = True

            # signoff sim exits 1 on a missed binding row, so the two verdicts must agree
            if gating_miss != (status == 1):
                raise CrossingError(f"{bench} at {corner['name']} exited {status}, "
                                    f"which disagrees with the rows' limits")

    # statistics over mismatch samples, one run for each crossing that a row names
    statistics = []
    for row in drawn:
        bench = row["figure"].split(".")[0]
        for corner in row["corners"]:
            status, value, where, netlist = read_statistic(runs, corner, bench, row)
            if (not is_met(row, value)) != (status == 1):
                raise CrossingError(f"{bench} with mismatch at {corner} exited {status}, "
                                    f"which disagrees with the limit of {row['name']}")
            statistics.append((row, corner, value, where, netlist))
    return shown, left_out, crossings, figures, statistics


def binding_everywhere(row):
    return "corners" not in row and not row.get("stretch")


def held_at(row):
    where = ", ".join(row["corners"]) if "corners" in row else "every corner"
    return where + (", stretch" if row.get("stretch") else "")


def figure_text(row, value):
    text = f"{value:.4g}"
    return text if is_met(row, value) else f"{text} missed"


def render(shown, left_out, crossings, figures, statistics, source):
    names = [corner["name"] for corner in crossings]
    lines = [
        "Crossings",
        "=========",
        "",
        f"Generated by ``make crossings`` (sweeps/crossings.py) from commit {source['commit']} of hohband, "
        f"with runs made on {source['date']}. It is regenerated after a change to the circuit and never edited by hand.",
        "",
        "The crossings are the corners that the specification's ranges allow beyond the five sign-off corners: "
        "the slow and the fast corners at the other end of the supply range, and transistors against passives "
        "of the opposite corner. Every bench of the sign-off configuration is run once at each of them with "
        "``signoff sim sweeps/crossings.toml BENCH --corner NAME --samples 0``, and each row is held to its limit there. "
        "The netlist column is the one that signoff names: configured is the core as signoff/hohband.toml lists it, "
        "which is the extracted layout once the core is drawn, and schematic is the schematic.",
        "",
        "Corners",
        "-------",
        "",
    ]
    lines += simple_table(
        ["corner", "MOS", "HBT", "res", "cap", "VDD (V)", "temp (C)"],
        [[corner["name"], corner["process"], corner.get("hbt", ""), corner.get("res", ""), corner.get("cap", ""),
          f"{corner['vdd']:g}", f"{corner['temp']:g}"] for corner in crossings])

    for title, locked in (("Locked rows", True), ("Rows of the project", False)):
        group = [row for row in shown if row["locked"] == locked]
        if not group:
            continue
        lines += ["", title, "-" * len(title), ""]
        table = []
        for row in group:
            sources = sorted({figures[row["name"], name][1] for name in names})
            table.append([row["name"], limit_text(row), held_at(row)]
                         + [figure_text(row, figures[row["name"], name][0]) for name in names]
                         + [", ".join(sources)])
        lines += simple_table(["row", "limit", "held at"] + names + ["netlist"], table)

    misses = {}
    for row in shown:
        for name in names:
            value = figures[row["name"], name][0]
            if not is_met(row, value):
                misses.setdefault(row["name"], (row, []))[1].append(f"{value:.4g}{unit_of(row)} at {name}")
    binding = [misses[name] for name in misses if binding_everywhere(misses[name][0])]
    others = [misses[name] for name in misses if not binding_everywhere(misses[name][0])]

    lines += ["", "Misses", "------", ""]
    if not binding:
        lines.append("Every row that is held at every corner meets its limit at every crossing.")
    for row, where in binding:
        lines.append(f"- {row['name']} ({limit_text(row)}): {', '.join(where)}.")
    if others:
        lines += ["", "The rows below are stretch rows or rows that the specification holds at the typical corner "
                      "only. Their figures at the crossings are given for information.", ""]
        lines += [f"- {row['name']} ({limit_text(row)}): {', '.join(where)}." for row, where in others]

    if statistics:
        lines += ["", "Mismatch", "--------", "",
                  "Rows over mismatch samples are run at the crossing that binds them with "
                  "``signoff sim sweeps/crossings.toml BENCH --corner NAME --samples N``.", ""]
        lines += simple_table(["row", "limit", "statistic", "figure", "netlist"],
                              [[row["name"], limit_text(row), where, figure_text(row, value), netlist]
                               for row, corner, value, where, netlist in statistics])

    if left_out:
        lines += ["", "Rows not run at the crossings", "-----------------------------", ""]
        lines += [f"- {row['name']}: {reason}." for row, reason in left_out]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="tabulate the crossing runs")
    parser.add_argument("config")
    parser.add_argument("runs", type=Path)
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args()

    try:
        source_file = arguments.runs / "source.txt"
        if not source_file.exists():
            raise CrossingError(f"{source_file} is missing")
        source = dict(line.split("=", 1) for line in source_file.read_text().split())
        if set(source) != {"commit", "date"}:
            raise CrossingError(f"{source_file} must give commit and date")
        text = render(*collect(arguments.config, arguments.runs), source)
    except (CrossingError, OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    arguments.output.write_text(text)
    print(f"crossings: wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
