"""Crossed corners: every block bench at the crossings of process, supply, temperature and passives."""

import argparse
import hashlib
import json
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from nowdq import spice
from nowdq.spice import ROOT, SimulationError, cpu_seconds

BENCHES = ROOT / "benches" / "blocks"
FOLDER = ROOT / "build" / "run" / "offset-crossed" / "crossed"
RESULTS = ROOT / "doc" / "results" / "crossed_corners.md"
COMMAND = "make crossed"
DEFAULT_ARGUMENTS = ["--jobs", "2", "--reuse", "--out", "doc/results/crossed_corners.md"]  # as mk/crossed.mk runs it


@dataclass
class Crossing:
    name: str
    base: str  # locked corner whose other settings it keeps
    overrides: dict = field(default_factory=dict)
    about: str = ""

    def header(self):
        return spice.corner_header(self.base, **self.overrides)


LOCKED = [
    Crossing("typical", "typical", {}, "tt, typical R and C, 25 C, 1.2 V"),
    Crossing("slow", "slow", {}, "ss, wcs R and C, 105 C, 1.14 V"),
    Crossing("fast", "fast", {}, "ff, bcs R and C, -20 C, 1.26 V"),
]

# The locked corners pair slow transistors with heat and fast ones with cold. The crossings
# take the other ends of the specification's ranges, and the passives against the transistors.
CROSSINGS = [
    Crossing("slow_cold", "slow", {"temp": -20}, "ss, wcs R and C, -20 C, 1.14 V"),
    Crossing("fast_hot_low", "fast", {"temp": 105, "vdd": 1.14, "vddq": 1.14}, "ff, bcs R and C, 105 C, 1.14 V"),
    Crossing("ss_bcs", "typical", {"process": "ss", "res": "bcs", "cap": "bcs"}, "ss, bcs R and C, 25 C, 1.2 V"),
    Crossing("ff_wcs", "typical", {"process": "ff", "res": "wcs", "cap": "wcs"}, "ff, wcs R and C, 25 C, 1.2 V"),
]


@dataclass
class Target:
    bench: str
    figure: str
    low: float = None
    high: float = None
    magnitude: bool = False  # judge the figure's magnitude
    source: str = ""

    def text(self):
        prefix = "magnitude " if self.magnitude else ""
        if self.low is not None and self.high is not None:
            return f"{prefix}{self.low:g} to {self.high:g}"
        return prefix + (f"≥ {self.low:g}" if self.low is not None else f"≤ {self.high:g}")

    def meets(self, value):
        value = abs(value) if self.magnitude else value
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)


PLAN = "plan, Blocks"
BUDGET = "plan, Budgets"
REVIEW = "design review"
LOCK = "locked row of the drawn block"
SPEC = "specification"

