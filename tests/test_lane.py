import numpy as np
import pytest

from nowdq import channel, decks, lane, measure
from nowdq.codes import Codes
from nowdq.spice import ROOT, SimulationError

VDD = 1.2
UI = lane.UI


def square(t, period, duty, delay=0.0, low=0.0, high=VDD):
    phase = ((t - delay) % period) / period
    return np.where(phase < duty, high, low)


def nrz(t, bits, start, ui=UI, low=0.48, high=1.2):
    index = np.clip(np.floor((t - start) / ui).astype(int), 0, len(bits) - 1)
    return np.where(np.array(bits)[index] == 1, high, low)


def bare_deck():
    deck = object.__new__(decks.Deck)
    deck.vdd = deck.vddq = VDD
    return deck


# BENCH CLOCK

def pulse_fields(line):
    """low, high, delay, rise, fall, width and period of a PULSE source line."""
    return [float(x) for x in line.split("pulse(")[1].rstrip(")").split()]


@pytest.mark.parametrize("duty", [0.53, 0.47])
def test_bench_clock_high_time_is_the_stated_duty(duty):
    lines = bare_deck().bench_clock(1e-9, duty)
    low, high, delay, rise, fall, width, period = pulse_fields(lines[0])
    assert (low, high, delay, period) == (0.5, 1.3, 0.0, 1e-9)
    # mid-level crossings at rise / 2 and rise + width + fall / 2
    assert (rise + width + fall / 2 - rise / 2) / period == pytest.approx(duty)
    assert pulse_fields(lines[1])[:2] == [1.3, 0.5]
    assert lines[2:] == ["rckp sckp ckin_p 50", "rckn sckn ckin_n 50"]


def test_lane_clock_carries_a_two_percent_duty_error():
    assert lane.BENCH_DUTY == pytest.approx(0.52)


def test_bench_clock_refuses_a_duty_out_of_range():
    with pytest.raises(ValueError):
        bare_deck().bench_clock(1e-9, 0.95)


def test_bus_sets_each_bit_and_refuses_a_code_too_wide():
    lines = bare_deck().bus("ve", 0b101, 3)
    assert [line for line in lines if line.startswith("vve")] == ["vve0 s_ve0 0 1.2", "vve1 s_ve1 0 0.0",
                                                                  "vve2 s_ve2 0 1.2"]
    with pytest.raises(ValueError):
        bare_deck().bus("ve", 8, 3)


# CAPTURE MARGIN

def capture_wave(change_offsets):
    """A 500 MHz clock and a stream changing at the given offsets from each clock edge."""
    t = np.linspace(0, 12e-9, 120001)
    clock = square(t, 2e-9, 0.5, delay=0.5e-9)
    changes = []
    for k, edge in enumerate(np.arange(0.5e-9, 12e-9, 1e-9)):
        changes.append(edge + change_offsets[k % len(change_offsets)])
    level = np.zeros_like(t)
    for change in changes:
        level = np.where(t >= change, 1 - level, level)
    return {"time": t, "v(ck)": clock, "v(d)": VDD * level}


@pytest.mark.parametrize("offsets, expected", [((300e-12, 450e-12), 300e-12), ((450e-12, 300e-12), 300e-12),
                                               ((-200e-12, 400e-12), 200e-12)])
def test_capture_margin_takes_the_nearest_change_in_either_order(offsets, expected):
    wave = capture_wave(offsets)
    margin = lane.capture_margin(wave, "v(d)", "v(ck)", VDD, 1e-9, 11e-9)
    assert margin == pytest.approx(expected, abs=1e-12)


def test_capture_margin_without_changes_fails():
    wave = capture_wave((300e-12,))
    wave["v(d)"] = np.zeros_like(wave["time"])
    with pytest.raises(SimulationError):
        lane.capture_margin(wave, "v(d)", "v(ck)", VDD, 1e-9, 11e-9)


