"""The spec is checked early, fast and for consistency (issue 14, item 7 and the `~` part of item 6).

kit.corner against kit.temperature, kit.vdd and kit.model_section, by the corner name and by the kit
Liberty of that corner (within spec.VDD_TOLERANCE, 1 mV, and spec.TEMPERATURE_TOLERANCE, 0.01 C), with
kit.corner_override as the one way past; the model section in the model file; the checks in order (the
spec file alone, then the tools and the kit's files, then what the kit's files hold), the first problem in
one line; check-spec without parsing the whole kit Liberty; the unit hint; `~` in every path.

The kit must be there ($PDK_ROOT/sky130A): a missing kit fails these tests.  The kit Liberty cases whose
header is planted run on a PDK_ROOT in tmp_path: the real kit's header with one change and its inv_1 cell,
the real model file and layouts linked.
"""
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import use_sample
from heldreset_tables import cli, kit
from heldreset_tables import spec as spec_mod
from heldreset_tables.spec import SpecError, load, parse_corner
from heldreset_tables.units import BASE, UnitError, parse_quantity

ROOT = Path(__file__).resolve().parent.parent.parent
SPEC = ROOT / "spec" / "tt.toml"
SS = ROOT / "spec" / "ss.toml"
INV = "sky130_fd_sc_hd__inv_1"
LIBDIR = Path("libs.ref") / "sky130_fd_sc_hd" / "lib"
MODELS = Path("libs.tech") / "combined" / "sky130.lib.spice"
REASON = "the kit has no Liberty at 27 C; compared with tt_025C_1v80 on purpose"


@pytest.fixture(scope="module")
def kit_dir() -> Path:
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set; these tests need the kit"
    d = Path(os.environ["PDK_ROOT"]) / "sky130A"
    assert (d / LIBDIR / "sky130_fd_sc_hd__tt_025C_1v80.lib").is_file(), f"no kit under {d}"
    return d


def _variant(tmp_path, old, new, src=SPEC, name="spec.toml") -> Path:
    text = src.read_text()
    assert text.count(old) == 1, old
    p = tmp_path / name
    p.write_text(text.replace(old, new))
    return p


def _refused(p, **kw) -> str:
    """The SpecError of load(p), one line."""
    with pytest.raises(SpecError) as e:
        load(p, **kw)
    msg = str(e.value)
    assert "\n" not in msg, msg
    return msg


def _kit_line(key: str, text: str) -> str:
    """`key = ...` under [kit] of a spec's text, the whole line (with its comment)."""
    m = re.search(rf"^{key} = .*$", text[text.index("[kit]"):text.index("[output]")], re.M)
    assert m, key
    return m.group(0)


def _kit_variant(tmp_path, key, value, src=SPEC, add="") -> Path:
    """src with [kit] `key` set to `value` (TOML text), and `add` lines added to [kit]."""
    text = src.read_text()
    line = _kit_line(key, text)
    return _variant(tmp_path, line, f"{key} = {value}" + (f"\n{add}" if add else ""), src)


# ------------------------------------------------------------------------------------------------
# the corner name

@pytest.mark.parametrize("name,want", [
    ("tt_025C_1v80", ("tt", 25.0, 1.8)), ("ss_n40C_1v60", ("ss", -40.0, 1.6)),
    ("ss_100C_1v60", ("ss", 100.0, 1.6)), ("ff_n40C_1v95_ccsnoise", ("ff", -40.0, 1.95)),
    ("ss_n40C_1v28", ("ss", -40.0, 1.28)),
])
def test_a_corner_name_states_section_temperature_and_vdd(name, want):
    assert parse_corner(name) == want


@pytest.mark.parametrize("name", ["tt_25C_1v80", "tt_0025C_1v80", "tt_025C_1v8", "tt_025C_1.80", "TT_025C_1v80",
                                  "tt_025c_1v80", "tt_025C_1v80_", "tt_025C_1v80_ccs", "tt_n040C_1v80",
                                  "t_025C_1v80", "tt_025C_18v0", "typical", "", None, 25])
