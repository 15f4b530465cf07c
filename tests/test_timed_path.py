"""Sign-off item f: the timed path of "Cell characterisation data", section 7
(FF1/Q -> inv_1 -> nand2_1 -> FF2/D), OpenSTA on our Liberty against one ngspice transient of the
extracted netlists.  The accuracy check runs on libs/ungated/ (every measured table; the written library
holds whole cells only: a cell with any table that missed the kit gate is left out of it whole), so that
it checks every table on the path whatever the gate left out.  On the written library itself the path is
timed when it holds every cell of the path (read at import from the committed file); while a cell of the
path is left out, the check cannot run there and UNMET.md must say so
(test_timed_path_on_the_written_library).  A missing library fails these tests."""
from __future__ import annotations

import copy
import json
import re
from pathlib import Path

import numpy as np
import pytest

from heldreset_tables import kit, layout, spec as specmod, timedpath as tp
from heldreset_tables.timedpath import TimedPathError

REPO = Path(__file__).resolve().parent.parent
SPEC = REPO / "spec" / "tt.toml"
CELLS = [tp.DFF, tp.INV, tp.NAND]


@pytest.fixture(scope="module")
def spec():
    return specmod.load(SPEC, tools=("ngspice", "sta"))


@pytest.fixture(scope="module")
def written_lib(spec) -> Path:
    lib = REPO / spec.liberty_out
    assert lib.is_file(), f"written library {spec.liberty_out} is missing: the timed path cannot be checked"
    return lib


@pytest.fixture(scope="module")
def real_lib(spec, written_lib) -> Path:
    lib = written_lib.parent / "ungated" / written_lib.name
    assert lib.is_file(), f"ungated library {lib} is missing: the timed path cannot be checked"
    return lib


PATH_ARCS = [(tp.DFF, "Q", "rising_edge"), (tp.DFF, "D", "setup_rising"), (tp.INV, "Y", "combinational"),
             (tp.NAND, "Y", "combinational")]
PATH_ROW = "timed path on the written library (section 7: FF1/Q -> inv_1 -> nand2_1 -> FF2/D)"
# The cells of the path the committed written library does not hold, read at import (None: no library).
_WRITTEN = REPO / specmod.load(SPEC, check_kit=False, tools=()).liberty_out
PATH_ABSENT = (sorted({c for c, _, _ in PATH_ARCS} - set(kit.cell_names(_WRITTEN))) if _WRITTEN.is_file()
               else None)


def _unmet_rows() -> dict[str, str]:
    out = {}
    for ln in (REPO / "UNMET.md").read_text().splitlines():
        m = re.fullmatch(r"\| (.+) \| (.+) \|", ln)
        if m:
            out[m.group(1)] = m.group(2)
    return out


def test_timed_path_on_the_written_library(spec, written_lib, request, tmp_path):
    """The path timed on the written library when it holds every cell of the path (whole cells: then
    every arc of PATH_ARCS, which is checked); otherwise the check cannot run there, and UNMET.md lists it
    with the cells left out of the written library whole (each also a row of its own, and in the run
    summary's cells_left_out) and where the check runs instead."""
    rows = _unmet_rows()
    if PATH_ABSENT:
        why = rows.get(PATH_ROW)
        assert why, f"the path cannot be timed on the written library ({PATH_ABSENT}) and UNMET.md does not say so"
        assert why.startswith("cannot run") and "left out of the written library whole" in why, why
        assert "libs/ungated" in why and "tests/test_timed_path.py" in why, why
        summary = json.loads((REPO / spec.reports / f"{spec.corner}.json").read_text())
        for c in PATH_ABSENT:
            assert c.removeprefix("sky130_fd_sc_hd__") in why, (c, why)
            assert c in summary["cells_left_out"], c
            assert f"cell {c} left out of the written library ({spec.corner})" in rows, c
        return
    assert PATH_ROW not in rows, "a stale UNMET.md row"
    for c, p, t in PATH_ARCS:
        assert any(x.timing_type == t for x in kit.kit_cell_info(written_lib, c).pins[p].timings), (c, p, t)
    result = tp.timed_path(written_lib, request.getfixturevalue("netlists"), spec, tmp_path)
    tp.check_timed_path(result, spec.timed_path["tolerance"])


@pytest.fixture(scope="module")
def netlists(tmp_path_factory, spec):
    return layout.extract_all(CELLS, spec.pdk_root, tmp_path_factory.mktemp("tp_extract"))


