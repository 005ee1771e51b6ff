import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from model import bench, twoport  # noqa: E402
from model.amplifier import band_figures, cascade, pulse_gain_db  # noqa: E402

T0 = 290.0
BAND = np.linspace(3.1e9, 6.1e9, 61)


def db(power_ratio):
    return 10 * np.log10(power_ratio)


def matched_stage(gain_db, nf_db, frequency=BAND):
    """A unilateral stage matched to 50 ohm whose noise figure from 50 ohm is nf_db."""
    points = len(frequency)
    s = np.zeros((points, 2, 2), complex)
    s[:, 1, 0] = 10 ** (gain_db / 20)
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50)
    network.set_noise_a(network.frequency, nfmin_db=nf_db, gamma_opt=0, rn=20)
    return network


def tee_attenuator(loss_db, frequency=BAND):
    k = 10 ** (loss_db / 20)
    series = 50 * (k - 1) / (k + 1)
    shunt = 50 * 2 * k / (k * k - 1)
    z = np.array([[series + shunt, shunt], [shunt, series + shunt]], complex)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"),
                        z=np.tile(z, (len(frequency), 1, 1)), z0=50)


def run_ngspice(folder, netlist, temp, points=7):
    deck = "\n".join([
        "two-port case",
        f".temp {temp}",
        netlist,
        "vport1 in 0 dc 0 ac 1 portnum 1 z0=50",
        "vport2 out 0 dc 0 ac 0 portnum 2 z0=50",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"sp lin {points} 3.1g 6.1g 1",
        f"wrdata case.dat {' '.join(bench.VECTORS)}",
        "wrdata nf.dat nf",
        ".endc",
        ".end",
    ])
    (folder / "case.sp").write_text(deck + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    subprocess.run(["ngspice", "-b", "case.sp"], cwd=folder, capture_output=True, check=True)
    return bench.read_sweep(folder / "case.dat", points)


# cascade and noise figure

@pytest.mark.parametrize("first, second", [((10.0, 2.0), (6.0, 8.0)), ((6.0, 8.0), (10.0, 2.0))])
def test_two_stage_cascade_follows_friis(first, second):
    (gain1, nf1), (gain2, nf2) = first, second
    network = cascade([matched_stage(gain1, nf1), matched_stage(gain2, nf2)])
    factor1, factor2 = 10 ** (nf1 / 10), 10 ** (nf2 / 10)
    expected = db(factor1 + (factor2 - 1) / 10 ** (gain1 / 10))
    assert network.s_db[:, 1, 0] == pytest.approx(gain1 + gain2, abs=1e-9)
    assert twoport.noise_figure_db(network) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("loss_db", [3.0, 6.0, 10.0])
def test_attenuator_noise_figure_equals_its_loss_at_290_k(loss_db):
    attenuator = tee_attenuator(loss_db)
    network = twoport.noisy_network(BAND, attenuator.s, twoport.passive_noise(attenuator, T0))
    assert -network.s_db[:, 1, 0] == pytest.approx(loss_db, abs=1e-9)
    assert twoport.noise_figure_db(network) == pytest.approx(loss_db, abs=1e-9)


def test_series_resistor_has_its_resistance_as_rn():
    s = np.tile(np.array([[1 / 3, 2 / 3], [2 / 3, 1 / 3]], complex), (len(BAND), 1, 1))
    resistor = skrf.Network(frequency=skrf.Frequency.from_f(BAND, unit="hz"), s=s, z0=50)
    network = twoport.noisy_network(BAND, s, twoport.passive_noise(resistor, T0))
    assert network.rn == pytest.approx(50.0, rel=1e-9)
    assert twoport.noise_figure_db(network) == pytest.approx(db(2.0), abs=1e-9)


@pytest.mark.parametrize("temp, factor", [(16.85, 4.0), (85.0, 1 + 3.0 * 358.15 / T0)])
def test_attenuator_from_ngspice(tmp_path, temp, factor):
    # 6.02 dB tee: 16.61 ohm in each arm, 66.67 ohm to ground
    netlist = "r1 in mid 16.6667\nr2 mid out 16.6667\nr3 mid 0 66.6667"
    frequency, s, cy = run_ngspice(tmp_path, netlist, temp)
    network = twoport.noisy_network(frequency, s, cy)
    assert -network.s_db[:, 1, 0] == pytest.approx(db(4.0), abs=1e-4)
    assert twoport.noise_figure_db(network) == pytest.approx(db(factor), abs=1e-4)


def test_correlated_noise_agrees_with_ngspice(tmp_path):
    # bilateral and reactive, so the correlation of the port currents is complex
    netlist = "\n".join([
        "rs in a 20", "ca a 0 1p", "gm out 0 a 0 0.04", "rl out 0 100", "cl out 0 0.5p",
        "cf out a 50f", "rf out a 2k",
    ])
    frequency, s, cy = run_ngspice(tmp_path, netlist, 16.85)
    network = twoport.noisy_network(frequency, s, cy)
    ngspice_nf = np.loadtxt(tmp_path / "nf.dat", skiprows=1)[:, 1]
    assert twoport.noise_figure_db(network) == pytest.approx(ngspice_nf, abs=1e-4)


# band figures, with the worst at either end of the band and extremes outside it

@pytest.mark.parametrize("rising", [True, False])
def test_band_figures_take_the_worst_point_in_band(rising):
    frequency = np.linspace(1e9, 8e9, 141)
    gain = np.where(frequency < 3.1e9, -30.0, np.where(frequency > 6.1e9, 40.0, 0.0))
    inside = (frequency >= 3.1e9) & (frequency <= 6.1e9)
    slope = np.linspace(14.0, 18.0, inside.sum())
    gain[inside] = slope if rising else slope[::-1]
    s = np.zeros((len(frequency), 2, 2), complex)
    s[:, 1, 0] = 10 ** (gain / 20)
    s[:, 0, 0] = 0.1
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50)
    nf = np.where(inside, np.linspace(3.0, 4.0, len(frequency)), 20.0)
    if not rising:
        nf = np.where(inside, np.linspace(4.5, 3.0, len(frequency)), 20.0)
    network.set_noise_a(network.frequency, nfmin_db=nf, gamma_opt=0, rn=10)
    figures = band_figures(network)
    assert figures["s21_min_db"] == pytest.approx(14.0, abs=1e-9)
    assert figures["s21_ripple_db"] == pytest.approx(4.0, abs=1e-9)
    assert figures["s11_max_db"] == pytest.approx(-20.0, abs=1e-9)
    high = np.interp(6.1e9, frequency, np.linspace(3.0, 4.0, len(frequency)))
    low = np.interp(3.1e9, frequency, np.linspace(4.5, 3.0, len(frequency)))
    assert figures["nf_max_db"] == pytest.approx(high if rising else low, abs=1e-9)


