import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from quotabias import compression, noise, sparam

RUN = Path("build/signoff/lna/spec")
OUT = Path("doc/plots")
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
NOTE = "extracted core, signoff run signoff/lna.toml"


def save(figure, name, note=NOTE):
    figure.suptitle(note, fontsize=7)
    figure.tight_layout()
    figure.savefig(OUT / name, dpi=72)
    plt.close(figure)


def per_corner(name, xlabel, ylabel, title, trace, limit=None, note=NOTE, style="o-"):
    """One axis with one curve a corner, trace(corner) giving x and y."""
    figure, axis = plt.subplots(figsize=(4.5, 3.2))
    for corner in CORNERS:
        axis.plot(*trace(corner), style, label=corner)
    if limit is not None:
        axis.axhline(limit, color="k", linestyle="--", linewidth=0.8)
    axis.set(xlabel=xlabel, ylabel=ylabel, title=title)
    axis.grid(True)
    axis.legend(fontsize=7)
    save(figure, name, note)


def plot_sparam():
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner in CORNERS:
        where = RUN / "sparam" / corner
        net = sparam.read_two_port(where / "sp_fwd.txt", where / "sp_rev.txt")
        left.plot(net.f / 1e9, sparam.db20(net.s[:, 1, 0]), label=corner)
        right.plot(net.f / 1e9, sparam.db20(net.s[:, 0, 0]), label=corner)
    left.set(xlabel="GHz", ylabel="S21 (dB)", title="S21 after trim")
    right.set(xlabel="GHz", ylabel="S11 (dB)", title="S11 after trim")
    for axis in (left, right):
        axis.grid(True)
        axis.axvspan(2.1, 2.2, color="0.9")
    right.legend(fontsize=7)
    save(figure, "sparam.png")


def noise_trace(corner):
    f, inoise = noise.read_inoise(RUN / "noise" / corner / "noise.txt")
    return f / 1e9, noise.nf_db(inoise)


def compression_trace(corner):
    t, v_emf, v_out = compression.read_p1db(RUN / "p1db" / corner / "p1db.txt")
    pin, gain = compression.step_levels(t, v_emf, v_out, compression.F_TONE)
    return pin, gain - gain[0]


def sweep_trace(corner):
    rows = [row for row in csv.DictReader(open("runs/code_sweep.csv")) if row["corner"] == corner]
    return range(len(rows)), [float(row["value"]) for row in rows]


def main() -> int:
    OUT.mkdir(parents=True, exist_ok=True)
    plot_sparam()
    per_corner("noise.png", "GHz", "NF (dB)", "Noise figure after trim", noise_trace, limit=4.0, style="-")
    per_corner("compression.png", "available input power (dBm)", "gain change (dB)", "Compression after trim",
               compression_trace, limit=-1.0)
    per_corner("trim_sweep.png", "trim code", "S21 at 2.15 GHz (dB)", "Trim range", sweep_trace,
               note="extracted core, make sweep (runs/code_sweep.csv)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
