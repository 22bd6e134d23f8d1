"""Bench decks of the buffer, written from templates/ with the loads and input levels of the locked rows."""

import re
from pathlib import Path

from . import corners
from .tables import publish

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"
SPEC = corners.SPEC
# the project's own rows stand beside the locked include in the sign-off configuration
CONFIG = Path("signoff/buf32.toml")
DECKS = ("dc", "loop", "charge", "mc", "latch", "rout", "sweep")
BITS = 5
# figures that a bench prints for characterisation only; no row judges them
UNJUDGED = {"rout": ("rout_ohm", "rout_dc_ohm")}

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


def _span(about):
    """End less start of the sweep, in V."""
    sweep = _sweep(about)
    return sweep and _number(float(sweep.split()[1]) - float(sweep.split()[0]))


def _levels(about):
    match = re.search(rf"at Vin ((?:{NUMBER}, )*{NUMBER} and {NUMBER}) V", about)
    return match and " ".join(re.findall(NUMBER, match.group(1)))


def _load(about):
    """(ohms, farads) of a load on the output, or of the panel load behind a routing line."""
    match = re.match(rf"(?:({NUMBER}) (k?)Ohm in series with )?({NUMBER}) ([pn])F on the output", about) \
        or re.search(rf"(?:with|and) ({NUMBER}) (k?)Ohm (?:and|into) ({NUMBER}) ([pn])F", about)
    if not match:
        return None
    ohms, kilo, farads, prefix = match.groups()
    ohms = float(ohms) * (1e3 if kilo else 1) if ohms else DIRECT_OHMS
    return ohms, float(farads) * {"p": 1e-12, "n": 1e-9}[prefix]


def _routing(about):
    """The routing lines in Ohm, the longest first, from 'over R_Routing A, B and C kOhm'."""
    match = re.search(rf"over R_Routing ((?:{NUMBER}, )*{NUMBER} and {NUMBER}) kOhm", about)
    if not match:
        return None
    lines = sorted((float(value) * 1e3 for value in re.findall(NUMBER, match.group(1))), reverse=True)
    return " ".join(_number(value) for value in lines)


def _line(about):
    """The one routing line of a row 'through R kOhm and ...', in Ohm."""
    match = re.search(rf"through ({NUMBER}) kOhm and", about)
    return match and _number(float(match.group(1)) * 1e3)


def _time(about):
    match = re.search(rf"at ({NUMBER}) us\b", about)
    return match and _number(float(match.group(1)) * 1e-6)


def _between(about, end):
    match = re.search(rf"between ({NUMBER}) and ({NUMBER}) V", about)
    return match and match.group(end)


def _level(about):
    match = re.search(rf"at Vin ({NUMBER}) V\b", about)
    return match and match.group(1)


def _code(about):
    match = re.search(r"both R_GD codes at (\d+)\b", about)
    if not match or int(match.group(1)) >= 2 ** BITS:
        return None
    return match.group(1)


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
    "span": (_span, "a sweep 'Vin from A to B V in S V steps'"),
    "levels": (_levels, "input levels 'at Vin A, B and C V'"),
    "ohms": (_ohms, "a load 'C pF on the output' or 'R kOhm in series with C pF on the output'"),
    "farads": (_farads, "a load 'C pF on the output' or 'R kOhm in series with C pF on the output'"),
    "routing": (_routing, "routing lines 'over R_Routing A, B and C kOhm'"),
    "line": (_line, "a routing line 'through R kOhm and'"),
    "time": (_time, "a time 'at T us'"),
    "low": (lambda about: _between(about, 1), "a step 'between A and B V'"),
    "high": (lambda about: _between(about, 2), "a step 'between A and B V'"),
    "level": (_level, "an input level 'at Vin A V'"),
    "code": (_code, "a code 'both R_GD codes at C'"),
}


