"""Whole lane on transistors with codes from training: PRBS7 write burst, turnaround, read burst."""

import argparse
import concurrent.futures
import json
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from nowdq import channel, dram, measure
from nowdq.codes import DCC_BITS, PI_BITS, VREF_BITS, Codes
from nowdq.decks import EDGE, PERIOD, T_RESET, TIMING_RELTOL, TIMING_STEP, UI, Deck, cpu_seconds
from nowdq.spice import ROOT, SimulationError

BURST = 60
BENCH_DUTY = 0.52  # high time of ckin_p, a 2 % duty error for the transmit duty loop to correct

# SCHEDULE
WRITE_TAIL = 9.5e-9  # last word's launch plus a word to oe off, 2.2 ns after its last bit at the DRAM pin
TURNAROUND = 3e-9  # oe off to the first read bit at the DRAM pin
ODT_ON = 0.5e-9  # oe off to odt_en
TERMINATION_OFF = 1.5e-9  # oe off to the DRAM's termination off, once the controller's is on
DRIVE_ON = 2e-9  # oe off to the DRAM's driver on
READ_TAIL = 9.5e-9  # end of the read burst at the DRAM pin to the end of the run, 0.8 ns spare at slow
WORD_SAMPLE = 1e-9  # after the ck_rx250 edge that loads a read word

# READ BURST ALONE
READ_SETTLE = 10e-9  # start of the read clock to the first read bit at the DRAM pin; sclk settles in 9 ns at slow
READ_BITS = 32
READ_END = 1.5e-9  # last bit at the pad to the end of the run, for the odd slicer's last decision

SOLVER_LIMIT = 2e-12  # largest move of a timing figure when the tolerance and step are halved
TIMEOUT = 4 * 3600  # wall seconds of one whole-lane transient on a loaded machine

CLOCK = "xdq.xrx.xck"
CONVERTER = "cko_b"  # the converter output that drives clkdrv's sclk inverter, falling as sclk rises
PROBES = ["v(dq)", "v(dram_dq)", "v(rck_p)", "v(rck_n)", "v(xdq.sclk)", "v(xdq.sclk_b)",
          "v(xdq.xrx.se)", "v(xdq.xrx.se_r)", "v(xdq.xrx.so)", "v(xdq.xrx.ck_rx500)", "v(ck_rx250)",
          "v(xdq.vref_e)", "v(xdq.vref_o)", "i(vvdd)", "i(vvddq)"] + [f"v(rdq{k})" for k in range(8)]
CLOCK_PROBES = [f"v({CLOCK}.{pair}_{leg})" for pair in "biqpc" for leg in "pn"] + [f"v({CLOCK}.{CONVERTER})"]

# The interpolator turns a quarter period a quadrant (code bits 7 and 6): quadrant 0 lies
# between I and Q, 1 between Q and -I, 2 between -I and -Q, 3 between -Q and I a period on.
QUADRATURE = ["I rising", "Q rising", "I falling", "Q falling"]
GUARD = 50e-12  # least lead of an edge that the clock path steps through, against edge-to-edge jitter


def progress(message, started):
    print(f"lane: {message} ({cpu_seconds() + time.process_time() - started:.0f} CPU s so far)",
          file=sys.stderr, flush=True)


# DECK
def check_codes(codes):
    """Every code within its bus, before any run is spent."""
    widths = {"dcc_tx": DCC_BITS, "dcc_rx": DCC_BITS, "pi": PI_BITS, "vref_even": VREF_BITS,
              "vref_odd": VREF_BITS}
    for name, bits in widths.items():
        value = getattr(codes, name)
        if isinstance(value, bool) or int(value) != value or not 0 <= value < 2 ** bits:
            raise ValueError(f"{name} = {value} does not fit {bits} bits")


def first_word_edge(deck, codes):
    """First rising edge of ck250 after reset, from the transmit path alone under the lane's clock."""
    wave = deck.tx_wave(codes.dcc_tx, PERIOD, BENCH_DUTY, stop=T_RESET + 6.5e-9, probes=("v(ck250)",))
    rising, _ = measure.crossings(wave["time"], wave["v(ck250)"], deck.vdd / 2)
    if len(rising) < 2:
        raise SimulationError("no 250 MHz clock edges from the transmit path")
    return float(rising[0])


