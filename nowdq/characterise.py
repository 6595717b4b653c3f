"""Block characterisation at one corner on transistors, the model's only source of parameters."""

import argparse
import json
import os
import re
import sys
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from nowdq import dram, measure, spice
from nowdq.codes import DCC_BITS, DLL_BITS, VREF_BITS
from nowdq.decks import EDGE, PERIOD, SOLVER, UI, Deck, cpu_seconds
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
    """Read clock path at one temperature, supply and code pair."""
    temp: float
    vdd: float
    coarse: int
    fine: int
    pad_to_cko: float  # forwarded clock at the pad to the converter output, s
    pad_to_sclk: float  # forwarded clock at the pad to sclk, s
    replica: float  # sclk to the replica output, s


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
    clock: list = field(default_factory=list)  # ClockPoint records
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
CODE_SETTLE = 0.3e-9  # the code inputs' own edge and inverters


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
    start: float
    length: float
    supply: float = 1.0  # times the corner's vdd and vddq
    dcc: int = 64
    coarse: int = 0
    fine: int = 0
    measure: float = 2 * PERIOD  # the last part of the segment that is measured
    role: str = "code"  # warm, dcc or code
    settle: float = CODE_SETTLE  # from the start to the first edge that may be measured

    @property
    def window(self):
        return self.start + self.length - self.measure, self.start + self.length


class Run:
    """A run folder per step, CPU seconds per step, progress on stderr."""

    def __init__(self, folder, corner):
        self.folder = Path(folder)
        self.corner = corner
        self.cpu = {}
        self.vdd = spice.corner_value(corner, "vdd")
        self.vddq = spice.corner_value(corner, "vddq")
        self.temp = spice.corner_value(corner, "temp")

    def deck(self, name):
        # every leaf netlist, so a cell new to a level needs no list here
        return Deck(self.folder / name, self.corner, cells=None)

    def simulate(self, deck, name, lines, control):
        before = cpu_seconds()
        try:
            values = spice.run("\n".join(lines + control) + "\n", deck.folder, name)
        finally:
            spent = cpu_seconds() - before
            self.cpu[name] = round(self.cpu.get(name, 0.0) + spent, 1)
            print(f"characterise {self.corner}: {name} {spent:.1f} s CPU", file=sys.stderr, flush=True)
        return values

    def transient(self, deck, name, lines, stop, probes, step=5e-12, maximum=None):
        control = [SOLVER, f".tran {step:.3e} {stop:.4e} 0 {maximum or 10 * step:.3e}", ".control", "run",
                   f"wrdata {name}.txt " + " ".join(probes), ".endc", ".end"]
        self.simulate(deck, name, lines, control)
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


def strongarm_lines(run, name, points, vref):
    """One strongarm with its own clock inverters, a pad source of 25 ohm and 200 fF, and a DAC-like reference."""
    # 25 ohm is the termination beside the line, 200 fF the pad and ESD
    lines = pwl_source(f"pad{name}", f"pad{name}", points, 25)
    return lines + [f"cpad{name} pad{name} 0 200f",
                    f"vref{name} ref_source{name} 0 {vref:.6f}",
                    f"rref{name} ref_source{name} ref{name} 10k",
                    f"xdecouple{name} ref{name} 0 cap_cmim w=45u l=45u m=1",
                    f"xclock1_{name} clock_mid{name} clock_source vdd 0 clock_inverter",
                    f"xclock2_{name} sclk{name} clock_mid{name} vdd 0 clock_inverter",
                    f"xclock3_{name} sclk_b{name} sclk{name} vdd 0 clock_inverter",
                    f"csclk{name} sclk{name} 0 20f", f"csclk_b{name} sclk_b{name} 0 20f",
                    f"xs{name} pad{name} ref{name} sclk{name} q{name} qb{name} vdd 0 strongarm",
                    f"xw_q{name} q{name} 0 cparasitic c=10f",
                    f"xretime{name} q{name} sclk_b{name} retimed{name} vdd 0 retime_lat"]


