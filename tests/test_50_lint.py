"""Level 50: axle::lint, the netlist critique of the specification, section 9
(gate G13 of section 11).

Each test runs the real `axle::lint` in tclsh (and three through bin/axle in
magic) on the hand-written netlists and capacitance files of
tests/cases/lint/, or on copies of them changed by the test in tmp_path.
Limits come from docs/spec/spec.json at run time. The last tests read the
reports `make check` leaves in $AXLE_BUILD/reports/G13/ (default
build/reports) for the real cells.
"""
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "lint"
SPEC = json.loads((ROOT / "docs" / "spec" / "spec.json").read_text())
DEV = SPEC["template"]["devices"]
LIMIT = SPEC["lint"]["charge_share_max"]
GRID = SPEC["template"]["grid_um"]

RUNNER = r"""
lappend auto_path [lindex $argv 0]
package require axle
if {[catch {axle::lint {*}[lrange $argv 1 end]} e]} {
    puts stderr $e
    exit 1
}
puts $e
"""

LINE_RE = re.compile(
    r"^(error|info) (device-size|single-connection|gate-only|node-match|"
    r"no-precharge|charge-share) (\S+): (.+\.)$")


@pytest.fixture(scope="module")
def runner(tmp_path_factory):
    p = tmp_path_factory.mktemp("lint_runner") / "run.tcl"
    p.write_text(RUNNER)
    return p


def tcl(runner, *args, env=None):
    e = dict(os.environ)
    if env:
        e.update(env)
    return subprocess.run(["tclsh", str(runner), str(ROOT / "tcl"),
                           *[str(a) for a in args]],
                          capture_output=True, text=True, env=e)


def lint(runner, tmp_path, cn, cdl, pex, report=None):
    report = report or tmp_path / f"{cn}.rpt"
    r = tcl(runner, cn, "-cdl", cdl, "-pex", pex, "-report", report)
    return r, report


HEAD_KEYS = ["cell", "cdl", "pex", "rules_run", "charge_share_max", "devices"]
RULES_RUN = "device-size single-connection gate-only node-match no-precharge charge-share"


def report_head(path):
    """The `key: value` lines of a report before its findings (to `reason:`)."""
    lines = Path(path).read_text().splitlines()
    i = next(i for i, l in enumerate(lines) if l.startswith("reason: "))
    return dict(l.split(": ", 1) for l in lines[:i + 1]), lines[i + 1:]


def assert_cannot_run(rpt, why):
    """A check that could not run: the report fails, its counts unknown, its
    reason the one-line error."""
    t = Path(rpt).read_text()
    assert t.startswith("verdict: fail\nfindings: unknown\nerrors: unknown\n"), t
    assert why in report_head(rpt)[0]["reason"], t


def parse_report(path):
    """verdict, list of (severity, rule, subject, sentence); checks the form:
    verdict, findings, errors, the head fields, reason, then the findings."""
    lines = Path(path).read_text().splitlines()
    assert len(lines) >= 3, lines
    m = re.fullmatch(r"verdict: (pass|fail)", lines[0])
    assert m, lines[0]
    n = re.fullmatch(r"findings: (\d+)", lines[1])
    assert n, lines[1]
    e = re.fullmatch(r"errors: (\d+)", lines[2])
    assert e, lines[2]
    head, body = report_head(path)
    assert [k for k in head if k not in ("verdict", "findings", "errors", "reason")] == HEAD_KEYS, head
    assert head["rules_run"] == RULES_RUN
    assert float(head["charge_share_max"]) == SPEC["lint"]["charge_share_max"]
    assert len(body) == int(n.group(1)), lines
    found = []
    for l in body:
        fm = LINE_RE.match(l)
        assert fm, l
        found.append(fm.groups())
    errors = [f for f in found if f[0] == "error"]
    assert len(errors) == int(e.group(1)), lines
    assert (head["reason"] == "ok") == (not errors), head
    assert (m.group(1) == "fail") == bool(errors), lines
    return m.group(1), found


