import math

import numpy as np
import pytest

from nowdq import measure

PS = 1e-12
NS = 1e-9
LOW, HIGH = 0.43, 1.2  # POD levels
SWING = HIGH - LOW
MID = 0.5 * (LOW + HIGH)


# WAVEFORM BUILDERS

def spice_grid(t, v, stop, seed=1, step=4 * PS):
    """Piecewise-linear vertices (t, v) sampled on a random ngspice-like time grid.

    The vertices themselves stay on the grid, so the interpolated record is exact.
    """
    rng = np.random.default_rng(seed)
    random_times = np.cumsum(rng.uniform(0.25, 1.0, int(2 * stop / step)) * step)
    grid = np.concatenate(([0.0], random_times[random_times < stop], [stop], t[(t > 0) & (t < stop)]))
    grid = np.unique(grid)
    return grid, np.interp(grid, t, v)


def square(period, duty, edge, low, high, stop, delay=0.0):
    """Trapezoid clock with linear edges, duty taken at mid level."""
    t, v = [], []
    for k in range(-2, int(stop / period) + 2):
        rise = delay + k * period
        fall = rise + duty * period
        t += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        v += [low, high, high, low]
    return spice_grid(np.array(t), np.array(v), stop)


def nrz(levels, boundaries, edge, rise_delay=0.0, lead=1 * NS):
    """NRZ record in which levels[k] holds between boundaries[k] and boundaries[k+1].

    Each change of level is a linear ramp of the given duration centred on its boundary,
    moved by rise_delay when it rises.
    """
    t, v = [boundaries[0] - lead], [levels[0]]
    for k in range(1, len(levels)):
        if levels[k] == levels[k - 1]:
            continue
        centre = boundaries[k] + (rise_delay if levels[k] > levels[k - 1] else 0.0)
        t += [centre - edge / 2, centre + edge / 2]
        v += [levels[k - 1], levels[k]]
    stop = boundaries[len(levels)] + lead
    t.append(stop)
    v.append(levels[-1])
    return spice_grid(np.array(t), np.array(v), stop)


def isi_levels(bits, isi):
    """A bit after a change of value settles isi short of its full level."""
    levels = []
    for k, bit in enumerate(bits):
        full = HIGH if bit else LOW
        changed = k > 0 and bits[k - 1] != bit
        levels.append(full - isi if changed and bit else full + isi if changed else full)
    return levels


# FUNDAMENTAL

def test_fundamental_of_square_wave_with_finite_edges():
    # Trapezoid = rectangle of width D T convolved with a box of width edge.
    period, duty, edge = 1 * NS, 0.45, 80 * PS
    t, v = square(period, duty, edge, LOW, HIGH, 20.3 * NS)
    expected = 4 / math.pi * SWING * math.sin(math.pi * duty) * np.sinc(edge / period)
    assert measure.fundamental_vpp(t, v, 1e9) == pytest.approx(expected, rel=1e-3)


def test_fundamental_of_square_wave_is_four_over_pi():
    t, v = square(1 * NS, 0.5, 2 * PS, 0.0, 1.0, 16 * NS)
    assert measure.fundamental_vpp(t, v, 1e9) == pytest.approx(4 / math.pi, rel=1e-4)


def test_fundamental_of_sine_is_its_vpp():
    rng = np.random.default_rng(2)
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(1, 4, 6000) * PS)))
    v = 0.6 + 0.25 * np.sin(2 * np.pi * 1e9 * t + 0.3) + 0.05 * np.sin(2 * np.pi * 3e9 * t)
    assert measure.fundamental_vpp(t, v, 1e9) == pytest.approx(0.5, rel=1e-3)


def test_fundamental_at_half_rate_clock():
    t, v = square(2 * NS, 0.5, 5 * PS, 0.0, 1.0, 20 * NS)
    assert measure.fundamental_vpp(t, v, 500e6) == pytest.approx(4 / math.pi, rel=1e-3)
    assert measure.fundamental_vpp(t, v, 1e9) < 1e-3  # no even harmonic at 50 %


def test_fundamental_drops_start_of_record():
    t, v = square(1 * NS, 0.5, 20 * PS, 0.0, 1.0, 10.3 * NS)
    clean = measure.fundamental_vpp(t, v, 1e9)
    v_start = np.where(t < 0.25 * NS, 5.0, v)
    assert measure.fundamental_vpp(t, v_start, 1e9) == pytest.approx(clean, rel=1e-9)


