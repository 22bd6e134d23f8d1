"""Panel files and the charging rate of each channel's data line."""

import json
import math
import tomllib
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from .tables import publish

# the keys of a panel file and the kind of value each holds
KEYS = {
    "name": "text",
    "row_time_us": "positive",
    "rp_kohm": "positive",
    "cp_pf": "positive",
    "rows": "count",
    "routing_kohm": "positive list",
    "source_kohm": "unsigned",
    "step_v": "positive",
    "output_range_v": "range",
}
OPTIONAL = {"source_kohm": 0.0}

# the ladder solver holds a rows x rows matrix of eigenvectors; 5000 rows take 200 MB and about a second
MOST_ROWS = 5000


class PanelError(Exception):
    pass


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _check(path, key, value):
    kind = KEYS[key]
    where = f"{path}: key {key}"
    if kind == "text":
        if not isinstance(value, str) or not value.strip():
            raise PanelError(f"{where}: must be a non-empty string, not {value!r}")
        return value
    if kind == "count":
        if not isinstance(value, int) or isinstance(value, bool) or not 1 <= value <= MOST_ROWS:
            raise PanelError(f"{where}: must be a whole number from 1 to {MOST_ROWS}, not {value!r}")
        return value
    if kind == "positive list":
        if not isinstance(value, list) or not value:
            raise PanelError(f"{where}: must be a non-empty list of numbers above 0, not {value!r}")
        for item in value:
            if not _number(item) or item <= 0:
                raise PanelError(f"{where}: every entry must be a number above 0, not {item!r}")
        return [float(item) for item in value]
    if kind == "range":
        if not isinstance(value, list) or len(value) != 2 or not all(_number(item) for item in value):
            raise PanelError(f"{where}: must be two numbers [low, high], not {value!r}")
        low, high = (float(item) for item in value)
        if low < 0 or high <= low:
            raise PanelError(f"{where}: needs 0 <= low < high, not {value!r}")
        return (low, high)
    if not _number(value):
        raise PanelError(f"{where}: must be a number, not {value!r}")
    if value < 0 or (kind == "positive" and value == 0):
        bound = "above 0" if kind == "positive" else "of 0 or more"
        raise PanelError(f"{where}: must be a number {bound}, not {value!r}")
    return float(value)


@dataclass(frozen=True)
class Channel:
    """Charging figures of one routing resistance; rates are shares of the step in percent."""

    routing_kohm: float
    lumped_pct: float
    distributed_pct: float
    elmore_ns: float
    elmore_pct: float


@dataclass(frozen=True)
class Charging:
    panel: "Panel"
    source_kohm: float
    channels: tuple

    def spread(self, field):
        """Greatest less least of one rate over the channels, in percentage points."""
        values = [getattr(channel, field) for channel in self.channels]
        return max(values) - min(values)

    def record(self):
        return {
            "panel": self.panel.name,
            "file": str(self.panel.path) if self.panel.path else None,
            "row_time_us": self.panel.row_time_us,
            "rp_kohm": self.panel.rp_kohm,
            "cp_pf": self.panel.cp_pf,
            "rows": self.panel.rows,
            "source_kohm": self.source_kohm,
            "step_v": self.panel.step_v,
            "output_range_v": list(self.panel.output_range_v),
            "channels": [asdict(channel) for channel in self.channels],
            "spread_pts": {field: self.spread(field) for field in ("lumped_pct", "distributed_pct", "elmore_pct")},
        }

    def table(self):
        panel = self.panel
        lines = [
            panel.summary(self.source_kohm),
            "rate at the far end of the line after one row time, as a share of the step",
            "",
            "R_Routing   lumped   distributed   Elmore tau   Elmore",
            "   (kOhm)      (%)           (%)         (ns)      (%)",
        ]
        for channel in self.channels:
            lines.append(f"{channel.routing_kohm:9.3f} {channel.lumped_pct:8.2f} {channel.distributed_pct:13.2f} "
                         f"{channel.elmore_ns:12.1f} {channel.elmore_pct:8.2f}")
        lumped, distributed, elmore = (self.spread(field) for field in ("lumped_pct", "distributed_pct", "elmore_pct"))
        lines.append(f"{'spread':>9} {lumped:8.2f} {distributed:13.2f} {'':12} {elmore:8.2f}   points")
        lines.append(f"{'':9} {lumped * panel.step_v * 10:8.1f} {distributed * panel.step_v * 10:13.1f} "
                     f"{'':12} {elmore * panel.step_v * 10:8.1f}   mV of the {panel.step_v:g} V step")
        return "\n".join(lines)


