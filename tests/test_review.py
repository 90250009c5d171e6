import math

import numpy as np
import pytest

from benches import headroom, measure, review

SWEEP = np.linspace(-0.15, 0.15, 601)


# TRANSFER CURVE

def test_hd3_of_a_cubic():
    gain, cubic, amplitude = 500e-6, -0.02, 0.05
    current = gain * SWEEP + cubic * SWEEP ** 3
    third = abs(cubic) * amplitude ** 3 / 4
    first = gain * amplitude + 3 * cubic * amplitude ** 3 / 4
    assert measure.hd3_percent(SWEEP, current, amplitude) == pytest.approx(100 * third / first, rel=1e-6)
    assert measure.slope_at_zero(SWEEP, current, amplitude) == pytest.approx(gain, rel=1e-9)


def test_hd3_of_a_tanh_pair():
    # a long-tailed pair: HD3 of tanh at a tenth of its scale is about x^2 / 12
    scale = 0.5
    current = 20e-6 * np.tanh(SWEEP / scale)
    ratio = 0.05 / scale
    assert measure.hd3_percent(SWEEP, current, 0.05) == pytest.approx(100 * ratio ** 2 / 12, rel=0.02)


def test_sweep_short_of_the_amplitude_fails():
    with pytest.raises(measure.MeasureError, match="cover"):
        measure.hd3_percent(SWEEP, SWEEP, 0.2)


def test_too_few_points_fail():
    coarse = np.linspace(-0.15, 0.15, 31)
    with pytest.raises(measure.MeasureError, match="too few"):
        measure.hd3_percent(coarse, coarse ** 3 + coarse, 0.05)


def test_garbled_sweep_fails():
    current = 500e-6 * SWEEP
    current[300] = np.nan
    with pytest.raises(measure.MeasureError, match="non-finite"):
        measure.hd3_percent(SWEEP, current, 0.05)


def test_unresolved_third_harmonic_fails():
    current = 500e-6 * SWEEP + 1e-9 * np.random.default_rng(1).standard_normal(len(SWEEP))
    with pytest.raises(measure.MeasureError, match="residual"):
        measure.hd3_percent(SWEEP, current, 0.05)


# MARGINS OVER A SWEEP

@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_in_both_orders(order):
    vds = np.array([0.30, 0.25, 0.40, 0.35])[::order]
    vdsat = np.array([0.20, 0.22, 0.10, 0.20])[::order]
    current = np.full(4, 20e-6)
    margin, index = measure.sweep_margins(vds, vdsat, current, 0.1e-6)
    assert margin == pytest.approx(0.03)
    assert vds[index] == 0.25


def test_pmos_signs_and_off_points():
    vds = np.array([-0.05, -0.30, -0.28])
    vdsat = np.array([-0.20, -0.18, -0.20])
    current = np.array([-1e-9, -20e-6, -20e-6])
    margin, index = measure.sweep_margins(vds, vdsat, current, 0.1e-6)
    assert (margin, index) == (pytest.approx(0.08), 2)


def test_device_off_over_the_sweep():
    assert measure.sweep_margins([0.1, 0.2], [0.3, 0.3], [0.0, 1e-9], 0.1e-6) == (None, None)


@pytest.mark.parametrize("columns", [([0.1, 0.2], [0.3], [1e-5, 1e-5]), ([], [], []),
                                     ([0.1, math.inf], [0.1, 0.1], [1e-5, 1e-5])])
