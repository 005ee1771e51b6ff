import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import twoport  # noqa: E402
from model.amplifier import CENTRE_HZ, MIXER_F, PAD_F, amplifier, at, band_figures, pulse_gain_db  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"

# 0.1 to 20 GHz in 50 MHz steps puts 3.1, 4.6 and 6.1 GHz on the grid
SWEEP = (0.1e9, 20e9, 399)

# the core is cut where each stage's coupling capacitor meets the stage before it
CUTS = [("n1", "xgain", "gain_in"), ("n2", "xout", "output_in")]
CUT_PORTS = [name for net, _, far in CUTS for name in (net, far)]

# the ports of each stage, and the stage inputs and outputs that rest on 50 ohm meanwhile
STAGES = {
    "input": ("rfin", "n1", ["gain_in", "output_in", "rfout"]),
    "gain": ("gain_in", "n2", ["rfin", "output_in", "rfout"]),
    "output": ("output_in", "rfout", ["rfin", "gain_in"]),
}
BIASED = {net for net, _, _ in CUTS}

# dc currents of the coils that feed or return each stage
CURRENTS = ["l.{}.xl1.lcoil", "l.{}.xlp.lcoil", "l.{}.xlc.lcoil"]

VECTORS = ["s_1_1", "s_1_2", "s_2_1", "s_2_2", "cy_1_1", "cy_1_2", "cy_2_1", "cy_2_2"]

PINS = """vsup sup 0 {vdd}
iref vss ibias {iref}
vtrim2 trimsrc2 vss {vdd*floor(trim/4)}
vtrim1 trimsrc1 vss {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim0 trimsrc0 vss {vdd*(trim-2*floor(trim/2))}
"""

# the top level's pins, as the fixture connects them
TOP = "rfin rfout vdd vss vssrf ibias trim2 trim1 trim0"


class BenchError(Exception):
    pass


def reference(node):
    """rfin faces the antenna on the board's ground, and every other port is taken against vss."""
    return "0" if node == "rfin" else "vss"


def subckt(text, name):
    """The lines of one .subckt, from its header to its .ends."""
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
    if not match:
        raise BenchError(f"no .subckt {name} in the netlist")
    return match.group(0).splitlines()


def cut_core(text):
    """hohband_core with n1 and n2 split, so that each stage can be driven alone.

    An element on a cut net goes to the far side when it is the next stage's instance or touches
    one of its nets (xgain_base in an extracted netlist). Everything else stays on the near side,
    which the cascade joins again, so a shunt element on the cut net counts once either way.
    """
    lines = subckt(text, "hohband_core")
    lines[0] = " ".join([".subckt hohband_core_cut", *lines[0].split()[2:], *(far for _, _, far in CUTS)])
    for net, instance, far in CUTS:
        moved = 0
        for number, line in enumerate(lines[1:-1], start=1):
            tokens = line.split()
            if not tokens or tokens[0].startswith(("*", ".", "+")):
                continue
            names = [token.lower() for token in tokens]
            ours = names[0] == instance or any(name.startswith(instance + "_") for name in names)
            if ours and net in names:
                lines[number] = " ".join(far if name == net else token
                                         for token, name in zip(tokens, names))
                moved += 1
        if not moved:
            raise BenchError(f"no element of {instance} on {net} in hohband_core")
    return "\n".join(lines) + "\n"


def cut_top(text):
    """hohband with the cut core, and the cut nets and stage outputs brought out."""
    lines = subckt(text, "hohband")
    lines[0] = " ".join([".subckt hohband_cut", *lines[0].split()[2:], *CUT_PORTS])
    cores = [number for number, line in enumerate(lines) if line.split()[:1] == ["xcore"]]
    if len(cores) != 1:
        raise BenchError("hohband has no single xcore instance")
    tokens = lines[cores[0]].split()
    tokens[-1:] = [far for _, _, far in CUTS] + ["hohband_core_cut"]
    lines[cores[0]] = " ".join(tokens)
    return "\n".join(lines) + "\n"


