"""interp.py: table look-up as OpenSTA does it.

The hand cases use small tables with round numbers whose expected values are worked out in the
comments.  The OpenSTA cases run sta (OpenSTA 3.1) on a small generated design over the synthetic
library (tests/cases/synthetic_cells.lib, invented values) with one recovery table edited so that its
four corners all differ and it is not a plane, and compare interp1/interp2 with the values OpenSTA
prints: report_dcalc's "Table value" lines (delay and slew tables of inv_1, the recovery table of
dfrtp_1) and the pulse-width report (one-index min_pulse_width tables), inside and outside the grid.
sta must be on PATH; without it those tests fail.
"""
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from heldreset_tables import kit, model
from heldreset_tables.interp import OutOfGrid, interp1, interp2

CASES = Path(__file__).parent / "cases"
SYNTH = CASES / "synthetic_cells.lib"
DFF = "sky130_fd_sc_hd__dfrtp_1"
INV = "sky130_fd_sc_hd__inv_1"


def table2(values, i1=(0.0, 1.0, 3.0), i2=(0.0, 2.0, 4.0)):
    return model.Table(template="t2", index_1=list(i1), index_2=list(i2), values=np.array(values, float))


# values[i][j] at index_1 = 0, 1, 3 and index_2 = 0, 2, 4; every corner of every cell differs and
# the table is not bilinear as a whole.
V = [[1.0, 2.0, 7.0],
     [3.0, 5.0, 4.0],
     [6.0, 11.0, 9.0]]


# ------------------------------------------------------------------------------------------------
# hand cases


def test_exact_at_every_grid_point():
    t = table2(V)
    for i, x1 in enumerate(t.index_1):
        for j, x2 in enumerate(t.index_2):
            assert interp2(t, x1, x2) == V[i][j]
            assert interp2(t, x1, x2, strict=True) == V[i][j]


def test_inside_first_cell_four_different_corners():
    # cell x1 in [0, 1], x2 in [0, 2]: corners 1, 2 (x2=2), 3 (x1=1), 5.  At (0.25, 0.5): t=0.25, u=0.25
    # (1-t)(1-u)*1 + t(1-u)*3 + t*u*5 + (1-t)u*2 = 0.5625 + 0.5625 + 0.3125 + 0.375 = 1.8125
    assert interp2(table2(V), 0.25, 0.5) == pytest.approx(1.8125, abs=1e-12)


def test_last_interval_of_each_axis():
    # cell x1 in [1, 3], x2 in [2, 4]: corners 5 (1,2), 4 (1,4), 11 (3,2), 9 (3,4).  At (2.5, 3.5):
    # t = 0.75, u = 0.75: 0.0625*5 + 0.1875*11 + 0.5625*9 + 0.1875*4 = 0.3125 + 2.0625 + 5.0625 + 0.75
    assert interp2(table2(V), 2.5, 3.5) == pytest.approx(8.1875, abs=1e-12)
    # last interval on index_1 only (x2 = 1 in the first interval): cell x1 in [1, 3], x2 in [0, 2],
    # corners 3 (1,0), 5 (1,2), 6 (3,0), 11 (3,2); t = 0.75, u = 0.5:
    # 0.125*3 + 0.375*6 + 0.375*11 + 0.125*5 = 0.375 + 2.25 + 4.125 + 0.625 = 7.375
    assert interp2(table2(V), 2.5, 1.0) == pytest.approx(7.375, abs=1e-12)
    # last interval on index_2 only: cell x1 in [0, 1], x2 in [2, 4], corners 2, 7, 5, 4; t=0.5, u=0.5
    assert interp2(table2(V), 0.5, 3.0) == pytest.approx((2 + 7 + 5 + 4) / 4, abs=1e-12)


def test_off_grid_above_in_both_axes_uses_the_last_interval():
    # (5, 6): last cell [1,3]x[2,4], t = (5-1)/2 = 2, u = (6-2)/2 = 2
    # (1-t)(1-u)*5 + t(1-u)*11 + t*u*9 + (1-t)u*4 = 5 - 22 + 36 - 8 = 11
    t = table2(V)
    assert interp2(t, 5.0, 6.0) == pytest.approx(11.0, abs=1e-12)
    # clipping to the last grid value would give 9, the nearest-cell constant 9 too: both differ
    assert interp2(t, 5.0, 6.0) != pytest.approx(9.0)