def clock_source(run, first):
    return [".subckt clock_inverter y a vdd vss",
            "XP y a vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=1",
            "XN y a vss vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1",
            ".ends",
            f"vclock clock_source 0 pulse(0 {run.vdd} {first - EDGE / 2:.4e} {EDGE} {EDGE} "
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


# RECEIVE CLOCK
WARM_UP = 16e-9  # seven time constants of the forwarded clock's coupling at slow
SUPPLY_SETTLE = 1e-9
# With steps of up to 50 ps the reltol of 2e-3 leaves edge times wandering by up to 4 ps at
# fast, 10 mV in the mean of the sensed latch pair. 20 ps holds them to about a ps at 1.45
# times the CPU, so the run that measures the sensed pair takes it; delays alone do not.
MAX_STEP_SENSED = 20e-12
MAX_STEP_DELAYS = 50e-12
WARM_UP_DELAYS = 10e-9  # four coupling time constants, enough for delays alone
SENSED_TOLERANCE = 2e-3
NOMINAL_CODES = ((4, 0), (8, 0), (8, 31))  # besides (0, 0), which the warm-up runs at
STEPPED_CODES = ((0, 0), (8, 0), (8, 31))
DCC_CODES = (0, 127)  # besides 64, which the warm-up runs at
# cko to sclk at code (0, 0) and per coarse unit, a first guess that sets segment lengths only
GUESS = {"typical": (1.0e-9, 75e-12), "slow": (1.45e-9, 110e-12), "fast": (0.8e-9, 60e-12)}
FINE_PER_UNIT = 1 / 20
PAD_TO_CKO = 0.25e-9
# Delays through the long delay line wander by several ps from edge to edge under the solver's
# reltol of 2e-3, so a segment takes the median of three edges and fails only on a gross spread.
SPREAD = 25e-12
REPLICA = 0.25e-9


def guess(corner):
    return GUESS.get(corner, GUESS["slow"])


def clock_schedule(supplies, with_dcc, estimate, warm_up=WARM_UP, nominal=NOMINAL_CODES):
    """Warm-up at code (0, 0), the DCC codes, then for each supply the delay codes in turn.

    A code is measured on sclk edges launched after its segment began, so each segment lasts
    the path's delay at that code (estimate, s) plus three periods.
    """
    schedule = [Segment(0.0, warm_up, role="warm", settle=warm_up - 5e-9)]

    def add(coarse=0, fine=0, extra=0.0, **keys):
        last = schedule[-1]
        length = extra + CODE_SETTLE + 1.25 * estimate(coarse, fine) + 3 * PERIOD + 0.1e-9
        schedule.append(Segment(last.start + last.length, length, coarse=coarse, fine=fine, **keys))

    if with_dcc:
        for code in DCC_CODES:
            # three sclk edges, for a mean over two periods
            add(dcc=code, role="dcc", extra=PERIOD + 0.2e-9)
    for number, supply in enumerate(supplies):
        codes = nominal if number == 0 else STEPPED_CODES
        for index, (coarse, fine) in enumerate(codes):
            first = index == 0 and number > 0
            add(coarse, fine, extra=SUPPLY_SETTLE if first else 0.0, supply=supply)
    return schedule


def clock_run(run, temp, supplies, with_dcc, guide=None, warm_up=WARM_UP, name=None, schedule=None,
              nominal=NOMINAL_CODES):
    name = name or f"rx_clock_{temp:g}".replace("-", "m")
    deck = run.deck(name)
    base, unit = guess(run.corner)
    schedule = schedule or clock_schedule(supplies, with_dcc,
                                          lambda coarse, fine: base + (coarse + fine * FINE_PER_UNIT) * unit,
                                          warm_up, nominal)
    stop = schedule[-1].start + schedule[-1].length
    sensed = sensed_pair()

    lines = deck.head(f"receive clock at {temp:g} C, codes and supply stepped")
    lines = [line for line in lines if not line.startswith(("vvdd ", "vvddq "))]
    if temp != run.temp:
        # a later .temp line wins over the corner header's
        lines.append(f".temp {temp:g}")
    # The sensor's filter would start at the rails and pull on the latch it reads for microseconds.
    lines.append(f".ic v(xck.xduty.filter_a)={run.vdd / 2:.4f} v(xck.xduty.filter_b)={run.vdd / 2:.4f}")
    for source, node, nominal in (("vvdd", "vdd", run.vdd), ("vvddq", "vddq", run.vddq)):
        points = [(0.0, nominal * schedule[0].supply)]
        for previous, segment in zip(schedule[:-1], schedule[1:]):
            if segment.supply != previous.supply:
                points += [(segment.start, nominal * previous.supply),
                           (segment.start + SUPPLY_RAMP, nominal * segment.supply)]
        lines.append(f"{source} {node} 0 pwl(" + " ".join(f"{t:.5e} {v:.5f}" for t, v in points) + ")")
    lines += deck.reset()
    for prefix, bits, key in (("drx", DCC_BITS, "dcc"), ("dllc", DLL_BITS, "coarse"), ("dllf", DLL_BITS, "fine")):
        for k in range(bits):
            def level(segment, k=k, key=key):
                return (getattr(segment, key) >> k) & 1
            points = [(t, run.vdd * bit) for t, bit in steps(schedule, level)]
            lines += pwl_source(f"{prefix}{k}", f"{prefix}{k}", points, 100)
    lines += deck.level("half", 0) + deck.level("chop_rx", 0) + deck.level("dclk_rx", 0)
    lines += dram.dram_end([1, 1], UI, 1e-9, read_windows=[(0.2e-9, stop + 1e-9)], write_windows=(),
                           pin="dram_dq", clock_pins=("dram_ck_p", "dram_ck_n")).splitlines()
    lines += ["xch_ckp rck_p dram_ck_p channel", "xch_ckn rck_n dram_ck_n channel",
              "xbias nbias vdd 0 cml_bias",
              "xesdp rck_p vddq 0 pad_esd", "xesdn rck_n vddq 0 pad_esd", "rpin dram_dq 0 100k"]
    nets = {f"dcc{k}": f"drx{k}" for k in range(DCC_BITS)}
    nets.update({"chop": "chop_rx", "dclk": "dclk_rx", "q_duty": "q_duty_rx", "vss": "0"})
    lines += instance("xck", "rx_clock", nets)
    # slicer, retime latch and divider loads on the slicer clocks
    lines += ["vload_in load_in 0 0.84",
              "xle load_in load_in sclk le le_b vdd 0 strongarm",
              "xlo load_in load_in sclk_b lo lo_b vdd 0 strongarm",
              "xlr le sclk_b lr vdd 0 retime_lat",
              "xld sclk sclk_b rst_n ld ld_b vdd 0 div2",
              "xw_sclk_load sclk 0 cparasitic c=10f", "xw_sclk_b_load sclk_b 0 cparasitic c=10f"]
    probes = ["v(rck_p)", "v(rck_n)", "v(xck.cko)", "v(sclk)", "v(sclk_b)", "v(xck.rep)",
              "v(xck.a_p)", "v(xck.a_n)"] + [p for p in sensed if p not in ("v(sclk)", "v(sclk_b)")]
    maximum = MAX_STEP_SENSED if with_dcc or not supplies else MAX_STEP_DELAYS
    wave = run.transient(deck, name, lines, stop, probes, step=5e-12, maximum=maximum)
    return measure_clock(run, wave, schedule, temp, sensed, guide or {}, unit, settled=with_dcc)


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


def segment_delay(reference, output, segment, predicted, launch=0.0, period=PERIOD, spread=SPREAD):
    """Delay of output edges launched inside a segment, unwrapped to the period nearest predicted.

    Reference edges count from launch after the segment's start and its settling (launch is
    the delay from the code inputs to the reference), so no edge in flight while a code
    changed is measured. The edges are chosen on the predicted delay first, then again on the
    delay found, and the last three of them are used.
    """
    low, high = segment.start + segment.settle + launch, segment.start + segment.length
    delay = predicted
    for _ in range(2):
        # the last three, since the line creeps by a few ps for two periods after a code or supply step
        edges = output[(output >= low + delay + 20e-12) & (output <= high)][-3:]
        if len(edges) < 3:
            raise SimulationError(f"segment at {segment.start * 1e9:.1f} ns holds {len(edges)} edges to measure")
        # each edge unwrapped on its own, since a delay near a whole period wraps either way
        delays = np.array([unwrap(value, predicted, period) for value in delays_before(reference, edges, period)])
        if delays.max() - delays.min() > spread:
            raise SimulationError(f"delays spread over {(delays.max() - delays.min()) * 1e12:.1f} ps "
                                  f"in the segment at {segment.start * 1e9:.1f} ns")
        delay = float(np.median(delays))
    return delay


def measure_clock(run, wave, schedule, temp, sensed, guide, unit, settled=True):
    t = wave["time"]
    pad_rising, _ = measure.crossings(t, wave["v(rck_p)"] - wave["v(rck_n)"], 0.0)
    difference = wave[sensed[0]] - wave[sensed[1]]
    coupling = wave["v(xck.a_p)"] - wave["v(xck.a_n)"]

    # WARM-UP
    # cko and sclk rest low before the clock starts, so the first sclk edge answers the first
    # cko edge and gives the whole delay at code (0, 0), not just its part below a period.
    threshold = run.vdd / 2
    cko_rising, _ = measure.crossings(t, wave["v(xck.cko)"], threshold)
    sclk_rising, _ = measure.crossings(t, wave["v(sclk)"], threshold)
    if wave["v(xck.cko)"][0] > threshold or wave["v(sclk)"][0] > threshold:
        raise SimulationError("the receive clock path does not rest low before the clock starts")
    first_delay = float(sclk_rising[0] - cko_rising[0])
    if first_delay <= 0:
        raise SimulationError("sclk moves before the converter output")
    warm = schedule[0]
    # means over two periods, because the divider on sclk makes alternate periods differ
    early = sclk_rising[(sclk_rising > 5e-9) & (sclk_rising <= warm.start + warm.length)][::-2][::-1]
    series = period_means(t, difference, early)
    notes = {"warm_up_ns": round(warm.length * 1e9, 1),
             "sensed_pair": list(sensed),
             "first_edge_cko_to_sclk_ps": round(first_delay * 1e12, 1),
             "sensed_difference_mv_by_two_periods": [round(x * 1e3, 2) for x in series],
             "coupling_mv_by_period": [round(x * 1e3, 2)
                                       for x in period_means(t, coupling, pad_rising[pad_rising < warm.length])]}
    if settled:
        notes["sensed_settled_after_ns"] = round(float(early[settled_index(series, SENSED_TOLERANCE)]) * 1e9, 2)
    periods = pad_rising[pad_rising < warm.length]
    notes["coupling_tau_ns"] = round(decay_time_constant(periods[:-1], period_means(t, coupling, periods), 1e-3)
                                     * 1e9, 2)

    points, delays = [], {}
    sensor = {"codes": [], "difference": [], "spacing": [], "cm": []}
    for segment in schedule:
        vdd = run.vdd * segment.supply
        cko, _ = measure.crossings(t, wave["v(xck.cko)"], vdd / 2)
        sclk, _ = measure.crossings(t, wave["v(sclk)"], vdd / 2)
        sclk_b, _ = measure.crossings(t, wave["v(sclk_b)"], vdd / 2)
        rep, _ = measure.crossings(t, wave["v(xck.rep)"], vdd / 2)
        code = (segment.coarse, segment.fine)
        same = {key[1:]: value for key, value in delays.items() if key[0] == segment.supply}
        nominal = {key[1:]: value for key, value in delays.items() if key[0] == 1.0}
        if segment.role == "warm":
            predicted = first_delay
        else:
            predicted = predict(code, same, guide or nominal, unit)
        if segment.role == "dcc":
            # the DCC moves the converter's edges, so only the sensed pair is measured here
            cko_to_sclk = delays[(1.0, 0, 0)]
        else:
            pad_to_cko = segment_delay(pad_rising, cko, segment, PAD_TO_CKO)
            cko_to_sclk = segment_delay(cko, sclk, segment, predicted)

        # DUTY SENSOR INPUTS
        if segment.role in ("warm", "dcc"):
            edges = sclk[(sclk >= segment.start + segment.settle + cko_to_sclk + 0.2e-9)
                         & (sclk <= segment.start + segment.length)][-3:]
            if len(edges) < 3:
                raise SimulationError(f"DCC segment at {segment.start * 1e9:.1f} ns holds no two periods")
            sensor["codes"].append(segment.dcc)
            sensor["difference"].append(float(np.mean(period_means(t, difference, edges))))
            sensor["spacing"].append(float(np.mean(edge_delays(edges[:-1], sclk_b, PERIOD))) - PERIOD / 2)
            common = (wave[sensed[0]] + wave[sensed[1]]) / 2
            sensor["cm"].append(float(np.mean(period_means(t, common, edges))))
            if segment.role == "dcc":
                continue

        # DELAYS
        replica = segment_delay(sclk, rep, segment, REPLICA, launch=cko_to_sclk)
        delays[(segment.supply, *code)] = cko_to_sclk
        points.append(ClockPoint(temp=temp, vdd=round(vdd, 4), coarse=segment.coarse, fine=segment.fine,
                                 pad_to_cko=pad_to_cko, pad_to_sclk=pad_to_cko + cko_to_sclk, replica=replica))
    sensor["cm"] = float(np.mean(sensor["cm"]))
    nominal = {key[1:]: value for key, value in delays.items() if key[0] == 1.0}
    return points, sensor, notes, nominal


def predict(code, same, guide, unit):
    """Expected cko to sclk delay at a code, for unwrapping its measurement.

    From a guide (the same codes measured under other conditions) shifted to this supply's
    code (0, 0), else from the coarse line already measured here, else from a guessed unit.
    """
    coarse, fine = code
    if (0, 0) not in same:
        if (0, 0) not in guide:
            raise SimulationError("no delay at code (0, 0) to predict from")
        return guide[(0, 0)]
    if code in guide and (0, 0) in guide:
        return same[(0, 0)] + guide[code] - guide[(0, 0)]
    line = sorted((c, value) for (c, f), value in same.items() if f == 0)
    if fine and (coarse, 0) in same:
        return same[(coarse, 0)] + fine * FINE_PER_UNIT * unit
    if len(line) >= 2:
        codes, values = zip(*line)
        slope, intercept = np.polyfit(codes, values, 1)
        return float(slope * coarse + intercept + fine * FINE_PER_UNIT * unit)
    return same[(0, 0)] + (coarse + fine * FINE_PER_UNIT) * unit


def settling_evidence(folder, corner, length=60e-9):
    """The receive clock held at its warm-up codes for a long run: what the figures do after WARM_UP."""
    run = Run(folder, corner)
    points, sensor, notes, _ = clock_run(run, run.temp, [], with_dcc=False, warm_up=length, name="rx_settling")
    wave = spice.read_wrdata(run.folder / "rx_settling" / "rx_settling.txt")
    t = wave["time"]
    sensed = sensed_pair()
    sclk, _ = measure.crossings(t, wave["v(sclk)"], run.vdd / 2)
    sclk_b, _ = measure.crossings(t, wave["v(sclk_b)"], run.vdd / 2)
    evidence = {}
    difference = wave[sensed[0]] - wave[sensed[1]]
    for label, stop in (("at_warm_up", WARM_UP), ("at_end", length)):
        edges = sclk[sclk <= stop][-3:]
        evidence[label] = {
            "sensed_difference_mv": round(float(np.mean(period_means(t, difference, edges))) * 1e3, 3),
            "spacing_ps": round((float(np.mean(edge_delays(edges[:-1], sclk_b, PERIOD))) - PERIOD / 2) * 1e12, 3)}
    evidence["cpu_s"] = run.cpu
    evidence["series_mv"] = notes["sensed_difference_mv_by_two_periods"]
    return evidence


# WHOLE CHARACTERISATION
def characterise(folder, corner, *, full=False):
    run = Run(folder, corner)
    started = cpu_seconds()
    notes = {"generated_by": "python3 -m nowdq.characterise" + (" --full" if full else ""),
             "source": "ngspice on the schematic netlists of the leaf cells"}

    read = read_pulse(run)
    write = write_pulse(run)
    dac = dac_table(run)
    slicer_record, notes["slicer"] = slicer(run)

    tau = filter_tau(run)
    notes["filter_tau_from"] = "60 ns transient, 20 mV step on a, first-order fit of filter_a"
    tx, notes["tx_clock"] = tx_transfer(run)

    temps = [run.temp]
    supplies = [1.0]
    if full:
        temps += [temp for temp in (-20.0, 105.0) if temp != run.temp]
        supplies = [1.0, 1.05, 0.95]
    clock, rx, notes["rx_clock"], guide = clock_run(run, run.temp, supplies, with_dcc=True)
    for temp in temps[1:]:
        points, _, extra, _ = clock_run(run, temp, supplies, with_dcc=False, guide=guide,
                                        warm_up=WARM_UP_DELAYS, nominal=NOMINAL_CODES[1:])
        clock += points
        notes[f"rx_clock_{temp:g}"] = {key: extra[key] for key in ("coupling_tau_ns", "first_edge_cko_to_sclk_ps")}

    thresholds, notes["sensor"] = sensor_thresholds(run, tau, float(np.mean(tx["cm"])), rx["cm"])
    sensor_tx = Sensor(thresholds=thresholds["tx"], codes=[0, 64, 127], difference=tx["difference"],
                       spacing=tx["spacing"], cm=float(np.mean(tx["cm"])))
    order = np.argsort(rx["codes"])
    sensor_rx = Sensor(thresholds=thresholds["rx"], codes=[int(rx["codes"][k]) for k in order],
                       difference=[rx["difference"][k] for k in order],
                       spacing=[rx["spacing"][k] for k in order], cm=rx["cm"])

    notes["settling"] = (
        "The slowest element that the clock figures see is the forwarded clock's AC coupling in ck_ac "
        "(cap_cmim into rhigh). The first clock edges kick its differential output, which then decays with "
        "the time constant in coupling_tau_ns. Every receive clock run holds code (0, 0) for "
        f"{WARM_UP * 1e9:.0f} ns before its first measurement ({WARM_UP_DELAYS * 1e9:.0f} ns where only delays "
        "are taken), and the sensed pair's two-period means must agree to 2 mV by then. The duty sensors' "
        "own filters (filter_tau) would start at the rails and pull on the pair they read for microseconds, "
        "so every run starts them at the pair's common mode with .ic.")
    notes["temperature"] = "a later .temp line in the deck, which overrides the corner header's"
    notes["max_step_ps"] = {"sensed pair and corner delays": MAX_STEP_SENSED * 1e12,
                            "delays at the temperature ends": MAX_STEP_DELAYS * 1e12}
    notes["solver"] = SOLVER + "; .noise without klu"
    notes["cpu_s"] = run.cpu
    notes["cpu_total_s"] = round(cpu_seconds() - started, 1)
    return Characterisation(corner=corner, vdd=run.vdd, vddq=run.vddq, temp=run.temp, ui=UI,
                            read_pulse=read, write_pulse=write, slicer=slicer_record, dac=dac,
                            sensor_tx=sensor_tx, sensor_rx=sensor_rx, filter_tau=tau,
                            clock=clock, notes=notes)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    parser.add_argument("--out", required=True)
    parser.add_argument("--folder")
    parser.add_argument("--full", action="store_true", help="temperature ends and supply steps (model bench)")
    parser.add_argument("--settling", action="store_true",
                        help="only a 60 ns receive clock run, to show that it settles")
    args = parser.parse_args(argv)
    folder = args.folder or ROOT / "build" / "run" / "characterise" / args.corner
    if args.settling:
        try:
            evidence = settling_evidence(Path(folder) / "settling", args.corner)
        except (SimulationError, ValueError) as exc:
            print(f"settling run failed: {exc}", file=sys.stderr)
            return 1
        Path(args.out).write_text(json.dumps(evidence, indent=1) + "\n")
        return 0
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
