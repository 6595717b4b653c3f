import copy
import importlib.util
import json
import time
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from nowdq import measure, model
from nowdq.characterise import Pulse

CASES = Path(__file__).resolve().parent / "cases" / "model"
RECORD = CASES / "typical.json"
UI = 500e-12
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
    return replace(char, read_pulse=pulse)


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


@pytest.mark.parametrize("field, value", [("dac", list(range(127))), ("ui", float("nan")), ("clock", [])])
def test_record_with_a_bad_field_fails(tmp_path, field, value):
    data = json.loads(RECORD.read_text())
    data[field] = value
    path = tmp_path / "bad.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        model.load(path)


def test_pulse_with_nan_fails(char):
    pulse = copy.deepcopy(char.read_pulse)
    pulse.v[100] = float("nan")
    with pytest.raises(ValueError):
        model.check(with_pulse(char, pulse))


def test_margin_needs_both_temperature_ends(char):
    corner_only = replace(char, clock=[p for p in char.clock if p.temp == char.temp])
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


def test_clock_arrival_is_half_a_ui_after_the_step_crossing(char):
    rectangular = with_pulse(char, trapezoid(delay=1e-9))
    assert model.clock_arrival(rectangular) == pytest.approx(1e-9 + UI / 2, abs=1e-12)
    later = with_pulse(char, trapezoid(delay=1.13e-9))
    assert model.clock_arrival(later) == pytest.approx(1.13e-9 + UI / 2, abs=1e-12)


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
    phases = plant.phases(codes.dll_coarse, codes.dll_fine)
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


# DLL AND SLICERS
def test_detector_flips_at_the_lock_code(char, codes):
    plant = model.Plant(char)
    below = plant.detector(codes.dll_coarse, codes.dll_fine - 1)
    at = plant.detector(codes.dll_coarse, codes.dll_fine)
    assert below != at


def test_lock_null_cancels_the_aperture(char, codes):
    """At lock the slicers sample at pad_to_cko - replica from the pad edge, whatever the aperture."""
    clock = model.ClockModel(char)
    terms = clock.at()[0]
    expected = terms[3] - terms[4]
    for aperture in (60e-12, 120e-12):
        shifted = replace(char, slicer=replace(char.slicer, aperture=aperture))
        locked = model.ideal_codes(shifted)
        even, _ = model.slicer_phases(clock, shifted, locked)
        assert abs(((even - expected + UI / 2) % UI) - UI / 2) <= terms[2]


def test_stuck_clock_gives_constant_outputs(char, codes):
    plant = model.Plant(char, clock_stuck=True)
    assert {plant.detector(codes.dll_coarse, f) for f in range(32)} == {False}
    bits = np.array(measure.prbs7(200))
    assert not plant.slicer_bits(bits, codes.vref_even, codes.vref_odd, codes.dll_coarse, codes.dll_fine).any()


def test_slicers_pass_prbs_at_the_ideal_codes_and_fail_off_the_eye(char, codes):
    plant = model.Plant(char, seed=3)
    bits = np.array(measure.prbs7(10000))
    parity = plant.lock_parity(codes.dll_coarse, codes.dll_fine)
    started = time.perf_counter()
    decided = plant.slicer_bits(bits, codes.vref_even, codes.vref_odd, codes.dll_coarse, codes.dll_fine, parity)
    assert time.perf_counter() - started < 0.1
    assert np.array_equal(decided, bits)
    # a reference near the top of the DAC reads the eye's upper half as zeros
    decided = plant.slicer_bits(bits, 127, codes.vref_odd, codes.dll_coarse, codes.dll_fine, parity)
    even = (np.arange(bits.size) + parity) % 2 == 0
    assert np.array_equal(decided[~even], bits[~even])
    assert np.count_nonzero(decided[even] != bits[even]) > 1000


def test_slicer_offset_shifts_the_decision(char, codes):
    bits = np.array(measure.prbs7(2000))
    dac = np.asarray(char.dac)
    eye = model.peak_eye(char)
    plant = model.Plant(char)
    even, _ = plant.phases(codes.dll_coarse, codes.dll_fine)
    # an offset that lifts the threshold above the worst 1 makes errors; the same offset negative does not
    lift = eye.upper[np.argmin(abs(eye.phases - even))] - dac[codes.vref_even] + 0.02
    worse = model.Plant(char, slicer_offsets=(lift, 0.0)).slicer_bits(
        bits, codes.vref_even, codes.vref_odd, codes.dll_coarse, codes.dll_fine)
    better = model.Plant(char, slicer_offsets=(-0.05, 0.0)).slicer_bits(
        bits, codes.vref_even, codes.vref_odd, codes.dll_coarse, codes.dll_fine)
    assert np.count_nonzero(worse != bits) > 0
    assert np.array_equal(better, bits)


def test_lock_parity_flips_with_one_ui_of_delay(char):
    plant = model.Plant(char)
    clock = model.ClockModel(char)
    unit = clock.at()[0][1]
    coarse = int(round(UI / unit))
    parities = {plant.lock_parity(0, 10), plant.lock_parity(coarse, 10)}
    assert abs(coarse * unit - UI) < 0.15 * UI
    assert parities == {0, 1}


def test_bad_codes_are_refused(char):
    plant = model.Plant(char)
    with pytest.raises(ValueError):
        plant.detector(32, 0)
    with pytest.raises(ValueError):
        plant.slicer_bits([1, 0, 2], 64, 64, 0, 0)
    with pytest.raises(ValueError):
        plant.sensor("xx", 64, 0, 0.0)


# READ MARGIN
def with_replica_drift(char, per_degree):
    """Replica that tracks the converter exactly, then drifts from it linearly in temperature."""
    points = [replace(p, replica=p.pad_to_cko + 5e-12 + per_degree * (p.temp - char.temp)) for p in char.clock]
    return replace(char, clock=points)


@pytest.fixture(scope="module")
def margins(char, codes):
    drift = 0.2e-12  # per C, 25 ps over the ramp
    return {sign: model.read_margin(with_replica_drift(char, sign * drift), codes) for sign in (-1, 0, 1)}


def test_margin_is_width_less_the_budget(margins):
    margin = margins[0]
    lines = margin.lines
    expected = lines["eye_width"] - lines["window"] - lines["jitter"] - lines["dll_step"] - lines["excursion"]
    assert margin.margin_ui == pytest.approx(expected, abs=0.01)
    assert lines["jitter"] == pytest.approx(2 * 7.03 * 3e-12 / UI)


def test_margin_falls_as_replica_drift_grows(margins):
    for sign in (-1, 1):
        loss = margins[0].margin_ui - margins[sign].margin_ui
        assert 0.5 * 25e-12 / UI < loss < 1.5 * 25e-12 / UI
        assert margins[sign].lines["replica_drift"] > margins[0].lines["replica_drift"]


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


def test_sampling_outside_the_eye_fails(char, codes):
    far = replace(codes, dll_fine=min(codes.dll_fine + 31, 31), dll_coarse=codes.dll_coarse + 3)
    assert model.read_margin(char, far).margin_ui < 0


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
