import numpy as np
import pytest

from nowdq import crossed, offset
from nowdq.offset import CODES
from nowdq.spice import SimulationError

VDD = 1.2
HIGH, LOW = 1.2, 0.0  # slicer output rails


def slicer_trials(codes, step_low, step_high):
    """Trials of an ideal slicer: the low level is decided right from step_low up, the high level up to step_high."""
    return [(code, HIGH if code <= step_high else LOW, LOW if code >= step_low else HIGH) for code in codes]


def flags(*runs):
    passes = np.zeros(CODES, dtype=bool)
    for first, last in runs:
        passes[first:last + 1] = True
    return passes


# WINDOW AND CENTRE

def test_window_of_a_known_pattern():
    first, last, clipped = offset.window(flags((45, 76)))
    assert (first, last, clipped) == (45, 76, False)
    assert offset.centre_code(first, last) == 60


def test_longest_run_wins_in_both_orders():
    assert offset.window(flags((10, 19), (40, 69)))[:2] == (40, 69)
    assert offset.window(flags((10, 39), (60, 69)))[:2] == (10, 39)


def test_tie_goes_to_the_lower_run():
    assert offset.window(flags((10, 19), (40, 49)))[:2] == (10, 19)
    assert offset.window(flags((40, 49), (90, 99)))[:2] == (40, 49)


def test_window_at_either_dac_end_is_clipped():
    assert offset.window(flags((0, 20))) == (0, 20, True)
    assert offset.window(flags((100, CODES - 1))) == (100, CODES - 1, True)
    assert offset.centre_code(100, CODES - 1) == 113


def test_no_passing_code_fails():
    with pytest.raises(SimulationError, match="no code passes"):
        offset.window(np.zeros(CODES, dtype=bool))


def test_narrow_window_fails():
    with pytest.raises(SimulationError, match="narrower"):
        offset.window(flags((50, 56)))
    assert offset.window(flags((50, 57)))[:2] == (50, 57)


def test_window_needs_every_code():
    with pytest.raises(SimulationError):
        offset.window(np.ones(CODES - 1, dtype=bool))


# DECISIONS FROM TRIALS

def test_passing_codes_from_a_walk():
    tried = [44, 45, 46, 76, 77, 78]
    passes = offset.passing_codes(slicer_trials(tried, 46, 76), VDD)
    assert offset.window(passes)[:2] == (46, 76)


def test_swapped_levels_give_no_window():
    # a slicer whose output is inverted decides both levels wrong everywhere
    trials = [(code, low, high) for code, high, low in slicer_trials([44, 45, 76, 77], 45, 76)]
    with pytest.raises(SimulationError, match="no code passes"):
        offset.window(offset.passing_codes(trials, VDD))


def test_unbracketed_step_fails():
    # the walk never saw a wrong low-level decision below code 50
    with pytest.raises(SimulationError, match="not bracketed"):
        offset.passing_codes(slicer_trials([50, 51, 76, 77], 40, 76), VDD)
    with pytest.raises(SimulationError, match="not bracketed"):
        offset.passing_codes(slicer_trials([44, 45, 70, 71], 45, 90), VDD)


def test_step_at_the_dac_end_needs_no_bracket():
    passes = offset.passing_codes(slicer_trials([0, 1, 30, 31], 0, 30), VDD)
    assert offset.window(passes) == (0, 30, True)


def test_non_monotonic_decisions_fail():
    trials = slicer_trials([44, 45, 46, 76, 77], 45, 76)
    trials.append((47, HIGH, HIGH))
    with pytest.raises(SimulationError, match="decides wrong above"):
        offset.passing_codes(trials, VDD)


def test_a_code_fails_when_any_of_its_trials_fails():
    trials = slicer_trials([44, 45, 46, 76, 77], 45, 76) + [(45, HIGH, HIGH)]
    passes = offset.passing_codes(trials, VDD)
    assert offset.window(passes)[:2] == (46, 76)


def test_undecided_output_is_wrong():
    assert list(offset.decide([0.0, 0.5, 0.7, 1.2], VDD)) == [0, -1, -1, 1]
    trials = slicer_trials([44, 45, 46, 76, 77], 45, 76)
    trials[1] = (45, HIGH, 0.4)
    assert offset.window(offset.passing_codes(trials, VDD))[:2] == (46, 76)


def test_missing_sample_fails():
    with pytest.raises(SimulationError):
        offset.passing_codes([(44, HIGH, float("nan")), (45, HIGH, LOW)], VDD)
    with pytest.raises(SimulationError):
        offset.passing_codes([], VDD)


# RESIDUAL

def test_worst_residual_is_the_larger_magnitude_in_both_orders():
    assert offset.worst_residual([-3.2, 2.0]) == pytest.approx(3.2)
    assert offset.worst_residual([2.0, -3.2]) == pytest.approx(3.2)
    assert offset.worst_residual([1.5, 4.5]) == pytest.approx(4.5)


def test_worst_residual_of_nothing_fails():
    with pytest.raises(SimulationError):
        offset.worst_residual([])
    with pytest.raises(SimulationError):
        offset.worst_residual([1.0, float("nan")])


def test_nominal_code_of_the_dac_range():
    assert offset.nominal_code(0.6, 1.2) == 0
    assert offset.nominal_code(1.08, 1.2) == CODES - 1
    assert offset.nominal_code(0.768, 1.2) == 44
    assert offset.nominal_code(0.888, 1.2) == 76


# LOG OF THE WALK

