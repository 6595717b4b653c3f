import re

import numpy as np
import pytest

from nowdq import channel, dram, spice

RUN = channel.ROOT / "build" / "run" / "test_dram"
UI = 500e-12
PATTERN = [1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 0, 1, 0]


def pwl_values(text, source):
    line = next(line for line in text.splitlines() if line.startswith(source + " "))
    return [float(value) for value in re.search(r"pwl\(([^)]*)\)", line).group(1).split()]


def ideal(bits, start, shift=0.0, low=0.48, high=1.2, step=1e-12):
    points = dram.data_points(bits, UI, start + shift)
    time = np.arange(0, start + (len(bits) + 2) * UI, step)
    return time, low + (high - low) * dram.level_at(points, time)


# WAVEFORMS
def test_data_edges_are_centred_on_bit_boundaries():
    points = dram.data_points([0, 1, 1, 0], UI, start=1e-9)
    expected = [(0, 0), (1.47e-9, 0), (1.53e-9, 1), (2.47e-9, 1), (2.53e-9, 0)]
    assert len(points) == len(expected)
    for (time, level), (expected_time, expected_level) in zip(points, expected):
        assert time * 1e12 == pytest.approx(expected_time * 1e12, abs=1e-6)
        assert level == expected_level


def test_driver_pwl_has_known_edge_times():
    text = dram.driver([1, 1, 0, 1], UI, start=2e-9, windows=[(1.5e-9, 5e-9)])
    values = pwl_values(text, "vlevel_dq")
    times, levels = values[0::2], values[1::2]
    assert np.allclose(np.array(times) * 1e12, [0, 2970, 3030, 3470, 3530])
    assert levels == [1, 1, 0, 0, 1]
    enable = pwl_values(text, "venable_dq")
    assert np.allclose(np.array(enable[0::2]) * 1e12, [0, 1450, 1550, 4950, 5050])
    assert enable[1::2] == [0, 0, 1, 1, 0]


def test_data_level_at_bit_centres_is_the_pattern():
    start = 1e-9
    points = dram.data_points(PATTERN, UI, start)
    centres = start + (np.arange(len(PATTERN)) + 0.5) * UI
    assert list(dram.level_at(points, centres)) == PATTERN


def test_clock_edges_sit_in_the_middle_of_read_bits():
    read_start = 7.3e-9
    text = dram.forwarded_clock(UI, read_start)
    for leg, first in (("p", 0.0), ("n", 1.0)):
        line = next(line for line in text.splitlines() if line.startswith(f"vphase_rck_{leg} "))
        low, high, delay, rise, fall, width, period = [
            float(value) for value in re.search(r"pulse\(([^)]*)\)", line).group(1).split()]
        assert (low, high) == (first, 1.0 - first)
        assert period * 1e12 == pytest.approx(1000.0)
        rising = delay + rise / 2
        falling = delay + rise + width + fall / 2
        assert ((rising - read_start) % period) * 1e12 == pytest.approx(250.0, abs=1e-6)
        assert ((falling - read_start) % period) * 1e12 == pytest.approx(750.0, abs=1e-6)


def test_windows_switch_with_centred_ramps():
    points = dram.window_points([(1e-9, 2e-9), (3e-9, 4e-9)], ramp=100e-12)
    assert [level for _, level in points] == [0, 0, 1, 1, 0, 0, 1, 1, 0]
    assert points[1][0] * 1e12 == pytest.approx(950.0)
    assert points[-1][0] * 1e12 == pytest.approx(4050.0)


def test_window_from_the_start_is_on_at_time_zero():
    points = dram.window_points([(0, 2e-9), (3e-9, 4e-9)], ramp=100e-12)
    assert points[0] == (0.0, 1)
    assert [level for _, level in points] == [1, 1, 0, 0, 1, 1, 0]
    assert points[2][0] * 1e12 == pytest.approx(2050.0)
    with pytest.raises(ValueError):
        dram.window_points([(1e-9, 2e-9), (0, 4e-9)])
    with pytest.raises(ValueError):
        dram.window_points([(0, 50e-12)], ramp=100e-12)


