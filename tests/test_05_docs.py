"""Level 05: the figures the README states (issue 5, item 2) and the rows of
the specification, section 16, on the unmet list.

Every row of the README's table "Figures of the spine" names its conditions
and its source; this file reads the source and compares it with the value
printed, at the precision printed (half a unit of the last digit). Sources:

    Liberty lib/axle__<corner>.lib, <cell> <pin> <timing_type> <table>
        at index_1 <x>, index_2 <y>
    report <path> field <key>[, <key2>]

A report path is relative to the build folder of the `make check` that ran
before the tests (`$AXLE_BUILD` or build/): `reports/<gate>/<subject>.rpt`
or `blocks/<block>/<file>.rpt`. A Liberty row's table point must also be the
point its conditions name (the CLK transition and the load). A missing
source, report or field fails: a figure whose source cannot be read is not
shown to be true. The value of a `field a, b` row is a number and, in
parentheses, the second field's text.
"""
import json
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = json.loads((ROOT / "docs" / "spec" / "spec.json").read_text())
BUILD = Path(os.environ.get("AXLE_BUILD") or ROOT / "build")
NUM = r"[-+]?\d+(?:\.\d+)?"


def figure_rows(text):
    """(figure, conditions, value, source) of the README's figures table."""
    m = re.search(r"^## Figures of the spine\n(.*?)(?=^## )", text, re.S | re.M)
    assert m, "README has no section 'Figures of the spine'"
    rows = []
    for line in m.group(1).splitlines():
        if not line.startswith("|"):
            continue
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if cells[0] == "figure" or set(cells[0]) <= set("-: "):
            continue
        assert len(cells) == 4, f"README figures row has {len(cells)} columns, want 4: {line}"
        rows.append(tuple(cells))
    return rows


def precision_of(s):
    """Half a unit of the last printed digit of the number text S."""
    dec = len(s.split(".")[1]) if "." in s else 0
    return 0.5 * 10 ** (-dec)


def liberty_table(lib, cell, pin, ttype, table, related=""):
    """index_1, index_2 and rows of a table, read by the package's Liberty
    reader (axle::liberty_entry; RELATED picks the group of that related
    pin)."""
    script = ("lappend auto_path {%s}\npackage require axle\n"
              "if {[catch {lassign [axle::liberty_entry {%s} %s %s %s %s {%s}] i1 i2 rows} e]} "
              "{puts stderr $e; exit 1}\n"
              "puts \"I1 $i1\"; puts \"I2 $i2\"; foreach r $rows {puts \"ROW $r\"}\n"
              % (ROOT / "tcl", lib, cell, pin, ttype, table, related))
    r = subprocess.run(["tclsh"], input=script, capture_output=True, text=True)
    assert r.returncode == 0, f"Liberty {lib}: {r.stderr.strip()}"
    got = {"I1": [], "I2": [], "ROW": []}
    for ln in r.stdout.splitlines():
        k, _, rest = ln.partition(" ")
        assert k in got, f"Liberty {lib}: unparsed reader line {ln!r}"
        vals = [float(x) for x in rest.split()]
        if k == "ROW":
            got[k].append(vals)
        else:
            got[k] = vals
    assert got["I1"] and got["I2"] and len(got["ROW"]) == len(got["I1"]), f"Liberty {lib}: incomplete table"
    return got["I1"], got["I2"], got["ROW"]


def read_report(path):
    assert path.is_file(), f"missing report {path} (run `make check` first)"
    d = {}
    lines = path.read_text().splitlines()
    assert lines and lines[0] in ("verdict: pass", "verdict: fail"), f"{path}: no verdict line"
    for ln in lines[1:]:
        if ": " in ln:
            k, v = ln.split(": ", 1)
            d.setdefault(k, v)
    return d


