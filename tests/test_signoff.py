"""signoff.py: OpenSTA and Yosys read the written library cleanly, its arcs are exactly the expected
ones, the 4-bit counter (tests/cases/counter4.v) maps onto four dfrtp_1 and library cells only, and
OpenSTA's recovery checks equal the project's own look-up of the written recovery table.

Each check runs on the synthetic library (tests/cases/synthetic_cells.lib, invented values) and on the
written library (spec/tt.toml output.liberty, libs/heldreset_tables__tt_025C_1v80.lib); a missing
written library fails those tests.  The broken inputs are edited copies of the library text, of the
mapped netlist and of tool output, made in tmp_path.  sta and yosys must be on PATH.
"""
import dataclasses
import os
import re
import shutil
import stat
from pathlib import Path

import pytest

from heldreset_tables import signoff, spec as spec_mod
from heldreset_tables.signoff import SignoffError

REPO = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SYNTH = CASES / "synthetic_cells.lib"
COUNTER = CASES / "counter4.v"
DFF = signoff.DFF
TOL = signoff.TOLERANCE_NS


@pytest.fixture(scope="module")
def spec():
    return spec_mod.load(REPO / "spec" / "tt.toml", check_kit=False, tools=())


def library(which: str) -> Path:
    if which == "synthetic":
        return SYNTH
    s = spec_mod.load(REPO / "spec" / "tt.toml", check_kit=False, tools=())
    p = REPO / s.liberty_out
    if which == "ungated":
        p = p.parent / "ungated" / p.name
    assert p.is_file(), f"written library {p} not found: characterise and write it first"
    return p


# synthetic: invented values; written: the library (arcs that missed the kit gate left out);
# ungated: every measured table, for checks of the tool chain against our own numbers.
LIBS = ["synthetic", "written", "ungated"]
# The recovery checks need a recovery table: the written library has none while the recovery class
# misses the kit gate (a listed miss, test_recovery_slack_on_the_written_library_is_a_listed_miss).
RLIBS = ["synthetic", "ungated"]
DFF_ = "sky130_fd_sc_hd__dfrtp_1"
WHEN = {(DFF_, "RESET_B", "RESET_B", "width"): "!CLK",
        ("sky130_fd_sc_hd__nand2_1", "A", "Y", "combinational"): "B",
        ("sky130_fd_sc_hd__nand2_1", "B", "Y", "combinational"): "A"}
ROLE_ARC = {"width": "mpw_reset_low", "combinational": "combinational"}     # the WHEN keys' roles
TYPE_ARC = {"rising_edge": "clock_to_q", "clear": "clear", "combinational": "combinational",
            "setup_rising": "setup", "hold_rising": "hold",
            "recovery_rising": "recovery", "removal_rising": "removal"}


def left_out(summary_path: Path) -> dict[str, set]:
    """Spec arc names left out of the written library, from the run summary's misses."""
    import json
    out: dict[str, set] = {}
    for m in json.loads(summary_path.read_text())["misses"]:
        cell, path, ttype = m["item"].split()[:3]
        if ttype not in TYPE_ARC:
            raise AssertionError(f"left_out: no spec arc for {m['item']}")
        out.setdefault(cell, set()).add(TYPE_ARC[ttype])
    return out


def expected_for(which: str, spec) -> dict:
    if which == "synthetic":
        return signoff.expected_arcs(spec.cells)
    gone = left_out(REPO / spec.reports / f"{spec.corner}.json") if which == "written" else {}
    cells = [(c.name, [a for a in c.arcs if a not in gone.get(c.name, set())]) for c in spec.cells]
    when = {k: v for k, v in WHEN.items() if ROLE_ARC[k[3]] not in gone.get(k[0], set())}
    return signoff.expected_arcs(cells, when=when)


@pytest.fixture(scope="module", params=LIBS)
def lib(request) -> Path:
    return library(request.param)


@pytest.fixture(scope="module", params=RLIBS)
def rlib(request) -> Path:
    return library(request.param)


@pytest.fixture(scope="module")
def mapped(lib, tmp_path_factory):
    """(counts, netlist, workdir) of the counter mapped onto lib."""
    wd = tmp_path_factory.mktemp("map")
    counts = signoff.yosys_map_counter(lib, COUNTER, wd)
    return counts, wd / "counter4_mapped.v", wd


@pytest.fixture(scope="module")
def timed(rlib, spec, tmp_path_factory):
    wd = tmp_path_factory.mktemp("sta")
    signoff.yosys_map_counter(rlib, COUNTER, wd)
    sdc = signoff.write_sdc(spec, wd / "counter4.sdc", lib=rlib)
    return signoff.sta_time_counter(rlib, wd / "counter4_mapped.v", sdc, workdir=wd)


