"""Lane bench: codes from short transistor benches, then PRBS7 write and read through pads and channel."""

import argparse
import json
import os
import resource
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from nowdq import channel, dram, measure, spice
from nowdq.spice import ROOT, SimulationError

UI = 0.5e-9
PERIOD = 2 * UI
T_RESET = 2.6e-9  # between edges of the divided clocks, so the dividers start in a known phase
BURST = 60
EDGE = 30e-12

CELLS = ["cml_bias", "clk_term", "ck_ac", "cml_buf", "cml_dcc", "cml_clkdrv",
         "cml2cmos", "cml2cmos_diff", "div2", "mux2_latch", "cml_pmux",
         "predrv", "pod_drv", "pad_esd", "odt",
         "rdac", "strongarm", "retime_lat", "demux2", "duty_sense",
         "dcdl", "clkdrv", "replica"]

# cells of the transmit path and its bias, for the clock bench
CLOCK_CELLS = ["cml_bias", "clk_term", "cml_buf", "cml_dcc", "cml_clkdrv", "duty_sense", "strongarm",
               "cml2cmos_diff", "div2", "mux2_latch", "cml_pmux", "cml2cmos", "predrv", "pod_drv", "pad_esd"]

DCC_BITS = 7
DLL_BITS = 5
VREF_BITS = 7


@dataclass
class Codes:
    dcc_tx: int = 64
    dcc_rx: int = 64
    dll_coarse: int = 16
    dll_fine: int = 16
    vref_even: int = 64
    vref_odd: int = 64
    notes: dict = field(default_factory=dict)

    def figures(self):
        return {f"{name}_code": value for name, value in self.__dict__.items() if name != "notes"}


def time_mean(t, v, start):
    """Mean over whole clock periods after start, weighted by time (ngspice steps are uneven)."""
    span = PERIOD * np.floor((t[-1] - start) / PERIOD)
    if span <= 0:
        raise SimulationError("record too short for a mean over whole periods")
    stop = t[-1]
    grid = np.linspace(stop - span, stop, int(span / 1e-12) + 1)
    return float(np.mean(np.interp(grid, t, v)))


@dataclass
class RxClock:
    diff: float  # mean of sclk - sclk_b, V
    cm: float
    state: float  # share of detector decisions that are 1
    error: float  # replica edge minus the nearest converter edge, s
    line_delay: float  # delay line output after the converter's rising edge, modulo a period, s


# KLU is 1.6 times faster here than the default solver on the channel's many nodes. The
# operating point of the delay line's long chains and the pad diodes converges under some
# of these settings and not others, so a run that fails to converge is retried with the next.
SOLVER_OPTIONS = [".option klu gminsteps=100 itl1=500 reltol=2e-3",
                  ".option klu gmin=1e-11 gminsteps=100 itl1=500 reltol=2e-3",
                  ".option klu rshunt=1e9 gminsteps=100 itl1=500 reltol=2e-3",
                  ".option klu reltol=2e-3",
                  ".option gminsteps=100 itl1=500 reltol=2e-3"]