def errors_of(found):
    return sorted((f[1], f[2]) for f in found if f[0] == "error")


def fill(src, dst, values):
    """Replace @KEY@ on the netlist lines (comment lines are kept as written)."""
    out = []
    for l in Path(src).read_text().splitlines(keepends=True):
        if not l.startswith("*"):
            for k, v in values.items():
                l = l.replace(f"@{k}@", v)
            assert "@" not in l, l
        out.append(l)
    Path(dst).write_text("".join(out))
    return dst


def caps_of(pex):
    """Sum of C lines per node (fF), written independently of the Tcl code."""
    tot = {}
    scale = {"f": 1.0, "p": 1e3, "a": 1e-3}
    for l in Path(pex).read_text().splitlines():
        l = l.split("$")[0].split()
        if len(l) == 4 and l[0][0] in "Cc":
            m = re.fullmatch(r"([0-9.eE+-]+)([fpa]?)F?", l[3])
            v = float(m.group(1)) * (scale[m.group(2)] if m.group(2) else 1e15)
            for n in set(l[1:3]):
                tot[n] = tot.get(n, 0.0) + v
    return tot


NAND = CASES / "dpl_nand2_1.cdl"
NAND_PEX = CASES / "dpl_nand2_1.pex.spice"


def without(src, dst, prefixes):
    keep = [l for l in Path(src).read_text().splitlines(keepends=True)
            if not any(l.startswith(p) for p in prefixes)]
    Path(dst).write_text("".join(keep))
    return dst


# --- the clean cell -----------------------------------------------------------

def test_clean_nand2_passes(runner, tmp_path):
    r, rpt = lint(runner, tmp_path, "dpl_nand2_1", NAND, NAND_PEX)
    assert r.returncode == 0, r.stderr
    assert r.stdout.strip() == str(rpt)
    verdict, found = parse_report(rpt)
    assert verdict == "pass"
    # one line per dynamic node (QF, QT): the SABL DPDN with its always-on
    # device leaves no floating island, ratio 0 on both rails
    assert [(f[0], f[1], f[2]) for f in found] == [
        ("info", "charge-share", "QF"), ("info", "charge-share", "QT")]
    for f in found:
        assert f[3].startswith(f"worst ratio 0.0000 <= {LIMIT} "), f


def test_generator_cdl_passes(runner, tmp_path):
    """The netlist the generator writes now (axle::cdl) passes with the case
    capacitances: G13 on the live device table of dpl_nand2."""
    cdl = tmp_path / "dpl_nand2_1.cdl"
    script = tmp_path / "gen.tcl"
    script.write_text(
        "lappend auto_path [lindex $argv 0]\npackage require axle\n"
        "set fh [open [lindex $argv 1] w]\n"
        "puts -nonewline $fh [axle::cdl dpl_nand2 1]\nclose $fh\n")
    g = subprocess.run(["tclsh", str(script), str(ROOT / "tcl"), str(cdl)],
                       capture_output=True, text=True)
    assert g.returncode == 0, g.stderr
    r, rpt = lint(runner, tmp_path, "dpl_nand2_1", cdl, NAND_PEX)
    assert r.returncode == 0, r.stderr
    assert parse_report(rpt)[0] == "pass"


