import math
import operator
from dataclasses import dataclass
from typing import NamedTuple

import numpy as np


# INPUT CHECKS

def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError("time and value must be one-dimensional")
    if t.size == 0 or v.size == 0:
        raise ValueError("empty waveform")
    if t.size != v.size:
        raise ValueError(f"time has {t.size} points but value has {v.size}")
    if t.size < 2:
        raise ValueError("a waveform needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform contains nan or inf")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not strictly increasing")
    return t, v


def _positive(name, value):
    value = float(value)
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be positive and finite, not {value}")
    return value


def _finite(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, not {value}")
    return value


def _bits(bits, name="bits"):
    array = np.asarray(bits)
    if array.ndim != 1:
        raise ValueError(f"{name} must be a flat list")
    if array.size and not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} must hold only 0 and 1")
    return array.astype(np.int8)


# CLOCK AMPLITUDE AND DUTY

def fundamental_vpp(t, v, freq):
    """Peak-to-peak amplitude in volts of the component of v at freq (Hz).

    Taken over the largest whole number of periods that ends with the record, so a
    start-up transient is dropped. The record is resampled uniformly (linear
    interpolation) and the single DFT bin at freq gives c1, the amplitude of the
    cosine, and vpp = 2 |c1|.
    """
    t, v = _waveform(t, v)
    period = 1.0 / _positive("freq", freq)

    # whole periods at the end
    # The small allowance keeps a record of exactly n periods from losing one to rounding.
    periods = math.floor((t[-1] - t[0]) / period + 1e-9)
    if periods < 2:
        raise ValueError(f"record holds {periods} whole periods at {freq} Hz, needs 2")
    start = t[-1] - periods * period

    # uniform resampling
    raw_points = np.count_nonzero(t >= start)
    points_per_period = max(1024, 4 * math.ceil(raw_points / periods))
    count = periods * points_per_period
    k = np.arange(count)
    resampled = np.interp(start + k * (periods * period / count), t, v)

    # single bin at freq
    c1 = 2.0 / count * np.sum(resampled * np.exp(-2j * np.pi * periods * k / count))
    return float(2.0 * abs(c1))


def crossings(t, v, threshold):
    """Rising and falling threshold crossing times, by linear interpolation.

    A sample counts as high when it is above the threshold, so a sample exactly at the
    threshold belongs to the low side.
    """
    t, v = _waveform(t, v)
    threshold = _finite("threshold", threshold)
    above = v > threshold
    edge = np.flatnonzero(above[1:] != above[:-1])
    fraction = (threshold - v[edge]) / (v[edge + 1] - v[edge])
    times = t[edge] + fraction * (t[edge + 1] - t[edge])
    rising = above[edge + 1]
    return times[rising], times[~rising]


def duty_cycle(t, v, threshold):
    """High time over period at threshold, as a fraction, from whole periods only.

    Periods run from one rising crossing to the next. A period more than 25 % off the
    median raises, because a glitch through the threshold would otherwise split one
    period in two and still give a plausible duty.
    """
    rising, falling = crossings(t, v, threshold)
    if rising.size < 2:
        raise ValueError("record holds no whole period between rising crossings")

    periods = np.diff(rising)
    median = np.median(periods)
    if np.any(np.abs(periods - median) > 0.25 * median):
        raise ValueError("irregular period, a glitch or ringing crosses the threshold")

    # crossings alternate, so each period holds exactly one fall
    first = np.searchsorted(falling, rising[0])
    high = falling[first:first + periods.size] - rising[:-1]
    return float(np.mean(high) / np.mean(periods))


def duty_from_mean(v_mean, v_low, v_high):
    """Duty from the DC component of a two-level wave, D = (mean - low) / (high - low).

    This equals the duty at mid threshold only when the rising and falling edges have
    the same shape.
    """
    v_low = _finite("v_low", v_low)
    v_high = _finite("v_high", v_high)
    if v_high == v_low:
        raise ValueError("high and low levels are equal")
    return (_finite("v_mean", v_mean) - v_low) / (v_high - v_low)


def sample(t, v, times):
    """Values of v at the given times, by linear interpolation inside the record."""
    t, v = _waveform(t, v)
    times = np.asarray(times, dtype=float)
    if not np.all(np.isfinite(times)):
        raise ValueError("sampling times contain nan or inf")
    if np.any(times < t[0]) or np.any(times > t[-1]):
        raise ValueError("sampling time outside the record")
    return np.interp(times, t, v)


# EYE

@dataclass(frozen=True)
class Eye:
    height_v: float  # lowest sampled 1 minus highest sampled 0
    width_ui: float  # right_ui - left_ui
    left_ui: float  # eye edges as sampling phase from t_sample
    right_ui: float
    samples: np.ndarray  # per bit, at t_sample + k ui


