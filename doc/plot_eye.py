"""Read eye at the slicer input from a lane run: python3 doc/plot_eye.py [RUN_FOLDER [IMAGE]]."""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from nowdq import channel, lane, measure, spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "doc" / "img" / "read_eye.png"

folder = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "run" / "lane-typical"
output = Path(sys.argv[2]) if len(sys.argv) > 2 else OUTPUT
wave = spice.read_wrdata(folder / "lane.txt")
when = json.loads((folder / "schedule.json").read_text())
t, pad = wave["time"], wave["v(dq)"]
vdd = float(np.max(wave["v(xdq.sclk)"]))
aperture = when["aperture"]

# fold the read burst on two UI, from the even slicer's clock edges
start = when["read_start"] + channel.delay()
stop = start + lane.BURST * lane.UI
edges, _ = measure.crossings(t, wave["v(xdq.sclk)"], vdd / 2)
edges = edges[(edges > start + lane.UI) & (edges < stop - lane.UI)]
figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
for edge in edges:
    grid = np.linspace(edge - lane.UI, edge + 3 * lane.UI, 400)
    axes.plot((grid - edge) * 1e12, np.interp(grid, t, pad), color="tab:blue", alpha=0.25, lw=0.8)
for name, clock, vref, colour in (("even", "v(xdq.sclk)", "v(xdq.vref_e)", "tab:red"),
                                  ("odd", "v(xdq.sclk_b)", "v(xdq.vref_o)", "tab:green")):
    own, _ = measure.crossings(t, wave[clock], vdd / 2)
    own = own[(own > start + lane.UI) & (own < stop - lane.UI)]
    level = float(np.mean(measure.sample(t, wave[vref], own)))
    # each slicer decides one aperture after its own clock edge
    instant = np.mean([edge - edges[edges <= edge].max() for edge in own if (edges <= edge).any()]) + aperture
    axes.plot([instant * 1e12], [level], "o", color=colour, label=f"{name} slicer decision instant and reference")
axes.set_xlabel("time from the even slicer's clock edge (ps)")
axes.set_ylabel("pad voltage (V)")
axes.set_title(f"read eye at the slicer input, {folder.name}, {len(edges)} clock periods", fontsize=9)
axes.legend(fontsize=8, loc="lower right")
axes.grid(True)
figure.tight_layout()
output.parent.mkdir(parents=True, exist_ok=True)
figure.savefig(output)
