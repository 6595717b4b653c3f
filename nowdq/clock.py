"""Clock bench: FFT fundamental at the multiplexer clock pins, 1 GHz and 500 MHz, on transistors."""

import argparse
import os
import sys

from nowdq import measure
from nowdq.codes import Codes
from nowdq.decks import CLOCK_CELLS, Deck
from nowdq.spice import ROOT, SimulationError

FREQUENCIES = {"amp_1g_mvppd": 1e9, "amp_500m_mvppd": 500e6}


def amplitude_mvppd(deck, frequency):
    """Fundamental of ck_p - ck_n over the last whole periods, with the transmit path as its load.

    At 500 MHz the transmit path runs in half mode (half = 1), as it does in use.
    """
    period = 1 / frequency
    wave = deck.tx_wave(Codes().dcc_tx, period)
    t = wave["time"]
    keep = t > t[-1] - 4 * period
    return 1e3 * measure.fundamental_vpp(t[keep], (wave["v(ck_p)"] - wave["v(ck_n)"])[keep], frequency)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run" / f"clock-{args.corner}"
    try:
        deck = Deck(folder, args.corner, cells=CLOCK_CELLS)
        figures = {name: amplitude_mvppd(deck, f) for name, f in FREQUENCIES.items()}
    except (SimulationError, ValueError) as exc:
        print(f"clock bench failed: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.1f}")
    print(f"{deck.runs} ngspice runs, {deck.cpu:.0f} s CPU in ngspice", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
