# ----------------------------------------------------------------------------
# views.py : noise parameters over frequency and the read-back view
# ----------------------------------------------------------------------------

import numpy as np

from .errors import MeasureError
from .noise_params import fit_noise_parameters
from .touchstone import Z0_OHM, NoiseTable
from .wrdata import read_wrdata

SOURCE_COLUMNS = ("frequency", "nf_db", "rs_ohm", "ls_h", "cs_f")
SAME_FREQ_HZ   = 1e-3


def source_impedance(freq_hz, rs_ohm, ls_h, cs_f):
    """(rs + j w ls) in parallel with cs, as the source-pull deck draws it."""
    omega = 2 * np.pi * np.asarray(freq_hz, dtype=float)
    series = np.asarray(rs_ohm) + 1j * omega * np.asarray(ls_h)
    return 1 / (1 / series + 1j * omega * np.asarray(cs_f))


def read_source_pull(paths):
    """Frequencies, source impedances and noise figures of source-pull
    tables, one row of each for every table row."""
    freq, zs, nf_db = [], [], []
    for path in paths:
        table = read_wrdata(path)
        missing = [name for name in SOURCE_COLUMNS if name not in table]
        if missing:
            raise MeasureError(f"{path}: no column {' '.join(missing)}")
        freq.append(table["frequency"])
        zs.append(source_impedance(table["frequency"], table["rs_ohm"],
                                   table["ls_h"], table["cs_f"]))
        nf_db.append(table["nf_db"])
    if not freq:
        raise MeasureError("no source-pull tables")
    return np.concatenate(freq), np.concatenate(zs), np.concatenate(nf_db)


def noise_table(freq_hz, zs, nf_db, z0=Z0_OHM):
    """Fit the noise parameters at every frequency of the source pull."""
    freq_hz = np.asarray(freq_hz, dtype=float)
    zs = np.asarray(zs, dtype=complex)
    nf_db = np.asarray(nf_db, dtype=float)
    if not freq_hz.shape == zs.shape == nf_db.shape or freq_hz.ndim != 1:
        raise MeasureError("frequencies, source impedances and noise "
                           "figures differ in length")

    # points grouped by frequency
    order = np.argsort(freq_hz, kind="stable")
    freq_hz, zs, nf_db = freq_hz[order], zs[order], nf_db[order]
    starts = np.flatnonzero(np.diff(freq_hz, prepend=-np.inf) > SAME_FREQ_HZ)
    groups = np.split(np.arange(freq_hz.size), starts[1:])

    freq, fmin_db, gamma_opt, rn_ohm = [], [], [], []
    for group in groups:
        try:
            fit = fit_noise_parameters(zs[group], nf_db=nf_db[group])
        except MeasureError as error:
            raise MeasureError(f"at {freq_hz[group[0]]:g} Hz: {error}") from None
        freq.append(freq_hz[group].mean())
        fmin_db.append(fit.fmin_db)
        gamma_opt.append((fit.zopt - z0) / (fit.zopt + z0))
        rn_ohm.append(fit.rn_ohm)
    return NoiseTable(freq_hz=np.array(freq), fmin_db=np.array(fmin_db),
                      gamma_opt=np.array(gamma_opt), rn_ohm=np.array(rn_ohm))


def grid_index(freq_hz, freq, name="grid"):
    """Index of freq on a frequency grid, which must hold it within 1 Hz."""
    freq_hz = np.asarray(freq_hz, dtype=float)
    if freq_hz.size == 0:
        raise MeasureError(f"empty {name}")
    index = int(np.argmin(np.abs(freq_hz - freq)))
    if abs(freq_hz[index] - freq) > 1.0:
        raise MeasureError(f"no {name} point at {freq:g} Hz (nearest "
                           f"{freq_hz[index]:g} Hz)")
    return index


def view_figures(network, freq, zs=Z0_OHM):
    """S21 and S11 in dB, and the noise figure at zs in dB, at freq, from a
    two-port read by scikit-rf."""
    if not network.noisy:
        raise MeasureError(f"{network.name}: no noise parameters")
    grid_index(network.noise_freq.f, freq, f"{network.name} noise")
    index = grid_index(network.f, freq, f"{network.name} S-parameter")
    s = network.s[index]

    # scikit-rf fills the noise outside its own grid with nan and warns
    with np.errstate(divide="ignore", invalid="ignore"):
        nf = network.nf(zs)[index]
    if not (np.isfinite(nf) and nf >= 1):
        raise MeasureError(f"{network.name}: noise factor {nf} at "
                           f"{freq:g} Hz")
    return (float(20 * np.log10(abs(s[1, 0]))),
            float(20 * np.log10(abs(s[0, 0]))),
            float(10 * np.log10(nf)))
