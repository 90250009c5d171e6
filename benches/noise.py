import math
import re

from .measure import MeasureError

LINE = re.compile(r"^\s*onoise_total(?:[._](\S+))?\s*=\s*(\S+)\s*$")
SPLIT_CELLS = ("gyrator", "core", "io")  # hierarchy levels whose own instances get a share each
DUT = "xdut"
BENCH = "bench"  # source, supply and trim resistors of the testbench


# CONTRIBUTIONS

def contributions(text):
    """(total, {device: rms volts}) from 'print all' of ngspice's noise2 plot.

    ngspice lists each device's integrated output noise, then each noise source
    of the device under the device's name and a suffix. Only devices are kept.
    """
    total, entries = None, {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.lstrip().startswith("onoise_total"):
            continue
        match = LINE.match(line)
        if not match:
            raise MeasureError(f"noise: line {number} is not 'name = value': {line.strip()}")
        try:
            value = float(match[2])
        except ValueError:
            raise MeasureError(f"noise: line {number} value '{match[2]}' is not a number") from None
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"noise: line {number} value {value:g} is not a noise voltage")

        name = match[1]
        if name is None:
            if total is not None:
                raise MeasureError("noise: onoise_total printed twice")
            total = value
        elif name in entries:
            raise MeasureError(f"noise: {name} printed twice")
        else:
            entries[name] = value

    if total is None:
        raise MeasureError("noise: no onoise_total in the device listing")
    devices = {name: value for name, value in entries.items() if not _is_source(name, entries)}
    if not devices:
        raise MeasureError("noise: no device contributions listed")
    return total, devices


def _is_source(name, entries):
    for position, character in enumerate(name):
        if character in "._" and name[:position] in entries:
            return True
    return False


# GROUPS

def groups(cells, top="gmc_bpf", split=SPLIT_CELLS):
    """{instance path: share name}, one per instance of the top cell, split cells opened."""
    if top not in cells:
        raise MeasureError(f"noise: subcircuit {top} not found")
    found = {}

    def add(path, instance):
        name = instance[1:] if instance.startswith("x") else instance
        if name in found.values() or name == BENCH:
            raise MeasureError(f"noise: two positions would share the name {name}")
        found[path] = name

    for instance, child in cells[top]:
        inner = cells.get(child, [])
        # an extracted cell holds renumbered kit devices, so it stays one share
        extracted = any(model.startswith("sky130_fd_pr__") for _, model in inner)
        # a split cell placed twice names its shares after the place, such as l1_gf
        if child in split and not extracted:
            place = instance[1:] if instance.startswith("x") else instance
            for name, _ in inner:
                add(f"{DUT}.{instance}.{name}", f"{place}_{name[1:] if name.startswith('x') else name}")
        else:
            add(f"{DUT}.{instance}", instance)
    return found


def group_of(device, positions):
    """Share name of one device of the noise listing, such as m.xdut.xg1.xm1.mname."""
    parts = device.split(".")
    if len(parts) < 3 or parts[1] != DUT:
        return BENCH
    for end in range(len(parts), 2, -1):
        path = ".".join(parts[1:end])
        if path in positions:
            return positions[path]
    raise MeasureError(f"noise: {device} lies in no known position of the filter")


def shares(total, devices, positions, tolerance_pct):
    """{share name: percent of the output noise power}, in the order of positions."""
    if total <= 0:
        raise MeasureError(f"noise: total {total:g} V is not positive")
    power = {}
    for device, value in devices.items():
        name = group_of(device, positions)
        power[name] = power.get(name, 0.0) + value * value

    order = [name for name in [*positions.values(), BENCH] if name in power]
    percent = {name: 100 * power[name] / total ** 2 for name in order}
    if abs(sum(percent.values()) - 100) > tolerance_pct:
        raise MeasureError(f"noise: shares add up to {sum(percent.values()):.3f} %, "
                           f"not 100 within {tolerance_pct:g}")
    return percent


def largest(values, count=3):
    """The count largest (name, value) pairs, largest first."""
    return sorted(values.items(), key=lambda item: (-item[1], item[0]))[:count]
