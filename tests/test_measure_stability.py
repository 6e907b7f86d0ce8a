# ----------------------------------------------------------------------------
# test_measure_stability.py : Rollett K and its least value
# ----------------------------------------------------------------------------

import warnings
from pathlib import Path

import numpy as np
import pytest
import skrf

from measure import (MeasureError, delta_magnitude, k_min_over, read_two_port,
                     rollett_k)

CASES = Path(__file__).parent / "cases"
FREQ  = skrf.Frequency(10e6, 10e9, 31, unit="Hz", sweep_type="log")


def two_port(s11, s12, s21, s22, frequency=FREQ, name=None):
    size = len(frequency)
    s = np.empty((size, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 0, 1] = s11, s12
    s[:, 1, 0], s[:, 1, 1] = s21, s22
    return skrf.Network(frequency=frequency, s=s, z0=50, name=name)


def attenuator(loss_db, name=None):
    a = 10 ** (-np.asarray(loss_db) / 20)
    return two_port(0, a, a, 0, name=name)


def attenuator_k(loss_db):
    a = 10 ** (-loss_db / 20)
    return (1 + a ** 4) / (2 * a ** 2)


@pytest.mark.parametrize("loss_db", [1.0, 3.0, 10.0])
def test_matched_attenuator(loss_db):
    network = attenuator(loss_db)

    assert rollett_k(network) == pytest.approx(attenuator_k(loss_db), rel=1e-12)
    assert delta_magnitude(network) == pytest.approx(10 ** (-loss_db / 10))


def test_unilateral_amplifier_is_infinite_without_warning():
    network = two_port(0.3, 0, 4.0, -0.2j)

    with warnings.catch_warnings():
        warnings.simplefilter("error")
        k = rollett_k(network)
    assert np.isposinf(k).all()


def test_potentially_unstable_amplifier():
    # K = (1 - 0.64 - 0.64 + 0.34^2) / (2 * 0.3)
    network = two_port(0.8, 0.1, 3.0, 0.8)

    assert rollett_k(network) == pytest.approx(-0.27400, abs=1e-12)
    assert delta_magnitude(network) == pytest.approx(0.34)


def test_complex_terms_against_determinant():
    s11, s12 = 0.6 * np.exp(-2.1j), 0.08 * np.exp(0.5j)
    s21, s22 = 4.0 * np.exp(1.4j), 0.5 * np.exp(-0.8j)
    network = two_port(s11, s12, s21, s22)

    delta = abs(np.linalg.det(network.s[0]))
    expected = (1 - abs(s11) ** 2 - abs(s22) ** 2 + delta ** 2) / (2 * abs(s12 * s21))
    assert rollett_k(network) == pytest.approx(expected, rel=1e-12)
    assert expected < 1


def test_ngspice_rlc_two_port():
    # series 10 ohm and 10 nH, shunt 2 pF, series 20 ohm
    network = read_two_port(CASES / "rlc.s2p")
    omega = 2 * np.pi * network.f
    one, zero = np.ones_like(omega), np.zeros_like(omega)
    series_first = np.array([[one, 10 + 1j * omega * 10e-9], [zero, one]])
    shunt = np.array([[one, zero], [1j * omega * 2e-12, one]])
    series_last = np.array([[one, 20 * one], [zero, one]])
    (a, b), (c, d) = np.einsum("ijf,jkf,klf->ilf", series_first, shunt,
                               series_last)
    den = a + b / 50 + c * 50 + d
    expected = two_port((a + b / 50 - c * 50 - d) / den, 2 * (a * d - b * c) / den,
                        2 / den, (-a + b / 50 - c * 50 + d) / den,
                        frequency=network.frequency)

    assert network.f[0] == pytest.approx(10e6) and network.f[-1] == pytest.approx(10e9)
    assert network.s == pytest.approx(expected.s, abs=2e-6)
    assert rollett_k(network) == pytest.approx(rollett_k(expected), rel=1e-4)
    assert rollett_k(network) == pytest.approx(network.stability, rel=1e-9)


def test_ngspice_port_order():
    # S21 = -2 gm (50 || 50) = -2.5 from port 1 to port 2, nothing back
    network = read_two_port(CASES / "vccs.s2p")

    assert network.s[:, 1, 0] == pytest.approx(-2.5)
    assert network.s[:, 0, 1] == pytest.approx(0)
    assert np.isposinf(rollett_k(network)).all()


def swept_attenuators():
    # least loss, so least K: 2 dB at 1 GHz for code 3, 4 dB at 3.16 GHz for code 8
    dip = np.zeros(len(FREQ))
    low = dip.copy()
    dip[20], low[25] = 1, 1
    return {3: attenuator(12 - 10 * dip, name="3"),
            8: attenuator(14 - 10 * low, name="8")}


@pytest.mark.parametrize("order", [(3, 8), (8, 3)])
def test_k_min_over_picks_the_worst_in_either_order(order):
    networks = swept_attenuators()
    worst = k_min_over({code: networks[code] for code in order})

    assert worst.name == 3
    assert worst.k == pytest.approx(attenuator_k(2.0), rel=1e-12)
    assert worst.freq_hz == pytest.approx(1e9)
    assert worst.delta == pytest.approx(10 ** (-2.0 / 10))


@pytest.mark.parametrize("order", [(3, 8), (8, 3)])
def test_k_min_over_a_list_uses_network_names(order):
    networks = swept_attenuators()
    worst = k_min_over([networks[code] for code in order])

    assert worst.name == "3"
    assert worst.freq_hz == pytest.approx(1e9)


def test_k_min_over_unstable_beside_unilateral():
    networks = {"unilateral": two_port(0.3, 0, 4.0, 0.2),
                "unstable": two_port(0.8, 0.1, 3.0, 0.8)}

    worst = k_min_over(networks)
    assert worst.name == "unstable"
    assert worst.k == pytest.approx(-0.274)


def test_undefined_k_is_rejected():
    with pytest.raises(MeasureError, match="undefined"):
        k_min_over({"open": two_port(1.0, 0, 2.0, 0)})


def test_no_networks():
    with pytest.raises(MeasureError):
        k_min_over({})


def test_unreadable_touchstone(tmp_path):
    path = tmp_path / "bad.s2p"
    path.write_text("# Hz S RI R 50\n1e7 0.1 0.2 0.3\n")
    with pytest.raises(MeasureError, match="bad.s2p"):
        read_two_port(path)
    with pytest.raises(MeasureError, match="no such file"):
        read_two_port(tmp_path / "none.s2p")
