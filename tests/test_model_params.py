"""Tests of the model parameter reading."""

from pathlib import Path

import pytest

from sdm import model_params

CASES = Path(__file__).parent / "cases"
AREA = 2.23e-15
DW = 0.245


def unit(width=4.85, length=4.85):
    return AREA * (width + DW) * (length + DW)


def test_sizing_from_the_header():
    area, dw = model_params.mim_sizing(CASES / "params_header.spice")
    assert area == pytest.approx(AREA)
    assert dw == pytest.approx(DW)


def test_header_without_capacitor_parameters_fails():
    with pytest.raises(SystemExit):
        model_params.mim_sizing(CASES / "params_header_nocap.spice")


def test_capacitances_count_units_on_each_side():
    found = model_params.capacitances(CASES / "params_integrators.spice", CASES / "params_header.spice")
    assert found["cs1_f"] == pytest.approx(5 * unit())
    assert found["ci1_f"] == pytest.approx(10 * unit())
    assert found["cs2_f"] == pytest.approx(2 * unit())
    assert found["ci2_f"] == pytest.approx(2 * unit(width=9.8))
    assert found["capacitor_source"] == ("integrator1 extracted, 5 and 10 units a side; "
                                         "integrator2 schematic, 2 and 2 units a side")


@pytest.mark.parametrize("name", ["params_unequal_sides.spice", "params_garbled.spice", "absent.spice"])
def test_bad_netlist_fails(name):
    with pytest.raises(SystemExit):
        model_params.capacitances(CASES / name, CASES / "params_header.spice")


def test_device_without_length_fails():
    text = (".subckt integrator1 A B\nx1 topa bota sky130_fd_pr__cap_mim_m3_1 w=4.85 l=\n"
            "x2 topb botb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85\n.ends integrator1\n")
    with pytest.raises(SystemExit):
        model_params.integrator_capacitors(text, "integrator1", AREA, DW)


def test_printed_values_are_read():
    text = (CASES / "params_ngspice_output.txt").read_text()
    values = model_params.read_values(text, ["threshold_after_high", "threshold_after_low"])
    assert values == {"threshold_after_high": pytest.approx(-8.01391e-3),
                      "threshold_after_low": pytest.approx(-7.96508e-3)}


@pytest.mark.parametrize("name", ["offset_mv", "sampled_rms", "held_rms"])
def test_missing_or_bad_value_fails(name):
    text = (CASES / "params_ngspice_output.txt").read_text()
    with pytest.raises(SystemExit):
        model_params.read_values(text, [name])


def test_garbled_table_fails():
    with pytest.raises(SystemExit):
        model_params.read_table(CASES / "garbled_wrdata.txt", 2)


def test_trim_bits_spell_each_code_in_its_slot():
    bits, ends = model_params.trim_plan()
    for code, end in enumerate(ends):
        held = [[level for time, level in bits[bit] if time <= end][-1] for bit in range(6)]
        assert sum(level << bit for bit, level in enumerate(held)) == code


def test_settle_steps_follow_their_plan():
    steps = ((-0.45, 0), (0.3, 1), (0.0, 0))
    clock, inputs, decisions, release, longs, stop = model_params.settle_plan(steps)
    assert [decision for _, decision in decisions] == [0, 1, 0]
    assert [vin for _, vin in inputs] == pytest.approx([-0.45, 0.3, 0.0])
    assert release < longs[0] < stop
    assert [later - earlier for earlier, later in zip(longs, longs[1:])] == pytest.approx([25e-9, 25e-9])
    assert all(later > earlier for (earlier, _), (later, _) in zip(clock, clock[1:]))


def test_settle_table_sorts_and_merges_close_steps():
    sizes, errors = model_params.settle_table([0.3, 0.1, 0.305, 0.6], [0.02, 0.01, 0.04, -0.05])
    assert sizes == pytest.approx([0.1, 0.3025, 0.6])
    assert errors == pytest.approx([0.01, 0.03, -0.05])


def test_settle_table_needs_two_sizes():
    with pytest.raises(SystemExit):
        model_params.settle_table([0.3, 0.302], [0.01, 0.02])