class Lane:
    def __init__(self, folder, corner, quick=False, cells=CELLS):
        self.folder = Path(folder)
        self.corner = corner
        self.quick = quick
        self.vdd = spice.corner_value(corner, "vdd")
        self.vddq = spice.corner_value(corner, "vddq")
        self.runs = 0
        spice.prepare(self.folder, corner, None if quick else cells)
        if quick:
            (self.folder / "cells.spice").write_text((ROOT / "spice/quick/cells.spice").read_text())
        channel.write_spice(self.folder / "channel.spice")
        self.ck250_rise = None

    # DECK PIECES
    def head(self, title):
        lines = [f"* {title}",
                 ".include header.spice",
                 ".include cells.spice",
                 f".include {spice.STDCELL_SPICE}",
                 ".include channel.spice"]
        for level in ("tx_path", "rx_clock", "rx_path", "dq_slice"):
            lines.append(f".include {ROOT / 'spice' / (level + '.spice')}")
        lines += [f"vvdd vdd 0 {self.vdd}", f"vvddq vddq 0 {self.vddq}"]
        return lines

    def bench_clock(self, period=PERIOD):
        """Differential bench clock, 50 ohm per leg, 0.9 V common mode."""
        hi, lo = 1.3, 0.5
        width = period / 2 - EDGE
        return [f"vckp sckp 0 pulse({lo} {hi} 0 {EDGE} {EDGE} {width} {period})",
                f"vckn sckn 0 pulse({hi} {lo} 0 {EDGE} {EDGE} {width} {period})",
                "rckp sckp ckin_p 50", "rckn sckn ckin_n 50"]

    def level(self, node, value, source_ohm=100):
        volts = self.vdd if value else 0.0
        return [f"v{node} s_{node} 0 {volts}", f"r{node} s_{node} {node} {source_ohm}"]

    def bus(self, prefix, code, bits):
        lines = []
        for k in range(bits):
            lines += self.level(f"{prefix}{k}", (code >> k) & 1)
        return lines

    def pwl(self, node, points, source_ohm=100):
        body = " ".join(f"{t:.4e} {v:.4f}" for t, v in points)
        return [f"v{node} s_{node} 0 pwl({body})", f"r{node} s_{node} {node} {source_ohm}"]

    def reset(self):
        return self.pwl("rst_n", [(0, 0), (T_RESET, 0), (T_RESET + 50e-12, self.vdd)])

    def simulate(self, name, lines, stop, probes, step=50e-12):
        if self.quick:
            # the behavioural lines and bridges need a small step to stay stable
            step = 2e-12
        control = [f".tran {step:.3e} {stop:.4e}", ".control", "run",
                   f"wrdata {name}.txt " + " ".join(probes), ".endc", ".end"]
        for number, options in enumerate(SOLVER_OPTIONS):
            self.runs += 1
            try:
                spice.run("\n".join(lines + [options] + control) + "\n", self.folder, name)
                break
            except SimulationError as exc:
                retry = "operating point" in str(exc) or "timestep too small" in str(exc).lower()
                if not retry or number == len(SOLVER_OPTIONS) - 1:
                    raise
        return spice.read_wrdata(self.folder / f"{name}.txt")

    # TRANSMIT CLOCK
    def tx_wave(self, code, period=PERIOD):
        """Transmit path with the bench clock, idle data and the driver off, as loaded in the slice."""
        lines = self.head(f"transmit clock, dcc code {code}, period {period * 1e12:.0f} ps")
        lines += self.bench_clock(period) + self.reset()
        lines += self.bus("dtx", code, DCC_BITS)
        lines += [f"vwd{k} wd{k} 0 {self.vdd}" for k in range(8)]
        lines += self.level("oe", 0) + self.level("chop_tx", 0) + self.level("dclk_tx", 0)
        lines += self.level("half", int(period > 1.5 * PERIOD))
        lines += ["xbias nbias vdd 0 cml_bias",
                  "xtx ckin_p ckin_n wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 oe rst_n half",
                  "+ dtx0 dtx1 dtx2 dtx3 dtx4 dtx5 dtx6 chop_tx dclk_tx q_duty_tx",
                  "+ ck_p ck_n ck250 ck250_b ck125 dq nbias vdd 0 tx_path",
                  "xesd dq vddq 0 pad_esd", "rterm dq vddq 60"]
        stop = T_RESET + 3e-9 + 6 * period
        return self.simulate(f"txclk{code}_{period * 1e12:.0f}", lines, stop,
                             ["v(ck_p)", "v(ck_n)", "v(ck250)"], step=min(50e-12, period / 40))

    def tx_clock(self, code):
        wave = self.tx_wave(code)
        t = wave["time"]
        diff = time_mean(t, wave["v(ck_p)"] - wave["v(ck_n)"], T_RESET + 2e-9)
        cm = time_mean(t, wave["v(ck_p)"] + wave["v(ck_n)"], T_RESET + 2e-9) / 2
        rising, _ = measure.crossings(t, wave["v(ck250)"], self.vdd / 2)
        return diff, cm, rising

    # DUTY SENSOR THRESHOLD
    def sensor_decision(self, cm, delta, chop):
        """Majority decision of duty_sense with DC inputs cm +- delta/2 (no filter settling)."""
        lines = self.head(f"duty sensor, delta {delta * 1e3:.2f} mV, chop {chop}")
        lines += [f"va a 0 {cm + delta / 2:.6f}", f"vb b 0 {cm - delta / 2:.6f}"]
        lines += self.level("chop", chop)
        lines += [f"vclk sclk 0 pulse(0 {self.vdd} 1n {EDGE} {EDGE} 0.97n 2n)", "rclk sclk clk 100",
                  "xs a b chop clk q vdd 0 duty_sense"]
        wave = self.simulate(f"sense{chop}", lines, 9e-9, ["v(clk)", "v(q)"])
        t = wave["time"]
        rising, _ = measure.crossings(t, wave["v(clk)"], self.vdd / 2)
        decisions = measure.sample(t, wave["v(q)"], rising[1:] + 0.45e-9) > self.vdd / 2
        if len(decisions) < 3:
            raise SimulationError("duty sensor bench gave fewer than 3 decisions")
        return bool(np.mean(decisions) > 0.5)

    def sensor_threshold(self, cm, chop, span=0.2, steps=10):
        """Input difference (a - b) at which the sensor's decision flips, by bisection."""
        low, high = -span, span
        at_low = self.sensor_decision(cm, low, chop)
        if self.sensor_decision(cm, high, chop) == at_low:
            raise SimulationError(f"duty sensor never flips within +-{span} V (chop {chop})")
        for _ in range(steps):
            mid = (low + high) / 2
            if self.sensor_decision(cm, mid, chop) == at_low:
                low = mid
            else:
                high = mid
        return (low + high) / 2

    # RECEIVE CLOCK
    def dram_and_codes(self, codes, stop, bits, start, read_window):
        lines = self.head("receive side")
        lines += self.reset()
        lines += self.bus("drx", codes.dcc_rx, DCC_BITS)
        lines += self.bus("dllc", codes.dll_coarse, DLL_BITS) + self.bus("dllf", codes.dll_fine, DLL_BITS)
        lines += self.level("half", 0) + self.level("chop_rx", 0) + self.level("dclk_rx", 0)
        lines += dram.dram_end(bits, UI, start, read_windows=[read_window], write_windows=(),
                               pin="dram_dq", clock_pins=("dram_ck_p", "dram_ck_n")).splitlines()
        lines += ["xch_ckp rck_p dram_ck_p channel", "xch_ckn rck_n dram_ck_n channel",
                  "xbias nbias vdd 0 cml_bias",
                  "xesdp rck_p vddq 0 pad_esd", "xesdn rck_n vddq 0 pad_esd"]
        return lines

    def rx_clock(self, codes):
        """Receive clock path alone, loaded as in the slice: duty difference, common mode, detector."""
        # the first slicer clock edges come after 4 ns at slow, and settle a period later
        stop = 9e-9
        lines = self.dram_and_codes(codes, stop, [1, 1], 1e-9, (0.2e-9, stop + 1e-9))
        lines += ["xck rck_p rck_n half",
                  "+ drx0 drx1 drx2 drx3 drx4 drx5 drx6 chop_rx dclk_rx q_duty_rx",
                  "+ dllc0 dllc1 dllc2 dllc3 dllc4 dllf0 dllf1 dllf2 dllf3 dllf4 q_dll",
                  "+ sclk sclk_b nbias vdd 0 rx_clock",
                  "rpin dram_dq 0 100k",
                  # slicer, latch and divider clock loads
                  "vload_in load_in 0 0.84",
                  "xle load_in load_in sclk le le_b vdd 0 strongarm",
                  "xlo load_in load_in sclk_b lo lo_b vdd 0 strongarm",
                  "xlr le sclk_b lr vdd 0 retime_lat",
                  "xld sclk sclk_b rst_n ld ld_b vdd 0 div2",
                  "xw_sclk_load sclk 0 cparasitic c=10f", "xw_sclk_b_load sclk_b 0 cparasitic c=10f"]
        name = f"rxclk_{codes.dcc_rx}_{codes.dll_coarse}_{codes.dll_fine}"
        wave = self.simulate(name, lines, stop, ["v(sclk)", "v(sclk_b)", "v(q_dll)", "v(xck.rep)",
                                                 "v(xck.cko)", "v(xck.ckd)"])
        t = wave["time"]
        start = 4.5e-9
        diff = time_mean(t, wave["v(sclk)"] - wave["v(sclk_b)"], start)
        cm = time_mean(t, wave["v(sclk)"] + wave["v(sclk_b)"], start) / 2
        rep, _ = measure.crossings(t, wave["v(xck.rep)"], self.vdd / 2)
        rep = rep[(rep > start) & (rep < stop - 0.5e-9)]
        if len(rep) < 3:
            raise SimulationError("phase detector gave fewer than 3 decisions")
        state = float(np.mean(measure.sample(t, wave["v(q_dll)"], rep + 0.4 * PERIOD) > self.vdd / 2))
        cko = np.sort(np.concatenate(measure.crossings(t, wave["v(xck.cko)"], self.vdd / 2)))
        error = float(np.median([edge - cko[np.argmin(abs(cko - edge))] for edge in rep]))
        ckd, _ = measure.crossings(t, wave["v(xck.ckd)"], self.vdd / 2)
        ckd = ckd[ckd > start]
        cko_rise, _ = measure.crossings(t, wave["v(xck.cko)"], self.vdd / 2)
        lag = [edge - cko_rise[cko_rise < edge].max() for edge in ckd if (cko_rise < edge).any()]
        return RxClock(diff, cm, state, error, float(np.mean(lag)))

    # CODE SEARCHES
    def trip_codes(self, difference, thresholds):
        """Codes where a monotonic DC difference crosses each sensor threshold (R1: two swap states).

        Interpolation search, since the difference is close to linear in the code.
        """
        cache = {}

        def value(code):
            if code not in cache:
                cache[code] = difference(code)
            return cache[code]

        top = 2 ** DCC_BITS - 1
        trips = []
        for threshold in thresholds:
            low, high = 0, top
            if (value(low) - threshold) * (value(high) - threshold) > 0:
                raise SimulationError(f"duty threshold {threshold * 1e3:.1f} mV outside the DCC range "
                                      f"({value(low) * 1e3:.1f} to {value(high) * 1e3:.1f} mV)")
            for _ in range(2 * DCC_BITS):
                if high - low <= 1:
                    break
                guess = low + (threshold - value(low)) * (high - low) / (value(high) - value(low))
                code = int(min(max(round(guess), low + 1), high - 1))
                if (value(code) - threshold) * (value(low) - threshold) > 0:
                    low = code
                else:
                    high = code
            trips.append(low if abs(value(low) - threshold) < abs(value(high) - threshold) else high)
        return trips

    def dcc_code(self, cm, difference):
        """Mean of the trip codes in both swap states of the duty sensor (R1)."""
        thresholds = [self.sensor_threshold(cm, chop) for chop in (0, 1)]
        # chop = 1 swaps the inputs, so its threshold in a - b terms changes sign
        thresholds[1] = -thresholds[1]
        trips = self.trip_codes(difference, thresholds)
        return int(round(sum(trips) / 2)), trips, [round(x * 1e3, 2) for x in thresholds]

    def find_dcc_tx(self, codes):
        cm = self.tx_clock(64)[1]
        codes.dcc_tx, trips, thresholds = self.dcc_code(cm, lambda c: self.tx_clock(c)[0])
        codes.notes["dcc_tx_trips"] = trips
        codes.notes["tx_thresholds_mv"] = thresholds
        self.ck250_rise = self.tx_clock(codes.dcc_tx)[2]

    def find_dcc_rx(self, codes):
        def difference(code):
            trial = Codes(**{**codes.__dict__, "dcc_rx": code, "notes": {}})
            return self.rx_clock(trial).diff

        codes.dcc_rx, trips, thresholds = self.dcc_code(self.rx_clock(codes).cm, difference)
        codes.notes["dcc_rx_trips"] = trips
        codes.notes["rx_thresholds_mv"] = thresholds

    def find_dll(self, codes):
        """Delay code at a phase-detector transition, the one nearest mid-range (R4).

        Two runs measure the coarse unit and the detector's timing error, which picks the coarse
        code. The detector itself then decides: the fine code is bisected between two codes at
        which it disagrees, so its own aperture, like the slicers', is part of the lock point.
        """
        top = 2 ** DLL_BITS - 1
        cache = {}

        def run(coarse, fine):
            if (coarse, fine) not in cache:
                trial = Codes(**{**codes.__dict__, "dll_coarse": coarse, "dll_fine": fine, "notes": {}})
                cache[coarse, fine] = self.rx_clock(trial)
            return cache[coarse, fine]

        def state(coarse, fine):
            return run(coarse, fine).state > 0.5

        low, high = run(0, 16), run(8, 16)
        # the line delay is read modulo a period; eight units are less than one
        unit = ((high.line_delay - low.line_delay) % PERIOD) / 8
        if not 5e-12 < unit < PERIOD / 8:
            raise SimulationError(f"delay line coarse unit of {unit * 1e12:.1f} ps is not plausible")

        # lock points lie every half period; take the one nearest mid-range
        shifts = [-low.error + k * PERIOD / 2 for k in range(-8, 9)]
        coarse_codes = [round(shift / unit) for shift in shifts]
        coarse_codes = [c for c in coarse_codes if 1 <= c <= top - 1]
        if not coarse_codes:
            raise SimulationError("no lock point within the delay line's range")
        coarse = min(coarse_codes, key=lambda c: abs(c - top / 2))

        for _ in range(4):
            if state(coarse, 0) != state(coarse, top):
                break
            # both ends agree: the transition lies in the neighbouring coarse step
            coarse += -1 if run(coarse, 16).error > 0 else 1
            if not 0 <= coarse <= top:
                raise SimulationError("the DLL lock point runs off the delay line's range")
        else:
            raise SimulationError("the DLL phase detector did not change state over the fine range")

        first, last = 0, top
        while last - first > 1:
            middle = (first + last) // 2
            if state(coarse, middle) == state(coarse, first):
                first = middle
            else:
                last = middle
        codes.dll_coarse, codes.dll_fine = coarse, last
        codes.notes["dll_unit_ps"] = round(unit * 1e12, 1)

    def rdac_table(self):
        lines = self.head("reference DAC transfer")
        lines += [f"vc{k} c{k} 0 0" for k in range(VREF_BITS)]
        lines += ["xdac c0 c1 c2 c3 c4 c5 c6 ref vdd vddq 0 rdac", ".control", "let codes = 0"]
        sweep = ["foreach code " + " ".join(str(c) for c in range(2 ** VREF_BITS))]
        for k in range(VREF_BITS):
            sweep.append(f"  let bit = floor($code / {2 ** k}) - 2 * floor($code / {2 ** (k + 1)})")
            sweep.append(f"  alter vc{k} = bit * {self.vdd}")
        sweep += ["  op", "  echo rdac_$code = \"$&v(ref)\"", "end"]
        lines += sweep + [".endc", ".end"]
        self.runs += 1
        values = spice.run("\n".join(lines) + "\n", self.folder, "rdac")
        table = np.array([values.get(f"rdac_{c}", np.nan) for c in range(2 ** VREF_BITS)])
        if np.isnan(table).any():
            raise SimulationError("reference DAC sweep incomplete")
        return table

    def find_vref(self, codes, read_bits):
        """Reference at the centre of each slicer's sampled eye, on a read burst of the receive side."""
        start = 6e-9
        stop = start + (len(read_bits) + 4) * UI
        lines = self.dram_and_codes(codes, stop, read_bits, start, (0.2e-9, stop + 1e-9))
        lines += self.bus("ve", 64, VREF_BITS) + self.bus("vo", 64, VREF_BITS)
        lines += self.level("odt_en", 1)
        lines += ["xch_dq dq dram_dq channel", "xesd dq vddq 0 pad_esd",
                  "xodt dq odt_en vdd vddq 0 odt", "xoff 0 dq 0 pod_drv",
                  "xrx dq rck_p rck_n rst_n half",
                  "+ drx0 drx1 drx2 drx3 drx4 drx5 drx6 chop_rx dclk_rx q_duty_rx",
                  "+ dllc0 dllc1 dllc2 dllc3 dllc4 dllf0 dllf1 dllf2 dllf3 dllf4 q_dll",
                  "+ ve0 ve1 ve2 ve3 ve4 ve5 ve6 vo0 vo1 vo2 vo3 vo4 vo5 vo6",
                  "+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 ck_rx250 ck_rx250_b sclk sclk_b vref_e vref_o",
                  "+ nbias vdd vddq 0 rx_path"]
        wave = self.simulate("readeye", lines, stop, ["v(dq)", "v(sclk)", "v(sclk_b)"])
        table = self.rdac_table()
        centres = {}
        for name, clock in (("even", "v(sclk)"), ("odd", "v(sclk_b)")):
            _, values, sent, _ = slicer_samples(wave, clock, "v(dq)", start, read_bits, self.vdd)
            centres[name] = (values[sent == 1].min() + values[sent == 0].max()) / 2
        codes.vref_even = int(np.argmin(abs(table - centres["even"])))
        codes.vref_odd = int(np.argmin(abs(table - centres["odd"])))
        codes.notes["vref_centres_v"] = {k: round(v, 4) for k, v in centres.items()}


    # WHOLE LANE
    def lane_deck(self, codes, write_bits, read_bits):
        """Write burst, turnaround in an idle gap, read burst; returns the deck and its schedule."""
        if self.ck250_rise is None or len(self.ck250_rise) < 2:
            raise SimulationError("no 250 MHz clock edges from the transmit clock bench")
        word = 8 * UI
        first_edge = self.ck250_rise[0]
        padded = write_bits + [1] * (-len(write_bits) % 8)
        words = [[1] * 8] + [padded[i:i + 8] for i in range(0, len(padded), 8)] + [[1] * 8]
        # D inputs change half a word clock after a rising edge, so each flop sees a quiet edge
        launch = [first_edge + (k + 0.5) * word for k in range(len(words))]
        # a word reaches the DRAM pin about 9.5 ns after its launch at typical, later at slow
        write_end = launch[-2] + word + 13.5e-9
        read_start = write_end + 4e-9
        stop = read_start + len(read_bits) * UI + 11e-9
        schedule = {"launch": launch, "write_end": write_end, "read_start": read_start, "stop": stop}

        lines = self.head("nowdq lane: PRBS7 write burst, turnaround, read burst")
        lines += self.bench_clock() + self.reset()
        lines += self.bus("dtx", codes.dcc_tx, DCC_BITS) + self.bus("drx", codes.dcc_rx, DCC_BITS)
        lines += self.bus("dllc", codes.dll_coarse, DLL_BITS) + self.bus("dllf", codes.dll_fine, DLL_BITS)
        lines += self.bus("ve", codes.vref_even, VREF_BITS) + self.bus("vo", codes.vref_odd, VREF_BITS)
        lines += self.level("half", 0)
        for name in ("chop_tx", "dclk_tx", "chop_rx", "dclk_rx"):
            lines += self.level(name, 0)
        for bit in range(8):
            points = [(0, self.vdd * words[0][bit])]
            for k, time_k in enumerate(launch[1:], start=1):
                if words[k][bit] != words[k - 1][bit]:
                    points += [(time_k, self.vdd * words[k - 1][bit]), (time_k + EDGE, self.vdd * words[k][bit])]
            lines += self.pwl(f"wdin{bit}", points)
            lines.append(f"xwd{bit} wd{bit} wdn{bit} ck250 wdin{bit} rst_n vdd 0 sg13g2_dfrbp_1")
            lines.append(f"xrd{bit} rdq{bit} rdqn{bit} ck_rx250 rd{bit} rst_n vdd 0 sg13g2_dfrbp_1")
        turn = write_end
        lines += self.pwl("oe", [(0, self.vdd), (turn, self.vdd), (turn + EDGE, 0)])
        lines += self.pwl("odt_en", [(0, 0), (turn + 1e-9, 0), (turn + 1e-9 + EDGE, self.vdd)])
        lines += dram.dram_end(read_bits, UI, read_start, read_windows=[(turn + 2e-9, stop + 1e-9)],
                               write_windows=[(0.2e-9, turn + 1e-9)], pin="dram_dq",
                               clock_pins=("dram_ck_p", "dram_ck_n")).splitlines()
        lines += ["xch_dq dq dram_dq channel", "xch_ckp rck_p dram_ck_p channel",
                  "xch_ckn rck_n dram_ck_n channel",
                  "xdq ckin_p ckin_n wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 oe odt_en rst_n half",
                  "+ dtx0 dtx1 dtx2 dtx3 dtx4 dtx5 dtx6 chop_tx dclk_tx q_duty_tx",
                  "+ drx0 drx1 drx2 drx3 drx4 drx5 drx6 chop_rx dclk_rx q_duty_rx",
                  "+ dllc0 dllc1 dllc2 dllc3 dllc4 dllf0 dllf1 dllf2 dllf3 dllf4 q_dll",
                  "+ ve0 ve1 ve2 ve3 ve4 ve5 ve6 vo0 vo1 vo2 vo3 vo4 vo5 vo6",
                  "+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 ck250 ck125 ck_rx250 ck_rx250_b",
                  "+ dq rck_p rck_n vdd vddq 0 dq_slice"]
        return lines, schedule


