"""Extraction (Magic) and LVS (Netgen) of the four cells, with the real tools and the kit under $PDK_ROOT."""
from __future__ import annotations

import json
import os
import re
import stat
from pathlib import Path

import pytest

from heldreset_tables import layout
from heldreset_tables.layout import ExtractError, LvsError

CELLS = ["sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__buf_1",
         "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"]
DFF = "sky130_fd_sc_hd__dfrtp_1"


def _pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT must be set for these tests"
    assert Path(root).is_dir(), f"PDK_ROOT {root} is not a folder"
    return Path(root)


def _snapshot(root: Path) -> dict:
    """Every file and folder under root with its size and mtime."""
    snap = {}
    for dirpath, dirnames, filenames in os.walk(root):
        for name in dirnames + filenames:
            p = os.path.join(dirpath, name)
            st = os.lstat(p)
            snap[p] = (st.st_mtime_ns, st.st_size if not stat.S_ISDIR(st.st_mode) else 0)
        snap[dirpath] = (os.lstat(dirpath).st_mtime_ns, 0)
    return snap


@pytest.fixture(scope="module")
def all_cells(tmp_path_factory):
    root = _pdk_root()
    before = _snapshot(root)
    rundir = tmp_path_factory.mktemp("layout_all")
    netlists = layout.extract_all(CELLS, root, rundir)
    after = _snapshot(root)
    return rundir, netlists, before, after


@pytest.fixture(scope="module")
def dff_kit():
    return layout.kit_paths(_pdk_root(), DFF)


@pytest.fixture(scope="module")
def dff_extracted(tmp_path_factory, dff_kit):
    rundir = tmp_path_factory.mktemp("dff_extract")
    return layout.extract(DFF, dff_kit.mag, rundir, dff_kit.magicrc)


@pytest.fixture(scope="module")
def dff_ref_text(tmp_path_factory, dff_kit):
    d = tmp_path_factory.mktemp("dff_ref")
    return layout.cut_subckt(dff_kit.reference_spice, DFF, d / "ref.spice").read_text()


@pytest.fixture(scope="module")
def dff_good_report(tmp_path_factory, dff_kit, dff_extracted):
    """A real, clean Netgen report and JSON for dfrtp_1, for the parser tests."""
    rundir = tmp_path_factory.mktemp("dff_lvs")
    layout.lvs(DFF, dff_extracted, dff_kit.reference_spice, rundir, dff_kit.setup_tcl)
    return ((rundir / f"{DFF}.lvs.out").read_text(), (rundir / f"{DFF}.lvs.json").read_text())


# --------------------------------------------------------------------------------------------
# The four cells extract and pass LVS
# --------------------------------------------------------------------------------------------

@pytest.mark.slow
@pytest.mark.parametrize("cell", CELLS)
def test_cell_extracts_and_passes_lvs(all_cells, cell):
    rundir, netlists, _, _ = all_cells
    path = netlists[cell]
    assert path == rundir.resolve() / f"{cell}.ext.spice"
    assert path.is_file()
    assert (rundir / f"{cell}.ext").is_file(), "Magic's .ext must be written in the run folder"
    assert (rundir / f"{cell}.magic.log").is_file()
    rec = json.loads((rundir / f"{cell}.layout.json").read_text())
    assert rec["lvs"]["matched"] is True
    assert rec["lvs"]["property_errors"] == 0
    assert rec["lvs"]["verdict"].startswith("Circuits match uniquely")
    assert rec["lvs"]["devices"] == rec["transistors"] > 0
    assert rec["capacitors"] > 0 and rec["capacitance_F"] > 0
    print(f"{cell}: extract {rec['extract_seconds']} s, lvs {rec['lvs_seconds']} s")


@pytest.mark.slow
def test_dfrtp_has_parasitic_caps_and_kit_sizes(all_cells):
    rundir, netlists, _, _ = all_cells
    text = netlists[DFF].read_text()
    caps = [ln for ln in text.splitlines() if ln.startswith("C")]
    assert len(caps) > 20
    stats = layout.netlist_stats(text, DFF)
    assert stats["transistors"] == 28
    assert 1e-15 < stats["capacitance"] < 1e-12
    # Magic writes sizes in microns (the models' scale=1.0u): w=0.42 l=0.15
    assert re.search(r"\bw=0\.42 l=0\.15\b", text)