def clock_edges(wave, vdd):
    """Every edge that the read clock path may pass, by name: pairs cross 0, CMOS nodes vdd / 2."""
    nodes = {"pad": ("rck_p", "rck_n", True), "cml_buf": (f"{CLOCK}.b_p", f"{CLOCK}.b_n", True),
             "I rising": (f"{CLOCK}.i_p", f"{CLOCK}.i_n", True), "Q rising": (f"{CLOCK}.q_p", f"{CLOCK}.q_n", True),
             "I falling": (f"{CLOCK}.i_p", f"{CLOCK}.i_n", False), "Q falling": (f"{CLOCK}.q_p", f"{CLOCK}.q_n", False),
             "cml_pi": (f"{CLOCK}.p_p", f"{CLOCK}.p_n", True), "cml_dcc": (f"{CLOCK}.c_p", f"{CLOCK}.c_n", True),
             "converter": (f"{CLOCK}.{CONVERTER}", None, False), "sclk": ("xdq.sclk", None, True)}
    edges = {}
    for name, (node, pair, rising) in nodes.items():
        for probe in (node, pair):
            if probe is not None and f"v({probe})" not in wave:
                raise SimulationError(f"the record holds no v({probe}) for the clock path")
        if pair is None:
            edges[name] = measure.Edge(wave[f"v({node})"], vdd / 2, rising, name)
        else:
            edges[name] = measure.Edge(wave[f"v({node})"] - wave[f"v({pair})"], 0.0, rising, name)
    return edges