@pytest.mark.parametrize("cell", ["dpl_tap", "dpl_fill"])
def test_cell_without_devices_passes(runner, tmp_path, cell):
    """Tap and fill: the generator's netlist has no devices; no findings."""
    cn = f"{cell}_1"
    cdl = tmp_path / f"{cn}.cdl"
    script = tmp_path / "gen.tcl"
    script.write_text(
        "lappend auto_path [lindex $argv 0]\npackage require axle\n"
        "set fh [open [lindex $argv 1] w]\n"
        f"puts -nonewline $fh [axle::cdl {cell} 1]\nclose $fh\n")
    g = subprocess.run(["tclsh", str(script), str(ROOT / "tcl"), str(cdl)],
                       capture_output=True, text=True)
    assert g.returncode == 0, g.stderr
    pex = tmp_path / f"{cn}.pex.spice"
    pex.write_text(f".subckt {cn} VGND VNB VPB VPWR\nC0 VPWR VGND 0.5f\n.ends\n")
    r, rpt = lint(runner, tmp_path, cn, cdl, pex)
    assert r.returncode == 0, r.stderr
    verdict, found = parse_report(rpt)
    assert verdict == "pass" and found == []
    assert report_head(rpt)[0]["devices"] == "0"


# --- F2: one rail's precharge pfet removed ------------------------------------

@pytest.mark.parametrize("dev,node", [("XP1", "QT"), ("XP2", "QF")])
def test_f2_no_precharge(runner, tmp_path, dev, node):
    cdl = without(NAND, tmp_path / "dpl_nand2_1.cdl", [dev + " "])
    r, rpt = lint(runner, tmp_path, "dpl_nand2_1", cdl, NAND_PEX)
    assert r.returncode == 1
    assert r.stderr == (f"axle: lint dpl_nand2_1: verdict fail, 1 error finding "
                        f"(first: no-precharge {node}), report {rpt}\n")
    verdict, found = parse_report(rpt)
    assert verdict == "fail"
    # only the rail that lost its pfet; the other rail still passes
    assert errors_of(found) == [("no-precharge", node)]


# --- connectivity rules -------------------------------------------------------

def test_gate_only(runner, tmp_path):
    r, rpt = lint(runner, tmp_path, "gate_only_1",
                  CASES / "gate_only_1.cdl", CASES / "gate_only_1.pex.spice")
    assert r.returncode == 1
    assert r.stderr == ("axle: lint gate_only_1: verdict fail, 1 error finding "
                        f"(first: gate-only N9), report {rpt}\n")
    verdict, found = parse_report(rpt)
    assert found == [("error", "gate-only", "N9",
                      "node N9 is not a port and connects only to the gates of "
                      "XN2, XP2, so nothing drives it (RUBICC Funny-Node "
                      "Gate-Only, Appendix E.5).")]


def test_single_connection(runner, tmp_path):
    r, rpt = lint(runner, tmp_path, "single_connection_1",
                  CASES / "single_connection_1.cdl",
                  CASES / "single_connection_1.pex.spice")
    assert r.returncode == 1
    assert r.stderr == ("axle: lint single_connection_1: verdict fail, 2 error "
                        f"findings (first: single-connection XN3), report {rpt}\n")
    verdict, found = parse_report(rpt)
    # XN5/XN6 share N6: not flagged
    assert errors_of(found) == [("single-connection", "XN3"),
                                ("single-connection", "XN4")]
    text = {f[2]: f[3] for f in found}
    assert text["XN3"].startswith("its source/drain node N7 connects to no other")
    assert text["XN4"].startswith("its source/drain node N8 connects to no other")


def _fmt(x):
    return f"{x:.3f}".rstrip("0").rstrip(".")


