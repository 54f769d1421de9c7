"""Level 62: OpenROAD's own placement of the library's cells (the
specification, section 4: `SYMMETRY X Y`, and OpenROAD's
`global_placement` and `detailed_placement` legalize the cells on axle_dh
rows in either orientation).

tests/cases/place/place.tcl runs in OpenROAD on tests/cases/place/place16.v
(sixteen dpl_nand2_1): initialize_floorplan at UTIL % with -site unithd
-additional_sites axle_dh (as flow/common/route.tcl makes its rows; the
axle_dh rows alternate N and FS), tapcell with dpl_tap_1 at the
specification's block.tap_pitch_um, global_placement, detailed_placement and
check_placement, then write_def. The test reads the placed DEF itself: every
instance placed on an axle_dh row, on its site grid, inside the row, in an
orientation its row allows (N or FN in an N row, FS or S in an FS row), no
two overlapping, the rails of each placed cell (its LEF's VPWR and VGND
met1 across the cell, transformed by the orientation) on the rails of the
unithd rows it covers, and cells in both N and FS rows.

The converse: copies of the committed LEFs whose SYMMETRY is Y alone (the
tap's and the fill's too) make detailed_placement fail (DPL-0036, as the
issue saw with 16 cells at 45 %): a cell that may not be flipped about x
cannot sit in an FS row. A missing cell LEF fails the run.
"""
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = json.loads((ROOT / "docs" / "spec" / "spec.json").read_text())
CASES = ROOT / "tests" / "cases" / "place"
SITE = SPEC["template"]["site"]["name"]
TAP = [c for c in SPEC["cells"]["physical"] if c.startswith("dpl_tap_")][0]
FILL = [c for c in SPEC["cells"]["physical"] if c.startswith("dpl_fill_")][0]
CELLS = ["dpl_nand2_1", TAP, FILL]
UTIL = 45  # percent: the case (16 cells, DPL-0036 with SYMMETRY Y)
TOP = "place16"
PDK = Path(os.environ["PDK_ROOT"]) / "sky130A"  # a run without the kit fails
TLEF = PDK / "libs.ref" / "sky130_fd_sc_hd" / "techlef" / "sky130_fd_sc_hd__nom.tlef"
ROWS_OK = {"N": {"N", "FN"}, "FS": {"FS", "S"}}


def lef_copies(d, symmetry=None, drop=()):
    """Copies of the committed cell LEFs in D; SYMMETRY replaced when given."""
    d.mkdir(parents=True, exist_ok=True)
    out = []
    for c in CELLS:
        if c in drop:
            continue
        t = (ROOT / "lef" / f"{c}.lef").read_text()
        if symmetry is not None:
            t2, n = re.subn(r"^  SYMMETRY [^;]*;$", f"  SYMMETRY {symmetry} ;", t, flags=re.M)
            assert n == 1, f"{c}.lef: {n} SYMMETRY lines"
            t = t2
        (d / f"{c}.lef").write_text(t)
        out.append(d / f"{c}.lef")
    return out


def place(tmp, lefs):
    """Run place.tcl; (returncode, stdout+stderr, DEF path)."""
    assert shutil.which("openroad"), "missing tool: openroad"
    out = tmp / "out"
    out.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ,
               AXLE_TLEF=str(TLEF),
               AXLE_LEFS=" ".join([str(ROOT / "lef" / f"{SITE}.site.lef")] + [str(p) for p in lefs]),
               AXLE_VERILOG=str(CASES / f"{TOP}.v"), AXLE_TOP=TOP, AXLE_UTIL=str(UTIL),
               AXLE_TAP_CELL=TAP, AXLE_TAP_PITCH=str(SPEC["block"]["tap_pitch_um"]),
               AXLE_SITE=SITE, AXLE_OUT=str(out))
    r = subprocess.run(["openroad", "-no_splash", "-no_init", "-exit", str(CASES / "place.tcl")],
                       capture_output=True, text=True, env=env, cwd=tmp, stdin=subprocess.DEVNULL,
                       timeout=600)
    return r.returncode, r.stdout + r.stderr, out / f"{TOP}.def"


