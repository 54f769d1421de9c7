"""The view gates G6, G7, G8 and G9 (the specification, section 11) on the
committed views, with the cases of section 13 (issue 5, items 3, 4, 6, 7).

Every case starts from a committed file (lib/axle__<corner>.lib, its pieces,
lef/<cell>.lef, verilog/<cell>.v), edited in a temporary folder by the
helpers of tests/cases/views/vcases.py, and runs the gate's Tcl procedure in
tclsh with AXLE_BUILD in the test's own folder; the test reads the report
the gate wrote. No case characterizes or simulates: the "regenerated" side
of G7 and G8 is a copy of the committed file, edited where the case says.
"""
import os
import re
import shutil
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "views"))
import vcases as vc  # noqa: E402

ROOT = vc.ROOT
SPEC = vc.SPEC
TT = vc.TT
CORNERS = vc.CORNERS
REL = SPEC["liberty"]["regen_tol_rel"]
ABS = SPEC["liberty"]["regen_tol_abs_ns"]
LOGIC = "dpl_nand2_1"
PHYS = [c for c in vc.committed_cells() if c != LOGIC]
PATCH_D5 = os.path.join(ROOT, "tests", "patches", "D5_liberty_delay_halved.patch")
# the section 11 G9 limit, as the gate reads it (docs/spec/spec.json holds no value)
G9_FS = float(re.search(r"^\|\s*G9\s*\|[^|]*\|\s*equal to ([0-9.eE+-]+) fs\s*\|",
                        vc.read(os.path.join(ROOT, "docs", "spec", "SPECIFICATION.md")), re.M).group(1))
G9_NS = G9_FS * 1e-6


@pytest.fixture
def env(tmp_path):
    return dict(os.environ, AXLE_BUILD=str(tmp_path / "build"))


def rep(env, gate, subject):
    return os.path.join(env["AXLE_BUILD"], "reports", gate, subject + ".rpt")


def g8(env, committed, regen, subject="case"):
    r = rep(env, "G8", subject)
    return vc.gate(env, "axle::liberty_compare {%s} {%s} {%s}" % (committed, regen, r), r)


def g6(env, files, subject="case"):
    r = rep(env, "G6", subject)
    return vc.gate(env, "axle::g6 %s {%s}" % (subject, " ".join(map(str, files))), r)


def g7(env, cell, committed, regen):
    r = rep(env, "G7", cell)
    return vc.gate(env, "axle::g7 %s {%s} {%s} {%s}" % (cell, committed, regen, r), r)


def g9(env, cell, vfile, lib):
    name, drive = cell.rsplit("_", 1)
    r = rep(env, "G9", cell)
    return vc.gate(env, "axle::g9 %s %s {%s} {%s}" % (name, drive, vfile, lib), r)


def stale(path):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    vc.write(path, "verdict: pass\nstale: yes\n")


# ---- G8 on the merged files (item 3) ---------------------------------------------------

TX = (LOGIC, "X_T", "rising_edge", "cell_rise")
TF = (LOGIC, "X_F", "falling_edge", "cell_fall")


@pytest.mark.parametrize("corner", CORNERS)
def test_g8_merged_equal_passes(env, tmp_path, corner):
    regen = vc.write(tmp_path / "regen.lib", vc.read(vc.merged(corner)))
    rp = g8(env, vc.merged(corner), regen)
    assert rp["verdict"] == "pass", rp
    assert rp["cells_committed"] == rp["cells_regenerated"] == str(len(vc.committed_cells()))
    assert int(rp["compared"]) > 0 and rp["failed"] == "0", rp


@pytest.mark.parametrize("corner", CORNERS)
def test_g8_merged_file_is_the_merge_of_the_pieces(env, tmp_path, corner):
    """The merged file users read equals the merge of the committed pieces:
    G8 of the merged file passes against it, and fails when a piece is left
    out of the merge."""
    pieces = tmp_path / "pieces"
    pieces.mkdir()
    for c in vc.committed_cells():
        shutil.copy(vc.piece(c, corner), pieces)
    out = tmp_path / "axle.lib"
    vc.run_tcl("axle::merge_liberty %s {%s} {%s}" % (corner, pieces, out), env, check=True)
    assert vc.read(out) == vc.read(vc.merged(corner)), "lib/axle__%s.lib is not the merge of its pieces" % corner
    assert g8(env, vc.merged(corner), out)["verdict"] == "pass"
    os.remove(pieces / ("%s__%s.lib" % (PHYS[0], corner)))
    vc.run_tcl("axle::merge_liberty %s {%s} {%s}" % (corner, pieces, out), env, check=True)
    rp = g8(env, vc.merged(corner), out)
    assert rp["verdict"] == "fail" and int(rp["missing_in_regenerated"]) > 0, rp
    assert rp["cells_committed"] == str(len(vc.committed_cells()))
    assert rp["cells_regenerated"] == str(len(vc.committed_cells()) - 1)


