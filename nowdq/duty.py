"""Duty bench: even/odd at the write pad after duty correction, on transistors."""

import argparse
import os
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from nowdq import dram, measure, spice
from nowdq.codes import DCC_BITS
from nowdq.decks import EDGE, PERIOD, SOLVER, UI, Deck, cpu_seconds
from nowdq.spice import ROOT, SimulationError

# Trapezoidal steps rang at the comparator's input kickback at fast and 105 C until the time
# step collapsed. The threshold search's inputs are DC, and gear, which damps that ringing, moved
# the threshold found there by less than the search's last step. With gear the step still
# collapsed at fast and 105 C on one search (at the comparator's input node, 70 ps after the
# clock edge); with a 10 ps maximum step that deck ran through.
SENSE_SOLVER = SOLVER + " method=gear"
SENSE_STEP = 10e-12  # maximum time step of the threshold search, s

CELLS = ["cml_bias", "clk_term", "cml_buf", "cml_dcc", "cml_clkdrv", "duty_sense", "strongarm",
         "cml2cmos_diff", "div2", "mux2_latch", "cml_pmux", "cml2cmos", "predrv", "pod_drv",
         "pad_esd", "odt"]

INPUT_DUTY = (0.53, 0.47)  # bench clock high time of ckin_p
SENSOR_OFFSET = 45e-3  # input-referred, V
TRANSFER_CODES = (32, 96)
PATTERN = (1, 1, 0)  # odd period, so every even and every odd transition sees the same history

# The dividers are released two clock periods earlier than in the lane, at the same phase of the
# bench clock, because the clock chain runs cleanly from the first period.
RESET = 0.6e-9

# transfer runs
TRANSFER_STOP = 4.5e-9
MEAN_START = 2.5e-9  # the pair's mean is within 0.5 mV of its value at 12 ns from 2 ns on

# sensor bench
SENSE_PERIOD = 2e-9
SENSE_SPAN = 0.12  # a - b searched from -SPAN to +SPAN, V
SENSE_STEPS = 9
DELVTO_PROBE = 0.04  # threshold shift of one input device for the offset calibration, V

# pad run
WORD = 8 * UI
LAUNCH = 150e-12  # clock to output of the kit's flip-flop
OE_ON = 1e-9
PAD_LATENCY = 3.3e-9  # first word clock edge to the first pattern bit at the pad, 2.75 ns at typical, 2.9 ns at slow
PAD_SETTLE = 1e-9  # two flight times of the channel, so its reflections have decayed
PAD_WINDOW = 12 * UI  # twice the 6 UI period of pattern and clock together, which holds one transition of each kind and parity
PAD_STEP = 10e-12  # even/odd over the window moves by 8 ps at a 50 ps step, 1.2 ps at 20 ps, 0.1 ps at 10 ps


class DutyError(SimulationError):
    pass


# LOOP DECISIONS

def trip_code(transfer, threshold, bits=DCC_BITS):
    """Highest code below the sensor's trip point, by the logic's binary search from the top bit.

    transfer(code) is the pair's DC difference at the multiplexer clock pins and threshold the
    sensor's trip point in the same terms. The logic fails the step when a trip code ends on a
    rail, and so does this.
    """
    top = 2 ** bits - 1
    rising = transfer(top) > transfer(0)

    def above(code):
        return (transfer(code) > threshold) == rising

    if above(0) or not above(top):
        raise DutyError(f"duty threshold {threshold * 1e3:.1f} mV outside the DCC range "
                        f"({transfer(0) * 1e3:.1f} to {transfer(top) * 1e3:.1f} mV)")
    code = 0
    for bit in reversed(range(bits)):
        if not above(code | 1 << bit):
            code |= 1 << bit
    if code in (0, top):
        raise DutyError(f"duty threshold {threshold * 1e3:.1f} mV trips on a DCC rail (code {code})")
    return code


def applied_code(trips):
    """Mean of the trip codes of both swap states, rounded half up as the logic adds and shifts."""
    return (trips[0] + trips[1] + 1) // 2


