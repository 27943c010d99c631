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
NOTE = "schematic, signoff run signoff/lna.toml"


def save(figure, name):
    figure.tight_layout()
    figure.savefig(OUT / name, dpi=72)
    plt.close(figure)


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
    figure.suptitle(NOTE, fontsize=7)
    save(figure, "sparam.png")


def plot_noise():
    figure, axis = plt.subplots(figsize=(4.5, 3.2))
    for corner in CORNERS:
        f, inoise = noise.read_inoise(RUN / "noise" / corner / "noise.txt")
        axis.plot(f / 1e9, noise.nf_db(inoise), label=corner)
    axis.axhline(4.0, color="k", linestyle="--", linewidth=0.8)
    axis.set(xlabel="GHz", ylabel="NF (dB)", title="Noise figure after trim")
    axis.grid(True)
    axis.legend(fontsize=7)
    figure.suptitle(NOTE, fontsize=7)
    save(figure, "noise.png")


def plot_compression():
    figure, axis = plt.subplots(figsize=(4.5, 3.2))
    for corner in CORNERS:
        t, v_emf, v_out = compression.read_p1db(RUN / "p1db" / corner / "p1db.txt")
        pin, gain = compression.step_levels(t, v_emf, v_out, compression.F_TONE)
        axis.plot(pin, gain - gain[0], "o-", label=corner)
    axis.axhline(-1.0, color="k", linestyle="--", linewidth=0.8)
    axis.set(xlabel="available input power (dBm)", ylabel="gain change (dB)", title="Compression after trim")
    axis.grid(True)
    axis.legend(fontsize=7)
    figure.suptitle(NOTE, fontsize=7)
    save(figure, "compression.png")


def plot_sweep():
    rows = list(csv.DictReader(open("runs/code_sweep.csv")))
    figure, axis = plt.subplots(figsize=(4.5, 3.2))
    for corner in CORNERS:
        gains = [float(row["value"]) for row in rows if row["corner"] == corner]
        axis.plot(range(len(gains)), gains, "o-", label=corner)
    axis.axhspan(12, 14, color="0.9")
    axis.set(xlabel="trim code", ylabel="S21 at 2.15 GHz (dB)", title="Trim range")
    axis.grid(True)
    axis.legend(fontsize=7)
    figure.suptitle("schematic, make sweep (runs/code_sweep.csv)", fontsize=7)
    save(figure, "trim_sweep.png")


def main() -> int:
    OUT.mkdir(parents=True, exist_ok=True)
    plot_sparam()
    plot_noise()
    plot_compression()
    plot_sweep()
    return 0


if __name__ == "__main__":
    sys.exit(main())
