import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

from quotabias.spiceio import MeasureError, spice_number, spice_params

RUN = Path("build/signoff/lna")
CONFIG = Path("signoff/lna.toml")
RUNS = Path("runs")
OUT = Path("doc/datasheet.md")
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ss_hot_caplow"]
SIGNOFF = "`signoff run signoff/lna.toml`"

MAKE_TARGET = {"trim.csv": "make trim", "code_sweep.csv": "make sweep", "curves.csv": "make curves",
               "model_fit.csv": "make model", "model_wide.csv": "make model_wide"}

# Recorded on the schematic before the core was drawn, with a fixed leg of 11 units. A file of
# this list that is re-recorded on the extracted core drops out of the sentence by its netlist column.
EARLIER_CUT = ["overload.csv", "settle.csv", "trim_levels.csv", "p1db_codes.csv", "open_pins.csv",
               "bias_op.csv", "gain_corners.csv"]

# Figure, label, unit, and whether it is a transistor figure (source: the run's netlist) or the model's.
MODEL_NOISE = [
    ("nf_min_db", "NFmin", "dB", True),
    ("rn_ohm", "Rn", "ohm", True),
    ("gamma_opt_mag", "abs(Gamma_opt), 50 ohm", "none", True),
    ("gamma_opt_deg", "Angle of Gamma_opt", "degree", True),
]
MODEL_FIT = [
    ("code", "Trimmed code", "none", True),
    ("transistor_s21_db", "S21 at 2.15 GHz, transistors", "dB", True),
    ("model_s21_db", "S21 at 2.15 GHz, model", "dB", False),
    ("s21_error_db", "abs(model S21 less transistor S21)", "dB", False),
    ("transistor_iip3_dbm", "Input IP3, transistors, two tones of -30 dBm", "dBm", True),
    ("iip3_dbm", "Input IP3, model, two tones of -30 dBm", "dBm", False),
    ("im3_sign", "Sign of the cubic (-1 compressive)", "none", False),
    ("transistor_nf_db", "NF at 2.15 GHz in the fixture, transistors", "dB", True),
    ("model_nf_db", "NF at 2.15 GHz in the fixture, model", "dB", False),
    ("model_pad_nf_error_db", "Worst NF error over the five pad sources", "dB", False),
]
MODEL_PARAMS = [
    ("fit_cpin_ff", "Cpin, pad and gate wiring", "fF"),
    ("fit_rg_ohm", "Rg, gate series", "ohm"),
    ("fit_cgs_ff", "Cgs", "fF"),
    ("fit_gm1_ms", "gm1, of the Zin equation", "mS"),
    ("fit_gain_ms", "Transconductance into the tank", "mS"),
    ("fit_f0_ghz", "Tank centre", "GHz"),
    ("fit_q", "Tank Q", "none"),
    ("fit_rout_ohm", "Rout", "ohm"),
    ("fit_cout_pf", "Cout", "pF"),
    ("fit_c3_per_v2", "Cubic c3", "1/V^2"),
    ("fit_en_nv", "en", "nV/sqrt(Hz)"),
    ("fit_inu_pa", "Uncorrelated in", "pA/sqrt(Hz)"),
    ("fit_gcor_ms", "Gcor", "mS"),
    ("fit_bcor_ms", "Bcor at 2.15 GHz", "mS"),
    ("fit_rms", "RMS S-parameter misfit, 2.05 to 2.25 GHz", "none"),
]
MODEL_WIDE = [
    ("s21_error_max_db", "Worst S21 error, 0.1 to 20 GHz", "dB"),
    ("s21_hold_low_ghz", "S21 within 0.5 dB, from", "GHz"),
    ("s21_hold_high_ghz", "S21 within 0.5 dB, to", "GHz"),
    ("s11_hold_low_ghz", "S11 within 0.1 (vector), from", "GHz"),
    ("s11_hold_high_ghz", "S11 within 0.1 (vector), to", "GHz"),
    ("s22_hold_low_ghz", "S22 within 0.1 (vector), from", "GHz"),
    ("s22_hold_high_ghz", "S22 within 0.1 (vector), to", "GHz"),
    ("nf_error_max_db", "Worst NF error, 1.5 to 3 GHz", "dB"),
    ("nf_hold_low_ghz", "NF within 0.2 dB, from", "GHz"),
    ("nf_hold_high_ghz", "NF within 0.2 dB, to", "GHz"),
]
TONE_POWERS = [-40, -35, -30, -25, -20]

PORTS = [
    ("RFIN", "input", "RF input, matched to 50 ohm at the pad through the board inductor Lg"),
    ("LS", "passive", "M1 source, to board ground through the Ls1 bondwire"),
    ("RFOUT", "output", "50 ohm test port, through the on-chip Cout"),
    ("MIX", "output", "follower output to the on-chip mixer"),
    ("IREF", "input", "reference current into the pin"),
    ("TRIM3 to TRIM0", "input", "trim code, TRIM3 the MSB. Open pins read the typical code {code}"),
    ("VDD", "supply", "supply, {vdd_low:g} to {vdd_high:g} V"),
    ("VSS", "ground", "die ground"),
    ("D1, S2", "passive", "the spiral Ld, from D1 to S2"),
    ("D1_CC", "passive", "the D1 end of Cc, joined to D1 outside the core"),
    ("D2", "passive", "the spiral Lo, from D2 to VDD"),
    ("D2_RG", "passive", "the D2 end of Rg, joined to D2 outside the core"),
]

DESIGN = """\
quotabias-lna is a 2.15 GHz current-reuse low-noise amplifier for the receive path of an IMT-2000-band \
transceiver on SKY130. An inductively degenerated common source (M1) and a second common source stacked on \
it (M2) share one current through the spiral Ld. A source follower (M3) drives the on-chip mixer and the \
50 ohm test port. A cascoded NMOS mirror fed from IREF sets the stack current through a tracking current \
that follows temperature and the resistor corner, and a binary-weighted DAC on TRIM3 to TRIM0 trims it. \
The amplifier is delivered as a hard macro, lna_core, with its tank spirals Ld and Lo modelled as lumped \
coils outside it. The tester sets the gain of each part to 13 dB with the trim."""

SOURCES = """\
Every figure names its source. "Extracted" figures come from the transistors of the drawn core \
(layout/lna_core.tcl) after C-only extraction, simulated with the coils, bondwires and fixture and with \
the drawn gate and wiring resistance of circuit/lna.sp. "Schematic" figures come from the hand-written \
netlists in circuit/, and "model" figures from the Verilog-A model."""