def interpolated(codes, values):
    """Transfer at every code, linear through the measured codes and extrapolated at the ends."""
    codes = np.asarray(codes, dtype=float)
    values = np.asarray(values, dtype=float)
    if codes.size < 2 or np.unique(codes).size != codes.size:
        raise DutyError("the transfer needs at least two distinct codes")
    order = np.argsort(codes)
    codes, values = codes[order], values[order]

    def transfer(code):
        index = int(np.clip(np.searchsorted(codes, code) - 1, 0, codes.size - 2))
        slope = (values[index + 1] - values[index]) / (codes[index + 1] - codes[index])
        return float(values[index] + slope * (code - codes[index]))

    return transfer


# EVEN/ODD AT THE PAD

def pad_figures(wave, start, settle=PAD_SETTLE, window=PAD_WINDOW, ui=UI):
    """Even/odd at the pad and the pair's mean difference at the multiplexer over the window.

    The window opens half a UI before the first transition after start, so that it holds
    whole pattern periods and no transition sits on its edges. A pattern that reaches the pad
    late moves start on, so that the line has settled for a whole settle time before it.
    """
    t, pad = wave["time"], wave["v(dq)"]
    late = t >= start
    if not late.any():
        raise DutyError("pad record ends before the measurement window")
    level = (np.percentile(pad[late], 2) + np.percentile(pad[late], 98)) / 2
    rising, falling = measure.crossings(t, pad, level)
    edges = np.sort(np.concatenate([rising, falling]))
    if edges.size == 0:
        raise DutyError("no transition at the pad")
    start = max(start, edges[0] + settle)
    if not (edges >= start).any():
        raise DutyError("no transition at the pad after the start of the window")
    opening = edges[edges >= start][0] - ui / 2
    closing = opening + window
    if closing > t[-1]:
        raise DutyError("pad record ends before the measurement window")
    even_odd = pad_even_odd(t, pad, opening, closing, ui)
    until = t <= closing
    mean = whole_period_mean(t[until], (wave["v(ck_p)"] - wave["v(ck_n)"])[until], opening)
    return even_odd, 1e3 * mean


def pad_even_odd(t, v, start, stop, ui=UI):
    """Magnitude of the even/odd UI difference at the pad within a window, in ps.

    The threshold is midway between the pad's two levels, and the boundaries are counted
    from the first crossing in the window.
    """
    if start < t[0] or stop > t[-1] or stop - start < 4 * ui:
        raise DutyError("pad record does not cover the measurement window")
    keep = (t >= start) & (t <= stop)
    low, high = np.percentile(v[keep], [2, 98])
    if high - low < 0.1:
        raise DutyError(f"pad swing {1e3 * (high - low):.0f} mV, no data at the pad")
    threshold = (low + high) / 2
    rising, falling = measure.crossings(t[keep], v[keep], threshold)
    edges = np.sort(np.concatenate([rising, falling]))
    if edges.size < 8:
        raise DutyError(f"only {edges.size} transitions at the pad in the window")
    return abs(measure.even_odd_ps(t[keep], v[keep], ui, edges[0], threshold))


def worst_case(values):
    """Largest magnitude; a missing value fails."""
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise DutyError(f"even/odd missing from a condition: {values}")
    return max(abs(value) for value in values)


# BENCH

@dataclass
class Condition:
    duty: float
    offset_sign: int = 0
    transfer_mv: dict = field(default_factory=dict)  # code: mean of ck_p - ck_n
    cm: float = 0.0
    ck250_rise: np.ndarray = None
    thresholds_mv: tuple = ()
    trips: tuple = ()
    code: int = 0
    even_odd_ps: float = float("nan")
    residual_mv: float = float("nan")


