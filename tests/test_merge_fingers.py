import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "merge_fingers", Path(__file__).parent.parent / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_fingers)

FINGERS = [
    ".subckt cell d g s b",
    "X0 d g s b sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=2 ps=6 w=4 l=0.3",
    "X1 s g d b sky130_fd_pr__nfet_01v8 ad=3 pd=7 as=4 ps=8 w=4 l=0.3",
    "X2 d g s b sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=2 ps=6 w=4 l=0.3",
    "C0 d s 1.5f",
    "X3 d s b sky130_fd_pr__res_high_po_0p35 l=35",
    ".ends",
]


def devices(lines):
    return [merge_fingers.parse_device(line) for line in lines if line.startswith("X") and "fet" in line]


def test_three_fingers_become_one_device():
    (device,) = devices(merge_fingers.merge(FINGERS))
    name, drain, gate, source, bulk, model, parameters = device
    assert (drain, gate, source, bulk) == ("d", "g", "s", "b")
    assert parameters["nf"] == 3 and parameters["w"] == pytest.approx(12)
    assert parameters["l"] == pytest.approx(0.3)


def test_a_flipped_finger_brings_its_areas_to_the_right_side():
    (device,) = devices(merge_fingers.merge(FINGERS))
    parameters = device[-1]
    # X1 is drawn from s to d, so its as (4) joins the drain and its ad (3) the source
    assert parameters["ad"] == pytest.approx(1 + 4 + 1)
    assert parameters["as"] == pytest.approx(2 + 3 + 2)
    assert parameters["pd"] == pytest.approx(5 + 8 + 5)
    assert parameters["ps"] == pytest.approx(6 + 7 + 6)


def test_the_same_sums_in_either_order():
    forward = devices(merge_fingers.merge(FINGERS))[0][-1]
    backward = devices(merge_fingers.merge([FINGERS[0], *FINGERS[1:4][::-1], *FINGERS[4:]]))[0][-1]
    assert forward["w"] == backward["w"] and forward["nf"] == backward["nf"]
    assert forward["ad"] + forward["as"] == pytest.approx(backward["ad"] + backward["as"])


def test_other_lines_pass_through_and_different_devices_stay_apart():
    lines = FINGERS[:2] + ["X9 d h s b sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=2 ps=6 w=4 l=0.3",
                           "X8 d g s b sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=2 ps=6 w=4 l=1"] + FINGERS[4:]
    merged = merge_fingers.merge(lines)
    assert len(devices(merged)) == 3
    assert "C0 d s 1.5f" in merged and "X3 d s b sky130_fd_pr__res_high_po_0p35 l=35" in merged


def test_scale_suffixes_are_read():
    assert merge_fingers.number("1.59592k") == pytest.approx(1595.92)
    assert merge_fingers.number("2meg") == pytest.approx(2e6)
    assert merge_fingers.number("3u") == pytest.approx(3e-6)


def test_a_garbled_size_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge([".subckt c d g s b", "X0 d g s b sky130_fd_pr__nfet_01v8 w=4x l=0.3", ".ends"])


def test_a_netlist_without_subcircuit_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing\n")
    assert merge_fingers.main(["merge_fingers.py", str(source), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_a_missing_netlist_fails(tmp_path):
    assert merge_fingers.main(["merge_fingers.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
