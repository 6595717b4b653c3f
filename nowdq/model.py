import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from nowdq import measure
from nowdq.characterise import Aperture, Characterisation, ClockPoint, Pulse
from nowdq.codes import DCC_BITS, PI_BITS, VREF_BITS, Codes

# RAMP AND SUPPLY STEP
RAMP_LOW = -20.0  # C
RAMP_HIGH = 105.0
RAMP_RATE = 10e3  # C/s, 10 C/ms
GAP = 4e-6  # idle gap spacing, s
SUPPLY_STEP = 0.05
STEP_INSTANTS = 17  # supply step instants tried along each ramp
SETTLE_GAPS = 64  # tracking at the start temperature before the ramp
RETRACK_GAPS = 128  # after a supply step at the corner temperature, for its budget line

# JITTER
RANDOM_JITTER = 3e-12  # rms
JITTER_SIGMAS = 7.03  # each side at 1e-12

DCC_TOP = 2 ** DCC_BITS - 1
VREF_TOP = 2 ** VREF_BITS - 1

# INTERPOLATOR
PI_CODES = 2 ** PI_BITS  # one clock period
PI_TOP = PI_CODES - 1
ACQUIRE_CODES = PI_CODES + 16  # one turn plus 16, as the logic's pass test


# RECORD CHECKS
def check(char):
    """Raise ValueError unless the record holds what the model reads."""
    if not isinstance(char, Characterisation):
        raise ValueError(f"not a characterisation record: {type(char).__name__}")
    for name in ("vdd", "vddq", "ui", "filter_tau", "clock_flight"):
        value = getattr(char, name)
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be positive and finite, not {value!r}")
    if not isinstance(char.temp, (int, float)) or not math.isfinite(char.temp):
        raise ValueError(f"temp must be finite, not {char.temp!r}")
    for name in ("read_pulse", "write_pulse"):
        pulse = getattr(char, name)
        if not isinstance(pulse, Pulse):
            raise ValueError(f"{name} is not a pulse record")
        _, v = pulse.samples()
        if v.ndim != 1 or v.size < 4 or not np.all(np.isfinite(v)) or not pulse.dt > 0:
            raise ValueError(f"{name} needs at least 4 finite samples on a positive step")
        if not math.isfinite(pulse.idle) or np.min(v) >= pulse.idle:
            raise ValueError(f"{name} never falls below its idle level, which a low bit must")
    slicer = char.slicer
    for name in ("offset", "noise_rms", "aperture", "window"):
        if not math.isfinite(getattr(slicer, name)):
            raise ValueError(f"slicer {name} is not finite")
    if slicer.noise_rms < 0 or slicer.window < 0:
        raise ValueError("slicer noise and window must not be negative")
    dac = np.asarray(char.dac, dtype=float)
    if dac.shape != (VREF_TOP + 1,) or not np.all(np.isfinite(dac)) or np.any(np.diff(dac) <= 0):
        raise ValueError(f"dac must hold {VREF_TOP + 1} rising values")
    if char.walked and not (isinstance(char.walked, (list, tuple)) and len(char.walked) == 2
                            and _whole_code(char.walked[0], PI_CODES - 1) and _whole_code(char.walked[1], PI_CODES)
                            and char.walked[1] > 0):
        raise ValueError(f"walked must be [first code, count of codes], not {char.walked!r}")
    for side in ("tx", "rx"):
        sensor = getattr(char, f"sensor_{side}")
        codes = np.asarray(sensor.codes, dtype=float)
        if len(sensor.thresholds) != 2 or not np.all(np.isfinite(sensor.thresholds)):
            raise ValueError(f"sensor_{side} needs two finite thresholds")
        if codes.size < 2 or len(sensor.difference) != codes.size or len(sensor.spacing) != codes.size:
            raise ValueError(f"sensor_{side} needs codes, difference and spacing of one length, at least 2")
        values = np.concatenate([np.asarray(sensor.difference, float), np.asarray(sensor.spacing, float)])
        if np.any(np.diff(codes) <= 0) or not np.all(np.isfinite(values)):
            raise ValueError(f"sensor_{side} codes must rise and its values must be finite")
    ClockModel(char)
    return char


def load(path):
    """Record from a JSON file, checked; a missing or garbled file raises."""
    try:
        char = Characterisation.from_json(path)
    except (OSError, ValueError, TypeError, KeyError) as exc:
        raise ValueError(f"{path}: not a characterisation record ({exc})") from exc
    return check(char)


# PULSE RESPONSE
def _linear(x, xs, ys):
    """Piecewise-linear interpolation along the first axis of ys, extrapolated past the ends."""
    x = np.asarray(x, dtype=float)
    xs = np.asarray(xs, dtype=float)
    ys = np.asarray(ys, dtype=float)
    if xs.size == 1:
        return np.broadcast_to(ys[0], x.shape + ys.shape[1:]).copy()
    index = np.clip(np.searchsorted(xs, x) - 1, 0, xs.size - 2)
    weight = (x - xs[index]) / (xs[index + 1] - xs[index])
    weight = weight.reshape(weight.shape + (1,) * (ys.ndim - 1))
    return ys[index] * (1 - weight) + ys[index + 1] * weight


