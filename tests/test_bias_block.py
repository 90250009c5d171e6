import pytest

from benches import bias_block, measure, spice

EXTRACTED = """* NGSPICE file created from bias.ext
.subckt bias trim4 trim3 trim2 trim1 trim0 pd vbn vbp vcn vcp vbc vbs vcm vdd vss
X0 xdac_unit4 xdac_off4 itrim vdd sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=8
X1 itrim xdac_off0 xdac_unit0 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8
X2 itrim itrim vss vss sky130_fd_pr__nfet_01v8 w=4 l=2
X3 itrim vbn vss sky130_fd_pr__res_high_po w=1 l=60
C0 itrim vss 1f
.ends
"""

SCHEMATIC = """.subckt bias trim4 trim3 trim2 trim1 trim0 pd vbn vbp vcn vcp vbc vbs vcm vdd vss
xref vpref vnref pd pdb vdd vss cgm_bias
xdac vpref vnref trim4 trim3 trim2 trim1 trim0 pd pdb itrim vdd vss trim_dac
xdist itrim vnref pd pdb vbn vbp vcn vcp vbc vbs vcm vdd vss bias_dist
.ends bias
.subckt trim_dac vpref vnref trim4 trim3 trim2 trim1 trim0 pd pdb itrim vdd vss
Xswitch0 itrim off0 unit0 vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=2
+ nf=1 m=1
.ends
"""


def test_a_linear_dac_has_no_error():
    dnl, inl, monotonic = bias_block.linearity([10e-6 + code * 0.42e-6 for code in range(32)])
    assert dnl == pytest.approx(0, abs=1e-9) and inl == pytest.approx(0, abs=1e-9) and monotonic == 1


def test_a_short_step_gives_its_dnl_and_inl():
    currents = [float(code) for code in range(32)]
    currents[16] -= 0.3
    dnl, inl, monotonic = bias_block.linearity(currents)
    assert dnl == pytest.approx(0.3) and inl == pytest.approx(0.3) and monotonic == 1


def test_a_falling_step_is_not_monotonic():
    currents = [float(code) for code in range(32)]
    currents[16] = currents[15] - 0.1
    dnl, _, monotonic = bias_block.linearity(currents)
    assert monotonic == 0 and dnl == pytest.approx(1.1)


@pytest.mark.parametrize("currents", [[1.0, 1.0, 1.0], [3.0, 2.0, 1.0], [1.0, 2.0]])
def test_a_dac_without_a_rising_span_fails(currents):
    with pytest.raises(measure.MeasureError):
        bias_block.linearity(currents)


def test_the_drawn_copy_parts_the_switches_from_itrim():
    lines, rewired = bias_block.metered(EXTRACTED, "_drawn", ("bias",))
    assert rewired == 2
    assert lines[0].split()[-2:] == ["itrim_dac", "itrim"] and lines[0].split()[1] == "bias_drawn"
    text = "\n".join(lines)
    assert "X0 xdac_unit4 xdac_off4 itrim_dac vdd" in text
    assert "X1 itrim_dac xdac_off0" in text
    assert "X2 itrim itrim vss vss" in text and "X3 itrim vbn vss" in text and "C0 itrim vss 1f" in text
    assert lines[-1] == ".ends bias_drawn"


def test_the_schematic_copy_meters_the_dac_instance_and_renames_every_cell():
    lines, rewired = bias_block.metered(SCHEMATIC, "_schematic", bias_block.RENAMED)
    assert rewired == 1
    text = "\n".join(lines)
    assert "xdac vpref vnref trim4 trim3 trim2 trim1 trim0 pd pdb itrim_dac vdd vss trim_dac_schematic" in text
    assert "xdist itrim vnref" in text and text.count("_schematic") == 7
    assert "Xswitch0 itrim off0 unit0 vdd" in text and "nf=1 m=1" in text


def test_a_netlist_without_the_dac_fails():
    with pytest.raises(spice.SimulationError):
        bias_block.metered(EXTRACTED.replace("pfet_01v8_lvt", "pfet_01v8"), "_drawn", ("bias",))


def test_the_deck_steps_every_code_and_reads_the_lines_once():
    control = bias_block.control(1.8, 14)
    assert control.count("op") == 32
    assert "alter vt4 dc = 1.8" in control and "alter vt0 dc = 0" in control
    assert sum(line.startswith("print d_") for line in control) == len(bias_block.LINES)
