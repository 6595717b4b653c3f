import copy
import json
import random
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import numpy as np
import pytest

from nowdq import measure, model, training

RECORD = Path(__file__).resolve().parent / "cases" / "model" / "typical.json"
ALIGN = 0xE516


@pytest.fixture(scope="module")
def char():
    return model.load(RECORD)


# PATTERNS
def test_prbs7_matches_the_lane_generator():
    sequence = training.PRBS[0]
    assert len(sequence) == 127
    lane = np.array(measure.prbs7(127 + 7, seed=0x7F))
    start = next(k for k in range(127) if np.array_equal(np.roll(sequence, -k)[:40], lane[:40]))
    assert np.array_equal(np.roll(sequence, -start), lane[:127])


@pytest.mark.parametrize("order, tap", [(7, 6), (15, 14)])
def test_prbs_recurrence_and_balance(order, tap):
    sequence = training.PRBS[0 if order == 7 else 1]
    extended = np.concatenate([sequence, sequence[:order]])
    k = np.arange(order, len(extended))
    assert np.all(extended[k] == extended[k - tap] ^ extended[k - order])
    assert sequence.sum() == 2 ** (order - 1)


def test_alignment_word_is_the_packages():
    assert training.alignment_word() == ALIGN


def test_alignment_word_missing_fails(tmp_path, monkeypatch):
    (tmp_path / "nowdq_pkg.sv").write_text("package nowdq_pkg;\nendpackage\n")
    monkeypatch.setattr(training, "RTL", tmp_path)
    with pytest.raises(training.TrainingError):
        training.alignment_word()


def test_dram_words_start_on_word_boundaries():
    stream = training.DramStream(ALIGN, random.Random(1))
    start = stream.switch(2, 0, after=37)
    assert start % 16 == 0 and start > 37
    bits = stream.bits(start, 64)
    assert list(training.pack(bits, 16)) == [ALIGN] * 4
    assert np.all(stream.bits(0, start) == 1)


def test_dram_prbs_segment_and_stuck_line():
    stream = training.DramStream(ALIGN, random.Random(3))
    start = stream.switch(1, 1, after=0)
    bits = stream.bits(start, 200).astype(int)
    k = np.arange(15, 200)
    assert np.all(bits[k] == bits[k - 14] ^ bits[k - 15])
    assert np.all(training.DramStream(ALIGN, random.Random(1), stuck=0).bits(0, 50) == 0)


def test_pack_and_unpack_are_inverse_with_bit_zero_first():
    bits = np.zeros(16, dtype=np.uint8)
    bits[0] = 1
    bits[9] = 1
    assert training.pack(bits, 16)[0] == 0x0201
    assert np.array_equal(training.unpack([0x0201], 16), bits)


# WORD MATCHING
def sent_stream(length=4000, seed=5):
    return np.random.default_rng(seed).integers(0, 2, length).astype(np.uint8)


@pytest.mark.parametrize("offset", [0, 5, 11, 16, 2000])
def test_match_finds_the_offset_of_received_words(offset):
    sent = sent_stream()
    words = training.pack(sent[offset:offset + 320], 16)
    errors, found = training.match_words(words, sent, 100)
    assert errors == 0 and found == 100 + offset


def test_match_counts_bit_errors():
    sent = sent_stream()
    got = sent[64:64 + 320].copy()
    got[[3, 40, 41]] ^= 1
    errors, found = training.match_words(training.pack(got, 16), sent, 0)
    assert (errors, found) == (3, 64)


@pytest.mark.parametrize("order", [(1, 4), (4, 1)])
def test_match_takes_the_offset_with_fewer_errors_in_either_order(order):
    sent = sent_stream(2000)
    words = sent[300:300 + 160].copy()
    sent[800:800 + 160] = words
    first, second = order
    sent[300 + np.arange(first) * 7] ^= 1
    sent[800 + np.arange(second) * 7] ^= 1
    errors, found = training.match_words(training.pack(words, 16), sent, 0)
    assert errors == min(order)
    assert found == (300 if first < second else 800)


def test_match_on_a_short_stream_fails():
    with pytest.raises(ValueError):
        training.match_words([1, 2, 3], np.zeros(20, dtype=np.uint8), 0)


# REGISTER FIELDS
def test_status_fields_decode_a_known_word():
    word = (7 << 16) | (1 << 12) | (1 << 11) | (5 << 5) | (4 << 2) | 1
    status = training.decode(training.STATUS_FIELDS, word)
    assert status["ready"] == 1 and status["busy"] == 0
    assert status["failed_step"] == 4 and status["step"] == 5
    assert status["prbs_lock"] == 1 and status["aligned"] == 1 and status["errors"] == 7