@dataclass(frozen=True)
class Panel:
    name: str
    row_time_us: float
    rp_kohm: float
    cp_pf: float
    rows: int
    routing_kohm: tuple
    step_v: float
    output_range_v: tuple
    source_kohm: float = 0.0
    path: Path | None = None

    def summary(self, source_kohm=None):
        source = self.source_kohm if source_kohm is None else source_kohm
        return (f"{self.name}: row time {self.row_time_us:g} us, data line {self.rp_kohm:g} kOhm and "
                f"{self.cp_pf:g} pF in {self.rows} rows, source {source:g} kOhm")

    @classmethod
    def from_file(cls, path):
        path = Path(path)
        try:
            text = path.read_text()
        except FileNotFoundError:
            raise PanelError(f"{path}: no such panel file") from None
        except (OSError, UnicodeDecodeError) as error:
            raise PanelError(f"{path}: unreadable ({error})") from None
        try:
            data = tomllib.loads(text)
        except tomllib.TOMLDecodeError as error:
            raise PanelError(f"{path}: not TOML ({error})") from None
        return cls.from_dict(data, path)

    @classmethod
    def from_dict(cls, data, path=None):
        where = path or "panel"
        unknown = sorted(set(data) - set(KEYS))
        if unknown:
            raise PanelError(f"{where}: key {unknown[0]}: unknown; a panel file holds {', '.join(KEYS)}")
        missing = [key for key in KEYS if key not in data and key not in OPTIONAL]
        if missing:
            raise PanelError(f"{where}: key {missing[0]}: missing")
        values = {key: _check(where, key, data[key]) for key in KEYS if key in data}
        low, high = values["output_range_v"]
        if values["step_v"] > high - low:
            raise PanelError(f"{where}: key step_v: a {values['step_v']:g} V step does not fit in the output "
                             f"range {low:g} to {high:g} V")
        values["routing_kohm"] = tuple(values["routing_kohm"])
        return cls(path=Path(path) if path else None, **values)

    def charging(self, source_kohm=None):
        """Charging rate of every channel after one row time, lumped, distributed and Elmore."""
        if source_kohm is None:
            source_kohm = self.source_kohm
        if not _number(source_kohm) or source_kohm < 0:
            raise PanelError(f"source resistance must be a number of 0 or more kOhm, not {source_kohm!r}")
        channels = []
        for routing in self.routing_kohm:
            ahead = (routing + source_kohm) * 1e3
            rp, cp, time = self.rp_kohm * 1e3, self.cp_pf * 1e-12, self.row_time_us * 1e-6
            tau = elmore(ahead, rp, cp, self.rows)
            channels.append(Channel(
                routing_kohm=routing,
                lumped_pct=100 * lumped(ahead, rp, cp, time),
                distributed_pct=100 * ladder(ahead, rp, cp, self.rows, time),
                elmore_ns=tau * 1e9,
                elmore_pct=100 * -math.expm1(-time / tau),
            ))
        return Charging(panel=self, source_kohm=float(source_kohm), channels=tuple(channels))


def lumped(ahead, rp, cp, time):
    """1 - exp(-T / ((R_ahead + R_p) C_p)), R_ahead being the routing and source resistance."""
    return -math.expm1(-time / ((ahead + rp) * cp))


def elmore(ahead, rp, cp, rows):
    """Elmore time constant at the far end: sum over i of (R_ahead + i R_p/N) C_p/N."""
    return sum((ahead + index * rp / rows) * cp / rows for index in range(1, rows + 1))


def ladder(ahead, rp, cp, rows, time):
    """Far-end voltage of the RC ladder after a unit step, from its eigenvalues.

    Node k (1..N) holds C_p/N; R_ahead + R_p/N feeds node 1 and R_p/N joins each node to the next.
    The capacitors are equal, so the system matrix is symmetric tridiagonal and v(T) = 1 - Q exp(-L T) Q' 1."""
    # imported here because the planted-fault builds run ledgm layout with a python3 that has no scipy
    from scipy.linalg import eigh_tridiagonal

    unit = cp / rows
    link = rows / rp
    diagonal = np.full(rows, 2 * link)
    diagonal[-1] = link
    diagonal[0] = link + 1 / (ahead + rp / rows) if rows > 1 else 1 / (ahead + rp)
    off = np.full(rows - 1, -link)
    rates, vectors = eigh_tridiagonal(diagonal / unit, off / unit)
    if np.any(rates <= 0):
        raise PanelError("the ladder has a pole that does not decay; the line values are out of range")
    weights = vectors.T @ np.ones(rows)
    return float(1 - vectors[-1] @ (np.exp(-rates * time) * weights))


def write_json(record, path):
    """Write the record under a temporary name and rename it once complete."""
    path = Path(path)
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        publish(path, lambda temporary: temporary.write_text(json.dumps(record, indent=1) + "\n"))
    except OSError as error:
        raise PanelError(f"{path}: cannot write ({error})") from None
