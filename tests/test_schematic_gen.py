import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_generated_schematics_are_up_to_date(tmp_path):
    subprocess.run(["tclsh", str(ROOT / "xschem" / "gen_bias_cells.tcl"), str(tmp_path)], check=True)
    for cell in ("cgm_bias", "trim_dac"):
        assert (tmp_path / f"{cell}.sch").read_text() == (ROOT / "xschem" / f"{cell}.sch").read_text(), cell
