# ----------------------------------------------------------------------------
# touchstone.py : Touchstone 1.0 two-port writer with noise parameters
# ----------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .errors import MeasureError

Z0_OHM = 50.0


@dataclass(frozen=True)
class NoiseTable:
    """Two-port noise parameters over frequency, Gamma_opt against z0."""
    freq_hz: np.ndarray
    fmin_db: np.ndarray
    gamma_opt: np.ndarray
    rn_ohm: np.ndarray

    def noise_figure_db(self, zs, z0=Z0_OHM):
        """Noise figure at a source impedance, at every frequency."""
        gamma_s = (zs - z0) / (zs + z0)
        fmin = 10 ** (np.asarray(self.fmin_db) / 10)
        excess = 4 * np.asarray(self.rn_ohm) / z0 * \
            abs(gamma_s - self.gamma_opt) ** 2 / \
            ((1 - abs(gamma_s) ** 2) * abs(1 + self.gamma_opt) ** 2)
        return 10 * np.log10(fmin + excess)


def touchstone_text(freq_hz, s, noise=None, z0=Z0_OHM, comments=()):
    """Text of a Touchstone 1.0 two-port in RI format, with an optional
    noise block. s has shape (frequencies, 2, 2)."""
    freq_hz = np.asarray(freq_hz, dtype=float)
    s = np.asarray(s, dtype=complex)
    _check_grid("S-parameter", freq_hz)
    if s.shape != (freq_hz.size, 2, 2):
        raise MeasureError(f"S-parameters of shape {s.shape}, expected "
                           f"({freq_hz.size}, 2, 2)")
    if not np.isfinite(s).all():
        raise MeasureError("S-parameters are not finite")
    if not z0 > 0:
        raise MeasureError(f"reference impedance {z0} ohm is not positive")

    lines = [f"! {line}" for line in comments]
    lines.append(f"# HZ S RI R {z0:g}")

    # two-port order: S11 S21 S12 S22
    for freq, matrix in zip(freq_hz, s):
        terms = (matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1])
        fields = [f"{freq:.10e}"]
        for term in terms:
            fields += [f"{term.real: .10e}", f"{term.imag: .10e}"]
        lines.append(" ".join(fields))

    if noise is not None:
        lines += _noise_lines(noise, freq_hz, z0)
    return "\n".join(lines) + "\n"


def write_touchstone(path, freq_hz, s, noise=None, z0=Z0_OHM, comments=()):
    path = Path(path)
    text = touchstone_text(freq_hz, s, noise, z0, comments)
    try:
        path.write_text(text)
    except OSError as error:
        raise MeasureError(f"{path}: cannot write ({error.strerror})") from None
    return path


def _noise_lines(noise, freq_hz, z0):
    freq = np.asarray(noise.freq_hz, dtype=float)
    _check_grid("noise", freq)
    columns = [np.asarray(column) for column in
               (noise.fmin_db, noise.gamma_opt, noise.rn_ohm)]
    if any(column.shape != freq.shape for column in columns):
        raise MeasureError("noise columns differ in length from their "
                           "frequencies")
    fmin_db, gamma_opt, rn_ohm = columns
    if not all(np.isfinite(column).all() for column in columns):
        raise MeasureError("noise parameters are not finite")
    if (fmin_db < 0).any() or (rn_ohm <= 0).any() or (abs(gamma_opt) >= 1).any():
        raise MeasureError("noise parameters out of range (Fmin below 0 dB, "
                           "Rn not positive or |Gamma_opt| not below 1)")

    # A reader finds the noise block by its first frequency falling below
    # the last S-parameter frequency, so a block above the grid is refused.
    if freq[0] >= freq_hz[-1]:
        raise MeasureError(f"first noise frequency {freq[0]:g} Hz is not "
                           f"below the last S-parameter frequency "
                           f"{freq_hz[-1]:g} Hz")

    lines = ["! noise parameters: freq, Fmin (dB), |Gamma_opt|, "
             "angle (deg), Rn / Z0"]
    for freq_now, fmin_now, gamma_now, rn_now in zip(freq, fmin_db, gamma_opt,
                                                     rn_ohm):
        lines.append(f"{freq_now:.10e} {fmin_now:.10e} {abs(gamma_now):.10e} "
                     f"{np.degrees(np.angle(gamma_now)): .10e} "
                     f"{rn_now / z0:.10e}")
    return lines


def _check_grid(name, freq):
    if freq.ndim != 1 or freq.size == 0:
        raise MeasureError(f"no {name} frequencies")
    if not np.isfinite(freq).all() or (freq <= 0).any():
        raise MeasureError(f"{name} frequencies must be finite and positive")
    if (np.diff(freq) <= 0).any():
        raise MeasureError(f"{name} frequencies must rise")