def pad_to_sclk(wave, pi, vdd, start, stop):
    """Forwarded clock rising at the pad to the sclk rising edge it produces, and its parts, s.

    Every hop is matched edge to edge, under a UI. The quadrature network leads as well as
    lags, so from cml_buf the path enters the quadrature edges at the first that follows and
    walks them a quarter period at a time to I rising: the pad reaches I rising within a
    period. From there it walks the quadrants below the code's own, and on while the next
    quadrature edge still leads the interpolator's output edge, so the code unwraps the phase.
    """
    if not 0 <= pi < 2 ** PI_BITS:
        raise ValueError(f"interpolator code {pi} does not fit {PI_BITS} bits")
    t = wave["time"]
    edges = clock_edges(wave, vdd)
    total = 0.0
    marks = {}

    def ahead(before, after):
        return measure.edge_delay(t, edges[before], edges[after], start + total, stop + total, PERIOD)

    def hop(before, after):
        nonlocal total
        total += measure.edge_delay(t, edges[before], edges[after], start + total, stop + total, UI)
        marks[after] = total

    def quarter(k):
        hop(QUADRATURE[k % 4], QUADRATURE[(k + 1) % 4])
        return k + 1

    try:
        hop("pad", "cml_buf")
        leads = {k: ahead("cml_buf", name) for k, name in enumerate(QUADRATURE)}
        k = min((k for k in leads if leads[k] > GUARD), key=leads.get)
        hop("cml_buf", QUADRATURE[k])
        while k % 4:
            k = quarter(k)
        quadrature = total
        for _ in range(pi // 64):
            k = quarter(k)
        for _ in range(4):
            if ahead(QUADRATURE[k % 4], QUADRATURE[(k + 1) % 4]) + GUARD >= ahead(QUADRATURE[k % 4], "cml_pi"):
                break
            k = quarter(k)
        else:
            raise ValueError("the interpolator's output does not follow the quadrature edges within a period")
        hop(QUADRATURE[k % 4], "cml_pi")
        for before, after in (("cml_pi", "cml_dcc"), ("cml_dcc", "converter"), ("converter", "sclk")):
            hop(before, after)
    except ValueError as exc:
        raise SimulationError(f"pad to sclk: {exc}") from exc
    parts = {"buffer": marks["cml_buf"], "quadrature": quadrature - marks["cml_buf"],
             "interpolator": marks["cml_pi"] - quadrature, "dcc": marks["cml_dcc"] - marks["cml_pi"],
             "converter": marks["converter"] - marks["cml_dcc"], "driver": marks["sclk"] - marks["converter"]}
    return total, parts


def code_sources(deck, codes):
    lines = deck.bus("dtx", codes.dcc_tx, DCC_BITS) + deck.bus("drx", codes.dcc_rx, DCC_BITS)
    lines += deck.bus("pi", codes.pi, PI_BITS)
    lines += deck.bus("ve", codes.vref_even, VREF_BITS) + deck.bus("vo", codes.vref_odd, VREF_BITS)
    lines += deck.level("half", 0)
    for name in ("chop_tx", "dclk_tx", "chop_rx", "dclk_rx"):
        lines += deck.level(name, 0)
    return lines


def slice_lines():
    """Channel on each line, the slice, and the kit flip-flops on the read words."""
    lines = ["xch_dq dq dram_dq channel", "xch_ckp rck_p dram_ck_p channel",
             "xch_ckn rck_n dram_ck_n channel",
             "xdq ckin_p ckin_n wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 oe odt_en rst_n half",
             "+ dtx0 dtx1 dtx2 dtx3 dtx4 dtx5 dtx6 chop_tx dclk_tx q_duty_tx",
             "+ drx0 drx1 drx2 drx3 drx4 drx5 drx6 chop_rx dclk_rx q_duty_rx",
             "+ " + " ".join(f"pi{k}" for k in range(PI_BITS)) + " q_dll",
             "+ ve0 ve1 ve2 ve3 ve4 ve5 ve6 vo0 vo1 vo2 vo3 vo4 vo5 vo6",
             "+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 ck250 ck125 ck_rx250 ck_rx250_b",
             "+ dq rck_p rck_n vdd vddq 0 dq_slice"]
    lines += [f"xrd{bit} rdq{bit} rdqn{bit} ck_rx250 rd{bit} rst_n vdd 0 sg13g2_dfrbp_1" for bit in range(8)]
    return lines


def lane_deck(deck, codes, write_bits, read_bits, first_edge):
    """Write burst, turnaround in an idle gap, read burst; returns the deck and its schedule."""
    check_codes(codes)
    word = 8 * UI
    padded = write_bits + [1] * (-len(write_bits) % 8)
    # the flops hold the idle word from reset, so the first data word goes with the first launch
    words = [padded[i:i + 8] for i in range(0, len(padded), 8)] + [[1] * 8]
    # D inputs change half a word clock after a rising edge, so each flop sees a quiet edge
    launch = [first_edge + (k + 0.5) * word for k in range(len(words))]
    # a word reaches the DRAM pin 9.3 ns after its launch at typical and 9.2 ns at slow
    write_end = launch[-2] + word + WRITE_TAIL
    read_start = write_end + TURNAROUND
    stop = read_start + len(read_bits) * UI + READ_TAIL
    schedule = {"launch": launch, "write_end": write_end, "read_start": read_start, "stop": stop}

    lines = deck.head("nowdq lane: PRBS7 write burst, turnaround, read burst")
    lines += deck.bench_clock(PERIOD, BENCH_DUTY) + deck.reset() + code_sources(deck, codes)

    # WORDS IN
    for bit in range(8):
        points, level = [(0, deck.vdd)], 1
        for time_k, word_k in zip(launch, words):
            if word_k[bit] != level:
                points += [(time_k, deck.vdd * level), (time_k + EDGE, deck.vdd * word_k[bit])]
                level = word_k[bit]
        lines += deck.pwl(f"wdin{bit}", points)
        lines.append(f"xwd{bit} wd{bit} wdn{bit} ck250 wdin{bit} rst_n vdd 0 sg13g2_dfrbp_1")

    # TURNAROUND
    # The line always keeps a DC path: the DRAM terminates from the start, so the operating
    # point never holds a floating line when reset leaves the driver off, and the controller's
    # termination, which takes about a nanosecond to turn on, comes on before the DRAM's goes off.
    turn = write_end
    lines += deck.pwl("oe", [(0, deck.vdd), (turn, deck.vdd), (turn + EDGE, 0)])
    lines += deck.pwl("odt_en", [(0, 0), (turn + ODT_ON, 0), (turn + ODT_ON + EDGE, deck.vdd)])
    lines += dram.dram_end(read_bits, UI, read_start, read_windows=[(turn + DRIVE_ON, stop + 1e-9)],
                           write_windows=[(0, turn + TERMINATION_OFF)], pin="dram_dq",
                           clock_pins=("dram_ck_p", "dram_ck_n")).splitlines()
    return lines + slice_lines(), schedule


def read_deck(deck, codes, read_bits):
    """The read burst alone: termination on, driver off, the write clock held still."""
    check_codes(codes)
    read_start = READ_SETTLE
    stop = read_start + channel.delay() + len(read_bits) * UI + READ_END
    schedule = {"read_start": read_start, "stop": stop}
    lines = deck.head("nowdq lane: read burst alone")
    lines += ["vckp sckp 0 1.3", "vckn sckn 0 0.5", "rckp sckp ckin_p 50", "rckn sckn ckin_n 50"]
    lines += deck.reset() + code_sources(deck, codes)
    lines += [f"vwd{bit} wd{bit} 0 {deck.vdd}" for bit in range(8)]
    lines += deck.level("oe", 0) + deck.level("odt_en", 1)
    lines += dram.dram_end(read_bits, UI, read_start, read_windows=[(0.5e-9, stop + 1e-9)], write_windows=(),
                           pin="dram_dq", clock_pins=("dram_ck_p", "dram_ck_n")).splitlines()
    return lines + slice_lines(), schedule


# FIGURES
def slicer_samples(wave, clock, pad, start, bits, vdd, aperture=0.0):
    """Pad voltage at each decision instant of a slicer in a burst, with the bit sent there.

    The decision instant is the slicer clock's rising 50 % crossing plus the aperture. A bit's
    index comes from its arrival time through the channel, and the labelling is then shifted
    by up to two bits to the offset that the samples themselves agree with best.
    """
    t = wave["time"]
    edges, _ = measure.crossings(t, wave[clock], vdd / 2)
    edges = edges + aperture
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


def read_words(wave, vdd, start, stop):
    """Bits from the first RTL flip-flops, one word per 250 MHz cycle, rd0 first.

    The flip-flops take rd on the rising edge of ck_rx250, and each word is read WORD_SAMPLE later.
    """
    t = wave["time"]
    edges, _ = measure.crossings(t, wave["v(ck_rx250)"], vdd / 2)
    edges = edges[(edges > start) & (edges < stop - WORD_SAMPLE)]
    bits = []
    for edge in edges:
        for k in range(8):
            bits.append(int(measure.sample(t, wave[f"v(rdq{k})"], [edge + WORD_SAMPLE])[0] > vdd / 2))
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


def sample_phase(instants, pad_edges):
    """Mean decision instant after the nearest pad clock edge, wrapped into half a UI each side, s."""
    pad_edges = np.sort(np.asarray(pad_edges, dtype=float))
    if pad_edges.size < 2 or len(instants) == 0:
        raise SimulationError("no pad clock edges or decision instants for the sampling phase")
    nearest = pad_edges[np.argmin(abs(pad_edges[None, :] - np.asarray(instants)[:, None]), axis=1)]
    offsets = np.asarray(instants) - nearest
    return float(np.mean(offsets))


def write_threshold(values):
    """Mid-point of the high and low levels of a burst, each the median of its side."""
    middle = (values.max() + values.min()) / 2
    high, low = values[values > middle], values[values < middle]
    if not len(high) or not len(low):
        raise SimulationError("write burst at the pad holds one level only")
    return float((np.median(high) + np.median(low)) / 2)


def read_figures(wave, read_start, vdd, read_bits, aperture, pi):
    """Eyes at the slicers' decision instants, sampling phase, receive spacing and pad to sclk."""
    t = wave["time"]
    read_first = read_start + channel.delay()
    burst_end = read_first + len(read_bits) * UI
    pad_clock = wave["v(rck_p)"] - wave["v(rck_n)"]
    pad_edges = np.sort(np.concatenate(measure.crossings(t, pad_clock, 0.0)))
    slicers = {}
    for name, clock, vref in (("even", "v(xdq.sclk)", "v(xdq.vref_e)"), ("odd", "v(xdq.sclk_b)", "v(xdq.vref_o)")):
        instants, values, sent, index = slicer_samples(wave, clock, "v(dq)", read_start, read_bits, vdd, aperture)
        threshold = float(np.mean(measure.sample(t, wave[vref], instants)))
        # every bit of the burst, sampled at this slicer's phase
        first = instants[0] - index[0] * UI
        eye = measure.eye(t, wave["v(dq)"], UI, first, read_bits, threshold)
        slicers[name] = {"height": values[sent == 1].min() - values[sent == 0].max(),
                         "width": eye.width_ui,
                         "phase": sample_phase(instants, pad_edges)}
    try:
        worst_spacing, mean_spacing = measure.spacing_error(t, wave["v(xdq.sclk)"], wave["v(xdq.sclk_b)"],
                                                            vdd / 2, read_first, burst_end, PERIOD)
    except ValueError as exc:
        raise SimulationError(f"receive spacing: {exc}") from exc
    delay, parts = pad_to_sclk(wave, pi, vdd, read_first, burst_end - UI)
    figures = {
        "read_eye_height_mv": 1e3 * min(s["height"] for s in slicers.values()),
        "read_eye_width_ui": min(s["width"] for s in slicers.values()),
        "read_eye_height_even_mv": 1e3 * slicers["even"]["height"],
        "read_eye_height_odd_mv": 1e3 * slicers["odd"]["height"],
        "read_eye_width_even_ui": slicers["even"]["width"],
        "read_eye_width_odd_ui": slicers["odd"]["width"],
        "sample_phase_even_ps": 1e12 * slicers["even"]["phase"],
        "sample_phase_odd_ps": 1e12 * slicers["odd"]["phase"],
        "rx_spacing_error_ps": 1e12 * worst_spacing,
        "rx_spacing_mean_ps": 1e12 * mean_spacing,
        "pad_to_sclk_ps": 1e12 * delay,
    }
    for name, part in parts.items():
        figures[f"clock_{name}_ps"] = 1e12 * part
    return figures


def lane_figures(wave, when, vdd, vddq, write_bits, read_bits, aperture, pi):
    """Bits compared, eyes, energy and timing from the lane's own waveforms."""
    t = wave["time"]

    # WRITE
    count = int((when["write_end"] - when["launch"][0]) / UI)
    written = dram.sample_write(t, wave["v(dram_dq)"], when["launch"][0], count, UI)
    write = measure.align_and_compare(write_bits, written.bits, max_lag=len(written.bits) - BURST)
    # the sampler sits mid-eye, so bit 0 starts half a UI before its sample
    write_first = written.times[write.lag] - UI / 2
    write_eye = measure.eye(t, wave["v(dram_dq)"], UI, written.times[write.lag], write_bits, written.vref)

    # WRITE EVEN/ODD AT THE PAD
    pad_first = write_first - channel.delay()
    inside = (t > pad_first - UI / 2) & (t < pad_first + (BURST - 0.5) * UI)
    pad_write = wave["v(dq)"][inside]
    even_odd = measure.even_odd_ps(t[inside], pad_write, UI, pad_first, write_threshold(pad_write))

    # READ
    read_out = read_words(wave, vdd, when["read_start"], when["stop"])
    read = measure.align_and_compare(read_bits, read_out, max_lag=len(read_out) - BURST)
    read_first = when["read_start"] + channel.delay()
    burst_end = read_first + BURST * UI
    timing = read_figures(wave, when["read_start"], vdd, read_bits, aperture, pi)

    # ENERGY
    power = -(vdd * wave["i(vvdd)"] + vddq * wave["i(vvddq)"])
    write_energy = measure.energy_pj_per_bit(t, power, pad_first, pad_first + BURST * UI, BURST)
    read_energy = measure.energy_pj_per_bit(t, power, read_first, burst_end, BURST)

    # CAPTURE AT THE FIRST DEMUX2
    margins = [capture_margin(wave, stream, "v(xdq.xrx.ck_rx500)", vdd, read_first, burst_end)
               for stream in ("v(xdq.xrx.se_r)", "v(xdq.xrx.so)")]

    return {
        "bit_errors": write.errors + read.errors,
        "bits_checked": write.bits_checked + read.bits_checked,
        "write_errors": write.errors,
        "read_errors": read.errors,
        **{key: timing[key] for key in ("read_eye_height_mv", "read_eye_width_ui", "read_eye_height_even_mv",
                                        "read_eye_height_odd_mv", "read_eye_width_even_ui", "read_eye_width_odd_ui",
                                        "sample_phase_even_ps", "sample_phase_odd_ps")},
        "write_eye_height_mv": 1e3 * write_eye.height_v,
        "write_eye_width_ui": write_eye.width_ui,
        "write_even_odd_ps": even_odd,
        "write_energy_pj": write_energy,
        "read_energy_pj": read_energy,
        "capture_margin_even_ps": 1e12 * margins[0],
        "capture_margin_odd_ps": 1e12 * margins[1],
        **{key: value for key, value in timing.items() if key.startswith(("rx_", "pad_", "clock_"))},
    }


# RUN
def run_lane(deck, codes, *, aperture, reltol=TIMING_RELTOL, step=TIMING_STEP):
    """The whole lane at the given codes; aperture is the slicer's decision instant after its clock, s."""
    check_codes(codes)
    started = time.process_time() + cpu_seconds()
    started_cpu = deck.cpu
    bits = measure.prbs7(2 * BURST)
    write_bits, read_bits = bits[:BURST], bits[BURST:]

    first_edge = first_word_edge(deck, codes)
    progress(f"transmit clock run done, {deck.last_cpu:.0f} s", started)
    lines, when = lane_deck(deck, codes, write_bits, read_bits, first_edge)
    (deck.folder / "schedule.json").write_text(json.dumps({**when, "aperture": aperture, "pi": codes.pi}))
    progress("deck written, transient started", started)
    wave = deck.simulate("lane", lines, when["stop"], PROBES + CLOCK_PROBES, step=step,
                         solver=f".option klu reltol={reltol:g}", maximum=step, save=True, timeout=TIMEOUT)
    points = len(wave["time"])
    progress(f"transient done, {deck.last_cpu:.0f} s for {points} time points", started)
    figures = lane_figures(wave, when, deck.vdd, deck.vddq, write_bits, read_bits, aperture, codes.pi)
    progress("figures", started)
    figures["lane_cpu_s"] = deck.cpu - started_cpu
    figures["lane_time_points"] = points
    return figures


def run_read(deck, codes, *, aperture, reltol=TIMING_RELTOL, step=TIMING_STEP, name="read"):
    """The read burst alone at one solver setting; its figures, record and schedule."""
    bits = measure.prbs7(2 * BURST)[BURST:BURST + READ_BITS]
    lines, when = read_deck(deck, codes, bits)
    wave = deck.simulate(name, lines, when["stop"], PROBES + CLOCK_PROBES, step=step,
                         solver=f".option klu reltol={reltol:g}", maximum=step, save=True, timeout=TIMEOUT)
    figures = read_figures(wave, when["read_start"], deck.vdd, bits, aperture, codes.pi)
    figures["read_cpu_s"] = deck.last_cpu
    figures["read_time_points"] = len(wave["time"])
    return figures, wave, when


# SOLVER CHECK
def timing_events(wave, when, vdd):
    """Instants that the solver check compares, by name, over the read burst."""
    t = wave["time"]
    start = when["read_start"] + channel.delay()
    stop = start + READ_BITS * UI
    events = {}
    for name, node in (("sclk rising", "v(xdq.sclk)"), ("sclk_b rising", "v(xdq.sclk_b)")):
        rising, _ = measure.crossings(t, wave[node], vdd / 2)
        events[name] = rising[(rising > start) & (rising < stop)]
    for name, node in (("even slicer output", "v(xdq.xrx.se)"), ("odd slicer output", "v(xdq.xrx.so)")):
        events[name] = np.sort(np.concatenate(measure.crossings(t, wave[node], vdd / 2)))
        events[name] = events[name][(events[name] > start) & (events[name] < stop + UI)]
    events["receive spacing"] = measure.spacings(t, wave["v(xdq.sclk)"], wave["v(xdq.sclk_b)"], vdd / 2,
                                                 start, stop - UI, PERIOD)
    return events


def event_moves(events, halved):
    """Largest move of each figure between two records, s; a figure whose count differs fails."""
    moves = {}
    for name, values in events.items():
        other = halved[name]
        if len(values) != len(other) or len(values) == 0:
            raise SimulationError(f"{name}: {len(values)} events at the setting, {len(other)} at half of it")
        moves[name] = float(np.max(abs(np.asarray(values) - np.asarray(other))))
    return moves


def solver_case(folder, corner, codes, aperture, reltol, step, netlist=None):
    deck = Deck(folder, corner, netlist=netlist)
    figures, wave, when = run_read(deck, codes, aperture=aperture, reltol=reltol, step=step)
    return figures, timing_events(wave, when, deck.vdd)


def solver_check(folder, corner, codes, aperture, reltol=TIMING_RELTOL, step=TIMING_STEP, netlist=None):
    """The read burst at a setting and at half its tolerance and step, run side by side."""
    settings = [(reltol, step), (reltol / 2, step / 2)]
    with concurrent.futures.ProcessPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(solver_case, Path(folder) / f"reltol{r:g}-step{s * 1e12:g}ps", corner, codes,
                            aperture, r, s, netlist) for r, s in settings]
        results = [job.result() for job in jobs]
    (figures, events), (halved_figures, halved_events) = results
    moves = event_moves(events, halved_events)
    moves["pad to sclk"] = abs(figures["pad_to_sclk_ps"] - halved_figures["pad_to_sclk_ps"]) * 1e-12
    return settings, [figures, halved_figures], moves