def _bits(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a flat, non-empty sequence of 0 and 1")
    return bits.astype(np.int8)


def excess(pulse, times):
    """Pulse minus idle at any times, zero outside the record."""
    t, v = pulse.samples()
    return np.interp(times, t, v - pulse.idle, left=0.0, right=0.0)


def waveform(pulse, bits, ui, times):
    """Node voltage for a bit sequence by superposition, bit k launched at k ui.

    v(t) = idle + sum over zero bits k of (pulse(t - k ui) - idle). Bits before the first
    are idle (high).
    """
    bits = np.asarray(bits)
    times = np.asarray(times, dtype=float)
    v = np.full(times.shape, float(pulse.idle))
    for k in np.flatnonzero(bits == 0):
        v += excess(pulse, times - k * ui)
    return v


def step_crossing(pulse, ui):
    """50 % crossing of the step response, the pulse's running sum over whole UIs, after launch."""
    t, v = pulse.samples()
    count = max(1, round(ui / pulse.dt))
    grid = np.arange(t[0], t[-1], ui / count)
    h = np.interp(grid, t, v - pulse.idle)
    step = np.zeros_like(h)
    for k in range(0, h.size, count):
        step[k:] += h[:h.size - k]
    half = step[-1] / 2
    crossing = int(np.argmax(step < half))
    if crossing == 0:
        raise ValueError("the pulse's step response never crosses half its final level")
    fraction = (half - step[crossing - 1]) / (step[crossing] - step[crossing - 1])
    return grid[crossing - 1] + fraction * (grid[crossing] - grid[crossing - 1])


def clock_arrival(char):
    """Forwarded clock edge at the pad after the DRAM launches the bit it is centred on.

    The DRAM puts the clock edge at the middle of its bit, ui / 2 after launch, and the edge
    takes the clock's own flight to the pad. The clock legs end open at ck_ac while the data
    line ends in its termination, so the clock's edge reaches the pad about 50 ps ahead of the
    read pulse's step crossing.
    """
    return char.ui / 2 + char.clock_flight


def cursors(pulse, ui, instants):
    """Pulse minus idle at instant + m ui for every m that reaches the record, m along axis 0."""
    t, _ = pulse.samples()
    instants = np.asarray(instants, dtype=float)
    first = int(math.floor((t[0] - np.max(instants)) / ui)) - 1
    last = int(math.ceil((t[-1] - np.min(instants)) / ui)) + 1
    shifts = np.arange(first, last + 1)
    values = excess(pulse, instants[None, ...] + ui * shifts.reshape((-1,) + (1,) * instants.ndim))
    return shifts, values


# PEAK-DISTORTION EYE
@dataclass(frozen=True)
class PeakEye:
    phases: np.ndarray  # after the forwarded clock edge at the pad, s
    upper: np.ndarray  # worst 1, V
    lower: np.ndarray  # worst 0, V

    def height(self, phase):
        return float(np.interp(phase, self.phases, self.upper - self.lower))

    def centre(self, phase):
        return float(np.interp(phase, self.phases, (self.upper + self.lower) / 2))

    def edges(self, threshold, phase):
        """Left and right edge of the opening at threshold that holds phase, s.

        Both edges are phase when the eye is shut there.
        """
        inside = (self.upper > threshold) & (self.lower < threshold)
        at = int(np.clip(np.searchsorted(self.phases, phase), 0, self.phases.size - 1))
        if not inside[at]:
            return phase, phase
        left = at
        while left > 0 and inside[left - 1]:
            left -= 1
        right = at
        while right < inside.size - 1 and inside[right + 1]:
            right += 1
        if left == 0 or right == inside.size - 1:
            raise ValueError("the eye is open across the whole phase scan")
        slack = np.minimum(self.upper - threshold, threshold - self.lower)

        def crossing(outside, inner):
            fraction = slack[outside] / (slack[outside] - slack[inner])
            return self.phases[outside] + fraction * (self.phases[inner] - self.phases[outside])

        return float(crossing(left - 1, left)), float(crossing(right + 1, right))

    def width(self, threshold, phase):
        left, right = self.edges(threshold, phase)
        return right - left


def peak_eye(char, step=0.5e-12, arrival=None, pulse=None):
    """Worst 1 and worst 0 against sampling phase, over one UI either side of the reference instant.

    For a pulse h(t) = pulse - idle and cursors h_m at phase p + m ui, the worst 1 is
    idle + sum over m != 0 of min(0, h_m) and the worst 0 is idle + h_0 + sum over m != 0 of max(0, h_m).
    Cursors past the end of the record count as zero, so the record must hold the pulse's tail.
    The reference instant is the forwarded clock edge at the pad for the read pulse, and
    ui / 2 after the step crossing for any other pulse given.
    """
    ui = char.ui
    if pulse is None:
        pulse = char.read_pulse
        arrival = clock_arrival(char) if arrival is None else float(arrival)
    elif arrival is None:
        arrival = ui / 2 + step_crossing(pulse, ui)
    phases = np.arange(-ui, ui + step / 2, step)
    shifts, h = cursors(pulse, ui, arrival + phases)
    main = shifts == 0
    others = h[~main]
    upper = pulse.idle + np.minimum(others, 0).sum(axis=0)
    lower = pulse.idle + h[main][0] + np.maximum(others, 0).sum(axis=0)
    return PeakEye(phases, upper, lower)


def write_eye(char):
    """Peak-distortion write eye at the DRAM pin, at its tallest phase: (height V, width s at its centre)."""
    eye = peak_eye(char, pulse=char.write_pulse)
    best = int(np.argmax(eye.upper - eye.lower))
    phase = eye.phases[best]
    if eye.upper[best] <= eye.lower[best]:
        return float(eye.upper[best] - eye.lower[best]), 0.0
    return eye.height(phase), eye.width(eye.centre(phase), phase)


# BURST EYE
def burst_eye(char, bits, phases, thresholds, first_parity=0, arrival=None, step=1e-12):
    """Eye of one read burst at each slicer, measured as the lane measures the transistors.

    bits: the burst the DRAM sent, after an idle line. phases: (even, odd) sampling instants after
    the forwarded clock edge at the pad, s. thresholds: (even, odd) references, V. Bit k belongs to
    the even slicer when (k + first_parity) is even. Height is the least sampled 1 minus the
    greatest sampled 0 of the slicer's own bits; width is nowdq.measure.eye at the slicer's
    reference with every bit of the burst sampled at that slicer's phase.
    """
    bits = _bits(bits)
    ui = char.ui
    arrival = clock_arrival(char) if arrival is None else float(arrival)
    lead = 2 * ui
    t = np.arange(0.0, lead + arrival + (bits.size + 1) * ui + ui, step)
    v = waveform(char.read_pulse, bits, ui, t - lead)
    result = {"height_v": [], "width_ui": [], "eyes": []}
    for slicer in (0, 1):
        first = lead + arrival + float(phases[slicer])
        own = (np.arange(bits.size) + first_parity) % 2 == slicer
        samples = np.interp(first + np.arange(bits.size) * ui, t, v)
        ones, zeros = samples[own & (bits == 1)], samples[own & (bits == 0)]
        if ones.size == 0 or zeros.size == 0:
            raise ValueError("a slicer's bits of the burst hold no 1 or no 0")
        eye = measure.eye(t, v, ui, first, bits, float(thresholds[slicer]))
        result["height_v"].append(float(ones.min() - zeros.max()))
        result["width_ui"].append(eye.width_ui)
        result["eyes"].append(eye)
    return result


def lane_eye(char, codes, bits=None):
    """The model's eye of the lane's read burst at the codes in use, in the lane's own figures."""
    check(char)
    bits = measure.prbs7(120)[60:] if bits is None else bits
    clock = ClockModel(char)
    phases = slicer_phases(clock, char, codes)
    parity = lock_parity(clock, char, _pi_code(codes.pi))
    dac = np.asarray(char.dac)
    eye = burst_eye(char, bits, phases, (dac[codes.vref_even], dac[codes.vref_odd]), parity)
    return {"read_eye_height_mv": 1e3 * min(eye["height_v"]), "read_eye_width_ui": min(eye["width_ui"])}


def error_pct(model_value, transistor_value):
    """Model against transistors, in % of the transistor figure."""
    if not math.isfinite(model_value) or not math.isfinite(transistor_value) or transistor_value == 0:
        raise ValueError(f"cannot compare {model_value!r} with {transistor_value!r}")
    return 100.0 * abs(model_value - transistor_value) / abs(transistor_value)


# CLOCK PATH
# columns of ClockModel.at after the clock points' shifts
PAD_TO_REF, REPLICA, SLICER, DETECTOR = -4, -3, -2, -1


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _whole_code(code, top):
    if isinstance(code, (bool, np.bool_)) or not isinstance(code, (int, float, np.integer, np.floating)):
        return False
    return math.isfinite(code) and int(code) == code and 0 <= code <= top


class ClockModel:
    """Read clock delays against the interpolator code, temperature and supply.

    The code is unwrapped (n = turns * 256 + code), so pad_to_sclk(n) = phase[n mod 256]
    + period floor(n / 256) + shift, and a tracked instant never jumps by a period. The shift
    is how far the clock points have moved from their own values at the corner's temperature
    and supply, linear between the points' codes and periodic over a turn. pad_to_ref, replica
    and both apertures take no code. Between the characterised temperatures and supplies every
    term is linear in temperature and then in supply, and constant along an axis with one point.
    """

    def __init__(self, char):
        self.period = 2 * float(char.ui)
        self.temp = float(char.temp)
        self.vdd = float(char.vdd)

        # PHASE CURVE
        if not isinstance(char.phase, (list, tuple, np.ndarray)) or len(char.phase) != PI_CODES \
                or not all(_finite(value) for value in np.asarray(char.phase, dtype=object).tolist()):
            raise ValueError(f"phase must hold {PI_CODES} finite delays, one for each interpolator code")
        phase = np.asarray(char.phase, dtype=float)
        # A walk measures each code on the first crossing after its step, which carries up to 5 ps of
        # the step's transient, so a step down by less than a nominal step is taken as measured.
        steps = np.diff(np.append(phase, phase[0] + self.period))
        nominal = self.period / PI_CODES
        if np.any(steps <= -nominal) or np.any(steps >= self.period / 10):
            worst = int(np.flatnonzero((steps <= -nominal) | (steps >= self.period / 10))[0])
            raise ValueError(f"phase step from code {worst} to {(worst + 1) % PI_CODES} is "
                             f"{steps[worst] * 1e12:.1f} ps; every step, 255 to 0 included, must lie above minus "
                             f"one nominal step and under a tenth of the {self.period * 1e12:.0f} ps period")
        self.phase = phase

        # CLOCK POINTS ON A GRID
        if not char.clock:
            raise ValueError("no clock path records")
        grid = {}
        for point in char.clock:
            if not isinstance(point, ClockPoint):
                raise ValueError(f"not a clock point: {point!r}")
            values = (point.temp, point.vdd, point.pad_to_ref, point.pad_to_sclk, point.replica)
            if not all(_finite(value) for value in values) or not _whole_code(point.code, PI_TOP):
                raise ValueError(f"clock point holds a value that is not finite or a code off 0 to {PI_TOP}: {point}")
            codes = grid.setdefault((round(point.temp, 3), round(point.vdd, 4)), {})
            if int(point.code) in codes:
                raise ValueError(f"two clock points at {point.temp} C, {point.vdd} V and code {point.code}")
            codes[int(point.code)] = point
        self.temps = np.array(sorted({temp for temp, _ in grid}))
        self.vdds = np.array(sorted({vdd for _, vdd in grid}))
        self.codes = np.array(sorted(next(iter(grid.values()))))
        for temp in self.temps:
            for vdd in self.vdds:
                if (temp, vdd) not in grid:
                    raise ValueError(f"no clock points at {temp} C and {vdd} V; the points must form a grid")
                if sorted(grid[temp, vdd]) != self.codes.tolist():
                    raise ValueError(f"clock points at {temp} C and {vdd} V are not at the codes of the others")
        corner = (round(self.temp, 3), round(self.vdd, 4))
        if corner not in grid:
            raise ValueError(f"no clock points at the corner's own {self.temp} C and {self.vdd} V")

        # APERTURES AT EVERY GRID POINT
        apertures = {}
        for aperture in char.apertures:
            if not isinstance(aperture, Aperture):
                raise ValueError(f"not an aperture record: {aperture!r}")
            values = (aperture.temp, aperture.vdd, aperture.slicer, aperture.detector)
            if not all(_finite(value) for value in values):
                raise ValueError(f"aperture record holds a value that is not finite: {aperture}")
            key = (round(aperture.temp, 3), round(aperture.vdd, 4))
            if key in apertures:
                raise ValueError(f"two aperture records at {aperture.temp} C and {aperture.vdd} V")
            apertures[key] = aperture

        # TERMS AT EACH GRID POINT
        terms = np.zeros((self.temps.size, self.vdds.size, self.codes.size + 4))
        for i, temp in enumerate(self.temps):
            for j, vdd in enumerate(self.vdds):
                if (temp, vdd) not in apertures:
                    raise ValueError(f"no aperture record at {temp} C and {vdd} V, where there are clock points")
                points = [grid[temp, vdd][code] for code in self.codes]
                shift = np.array([p.pad_to_sclk - grid[corner][p.code].pad_to_sclk for p in points])
                if np.any(abs(shift) >= self.period / 4):
                    raise ValueError(f"clock points at {temp} C and {vdd} V move {np.max(abs(shift)) * 1e12:.0f} ps "
                                     "from the corner's, a quarter period or more, so a delay is unwrapped wrongly")
                aperture = apertures[temp, vdd]
                terms[i, j] = [*shift, np.mean([p.pad_to_ref for p in points]), np.mean([p.replica for p in points]),
                               aperture.slicer, aperture.detector]
        self.terms = terms

        # PERIODIC INTERPOLATION OVER CODE
        code = np.arange(PI_CODES)
        right = np.searchsorted(self.codes, code, side="right") % self.codes.size
        left = (right - 1) % self.codes.size
        low = self.codes[left] - np.where(code < self.codes[left], PI_CODES, 0)
        span = (self.codes[right] - low) % PI_CODES
        span = np.where(span == 0, PI_CODES, span)
        self.left, self.right = left, right
        self.weight = np.where(self.codes.size == 1, 0.0, (code - low) / span)

    def at(self, temp=None, vdd=None):
        """Terms at each temp and vdd: the shift at each of self.codes, pad_to_ref, replica, slicer, detector."""
        temp = np.atleast_1d(np.asarray(self.temp if temp is None else temp, dtype=float))
        vdd = np.atleast_1d(np.asarray(self.vdd if vdd is None else vdd, dtype=float))
        temp, vdd = np.broadcast_arrays(temp, vdd)
        along_temp = _linear(temp, self.temps, self.terms)  # (n, vdds, terms)
        if self.vdds.size == 1:
            return along_temp[:, 0, :]
        index = np.clip(np.searchsorted(self.vdds, vdd) - 1, 0, self.vdds.size - 2)
        weight = ((vdd - self.vdds[index]) / (self.vdds[index + 1] - self.vdds[index]))[:, None]
        rows = np.arange(temp.size)
        return along_temp[rows, index] * (1 - weight) + along_temp[rows, index + 1] * weight

    def delay(self, n, terms):
        """pad_to_sclk at unwrapped codes n with rows of terms from at(), broadcast against each other."""
        terms = np.atleast_2d(terms)
        n, row = np.broadcast_arrays(np.asarray(n), np.arange(terms.shape[0]))
        code = np.mod(n, PI_CODES)
        weight = self.weight[code]
        shift = terms[row, self.left[code]] * (1 - weight) + terms[row, self.right[code]] * weight
        return self.phase[code] + self.period * np.floor_divide(n, PI_CODES) + shift

    def pad_to_sclk(self, n, temp=None, vdd=None):
        return self.delay(n, self.at(temp, vdd))

    def covers(self, low, high, vdd_low, vdd_high):
        # records give vdd to 4 digits
        return (self.temps[0] <= low + 1e-9 and self.temps[-1] >= high - 1e-9
                and self.vdds[0] <= vdd_low * (1 + 1e-3) and self.vdds[-1] >= vdd_high * (1 - 1e-3))


def detector_state(clock, n, temp=None, vdd=None, shift=0.0, terms=None):
    """Phase detector decision: 1 when the replica-clocked strongarm samples the reference converter high.

    It decides at pad_to_sclk + replica + detector aperture after a rising forwarded clock edge
    at the pad, and the reference converter's output rises pad_to_ref after that edge and stays
    high for half a period. Its null is pad_to_sclk + replica + detector = pad_to_ref modulo half
    a period, where the slicers decide at pad_to_ref - replica + slicer - detector.
    """
    terms = clock.at(temp, vdd) if terms is None else terms
    instant = clock.delay(n, terms) + shift + terms[..., REPLICA] + terms[..., DETECTOR]
    return np.mod(instant - terms[..., PAD_TO_REF], clock.period) < clock.period / 2


def sampling_instant(clock, n, temp=None, vdd=None, shift=0.0):
    """Even slicer's decision after the rising forwarded clock edge at the pad: pad_to_sclk + slicer aperture."""
    terms = clock.at(temp, vdd)
    return clock.delay(n, terms) + shift + terms[..., SLICER]


def lock_parity(clock, char, pi, temp=None, vdd=None, shift=0.0):
    """0 when the even slicer (sclk) takes the even bit indices at this code, else 1.

    Bit 2m is centred on the m-th rising forwarded edge at the pad, and the even slicer decides
    the bit whose centre lies a whole number of UIs before its decision, so the parity is that
    number's.
    """
    _, whole = residual(sampling_instant(clock, pi, temp, vdd, shift), char.ui)
    return int(whole[0] % 2)


def residual(instant, ui):
    """Instant folded to within half a UI of the nearest clock edge, and the number of UIs taken off."""
    whole = np.floor(np.asarray(instant) / ui + 0.5)
    return np.asarray(instant) - whole * ui, whole.astype(int)


# DUTY SENSORS
def sensor_difference(sensor, code):
    """DC difference a - b of the sensed pair at a DCC code, extrapolated past the measured codes."""
    return _linear(np.asarray(code, dtype=float), sensor.codes, sensor.difference)


def sensor_spacing(sensor, code):
    return _linear(np.asarray(code, dtype=float), sensor.codes, sensor.spacing)


def duty_difference(char, side, duty):
    """Extra DC difference of a sensed pair for an input duty error (0.03 for 53 %).

    The duty error becomes an edge spacing (tx: 2 duty T, rx: duty T) and the record's own
    slope of difference against spacing gives volts, 2 duty swing for a clean square pair.
    """
    sensor = getattr(char, f"sensor_{side}")
    spacing = np.asarray(sensor.spacing, dtype=float)
    difference = np.asarray(sensor.difference, dtype=float)
    if np.ptp(spacing) <= 0:
        raise ValueError(f"sensor_{side} spacing does not change with code")
    slope = np.polyfit(spacing, difference, 1)[0]
    period = 2 * char.ui
    return float(slope * (2 if side == "tx" else 1) * duty * period)


def trip_codes(sensor, extra=0.0, offset=0.0):
    """Codes at which each swap state's decision first differs from its decision at code 0."""
    codes = np.arange(DCC_TOP + 1)
    difference = sensor_difference(sensor, codes) + extra
    trips = []
    for chop in (0, 1):
        decision = comparator(difference, sensor.thresholds, chop, offset)
        changed = np.flatnonzero(decision != decision[0])
        if changed.size == 0:
            raise ValueError(f"duty sensor never trips in swap state {chop} over the DCC range")
        trips.append(int(changed[0]))
    return trips


def comparator(difference, thresholds, chop, offset=0.0):
    """Raw comparator output: chop 0 decides a - b > thresholds[0], chop 1 (inputs swapped) a - b < thresholds[1].

    An extra input offset moves the two thresholds apart, by -offset and +offset, so their mean holds.
    """
    difference = np.asarray(difference, dtype=float)
    if chop:
        return difference < thresholds[1] + offset
    return difference > thresholds[0] - offset


def dcc_code(sensor, extra=0.0, offset=0.0):
    """Mean of the two trip codes (review finding R1)."""
    first, second = trip_codes(sensor, extra, offset)
    return int(math.floor((first + second) / 2 + 0.5))


# PHASE ACQUISITION
def _pi_code(code):
    if not _whole_code(code, PI_TOP):
        raise ValueError(f"interpolator code must be a whole number from 0 to {PI_TOP}, not {code!r}")
    return int(code)


def acquire(clock, start=0, temp=None, vdd=None, shift=0.0):
    """Lock code as the logic acquires it, and the detector's state there.

    The code walks up from start, wrapping, and the first change of the detector's decision is
    taken, of either polarity. A detector that does not change within one turn plus 16 codes
    fails, as it fails the logic's phase step.
    """
    n = _pi_code(start) + np.arange(ACQUIRE_CODES + 1)
    state = detector_state(clock, n, temp, vdd, shift)
    changed = np.flatnonzero(state[1:] != state[0])
    if changed.size == 0:
        raise ValueError(f"the phase detector never changes state within {ACQUIRE_CODES} codes from code {start}")
    first = changed[0] + 1
    return int(n[first] % PI_CODES), bool(state[first])


def lock_state(clock, pi, temp=None, vdd=None):
    """The detector's state on the far side of the transition at pi, which tracking steps back from.

    pi is the code after a change, as acquired, or the code before it, the other half of the
    dither. A code at no transition raises, because the polarity that the logic follows is then unknown.
    """
    below, at, above = detector_state(clock, _pi_code(pi) + np.arange(-1, 2), temp, vdd)
    if below != at:
        return bool(at)
    if above != at:
        return bool(above)
    raise ValueError(f"interpolator code {pi} is not at a transition of the phase detector")


def ideal_codes(char):
    """Codes that a correct training would reach on this record, for tests and standalone use."""
    check(char)
    clock = ClockModel(char)
    pi, _ = acquire(clock)
    codes = Codes(dcc_tx=dcc_code(char.sensor_tx), dcc_rx=dcc_code(char.sensor_rx), pi=pi)
    eye = peak_eye(char)
    phases = slicer_phases(clock, char, codes)
    dac = np.asarray(char.dac)
    for name, phase in zip(("vref_even", "vref_odd"), phases):
        centre = eye.centre(phase) - char.slicer.offset
        setattr(codes, name, int(np.argmin(abs(dac - centre))))
    return codes


def slicer_phases(clock, char, codes, temp=None, vdd=None, shift=0.0):
    """(even, odd) decision instants after the forwarded clock edge at the pad that centres their bits, s."""
    even, _ = residual(sampling_instant(clock, _pi_code(codes.pi), temp, vdd, shift), char.ui)
    odd = even + sensor_spacing(char.sensor_rx, codes.dcc_rx)
    return float(even[0]), float(odd[0])


# PLANT FOR THE LOGIC BENCH
class Plant:
    """The analog side as the RTL sees it: duty comparators, phase detector and slicers.

    sensor_offset_*: extra comparator input offset, V. duty_error_*: extra DC difference of the
    sensed pair, V (duty_difference converts a duty error). clock_stuck: no forwarded clock, so
    the detector and the slicers never fire and hold 0. phase_shift: extra pad-to-sclk delay, s,
    in every instant the plant computes; a bench may change the attribute while it runs.
    """

    def __init__(self, char, *, sensor_offset_tx=0.0, sensor_offset_rx=0.0, duty_error_tx=0.0,
                 duty_error_rx=0.0, clock_stuck=False, seed=1, slicer_offsets=(0.0, 0.0),
                 temp=None, vdd=None, phase_shift=0.0):
        self.char = check(char)
        self.clock = ClockModel(char)
        self.offset = {"tx": float(sensor_offset_tx), "rx": float(sensor_offset_rx)}
        self.extra = {"tx": float(duty_error_tx), "rx": float(duty_error_rx)}
        self.clock_stuck = bool(clock_stuck)
        self.random = np.random.default_rng(seed)
        self.slicer_offsets = tuple(float(x) + char.slicer.offset for x in slicer_offsets)
        self.temp = char.temp if temp is None else float(temp)
        self.vdd = char.vdd if vdd is None else float(vdd)
        self.phase_shift = float(phase_shift)
        self.dcc_rx = None
        self.arrival = clock_arrival(char)
        self.filter = {}  # side: (code, time of the change, value then)
        self.last_read = {}

    # DUTY SENSORS
    def difference(self, side, code):
        """Settled DC difference a - b of a side's sensed pair at a DCC code, V."""
        sensor = self._sensor(side)
        return float(sensor_difference(sensor, code)) + self.extra[side]

    def _sensor(self, side):
        if side not in ("tx", "rx"):
            raise ValueError(f"side must be 'tx' or 'rx', not {side!r}")
        return getattr(self.char, f"sensor_{side}")

    def _code(self, code):
        if not _whole_code(code, DCC_TOP):
            raise ValueError(f"DCC code must be a whole number from 0 to {DCC_TOP}, not {code!r}")
        return int(code)

    def set_code(self, side, code, time):
        """The code on the DCC input changes at time (s); the low-pass filter starts from where it is."""
        code = self._code(code)
        if side == "rx":
            self.dcc_rx = code
        if side not in self.filter:
            # the first code seen has been applied long enough to settle
            self.filter[side] = (code, float(time), self.difference(side, code))
            return
        old, _, _ = self.filter[side]
        if code != old:
            self.filter[side] = (code, float(time), self.sensed(side, time))

    def sensed(self, side, time):
        """Filtered difference at time: first order toward the present code's difference."""
        if side not in self.filter:
            raise ValueError(f"no DCC code applied yet on the {side} side")
        code, since, start = self.filter[side]
        if time < since:
            raise ValueError(f"time {time} s runs back before the last code change at {since} s")
        target = self.difference(side, code)
        return target + (start - target) * math.exp(-(time - since) / self.char.filter_tau)

    def sensor(self, side, code, chop, time):
        """Comparator decision at time (s) with the DCC at code.

        A code that set_code did not announce is taken to have changed at the previous read of
        this side, because the logic applies a new code right after a read. With chop 1 the
        inputs are swapped, so the raw decision is 1 when a - b is below thresholds[1].
        """
        sensor = self._sensor(side)
        code = self._code(code)
        if side in self.filter and code != self.filter[side][0]:
            self.set_code(side, code, max(self.last_read.get(side, time), self.filter[side][1]))
        else:
            self.set_code(side, code, time)
        self.last_read[side] = time
        value = self.sensed(side, time)
        return bool(comparator(value, sensor.thresholds, int(bool(chop)), self.offset[side]))

    # PHASE DETECTOR
    def detector(self, pi):
        """q_dll at interpolator code pi: True when the detector samples the reference converter high."""
        pi = _pi_code(pi)
        if self.clock_stuck:
            return False
        return bool(detector_state(self.clock, pi, self.temp, self.vdd, self.phase_shift)[0])

    def lock_parity(self, pi):
        """0 when the even slicer (sclk) takes the even bit indices at code pi, else 1."""
        return lock_parity(self.clock, self.char, _pi_code(pi), self.temp, self.vdd, self.phase_shift)

    # SLICERS
    def phases(self, pi, dcc_rx=None):
        """(even, odd) decision instants after the clock edge at the pad that centres the bit, s."""
        instant = sampling_instant(self.clock, _pi_code(pi), self.temp, self.vdd, self.phase_shift)
        even, _ = residual(instant, self.char.ui)
        if dcc_rx is None:
            dcc_rx = self.dcc_rx if self.dcc_rx is not None else dcc_code(self.char.sensor_rx)
        odd = even + sensor_spacing(self.char.sensor_rx, self._code(dcc_rx))
        return float(even[0]), float(odd[0])

    def slicer_bits(self, bits, vref_even, vref_odd, pi, first_parity=0, dcc_rx=None):
        """Slicer decisions (0/1) for every bit sent, bit k by the even slicer when (k + first_parity) is even.

        A decision is v_pad(instant) + noise > dac[vref] + offset, the pad voltage by superposition
        of the read pulse, with the line idle before the first bit.
        """
        bits = _bits(bits)
        _pi_code(pi)
        for code in (vref_even, vref_odd):
            if not _whole_code(code, VREF_TOP):
                raise ValueError(f"reference code must be a whole number from 0 to {VREF_TOP}, not {code!r}")
        if self.clock_stuck:
            return np.zeros(bits.size, dtype=np.int8)

        char = self.char
        zeros = (bits == 0).astype(float)
        own = (np.arange(bits.size) + first_parity) % 2
        pad = np.empty(bits.size)
        for slicer, phase in enumerate(self.phases(pi, dcc_rx)):
            shifts, h = cursors(char.read_pulse, char.ui, np.array([self.arrival + phase]))
            h = h[:, 0]
            # v_k = idle + sum over m of zeros[k - m] h_m; m < 0 are later bits
            full = np.convolve(zeros, h)
            index = np.arange(bits.size) - shifts[0]
            valid = (index >= 0) & (index < full.size)
            total = np.zeros(bits.size)
            total[valid] = full[index[valid]]
            pad[own == slicer] = char.read_pulse.idle + total[own == slicer]

        dac = np.asarray(char.dac)
        threshold = np.where(own == 0, dac[int(vref_even)] + self.slicer_offsets[0],
                             dac[int(vref_odd)] + self.slicer_offsets[1])
        noise = self.random.normal(0.0, char.slicer.noise_rms, bits.size)
        return (pad + noise > threshold).astype(np.int8)


# PHASE TRACKING
def _track(clock, char, pi, profiles, profile, step_sign, step_gap):
    """Even slicer's decision instants as the loop tracks, one run per element of profile.

    profiles holds the temperature at every gap, a row for each profile. In each idle gap the
    code moves one step, down when the detector reads the state found past the transition at
    pi and up otherwise, as the logic tracks, and it wraps. The supply steps by step_sign times
    5 % (none at 0) right after gap step_gap. Returns the least and greatest instant after the
    forwarded clock edge over each run, and the least and greatest unwrapped code it visits.
    """
    ui = char.ui
    gaps = profiles.shape[1] - 1
    supplies = char.vdd * np.array([1.0, 1 + SUPPLY_STEP, 1 - SUPPLY_STEP])
    table = np.stack([np.stack([clock.at(temps, np.full(temps.shape, vdd)) for vdd in supplies])
                      for temps in profiles])  # (profile, supply, gap, term)
    stepped = np.where(step_sign > 0, 1, 2)
    past = lock_state(clock, pi)
    _, whole = residual(sampling_instant(clock, pi), ui)

    def move(n, terms):
        state = detector_state(clock, n, terms=terms)
        return n + np.where(state == past, -1, 1)

    def instants(n, terms):
        return clock.delay(n, terms) + terms[:, SLICER] - whole[0] * ui

    # tracking at the start temperature first
    code = np.full(profile.size, pi)
    for _ in range(SETTLE_GAPS):
        code = move(code, table[profile, 0, 0])

    low = np.full(profile.size, np.inf)
    high = np.full(profile.size, -np.inf)
    lowest, highest = code.copy(), code.copy()
    for gap in range(gaps):
        during = np.where((step_sign != 0) & (gap > step_gap), stepped, 0)
        after = np.where((step_sign != 0) & (gap >= step_gap), stepped, 0)
        code = move(code, table[profile, during, gap])
        lowest, highest = np.minimum(lowest, code), np.maximum(highest, code)
        for edge in (gap, gap + 1):
            values = instants(code, table[profile, after, edge])
            low = np.minimum(low, values)
            high = np.maximum(high, values)
    return low, high, lowest, highest


# READ TIMING MARGIN
@dataclass
class Margin:
    margin_ui: float  # the smaller slicer's setup plus hold
    slicers: list  # per slicer: worst setup and hold over the worst run, s, and its reference edges
    worst_run: str
    lines: dict  # budget lines, UI
    codes: Codes
    loss: float  # taken off setup and off hold: half the slicer window, jitter and the interpolator step, s
    code_range: tuple  # least and greatest unwrapped interpolator code over the runs


def read_margin(char, codes=None):
    """Read setup plus hold margin through the temperature ramp and a supply step (the specification's read_margin).

    For each slicer, setup = instant - left eye edge and hold = right eye edge - instant at its
    reference on the peak-distortion eye, each less half the slicer window, 7.03 sigma of 3 ps
    random jitter and the interpolator's largest step over the codes in use. The margin is the
    worst setup over the run plus the worst hold over the run (review finding R14), or the worse
    of the two alone when it is negative, so a sampling point outside the eye never passes. The
    run ramps -20 to 105 C at 10 C/ms each way, moves the interpolator code one step in each idle
    gap as the logic tracks, and steps the supply by +5 % or -5 % right after a gap at one of
    several instants; the worst run counts. The code's dither about the null is part of the run
    as well, so it is counted twice, which errs low. The budget lines are estimated apart from
    the run and are for the datasheet.
    """
    check(char)
    clock = ClockModel(char)
    if not clock.covers(RAMP_LOW, RAMP_HIGH, char.vdd * (1 - SUPPLY_STEP), char.vdd * (1 + SUPPLY_STEP)):
        raise ValueError(f"clock records span {clock.temps[0]} to {clock.temps[-1]} C and {clock.vdds[0]} to "
                         f"{clock.vdds[-1]} V, not the ramp and the supply step")
    codes = ideal_codes(char) if codes is None else codes
    pi = _pi_code(codes.pi)
    ui = char.ui
    gaps = int(round((RAMP_HIGH - RAMP_LOW) / RAMP_RATE / GAP))

    # scenarios: each direction without a step, then each sign at each instant
    instants = np.linspace(0, gaps - 1, STEP_INSTANTS).round().astype(int)
    scenarios = []
    for way, label in ((0, "up"), (1, "down")):
        scenarios.append((way, 0, gaps, f"ramp {label}, no step"))
        for polarity in (1, -1):
            scenarios += [(way, polarity, gap, f"ramp {label}, {polarity * SUPPLY_STEP:+.0%} supply after gap {gap}")
                          for gap in instants]
    way, sign, step_gap = (np.array(column) for column in list(zip(*scenarios))[:3])
    names = [scenario[3] for scenario in scenarios]
    ramp = RAMP_LOW + RAMP_RATE * GAP * np.arange(gaps + 1)
    low, high, lowest, highest = _track(clock, char, pi, np.stack([ramp, ramp[::-1]]), way, sign, step_gap)

    # largest interpolator step over the codes in use
    corner = clock.at()
    visited = np.arange(int(lowest.min()) - 1, int(highest.max()) + 1)
    if char.walked:
        first, count = char.walked
        outside = sorted({int(code) % PI_CODES for code in np.append(visited, visited[-1] + 1)
                          if (code - first) % PI_CODES > count})
        if outside:
            raise ValueError(f"the loop visits codes {outside[0]} to {outside[-1]} outside the walked codes "
                             f"{first} to {(first + count) % PI_CODES}")
    step = float(np.max(clock.delay(visited + 1, corner) - clock.delay(visited, corner)))

    # eye edges at each slicer's reference
    eye = peak_eye(char)
    even, odd = slicer_phases(clock, char, codes)
    spacing = odd - even
    dac = np.asarray(char.dac)
    loss = char.slicer.window / 2 + JITTER_SIGMAS * RANDOM_JITTER + step
    slicers = []
    margins = []
    for name, phase, code, shift in (("even", even, codes.vref_even, 0.0), ("odd", odd, codes.vref_odd, spacing)):
        threshold = dac[code] + char.slicer.offset
        left, right = eye.edges(threshold, phase)
        setup = low + shift - left - loss
        hold = right - (high + shift) - loss
        total = np.where((setup >= 0) & (hold >= 0), setup + hold, np.minimum(setup, hold))
        slicers.append({"name": name, "left": left, "right": right, "threshold": float(threshold),
                        "setup": setup, "hold": hold, "margin": total})
        margins.append(total)

    # worst run, then worst slicer in it
    per_run = np.minimum(margins[0], margins[1])
    run = int(np.argmin(per_run))
    summary = []
    for slicer in slicers:
        summary.append({"name": slicer["name"], "setup_s": float(slicer["setup"][run]),
                        "hold_s": float(slicer["hold"][run]), "margin_ui": float(slicer["margin"][run] / ui),
                        "left_s": slicer["left"], "right_s": slicer["right"], "threshold_v": slicer["threshold"]})

    # REPLICA, APERTURES AND SUPPLY STEP LINES
    temps = np.linspace(RAMP_LOW, RAMP_HIGH, 126)
    terms = clock.at(temps, np.full(temps.shape, char.vdd))
    drift = float(np.ptp(terms[:, PAD_TO_REF] - terms[:, REPLICA]))
    mismatch = float(np.max(abs(clock.terms[..., DETECTOR] - clock.terms[..., SLICER])))

    # The step line is the decision instant's peak to peak at the corner temperature, from before
    # the step through re-tracking (review finding P3), stepped in either half of the dither.
    steady = np.full((1, 16 + RETRACK_GAPS + 1), char.temp)
    step_sign, step_gap = np.array([1, 1, -1, -1]), np.array([16, 17, 16, 17])
    step_low, step_high, _, _ = _track(clock, char, pi, steady, np.zeros(4, dtype=int), step_sign, step_gap)

    lines = {
        "eye_width": min(s["right_s"] - s["left_s"] for s in summary) / ui,
        "window": char.slicer.window / ui,
        "jitter": 2 * JITTER_SIGMAS * RANDOM_JITTER / ui,
        "spacing_error": abs(spacing) / ui,
        "pi_step": 2 * step / ui,
        "replica_drift": drift / ui,
        "aperture_mismatch": mismatch / ui,
        "supply_step": float(np.max(step_high - step_low)) / ui,
        "excursion": float(high[run] - low[run]) / ui,
    }
    return Margin(float(per_run[run] / ui), summary, names[run], lines, codes, loss,
                  (int(lowest.min()), int(highest.max())))


# FIGURES
def figures(char, codes=None, margin=None):
    """Model figures for the bench: read_margin_ui, and the peak-distortion read_eye_height_mv and read_eye_width_ui."""
    check(char)
    codes = ideal_codes(char) if codes is None else codes
    clock = ClockModel(char)
    eye = peak_eye(char)
    dac = np.asarray(char.dac)
    heights, widths = [], []
    for phase, code in zip(slicer_phases(clock, char, codes), (codes.vref_even, codes.vref_odd)):
        heights.append(eye.height(phase))
        widths.append(eye.width(dac[code] + char.slicer.offset, phase) / char.ui)
    margin = margin or read_margin(char, codes)
    return {"read_margin_ui": margin.margin_ui,
            "read_eye_height_mv": 1e3 * min(heights),
            "read_eye_width_ui": min(widths)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="model figures from a characterisation record")
    parser.add_argument("record")
    parser.add_argument("--codes", help="dcc_tx=N,dcc_rx=N,pi=N,vref_even=N,vref_odd=N")
    args = parser.parse_args(argv)
    try:
        char = load(args.record)
        codes = Codes.parse(args.codes) if args.codes else ideal_codes(char)
        margin = read_margin(char, codes)
        values = figures(char, codes, margin)
    except ValueError as exc:
        print(f"model failed: {exc}", file=sys.stderr)
        return 1
    for key, value in values.items():
        print(f"{key} = {value:.6g}")
    for key, value in margin.lines.items():
        print(f"budget_{key}_ui = {value:.4f}")
    print(f"worst run: {margin.worst_run}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
