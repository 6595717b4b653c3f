"""Whole lane on transistors with codes from training: PRBS7 write burst, turnaround, read burst."""

import argparse
import json
import os
import sys
import time

import numpy as np

from nowdq import channel, dram, measure
from nowdq.characterise import Characterisation
from nowdq.codes import DCC_BITS, DLL_BITS, VREF_BITS, Codes
from nowdq.decks import EDGE, PERIOD, T_RESET, UI, Deck, cpu_seconds
from nowdq.spice import ROOT, SimulationError

BURST = 60
BENCH_DUTY = 0.52  # high time of ckin_p, a 2 % duty error for the transmit duty loop to correct

# SCHEDULE
WRITE_TAIL = 9.5e-9  # last word's launch plus a word to oe off, 2.2 ns after its last bit at the DRAM pin
TURNAROUND = 3e-9  # oe off to the first read bit at the DRAM pin
READ_TAIL = 9.5e-9  # end of the read burst at the DRAM pin to the end of the run, 0.8 ns spare at slow
WORD_SAMPLE = 1e-9  # after the ck_rx250 edge that loads a read word

PROBES = ["v(dq)", "v(dram_dq)", "v(rck_p)", "v(rck_n)", "v(xdq.sclk)", "v(xdq.sclk_b)",
          "v(xdq.xrx.se_r)", "v(xdq.xrx.so)", "v(xdq.xrx.ck_rx500)", "v(ck_rx250)",
          "v(xdq.vref_e)", "v(xdq.vref_o)", "i(vvdd)", "i(vvddq)"] + [f"v(rdq{k})" for k in range(8)]

DELAY_LINE = "xdq.xrx.xck.xdl"
CHAIN_TAP = 4  # inverters between probed nodes of the delay line, well under a UI at slow


def progress(message, started):
    print(f"lane: {message} ({cpu_seconds() + time.process_time() - started:.0f} CPU s so far)",
          file=sys.stderr, flush=True)


# DECK
def check_codes(codes):
    """Every code within its bus, before any run is spent."""
    widths = {"dcc_tx": DCC_BITS, "dcc_rx": DCC_BITS, "dll_coarse": DLL_BITS, "dll_fine": DLL_BITS,
              "vref_even": VREF_BITS, "vref_odd": VREF_BITS}
    for name, bits in widths.items():
        value = getattr(codes, name)
        if not 0 <= value < 2 ** bits:
            raise ValueError(f"{name} = {value} does not fit {bits} bits")


def first_word_edge(deck, codes):
    """First rising edge of ck250 after reset, from the transmit path alone under the lane's clock."""
    wave = deck.tx_wave(codes.dcc_tx, PERIOD, BENCH_DUTY, stop=T_RESET + 6.5e-9, probes=("v(ck250)",))
    rising, _ = measure.crossings(wave["time"], wave["v(ck250)"], deck.vdd / 2)
    if len(rising) < 2:
        raise SimulationError("no 250 MHz clock edges from the transmit path")
    return float(rising[0])


def clock_path_nodes(coarse):
    """Nodes of the read clock path from the converter to sclk, no two further apart than a few gates.

    A delay is only matched edge to edge when it is shorter than a UI, so each delay-line
    chain in use is probed every few inverters.
    """
    nodes = ["xdq.xrx.xck.cko", f"{DELAY_LINE}.link0"]
    for bit in range(DLL_BITS):
        if (coarse >> bit) & 1:
            length = 2 ** (bit + 1)
            nodes += [f"{DELAY_LINE}.chain{bit}[{k}]" for k in range(CHAIN_TAP, length + 1, CHAIN_TAP)]
        nodes.append(f"{DELAY_LINE}.link{bit + 1}")
    return nodes + ["xdq.sclk"]


