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
OUTPUT = ROOT / "doc" / "img" / "layout.png"
BLOCKS = ["cml_pmux", "cml_clkdrv", "cml2cmos", "predrv"]
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
PIXELS_PER_UM = 40


def render(gds, png, width_pixels=None, margin_um=0.5):
    """A GDS drawn flat with the kit's layer colours, at PIXELS_PER_UM or width_pixels wide;
    returns its size in um."""
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_box(box.enlarged(margin_um, margin_um))
    scale = width_pixels / box.width() if width_pixels else PIXELS_PER_UM
    width = max(200, int(box.width() * scale))
    height = max(200, int(box.height() * scale))
    view.save_image(str(png), width, height)
    return box.width(), box.height()


def save_small(figure, output):
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    # a 64-colour palette keeps the committed image small
    Image.open(output).convert("RGB").convert("P", palette=Image.ADAPTIVE, colors=64).save(output, optimize=True)
    print(f"wrote {output}")


def main():
    missing = [name for name in BLOCKS if not (ROOT / "build" / "layout" / f"{name}.gds").exists()]
    if missing:
        sys.exit(f"missing layouts {missing}; run make layout")
    if not LAYER_PROPERTIES.exists():
        sys.exit(f"missing the kit's layer properties {LAYER_PROPERTIES}")
    figure, axes = plt.subplots(1, len(BLOCKS), figsize=(12, 4), dpi=100)
    with tempfile.TemporaryDirectory() as folder:
        for axis, name in zip(axes, BLOCKS):
            png = Path(folder) / f"{name}.png"
            width, height = render(ROOT / "build" / "layout" / f"{name}.gds", png)
            axis.imshow(mpimg.imread(png))
            axis.set_title(f"{name}\n{width:.1f} x {height:.1f} um")
            axis.axis("off")
    figure.tight_layout()
    save_small(figure, OUTPUT)


if __name__ == "__main__":
    main()
