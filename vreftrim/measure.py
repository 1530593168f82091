import math
from dataclasses import dataclass
from numbers import Real

from .design import DESIGN


def number(value, what="value"):
    # bool is a Real in Python, and a True read back as 1.0 mV must not pass as a reading
    if isinstance(value, bool) or value is None:
        raise ValueError(f"{what} is {'missing' if value is None else 'not a number'} ({value!r})")
    if isinstance(value, str):
        try:
            value = float(value)
        except ValueError:
            raise ValueError(f"{what} is not a number ({value!r})") from None
    elif not isinstance(value, Real):
        raise ValueError(f"{what} is not a number ({value!r})")
    value = float(value)
    if math.isnan(value):
        raise ValueError(f"{what} is NaN")
    if math.isinf(value):
        raise ValueError(f"{what} is infinite")
    return value


def series(values, what):
    if values is None or isinstance(values, (str, bytes)):
        raise ValueError(f"{what} is not a sequence ({values!r})")
    try:
        items = list(values)
    except TypeError:
        raise ValueError(f"{what} is not a sequence ({values!r})") from None
    return [number(item, f"{what}[{index}]") for index, item in enumerate(items)]


def box_tc_ppm(temps_c, volts):
    temps = series(temps_c, "temperatures")
    values = series(volts, "voltages")
    if len(temps) != len(values):
        raise ValueError(f"{len(temps)} temperatures but {len(values)} voltages")
    if len(temps) < 3:
        raise ValueError(f"the box method needs at least 3 points, got {len(temps)}")
    for before, after in zip(temps, temps[1:]):
        if after == before:
            raise ValueError(f"temperature {after:g} C appears twice")
        if after < before:
            raise ValueError(f"temperatures are not sorted ({before:g} C before {after:g} C)")
    mean = sum(values) / len(values)
    if mean == 0:
        raise ValueError("the mean voltage is zero")
    return (max(values) - min(values)) / (abs(mean) * (temps[-1] - temps[0])) * 1e6


def settle_time(times, values, final, band_fraction, start=0.0):
    times = series(times, "times")
    values = series(values, "values")
    final = number(final, "final value")
    band_fraction = number(band_fraction, "band fraction")
    start = number(start, "start time")
    if not times:
        raise ValueError("no samples")
    if len(times) != len(values):
        raise ValueError(f"{len(times)} times but {len(values)} values")
    for before, after in zip(times, times[1:]):
        if after <= before:
            raise ValueError(f"time does not increase ({before:g} s then {after:g} s)")
    if final == 0:
        raise ValueError("a band relative to a final value of zero is empty")
    if not 0 < band_fraction < 1:
        raise ValueError(f"band fraction {band_fraction:g} is outside 0 to 1")
    if start > times[-1]:
        raise ValueError(f"start {start:g} s is after the last sample at {times[-1]:g} s")

    low, high = sorted((final * (1 - band_fraction), final * (1 + band_fraction)))

    def outside(value):
        return value < low or value > high

    indices = [index for index, time in enumerate(times) if time >= start]
    last = None
    for index in indices:
        if outside(values[index]):
            last = index
    if last is None:
        return 0.0
    if last == len(times) - 1:
        raise ValueError(f"the value {values[last]:g} is outside {low:g} to {high:g} at the last sample, so it never settled")

    # the band is entered between the last sample outside and the next one
    edge = high if values[last] > high else low
    fraction = (edge - values[last]) / (values[last + 1] - values[last])
    return times[last] + fraction * (times[last + 1] - times[last]) - start


@dataclass(frozen=True)
class ChordFit:
    chord_per_code_mv: float
    room_per_code_mv: float
    code_exact: float
    code: int


def round_code(value):
    return math.floor(value + 0.5)