TESTER = """\
The tester drives a -40 dBm tone at 2.15 GHz into RFIN and reads the fundamental at RFOUT over whole \
cycles. It sets the bits MSB first and keeps a bit while the gain stays at or below 13 dB. It then \
compares the found code with the next one up and takes the one nearer 13 dB. The stack current is \
I_stack = 2 x 8 x (I_track / 3) x (16 + code), where I_track is the tracking current. The follower is \
biased at 2.5 mA at every code."""

TRIM_CONDITIONS = """\
The tester sets the code at the supply and temperature at which the part will run. Every figure after \
trim holds for that code under those conditions. A code set at other conditions and held is not covered, \
because the gain at a fixed code moves with temperature and supply (doc/design.md, What moves the gain)."""

# DRAWN-CORE FIGURES
# Seen on the extracted core by hand runs of the recorded benches, for use while the recorded
# runs of that bench still come from the schematic of an earlier cut.
DRAWN_TRIM_LEVELS = ("On the drawn core the pins switch at 0.71 to 0.72 V and 1.21 V at ss_hot "
                     "(doc/design_review.rst, R25, and doc/design.md, TRIM pins)")
DRAWN_OVERLOAD = (
    "On the drawn core at ff_cold and code 15, M2 sees 1.82 V from drain to source at -20 dBm and 1.87 V at "
    "-18 dBm, and the transient stops early in the -16 dBm step with too small a timestep at the die VSS "
    "(`signoff sim runs/runs.toml overload --corner ff_cold --at fixed_code=15`, extracted, doc/design.md, "
    "Overload).")
DRAWN_SETTLE = (
    "On the drawn core the settle testbench reads 700 ns at tt and 840 ns at ss_cold against its gain at 1.5 us. "
    "Against the gain of a copy of the deck held at code 15 and run by hand with signoff's .spiceinit, the gain "
    "1 us after the step is 0.02 dB short at tt and 0.06 dB short at ss_cold (`signoff sim runs/runs.toml settle "
    "--corner C`, extracted). A reading 1 us after "
    "a step from code 0 to 15 is therefore within 0.1 dB at both corners, with 0.04 dB to spare at ss_cold, and "
    "the tester waits 1 us after each code change before it reads. The other corners were not run.")

# A sign-off run without ss_hot_caplow is of the four-corner cut, before the input ESD and the DAC
# range that the fifth corner brought.
FOUR_CORNER_CUT = """\
This datasheet shows the four-corner cut, before the input ESD and the present trim range. The README \
gives the figures of this cut."""

NOT_RUN = [
    "The input ESD block, which is not in this cut (signoff/pending).",
    "The metal part of the loop and gate resistance at the kit's resistance corners. Rrfin, Rls and the metal "
    "of the gate feeds hold their typical values at every corner, while the gate poly and its contacts follow "
    "the corner.",
    "Induced gate noise. The kit's MOS models (tnoimod = 1) have none, so a bare M1 reads an NFmin far below "
    "what induced gate noise would give, and every noise figure here is optimistic in the devices themselves.",
]


class DatasheetError(Exception):
    pass


# INPUTS

def read_text(path: Path) -> str:
    try:
        return path.read_text()
    except OSError as failure:
        raise DatasheetError(f"cannot read {path}: {failure.strerror}")


def read_table(path: Path, columns: list[str], may_be_empty: tuple[str, ...] = ()) -> list[dict[str, str]]:
    text = read_text(path)
    rows = list(csv.DictReader(text.splitlines()))
    if not rows:
        raise DatasheetError(f"{path} holds no rows")
    missing = [name for name in columns if name not in rows[0]]
    if missing:
        raise DatasheetError(f"{path} has no column {', '.join(missing)}")
    for number, row in enumerate(rows, 2):
        if any(row[name] in (None, "") for name in columns if name not in may_be_empty):
            raise DatasheetError(f"{path} line {number} has an empty field")
    return rows


def number(text: str, where: str) -> float:
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: {text!r} is not a number")
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not finite")
    return value


def load_config(path: Path, origin: str = "project") -> dict:
    """The configuration with its included files, their lists joined. Rows of an included file
    are the specification's."""
    try:
        config = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as failure:
        raise DatasheetError(f"{path}: {failure}")
    merged = {"spec": [], "corner": [], "goal": [], "library": {}}
    includes = config.pop("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        part = load_config(Path(include), "specification")
        for key in ("spec", "corner", "goal"):
            merged[key] += part[key]
        merged["library"] |= part["library"]
    for row in config.get("spec", []):
        row.setdefault("_from", origin)
    for key in ("spec", "corner", "goal"):
        merged[key] += config.get(key, [])
    merged["library"] |= config.get("library", {})
    return merged


def recorded(name: str, columns=("bench", "corner", "figure", "value", "netlist", "command")) -> list[dict]:
    return read_table(RUNS / name, list(columns))


def figure_map(rows: list[dict], path: str) -> dict[tuple[str, str], float]:
    found = {}
    for row in rows:
        key = (row["corner"], row["figure"])
        if key in found:
            raise DatasheetError(f"{path} holds {row['figure']} at {row['corner']} twice")
        found[key] = number(row["value"], f"{path} {row['figure']} at {row['corner']}")
    return found


def need(values: dict, key, path: str):
    if key not in values:
        raise DatasheetError(f"{path} has no {key[1]} at {key[0]}")
    return values[key]


def netlist_of(rows: list[dict], path: str) -> str:
    kinds = sorted({row["netlist"] for row in rows})
    unknown = [kind for kind in kinds if kind not in ("schematic", "extracted")]
    if unknown:
        raise DatasheetError(f"{path} names an unknown netlist {unknown[0]!r}")
    return " and ".join(kinds)


def commands(rows: list[dict]) -> str:
    """The commands of a recorded run, one a corner folded into one with the corner as C."""
    found = []
    for row in rows:
        command = re.sub(r"--corner \S+", "--corner C", row["command"]).replace(" --samples 0", "")
        command = re.sub(r"code=\d+", "code=N", command)
        command = re.sub(r"(--out \S+_)(?:" + "|".join(CORNERS) + r")\b", r"\1C", command)
        if command not in found:
            found.append(command)
    return ", ".join(f"`{command}`" for command in found)


def run_note(name: str, rows: list[dict]) -> str:
    target = MAKE_TARGET.get(name, "make runs")
    return f"`{target}`, runs/{name}: {commands(rows)}"


# SPICE TEXT

def instance(text: str, name: str, path: Path) -> tuple[list[str], dict[str, str]]:
    lines = [line.split(";")[0].split() for line in text.splitlines() if line.split()[:1] == [name]]
    if len(lines) != 1:
        raise DatasheetError(f"{path} has no single instance {name}")
    words = [word for word in lines[0] if "=" not in word]
    return words, dict(word.split("=", 1) for word in lines[0] if "=" in word)


def value_of(text: str, params: dict[str, str], where: str) -> float:
    name = re.fullmatch(r"\{(\w+)\}", text)
    if name:
        if name.group(1) not in params:
            raise DatasheetError(f"{where}: no .param {name.group(1)}")
        text = params[name.group(1)]
    try:
        return spice_number(text)
    except MeasureError as failure:
        raise DatasheetError(f"{where}: {failure}")


def engineering(value: float, unit: str) -> str:
    if unit == "H":
        return f"{value * 1e9:.4g} nH"
    for scale, prefix in ((1e6, "M"), (1e3, "k"), (1.0, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"),
                          (1e-12, "p"), (1e-15, "f")):
        if abs(value) >= scale * 0.999:
            return f"{value / scale:.4g} {prefix}{unit}"
    return f"{value:.3g} {unit}"


# FORMAT

def fmt(value: float, digits: int = 4) -> str:
    text = f"{value:.{digits}g}"
    return "0" if text == "-0" else text


def with_unit(value: float, unit: str, digits: int = 4) -> str:
    return f"{fmt(value, digits)} {unit}".strip()


def table(header: list[str], rows: list[list[str]]) -> list[str]:
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell.replace("|", "\\|") for cell in row) + " |" for row in rows]
    return lines + [""]