def lane_deck(deck, codes, write_bits, read_bits, first_edge):
    """Write burst, turnaround in an idle gap, read burst; returns the deck and its schedule."""
    word = 8 * UI
    padded = write_bits + [1] * (-len(write_bits) % 8)
    words = [[1] * 8] + [padded[i:i + 8] for i in range(0, len(padded), 8)] + [[1] * 8]
    # D inputs change half a word clock after a rising edge, so each flop sees a quiet edge
    launch = [first_edge + (k + 0.5) * word for k in range(len(words))]
    # a word reaches the DRAM pin 9.3 ns after its launch at typical and 9.2 ns at slow
    write_end = launch[-2] + word + WRITE_TAIL
    read_start = write_end + TURNAROUND
    stop = read_start + len(read_bits) * UI + READ_TAIL
    schedule = {"launch": launch, "write_end": write_end, "read_start": read_start, "stop": stop}

    lines = deck.head("nowdq lane: PRBS7 write burst, turnaround, read burst")
    lines += deck.bench_clock(PERIOD, BENCH_DUTY) + deck.reset()
    lines += deck.bus("dtx", codes.dcc_tx, DCC_BITS) + deck.bus("drx", codes.dcc_rx, DCC_BITS)
    lines += deck.bus("dllc", codes.dll_coarse, DLL_BITS) + deck.bus("dllf", codes.dll_fine, DLL_BITS)
    lines += deck.bus("ve", codes.vref_even, VREF_BITS) + deck.bus("vo", codes.vref_odd, VREF_BITS)
    lines += deck.level("half", 0)
    for name in ("chop_tx", "dclk_tx", "chop_rx", "dclk_rx"):
        lines += deck.level(name, 0)

    # WORDS IN AND OUT
    for bit in range(8):
        points = [(0, deck.vdd * words[0][bit])]
        for k, time_k in enumerate(launch[1:], start=1):
            if words[k][bit] != words[k - 1][bit]:
                points += [(time_k, deck.vdd * words[k - 1][bit]), (time_k + EDGE, deck.vdd * words[k][bit])]
        lines += deck.pwl(f"wdin{bit}", points)
        lines.append(f"xwd{bit} wd{bit} wdn{bit} ck250 wdin{bit} rst_n vdd 0 sg13g2_dfrbp_1")
        lines.append(f"xrd{bit} rdq{bit} rdqn{bit} ck_rx250 rd{bit} rst_n vdd 0 sg13g2_dfrbp_1")

    # TURNAROUND
    turn = write_end
    lines += deck.pwl("oe", [(0, deck.vdd), (turn, deck.vdd), (turn + EDGE, 0)])
    lines += deck.pwl("odt_en", [(0, 0), (turn + 1e-9, 0), (turn + 1e-9 + EDGE, deck.vdd)])
    lines += dram.dram_end(read_bits, UI, read_start, read_windows=[(turn + 2e-9, stop + 1e-9)],
                           write_windows=[(0.2e-9, turn + 1e-9)], pin="dram_dq",
                           clock_pins=("dram_ck_p", "dram_ck_n")).splitlines()

    # SLICE AND CHANNEL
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


def path_delay(wave, pad, nodes, vdd, start, stop):
    """Forwarded clock edge at the pad to the sclk edge it produces, as a sum of short hops, s."""
    t = wave["time"]
    total = measure.hop_delay(t, pad, wave[f"v({nodes[0]})"], start, stop, UI, 0.0, vdd / 2)
    for before, after in zip(nodes[:-1], nodes[1:]):
        total += measure.hop_delay(t, wave[f"v({before})"], wave[f"v({after})"], start, stop, UI,
                                   vdd / 2, vdd / 2)
    return total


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


def lane_figures(wave, when, vdd, vddq, write_bits, read_bits, aperture, clock_nodes):
    """Bits compared, eyes, energy and timing from the lane's own waveforms."""
    t = wave["time"]

    # WRITE
    count = int((when["write_end"] - when["launch"][1]) / UI)
    written = dram.sample_write(t, wave["v(dram_dq)"], when["launch"][1], count, UI)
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

    # READ EYE AT EACH SLICER'S DECISION INSTANT
    read_first = when["read_start"] + channel.delay()
    burst_end = read_first + BURST * UI
    pad_clock = wave["v(rck_p)"] - wave["v(rck_n)"]
    pad_edges = np.sort(np.concatenate(measure.crossings(t, pad_clock, 0.0)))
    slicers = {}
    for name, clock, vref in (("even", "v(xdq.sclk)", "v(xdq.vref_e)"), ("odd", "v(xdq.sclk_b)", "v(xdq.vref_o)")):
        instants, values, sent, index = slicer_samples(wave, clock, "v(dq)", when["read_start"], read_bits,
                                                       vdd, aperture)
        threshold = float(np.mean(measure.sample(t, wave[vref], instants)))
        # every bit of the burst, sampled at this slicer's phase
        first = instants[0] - index[0] * UI
        eye = measure.eye(t, wave["v(dq)"], UI, first, read_bits, threshold)
        slicers[name] = {"height": values[sent == 1].min() - values[sent == 0].max(),
                         "width": eye.width_ui,
                         "phase": sample_phase(instants, pad_edges)}

    # ENERGY
    power = -(vdd * wave["i(vvdd)"] + vddq * wave["i(vvddq)"])
    write_energy = measure.energy_pj_per_bit(t, power, pad_first, pad_first + BURST * UI, BURST)
    read_energy = measure.energy_pj_per_bit(t, power, read_first, burst_end, BURST)

    # TIMING OF THE RECEIVE SIDE
    margins = [capture_margin(wave, stream, "v(xdq.xrx.ck_rx500)", vdd, read_first, burst_end)
               for stream in ("v(xdq.xrx.se_r)", "v(xdq.xrx.so)")]
    worst_spacing, mean_spacing = measure.spacing_error(t, wave["v(xdq.sclk)"], wave["v(xdq.sclk_b)"],
                                                        vdd / 2, read_first, burst_end, PERIOD)
    delay = path_delay(wave, pad_clock, clock_nodes, vdd, read_first, burst_end)

    return {
        "bit_errors": write.errors + read.errors,
        "bits_checked": write.bits_checked + read.bits_checked,
        "write_errors": write.errors,
        "read_errors": read.errors,
        "read_eye_height_mv": 1e3 * min(s["height"] for s in slicers.values()),
        "read_eye_width_ui": min(s["width"] for s in slicers.values()),
        "read_eye_height_even_mv": 1e3 * slicers["even"]["height"],
        "read_eye_height_odd_mv": 1e3 * slicers["odd"]["height"],
        "read_eye_width_even_ui": slicers["even"]["width"],
        "read_eye_width_odd_ui": slicers["odd"]["width"],
        "sample_phase_even_ps": 1e12 * slicers["even"]["phase"],
        "sample_phase_odd_ps": 1e12 * slicers["odd"]["phase"],
        "write_eye_height_mv": 1e3 * write_eye.height_v,
        "write_eye_width_ui": write_eye.width_ui,
        "write_even_odd_ps": even_odd,
        "write_energy_pj": write_energy,
        "read_energy_pj": read_energy,
        "capture_margin_even_ps": 1e12 * margins[0],
        "capture_margin_odd_ps": 1e12 * margins[1],
        "rx_spacing_error_ps": 1e12 * worst_spacing,
        "rx_spacing_mean_ps": 1e12 * mean_spacing,
        "pad_to_sclk_ps": 1e12 * delay,
    }


