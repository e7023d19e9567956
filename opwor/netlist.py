"""SPICE netlist reading."""

import re
from pathlib import Path


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?")


class NetlistError(Exception):
    pass


def number(text):
    """A SPICE value with its scale suffix, such as 0.13u or 2.5meg."""
    match = VALUE.fullmatch(text.strip().lower())
    if not match:
        raise NetlistError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def subckt_ports(path, name):
    """Ports of .subckt name in path, in order, with continuation lines joined and parameters left out."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise NetlistError(f"{path} is missing") from None

    # join continuation lines, then find the subckt
    text = re.sub(r"\n\+", " ", text)
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise NetlistError(f"{path}: no .subckt {name}")


def subckt_lines(text, cell):
    """The element lines of .subckt cell, continuation lines joined, comments left out and spaces about '=' closed."""
    text = re.sub(r"\n[ \t]*\+", " ", text)
    inside, lines = False, []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside = True
        elif keyword == ".ends" and inside:
            return lines
        elif inside:
            lines.append(re.sub(r"\s*=\s*", "=", line.strip()))
    raise NetlistError(f"no complete .subckt {cell}")
