"""Level 25: gate G11 of the specification, section 11: the KLayout XOR of
diff, poly, li1 and met1 of each half row of a cell against every
sky130_fd_sc_hd cell must never be empty (an empty XOR is a copy).

The test cells are made at test run time, in a temporary folder, by
tests/cases/xor/make_half_row.py from the kit's own GDS (never committed):
a half row holding a copy of one kit cell must give an empty XOR and fail
the gate (lower half, upper half in flipped-row orientation, at a site
offset, mirrored); the same copy with its poly moved by one manufacturing
grid step must pass. Each case runs the real axle::xor_hd (tcl/drc.tcl,
which runs scripts/xor_hd.py). The last tests read the reports `make check`
leaves in $AXLE_BUILD/reports/G11/ (default build/reports).
"""
import json
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = json.loads((ROOT / "docs" / "spec" / "spec.json").read_text())
GRID = SPEC["template"]["grid_um"]
SITE = SPEC["template"]["site"]["width_um"]
BUILD = Path(os.environ.get("AXLE_BUILD") or ROOT / "build")
KIT = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "gds" / "sky130_fd_sc_hd.gds"
MAKE = ROOT / "tests" / "cases" / "xor" / "make_half_row.py"
PY = os.environ.get("PYTHON_EXE") or ""
KITCELL = "sky130_fd_sc_hd__nand2_1"
# a kit cell without mirror symmetry, so the R0 and MY copies differ
ASYM = "sky130_fd_sc_hd__a21oi_1"

RUNNER = r"""
lappend auto_path [lindex $argv 0]
package require axle
if {[catch {axle::xor_hd {*}[lrange $argv 1 end]} e]} { puts stderr $e; exit 1 }
puts $e
"""


@pytest.fixture(scope="module")
def runner(tmp_path_factory):
    p = tmp_path_factory.mktemp("xor_runner") / "run.tcl"
    p.write_text(RUNNER)
    return p


