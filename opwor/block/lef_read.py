"""LEF reader for macros, sites and vias."""

import re
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from fractions import Fraction
from pathlib import Path

from opwor.block import shapes

WORD = re.compile(r'"[^"]*"|\S+')
DECIMAL = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class ReadError(Exception):
    pass


@dataclass(frozen=True)
class Token:
    text: str
    line: int


def tokens(text):
    """Words, quoted strings whole, with their line numbers; a word that starts with # ends the line."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        for match in WORD.finditer(line):
            word = match.group()
            if word.startswith("#"):
                break
            found.append(Token(word, number))
    return found


def read_text(path, kind):
    path = Path(path)
    if not path.is_file():
        raise ReadError(f"{path}: {kind} file not found")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ReadError(f"{path}: cannot be read: {error}") from None


class Cursor:
    """Tokens of one file, taken in order."""

    def __init__(self, words, path, last_line=0):
        self.words = words
        self.path = path
        self.index = 0
        self.last_line = last_line

    def fail(self, message, line=None):
        if line is None:
            line = self.words[self.index].line if self.index < len(self.words) else self.last_line
        raise ReadError(f"{self.path}:{line}: {message}")

    @property
    def done(self):
        return self.index >= len(self.words)

    def peek(self):
        return self.words[self.index].text if self.index < len(self.words) else None

    def line(self):
        return self.words[min(self.index, len(self.words) - 1)].line if self.words else self.last_line

    def take(self, inside):
        if self.done:
            self.fail(f"the file ends inside {inside}")
        token = self.words[self.index]
        self.index += 1
        return token.text

    def expect(self, word, inside):
        found = self.take(inside)
        if found.upper() != word:
            self.fail(f"expected '{word}' in {inside}, found '{found}'", self.words[self.index - 1].line)

    def skip_statement(self, inside):
        while self.take(inside) != ";":
            pass

    def skip_block(self, name, inside):
        """Skip to END name."""
        while True:
            word = self.take(inside)
            if word.upper() == "END" and self.peek() == name:
                self.index += 1
                return

    def decimal(self, inside):
        word = self.take(inside)
        if not DECIMAL.fullmatch(word):
            self.fail(f"'{word}' is not a number in {inside}", self.words[self.index - 1].line)
        try:
            return Fraction(Decimal(word))
        except (InvalidOperation, ValueError):
            self.fail(f"'{word}' is not a number in {inside}", self.words[self.index - 1].line)

    def decimals(self, count, inside):
        return [self.decimal(inside) for _ in range(count)]


@dataclass
class Macro:
    name: str
    path: Path
    line: int
    size: tuple = None
    origin: tuple = (0, 0)
    pins: dict = field(default_factory=dict)

    def pin_rects(self, pin, layer):
        """Rects of a pin on a layer, in um about the macro's lower-left corner."""
        return [shapes.shift(rect, *self.origin) for found, rect in self.pins.get(pin, []) if found == layer]


@dataclass
class Via:
    name: str
    path: Path
    line: int
    shapes: list


@dataclass
class Site:
    name: str
    size: tuple


@dataclass
class Library:
    macros: dict = field(default_factory=dict)
    vias: dict = field(default_factory=dict)
    sites: dict = field(default_factory=dict)
    layers: list = field(default_factory=list)
    paths: list = field(default_factory=list)


# geometry statements

def rect(cursor, inside):
    if cursor.peek() and cursor.peek().upper() == "MASK":
        cursor.index += 2
    x1, y1, x2, y2 = cursor.decimals(4, inside)
    cursor.expect(";", inside)
    return shapes.box(x1, y1, x2, y2)


def polygon(cursor, inside):
    """The bounding box of a polygon, which encloses it."""
    if cursor.peek() and cursor.peek().upper() == "MASK":
        cursor.index += 2
    values = []
    while cursor.peek() != ";":
        values.append(cursor.decimal(inside))
    cursor.index += 1
    if len(values) < 6 or len(values) % 2:
        cursor.fail(f"a POLYGON in {inside} needs three or more points")
    xs, ys = values[0::2], values[1::2]
    return (min(xs), min(ys), max(xs), max(ys))


def rule_shapes(rule, where, cursor):
    """Shapes of a via given by its rule parameters."""
    missing = [key for key in ("CUTSIZE", "LAYERS", "CUTSPACING", "ENCLOSURE") if key not in rule]
    if missing:
        cursor.fail(f"{where} names a VIARULE but has no {' '.join(missing)}")
    return shapes.via_array(rule["CUTSIZE"], rule["LAYERS"], rule["CUTSPACING"], rule["ENCLOSURE"],
                            rule.get("ROWCOL", (1, 1)), rule.get("ORIGIN", (0, 0)), rule.get("OFFSET", (0, 0, 0, 0)))


# blocks