def rows(limits=SPEC, own=CONFIG):
    """{figure: about} of every [[spec]] row of a limits file and of the configuration's own rows."""
    found = {}
    for path in (Path(limits), Path(own)):
        try:
            spec = corners.read(path)
        except corners.CornerError as error:
            raise DeckError(str(error)) from None
        entries = spec.get("spec", [])
        if not isinstance(entries, list):
            raise DeckError(f"{path}: spec is not a list of [[spec]] rows")
        found |= {str(entry["figure"]): str(entry.get("about", ""))
                  for entry in entries if isinstance(entry, dict) and "figure" in entry}
    return found


def _same_load(found, limits):
    """The charge deck's reference line and load come from two rows, which must agree."""
    rate, spread = found.get("charge.rate_pct"), found.get("charge.spread_ratio")
    if rate is None or spread is None:
        return
    routing = _routing(spread)
    if _line(rate) and routing and _line(rate) != routing.split()[0]:
        raise DeckError(f"{limits}: charge.rate_pct runs on {_line(rate)} Ohm, but the longest line of "
                        f"charge.spread_ratio is {routing.split()[0]} Ohm")
    for read, what in ((_load, "load"), (_time, "time")):
        if read(rate) and read(spread) and read(rate) != read(spread):
            raise DeckError(f"{limits}: charge.rate_pct and charge.spread_ratio state different {what}s")


def render(name, found, templates=TEMPLATES, limits=SPEC, overrides=None):
    """The deck of bench `name` from templates/NAME.sp; found is rows(limits).

    The figures are the names of the template's print lines, and each must be the figure NAME.FIGURE of
    a row, or one of the characterisation figures that no row judges (UNJUDGED). {{FIGURE.KEY}} is read
    from the about text of that row, {{BENCH.FIGURE.KEY}} from a row of another bench, and {{codes}}
    lists every code. overrides {KEY: text} fills a placeholder with the caller's own value (ledgm trim
    gives its routing lines, a test fewer codes)."""
    template = Path(templates) / f"{name}.sp"
    if not template.is_file():
        raise DeckError(f"{template}: no such template")
    text = template.read_text()

    printed = PRINTED.findall(text)
    if not printed:
        raise DeckError(f"{template}: prints no figure")
    for figure in printed:
        if f"{name}.{figure}" not in found and figure not in UNJUDGED.get(name, ()):
            raise DeckError(f"{template} prints {name}.{figure}, but no row of {limits} has that figure")

    def fill(match):
        key = match.group(1)
        if overrides and key in overrides:
            return overrides[key]
        if key == "codes":
            return " ".join(str(code) for code in range(2 ** BITS))
        figure, _, part = key.rpartition(".")
        if not figure or part not in READERS or figure.count(".") > 1:
            raise DeckError(f"{template}: unknown placeholder {{{{{key}}}}}")
        figure = figure if "." in figure else f"{name}.{figure}"
        if figure not in found:
            raise DeckError(f"{template} reads {figure}, but no row of {limits} has that figure")
        read, wanted = READERS[part]
        value = read(found[figure])
        if not value:
            raise DeckError(f"{limits}: the row of {figure} does not state {wanted}")
        return value

    unused = sorted(set(overrides or ()) - set(PLACEHOLDER.findall(text)))
    if unused:
        raise DeckError(f"{template} has no placeholder {', '.join(unused)}")
    body = PLACEHOLDER.sub(fill, text)
    if "{{" in body or "}}" in body:
        raise DeckError(f"{template}: a placeholder is not closed or holds more than a name")
    title, _, rest = body.partition("\n")
    return f"{title}\n* written by ledgm.benches from templates/{name}.sp\n{rest}"


def write_decks(out, limits=SPEC, templates=TEMPLATES, names=DECKS, own=CONFIG):
    """Render every deck and write them into out; nothing is written unless all of them render."""
    found = rows(limits, own)
    _same_load(found, limits)
    decks = {name: render(name, found, templates, limits) for name in names}
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    return [publish(out / f"{name}.sp", lambda path, text=text: path.write_text(text))
            for name, text in decks.items()]
