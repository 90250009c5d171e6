import pytest

from benches import core_block, couplings, measure, schematic, spice

NETLIST = """* core, extracted by Magic
.subckt core y1 y2 n1p n1n nl2p nl2n vbn vbp vcn vcp vdd vss
X0 xg1_dn1 y1 xg1_sn xg1_sn sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.3
X1 xg1_dn1 y1 xg1_sn xg1_sn sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.29 ps=2.145 w=4 l=0.3
X2 xg1_sn y2 xg1_dn3 xg1_sn sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.435 as=1.16 ps=8.58 w=4 l=0.3
X3 n1n vcp xg1_dp2 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.87 pd=6.29 as=1.74 ps=12.58 w=6 l=0.35
X4 n1p vcp xg1_dp4 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.87 pd=6.29 as=1.8 ps=12.7 w=6 l=0.35
X5 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.4122k pd=1 as=1 ps=1 w=6 l=0.35
X6 n1p vss sky130_fd_pr__cap_mim_m3_1 l=56.35 w=53.9
C0 n1p vdd 10f
C1 vdd n1n 10.5f
C2 n1p vss 50f
C3 n1n vss 49.2f
C4 nl2p vcp 2f
C5 xg1_dn1 xg1_sn 3f
C6 xg1_sn xg1_dn3 2.75f
C7 n1p n1n 40f
C8 nl2n vcp 2f
.ends core
"""


def test_each_side_maps_to_its_partner():
    assert core_block.mirror("n1p") == "n1n" and core_block.mirror("nl2n") == "nl2p"
    assert core_block.mirror("xg5_dp2") == "xg5_dp4" and core_block.mirror("xg9_dn3") == "xg9_dn1"
    assert core_block.mirror("y2") == "y1"
    for net in ("vdd", "vss", "vcp", "xg1_sn", "xg6_sp"):
        assert core_block.mirror(net) == net


def test_coupling_differences_are_p_side_less_n_side_once_each():
    rows = core_block.coupling_differences(couplings.read(NETLIST, "core"))
    found = {(net, other): difference for difference, net, _, other in rows}
    assert found[("n1p", "vss")] == pytest.approx(0.8)
    assert found[("n1p", "vdd")] == pytest.approx(-0.5)
    assert found[("xg1_dn1", "xg1_sn")] == pytest.approx(0.25)
    assert found[("nl2p", "vcp")] == pytest.approx(0.0)
    assert len(rows) == len(found) == 4
    assert rows[0][1:] == ("n1p", "n1n", "vss")


def test_outer_differences_cover_every_shared_net():
    rows = core_block.outer_differences(couplings.read(NETLIST, "core"))
    table = {(node, net): difference for node, net, difference in rows}
    assert len(rows) == 2 * len(core_block.SHARED)
    assert table[("n1", "vss")] == pytest.approx(0.8)
    assert table[("n1", "vdd")] == pytest.approx(-0.5)
    assert table[("nl2", "vbn")] == 0.0


def test_diffusions_sum_fingers_and_compare_mirrors():
    devices = core_block.diffusions(NETLIST)
    key = ("sky130_fd_pr__nfet_01v8_lvt", "y1", "xg1_sn", frozenset(("xg1_dn1", "xg1_sn")), 0.3)
    assert devices[key]["xg1_dn1"] == pytest.approx([1.16, 8.58])
    assert devices[key]["xg1_sn"] == pytest.approx([0.87, 6.435])
    rows = core_block.diffusion_differences(devices)
    area, perimeter, worst, net = rows[0]
    assert area == pytest.approx(0.06) and perimeter == pytest.approx(0.12)
    assert worst[1] == "vcp" and net in ("xg1_dp4", "xg1_dp2")
    pair = [row for row in rows if row[2] == key]
    assert all(row[0] == pytest.approx(0.0) for row in pair)