def solver_page(corner, codes, aperture, settings, figures, moves, command):
    passed = all(move < SOLVER_LIMIT for move in moves.values())
    lines = [f"Generated by `{command}` (nowdq/lane.py). Edit the generator, not this page.", "",
             "# Solver setting of the lane's timing", "",
             "The lane's timing figures count only at a solver setting where halving the tolerance and "
             "the maximum time step moves them by less than 2 ps. We check that on the lane's read burst "
             f"alone ({READ_BITS} bits of the lane's PRBS7 read burst after {READ_SETTLE * 1e9:g} ns of "
             "read clock): the DRAM bench through the channel into the slice, termination on, the driver "
             "off and the write clock held still, so only the read side switches. Both runs are ngspice "
             "on the schematic netlists of the leaf cells with the kit's models, under KLU.", "",
             "The lane takes each slicer's decision instant as its clock's 50 % crossing plus the "
             "aperture, so those instants move exactly as the sclk and sclk_b edges do. The slicers' own "
             "outputs (the strongarm's latched decision at vdd / 2) are compared as well; they change "
             "only where the bit does.", "",
             f"Corner {corner}; codes {', '.join(f'{k} {v}' for k, v in codes.figures().items())}; "
             f"slicer decision {aperture * 1e12:.1f} ps after its clock's 50 % crossing.", "",
             "| Setting | reltol | maximum step | time points | CPU s |", "|---|---|---|---|---|"]
    for name, (r, s), record in zip(("setting", "half"), settings, figures):
        lines.append(f"| {name} | {r:g} | {s * 1e12:g} ps | {record['read_time_points']} "
                     f"| {record['read_cpu_s']:.0f} |")
    lines += ["", "| Figure over the burst | largest move | limit |", "|---|---|---|"]
    for name, move in moves.items():
        lines.append(f"| {name} | {move * 1e12:.2f} ps | {'under' if move < SOLVER_LIMIT else '**over**'} 2 ps |")
    lines += ["", "| Figure | at the setting | at half of it |", "|---|---|---|"]
    for key in ("pad_to_sclk_ps", "rx_spacing_error_ps", "rx_spacing_mean_ps", "sample_phase_even_ps",
                "sample_phase_odd_ps", "read_eye_height_mv", "read_eye_width_ui"):
        lines.append(f"| {key} | {figures[0][key]:.2f} | {figures[1][key]:.2f} |")
    verdict = ("Every figure moved by less than 2 ps, so the setting resolves the lane's timing."
               if passed else "At least one figure moved by 2 ps or more, so the setting does not resolve "
                              "the lane's timing.")
    lines += ["", verdict, ""]
    return "\n".join(lines), passed