@pytest.fixture(scope="module")
def real(tmp_path_factory, spec, real_lib, netlists):
    work = tmp_path_factory.mktemp("tp_real")
    return tp.timed_path(real_lib, netlists, spec, work), work


def _with_sta_arrivals(result: dict, rise: float | None = None, fall: float | None = None) -> dict:
    """A copy of result whose STA arrivals are the simulated ones times the given factors."""
    r = copy.deepcopy(result)
    for edge, f in (("rise", rise), ("fall", fall)):
        if f is not None:
            r["sta"][edge]["arrival"] = r["sim"][edge]["arrival"] * f
    return r


# --------------------------------------------------------------------------------------------------
# the real library


@pytest.mark.slow
def test_real_library_agrees_with_simulation(real, spec):
    result, work = real
    summary = tp.check_timed_path(result, spec.timed_path["tolerance"])
    print(tp.format_summary(summary))
    for e in tp.EDGES:
        s = summary[e]
        assert 0.1 < s["sim"] < 2.0 and 0.1 < s["sta"] < 2.0, s
        assert s["error"] == pytest.approx(abs(s["sta"] - s["sim"]) / s["sim"])
        assert s["error"] <= spec.timed_path["tolerance"]
    assert (work / "timed_path.json").is_file()
    assert (work / "sim" / ".spiceinit").read_text() == tp.spiceinit_source(spec).read_text()


@pytest.mark.slow
def test_real_path_first_arc_edges_and_loads(real, spec):
    result, _ = real
    for e in tp.EDGES:
        rep = result["sta"][e]
        pins = rep["pins"]
        assert (pins[0]["pin"], pins[1]["pin"]) == ("FF1/CLK", "FF1/Q")
        assert pins[0]["cell"] == pins[1]["cell"] == tp.DFF
        assert [p["edge"] for p in pins] == list(tp.expected_edges(e))
        assert pins[-1]["pin"] == "FF2/D" and pins[-1]["edge"] == ("^" if e == "rise" else "v")
        assert pins[0]["slew"] == pytest.approx(spec.timed_path["clock_transition"] / 1e-9, abs=1e-6)
        assert rep["arrival"] == pins[-1]["time"]
        # simulated edges: Q1 and D move the same way, n1 the other way
        s = result["sim"][e]
        assert s["q1_edge"] == s["d_edge"] == e
        assert s["n1_edge"] == ("fall" if e == "rise" else "rise")
        assert 0 < s["q1_arrival"] < s["n1_arrival"] < s["arrival"]
        # each driver's load is the Liberty pin capacitance of its load plus the wire load
        wire = spec.timed_path["wire_load"] / 1e-12
        for p in pins:
            if p["pin"] in tp.DRIVER_LOADS:
                want = result["sta"]["expected_loads"][p["pin"]]["rise" if p["edge"] == "^" else "fall"]
                assert p["cap"] == pytest.approx(want, abs=2e-6)
                assert want > wire


@pytest.mark.slow
def test_deck_settings(real, spec):
    _, work = real
    deck = (work / "sim" / "timed_path.sp").read_text()
    assert deck.count(".lib ") == 1 and f'.lib "{spec.models}" tt' in deck
    assert ".temp 25" in deck
    control = deck[deck.index(".control"):]
    assert control.index("set num_threads=1") < control.index("tran ")
    assert "tran 1e-12 " in control and control.split("tran ")[1].split()[2:4] == ["0", "2e-12"]
    # the clock ramps span slew / 0.6
    m = re.search(r"^Vclk clk 0 pwl\((.*)\)$", deck, re.M)
    vals = [float(x) for x in m.group(1).split()]
    t, v = vals[0::2], vals[1::2]
    ramps = [t[i + 1] - t[i] for i in range(len(t) - 1) if v[i] != v[i + 1]]
    assert ramps and all(r == pytest.approx(spec.timed_path["clock_transition"] / 0.6) for r in ramps)
    for name in ("Cwq1 q1", "Cwn1 n1", "Cwn2 n2"):
        assert f"{name} 0 {spec.timed_path['wire_load']:.12g}" in deck
    assert "XFF2" in deck and " n2 " in deck.split("XFF2")[1].splitlines()[0]


# --------------------------------------------------------------------------------------------------
# the tolerance, on each side and for each edge


