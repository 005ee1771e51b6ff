import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "wiring.py"
CASE = ROOT / "tests" / "cases" / "wiring_core.spice"
LAYOUT_SCRIPT = ROOT / "tests" / "cases" / "wiring_layouts.py"


def load(name, path):
    specification = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


layouts = load("wiring_layouts", LAYOUT_SCRIPT)

# typical sheet and via resistances of the PDK, typed in so that the tests do not share the script's table
SHEET = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
         "TopMetal1": 0.018, "TopMetal2": 0.011}
CUT = {"Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2, "TopVia2": 1.1}

# a square corner of a line adds 0.559 squares between its arms
CORNER = 0.559

ROW = re.compile(r"^(.+): (\d+\.\d{3}) ohm(?:, budget ([\d.]+) ohm or less, (met|OVER))?$")


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True,
                          timeout=300)


def kit_folder():
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return pdk_root / "ihp-sg13g2" if (pdk_root / "ihp-sg13g2").is_dir() else pdk_root


# extracted capacitance

def test_sums_each_net_with_shared_capacitors_on_both():
    result = run(CASE, "n1", "emit", "rfin")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["n1 = 12.5 fF", "emit = 3.0 fF", "rfin = 0.0 fF"]


def test_order_of_nets_follows_the_request():
    result = run(CASE, "emit", "n1")
    assert result.stdout.splitlines() == ["emit = 3.0 fF", "n1 = 12.5 fF"]


@pytest.mark.parametrize("net", ["n2", "N1"])
def test_unknown_net_fails(net):
    result = run(CASE, net)
    assert result.returncode == 2
    assert "no such net" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "none.spice", "n1")
    assert result.returncode == 2


def test_garbled_value_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(CASE.read_text().replace("1.5e-15", "1.5x"))
    result = run(garbled, "n1")
    assert result.returncode == 2
    assert "cannot read" in result.stderr


# resistance of drawn wiring

@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("wiring")
    environment = dict(os.environ, KLAYOUT_PATH=str(kit_folder() / "libs.tech" / "klayout"),
                       KLAYOUT_HOME=str(tmp_path_factory.mktemp("klayout_home")))
    subprocess.run(["klayout", "-zz", "-r", str(LAYOUT_SCRIPT), "-rd", f"out={folder}"],
                   env=environment, check=True, timeout=300)
    return folder


def resistance(cases, name, first="a", second="b"):
    result = run("resistance", cases / f"{name}.gds", layouts.TOP, first, second)
    assert result.returncode == 0, result.stdout + result.stderr
    values = {}
    for line in result.stdout.splitlines():
        what, value = re.fullmatch(r"(.+) to \w+: (\d+\.\d+) ohm", line).groups()
        values[what] = float(value)
    return values


def cut_count(gds, via):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    index = layout.find_layer(layouts.LAYERS[via], 0)
    return db.Region(layout.top_cell().begin_shapes_rec(index)).count()


def test_script_figures_are_the_kits():
    itf = kit_folder() / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf"
    text = itf.read_text()
    wiring = load("wiring", SCRIPT)
    for name, _, sheet in wiring.METALS:
        assert float(re.search(rf"CONDUCTOR {name}\s+{{[^}}]*RPSQ=([\d.]+)", text).group(1)) == sheet, name
    for name, _, per_cut, area, _ in wiring.VIAS:
        found = re.search(rf"VIA {name}\s+{{[^}}]*AREA=([\d.]+)\s+RPV=([\d.]+)", text)
        assert (float(found.group(1)), float(found.group(2))) == (area, per_cut), name
    assert {name: sheet for name, _, sheet in wiring.METALS} == SHEET
    assert {name: per_cut for name, _, per_cut, *_ in wiring.VIAS} == CUT


@pytest.mark.parametrize("metal", layouts.METALS)
def test_strip_is_its_squares(cases, metal):
    value = resistance(cases, f"strip_{metal.lower()}")["a"]
    assert value == pytest.approx(SHEET[metal] * layouts.STRIP_LENGTH / layouts.STRIP_WIDTH[metal], rel=0.005)


def test_two_metals_in_series_through_via1(cases):
    # each line counted to the middle of the array
    vias = CUT["Via1"] / cut_count(cases / "series_via1.gds", "Via1")
    expected = SHEET["Metal1"] * 20.0 + SHEET["Metal2"] * 20.0 + vias
    assert resistance(cases, "series_via1")["a"] == pytest.approx(expected, rel=0.02)


