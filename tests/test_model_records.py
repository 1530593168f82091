import csv
import json
import math
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tb"))

import model_records
from records import RecordError


def nominal():
    return model_records.load_params(CASES / "model_records_params.json")


# box coefficient

def test_box_coefficient_known():
    # 1.5 mV of box over 125 C about a mean of 449.8333 mV
    curve = {-40.0: 0.449, 27.0: 0.450, 85.0: 0.4505}
    expected = 1.5e-3 / (0.4498333333 * 125) * 1e6
    assert model_records.box_tc(curve) == pytest.approx(expected, rel=1e-6)


def test_box_coefficient_unordered_and_flat():
    assert model_records.box_tc({85.0: 0.45, -40.0: 0.45, 27.0: 0.45}) == 0.0
    with pytest.raises(ValueError, match="at least 3"):
        model_records.box_tc({27.0: 0.45, 85.0: 0.46})


# yield counting

def test_tally_counts():
    parts = ([{"trimmed": True, "passed": True, "stretch": True}] * 6 + [{"trimmed": True, "passed": True, "stretch": False}] * 2
             + [{"trimmed": True, "passed": False, "stretch": False}] + [{"trimmed": False, "passed": False, "stretch": False}])
    assert model_records.tally(parts) == {"parts": 10, "trimmed": 9, "passed": 8, "stretch": 6, "refused": 1, "failed": 1}


def test_check_part_limits():
    limits = {"vref": (445.5, 454.5), "tc": 150.0, "tc_stretch": 80.0}
    part = model_records.check_part(nominal(), limits, model_records.temperatures())
    assert part["trimmed"] and part["passed"]
    assert 445.5 <= part["vref_low"] <= part["vref_high"] <= 454.5
    tight = model_records.check_part(nominal(), {**limits, "tc": 1.0}, model_records.temperatures())
    assert tight["trimmed"] and not tight["passed"] and not tight["stretch"]
    assert "ppm/C at 1.2 V" in tight["error"]


def test_refused_part_keeps_the_error():
    # a part whose VREF sits at 200 mV is outside the procedure's plausible band
    params = dict(nominal(), mirror_0=nominal()["mirror_0"] * 0.45)
    part = model_records.check_part(params, {"vref": (445.5, 454.5), "tc": 150.0, "tc_stretch": 80.0}, model_records.temperatures())
    assert not part["trimmed"] and not part["passed"]
    assert "implausible" in part["error"]


# spread of the fitted parameters

def spread_table():
    with open(CASES / "model_records_spread.csv", newline="") as handle:
        return list(csv.DictReader(handle))


def test_spread_mean_deviation_correlation():
    spread = model_records.spreads(spread_table(), ("vgs1_0", "dvgs_0", "mirror_0"))
    assert spread.means["vgs1_0"] == pytest.approx(0.28)
    assert spread.deviations["vgs1_0"] == pytest.approx(math.sqrt(0.001 / 4))
    assert spread.means["dvgs_0"] == pytest.approx(0.098)
    assert spread.deviations["dvgs_0"] == pytest.approx(math.sqrt(7) * 1e-3)
    assert spread.deviations["mirror_0"] == 0.0
    assert spread.correlations == {("vgs1_0", "dvgs_0"): pytest.approx(14 / math.sqrt(280))}


def test_spread_threshold_drops_weak_pairs():
    spread = model_records.spreads(spread_table(), ("vgs1_0", "dvgs_0"), threshold=0.9)
    assert spread.correlations == {}


def test_spread_rejects_garbled_and_short():
    rows = spread_table()
    rows[2]["dvgs_0"] = "0.O99"
    with pytest.raises(RecordError, match="not a number"):
        model_records.spreads(rows, ("vgs1_0", "dvgs_0"))
    with pytest.raises(RecordError, match="no dvgs_1"):
        model_records.spreads(spread_table(), ("dvgs_1",))
    with pytest.raises(RecordError, match="at least 2"):
        model_records.spreads(spread_table()[:1], ("vgs1_0",))


