import shutil
from pathlib import Path

import numpy as np
import pytest

from nowdq import characterise as ch
from nowdq import measure

PERIOD = 1e-9
CASES = Path(__file__).parent / "cases"


def clock_edges(count, delay=0.0, period=PERIOD, start=1e-9):
    return start + delay + period * np.arange(count)


# THRESHOLD FROM A RAMP OF DECISIONS

def ramp(threshold, count=41, span=4e-3, rising=True):
    levels = np.linspace(-span, span, count)
    decisions = (levels > threshold) if rising else (levels < threshold)
    return levels, decisions.astype(int)


@pytest.mark.parametrize("threshold", [1.3e-3, -2.1e-3])
def test_threshold_of_a_rising_ramp(threshold):
    levels, decisions = ramp(threshold)
    found, up = ch.threshold_from_ramp(levels, decisions)
    assert up
    assert found == pytest.approx(threshold, abs=0.1e-3)


def test_threshold_of_a_falling_decision_keeps_its_sign():
    levels, decisions = ramp(1.3e-3, rising=False)
    found, up = ch.threshold_from_ramp(levels, decisions)
    assert not up
    assert found == pytest.approx(1.3e-3, abs=0.1e-3)


def test_threshold_does_not_depend_on_the_order_of_the_decisions():
    levels, decisions = ramp(0.7e-3)
    forward = ch.threshold_from_ramp(levels, decisions)
    backward = ch.threshold_from_ramp(levels[::-1], decisions[::-1])
    order = np.random.default_rng(3).permutation(len(levels))
    shuffled = ch.threshold_from_ramp(levels[order], decisions[order])
    assert forward == backward == shuffled


def test_threshold_tolerates_a_few_undecided_points_near_it():
    levels, decisions = ramp(0.0, count=81)
    decisions[39] = 1
    decisions[42] = 0
    found, up = ch.threshold_from_ramp(levels, decisions)
    assert up
    assert abs(found) < 0.2e-3


def test_threshold_allows_two_stray_decisions_in_a_short_ramp():
    levels, decisions = ramp(0.5e-3, count=18)
    decisions[8], decisions[10] = 1 - decisions[8], 1 - decisions[10]
    found, up = ch.threshold_from_ramp(levels, decisions)
    assert up and abs(found - 0.5e-3) < 0.6e-3
    decisions[2], decisions[15] = 1 - decisions[2], 1 - decisions[15]
    with pytest.raises(ValueError):
        ch.threshold_from_ramp(levels, decisions)


def test_stray_band_spans_the_disagreeing_decisions_in_both_senses():
    levels, decisions = ramp(0.0, count=17, span=8e-3)
    decisions[6] = 1  # at -2 mV
    decisions[10] = 0  # at +2 mV
    found, up = ch.threshold_from_ramp(levels, decisions, 0.25)
    assert ch.stray_band(levels, decisions, found, up) == pytest.approx((-2e-3, 2e-3))
    assert ch.stray_band(levels, 1 - decisions, found, not up) == pytest.approx((-2e-3, 2e-3))
    clean = ramp(0.0, count=17, span=8e-3)[1]
    assert ch.stray_band(levels, clean, 0.5e-3, True) == (0.5e-3, 0.5e-3)


@pytest.mark.parametrize("levels, decisions", [
    (np.linspace(-1, 1, 20), np.ones(20)),
    (np.linspace(-1, 1, 20), np.zeros(20)),
    (np.linspace(-1, 1, 20), np.random.default_rng(1).integers(0, 2, 20)),
    (np.append(np.linspace(-1, 1, 19), np.nan), np.arange(20) > 10),
    (np.linspace(-1, 1, 20), np.arange(19) > 10),
    (np.linspace(-1, 1, 20), np.where(np.arange(20) > 10, 2, 0)),
    (np.linspace(-1, 1, 3), np.array([0, 1, 1])),
])
def test_threshold_refuses_a_garbled_record(levels, decisions):
    with pytest.raises(ValueError):
        ch.threshold_from_ramp(levels, decisions)


# DELAY FROM CROSSINGS

def test_edge_delays_known_answer():
    reference = clock_edges(6)
    output = clock_edges(6, delay=123e-12)
    assert ch.edge_delays(reference, output, PERIOD) == pytest.approx(np.full(6, 123e-12), abs=1e-15)