def slicer_samples(wave, clock, pad, start, bits, vdd):
    """Pad voltage at each rising edge of a slicer clock in a burst, with the bit sent there.

    A bit's index comes from its arrival time through the channel; the labelling is then
    shifted by up to two bits to the offset that the samples themselves agree with best.
    """
    t = wave["time"]
    edges, _ = measure.crossings(t, wave[clock], vdd / 2)
    arrival = start + channel.delay()
    edges = edges[(edges > arrival) & (edges < arrival + len(bits) * UI)]
    if len(edges) < 4:
        raise SimulationError(f"fewer than 4 sampling edges of {clock} in the burst")
    values = measure.sample(t, wave[pad], edges)
    decided = values > (values.max() + values.min()) / 2
    nominal = np.floor((edges - arrival) / UI).astype(int)
    sent = np.array(bits)
    best = None
    for shift in range(-2, 3):
        index = nominal + shift
        inside = (index >= 0) & (index < len(bits))
        wrong = np.count_nonzero(decided[inside] != sent[index[inside]])
        if best is None or wrong < best[0]:
            best = (wrong, inside, index)
    _, inside, index = best
    return edges[inside], values[inside], sent[index[inside]], index[inside]


PROBES = ["v(dq)", "v(dram_dq)", "v(rck_p)", "v(rck_n)", "v(xdq.sclk)", "v(xdq.sclk_b)",
          "v(xdq.xrx.se_r)", "v(xdq.xrx.so)", "v(xdq.xrx.ck_rx500)", "v(ck_rx250)",
          "v(xdq.vref_e)", "v(xdq.vref_o)", "i(vvdd)", "i(vvddq)"] + [f"v(rdq{k})" for k in range(8)]