# ------------------------------------------------------------------------------------------------
# Liberty text editing


def group_span(text: str, header: str, lo: int = 0, hi: int | None = None) -> tuple[int, int]:
    """(start of the header's line, index after its closing brace's line) of the first group whose
    header text is header, searched in text[lo:hi]."""
    hi = len(text) if hi is None else hi
    i = text.index(header, lo, hi)
    start = text.rindex("\n", 0, i) + 1
    j = text.index("{", i)
    depth = 0
    for k in range(j, hi):
        if text[k] == "{":
            depth += 1
        elif text[k] == "}":
            depth -= 1
            if depth == 0:
                end = text.index("\n", k) + 1
                return start, end
    raise AssertionError(f"unbalanced group {header}")


def timing_span(text: str, cell: str, pin: str, timing_type: str, related_pin: str | None = None):
    c0, c1 = group_span(text, f'cell ("{cell}")')
    p0, p1 = group_span(text, f'pin ("{pin}")', c0, c1)
    k = p0
    while True:
        k = text.index("timing () {", k, p1)
        t0, t1 = group_span(text, "timing () {", k, p1)
        body = text[t0:t1]
        if f"timing_type : {timing_type};" in body and (
                related_pin is None or f'related_pin : "{related_pin}";' in body):
            return t0, t1
        k = t1


def edit_table_values(text: str, pin: str, timing_type: str, table: str, fn) -> str:
    """Replace the values of the first table of that pin / timing type by fn(rows)."""
    i = text.index(f'pin ("{pin}")')
    j = text.index(f"timing_type : {timing_type};", i)
    k = text.index(f"{table} (", j)
    v0 = text.index("values (", k)
    v1 = text.index(");", v0) + 2
    rows = [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]*)"', text[v0:v1])]
    new = fn(rows)
    indent = text[text.rindex("\n", 0, v0) + 1:v0]
    body = (", \\\n" + indent + "    ").join('"' + ", ".join("%.10f" % x for x in r) + '"' for r in new)
    return text[:v0] + "values (" + body + ");" + text[v1:]


def write(tmp_path: Path, name: str, text: str) -> Path:
    p = tmp_path / name
    p.write_text(text)
    return p


# ------------------------------------------------------------------------------------------------
# the good path, on both libraries


def test_sta_reads_clean_and_arcs_are_exact(lib, spec, tmp_path):
    which = {SYNTH: "synthetic", library("written"): "written", library("ungated"): "ungated"}[lib]
    got = signoff.sta_read(lib, workdir=tmp_path)
    want = expected_for(which, spec)
    signoff.compare_arcs(got, want)
    roles = {a.role for arcs in got.values() for a in arcs}
    want_roles = {"Reg Clk to Q", "Reg Set/Clr", "setup", "hold", "recovery", "removal", "width",
                  "combinational"}
    if which == "written":
        gone = left_out(REPO / spec.reports / f"{spec.corner}.json").get(DFF_, set())
        want_roles -= {"setup" if "setup" in gone else "", "recovery" if "recovery" in gone else ""}
    assert roles == want_roles


def test_recovery_slack_on_the_written_library_is_a_listed_miss(spec):
    """While the recovery class misses the kit gate, the written library has no recovery table and the
    recovery-slack check cannot run on it: UNMET.md must say so (and the check runs on the ungated
    library, test_recovery_slack_equals_own_interpolation).  Once recovery is written, the check runs."""
    lib = library("written")
    gone = left_out(REPO / spec.reports / f"{spec.corner}.json").get(DFF_, set())
    unmet = (REPO / "UNMET.md").read_text()
    if "recovery" in gone:
        assert "recovery_rising" not in lib.read_text()
        assert "recovery slack check on the written library" in unmet
        assert f"arc {DFF_} CLK->RESET_B recovery_rising rise_constraint" in unmet
    else:
        import tempfile
        wd = Path(tempfile.mkdtemp())
        signoff.yosys_map_counter(lib, COUNTER, wd)
        sdc = signoff.write_sdc(spec, wd / "counter4.sdc", lib=lib)
        signoff.check_recovery_slack(lib, signoff.sta_time_counter(lib, wd / "counter4_mapped.v", sdc, workdir=wd))


def test_yosys_reads_clean(lib, tmp_path):
    out = signoff.yosys_read(lib, workdir=tmp_path)
    assert "Imported 4 cell types from liberty file." in out


