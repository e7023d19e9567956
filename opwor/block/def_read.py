"""DEF reader for placed and routed blocks."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from opwor.block import shapes
from opwor.block.lef_read import Cursor, read_text, tokens

INTEGER = re.compile(r"[-+]?\d+")

# Statements of one line that no check needs.
SKIPPED = ("VERSION", "DIVIDERCHAR", "BUSBITCHARS", "TECHNOLOGY", "HISTORY", "GCELLGRID", "COMPONENTMASKSHIFT",
           "NAMESCASESENSITIVE")

# Sections of "- item ;" entries that no check needs.
SKIPPED_SECTIONS = ("NONDEFAULTRULES", "REGIONS", "PINPROPERTIES", "BLOCKAGES", "SLOTS", "FILLS", "GROUPS",
                    "SCANCHAINS", "STYLES")


@dataclass
class Row:
    name: str
    site: str
    x: int
    y: int
    orient: str
    count: tuple
    step: tuple
    line: int


@dataclass
class Tracks:
    axis: str
    start: int
    count: int
    step: int
    layers: tuple
    line: int


@dataclass
class Component:
    name: str
    master: str
    status: str
    x: int
    y: int
    orient: str
    line: int


@dataclass
class BlockPin:
    name: str
    net: str
    line: int


@dataclass
class ViaUse:
    name: str
    x: int
    y: int
    orient: str
    line: int


@dataclass
class Wire:
    layer: str
    rect: tuple
    shape: str
    line: int


@dataclass
class Net:
    name: str
    line: int
    special: bool
    connections: list = field(default_factory=list)
    wires: list = field(default_factory=list)
    vias: list = field(default_factory=list)


@dataclass
class Design:
    path: Path
    name: str = None
    units: int = None
    die: list = None
    rows: list = None
    tracks: list = None
    vias: dict = None
    components: dict = None
    pins: dict = None
    special_nets: dict = None
    nets: dict = None


def integer(cursor, inside):
    word = cursor.take(inside)
    if not INTEGER.fullmatch(word):
        cursor.fail(f"'{word}' is not an integer in {inside}", cursor.words[cursor.index - 1].line)
    return int(word)


def point(cursor, inside, previous=None):
    """( x y ), where * repeats the previous point's coordinate; an extension value is read and dropped."""
    cursor.expect("(", inside)
    values = []
    for axis in range(2):
        if cursor.peek() == "*":
            if previous is None:
                cursor.fail(f"'*' in {inside} has no previous point")
            cursor.index += 1
            values.append(previous[axis])
        else:
            values.append(integer(cursor, inside))
    if cursor.peek() != ")":
        integer(cursor, inside)
    cursor.expect(")", inside)
    return tuple(values)


def item_cursor(cursor, section):
    """The words of one '- ... ;' item, as a cursor of its own."""
    start = cursor.index
    while cursor.take(section) != ";":
        pass
    return Cursor(cursor.words[start:cursor.index - 1], cursor.path, cursor.words[cursor.index - 1].line)


def mask_follows(item):
    return item.peek() == "+" and item.index + 1 < len(item.words) and item.words[item.index + 1].text == "MASK"


def skip_option(item):
    while not item.done and item.peek() != "+":
        item.index += 1


# simple statements

def read_row(cursor, design):
    line = cursor.line()
    name = cursor.take("ROW")
    inside = f"ROW {name}"
    site = cursor.take(inside)
    x, y = integer(cursor, inside), integer(cursor, inside)
    orient = cursor.take(inside)
    count, step = (1, 1), (0, 0)
    if cursor.peek() == "DO":
        cursor.index += 1
        count_x = integer(cursor, inside)
        cursor.expect("BY", inside)
        count = (count_x, integer(cursor, inside))
        if cursor.peek() == "STEP":
            cursor.index += 1
            step = (integer(cursor, inside), integer(cursor, inside))
    cursor.skip_statement(inside)
    design.rows = (design.rows or []) + [Row(name, site, x, y, orient, count, step, line)]


