"""Liberty reader."""

import itertools
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

TOKEN = re.compile(r"""
    (?P<space>[ \t\r\f\n]+ | \\[ \t\r]*\n)
  | (?P<comment>/\*.*?\*/)
  | (?P<string>"(?:[^"\\]|\\.)*")
  | (?P<punct>[(){}:;,])
  | (?P<word>(?:[^\s(){}:;,"/\\] | /(?!\*) | \\(?![ \t\r]*\n))+)
""", re.S | re.X)


class LibertyError(Exception):
    pass


@dataclass(frozen=True)
class Token:
    kind: str
    text: str
    line: int
    column: int


@dataclass
class Attribute:
    name: str
    values: list
    lines: list
    line: int
    complex: bool


@dataclass
class Group:
    kind: str
    names: list
    path: Path
    line: int
    attributes: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    @property
    def title(self):
        return f"{self.kind} ({', '.join(self.names)})"

    def where(self, line=None):
        return f"{self.path}:{line or self.line}"

    def attribute(self, name, complex=False):
        for attribute in self.attributes:
            if attribute.name == name and attribute.complex == complex:
                return attribute
        return None

    def get(self, name, default=None):
        attribute = self.attribute(name)
        return attribute.values[0] if attribute else default

    def find(self, kind):
        return [group for group in self.groups if group.kind == kind]


@dataclass
class Table:
    title: str
    where: str
    variables: list
    indices: list
    values: list

    def largest(self):
        return max(self.values)

    def lookup(self, point):
        """Multilinear interpolation, with the point clamped into the index range."""
        segments = []
        for variable, index in zip(self.variables, self.indices):
            if variable not in point:
                raise LibertyError(f"{self.where}: {self.title} has an axis {variable} that cannot be looked up")
            segments.append(segment(index, point[variable]))

        strides = []
        stride = 1
        for index in reversed(self.indices):
            strides.insert(0, stride)
            stride *= len(index)

        total = 0.0
        for corner in itertools.product((0, 1), repeat=len(segments)):
            weight = 1.0
            offset = 0
            for step, (low, fraction), stride in zip(corner, segments, strides):
                weight *= fraction if step else 1.0 - fraction
                offset += (low + step) * stride
            # A one-point axis has no upper neighbour, and its weight there is always zero.
            if weight:
                total += weight * self.values[offset]
        return total


def segment(index, x):
    if len(index) == 1:
        return 0, 0.0
    x = min(max(x, index[0]), index[-1])
    low = 0
    while low < len(index) - 2 and x > index[low + 1]:
        low += 1
    return low, (x - index[low]) / (index[low + 1] - index[low])


class Library:
    def __init__(self, root):
        self.root = root
        self.path = root.path
        self.name = root.names[0] if root.names else ""
        self.templates = {group.names[0]: group for group in root.groups
                          if group.kind.endswith("_template") and group.names}
        self.cells = {}
        for cell in root.find("cell"):
            if not cell.names:
                raise LibertyError(f"{cell.where()}: cell group without a name")
            if cell.names[0] in self.cells:
                raise LibertyError(f"{cell.where()}: cell {cell.names[0]} is defined twice")
            self.cells[cell.names[0]] = cell

    def table(self, group):
        title = group.title
        if not group.names:
            raise LibertyError(f"{group.where()}: {title} names no template")
        template = self.templates.get(group.names[0])
        if template is None and group.names[0] != "scalar":
            raise LibertyError(f"{group.where()}: {title} uses template {group.names[0]}, which is not defined")

        # collect axes
        variables = []
        indices = []
        while template is not None and template.get(f"variable_{len(variables) + 1}"):
            number = len(variables) + 1
            variables.append(template.get(f"variable_{number}"))
            index = group.attribute(f"index_{number}", True) or template.attribute(f"index_{number}", True)
            if index is None:
                raise LibertyError(f"{group.where()}: {title} has no index_{number}")
            numbers = parse_numbers(",".join(index.values), f"index_{number}", group.where(index.line))
            if any(b <= a for a, b in zip(numbers, numbers[1:])):
                raise LibertyError(f"{group.where(index.line)}: index_{number} of {title} is not increasing")
            indices.append(numbers)

        # check values shape
        values = group.attribute("values", True)
        if values is None:
            raise LibertyError(f"{group.where()}: {title} has no values")
        rows = math.prod(len(index) for index in indices[:-1])
        width = len(indices[-1]) if indices else 1
        last = f"index_{len(indices)}" if indices else "a scalar table"
        if len(values.values) != rows:
            raise LibertyError(f"{group.where(values.line)}: {title} has {len(values.values)} values rows, "
                               f"expected {rows} from its index")
        flat = []
        for number, (row, line) in enumerate(zip(values.values, values.lines), 1):
            entries = parse_numbers(row, "values", group.where(line))
            if len(entries) != width:
                raise LibertyError(f"{group.where(line)}: values row {number} of {title} has {len(entries)} "
                                   f"entries, {last} has {width}")
            flat += entries
        return Table(title, group.where(), variables, indices, flat)


