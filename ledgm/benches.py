"""Bench decks of the buffer, written from templates/ with the loads and input levels of the locked rows."""

import re
from pathlib import Path

from . import corners
from .tables import publish

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"
SPEC = corners.SPEC
DECKS = ("dc", "loop")
BITS = 5

PLACEHOLDER = re.compile(r"\{\{\s*([\w.]+)\s*\}\}")
PRINTED = re.compile(r"^\s*print\s+(\w+)\s*$", re.M | re.I)
NUMBER = r"\d+(?:\.\d+)?"

# the deck alters one series resistor for every load, so a load straight on the output keeps 1 mOhm
DIRECT_OHMS = 1e-3


class DeckError(Exception):
    pass


def _number(value):
    return f"{value:.6g}"


def _sweep(about):
    match = re.search(rf"Vin from ({NUMBER}) to ({NUMBER}) V in ({NUMBER}) V steps", about)
    return match and " ".join(match.groups())


def _start(about):
    sweep = _sweep(about)
    return sweep and sweep.split()[0]


def _levels(about):
    match = re.search(rf"at Vin ((?:{NUMBER}, )*{NUMBER} and {NUMBER}) V", about)
    return match and " ".join(re.findall(NUMBER, match.group(1)))


def _load(about):
    match = re.match(rf"(?:({NUMBER}) (k?)Ohm in series with )?({NUMBER}) ([pn])F on the output", about)
    if not match:
        return None
    ohms, kilo, farads, prefix = match.groups()
    ohms = float(ohms) * (1e3 if kilo else 1) if ohms else DIRECT_OHMS
    return ohms, float(farads) * {"p": 1e-12, "n": 1e-9}[prefix]


def _ohms(about):
    load = _load(about)
    return load and _number(load[0])


def _farads(about):
    load = _load(about)
    return load and _number(load[1])


# placeholder key -> (reader of a row's about, what the row must state)
READERS = {
    "sweep": (_sweep, "a sweep 'Vin from A to B V in S V steps'"),
    "start": (_start, "a sweep 'Vin from A to B V in S V steps'"),
    "levels": (_levels, "input levels 'at Vin A, B and C V'"),
    "ohms": (_ohms, "a load 'C pF on the output' or 'R kOhm in series with C pF on the output'"),
    "farads": (_farads, "a load 'C pF on the output' or 'R kOhm in series with C pF on the output'"),
}


def rows(limits=SPEC):
    """{figure: about} of every [[spec]] row of a limits file."""
    path = Path(limits)
    try:
        spec = corners.read(path)
    except corners.CornerError as error:
        raise DeckError(str(error)) from None
    entries = spec.get("spec", [])
    if not isinstance(entries, list):
        raise DeckError(f"{path}: spec is not a list of [[spec]] rows")
    return {str(entry["figure"]): str(entry.get("about", ""))
            for entry in entries if isinstance(entry, dict) and "figure" in entry}


def render(name, found, templates=TEMPLATES, limits=SPEC):
    """The deck of bench `name` from templates/NAME.sp; found is rows(limits).

    The figures are the names of the template's print lines, and each must be the figure NAME.FIGURE of
    a row. {{FIGURE.KEY}} is read from the about text of that row and {{codes}} lists every code."""
    template = Path(templates) / f"{name}.sp"
    if not template.is_file():
        raise DeckError(f"{template}: no such template")
    text = template.read_text()

    printed = PRINTED.findall(text)
    if not printed:
        raise DeckError(f"{template}: prints no figure")
    for figure in printed:
        if f"{name}.{figure}" not in found:
            raise DeckError(f"{template} prints {name}.{figure}, but no row of {limits} has that figure")

    def fill(match):
        key = match.group(1)
        if key == "codes":
            return " ".join(str(code) for code in range(2 ** BITS))
        figure, _, part = key.rpartition(".")
        if not figure or part not in READERS:
            raise DeckError(f"{template}: unknown placeholder {{{{{key}}}}}")
        if f"{name}.{figure}" not in found:
            raise DeckError(f"{template} reads {name}.{figure}, but no row of {limits} has that figure")
        read, wanted = READERS[part]
        value = read(found[f"{name}.{figure}"])
        if not value:
            raise DeckError(f"{limits}: the row of {name}.{figure} does not state {wanted}")
        return value

    body = PLACEHOLDER.sub(fill, text)
    if "{{" in body or "}}" in body:
        raise DeckError(f"{template}: a placeholder is not closed or holds more than a name")
    title, _, rest = body.partition("\n")
    return f"{title}\n* written by ledgm.benches from templates/{name}.sp\n{rest}"


def write_decks(out, limits=SPEC, templates=TEMPLATES, names=DECKS):
    """Render every deck and write them into out; nothing is written unless all of them render."""
    found = rows(limits)
    decks = {name: render(name, found, templates, limits) for name in names}
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    return [publish(out / f"{name}.sp", lambda path, text=text: path.write_text(text))
            for name, text in decks.items()]
