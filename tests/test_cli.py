import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
STAND_IN = ROOT / "tests" / "cases" / "standin_gmc_bpf.spice"
FIGURES = ["code", "f0_mhz", "bw_mhz", "dip_db", "rej10_db", "rej90_db", "gain_db"]


def stand_in_f0(code, temp):
    return 19.6 * math.exp(0.027615 * code) * (1 - 1e-3 * (temp - 27))


def project(tmp_path, temp, header_lines=(".param vdd=1.8",)):
    """A project root with the stand-in filter and a run environment for it."""
    root = tmp_path / "root"
    (root / "circuit").mkdir(parents=True)
    (root / "benches" / "tb").mkdir(parents=True)
    shutil.copy(STAND_IN, root / "circuit" / "gmc_bpf.spice")
    for name in ("bank.spice", "outer_cap.spice", "gyrator.spice", "core.spice", "io.spice", "bias.spice"):
        (root / "circuit" / name).write_text("* test stand-in: empty level\n")
    for fragment in ("filter_ac.spice", "trim_drive.spice"):
        shutil.copy(ROOT / "benches" / "tb" / fragment, root / "benches" / "tb")

    header = tmp_path / "header.spice"
    header.write_text("\n".join([*header_lines, f".temp {temp}"]) + "\n")
    netlist = tmp_path / "leaf.spice"
    netlist.write_text("* test stand-in: no leaf cells\n")

    environment = dict(os.environ)
    environment.update(
        PYTHONPATH=str(ROOT),
        SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
        SIGNOFF_DIR=str(tmp_path / "run"),
        SIGNOFF_CORNER="tt", SIGNOFF_PROCESS="tt", SIGNOFF_VDD="1.8",
        SIGNOFF_TEMP=str(temp), SIGNOFF_SEED="", SIGNOFF_RES="nom", SIGNOFF_CAP="nom")
    return root, environment


def trim(root, environment):
    return subprocess.run([sys.executable, "-m", "benches", "trim"], cwd=root, env=environment,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)


def figures(stdout):
    pairs = [re.fullmatch(r"(\w+) = (\S+)", line) for line in stdout.splitlines()]
    assert all(pairs), stdout
    names = [pair[1] for pair in pairs]
    assert names == FIGURES
    return {pair[1]: float(pair[2]) for pair in pairs}


def nearest_code(temp=27):
    distance = [abs(stand_in_f0(code, temp) - 30) for code in range(32)]
    return distance.index(min(distance))


def test_trim_at_hot_corner(tmp_path):
    root, environment = project(tmp_path, 85)
    before = sorted(path for path in root.rglob("*"))
    result = trim(root, environment)
    assert result.returncode == 0, result.stderr

    values = figures(result.stdout)
    code = nearest_code()
    assert values["code"] == code
    assert values["f0_mhz"] == pytest.approx(stand_in_f0(code, 85), rel=2e-3)
    assert values["gain_db"] == pytest.approx(0, abs=0.5)
    assert values["rej10_db"] > 20 and values["rej90_db"] > 20

    # search at 27 C, then one run at 85 C, all inside SIGNOFF_DIR
    run = Path(environment["SIGNOFF_DIR"])
    decks = sorted(path.name for path in run.glob("*.sp"))
    assert len([name for name in decks if name.endswith("_t27.sp")]) in (5, 6)
    assert decks.count(f"ac_code{code:02d}_run.sp") == 1
    assert sorted(path for path in root.rglob("*") if "__pycache__" not in path.parts) == before
    for deck in run.glob("*_t27.log"):
        assert "Doing analysis at TEMP = 27" in deck.read_text()


def test_trim_at_27_reuses_search(tmp_path):
    root, environment = project(tmp_path, 27)
    result = trim(root, environment)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["code"] == nearest_code()
    assert values["f0_mhz"] == pytest.approx(stand_in_f0(nearest_code(), 27), rel=2e-3)
    assert not list(Path(environment["SIGNOFF_DIR"]).glob("*_run.sp"))


def test_missing_filter_fails(tmp_path):
    root, environment = project(tmp_path, 27)
    (root / "circuit" / "gmc_bpf.spice").unlink()
    result = trim(root, environment)
    assert result.returncode != 0
    assert "gmc_bpf.spice" in result.stderr
    assert result.stdout == ""


def test_failed_simulation_fails(tmp_path):
    root, environment = project(tmp_path, 27, header_lines=("* vdd left undefined",))
    result = trim(root, environment)
    assert result.returncode != 0
    assert "error" in result.stderr
    assert result.stdout == ""


def test_trim_leaves_out_an_unresolved_dip(monkeypatch, capsys):
    from benches import __main__ as command
    from benches import measure, search

    narrow = measure.Response(f0_mhz=30.0, bw_mhz=0.05, gain_db=-13.0, rej10_db=40.0, rej90_db=40.0,
                              f_low_mhz=29.975, f_high_mhz=30.025, dip_db=None)
    found = search.Search(code=14, f0_mhz=30.0, results={14: narrow})
    monkeypatch.setattr(command, "find_code", lambda setup: found)
    setup = type("Setup", (), {"temp": 27.0})()
    names = [name for name, _ in command.bench_trim(setup)]
    assert names == [name for name in FIGURES if name != "dip_db"]
    assert "no dip figure" in capsys.readouterr().err
