import numpy as np
import pytest

from nowdq import channel, lane
from nowdq.spice import SimulationError

VDD = 1.2
UI = lane.UI


def square(t, period, duty, delay=0.0, low=0.0, high=VDD):
    phase = ((t - delay) % period) / period
    return np.where(phase < duty, high, low)


def nrz(t, bits, start, ui=UI, low=0.48, high=1.2):
    index = np.clip(np.floor((t - start) / ui).astype(int), 0, len(bits) - 1)
    return np.where(np.array(bits)[index] == 1, high, low)


# TIME-WEIGHTED MEAN

def test_time_mean_weights_uneven_steps():
    # dense points in the high half would bias a plain mean upwards
    t = np.concatenate([np.linspace(0, 0.4e-9, 400, endpoint=False),
                        np.linspace(0.4e-9, 1e-9, 7, endpoint=False), [1e-9 - 1e-14]])
    t = np.concatenate([t + k * 1e-9 for k in range(6)])
    v = square(t, 1e-9, 0.4)
    assert lane.time_mean(t, v, 0.0) == pytest.approx(0.4 * VDD, abs=0.01)
    assert np.mean(v) > 0.9 * VDD


def test_time_mean_needs_a_whole_period():
    t = np.linspace(0, 0.5e-9, 50)
    with pytest.raises(SimulationError):
        lane.time_mean(t, np.ones_like(t), 0.0)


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

def test_slicer_samples_labels_each_edge_with_its_bit():
    bits = [1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 1, 0, 1]
    start = 1e-9
    arrival = start + channel.delay()
    t = np.linspace(0, arrival + (len(bits) + 2) * UI, 60001)
    # even slicer clock: rising edges at the centre of even bits
    clock = square(t, 2 * UI, 0.5, delay=arrival + UI / 2 - 0.25 * UI)
    wave = {"time": t, "v(ck)": clock, "v(pad)": nrz(t, bits, arrival)}
    edges, values, sent, index = lane.slicer_samples(wave, "v(ck)", "v(pad)", start, bits, VDD)
    assert list(index) == list(range(0, len(bits), 2))
    assert list(sent) == bits[::2]
    assert np.all((values > 0.84) == (sent == 1))


def test_slicer_samples_finds_a_one_bit_shift():
    bits = [1, 0, 0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 0, 1, 1, 0]
    start = 1e-9
    arrival = start + channel.delay()
    t = np.linspace(0, arrival + (len(bits) + 4) * UI, 60001)
    clock = square(t, 2 * UI, 0.5, delay=arrival + UI / 2 - 0.25 * UI)
    # the pad arrives one bit late, so each edge sees the bit before
    wave = {"time": t, "v(ck)": clock, "v(pad)": nrz(t, bits, arrival + UI)}
    _, values, sent, index = lane.slicer_samples(wave, "v(ck)", "v(pad)", start, bits, VDD)
    assert np.all((values > 0.84) == (sent == 1))
    assert index[0] == 1


def test_slicer_samples_without_clock_fails():
    bits = [1, 0, 1, 0]
    t = np.linspace(0, 5e-9, 1001)
    wave = {"time": t, "v(ck)": np.zeros_like(t), "v(pad)": np.full_like(t, 0.8)}
    with pytest.raises(SimulationError):
        lane.slicer_samples(wave, "v(ck)", "v(pad)", 1e-9, bits, VDD)


# CODES

def test_code_figures_name_every_code():
    figures = lane.Codes(dcc_tx=70, vref_odd=12).figures()
    assert figures["dcc_tx_code"] == 70 and figures["vref_odd_code"] == 12
    assert "notes_code" not in figures and len(figures) == 6