def test_device_size(runner, tmp_path):
    nw, pw, l = DEV["nfet_w_min_um"], DEV["pfet_w_min_um"], DEV["l_um"]
    assert nw < pw  # XP3 (pfet at the nfet floor) relies on it
    vals = {"NF": DEV["nfet"], "PF": DEV["pfet"], "L": _fmt(l),
            "NW": _fmt(nw), "PW": _fmt(pw),
            "NW_UNDER": _fmt(nw - GRID), "PW_UNDER": _fmt(pw - GRID),
            "L_OVER": _fmt(l + GRID), "L_UNDER": _fmt(l - GRID),
            "W_MID": _fmt(round((nw + pw) / 2 / GRID) * GRID)}
    cdl = fill(CASES / "device_size_1.cdl.in", tmp_path / "device_size_1.cdl", vals)
    r, rpt = lint(runner, tmp_path, "device_size_1", cdl,
                  CASES / "device_size_1.pex.spice")
    assert r.returncode == 1
    verdict, found = parse_report(rpt)
    assert errors_of(found) == sorted(
        ("device-size", d) for d in ["XP2", "XN2", "XP3", "XN3", "XN4", "XN5"])
    text = {f[2]: f[3] for f in found}
    assert text["XN2"].startswith(
        f"nfet W = {nw - GRID:g} um is below the floor {nw:g} um")
    assert text["XP2"].startswith(
        f"pfet W = {pw - GRID:g} um is below the floor {pw:g} um")
    assert text["XN5"].startswith(
        f"model sky130_fd_pr__nfet_01v8_lvt is neither {DEV['nfet']} nor {DEV['pfet']}")
    assert "L = " in text["XN3"] and "L = " in text["XN4"]


# --- charge sharing -----------------------------------------------------------

CS_CDL = CASES / "charge_share_1.cdl"
CS_PEX = CASES / "charge_share_1.pex.spice.in"
CS_CD = 2.0  # fF: C0 + C1 + C2 of charge_share_1.pex.spice.in


def island_for(ratio):
    """C_shared (fF) giving ratio with C_D = CS_CD."""
    return CS_CD * ratio / (1.0 - ratio)


def cs_case(tmp_path, c1, c2, extra=""):
    pex = fill(CS_PEX, tmp_path / "charge_share_1.pex.spice",
               {"CN1": f"{c1:.6f}f", "CN2": f"{c2:.6f}f"})
    cdl = tmp_path / "charge_share_1.cdl"
    t = CS_CDL.read_text()
    if extra:
        t = t.replace(".ends charge_share_1", extra + "\n.ends charge_share_1")
    cdl.write_text(t)
    assert caps_of(pex)["D"] == pytest.approx(CS_CD)
    return cdl, pex


@pytest.mark.parametrize("side,delta", [("past", +0.001), ("under", -0.001)])
@pytest.mark.parametrize("order", ["N1 larger", "N2 larger"])
def test_charge_share_limit(runner, tmp_path, side, delta, order):
    big = island_for(LIMIT + delta)
    small = island_for(LIMIT / 2)
    c1, c2 = (big, small) if order == "N1 larger" else (small, big)
    cdl, pex = cs_case(tmp_path, c1, c2)
    r, rpt = lint(runner, tmp_path, "charge_share_1", cdl, pex)
    verdict, found = parse_report(rpt)
    [cs] = [f for f in found if f[1] == "charge-share"]
    assert cs[2] == "D"
    # the island N1 floats at A=1 B=0, N2 at A=0 B=1: the worst is the larger
    worst_vec, worst_node = (("A=1 B=0", "N1") if order == "N1 larger"
                             else ("A=0 B=1", "N2"))
    ratio = big / (CS_CD + big)
    assert abs(ratio - (LIMIT + delta)) < 1e-6
    if side == "past":
        assert r.returncode == 1
        assert cs[0] == "error"
        assert cs[3].startswith(
            f"worst ratio {ratio:.4f} > {LIMIT} at vector {worst_vec} with CLK high: "
            f"dynamic node D (2 fF) floats with the island {worst_node} ")
        assert errors_of(found) == [("charge-share", "D")]
    else:
        assert r.returncode == 0, r.stderr
        assert cs[0] == "info"
        assert cs[3].startswith(
            f"worst ratio {ratio:.4f} <= {LIMIT} at vector {worst_vec} with CLK high: "
            f"dynamic node D (2 fF) floats with the island {worst_node} ")
        assert verdict == "pass"


