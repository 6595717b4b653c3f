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


def test_delays_before_known_answer_and_swap():
    reference = clock_edges(9)
    output = clock_edges(6, delay=1.3e-9)
    assert ch.delays_before(reference, output, PERIOD) == pytest.approx(np.full(6, 0.3e-9))
    assert ch.delays_before(output, reference[3:8], PERIOD) == pytest.approx(np.full(5, 0.7e-9))
    with pytest.raises(ValueError):
        ch.delays_before(np.delete(reference, 3), output, PERIOD)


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


# EDGES WITH A BAND

def sine(t, period=PERIOD, delay=0.0, amplitude=0.3):
    return amplitude * np.sin(2 * np.pi * (t - delay) / period)


def test_banded_edges_of_a_sine_known_answer():
    t = np.linspace(0, 5e-9, 20001)
    rising, falling = ch.rising_edges(t, sine(t, delay=0.1e-9), 0.0, 0.05)
    assert rising == pytest.approx(0.1e-9 + PERIOD * np.arange(5), abs=0.2e-12)
    assert falling == pytest.approx(0.6e-9 + PERIOD * np.arange(0, 5), abs=0.2e-12)


def test_banded_edges_ignore_a_wobble_inside_the_band():
    t = np.linspace(0, 5e-9, 20001)
    v = np.where(t < 1.5e-9, 1e-3 * np.sin(2 * np.pi * t / 37e-12), sine(t))
    rising, falling = ch.rising_edges(t, v, 0.0, 0.05)
    assert measure.crossings(t, v, 0.0)[0].size > 20
    assert rising == pytest.approx(PERIOD * np.arange(2, 5), abs=0.2e-12)
    # a runt that turns back inside the band is no edge either
    runt = sine(t)
    runt[(t > 3.3e-9) & (t < 3.45e-9)] = 0.02
    assert len(ch.rising_edges(t, runt, 0.0, 0.05)[0]) == len(ch.rising_edges(t, sine(t), 0.0, 0.05)[0])


def test_banded_edges_follow_the_level_and_keep_the_sign():
    t = np.linspace(0, 3e-9, 12001)
    rising, falling = ch.rising_edges(t, 0.6 + sine(t), 0.6, 0.05)
    swapped_rising, swapped_falling = ch.rising_edges(t, 0.6 - sine(t), 0.6, 0.05)
    assert rising == pytest.approx(swapped_falling) and falling == pytest.approx(swapped_rising)
    assert rising[0] == pytest.approx(1e-9, abs=0.2e-12)


@pytest.mark.parametrize("t, v, band", [
    (np.linspace(0, 1e-9, 11), np.append(np.zeros(10), np.nan), 0.05),
    (np.linspace(0, 1e-9, 11), np.zeros(10), 0.05),
    (np.linspace(0, 1e-9, 11), np.zeros(11), 0.0),
])
def test_banded_edges_refuse_a_garbled_wave(t, v, band):
    with pytest.raises(ValueError):
        ch.rising_edges(t, v, 0.0, band)


# A DELAY TRACED STAGE BY STAGE

def test_traced_delay_adds_the_stages_past_a_period():
    pad = clock_edges(8)
    stages = [pad, pad + 40e-12, pad + 40e-12 + 800e-12, pad + 40e-12 + 800e-12 + 300e-12]
    sclk = stages[-1][5]
    assert ch.traced_delay(stages, sclk) == pytest.approx(1140e-12, abs=1e-15)
    # the same output against its input alone sees the delay less a period
    assert ch.traced_delay([pad, stages[-1]], sclk) == pytest.approx(140e-12, abs=1e-15)


def test_traced_delay_fails_without_an_earlier_stage_edge():
    pad = clock_edges(3, start=5e-9)
    with pytest.raises(ValueError):
        ch.traced_delay([pad, pad + 0.1e-9], 4e-9)
    with pytest.raises(ValueError):
        ch.traced_delay([np.array([np.nan, 1e-9]), pad], 6e-9)


def synthetic_clock(count=12, pad_to_b=40e-12, b_to_i=700e-12, i_to_p=300e-12, p_to_sclk=250e-12,
                    pad_to_ref=130e-12, replica=140e-12):
    pad = clock_edges(count)
    edges = {"pad": pad, "b": pad + pad_to_b, "i": pad + pad_to_b + b_to_i,
             "p": pad + pad_to_b + b_to_i + i_to_p, "ref": pad + pad_to_ref}
    edges["sclk"] = edges["p"] + p_to_sclk
    edges["rep"] = edges["sclk"] + replica
    return edges