def test_garbled_waveform_inputs_raise():
    with pytest.raises(ValueError):
        dram.data_points([0, 2, 1])
    with pytest.raises(ValueError):
        dram.data_points("0110")
    with pytest.raises(ValueError):
        dram.data_points([])
    with pytest.raises(ValueError):
        dram.data_points([0, 1], ui=50e-12)
    with pytest.raises(ValueError):
        dram.data_points([0, 1], start=-1e-9)
    with pytest.raises(ValueError):
        dram.window_points([(2e-9, 1e-9)])
    with pytest.raises(ValueError):
        dram.window_points([(1e-9, 3e-9), (2e-9, 4e-9)])
    with pytest.raises(ValueError):
        dram.window_points([(1e-9,)])


# SPICE TEXT
def test_dram_end_uses_its_own_supply_and_values():
    text = dram.dram_end(PATTERN, UI, 12e-9, read_windows=[(11.5e-9, 21e-9)], write_windows=[(0.5e-9, 10e-9)])
    lines = [line for line in text.splitlines() if line and not line.startswith("*")]
    assert "vvddq_dram vddq_dram 0 {vddq}" in lines
    for line in lines:
        assert not re.search(r"(^|[\s(])vddq([\s)]|$)", line), line
    assert re.search(r"/ 40$", next(line for line in lines if line.startswith("bdrive_dq")))
    assert re.search(r"/ 60$", next(line for line in lines if line.startswith("bodt_dq")))
    assert "rdrive_rck_p source_rck_p rck_p_dram 40" in lines
    assert "rdrive_rck_n source_rck_n rck_n_dram 40" in lines
    assert "cpin_dq dq_dram 0 2.5e-13" in lines


# WRITE SAMPLER
def test_sampler_returns_the_pattern_of_an_ideal_waveform():
    time, voltage = ideal(PATTERN, start=1e-9)
    sample = dram.sample_write(time, voltage, 1e-9, len(PATTERN), UI)
    assert sample.bits == PATTERN
    assert sample.phase * 1e12 == pytest.approx(250.0, abs=1.0)
    assert np.allclose(np.diff(sample.times) * 1e12, 500.0)
    assert (sample.times[0] - 1e-9) * 1e12 == pytest.approx(250.0, abs=1.0)
    assert sample.width * 1e12 == pytest.approx(500.0, abs=1.0)
    assert sample.vref == pytest.approx(0.84, abs=1e-3)


@pytest.mark.parametrize("shift, phase", [(0.3 * UI, 400.0), (-0.3 * UI, 100.0)])
def test_sampler_follows_a_shifted_eye(shift, phase):
    time, voltage = ideal(PATTERN, start=1e-9, shift=shift)
    sample = dram.sample_write(time, voltage, 1e-9, len(PATTERN), UI)
    assert sample.bits == PATTERN
    assert sample.phase * 1e12 == pytest.approx(phase, abs=1.0)


@pytest.mark.parametrize("late, phase", [(100e-12, 300.0), (400e-12, 200.0)])
def test_sampler_takes_the_wider_of_two_eyes(late, phase):
    # Transitions into even bits come late, so the folded crossings leave two unequal gaps.
    start = 1e-9
    time = np.arange(0, start + (len(PATTERN) + 2) * UI, 1e-12)
    points = [(0.0, PATTERN[0])]
    for index in range(1, len(PATTERN)):
        if PATTERN[index] != PATTERN[index - 1]:
            centre = start + index * UI + (late if index % 2 == 0 else 0.0)
            points += [(centre - 10e-12, PATTERN[index - 1]), (centre + 10e-12, PATTERN[index])]
    voltage = dram.level_at(points, time)
    sample = dram.sample_write(time, voltage, start, len(PATTERN), UI)
    assert sample.phase * 1e12 == pytest.approx(phase, abs=1.0)
    assert sample.width * 1e12 == pytest.approx(500.0 - min(late, 500e-12 - late) * 1e12, abs=1.0)


def test_sampler_uses_a_given_vref():
    time, voltage = ideal(PATTERN, start=1e-9)
    sample = dram.sample_write(time, voltage, 1e-9, len(PATTERN), UI, vref=1.3)
    assert sample.bits == [0] * len(PATTERN)
    assert sample.vref == 1.3


