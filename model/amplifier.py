import numpy as np
import skrf

from model.twoport import Z0, noise_figure_db

PAD_F = 100e-15
MIXER_F = 150e-15
BAND_HZ = (3.1e9, 6.1e9)
CENTRE_HZ = 4.6e9

# the pulse bench's gaussian at 4.6 GHz, 3 GHz wide at -10 dB
PULSE_SIGMA_S = 161e-12


def cascade(networks):
    """Two-ports in cascade, first to last, with their noise."""
    return skrf.network.cascade_list(list(networks))


def amplifier(stages):
    """The pad, the three stages and the mixer's input capacitance, in cascade."""
    media = skrf.media.DefinedGammaZ0(frequency=stages[0].frequency, z0=Z0)
    pad = media.shunt_capacitor(PAD_F)
    mixer = media.shunt_capacitor(MIXER_F)
    return cascade([pad, *stages, mixer])


def in_band(network):
    low, high = BAND_HZ
    frequency = network.frequency.f
    keep = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if keep.sum() < 2:
        raise ValueError(f"{network.name}: fewer than two points between 3.1 and 6.1 GHz")
    return keep


def at(network, frequency_hz):
    """Index of the point at frequency_hz, which must lie on the grid."""
    index = int(np.argmin(np.abs(network.frequency.f - frequency_hz)))
    if abs(network.frequency.f[index] - frequency_hz) > 1e3:
        raise ValueError(f"{network.name}: no point at {frequency_hz / 1e9:g} GHz")
    return index


def band_figures(network):
    keep = in_band(network)
    centre = at(network, CENTRE_HZ)
    s21 = network.s_db[:, 1, 0]
    nf = noise_figure_db(network)
    return {
        "s21_min_db": float(s21[keep].min()),
        "s21_ripple_db": float(s21[keep].max() - s21[keep].min()),
        "s11_max_db": float(network.s_db[keep, 0, 0].max()),
        "nf_max_db": float(nf[keep].max()),
        "s21_4g6_db": float(s21[centre]),
        "nf_4g6_db": float(nf[centre]),
    }


def pulse_gain_db(network, centre_hz=CENTRE_HZ, sigma_s=PULSE_SIGMA_S, step_s=2e-12, points=2 ** 16):
    """Peak output over peak input of a gaussian pulse through S21, the network taken as linear.

    S21 is zero outside the network's grid, so the grid must hold the pulse's whole spectrum.
    """
    time = (np.arange(points) - points // 2) * step_s
    pulse = np.exp(-0.5 * (time / sigma_s) ** 2) * np.cos(2 * np.pi * centre_hz * time)
    frequency = np.fft.rfftfreq(points, step_s)
    s21 = network.s[:, 1, 0]
    grid = network.frequency.f
    response = (np.interp(frequency, grid, s21.real, left=0, right=0)
                + 1j * np.interp(frequency, grid, s21.imag, left=0, right=0))
    output = np.fft.irfft(np.fft.rfft(pulse) * response, points)
    return float(20 * np.log10(np.abs(output).max() / np.abs(pulse).max()))