def steps(log):
    return re.findall(r"^PLACE_STEP (\S+)$", log, re.M)


# ---- reading the DEF and the LEF ------------------------------------------------
def read_def(path):
    t = path.read_text()
    dbu = int(re.search(r"^UNITS DISTANCE MICRONS (\d+) ;$", t, re.M).group(1))
    rows = [dict(name=m[0], site=m[1], x=int(m[2]), y=int(m[3]), orient=m[4], n=int(m[5]), step=int(m[6]))
            for m in re.findall(r"^ROW (\S+) (\S+) (-?\d+) (-?\d+) (\S+) DO (\d+) BY 1 STEP (\d+) 0 ;$", t, re.M)]
    body = re.search(r"^COMPONENTS (\d+) ;\n(.*?)^END COMPONENTS$", t, re.M | re.S)
    assert body, f"{path}: no COMPONENTS section"
    comps = []
    for l in body.group(2).strip().split(";"):
        l = " ".join(l.split())
        if not l:
            continue
        m = re.match(r"^- (\S+) (\S+) .*\+ (PLACED|FIXED|COVER) \( (-?\d+) (-?\d+) \) (\S+)$", l)
        assert m, f"{path}: component not placed or unparsed: {l!r}"
        comps.append(dict(name=m[1], master=m[2], status=m[3], x=int(m[4]), y=int(m[5]), orient=m[6]))
    assert len(comps) == int(body.group(1)), "COMPONENTS count differs from the components listed"
    return dbu, rows, comps


