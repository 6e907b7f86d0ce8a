# ----------------------------------------------------------------------------
# stability.py : Rollett stability factor of two-ports
# ----------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf

from .errors import MeasureError


@dataclass(frozen=True)
class KMinimum:
    k: float
    name: str | int
    freq_hz: float
    delta: float


def read_two_port(path):
    """Read a Touchstone two-port, such as one written by ngspice's wrs2p."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise MeasureError(f"{path}: not a readable Touchstone file "
                           f"({error})") from None
    if network.nports != 2:
        raise MeasureError(f"{path}: {network.nports} ports, expected 2")
    if network.f.size == 0 or not np.isfinite(network.s).all():
        raise MeasureError(f"{path}: no finite S-parameters")
    return network


def rollett_k(network):
    """K = (1 - |S11|^2 - |S22|^2 + |D|^2) / (2 |S12 S21|) over frequency.

    Where S12 S21 is zero, K is infinite with the sign of the numerator, or
    nan where the numerator is zero too.
    """
    s11, s12, s21, s22 = _terms(network)
    delta = s11 * s22 - s12 * s21
    numerator = 1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2
    denominator = 2 * abs(s12 * s21)
    with np.errstate(divide="ignore", invalid="ignore"):
        return numerator / denominator


def delta_magnitude(network):
    """|S11 S22 - S12 S21| over frequency."""
    s11, s12, s21, s22 = _terms(network)
    return abs(s11 * s22 - s12 * s21)


def k_min_over(networks):
    """Least K over several two-ports and all their frequencies.

    networks is a dict of name to network, or a sequence of networks named
    by their own name. Ties go to the first one given.
    """
    items = networks.items() if isinstance(networks, dict) else \
        [(network.name, network) for network in networks]
    worst = None
    for name, network in items:
        k = rollett_k(network)
        if np.isnan(k).any():
            raise MeasureError(f"{name}: K is undefined (S12 S21 = 0 with "
                               "a lossless port)")
        index = int(np.argmin(k))
        if worst is None or k[index] < worst.k:
            worst = KMinimum(k=float(k[index]), name=name,
                             freq_hz=float(network.f[index]),
                             delta=float(delta_magnitude(network)[index]))
    if worst is None:
        raise MeasureError("no networks given")
    return worst


def _terms(network):
    s = np.asarray(network.s)
    if s.ndim != 3 or s.shape[1:] != (2, 2):
        raise MeasureError(f"S-parameters of shape {s.shape} are not a two-port")
    return s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