def test_a_name_not_of_that_form_does_not_parse(name):
    assert parse_corner(name) is None


def test_every_kit_liberty_name_parses(kit_dir):
    """Each kit Liberty of the library names a corner parse_corner reads."""
    names = [p.name[len("sky130_fd_sc_hd__"):-len(".lib")] for p in (kit_dir / LIBDIR).glob("*.lib")]
    assert len(names) > 10
    assert [n for n in names if parse_corner(n) is None] == []


def test_the_catalog_spec_is_refused_by_its_temperature(tmp_path):
    """Corner ss_100C_1v60 with temperature 25, VDD 1.8 V and model section tt (it ran and wrote a
    library): refused, by the temperature first, naming the corner's value."""
    p = _kit_variant(tmp_path, "corner", '"ss_100C_1v60"')
    msg = _refused(p)
    assert msg.startswith("kit.temperature: 25 C disagrees with the corner name ss_100C_1v60: temperature 100 C"), msg
    assert "kit.corner_override" in msg


@pytest.mark.parametrize("src,key,value,start", [
    (SPEC, "temperature", '"26"',
     "kit.temperature: 26 C disagrees with the corner name tt_025C_1v80: temperature 25 C"),
    (SPEC, "vdd", '"1.6V"', "kit.vdd: 1.6 V disagrees with the corner name tt_025C_1v80: VDD 1.8 V"),
    (SPEC, "model_section", '"ss"',
     "kit.model_section: 'ss' disagrees with the corner name tt_025C_1v80: process section 'tt'"),
    (SS, "temperature", '"25"',
     "kit.temperature: 25 C disagrees with the corner name ss_100C_1v60: temperature 100 C"),
    (SS, "vdd", '"1.8V"', "kit.vdd: 1.8 V disagrees with the corner name ss_100C_1v60: VDD 1.6 V"),
    (SS, "model_section", '"tt"',
     "kit.model_section: 'tt' disagrees with the corner name ss_100C_1v60: process section 'ss'"),
])
def test_each_disagreement_with_the_corner_name_is_refused(tmp_path, src, key, value, start):
    msg = _refused(_kit_variant(tmp_path, key, value, src))
    assert msg.startswith(start), msg


@pytest.mark.parametrize("key,value,ok", [
    ("vdd", '"1.8009V"', True), ("vdd", '"1.7991V"', True),
    ("vdd", '"1.8011V"', False), ("vdd", '"1.7989V"', False),
    ("temperature", '"25.009"', True), ("temperature", '"24.991"', True),
    ("temperature", '"25.011"', False), ("temperature", '"24.989"', False),
])
def test_the_tolerances_just_inside_and_just_past(tmp_path, key, value, ok):
    """1 mV and 0.01 C: just inside on each side is read (the corner name and the kit Liberty agree),
    just past on each side is refused by the corner name."""
    assert spec_mod.VDD_TOLERANCE == 1e-3 and spec_mod.TEMPERATURE_TOLERANCE == 0.01
    p = _kit_variant(tmp_path, key, value)
    if ok:
        s = load(p)
        assert (s.vdd if key == "vdd" else s.temperature) == pytest.approx(float(value.strip('"V')))
    else:
        msg = _refused(p)
        assert msg.startswith(f"kit.{key}: {value.strip(chr(34)).rstrip('V')} ") and "the corner name" in msg, msg


@pytest.mark.parametrize("value,words", [
    ('"typical"', "kit.corner: 'typical' is not a sky130 corner name"),
    ('"tt_25C_1v80"', "kit.corner: 'tt_25C_1v80' is not a sky130 corner name"),
    ('"tt_025C_1v80x"', "kit.corner: 'tt_025C_1v80x' is not a sky130 corner name"),
    ('""', "kit.corner: '' must be a non-empty string"),
    ("25", "kit.corner: 25 must be a non-empty string"),
])
def test_a_garbled_corner_name_is_refused(tmp_path, value, words):
    msg = _refused(_kit_variant(tmp_path, "corner", value))
    assert msg.startswith(words), msg