@pytest.mark.slow
@pytest.mark.parametrize("edge", tp.EDGES)
@pytest.mark.parametrize("factor,passes", [(1.101, False), (0.899, False), (1.099, True), (0.901, True)])
def test_tolerance_limit_each_side(real, spec, edge, factor, passes):
    result, _ = real
    other = "fall" if edge == "rise" else "rise"
    r = _with_sta_arrivals(result, **{edge: factor, other: 1.0})
    tol = spec.timed_path["tolerance"]
    if passes:
        s = tp.check_timed_path(r, tol)
        assert s[edge]["error"] == pytest.approx(abs(factor - 1))
        assert s["worst_edge"] == edge
    else:
        with pytest.raises(TimedPathError, match=f"D {edge}: OpenSTA arrival"):
            tp.check_timed_path(r, tol)


@pytest.mark.slow
@pytest.mark.parametrize("rise,fall,worst", [(1.05, 1.02, "rise"), (1.02, 1.05, "fall"),
                                             (0.97, 1.06, "fall"), (0.94, 1.03, "rise")])
def test_worst_edge_both_orders(real, rise, fall, worst):
    result, _ = real
    s = tp.check_timed_path(_with_sta_arrivals(result, rise=rise, fall=fall), 0.10)
    assert s["worst_edge"] == worst
    assert s["worst_error"] == pytest.approx(max(abs(rise - 1), abs(fall - 1)))


@pytest.mark.slow
@pytest.mark.parametrize("rise,fall,bad", [(1.101, 1.01, "rise"), (1.01, 1.101, "fall"),
                                           (0.899, 1.0, "rise"), (1.0, 0.899, "fall")])
def test_one_bad_edge_fails_in_either_order(real, rise, fall, bad):
    result, _ = real
    good = "fall" if bad == "rise" else "rise"
    with pytest.raises(TimedPathError) as ei:
        tp.check_timed_path(_with_sta_arrivals(result, rise=rise, fall=fall), 0.10)
    assert f"D {bad}: OpenSTA arrival" in str(ei.value)
    assert f"D {good}: OpenSTA arrival" not in str(ei.value)


@pytest.mark.slow
@pytest.mark.parametrize("tol", [0, -0.1, 1.0, 1.5, True, "0.1"])
def test_bad_tolerance_refused(real, tol):
    with pytest.raises(TimedPathError, match="tolerance"):
        tp.check_timed_path(real[0], tol)


# --------------------------------------------------------------------------------------------------
# the path itself: first arc, edges, loads


@pytest.mark.slow
def test_wrong_first_arc_fails(real):
    r = copy.deepcopy(real[0])
    r["sta"]["rise"]["pins"] = r["sta"]["rise"]["pins"][2:]     # path starting at INV1/A
    with pytest.raises(TimedPathError, match="first arc is INV1/A -> INV1/Y"):
        tp.check_timed_path(r, 0.10)


@pytest.mark.slow
def test_edges_not_lined_up_fail(real):
    r = copy.deepcopy(real[0])
    r["sim"]["rise"], r["sim"]["fall"] = r["sim"]["fall"], r["sim"]["rise"]
    with pytest.raises(TimedPathError, match="do not line up"):
        tp.check_timed_path(r, 0.5)
    r = copy.deepcopy(real[0])
    r["sta"]["rise"], r["sta"]["fall"] = r["sta"]["fall"], r["sta"]["rise"]
    with pytest.raises(TimedPathError, match="pins and edges"):
        tp.check_timed_path(r, 0.5)


@pytest.mark.slow
def test_load_not_pin_plus_wire_fails(real):
    r = copy.deepcopy(real[0])
    r["sta"]["expected_loads"]["INV1/Y"]["fall"] += 1e-5
    with pytest.raises(TimedPathError, match="load on INV1/Y"):
        tp.check_timed_path(r, 0.10)


@pytest.mark.slow
@pytest.mark.parametrize("offset,passes", [(2.1e-6, False), (-2.1e-6, False), (1.9e-6, True), (-1.9e-6, True)])
def test_load_limit_each_side(real, offset, passes):
    """The reported load must equal pin capacitance + wire load within 2e-6 pF (6 decimals)."""
    r = copy.deepcopy(real[0])
    pin = [p for p in r["sta"]["fall"]["pins"] if p["pin"] == "NAND2/Y"][0]
    pin["cap"] = r["sta"]["expected_loads"]["NAND2/Y"]["fall"] + offset
    if passes:
        tp.check_timed_path(r, 0.10)
    else:
        with pytest.raises(TimedPathError, match="load on NAND2/Y"):
            tp.check_timed_path(r, 0.10)


