"""Known-answer tests of the measurements that the benches make.

Each test runs a bench deck as it is, with the fixture's amplifier replaced by a case from
tests/cases whose answer follows from circuit theory, and compares the printed figures with
that answer, computed by tests/circuit.py for the same case inside the packaged fixture. The
grouping of the noise shares is also tested on its own, on a list of noise vectors written by hand.
"""
import itertools
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import circuit
from circuit import Z0, db

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
OSDI = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"

# the stand-ins in probes.sp draw 0.5, 0.8333 and 4.1667 mS times vdd through l1, lp and lc
COIL_CURRENTS = {"ic1_ma": "l1.lcoil", "ic2_ma": "l2.lcoil", "ic3_ma": "l3.lcoil"}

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


BAND = np.linspace(3.1e9, 6.1e9, 61)
STABILITY = 0.1e9 * 10 ** (np.arange(0, 116) / 50)
SUPPLY = 1e6 * 10 ** (np.arange(0, 41) / 20)
PORTS = [("rfin", "0"), ("rfout", "vss")]
# the benches' three settings of the grounds: packaged, ideal, and the two bonds coupled by 0.3
GROUNDS = {"": {}, "_ideal_ground": {"ideal_ground": True}, "_coupled_ground": {"kbond": 0.3}}


def s_parameters(case, frequency, **setting):
    return circuit.s_parameters(circuit.bench("sparam", case, **setting), frequency, PORTS)


def dc(name, case, temp=27):
    return circuit.bench(name, case, temp).solve(0, *circuit.pins())


# sparam

@pytest.mark.parametrize("case", ["dut_pad", "dut_highpass", "dut_feedback"])
def test_sparam_band_figures(bench, case):
    figures, log = bench("sparam", case)
    assert not errors(log), errors(log)
    s = s_parameters(case, BAND)
    s11, s21, s22 = db(s[:, 0, 0]), db(s[:, 1, 0]), db(s[:, 1, 1])
    assert figures["s21_min_db"] == pytest.approx(s21.min(), abs=1e-3)
    assert figures["s21_ripple_db"] == pytest.approx(s21.max() - s21.min(), abs=1e-3)
    assert figures["s11_max_db"] == pytest.approx(s11.max(), abs=1e-3)
    assert figures["s22_max_db"] == pytest.approx(s22.max(), abs=1e-3)
    assert figures["s21_4g6_db"] == pytest.approx(s21[30], abs=1e-3)
    # n1, n2 and c3 are rfout in the stand-ins, so each stage gain is S21
    for stage in ("n1", "n2", "c3"):
        assert figures[f"gain_{stage}_4g6_db"] == pytest.approx(s21[30], abs=1e-3)
    # the stand-ins' supply currents return through the vss bond, so even the package moves S21
    ideal = db(s_parameters(case, BAND, ideal_supply=True)[:, 1, 0])
    assert figures["ideal_vdd_s21_delta_db"] == pytest.approx(np.abs(ideal - s21).max(), abs=1e-3)


@pytest.mark.parametrize("case", ["dut_pad", "dut_highpass", "dut_feedback"])
@pytest.mark.parametrize("grounds", GROUNDS)
def test_sparam_stability_figures(bench, case, grounds):
    figures, log = bench("sparam", case)
    assert not errors(log), errors(log)
    k, b1 = circuit.stability(s_parameters(case, STABILITY, **GROUNDS[grounds]))
    assert figures[f"k_min{grounds}"] == pytest.approx(k.min(), rel=1e-4)
    assert figures[f"b1_min{grounds}"] == pytest.approx(b1.min(), rel=1e-4, abs=1e-6)


def test_sparam_ground_settings_differ():
    # the feedback case tells the three settings apart by 5% or more, so a swapped pair of figures shows
    minima = [circuit.stability(s_parameters("dut_feedback", STABILITY, **setting))[0].min()
              for setting in GROUNDS.values()]
    assert all(abs(a - b) > 0.05 * max(minima) for a, b in itertools.combinations(minima, 2))


@pytest.mark.parametrize("name, case, temp", [("sparam", "dut_pad", 27), ("noise", "dut_pad", 16.85),
                                              ("supply", "dut_supply_flat", 27)])
def test_collector_currents(bench, name, case, temp):
    figures, log = bench(name, case, temp=temp)
    assert not errors(log), errors(log)
    solution = dc(name, case, temp)
    for figure, coil in COIL_CURRENTS.items():
        assert figures[figure] == pytest.approx(1e3 * solution.i(coil).real, rel=1e-5)


@pytest.mark.parametrize("name, figure", [("sparam", "ic1_ma"), ("noise", "ic1_ma"), ("supply", "ic1_ma"),
                                          ("antenna", "antenna_ic1_ma")])
def test_collector_currents_fail_on_a_missing_coil(bench, name, figure):
    figures, log = bench(name, "dut_missing_coil")
    assert errors(log)
    assert figure not in figures