def _eye_edge(decided_right, direction):
    passing = 0.0
    for step in range(1, 101):
        phase = direction * step / 200
        if not decided_right(phase):
            failing = phase
            break
        passing = phase
    else:
        return passing

    # refine the scan step
    for _ in range(30):
        middle = 0.5 * (passing + failing)
        if decided_right(middle):
            passing = middle
        else:
            failing = middle
    return passing


def eye(t, v, ui, t_sample, bits, threshold):
    """Eye of an NRZ record whose bit k is sampled at t_sample + k ui.

    Height is taken at the sampling instant and is negative when the eye is closed there.
    Width is the span of sampling phase, scanned over one UI centred on t_sample, over
    which every bit is decided right (a 1 is above the threshold). Only the opening that
    contains t_sample counts, so the width is 0 when a bit is wrong at t_sample.
    """
    t, v = _waveform(t, v)
    ui = _positive("ui", ui)
    t_sample = _finite("t_sample", t_sample)
    threshold = _finite("threshold", threshold)
    bits = _bits(bits)
    if not (np.any(bits == 1) and np.any(bits == 0)):
        raise ValueError("an eye needs at least one 1 and one 0")

    instants = t_sample + np.arange(bits.size) * ui
    if instants[0] - ui / 2 < t[0] or instants[-1] + ui / 2 > t[-1]:
        raise ValueError("the bits and their half-UI scan reach outside the record")

    # height at the sampling instant
    samples = np.interp(instants, t, v)
    height = samples[bits == 1].min() - samples[bits == 0].max()

    # width at the threshold
    def decided_right(phase):
        return np.array_equal(np.interp(instants + phase * ui, t, v) > threshold, bits == 1)

    if decided_right(0.0):
        left, right = _eye_edge(decided_right, -1), _eye_edge(decided_right, +1)
    else:
        left = right = 0.0

    return Eye(float(height), right - left, left, right, samples)


# EVEN/ODD UI DIFFERENCE

def even_odd_ps(t, v, ui, t0, threshold):
    """Mean even UI length minus mean odd UI length, in ps.

    UI k runs from boundary k to boundary k+1, nominally at t0 + k ui, and is even when k
    is even. Positive means the UIs that start at t0 + 2m ui are the longer ones. Each
    crossing is assigned to its nearest boundary. Within the even and within the odd
    boundaries the rising and the falling crossings are averaged separately and then
    together, so pulse-width distortion (rising against falling) does not count.
    """
    t, v = _waveform(t, v)
    ui = _positive("ui", ui)
    t0 = _finite("t0", t0)
    rising, falling = crossings(t, v, threshold)

    # offset from the nearest boundary
    boundary = {}
    offset = {}
    for edge, times in (("rising", rising), ("falling", falling)):
        boundary[edge] = np.rint((times - t0) / ui).astype(np.int64)
        offset[edge] = times - (t0 + boundary[edge] * ui)

    every = np.concatenate([boundary["rising"], boundary["falling"]])
    if np.unique(every).size != every.size:
        raise ValueError("more than one crossing near one UI boundary")

    # mean offset per boundary class
    def class_offset(parity):
        means = []
        for edge in ("rising", "falling"):
            chosen = offset[edge][boundary[edge] % 2 == parity]
            if chosen.size == 0:
                name = "even" if parity == 0 else "odd"
                raise ValueError(f"no {edge} transition at an {name} boundary")
            means.append(chosen.mean())
        return 0.5 * (means[0] + means[1])

    even, odd = class_offset(0), class_offset(1)
    even_ui = ui + odd - even
    odd_ui = ui + even - odd
    return (even_ui - odd_ui) * 1e12


# CLOCK TIMING

def spacings(t, a, b, threshold, start, stop, period):
    """Each rising edge of a in a window to the next rising edge of b, minus half a period, s.

    A spacing off by more than a quarter period raises, because then the pair is not
    complementary (in phase, or a missing edge).
    """
    t, a = _waveform(t, a)
    _, b = _waveform(t, b)
    period = _positive("period", period)
    rising, _ = crossings(t, a, threshold)
    rising_b, _ = crossings(t, b, threshold)
    rising = rising[(rising > start) & (rising < stop)]
    following = np.searchsorted(rising_b, rising, side="right")
    matched = following < rising_b.size
    if np.count_nonzero(matched) < 2:
        raise ValueError("fewer than 2 periods to measure the spacing")
    errors = rising_b[following[matched]] - rising[matched] - period / 2
    if np.any(abs(errors) > period / 4):
        raise ValueError("the second clock does not rise near half a period after the first")
    return errors


def spacing_error(t, a, b, threshold, start, stop, period):
    """a rising to the next b rising, minus half a period, over a window: (worst absolute, mean), s.

    The worst keeps its sign.
    """
    errors = spacings(t, a, b, threshold, start, stop, period)
    return float(errors[np.argmax(abs(errors))]), float(errors.mean())