def lef_macro(path, dbu):
    """SIZE (dbu) and the y centres (dbu, cell coordinates) of the met1
    rects of VPWR and VGND that run the whole width."""
    t = path.read_text()
    w, h = (round(float(v) * dbu) for v in re.search(r"^  SIZE (\S+) BY (\S+) ;$", t, re.M).groups())
    rails = {}
    for p in ("VPWR", "VGND"):
        m = re.search(rf"^  PIN {p}\n(.*?)^  END {p}$", t, re.M | re.S)
        assert m, f"{path}: no PIN {p}"
        ys, layer = [], None
        for l in m.group(1).splitlines():
            lm = re.match(r"^\s*LAYER (\S+) ;$", l)
            if lm:
                layer = lm.group(1)
            rm = re.match(r"^\s*RECT (\S+) (\S+) (\S+) (\S+) ;$", l)
            if rm and layer == "met1":
                x1, y1, x2, y2 = (round(float(v) * dbu) for v in rm.groups())
                if x1 <= 0 and x2 >= w:
                    ys.append((y1 + y2) // 2)
        rails[p] = sorted(ys)
    return w, h, rails


def flipped_x(orient):
    """DEF orientation flips y (about the x axis)?"""
    return orient in ("FS", "S")


def unithd_rails(rows, dbu):
    """y (dbu) -> rail net of the unithd rows (each half the cell height,
    the specification, section 2): an N row has VGND at its bottom and VPWR
    at its top, an FS row the other way round."""
    h = round(SPEC["template"]["cell_height_um"] / 2 * dbu)
    rails = {}
    for r in rows:
        if r["site"] != "unithd":
            continue
        lo, hi = ("VGND", "VPWR") if r["orient"] == "N" else ("VPWR", "VGND")
        for y, net in ((r["y"], lo), (r["y"] + h, hi)):
            assert rails.get(y, net) == net, f"unithd rows disagree on the rail at y={y}"
            rails[y] = net
    return rails


# ---- the cases --------------------------------------------------------------------
@pytest.fixture(scope="module")
def placed(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("place_xy")
    lefs = lef_copies(tmp / "lef")
    rc, log, def_ = place(tmp, lefs)
    return rc, log, def_, lefs


def test_place_runs_to_the_end(placed):
    rc, log, def_, _ = placed
    assert rc == 0 and "PLACE_DONE" in log and "PLACE_ERROR" not in log, log[-3000:]
    # check_placement ran and passed: the step after it was reached
    assert steps(log)[-2:] == ["check_placement", "write"], steps(log)
    assert not re.search(r"\[ERROR ", log), log[-3000:]
    assert not re.search(r"DPL-00(33|34|36)", log), log[-3000:]
    assert def_.is_file()


def test_every_instance_legal_in_both_orientations(placed):
    rc, log, def_, lefs = placed
    assert rc == 0, log[-3000:]
    dbu, rows, comps = read_def(def_)
    macros = {p.stem: lef_macro(p, dbu) for p in lefs}
    dh = [r for r in rows if r["site"] == SITE]
    assert dh and {r["orient"] for r in dh} == {"N", "FS"}, [(r["y"], r["orient"]) for r in dh]
    rails = unithd_rails(rows, dbu)
    # every instance of the netlist is in the DEF, placed
    want = set(re.findall(r"^\s*dpl_nand2_1 (\S+) \(", (CASES / f"{TOP}.v").read_text(), re.M))
    assert len(want) == 16
    have = {c["name"] for c in comps if c["master"] == "dpl_nand2_1"}
    assert have == want, (want - have, have - want)
    assert all(c["status"] == "PLACED" for c in comps if c["master"] == "dpl_nand2_1")
    assert any(c["master"] == TAP for c in comps), "tapcell placed no tap"
    used = {}
    for c in comps:
        w, h, crails = macros[c["master"]]
        row = [r for r in dh if r["y"] == c["y"]]
        assert len(row) == 1, f"{c['name']} at y={c['y']} is on no {SITE} row"
        row = row[0]
        assert c["orient"] in ROWS_OK[row["orient"]], (c["name"], c["orient"], row["orient"])
        assert (c["x"] - row["x"]) % row["step"] == 0, f"{c['name']} off the site grid"
        assert row["x"] <= c["x"] and c["x"] + w <= row["x"] + row["n"] * row["step"], c["name"]
        # the cell's rails on the unithd rows' rails of the same net
        for net, ys in crails.items():
            assert ys, f"{c['master']}: no {net} met1 across the cell"
            for y in ys:
                yy = c["y"] + (h - y if flipped_x(c["orient"]) else y)
                assert rails.get(yy) == net, f"{c['name']} ({c['orient']}): {net} at y={yy}, row rail {rails.get(yy)}"
        for o in used.get(c["y"], []):
            assert c["x"] + w <= o[0] or o[1] <= c["x"], f"{c['name']} overlaps {o[2]}"
        used.setdefault(c["y"], []).append((c["x"], c["x"] + w, c["name"]))
    orients = {c["orient"] for c in comps if c["master"] == "dpl_nand2_1"}
    assert orients & ROWS_OK["N"] and orients & ROWS_OK["FS"], orients


def test_committed_lefs_say_symmetry_x_y():
    for c in CELLS:
        t = (ROOT / "lef" / f"{c}.lef").read_text()
        m = re.findall(r"^  SYMMETRY ([^;]*);$", t, re.M)
        assert len(m) == 1 and set(m[0].split()) == set(SPEC["lef"]["symmetry"].split()), (c, m)


def test_symmetry_y_alone_fails(tmp_path):
    """The same run on LEF copies whose SYMMETRY is Y alone: the cells may not
    be flipped about x, and detailed_placement cannot fit them into the N
    rows alone."""
    rc, log, def_ = place(tmp_path, lef_copies(tmp_path / "lef", symmetry="Y"))
    assert rc != 0 and "PLACE_DONE" not in log
    assert steps(log)[-1] == "detailed_placement", steps(log)
    assert "DPL-0036" in log and re.search(r"^PLACE_ERROR .*DPL-0036", log, re.M), log[-3000:]
    assert not def_.exists()


def test_missing_cell_lef_fails(tmp_path):
    rc, log, def_ = place(tmp_path, lef_copies(tmp_path / "lef", drop=("dpl_nand2_1",)))
    assert rc != 0 and "PLACE_DONE" not in log and "PLACE_ERROR" in log
    assert steps(log)[-1] == "read", steps(log)
    assert not def_.exists()
