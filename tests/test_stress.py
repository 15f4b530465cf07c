"""Stress (length-of-diffusion) parameters sa, sb, sd from the layout (heldreset_tables.stress) and
their place in the extracted netlists (layout.extract), with Magic, Netgen and the kit under
$PDK_ROOT.  The geometry cases state the rectangles read from the kit's .mag files and the
arithmetic; the .ext unit of these layouts is 0.005 um (Magic writes l=30 for the 0.15 um gate)."""
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from heldreset_tables import layout, stress
from heldreset_tables.layout import ExtractError
from heldreset_tables.stress import Rect, StressError

ROOT = Path(__file__).resolve().parent.parent
INV1 = "sky130_fd_sc_hd__inv_1"
INV4 = "sky130_fd_sc_hd__inv_4"
DFF = "sky130_fd_sc_hd__dfrtp_1"
LVS_CELLS = [INV1, INV4, "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__nand2_1", DFF]
UNIT = 0.005          # um per .ext / .mag unit in these layouts (magscale 1 2)


def _pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT must be set for these tests"
    assert Path(root).is_dir(), f"PDK_ROOT {root} is not a folder"
    return Path(root)


def _kit(cell):
    return layout.kit_paths(_pdk_root(), cell)


def _mag_layers(cell):
    mag = _kit(cell).mag
    assert mag.is_file(), f"no layout {mag}"
    return stress.read_mag(mag.read_text(), mag.name)


def _fets(path: Path, cell: str) -> dict[str, stress.NetlistFet]:
    return {f.name: f for f in stress.read_netlist_fets(path.read_text(), cell)}


def _assert_rects(layers, layer, rects):
    """The stated coordinates are the kit's: every rect named in a test is in the .mag."""
    for r in rects:
        assert Rect(*r) in layers.get(layer, []), f"{layer} rect {r} not in the layout"


@pytest.fixture(scope="module")
def with_stress(tmp_path_factory):
    """The five cells extracted with stress (the default) and checked by LVS."""
    rundir = tmp_path_factory.mktemp("stress_on")
    return rundir, layout.extract_all(LVS_CELLS, _pdk_root(), rundir)


@pytest.fixture(scope="module")
def without_stress(tmp_path_factory):
    rundir = tmp_path_factory.mktemp("stress_off")
    return rundir, layout.extract_all([INV4, DFF], _pdk_root(), rundir, stress=False)


# --------------------------------------------------------------------------------------------
# Geometry: each case computed from the rectangles of the kit's .mag (listed in its docstring) and the
# expected values written into the test
# --------------------------------------------------------------------------------------------

def test_inv_1_one_finger_geometry():
    """inv_1, sky130_fd_sc_hd__inv_1.mag:
    pfet gate  scpmoshvt 120 297 150 497   -> L = 30 (0.15 um), W = 200 (1.0 um), channel along x
    pdiff left of it spans x 68..120 on every row (rects 68 485 120 497 ... 68 297 120 315, with
    pdiffc 76 451 110 485 etc. inside), right of it x 150..202 (150 485 202 497 ... 150 297 202 315).
    sa = 120 - 68 = 52 units = 0.26 um; sb = 202 - 150 = 52 units = 0.26 um; no other gate on the
    diffusion, so sd = 0.
    nfet gate  scnmos 120 47 150 177, ndiff 68..120 and 150..202 -> sa = sb = 0.26 um, sd = 0."""
    layers = _mag_layers(INV1)
    _assert_rects(layers, "scpmoshvt", [(120, 297, 150, 497)])
    _assert_rects(layers, "pdiff", [(68, 485, 120, 497), (68, 297, 120, 315), (150, 485, 202, 497),
                                    (150, 297, 202, 315)])
    _assert_rects(layers, "scnmos", [(120, 47, 150, 177)])
    _assert_rects(layers, "ndiff", [(68, 165, 120, 177), (68, 47, 120, 63), (150, 165, 202, 177),
                                    (150, 47, 202, 63)])
    for tile in (Rect(120, 297, 121, 298), Rect(120, 47, 121, 48)):      # Magic's .ext gate tiles
        g = stress.device_geometry(layers, tile, f"{INV1} test")
        assert g.axis == "x" and g.L == 30
        assert g.sa == 52 and g.sb == 52 and g.sd == 0
        assert g.sa * UNIT == pytest.approx(0.26) and g.sb * UNIT == pytest.approx(0.26)
        assert all(s.sa == 52 and s.sb == 52 for s in g.slices)