# CODE STEPS
STEPPED = ("dcc_tx", "dcc_rx", "pi", "vref_even", "vref_odd")
STEP_FIGURES = ("bit_errors", "read_eye_height_mv", "read_eye_width_ui", "sample_phase_even_ps",
                "sample_phase_odd_ps", "rx_spacing_error_ps", "pad_to_sclk_ps", "write_even_odd_ps",
                "write_eye_height_mv", "write_eye_width_ui", "capture_margin_even_ps", "capture_margin_odd_ps",
                "lane_cpu_s")


def stepped_codes(codes):
    """The codes, then each code one step either side; pi wraps, a code at a bus end is left out there."""
    cases = [("trained", codes)]
    widths = {"dcc_tx": DCC_BITS, "dcc_rx": DCC_BITS, "pi": PI_BITS, "vref_even": VREF_BITS, "vref_odd": VREF_BITS}
    for name in STEPPED:
        for step in (-1, 1):
            value = getattr(codes, name) + step
            if name == "pi":
                value %= 2 ** PI_BITS
            elif not 0 <= value < 2 ** widths[name]:
                continue
            cases.append((f"{name} {step:+d}", Codes(**{**codes.__dict__, name: value})))
    return cases


def code_case(folder, corner, codes, aperture, netlist=None):
    try:
        deck = Deck(folder, corner, netlist=netlist)
        return run_lane(deck, codes, aperture=aperture), None
    except (SimulationError, ValueError) as exc:
        return None, str(exc)


