import math
from dataclasses import dataclass, field
from numbers import Real

from . import measure
from .design import DESIGN


class TrimError(ValueError):
    def __init__(self, message, log=()):
        super().__init__(message)
        self.log = list(log)


@dataclass(frozen=True)
class Reading:
    temp_c: float
    vdd: float
    slope: int
    mag: int
    value_mv: float | None
    status: str = "ok"


@dataclass(frozen=True)
class TrimResult:
    slope: int
    mag: int
    chord_target_mv: float
    vref_mv: float
    first_slope: int
    first_mag: int
    log: list = field(default_factory=list)


def numeric(raw):
    if isinstance(raw, bool) or not isinstance(raw, (str, Real)):
        return None
    try:
        return float(raw)
    except ValueError:
        return None


def where(temp_c, vdd, slope, mag):
    return f"{temp_c:g} C, {vdd:g} V, SLOPE {slope}, MAG {mag}"


class Trim:
    def __init__(self, tester, design=DESIGN):
        self.tester = tester
        self.design = design
        self.log = []

    def fail(self, message):
        return TrimError(message, self.log)

    def check_code(self, name, code, low, high):
        if isinstance(code, bool) or not isinstance(code, int):
            raise self.fail(f"{name} code {code!r} is not an integer")
        if not low <= code <= high:
            raise self.fail(f"{name} code {code} is outside {low} to {high}")

    def read(self, temp_c, slope, mag):
        design = self.design
        vdd = design.trim_vdd
        self.check_code("SLOPE", slope, design.slope_min, design.slope_max)
        self.check_code("MAG", mag, design.mag_min, design.mag_max)
        point = where(temp_c, vdd, slope, mag)

        def reject(status, value=None):
            self.log.append(Reading(temp_c, vdd, slope, mag, value, status))
            return self.fail(f"reading at {point}: {status}")

        try:
            raw = self.tester.read(temp_c, vdd, slope, mag)
        except Exception as error:
            raise reject(f"the tester failed ({type(error).__name__}: {error})") from error
        if raw is None:
            raise reject("missing (the tester returned nothing)")
        value = numeric(raw)
        if value is None:
            raise reject(f"non-numeric ({raw!r})")
        if math.isnan(value):
            raise reject("NaN")
        if math.isinf(value):
            raise reject(f"not finite ({raw!r})")
        if not design.plausible_low_mv <= value <= design.plausible_high_mv:
            raise reject(f"implausible ({value:.3f} mV is outside {design.plausible_low_mv:g} to {design.plausible_high_mv:g} mV)", value)
        self.log.append(Reading(temp_c, vdd, slope, mag, value))
        return value

    def point(self, temp_c, slope, mag):
        first = self.read(temp_c, slope, mag)
        second = self.read(temp_c, slope, mag)
        if abs(first - second) > self.design.repeat_tolerance_mv:
            raise self.fail(f"reading at {where(temp_c, self.design.trim_vdd, slope, mag)}: unrepeatable "
                            f"({first:.3f} and {second:.3f} mV differ by {abs(first - second):.3f} mV, "
                            f"more than {self.design.repeat_tolerance_mv:g} mV)")
        return (first + second) / 2

    def run(self):
        design = self.design
        cold_c, hot_c, vdd = design.cold_c, design.hot_c, design.trim_vdd
        low, high = design.slope_probe_codes
        nominal = design.mag_nominal
        sign = 1 if design.chord_per_slope_mv > 0 else -1

        # slope probes
        cold = {code: self.point(cold_c, code, nominal) for code in (low, high)}
        hot = {code: self.point(hot_c, code, nominal) for code in (low, high)}
        probes = f"readings at {cold_c:g} and {hot_c:g} C, {vdd:g} V, SLOPE {low} and {high}, MAG {nominal}"

        # slope sensitivity
        # the design value holds for a part at the target, so the measured change is scaled by the part's own reading
        chord_per_code = ((hot[high] - cold[high]) - (hot[low] - cold[low])) / (high - low)
        scaled = chord_per_code * design.target_mv / ((cold[low] + cold[high]) / 2)
        expected = design.chord_per_slope_mv
        if scaled == 0 or (scaled > 0) != (expected > 0):
            raise self.fail(f"{probes}: the chord changes by {chord_per_code:+.4f} mV per slope code, "
                            f"the wrong sign against the design value {expected:+.3f} mV")
        if abs(scaled - expected) > design.slope_tolerance * abs(expected):
            raise self.fail(f"{probes}: the chord changes by {scaled:+.4f} mV per slope code at {design.target_mv:g} mV, "
                            f"more than {design.slope_tolerance:.0%} off the design value {expected:+.3f} mV")

        # slope fit
        try:
            fit = measure.fit_chord((low, cold[low], hot[low]), (high, cold[high], hot[high]), design.chord_target_mv,
                                    output_mv=design.target_mv, sign=sign, code_min=design.slope_min, code_max=design.slope_max)
        except ValueError as error:
            raise self.fail(f"slope fit from {probes}: {error}") from None
        slope = fit.code

        # magnitude fit and neighbours
        reading = self.point(cold_c, slope, nominal)
        try:
            mag = measure.fit_mag(nominal, reading, design.target_mv, design.mag_offset, design.mag_step, design.mag_min, design.mag_max)
        except ValueError as error:
            raise self.fail(f"magnitude fit from the reading at {where(cold_c, vdd, slope, nominal)} ({reading:.3f} mV): {error}") from None
        candidates = {}
        for code in (mag - 1, mag, mag + 1):
            if design.mag_min <= code <= design.mag_max:
                candidates[code] = reading if code == nominal else self.point(cold_c, slope, code)
        mag = measure.nearest(candidates, design.target_mv)
        first_slope, first_mag = slope, mag
        cold_final = candidates[mag]

        # slope refit with both codes set
        hot_final = self.point(hot_c, slope, mag)
        gain = design.mag_gain(mag) / design.mag_gain(nominal)
        try:
            refit = measure.refit_slope(slope, cold_final, hot_final, fit.chord_per_code_mv * gain, fit.cold_per_code_mv * gain,
                                        design.chord_target_mv, output_mv=design.target_mv, sign=sign,
                                        code_min=design.slope_min, code_max=design.slope_max)
        except ValueError as error:
            raise self.fail(f"slope refit from the readings at {cold_c:g} and {hot_c:g} C, {vdd:g} V, SLOPE {slope}, MAG {mag}: {error}") from None

        # magnitude again after a slope change
        if refit.code != slope:
            predicted = cold_final + fit.cold_per_code_mv * gain * (refit.code - slope)
            try:
                mag = measure.fit_mag(first_mag, predicted, design.target_mv, design.mag_offset, design.mag_step, design.mag_min, design.mag_max)
            except ValueError as error:
                raise self.fail(f"magnitude refit for SLOPE {refit.code} from the reading at {where(cold_c, vdd, slope, first_mag)}: {error}") from None
            slope = refit.code
            cold_final = self.point(cold_c, slope, mag)

        # final limit
        if not design.limit_low_mv <= cold_final <= design.limit_high_mv:
            raise self.fail(f"reading at {where(cold_c, vdd, slope, mag)}: {cold_final:.3f} mV after trim is outside "
                            f"{design.limit_low_mv:g} to {design.limit_high_mv:g} mV")
        return TrimResult(slope, mag, design.chord_target_mv, cold_final, first_slope, first_mag, list(self.log))


def trim(tester, design=DESIGN):
    return Trim(tester, design).run()