class DutyBench:
    def __init__(self, folder, corner, temp=None, header=None):
        self.folder = Path(folder)
        self.deck = Deck(self.folder, corner, cells=CELLS)
        if header is None and temp is not None:
            header = spice.corner_header(corner, temp=temp)
        if header is not None:
            spice.prepare(self.folder, corner, CELLS, header=header)
        self.vdd = self.deck.vdd
        self.vddq = self.deck.vddq
        self.fingerprint = None

    def simulate(self, name, lines, stop, probes, step=50e-12):
        """One transient, which also prints the threshold shift drawn for one device of the path.

        Under the kit's mismatch models every deck of a sample must draw the same values for the
        transmit path. The draws follow the order of the instances, so the path comes first in
        every deck, and the print checks it.
        """
        device = path_device((self.folder / "cells.spice").read_text())
        control = [f".tran {step:.3e} {stop:.4e}", ".control", "run", f"let fingerprint = {device}",
                   "print fingerprint", f"wrdata {name}.txt " + " ".join(probes), ".endc", ".end"]
        deck = self.deck
        before = cpu_seconds()
        deck.runs += 1
        try:
            values = spice.run("\n".join(lines + [SOLVER] + control) + "\n", self.folder, name)
        finally:
            deck.last_cpu = cpu_seconds() - before
            deck.cpu += deck.last_cpu
        if "fingerprint" not in values:
            raise DutyError(f"{name}: no fingerprint in the log")
        if self.fingerprint is None:
            self.fingerprint = values["fingerprint"]
        elif values["fingerprint"] != self.fingerprint:
            raise DutyError(f"{name}: the transmit path drew other mismatch than in the first deck "
                            f"({values['fingerprint']} against {self.fingerprint})")
        return spice.read_wrdata(self.folder / f"{name}.txt")

    def write_side(self, title, code, duty, oe):
        """Transmit path from the bench clock to the pad, as placed in the slice; oe as PWL points."""
        deck = self.deck
        lines = deck.head(title)
        lines += deck.bench_clock(PERIOD, duty) + deck.pwl("rst_n", [(0, 0), (RESET, 0), (RESET + 50e-12, self.vdd)])
        lines += deck.bus("dtx", code, DCC_BITS)
        lines += deck.pwl("oe", oe) + deck.level("chop_tx", 0) + deck.level("dclk_tx", 0)
        lines += deck.level("half", 0)
        lines += ["xbias nbias vdd 0 cml_bias", "xw_nbias nbias 0 cparasitic c=20f",
                  "xtx ckin_p ckin_n wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 oe rst_n half",
                  "+ dtx0 dtx1 dtx2 dtx3 dtx4 dtx5 dtx6 chop_tx dclk_tx q_duty_tx",
                  "+ ck_p ck_n ck250 ck250_b ck125 dq nbias vdd 0 tx_path"]
        return lines

    # DCC TRANSFER
    def transfer(self, condition, code):
        """Mean of ck_p - ck_n over whole periods, idle data and the driver off."""
        lines = self.write_side(f"dcc transfer, code {code}, input duty {condition.duty}", code,
                                condition.duty, oe=[(0, 0)])
        lines += [f"vwd{k} wd{k} 0 {self.vdd}" for k in range(8)]
        lines += ["xesd dq vddq 0 pad_esd", "rterm dq vddq 60"]
        name = f"transfer_{condition.duty * 1e3:.0f}_{code}"
        wave = self.simulate(name, lines, TRANSFER_STOP, ["v(ck_p)", "v(ck_n)", "v(ck250)"])
        t = wave["time"]
        diff = whole_period_mean(t, wave["v(ck_p)"] - wave["v(ck_n)"], MEAN_START)
        cm = whole_period_mean(t, wave["v(ck_p)"] + wave["v(ck_n)"], MEAN_START) / 2
        condition.transfer_mv[code] = 1e3 * diff
        condition.cm = cm
        condition.ck250_rise = measure.crossings(t, wave["v(ck250)"], self.vdd / 2)[0]
        return diff

    # WRITE PAD
    def pad_wave(self, condition, code):
        """Repeated pattern written through the whole transmit path, pad, channel and DRAM termination."""
        if condition.ck250_rise is None or len(condition.ck250_rise) == 0:
            raise DutyError("no word clock edge from the transfer runs")
        first = condition.ck250_rise[0]
        start = first + PAD_LATENCY + PAD_SETTLE
        # a whole UI of spare for a pattern that reaches the pad late
        stop = start + PAD_WINDOW + 2.5 * UI
        count = int(np.ceil((stop - first) / WORD)) + 2
        words = pattern_words(count)

        # Under the kit's mismatch models the operating point of this deck failed with the driver
        # on at t = 0, and again with the DRAM termination off at t = 0. The driver is enabled
        # after 1 ns, and the DRAM terminates from the start.
        enable = [(0, 0), (OE_ON, 0), (OE_ON + EDGE, self.vdd)]
        lines = self.write_side(f"write pad, code {code}, input duty {condition.duty}", code,
                                condition.duty, oe=enable)
        # wd changes where the logic's flip-flops on ck250 would launch it, one clock-to-output
        # delay after each rising edge. Flip-flops in the deck would add a word of latency.
        for bit in range(8):
            points = [(0, self.vdd * words[0][bit])]
            for n in range(1, count):
                if words[n][bit] != words[n - 1][bit]:
                    change = first + (n - 1) * WORD + LAUNCH
                    points += [(change, self.vdd * words[n - 1][bit]), (change + EDGE, self.vdd * words[n][bit])]
            lines += self.deck.pwl(f"wd{bit}", points)
        lines += self.deck.level("odt_en", 0) + self.deck.level("sclk", 0) + self.deck.level("sclk_b", 0)
        lines += [f"vvref vref 0 {0.7 * self.vddq:.4f}",
                  "xesd dq vddq 0 pad_esd", "xodt dq odt_en vdd vddq 0 odt", "xw_dq dq 0 cparasitic c=10f",
                  "xse dq vref sclk se se_b vdd 0 strongarm", "xso dq vref sclk_b so so_b vdd 0 strongarm",
                  "xch_dq dq dram_dq channel",
                  dram.supply(), f"cpin_dq dram_dq 0 {dram.PIN_CAPACITANCE:.6g}",
                  f"rodt_dq {dram.SUPPLY} dram_dq {dram.TERMINATION_OHMS:g}"]
        name = f"pad_{condition.duty * 1e3:.0f}_{code}"
        wave = self.simulate(name, lines, stop, ["v(dq)", "v(ck_p)", "v(ck_n)"], step=PAD_STEP)
        return wave, start

    # SENSOR THRESHOLDS
    def thresholds(self, cm, states, name, steps=SENSE_STEPS):
        """Sensor trip point in a - b terms for each (chop, delvto, low, high), by bisection in one run.

        The inputs are DC, so the filters need no settling. Each decision is the comparator's
        third one after the operating point.
        """
        device = input_device((self.folder / "cells.spice").read_text())
        sample = 1e-9 + 2 * SENSE_PERIOD + 0.45e-9
        deck = self.deck
        lines = deck.head(f"duty sensor thresholds, common mode {cm:.4f} V")
        lines += [f"va sa 0 {cm}", f"vb sb 0 {cm}", "ra sa a 100", "rb sb b 100",
                  f"vclk sclk 0 pulse(0 {self.vdd} 1n {EDGE} {EDGE} {SENSE_PERIOD / 2 - EDGE:.4e} {SENSE_PERIOD:.4e})",
                  "rclk sclk clk 100", "vchop schop 0 0", "rchop schop chop 100",
                  "xs a b chop clk q vdd 0 duty_sense", SENSE_SOLVER, ".control"]
        decide = [f"alter va = {cm} + difference / 2", f"alter vb = {cm} - difference / 2",
                  f"tran 50p {sample + 0.15e-9:.4e} 0 {SENSE_STEP:.3e}", f"meas tran level find v(q) at={sample:.4e}",
                  f"let decision = level gt {self.vdd / 2}"]
        for index, (chop, delvto, low, high) in enumerate(states):
            lines += [f"alter vchop = {chop * self.vdd}", f"alter {device} = {delvto}",
                      f"set low = {low}", f"set high = {high}", "let difference = $low"]
            lines += decide + ['set at_low = "$&decision"', "let difference = $high"]
            lines += decide + [f"if decision = $at_low", f"echo no_flip_{index} = 1", "end"]
            lines += [f"repeat {steps}", "let difference = ($low + $high) / 2"]
            lines += decide + ["let difference = ($low + $high) / 2",
                               "if decision = $at_low", 'set low = "$&difference"',
                               "else", 'set high = "$&difference"', "end", "end",
                               "let difference = ($low + $high) / 2",
                               f'echo threshold_{index} = "$&difference"',
                               f"print {device}"]
        lines += [".endc", ".end"]
        deck.runs += 1
        before = cpu_seconds()
        try:
            values = spice.run("\n".join(lines) + "\n", self.folder, name)
        finally:
            deck.last_cpu = cpu_seconds() - before
            deck.cpu += deck.last_cpu
        found = []
        for index, state in enumerate(states):
            if f"no_flip_{index}" in values:
                raise DutyError(f"duty sensor does not flip between {state[2]} and {state[3]} V "
                                f"(chop {state[0]}, delvto {state[1]})")
            if f"threshold_{index}" not in values:
                raise DutyError(f"no threshold {index} in the sensor run")
            found.append(values[f"threshold_{index}"])
        return found


