"""Level 20: gate G3 of the specification, section 11 (netgen LVS with the
kit's sky130A setup, through the project's setup scripts/netgen_setup.tcl,
which turns parallel merging off), and faults D6 and D7 of section 12, which
LVS alone must catch.

Every case runs the real `axle::lvs` (tcl/lvs.tcl) in tclsh, which runs
netgen. The layout side of the cases is a copy of the committed reference
schematic cells/dpl_nand2/dpl_nand2_1.ref.spice, changed by the test in
tmp_path, or a case of tests/cases/lvs/: netgen compares it with the
unchanged reference. The property tolerance is read from the kit's netgen
setup file at run time, and the changed widths are whole steps of the
specification's manufacturing grid. The cases of a parallel pair
(tests/cases/lvs/pair*.spice) change one of two parallel devices, which the
kit's setup alone passes within twice its tolerance (it compares their summed
W). The section cases remove, one at a time, each section that netgen prints
on a completed comparison from a real netgen output, and judge the rest.
The last tests read the reports `make check` leaves in $AXLE_BUILD/reports/G3/
(default build/reports).
"""
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases" / "lvs"))
from lvscase import stale  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SPEC = json.loads((ROOT / "docs" / "spec" / "spec.json").read_text())
GRID = SPEC["template"]["grid_um"]
NFET = SPEC["template"]["devices"]["nfet"]
PFET = SPEC["template"]["devices"]["pfet"]
REF = ROOT / "cells" / "dpl_nand2" / "dpl_nand2_1.ref.spice"
CELL = "dpl_nand2_1"
BUILD = Path(os.environ.get("AXLE_BUILD") or ROOT / "build")
PDK = Path(os.environ["PDK_ROOT"]) / "sky130A"
SETUP = PDK / "libs.tech" / "netgen" / "sky130A_setup.tcl"

RUNNER = r"""
lappend auto_path [lindex $argv 0]
package require axle
set call [lindex $argv 1]
if {$call eq "judge"} {
    # judge a saved netgen output: judge LAYOUT REF CELL TEXTFILE REPORT
    lassign [lrange $argv 2 end] layout ref cell textfile report
    set fh [open $textfile r]; set text [read $fh]; close $fh
    set f [axle::lvs_judge judge $layout $ref $cell $text ""]
    axle::gate_report $report $f
    puts [dict get $f verdict]
    exit [expr {[dict get $f verdict] ne "pass"}]
}
if {[catch {axle::lvs {*}[lrange $argv 2 end]} e]} {
    puts stderr $e
    exit 1
}
puts $e
"""


@pytest.fixture(scope="module")
def runner(tmp_path_factory):
    p = tmp_path_factory.mktemp("lvs_runner") / "run.tcl"
    p.write_text(RUNNER)
    return p


def report_dict(path):
    lines = Path(path).read_text().splitlines()
    assert lines and re.match(r"^verdict: (pass|fail)$", lines[0]), f"{path}: no verdict line"
    d = {}
    for l in lines:
        k, _, v = l.partition(": ")
        d[k] = v
    return d


def lvs(runner, tmp_path, layout, ref=REF, cell=CELL, name="case", env=None, tcl=ROOT / "tcl"):
    rpt = tmp_path / f"{name}.rpt"
    r = subprocess.run(["tclsh", str(runner), str(tcl), "lvs", name,
                        str(layout), str(ref), cell, str(rpt)],
                       capture_output=True, text=True, env=env)
    return r, rpt


def tolerance(model, prop):
    """The relative tolerance of PROP for MODEL in the kit's netgen setup."""
    text = SETUP.read_text()
    for block in text.split("set devices {}")[1:]:
        if not re.search(rf"lappend devices {re.escape(model)}\s*$", block, re.M):
            continue
        m = re.search(r"tolerance\s+((?:\{\w+\s+[\d.]+\}\s*)+)", block)
        assert m, f"no tolerance line for {model} in {SETUP}"
        tol = dict(re.findall(r"\{(\w+)\s+([\d.]+)\}", m.group(1)))
        return float(tol[prop])
    raise AssertionError(f"{model} not in {SETUP}")


def delta(a, b):
    # netgen's relative difference: |a - b| over the mean (as it prints delta=)
    return abs(a - b) / ((a + b) / 2)


def edge_widths(w, tol):
    """Widths one grid step inside and one past the tolerance, above and
    below W, all on the manufacturing grid."""
    out = {}
    for sign, side in ((1, "above"), (-1, "below")):
        k = 1
        while delta(w, w + sign * k * GRID) <= tol + 1e-12:
            k += 1
        out[side] = (round(w + sign * (k - 1) * GRID, 6), round(w + sign * k * GRID, 6))
    return out