def test_counter_maps_to_four_dfrtp_and_library_cells_only(lib, mapped):
    counts, netlist, wd = mapped
    signoff.check_counter_map(counts, lib)
    assert counts[DFF] == 4
    assert not any(t.startswith("$") for t in counts)
    # read back from the written netlist: the same counts
    assert signoff.netlist_cell_counts(netlist, lib, workdir=wd / "readback") == counts
    # the script names only the written library
    script = (wd / "map_counter.ys").read_text()
    libs = re.findall(r'-liberty "([^"]+)"', script)
    assert libs and set(libs) == {str(lib.resolve())}
    assert "read_liberty" not in script


def test_recovery_slack_equals_own_interpolation(rlib, timed):
    assert len(timed["flops"]) == 4
    assert len(timed["paths"]) == 4
    for p in timed["paths"]:
        assert p.startpoint.startswith("rst_n ")
        assert p.clk_slew == pytest.approx(0.1) and p.reset_slew == pytest.approx(0.1)
        assert p.arrival == pytest.approx(1.2)
    res = signoff.check_recovery_slack(rlib, timed)
    assert set(res) == set(timed["flops"])
    for f, r in res.items():
        assert r["paths"] == 1
        assert r["arrival"] == pytest.approx(1.2)


def test_sdc_values_equal_the_spec(spec, tmp_path):
    p = signoff.write_sdc(spec, tmp_path / "c.sdc", lib=SYNTH)
    got = signoff.parse_sdc(p)
    want = {"clock_period": spec.sta["clock_period"] / 1e-9,
            "clock_transition": spec.sta["clock_transition"] / 1e-9,
            "input_transition": spec.sta["input_transition"] / 1e-9,
            "reset_input_delay": spec.sta["reset_input_delay"] / 1e-9,
            "output_load": spec.sta["output_load"] / 1e-12,
            "max_transition": spec.max_transition / 1e-9}
    assert set(got) == set(want)
    for k in want:
        assert got[k] == pytest.approx(want[k], rel=1e-9), k
    # the numbers of spec/tt.toml, in ns and pF
    assert want == pytest.approx({"clock_period": 4.0, "clock_transition": 0.1, "input_transition": 0.1,
                                  "reset_input_delay": 1.2, "output_load": 0.005, "max_transition": 1.5})
    text = p.read_text()
    assert "[get_ports {rst_n}]" in text and "[get_ports {q[*]}]" in text


def test_sdc_uses_the_library_units(spec, tmp_path):
    ff = write(tmp_path, "ff.lib", SYNTH.read_text().replace('capacitive_load_unit (1.0000000000, "pf");',
                                                              'capacitive_load_unit (1.0000000000, "ff");'))
    got = signoff.parse_sdc(signoff.write_sdc(spec, tmp_path / "c.sdc", lib=ff))
    assert got["output_load"] == pytest.approx(5.0)
    assert got["clock_period"] == pytest.approx(4.0)


def test_sdc_parser_refuses_a_missing_or_unknown_line(spec, tmp_path):
    p = signoff.write_sdc(spec, tmp_path / "c.sdc")
    text = p.read_text()
    no_load = write(tmp_path, "a.sdc", "\n".join(ln for ln in text.splitlines() if not ln.startswith("set_load")))
    with pytest.raises(SignoffError, match="output_load"):
        signoff.parse_sdc(no_load)
    extra = write(tmp_path, "b.sdc", text + "set_false_path -from [get_ports rst_n]\n")
    with pytest.raises(SignoffError, match="not recognised"):
        signoff.parse_sdc(extra)
    twice = write(tmp_path, "c2.sdc", text + "set_load 0.005 [get_ports {q[*]}]\n")
    with pytest.raises(SignoffError, match="twice"):
        signoff.parse_sdc(twice)


def test_write_sdc_refuses_a_spec_without_sta(spec, tmp_path):
    bad = dataclasses.replace(spec, sta={k: v for k, v in spec.sta.items() if k != "reset_input_delay"})
    with pytest.raises(SignoffError, match="reset_input_delay"):
        signoff.write_sdc(bad, tmp_path / "c.sdc")


# ------------------------------------------------------------------------------------------------
# arcs: one missing, one extra


@pytest.mark.parametrize("which", LIBS)
def test_a_library_with_one_arc_removed_fails(which, spec, tmp_path):
    text = library(which).read_text()
    t0, t1 = timing_span(text, DFF, "RESET_B", "removal_rising")
    lib = write(tmp_path, "cut.lib", text[:t0] + text[t1:])
    got = signoff.sta_read(lib, workdir=tmp_path)
    with pytest.raises(SignoffError, match=r"missing arc CLK -> RESET_B removal"):
        signoff.compare_arcs(got, expected_for(which, spec))