def test_bad_sweep_columns_fail(columns):
    with pytest.raises(measure.MeasureError):
        measure.sweep_margins(*columns, 0.1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_least_device_in_both_orders(order):
    on = np.full(3, 20e-6)
    devices = {"xm1": (np.array([0.30, 0.28, 0.26]), np.full(3, 0.2), on),
               "xm5": (np.array([0.25, 0.23, 0.24]), np.full(3, 0.2), on),
               "xtn": (np.array([0.01, 0.01, 0.01]), np.full(3, 0.2), np.zeros(3))}
    devices = dict(list(devices.items())[::order])
    margins, (device, index) = review.least_margins(devices, 0.1e-6)
    assert (device, index) == ("xm5", 1)
    assert margins == {"xm1": pytest.approx(0.06), "xm5": pytest.approx(0.03)}


def test_every_device_off_fails():
    off = (np.array([0.1]), np.array([0.2]), np.array([0.0]))
    with pytest.raises(measure.MeasureError, match="off"):
        review.least_margins({"xm1": off}, 0.1e-6)


# BUFFER CORNER

def test_one_pole_corner():
    freq = np.logspace(6, math.log10(3e9), 500)
    gain = 20 * np.log10(0.87 / np.abs(1 + 1j * freq / 250e6))
    assert measure.corner_frequency(freq, gain) == pytest.approx(250e6, rel=0.01)


def test_corner_outside_the_sweep_fails():
    freq = np.logspace(6, 8, 100)
    with pytest.raises(measure.MeasureError, match="within"):
        measure.corner_frequency(freq, np.full(100, -1.2))


# TAILS AND THE OFFSET COPY

def test_position_names():
    assert review.position("@m.xdut.xl1.xgf.xtn.msky130_fd_pr__nfet_01v8") == "g3"
    assert review.position("@m.xdut.xl2.xgr.xtp.msky130_fd_pr__pfet_01v8") == "g7"
    assert review.position("@m.xdut.xg9.xtp.msky130_fd_pr__pfet_01v8") == "g9"


def test_tail_ratios():
    ratios = review.tail_ratios({"tail_g1_n_ua": 32.0, "tail_g1_p_ua": 30.4, "tail_g4_n_ua": 128.0,
                                 "tail_g4_p_ua": 124.0, "cm_n1_mv": -2.0})
    assert ratios == {"g1": pytest.approx(0.95), "g4": pytest.approx(0.96875)}


def test_tail_without_pmos_fails():
    with pytest.raises(measure.MeasureError, match="g1"):
        review.tail_ratios({"tail_g1_n_ua": 32.0})


@pytest.mark.parametrize("order", [1, -1])
def test_largest_change_in_both_orders(order):
    nominal = dict(list({"tail_g1_n_ua": 32.0, "tail_g2_n_ua": 32.0, "tail_g4_n_ua": 128.0,
                         "cm_n1_mv": -2.0}.items())[::order])
    shifted = {"tail_g1_n_ua": 32.032, "tail_g2_n_ua": 31.936, "tail_g4_n_ua": 128.1, "cm_n1_mv": 3.0}
    name, change = review.largest_change(nominal, shifted, "tail_")
    assert name == "tail_g2_n_ua"
    assert change == pytest.approx(-0.2)


def test_change_of_a_missing_tail_fails():
    with pytest.raises(measure.MeasureError, match="g2"):
        review.largest_change({"tail_g1_n_ua": 32.0, "tail_g2_n_ua": 32.0}, {"tail_g1_n_ua": 32.0}, "tail_")


GYRATOR = """\
.subckt gyrator a_p a_n vbn vbp vcn vcp vbc vcm vdd vss
xcma a_p a_n vcm vbc vdd vss cmfb  ; outer node
xcmb b_p b_n vcm vbc vdd vss cmfb
.ends gyrator
"""


def test_offset_copy():
    lines = review.offset_copy(GYRATOR, "xcma", 2, 5e-3).splitlines()
    assert lines[1] == "xcma a_p a_n vcm_offset vbc vdd vss cmfb"
    assert lines[2] == "voffset_xcma vcm_offset vcm dc 0.005"
    assert lines[3] == "xcmb b_p b_n vcm vbc vdd vss cmfb"
    assert len(lines) == 5


@pytest.mark.parametrize("text", [GYRATOR.replace("xcma ", "xcm9 "), GYRATOR + "xcma a b vcm c d e cmfb\n",
                                  GYRATOR.replace("cmfb  ; outer node", "\n+ cmfb"), ""])
def test_offset_copy_needs_one_plain_instance(text):
    with pytest.raises(headroom.NetlistError):
        review.offset_copy(text, "xcma", 2, 5e-3)


def test_extracted_gyrator_gives_way_to_its_schematic(setup_with):
    setup = setup_with("* cells\n.subckt gyrator n1p n1n\nX0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n"
                       ".subckt ifcs y1 y2\n.ends\n")
    assert [path.name for path in setup.hierarchy()] == ["bank.spice", "outer_cap.spice", "core.spice", "io.spice", "bias.spice", "gmc_bpf.spice"]

    schematic = review.with_schematic(setup)
    text = schematic.netlist.read_text()
    assert "gyrator" not in text and ".subckt ifcs" in text
    assert [path.name for path in schematic.hierarchy()] == ["bank.spice", "outer_cap.spice", "gyrator.spice", "core.spice", "io.spice",
                                                             "bias.spice", "gmc_bpf.spice"]
    assert setup.netlist.read_text().count(".subckt") == 2