def test_draws_follow_the_spread():
    spread = model_records.Spread(("a", "b"), {"a": 1.0, "b": -2.0}, {"a": 0.1, "b": 0.5}, {("a", "b"): 0.8})
    draws = model_records.draw(spread, 4000, 7)
    measured = model_records.spreads(draws, ("a", "b"), threshold=0.0)
    assert measured.means["a"] == pytest.approx(1.0, abs=0.01)
    assert measured.deviations["b"] == pytest.approx(0.5, rel=0.05)
    assert measured.correlations["a", "b"] == pytest.approx(0.8, abs=0.03)
    assert model_records.draw(spread, 3, 7) == draws[:3]


def test_factor_of_independent_parameters():
    unit = [[1.0, 0.6, 0.2], [0.6, 1.0, -0.3], [0.2, -0.3, 1.0]]
    lower = model_records.cholesky(unit)
    assert numpy.abs(lower - numpy.linalg.cholesky(unit)).max() < 1e-15


def test_factor_drops_a_dependent_direction():
    # the last two move exactly against each other, as the R2 and R3 bases do
    unit = [[1.0, 0.3, -0.3], [0.3, 1.0, -1.0], [-0.3, -1.0, 1.0]]
    lower = model_records.cholesky(unit)
    assert lower[2][2] <= model_records.PIVOT
    assert numpy.abs(lower @ lower.T - unit).max() < 1e-12


def test_factor_refuses_impossible_correlations():
    with pytest.raises(RecordError, match="valid covariance"):
        model_records.cholesky([[1.0, 0.9, -0.9], [0.9, 1.0, 0.9], [-0.9, 0.9, 1.0]])


# fitted parameters

def test_params_missing_fails():
    with pytest.raises(RecordError, match="no n_m1_0"):
        model_records.load_params(CASES / "model_records_params_missing.json")


def test_params_garbled_fails(tmp_path):
    with pytest.raises(RecordError, match="dvgs_0 is not a number"):
        model_records.load_params(CASES / "model_records_params_garbled.json")
    broken = tmp_path / "model_params.json"
    broken.write_text((CASES / "model_records_params.json").read_text()[:200])
    with pytest.raises(RecordError, match="cannot be read"):
        model_records.load_params(broken)
    with pytest.raises(RecordError, match="cannot be read"):
        model_records.load_params(tmp_path / "absent.json")


# worst part

PARTS = [{"index": 0, "tc": 40.0}, {"index": 1, "tc": 72.0}, {"index": 2, "tc": None}, {"index": 3, "tc": 72.0},
         {"index": 4, "tc": 12.0}]


@pytest.mark.parametrize("parts", [PARTS, PARTS[::-1]])
def test_worst_part_either_order(parts):
    assert model_records.worst_part(parts, "tc", largest=True)["index"] == 1
    assert model_records.worst_part(parts, "tc", largest=False)["index"] == 4


def test_worst_part_none_valued():
    assert model_records.worst_part([{"index": 0, "tc": None}], "tc", largest=True) is None


# the equations against the compiled model

def test_equations_match_compiled_model(tmp_path):
    if not model_records.model_bench.OSDI.is_file():
        pytest.fail(f"{model_records.model_bench.OSDI} is missing, run make models")
    base = nominal()
    cases = [(base, 8, 13), (base, 0, 0), (base, 15, 31),
             (dict(base, vgs1_0=base["vgs1_0"] + 0.004, offset_p_0=2e-4, dvgs_0=base["dvgs_0"] - 0.002), 3, 27),
             (dict(base, r2_base_0=base["r2_base_0"] * 1.01, mirror_0=0.99), 12, 5)]
    temps = model_records.temperatures()
    solved = model_records.CompiledModel(tmp_path).curves(cases, temps, (1.0, 1.3))
    for (params, slope, mag), values in zip(cases, solved):
        for (temp, vdd), volts in values.items():
            assert abs(model_records.model_vref(params, temp, vdd, slope, mag) - volts) < model_records.AGREEMENT_V