@pytest.mark.parametrize("which", LIBS)
def test_a_library_without_one_combinational_arc_fails(which, spec, tmp_path):
    """One combinational arc cut, every other arc as expected: nand2_1's B -> Y where the library holds
    it, else inv_1's A -> Y (the written library leaves nand2_1's arcs out while its transition class
    misses the kit gate)."""
    text = library(which).read_text()
    nand = "sky130_fd_sc_hd__nand2_1"
    try:
        t0, t1 = timing_span(text, nand, "Y", "combinational", related_pin="B")
        cell, arc = nand, "B -> Y"
    except ValueError:
        assert "combinational" in left_out(REPO / spec.reports / f"{spec.corner}.json").get(nand, set())
        cell, arc = "sky130_fd_sc_hd__inv_1", "A -> Y"
        t0, t1 = timing_span(text, cell, "Y", "combinational", related_pin="A")
    lib = write(tmp_path, "cut.lib", text[:t0] + text[t1:])
    got = signoff.sta_read(lib, workdir=tmp_path)
    with pytest.raises(SignoffError, match=rf"{cell}: missing arc {arc}"):
        signoff.compare_arcs(got, expected_for(which, spec))


@pytest.mark.parametrize("which", LIBS)
def test_a_library_with_one_extra_arc_fails(which, spec, tmp_path):
    """The D pin's hold group copied into the RESET_B pin.  OpenSTA lists a hold group on the clear
    pin under the role removal, with both transitions: an arc the expected list does not have."""
    text = library(which).read_text()
    s0, s1 = timing_span(text, DFF, "D", "hold_rising")
    c0, c1 = group_span(text, f'cell ("{DFF}")')
    p0, p1 = group_span(text, 'pin ("RESET_B")', c0, c1)
    close = text.rindex("}", p0, p1)
    close = text.rindex("\n", 0, close) + 1
    lib = write(tmp_path, "extra.lib", text[:close] + text[s0:s1] + text[close:])
    got = signoff.sta_read(lib, workdir=tmp_path)
    with pytest.raises(SignoffError, match=r"extra arc CLK -> RESET_B removal \[\^ -> \^, \^ -> v\]"):
        signoff.compare_arcs(got, expected_for(which, spec))


def test_compare_arcs_both_sides():
    want = signoff.expected_arcs()
    signoff.compare_arcs({c: list(a) for c, a in want.items()}, want)
    less = {c: list(a) for c, a in want.items()}
    less[DFF] = less[DFF][1:]
    with pytest.raises(SignoffError, match="missing arc"):
        signoff.compare_arcs(less, want)
    more = {c: list(a) for c, a in want.items()}
    more[DFF] = more[DFF] + [signoff.Arc("CLK", "D", "setup", ("^ -> ^",))]
    with pytest.raises(SignoffError, match="extra arc"):
        signoff.compare_arcs(more, want)
    # one transition fewer (the low clock pulse width missing) is a different arc
    w = {c: list(a) for c, a in want.items()}
    w[DFF] = [signoff.Arc("CLK", "CLK", "width", ("^ -> v",)) if a.role == "width" and a.from_pin == "CLK"
              else a for a in w[DFF]]
    with pytest.raises(SignoffError, match="missing arc CLK -> CLK width"):
        signoff.compare_arcs(w, want)
    fewer_cells = {c: a for c, a in want.items() if c != "sky130_fd_sc_hd__buf_1"}
    with pytest.raises(SignoffError, match="buf_1: missing from the library"):
        signoff.compare_arcs(fewer_cells, want)


def test_expected_arcs_follow_the_spec(spec):
    want = signoff.expected_arcs(spec.cells)
    assert want == signoff.expected_arcs()
    dff = {(a.from_pin, a.to_pin, a.role): a.transitions for a in want[DFF]}
    assert dff[("CLK", "CLK", "width")] == ("^ -> v", "v -> ^")
    assert dff[("RESET_B", "RESET_B", "width")] == ("v -> ^",)
    assert dff[("RESET_B", "Q", "Reg Set/Clr")] == ("v -> v",)
    assert len(want[DFF]) == 8
    with pytest.raises(SignoffError, match="no arc list"):
        signoff.expected_arcs([("sky130_fd_sc_hd__nokit_1", ["combinational"])])
    w = signoff.expected_arcs(when={(DFF, "RESET_B", "RESET_B", "width"): "!CLK"})
    assert [a.when for a in w[DFF] if a.to_pin == "RESET_B" and a.role == "width"] == ["!CLK"]
    assert sum(a.when is not None for arcs in w.values() for a in arcs) == 1
    with pytest.raises(SignoffError, match="names 0 expected arcs"):
        signoff.expected_arcs(when={(DFF, "D", "D", "width"): "!CLK"})