def parse_numbers(text, what, where):
    numbers = []
    for entry in text.split(","):
        try:
            number = float(entry)
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise LibertyError(f"{where}: {entry.strip()!r} in {what} is not a number")
        numbers.append(number)
    return numbers


def tokens(text, path):
    found = []
    line = 1
    start = 0
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            if text.startswith("/*", position):
                raise LibertyError(f"{path}:{line}: comment is never closed, so the file may be truncated")
            if text.startswith('"', position):
                raise LibertyError(f"{path}:{line}: string is never closed, so the file may be truncated")
            raise LibertyError(f"{path}:{line}: unexpected character {text[position]!r}")
        kind = match.lastgroup
        value = match.group()
        if kind == "string":
            found.append(Token(kind, re.sub(r"\\[ \t\r]*\n", "", value[1:-1]), line, position - start))
        elif kind in ("punct", "word"):
            found.append(Token(kind, value, line, position - start))
        if "\n" in value:
            line += value.count("\n")
            start = position + value.rindex("\n") + 1
        position = match.end()
    found.append(Token("end", "end of file", line, 0))
    return found


class Parser:
    def __init__(self, text, path):
        self.path = path
        self.tokens = tokens(text, path)
        self.position = 0
        self.misplaced = None

    def peek(self):
        return self.tokens[self.position]

    def take(self):
        token = self.tokens[self.position]
        if token.kind == "end":
            self.fail(token.line, "the file ends inside a statement, so it is probably truncated")
        self.position += 1
        return token

    def fail(self, line, message):
        raise LibertyError(f"{self.path}:{line}: {message}")

    def semicolon(self, line, what):
        if self.peek().kind == "end":
            self.take()
        if self.peek().text != ";":
            self.fail(line, f"missing ';' after {what}")
        self.take()

    def value(self, name):
        token = self.take()
        if token.kind not in ("word", "string"):
            self.fail(token.line, f"expected a value for {name}, found {token.text!r}")
        return token

    def body(self, group, column):
        while True:
            token = self.peek()
            if token.kind == "end" and group.kind == "(file)":
                return

            # An unclosed group only shows at the end of the file, so name the first brace that is
            # less indented than the group it closes, which is where one is most likely missing.
            if token.kind == "end":
                hint = ""
                if self.misplaced:
                    hint = (f"; {self.misplaced[0]} probably lacks its '}}', "
                            f"because the '}}' at line {self.misplaced[1]} is less indented")
                self.fail(group.line, f"{group.title} is never closed (unbalanced braces){hint}")

            if token.text == "}":
                if group.kind == "(file)":
                    self.fail(token.line, "'}' closes no group (unbalanced braces)")
                if token.column < column and self.misplaced is None:
                    self.misplaced = (f"{group.title} at line {group.line}", token.line)
                self.take()
                return
            self.statement(group)

    def statement(self, group):
        name = self.take()
        if name.kind != "word":
            self.fail(name.line, f"expected an attribute or group name, found {name.text!r}")
        token = self.take()

        # simple attribute
        if token.text == ":":
            value = self.value(name.text)
            self.semicolon(name.line, f"attribute {name.text}")
            group.attributes.append(Attribute(name.text, [value.text], [value.line], name.line, False))
            return
        if token.text != "(":
            self.fail(token.line, f"expected ':' or '(' after {name.text}, found {token.text!r}")

        # read arguments
        values = []
        while self.peek().text != ")":
            values.append(self.value(name.text))
            if self.peek().text == ",":
                self.take()
            elif self.peek().text != ")":
                self.fail(self.peek().line, f"expected ',' or ')' in {name.text} (...), found {self.peek().text!r}")
        self.take()
        texts = [value.text for value in values]

        # group or complex attribute
        token = self.peek()
        if token.text == "{":
            self.take()
            child = Group(name.text, texts, self.path, name.line)
            self.body(child, name.column)
            group.groups.append(child)
        else:
            self.semicolon(name.line, f"{name.text} (...)")
            group.attributes.append(Attribute(name.text, texts, [value.line for value in values], name.line, True))


def parse(text, path):
    top = Group("(file)", [], path, 1)
    Parser(text, path).body(top, 0)
    if len(top.groups) != 1 or top.groups[0].kind != "library" or top.attributes:
        raise LibertyError(f"{path}:1: expected exactly one library group")
    return top.groups[0]


def load(path):
    """A Liberty file with every table checked against its index."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: not found")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise LibertyError(f"{path}: not a text file")
    library = Library(parse(text, path))

    # check tables
    pending = [library.root]
    while pending:
        group = pending.pop()
        if group.attribute("values", True):
            library.table(group)
        pending += group.groups
    return library
