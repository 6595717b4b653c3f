"""The cml_pi benches' own measures on an ideal chain whose every figure is known.

A copy of each deck gets tests/cases/cml_pi_ideal_chain.spice in place of its chain and slicer
loads, and the sweeps take 8 codes instead of 256; the measures are the decks' own.
"""

from pathlib import Path

import pytest

from nowdq import spice
from nowdq.crossed import deck_cells
from nowdq.spice import ROOT

IDEAL = Path(__file__).parent / "cases" / "cml_pi_ideal_chain.spice"
CODES = 8


def ideal_deck(bench, edit=lambda text: text):
    deck = (ROOT / "benches" / "blocks" / f"{bench}.sp").read_text()
    start, end = deck.index("* CHAIN\n"), deck.index("* WIRES\n")
    deck = deck[:start] + edit(IDEAL.read_text()) + "\n" + deck[end:]
    return deck.replace("set codes = 256", f"set codes = {CODES}")


def run(deck, tmp_path):
    """The figures the deck prints at typical, as the block bench runner takes them."""
    folder = spice.prepare(tmp_path / "run", "typical", deck_cells(deck))
    return spice.run(deck, folder, "ideal", timeout=spice.deck_timeout(deck))


@pytest.mark.parametrize("bench, mode, period_ps", [("cml_pi", "full", 1000), ("cml_pi_half", "half", 2000)])
def test_ideal_chain_gives_its_steps_delays_edges_and_currents(bench, mode, period_ps, tmp_path):
    values = run(ideal_deck(bench), tmp_path)
    step = period_ps / 256
    assert values[f"monotonic_{mode}"] == 1
    assert values[f"step_max_{mode}_ps"] == pytest.approx(step, abs=0.1)
    assert values[f"step_min_{mode}_ps"] == pytest.approx(step, abs=0.1)
    assert values[f"turn_{mode}_ps"] == pytest.approx(CODES * step, abs=0.5)
    assert values[f"current_pi_{mode}_ma"] == pytest.approx(1, abs=0.01)
    assert values[f"current_quad_{mode}_ma"] == pytest.approx(2, abs=0.01)
    assert values[f"runts_{mode}"] == 0
    assert values[f"divider_slips_{mode}"] == 0
    assert values[f"sclk_edges_{mode}"] == pytest.approx(CODES * 2 * (1 + 1 / 256), abs=1)
    if mode == "full":
        assert values["pi_to_sclk_ps"] == pytest.approx(400, abs=1)
        assert values["converter_to_sclk_ps"] == pytest.approx(350, abs=1)


def test_ideal_chain_gives_its_supply_shifts_in_both_modes(tmp_path):
    values = run(ideal_deck("cml_pi_supply"), tmp_path)
    # 400 ps a unit of scale above 1 and 600 below it: the two supplies must not swap
    for mode in ("full", "half"):
        assert values[f"shift_plus5_max_{mode}_ps"] == pytest.approx(20, abs=0.5)
        assert values[f"shift_minus5_max_{mode}_ps"] == pytest.approx(30, abs=0.5)
        assert values[f"lost_edges_{mode}"] == 0


def test_sclk_edges_that_never_come_are_counted_lost(tmp_path):
    # at -5 % sclk is held high from 2.55 to 3.5 periods into the holds of codes 128 to 224,
    # over the low phase before each measured edge, so that edge never comes
    def lost(text):
        sclk = next(line for line in text.splitlines() if line.startswith("bsclk "))
        place = "((time - first)/hold - floor((time - first)/hold))*hold/period"
        gate = f"(scale < 1)*(v(ideal_code) > 127.5)*({place} > 2.55)*({place} < 3.5)"
        held = sclk.replace("v = level*(", f"v = level*max({gate}, ", 1) + ")"
        return text.replace(sclk, held)

    values = run(ideal_deck("cml_pi_supply", lost), tmp_path)
    for mode in ("full", "half"):
        assert values[f"lost_edges_{mode}"] == 4
        assert values[f"shift_plus5_max_{mode}_ps"] == pytest.approx(20, abs=0.5)
        assert values[f"shift_minus5_max_{mode}_ps"] == pytest.approx(30, abs=0.5)


def test_a_glitch_in_a_high_phase_of_sclk_counts_three_runts(tmp_path):
    # sclk of the full-mode chain is high from 21.0 to 21.5 ns (plus the codes' few ps);
    # a 100 ps low pulse at 21.2 ns leaves a high, a low and a high under 0.4 of a period
    def glitch(text):
        sclk = next(line for line in text.splitlines() if line.startswith("bsclk "))
        return text.replace(sclk, sclk + " * (time < 21.2n || time > 21.3n)")

    values = run(ideal_deck("cml_pi", glitch), tmp_path)
    assert values["runts_full"] == 3
    assert values["monotonic_full"] == 1


def test_an_sclk_that_never_toggles_fails(tmp_path):
    def stuck(text):
        sclk = next(line for line in text.splitlines() if line.startswith("bsclk "))
        return text.replace(sclk, "bsclk sclk 0 v = 0")

    with pytest.raises(spice.SimulationError, match="failed"):
        run(ideal_deck("cml_pi", stuck), tmp_path)


def test_a_divider_at_the_clock_rate_slips_in_every_window(tmp_path):
    # ck_rx500 at sclk's rate rises twice in each of the 8 windows of two sclk periods (8 slips),
    # and ck_rx250, still at four periods, misses every other window of two ck_rx500 periods (4)
    def fast_divider(text):
        div = next(line for line in text.splitlines() if line.startswith("bdiv500 "))
        return text.replace(div, div.replace("sin(pi*", "sin(2*pi*"))

    values = run(ideal_deck("cml_pi", fast_divider), tmp_path)
    assert values["divider_slips_full"] == 12
