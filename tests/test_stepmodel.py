import math

import numpy as np
import pytest

from ledgm.stepmodel import StepModel, StepModelError, edge, rates

# start point of the plan
START = dict(c_c=2e-12, i_tail=2e-6, i_boost=20e-6, v_on=0.1, v_full=0.2, r_bank=70e3, gm=20e-6,
             v_gs_n=1.0, v_sg_p=1.2, v_tail_n=0.2, v_tail_p=0.2, vdd=4.75)

# a gate voltage no input reaches, to take one pair out
OFF = 10.0


def model(**changes):
    return StepModel(**{**START, **changes})


def crossing(result, level):
    """First time at which OUT passes level, interpolated between steps."""
    passed = (result.v_out - level) * np.sign(result.v_out[-1] - result.v_out[0]) >= 0
    k = int(np.argmax(passed))
    before, after = result.v_out[k - 1], result.v_out[k]
    return result.times[k - 1] + (level - before) / (after - before) * (result.times[k] - result.times[k - 1])


def rc_rate(r_total, c_load=220e-12, t_eval=3.6e-6):
    return 100 * (1 - math.exp(-t_eval / (r_total * c_load)))


# pure RC
@pytest.mark.parametrize("r_routing", [1.8e3, 0.3e3])
def test_fast_buffer_leaves_the_load(r_routing):
    # 1.5 mA into 2 pF slews 4 V in about 5 ns and the pair settles with C_c x 2 kOhm = 4 ns
    fast = model(i_tail=1.0, i_boost=0.0, r_bank=2e3, gm=1.0)
    rising, falling = rates(fast, r_routing)
    assert rising == pytest.approx(rc_rate(r_routing + 3e3), abs=0.05)
    assert falling == pytest.approx(rc_rate(r_routing + 3e3), abs=0.05)


# pure slew
def test_slew_of_both_pairs_with_full_boost():
    # 2 uA tail and 8 uA boost on each pair: 20 uA into 1 pF, 2 V in 100 ns
    pairs = model(c_c=1e-12, i_tail=2e-6, i_boost=8e-6, r_bank=1e3, gm=1e-3)
    assert crossing(edge(pairs, True, 1.8e3), 2.3) == pytest.approx(100e-9, rel=0.01)


def test_slew_of_the_pmos_pair_alone():
    # the falling edge with the NMOS pair off: 10 uA into 1 pF, 2 V in 200 ns
    single = model(c_c=1e-12, i_tail=2e-6, i_boost=8e-6, r_bank=1e3, gm=1e-3, v_gs_n=OFF)
    assert crossing(edge(single, False, 1.8e3), 2.3) == pytest.approx(200e-9, rel=0.01)


# boost throttled by the bank
@pytest.mark.parametrize("res_factor, cap_factor", [(1.0, 1.0), (2.0, 1.0), (1.0, 1.5), (0.85, 0.89)])
def test_bank_throttles_the_boost(res_factor, cap_factor):
    # PMOS pair alone on the falling edge, with V_head = 4.75 - 0.2 - 3.75 - 0.3 = 0.5 V.
    # 0.5 V / 100 kOhm = 5 uA lies between the tail (1 uA) and tail plus boost (21 uA).
    throttled = model(c_c=1e-12, i_tail=1e-6, i_boost=20e-6, r_bank=100e3, gm=1e-3, v_gs_n=OFF, v_sg_p=3.75,
                      res_factor=res_factor, cap_factor=cap_factor)
    current = 0.5 / (100e3 * res_factor)
    hand = 1.0 * 1e-12 * cap_factor / current
    assert crossing(edge(throttled, False, 1.8e3), 3.3) == pytest.approx(hand, rel=0.01)


# drop-out
def test_pmos_pair_alone_stops_below_the_top():
    # The PMOS tail runs out at 4.75 - 0.2 - 1.2 = 3.35 V. OUT reaching it at once would give
    # 3.05 V / 4 V of the RC rate, 73.73 %, and slewing up to it costs under a point.
    single = model(v_gs_n=OFF)
    rising = edge(single, True, 1.8e3)
    ceiling = 100 * 3.05 / 4 * (1 - math.exp(-3.6 / 1.056))
    assert rising.v_out.max() < 3.35
    assert ceiling - 1 < rising.rate_pct < ceiling
    assert edge(single, False, 1.8e3).rate_pct > 95


def test_pmos_pair_alone_finishes_with_a_higher_supply():
    rising, falling = rates(model(v_gs_n=OFF, vdd=6.0), 1.8e3, steps=5000)
    assert rising > 95
    assert falling > 95


def test_nmos_pair_alone_stops_above_the_bottom():
    # the NMOS tail runs out at 1.0 + 0.2 = 1.2 V, so at most 3.1 V / 4 V of the RC rate, 74.94 %
    single = model(v_sg_p=OFF)
    falling = edge(single, False, 1.8e3)
    floor = 100 * 3.1 / 4 * (1 - math.exp(-3.6 / 1.056))
    assert falling.v_out.min() > 1.2
    assert floor - 1 < falling.rate_pct < floor
    assert edge(single, True, 1.8e3).rate_pct > 95


