"""Draw the datasheet's plots from the committed records and the AC tables of make plots.

Reads doc/records/model_curve.csv, doc/records/model_thd.csv and the AC tables that
signoff sim leaves under build/plots/CORNER. Writes doc/response.png, doc/trim_curve.png
and doc/thd_amplitude.png.
"""
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
RECORDS = Path("doc/records")
RUNS = Path("build/plots")
SIZE = (6.4, 3.6)


class PlotError(RuntimeError):
    pass


def record(name):
    """{corner: {figure: value}} of one record, which must hold no error row."""
    path = RECORDS / name
    if not path.is_file():
        raise PlotError(f"record missing: {path}")
    rows = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    figures = {}
    for row in csv.DictReader(rows):
        if row["figure"] == "error":
            raise PlotError(f"{path}: {row['run']} failed: {row['value']}")
        figures.setdefault(row["run"], {})[row["figure"]] = row["value"]
    missing = [corner for corner in CORNERS if corner not in figures]
    if missing:
        raise PlotError(f"{path}: no run at {', '.join(missing)}")
    return figures


def number(figures, name, where):
    if name not in figures:
        raise PlotError(f"{where}: no figure {name}")
    return float(figures[name])


# RESPONSE AT THE THREE CORNERS

def response_table(corner):
    """Frequency and gain of the trimmed filter at the corner's own temperature."""
    folder = RUNS / corner / "spec" / "trim" / corner
    log = folder / "command.log"
    if not log.is_file():
        raise PlotError(f"run missing: {log}; run make plots")
    found = re.search(r"^code = (\d+)$", log.read_text(), re.M)
    if not found:
        raise PlotError(f"{log}: no trim code")
    code = int(found[1])
    table = folder / f"ac_code{code:02d}_run.txt"
    if not table.is_file():
        table = folder / f"ac_code{code:02d}_t27.txt"
    if not table.is_file():
        raise PlotError(f"no AC table for code {code} in {folder}")
    data = np.loadtxt(table)
    if data.ndim != 2 or data.shape[1] != 2 or len(data) < 100:
        raise PlotError(f"{table}: not an AC table")
    return code, data[:, 0], data[:, 1]


def plot_response():
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        code, frequency, gain = response_table(corner)
        axes.plot(frequency / 1e6, gain, color=COLOURS[corner], label=f"{corner}, code {code}")
    axes.set_xscale("log")
    axes.set_xlim(5, 100)
    axes.set_ylim(-70, 0)
    axes.set_xticks([5, 10, 20, 30, 50, 90])
    axes.set_xticklabels(["5", "10", "20", "30", "50", "90"])
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("gain (dB)")
    axes.set_title("Trimmed response, both gyrators extracted")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, "doc/response.png")


# TRIM CURVE

def plot_trim_curve():
    figures = record("model_curve.csv")
    figure, axes = plt.subplots(figsize=SIZE)
    codes = np.arange(32)
    for corner in CORNERS:
        where = f"model_curve.csv at {corner}"
        transistors = [number(figures[corner], f"f0_transistors_code{code:02d}", where) for code in codes]
        model = [number(figures[corner], f"f0_model_code{code:02d}", where) for code in codes]
        axes.plot(codes, transistors, color=COLOURS[corner], label=f"{corner}, transistors")
        axes.plot(codes, model, "o", color=COLOURS[corner], markersize=3, fillstyle="none",
                  label=f"{corner}, model")
    axes.axhline(30, color="grey", linestyle=":")
    axes.set_xlabel("trim code")
    axes.set_ylabel("f0 at 27 C (MHz)")
    axes.set_title("Trim curve")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    save(figure, "doc/trim_curve.png")


# THD AGAINST AMPLITUDE

def plot_thd():
    figures = record("model_thd.csv")
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        where = f"model_thd.csv at {corner}"
        points = sorted((int(match[1]), float(value)) for name, value in figures[corner].items()
                        if (match := re.fullmatch(r"thd_model_(\d+)mvpp_pct", name)))
        if len(points) < 5:
            raise PlotError(f"{where}: only {len(points)} amplitudes")
        amplitude, thd = zip(*points)
        axes.plot(amplitude, thd, "-o", color=COLOURS[corner], markersize=3, label=f"{corner}, model")
        axes.plot([400], [number(figures[corner], "thd_transistors_400mvpp_pct", where)], "s",
                  color=COLOURS[corner], markersize=7, fillstyle="none", label=f"{corner}, transistors")
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xlabel("input amplitude at 30 MHz (mVpp differential)")
    axes.set_ylabel("THD (%)")
    axes.set_title("THD against input amplitude")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    save(figure, "doc/thd_amplitude.png")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"wrote {path}")


def main():
    try:
        plot_response()
        plot_trim_curve()
        plot_thd()
    except (PlotError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
