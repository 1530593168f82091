from dataclasses import replace

import pytest

from vreftrim import measure
from vreftrim.design import DESIGN as PRODUCT
from vreftrim.procedure import TrimError, trim

# the cases were worked out for these design values, kept apart from the product's, which move with the circuit
DESIGN = replace(PRODUCT, mag_offset=0.86, mag_step=0.01065, chord_per_slope_mv=1.215, room_per_slope_mv=4.578)


class Part:
    """A linear part: 27 C reading and 27 to 85 C chord in the slope code, magnitude by the design gain."""

    def __init__(self, room_mv=452.0, room_per_code=4.6, chord_mv=1.0, chord_per_code=1.25, chord_bow=0.0, room_table=None):
        self.room_mv = room_mv
        self.room_per_code = room_per_code
        self.chord_mv = chord_mv
        self.chord_per_code = chord_per_code
        self.chord_bow = chord_bow
        self.room_table = room_table or {}
        self.calls = []

    def value(self, temp_c, slope, mag):
        offset = slope - DESIGN.slope_nominal
        room = self.room_table.get(slope, self.room_mv + self.room_per_code * offset)
        chord = self.chord_mv + self.chord_per_code * offset + self.chord_bow * offset ** 2
        value = room + chord * (temp_c - DESIGN.room_c) / (DESIGN.hot_c - DESIGN.room_c)
        return value * DESIGN.mag_gain(mag) / DESIGN.mag_gain(DESIGN.mag_nominal)

    def raw(self, index, value):
        return value

    def read(self, temp_c, vdd, slope, mag):
        self.calls.append((temp_c, vdd, slope, mag))
        return self.raw(len(self.calls) - 1, self.value(temp_c, slope, mag))


class Faulty(Part):
    def __init__(self, faults, **part):
        super().__init__(**part)
        self.faults = faults

    def raw(self, index, value):
        fault = self.faults.get(index)
        return fault(value) if callable(fault) else fault if index in self.faults else value


class Broken(Part):
    def raw(self, index, value):
        if index == 5:
            raise RuntimeError("contact lost on VREF")
        return value


# a flat chord target keeps the expected codes apart from the characterised points
FLAT = replace(DESIGN, chord_points=((440.0, -1.5), (460.0, -1.5)))


def run(part, design=FLAT):
    return trim(part, design)


def test_good_part():
    part = Part()
    result = run(part)
    # best slope 6.02 from the chord target, then 442.8 mV at MAG 13 asks for MAG 14.52, of which 15 is nearer
    assert (result.first_slope, result.first_mag) == (6, 15)
    assert (result.slope, result.mag) == (6, 15)
    assert result.vref_mv == pytest.approx(part.value(27, 6, 15), abs=1e-9)
    assert result.chord_target_mv == -1.5
    assert result.untrimmed_mv == pytest.approx(part.value(27, 8, 13), abs=1e-9)


def test_every_reading_twice_at_the_trim_supply():
    part = Part()
    run(part)
    assert len(part.calls) % 2 == 0
    assert all(first == second for first, second in zip(part.calls[0::2], part.calls[1::2]))
    assert {vdd for _, vdd, _, _ in part.calls} == {DESIGN.trim_vdd}


def test_readings_within_the_repeat_tolerance():
    result = run(Faulty({index: (lambda value, odd=index % 2: value + 0.125 if odd else value - 0.125) for index in range(40)}))
    assert (result.slope, result.mag) == (6, 15)


def test_refit_changes_slope_and_mag_is_chosen_again():
    # a chord that bends with the code makes the probe fit land one code high
    part = Part(chord_bow=-0.1)
    result = run(part)
    assert (result.first_slope, result.first_mag) == (7, 14)
    assert result.slope == 6
    # 442.8 mV at SLOPE 6, MAG 13 is lifted to 452.2 mV by MAG 15
    assert result.mag == 15
    assert part.calls[-2:] == [(27.0, DESIGN.trim_vdd, 6, 15)] * 2
    assert result.vref_mv == pytest.approx(part.value(27, 6, 15), abs=1e-9)
    assert DESIGN.limit_low_mv <= result.vref_mv <= DESIGN.limit_high_mv


def test_refit_toward_lower_codes():
    part = Part(chord_bow=0.2)
    result = run(part)
    assert (result.first_slope, result.first_mag, result.slope, result.mag) == (3, 18, 2, 19)
    assert part.calls[-2:] == [(27.0, DESIGN.trim_vdd, 2, 19)] * 2


def test_refit_whose_confirmation_misses_the_window():
    # a 12.4 mV step between SLOPE 7 and 6 is not in the probes, so the new MAG leaves the part low
    part = Part(chord_bow=-0.1, room_table={6: 435.0})
    with pytest.raises(TrimError, match=r"27 C, 1.2 V, SLOPE 6, MAG 15: 444\.\d+ mV after trim is outside 445.5 to 454.5 mV"):
        run(part)