# code monotonic
@pytest.mark.parametrize("res_factor, cap_factor", [(1.0, 1.0), (1.14, 1.11), (0.85, 0.89)])
def test_larger_bank_never_charges_faster(res_factor, cap_factor):
    banks = [70e3 + 500e3 * code / 31 for code in (0, 1, 8, 16, 31)]
    results = [rates(model(r_bank=bank, res_factor=res_factor, cap_factor=cap_factor), 1.8e3, steps=5000)
               for bank in banks]
    for faster, slower in zip(results, results[1:]):
        assert slower[0] <= faster[0]
        assert slower[1] <= faster[1]


# picked values, both orders
@pytest.mark.parametrize("v_inp, v_out", [(4.3, 1.0), (1.0, 4.3)])
def test_headroom_takes_the_gate_that_is_on(v_inp, v_out):
    head_n, head_p = model().headroom(v_inp, v_out)
    assert head_n == pytest.approx(4.3 - 1.0 - 0.2)
    assert head_p == pytest.approx(4.75 - 0.2 - 1.2 - 1.0)


@pytest.mark.parametrize("head, limit", [(3.1, 22e-6), (1.0, 1.0 / 70e3), (-0.1, 0.0)])
def test_available_current_is_the_lesser_limit(head, limit):
    assert model().available(0.5, head) == pytest.approx(limit, abs=1e-15)


@pytest.mark.parametrize("v, boost", [(0.05, 0.0), (0.15, 10e-6), (0.5, 20e-6), (-0.15, 10e-6), (-0.5, 20e-6)])
def test_boost_ramp(v, boost):
    assert model().boost(v) == pytest.approx(boost, abs=1e-15)


def test_slope_at_balance_is_the_degenerated_gm():
    # 1 / (1 / 20 uS + 70 kOhm x 1.14) = 7.81 uS
    pair = model(res_factor=1.14)
    assert pair.pair_current(1e-6, 3.0) / 1e-6 == pytest.approx(1 / (50e3 + 79.8e3), rel=1e-6)
    assert pair.pair_current(-1e-6, 3.0) == pytest.approx(-pair.pair_current(1e-6, 3.0))


# integration
def test_step_count_changes_the_rate_by_little():
    coarse = rates(model(res_factor=1.14, cap_factor=1.11), 1.8e3, steps=10000)
    fine = rates(model(res_factor=1.14, cap_factor=1.11), 1.8e3)
    assert coarse == pytest.approx(fine, abs=1e-4)


def test_waveform_spans_the_row():
    result = edge(model(), False, 0.3e3, steps=1000)
    assert len(result.times) == len(result.v_out) == len(result.v_cap) == 1001
    assert result.times[-1] == pytest.approx(3.6e-6)
    assert result.v_out[0] == result.v_cap[0] == 4.3
    assert result.rate_pct == pytest.approx(100 * (4.3 - result.v_cap[-1]) / 4.0)


def test_coarse_steps_are_refused():
    # C_c x R_bank of 1 pF x 1 kOhm is 1 ns, finer than 3.6 us / 1000
    with pytest.raises(StepModelError, match="steps"):
        edge(model(c_c=1e-12, r_bank=1e3), True, 1.8e3, steps=1000)


# bad inputs
BAD_MODEL = [
    ("c_c", 0.0), ("c_c", -1e-12), ("c_c", math.nan),
    ("i_tail", -1e-6), ("i_tail", math.inf),
    ("i_boost", -1e-6), ("v_on", -0.1), ("v_full", 0.1), ("v_full", 0.05),
    ("r_bank", 0.0), ("r_bank", -70e3),
    ("gm", 0.0), ("gm", -20e-6), ("gm", math.nan),
    ("v_gs_n", math.nan), ("v_sg_p", math.inf), ("v_tail_n", -math.inf), ("v_tail_p", math.nan),
    ("vdd", 0.0), ("vdd", "4.75"),
    ("res_factor", 0.0), ("cap_factor", -1.0), ("cap_factor", True),
]


@pytest.mark.parametrize("name, value", BAD_MODEL)
def test_bad_model_is_refused(name, value):
    with pytest.raises(StepModelError, match=name):
        model(**{name: value})


BAD_EDGE = [
    ("r_routing", -1.0), ("r_routing", math.nan), ("r_load", 0.0), ("r_load", -3e3),
    ("c_load", 0.0), ("c_load", -220e-12), ("c_load", math.inf),
    ("v_low", math.nan), ("v_high", 0.3), ("v_high", 0.2),
    ("t_eval", 0.0), ("t_eval", -3.6e-6), ("steps", 0), ("steps", 2.5e4),
]


@pytest.mark.parametrize("name, value", BAD_EDGE)
def test_bad_edge_is_refused(name, value):
    with pytest.raises(StepModelError, match=name):
        edge(model(), True, **{"r_routing": 1.8e3, name: value})


def test_bad_direction_is_refused():
    with pytest.raises(StepModelError, match="rising"):
        edge(model(), 1, 1.8e3)
