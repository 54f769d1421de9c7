"""The Yosys gate (tcl/yosys.tcl, issue 5 item 9): Yosys reads each merged
Liberty (read_liberty -lib) and each Verilog model (read_verilog, and
read_slang) with a netlist instantiating every cell, hierarchy -check.

The committed views must pass; a garbled Liberty, a model with a syntax
error, a missing file, a library lacking one cell, and the other cases below
must each fail. Every case is a committed file edited in a temporary folder;
the gate runs through `bin/axle yosys` with AXLE_BUILD in the test's folder.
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
AXLE = os.path.join(ROOT, "bin", "axle")
CELLS = vc.committed_cells()
LOGIC = "dpl_nand2_1"
TT = vc.TT
LIBS = [vc.merged(c) for c in vc.CORNERS]


@pytest.fixture
def env(tmp_path):
    return dict(os.environ, AXLE_BUILD=str(tmp_path / "build"))


@pytest.fixture
def vdir(tmp_path):
    """A copy of verilog/ the case may edit."""
    d = tmp_path / "verilog"
    shutil.copytree(os.path.join(ROOT, "verilog"), d)
    return d


def yosys(env, libs, vdir, cells=CELLS, subject="case"):
    rep = os.path.join(env["AXLE_BUILD"], "reports", "yosys", subject + ".rpt")
    if os.path.exists(rep):
        os.remove(rep)
    r = subprocess.run([AXLE, "yosys", subject, " ".join(cells), " ".join(map(str, libs)), str(vdir)],
                       env=env, capture_output=True, text=True)
    assert os.path.exists(rep), "no report: %s" % r.stderr
    rp = vc.read_report(rep)
    if rp["verdict"] == "pass":
        assert r.returncode == 0, r.stderr
    else:
        assert r.returncode != 0
        err = r.stderr.strip().splitlines()
        assert len(err) == 1 and rep in err[0] and err[0].startswith("axle: yosys %s: " % subject), r.stderr
    return rp


def runs(rp):
    return [k[4:] for k in rp if re.fullmatch(r"run_[a-z0-9_]+", k) and not re.search(
        r"_(source|cells|missing|extra|ports)$", k)]


def test_committed_views_pass(env):
    rp = yosys(env, LIBS, os.path.join(ROOT, "verilog"))
    assert rp["verdict"] == "pass", rp
    n = len(CELLS)
    assert rp["files"] == rp["files_read"] == str(len(LIBS) + n), rp
    assert rp["cells_expected"].startswith("%d (" % n)
    tags = runs(rp)
    assert sorted(tags) == sorted(["lib_%d" % (i + 1) for i in range(len(LIBS))] +
                                  ["verilog", "verilog_pg", "slang"]), tags
    assert rp["runs"] == rp["runs_ok"] == str(len(tags))
    for t in tags:
        assert rp["run_" + t] == "ok", (t, rp)
        assert rp["run_%s_cells" % t] == "%d of %d" % (n, n), (t, rp)
        for k in ("missing", "extra", "ports"):
            assert rp["run_%s_%s" % (t, k)] == "none", (t, k, rp)
    assert rp["errors"] == "0" and rp["warnings"] == "0", rp
    for i, lib in enumerate(LIBS):
        assert rp["run_lib_%d_source" % (i + 1)] == lib


def test_garbled_liberty_fails(env, tmp_path):
    t = vc.read(vc.merged(TT))
    bad = vc.write(tmp_path / "axle__bad.lib", t.replace('cell ("%s") {' % LOGIC, 'cell ("%s") { {' % LOGIC, 1))
    rp = yosys(env, [LIBS[0], bad], os.path.join(ROOT, "verilog"))
    assert rp["verdict"] == "fail", rp
    assert rp["run_lib_1"] == "ok" and rp["run_lib_2"].startswith("failed"), rp
    assert int(rp["errors"]) > 0


def test_truncated_liberty_fails(env, tmp_path):
    t = vc.read(vc.merged(TT))
    bad = vc.write(tmp_path / "axle__trunc.lib", t[:len(t) * 2 // 3])
    rp = yosys(env, [bad], os.path.join(ROOT, "verilog"))
    assert rp["verdict"] == "fail" and rp["run_lib_1"].startswith("failed"), rp


def test_model_syntax_error_fails(env, vdir):
    f = vdir / ("%s.v" % LOGIC)
    t = vc.read(f)
    vc.write(f, t.replace("    wire valid =", "    wire valid ", 1))
    rp = yosys(env, LIBS, vdir)
    assert rp["verdict"] == "fail", rp
    for t in ("verilog", "verilog_pg", "slang"):
        assert rp["run_" + t].startswith("failed"), (t, rp)
    for i in range(len(LIBS)):
        assert rp["run_lib_%d" % (i + 1)] == "ok", rp


def test_model_specify_pin_unknown_fails(env, vdir):
    """A delay to a pin the module does not have: Yosys's read_verilog skips
    the specify block, read_slang checks it."""
    f = vdir / ("%s.v" % LOGIC)
    vc.write(f, vc.read(f).replace("(CLK => X_F)", "(CLK => X_Q)", 1))
    rp = yosys(env, LIBS, vdir)
    assert rp["verdict"] == "fail" and rp["run_slang"].startswith("failed"), rp


def test_model_port_removed_fails(env, vdir):
    f = vdir / ("%s.v" % LOGIC)
    t = vc.read(f)
    t = t.replace("A_T, A_F, B_T, B_F, CLK,", "A_T, A_F, B_T, CLK,", 1).replace("    input B_F;\n", "    wire B_F = 1'b0;\n", 1)
    vc.write(f, t)
    rp = yosys(env, LIBS, vdir)
    assert rp["verdict"] == "fail", rp
    assert rp["run_verilog"].startswith("failed") or rp["run_verilog_ports"] != "none", rp


def test_model_warning_fails(env, vdir):
    """An implicitly declared net: Yosys warns, and no warning is justified."""
    f = vdir / ("%s.v" % LOGIC)
    vc.write(f, vc.read(f).replace("    assign X_T = X_T_q;", "    assign X_T = X_T_q;\n    assign stray_w = 1'b0;", 1))
    rp = yosys(env, LIBS, vdir)
    assert rp["verdict"] == "fail", rp
    assert int(rp["warnings"]) > 0 and "stray_w" in rp["first_warning"], rp


@pytest.mark.parametrize("what", ["liberty", "model"])
@pytest.mark.parametrize("how", ["missing", "empty"])
def test_missing_or_empty_file_fails(env, tmp_path, vdir, what, how):
    libs = list(LIBS)
    if what == "liberty":
        libs[-1] = str(tmp_path / "axle__none.lib")
        if how == "empty":
            vc.write(libs[-1], "")
    else:
        f = vdir / ("%s.v" % CELLS[-1])
        os.remove(f)
        if how == "empty":
            vc.write(f, "")
    rp = yosys(env, libs, vdir)
    assert rp["verdict"] == "fail", rp
    assert int(rp["files_read"]) == int(rp["files"]) - 1, rp


@pytest.mark.parametrize("cell", CELLS)
def test_library_lacking_one_cell_fails(env, tmp_path, cell):
    bad = vc.write(tmp_path / "axle__less.lib", vc.drop_cell(vc.read(vc.merged(TT)), cell))
    rp = yosys(env, [LIBS[0], bad], os.path.join(ROOT, "verilog"))
    assert rp["verdict"] == "fail", rp
    assert rp["run_lib_1_missing"] == "none" and rp["run_lib_2_missing"] == cell, rp
    assert rp["run_lib_2_cells"] == "%d of %d" % (len(CELLS) - 1, len(CELLS)), rp


def test_library_cell_lacking_a_pin_fails(env, tmp_path):
    bad = vc.write(tmp_path / "axle__pin.lib", vc.drop_group(vc.read(vc.merged(TT)), LOGIC, 'pin ("X_F")'))
    rp = yosys(env, [bad], os.path.join(ROOT, "verilog"))
    assert rp["verdict"] == "fail", rp
    assert rp["run_lib_1"].startswith("failed") or rp["run_lib_1_ports"] != "none", rp


def test_cell_not_expected_fails(env):
    """The library holds a cell the call does not name: it is not let by."""
    rp = yosys(env, LIBS, os.path.join(ROOT, "verilog"), cells=[c for c in CELLS if c != CELLS[-1]])
    assert rp["verdict"] == "fail", rp
    assert rp["run_lib_1_extra"] == CELLS[-1], rp


def test_unknown_cell_or_no_input_fails(env):
    rp = yosys(env, LIBS, os.path.join(ROOT, "verilog"), cells=CELLS + ["dpl_nand2_7"])
    assert rp["verdict"] == "fail" and "dpl_nand2_7" in rp["error"], rp
    rp = yosys(env, [], os.path.join(ROOT, "verilog"))
    assert rp["verdict"] == "fail" and "no Liberty" in rp["error"], rp


def test_missing_tool_replaces_the_old_report(env, tmp_path):
    rep = os.path.join(env["AXLE_BUILD"], "reports", "yosys", "notool.rpt")
    os.makedirs(os.path.dirname(rep))
    vc.write(rep, "verdict: pass\nstale: yes\n")
    # a PATH holding only what bin/axle and tclsh use: yosys is not on it
    bindir = tmp_path / "bin"
    bindir.mkdir()
    for tool in ("bash", "tclsh", "grep", "mktemp", "dirname", "cat", "tail", "rm", "env"):
        os.symlink(shutil.which(tool), bindir / tool)
    e = dict(env, PATH=str(bindir))
    assert shutil.which("yosys", path=e["PATH"]) is None
    r = subprocess.run([AXLE, "yosys", "notool", " ".join(CELLS), " ".join(LIBS)], env=e,
                       capture_output=True, text=True)
    assert r.returncode != 0 and "missing tool: yosys" in r.stderr, r.stderr
    rp = vc.read_report(rep)
    assert rp["verdict"] == "fail" and "stale" not in rp, rp


def test_nothing_lands_in_home(env, tmp_path):
    """Yosys keeps a command history under ~/.local/state unless told
    otherwise: the gate sends it to its run folder."""
    home = tmp_path / "home"
    home.mkdir()
    rp = yosys(dict(env, HOME=str(home)), LIBS, os.path.join(ROOT, "verilog"))
    assert rp["verdict"] == "pass", rp
    assert list(home.iterdir()) == [], list(home.rglob("*"))
