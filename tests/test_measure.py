import pytest

from vreftrim import measure

from casefiles import columns


# box temperature coefficient

def test_box_four_points():
    temps, volts = columns("box_four_points.csv")
    # 2.5 mV box over 125 C around a mean of 450.5 mV
    assert measure.box_tc_ppm(temps, volts) == pytest.approx(44.3951, abs=1e-3)


def test_box_extremes_in_either_order():
    temps = [-40, 27, 85]
    rising = measure.box_tc_ppm(temps, [0.449, 0.450, 0.451])
    falling = measure.box_tc_ppm(temps, [0.451, 0.450, 0.449])
    assert rising == pytest.approx(2e-3 / (0.450 * 125) * 1e6, rel=1e-9)
    assert falling == pytest.approx(rising, rel=1e-12)


def test_box_parabola_vertex_inside():
    temps = list(range(-40, 90, 5))
    volts = [0.450 - 1e-6 * (temp - 25) ** 2 for temp in temps]
    mean = sum(volts) / len(volts)
    # the vertex at 25 C is the top, -40 C is the bottom
    assert measure.box_tc_ppm(temps, volts) == pytest.approx(4.225e-3 / (mean * 125) * 1e6, rel=1e-9)


def test_box_garbled():
    temps, volts = columns("box_garbled.csv")
    with pytest.raises(ValueError, match="not a number"):
        measure.box_tc_ppm(temps, volts)


@pytest.mark.parametrize("temps, volts, message", [
    ([-40, 27], [0.45, 0.45], "at least 3"),
    ([-40, 27, 85], [0.45, 0.45], "3 temperatures but 2"),
    ([-40, 85, 27], [0.45, 0.45, 0.45], "not sorted"),
    ([-40, 27, 27], [0.45, 0.45, 0.45], "twice"),
    ([-40, 27, 85], [0.45, None, 0.45], "missing"),
    ([-40, 27, 85], [0.45, float("nan"), 0.45], "NaN"),
    ([-40, 27, 85], [0, 0, 0], "zero"),
])
def test_box_refuses(temps, volts, message):
    with pytest.raises(ValueError, match=message):
        measure.box_tc_ppm(temps, volts)


# settle time

def test_settle_from_above():
    times, volts = columns("settle_overshoot.csv")
    # last outside at 3 us (460 mV), the band edge 454.5 mV is crossed 0.6875 of the way to 4 us
    assert measure.settle_time(times, volts, 0.45, 0.01) == pytest.approx(3.6875e-6, rel=1e-9)


def test_settle_from_below():
    times, volts = columns("settle_undershoot.csv")
    assert measure.settle_time(times, volts, 0.45, 0.01) == pytest.approx(3.6875e-6, rel=1e-9)


def test_settle_from_a_start_time():
    times, volts = columns("settle_overshoot.csv")
    assert measure.settle_time(times, volts, 0.45, 0.01, start=1e-6) == pytest.approx(2.6875e-6, rel=1e-9)


def test_settle_inside_from_the_start():
    assert measure.settle_time([0, 1e-6, 2e-6], [0.45, 0.451, 0.449], 0.45, 0.01) == 0.0


def test_settle_never():
    times, volts = columns("settle_unsettled.csv")
    with pytest.raises(ValueError, match="never settled"):
        measure.settle_time(times, volts, 0.45, 0.01)


def test_settle_garbled():
    times, volts = columns("settle_garbled.csv")
    with pytest.raises(ValueError, match="does not increase"):
        measure.settle_time(times, volts, 0.45, 0.01)


@pytest.mark.parametrize("final, band, message", [(0, 0.01, "zero"), (0.45, 0, "outside 0 to 1"), ("x", 0.01, "not a number")])
def test_settle_refuses(final, band, message):
    times, volts = columns("settle_overshoot.csv")
    with pytest.raises(ValueError, match=message):
        measure.settle_time(times, volts, final, band)


