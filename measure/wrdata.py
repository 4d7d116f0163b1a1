"""Reader for ngspice `wrdata` files written after `set wr_vecnames` and `set wr_singlescale`.

The format: a header line of whitespace-separated vector names, the first being the scale (`time`
or `frequency` for a sweep), then one row of numbers per point. Complex vectors are not used (real
and imaginary parts come as separate named columns). Columns are found by name.
"""
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A figure that cannot be made; the message is the one-line reason."""


def read(path, names, axis="time", rows=None):
    """Return {name: column} for `axis` and every name in `names`, from the wrdata file at `path`.

    axis: the name the first column must carry; its values must be strictly increasing.
          None: no scale is checked (an operating-point record).
    rows: the exact number of rows required; None: at least two.
    Fails on a missing or empty file, a missing or repeated column, a short or ragged row, a
    non-numeric token, NaN or inf anywhere, too few rows, and a non-increasing axis.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise MeasureError(f"{path.name}: cannot read ({err.strerror})") from None
    lines = [(n, line.split()) for n, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path.name}: empty file")
    header = lines[0][1]
    body = lines[1:]
    for n, fields in body:
        if len(fields) != len(header):
            raise MeasureError(f"{path.name}: line {n} has {len(fields)} fields, the header {len(header)}")
    need = rows if rows is not None else 2
    if len(body) < need or (rows is not None and len(body) != rows):
        want = f"{rows}" if rows is not None else "at least 2"
        raise MeasureError(f"{path.name}: {len(body)} rows, {want} needed")
    try:
        data = np.array([fields for _, fields in body], dtype=float)
    except ValueError:
        for n, fields in body:
            for token in fields:
                try:
                    float(token)
                except ValueError:
                    raise MeasureError(f"{path.name}: line {n}: non-numeric token {token!r}") from None
        raise
    bad = np.argwhere(~np.isfinite(data))
    if len(bad):
        r, c = bad[0]
        raise MeasureError(f"{path.name}: line {body[r][0]}: {header[c]} is {data[r, c]}")
    wanted = ([axis] if axis else []) + [name for name in names if name != axis]
    if axis and header[0] != axis:
        raise MeasureError(f"{path.name}: first column is {header[0]!r}, not {axis!r}")
    out = {}
    for name in wanted:
        count = header.count(name)
        if count != 1:
            what = "missing" if count == 0 else f"appears {count} times"
            raise MeasureError(f"{path.name}: column {name!r} {what}")
        out[name] = data[:, header.index(name)]
    if axis:
        step = np.diff(out[axis])
        if np.any(step <= 0):
            n = body[int(np.argmax(step <= 0)) + 1][0]
            raise MeasureError(f"{path.name}: line {n}: {axis} does not increase")
    return out