def read_words(wave, vdd, start, stop):
    """Bits from the first RTL flip-flops, one word per 250 MHz cycle, rd0 first.

    The flip-flops take rd on the rising edge of ck_rx250; each word is read 2 ns later.
    """
    t = wave["time"]
    edges, _ = measure.crossings(t, wave["v(ck_rx250)"], vdd / 2)
    edges = edges[(edges > start) & (edges < stop - 2e-9)]
    bits = []
    for edge in edges:
        for k in range(8):
            bits.append(int(measure.sample(t, wave[f"v(rdq{k})"], [edge + 2e-9])[0] > vdd / 2))
    return bits


def capture_margin(wave, stream, clock, vdd, start, stop):
    """Least distance in time between a stream's transitions and the edges that capture it (R7)."""
    t = wave["time"]
    rise, fall = measure.crossings(t, wave[clock], vdd / 2)
    edges = np.sort(np.concatenate([rise, fall]))
    edges = edges[(edges > start) & (edges < stop)]
    up, down = measure.crossings(t, wave[stream], vdd / 2)
    changes = np.sort(np.concatenate([up, down]))
    if len(edges) == 0 or len(changes) == 0:
        raise SimulationError(f"no edges to measure the capture margin of {stream}")
    return float(min(np.min(abs(changes - edge)) for edge in edges))