# chord fit

def probes():
    codes, room, hot = columns("chord_probes.csv")
    return [(int(code), float(low), float(high)) for code, low, high in zip(codes, room, hot)]


def test_chord_fit_plain():
    first, second = probes()
    fit = measure.fit_chord(first, second, -2.2)
    # chords -3.75 and +6.25 mV, so 1.25 mV a code and -2.2 mV at 4 + 1.55 / 1.25
    assert fit.chord_per_code_mv == pytest.approx(1.25, rel=1e-9)
    assert fit.room_per_code_mv == pytest.approx(4.5, rel=1e-9)
    assert fit.code_exact == pytest.approx(5.24, abs=1e-9)
    assert fit.code == 5


def test_chord_fit_scaled_to_the_output():
    first, second = probes()
    fit = measure.fit_chord(first, second, -2.2, output_mv=450)
    assert fit.code_exact == pytest.approx(5.280049, abs=1e-5)
    assert fit.code == 5


def test_chord_fit_either_order():
    first, second = probes()
    forward = measure.fit_chord(first, second, -2.2, output_mv=450)
    backward = measure.fit_chord(second, first, -2.2, output_mv=450)
    assert backward.code_exact == pytest.approx(forward.code_exact, abs=1e-9)
    assert backward.chord_per_code_mv == pytest.approx(forward.chord_per_code_mv, rel=1e-12)


def test_chord_fit_wrong_sign():
    first, second = probes()
    with pytest.raises(ValueError, match="against the expected sign"):
        measure.fit_chord(first, second, -2.2, sign=-1)


def test_chord_fit_out_of_range_is_not_clamped():
    first, second = probes()
    with pytest.raises(ValueError, match="outside 0 to 15"):
        measure.fit_chord(first, second, 20.0)
    with pytest.raises(ValueError, match="outside 0 to 15"):
        measure.fit_chord(first, second, -10.0)


@pytest.mark.parametrize("first, second, message", [
    ((4, 434.0, 430.25), (4, 470.0, 476.25), "both points"),
    ((4, 434.0), (12, 470.0, 476.25), "must be"),
    ((4, "434,0", 430.25), (12, 470.0, 476.25), "not a number"),
    ((4, 434.0, 430.25), (12, 470.0, 466.25), "does not change"),
    (None, (12, 470.0, 476.25), "must be"),
])
def test_chord_fit_refuses(first, second, message):
    with pytest.raises(ValueError, match=message):
        measure.fit_chord(first, second, -2.2)


# magnitude code fit

def test_mag_fit_low_reading():
    # 440 mV at code 13 needs 450 / 440 of the gain, code 15.13
    assert measure.fit_mag(13, 440.0, 450.0, offset=0.86, step=0.01065) == 15


def test_mag_fit_high_reading():
    assert measure.fit_mag(13, 460.0, 450.0, offset=0.86, step=0.01065) == 11


def test_mag_prediction():
    assert measure.predict_mag(440.0, 13, 15, offset=0.86, step=0.01065) == pytest.approx(449.3865, abs=1e-3)


@pytest.mark.parametrize("reading", [360.0, 530.0])
def test_mag_fit_out_of_range_is_not_clamped(reading):
    with pytest.raises(ValueError, match="outside 0 to 31"):
        measure.fit_mag(13, reading, 450.0, offset=0.86, step=0.01065)


@pytest.mark.parametrize("reading, message", [("44O", "not a number"), (None, "missing"), (-450.0, "positive"), (True, "not a number")])
def test_mag_fit_refuses(reading, message):
    with pytest.raises(ValueError, match=message):
        measure.fit_mag(13, reading, 450.0)


