"""SPICE netlist reading."""

import re
from pathlib import Path


class NetlistError(Exception):
    pass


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
