"""Known-answer tests of the measurements that the benches make.

Each test runs a bench deck as it is, with the fixture's amplifier replaced by a case from
tests/cases whose answer follows from circuit theory, and compares the printed figures with
that answer computed here. The grouping of the noise shares is also tested on its own, on a
list of noise vectors written by hand.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
OSDI = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"

Z0 = 50.0
T0 = 290.0
PAD_C = 100e-15
MIXER_C = 150e-15
PACKAGE_L = 1e-9
PACKAGE_R = 0.5
# the stand-ins in probes.sp draw 0.5, 0.8333 and 4.1667 mS times vdd through l1, lp and lc
COIL_CONDUCTANCE = {"ic1_ma": 0.5e-3, "ic2_ma": 0.8333e-3, "ic3_ma": 4.1667e-3}
STAND_IN_CONDUCTANCE = sum(COIL_CONDUCTANCE.values())
STAND_IN_VDD = 1.2 / (1 + PACKAGE_R * STAND_IN_CONDUCTANCE)

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


def run_bench(tmp_path, bench, case, temp=27):
    fixture = (ROOT / "benches" / "fixture.sp").read_text()
    fixture = fixture.replace(".include cells/hohband_coil.sp", f".include {ROOT}/cells/hohband_coil.sp")
    fixture = fixture.replace(".include cells/hohband_core.sp\n", "")
    fixture = fixture.replace(".include cells/hohband.sp", f".include {CASES}/{case}.sp")
    fixture = fixture.replace(".include benches/chip.sp", f".include {ROOT}/benches/chip.sp")
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    assert ".include benches/fixture.sp" in deck
    title, body = deck.split("\n", 1)
    header = "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib mos_tt",
        f".lib {MODELS}/cornerRES.lib res_typ",
        f".lib {MODELS}/cornerCAP.lib cap_typ",
        f".lib {MODELS}/cornerHBT.lib hbt_typ",
        f".temp {temp}",
        ".param vdd=1.2 iref=5e-05 trim=4",
    ])
    body = body.replace(".include benches/fixture.sp", fixture)
    (tmp_path / "deck.sp").write_text(f"{title}\n{header}\n{body}")
    (tmp_path / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n"
        + "".join(f"osdi {OSDI}/{name}.osdi\n" for name in ("psp103", "r3_cmc")))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=600)
    log = result.stdout + result.stderr
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, log


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    runs = {}

    def run(name, case, temp=27):
        key = (name, case, temp)
        if key not in runs:
            runs[key] = run_bench(tmp_path_factory.mktemp(f"{name}_{case}"), name, case, temp)
        return runs[key]

    return run


def errors(log):
    return [line for line in log.splitlines() if "error" in line.lower()]


# two-port algebra

def shunt(admittance):
    one, zero = np.ones_like(admittance), np.zeros_like(admittance)
    return np.array([[one, zero], [admittance, one]])


def series(impedance):
    one, zero = np.ones_like(impedance), np.zeros_like(impedance)
    return np.array([[one, impedance], [zero, one]])


def cascade(*stages):
    total = stages[0]
    for stage in stages[1:]:
        total = np.einsum("ij...,jk...->ik...", total, stage)
    return total


def s_parameters(abcd):
    a, b, c, d = abcd[0, 0], abcd[0, 1], abcd[1, 0], abcd[1, 1]
    delta = a + b / Z0 + c * Z0 + d
    s11 = (a + b / Z0 - c * Z0 - d) / delta
    s12 = 2 * (a * d - b * c) / delta
    s21 = 2 / delta
    s22 = (-a + b / Z0 - c * Z0 + d) / delta
    return s11, s12, s21, s22


def fixture_abcd(frequency, core):
    omega = 2j * np.pi * frequency
    return cascade(shunt(omega * PAD_C), core, shunt(omega * MIXER_C))


def pad_core(frequency):
    f = np.asarray(frequency, dtype=complex)
    return cascade(shunt(f * 0 + 1 / 150.48), series(f * 0 + 37.352), shunt(f * 0 + 1 / 150.48))


def highpass_core(frequency):
    f = np.asarray(frequency, dtype=complex)
    return series(1 / (2j * np.pi * f * 0.5e-12))


def db(value):
    return 20 * np.log10(np.abs(value))


BAND = np.linspace(3.1e9, 6.1e9, 61)
STABILITY = 0.1e9 * 10 ** (np.arange(0, 116) / 50)
SUPPLY = 1e6 * 10 ** (np.arange(0, 41) / 20)


# sparam

@pytest.mark.parametrize("case, core", [("dut_pad", pad_core), ("dut_highpass", highpass_core)])
def test_sparam_band_figures(bench, case, core):
    figures, log = bench("sparam", case)
    assert not errors(log), errors(log)
    s11, s12, s21, s22 = s_parameters(fixture_abcd(BAND, core(BAND)))
    assert figures["s21_min_db"] == pytest.approx(db(s21).min(), abs=0.02)
    assert figures["s21_ripple_db"] == pytest.approx(db(s21).max() - db(s21).min(), abs=0.02)
    assert figures["s11_max_db"] == pytest.approx(db(s11).max(), abs=0.05)
    assert figures["s22_max_db"] == pytest.approx(db(s22).max(), abs=0.05)
    assert figures["s21_4g6_db"] == pytest.approx(db(s21[30]), abs=0.02)
    assert figures["gain_n1_4g6_db"] == pytest.approx(db(s21[30]), abs=0.02)
    assert figures["ideal_vdd_s21_delta_db"] < 0.01


@pytest.mark.parametrize("case, core", [("dut_pad", pad_core), ("dut_highpass", highpass_core)])
def test_sparam_stability_figures(bench, case, core):
    figures, log = bench("sparam", case)
    assert not errors(log), errors(log)
    s11, s12, s21, s22 = s_parameters(fixture_abcd(STABILITY, core(STABILITY)))
    delta = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    b1 = 1 + abs(s11) ** 2 - abs(s22) ** 2 - abs(delta) ** 2
    assert figures["k_min"] == pytest.approx(k.min(), rel=0.01)
    assert figures["b1_min"] == pytest.approx(b1.min(), rel=0.01, abs=1e-4)


# the supply case also draws current from vdd through its 450 ohm and the bench's 50 ohm load
@pytest.mark.parametrize("name, case, temp, other", [("sparam", "dut_pad", 27, 0), ("noise", "dut_pad", 16.85, 0),
                                                     ("supply", "dut_supply_flat", 27, 1 / 500)])
def test_collector_currents(bench, name, case, temp, other):
    figures, log = bench(name, case, temp=temp)
    assert not errors(log), errors(log)
    vdd = 1.2 / (1 + PACKAGE_R * (STAND_IN_CONDUCTANCE + other))
    for figure, conductance in COIL_CONDUCTANCE.items():
        assert figures[figure] == pytest.approx(1e3 * conductance * vdd, rel=1e-3)


@pytest.mark.parametrize("name, figure", [("sparam", "ic1_ma"), ("noise", "ic1_ma"), ("supply", "ic1_ma"),
                                          ("antenna", "antenna_ic1_ma")])
def test_collector_currents_fail_on_a_missing_coil(bench, name, figure):
    figures, log = bench(name, "dut_missing_coil")
    assert errors(log)
    assert figure not in figures


def test_antenna_figures(bench):
    figures, log = bench("antenna", "dut_pad")
    assert not errors(log), errors(log)
    omega = 2j * np.pi * BAND
    s11, _, _, _ = s_parameters(cascade(shunt(1 / (omega * 1e-6)), fixture_abcd(BAND, pad_core(BAND))))
    assert figures["antenna_s11_max_db"] == pytest.approx(db(s11).max(), abs=0.05)
    assert figures["antenna_ic1_ma"] == pytest.approx(1e3 * COIL_CONDUCTANCE["ic1_ma"] * STAND_IN_VDD, rel=1e-3)


# noise

@pytest.mark.parametrize("temp", [16.85, 85])
def test_noise_figure_of_an_attenuator(bench, temp):
    figures, log = bench("noise", "dut_pad", temp=temp)
    assert not errors(log), errors(log)
    # a passive two-port at T0 has F = 1 / available gain, and its excess noise scales with its temperature
    _, _, s21, s22 = s_parameters(fixture_abcd(BAND, pad_core(BAND)))
    available_gain = abs(s21) ** 2 / (1 - abs(s22) ** 2)
    factor = 1 + (1 / available_gain - 1) * (temp + 273.15) / T0
    nf = 10 * np.log10(factor)
    assert figures["nf_max_db"] == pytest.approx(nf.max(), abs=0.05)
    assert figures["nf_4g_db"] == pytest.approx(nf[18], abs=0.05)


def run_noise_shares(path):
    result = subprocess.run([sys.executable, str(ROOT / "sweeps" / "noise_shares.py"), str(path)],
                            capture_output=True, text=True, timeout=60)
    shares = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            shares[match.group(1)] = float(match.group(2))
    return result.returncode, shares, result.stdout + result.stderr


def test_noise_shares_of_known_totals():
    code, shares, output = run_noise_shares(CASES / "noise_totals.txt")
    assert code == 0, output
    # powers against the source's 1e-8 V^2, with r1, rb2 and the others in r3_cmc from their thermal parts
    expected = {"q1": 0.73, "r1": 0.44, "le": 0.04, "q2": 0.09, "rb2": 0.06, "re2": 0.01, "r2": 0.01, "q3": 0.02,
                "rfb": 0.04, "rb3": 0.01, "out_re3": 0.02, "l1": 0.0025, "rest": 0.0005, "total": 1.473}
    assert shares == pytest.approx({f"share_{group}": share for group, share in expected.items()}, rel=1e-3)


@pytest.mark.parametrize("name", ["noise_totals_cut.txt", "no_such_file.txt"])
def test_noise_shares_fail_on_a_bad_input(name):
    code, shares, output = run_noise_shares(CASES / name)
    assert code != 0
    assert "error" in output
    assert not shares


def test_noise_share_of_a_series_resistor(tmp_path):
    figures, log = run_bench(tmp_path, "noise_shares", "dut_series_r1", temp=16.85)
    assert not errors(log), errors(log)
    code, shares, output = run_noise_shares(tmp_path / "noise_totals.txt")
    assert code == 0, output
    # r1 and the source are in series in one loop, so r1's share is R1 / 50 at 290 K
    resistance = 500.2
    assert shares["share_r1"] == pytest.approx(resistance / Z0, rel=0.03)
    assert shares["share_total"] == pytest.approx(resistance / Z0, rel=0.03)
    for other in ("share_q1", "share_q2", "share_q3", "share_rb2", "share_rfb", "share_le"):
        assert shares[other] < 1e-3


# supply

def supply_transfer(case, frequency):
    omega = 2j * np.pi * frequency
    load = 1 / (1 / Z0 + omega * MIXER_C)
    if case == "dut_supply_flat":
        couple = 450.0
    elif case == "dut_supply_highpass":
        couple = 1 / (omega * 5e-12)
    else:
        couple = 450.0
        load = 1 / (1 / load + omega * 100e-12)
    path = couple + load
    package = PACKAGE_R + omega * PACKAGE_L
    vdd = path / (path + package)
    return vdd, vdd * load / path


@pytest.mark.parametrize("case", ["dut_supply_flat", "dut_supply_highpass", "dut_supply_lowpass"])
def test_supply_ripple(bench, case):
    figures, log = bench("supply", case)
    assert not errors(log), errors(log)
    vdd, out = supply_transfer(case, SUPPLY)
    assert figures["psr_max_db"] == pytest.approx(db(out).max(), abs=0.05)
    assert figures["ripple_n1_db"] == pytest.approx(db(vdd).max(), abs=0.05)
    assert figures["ripple_n2_db"] == pytest.approx(db(out).max(), abs=0.05)
    assert figures["ripple_c3_db"] == pytest.approx(db(vdd).max(), abs=0.05)


# pulse

def test_pulse_figures(bench):
    figures, log = bench("pulse", "dut_gain")
    assert not errors(log), errors(log)

    time = np.arange(700e-9, 770e-9, 0.25e-12)
    source = 2e-3 * np.exp(-0.5 * ((time - 750e-9) / 161e-12) ** 2) * np.cos(2 * np.pi * 4.6e9 * (time - 750e-9))
    frequency = np.fft.rfftfreq(time.size, time[1] - time[0])
    input_impedance = 1 / (1 / Z0 + 2j * np.pi * frequency * PAD_C)
    rfin = np.fft.irfft(np.fft.rfft(source) * input_impedance / (Z0 + input_impedance), time.size)
    out = 10 * rfin - 0.3e-3 * np.sin(2 * np.pi * 1e9 * time)
    window = (time >= 740e-9) & (time <= 770e-9)
    pulse_peak = np.abs(out[window]).max()
    assert figures["gain_db"] == pytest.approx(20 * math.log10(pulse_peak / 1e-3), abs=0.15)
    assert figures["quiet_db"] == pytest.approx(20 * math.log10(0.3e-3 / pulse_peak), abs=0.15)

    # 120 ohm and 2.4 uH beside the stand-ins' 5.5 mS, behind the package
    conductance = STAND_IN_CONDUCTANCE
    resistance = 120 + PACKAGE_R
    tau = (2.4e-6 + PACKAGE_L) / resistance
    ramp = 100e-9
    final = 1.2 / resistance + 1.2 * conductance
    lag = 1.2 / (resistance * ramp) * tau * (math.exp(ramp / tau) - 1)
    settle = tau * math.log(lag / (0.01 * final)) - ramp
    assert figures["settle_ns"] == pytest.approx(settle * 1e9, abs=2)

    supply = 1.2 / (PACKAGE_R + 1 / (1 / 120 + conductance))
    pin = 1.2 - PACKAGE_R * supply
    bias = 50e-6 * (1 / (1 / 10e3 + 1 / 1e6))
    assert figures["power_mw"] == pytest.approx(1e3 * (supply * pin + 50e-6 * bias), rel=0.005)


def test_pulse_settled_within_the_ramp(bench):
    figures, log = bench("pulse", "dut_settled")
    assert not errors(log), errors(log)
    # the supply current follows vdd, so it is within 1% from 99 ns on
    assert figures["settle_ns"] == 0


def test_pulse_stops_while_the_supply_current_moves(bench):
    figures, log = bench("pulse", "dut_unsettled")
    assert errors(log)
    assert not figures.keys() & {"gain_db", "power_mw", "quiet_db", "settle_ns"}


# two tones

def test_iip3_of_a_cubic(bench):
    figures, log = bench("iip3", "dut_cubic")
    assert not errors(log), errors(log)
    emf = 2 * math.sqrt(2 * Z0 * 1e-3 * 10 ** (-45 / 10))
    amplitude = []
    for frequency in (4.60e9, 4.62e9):
        impedance = 1 / (1 / Z0 + 2j * math.pi * frequency * PAD_C)
        amplitude.append(emf * abs(impedance / (Z0 + impedance)))
    a1, a2 = amplitude
    linear, cubic = 10.0, 1333.0
    fundamental = [linear * a1 + cubic * (0.75 * a1 ** 3 + 1.5 * a1 * a2 ** 2),
                   linear * a2 + cubic * (0.75 * a2 ** 3 + 1.5 * a2 * a1 ** 2)]
    products = [0.75 * cubic * a1 ** 2 * a2, 0.75 * cubic * a2 ** 2 * a1]
    fundamental_db = np.mean(db(np.array(fundamental)))
    im3_db = np.mean(db(np.array(products)))
    assert figures["pin_dbm"] == pytest.approx(-45, abs=0.01)
    assert figures["iip3_dbm"] == pytest.approx(-45 + (fundamental_db - im3_db) / 2, abs=0.1)