def test_a_device_without_its_mirror_fails():
    alone = NETLIST.replace("X2 xg1_sn y2 xg1_dn3", "X2 xg1_sn y2 xg1_dn1")
    with pytest.raises(couplings.CouplingError):
        core_block.diffusion_differences(core_block.diffusions(alone))


def test_an_unreadable_size_fails():
    with pytest.raises(couplings.CouplingError):
        core_block.diffusions(NETLIST.replace("ad=0.87 pd=6.29 as=1.74", "ad=0.87 pd=6.29 as=big"))
    with pytest.raises(couplings.CouplingError):
        core_block.diffusions(NETLIST.replace(" ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.3", " w=4 l=0.3", 1))


def test_symmetry_figures():
    coupling, diffusion = core_block.symmetry(NETLIST)
    assert coupling == pytest.approx(0.8) and diffusion == pytest.approx(0.06)


def test_error_against_the_schematic():
    assert core_block.error_pct(12.6e-12, 12.5e-12) == pytest.approx(0.8)
    assert core_block.error_pct(12.4e-12, 12.5e-12) == pytest.approx(0.8)
    for value, reference in ((1e-12, 0.0), (float("nan"), 1e-12), (1e-12, float("inf"))):
        with pytest.raises(measure.MeasureError):
            core_block.error_pct(value, reference)


def test_schematic_copy_renames_core_and_ifcs_and_inlines_wire_loads(tmp_path, monkeypatch):
    (tmp_path / "circuit" / "wire").mkdir(parents=True)
    (tmp_path / "build" / "xschem").mkdir(parents=True)
    (tmp_path / "circuit" / "core.spice").write_text(
        ".subckt core y1 y2 n1p n1n nl2p nl2n vbn vbp vcn vcp vdd vss\n"
        "xg1 y1 y2 n1p n1n vbn vbp vcn vcp vdd vss ifcs  ; input\n"
        "xc1 n1p n1n vss outer_cap\n"
        ".include circuit/wire/core.spice\n.ends core\n")
    (tmp_path / "circuit" / "outer_cap.spice").write_text(
        ".subckt outer_cap p n vss\nxcp1 p vss sky130_fd_pr__cap_mim_m3_1 w=53.9 l=56.35\n.ends outer_cap\n")
    (tmp_path / "circuit" / "wire" / "core.spice").write_text("cw1p n1p vss 1f\n")
    (tmp_path / "build" / "xschem" / "ifcs.spice").write_text(
        ".subckt ifcs y1 y2 p n vbn vbp vcn vcp vdd vss\nXm1 dn1 y1 sn sn sky130_fd_pr__nfet_01v8_lvt L=0.3 W=32\n.ends\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* empty\n")
    for name, value in (("SIGNOFF_HEADER", netlist), ("SIGNOFF_NETLIST", netlist),
                        ("SIGNOFF_DIR", tmp_path / "run"), ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(name, str(value))
    setup = spice.Setup.from_environment(tmp_path)
    text = schematic.copy_hierarchy(setup, core_block.SCHEMATIC, core_block.RENAMED, "core").read_text()
    assert ".subckt core_schematic " in text and ".subckt ifcs_schematic " in text
    assert "xg1 y1 y2 n1p n1n vbn vbp vcn vcp vdd vss ifcs_schematic ; input" in text
    assert "cw1p n1p vss 1f" in text and ".include" not in text.lower()
    assert "sky130_fd_pr__cap_mim_m3_1 w=53.9" in text


def test_the_deck_drives_one_node_at_a_time():
    lines = core_block.control()
    assert sum(line.startswith("ac ") for line in lines) == len(core_block.NODES)
    assert lines.index("alter vn1p acmag=1") < lines.index("alter vn1p acmag=0") < lines.index("alter vn1n acmag=1")
    body = core_block.body("core")
    assert body[-1].split()[-1] == "core" and body[-1].split()[3:7] == list(core_block.NODES)
