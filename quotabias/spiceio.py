import os
import re
from typing import Sequence

import numpy as np


_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
_NOT_FINITE = re.compile(r"[-+]?(?:nan|inf|infinity)", re.IGNORECASE)


class MeasureError(ValueError):
    pass


# SPICE TEXT

_SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text: str) -> float:
    """A SPICE number with its scale suffix; letters after the suffix (a unit) are ignored."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not found:
        raise MeasureError(f"unreadable SPICE number {text!r}")
    return float(found.group(1)) * _SPICE_SCALE.get(found.group(2) or "", 1.0)


def spice_params(text: str) -> dict[str, str]:
    """name = value of every .param line, comments after ; dropped; a later line wins."""
    params = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            params |= dict(re.findall(r"(\w+)\s*=\s*([^\s{}]+)", line.split(";")[0]))
    return params


class WrdataError(MeasureError):
    pass


def _columns_of(header: list[str], name: str, path: str) -> list[int]:
    wanted = name.lower()
    cols = [i for i, h in enumerate(header) if i > 0 and h.lower() == wanted]
    if not cols:
        raise WrdataError(f"{path}: no vector named {name!r} (header has {header[1:]})")
    if len(cols) == 1:
        return cols
    if len(cols) == 2 and cols[1] == cols[0] + 1:
        return cols
    raise WrdataError(
        f"{path}: vector {name!r} appears in columns {cols}; a complex vector is two adjacent columns"
    )


def read_wrdata(
    path: str | os.PathLike, names: Sequence[str], scale_name: str | None = None
) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns the scale (first column) and a dict from each requested name to its
    vector, complex where the name heads two adjacent columns (real, imaginary).
    Vectors are found by name, case-insensitively, so column order is free.
    """
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise WrdataError(f"{path}: no such file")
    with open(path, "r", encoding="ascii", errors="replace") as fh:
        lines = [(n, ln.split()) for n, ln in enumerate(fh.read().splitlines(), start=1)]
    lines = [(n, ln) for n, ln in lines if ln]
    if not lines:
        raise WrdataError(f"{path}: empty file")
    header, rows = lines[0][1], lines[1:]
    try:
        float(header[0])
    except ValueError:
        pass
    else:
        raise WrdataError(f"{path}: first line is numbers, not names (was wr_vecnames set?)")
    if len(header) < 2:
        raise WrdataError(f"{path}: header names a scale and no vector")
    scale_col_name = header[0].lower()
    if scale_name is not None and scale_col_name != scale_name.lower():
        raise WrdataError(f"{path}: scale is {header[0]!r}, expected {scale_name!r}")
    if any(h.lower() == scale_col_name for h in header[1:]):
        raise WrdataError(f"{path}: scale {header[0]!r} repeats in the header (was wr_singlescale set?)")
    if not rows:
        raise WrdataError(f"{path}: no data rows")

    data = np.empty((len(rows), len(header)))
    for k, (line_no, row) in enumerate(rows):
        if len(row) != len(header):
            raise WrdataError(
                f"{path}: line {line_no} has {len(row)} fields, the header has {len(header)}"
            )
        for j, field in enumerate(row):
            if _NOT_FINITE.fullmatch(field):
                raise WrdataError(f"{path}: line {line_no} field {j + 1} is not finite: {field!r}")
            if not _NUMBER.fullmatch(field):
                raise WrdataError(f"{path}: line {line_no} field {j + 1} is not a number: {field!r}")
            data[k, j] = float(field)
    if not np.all(np.isfinite(data)):
        raise WrdataError(f"{path}: a number is not finite (overflow)")

    scale = data[:, 0].copy()
    if scale.size > 1 and not np.all(np.diff(scale) > 0):
        bad = int(np.argmax(np.diff(scale) <= 0))
        raise WrdataError(
            f"{path}: scale {header[0]!r} is not strictly increasing at line {rows[bad + 1][0]}"
        )

    vectors: dict[str, np.ndarray] = {}
    for name in names:
        cols = _columns_of(header, name, path)
        if len(cols) == 2:
            vectors[name] = data[:, cols[0]] + 1j * data[:, cols[1]]
        else:
            vectors[name] = data[:, cols[0]].copy()
    return scale, vectors
