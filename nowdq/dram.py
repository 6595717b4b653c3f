import math
from dataclasses import dataclass

import numpy as np

UI = 500e-12
EDGE = 60e-12  # 0-100 %
RAMP = 100e-12  # driver and termination switches, 0-100 %
DRIVER_OHMS = 40.0
TERMINATION_OHMS = 60.0
PIN_CAPACITANCE = 250e-15
SUPPLY = "vddq_dram"
PIN = "dq_dram"
CLOCK_PINS = ("rck_p_dram", "rck_n_dram")


def _positive(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{name} must be a number, not {value!r}") from exc
    if not math.isfinite(number) or number <= 0:
        raise ValueError(f"{name} must be finite and > 0, not {value!r}")
    return number


def _time(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{name} must be a number, not {value!r}") from exc
    if not math.isfinite(number) or number < 0:
        raise ValueError(f"{name} must be finite and >= 0, not {value!r}")
    return number


def _bits(bits):
    try:
        bits = list(bits)
    except TypeError as exc:
        raise ValueError(f"bits must be a sequence of 0 and 1, not {bits!r}") from exc
    if not bits:
        raise ValueError("no bits")
    for bit in bits:
        if isinstance(bit, str) or bit not in (0, 1):
            raise ValueError(f"bits must be 0 or 1, not {bit!r}")
    return [int(bit) for bit in bits]


# WAVEFORMS
def data_points(bits, ui=UI, start=0.0, edge=EDGE):
    """PWL points (time, level 0..1) whose transitions are centred on start + k ui."""
    bits = _bits(bits)
    ui = _positive("ui", ui)
    start = _time("start", start)
    edge = _positive("edge", edge)
    if edge >= ui:
        raise ValueError(f"edge {edge} not shorter than the UI {ui}")
    points = [(0.0, bits[0])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            centre = start + index * ui
            points += [(centre - edge / 2, bits[index - 1]), (centre + edge / 2, bits[index])]
    return points


def window_points(windows, ramp=RAMP):
    """PWL points (time, level 0..1) that are on inside each (on, off) window.

    Each ramp is centred on its switching time. A window that opens at 0 is on from the start.
    """
    ramp = _positive("ramp", ramp)
    points = [(0.0, 0)]
    last = -math.inf
    for window in windows:
        try:
            on, off = window
        except (TypeError, ValueError) as exc:
            raise ValueError(f"a window is a pair (on, off), not {window!r}") from exc
        on, off = _time("on", on), _time("off", off)
        if on == 0 and last == -math.inf and off > ramp:
            points = [(0.0, 1), (off - ramp / 2, 1), (off + ramp / 2, 0)]
        elif on - ramp / 2 <= max(last, 0.0) or off - on <= ramp:
            raise ValueError(f"window {window!r} overlaps, starts too early or is shorter than the ramp")
        else:
            points += [(on - ramp / 2, 0), (on + ramp / 2, 1), (off - ramp / 2, 1), (off + ramp / 2, 0)]
        last = off + ramp / 2
    return points


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {level:.6g}" for time, level in points) + ")"


def level_at(points, time):
    times, levels = zip(*points)
    return np.interp(time, times, levels)


# SPICE
def supply(level="vddq"):
    return f"v{SUPPLY} {SUPPLY} 0 {{{level}}}"


def driver(bits, ui=UI, start=0.0, windows=(), pin=PIN, edge=EDGE, ramp=RAMP, name="dq"):
    """40 ohm push-pull Thevenin source, high impedance outside the windows.

    Its current comes from its own B source, so i(vvddq_dram) carries the termination only.
    """
    return "\n".join([
        f"vlevel_{name} level_{name} 0 {pwl(data_points(bits, ui, start, edge))}",
        f"bsource_{name} source_{name} 0 v = v({SUPPLY}) * v(level_{name})",
        f"venable_{name} enable_{name} 0 {pwl(window_points(windows, ramp))}",
        f"bdrive_{name} source_{name} {pin} i = (v(source_{name}) - v({pin})) * v(enable_{name}) / {DRIVER_OHMS:g}",
    ])


def termination(windows=(), pin=PIN, ramp=RAMP, name="dq"):
    """60 ohm to the DRAM supply, on inside the windows."""
    return "\n".join([
        f"vodt_{name} odt_{name} 0 {pwl(window_points(windows, ramp))}",
        f"bodt_{name} {SUPPLY} {pin} i = (v({SUPPLY}) - v({pin})) * v(odt_{name}) / {TERMINATION_OHMS:g}",
    ])


def clock_delay(ui=UI, read_start=0.0, edge=EDGE):
    """PULSE delay of rck_p, so its rising edges cross mid-level at read_start + (2k + 1/2) ui."""
    ui = _positive("ui", ui)
    read_start = _time("read_start", read_start)
    edge = _positive("edge", edge)
    if edge >= ui:
        raise ValueError(f"edge {edge} not shorter than the UI {ui}")
    return (read_start + ui / 2 - edge / 2) % (2 * ui)


def forwarded_clock(ui=UI, read_start=0.0, pins=CLOCK_PINS, edge=EDGE):
    """Free-running clock at 1 / (2 ui), each leg 40 ohm push-pull, edges in the middle of each read bit."""
    delay = clock_delay(ui, read_start, edge)
    lines = []
    for leg, pin, (low, high) in zip(("p", "n"), pins, ((0, 1), (1, 0))):
        lines += [
            f"vphase_rck_{leg} phase_rck_{leg} 0 pulse({low} {high} {delay:.6g} {edge:.6g} {edge:.6g} "
            f"{ui - edge:.6g} {2 * ui:.6g})",
            # mid-level until the first edge, so AC coupling at the controller starts settled
            f"bsource_rck_{leg} source_rck_{leg} 0 v = v({SUPPLY}) * (time < {delay:.6g} ? 0.5 : v(phase_rck_{leg}))",
            f"rdrive_rck_{leg} source_rck_{leg} {pin} {DRIVER_OHMS:g}",
            f"cpin_rck_{leg} {pin} 0 {PIN_CAPACITANCE:.6g}",
        ]
    return "\n".join(lines)


def dram_end(read_bits, ui=UI, read_start=0.0, read_windows=(), write_windows=(), pin=PIN,
             clock_pins=CLOCK_PINS, level="vddq", edge=EDGE, ramp=RAMP):
    """The whole DRAM end: supply, DQ driver and termination, pin capacitance, forwarded clock."""
    return "\n".join([
        "* DRAM END",
        supply(level),
        driver(read_bits, ui, read_start, read_windows, pin, edge, ramp),
        termination(write_windows, pin, ramp),
        f"cpin_dq {pin} 0 {PIN_CAPACITANCE:.6g}",
        forwarded_clock(ui, read_start, clock_pins, edge),
        "",
    ])


# WRITE SAMPLER
@dataclass(frozen=True)
class WriteSample:
    bits: list
    times: np.ndarray  # sampling instants, s
    phase: float  # after the start of each bit, s
    width: float  # widest opening at vref over the burst, s
    vref: float


def sample_write(time, voltage, start, count, ui=UI, vref=None):
    """Sample a write burst at the centre of its widest eye.

    start is where bit 0 begins at the pin, known to within half a UI. Without vref the
    threshold is the mid-point of the high and low levels, the medians of the samples above
    and below the burst's mid-range.
    """
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape or len(time) < 2:
        raise ValueError("time and voltage must be 1-D arrays of one length, at least 2")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise ValueError("waveform holds a NaN or an infinity")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must rise monotonically")
    ui = _positive("ui", ui)
    start = _time("start", start)
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 1:
        raise ValueError(f"count must be a whole number >= 1, not {count!r}")
    end = start + count * ui
    if start < time[0] or end > time[-1]:
        raise ValueError(f"burst {start:.4g} to {end:.4g} s lies outside the waveform")

    # Burst on a fine grid
    steps = 200
    grid = start + np.arange(count * steps + 1) * ui / steps
    burst = np.interp(grid, time, voltage)

    # Threshold
    if vref is None:
        middle = (burst.max() + burst.min()) / 2
        high, low = burst[burst > middle], burst[burst < middle]
        if not len(high) or not len(low):
            raise ValueError("burst holds one level only, give vref")
        vref = (np.median(high) + np.median(low)) / 2
    try:
        vref = float(vref)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"vref must be a number, not {vref!r}") from exc
    if not math.isfinite(vref):
        raise ValueError(f"vref must be finite, not {vref!r}")

    # Crossings folded into one UI
    above = burst > vref
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (vref - burst[index]) / (burst[index + 1] - burst[index])
    phases = np.sort(((grid[index] + fraction * ui / steps - start) % ui))

    # Widest gap between crossings
    if len(phases) == 0:
        phase, width = ui / 2, ui
    else:
        gaps = np.diff(np.concatenate([phases, [phases[0] + ui]]))
        widest = int(np.argmax(gaps))
        phase, width = (phases[widest] + gaps[widest] / 2) % ui, float(gaps[widest])

    instants = start + np.arange(count) * ui + phase
    bits = [int(value > vref) for value in np.interp(instants, time, voltage)]
    return WriteSample(bits, instants, float(phase), width, vref)