def test_band_figures_need_the_band():
    network = matched_stage(10.0, 2.0, frequency=np.linspace(7e9, 9e9, 5))
    network.name = "out of band"
    with pytest.raises(ValueError, match="3.1 and 6.1 GHz"):
        band_figures(network)


# Touchstone files

def test_touchstone_round_trip(tmp_path):
    attenuator = tee_attenuator(6.0)
    network = twoport.noisy_network(BAND, attenuator.s, twoport.passive_noise(attenuator, 330.0))
    back = twoport.read(twoport.write(network, tmp_path / "attenuator.s2p"))
    assert back.s == pytest.approx(network.s, abs=1e-9)
    assert twoport.noise_figure_db(back) == pytest.approx(twoport.noise_figure_db(network), abs=1e-6)


def test_garbled_touchstone_fails():
    with pytest.raises(ValueError, match="garbled.s2p"):
        twoport.read(CASES / "garbled.s2p")


def test_touchstone_without_noise_fails():
    with pytest.raises(ValueError, match="no noise parameters"):
        twoport.read(CASES / "noiseless.s2p")


def test_missing_touchstone_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="missing.s2p"):
        twoport.read(tmp_path / "missing.s2p")


# the bench's cut and its reading of ngspice

def test_cut_moves_the_next_stage_off_n1_and_n2():
    lines = bench.cut_core((CASES / "cut_core.sp").read_text()).splitlines()
    assert lines[0].split()[-2:] == ["gain_in", "output_in"]
    assert "X1 gain_in xgain_base cap_cmim l=20u w=20u" in lines
    assert "Cw1 gain_in xgain_base 2e-16" in lines
    assert "X3 output_in xout_base cap_cmim l=57.7u w=57.7u" in lines
    # the stage before keeps its collector, and the wiring to vss stays with it
    assert "X0 n1 xin_base emit vss npn13g2 nx=1" in lines
    assert "X2 n2 xgain_base xgain_emit vss npn13g2 nx=4" in lines
    assert "Cw0 n1 vss 1.6e-14" in lines


def test_cut_of_a_schematic_core():
    lines = bench.cut_core((ROOT / "cells" / "hohband_core.sp").read_text()).splitlines()
    assert "xgain gain_in n2 peak2 i2 vddf vss hohband_gain" in lines
    assert "xout output_in c3 rfout i3 vdd vss hohband_output" in lines


def test_cut_fails_where_nothing_moves():
    with pytest.raises(bench.BenchError, match="xgain on n1"):
        bench.cut_core((CASES / "cut_core_joined.sp").read_text())


def test_cut_top_instantiates_the_cut_core():
    lines = bench.cut_top((ROOT / "cells" / "hohband.sp").read_text()).splitlines()
    assert lines[0].split()[-4:] == ["n1", "gain_in", "n2", "output_in"]
    core = [line for line in lines if line.startswith("xcore")]
    assert core[0].split()[-3:] == ["gain_in", "output_in", "hohband_core_cut"]


