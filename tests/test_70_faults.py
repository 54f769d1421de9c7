"""Level 70: the planted faults of the specification, section 12, that apply
to the spine cell dpl_nand2_1 (issue 2, item 9): F2, F3, F4, D1, D2, D3 (the
inner-node cut), D4, D5, D6 and D7, and D6p, a second form of D6 on one
device of a parallel pair (the foot nfet NFT of the pair NFT, NFF). F1 needs
dpl_ao21, which is not built (it is listed on docs/unmet.tsv).

Each fault is a patch tests/patches/<id>_<what>.patch whose first lines say
that it is a deliberate test bug and which gate must catch it. For each one
this file copies the working tree (without build/ and .git) into its own
folder, applies the patch there with `patch -p1` (a patch that does not
apply fails), and runs the copy's own Makefile with AXLE_BUILD inside the
copy on exactly the reports it judges (`make -k -j2 CELLS=dpl_nand2_1
VIEWS=layout $(BUILD)/reports/<gate>/<subject>.rpt ...`; the Makefile writes
the regenerated views to $(AXLE_BUILD)/views). The tests then read the gate
reports $(AXLE_BUILD)/reports/<gate>/<subject>.rpt: the named gate must say
`verdict: fail`, for the reason the fault plants (the rule, the finding, the
figure); D6, D6p and D7 must be caught by G3 alone, so G1, G2 and G13 (and
G11 for D6 and D6p) must pass them, and F4 must pass G3, G1 and G2 (its stub loads X_T
without joining another net or breaking a rule). The same gates run on the
unpatched copy (case `base`) must all pass, so that a fault is caught by the
fault and not by a broken setup.

Cost: the layout faults build the layout only (layout, extraction, LEF:
seconds). Characterization is needed by the base case (G8, G10) and D5 (G8,
G10). The base copy starts from the cell build of the main tree
($AXLE_BUILD or build/: the stamps, cells and regenerated views of
dpl_nand2_1, dpl_tap_1 and dpl_fill_1) when it is there, and make rebuilds whatever is
out of date against the copied sources (the copy keeps their times); D5
changes only committed Liberty files, so it starts from the base copy's
build. F4 simulates the balance bench on its own extraction.

The cases run at the same time in a thread pool (half of the CPUs this
process may use, each make with -j2). Under pytest-xdist every worker may
ask for every case: each case runs once, under a file lock in the session's
shared temporary folder, and the others read its result file.

The patches are written by tests/patches/refresh.py from the current
sources (D4 and D5 edit committed views, which change whenever the views
are regenerated: run it again then; a layout edit whose text is gone needs a
new edit by hand).
"""
import fcntl
import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import tree  # noqa: E402  (the copy of the working tree for a patch)
PATCHES = ROOT / "tests" / "patches"
SPEC = json.loads((ROOT / "docs" / "spec" / "spec.json").read_text())
CELL = "dpl_nand2_1"
TAP = next(c for c in SPEC["cells"]["physical"] if c.startswith("dpl_tap_"))
CORNERS = SPEC["ci_corners"]
TT = SPEC["balance"]["corner"]
# the cells each case builds: the layout faults the spine cell alone; a case
# that regenerates the Liberty the tap and fill too, so that the merged
# library of the copy holds every cell (G8 of the merged files)
LAYOUT_CELLS = [CELL]
ALL_CELLS = [CELL] + SPEC["cells"]["physical"]


def arrays(cells):
    """The assemblies of G1/G2 for a make run on CELLS (the Makefile's ABUT)."""
    return [f"taps__{CELL}", "abut__" + "__".join(cells)]


MAIN_BUILD = Path(os.environ.get("AXLE_BUILD") or ROOT / "build")
PDK = Path(os.environ["PDK_ROOT"]) / "sky130A"  # a run without the kit fails
NETGEN_SETUP = PDK / "libs.tech" / "netgen" / "sky130A_setup.tcl"

# Second forms of a fault of the specification's section 12: id -> the fault.
VARIANTS = {"D6p": "D6"}

# Faults of the specification's section 12 table that do not apply to the
# spine cells, with the reason (each is a row of docs/unmet.tsv).
NOT_HERE = {"F1": "F1 swaps A1 and B1 of dpl_ao21, which is not built"}