@dataclass(frozen=True)
class Edge:
    """One edge of a clock path: a node or a pair's difference, crossing its threshold one way."""

    values: np.ndarray
    threshold: float
    rising: bool
    name: str = ""


def edge_delay(t, before, after, start, stop, limit):
    """Median delay from each chosen edge of one signal to the next chosen edge of another, s.

    Every matched delay must be shorter than limit. Held under half a period, that matches
    each edge to its own cause: an edge of the other polarity comes half a period later and
    raises, and so does an output that skips edges.
    """
    t, first = _waveform(t, before.values)
    _, second = _waveform(t, after.values)
    limit = _positive("limit", limit)
    rising, falling = crossings(t, first, before.threshold)
    inputs = rising if before.rising else falling
    rising, falling = crossings(t, second, after.threshold)
    outputs = rising if after.rising else falling
    inputs = inputs[(inputs > start) & (inputs < stop)]
    following = np.searchsorted(outputs, inputs, side="right")
    matched = following < outputs.size
    if np.count_nonzero(matched) < 4:
        raise ValueError(f"fewer than 4 edges from {before.name or 'a node'} to {after.name or 'the next'}")
    delays = outputs[following[matched]] - inputs[matched]
    if np.any(delays >= limit):
        raise ValueError(f"{before.name or 'a node'} to {after.name or 'the next'} takes up to "
                         f"{delays.max() * 1e12:.0f} ps, not under {limit * 1e12:.0f} ps: "
                         "an edge of the other polarity or a skipped edge")
    return float(np.median(delays))


def path_delay(t, edges, start, stop, limit):
    """Sum of the hops along a path of edges, each matched by edge_delay, and the hops, s.

    Each hop's window starts where the one before it started plus the delay so far, so every
    hop sees the same edges.
    """
    if len(edges) < 2:
        raise ValueError("a path needs at least two edges")
    total, hops = 0.0, []
    for before, after in zip(edges[:-1], edges[1:]):
        hop = edge_delay(t, before, after, start + total, stop + total, limit)
        hops.append(hop)
        total += hop
    return total, hops


# ENERGY

def energy_pj_per_bit(t, power_w, t_start, t_stop, bits):
    """Integral of power (W) from t_start to t_stop, divided by bits, in pJ."""
    t, power_w = _waveform(t, power_w)
    t_start = _finite("t_start", t_start)
    t_stop = _finite("t_stop", t_stop)
    bits = operator.index(bits)
    if bits <= 0:
        raise ValueError(f"bits must be positive, not {bits}")
    if not t_start < t_stop:
        raise ValueError("empty integration window")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError("integration window outside the record")

    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    energy_j = np.trapezoid(np.interp(times, t, power_w), times)
    return float(energy_j / bits * 1e12)


# PRBS AND BIT COMPARISON

def prbs7(n, seed=0x7F):
    """n bits of PRBS7 (x^7 + x^6 + 1), b[k] = b[k-6] xor b[k-7].

    Bit 0 of seed is the latest bit before the sequence starts.
    """
    n = operator.index(n)
    seed = operator.index(seed)
    if n < 0:
        raise ValueError("negative length")
    if not 0 < seed <= 0x7F:
        raise ValueError(f"seed must be a non-zero 7-bit value, not {seed:#x}")

    state = seed
    bits = []
    for _ in range(n):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


class Comparison(NamedTuple):
    errors: int
    bits_checked: int
    lag: int
    inverted: bool = False


def align_and_compare(sent, received, max_lag, allow_inverted=False):
    """Bit errors of received against sent at the best lag from 0 to max_lag.

    At lag L, received[L + i] is compared with sent[i] for every sent bit, so received
    must hold at least len(sent) + max_lag bits and bits_checked is len(sent). Ties go
    to the smaller lag and to true polarity.
    """
    sent = _bits(sent, "sent")
    received = _bits(received, "received")
    max_lag = operator.index(max_lag)
    if max_lag < 0:
        raise ValueError("negative max_lag")
    if sent.size == 0 or received.size == 0:
        raise ValueError("empty bit stream")
    if received.size < sent.size + max_lag:
        raise ValueError(f"received holds {received.size} bits, needs {sent.size + max_lag}")

    checked = sent.size
    best = None
    for lag in range(max_lag + 1):
        errors = int(np.count_nonzero(received[lag:lag + checked] != sent))
        candidates = [Comparison(errors, checked, lag, False)]
        if allow_inverted:
            candidates.append(Comparison(checked - errors, checked, lag, True))
        for candidate in candidates:
            if best is None or candidate.errors < best.errors:
                best = candidate
    return best