def whole_period_mean(t, v, start, period=PERIOD):
    """Time-weighted mean over the whole periods that end with the record."""
    span = period * np.floor((t[-1] - start) / period + 1e-9)
    if span <= 0:
        raise DutyError("record too short for a mean over whole periods")
    grid = np.linspace(t[-1] - span, t[-1], int(round(span / 1e-12)) + 1)
    return float(np.mean(np.interp(grid, t, v)))


def pattern_words(count, pattern=PATTERN):
    """Words of the repeated pattern, wd0 first in each."""
    bits = [pattern[k % len(pattern)] for k in range(8 * count)]
    return [bits[8 * n:8 * n + 8] for n in range(count)]


def input_device(netlist, instance="xs"):
    """delvto of the n-device under the inp gate of duty_sense's comparator, as ngspice names it."""
    sense = subcircuit_lines(netlist, "duty_sense")
    comparator = [line.split()[0] for line in sense
                  if line.startswith("x") and line.split()[-1] == "strongarm"]
    arm = [line.split() for line in subcircuit_lines(netlist, "strongarm")]
    device = [words[0] for words in arm
              if len(words) > 5 and words[0].startswith("x") and words[2] == "inp" and words[5] == "sg13_lv_nmos"]
    if len(comparator) != 1 or len(device) != 1:
        raise DutyError("cannot find one comparator with one inp device in duty_sense")
    return f"@n.{instance}.{comparator[0]}.{device[0]}.nsg13_lv_nmos[delvto]"


