from types import SimpleNamespace

import pytest

import benches.__main__ as cli
from benches import measure


def fake_responses(monkeypatch, f0_of_code):
    monkeypatch.setattr(cli, "ac_response", lambda setup, code, temp=None: SimpleNamespace(f0_mhz=f0_of_code(code)))


@pytest.mark.parametrize("exponent", [0.6, 0.8])
def test_exponent_and_span_of_a_power_law(monkeypatch, exponent):
    fake_responses(monkeypatch, lambda code: 1.5 * (20 + code) ** exponent)
    figures = dict(cli.bench_curve(None))
    assert figures["gm_exponent"] == pytest.approx(exponent, rel=1e-9)
    assert figures["span"] == pytest.approx((51 / 20) ** exponent, rel=1e-9)
    assert figures["step_max_pct"] == pytest.approx(100 * ((21 / 20) ** exponent - 1), rel=1e-9)
    assert figures["step_min_pct"] == pytest.approx(100 * ((51 / 50) ** exponent - 1), rel=1e-9)
    assert len([name for name in figures if name.startswith("f0_code")]) == 32


def test_a_falling_step_fails(monkeypatch):
    fake_responses(monkeypatch, lambda code: 20 + code - (2 if code == 17 else 0))
    with pytest.raises(measure.MeasureError, match="does not rise"):
        cli.bench_curve(None)
