"""Length-of-diffusion (stress) instance parameters sa, sb, sd of each extracted MOSFET, from the
cell's own layout.

The combined sky130 models (BSIM4 with the stress terms) read ``sa``/``sb``/``sd`` through the
wrappers' ``sa = {sa} sb = {sb} sd = {sd}``; the wrappers' defaults are ``sa = 0 sb = 0 sd = 0``.
BSIM4 applies its stress terms only when sa > 0 and sb > 0 (and, for nf > 1, sd > 0), so without
them a device sits at the model's reference (saref/sbref).  Under the models' ``.option
scale=1.0u`` an instance value ``sa=0.26`` is read as 0.26 um, so the values here are written in
the same micron numbers as the ``w=`` and ``l=`` that ext2spice writes.

Geometry (pure functions on rectangles, no Magic needed):

* The layout is Magic's own .mag text: ``rect x0 y0 x1 y1`` under ``<< layer >>``, in the units of
  Magic's .ext file (a device's gate tile in the .ext lies inside a rect of the .mag; checked).
* A device's gate is the connected set of rects of one gate layer (``scnmos``, ``scpmoshvt``, ...,
  see GATE_LAYERS) around the tile that Magic's .ext names for it; it must form one rectangle.
  The two gate edges that touch source/drain diffusion of the same polarity (DIFF_LAYERS) fix the
  channel direction; L is the gate's size across them, W its size along them (both must equal
  Magic's own ``l=`` and ``w=`` for that device).
* The gate edge is cut into slices of width w_i wherever any active rect (the polarity's
  diffusion, its contacts, or another gate of the same polarity) starts or ends.  In each slice
  sa_i is the distance from the lower gate edge (left for a channel along x, bottom for a channel
  along y) to the end of the continuous active region, walking straight along the channel and
  across any other gates on the way; sb_i the same from the upper gate edge.
* Where the slices differ (a jog in the diffusion), BSIM4's weighting for irregular diffusion
  gives one value:  1/(sa_eff + L/2) = sum_i (w_i/W) / (sa_i + L/2), the same for sb.  With one
  slice, or equal slices, this is the plain distance.
* sd is the gate-to-gate spacing to the nearest neighbouring gate met on such a walk (the
  smaller over both sides and all slices; BSIM4's finger spacing).  With no neighbour on the same
  continuous diffusion, sd=0 is written, the wrappers' own default.  BSIM4 uses sd only when
  nf > 1; every line Magic writes here is one finger (nf is not written, the wrappers' nf = 1
  applies), so sd is recorded for the report and does not change the simulation.
* BSIM4's sa and sb enter symmetrically (1/(sa+L/2) + 1/(sb+L/2)), so which side is called sa
  does not change the circuit; here sa is always the lower-coordinate side.
* Active rects of any other kind (substrate taps, the other polarity's diffusion, diodes, 5 V
  diffusion) that touch the end of a walk mean a butted junction that this module does not
  model: it raises StressError rather than guess where the diffusion ends.

Units: the .ext's ``scale`` line gives lscale (500000 for these layouts); ext2spice writes .ext
lengths times lscale/1e8 as microns (130 units -> w=0.65), i.e. 0.005 um per unit, the .mag grid
of ``magscale 1 2``.  This reading is checked on every device: its W, L, AS, AD, PS and PD in the
netlist must be whole numbers of these units (to the digits ext2spice writes: it rounds, e.g. an
area of 3315 units, 0.082875 um^2, is written 0.08287) equal to the .ext's, and the gate found in
the .mag must have Magic's W and L.

Pairing a Magic .ext ``device`` line with its line in the ext2spice netlist: ext2spice numbers
its X lines in its own order, so each .ext device is matched to a netlist line by
(model, gate net, bulk net, the two diffusion terminals as an unordered pair of
(net, area, perimeter), W, L), with the netlist's microns converted to whole .ext units.
Devices that tie on all of these are in parallel and interchangeable: their lines differ only in
their names.  Within such a tie the stress values are assigned sorted (ascending (sa, sb, sd))
to the lines in the order they appear in the netlist, so the text does not depend on the .ext's
order; since the tied lines are interchangeable, which of them carries which value does not
change the circuit.  A tie whose .ext and netlist counts differ, a netlist line with no .ext
device or the reverse, raises StressError naming the cell and the device.  Magic writes one line
per finger for these cells (inv_4: 8 .ext devices, 8 lines), so no line stands for several
fingers and nf is not written; if ext2spice ever merged fingers into one line the counts would
differ and pairing would fail rather than guess.

Not handled (StressError): subcells in the .mag, bent (non-rectangular) gates, a gate touching
diffusion on one side only (the decap cells: Magic gives such a device a zero-length terminal),
and butted junctions.  Of the 446 sky130_fd_sc_hd/ef .mag files in this kit, every cell with a
MOSFET except the decaps (decap_*, lpflow_decapkapwr_*) was annotated in a scratch sweep.
"""
from __future__ import annotations

