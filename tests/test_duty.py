from pathlib import Path

import numpy as np
import pytest

from nowdq import duty

CASES = Path(__file__).parent / "cases"
PS = 1e-12
NS = 1e-9
UI = 500 * PS
LOW, HIGH = 0.55, 1.15


def linear(slope, centre):
    return lambda code: slope * (code - centre)


# TRIP CODES

def test_trip_codes_of_a_known_transfer():
    transfer = linear(2.5e-3, 50)
    # +44 mV lies between codes 67 (42.5 mV) and 68, -46 mV between 31 (-47.5 mV) and 32
    assert duty.trip_code(transfer, 44e-3) == 67
    assert duty.trip_code(transfer, -46e-3) == 31
    assert duty.applied_code((67, 31)) == 49


def test_trip_codes_in_both_swap_state_orders():
    transfer = linear(2.5e-3, 50)
    first = [duty.trip_code(transfer, threshold) for threshold in (44e-3, -46e-3)]
    second = [duty.trip_code(transfer, threshold) for threshold in (-46e-3, 44e-3)]
    assert first == second[::-1]
    assert duty.applied_code(first) == duty.applied_code(second) == 49


def test_trip_codes_of_a_falling_transfer():
    transfer = linear(-2.5e-3, 50)
    assert duty.trip_code(transfer, 44e-3) == 32
    assert duty.trip_code(transfer, -46e-3) == 68
    assert duty.applied_code((32, 68)) == 50


def test_mean_rounds_half_up():
    assert duty.applied_code((31, 68)) == 50
    assert duty.applied_code((30, 68)) == 49


@pytest.mark.parametrize("threshold", [0.3, -0.3])
def test_threshold_outside_the_transfer_fails(threshold):
    with pytest.raises(duty.DutyError, match="outside the DCC range"):
        duty.trip_code(linear(2.5e-3, 50), threshold)


def test_trip_on_a_rail_fails_as_in_the_logic():
    transfer = linear(2.5e-3, 50)
    with pytest.raises(duty.DutyError, match="rail"):
        duty.trip_code(transfer, transfer(0) + 1e-3)
    # the flip between codes 126 and 127 still leaves the trip code off the rail
    assert duty.trip_code(transfer, transfer(126) + 1e-3) == 126


# TRANSFER

def test_interpolated_transfer_is_exact_on_a_line_and_extrapolates():
    transfer = duty.interpolated([96, 32], [0.113, -0.041])
    slope = (0.113 + 0.041) / 64
    assert transfer(32) == pytest.approx(-0.041)
    assert transfer(64) == pytest.approx(-0.041 + 32 * slope)
    assert transfer(0) == pytest.approx(-0.041 - 32 * slope)
    assert transfer(127) == pytest.approx(0.113 + 31 * slope)


def test_interpolated_transfer_needs_two_codes():
    with pytest.raises(duty.DutyError):
        duty.interpolated([64], [0.0])
    with pytest.raises(duty.DutyError):
        duty.interpolated([64, 64], [0.0, 0.01])


def test_whole_period_mean_of_a_square_wave():
    period = 1 * NS
    edge = 40 * PS
    t, v = [], []
    for k in range(12):
        rise = k * period
        t += [rise - edge / 2, rise + edge / 2, rise + 0.6 * period - edge / 2, rise + 0.6 * period + edge / 2]
        v += [0.0, 1.0, 1.0, 0.0]
    t, v = np.array(t) + period, np.array(v)
    assert duty.whole_period_mean(t, v, 3 * NS, period) == pytest.approx(0.6, abs=1e-3)
    with pytest.raises(duty.DutyError):
        duty.whole_period_mean(t, v, t[-1] - 0.5 * period, period)


# PAD EVEN/ODD

def pattern_wave(skew, pulse_width=0.0, bits=48, pattern=(1, 1, 0)):
    """Repeated pattern whose even boundaries come skew late; rising edges pulse_width late."""
    start = 2 * NS
    levels = [pattern[k % len(pattern)] for k in range(bits)]
    t, v = [0.0], [HIGH if levels[0] else LOW]
    edge = 40 * PS
    for k in range(1, bits):
        if levels[k] == levels[k - 1]:
            continue
        centre = start + k * UI + (skew if k % 2 == 0 else 0.0) + (pulse_width if levels[k] else 0.0)
        t += [centre - edge / 2, centre + edge / 2]
        v += [HIGH if levels[k - 1] else LOW, HIGH if levels[k] else LOW]
    t.append(start + (bits + 1) * UI)
    v.append(v[-1])
    grid = np.unique(np.concatenate([np.arange(0, t[-1], 3 * PS), t]))
    return grid, np.interp(grid, t, v)