# READ WORDS

def words_wave(words, first_edge=3e-9):
    t = np.linspace(0, first_edge + 4e-9 * (len(words) + 2), 40001)
    wave = {"time": t, "v(ck_rx250)": square(t, 4e-9, 0.5, delay=first_edge)}
    for k in range(8):
        level = np.zeros_like(t)
        for n, word in enumerate(words):
            # each flip-flop output changes 150 ps after its clock edge
            start = first_edge + n * 4e-9 + 150e-12
            level = np.where((t >= start) & (t < start + 4e-9), word[k], level)
        wave[f"v(rdq{k})"] = VDD * level
    return wave


def test_read_words_gives_rd0_first():
    words = [[1, 0, 0, 0, 0, 0, 0, 1], [0, 1, 1, 0, 1, 0, 0, 0], [1, 1, 0, 1, 0, 0, 1, 0]]
    wave = words_wave(words)
    bits = lane.read_words(wave, VDD, 2.5e-9, wave["time"][-1])
    assert bits[:24] == [b for word in words for b in word]


# SLICER SAMPLES

def slicer_wave(bits, start, late=0.0, clock_shift=-0.25 * UI):
    arrival = start + channel.delay()
    t = np.linspace(0, arrival + (len(bits) + 4) * UI, 60001)
    # even slicer clock: rising edges a quarter UI before the centre of even bits
    clock = square(t, 2 * UI, 0.5, delay=arrival + UI / 2 + clock_shift)
    return {"time": t, "v(ck)": clock, "v(pad)": nrz(t, bits, arrival + late)}


def test_slicer_samples_labels_each_edge_with_its_bit():
    bits = [1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 1, 0, 1]
    wave = slicer_wave(bits, 1e-9)
    edges, values, sent, index = lane.slicer_samples(wave, "v(ck)", "v(pad)", 1e-9, bits, VDD)
    assert list(index) == list(range(0, len(bits), 2))
    assert list(sent) == bits[::2]
    assert np.all((values > 0.84) == (sent == 1))


def test_slicer_samples_take_the_decision_instant_after_the_edge():
    bits = [1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 1, 0, 1]
    start = 1e-9
    wave = slicer_wave(bits, start)
    # a ramp on the pad turns the sampling time into a voltage
    wave["v(pad)"] = wave["time"] * 1e8
    edges, values, _, _ = lane.slicer_samples(wave, "v(ck)", "v(pad)", start, bits, VDD, aperture=100e-12)
    plain, _, _, _ = lane.slicer_samples(wave, "v(ck)", "v(pad)", start, bits, VDD)
    assert edges[0] - plain[0] == pytest.approx(100e-12, abs=1e-13)
    assert values[0] == pytest.approx(edges[0] * 1e8, abs=1e-6)


def test_slicer_samples_finds_a_one_bit_shift():
    bits = [1, 0, 0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 0, 1, 1, 0]
    # the pad arrives one bit late, so each edge sees the bit before
    wave = slicer_wave(bits, 1e-9, late=UI)
    _, values, sent, index = lane.slicer_samples(wave, "v(ck)", "v(pad)", 1e-9, bits, VDD)
    assert np.all((values > 0.84) == (sent == 1))
    assert index[0] == 1


def test_slicer_samples_without_clock_fails():
    bits = [1, 0, 1, 0]
    t = np.linspace(0, 5e-9, 1001)
    wave = {"time": t, "v(ck)": np.zeros_like(t), "v(pad)": np.full_like(t, 0.8)}
    with pytest.raises(SimulationError):
        lane.slicer_samples(wave, "v(ck)", "v(pad)", 1e-9, bits, VDD)


# CLOCK PATH

# Delays from the forwarded clock's rising edge at the pad: cml_buf 40 ps, then the quadrature
# network's I output rising 300 ps after cml_buf falls (inverting), Q a quarter period after I,
# the interpolator 320 ps after the quadrature edge that leads its code, then cml_dcc 150 ps,
# the converter 380 ps and sclk 410 ps.
QUADRATURE_RISE = {"i": 840e-12, "q": 1090e-12}