def change_device(src, dst, dev, prop, value):
    lines = src.read_text().splitlines()
    n = 0
    for i, l in enumerate(lines):
        if re.match(rf"^{re.escape(dev)}\s", l):
            lines[i], k = re.subn(rf"\b{prop}=\S+", f"{prop}={value}", l)
            n += k
    assert n == 1, f"{dev} {prop} not found once in {src}"
    dst.write_text("\n".join(lines) + "\n")
    return dst


def widest(model):
    best = None
    for l in REF.read_text().splitlines():
        m = re.match(r"^(X\S+)\s.*\s" + re.escape(model) + r"\s.*\bw=(\S+)", l)
        if m and (best is None or float(m.group(2)) > best[1]):
            best = (m.group(1), float(m.group(2)))
    assert best, f"no {model} in {REF}"
    return best


def test_tolerance_read_from_setup():
    # the sky130A setup gives the 01v8 fets a relative W and L tolerance
    for model in (NFET, PFET):
        for prop in ("w", "l"):
            t = tolerance(model, prop)
            assert 0 < t < 0.5


def test_identical_copy_passes(runner, tmp_path):
    lay = tmp_path / "layout.spice"
    lay.write_text(REF.read_text())
    r, rpt = lvs(runner, tmp_path, lay)
    assert r.returncode == 0, r.stderr
    d = report_dict(rpt)
    assert d["verdict"] == "pass"
    assert d["match"] == "yes" and d["property_errors"] == "0" and d["port_order"] == "same"


@pytest.mark.parametrize("model", [PFET, NFET])
@pytest.mark.parametrize("side", ["above", "below"])
def test_d6_width_at_tolerance(runner, tmp_path, model, side):
    """D6: one device's W one grid step past the setup's tolerance fails; one
    grid step inside it passes; on each side of the reference W."""
    dev, w = widest(model)
    tol = tolerance(model, "w")
    inside, past = edge_widths(w, tol)[side]
    assert delta(w, inside) <= tol < delta(w, past)
    lay = change_device(REF, tmp_path / "inside.spice", dev, "w", inside)
    r, rpt = lvs(runner, tmp_path, lay, name="inside")
    d = report_dict(rpt)
    assert r.returncode == 0 and d["verdict"] == "pass", (inside, rpt.read_text())
    lay = change_device(REF, tmp_path / "past.spice", dev, "w", past)
    r, rpt = lvs(runner, tmp_path, lay, name="past")
    d = report_dict(rpt)
    assert r.returncode != 0 and d["verdict"] == "fail", (past, rpt.read_text())
    # netgen still matches the circuits: only the property check catches it
    assert d["match"] == "yes" and d["port_order"] == "same"
    assert d["property_errors"] == "1"


@pytest.mark.parametrize("model", [PFET, NFET])
@pytest.mark.parametrize("sign", [1, -1], ids=["longer", "shorter"])
def test_d6_length_one_grid_step_fails(runner, tmp_path, model, sign):
    """D6 on L: one manufacturing-grid step (the smallest change a layout can
    make) is already past the setup's L tolerance, on each side."""
    dev, _ = widest(model)
    l = float(re.search(rf"^{dev}\s.*\bl=(\S+)", REF.read_text(), re.M).group(1))
    past = round(l + sign * GRID, 6)
    assert delta(l, past) > tolerance(model, "l")
    lay = change_device(REF, tmp_path / "l.spice", dev, "l", past)
    r, rpt = lvs(runner, tmp_path, lay)
    d = report_dict(rpt)
    assert r.returncode != 0 and d["verdict"] == "fail"
    assert d["match"] == "yes" and d["property_errors"] == "1"


def swap_ports(src, dst, a, b):
    lines = src.read_text().splitlines()
    for i, l in enumerate(lines):
        if re.match(rf"^\.subckt\s+{CELL}\s", l, re.I):
            words = l.split()
            ia, ib = words.index(a), words.index(b)
            words[ia], words[ib] = words[ib], words[ia]
            lines[i] = " ".join(words)
            break
    else:
        raise AssertionError("no .subckt line")
    dst.write_text("\n".join(lines) + "\n")
    return dst


