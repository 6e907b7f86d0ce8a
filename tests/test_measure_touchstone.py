# ----------------------------------------------------------------------------
# test_measure_touchstone.py : Touchstone writer read back by scikit-rf
# ----------------------------------------------------------------------------

import numpy as np
import pytest
import skrf

from measure import MeasureError, NoiseParameters, NoiseTable, write_touchstone

# scikit-rf fills noise off its own grid with nan and warns
pytestmark = pytest.mark.filterwarnings("ignore:invalid value:RuntimeWarning")

FREQ       = np.geomspace(10e6, 10e9, 31)
NOISE_FREQ = FREQ[(FREQ >= 0.5e9) & (FREQ <= 1.5e9)]


def known_s():
    rng = np.random.default_rng(3)
    return 0.4 * (rng.standard_normal((FREQ.size, 2, 2)) +
                  1j * rng.standard_normal((FREQ.size, 2, 2)))


def known_noise():
    ramp = np.linspace(0, 1, NOISE_FREQ.size)
    return NoiseTable(freq_hz=NOISE_FREQ, fmin_db=1.2 + 0.5 * ramp,
                      gamma_opt=(0.2 + 0.3 * ramp) * np.exp(1j * (0.4 - 1.1 * ramp)),
                      rn_ohm=12 + 8 * ramp)


def test_round_trip(tmp_path):
    s, noise = known_s(), known_noise()
    path = write_touchstone(tmp_path / "known.s2p", FREQ, s, noise,
                            comments=("known figures",))
    network = skrf.Network(str(path))

    assert network.f == pytest.approx(FREQ, rel=1e-9)
    assert network.z0[:, 0] == pytest.approx(50.0)
    np.testing.assert_allclose(network.s, s, rtol=1e-9, atol=1e-10)

    # noise on the S-parameter points of its own grid
    assert network.noisy
    index = np.searchsorted(FREQ, NOISE_FREQ)
    np.testing.assert_allclose(network.nfmin_db[index], noise.fmin_db,
                               rtol=1e-9)
    np.testing.assert_allclose(network.g_opt[index], noise.gamma_opt,
                               rtol=1e-8, atol=1e-10)
    np.testing.assert_allclose(network.rn[index], noise.rn_ohm, rtol=1e-8)


def test_noise_figure_at_a_source_matches_the_reader(tmp_path):
    noise = known_noise()
    path = write_touchstone(tmp_path / "known.s2p", FREQ, known_s(), noise)
    network = skrf.Network(str(path))
    index = np.searchsorted(FREQ, NOISE_FREQ)

    for zs in (50, 30 + 20j):
        expected = 10 * np.log10(network.nf(zs)[index])
        np.testing.assert_allclose(noise.noise_figure_db(zs), expected,
                                   atol=1e-8)


def test_noise_figure_matches_the_fitted_form():
    zopt = 42 + 27j
    parameters = NoiseParameters(fmin=10 ** (0.45 / 10), rn_ohm=14.0,
                                 yopt=1 / zopt)
    table = NoiseTable(freq_hz=np.array([1e9]), fmin_db=np.array([0.45]),
                       gamma_opt=np.array([(zopt - 50) / (zopt + 50)]),
                       rn_ohm=np.array([14.0]))

    for zs in (50, 25, 80 - 30j):
        assert table.noise_figure_db(zs)[0] == pytest.approx(
            10 * np.log10(parameters.noise_factor(zs)), abs=1e-9)


def test_noise_block_above_the_grid_is_refused(tmp_path):
    noise = NoiseTable(freq_hz=np.array([20e9]), fmin_db=np.array([1.0]),
                       gamma_opt=np.array([0.1]), rn_ohm=np.array([10.0]))
    with pytest.raises(MeasureError, match="not below the last"):
        write_touchstone(tmp_path / "x.s2p", FREQ, known_s(), noise)


def test_falling_frequencies_and_shapes_are_refused(tmp_path):
    with pytest.raises(MeasureError, match="must rise"):
        write_touchstone(tmp_path / "x.s2p", FREQ[::-1], known_s())
    with pytest.raises(MeasureError, match="shape"):
        write_touchstone(tmp_path / "x.s2p", FREQ, known_s()[:, :1, :])