# Figures as the benches print them (seconds, volts, ohms unless the name gives a unit).
TARGETS = [
    Target("cml_bias", "ir_v", low=0.60, source="plan, Drawn blocks (I·R_L at 0.6 V or more)"),
    Target("cml_chain", "swing_mv", low=550, source="kit note (a CML latch needs 0.55 V)"),
    Target("cml_chain", "fundamental_1g_mvppd", low=1000, source=BUDGET),
    Target("cml_chain", "fundamental_500m_mvppd", low=1000, source=BUDGET),
    Target("cml_chain", "duty_code0", high=40.5, source=PLAN + " (±9.5 % duty range)"),
    Target("cml_chain", "duty_code127", low=59.5, source=PLAN + " (±9.5 % duty range)"),
    Target("cml_chain", "step_mid", high=0.2, source=PLAN + " (step ≤ 0.2 %)"),
    Target("cml_pmux", "even_latch_swing_v", low=0.55, source=LOCK),
    Target("cml_pmux", "odd_latch_swing_v", low=0.55, source=LOCK),
    Target("cml_pmux", "bit_errors", high=0, source="function"),
    Target("cml_pmux", "converter_pwd_1010_ps", high=10, magnitude=True, source=LOCK),
    Target("cml2cmos", "pwd_data_1010_ps", high=10, magnitude=True, source=LOCK),
    Target("cml2cmos", "pwd_clock_ps", high=10, magnitude=True, source=PLAN),
    Target("cml2cmos", "skew_1ghz_rise_ps", high=5, magnitude=True, source=PLAN + " (cml2cmos_diff skew)"),
    Target("cml2cmos", "skew_1ghz_fall_ps", high=5, magnitude=True, source=PLAN + " (cml2cmos_diff skew)"),
    Target("div2", "q_period_at_1ghz_ns", low=1.99, high=2.01, source="function"),
    Target("div2", "q_period_at_1200mhz_ns", low=1.657, high=1.677, source=PLAN + " (to 1.2 GHz at slow)"),
    Target("serializer_tree", "bit_errors", high=0, source="function"),
    Target("demux2", "bit_errors", high=0, source="function"),
    Target("retime_lat", "bit_errors", high=0, source="function"),
    *[Target("cml_quad", f"angle_{mode}{temp}_deg", low=85, high=95, source=PLAN + " (90 ± 5°)")
      for mode in ("full", "half") for temp in ("", "_m20", "_105")],
    Target("cml_quad", "third_harmonic_full_pct", high=3, source=PLAN + " (third harmonic ≤ 3 %)"),
    Target("cml_quad", "third_harmonic_half_pct", high=3, source=PLAN + " (third harmonic ≤ 3 %)"),
    Target("cml_pi", "monotonic_full", low=1, source=PLAN + " (monotonic over 256 codes)"),
    Target("cml_pi_half", "monotonic_half", low=1, source=PLAN + " (monotonic over 256 codes)"),
    Target("cml_pi", "step_max_full_ps", high=5, source=PLAN + " (≤ 5 ps at 1 GHz)"),
    Target("cml_pi_half", "step_max_half_ps", high=10, source=PLAN + " (≤ 10 ps at 500 MHz)"),
    *[Target(bench, f"{figure}_{mode}", high=0, source=REVIEW + " P2 (dividers keep their phase)")
      for figure in ("divider_slips", "runts") for bench, mode in (("cml_pi", "full"), ("cml_pi_half", "half"))],
    Target("cml_pi", "pi_to_sclk_ps", high=300, source="plan, Receive phase in CML (≤ 300 ps of CMOS at slow)"),
    Target("rx_clock", "pi_to_sclk_ps", high=300, source="plan, Receive phase in CML (≤ 300 ps of CMOS at slow)"),
    Target("rx_clock", "spacing_error_ps", high=10, magnitude=True, source="plan, Receive phase in CML (spacing 10 ps)"),
    Target("rx_clock", "spacing_error_half_ps", high=10, magnitude=True,
           source="plan, Receive phase in CML (spacing 10 ps)"),
    *[Target("rx_clock", f"runts{mode}", high=0, source="function") for mode in ("", "_half")],
    Target("strongarm", "aperture_window_10_90", high=25e-12, source=BUDGET + " (0.05 UI)"),
    Target("rdac", "dnl_max_lsb", high=0.5, source=PLAN),
    Target("write_drive", "drive_resistance", low=36, high=44, source=PLAN + " (40 ohm ±10 %)"),
    Target("write_drive", "gate_rise_max", high=60e-12, source="plan, Drawn blocks (60 ps at slow)"),
    Target("write_drive", "gate_fall_max", high=60e-12, source="plan, Drawn blocks (60 ps at slow)"),
    Target("duty_sense", "threshold_chop0_cm600mv", high=0.045, magnitude=True, source=REVIEW + " S5 (45 mV)"),
    Target("duty_sense", "threshold_chop1_cm600mv", high=0.045, magnitude=True, source=REVIEW + " S5 (45 mV)"),
    Target("duty_sense", "threshold_chop0_cm900mv", high=0.045, magnitude=True, source=REVIEW + " S5 (45 mV)"),
    Target("duty_sense", "threshold_chop1_cm900mv", high=0.045, magnitude=True, source=REVIEW + " S5 (45 mV)"),
]