def clock_path_wave(t, first_rise, pi=150, swap=None, base=320e-12):
    """Pad clock and the read clock's nodes at known delays; swap names a pair read backwards."""
    wave = {"v(rck_p)": clock_at(t, first_rise, low=0.7, high=1.1)}
    wave["v(rck_n)"] = 1.8 - wave["v(rck_p)"]
    interpolator = QUADRATURE_RISE["i"] + base + pi * 1e-9 / 256
    delays = {"b": 40e-12, **QUADRATURE_RISE, "p": interpolator, "c": interpolator + 150e-12}
    for node, delay in delays.items():
        positive = clock_at(t, first_rise + delay - 2e-9, low=0.6, high=1.0)
        negative = 1.6 - positive
        if node == swap:
            positive, negative = negative, positive
        wave[f"v({lane.CLOCK}.{node}_p)"], wave[f"v({lane.CLOCK}.{node}_n)"] = positive, negative
    wave[f"v({lane.CLOCK}.cko_b)"] = VDD - clock_at(t, first_rise + delays["c"] + 380e-12 - 2e-9)
    wave["v(xdq.sclk)"] = clock_at(t, first_rise + delays["c"] + 790e-12 - 2e-9)
    return wave


def path_delay(pi, base=320e-12):
    return QUADRATURE_RISE["i"] + base + pi * 1e-9 / 256 + 150e-12 + 790e-12


@pytest.mark.parametrize("pi", [0, 63, 64, 150, 200, 255])
@pytest.mark.parametrize("base", [120e-12, 320e-12])
def test_pad_to_sclk_unwraps_the_interpolator_by_its_code(pi, base):
    t = np.arange(0, 20e-9, 1e-12)
    wave = {"time": t, **clock_path_wave(t, 0.3e-9, pi, base=base)}
    delay, parts = lane.pad_to_sclk(wave, pi, VDD, 5e-9, 15e-9)
    assert delay == pytest.approx(path_delay(pi, base), abs=0.5e-12)
    assert parts["buffer"] == pytest.approx(40e-12, abs=0.5e-12)
    assert parts["quadrature"] == pytest.approx(800e-12, abs=0.5e-12)
    assert parts["interpolator"] == pytest.approx(base + pi * 1e-9 / 256, abs=0.5e-12)
    assert (parts["dcc"], parts["converter"], parts["driver"]) == pytest.approx((150e-12, 380e-12, 410e-12),
                                                                             abs=0.5e-12)


def test_pad_to_sclk_tells_codes_a_turn_apart():
    t = np.arange(0, 20e-9, 1e-12)
    # code 250 lies about a period after code 0, where its edges nearly coincide
    early, _ = lane.pad_to_sclk({"time": t, **clock_path_wave(t, 0.3e-9, 0)}, 0, VDD, 5e-9, 15e-9)
    late, _ = lane.pad_to_sclk({"time": t, **clock_path_wave(t, 0.3e-9, 250)}, 250, VDD, 5e-9, 15e-9)
    assert late - early == pytest.approx(250e-9 / 256, abs=0.5e-12)


@pytest.mark.parametrize("swap", ["c", "i", "q", "p"])
def test_pad_to_sclk_with_a_swapped_pair_fails(swap):
    t = np.arange(0, 20e-9, 1e-12)
    wave = {"time": t, **clock_path_wave(t, 0.3e-9, 150, swap=swap)}
    with pytest.raises(SimulationError, match="other polarity"):
        lane.pad_to_sclk(wave, 150, VDD, 5e-9, 15e-9)