def read_tracks(cursor, design):
    line = cursor.line()
    inside = "TRACKS"
    axis = cursor.take(inside)
    if axis not in ("X", "Y"):
        cursor.fail(f"TRACKS {axis}: expected X or Y", line)
    start = integer(cursor, inside)
    cursor.expect("DO", inside)
    count = integer(cursor, inside)
    cursor.expect("STEP", inside)
    step = integer(cursor, inside)
    if count <= 0 or step <= 0:
        cursor.fail(f"TRACKS {axis} {start} DO {count} STEP {step} needs a positive count and step", line)
    layers = []
    while cursor.peek() != ";":
        word = cursor.take(inside)
        if word == "MASK":
            cursor.take(inside)
            if cursor.peek() == "SAMEMASK":
                cursor.index += 1
        elif word == "LAYER":
            while cursor.peek() not in (";", None):
                layers.append(cursor.take(inside))
        else:
            cursor.fail(f"unexpected '{word}' in TRACKS", line)
    cursor.index += 1
    design.tracks = (design.tracks or []) + [Tracks(axis, start, count, step, tuple(layers), line)]


def read_die(cursor, design):
    points = []
    while cursor.peek() != ";":
        points.append(point(cursor, "DIEAREA"))
    cursor.index += 1
    if len(points) < 2:
        cursor.fail("DIEAREA needs two or more points")
    design.die = points


# sections

def read_via(item, design):
    line = item.line()
    item.expect("-", "VIAS")
    name = item.take("VIAS")
    inside = f"via {name}"
    found, rule = [], {}
    while not item.done:
        item.expect("+", inside)
        word = item.take(inside)
        if word == "RECT":
            layer = item.take(inside)
            if mask_follows(item):
                item.index += 3
            found.append((layer, shapes.box(*point(item, inside), *point(item, inside))))
        elif word == "POLYGON":
            layer = item.take(inside)
            if mask_follows(item):
                item.index += 3
            points = []
            while item.peek() == "(":
                points.append(point(item, inside, points[-1] if points else None))
            if len(points) < 3:
                item.fail(f"a POLYGON of {inside} needs three or more points", line)
            found.append((layer, (min(p[0] for p in points), min(p[1] for p in points),
                                  max(p[0] for p in points), max(p[1] for p in points))))
        elif word == "VIARULE":
            rule[word] = item.take(inside)
        elif word == "LAYERS":
            rule[word] = (item.take(inside), item.take(inside), item.take(inside))
        elif word in ("CUTSIZE", "CUTSPACING", "ORIGIN", "ROWCOL"):
            rule[word] = (integer(item, inside), integer(item, inside))
        elif word in ("ENCLOSURE", "OFFSET"):
            rule[word] = tuple(integer(item, inside) for _ in range(4))
        else:
            skip_option(item)
    if rule:
        missing = [key for key in ("CUTSIZE", "LAYERS", "CUTSPACING", "ENCLOSURE") if key not in rule]
        if missing:
            item.fail(f"{inside} names a VIARULE but has no {' '.join(missing)}", line)
        found += shapes.via_array(rule["CUTSIZE"], rule["LAYERS"], rule["CUTSPACING"], rule["ENCLOSURE"],
                                  rule.get("ROWCOL", (1, 1)), rule.get("ORIGIN", (0, 0)),
                                  rule.get("OFFSET", (0, 0, 0, 0)))
    if not found:
        item.fail(f"{inside} has no shape", line)
    if name in design.vias:
        item.fail(f"{inside} is listed twice in VIAS", line)
    design.vias[name] = found


def read_component(item, design):
    line = item.line()
    item.expect("-", "COMPONENTS")
    name = item.take("COMPONENTS")
    inside = f"component {name}"
    master = item.take(inside)
    status, x, y, orient = "UNPLACED", None, None, None
    while not item.done:
        item.expect("+", inside)
        word = item.take(inside)
        if word in ("FIXED", "PLACED", "COVER"):
            status = word
            x, y = point(item, inside)
            orient = item.take(inside)
        elif word == "UNPLACED":
            status = word
        else:
            skip_option(item)
    if name in design.components:
        item.fail(f"{inside} is listed twice in COMPONENTS", line)
    design.components[name] = Component(name, master, status, x, y, orient, line)