def fit_chord(first, second, target_chord_mv, output_mv=None, sign=1, code_min=DESIGN.slope_min, code_max=DESIGN.slope_max):
    """Fit the slope code from (code, room mV, hot mV) at two codes.

    The chord and the room reading are interpolated linearly in the code. With output_mv, the target
    chord belongs to a part trimmed to output_mv, so it is scaled by the room reading at the fitted code.
    """
    points = []
    for name, point in (("first", first), ("second", second)):
        if point is None or isinstance(point, (str, bytes)) or len(point) != 3:
            raise ValueError(f"{name} point must be (code, room mV, hot mV), got {point!r}")
        points.append(tuple(number(item, f"{name} point {label}") for item, label in zip(point, ("code", "room", "hot"))))
    (code_a, room_a, hot_a), (code_b, room_b, hot_b) = points
    if code_a == code_b:
        raise ValueError(f"both points are at code {code_a:g}")
    chord_per_code = ((hot_b - room_b) - (hot_a - room_a)) / (code_b - code_a)
    room_per_code = (room_b - room_a) / (code_b - code_a)
    return refit_slope(code_a, room_a, hot_a, chord_per_code, room_per_code, target_chord_mv, output_mv, sign, code_min, code_max)


def refit_slope(code, room_mv, hot_mv, chord_per_code_mv, room_per_code_mv, target_chord_mv, output_mv=None, sign=1,
                code_min=DESIGN.slope_min, code_max=DESIGN.slope_max):
    code, room_mv, hot_mv = number(code, "code"), number(room_mv, "room reading"), number(hot_mv, "hot reading")
    chord_per_code = number(chord_per_code_mv, "chord per code")
    room_per_code = number(room_per_code_mv, "room reading per code")
    target_chord_mv = number(target_chord_mv, "chord target")
    if sign not in (1, -1):
        raise ValueError(f"sign must be +1 or -1, got {sign!r}")
    if chord_per_code == 0:
        raise ValueError("the chord does not change with the slope code")
    if chord_per_code * sign < 0:
        raise ValueError(f"the chord changes by {chord_per_code:+.4f} mV per code, against the expected sign {sign:+d}")

    chord_mv = hot_mv - room_mv
    if output_mv is None:
        wanted, denominator = target_chord_mv - chord_mv, chord_per_code
    else:
        output_mv = number(output_mv, "output")
        if output_mv <= 0:
            raise ValueError(f"output {output_mv:g} mV must be positive")
        ratio = target_chord_mv / output_mv
        wanted, denominator = ratio * room_mv - chord_mv, chord_per_code - ratio * room_per_code
        if denominator * chord_per_code <= 0:
            raise ValueError("the scaled chord does not change with the slope code")
    code_exact = code + wanted / denominator
    fitted = round_code(code_exact)
    if not code_min <= fitted <= code_max:
        raise ValueError(f"fitted slope code {code_exact:.2f} is outside {code_min} to {code_max}")
    return ChordFit(chord_per_code, room_per_code, code_exact, fitted)


def predict_mag(reading_mv, code, new_code, offset=DESIGN.mag_offset, step=DESIGN.mag_step):
    reading_mv = number(reading_mv, "reading")
    gain, new_gain = offset + step * number(code, "code"), offset + step * number(new_code, "new code")
    if gain <= 0 or new_gain <= 0:
        raise ValueError(f"magnitude gain is not positive at code {code} or {new_code}")
    return reading_mv * new_gain / gain


def fit_mag(code, reading_mv, target_mv, offset=DESIGN.mag_offset, step=DESIGN.mag_step,
            code_min=DESIGN.mag_min, code_max=DESIGN.mag_max):
    code = number(code, "code")
    reading_mv = number(reading_mv, "reading")
    target_mv = number(target_mv, "target")
    if reading_mv <= 0 or target_mv <= 0:
        raise ValueError(f"reading {reading_mv:g} mV and target {target_mv:g} mV must be positive")
    if step == 0 or offset + step * code <= 0:
        raise ValueError(f"magnitude gain is not usable at code {code:g}")

    # the predicted output is linear in the code, so the nearest code is also the nearest output
    code_exact = (target_mv / reading_mv * (offset + step * code) - offset) / step
    fitted = round_code(code_exact)
    if not code_min <= fitted <= code_max:
        raise ValueError(f"fitted magnitude code {code_exact:.2f} is outside {code_min} to {code_max}")
    return fitted