@pytest.mark.slow
def test_nothing_written_under_pdk_root(all_cells):
    _, _, before, after = all_cells
    added = sorted(set(after) - set(before))
    removed = sorted(set(before) - set(after))
    changed = sorted(p for p in before.keys() & after.keys() if before[p] != after[p])
    assert not added and not removed and not changed, (added[:5], removed[:5], changed[:5])


# --------------------------------------------------------------------------------------------
# Modified references: property errors and mismatches
# --------------------------------------------------------------------------------------------

def _lvs_against(tmp_path, dff_kit, extracted, ref_text):
    tmp_path.mkdir(parents=True, exist_ok=True)
    ref = tmp_path / "ref_modified.spice"
    ref.write_text(ref_text)
    return layout.lvs(DFF, extracted, ref, tmp_path / "run", dff_kit.setup_tcl)


def _scale_w(ref_text: str, device: str, factor: float) -> str:
    pat = re.compile(rf"^({re.escape(device)} .* w=)(\d+)u", re.M)
    m = pat.search(ref_text)
    assert m, f"{device} with w=...u not found in the kit subckt"
    new_w = round(int(m.group(2)) * factor)
    return pat.sub(lambda mm: f"{mm.group(1)}{new_w}u", ref_text, count=1)


@pytest.mark.slow
def test_reference_unchanged_passes(tmp_path, dff_kit, dff_extracted, dff_ref_text):
    s = _lvs_against(tmp_path, dff_kit, dff_extracted, dff_ref_text)
    assert s["matched"] and s["property_errors"] == 0 and s["devices"] == 28


@pytest.mark.slow
def test_width_doubled_fails_by_property_error(tmp_path, dff_kit, dff_extracted, dff_ref_text):
    bad = _scale_w(dff_ref_text, "X3", 2.0)
    assert bad != dff_ref_text
    with pytest.raises(LvsError) as ei:
        _lvs_against(tmp_path, dff_kit, dff_extracted, bad)
    assert ei.value.kind == "property"
    # Netgen said the circuits match; only the property errors fail it.
    report = (tmp_path / "run" / f"{DFF}.lvs.out").read_text()
    assert "Circuits match uniquely" in report and "Property errors were found" in report


@pytest.mark.slow
def test_width_tolerance_edges(tmp_path, dff_kit, dff_extracted, dff_ref_text):
    """The kit setup's W tolerance is 1 %: 0.5 % off passes, 2 % off fails.  This also shows
    0.42 (extracted) and 420000u (kit) are compared as the same number."""
    ok = _scale_w(dff_ref_text, "X3", 1.005)
    assert ok != dff_ref_text
    s = _lvs_against(tmp_path / "a", dff_kit, dff_extracted, ok)
    assert s["matched"] and s["property_errors"] == 0
    bad = _scale_w(dff_ref_text, "X3", 1.02)
    with pytest.raises(LvsError) as ei:
        _lvs_against(tmp_path / "b", dff_kit, dff_extracted, bad)
    assert ei.value.kind == "property"


def _kit_w_tolerance(setup_text: str, model: str) -> float:
    """The W tolerance the kit's Netgen setup gives ``model``: the ``tolerance {w X}`` of the
    ``set devices {}`` block that lists it (exactly one value, else the test cannot run)."""
    blocks = setup_text.split("set devices {}")
    mine = [b for b in blocks if re.search(rf"^\s*lappend devices {re.escape(model)}\s*$", b, re.M)]
    assert len(mine) == 1, f"{model} is listed in {len(mine)} device blocks of the Netgen setup"
    tols = set(re.findall(r"tolerance\s+\{w\s+([0-9.eE+-]+)\}", mine[0]))
    assert len(tols) == 1, f"W tolerance for {model} in the Netgen setup: {sorted(tols) or 'none found'}"
    return float(tols.pop())


SMALL = 0.0002     # 0.02 % of W past or short of the kit's tolerance


@pytest.mark.slow
@pytest.mark.parametrize("side,past", [(+1, True), (-1, True), (+1, False), (-1, False)],
                         ids=["wider-past", "narrower-past", "wider-inside", "narrower-inside"])
