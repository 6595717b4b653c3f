"""Block characterisation at one corner on transistors, the model's only source of parameters."""

import argparse
import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from nowdq import dram, measure, spice
from nowdq.codes import DCC_BITS, PI_BITS, VREF_BITS
from nowdq.decks import EDGE, PERIOD, SOLVER, TIMING_SOLVER, TIMING_STEP, UI, Deck, cpu_seconds
from nowdq.spice import ROOT, SimulationError


# RECORDS
@dataclass
class Pulse:
    """Response at a node to one isolated bit against an idle background, on a uniform grid.

    POD idles high, so the bit is a single low UI. The bit's nominal launch (its first edge at
    the driving source) is at time 0; v[k] is the node voltage at t0 + k * dt.
    """
    t0: float
    dt: float
    v: list
    idle: float  # node voltage with the line idle (driver off), V

    def samples(self):
        return self.t0 + self.dt * np.arange(len(self.v)), np.asarray(self.v, dtype=float)


@dataclass
class Slicer:
    offset: float  # input-referred offset at nominal, V (zero without mismatch)
    noise_rms: float  # input-referred noise from .noise, V rms
    aperture: float  # decision instant after the clock's 50 % crossing, s
    window: float  # setup plus hold window, s
    step: float = 0.02  # input step at which aperture and window were taken, V


@dataclass
class Sensor:
    """Duty sensor of one side: DC difference a - b at which the decision flips, per swap state."""
    thresholds: list  # [chop 0, chop 1], V, both in a - b terms
    codes: list  # DCC codes at which the pair's DC difference was taken
    difference: list  # DC difference of the sensed pair at those codes, V
    spacing: list  # edge spacing error at those codes (tx: even minus odd half period; rx: sclk to sclk_b minus T/2), s
    cm: float = 0.0  # common mode of the sensed pair, at which the thresholds were taken, V


@dataclass
class ClockPoint:
    """Read clock path at one temperature, supply and interpolator code."""
    temp: float
    vdd: float
    code: int
    pad_to_ref: float  # forwarded clock rising edge at the pad to the reference converter's rising output, s
    pad_to_sclk: float  # the same pad edge to the sclk rising edge it produces, s
    replica: float  # sclk rising to the replica output rising, s


@dataclass
class Aperture:
    """Decision instants of the slicer and the phase detector at one temperature and supply."""
    temp: float
    vdd: float
    slicer: float  # after sclk's 50 % crossing, for the data step, s
    detector: float  # after the replica output's 50 % crossing, for the detector's CMOS input, s