@pytest.mark.parametrize("fault, message", [
    (None, "missing"),
    ("451,2", "not a number"),
    ("", "not a number"),
    (float("nan"), "NaN"),
    (float("inf"), "infinite"),
    (True, "not a number"),
])
def test_refuses_a_bad_reading(fault, message):
    with pytest.raises(TrimError, match=message) as caught:
        run(Faulty({3: fault}))
    assert "27 C, 1.2 V, SLOPE 12, MAG 13" in str(caught.value)


def test_refuses_a_reading_in_volts():
    with pytest.raises(TrimError, match="implausible"):
        run(Faulty({0: lambda value: value / 1e3}))


def test_refuses_an_unrepeatable_reading():
    # an 85 C reading taken before the part settled
    with pytest.raises(TrimError, match=r"85 C, 1.2 V, SLOPE 4, MAG 13: unrepeatable.*differ by 0.500 mV"):
        run(Faulty({4: lambda value: value - 0.5}))


def test_refuses_a_repeated_wrong_digit():
    # 5 mV off in both readings of one probe, so the chord per code is off by 5 / 8 mV
    with pytest.raises(TrimError, match="more than 30% off"):
        run(Faulty({6: lambda value: value + 5.0, 7: lambda value: value + 5.0}))


def test_refuses_a_failed_tester():
    with pytest.raises(TrimError, match="the tester failed.*contact lost"):
        run(Broken())


def test_refuses_a_chord_of_the_wrong_sign():
    with pytest.raises(TrimError, match="the chord changes by -1.2500 mV per slope code, the wrong sign"):
        run(Part(chord_per_code=-1.25))


def test_refuses_a_room_reading_of_the_wrong_sign():
    with pytest.raises(TrimError, match="the 27 C reading changes by -4.6000 mV per slope code, the wrong sign"):
        run(Part(room_per_code=-4.6))


@pytest.mark.parametrize("chord_per_code", [0.625, 2.5])
def test_refuses_a_chord_sensitivity_off_by_two(chord_per_code):
    with pytest.raises(TrimError, match="more than 30% off the design value"):
        run(Part(chord_per_code=chord_per_code))


@pytest.mark.parametrize("chord_mv", [11.0, -12.0])
def test_slope_out_of_range_is_not_clamped(chord_mv):
    with pytest.raises(TrimError, match="slope fit.*outside 0 to 15"):
        run(Part(chord_mv=chord_mv))


def test_mag_out_of_range_is_not_clamped():
    with pytest.raises(TrimError, match="magnitude fit.*outside 0 to 31"):
        run(Part(room_mv=370.0))


def test_error_keeps_the_readings():
    with pytest.raises(TrimError) as caught:
        run(Faulty({3: None}))
    log = caught.value.log
    assert [reading.status for reading in log[:3]] == ["ok"] * 3
    assert "missing" in log[3].status and log[3].value_mv is None


def test_chord_target_follows_the_untrimmed_reading():
    design = replace(DESIGN, chord_points=((430.0, 2.0), (470.0, -2.0)))
    part = Part(room_mv=445.0)
    result = run(part, design)
    # 445 mV untrimmed is three eighths of the way from 430 to 470 mV
    assert result.chord_target_mv == pytest.approx(0.5, abs=1e-9)
    assert result.chord_target_mv == pytest.approx(measure.chord_target(result.untrimmed_mv, design.chord_points), abs=1e-12)


def test_refuses_garbled_chord_points():
    with pytest.raises(TrimError, match="chord target from the reading at 27 C, 1.2 V, SLOPE 8, MAG 13.*share the reading"):
        run(Part(), replace(DESIGN, chord_points=((450.0, 1.0), (450.0, -1.0))))


def test_reads_only_the_neighbour_toward_the_target():
    part = Part()
    result = run(part)
    # 442.8 mV at SLOPE 6, MAG 13 fits MAG 15, which reads 452.2 mV, so MAG 14 is read and MAG 16 is not
    assert (6, 16) not in {(slope, mag) for _, _, slope, mag in part.calls}
    assert (27.0, DESIGN.trim_vdd, 6, 14) in part.calls
    assert result.mag == 15


def test_mag_read_again_when_the_prediction_is_off():
    # 430 mV at SLOPE 6, MAG 13 lies 12.8 mV below the line through the probes, so MAG 15 reads 439.2 mV
    # and asks for MAG 17, which reads 448.3 mV against 452.9 mV at MAG 18
    part = Part(room_table={6: 430.0})
    result = run(part)
    assert [mag for _, _, slope, mag in part.calls if slope == 6][0::2] == [15, 17, 18, 17]
    assert (result.slope, result.mag) == (6, 17)
    assert result.vref_mv == pytest.approx(part.value(27, 6, 17), abs=1e-9)
