"""Y-parameter files."""

import math

# One two-port (one core at one corner) a file, Y in S, port 1 the base and port 2 the
# collector against the emitter-return ground:
#     # algem-y 1
#     # core = core1
#     # corner = tt
#     # nx = 4
#     # ic_a = 0.004
#     # vce_v = 1.194
#     # temp_c = 27
#     # (more "# key = value" lines may follow; they are kept as text)
#     # columns: freq_hz re_y11 im_y11 re_y12 im_y12 re_y21 im_y21 re_y22 im_y22
#     1.25e+11  ...  (nine numbers a row, frequencies rising)
# The parser refuses anything else with a YFileError naming the file, the line and the fault.
from pathlib import Path

import numpy as np

MAGIC = "# algem-y 1"
COLUMNS = ("freq_hz re_y11 im_y11 re_y12 im_y12 re_y21 im_y21 re_y22 im_y22")
REQUIRED = {"core": str, "corner": str, "nx": int, "ic_a": float, "vce_v": float,
            "temp_c": float}


class YFileError(Exception):
    """A Y-parameter file that is missing, garbled or lacks a field."""


class YSet:
    """One two-port: meta (dict), f (n,), y (n, 2, 2) complex; source path."""

    def __init__(self, meta, f, y, path=None):
        self.meta, self.f, self.y, self.path = meta, f, y, path

    def at(self, freqs):
        """Y at the given frequencies, which must be among the file's rows (within 1 kHz)."""
        idx = []
        for fq in np.atleast_1d(freqs):
            hit = np.nonzero(np.abs(self.f - fq) < 1e3)[0]
            if hit.size == 0:
                raise YFileError(f"{self.path}: no row at {fq / 1e9:g} GHz, which the design "
                                 "needs")
            idx.append(hit[0])
        return self.y[idx]


def write_yfile(path, meta, f, y):
    """Write one two-port; meta must hold the REQUIRED keys (more are written as text)."""
    for key in REQUIRED:
        if key not in meta:
            raise YFileError(f"{path}: cannot write without the field '{key}'")
    lines = [MAGIC]
    for key in list(REQUIRED) + sorted(k for k in meta if k not in REQUIRED):
        val = str(meta[key])
        if "\n" in val or "=" in key:
            raise YFileError(f"{path}: field '{key}' cannot be written on one line")
        lines.append(f"# {key} = {val}")
    lines.append("# columns: " + COLUMNS)
    y = np.asarray(y, dtype=complex)
    for fq, m in zip(np.asarray(f, dtype=float), y):
        vals = [fq, m[0, 0].real, m[0, 0].imag, m[0, 1].real, m[0, 1].imag,
                m[1, 0].real, m[1, 0].imag, m[1, 1].real, m[1, 1].imag]
        lines.append(" ".join(f"{v:.10e}" for v in vals))
    Path(path).write_text("\n".join(lines) + "\n")


def read_yfile(path):
    """Parse one file; raise YFileError on a missing file, a missing or bad field, a row that
    is not nine finite numbers, frequencies not rising, or no rows at all."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as exc:
        raise YFileError(f"{path}: cannot read the Y-parameter file ({exc.strerror})") from None
    lines = text.splitlines()
    if not lines or lines[0].strip() != MAGIC:
        raise YFileError(f"{path} line 1: not a Y-parameter file (expected '{MAGIC}')")
    meta, rows, columns_seen = {}, [], False
    for no, raw in enumerate(lines[1:], start=2):
        line = raw.strip()
        if not line:
            continue
        if line.startswith("#"):
            body = line[1:].strip()
            if body.startswith("columns:"):
                if body[len("columns:"):].split() != COLUMNS.split():
                    raise YFileError(f"{path} line {no}: columns must be '{COLUMNS}'")
                columns_seen = True
                continue
            if rows:
                raise YFileError(f"{path} line {no}: header line after the data")
            key, eq, val = body.partition("=")
            if not eq or not key.strip() or not val.strip():
                raise YFileError(f"{path} line {no}: header line is not '# key = value'")
            meta[key.strip()] = val.strip()
            continue
        if not columns_seen:
            raise YFileError(f"{path} line {no}: data before the '# columns:' line")
        parts = line.split()
        if len(parts) != 9:
            raise YFileError(f"{path} line {no}: expected 9 numbers, got {len(parts)}")
        try:
            vals = [float(p) for p in parts]
        except ValueError:
            raise YFileError(f"{path} line {no}: not a number in '{line}'") from None
        if not all(math.isfinite(v) for v in vals):
            raise YFileError(f"{path} line {no}: value is not finite in '{line}'")
        rows.append(vals)
    for key, kind in REQUIRED.items():
        if key not in meta:
            raise YFileError(f"{path}: missing field '{key}'")
        try:
            meta[key] = kind(meta[key])
        except ValueError:
            raise YFileError(f"{path}: field '{key}' = '{meta[key]}' is not a "
                             f"{kind.__name__}") from None
    if not rows:
        raise YFileError(f"{path}: no data rows")
    a = np.array(rows)
    f = a[:, 0]
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise YFileError(f"{path}: frequencies must be positive and rising")
    y = np.empty((len(f), 2, 2), dtype=complex)
    y[:, 0, 0] = a[:, 1] + 1j * a[:, 2]
    y[:, 0, 1] = a[:, 3] + 1j * a[:, 4]
    y[:, 1, 0] = a[:, 5] + 1j * a[:, 6]
    y[:, 1, 1] = a[:, 7] + 1j * a[:, 8]
    return YSet(meta, f, y, path)