def read_via(cursor, library):
    line = cursor.line()
    name = cursor.take("VIA")
    inside = f"VIA {name}"
    if cursor.peek() and cursor.peek().upper() in ("DEFAULT", "GENERATED"):
        cursor.index += 1
    layer, found, rule = None, [], {}
    while True:
        word = cursor.take(inside).upper()
        if word == "END":
            if cursor.take(inside) != name:
                cursor.fail(f"{inside} is not closed by END {name}")
            break
        if word == "LAYER":
            layer = cursor.take(inside)
            cursor.skip_statement(inside)
        elif word in ("RECT", "POLYGON"):
            if layer is None:
                cursor.fail(f"a {word} in {inside} comes before any LAYER")
            found.append((layer, rect(cursor, inside) if word == "RECT" else polygon(cursor, inside)))
        elif word == "VIARULE":
            rule[word] = cursor.take(inside)
            cursor.expect(";", inside)
        elif word == "LAYERS":
            rule[word] = (cursor.take(inside), cursor.take(inside), cursor.take(inside))
            cursor.expect(";", inside)
        elif word in ("CUTSIZE", "CUTSPACING", "ORIGIN"):
            rule[word] = tuple(cursor.decimals(2, inside))
            cursor.expect(";", inside)
        elif word in ("ENCLOSURE", "OFFSET"):
            rule[word] = tuple(cursor.decimals(4, inside))
            cursor.expect(";", inside)
        elif word == "ROWCOL":
            rule[word] = tuple(int(value) for value in cursor.decimals(2, inside))
            cursor.expect(";", inside)
        else:
            cursor.skip_statement(inside)
    if rule:
        found += rule_shapes(rule, inside, cursor)
    if not found:
        cursor.fail(f"{inside} has no shape", line)
    if name in library.vias:
        cursor.fail(f"VIA {name} is defined again (first in {library.vias[name].path})", line)
    library.vias[name] = Via(name, cursor.path, line, found)


def read_port(cursor, inside):
    layer, found = None, []
    while True:
        word = cursor.take(inside).upper()
        if word == "END":
            return found
        if word == "LAYER":
            layer = cursor.take(inside)
            cursor.skip_statement(inside)
        elif word in ("RECT", "POLYGON"):
            if layer is None:
                cursor.fail(f"a {word} in {inside} comes before any LAYER")
            found.append((layer, rect(cursor, inside) if word == "RECT" else polygon(cursor, inside)))
        else:
            cursor.skip_statement(inside)


def read_pin(cursor, macro):
    name = cursor.take(f"MACRO {macro.name}")
    inside = f"PIN {name} of MACRO {macro.name}"
    found = []
    while True:
        word = cursor.take(inside).upper()
        if word == "END":
            if cursor.take(inside) != name:
                cursor.fail(f"{inside} is not closed by END {name}")
            break
        if word == "PORT":
            found += read_port(cursor, inside)
        else:
            cursor.skip_statement(inside)
    macro.pins.setdefault(name, []).extend(found)


def skip_to_end(cursor, inside):
    """Skip statements up to a bare END, as in OBS and DENSITY."""
    while True:
        if cursor.take(inside).upper() == "END":
            return
        cursor.index -= 1
        cursor.skip_statement(inside)


def read_macro(cursor, library):
    line = cursor.line()
    name = cursor.take("MACRO")
    inside = f"MACRO {name}"
    macro = Macro(name, cursor.path, line)
    while True:
        word = cursor.take(inside).upper()
        if word == "END":
            if cursor.take(inside) != name:
                cursor.fail(f"{inside} is not closed by END {name}")
            break
        if word == "SIZE":
            width = cursor.decimal(inside)
            cursor.expect("BY", inside)
            macro.size = (width, cursor.decimal(inside))
            cursor.expect(";", inside)
        elif word == "ORIGIN":
            macro.origin = tuple(cursor.decimals(2, inside))
            cursor.expect(";", inside)
        elif word == "PIN":
            read_pin(cursor, macro)
        elif word in ("OBS", "DENSITY"):
            skip_to_end(cursor, f"{word} of {inside}")
        else:
            cursor.skip_statement(inside)
    if name in library.macros:
        cursor.fail(f"MACRO {name} is defined again (first in {library.macros[name].path})", line)
    library.macros[name] = macro


def read_site(cursor, library):
    name = cursor.take("SITE")
    inside = f"SITE {name}"
    size = None
    while True:
        word = cursor.take(inside).upper()
        if word == "END":
            if cursor.take(inside) != name:
                cursor.fail(f"{inside} is not closed by END {name}")
            break
        if word == "SIZE":
            width = cursor.decimal(inside)
            cursor.expect("BY", inside)
            size = (width, cursor.decimal(inside))
            cursor.expect(";", inside)
        else:
            cursor.skip_statement(inside)
    library.sites[name] = Site(name, size)


def read(path, library=None):
    """Add one LEF file's macros, sites, vias and layers to library."""
    library = library if library is not None else Library()
    text = read_text(path, "LEF")
    words = tokens(text)
    cursor = Cursor(words, Path(path), text.count("\n") + 1)
    if not words:
        cursor.fail("the file is empty")
    while not cursor.done:
        word = cursor.take("the library").upper()
        if word == "MACRO":
            read_macro(cursor, library)
        elif word == "VIA":
            read_via(cursor, library)
        elif word == "SITE":
            read_site(cursor, library)
        elif word == "LAYER":
            library.layers.append(cursor.peek())
            cursor.skip_block(cursor.take("LAYER"), "LAYER")
        elif word in ("VIARULE", "NONDEFAULTRULE"):
            name = cursor.take(word)
            cursor.skip_block(name, f"{word} {name}")
        elif word in ("UNITS", "PROPERTYDEFINITIONS", "SPACING"):
            cursor.skip_block(word, word)
        elif word == "BEGINEXT":
            while cursor.take("BEGINEXT").upper() != "ENDEXT":
                pass
        elif word == "END":
            if cursor.take("the library").upper() != "LIBRARY":
                cursor.fail("END outside any block")
            break
        else:
            cursor.skip_statement(f"the statement {word}")
    library.paths.append(Path(path))
    return library


def read_all(paths):
    library = Library()
    for path in paths:
        read(path, library)
    return library
