"""The process corners of the specification, read from its locked limits file."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

SPEC = Path("signoff/buf32.limits.toml")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class CornerError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    res: str = "nom"
    cap: str = "nom"


def read(path=SPEC):
    """A limits file as a dictionary."""
    path = Path(path)
    if not path.is_file():
        raise CornerError(f"{path}: no such limits file (run ledgm from the project's root or give --spec)")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CornerError(f"{path}: not TOML ({error})") from None


def load(path=SPEC):
    path = Path(path)
    spec = read(path)
    entries = spec.get("corner")
    if not isinstance(entries, list) or not entries:
        raise CornerError(f"{path}: no [[corner]] entries")
    found = []
    for number, entry in enumerate(entries, start=1):
        try:
            corner = Corner(name=str(entry["name"]), process=str(entry["process"]), temp=float(entry["temp"]),
                            vdd=float(entry["vdd"]), res=str(entry.get("res", "nom")),
                            cap=str(entry.get("cap", "nom")))
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"{path}: corner {number} lacks or garbles {error}") from None
        if corner.process not in PROCESSES:
            raise CornerError(f"{path}: corner {corner.name} has process {corner.process!r}, "
                              f"not one of {', '.join(PROCESSES)}")
        found.append(corner)
    names = [corner.name for corner in found]
    if len(set(names)) != len(names):
        raise CornerError(f"{path}: a corner name appears twice")
    return found


def pick(corners, names):
    """The corners named, in the order given; an unknown name is an error."""
    known = {corner.name: corner for corner in corners}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise CornerError(f"no corner {', '.join(unknown)}; the specification has {', '.join(known)}")
    return [known[name] for name in names]