def test_fundamental_needs_two_periods():
    t, v = square(1 * NS, 0.5, 20 * PS, 0.0, 1.0, 2.0 * NS)
    assert measure.fundamental_vpp(t, v, 1e9) > 1.0
    t, v = square(1 * NS, 0.5, 20 * PS, 0.0, 1.0, 1.9 * NS)
    with pytest.raises(ValueError):
        measure.fundamental_vpp(t, v, 1e9)


# DUTY

def test_duty_of_square_wave():
    # Starts and ends mid-period, so partial periods must be dropped.
    t, v = square(1 * NS, 0.45, 80 * PS, LOW, HIGH, 10.7 * NS, delay=0.2 * NS)
    assert measure.duty_cycle(t, v, MID) == pytest.approx(0.45, abs=1e-6)
    t, v = square(1 * NS, 0.55, 80 * PS, LOW, HIGH, 10.7 * NS, delay=0.2 * NS)
    assert measure.duty_cycle(t, v, MID) == pytest.approx(0.55, abs=1e-6)


def test_duty_off_mid_threshold():
    # A quarter-swing threshold moves the rising crossing edge/4 earlier and the
    # falling crossing edge/4 later.
    period, edge = 1 * NS, 80 * PS
    t, v = square(period, 0.45, edge, LOW, HIGH, 10 * NS)
    expected = 0.45 + 0.5 * edge / period
    assert measure.duty_cycle(t, v, LOW + SWING / 4) == pytest.approx(expected, abs=1e-6)


def test_duty_from_mean_matches_duty():
    period, duty = 1 * NS, 0.45
    t, v = square(period, duty, 80 * PS, LOW, HIGH, 10 * NS)
    window = np.union1d(t[(t > 2 * NS) & (t < 7 * NS)], [2 * NS, 7 * NS])
    v_mean = np.trapezoid(np.interp(window, t, v), window) / (5 * period)
    assert measure.duty_from_mean(v_mean, LOW, HIGH) == pytest.approx(duty, abs=1e-6)
    with pytest.raises(ValueError):
        measure.duty_from_mean(0.5, 0.6, 0.6)


@pytest.mark.parametrize("glitch_level", [0.0, 1.0])
def test_duty_rejects_glitch_and_short_record(glitch_level):
    t, v = square(1 * NS, 0.5, 20 * PS, 0.0, 1.0, 5 * NS)
    glitch = (t > 2.2 * NS) & (t < 2.25 * NS) if glitch_level == 0.0 else (t > 2.7 * NS) & (t < 2.75 * NS)
    with pytest.raises(ValueError):
        measure.duty_cycle(t, np.where(glitch, glitch_level, v), 0.5)
    t, v = square(1 * NS, 0.5, 20 * PS, 0.0, 1.0, 0.9 * NS, delay=0.1 * NS)
    with pytest.raises(ValueError):
        measure.duty_cycle(t, v, 0.5)


# CROSSINGS AND SAMPLES

def test_crossings_and_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 1.0, 0.0])
    rising, falling = measure.crossings(t, v, 0.25)
    assert rising == pytest.approx([0.25])
    assert falling == pytest.approx([2.75])
    assert measure.sample(t, v, [0.5, 2.5]) == pytest.approx([0.5, 0.5])
    with pytest.raises(ValueError):
        measure.sample(t, v, [3.5])


# EYE

def test_eye_without_isi():
    # With no ISI every crossing sits on its boundary, so at mid threshold the eye is
    # a whole UI wide whatever the edge, and narrows by edge/2 at a quarter swing.
    ui, edge = 500 * PS, 100 * PS
    bits = measure.prbs7(60)
    boundaries = 1 * NS + ui * np.arange(len(bits) + 1)
    t, v = nrz([HIGH if bit else LOW for bit in bits], boundaries, edge)
    t_sample = boundaries[0] + ui / 2

    result = measure.eye(t, v, ui, t_sample, bits, MID)
    assert result.height_v == pytest.approx(SWING, abs=1e-9)
    assert result.width_ui == pytest.approx(1.0, abs=1e-6)
    assert result.samples == pytest.approx([HIGH if bit else LOW for bit in bits])

    result = measure.eye(t, v, ui, t_sample, bits, LOW + SWING / 4)
    assert result.width_ui == pytest.approx(1 - edge / (2 * ui), abs=1e-6)