# Figures shown without a target
RECORDED = {
    "ck_ac": ["gain_1g", "corner_mhz", "swing_mv", "settle_ns"],
    "clkdrv": ["delay_in_sclk", "skew_fall_rise", "skew_rise_fall", "spacing_error_ps", "sclk_rise_time", "duty_sclk"],
    "cml_bias": ["tail_ma", "settle_after_ramp"],
    "cml_chain": ["duty_mid"],
    "cml_quad": ["amplitude_ratio_full", "amplitude_ratio_half", "current_full_ma", "current_half_ma"],
    "cml_pi": ["step_min_full_ps", "turn_full_ps", "converter_to_sclk_ps", "current_pi_full_ma",
               "current_quad_full_ma"],
    "cml_pi_half": ["step_min_half_ps", "turn_half_ps", "current_pi_half_ma", "current_quad_half_ma"],
    "cml_pi_supply": ["shift_plus5_max_full_ps", "shift_minus5_max_full_ps", "lost_edges_full",
                      "shift_plus5_max_half_ps", "shift_minus5_max_half_ps", "lost_edges_half"],
    "cml_pmux": ["eye_width_ps", "eye_height_v", "input_setup_even_ps", "input_hold_even_ps"],
    "div2": ["clock_to_q_ps", "q_duty_at_1200mhz"],
    "odt_resistance": ["odt_resistance_0v5", "odt_resistance_0v8", "odt_resistance_1v1", "odt_off_leakage"],
    "pad_capacitance": ["pad_esd_capacitance", "pad_total_capacitance"],
    "rdac": ["lsb_mv", "ref_code0_over_vddq", "ref_code127_over_vddq", "settling_carry_step", "kickback_ripple_lsb"],
    "replica": ["replica_delay", "edge_ratio", "duty_out"],
    "retime_lat": ["retime_fall_edge_to_q"],
    "rx_clock": ["converter_to_sclk_ps", "pi_to_sclk_half_ps", "converter_to_sclk_half_ps", "sclk_duty",
                 "pad_to_ref_ps", "replica_ps", "replica_error_ps", "pad_to_ref_half_ps", "replica_error_half_ps"],
    "demux2": ["first_setup_slack"],
    "serializer_tree": ["even_edge_after_clock_ps", "odd_edge_after_clock_ps"],
    "strongarm": ["aperture_delay", "tcq_rise_10mv", "offset_after_0", "offset_after_1", "sensitivity_400ps"],
    "write_drive": ["gate_rise_min", "gate_fall_min", "energy_bit"],
}


# Causes of misses, where a look at the runs found one
BIAS = ("Cause: the replica loop holds half the replica load's drop at a quarter of vdd from an rhigh divider, "
        "so I·R_L is vdd/2 less the loop error (0.57 V at 1.14 V). Holding 0.6 V at 1.14 V needs a reference of "
        "about 0.53 vdd, or one that does not follow the supply.")
SWING = "Cause: the tail current comes from cml_bias, which holds I·R_L at vdd/2 (see cml_bias)."
SKEW = ("Cause not isolated. At each crossing one output falls through its input NMOS and the other rises "
        "through the 2:1 mirror and the cross-coupled PMOS, and the skew between them moves with the corner, "
        "from about -4 ps at the fast corners to +11 ps with ss transistors at -20 C.")
SLICER = ("Cause: the StrongARM resolves small inputs slowly with ss transistors, at the locked slow corner "
          "too. The deck reads its offset and sensitivity 440 ps after the clock edge, and with inputs of a few "
          "mV the output has not moved by then, so those searches end at their limits and the 10 mV "
          "clock-to-q measure finds no edge.")
