import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay
import matplotlib

matplotlib.use("Agg")
import matplotlib.image as mpimg
import matplotlib.pyplot as plt
from PIL import Image

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "doc" / "img" / "logic_layout.png"
GDS = ROOT / "build" / "run" / "flow" / "orfs" / "results" / "ihp-sg13g2" / "nowdq_ctrl" / "base" / "6_final.gds"
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
PIXELS = 800


def main():
    gds = Path(sys.argv[1]) if len(sys.argv) > 1 else GDS
    if not gds.exists():
        sys.exit(f"missing the routed logic {gds}; run python3 -m nowdq.flow")
    if not LAYER_PROPERTIES.exists():
        sys.exit(f"missing the kit's layer properties {LAYER_PROPERTIES}")
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_box(box.enlarged(2.0, 2.0))
    height = int(PIXELS * box.height() / box.width())

    figure, axis = plt.subplots(figsize=(5, 5 * height / PIXELS + 0.4), dpi=100)
    with tempfile.TemporaryDirectory() as folder:
        png = Path(folder) / "logic.png"
        view.save_image(str(png), PIXELS, height)
        axis.imshow(mpimg.imread(png))
    axis.set_title(f"nowdq_ctrl, routed in the stock flow, {box.width():.0f} x {box.height():.0f} um")
    axis.axis("off")
    figure.tight_layout()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT)
    # a 64-colour palette keeps the committed image small
    Image.open(OUTPUT).convert("RGB").convert("P", palette=Image.ADAPTIVE, colors=64).save(OUTPUT, optimize=True)
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()
