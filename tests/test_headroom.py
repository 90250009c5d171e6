from pathlib import Path

import pytest

from benches import headroom, measure

CASES = Path(__file__).parent / "cases"


def walk():
    return headroom.devices(headroom.read_subcircuits([CASES / "headroom_cells.spice"]))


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
    name, least = headroom.margins(log_of(values), found)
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
    name, least = headroom.margins(log_of(values), found)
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