def test_read_trials_from_a_log():
    trials = offset.read_trials((offset.ROOT / "tests" / "cases" / "offset_walk.log").read_text())
    assert trials["even"][0] == (44, pytest.approx(1.1994, abs=1e-4), pytest.approx(1.1998, abs=1e-4))
    assert [trial[0] for trial in trials["odd"]] == [44, 45, 77, 76]
    passes = offset.passing_codes(trials["even"], VDD)
    assert offset.window(passes)[:2] == (45, 76)


@pytest.mark.parametrize("line", ["trial even 44 1.2", "trial even 44 1.2 x", "trial even 44.5 1.2 0.0",
                                  "trial sideways 44 1.2 0.0"])
def test_garbled_trial_line_fails(line):
    with pytest.raises(SimulationError):
        offset.read_trials(f"{line}\ntrial odd 44 1.2 0.0\n")


def test_log_without_a_slicer_fails():
    with pytest.raises(SimulationError, match="odd"):
        offset.read_trials("trial even 44 1.2 0.0\n")


# BENCH ON TRANSISTORS

def test_known_offset_is_trimmed(tmp_path):
    # nominal models, 15 mV in series with the even slicer's reference, none on the odd one
    bench = offset.Bench(tmp_path, "typical", known_offset={"even": 0.015})
    figures = offset.measure_bench(bench)
    lsb_mv = 1e3 * 0.4 * 1.2 / (CODES - 1)
    assert figures["even_slicer_offset_mv"] == pytest.approx(15, abs=2)
    assert abs(figures["odd_slicer_offset_mv"]) < 2
    assert figures["odd_window_first"] - figures["even_window_first"] in (3, 4, 5)
    assert figures["odd_code"] - figures["even_code"] in (3, 4, 5)
    assert abs(figures["even_residual_mv"]) < lsb_mv
    assert abs(figures["odd_residual_mv"]) < lsb_mv
    assert figures["residual_mv"] == pytest.approx(
        max(abs(figures["even_residual_mv"]), abs(figures["odd_residual_mv"])))


# CROSSED CORNERS

def test_crossing_headers_take_the_other_ends():
    crossings = {c.name: c.header() for c in crossed.CROSSINGS}
    slow_cold = crossings["slow_cold"]
    assert "mos_ss" in slow_cold and ".temp -20" in slow_cold and ".param vdd=1.14" in slow_cold
    assert "res_wcs" in slow_cold and ".param vddq=1.14" in slow_cold
    fast_hot = crossings["fast_hot_low"]
    assert "mos_ff" in fast_hot and ".temp 105" in fast_hot and "res_bcs" in fast_hot
    assert ".param vdd=1.14" in fast_hot and ".param vddq=1.14" in fast_hot
    assert "mos_ss" in crossings["ss_bcs"] and "res_bcs" in crossings["ss_bcs"] and "cap_bcs" in crossings["ss_bcs"]
    assert "mos_ff" in crossings["ff_wcs"] and "res_wcs" in crossings["ff_wcs"] and "cap_wcs" in crossings["ff_wcs"]
    for name in ("ss_bcs", "ff_wcs"):
        assert ".temp 25" in crossings[name] and ".param vdd=1.2" in crossings[name]


def test_target_bounds_and_magnitude():
    above = crossed.Target("b", "f", low=0.55)
    assert above.meets(0.6) and not above.meets(0.5)
    below = crossed.Target("b", "f", high=10)
    assert below.meets(-20) and not below.meets(11)
    size = crossed.Target("b", "f", high=5, magnitude=True)
    assert size.meets(-4.9) and size.meets(4.9)
    assert not size.meets(-18) and not size.meets(18)
    band = crossed.Target("b", "f", low=1.99, high=2.01)
    assert band.meets(2.0) and not band.meets(1.0) and not band.meets(4.0)


def test_judge_names_each_miss():
    targets = [crossed.Target("cml_bias", "ir_v", low=0.6), crossed.Target("cml_bias", "tail_ma", high=1)]
    records = [
        {"bench": "cml_bias", "crossing": "typical", "values": {"ir_v": 0.61, "tail_ma": 0.5}},
        {"bench": "cml_bias", "crossing": "slow_cold", "values": {"ir_v": 0.56, "tail_ma": 0.5}},
        {"bench": "cml_bias", "crossing": "ss_bcs", "values": {"ir_v": 0.62}},
        {"bench": "cml_bias", "crossing": "ff_wcs", "error": "timestep too small"},
    ]
    misses = crossed.judge(records, targets)
    assert misses[("cml_bias", "typical")] == []
    assert len(misses[("cml_bias", "slow_cold")]) == 1 and "ir_v = 0.56" in misses[("cml_bias", "slow_cold")][0]
    assert misses[("cml_bias", "ss_bcs")] == ["tail_ma was not printed"]
    assert "failed" in misses[("cml_bias", "ff_wcs")][0]


def test_report_marks_runs_that_are_missing_or_failed():
    records = [{"bench": "cml_bias", "crossing": "slow_cold", "values": {"ir_v": 0.56}, "cpu_s": 1.0},
               {"bench": "ck_ac", "crossing": "slow_cold", "error": "no convergence", "cpu_s": 2.0}]
    page = crossed.report(records, ["ck_ac", "cml_bias"], crossed.CROSSINGS[:2], [])
    assert page.startswith("Generated by `make crossed`")
    assert "| ck_ac | **run failed** | not run |" in page
    assert "| cml_bias | **" in page and "missed** | not run |" in page