def path_device(netlist):
    """delvto of the first n-device of the DCC stage inside the transmit path."""
    for line in subcircuit_lines(netlist, "cml_dcc"):
        words = line.split()
        if words[0].startswith("x") and len(words) > 5 and words[5] == "sg13_lv_nmos":
            return f"@n.xtx.xdcc.{words[0]}.nsg13_lv_nmos[delvto]"
    raise DutyError("no n-device in cml_dcc")


def subcircuit_lines(netlist, name):
    """Lines of one .subckt in a netlist, continuation lines joined, lower case."""
    lines, inside = [], False
    for raw in netlist.lower().splitlines():
        line = raw.strip()
        if line.startswith(".subckt") and line.split()[1:2] == [name]:
            inside = True
            continue
        if inside and line.startswith(".ends"):
            return lines
        if inside and line and not line.startswith("*"):
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line)
    raise DutyError(f"no subcircuit {name} in the netlist")


# SEQUENCE

def sensor_thresholds(bench, cm):
    """Trip points of both swap states with the comparator offset at +45 mV and at -45 mV.

    The offset is a threshold shift of one input device. Its size is calibrated on a first run
    so that the shift of the input-referred offset, half the difference of the two swap states,
    is 45 mV. Under the kit's mismatch models the comparator's own offset adds to it.
    """
    wide = (-SENSE_SPAN, SENSE_SPAN)
    plain, swapped, shifted = bench.thresholds(
        cm, [(0, 0.0, *wide), (1, 0.0, *wide), (0, DELVTO_PROBE, *wide)], "sense_calibration")
    gain = (shifted - plain) / DELVTO_PROBE
    if abs(gain) < 0.1:
        raise DutyError(f"threshold moves {gain:.3f} V per V of delvto, the input device was not found")
    delvto = SENSOR_OFFSET / abs(gain)

    # chop 1 swaps the inputs, so the shift reverses in a - b terms
    states, window = [], 8e-3
    for sign in (1, -1):
        for chop, start in ((0, plain), (1, swapped)):
            centre = start + (1 if chop == 0 else -1) * sign * SENSOR_OFFSET * np.sign(gain)
            states.append((chop, sign * delvto, centre - window, centre + window))
    found = bench.thresholds(cm, states, "sense_offset", steps=5)
    return {1: (found[0], found[1]), -1: (found[2], found[3])}, delvto, (plain - swapped) / 2


