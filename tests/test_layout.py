"""Slice layout skeleton tests."""

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from opwor import library
from opwor import template as slice_template
from opwor.layout.canvas import Canvas, LayoutError
from opwor.layout.layers import gds

ROOT = Path(__file__).resolve().parent.parent
CELLS = tuple(library.cells())
TEMPLATE = slice_template.load()
SITE = TEMPLATE.site("opwor_slice")


def um(value):
    return TEMPLATE.to_dbu(value)


class Gds:
    """Shapes of one slice read back from its GDS."""

    def __init__(self, path):
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.top = self.layout.top_cell()

    def _index(self, layer, purpose):
        return self.layout.find_layer(db.LayerInfo(*gds(layer, purpose)))

    def region(self, layer, purpose="drawing"):
        index = self._index(layer, purpose)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def boxes(self, layer, purpose="pin"):
        index = self._index(layer, purpose)
        if index is None:
            return []
        return [polygon.bbox() for polygon in db.Region(self.top.begin_shapes_rec(index)).each() if polygon.is_box()]

    def texts(self, layer, string=None):
        index = self._index(layer, "text")
        if index is None:
            return []
        found = [shape.text for shape in self.top.shapes(index).each() if shape.is_text()]
        return [text for text in found if string is None or text.string == string]


@pytest.fixture(scope="module")
def slices(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    print(f"layout: building {', '.join(CELLS)} in {out}")
    result = subprocess.run([sys.executable, "-m", "opwor.layout", *CELLS, "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(result.stdout, end="")
    assert result.returncode == 0, result.stderr
    return {cell: Gds(out / f"{cell}.gds") for cell in CELLS}


def site_of(shapes):
    """The template site as tall as the slice's prBoundary."""
    box = shapes.region(TEMPLATE.boundary_layer, "boundary").bbox()
    return TEMPLATE.site_for_height(round(box.height() * shapes.layout.dbu, 6))


def check_strip(shapes, layer, net, left, right, height):
    """One metal strip from bottom to top side, with its pin and label."""
    strip = db.Box(um(left), 0, um(right), um(height))
    touching = list(shapes.region(layer).interacting(db.Region(strip)).each())
    assert len(touching) == 1, f"{net}: {len(touching)} {layer} shapes meet the strip"
    assert touching[0].is_box() and touching[0].bbox() == strip, f"{net}: {touching[0]} is not {strip}"
    assert strip in shapes.boxes(layer, "pin"), f"{net}: no {layer} pin {strip}"
    labels = shapes.texts(layer, net)
    assert any(strip.contains(db.Point(text.x, text.y)) for text in labels), f"{net}: no label on the strip"


# buses, spines, rails and boundary

@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("bus", TEMPLATE.drawn_buses, ids=lambda bus: bus.net)
def test_bus(slices, cell, bus):
    print(f"layout: {cell} bus {bus.net} on {bus.layer} from {bus.left:.3f} to {bus.right:.3f}")
    check_strip(slices[cell], bus.layer, bus.net, bus.left, bus.right, site_of(slices[cell]).height)


@pytest.mark.parametrize("spine", TEMPLATE.spines, ids=lambda spine: spine.net)
def test_tap_spine(slices, spine):
    print(f"layout: opwor_tap_1 spine {spine.net} on {spine.layer} from {spine.left} to {spine.right}")
    assert spine.layer == "Metal3"
    check_strip(slices["opwor_tap_1"], spine.layer, spine.net, spine.left, spine.right, SITE.height)


@pytest.mark.parametrize("cell", CELLS)
def test_rails(slices, cell):
    shapes = slices[cell]
    layer = TEMPLATE.rail_layer
    metal = shapes.region(layer)
    half = TEMPLATE.rail_width / 2
    keepout = TEMPLATE.keepout
    site = site_of(shapes)
    rails = TEMPLATE.rails(site.height)
    rows = round(site.height / TEMPLATE.row)
    assert rails == [("VSS" if row % 2 == 0 else "VDD", row * TEMPLATE.row) for row in range(rows + 1)]

    for net, y in rails:
        print(f"layout: {cell} rail {net} at y = {y}")
        rail = db.Box(0, um(y - half), um(site.width), um(y + half))

        # check cover, pin and label
        assert (db.Region(rail) - metal).is_empty(), f"{net}: rail is not fully drawn"
        assert rail in shapes.boxes(layer, "pin"), f"{net}: no rail pin {rail}"
        assert any(text.y == um(y) for text in shapes.texts(layer, net)), f"{net}: no label on the rail"

        # check width at both sides
        for x0, x1 in ((0, keepout), (site.width - keepout, site.width)):
            side = db.Region(db.Box(um(x0), um(y - 1.0), um(x1), um(y + 1.0)))
            expected = side & db.Region(rail)
            assert ((metal & side) ^ expected).is_empty(), f"{net}: rail is not {TEMPLATE.rail_width} um wide at x = {x0}"


@pytest.mark.parametrize("cell", CELLS)
def test_boundary(slices, cell):
    print(f"layout: {cell} boundary")
    boundary = slices[cell].region(TEMPLATE.boundary_layer, "boundary")
    site = site_of(slices[cell])
    print(f"layout: {cell} on site {site.name}")
    assert list(boundary.each()) == [db.Polygon(db.Box(0, 0, um(site.width), um(site.height)))]


# probed node of the domino

def subckt_ports(path):
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            return words[2:]
    raise AssertionError(f"no .subckt in {path}")


def test_domino_probe_label(slices):
    shapes = slices["opwor_domino_or8_1"]
    labels = shapes.texts("Metal1", "X")
    assert len(labels) == 1, f"{len(labels)} X labels on Metal1"
    point = db.Point(labels[0].x, labels[0].y)
    print(f"layout: X label at {point}")

    # check metal under it
    probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    assert (probe - shapes.region("Metal1")).is_empty(), "X label is off Metal1"

    # check no pin
    pins = [box for box in shapes.boxes("Metal1", "pin") if box.contains(point)]
    assert not pins, f"X label sits on Metal1 pin {pins}"

    # check not a port
    ports = subckt_ports(ROOT / "cells" / "opwor_domino_or8_1" / "opwor_domino_or8_1.spice")
    print(f"layout: domino ports {' '.join(ports)}")
    assert "X" not in ports
    assert set(TEMPLATE.bus_nets) <= set(ports)


# generator refusals

@pytest.mark.parametrize("coordinates", [
    (0, 0, 0.0025, 0.20),
    (0, 0, 0.20, 0.001),
    (0.9625, 0, 1.20, 0.20),
], ids=["half-grid", "one-dbu", "off-track-edge"])
def test_canvas_refuses_off_grid(coordinates):
    canvas = Canvas("probe", TEMPLATE)
    with pytest.raises(LayoutError) as caught:
        canvas.rect("Metal1", *coordinates)
    print(f"layout: refused, {caught.value}")
    assert "off the 0.005 um grid" in str(caught.value)


def test_canvas_takes_grid_values():
    canvas = Canvas("probe", TEMPLATE)
    box = canvas.rect("Metal1", 0, 0, 0.005, 0.20)
    print(f"layout: drew {box}")
    assert box == db.Box(0, 0, 5, 200)


def test_canvas_refuses_off_grid_label():
    canvas = Canvas("probe", TEMPLATE)
    with pytest.raises(LayoutError):
        canvas.label("Metal1", "X", 0.0025, 0)


def test_generator_reports_bad_template(tmp_path):
    template = tmp_path / "slice.toml"
    template.write_text(slice_template.DEFAULT.read_text().replace("x = 0.96\n", "x = 0.965\n"))
    result = subprocess.run([sys.executable, "-m", "opwor.layout", "opwor_tap_1", "--out", str(tmp_path),
                             "--template", str(template)], cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(f"layout: {result.stderr.strip()}")
    assert result.returncode != 0
    assert "template:" in result.stderr and "bus PCLK centre" in result.stderr
    assert "Traceback" not in result.stderr
    assert not (tmp_path / "opwor_tap_1.gds").exists()
