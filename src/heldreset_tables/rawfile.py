"""A NumPy reader of ngspice binary raw files.

ngspice-45 writes, per plot, an ASCII header ("Title:", "Date:", "Plotname:", "Flags:",
"No. Variables:", "No. Points:", "Variables:" with one line per vector, then "Binary:")
followed by little-endian float64 data, point-major (all variables of point 0, then point 1,
...), complex values as two doubles, no padding.  Several plots may follow one another in
one file (``set appendwrite``); each has its own point count.

A file that does not read back whole (a header that does not parse, fewer data bytes than its counts
need) or that holds a NaN or infinite value in any vector at any point is a RawError naming the file.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


@dataclass
class Plot:
    title: str
    plotname: str
    flags: str
    names: list[str]
    types: list[str]
    data: np.ndarray                # shape (points, variables); complex when flags say so

    def __getitem__(self, name: str) -> np.ndarray:
        key = name.lower()
        for i, n in enumerate(self.names):
            if n.lower() == key:
                return self.data[:, i]
        raise KeyError(f"raw plot {self.plotname!r} has no vector {name!r}; it has {', '.join(self.names)}")

    @property
    def time(self) -> np.ndarray:
        return np.real(self["time"])


def _readline(buf: bytes, pos: int, path) -> tuple[str, int]:
    end = buf.find(b"\n", pos)
    if end < 0:
        raise RawError(f"{path}: raw file ends inside a header (at byte {pos} of {len(buf)})")
    return buf[pos:end].decode("ascii", errors="replace"), end + 1


def _check_finite(path, plotname: str, names: list[str], doubles: np.ndarray) -> None:
    """RawError naming the file, the plot, the vector(s) and the first point where a stored double (either
    part of a complex value) is NaN or infinite.  doubles: the plot's data as stored, shape
    (points, variables, 1 or 2)."""
    bad3 = ~np.isfinite(doubles)
    if not bad3.any():
        return
    bad = bad3.any(axis=2)
    k = int(np.nonzero(bad.any(axis=1))[0][0])
    which = [n for n, b in zip(names, bad[k]) if b]
    x = doubles[k, names.index(which[0])]
    kind = "NaN" if np.isnan(x).any() else "infinite"
    raise RawError(f"{path}: plot {plotname!r}: vector {', '.join(which)} is {kind} at point {k} "
                   f"(the first non-finite point of {doubles.shape[0]}; "
                   f"{int(bad.sum())} non-finite values in the plot)")


def read_raw(path) -> list[Plot]:
    """All plots of an ngspice binary raw file."""
    path = Path(path)
    try:
        buf = path.read_bytes()
    except OSError as e:
        raise RawError(f"{path}: cannot read: {e}") from None
    if not buf:
        raise RawError(f"{path}: empty raw file")
    plots = []
    pos = 0
    while pos < len(buf):
        head = {}
        names, types = [], []
        while True:
            line, pos = _readline(buf, pos, path)
            if line.startswith("Binary:"):
                break
            if line.startswith("Values:"):
                raise RawError(f"{path}: ASCII raw file; this reader takes binary raw files")
            if line.startswith("Variables:"):
                try:
                    nvar = int(head["No. Variables"])
                except (KeyError, ValueError):
                    raise RawError(f"{path}: 'Variables:' before 'No. Variables:'") from None
                for _ in range(nvar):
                    vline, pos = _readline(buf, pos, path)
                    parts = vline.split()
                    if len(parts) < 3:
                        raise RawError(f"{path}: bad variable line {vline!r}")
                    names.append(parts[1])
                    types.append(parts[2])
                continue
            if ":" not in line:
                raise RawError(f"{path}: unexpected header line {line[:80]!r}")
            k, v = line.split(":", 1)
            head[k.strip()] = v.strip()
        try:
            nvar = int(head["No. Variables"])
            npts = int(head["No. Points"])
        except (KeyError, ValueError):
            raise RawError(f"{path}: header lacks variable or point count") from None
        if nvar < 1 or npts < 0:
            raise RawError(f"{path}: header declares {nvar} variables and {npts} points")
        if len(names) != nvar:
            raise RawError(f"{path}: {nvar} variables declared, {len(names)} listed")
        flags = head.get("Flags", "real").lower()
        width = 2 if "complex" in flags else 1
        nbytes = npts * nvar * width * 8
        if pos + nbytes > len(buf):
            raise RawError(f"{path}: truncated: plot {head.get('Plotname')!r} needs {nbytes} bytes of data, "
                           f"{len(buf) - pos} present")
        arr = np.frombuffer(buf, dtype="<f8", count=npts * nvar * width, offset=pos)
        pos += nbytes
        _check_finite(path, head.get("Plotname", ""), names, arr.reshape(npts, nvar, width))
        if width == 2:
            arr = arr.reshape(npts, nvar, 2)
            data = arr[..., 0] + 1j * arr[..., 1]
        else:
            data = arr.reshape(npts, nvar).copy()
        plots.append(Plot(head.get("Title", ""), head.get("Plotname", ""), flags, names, types, data))
        # ngspice may end a file with a newline after the data
        while pos < len(buf) and buf[pos:pos + 1] in (b"\n", b"\r"):
            pos += 1
    if not plots:
        raise RawError(f"{path}: no plot")
    return plots


def read_tran(path, tstop: float, rtol: float = 1e-9) -> Plot:
    """The one transient plot of a raw file, checked to reach its stop time.

    ngspice can abort a transient ("Timestep too small") and leave a truncated waveform that
    looks like an output that never switched; such a run is an error, never a result."""
    plots = read_raw(path)
    if len(plots) != 1:
        raise RawError(f"{path}: expected one plot, found {len(plots)}")
    p = plots[0]
    if "transient" not in p.plotname.lower():
        raise RawError(f"{path}: plot {p.plotname!r} is not a transient")
    try:
        t = p.time
    except KeyError as e:
        raise RawError(f"{path}: {e.args[0]}") from None
    if len(t) < 2:
        raise RawError(f"{path}: transient has {len(t)} points")
    if t[-1] < tstop * (1 - rtol):
        raise RawError(f"{path}: transient stopped at {t[-1]:.12g} s before its stop time {tstop:.12g} s")
    if np.any(np.diff(t) < 0):
        raise RawError(f"{path}: time is not monotonic")
    return p