@dataclass
class Characterisation:
    corner: str
    vdd: float
    vddq: float
    temp: float
    ui: float
    read_pulse: Pulse  # at the slicer input (pad), DRAM bench driving through the channel
    write_pulse: Pulse  # at the DRAM pin, controller driving
    slicer: Slicer
    dac: list  # reference DAC output per code, V
    sensor_tx: Sensor
    sensor_rx: Sensor
    filter_tau: float  # duty sensor low-pass time constant, s
    clock_flight: float  # forwarded clock from the DRAM bench's rising source edge to the pad's rising crossing, s
    phase: list = field(default_factory=list)  # pad_to_sclk at codes 0 to 255 at the corner's temp and vdd, s, rising
    clock: list = field(default_factory=list)  # ClockPoint records
    apertures: list = field(default_factory=list)  # Aperture records
    walked: list = field(default_factory=list)  # [first, count]: codes first to first + count walked, wrapping; empty for a whole turn
    notes: dict = field(default_factory=dict)  # what was run, CPU seconds, settling found

    def to_json(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def from_json(cls, path):
        data = json.loads(Path(path).read_text())
        data["read_pulse"] = Pulse(**data["read_pulse"])
        data["write_pulse"] = Pulse(**data["write_pulse"])
        data["slicer"] = Slicer(**data["slicer"])
        data["sensor_tx"] = Sensor(**data["sensor_tx"])
        data["sensor_rx"] = Sensor(**data["sensor_rx"])
        data["clock"] = [ClockPoint(**point) for point in data["clock"]]
        data["apertures"] = [Aperture(**point) for point in data.get("apertures", [])]
        return cls(**data)


# MEASUREMENT
def uniform(t, v, start, dt, count):
    """v on the grid start + k dt, k < count, by linear interpolation inside the record."""
    if dt <= 0 or count < 2:
        raise ValueError(f"grid of {count} points at {dt} s is empty")
    return measure.sample(t, v, start + dt * np.arange(count))


def threshold_from_ramp(levels, decisions, tolerance=0.1):
    """Input level at which a comparator's decisions flip, and whether 1 lies above it.

    The decisions are sorted by level and split where the fewest of them disagree with a
    single threshold. Two decisions near the threshold may disagree (a comparator near its
    flip leans on its last decision); more than that and more than a share tolerance of them
    means that the record does not show one threshold.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if levels.ndim != 1 or decisions.shape != levels.shape:
        raise ValueError("levels and decisions must be flat and of one length")
    if len(levels) < 4:
        raise ValueError(f"{len(levels)} decisions are too few for a threshold")
    if not np.all(np.isfinite(levels)):
        raise ValueError("levels hold a NaN or an infinity")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise ValueError("decisions must be 0 or 1")
    order = np.argsort(levels, kind="stable")
    x, d = levels[order], decisions[order].astype(bool)
    if d.all() or not d.any():
        raise ValueError("the decisions never flip over the levels given")

    count = len(d)
    ones_below = np.concatenate([[0], np.cumsum(d)])
    split = np.arange(1, count)
    zeros_above = (count - split) - (ones_below[-1] - ones_below[split])
    rising = ones_below[split] + zeros_above
    falling = (split - ones_below[split]) + (ones_below[-1] - ones_below[split])
    best_rising, best_falling = int(np.argmin(rising)), int(np.argmin(falling))
    if rising[best_rising] == falling[best_falling]:
        raise ValueError("the decisions flip both ways over the levels given")
    up = rising[best_rising] < falling[best_falling]
    index = split[best_rising if up else best_falling]
    wrong = rising[best_rising] if up else falling[best_falling]
    if wrong > max(2, tolerance * count):
        raise ValueError(f"{wrong} of {count} decisions disagree with any single threshold")
    return float((x[index - 1] + x[index]) / 2), bool(up)


def stray_band(levels, decisions, threshold, up):
    """Span of the levels whose decisions disagree with a threshold, or (threshold, threshold)."""
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions).astype(bool)
    wrong = levels[(levels > threshold) != (decisions if up else ~decisions)]
    if len(wrong) == 0:
        return threshold, threshold
    return float(min(wrong.min(), threshold)), float(max(wrong.max(), threshold))


def edge_delays(reference, output, period):
    """Delay from each reference edge to the first output edge after it.

    Reference edges with no output edge after them are dropped. A delay of a period or more
    means an output edge is missing, which is an error.
    """
    reference = np.asarray(reference, dtype=float)
    output = np.sort(np.asarray(output, dtype=float))
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(output))):
        raise ValueError("edge times hold a NaN or an infinity")
    delays = []
    for edge in reference:
        later = output[output > edge]
        if len(later):
            delays.append(later[0] - edge)
    delays = np.array(delays)
    if len(delays) == 0:
        raise ValueError("no output edge follows a reference edge")
    if np.any(delays >= period):
        raise ValueError(f"an output edge is missing (delay {delays.max() * 1e12:.0f} ps)")
    return delays


def unwrap(value, predicted, period):
    """value plus the whole number of periods that brings it nearest to predicted."""
    return float(value + period * round((predicted - value) / period))


def settled_index(series, tolerance, hold=3):
    """First index from which a series stays within tolerance of its final value.

    The final value is the mean of the last hold entries, which must agree among
    themselves, otherwise the record ends before it settles.
    """
    series = np.asarray(series, dtype=float)
    if series.ndim != 1 or len(series) <= hold:
        raise ValueError(f"a settling check needs more than {hold} values")
    if not np.all(np.isfinite(series)):
        raise ValueError("series holds a NaN or an infinity")
    final = series[-hold:].mean()
    if np.any(abs(series[-hold:] - final) > tolerance):
        raise ValueError("the record ends before the series settles")
    outside = np.flatnonzero(abs(series - final) > tolerance)
    return int(outside[-1] + 1) if len(outside) else 0


def period_means(t, v, edges):
    """Time-weighted mean of v between each pair of consecutive edges."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2:
        raise ValueError("fewer than two edges, no whole period")
    means = []
    for start, stop in zip(edges[:-1], edges[1:]):
        grid = np.linspace(start, stop, 401)
        means.append(float(np.mean(measure.sample(t, v, grid))))
    return np.array(means)


def half_periods(rising, falling):
    """Mean high time (rising to the next falling edge) and low time of a clock."""
    rising, falling = np.sort(rising), np.sort(falling)
    high = [falling[falling > edge][0] - edge for edge in rising[:-1] if (falling > edge).any()]
    low = [rising[rising > edge][0] - edge for edge in falling if (rising > edge).any()]
    if not high or not low:
        raise ValueError("no whole half period in the record")
    return float(np.mean(high)), float(np.mean(low))


def step_time_constant(t, v, t_step, before, step):
    """Time constant of a first-order response to an input step of size step at t_step.

    before is the settled level ahead of the step. Samples between 5 % and 95 % of the
    step are fitted to ln(1 - (v - before) / step) = -(t - t_step) / tau.
    """
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if step == 0 or not np.isfinite(step):
        raise ValueError("step must be finite and non-zero")
    fraction = (v - before) / step
    use = (t > t_step) & (fraction > 0.05) & (fraction < 0.95)
    if np.count_nonzero(use) < 5:
        raise ValueError("too few samples on the step response")
    y = np.log(1 - fraction[use])
    slope = np.sum((t[use] - t_step) * y) / np.sum((t[use] - t_step) ** 2)
    if slope >= 0:
        raise ValueError("the response does not move toward the step")
    return float(-1 / slope)


def decay_time_constant(times, values, floor):
    """Time constant of a decay toward zero, from the samples after the largest one that stay above floor."""
    times, values = np.asarray(times, dtype=float), np.abs(np.asarray(values, dtype=float))
    if times.shape != values.shape or not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise ValueError("times and values must be finite and of one length")
    peak = int(np.argmax(values))
    use = np.arange(len(values)) >= peak
    use &= values > floor
    if np.count_nonzero(use) < 3:
        raise ValueError("too few samples above the floor to fit a decay")
    slope = np.polyfit(times[use], np.log(values[use]), 1)[0]
    if slope >= 0:
        raise ValueError("the values do not decay")
    return float(-1 / slope)


# DECK PIECES
SOLVER_NOISE = SOLVER.replace("klu ", "")  # KLU breaks .noise

BENCH_DUTY = 0.52  # high time of ckin_p, the lane's bench clock
SUPPLY_RAMP = 200e-12
CODE_EDGE = 30e-12
# A five-bit carry with 30 ps edges stopped a walk at slow with a time step of 1e-23 s at vdd;
# the logic's flip-flops drive the interpolator's code through wires, with slower edges.
PI_EDGE = 50e-12


def ports(level):
    """Port names of a subcircuit of spice/, from its .subckt line and continuations."""
    text = (ROOT / "spice" / f"{level}.spice").read_text()
    match = re.search(rf"^\.subckt\s+{level}\b(.*?)^(?!\+)", text, re.M | re.S)
    if not match:
        raise SimulationError(f"no .subckt {level} in spice/{level}.spice")
    return match.group(1).replace("\n+", " ").split()


def instance(name, level, nets):
    """An instance of a spice/ level, its ports mapped by name (a port not in nets keeps its name)."""
    names = [nets.get(port, port) for port in ports(level)]
    lines = [f"{name}"]
    for k in range(0, len(names), 12):
        lines.append(("+ " if k else "") + " ".join(names[k:k + 12]))
    lines[0] = f"{name} {lines.pop(1)}"
    return lines + [f"+ {level}"]


def sensed_pair():
    """The receive duty sensor's inputs: the sp latch where rx_clock has one, else the sclk pair."""
    text = (ROOT / "spice" / "rx_clock.spice").read_text()
    if re.search(r"\bsp_b\b", text):
        return "v(xck.sp)", "v(xck.sp_b)"
    return "v(sclk)", "v(sclk_b)"


def steps(schedule, value, edge=CODE_EDGE):
    """PWL points of a value held over each (start, length) segment, changing at segment starts."""
    points = [(0.0, value(schedule[0]))]
    for previous, segment in zip(schedule[:-1], schedule[1:]):
        if value(segment) != value(previous):
            points += [(segment.start, value(previous)), (segment.start + edge, value(segment))]
    return points


@dataclass
class Segment:
    """Codes and supply held from start for length; the last measure of it is measured."""
    start: float
    length: float
    dcc: int = 64
    code: int = 0
    supply: float = 1.0  # times the corner's vdd and vddq
    measure: float = 2 * PERIOD
    label: str = ""

    @property
    def window(self):
        return self.start + self.length - self.measure, self.start + self.length


# Independent read clock decks (the quadrant walks, the temperatures, the aperture decks) run side
# by side, each ngspice on one thread. CPU is the same; the time to the end falls only where
# cores are free.
JOBS = int(os.environ.get("NOWDQ_JOBS", "4"))
BREAKPOINT_STOP = re.compile(r"Timestep too small; time = \S+, timestep = ([0-9.eE+-]+)")


class Run:
    """A run folder per step, CPU seconds per step, progress on stderr."""

    def __init__(self, folder, corner):
        self.folder = Path(folder)
        self.corner = corner
        self.cpu = {}
        self.repeated = []
        self.vdd = spice.corner_value(corner, "vdd")
        self.vddq = spice.corner_value(corner, "vddq")
        self.temp = spice.corner_value(corner, "temp")

    def deck(self, name):
        # every leaf netlist, so a cell new to a level needs no list here
        return Deck(self.folder / name, self.corner, cells=None)

    def simulate(self, deck, name, lines, control):
        usage = {"cpu": 0.0}
        try:
            values = spice.run("\n".join(lines + control) + "\n", deck.folder, name, usage=usage)
        finally:
            self.cpu[name] = round(self.cpu.get(name, 0.0) + usage["cpu"], 1)
            print(f"characterise {self.corner}: {name} {usage['cpu']:.1f} s CPU", file=sys.stderr, flush=True)
        return values

    def parallel(self, function, items):
        """function over items, up to JOBS runs at once, results in order; the first failure raises."""
        items = list(items)
        if JOBS < 2 or len(items) < 2:
            return [function(item) for item in items]
        with ThreadPoolExecutor(max_workers=min(JOBS, len(items))) as pool:
            return list(pool.map(function, items))

    def transient(self, deck, name, lines, stop, probes, step=5e-12, maximum=None, solver=SOLVER):
        # A step that lands within a rounding error of a source's breakpoint can leave a time step
        # of about 1e-23 s (a read clock walk at slow stopped so at a corner of the forwarded
        # clock, 250 ps after a code carry, and again with its stop time moved). Such a run is
        # repeated once with a maximum step 1 % shorter, which moves every time point and is no
        # less accurate; any other failure stands.
        maximum = maximum or 10 * step
        for attempt in range(2):
            control = [solver, f".tran {step:.3e} {stop:.4e} 0 {maximum * (1 - 0.01 * attempt):.{3 + attempt}e}",
                       ".control", "run", f"wrdata {name}.txt " + " ".join(probes), ".endc", ".end"]
            try:
                self.simulate(deck, name, lines, control)
                break
            except SimulationError as exc:
                found = BREAKPOINT_STOP.search(str(exc))
                if attempt or not found or float(found.group(1)) > 1e-20:
                    raise
                self.repeated.append(name)
                print(f"characterise {self.corner}: {name} stopped with a time step of {found.group(1)} s, "
                      "repeated with a maximum step 1 % shorter", file=sys.stderr, flush=True)
        return spice.read_wrdata(deck.folder / f"{name}.txt")


def pwl_source(name, node, points, ohms):
    body = " ".join(f"{t:.5e} {v:.6f}" for t, v in points)
    return [f"v{name} s_{name} 0 pwl({body})", f"r{name} s_{name} {node} {ohms}"]


# READ AND WRITE PULSES
PULSE_DT = 5e-12
PULSE_UI = 20
PULSE_LEAD = 4  # high bits ahead of the low one


def read_pulse(run):
    """DRAM bench, channel, pad with ESD, termination on and both slicers with their DACs as load."""
    deck = run.deck("read_pulse")
    start = 1e-9
    launch = start + PULSE_LEAD * UI
    stop = launch + (PULSE_UI + 1) * UI
    bits = [1] * PULSE_LEAD + [0] + [1] * (PULSE_UI + 2)
    lines = deck.head("read pulse: one low bit from the DRAM bench through the channel")
    lines += dram.dram_end(bits, UI, start, read_windows=[(0.2e-9, stop + 1e-9)], write_windows=(),
                           pin="dram_dq", clock_pins=("dram_ck_p", "dram_ck_n")).splitlines()
    lines += deck.level("odt_en", 1) + deck.bus("ve", 64, VREF_BITS) + deck.bus("vo", 64, VREF_BITS)
    lines += [f"vsclk s_sclk 0 pulse(0 {run.vdd} 0.25n {EDGE} {EDGE} {PERIOD / 2 - EDGE:.4e} {PERIOD})",
              "rsclk s_sclk sclk 50",
              f"vsclk_b s_sclk_b 0 pulse({run.vdd} 0 0.25n {EDGE} {EDGE} {PERIOD / 2 - EDGE:.4e} {PERIOD})",
              "rsclk_b s_sclk_b sclk_b 50",
              "xch_dq dq dram_dq channel", "xesd dq vddq 0 pad_esd",
              "xodt dq odt_en vdd vddq 0 odt", "xoff 0 dq 0 pod_drv",
              "xdace ve0 ve1 ve2 ve3 ve4 ve5 ve6 vref_e vdd vddq 0 rdac",
              "xdaco vo0 vo1 vo2 vo3 vo4 vo5 vo6 vref_o vdd vddq 0 rdac",
              "xse dq vref_e sclk se se_b vdd 0 strongarm",
              "xso dq vref_o sclk_b so so_b vdd 0 strongarm",
              "xrl se sclk_b se_r vdd 0 retime_lat",
              "xw_vref_e vref_e 0 cparasitic c=6f", "xw_vref_o vref_o 0 cparasitic c=6f",
              "xw_se se 0 cparasitic c=2f", "xw_so so 0 cparasitic c=4f"]
    wave = run.transient(deck, "read_pulse", lines, stop, ["v(dq)"], maximum=2 * PULSE_DT)
    return pulse_record(wave, "v(dq)", launch)


def write_pulse(run):
    """predrv and pod_drv through pad and channel into the DRAM bench's termination."""
    deck = run.deck("write_pulse")
    launch = 2e-9
    stop = launch + (PULSE_UI + 1) * UI
    # the source carries the complement of the data, and a converter-sized inverter restores it
    data_b = [(0, 0), (launch - EDGE / 2, 0), (launch + EDGE / 2, run.vdd),
              (launch + UI - EDGE / 2, run.vdd), (launch + UI + EDGE / 2, 0)]
    lines = deck.head("write pulse: one low bit from the controller into the DRAM termination")
    lines += pwl_source("data_b", "data_b", data_b, 100)
    lines += deck.level("oe", 1) + deck.level("odt_en", 0)
    # The bench's switched termination starts off, which leaves the line to charge through its
    # slow dielectric branches for tens of ns. Here it is on from the operating point.
    lines += [dram.supply(),
              f"bodt_dq {dram.SUPPLY} dram_dq i = (v({dram.SUPPLY}) - v(dram_dq)) / {dram.TERMINATION_OHMS:g}",
              f"cpin_dq dram_dq 0 {dram.PIN_CAPACITANCE:.6g}",
              "xsp in data_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1",
              "xsn in data_b 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1",
              "xpre in oe gate vdd 0 predrv", "xpod gate dq 0 pod_drv",
              "xesd dq vddq 0 pad_esd", "xodt dq odt_en vdd vddq 0 odt",
              "xch_dq dq dram_dq channel",
              "xw_in in 0 cparasitic c=4f", "xw_gate gate 0 cparasitic c=10f"]
    wave = run.transient(deck, "write_pulse", lines, stop, ["v(dram_dq)", "v(dq)"], maximum=PULSE_DT)
    return pulse_record(wave, "v(dram_dq)", launch)


def pulse_record(wave, node, launch):
    t, v = wave["time"], wave[node]
    idle = float(np.mean(measure.sample(t, v, np.linspace(launch - 0.6e-9, launch - 0.1e-9, 51))))
    count = int(round(PULSE_UI * UI / PULSE_DT)) + 1
    values = uniform(t, v, launch, PULSE_DT, count)
    if values.min() > idle - 0.05:
        raise SimulationError(f"no pulse at {node}: lowest {values.min():.3f} V against idle {idle:.3f} V")
    return Pulse(0.0, PULSE_DT, [round(float(x), 6) for x in values], idle)


# SLICER
# A step of about half the read eye; with 20 mV the 10 and 90 % points follow the offset and the last decision.
STEP = 0.1  # aperture step, V
PEDESTALS = (0.9, 0.5, 0.1)  # share of the step below the reference before it
SWEEPS = {0.9: (-40e-12, 100e-12), 0.5: (-20e-12, 120e-12), 0.1: (0.0, 160e-12)}  # step offsets from the edge
SWEEP_STEP = 6e-12
LEADS = {1: -250e-12, 0: 400e-12}  # step offsets that decide 1 and 0 beyond doubt
WAYS = ("up", "down")


def strongarm_lines(run, name, points, vref, supply="vdd", clock="clock_source"):
    """One strongarm with its own clock inverters, a pad source of 25 ohm and 200 fF, and a DAC-like reference."""
    # 25 ohm is the termination beside the line, 200 fF the pad and ESD
    lines = pwl_source(f"pad{name}", f"pad{name}", points, 25)
    return lines + [f"cpad{name} pad{name} 0 200f",
                    f"vref{name} ref_source{name} 0 {vref:.6f}",
                    f"rref{name} ref_source{name} ref{name} 10k",
                    f"xdecouple{name} ref{name} 0 cap_cmim w=45u l=45u m=1",
                    f"xclock1_{name} clock_mid{name} {clock} {supply} 0 clock_inverter",
                    f"xclock2_{name} sclk{name} clock_mid{name} {supply} 0 clock_inverter",
                    f"xclock3_{name} sclk_b{name} sclk{name} {supply} 0 clock_inverter",
                    f"csclk{name} sclk{name} 0 20f", f"csclk_b{name} sclk_b{name} 0 20f",
                    f"xs{name} pad{name} ref{name} sclk{name} q{name} qb{name} {supply} 0 strongarm",
                    f"xw_q{name} q{name} 0 cparasitic c=10f",
                    f"xretime{name} q{name} sclk_b{name} retimed{name} {supply} 0 retime_lat"]


CLOCK_INVERTER = [".subckt clock_inverter y a vdd vss",
                  "XP y a vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=1",
                  "XN y a vss vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1",
                  ".ends"]


def clock_source(run, first):
    return CLOCK_INVERTER + [f"vclock clock_source 0 pulse(0 {run.vdd} {first - EDGE / 2:.4e} {EDGE} {EDGE} "
                             f"{PERIOD / 2 - EDGE:.4e} {PERIOD})"]


def slicer_deck(run, deck, title, cycles, offset, ramp):
    """Strongarms on one clock source, each with its own clock inverters, pad and reference sources.

    For each pedestal, two strongarms see a step at a sweep of offsets from their clock edges,
    centred on the slicer's offset, one sweep rising and one falling. A decision leans toward
    the one before it, and the two directions cancel that. The first cycle follows the
    operating point rather than a decision, so a lead-in cycle that decides clearly the way
    its sweep starts goes first and is dropped. Two more see a slow ramp of pad - ref.
    """
    vref = 0.7 * run.vddq
    first = 1.0e-9  # first source edge
    sources = first + PERIOD * np.arange(cycles + 1)
    # the clock reaches sclk about 45 ps after its source edge, through two inverters
    expected = sources[:cycles] + 45e-12
    stop = sources[-1] + 1.1e-9
    lines = deck.head(title)
    lines += clock_source(run, first)
    for name, pedestal, way in slicer_instances():
        if pedestal is None:
            low, high = ramp if way == "up" else ramp[::-1]
            points = [(0, vref + low), (expected[1] - 0.3e-9, vref + low), (expected[-1], vref + high)]
        else:
            below = vref + offset - pedestal * STEP
            above = vref + offset + (1 - pedestal) * STEP
            points = [(0, below)]
            for edge, step_offset in zip(expected, step_cycles(pedestal, way)):
                rise = edge + step_offset
                points += [(rise - 5e-12, below), (rise + 5e-12, above),
                           (edge + 0.45e-9, above), (edge + 0.46e-9, below)]
        lines += strongarm_lines(run, name, points, vref)
    return lines, vref, stop


def sweep(pedestal):
    low, high = SWEEPS[pedestal]
    return np.arange(low, high + SWEEP_STEP / 2, SWEEP_STEP)


def step_cycles(pedestal, way):
    """Step offset of every cycle: the lead-in, then the sweep in its direction."""
    offsets = list(sweep(pedestal))
    return [LEADS[1]] + offsets if way == "up" else [LEADS[0]] + offsets[::-1]


def slicer_instances():
    """(name, pedestal, direction) of each strongarm; pedestal None is the ramp."""
    return [(f"{'r' if pedestal is None else PEDESTALS.index(pedestal)}{way}", pedestal, way)
            for pedestal in PEDESTALS + (None,) for way in WAYS]


def slicer_decisions(run, wave, name):
    """Clock edges of one strongarm, with the decision taken at each."""
    t = wave["time"]
    edges, _ = measure.crossings(t, wave[f"v(sclk{name})"], run.vdd / 2)
    edges = edges[edges < t[-1] - PERIOD]
    # q holds through the reset phase; at slow it settles more than 400 ps after the edge
    decisions = measure.sample(t, wave[f"v(q{name})"], edges + PERIOD - 30e-12) > run.vdd / 2
    return edges, decisions


def slicer_bench(run, offset):
    """Decision instant of each pedestal after the clock's 50 % crossing, offset from the ramps, leanings."""
    name = "slicer"
    deck = run.deck(name)
    cycles = max(len(step_cycles(pedestal, "up")) for pedestal in PEDESTALS)
    lines, vref, stop = slicer_deck(run, deck, "strongarm aperture and offset", cycles, offset,
                                    (offset - 2e-3, offset + 2e-3))
    probes = [f"v({node}{label})" for label, _, _ in slicer_instances() for node in ("sclk", "q", "pad", "ref")]
    wave = run.transient(deck, name, lines, stop, probes, step=2e-12)
    t = wave["time"]

    # APERTURE
    # offset of the step's mid-level crossing from the nearest clock edge, lead-in dropped
    instants, lean = [], []
    for pedestal in PEDESTALS:
        found = []
        for way in WAYS:
            label = f"{PEDESTALS.index(pedestal)}{way}"
            edges, decisions = slicer_decisions(run, wave, label)
            middle = vref + offset + (0.5 - pedestal) * STEP
            rises, _ = measure.crossings(t, wave[f"v(pad{label})"], middle)
            if len(rises) != len(step_cycles(pedestal, way)):
                raise SimulationError(f"{name}: {len(rises)} steps for {len(step_cycles(pedestal, way))} cycles")
            rises = rises[1:]
            nearest = np.array([np.argmin(abs(edges - rise)) for rise in rises])
            if len(set(nearest)) != len(rises):
                raise SimulationError(f"{name}: two steps fall on one clock edge")
            instant, up = threshold_from_ramp(rises - edges[nearest], decisions[nearest])
            if up:
                raise SimulationError(f"{name}: a later step wins the decision")
            found.append(instant)
        instants.append(float(np.mean(found)))
        lean.append(round((found[0] - found[1]) / 2 * 1e12, 2))

    # OFFSET
    # pad - ref at the clock edge where the decision flips, rising and falling; the first
    # decision follows the operating point and is dropped
    found = []
    for way in WAYS:
        edges, decisions = slicer_decisions(run, wave, f"r{way}")
        levels = measure.sample(t, wave[f"v(padr{way})"] - wave[f"v(refr{way})"], edges[1:])
        level, up = threshold_from_ramp(levels, decisions[1:])
        if not up:
            raise SimulationError(f"{name}: the slicer decides 0 above its reference")
        found.append(level)
    details = {"aperture_lean_ps": lean, "hysteresis_mv": round((found[0] - found[1]) / 2 * 1e3, 3)}
    return instants, float(np.mean(found)), details


def slicer_offset(run):
    """Offset alone from rising and falling ramps, to centre the aperture steps on."""
    deck = run.deck("slicer_offset")
    vref = 0.7 * run.vddq
    cycles = 25
    lines = deck.head("strongarm offset")
    lines += clock_source(run, 1e-9)
    stop = 1e-9 + cycles * PERIOD + 1.1e-9
    for way, (low, high) in zip(WAYS, ((-5e-3, 5e-3), (5e-3, -5e-3))):
        name = f"r{way}"
        points = [(0, vref + low), (1.7e-9, vref + low), (stop - 1.1e-9, vref + high)]
        lines += strongarm_lines(run, name, points, vref)
    probes = [f"v({node}r{way})" for way in WAYS for node in ("sclk", "q", "pad", "ref")]
    wave = run.transient(deck, "slicer_offset", lines, stop, probes, step=2e-12)
    t = wave["time"]
    found = []
    for way in WAYS:
        edges, decisions = slicer_decisions(run, wave, f"r{way}")
        levels = measure.sample(t, wave[f"v(padr{way})"] - wave[f"v(refr{way})"], edges[1:])
        found.append(threshold_from_ramp(levels, decisions[1:])[0])
    return float(np.mean(found))


NOISE_CLOCK = (0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.7, 0.8)  # times vdd


def slicer_noise(run, window):
    """Input-referred noise of the strongarm's integrating front end.

    ngspice has no periodic noise analysis, and with the clock held high the drains collapse
    and the input pair leaves saturation. The clock is therefore held at a set of partial
    levels, where the reset devices load the drains and the pair amplifies, and the lowest
    input-referred density at 1 GHz is taken over the sampler's noise bandwidth 1 / (2 w).
    """
    deck = run.deck("slicer_noise")
    vref = 0.7 * run.vddq
    lines = deck.head("strongarm input-referred noise")
    lines += [f"vpad pad 0 dc {vref:.6f} ac 1", f"vref ref 0 {vref:.6f}", f"vclk clk 0 {run.vdd}",
              "xs pad ref clk q q_b vdd 0 strongarm"]
    control = [SOLVER_NOISE, ".control"]
    for share in NOISE_CLOCK:
        control += [f"alter vclk dc = {share * run.vdd:.4f}",
                    "noise v(xs.drain_p, xs.drain_n) vpad lin 1 1e9 1e9",
                    "setplot noise1", "let density = inoise_spectrum",
                    f"echo noise_density_{share * 100:.0f} = \"$&density\"", "destroy all"]
    control += [".endc", ".end"]
    values = run.simulate(deck, "slicer_noise", lines, control)
    densities = [values.get(f"noise_density_{share * 100:.0f}", np.nan) for share in NOISE_CLOCK]
    if np.isnan(densities).any():
        raise SimulationError("strongarm .noise incomplete")
    bandwidth = 1 / (2 * window)
    return float(min(densities) * np.sqrt(bandwidth)), bandwidth, densities


def slicer(run):
    offset = slicer_offset(run)
    instants_fine, offset_fine, details = slicer_bench(run, offset)
    early, middle, late = instants_fine
    window = late - early
    if not 0 < window < 0.5 * UI:
        raise SimulationError(f"slicer window {window * 1e12:.1f} ps out of range")
    noise, bandwidth, densities = slicer_noise(run, window)
    record = Slicer(offset=offset_fine, noise_rms=noise, aperture=middle, window=window, step=STEP)
    return record, {"first_offset_mv": round(offset * 1e3, 3),
                    "instants_ps_at_pedestals": {f"{h:g}": round(x * 1e12, 2)
                                                 for h, x in zip(PEDESTALS, instants_fine)},
                    "window_from": f"10 to 90 % of a {STEP * 1e3:.0f} mV step's weight about the offset, "
                                   "each the mean of a rising and a falling sweep",
                    **details,
                    "noise_bandwidth_ghz": round(bandwidth / 1e9, 2),
                    "noise_density_nv_by_clock_level": {f"{share:g} vdd": round(x * 1e9, 3)
                                                        for share, x in zip(NOISE_CLOCK, densities)}}


# REFERENCE DAC
def dac_table(run):
    deck = run.deck("rdac")
    lines = deck.head("reference DAC transfer")
    lines += [f"vc{k} c{k} 0 0" for k in range(VREF_BITS)]
    lines += ["xdac c0 c1 c2 c3 c4 c5 c6 ref vdd vddq 0 rdac"]
    sweep = [SOLVER, ".control", "foreach code " + " ".join(str(c) for c in range(2 ** VREF_BITS))]
    for k in range(VREF_BITS):
        sweep.append(f"  let bit = floor($code / {2 ** k}) - 2 * floor($code / {2 ** (k + 1)})")
        sweep.append(f"  alter vc{k} = bit * {run.vdd}")
    sweep += ["  op", "  echo rdac_$code = \"$&v(ref)\"", "end", ".endc", ".end"]
    values = run.simulate(deck, "rdac", lines, sweep)
    table = np.array([values.get(f"rdac_{c}", np.nan) for c in range(2 ** VREF_BITS)])
    if np.isnan(table).any():
        raise SimulationError("reference DAC sweep incomplete")
    return [round(float(x), 6) for x in table]


# DUTY SENSOR
FILTER_STEP = 0.02


def filter_tau(run):
    """Step on input a of a duty_sense with its comparator idle, first-order fit of filter_a."""
    deck = run.deck("filter_tau")
    cm = run.vdd / 2
    lines = deck.head("duty sensor filter step")
    lines += pwl_source("a", "a", [(0, cm), (1e-9, cm), (1.05e-9, cm + FILTER_STEP)], 100)
    lines += [f"vb b 0 {cm:.6f}", "vchop chop 0 0", "vclk clk 0 0",
              "xs a b chop clk q vdd 0 duty_sense"]
    wave = run.transient(deck, "filter_tau", lines, 60e-9, ["v(a)", "v(xs.filter_a)"], step=0.1e-9)
    return step_time_constant(wave["time"], wave["v(xs.filter_a)"], 1.025e-9, cm, FILTER_STEP)


SENSOR_PERIOD = 4e-9
SENSOR_HIGH = 2e-9  # the logic strobes for several word clocks; 2 ns resolves the smallest steps


SENSOR_STRAYS = 0.25  # share of decisions that may disagree with the threshold, inside the band recorded


def sensor_thresholds(run, tau, cm_tx, cm_rx, span=8e-3, rate=0.15e-3 / 1e-9):
    """Both swap states of a duty sensor at each side's common mode, in one run.

    a - b steps by rate * tau and then ramps at rate, so the filter outputs, which the
    comparator reads, move close to linearly from the start. The level of each decision is
    the filtered difference itself at its clock edge, so a tau that is off only changes
    where the ramp starts. Every state is read on a rising and on a falling ramp, and the
    threshold is the mean of the two, so the comparator's memory of its last decision
    (hysteresis) cancels. Where decisions flip back and forth near the threshold, the span
    of levels over which they do is returned as a band, to be read as a dead band.
    """
    deck = run.deck("sensor")
    start = 1e-9
    stop = start + 2 * span / rate
    lines = deck.head("duty sensor thresholds, both swap states, both sides, both ramp directions")
    lines += [f"vclk s_clk 0 pulse(0 {run.vdd} 1n {EDGE} {EDGE} {SENSOR_HIGH - EDGE:.4e} {SENSOR_PERIOD})",
              f"vchop_hi chop_hi 0 {run.vdd}", "vchop_lo chop_lo 0 0"]
    sides = {"tx": (cm_tx, 1200), "rx": (cm_rx, 100)}
    for side, (cm, ohms) in sides.items():
        for direction in (1, -1):
            for sign, pin in ((1, "a"), (-1, "b")):
                difference = [(0, -span), (start, -span), (start + 1e-9, -span + rate * tau),
                              (stop, span + rate * tau)]
                points = [(t, cm + direction * sign * d / 2) for t, d in difference]
                name = f"{pin}_{side}{'up' if direction > 0 else 'down'}"
                lines += pwl_source(name, name, points, ohms)
            for chop in (0, 1):
                way = "up" if direction > 0 else "down"
                lines += [f"rclk_{side}{way}{chop} s_clk clk_{side}{way}{chop} 100",
                          f"xs_{side}{way}{chop} a_{side}{way} b_{side}{way} chop_{'hi' if chop else 'lo'} "
                          f"clk_{side}{way}{chop} q_{side}{way}{chop} vdd 0 duty_sense"]
    instances = [f"{side}{way}{chop}" for side in sides for way in ("up", "down") for chop in (0, 1)]
    probes = ["v(clk_txup0)"]
    for name in instances:
        probes += [f"v(q_{name})", f"v(xs_{name}.filter_a)", f"v(xs_{name}.filter_b)"]
    # At 100 ps steps a decision at the comparator's balance point at fast stopped the run with a
    # time step of 1e-22 s on the transmit input, so the step is held to 50 ps.
    wave = run.transient(deck, "sensor", lines, stop, probes, step=10e-12, maximum=50e-12)
    t = wave["time"]
    edges, _ = measure.crossings(t, wave["v(clk_txup0)"], run.vdd / 2)
    edges = edges[(edges > start + 2e-9) & (edges < t[-1] - SENSOR_PERIOD)]
    thresholds, hysteresis, bands = {}, {}, {}
    for side in sides:
        found = []
        for chop in (0, 1):
            pair = []
            for way in ("up", "down"):
                name = f"{side}{way}{chop}"
                level = wave[f"v(xs_{name}.filter_a)"] - wave[f"v(xs_{name}.filter_b)"]
                levels = measure.sample(t, level, edges)
                # the output latch holds the decision until the next evaluation
                decisions = measure.sample(t, wave[f"v(q_{name})"], edges + SENSOR_PERIOD - 0.1e-9) > run.vdd / 2
                threshold, up = threshold_from_ramp(levels, decisions, SENSOR_STRAYS)
                # the swap turns the decision over
                if up != (chop == 0):
                    raise SimulationError(f"duty sensor {side}, chop {chop}: decision of the wrong sign")
                pair.append(threshold)
                low, high = stray_band(levels, decisions, threshold, up)
                bands[f"{side}_chop{chop}_{way}"] = [round(low * 1e3, 3), round(high * 1e3, 3)]
            found.append(float(np.mean(pair)))
            hysteresis[f"{side}_chop{chop}_mv"] = round((pair[0] - pair[1]) / 2 * 1e3, 3)
        thresholds[side] = found
    return thresholds, {"hysteresis_mv": hysteresis, "band_mv": bands}


# TRANSMIT CLOCK
def tx_transfer(run, codes=(0, 64, 127)):
    """Transmit path on the bench clock, the DCC code stepped inside the run."""
    deck = run.deck("tx_clock")
    schedule = [Segment(0.0, 6e-9, measure=4 * PERIOD)]
    for code in codes:
        schedule.append(Segment(schedule[-1].start + schedule[-1].length, 3 * PERIOD, dcc=code))
    stop = schedule[-1].start + schedule[-1].length
    lines = deck.head("transmit clock, DCC codes stepped")
    # the sensor's filter starts at the pair's common mode, vdd less half of I R_L, not at the rails
    cm = run.vdd - 0.3
    lines.append(f".ic v(xtx.xduty.filter_a)={cm:.4f} v(xtx.xduty.filter_b)={cm:.4f}")
    lines += deck.bench_clock(PERIOD, BENCH_DUTY) + deck.reset()
    for k in range(DCC_BITS):
        points = [(t, run.vdd * level) for t, level in steps(schedule, lambda s: (s.dcc >> k) & 1)]
        lines += pwl_source(f"dtx{k}", f"dtx{k}", points, 100)
    lines += [f"vwd{k} wd{k} 0 {run.vdd}" for k in range(8)]
    lines += deck.level("oe", 0) + deck.level("chop_tx", 0) + deck.level("dclk_tx", 0) + deck.level("half", 0)
    nets = {f"dcc{k}": f"dtx{k}" for k in range(DCC_BITS)}
    nets.update({"chop": "chop_tx", "dclk": "dclk_tx", "q_duty": "q_duty_tx", "pad": "dq", "vss": "0"})
    lines += ["xbias nbias vdd 0 cml_bias"] + instance("xtx", "tx_path", nets)
    lines += ["xesd dq vddq 0 pad_esd", "rterm dq vddq 60"]
    wave = run.transient(deck, "tx_clock", lines, stop, ["v(ck_p)", "v(ck_n)"], step=2e-12)
    t = wave["time"]
    difference = wave["v(ck_p)"] - wave["v(ck_n)"]
    rising, falling = measure.crossings(t, difference, 0.0)

    # the clock chain is DC coupled and runs from the start; only the dividers wait for reset
    early = rising[(rising > 1e-9) & (rising < schedule[0].window[1])]
    settled = settled_index(period_means(t, difference, early), 1e-3)
    results = {"difference": [], "spacing": [], "cm": []}
    for segment in schedule[1:]:
        low, high = segment.window
        inside = rising[(rising >= low - PERIOD) & (rising <= high)]
        edges = inside[-3:]
        results["difference"].append(float(np.mean(period_means(t, difference, edges))))
        results["cm"].append(float(np.mean(period_means(t, (wave["v(ck_p)"] + wave["v(ck_n)"]) / 2, edges))))
        up = rising[(rising >= edges[0]) & (rising <= edges[-1])]
        down = falling[(falling >= edges[0]) & (falling <= edges[-1])]
        high_time, low_time = half_periods(up, down)
        results["spacing"].append(high_time - low_time)
    notes = {"tx_settled_after_ns": round(float(early[settled]) * 1e9, 2),
             "tx_bench_duty": BENCH_DUTY}
    return results, notes


# READ CLOCK
PI_CODES = 2 ** PI_BITS
# The forwarded clock leaves mid-level in the middle of a high phase, where the coupling caps
# of ck_ac sit in the steady state, so only the quadrature generator's own nodes need the warm-up.
CLOCK_START = 0.3e-9
WARM_UP = 12e-9
START_UP = 4e-9  # edges before this are the chain starting, not yet a clock
# A code step reaches the interpolator's output over about a period, because the weighted sum
# keeps its past: a crossing 0.7 of a period after a one-unit step carried a quarter of it.
# Codes therefore change just after a rising crossing, and each is measured on the next one.
# The change then meets the sclk edge of the crossing before it still in the CMOS, which moves
# alternate codes' edges by about 0.7 ps either way at typical; the weighted sum is not moved.
CHANGE_AFTER = 60e-12
CHANGE_MARGIN = 15e-12  # the crossing before a change must lead it by this much
SETTLE_AFTER = 0.85 * PERIOD  # and a measured crossing must come this long after it
QUADRANT = PI_CODES // 4
# One code a period, each measured on the next crossing. The first crossing after a step still
# carries the step's transient: the codes in HELD hold a second period, and their first crossing
# lay up to 5 ps from their second at slow (first_edge_minus_second in the notes), which bounds
# what the curve's steps carry from the walk.
PERIODS_PER_CODE = 1
HELD = (0, 32, 64, 96, 128, 160, 192, 224)  # boundary and mid-quadrant codes
DCC_CODES = (0, 127, 64)
DCC_HOLD = 7 * PERIOD  # the first two periods after a DCC step are not measured; the first overshoots
POINT_CODES = (32,)  # one mid-quadrant code, where a supply step rings most
SUPPLY_STEPS = (1.05, 0.95)
# A supply step rings the CML part of the clock at about 500 MHz for 5 to 8 ns at slow (the bias
# loop), so its worst edge comes in the first few periods and the window outlasts the ringing.
STEP_WINDOW = 9e-9
RETURN_WINDOW = 8e-9
# edge-to-edge numerical scatter at the timing setting is about a picosecond
EDGE_TOLERANCE = 2.5e-12
SENSED_TOLERANCE = 2e-3
LOAD_IN = 0.84  # slicer inputs of the sclk loads, balanced


def rising_edges(t, v, level, band):
    """Crossings of level on swings from below level - band to above it plus band, and back.

    A wobble inside the band, such as the operating point before the clock starts, is no edge.
    Returns (rising, falling) times by linear interpolation at level.
    """
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise ValueError("time and value must be flat and of one length, at least 2")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds a NaN or an infinity")
    if not band > 0:
        raise ValueError("band must be positive")
    state = np.where(v > level + band, 1, np.where(v < level - band, -1, 0))
    index = np.flatnonzero(state)
    found = {1: [], -1: []}
    for before, after in zip(index[:-1], index[1:]):
        if state[before] == state[after]:
            continue
        sign = state[after]
        segment = v[before:after + 1] - level
        # the last crossing of level inside the swing
        crossing = np.flatnonzero((segment[:-1] <= 0) != (segment[1:] <= 0))[-1] + before
        fraction = (level - v[crossing]) / (v[crossing + 1] - v[crossing])
        found[sign].append(t[crossing] + fraction * (t[crossing + 1] - t[crossing]))
    return np.array(found[1]), np.array(found[-1])


def delays_before(reference, output, period):
    """For each output edge, the time since the latest reference edge before it."""
    reference = np.sort(np.asarray(reference, dtype=float))
    output = np.asarray(output, dtype=float)
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(output))):
        raise ValueError("edge times hold a NaN or an infinity")
    delays = np.array([edge - reference[reference < edge].max() for edge in output if (reference < edge).any()])
    if len(delays) == 0:
        raise ValueError("no reference edge precedes an output edge")
    if np.any(delays > 1.2 * period):
        raise ValueError(f"a reference edge is missing (delay {delays.max() * 1e12:.0f} ps)")
    return delays