def test_off_grid_below_in_both_axes_uses_the_first_interval():
    # (-1, -2): first cell [0,1]x[0,2], t = -1, u = -1
    # (2)(2)*1 + (-1)(2)*3 + (-1)(-1)*5 + (2)(-1)*2 = 4 - 6 + 5 - 4 = -1
    assert interp2(table2(V), -1.0, -2.0) == pytest.approx(-1.0, abs=1e-12)


def test_off_grid_mixed_below_and_above():
    # (-1, 6): cell [0,1]x[2,4], corners 2 (0,2), 7 (0,4), 5 (1,2), 4 (1,4); t = -1, u = 2
    # (2)(-1)*2 + (-1)(-1)*5 + (-1)(2)*4 + (2)(2)*7 = -4 + 5 - 8 + 28 = 21
    assert interp2(table2(V), -1.0, 6.0) == pytest.approx(21.0, abs=1e-12)


def test_strict_refuses_off_grid_and_accepts_the_edges():
    t = table2(V)
    for x1, x2 in ((-0.001, 1.0), (3.001, 1.0), (1.0, -0.001), (1.0, 4.001), (5.0, 6.0)):
        with pytest.raises(OutOfGrid):
            interp2(t, x1, x2, strict=True)
    assert interp2(t, 0.0, 4.0, strict=True) == 7.0
    assert interp2(t, 3.0, 0.0, strict=True) == 6.0


def test_one_point_axis_is_constant_along_it():
    t = model.Table(template="t", index_1=[0.5], index_2=[0.0, 1.0], values=[[2.0, 4.0]])
    assert interp2(t, 7.0, 0.25) == pytest.approx(2.5)
    assert interp2(t, -3.0, 2.0) == pytest.approx(6.0)


def test_interp1_inside_edges_and_outside():
    t = model.Table(template="t1", index_1=[0.0, 1.0, 3.0], values=[1.0, 3.0, 4.0])
    assert interp1(t, 0.0) == 1.0 and interp1(t, 1.0) == 3.0 and interp1(t, 3.0) == 4.0
    assert interp1(t, 0.5) == pytest.approx(2.0)
    assert interp1(t, 2.0) == pytest.approx(3.5)          # last interval
    assert interp1(t, 5.0) == pytest.approx(5.0)          # 4 + 2 * 0.5
    assert interp1(t, -1.0) == pytest.approx(-1.0)        # 1 - 2
    with pytest.raises(OutOfGrid):
        interp1(t, 5.0, strict=True)
    with pytest.raises(OutOfGrid):
        interp1(t, -1e-9, strict=True)


def test_refuses_wrong_table_kind_and_bad_input():
    t1 = model.Table(template="t1", index_1=[0.0, 1.0], values=[1.0, 2.0])
    with pytest.raises(ValueError):
        interp2(t1, 0.5, 0.5)
    with pytest.raises(ValueError):
        interp1(table2(V), 0.5)
    with pytest.raises(ValueError):
        interp2(table2(V), float("nan"), 0.5)
    bad = model.Table(template="t", index_1=[0.0, 1.0], index_2=[0.0, 1.0], values=[[1, 2], [3, 4]])
    bad.index_1 = [1.0, 0.0]
    with pytest.raises(ValueError):
        interp2(bad, 0.5, 0.5)


# ------------------------------------------------------------------------------------------------
# against OpenSTA


def edit_table_values(text: str, pin: str, timing_type: str, table: str, fn) -> str:
    """The Liberty text with the values of one table replaced by fn(values) (a 2-D numpy array or
    1-D for one-index tables).  Finds the first pin (pin) group, then its timing group of
    timing_type, then its table."""
    i = text.index(f'pin ("{pin}")')
    j = text.index(f"timing_type : {timing_type};", i)
    k = text.index(f"{table} (", j)
    v0 = text.index("values (", k)
    v1 = text.index(");", v0) + 2
    rows = [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]*)"', text[v0:v1])]
    new = np.array(fn(np.array(rows if len(rows) > 1 else rows[0], float)), float)
    new_rows = new if new.ndim == 2 else new.reshape(1, -1)
    indent = text[text.rindex("\n", 0, v0) + 1:v0]
    body = (", \\\n" + indent + "    ").join('"' + ", ".join("%.10f" % x for x in r) + '"' for r in new_rows)
    return text[:v0] + "values (" + body + ");" + text[v1:]