@pytest.mark.parametrize("a,b", [("A_T", "A_F"), ("X_T", "X_F"), ("VGND", "VPWR")])
def test_d7_port_swap_fails(runner, tmp_path, a, b):
    """D7: two ports swapped in the subcircuit line. netgen matches pins by
    name and says the circuits match; the gate's port-order term fails."""
    lay = swap_ports(REF, tmp_path / "swap.spice", a, b)
    r, rpt = lvs(runner, tmp_path, lay)
    d = report_dict(rpt)
    assert r.returncode != 0 and d["verdict"] == "fail"
    assert d["match"] == "yes" and d["property_errors"] == "0"
    assert d["port_order"] == "differs"


def test_swap_in_reference_fails_too(runner, tmp_path):
    lay = tmp_path / "layout.spice"
    lay.write_text(REF.read_text())
    ref = swap_ports(REF, tmp_path / "ref.spice", "B_T", "CLK")
    r, rpt = lvs(runner, tmp_path, lay, ref=ref)
    assert r.returncode != 0 and report_dict(rpt)["port_order"] == "differs"


def test_topology_change_fails(runner, tmp_path):
    # a gate moved to another net: netgen itself reports the mismatch
    lines = REF.read_text().splitlines()
    lines = [re.sub(r"^(XN5 NT) VPWR ", r"\1 CLK ", l) for l in lines]
    lay = tmp_path / "topo.spice"
    lay.write_text("\n".join(lines) + "\n")
    assert lay.read_text() != REF.read_text()
    r, rpt = lvs(runner, tmp_path, lay)
    d = report_dict(rpt)
    assert r.returncode != 0 and d["verdict"] == "fail" and d["match"] == "no"


@pytest.mark.parametrize("which", ["layout", "reference"])
def test_missing_file_fails(runner, tmp_path, which):
    lay = tmp_path / "layout.spice"
    lay.write_text(REF.read_text())
    missing = tmp_path / "nothere.spice"
    if which == "layout":
        r, rpt = lvs(runner, tmp_path, missing)
    else:
        r, rpt = lvs(runner, tmp_path, lay, ref=missing)
    d = report_dict(rpt)
    assert r.returncode != 0 and d["verdict"] == "fail"
    assert "missing" in d["reason"]


def test_cdl_name_fails(runner, tmp_path):
    lay = tmp_path / "layout.cdl"
    lay.write_text(REF.read_text())
    r, rpt = lvs(runner, tmp_path, lay)
    assert r.returncode != 0 and report_dict(rpt)["verdict"] == "fail"


def test_no_subckt_line_fails(runner, tmp_path):
    lay = tmp_path / "layout.spice"
    lay.write_text(REF.read_text().replace(f".subckt {CELL}", ".subckt other_cell"))
    r, rpt = lvs(runner, tmp_path, lay)
    assert r.returncode != 0 and report_dict(rpt)["verdict"] == "fail"


@pytest.fixture(scope="module")
def netgen_output(runner, tmp_path_factory):
    """A real netgen output of a passing comparison (console and log)."""
    d = tmp_path_factory.mktemp("lvs_out")
    lay = d / "layout.spice"
    lay.write_text(REF.read_text())
    r, rpt = lvs(runner, d, lay, name="good")
    assert r.returncode == 0, rpt.read_text()
    work = d / "good.netgen"
    text = (work / "netgen.stdout").read_text() + "\n" + (work / "comp.out").read_text()
    return lay, text


def test_judge_real_output_passes(runner, tmp_path, netgen_output):
    lay, text = netgen_output
    r, d = judge(runner, tmp_path, lay, text)
    assert r.returncode == 0 and d["verdict"] == "pass"


@pytest.mark.parametrize("garble", ["truncated", "unknown_result", "empty", "other_cell", "property_line"])
def test_garbled_netgen_output_fails(runner, tmp_path, netgen_output, garble):
    lay, text = netgen_output
    if garble == "truncated":
        text = text[: text.index("Final result")]
    elif garble == "unknown_result":
        text = text.replace("Circuits match uniquely.", "Circuits frobnicate.")
    elif garble == "empty":
        text = ""
    elif garble == "other_cell":
        text = text.replace(f"Circuit: '{CELL}'", "Circuit: 'other'")
    elif garble == "property_line":
        text += "\nsky130_fd_pr__nfet_01v8:1 vs. sky130_fd_pr__nfet_01v8:XN5:\n w circuit1: 0.36   circuit2: 0.37   (delta=2.7%, cutoff=1%)\n"
    r, d = judge(runner, tmp_path, lay, text)
    assert r.returncode != 0 and d["verdict"] == "fail", garble


