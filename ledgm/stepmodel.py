"""Behavioural model of the buffer's 4 V step into the routing line and the panel load."""

import math
from dataclasses import dataclass, fields

import numpy as np

STEPS = 20000


class StepModelError(Exception):
    pass


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _require(name, value, bound=None):
    """A finite number, above 0 for bound "positive" and 0 or more for bound "unsigned"."""
    if not _finite(value):
        raise StepModelError(f"{name} must be a finite number, not {value!r}")
    if bound == "positive" and value <= 0:
        raise StepModelError(f"{name} must be above 0, not {value!r}")
    if bound == "unsigned" and value < 0:
        raise StepModelError(f"{name} must be 0 or more, not {value!r}")
    return float(value)


# bounds of the model's fields (the others need only be finite)
BOUNDS = {
    "c_c": "positive",
    "i_tail": "unsigned",
    "i_boost": "unsigned",
    "v_on": "unsigned",
    "r_bank": "positive",
    "gm": "positive",
    "vdd": "positive",
    "res_factor": "positive",
    "cap_factor": "positive",
}


@dataclass(frozen=True)
class StepModel:
    """One side of the buffer in SI units. r_bank is the whole bank of a side (R0 plus R at the code),
    i_tail and i_boost are per pair, and the factors scale the bank and C_c at a corner."""

    c_c: float
    i_tail: float
    i_boost: float
    v_on: float
    v_full: float
    r_bank: float
    gm: float
    v_gs_n: float
    v_sg_p: float
    v_tail_n: float
    v_tail_p: float
    vdd: float
    res_factor: float = 1.0
    cap_factor: float = 1.0

    def __post_init__(self):
        for field in fields(self):
            _require(field.name, getattr(self, field.name), BOUNDS.get(field.name))
        if self.v_full <= self.v_on:
            raise StepModelError(f"v_full must be above v_on ({self.v_on!r}), not {self.v_full!r}")

    @property
    def bank(self):
        return self.r_bank * self.res_factor

    @property
    def miller(self):
        return self.c_c * self.cap_factor

    @property
    def transconductance(self):
        """Gm of one pair at balance, 1 / (1/gm + R_bank)."""
        return 1.0 / (1.0 / self.gm + self.bank)

    def boost(self, v):
        share = (abs(v) - self.v_on) / (self.v_full - self.v_on)
        return self.i_boost * min(max(share, 0.0), 1.0)

    def headroom(self, v_inp, v_out):
        """Headroom of the NMOS and of the PMOS tail. The pair is steered to the gate that is on,
        which is the higher input for the NMOS pair and the lower one for the PMOS pair."""
        head_n = max(v_inp, v_out) - self.v_gs_n - self.v_tail_n
        head_p = self.vdd - self.v_tail_p - self.v_sg_p - min(v_inp, v_out)
        return head_n, head_p

    def available(self, v, head):
        return max(min(self.i_tail + self.boost(v), head / self.bank), 0.0)

    def pair_current(self, v, head):
        limit = self.available(v, head)
        if limit == 0.0:
            return 0.0
        return limit * math.tanh(v * self.transconductance / limit)

    def output_slope(self, v_inp, v_out):
        """dV_out/dt of the Miller integrator."""
        v = v_inp - v_out
        head_n, head_p = self.headroom(v_inp, v_out)
        return (self.pair_current(v, head_n) + self.pair_current(v, head_p)) / self.miller


@dataclass(frozen=True, eq=False)
class Edge:
    rate_pct: float
    times: np.ndarray
    v_out: np.ndarray
    v_cap: np.ndarray


def edge(model, rising, r_routing, r_load=3e3, c_load=220e-12, v_low=0.3, v_high=4.3, t_eval=3.6e-6,
         steps=STEPS):
    """One step of INP at t = 0 with OUT tied to INN, integrated by RK4 in a fixed number of steps."""
    if not isinstance(model, StepModel):
        raise StepModelError(f"model must be a StepModel, not {type(model).__name__}")
    if not isinstance(rising, bool):
        raise StepModelError(f"rising must be True or False, not {rising!r}")
    r_routing = _require("r_routing", r_routing, "unsigned")
    r_load = _require("r_load", r_load, "positive")
    c_load = _require("c_load", c_load, "positive")
    v_low = _require("v_low", v_low)
    v_high = _require("v_high", v_high)
    t_eval = _require("t_eval", t_eval, "positive")
    if v_high <= v_low:
        raise StepModelError(f"v_high must be above v_low ({v_low!r}), not {v_high!r}")
    if not isinstance(steps, int) or isinstance(steps, bool) or steps < 1:
        raise StepModelError(f"steps must be a whole number of 1 or more, not {steps!r}")

    # stiffness guard
    # Fixed-step RK4 goes unstable, with no warning, once a step exceeds about 2.8 time constants.
    # We ask for four steps in the fastest one, the bank with C_c or the load.
    tau_load = (r_routing + r_load) * c_load
    fastest = min(model.bank * model.miller, tau_load)
    dt = t_eval / steps
    if dt > fastest / 4:
        raise StepModelError(f"steps: {steps} steps of {dt:.3g} s are too coarse for a time constant "
                             f"of {fastest:.3g} s; use at least {math.ceil(4 * t_eval / fastest)}")

    v_start, v_end = (v_low, v_high) if rising else (v_high, v_low)

    def slope(v_out, v_cap):
        return model.output_slope(v_end, v_out), (v_out - v_cap) / tau_load

    # RK4
    out = [v_start]
    cap = [v_start]
    v_out = v_cap = v_start
    half = dt / 2
    for _ in range(steps):
        k1o, k1c = slope(v_out, v_cap)
        k2o, k2c = slope(v_out + half * k1o, v_cap + half * k1c)
        k3o, k3c = slope(v_out + half * k2o, v_cap + half * k2c)
        k4o, k4c = slope(v_out + dt * k3o, v_cap + dt * k3c)
        v_out += dt / 6 * (k1o + 2 * k2o + 2 * k3o + k4o)
        v_cap += dt / 6 * (k1c + 2 * k2c + 2 * k3c + k4c)
        out.append(v_out)
        cap.append(v_cap)

    rate = 100 * abs(v_cap - v_start) / abs(v_end - v_start)
    return Edge(rate, np.linspace(0.0, t_eval, steps + 1), np.array(out), np.array(cap))


def rates(model, r_routing, **options):
    """Charging rates of the rising and the falling edge, in percent of the step."""
    return (edge(model, True, r_routing, **options).rate_pct,
            edge(model, False, r_routing, **options).rate_pct)