# Recovery values with a twist: no two corners of a cell equal, not a plane.
TWISTED = np.array([[0.10, 0.30, 0.20],
                    [0.50, -0.20, 0.90],
                    [0.05, 0.70, -0.40]])

SLEWS = [0.004, 0.01, 0.3, 1.0, 1.5, 2.2]        # below, on the first point, inside, last interval,
#                                                  on the last point, above (grids 0.01 .. 1.5)
LOADS = [0.0002, 0.0005, 0.02, 0.1, 0.3]          # below, first point, inside, last interval, above


@pytest.fixture(scope="module")
def sta_exe():
    exe = shutil.which("sta")
    assert exe, "sta (OpenSTA) not found on PATH"
    return exe


@pytest.fixture(scope="module")
def twisted_lib(tmp_path_factory) -> Path:
    text = edit_table_values(SYNTH.read_text(), "RESET_B", "recovery_rising", "rise_constraint",
                             lambda v: TWISTED)
    p = tmp_path_factory.mktemp("interp") / "twisted.lib"
    p.write_text(text)
    return p


def run_sta(exe, workdir: Path, tcl: str) -> str:
    script = workdir / "run.tcl"
    script.write_text(tcl)
    r = subprocess.run([exe, "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                       text=True, cwd=workdir)
    out = r.stdout + r.stderr
    assert r.returncode == 0, out
    assert not re.search(r"Warning|Error", out), out
    return out


def dcalc_blocks(out: str):
    """report_dcalc text -> [(arc type, from->to line, kind, x1, x2, table value)]; kind is the line
    after the table ("Delay", "Slew" or "Check")."""
    blocks = []
    arc_type = arc = None
    lines = out.splitlines()
    for n, line in enumerate(lines):
        m = re.match(r"^Arc type: (.+)$", line)
        if m:
            arc_type = m.group(1)
        if re.match(r"^\S+ [\^v] -> \S+ [\^v]$", line):
            arc = line
        m = re.match(r"^------- \S+ = (\S+)", line)
        if m:
            x1 = float(m.group(1))
            x2 = float(re.match(r"^\|\s+\S+ = (\S+)$", lines[n + 1]).group(1))
            k = n + 2
            while not lines[k].startswith("Table value = "):
                k += 1
            val = float(lines[k].split("=")[1])
            kind = next(lines[q].split(" = ")[0] for q in range(k + 1, len(lines))
                        if re.match(r"^(Delay|Slew|Check) = ", lines[q]))
            blocks.append((arc_type, arc, kind, x1, x2, val))
    return blocks


def test_interp2_matches_opensta_delay_and_slew_tables(tmp_path, sta_exe):
    """inv_1 cell_rise/cell_fall/rise_transition/fall_transition at slews and loads below, on, inside,
    in the last interval of and above the grid: OpenSTA's table value equals interp2."""
    cases = [(s, c) for s in SLEWS for c in LOADS]
    ports = ", ".join(f"a{i}, y{i}" for i in range(len(cases)))
    decl = "\n".join(f"  input a{i}; output y{i};" for i in range(len(cases)))
    insts = "\n".join(f"  {INV} u{i} (.A(a{i}), .Y(y{i}));" for i in range(len(cases)))
    (tmp_path / "d.v").write_text(f"module d ({ports});\n{decl}\n{insts}\nendmodule\n")
    tcl = [f"read_liberty {{{SYNTH.resolve()}}}", "read_verilog d.v", "link_design d"]
    for i, (s, c) in enumerate(cases):
        tcl += [f"set_input_transition {s} [get_ports a{i}]", f"set_load {c} [get_ports y{i}]"]
    for i in range(len(cases)):
        tcl.append(f"report_dcalc -from u{i}/A -to u{i}/Y -digits 6")
    out = run_sta(sta_exe, tmp_path, "\n".join(tcl) + "\n")
    blocks = dcalc_blocks(out)
    assert len(blocks) == 4 * len(cases), out[:2000]
    tables = {k: kit.read_written_table(SYNTH, INV, "Y", "A", "combinational", k)
              for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    seen = set()
    for n, (arc_type, arc, kind, x1, x2, val) in enumerate(blocks):
        i = n // 4
        assert (x1, x2) == cases[i], (n, x1, x2, cases[i])
        out_edge = "rise" if arc.endswith("^") else "fall"
        name = f"cell_{out_edge}" if kind == "Delay" else f"{out_edge}_transition"
        own = interp2(tables[name], x1, x2)
        assert own == pytest.approx(val, abs=2e-6), (name, x1, x2, own, val)
        seen.add((x1, x2))
    assert seen == set(cases)


def test_interp2_matches_opensta_recovery_table(tmp_path, sta_exe, twisted_lib):
    """The edited recovery table (index_1 = CLK slew, index_2 = RESET_B slew): one flop and one clock
    per case, clock transitions and reset slews below, inside, in the last interval and above."""
    cases = [(s1, s2) for s1 in SLEWS for s2 in SLEWS]
    ports = ", ".join(f"c{i}, r{i}, d{i}, q{i}" for i in range(len(cases)))
    decl = "\n".join(f"  input c{i}, r{i}, d{i}; output q{i};" for i in range(len(cases)))
    insts = "\n".join(f"  {DFF} f{i} (.CLK(c{i}), .D(d{i}), .RESET_B(r{i}), .Q(q{i}));"
                      for i in range(len(cases)))
    (tmp_path / "r.v").write_text(f"module r ({ports});\n{decl}\n{insts}\nendmodule\n")
    tcl = [f"read_liberty {{{twisted_lib}}}", "read_verilog r.v", "link_design r"]
    for i, (s1, s2) in enumerate(cases):
        tcl += [f"create_clock -name k{i} -period 10 [get_ports c{i}]",
                f"set_clock_transition {s1} [get_clocks k{i}]",
                f"set_input_transition {s2} [get_ports r{i}]"]
    for i in range(len(cases)):
        tcl.append(f"report_dcalc -from f{i}/CLK -to f{i}/RESET_B -digits 6")
    out = run_sta(sta_exe, tmp_path, "\n".join(tcl) + "\n")
    rec = [b for b in dcalc_blocks(out) if b[0] == "recovery"]
    assert len(rec) == len(cases), out[:2000]
    table = kit.read_written_table(twisted_lib, DFF, "RESET_B", "CLK", "recovery_rising", "rise_constraint")
    assert np.allclose(table.values, TWISTED)
    for (arc_type, arc, kind, x1, x2, val), case in zip(rec, cases):
        assert (x1, x2) == case
        assert kind == "Check"
        assert interp2(table, x1, x2) == pytest.approx(val, abs=2e-6), (x1, x2, val)
    # off the grid in both axes the twisted table extrapolates far from any grid value: the cases
    # really test extrapolation, not clipping
    far = [v for (_, _, _, x1, x2, v) in rec if x1 == 2.2 and x2 == 2.2][0]
    assert far == pytest.approx(interp2(table, 2.2, 2.2), abs=2e-6)
    assert not np.any(np.isclose(TWISTED, far, atol=1e-3))


@pytest.mark.parametrize("waveform,side,table", [("{0 7}", "low", "fall_constraint"),
                                                 ("{0 3}", "high", "rise_constraint")])
def test_interp1_matches_opensta_pulse_width(tmp_path, sta_exe, waveform, side, table):
    """CLK min_pulse_width (one index: related_pin_transition = the clock slew) at clock transitions
    below, inside, in the last interval of and above the grid."""
    (tmp_path / "p.v").write_text(f"module p (c, r, d, q);\n  input c, r, d; output q;\n"
                                  f"  {DFF} f (.CLK(c), .D(d), .RESET_B(r), .Q(q));\nendmodule\n")
    t = kit.read_written_table(SYNTH, DFF, "CLK", "CLK", "min_pulse_width", table)
    for s in SLEWS:
        tcl = [f"read_liberty {{{SYNTH.resolve()}}}", "read_verilog p.v", "link_design p",
               f"create_clock -name k -period 10 -waveform {waveform} [get_ports c]",
               f"set_clock_transition {s} [get_clocks k]",
               "report_check_types -min_pulse_width -verbose -digits 6"]
        out = run_sta(sta_exe, tmp_path, "\n".join(tcl) + "\n")
        m = re.search(r"^\s+(\S+)\s+required pulse width \((high|low)\)$", out, re.M)
        assert m, out
        assert m.group(2) == side
        assert interp1(t, s) == pytest.approx(float(m.group(1)), abs=2e-6), (s, out)