# --- the gate on the real cells: reports left by `make check` ---------------
REAL = ["dpl_nand2_1", "dpl_tap_1", "dpl_fill_1"]


@pytest.mark.parametrize("cn", REAL)
def test_g3_real_cell_report(cn):
    rpt = BUILD / "reports" / "G3" / f"{cn}.rpt"
    assert rpt.is_file(), f"missing report {rpt} (make check runs G3 on {cn})"
    d = report_dict(rpt)
    for k in ("match", "property_errors", "port_order"):
        assert k in d, f"{rpt}: no {k} line"
    assert d["verdict"] == "pass", rpt.read_text()
    # a cell whose reference holds no element (the fill) is compared by its
    # port list only (match 'empty'); every other cell by netgen (match 'yes')
    ref = ROOT / "cells" / cn.rsplit("_", 1)[0] / f"{cn}.ref.spice"
    want = "yes" if ref_elements(ref, cn) else "empty"
    assert d["match"] == want and d["property_errors"] == "0" and d["port_order"] == "same"
    # every section netgen prints on a completed comparison was read; the
    # project's setup ran and netgen merged no device
    n = len(SECTIONS) if want == "yes" else len(SECTIONS) - 2
    assert d["sections"] == f"{n} of {n}" and d["section_missing"] == "none", rpt.read_text()
    assert d["merged_devices"] == "0" and d["setup_errors"] == "0", rpt.read_text()
    assert d["netgen_setup"] == str(ROOT / "scripts" / "netgen_setup.tcl")


def ref_elements(path, cn):
    """Element lines inside '.subckt CN' of a SPICE file."""
    n, inside = 0, False
    for l in Path(path).read_text().splitlines():
        w = l.split()
        if not w or w[0].startswith(("*", "+")):
            continue
        if w[0].lower() == ".subckt":
            inside = len(w) > 1 and w[1] == cn
        elif w[0].lower().startswith(".ends"):
            inside = False
        elif inside and not w[0].startswith("."):
            n += 1
    return n


# --- cells without devices (tests/cases/lvs/) ---------------------------------
CASES = ROOT / "tests" / "cases" / "lvs"


def test_no_device_cell_compares_ports(runner, tmp_path):
    """netgen compares no cell without elements; with none on either side the
    gate compares the port lists (match 'empty')."""
    lay = tmp_path / "layout.spice"
    lay.write_text((CASES / "nodev.spice").read_text())
    r, rpt = lvs(runner, tmp_path, lay, ref=CASES / "nodev.spice", cell="nodev")
    d = report_dict(rpt)
    assert r.returncode == 0 and d["verdict"] == "pass" and d["match"] == "empty"


def test_no_device_cell_port_swap_fails(runner, tmp_path):
    lay = tmp_path / "nodev.spice"
    lay.write_text((CASES / "nodev.spice").read_text().replace("VGND VNB VPB VPWR", "VGND VNB VPWR VPB"))
    r, rpt = lvs(runner, tmp_path, lay, ref=CASES / "nodev.spice", cell="nodev")
    d = report_dict(rpt)
    assert r.returncode != 0 and d["port_order"] == "differs"


@pytest.mark.parametrize("lay,ref", [("nodev_short", "nodev"), ("nodev", "nodev_short")])
def test_short_in_no_device_cell_fails(runner, tmp_path, lay, ref):
    r, rpt = lvs(runner, tmp_path, CASES / f"{lay}.spice", ref=CASES / f"{ref}.spice", cell="nodev")
    d = report_dict(rpt)
    assert r.returncode != 0 and d["verdict"] == "fail" and d["match"] == "no"


def test_ties_match(runner, tmp_path):
    lay = tmp_path / "layout.spice"
    lay.write_text((CASES / "ties.spice").read_text())
    r, rpt = lvs(runner, tmp_path, lay, ref=CASES / "ties.spice", cell="ties")
    d = report_dict(rpt)
    assert r.returncode == 0 and d["match"] == "yes"


@pytest.mark.parametrize("lay,ref", [("ties_one_missing", "ties"), ("ties", "ties_one_missing")])
def test_missing_tie_fails(runner, tmp_path, lay, ref):
    r, rpt = lvs(runner, tmp_path, CASES / f"{lay}.spice", ref=CASES / f"{ref}.spice", cell="ties")
    d = report_dict(rpt)
    assert r.returncode != 0 and d["verdict"] == "fail" and d["match"] == "no"


