"""Sinc2 density and transfer error with known answers."""

import numpy as np
import pytest

from sdm import density, loop


def ideal_bits(vin, cycles=520, settle=20):
    bits = loop.modulate(np.full(cycles, vin / density.FULL_SCALE_V))[settle:]
    return ((bits + 1) / 2).astype(int)


def test_weights_are_a_triangle():
    assert list(density.sinc2_weights(3)) == [1, 2, 3, 2, 1]


@pytest.mark.parametrize("vin", [-0.3, 0.02, 0.25, 0.4, -0.4])
def test_ideal_loop_density(vin):
    print(f"ideal loop at {vin} V")
    measured = density.ones_density(ideal_bits(vin), 250)
    assert measured == pytest.approx(0.5 * (1 + vin / 0.6), abs=2e-4)
    assert density.transfer_error_pct_fs(measured, vin) < 0.05


def test_sign_and_scale_are_seen():
    positive = density.ones_density(ideal_bits(0.25), 250)
    negative = density.ones_density(ideal_bits(-0.25), 250)
    assert positive > 0.7 > 0.3 > negative
    assert density.transfer_error_pct_fs(positive, -0.25) == pytest.approx(83.3, abs=0.2)
    assert density.transfer_error_pct_fs(positive, 0.125) == pytest.approx(20.8, abs=0.2)


def test_known_error():
    assert density.transfer_error_pct_fs(0.75, 0.3) == pytest.approx(0.0)
    assert density.transfer_error_pct_fs(0.75, 0.25) == pytest.approx(8.333, abs=1e-3)
    assert density.transfer_error_pct_fs(0.25, -0.25) == pytest.approx(8.333, abs=1e-3)


def test_weighting_favours_the_middle():
    bits = np.zeros(9, dtype=int)
    bits[4] = 1
    assert density.ones_density(bits, 5) == pytest.approx(5 / 25)
    bits = np.zeros(9, dtype=int)
    bits[0] = 1
    assert density.ones_density(bits, 5) == pytest.approx(1 / 25)


@pytest.mark.parametrize("bits", [[], [0, 1, 2, 1], [0.5, 1, 0], np.zeros((4, 4))])
def test_bad_bitstream_fails(bits):
    with pytest.raises(ValueError):
        density.ones_density(np.asarray(bits))


def test_too_short_fails():
    with pytest.raises(ValueError):
        density.ones_density(np.ones(100, dtype=int), 250)


def test_agreement_known_answer_in_both_orders():
    # 0.5 and 0.51 differ by 0.012 V at the input, 2% of full scale
    assert density.agreement_pct_fs(0.5, 0.51) == pytest.approx(2.0)
    assert density.agreement_pct_fs(0.51, 0.5) == pytest.approx(2.0)


@pytest.mark.parametrize("pair", [(1.2, 0.5), (0.5, -0.1), (float("nan"), 0.5)])
def test_agreement_of_a_bad_density_fails(pair):
    with pytest.raises(ValueError):
        density.agreement_pct_fs(*pair)
