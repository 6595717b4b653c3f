import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("fix_gds", ROOT / "layout" / "fix_gds.py")
fix_gds = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fix_gds)


def write_resistor(path, nsd=False):
    """A top cell holding one resistor cell: a 1 x 4 um body between two 1 x 0.5 um poly heads."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    resistor = layout.create_cell("resistor")
    resistor.shapes(layout.layer(128, 0)).insert(db.Box(0, 500, 1000, 4500))
    resistor.shapes(layout.layer(5, 0)).insert(db.Box(0, 0, 1000, 500))
    resistor.shapes(layout.layer(5, 0)).insert(db.Box(0, 4500, 1000, 5000))
    resistor.shapes(layout.layer(5, 0)).insert(db.Box(3000, 0, 3200, 5000))  # a gate elsewhere
    if nsd:
        resistor.shapes(layout.layer(7, 0)).insert(db.Box(0, 500, 1000, 4500))
    top.insert(db.CellInstArray(resistor.cell_index(), db.Trans(db.Point(10000, 0))))
    layout.write(str(path))


def extblock(path):
    layout = db.Layout()
    layout.read(str(path))
    cells = {cell.name: db.Region(cell.shapes(layout.layer(111, 0))) for cell in layout.each_cell()}
    return cells, layout.dbu


def test_extblock_covers_body_and_heads_in_the_resistor_cell(tmp_path):
    write_resistor(tmp_path / "in.gds")
    assert fix_gds.fix(str(tmp_path / "in.gds"), str(tmp_path / "out.gds")) == 1
    cells, dbu = extblock(tmp_path / "out.gds")
    assert cells["top"].is_empty()
    block = cells["resistor"]
    assert block.bbox() == db.Box(-180, -180, 1180, 5180)
    assert block.area() == 1360 * 5360
    assert (block & db.Region(db.Box(3000, 0, 3200, 5000))).is_empty()


def test_rhigh_is_refused(tmp_path):
    write_resistor(tmp_path / "in.gds", nsd=True)
    with pytest.raises(SystemExit):
        fix_gds.fix(str(tmp_path / "in.gds"), str(tmp_path / "out.gds"))


def test_missing_input_fails(tmp_path):
    with pytest.raises(RuntimeError):
        fix_gds.fix(str(tmp_path / "none.gds"), str(tmp_path / "out.gds"))
