import math

import pytest

from benches import measure, noise

CELLS = {
    "gmc_bpf": [("xin", "input_net"), ("xg1", "ifcs"), ("xl1", "gyrator"), ("xl2", "gyrator"), ("xcm2", "cmfb"),
                ("xc2p", "sky130_fd_pr__cap_mim_m3_1")],
    "gyrator": [("xgf", "ifcs"), ("xgr", "ifcs4"), ("xcma", "cmfb")],
}

# 3, 4 and 12 uV from the cells, 0 from the input network, 0.1 uV from a source resistor
LISTING = """\
inoise_total = 1.0e-03
inoise_total.m.xdut.xg1.xm1.msky130_fd_pr__nfet_01v8_lvt = 1.0e-05
onoise_total = 1.3000384609e-05
onoise_total.m.xdut.xg1.xm1.msky130_fd_pr__nfet_01v8_lvt = 3.0e-06
onoise_total.m.xdut.xg1.xm1.msky130_fd_pr__nfet_01v8_lvt.id = 2.9e-06
onoise_total.m.xdut.xg1.xm1.msky130_fd_pr__nfet_01v8_lvt.1overf = 7.6e-07
onoise_total.m.xdut.xl1.xgf.xm1.msky130_fd_pr__nfet_01v8_lvt = 4.0e-06
onoise_total.m.xdut.xl1.xgf.xm1.msky130_fd_pr__nfet_01v8_lvt.id = 4.0e-06
onoise_total.m.xdut.xcm2.xcnp.msky130_fd_pr__nfet_01v8 = 12.0e-06
onoise_total.m.xdut.xcm2.xcnp.msky130_fd_pr__nfet_01v8.id = 12.0e-06
onoise_total_r.xdut.xin.xbias1.rbody = 0.0
onoise_total_r.xdut.xin.xbias1.rbody_thermal = 0.0
onoise_total_rinp = 1.0e-07
onoise_total_rinp_thermal = 1.0e-07
"""


def positions():
    return noise.groups(CELLS)


# LISTING

def test_devices_without_their_sources():
    total, devices = noise.contributions(LISTING)
    assert total == pytest.approx(13.000384609e-6)
    assert devices == {
        "m.xdut.xg1.xm1.msky130_fd_pr__nfet_01v8_lvt": 3e-6,
        "m.xdut.xl1.xgf.xm1.msky130_fd_pr__nfet_01v8_lvt": 4e-6,
        "m.xdut.xcm2.xcnp.msky130_fd_pr__nfet_01v8": 12e-6,
        "r.xdut.xin.xbias1.rbody": 0.0,
        "rinp": 1e-7,
    }


def test_missing_total_fails():
    text = "\n".join(line for line in LISTING.splitlines() if not line.startswith("onoise_total = "))
    with pytest.raises(measure.MeasureError, match="onoise_total"):
        noise.contributions(text)


def test_empty_listing_fails():
    with pytest.raises(measure.MeasureError):
        noise.contributions("")


@pytest.mark.parametrize("line", ["onoise_total.rx = 1.0e-6x", "onoise_total.rx = nan",
                                  "onoise_total.rx = -1e-6", "onoise_total.rx 1e-6"])
def test_garbled_value_fails(line):
    with pytest.raises(measure.MeasureError, match="line"):
        noise.contributions(LISTING + line + "\n")


def test_repeated_device_fails():
    with pytest.raises(measure.MeasureError, match="twice"):
        noise.contributions(LISTING + "onoise_total_rinp = 1.0e-07\n")


# SHARES

def test_positions_open_the_gyrator():
    assert positions() == {"xdut.xin": "in", "xdut.xg1": "g1", "xdut.xl1.xgf": "l1_gf", "xdut.xl1.xgr": "l1_gr",
                           "xdut.xl1.xcma": "l1_cma", "xdut.xl2.xgf": "l2_gf", "xdut.xl2.xgr": "l2_gr",
                           "xdut.xl2.xcma": "l2_cma", "xdut.xcm2": "cm2", "xdut.xc2p": "c2p"}


def test_an_extracted_gyrator_is_one_position():
    cells = dict(CELLS, gyrator=[("x0", "sky130_fd_pr__pfet_01v8"), ("x1", "sky130_fd_pr__nfet_01v8_lvt")])
    assert noise.groups(cells) == {"xdut.xin": "in", "xdut.xg1": "g1", "xdut.xl1": "l1", "xdut.xl2": "l2",
                                   "xdut.xcm2": "cm2", "xdut.xc2p": "c2p"}


def test_clashing_position_names_fail():
    cells = {"gmc_bpf": [("xl1_gf", "ifcs"), ("xl1", "gyrator")], "gyrator": [("xgf", "ifcs")]}
    with pytest.raises(measure.MeasureError, match="l1_gf"):
        noise.groups(cells)


def test_known_shares():
    total, devices = noise.contributions(LISTING)
    percent = noise.shares(total, devices, positions(), 0.5)
    power = total ** 2 / 100
    assert list(percent) == ["in", "g1", "l1_gf", "cm2", "bench"]
    assert percent["g1"] == pytest.approx(9e-12 / power)
    assert percent["l1_gf"] == pytest.approx(16e-12 / power)
    assert percent["cm2"] == pytest.approx(144e-12 / power)
    assert percent["in"] == 0
    assert percent["bench"] == pytest.approx(0.01e-12 / power)
    assert math.fsum(percent.values()) == pytest.approx(100, abs=1e-6)


def test_missing_device_fails():
    total, devices = noise.contributions(LISTING)
    del devices["m.xdut.xl1.xgf.xm1.msky130_fd_pr__nfet_01v8_lvt"]
    with pytest.raises(measure.MeasureError, match="add up"):
        noise.shares(total, devices, positions(), 0.5)


def test_device_outside_every_position_fails():
    total, devices = noise.contributions(LISTING)
    devices["m.xdut.xnew.xm1.msky130_fd_pr__nfet_01v8"] = 0.0
    with pytest.raises(measure.MeasureError, match="xnew"):
        noise.shares(total, devices, positions(), 0.5)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_in_both_orders(order):
    values = dict(list({"a": 1e-6, "b": 5e-6, "c": 2e-6, "d": 5e-7}.items())[::order])
    assert noise.largest(values, 2) == [("b", 5e-6), ("c", 2e-6)]


# LIVE FILTER GUARD

def response(f0_mhz, gain_db):
    return measure.Response(f0_mhz=f0_mhz, bw_mhz=10, gain_db=gain_db, rej10_db=35, rej90_db=35,
                            f_low_mhz=f0_mhz - 5, f_high_mhz=f0_mhz + 5, dip_db=0)


def test_live_filter_passes():
    step = measure.require_live(response(30.0, -12.4), response(28.6, -13.0), 3, (20, 40), "noise")
    assert step == pytest.approx(-0.6)


@pytest.mark.parametrize("gain_db", [-16.0, -8.8, -60.0, math.nan])
def test_gain_off_the_search_fails(gain_db):
    with pytest.raises(measure.MeasureError, match="dead or mistuned"):
        measure.require_live(response(30.0, -12.4), response(30.0, gain_db), 3, (20, 40), "noise")


@pytest.mark.parametrize("f0_mhz", [19.9, 40.1])
def test_f0_off_the_band_fails(f0_mhz):
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.require_live(response(30.0, -12.4), response(f0_mhz, -12.4), 3, (20, 40), "noise")