def test_charge_share_keeper_from_inverter(runner, tmp_path):
    """A keeper pfet gated by the output inverter (low in precharge, derived
    by the switch-level precharge state) holds D: ratio 0 in every vector."""
    big = island_for(LIMIT + 0.05)
    cdl, pex = cs_case(tmp_path, big, big,
                       "XPK D X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15")
    r, rpt = lint(runner, tmp_path, "charge_share_1", cdl, pex)
    assert r.returncode == 0, r.stderr
    verdict, found = parse_report(rpt)
    assert [(f[0], f[1], f[2]) for f in found] == [("info", "charge-share", "D")]
    assert found[0][3].startswith(f"worst ratio 0.0000 <= {LIMIT} ")


def test_charge_share_precharged_island_not_counted(runner, tmp_path):
    """N1 precharged by its own CLK-gated pfet sits at D's level: only the
    island N2 counts, so the worst vector moves to A=0 B=1."""
    big = island_for(LIMIT + 0.05)
    small = island_for(LIMIT / 2)
    cdl, pex = cs_case(tmp_path, big, small,
                       "XP5 N1 CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15")
    r, rpt = lint(runner, tmp_path, "charge_share_1", cdl, pex)
    assert r.returncode == 0, r.stderr
    verdict, found = parse_report(rpt)
    [cs] = found
    assert cs[:3] == ("info", "charge-share", "D")
    assert cs[3].startswith(f"worst ratio {small / (CS_CD + small):.4f} <= {LIMIT} "
                            "at vector A=0 B=1 ")


def test_charge_share_dpdn_without_always_on_device(runner, tmp_path):
    """dpl_nand2 without N5: the DPDN leaves NT (and NX) or NF floating.
    Islands read from the DPDN of cells/dpl_nand2/dpl_nand2.tcl:
    QT: A=0 -> {NT}, A=1 B=0 -> {NT, NX}, A=1 B=1 -> VGND; QF: A=1 B=1 -> {NF}."""
    cdl = without(NAND, tmp_path / "dpl_nand2_1.cdl", ["XN5 "])
    r, rpt = lint(runner, tmp_path, "dpl_nand2_1", cdl, NAND_PEX)
    assert r.returncode == 1
    c = caps_of(NAND_PEX)
    qt = (c["NT"] + c["NX"]) / (c["QT"] + c["NT"] + c["NX"])
    qf = c["NF"] / (c["QF"] + c["NF"])
    assert qt > LIMIT and qf > LIMIT and abs(qt - qf) > 0.05
    verdict, found = parse_report(rpt)
    assert errors_of(found) == [("charge-share", "QF"), ("charge-share", "QT")]
    text = {f[2]: f[3] for f in found}
    assert text["QT"].startswith(f"worst ratio {qt:.4f} > {LIMIT} at vector A=1 B=0 ")
    assert "island NT, NX " in text["QT"]
    assert text["QF"].startswith(f"worst ratio {qf:.4f} > {LIMIT} at vector A=1 B=1 ")
    assert "island NF " in text["QF"]


# --- node matching between CDL and extraction ---------------------------------

def test_node_missing_from_extraction(runner, tmp_path):
    pex = tmp_path / "x.pex.spice"
    lines = [l for l in NAND_PEX.read_text().splitlines(keepends=True)
             if " NX " not in l and not l.startswith("+")]
    # X16 lost its continuation: drop it as well (NT, NF keep other lines)
    lines = [l for l in lines if not l.startswith("X16 ")]
    pex.write_text("".join(lines))
    r, rpt = lint(runner, tmp_path, "dpl_nand2_1", NAND, pex)
    assert r.returncode == 1
    verdict, found = parse_report(rpt)
    assert errors_of(found) == [("node-match", "NX")]
    [f] = [f for f in found if f[1] == "node-match"]
    assert f[3] == (f"node NX of the CDL is not in the extraction {pex} (an "
                    "unlabelled node carries a name of Magic's own), so its "
                    "capacitance is unknown.")


