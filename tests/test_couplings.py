from pathlib import Path

import pytest

from benches import couplings

CASE = (Path(__file__).parent / "cases" / "gyrator_couplings.spice").read_text()


def test_known_couplings():
    largest, worst, rows, pairs = couplings.figures(couplings.read(CASE))
    # a_p to b_n is drawn twice (2 fF and 1 fF) and sums to the largest
    assert largest[:2] == ("a_p", "b_n") and largest[2] == pytest.approx(3.0)
    assert worst[:2] == ("a", "vdd") and worst[2] - worst[3] == pytest.approx(-2.5)
    table = {(node, net): (p, n) for node, net, p, n in rows}
    assert table["a", "vss"] == pytest.approx((7.0, 7.0))
    assert table["b", "vcn"] == pytest.approx((1.0, 1.25))
    assert table["bc", "vss"] == pytest.approx((100.0, 100.5))


def test_either_order_of_a_pair():
    swapped = CASE.replace("C0 a_p vdd 10f", "C0 vdd a_p 10f").replace("C5 b_p a_n 2.5f", "C5 a_n b_p 2.5f")
    assert couplings.figures(couplings.read(swapped))[:2] == couplings.figures(couplings.read(CASE))[:2]


def test_the_worst_side_in_both_orders():
    flipped = CASE.replace("a_p vdd 10f", "a_p vdd 15.5f")
    worst = couplings.figures(couplings.read(flipped))[1]
    assert worst[:2] == ("a", "vdd") and worst[2] - worst[3] == pytest.approx(3.0)


def test_garbled_capacitor_fails():
    with pytest.raises(couplings.CouplingError):
        couplings.read(CASE.replace("C6 b_p vcn 1f", "C6 b_p vcn 1x"))
    with pytest.raises(couplings.CouplingError):
        couplings.read(CASE.replace("C6 b_p vcn 1f", "C6 b_p 1f"))


def test_missing_cell_or_node_fails():
    with pytest.raises(couplings.CouplingError):
        couplings.read(CASE.replace(".subckt gyrator", ".subckt other"))
    without_a_n = "\n".join(line for line in CASE.splitlines() if "a_n" not in line)
    with pytest.raises(couplings.CouplingError):
        couplings.figures(couplings.read(without_a_n))


def test_a_schematic_without_wiring_fails():
    schematic = "\n".join(line for line in CASE.splitlines() if not line.startswith("C"))
    with pytest.raises(couplings.CouplingError):
        couplings.read(schematic)


def test_the_largest_coupling_in_both_orders():
    raised = CASE.replace("C5 b_p a_n 2.5f", "C5 b_p a_n 4.5f")
    largest = couplings.figures(couplings.read(raised))[0]
    assert largest[:2] == ("a_n", "b_p") and largest[2] == pytest.approx(4.5)


def test_bench_reads_the_netlist_it_is_given(tmp_path, monkeypatch):
    netlist = tmp_path / "gyrator.spice"
    netlist.write_text(CASE)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    figures = dict(couplings.bench_couplings())
    assert figures["cross_ff"] == pytest.approx(3.0) and figures["imbalance_ff"] == pytest.approx(2.5)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    with pytest.raises(couplings.CouplingError):
        couplings.bench_couplings()