def traced_delay(stages, output):
    """Delay from the first stage's edge to an output edge, stage by stage backwards.

    stages holds the edge times at each stage, input first and output last. From the output
    edge, each stage's edge is the latest one at its input before it, so every stage delay
    lies between zero and a period, and their sum is the delay of the chain.
    """
    edge = float(output)
    for times in stages[::-1][1:]:
        times = np.asarray(times, dtype=float)
        if not np.all(np.isfinite(times)):
            raise ValueError("edge times hold a NaN or an infinity")
        earlier = times[times < edge]
        if len(earlier) == 0:
            raise ValueError(f"no stage edge before {edge * 1e9:.3f} ns")
        edge = float(earlier.max())
    return float(output) - edge


def unwrap_turn(delays, start, period, codes=PI_CODES):
    """Delays at successive codes of a walk, each moved by whole periods to follow the last.

    Each is taken nearest the one before plus a nominal step (a period over the codes of a
    turn), starting from start. A step farther than an eighth of a period from the nominal
    one means that an edge was miscounted.
    """
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or len(delays) == 0 or not np.all(np.isfinite(delays)) or not np.isfinite(start):
        raise ValueError("delays must be a flat list of finite values")
    nominal = period / codes
    out, predicted = [], float(start)
    for value in delays:
        value = unwrap(value, predicted, period)
        if abs(value - predicted) > period / 8:
            raise ValueError(f"a step of {(value - predicted + nominal) * 1e12:.0f} ps against a nominal "
                             f"{nominal * 1e12:.1f} ps")
        out.append(value)
        predicted = value + nominal
    return np.array(out)