def test_a_missing_corner_is_refused(tmp_path):
    p = _variant(tmp_path, _kit_line("corner", SPEC.read_text()) + "\n", "")
    assert _refused(p).startswith("kit.corner: missing")


# ------------------------------------------------------------------------------------------------
# the override

def test_the_override_lets_a_disagreement_through_and_is_carried(tmp_path):
    """kit.corner_override with a reason: a temperature the corner does not state is read, and the Spec
    carries the reason (whitespace folded) for the report."""
    p = _kit_variant(tmp_path, "temperature", '"27"', add=f'corner_override = "  {REASON}\\n "')
    s = load(p)
    assert s.temperature == 27.0 and s.corner_override == REASON
    assert load(SPEC).corner_override is None


def test_the_override_lets_a_name_that_does_not_parse_through(tmp_path):
    """A corner name that does not parse is read with the override (no kit file read); the kit Liberty
    of that corner must still be there."""
    p = _kit_variant(tmp_path, "corner", '"typical"', add=f'corner_override = "{REASON}"')
    assert load(p, check_kit=False, tools=()).corner_override == REASON
    assert _refused(p).startswith("kit.corner: no kit Liberty sky130_fd_sc_hd__typical.lib")


@pytest.mark.parametrize("value", ['""', '"   "', "3", "true", "[\"x\"]"])
def test_an_override_without_a_reason_is_refused(tmp_path, value):
    p = _kit_variant(tmp_path, "temperature", '"27"', add=f"corner_override = {value}")
    msg = _refused(p)
    assert msg.startswith("kit.corner_override: ") and "must be stated" in msg, msg


# ------------------------------------------------------------------------------------------------
# the kit Liberty of the corner: a PDK_ROOT in tmp_path with a planted header

def _fake_kit(tmp_path, kit_dir, old=None, new=None, cut_end=False) -> Path:
    """tmp_path/pdk: sky130A with the real model file and layouts (links) and a tt_025C_1v80 kit Liberty
    made of the real header (old replaced by new) and the real inv_1 cell group."""
    text = (kit_dir / LIBDIR / "sky130_fd_sc_hd__tt_025C_1v80.lib").read_text()
    first = text.index('\n    cell ("') + 1
    header = text[:first]
    if old is not None:
        assert header.count(old) == 1, old
        header = header.replace(old, new)
    start = text.index(f'\n    cell ("{INV}") {{') + 1
    end = text.index('\n    cell ("', start) + 1
    body = header + text[start:end] + ("" if cut_end else "}\n")
    root = tmp_path / "pdk"
    lib = root / "sky130A" / LIBDIR / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    lib.parent.mkdir(parents=True)
    lib.write_text(body)
    mag = Path("libs.ref") / "sky130_fd_sc_hd" / "mag"
    (root / "sky130A" / mag).symlink_to(kit_dir / mag)
    (root / "sky130A" / MODELS).parent.mkdir(parents=True)
    (root / "sky130A" / MODELS).symlink_to(kit_dir / MODELS)
    return root


def _inv_spec(tmp_path, add="") -> Path:
    """spec/tt.toml with inv_1 alone (no criterion study: it is of flops), `add` lines added to [kit]."""
    text = SPEC.read_text()
    head = text[:text.index("[[cell]]")]
    head = head.replace(head[head.index("[criterion_study]"):head.index("[grids]")], "")
    if add:
        head = head.replace("[output]", f"{add}\n\n[output]")
    p = tmp_path / "spec" / "tt.toml"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(head + f'[[cell]]\nname = "{INV}"\nkind = "comb"\narcs = ["combinational", "capacitance"]\n')
    return p


OC_V = "        voltage : 1.8000000000;"
OC_T = "        temperature : 25.000000000;"
NOM_V = "    nom_voltage : 1.8000000000;"
NOM_T = "    nom_temperature : 25.000000000;"
NAMES = '    default_operating_conditions : "tt_025C_1v80";\n    operating_conditions ("tt_025C_1v80") {'
LIB = "the kit Liberty sky130_fd_sc_hd__tt_025C_1v80.lib:"

