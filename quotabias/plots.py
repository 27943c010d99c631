import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from quotabias import compression
from quotabias.band import F_TONE
from quotabias.spiceio import MeasureError

RUN = Path("build/signoff/lna/spec")
RUNS = Path("runs")
OUT = Path("doc/plots")
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
SIGNOFF_NOTE = "extracted core, signoff run signoff/lna.toml"


class PlotError(Exception):
    pass


def read_rows(path: Path, columns: list[str]) -> list[dict[str, str]]:
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise PlotError(f"{path} holds no rows")
    missing = [name for name in columns if name not in rows[0]]
    if missing:
        raise PlotError(f"{path} has no column {', '.join(missing)}")
    return rows


def number(text: str, where: str) -> float:
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise PlotError(f"{where}: {text!r} is not a number")
    if not math.isfinite(value):
        raise PlotError(f"{where}: {text!r} is not finite")
    return value


def recorded(name: str) -> tuple[dict[str, dict[str, float]], str]:
    """Figures of a recorded run by corner, and the netlist that it simulated."""
    path = RUNS / name
    rows = read_rows(path, ["corner", "figure", "value", "netlist"])
    figures: dict[str, dict[str, float]] = {}
    for row in rows:
        figures.setdefault(row["corner"], {})[row["figure"]] = number(row["value"], f"{path} {row['figure']}")
    missing = [corner for corner in CORNERS if corner not in figures]
    if missing:
        raise PlotError(f"{path} has no run at {', '.join(missing)}")
    netlists = sorted({row["netlist"] for row in rows})
    return figures, " and ".join(netlists)


def series(figures: dict[str, float], pattern: str, path: str) -> tuple[list[int], list[float]]:
    """Figures named by pattern with one integer field, sorted by that field."""
    found = sorted((int(match.group(1)), value) for name, value in figures.items()
                   if (match := re.fullmatch(pattern, name)))
    if len(found) < 2:
        raise PlotError(f"{path} has fewer than two figures {pattern}")
    return [x for x, _ in found], [y for _, y in found]


def save(figure, name: str, note: str):
    figure.suptitle(note, fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / name, dpi=72)
    plt.close(figure)


def finish(axis, legend=True):
    axis.grid(True)
    if legend:
        axis.legend(fontsize=7)


# FREQUENCY RESPONSE

def plot_curves():
    figures, netlist = recorded("curves.csv")
    note = f"{netlist} core, make curves (runs/curves.csv)"
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner in CORNERS:
        for axis, name in ((left, "s21"), (right, "s11")):
            mhz, db = series(figures[corner], rf"{name}_db_(\d+)", "runs/curves.csv")
            axis.plot([f / 1e3 for f in mhz], db, label=corner)
    left.set(xlabel="GHz", ylabel="S21 (dB)", title="S21 after trim")
    right.set(xlabel="GHz", ylabel="S11 (dB)", title="S11 after trim")
    for axis in (left, right):
        axis.axvspan(2.1, 2.2, color="0.9")
    finish(left, legend=False)
    finish(right)
    save(figure, "sparam.png", note)

    figure, axis = plt.subplots(figsize=(4.5, 3.2))
    for corner in CORNERS:
        mhz, db = series(figures[corner], r"nf_db_(\d+)", "runs/curves.csv")
        axis.plot([f / 1e3 for f in mhz], db, label=corner)
    axis.axvspan(2.1, 2.2, color="0.9")
    axis.set(xlabel="GHz", ylabel="NF (dB)", title="Noise figure after trim")
    finish(axis)
    save(figure, "noise.png", note)


# COMPRESSION AT THE WORST CORNER