def code_steps(folder, corner, codes, aperture, jobs=2, netlist=None):
    cases = stepped_codes(codes)
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(code_case, Path(folder) / name.replace(" ", "").replace("+", "plus")
                               .replace("-", "minus"), corner, case, aperture, netlist) for name, case in cases]
        return [(name, case, *future.result()) for (name, case), future in zip(cases, futures)]


def codes_page(corner, aperture, results, command):
    lines = [f"Generated by `{command}` (nowdq/lane.py). Edit the generator, not this page.", "",
             "# Lane at the trained codes and one step either side", "",
             "Each row is one whole lane (60-bit PRBS7 write burst, turnaround, 60-bit read burst through "
             "pads and channel) in ngspice on the transistor netlists with the kit's models, at the trained "
             "codes or with one code moved by one step. The drawn blocks are simulated as the run's netlists "
             "give them (see the command).", "",
             f"Corner {corner}; slicer decision {aperture * 1e12:.1f} ps after its clock's 50 % crossing.", "",
             "| Case | dcc_tx | dcc_rx | pi | vref_even | vref_odd | " + " | ".join(STEP_FIGURES) + " |",
             "|---|---|---|---|---|---|" + "---|" * len(STEP_FIGURES)]
    failed = []
    for name, codes, figures, error in results:
        row = f"| {name} | {codes.dcc_tx} | {codes.dcc_rx} | {codes.pi} | {codes.vref_even} | {codes.vref_odd} | "
        if figures is None:
            failed.append((name, error))
            row += " | ".join(["failed"] * len(STEP_FIGURES)) + " |"
        else:
            row += " | ".join(f"{figures[key]:.4g}" for key in STEP_FIGURES) + " |"
        lines.append(row)
    lines.append("")
    for name, error in failed:
        lines.append(f"- {name} failed: {error}")
    if failed:
        lines.append("")
    return "\n".join(lines), not failed