@pytest.mark.slow
def test_inv_1_netlist_values(with_stress):
    _, nets = with_stress
    fets = _fets(nets[INV1], INV1)
    assert len(fets) == 2
    for f in fets.values():
        assert (f.params["sa"], f.params["sb"], f.params["sd"]) == ("0.26", "0.26", "0"), f


INV4_GATES = [(89, 119), (173, 203), (257, 287), (341, 371)]


def test_inv_4_outer_and_inner_fingers_geometry():
    """inv_4, sky130_fd_sc_hd__inv_4.mag: four pfet gates scpmoshvt x 89..119, 173..203, 257..287,
    341..371 (y 297..497), one continuous pdiff from x 37 (rects 37 485 89 497, 37 297 89 315, ...)
    to x 423 (371 485 423 497, 371 297 423 451).  Gate-to-gate spacing 173 - 119 = 54 units.
    Outer finger (gate 89..119):  sa = 89 - 37 = 52 -> 0.26 um;  sb = 423 - 119 = 304 -> 1.52 um;
    Inner finger (gate 173..203): sa = 173 - 37 = 136 -> 0.68 um; sb = 423 - 203 = 220 -> 1.10 um;
    the mirror images: gate 257..287 sa 1.10 sb 0.68, gate 341..371 sa 1.52 sb 0.26;
    sd = 54 -> 0.27 um for all four.  The nfets (scnmos, y 47..177, ndiff x 37..423) have the same x."""
    layers = _mag_layers(INV4)
    _assert_rects(layers, "scpmoshvt", [(a, 297, b, 497) for a, b in INV4_GATES])
    _assert_rects(layers, "scnmos", [(a, 47, b, 177) for a, b in INV4_GATES])
    _assert_rects(layers, "pdiff", [(37, 485, 89, 497), (37, 297, 89, 315), (371, 485, 423, 497),
                                    (371, 297, 423, 451)])
    _assert_rects(layers, "ndiff", [(37, 93, 89, 177), (37, 47, 89, 59), (371, 94, 423, 177),
                                    (371, 47, 423, 60)])
    expect = {89: (52, 304), 173: (136, 220), 257: (220, 136), 341: (304, 52)}
    for y in (297, 47):
        for x0, (sa, sb) in expect.items():
            g = stress.device_geometry(layers, Rect(x0, y, x0 + 1, y + 1), f"{INV4} test")
            assert (g.sa, g.sb, g.sd) == (sa, sb, 54), (x0, y, g)
    assert 52 * UNIT == pytest.approx(0.26) and 304 * UNIT == pytest.approx(1.52)
    assert 136 * UNIT == pytest.approx(0.68) and 220 * UNIT == pytest.approx(1.10) and 54 * UNIT == pytest.approx(0.27)


@pytest.mark.slow
def test_inv_4_netlist_values(with_stress):
    """In the netlist the outer fingers are the lines with a 0.26 um^2 (pfet) or 0.169 um^2 (nfet)
    end diffusion area; the inner ones have 0.135 / 0.08775 on both sides."""
    _, nets = with_stress
    fets = _fets(nets[INV4], INV4)
    assert len(fets) == 8
    seen = {"outer": 0, "inner": 0}
    for f in fets.values():
        end_area = {"sky130_fd_pr__pfet_01v8_hvt": "0.26", "sky130_fd_pr__nfet_01v8": "0.169"}[f.model]
        kind = "outer" if end_area in (f.params["ad"], f.params["as"]) else "inner"
        seen[kind] += 1
        pair = {f.params["sa"], f.params["sb"]}
        assert pair == ({"0.26", "1.52"} if kind == "outer" else {"0.68", "1.1"}), f
        assert f.params["sd"] == "0.27"
    assert seen == {"outer": 4, "inner": 4}


