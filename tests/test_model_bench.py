import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))

import model_bench
from casefiles import columns


def curves(name):
    temps, model, transistors = columns(name)
    temps = [float(temp) for temp in temps]
    return dict(zip(temps, model)), dict(zip(temps, transistors))


# temperature fits

def test_cubic_recovered():
    temps, volts = columns("model_dvgs_cubic.csv")
    coefficients = model_bench.polyfit(temps, volts, 3)
    for found, known in zip(coefficients, [0.0958, 3.8e-4, 4.4e-7, -2.0e-9]):
        assert found == pytest.approx(known, rel=1e-6)
    assert model_bench.largest_residual(coefficients, [float(temp) for temp in temps], [float(volt) for volt in volts]) < 1e-12


def test_fit_is_about_tnom():
    # a line through 0.1 V at 27 C, the nominal 300.15 K, and 0.2 V at 127 C
    coefficients = model_bench.polyfit([27.0, 77.0, 127.0], [0.1, 0.15, 0.2], 1)
    assert coefficients == pytest.approx([0.1, 1e-3], rel=1e-9)
    assert model_bench.evaluate(coefficients, -40.0) == pytest.approx(0.1 - 67e-3, rel=1e-9)


def test_resistor_coefficients():
    temps = [-40.0, -10.0, 27.0, 55.0, 85.0]
    ohms = [1e4 * (1 + 170e-6 * (temp - 27) + 0.4e-6 * (temp - 27) ** 2) for temp in temps]
    r0, tc1, tc2 = model_bench.resistor_fit(temps, ohms)
    assert r0 == pytest.approx(1e4, rel=1e-9)
    assert tc1 == pytest.approx(170e-6, rel=1e-6)
    assert tc2 == pytest.approx(0.4e-6, rel=1e-6)


def test_garbled_fit_fails():
    temps, volts = columns("model_dvgs_garbled.csv")
    with pytest.raises(ValueError, match="not a number"):
        model_bench.polyfit(temps, volts, 3)


@pytest.mark.parametrize("temps, values, message", [
    ([27, 85], [0.1, 0.2], "more than 2"),
    ([27, 27, 85], [0.1, 0.1, 0.2], "appears twice"),
    ([27, 50, 85], [0.1, 0.2], "3 temperatures but 2"),
    ([27, 50, None], [0.1, 0.15, 0.2], "missing"),
])
def test_fit_rejects(temps, values, message):
    with pytest.raises(ValueError, match=message):
        model_bench.polyfit(temps, values, 2)


# crossings

def test_crossing_falling():
    # a falls from 1.0 to 0.0 over 0 to 0.3 V, half way at 0.15 V
    assert model_bench.crossing([0.0, 0.1, 0.2, 0.3], [1.0, 0.8, 0.3, 0.0], 0.5) == pytest.approx(0.16)


def test_crossing_first_of_two():
    assert model_bench.crossing([0, 1, 2, 3], [0, 2, 0, 2], 1.0) == pytest.approx(0.5)


@pytest.mark.parametrize("ys, message", [
    ([1.0, 0.9, 0.8], "never pass"),
    ([1.0, "0.4O", 0.2], "not a number"),
    ([1.0, 0.2], "3 sweep points but 2"),
])
def test_crossing_rejects(ys, message):
    with pytest.raises(ValueError, match=message):
        model_bench.crossing([0.0, 0.1, 0.2], ys, 0.5)


# worst error

def test_worst_error_from_cases():
    model, transistors = curves("model_curves.csv")
    error, temp = model_bench.worst_error(model, transistors)
    assert error == pytest.approx(0.670e-3, abs=1e-9)
    assert temp == 85.0


def test_worst_error_in_both_orders():
    temps = [-40.0, 27.0, 85.0]
    low = dict(zip(temps, [0.450, 0.450, 0.450]))
    first = dict(zip(temps, [0.4510, 0.4502, 0.4497]))
    last = dict(zip(temps, [0.4497, 0.4502, 0.4510]))
    assert model_bench.worst_error(first, low) == (pytest.approx(1.0e-3), -40.0)
    assert model_bench.worst_error(last, low) == (pytest.approx(1.0e-3), 85.0)
    assert model_bench.worst_error(low, first) == (pytest.approx(1.0e-3), -40.0)
    assert model_bench.worst_error(low, last) == (pytest.approx(1.0e-3), 85.0)


