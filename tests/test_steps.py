import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("steps", ROOT / "tb" / "steps.py")
steps = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(steps)

AT = 8e-6


def damped(zeta, amplitude=1e-3, frequency=1e6, offset=0.7):
    omega = 2 * math.pi * frequency
    sigma = zeta * omega
    damped_omega = omega * math.sqrt(1 - zeta ** 2)
    times = [index * 10e-9 for index in range(10001)]
    values = []
    for time in times:
        late = time - AT
        values.append(offset + (amplitude * math.exp(-sigma * late) * math.sin(damped_omega * late) if late > 0 else 0.0))
    return times, values, math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


@pytest.mark.parametrize("zeta", [0.2, 0.48, 0.7])
def test_ring_of_a_damped_response(zeta):
    times, values, expected = damped(zeta)
    fraction, peak, settle = steps.ring(times, values, AT)
    assert fraction == pytest.approx(expected, abs=0.01)
    assert peak > 0


def test_ring_does_not_depend_on_the_sign():
    times, values, expected = damped(0.3, amplitude=-2e-3)
    fraction, peak, _ = steps.ring(times, values, AT)
    assert fraction == pytest.approx(expected, abs=0.01)
    assert peak < 0


def test_lighter_damping_rings_more_and_settles_later():
    times, light, _ = damped(0.2)
    _, heavy, _ = damped(0.6)
    light_ring, _, light_settle = steps.ring(times, light, AT)
    heavy_ring, _, heavy_settle = steps.ring(times, heavy, AT)
    assert light_ring > 2 * heavy_ring
    assert light_settle > 2 * heavy_settle


def test_settling_of_a_single_pole():
    times = [index * 10e-9 for index in range(10001)]
    tau = 1e-6
    values = [1e-3 * math.exp(-(time - AT) / tau) if time >= AT else 0.0 for time in times]
    fraction, _, settle = steps.ring(times, values, AT)
    assert fraction == pytest.approx(0, abs=1e-4)
    assert settle == pytest.approx(tau * math.log(10), rel=0.02)


def test_no_response_fails():
    times = [index * 10e-9 for index in range(10001)]
    with pytest.raises(steps.StepError, match="no response"):
        steps.ring(times, [0.5] * len(times), AT)


def test_short_run_fails():
    times, values, _ = damped(0.48)
    with pytest.raises(steps.StepError, match="ends"):
        steps.ring(times[:1500], values[:1500], AT)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "steps_0.txt"
    path.write_text("time pg ng vref\n" + "0 0.5 0.5 0.45\n" * 20 + "1e-6 0.5 x 0.45\n")
    with pytest.raises(steps.StepError, match="not a number"):
        steps.read_columns(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(steps.StepError, match="missing"):
        steps.read_columns(tmp_path / "steps_0.txt")