def check_row(figure, cond, value, source, build=BUILD, root=ROOT):
    """Raise AssertionError when VALUE is not what SOURCE holds."""
    m = re.match(r"Liberty `?(lib/axle__(\w+)\.lib)`?, (\w+) (\w+) (\w+) (\w+)(?: from (\w+))? at index_1 (%s), index_2 (%s)$"
                 % (NUM, NUM), source)
    if m:
        lib, corner, cell, pin, ttype, table, related, x, y = m.groups()
        assert corner in cond, f"{figure}: conditions '{cond}' do not name the corner {corner}"
        # index_1 is CLK's transition for a CLK arc, the input rail's for an
        # evaluate-through (combinational) arc
        edge = "input transition" if ttype == "combinational" else "CLK transition"
        assert (ttype == "combinational") == bool(related), \
            f"{figure}: source '{source}': a combinational arc names its input rail ('from <rail>'), a CLK arc does not"
        assert re.search(r"%s %s ns" % (edge, re.escape(x)), cond), \
            f"{figure}: conditions '{cond}' do not name the {edge} {x} ns of the table point"
        assert re.search(r"%s pF" % re.escape(y), cond), \
            f"{figure}: conditions '{cond}' do not name the load {y} pF of the table point"
        i1, i2, rows = liberty_table(root / lib, cell, pin, ttype, table, related or "")
        xi = [k for k, v in enumerate(i1) if abs(v - float(x)) < 1e-9]
        yi = [k for k, v in enumerate(i2) if abs(v - float(y)) < 1e-9]
        assert xi and yi, f"{figure}: no table point index_1 {x}, index_2 {y} in {lib}"
        have = rows[xi[0]][yi[0]]
        vm = re.match(r"(%s) ns$" % NUM, value)
        assert vm, f"{figure}: value '{value}' is not '<number> ns'"
        assert abs(float(vm.group(1)) - have) <= precision_of(vm.group(1)) + 1e-12, \
            f"{figure}: README says {vm.group(1)} ns, {lib} holds {have} ns"
        return
    m = re.match(r"report `?([\w./-]+)`? fields? (\w+)(?:, (\w+))?$", source)
    assert m, f"{figure}: source '{source}' has no form this test reads"
    rel, key, key2 = m.groups()
    rep = read_report(build / (rel if rel.endswith(".rpt") else rel + ".rpt"))
    assert key in rep, f"{figure}: report {rel} has no field {key}"
    vm = re.match(r"(%s)(?: [a-zA-Z]+)?(?: \(([^)]*)\))?$" % NUM, value)
    assert vm, f"{figure}: value '{value}' is not '<number> [unit] [(text)]'"
    have = float(rep[key])
    assert abs(float(vm.group(1)) - have) <= precision_of(vm.group(1)) + 1e-12, \
        f"{figure}: README says {vm.group(1)}, report {rel} field {key} holds {rep[key]}"
    if key2:
        assert key2 in rep, f"{figure}: report {rel} has no field {key2}"
        assert vm.group(2) == rep[key2], f"{figure}: README says ({vm.group(2)}), report {rel} field {key2} holds {rep[key2]}"


README_ROWS = figure_rows((ROOT / "README.md").read_text())


def test_readme_has_figures():
    assert len(README_ROWS) >= 6


@pytest.mark.parametrize("row", README_ROWS, ids=[r[0] for r in README_ROWS])
def test_readme_figure_is_its_source(row):
    check_row(*row)


def test_readme_figures_name_their_run():
    text = (ROOT / "README.md").read_text()
    sec = text.split("## Figures of the spine")[1].split("\n## ")[0]
    assert re.search(r"\d{4}-\d{2}-\d{2}", sec), "the figures section names no date of its run"
    assert "docs/ci-time.md" in sec and "make check" in sec


# --- the checker itself: a wrong figure, a wrong point, a missing source fail ---

def fake_build(tmp_path, fields):
    d = tmp_path / "reports" / "balance"
    d.mkdir(parents=True)
    (d / "c_1.rpt").write_text("verdict: pass\n" + "".join("%s: %s\n" % kv for kv in fields.items()))
    return tmp_path


def test_check_row_report_value_at_printed_precision(tmp_path):
    b = fake_build(tmp_path, {"ned": "0.019676", "emin_fj": "60.1320", "vec_emin": "11>01"})
    check_row("NED", "tt", "0.0197", "report reports/balance/c_1 field ned", build=b)
    check_row("Emin", "tt", "60.13 fJ (11>01)", "report reports/balance/c_1 fields emin_fj, vec_emin", build=b)
    for bad in ("0.0198", "0.0196", "0.039"):      # just past, each side; a factor of 2
        with pytest.raises(AssertionError):
            check_row("NED", "tt", bad, "report reports/balance/c_1 field ned", build=b)
    with pytest.raises(AssertionError):
        check_row("Emin", "tt", "60.13 fJ (01>11)", "report reports/balance/c_1 fields emin_fj, vec_emin", build=b)