@pytest.mark.slow
@pytest.mark.parametrize("offset,passes", [(2.1e-6, False), (-2.1e-6, False), (1.9e-6, True), (-1.9e-6, True)])
def test_clock_slew_limit_each_side(real, spec, offset, passes):
    r = copy.deepcopy(real[0])
    r["sta"]["rise"]["pins"][0]["slew"] = spec.timed_path["clock_transition"] / 1e-9 + offset
    if passes:
        tp.check_timed_path(r, 0.10)
    else:
        with pytest.raises(TimedPathError, match="clock slew at FF1/CLK"):
            tp.check_timed_path(r, 0.10)


@pytest.mark.slow
def test_missing_parts_fail(real):
    for drop in (("sta", "fall"), ("sim", "rise")):
        r = copy.deepcopy(real[0])
        del r[drop[0]][drop[1]]
        with pytest.raises(TimedPathError, match=f"no {drop[1]} arrival"):
            tp.check_timed_path(r, 0.10)
    with pytest.raises(TimedPathError, match="lacks"):
        tp.check_timed_path({"sta": real[0]["sta"]}, 0.10)
    r = copy.deepcopy(real[0])
    r["sim"]["fall"]["arrival"] = float("nan")
    with pytest.raises(TimedPathError, match="not positive numbers"):
        tp.check_timed_path(r, 0.10)


# --------------------------------------------------------------------------------------------------
# a library with inv_1 twice as slow


def scale_cell_delays(text: str, cell: str, factor: float) -> tuple[str, int]:
    """Liberty text with the cell_rise and cell_fall values of one cell multiplied by factor;
    returns the text and the number of tables changed."""
    m = re.search(r'cell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)\s*\{', text)
    assert m, f"no cell {cell}"
    depth, i = 1, m.end()
    while depth:
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        i += 1
    block = text[m.start():i]

    def scale_values(vm):
        nums = re.sub(r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?", lambda x: f"{float(x.group()) * factor:.10f}",
                      vm.group(2))
        return vm.group(1) + nums + vm.group(3)

    pat = re.compile(r"(cell_(?:rise|fall)\s*\([^)]*\)\s*\{[^{}]*?values\s*\()(.*?)(\)\s*;)", re.S)
    new_block, n = pat.subn(scale_values, block)
    return text[:m.start()] + new_block + text[i:], n


@pytest.mark.slow
def test_inv_delays_doubled_fails(real, real_lib, spec, tmp_path):
    """inv_1 is about a tenth of the path: on the first written library, doubling its delays moved the
    D-fall arrival about 13 % past the simulated one and the D-rise arrival about 9.5 %; the check must
    fail (from whichever edge)."""
    result, _ = real
    text, n = scale_cell_delays(real_lib.read_text(), tp.INV, 2.0)
    assert n == 2
    slow = tmp_path / "inv_x2.lib"
    slow.write_text(text)
    sta2 = tp.run_sta(slow, spec, tmp_path / "sta")
    for e in tp.EDGES:
        inv_old = [p for p in result["sta"][e]["pins"] if p["pin"] == "INV1/Y"][0]["delay"]
        inv_new = [p for p in sta2[e]["pins"] if p["pin"] == "INV1/Y"][0]["delay"]
        assert inv_new == pytest.approx(2 * inv_old, abs=2e-6)
    r = dict(result, sta=sta2)
    with pytest.raises(TimedPathError, match="OpenSTA arrival"):
        tp.check_timed_path(r, spec.timed_path["tolerance"])


# --------------------------------------------------------------------------------------------------
# garbled or missing inputs


@pytest.mark.slow
def test_missing_library_fails(spec, netlists, tmp_path):
    with pytest.raises(TimedPathError, match="no such file"):
        tp.timed_path(tmp_path / "nokit.lib", netlists, spec, tmp_path / "w")
    with pytest.raises(TimedPathError, match="no such file"):
        tp.run_sta(tmp_path / "nokit.lib", spec, tmp_path / "w")


@pytest.mark.slow
def test_empty_library_fails(spec, tmp_path):
    lib = tmp_path / "empty.lib"
    lib.write_text("")
    with pytest.raises(TimedPathError):
        tp.run_sta(lib, spec, tmp_path / "w")