@pytest.mark.parametrize("skew", [6 * PS, -6 * PS])
def test_pad_even_odd_of_a_known_skew(skew):
    # even boundaries late by 6 ps: even UIs 6 ps short, odd ones 6 ps long
    t, v = pattern_wave(skew)
    assert duty.pad_even_odd(t, v, 4 * NS, 16 * NS) == pytest.approx(12.0, abs=0.1)


def test_pad_even_odd_ignores_pulse_width_distortion():
    t, v = pattern_wave(4 * PS, pulse_width=15 * PS)
    assert duty.pad_even_odd(t, v, 4 * NS, 16 * NS) == pytest.approx(8.0, abs=0.1)


def test_pad_even_odd_of_a_flat_or_short_record_fails():
    t = np.linspace(0, 20 * NS, 2001)
    with pytest.raises(duty.DutyError, match="swing"):
        duty.pad_even_odd(t, np.full_like(t, HIGH), 4 * NS, 16 * NS)
    t, v = pattern_wave(6 * PS)
    with pytest.raises(duty.DutyError, match="transitions"):
        duty.pad_even_odd(t, v, 4 * NS, 6 * NS)
    with pytest.raises(duty.DutyError, match="window"):
        duty.pad_even_odd(t, v, 40 * NS, 50 * NS)


def test_worst_case_in_both_orders():
    assert duty.worst_case([-11.6, 6.6]) == pytest.approx(11.6)
    assert duty.worst_case([6.6, -11.6]) == pytest.approx(11.6)
    assert duty.worst_case([3.0, 9.0]) == duty.worst_case([9.0, 3.0]) == 9.0


def test_worst_case_with_a_missing_condition_fails():
    with pytest.raises(duty.DutyError):
        duty.worst_case([6.6, float("nan")])
    with pytest.raises(duty.DutyError):
        duty.worst_case([])


def test_pattern_words_start_with_wd0():
    words = duty.pattern_words(3)
    assert words[0] == [1, 1, 0, 1, 1, 0, 1, 1]
    assert words[1] == [0, 1, 1, 0, 1, 1, 0, 1]
    assert sum(words, []) == [1, 1, 0] * 8


# OFFSET DEVICE

def test_input_device_of_the_sensor_comparator():
    netlist = (CASES / "duty_sense_cells.spice").read_text()
    assert duty.input_device(netlist) == "@n.xs.x1.xm1.nsg13_lv_nmos[delvto]"


def test_input_device_missing_fails():
    netlist = (CASES / "duty_sense_cells.spice").read_text()
    with pytest.raises(duty.DutyError):
        duty.input_device(netlist.replace(" inp tail ", " inn tail "))
    with pytest.raises(duty.DutyError):
        duty.input_device(netlist.replace(".subckt strongarm", ".subckt comparator"))


def test_pad_figures_give_even_odd_and_the_pair_mean():
    t, v = pattern_wave(-5 * PS)
    # a pair whose difference is a 1 GHz square of 52 % duty between -0.5 and +0.5 V: mean 20 mV
    phase = (t % (1 * NS)) / (1 * NS)
    difference = np.where(phase < 0.52, 0.5, -0.5)
    wave = {"time": t, "v(dq)": v, "v(ck_p)": 0.9 + difference / 2, "v(ck_n)": 0.9 - difference / 2}
    even_odd, pair_mv = duty.pad_figures(wave, 6 * NS)
    assert even_odd == pytest.approx(10.0, abs=0.1)
    assert pair_mv == pytest.approx(20.0, abs=1.0)


def test_pad_window_follows_the_transitions():
    # every start gives the same 8 transitions, however the window falls on the pattern
    t, v = pattern_wave(-5 * PS)
    wave = {"time": t, "v(dq)": v, "v(ck_p)": np.full_like(t, 1.0), "v(ck_n)": np.full_like(t, 0.8)}
    for start in np.arange(6, 8, 0.1) * NS:
        assert duty.pad_figures(wave, start)[0] == pytest.approx(10.0, abs=0.1)


def test_pad_record_shorter_than_the_window_fails():
    t, v = pattern_wave(6 * PS)
    wave = {"time": t, "v(dq)": v, "v(ck_p)": np.full_like(t, 1.0), "v(ck_n)": np.full_like(t, 0.8)}
    with pytest.raises(duty.DutyError, match="ends before"):
        duty.pad_figures(wave, 22 * NS)


def test_pad_window_waits_for_a_late_pattern():
    # a start before the pattern has settled gives the window that a settled start gives
    t, v = pattern_wave(6 * PS)
    wave = {"time": t, "v(dq)": v, "v(ck_p)": np.full_like(t, 1.0), "v(ck_n)": np.full_like(t, 0.8)}
    assert duty.pad_figures(wave, 2.2 * NS)[0] == pytest.approx(duty.pad_figures(wave, 6 * NS)[0], abs=0.1)