def test_antenna_figures(bench):
    figures, log = bench("antenna", "dut_pad")
    assert not errors(log), errors(log)
    antenna = circuit.bench("antenna", "dut_pad")
    s11 = db(circuit.s_parameters(antenna, BAND, PORTS)[:, 0, 0])
    assert figures["antenna_s11_max_db"] == pytest.approx(s11.max(), abs=1e-3)
    current = antenna.solve(0, *circuit.pins()).i("l1.lcoil").real
    assert figures["antenna_ic1_ma"] == pytest.approx(1e3 * current, rel=1e-5)


# noise

@pytest.mark.parametrize("temp", [16.85, 85])
def test_noise_figure_of_the_pad(bench, temp):
    figures, log = bench("noise", "dut_pad", temp=temp)
    assert not errors(log), errors(log)
    # every resistor makes its thermal noise at the circuit's temperature, the source at 290 K
    nf = circuit.noise_figure_db(circuit.bench("noise", "dut_pad", temp), BAND)
    assert figures["nf_max_db"] == pytest.approx(nf.max(), abs=1e-3)
    assert figures["nf_4g_db"] == pytest.approx(nf[18], abs=1e-3)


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
    # r1 and the source share one loop, so r1's share is near R1 / 50 at 290 K; 3% covers the kit's
    # value of the rppd, which the stand-in takes as 500.2 ohm
    series = circuit.bench("noise", "dut_series_r1", 16.85)

    def power(between=None):
        return np.trapezoid([series.output_noise(f, "rfout", "vss", between) for f in BAND], BAND)

    source = power(("src", "rfin"))
    assert shares["share_r1"] == pytest.approx(power(("rfin", "rfout")) / source, rel=0.03)
    assert shares["share_total"] == pytest.approx(power() / source - 1, rel=0.03)
    for other in ("share_q1", "share_q2", "share_q3", "share_rb2", "share_rfb", "share_le"):
        assert shares[other] < 1e-3


# supply

@pytest.mark.parametrize("case", ["dut_supply_flat", "dut_supply_highpass", "dut_supply_lowpass"])
def test_supply_ripple(bench, case):
    figures, log = bench("supply", case)
    assert not errors(log), errors(log)
    supply = circuit.bench("supply", case)
    # n1 and c3 are vdd in the stand-ins, and n2 is rfout
    out, vdd = np.array([[solution.v("rfout", "vss"), solution.v("vdd", "vss")]
                         for solution in (supply.solve(f, {"vsup": 1.0}) for f in SUPPLY)]).T
    assert figures["psr_max_db"] == pytest.approx(db(out).max(), abs=1e-3)
    assert figures["ripple_n1_db"] == pytest.approx(db(vdd).max(), abs=1e-3)
    assert figures["ripple_n2_db"] == pytest.approx(db(out).max(), abs=1e-3)
    assert figures["ripple_c3_db"] == pytest.approx(db(vdd).max(), abs=1e-3)


# pulse

PULSE_TIME = np.arange(700e-9, 770e-9, 0.25e-12)
TONE_HZ = 100e6


def pulse_alone(setting):
    """v(rfout,vss) of the gain case from 700 to 770 ns from the pulse through the fixture alone."""
    gain = circuit.bench("pulse", "dut_gain", **setting)
    source = 2e-3 * np.exp(-0.5 * ((PULSE_TIME - 750e-9) / 161e-12) ** 2) * \
        np.cos(2 * np.pi * 4.6e9 * (PULSE_TIME - 750e-9))
    frequency = np.fft.rfftfreq(PULSE_TIME.size, PULSE_TIME[1] - PULSE_TIME[0])
    # the pulse holds nothing above 12 GHz
    transfer = np.zeros(frequency.size, complex)
    for index in np.flatnonzero(frequency < 12e9):
        transfer[index] = gain.solve(frequency[index], {"vsrc": 1.0}).v("rfout", "vss")
    return np.fft.irfft(np.fft.rfft(source) * transfer, PULSE_TIME.size)


def pulse_output(setting):
    """v(rfout,vss) of the gain case from 700 to 770 ns: the pulse through the fixture, and the two tones."""
    gain = circuit.bench("pulse", "dut_gain", **setting)
    tone = gain.solve(TONE_HZ, {"vquiet": 0.3e-3}, {"iground": 0.5e-3}).v("rfout", "vss")
    return pulse_alone(setting) + np.imag(tone * np.exp(2j * np.pi * TONE_HZ * PULSE_TIME)), abs(tone)


