"""The rx_clock bench's own measures on an ideal read clock whose every figure is known.

A copy of the deck gets tests/cases/rx_clock_ideal.spice in place of its read clock and its
slicer clock loads; the measures are the deck's own.
"""

from pathlib import Path

import pytest

from nowdq import spice
from nowdq.crossed import deck_cells
from nowdq.spice import ROOT

IDEAL = (Path(__file__).parent / "cases" / "rx_clock_ideal.spice").read_text()
DECK = (ROOT / "benches" / "blocks" / "rx_clock.sp").read_text()


def section(text, start, end):
    first = text.index(start)
    return first, text.index(end, first)


def ideal_deck(edit=lambda text: text):
    clock_end = IDEAL.index("* SLICER CLOCK LOADS\n")
    clock, loads = edit(IDEAL[:clock_end]), IDEAL[clock_end:]
    deck = DECK
    start, end = section(deck, "* SLICER CLOCK LOADS\n", ".control\n")
    deck = deck[:start] + loads + "\n" + deck[end:]
    start, end = section(deck, "* READ CLOCK\n", "* MODE AND CODE\n")
    return deck[:start] + clock + "\n" + deck[end:]


def run(deck, tmp_path):
    """The figures the deck prints at typical, as the block bench runner takes them."""
    folder = spice.prepare(tmp_path / "run", "typical", deck_cells(deck))
    return spice.run(deck, folder, "ideal", timeout=spice.deck_timeout(deck))


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    return run(ideal_deck(), tmp_path_factory.mktemp("ideal"))


def test_the_deck_carries_the_read_clock_level_as_it_is():
    level = (ROOT / "spice" / "rx_clock.spice").read_text()
    subckt = level[level.index(".subckt rx_clock"):level.index(".ends rx_clock")]
    start, end = section(DECK, "* READ CLOCK\n", "* MODE AND CODE\n")
    assert subckt in DECK[start:end]


def test_delays_are_the_worst_of_the_codes(figures):
    assert figures["pi_to_sclk_ps"] == pytest.approx(259.6, abs=1)
    assert figures["converter_to_sclk_ps"] == pytest.approx(199.6, abs=1)
    assert figures["pi_to_sclk_half_ps"] == pytest.approx(253.2, abs=1)
    assert figures["converter_to_sclk_half_ps"] == pytest.approx(193.2, abs=1)


def test_spacing_error_keeps_its_sign_and_the_largest_magnitude(figures):
    assert figures["spacing_error_ps"] == pytest.approx(-7.4, abs=1)
    assert figures["spacing_error_half_ps"] == pytest.approx(2.2, abs=1)


def test_pad_to_reference_and_replica_and_their_difference(figures):
    # the line's delayed edge is read at the deck's 15 ps step, to about 2 ps in half mode
    for mode in ("", "_half"):
        assert figures[f"pad_to_ref{mode}_ps"] == pytest.approx(90, abs=2.5)
        assert figures[f"replica{mode}_ps"] == pytest.approx(110, abs=1)
        assert figures[f"replica_error{mode}_ps"] == pytest.approx(20, abs=2.5)


def test_duty_runts_and_divider(figures):
    for mode in ("", "_half"):
        assert figures[f"sclk_duty{mode}"] == pytest.approx(0.5, abs=0.005)
        assert figures[f"runts{mode}"] == 0
        assert figures[f"divider_ratio{mode}"] == pytest.approx(1, abs=0.005)


def test_the_worst_code_is_found_in_either_order(tmp_path):
    deck = ideal_deck().replace("set full_codes = ( 0 96 )", "set full_codes = ( 96 0 )")
    values = run(deck, tmp_path)
    assert values["pi_to_sclk_ps"] == pytest.approx(259.6, abs=1)
    assert values["spacing_error_ps"] == pytest.approx(-7.4, abs=1)


def test_an_sclk_that_never_toggles_fails(tmp_path):
    def stuck(text):
        line = next(line for line in text.splitlines() if line.startswith("bsclk "))
        return text.replace(line, "bsclk sclk vss v = 0")

    with pytest.raises(spice.SimulationError, match="failed"):
        run(ideal_deck(stuck), tmp_path)