KIT_REFUSED = [
    (OC_V, "        voltage : 1.7000000000;",
     f"kit.vdd: 1.8 V disagrees with {LIB} operating_conditions(tt_025C_1v80) voltage 1.7 V"),
    (OC_V, "        voltage : 1.8011000000;",
     f"kit.vdd: 1.8 V disagrees with {LIB} operating_conditions(tt_025C_1v80) voltage 1.8011 V"),
    (NOM_V, "    nom_voltage : 1.8011000000;", f"kit.vdd: 1.8 V disagrees with {LIB} nom_voltage 1.8011 V"),
    (NOM_V, "    nom_voltage : 1.7989000000;", f"kit.vdd: 1.8 V disagrees with {LIB} nom_voltage 1.7989 V"),
    (OC_T, "        temperature : 26.000000000;",
     f"kit.temperature: 25 C disagrees with {LIB} operating_conditions(tt_025C_1v80) temperature 26 C"),
    (NOM_T, "    nom_temperature : 25.011000000;",
     f"kit.temperature: 25 C disagrees with {LIB} nom_temperature 25.011 C"),
    (NOM_T, "    nom_temperature : 24.989000000;",
     f"kit.temperature: 25 C disagrees with {LIB} nom_temperature 24.989 C"),
    (NAMES, NAMES.replace("tt_025C_1v80", "ss_025C_1v80"),
     f"kit.model_section: 'tt' disagrees with {LIB} operating_conditions(ss_025C_1v80) process section 'ss'"),
    (NAMES, NAMES.replace("tt_025C_1v80", "typical"),
     f"kit.corner: {LIB} operating_conditions(typical) is not a sky130 corner name"),
    ("    nom_process : 1.0000000000;", "    nom_process : 2.0000000000;",
     f"kit.corner: {LIB} nom_process 2 differs from operating_conditions(tt_025C_1v80) process 1"),
    # garbled or missing
    (NOM_V + "\n", "", "kit.corner: the kit Liberty cannot be read: "),
    (OC_V, "        voltage : 1.8x;", "kit.corner: the kit Liberty cannot be read: "),
    (OC_V, "        voltage : 1.8mV;", "kit.corner: the kit Liberty cannot be read: "),
    (NOM_V, '    nom_voltage : "1.8";', "kit.corner: the kit Liberty cannot be read: "),
    (NOM_T, "    nom_temperature : warm;", "kit.corner: the kit Liberty cannot be read: "),
    ('    default_operating_conditions : "tt_025C_1v80";\n', "", "kit.corner: the kit Liberty cannot be read: "),
    (OC_V, '        voltage : "1.8;', "kit.corner: the kit Liberty cannot be read: "),
]


@pytest.mark.parametrize("old,new,start", KIT_REFUSED, ids=[k[1].strip()[:40] for k in KIT_REFUSED])
def test_the_kit_liberty_disagreeing_or_garbled_is_refused(tmp_path, kit_dir, old, new, start):
    """The spec agrees with its corner name; the kit Liberty's header is planted to disagree (its value
    named) or is garbled (refused, never read as agreeing)."""
    root = _fake_kit(tmp_path, kit_dir, old, new)
    msg = _refused(_inv_spec(tmp_path), env={"PDK_ROOT": str(root)})
    assert msg.startswith(start), msg


def test_a_truncated_kit_liberty_is_refused(tmp_path, kit_dir):
    root = _fake_kit(tmp_path, kit_dir, cut_end=True)
    msg = _refused(_inv_spec(tmp_path), env={"PDK_ROOT": str(root)})
    assert msg.startswith("kit.corner: the kit Liberty cannot be read: ") and "ends inside 1 open group" in msg


@pytest.mark.parametrize("old,new", [
    (None, None),
    (OC_V, "        voltage : 1.8009000000;"), (NOM_V, "    nom_voltage : 1.8009000000;"),
    (NOM_V, "    nom_voltage : 1.7991000000;"), (NOM_T, "    nom_temperature : 25.009000000;"),
    (NOM_T, "    nom_temperature : 24.991000000;"), (OC_T, "        temperature : 24.991000000;"),
])
def test_the_kit_liberty_within_the_tolerance_is_read(tmp_path, kit_dir, old, new):
    root = _fake_kit(tmp_path, kit_dir, old, new)
    s = load(_inv_spec(tmp_path), env={"PDK_ROOT": str(root)})
    assert [c.name for c in s.cells] == [INV] and s.corner_override is None