def farthest(values, reference):
    """The value farthest from reference, with its sign (the worst instant of a step response)."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) == 0 or not np.all(np.isfinite(values)) or not np.isfinite(reference):
        raise ValueError("values must be a flat, finite and non-empty list")
    return float(values[np.argmax(abs(values - reference))])


def steady(values, tolerance, count=2):
    """Mean of the last count values, which must agree with each other within tolerance."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < count or not np.all(np.isfinite(values)):
        raise ValueError(f"a steady value needs {count} finite values")
    last = values[-count:]
    if last.max() - last.min() > tolerance:
        raise ValueError(f"the last {count} values spread over {(last.max() - last.min()) * 1e12:.1f} ps")
    return float(last.mean())


# READ CLOCK DECK
def forwarded_clock(name, pins, start=CLOCK_START):
    """The DRAM bench's clock legs, 40 ohm push-pull, leaving mid-level in the middle of a high phase.

    The PULSE sources run a quarter period ahead, and an envelope that opens over half an edge
    at start takes the legs from mid-level to them, so the first half-edge has the slope of
    every other edge.
    """
    delay = start - PERIOD / 4 - dram.EDGE / 2
    lines = [f"venv_{name} envelope_{name} 0 pwl(0 0 {start:.5e} 0 {start + dram.EDGE / 2:.5e} 1)"]
    for leg, pin, (low, high) in zip("pn", pins, ((0, 1), (1, 0))):
        lines += [
            f"vphase_{name}{leg} phase_{name}{leg} 0 pulse({low} {high} {delay:.5e} {dram.EDGE:.3e} "
            f"{dram.EDGE:.3e} {PERIOD / 2 - dram.EDGE:.5e} {PERIOD:.3e})",
            f"bsource_{name}{leg} source_{name}{leg} 0 v = v({dram.SUPPLY}) * "
            f"(0.5 + (v(phase_{name}{leg}) - 0.5) * v(envelope_{name}))",
            f"rdrive_{name}{leg} source_{name}{leg} {pin} {dram.DRIVER_OHMS:g}",
            f"cpin_{name}{leg} {pin} 0 {dram.PIN_CAPACITANCE:.6g}"]
    return lines