def nearest(readings, target_mv):
    """The key of the reading nearest the target, from a mapping of code to mV."""
    target_mv = number(target_mv, "target")
    if not readings:
        raise ValueError("no readings to choose from")
    checked = {key: number(value, f"reading at code {key}") for key, value in readings.items()}
    return min(sorted(checked), key=lambda key: abs(checked[key] - target_mv))


def chord_target(reading_mv, points):
    """The chord target for a part, from its untrimmed reading and (reading mV, chord mV) design points.

    The target is linear between neighbouring points and holds the end value beyond the outer ones.
    """
    reading_mv = number(reading_mv, "untrimmed reading")
    if points is None or isinstance(points, (str, bytes)):
        raise ValueError(f"chord points are not a sequence ({points!r})")
    table = []
    for index, point in enumerate(points):
        if point is None or isinstance(point, (str, bytes)) or len(point) != 2:
            raise ValueError(f"chord point {index} must be (reading mV, chord mV), got {point!r}")
        table.append((number(point[0], f"chord point {index} reading"), number(point[1], f"chord point {index} chord")))
    if not table:
        raise ValueError("no chord points")
    table.sort()
    for (low, _), (high, _) in zip(table, table[1:]):
        if high == low:
            raise ValueError(f"two chord points share the reading {low:g} mV")
    if reading_mv <= table[0][0]:
        return table[0][1]
    if reading_mv >= table[-1][0]:
        return table[-1][1]
    for (low, low_chord), (high, high_chord) in zip(table, table[1:]):
        if low <= reading_mv <= high:
            return low_chord + (high_chord - low_chord) * (reading_mv - low) / (high - low)
    raise ValueError(f"reading {reading_mv:g} mV falls between no chord points")


def sweep_values(start, stop, step):
    """The values of an ngspice dc sweep from start to stop, both included."""
    start, stop, step = number(start, "sweep start"), number(stop, "sweep stop"), number(step, "sweep step")
    if step == 0 or (stop - start) * step < 0:
        raise ValueError(f"step {step:g} does not lead from {start:g} to {stop:g}")
    intervals = (stop - start) / step
    count = round(intervals)
    if abs(intervals - count) > 1e-6:
        raise ValueError(f"step {step:g} does not divide {start:g} to {stop:g} into whole intervals")
    return [start + index * step for index in range(count)] + [stop]


def best_chord(temps_c, volts, room_c, hot_c):
    """The room to hot chord that gives the lowest box, when a linear term is added to the curve.

    A slope code adds close to a linear term, so this is the chord that the slope trim should aim at.
    """
    temps = series(temps_c, "temperatures")
    values = series(volts, "voltages")
    room_c, hot_c = number(room_c, "room temperature"), number(hot_c, "hot temperature")
    if len(temps) != len(values):
        raise ValueError(f"{len(temps)} temperatures but {len(values)} voltages")
    if len(set(temps)) != len(temps):
        raise ValueError("a temperature appears twice")
    if len(temps) < 3:
        raise ValueError(f"the box needs at least 3 points, got {len(temps)}")
    if room_c not in temps or hot_c not in temps or room_c == hot_c:
        raise ValueError(f"the curve must hold {room_c:g} and {hot_c:g} C")

    def spread(tilt):
        tilted = [value + tilt * temp for temp, value in zip(temps, values)]
        return max(tilted) - min(tilted)

    # the spread is convex and piecewise linear in the tilt, so its minimum is where two points level
    tilts = {0.0}
    for first in range(len(temps)):
        for second in range(first + 1, len(temps)):
            tilts.add((values[second] - values[first]) / (temps[first] - temps[second]))
    tilt = min(sorted(tilts), key=spread)
    room = values[temps.index(room_c)]
    hot = values[temps.index(hot_c)]
    return hot - room + tilt * (hot_c - room_c)
