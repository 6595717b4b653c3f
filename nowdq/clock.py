"""Clock bench: FFT fundamental at the multiplexer clock pins, 1 GHz and 500 MHz, on transistors."""

import argparse
import os
import sys

from nowdq import lane, measure, spice
from nowdq.spice import ROOT, SimulationError

FREQUENCIES = {"amp_1g_mvppd": 1e9, "amp_500m_mvppd": 500e6}


def amplitude_mvppd(bench, frequency):
    """Fundamental of ck_p - ck_n over the last whole periods, with the transmit path as its load."""
    period = 1 / frequency
    wave = bench.tx_wave(lane.Codes().dcc_tx, period)
    t = wave["time"]
    keep = t > t[-1] - 4 * period
    return 1e3 * measure.fundamental_vpp(t[keep], (wave["v(ck_p)"] - wave["v(ck_n)"])[keep], frequency)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run" / f"clock-{args.corner}"
    try:
        bench = lane.Lane(folder, args.corner, cells=lane.CLOCK_CELLS)
        figures = {name: amplitude_mvppd(bench, f) for name, f in FREQUENCIES.items()}
    except (SimulationError, ValueError) as exc:
        print(f"clock bench failed: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
