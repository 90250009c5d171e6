import csv
import subprocess
from pathlib import Path

import pytest

from benches import record


def fake_sim(out_root, logs, returncode=0, stdout=""):
    """A stand-in for signoff sim that leaves the given run logs under its --out folder."""
    def run(command, **_):
        out = Path(command[command.index("--out") + 1])
        bench = command[3]
        for run_name, (log_name, text) in logs.items():
            folder = out / "spec" / bench / run_name
            folder.mkdir(parents=True)
            (folder / log_name).write_text(text)
        return subprocess.CompletedProcess(command, returncode, stdout, "")
    return run


@pytest.fixture
def out(tmp_path, monkeypatch):
    monkeypatch.setattr(record, "OUT", tmp_path / "records")
    return tmp_path


def test_figures_are_the_name_value_lines():
    text = "trim code 9, f0 30.4 MHz\ncode = 9\nwarning: x = y\nf0_mhz = 30.41\nnoise2.onoise_total = 1e-5\n"
    assert record.figures(text) == [("code", 9.0), ("warning", "x = y"), ("f0_mhz", 30.41)]


def test_headroom_notes_are_kept():
    text = "code 31: least margin -18.8 mV at @m.xdut.xg1.xtp.mp\ncode 31: -18.8 mV at @m.xdut.xg1.xtp.mp\n" \
           "margin_mv = -18.8\n"
    assert record.figures(text) == [("note", "code 31: least margin -18.8 mV at @m.xdut.xg1.xtp.mp"),
                                    ("margin_mv", -18.8)]


def test_samples_in_numeric_order(tmp_path):
    names = ["tt_sample_10", "tt_sample_2", "tt_sample_1"]
    assert [path.name for path in sorted((tmp_path / name for name in names), key=record.run_order)] == \
        ["tt_sample_1", "tt_sample_2", "tt_sample_10"]


def test_passing_run(out):
    logs = {"tt": ("command.log", "trim code 9\ngm_us = 578.296\nhd3_pct = 1.60033\n")}
    command, passed, _, rows = record.simulate("signoff/gmc_bpf.toml", "ifcs_hd3", "tt",
                                               runner=fake_sim(out, logs))
    assert passed
    assert command.startswith("signoff sim signoff/gmc_bpf.toml ifcs_hd3 --corner tt --out ")
    assert rows == [("ifcs_hd3", "tt", "gm_us", "578.296"), ("ifcs_hd3", "tt", "hd3_pct", "1.60033")]


def test_deck_runs_and_sweeps(out):
    logs = {"ss_code_31": ("run.log", "settle_us = 4.5\n"), "ss_code_0": ("run.log", "settle_us = 2.0\n")}
    command, passed, _, rows = record.simulate("x.toml", "startup", "ss", at=["code=0,31", "ramp=1u"],
                                               runner=fake_sim(out, logs))
    assert passed and command.endswith("--at code=0,31 --at ramp=1u")
    assert [row[1] for row in rows] == ["ss_code_0", "ss_code_31"]


def test_failed_run_is_recorded(out):
    logs = {"ff": ("command.log", "trim code 0\nerror: noise: f0 41.2 MHz lies outside 20 to 40 MHz\n")}
    _, passed, _, rows = record.simulate("x.toml", "noise", "ff", runner=fake_sim(out, logs, returncode=1))
    assert not passed
    problems = [row[3] for row in rows if row[2] == "error"]
    assert "signoff sim exited with 1" in problems
    assert any("lies outside 20 to 40 MHz" in problem for problem in problems)


def test_warnings_are_kept(out):
    logs = {"ss": ("command.log", "warning: search ended at code 0 without crossing 30 MHz\ncode = 0\n")}
    _, passed, _, rows = record.simulate("x.toml", "trim", "ss", runner=fake_sim(out, logs))
    assert passed
    assert rows == [("trim", "ss", "warning", "search ended at code 0 without crossing 30 MHz"),
                    ("trim", "ss", "code", "0")]


def test_silent_run_fails(out):
    _, passed, _, rows = record.simulate("x.toml", "trim", "tt",
                                         runner=fake_sim(out, {"tt": ("command.log", "warning: only this\n")}))
    assert not passed
    assert ("trim", "tt", "error", "tt printed no figures") in rows


def test_missing_run_folder_fails(out):
    _, passed, _, rows = record.simulate("x.toml", "trim", "tt", runner=fake_sim(out, {}))
    assert not passed
    assert ("trim", "tt", "error", "no run folder") in rows


def test_stale_runs_are_cleared(out):
    record.simulate("x.toml", "trim", "tt", runner=fake_sim(out, {"tt": ("command.log", "code = 9\n")}))
    _, passed, _, rows = record.simulate("x.toml", "trim", "tt", runner=fake_sim(out, {}, returncode=2))
    assert not passed
    assert all(row[2] == "error" for row in rows)


def test_record_names_its_commands(tmp_path):
    path = tmp_path / "records" / "r5.csv"
    results = [("signoff sim a.toml buffer_gain --corner ss_cold", True, 12.4,
                [("buffer_gain", "ss_cold", "gain_db", "-1.2")]),
               ("signoff sim a.toml buffer_gain --corner tt", False, 3.0,
                [("buffer_gain", "tt", "error", "signoff sim exited with 1")])]
    record.write(path, "review-r5", results)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# Made by make review-r5 at commit ")
    assert lines[1] == "# signoff sim a.toml buffer_gain --corner ss_cold: passed in 12 s"
    assert lines[2] == "# signoff sim a.toml buffer_gain --corner tt: FAILED in 3 s"
    table = list(csv.reader(line for line in lines if not line.startswith("#")))
    assert table == [["bench", "run", "figure", "value"], ["buffer_gain", "ss_cold", "gain_db", "-1.2"],
                     ["buffer_gain", "tt", "error", "signoff sim exited with 1"]]