def test_nearest_either_side():
    assert measure.nearest({12: 449.0, 13: 450.6, 14: 452.0}, 450.0) == 13
    assert measure.nearest({14: 452.0, 13: 450.6, 12: 449.0}, 450.0) == 13
    assert measure.nearest({12: 450.6, 13: 449.0, 14: 447.0}, 450.0) == 12
    assert measure.nearest({14: 447.0, 13: 449.0, 12: 450.6}, 450.0) == 12


def test_nearest_refuses():
    with pytest.raises(ValueError, match="no readings"):
        measure.nearest({}, 450.0)
    with pytest.raises(ValueError, match="not a number"):
        measure.nearest({12: 449.0, 13: "450.6 mV"}, 450.0)


# chord target

POINTS = ((416.99, -3.967), (449.18, 0.155), (483.90, 1.845))


def test_chord_target_between_points():
    # 466.54 mV is halfway from 449.18 to 483.90 mV
    assert measure.chord_target(466.54, POINTS) == pytest.approx(1.0, abs=1e-9)
    assert measure.chord_target(449.18, POINTS) == pytest.approx(0.155, abs=1e-12)


def test_chord_target_points_in_any_order():
    swapped = (POINTS[2], POINTS[0], POINTS[1])
    for reading in (400.0, 430.0, 449.18, 470.0, 500.0):
        assert measure.chord_target(reading, swapped) == measure.chord_target(reading, POINTS)


def test_chord_target_holds_beyond_the_points():
    assert measure.chord_target(380.0, POINTS) == -3.967
    assert measure.chord_target(520.0, POINTS) == 1.845


@pytest.mark.parametrize("reading, points, message", [
    ("449,2", POINTS, "not a number"),
    (None, POINTS, "missing"),
    (float("nan"), POINTS, "NaN"),
    (449.0, (), "no chord points"),
    (449.0, "416.99,-3.967", "not a sequence"),
    (449.0, ((416.99, -3.967), (449.18,)), "must be"),
    (449.0, ((416.99, "-3,967"), (449.18, 0.155)), "not a number"),
    (449.0, ((449.18, -3.967), (449.18, 0.155)), "share the reading"),
])
def test_chord_target_refuses(reading, points, message):
    with pytest.raises(ValueError, match=message):
        measure.chord_target(reading, points)


# sweeps

def test_sweep_values():
    assert measure.sweep_values(27, 85, 11.6) == pytest.approx([27, 38.6, 50.2, 61.8, 73.4, 85], abs=1e-9)
    assert measure.sweep_values(1.3, 1.0, -0.1) == pytest.approx([1.3, 1.2, 1.1, 1.0], abs=1e-12)
    assert measure.sweep_values(85, 85, 1) == [85]


@pytest.mark.parametrize("start, stop, step, message", [
    (27, 85, 0, "does not lead"),
    (27, -40, 6.7, "does not lead"),
    (27, 85, 10, "whole intervals"),
    (27, "85 C", 5.8, "not a number"),
])
def test_sweep_values_refuse(start, stop, step, message):
    with pytest.raises(ValueError, match=message):
        measure.sweep_values(start, stop, step)


def test_best_chord_of_a_parabola():
    # the box of a parabola is lowest when its ends are level, whatever linear term it carries
    temps = list(range(-40, 90, 5))
    volts = [450.0 - 1e-4 * (temp - 25) ** 2 + 0.01 * temp for temp in temps]
    assert measure.best_chord(temps, volts, 25, 85) == pytest.approx(-0.39, abs=1e-9)


@pytest.mark.parametrize("temps, volts, message", [
    ([-40, 27, 85], [450.0, 451.0], "3 temperatures but 2"),
    ([-40, 27, 27], [450.0, 451.0, 450.5], "twice"),
    ([-40, 20, 85], [450.0, 451.0, 450.5], "must hold 27"),
    ([-40, 27, 85], [450.0, None, 450.5], "missing"),
])
def test_best_chord_refuses(temps, volts, message):
    with pytest.raises(ValueError, match=message):
        measure.best_chord(temps, volts, 27, 85)