def test_edge_record_and_stages_of_a_known_chain():
    edges = synthetic_clock()
    sclk = ch.sclk_after(edges, edges["p"][5])
    assert sclk == pytest.approx(edges["sclk"][5])
    record = ch.edge_record(edges, sclk, 1.3e-9)
    assert record == pytest.approx((1290e-12, 130e-12, 140e-12), abs=1e-15)
    # a prediction a period off moves only pad_to_sclk, by the period
    assert ch.edge_record(edges, sclk, 0.3e-9)[0] == pytest.approx(290e-12, abs=1e-15)
    stages = ch.stage_delays(edges, sclk)
    assert stages == {"p_to_sclk": pytest.approx(250.0), "i_to_p": pytest.approx(300.0),
                      "b_to_i": pytest.approx(700.0), "pad_to_b": pytest.approx(40.0)}


def test_edge_record_fails_without_a_replica_edge_or_an_sclk_edge():
    edges = synthetic_clock()
    sclk = edges["sclk"][5]
    edges["rep"] = edges["rep"][:5]
    with pytest.raises(ch.SimulationError):
        ch.edge_record(edges, sclk, 1.3e-9)
    edges = synthetic_clock()
    edges["sclk"] = np.delete(edges["sclk"], 5)
    with pytest.raises(ch.SimulationError):
        ch.sclk_after(edges, edges["p"][5])


# PHASE OVER A TURN

def test_clock_flight_of_a_known_delay():
    sources = ch.CLOCK_START - PERIOD / 4 + PERIOD * np.arange(4, 12)
    assert ch.clock_flight(sources + 429e-12) == pytest.approx(429e-12, abs=1e-15)
    # a later source edge shortens the flight by as much
    assert ch.clock_flight(sources + 80e-12, start=ch.CLOCK_START + 50e-12) == pytest.approx(30e-12, abs=1e-15)


def test_clock_flight_fails_on_a_spread_or_too_few_edges():
    sources = ch.CLOCK_START - PERIOD / 4 + PERIOD * np.arange(4, 12)
    spread = sources + 429e-12
    spread[3] += 10e-12
    with pytest.raises(ch.SimulationError, match="spreads"):
        ch.clock_flight(spread)
    with pytest.raises(ch.SimulationError):
        ch.clock_flight(sources[:1] + 429e-12)


def test_unwrap_turn_follows_a_curve_through_its_wrap():
    codes = np.arange(1, 257)
    true = 1.2e-9 + codes * PERIOD / 256 + 10e-12 * np.sin(2 * np.pi * codes / 64)
    found = ch.unwrap_turn(true % PERIOD, 1.2e-9 + PERIOD / 256, PERIOD)
    assert found == pytest.approx(true, abs=1e-15)
    assert found[-1] - found[0] > PERIOD / 2


def test_unwrap_turn_fails_on_a_miscounted_edge():
    codes = np.arange(1, 40)
    true = 0.4e-9 + codes * PERIOD / 256
    true[20] += 0.3e-9
    with pytest.raises(ValueError):
        ch.unwrap_turn(true % PERIOD, 0.4e-9 + PERIOD / 256, PERIOD)


@pytest.mark.parametrize("delays, start", [([], 0.0), ([1e-10, np.nan], 0.0), ([1e-10], np.inf)])
def test_unwrap_turn_refuses_garbled_input(delays, start):
    with pytest.raises(ValueError):
        ch.unwrap_turn(delays, start, PERIOD)


# WORST INSTANT AND STEADY VALUE

@pytest.mark.parametrize("values, worst", [([5.0, 21.0, -12.0, 9.0], 21.0), ([5.0, -12.0, 21.0, 9.0], 21.0),
                                           ([-3.0, -25.0, 10.0], -25.0), ([10.0, -25.0, -3.0], -25.0)])
def test_farthest_keeps_the_sign_in_either_order(values, worst):
    assert ch.farthest(np.array(values) * 1e-12, 0.0) == pytest.approx(worst * 1e-12)
    assert ch.farthest(np.array(values[::-1]) * 1e-12, 0.0) == pytest.approx(worst * 1e-12)


def test_farthest_is_taken_from_the_reference():
    assert ch.farthest([880e-12, 910e-12, 877e-12], 889e-12) == pytest.approx(910e-12)
    assert ch.farthest([880e-12, 910e-12, 860e-12], 889e-12) == pytest.approx(860e-12)


