"""Reading the controller testbenches' output, and the bench's expected codes."""

from pathlib import Path

import pytest

from sdm import logic_bench, logic_reset

CASES = Path(__file__).parent / "cases"
RESET_OUTPUT = (CASES / "logic_reset_output.txt").read_text()
BENCH_OUTPUT = (CASES / "logic_tb_output.txt").read_text()
BENCH_CASE = logic_bench.Case("offset +5.5 mV", 5.5e-3, 0.25)


def without_line(text, start):
    return "\n".join(line for line in text.splitlines() if not line.startswith(start))


def test_reset_checks_are_read():
    checks = logic_reset.parse_checks(RESET_OUTPUT)
    assert len(checks) == 6
    assert checks[("midcal", "high")] == (0, 0)


def test_reset_counts_are_taken_as_printed():
    text = RESET_OUTPUT.replace("check powerup clock_high unknown 0 stale 0", "check powerup clock_high unknown 3 stale 1")
    assert logic_reset.parse_checks(text)[("powerup", "high")] == (3, 1)


@pytest.mark.parametrize("text", [
    "",
    without_line(RESET_OUTPUT, "check midcal clock_low"),
    RESET_OUTPUT.replace("check rearm clock_high unknown 0", "check rearm clock_high unknown ?"),
    RESET_OUTPUT.replace("outputs 11100000000", "outputs 1110000", 1),
    RESET_OUTPUT + "check powerup clock_low unknown 0 stale 0 outputs 11100000000\n",
])
def test_bad_reset_output_fails(text):
    with pytest.raises(ValueError):
        logic_reset.parse_checks(text)


def test_bench_run_is_read_and_passes():
    run = logic_bench.parse_run(BENCH_OUTPUT)
    assert run["code"] == 37 and run["ready_cycle"] == 1764 and run["bits"].size == logic_bench.BITS
    _, failed = logic_bench.judge(BENCH_CASE, run, 0.6)
    assert failed == []


@pytest.mark.parametrize("text", [
    "",
    without_line(BENCH_OUTPUT, "result "),
    without_line(BENCH_OUTPUT, "checks "),
    without_line(BENCH_OUTPUT, "bits "),
    BENCH_OUTPUT.replace("result code 37", "result code 3x"),
    BENCH_OUTPUT.replace("bits 01", "bits 21"),
    BENCH_OUTPUT + "result code 37 saturated 0 ready_cycle 1764 cal_cycle 1756\n",
])
def test_bad_bench_output_fails(text):
    with pytest.raises(ValueError):
        logic_bench.parse_run(text)


@pytest.mark.parametrize("change, check", [
    (("result code 37", "result code 38"), "code"),
    (("saturated 0", "saturated 1"), "saturated"),
    (("ready_cycle 1764", "ready_cycle 1765"), "READY"),
    (("cal_cycle 1756", "cal_cycle 1757"), "CAL"),
    (("retime_mismatches 0", "retime_mismatches 2"), "bitstream"),
])
def test_bench_sees_each_failure(change, check):
    run = logic_bench.parse_run(BENCH_OUTPUT.replace(*change))
    _, failed = logic_bench.judge(BENCH_CASE, run, 0.6)
    assert check in failed


def test_unknown_code_and_missing_ready_fail_the_case():
    text = BENCH_OUTPUT.replace("result code 37 saturated 0 ready_cycle 1764", "result code x saturated x ready_cycle 0")
    text = "\n".join("bits " if line.startswith("bits ") else line for line in text.splitlines())
    run = logic_bench.parse_run(text)
    _, failed = logic_bench.judge(BENCH_CASE, run, 0.6)
    assert {"code", "saturated", "READY", "bitstream", "density"} <= set(failed)


def test_bench_sees_a_wrong_density():
    run = logic_bench.parse_run(BENCH_OUTPUT)
    run["bits"][::5] = 1
    _, failed = logic_bench.judge(BENCH_CASE, run, 0.6)
    assert failed == ["density"]


def test_bench_sees_a_short_bitstream():
    run = logic_bench.parse_run(BENCH_OUTPUT)
    run["bits"] = run["bits"][:100]
    _, failed = logic_bench.judge(BENCH_CASE, run, 0.6)
    assert "bitstream" in failed


@pytest.mark.parametrize("offset_mv, best, allowed", [
    (5.5, 37, {37}), (18.9, 50, {50, 51}), (-31.0, 0, {0, 1}), (-40.0, 0, {0}), (31.2, 63, {63}),
])
def test_best_code(offset_mv, best, allowed):
    assert logic_bench.allowed_codes(logic_bench.trim_table(offset_mv * 1e-3)) == (best, allowed)


@pytest.mark.parametrize("offset_mv, allowed", [
    (-40.0, {1}), (-31.2, {0}), (0.4, {0}), (31.2, {0}), (31.6, {0, 1}), (32.0, {1}),
])
def test_saturation_beyond_the_table(offset_mv, allowed):
    assert logic_bench.allowed_saturation(logic_bench.trim_table(offset_mv * 1e-3)) == allowed