def test_two_top_metals_in_series_through_topvia2(cases):
    vias = CUT["TopVia2"] / cut_count(cases / "series_topvia2.gds", "TopVia2")
    expected = (SHEET["TopMetal1"] * 23.0 + SHEET["TopMetal2"] * 23.0) / 5.0 + vias
    assert resistance(cases, "series_topvia2")["a"] == pytest.approx(expected, rel=0.02)


def test_stack_through_every_via(cases):
    gds = cases / "stack.gds"
    vias = sum(CUT[via] / cut_count(gds, via) for via in CUT)
    expected = (SHEET["Metal1"] * 20.5 + SHEET["TopMetal2"] * 40.5) / 2.0 + vias
    assert resistance(cases, "stack")["a"] == pytest.approx(expected, rel=0.02)


def test_two_terminals_in_parallel_halve_it(cases):
    values = resistance(cases, "parallel", "b", "a")
    each = SHEET["Metal1"] * 19.75
    assert values["b at (0.25, 0.50) um"] == pytest.approx(each, rel=0.005)
    assert values["b at (40.75, 0.50) um"] == pytest.approx(each, rel=0.005)
    assert values["b, 2 in parallel,"] == pytest.approx(each / 2, rel=0.005)
    assert resistance(cases, "parallel")["a"] == pytest.approx(each / 2, rel=0.005)


def test_corner_counts_its_square_as_less_than_one(cases):
    # the path along the middle of the line would give 4 squares
    value = resistance(cases, "corner")["a"]
    assert value == pytest.approx(SHEET["Metal1"] * (1.5 + 1.5 + CORNER), rel=0.025)


@pytest.mark.parametrize("name", ["worst_far_first", "worst_far_last", "worst_mirrored"])
def test_worst_alone_is_the_far_terminal_in_either_order(cases, name):
    values = resistance(cases, name, "b", "a")
    near, far = SHEET["Metal1"] * 9.25, SHEET["Metal1"] * 30.25
    alone = sorted(value for what, value in values.items() if " at (" in what)
    assert alone == pytest.approx([near, far], rel=0.005)
    assert values["b, worst alone,"] == pytest.approx(far, rel=0.005)
    assert values["b, 2 in parallel,"] == pytest.approx(near * far / (near + far), rel=0.005)


@pytest.mark.parametrize("name, first, second, message", [
    ("strip_metal1", "a", "c", "no label c"),
    ("strip_metal1", "a", "A", "same label"),
    ("label_without_pin", "a", "c", "has no Metal1 pin shape"),
    ("pin_off_metal", "a", "c", "lies on no drawn Metal1"),
    ("two_nets", "a", "b", "is not on the net of a"),
    ("via_beside", "a", "b", "is not on the net of a"),
    ("diagonal", "a", "b", "not a rectangle"),
])
def test_missing_terminal_or_net_fails(cases, name, first, second, message):
    result = run("resistance", cases / f"{name}.gds", layouts.TOP, first, second)
    assert result.returncode == 2, result.stdout
    assert result.stdout.startswith("wiring: cannot measure:") and message in result.stdout, result.stdout


def test_missing_gds_fails(tmp_path):
    result = run("resistance", tmp_path / "absent.gds", layouts.TOP, "a", "b")
    assert result.returncode == 2 and "does not exist" in result.stdout


def test_text_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("this is not a stream file\n")
    result = run("resistance", garbled, layouts.TOP, "a", "b")
    assert result.returncode == 2 and "cannot read" in result.stdout