@pytest.mark.parametrize("values", [[], [1e-12, np.nan]])
def test_farthest_refuses_empty_or_garbled_values(values):
    with pytest.raises(ValueError):
        ch.farthest(values, 0.0)


def test_steady_takes_the_last_values_and_checks_them():
    assert ch.steady([900e-12, 880e-12, 888e-12, 889e-12], 2e-12) == pytest.approx(888.5e-12)
    with pytest.raises(ValueError):
        ch.steady([888e-12, 893e-12], 2e-12)
    with pytest.raises(ValueError):
        ch.steady([888e-12], 2e-12)
    with pytest.raises(ValueError):
        ch.steady([888e-12, np.nan], 2e-12)


# WALK SCHEDULE

@pytest.mark.parametrize("first", [0, 64, 192])
def test_walk_changes_keep_their_place_after_the_crossing(first):
    crossing = 0.48e-9
    schedule = ch.walk_schedule(crossing, first)
    assert [s.code for s in schedule] == [(first + k) % 256 for k in range(65)]
    for before, after in zip(schedule[:-1], schedule[1:]):
        assert after.start == pytest.approx(before.start + before.length)
    assert schedule[0].length >= ch.WARM_UP
    # a crossing moving a nominal step a code stays CHANGE_AFTER ahead of every change
    for k, segment in enumerate(schedule[1:]):
        moved = crossing + k * PERIOD / 256
        assert (segment.start - moved) % PERIOD == pytest.approx(ch.CHANGE_AFTER, abs=1e-13)
    lengths = {s.code: s.length for s in schedule[1:]}
    assert lengths[(first + 1) % 256] == pytest.approx(ch.PERIODS_PER_CODE * PERIOD + PERIOD / 256)
    held = [code for code, length in lengths.items() if length > (ch.PERIODS_PER_CODE + 0.5) * PERIOD]
    assert held == [(first + 32) % 256, (first + 64) % 256]


def test_walk_crossings_pick_the_settled_crossings_and_refuse_one_at_a_change():
    crossing = 0.48e-9
    schedule = ch.walk_schedule(crossing)[:6]
    # crossings through the warm-up, then one a period, a nominal step later at each change
    crossings = list(np.arange(crossing, schedule[1].start - ch.CHANGE_AFTER + 1e-12, PERIOD))
    for segment in schedule[1:]:
        first = crossings[-1] + PERIOD + PERIOD / 256
        crossings += [first + k * PERIOD for k in range(round(segment.length / PERIOD))]
    crossings = np.array(crossings)
    found = ch.walk_crossings(crossings, schedule)
    for segment, inside in zip(schedule[1:], found):
        assert len(inside) == round(segment.length / PERIOD)
        assert inside[0] - segment.start == pytest.approx(PERIOD + PERIOD / 256 - ch.CHANGE_AFTER, abs=1e-13)
    early = crossings.copy()
    early[np.searchsorted(early, schedule[2].start)] = schedule[2].start + 5e-12
    with pytest.raises(ch.SimulationError):
        ch.walk_crossings(early, schedule)
    with pytest.raises(ch.SimulationError):
        ch.walk_crossings(crossings[crossings < schedule[-1].start + ch.SETTLE_AFTER], schedule)


# SUPPLY STEPS

def test_points_schedule_steps_and_returns():
    schedule = ch.points_schedule(0.64e-9)
    assert [s.supply for s in schedule] == [1.0, 1.05, 1.0, 0.95]
    assert [s.label for s in schedule] == ["nominal", "step", "return", "step"]
    assert schedule[0].length >= ch.WARM_UP + 2 * PERIOD
    assert (schedule[1].start - 0.64e-9) % PERIOD == pytest.approx(ch.CHANGE_AFTER, abs=1e-13)
    for before, after in zip(schedule[:-1], schedule[1:]):
        assert after.start == pytest.approx(before.start + before.length)


def test_step_response_worst_first_and_settled():
    segment = ch.Segment(10e-9, 6e-9, supply=0.95, label="step")
    shifts = np.array([70.0, 95.0, 76.0, 78.0, 77.0]) * 1e-12
    nominal = 812e-12
    records = [(nominal + x, 160e-12, 200e-12 + x / 5) for x in shifts]
    launches = [10.2e-9 + k * PERIOD for k in range(5)]
    # an edge launched before the step does not count
    found = ch.step_response([(nominal, 160e-12, 200e-12)] + records, [9.5e-9] + launches, segment, nominal)
    assert found["worst"] - nominal == pytest.approx(95e-12)
    assert found["first"] - nominal == pytest.approx(70e-12)
    assert found["settled"] - nominal == pytest.approx(77.5e-12)
    assert found["last_spread"] == pytest.approx(1e-12)
    with pytest.raises(ch.SimulationError):
        ch.step_response(records[:2], launches[:2], segment, nominal)


