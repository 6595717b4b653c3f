import copy
import importlib.util
import json
import time
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from nowdq import measure, model
from nowdq.characterise import Aperture, ClockPoint, Pulse

CASES = Path(__file__).resolve().parent / "cases" / "model"
RECORD = CASES / "typical.json"
UI = 500e-12
PERIOD = 2 * UI
STEP = PERIOD / 256
IDLE = 1.2


def synthetic_module():
    spec = importlib.util.spec_from_file_location("make_synthetic", CASES / "make_synthetic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def char():
    return model.load(RECORD)


@pytest.fixture(scope="module")
def codes(char):
    return model.ideal_codes(char)


def trapezoid(amplitude=0.6, edge=100e-12, delay=1e-9, tail=0.0, dt=1e-12, length=8e-9):
    """Low bit with linear edges whose mid-points are at delay and delay + UI, and an optional
    rectangular post-cursor of depth tail over the next UI, edge mid-point to edge mid-point."""
    t = np.arange(0.0, length, dt)
    fall = np.clip((t - (delay - edge / 2)) / edge, 0, 1)
    rise = np.clip((t - (delay + UI - edge / 2)) / edge, 0, 1)
    excess = -amplitude * (fall - rise)
    after = (t >= delay + UI) & (t < delay + 2 * UI)
    excess[after] -= tail
    return Pulse(t0=0.0, dt=dt, v=list(IDLE + excess), idle=IDLE)


def with_pulse(char, pulse):
    """The record with another read pulse and a clock whose edge meets the pad with its step crossing."""
    return replace(char, read_pulse=pulse, clock_flight=model.step_crossing(pulse, UI))


def ideal(char, base, pad_to_ref=250e-12, replica=250e-12, slicer=90e-12, detector=60e-12, codes=(0, 64, 128, 192)):
    """Phase curve of equal steps from base, at the corner only."""
    phase = [base + code * STEP for code in range(256)]
    clock = [ClockPoint(temp=char.temp, vdd=char.vdd, code=code, pad_to_ref=pad_to_ref, pad_to_sclk=phase[code],
                        replica=replica) for code in codes]
    apertures = [Aperture(temp=char.temp, vdd=char.vdd, slicer=slicer, detector=detector)]
    return replace(char, phase=phase, clock=clock, apertures=apertures)


def rotated(char, by):
    """The same clock with every code moved down by `by`, so code c here is code c + by there."""
    phase = [char.phase[(code + by) % 256] + PERIOD * ((code + by) // 256) for code in range(256)]
    clock = [replace(p, code=(p.code - by) % 256, pad_to_sclk=p.pad_to_sclk + PERIOD * (p.code < by))
             for p in char.clock]
    return replace(char, phase=phase, clock=clock)


# SYNTHETIC RECORD
def test_synthetic_record_is_what_its_generator_writes(char):
    assert synthetic_module().synthetic() == char


# BAD RECORDS
def test_missing_record_fails(tmp_path):
    with pytest.raises(ValueError):
        model.load(tmp_path / "none.json")


@pytest.mark.parametrize("text", ["{not json", "[1, 2]", "{}"])
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "bad.json"
    path.write_text(text)
    with pytest.raises(ValueError):
        model.load(path)


def garbled_phase(data):
    # more than a nominal step back
    data["phase"][40] = data["phase"][39] - 5e-12


def big_phase_step(data):
    for code in range(100, 256):
        data["phase"][code] += 150e-12


def off_grid(data):
    data["clock"] = [p for p in data["clock"] if not (p["temp"] == 105.0 and p["vdd"] == 1.26)]


def other_codes(data):
    for p in data["clock"]:
        if p["temp"] == -20.0 and p["code"] == 32:
            p["code"] = 33


def duplicate_code(data):
    data["clock"].append(dict(data["clock"][0]))


def code_off_range(data):
    data["clock"][5]["code"] = 256


def code_not_whole(data):
    data["clock"][5]["code"] = 32.5


def no_corner(data):
    data["clock"] = [p for p in data["clock"] if p["temp"] != 25.0]
    data["apertures"] = [a for a in data["apertures"] if a["temp"] != 25.0]


def unwrapped_by_a_period(data):
    for p in data["clock"]:
        if p["temp"] == 105.0 and p["code"] == 224:
            p["pad_to_sclk"] -= PERIOD


def missing_aperture(data):
    data["apertures"] = data["apertures"][:-1]


def nan_aperture(data):
    data["apertures"][2]["detector"] = float("nan")


@pytest.mark.parametrize("field, value", [("dac", list(range(127))), ("ui", float("nan")), ("clock", []),
                                          ("phase", []), ("apertures", []), ("phase", "garbage"),
                                          ("phase", [float(k) * 3.9e-12 for k in range(255)])])
def test_record_with_a_bad_field_fails(tmp_path, field, value):
    data = json.loads(RECORD.read_text())
    data[field] = value
    path = tmp_path / "bad.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        model.load(path)


@pytest.mark.parametrize("garble", [garbled_phase, big_phase_step, off_grid, other_codes, duplicate_code,
                                    code_off_range, code_not_whole, no_corner, unwrapped_by_a_period,
                                    missing_aperture, nan_aperture])
def test_record_with_a_garbled_clock_fails(tmp_path, garble):
    data = json.loads(RECORD.read_text())
    garble(data)
    path = tmp_path / "bad.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        model.load(path)


@pytest.mark.parametrize("field", ["phase", "apertures"])
def test_record_of_the_old_format_fails(tmp_path, field):
    data = json.loads(RECORD.read_text())
    del data[field]
    path = tmp_path / "old.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        model.load(path)


def test_phase_that_turns_a_whole_period_fails(char):
    # the step from 255 back to 0 would be minus 20 ps
    phase = [400e-12 + code * PERIOD / 250 for code in range(256)]
    with pytest.raises(ValueError, match="255 to 0"):
        model.check(replace(ideal(char, 400e-12), phase=phase))


def test_phase_step_down_is_taken_up_to_one_nominal_step(char):
    def curve(dip):
        phase = [400e-12 + code * PERIOD / 256 for code in range(256)]
        phase[100] -= dip + PERIOD / 256  # code 99 to 100 steps down by dip
        return replace(ideal(char, 400e-12), phase=phase)

    model.check(curve(2e-12))
    with pytest.raises(ValueError, match="from code 99 to 100 is -4.5 ps"):
        model.check(curve(4.5e-12))


def test_pulse_with_nan_fails(char):
    pulse = copy.deepcopy(char.read_pulse)
    pulse.v[100] = float("nan")
    with pytest.raises(ValueError):
        model.check(with_pulse(char, pulse))


def test_margin_needs_both_temperature_ends(char):
    corner_only = replace(char, clock=[p for p in char.clock if p.temp == char.temp],
                          apertures=[a for a in char.apertures if a.temp == char.temp])
    with pytest.raises(ValueError, match="ramp"):
        model.read_margin(corner_only)


# PULSE SUPERPOSITION
def test_waveform_adds_one_pulse_per_zero():
    pulse = trapezoid()
    t = np.arange(0, 6e-9, 5e-12)
    single = model.waveform(pulse, [1, 1, 0, 1], UI, t)
    assert np.allclose(single, IDLE + model.excess(pulse, t - 2 * UI))
    long_zero = model.waveform(pulse, [0] * 8, UI, t)
    assert long_zero[np.argmin(abs(t - (1e-9 + 4 * UI)))] == pytest.approx(IDLE - 0.6, abs=1e-9)


def test_step_crossing_is_the_trapezoid_edge_midpoint():
    assert model.step_crossing(trapezoid(delay=1e-9), UI) == pytest.approx(1e-9, abs=1e-12)
    assert model.step_crossing(trapezoid(delay=1.13e-9), UI) == pytest.approx(1.13e-9, abs=1e-12)


def test_clock_arrival_is_half_a_ui_after_the_clock_flight(char):
    early = replace(with_pulse(char, trapezoid(delay=1e-9)), clock_flight=0.95e-9)
    assert model.clock_arrival(early) == pytest.approx(0.95e-9 + UI / 2, abs=1e-15)
    # the data pulse does not move the clock
    later = replace(early, read_pulse=trapezoid(delay=1.13e-9))
    assert model.clock_arrival(later) == pytest.approx(0.95e-9 + UI / 2, abs=1e-15)


def test_an_early_clock_samples_early_in_the_eye(char):
    centred = with_pulse(char, trapezoid())
    early = replace(centred, clock_flight=centred.clock_flight - 50e-12)
    # the eye opens over the same UI of data, so it sits 50 ps later against the clock edge
    left, right = model.peak_eye(centred).edges(IDLE - 0.3, 0.0)
    left_early, right_early = model.peak_eye(early).edges(IDLE - 0.3, 0.0)
    assert left_early - left == pytest.approx(50e-12, abs=1e-12)
    assert right_early - right == pytest.approx(50e-12, abs=1e-12)


@pytest.mark.parametrize("flight", [float("nan"), -1e-10, 0.0, "0.4n"])
def test_clock_flight_must_be_positive_and_finite(char, flight):
    with pytest.raises(ValueError, match="clock_flight"):
        model.check(replace(char, clock_flight=flight))


def test_record_without_clock_flight_fails_to_load(tmp_path):
    data = json.loads(RECORD.read_text())
    del data["clock_flight"]
    path = tmp_path / "old.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match="not a characterisation record"):
        model.load(path)


# PEAK-DISTORTION EYE
def test_trapezoid_eye_has_full_height_and_known_widths(char):
    eye = model.peak_eye(with_pulse(char, trapezoid()))
    assert eye.height(0.0) == pytest.approx(0.6, abs=1e-6)
    # at mid level the edges are the edge mid-points, at a quarter of the swing 25 ps inside each
    assert eye.width(IDLE - 0.3, 0.0) == pytest.approx(UI, abs=1e-12)
    assert eye.width(IDLE - 0.15, 0.0) == pytest.approx(UI - 50e-12, abs=1e-12)
    assert eye.width(IDLE - 0.45, 0.0) == pytest.approx(UI - 50e-12, abs=1e-12)


def test_double_amplitude_doubles_the_height(char):
    small = model.peak_eye(with_pulse(char, trapezoid(amplitude=0.3)))
    large = model.peak_eye(with_pulse(char, trapezoid(amplitude=0.6)))
    assert large.height(30e-12) == pytest.approx(2 * small.height(30e-12), rel=1e-9)


def test_post_cursor_closes_the_eye_by_its_depth(char):
    eye = model.peak_eye(with_pulse(char, trapezoid(tail=0.1)))
    assert eye.height(0.0) == pytest.approx(0.5, abs=1e-6)
    assert eye.centre(0.0) == pytest.approx(IDLE - 0.35, abs=1e-6)


def test_delayed_pulse_moves_the_eye_by_the_delay(char):
    arrival = 1e-9 + UI / 2
    early = model.peak_eye(with_pulse(char, trapezoid(delay=1e-9)), arrival=arrival)
    late = model.peak_eye(with_pulse(char, trapezoid(delay=1.04e-9)), arrival=arrival)
    threshold = IDLE - 0.15
    left, right = early.edges(threshold, 0.0)
    assert (left, right) == pytest.approx((-UI / 2 + 25e-12, UI / 2 - 25e-12), abs=1e-12)
    assert late.edges(threshold, 40e-12) == pytest.approx((left + 40e-12, right + 40e-12), abs=1e-12)


def test_shut_eye_has_no_width(char):
    eye = model.peak_eye(with_pulse(char, trapezoid()))
    assert eye.width(IDLE + 0.01, 0.0) == 0.0


# BURST EYE
def test_burst_eye_of_a_trapezoid(char):
    trapezoid_char = with_pulse(char, trapezoid())
    bits = measure.prbs7(120)[60:]
    result = model.burst_eye(trapezoid_char, bits, (0.0, 0.0), (IDLE - 0.15, IDLE - 0.15))
    assert result["height_v"] == pytest.approx([0.6, 0.6], abs=1e-6)
    assert result["width_ui"] == pytest.approx([0.9, 0.9], abs=2e-3)


def test_burst_eye_height_at_an_edge_is_half_the_swing(char):
    trapezoid_char = with_pulse(char, trapezoid())
    bits = measure.prbs7(120)[60:]
    # the odd slicer samples on the mid-point of its bits' edges
    result = model.burst_eye(trapezoid_char, bits, (0.0, UI / 2), (IDLE - 0.3, IDLE - 0.3))
    assert result["height_v"][0] == pytest.approx(0.6, abs=1e-6)
    assert result["height_v"][1] == pytest.approx(0.0, abs=1e-6)


def test_burst_eye_of_the_synthetic_record(char, codes):
    plant = model.Plant(char)
    phases = plant.phases(codes.pi)
    dac = np.asarray(char.dac)
    result = model.burst_eye(char, measure.prbs7(120)[60:], phases, (dac[codes.vref_even], dac[codes.vref_odd]))
    eye = model.peak_eye(char)
    # a 60-bit burst is never worse than the peak-distortion eye
    for height, width in zip(result["height_v"], result["width_ui"]):
        assert eye.height(phases[0]) - 1e-3 < height < 0.5
        assert 0.7 < width <= 1.0


# DUTY SENSORS
def test_duty_error_converts_to_twice_duty_times_swing(char):
    assert model.duty_difference(char, "tx", 0.03) == pytest.approx(2 * 0.03 * 0.6, rel=1e-6)
    assert model.duty_difference(char, "rx", -0.03) == pytest.approx(-2 * 0.03 * 1.2, rel=1e-6)


def test_sensor_offset_moves_the_trip_codes_but_not_their_mean(char):
    nominal = model.trip_codes(char.sensor_tx)
    for offset in (0.045, -0.045):
        trips = model.trip_codes(char.sensor_tx, offset=offset)
        assert abs(trips[0] - trips[1]) > 40
        assert model.dcc_code(char.sensor_tx, offset=offset) == pytest.approx(sum(nominal) / 2, abs=1)


def test_sensed_difference_lags_a_code_change(char):
    plant = model.Plant(char)
    tau = char.filter_tau
    high, low = plant.difference("tx", 100), plant.difference("tx", 20)
    assert plant.sensor("tx", 100, 0, 0.0)
    plant.set_code("tx", 20, 1e-6)
    assert plant.sensor("tx", 20, 0, 1e-6 + 0.1 * tau)
    assert plant.sensed("tx", 1e-6 + tau) == pytest.approx(low + (high - low) / np.e, rel=1e-9)
    assert not plant.sensor("tx", 20, 0, 1e-6 + 6 * tau)
    # swapped inputs invert the raw decision
    assert plant.sensor("tx", 20, 1, 1e-6 + 6 * tau)


def test_unannounced_code_change_counts_from_the_previous_read(char):
    plant = model.Plant(char)
    tau = char.filter_tau
    assert plant.sensor("tx", 100, 0, 0.0)
    # the logic sets 20 right after the read at 0 and reads again 0.1 tau later, then 6 tau later
    assert plant.sensor("tx", 20, 0, 0.1 * tau)
    assert plant.sensed("tx", tau) == pytest.approx(
        plant.difference("tx", 20) + (plant.difference("tx", 100) - plant.difference("tx", 20)) / np.e, rel=1e-9)
    assert not plant.sensor("tx", 20, 0, 6 * tau)


def test_sensor_refuses_time_running_back(char):
    plant = model.Plant(char)
    plant.set_code("rx", 64, 1e-6)
    with pytest.raises(ValueError):
        plant.sensor("rx", 64, 0, 0.5e-6)


def test_sensor_extrapolates_past_the_measured_codes(char):
    sensor = replace(char.sensor_tx, codes=[32, 64, 96], difference=[-0.05, 0.0, 0.05])
    assert float(model.sensor_difference(sensor, 0)) == pytest.approx(-0.1)
    assert float(model.sensor_difference(sensor, 127)) == pytest.approx(0.05 + 31 / 32 * 0.05)


def test_duty_beyond_range_has_no_trip(char):
    with pytest.raises(ValueError):
        model.trip_codes(char.sensor_tx, extra=model.duty_difference(char, "tx", 0.2))


# CLOCK MODEL
def test_clock_model_returns_every_clock_point(char):
    clock = model.ClockModel(char)
    for point in char.clock:
        delay = clock.pad_to_sclk(point.code, point.temp, point.vdd)[0]
        assert delay == pytest.approx(point.pad_to_sclk, abs=1e-16)
        terms = clock.at(point.temp, point.vdd)[0]
        assert terms[model.PAD_TO_REF] == pytest.approx(point.pad_to_ref, abs=1e-16)
        assert terms[model.REPLICA] == pytest.approx(point.replica, abs=1e-16)
    for aperture in char.apertures:
        terms = clock.at(aperture.temp, aperture.vdd)[0]
        assert (terms[model.SLICER], terms[model.DETECTOR]) == pytest.approx((aperture.slicer, aperture.detector),
                                                                             abs=1e-16)


def test_shift_is_periodic_over_code_and_linear_in_temperature(char):
    # clock points at codes 0 and 128 move 10 and 30 ps from 25 to 105 C; code 192 lies
    # halfway from 128 to 256, which is code 0 of the next turn
    record = ideal(char, 400e-12, codes=(0, 128))
    hot = [replace(p, temp=105.0, pad_to_sclk=p.pad_to_sclk + (10e-12 if p.code == 0 else 30e-12))
           for p in record.clock]
    apertures = record.apertures + [replace(record.apertures[0], temp=105.0)]
    clock = model.ClockModel(replace(record, clock=record.clock + hot, apertures=apertures))
    expected = {0: 10e-12, 64: 20e-12, 128: 30e-12, 192: 20e-12, 224: 15e-12, 256 + 64: 20e-12, -64: 20e-12}
    for n, shift in expected.items():
        assert clock.pad_to_sclk(n, 105.0)[0] == pytest.approx(400e-12 + n * STEP + shift, abs=1e-16)
        assert clock.pad_to_sclk(n, 65.0)[0] == pytest.approx(400e-12 + n * STEP + shift / 2, abs=1e-16)
    # one supply point, so no change with supply
    assert clock.pad_to_sclk(64, 105.0, 1.3)[0] == pytest.approx(clock.pad_to_sclk(64, 105.0)[0], abs=1e-18)


def test_unwrapped_code_adds_a_period_a_turn(char):
    clock = model.ClockModel(char)
    n = np.arange(-300, 600)
    delay = clock.pad_to_sclk(n, 105.0, 1.26)
    assert np.all(np.diff(delay) > 0) and np.all(np.diff(delay) < 2 * STEP)
    assert delay[n == 300 + 256][0] - delay[n == 300][0] == pytest.approx(PERIOD, abs=1e-16)


# ACQUISITION
@pytest.mark.parametrize("base, code, state, parity", [(400e-12, 11, False, 1), (600e-12, 88, True, 0)])
def test_lock_code_of_an_ideal_phase_curve(char, base, code, state, parity):
    # The detector decides at base + 60 ps + code * STEP from the pad edge; it reads 1 while
    # that is under 500 ps modulo 1 ns. From 460 ps it falls past code 10.24, and from 660 ps
    # it rises past code 87.04.
    record = ideal(char, base)
    clock = model.ClockModel(record)
    assert model.acquire(clock) == (code, state)
    locked = model.ideal_codes(record)
    assert locked.pi == code
    assert model.lock_parity(clock, record, code) == parity
    # the slicer decides at 90 - 60 ps past the forwarded edge, one step late at most
    even, _ = model.slicer_phases(clock, record, locked)
    assert 30e-12 <= even < 30e-12 + STEP


def test_acquisition_walks_up_from_the_start_code_and_wraps(char):
    clock = model.ClockModel(ideal(char, 400e-12))
    # from code 12 the next change is the rise past code 138.24
    assert model.acquire(clock, start=12) == (139, True)
    # from 200 it wraps to the fall at code 11
    assert model.acquire(clock, start=200) == (11, False)


def test_acquisition_of_both_polarities_by_a_phase_shift(char):
    clock = model.ClockModel(ideal(char, 400e-12))
    assert model.acquire(clock, shift=200e-12) == (88, True)
    plant = model.Plant(ideal(char, 400e-12))
    assert not plant.detector(11)
    plant.phase_shift = -10e-12
    assert plant.detector(11)
    plant.phase_shift = 200e-12
    assert [plant.detector(code) for code in (87, 88)] == [False, True]


def test_detector_that_never_changes_fails_acquisition(char):
    clock = model.ClockModel(char)
    clock.phase = np.full(256, 400e-12)
    with pytest.raises(ValueError, match="never changes"):
        model.acquire(clock)


def test_lock_of_the_synthetic_record(char, codes):
    # At 25 C the detector decides 525 ps + code * STEP after the pad edge, plus the INL, so it
    # rises to 1 near code 121.6 and falls near 249.6.
    assert codes.pi == 122
    clock = model.ClockModel(char)
    assert model.acquire(clock, start=123) == (250, False)
    assert model.lock_state(clock, 122) is True and model.lock_state(clock, 121) is True
    with pytest.raises(ValueError, match="transition"):
        model.lock_state(clock, 180)


# SLICERS
def test_detector_flips_at_the_lock_code(char, codes):
    plant = model.Plant(char)
    assert not plant.detector(codes.pi - 1)
    assert plant.detector(codes.pi)


def test_lock_null_cancels_equal_apertures(char):
    """At lock the slicers sample at pad_to_ref - replica + slicer - detector from the pad edge."""
    for aperture in (0.0, 40e-12, 120e-12):
        record = replace(char, apertures=[replace(a, slicer=a.slicer + aperture, detector=a.detector + aperture)
                                          for a in char.apertures])
        clock = model.ClockModel(record)
        terms = clock.at()[0]
        expected = terms[model.PAD_TO_REF] - terms[model.REPLICA] + terms[model.SLICER] - terms[model.DETECTOR]
        even, _ = model.slicer_phases(clock, record, model.ideal_codes(record))
        assert 0 <= ((even - expected) % UI) < 1.2 * STEP


def test_stuck_clock_gives_constant_outputs(char, codes):
    plant = model.Plant(char, clock_stuck=True)
    assert {plant.detector(code) for code in range(256)} == {False}
    bits = np.array(measure.prbs7(200))
    assert not plant.slicer_bits(bits, codes.vref_even, codes.vref_odd, codes.pi).any()


def test_slicers_pass_prbs_at_the_ideal_codes_and_fail_off_the_eye(char, codes):
    plant = model.Plant(char, seed=3)
    bits = np.array(measure.prbs7(10000))
    parity = plant.lock_parity(codes.pi)
    started = time.perf_counter()
    decided = plant.slicer_bits(bits, codes.vref_even, codes.vref_odd, codes.pi, parity)
    assert time.perf_counter() - started < 0.1
    assert np.array_equal(decided, bits)
    # a reference near the top of the DAC reads the eye's upper half as zeros
    decided = plant.slicer_bits(bits, 127, codes.vref_odd, codes.pi, parity)
    even = (np.arange(bits.size) + parity) % 2 == 0
    assert np.array_equal(decided[~even], bits[~even])
    assert np.count_nonzero(decided[even] != bits[even]) > 1000


def test_phase_shift_moves_the_slicers_and_closes_the_eye(char, codes):
    plant = model.Plant(char, seed=3)
    bits = np.array(measure.prbs7(2000))
    even, odd = plant.phases(codes.pi)
    plant.phase_shift = 30e-12
    assert plant.phases(codes.pi) == pytest.approx((even + 30e-12, odd + 30e-12), abs=1e-16)
    parity = plant.lock_parity(codes.pi)
    # 0.45 UI late lands past the eye's right edge
    plant.phase_shift = 0.45 * UI
    decided = plant.slicer_bits(bits, codes.vref_even, codes.vref_odd, codes.pi, parity)
    assert np.count_nonzero(decided != bits) > 100
    assert model.Plant(char, phase_shift=0.45 * UI).phases(codes.pi) == plant.phases(codes.pi)


def test_slicer_offset_shifts_the_decision(char, codes):
    bits = np.array(measure.prbs7(2000))
    dac = np.asarray(char.dac)
    eye = model.peak_eye(char)
    plant = model.Plant(char)
    even, _ = plant.phases(codes.pi)
    # an offset that lifts the threshold above the worst 1 makes errors; the same offset negative does not
    lift = eye.upper[np.argmin(abs(eye.phases - even))] - dac[codes.vref_even] + 0.02
    worse = model.Plant(char, slicer_offsets=(lift, 0.0)).slicer_bits(bits, codes.vref_even, codes.vref_odd, codes.pi)
    better = model.Plant(char, slicer_offsets=(-0.05, 0.0)).slicer_bits(bits, codes.vref_even, codes.vref_odd,
                                                                         codes.pi)
    assert np.count_nonzero(worse != bits) > 0
    assert np.array_equal(better, bits)


def test_lock_parity_flips_with_one_ui_of_delay(char, codes):
    plant = model.Plant(char)
    # 128 codes are half a period, one UI
    assert {plant.lock_parity(codes.pi), plant.lock_parity((codes.pi + 128) % 256)} == {0, 1}
    parity = plant.lock_parity(codes.pi)
    plant.phase_shift = UI
    assert plant.lock_parity(codes.pi) == 1 - parity


@pytest.mark.parametrize("code", [256, -1, 1.5, "3", None, True, float("nan")])
def test_bad_interpolator_codes_are_refused(char, code):
    plant = model.Plant(char)
    with pytest.raises(ValueError):
        plant.detector(code)
    with pytest.raises(ValueError):
        plant.lock_parity(code)
    with pytest.raises(ValueError):
        plant.phases(code)
    with pytest.raises(ValueError):
        plant.slicer_bits([1, 0, 1], 64, 64, code)


def test_bad_codes_are_refused(char):
    plant = model.Plant(char)
    assert plant.detector(np.int64(5)) == plant.detector(5.0)
    with pytest.raises(ValueError):
        plant.slicer_bits([1, 0, 2], 64, 64, 0)
    with pytest.raises(ValueError):
        plant.slicer_bits([1, 0, 1], 128, 64, 0)
    with pytest.raises(ValueError):
        plant.slicer_bits([1, 0, 1], "a", 64, 0)
    with pytest.raises(ValueError):
        plant.sensor("xx", 64, 0, 0.0)
    with pytest.raises(ValueError):
        plant.sensor("tx", None, 0, 0.0)


# READ MARGIN
def with_replica_drift(char, per_degree):
    """Replica that tracks the reference path exactly, then drifts from it linearly in temperature."""
    points = [replace(p, replica=p.pad_to_ref + per_degree * (p.temp - char.temp)) for p in char.clock]
    return replace(char, clock=points)


@pytest.fixture(scope="module")
def margins():
    # no delay moves with the supply, so every run's excursion is the drift
    steady = synthetic_module().synthetic(cml_supply=0.0, cmos_supply=0.0)
    codes = model.ideal_codes(steady)
    drift = 0.2e-12  # per C, 25 ps over the ramp
    return {sign: model.read_margin(with_replica_drift(steady, sign * drift), codes) for sign in (-1, 0, 1)}


@pytest.fixture(scope="module")
def margin(char, codes):
    return model.read_margin(char, codes)


def test_margin_is_width_less_the_budget(margin):
    lines = margin.lines
    expected = lines["eye_width"] - lines["window"] - lines["jitter"] - lines["pi_step"] - lines["excursion"]
    assert margin.margin_ui == pytest.approx(expected, abs=0.01)
    assert lines["jitter"] == pytest.approx(2 * 7.03 * 3e-12 / UI)
    assert margin.loss == pytest.approx(5e-12 + 7.03 * 3e-12 + lines["pi_step"] * UI / 2)


def test_budget_lines_of_the_synthetic_record(char, margin):
    synthetic = synthetic_module()
    lines = margin.lines
    # a 1.5 ps sine of INL a quadrant adds up to 1.5 ps * 2 pi / 64 to a step
    assert lines["pi_step"] * UI / 2 == pytest.approx(STEP + 1.5e-12 * 2 * np.pi / 64, abs=0.05e-12)
    # pad_to_ref - replica = 60 ps (cml - cmos), 0.0007 / C of 60 ps from -20 to 105 C
    assert lines["replica_drift"] * UI == pytest.approx(60e-12 * 0.0007 * 125, rel=1e-3)
    # 5 ps of CMOS aperture mismatch, largest at 105 C and -5 %
    scale = (1 + synthetic.CMOS_TEMPCO * 80) * (1 + synthetic.CMOS_SUPPLY * 0.05)
    assert lines["aperture_mismatch"] * UI == pytest.approx(5e-12 * scale, rel=1e-6)
    assert lines["spacing_error"] * UI == pytest.approx(abs(float(model.sensor_spacing(char.sensor_rx,
                                                                                          margin.codes.dcc_rx))))


def supply_step_expected(synthetic, cmos_supply, code):
    """Jump of the decision instant at the code in use, then the re-tracked instant's move, for each sign."""
    corner = synthetic.ClockPath(25.0, 1.2, cmos_supply=cmos_supply)
    result = []
    for supply in (1.05, 0.95):
        path = synthetic.ClockPath(25.0, 1.2 * supply, cmos_supply=cmos_supply)

        def decision(clock):
            return clock.pad_to_sclk(code) + synthetic.SLICER_APERTURE * clock.cmos

        def null(clock):
            return (clock.pad_to_ref() - clock.replica()
                    + (synthetic.SLICER_APERTURE - synthetic.DETECTOR_APERTURE) * clock.cmos)

        result.append((decision(path) - decision(corner), null(path) - null(corner)))
    return result


def test_supply_step_line_is_the_jump_and_the_retrack(margin):
    # +5 %: the instant jumps 43 ps early at the code in use, and the loop brings it back to
    # 7 ps late of where it was; peak to peak that and one step of dither
    synthetic = synthetic_module()
    for jump, retrack in supply_step_expected(synthetic, synthetic.CMOS_SUPPLY, margin.codes.pi):
        assert abs(jump) > 40e-12 and jump * retrack < 0
        assert margin.lines["supply_step"] * UI == pytest.approx(abs(jump) + abs(retrack) + STEP, abs=STEP)


def test_supply_step_line_doubles_with_the_cmos_supply_coefficient(margin):
    synthetic = synthetic_module()
    steeper = synthetic.synthetic(cmos_supply=2 * synthetic.CMOS_SUPPLY)
    doubled = model.read_margin(steeper, model.ideal_codes(steeper))
    jump, retrack = supply_step_expected(synthetic, 2 * synthetic.CMOS_SUPPLY, doubled.codes.pi)[0]
    assert doubled.lines["supply_step"] * UI == pytest.approx(abs(jump) + abs(retrack) + STEP, abs=STEP)
    assert 1.8 < doubled.lines["supply_step"] / margin.lines["supply_step"] < 2.1
    assert doubled.margin_ui < margin.margin_ui - 0.07


@pytest.mark.parametrize("supply, name", [(1.26, "+5%"), (1.14, "-5%")])
def test_worse_supply_step_is_taken_in_either_order(char, codes, margin, supply, name):
    # 20 ps more move on one side of the step only
    extra = -20e-12 if supply > 1.2 else 20e-12
    skewed = replace(char, clock=[replace(p, pad_to_sclk=p.pad_to_sclk + extra) if p.vdd == supply else p
                                  for p in char.clock])
    result = model.read_margin(skewed, codes)
    assert f"{name} supply" in result.worst_run
    assert result.lines["supply_step"] * UI == pytest.approx(margin.lines["supply_step"] * UI + 20e-12, abs=STEP)
    assert result.margin_ui == pytest.approx(margin.margin_ui - 20e-12 / UI, abs=1.5 * STEP / UI)


@pytest.mark.parametrize("index, mismatch", [(0, 20e-12), (-1, 20e-12), (0, -20e-12), (-1, -20e-12)])
def test_aperture_mismatch_takes_the_largest_either_way(char, index, mismatch):
    apertures = [replace(a, detector=a.slicer) for a in char.apertures]
    apertures[index] = replace(apertures[index], detector=apertures[index].slicer + mismatch)
    record = replace(char, apertures=apertures)
    result = model.read_margin(record, model.ideal_codes(record))
    assert result.lines["aperture_mismatch"] * UI == pytest.approx(20e-12, abs=1e-16)


def test_interpolator_step_near_the_lock_counts_and_one_far_off_does_not(char, codes, margin):
    def with_step(code):
        phase = list(char.phase)
        for k in range(code + 1, 256):
            phase[k] += 3e-12
        return replace(char, phase=phase)

    near = model.read_margin(with_step(codes.pi + 2), codes)
    far = model.read_margin(with_step(codes.pi + 100), codes)
    assert near.lines["pi_step"] * UI / 2 == pytest.approx(STEP + 3e-12, abs=0.5e-12)
    assert near.margin_ui < margin.margin_ui - 2 * 3e-12 / UI + 0.001
    assert far.lines["pi_step"] == pytest.approx(margin.lines["pi_step"], abs=1e-9)


@pytest.mark.parametrize("lock", [0, 255])
def test_wrap_during_tracking_leaves_the_margin_unchanged(char, codes, margin, lock):
    turned = rotated(char, (codes.pi - lock) % 256)
    result = model.read_margin(turned, replace(codes, pi=lock))
    low, high = result.code_range
    assert low < 0 <= high if lock == 0 else low <= 255 < high
    assert result.margin_ui == pytest.approx(margin.margin_ui, abs=1e-9)
    assert result.lines == pytest.approx(margin.lines, abs=1e-9)
    assert result.worst_run == margin.worst_run


def test_margin_falls_as_replica_drift_grows(margins):
    for sign in (-1, 1):
        loss = margins[0].margin_ui - margins[sign].margin_ui
        assert 0.5 * 25e-12 / UI < loss < 1.5 * 25e-12 / UI
        assert margins[sign].lines["replica_drift"] > margins[0].lines["replica_drift"]
    assert margins[1].lines["replica_drift"] * UI == pytest.approx(25e-12, abs=0.5e-12)


def test_drift_sign_swaps_setup_and_hold(margins):
    def loss(sign, key):
        return min(s[key] for s in margins[0].slicers) - min(s[key] for s in margins[sign].slicers)

    # Drift runs from the corner at 25 C, 16 ps to 105 C and 9 ps to -20 C. A replica slowing
    # with temperature moves the null early when hot, which costs setup more than hold.
    assert loss(1, "setup_s") == pytest.approx(0.2e-12 * 80, abs=3e-12)
    assert loss(1, "hold_s") == pytest.approx(0.2e-12 * 45, abs=3e-12)
    assert loss(-1, "hold_s") == pytest.approx(loss(1, "setup_s"), abs=2e-12)
    assert loss(-1, "setup_s") == pytest.approx(loss(1, "hold_s"), abs=2e-12)


@pytest.mark.parametrize("narrow", ["vref_even", "vref_odd"])
def test_margin_takes_the_worse_slicer_in_either_order(char, codes, narrow):
    skewed = replace(codes, **{narrow: getattr(codes, narrow) + 25})
    margin = model.read_margin(char, skewed)
    by_name = {slicer["name"]: slicer["margin_ui"] for slicer in margin.slicers}
    worse = narrow.split("_")[1]
    assert by_name[worse] < min(by_name.values()) + 1e-12
    assert by_name[worse] < max(by_name.values()) - 0.02
    assert margin.margin_ui == pytest.approx(by_name[worse])


def test_sampling_outside_the_eye_fails(char):
    # a detector 0.4 UI slower than the slicer locks the slicers 0.4 UI early
    late = replace(char, apertures=[replace(a, detector=a.detector + 0.4 * UI) for a in char.apertures])
    assert model.read_margin(late).margin_ui < 0


def test_code_off_the_lock_fails(char, codes):
    with pytest.raises(ValueError, match="transition"):
        model.read_margin(char, replace(codes, pi=(codes.pi + 60) % 256))


def test_margin_run_is_fast(char, codes):
    started = time.process_time()
    model.read_margin(char, codes)
    assert time.process_time() - started < 5


def test_figures(char):
    values = model.figures(char)
    assert set(values) == {"read_margin_ui", "read_eye_height_mv", "read_eye_width_ui"}
    assert 250 < values["read_eye_height_mv"] < 400
    assert 0.7 < values["read_eye_width_ui"] < 0.9
    assert 0.3 < values["read_margin_ui"] < values["read_eye_width_ui"]


# LANE COMPARISON
def test_lane_eye_of_the_synthetic_record(char, codes):
    values = model.lane_eye(char, codes)
    assert 250 < values["read_eye_height_mv"] < 500
    assert 0.7 < values["read_eye_width_ui"] <= 1.0


@pytest.mark.parametrize("model_value, transistor_value, expected", [(120, 100, 20.0), (80, 100, 20.0),
                                                                     (0.7, 0.84, 100 * 0.14 / 0.84)])
def test_error_is_relative_to_the_transistors(model_value, transistor_value, expected):
    assert model.error_pct(model_value, transistor_value) == pytest.approx(expected)


@pytest.mark.parametrize("transistor_value", [0.0, float("nan")])
def test_error_against_a_missing_figure_fails(transistor_value):
    with pytest.raises(ValueError):
        model.error_pct(1.0, transistor_value)


@pytest.mark.parametrize("narrow", ["vref_even", "vref_odd"])
def test_figures_take_the_narrower_slicer_in_either_order(char, codes, narrow):
    eye = model.peak_eye(char)
    dac = np.asarray(char.dac)
    skewed = replace(codes, **{narrow: getattr(codes, narrow) + 25})
    phases = model.slicer_phases(model.ClockModel(char), char, skewed)
    index = 0 if narrow == "vref_even" else 1
    narrower = eye.width(dac[getattr(skewed, narrow)], phases[index]) / UI
    values = model.figures(char, skewed)
    assert values["read_eye_width_ui"] == pytest.approx(narrower)
    assert values["read_eye_width_ui"] < model.figures(char, codes)["read_eye_width_ui"] - 0.05
    lane = model.lane_eye(char, skewed)
    assert lane["read_eye_width_ui"] < model.lane_eye(char, codes)["read_eye_width_ui"] - 0.05


def test_command_line_fails_on_a_missing_record(tmp_path, capsys):
    assert model.main([str(tmp_path / "none.json")]) == 1
    assert "model failed" in capsys.readouterr().err


def test_command_line_prints_the_figures(capsys):
    assert model.main([str(RECORD)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert {"read_margin_ui", "read_eye_height_mv", "read_eye_width_ui"} <= set(printed)


def test_write_eye_of_a_trapezoid(char):
    trapezoid_char = replace(char, write_pulse=trapezoid(amplitude=0.4, tail=0.05))
    height, width = model.write_eye(trapezoid_char)
    assert height == pytest.approx(0.35, abs=1e-6)
    # at the centre level, 0.975 V, each edge crosses 6.25 ps past its mid-point
    assert width == pytest.approx(UI - 12.5e-12, abs=1e-12)


def test_walked_codes_must_hold_every_code_the_loop_visits(char, codes, margin):
    low, high = margin.code_range
    inside = model.read_margin(replace(char, walked=[(low - 1) % 256, high - low + 2]), codes)
    assert inside.margin_ui == pytest.approx(margin.margin_ui, abs=1e-12)
    with pytest.raises(ValueError, match="outside the walked codes"):
        model.read_margin(replace(char, walked=[low % 256, high - low + 1]), codes)
    with pytest.raises(ValueError, match="outside the walked codes"):
        model.read_margin(replace(char, walked=[(low - 1) % 256, high - low + 1]), codes)


@pytest.mark.parametrize("walked", [[0], [256, 10], [3, 0], [3.5, 10], "0 128"])
def test_garbled_walked_codes_fail(char, walked):
    with pytest.raises(ValueError, match="walked"):
        model.check(replace(char, walked=walked))