# --------------------------------------------------------------------------------------------
# Jogged diffusion: BSIM4 weighting
# --------------------------------------------------------------------------------------------

def test_effective_distance_weighting():
    """1/(s_eff + L/2) = sum (w_i/W)/(s_i + L/2).  Slices (72 units at 50) and (128 at 66), L = 30:
    0.36/65 + 0.64/81 = 0.00553846 + 0.00790123 = 0.01343969 -> 1/that = 74.4065 -> s_eff = 59.4065
    units = 0.297033 um."""
    s = stress.effective_distance([(72, 50), (128, 66)], 30)
    assert s == pytest.approx(59.4065, abs=1e-3)
    assert s * UNIT == pytest.approx(0.297033, abs=1e-6)
    assert stress.effective_distance([(100, 40)], 30) == pytest.approx(40)
    assert stress.effective_distance([(50, 40), (50, 40)], 30) == pytest.approx(40)
    with pytest.raises(StressError):
        stress.effective_distance([], 30)


def test_jogged_synthetic_rects():
    """A pfet gate 100..130 x 0..200; on its left the pdiff is 50 units deep for y 0..72 and 66
    units deep for y 72..200 (a jog); on its right 52 deep everywhere.  sa = 59.4065 units
    (test_effective_distance_weighting), sb = 52, no neighbour: sd = 0."""
    layers = {
        "scpmoshvt": [Rect(100, 0, 130, 200)],
        "pdiff": [Rect(50, 0, 100, 72), Rect(34, 72, 100, 200), Rect(130, 0, 182, 200)],
    }
    g = stress.device_geometry(layers, Rect(100, 0, 101, 1), "synthetic")
    assert [(s.w, s.sa, s.sb) for s in g.slices] == [(72, 50, 52), (128, 66, 52)]
    assert g.sa == pytest.approx(59.4065, abs=1e-3) and g.sb == 52 and g.sd == 0


def test_dfrtp_1_q_pfet_jog():
    """dfrtp_1's Q pull-up (scpmoshvt 1731 297 1761 497, W 200 = 1 um): on its left the pdiff
    ends at x 1681 for y 297..369 (rect 1681 297 1731 369: 50 units = 0.25 um over 72 = 0.36 um)
    and at x 1665 for y 369..497 (rects 1665 369 1731 383 ... 1665 485 1731 497: 66 units = 0.33 um
    over 128 = 0.64 um); on its right x 1761..1813 (52 units = 0.26 um) everywhere.
    sa_eff = 59.4065 units = 0.29703 um, sb = 0.26 um, no neighbouring gate: sd = 0."""
    layers = _mag_layers(DFF)
    _assert_rects(layers, "scpmoshvt", [(1731, 297, 1761, 497)])
    _assert_rects(layers, "pdiff", [(1681, 297, 1731, 369), (1665, 369, 1731, 383), (1665, 485, 1731, 497),
                                    (1761, 297, 1813, 347), (1761, 449, 1813, 497)])
    g = stress.device_geometry(layers, Rect(1731, 297, 1732, 298), f"{DFF} test")
    assert g.sa == pytest.approx(59.4065, abs=1e-3) and g.sb == 52 and g.sd == 0
    assert stress.fmt_um(g.sa * UNIT) == "0.29703"


@pytest.mark.slow
def test_dfrtp_1_q_pfet_netlist(with_stress):
    _, nets = with_stress
    q = [f for f in _fets(nets[DFF], DFF).values()
         if f.model == "sky130_fd_pr__pfet_01v8_hvt" and {f.drain, f.source} == {"Q", "VPWR"}]
    assert len(q) == 1
    assert (q[0].params["sa"], q[0].params["sb"], q[0].params["sd"]) == ("0.29703", "0.26", "0")