# ------------------------------------------------------------------------------------------------
# recovery: the written table perturbed by just over / just under the tolerance


@pytest.mark.parametrize("delta,ok", [(TOL + 5e-6, False), (-(TOL + 5e-6), False),
                                      (TOL - 5e-6, True), (-(TOL - 5e-6), True)])
def test_recovery_table_perturbed_around_the_tolerance(rlib, timed, tmp_path, delta, ok):
    """Every value of the written recovery table moved by delta moves the look-up by exactly delta
    (the bilinear weights sum to 1); OpenSTA's numbers stay those of the unedited library."""
    text = edit_table_values(rlib.read_text(), "RESET_B", "recovery_rising", "rise_constraint",
                             lambda rows: [[v + delta for v in r] for r in rows])
    moved = write(tmp_path, "moved.lib", text)
    if ok:
        signoff.check_recovery_slack(moved, timed)
    else:
        with pytest.raises(SignoffError, match="own look-up"):
            signoff.check_recovery_slack(moved, timed)


@pytest.mark.parametrize("delta,ok", [(TOL + 5e-6, False), (-(TOL + 5e-6), False),
                                      (TOL - 5e-6, True), (-(TOL - 5e-6), True)])
def test_reported_slack_perturbed_around_the_tolerance(rlib, timed, delta, ok):
    """OpenSTA's slack of one path moved by delta: the slack recomputed from its required and arrival
    times differs by delta."""
    paths = [dataclasses.replace(p, slack=p.slack + delta) if i == 0 else p
             for i, p in enumerate(timed["paths"])]
    t = dict(timed, paths=paths)
    if ok:
        signoff.check_recovery_slack(rlib, t)
    else:
        with pytest.raises(SignoffError, match="OpenSTA slack"):
            signoff.check_recovery_slack(rlib, t)


def test_reported_clock_slew_off_changes_the_lookup(rlib, timed):
    """A CLK slew other than the one OpenSTA used makes the look-up differ: the check reads the slews
    from the report, and a wrong one is caught."""
    paths = [dataclasses.replace(p, clk_slew=p.clk_slew + 0.05) for p in timed["paths"]]
    with pytest.raises(SignoffError, match="own look-up"):
        signoff.check_recovery_slack(rlib, dict(timed, paths=paths))


def test_recovery_check_refuses_no_paths_and_a_library_without_the_table(tmp_path):
    with pytest.raises(SignoffError, match="no recovery paths"):
        signoff.check_recovery_slack(SYNTH, {"flops": [], "paths": []})
    text = SYNTH.read_text()
    t0, t1 = timing_span(text, DFF, "RESET_B", "recovery_rising")
    cut = write(tmp_path, "cut.lib", text[:t0] + text[t1:])
    with pytest.raises(SignoffError, match="recovery table"):
        signoff.check_recovery_slack(cut, {"flops": ["x"], "paths": [None]})


# ------------------------------------------------------------------------------------------------
# arrivals that meet: the max, in both orders


def test_worst_arrival_is_the_max_in_both_orders():
    assert signoff.worst_arrival([1.0, 1.3]) == 1.3
    assert signoff.worst_arrival([1.3, 1.0]) == 1.3
    assert signoff.worst_arrival([-0.2, -0.5]) == -0.2
    assert signoff.worst_arrival([-0.5, -0.2]) == -0.2
    with pytest.raises(SignoffError):
        signoff.worst_arrival([])
    with pytest.raises(SignoffError):
        signoff.worst_arrival([1.0, float("nan")])


TWO = """module two_resets (clk, ra_n, rb_n, d, q);
  input clk, ra_n, rb_n, d;
  output q;
  wire n1, r;
  sky130_fd_sc_hd__nand2_1 g1 (.A(ra_n), .B(rb_n), .Y(n1));
  sky130_fd_sc_hd__inv_1 g2 (.A(n1), .Y(r));
  sky130_fd_sc_hd__dfrtp_1 f (.CLK(clk), .D(d), .RESET_B(r), .Q(q));
endmodule
"""
TWO_SDC = """create_clock -name clk -period 4 [get_ports {clk}]
set_clock_transition 0.1 [get_clocks {clk}]
set_input_transition 0.3 [get_ports {ra_n}]
set_input_transition 0.05 [get_ports {rb_n}]
set_input_delay 1.0 -clock {clk} [get_ports {ra_n}]
set_input_delay 1.3 -clock {clk} [get_ports {rb_n}]
"""