def read_pin(item, design):
    line = item.line()
    item.expect("-", "PINS")
    name = item.take("PINS")
    inside = f"pin {name}"
    net = None
    while not item.done:
        item.expect("+", inside)
        word = item.take(inside)
        if word == "NET":
            net = item.take(inside)
        skip_option(item)
    if net is None:
        item.fail(f"{inside} names no NET", line)
    design.pins[name] = BlockPin(name, net, line)


def read_wiring(item, net, inside):
    """Segments after ROUTED, FIXED, COVER or SHIELD, up to the next option."""
    while True:
        layer = item.take(inside)
        width, shape = None, None
        if item.peek() is not None and INTEGER.fullmatch(item.peek()):
            width = integer(item, inside)
        previous = None
        while not item.done:
            word = item.peek()
            if word == "(":
                line = item.line()
                current = point(item, inside, previous)
                if previous is not None:
                    net.wires.append(Wire(layer, shapes.path_rect(previous, current, width), shape, line))
                previous = current
            elif word == "+":
                option = item.words[item.index + 1].text if item.index + 1 < len(item.words) else None
                if option not in ("SHAPE", "STYLE", "MASK"):
                    return
                item.index += 2
                value = item.take(inside)
                if option == "SHAPE":
                    shape = value
            elif word == "NEW":
                break
            elif word in ("MASK", "STYLE", "TAPERRULE"):
                item.index += 2
            elif word == "TAPER":
                item.index += 1
            elif word == "VIRTUAL":
                item.index += 1
                previous = point(item, inside, previous)
            elif word == "RECT":
                item.index += 1
                if previous is None:
                    item.fail(f"a RECT in {inside} comes before any point")
                line = item.line()
                item.expect("(", inside)
                offsets = [integer(item, inside) for _ in range(4)]
                item.expect(")", inside)
                rect = shapes.box(previous[0] + offsets[0], previous[1] + offsets[1],
                                  previous[0] + offsets[2], previous[1] + offsets[3])
                net.wires.append(Wire(layer, rect, shape, line))
            else:
                read_via_use(item, net, inside, previous)
        if item.done:
            return
        item.index += 1


def read_via_use(item, net, inside, at):
    line = item.line()
    name = item.take(inside)
    if at is None:
        item.fail(f"via {name} in {inside} comes before any point", line)
    orient = "N"
    if item.peek() in shapes.ORIENTATIONS:
        orient = item.take(inside)
    count, step = (1, 1), (0, 0)
    if item.peek() == "DO":
        item.index += 1
        count_x = integer(item, inside)
        item.expect("BY", inside)
        count = (count_x, integer(item, inside))
        item.expect("STEP", inside)
        step = (integer(item, inside), integer(item, inside))
    for column in range(count[0]):
        for row in range(count[1]):
            net.vias.append(ViaUse(name, at[0] + column * step[0], at[1] + row * step[1], orient, line))


def read_net(item, nets, special):
    section = "SPECIALNETS" if special else "NETS"
    line = item.line()
    item.expect("-", section)
    name = item.take(section)
    inside = f"net {name}"
    net = Net(name, line, special)

    # read the connections
    while item.peek() in ("(", "MUSTJOIN"):
        if item.take(inside) == "MUSTJOIN":
            continue
        component, pin = item.take(inside), item.take(inside)
        while item.peek() not in (")", None):
            item.index += 1
        item.expect(")", inside)
        net.connections.append((component, pin))

    # read the options and wiring
    while not item.done:
        item.expect("+", inside)
        word = item.take(inside)
        if word in ("ROUTED", "FIXED", "COVER", "NOSHIELD"):
            read_wiring(item, net, inside)
        elif word == "SHIELD":
            item.take(inside)
            read_wiring(item, net, inside)
        elif word == "RECT":
            rect_line = item.line()
            layer = item.take(inside)
            if mask_follows(item):
                item.index += 3
            net.wires.append(Wire(layer, shapes.box(*point(item, inside), *point(item, inside)), None, rect_line))
        elif word == "VIA":
            name_line = item.line()
            via = item.take(inside)
            orient = item.take(inside) if item.peek() in shapes.ORIENTATIONS else "N"
            while item.peek() == "(":
                x, y = point(item, inside)
                net.vias.append(ViaUse(via, x, y, orient, name_line))
        else:
            skip_option(item)
    if name in nets:
        item.fail(f"{inside} is listed twice in {section}", line)
    nets[name] = net