@pytest.mark.slow
def test_library_without_inv_fails(real_lib, spec, tmp_path):
    text, n = re.subn(r'cell\s*\(\s*"?sky130_fd_sc_hd__inv_1"?\s*\)', 'cell ("nokit_inv_1")', real_lib.read_text())
    assert n == 1
    lib = tmp_path / "noinv.lib"
    lib.write_text(text)
    with pytest.raises(TimedPathError):
        tp.run_sta(lib, spec, tmp_path / "w")


@pytest.mark.slow
def test_missing_netlist_fails(real_lib, spec, netlists, tmp_path):
    nl = {c: p for c, p in netlists.items() if c != tp.INV}
    with pytest.raises(TimedPathError, match="no extracted netlist for sky130_fd_sc_hd__inv_1"):
        tp.simulate(nl, spec, tmp_path, lib_path=real_lib)
    nl = dict(netlists)
    nl[tp.NAND] = tmp_path / "gone.spice"
    with pytest.raises(TimedPathError, match="not found"):
        tp.simulate(nl, spec, tmp_path, lib_path=real_lib)


def _plan(result, spec):
    th = {"delay": 0.5, "slew_lower": 0.2, "slew_upper": 0.8}
    edges = [tp.SIM_FIRST_EDGE_S + k * tp.SIM_PERIOD_S for k in range(3)]
    return tp.SimPlan(edges, result["sim"]["tstop_s"], spec.vdd, th)


@pytest.mark.slow
def test_raw_file_remeasures(real, spec):
    result, _ = real
    m = tp.measure(result["sim"]["raw"], _plan(result, spec))
    for e in tp.EDGES:
        assert m[e]["arrival"] == pytest.approx(result["sim"][e]["arrival"], rel=1e-12)


@pytest.mark.slow
@pytest.mark.parametrize("keep", [0.0, 0.5, 0.999])
def test_truncated_raw_fails(real, spec, tmp_path, keep):
    result, _ = real
    data = Path(result["sim"]["raw"]).read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[:int(len(data) * keep)])
    with pytest.raises(TimedPathError, match="simulation result"):
        tp.measure(cut, _plan(result, spec))


@pytest.mark.slow
def test_run_stopping_early_fails(real, spec, tmp_path):
    """A well-formed raw file whose transient ends at 60 % of the stop time (what an aborted run
    leaves) is refused."""
    result, _ = real
    data = Path(result["sim"]["raw"]).read_bytes()
    head_end = data.index(b"Binary:\n") + len(b"Binary:\n")
    head = data[:head_end].decode()
    npts = int(re.search(r"No. Points:\s*(\d+)", head).group(1))
    nvar = int(re.search(r"No. Variables:\s*(\d+)", head).group(1))
    arr = np.frombuffer(data[head_end:head_end + npts * nvar * 8], dtype="<f8").reshape(npts, nvar)
    keep = int(np.searchsorted(arr[:, 0], 0.6 * result["sim"]["tstop_s"]))
    head = re.sub(r"No. Points:\s*\d+", f"No. Points: {keep}", head)
    short = tmp_path / "short.raw"
    short.write_bytes(head.encode() + arr[:keep].tobytes())
    with pytest.raises(TimedPathError, match="before its stop time"):
        tp.measure(short, _plan(result, spec))


@pytest.mark.slow
def test_raw_without_a_node_fails(real, spec, tmp_path):
    result, _ = real
    data = Path(result["sim"]["raw"]).read_bytes()
    bad = tmp_path / "renamed.raw"
    bad.write_bytes(data.replace(b"v(n2)", b"v(xx)", 1))
    with pytest.raises(TimedPathError, match="v\\(n2\\)"):
        tp.measure(bad, _plan(result, spec))


@pytest.mark.slow
def test_flat_waveform_fails(real, spec, tmp_path):
    """A D node that never switches (a stuck path) is refused, not measured as a huge delay."""
    result, _ = real
    data = Path(result["sim"]["raw"]).read_bytes()
    head_end = data.index(b"Binary:\n") + len(b"Binary:\n")
    head = data[:head_end].decode()
    npts = int(re.search(r"No. Points:\s*(\d+)", head).group(1))
    names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+", head.split("\nVariables:\n")[1], re.M)
    arr = np.frombuffer(data[head_end:], dtype="<f8", count=npts * len(names)).reshape(npts, len(names)).copy()
    arr[:, names.index("v(n2)")] = 0.0
    flat = tmp_path / "flat.raw"
    flat.write_bytes(data[:head_end] + arr.tobytes())
    with pytest.raises(TimedPathError, match="n2"):
        tp.measure(flat, _plan(result, spec))