# APERTURE SWEEPS

def test_aperture_cycles_lead_in_and_both_ways():
    offsets = ch.aperture_sweep(40e-12, 9e-12)
    assert offsets == pytest.approx(np.array([31, 34, 37, 40, 43, 46, 49]) * 1e-12)
    up, down = ch.aperture_cycles(offsets, "up", 250e-12), ch.aperture_cycles(offsets, "down", 250e-12)
    assert up[0] == pytest.approx(-219e-12) and up[1:] == pytest.approx(list(offsets))
    assert down[0] == pytest.approx(299e-12) and down[1:] == pytest.approx(list(offsets[::-1]))


# BREAKPOINT STOP
def stopping_run(tmp_path, messages):
    run = ch.Run(tmp_path, "typical")
    stops = []

    def simulate(deck, name, lines, control):
        stops.append(float(control[1].split()[4]))
        if messages:
            raise ch.SimulationError(messages.pop(0))
        (Path(deck.folder) / f"{name}.txt").write_text(" time v(a)\n 0 0\n 1e-9 1\n")

    run.simulate = simulate
    return run, stops


class Folder:
    def __init__(self, path):
        self.folder = path


def test_a_breakpoint_stop_is_repeated_once_with_a_shorter_step(tmp_path):
    message = "deck.sp: ngspice exit 1: doAnalyses: TRAN:  Timestep too small; time = 4.408e-08, timestep = 9.375e-24"
    run, stops = stopping_run(tmp_path, [message])
    wave = run.transient(Folder(tmp_path), "walk", [], 50e-9, ["v(a)"], maximum=7.5e-12)
    assert stops == pytest.approx([7.5e-12, 7.425e-12])
    assert run.repeated == ["walk"] and wave["v(a)"][-1] == 1


@pytest.mark.parametrize("messages", [
    ["Timestep too small; time = 4.408e-08, timestep = 1e-15"],  # a real convergence stop
    ["Timestep too small; time = 1e-8, timestep = 1e-23"] * 2,  # repeated once only
    ["ngspice exit 1: Error: no such vector"]])
def test_other_stops_fail(tmp_path, messages):
    run, _ = stopping_run(tmp_path, list(messages))
    with pytest.raises(ch.SimulationError):
        run.transient(Folder(tmp_path), "walk", [], 50e-9, ["v(a)"])


# WARM-UP
def test_warm_up_skips_crossings_before_sclk_runs():
    crossings = np.arange(4, 12) * PERIOD + 0.3e-9
    # two start-up edges, one missed period, then an edge 400 ps after every crossing
    sclk = np.concatenate([[2.0e-9, 4.5e-9], crossings[2:] + 0.4e-9])
    found = ch.warm_sclks({"sclk": sclk}, crossings)
    assert found == pytest.approx(crossings[2:] + 0.4e-9)


def test_warm_up_with_an_edge_missing_at_its_end_fails():
    crossings = np.arange(4, 12) * PERIOD + 0.3e-9
    sclk = np.delete(crossings + 0.4e-9, 6)
    with pytest.raises(ch.SimulationError, match="no sclk edge"):
        ch.warm_sclks({"sclk": sclk}, crossings)
    with pytest.raises(ch.SimulationError, match="fewer than 3"):
        ch.warm_sclks({"sclk": crossings[-2:] + 0.4e-9}, crossings[-2:])


# PHASE WINDOW
def test_first_null_lies_where_the_detector_meets_the_reference():
    start = {"pad_to_sclk": 1300e-12, "pad_to_ref": 100e-12, "replica": 120e-12}
    # 100 - 1300 - 120 - 60 = -1380 ps, which is 120 ps modulo half a period: 30.72 steps
    assert ch.first_null(start, 60e-12) == 31
    # a later detector moves the null to a lower code
    assert ch.first_null(start, 80e-12) == 26
    assert ch.first_null(start, 20e-12) == 41


