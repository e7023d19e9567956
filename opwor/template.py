"""Slice template loader."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from opwor.layout.layers import LAYERS

ROOT = Path(__file__).resolve().parent.parent
DEFAULT = ROOT / "template" / "slice.toml"

# Database unit of every layout, in um.
DBU = 0.001


class TemplateError(Exception):
    pass


@dataclass(frozen=True)
class Site:
    name: str
    width: float
    height: float
    cls: str
    symmetry: str


@dataclass(frozen=True)
class Bus:
    net: str
    layer: str
    x: float
    width: float
    drawn: bool
    meaning: str

    @property
    def left(self):
        return self.x - self.width / 2

    @property
    def right(self):
        return self.x + self.width / 2


@dataclass(frozen=True)
class Spine:
    net: str
    layer: str
    left: float
    right: float


@dataclass(frozen=True)
class Template:
    path: Path
    version: int
    grid: float
    track: float
    row: float
    sites: dict
    rail_layer: str
    rail_width: float
    substrate_tie_height: float
    nwell_tie_height: float
    contact_first: float
    contact_pitch: float
    nwell_bottom: float
    nwell_over_rail: float
    nwell_side: float
    psd_tie_half: float
    psd_band_bottom: float
    psd_band_top: float
    psd_side: float
    keepout: float
    boundary_layer: str
    buses: tuple
    spines: tuple
    tap_distance: float

    def site(self, name):
        if name not in self.sites:
            raise TemplateError(f"{self.path}: no site named {name}")
        return self.sites[name]

    def site_for_height(self, height):
        for site in self.sites.values():
            if abs(site.height - height) < 1e-9:
                return site
        raise TemplateError(f"{self.path}: no site is {height} um tall")

    @property
    def drawn_buses(self):
        return tuple(bus for bus in self.buses if bus.drawn)

    @property
    def bus_nets(self):
        return tuple(bus.net for bus in self.drawn_buses)

    def rails(self, height):
        """(net, y) of every rail of a slice this tall, bottom first."""
        rows = round(height / self.row)
        return [("VSS" if index % 2 == 0 else "VDD", index * self.row) for index in range(rows + 1)]

    def to_dbu(self, value):
        return round(value / DBU)


def _get(table, key, kind, where):
    if key not in table:
        raise TemplateError(f"{where}: missing value '{key}'")
    value = table[key]
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if not isinstance(value, kind) or (kind is not bool and isinstance(value, bool)):
        raise TemplateError(f"{where}: '{key}' = {value!r} is not a {kind.__name__}")
    if kind is float and not math.isfinite(value):
        raise TemplateError(f"{where}: '{key}' = {value!r} is not a finite number")
    return value


def _table(value, where):
    if not isinstance(value, dict):
        raise TemplateError(f"{where}: {value!r} is not a table")
    return value


def _layer(name, where):
    if name not in LAYERS:
        raise TemplateError(f"{where}: '{name}' is not a layer of the kit")
    return name


def _on_grid(value, grid, what):
    steps = value / grid
    if abs(steps - round(steps)) > 1e-6:
        raise TemplateError(f"{what} = {value} is off the {grid} um grid")


def _multiple(value, step, what, unit):
    count = value / step
    if abs(count - round(count)) > 1e-6 or round(count) < 1:
        raise TemplateError(f"{what} = {value} is not a whole multiple of the {step} um {unit}")


def load(path=DEFAULT):
    path = Path(path)
    if not path.is_file():
        raise TemplateError(f"template file not found: {path}")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise TemplateError(f"{path}: cannot be read as TOML: {error}") from None

    where = str(path)
    grid = _get(data, "grid", float, where)
    track = _get(data, "track", float, where)
    row = _get(data, "row", float, where)
    for name, value in (("grid", grid), ("track", track), ("row", row)):
        if value <= 0:
            raise TemplateError(f"{where}: {name} = {value} must be positive")
    for name, value in (("track", track), ("row", row)):
        _on_grid(value, grid, f"{where}: {name}")

    # sites
    sites = {}
    for name, entry in _get(data, "site", dict, where).items():
        at = f"{where}: site.{name}"
        _table(entry, at)
        site = Site(name, _get(entry, "width", float, at), _get(entry, "height", float, at),
                    _get(entry, "class", str, at), _get(entry, "symmetry", str, at))
        _on_grid(site.width, grid, f"{at}.width")
        _on_grid(site.height, grid, f"{at}.height")
        _multiple(site.width, track, f"{at}.width", "Metal2 track")
        _multiple(site.height, row, f"{at}.height", "row")
        sites[name] = site
    if not sites:
        raise TemplateError(f"{where}: no site")
    widths = {site.width for site in sites.values()}
    if len(widths) != 1:
        raise TemplateError(f"{where}: every site must be one pitch wide, found {sorted(widths)}")
    width = widths.pop()

    rail = _get(data, "rail", dict, where)
    tie = _get(data, "tie", dict, where)
    nwell = _get(data, "nwell", dict, where)
    psd = _get(data, "psd", dict, where)
    keepout = _get(data, "keepout", dict, where)
    boundary = _get(data, "boundary", dict, where)
    taps = _get(data, "taps", dict, where)

    # buses
    buses = []
    for index, entry in enumerate(_get(data, "bus", list, where)):
        at = f"{where}: bus {index + 1}"
        _table(entry, at)
        bus = Bus(_get(entry, "net", str, at), _get(entry, "layer", str, at), _get(entry, "x", float, at),
                  _get(entry, "width", float, at), _get(entry, "drawn", bool, at), _get(entry, "meaning", str, at))
        at = f"{where}: bus {bus.net}"
        _layer(bus.layer, at)
        _on_grid(bus.width, grid, f"{at} width")
        if bus.width <= 0 or bus.left <= 0 or bus.right >= width:
            raise TemplateError(f"{at}: {bus.left:g} to {bus.right:g} is not inside the slice")
        _multiple(bus.x, track, f"{at} centre", "Metal2 track")
        _on_grid(bus.left, grid, f"{at} edge")
        buses.append(bus)

    spines = []
    entries = data.get("spine", [])
    if not isinstance(entries, list):
        raise TemplateError(f"{where}: spine must be a list of tables")
    for index, entry in enumerate(entries):
        at = f"{where}: spine {index + 1}"
        _table(entry, at)
        spine = Spine(_get(entry, "net", str, at), _get(entry, "layer", str, at),
                      _get(entry, "left", float, at), _get(entry, "right", float, at))
        for name in ("left", "right"):
            _on_grid(getattr(spine, name), grid, f"{at} {name}")
        _layer(spine.layer, at)
        if spine.net not in ("VDD", "VSS"):
            raise TemplateError(f"{at}: a spine carries VDD or VSS, not {spine.net}")
        if not 0 < spine.left < spine.right < width:
            raise TemplateError(f"{at}: {spine.left} to {spine.right} is not inside the slice")
        spines.append(spine)

    # overlaps and touches on one layer
    spans = [(bus.layer, bus.left, bus.right, bus.net) for bus in buses]
    spans += [(spine.layer, spine.left, spine.right, f"spine {spine.net}") for spine in spines]
    for first in range(len(spans)):
        for second in range(first + 1, len(spans)):
            a, b = spans[first], spans[second]
            if a[0] == b[0] and a[1] <= b[2] and b[1] <= a[2]:
                raise TemplateError(f"{where}: {a[3]} and {b[3]} touch or overlap on {a[0]}")
    nets = [bus.net for bus in buses]
    if len(set(nets)) != len(nets):
        raise TemplateError(f"{where}: a bus net is listed twice")

    template = Template(
        path=path,
        version=_get(data, "version", int, where),
        grid=grid,
        track=track,
        row=row,
        sites=sites,
        rail_layer=_layer(_get(rail, "layer", str, f"{where}: rail"), f"{where}: rail"),
        rail_width=_get(rail, "width", float, f"{where}: rail"),
        substrate_tie_height=_get(tie, "substrate_height", float, f"{where}: tie"),
        nwell_tie_height=_get(tie, "nwell_height", float, f"{where}: tie"),
        contact_first=_get(tie, "contact_first", float, f"{where}: tie"),
        contact_pitch=_get(tie, "contact_pitch", float, f"{where}: tie"),
        nwell_bottom=_get(nwell, "bottom", float, f"{where}: nwell"),
        nwell_over_rail=_get(nwell, "over_rail", float, f"{where}: nwell"),
        nwell_side=_get(nwell, "side", float, f"{where}: nwell"),
        psd_tie_half=_get(psd, "tie_half", float, f"{where}: psd"),
        psd_band_bottom=_get(psd, "band_bottom", float, f"{where}: psd"),
        psd_band_top=_get(psd, "band_top", float, f"{where}: psd"),
        psd_side=_get(psd, "side", float, f"{where}: psd"),
        keepout=_get(keepout, "side", float, f"{where}: keepout"),
        boundary_layer=_layer(_get(boundary, "layer", str, f"{where}: boundary"), f"{where}: boundary"),
        buses=tuple(buses),
        spines=tuple(spines),
        tap_distance=_get(taps, "distance", float, f"{where}: taps"),
    )

    # every remaining length on the grid
    for name in ("rail_width", "substrate_tie_height", "nwell_tie_height", "contact_first", "contact_pitch",
                 "nwell_bottom", "nwell_over_rail", "nwell_side", "psd_tie_half", "psd_band_bottom",
                 "psd_band_top", "psd_side", "keepout"):
        value = getattr(template, name)
        if value < 0:
            raise TemplateError(f"{where}: {name} = {value} is negative")
        _on_grid(value, grid, f"{where}: {name}")
    if not 0 < template.psd_band_bottom < template.psd_band_top < row:
        raise TemplateError(f"{where}: the pSD band {template.psd_band_bottom} to {template.psd_band_top} is not inside a row")
    return template


def load_or_exit(path=DEFAULT):
    """The template, or an exit with one line that names the fault; the generator and the LEF writer share it."""
    try:
        return load(path)
    except TemplateError as error:
        raise SystemExit(f"template: {error}") from None