def test_swapped_edges_give_the_complement_not_the_delay():
    reference = clock_edges(6)
    output = clock_edges(6, delay=123e-12)
    assert ch.edge_delays(output, reference, PERIOD) == pytest.approx(np.full(5, PERIOD - 123e-12), abs=1e-15)


def test_edge_delays_ignore_output_edges_before_the_first_reference_edge():
    reference = clock_edges(5)
    output = np.concatenate([[0.2e-9], clock_edges(5, delay=250e-12)])
    assert ch.edge_delays(reference, output, PERIOD) == pytest.approx(np.full(5, 250e-12), abs=1e-15)


def test_a_missing_output_edge_fails():
    reference = clock_edges(6)
    output = np.delete(clock_edges(6, delay=100e-12), 3)
    with pytest.raises(ValueError):
        ch.edge_delays(reference, output, PERIOD)


def test_an_unsteady_delay_fails():
    reference = clock_edges(7)
    segment = ch.Segment(0.0, 8e-9)
    steady = reference + 100e-12
    assert ch.segment_delay(reference, steady, segment, 100e-12) == pytest.approx(100e-12)
    unsteady = reference + np.array([100, 100, 100, 100, 100, 140, 100]) * 1e-12
    with pytest.raises(ch.SimulationError):
        ch.segment_delay(reference, unsteady, segment, 100e-12)


def test_segment_delay_takes_the_last_edges_after_a_creeping_start():
    reference = clock_edges(8)
    creeping = reference + np.array([100, 100, 160, 130, 110, 100, 100, 100]) * 1e-12
    assert ch.segment_delay(reference, creeping, ch.Segment(0.0, 9e-9), 100e-12) == pytest.approx(100e-12)


@pytest.mark.parametrize("reference, output", [([], clock_edges(3)), (clock_edges(3), []),
                                               (clock_edges(3), [np.nan, 2e-9, 3e-9])])
def test_delays_refuse_empty_or_garbled_edges(reference, output):
    with pytest.raises(ValueError):
        ch.edge_delays(reference, output, PERIOD)
    with pytest.raises(ValueError):
        ch.delays_before(reference, output, PERIOD)


def test_unwrap_to_the_predicted_period():
    assert ch.unwrap(0.3e-9, 2.2e-9, PERIOD) == pytest.approx(2.3e-9)
    assert ch.unwrap(0.9e-9, 0.05e-9, PERIOD) == pytest.approx(-0.1e-9)
    assert ch.unwrap(0.3e-9, 0.4e-9, PERIOD) == pytest.approx(0.3e-9)


def test_predict_follows_the_coarse_line_here():
    same = {(0, 0): 300e-12, (4, 0): 600e-12}
    assert ch.predict((8, 0), same, {}, 75e-12) == pytest.approx(900e-12)
    assert ch.predict((8, 31), {**same, (8, 0): 950e-12}, {}, 80e-12) == pytest.approx(950e-12 + 31 * 4e-12)
    assert ch.predict((4, 0), {(0, 0): 300e-12}, {}, 75e-12) == pytest.approx(600e-12)


def test_predict_shifts_a_guide_to_this_supply():
    guide = {(0, 0): 1000e-12, (8, 0): 1600e-12}
    assert ch.predict((8, 0), {(0, 0): 950e-12}, guide, 75e-12) == pytest.approx(1550e-12)
    assert ch.predict((0, 0), {}, guide, 75e-12) == pytest.approx(1000e-12)
    with pytest.raises(ch.SimulationError):
        ch.predict((8, 0), {}, {}, 75e-12)


def test_delays_before_known_answer_and_swap():
    reference = clock_edges(9)
    output = clock_edges(6, delay=1.3e-9)
    assert ch.delays_before(reference, output, PERIOD) == pytest.approx(np.full(6, 0.3e-9))
    assert ch.delays_before(output, reference[3:8], PERIOD) == pytest.approx(np.full(5, 0.7e-9))
    with pytest.raises(ValueError):
        ch.delays_before(np.delete(reference, 3), output, PERIOD)


def test_segment_delay_near_a_whole_period_does_not_wrap():
    segment = ch.Segment(10e-9, 6e-9)
    reference = np.arange(0, 20e-9, PERIOD)
    output = reference + np.tile([0.997e-9, 1.0035e-9], 10)
    assert ch.segment_delay(reference, output, segment, 1.0e-9) == pytest.approx(1.0e-9, abs=4e-12)