def test_garbled_sampler_inputs_raise():
    time, voltage = ideal(PATTERN, start=1e-9)
    with pytest.raises(ValueError, match="one level"):
        dram.sample_write(time, np.full_like(time, 1.2), 1e-9, 4, UI)
    with pytest.raises(ValueError, match="outside"):
        dram.sample_write(time, voltage, 1e-9, 40, UI)
    with pytest.raises(ValueError, match="length"):
        dram.sample_write(time[:-1], voltage, 1e-9, 4, UI)
    with pytest.raises(ValueError, match="NaN"):
        dram.sample_write(time, np.where(time > 2e-9, np.nan, voltage), 1e-9, 4, UI)
    with pytest.raises(ValueError, match="monotonic"):
        dram.sample_write(time[::-1], voltage, 1e-9, 4, UI)
    with pytest.raises(ValueError, match="vref"):
        dram.sample_write(time, voltage, 1e-9, 4, UI, vref="half")
    with pytest.raises(ValueError, match="count"):
        dram.sample_write(time, voltage, 1e-9, 2.5, UI)


# THROUGH THE CHANNEL
def crossings(time, voltage, level):
    above = voltage > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    return time[index] + (level - voltage[index]) / (voltage[index + 1] - voltage[index]) * np.diff(time)[index]


def test_write_and_read_through_the_channel():
    write_start, read_start = 1e-9, 12e-9
    read_bits = [0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 0, 1]
    write_window, read_window = (0.5e-9, 10e-9), (11.5e-9, 21e-9)
    folder = spice.prepare(RUN)
    (folder / "channel.spice").write_text(channel.subcircuit())
    write = [(time, 1.2 * level) for time, level in dram.data_points(PATTERN, UI, write_start)]
    deck = "\n".join([
        "* DRAM end through the channel",
        ".param vddq=1.2",
        ".include channel.spice",
        dram.dram_end(read_bits, UI, read_start, read_windows=[read_window], write_windows=[write_window]),
        "* CONTROLLER",
        "vvddq vddq 0 {vddq}",
        f"vwrite write 0 {dram.pwl(write)}",
        f"vwrite_enable write_enable 0 {dram.pwl(dram.window_points([write_window]))}",
        "bwrite write dq i = (v(write) - v(dq)) * v(write_enable) / 40",
        f"vodt odt 0 {dram.pwl(dram.window_points([(11e-9, 21e-9)]))}",
        "bodt vddq dq i = (v(vddq) - v(dq)) * v(odt) / 60",
        "cpad dq 0 200f",
        "cpad_p rck_p 0 200f",
        "cpad_n rck_n 0 200f",
        "xdq dq dq_dram channel",
        "xrck_p rck_p rck_p_dram channel",
        "xrck_n rck_n rck_n_dram channel",
        ".tran 5p 21n",
        ".control",
        "run",
        "wrdata dram.txt v(dq_dram) v(rck_p_dram) v(rck_n_dram) i(vvddq_dram)",
        ".endc",
        ".end",
        "",
    ])
    spice.run(deck, folder, "dram")
    wave = spice.read_wrdata(folder / "dram.txt")
    time, pin = wave["time"], wave["v(dq_dram)"]

    # Write burst arrives about 450 ps later
    written = dram.sample_write(time, pin, write_start + 450e-12, len(PATTERN), UI)
    assert written.bits == PATTERN
    assert written.width > 0.7 * UI

    # Read eye centre at the pin against the clock's differential crossings
    read = dram.sample_write(time, pin, read_start, len(read_bits), UI)
    assert read.bits == read_bits
    clock = wave["v(rck_p_dram)"] - wave["v(rck_n_dram)"]
    inside = (time > read_start) & (time < read_start + len(read_bits) * UI)
    edges = crossings(time[inside], clock[inside], 0.0)
    assert len(edges) == len(read_bits)
    offsets = (edges - read_start - read.phase + UI / 2) % UI - UI / 2
    assert np.max(np.abs(offsets)) < 15e-12

    # Termination current only while writing
    current = np.abs(wave["i(vvddq_dram)"])
    assert np.max(current[(time > 2e-9) & (time < 9e-9)]) > 5e-3
    assert np.max(current[(time > 13e-9) & (time < 20e-9)]) < 1e-6