import re
import shlex
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path


class StressError(RuntimeError):
    """The layout, the .ext or the netlist cannot give a device's stress parameters."""


# Transistor (gate) layers of the sky130A Magic tech for 1.8 V devices, with their polarity.
GATE_LAYERS: dict[str, str] = {
    "nmos": "n", "scnmos": "n", "nmoslvt": "n",
    "pmos": "p", "scpmos": "p", "scpmoshvt": "p", "pmoshvt": "p", "pmoslvt": "p", "pmosmvt": "p",
}
# Source/drain diffusion of each polarity, contacts included (a contact cut does not end the diffusion).
DIFF_LAYERS: dict[str, tuple[str, ...]] = {
    "n": ("ndiff", "ndiffc", "ndiffres"),
    "p": ("pdiff", "pdiffc", "pdiffres"),
}
# Every other active (diffusion) layer of the tech: touching the end of a walk is not modelled.
OTHER_ACTIVE: tuple[str, ...] = (
    "psubdiff", "nsubdiff", "psubdiffcont", "nsubdiffcont",
    "mvndiff", "mvpdiff", "mvndiffc", "mvpdiffc", "mvpsubdiff", "mvnsubdiff",
    "mvpsubdiffcont", "mvnsubdiffcont", "mvndiffres", "mvpdiffres",
    "ndiode", "ndiodec", "pdiode", "pdiodec", "ndiodelvt", "ndiodelvtc", "pdiodelvt", "pdiodelvtc",
    "pdiodehvt", "pdiodehvtc", "nmos", "scnmos", "nmoslvt", "pmos", "scpmos", "scpmoshvt", "pmoshvt",
    "pmoslvt", "pmosmvt", "npd", "npass", "ppu", "nnmos", "mvnmos", "mvpmos", "mvnnmos",
)

# ext2spice of this Magic writes .ext lengths times lscale / 1e8 as microns (lscale: the .ext
# "scale" line's third number, centimicrons per unit times the extract style's "lambda 1E6").
LSCALE_TO_UM = 1e-8