def deck(title, dut, ports, rest, corner_dir):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    lines = [
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {corner_dir / 'cut.spice'}",
        f".include {ROOT / 'cells' / 'hohband_coil.sp'}",
        f".include {ROOT / 'cells' / 'hohband.sp'}",
        f".include {ROOT / 'benches' / 'chip.sp'}",
        PINS,
        dut,
    ]
    for number, node in enumerate(ports, start=1):
        terminal = node
        if node in BIASED:
            # the port meets a collector through a dc block, so the bias stays as in the amplifier;
            # 100 nF is 0.02 ohm at 0.1 GHz, and a farad made the sweep jump by 0.1 dB in places
            lines.append(f"cblock{number} {node} port{number} 100n")
            terminal = f"port{number}"
        lines.append(f"vport{number} {terminal} {reference(node)} dc 0 ac {1 if number == 1 else 0} "
                     f"portnum {number} z0=50")
    for node in rest:
        lines.append(f"rrest_{node} {node} {reference(node)} 50 noisy=0")
    return lines


def control(instance, name, sweep):
    currents = [f"let ic{number}_ma = 1e3*i({probe.format(instance)})"
                for number, probe in enumerate(CURRENTS, start=1)]
    return [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "op",
        *currents,
        f"print {' '.join(f'ic{number}_ma' for number in range(1, len(CURRENTS) + 1))} > {name}.op",
        "sp lin {2} {0:g} {1:g} 1".format(*sweep),
        f"wrdata {name}.dat {' '.join(VECTORS)}",
        ".endc",
        ".end",
    ]


def stage_deck(stage, corner_dir, sweep=SWEEP):
    first, second, rest = STAGES[stage]
    dut = " ".join(["xdut", TOP, *CUT_PORTS, "hohband_cut"])
    lines = deck(f"hohband model, {stage} stage alone", dut, [first, second], rest, corner_dir)
    return "\n".join(lines + control("xdut", stage, sweep)) + "\n"


def amplifier_deck(corner_dir, sweep=SWEEP):
    dut = "\n".join([
        f"xdut {TOP} hohband",
        f"cpad rfin vssrf {PAD_F}",
        f"cmixer rfout vss {MIXER_F}",
    ])
    lines = deck("hohband model, whole amplifier", dut, ["rfin", "rfout"], [], corner_dir)
    return "\n".join(lines + control("xdut", "amplifier", sweep)) + "\n"


def read_sweep(path, points):
    """Frequency, S and C_Y from one wrdata file of the sweep."""
    if not path.is_file():
        raise BenchError(f"{path.name}: ngspice wrote no sweep")
    lines = path.read_text().splitlines()
    names = lines[0].split() if lines else []
    expected = ["frequency"] + [name for name in VECTORS for _ in range(2)]
    if names != expected:
        raise BenchError(f"{path.name}: columns {' '.join(names[:4])} ..., not the sweep's")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path.name}: {error}") from error
    if data.shape != (points, len(expected)) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name}: {data.shape[0]} rows, or values that are not finite")
    frequency = data[:, 0]
    values = data[:, 1::2] + 1j * data[:, 2::2]
    s = values[:, :4].reshape(-1, 2, 2)
    cy = values[:, 4:].reshape(-1, 2, 2)
    return frequency, s, cy


def read_currents(path):
    """Collector currents in mA from the operating point, in the order of CURRENTS."""
    if not path.is_file():
        raise BenchError(f"{path.name}: ngspice printed no operating point")
    values = re.findall(r"=\s*([-+0-9.eE]+)", path.read_text())
    if len(values) != len(CURRENTS):
        raise BenchError(f"{path.name}: {len(values)} currents, expected {len(CURRENTS)}")
    return np.array([float(value) for value in values])


def log_failures(log):
    """Lines of an ngspice log that void its run.

    A singular matrix that dynamic gmin stepping then clears is a note of the operating point's
    first steps (a floating net of the extracted core does it at some corners), not a failure.
    """
    failed = []
    pending = None
    for line in log.splitlines():
        if re.search(r"\berror\b|timestep too small|stepping failed|transient op", line, re.I):
            failed.append(line)
        elif re.search(r"singular matrix", line, re.I):
            pending = pending or line
        elif re.search(r"gmin stepping completed", line, re.I):
            pending = None
    return failed + ([pending] if pending else [])