# --- parallel devices compared one by one (issue 5, item 5) --------------------
PAIR = CASES / "pair.spice"
PAIR_CASES = {
    # case: (device, model, kind) -- kind: the W is one grid step past the
    # tolerance ("past", must fail) or the last grid value within it ("inside")
    "pair_nfet_past_above": ("XA", NFET, "past"),
    "pair_nfet_inside_above": ("XA", NFET, "inside"),
    "pair_nfet_past_below": ("XA", NFET, "past"),
    "pair_nfet_inside_below": ("XA", NFET, "inside"),
    "pair_pfet_past_above": ("XC", PFET, "past"),
    "pair_pfet_past_below": ("XC", PFET, "past"),
}


def spice_w(path, dev):
    m = re.search(rf"^{dev}\s.*\bw=(\S+)", Path(path).read_text(), re.M)
    assert m, f"{path}: no device {dev} with a W"
    return float(m.group(1))


def twin_first(src, dst, dev):
    """Write SRC with the changed device DEV moved after its parallel twin
    (the other order of the pair)."""
    lines = Path(src).read_text().splitlines()
    i = next(k for k, l in enumerate(lines) if l.startswith(dev + " "))
    nodes = lines[i].split()[1:6]
    j = next(k for k, l in enumerate(lines) if k != i and l.split()[1:6] == nodes)
    lines[i], lines[j] = lines[j], lines[i]
    dst.write_text("\n".join(lines) + "\n")
    return dst


@pytest.mark.parametrize("case", sorted(PAIR_CASES))
def test_pair_case_sits_at_the_tolerance(case):
    """Each committed pair case is where its name says: one grid step past
    the kit setup's W tolerance, or the last grid value within it, for the
    device's model; the twin keeps the reference W; and the summed W of the
    pair is within the tolerance (what the kit's setup alone compares)."""
    dev, model, kind = PAIR_CASES[case]
    tol = tolerance(model, "w")
    w_ref, w = spice_w(PAIR, dev), spice_w(CASES / f"{case}.spice", dev)
    side = "above" if w > w_ref else "below"
    inside, past = edge_widths(w_ref, tol)[side]
    assert w == (past if kind == "past" else inside), (case, w, inside, past)
    assert delta(2 * w_ref, w + w_ref) <= tol


@pytest.mark.parametrize("order", ["changed_first", "changed_second"])
@pytest.mark.parametrize("case", sorted(PAIR_CASES))
def test_one_device_of_a_parallel_pair(runner, tmp_path, case, order):
    """One of two parallel devices just past the tolerance fails G3 with one
    property error; just inside it passes; with the changed device written
    before or after its twin."""
    dev, model, kind = PAIR_CASES[case]
    lay = CASES / f"{case}.spice"
    if order == "changed_second":
        lay = twin_first(lay, tmp_path / "layout.spice", dev)
    r, rpt = lvs(runner, tmp_path, lay, ref=PAIR, cell="pair")
    d = report_dict(rpt)
    assert d["match"] == "yes" and d["port_order"] == "same" and d["merged_devices"] == "0", rpt.read_text()
    assert d["sections"] == f"{len(SECTIONS)} of {len(SECTIONS)}", rpt.read_text()
    if kind == "past":
        assert r.returncode != 0 and d["verdict"] == "fail", rpt.read_text()
        assert d["property_errors"] == "1", rpt.read_text()
    else:
        assert r.returncode == 0 and d["verdict"] == "pass", rpt.read_text()
        assert d["property_errors"] == "0"


def test_pair_changed_in_opposite_directions_fails(runner, tmp_path):
    """Both devices of the pair off, one up and one down: the summed W equals
    the reference's, and each device is past the tolerance."""
    lay = CASES / "pair_nfet_opposite.spice"
    assert spice_w(lay, "XA") + spice_w(lay, "XB") == pytest.approx(2 * spice_w(PAIR, "XA"))
    r, rpt = lvs(runner, tmp_path, lay, ref=PAIR, cell="pair")
    d = report_dict(rpt)
    assert r.returncode != 0 and d["verdict"] == "fail" and d["property_errors"] == "2", rpt.read_text()