# --------------------------------------------------------------------------------------------
# More synthetic geometry
# --------------------------------------------------------------------------------------------

def _two_fingers():
    # nfet gates 100..130 and 184..214 on one ndiff 48..266, channel along x, W = 130
    return {"scnmos": [Rect(100, 0, 130, 130), Rect(184, 0, 214, 130)],
            "ndiff": [Rect(48, 0, 100, 130), Rect(130, 0, 184, 130), Rect(214, 0, 266, 130)]}


def test_walk_crosses_the_other_gate_and_sd():
    layers = _two_fingers()
    a = stress.device_geometry(layers, Rect(100, 0, 101, 1), "left finger")
    b = stress.device_geometry(layers, Rect(184, 0, 185, 1), "right finger")
    assert (a.sa, a.sb, a.sd) == (52, 266 - 130, 54)
    assert (b.sa, b.sb, b.sd) == (184 - 48, 52, 54)


def test_channel_along_y_is_rotated():
    rot = {k: [r.swapped() for r in v] for k, v in _two_fingers().items()}
    g = stress.device_geometry(rot, Rect(0, 100, 1, 101), "rotated")
    assert g.axis == "y" and (g.sa, g.sb, g.sd, g.L, g.W) == (52, 136, 54, 30, 130)


def test_diffusion_narrower_than_gate_on_one_side():
    """The left diffusion covers only y 0..50 of the gate edge: the slice y 50..100 counts with
    distance 0.  sa: 1/(s + 15) = 0.5/(52 + 15) + 0.5/(0 + 15) -> s = 1/(0.5/67 + 0.5/15) - 15."""
    layers = {"scnmos": [Rect(100, 0, 130, 100)],
              "ndiff": [Rect(48, 0, 100, 50), Rect(130, 0, 182, 100)]}
    g = stress.device_geometry(layers, Rect(100, 0, 101, 1), "narrow")
    assert g.sa == pytest.approx(1 / (0.5 / 67 + 0.5 / 15) - 15)
    assert g.sb == 52


def test_gate_with_diffusion_on_one_side_only_is_refused():
    layers = {"scnmos": [Rect(100, 0, 130, 100)], "ndiff": [Rect(130, 0, 182, 100)]}
    with pytest.raises(StressError, match=r"one-sided: .*touches n-diffusion on right; need exactly two"):
        stress.device_geometry(layers, Rect(100, 0, 101, 1), "one-sided")


def test_butted_tap_is_refused():
    layers = _two_fingers()
    layers["psubdiff"] = [Rect(20, 0, 48, 130)]
    with pytest.raises(StressError, match="butted"):
        stress.device_geometry(layers, Rect(100, 0, 101, 1), "cellX device 0")


def test_gate_tile_not_on_gate_layer_is_refused():
    with pytest.raises(StressError, match=r"cellX device 3.*not inside any rect of a gate layer"):
        stress.device_geometry(_two_fingers(), Rect(50, 0, 51, 1), "cellX device 3")


def test_bent_gate_is_refused():
    layers = {"scnmos": [Rect(100, 0, 130, 100), Rect(100, 100, 200, 130)], "ndiff": [Rect(48, 0, 100, 100)]}
    with pytest.raises(StressError, match="not one rectangle"):
        stress.device_geometry(layers, Rect(100, 0, 101, 1), "bent")


def test_fmt_um():
    assert stress.fmt_um(52 * UNIT) == "0.26"
    assert stress.fmt_um(220 * UNIT) == "1.1"
    assert stress.fmt_um(0.0) == "0"
    assert stress.fmt_um(59.40653 * UNIT) == "0.29703"


# --------------------------------------------------------------------------------------------
# Garbled or missing inputs: clear errors naming the cell and the device
# --------------------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def inv4_files(without_stress):
    rundir, nets = without_stress
    return ((rundir / f"{INV4}.mag").read_text(), (rundir / f"{INV4}.ext").read_text(),
            nets[INV4].read_text())