def test_window_fill_keeps_the_window_and_runs_lines_to_it():
    start = {"pad_to_sclk": 1.0e-9}
    window = 1.5e-9 + np.arange(5) * 4e-12
    phase = ch.window_fill(start, window, 100)
    assert phase[0] == pytest.approx(1.0e-9)
    assert phase[100:105] == pytest.approx(window)
    # below: 0.5 ns over 100 codes, above: on to code 0 plus a period
    assert phase[50] == pytest.approx(1.25e-9)
    assert phase[255] == pytest.approx(window[-1] + (2.0e-9 - window[-1]) * 151 / 152)
    assert np.all(np.diff(phase) > 0)


def test_window_outside_the_turn_fails():
    with pytest.raises(ValueError, match="inside codes"):
        ch.window_fill({"pad_to_sclk": 1e-9}, np.full(40, 1.5e-9), 230)


def test_in_window_refuses_a_code_near_either_end():
    class Record:
        notes = {"phase_window": {"window": [40, 72]}}

    assert ch.in_window(Record, 43) and ch.in_window(Record, 69)
    assert not ch.in_window(Record, 42) and not ch.in_window(Record, 70)
    Record.notes = {}
    assert ch.in_window(Record, 200)


def test_cml_points_step_each_cycle_and_return_half_a_period_later():
    expected = 1e-9 + PERIOD * np.arange(3)
    points = ch.cml_points(expected, [0.0, 10e-12, 20e-12], 150e-12)
    levels = [level for _, level in points]
    assert levels[0] == -1 and max(levels) == 1
    times = np.array([t for t, _ in points])
    assert np.all(np.diff(times) > 0)
    middles = (times[1::2] + times[2::2]) / 2
    assert middles[0::2] == pytest.approx(expected + np.array([0.0, 10e-12, 20e-12]) - 150e-12)
    assert middles[1::2] == pytest.approx(expected + np.array([0.0, 10e-12, 20e-12]) - 150e-12 + PERIOD / 2)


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
    assert record.sensor_rx.codes == [0, 64, 127]
    period = 2 * record.ui
    assert len(record.phase) == 256
    steps = np.diff(np.append(record.phase, record.phase[0] + period))
    assert abs(steps.sum() - period) < 1e-15 and np.all(abs(steps) < period / 16)
    temps = {point.temp for point in record.clock}
    vdds = {point.vdd for point in record.clock}
    assert {-20.0, 105.0} <= temps and len(vdds) == 3
    for temp in temps:
        for vdd in vdds:
            codes = sorted(p.code for p in record.clock if p.temp == temp and p.vdd == vdd)
            assert codes == list(ch.POINT_CODES)
            assert any(a.temp == temp and a.vdd == vdd for a in record.apertures)
    assert all(0 < p.pad_to_ref < period and 0 < p.replica < period for p in record.clock)
    assert all(0 < a.slicer < period / 4 and abs(a.detector) < period / 4 for a in record.apertures)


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


# PHASE SPAN FOR THE MODEL
@pytest.mark.parametrize("centre, firsts", [(64, [0, 32, 64, 96]), (127, [64, 96, 128, 160]),
                                            (5, [192, 224, 0, 32]), (250, [192, 224, 0, 32]),
                                            (79, [0, 32, 64, 96]), (81, [32, 64, 96, 128])])
def test_span_holds_the_null_48_codes_from_either_end(centre, firsts):
    assert ch.span_firsts(centre) == firsts
    assert 48 <= (centre - firsts[0]) % 256 <= 128 - 48


def test_periodic_fill_keeps_known_codes_and_runs_lines_round_the_turn():
    nominal = 1e-9 / 256
    known = {code: 0.5e-9 + code * nominal + 1e-12 * (code % 3) for code in range(224, 257)}
    phase = ch.periodic_fill(known)
    assert phase[230] == pytest.approx(known[230])
    # 256 is code 0 one period on
    assert phase[0] == pytest.approx(known[256] - 1e-9)
    # between code 0 and code 224 the remainder is a straight line from 0.501 to 0.502 ns
    assert phase[112] - 112 * nominal == pytest.approx(0.5015e-9, abs=1e-16)
    assert np.all(np.diff(phase) > 0)


def test_periodic_fill_refuses_one_code_or_a_code_twice():
    with pytest.raises(ValueError, match="two known"):
        ch.periodic_fill({0: 1e-9})
    with pytest.raises(ValueError, match="same code"):
        ch.periodic_fill({0: 1e-9, 256: 2e-9, 100: 1.4e-9})
