"""Offset bench: slicer residual offset after the reference search, on transistors with mismatch."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from nowdq import spice
from nowdq.spice import MODELS, ROOT, SimulationError, cpu_seconds, mismatch_header

CELLS = ["strongarm", "rdac", "clkdrv", "retime_lat", "pad_esd"]
SLICERS = ("even", "odd")
PROBES = {"even": ("v(se)", "v(vref_e)", "e"), "odd": ("v(so)", "v(vref_o)", "o")}

CODE_BITS = 7
CODES = 2 ** CODE_BITS
MIN_WINDOW = 8  # the logic fails the reference step on a narrower window
DAC_LOW, DAC_HIGH = 0.5, 0.9  # nominal DAC range, share of vddq

# The known levels are the specification's smallest read eye (120 mV) about the eye centre
# of 0.69 vddq, applied at the pad through the termination's 25 ohm source impedance.
EYE_CENTRE = 0.69
EYE_HEIGHT = 0.120

PERIOD = 1e-9
CLOCK_DELAY = 0.5e-9  # first clock edge at the clkdrv inputs
SAMPLE_LAG = 0.2e-9  # clkdrv delay plus aperture; each level is centred on its sampling instant
READ_LAG = 0.9e-9  # a decision is read just before the slicer's next clock edge
EDGE = 50e-12
MAX_TRIALS = 40  # codes tried on each edge walk
BISECTIONS = 10
SPAN = 0.032  # threshold search about the eye centre, V
PAD_TOLERANCE = 2e-3  # sent level against the pad at the sampling instant, V
TRAN = "5p {stop:.4e} 0 50p"


# SEARCH AS THE LOGIC DOES IT
def decide(volts, vdd):
    """Slicer output voltages as 1, 0, or -1 for a level between 20 % and 80 % of vdd."""
    volts = np.asarray(volts, dtype=float)
    if volts.size == 0 or np.isnan(volts).any():
        raise SimulationError("missing slicer output sample")
    undecided = (volts > 0.2 * vdd) & (volts < 0.8 * vdd)
    return np.where(undecided, -1, (volts > vdd / 2).astype(int))


def step_pattern(codes, correct, rising):
    """Pass flags of one level's decision for every code, from the codes that were tried.

    The reference is monotonic in the code, so a level's decision is right on one side of a
    single step: above it for the low level (rising) and below it for the high level. The
    tried codes must show that step. A code on the right side of the step, past the last
    code tried, is taken as right, and one past the other side as wrong.
    """
    codes = np.asarray(codes, dtype=int)
    correct = np.asarray(correct, dtype=bool)
    if codes.size == 0 or codes.size != correct.size:
        raise SimulationError("no tried codes, or codes and decisions of unequal length")
    if codes.min() < 0 or codes.max() >= CODES:
        raise SimulationError(f"code outside 0 to {CODES - 1}")
    right = codes[correct]
    wrong = codes[~correct]
    if right.size == 0:
        raise SimulationError("no tried code decides this level right")
    if rising:
        step = right.min()
        if wrong.size and wrong.max() > step:
            raise SimulationError(f"code {wrong.max()} decides wrong above code {step}")
        if step > 0 and (wrong.size == 0 or wrong.max() != step - 1):
            raise SimulationError(f"the step below code {step} is not bracketed by a tried code")
        return np.arange(CODES) >= step
    step = right.max()
    if wrong.size and wrong.min() < step:
        raise SimulationError(f"code {wrong.min()} decides wrong below code {step}")
    if step < CODES - 1 and (wrong.size == 0 or wrong.min() != step + 1):
        raise SimulationError(f"the step above code {step} is not bracketed by a tried code")
    return np.arange(CODES) <= step


def passing_codes(trials, vdd):
    """Pass flags for all codes from (code, high-level output, low-level output) trials.

    A code passes when every decision at that code is right, as the logic's sweep requires.
    """
    if len(trials) == 0:
        raise SimulationError("no trials")
    codes = np.array([trial[0] for trial in trials], dtype=int)
    high = decide([trial[1] for trial in trials], vdd) == 1
    low = decide([trial[2] for trial in trials], vdd) == 0
    tried = np.unique(codes)
    high = np.array([high[codes == code].all() for code in tried])
    low = np.array([low[codes == code].all() for code in tried])
    return step_pattern(tried, low, rising=True) & step_pattern(tried, high, rising=False)


def window(passes):
    """Longest run of passing codes as (first, last, clipped); the lower run wins a tie."""
    passes = np.asarray(passes, dtype=bool)
    if passes.shape != (CODES,):
        raise SimulationError(f"{passes.size} pass flags, expected {CODES}")
    best = None
    start = None
    for code, passed in enumerate(list(passes) + [False]):
        if passed and start is None:
            start = code
        elif not passed and start is not None:
            if best is None or code - start > best[1] - best[0] + 1:
                best = (start, code - 1)
            start = None
    if best is None:
        raise SimulationError("no code passes")
    first, last = best
    if last - first + 1 < MIN_WINDOW:
        raise SimulationError(f"window {first} to {last} is narrower than {MIN_WINDOW} codes")
    return first, last, first == 0 or last == CODES - 1


def centre_code(first, last):
    return (first + last) // 2


def worst_residual(residuals):
    residuals = np.asarray(residuals, dtype=float)
    if residuals.size == 0 or np.isnan(residuals).any():
        raise SimulationError("missing residual")
    return float(np.max(np.abs(residuals)))


TRIAL = re.compile(r"^trial (even|odd) (\S+) (\S+) (\S+)\s*$")


def read_trials(log):
    """Trials that the walk deck echoed, per slicer: (code, high-level output, low-level output)."""
    trials = {name: [] for name in SLICERS}
    for line in log.splitlines():
        if not line.startswith("trial"):
            continue
        match = TRIAL.match(line)
        if not match:
            raise SimulationError(f"unparsed trial line {line!r}")
        try:
            code = float(match.group(2))
            values = float(match.group(3)), float(match.group(4))
        except ValueError as exc:
            raise SimulationError(f"unparsed trial line {line!r}") from exc
        if code != int(code):
            raise SimulationError(f"code {code} in trial line {line!r}")
        trials[match.group(1)].append((int(code), *values))
    for name in SLICERS:
        if not trials[name]:
            raise SimulationError(f"no trials of the {name} slicer")
    return trials


def nominal_code(level, vddq):
    return int(np.clip(round((level / vddq - DAC_LOW) / (DAC_HIGH - DAC_LOW) * (CODES - 1)), 0, CODES - 1))


# DECKS
class Bench:
    def __init__(self, folder, corner="typical", header=None, known_offset=None):
        self.folder = Path(folder)
        self.known_offset = known_offset or {}  # V in series with a slicer's reference input, tests only
        self.vdd = spice.corner_value(corner, "vdd")
        self.vddq = spice.corner_value(corner, "vddq")
        spice.prepare(self.folder, corner, CELLS, header=header)
        self.high = EYE_CENTRE * self.vddq + EYE_HEIGHT / 2
        self.low = EYE_CENTRE * self.vddq - EYE_HEIGHT / 2
        self.runs = 0
        self.sample = None

    def circuit(self, pad_source):
        """Both slicers with their DACs and clock driver, as placed in the read path."""
        lines = [
            "* nowdq slicers, reference DACs and clock driver",
            ".include header.spice",
            ".include cells.spice",
            f"vvdd vdd 0 {self.vdd}",
            f"vvddq vddq 0 {self.vddq}",
            "",
            "* SLICER CLOCKS",
            "* 100 ohm and 30 ps edges stand for the converter's outputs. clkdrv inverts, so the",
            "* input that falls at the clock edge drives sclk.",
            f"vclock clock_source 0 pulse({self.vdd} 0 {CLOCK_DELAY:.4e} 30p 30p 470p {PERIOD:.4e})",
            f"vclock_b clock_source_b 0 pulse(0 {self.vdd} {CLOCK_DELAY:.4e} 30p 30p 470p {PERIOD:.4e})",
            "rclock clock_source clock_in 100",
            "rclock_b clock_source_b clock_in_b 100",
            "xw_clock_in clock_in 0 cparasitic c=6f",
            "xw_clock_in_b clock_in_b 0 cparasitic c=6f",
            "xcd clock_in clock_in_b sclk sclk_b vdd 0 clkdrv",
            "xw_sclk sclk 0 cparasitic c=16f",
            "xw_sclk_b sclk_b 0 cparasitic c=16f",
            "",
            "* CODE REGISTERS",
            "* 1 kohm for the register's output stage, 10 fF of wire a bit",
        ]
        for prefix in ("ve", "vo"):
            for bit in range(CODE_BITS):
                lines += [f"v{prefix}{bit} s_{prefix}{bit} 0 0",
                          f"r{prefix}{bit} s_{prefix}{bit} {prefix}{bit} 1k",
                          f"xw_{prefix}{bit} {prefix}{bit} 0 cparasitic c=10f"]
        lines += [
            "",
            "* PAD",
            "* 25 ohm is the 60 ohm termination in parallel with the 40 ohm line",
            pad_source,
            "rpad pad_source pad 25",
            "xesd pad vddq 0 pad_esd",
            "",
            "* SLICERS AND THEIR LOADS",
            "xdace ve0 ve1 ve2 ve3 ve4 ve5 ve6 vref_e vdd vddq 0 rdac",
            "xdaco vo0 vo1 vo2 vo3 vo4 vo5 vo6 vref_o vdd vddq 0 rdac",
            f"xse pad {self.slicer_input('even')} sclk se se_b vdd 0 strongarm",
            f"xso pad {self.slicer_input('odd')} sclk_b so so_b vdd 0 strongarm",
            "xrl se sclk_b se_r vdd 0 retime_lat",
            "xw_vref_e vref_e 0 cparasitic c=6f",
            "xw_vref_o vref_o 0 cparasitic c=6f",
            "xw_se se 0 cparasitic c=2f",
            "xw_se_r se_r 0 cparasitic c=8f",
            "xw_so so 0 cparasitic c=8f",
        ]
        for name, offset in self.known_offset.items():
            x = PROBES[name][2]
            lines.append(f"vknown_{x} {self.slicer_input(name)} vref_{x} {offset}")
        lines.append("")
        return lines

    def slicer_input(self, name):
        x = PROBES[name][2]
        return f"vref_{x}_known" if name in self.known_offset else f"vref_{x}"

    def fingerprint(self):
        """Both references at code 64 from an operating point, the same in every deck of one sample."""
        lines = ["let fingerprint = 64", "let bit = 0", "let level = 0", "let fingerprint_e = 0", "let fingerprint_o = 0"]
        lines += self.set_code("ve", "fingerprint") + self.set_code("vo", "fingerprint")
        lines += ["op", "let const.fingerprint_e = v(vref_e)", "let const.fingerprint_o = v(vref_o)",
                  "echo fingerprint_even = $&const.fingerprint_e", "echo fingerprint_odd = $&const.fingerprint_o",
                  "destroy all"]
        return lines

    def set_code(self, prefix, variable):
        """Control lines that drive a DAC's code bits from a control variable."""
        lines = []
        for bit in range(CODE_BITS):
            lines += [f"let bit = floor({variable} / {2 ** bit}) - 2 * floor({variable} / {2 ** (bit + 1)})",
                      f"let level = bit * {self.vdd}",
                      f"alter v{prefix}{bit} = $&level"]
        return lines

    def instant(self, name, k):
        """Sampling instant of a slicer's k-th decision after the start of a trial."""
        return CLOCK_DELAY + SAMPLE_LAG + (k + (0.5 if name == "odd" else 0.0)) * PERIOD

    # Walk
    def pattern_source(self):
        """High for the first decision of each slicer (even, then odd), low for the second."""
        rise = self.instant("even", 0) - PERIOD / 4
        fall = rise + PERIOD
        points = [(0.0, self.low), (rise - EDGE / 2, self.low), (rise + EDGE / 2, self.high),
                  (fall - EDGE / 2, self.high), (fall + EDGE / 2, self.low)]
        body = " ".join(f"{t:.4e} {v:.5f}" for t, v in points)
        return f"vpad pad_source 0 pwl({body})"

    def walk_deck(self):
        """Walk each slicer's code to the step of the low level's decision, then of the high level's.

        Both slicers walk at once, each on its own DAC. A walk starts at the code whose nominal
        reference is the level, and moves one code a trial while the decision stays as it was at
        the start, so it ends on the first code past the step.
        """
        start_low = nominal_code(self.low, self.vddq)
        start_high = nominal_code(self.high, self.vddq)
        stop = self.instant("odd", 1) - SAMPLE_LAG + READ_LAG + 0.1e-9
        lines = self.circuit(self.pattern_source()) + [".control"] + self.fingerprint()
        lines += [f"let first_{x} = -1" for x in "eo"] + [f"let done_{x} = 0" for x in "eo"]
        lines += [f"let code_{x} = {start_low}" for x in "eo"]
        lines += ["let n = 0", "let right = 0"]
        for edge, direction in (("low", 1), ("high", -1)):
            if edge == "high":
                # The high walk starts its window's nominal width above the low step.
                for x in "eo":
                    lines += [f"let const.code_{x} = const.code_{x} + const.first_{x} + {start_high - start_low}",
                              f"let const.first_{x} = -1", f"let const.done_{x} = 0"]
                lines += ["let const.n = 0"]
            lines += [f"while const.n < {MAX_TRIALS}",
                      "  if (const.done_e > 0) & (const.done_o > 0)",
                      "    break",
                      "  end"]
            lines += ["  " + line for line in self.set_code("ve", "const.code_e") + self.set_code("vo", "const.code_o")]
            lines.append(f"  tran {TRAN.format(stop=stop)}")
            for k, level in enumerate(("high", "low")):
                lines.append(f"  meas tran pad_{level} find v(pad) at={self.instant('even', k):.4e}")
            for name in SLICERS:
                probe, _, x = PROBES[name]
                for k, level in enumerate(("high", "low")):
                    read = self.instant(name, k) - SAMPLE_LAG + READ_LAG
                    lines.append(f"  meas tran {level}_{x} find {probe} at={read:.4e}")
                lines += [f"  echo trial {name} $&const.code_{x} $&high_{x} $&low_{x}"]
                # right is 1 where this walk's level was decided right
                if edge == "low":
                    lines.append(f"  let const.right = low_{x} lt {0.2 * self.vdd}")
                else:
                    lines.append(f"  let const.right = high_{x} gt {0.8 * self.vdd}")
                lines += [
                    f"  if const.done_{x} < 1",
                    f"    if const.first_{x} < 0",
                    f"      let const.first_{x} = const.right",
                    "    end",
                    f"    if const.right eq const.first_{x}",
                    # rising step for the low level: step down while right, up while wrong
                    f"      let const.code_{x} = const.code_{x} + {direction} * (1 - 2 * const.right)",
                    "    else",
                    f"      let const.done_{x} = 1",
                    "    end",
                    f"    if (const.code_{x} < 0) | (const.code_{x} > {CODES - 1})",
                    f"      let const.code_{x} = const.code_{x} - {direction} * (1 - 2 * const.right)",
                    f"      let const.done_{x} = 2",
                    "    end",
                    "  end",
                ]
            lines += ["  destroy all", "  let const.n = const.n + 1", "end"]
        lines += [".endc", ".end"]
        return "\n".join(lines) + "\n"

    def walk(self):
        self.runs += 1
        values = spice.run(self.walk_deck(), self.folder, "walk")
        self.check_sample(values)
        for level, sent in (("high", self.high), ("low", self.low)):
            found = values.get(f"pad_{level}", np.nan)
            if not abs(found - sent) < PAD_TOLERANCE:
                raise SimulationError(f"pad at {found} V while the {level} level of {sent:.4f} V was sent")
        return read_trials((self.folder / "walk.log").read_text())

    def check_sample(self, values):
        """Every deck of one sample must draw the same mismatch, which the references at code 64 show."""
        found = tuple(values.get(f"fingerprint_{name}", np.nan) for name in SLICERS)
        if np.isnan(found).any():
            raise SimulationError("no reference fingerprint in the log")
        if self.sample is None:
            self.sample = found
        elif max(abs(a - b) for a, b in zip(found, self.sample)) > 1e-6:
            raise SimulationError(f"decks of one sample drew different mismatch: {found} against {self.sample}")

    # Threshold
    def threshold(self, name, code):
        """Bisect a DC pad level for the flip of one slicer at its window's centre code."""
        probe, reference, x = PROBES[name]
        read = self.instant(name, 0) - SAMPLE_LAG + READ_LAG
        centre = EYE_CENTRE * self.vddq
        lines = self.circuit(f"vpad pad_source 0 {centre:.5f}") + [".control"] + self.fingerprint()
        # The other DAC sits at the same code so that both slicers kick the pad alike.
        lines += [f"let code = {code}"]
        lines += self.set_code("ve", "code") + self.set_code("vo", "code")
        lines += [
            f"let low = {centre - SPAN:.6f}",
            f"let high = {centre + SPAN:.6f}",
            "let middle = 0",
            "let reference = 0",
            "let step = 0",
            f"while step < {BISECTIONS}",
            "  let const.middle = (const.low + const.high) / 2",
            "  alter vpad = $&const.middle",
            f"  tran {TRAN.format(stop=read + 0.05e-9)}",
            f"  meas tran decision find {probe} at={read:.4e}",
            f"  meas tran sampled find {reference} at={self.instant(name, 0):.4e}",
            "  let const.reference = sampled",
            f"  if decision < {self.vdd / 2}",
            "    let const.low = const.middle",
            "  else",
            "    let const.high = const.middle",
            "  end",
            "  destroy all",
            "  let const.step = const.step + 1",
            "end",
            "let threshold = (const.low + const.high) / 2",
            "echo threshold = $&threshold",
            "echo reference = $&const.reference",
            ".endc",
            ".end",
        ]
        self.runs += 1
        values = spice.run("\n".join(lines) + "\n", self.folder, f"threshold_{name}")
        self.check_sample(values)
        if "threshold" not in values or "reference" not in values:
            raise SimulationError(f"no threshold from the {name} slicer")
        threshold = values["threshold"]
        if abs(abs(threshold - centre) - SPAN) < 2 * SPAN / 2 ** BISECTIONS:
            raise SimulationError(f"the {name} slicer's threshold is outside {centre:.4f} +- {SPAN} V")
        return threshold, values["reference"]