def test_g8_merged_one_doubled_one_halved_fails(env, tmp_path):
    t = vc.read(vc.merged(TT))
    a = vc.entries(t, *TX)[3][1]
    b = vc.entries(t, *TF)[2][2]
    bad = vc.set_entry(vc.set_entry(t, *TX, 3, 1, 2 * a), *TF, 2, 2, b / 2)
    com = vc.write(tmp_path / ("axle__%s.lib" % TT), bad)
    rp = g8(env, com, vc.merged(TT))
    assert rp["verdict"] == "fail" and rp["failed"] == "2", rp
    # the doubled entry is off by 100 allowed differences, the halved one by 50
    assert "X_T" in rp["worst_key"] and "cell_rise" in rp["worst_key"] and rp["worst_key"].endswith("[17]"), rp
    assert abs(float(rp["worst_ratio"]) - 1 / REL) < 1e-6 * (1 / REL), rp


def test_g8_d5_patch_fails_on_the_merged_file(env, tmp_path):
    """Planted fault D5 applied to a copy of lib/: G8 of the merged tt file
    and of the piece both find the one halved entry."""
    copy = tmp_path / "tree"
    shutil.copytree(os.path.join(ROOT, "lib"), copy / "lib")
    r = subprocess.run(["patch", "-p1", "--batch", "--no-backup-if-mismatch", "-i", PATCH_D5],
                       cwd=copy, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert r.returncode == 0, r.stdout + r.stderr
    for sub, name in (("axle__%s.lib" % TT, "merged"), ("pieces/%s__%s.lib" % (LOGIC, TT), "piece")):
        rp = g8(env, copy / "lib" / sub, os.path.join(ROOT, "lib", sub), name)
        assert rp["verdict"] == "fail" and rp["failed"] == "1", (name, rp)
        assert "cell_rise" in rp["first_failure"] and "X_T" in rp["first_failure"], rp
    # the other corner is not touched by the patch
    rp = g8(env, copy / "lib" / ("axle__%s.lib" % CORNERS[1]), vc.merged(CORNERS[1]), "other")
    assert rp["verdict"] == "pass", rp


# ---- G8 limits, each side (1 % or 0.5 ps, whichever is larger) ------------------------

def _tol_case(tmp_path, regen_value, committed_value):
    t = vc.read(vc.merged(TT))
    reg = vc.write(tmp_path / "regen.lib", vc.set_entry(t, *TX, 3, 1, regen_value))
    com = vc.write(tmp_path / "com.lib", vc.set_entry(t, *TX, 3, 1, committed_value))
    return com, reg


@pytest.mark.parametrize("factor,want", [
    (1 + 1.01 * REL, "fail"), (1 + 0.99 * REL, "pass"),
    (1 - 1.01 * REL, "fail"), (1 - 0.99 * REL, "pass")])
def test_g8_relative_limit_each_side(env, tmp_path, factor, want):
    v = vc.entries(vc.read(vc.merged(TT)), *TX)[3][1]
    assert REL * v > ABS, "the entry must lie where the relative limit is the larger"
    com, reg = _tol_case(tmp_path, v, v * factor)
    rp = g8(env, com, reg)
    assert rp["verdict"] == want, rp
    assert rp["failed"] == ("1" if want == "fail" else "0")


@pytest.mark.parametrize("delta,want", [
    (1.02 * ABS, "fail"), (0.98 * ABS, "pass"),
    (-1.02 * ABS, "fail"), (-0.98 * ABS, "pass")])
def test_g8_absolute_limit_each_side(env, tmp_path, delta, want):
    v = ABS / REL / 4          # here 1 % is a quarter of 0.5 ps
    com, reg = _tol_case(tmp_path, v, v + delta)
    rp = g8(env, com, reg)
    assert rp["verdict"] == want, rp


# ---- G8 worst value on unequal inputs, both orders (item 7) ---------------------------

@pytest.mark.parametrize("fa,fb,want", [
    # (relative offset of the X_T entry, of the X_F entry, gate verdict)
    (0.3, 0.7, "pass"), (0.7, 0.3, "pass"),
    (3.0, 7.0, "fail"), (7.0, 3.0, "fail")])
def test_g8_worst_names_the_larger_both_orders(env, tmp_path, fa, fb, want):
    t = vc.read(vc.merged(TT))
    a = vc.entries(t, *TX)[3][1]
    b = vc.entries(t, *TF)[2][2]
    com = vc.set_entry(vc.set_entry(t, *TX, 3, 1, a * (1 + fa * REL)), *TF, 2, 2, b * (1 + fb * REL))
    rp = g8(env, vc.write(tmp_path / "com.lib", com), vc.merged(TT))
    assert rp["verdict"] == want, rp
    big = max(fa, fb)
    key = rp["worst_key"]
    assert ("pin (X_T)" in key and "cell_rise" in key) == (fa > fb), key
    assert ("pin (X_F)" in key and "cell_fall" in key) == (fb > fa), key
    assert abs(float(rp["worst_ratio"]) - big) < 1e-3, rp


# ---- G8: empty, missing, garbled inputs; the old report -------------------------------

def _garbled(tmp_path):
    t = vc.read(vc.merged(TT))
    return {
        "missing": str(tmp_path / "none.lib"),
        "empty": vc.write(tmp_path / "empty.lib", ""),
        "truncated": vc.write(tmp_path / "trunc.lib", t[:len(t) // 2]),
        "garbled": vc.write(tmp_path / "garbled.lib", t.replace("time_unit : \"1ns\";", "time_unit : \"1ns\" ; ;;(", 1)),
        "unparsed": vc.write(tmp_path / "unparsed.lib", t.replace("revision : 1.0;", "revision 1.0 %;", 1)),
        "no_cell": vc.write(tmp_path / "nocell.lib", vc.header_only(t)),
    }


@pytest.mark.parametrize("case", ["missing", "empty", "truncated", "garbled", "unparsed", "no_cell"])
@pytest.mark.parametrize("side", ["committed", "regenerated", "both"])
def test_g8_bad_input_fails(env, tmp_path, case, side):
    bad = _garbled(tmp_path)[case]
    good = vc.merged(TT)
    com = bad if side in ("committed", "both") else good
    reg = bad if side in ("regenerated", "both") else good
    rp = g8(env, com, reg)
    assert rp["verdict"] == "fail", rp


def test_g8_old_report_gone_after_a_failed_start(env, tmp_path):
    # liberty_compare: a stale pass is replaced by the failing report
    r = rep(env, "G8", "stale")
    stale(r)
    res = vc.run_tcl("axle::liberty_compare {%s} {%s} {%s}" % (tmp_path / "none.lib", vc.merged(TT), r), env)
    assert res.returncode != 0
    rp = vc.read_report(r)
    assert rp["verdict"] == "fail" and "stale" not in rp, rp
    # g8 of a drive the cell does not have: stops before regenerating, and
    # leaves no report
    name, _ = LOGIC.rsplit("_", 1)
    r = rep(env, "G8", "%s_7__%s" % (name, TT))
    stale(r)
    res = vc.run_tcl("axle::g8 %s 7 %s {}" % (name, TT), env)
    assert res.returncode != 0 and not os.path.exists(r), res.stderr


# ---- G6 -------------------------------------------------------------------------------

def test_g6_merged_files_pass(env):
    files = [vc.merged(c) for c in CORNERS]
    rp = g6(env, files)
    assert rp["verdict"] == "pass", rp
    assert rp["files"] == rp["read"] == str(len(files)) and rp["failed"] == "0"
    for n in range(1, len(files) + 1):
        assert rp["file_%d" % n].endswith(": read"), rp
        assert rp["file_%d_cells" % n] == str(len(vc.committed_cells())), rp


@pytest.mark.parametrize("case", ["missing", "empty", "truncated", "garbled", "unparsed", "no_cell"])
def test_g6_bad_input_fails(env, tmp_path, case):
    bad = _garbled(tmp_path)[case]
    rp = g6(env, [vc.merged(TT), bad])
    assert rp["verdict"] == "fail" and rp["failed"] == "1" and rp["read"] == "1", rp
    assert rp["file_1"].endswith(": read") and not rp["file_2"].endswith(": read"), rp
    assert "file_1_cells" in rp and "file_2_cells" not in rp, rp


def test_g6_no_file_fails(env):
    rp = g6(env, [])
    assert rp["verdict"] == "fail" and rp["files"] == "0", rp


def test_g6_missing_tool_replaces_the_old_report(env, tmp_path):
    r = rep(env, "G6", "notool")
    stale(r)
    e = dict(env, PATH=str(tmp_path / "nobin"))
    res = vc.run_tcl("axle::g6 notool {%s}" % vc.merged(TT), e, tclsh=shutil.which("tclsh"))
    assert res.returncode != 0 and "missing tool: sta" in res.stderr, res.stderr
    rp = vc.read_report(r)
    assert rp["verdict"] == "fail" and "stale" not in rp and rp["read"] == "0", rp


# ---- G7 -------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", vc.committed_cells())
def test_g7_committed_equals_itself(env, tmp_path, cell):
    regen = vc.write(tmp_path / "r.lef", vc.read(vc.lef(cell)))
    rp = g7(env, cell, vc.lef(cell), regen)
    assert rp["verdict"] == "pass", rp
    assert rp["byte_equal"] == "yes" and rp["committed_macro"] == rp["regenerated_macro"] == cell
    assert rp["committed_size"] == rp["regenerated_size"] == rp["expected_size"], rp


def _lef_cases(tmp_path, cell):
    t = vc.read(vc.lef(cell))
    other = [c for c in vc.committed_cells() if c != cell][0]
    return {
        "missing": str(tmp_path / "none.lef"),
        "empty": vc.write(tmp_path / "empty.lef", ""),
        "truncated": vc.write(tmp_path / "trunc.lef", t[:t.index("END %s" % cell)]),
        "no_size": vc.write(tmp_path / "nosize.lef", re.sub(r"(?m)^\s*SIZE .*\n", "", t)),
        "garbled_size": vc.write(tmp_path / "gsize.lef", re.sub(r"(?m)^(\s*SIZE) (\S+) BY", r"\1 x\2 BY", t)),
        "wrong_size": vc.write(tmp_path / "wsize.lef", re.sub(r"(?m)^(\s*SIZE) (\S+) BY",
                                                              lambda m: "%s %.3f BY" % (m.group(1), float(m.group(2)) + 0.46), t)),
        "other_cell": vc.lef(other),
    }


@pytest.mark.parametrize("case", ["missing", "empty", "truncated", "no_size", "garbled_size", "wrong_size", "other_cell"])
@pytest.mark.parametrize("both", [False, True])
def test_g7_bad_input_fails(env, tmp_path, case, both):
    cell = LOGIC
    bad = _lef_cases(tmp_path, cell)[case]
    reg = bad if both else vc.lef(cell)
    rp = g7(env, cell, bad, reg)
    assert rp["verdict"] == "fail", rp
    assert rp["byte_equal"] in ("unknown", "no"), rp


@pytest.mark.parametrize("edit", ["byte_added", "byte_removed", "byte_changed"])
@pytest.mark.parametrize("side", ["committed", "regenerated"])
def test_g7_one_byte_either_side_fails(env, tmp_path, edit, side):
    t = vc.read(vc.lef(LOGIC))
    i = t.index("PIN ")
    e = {"byte_added": t[:i] + " " + t[i:], "byte_removed": t[:i - 1] + t[i:],
         "byte_changed": t[:i] + "Q" + t[i + 1:]}[edit]
    bad = vc.write(tmp_path / "bad.lef", e)
    com, reg = (bad, vc.lef(LOGIC)) if side == "committed" else (vc.lef(LOGIC), bad)
    rp = g7(env, LOGIC, com, reg)
    assert rp["verdict"] == "fail" and rp["byte_equal"] == "no", rp


def test_g7_old_report_gone_after_a_failed_start(env, tmp_path):
    r = rep(env, "G7", "dpl_nand2_7")
    stale(r)
    res = vc.run_tcl("axle::g7 dpl_nand2_7 {%s} {%s} {%s}" % (vc.lef(LOGIC), vc.lef(LOGIC), r), env)
    assert res.returncode != 0
    rp = vc.read_report(r)
    assert rp["verdict"] == "fail" and "stale" not in rp and rp["byte_equal"] == "unknown", rp


# ---- G9 -------------------------------------------------------------------------------

def _lib_delays(cell=LOGIC):
    """The Liberty tt entries the model's delays are read at (middle point)."""
    t = vc.read(vc.merged(TT))
    i = len(SPEC["liberty"]["index_1_transition_ns"]) // 2
    j = len(SPEC["liberty"]["index_2_load_pf_drive1"]) // 2
    d = {}
    for rail in ("X_T", "X_F"):
        d[rail] = (vc.entries(t, cell, rail, "rising_edge", "cell_rise")[i][j],
                   vc.entries(t, cell, rail, "falling_edge", "cell_fall")[i][j])
    return d


def _model_with(tmp_path, offsets):
    """The committed model with every delay written at full precision from
    the Liberty, plus OFFSETS {(rail, edge): ns}."""
    d = _lib_delays()
    v = vc.read(vc.model(LOGIC))
    for rail, (r, f) in d.items():
        r += offsets.get((rail, "rise"), 0.0)
        f += offsets.get((rail, "fall"), 0.0)
        v, n = re.subn(r"\(CLK => %s\) = \([^)]*\);" % rail, "(CLK => %s) = (%.12f, %.12f);" % (rail, r, f), v)
        assert n == 1, rail
    return vc.write(tmp_path / ("%s.v" % LOGIC), v)


@pytest.mark.parametrize("cell", vc.committed_cells())
def test_g9_committed_passes(env, cell):
    rp = g9(env, cell, vc.model(cell), vc.merged(TT))
    assert rp["verdict"] == "pass", rp
    assert rp["liberty_cell"] == cell and rp["liberty_pg_pins"] == "VGND VNB VPB VPWR", rp
    assert float(rp["liberty_area"]) > 0 and rp["failed"] == "0"
    if cell == LOGIC:
        # CLK to each rail, rise and fall, and the evaluate-through arcs
        # (tests/test_33_through.py)
        assert rp["compared"] == "8" and rp["compared_through"] == "4", rp
    else:
        assert rp["compared"] == "0", rp


@pytest.mark.parametrize("rail,edge", [("X_T", "rise"), ("X_F", "fall")])
@pytest.mark.parametrize("k,want", [(1.05, "fail"), (0.95, "pass"), (-1.05, "fail"), (-0.95, "pass")])
def test_g9_limit_each_side(env, tmp_path, rail, edge, k, want):
    vf = _model_with(tmp_path, {(rail, edge): k * G9_NS})
    rp = g9(env, LOGIC, vf, vc.merged(TT))
    assert rp["verdict"] == want, rp
    assert rp["worst_key"] == "%s %s" % (rail, edge), rp


@pytest.mark.parametrize("a,b,want", [
    # (offset of X_T rise, of X_F fall, in units of the limit)
    (0.3, 0.7, "pass"), (0.7, 0.3, "pass"), (2.0, 5.0, "fail"), (5.0, 2.0, "fail")])
def test_g9_worst_names_the_larger_both_orders(env, tmp_path, a, b, want):
    vf = _model_with(tmp_path, {("X_T", "rise"): a * G9_NS, ("X_F", "fall"): -b * G9_NS})
    rp = g9(env, LOGIC, vf, vc.merged(TT))
    assert rp["verdict"] == want, rp
    assert rp["worst_key"] == ("X_T rise" if a > b else "X_F fall"), rp
    assert abs(float(rp["worst_diff_ns"]) - max(a, b) * G9_NS) < 0.01 * G9_NS, rp


def _lib_cases(tmp_path, cell):
    t = vc.read(vc.merged(TT))
    other = LOGIC if cell != LOGIC else PHYS[0]
    return {
        "missing": str(tmp_path / "none.lib"),
        "empty": vc.write(tmp_path / "empty.lib", ""),
        "truncated": vc.write(tmp_path / "trunc.lib", t[:len(t) // 2]),
        "garbled": vc.write(tmp_path / "garbled.lib", t.replace("time_unit : \"1ns\";", "time_unit : \"1ns\" ; ;;(", 1)),
        "no_cell": vc.write(tmp_path / "nocell.lib", vc.drop_cell(t, cell)),
        "other_piece": vc.piece(other, TT),
        "no_area": vc.write(tmp_path / "noarea.lib", vc.drop_cell_attr(t, cell, r"^\s*area :")),
        "no_pg_pin": vc.write(tmp_path / "nopg.lib", vc.drop_group(t, cell, 'pg_pin ("VNB")')),
    }


@pytest.mark.parametrize("case", ["missing", "empty", "truncated", "garbled", "no_cell", "other_piece",
                                  "no_area", "no_pg_pin"])
@pytest.mark.parametrize("cell", vc.committed_cells())
def test_g9_bad_liberty_fails(env, tmp_path, cell, case):
    rp = g9(env, cell, vc.model(cell), _lib_cases(tmp_path, cell)[case])
    assert rp["verdict"] == "fail", rp


def _model_cases(tmp_path, cell):
    v = vc.read(vc.model(cell))
    c = {
        "missing": str(tmp_path / "none.v"),
        "empty": vc.write(tmp_path / "empty.v", ""),
        "other_module": vc.model([x for x in vc.committed_cells() if x != cell][0]),
    }
    if cell == LOGIC:
        c["no_delay_line"] = vc.write(tmp_path / "nod.v", re.sub(r"(?m)^.*CLK => X_F.*\n", "", v))
        c["two_delay_lines"] = vc.write(tmp_path / "two.v", re.sub(r"(?m)^(.*CLK => X_T.*\n)", r"\1\1", v))
        c["garbled_delay"] = vc.write(tmp_path / "gd.v", re.sub(r"(CLK => X_T\) = \()([0-9.]+)", r"\1x\2", v))
        c["unparsed_delay"] = vc.write(tmp_path / "ud.v", re.sub(r"\(CLK => X_T\) = \(([0-9.]+), ([0-9.]+)\)",
                                                                 r"(CLK => X_T) = (\1:\1:\1, \2)", v))
        c["no_specify"] = vc.write(tmp_path / "nos.v", re.sub(r"(?s)\s*specify.*endspecify", "", v))
    else:
        c["specify"] = vc.write(tmp_path / "sp.v", v.replace("endmodule", "specify\n    (VGND => VPWR) = (0.1, 0.1);\nendspecify\nendmodule", 1))
    return c


@pytest.mark.parametrize("cell", vc.committed_cells())
def test_g9_bad_model_fails(env, tmp_path, cell):
    cases = _model_cases(tmp_path, cell)
    for name, vf in cases.items():
        rp = g9(env, cell, vf, vc.merged(TT))
        assert rp["verdict"] == "fail", (name, rp)


def test_g9_old_report_gone_after_a_failed_start(env, tmp_path):
    name, _ = LOGIC.rsplit("_", 1)
    r = rep(env, "G9", name + "_7")
    stale(r)
    res = vc.run_tcl("axle::g9 %s 7 {%s} {%s}" % (name, vc.model(LOGIC), vc.merged(TT)), env)
    assert res.returncode != 0
    rp = vc.read_report(r)
    assert rp["verdict"] == "fail" and "stale" not in rp, rp
    # a missing specification limit fails the gate, never a pass
    r = rep(env, "G9", LOGIC)
    stale(r)
    spec = tmp_path / "spec" / "spec.json"
    spec.parent.mkdir()
    shutil.copy(os.path.join(ROOT, "docs", "spec", "spec.json"), spec)
    res = vc.run_tcl("axle::g9 %s 1 {%s} {%s}" % (name, vc.model(LOGIC), vc.merged(TT)),
                     dict(env, AXLE_SPEC=str(spec)))
    assert res.returncode != 0 and "G9 limit" in res.stderr, res.stderr
    assert vc.read_report(r)["verdict"] == "fail"


# ---- the calls through bin/axle -----------------------------------------------------------

def test_gate_calls_through_bin_axle(env, tmp_path):
    axle = os.path.join(ROOT, "bin", "axle")
    r8 = rep(env, "G8", "axle__%s" % TT)
    res = subprocess.run([axle, "liberty_compare", vc.merged(TT), vc.merged(TT), r8], env=env,
                         capture_output=True, text=True)
    assert res.returncode == 0 and vc.read_report(r8)["verdict"] == "pass", res.stderr
    bad = _garbled(tmp_path)["truncated"]
    res = subprocess.run([axle, "liberty_compare", vc.merged(TT), bad, r8], env=env,
                         capture_output=True, text=True)
    assert res.returncode != 0 and len(res.stderr.strip().splitlines()) == 1 and r8 in res.stderr, res.stderr
    assert vc.read_report(r8)["verdict"] == "fail"
