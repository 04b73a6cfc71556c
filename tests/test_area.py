import klayout.db as db
import pytest

from brovtmeas import MeasureError
from brovtmeas.area import placed_area_um2


def sheet(tmp_path, placements, core_box=(0, 0, 100_000, 80_000)):
    layout = db.Layout()
    layout.dbu = 0.001
    top, core = layout.create_cell("brovt"), layout.create_cell("core")
    metal = layout.layer(70, 20)
    core.shapes(metal).insert(db.Box(*core_box))
    top.shapes(metal).insert(db.Box(0, 0, 150_000, 90_000))
    for x, y in placements:
        top.insert(db.CellInstArray(core.cell_index(), db.Trans(x, y)))
    path = tmp_path / "brovt.gds"
    layout.write(str(path))
    return path


def test_known_areas(tmp_path):
    core, whole = placed_area_um2(sheet(tmp_path, [(2_000, 3_000)]), "brovt", "core")
    assert core == pytest.approx(8_000.0)
    assert whole == pytest.approx(150 * 90)


def test_unequal_sides_in_both_orders(tmp_path):
    wide = placed_area_um2(sheet(tmp_path, [(0, 0)], (0, 0, 120_000, 50_000)), "brovt", "core")[0]
    tall = placed_area_um2(sheet(tmp_path, [(0, 0)], (0, 0, 50_000, 120_000)), "brovt", "core")[0]
    assert wide == tall == pytest.approx(6_000.0)


@pytest.mark.parametrize("placements", [[], [(0, 0), (0, 90_000)]])
def test_core_placed_other_than_once_fails(tmp_path, placements):
    with pytest.raises(MeasureError, match="not once"):
        placed_area_um2(sheet(tmp_path, placements), "brovt", "core")


def test_missing_or_garbled_layout_fails(tmp_path):
    with pytest.raises(MeasureError, match="no layout"):
        placed_area_um2(tmp_path / "none.gds", "brovt", "core")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file")
    with pytest.raises(MeasureError):
        placed_area_um2(garbled, "brovt", "core")
    with pytest.raises(MeasureError, match="no cell"):
        placed_area_um2(sheet(tmp_path, [(0, 0)]), "brovt", "absent")