@pytest.mark.parametrize("dev", ["XNFT", "XNFF"])
@pytest.mark.parametrize("side", ["above", "below"])
def test_nand2_foot_half_at_tolerance(runner, tmp_path, dev, side):
    """The foot halves of dpl_nand2_1 (XNFT, XNFF: parallel in the reference
    schematic): one grid step past the tolerance fails, the last grid value
    within it passes, on each side and for each half."""
    w = spice_w(REF, dev)
    inside, past = edge_widths(w, tolerance(NFET, "w"))[side]
    lay = change_device(REF, tmp_path / "inside.spice", dev, "w", inside)
    r, rpt = lvs(runner, tmp_path, lay, name="inside")
    d = report_dict(rpt)
    assert r.returncode == 0 and d["verdict"] == "pass", rpt.read_text()
    lay = change_device(REF, tmp_path / "past.spice", dev, "w", past)
    r, rpt = lvs(runner, tmp_path, lay, name="past")
    d = report_dict(rpt)
    assert r.returncode != 0 and d["verdict"] == "fail" and d["property_errors"] == "1", rpt.read_text()


def netgen_kit_alone(tmp_path, lay, ref, cell):
    """netgen with the kit's setup alone (parallel merging on); its console
    and comparison output."""
    log = tmp_path / "kit.out"
    r = subprocess.run(["netgen", "-batch", "lvs", f"{lay} {cell}", f"{ref} {cell}", str(SETUP), str(log)],
                       capture_output=True, text=True, stdin=subprocess.DEVNULL, cwd=tmp_path)
    assert log.is_file(), r.stdout + r.stderr
    return r.stdout + r.stderr + "\n" + log.read_text()


def test_kit_setup_alone_merges_the_pair(tmp_path):
    """Why G3 has its own setup: with the kit's setup alone netgen merges the
    parallel pair, compares the summed W and finds no property error in the
    case one grid step past the tolerance."""
    text = netgen_kit_alone(tmp_path, CASES / "pair_nfet_past_above.spice", PAIR, "pair")
    assert re.search(r"^Final result:\s*Circuits match uniquely\.", text, re.M), text[-2000:]
    assert "Property errors were found" not in text and "(2->1)" in text


def test_kit_setup_alone_fails_the_gate(runner, tmp_path):
    """The judge rejects an output of the kit's setup alone: no line of the
    project's setup, and merged devices in the summary."""
    text = netgen_kit_alone(tmp_path, CASES / "pair_nfet_past_above.spice", PAIR, "pair")
    r, d = judge(runner, tmp_path, CASES / "pair_nfet_past_above.spice", text, ref=PAIR, cell="pair")
    assert r.returncode != 0 and d["verdict"] == "fail"
    assert int(d["merged_devices"]) > 0 and d["section_setup"] == "missing"


def test_setup_names_the_devices(runner, tmp_path):
    """The report names the setup used and the classes whose merging is off
    (the specification's template devices, on both circuits)."""
    lay = tmp_path / "layout.spice"
    lay.write_text(REF.read_text())
    r, rpt = lvs(runner, tmp_path, lay)
    d = report_dict(rpt)
    assert r.returncode == 0 and d["verdict"] == "pass", rpt.read_text()
    assert d["netgen_setup"] == str(ROOT / "scripts" / "netgen_setup.tcl")
    assert d["kit_setup"] == str(SETUP)
    assert set(d["parallel_merging_off"].split()) == {f"{m}:circuit{c}" for m in (NFET, PFET) for c in (1, 2)}
    run_setup = (tmp_path / "case.netgen" / "setup.tcl").read_text()
    assert str(SETUP) in run_setup and "netgen_setup.tcl" in run_setup


# --- the sections of netgen's output (issue 5, item 6) ---------------------------
SECTIONS = ["setup", "contents", "summary", "properties", "pins", "classes", "final"]
# the lines that make each section, removed one section at a time
SECTION_LINES = {
    "setup": [r"^Reading setup file ", r"^axle netgen setup: done"],
    "contents": [r"^Contents of circuit [12]:"],
    "summary": [r"^Subcircuit summary:"],
    "properties": [r"^Netlists match"],
    "pins": [r"^Subcircuit pins:"],
    "classes": [r"^Device classes {cell} and {cell} are equivalent"],
    "final": [r"^Final result:"],
}


def drop_lines(text, section, cell, which=None):
    pats = SECTION_LINES[section] if which is None else [SECTION_LINES[section][which]]
    pats = [re.compile(p.format(cell=re.escape(cell))) for p in pats]
    out = [l for l in text.splitlines() if not any(p.search(l) for p in pats)]
    assert len(out) < len(text.splitlines()), f"no line of section {section} in the output"
    return "\n".join(out) + "\n"