def correct(condition, thresholds):
    """Trip codes and applied code of the loop on the interpolated transfer."""
    codes = sorted(condition.transfer_mv)
    transfer = interpolated(codes, [condition.transfer_mv[code] / 1e3 for code in codes])
    trips = tuple(trip_code(transfer, threshold) for threshold in thresholds)
    return trips, applied_code(trips), transfer


def hurting_offset(results):
    """Offset sign whose applied code leaves the larger DC residual at the pins; a tie goes to +.

    Both signs give the same pair of trip points swapped, so their codes nearly always agree.
    """
    return max(results, key=lambda sign: (results[sign][0], sign))


def run_bench(bench):
    conditions = [Condition(duty) for duty in INPUT_DUTY]
    for condition in conditions:
        for code in TRANSFER_CODES:
            bench.transfer(condition, code)
    cm = float(np.mean([condition.cm for condition in conditions]))
    thresholds, delvto, native = sensor_thresholds(bench, cm)
    offsets = {sign: (pair[0] - pair[1]) / 2 for sign, pair in thresholds.items()}

    figures = {}
    for condition in conditions:
        label = "plus" if condition.duty > 0.5 else "minus"
        results = {}
        for sign, pair in thresholds.items():
            trips, code, transfer = correct(condition, pair)
            null = (pair[0] + pair[1]) / 2
            results[sign] = (abs(transfer(code) - null), trips, code, pair)

        worst = hurting_offset(results)
        _, trips, code, pair = results[worst]
        condition.offset_sign, condition.trips, condition.code = worst, trips, code
        condition.thresholds_mv = tuple(1e3 * x for x in pair)
        condition.even_odd_ps, pair_mv = pad_figures(*bench.pad_wave(condition, code))
        condition.residual_mv = pair_mv - 1e3 * (pair[0] + pair[1]) / 2

        figures[f"even_odd_{label}_ps"] = condition.even_odd_ps
        figures[f"dcc_code_{label}"] = code
        figures[f"trip_code_swap0_{label}"] = trips[0]
        figures[f"trip_code_swap1_{label}"] = trips[1]
        for sign in thresholds:
            name = "pos" if sign > 0 else "neg"
            figures[f"dcc_code_{label}_offset_{name}"] = results[sign][2]
        figures[f"offset_sign_{label}"] = worst
        figures[f"residual_{label}_mv"] = condition.residual_mv
        for code_point in sorted(condition.transfer_mv):
            figures[f"transfer_{label}_{code_point}_mv"] = condition.transfer_mv[code_point]

    figures["even_odd_ps"] = worst_case([condition.even_odd_ps for condition in conditions])
    figures["sensor_offset_pos_mv"] = 1e3 * offsets[1]
    figures["sensor_offset_neg_mv"] = 1e3 * offsets[-1]
    figures["sensor_native_offset_mv"] = 1e3 * native
    figures["delvto_mv"] = 1e3 * delvto
    figures["pair_cm_v"] = cm
    return figures