@pytest.mark.parametrize("which", RLIBS)
def test_two_reset_paths_meeting_at_one_flop_take_the_max(which, tmp_path):
    """rst_a and rst_b reach one RESET_B through a nand2 and an inv with unequal arrivals: OpenSTA
    reports both paths; the check takes the later arrival and the smaller slack, whatever the order."""
    lib = library(which)
    v = write(tmp_path, "two.v", TWO)
    sdc = write(tmp_path, "two.sdc", TWO_SDC)
    t = signoff.sta_time_counter(lib, v, sdc, top="two_resets", workdir=tmp_path)
    assert t["flops"] == ["f"]
    starts = sorted(p.startpoint.split()[0] for p in t["paths"])
    assert starts == ["ra_n", "rb_n"]
    arrivals = [p.arrival for p in t["paths"]]
    assert arrivals[0] != pytest.approx(arrivals[1], abs=1e-3)
    for order in (t["paths"], list(reversed(t["paths"]))):
        r = signoff.check_recovery_slack(lib, dict(t, paths=order))["f"]
        assert r["paths"] == 2
        assert r["arrival"] == max(arrivals)
        assert r["slack"] == pytest.approx(min(p.slack for p in t["paths"]), abs=TOL)
    # OpenSTA reports the worst path first: it starts at the later input (rb_n, 1.3 ns)
    assert t["paths"][0].startpoint.startswith("rb_n ")


@pytest.mark.parametrize("which", RLIBS)
def test_recovery_lookup_follows_the_template_variable_order(which, tmp_path):
    """vio_3_3_1 with variable_1 and variable_2 swapped: OpenSTA then reads index_1 as the RESET_B slew;
    the check follows the template and still agrees, and the unswapped reading does not (the CLK and
    RESET_B slews of the two-reset design differ)."""
    lib = library(which)
    text = lib.read_text()
    t0, t1 = group_span(text, 'lu_table_template ("vio_3_3_1")')
    block = (text[t0:t1].replace("variable_1 : related_pin_transition", "variable_1 : @")
             .replace("variable_2 : constrained_pin_transition", "variable_2 : related_pin_transition")
             .replace("variable_1 : @", "variable_1 : constrained_pin_transition"))
    assert block != text[t0:t1]
    swapped = write(tmp_path, "swapped.lib", text[:t0] + block + text[t1:])
    t = signoff.sta_time_counter(swapped, write(tmp_path, "two.v", TWO), write(tmp_path, "two.sdc", TWO_SDC),
                                 top="two_resets", workdir=tmp_path)
    assert t["paths"][0].clk_slew != pytest.approx(t["paths"][0].reset_slew, abs=0.01)
    signoff.check_recovery_slack(swapped, t)
    with pytest.raises(SignoffError, match="own look-up"):
        signoff.check_recovery_slack(lib, t)


# ------------------------------------------------------------------------------------------------
# the mapped netlist: three flops, an unmapped cell, a foreign cell


def test_check_counter_map_both_sides(lib):
    good = {DFF: 4, "sky130_fd_sc_hd__inv_1": 8, "sky130_fd_sc_hd__nand2_1": 9}
    signoff.check_counter_map(good, lib)
    for bad, why in (({**good, DFF: 3}, "3 sky130_fd_sc_hd__dfrtp_1"),
                     ({**good, DFF: 5}, "5 sky130_fd_sc_hd__dfrtp_1"),
                     ({**good, "$_NOT_": 1}, r"unmapped Yosys internal cell\(s\) \$_NOT_"),
                     ({**good, "sky130_fd_sc_hd__nand2_2": 1}, "not a cell of"),
                     ({}, "no cells")):
        with pytest.raises(SignoffError, match=why):
            signoff.check_counter_map(bad, lib)


def _netlist_variant(netlist: Path, tmp_path: Path, how: str) -> Path:
    text = netlist.read_text()
    if how == "three_flops":
        m = re.search(r"^  sky130_fd_sc_hd__dfrtp_1 \S+ \(\n(?:    .*\n)*?  \);\n", text, re.M)
        text = text[:m.start()] + text[m.end():]
    elif how == "unmapped":
        text = re.sub(r"^  sky130_fd_sc_hd__inv_1 ", r"  \\$_NOT_ ", text, count=1, flags=re.M)
    elif how == "foreign":
        text = re.sub(r"^  sky130_fd_sc_hd__nand2_1 ", "  sky130_fd_sc_hd__nand2_2 ", text, count=1, flags=re.M)
    else:
        raise AssertionError(how)
    return write(tmp_path, f"{how}.v", text)