def test_node_without_capacitance(runner, tmp_path):
    pex = tmp_path / "x.pex.spice"
    pex.write_text("".join(l for l in NAND_PEX.read_text().splitlines(keepends=True)
                           if not l.startswith("C5 ")))
    r, rpt = lint(runner, tmp_path, "dpl_nand2_1", NAND, pex)
    assert r.returncode == 1
    verdict, found = parse_report(rpt)
    assert errors_of(found) == [("node-match", "NX")]
    [f] = [f for f in found if f[1] == "node-match"]
    assert f[3] == (f"node NX of the CDL is named in the extraction {pex} but no "
                    "capacitance line names it, so its capacitance is unknown.")


# --- inputs that cannot be read: one-line error, no report ---------------------

def test_missing_cdl(runner, tmp_path):
    cdl = tmp_path / "nope.cdl"
    r, rpt = lint(runner, tmp_path, "dpl_nand2_1", cdl, NAND_PEX)
    assert r.returncode == 1
    assert r.stderr == f"axle: lint dpl_nand2_1: missing CDL file {cdl}\n"
    assert_cannot_run(rpt, "missing CDL file")


def test_missing_extraction(runner, tmp_path):
    pex = tmp_path / "nope.pex.spice"
    r, rpt = lint(runner, tmp_path, "dpl_nand2_1", NAND, pex)
    assert r.returncode == 1
    assert r.stderr == f"axle: lint dpl_nand2_1: missing extraction file {pex}\n"
    assert_cannot_run(rpt, "missing extraction file")


GOOD_N3 = "XN3 QT QF NT VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15"


@pytest.mark.parametrize("bad", [
    "XN3 QT QF NT VNB sky130_fd_pr__nfet_01v8 w=0.64",          # no l=
    "XN3 QT QF NT sky130_fd_pr__nfet_01v8 w=0.64 l=0.15",       # no body
    "XN3 QT QF NT VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=2",
    "XN3 QT QF NT VNB sky130_fd_pr__nfet_01v8 w=abc l=0.15",
    "XN3 QT QF NT VNB sky130_fd_pr__nfet_01v8 w=0.64 w=0.64 l=0.15",
    "XN3 QT QF NT VNB sky130_fd_pr__nfet_01v8 w=0.64n l=0.15",
])
def test_garbled_device_line(runner, tmp_path, bad):
    src = NAND.read_text()
    assert GOOD_N3 in src
    cdl = tmp_path / "dpl_nand2_1.cdl"
    cdl.write_text(src.replace(GOOD_N3, bad))
    ln = src.splitlines().index(GOOD_N3) + 1
    rpt = tmp_path / "old.rpt"
    rpt.write_text("verdict: pass\nfindings: 0\n")
    r, _ = lint(runner, tmp_path, "dpl_nand2_1", cdl, NAND_PEX, report=rpt)
    assert r.returncode == 1
    assert r.stderr == (f"axle: lint dpl_nand2_1: {cdl} line {ln}: "
                        f"unparsed device line '{bad}'\n")
    # the earlier report is gone (every gate deletes its old report first):
    # the report says the check could not run
    lines = rpt.read_text().splitlines()
    assert lines[:3] == ["verdict: fail", "findings: unknown", "errors: unknown"], lines
    assert f"reason: lint dpl_nand2_1: {cdl} line {ln}: unparsed device line" in rpt.read_text()


def test_unknown_cdl_line(runner, tmp_path):
    src = NAND.read_text()
    cdl = tmp_path / "dpl_nand2_1.cdl"
    cdl.write_text(src.replace(GOOD_N3, GOOD_N3 + "\nV1 QT VGND 1.8"))
    ln = src.splitlines().index(GOOD_N3) + 2
    r, _ = lint(runner, tmp_path, "dpl_nand2_1", cdl, NAND_PEX)
    assert r.returncode == 1
    assert r.stderr == (f"axle: lint dpl_nand2_1: {cdl} line {ln}: "
                        "unparsed line 'V1 QT VGND 1.8'\n")


