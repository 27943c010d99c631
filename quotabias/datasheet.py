import csv
import sys
from pathlib import Path

RUN = Path("build/signoff/lna/spec")
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
ROWS = [
    ("s21", "S21 at 2.15 GHz after trim", "dB"),
    ("s11", "S11 over 2.1 to 2.2 GHz, largest", "dB"),
    ("nf", "NF over 2.1 to 2.2 GHz, largest", "dB"),
    ("p1db", "Input P1dB at 2.15 GHz", "dBm"),
    ("function", "Tone gain after trim", "dB"),
    ("trim_landing", "Distance from 13 dB", "dB"),
    ("k", "Least K, 0.1 to 20 GHz", ""),
    ("delta", "Largest abs(Delta), 0.1 to 20 GHz", ""),
    ("s21_untrimmed_{corner}", "S21 before trim (code 8)", "dB"),
    ("power", "Supply power", "mW"),
    ("open_pins", "Open pins against code 8", "dB"),
    ("vss_feedback", "S21 shift from the VSS bondwire", "dB"),
]


def main() -> int:
    values = {}
    with (RUN / "values.csv").open() as table:
        for row in csv.DictReader(table):
            values[(row["row"], row["where"])] = float(row["value"])
    lines = [
        "Made by `make datasheet` from spec/values.csv and spec/table.md of `signoff run signoff/lna.toml`. "
        "Every figure comes from the schematic with estimated wire loads.",
        "",
        "| Figure | Unit | " + " | ".join(CORNERS) + " |",
        "|---|---|" + "---|" * len(CORNERS),
    ]
    for name, label, unit in ROWS:
        cells = []
        for corner in CORNERS:
            key = (name.format(corner=corner), corner)
            cells.append(f"{values[key]:.4g}" if key in values else "")
        lines.append(f"| {label} | {unit} | " + " | ".join(cells) + " |")
    samples = [value for (row, where), value in values.items() if row == "trim_mismatch"]
    if not samples:
        print("datasheet: no trim_mismatch samples in values.csv", file=sys.stderr)
        return 1
    lines += ["", f"In {len(samples)} mismatch samples at the four corners the trimmed gain lies within {max(samples):.3g} dB of 13 dB.",
              "", "## Rows as the signoff run prints them", "", (RUN / "table.md").read_text().rstrip(), ""]
    Path("doc/results.md").write_text("# Results\n\n" + "\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
