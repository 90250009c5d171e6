import re
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SIZE = re.compile(r"\bw=([\d.]+)\s+l=([\d.]+)")

# The cmfb deck and the model filter rebuild both gyrators and C1 and C2 by hand, because the
# loops and the model cells cannot be placed through the filter's own subcircuits.
COPIES = ("benches/cmfb.sp", "benches/tb/model_filter.spice")


def sizes(path, model):
    """Counter of (w, l) of every instance of one kit device in a netlist."""
    found = Counter()
    for line in (ROOT / path).read_text().splitlines():
        words = line.split(";")[0].split()
        if words and words[0].lower().startswith("x") and model in words:
            size = SIZE.search(line)
            assert size, f"{path}: no size on {line.strip()}"
            found[size.groups()] += 1
    return found


def doubled(counter):
    return Counter({size: 2 * count for size, count in counter.items()})


@pytest.mark.parametrize("copy", COPIES)
def test_gyrator_resistors_match_the_cell(copy):
    assert sizes(copy, "sky130_fd_pr__res_high_po") == doubled(sizes("circuit/gyrator.spice", "sky130_fd_pr__res_high_po"))


@pytest.mark.parametrize("copy", COPIES)
def test_capacitors_match_the_filter(copy):
    cell = doubled(sizes("circuit/gyrator.spice", "sky130_fd_pr__cap_mim_m3_1"))
    outer = sizes("circuit/core.spice", "sky130_fd_pr__cap_mim_m3_1")
    assert sizes(copy, "sky130_fd_pr__cap_mim_m3_1") == cell + outer