def test_codes_fields_decode_a_known_word():
    word = (201 << 14) | (97 << 7) | 33
    assert training.decode(training.CODES_FIELDS, word) == {"dcc_tx": 33, "dcc_rx": 97, "pi": 201}
    assert training.CODES_FIELDS["pi"].get(0xFF << 14) == 255
    assert "dll_end" not in training.STATUS_FIELDS and training.STEPS[3] == "phase lock"
    assert set(training.CODE_OUTPUTS) == set(training.CODES_FIELDS) | set(training.CODES2_FIELDS)


def test_ctrl_fields_put_bits_in_place():
    word = training.CTRL_FIELDS["pattern"].put(0, 2)
    word = training.CTRL_FIELDS["start"].put(word, 1)
    assert word == (2 << 6) | (1 << 2)


# HALF MODE
def test_half_rate_pulse_is_two_full_rate_bits(char):
    half = training.half_rate(char)
    assert half.ui == 2 * char.ui
    t, v = char.read_pulse.samples()
    _, w = half.read_pulse.samples()
    later = model.excess(char.read_pulse, t - char.ui)
    assert np.allclose(w - half.read_pulse.idle, (v - char.read_pulse.idle) + later, atol=1e-9)
    assert min(w) < min(v)
    assert char.ui == 500e-12


def test_half_rate_turns_the_interpolator_through_two_periods(char):
    half = training.half_rate(char)
    phase, scaled = np.asarray(char.phase), np.asarray(half.phase)
    assert scaled[0] == phase[0]
    assert np.allclose(scaled - scaled[0], 2 * (phase - phase[0]), rtol=1e-12, atol=1e-18)
    # the last step into the next turn doubles as well
    assert half.phase[0] + 2 * half.ui - half.phase[-1] == pytest.approx(2 * (char.phase[0] + 2 * char.ui - char.phase[-1]))
    for before, after in zip(char.clock, half.clock):
        assert (after.code, after.pad_to_ref, after.replica) == (before.code, before.pad_to_ref, before.replica)
        if before.code == 0:
            assert after.pad_to_sclk == before.pad_to_sclk
    corner = [point for point in half.clock if point.temp == char.temp and point.vdd == char.vdd]
    assert corner and all(point.pad_to_sclk == pytest.approx(half.phase[point.code], abs=1e-15) for point in corner)
    model.ClockModel(half)


def test_half_rate_without_code_0_points_scales_about_the_curve(char):
    trimmed = copy.deepcopy(char)
    trimmed.clock = [point for point in trimmed.clock if point.code != 0]
    half, reference = training.half_rate(trimmed), training.half_rate(char)
    wanted = {(p.temp, p.vdd, p.code): p.pad_to_sclk for p in reference.clock}
    corner = [p for p in half.clock if p.temp == char.temp and p.vdd == char.vdd]
    assert corner and all(p.pad_to_sclk == pytest.approx(wanted[p.temp, p.vdd, p.code], abs=1e-15) for p in corner)


def test_half_rate_plant_detector_turns_once_in_256_codes(char):
    plant = training.make_plant(char, half=True)
    states = np.array([plant.detector(code) for code in range(256)])
    assert np.count_nonzero(states != np.roll(states, 1)) == 2
    assert 120 <= states.sum() <= 136


def test_half_rate_keeps_the_duty_in_volts(char):
    half = training.half_rate(char)
    for side in ("tx", "rx"):
        full = model.duty_difference(char, side, 0.03)
        assert model.duty_difference(half, side, 0.03) == pytest.approx(full, rel=1e-9)
        assert getattr(half, f"sensor_{side}").spacing[0] == 2 * getattr(char, f"sensor_{side}").spacing[0]


def test_plant_duty_error_is_in_percent(char):
    plant = training.make_plant(char, duty_tx=0.02)
    assert plant.extra["tx"] == pytest.approx(2 * 0.02 * 0.6, rel=0.02)
    assert plant.extra["rx"] == 0


# RESULTS
def write_results(path, cases):
    suite = ElementTree.Element("testsuite")
    for name, message in cases.items():
        case = ElementTree.SubElement(suite, "testcase", name=name)
        if message:
            ElementTree.SubElement(case, "failure", message=message)
    root = ElementTree.Element("testsuites")
    root.append(suite)
    ElementTree.ElementTree(root).write(path)


