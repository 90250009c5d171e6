import cmath
import math

import pytest

from benches import io_block, measure, schematic

EXTRACTED = """\
.subckt io inp inn y1 y2 vcm nl2p nl2n outp outn vbs pd vdd vss
X0 outp vbs vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1
X1 vss vbs outn vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1
X2 xbp_rail nl2p outp vss sky130_fd_pr__nfet_03v3_nvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X3 xbn_rail nl2n outn vss sky130_fd_pr__nfet_03v3_nvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X4 y1 net_a vss sky130_fd_pr__res_high_po_0p35 l=40
X5 net_a vcm vss sky130_fd_pr__res_high_po_0p35 l=40
X6 vcm net_b vss sky130_fd_pr__res_high_po_0p35 l=40
X7 net_b y2 vss sky130_fd_pr__res_high_po_0p35 l=40
X8 y1 inp sky130_fd_pr__cap_mim_m3_1 l=31.47 w=31.47
X9 y2 inn sky130_fd_pr__cap_mim_m3_1 l=31.47 w=31.47
C0 y1 vss 108.04f
C1 y2 vss 108.01f
C2 net_a vdd 0.5f
C3 net_b vdd 0.2f
C4 y1 y2 0.6f
C5 xbp_rail vdd 5.5f
C6 xbn_rail vdd 5.5f
.ends io
"""


def test_gain_and_errors_against_the_schematic():
    assert io_block.gain_db(complex(0.1, 0)) == pytest.approx(-20.0)
    assert io_block.gain_db(cmath.rect(2.0, 1.0)) == pytest.approx(20 * math.log10(2.0))
    assert io_block.error_pct(complex(0.495, 0), complex(0.5, 0)) == pytest.approx(1.0)
    assert io_block.error_pct(complex(0, 0.5), complex(0.5, 0)) == pytest.approx(100 * math.sqrt(2))
    assert io_block.error_db(complex(0.9, 0), complex(0.9, 0.1)) == pytest.approx(
        20 * math.log10(abs(complex(0.9, 0.1)) / 0.9))


@pytest.mark.parametrize("ratio", [0, complex(math.nan, 0), complex(math.inf, 1)])
def test_a_ratio_without_magnitude_fails(ratio):
    with pytest.raises(measure.MeasureError):
        io_block.gain_db(ratio)


@pytest.mark.parametrize("drawn, schematic", [(complex(math.nan, 0), 0.5), (0.5, 0)])
def test_a_comparison_without_a_finite_reference_fails(drawn, schematic):
    with pytest.raises(measure.MeasureError):
        io_block.error_pct(drawn, schematic)


def test_figures_name_both_sides():
    ratios = {}
    for copy in io_block.PREFIXES:
        for name, _, _ in io_block.RATIOS:
            ratios[copy, name] = complex(0.5 if name.startswith("divider") else 0.85, 0)
    ratios["extracted", "divider"] = complex(0.495, 0)
    ratios["extracted", "follower_n"] = complex(0.84, 0)
    figures = dict(io_block.figures(ratios))
    assert figures["divider_error_pct"] == pytest.approx(1.0)
    assert figures["divider_p_error_pct"] == pytest.approx(0.0)
    assert figures["follower_n_error_db"] == pytest.approx(20 * math.log10(0.85 / 0.84))
    assert figures["follower_pn_db"] == pytest.approx(20 * math.log10(0.85 / 0.84))


def test_schematic_copy_renames_cells_only():
    lines = [".subckt io inp inn y1 y2 vcm nl2p nl2n outp outn vbs pd vdd vss",
             "xin inp inn y1 y2 vcm vss input_net",
             "xbp nl2p outp vbs pd vdd vss sf_buffer ; p side",
             "Xsink out vbs vss vss sky130_fd_pr__nfet_01v8 L=1 W=80 nf=40",
             ".ends"]
    renamed = schematic.rename(lines, io_block.RENAMED)
    assert renamed[0].split()[1] == "io_schematic"
    assert renamed[1].split()[-1] == "input_net_schematic"
    assert renamed[2].split(";")[0].split()[-1] == "sf_buffer_schematic"
    assert renamed[3] == lines[3]
    assert renamed[4] == ".ends"


def test_deck_measures_both_copies_at_their_own_nodes():
    body = "\n".join(io_block.body())
    assert " io\n" in body + "\n" and "io_schematic" in body
    assert "s_outp 0 2p" in body and "clp outp 0 2p" in body
    control = "\n".join(io_block.control())
    assert "let schematic_divider = (v(s_y1) - v(s_y2)) / (v(s_inp) - v(s_inn))" in control
    assert "print extracted_follower_p_re" in control


def test_mirror_pairs_the_resistor_chains_and_follower_nets():
    found = io_block.devices(EXTRACTED)
    mirror = io_block.mirror_map(found, {"xbp_rail", "xbn_rail", "net_a", "net_b"})
    assert mirror("net_a") == "net_b" and mirror("net_b") == "net_a"
    assert mirror("xbp_rail") == "xbn_rail" and mirror("outn") == "outp"
    assert mirror("vdd") == "vdd"


def test_symmetry_finds_the_unequal_couplings():
    figures = dict(io_block.symmetry(EXTRACTED))
    assert figures["pn_coupling_ff"] == pytest.approx(0.3)
    assert figures["pn_vdd_coupling_ff"] == pytest.approx(0.3)
    assert figures["pn_diffusion_um2"] == 0 and figures["pn_perimeter_um"] == 0


def test_symmetry_finds_unequal_diffusion():
    text = EXTRACTED.replace("X3 xbn_rail nl2n outn vss sky130_fd_pr__nfet_03v3_nvt ad=1.45 pd=10.58 as=1.45",
                             "X3 xbn_rail nl2n outn vss sky130_fd_pr__nfet_03v3_nvt ad=1.45 pd=10.58 as=1.16")
    figures = dict(io_block.symmetry(text))
    assert figures["pn_diffusion_um2"] == pytest.approx(0.29)


def test_a_broken_resistor_chain_fails():
    text = EXTRACTED.replace("X5 net_a vcm", "X5 net_a net_c")
    with pytest.raises(measure.MeasureError):
        io_block.symmetry(text)