def test_width_just_past_the_kit_tolerance(tmp_path, dff_kit, dff_extracted, dff_ref_text, side, past):
    """The reference width of X3 (an nfet_01v8, w=420000u) scaled by 1 + (tol + SMALL) or
    1 - (tol + SMALL) must be a property error; by 1 + (tol - SMALL) or 1 - (tol - SMALL) it must
    pass.  tol is read from the kit's sky130A_setup.tcl ({w 0.01}).  Netgen divides |a - b| by the
    mean of the two widths (its report prints delta=1.01% for 0.42 against 0.424284), so the limits
    are 1.01005 and 0.99005, not 1.01 and 0.99; SMALL = 0.0002 is four times that 0.00005 offset,
    so each case lies 0.015 % to 0.025 % of W from Netgen's limit on its side (1.0102 and 0.9898
    past it, 1.0098 and 0.9902 inside), and 420000u scaled by it is still a whole number of u
    (424284u, 415716u, 424116u, 415884u)."""
    model = re.search(r"^X3 \S+ \S+ \S+ \S+ (\S+) ", dff_ref_text, re.M).group(1)
    assert model == "sky130_fd_pr__nfet_01v8"
    tol = _kit_w_tolerance(dff_kit.setup_tcl.read_text(), model)
    assert tol == 0.01
    factor = 1 + side * (tol + SMALL if past else tol - SMALL)
    ref = _scale_w(dff_ref_text, "X3", factor)
    assert ref != dff_ref_text
    if past:
        with pytest.raises(LvsError) as ei:
            _lvs_against(tmp_path, dff_kit, dff_extracted, ref)
        assert ei.value.kind == "property"
        report = (tmp_path / "run" / f"{DFF}.lvs.out").read_text()
        assert "Circuits match uniquely" in report and "Property errors were found" in report
    else:
        s = _lvs_against(tmp_path, dff_kit, dff_extracted, ref)
        assert s["matched"] and s["property_errors"] == 0


@pytest.mark.slow
def test_extracted_netlist_carries_stress(dff_extracted):
    """The fixtures above extract with stress parameters (the default), so every width case runs on
    the netlist that is simulated; its MOSFETs carry sa, sb, sd."""
    text = dff_extracted.read_text()
    fets = [ln for ln in text.splitlines() if ln.startswith("X")]
    assert len(fets) == 28
    assert all(re.search(r" sa=\S+ sb=\S+ sd=\S+$", ln) for ln in fets)


@pytest.mark.slow
def test_transistor_removed_is_mismatch(tmp_path, dff_kit, dff_extracted, dff_ref_text):
    bad = re.sub(r"^X3 .*\n", "", dff_ref_text, count=1, flags=re.M)
    assert bad != dff_ref_text
    with pytest.raises(LvsError) as ei:
        _lvs_against(tmp_path, dff_kit, dff_extracted, bad)
    assert ei.value.kind == "mismatch"


@pytest.mark.slow
def test_net_swapped_is_mismatch(tmp_path, dff_kit, dff_extracted, dff_ref_text):
    # X3's gate is D; tie it to CLK instead.
    bad = re.sub(r"^(X3 \S+) D ", r"\1 CLK ", dff_ref_text, count=1, flags=re.M)
    assert bad != dff_ref_text
    with pytest.raises(LvsError) as ei:
        _lvs_against(tmp_path, dff_kit, dff_extracted, bad)
    assert ei.value.kind == "mismatch"


@pytest.mark.slow
def test_pin_order_change_fails(tmp_path, dff_kit, dff_extracted, dff_ref_text):
    """Netgen matches pins by name; the positional order must still agree with the reference."""
    bad = dff_ref_text.replace(f".subckt {DFF} CLK D ", f".subckt {DFF} D CLK ", 1)
    assert bad != dff_ref_text
    with pytest.raises(LvsError) as ei:
        _lvs_against(tmp_path, dff_kit, dff_extracted, bad)
    assert ei.value.kind == "pins"


@pytest.mark.slow
def test_reference_without_the_cell_fails(tmp_path, dff_kit, dff_extracted, dff_ref_text):
    with pytest.raises(LvsError, match="no complete .subckt"):
        _lvs_against(tmp_path, dff_kit, dff_extracted, dff_ref_text.replace(DFF, "sky130_fd_sc_hd__other"))


# --------------------------------------------------------------------------------------------
# Garbled or missing inputs
# --------------------------------------------------------------------------------------------

def test_missing_mag_fails(tmp_path, dff_kit):
    with pytest.raises(ExtractError, match=DFF):
        layout.extract(DFF, tmp_path / f"{DFF}.mag", tmp_path / "run", dff_kit.magicrc)


