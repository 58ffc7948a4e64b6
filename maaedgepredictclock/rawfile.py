# ==============================================================================================================
# rawfile: the reader of ngspice raw files (binary and ascii): read_raw, read_raw_plots
# ==============================================================================================================
"""ngspice raw files as numpy arrays. The format and its units are in the README's section 5.1."""

from __future__ import annotations

from pathlib import Path

import numpy as np

__all__ = ["read_raw", "read_raw_plots"]


# ------------------------------------------------------------------------------------------- header

_HEADER_KEYS = ("title", "date", "plotname", "flags", "no. variables", "no. points",
                "variables", "command", "option", "dimensions", "binary", "values")


def _err(path: Path, what: str) -> ValueError:
    return ValueError(f"{path}: {what}")


def _read_line(buf: bytes, pos: int) -> tuple[str, int]:
    """One line of the header from byte ``pos``; returns (text without newline, next pos)."""
    end = buf.find(b"\n", pos)
    if end < 0:
        end = len(buf)
        nxt = end
    else:
        nxt = end + 1
    try:
        text = buf[pos:end].decode("ascii").rstrip("\r")
    except UnicodeDecodeError as exc:
        raise ValueError(f"non-ascii bytes in the header at byte {pos}") from exc
    return text, nxt


def _starts_header(buf: bytes, pos: int) -> bool:
    """True if the bytes at ``pos`` begin a plot header (``Title:`` or another header key)."""
    head = buf[pos:pos + 16].lower()
    return any(head.startswith(k.encode() + b":") for k in _HEADER_KEYS)


def _parse_header(buf: bytes, pos: int, path: Path) -> tuple[dict, int]:
    """Header of one plot from ``pos`` up to and including its Binary:/Values: line."""
    meta: dict = {"variables": []}
    nvars = None
    while True:
        if pos >= len(buf):
            raise _err(path, "truncated header: no 'Binary:' or 'Values:' line")
        try:
            line, pos = _read_line(buf, pos)
        except ValueError as exc:
            raise _err(path, f"garbled header ({exc})") from None
        if not line.strip():
            continue
        key, sep, value = line.partition(":")
        key = key.strip().lower()
        value = value.strip()
        if not sep or key not in _HEADER_KEYS:
            raise _err(path, f"garbled header line {line[:60]!r}")
        if key in ("title", "date", "plotname", "flags", "command", "option", "dimensions"):
            meta[key] = value
        elif key == "no. variables":
            try:
                nvars = int(value)
            except ValueError:
                raise _err(path, f"'No. Variables' is not an integer: {value!r}") from None
            if nvars < 1:
                raise _err(path, f"'No. Variables' is {nvars}, must be at least 1")
            meta["nvars"] = nvars
        elif key == "no. points":
            try:
                npts = int(value)
            except ValueError:
                raise _err(path, f"'No. Points' is not an integer: {value!r}") from None
            if npts < 1:
                raise _err(path, f"'No. Points' is {npts}: the plot has no data")
            meta["npoints"] = npts
        elif key == "variables":
            if nvars is None:
                raise _err(path, "'Variables:' comes before 'No. Variables'")
            for k in range(nvars):
                if pos >= len(buf):
                    raise _err(path, f"truncated variable list: {k} of {nvars} variables")
                vline, pos = _read_line(buf, pos)
                fields = vline.split()
                if len(fields) < 3 or fields[0] != str(k):
                    raise _err(path, f"garbled variable line {k}: {vline[:60]!r}")
                meta["variables"].append((fields[1].lower(), fields[2].lower()))
        else:  # binary / values: the data follow
            meta["format"] = key
            break
    for need in ("nvars", "npoints", "flags"):
        if need not in meta:
            raise _err(path, f"header has no '{need}' entry")
    if len(meta["variables"]) != meta["nvars"]:
        raise _err(path, "header has no 'Variables:' list")
    names = [n for n, _ in meta["variables"]]
    if len(set(names)) != len(names):
        raise _err(path, "a variable name appears twice in one plot")
    flags = meta["flags"].lower().split()
    if "complex" in flags:
        meta["complex"] = True
    elif "real" in flags:
        meta["complex"] = False
    else:
        raise _err(path, f"flags {meta['flags']!r} say neither real nor complex")
    return meta, pos


# ------------------------------------------------------------------------------------------- data

def _parse_binary(buf: bytes, pos: int, meta: dict, path: Path) -> tuple[np.ndarray, int]:
    width = 2 if meta["complex"] else 1
    count = meta["npoints"] * meta["nvars"] * width
    nbytes = 8 * count
    if len(buf) - pos < nbytes:
        have = (len(buf) - pos) // (8 * meta["nvars"] * width)
        raise _err(path, f"truncated binary data: header says {meta['npoints']} points, "
                         f"file holds {have} whole points ({len(buf) - pos} of {nbytes} bytes)")
    data = np.frombuffer(buf, dtype="<f8", count=count, offset=pos).astype(float)
    data = data.reshape(meta["npoints"], meta["nvars"] * width)
    if meta["complex"]:
        data = data[:, 0::2] + 1j * data[:, 1::2]
    return data, pos + nbytes