def test_pulse_figures(bench):
    figures, log = bench("pulse", "dut_gain")
    assert not errors(log), errors(log)

    out, quiet = pulse_output({})
    pulse_peak = np.abs(out[PULSE_TIME >= 740e-9]).max()
    assert figures["gain_db"] == pytest.approx(20 * math.log10(pulse_peak / 1e-3), abs=0.05)
    assert figures["quiet_db"] == pytest.approx(20 * math.log10(quiet / pulse_peak), abs=0.1)

    # 120 ohm and 2.4 uH beside the stand-ins' 5.5 mS, behind the package and the vss bond
    resistance = 120 + circuit.PACKAGE_R + circuit.VSS_R
    tau = (2.4e-6 + circuit.PACKAGE_L + circuit.VSS_L) / resistance
    ramp = 100e-9
    final = 1.2 / resistance + 1.2 * sum((0.5e-3, 0.8333e-3, 4.1667e-3))
    lag = 1.2 / (resistance * ramp) * tau * (math.exp(ramp / tau) - 1)
    settle = tau * math.log(lag / (0.01 * final)) - ramp
    assert figures["settle_ns"] == pytest.approx(settle * 1e9, abs=2)

    # power into vdd and ibias, each against the chip's vss
    solution = dc("pulse", "dut_gain")
    power = -solution.i("vsup").real * solution.v("vdd", "vss").real + 50e-6 * solution.v("ibias", "vss").real
    assert figures["power_mw"] == pytest.approx(1e3 * power, rel=1e-4)


def test_pulse_linear_gain(bench):
    figures, log = bench("pulse", "dut_gain")
    assert not errors(log), errors(log)
    # the ac run sees the pulse alone, without the tones that the gain case adds in the transient
    linear_db = 20 * math.log10(np.abs(pulse_alone({})).max() / 1e-3)
    assert figures["linear_gain_db"] == pytest.approx(linear_db, abs=0.02)
    assert figures["gain_gap_db"] == pytest.approx(figures["linear_gain_db"] - figures["gain_db"], abs=1e-3)


@pytest.mark.parametrize("grounds", ["_coupled_ground", "_ideal_ground"])
def test_pulse_quiet_window_with_other_grounds(bench, grounds):
    figures, log = bench("pulse", "dut_gain")
    assert not errors(log), errors(log)
    # the quiet window of each setting is measured against the pulse of the packaged run
    out, _ = pulse_output({})
    pulse_peak = np.abs(out[PULSE_TIME >= 740e-9]).max()
    _, quiet = pulse_output(GROUNDS[grounds])
    assert figures[f"quiet{grounds}_db"] == pytest.approx(20 * math.log10(quiet / pulse_peak), abs=0.1)


def test_pulse_settled_within_the_ramp(bench):
    figures, log = bench("pulse", "dut_settled")
    assert not errors(log), errors(log)
    # the supply current follows vdd, so it is within 1% from 99 ns on
    assert figures["settle_ns"] == 0


def test_pulse_stops_while_the_supply_current_moves(bench):
    figures, log = bench("pulse", "dut_unsettled")
    assert errors(log)
    assert not figures.keys() & {"gain_db", "power_mw", "quiet_db", "settle_ns", "quiet_coupled_ground_db",
                                 "quiet_ideal_ground_db"}


# two tones

def tone_amplitudes(frequencies, emf):
    """Amplitudes at rfin against vssrf of tones of open-circuit amplitude emf, through the fixture."""
    cubic = circuit.bench("iip3", "dut_cubic")
    return [emf * abs(cubic.solve(f, {"vsrc": 1.0}).v("rfin", "vssrf")) for f in frequencies]


def test_iip3_of_a_cubic(bench):
    figures, log = bench("iip3", "dut_cubic")
    assert not errors(log), errors(log)
    emf = 2 * math.sqrt(2 * Z0 * 1e-3 * 10 ** (-45 / 10))
    a1, a2 = tone_amplitudes((4.60e9, 4.62e9), emf)
    linear, cubic = 10.0, 1333.0
    fundamental = [linear * a1 + cubic * (0.75 * a1 ** 3 + 1.5 * a1 * a2 ** 2),
                   linear * a2 + cubic * (0.75 * a2 ** 3 + 1.5 * a2 * a1 ** 2)]
    products = [0.75 * cubic * a1 ** 2 * a2, 0.75 * cubic * a2 ** 2 * a1]
    fundamental_db = np.mean(db(np.array(fundamental)))
    im3_db = np.mean(db(np.array(products)))
    assert figures["pin_dbm"] == pytest.approx(-45, abs=0.01)
    assert figures["iip3_dbm"] == pytest.approx(-45 + (fundamental_db - im3_db) / 2, abs=0.05)


# dc resistance of LE

def test_coil_figures(bench):
    figures, log = bench("coil", "dut_emitter")
    assert not errors(log), errors(log)
    # Ic1 is 0.1 V over LE's 2 ohm, scaled, and 28 ohm
    stated = circuit.COIL_RDC * 5e-9
    assert figures["le_half_ic1_ma"] == pytest.approx(1e3 * 0.1 / (0.5 * stated + 28), rel=1e-5)
    assert figures["le_double_ic1_ma"] == pytest.approx(1e3 * 0.1 / (2 * stated + 28), rel=1e-5)


def test_coil_stops_on_a_failed_operating_point(bench):
    figures, log = bench("coil", "dut_emitter_unsolvable")
    assert errors(log)
    assert figures["le_half_ic1_ma"] == pytest.approx(1e3 * 0.1 / (0.5 * circuit.COIL_RDC * 5e-9 + 28), rel=1e-5)
    assert "le_double_ic1_ma" not in figures