def make(tmp_path, name, kit_cell=KITCELL, *opts):
    assert PY, "PYTHON_EXE is not set (the KLayout Python the gate runs on)"
    gds = tmp_path / f"{name}.gds"
    r = subprocess.run([PY, str(MAKE), str(KIT), kit_cell, str(gds), name, *map(str, opts)],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    return gds


def xor(runner, tmp_path, cn, gds):
    rpt = tmp_path / f"{cn}.g11.rpt"
    r = subprocess.run(["tclsh", str(runner), str(ROOT / "tcl"), cn, str(gds), str(rpt)],
                       capture_output=True, text=True, timeout=600)
    return r, report_dict(rpt)


def report_dict(path):
    lines = Path(path).read_text().splitlines()
    assert lines and re.match(r"^verdict: (pass|fail)$", lines[0]), f"{path}: no verdict line"
    d = {"empty": [l[7:] for l in lines if l.startswith("empty: ")]}
    for l in lines:
        k, _, v = l.partition(": ")
        d.setdefault(k, v)
    return d


GRID_DBU = round(GRID / 0.001)


@pytest.mark.parametrize("half,kit_cell,opts,where", [
    ("lower", KITCELL, [], f"{KITCELL} R0 half=lower offset_um=0.00"),
    ("upper", KITCELL, ["--half", "upper_mirrored"], f"{KITCELL} R0 half=upper_mirrored offset_um=0.00"),
    ("offset", KITCELL, ["--offset-sites", 1, "--extra-sites", 2], f"{KITCELL} R0 half=lower offset_um={SITE:.2f}"),
    ("flipped", ASYM, ["--orient", "MY", "--extra-sites", 1], f"{ASYM} MY half=lower offset_um=0.00"),
])
def test_copy_gives_empty_xor_and_fails(runner, tmp_path, half, kit_cell, opts, where):
    gds = make(tmp_path, f"copy_{half}", kit_cell, *opts)
    r, d = xor(runner, tmp_path, f"copy_{half}", gds)
    assert r.returncode != 0 and d["verdict"] == "fail", d
    assert where in d["empty"], d["empty"]
    assert d["min_xor_area_um2"] == "0.000000"


@pytest.mark.parametrize("half,kit_cell,opts", [
    ("lower", KITCELL, []),
    ("upper", KITCELL, ["--half", "upper_mirrored"]),
    ("offset", KITCELL, ["--offset-sites", 1, "--extra-sites", 2]),
    ("flipped", ASYM, ["--orient", "MY", "--extra-sites", 1]),
])
def test_tiny_change_passes(runner, tmp_path, half, kit_cell, opts):
    """The same copies with the poly moved by one grid step: every XOR holds
    something, the gate passes, and the smallest XOR is at the copied cell."""
    gds = make(tmp_path, f"near_{half}", kit_cell, *opts, "--shift-poly-dbu", GRID_DBU)
    r, d = xor(runner, tmp_path, f"near_{half}", gds)
    assert r.returncode == 0 and d["verdict"] == "pass", d
    assert d["empty_xors"] == "0" and not d["empty"]
    assert float(d["min_xor_area_um2"]) > 0
    assert d["min_xor_at"].startswith(kit_cell), d["min_xor_at"]


def test_missing_gds_fails(runner, tmp_path):
    r, d = xor(runner, tmp_path, "nothing", tmp_path / "nothere.gds")
    assert r.returncode != 0 and d["verdict"] == "fail" and "missing" in d["reason"]


def test_no_boundary_fails(runner, tmp_path):
    gds = make(tmp_path, "nobound", KITCELL, "--shift-poly-dbu", GRID_DBU, "--no-boundary")
    r, d = xor(runner, tmp_path, "nobound", gds)
    assert r.returncode != 0 and d["verdict"] == "fail" and "boundary" in d["reason"]


def test_garbled_gds_fails(runner, tmp_path):
    gds = make(tmp_path, "garbled", KITCELL, "--shift-poly-dbu", GRID_DBU)
    data = gds.read_bytes()
    gds.write_bytes(data[: len(data) // 2])
    r, d = xor(runner, tmp_path, "garbled", gds)
    assert r.returncode != 0 and d["verdict"] == "fail"


def test_wrong_cell_name_fails(runner, tmp_path):
    gds = make(tmp_path, "named", KITCELL, "--shift-poly-dbu", GRID_DBU)
    r, d = xor(runner, tmp_path, "other_name", gds)
    assert r.returncode != 0 and d["verdict"] == "fail"


# --- the gate on the real cells: reports left by `make check` ---------------
REAL = ["dpl_nand2_1", "dpl_tap_1", "dpl_fill_1"]


@pytest.mark.parametrize("cn", REAL)
def test_g11_real_cell_report(cn):
    rpt = BUILD / "reports" / "G11" / f"{cn}.rpt"
    assert rpt.is_file(), f"missing report {rpt} (make check runs G11 on {cn})"
    d = report_dict(rpt)
    assert d["verdict"] == "pass", rpt.read_text()
    assert d["empty_xors"] == "0" and int(d["comparisons"]) > 0


def test_script_deletes_old_report_first(tmp_path):
    """scripts/xor_hd.py run alone on a missing GDS: the pass an earlier run
    left at the report's place is gone, and the new report fails."""
    assert PY, "PYTHON_EXE is not set (the KLayout Python the gate runs on)"
    rpt = tmp_path / "old.rpt"
    rpt.write_text("verdict: pass\nempty_xors: 0\n")
    r = subprocess.run([PY, str(ROOT / "scripts" / "xor_hd.py"), "--gds", str(tmp_path / "nothere.gds"),
                        "--cell", "x", "--report", str(rpt), "--kit", str(KIT)],
                       capture_output=True, text=True, timeout=600)
    assert r.returncode != 0
    t = rpt.read_text()
    assert t.startswith("verdict: fail\n") and "empty_xors" not in t, t
