import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "kit_rules.py"
CASE_SCRIPT = ROOT / "tests" / "cases" / "kit_rule_layouts.py"

specification = importlib.util.spec_from_file_location("kit_rule_layouts", CASE_SCRIPT)
layouts = importlib.util.module_from_spec(specification)
specification.loader.exec_module(layouts)

PLACE = re.compile(r"at \((-?[\d.]+), (-?[\d.]+); (-?[\d.]+), (-?[\d.]+)\) um$")
CLEAN = [name for name, case in layouts.CASES.items() if case.rule is None]
FAULTY = [name for name, case in layouts.CASES.items() if case.rule is not None]


def kit_folder():
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return pdk_root / "ihp-sg13g2" if (pdk_root / "ihp-sg13g2").is_dir() else pdk_root


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("kit_rules")
    environment = dict(os.environ, KLAYOUT_PATH=str(kit_folder() / "libs.tech" / "klayout"),
                       KLAYOUT_HOME=str(tmp_path_factory.mktemp("klayout_home")))
    subprocess.run(["klayout", "-zz", "-r", str(CASE_SCRIPT), "-rd", f"out={folder}"],
                   env=environment, check=True, timeout=300)
    return folder


def measure(gds, *options, cell=layouts.TOP):
    result = subprocess.run([sys.executable, str(SCRIPT), str(gds), cell, *options],
                            capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout.splitlines()


@pytest.mark.parametrize("name", CLEAN)
def test_correct_layout_passes(cases, name):
    status, lines = measure(cases / f"{name}.gds")
    assert (status, lines[-1]) == (0, "kit rules: 0 violations"), lines


@pytest.mark.parametrize("name", FAULTY)
def test_violation_is_reported_under_its_rule_and_place(cases, name):
    case = layouts.CASES[name]
    status, lines = measure(cases / f"{name}.gds")
    assert status == 1, lines
    assert lines[-1] == "kit rules: 1 violation", lines
    reported = [line for line in lines[:-1] if not line.startswith("LU.b: no N+")]
    assert len(reported) == 1 and reported[0].startswith(f"{case.rule}: "), lines

    place = PLACE.search(reported[0])
    assert place, reported[0]
    assert [float(number) for number in place.groups()] == pytest.approx(case.place, abs=0.0015)


def test_every_rule_has_a_violation_case():
    rules = {case.rule for case in layouts.CASES.values()}
    expected = {"LU.b", "M1.e", "M1.f", "TM2.bR"} | {f"M{index}.{letter}" for index in range(2, 6) for letter in "ef"}
    assert rules - {None} == expected


def test_missing_file_fails(tmp_path):
    status, lines = measure(tmp_path / "absent.gds")
    assert status == 2 and lines[-1].startswith("kit rules: cannot measure"), lines


def test_text_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("this is not a stream file\n")
    status, lines = measure(garbled)
    assert status == 2 and lines[-1].startswith("kit rules: cannot measure"), lines


def test_truncated_file_fails(cases, tmp_path):
    whole = (cases / "pcell_circuit.gds").read_bytes()
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(whole[: len(whole) // 2])
    status, lines = measure(truncated)
    assert status == 2 and lines[-1].startswith("kit rules: cannot measure"), lines


def test_other_top_cell_fails(cases):
    status, lines = measure(cases / "clean.gds", cell="hohband_core")
    assert status == 2 and "no top cell hohband_core" in lines[-1], lines


def test_layout_without_activ_fails(cases, tmp_path):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(cases / "metal2_e.gds"))
    layout.clear_layer(layout.find_layer(*layouts.LAYERS["Activ"]))
    stripped = tmp_path / "no_activ.gds"
    layout.write(str(stripped))
    status, lines = measure(stripped)
    assert status == 2 and "no Activ.drawing 1/0" in lines[-1], lines


def test_unknown_kit_fails(cases, tmp_path):
    status, lines = measure(cases / "clean.gds", "--layers", str(tmp_path / "nokit" / "nokit.lyp"))
    assert status == 2 and "cannot read the layer properties" in lines[-1], lines