LANE_PAGE_FIGURES = [
    ("bit_errors", "PRBS7 bit errors, write and read", "bits"),
    ("bits_checked", "bits compared", "bits"),
    ("read_eye_height_even_mv", "read eye height, even slicer, at its decision instant", "mV"),
    ("read_eye_height_odd_mv", "read eye height, odd slicer, at its decision instant", "mV"),
    ("read_eye_width_even_ui", "read eye width, even slicer's reference", "UI"),
    ("read_eye_width_odd_ui", "read eye width, odd slicer's reference", "UI"),
    ("sample_phase_even_ps", "even decision instant after the nearest pad clock edge", "ps"),
    ("sample_phase_odd_ps", "odd decision instant after the nearest pad clock edge", "ps"),
    ("rx_spacing_error_ps", "receive spacing error, worst over the read burst", "ps"),
    ("rx_spacing_mean_ps", "receive spacing error, mean over the read burst", "ps"),
    ("pad_to_sclk_ps", "pad to sclk", "ps"),
    ("clock_buffer_ps", "pad to the cml_buf output", "ps"),
    ("clock_quadrature_ps", "cml_buf output to I rising", "ps"),
    ("clock_interpolator_ps", "I rising to the interpolator output", "ps"),
    ("clock_dcc_ps", "interpolator output to the cml_dcc output", "ps"),
    ("clock_converter_ps", "cml_dcc output to the converter output", "ps"),
    ("clock_driver_ps", "converter output to sclk", "ps"),
    ("capture_margin_even_ps", "capture margin of the even stream at the first demux2", "ps"),
    ("capture_margin_odd_ps", "capture margin of the odd stream at the first demux2", "ps"),
    ("write_eye_height_mv", "write eye height at the DRAM pin", "mV"),
    ("write_eye_width_ui", "write eye width at the DRAM pin", "UI"),
    ("write_even_odd_ps", "write even/odd at the pad", "ps"),
    ("write_energy_pj", "write energy, controller supplies", "pJ/bit"),
    ("read_energy_pj", "read energy, termination included", "pJ/bit"),
    ("lane_time_points", "time points of the whole-lane transient", ""),
    ("lane_cpu_s", "CPU of the lane's ngspice runs", "s"),
]


