import pytest

from benches import spice


@pytest.fixture
def setup(tmp_path, monkeypatch):
    root = tmp_path / "root"
    (root / "circuit").mkdir(parents=True)
    (root / "benches" / "tb").mkdir(parents=True)
    for name in spice.HIERARCHY + (spice.AC_FRAGMENT, spice.TRIM_FRAGMENT):
        (root / name).write_text("* test stand-in\n")
    header, netlist = tmp_path / "header.spice", tmp_path / "leaf.spice"
    header.write_text(".param vdd=1.8\n.temp 85\n")
    netlist.write_text("* no leaf cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    return spice.Setup.from_environment(root)


def write_log(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return path


GOOD_LOG = "Circuit: * deck\n\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\n\nNo. of Data Rows : 951\n"


# DECKS

def test_search_deck(setup):
    text = spice.ac_deck(setup, 0b10110, setup.run_dir / "t.txt", temp=27)
    lines = text.splitlines()
    assert lines[0].startswith("* ")
    assert lines[1] == f".include {setup.header}"
    assert lines[2] == f".include {setup.netlist}"
    assert lines[3] == ".temp 27"
    assert lines.index(f".include {setup.root / 'circuit/gmc_bpf.spice'}") > 3
    for bit, level in zip((4, 3, 2, 1, 0), ("{vdd}", "0", "{vdd}", "{vdd}", "0")):
        assert f".param trim{bit}={level}" in lines
    assert "set num_threads=1" in lines
    assert "ac lin 951 5e+06 1e+08" in lines
    assert lines[-1] == ".end"


def test_run_temperature_deck_has_no_override(setup):
    text = spice.ac_deck(setup, 3, setup.run_dir / "t.txt")
    assert ".temp" not in text


def test_latched_state(setup):
    body = spice.tran_body(5, [(30e6, 0.1)], initial=[("xdut.n1p", "0.1"), ("xdut.xl1.nl1p", "{vdd-0.1}")])
    assert ".ic v(xdut.n1p)=0.1 v(xdut.xl1.nl1p)={vdd-0.1}" in body
    assert any(line.startswith("vsupply supply 0 dc {vdd}") for line in body)


def test_ramped_supply(setup):
    body = spice.tran_body(5, [(10e6, 0.0325), (30e6, 0.0325)], ramp_s=1e-6)
    assert "vsupply supply 0 pwl(0 0 1e-06 {vdd})" in body
    assert "vtone1n tone1n tone0n sin(0 -0.0325 3e+07)" in body
    assert "rinn tone1n inn 100" in body


def test_noise_deck_lists_devices(setup):
    lines = spice.noise_deck(setup, 9, setup.run_dir / "n.txt", 201, 20e6, 40e6,
                             contributions=setup.run_dir / "d.txt").splitlines()
    assert "noise v(outp,outn) vinp lin 201 2e+07 4e+07 1" in lines
    assert lines.index("setplot noise2") < lines.index(f"print all > {setup.run_dir / 'd.txt'}")
    plain = spice.noise_deck(setup, 9, setup.run_dir / "n.txt", 201, 20e6, 40e6)
    assert "noise v(outp,outn) vinp lin 201 2e+07 4e+07\n" in plain
    assert "print all" not in plain


def test_missing_hierarchy(setup):
    (setup.root / "circuit/gmc_bpf.spice").unlink()
    with pytest.raises(spice.SimulationError, match="gmc_bpf.spice"):
        spice.ac_deck(setup, 0, setup.run_dir / "t.txt")


def test_missing_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SimulationError, match="SIGNOFF_HEADER"):
        spice.Setup.from_environment()


# LOG CHECKS

def test_good_log(tmp_path):
    assert spice.check_log(write_log(tmp_path, GOOD_LOG), 0, 27.0)


@pytest.mark.parametrize("line", [
    "Error: no such vector gain",
    "ERROR: matrix is singular",
    "Fatal error in model",
    "tran simulation(s) aborted",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
    "bogus: no such command available in ngspice",
    "Undefined parameter [vdd]",
    "Unable to open input file header.spice",
    "Too few parameters for subcircuit type gmc_bpf",
    "Too many parameters for subcircuit type gmc_bpf",
    "Warning : IC on non-existent node - xdut.n1p, ignored",
])
def test_failure_lines(tmp_path, line):
    with pytest.raises(spice.SimulationError):
        spice.check_log(write_log(tmp_path, GOOD_LOG + line + "\n"), 0, 27.0)


def test_exit_status(tmp_path):
    with pytest.raises(spice.SimulationError, match="exited"):
        spice.check_log(write_log(tmp_path, GOOD_LOG), 1, 27.0)


def test_wrong_temperature(tmp_path):
    with pytest.raises(spice.SimulationError, match="TEMP"):
        spice.check_log(write_log(tmp_path, GOOD_LOG), 0, 85.0)


def test_no_analysis(tmp_path):
    with pytest.raises(spice.SimulationError, match="no analysis"):
        spice.check_log(write_log(tmp_path, "Circuit: * deck\n"), 0, 27.0)


def test_transient_op_warns(tmp_path, capsys):
    spice.check_log(write_log(tmp_path, GOOD_LOG + "Note: Transient op finished successfully\n"), 0, 27.0)
    assert "Transient op finished" in capsys.readouterr().err


def test_printed_value():
    assert spice.read_value("noise2.onoise_total = 1.373259e-05\n", "noise2.onoise_total") == 1.373259e-05
    with pytest.raises(spice.TableError):
        spice.read_value("noise2.onoise_total = 1e-5\nnoise2.onoise_total = 2e-5\n", "noise2.onoise_total")
    with pytest.raises(spice.TableError):
        spice.read_value("nothing here\n", "noise2.onoise_total")


def test_drawn_level_comes_from_the_netlist_alone(setup_with):
    setup = setup_with("* cells\n.SUBCKT gyrator a_p n1n vdd vss\n.ends\n.subckt ifcs a b\n.ends\n")
    assert [path.name for path in setup.hierarchy()] == ["bank.spice", "outer_cap.spice", "core.spice", "io.spice", "bias.spice", "gmc_bpf.spice"]


def test_every_level_is_included_while_none_is_drawn(setup_with):
    setup = setup_with(".subckt ifcs a b\n.ends\n")
    assert [path.name for path in setup.hierarchy()] == ["bank.spice", "outer_cap.spice", "gyrator.spice", "core.spice", "io.spice",
                                                        "bias.spice", "gmc_bpf.spice"]
