"""Boolean functions in Liberty syntax."""

import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|^()*+'])|([01]))")


class FunctionError(Exception):
    pass


def tokens(text):
    position = 0
    found = []
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            raise FunctionError(f"cannot read {text!r} at {text[position:]!r}")
        found.append(match.group(1) or match.group(2) or match.group(3))
        position = match.end()
    return found


class Function:
    """A parsed expression: ! or ' is not, & or * is and, | or + is or, ^ is xor."""

    def __init__(self, text):
        self.text = text
        self.items = tokens(text)
        self.position = 0
        self.tree = self.parse_or()
        if self.position != len(self.items):
            raise FunctionError(f"unexpected {self.items[self.position]!r} in {text!r}")
        self.names = sorted(self.collect(self.tree))

    # grammar, lowest binding first
    def parse_or(self):
        node = self.parse_xor()
        while self.peek() in ("|", "+"):
            self.position += 1
            node = ("or", node, self.parse_xor())
        return node

    def parse_xor(self):
        node = self.parse_and()
        while self.peek() == "^":
            self.position += 1
            node = ("xor", node, self.parse_and())
        return node

    def parse_and(self):
        node = self.parse_not()
        while self.peek() in ("&", "*"):
            self.position += 1
            node = ("and", node, self.parse_not())
        return node

    def parse_not(self):
        if self.peek() == "!":
            self.position += 1
            return ("not", self.parse_not())
        node = self.parse_atom()
        while self.peek() == "'":
            self.position += 1
            node = ("not", node)
        return node

    def parse_atom(self):
        item = self.peek()
        if item is None:
            raise FunctionError(f"{self.text!r} ends too early")
        self.position += 1
        if item == "(":
            node = self.parse_or()
            if self.peek() != ")":
                raise FunctionError(f"missing ) in {self.text!r}")
            self.position += 1
            return node
        if item in ("0", "1"):
            return ("const", item == "1")
        if re.fullmatch(r"[A-Za-z_]\w*", item):
            return ("pin", item)
        raise FunctionError(f"unexpected {item!r} in {self.text!r}")

    def peek(self):
        return self.items[self.position] if self.position < len(self.items) else None

    def collect(self, node):
        if node[0] == "pin":
            return {node[1]}
        if node[0] == "const":
            return set()
        return set().union(*(self.collect(child) for child in node[1:]))

    def __call__(self, state):
        return self.evaluate(self.tree, state)

    def evaluate(self, node, state):
        kind = node[0]
        if kind == "pin":
            if node[1] not in state:
                raise FunctionError(f"{self.text!r} needs {node[1]}")
            return bool(state[node[1]])
        if kind == "const":
            return node[1]
        if kind == "not":
            return not self.evaluate(node[1], state)
        left, right = self.evaluate(node[1], state), self.evaluate(node[2], state)
        return {"and": left and right, "or": left or right, "xor": left != right}[kind]


def states(names):
    """Every assignment of names, the first name as the most significant bit."""
    count = len(names)
    for code in range(2 ** count):
        yield {name: (code >> (count - 1 - index)) & 1 for index, name in enumerate(names)}


def when(state, order):
    return "&".join(name if state[name] else f"!{name}" for name in order)


def sensitising(function, pin, names):
    """Side states of the other names in which pin alone moves the output, with the sense."""
    others = [name for name in names if name != pin]
    found = []
    for side in states(others):
        low = function({**side, pin: 0})
        high = function({**side, pin: 1})
        if low != high:
            found.append((side, "positive_unate" if high else "negative_unate"))
    return found
