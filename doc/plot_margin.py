import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from nowdq import model  # noqa: E402
from nowdq.codes import Codes  # noqa: E402

OUTPUT = ROOT / "doc" / "img" / "margin_scan.png"


def slack_map(eye, thresholds):
    """Smaller of setup and hold slack at every phase and threshold, NaN where a bit is decided wrong."""
    slack = np.full((thresholds.size, eye.phases.size), np.nan)
    for row, threshold in enumerate(thresholds):
        inside = (eye.upper > threshold) & (eye.lower < threshold)
        edges = np.flatnonzero(np.diff(inside.astype(int)))
        for start, stop in zip(edges[::2] + 1, edges[1::2] + 1):
            if not inside[start]:
                continue
            left, right = eye.edges(threshold, eye.phases[start])
            span = eye.phases[start:stop]
            slack[row, start:stop] = np.minimum(span - left, right - span)
    return slack


def main(argv=None):
    parser = argparse.ArgumentParser(description="read margin scan against sampling phase and reference")
    parser.add_argument("record", help="characterisation record (JSON)")
    parser.add_argument("output", nargs="?", default=str(OUTPUT))
    parser.add_argument("--codes", help="dcc_tx=N,dcc_rx=N,pi=N,vref_even=N,vref_odd=N")
    args = parser.parse_args(argv)

    char = model.load(args.record)
    codes = Codes.parse(args.codes) if args.codes else model.ideal_codes(char)
    margin = model.read_margin(char, codes)
    eye = model.peak_eye(char, step=2e-12)
    ui = char.ui
    dac = np.asarray(char.dac)
    loss = margin.loss

    figure, (left_axes, right_axes) = plt.subplots(1, 2, figsize=(10, 4), dpi=90)

    # ERROR-FREE REGION
    slack = slack_map(eye, dac) - loss
    image = left_axes.pcolormesh(eye.phases / ui, dac, np.where(slack > 0, slack / ui, np.nan),
                                 shading="nearest", cmap="viridis", vmin=0, rasterized=True)
    left_axes.contour(eye.phases / ui, dac, np.nan_to_num(slack, nan=-ui), levels=[0.0], colors="k",
                      linewidths=0.8)
    colours = {"even": "tab:red", "odd": "tab:orange"}
    clock = model.ClockModel(char)
    for name, phase, code in zip(("even", "odd"), model.slicer_phases(clock, char, codes),
                                 (codes.vref_even, codes.vref_odd)):
        left_axes.plot(phase / ui, dac[code] + char.slicer.offset, "o", color=colours[name], ms=5,
                       label=f"{name} slicer at lock, code {code}")
    figure.colorbar(image, ax=left_axes, label="setup or hold slack left (UI)")
    left_axes.set_xlim(-0.75, 0.75)
    left_axes.set_xlabel("sampling instant after the clock edge at the pad (UI)")
    left_axes.set_ylabel("reference (V)")
    left_axes.set_title("error-free region, peak-distortion eye", fontsize=9)
    left_axes.legend(fontsize=7, loc="lower left")

    # BATHTUB AT EACH SLICER'S REFERENCE
    for slicer in margin.slicers:
        row = int(np.argmin(abs(dac - slicer["threshold_v"])))
        right_axes.plot(eye.phases / ui, slack[row] / ui, color=colours[slicer["name"]],
                        ls="-" if slicer["name"] == "even" else "--",
                        label=f"{slicer['name']}: setup + hold {slicer['margin_ui']:.3f} UI over the run")
        start = slicer["left_s"] + loss + slicer["setup_s"]
        stop = slicer["right_s"] - loss - slicer["hold_s"]
        right_axes.axvspan(start / ui, stop / ui, color=colours[slicer["name"]], alpha=0.2)
    right_axes.axhline(0, color="k", lw=0.8)
    right_axes.set_xlim(-0.75, 0.75)
    right_axes.set_ylim(bottom=-0.05)
    right_axes.set_xlabel("sampling instant after the clock edge at the pad (UI)")
    right_axes.set_ylabel("slack left (UI)")
    right_axes.set_title("slack at each reference, shaded over the ramp and step", fontsize=9)
    right_axes.legend(fontsize=7, loc="upper right")
    figure.suptitle(f"{char.corner} corner model: read margin {margin.margin_ui:.3f} UI", fontsize=10)
    right_axes.grid(True)

    figure.tight_layout()
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    print(f"{output}: read margin {margin.margin_ui:.3f} UI, worst run {margin.worst_run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