def test_results_read_passes_and_failures(tmp_path):
    write_results(tmp_path / "results.xml", {"first": None, "second": "wrong step"})
    assert training.results(tmp_path / "results.xml") == {"first": None, "second": "wrong step"}


def test_missing_results_fail(tmp_path):
    with pytest.raises(training.TrainingError):
        training.results(tmp_path / "results.xml")


@pytest.mark.parametrize("text", ["", "<testsuites>", "<testsuites/>"])
def test_garbled_or_empty_results_fail(tmp_path, text):
    (tmp_path / "results.xml").write_text(text)
    with pytest.raises((training.TrainingError, ElementTree.ParseError)):
        training.results(tmp_path / "results.xml")


# TRAINING ON THE MODEL
def test_training_finds_the_models_codes(char, tmp_path):
    result = training.train(char, folder=tmp_path, trace=True)
    ideal = model.ideal_codes(char)
    assert result.ready and result.status["failed_step"] == 0
    assert abs(result.codes.dcc_tx - ideal.dcc_tx) <= 2
    assert abs(result.codes.dcc_rx - ideal.dcc_rx) <= 2
    assert min((result.codes.pi - ideal.pi) % 256, (ideal.pi - result.codes.pi) % 256) <= 1
    assert abs(result.codes.vref_even - ideal.vref_even) <= 4
    assert abs(result.codes.vref_odd - ideal.vref_odd) <= 4
    assert 0 <= result.codes.word_shift < 16
    assert 100 < result.training_us < 400
    assert len(result.trace) > 10 and result.trace[-1][0] <= result.training_us
    assert all(len(row) == 1 + len(training.CODE_OUTPUTS) for row in result.trace)
    assert result.prbs_lock and result.read_errors == 0
    saved = training.Training.from_json(json.loads((tmp_path / "training.json").read_text()))
    assert saved.codes == result.codes and saved.prbs_lock and saved.read_errors == 0
    assert sorted(path.name for path in tmp_path.iterdir() if path.is_file()) == \
        ["build.log", "char.json", "request.json", "results.xml", "sim.log", "training.json"]


def test_training_that_fails_raises(char, tmp_path):
    with pytest.raises(training.TrainingError, match="transmit duty"):
        training.train(char, folder=tmp_path, duty_tx=0.15)


def test_training_without_a_forwarded_clock_fails_the_phase_step(char, tmp_path):
    result = training.train(char, folder=tmp_path, clock_stuck=True, require_ready=False)
    assert not result.ready and training.STEPS[result.status["failed_step"]] == "phase lock"
    assert not result.prbs_lock


def test_training_without_rtl_raises(char, tmp_path, monkeypatch):
    monkeypatch.setattr(training, "RTL", tmp_path / "none")
    with pytest.raises(training.TrainingError):
        training.train(char, folder=tmp_path / "run")


def test_training_from_a_missing_record_fails(tmp_path):
    with pytest.raises(ValueError):
        training.train(tmp_path / "char_none.json", folder=tmp_path / "run")


# LOGIC BENCH FIGURES
def test_logic_bench_prints_its_figures(tmp_path, monkeypatch, capsys):
    from nowdq import logic, reset_test

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(training, "simulate", lambda *a, **k: {"first": None, "second": "wrong step", "third": None})
    monkeypatch.setattr(reset_test, "unknown_outputs", lambda **k: 3)
    assert logic.main() == 0
    out, err = capsys.readouterr()
    lines = dict(line.split(" = ") for line in out.splitlines())
    assert lines["failures"] == "1" and lines["tests_passed"] == "2" and lines["reset_unknown_outputs"] == "3"
    assert float(lines["cpu_seconds"]) >= 0
    assert "second" in err and "first" not in err


def test_logic_bench_that_cannot_simulate_fails(tmp_path, monkeypatch):
    from nowdq import logic

    def broken(*args, **kwargs):
        raise training.TrainingError("iverilog not found")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(training, "simulate", broken)
    assert logic.main() == 1


def test_logic_bench_without_reset_test_fails(tmp_path, monkeypatch):
    from nowdq import logic, reset_test

    def broken(**kwargs):
        raise reset_test.ResetTestError("no result line")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(training, "simulate", lambda *a, **k: {"first": None})
    monkeypatch.setattr(reset_test, "unknown_outputs", broken)
    assert logic.main() == 1
