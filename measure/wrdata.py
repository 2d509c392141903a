"""Reader and writer of the text that ngspice's ``wrdata FILE vec1 vec2 ...`` writes.

The format, as ngspice 45 writes it (found by running it):

* one line per point; every number is printed as C's ``% .8e`` followed by
  one space, so a line starts with a space (or a minus sign) and ends in
  " \\n". ``set numdgt=N`` prints N digits after the point instead of 8.
* for every vector, its scale (time, frequency) and then its value: one
  column for a real vector, two (real, imaginary) for a complex one. The
  scale is repeated before each vector: ``wrdata f a b`` of an AC plot
  writes the columns ``freq re(a) im(a) freq re(b) im(b)``. The scale is
  always one real column, even in an AC plot.
* ``set wr_singlescale`` writes the scale once, in the first column:
  ``freq re(a) im(a) re(b) im(b)``.
* ``set wr_vecnames`` adds one header line of names, each left-justified in
  the width of a number; a complex vector's name stands over both of its
  columns (`` frequency  v(out)  v(out)``).
* nothing else: no blank lines, no comments. The file name is used as given.

Without the header, the columns alone cannot tell three real vectors from
two complex ones, so the caller says how many vectors it expects and
whether they are complex; the two layouts (scale per vector, or single
scale) then differ in their column count and both are accepted.
"""

from typing import NamedTuple

import numpy as np

from . import MeasureError, locate


class Wrdata(NamedTuple):
    scale: np.ndarray    # time or frequency, strictly increasing
    values: list         # one array per vector, complex if asked for
    names: list          # vector names from the header, or None


def read(path, vectors=1, complex=False):
    """Read a wrdata file holding VECTORS vectors, real or COMPLEX.

    Raises MeasureError on a missing, empty, non-text, truncated or ragged
    file, a field that is not a finite number, a column count that fits
    neither layout, scale columns that differ, or a scale that is not
    strictly increasing.
    """
    path = locate(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as err:
        raise MeasureError(f"{path}: cannot read as text: {err}") from None
    if not text.strip():
        raise MeasureError(f"{path}: empty file")
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: last line has no line end: file truncated?")
    rows = [line.split() for line in text.splitlines()]
    first_line = 1
    names = None
    if rows[0] and not any(_is_number(f) for f in rows[0]):
        names, rows, first_line = rows[0], rows[1:], 2
    if not rows:
        raise MeasureError(f"{path}: header but no data")
    ncol = len(rows[0])
    for i, row in enumerate(rows):
        if len(row) != ncol:
            where = "last line" if i == len(rows) - 1 else f"line {i + first_line}"
            raise MeasureError(
                f"{path}: {where} has {len(row)} fields, the first data line "
                f"{ncol}: file truncated or not wrdata output")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        data = None
    if data is None or not np.all(np.isfinite(data)):
        for i, row in enumerate(rows):
            for field in row:
                if not _is_number(field) or not np.isfinite(float(field)):
                    raise MeasureError(f"{path}: line {i + first_line}: "
                                       f"'{field}' is not a finite number")
    if len(data) < 2:
        raise MeasureError(f"{path}: only {len(data)} data line(s)")

    width = 2 if complex else 1
    kind = "complex" if complex else "real"
    if ncol == vectors * (1 + width):
        scale_cols = list(range(0, ncol, 1 + width))
    elif ncol == 1 + vectors * width:
        scale_cols = [0]
    else:
        need = (f"{1 + width}" if vectors == 1 else
                f"{vectors * (1 + width)} (scale before each) or "
                f"{1 + vectors * width} (wr_singlescale)")
        raise MeasureError(f"{path}: {ncol} columns; {vectors} {kind} "
                           f"vector(s) need {need}")
    scale = data[:, 0]
    if len(scale_cols) == 1 and not complex and ncol > 2 and ncol % 2 == 0 and all(
            np.array_equal(data[:, c], scale) for c in range(2, ncol, 2)):
        # the layout of ncol/2 real vectors with a scale before each, which
        # also fits ncol - 1 single-scale vectors: the caller asked for too many
        raise MeasureError(f"{path}: every other column repeats the scale: the file "
                           f"holds {ncol // 2} vectors with a scale before each, "
                           f"not the {vectors} asked for")
    for c in scale_cols[1:]:
        if not np.array_equal(data[:, c], scale):
            raise MeasureError(f"{path}: scale column {c + 1} differs from column 1 "
                               f"(vectors of different plots?)")
    bad = np.nonzero(np.diff(scale) <= 0)[0]
    if bad.size:
        raise MeasureError(f"{path}: line {bad[0] + 1 + first_line}: scale does not "
                           f"increase (appended runs, or not a sweep?)")
    value_cols = [c for c in range(ncol) if c not in scale_cols]
    if complex:
        values = [data[:, c] + 1j * data[:, c + 1] for c in value_cols[::2]]
    else:
        values = [data[:, c] for c in value_cols]
    if names is not None:
        if len(names) != ncol:
            raise MeasureError(f"{path}: header has {len(names)} names "
                               f"for {ncol} columns")
        if complex and any(names[c] != names[c + 1] for c in value_cols[::2]):
            raise MeasureError(f"{path}: header does not name complex vectors "
                               f"(real and imaginary columns differ in name)")
        names = [names[c] for c in value_cols[::width]]
    return Wrdata(scale, values, names)


def read_signals(path, signals=1, pair=False, complex=False):
    """Read SIGNALS signals from a wrdata file: (scale, [signal, ...]).

    Each signal is one vector in the file, in order; with PAIR it is two
    vectors, p then n, and the signal is their difference p - n (a
    differential node pair written as ``wrdata FILE v(outp) v(outn)``).
    Without PAIR a differential signal is written as one vector,
    ``wrdata FILE v(outp,outn)`` or ``v(outp)-v(outn)``.
    """
    data = read(path, vectors=signals * (2 if pair else 1), complex=complex)
    v = data.values
    if pair:
        v = [v[i] - v[i + 1] for i in range(0, len(v), 2)]
    return data.scale, v


def write(path, scale, values, single_scale=False, names=None, digits=8):
    """Write SCALE and the VALUES arrays as ``wrdata`` would.

    SINGLE_SCALE is ``set wr_singlescale``, NAMES (scale name first, then one
    per vector) is ``set wr_vecnames``, DIGITS is ``set numdgt``.
    """
    scale = np.asarray(scale, dtype=float)
    head, cols = [], []
    for i, v in enumerate(values):
        v = np.asarray(v)
        if i == 0 or not single_scale:
            cols.append(scale)
            head.append(names[0] if names else "")
        parts = [v.real, v.imag] if np.iscomplexobj(v) else [v]
        cols += [np.asarray(p, dtype=float) for p in parts]
        head += [names[i + 1] if names else ""] * len(parts)
    lines = []
    if names:
        lines.append(" " + " ".join(n.ljust(digits + 7) for n in head) + "\n")
    for row in zip(*cols):
        lines.append("".join(f"{x: .{digits}e} " for x in row) + "\n")
    with open(path, "w", encoding="utf-8") as f:
        f.writelines(lines)


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True
