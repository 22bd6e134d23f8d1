import math

import pytest

from ledgm import bank

# Hand calculation at tt, 27 C, with BOT at 1.0 V and 1 uA pushed into TOP.
# A unit strip is rho L / W plus two ends: rho = 325 ohm/sq is the kit's tt sheet resistance of
# res_high_po and 194.82 ohm is the end resistance per terminal in the kit's Magic generator.
RHO = 325.0
R_END = 194.82
# A closed switch is the square-law NMOS of its transmission gate; its PMOS sees VSG of about 1 V,
# near threshold, and is left out. Cox from toxe = 11.6 nm of nfet_g5v0d10v5, mu_n = 400 cm2/Vs,
# VT from vth0 = 0.79 V and k1 = 0.88 of the kit's model at VSB of about 1.04 V, with 2 phi_F = 0.8 V.
COX = 3.9 * 8.854e-12 / 11.6e-9
MU_COX = 0.04 * COX
VT = 0.79 + 0.88 * (math.sqrt(0.8 + 1.04) - math.sqrt(0.8))
VGS = 5.0 - 1.04


def hand(start, code):
    b = start.bank
    unit = RHO * b.unit_length / b.width + 2 * R_END
    r_on = 1 / (MU_COX * b.switch_n.w / b.switch_n.l * (VGS - VT))
    units = b.r0_units + code
    closed = sum(1 for k in range(b.bits) if not code >> k & 1)
    return units * unit + closed * r_on


@pytest.fixture(scope="module")
def measured(sky130, extracted):
    return bank.measure(sky130, extracted)


@pytest.mark.parametrize("code", [0, 31])
def test_against_hand_calculation(measured, built, code):
    assert measured[code] == pytest.approx(hand(built, code), rel=0.05)


def test_rises_with_code(measured, built):
    assert all(upper > lower for lower, upper in zip(measured, measured[1:]))
    # the step is a unit strip less one closed switch (0 to 1), or plus three (15 to 16)
    smallest, largest = bank.steps(measured)
    assert smallest == pytest.approx(hand(built, 1) - hand(built, 0), rel=0.08)
    assert largest == pytest.approx(hand(built, 16) - hand(built, 15), rel=0.08)


def test_steps_pick_least_and_greatest_in_either_order():
    assert bank.steps([10.0, 13.0, 14.0]) == (1.0, 3.0)
    assert bank.steps([10.0, 11.0, 14.0]) == (1.0, 3.0)
    assert bank.steps([5.0, 3.0, 4.0]) == (-2.0, 1.0)
    with pytest.raises(bank.BankError):
        bank.steps([1.0])


def test_missing_netlist(sky130, tmp_path):
    with pytest.raises(bank.BankError, match="no extracted netlist"):
        bank.measure(sky130, tmp_path / "rgd_bank.spice")


def test_netlist_of_another_cell(sky130, tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(".subckt rgd_bank TOP BOT B0 B1 VDD VSS\n.ends\n")
    with pytest.raises(bank.BankError, match="has ports"):
        bank.measure(sky130, other)
    other.write_text(".subckt inpair_n INP INN\n.ends\n")
    with pytest.raises(bank.BankError, match="no subcircuit rgd_bank"):
        bank.measure(sky130, other)


def good_output(codes=32):
    return "\n".join(f"r{code} = {70e3 + code * 13e3:.6e}" for code in range(codes))


def test_parse_reads_every_code():
    values = bank.parse("Circuit: x\n" + good_output() + "\nngspice done\n")
    assert values[0] == 70e3 and values[31] == pytest.approx(70e3 + 31 * 13e3)


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("r17 = ", "r17 = x"),
    lambda text: text.replace("r5 = 1.350000e+05", ""),
    lambda text: text.replace("r3 = 1.090000e+05", "r3 = nan"),
    lambda text: text.replace("r3 = 1.090000e+05", "r3 = -1.09e+05"),
    lambda text: "",
])
def test_garbled_ngspice_output_fails(garble):
    with pytest.raises(bank.BankError):
        bank.parse(garble(good_output()))


def test_unknown_corner(sky130, extracted):
    with pytest.raises(bank.BankError, match="no corner"):
        bank.deck(sky130, extracted, corner="xx")