def test_segment_delay_measures_only_edges_launched_inside_the_segment():
    segment = ch.Segment(10e-9, 6e-9)
    reference = np.arange(0, 20e-9, PERIOD) + 0.05e-9
    # 1.4 ns before the segment, 1.6 ns inside it
    launched = reference + np.where(reference < segment.start, 1.4e-9, 1.6e-9)
    output = np.sort(launched)
    assert ch.segment_delay(reference, output, segment, 1.5e-9) == pytest.approx(1.6e-9)
    assert ch.segment_delay(reference, output, segment, 1.9e-9) == pytest.approx(1.6e-9)
    short = ch.Segment(10e-9, 2.5e-9)
    with pytest.raises(ch.SimulationError):
        ch.segment_delay(reference, output, short, 1.5e-9)


# SETTLING

def test_settled_index_of_an_exponential():
    k = np.arange(40)
    series = 20e-3 + 50e-3 * np.exp(-k / 2.4)
    index = ch.settled_index(series, 1e-3)
    # 50 mV * exp(-k / 2.4) < 1 mV from k = 9.4
    assert index == 10


def test_settled_index_finds_a_late_disturbance():
    series = np.full(30, 5e-3)
    series[3] = 9e-3
    series[20] = 2e-3
    assert ch.settled_index(series, 1e-3) == 21
    assert ch.settled_index(series[::-1], 1e-3) == 27


def test_a_record_that_ends_unsettled_fails():
    series = 50e-3 * np.exp(-np.arange(8) / 2.4)
    with pytest.raises(ValueError):
        ch.settled_index(series, 1e-3)


@pytest.mark.parametrize("series", [[1.0, 1.0, 1.0], [1.0, np.nan, 1.0, 1.0, 1.0]])
def test_settled_index_refuses_a_short_or_garbled_series(series):
    with pytest.raises(ValueError):
        ch.settled_index(series, 1e-3)


def test_step_time_constant_known_answer_both_signs():
    t = np.linspace(0, 60e-9, 601)
    for step in (20e-3, -20e-3):
        v = 0.6 + np.where(t > 1e-9, step * (1 - np.exp(-(t - 1e-9) / 300e-9)), 0.0)
        assert ch.step_time_constant(t, v, 1e-9, 0.6, step) == pytest.approx(300e-9, rel=1e-3)


def test_step_time_constant_refuses_no_response_or_the_wrong_way():
    t = np.linspace(0, 60e-9, 601)
    with pytest.raises(ValueError):
        ch.step_time_constant(t, np.full_like(t, 0.6), 1e-9, 0.6, 20e-3)
    falling = 0.6 - 20e-3 * (1 - np.exp(-t / 300e-9))
    with pytest.raises(ValueError):
        ch.step_time_constant(t, falling, 0.0, 0.6, 20e-3)


def test_decay_time_constant_of_the_coupling_kick():
    times = np.arange(20) * PERIOD
    values = np.where(np.arange(20) < 2, [5e-3, 40e-3] + [0] * 18, -55e-3 * np.exp(-(times - 2e-9) / 2.4e-9))
    assert ch.decay_time_constant(times, values, 1e-3) == pytest.approx(2.4e-9, rel=1e-3)


def test_decay_time_constant_refuses_growth_or_too_few_points():
    times = np.arange(10) * PERIOD
    with pytest.raises(ValueError):
        ch.decay_time_constant(times, 1e-3 * np.exp(times / 2e-9), 1e-4)
    with pytest.raises(ValueError):
        ch.decay_time_constant(times, np.where(times < 2e-9, 5e-3, 0.0), 1e-3)


# PERIODS

def square(t, duty, period=PERIOD, delay=0.1e-9, low=-0.3, high=0.3):
    phase = ((t - delay) % period) / period
    return np.where(phase < duty, high, low)


def test_period_means_of_a_square_wave():
    t = np.linspace(0, 6e-9, 60001)
    v = square(t, 0.3)
    edges = 0.1e-9 + PERIOD * np.arange(6)
    means = ch.period_means(t, v, edges)
    assert means == pytest.approx(np.full(5, 0.3 * 0.3 - 0.7 * 0.3), abs=2e-3)


def test_half_periods_and_their_swap():
    t = np.linspace(0, 6e-9, 60001)
    for duty, high, low in ((0.52, 520e-12, 480e-12), (0.48, 480e-12, 520e-12)):
        rising, falling = measure.crossings(t, square(t, duty), 0.0)
        measured = ch.half_periods(rising, falling)
        assert measured == pytest.approx((high, low), abs=0.5e-12)


