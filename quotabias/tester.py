import math
import os
import re
import subprocess
import sys
from pathlib import Path

from quotabias.band import F_TONE
from quotabias.compression import tone_amplitude
from quotabias.spiceio import MeasureError, read_wrdata
from quotabias.trim import TARGET_DB, TrimError, search

TONE_DBM = -40.0

# A 10 ns run read from 4 ns gives the gain of a 20 ns run read from 8 ns within 0.001 dB
# (runs/tester_step.csv). The 10 ps step stays, because 20 ps reads 0.05 dB low.
STOP = 10e-9
READ_FROM = 4e-9
LONG_STOP = 20e-9
LONG_READ_FROM = 8e-9

# The available power of the EMF behind 50 ohm sets its amplitude.
TONE_AMPLITUDE = math.sqrt(8 * 50 * 10 ** (TONE_DBM / 10) / 1e3)

# SESSION LIMITS
MAX_LINES = 20000       # ngspice output of one step, about 300 lines a code on the extracted core
MAX_LINE_CHARS = 4000
QUIT_WAIT = 60          # seconds for ngspice to leave after quit, then it is killed

DECK = """tester search
.include {header}
.include {netlist}
.include {root}/circuit/coil.sp
.include {root}/circuit/lna.sp
.include {root}/benches/fixture.sp
Vgen1 gen1 0 dc 0 sin(0 {amplitude:.6e} {f0:.6e})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.endc
.end
"""

# Save after reset at every code, because reset drops the save list.
STEP = """alterparam code = {code}
reset
save gen1 p2
tran 5p {stop:.3e} 0 10p
wrdata {trace} v(gen1) v(p2)"""

PROMPT = re.compile(r"^ngspice \d+ -> ")


class TesterError(Exception):
    pass


def _environment() -> tuple[Path, Path, Path]:
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        where = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise TesterError(f"{missing.args[0]} is not set")
    for path in (header, netlist):
        if not path.is_file():
            raise TesterError(f"no such file {path}")
    if not where.is_dir():
        raise TesterError(f"no such folder {where}")
    return header, netlist, where


def reports_error(line: str) -> bool:
    text = line.lower()
    return (text.startswith(("error", "fatal")) or "simulation(s) aborted" in text
            or "no such command" in text)


def trace_gain(trace: Path, read_from: float, stop: float) -> float:
    """Tone gain in dB (output power into 50 ohm over available input power) from a
    wrdata file of v(gen1) and v(p2)."""
    time, data = read_wrdata(trace, ["v(gen1)", "v(p2)"], scale_name="time")
    source = tone_amplitude(time, data["v(gen1)"], F_TONE, read_from, stop)
    output = tone_amplitude(time, data["v(p2)"], F_TONE, read_from, stop)
    if not (source > 0 and output > 0):
        raise MeasureError(f"{trace}: no tone (source {source:g} V, output {output:g} V)")
    return 20 * math.log10(2 * output / source)


# NGSPICE SESSION

class Session:
    """One ngspice process in pipe mode for a whole search. Each batch of commands ends
    with an echo of a marker, and its output is read up to that marker."""

    def __init__(self, deck: Path, where: Path, log: Path):
        self.where = where
        self.batches = 0
        self.log = open(log, "w")
        try:
            self.process = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=where, bufsize=1, text=True,
                                            encoding="utf-8", errors="replace",
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT)
        except OSError:
            self.log.close()
            raise

        try:
            self.send([], "loading the deck")
        except BaseException:
            self.end(quit=False)
            raise

    def __enter__(self):
        return self

    def __exit__(self, kind, value, traceback):
        self.end(quit=kind is None)

    def send(self, commands: list[str], what: str) -> list[str]:
        self.batches += 1
        marker = f"tester_batch_{self.batches}_done"
        try:
            self.process.stdin.write("".join(f"{command}\n" for command in commands + [f"echo {marker}"]))
            self.process.stdin.flush()
        except OSError:
            raise TesterError(f"ngspice ended before {what} (exit {self.process.poll()})")

        lines = []
        for _ in range(MAX_LINES):
            line = self.process.stdout.readline(MAX_LINE_CHARS)
            if not line:
                raise TesterError(f"ngspice ended during {what} (exit {self.process.poll()})")
            self.log.write(line)
            text = PROMPT.sub("", line.strip())
            if text == marker:
                break
            lines.append(text)
        else:
            raise TesterError(f"no end of {what} in {MAX_LINES} lines of ngspice output")
        self.log.flush()

        errors = [line for line in lines if reports_error(line)]
        if errors:
            raise TesterError(f"ngspice failed during {what}: {errors[:3]}")
        return lines

    def tone_gain(self, code: int, stop: float = STOP, read_from: float = READ_FROM,
                  name: str = "step") -> float:
        """Tone gain at one code. alterparam and reset rebuild the circuit, so every code
        starts from its own operating point."""
        trace = self.where / f"{name}_{code:02d}.txt"
        trace.unlink(missing_ok=True)
        self.send(STEP.format(code=code, stop=stop, trace=trace).splitlines(), f"code {code}")
        return trace_gain(trace, read_from, stop)

    def end(self, quit: bool = True):
        """Quit ngspice, or kill it after a failure. A non-zero exit after quit fails."""
        if self.process.poll() is None and quit:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except OSError:
                pass
            try:
                self.process.wait(QUIT_WAIT)
            except subprocess.TimeoutExpired:
                pass
        if self.process.poll() is None:
            self.process.kill()
        status = self.process.wait()
        for pipe in (self.process.stdin, self.process.stdout):
            try:
                pipe.close()
            except OSError:
                pass
        self.log.close()
        if quit and status != 0:
            raise TesterError(f"ngspice exit {status} at the end of the session")


def main(arguments: list[str]) -> int:
    check = arguments == ["--check-step"]
    if arguments and not check:
        print(f"tester: unknown arguments {arguments}", file=sys.stderr)
        return 2
    try:
        header, netlist, where = _environment()
        deck = where / "tester.sp"
        deck.write_text(DECK.format(header=header, netlist=netlist, root=Path.cwd(),
                                    amplitude=TONE_AMPLITUDE, f0=F_TONE))
        with Session(deck, where, where / "tester.log") as session:
            code, gain, steps = search(session.tone_gain)
            if check:
                long_gain = session.tone_gain(code, LONG_STOP, LONG_READ_FROM, "long")
    except (TesterError, TrimError, MeasureError, OSError) as failure:
        print(f"tester: {failure}", file=sys.stderr)
        return 1
    for step_code, step_gain in steps:
        print(f"step code {step_code:2d} gives {step_gain:.3f} dB")
    print(f"code = {code}")
    print(f"gain_db = {gain:.4f}")
    print(f"error_db = {abs(gain - TARGET_DB):.4f}")
    if check:
        print(f"gain_long_db = {long_gain:.4f}")
        print(f"step_shift_db = {gain - long_gain:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