def image(name: str, caption: str) -> list[str]:
    if not (Path("doc/plots") / name).is_file():
        raise DatasheetError(f"doc/plots/{name} is missing (make plots, make layout_plot)")
    return [f"![{caption}](plots/{name})", "", f"*{caption}*", ""]


# SECTIONS

class Sheet:
    def __init__(self):
        self.config = load_config(CONFIG)
        try:
            self.report = json.loads(read_text(RUN / "report.json"))
        except json.JSONDecodeError as failure:
            raise DatasheetError(f"{RUN / 'report.json'}: {failure}")
        if not isinstance(self.report, dict) or "figures" not in self.report or "checks" not in self.report:
            raise DatasheetError(f"{RUN / 'report.json'} has no figures or checks")
        self.values = read_table(RUN / "spec" / "values.csv", ["row", "where", "value", "unit", "netlist"],
                                 may_be_empty=("unit",))
        printed = read_text(RUN / "spec" / "table.md")
        for row in self.config["spec"]:
            if f"| {row.get('about', row['name']).replace('|', chr(92) + '|')} |" not in printed:
                raise DatasheetError(f"row {row['name']} of {CONFIG} is not in the last run's table.md; "
                                     f"run signoff again")
        self.corners = {corner["name"]: corner for corner in self.config["corner"]}
        judged = {row["where"].split(" sample ")[0] for row in self.values}
        self.run_corners = [name for name in self.corners if name in judged]
        missing = [name for name in CORNERS if name not in self.corners]
        if missing:
            raise DatasheetError(f"{CONFIG} has no corner {', '.join(missing)}")
        self.vdd = [float(corner["vdd"]) for corner in self.corners.values()]
        self.temp = [float(corner["temp"]) for corner in self.corners.values()]
        self.fixture_path = Path("benches/fixture.sp")
        self.fixture = read_text(self.fixture_path)
        self.params = spice_params(self.fixture)
        if "code" not in self.params:
            raise DatasheetError(f"{self.fixture_path} sets no typical code")
        self.code = int(value_of(self.params["code"], self.params, "code"))

    def source(self, netlist: str) -> str:
        if netlist == "configured":
            if "layout" not in self.config["library"]:
                raise DatasheetError(f"values.csv names the configured netlist, but {CONFIG} has no layout key")
            return "extracted"
        if netlist == "schematic":
            return "schematic"
        raise DatasheetError(f"values.csv names an unknown netlist {netlist!r}")

    def row_values(self, name: str) -> list[dict]:
        return [row for row in self.values if row["row"] == name]

    # DESIGN AND PORTS

    def ports(self) -> list[str]:
        core = read_text(Path("circuit/lna_core.sp"))
        header = re.search(r"^\.subckt\s+lna_core\s+(.*)$", core, re.M | re.I)
        if not header:
            raise DatasheetError("circuit/lna_core.sp has no .subckt lna_core")
        pins = set(header.group(1).split())
        listed = {pin for names, _, _ in PORTS for pin in re.split(r", | to ", names)}
        listed |= {"TRIM1", "TRIM2"}
        if pins != listed:
            raise DatasheetError(f"the ports of lna_core ({' '.join(sorted(pins))}) differ from the datasheet's")

        rows = recorded("trim_levels.csv")
        levels = figure_map(rows, "runs/trim_levels.csv")
        lows = [(value, corner, name) for (corner, name), value in levels.items() if name.startswith("vil_")]
        highs = [(value, corner, name) for (corner, name), value in levels.items() if name.startswith("vih_")]
        corners = [corner for corner in CORNERS if corner in {where for where, _ in levels}]
        if len(lows) != 4 * len(corners) or len(highs) != 4 * len(corners):
            raise DatasheetError("runs/trim_levels.csv lacks a vil or vih of some pin and corner")
        missing = [corner for corner in CORNERS if corner not in corners]
        if missing:
            raise DatasheetError(f"runs/trim_levels.csv has no run at {', '.join(missing)}")
        if len({where for where, _ in levels}) != len(corners):
            raise DatasheetError("runs/trim_levels.csv holds a corner outside the sign-off corners")
        vil, vih = min(lows), max(highs)
        netlist = netlist_of(rows, "runs/trim_levels.csv")
        earlier = netlist == "schematic" and "trim_levels.csv" in EARLIER_CUT

        lines = ["## Ports", ""]
        lines += table(["Pin", "Direction", "Function"],
                       [[names, direction, text.format(code=self.code, vdd_low=min(self.vdd), vdd_high=max(self.vdd))]
                        for names, direction, text in PORTS])
        where = (f"the lowest VIL ({vil[1]}, {vil[2][4:9].upper()}) and the highest VIH ({vih[1]}, "
                 f"{vih[2][4:9].upper()}) over the four pins at {', '.join(corners)}, read where the stack current "
                 f"has made 10 % and 90 % of its step while one pin is swept through "
                 f"{engineering(value_of('{trim_series}', self.params, 'trim_series'), 'ohm')}")
        if earlier:
            levels = (f"{DRAWN_TRIM_LEVELS}; the {vil[0]:.3f} V and {vih[0]:.3f} V levels come from the schematic "
                      f"of an earlier cut and do not hold. Those are {where} ({run_note('trim_levels.csv', rows)}).")
        else:
            levels = (f"The pins switch between VIL = {vil[0]:.3f} V and VIH = {vih[0]:.3f} V, {where} "
                      f"({netlist}, {run_note('trim_levels.csv', rows)}).")
        lines += [
            f"The TRIM pins drive the gates of the DAC switches, so a level between the rails acts as an analog "
            f"current control. Drive the TRIM pins at CMOS levels (0 V and VDD). {levels}",
            "",
        ]
        return lines

    # CONDITIONS AND RATINGS

    def parts(self) -> list[str]:
        lna_path = Path("circuit/lna.sp")
        lna = read_text(lna_path)
        p = self.params

        def coil(text, name, path, params):
            words, keys = instance(text, name, path)
            where = f"{path} {name}"
            inductance = value_of(keys.get("l", ""), params, where)
            quality = value_of(keys.get("q", ""), params, where)
            shunt = value_of(keys["c"], params, where) if "c" in keys else 0.0
            return words, inductance, quality, shunt

        _, lg, lg_q, _ = coil(self.fixture, "XLg", self.fixture_path, p)
        _, ls1, ls1_q, _ = coil(self.fixture, "XLs1", self.fixture_path, p)
        _, lvdd, lvdd_q, _ = coil(self.fixture, "XLvdd", self.fixture_path, p)
        _, lvss, lvss_q, _ = coil(self.fixture, "XLvss", self.fixture_path, p)
        ld_words, ld, ld_q, ld_c = coil(lna, "XLd", lna_path, {})
        lo_words, lo, lo_q, lo_c = coil(lna, "XLo", lna_path, {})
        cpad = value_of(instance(self.fixture, "Cpad", self.fixture_path)[0][3], p, "Cpad")
        cmix = value_of(instance(self.fixture, "Cmix", self.fixture_path)[0][3], p, "Cmix")
        iref = value_of(instance(self.fixture, "Iref", self.fixture_path)[0][3], p, "Iref")
        riref = value_of(instance(self.fixture, "Riref", self.fixture_path)[0][3], p, "Riref")
        trim_series = value_of("{trim_series}", p, "trim_series")
        self.iref = iref

        rows = [
            ["Lg", f"{engineering(lg, 'H')}, Q {lg_q:g}", "board inductor from the 50 ohm source to RFIN"],
            ["Ls1", f"{engineering(ls1, 'H')}, Q {ls1_q:g}", "bondwire from LS to board ground"],
            ["VDD bondwire", f"{engineering(lvdd, 'H')}, Q {lvdd_q:g}", "from the supply to die VDD"],
            ["VSS connection", f"at most {engineering(lvss, 'H')}", f"two bondwires or a downbond. Every row runs "
             f"with {engineering(lvss, 'H')} of Q {lvss_q:g}"],
            ["Ld", f"{engineering(ld, 'H')}, Q {ld_q:g}, {engineering(ld_c, 'F')} across it",
             f"spiral from {ld_words[1]} to {ld_words[2]}, a lumped model"],
            ["Lo", f"{engineering(lo, 'H')}, Q {lo_q:g}, {engineering(lo_c, 'F')} across it",
             f"spiral from {lo_words[1]} to {lo_words[2]}, a lumped model"],
            ["RFIN pad", f"{engineering(cpad, 'F')} to die VSS", "the bond pad alone, with the input ESD in the core"],
            ["Mixer load", f"{engineering(cmix, 'F')} from MIX to die VSS", "gate capacitance of the on-chip mixer"],
            ["IREF source", engineering(iref, "A"), f"{engineering(riref, 'ohm')} across it assumed"],
            ["TRIM drivers", "0 V or VDD", f"{engineering(trim_series, 'ohm')} source resistance assumed"],
        ]
        lines = ["## Operating conditions", ""]
        lines += table(["Condition", "Range"], [
            ["Supply VDD", f"{min(self.vdd):g} to {max(self.vdd):g} V"],
            ["Temperature", f"{min(self.temp):g} to {max(self.temp):g} C"],
            ["IREF", f"{engineering(iref, 'A')} into the pin"],
        ])
        count = {4: "four", 5: "five"}.get(len(self.run_corners), str(len(self.run_corners)))
        lines += [f"Every row is judged at {count} corners, which reach both ends of both ranges:", ""]
        lines += table(["Corner", "Process", "VDD", "Temperature", "Res, cap"], [
            [name, self.corners[name]["process"], f"{self.corners[name]['vdd']:g} V",
             f"{self.corners[name]['temp']:g} C",
             f"{self.corners[name]['res']}, {self.corners[name]['cap']}" if "res" in self.corners[name] else "nominal"]
            for name in self.run_corners])
        lines += ["### Parts outside the macro", "",
                  "The testbenches hold these parts (benches/fixture.sp, and circuit/lna.sp for the spirals).", ""]
        lines += table(["Part", "Value", "Note"], rows)
        return lines

    def ratings(self) -> list[str]:
        text = "".join(read_text(path) for path in sorted(Path("circuit").glob("*.sp")))
        devices = sorted(set(re.findall(r"^X\S+\s.*?sky130_fd_pr__([np]fet_\w+)", text, re.M)))
        if not devices:
            raise DatasheetError("circuit/*.sp names no MOS device of the kit")

        rows = recorded("overload.csv")
        netlist = netlist_of(rows, "runs/overload.csv")
        runs = {}
        for row in rows:
            code = re.search(r"fixed_code=(\d+)", row["command"])
            if not code:
                raise DatasheetError(f"runs/overload.csv: no fixed code in {row['command']!r}")
            key = (row["corner"], int(code.group(1)))
            runs.setdefault(key, {})[row["figure"]] = number(row["value"], f"runs/overload.csv {row['figure']}")
        names = ["pmax_dbm", "m1_max_v", "m2_max_v", "m3_max_v", "supply_max_v"]
        for key, figures in runs.items():
            missing = [name for name in names if name not in figures]
            if missing:
                raise DatasheetError(f"runs/overload.csv has no {missing[0]} at {key[0]}, code {key[1]}")
        earlier = netlist == "schematic" and "overload.csv" in EARLIER_CUT
        supply_high = max(self.vdd)
        pairs = (f"benches/overload.sp steps a 2.15 GHz tone at a fixed code in 2 dB steps of available power and "
                 f"counts three terminal pairs of each of M1, M2 and M3: gate to source, gate to drain and drain to "
                 f"source. It does not count a terminal against the substrate or its well.")

        lines = ["## Absolute maximum ratings", ""]
        if earlier:
            lines += table(["Rating", "Value", "Source"], [
                ["Supply VDD", f"{supply_high:g} V", "highest supply of the corners"]])
            lines += [
                f"The devices are the kit's 1.8 V ones ({', '.join(devices)}). Nothing above {supply_high:g} V was "
                f"simulated, so no rating above it is given.",
                "",
                f"No input power rating is given for this cut. {DRAWN_OVERLOAD} {pairs} Its recorded runs "
                f"({run_note('overload.csv', rows)}) come from the schematic of the cut before the drawn core "
                f"and rate no part of this one.",
                "",
            ]
            return lines

        worst_key = min(runs, key=lambda key: (runs[key]["pmax_dbm"], key))
        worst = runs[worst_key]["pmax_dbm"]
        lines += table(["Rating", "Value", "Source"], [
            ["Supply VDD", f"{supply_high:g} V", "highest supply of the corners"],
            ["RF input power at the 50 ohm source", f"{fmt(worst)} dBm",
             f"{netlist}, {worst_key[0]} at code {worst_key[1]}"],
        ])
        lines += [
            f"The devices are the kit's 1.8 V ones ({', '.join(devices)}). Nothing above {supply_high:g} V was "
            f"simulated, so no rating above it is given.",
            "",
            f"{pairs} The input power rating is the highest step at which no counted pair passes {supply_high:g} V "
            f"({netlist}, {run_note('overload.csv', rows)}).",
            "",
        ]
        table_rows = []
        for (corner, code), figures in sorted(runs.items(), key=lambda item: (CORNERS.index(item[0][0])
                                                                             if item[0][0] in CORNERS else 99, item[0][1])):
            table_rows.append([corner, str(code), f"{fmt(figures['pmax_dbm'])} dBm",
                               f"{figures['m1_max_v']:.2f}, {figures['m2_max_v']:.2f}, {figures['m3_max_v']:.2f} V",
                               f"{figures['supply_max_v']:.2f} V"])
        lines += table(["Corner", "Code", "Absolute maximum", "Largest pair voltage of M1, M2, M3 at that step",
                        "Die supply at that step"],
                       table_rows)
        ringing = [key for key, figures in runs.items() if figures["supply_max_v"] > supply_high]
        if ringing:
            corners = sorted({corner for corner, _ in ringing})
            lines += [f"The die supply passes {supply_high:g} V at {', '.join(corners)} in these runs, from the "
                      f"ringing of the VDD bondwire on the supply itself.", ""]
        return lines

    # PERFORMANCE

    def status_of(self, row: dict) -> str:
        spec = self.report["checks"].get("spec", {})
        items = {item["name"]: item for item in spec.get("items", [])}
        name = row["name"]
        if name in items:
            item = items[name]
            if item.get("pending"):
                return f"pending: {item['pending']}"
            if item["status"] == "pass":
                return "met"
            return f"failing: {item['text']}"
        for note in spec.get("notes", []):
            found = re.match(rf"stretch row {re.escape(name)}, (\w+):", note)
            if found:
                return f"{found.group(1).replace('measured', 'printed')}, stretch"
        raise DatasheetError(f"report.json gives no status for row {name}")

    def limit_text(self, row: dict) -> str:
        unit = row.get("unit", "")
        parts = []
        if "min" in row:
            parts.append(f"at least {with_unit(row['min'], unit)}")
        if "max" in row:
            parts.append(f"at most {with_unit(row['max'], unit)}")
        return " and ".join(parts) or "no limit"

    def worst(self, row: dict) -> tuple[float, str, float | None] | None:
        """Worst value, where, and margin (positive when met) of a row, or None without values."""
        found = self.row_values(row["name"])
        if not found:
            return None
        cases = []
        for entry in found:
            value = number(entry["value"], f"values.csv {row['name']} at {entry['where']}")
            margins = []
            if "min" in row:
                margins.append(value - row["min"])
            if "max" in row:
                margins.append(row["max"] - value)
            cases.append((min(margins) if margins else None, value, entry["where"]))
        if cases[0][0] is None:
            if len(cases) != 1:
                raise DatasheetError(f"row {row['name']} has no limit and {len(cases)} values")
            return cases[0][1], cases[0][2], None
        margin, value, where = min(cases, key=lambda case: case[0])
        return value, where, margin

    def performance(self) -> list[str]:
        verdict = self.report.get("verdict")
        if not verdict:
            raise DatasheetError("report.json has no verdict")
        rows = []
        for row in self.config["spec"]:
            unit = row.get("unit", "")
            figure = row.get("figure", "")
            status = self.status_of(row)
            if row.get("stretch") and "stretch" not in status:
                status = f"{status}, stretch"
            found = self.worst(row)
            netlists = {entry["netlist"] for entry in self.row_values(row["name"])}
            if figure.startswith("model."):
                source = "model"
            elif len(netlists) == 1:
                source = self.source(netlists.pop())
            elif netlists:
                raise DatasheetError(f"row {row['name']} was run on more than one netlist")
            elif status.startswith(("pending", "failing")):
                source = "no figure"
            else:
                raise DatasheetError(f"values.csv has no value of row {row['name']}, which is not pending")
            if found is None:
                if not status.startswith(("pending", "failing")):
                    raise DatasheetError(f"values.csv has no value of row {row['name']}")
                value_text = where = margin_text = "no figure"
            else:
                value, where, margin = found
                value_text = with_unit(value, unit)
                margin_text = "no limit" if margin is None else f"{margin:+.3g} {unit}".strip()
            about = row.get("about", row["name"])
            rows.append([about, row["_from"], self.limit_text(row), value_text, where, margin_text, source, status])

        goal_rows = []
        goal_items = {item["name"]: item for item in self.report["checks"].get("goals", {}).get("items", [])}
        for goal in self.config["goal"]:
            name = goal["figure"]
            if name not in self.report["figures"]:
                raise DatasheetError(f"report.json has no figure {name}")
            value = number(self.report["figures"][name], f"report.json {name}")
            margins = ([value - goal["min"]] if "min" in goal else []) + ([goal["max"] - value] if "max" in goal else [])
            if name in goal_items:
                status = "met" if goal_items[name]["status"] == "pass" else f"failing: {goal_items[name]['text']}"
            elif margins:
                raise DatasheetError(f"report.json gives no status for goal {name}")
            else:
                status = "printed"
            goal_rows.append([name, self.limit_text(goal), fmt(value), f"{min(margins):+.3g}" if margins else "no limit",
                              status])

        lines = ["## Performance", "",
                 f"The rows are those of the specification (signoff/lna.limits.toml) and the project's own (signoff/lna.toml), "
                 f"each judged at every corner after trim by {SIGNOFF}, whose last run ended in SIGNOFF {verdict}. "
                 f"The margin is in the row's unit and positive where the row is met. \"Extracted\" rows ran on the "
                 f"extracted core and \"model\" rows on the Verilog-A model. Stretch rows gate nothing.", ""]
        lines += table(["Row", "Set by", "Limit", "Worst", "Where", "Margin", "Source", "Status"], rows)
        lines += ["The goals across corners come from the same run. s21_spread_db is the spread of S21 after trim "
                  "over the four corners and s21_spread_untrimmed_db the spread before trim, at the typical code.", ""]
        lines += table(["Goal", "Limit", "Value", "Margin", "Status"], goal_rows)
        if verdict == "OPEN":
            lines += ["The verdict is OPEN because all that fails stands in signoff/pending: the rows marked pending "
                      "above and the parts listed under What was not run.", ""]
        return lines + self.corner_table()

    def corner_table(self) -> list[str]:
        lines = ["### At each corner", "", f"Per-corner figures of the same run ({SIGNOFF}, extracted).", ""]
        rows = []
        for row in self.config["spec"]:
            found = {entry["where"]: entry for entry in self.row_values(row["name"])}
            if not all(corner in found for corner in CORNERS):
                continue
            unit = f" ({row['unit']})" if row.get("unit") else ""
            rows.append([row.get("about", row["name"]) + unit]
                        + [fmt(number(found[corner]["value"], f"values.csv {row['name']}")) for corner in CORNERS])
        untrimmed = [self.row_values(f"s21_untrimmed_{corner}") for corner in CORNERS]
        if not all(len(entries) == 1 for entries in untrimmed):
            raise DatasheetError("values.csv lacks S21 before trim at some corner")
        rows.append([f"S21 at 2.15 GHz before trim, typical code {self.code} (dB)"]
                    + [fmt(number(entries[0]["value"], "values.csv s21_untrimmed")) for entries in untrimmed])
        lines += table(["Figure"] + CORNERS, rows)
        samples = [(number(entry["value"], "values.csv trim_mismatch"), entry["where"])
                   for entry in self.row_values("trim_mismatch")]
        if not samples:
            raise DatasheetError("values.csv has no trim_mismatch samples")
        worst = max(samples)
        lines += [f"Over {len(samples)} mismatch samples at the four corners, the trimmed tone gain lies within "
                  f"{fmt(worst[0], 3)} dB of 13 dB (worst at {worst[1]}).", ""]
        return lines

    # CURVES

    def curves(self) -> list[str]:
        rows = recorded("curves.csv")
        values = figure_map(rows, "runs/curves.csv")
        netlist = netlist_of(rows, "runs/curves.csv")
        s21_row = {entry["where"]: entry for entry in self.row_values("s21")}
        apart = []
        for corner in CORNERS:
            curve = need(values, (corner, "s21_db_2150"), "runs/curves.csv")
            if corner not in s21_row:
                raise DatasheetError(f"values.csv has no s21 at {corner}")
            apart.append(abs(curve - number(s21_row[corner]["value"], "values.csv s21")))
        tester = figure_map(recorded("trim.csv"), "runs/trim.csv")
        differ = [f"{corner} on code {int(need(values, (corner, 'code'), 'runs/curves.csv'))} against the tester's "
                  f"{int(need(tester, (corner, 'code'), 'runs/trim.csv'))}" for corner in CORNERS
                  if values.get((corner, "code")) != tester.get((corner, "code"))]
        codes = (f" The small-signal search lands {', '.join(differ)}. A corner that sits near the middle of two "
                 f"codes can land on either, because the tone gain and small-signal S21 differ by a few hundredths "
                 f"of a dB." if differ else "")
        within = max(0.001, math.ceil(max(apart) * 1000) / 1000)
        lines = ["## Frequency response", "",
                 f"S21, S11 and the noise figure after trim come from the curves testbench (benches/curves.sp, "
                 f"{netlist}, {run_note('curves.csv', rows)}). It trims on small-signal S21 with the search of the "
                 f"sparam testbench, and its S21 at 2.15 GHz agrees with the sparam figures of the sign-off run within "
                 f"{within:.3f} dB at every corner.{codes}", ""]
        lines += image("sparam.png", f"S21 and S11 after trim from 1.5 to 3 GHz ({netlist}, make curves)")
        lines += image("noise.png", f"Noise figure after trim, 50 ohm source at 290 K ({netlist}, make curves)")
        p1db = {entry["where"]: number(entry["value"], "values.csv p1db") for entry in self.row_values("p1db")}
        if not p1db:
            raise DatasheetError("values.csv has no p1db")
        corner = min(p1db, key=p1db.get)
        lines += ["## Compression", "",
                  f"The input P1dB is lowest at {corner} ({fmt(p1db[corner])} dBm), because the cold parts trim to "
                  f"the lowest stack current. The p1db testbench steps the tone power eight times in 20 ns steps "
                  f"({SIGNOFF}, extracted).", ""]
        lines += image("compression.png", f"Gain against available input power at {corner} after trim "
                                          f"(extracted, signoff run signoff/lna.toml)")
        return lines

    # TRIM

    def trim(self) -> list[str]:
        sweep_rows = recorded("code_sweep.csv")
        sweep = figure_map(sweep_rows, "runs/code_sweep.csv")
        tester_rows = recorded("trim.csv")
        tester = figure_map(tester_rows, "runs/trim.csv")
        chosen = {corner: int(need(tester, (corner, "code"), "runs/trim.csv")) for corner in CORNERS}
        rows = []
        for code in range(16):
            cells = [str(code)]
            for prefix, unit_format in (("s21_code{:02d}", "{:.2f}"), ("idd_code{:02d}_ma", "{:.2f}")):
                for corner in CORNERS:
                    text = unit_format.format(need(sweep, (corner, prefix.format(code)), "runs/code_sweep.csv"))
                    cells.append(f"**{text}**" if chosen[corner] == code else text)
            rows.append(cells)
        lines = ["## Trim", "", TESTER, "", TRIM_CONDITIONS, "",
                 f"S21 at 2.15 GHz and the supply current at each code come from the sweep testbench "
                 f"(benches/sweep.sp, {netlist_of(sweep_rows, 'runs/code_sweep.csv')}, "
                 f"{run_note('code_sweep.csv', sweep_rows)}). The supply current is that of the VDD source at the "
                 f"operating point and includes the {engineering(self.iref, 'A')} of IREF. Bold figures are at the "
                 f"code that the tester chose.", ""]
        lines += table(["Code"] + [f"S21 {corner} (dB)" for corner in CORNERS]
                       + [f"IDD {corner} (mA)" for corner in CORNERS], rows)
        tester_table = []
        for corner in CORNERS:
            conditions = self.corners[corner]
            tester_table.append([corner, str(chosen[corner]),
                                 with_unit(need(tester, (corner, "gain_db"), "runs/trim.csv"), "dB"),
                                 with_unit(need(tester, (corner, "error_db"), "runs/trim.csv"), "dB", 3),
                                 f"{conditions['vdd']:g} V"])
        lines += [f"The tester lands each corner as follows ({netlist_of(tester_rows, 'runs/trim.csv')}, "
                  f"{run_note('trim.csv', tester_rows)}).", ""]
        lines += table(["Corner", "Code", "Tone gain", "Distance from 13 dB", "VDD"], tester_table)
        ends = [corner for corner in CORNERS if chosen[corner] in (0, 15)]
        for corner in ends:
            side = "top" if chosen[corner] == 15 else "bottom"
            part = "a part of less gain" if side == "top" else "a part of more gain"
            lines += [f"{corner} lands on the {side} code, so {part} than {corner} can end away from 13 dB "
                      f"with no code left.", ""]
        crossing_rows = [row for row in read_table(RUNS / "crossings.csv", ["bench", "corner", "figure", "value",
                                                                             "netlist", "command"])
                         if row["bench"] == "trim"]
        if not crossing_rows:
            raise DatasheetError("runs/crossings.csv has no trim runs")
        crossings = figure_map(crossing_rows, "runs/crossings.csv")
        names = sorted({corner for corner, _ in crossings})
        worst = max(names, key=lambda name: need(crossings, (name, "error_db"), "runs/crossings.csv"))
        lines += [f"At the crossings of the corner ranges ({', '.join(names)}; "
                  f"{netlist_of(crossing_rows, 'runs/crossings.csv')}, `make crossings`, runs/crossings.csv), the "
                  f"landing is worst at {worst}, on code {int(need(crossings, (worst, 'code'), 'runs/crossings.csv'))} "
                  f"with a tone gain of {fmt(crossings[(worst, 'gain_db')])} dB, "
                  f"{fmt(crossings[(worst, 'error_db')], 3)} dB from 13 dB. This is T1 in doc/design_review.rst.", ""]
        lines += image("trim_sweep.png", "S21 at 2.15 GHz and supply current against trim code (extracted, make sweep)")
        return lines

    # POWER-UP

    def power_up(self) -> list[str]:
        rows = recorded("power_up.csv")
        values = figure_map(rows, "runs/power_up.csv")
        netlist = netlist_of(rows, "runs/power_up.csv")
        table_rows, ramp_settle, ramp_vb1, drift = [], [], [], []
        for corner in CORNERS:
            cells = [corner]
            for kind, unit in (("settle", "us"), ("vb1_max", "v")):
                for code in ("00", "15"):
                    slow = need(values, (corner, f"{kind}_code{code}_ramp1000ns_{unit}"), "runs/power_up.csv")
                    fast = need(values, (corner, f"{kind}_code{code}_ramp10ns_{unit}"), "runs/power_up.csv")
                    (ramp_settle if kind == "settle" else ramp_vb1).append(abs(slow - fast))
                    cells.append(f"{slow:.2f} {'us' if unit == 'us' else 'V'}")
            for code in ("00", "15"):
                for ramp in ("1000", "10"):
                    drift.append(abs(need(values, (corner, f"late_drift_code{code}_ramp{ramp}ns_pct"), "runs/power_up.csv")))
            table_rows.append(cells)
        settle = [need(values, (corner, f"settle_code{code}_ramp{ramp}ns_us"), "runs/power_up.csv")
                  for corner in CORNERS for code in ("00", "15") for ramp in ("1000", "10")]
        vb1 = [need(values, (corner, f"vb1_max_code{code}_ramp{ramp}ns_v"), "runs/power_up.csv")
               for corner in CORNERS for code in ("00", "15") for ramp in ("1000", "10")]
        wait = math.ceil(max(settle) / 0.5) * 0.5

        settle_rows = recorded("settle.csv")
        settle_values = figure_map(settle_rows, "runs/settle.csv")
        step = [(value, corner) for (corner, name), value in settle_values.items() if name == "settle_ns"]
        if not step:
            raise DatasheetError("runs/settle.csv has no settle_ns")
        step_worst = max(step)
        step_netlist = netlist_of(settle_rows, "runs/settle.csv")
        earlier = " of the cut before the drawn core" if step_netlist == "schematic" and "settle.csv" in EARLIER_CUT else ""
        step_wait = math.ceil(step_worst[0] / 500) * 0.5

        lines = ["## Power-up and code changes", "",
                 f"The power_up testbench ramps VDD in 1 us or in 10 ns and brings IREF up in 10 ns, 200 ns after VDD "
                 f"has reached its level ({netlist}, {run_note('power_up.csv', rows)}). Settled is the time from the end "
                 f"of the VDD ramp until the stack current stays within 1 % of its final value. The table gives the "
                 f"1 us ramp. The 10 ns ramp agrees within {max(ramp_settle) * 1e3:.0f} ns and "
                 f"{max(ramp_vb1) * 1e3:.0f} mV, and the stack current moves by at most {max(drift):.2f} % "
                 f"between 6.5 and 8 us.", ""]
        lines += table(["Corner", "Settled, code 0", "Settled, code 15", "Largest VB1, code 0", "Largest VB1, code 15"],
                       table_rows)
        lines += [f"VB1 overshoots on the way up, because XMpo pulls it toward VDD until VB2 is up and the "
                  f"replica's cascode conducts. The start-up clamp XMclamp (an NMOS diode from VB1 to VB2) holds it "
                  f"to {max(vb1):.2f} V at most. It is off in operation.", "",
                  f"A tester must wait {wait:g} us after power-up before it trims. After a code step from 0 to 15 the "
                  f"tone gain settles within 0.1 dB in {fmt(step_worst[0], 3)} ns at {step_worst[1]} "
                  f"({step_netlist}{earlier}, {run_note('settle.csv', settle_rows)}). "
                  + (DRAWN_SETTLE if earlier else
                     f"The tester waits {step_wait:g} us after each code change before it reads."), ""]
        return lines

    # MODEL

    def model(self) -> list[str]:
        fit_rows = recorded("model_fit.csv")
        fit = figure_map(fit_rows, "runs/model_fit.csv")
        netlist = netlist_of(fit_rows, "runs/model_fit.csv")
        wide_rows = recorded("model_wide.csv")
        wide = figure_map(wide_rows, "runs/model_wide.csv")
        wide_netlist = netlist_of(wide_rows, "runs/model_wide.csv")

        def block(values, names, path, source_of):
            out = []
            for entry in names:
                name, label, unit = entry[:3]
                out.append([label, unit, source_of(entry)] +
                           [fmt(need(values, (corner, name), path)) for corner in CORNERS])
            return out

        for corner in CORNERS:
            if need(fit, (corner, "code"), "runs/model_fit.csv") != need(wide, (corner, "code"), "runs/model_wide.csv"):
                raise DatasheetError(f"runs/model_fit.csv and runs/model_wide.csv trim {corner} to different codes")
        head = ["Figure", "Unit", "Source"] + CORNERS
        lines = ["## Model", "",
                 "model/lna.va is a two-port Verilog-A model of the macro between RFIN, LS and RFOUT. It holds the "
                 "series input network of the Zin equation, a transconductance into a parallel tank with a signed "
                 "cubic, the output network, and white input noise sources with their correlation. The model "
                 "testbench fits it at each corner to the transistors at the trimmed code: S-parameters from 2.05 "
                 "to 2.25 GHz, noise at 2.15 GHz from five source impedances at the RFIN pad, and a two-tone "
                 f"transient of -30 dBm a tone at 2.15 and 2.155 GHz ({run_note('model_fit.csv', fit_rows)}). "
                 "It has no behaviour at MIX, IREF or the TRIM pins, which model/lna.sp only loads to VSS, and it "
                 "holds one corner at its trimmed code: there is one parameter set a corner.", "",
                 f"Noise parameters at 2.15 GHz at the RFIN pad, with the board inductor Lg taken out ({netlist} "
                 f"core, {run_note('model_fit.csv', fit_rows)}):", ""]
        lines += table(head, block(fit, MODEL_NOISE, "runs/model_fit.csv", lambda entry: netlist))
        lines += ["The kit's MOS models have no induced gate noise, so NFmin is optimistic.", "",
                  f"The model against the transistors at the fitted points ({netlist} core and model, "
                  f"{run_note('model_fit.csv', fit_rows)}):", ""]
        lines += table(head, block(fit, MODEL_FIT, "runs/model_fit.csv",
                                   lambda entry: netlist if entry[3] else "model"))
        lines += ["The fitted parameters (model, same run):", ""]
        lines += table(["Parameter", "Unit", "Source"] + CORNERS,
                       block(fit, MODEL_PARAMS, "runs/model_fit.csv", lambda entry: "model"))
        lines += ["The input network's split between Rg and gm1 is loosely held by the S-parameters, so those two "
                  "move from corner to corner while S11 and S21 stay fitted.", "",
                  f"How far the model holds. The same fit, then S-parameters from 0.1 to 20 GHz, NF from 1.5 to "
                  f"3 GHz and two tones from -40 to -20 dBm, each through the model and the transistors "
                  f"({wide_netlist} core and model, {run_note('model_wide.csv', wide_rows)}). A band reaching an "
                  f"end of its sweep held to that end:", ""]
        lines += table(head, block(wide, MODEL_WIDE, "runs/model_wide.csv",
                                   lambda entry: f"model against {wide_netlist}"))
        iip3 = []
        for power in TONE_POWERS:
            tag = f"m{-power}"
            for source, label in (("transistor", wide_netlist), ("model", "model")):
                iip3.append([f"{power} dBm", label] + [fmt(need(wide, (corner, f"iip3_{source}_dbm_{tag}"),
                                                                    "runs/model_wide.csv")) for corner in CORNERS])
        lines += ["Input IP3 (dBm) read at each tone power, same run:", ""]
        lines += table(["Tone power", "Source"] + CORNERS, iip3)
        lines += image("im3.png", f"Fundamental and IM3 at the output against tone power, model and {wide_netlist} "
                                  f"transistors ({run_note('model_wide.csv', wide_rows)})")
        return lines

    # NOT RUN

    def not_run(self) -> list[str]:
        lines = ["## What was not run", ""]
        for item in self.report["checks"].get("spec", {}).get("items", []):
            if item.get("pending"):
                lines.append(f"- Row {item['name']}: {item['pending']}.")
        pending = Path("signoff/pending")
        for line in read_text(pending).splitlines():
            key, _, reason = line.strip().partition(" ")
            if key and ":" not in key:
                reason = reason.strip()
                lines.append(f"- {reason[:1].upper()}{reason[1:]} ({key} in signoff/pending).")
        schematic, earlier = [], []
        for path in sorted(RUNS.glob("*.csv")):
            header = read_text(path).splitlines()[0].split(",")
            if "netlist" not in header:
                continue
            rows = read_table(path, ["netlist"])
            if "schematic" in {row["netlist"] for row in rows}:
                (earlier if path.name in EARLIER_CUT else schematic).append(f"runs/{path.name}")
        if earlier or schematic:
            text = "- On the extracted core, the recorded runs "
            parts = []
            if earlier:
                parts.append(f"{', '.join(earlier)}, which come{'s' * (len(earlier) == 1)} from the schematic of the "
                             f"cut before the drawn core (a fixed leg of 11 units)")
            if schematic:
                parts.append(f"{', '.join(schematic)}, which come{'s' * (len(schematic) == 1)} from the schematic of "
                             f"the final circuit, because the extracted netlist renames the devices that "
                             f"{'it probes' if len(schematic) == 1 else 'they probe'}")
            lines.append(text + " and ".join(parts) + ". Their netlist column says so.")
        lines += [f"- {item}" for item in NOT_RUN]
        lines.append(f"- Any supply above {max(self.vdd):g} V or temperature outside {min(self.temp):g} to "
                     f"{max(self.temp):g} C.")
        return lines + [""]

    def layout(self) -> list[str]:
        return ["## Layout", "",
                "The drawn core is made by layout/lna_core.tcl in Magic from the kit's device generators. It passes "
                "DRC, LVS and its own row in `signoff run signoff/lna_core.toml`.", ""] + image(
            "layout.png", "The drawn core lna_core (build/layout/lna_core.gds, make layout_plot)")

    def write(self) -> str:
        lines = [
            "Generated by `make datasheet` (quotabias/datasheet.py) from the last `signoff run signoff/lna.toml` and "
            "the recorded runs under runs/. Change the generator, not this file.",
            "",
            "# quotabias-lna datasheet",
            "",
            DESIGN + (" " + FOUR_CORNER_CUT if "ss_hot_caplow" not in self.run_corners else ""),
            "",
            SOURCES,
            "",
        ]
        for section in (self.ports, self.parts, self.ratings, self.performance, self.curves, self.trim,
                        self.power_up, self.model, self.layout, self.not_run):
            lines += section()
        return "\n".join(lines).rstrip() + "\n"


def main() -> int:
    try:
        text = Sheet().write()
    except DatasheetError as failure:
        print(f"datasheet: {failure}", file=sys.stderr)
        return 1
    except KeyError as failure:
        print(f"datasheet: a needed key is missing: {failure}", file=sys.stderr)
        return 1
    OUT.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