def mismatch_run(corner, seed, temp=None):
    """Models of a corner with the kit's mismatch sections at a fixed seed, and the bench's folder."""
    header = spice.mismatch_header(corner, seed)
    if temp is not None:
        header = re.sub(r"^\.temp .*$", f".temp {temp:g}", header, flags=re.M)
    return header, ROOT / "build" / "run" / "duty" / "mismatch" / f"{corner}_seed{seed}"


def record(path, corner, rows, planned):
    """Page of the mismatch samples, written after each sample, whether or not it ran."""
    names = ["even_odd_ps", "even_odd_plus_ps", "even_odd_minus_ps", "dcc_code_plus", "dcc_code_minus",
             "residual_plus_mv", "residual_minus_mv", "cpu_s"]
    lines = [f"<!-- written by python3 -m nowdq.duty --samples {planned} --record (make duty-mismatch) -->",
             "", f"# Duty bench on mismatch samples, {corner}", "",
             "Each sample draws the kit's mismatch models with its own fixed seed. Figures come from "
             "schematic simulations in ngspice.", "",
             "| seed | " + " | ".join(names) + " | result |", "|---" * (len(names) + 2) + "|"]
    for seed, figures, error in rows:
        cells = [f"{figures[name]:.4g}" if name in figures else "" for name in names]
        lines.append(f"| {seed} | " + " | ".join(cells) + f" | {error or 'ran'} |")
    done = [figures["even_odd_ps"] for _, figures, error in rows if not error]
    if done:
        lines += ["", f"Worst even/odd over {len(done)} samples that ran: {max(done):.2f} ps. "
                  f"Mean {np.mean(done):.2f} ps, standard deviation {np.std(done, ddof=1) if len(done) > 1 else 0:.2f} ps."]
    failed = [seed for seed, _, error in rows if error]
    if failed:
        lines += ["", "Samples that failed: " + ", ".join(str(seed) for seed in failed) + "."]
    if len(rows) < planned:
        lines += ["", f"{len(rows)} of {planned} samples had run when this page was written."]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def one_run(folder, corner, temp=None, header=None):
    started = time.process_time()
    before = cpu_seconds()
    bench = DutyBench(folder, corner, temp, header)
    figures = run_bench(bench)
    figures["cpu_s"] = cpu_seconds() - before + time.process_time() - started
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    parser.add_argument("--temp", type=float, help="junction temperature in C, for runs outside signoff")
    parser.add_argument("--seed", type=int, help="the kit's mismatch models with this seed")
    parser.add_argument("--samples", type=int, help="seeds 1 to SAMPLES, one after another")
    parser.add_argument("--record", help="page of the samples' figures")
    parser.add_argument("--folder")
    args = parser.parse_args(argv)

    if args.samples:
        rows = []
        for seed in range(1, args.samples + 1):
            header, folder = mismatch_run(args.corner, seed, args.temp)
            try:
                rows.append((seed, one_run(folder, args.corner, header=header), None))
            except (SimulationError, ValueError) as exc:
                rows.append((seed, {}, str(exc).replace("|", "/")))
            print(f"seed {seed}: {rows[-1][2] or 'even_odd_ps = %.3f' % rows[-1][1]['even_odd_ps']}",
                  file=sys.stderr)
            if args.record:
                record(args.record, args.corner, rows, args.samples)
        return 1 if any(error for _, _, error in rows) else 0

    header = None
    temp = args.temp if args.temp is not None else os.environ.get("SIGNOFF_TEMP")
    label = args.corner if temp is None else f"{args.corner}_{float(temp):g}C"
    folder = args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run" / "duty" / label
    if args.seed is not None:
        header, seed_folder = mismatch_run(args.corner, args.seed, args.temp)
        folder = args.folder or seed_folder
    try:
        figures = one_run(folder, args.corner, args.temp, header)
    except (SimulationError, ValueError) as exc:
        print(f"duty bench failed: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