def test_worst_error_missing_reading():
    model, transistors = curves("model_curves_missing.csv")
    with pytest.raises(ValueError, match="not a number"):
        model_bench.worst_error(model, transistors)


def test_worst_error_other_temperatures():
    with pytest.raises(ValueError, match="differ in their temperatures"):
        model_bench.worst_error({27.0: 0.45, 85.0: 0.45}, {27.0: 0.45, 84.0: 0.45})
    with pytest.raises(ValueError, match="no points"):
        model_bench.worst_error({}, {})


# diode laws from core points

def strings():
    return {
        "r1": lambda temp: 336e3,
        "r2_base": lambda temp: 433e3,
        "r2_step": lambda temp: 4.4e3,
        "r3_base": lambda temp: 380e3,
        "r3_step": lambda temp: 5e3,
    }


def core_point(a, d2, i2, r):
    """Node voltages of the core whose R2 string carries i2 from d2, with the slope tap at code 8."""
    r2_below = r["r2_base"](27) + 7 * r["r2_step"](27)
    return {"a": a, "xcore.d2": d2, "tap": d2 + i2 * r2_below, "xcore.b": d2 + i2 * (r["r2_base"](27) + 15 * r["r2_step"](27))}


def diode_current(point, r):
    branch, _ = model_bench.branch_currents({**point, "xcore.tm16": 0.0}, strings(), 27.0)
    return branch - point["a"] / r["r1"](27)


def test_diode_law_recovered():
    r = strings()
    vt = model_bench.BOLTZMANN_EV * 300.15
    (n_m1, k_m1), (n_m2, k_m2) = (2.2, 0.33), (1.4, 0.08)
    room = core_point(0.2615, 0.1657, 0.2e-6, r)
    i1_room = diode_current(room, r)

    # the other points carry 10% less to 10% more in R2, M1 follows its own law, found by fixed point
    points = [room]
    for i2 in (0.18e-6, 0.19e-6, 0.21e-6, 0.22e-6):
        x2 = math.log(i2 / 0.2e-6)
        d2 = room["xcore.d2"] + vt * x2 * (n_m2 + k_m2 * x2)
        a = room["a"]
        for _ in range(400):
            x1 = math.log(diode_current(core_point(a, d2, i2, r), r) / i1_room)
            a = room["a"] + vt * x1 * (n_m1 + k_m1 * x1)
        points.append(core_point(a, d2, i2, r))
    found = model_bench.diode_law([{**point, "xcore.tm16": 0.0} for point in points], r, 27.0)
    assert found == [pytest.approx(value, rel=1e-6) for value in (n_m1, k_m1, n_m2, k_m2)]


def test_diode_law_unchanged_points():
    r = strings()
    room = {**core_point(0.2615, 0.1657, 0.2e-6, r), "xcore.tm16": 0.0}
    with pytest.raises(ValueError, match="singular"):
        model_bench.diode_law([room, dict(room), dict(room)], r, 27.0)


# loops and seeds

def test_loop_check_counts_the_offset():
    point = {"tap": 0.2665, "a": 0.2615, "e": 0.95, "f": 0.95}
    model_bench.check_loops(point, "test", {"vcore_offset": 0.005})
    with pytest.raises(model_bench.SimulationError, match="tap is \\+5.000 mV from a"):
        model_bench.check_loops(point, "test")


def test_seed_maps_the_core():
    state = {"xvref.xcore.d2": 0.1657, "xvref.pg": 0.71, "vdd_pin": 1.19, "xvref.xotap.o1": 0.3, "ldo_tail": 0.8}
    lines = model_bench.core_seed(state)
    assert lines == [".nodeset v(supply)=1.19", ".nodeset v(pg)=0.71", ".nodeset v(xcore.d2)=0.1657"]


def test_seed_without_core_fails():
    with pytest.raises(model_bench.BenchError, match="no core nodes"):
        model_bench.core_seed({"xvref.pg": 0.71, "vdd_pin": 1.19})
