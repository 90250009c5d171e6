import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


from benches import spice  # noqa: E402, once the root is on the path


@pytest.fixture
def setup_with(tmp_path, monkeypatch):
    """A run setup in tmp_path whose sign-off netlist holds the given text."""
    def make(netlist_text):
        netlist = tmp_path / "cells.spice"
        netlist.write_text(netlist_text)
        header = tmp_path / "header.spice"
        header.write_text("* header\n")
        for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist),
                            ("SIGNOFF_DIR", tmp_path / "run"), ("SIGNOFF_TEMP", "27")):
            monkeypatch.setenv(name, str(value))
        return spice.Setup.from_environment(ROOT)
    return make