def measure_bench(bench):
    """Reference search on both slicers, then each centre code's threshold against the eye centre."""
    trials = bench.walk()
    centre = (bench.high + bench.low) / 2
    figures = {}
    for name in SLICERS:
        first, last, clipped = window(passing_codes(trials[name], bench.vdd))
        code = centre_code(first, last)
        threshold, reference = bench.threshold(name, code)
        figures.update({
            f"{name}_window_first": first,
            f"{name}_window_last": last,
            f"{name}_clipped": int(clipped),
            f"{name}_code": code,
            f"{name}_trials": len(trials[name]),
            f"{name}_slicer_offset_mv": 1e3 * (threshold - reference),
            f"{name}_residual_mv": 1e3 * (threshold - centre),
        })
    figures["residual_mv"] = worst_residual([figures[f"{name}_residual_mv"] for name in SLICERS])
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    parser.add_argument("--seed", type=int, help="the kit's mismatch with this seed, outside sign-off")
    parser.add_argument("--folder")
    args = parser.parse_args(argv)
    header = None
    label = args.corner
    if args.seed is not None:
        header = mismatch_header(args.corner, args.seed)
        label = f"{args.corner}-seed{args.seed}"
    folder = (args.folder or os.environ.get("SIGNOFF_DIR")
              or ROOT / "build" / "run" / "offset-crossed" / f"offset-{label}")
    try:
        bench = Bench(folder, args.corner, header)
        figures = measure_bench(bench)
    except (SimulationError, ValueError, KeyError) as exc:
        print(f"offset bench failed: {exc}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    sys.stdout.flush()
    print(f"{bench.runs} ngspice runs, {cpu_seconds():.1f} s CPU in ngspice", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
