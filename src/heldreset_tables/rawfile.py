"""A NumPy reader of ngspice binary raw files.

ngspice-45 writes, per plot, an ASCII header ("Title:", "Date:", "Plotname:", "Flags:",
"No. Variables:", "No. Points:", "Variables:" with one line per vector, then "Binary:")
followed by little-endian float64 data, point-major (all variables of point 0, then point 1,
...), complex values as two doubles, no padding.  Several plots may follow one another in
one file (``set appendwrite``); each has its own point count.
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


def _readline(buf: bytes, pos: int) -> tuple[str, int]:
    end = buf.find(b"\n", pos)
    if end < 0:
        raise RawError("raw file ends inside a header")
    return buf[pos:end].decode("ascii", errors="replace"), end + 1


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
            line, pos = _readline(buf, pos)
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
                    vline, pos = _readline(buf, pos)
                    parts = vline.split()
                    if len(parts) < 3:
                        raise RawError(f"{path}: bad variable line {vline!r}")
                    names.append(parts[1])
                    types.append(parts[2])
                continue
            if ":" not in line:
                raise RawError(f"{path}: unexpected header line {line!r}")
            k, v = line.split(":", 1)
            head[k.strip()] = v.strip()
        try:
            nvar = int(head["No. Variables"])
            npts = int(head["No. Points"])
        except (KeyError, ValueError):
            raise RawError(f"{path}: header lacks variable or point count") from None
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
    t = p.time
    if len(t) < 2:
        raise RawError(f"{path}: transient has {len(t)} points")
    if t[-1] < tstop * (1 - rtol):
        raise RawError(f"{path}: transient stopped at {t[-1]:.12g} s before its stop time {tstop:.12g} s")
    if np.any(np.diff(t) < 0):
        raise RawError(f"{path}: time is not monotonic")
    return p
