import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "wiring.py"
CASE = ROOT / "tests" / "cases" / "wiring_core.spice"


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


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
