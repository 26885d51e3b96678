"""Tests of the finger merge."""

from pathlib import Path

import pytest

from sdm import merge_fingers

CASES = Path(__file__).parent / "cases"


def devices(text):
    found = {}
    for line in text:
        device = merge_fingers.parse_transistor(line)
        if device:
            found[device[0]] = device
    return found


def test_fingers_sum_and_flipped_junctions_swap():
    text, count = merge_fingers.merge((CASES / "fingers.spice").read_text().splitlines())
    merged = devices(text)
    assert count == 3
    name, drain, gate, source, bulk, model, parameters = merged["X0"]
    assert (drain, source) == ("D", "S")
    assert parameters["w"] == pytest.approx(10)
    assert parameters["ad"] == pytest.approx(1 + 0.5)
    assert parameters["as"] == pytest.approx(2 + 3)
    assert parameters["pd"] == pytest.approx(4 + 3)
    assert parameters["ps"] == pytest.approx(6 + 8)
    assert parameters["nf"] == 2


def test_other_gate_and_length_stay_apart():
    text, _ = merge_fingers.merge((CASES / "fingers.spice").read_text().splitlines())
    merged = devices(text)
    assert merged["X2"][6]["w"] == pytest.approx(2)
    assert merged["X3"][6]["w"] == pytest.approx(7)
    assert merged["X3"][6]["nf"] == 1
    assert any(line.startswith("C0") for line in text)
    assert text[-1].startswith(".ends")


def test_order_of_fingers_does_not_matter():
    lines = (CASES / "fingers.spice").read_text().splitlines()
    swapped = lines[:2] + [lines[3], lines[2]] + lines[4:]
    first = devices(merge_fingers.merge(lines)[0])["X0"][6]
    second = devices(merge_fingers.merge(swapped)[0])["X1"][6]
    assert first["w"] == second["w"]
    assert first["ad"] + first["as"] == pytest.approx(second["ad"] + second["as"])


def test_garbled_width_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge((CASES / "garbled_fingers.spice").read_text().splitlines())


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(["X0 D G S B sky130_fd_pr__nfet_01v8 w=1 l=1"])


def test_unequal_fingers_stay_apart():
    lines = ["* two widths", ".subckt cell D G S B",
             "X0 D G S B sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=1",
             "X1 D G S B sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=3 l=1", ".ends cell"]
    text, count = merge_fingers.merge(lines)
    assert count == 2
