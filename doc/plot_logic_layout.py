import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.image as mpimg
import matplotlib.pyplot as plt

from plot_layout import LAYER_PROPERTIES, ROOT, render, save_small

OUTPUT = ROOT / "doc" / "img" / "logic_layout.png"
GDS = ROOT / "build" / "run" / "flow" / "orfs" / "results" / "ihp-sg13g2" / "nowdq_ctrl" / "base" / "6_final.gds"
PIXELS = 800


def main():
    gds = Path(sys.argv[1]) if len(sys.argv) > 1 else GDS
    if not gds.exists():
        sys.exit(f"missing the routed logic {gds}; run python3 -m nowdq.flow")
    if not LAYER_PROPERTIES.exists():
        sys.exit(f"missing the kit's layer properties {LAYER_PROPERTIES}")
    with tempfile.TemporaryDirectory() as folder:
        png = Path(folder) / "logic.png"
        width, height = render(gds, png, width_pixels=PIXELS, margin_um=2.0)
        image = mpimg.imread(png)
    figure, axis = plt.subplots(figsize=(5, 5 * height / width + 0.4), dpi=100)
    axis.imshow(image)
    axis.set_title(f"nowdq_ctrl, routed in the stock flow, {width:.0f} x {height:.0f} um")
    axis.axis("off")
    figure.tight_layout()
    save_small(figure, OUTPUT)


if __name__ == "__main__":
    main()