def run_lane(lane, given=None):
    """Codes from the searches (or as given), then the whole lane and its figures."""
    bits = measure.prbs7(2 * BURST)
    write_bits, read_bits = bits[:BURST], bits[BURST:]
    if given is None:
        codes = Codes()
        lane.find_dcc_tx(codes)
        lane.find_dcc_rx(codes)
        lane.find_dll(codes)
        lane.find_vref(codes, read_bits)
    else:
        codes = given
        lane.ck250_rise = lane.tx_clock(codes.dcc_tx)[2]

    lines, when = lane.lane_deck(codes, write_bits, read_bits)
    wave = lane.simulate("lane", lines, when["stop"], PROBES)
    (lane.folder / "schedule.json").write_text(json.dumps({k: v for k, v in when.items()}, default=list))
    return {**lane_figures(wave, when, lane.vdd, lane.vddq, write_bits, read_bits), **codes.figures()}


def lane_figures(wave, when, vdd, vddq, write_bits, read_bits):
    """Bits compared, read eye, energy and receive timing from the lane's own waveforms."""
    t = wave["time"]

    # WRITE
    count = int((when["write_end"] - when["launch"][1]) / UI)
    written = dram.sample_write(t, wave["v(dram_dq)"], when["launch"][1], count, UI)
    write = measure.align_and_compare(write_bits, written.bits, max_lag=len(written.bits) - BURST)
    write_first = written.times[write.lag] - written.phase

    # READ
    read_out = read_words(wave, vdd, when["read_start"], when["stop"])
    read = measure.align_and_compare(read_bits, read_out, max_lag=len(read_out) - BURST)

    # READ EYE AT THE SLICERS
    read_first = when["read_start"] + channel.delay()
    heights, widths = [], []
    for clock, vref in (("v(xdq.sclk)", "v(xdq.vref_e)"), ("v(xdq.sclk_b)", "v(xdq.vref_o)")):
        edges, values, sent, index = slicer_samples(wave, clock, "v(dq)", when["read_start"], read_bits, vdd)
        heights.append(values[sent == 1].min() - values[sent == 0].max())
        threshold = float(np.mean(measure.sample(t, wave[vref], edges)))
        # every bit of the burst, sampled at this slicer's phase
        first = edges[0] - index[0] * UI
        eye = measure.eye(t, wave["v(dq)"], UI, first, read_bits, threshold)
        widths.append(eye.width_ui)

    # ENERGY
    power = -(vdd * wave["i(vvdd)"] + vddq * wave["i(vvddq)"])
    write_energy = measure.energy_pj_per_bit(t, power, write_first - channel.delay(),
                                             write_first - channel.delay() + BURST * UI, BURST)
    read_energy = measure.energy_pj_per_bit(t, power, read_first, read_first + BURST * UI, BURST)

    # TIMING OF THE RECEIVE SIDE
    margins = [capture_margin(wave, stream, "v(xdq.xrx.ck_rx500)", vdd, read_first, read_first + BURST * UI)
               for stream in ("v(xdq.xrx.se_r)", "v(xdq.xrx.so)")]
    sclk, _ = measure.crossings(t, wave["v(xdq.sclk)"], vdd / 2)
    sclk = sclk[(sclk > read_first) & (sclk < read_first + BURST * UI)]
    pad_clock = np.sort(np.concatenate(measure.crossings(t, wave["v(rck_p)"] - wave["v(rck_n)"], 0.0)))
    offsets = [edge - pad_clock[np.argmin(abs(pad_clock - edge))] for edge in sclk]

    return {
        "bit_errors": write.errors + read.errors,
        "bits_checked": write.bits_checked + read.bits_checked,
        "write_errors": write.errors,
        "read_errors": read.errors,
        "read_eye_height_mv": 1e3 * min(heights),
        "read_eye_width_ui": min(widths),
        "write_energy_pj": write_energy,
        "read_energy_pj": read_energy,
        "capture_margin_even_ps": 1e12 * margins[0],
        "capture_margin_odd_ps": 1e12 * margins[1],
        "sample_offset_ps": 1e12 * float(np.mean(offsets)),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    parser.add_argument("--quick", action="store_true", help="behavioural blocks (never for sign-off)")
    parser.add_argument("--folder")
    parser.add_argument("--codes", help="skip the searches: dcc_tx=N,dcc_rx=N,dll_coarse=N,... (debugging)")
    args = parser.parse_args(argv)
    given = None
    if args.codes:
        given = Codes(**{key: int(value) for key, value in (item.split("=") for item in args.codes.split(","))})
    folder = args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run" / (
        f"lane-{'quick-' if args.quick else ''}{args.corner}")
    started = time.process_time()
    lane = Lane(folder, args.corner, args.quick)
    try:
        figures = run_lane(lane, given)
    except (SimulationError, ValueError) as exc:
        print(f"lane failed: {exc}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{lane.runs} ngspice runs, {children.ru_utime + children.ru_stime:.0f} s CPU in ngspice, "
          f"{time.process_time() - started:.0f} s in Python", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
