# ----------------------------------------------------------------------------
# test_measure_noise.py : noise-parameter fit
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from measure import MeasureError, NoiseParameters, fit_noise_parameters

TRUE   = NoiseParameters(fmin=10 ** (0.45 / 10), rn_ohm=14.0,
                         yopt=1 / (42.0 + 27.0j))
SOURCE = np.array([50, 25, 100, 50 + 50j, 50 - 50j, 30 + 20j])


def test_exact_points_recover_the_parameters():
    fit = fit_noise_parameters(SOURCE, TRUE.noise_factor(SOURCE))

    assert fit.fmin == pytest.approx(TRUE.fmin, rel=1e-6)
    assert fit.fmin_db == pytest.approx(0.45, rel=1e-6)
    assert fit.rn_ohm == pytest.approx(14.0, rel=1e-6)
    assert fit.yopt == pytest.approx(TRUE.yopt, rel=1e-6)
    assert fit.rsopt_ohm == pytest.approx(42.0, rel=1e-6)
    assert fit.xsopt_ohm == pytest.approx(27.0, rel=1e-6)


def test_capacitive_optimum_and_four_points():
    true = NoiseParameters(fmin=1.4, rn_ohm=6.0, yopt=1 / (80.0 - 35.0j))
    source = SOURCE[:4]
    fit = fit_noise_parameters(source, true.noise_factor(source))

    assert fit.rsopt_ohm == pytest.approx(80.0, rel=1e-6)
    assert fit.xsopt_ohm == pytest.approx(-35.0, rel=1e-6)
    assert fit.fmin == pytest.approx(1.4, rel=1e-6)
    assert fit.rn_ohm == pytest.approx(6.0, rel=1e-6)


def test_noise_figure_input():
    nf_db = 10 * np.log10(TRUE.noise_factor(SOURCE))
    fit = fit_noise_parameters(SOURCE, nf_db=nf_db)

    assert fit.fmin_db == pytest.approx(0.45, rel=1e-6)
    assert fit.rsopt_ohm == pytest.approx(42.0, rel=1e-6)


def test_fit_with_noise_stays_close():
    rng = np.random.default_rng(5)
    source = 50 * np.exp(rng.uniform(-0.7, 0.7, 12)) + 1j * rng.uniform(-40, 40, 12)
    measured = TRUE.noise_factor(source) * (1 + 0.002 * rng.standard_normal(12))
    fit = fit_noise_parameters(source, measured)

    assert fit.fmin_db == pytest.approx(0.45, abs=0.03)
    assert fit.rn_ohm == pytest.approx(14.0, rel=0.05)
    assert fit.rsopt_ohm == pytest.approx(42.0, rel=0.05)
    assert fit.xsopt_ohm == pytest.approx(27.0, abs=2.5)


def test_fewer_than_four_points():
    with pytest.raises(MeasureError, match="at least 4"):
        fit_noise_parameters(SOURCE[:3], TRUE.noise_factor(SOURCE[:3]))


def test_repeated_points_do_not_count():
    source = np.array([50, 50, 25, 25, 100, 100])
    with pytest.raises(MeasureError, match="at least 4"):
        fit_noise_parameters(source, TRUE.noise_factor(source))


def test_all_points_identical():
    source = np.full(6, 50 + 10j)
    with pytest.raises(MeasureError):
        fit_noise_parameters(source, TRUE.noise_factor(source))


def test_same_source_conductance_is_degenerate():
    # Ys = 0.01 + j Bs: 1 / Gs is a multiple of the constant column
    source = 1 / (0.01 + 1j * np.array([-0.02, -0.01, 0.0, 0.01, 0.02]))
    with pytest.raises(MeasureError, match="do not determine"):
        fit_noise_parameters(source, TRUE.noise_factor(source))


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_non_finite_input(bad):
    measured = TRUE.noise_factor(SOURCE)
    measured[2] = bad
    with pytest.raises(MeasureError, match="not finite"):
        fit_noise_parameters(SOURCE, measured)

    source = SOURCE.copy()
    source[1] = bad
    with pytest.raises(MeasureError, match="not finite"):
        fit_noise_parameters(source, TRUE.noise_factor(SOURCE))


def test_noise_factor_below_one():
    measured = TRUE.noise_factor(SOURCE)
    measured[0] = 0.99
    with pytest.raises(MeasureError, match="below 1"):
        fit_noise_parameters(SOURCE, measured)


def design(source):
    ys = 1 / source
    return abs(ys) ** 2 / ys.real, 1 / ys.real, ys.imag / ys.real


def test_negative_rn_is_rejected():
    magnitude, inverse, _ = design(SOURCE)
    measured = 5 - 10 * magnitude + 0.01 * inverse
    assert (measured >= 1).all()
    with pytest.raises(MeasureError, match="Rn"):
        fit_noise_parameters(SOURCE, measured)


def test_zero_optimum_conductance_is_rejected():
    magnitude, _, _ = design(SOURCE)
    measured = 1 + 10 * magnitude
    with pytest.raises(MeasureError, match="conductance"):
        fit_noise_parameters(SOURCE, measured)


def test_mismatched_lengths_and_both_inputs():
    with pytest.raises(MeasureError):
        fit_noise_parameters(SOURCE, TRUE.noise_factor(SOURCE)[:5])
    with pytest.raises(MeasureError, match="exactly one"):
        fit_noise_parameters(SOURCE, TRUE.noise_factor(SOURCE), nf_db=np.ones(6))
