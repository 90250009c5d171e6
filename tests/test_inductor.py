import math

import pytest

from benches import inductor, measure, schematic

OMEGA = 2 * math.pi * inductor.FREQUENCY


def test_known_inductor_and_sign_of_q():
    reactance = OMEGA * 5e-6
    l_uh, q = inductor.inductor(complex(reactance / 20, reactance))
    assert l_uh == pytest.approx(5.0) and q == pytest.approx(20.0)
    l_uh, q = inductor.inductor(complex(-reactance / 50, reactance))
    assert l_uh == pytest.approx(5.0) and q == pytest.approx(-50.0)


def test_error_against_the_schematic_in_both_orders():
    assert inductor.error_pct(5.2, 5.0) == pytest.approx(4.0)
    assert inductor.error_pct(5.0, 5.2) == pytest.approx(100 * 0.2 / 5.2)


@pytest.mark.parametrize("z", [complex(10, -500), complex(10, 0), complex(0, 500), complex(math.nan, 500)])
def test_an_impedance_that_is_no_inductor_fails(z):
    with pytest.raises(measure.MeasureError):
        inductor.inductor(z)


def test_a_missing_printed_value_fails():
    from benches import spice
    with pytest.raises(spice.TableError):
        spice.read_value("z_real = 1.0\n", "z_imag")
    with pytest.raises(spice.TableError):
        spice.read_value("z_real = 1.0\nz_imag = garbled\n", "z_imag")


def test_schematic_copy_renames_cells_only():
    lines = [".subckt gyrator a_p a_n vdd vss",
             "xgf a_p a_n b_p b_n vdd vss ifcs",
             "xr b_p bc_p vss sky130_fd_pr__res_high_po w=5.73 l=2.0",
             "xcm a_p a_n vcm vbc vdd vss cmfb ; sense",
             ".ends gyrator"]
    renamed = schematic.rename(lines, inductor.RENAMED)
    assert renamed[0].split()[1] == "gyrator_schematic"
    assert renamed[1].split()[-1] == "ifcs_schematic"
    assert renamed[2] == lines[2]
    assert renamed[3].split(";")[0].split()[-1] == "cmfb_schematic"
    assert renamed[4] == ".ends gyrator_schematic"


def test_schematic_copy_of_the_project_defines_every_cell(setup_with):
    setup = setup_with("* empty\n")
    text = schematic.copy_hierarchy(setup, inductor.SCHEMATIC, inductor.RENAMED, "gyrator").read_text()
    for name in ("gyrator", "ifcs", "ifcs4", "cmfb"):
        assert f".subckt {name}_schematic " in text
    assert ".include" not in text.lower()