def reports(gate, cells=LAYOUT_CELLS):
    """Report names (gate/subject) of one gate for the spine cell."""
    if gate in ("G1", "G2"):
        return [f"{gate}/{a}" for a in arrays(cells)]
    if gate == "G8":
        # the piece of the cell and the merged library users read
        return [f"G8/{CELL}__{k}" for k in CORNERS] + [f"G8/axle__{k}" for k in CORNERS]
    if gate == "G10":
        return [f"{gate}/{CELL}__{k}" for k in CORNERS]
    return [f"{gate}/{CELL}"]


# id: views built, reports that must fail, reports that must pass. The make
# targets are exactly these reports ($(BUILD)/reports/<gate>/<subject>.rpt).
CASES = {
    "base": dict(views="all", gates=["G1", "G2", "G3", "G7", "G8", "G10", "G11", "G13", "balance", "pins"]),
    "F2": dict(views="layout", fail=["G3/" + CELL, "G13/" + CELL]),
    "F3": dict(views="layout", fail=["G3/" + CELL]),
    "F4": dict(views="layout", fail=["balance/" + CELL],
               passes=["G3/" + CELL] + reports("G1") + reports("G2")),
    "D1": dict(views="layout", fail=reports("G1") + reports("G2")),
    "D2": dict(views="layout", fail=["G3/" + CELL]),
    "D3": dict(views="layout", fail=["G3/" + CELL]),
    "D4": dict(views="layout", fail=["G7/" + CELL, "pins/" + CELL]),
    "D5": dict(views="all", fail=[f"G8/{CELL}__{TT}", f"G8/axle__{TT}", f"G10/{CELL}__{TT}"],
               passes=[f"{g}/{CELL}__{k}" for g in ("G8", "G10") for k in CORNERS if k != TT]
               + [f"G8/axle__{k}" for k in CORNERS if k != TT]),
    "D6": dict(views="layout", fail=["G3/" + CELL],
               passes=reports("G1") + reports("G2") + ["G11/" + CELL, "G13/" + CELL]),
    "D6p": dict(views="layout", fail=["G3/" + CELL],
                passes=reports("G1") + reports("G2") + ["G11/" + CELL, "G13/" + CELL]),
    "D7": dict(views="layout", fail=["G3/" + CELL],
               passes=reports("G1") + reports("G2") + ["G13/" + CELL]),
}
CASES["base"]["passes"] = [r for g in CASES["base"]["gates"] for r in reports(g, ALL_CELLS)]
for _c in CASES.values():
    _c.setdefault("fail", [])
    _c.setdefault("passes", [])
FAULTS = [k for k in CASES if k != "base"]
# the longest first: base (characterization), then D5 (waits for base), F4
ORDER = ["base", "D5", "F4"] + [k for k in FAULTS if k not in ("D5", "F4")]


def patch_file(fid):
    found = sorted(PATCHES.glob(f"{fid}_*.patch"))
    assert len(found) == 1, f"tests/patches: {len(found)} patch files for fault {fid} (want one {fid}_*.patch)"
    return found[0]


def patch_header(path):
    """The lines before the first '--- ' line (patch skips them)."""
    head = []
    for line in path.read_text().splitlines():
        if line.startswith("--- "):
            break
        head.append(line)
    return head


def copy_tree(dst):
    tree.copy_tree(ROOT, dst)


def seed_build(src, dst):
    """Copy the cell build of src (stamps, cells, regenerated views of the
    spine cell and the tap) into dst, keeping the times; False if src has
    no complete build."""
    need = [src / "stamps" / f"{c}.all" for c in ALL_CELLS] + [src / "stamps" / "views"]
    need += [src / "cells" / c for c in ALL_CELLS]
    need += [src / "views" / "lib" / "pieces" / f"{CELL}__{k}.lib" for k in CORNERS]
    if not all(p.exists() for p in need):
        return False
    (dst / "stamps").mkdir(parents=True, exist_ok=True)
    for c in ALL_CELLS:
        shutil.copy2(src / "stamps" / f"{c}.all", dst / "stamps")
        shutil.copytree(src / "cells" / c, dst / "cells" / c, symlinks=True)
    shutil.copy2(src / "stamps" / "views", dst / "stamps")
    shutil.copytree(src / "views", dst / "views", symlinks=True)
    return True


def make_env(copy):
    # a parent make's job server and command-line variables stay out of the copy's make
    drop = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES", "AXLE_VIEWS")
    env = {k: v for k, v in os.environ.items() if k not in drop}
    env["AXLE_BUILD"] = str(copy / "build")
    return env


