import importlib.util
import math
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("layout_dtc", ROOT / "layout" / "dtc.py")
dtc = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(dtc)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / "dtc.gds"
    dtc.draw(path)
    library = gdstk.read_gds(str(path))
    (top,) = library.top_level()
    return top


def test_every_bit_has_its_weight():
    bits = dtc.bit_map()
    assert len(bits) == 255
    assert set(bits) == {(row, column) for row in range(15) for column in range(17)}
    for bit in range(8):
        assert sum(1 for value in bits.values() if value == bit) == 2 ** bit


def test_lsb_sits_at_the_centre_and_msb_on_a_checkerboard():
    bits = dtc.bit_map()
    assert bits[(7, 8)] == 0
    assert all((row + column) % 2 == 0 for (row, column), value in bits.items() if value == 7)


def test_centroids_lie_within_one_pitch_of_the_centre():
    for bit, (dx, dy) in dtc.centroid_offsets(dtc.bit_map()).items():
        assert math.hypot(dx / dtc.UNIT_PITCH_X, dy / dtc.UNIT_PITCH_Y) <= 1.0, bit


def test_centroid_of_a_lopsided_map():
    # bit 1 in the first column, rows 0 and 2: two pitches left of the centre's row 7 and column 8
    bits = {(0, 0): 1, (2, 0): 1, (7, 8): 0}
    offsets = dtc.centroid_offsets(bits)
    assert offsets[0] == (0.0, 0.0)
    assert offsets[1] == pytest.approx((-8 * dtc.UNIT_PITCH_X, -6 * dtc.UNIT_PITCH_Y))
    assert offsets[1] != pytest.approx((8 * dtc.UNIT_PITCH_X, -6 * dtc.UNIT_PITCH_Y))


def test_contact_rows():
    assert dtc.contact_rows(0.42) == pytest.approx([0.21])
    rows = dtc.contact_rows(8.5)
    assert len(rows) == 21
    assert rows[0] - 0.085 >= 0.06 and 8.5 - rows[-1] - 0.085 >= 0.06
    assert rows[1] - rows[0] == pytest.approx(0.4)


def test_array_holds_the_units_and_the_ring(drawn):
    counts = {}
    for reference in drawn.references:
        counts[reference.cell.name] = counts.get(reference.cell.name, 0) + 1
    for bit in range(8):
        assert counts[f"dtc_unit_bit{bit}"] == 2 ** bit
    assert counts["dtc_dummy_low"] == 2 * 19
    assert counts["dtc_dummy_side"] == 2 * 15


def test_each_unit_reaches_its_own_gate_line(drawn):
    for reference in drawn.references:
        name = reference.cell.name
        if not name.startswith("dtc_unit_bit"):
            continue
        bit = int(name.removeprefix("dtc_unit_bit"))
        vias = [polygon for polygon in reference.cell.polygons if (polygon.layer, polygon.datatype) == (68, 44)]
        heights = sorted(round(polygon.bounding_box()[0][1] + 0.075, 3) for polygon in vias)
        line = round(0.25 + dtc.LINE_PITCH * bit, 3)
        pre = round(0.25 + dtc.LINE_PITCH * dtc.LINES.index("pre"), 3)
        assert heights[:2] == sorted([line, pre])


def test_every_port_is_labelled_on_metal(drawn):
    labels = {label.text for label in drawn.labels if (label.layer, label.texttype) == (69, 5)}
    assert labels == set(dtc.PORTS)