def code_sources(schedule, prefix, bits, key, vdd, edge=CODE_EDGE):
    lines = []
    for k in range(bits):
        points = [(t, vdd * bit) for t, bit in steps(schedule, lambda s, k=k: (getattr(s, key) >> k) & 1, edge)]
        lines += pwl_source(f"{prefix}{k}", f"{prefix}{k}", points, 100)
    return lines


def supply_sources(run, schedule):
    lines = []
    for source, node, nominal in (("vvdd", "vdd", run.vdd), ("vvddq", "vddq", run.vddq)):
        points = [(t, nominal * level) for t, level in steps(schedule, lambda s: s.supply, SUPPLY_RAMP)]
        lines.append(f"{source} {node} 0 pwl(" + " ".join(f"{t:.5e} {v:.5f}" for t, v in points) + ")")
    return lines


def read_clock(name, pi, dcc, bias="nbias"):
    """One read clock from its forwarded clock source to the slicer clock loads, nets suffixed by name."""
    lines = forwarded_clock(name, (f"dram_ck_p{name}", f"dram_ck_n{name}"))
    lines += [f"xch_ckp{name} rck_p{name} dram_ck_p{name} channel", f"xch_ckn{name} rck_n{name} dram_ck_n{name} channel",
              f"xesdp{name} rck_p{name} vddq 0 pad_esd", f"xesdn{name} rck_n{name} vddq 0 pad_esd",
              f"xbias{name} {bias}{name} vdd 0 cml_bias"]
    nets = {f"dcc{k}": dcc[k] for k in range(DCC_BITS)}
    nets.update({f"pi{k}": pi[k] for k in range(PI_BITS)})
    nets.update({"rck_p": f"rck_p{name}", "rck_n": f"rck_n{name}", "chop": "chop_rx", "dclk": "dclk_rx",
                 "q_duty": f"q_duty{name}", "q_dll": f"q_dll{name}", "sclk": f"sclk{name}",
                 "sclk_b": f"sclk_b{name}", "nbias": f"{bias}{name}", "vss": "0"})
    lines += instance(f"xck{name}", "rx_clock", nets)
    # the slicers, the even slicer's retime latch and the receive divider load the slicer clocks
    sclk, sclk_b = f"sclk{name}", f"sclk_b{name}"
    lines += [f"xle{name} load_in load_in {sclk} le{name} le_b{name} vdd 0 strongarm",
              f"xlo{name} load_in load_in {sclk_b} lo{name} lo_b{name} vdd 0 strongarm",
              f"xlr{name} le{name} {sclk_b} lr{name} vdd 0 retime_lat",
              f"xld{name} {sclk} {sclk_b} rst_n ld{name} ld_b{name} vdd 0 div2",
              f"xw_sclk_load{name} {sclk} 0 cparasitic c=10f", f"xw_sclk_b_load{name} {sclk_b} 0 cparasitic c=10f"]
    return lines


def read_clock_deck(run, deck, title, temp, schedule, instances):
    """Supplies, codes and shared levels, then one read clock for each (name, pi nets, dcc nets)."""
    lines = [line for line in deck.head(title) if not line.startswith(("vvdd ", "vvddq "))]
    if temp != run.temp:
        # a later .temp line wins over the corner header's
        lines.append(f".temp {temp:g}")
    lines += supply_sources(run, schedule) + deck.reset()
    lines += [dram.supply(), f"vload_in load_in 0 {LOAD_IN}"]
    lines += deck.level("half", 0) + deck.level("chop_rx", 0) + deck.level("dclk_rx", 0)
    for name, pi, dcc in instances:
        lines += read_clock(name, pi, dcc)
    return lines


def clock_probes(name=""):
    nets = ["rck_p", "rck_n", "sclk", "sclk_b"]
    inner = ["b_p", "b_n", "i_p", "i_n", "p_p", "p_n", "ref", "rep"]
    return [f"v({net}{name})" for net in nets] + [f"v(xck{name}.{net})" for net in inner]


def clock_edges(wave, vdd, name=""):
    """Rising edges of the read clock's nodes, differential ones at zero and CMOS ones at vdd / 2."""
    t = wave["time"]
    edges = {}
    for key, p, n, band in (("pad", f"v(rck_p{name})", f"v(rck_n{name})", 0.05),
                            ("b", f"v(xck{name}.b_p)", f"v(xck{name}.b_n)", 0.05),
                            ("i", f"v(xck{name}.i_p)", f"v(xck{name}.i_n)", 0.03),
                            ("p", f"v(xck{name}.p_p)", f"v(xck{name}.p_n)", 0.05)):
        edges[key] = rising_edges(t, wave[p] - wave[n], 0.0, band)[0]
    for key, node in (("sclk", f"v(sclk{name})"), ("sclk_b", f"v(sclk_b{name})"),
                      ("ref", f"v(xck{name}.ref)"), ("rep", f"v(xck{name}.rep)")):
        # the supply steps, so the threshold follows it
        level = wave["v(vdd)"] / 2 if "v(vdd)" in wave else vdd / 2
        edges[key] = rising_edges(t, wave[node] - level, 0.0, 0.1 * vdd)[0]
    for key, times in edges.items():
        if len(times) < 3:
            raise SimulationError(f"read clock{name}: {len(times)} rising edges at {key}")
    return edges


def edge_record(edges, sclk, predicted):
    """pad_to_sclk, pad_to_ref and replica for one sclk edge, pad_to_sclk unwrapped nearest predicted."""
    pad = edges["pad"]
    to_sclk = unwrap(delays_before(pad, [sclk], PERIOD)[0], predicted, PERIOD)
    launch = sclk - to_sclk
    later = edges["ref"][edges["ref"] > launch]
    after = edges["rep"][edges["rep"] > sclk]
    if len(later) == 0 or len(after) == 0:
        raise SimulationError(f"no reference or replica edge after the sclk edge at {sclk * 1e9:.3f} ns")
    to_ref, replica = later[0] - launch, after[0] - sclk
    if not (0 < to_ref < PERIOD and 0 < replica < PERIOD):
        raise SimulationError(f"pad_to_ref {to_ref * 1e12:.0f} ps or replica {replica * 1e12:.0f} ps "
                              "outside a period")
    return float(to_sclk), float(to_ref), float(replica)


def sclk_after(edges, crossing):
    """The sclk edge that an interpolator crossing makes."""
    later = edges["sclk"][edges["sclk"] > crossing]
    if len(later) == 0 or later[0] - crossing >= PERIOD:
        raise SimulationError(f"no sclk edge within a period of the crossing at {crossing * 1e9:.3f} ns")
    return float(later[0])


def clock_flight(pads, start=CLOCK_START):
    """Mean delay from each rising source edge of forwarded_clock(start) to the pad's rising crossing, s.

    The source's differential crosses zero rising at start - PERIOD / 4 + k PERIOD. The flight
    must lie within a period and be the same at every edge given.
    """
    pads = np.asarray(pads, dtype=float)
    if pads.size < 2:
        raise SimulationError(f"{pads.size} pad edges to time the forwarded clock's flight")
    flights = np.mod(pads - (start - PERIOD / 4), PERIOD)
    if np.ptp(flights) > EDGE_TOLERANCE:
        raise SimulationError(f"forwarded clock flight spreads {np.ptp(flights) * 1e12:.1f} ps over its edges")
    return float(np.mean(flights))