def simulate(name, text, corner_dir, points):
    (corner_dir / f"{name}.sp").write_text(text)
    for stale in (f"{name}.dat", f"{name}.op"):
        (corner_dir / stale).unlink(missing_ok=True)
    with open(corner_dir / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=corner_dir, stdout=log,
                                stderr=subprocess.STDOUT)
    failed = log_failures((corner_dir / f"{name}.log").read_text())
    if result.returncode or failed:
        raise BenchError(f"{name}.sp failed: {failed[0] if failed else f'exit {result.returncode}'}")
    return read_sweep(corner_dir / f"{name}.dat", points), read_currents(corner_dir / f"{name}.op")


def spiceinit(corner_dir):
    models = ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]
    text = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
    text += "".join(f"osdi {OSDI / name}.osdi\n" for name in models)
    (corner_dir / ".spiceinit").write_text(text)


def stage_file(folder, stage):
    return folder / f"stage_{stage}.s2p"


def model_from(folder):
    """The model's amplifier from the stage files that one run of this bench wrote in folder."""
    return amplifier([twoport.read(stage_file(folder, stage)) for stage in STAGES])


def run(corner_dir, sweep=SWEEP):
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    (corner_dir / "cut.spice").write_text(cut_core(netlist) + cut_top((ROOT / "cells" / "hohband.sp").read_text()))
    spiceinit(corner_dir)

    # pad and mixer in the deck take the model's values, so both describe the same chip
    whole_sweep, whole_currents = simulate("amplifier", amplifier_deck(corner_dir, sweep), corner_dir,
                                           sweep[2])
    whole = twoport.noisy_network(*whole_sweep, name="hohband")
    twoport.write(whole, corner_dir / "hohband.s2p")

    for stage in STAGES:
        stage_sweep, currents = simulate(stage, stage_deck(stage, corner_dir, sweep), corner_dir,
                                         sweep[2])
        # each stage must sit at the amplifier's own operating point
        if np.any(np.abs(currents / whole_currents - 1) > 0.01):
            raise BenchError(f"{stage} stage: currents {currents} mA against {whole_currents} mA")
        twoport.write(twoport.noisy_network(*stage_sweep, name=f"stage_{stage}"),
                      stage_file(corner_dir, stage))

    model = model_from(corner_dir)
    transistors = twoport.read(corner_dir / "hohband.s2p")
    figures = band_figures(model)
    centre = at(model, CENTRE_HZ)
    error = abs(model.s_db[centre, 1, 0] - transistors.s_db[centre, 1, 0])
    return {
        "s21_error_db": error,
        "model_s21_min_db": figures["s21_min_db"],
        "model_s21_ripple_db": figures["s21_ripple_db"],
        "model_s11_max_db": figures["s11_max_db"],
        "model_nf_max_db": figures["nf_max_db"],
        "model_s21_4g6_db": figures["s21_4g6_db"],
        "transistor_s21_4g6_db": float(transistors.s_db[centre, 1, 0]),
        "nf_error_4g6_db": abs(figures["nf_4g6_db"] - band_figures(transistors)["nf_4g6_db"]),
        "transistor_linear_pulse_gain_db": pulse_gain_db(transistors),
    }


def main(arguments):
    # an optional sweep of its own: start and stop in Hz and the number of points
    sweep = SWEEP
    if arguments:
        if len(arguments) != 4 or arguments[0] != "--sweep":
            print("usage: bench.py [--sweep START_HZ STOP_HZ POINTS]", file=sys.stderr)
            return 2
        sweep = (float(arguments[1]), float(arguments[2]), int(arguments[3]))
    corner_dir = Path(os.environ["SIGNOFF_DIR"])
    try:
        figures = run(corner_dir, sweep)
    except (BenchError, ValueError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