def judge(runner, tmp_path, lay, text, ref=REF, cell=CELL):
    tf = tmp_path / "out.txt"
    tf.write_text(text)
    rpt = tmp_path / "judge.rpt"
    r = subprocess.run(["tclsh", str(runner), str(ROOT / "tcl"), "judge", str(lay), str(ref),
                        cell, str(tf), str(rpt)], capture_output=True, text=True)
    return r, report_dict(rpt)


def real_output(runner, d, lay, ref, cell, name):
    r, rpt = lvs(runner, d, lay, ref=ref, cell=cell, name=name)
    work = d / f"{name}.netgen"
    text = (work / "netgen.stdout").read_text() + "\n" + (work / "comp.out").read_text()
    return r, report_dict(rpt), text


def test_real_output_has_every_section(runner, tmp_path, netgen_output):
    lay, text = netgen_output
    r, d = judge(runner, tmp_path, lay, text)
    assert r.returncode == 0 and d["sections"] == f"{len(SECTIONS)} of {len(SECTIONS)}"
    assert d["section_missing"] == "none"
    assert all(d[f"section_{s}"] == "found" for s in SECTIONS)


@pytest.mark.parametrize("section,which", [(s, k) for s in SECTIONS for k in range(len(SECTION_LINES[s]))])
def test_section_removed_fails(runner, tmp_path, netgen_output, section, which):
    """One section taken out of a real passing output (the rest intact)."""
    lay, text = netgen_output
    r, d = judge(runner, tmp_path, lay, drop_lines(text, section, CELL, which))
    assert r.returncode != 0 and d["verdict"] == "fail", section
    assert d["section_missing"] == section and d[f"section_{section}"] == "missing"
    # the property result is the last line of the summary: without the
    # summary it is not read either
    gone = 2 if section == "summary" else 1
    assert d["sections"] == f"{len(SECTIONS) - gone} of {len(SECTIONS)}"


def test_width_error_without_its_property_section_fails(runner, tmp_path):
    """A real output with a W error (one of the parallel pair), its property
    section taken out: the lines that report the error and the result line
    of the property comparison."""
    lay = CASES / "pair_nfet_past_above.spice"
    r, d, text = real_output(runner, tmp_path, lay, PAIR, "pair", "past")
    assert d["verdict"] == "fail" and d["property_errors"] == "1"
    keep = [l for l in text.splitlines()
            if not re.search(r"property errors|Property errors|^Netlists match|circuit1:|\bvs\. |^ pair$", l)]
    r, d = judge(runner, tmp_path, lay, "\n".join(keep) + "\n", ref=PAIR, cell="pair")
    assert r.returncode != 0 and d["verdict"] == "fail"
    assert d["section_properties"] == "missing"


def test_merged_devices_in_the_summary_fail(runner, tmp_path, netgen_output):
    lay, text = netgen_output
    bad = re.sub(r"^(sky130_fd_pr__nfet_01v8) \((\d+)\)(\s*\|\S+) \((\d+)\)",
                 lambda m: f"{m.group(1)} ({m.group(2)}->{int(m.group(2)) - 1}){m.group(3)} ({m.group(4)}->{int(m.group(4)) - 1})",
                 text, flags=re.M)
    assert bad != text
    r, d = judge(runner, tmp_path, lay, bad)
    assert r.returncode != 0 and d["verdict"] == "fail" and d["merged_devices"] == "2"


def test_setup_error_line_fails(runner, tmp_path, netgen_output):
    lay, text = netgen_output
    bad = text.replace("axle netgen setup: done",
                       "Error setup.tcl:4 (ignoring), invalid command name \"frobnicate\"\naxle netgen setup: done")
    r, d = judge(runner, tmp_path, lay, bad)
    assert r.returncode != 0 and d["verdict"] == "fail" and d["setup_errors"] == "1"


@pytest.fixture(scope="module")
def nodev_output(runner, tmp_path_factory):
    """A real netgen output for a cell with no devices (as dpl_fill_1)."""
    d = tmp_path_factory.mktemp("lvs_nodev")
    lay = d / "layout.spice"
    lay.write_text((CASES / "nodev.spice").read_text())
    r, rep, text = real_output(runner, d, lay, CASES / "nodev.spice", "nodev", "nodev")
    assert r.returncode == 0, rep
    return lay, text, rep


EMPTY_SECTIONS = [s for s in SECTIONS if s not in ("summary", "properties")]


def test_no_device_cell_sections(nodev_output):
    """netgen prints no summary and no property comparison for a cell with
    no elements: those are not expected, the other five are required."""
    lay, text, d = nodev_output
    assert d["verdict"] == "pass" and d["match"] == "empty"
    assert d["sections"] == f"{len(EMPTY_SECTIONS)} of {len(EMPTY_SECTIONS)}" and d["section_missing"] == "none"
    assert d["section_summary"].startswith("not expected") and d["section_properties"].startswith("not expected")