def plot_compression():
    rows = read_rows(RUN / "values.csv", ["row", "where", "value"])
    p1db = {row["where"]: number(row["value"], "values.csv p1db") for row in rows if row["row"] == "p1db"}
    if not p1db:
        raise PlotError(f"{RUN / 'values.csv'} has no p1db row")
    corner = min(p1db, key=p1db.get)
    trace = RUN / "p1db" / corner / "p1db.txt"
    if not trace.is_file():
        raise PlotError(f"{trace} is missing")
    t, v_emf, v_out = compression.read_p1db(trace)
    pin, gain = compression.step_levels(t, v_emf, v_out, F_TONE)

    figure, axis = plt.subplots(figsize=(4.5, 3.2))
    axis.plot(pin, gain, "o-", label=f"gain at {corner}")
    axis.axhline(gain[0] - 1, color="k", linestyle="--", linewidth=0.8, label="1 dB below the first step")
    axis.axvline(p1db[corner], color="r", linestyle=":", linewidth=0.8, label=f"P1dB {p1db[corner]:.2f} dBm")
    axis.set(xlabel="available input power (dBm)", ylabel="gain (dB)", title=f"Compression after trim, {corner}")
    finish(axis)
    save(figure, "compression.png", f"{SIGNOFF_NOTE}, p1db at {corner}")


# TRIM RANGE

def plot_sweep():
    figures, netlist = recorded("code_sweep.csv")
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner in CORNERS:
        codes, s21 = series(figures[corner], r"s21_code(\d+)", "runs/code_sweep.csv")
        left.plot(codes, s21, "o-", markersize=3, label=corner)
        codes, idd = series(figures[corner], r"idd_code(\d+)_ma", "runs/code_sweep.csv")
        right.plot(codes, idd, "o-", markersize=3, label=corner)
    left.axhline(13, color="k", linestyle="--", linewidth=0.8)
    for axis in (left, right):
        axis.set_xticks(range(0, 16, 3))
    left.set(xlabel="trim code", ylabel="S21 at 2.15 GHz (dB)", title="S21 against code")
    right.set(xlabel="trim code", ylabel="supply current (mA)", title="Supply current against code")
    finish(left)
    finish(right, legend=False)
    save(figure, "trim_sweep.png", f"{netlist} core, make sweep (runs/code_sweep.csv)")


# MODEL AGAINST TRANSISTORS

TONE_POWERS = [-40, -35, -30, -25, -20]


def plot_im3():
    path = RUNS / "model_wide.csv"
    rows = read_rows(path, ["corner", "figure", "value", "netlist"])
    values = {}
    for row in rows:
        values[(row["corner"], row["figure"])] = number(row["value"], f"{path} {row['figure']}")
    netlists = {row["netlist"] for row in rows}
    if len(netlists) != 1:
        raise PlotError(f"{path} mixes netlists {sorted(netlists)}")
    netlist = netlists.pop()

    def trace(corner, kind, source):
        names = [f"{kind}_{source}_dbm_m{-power}" for power in TONE_POWERS]
        missing = [name for name in names if (corner, name) not in values]
        if missing:
            raise PlotError(f"{path} has no {missing[0]} at {corner}")
        return [values[(corner, name)] for name in names]

    figure, axes = plt.subplots(2, 2, figsize=(8, 5.8))
    for axis, corner in zip(axes.flat, CORNERS):
        for source, style, label in (("model", "-", "model"), ("transistor", "o", netlist)):
            axis.plot(TONE_POWERS, trace(corner, "fund", source), style, color="C0", markersize=3,
                      label=f"fundamental, {label}")
            axis.plot(TONE_POWERS, trace(corner, "im3", source), style, color="C3", markersize=3,
                      label=f"IM3, {label}")
        axis.set(xlabel="tone power (dBm)", ylabel="output (dBm)", title=corner)
        axis.grid(True)
    axes.flat[0].legend(fontsize=6)
    save(figure, "im3.png", f"model and {netlist} core (runs/model_wide.csv)")


def main() -> int:
    OUT.mkdir(parents=True, exist_ok=True)
    failed = []
    for plot in (plot_curves, plot_compression, plot_sweep, plot_im3):
        try:
            plot()
        except (PlotError, MeasureError, OSError, ValueError) as failure:
            failed.append(f"{plot.__name__}: {failure}")
    for line in failed:
        print(f"plots: {line}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