def test_eye_with_isi():
    # A change after a run starts from the full level and ends isi short, so it crosses
    # mid level late by edge (S / (2 (S - isi)) - 1/2). Changes after a change cross on
    # the boundary. The eye's left edge moves by that delay and its right edge stays.
    ui, edge, isi = 500 * PS, 100 * PS, 0.05
    bits = measure.prbs7(60)
    boundaries = 1 * NS + ui * np.arange(len(bits) + 1)
    t, v = nrz(isi_levels(bits, isi), boundaries, edge)
    late = edge * (SWING / (2 * (SWING - isi)) - 0.5)

    result = measure.eye(t, v, ui, boundaries[0] + ui / 2, bits, MID)
    assert result.height_v == pytest.approx(SWING - 2 * isi, abs=1e-9)
    assert result.left_ui == pytest.approx(-0.5 + late / ui, abs=1e-6)
    assert result.right_ui == pytest.approx(0.5, abs=1e-6)
    assert result.width_ui == pytest.approx(1 - late / ui, abs=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_eye_height_takes_worst_bits_in_either_order(order):
    ui = 500 * PS
    bits = [1, 0, 1, 0, 1, 1, 0, 0, 1, 0][::order]
    levels = [0.95, 0.60, 1.2, LOW, 1.1, 1.2, LOW, LOW, 1.2, 0.45][::order]
    boundaries = ui * np.arange(len(bits) + 1)
    t, v = nrz(levels, boundaries, 50 * PS)
    result = measure.eye(t, v, ui, ui / 2, bits, MID)
    assert result.height_v == pytest.approx(0.95 - 0.60, abs=1e-9)


def test_eye_closed():
    ui = 500 * PS
    bits = [1, 0, 1, 0, 1, 0]
    levels = [1.2, 0.7, 0.6, LOW, 1.2, LOW]
    boundaries = ui * np.arange(len(bits) + 1)
    t, v = nrz(levels, boundaries, 50 * PS)
    result = measure.eye(t, v, ui, ui / 2, bits, MID)
    assert result.height_v == pytest.approx(0.6 - 0.7, abs=1e-9)
    assert result.width_ui == 0.0


def test_eye_rejects_bad_bits():
    ui = 500 * PS
    boundaries = ui * np.arange(5)
    t, v = nrz([HIGH, LOW, HIGH, LOW], boundaries, 50 * PS, lead=0.1 * NS)
    with pytest.raises(ValueError):
        measure.eye(t, v, ui, ui / 2, [1, 0, 1, 0, 1, 0], MID)  # past the record
    with pytest.raises(ValueError):
        measure.eye(t, v, ui, ui / 2, [1, 1, 1, 1], MID)  # no zero
    with pytest.raises(ValueError):
        measure.eye(t, v, ui, ui / 2, [1, 0, 2, 0], MID)


# EVEN/ODD

def prbs_burst(even_ui, odd_ui, rise_delay=0.0, bits=60):
    pattern = measure.prbs7(bits)
    lengths = [even_ui if k % 2 == 0 else odd_ui for k in range(bits)]
    boundaries = 1 * NS + np.concatenate(([0.0], np.cumsum(lengths)))
    return nrz([HIGH if bit else LOW for bit in pattern], boundaries, 40 * PS, rise_delay=rise_delay)


@pytest.mark.parametrize("even_ui, odd_ui, expected", [(510, 490, 20.0), (490, 510, -20.0)])
def test_even_odd_sign(even_ui, odd_ui, expected):
    t, v = prbs_burst(even_ui * PS, odd_ui * PS)
    assert measure.even_odd_ps(t, v, 500 * PS, 1 * NS, MID) == pytest.approx(expected, abs=0.01)
    # a boundary grid off by 60 ps assigns the same crossings
    assert measure.even_odd_ps(t, v, 500 * PS, 1.06 * NS, MID) == pytest.approx(expected, abs=0.01)


def test_even_odd_ignores_pulse_width_distortion():
    # The burst must have unequal shares of rising edges at even and odd boundaries,
    # or a plain mean over all crossings would also give 0.
    bits = measure.prbs7(60)
    rising = [k for k in range(1, 60) if bits[k] and not bits[k - 1]]
    changes = [k for k in range(1, 60) if bits[k] != bits[k - 1]]
    share = [sum(k % 2 == parity for k in rising) / sum(k % 2 == parity for k in changes) for parity in (0, 1)]
    assert 2 * 15 * abs(share[0] - share[1]) > 0.5

    t, v = prbs_burst(500 * PS, 500 * PS, rise_delay=15 * PS)
    assert measure.even_odd_ps(t, v, 500 * PS, 1 * NS, MID) == pytest.approx(0.0, abs=0.5)
    t, v = prbs_burst(510 * PS, 490 * PS, rise_delay=15 * PS)
    assert measure.even_odd_ps(t, v, 500 * PS, 1 * NS, MID) == pytest.approx(20.0, abs=0.5)


def test_even_odd_rejects_ringing_through_threshold():
    t, v = prbs_burst(500 * PS, 500 * PS)
    rising, _ = measure.crossings(t, v, MID)
    ringing = (t > rising[3] + 5 * PS) & (t < rising[3] + 15 * PS)
    with pytest.raises(ValueError):
        measure.even_odd_ps(t, np.where(ringing, LOW, v), 500 * PS, 1 * NS, MID)


def test_even_odd_needs_both_edges_in_each_class():
    # 0011 repeated changes only at even boundaries
    ui = 500 * PS
    bits = [0, 0, 1, 1] * 8
    t, v = nrz([HIGH if bit else LOW for bit in bits], ui * np.arange(len(bits) + 1), 40 * PS)
    with pytest.raises(ValueError):
        measure.even_odd_ps(t, v, ui, 0.0, MID)


# ENERGY

def test_energy_of_constant_power():
    t = np.linspace(0, 20 * NS, 7)
    power = np.full(t.size, 6e-3)
    assert measure.energy_pj_per_bit(t, power, 5 * NS, 15 * NS, 20) == pytest.approx(3.0, rel=1e-9)


def test_energy_of_ramp():
    # 0 to 10 mW over 10 ns is 50 pJ, and the window ends between samples.
    t = np.array([0.0, 1.3, 4.0, 7.7, 10.0]) * NS
    power = 1e-3 * t / NS
    assert measure.energy_pj_per_bit(t, power, 0.0, 10 * NS, 25) == pytest.approx(2.0, rel=1e-9)
    # 2 ns to 6 ns: (2 + 6) / 2 mW over 4 ns = 16 pJ
    assert measure.energy_pj_per_bit(t, power, 2 * NS, 6 * NS, 8) == pytest.approx(2.0, rel=1e-9)


def test_energy_rejects_bad_window():
    t = np.linspace(0, 10 * NS, 11)
    power = np.ones(t.size)
    for start, stop, bits in [(5 * NS, 5 * NS, 1), (6 * NS, 5 * NS, 1), (0.0, 11 * NS, 1), (0.0, 5 * NS, 0)]:
        with pytest.raises(ValueError):
            measure.energy_pj_per_bit(t, power, start, stop, bits)


# PRBS AND COMPARISON

def test_prbs7():
    bits = measure.prbs7(300)
    assert bits[127:254] == bits[:127]
    assert sum(bits[:127]) == 64
    assert all(bits[k] == bits[k - 6] ^ bits[k - 7] for k in range(7, 300))
    assert measure.prbs7(10, seed=0x01) != measure.prbs7(10)
    for seed in (0, 0x80):
        with pytest.raises(ValueError):
            measure.prbs7(10, seed=seed)


def test_align_and_compare_known_lag_and_errors():
    sent = measure.prbs7(60)
    received = [1] * 9 + sent + [1] * 11
    for k in (3, 30, 58):
        received[9 + k] ^= 1
    assert measure.align_and_compare(sent, received, 20) == (3, 60, 9, False)

    inverted = [1 - bit for bit in received]
    assert measure.align_and_compare(sent, inverted, 20).errors > 10
    assert measure.align_and_compare(sent, inverted, 20, allow_inverted=True) == (3, 60, 9, True)


def test_align_and_compare_at_ends_of_search():
    sent = measure.prbs7(60)
    assert measure.align_and_compare(sent, sent + [0] * 5, 5) == (0, 60, 0, False)
    assert measure.align_and_compare(sent, [0] * 5 + sent, 5) == (0, 60, 5, False)


@pytest.mark.parametrize("errors_at, expected", [((0, 40, 41), (1, 0)), ((0, 1, 41), (1, 2))])
def test_align_and_compare_picks_fewer_errors_in_either_order(errors_at, expected):
    # An alternating pattern matches at lags 0 and 2. Index 0 is seen only at lag 0 and
    # index 41 only at lag 2, so the errors decide between them.
    sent = [0, 1] * 20
    received = sent + [0, 1]
    for k in errors_at:
        received[k] ^= 1
    errors, checked, lag, inverted = measure.align_and_compare(sent, received, 2)
    assert (errors, lag) == expected
    assert checked == 40 and not inverted


def test_align_and_compare_breaks_ties_to_smaller_lag():
    sent = [0, 1] * 20
    assert measure.align_and_compare(sent, sent + [0, 1], 2, allow_inverted=True) == (0, 40, 0, False)


def test_align_and_compare_rejects_short_or_garbled_streams():
    sent = measure.prbs7(20)
    with pytest.raises(ValueError):
        measure.align_and_compare(sent, sent + [0] * 3, 4)
    with pytest.raises(ValueError):
        measure.align_and_compare(sent, [], 0)
    with pytest.raises(ValueError):
        measure.align_and_compare([], sent, 0)
    with pytest.raises(ValueError):
        measure.align_and_compare(sent, sent[:-1] + [2], 0)


# GARBLED WAVEFORMS

def good_record(call):
    if call == "duty_cycle":
        return square(1 * NS, 0.5, 20 * PS, LOW, HIGH, 6 * NS)
    return prbs_burst(500 * PS, 500 * PS)


GARBLES = ["empty", "nan value", "nan time", "unequal", "non-monotonic", "repeated time"]


def garbled_record(call, garble):
    t, v = good_record(call)
    swapped = t.copy()
    swapped[[10, 11]] = swapped[[11, 10]]
    records = {
        "empty": ([], []),
        "nan value": (t, np.where(np.arange(t.size) == 50, np.nan, v)),
        "nan time": (np.where(np.arange(t.size) == 50, np.nan, t), v),
        "unequal": (t, v[:-1]),
        "non-monotonic": (swapped, v),
        "repeated time": (np.concatenate((t[:5], t[4:])), np.concatenate((v[:5], v[4:]))),
    }
    return records[garble]


CALLS = {
    "fundamental_vpp": lambda t, v: measure.fundamental_vpp(t, v, 1e9),
    "duty_cycle": lambda t, v: measure.duty_cycle(t, v, MID),
    "crossings": lambda t, v: measure.crossings(t, v, MID),
    "sample": lambda t, v: measure.sample(t, v, [2 * NS]),
    "eye": lambda t, v: measure.eye(t, v, 500 * PS, 1.25 * NS, measure.prbs7(60), MID),
    "even_odd_ps": lambda t, v: measure.even_odd_ps(t, v, 500 * PS, 1 * NS, MID),
    "energy_pj_per_bit": lambda t, v: measure.energy_pj_per_bit(t, v, 1 * NS, 2 * NS, 2),
}


@pytest.mark.parametrize("call", CALLS)
def test_good_record_is_accepted(call):
    CALLS[call](*good_record(call))


@pytest.mark.parametrize("garble", GARBLES)
@pytest.mark.parametrize("call", CALLS)
def test_garbled_record_raises(call, garble):
    with pytest.raises(ValueError):
        CALLS[call](*garbled_record(call, garble))


# CLOCK TIMING

def clock_pair(errors, period=1 * NS):
    """A clock and a second one whose rising edge in period k comes errors[k] after half a period."""
    stop = (len(errors) + 2) * period
    t = np.linspace(0, stop, 200001)
    a = np.where(((t - 0.1 * NS) % period) < period / 2, HIGH, LOW)
    b = np.full_like(t, LOW)
    for k, error in enumerate(errors):
        rise = 0.1 * NS + k * period + period / 2 + error
        b = np.where((t >= rise) & (t < rise + period / 2), HIGH, b)
    return t, a, b


@pytest.mark.parametrize("errors, worst", [([4 * PS, -9 * PS, 4 * PS, 4 * PS], -9 * PS),
                                           ([-9 * PS, 12 * PS, 4 * PS, 4 * PS], 12 * PS)])
def test_spacing_error_gives_the_worst_magnitude_with_its_sign_and_the_mean(errors, worst):
    t, a, b = clock_pair(errors)
    found, mean = measure.spacing_error(t, a, b, MID, 0, t[-1], 1 * NS)
    assert found == pytest.approx(worst, abs=0.2 * PS)
    assert mean == pytest.approx(np.mean(errors), abs=0.2 * PS)


def test_spacing_error_of_a_late_second_clock_is_positive():
    t, a, b = clock_pair([20 * PS] * 5)
    worst, mean = measure.spacing_error(t, a, b, MID, 0, t[-1], 1 * NS)
    assert worst == pytest.approx(20 * PS, abs=0.2 * PS) and mean == pytest.approx(20 * PS, abs=0.2 * PS)


@pytest.mark.parametrize("second", ["in phase", "flat"])
def test_spacing_error_of_a_broken_pair_fails(second):
    t, a, b = clock_pair([0.0] * 4)
    b = a.copy() if second == "in phase" else np.full_like(t, LOW)
    with pytest.raises(ValueError):
        measure.spacing_error(t, a, b, MID, 0, t[-1], 1 * NS)


def toggling(t, delay, period=1 * NS):
    return np.where(((t - 0.05 * NS - delay) % period) < period / 2, HIGH, LOW)


def edge(values, rising=True, name=""):
    return measure.Edge(values, MID, rising, name)


@pytest.mark.parametrize("delay, rising_after", [(180 * PS, True), (420 * PS, False)])
def test_edge_delay_matches_each_edge_to_its_own(delay, rising_after):
    t = np.linspace(0, 20 * NS, 200001)
    after = toggling(t, delay)
    if not rising_after:
        after = HIGH + LOW - after
    found = measure.edge_delay(t, edge(toggling(t, 0.0)), edge(after, rising_after), 5 * NS, 15 * NS, 0.5 * NS)
    assert found == pytest.approx(delay, abs=0.2 * PS)


def test_edge_delay_from_a_falling_edge():
    t = np.linspace(0, 20 * NS, 200001)
    # the falling edge comes half a period after the rising one, so from it the hop is 100 ps
    found = measure.edge_delay(t, edge(toggling(t, 0.0), False), edge(toggling(t, 600 * PS)), 5 * NS, 15 * NS,
                               0.5 * NS)
    assert found == pytest.approx(100 * PS, abs=0.2 * PS)


@pytest.mark.parametrize("delay", [30 * PS, 420 * PS])
def test_edge_delay_of_a_swapped_edge_fails(delay):
    t = np.linspace(0, 20 * NS, 200001)
    swapped = HIGH + LOW - toggling(t, delay)
    with pytest.raises(ValueError, match="other polarity"):
        measure.edge_delay(t, edge(toggling(t, 0.0)), edge(swapped), 5 * NS, 15 * NS, 0.5 * NS)


def test_edge_delay_of_an_output_that_skips_edges_fails():
    t = np.linspace(0, 20 * NS, 200001)
    with pytest.raises(ValueError):
        measure.edge_delay(t, edge(toggling(t, 0.0)), edge(toggling(t, 100 * PS, period=2 * NS)), 5 * NS,
                           15 * NS, 0.5 * NS)


def test_edge_delay_of_a_dead_output_fails():
    t = np.linspace(0, 20 * NS, 2001)
    with pytest.raises(ValueError):
        measure.edge_delay(t, edge(toggling(t, 0.0)), edge(np.full_like(t, LOW)), 5 * NS, 15 * NS, 0.5 * NS)


def test_path_delay_adds_hops_past_a_period():
    t = np.linspace(0, 20 * NS, 400001)
    hops = [300 * PS, 400 * PS, 450 * PS, 400 * PS, 390 * PS]
    edges, total = [edge(toggling(t, 0.0), name="in")], 0.0
    for k, hop in enumerate(hops):
        total += hop
        # every other node inverts, so the path alternates the edge it follows
        values = toggling(t, total) if k % 2 else HIGH + LOW - toggling(t, total)
        edges.append(edge(values, rising=k % 2 == 1, name=f"n{k}"))
    found, each = measure.path_delay(t, edges, 5 * NS, 15 * NS, 0.5 * NS)
    assert found == pytest.approx(1.94 * NS, abs=0.5 * PS)
    assert each == pytest.approx(hops, abs=0.2 * PS)


def test_path_delay_with_one_edge_fails():
    t = np.linspace(0, 20 * NS, 2001)
    with pytest.raises(ValueError):
        measure.path_delay(t, [edge(toggling(t, 0.0))], 5 * NS, 15 * NS, 0.5 * NS)