# RUN
def run_lane(deck, codes, *, aperture):
    """The whole lane at the given codes; aperture is the slicer's decision instant after its clock, s."""
    check_codes(codes)
    started = time.process_time() + cpu_seconds()
    started_cpu = deck.cpu
    bits = measure.prbs7(2 * BURST)
    write_bits, read_bits = bits[:BURST], bits[BURST:]

    first_edge = first_word_edge(deck, codes)
    progress(f"transmit clock run done, {deck.last_cpu:.0f} s", started)
    lines, when = lane_deck(deck, codes, write_bits, read_bits, first_edge)
    nodes = clock_path_nodes(codes.dll_coarse)
    (deck.folder / "schedule.json").write_text(json.dumps({**when, "aperture": aperture}))
    progress("deck written, transient started", started)
    # quoted, because ngspice reads the brackets of a bus node as an index otherwise
    wave = deck.simulate("lane", lines, when["stop"], PROBES + [f'v("{node}")' for node in nodes])
    points = len(wave["time"])
    progress(f"transient done, {deck.last_cpu:.0f} s for {points} time points", started)
    figures = lane_figures(wave, when, deck.vdd, deck.vddq, write_bits, read_bits, aperture, nodes)
    progress("figures", started)
    figures.update(codes.figures())
    figures["lane_cpu_s"] = deck.cpu - started_cpu
    figures["lane_time_points"] = points
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    parser.add_argument("--quick", action="store_true", help="behavioural blocks (never for sign-off)")
    parser.add_argument("--folder")
    parser.add_argument("--codes", required=True, help="dcc_tx=N,dcc_rx=N,dll_coarse=N,dll_fine=N,"
                                                       "vref_even=N,vref_odd=N")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--aperture-ps", type=float, help="slicer decision instant after its clock edge")
    source.add_argument("--characterisation", help="JSON record whose slicer aperture is used")
    args = parser.parse_args(argv)
    try:
        codes = Codes.parse(args.codes)
    except ValueError as exc:
        parser.error(str(exc))
    if args.characterisation:
        aperture = Characterisation.from_json(args.characterisation).slicer.aperture
    else:
        aperture = args.aperture_ps * 1e-12
    folder = args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run" / (
        f"lane-{'quick-' if args.quick else ''}{args.corner}")

    started = time.process_time()
    try:
        deck = Deck(folder, args.corner, quick=args.quick)
        figures = run_lane(deck, codes, aperture=aperture)
    except (SimulationError, ValueError) as exc:
        print(f"lane failed: {exc}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    print(f"lane: {deck.runs} ngspice runs, {deck.cpu:.0f} s CPU in ngspice, "
          f"{time.process_time() - started:.0f} s in Python; {figures['bit_errors']} errors in "
          f"{figures['bits_checked']} bits, read eye {figures['read_eye_height_mv']:.0f} mV "
          f"{figures['read_eye_width_ui']:.2f} UI", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