def test_cdl_other_subckt(runner, tmp_path):
    cdl = tmp_path / "x.cdl"
    cdl.write_text(NAND.read_text())
    r, _ = lint(runner, tmp_path, "dpl_nand2_2", cdl, NAND_PEX)
    assert r.returncode == 1
    assert r.stderr == (f"axle: lint dpl_nand2_2: {cdl} line 2: subcircuit "
                        "'dpl_nand2_1' is not cell dpl_nand2_2\n")


def test_cdl_truncated(runner, tmp_path):
    cdl = tmp_path / "x.cdl"
    cdl.write_text("".join(NAND.read_text().splitlines(keepends=True)[:6]))
    r, _ = lint(runner, tmp_path, "dpl_nand2_1", cdl, NAND_PEX)
    assert r.returncode == 1
    assert r.stderr == f"axle: lint dpl_nand2_1: {cdl}: subcircuit dpl_nand2_1 has no .ends\n"
    cdl.write_text("* nothing\n")
    r, _ = lint(runner, tmp_path, "dpl_nand2_1", cdl, NAND_PEX)
    assert r.stderr == f"axle: lint dpl_nand2_1: {cdl}: no subcircuit dpl_nand2_1\n"


TAP = CASES / "dpl_tap_1.cdl"
TAP_PEX = CASES / "dpl_tap_1.pex.spice"


def test_zero_volt_shorts_read(runner, tmp_path):
    """The tap's extraction joins VPWR/VPB and VGND/VNB by 0 V sources
    (ext2spice short voltage): read, no finding."""
    r, rpt = lint(runner, tmp_path, "dpl_tap_1", TAP, TAP_PEX)
    assert r.returncode == 0, r.stderr
    assert parse_report(rpt) == ("pass", [])


@pytest.mark.parametrize("bad", ["V0 VPB VPWR 1.8", "V0 VPB VPWR", "V0 VPB VPWR DC 0", "V0 VPB VPWR 0.0x"])
def test_source_other_than_short_fails(runner, tmp_path, bad):
    src = TAP_PEX.read_text()
    pex = tmp_path / "dpl_tap_1.pex.spice"
    pex.write_text(src.replace("V0 VPB VPWR 0.0", bad))
    ln = src.splitlines().index("V0 VPB VPWR 0.0") + 1
    r, rpt = lint(runner, tmp_path, "dpl_tap_1", TAP, pex)
    assert r.returncode == 1
    assert_cannot_run(rpt, f"line {ln}: unparsed line")
    assert r.stderr == (f"axle: lint dpl_tap_1: {pex} line {ln}: unparsed line '{bad}' "
                        "(only a 0 V short 'Vname n1 n2 0' is read)\n")


def test_garbled_capacitance_line(runner, tmp_path):
    pex = tmp_path / "x.pex.spice"
    src = NAND_PEX.read_text()
    pex.write_text(src.replace("C5 NX VGND 0.45f", "C5 NX VGND 0.45x"))
    ln = src.splitlines().index("C5 NX VGND 0.45f") + 1
    r, _ = lint(runner, tmp_path, "dpl_nand2_1", NAND, pex)
    assert r.returncode == 1
    assert r.stderr == (f"axle: lint dpl_nand2_1: {pex} line {ln}: "
                        "unparsed capacitance line 'C5 NX VGND 0.45x'\n")


def test_extraction_of_another_cell(runner, tmp_path):
    pex = tmp_path / "x.pex.spice"
    pex.write_text(NAND_PEX.read_text().replace(".subckt dpl_nand2_1 ", ".subckt other_1 "))
    r, _ = lint(runner, tmp_path, "dpl_nand2_1", NAND, pex)
    assert r.returncode == 1
    assert r.stderr == f"axle: lint dpl_nand2_1: {pex}: no subcircuit dpl_nand2_1 (has other_1)\n"


