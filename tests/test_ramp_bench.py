import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))

import ramp_bench
from trim_bench import BenchError

CIRCUIT = [".param slope = 10", ".PARAM mag = 3", ".param ramp_on = 1", ".param ramp_time = 1m",
           ".csparam step_max = 10u", ".csparam supply_v = {vdd}", "xdut a b vref_top"]


def test_values_replace_the_deck_parameters():
    lines = ramp_bench.with_values(CIRCUIT, slope=8, mag=13, ramp_time="100u", step_max="3u")
    assert lines[:5] == [".param slope = 8", ".param mag = 13", ".param ramp_on = 1", ".param ramp_time = 100u",
                         ".csparam step_max = 3u"]
    assert lines[5:] == CIRCUIT[5:]


def test_missing_parameter_fails():
    with pytest.raises(BenchError, match="sets no released_op"):
        ramp_bench.with_values(CIRCUIT, slope=8, released_op=1)


def test_deck_sets_every_parameter_that_the_bench_gives():
    _, circuit, _ = ramp_bench.split((ramp_bench.ROOT / ramp_bench.DECK).read_text())
    lines = ramp_bench.with_values(circuit, slope=15, mag=31, ramp_time="100u", step_max="1u", released_op=0)
    assert ".param slope = 15" in lines and ".csparam step_max = 1u" in lines and ".csparam released_op = 0" in lines


def test_figure_is_read_once():
    log = "vref_end            =  4.39e-01 from=  3e-03 to=  3.2e-03\nvref_end_mv = 439.389\ncore_end_ua = 1.08\n"
    assert ramp_bench.figure(log, "vref_end_mv") == 439.389


@pytest.mark.parametrize("log, message", [("core_end_ua = 1.08\n", "0 times"),
                                          ("vref_end_mv = 439\nvref_end_mv = 966\n", "2 times"),
                                          ("vref_end_mv = nan(ind)\n", "printed vref_end_mv = nan")])
def test_missing_repeated_or_garbled_figure_fails(log, message):
    with pytest.raises(BenchError, match=message):
        ramp_bench.figure(log, "vref_end_mv")


def test_error_is_taken_against_the_operating_point():
    assert ramp_bench.error_pct(966.1, 447.73) == pytest.approx(115.78, abs=0.01)
    assert ramp_bench.error_pct(447.73, 966.1) == pytest.approx(53.66, abs=0.01)
    assert ramp_bench.error_pct(449.0, 450.0) == pytest.approx(0.2222, abs=1e-4)


def test_operating_point_at_zero_fails():
    with pytest.raises(BenchError, match="operating point at 0"):
        ramp_bench.error_pct(450.0, 0.0)


def test_cases_run_every_ramp_at_every_code_set():
    assert ramp_bench.cases() == [(10, 3, "100u"), (10, 3, "1m"), (8, 13, "100u"), (8, 13, "1m")]


def test_steps_shrink():
    values = [float(step.replace("u", "e-6")) for step in ramp_bench.STEPS]
    assert values == sorted(values, reverse=True)