def read_section(cursor, keyword, read_item, line):
    """A '<keyword> n ; - item ; ... END <keyword>' section; n must match the items."""
    count = integer(cursor, keyword)
    cursor.expect(";", keyword)
    found = 0
    while True:
        if cursor.done:
            cursor.fail(f"the file ends inside {keyword} (opened on line {line})")
        word = cursor.peek()
        if word == "END":
            cursor.index += 1
            if cursor.take(keyword) != keyword:
                cursor.fail(f"{keyword} (opened on line {line}) is closed by a different END",
                            cursor.words[cursor.index - 1].line)
            break
        if word != "-":
            cursor.fail(f"expected '-' or END {keyword} in {keyword}, found '{word}'")
        item = item_cursor(cursor, f"{keyword} (opened on line {line})")
        if read_item is not None:
            read_item(item)
        found += 1
    if found != count:
        cursor.fail(f"{keyword} on line {line} says {count} entries but holds {found}", line)


def read(path):
    path = Path(path)
    text = read_text(path, "DEF")
    words = tokens(text)
    cursor = Cursor(words, path, text.count("\n") + 1)
    if not words:
        cursor.fail("the file is empty")
    design = Design(path)
    while True:
        if cursor.done:
            cursor.fail("the file ends before END DESIGN")
        line = cursor.line()
        word = cursor.take("the design")
        if word == "END":
            if cursor.take("the design") != "DESIGN":
                cursor.fail("END outside any section", line)
            break
        if word == "DESIGN":
            design.name = cursor.take("DESIGN")
            cursor.expect(";", "DESIGN")
        elif word == "UNITS":
            cursor.expect("DISTANCE", "UNITS")
            cursor.expect("MICRONS", "UNITS")
            design.units = integer(cursor, "UNITS")
            if design.units <= 0:
                cursor.fail(f"UNITS DISTANCE MICRONS {design.units} is not positive", line)
            cursor.expect(";", "UNITS")
        elif word == "DIEAREA":
            read_die(cursor, design)
        elif word == "ROW":
            read_row(cursor, design)
        elif word == "TRACKS":
            read_tracks(cursor, design)
        elif word in SKIPPED:
            cursor.skip_statement(word)
        elif word == "PROPERTYDEFINITIONS":
            cursor.skip_block(word, word)
        elif word == "BEGINEXT":
            while cursor.take(word) != "ENDEXT":
                pass
        elif word == "VIAS":
            design.vias = {}
            read_section(cursor, word, lambda item: read_via(item, design), line)
        elif word == "COMPONENTS":
            design.components = {}
            read_section(cursor, word, lambda item: read_component(item, design), line)
        elif word == "PINS":
            design.pins = {}
            read_section(cursor, word, lambda item: read_pin(item, design), line)
        elif word == "SPECIALNETS":
            design.special_nets = {}
            read_section(cursor, word, lambda item: read_net(item, design.special_nets, True), line)
        elif word == "NETS":
            design.nets = {}
            read_section(cursor, word, lambda item: read_net(item, design.nets, False), line)
        elif word in SKIPPED_SECTIONS:
            read_section(cursor, word, None, line)
        else:
            cursor.fail(f"unknown statement '{word}'", line)
    if design.units is None:
        cursor.fail("the DEF has no UNITS DISTANCE MICRONS", 1)
    return design