CAUSES = {
    **{("cml_bias", name): BIAS for name in ("typical", "slow", "fast", "slow_cold", "fast_hot_low", "ss_bcs", "ff_wcs")},
    **{(bench, name): SWING for bench in ("cml_chain", "cml_pmux") for name in ("slow", "fast_hot_low")},
    **{("cml2cmos", name): SKEW for name in ("slow_cold", "fast_hot_low", "ss_bcs", "ff_wcs")},
    **{("strongarm", name): SLICER for name in ("slow", "slow_cold", "ss_bcs")},
    **{("strongarm", name): (
        "The aperture window is over the 0.05 UI budget line at typical too (39 ps), so this is not an effect "
        "of the crossing.") for name in ("typical", "fast_hot_low", "ff_wcs")},
    ("strongarm", "fast"): "Cause not isolated. The aperture search gave 274 ps here and 39 ps at typical.",
    ("write_drive", "fast"): "Cause: the pull-down is sized for ss, so ff transistors at 1.26 V take it under 36 ohm.",
    ("cml_pmux", "slow_cold"): (
        "The cause of the converter's pulse-width distortion here was not isolated. It does not add to "
        "even/odd, which averages rising and falling edges."),
    ("demux2", "slow_cold"): (
        "Cause not isolated. The same 6 errors come at the locked slow corner. The deck's divided clocks are "
        "sources placed 100 ps after sclk, while the div2 bench gives 261 ps here, and the slicer's "
        "clock-to-q is 326 ps. The capture margins that the lane prints would show whether the read path "
        "itself fails."),
    ("demux2", "slow"): (
        "Cause not isolated. The deck's divided clocks are sources placed 100 ps after sclk, while the div2 "
        "bench gives over 230 ps with ss transistors."),
    ("write_drive", "slow_cold"): (
        "Cause: the pull-down is sized short of 44 ohm with ss transistors at 1.14 V. The locked slow corner "
        "gives 49 ohm, so the crossing is not the worst case."),
    ("write_drive", "slow"): (
        "Cause: the pull-down is sized short of 44 ohm with ss transistors at 1.14 V, and the pre-driver's "
        "edges are 60 to 62 ps against 60 ps."),
    ("cml_chain", "slow_cold"): (
        "The swing is short because of cml_bias, which holds I·R_L at vdd/2. The DCC step of 0.27 % at ss "
        "and -20 C has no cause isolated."),
    ("cml_chain", "ff_wcs"): "Cause not isolated. The DCC step is 0.215 % with ff transistors and wcs passives.",
    ("cml_chain", "ss_bcs"): (
        "Cause not isolated. The range at code 127 is 0.2 % short with low-resistance passives, where the "
        "replica loop raises the tail current and the DCC's steering currents do not follow it."),
}


# RUNS
def deck_cells(text):
    listed = re.search(r"^\*\s*cells:\s*(.+)$", text, re.M)
    return listed.group(1).split() if listed else None


def inputs_digest(text, cells, header):
    digest = hashlib.sha256()
    for part in (text, spice.cells_netlist(cells), header):
        digest.update(part.encode())
    return digest.hexdigest()


def run_bench(bench, crossing, reuse=False):
    """One bench at one crossing in its own folder; the record says what it printed or why it failed."""
    deck = BENCHES / f"{bench}.sp"
    text = deck.read_text()
    cells = deck_cells(text)
    header = crossing.header()
    folder = FOLDER / f"{bench}-{crossing.name}"
    record_path = folder / "record.json"
    try:
        digest = inputs_digest(text, cells, header)
    except SimulationError as exc:
        return {"bench": bench, "crossing": crossing.name, "error": str(exc), "cpu_s": 0.0}
    if reuse and record_path.exists():
        record = json.loads(record_path.read_text())
        if record.get("digest") == digest:
            record["reused"] = True
            return record
    spice.prepare(folder, crossing.base, cells, header=header)
    before = cpu_seconds()
    record = {"bench": bench, "crossing": crossing.name, "digest": digest}
    try:
        record["values"] = spice.run(text, folder, bench, timeout=spice.deck_timeout(text))
    except SimulationError as exc:
        record["error"] = str(exc)
        record["values"] = printed_before_failure(folder / f"{bench}.log")
    record["cpu_s"] = round(cpu_seconds() - before, 1)
    record_path.write_text(json.dumps(record, indent=1))
    return record