def test_missing_magicrc_fails(tmp_path, dff_kit):
    with pytest.raises(ExtractError, match="rc file"):
        layout.extract(DFF, dff_kit.mag, tmp_path / "run", tmp_path / "none.magicrc")


def test_missing_magic_executable_fails(tmp_path, dff_kit):
    with pytest.raises(ExtractError, match="cannot run"):
        layout.extract(DFF, dff_kit.mag, tmp_path / "run", dff_kit.magicrc, magic=str(tmp_path / "magic"))


def _fake_tool(path: Path, body: str) -> str:
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(0o755)
    return str(path)


def test_magic_nonzero_exit_fails_with_log_tail(tmp_path, dff_kit):
    fake = _fake_tool(tmp_path / "magic", 'echo "layout read failed here"; exit 1')
    with pytest.raises(ExtractError) as ei:
        layout.extract(DFF, dff_kit.mag, tmp_path / "run", dff_kit.magicrc, magic=fake)
    assert DFF in str(ei.value) and "exited with 1" in str(ei.value)
    assert "layout read failed here" in str(ei.value)


def test_magic_writing_nothing_fails(tmp_path, dff_kit):
    fake = _fake_tool(tmp_path / "magic", f'echo "Cell {DFF} read from current working directory"; exit 0')
    with pytest.raises(ExtractError, match=r"\.ext"):
        layout.extract(DFF, dff_kit.mag, tmp_path / "run", dff_kit.magicrc, magic=fake)


def test_missing_netgen_executable_fails(tmp_path, dff_kit, dff_extracted):
    with pytest.raises(LvsError, match="cannot run") as ei:
        layout.lvs(DFF, dff_extracted, dff_kit.reference_spice, tmp_path, dff_kit.setup_tcl,
                   netgen=str(tmp_path / "netgen"))
    assert ei.value.kind == "tool"


def test_netgen_without_report_fails(tmp_path, dff_kit, dff_extracted):
    fake = _fake_tool(tmp_path / "netgen", "echo LVS Done.; exit 0")
    with pytest.raises(LvsError, match="wrote no") as ei:
        layout.lvs(DFF, dff_extracted, dff_kit.reference_spice, tmp_path / "run", dff_kit.setup_tcl, netgen=fake)
    assert ei.value.kind == "tool"


def test_netgen_nonzero_exit_fails(tmp_path, dff_kit, dff_extracted):
    fake = _fake_tool(tmp_path / "netgen", "echo broken; exit 3")
    with pytest.raises(LvsError, match="exited with 3") as ei:
        layout.lvs(DFF, dff_extracted, dff_kit.reference_spice, tmp_path / "run", dff_kit.setup_tcl, netgen=fake)
    assert ei.value.kind == "tool"


def test_empty_extracted_netlist_fails_lvs(tmp_path, dff_kit):
    empty = tmp_path / "empty.spice"
    empty.write_text("")
    with pytest.raises(LvsError, match="no complete .subckt") as ei:
        layout.lvs(DFF, empty, dff_kit.reference_spice, tmp_path / "run", dff_kit.setup_tcl)
    assert ei.value.kind == "tool"


def test_missing_extracted_netlist_fails_lvs(tmp_path, dff_kit):
    with pytest.raises(LvsError, match="not written"):
        layout.lvs(DFF, tmp_path / "none.spice", dff_kit.reference_spice, tmp_path / "run", dff_kit.setup_tcl)


def test_missing_setup_fails_lvs(tmp_path, dff_kit, dff_extracted):
    with pytest.raises(LvsError, match="setup"):
        layout.lvs(DFF, dff_extracted, dff_kit.reference_spice, tmp_path / "run", tmp_path / "none.tcl")


# --- the netlist gates: one transistor / some capacitance passes, none fails ------------------

_ONE_FET = "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"


def _netlist(tmp_path, body: str, name: str = "n.spice") -> Path:
    p = tmp_path / name
    p.write_text(f"* test\n.subckt {DFF} A Y VGND VNB\n{body}.ends\n")
    return p