@dataclass(frozen=True, order=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if not (self.x0 < self.x1 and self.y0 < self.y1):
            raise StressError(f"empty or inverted rectangle {self.x0} {self.y0} {self.x1} {self.y1}")

    def contains(self, o: "Rect") -> bool:
        return self.x0 <= o.x0 and self.y0 <= o.y0 and o.x1 <= self.x1 and o.y1 <= self.y1

    def touches(self, o: "Rect") -> bool:
        """Overlap or a shared edge of positive length (corners do not count)."""
        ox = min(self.x1, o.x1) - max(self.x0, o.x0)
        oy = min(self.y1, o.y1) - max(self.y0, o.y0)
        return ox >= 0 and oy >= 0 and (ox > 0 or oy > 0)

    def swapped(self) -> "Rect":
        return Rect(self.y0, self.x0, self.y1, self.x1)

    @property
    def area(self) -> int:
        return (self.x1 - self.x0) * (self.y1 - self.y0)


@dataclass(frozen=True)
class Slice:
    w: int           # width of the slice along the gate edge (layout units)
    sa: int          # lower-side distance to the end of the continuous diffusion
    sb: int          # upper-side distance
    sd_lo: int | None   # gate-to-gate spacing to the neighbour on the lower side, if any
    sd_hi: int | None


@dataclass(frozen=True)
class DeviceGeometry:
    """Stress geometry of one device, lengths in layout units."""
    gate: Rect       # the gate rectangle (original orientation)
    axis: str        # "x" or "y": the channel direction
    L: int
    W: int
    slices: tuple[Slice, ...]
    sa: float        # BSIM4-weighted (equal to the plain distance without jogs)
    sb: float
    sd: float        # 0 when no neighbouring gate


def effective_distance(slices: list[tuple[int | float, int | float]], L: float) -> float:
    """BSIM4 weighting of an irregular diffusion: slices (w_i, s_i) along the gate edge give
    1/(s_eff + L/2) = sum_i (w_i/W) / (s_i + L/2), W = sum_i w_i.  Returns s_eff."""
    if not slices:
        raise StressError("no slices to weight")
    W = sum(w for w, _ in slices)
    if not W > 0 or not L > 0:
        raise StressError(f"non-positive width {W} or length {L}")
    for w, s in slices:
        if w <= 0 or s < 0:
            raise StressError(f"bad slice width {w} or distance {s}")
    inv = sum((w / W) / (s + L / 2) for w, s in slices)
    return 1.0 / inv - L / 2


# ---------------------------------------------------------------------------------------------
# Magic's .mag text
# ---------------------------------------------------------------------------------------------

_PAINT_SKIP = {"labels", "properties", "end", "checkpaint", "error_p", "error_s", "error_ps"}


def read_mag(text: str, source: str = "layout") -> dict[str, list[Rect]]:
    """Rects per paint layer of a Magic .mag text.  Raises StressError naming ``source`` on a line
    it cannot read, on subcells (``use``: not handled), or on a file without ``<< end >>``."""
    layers: dict[str, list[Rect]] = defaultdict(list)
    section: str | None = None
    ended = False
    lines = text.splitlines()
    if not lines or lines[0].strip() != "magic":
        raise StressError(f"{source}: not a Magic layout (first line is not 'magic')")
    for n, raw in enumerate(lines[1:], start=2):
        line = raw.strip()
        if not line:
            continue
        m = re.fullmatch(r"<<\s*(\S+)\s*>>", line)
        if m:
            section = m.group(1)
            if section == "end":
                ended = True
            continue
        if section is None:
            key = line.split()[0]
            if key in ("tech", "magscale", "timestamp"):
                continue
            raise StressError(f"{source}: line {n}: cannot read {line!r}")
        if line.split()[0] == "use":
            raise StressError(f"{source}: line {n}: subcell {line!r}; only flat layouts are handled")
        if section in _PAINT_SKIP:
            continue
        tok = line.split()
        if tok[0] != "rect" or len(tok) != 5:
            raise StressError(f"{source}: line {n} in << {section} >>: cannot read {line!r}")
        try:
            x0, y0, x1, y1 = (int(t) for t in tok[1:])
        except ValueError:
            raise StressError(f"{source}: line {n} in << {section} >>: cannot read {line!r}") from None
        try:
            layers[section].append(Rect(x0, y0, x1, y1))
        except StressError as e:
            raise StressError(f"{source}: line {n} in << {section} >>: {e}") from None
    if not ended:
        raise StressError(f"{source}: no '<< end >>' line (truncated layout)")
    return dict(layers)


# ---------------------------------------------------------------------------------------------
# Geometry of one device
# ---------------------------------------------------------------------------------------------

def _gate_region(layers: dict[str, list[Rect]], tile: Rect, name: str) -> tuple[str, Rect, set[Rect]]:
    """The gate layer, the gate rectangle and its member rects around ``tile``."""
    hits = [(lay, r) for lay in GATE_LAYERS for r in layers.get(lay, []) if r.contains(tile)]
    if not hits:
        raise StressError(f"{name}: its gate tile {tile.x0} {tile.y0} {tile.x1} {tile.y1} is not inside any "
                          f"rect of a gate layer ({', '.join(sorted(GATE_LAYERS))})")
    if len(hits) > 1:
        raise StressError(f"{name}: its gate tile lies in {len(hits)} gate rects: "
                          + ", ".join(f"{lay} {r}" for lay, r in hits))
    layer, seed = hits[0]
    pool = layers[layer]
    region = {seed}
    todo = [seed]
    while todo:
        r = todo.pop()
        for o in pool:
            if o not in region and r.touches(o):
                region.add(o)
                todo.append(o)
    box = Rect(min(r.x0 for r in region), min(r.y0 for r in region),
               max(r.x1 for r in region), max(r.y1 for r in region))
    if sum(r.area for r in region) != box.area:
        raise StressError(f"{name}: its {layer} gate is not one rectangle ({len(region)} rects, "
                          f"bounding box {box}); bent gates are not handled")
    return layer, box, region


def _walk(cover: list[Rect], start: int, direction: int) -> int:
    """From ``start`` along x in ``direction`` (-1 or +1), the coordinate where the union of the
    x-intervals of ``cover`` stops being continuous."""
    pos = start
    while True:
        if direction < 0:
            nxt = [r.x0 for r in cover if r.x0 < pos <= r.x1]
            if not nxt:
                return pos
            pos = min(nxt)
        else:
            nxt = [r.x1 for r in cover if r.x0 <= pos < r.x1]
            if not nxt:
                return pos
            pos = max(nxt)


def device_geometry(layers: dict[str, list[Rect]], tile: Rect, name: str = "device") -> DeviceGeometry:
    """Stress geometry of the device whose gate contains ``tile`` (layout units).  ``name`` is
    used in error messages (give the cell and the device)."""
    layer, gate, region = _gate_region(layers, tile, name)
    pol = GATE_LAYERS[layer]
    diff = [r for lay in DIFF_LAYERS[pol] for r in layers.get(lay, [])]
    if not diff:
        raise StressError(f"{name}: no {pol}-type diffusion ({', '.join(DIFF_LAYERS[pol])}) in the layout")

    def side_touch(rects, g):
        left = any(r.x1 == g.x0 and min(r.y1, g.y1) > max(r.y0, g.y0) for r in rects)
        right = any(r.x0 == g.x1 and min(r.y1, g.y1) > max(r.y0, g.y0) for r in rects)
        low = any(r.y1 == g.y0 and min(r.x1, g.x1) > max(r.x0, g.x0) for r in rects)
        high = any(r.y0 == g.y1 and min(r.x1, g.x1) > max(r.x0, g.x0) for r in rects)
        return left, right, low, high

    left, right, low, high = side_touch(diff, gate)
    if left and right and not (low or high):
        axis = "x"
    elif low and high and not (left or right):
        axis = "y"
    else:
        touching = [s for s, t in zip(("left", "right", "bottom", "top"), (left, right, low, high)) if t]
        raise StressError(f"{name}: {layer} gate {gate} touches {pol}-diffusion on "
                          f"{', '.join(touching) or 'no side'}; need exactly two opposite sides")

    same_gates = [r for lay, p in GATE_LAYERS.items() if p == pol for r in layers.get(lay, [])]
    foreign = [r for lay in OTHER_ACTIVE if GATE_LAYERS.get(lay) != pol for r in layers.get(lay, [])]
    foreign += [r for p, lays in DIFF_LAYERS.items() if p != pol for lay in lays for r in layers.get(lay, [])]

    def rot(rs):
        return [r.swapped() for r in rs] if axis == "y" else list(rs)

    g = gate.swapped() if axis == "y" else gate
    own = set(rot(region))
    active = rot(diff) + rot(same_gates)
    others = [r for r in rot(same_gates) if r not in own]
    foreign_r = rot(foreign)
    L, W = g.x1 - g.x0, g.y1 - g.y0

    cuts = {g.y0, g.y1}
    for r in active + foreign_r:
        for y in (r.y0, r.y1):
            if g.y0 < y < g.y1:
                cuts.add(y)
    ys = sorted(cuts)
    slices: list[Slice] = []
    for ya, yb in zip(ys, ys[1:]):
        cover = [r for r in active if r.y0 <= ya and r.y1 >= yb]
        lo_end = _walk(cover, g.x0, -1)
        hi_end = _walk(cover, g.x1, +1)
        for end, side in ((lo_end, "lower"), (hi_end, "upper")):
            butt = [r for r in foreign_r if r.y0 <= ya and r.y1 >= yb and (r.x1 == end or r.x0 == end)]
            if butt:
                raise StressError(f"{name}: on its {side} side the {pol}-diffusion ends against another "
                                  f"active layer (butted junction); not handled")
        gates_cov = [r for r in others if r.y0 <= ya and r.y1 >= yb]
        lo_nb = [r.x1 for r in gates_cov if lo_end <= r.x0 and r.x1 <= g.x0]
        hi_nb = [r.x0 for r in gates_cov if g.x1 <= r.x0 and r.x1 <= hi_end]
        slices.append(Slice(yb - ya, g.x0 - lo_end, hi_end - g.x1,
                            g.x0 - max(lo_nb) if lo_nb else None,
                            min(hi_nb) - g.x1 if hi_nb else None))
    sa = effective_distance([(s.w, s.sa) for s in slices], L)
    sb = effective_distance([(s.w, s.sb) for s in slices], L)
    if all(s.sa == slices[0].sa for s in slices):
        sa = float(slices[0].sa)            # exact, no float round trip
    if all(s.sb == slices[0].sb for s in slices):
        sb = float(slices[0].sb)
    nbs = [d for s in slices for d in (s.sd_lo, s.sd_hi) if d is not None]
    sd = float(min(nbs)) if nbs else 0.0
    return DeviceGeometry(gate=gate, axis=axis, L=L, W=W, slices=tuple(slices), sa=sa, sb=sb, sd=sd)


# ---------------------------------------------------------------------------------------------
# Magic's .ext text
# ---------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class ExtTerminal:
    net: str
    length: int
    area: int
    perim: int


@dataclass(frozen=True)
class ExtDevice:
    index: int                 # 0-based among the .ext's device lines
    line: int                  # line number in the .ext
    kind: str                  # "msubckt"
    model: str
    tile: Rect
    l: int
    w: int
    bulk: str
    gate: str
    terms: tuple[ExtTerminal, ExtTerminal]

    def label(self, cell: str) -> str:
        return (f"{cell}: .ext device {self.index} ({self.model}, gate net {self.gate}, gate tile at "
                f"{self.tile.x0},{self.tile.y0})")


@dataclass(frozen=True)
class ExtFile:
    lscale: float
    devices: tuple[ExtDevice, ...]     # MOSFETs only

    @property
    def unit_um(self) -> float:
        return self.lscale * LSCALE_TO_UM


def is_mosfet_model(model: str) -> bool:
    """The rule layout.netlist_stats uses: a model whose name contains 'fet'."""
    return "fet" in model.lower()


def read_ext(text: str, cell: str, source: str | None = None) -> ExtFile:
    """The scale and the MOSFET device lines of a Magic .ext text.  Raises StressError naming the
    cell (and the line) for a missing scale, or a MOSFET device line it cannot read."""
    source = source or f"{cell}.ext"
    lscale = None
    devices: list[ExtDevice] = []
    n_dev = 0
    for n, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if line.startswith("scale "):
            tok = line.split()
            try:
                lscale = float(tok[3])
            except (IndexError, ValueError):
                raise StressError(f"{cell}: {source} line {n}: cannot read {line!r}") from None
            if not lscale > 0:
                raise StressError(f"{cell}: {source} line {n}: non-positive length scale in {line!r}")
            continue
        if not line.startswith("device "):
            continue
        idx = n_dev
        n_dev += 1
        try:
            tok = shlex.split(line)
        except ValueError as e:
            raise StressError(f"{cell}: {source} line {n}: cannot read device line ({e}): {line!r}") from None
        if len(tok) < 3:
            raise StressError(f"{cell}: {source} line {n}: cannot read device line {line!r}")
        kind, model = tok[1], tok[2]
        if not is_mosfet_model(model):
            continue
        where = f"{cell}: {source} line {n} (device {idx}, {model})"
        if kind != "msubckt":
            raise StressError(f"{where}: device kind {kind!r} is not handled (only msubckt)")
        try:
            tile = Rect(*(int(t) for t in tok[3:7]))
        except (ValueError, TypeError, StressError):
            raise StressError(f"{where}: cannot read the gate tile from {line!r}") from None
        i = 7
        params: dict[str, str] = {}
        while i < len(tok) and re.fullmatch(r"[A-Za-z_]\w*=\S*", tok[i]):
            k, v = tok[i].split("=", 1)
            params[k] = v
            i += 1
        rest = tok[i:]
        # substrate, then (node, length, attributes) for the gate and the two diffusion terminals
        if len(rest) != 10:
            raise StressError(f"{where}: expected a substrate node and three terminals (gate and two "
                              f"diffusions), got {len(rest)} fields after the parameters: {line!r}")
        try:
            l_, w_ = int(params["l"]), int(params["w"])
        except (KeyError, ValueError):
            raise StressError(f"{where}: no integer l= and w= in {line!r}") from None
        bulk, gate = rest[0], rest[1]
        terms = []
        for net, length, attr in (rest[4:7], rest[7:10]):
            if length == "0":
                raise StressError(f"{where}: diffusion terminal {net!r} has length 0 (the gate touches "
                                  f"diffusion on one side only, as in a decap); not handled")
            m = re.fullmatch(r"(\d+),(\d+)", attr)
            if not m or not length.isdigit():
                raise StressError(f"{where}: diffusion terminal {net!r} has no 'length area,perimeter' "
                                  f"fields ({length!r} {attr!r})")
            terms.append(ExtTerminal(net, int(length), int(m.group(1)), int(m.group(2))))
        devices.append(ExtDevice(index=idx, line=n, kind=kind, model=model, tile=tile, l=l_, w=w_,
                                 bulk=bulk, gate=gate, terms=(terms[0], terms[1])))
    if lscale is None:
        raise StressError(f"{cell}: {source} has no 'scale' line")
    return ExtFile(lscale=lscale, devices=tuple(devices))


# ---------------------------------------------------------------------------------------------
# The ext2spice netlist
# ---------------------------------------------------------------------------------------------

_NUM = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


@dataclass(frozen=True)
class NetlistFet:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    params: dict = field(hash=False, compare=False)
    first: int = 0             # physical line index (0-based) of the element's first line
    last: int = 0              # ... and of its last ('+' continuation) line

    def num(self, key: str, cell: str) -> float:
        if key not in self.params:
            raise StressError(f"{cell}: netlist device {self.name} has no {key}=")
        v = self.params[key]
        if not _NUM.fullmatch(v):
            raise StressError(f"{cell}: netlist device {self.name}: cannot read {key}={v} as a plain number")
        return float(v)


def subckt_pins(text: str, cell: str) -> list[str]:
    """The pins of ``.subckt cell`` ('+' continuation lines included)."""
    lines = text.splitlines()
    for i, raw in enumerate(lines):
        tok = raw.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == cell:
            pins = [t for t in tok[2:] if "=" not in t]
            for nxt in lines[i + 1:]:
                s = nxt.strip()
                if not s.startswith("+"):
                    break
                pins += [t for t in s[1:].split() if "=" not in t]
            return pins
    raise StressError(f"{cell}: no .subckt {cell} in the netlist")


def _params(element: str) -> dict:
    """The key=value parameters of a netlist element line, keys in lower case."""
    out = {}
    for x in element.split():
        if "=" in x:
            k, v = x.split("=", 1)
            out[k.lower()] = v
    return out


def read_netlist_fets(text: str, cell: str) -> list[NetlistFet]:
    """The MOSFET elements (X or M, model containing 'fet') of ``.subckt cell`` in a SPICE text,
    in netlist order, with the physical lines they occupy.  Raises StressError naming the cell."""
    lines = text.splitlines()
    start = None
    for i, raw in enumerate(lines):
        tok = raw.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == cell:
            start = i
            break
    if start is None:
        raise StressError(f"{cell}: no .subckt {cell} in the netlist")
    elements: list[tuple[int, int, str]] = []
    ended = False
    header = True                  # '+' lines right after .subckt continue its pin list
    for i in range(start + 1, len(lines)):
        s = lines[i].strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if header:
                continue
            if not elements:
                raise StressError(f"{cell}: netlist line {i + 1}: continuation with nothing to continue")
            a, _, t = elements[-1]
            elements[-1] = (a, i, t + " " + s[1:].strip())
            continue
        header = False
        if s.split()[0].lower() == ".ends":
            ended = True
            break
        elements.append((i, i, s))
    if not ended:
        raise StressError(f"{cell}: .subckt {cell} has no .ends")
    fets = []
    for first, last, t in elements:
        if t[0].upper() not in "XM":
            continue
        plain = [x for x in t.split() if "=" not in x]
        if len(plain) < 2 or not is_mosfet_model(plain[-1]):
            continue
        if len(plain) != 6:
            raise StressError(f"{cell}: netlist device {plain[0]}: expected 4 nodes and a model, got {t!r}")
        params = _params(t)
        fets.append(NetlistFet(plain[0], plain[1], plain[2], plain[3], plain[4], plain[5], params, first, last))
    return fets


# ---------------------------------------------------------------------------------------------
# Pairing and writing
# ---------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class StressAssignment:
    name: str                  # netlist device name (X0, ...)
    model: str
    ext_index: int             # index of the .ext device line
    geometry: DeviceGeometry
    sa_um: float
    sb_um: float
    sd_um: float


def fmt_um(v: float) -> str:
    """Microns as written into the netlist: rounded to 1e-5 um, trailing zeros dropped."""
    s = f"{v:.5f}".rstrip("0").rstrip(".")
    return "0" if s in ("-0", "") else s


def _half_last_digit(text: str) -> float:
    """Half a unit of the last digit written in a plain number such as '0.08287' or '1e+06'."""
    m = re.fullmatch(r"[-+]?(\d*)(?:\.(\d*))?(?:[eE]([-+]?\d+))?", text)
    if not m:
        raise ValueError(text)
    decimals = len(m.group(2) or "")
    exp = int(m.group(3) or 0)
    return 0.5 * 10.0 ** (exp - decimals)


def _units(fet: NetlistFet, key: str, unit: float, power: int, cell: str) -> int:
    """A netlist value (um or um^2) as a whole number of .ext units.  ext2spice rounds what it
    prints (an area of 3315 units, 0.082875 um^2, is written as=0.08287), so the value must lie
    within half a unit of its last written digit of a whole number of .ext units."""
    v = fet.num(key, cell)
    x = v / unit ** power
    r = round(x)
    tol = _half_last_digit(fet.params[key])
    if abs(r * unit ** power - v) > tol * (1 + 1e-6) + 1e-15:
        raise StressError(f"{cell}: netlist device {fet.name}: {key}={fet.params[key]} is not a whole number "
                          f"of .ext units ({unit:g} um) to the digits written")
    return r


def _ext_key(d: ExtDevice):
    return (d.model, d.gate, d.bulk, tuple(sorted((t.net, t.area, t.perim) for t in d.terms)), d.w, d.l)


def _fet_key(f: NetlistFet, unit: float, cell: str):
    q = lambda k, p: _units(f, k, unit, p, cell)   # noqa: E731
    terms = tuple(sorted(((f.drain, q("ad", 2), q("pd", 1)), (f.source, q("as", 2), q("ps", 1)))))
    return (f.model, f.gate, f.bulk, terms, q("w", 1), q("l", 1))


def _describe_key(key) -> str:
    model, gate, bulk, terms, w, l = key
    t = "; ".join(f"{n} area {a} perim {p}" for n, a, p in terms)
    return f"{model} gate {gate} bulk {bulk} w {w} l {l} (.ext units), diffusions {t}"


def cell_stress(cell: str, mag_text: str, ext_text: str, netlist_text: str) -> list[StressAssignment]:
    """Stress parameters of every MOSFET line of ``.subckt cell`` in an ext2spice netlist, from the
    .mag layout and the .ext that Magic wrote for it.  Returns one assignment per netlist MOSFET,
    in netlist order.  Raises StressError naming the cell and the device on anything it cannot
    read, locate or pair (see the module docstring for the pairing rule)."""
    layers = read_mag(mag_text, f"{cell}.mag")
    ext = read_ext(ext_text, cell)
    fets = read_netlist_fets(netlist_text, cell)
    unit = ext.unit_um
    if not fets:
        raise StressError(f"{cell}: the netlist has no MOSFET")
    geo: dict[int, DeviceGeometry] = {}
    for d in ext.devices:
        g = device_geometry(layers, d.tile, d.label(cell))
        if (g.W, g.L) != (d.w, d.l):
            raise StressError(f"{d.label(cell)}: the layout gate {g.gate} gives W {g.W} L {g.L}, Magic's .ext "
                              f"says w={d.w} l={d.l}")
        geo[d.index] = g
    by_ext: dict = defaultdict(list)
    for d in ext.devices:
        by_ext[_ext_key(d)].append(d)
    by_fet: dict = defaultdict(list)
    for f in fets:
        by_fet[_fet_key(f, unit, cell)].append(f)
    for key, fs in by_fet.items():
        if key not in by_ext:
            raise StressError(f"{cell}: netlist device {fs[0].name} ({_describe_key(key)}) has no .ext device "
                              f"with the same model, nets, W, L and diffusion areas; cannot pair it")
    for key, ds in by_ext.items():
        fs = by_fet.get(key, [])
        if not fs:
            raise StressError(f"{ds[0].label(cell)} has no netlist line with the same model, nets, W, L and "
                              f"diffusion areas; cannot pair it")
        if len(fs) != len(ds):
            raise StressError(f"{cell}: {len(ds)} .ext device(s) (first: {ds[0].label(cell)}) but {len(fs)} "
                              f"netlist line(s) ({', '.join(f.name for f in fs)}) with {_describe_key(key)}; "
                              f"cannot pair them")
    out: dict[str, StressAssignment] = {}
    for key, ds in by_ext.items():
        ranked = sorted(ds, key=lambda d: (geo[d.index].sa, geo[d.index].sb, geo[d.index].sd,
                                           d.tile.x0, d.tile.y0))
        for d, f in zip(ranked, by_fet[key]):          # by_fet keeps netlist order
            g = geo[d.index]
            out[f.name] = StressAssignment(f.name, f.model, d.index, g, g.sa * unit, g.sb * unit, g.sd * unit)
    return [out[f.name] for f in fets]


def add_stress(netlist_text: str, cell: str, assignments: list[StressAssignment]) -> str:
    """The netlist text with `` sa=.. sb=.. sd=..`` appended to each assigned MOSFET element."""
    fets = {f.name: f for f in read_netlist_fets(netlist_text, cell)}
    lines = netlist_text.splitlines()
    for a in assignments:
        f = fets.get(a.name)
        if f is None:
            raise StressError(f"{cell}: netlist device {a.name} not found")
        present = [k for k in ("sa", "sb", "sd") if k in f.params]
        if present:
            raise StressError(f"{cell}: netlist device {a.name} already has {', '.join(present)}")
        lines[f.last] = (lines[f.last].rstrip()
                         + f" sa={fmt_um(a.sa_um)} sb={fmt_um(a.sb_um)} sd={fmt_um(a.sd_um)}")
    missing = sorted(set(fets) - {a.name for a in assignments})
    if missing:
        raise StressError(f"{cell}: no stress parameters for netlist device(s) {', '.join(missing)}")
    return "\n".join(lines) + ("\n" if netlist_text.endswith("\n") else "")


def annotate(cell: str, mag_text: str, ext_text: str, netlist_text: str) -> str:
    """cell_stress then add_stress: the netlist with every MOSFET carrying sa, sb and sd."""
    return add_stress(netlist_text, cell, cell_stress(cell, mag_text, ext_text, netlist_text))


# ---------------------------------------------------------------------------------------------
# Report rows: extracted against the kit CDL
# ---------------------------------------------------------------------------------------------

CDL_MODEL_PREFIX = "sky130_fd_pr__"


@dataclass(frozen=True)
class CdlFet:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str                 # with the sky130_fd_pr__ prefix
    params: dict = field(hash=False, compare=False)


def subckt_lines(path: Path, cell: str) -> list[str] | None:
    """The lines of ``.subckt cell`` ... ``.ends`` (both included, as read) in a SPICE or CDL file, or
    None when it holds no complete one (layout.cut_subckt and read_cdl_cell both read through it)."""
    keep: list[str] = []
    inside = False
    with open(path, errors="replace") as fh:
        for line in fh:
            tok = line.split()
            if not inside:
                if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == cell:
                    inside = True
                    keep.append(line)
                continue
            keep.append(line)
            if tok and tok[0].lower() == ".ends":
                return keep
    return None


def read_cdl_cell(path: Path, cell: str) -> tuple[list[str], list[CdlFet]]:
    """(pins, MOSFETs) of ``.SUBCKT cell`` in the kit CDL.  Raises StressError for a missing file,
    a missing or unterminated subckt, or an element that is not a MOSFET."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"{cell}: no CDL netlist {path}")
    lines = subckt_lines(path, cell)
    if lines is None:
        raise StressError(f"{cell}: no complete .SUBCKT {cell} in {path.name}")
    pins = [t for t in lines[0].split()[2:] if "=" not in t]
    logical: list[str] = []
    for raw in lines[1:-1]:
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if logical:
                logical[-1] += " " + s[1:].strip()
            else:                          # the pin list of the .SUBCKT line goes on
                pins += [t for t in s[1:].split() if "=" not in t]
            continue
        logical.append(s)
    fets = []
    for t in logical:
        if t[0].upper() != "M":
            raise StressError(f"{cell}: CDL element {t.split()[0]} in {path.name} is not a MOSFET; not handled")
        plain = [x for x in t.split() if "=" not in x]
        if len(plain) != 6:
            raise StressError(f"{cell}: CDL device {plain[0]}: expected 4 nodes and a model, got {t!r}")
        params = _params(t)
        model = plain[5] if plain[5].startswith(CDL_MODEL_PREFIX) else CDL_MODEL_PREFIX + plain[5]
        fets.append(CdlFet(plain[0], plain[1], plain[2], plain[3], plain[4], model, params))
    return pins, fets


def _cdl_num(f: CdlFet, key: str, cell: str) -> float:
    v = f.params.get(key)
    if v is None or not _NUM.fullmatch(v):
        raise StressError(f"{cell}: CDL device {f.name}: no plain number for {key}= ({v!r})")
    return float(v)


def _same(a: float, b: float) -> bool:
    return abs(a - b) <= 1e-9 + 1e-6 * max(abs(a), abs(b))


def stress_rows(cell: str, extracted_netlist: Path | str, cdl_path: Path | str) -> list[dict]:
    """One row per MOSFET of ``.subckt cell`` in an extracted netlist (written with stress on):
    device, model, w, l, drain, gate, source, bulk, the extracted sa, sb, sd, nf (the line's nf=,
    else 1, the model wrappers' default), and the kit CDL's sa, sb, sd (and m) of the CDL device it
    corresponds to.

    Pairing rule: a CDL device corresponds to an extracted one when it has the same model (the
    CDL's name with the sky130_fd_pr__ prefix), the same W and L (per finger; the CDL's m=N stands
    for N fingers), and the same nets wherever a net is a cell pin: the gate, the bulk and the two
    diffusions (as an unordered pair) must each be the same pin by name, or, where the extracted
    net is internal (Magic's a_X_Y# names, the CDL's own names), an internal net of the CDL device.
    Internal nets are not compared by name, since the two netlists name them differently.  When
    exactly one CDL device fits, the row carries its name and its sa, sb, sd, m and ``pairing`` is
    "unique"; when several fit, ``pairing`` is "ambiguous: <names>" and the CDL fields are None;
    when none fits, ``pairing`` is "none" and the CDL fields are None.  Nothing is guessed.

    Raises StressError for a missing file, a missing subckt, or an extracted MOSFET without sa, sb
    or sd (a netlist written with stress=False)."""
    extracted_netlist = Path(extracted_netlist)
    if not extracted_netlist.is_file():
        raise StressError(f"{cell}: no extracted netlist {extracted_netlist}")
    text = extracted_netlist.read_text(errors="replace")
    fets = read_netlist_fets(text, cell)
    if not fets:
        raise StressError(f"{cell}: {extracted_netlist.name} has no MOSFET")
    ext_pins = set(subckt_pins(text, cell))
    cdl_pins, cdl = read_cdl_cell(Path(cdl_path), cell)
    pins = ext_pins & set(cdl_pins)

    def net_ok(e: str, c: str) -> bool:
        if e in pins:
            return c == e
        return c not in pins

    rows = []
    for f in fets:
        missing = [k for k in ("sa", "sb", "sd") if k not in f.params]
        if missing:
            raise StressError(f"{cell}: extracted device {f.name} has no {', '.join(missing)} "
                              f"(netlist written with stress=False?)")
        w, l = f.num("w", cell), f.num("l", cell)
        cands = []
        for c in cdl:
            if c.model != f.model or not _same(_cdl_num(c, "w", cell), w) or not _same(_cdl_num(c, "l", cell), l):
                continue
            if not (net_ok(f.gate, c.gate) and net_ok(f.bulk, c.bulk)):
                continue
            if not ((net_ok(f.drain, c.drain) and net_ok(f.source, c.source))
                    or (net_ok(f.drain, c.source) and net_ok(f.source, c.drain))):
                continue
            cands.append(c)
        row = {
            "device": f.name, "model": f.model, "w": w, "l": l,
            "drain": f.drain, "gate": f.gate, "source": f.source, "bulk": f.bulk,
            "sa": f.num("sa", cell), "sb": f.num("sb", cell), "sd": f.num("sd", cell),
            "nf": int(f.num("nf", cell)) if "nf" in f.params else 1,
            "cdl_device": None, "cdl_sa": None, "cdl_sb": None, "cdl_sd": None, "cdl_m": None,
        }
        if len(cands) == 1:
            c = cands[0]
            row.update(cdl_device=c.name, cdl_sa=_cdl_num(c, "sa", cell), cdl_sb=_cdl_num(c, "sb", cell),
                       cdl_sd=_cdl_num(c, "sd", cell),
                       cdl_m=int(_cdl_num(c, "m", cell)) if "m" in c.params else 1, pairing="unique")
        elif cands:
            row["pairing"] = "ambiguous: " + ", ".join(c.name for c in cands)
        else:
            row["pairing"] = "none"
        rows.append(row)
    return rows