def test_clock_path_follows_the_read_clock_netlist():
    # clkdrv's first input drives sclk through one inverter
    lines = (ROOT / "spice" / "rx_clock.spice").read_text().splitlines()
    driver = next(line.split() for line in lines if line.startswith("xcd "))
    assert driver[1] == lane.CONVERTER and driver[-1] == "clkdrv"
    converter = next(line.split() for line in lines if line.startswith("xcvt "))
    assert converter[1:5] == ["c_p", "c_n", "cko", "cko_b"]


def test_pad_to_sclk_without_a_node_fails():
    t = np.arange(0, 20e-9, 1e-12)
    wave = {"time": t, **clock_path_wave(t, 0.3e-9)}
    del wave[f"v({lane.CLOCK}.q_n)"]
    with pytest.raises(SimulationError, match="q_n"):
        lane.pad_to_sclk(wave, 150, VDD, 5e-9, 15e-9)


def test_pad_to_sclk_refuses_a_code_off_the_bus():
    t = np.arange(0, 20e-9, 1e-12)
    with pytest.raises(ValueError):
        lane.pad_to_sclk({"time": t, **clock_path_wave(t, 0.3e-9)}, 256, VDD, 5e-9, 15e-9)


# SAMPLING PHASE AND THRESHOLD

@pytest.mark.parametrize("offset", [120e-12, -80e-12])
def test_sample_phase_against_the_nearest_pad_edge(offset):
    pad_edges = 1e-9 + UI * np.arange(20)
    instants = pad_edges[2:18:2] + offset
    assert lane.sample_phase(instants, pad_edges) == pytest.approx(offset, abs=1e-15)


def test_sample_phase_without_pad_edges_fails():
    with pytest.raises(SimulationError):
        lane.sample_phase([1e-9], [])


def test_write_threshold_is_the_middle_of_the_levels():
    values = np.array([0.5] * 30 + [1.2] * 70 + [0.85])
    assert lane.write_threshold(values) == pytest.approx(0.85)
    with pytest.raises(SimulationError):
        lane.write_threshold(np.full(10, 1.2))


# LANE DECK

def test_lane_deck_schedule_and_codes():
    bits = measure.prbs7(120)
    codes = Codes(dcc_tx=70, dcc_rx=3, pi=130, vref_even=71, vref_odd=68)
    lines, when = lane.lane_deck(bare_deck(), codes, bits[:60], bits[60:], first_edge=4e-9)
    assert when["launch"][0] == pytest.approx(6e-9) and len(when["launch"]) == 9
    assert when["write_end"] == pytest.approx(when["launch"][-2] + 4e-9 + lane.WRITE_TAIL)
    assert when["read_start"] - when["write_end"] == pytest.approx(lane.TURNAROUND)
    assert when["stop"] == pytest.approx(when["read_start"] + 30e-9 + lane.READ_TAIL)
    levels = {line.split()[0]: line.split()[3] for line in lines if line.startswith("v") and " s_" in line}
    assert [levels[f"vdtx{k}"] for k in range(7)] == ["0.0", "1.2", "1.2", "0.0", "0.0", "0.0", "1.2"]
    assert [levels[f"vpi{k}"] for k in range(8)] == ["0.0", "1.2"] + ["0.0"] * 5 + ["1.2"]
    slice_line = next(k for k, line in enumerate(lines) if line.startswith("xdq "))
    assert lines[slice_line + 3] == "+ pi0 pi1 pi2 pi3 pi4 pi5 pi6 pi7 q_dll"
    low, high, delay, rise, fall, width, period = pulse_fields(next(line for line in lines if line.startswith("vckp")))
    assert (width + rise) / period == pytest.approx(lane.BENCH_DUTY)