def test_the_override_leaves_the_kit_liberty_check_out(tmp_path, kit_dir):
    root = _fake_kit(tmp_path, kit_dir, OC_V, "        voltage : 1.7000000000;")
    s = load(_inv_spec(tmp_path, add=f'corner_override = "{REASON}"'), env={"PDK_ROOT": str(root)})
    assert s.corner_override == REASON


# ------------------------------------------------------------------------------------------------
# the model section

def _copy_in(tmp_path, p: Path) -> Path:
    """A spec under tmp_path/p/spec, so that its ../libs and ../reports are under tmp_path/p."""
    dest = tmp_path / "p" / "spec" / "tt.toml"
    dest.parent.mkdir(parents=True)
    dest.write_bytes(p.read_bytes())
    p.unlink()
    return dest


@pytest.mark.parametrize("add,start", [
    ("", "spec error: kit.model_section: 'xx' disagrees with the corner name tt_025C_1v80: process section 'tt'"),
    (f'corner_override = "{REASON}"', "spec error: kit.model_section: 'xx' is not a section of "),
])
def test_model_section_xx_is_refused_before_anything_is_made(tmp_path, capsys, add, start):
    """model_section = "xx" (it failed after extraction, as a traceback): `run` exits 2 with one line,
    no build folder and no output folder made; with the override the model file's sections are listed."""
    p = _copy_in(tmp_path, _kit_variant(tmp_path, "model_section", '"xx"', add=add))
    rc = cli.main(["run", str(p), "--build", str(tmp_path / "b")])
    err = capsys.readouterr().err
    assert rc == 2 and err.splitlines() == [err.splitlines()[0]] and err.startswith(start), err
    if add:
        assert "its .lib sections are tt, sf, ff, ss, fs, ll, hh, hl, lh, tt_mm" in err, err
    assert not (tmp_path / "b").exists()
    assert sorted(x.name for x in (tmp_path / "p").iterdir()) == ["spec"]


def test_a_section_of_the_model_file_other_than_the_corners_is_read_with_the_override(tmp_path):
    p = _kit_variant(tmp_path, "model_section", '"tt_mm"', add=f'corner_override = "{REASON}"')
    s = load(p)
    assert s.model_section == "tt_mm" and s.corner_override == REASON
    assert _refused(_kit_variant(tmp_path, "model_section", '"tt_mm"')).startswith("kit.model_section: 'tt_mm'")


@pytest.mark.parametrize("content,words", [
    (b"* no sections\n.include \"x.spice\"\n", "its .lib sections are none"),
    (b".lib \"sky130.lib.spice\" tt\n", "its .lib sections are none"),       # includes a section, defines none
    (b".lib ss\n.endl ss\n", "its .lib sections are ss"),
    (b"\xff\xfe.lib tt\n", "is not a text file"),
])
def test_a_model_file_without_the_section_or_garbled_is_refused(tmp_path, content, words):
    m = tmp_path / "models.spice"
    m.write_bytes(content)
    p = _kit_variant(tmp_path, "models", f'"{m}"')
    msg = _refused(p)
    assert msg.startswith("kit.model") and words in msg, msg


def test_a_missing_model_file_is_refused_before_its_section_is_looked_for(tmp_path):
    p = _kit_variant(tmp_path, "models", f'"{tmp_path / "none.spice"}"')
    assert _refused(p).startswith(f"kit.models: {tmp_path / 'none.spice'} not found")


# ------------------------------------------------------------------------------------------------
# the order: the spec file alone, then the tools and the kit's files, then what the kit's files hold

def _boom(*a, **k):
    raise AssertionError("called")


