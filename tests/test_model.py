"""Real-number model against the ideal loop, and its parameter checks."""

import numpy as np
import pytest

from sdm import density, loop, model

TONE = model.tone(2000, 41, 0.3, 0.7)


def test_ideal_parameters_reproduce_the_ideal_loop_bit_for_bit(tmp_path):
    bits, _ = model.run(tmp_path, model.ideal_parameters(), TONE, mode="fixed")
    expected = (loop.modulate(TONE / model.FULL_SCALE_V) > 0).astype(int)
    assert np.array_equal(bits, expected)


def test_halved_first_gain_follows_the_loop_with_that_gain(tmp_path):
    params = model.ideal_parameters()
    params["ci1_f"] = params["ci1_f"] * 2
    bits, _ = model.run(tmp_path, params, TONE, mode="fixed")
    halved = (loop.modulate(TONE / model.FULL_SCALE_V, gains=(0.25, 0.5)) > 0).astype(int)
    nominal = (loop.modulate(TONE / model.FULL_SCALE_V) > 0).astype(int)
    assert np.array_equal(bits, halved)
    assert np.count_nonzero(bits != nominal) > 100


def test_halved_first_integrating_capacitor_is_seen(tmp_path):
    # a first gain of 1 makes this loop unstable, so only the departure is checked
    params = model.ideal_parameters()
    params["ci1_f"] = params["ci1_f"] / 2
    bits, _ = model.run(tmp_path, params, TONE, mode="fixed")
    nominal = (loop.modulate(TONE / model.FULL_SCALE_V) > 0).astype(int)
    assert np.count_nonzero(bits != nominal) > 200


def calibrated_offset_mv(folder, table):
    params = model.ideal_parameters()
    params["trim_offset_v"] = table
    bits, figures = model.run(folder, params, np.zeros(4095))
    return (2 * density.ones_density(bits) - 1) * model.FULL_SCALE_V * 1000, figures


def test_trim_search_finds_the_best_code(tmp_path):
    table = [5.5e-3 + (31.5 - code) * 1e-3 for code in range(64)]
    residual, figures = calibrated_offset_mv(tmp_path, table)
    assert figures["trim_code"] == 37
    assert figures["saturated"] == 0
    assert abs(residual) < 0.1
    assert figures["enable_to_ready_ns"] == pytest.approx(17647.5)


def test_flipped_trim_sign_is_seen(tmp_path):
    table = [5.5e-3 - (31.5 - code) * 1e-3 for code in range(64)]
    residual, figures = calibrated_offset_mv(tmp_path, table)
    assert figures["saturated"] == 1
    assert abs(residual) > 20


def test_missing_parameter_fails(tmp_path):
    params = model.ideal_parameters()
    del params["noise_p2_v"]
    with pytest.raises(ValueError, match="noise_p2_v"):
        model.write_parameters(tmp_path / "p.txt", params)


def test_short_trim_table_fails(tmp_path):
    params = model.ideal_parameters()
    params["trim_offset_v"] = [0.0] * 63
    with pytest.raises(ValueError, match="trim_offset_v"):
        model.write_parameters(tmp_path / "p.txt", params)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="model failed"):
        model.run_file(tmp_path, tmp_path / "absent.txt", np.zeros(16), mode="fixed")


def test_garbled_parameter_file_fails(tmp_path):
    good = tmp_path / "good.txt"
    model.write_parameters(good, model.ideal_parameters())
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(good.read_text().replace("comparator_offset_v 1 0", "comparator_offset_v 1 zero"))
    with pytest.raises(SystemExit, match="model failed"):
        model.run_file(tmp_path, garbled, np.zeros(16), mode="fixed")


def test_parameter_file_without_a_key_fails(tmp_path):
    good = tmp_path / "good.txt"
    model.write_parameters(good, model.ideal_parameters())
    lines = [line for line in good.read_text().splitlines() if not line.startswith("settle2_error")]
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit, match="model failed"):
        model.run_file(tmp_path, cut, np.zeros(16), mode="fixed")


def test_parameters_read_back_as_written(tmp_path):
    params = model.ideal_parameters()
    params["trim_offset_v"] = [code * 1e-3 for code in range(64)]
    model.write_parameters(tmp_path / "p.txt", params)
    again = model.read_parameters(tmp_path / "p.txt")
    assert again["trim_offset_v"] == params["trim_offset_v"]
    assert again["ci1_f"] == params["ci1_f"]


def test_reading_a_short_line_fails(tmp_path):
    model.write_parameters(tmp_path / "p.txt", model.ideal_parameters())
    text = (tmp_path / "p.txt").read_text().replace("ota1_vin 2 0 0", "ota1_vin 2 0")
    (tmp_path / "bad.txt").write_text(text)
    with pytest.raises(ValueError, match="ota1_vin"):
        model.read_parameters(tmp_path / "bad.txt")