def test_mapped_netlist_with_three_flops_fails(lib, mapped, tmp_path):
    v = _netlist_variant(mapped[1], tmp_path, "three_flops")
    counts = signoff.netlist_cell_counts(v, lib, workdir=tmp_path)
    assert counts[DFF] == 3
    with pytest.raises(SignoffError, match="3 sky130_fd_sc_hd__dfrtp_1, expected 4"):
        signoff.check_counter_map(counts, lib)


def test_mapped_netlist_with_one_unmapped_cell_fails(lib, mapped, tmp_path):
    v = _netlist_variant(mapped[1], tmp_path, "unmapped")
    counts = signoff.netlist_cell_counts(v, lib, workdir=tmp_path)
    assert counts.get("$_NOT_") == 1
    with pytest.raises(SignoffError, match="unmapped"):
        signoff.check_counter_map(counts, lib)


def test_mapped_netlist_with_a_cell_outside_the_library_fails(lib, mapped, tmp_path):
    v = _netlist_variant(mapped[1], tmp_path, "foreign")
    with pytest.raises(SignoffError, match="yosys: exit"):
        signoff.netlist_cell_counts(v, lib, workdir=tmp_path)


# ------------------------------------------------------------------------------------------------
# tool output: a Warning line, an unparsed line


def test_a_log_with_one_warning_line_fails():
    clean = "Cell x\nLibrary y\n"
    signoff.check_messages(clean, "sta")
    for line in ("Warning: something", "Error: something", "ERROR: something",
                 "ABC: Warning: something else"):
        with pytest.raises(SignoffError, match="1 warning/error line"):
            signoff.check_messages(clean + line + "\n", "sta")
    # the one ABC message the mapping run accepts, and only in full
    signoff.check_messages(signoff.ABC_COMBINATIONAL + "\n", "yosys", allowed=(signoff.ABC_COMBINATIONAL,))
    with pytest.raises(SignoffError):
        signoff.check_messages(signoff.ABC_COMBINATIONAL[:-1] + "!\n", "yosys",
                               allowed=(signoff.ABC_COMBINATIONAL,))


def _fake_tool(tmp_path: Path, name: str, body: str) -> Path:
    bindir = tmp_path / "bin"
    bindir.mkdir(exist_ok=True)
    p = bindir / name
    p.write_text("#!/bin/sh\n" + body + "\n")
    p.chmod(p.stat().st_mode | stat.S_IXUSR | stat.S_IXGRP | stat.S_IXOTH)
    return bindir