def test_check_row_missing_report_or_field_fails(tmp_path):
    b = fake_build(tmp_path, {"ned": "0.019676"})
    with pytest.raises(AssertionError):
        check_row("NED", "tt", "0.0197", "report reports/balance/nosuch field ned", build=b)
    with pytest.raises(AssertionError):
        check_row("NSD", "tt", "0.0054", "report reports/balance/c_1 field nsd", build=b)
    with pytest.raises(AssertionError):
        check_row("NED", "tt", "0.0197", "somewhere else", build=b)


def test_check_row_liberty_point_and_value():
    lib = "lib/axle__tt_025C_1v80.lib"
    i1, i2, rows = liberty_table(ROOT / lib, "dpl_nand2_1", "X_T", "rising_edge", "cell_rise")
    x, y = i1[1], i2[2]
    v = rows[1][2]
    cond = "tt_025C_1v80, CLK transition %g ns, %g pF on each rail" % (x, y)
    src = "Liberty %s, dpl_nand2_1 X_T rising_edge cell_rise at index_1 %g, index_2 %g" % (lib, x, y)
    check_row("d", cond, "%.4f ns" % v, src)
    check_row("d", cond, "%.6f ns" % v, src)
    # printed to 6 decimals (half a unit: 5e-7 ns): 1.5e-6 ns off on each
    # side is past the precision; doubled is a factor of 2
    for bad in (v + 1.5e-6, v - 1.5e-6, 2 * v):
        with pytest.raises(AssertionError):
            check_row("d", cond, "%.6f ns" % bad, src)
    # conditions that name another point than the source's
    with pytest.raises(AssertionError):
        check_row("d", cond.replace("CLK transition %g" % x, "CLK transition %g" % i1[3]), "%.4f ns" % v, src)
    # the fall table read for a rise figure (a swapped edge) holds another value
    with pytest.raises(AssertionError):
        check_row("d", cond, "%.4f ns" % v, src.replace("rising_edge cell_rise", "falling_edge cell_fall"))


def test_check_row_through_arc_names_its_rail():
    """An evaluate-through figure reads the combinational group of the rail it
    names: another rail's group, a CLK arc's conditions or a missing rail
    fail."""
    lib = "lib/axle__tt_025C_1v80.lib"
    i1, i2, rows = liberty_table(ROOT / lib, "dpl_nand2_1", "X_F", "combinational", "cell_rise", "B_F")
    _, _, other = liberty_table(ROOT / lib, "dpl_nand2_1", "X_F", "combinational", "cell_rise", "A_F")
    x, y = i1[1], i2[2]
    v = rows[1][2]
    assert abs(other[1][2] - v) > 1e-4, "the two rails' groups must differ for this test"
    cond = "tt_025C_1v80, input transition %g ns, %g pF on each rail" % (x, y)
    src = "Liberty %s, dpl_nand2_1 X_F combinational cell_rise from B_F at index_1 %g, index_2 %g" % (lib, x, y)
    check_row("d", cond, "%.6f ns" % v, src)
    with pytest.raises(AssertionError):
        check_row("d", cond, "%.6f ns" % v, src.replace("from B_F", "from A_F"))
    with pytest.raises(AssertionError):
        check_row("d", cond, "%.6f ns" % v, src.replace(" from B_F", ""))
    with pytest.raises(AssertionError):
        check_row("d", cond.replace("input transition", "CLK transition"), "%.6f ns" % v, src)


# --- section 16 on the unmet list ------------------------------------------------

def unmet_ids():
    lines = (ROOT / "docs" / "unmet.tsv").read_text().splitlines()
    return {ln.split("\t")[0] for ln in lines[1:] if ln.strip()}


def test_section16_rows_on_the_unmet_list_until_compared():
    ids = unmet_ids()
    compare = ROOT / "docs" / "compare.md"
    done = compare.read_text() if compare.is_file() else ""
    for cell in SPEC["speed"]["kit_cells"]:
        for d in SPEC["cells"]["drives"]:
            cn = f"{cell}_{d}"
            assert f"speed-{cn}" in ids or re.search(r"\|\s*%s\s*\|" % cn, done), \
                f"{cn}: no comparison of section 16 and no unmet row speed-{cn}"
