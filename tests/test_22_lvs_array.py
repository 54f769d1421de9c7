"""Gate G3 on the assemblies (the specification, section 11): axle::lvs_array
on dpl_nand2_1 between two taps, and on the abutment array of dpl_nand2_1
(every orientation beside every orientation: N, MY, the flipped MX and
R180, tcl/arrays.tcl). The cells are built (layout only) into a temporary
tree; the assemblies pass, and a short or a cut that abutment or a
neighbour makes, a row file that names a flipped item's orientation wrongly
(its labels then stand on other shapes: a reference that omits the flip),
a missing row file, a missing LEF and a garbled reference line each fail. A report left by an earlier run is gone after a run that
cannot start (issue 5, item 4): the gate deletes it first and writes a fail
report naming what is missing."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases" / "lvs"))
from lvscase import stale  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
AXLE = str(ROOT / "bin" / "axle")
PDK_ROOT = os.environ["PDK_ROOT"]  # a run without the kit fails
MAGICRC = Path(PDK_ROOT) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"


def run(env, *args, check=True):
    r = subprocess.run([AXLE, *map(str, args)], capture_output=True, text=True, env=env, timeout=900)
    if check:
        assert r.returncode == 0, r.stderr
    return r


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    d = tmp_path_factory.mktemp("lvsarr")
    env = dict(os.environ, AXLE_BUILD=str(d / "build"), AXLE_VIEWS=str(d / "views"))
    for name in ("dpl_tap", "dpl_nand2"):
        run(env, "cell", name, "-drive", "1", "-views", "layout")
    run(env, "array_between_taps", "dpl_nand2_1", d / "arrays")
    return d, env


def report(path):
    lines = Path(path).read_text().splitlines()
    return lines[0], dict(ln.split(": ", 1) for ln in lines[1:] if ": " in ln)


def copy_arrays(built, tmp_path):
    d, env = built
    a = tmp_path / "arrays"
    shutil.copytree(d / "arrays", a)
    return a, env


def paint(built, arrays, name, tcl):
    """Edit the assembly's top cell with Magic (a box and paint/erase). Magic
    writes the cells' paths relative on `save`; they are set back to the
    built cells' absolute folders."""
    script = arrays / "edit.tcl"
    script.write_text(f"""load {arrays / name}.mag
units microns
{tcl}
save {arrays / name}
quit -noprompt
""")
    r = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                       capture_output=True, text=True, cwd=arrays, stdin=subprocess.DEVNULL, timeout=300)
    assert r.returncode == 0, r.stderr
    mag = arrays / f"{name}.mag"
    cells = built[0] / "build" / "cells"
    mag.write_text(re.sub(r"^(use \S+\s+\S+) \S*build/cells/(\S+)$",
                          lambda m: f"{m.group(1)} {cells}/{m.group(2)}", mag.read_text(), flags=re.M))


def test_assembly_passes(built, tmp_path):
    a, env = copy_arrays(built, tmp_path)
    r = run(env, "lvs_array", "taps__dpl_nand2_1", a, tmp_path / "g3.rpt", check=False)
    v, f = report(tmp_path / "g3.rpt")
    assert r.returncode == 0 and v == "verdict: pass", f
    assert f["match"] == "yes" and f["port_order"] == "same" and f["property_errors"] == "0"
    # every section of netgen's output read; the project's setup ran and
    # netgen merged no device (the foot pair is compared device by device)
    assert f["sections"] == "7 of 7" and f["section_missing"] == "none", f
    assert f["merged_devices"] == "0" and f["setup_errors"] == "0", f
    ports = f["layout_ports"].split()
    assert ports[:2] == ["VGND", "VPWR"] and "i1_A_T" in ports and "i1_X_F" in ports


def test_short_to_the_rail_fails(built, tmp_path):
    # met1 from the X_T contact of the nand2 (cell x 0.23, y 3.57; the cell
    # starts at x 0.46) down onto the VPWR rail
    a, env = copy_arrays(built, tmp_path)
    paint(built, a, "taps__dpl_nand2_1", "box 0.62um 2.72um 0.76um 3.60um\npaint metal1")
    r = run(env, "lvs_array", "taps__dpl_nand2_1", a, tmp_path / "g3.rpt", check=False)
    v, f = report(tmp_path / "g3.rpt")
    assert r.returncode != 0 and v == "verdict: fail"
    assert f["match"] == "no"


def test_short_between_pins_fails(built, tmp_path):
    # li1 joining the A_T and B_T gate pads (cell x 0.69 and 1.15, y 1.19)
    a, env = copy_arrays(built, tmp_path)
    paint(built, a, "taps__dpl_nand2_1", "box 1.15um 1.12um 1.61um 1.26um\npaint locali")
    r = run(env, "lvs_array", "taps__dpl_nand2_1", a, tmp_path / "g3.rpt", check=False)
    v, f = report(tmp_path / "g3.rpt")
    assert r.returncode != 0 and v == "verdict: fail"


def test_missing_row_file_fails(built, tmp_path):
    a, env = copy_arrays(built, tmp_path)
    r = run(env, "lvs_array", "abut__nosuch", a, tmp_path / "g3.rpt", check=False)
    assert r.returncode != 0
    assert "missing file" in r.stderr or "missing row file" in r.stderr


def test_garbled_row_file_fails(built, tmp_path):
    a, env = copy_arrays(built, tmp_path)
    shutil.copy(a / "taps__dpl_nand2_1.mag", a / "abut__x.mag")
    (a / "abut__x.row").write_text("dpl_tap_1 N\ndpl_nand2_1 sideways\n")
    r = run(env, "lvs_array", "abut__x", a, tmp_path / "g3.rpt", check=False)
    assert r.returncode != 0 and "unparsed line 'dpl_nand2_1 sideways'" in r.stderr