def test_a_warning_line_in_sta_output_fails(tmp_path, monkeypatch):
    real = shutil.which("sta")
    assert real, "sta not found on PATH"
    bindir = _fake_tool(tmp_path, "sta", f'"{real}" "$@"\nrc=$?\necho "Warning: planted by the test"\nexit $rc')
    monkeypatch.setenv("PATH", f"{bindir}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(SignoffError, match="Warning: planted"):
        signoff.sta_read(SYNTH, workdir=tmp_path)


def test_a_warning_line_in_yosys_output_fails(tmp_path, monkeypatch):
    real = shutil.which("yosys")
    assert real, "yosys not found on PATH"
    bindir = _fake_tool(tmp_path, "yosys", f'"{real}" "$@"\nrc=$?\necho "Warning: planted by the test"\nexit $rc')
    monkeypatch.setenv("PATH", f"{bindir}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(SignoffError, match="Warning: planted"):
        signoff.yosys_read(SYNTH, workdir=tmp_path)
    with pytest.raises(SignoffError, match="Warning: planted"):
        signoff.yosys_map_counter(SYNTH, COUNTER, tmp_path / "map")


def test_a_library_opensta_warns_about_fails(tmp_path):
    """A values row one number short: OpenSTA warns, and sta_read fails on the warning."""
    text = edit_table_values(SYNTH.read_text(), "RESET_B", "recovery_rising", "rise_constraint",
                             lambda rows: [rows[0][:-1]] + rows[1:])
    lib = write(tmp_path, "short.lib", text)
    with pytest.raises(SignoffError, match="warning/error line"):
        signoff.sta_read(lib, workdir=tmp_path)


@pytest.fixture(scope="module")
def lib_cell_report(tmp_path_factory) -> str:
    wd = tmp_path_factory.mktemp("raw")
    return signoff.run_sta(signoff.TCL_DIR / "report_lib_cells.tcl", {"hrt_lib": SYNTH.resolve()}, wd)


def test_report_lib_cell_parser_both_sides(lib_cell_report):
    got = signoff.parse_report_lib_cell(lib_cell_report)
    assert set(got) == set(signoff.expected_arcs())
    lines = lib_cell_report.splitlines()
    for anchor in ("Timing arcs", " RESET_B input", "  Reg Set/Clr", "  ^ -> v", "File "):
        k = next(i for i, ln in enumerate(lines) if ln.startswith(anchor))
        bad = "\n".join(lines[:k + 1] + ["  something OpenSTA never printed"] + lines[k + 1:])
        with pytest.raises(SignoffError, match="not recognised|line"):
            signoff.parse_report_lib_cell(bad)
    # a role the parser does not know, and text after the end marker
    with pytest.raises(SignoffError):
        signoff.parse_report_lib_cell(lib_cell_report.replace("  Reg Set/Clr", "  Reg Preset/Clear"))
    with pytest.raises(SignoffError, match="after the end marker"):
        signoff.parse_report_lib_cell(lib_cell_report + "\nstray\n")
    # output cut short (OpenSTA stopped early)
    with pytest.raises(SignoffError, match="end marker"):
        signoff.parse_report_lib_cell(lib_cell_report.replace("hrt-done\n", ""))


def test_recovery_report_parser_both_sides(timed):
    text = timed["report"]
    signoff.parse_recovery_report(text)
    lines = text.splitlines()
    for anchor in ("Path Type:", "                           0.000000    0.000000   clock network delay",
                   "                                       1.200000   data arrival time", "-----"):
        k = next(i for i, ln in enumerate(lines) if ln.startswith(anchor.strip()) or ln.startswith(anchor))
        bad = "\n".join(lines[:k + 1] + ["   mystery row 1.0"] + lines[k + 1:])
        with pytest.raises(SignoffError):
            signoff.parse_recovery_report(bad)
    with pytest.raises(SignoffError, match="not recognised"):
        signoff.parse_recovery_report(text.replace("library recovery time", "library setup time", 1))
    with pytest.raises(SignoffError, match="end marker"):
        signoff.parse_recovery_report(text.replace("hrt-done", ""))
    no_path = re.sub(r"(hrt-flop \S+\n)(?:.*\n)*?(?=hrt-flop)", r"\1No paths found.\n", text, count=1)
    with pytest.raises(SignoffError, match="no recovery check path"):
        signoff.parse_recovery_report(no_path)


# ------------------------------------------------------------------------------------------------
# empty or garbled Liberty, missing or crashing tools


def test_an_empty_liberty_fails(tmp_path):
    empty = write(tmp_path, "empty.lib", "")
    blank = write(tmp_path, "blank.lib", "\n\n")
    for lib in (empty, blank):
        with pytest.raises(SignoffError):
            signoff.sta_read(lib, workdir=tmp_path)
        with pytest.raises(SignoffError):
            signoff.yosys_read(lib, workdir=tmp_path)
    with pytest.raises(SignoffError, match="no such file"):
        signoff.sta_read(tmp_path / "absent.lib", workdir=tmp_path)


def test_a_truncated_liberty_fails(tmp_path):
    text = SYNTH.read_text()
    cut = write(tmp_path, "cut.lib", text[:len(text) // 2])
    with pytest.raises(SignoffError):
        signoff.sta_read(cut, workdir=tmp_path)
    with pytest.raises(SignoffError):
        signoff.yosys_read(cut, workdir=tmp_path)


def test_missing_tools_fail_with_their_names(tmp_path, monkeypatch, spec):
    empty = tmp_path / "nobin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(SignoffError, match="sta: not found"):
        signoff.sta_read(SYNTH, workdir=tmp_path)
    with pytest.raises(SignoffError, match="yosys: not found"):
        signoff.yosys_read(SYNTH, workdir=tmp_path)
    with pytest.raises(SignoffError, match="yosys: not found"):
        signoff.yosys_map_counter(SYNTH, COUNTER, tmp_path)
    sdc = signoff.write_sdc(spec, tmp_path / "c.sdc")
    with pytest.raises(SignoffError, match="sta: not found"):
        signoff.sta_time_counter(SYNTH, COUNTER, sdc, workdir=tmp_path)


@pytest.mark.parametrize("body,match", [("kill -SEGV $$", "crashed"), ("exit 139", "crashed"),
                                        ("exit 1", "exit 1")])
def test_a_crashing_or_failing_sta_fails(tmp_path, monkeypatch, body, match):
    bindir = _fake_tool(tmp_path, "sta", body)
    monkeypatch.setenv("PATH", f"{bindir}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(SignoffError, match=match):
        signoff.sta_read(SYNTH, workdir=tmp_path)
