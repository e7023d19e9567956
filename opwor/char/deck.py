"""Deck rendering."""

from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).resolve().parent / "templates"

ENVIRONMENT = jinja2.Environment(
    loader=jinja2.FileSystemLoader(TEMPLATES),
    undefined=jinja2.StrictUndefined,
    trim_blocks=True,
    lstrip_blocks=True,
    keep_trailing_newline=True,
)


def render(name, **values):
    return ENVIRONMENT.get_template(name).render(**values)


def points(pairs):
    """A PWL vector from (time, volts) pairs, times strictly rising."""
    for (first, _), (second, _) in zip(pairs, pairs[1:]):
        if not second > first:
            raise ValueError(f"PWL times must rise: {first} then {second}")
    return " ".join(f"{time:.6e} {volts:.6g}" for time, volts in pairs)