def test_missing_lef_fails(built, tmp_path):
    a, env = copy_arrays(built, tmp_path)
    env2 = dict(env, AXLE_VIEWS=str(tmp_path / "noviews"))
    r = run(env2, "lvs_array", "taps__dpl_nand2_1", a, tmp_path / "g3.rpt", check=False)
    assert r.returncode != 0 and "missing LEF" in r.stderr




@pytest.mark.parametrize("how", ["missing_row", "missing_mag", "missing_lef", "garbled_row"])
def test_stale_report_gone_after_a_run_that_cannot_start(built, tmp_path, how):
    a, env = copy_arrays(built, tmp_path)
    name = "taps__dpl_nand2_1"
    want = "missing"
    if how == "missing_row":
        name = "abut__x"
        shutil.copy(a / "taps__dpl_nand2_1.mag", a / "abut__x.mag")
        want = "missing row file"
    elif how == "missing_mag":
        (a / "taps__dpl_nand2_1.mag").unlink()
        want = "missing file"
    elif how == "missing_lef":
        env = dict(env, AXLE_VIEWS=str(tmp_path / "noviews"))
        want = "missing LEF"
    else:
        name = "abut__x"
        shutil.copy(a / "taps__dpl_nand2_1.mag", a / "abut__x.mag")
        (a / "abut__x.row").write_text("dpl_tap_1 N\ndpl_nand2_1 sideways\n")
        want = "unparsed line"
    rpt = tmp_path / "g3.rpt"
    work = stale(rpt)
    r = run(env, "lvs_array", name, a, rpt, check=False)
    assert r.returncode != 0
    assert not work.exists(), "the netgen folder of the earlier run is still there"
    v, f = report(rpt)
    assert v == "verdict: fail" and f["match"] == "unknown" and f["sections"] == "unknown", f
    assert want in f["reason"], f["reason"]


@pytest.mark.parametrize("call", ["lvs", "lvs_array"])
def test_stale_report_gone_with_nokit(built, tmp_path, call):
    """AXLE_PDK=nokit through bin/axle, as the Makefile calls the gate."""
    a, env = copy_arrays(built, tmp_path)
    env = dict(env, AXLE_PDK="nokit")
    rpt = tmp_path / "g3.rpt"
    stale(rpt)
    if call == "lvs":
        lay = built[0] / "build" / "cells" / "dpl_nand2_1" / "dpl_nand2_1.lvs.spice"
        ref = ROOT / "cells" / "dpl_nand2" / "dpl_nand2_1.ref.spice"
        r = run(env, "lvs", "dpl_nand2_1", lay, ref, "dpl_nand2_1", rpt, check=False)
    else:
        r = run(env, "lvs_array", "taps__dpl_nand2_1", a, rpt, check=False)
    assert r.returncode != 0
    assert not rpt.exists() or report(rpt)[0] == "verdict: fail", rpt.read_text()


# ---- the abutment array with flipped cells ----------------------------------
ABUT = "abut__dpl_nand2_1"


@pytest.fixture(scope="module")
def abut(built):
    d, env = built
    run(env, "array_abut", "dpl_nand2_1", d / "abut")
    return d / "abut", env


def test_flipped_array_passes(abut, tmp_path):
    a, env = abut
    row = [tuple(l.split()) for l in (a / f"{ABUT}.row").read_text().splitlines()]
    assert {o for c, o in row if c == "dpl_nand2_1"} == {"N", "MY", "MX", "R180"}
    r = run(env, "lvs_array", ABUT, a, tmp_path / "g3.rpt", check=False)
    v, f = report(tmp_path / "g3.rpt")
    assert r.returncode == 0 and v == "verdict: pass", f
    assert f["match"] == "yes" and f["port_order"] == "same" and f["property_errors"] == "0"


@pytest.mark.parametrize("was,written", [("MX", "N"), ("R180", "MY"), ("MX", "R180"), ("R180", "MX"),
                                         ("MY", "N")])
def test_row_omitting_the_flip_fails(abut, tmp_path, was, written):
    """The first item placed WAS written as WRITTEN in the row file: the
    reference's labels for it are put on the shapes of the other
    orientation, and the comparison fails."""
    a, env = abut
    b = tmp_path / "abut"
    shutil.copytree(a, b)
    rows = (b / f"{ABUT}.row").read_text().splitlines()
    i = rows.index(f"dpl_nand2_1 {was}")
    rows[i] = f"dpl_nand2_1 {written}"
    (b / f"{ABUT}.row").write_text("\n".join(rows) + "\n")
    r = run(env, "lvs_array", ABUT, b, tmp_path / "g3.rpt", check=False)
    v, f = report(tmp_path / "g3.rpt")
    assert r.returncode != 0 and v == "verdict: fail" and f["match"] == "no", f


def test_row_unknown_orientation_fails(abut, tmp_path):
    a, env = abut
    b = tmp_path / "abut"
    shutil.copytree(a, b)
    rows = (b / f"{ABUT}.row").read_text().splitlines()
    i = rows.index("dpl_nand2_1 MX")
    rows[i] = "dpl_nand2_1 FS"
    (b / f"{ABUT}.row").write_text("\n".join(rows) + "\n")
    r = run(env, "lvs_array", ABUT, b, tmp_path / "g3.rpt", check=False)
    assert r.returncode != 0 and "unparsed line 'dpl_nand2_1 FS'" in r.stderr