def _parse_ascii(buf: bytes, pos: int, meta: dict, path: Path) -> tuple[np.ndarray, int]:
    nvars, npts = meta["nvars"], meta["npoints"]
    dtype = complex if meta["complex"] else float
    data = np.empty((npts, nvars), dtype=dtype)
    point, var = 0, -1  # var == -1: the next token is the point's index
    while point < npts:
        if pos >= len(buf):
            raise _err(path, f"truncated ascii data: header says {npts} points, file holds {point}")
        try:
            line, pos = _read_line(buf, pos)
        except ValueError as exc:
            raise _err(path, f"garbled ascii data ({exc})") from None
        for tok in line.split():
            if point >= npts:
                raise _err(path, f"garbled ascii data: extra value {tok!r} after the last point")
            if var < 0:
                if tok != str(point):
                    raise _err(path, f"garbled ascii data: point {point} has index {tok!r}")
                var = 0
                continue
            try:
                if meta["complex"]:
                    re_s, sep, im_s = tok.partition(",")
                    if not sep:
                        raise ValueError(tok)
                    data[point, var] = complex(float(re_s), float(im_s))
                else:
                    data[point, var] = float(tok)
            except ValueError:
                raise _err(path, f"garbled ascii data: point {point}, variable {var}: {tok!r}") from None
            var += 1
            if var == nvars:
                point, var = point + 1, -1
    return data, pos


# ------------------------------------------------------------------------------------------- reading

def read_raw_plots(path) -> list[dict]:
    """Every plot of an ngspice raw file, in file order.

    Returns a list with one dict a plot: ``{"plotname": str, "flags": str, "title": str,
    "vectors": {name: ndarray}}``. Names are lower-case, as ngspice writes them
    (``time``, ``v(out)``, ``i(v1)``). See :func:`read_raw` for the arrays and the errors.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such raw file")
    buf = path.read_bytes()
    if not buf.strip():
        raise _err(path, "empty raw file")
    plots = []
    pos = 0
    while True:
        while pos < len(buf) and buf[pos:pos + 1] in (b"\n", b"\r", b" ", b"\t"):
            pos += 1
        if pos >= len(buf):
            break
        if plots and not _starts_header(buf, pos):
            raise _err(path, f"garbled: {len(buf) - pos} bytes after the {plots[-1]['npoints']} "
                             f"points of plot {plots[-1]['plotname']!r} do not begin a new plot "
                             "(its 'No. Points' is wrong, or the file is garbled)")
        meta, pos = _parse_header(buf, pos, path)
        if meta["format"] == "binary":
            data, pos = _parse_binary(buf, pos, meta, path)
        else:
            data, pos = _parse_ascii(buf, pos, meta, path)
        vectors = {}
        for k, (name, vtype) in enumerate(meta["variables"]):
            col = data[:, k]
            # The scale of an AC plot (frequency) is real: ngspice writes it as complex, and in a
            # ``-r`` file it leaves the imaginary part unset (e.g. 4.7e-310), so it is dropped.
            if meta["complex"] and k == 0:
                col = col.real.copy()
            if not np.all(np.isfinite(col)):
                raise _err(path, f"vector {name!r} of plot {meta.get('plotname', '?')!r} "
                                 "holds NaN or infinite values")
            vectors[name] = col
        scale = vectors[meta["variables"][0][0]]
        if np.isrealobj(scale) and meta["variables"][0][1] == "time" and np.any(np.diff(scale) < 0):
            raise _err(path, "garbled data: the time vector decreases")
        plots.append({"plotname": meta.get("plotname", ""), "flags": meta["flags"],
                      "title": meta.get("title", ""), "npoints": meta["npoints"],
                      "vectors": vectors})
    if not plots:
        raise _err(path, "no plot in the raw file")
    return plots


def read_raw(path, vectors=None) -> dict[str, np.ndarray]:
    """Vectors of an ngspice raw file, binary or ascii, as numpy arrays.

    If the file holds several plots (several analyses in one ``-r`` run, or files appended), the
    LAST plot is returned; use :func:`read_raw_plots` for the others.

    Parameters
    ----------
    path : str or Path
        The raw file.
    vectors : iterable of str, optional
        Names wanted (case-insensitive, e.g. ``"v(out)"``). If given, only these and the plot's
        scale (``time`` or ``frequency``) are returned, and a name that is absent raises.

    Returns
    -------
    dict
        ``{name: ndarray}``, names lower-case. A real plot gives float arrays (time in s,
        voltages in V, currents in A); a complex plot (AC) gives complex arrays, except its
        frequency scale (Hz), which is real.

    Raises
    ------
    FileNotFoundError
        The file does not exist (the message names the path).
    ValueError
        The file is empty, truncated or garbled, holds NaN, or lacks a wanted vector; the
        message names the path and what was wrong.
    """
    path = Path(path)
    plot = read_raw_plots(path)[-1]
    out = plot["vectors"]
    if vectors is None:
        return dict(out)
    if isinstance(vectors, str):
        vectors = [vectors]
    scale = next(iter(out))
    wanted = {scale: out[scale]}
    missing = []
    for name in vectors:
        key = name.lower()
        if key in out:
            wanted[key] = out[key]
        else:
            missing.append(name)
    if missing:
        raise _err(path, f"vector(s) {', '.join(missing)} not in plot {plot['plotname']!r} "
                         f"(it has: {', '.join(out)})")
    return wanted