def lane_page(corner, codes, aperture, figures, reltol, step, command, netlist):
    if netlist:
        names = re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.M | re.I)
        drawn = f"{', '.join(names)} from {netlist}, every other cell from its schematic"
    else:
        drawn = "none, every cell from its schematic"
    lines = [f"Generated by `{command}` (nowdq/lane.py). Edit the generator, not this page.", "",
             f"# Whole lane at {corner}", "",
             "One whole lane (60-bit PRBS7 write burst, turnaround, 60-bit read burst through pads and "
             "channel) in ngspice with the kit's models, outside sign-off, at the codes below rather than "
             "at codes from training. Extracted layouts: " + drawn + ".", "",
             f"Codes {', '.join(f'{k} {v}' for k, v in codes.figures().items())}; slicer decision "
             f"{aperture * 1e12:.1f} ps after its clock's 50 % crossing; solver reltol {reltol:g}, maximum "
             f"step {step * 1e12:g} ps.", "",
             "| Figure | Value | Unit |", "|---|---|---|"]
    for key, label, unit in LANE_PAGE_FIGURES:
        value = figures[key]
        shown = f"{value:.0f}" if abs(value) >= 1000 else f"{value:.4g}"
        lines.append(f"| {label} (`{key}`) | {shown} | {unit} |")
    return "\n".join(lines + [""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    parser.add_argument("--folder")
    parser.add_argument("--codes", required=True, help="dcc_tx=N,dcc_rx=N,pi=N,vref_even=N,vref_odd=N")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--aperture-ps", type=float, help="slicer decision instant after its clock edge")
    source.add_argument("--characterisation", help="JSON record whose slicer aperture is used")
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--read-only", action="store_true", help="the read burst alone, a short run")
    mode.add_argument("--solver-check", metavar="PAGE", help="the read burst at the timing setting and at half of it")
    mode.add_argument("--code-steps", metavar="PAGE", help="whole lanes at the codes and one step either side")
    parser.add_argument("--reltol", type=float, default=TIMING_RELTOL)
    parser.add_argument("--step-ps", type=float, default=TIMING_STEP * 1e12, help="maximum time step")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time for --code-steps")
    parser.add_argument("--netlist", help="cells from this netlist (extracted layouts), the rest from schematics")
    parser.add_argument("--record", metavar="PAGE", help="a page of the whole lane's figures")
    args = parser.parse_args(argv)
    try:
        codes = Codes.parse(args.codes)
        check_codes(codes)
    except ValueError as exc:
        parser.error(str(exc))
    if args.characterisation:
        from nowdq.characterise import Characterisation

        aperture = Characterisation.from_json(args.characterisation).slicer.aperture
    else:
        aperture = args.aperture_ps * 1e-12
    step = args.step_ps * 1e-12
    label = "solver" if args.solver_check else "codes" if args.code_steps else "read" if args.read_only else None
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run" / (
        f"lane-{label + '-' if label else ''}{args.corner}"))
    command = "python3 -m nowdq.lane " + " ".join(argv if argv is not None else sys.argv[1:])

    started = time.process_time()
    try:
        if args.solver_check:
            settings, figures, moves = solver_check(folder, args.corner, codes, aperture, args.reltol, step,
                                                    args.netlist)
            page, passed = solver_page(args.corner, codes, aperture, settings, figures, moves, command)
            Path(args.solver_check).write_text(page)
            print(page)
            return 0 if passed else 1
        if args.code_steps:
            results = code_steps(folder, args.corner, codes, aperture, args.jobs, args.netlist)
            page, passed = codes_page(args.corner, aperture, results, command)
            Path(args.code_steps).write_text(page)
            print(page)
            return 0 if passed else 1
        deck = Deck(folder, args.corner, netlist=args.netlist)
        if args.read_only:
            figures, _, _ = run_read(deck, codes, aperture=aperture, reltol=args.reltol, step=step)
        else:
            figures = run_lane(deck, codes, aperture=aperture, reltol=args.reltol, step=step)
            if args.record:
                Path(args.record).write_text(lane_page(args.corner, codes, aperture, figures, args.reltol, step,
                                                       command, args.netlist))
    except (SimulationError, ValueError) as exc:
        print(f"lane failed: {exc}", file=sys.stderr)
        return 1
    for key, value in {**figures, **codes.figures()}.items():
        print(f"{key} = {value:.6g}")
    print(f"lane: {deck.runs} ngspice runs, {deck.cpu:.0f} s CPU in ngspice, "
          f"{time.process_time() - started:.0f} s in Python", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
