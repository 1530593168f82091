from dataclasses import dataclass, field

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
    untrimmed_mv: float
    chord_per_code_mv: float
    room_per_code_mv: float
    log: list = field(default_factory=list)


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

        def reject(status, value=None):
            self.log.append(Reading(temp_c, vdd, slope, mag, value, status))
            return self.fail(f"reading at {where(temp_c, vdd, slope, mag)}: {status}")

        try:
            raw = self.tester.read(temp_c, vdd, slope, mag)
        except Exception as error:
            raise reject(f"the tester failed ({type(error).__name__}: {error})") from error
        try:
            value = measure.number(raw, "the reading")
        except ValueError as error:
            raise reject(str(error)) from None
        if not design.plausible_low_mv <= value <= design.plausible_high_mv:
            raise reject(f"implausible, {value:.3f} mV is outside {design.plausible_low_mv:g} to {design.plausible_high_mv:g} mV", value)
        self.log.append(Reading(temp_c, vdd, slope, mag, value))
        return value

    def point(self, temp_c, slope, mag):
        first = self.read(temp_c, slope, mag)
        second = self.read(temp_c, slope, mag)
        spread = abs(first - second)
        if spread > self.design.repeat_tolerance_mv:
            raise self.fail(f"reading at {where(temp_c, self.design.trim_vdd, slope, mag)}: unrepeatable, "
                            f"{first:.3f} and {second:.3f} mV differ by {spread:.3f} mV, "
                            f"more than {self.design.repeat_tolerance_mv:g} mV")
        return (first + second) / 2

    def check_sensitivity(self, what, measured, expected, scale, probes):
        scaled = measured * scale
        if scaled == 0 or (scaled > 0) != (expected > 0):
            raise self.fail(f"{probes}: {what} changes by {measured:+.4f} mV per slope code, "
                            f"the wrong sign against the design value {expected:+.3f} mV")
        if abs(scaled - expected) > self.design.slope_tolerance * abs(expected):
            raise self.fail(f"{probes}: {what} changes by {scaled:+.4f} mV per slope code at {self.design.target_mv:g} mV, "
                            f"more than {self.design.slope_tolerance:.0%} off the design value {expected:+.3f} mV")

    def fit_mag(self, code, reading_mv, source):
        design = self.design
        try:
            return measure.fit_mag(code, reading_mv, design.target_mv, design.mag_offset, design.mag_step,
                                   design.mag_min, design.mag_max)
        except ValueError as error:
            raise self.fail(f"magnitude fit from {source} ({reading_mv:.3f} mV): {error}") from None

    def run(self):
        design = self.design
        room_c, hot_c, vdd = design.room_c, design.hot_c, design.trim_vdd
        low, high = design.slope_probe_codes
        nominal = design.mag_nominal
        sign = 1 if design.chord_per_slope_mv > 0 else -1

        # slope probes
        room = {code: self.point(room_c, code, nominal) for code in (low, high)}
        hot = {code: self.point(hot_c, code, nominal) for code in (low, high)}
        probes = f"readings at {room_c:g} and {hot_c:g} C, {vdd:g} V, SLOPE {low} and {high}, MAG {nominal}"

        # chord target from the untrimmed part
        untrimmed = self.point(room_c, design.slope_nominal, nominal)
        try:
            target = measure.chord_target(untrimmed, design.chord_points)
        except ValueError as error:
            raise self.fail(f"chord target from the reading at {where(room_c, vdd, design.slope_nominal, nominal)} "
                            f"({untrimmed:.3f} mV): {error}") from None

        # slope sensitivity
        # the design values hold for a part at the target, so the changes are scaled by the part's own reading
        scale = design.target_mv / ((room[low] + room[high]) / 2)
        chord_per_code = ((hot[high] - room[high]) - (hot[low] - room[low])) / (high - low)
        room_per_code = (room[high] - room[low]) / (high - low)
        self.check_sensitivity("the chord", chord_per_code, design.chord_per_slope_mv, scale, probes)
        self.check_sensitivity(f"the {room_c:g} C reading", room_per_code, design.room_per_slope_mv, scale, probes)

        # slope fit
        try:
            fit = measure.fit_chord((low, room[low], hot[low]), (high, room[high], hot[high]), target,
                                    output_mv=design.target_mv, sign=sign, code_min=design.slope_min, code_max=design.slope_max)
        except ValueError as error:
            raise self.fail(f"slope fit from {probes}: {error}") from None
        slope = fit.code

        # magnitude fit and the neighbour toward the target
        # the 27 C reading at the fitted slope code is predicted from the probes. A reading at the fitted MAG
        # that asks for another code shows the prediction off by more than a code, and that code is read too.
        # The output moves one way with MAG, so only the neighbour toward the target can be nearer.
        known = {**room, design.slope_nominal: untrimmed}
        if slope in known:
            predicted, source = known[slope], f"the reading at {where(room_c, vdd, slope, nominal)}"
        else:
            predicted = untrimmed + fit.room_per_code_mv * (slope - design.slope_nominal)
            source = f"the reading predicted for {where(room_c, vdd, slope, nominal)}"
        mag = self.fit_mag(nominal, predicted, source)
        candidates = {mag: known[slope] if mag == nominal and slope in known else self.point(room_c, slope, mag)}
        again = self.fit_mag(mag, candidates[mag], f"the reading at {where(room_c, vdd, slope, mag)}")
        if again != mag:
            mag = again
            candidates[mag] = self.point(room_c, slope, mag)
        lower = (candidates[mag] > design.target_mv) == (design.mag_step > 0)
        side = mag - 1 if lower else mag + 1
        if design.mag_min <= side <= design.mag_max and side not in candidates:
            candidates[side] = known[slope] if side == nominal and slope in known else self.point(room_c, slope, side)
        mag = measure.nearest(candidates, design.target_mv)
        first_slope, first_mag = slope, mag
        room_final = candidates[mag]

        # slope refit with both codes set
        hot_final = self.point(hot_c, slope, mag)
        gain = design.mag_gain(mag) / design.mag_gain(nominal)
        try:
            refit = measure.refit_slope(slope, room_final, hot_final, fit.chord_per_code_mv * gain, fit.room_per_code_mv * gain,
                                        target, output_mv=design.target_mv, sign=sign,
                                        code_min=design.slope_min, code_max=design.slope_max)
        except ValueError as error:
            raise self.fail(f"slope refit from the readings at {room_c:g} and {hot_c:g} C, {vdd:g} V, SLOPE {slope}, MAG {mag}: {error}") from None

        # magnitude again after a slope change
        # the 27 C change per slope code was measured with the probes, so no new neighbours are read
        if refit.code != slope:
            predicted = room_final + fit.room_per_code_mv * gain * (refit.code - slope)
            mag = self.fit_mag(first_mag, predicted, f"the reading predicted for SLOPE {refit.code}, MAG {first_mag}")
            slope = refit.code
            room_final = self.point(room_c, slope, mag)

        # final window
        if not design.limit_low_mv <= room_final <= design.limit_high_mv:
            raise self.fail(f"reading at {where(room_c, vdd, slope, mag)}: {room_final:.3f} mV after trim is outside "
                            f"{design.limit_low_mv:g} to {design.limit_high_mv:g} mV")
        return TrimResult(slope, mag, target, room_final, first_slope, first_mag, untrimmed,
                          chord_per_code * scale, room_per_code * scale, list(self.log))


def trim(tester, design=DESIGN):
    return Trim(tester, design).run()
