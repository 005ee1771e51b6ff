from pathlib import Path

import numpy as np
import skrf

Z0 = 50.0
T0 = 290.0
BOLTZMANN = skrf.constants.K_BOLTZMANN


def chain_correlation(network, cy):
    """ABCD (chain) correlation matrix from the admittance one, C_A = T C_Y T^H.

    T = [[0, A12], [1, A22]] moves the two noise currents at the ports into a noise voltage and a
    noise current at the input (Hillbrand and Russer, 1976). Both matrices are one-sided spectral
    densities in absolute units (A^2/Hz in, V^2/Hz, V A/Hz and A^2/Hz out).
    """
    abcd = network.a
    transform = np.zeros_like(abcd)
    transform[:, 0, 1] = abcd[:, 0, 1]
    transform[:, 1, 0] = 1.0
    transform[:, 1, 1] = abcd[:, 1, 1]
    return transform @ cy @ np.conj(transform.transpose(0, 2, 1))


def noisy_network(frequency_hz, s, cy, name=None):
    """A two-port from its S-parameters and the admittance correlation matrix of its noise."""
    frequency = skrf.Frequency.from_f(np.asarray(frequency_hz), unit="hz")
    network = skrf.Network(frequency=frequency, s=np.asarray(s), z0=Z0, name=name)
    network.noise = chain_correlation(network, np.asarray(cy))
    network.noise_freq = frequency
    return network


def passive_noise(network, temperature_k):
    """Thermal noise of a passive two-port at one temperature, C_Y = 2 k T (Y + Y^H)."""
    y = network.y
    return 2 * BOLTZMANN * temperature_k * (y + np.conj(y.transpose(0, 2, 1)))


def noise_figure_db(network, source_ohm=Z0):
    """Noise figure with a source of source_ohm at 290 K."""
    return 10 * np.log10(np.real(network.nf(source_ohm)))


def write(network, path):
    """Touchstone 1.0 with S in real and imaginary parts and the noise parameters below them."""
    path = Path(path)
    network.write_touchstone(str(path.with_suffix("")), form="ri")
    return path.with_suffix(".s2p")


def read(path):
    """A noisy two-port from a Touchstone file, or an error that names the file."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such Touchstone file")
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise ValueError(f"{path}: not a readable Touchstone file ({error})") from error
    if network.nports != 2:
        raise ValueError(f"{path}: {network.nports} ports, a stage has 2")
    if not network.noisy:
        raise ValueError(f"{path}: no noise parameters")
    if not np.all(np.isfinite(network.s)) or not np.all(np.isfinite(network.noise)):
        raise ValueError(f"{path}: values that are not finite")
    return network