def run_case(fid, folder, runs):
    """Copy, patch and make one case; returns a dict written as result.json."""
    case = CASES[fid]
    copy = folder / "tree"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    copy_tree(copy)
    res = {"case": fid, "copy": str(copy), "build": str(copy / "build"), "patch_rc": None,
           "patch_out": "", "seeded": "", "make_rc": None}
    if fid != "base":
        p = patch_file(fid)
        r = subprocess.run(["patch", "-p1", "--batch", "--no-backup-if-mismatch", "-i", str(p)],
                           cwd=copy, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        res["patch_rc"] = r.returncode
        res["patch_out"] = r.stdout + r.stderr
        if r.returncode != 0:
            return res
    if fid == "base" and seed_build(MAIN_BUILD, copy / "build"):
        res["seeded"] = str(MAIN_BUILD)
    if fid == "D5":
        base = runs.result("base")
        if seed_build(Path(base["build"]), copy / "build"):
            res["seeded"] = base["build"]
    targets = [str(copy / "build" / "reports" / f"{r}.rpt") for r in case["fail"] + case["passes"]]
    cells = LAYOUT_CELLS if case["views"] == "layout" else ALL_CELLS
    cmd = ["make", "-k", "-j2", "--no-print-directory", "-C", str(copy),
           "CELLS=" + " ".join(cells), f"VIEWS={case['views']}"] + targets
    with open(folder / "make.log", "w") as log:
        r = subprocess.run(cmd, env=make_env(copy), stdout=log, stderr=subprocess.STDOUT,
                           stdin=subprocess.DEVNULL)
    res["make_rc"] = r.returncode
    res["make_cmd"] = " ".join(cmd)
    return res


class Runs:
    """Every case started at once in a thread pool; each runs once per
    session (file lock and result file in the shared folder)."""

    def __init__(self, root):
        self.root = root
        n = max(1, len(os.sched_getaffinity(0)) // 2)
        self.pool = ThreadPoolExecutor(max_workers=n)
        self.futures = {fid: self.pool.submit(self._get, fid) for fid in ORDER}

    def _get(self, fid):
        with open(self.root / f"{fid}.lock", "w") as fh:
            fcntl.flock(fh, fcntl.LOCK_EX)
            done = self.root / f"{fid}.json"
            if done.exists():
                return json.loads(done.read_text())
            res = run_case(fid, self.root / fid, self)
            tmp = done.with_suffix(".tmp")
            tmp.write_text(json.dumps(res, indent=1))
            tmp.rename(done)
            return res

    def result(self, fid):
        return self.futures[fid].result()


@pytest.fixture(scope="session")
def runs(tmp_path_factory):
    base = tmp_path_factory.getbasetemp()
    # under pytest-xdist the workers' folders share one parent
    root = (base.parent if os.environ.get("PYTEST_XDIST_WORKER") else base) / "faults70"
    root.mkdir(exist_ok=True)
    r = Runs(root)
    yield r
    r.pool.shutdown(wait=True)


def read_report(res, name):
    """(verdict, dict of key: value lines, text) of a report of a case."""
    path = Path(res["build"]) / "reports" / f"{name}.rpt"
    log = Path(res["copy"]).parent / "make.log"
    tail = "\n".join(log.read_text().splitlines()[-15:]) if log.exists() else "(no make.log)"
    assert path.is_file(), f"case {res['case']}: no report {path} (make: {res.get('make_cmd')}):\n{tail}"
    text = path.read_text()
    lines = text.splitlines()
    m = re.match(r"^verdict: (pass|fail)$", lines[0]) if lines else None
    assert m, f"case {res['case']}: {path} has no verdict line"
    kv = {}
    for line in lines[1:]:
        k, sep, v = line.partition(": ")
        if sep and k not in kv:
            kv[k] = v
    return m.group(1), kv, text


def case_result(runs, fid):
    res = runs.result(fid)
    if fid != "base":
        assert res["patch_rc"] == 0, f"{patch_file(fid).name} does not apply to a copy of the tree:\n{res['patch_out']}"
    return res


# ---- the patches themselves ---------------------------------------------------

def spec_fault_ids():
    text = (ROOT / "docs" / "spec" / "SPECIFICATION.md").read_text()
    sec = re.search(r"^## 12\. Planted faults\n(.*?)^## 13\.", text, re.S | re.M)
    assert sec, "docs/spec/SPECIFICATION.md: no section 12"
    ids = re.findall(r"^\|\s*([FD]\d+)\s*\|", sec.group(1), re.M)
    assert ids, "section 12 of the specification lists no fault"
    return ids


def test_every_fault_of_section_12_has_a_patch():
    ids = spec_fault_ids()
    want = sorted(set(ids) - set(NOT_HERE))
    ids_ = {p.name.split("_")[0] for p in PATCHES.glob("[FD][0-9]*_*.patch")}
    have = sorted({VARIANTS.get(i, i) for i in ids_})
    assert have == want, f"patches {have}, faults of section 12 that apply to the spine cells {want}"
    assert sorted({VARIANTS.get(f, f) for f in FAULTS}) == want, f"this file runs {sorted(FAULTS)}, section 12 needs {want}"
    assert set(VARIANTS) <= ids_ and set(VARIANTS) <= set(FAULTS), f"variants {sorted(VARIANTS)}: each needs a patch and a case"
    assert set(NOT_HERE) <= set(ids), f"{sorted(NOT_HERE)} is not a fault id of section 12"


@pytest.mark.parametrize("fid", sorted(NOT_HERE))
def test_fault_not_built_is_listed_unmet(fid):
    unmet = ROOT / "docs" / "unmet.tsv"
    assert unmet.is_file(), "docs/unmet.tsv is missing"
    rows = [line.split("\t") for line in unmet.read_text().splitlines()]
    assert any(fid in [c.strip() for c in row] or re.search(rf"\b{fid}\b", row[0] if row else "")
               for row in rows), f"docs/unmet.tsv has no row for fault {fid} ({NOT_HERE[fid]})"


@pytest.mark.parametrize("fid", FAULTS)
def test_patch_says_it_is_a_deliberate_test_bug(fid):
    p = patch_file(fid)
    head = patch_header(p)
    assert head and head[0].startswith("DELIBERATE TEST BUG"), f"{p.name}: first line is not 'DELIBERATE TEST BUG...'"
    assert re.search(rf"\bfault {fid}\b", head[0]), f"{p.name}: first line does not name fault {fid}"
    caught = [l for l in head if l.startswith("Must be caught by:")]
    assert caught, f"{p.name}: no 'Must be caught by:' line in its header"
    gates = re.findall(r"\b(G\d+|balance|pin check)\b", " ".join(head[head.index(caught[0]):]))
    assert gates, f"{p.name}: the 'Must be caught by' lines name no gate"
    # the gates the header names are the gates this file asserts
    named = {"pins" if g == "pin check" else g for g in gates}
    failing = {r.split("/")[0] for r in CASES[fid]["fail"]}
    assert failing <= named, f"{p.name}: header names {sorted(named)}, the test expects {sorted(failing)} to fail"
    # a patch touches sources only, never a build product or a switch file
    for line in p.read_text().splitlines():
        if line.startswith("+++ "):
            target = line.split()[1]
            assert target.startswith("b/") and not target.startswith("b/build/"), f"{p.name}: patches {target}"


@pytest.mark.parametrize("fid", ["D6", "D6p"])
def test_d6_width_is_just_past_the_netgen_tolerance(fid):
    """D6, D6p: the W the patch draws is past the kit's netgen tolerance for
    the device's model, and the next 0.005 um grid value towards the
    reference W is within it (read from sky130A_setup.tcl and the
    reference). D6p's device is one of two parallel devices of the
    reference (same model and nodes)."""
    text = patch_file(fid).read_text()
    plus = [l for l in text.splitlines() if l.startswith("+") and not l.startswith("+++")]
    m = [re.match(r"^\+\s*device\s+(\w+)\s+([np])\s+([0-9.]+)\s", l) for l in plus]
    m = [x for x in m if x]
    assert len(m) == 1, "D6 patch: expected one changed 'device NAME TYPE W' line"
    name, typ, w_new = m[0].group(1), m[0].group(2), float(m[0].group(3))
    ref = (ROOT / "cells" / "dpl_nand2" / f"{CELL}.ref.spice").read_text()
    rm = re.search(rf"^X{name}\s.*?\s(sky130_fd_pr__\w+)\s+w=([0-9.]+)", ref, re.M)
    assert rm, f"reference schematic has no device X{name}"
    model, w_ref = rm.group(1), float(rm.group(2))
    assert model == SPEC["template"]["devices"]["nfet" if typ == "n" else "pfet"]
    setup = NETGEN_SETUP.read_text()
    tol = None
    for block in setup.split("set devices {}")[1:]:
        if re.search(rf"^lappend devices {model}\s*$", block, re.M):
            t = re.search(r"tolerance\s+(?:\{[lw] [0-9.]+\}\s*)*?\{w ([0-9.]+)\}", block)
            if t:
                tol = float(t.group(1))
                break
    assert tol is not None, f"{NETGEN_SETUP}: no W tolerance for {model}"
    grid = SPEC["template"]["grid_um"]
    assert abs(w_new / grid - round(w_new / grid)) < 1e-9, f"D6 W {w_new} is off the {grid} um grid"
    rel = abs(w_new - w_ref) / w_ref
    nearer = w_new - grid if w_new > w_ref else w_new + grid
    assert rel > tol, f"D6: W {w_new} vs {w_ref} differs by {rel:.4f}, within netgen's {tol}"
    assert abs(nearer - w_ref) / w_ref <= tol, f"D6: W {w_new} is not the grid value nearest past {tol} (try {nearer})"
    if fid == "D6p":
        devs = [l.split() for l in ref.splitlines() if re.match(r"^X\S+\s", l)]
        mine = next(d for d in devs if d[0] == f"X{name}")
        twins = [d for d in devs if d[0] != mine[0] and d[1:6] == mine[1:6]]
        assert twins, f"D6p: X{name} has no parallel device in the reference schematic"


# ---- the runs -------------------------------------------------------------------

@pytest.mark.parametrize("name", CASES["base"]["passes"])
def test_unpatched_copy_passes(runs, name):
    res = case_result(runs, "base")
    verdict, kv, text = read_report(res, name)
    assert verdict == "pass", f"unpatched copy: {name} fails, so the fault tests prove nothing:\n{text[:1500]}"


@pytest.mark.parametrize("fid", FAULTS)
def test_patch_applies(runs, fid):
    case_result(runs, fid)


CAUGHT = [(fid, r) for fid in FAULTS for r in CASES[fid]["fail"]]


@pytest.mark.parametrize("fid,name", CAUGHT, ids=[f"{f}-{r}" for f, r in CAUGHT])
def test_fault_is_caught(runs, fid, name):
    res = case_result(runs, fid)
    verdict, kv, text = read_report(res, name)
    assert verdict == "fail", f"fault {fid}: {name} says pass:\n{text[:1500]}"
    if name.split("/")[0] in ("G1", "G2"):
        # their `error:` lines are the DRC errors; `errors:` is the count
        assert kv.get("errors", "").isdigit() and int(kv["errors"]) > 0, \
            f"fault {fid}: {name} fails without counting a DRC error (errors: {kv.get('errors')}):\n{text[:1500]}"
    else:
        assert "error" not in kv, f"fault {fid}: {name} could not run ({kv.get('error')}), so it did not judge the fault"


ALONE = [(fid, r) for fid in FAULTS for r in CASES[fid]["passes"]]


@pytest.mark.parametrize("fid,name", ALONE, ids=[f"{f}-{r}" for f, r in ALONE])
def test_fault_passes_the_other_gates(runs, fid, name):
    res = case_result(runs, fid)
    verdict, kv, text = read_report(res, name)
    assert verdict == "pass", f"fault {fid} must leave {name} passing, but it fails:\n{text[:1500]}"


# ---- each fault caught for its own reason --------------------------------------------

def test_f2_lint_finds_no_precharge(runs):
    verdict, kv, text = read_report(case_result(runs, "F2"), "G13/" + CELL)
    assert re.search(r"^error no-precharge QT:", text, re.M), f"G13 report of F2 has no no-precharge finding on QT:\n{text}"


@pytest.mark.parametrize("fid", ["F2", "F3", "D2", "D3"])
def test_connectivity_faults_do_not_match(runs, fid):
    verdict, kv, text = read_report(case_result(runs, fid), "G3/" + CELL)
    assert kv.get("match") == "no", f"fault {fid}: G3 match is {kv.get('match')}, not 'no':\n{text}"


@pytest.mark.parametrize("fid", ["D6", "D6p"])
def test_d6_is_a_property_error(runs, fid):
    verdict, kv, text = read_report(case_result(runs, fid), "G3/" + CELL)
    assert kv.get("match") == "yes" and kv.get("port_order") == "same", text
    assert int(kv.get("property_errors", "0")) >= 1, f"D6: no property error in G3:\n{text}"


def test_d7_is_a_port_order_difference(runs):
    verdict, kv, text = read_report(case_result(runs, "D7"), "G3/" + CELL)
    assert kv.get("match") == "yes" and kv.get("property_errors") == "0", text
    assert kv.get("port_order") == "differs", f"D7: G3 port_order is {kv.get('port_order')}:\n{text}"


@pytest.mark.parametrize("name", reports("G1") + reports("G2"))
def test_d1_is_the_spacing_rule(runs, name):
    verdict, kv, text = read_report(case_result(runs, "D1"), name)
    assert re.search(r"\bm(et)?1\.2\b", kv.get("rules", "")), f"D1: {name} does not name the met1 spacing rule:\n{text[:1500]}"


def test_d4_pin_check_names_the_moved_pin(runs):
    verdict, kv, text = read_report(case_result(runs, "D4"), "pins/" + CELL)
    assert re.search(r"^pin A_T: fail .*not on li1 of the layout", text, re.M), \
        f"D4: the pin check does not fail pin A_T for lying off the layout's li1:\n{text}"
    assert not re.search(r"^pin (?!A_T:)\S+: fail", text, re.M), f"D4: the pin check fails other pins too:\n{text}"


def test_f4_balance_figures_past_the_target(runs):
    verdict, kv, text = read_report(case_result(runs, "F4"), "balance/" + CELL)
    assert "error" not in kv, f"F4: the balance bench did not run: {kv['error']}"
    ned, nsd = float(kv["ned"]), float(kv["nsd"])
    b = SPEC["balance"]
    assert kv.get("target") == "unmet" and (ned > b["ned_max"] or nsd > b["nsd_max"]), text
    # the unpatched cell meets the target on the same bench
    bv, bkv, btext = read_report(case_result(runs, "base"), "balance/" + CELL)
    assert bkv.get("target") == "met", f"unpatched copy misses the balance target:\n{btext}"
    assert nsd > float(bkv["nsd"]) and ned > float(bkv["ned"]), (kv, bkv)


def d5_values():
    """(old, new) of the one Liberty entry the D5 patch changes (the piece)."""
    lines = patch_file("D5").read_text().splitlines()
    minus = [l[1:] for l in lines if l.startswith("-") and not l.startswith("---")]
    plus = [l[1:] for l in lines if l.startswith("+") and not l.startswith("+++")]
    assert minus and len(minus) == len(plus), "D5 patch: unpaired changed lines"
    a, b = re.findall(r"-?[0-9.]+", minus[0]), re.findall(r"-?[0-9.]+", plus[0])
    diff = [(x, y) for x, y in zip(a, b) if x != y]
    assert len(a) == len(b) and len(diff) == 1, f"D5 patch: changes {len(diff)} numbers of a line, not one"
    old, new = float(diff[0][0]), float(diff[0][1])
    assert abs(new - old / 2) < 1e-9, f"D5 patch: {new} is not half of {old}"
    return diff[0]


def test_d5_compare_and_resim_see_the_halved_entry(runs):
    old, new = d5_values()
    res = case_result(runs, "D5")
    verdict, kv, text = read_report(res, f"G8/{CELL}__{TT}")
    assert kv.get("failed") == "1", f"D5: G8 should find exactly the one halved entry:\n{text[:1500]}"
    ff = kv.get("first_failure", "")
    assert "cell_rise" in ff and f"committed {new}," in ff, f"D5: G8's failure is not the halved entry: {ff}"
    # the merged library users read holds the same halved entry
    verdict, kv, text = read_report(res, f"G8/axle__{TT}")
    assert kv.get("failed") == "1" and kv.get("missing_in_regenerated") == "0", \
        f"D5: G8 of the merged library should find exactly the one halved entry:\n{text[:1500]}"
    ff = kv.get("first_failure", "")
    assert "cell_rise" in ff and f"committed {new}," in ff, f"D5: G8's failure in the merged library is not the halved entry: {ff}"
    verdict, kv, text = read_report(res, f"G10/{CELL}__{TT}")
    assert "error" not in kv, f"D5: the G10 bench did not run: {kv['error']}"
    assert abs(float(kv["table_ns"]) - float(new)) < 1e-6, f"D5: G10 read table entry {kv['table_ns']}, not the halved {new}"