# READ CLOCK AT A HELD CODE: START, SENSOR TRANSFER AND THE WALK'S PLACE
def sensor_run(run, warm_up=WARM_UP):
    """pi code 0 from the start, then the receive DCC codes: start-up, sensor transfer, the walk's anchor."""
    deck = run.deck("rx_sensor")
    schedule = [Segment(0.0, warm_up, label="warm")]
    for code in DCC_CODES:
        schedule.append(Segment(schedule[-1].start + schedule[-1].length, DCC_HOLD, dcc=code, label="dcc"))
    stop = schedule[-1].start + schedule[-1].length
    lines = read_clock_deck(run, deck, "read clock at pi code 0, receive DCC codes stepped", run.temp, schedule,
                            [("", [f"pi{k}" for k in range(PI_BITS)], [f"drx{k}" for k in range(DCC_BITS)])])
    lines += code_sources(schedule, "pi", PI_BITS, "code", run.vdd)
    lines += code_sources(schedule, "drx", DCC_BITS, "dcc", run.vdd)
    sensed = sensed_pair()
    probes = clock_probes() + [p for p in sensed if p not in ("v(sclk)", "v(sclk_b)")] + ["v(xck.a_p)", "v(xck.a_n)"]
    wave = run.transient(deck, "rx_sensor", lines, stop, probes, step=5e-12, maximum=TIMING_STEP,
                         solver=TIMING_SOLVER)
    t = wave["time"]
    edges = clock_edges(wave, run.vdd)

    # START
    warm = schedule[0]
    crossings = edges["p"][(edges["p"] > START_UP) & (edges["p"] < warm.length - PERIOD)]
    series, refs, replicas = [], [], []
    for crossing in crossings:
        sclk = sclk_after(edges, crossing)
        traced = traced_delay([edges["pad"], edges["b"], edges["i"], edges["p"], edges["sclk"]], sclk)
        to_sclk, to_ref, replica = edge_record(edges, sclk, traced)
        series.append(to_sclk)
        refs.append(to_ref)
        replicas.append(replica)
    series = np.array(series)
    settled = settled_index(series, EDGE_TOLERANCE)
    pads = edges["pad"][(edges["pad"] > START_UP) & (edges["pad"] < warm.length)]
    start = {"pad_to_sclk": steady(series, EDGE_TOLERANCE), "pad_to_ref": float(np.mean(refs[-2:])),
             "replica": float(np.mean(replicas[-2:])),
             "crossing": float(crossings[-1] % PERIOD), "clock_flight": clock_flight(pads)}
    coupling = wave["v(xck.a_p)"] - wave["v(xck.a_n)"]
    pads = edges["pad"][edges["pad"] < warm.length]
    notes = {"warm_up_ns": round(warm_up * 1e9, 1),
             "pad_to_sclk_ps_by_edge": [round(x * 1e12, 2) for x in series],
             "pad_to_sclk_settled_after_ns": round(float(sclk_after(edges, crossings[settled])) * 1e9, 2),
             "coupling_mv_by_period": [round(x * 1e3, 2) for x in period_means(t, coupling, pads)],
             "stages_ps": stage_delays(edges, sclk_after(edges, crossings[-1]))}

    # SENSOR TRANSFER
    # two-period means, because the divider on sclk makes alternate periods differ
    difference = wave[sensed[0]] - wave[sensed[1]]
    common = (wave[sensed[0]] + wave[sensed[1]]) / 2
    sensor = {"codes": [], "difference": [], "spacing": [], "cm": []}
    for segment in schedule[1:]:
        inside = edges["sclk"][(edges["sclk"] > segment.start + 2 * PERIOD)
                               & (edges["sclk"] <= segment.start + segment.length)]
        if len(inside) < 5:
            raise SimulationError(f"{len(inside)} sclk edges to measure at DCC code {segment.dcc}")
        last = inside[-5:]
        means = period_means(t, difference, last[::2])
        if abs(means[1] - means[0]) > SENSED_TOLERANCE:
            raise SimulationError(f"sensed pair at DCC code {segment.dcc} not settled: "
                                  f"{np.round(means * 1e3, 2).tolist()} mV by two periods")
        sensor["codes"].append(segment.dcc)
        sensor["difference"].append(float(np.mean(means)))
        sensor["spacing"].append(float(np.mean(edge_delays(last[-3:-1], edges["sclk_b"], PERIOD))) - PERIOD / 2)
        sensor["cm"].append(float(np.mean(period_means(t, common, last[::2]))))
    notes["sensed_pair"] = list(sensed)
    return start, sensor, notes


def stage_delays(edges, sclk):
    """Each stage's delay behind one sclk edge, ps."""
    names = ["pad", "b", "i", "p", "sclk"]
    found = {}
    edge = sclk
    for later, earlier in zip(names[::-1][:-1], names[::-1][1:]):
        previous = edges[earlier][edges[earlier] < edge].max()
        found[f"{earlier}_to_{later}"] = round((edge - previous) * 1e12, 2)
        edge = previous
    return found


# PHASE CURVE
def walk_schedule(crossing, first=0, count=QUADRANT, held=HELD, warm_up=WARM_UP):
    """Code first through its warm-up, then one unit a step for count codes.

    crossing is the interpolator's rising crossing at code first, modulo a period. Each code
    holds PERIODS_PER_CODE periods (one more for those in held) and a 256th, the nominal step,
    so every change keeps its place just after that crossing.
    """
    change = crossing + CHANGE_AFTER + PERIOD * np.ceil((warm_up - crossing - CHANGE_AFTER) / PERIOD)
    schedule = [Segment(0.0, float(change), code=first, label="warm")]
    for step in range(1, count + 1):
        code = (first + step) % PI_CODES
        periods = PERIODS_PER_CODE + (code in held)
        begin = schedule[-1].start + schedule[-1].length
        schedule.append(Segment(begin, periods * PERIOD + PERIOD / PI_CODES, code=code, label="walk"))
    return schedule


def walk_crossings(crossings, schedule):
    """The interpolator crossings that each code of a walk is measured on.

    No crossing may fall between CHANGE_MARGIN ahead of a change and SETTLE_AFTER behind it,
    because it would carry part of both codes.
    """
    crossings = np.asarray(crossings, dtype=float)
    found = []
    for segment in schedule[1:]:
        start, stop = segment.start, segment.start + segment.length
        near = crossings[(crossings > start - CHANGE_MARGIN) & (crossings < start + SETTLE_AFTER)]
        if len(near):
            raise SimulationError(f"code {segment.code} changed {(near[0] - start) * 1e12:+.0f} ps from a "
                                  "crossing of the interpolator")
        inside = crossings[(crossings >= start + SETTLE_AFTER) & (crossings <= stop)]
        if len(inside) == 0:
            raise SimulationError(f"no interpolator crossing to measure code {segment.code}")
        found.append(inside)
    return found


def walk_wave(run, schedule, name):
    deck = run.deck(name)
    stop = schedule[-1].start + schedule[-1].length + 0.6e-9
    lines = read_clock_deck(run, deck, f"read clock, interpolator code walked one unit a step from "
                            f"{schedule[0].code}", run.temp, schedule,
                            [("", [f"pi{k}" for k in range(PI_BITS)], ["dcc_low"] * 6 + ["dcc_high"])])
    lines += code_sources(schedule, "pi", PI_BITS, "code", run.vdd, PI_EDGE)
    lines += deck.level("dcc_low", 0) + deck.level("dcc_high", 1)
    return run.transient(deck, name, lines, stop, clock_probes(), step=5e-12, maximum=TIMING_STEP,
                         solver=TIMING_SOLVER)


def warm_sclks(edges, crossings, count=3):
    """The sclk edge of each warm-up crossing once sclk runs.

    At slow, with code 96 held from the start, sclk missed one edge near 5 ns after two
    start-up edges, so the start-up lasts up to the last crossing without an sclk edge within
    a period, and the edges before it are dropped. The last count crossings must all have theirs.
    """
    found = []
    for crossing in crossings:
        later = edges["sclk"][edges["sclk"] > crossing]
        if len(later) and later[0] - crossing < PERIOD:
            found.append(float(later[0]))
        elif crossing >= crossings[-count]:
            raise SimulationError(f"no sclk edge within a period of the crossing at {crossing * 1e9:.3f} ns")
        else:
            found = []
    if len(found) < count:
        raise SimulationError(f"{len(found)} sclk edges in the warm-up, fewer than {count}")
    return found


def walk_measure(edges, schedule, predicted):
    """The held first code through the warm-up, then each code of the walk from the one before.

    predicted is the first code's pad_to_sclk to within a quarter period. Returns the
    warm-up's series, the walk's pad_to_sclk at each of its codes, every code's last
    (pad_to_sclk, pad_to_ref, replica), and the first minus the last edge of the held codes.
    """
    warm = edges["p"][(edges["p"] > START_UP) & (edges["p"] < schedule[0].length - PERIOD / 2)]
    start_series = np.array([edge_record(edges, sclk, predicted)[0] for sclk in warm_sclks(edges, warm)])
    measured = walk_crossings(edges["p"], schedule)
    sclks = [[sclk_after(edges, c) for c in crossings] for crossings in measured]
    values = [edge_record(edges, times[-1], predicted)[0] % PERIOD for times in sclks]
    phases = unwrap_turn(values, steady(start_series, EDGE_TOLERANCE) + PERIOD / PI_CODES, PERIOD)
    records, first_minus_last = [], {}
    for segment, times, value in zip(schedule[1:], sclks, phases):
        every = [edge_record(edges, sclk, value) for sclk in times]
        records.append(every[-1])
        if len(every) > 1:
            first_minus_last[segment.code] = round((every[0][0] - every[-1][0]) * 1e12, 2)
    return start_series, phases, records, first_minus_last


# PHASE WINDOW FOR THE LANE
WINDOW = 32  # codes walked around the predicted lock
WINDOW_GUARD = 3  # a trained code this near a window's end fails


def first_null(start, detector):
    """The code where the detector first changes state, walking up from code 0, on a straight curve.

    The curve runs from the held code 0 one nominal step a code, and the detector's null lies
    where pad_to_sclk + replica + detector aperture meets pad_to_ref modulo half a period.
    """
    lead = start["pad_to_ref"] - start["pad_to_sclk"] - start["replica"] - detector
    return int(np.ceil(np.mod(lead, PERIOD / 2) / (PERIOD / PI_CODES)))


def window_fill(start, window_phase, first):
    """All 256 codes: the walked window as measured, and straight lines from the held code 0 to it and on."""
    known = np.arange(first, first + len(window_phase))
    codes = np.concatenate([[0], known, [PI_CODES]])
    values = np.concatenate([[start["pad_to_sclk"]], window_phase, [start["pad_to_sclk"] + PERIOD]])
    if np.any(np.diff(codes) <= 0):
        raise ValueError(f"window {first} to {known[-1]} does not lie inside codes 1 to 255")
    return np.interp(np.arange(PI_CODES), codes, values)