def test_pad_without_a_transition_fails():
    t, _ = pattern_wave(6 * PS)
    flat = np.full_like(t, 1.2)
    wave = {"time": t, "v(dq)": flat, "v(ck_p)": np.full_like(t, 1.0), "v(ck_n)": np.full_like(t, 0.8)}
    with pytest.raises(duty.DutyError):
        duty.pad_figures(wave, 6 * NS)


def test_hurting_offset_in_both_orders():
    small, large = (0.5e-3, (31, 67), 49, ()), (1.7e-3, (31, 68), 50, ())
    assert duty.hurting_offset({1: small, -1: large}) == -1
    assert duty.hurting_offset({-1: large, 1: small}) == -1
    assert duty.hurting_offset({1: large, -1: small}) == 1
    assert duty.hurting_offset({-1: small, 1: small}) == 1


# SEQUENCE ON A MODEL BENCH

class ModelBench:
    """Stands in for the simulations: a linear DCC transfer, a comparator with a known gain to
    delvto and a systematic threshold, and a pad whose even/odd follows the pair's residual."""

    slope = 2.4e-3  # V per code
    gain = 0.8  # threshold shift per V of delvto
    systematic = -0.2e-3
    native = 6e-3  # the comparator's own offset, as a mismatch sample draws it
    skew_per_volt = 1e-8  # pad skew per V of residual

    def __init__(self):
        self.states = []

    def null(self, duty_value):
        return 64 + (duty_value - 0.5) * 510  # 79.3 at +3 %, 48.7 at -3 %

    def transfer(self, condition, code):
        condition.transfer_mv[code] = 1e3 * self.slope * (code - self.null(condition.duty))
        condition.cm = 0.918
        condition.ck250_rise = np.array([3.8 * NS])

    def thresholds(self, cm, states, name, steps=9):
        found = []
        for chop, delvto, low, high in states:
            self.states.append((chop, delvto))
            threshold = self.systematic + (1 if chop == 0 else -1) * (self.native + self.gain * delvto)
            if not low < threshold < high:
                raise duty.DutyError("threshold outside the search window")
            found.append(threshold)
        return found

    def pad_wave(self, condition, code):
        residual = self.slope * (code - self.null(condition.duty))
        t, v = pattern_wave(self.skew_per_volt * residual)
        phase = (t % (1 * NS)) / (1 * NS)
        difference = np.where(phase < 0.5, 0.5, -0.5)
        wave = {"time": t, "v(dq)": v, "v(ck_p)": 0.9 + difference / 2, "v(ck_n)": 0.9 - difference / 2}
        return wave, 6 * NS


def test_sequence_on_a_model_bench():
    bench = ModelBench()
    figures = duty.run_bench(bench)
    assert figures["sensor_native_offset_mv"] == pytest.approx(6.0)
    assert figures["sensor_offset_pos_mv"] == pytest.approx(51.0)
    assert figures["sensor_offset_neg_mv"] == pytest.approx(-39.0)
    assert figures["delvto_mv"] == pytest.approx(45.0 / 0.8)
    # trip points at -0.2 +- 51 mV lie 21.17 codes above and 21.33 below the null
    assert (figures["trip_code_swap0_plus"], figures["trip_code_swap1_plus"]) == (100, 57)
    assert (figures["trip_code_swap0_minus"], figures["trip_code_swap1_minus"]) == (69, 27)
    assert figures["dcc_code_plus"] == 79
    assert figures["dcc_code_minus"] == 48
    # residuals of 0.3 and 0.7 codes, 0.72 and 1.68 mV, give 7.2 and 16.8 ps of skew
    assert figures["even_odd_plus_ps"] == pytest.approx(14.4, abs=0.1)
    assert figures["even_odd_minus_ps"] == pytest.approx(33.6, abs=0.1)
    assert figures["even_odd_ps"] == pytest.approx(33.6, abs=0.1)
    assert figures["residual_plus_mv"] == pytest.approx(0.2, abs=0.5)


# MISMATCH PAGE

def test_record_lists_every_sample_and_the_worst(tmp_path):
    figures = {"even_odd_ps": 12.5, "even_odd_plus_ps": 12.5, "even_odd_minus_ps": -4.0,
               "dcc_code_plus": 48, "dcc_code_minus": 78, "residual_plus_mv": -1.2,
               "residual_minus_mv": 0.4, "cpu_s": 140.0}
    rows = [(1, figures, None), (2, {}, "operating point failed"), (3, {**figures, "even_odd_ps": 7.5}, None)]
    page = tmp_path / "duty_mismatch.md"
    duty.record(page, "typical", rows, 5)
    text = page.read_text()
    assert text.splitlines()[0].startswith("<!-- written by python3 -m nowdq.duty --samples 5")
    assert "| 2 |" in text and "operating point failed" in text
    assert "Worst even/odd over 2 samples that ran: 12.50 ps" in text
    assert "Samples that failed: 2." in text
    assert "3 of 5 samples had run" in text