def test_bad_options(runner, tmp_path):
    r = tcl(runner, "dpl_nand2_1", "-cdl")
    assert (r.returncode, r.stderr) == (
        1, "axle: lint dpl_nand2_1: option '-cdl' has no value\n")
    r = tcl(runner, "dpl_nand2_1", "-spef", "x")
    assert (r.returncode, r.stderr) == (
        1, "axle: lint dpl_nand2_1: unknown option '-spef'\n")


# --- through bin/axle, default paths under AXLE_BUILD --------------------------

def axle_cli(build, *args):
    env = dict(os.environ, AXLE_BUILD=str(build))
    return subprocess.run([str(ROOT / "bin" / "axle"), *args],
                          capture_output=True, text=True, env=env)


def stage(build, cdl):
    d = build / "cells" / "dpl_nand2_1"
    d.mkdir(parents=True)
    shutil.copy(cdl, d / "dpl_nand2_1.cdl")
    shutil.copy(NAND_PEX, d / "dpl_nand2_1.pex.spice")


def test_cli_defaults_pass(tmp_path):
    build = tmp_path / "build"
    stage(build, NAND)
    r = axle_cli(build, "lint", "dpl_nand2_1")
    assert r.returncode == 0, r.stderr
    verdict, found = parse_report(build / "reports" / "G13" / "dpl_nand2_1.rpt")
    assert verdict == "pass"


def test_cli_f2_fails(tmp_path):
    build = tmp_path / "build"
    stage(build, without(NAND, tmp_path / "f2.cdl", ["XP1 "]))
    r = axle_cli(build, "lint", "dpl_nand2_1")
    rpt = build / "reports" / "G13" / "dpl_nand2_1.rpt"
    assert r.returncode != 0
    assert r.stderr.splitlines()[-1] == (
        "axle: lint dpl_nand2_1: verdict fail, 1 error finding "
        f"(first: no-precharge QT), report {rpt}")
    assert errors_of(parse_report(rpt)[1]) == [("no-precharge", "QT")]


def test_cli_missing_cdl(tmp_path):
    build = tmp_path / "build"
    r = axle_cli(build, "lint", "dpl_nand2_1")
    assert r.returncode != 0
    assert r.stderr.splitlines() == [
        "axle: lint dpl_nand2_1: missing CDL file "
        f"{build}/cells/dpl_nand2_1/dpl_nand2_1.cdl"]


def test_cli_missing_cdl_deletes_old_report(tmp_path):
    """A gate deletes its old report before it reads its inputs: a pass left
    by an earlier run becomes a fail naming the missing file."""
    build = tmp_path / "build"
    rpt = build / "reports" / "G13" / "dpl_nand2_1.rpt"
    rpt.parent.mkdir(parents=True)
    rpt.write_text("verdict: pass\nfindings: 0\nerrors: 0\n")
    r = axle_cli(build, "lint", "dpl_nand2_1")
    assert r.returncode != 0
    t = rpt.read_text()
    assert t.startswith("verdict: fail\nfindings: unknown\nerrors: unknown\n"), t
    assert "missing CDL file" in report_head(rpt)[0]["reason"], t


# --- the gate on the real cells: reports left by `make check` ---------------
BUILD = Path(os.environ.get("AXLE_BUILD") or ROOT / "build")
REAL = ["dpl_nand2_1", "dpl_tap_1", "dpl_fill_1"]


@pytest.mark.parametrize("cn", REAL)
def test_g13_real_cell_report(cn):
    """make check runs G13 on each cell's generator CDL with its extraction;
    the report in $AXLE_BUILD/reports/G13/ (default build/reports) passes."""
    rpt = BUILD / "reports" / "G13" / f"{cn}.rpt"
    assert rpt.is_file(), f"missing report {rpt} (make check runs G13 on {cn})"
    verdict, found = parse_report(rpt)
    assert verdict == "pass" and not errors_of(found), rpt.read_text()