def test_an_unknown_key_is_reported_before_any_tool_or_kit_check(tmp_path, monkeypatch, capsys):
    """With no tool on PATH, PDK_ROOT unset and every kit reader planted to fail, check-spec still names
    the unknown key, in one line."""
    p = _variant(tmp_path, "pushout_fraction = 0.10", "pushout_fraction = 0.10\npushot_fraction = 0.2")
    monkeypatch.setattr(shutil, "which", _boom)
    monkeypatch.delenv("PDK_ROOT")
    for f in ("load_library", "_light_scan", "parse_liberty"):
        monkeypatch.setattr(kit, f, _boom)
    rc = cli.main(["check-spec", str(p)])
    err = capsys.readouterr().err
    assert rc == 2 and err.splitlines() == [
        "spec error: criteria.pushot_fraction: unknown key; the keys of criteria are setup, hold, recovery, "
        "removal, min_pulse_width, non_seq, pushout_fraction, pushout_reason, glitch_fraction, glitch_reason"], err


def test_a_disagreement_is_reported_before_the_tools(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda t: None)
    assert _refused(_kit_variant(tmp_path, "temperature", '"26"')).startswith("kit.temperature: 26 C")
    assert _refused(SPEC).startswith("tools: not found on PATH: ngspice, magic, netgen")


def test_the_tools_are_reported_before_pdk_root(monkeypatch):
    real = shutil.which
    monkeypatch.setattr(shutil, "which", lambda t: None if t == "ngspice" else real(t))
    assert _refused(SPEC, env={}) == "tools: not found on PATH: ngspice"
    assert _refused(SPEC, env={"PDK_ROOT": "/nokit"}) == "tools: not found on PATH: ngspice"
    monkeypatch.setattr(shutil, "which", real)
    assert _refused(SPEC, env={}).startswith("PDK_ROOT: not set")