@pytest.mark.slow
def test_annotate_matches_extract(inv4_files, with_stress):
    """stress.annotate on the stress=False files gives the netlist extract() writes with stress."""
    mag, ext, net = inv4_files
    _, nets = with_stress
    assert stress.annotate(INV4, mag, ext, net) == nets[INV4].read_text()


@pytest.mark.slow
def test_ext_gate_tile_off_gate_layer_names_cell_and_device(inv4_files):
    mag, ext, net = inv4_files
    lines = ext.splitlines()
    i = next(k for k, ln in enumerate(lines) if ln.startswith("device ") and " 341 297 342 298 " in ln)
    lines[i] = lines[i].replace(" 341 297 342 298 ", " 0 600 1 601 ")
    with pytest.raises(StressError) as ei:
        stress.annotate(INV4, mag, "\n".join(lines) + "\n", net)
    msg = str(ei.value)
    assert INV4 in msg and ".ext device" in msg and "sky130_fd_pr__pfet_01v8_hvt" in msg
    assert "not inside any rect of a gate layer" in msg


@pytest.mark.slow
def test_unpairable_netlist_device_names_it(inv4_files):
    mag, ext, net = inv4_files
    bad = re.sub(r"^(X3 .* as=)0\.135 ", r"\g<1>0.14 ", net, count=1, flags=re.M)
    assert bad != net
    with pytest.raises(StressError, match=rf"{INV4}: netlist device X3 .*cannot pair"):
        stress.annotate(INV4, mag, ext, bad)


@pytest.mark.slow
def test_missing_netlist_line_names_the_ext_device(inv4_files):
    mag, ext, net = inv4_files
    bad = re.sub(r"^X1 .*\n", "", net, count=1, flags=re.M)
    with pytest.raises(StressError, match=rf"{INV4}: .*cannot pair"):
        stress.annotate(INV4, mag, ext, bad)


@pytest.mark.slow
def test_garbled_ext_and_mag(inv4_files):
    mag, ext, net = inv4_files
    with pytest.raises(StressError, match=rf"{INV4}: .*no 'scale' line"):
        stress.annotate(INV4, mag, re.sub(r"^scale .*\n", "", ext, flags=re.M), net)
    cut = re.sub(r'^(device msubckt \S+ 89 47 90 48 .*?) "VGND" .*$', r"\1", ext, count=1, flags=re.M)
    assert cut != ext
    with pytest.raises(StressError, match=rf"{INV4}: .*device \d+, sky130_fd_pr__nfet_01v8"):
        stress.annotate(INV4, mag, cut, net)
    with pytest.raises(StressError, match=r"no '<< end >>'"):
        stress.annotate(INV4, mag[: mag.index("<< labels >>")], ext, net)
    with pytest.raises(StressError, match=r"line \d+ in << pdiff >>: cannot read"):
        stress.annotate(INV4, mag.replace("rect 37 485 89 497", "rect 37 485 89", 1), ext, net)
    with pytest.raises(StressError, match="already has sa"):
        stress.annotate(INV4, mag, ext, stress.annotate(INV4, mag, ext, net))


@pytest.mark.slow
def test_extract_wraps_stress_error(tmp_path, monkeypatch):
    """A layout Magic extracts but the stress reader refuses fails the extraction, naming the cell."""
    k = _kit(INV1)
    mag = tmp_path / "src" / f"{INV1}.mag"
    mag.parent.mkdir()
    # A psubdiff rect butted against the left end of the nfet's diffusion (x 68): Magic extracts the
    # same two transistors; the stress module refuses the butted junction.
    text = k.mag.read_text().replace("<< ndiffc >>", "<< psubdiff >>\nrect 40 47 68 177\n<< ndiffc >>", 1)
    mag.write_text(text)
    with pytest.raises(ExtractError, match=rf"stress parameters: {INV1}: .*butted"):
        layout.extract(INV1, mag, tmp_path / "run", k.magicrc)