@pytest.mark.parametrize("section,which", [(s, k) for s in EMPTY_SECTIONS for k in range(len(SECTION_LINES[s]))])
def test_no_device_cell_section_removed_fails(runner, tmp_path, nodev_output, section, which):
    lay, text, _ = nodev_output
    r, d = judge(runner, tmp_path, lay, drop_lines(text, section, "nodev", which),
                 ref=CASES / "nodev.spice", cell="nodev")
    assert r.returncode != 0 and d["verdict"] == "fail", section
    assert d[f"section_{section}"] == "missing"
    if section == "final":
        # without the final result the cell is not known to be empty: the
        # summary is required again (and missing)
        assert d["match"] == "unknown" and d["section_missing"] == "summary"
    else:
        assert d["section_missing"] == section


def test_no_device_output_for_a_cell_with_devices_fails(runner, tmp_path, nodev_output):
    """The empty cell's output (five sections) judged for a cell whose
    netlists hold devices: netgen's 'not checked' is no match."""
    _, text, _ = nodev_output
    lay = tmp_path / "layout.spice"
    lay.write_text(REF.read_text())
    r, d = judge(runner, tmp_path, lay, text.replace("nodev", CELL))
    assert r.returncode != 0 and d["verdict"] == "fail" and d["match"] == "no"


# --- the setup cannot be read ----------------------------------------------------

def test_kit_setup_with_an_error_fails(runner, tmp_path):
    """A kit setup that stops on an error (a copy of the kit's setup with
    an unknown command at its end, in a run-time kit folder): netgen goes on
    without the rest of the setup; G3 fails on the setup."""
    kit = tmp_path / "pdk" / "sky130A" / "libs.tech" / "netgen"
    kit.mkdir(parents=True)
    (kit / "sky130A_setup.tcl").write_text(SETUP.read_text() + "\nfrobnicate_the_setup\n")
    lay = tmp_path / "layout.spice"
    lay.write_text(REF.read_text())
    r, rpt = lvs(runner, tmp_path, lay, env=dict(os.environ, PDK_ROOT=str(tmp_path / "pdk"), AXLE_PDK="sky130A"))
    d = report_dict(rpt)
    assert r.returncode != 0 and d["verdict"] == "fail", rpt.read_text()
    assert int(d["setup_errors"]) >= 1 and d["section_setup"] == "missing"


def test_missing_project_setup_fails(runner, tmp_path):
    """The package without scripts/netgen_setup.tcl beside it."""
    root = tmp_path / "root"
    shutil.copytree(ROOT / "tcl", root / "tcl")
    shutil.copytree(ROOT / "docs" / "spec", root / "docs" / "spec")
    lay = tmp_path / "layout.spice"
    lay.write_text(REF.read_text())
    r, rpt = lvs(runner, tmp_path, lay, tcl=root / "tcl")
    d = report_dict(rpt)
    assert r.returncode != 0 and d["verdict"] == "fail"
    assert "missing project netgen setup" in d["reason"] and d["sections"] == "unknown"


# --- the old report goes first (issue 5, item 4) -----------------------------------



@pytest.mark.parametrize("how", ["nokit", "no_pdk_root", "missing_layout", "missing_reference"])
def test_stale_report_gone_after_a_run_that_cannot_start(runner, tmp_path, how):
    lay = tmp_path / "layout.spice"
    lay.write_text(REF.read_text())
    env, ref = None, REF
    if how == "nokit":
        env = dict(os.environ, AXLE_PDK="nokit")
    elif how == "no_pdk_root":
        env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    elif how == "missing_layout":
        lay = tmp_path / "nothere.spice"
    else:
        ref = tmp_path / "nothere.spice"
    work = stale(tmp_path / "case.rpt")
    r, rpt = lvs(runner, tmp_path, lay, ref=ref, env=env)
    assert r.returncode != 0
    d = report_dict(rpt)
    assert d["verdict"] == "fail" and d["match"] == "unknown" and d["sections"] == "unknown", rpt.read_text()
    assert not work.exists(), "the netgen folder of the earlier run is still there"
    want = {"nokit": "nokit", "no_pdk_root": "PDK_ROOT", "missing_layout": "missing layout",
            "missing_reference": "missing reference"}[how]
    assert want in d["reason"], d["reason"]