def test_a_missing_ngspice_on_path_is_one_line(tmp_path):
    """check-spec with PATH holding magic, netgen, sta and yosys but no ngspice: exit 2, one line."""
    bin_ = tmp_path / "bin"
    bin_.mkdir()
    for t in ("magic", "netgen", "sta", "yosys"):
        where = shutil.which(t)
        assert where, f"{t} is not on PATH"
        (bin_ / t).symlink_to(where)
    env = dict(os.environ, PATH=str(bin_))
    p = subprocess.run([sys.executable, "-m", "heldreset_tables", "check-spec", str(SPEC)], cwd=ROOT, env=env,
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert p.returncode == 2, p.stdout + p.stderr
    assert p.stderr.splitlines() == ["spec error: tools: not found on PATH: ngspice"], p.stderr


def test_check_spec_does_not_parse_the_whole_kit_liberty(monkeypatch, capsys, kit_dir):
    """check-spec of spec/tt.toml with load_library (the whole-file parse) planted to fail: ok, and every
    text liberty-parser is given is under 1 % of the kit Liberty (its header, single cells)."""
    monkeypatch.setattr(kit, "load_library", _boom)
    sizes = []
    real = kit.parse_liberty

    def counted(text):
        sizes.append(len(text))
        return real(text)
    monkeypatch.setattr(kit, "parse_liberty", counted)
    kit._light_entry.cache_clear()
    rc = cli.main(["check-spec", str(SPEC)])
    out = capsys.readouterr()
    assert rc == 0, out.err
    size = (kit_dir / LIBDIR / "sky130_fd_sc_hd__tt_025C_1v80.lib").stat().st_size
    assert sizes and max(sizes) < size / 100, (sizes, size)


# ------------------------------------------------------------------------------------------------
# the light reader gives what the whole-file reader gives

def test_the_light_reader_agrees_with_the_whole_file_reader(kit_dir):
    lib = kit_dir / LIBDIR / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    assert kit.light_cell_names(lib) == kit.cell_names(lib)
    cells = [c.name for c in load(SPEC, tools=()).cells] + ["sky130_fd_sc_hd__sdfrtp_2", "sky130_fd_sc_hd__dlrtp_2"]
    for c in cells:
        assert kit.light_cell_info(lib, c) == kit.kit_cell_info(lib, c), c
    h = kit.read_header(lib)
    oc = kit.light_operating_conditions(lib)
    assert {k: oc[k] for k in h.operating_conditions} == h.operating_conditions
    assert (oc["nom_process"], oc["nom_voltage"], oc["nom_temperature"]) == (h.nom_process, h.nom_voltage,
                                                                              h.nom_temperature)
    assert oc["library_name"] == h.library_name


@pytest.mark.parametrize("text,words", [
    ('library (x) {\n  cell ("a") {\n    area : 1;\n  }\n', "ends inside 1 open group"),
    ('library (x) {\n  cell ("a") {\n    area : 1;\n  }\n}\n}\n', "text after the library group"),
    ('}\nlibrary (x) {\n}\n', "closes no group"),
    ('library (x) {\n  cell ("a) {\n    area : 1;\n  }\n}\n', "a string is not closed"),
    ('library (x) {\n  /* cell ("a") {\n  }\n}\n', "a comment is not closed"),
    ('library (x) {\n}\nlibrary (y) {\n}\n', "text after the library group"),
    ("", "empty Liberty file"),
])
def test_the_light_reader_refuses_a_garbled_file(tmp_path, text, words):
    p = tmp_path / "g.lib"
    p.write_text(text)
    with pytest.raises(kit.LibertyReadError, match=re.escape(words)):
        kit.light_cell_names(p)


def test_the_light_reader_names_a_missing_cell_and_a_cell_given_twice(tmp_path):
    p = tmp_path / "two.lib"
    p.write_text('library (x) {\n  cell ("a") {\n    area : 1;\n  }\n  cell ("a") {\n    area : 2;\n  }\n}\n')
    assert kit.light_cell_names(p) == ["a", "a"]
    with pytest.raises(kit.LibertyReadError, match="given 2 times"):
        kit.light_cell_info(p, "a")
    with pytest.raises(kit.TableNotFound, match="no cell 'b'"):
        kit.light_cell_info(p, "b")
    with pytest.raises(kit.LibertyReadError, match="no such Liberty file"):
        kit.light_cell_names(tmp_path / "none.lib")
    (tmp_path / "bin.lib").write_bytes(b"\xff\xfe\x00")
    with pytest.raises(kit.LibertyReadError, match="not a text file"):
        kit.light_cell_names(tmp_path / "bin.lib")


# ------------------------------------------------------------------------------------------------
# the unit hint

HINT = re.compile(r'for example "([^"]+)"')


@pytest.mark.parametrize("key,value,hint", [
    ("vdd", '"1.8"', '"1.8V"'), ("vdd", "1.8", '"1.8V"'), ("vdd", "true", '"1.8V"'),
])
def test_the_hint_for_vdd_is_in_volts(tmp_path, key, value, hint):
    msg = _refused(_kit_variant(tmp_path, key, value))
    assert msg.startswith("kit.vdd: ") and hint in msg and "pV" not in msg, msg


@pytest.mark.parametrize("old,new,key,hint", [
    ('tstep = "1ps"', 'tstep = "1"', "simulation.tstep", '"1ns"'),
    ('clock_period = "4ns"', "clock_period = 4", "sta.clock_period", '"4ns"'),
    ('output_load = "0.0005pF"', 'output_load = "0.0005"', "constraint_runs.output_load", '"0.0005pF"'),
    ('wire_load = "0.002pF"', "wire_load = 0.002", "timed_path.wire_load", '"0.002pF"'),
])
def test_the_hint_for_a_time_is_in_ns_and_for_a_capacitance_in_pf(tmp_path, old, new, key, hint):
    msg = _refused(_variant(tmp_path, old, new))
    assert msg.startswith(key) and hint in msg, msg


@pytest.mark.parametrize("base", sorted(BASE))
@pytest.mark.parametrize("text", ["1.8", " 2 ", "0.5", 1.8, 3, True, [1], math.inf, math.nan, None])
def test_every_hint_is_a_quantity_of_its_own_dimension(base, text):
    """Whatever has no unit, the hint and every example the message shows parse as quantities of the
    key's base unit; a supply's have no prefix (never "pV")."""
    with pytest.raises(UnitError) as e:
        parse_quantity(text, base, "k")
    assert HINT.search(str(e.value)), str(e.value)
    shown = re.findall(r'"([^"]+)"', str(e.value))
    assert len(shown) >= 2, str(e.value)
    for q in shown:
        parse_quantity(q, base, "k")
        if base == "V":
            assert re.fullmatch(r"[-+0-9.e]+V", q), q


@pytest.mark.parametrize("text", ["1.8x", "V", "1.8 pico V"])
def test_a_garbled_quantity_gets_no_hint(text):
    with pytest.raises(UnitError, match="cannot read"):
        parse_quantity(text, "V", "kit.vdd")


# ------------------------------------------------------------------------------------------------
# `~` in every path the spec names

def test_tilde_is_expanded_in_every_path(tmp_path, monkeypatch, kit_dir):
    """HOME in tmp_path: the spec file's path, output.liberty, output.reports, kit.models and $PDK_ROOT
    written with `~` are read under HOME, and nothing named `~` is made."""
    home = tmp_path / "home"
    (home / "models").mkdir(parents=True)
    (home / "models" / "sky130.lib.spice").symlink_to(kit_dir / MODELS)
    (home / "pdk").symlink_to(kit_dir.parent)
    (tmp_path / "wd").mkdir()
    text = SPEC.read_text()
    for old, new in (('liberty = "../libs/heldreset_tables__tt_025C_1v80.lib"', 'liberty = "~/out/x.lib"'),
                     ('reports = "../reports"', 'reports = "~/rep"'),
                     ('models = "libs.tech/combined/sky130.lib.spice"', 'models = "~/models/sky130.lib.spice"')):
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    (home / "spec.toml").write_text(text)
    monkeypatch.setenv("HOME", str(home))
    monkeypatch.setenv("PDK_ROOT", "~/pdk")
    monkeypatch.chdir(tmp_path / "wd")
    s = load("~/spec.toml")
    assert s.path == home / "spec.toml"
    assert s.liberty_out == home / "out" / "x.lib" and s.reports == home / "rep"
    assert s.models == home / "models" / "sky130.lib.spice" and s.pdk_root == home / "pdk"
    assert s.kit_liberty == home / "pdk" / "sky130A" / LIBDIR / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    made = [os.path.join(d, n) for d, ds, fs in os.walk(tmp_path) for n in ds + fs if n.startswith("~")]
    assert made == []


@pytest.mark.parametrize("old,new,env,start", [
    ('liberty = "../libs/heldreset_tables__tt_025C_1v80.lib"', 'liberty = "~nokit_user/x.lib"', None,
     "output.liberty: '~nokit_user/x.lib': ~nokit_user is not a user's home folder"),
    ('reports = "../reports"', 'reports = "~nokit_user"', None, "output.reports: '~nokit_user'"),
    ('models = "libs.tech/combined/sky130.lib.spice"', 'models = "~nokit_user/m.spice"', None, "kit.models: "),
    (None, None, "~nokit_user/pdk", "PDK_ROOT: '~nokit_user/pdk': ~nokit_user is not a user's home folder"),
])
def test_a_tilde_that_names_no_user_is_refused(tmp_path, old, new, env, start):
    p = _variant(tmp_path, old, new) if old else SPEC
    msg = _refused(p, env={"PDK_ROOT": env} if env else None)
    assert msg.startswith(start), msg


# ------------------------------------------------------------------------------------------------
# the project's own specs still read

@pytest.mark.parametrize("name", ["tt.toml", "ss.toml", "tt_dense.toml"])
def test_the_project_specs_read(name):
    s = load(ROOT / "spec" / name)
    assert s.corner_override is None and parse_corner(s.corner)[0] == s.model_section


def test_the_ci_sample_spec_reads(tmp_path):
    """spec/tt.toml with tests/cases/ci_sample.toml's cells (as conftest.use_sample makes it) reads."""
    (tmp_path / "spec").mkdir()
    shutil.copy(SPEC, tmp_path / "spec" / "tt.toml")
    use_sample(tmp_path)
    s = load(tmp_path / "spec" / "tt.toml")
    assert len(s.cells) == 7 and s.search_compare == "none"