# --------------------------------------------------------------------------------------------
# LVS with stress, stress off, determinism
# --------------------------------------------------------------------------------------------

@pytest.mark.slow
@pytest.mark.parametrize("cell", LVS_CELLS)
def test_lvs_clean_with_stress(with_stress, cell):
    import json
    rundir, nets = with_stress
    rec = json.loads((rundir / f"{cell}.layout.json").read_text())
    assert rec["stress"] is True
    assert rec["lvs"]["matched"] and rec["lvs"]["property_errors"] == 0
    fets = _fets(nets[cell], cell)
    # Netgen merges parallel fingers (inv_4: 8 transistors compare as 2 devices)
    assert len(fets) == rec["transistors"] >= rec["lvs"]["devices"] > 0
    for f in fets.values():
        for k in ("sa", "sb", "sd"):
            assert k in f.params and float(f.params[k]) >= 0, (cell, f)
        assert float(f.params["sa"]) > 0 and float(f.params["sb"]) > 0
    print(f"{cell}: extract {rec['extract_seconds']} s, lvs {rec['lvs_seconds']} s")


@pytest.mark.slow
def test_stress_off_is_the_plain_netlist(with_stress, without_stress):
    _, on = with_stress
    _, off = without_stress
    for cell in (INV4, DFF):
        plain = off[cell].read_text()
        assert not re.search(r"\b(sa|sb|sd|nf)=", plain)
        stripped = re.sub(r" sa=\S+ sb=\S+ sd=\S+$", "", on[cell].read_text(), flags=re.M)
        assert stripped == plain


@pytest.mark.slow
def test_same_text_every_run(tmp_path, with_stress):
    _, nets = with_stress
    again = layout.extract_all([INV4, DFF], _pdk_root(), tmp_path)
    for cell in (INV4, DFF):
        assert again[cell].read_text() == nets[cell].read_text()


@pytest.mark.slow
def test_netgen_setup_ignores_stress_properties(tmp_path, with_stress):
    """The kit's Netgen setup deletes sa sb sd nf from the MOSFET properties before comparing
    ('property ... delete as ad ps pd mult sa sb sd nf ...'), so a reference without them (the kit
    netlist) or with other values matches; the W check stays (tests/test_layout.py)."""
    setup = _kit(DFF).setup_tcl.read_text()
    assert re.search(r"delete as ad ps pd mult sa sb sd nf\b", setup)
    rundir, nets = with_stress
    ref = layout.cut_subckt(_kit(DFF).reference_spice, DFF, tmp_path / "ref.spice").read_text()
    odd = re.sub(r"^(X3 .*)$", r"\1 sa=5 sb=7 sd=9", ref, count=1, flags=re.M)
    assert odd != ref
    (tmp_path / "odd.spice").write_text(odd)
    s = layout.lvs(DFF, nets[DFF], tmp_path / "odd.spice", tmp_path / "run", _kit(DFF).setup_tcl)
    assert s["matched"] and s["property_errors"] == 0


# --------------------------------------------------------------------------------------------
# Report rows against the kit CDL
# --------------------------------------------------------------------------------------------

def _cdl():
    return _pdk_root() / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "cdl" / "sky130_fd_sc_hd.cdl"


@pytest.mark.slow
def test_stress_rows_inv_4(with_stress):
    _, nets = with_stress
    rows = stress.stress_rows(INV4, nets[INV4], _cdl())
    assert len(rows) == 8
    by_model = {}
    for r in rows:
        by_model.setdefault(r["model"], []).append(r)
        assert r["pairing"] == "unique"
        assert (r["cdl_sa"], r["cdl_sb"], r["cdl_sd"], r["cdl_m"]) == (0.265, 0.265, 0.28, 4)
        assert r["gate"] == "A" and r["nf"] == 1 and r["l"] == 0.15
        assert r["sd"] == 0.27
    assert len(by_model["sky130_fd_pr__pfet_01v8_hvt"]) == 4 and len(by_model["sky130_fd_pr__nfet_01v8"]) == 4
    assert {r["cdl_device"] for r in by_model["sky130_fd_pr__pfet_01v8_hvt"]} == {"MMIP1"}
    assert {r["cdl_device"] for r in by_model["sky130_fd_pr__nfet_01v8"]} == {"MMIN1"}
    for rs in by_model.values():
        assert sorted(sorted((r["sa"], r["sb"])) for r in rs) == [[0.26, 1.52], [0.26, 1.52], [0.68, 1.1],
                                                                   [0.68, 1.1]]