def phase_window(run, start, detector):
    """pad_to_sclk over WINDOW codes around the predicted lock, walked from a held code; lines elsewhere.

    The lane trains at its own corner only, and the logic locks near the detector's first null,
    so the lane walks that part of the turn alone. The codes outside the window are a straight
    line through the held codes 0 and the window's ends, and the lane fails if its training ends
    within WINDOW_GUARD codes of an end.
    """
    centre = first_null(start, detector)
    first = min(max(1, centre - WINDOW // 2), PI_CODES - 1 - WINDOW)
    nominal = first * PERIOD / PI_CODES
    schedule = walk_schedule((start["crossing"] + nominal) % PERIOD, first, count=WINDOW)
    edges = clock_edges(walk_wave(run, schedule, f"rx_window_{first}"), run.vdd)
    series, phases, records, first_minus_last = walk_measure(edges, schedule, start["pad_to_sclk"] + nominal)
    window_phase = np.concatenate([[steady(series, EDGE_TOLERANCE)], phases])
    phase = window_fill(start, window_phase, first)
    point = ClockPoint(temp=run.temp, vdd=round(run.vdd, 4), code=first, pad_to_sclk=float(window_phase[0]),
                       pad_to_ref=records[0][1], replica=records[0][2])
    notes = {"predicted_null": centre, "window": [first, first + WINDOW],
             "first_edge_minus_second_ps": {str(k): v for k, v in first_minus_last.items()},
             "line_below_ps_a_code": round((window_phase[0] - start["pad_to_sclk"]) / first * 1e12, 3),
             "line_above_ps_a_code": round((start["pad_to_sclk"] + PERIOD - window_phase[-1])
                                           / (PI_CODES - first - WINDOW) * 1e12, 3)}
    return [float(x) for x in phase], point, notes


def in_window(char, code):
    """True when code lies inside the walked window of a lane record, WINDOW_GUARD codes from its ends,
    or when the record walked the whole turn."""
    walk = char.notes.get("phase_window")
    if walk is None:
        return True
    low, high = walk["window"]
    return low + WINDOW_GUARD <= code <= high - WINDOW_GUARD


# PHASE SPAN FOR THE MODEL
PIECE = 32  # codes a piece; pieces start on multiples of 32, so none walks through a quadrant boundary
PIECES = 4  # 128 codes, which hold the predicted null 48 codes or more from either end


def span_firsts(centre):
    """First codes of the pieces whose span is centred on the multiple of PIECE nearest centre, wrapping."""
    middle = int(round(centre / PIECE)) * PIECE
    return [(middle + (k - PIECES // 2) * PIECE) % PI_CODES for k in range(PIECES)]


def periodic_fill(known):
    """pad_to_sclk at every code from {unwrapped code: delay}, straight lines between known codes.

    A delay less its code's nominal share of the period repeats every turn, so the lines run
    on that remainder around the circle of codes, from the last known code on to the first.
    """
    if len(known) < 2:
        raise ValueError("a phase curve needs at least two known codes")
    nominal = PERIOD / PI_CODES
    codes = np.array(sorted(known))
    remainder = np.array([known[code] - code * nominal for code in codes])
    folded = np.mod(codes, PI_CODES)
    if len(set(folded.tolist())) != len(folded):
        raise ValueError("two known delays at the same code of the turn")
    code = np.arange(PI_CODES)
    return code * nominal + np.interp(code, folded, remainder, period=PI_CODES)


def phase_span(run, start, detector):
    """pad_to_sclk over PIECES * PIECE codes around the predicted lock; lines over the rest of the turn.

    The model's loop tracks the temperature ramp and the supply steps over at most 50 codes
    (slow, in the clean-clone runs), so the span walks the codes that it visits, in pieces side
    by side, each from its first code held from the start. The model fails when the loop visits
    a code outside the span.
    """
    centre = first_null(start, detector)
    firsts = span_firsts(centre)
    schedules = [walk_schedule((start["crossing"] + first * PERIOD / PI_CODES) % PERIOD, first, count=PIECE)
                 for first in firsts]
    waves = run.parallel(lambda schedule: walk_wave(run, schedule, f"rx_walk_{schedule[0].code}"), schedules)

    known, walked, ends = {}, {}, {}
    notes = {"predicted_null": centre, "first_codes": firsts, "first_edge_minus_second_ps": {},
             "junction_walked_minus_held_ps": {}, "start_pad_to_sclk_ps_by_edge": {}}
    for first, schedule, wave in zip(firsts, schedules, waves):
        nominal = first * PERIOD / PI_CODES
        series, phases, records, first_minus_last = walk_measure(clock_edges(wave, run.vdd), schedule,
                                                                 start["pad_to_sclk"] + nominal)
        known[first] = steady(series, EDGE_TOLERANCE)
        walked[first] = (known[first], *records[0][1:])
        for step, (value, record) in enumerate(zip(phases[:-1], records[1:]), start=1):
            known[first + step] = float(value)
            walked[(first + step) % PI_CODES] = (float(value), *record[1:])
        ends[first + PIECE] = float(phases[-1])
        notes["first_edge_minus_second_ps"].update({str(k): v for k, v in first_minus_last.items()})
        notes["start_pad_to_sclk_ps_by_edge"][str(first)] = [round(x * 1e12, 2) for x in series]

    # a piece's walked last code against the next piece's held start
    for code, value in ends.items():
        held = code % PI_CODES
        if held in known:
            notes["junction_walked_minus_held_ps"][str(held)] = round((value - known[held] - PERIOD * (code // PI_CODES))
                                                                      * 1e12, 2)
        else:
            known[code] = value
            walked[held] = (value, float("nan"), float("nan"))
    if 0 not in {code % PI_CODES for code in known}:
        known[0] = start["pad_to_sclk"]

    phase = periodic_fill(known)
    span = [firsts[0], PIECES * PIECE]
    inside = (np.arange(PI_CODES) - span[0]) % PI_CODES < span[1]
    steps_ps = (np.diff(np.append(phase, phase[0] + PERIOD)) * 1e12)[inside]
    at = np.flatnonzero(inside)
    notes["span"] = span
    notes["step_ps"] = {"largest": round(float(steps_ps.max()), 2), "at": int(at[np.argmax(steps_ps)]),
                        "smallest": round(float(steps_ps.min()), 2), "at_smallest": int(at[np.argmin(steps_ps)])}
    notes["change_after_crossing_ps"] = round(CHANGE_AFTER * 1e12, 1)
    return [float(x) for x in phase], walked, span, notes


# CLOCK POINTS AT A TEMPERATURE, WITH SUPPLY STEPS
def points_schedule(crossing, warm_up=WARM_UP):
    """Nominal supply through the warm-up and two periods, then each step and a return to nominal.

    Steps start just after the interpolator's rising crossing at code 0, like the walk's changes.
    """
    first = crossing + CHANGE_AFTER + PERIOD * np.ceil((warm_up + 2 * PERIOD - crossing - CHANGE_AFTER) / PERIOD)
    schedule = [Segment(0.0, float(first), label="nominal")]
    for supply in SUPPLY_STEPS:
        for level, length, label in ((supply, STEP_WINDOW, "step"), (1.0, RETURN_WINDOW, "return")):
            schedule.append(Segment(schedule[-1].start + schedule[-1].length, length, supply=level, label=label))
    return schedule[:-1]


def step_response(records, launches, segment, nominal):
    """Worst and settled pad_to_sclk of the edges launched after a supply step began."""
    inside = [record for record, launch in zip(records, launches)
              if segment.start <= launch and launch + record[0] <= segment.start + segment.length]
    if len(inside) < 3:
        raise SimulationError(f"{len(inside)} sclk edges inside the supply step at {segment.start * 1e9:.1f} ns")
    delays = [record[0] for record in inside]
    return {"worst": farthest(delays, nominal), "first": delays[0], "settled": float(np.mean(delays[-2:])),
            "last_spread": float(abs(delays[-1] - delays[-2])),
            "pad_to_ref": float(np.mean([record[1] for record in inside[-2:]])),
            "replica": float(np.mean([record[2] for record in inside[-2:]])),
            "by_edge": delays}


def points_run(run, temp, predicted, crossing, codes=POINT_CODES, supplies=True):
    """One read clock for each code, held from the start, under the same supply steps.

    Each instance has its own forwarded clock source, channel, pads, bias and slicer clock
    loads, so the clocks see exactly the walk's deck at their codes.
    """
    name = f"rx_points_{temp:g}".replace("-", "m")
    deck = run.deck(name)
    schedule = points_schedule(crossing) if supplies else points_schedule(crossing)[:1]
    stop = schedule[-1].start + schedule[-1].length + 0.6e-9
    instances, lines = [], []
    for code in codes:
        label = f"_{code}"
        pi = ["pi_high" if (code >> k) & 1 else "pi_low" for k in range(PI_BITS)]
        instances.append((label, pi, ["dcc_low"] * 6 + ["dcc_high"]))
    lines = read_clock_deck(run, deck, f"read clock at {temp:g} C, codes held, supply stepped", temp, schedule,
                            instances)
    lines += deck.level("pi_low", 0) + deck.level("pi_high", 1) + deck.level("dcc_low", 0) + deck.level("dcc_high", 1)
    probes = ["v(vdd)"] + [p for label, _, _ in instances for p in clock_probes(label)]
    wave = run.transient(deck, name, lines, stop, probes, step=5e-12, maximum=TIMING_STEP, solver=TIMING_SOLVER)

    points, notes = [], {}
    vdd = run.vdd
    for code, (label, _, _) in zip(codes, instances):
        edges = clock_edges(wave, vdd, label)
        records, launches = [], []
        # the last edges of the run may have no replica edge after them
        for sclk in edges["sclk"][(edges["sclk"] > START_UP) & (edges["sclk"] < edges["rep"].max())]:
            record = edge_record(edges, sclk, predicted[code])
            records.append(record)
            launches.append(sclk - record[0])
        nominal_segment = schedule[0]
        before = [r for r, launch in zip(records, launches) if launch + r[0] <= nominal_segment.length]
        series = np.array([r[0] for r in before])
        nominal = steady(series, EDGE_TOLERANCE)
        entry = {"settled_after_ns": round(float(launches[settled_index(series, EDGE_TOLERANCE)] + series[0]) * 1e9, 2)
                 if len(series) > 3 else None,
                 "nominal_by_edge_ps": [round(x * 1e12, 2) for x in series[-4:]]}
        points.append(ClockPoint(temp=temp, vdd=round(vdd, 4), code=code, pad_to_ref=float(np.mean([r[1] for r in before[-2:]])),
                                 pad_to_sclk=nominal, replica=float(np.mean([r[2] for r in before[-2:]]))))
        for segment in schedule[1:]:
            if segment.label == "return":
                response = step_response(records, launches, segment, nominal)
                if abs(response["settled"] - nominal) > 2 * EDGE_TOLERANCE:
                    raise SimulationError(f"code {code} at {temp:g} C: {(response['settled'] - nominal) * 1e12:.1f} ps "
                                          "from nominal at the end of a return")
                continue
            response = step_response(records, launches, segment, nominal)
            points.append(ClockPoint(temp=temp, vdd=round(vdd * segment.supply, 4), code=code,
                                     pad_to_ref=response["pad_to_ref"], pad_to_sclk=response["worst"],
                                     replica=response["replica"]))
            entry[f"shift_{segment.supply:g}_ps"] = {
                "worst": round((response["worst"] - nominal) * 1e12, 2),
                "first": round((response["first"] - nominal) * 1e12, 2),
                "last_two_edges": round((response["settled"] - nominal) * 1e12, 2),
                "last_two_apart": round(response["last_spread"] * 1e12, 2),
                "by_edge": [round((x - nominal) * 1e12, 2) for x in response["by_edge"]]}
        notes[str(code)] = entry
    return points, notes


# APERTURES AT A TEMPERATURE AND ITS SUPPLIES
APERTURE_STEP = 3e-12
# The sweeps are placed on guessed clock delays, which miss by up to 30 ps over the corners,
# supplies and temperatures, so each spans more than the instants move. They centre on the
# corner's slicer instant, the detector's on twice it (68 and 95 ps against 33 and 48 ps at
# typical and slow), both scaled for the supply.
SLICER_SPAN = 54e-12
DETECTOR_SPAN = 60e-12
SUPPLY_SCALE = 2.7  # relative change of the instants per relative change of supply
CML_EDGE = 100e-12  # bench source into the detector's cml_buf


def cell_of(level, name):
    """Cell of an instance in a spice/ level, so a bench uses the cell that the level uses."""
    text = (ROOT / "spice" / f"{level}.spice").read_text()
    match = re.search(rf"^{name}\s.*?\s(\S+)\s*$", text, re.M)
    if not match:
        raise SimulationError(f"no instance {name} in spice/{level}.spice")
    return match.group(1)


def aperture_sweep(centre, span):
    return centre + np.arange(-span, span + APERTURE_STEP / 2, APERTURE_STEP)


def aperture_cycles(offsets, way, late):
    """Offsets of every cycle: a lead-in that decides clearly the way the sweep starts, then the sweep."""
    offsets = list(offsets)
    return [offsets[0] - late] + offsets if way == "up" else [offsets[-1] + late] + offsets[::-1]


def detector_lines(name, supply, clock, bias, points, vdd):
    """A replica-clocked strongarm sampling a reference converter, as in the read clock.

    A bench source steps a cml_buf, which drives the converter with a CML edge; the replica
    takes an sclk-like edge from two clock inverters and drives the strongarm's clock.
    """
    converter, replica, detector = cell_of("rx_clock", "xref"), cell_of("rx_clock", "xrep"), cell_of("rx_clock", "xpd")
    cm, swing = 0.75 * vdd, 0.25
    lines = []
    for leg, sign in (("p", 1), ("n", -1)):
        body = " ".join(f"{t:.5e} {cm + sign * level * swing / 2:.5f}" for t, level in points)
        lines += [f"vcml{leg}{name} s_cml{leg}{name} 0 pwl({body})",
                  f"rcml{leg}{name} s_cml{leg}{name} in_{leg}{name} 50"]
    return lines + [
        f"xbuf{name} in_p{name} in_n{name} b_p{name} b_n{name} {bias} {supply} 0 cml_buf",
        f"xw_b_p{name} b_p{name} 0 cparasitic c=10f", f"xw_b_n{name} b_n{name} 0 cparasitic c=10f",
        f"xref{name} b_p{name} b_n{name} ref{name} ref_b{name} {supply} 0 {converter}",
        f"xw_ref{name} ref{name} 0 cparasitic c=6f", f"xw_ref_b{name} ref_b{name} 0 cparasitic c=6f",
        f"xclock1_{name} clock_mid{name} {clock} {supply} 0 clock_inverter",
        f"xclock2_{name} sclk{name} clock_mid{name} {supply} 0 clock_inverter",
        f"csclk{name} sclk{name} 0 20f",
        f"xrep{name} sclk{name} rep{name} {supply} 0 {replica}",
        f"xw_rep{name} rep{name} 0 cparasitic c=16f",
        f"xpd{name} ref{name} ref_b{name} rep{name} q{name} qb{name} {supply} 0 {detector}",
        f"xw_q{name} q{name} 0 cparasitic c=10f"]


def cml_points(expected, offsets, lead):
    """Differential levels (+1 or -1) of the detector's bench source: a rising edge at each expected
    instant plus its offset less lead, and a falling one half a period later."""
    points = [(0.0, -1)]
    for instant, offset in zip(expected, offsets):
        centre = instant + offset - lead
        points += [(centre - CML_EDGE / 2, -1), (centre + CML_EDGE / 2, 1),
                   (centre + PERIOD / 2 - CML_EDGE / 2, 1), (centre + PERIOD / 2 + CML_EDGE / 2, -1)]
    return points


def aperture_deck(run, temp, supply, slicer, replica, lead):
    """Slicer and detector decision instants at one temperature and supply.

    slicer is the corner's slicer record, whose offset and instant centre the slicer sweeps.
    replica is the replica delay and lead the delay from the pad to the reference converter's
    output, both at the corner, for placing the detector sweeps. Every instant is taken on the
    crossings found in the run, as the mean of a rising and a falling sweep. The detector sees
    a rising reference only: its converter and strongarm are symmetric, and a falling one gave
    the same instant to 0.01 ps at typical.
    """
    name = f"apertures_{temp:g}_{supply:g}".replace("-", "m").replace(".", "p")
    deck = run.deck(name)
    centre = slicer.aperture * (1 - SUPPLY_SCALE * (supply - 1))
    slicer_offsets = aperture_sweep(centre, SLICER_SPAN)
    detector_offsets = aperture_sweep(2 * centre, DETECTOR_SPAN)
    cycles = 1 + max(len(slicer_offsets), len(detector_offsets))
    first = 1.0e-9
    sources = first + PERIOD * np.arange(cycles + 1)
    stop = sources[-1] + 1.1e-9
    vref = 0.7 * run.vddq
    level = run.vdd * supply
    lines = [line for line in deck.head(f"slicer and detector apertures at {temp:g} C and {level:.3f} V")
             if not line.startswith("vvdd ")]
    if temp != run.temp:
        lines.append(f".temp {temp:g}")
    # the pad and reference levels stay at the corner's, since only the timing is wanted here
    lines += [f"vvdd vdd 0 {level:.5f}", "xbias nbias vdd 0 cml_bias"] + CLOCK_INVERTER
    lines += [f"vclock clock_source 0 pulse(0 {level:.5f} {first - EDGE / 2:.4e} {EDGE} {EDGE} "
              f"{PERIOD / 2 - EDGE:.4e} {PERIOD})"]
    # the clock reaches sclk about 45 ps after its source edge, through two inverters
    scale = 1 - 2.2 * (supply - 1)  # CMOS delay against supply, for placing only
    below, above = vref + slicer.offset - 0.5 * STEP, vref + slicer.offset + 0.5 * STEP
    for way in WAYS:
        points = [(0, below)]
        for edge, offset in zip(sources[:cycles] + 45e-12, aperture_cycles(slicer_offsets, way, 250e-12)):
            rise = edge + offset
            points += [(rise - 5e-12, below), (rise + 5e-12, above), (edge + 0.45e-9, above), (edge + 0.46e-9, below)]
        lines += strongarm_lines(run, f"s{way}", points, vref)
        expected = sources[:cycles] + (45e-12 + replica) * scale
        offsets = aperture_cycles(detector_offsets, way, 250e-12)
        lines += detector_lines(f"d{way}", "vdd", "clock_source", "nbias", cml_points(expected, offsets, lead * scale),
                                level)
    probes = []
    for way in WAYS:
        probes += [f"v(sclks{way})", f"v(qs{way})", f"v(pads{way})",
                   f"v(repd{way})", f"v(qd{way})", f"v(refd{way})", f"v(ref_bd{way})"]
    wave = run.transient(deck, name, lines, stop, probes, step=2e-12, maximum=TIMING_STEP, solver=TIMING_SOLVER)
    t = wave["time"]

    found = {}
    for way in WAYS:
        for kind in ("s", "d"):
            label = f"{kind}{way}"
            if kind == "s":
                clocks, _ = measure.crossings(t, wave[f"v(sclk{label})"], level / 2)
                inputs, _ = measure.crossings(t, wave[f"v(pad{label})"], vref + slicer.offset)
            else:
                clocks, _ = measure.crossings(t, wave[f"v(rep{label})"], level / 2)
                inputs, _ = rising_edges(t, wave[f"v(ref{label})"] - wave[f"v(ref_b{label})"], 0.0, 0.1 * level)
            clocks = clocks[clocks < t[-1] - PERIOD]
            decisions = measure.sample(t, wave[f"v(q{label})"], clocks + PERIOD - 30e-12) > level / 2
            inputs = inputs[1:]  # the lead-in
            nearest = np.array([np.argmin(abs(clocks - edge)) for edge in inputs])
            if len(set(nearest)) != len(inputs):
                raise SimulationError(f"{name}: two input edges fall on one clock edge of {label}")
            offsets = inputs - clocks[nearest]
            try:
                instant, up = threshold_from_ramp(offsets, decisions[nearest])
            except ValueError as exc:
                raise SimulationError(f"{name}: {label} over {offsets.min() * 1e12:.0f} to "
                                      f"{offsets.max() * 1e12:.0f} ps: {exc}") from None
            # a later input edge must lose the decision to the level before it
            if up:
                raise SimulationError(f"{name}: {label} decides the wrong way round")
            found[label] = instant
    record = Aperture(temp=temp, vdd=round(level, 4), slicer=float(np.mean([found[f"s{way}"] for way in WAYS])),
                      detector=float(np.mean([found[f"d{way}"] for way in WAYS])))
    notes = {"slicer_lean_ps": round((found["sup"] - found["sdown"]) / 2 * 1e12, 2),
             "detector_lean_ps": round((found["dup"] - found["ddown"]) / 2 * 1e12, 2)}
    return record, notes


# WHOLE CHARACTERISATION
def characterise(folder, corner, *, full=False):
    run = Run(folder, corner)
    started = cpu_seconds()
    notes = {"generated_by": "python3 -m nowdq.characterise" + (" --full" if full else ""),
             "source": "ngspice on the schematic netlists of the leaf cells"}

    def blocks():
        return read_pulse(run), write_pulse(run), dac_table(run), slicer(run), filter_tau(run), tx_transfer(run)

    # the read clock's held start beside the short block runs
    (start, rx, notes["rx_sensor"]), (read, write, dac, (slicer_record, notes["slicer"]), tau, (tx, notes["tx_clock"])) \
        = run.parallel(lambda step: step(), [lambda: sensor_run(run), blocks])
    notes["filter_tau_from"] = "60 ns transient, 20 mV step on a, first-order fit of filter_a"

    # READ CLOCK
    temps = [run.temp]
    supplies = (1.0,)
    if full:
        temps += [temp for temp in (-20.0, 105.0) if temp != run.temp]
        supplies = (1.0,) + SUPPLY_STEPS
    records, grid = [], [(temp, supply) for temp in temps for supply in supplies]
    found = run.parallel(lambda point: aperture_deck(run, *point, slicer_record, start["replica"], start["pad_to_ref"]),
                         grid)
    for (temp, supply), (record, note) in zip(grid, found):
        notes.setdefault(f"apertures_{temp:g}", {})[f"{supply:g}"] = note
        records.append(record)

    corner_aperture = records[0]
    if not full:
        phase, point, notes["phase_window"] = phase_window(run, start, corner_aperture.detector)
        span = [notes["phase_window"]["window"][0], WINDOW]
        clock = [point]
    else:
        phase, walked, span, notes["phase_walk"] = phase_span(run, start, corner_aperture.detector)
        clock = []
        found = run.parallel(lambda temp: points_run(run, temp, phase, start["crossing"]), temps)
        for temp, (points, note) in zip(temps, found):
            notes[f"clock_points_{temp:g}"] = note
            clock += points
        # the walk against the held codes at the corner, a check that the walk's crossings settled
        notes["walk_minus_held_ps"] = {
            str(p.code): round((walked[p.code][0] - p.pad_to_sclk) * 1e12, 2)
            for p in clock if p.temp == run.temp and p.vdd == round(run.vdd, 4) and p.code in walked}

    thresholds, notes["sensor"] = sensor_thresholds(run, tau, float(np.mean(tx["cm"])), float(np.mean(rx["cm"])))
    sensor_tx = Sensor(thresholds=thresholds["tx"], codes=[0, 64, 127], difference=tx["difference"],
                       spacing=tx["spacing"], cm=float(np.mean(tx["cm"])))
    order = np.argsort(rx["codes"])
    sensor_rx = Sensor(thresholds=thresholds["rx"], codes=[int(rx["codes"][k]) for k in order],
                       difference=[rx["difference"][k] for k in order],
                       spacing=[rx["spacing"][k] for k in order], cm=float(np.mean(rx["cm"])))

    notes["read_clock"] = {
        "solver": f"{TIMING_SOLVER}, maximum step {TIMING_STEP * 1e12:g} ps",
        "start": "the forwarded clock leaves mid-level in the middle of a high phase, so the coupling in ck_ac "
                 f"starts in its steady state; code 0 is held {WARM_UP * 1e9:g} ns for the quadrature generator",
        "phase": f"{WINDOW} codes around the detector's first null predicted on a straight curve, walked from a "
                 "held code one code a period, and straight lines through the held code 0 elsewhere (the lane "
                 "fails a training that ends near a window's end)" if not full else
                 f"{PIECES} walks of {PIECE} codes around the detector's first null predicted on a straight curve, "
                 "each from its first code held from the start, one code a period and one unit a step, each change "
                 "60 ps after the interpolator's rising crossing and each code measured on the next crossing; "
                 "junction_walked_minus_held compares each walk's last code with the next walk's held start, and "
                 "the rest of the turn is straight lines on the delay less its nominal share of the period",
        "clock": "at the corner's temperature and supply, the window's held code" if not full else
                 "each code held from the start of its run in an instance of its own; a supply step's point "
                 "holds the sclk edge farthest from nominal over the step window (the worst instant before the "
                 "loop re-tracks), with pad_to_ref and replica from the window's last two edges",
        "temperature": "a later .temp line in the deck, which overrides the corner header's"}
    notes["solver"] = SOLVER + " for the rest; .noise without klu"
    notes["cpu_s"] = run.cpu
    notes["repeated_after_a_breakpoint_stop"] = run.repeated
    notes["cpu_total_s"] = round(cpu_seconds() - started, 1)
    return Characterisation(corner=corner, vdd=run.vdd, vddq=run.vddq, temp=run.temp, ui=UI,
                            read_pulse=read, write_pulse=write, slicer=slicer_record, dac=dac,
                            sensor_tx=sensor_tx, sensor_rx=sensor_rx, filter_tau=tau, clock_flight=start["clock_flight"],
                            phase=phase, clock=clock, apertures=records, walked=span, notes=notes)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    parser.add_argument("--out", required=True)
    parser.add_argument("--folder")
    parser.add_argument("--full", action="store_true", help="temperature ends and supply steps (model bench)")
    args = parser.parse_args(argv)
    folder = args.folder or ROOT / "build" / "run" / "characterise" / args.corner
    try:
        record = characterise(folder, args.corner, full=args.full)
    except (SimulationError, ValueError) as exc:
        print(f"characterisation failed: {exc}", file=sys.stderr)
        return 1
    record.notes["generated_by"] = (f"python3 -m nowdq.characterise --corner {args.corner} --out {args.out}"
                                    + (" --full" if args.full else "") + " (make char-cases for tests/cases)")
    record.to_json(args.out)
    print(f"characterise {args.corner}: {record.notes['cpu_total_s']} s CPU in ngspice", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
