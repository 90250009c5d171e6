from pathlib import Path

import pytest

from benches import headroom, measure

CASES = Path(__file__).parent / "cases"


def walk():
    return headroom.devices(headroom.read_subcircuits([CASES / "headroom_cells.spice"]))


def exempt():
    return headroom.switches(walk(), headroom.read_nodes([CASES / "headroom_cells.spice"]))


def log_of(values):
    lines = []
    for vector, (vds, vdsat, current) in values.items():
        lines += [f"{vector}[vds] = {vds}", f"{vector}[vdsat] = {vdsat}", f"{vector}[id] = {current}"]
    return "\n".join(lines) + "\n"


# NETLIST WALK

def test_every_kit_mos_is_found_with_its_path():
    found = walk()
    assert [vector for vector, _, _ in found] == [
        "@m.xdut.xp1.xm1.msky130_fd_pr__nfet_01v8",
        "@m.xdut.xp1.xm2.msky130_fd_pr__nfet_01v8",
        "@m.xdut.xdac.xsw1.msky130_fd_pr__pfet_01v8",
        "@m.xdut.xdac.xunit1.msky130_fd_pr__pfet_01v8",
    ]


def test_undefined_subcircuit_fails(tmp_path):
    netlist = tmp_path / "broken.spice"
    netlist.write_text(".subckt gmc_bpf vdd vss\nx1 vdd vss missing_cell\n.ends\n")
    with pytest.raises(headroom.NetlistError, match="missing_cell"):
        headroom.devices(headroom.read_subcircuits([netlist]))


def test_missing_top_fails(tmp_path):
    netlist = tmp_path / "empty.spice"
    netlist.write_text("* nothing here\n")
    with pytest.raises(headroom.NetlistError, match="gmc_bpf"):
        headroom.devices(headroom.read_subcircuits([netlist]))


# MARGINS

@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_in_both_orders(order):
    found = walk()[::order]
    values = {
        "@m.xdut.xp1.xm1.msky130_fd_pr__nfet_01v8": (0.60, 0.20, 10e-6),
        "@m.xdut.xp1.xm2.msky130_fd_pr__nfet_01v8": (0.25, 0.20, 10e-6),
        "@m.xdut.xdac.xsw1.msky130_fd_pr__pfet_01v8": (-0.01, -0.30, -10e-6),
        "@m.xdut.xdac.xunit1.msky130_fd_pr__pfet_01v8": (-0.40, -0.15, -10e-6),
    }
    name, least = headroom.margins(log_of(values), found, exempt())
    assert name == "@m.xdut.xp1.xm2.msky130_fd_pr__nfet_01v8"
    assert least == pytest.approx(0.05)


def test_pmos_sign_and_off_devices():
    found = walk()
    values = {
        "@m.xdut.xp1.xm1.msky130_fd_pr__nfet_01v8": (0.60, 0.20, 10e-6),
        "@m.xdut.xp1.xm2.msky130_fd_pr__nfet_01v8": (0.01, 0.20, 1e-9),
        "@m.xdut.xdac.xsw1.msky130_fd_pr__pfet_01v8": (-0.01, -0.30, -10e-6),
        "@m.xdut.xdac.xunit1.msky130_fd_pr__pfet_01v8": (-0.30, -0.18, -10e-6),
    }
    name, least = headroom.margins(log_of(values), found, exempt())
    assert name.endswith("xunit1.msky130_fd_pr__pfet_01v8")
    assert least == pytest.approx(0.12)


def test_missing_value_fails():
    found = walk()
    text = log_of({"@m.xdut.xp1.xm1.msky130_fd_pr__nfet_01v8": (0.6, 0.2, 1e-5)})
    with pytest.raises(Exception, match="xm2"):
        headroom.margins(text, found)


def test_garbled_value_fails():
    found = walk()[:1]
    text = "@m.xdut.xp1.xm1.msky130_fd_pr__nfet_01v8[vds] = 0.6x\n" \
           "@m.xdut.xp1.xm1.msky130_fd_pr__nfet_01v8[vdsat] = 0.2\n" \
           "@m.xdut.xp1.xm1.msky130_fd_pr__nfet_01v8[id] = 1e-5\n"
    with pytest.raises(Exception):
        headroom.margins(text, found)


@pytest.mark.parametrize("order", [1, -1])
def test_every_device_under_the_limit_is_listed_least_first(order):
    table = dict(list({"a": 0.120, "b": 0.030, "c": -0.200, "d": 0.049, "e": 0.050}.items())[::order])
    assert headroom.below(table, 0.05) == [("c", -0.200), ("b", 0.030), ("d", 0.049)]


def test_nothing_listed_when_every_device_holds():
    assert headroom.below({"a": 0.051, "b": 0.3}, 0.05) == []


# SWITCHES BY CONNECTIVITY

def extracted():
    paths = [CASES / "headroom_extracted.spice"]
    found = headroom.devices(headroom.read_subcircuits(paths))
    return found, headroom.switches(found, headroom.read_nodes(paths))


def test_switches_are_told_by_their_nets_in_an_extraction():
    found, chosen = extracted()
    names = {vector.split(".")[2] + "." + vector.split(".")[3] for vector in chosen}
    # DAC switch, bit inverter, pull, held-on base switch, pd switch, start-up pull-up, injector,
    # follower enable and clamp
    assert names == {"xbias.x0", "xbias.x1", "xbias.x2", "xbias.x3", "xbias.x4", "xbias.x5", "xbias.x6",
                     "xio.x0", "xio.x1"}


def test_mirror_dummy_and_follower_keep_their_margin():
    found, chosen = extracted()
    kept = {vector for vector, _, _ in found} - chosen
    assert kept == {"@m.xdut.xbias.x7.msky130_fd_pr__nfet_01v8", "@m.xdut.xbias.x8.msky130_fd_pr__pfet_01v8_lvt",
                    "@m.xdut.xbias.x9.msky130_fd_pr__pfet_01v8_lvt", "@m.xdut.xio.x2.msky130_fd_pr__nfet_01v8_lvt"}


def test_a_switch_is_exempt_only_by_its_nets():
    found, chosen = extracted()
    values = {vector: (0.01, 0.2, 1e-6) for vector, _, _ in found}
    values["@m.xdut.xio.x2.msky130_fd_pr__nfet_01v8_lvt"] = (0.5, 0.2, 1e-4)
    name, least = headroom.margins(log_of(values), found, chosen)
    assert least == pytest.approx(-0.19)
    assert name != "@m.xdut.xio.x2.msky130_fd_pr__nfet_01v8_lvt"
    values = {vector: (0.5, 0.2, 1e-6) for vector, _, _ in found}
    values["@m.xdut.xbias.x4.msky130_fd_pr__nfet_01v8"] = (0.01, 0.2, 1e-4)
    name, least = headroom.margins(log_of(values), found, chosen)
    assert least == pytest.approx(0.3)


def test_device_without_nodes_fails():
    found, _ = extracted()
    with pytest.raises(headroom.NetlistError, match="no nodes"):
        headroom.switches(found, {})


def test_schematic_names_and_extracted_names_agree():
    assert headroom.is_switch(["itrim", "off3", "unit3", "vdd"])
    assert headroom.is_switch(["itrim", "xbias_xdac_off3", "xbias_xdac_unit3", "vdd"])
    assert not headroom.is_switch(["vpref", "vpref", "vdd", "vdd"])
    assert not headroom.is_switch(["xdac_off0", "vdd", "vdd", "vdd"])  # dummy at the end of a row