# --- the OpenSTA log


def drop_timing_group(text: str, cell: str, pin: str, timing_type: str) -> tuple[str, int]:
    """Liberty text without the timing groups of type timing_type on cell/pin; returns the text and
    the number of groups removed."""
    def block_end(t: str, open_at: int) -> int:
        depth, i = 1, open_at + 1
        while depth:
            depth += {"{": 1, "}": -1}.get(t[i], 0)
            i += 1
        return i

    m = re.search(r'cell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)\s*\{', text)
    assert m, f"no cell {cell}"
    c_end = block_end(text, m.end() - 1)
    cell_text = text[m.start():c_end]
    pm = re.search(r'pin\s*\(\s*"?' + re.escape(pin) + r'"?\s*\)\s*\{', cell_text)
    assert pm, f"no pin {pin}"
    p_end = block_end(cell_text, pm.end() - 1)
    pin_text = cell_text[pm.start():p_end]
    out, n, pos = [], 0, 0
    for tm in re.finditer(r"timing\s*\(\s*\)\s*\{", pin_text):
        if tm.start() < pos:
            continue
        t_end = block_end(pin_text, tm.end() - 1)
        if re.search(r"timing_type\s*:\s*" + timing_type + r"\s*;", pin_text[tm.start():t_end]):
            out.append(pin_text[pos:tm.start()])
            pos = t_end
            n += 1
    out.append(pin_text[pos:])
    cell_text = cell_text[:pm.start()] + "".join(out) + cell_text[p_end:]
    return text[:m.start()] + cell_text + text[c_end:], n


@pytest.fixture(scope="module")
def sta_logs(real, spec, tmp_path_factory) -> dict:
    """OpenSTA logs in both report forms: the synthetic library of tests/cases has a setup arc on
    dfrtp_1/D (a constrained path); the same library without it gives an unconstrained path."""
    work = tmp_path_factory.mktemp("tp_sta_forms")
    syn = REPO / "tests" / "cases" / "synthetic_cells.lib"
    text, n = drop_timing_group(syn.read_text(), tp.DFF, "D", "setup_rising")
    assert n == 1
    nosetup = work / "synthetic_no_setup.lib"
    nosetup.write_text(text)
    out = {"real": Path(real[0]["sta"]["log"]).read_text()}
    for form, lib in (("constrained", syn), ("unconstrained", nosetup)):
        rep = tp.run_sta(lib, spec, work / form)
        assert all(rep[e]["constrained"] == (form == "constrained") for e in tp.EDGES)
        out[form] = Path(rep["log"]).read_text()
    return out


@pytest.mark.slow
def test_sta_log_parses_back(sta_logs, real):
    rep = tp.parse_sta_log(sta_logs["real"])
    for e in tp.EDGES:
        assert rep[e]["arrival"] == real[0]["sta"][e]["arrival"]
        assert rep[e]["startpoint"].startswith("FF1 ") and rep[e]["endpoint"].startswith("FF2")


@pytest.mark.slow
@pytest.mark.parametrize("form", ["constrained", "unconstrained"])
def test_both_report_forms_pass_the_path_checks(sta_logs, real, form):
    """Both forms give the same kind of result; the path checks (first arc, edges, clock slew) accept
    them.  The synthetic library's invented pin capacitances are not the real ones, so the loads are
    checked against the synthetic library itself."""
    rep = tp.parse_sta_log(sta_logs[form])
    for e in tp.EDGES:
        assert rep[e]["constrained"] == (form == "constrained")
        assert rep[e]["clock_edge"] == "rise" and rep[e]["clock_slew"] == pytest.approx(0.1)
        assert [p["pin"] for p in rep[e]["pins"]] == [p for p, _ in tp.PATH_PINS]
        assert rep[e]["arrival"] == rep[e]["pins"][-1]["time"]
    rep["expected_loads"] = tp.expected_loads(REPO / "tests" / "cases" / "synthetic_cells.lib", 0.002)
    r = dict(real[0], sta=rep)
    # the synthetic delays are invented: only the structure is checked here, with a wide tolerance
    tp.check_timed_path(r, 0.5)


