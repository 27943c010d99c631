import csv
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

FIGURE = re.compile(r"^\s*(\w[\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
MORE = re.compile(r"(\d+) more")


class RecordError(Exception):
    pass


def netlist_kind(output: str) -> str:
    """Which netlist of the core a signoff sim run simulated, from its closing line."""
    closing = [line for line in output.splitlines() if line.startswith("Not a sign-off.")]
    if len(closing) != 1:
        raise RecordError("signoff sim printed no closing line naming its netlist")
    if "Schematic of" in closing[0]:
        return "schematic"
    if "Configured netlists" in closing[0]:
        return "extracted"
    raise RecordError(f"unknown netlist in {closing[0]!r}")


def only_missed_rows(output: str) -> bool:
    """signoff sim exits 1 when a figure misses its row. A recorded run keeps such a figure,
    since misses are recorded too, but not a run that errs or measures nothing."""
    rows = [line for line in output.splitlines() if line.startswith("row ")]
    missed = [line for line in rows if line.split(", ", 1)[-1].startswith("missed")]
    failed = [line for line in output.splitlines()
              if "no value" in line or line.lower().startswith(("error", "fail"))]
    return bool(missed) and not failed


def figures(bench: str, config: str, corner: str, at: str | None = None,
            schematic: bool = False, out: str | None = None) -> tuple[str, str, dict[str, float]]:
    """Run one testbench at one corner through signoff sim and return the command, the
    netlist that it simulated and the figures that it printed. Runs side by side need
    their own out folders."""
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0"]
    if out:
        command += ["--out", out]
    if at:
        command += ["--at", at]
    if schematic:
        command.append("--schematic")
    run = subprocess.run(command, capture_output=True, text=True)
    if run.returncode != 0 and not only_missed_rows(run.stdout):
        raise RecordError(f"{' '.join(command)} exited {run.returncode}: {run.stdout[-400:]}{run.stderr[-400:]}")
    lead = f"{bench} {corner}"
    lines = [line for line in run.stdout.splitlines() if line.startswith(lead) and ": " in line]
    if len(lines) != 1:
        raise RecordError(f"{' '.join(command)} printed no figure line for {lead}")
    items = [item.strip() for item in lines[0].split(": ", 1)[1].split(",")]
    more = MORE.fullmatch(items[-1].rpartition(" and ")[2]) if " and " in items[-1] else None
    if more:
        items[-1] = items[-1].rpartition(" and ")[0]
    values = {}
    for item in items:
        name, _, value = item.partition("=")
        try:
            values[name] = float(value)
        except ValueError:
            raise RecordError(f"unreadable figure {item!r} from {' '.join(command)}")
    if more:
        values = logged_figures(run.stdout, bench, values, int(more.group(1)))
    return " ".join(command), netlist_kind(run.stdout), values


def logged_figures(output: str, bench: str, shown: dict[str, float], hidden: int) -> dict[str, float]:
    """signoff sim prints the first 30 figures of a run at 5 digits. The rest are read from the
    run's own logs, which must agree with what was printed."""
    closing = [line for line in output.splitlines() if line.startswith("Not a sign-off.")]
    folder = re.search(r"; runs in (\S+)$", closing[0].strip()) if len(closing) == 1 else None
    if not folder:
        raise RecordError("signoff sim named no run folder")
    runs = [run for run in (Path(folder.group(1)) / bench).glob("*") if run.is_dir()]
    if len(runs) != 1:
        raise RecordError(f"{folder.group(1)}/{bench} holds {len(runs)} runs, not one")
    values = {}
    for log in ("run.log", "post.log", "command.log"):
        path = runs[0] / log
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            found = FIGURE.match(line)
            if found:
                if found.group(1) in values:
                    raise RecordError(f"{path} prints {found.group(1)} twice")
                values[found.group(1)] = float(found.group(2))
    if len(values) != len(shown) + hidden:
        raise RecordError(f"{runs[0]} logs {len(values)} figures, signoff sim counted {len(shown) + hidden}")
    for name, value in shown.items():
        if name not in values or not math.isclose(values[name], value, rel_tol=1e-4, abs_tol=1e-9):
            raise RecordError(f"{runs[0]} logs {name} apart from the printed {value}")
    return values


def main(argv: list[str]) -> int:
    at = next((arg.removeprefix("--at=") for arg in argv if arg.startswith("--at=")), None)
    jobs = next((arg.removeprefix("--jobs=") for arg in argv if arg.startswith("--jobs=")), None)
    schematic = "--schematic" in argv
    argv = [arg for arg in argv if not arg.startswith(("--at=", "--jobs=")) and arg != "--schematic"]
    usage = "usage: python3 -m quotabias.record BENCH CONFIG CSV CORNER... [--at=NAME=VALUE] [--schematic] [--jobs=N]"
    if len(argv) < 4 or (jobs is not None and not (jobs.isdigit() and int(jobs) >= 1)):
        print(usage, file=sys.stderr)
        return 2
    bench, config, target, corners = argv[0], argv[1], Path(argv[2]), argv[3:]

    def one(corner):
        out = f"build/record/{bench}_{corner}" if jobs else None
        command, netlist, values = figures(bench, config, corner, at, schematic, out)
        return [{"bench": bench, "corner": corner, "figure": name, "value": value,
                 "netlist": netlist, "command": command} for name, value in values.items()]

    rows = []
    try:
        with ThreadPoolExecutor(max_workers=int(jobs or 1)) as pool:
            for found in pool.map(one, corners):
                rows += found
    except RecordError as failure:
        print(f"record: {failure}", file=sys.stderr)
        return 1
    fresh = {(row["bench"], row["command"]) for row in rows}
    kept = []
    if target.is_file():
        with target.open() as old:
            kept = [row for row in csv.DictReader(old) if (row["bench"], row["command"]) not in fresh]
    with target.open("w", newline="") as out:
        writer = csv.DictWriter(out, fieldnames=["bench", "corner", "figure", "value", "netlist", "command"])
        writer.writeheader()
        writer.writerows(kept + rows)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
