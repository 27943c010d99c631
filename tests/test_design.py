import re
import tomllib
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
BLOCKS = ["lna_gain.sp", "lna_follower.sp", "lna_bias.sp", "lna_esd.sp", "lna_core.sp"]
OWN = {"lna_gain", "lna_follower", "lna_bias", "lna_esd", "lna_core", "lna", "coil"}
MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\w+")
CORNERS = {"tt", "ss_hot", "ss_cold", "ff_cold", "ss_hot_caplow"}


def lines(path):
    """Netlist lines with continuations joined and comments dropped."""
    joined = []
    for raw in path.read_text().splitlines():
        text = raw.split(";")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+") and joined:
            joined[-1] += " " + text[1:]
        else:
            joined.append(text)
    return joined


def config():
    return tomllib.loads((REPO / "signoff/lna.toml").read_text())


def test_configuration_includes_the_lock_with_its_corners():
    assert config()["include"] == "signoff/lna.limits.toml"
    limits = tomllib.loads((REPO / "signoff/lna.limits.toml").read_text())
    assert {corner["name"] for corner in limits["corner"]} == CORNERS


def test_every_bench_takes_its_corner_from_signoff():
    # A deck that loads its own models, temperature or supply would run one corner four times.
    for bench in config()["bench"]:
        if "deck" not in bench:
            continue
        text = (REPO / bench["deck"]).read_text().lower()
        for forbidden in (".lib", ".temp", "temp=", "sky130.lib.spice", "libs.tech"):
            assert forbidden not in text, f"{bench['deck']} holds {forbidden}"
    fixture = (REPO / "benches/fixture.sp").read_text()
    assert re.search(r"^Vsupply supply 0 \{vdd\}$", fixture, re.M)


def test_listed_cell_files_are_the_blocks():
    schematic = config()["library"]["schematic"]
    assert sorted(Path(name).name for name in schematic) == sorted(BLOCKS)


@pytest.mark.parametrize("block", BLOCKS)
def test_blocks_are_kit_transistors_resistors_and_capacitors(block):
    estimates = False
    for line in (REPO / "circuit" / block).read_text().splitlines():
        if line.startswith("*"):
            estimates = "ESTIMATE" in line
            continue
        text = line.split(";")[0].strip()
        if not text or text.startswith("."):
            continue
        kind = text[0].upper()
        if kind == "C":
            assert estimates, f"{block}: ideal capacitor outside the wire-load estimates: {text}"
            continue
        assert kind == "X", f"{block}: {text} is not a kit device or a block"
        words = text.split()
        models = [word for word in words[1:] if word.startswith("sky130_fd_pr__") or word in OWN]
        assert len(models) == 1, f"{block}: {words[0]} is neither a kit device nor a block"
        if models[0] in OWN:
            assert not any(word.startswith(("m=", "mult=")) for word in words), f"{block}: m= on {models[0]}"


@pytest.mark.parametrize("block", BLOCKS)
def test_every_mosfet_has_junction_areas(block):
    for text in lines(REPO / "circuit" / block):
        if MOSFET.search(text):
            params = dict(word.split("=", 1) for word in text.split() if "=" in word)
            for name in ("ad", "as", "pd", "ps"):
                assert float(params.get(name, 0)) > 0, f"{block}: {text.split()[0]} has no {name}"


def test_every_device_has_its_reason():
    for block in BLOCKS + ["lna.sp"]:
        for raw in (REPO / "circuit" / block).read_text().splitlines():
            if raw.startswith("X") and raw.split()[-1] not in OWN:
                assert ";" in raw and raw.split(";", 1)[1].strip(), f"{block}: {raw.split()[0]} has no reason"


def test_tester_deck_reads_the_signoff_netlist():
    from quotabias.tester import DECK

    assert ".include {header}" in DECK and ".include {netlist}" in DECK