def printed_before_failure(log):
    """Figures that a failed run printed before its error, for the record only."""
    values = {}
    if log.exists():
        for line in log.read_text().splitlines():
            match = spice.MEAS.match(line)
            if match:
                values[match.group(1).lower()] = float(match.group(2))
    return values


def run_all(benches, crossings, jobs, reuse):
    tasks = [(bench, crossing) for crossing in crossings for bench in benches]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_bench, bench, crossing, reuse) for bench, crossing in tasks]
        records = []
        for (bench, crossing), future in zip(tasks, futures):
            record = future.result()
            state = "failed" if "error" in record else "done"
            print(f"{bench} at {crossing.name}: {state}, {record['cpu_s']} s CPU", file=sys.stderr, flush=True)
            records.append(record)
    return records


def stored_records(benches, crossings):
    """Records in build/, each marked stale where its deck, netlists or header changed since."""
    records = []
    for crossing in crossings:
        for bench in benches:
            path = FOLDER / f"{bench}-{crossing.name}" / "record.json"
            if not path.exists():
                continue
            record = json.loads(path.read_text())
            text = (BENCHES / f"{bench}.sp").read_text()
            try:
                digest = inputs_digest(text, deck_cells(text), crossing.header())
            except SimulationError:
                digest = None
            record["reused"] = True
            record["stale"] = record.get("digest") != digest
            records.append(record)
    return records


# JUDGEMENT
def judge(records, targets=TARGETS):
    """Misses per (bench, crossing): a failed run, a missing figure or a figure outside its target."""
    misses = {}
    for record in records:
        key = (record["bench"], record["crossing"])
        found = misses.setdefault(key, [])
        failed = "error" in record
        if failed:
            error = record["error"].replace(f"{ROOT}/", "").replace(f"{FOLDER.relative_to(ROOT)}/", "")
            found.append(f"the run failed ({' '.join(error.split())[:220]})")
        for target in targets:
            if target.bench != record["bench"]:
                continue
            value = record.get("values", {}).get(target.figure.lower())
            if value is None:
                if not failed:
                    found.append(f"{target.figure} was not printed")
            elif not target.meets(value):
                found.append(f"{target.figure} = {value:.4g} against {target.text()} ({target.source})")
    return misses


def cell(record, figure):
    if record is None:
        return "not run"
    value = record.get("values", {}).get(figure.lower())
    if "error" in record:
        return "failed" if value is None else f"{value:.4g} (failed run)"
    return "missing" if value is None else f"{value:.4g}"


