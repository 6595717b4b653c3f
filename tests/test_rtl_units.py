import re
import subprocess

import numpy as np
import pytest

from nowdq import reset_test
from nowdq.measure import prbs7

RTL = reset_test.RTL
CASES = reset_test.ROOT / "tests" / "cases" / "rtl"
FIGURE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?)$")


def simulate(bench, modules, folder, *plusargs):
    """Compile one bench of tests/cases/rtl with the named RTL modules and run it."""
    files = [RTL / "nowdq_pkg.sv"] + [RTL / f"{name}.sv" for name in modules] + [CASES / f"{bench}.sv"]
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", bench, "-o", str(folder / "bench.vvp")]
                           + [str(path) for path in files], capture_output=True, text=True)
    assert build.returncode == 0 and not build.stderr and not build.stdout, build.stdout + build.stderr
    run = subprocess.run(["vvp", "-n", str(folder / "bench.vvp"), *plusargs], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    figures = {}
    for line in run.stdout.splitlines():
        match = FIGURE.match(line.strip())
        assert match, f"unparsed line from {bench}: {line!r}"
        figures[match.group(1)] = float(match.group(2))
    assert figures, f"{bench} printed nothing"
    return figures


def align_word():
    text = (RTL / "nowdq_pkg.sv").read_text()
    return int(re.search(r"ALIGN_WORD = 16'h([0-9A-Fa-f]{4});", text).group(1), 16)


def word_bits(words):
    return np.array([(int(word) >> bit) & 1 for word in words for bit in range(16)], dtype=np.uint8)


def prbs15_period():
    bits = [1] * 15
    for index in range(15, 32767 + 15):
        bits.append(bits[index - 14] ^ bits[index - 15])
    return np.array(bits[15:], dtype=np.uint8)


def inside_period(stream, period):
    """True when stream is a run of the periodic sequence, from any phase."""
    doubled = np.concatenate([period] * (len(stream) // len(period) + 2))
    text, pattern = doubled.tobytes(), stream.tobytes()
    return text.find(pattern) >= 0


# PRBS

@pytest.fixture(scope="module")
def prbs(tmp_path_factory):
    return simulate("prbs_tb", ["nowdq_prbs_gen", "nowdq_prbs_check"], tmp_path_factory.mktemp("prbs"))


def test_generator_sends_the_reference_sequences(prbs):
    references = {0: np.asarray(prbs7(127, seed=0x7F), dtype=np.uint8), 1: prbs15_period()}
    for select, period in references.items():
        stream = word_bits([prbs[f"word_{select}_{n}"] for n in range(12)])
        assert inside_period(stream, period), f"PRBS select {select}"
        assert not inside_period(stream, references[1 - select][:4000])


def test_reference_search_tells_the_sequences_apart():
    period = np.asarray(prbs7(127, seed=0x7F), dtype=np.uint8)
    assert inside_period(np.roll(period, 5)[:100], period)
    assert not inside_period(period[::-1][:100], period)


@pytest.mark.parametrize("select", [0, 1])
def test_checker_locks_on_the_generator(prbs, select):
    assert prbs[f"clean_errors_{select}"] == 0
    assert prbs[f"clean_lock_{select}"] == 1
    assert prbs[f"even_errors_{select}"] == 0
    assert prbs[f"even_lock_{select}"] == 1


@pytest.mark.parametrize("select", [0, 1])
def test_flipped_bit_counts_three_errors(prbs, select):
    # The bit itself, then the two predictions that use it.
    assert prbs[f"flip_errors_{select}"] == 3
    assert prbs[f"flip_lock_after_{select}"] == 1


@pytest.mark.parametrize("select", [0, 1])
@pytest.mark.parametrize("level", ["zeros", "ones"])
def test_stuck_line_never_locks(prbs, select, level):
    assert prbs[f"{level}_lock_{select}"] == 0
    assert prbs[f"{level}_errors_{select}"] == 56 * 16


def test_stuck_low_counts_on_the_decimated_checker(prbs):
    assert prbs["zeros_even_errors_0"] == 56 * 8
    assert prbs["zeros_even_errors_1"] == 56 * 8


# WORD ALIGNMENT

def test_alignment_word_rotations_differ():
    word = align_word()
    rotations = {((word >> k) | (word << (16 - k))) & 0xFFFF for k in range(16)}
    assert len(rotations) == 16


@pytest.fixture(scope="module")
def alignment(tmp_path_factory):
    modules = ["nowdq_prbs_gen", "nowdq_align", "nowdq_word_shift"]
    return simulate("align_tb", modules, tmp_path_factory.mktemp("align"))


@pytest.mark.parametrize("offset", range(16))
def test_alignment_finds_every_offset(alignment, offset):
    assert alignment[f"found_{offset}"] == 1
    assert alignment[f"shift_{offset}"] == (16 - offset) % 16
    assert alignment[f"aligned_{offset}"] == 8
    assert alignment[f"words_{offset}"] <= 6


def test_alignment_never_found_on_prbs(alignment):
    assert alignment["prbs_found"] == 0


# DATA STAGES

def test_read_fifo_keeps_every_word(tmp_path):
    modules = ["nowdq_sync", "nowdq_reset_sync", "nowdq_deserialiser", "nowdq_read_fifo"]
    figures = simulate("fifo_tb", modules, tmp_path)
    for lane in range(9):
        assert figures[f"words_{lane}"] > 2900
        assert figures[f"breaks_{lane}"] == 0
        assert figures[f"gaps_{lane}"] == 0


def test_serialiser_sends_low_half_first(tmp_path):
    figures = simulate("serialiser_tb", ["nowdq_reset_sync", "nowdq_serialiser"], tmp_path)
    assert figures["bytes"] > 900
    assert figures["breaks"] == 0


# REFERENCE SEARCH

@pytest.fixture(scope="module")
def search(tmp_path_factory):
    return simulate("vref_search_tb", ["nowdq_vref_search"], tmp_path_factory.mktemp("vref"))


@pytest.mark.parametrize("name, code, passed, clipped", [
    ("short_first", 75, 1, 0),  # runs 10..20 and 60..90
    ("long_first", 45, 1, 0),  # runs 30..60 and 100..110
    ("equal", 14, 1, 0),  # runs 10..19 and 40..49: the first, lower middle code
    ("bottom", 15, 1, 1),  # run 0..30
    ("top", 123, 1, 1),  # run 120..127, exactly 8 codes
    ("narrow", 53, 0, 0),  # run 50..56, 7 codes
    ("none", 64, 0, 0),
])
def test_reference_search_window(search, name, code, passed, clipped):
    assert (search[f"{name}_code"], search[f"{name}_pass"], search[f"{name}_clipped"]) == (code, passed, clipped)


# TRAINING ON A BEHAVIOURAL SLICE

MODULES = sorted(path.stem for path in RTL.glob("*.sv") if path.stem != "nowdq_pkg")


@pytest.fixture(scope="module")
def training(tmp_path_factory):
    folder = tmp_path_factory.mktemp("training")
    cache = {}

    def run(case):
        if case not in cache:
            cache[case] = simulate("nowdq_training_tb", MODULES, folder, f"+case={case}")
        return cache[case]

    return run


def late(code, path_ps, dcc_rx=64):
    """The behavioural interpolator and detector of the training bench: 1000 ps in 256 codes."""
    delay = 1000.0 / 256 * (code % 256) + path_ps + 1.5 * (64 - dcc_rx)
    return delay % 1000.0 >= 500.0


def scan(path_ps, start, dcc_rx=64):
    """First code above start whose detector output differs from start's, or None after 272 codes."""
    reference = late(start, path_ps, dcc_rx)
    for moved in range(1, 273):
        if late(start + moved, path_ps, dcc_rx) != reference:
            return (start + moved) % 256
    return None


def trained_pi(path_ps):
    """Lock from code 0 at dcc_rx 64, then again from 16 codes below it at the receive null, 58."""
    first = scan(path_ps, 0)
    return scan(path_ps, (first - 16) % 256, dcc_rx=58)


def same_transition(path_ps, lock, drift_ps):
    """Code of the transition that the lock at lock follows when the path grows by drift_ps."""
    reference = late(lock - 1, path_ps, 58)
    for distance in range(128):
        for code in ((lock - distance) % 256, (lock + distance) % 256):
            if late(code - 1, path_ps + drift_ps, 58) == reference and late(code, path_ps + drift_ps, 58) != reference:
                return code
    raise AssertionError("no transition")


def circular(a, b):
    return min((a - b) % 256, (b - a) % 256)


def test_phase_model_of_the_test():
    assert trained_pi(230.0) == 67  # rising at 70, then 3 codes lower
    assert trained_pi(780.0) == 55  # falling
    assert trained_pi(480.0) == 3  # the second scan starts at 246 and wraps
    assert scan(0.0, 0) is not None and scan(500.0, 0) is not None
    assert same_transition(480.0, 3, 30.0) == 252


@pytest.mark.parametrize("case, path_ps", [(5, 230.0), (6, 780.0), (9, 480.0)])
def test_training_reaches_ready(training, case, path_ps):
    figures = training(case)
    assert figures["ready"] == 1 and figures["failed_step"] == 0
    # Trip codes 46 and 93 (offset +45 mV about 70), and 34 and 82 (-45 mV about 58).
    assert (figures["dcc_tx"], figures["dcc_rx"]) == (70, 58)
    # Case 5 locks where the detector rises, case 6 where it falls; the second lock follows
    # the 9 ps that the receive duty step moved the edge.
    assert figures["pi"] == trained_pi(path_ps)
    assert figures["pi_jumps"] == 0
    # Centres of the windows 40..90 and 52..83.
    assert (figures["vref_even"], figures["vref_odd"]) == (65, 67)
    assert figures["aligned"] == 1 and figures["aligned_words"] == 16
    assert figures["prbs_lock"] == 1 and figures["read_errors"] == 0
    assert figures["clipped"] == 0 and figures["status_bit_8"] == 0 and figures["codes_top"] == 0
    assert figures["limits"] == 32
    assert figures["training_us"] < 250
    assert figures["driver_on_in_training"] == 0


@pytest.mark.parametrize("case", [5, 9])
def test_read_checker_is_clean_from_ready(training, case):
    # The count is cleared at ready, and the PRBS asked for with the start (PRBS15 in case 5,
    # PRBS7 in case 9) reaches the checker before ready is set.
    figures = training(case)
    assert figures["ready_errors"] == 0
    assert figures["ready_prbs_lock"] == 1 and figures["ready_read_errors"] == 0


@pytest.mark.parametrize("case, path_ps, drift_ps", [(5, 230.0, 13.0), (6, 780.0, 13.0), (9, 480.0, 30.0)])
def test_idle_gap_tracking(training, case, path_ps, drift_ps):
    figures = training(case)
    # The duty null moved from 70 to 73. Trip codes 49 and 96 give 73, and one of them may dither.
    assert 73 <= figures["tracked_dcc_tx"] <= 74
    # The path grew, so the code follows the same transition down, through 255 to 0 in case 9.
    target = same_transition(path_ps, figures["pi"], drift_ps)
    assert circular(figures["tracked_pi"], target) <= 1
    moved = (figures["pi"] - figures["tracked_pi"]) % 256
    assert 0 < moved < 16
    if case == 9:
        assert figures["tracked_pi"] > figures["pi"]
    # 16 of the 24 gaps are long enough for a read, and only those take one.
    assert figures["gap_reads"] == 16
    assert figures["short_gap_reads"] == 0
    assert figures["busy_code_moves"] == 0


def test_forced_codes_drive_the_outputs(training):
    figures = training(7)
    assert figures["outputs_forced"] == 1
    assert figures["ready"] == 1 and figures["aligned"] == 1
    assert figures["driver_on_in_training"] == 0
    assert (figures["oe"], figures["odt_en"]) == (1, 0)
    assert figures["pi"] == 201


def test_duty_beyond_range_fails_the_transmit_step(training):
    # The null at code 140 puts the swapped trip code on the rail at 127 and the other at 116.
    # Their mean, 122, is off the rail, so only the test of each trip code catches it.
    figures = training(1)
    assert figures["ready"] == 0 and figures["failed_step"] == 1
    assert figures["dcc_tx"] == 122


def test_stuck_detector_fails_the_phase_step(training):
    # The scan moves 272 codes from 0 without a transition and stops at 16.
    figures = training(2)
    assert figures["ready"] == 0 and figures["failed_step"] == 3
    assert figures["pi"] == 16 and figures["dcc_rx"] == 64


def test_detector_stuck_in_the_second_lock_fails_it(training):
    # Backed off 16 codes and walked 272 more, which brings the code back to the first lock.
    figures = training(8)
    assert figures["ready"] == 0 and figures["failed_step"] == 3
    assert figures["dcc_rx"] == 58
    assert figures["pi_moves_frozen"] == 16 + 272 and figures["pi_jumps"] == 0
    assert figures["pi"] == scan(230.0, 0)


def test_dq_stuck_low_fails_the_even_reference(training):
    figures = training(3)
    assert figures["ready"] == 0 and figures["failed_step"] == 4