def test_check_extracted_transistor_gate(tmp_path):
    ok = _netlist(tmp_path, _ONE_FET + "C0 Y VGND 0.01f\n", "ok.spice")
    assert layout.check_extracted(ok, DFF)["transistors"] == 1
    none = _netlist(tmp_path, "C0 Y VGND 0.01f\n", "none.spice")
    with pytest.raises(ExtractError, match="no transistor"):
        layout.check_extracted(none, DFF)


def test_check_extracted_capacitance_gate(tmp_path):
    ok = _netlist(tmp_path, _ONE_FET + "C0 Y VGND 0.001f\n", "ok.spice")
    assert layout.check_extracted(ok, DFF)["capacitance"] == pytest.approx(1e-18)
    zero = _netlist(tmp_path, _ONE_FET + "C0 Y VGND 0\n", "zero.spice")
    with pytest.raises(ExtractError, match="no parasitic capacitance"):
        layout.check_extracted(zero, DFF)
    nocap = _netlist(tmp_path, _ONE_FET, "nocap.spice")
    with pytest.raises(ExtractError, match="no parasitic capacitance"):
        layout.check_extracted(nocap, DFF)


def test_check_extracted_garbled(tmp_path):
    p = tmp_path / "g.spice"
    p.write_text(f".subckt {DFF} A Y\n" + _ONE_FET)          # no .ends
    with pytest.raises(ExtractError, match="no complete"):
        layout.check_extracted(p, DFF)
    q = _netlist(tmp_path, _ONE_FET + "C0 Y VGND lots\n", "q.spice")
    with pytest.raises(ExtractError, match="capacitor value"):
        layout.check_extracted(q, DFF)


# --- the report parser ---------------------------------------------------------------------------

@pytest.mark.slow
def test_parser_accepts_real_report(dff_good_report):
    text, js = dff_good_report
    s = layout.parse_lvs_report(text, js, DFF)
    assert s["matched"] and s["devices"] == 28 and s["nets"] == 21 and s["property_errors"] == 0


@pytest.mark.slow
def test_parser_truncated_report_fails(dff_good_report):
    text, js = dff_good_report
    cut = text[: text.index("Final result")]
    with pytest.raises(LvsError) as ei:
        layout.parse_lvs_report(cut, js, DFF)
    assert ei.value.kind == "report"
    with pytest.raises(LvsError):
        layout.parse_lvs_report(text[: len(text) // 2], js, DFF)
    with pytest.raises(LvsError):
        layout.parse_lvs_report("", js, DFF)


@pytest.mark.slow
def test_parser_garbled_verdict_fails(dff_good_report):
    text, js = dff_good_report
    garbled = text.replace("Final result: Circuits match uniquely.", "Final result: C#rc%its m@tch")
    assert garbled != text
    with pytest.raises(LvsError):
        layout.parse_lvs_report(garbled, js, DFF)
    blank = text.replace("Final result: Circuits match uniquely.", "Final result:")
    with pytest.raises(LvsError):
        layout.parse_lvs_report(blank, js, DFF)


@pytest.mark.slow
def test_parser_garbled_json_fails(dff_good_report):
    text, js = dff_good_report
    for bad in (js[: len(js) // 2], "", "{}", "[]", json.dumps([{"name": [DFF, DFF]}])):
        with pytest.raises(LvsError) as ei:
            layout.parse_lvs_report(text, bad, DFF)
        assert ei.value.kind == "report"


@pytest.mark.slow
def test_parser_text_and_json_disagree_fails(dff_good_report):
    text, js = dff_good_report
    data = json.loads(js)
    top = [e for e in data if isinstance(e, dict) and e.get("name") == [DFF, DFF]][-1]
    top["devices"][1][0][1] -= 1
    with pytest.raises(LvsError, match="JSON shows differences") as ei:
        layout.parse_lvs_report(text, json.dumps(data), DFF)
    assert ei.value.kind == "report"


@pytest.mark.slow
def test_parser_property_lines_fail_even_if_verdict_matches(dff_good_report):
    text, js = dff_good_report
    extra = text.replace("Netlists match uniquely.",
                         "Netlists match uniquely with property errors.\n"
                         "sky130_fd_pr__nfet_01v8:15 vs. sky130_fd_pr__nfet_01v8:3:\n"
                         " w circuit1: 0.42   circuit2: 0.84   (delta=66.7%, cutoff=1%)", 1)
    assert extra != text
    with pytest.raises(LvsError) as ei:
        layout.parse_lvs_report(extra, js, DFF)
    assert ei.value.kind == "property"