def test_decks_follow_the_fixture(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    top = bench.subckt((ROOT / "cells" / "hohband.sp").read_text(), "hohband")[0].split()[2:]
    decks = {"amplifier": bench.amplifier_deck(tmp_path)}
    decks |= {stage: bench.stage_deck(stage, tmp_path) for stage in bench.STAGES}
    for name, text in decks.items():
        lines = text.splitlines()
        assert "iref vss ibias {iref}" in lines
        assert all(line.split()[2] == "vss" for line in lines if line.startswith("vtrim"))
        dut = next(line.split() for line in lines if line.startswith("xdut"))
        assert dut[1:len(top) + 1] == top
        # a port on a cut net sits behind its dc block, and is taken at the net it blocks
        blocked = {line.split()[2]: line.split()[1] for line in lines if line.startswith("cblock")}
        terminals = [line.split()[1:3] for line in lines if line.startswith(("vport", "rrest_"))]
        assert terminals
        for node, ground in terminals:
            assert ground == ("0" if blocked.get(node, node) == "rfin" else "vss"), (name, node, ground)
    assert f"cpad rfin vssrf {bench.PAD_F}" in decks["amplifier"].splitlines()
    assert f"cmixer rfout vss {bench.MIXER_F}" in decks["amplifier"].splitlines()


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="no sweep"):
        bench.read_sweep(tmp_path / "stage.dat", 7)


def test_short_sweep_fails(tmp_path):
    run_ngspice(tmp_path, "r1 in out 50", 27, points=5)
    with pytest.raises(bench.BenchError, match="5 rows"):
        bench.read_sweep(tmp_path / "case.dat", 7)


def test_garbled_sweep_fails(tmp_path):
    run_ngspice(tmp_path, "r1 in out 50", 27)
    path = tmp_path / "case.dat"
    path.write_text(path.read_text().replace("s_2_1", "s_9_9"))
    with pytest.raises(bench.BenchError, match="not the sweep's"):
        bench.read_sweep(path, 7)


@pytest.mark.parametrize("netlist, says", [("cut_core_joined.sp", "xgain on n1"), ("cut_core.sp", "amplifier.sp failed")])
def test_bench_exits_non_zero_when_a_step_fails(tmp_path, monkeypatch, capsys, netlist, says):
    # the second case cuts cleanly, but ngspice has no models for its devices
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2 iref=5e-05 trim=4\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / netlist))
    assert bench.main([]) == 1
    assert says in capsys.readouterr().err


# the linear gain of the pulse

def flat_network(s21, frequency=np.linspace(0.05e9, 20e9, 400)):
    s = np.zeros((len(frequency), 2, 2), complex)
    s[:, 1, 0] = s21(frequency)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50)


def test_pulse_through_a_flat_gain_keeps_its_gain():
    assert pulse_gain_db(flat_network(lambda f: np.full_like(f, 10.0))) == pytest.approx(20.0, abs=0.01)


def test_pulse_through_a_delay_keeps_its_gain():
    network = flat_network(lambda f: 10.0 * np.exp(-2j * np.pi * f * 0.3e-9))
    assert pulse_gain_db(network) == pytest.approx(20.0, abs=0.01)


@pytest.mark.parametrize("slope", [1.0, -1.0])
def test_pulse_through_an_exponential_tilt(slope):
    # exp(k f) times the gaussian spectrum is a gaussian moved by k sigma_f^2 and larger by
    # exp((k sigma_f)^2 / 2), whichever way the gain tilts
    rate = slope * np.log(2) / 2e9
    sigma_f = 1 / (2 * np.pi * 161e-12)
    network = flat_network(lambda f: 10.0 * np.exp(rate * (f - 4.6e9)))
    expected = 20.0 + 20 * np.log10(np.exp((rate * sigma_f) ** 2 / 2))
    assert pulse_gain_db(network) == pytest.approx(expected, abs=0.01)


def test_pulse_through_dispersion_loses_gain():
    # a group delay that changes by 100 ps per GHz spreads the envelope, whose peak falls by
    # (1 + (D / (2 pi sigma_t^2))^2)^(-1/4)
    dispersion = 1e-19
    network = flat_network(lambda f: 10.0 * np.exp(-1j * np.pi * dispersion * (f - 4.6e9) ** 2))
    spread = dispersion / (2 * np.pi * 161e-12 ** 2)
    expected = 20.0 + 20 * np.log10((1 + spread ** 2) ** -0.25)
    assert pulse_gain_db(network) == pytest.approx(expected, abs=0.03)


@pytest.mark.parametrize("log, failing", [
    ("Warning: singular matrix:  check node x\nNote: Starting dynamic gmin stepping\n"
     "Note: Dynamic gmin stepping completed\nCircuit: case\n", []),
    ("Warning: singular matrix:  check node x\nCircuit: case\n", ["Warning: singular matrix:  check node x"]),
    ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n",
     ["Warning: Dynamic gmin stepping failed"]),
    ("Note: Transient op started\n", ["Note: Transient op started"]),
    ("Error: no such vector s_2_1\n", ["Error: no such vector s_2_1"]),
])
def test_log_failures(log, failing):
    assert bench.log_failures(log) == failing