def report(records, benches, crossings, locked, command=COMMAND):
    """The results page in markdown."""
    by_key = {(r["bench"], r["crossing"]): r for r in records}
    misses = judge(records)
    columns = [c.name for c in locked + crossings]
    lines = [f"Generated by `{command}` (nowdq/crossed.py). Edit the generator, not this page.", "",
             "# Block benches at the crossed corners", "",
             "Every block bench in `benches/blocks/` was run by `nowdq/crossed.py` on the schematic netlists "
             "of the leaf cells, in ngspice with the kit's models, at the crossings below and, where those "
             "runs were made, at the locked corners. The figures are from schematic simulation. Nothing is "
             "extracted.", "",
             "| Corner | Models, temperature, supply | Kind |", "|---|---|---|"]
    lines += [f"| {c.name} | {c.about} | locked |" for c in locked]
    lines += [f"| {c.name} | {c.about} | crossing |" for c in crossings]
    lines += ["", "The locked corners' columns hold the runs made there by `python3 -m nowdq.crossed --locked` "
              "(or `--crossing` with a locked corner's name), and say not run where none was made.", "",
              "A target comes from the plan's block table and budgets, the design review, the locked rows "
              "of the drawn blocks or the bench's own function (bit errors, division). A bench works at a "
              "corner when it ran and met every target there.", ""]

    lines += ["## Summary", ""]
    lines += ["| Bench | " + " | ".join(columns) + " |", "|---" * (len(columns) + 1) + "|"]
    for bench in benches:
        row = []
        for name in columns:
            record = by_key.get((bench, name))
            if record is None:
                row.append("not run")
            elif "error" in record:
                row.append("**run failed**")
            else:
                count = len(misses[(bench, name)])
                row.append(f"**{count} missed**" if count else "works")
        lines.append(f"| {bench} | " + " | ".join(row) + " |")

    lines += ["", "## Misses", ""]
    found = False
    for bench in benches:
        for name in columns:
            for miss in misses.get((bench, name), []):
                lines.append(f"- {bench} at {name}: {miss}.")
                found = True
            if misses.get((bench, name)) and (bench, name) in CAUSES:
                lines.append(f"  {CAUSES[(bench, name)]}")
    if not found:
        lines.append("Every bench met every target at every corner that was run.")

    lines += ["", "## Figures", ""]
    for bench in benches:
        figures = [t for t in TARGETS if t.bench == bench]
        recorded = RECORDED.get(bench, [])
        lines += [f"### {bench}", "", "| Figure | Target | " + " | ".join(columns) + " |",
                  "|---" * (len(columns) + 2) + "|"]
        for target in figures:
            cells = [cell(by_key.get((bench, name)), target.figure) for name in columns]
            lines.append(f"| {target.figure} | {target.text()} ({target.source}) | " + " | ".join(cells) + " |")
        for figure in recorded:
            cells = [cell(by_key.get((bench, name)), figure) for name in columns]
            lines.append(f"| {figure} | recorded | " + " | ".join(cells) + " |")
        cpu = [by_key.get((bench, name), {}).get("cpu_s") for name in columns]
        lines.append("| CPU s | | " + " | ".join("" if c is None else f"{c:.0f}" for c in cpu) + " |")
        lines.append("")

    stale = [r for r in records if r.get("stale")]
    if stale:
        lines += ["Some runs were made on decks or leaf netlists that have changed since, and stand "
                  "here as they were run: " + ", ".join(f"{r['bench']} at {r['crossing']}" for r in stale) + ".", ""]
    lines += [f"{len(records)} bench runs, {sum(r.get('cpu_s', 0) for r in records):.0f} CPU seconds of ngspice.", ""]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", action="append", help="one bench (default: every deck in benches/blocks)")
    parser.add_argument("--crossing", action="append", help="one corner or crossing by name")
    parser.add_argument("--locked", action="store_true",
                        help="run the locked corners too; without it their columns come from earlier runs in build/")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--reuse", action="store_true",
                        help="keep a run whose deck, netlists and header are unchanged since it was made")
    parser.add_argument("--report-only", action="store_true",
                        help="write the page from the records in build/ alone, running nothing")
    parser.add_argument("--out", default=str(RESULTS))
    args = parser.parse_args(argv)
    benches = args.bench or sorted(p.stem for p in BENCHES.glob("*.sp"))
    locked = LOCKED if args.locked else []
    crossings = CROSSINGS
    if args.crossing:
        known = {c.name: c for c in LOCKED + CROSSINGS}
        unknown = [name for name in args.crossing if name not in known]
        if unknown:
            print(f"unknown corner {unknown}", file=sys.stderr)
            return 2
        locked = [known[name] for name in args.crossing if known[name] in LOCKED]
        crossings = [known[name] for name in args.crossing if known[name] in CROSSINGS]
    started = time.time()
    if args.report_only:
        records = stored_records(benches, crossings + locked)
    else:
        records = run_all(benches, crossings + locked, args.jobs, args.reuse)
    if not args.crossing:
        shown = {(r["bench"], r["crossing"]) for r in records}
        records += [r for r in stored_records(benches, LOCKED) if (r["bench"], r["crossing"]) not in shown]
        locked = LOCKED
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    command = COMMAND if argv is None and sys.argv[1:] == DEFAULT_ARGUMENTS else \
        "python3 -m nowdq.crossed " + " ".join(sys.argv[1:] if argv is None else argv)
    out.write_text(report(records, benches, crossings, locked, command))
    failed = [r for r in records if "error" in r]
    print(f"wrote {out}, {len(records)} runs, {len(failed)} failed, {time.time() - started:.0f} s",
          file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
