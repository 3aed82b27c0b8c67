import gdstk
import pytest

from cadfrac import plot_layout


def test_missing_gds_fails(tmp_path):
    with pytest.raises(SystemExit, match="no GDS"):
        plot_layout.read_layers(tmp_path / "dtc.gds")


def test_layers_are_read_through_references(tmp_path):
    library = gdstk.Library()
    unit = library.new_cell("unit")
    unit.add(gdstk.rectangle((0, 0), (2, 2), layer=89, datatype=44))
    top = library.new_cell("top")
    top.add(gdstk.Reference(unit, (0, 0)), gdstk.Reference(unit, (10, 0)))
    top.add(gdstk.rectangle((0, 0), (1, 1), layer=99, datatype=0))
    path = tmp_path / "top.gds"
    library.write_gds(str(path))
    name, ((x0, _), (x1, _)), layers = plot_layout.read_layers(path)
    assert name == "top"
    assert len(layers[(89, 44)]) == 2
    assert (x0, x1) == (0, 12)


def test_gds_without_plotted_layers_fails(tmp_path):
    library = gdstk.Library()
    library.new_cell("top").add(gdstk.rectangle((0, 0), (1, 1), layer=99, datatype=0))
    path = tmp_path / "top.gds"
    library.write_gds(str(path))
    with pytest.raises(SystemExit, match="none of the plotted layers"):
        plot_layout.read_layers(path)