def test_half_periods_need_a_whole_half_period():
    with pytest.raises(ValueError):
        ch.half_periods([1e-9], [])


def test_uniform_grid_stays_inside_the_record():
    t = np.linspace(0, 1e-9, 11)
    assert ch.uniform(t, 2 * t, 0.1e-9, 0.1e-9, 5) == pytest.approx(2 * (0.1e-9 + 0.1e-9 * np.arange(5)))
    with pytest.raises(ValueError):
        ch.uniform(t, t, 0.5e-9, 0.1e-9, 10)


# DECK PIECES

def test_instances_follow_the_subcircuit_ports():
    for level in ("rx_clock", "tx_path"):
        ports = ch.ports(level)
        line = " ".join(ch.instance("xdut", level, {"vss": "0"})).replace("+ ", "")
        words = line.split()
        assert words[0] == "xdut" and words[-1] == level
        assert len(words) == len(ports) + 2
        assert "vss" not in words and "0" in words


def test_slicer_sweeps_start_with_a_clear_lead_in_and_run_both_ways():
    up, down = ch.step_cycles(0.5, "up"), ch.step_cycles(0.5, "down")
    assert up[0] == ch.LEADS[1] < -100e-12 and down[0] == ch.LEADS[0] > 300e-12
    assert up[1:] == pytest.approx(list(ch.sweep(0.5)))
    assert down[1:] == pytest.approx(list(ch.sweep(0.5))[::-1])


def test_clock_schedule_is_contiguous_and_settles_after_each_supply_step():
    schedule = ch.clock_schedule([1.0, 1.05, 0.95], True, lambda coarse, fine: 1e-9 + coarse * 0.1e-9)
    for before, after in zip(schedule[:-1], schedule[1:]):
        assert after.start == pytest.approx(before.start + before.length)
    assert [s.dcc for s in schedule if s.role in ("warm", "dcc")] == [64, 0, 127]
    assert [(s.coarse, s.fine) for s in schedule if s.role == "code" and s.supply == 1.0] == list(ch.NOMINAL_CODES)
    # a segment outlasts its code's delay plus three periods, and a supply step adds its settling
    for before, segment in zip(schedule[:-1], schedule[1:]):
        wanted = 1e-9 + segment.coarse * 0.1e-9 + 3 * PERIOD
        if segment.supply != before.supply:
            wanted += ch.SUPPLY_SETTLE
        assert segment.length > wanted


# RECORDED CASES

@pytest.mark.parametrize("corner", ["typical", "slow", "fast"])
def test_recorded_case_reads_back(corner):
    path = CASES / f"char_{corner}.json"
    if not path.exists():
        pytest.fail(f"missing {path}; make char-cases")
    record = ch.Characterisation.from_json(path)
    assert record.corner == corner
    assert record.notes["generated_by"].startswith("python3 -m nowdq.characterise")
    assert len(record.dac) == 128 and np.all(np.diff(record.dac) > 0)
    for pulse in (record.read_pulse, record.write_pulse):
        t, v = pulse.samples()
        assert 2e-12 <= pulse.dt <= 5e-12 and t[-1] >= 19 * record.ui
        assert v.min() < pulse.idle - 0.1
    assert record.sensor_tx.codes == [0, 64, 127]
    assert record.sensor_tx.difference[0] < record.sensor_tx.difference[2]
    temps = {point.temp for point in record.clock}
    vdds = {point.vdd for point in record.clock}
    assert {-20.0, 105.0} <= temps and len(vdds) == 3
    # every temperature and supply holds two coarse and two fine codes at least
    for temp in temps:
        for vdd in vdds:
            codes = {(p.coarse, p.fine) for p in record.clock if p.temp == temp and p.vdd == vdd}
            assert len({c for c, _ in codes}) >= 2 and len({f for _, f in codes}) >= 2
    assert all(0 < p.pad_to_cko < p.pad_to_sclk for p in record.clock)


# ONE TINY DECK

def test_filter_time_constant_on_the_cell(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    if not (ch.ROOT / "build" / "cells" / "duty_sense.spice").exists():
        pytest.fail("missing netlists; make netlists")
    run = ch.Run(tmp_path, "typical")
    tau = ch.filter_tau(run)
    # rhigh of 200 squares into about 1 pF of cap_cmim
    assert 150e-9 < tau < 600e-9