def pwl_levels(line):
    values = [float(x) for x in line.split("pwl(")[1].rstrip(")").split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_lane_deck_keeps_a_dc_path_on_the_line_through_the_turnaround():
    bits = measure.prbs7(120)
    lines, when = lane.lane_deck(bare_deck(), Codes(), bits[:60], bits[60:], first_edge=4e-9)
    source = {line.split()[0]: line for line in lines if "pwl(" in line}
    turn = when["write_end"]
    termination = pwl_levels(source["vodt_dq"])
    assert termination[1][0] == 1
    odt_en = pwl_levels(source["vodt_en"])
    odt_on = odt_en[0][np.argmax(odt_en[1] > 0.6)]
    termination_off = termination[0][np.argmax(termination[0] > 0) + 1]
    driver = pwl_levels(source["venable_dq"])
    driver_on = driver[0][np.argmax(driver[1] > 0.5)]
    # the controller's termination needs about a nanosecond after odt_en to conduct fully
    assert turn < odt_on < termination_off - 0.9e-9 < driver_on < when["read_start"]


def test_lane_deck_launches_the_first_data_word_first():
    bits = measure.prbs7(120)
    lines, when = lane.lane_deck(bare_deck(), Codes(), bits[:60], bits[60:], first_edge=4e-9)
    padded = bits[:60] + [1] * 4
    for bit in range(8):
        source = next(line for line in lines if line.startswith(f"vwdin{bit} "))
        values = [float(x) for x in source.split("pwl(")[1].rstrip(")").split()]
        times, levels = np.array(values[0::2]), np.array(values[1::2])
        assert levels[0] == VDD
        sent = [np.interp(launch + 1e-9, times, levels) / VDD for launch in when["launch"]]
        assert sent == [padded[8 * k + bit] for k in range(8)] + [1]


@pytest.mark.parametrize("field, value", [("pi", 256), ("pi", -1), ("dcc_rx", -1), ("vref_even", 128)])
def test_check_codes_refuses_a_code_off_its_bus(field, value):
    lane.check_codes(Codes(pi=255, dcc_rx=0, vref_even=127))
    with pytest.raises(ValueError, match=field):
        lane.check_codes(Codes(**{field: value}))


def test_lane_deck_refuses_a_code_out_of_range():
    bits = measure.prbs7(120)
    with pytest.raises(ValueError):
        lane.lane_deck(bare_deck(), Codes(vref_odd=128), bits[:60], bits[60:], first_edge=4e-9)


# WHOLE-LANE FIGURES ON A SYNTHETIC RECORD

def levels_at(t, boundaries, levels, edge=60e-12):
    """Piecewise-constant levels that change with linear edges centred on the boundaries."""
    times, values = [t[0]], [levels[0]]
    for boundary, before, after in zip(boundaries, levels[:-1], levels[1:]):
        times += [boundary - edge / 2, boundary + edge / 2]
        values += [before, after]
    times.append(t[-1])
    values.append(levels[-1])
    return np.interp(t, times, values)


def clock_at(t, first_rise, period=1e-9, low=0.0, high=VDD, edge=30e-12):
    count = int((t[-1] - first_rise) / (period / 2)) + 2
    boundaries = first_rise + np.arange(-2, count) * period / 2
    levels = [low, high] * (len(boundaries) // 2 + 2)
    return levels_at(t, boundaries, levels[:len(boundaries) + 1], edge)


def synthetic_lane(weak_parity, odd_late=5e-12):
    """A lane record with known answers; the read bits of weak_parity (0 even, 1 odd) have a lower high level."""
    bits = measure.prbs7(120)
    write_bits, read_bits = bits[:60], bits[60:]
    _, when = lane.lane_deck(bare_deck(), Codes(), write_bits, read_bits, first_edge=4e-9)
    t = np.arange(0, when["stop"], 1e-12)
    wave = {"time": t}
    delay = channel.delay()

    # write burst: ideal at the DRAM pin, odd UI boundaries late by odd_late at the pad
    pin_first = when["launch"][0] + 9.3e-9
    sequence = [1] * 4 + write_bits + [1] * 4
    boundaries = pin_first + UI * np.arange(-3, 61)
    wave["v(dram_dq)"] = levels_at(t, boundaries, [0.5 + 0.7 * b for b in sequence])
    pad_boundaries = boundaries - delay + np.where(np.arange(-3, 61) % 2, odd_late, 0.0)
    pad_write = levels_at(t, pad_boundaries, [0.5 + 0.7 * b for b in sequence])

    # read burst at the pad, bits centred between forwarded clock edges
    read_first = when["read_start"] + delay
    high = [1.1 if k % 2 == weak_parity else 1.2 for k in range(60)]
    sequence = [1] * 4 + [0.5 + (high[k] - 0.5) * b for k, b in enumerate(read_bits)] + [1.2] * 4
    pad_read = levels_at(t, read_first + UI * np.arange(-3, 61), [1.2 if v == 1 else v for v in sequence])
    wave["v(dq)"] = np.where(t < when["write_end"] + 1e-9, pad_write, pad_read)

    # forwarded clock at the pad and the read clock path at code 150, 2.94 ns to sclk
    first_rise = read_first + UI / 2 - 20e-9
    wave.update(clock_path_wave(t, first_rise, 150, base=574.1e-12))
    wave["v(xdq.sclk_b)"] = clock_at(t, first_rise + 2.94e-9 + UI + 3e-12)

    # captured words, three spare bits ahead of the burst and one wrong bit
    received = [1, 1, 1] + read_bits + [1] * 20
    received[3 + 17] ^= 1
    words = [received[i:i + 8] for i in range(0, 80, 8)]
    word_clock = when["read_start"] + 1e-9
    wave["v(ck_rx250)"] = clock_at(t, word_clock, period=4e-9)
    for k in range(8):
        wave[f"v(rdq{k})"] = levels_at(t, word_clock + 0.15e-9 + 4e-9 * np.arange(len(words)),
                                       [0.0] + [VDD * word[k] for word in words], edge=30e-12)

    # deserialiser streams, 300 and 450 ps after the edges of ck_rx500
    wave["v(xdq.xrx.ck_rx500)"] = clock_at(t, 3e-9, period=2e-9)
    for node, offset in (("se_r", 300e-12), ("so", 450e-12)):
        changes = 3e-9 + offset + 1e-9 * np.arange(int(t[-1] / 1e-9))
        wave[f"v(xdq.xrx.{node})"] = levels_at(t, changes, [VDD * (k % 2) for k in range(len(changes) + 1)])

    # references and supplies: 18 mW while writing, 30 mW while reading
    wave["v(xdq.vref_e)"] = wave["v(xdq.vref_o)"] = np.full_like(t, 0.85)
    wave["i(vvdd)"] = np.where(t < when["write_end"], -10e-3, -20e-3)
    wave["i(vvddq)"] = np.full_like(t, -5e-3)
    return wave, when, write_bits, read_bits


@pytest.mark.parametrize("weak_parity, odd_late", [(0, 5e-12), (1, -5e-12)])
def test_lane_figures_on_a_record_with_known_answers(weak_parity, odd_late):
    wave, when, write_bits, read_bits = synthetic_lane(weak_parity, odd_late)
    figures = lane.lane_figures(wave, when, VDD, VDD, write_bits, read_bits, 70e-12, 150)
    assert (figures["write_errors"], figures["read_errors"], figures["bits_checked"]) == (0, 1, 120)
    weak, strong = ("even", "odd") if weak_parity == 0 else ("odd", "even")
    assert figures[f"read_eye_height_{weak}_mv"] == pytest.approx(600, abs=1)
    assert figures[f"read_eye_height_{strong}_mv"] == pytest.approx(700, abs=1)
    assert figures["read_eye_height_mv"] == pytest.approx(600, abs=1)
    # the scan reaches half a UI before the instant, which is 10 ps late, and the weaker
    # bits fall through the reference 5 ps early: 0.5 + 235 / 500 UI
    assert figures["read_eye_width_ui"] == pytest.approx(0.97, abs=0.01)
    assert figures["sample_phase_even_ps"] == pytest.approx(10, abs=0.5)
    assert figures["sample_phase_odd_ps"] == pytest.approx(13, abs=0.5)
    assert figures["rx_spacing_error_ps"] == pytest.approx(3, abs=0.5)
    assert figures["rx_spacing_mean_ps"] == pytest.approx(3, abs=0.5)
    assert figures["pad_to_sclk_ps"] == pytest.approx(2940, abs=1)
    assert figures["clock_interpolator_ps"] == pytest.approx(1160, abs=1)
    assert figures["write_even_odd_ps"] == pytest.approx(2e12 * odd_late, abs=0.5)
    assert figures["write_eye_height_mv"] == pytest.approx(700, abs=1)
    assert figures["write_energy_pj"] == pytest.approx(9.0, rel=1e-3)
    assert figures["read_energy_pj"] == pytest.approx(15.0, rel=1e-3)
    assert figures["capture_margin_even_ps"] == pytest.approx(300, abs=1)
    assert figures["capture_margin_odd_ps"] == pytest.approx(450, abs=1)


def test_lane_figures_without_a_clock_path_node_fail():
    wave, when, write_bits, read_bits = synthetic_lane(0)
    del wave[f"v({lane.CLOCK}.c_p)"]
    with pytest.raises(SimulationError):
        lane.lane_figures(wave, when, VDD, VDD, write_bits, read_bits, 70e-12, 150)


# READ BURST ALONE

def test_read_deck_terminates_holds_the_driver_off_and_stills_the_write_clock():
    bits = measure.prbs7(120)[60:92]
    lines, when = lane.read_deck(bare_deck(), Codes(pi=81), bits)
    assert when["read_start"] == lane.READ_SETTLE
    assert when["stop"] == pytest.approx(lane.READ_SETTLE + channel.delay() + 16e-9 + lane.READ_END)
    levels = {line.split()[0]: line.split()[3] for line in lines if line.startswith("v") and " s_" in line}
    assert (levels["voe"], levels["vodt_en"]) == ("0.0", "1.2")
    assert not any("pulse" in line for line in lines if line.startswith(("vckp", "vckn")))
    assert any(line.startswith("xdq ") for line in lines)


# SOLVER CHECK

def test_event_moves_take_the_largest_move_of_each_figure():
    events = {"sclk rising": np.array([1e-9, 2e-9, 3e-9]), "receive spacing": np.array([2e-12, -1e-12])}
    halved = {"sclk rising": np.array([1e-9 + 0.5e-12, 2e-9 - 1.5e-12, 3e-9]),
              "receive spacing": np.array([2e-12, 1e-12])}
    moves = lane.event_moves(events, halved)
    assert moves["sclk rising"] == pytest.approx(1.5e-12)
    assert moves["receive spacing"] == pytest.approx(2e-12)


def test_event_moves_with_an_edge_missing_fail():
    with pytest.raises(SimulationError):
        lane.event_moves({"sclk rising": np.array([1e-9, 2e-9])}, {"sclk rising": np.array([1e-9])})


@pytest.mark.parametrize("move, passed", [(1.2e-12, True), (2.4e-12, False)])
def test_solver_page_passes_only_under_two_ps(move, passed):
    figures = [{"read_time_points": 100, "read_cpu_s": 10.0, "pad_to_sclk_ps": 1700.0, "rx_spacing_error_ps": 3.0,
                "rx_spacing_mean_ps": 1.0, "sample_phase_even_ps": 2.0, "sample_phase_odd_ps": 4.0,
                "read_eye_height_mv": 300.0, "read_eye_width_ui": 0.8}] * 2
    page, ok = lane.solver_page("slow", Codes(), 48e-12, [(5e-4, 15e-12), (2.5e-4, 7.5e-12)], figures,
                                {"sclk rising": 0.3e-12, "receive spacing": move}, "make lane-solver")
    assert ok is passed
    assert ("**over**" in page) is not passed
    assert "| half | 0.00025 | 7.5 ps |" in page


# CODE STEPS

def test_stepped_codes_move_one_code_at_a_time():
    cases = lane.stepped_codes(Codes(dcc_tx=54, dcc_rx=62, pi=255, vref_even=67, vref_odd=0))
    names = [name for name, _ in cases]
    assert names[0] == "trained" and len(cases) == 10
    assert "vref_odd -1" not in names
    codes = dict(cases)
    assert codes["pi +1"].pi == 0 and codes["pi -1"].pi == 254
    assert codes["dcc_rx +1"] == Codes(dcc_tx=54, dcc_rx=63, pi=255, vref_even=67, vref_odd=0)


def test_codes_page_lists_a_failed_lane():
    figures = {key: 1.0 for key in lane.STEP_FIGURES}
    page, ok = lane.codes_page("typical", 33e-12, [("trained", Codes(), figures, None),
                                                   ("pi +1", Codes(pi=1), None, "time step too small")],
                               "make lane-codes")
    assert not ok and "- pi +1 failed: time step too small" in page


# SIMULATION SETTINGS

def test_simulate_keeps_the_maximum_step_and_only_the_probes(tmp_path):
    deck = object.__new__(decks.Deck)
    deck.folder, deck.runs, deck.cpu = tmp_path, 0, 0.0
    (tmp_path / ".spiceinit").write_text("set wr_singlescale\nset wr_vecnames\nset num_threads=1\n")
    lines = ["* rc", "v1 a 0 pulse(0 1 0 10p 10p 1n 2n)", "r1 a b 1k", "c1 b 0 100f"]
    wave = deck.simulate("rc", lines, 2e-9, ["v(b)"], step=50e-12, maximum=5e-12, save=True)
    assert set(wave) == {"time", "v(b)"}
    assert np.max(np.diff(wave["time"])) <= 5e-12 * 1.001
    # the RC time constant of 100 ps, read at one time constant
    assert np.interp(100e-12 + 5e-12, wave["time"], wave["v(b)"]) == pytest.approx(1 - np.exp(-1), abs=0.02)


def test_lane_page_gives_every_figure_and_fails_without_one(tmp_path):
    figures = {key: float(k) for k, (key, _, _) in enumerate(lane.LANE_PAGE_FIGURES)}
    page = lane.lane_page("slow", Codes(pi=65), 48e-12, figures, 5e-4, 15e-12, "python3 -m nowdq.lane", None)
    assert "| pad to sclk (`pad_to_sclk_ps`) | 10 | ps |" in page and "pi_code 65" in page
    assert "Extracted layouts: none" in page
    netlist = tmp_path / "drawn.spice"
    netlist.write_text(".subckt predrv in oe out vdd vss\n.ends\n.SUBCKT cml_pmux a b\n.ends\n")
    page = lane.lane_page("slow", Codes(), 48e-12, figures, 5e-4, 15e-12, "python3 -m nowdq.lane", netlist)
    assert f"Extracted layouts: predrv, cml_pmux from {netlist}" in page
    del figures["pad_to_sclk_ps"]
    with pytest.raises(KeyError):
        lane.lane_page("slow", Codes(), 48e-12, figures, 5e-4, 15e-12, "python3 -m nowdq.lane", None)


# BENCH OUTPUT

def test_training_figures_print_the_logic_check_beside_the_codes():
    from types import SimpleNamespace

    from nowdq import run

    trained = SimpleNamespace(training_us=226.0, codes=Codes(pi=81), prbs_lock=False, read_errors=3)
    figures = run.training_figures(trained)
    assert list(figures)[:2] == ["training_us", "dcc_tx_code"]
    assert (figures["pi_code"], figures["training_prbs_lock"], figures["training_read_errors"]) == (81, 0, 3)