def _insert_after(text: str, anchor: str, line: str) -> str:
    i = text.index(anchor) + len(anchor)
    j = text.index("\n", i) + 1
    return text[:j] + line + "\n" + text[j:]


GARBLES = [
    (lambda t: _insert_after(t, "INV1/Y (", "   0.1    this is not a report line"), "unparsed line"),
    (lambda t: _insert_after(t, "HRT-BEGIN fall", "Warning 465: something was ignored"), "Warning 465"),
    (lambda t: "Error: cannot read file nokit.lib\n" + t, "Error: cannot read"),
    (lambda t: t.replace("data arrival time", "data arrivl time", 1), "unknown description"),
    (lambda t: t.replace("NAND2/Y (sky130_fd_sc_hd__nand2_1)", "NAND2/Y sky130_fd_sc_hd__nand2_1", 1),
     "unknown description"),
    (lambda t: t.replace(" ^ FF1/Q", " ~ FF1/Q", 1), "edge field"),
    (lambda t: t.replace("Path Type: max", "Path Type: min", 1), "path type"),
    (lambda t: t.replace("Path Group:", "Path Grp:", 1), "unparsed line"),
    (lambda t: t[:t.index("HRT-BEGIN fall")] + "HRT-DONE\n", "no report for a fall"),
    (lambda t: t[:t.index("HRT-END fall")], "no end marker"),
    (lambda t: t.replace("HRT-DONE", ""), "no HRT-DONE"),
    (lambda t: t + "stray text after the end\n", "after HRT-DONE"),
    (lambda t: re.sub(r"(HRT-BEGIN rise\n)(?s:.*?)(HRT-END rise)", r"\1No paths found.\n\2", t),
     "unparsed line 'No paths found.'"),
    (lambda t: t.replace("HRT-BEGIN fall", "HRT-BEGIN rise").replace("HRT-END fall", "HRT-END rise"),
     "given twice"),
    (lambda t: re.sub(r"(HRT-BEGIN fall\n)(?s:.*?)(HRT-END fall)", r"\1\2", t), "no path table"),
    (lambda t: "", "no report for a rise"),
]


@pytest.mark.slow
@pytest.mark.parametrize("form", ["real", "constrained", "unconstrained"])
@pytest.mark.parametrize("garble,match", GARBLES)
def test_garbled_sta_log_fails(sta_logs, form, garble, match):
    with pytest.raises(TimedPathError, match=re.escape(match)):
        tp.parse_sta_log(garble(sta_logs[form]))


@pytest.mark.slow
@pytest.mark.parametrize("form,garble", [
    ("constrained", lambda t: t.replace("slack (MET)", "slack (OK)", 1)),
    ("constrained", lambda t: t.replace("clock network delay (ideal)", "clock network delay (propagated)", 1)),
    ("constrained", lambda t: re.sub(r"\n[ .\d-]+slack \(MET\)\n", "\n", t, count=1)),
    ("unconstrained", lambda t: t.replace("(Path is unconstrained)", "", 1)),
    ("unconstrained", lambda t: t.replace("Path Group: unconstrained", "Path Group: clk", 1)),
    ("unconstrained", lambda t: re.sub(r"\n[^\n]*\^ FF1/CLK[^\n]*\n", "\n", t, count=1)),
])
def test_garbled_form_specific_parts_fail(sta_logs, real, form, garble):
    """Each garbled log fails: in the parser, or (a path that parses but lacks FF1/CLK) in the check."""
    text = garble(sta_logs[form])
    assert text != sta_logs[form]
    with pytest.raises(TimedPathError):
        rep = tp.parse_sta_log(text)
        rep["expected_loads"] = tp.expected_loads(REPO / "tests" / "cases" / "synthetic_cells.lib", 0.002)
        tp.check_timed_path(dict(real[0], sta=rep), 0.5)


@pytest.mark.slow
def test_sta_crash_fails(real_lib, spec, tmp_path):
    """A netlist that names an unknown cell: OpenSTA warns and makes a black box; the run fails."""
    v = tmp_path / "bad.v"
    v.write_text(tp.VERILOG.read_text().replace("sky130_fd_sc_hd__inv_1 INV1", "nokit_inv_1 INV1"))
    with pytest.raises(TimedPathError, match="module nokit_inv_1 not found"):
        tp.run_sta(real_lib, spec, tmp_path / "w", verilog=v)