@pytest.mark.slow
def test_stress_rows_dfrtp_1_unique_and_ambiguous(with_stress):
    _, nets = with_stress
    rows = stress.stress_rows(DFF, nets[DFF], _cdl())
    assert len(rows) == 28
    q = [r for r in rows if r["model"].endswith("pfet_01v8_hvt") and {r["drain"], r["source"]} == {"Q", "VPWR"}]
    assert len(q) == 1 and q[0]["pairing"] == "unique" and q[0]["cdl_device"]
    assert (q[0]["sa"], q[0]["sb"], q[0]["sd"]) == (0.29703, 0.26, 0.0)
    amb = [r for r in rows if r["pairing"].startswith("ambiguous")]
    assert amb, "internal-net devices with several CDL candidates must say so"
    for r in amb:
        assert r["cdl_device"] is None and r["cdl_sa"] is None
    assert all(r["pairing"] != "none" for r in rows)


@pytest.mark.slow
def test_stress_rows_refuses_plain_netlist_and_missing_files(tmp_path, without_stress):
    _, off = without_stress
    with pytest.raises(StressError, match=rf"{INV4}: extracted device X0 has no sa"):
        stress.stress_rows(INV4, off[INV4], _cdl())
    with pytest.raises(StressError, match="no CDL netlist"):
        stress.stress_rows(INV4, off[INV4], tmp_path / "none.cdl")
    with pytest.raises(StressError, match="no extracted netlist"):
        stress.stress_rows(INV4, tmp_path / "none.spice", _cdl())


# --------------------------------------------------------------------------------------------
# The command
# --------------------------------------------------------------------------------------------

def _cli(args, env=None):
    e = dict(os.environ if env is None else env)
    e["PYTHONPATH"] = str(ROOT / "src")
    return subprocess.run([sys.executable, "-m", "heldreset_tables", *args], capture_output=True, text=True,
                          env=e, cwd=ROOT, stdin=subprocess.DEVNULL)


@pytest.mark.slow
def test_cli_extract_inv_4(tmp_path):
    out = tmp_path / "out"
    p = _cli(["extract", INV4, "--out", str(out)])
    assert p.returncode == 0, p.stderr
    netlist = out / f"{INV4}.ext.spice"
    assert p.stdout.strip() == str(netlist.resolve())
    for name in (f"{INV4}.lvs.out", f"{INV4}.lvs.json", f"{INV4}.layout.json"):
        assert (out / name).is_file(), name
    fets = _fets(netlist, INV4)
    assert len(fets) == 8
    assert all(all(k in f.params for k in ("sa", "sb", "sd")) for f in fets.values())


def test_cli_extract_unknown_cell(tmp_path):
    p = _cli(["extract", "sky130_fd_sc_hd__nosuch_1", "--out", str(tmp_path / "o")])
    assert p.returncode == 2
    assert "sky130_fd_sc_hd__nosuch_1" in p.stderr and "no layout" in p.stderr
    assert "Traceback" not in p.stderr
    assert not (tmp_path / "o").exists()


def test_cli_extract_without_pdk_root(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    p = _cli(["extract", INV4, "--out", str(tmp_path / "o")], env=env)
    assert p.returncode == 2
    assert INV4 in p.stderr and "PDK_ROOT" in p.stderr and "Traceback" not in p.stderr
