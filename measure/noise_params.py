# ----------------------------------------------------------------------------
# noise_params.py : two-port noise parameters from source-pull
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from .errors import MeasureError

SMALLEST_SINGULAR = 1e-9      # relative to the largest, after column scaling


@dataclass(frozen=True)
class NoiseParameters:
    fmin: float
    rn_ohm: float
    yopt: complex

    @property
    def fmin_db(self):
        return 10 * np.log10(self.fmin)

    @property
    def zopt(self):
        return 1 / self.yopt

    @property
    def rsopt_ohm(self):
        return self.zopt.real

    @property
    def xsopt_ohm(self):
        return self.zopt.imag

    def noise_factor(self, zs):
        """F = Fmin + (Rn / Gs) |Ys - Yopt|^2 at source impedances zs."""
        ys = 1 / np.asarray(zs, dtype=complex)
        return self.fmin + self.rn_ohm / ys.real * abs(ys - self.yopt) ** 2


def fit_noise_parameters(zs, f=None, nf_db=None):
    """Fit Fmin, Rn and Yopt to noise factors measured at source impedances.

    Give either the linear noise factors f or the noise figures nf_db.

    With Ys = Gs + j Bs and Yopt = Go + j Bo, the noise factor
        F = Fmin + (Rn / Gs) |Ys - Yopt|^2
    expands to a form linear in four unknowns,
        F = A + B |Ys|^2 / Gs + C / Gs + D Bs / Gs,
    with A = Fmin - 2 Rn Go, B = Rn, C = Rn |Yopt|^2 and D = -2 Rn Bo.
    """
    zs = np.atleast_1d(np.asarray(zs, dtype=complex))
    if (f is None) == (nf_db is None):
        raise MeasureError("give exactly one of f and nf_db")
    f = 10 ** (np.asarray(nf_db, dtype=float) / 10) if f is None else \
        np.asarray(f, dtype=float)
    f = np.atleast_1d(f)

    # inputs
    if zs.ndim != 1 or zs.shape != f.shape:
        raise MeasureError(f"{zs.size} source impedances against "
                           f"{f.size} noise factors")
    if not (np.isfinite(zs).all() and np.isfinite(f).all()):
        raise MeasureError("source impedance or noise factor is not finite")
    if np.unique(zs).size < 4:
        raise MeasureError(f"{np.unique(zs).size} distinct source impedances, "
                           "at least 4 are needed")
    if (zs.real <= 0).any():
        raise MeasureError("source resistance must be positive")
    if (f < 1).any():
        raise MeasureError(f"noise factor {f.min():.6g} is below 1")

    # linear least squares on scaled columns
    ys = 1 / zs
    gs, bs = ys.real, ys.imag
    design = np.column_stack((np.ones_like(gs), abs(ys) ** 2 / gs, 1 / gs,
                              bs / gs))
    scale = np.linalg.norm(design, axis=0)
    solution, _, _, singular = np.linalg.lstsq(design / scale, f, rcond=None)
    if singular.min() < SMALLEST_SINGULAR * singular.max():
        raise MeasureError("source impedances do not determine the four "
                           "noise parameters")
    a, b, c, d = solution / scale

    # noise parameters
    rn = b
    if not rn > 0:
        raise MeasureError(f"fit gives Rn = {rn:.6g} ohm, not positive")
    bopt = -d / (2 * rn)
    gopt_squared = c / rn - bopt ** 2
    if not gopt_squared > 0:
        raise MeasureError("fit gives an optimum source conductance that is "
                           "not positive")
    gopt = np.sqrt(gopt_squared)
    fmin = a + 2 * rn * gopt
    if not fmin >= 1:
        raise MeasureError(f"fit gives Fmin = {fmin:.6g}, below 1")
    return NoiseParameters(fmin=float(fmin), rn_ohm=float(rn),
                           yopt=complex(gopt, bopt))
