import math
from pathlib import Path

import numpy as np
import pytest

from benches import model


# TANH LIMIT

def tanh_transfer(gm, limit, span=0.8, points=161):
    vin = np.linspace(-span, span, points)
    return vin, limit * np.tanh(gm * vin / limit)


@pytest.mark.parametrize("limit", [20e-6, 40e-6])
def test_limit_fit_finds_known_limit(limit):
    vin, current = tanh_transfer(300e-6, limit)
    assert model.limit_fit(vin, current, 300e-6) == pytest.approx(limit, rel=0.01)


def test_limit_fit_tells_half_the_limit():
    vin, current = tanh_transfer(300e-6, 30e-6)
    found = model.limit_fit(vin, current, 300e-6)
    assert not math.isclose(found, 15e-6, rel_tol=0.2)
    assert not math.isclose(found, 60e-6, rel_tol=0.2)


def test_limit_fit_refuses_dead_cell_and_short_input():
    vin = np.linspace(-0.8, 0.8, 161)
    with pytest.raises(model.ModelError):
        model.limit_fit(vin, np.zeros_like(vin), 300e-6)
    with pytest.raises(model.ModelError):
        model.limit_fit(vin[:5], vin[:5] * 1e-4, 1e-4)
    with pytest.raises(model.ModelError):
        model.limit_fit(vin, np.full_like(vin, np.nan), 1e-4)


def test_limit_fit_refuses_linear_cell():
    vin = np.linspace(-0.8, 0.8, 161)
    with pytest.raises(model.ModelError, match="end of the search"):
        model.limit_fit(vin, 300e-6 * vin, 300e-6)


def test_slope_at_zero_keeps_sign():
    vin = np.linspace(-0.5, 0.5, 101)
    assert model.slope_at_zero(vin, 2e-4 * vin) == pytest.approx(2e-4)
    assert model.slope_at_zero(vin, -2e-4 * vin) == pytest.approx(-2e-4)
    with pytest.raises(model.ModelError):
        model.slope_at_zero(np.linspace(0.01, 0.5, 50), np.linspace(0.01, 0.5, 50))


# EXTRACTED WIRING

EXTRACTED = """\
.subckt gyrator a_p a_n vbn vdd vss
X0 a vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
C0 a_p vss 10f
C1 vdd a_p 2e-15
C2 b_p a_n 3.5e-15
C3 a_n a_p 4e-15
C4 xgr_sp vdd 1e-14
.ends gyrator
.subckt other a_p a_n
C9 a_p vss 1p
.ends other
"""


def test_wiring_sums_grounded_and_coupled_caps():
    grounded, coupled = model.wiring(EXTRACTED, "gyrator", ("a_p", "a_n", "b_p", "b_n"))
    assert grounded["a_p"] == pytest.approx(12e-15)
    assert grounded["a_n"] == 0
    assert coupled == pytest.approx({("a_n", "b_p"): 3.5e-15, ("a_n", "a_p"): 4e-15})


def test_wiring_of_a_schematic_is_none():
    text = ".subckt gyrator a_p a_n\nxgf a_p a_n a b ifcs\n.ends gyrator\n"
    assert model.wiring(text, "gyrator", ("a_p", "a_n")) is None


def test_wiring_refuses_missing_cell_and_garbled_value():
    with pytest.raises(model.ModelError):
        model.wiring(".subckt other a\n.ends\n", "gyrator", ("a_p",))
    with pytest.raises(model.ModelError):
        model.wiring(".subckt gyrator a_p\nC0 a_p vss tenf\n.ends\n", "gyrator", ("a_p",))


def test_spice_number_units():
    assert model.spice_number("2.5f") == pytest.approx(2.5e-15)
    assert model.spice_number("1e-14") == pytest.approx(1e-14)
    assert model.spice_number("3p") == pytest.approx(3e-12)


# MODEL CARD

def test_card_carries_every_parameter():
    cell = model.CellModel(gm_p=3e-4, gm_n=2.9e-4, i_lim_p=3e-5, i_lim_n=3.1e-5, g_out_p=2e-6,
                           g_out_n=2.1e-6, c_out_p=5e-14, c_out_n=5.1e-14, c_in=1.2e-13)
    card = cell.card("ifcs_unit")
    assert card.startswith(".model ifcs_unit ifcs_model ")
    assert "gm_p=0.0003 " in card and "gm_n=0.00029 " in card and card.endswith("c_in=1.2e-13")



# MODEL FILTER

MODEL_FILTER = Path(__file__).resolve().parent.parent / model.MODEL_FILTER


def filter_nodes():
    """Nodes of the devices in the model filter (the first two or three words after the name, every
    word but the last of a subcircuit's line)."""
    nodes = set()
    for line in MODEL_FILTER.read_text().splitlines():
        words = line.split()
        if not words or words[0][0].lower() not in "xnrvc":
            continue
        ends = -1 if words[0][0].lower() == "x" else 4
        nodes.update(word.lower() for word in words[1:ends] if "=" not in word)
    return nodes


def test_every_placed_net_is_a_node_of_the_model_filter():
    nodes = filter_nodes()
    for names in model.PLACEMENTS:
        assert set(names) == set(model.DRAWN[1])
        assert set(names.values()) <= nodes


def test_bank_wiring_lands_on_both_banks():
    extraction = model.Extraction(
        cells={kind: model.CellModel(3e-4, 3e-4, 3e-5, 3e-5, 2e-6, 2e-6, 5e-14, 5e-14, 1e-13)
               for kind in model.CELLS},
        cmfb=model.Load(3e-6, 6e-14), buffer=model.Load(0.0, 2e-14), vcm=0.7)
    grounded = {net: 0.0 for net in model.DRAWN[1]}
    grounded["bc_p"] = 1.2e-13
    lines = model.model_body(extraction, (grounded, {("bc_n", "bc_p"): 5.8e-15}))
    assert "cwire_bank1p bank1p ref 1.2e-13" in lines
    assert "cwire_bank2p bank2p ref 1.2e-13" in lines
    assert "cwire_bank1n_bank1p bank1n bank1p 5.8e-15" in lines
    assert not any(line.startswith("cwire_bank1n ") for line in lines)