def test_truncated_gds_fails(cases, tmp_path):
    whole = (cases / "stage.gds").read_bytes()
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(whole[: len(whole) // 2])
    for arguments in (("resistance", truncated, layouts.TOP, "a", "b"), ("budget", truncated, layouts.TOP)):
        result = run(*arguments)
        assert result.returncode == 2 and "cannot measure" in result.stdout, result.stdout


def test_other_top_cell_fails(cases):
    result = run("resistance", cases / "strip_metal1.gds", "hohband_core", "a", "b")
    assert result.returncode == 2 and "no top cell hohband_core" in result.stdout


# budget of the input stage, on a stage of two q1 and two qr1

def budget(cases, name, *options):
    result = run("budget", cases / f"{name}.gds", layouts.TOP, "--instances", "2", *options)
    return result.returncode, result.stdout.splitlines()


def rows(lines):
    found = {}
    for line in lines[:-1]:
        match = ROW.fullmatch(line)
        assert match, line
        what, value, limit, status = match.groups()
        found[what] = (float(value), limit and float(limit), status)
    return found


def test_stage_within_budget_passes(cases):
    status, lines = budget(cases, "stage")
    assert (status, lines[-1]) == (0, "wiring budget: 0 over budget"), lines
    found = rows(lines)
    each = SHEET["Metal2"] * layouts.EMITTER_LENGTH / layouts.EMITTER_WIDTH
    assert found["q1 emitter at (0.00, 0.00) um to the emit pin"][0] == pytest.approx(each, rel=0.01)
    assert found["q1 emitter at (10.00, 0.00) um to the emit pin"][0] == pytest.approx(each, rel=0.01)
    assert found["q1 emitters, 2 in parallel, to the emit pin"] == (pytest.approx(each / 2, rel=0.01), 0.5, "met")
    assert found["q1 side (emitters in parallel to emit, no ret pin drawn)"][0] == pytest.approx(each / 2, rel=0.01)

    # every budget of the specification is printed with its figure
    limits = {what.split(" at (")[0]: limit for what, (_, limit, _) in found.items() if limit is not None}
    assert limits == {
        "q1 emitter": 4.0, "q1 emitters, 2 in parallel, to the emit pin": 0.5,
        "q1 base": 8.0, "q1 bases, 2 in parallel, to the top plate of cb1": 1.0,
        "emitter balance, q1 side less qr1 side": 1.0, "base balance, q1 bases less qr1 bases": 200.0,
    }
    balance = found["q1 side (emitters in parallel to emit, no ret pin drawn)"][0] - \
        found["qr1 side (emitters in parallel to rer1, rer1 to vss)"][0]
    assert found["emitter balance, q1 side less qr1 side"][0] == pytest.approx(abs(balance), abs=0.002)


def test_figure_over_budget_fails(cases):
    status, lines = budget(cases, "stage_long_emitters")
    assert (status, lines[-1]) == (1, "wiring budget: 1 over budget"), lines
    each = SHEET["Metal2"] * layouts.LONG_EMITTER_LENGTH / layouts.EMITTER_WIDTH
    assert rows(lines)["q1 emitters, 2 in parallel, to the emit pin"] == (
        pytest.approx(each / 2, rel=0.01), 0.5, "OVER")


def test_return_of_le_counts_on_the_q1_side(cases):
    status, lines = budget(cases, "stage_with_return")
    assert status == 0, lines
    found = rows(lines)
    ret = found["ret pin to rdeg"][0]
    vssrf = found["rdeg to the vssrf pin"][0]
    assert ret == pytest.approx(SHEET["Metal1"] * (29.67 - 27.0) / 4.0, rel=0.05)
    assert vssrf == pytest.approx(SHEET["Metal1"] * (layouts.RETURN_LENGTH - 1.0) / 4.0, rel=0.05)
    emitters = found["q1 emitters, 2 in parallel, to the emit pin"][0]
    side = found["q1 side (emitters in parallel to emit, ret to rdeg, rdeg to vssrf)"][0]
    assert side == pytest.approx(emitters + ret + vssrf, abs=0.002)


@pytest.mark.parametrize("name, message", [
    ("stage_without_rer1", "resistors on the qr1 emitters (rer1) found, one expected"),
    ("stage_without_emit_label", "no label emit"),
    ("stage_with_open_emitter", "1 instances of q1 found, 2 expected"),
    ("stage_with_ret_without_rdeg", "resistors on the ret pin (rdeg) found, one expected"),
])
def test_stage_with_a_missing_part_fails(cases, name, message):
    status, lines = budget(cases, name)
    assert status == 2 and lines[-1].startswith("wiring budget: cannot measure:") and message in lines[-1], lines


def test_stage_with_fewer_instances_than_the_array_fails(cases):
    result = run("budget", cases / "stage.gds", layouts.TOP)
    assert result.returncode == 2 and "2 instances of q1 found, 16 expected" in result.stdout, result.stdout
