"""Liberty: characterization (the specification, section 6) and gates G6,
G8, G9 and G10 (section 11), with the tests of section 13.

The characterization runs for real (ngspice) on tests/cases/char/
sabl_nand2_1.spice at both CI corners in one session fixture; each Liberty
entry type is compared with the independent benches of
tests/cases/char/indep.py.
"""
import fcntl
import json
import os
import re
import shutil
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "char"))
import indep  # noqa: E402

ROOT = indep.ROOT
SPEC = indep.spec()
CI = SPEC["ci_corners"]
TT = "tt_025C_1v80"
RESIM = os.path.join(ROOT, "scripts", "resim.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import resim  # noqa: E402


def shared(tmp_path_factory, name, build):
    """A folder built once per test run: under pytest-xdist the workers share
    it (the first to take the lock builds it, the others wait and read it)."""
    if not os.environ.get("PYTEST_XDIST_WORKER"):
        d = tmp_path_factory.mktemp(name)
        build(d)
        return d
    d = tmp_path_factory.getbasetemp().parent / name
    d.mkdir(exist_ok=True)
    with open(str(d) + ".lock", "w") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)
        try:
            if not (d / "done").exists():
                build(d)
                (d / "done").write_text("")
        finally:
            fcntl.flock(lk, fcntl.LOCK_UN)
    return d


@pytest.fixture(scope="session")
def lib(tmp_path_factory):
    """Pieces of dpl_nand2_1, tap and fill at the CI corners, merged, and
    the Verilog models, all in a temporary tree (built once per run); the
    gate reports of the tests go to a build folder of each worker."""
    def build(d):
        pieces = d / "pieces"
        script = """
axle::char_corners dpl_nand2 1 {%s} {%s} {%s}
foreach c {%s} {
    axle::liberty_piece dpl_tap 1 $c {} [file join {%s} dpl_tap_1__$c.lib]
    axle::liberty_piece dpl_fill 1 $c {} [file join {%s} dpl_fill_1__$c.lib]
    axle::merge_liberty $c {%s} [file join {%s} axle__$c.lib]
}
axle::write_verilog dpl_nand2 1 {%s/axle__%s.lib} {%s/dpl_nand2_1.v}
axle::write_verilog dpl_tap 1 {%s/axle__%s.lib} {%s/dpl_tap_1.v}
""" % (indep.NETLIST, " ".join(CI), pieces, " ".join(CI), pieces, pieces, pieces, d,
           d, TT, d, d, TT, d)
        indep.run_tcl(script, env=dict(os.environ, AXLE_BUILD=str(d / "build")))
    d = shared(tmp_path_factory, "char", build)
    env = dict(os.environ, AXLE_BUILD=str(tmp_path_factory.mktemp("build")))
    return {"dir": d, "env": env, "pieces": d / "pieces",
            "merged": {c: d / ("axle__%s.lib" % c) for c in CI},
            "verilog": d / "dpl_nand2_1.v"}


def tcl(lib, script, check=True):
    return indep.run_tcl(script, env=lib["env"], check=check)


def rpt(lib, gate, subject):
    return indep.read_report(os.path.join(lib["env"]["AXLE_BUILD"], "reports", gate, subject + ".rpt"))


# --- Liberty text helpers (test side) ------------------------------------------

def table(text, pin, ttype, name):
    """Rows of table NAME of the timing/internal_power group of PIN."""
    m = re.search(r'pin \("%s"\) \{(.*?)\n        \}' % pin, text, re.S)
    assert m, pin
    body = m.group(1)
    if ttype == "power":
        g = re.search(r"internal_power \(\) \{(.*?)\n            \}", body, re.S).group(1)
    else:
        g = None
        for t in re.finditer(r"timing \(\) \{(.*?)\n            \}", body, re.S):
            if 'timing_type : "%s"' % ttype in t.group(1):
                g = t.group(1)
        assert g, (pin, ttype)
    v = re.search(r"%s \(\"\w+\"\) \{.*?values \((.*?)\);" % name, g, re.S).group(1)
    rows = [[float(x) for x in s.split(",")] for s in re.findall(r'"([^"]*)"', v)]
    return rows


def attr(text, pin, name):
    m = re.search(r'pin \("%s"\) \{(.*?)\n        \}' % pin, text, re.S)
    return float(re.search(r"\b%s : ([-0-9.eE]+);" % name, m.group(1)).group(1))


def setup_of(text, pin):
    m = re.search(r'pin \("%s"\) \{(.*?)\n        \}' % pin, text, re.S)
    return float(re.search(r'rise_constraint \("scalar"\) \{\s*values \("([-0-9.eE]+)"\)', m.group(1)).group(1))


def replace_entry(text, pin, ttype, name, i, j, fn):
    """Text with entry [i][j] of a table replaced by fn(old)."""
    rows = table(text, pin, ttype, name)
    old = rows[i][j]
    new = fn(old)
    m = re.search(r'pin \("%s"\) \{' % pin, text)
    start = m.start()
    blk = text[start:]
    if ttype == "power":
        g = re.search(r"internal_power \(\) \{", blk)
        gstart = g.start()
    else:
        gstart = blk.index('timing_type : "%s"' % ttype)
    t = re.search(r"%s \(\"\w+\"\) \{.*?values \(" % name, blk[gstart:], re.S)
    vstart = start + gstart + t.end()
    vend = text.index(");", vstart)
    vals = text[vstart:vend]
    lines = vals.split("\\\n")
    row = lines[i]
    nums = re.findall(r"-?[0-9.]+", row)
    nums[j] = "%.10f" % new
    quoted = '"' + ", ".join(nums) + '"'
    lines[i] = re.sub(r'"[^"]*"', quoted, row)
    return text[:vstart] + "\\\n".join(lines) + text[vend:], old, new


def gate_call(lib, script, rep):
    """Run a gate proc: on pass it prints pass and exits 0; on fail it
    writes its report, then exits non-zero with one line naming it."""
    r = tcl(lib, "puts [%s]" % script, check=False)
    rp = indep.read_report(rep)
    if rp["verdict"] == "pass":
        assert r.returncode == 0 and r.stdout.strip().splitlines()[-1] == "pass", (r.stdout, r.stderr)
    else:
        assert r.returncode != 0 and str(rep) in r.stderr and len(r.stderr.strip().splitlines()) == 1, r.stderr
    return rp


def g8(lib, committed, regen, name):
    rep = os.path.join(lib["env"]["AXLE_BUILD"], "reports", "G8", name + ".rpt")
    if os.path.exists(rep):
        os.remove(rep)
    return gate_call(lib, "axle::liberty_compare {%s} {%s} {%s}" % (committed, regen, rep), rep)


def g6(lib, subject, files):
    rep = os.path.join(lib["env"]["AXLE_BUILD"], "reports", "G6", subject + ".rpt")
    if os.path.exists(rep):
        os.remove(rep)
    return gate_call(lib, "axle::g6 %s {%s}" % (subject, " ".join(map(str, files))), rep)


def piece(lib, corner=TT):
    return str(lib["pieces"] / ("dpl_nand2_1__%s.lib" % corner))


def write(path, text):
    with open(path, "w") as f:
        f.write(text)
    return str(path)


def read(path):
    with open(path) as f:
        return f.read()


# --- G6 -----------------------------------------------------------------------

def test_g6_reads_every_file(lib):
    files = [str(p) for p in sorted(lib["pieces"].glob("*.lib"))] + [str(p) for p in lib["merged"].values()]
    assert len(files) == 3 * len(CI) + len(CI)
    rp = g6(lib, "all", files)
    assert rp["verdict"] == "pass", rp
    assert rp["files"] == str(len(files)) and rp["failed"] == "0"


def test_g6_garbled_line_fails(lib, tmp_path):
    t = read(lib["merged"][TT])
    bad = write(tmp_path / "bad.lib", t.replace("voltage_unit : \"1V\";", "voltage_unit : \"1V\" foo bar(", 1))
    rp = g6(lib, "garbled", [lib["merged"][TT], bad])
    assert rp["verdict"] == "fail" and rp["failed"] == "1", rp


@pytest.mark.parametrize("old,new", [
    ('related_pin : "CLK";', 'related_pin : "NOPE";'),                 # port not found
    ('when : "', 'when : "NOPE&'),                                      # when names no port
    ('timing_type : "setup_rising";', 'timing_type : "setup_sideways";'),  # unknown timing_type
])
def test_g6_warning_fails(lib, tmp_path, old, new):
    # a file OpenSTA reads with a warning (and no error) fails the gate
    t = read(lib["merged"][TT])
    assert old in t
    bad = write(tmp_path / "warn.lib", t.replace(old, new, 1))
    rp = g6(lib, "warn", [lib["merged"][TT], bad])
    assert rp["verdict"] == "fail" and rp["failed"] == "1", rp
    assert "Warning" in rp["file_2"] and rp["file_1"].endswith(": read"), rp


def test_g6_missing_file_fails(lib, tmp_path):
    rp = g6(lib, "missing", [lib["merged"][TT], tmp_path / "none.lib"])
    assert rp["verdict"] == "fail" and rp["failed"] == "1"


def test_g6_no_file_fails(lib):
    rp = g6(lib, "nofile", [])
    assert rp["verdict"] == "fail" and "error" in rp


# --- G8 -----------------------------------------------------------------------

def test_g8_identical_passes(lib):
    rp = g8(lib, piece(lib), piece(lib), "same")
    assert rp["verdict"] == "pass" and int(rp["compared"]) > 300


@pytest.mark.parametrize("pin,ttype,name,i,j", [
    ("X_T", "rising_edge", "cell_rise", 4, 4),      # 1 % is larger than 0.5 ps
    ("X_F", "falling_edge", "fall_transition", 0, 0),  # 0.5 ps is larger than 1 %
])
@pytest.mark.parametrize("side", [+1, -1])
def test_g8_tolerance_each_side(lib, tmp_path, pin, ttype, name, i, j, side):
    base = read(piece(lib))
    rel, ab = SPEC["liberty"]["regen_tol_rel"], SPEC["liberty"]["regen_tol_abs_ns"]
    old = table(base, pin, ttype, name)[i][j]
    allow = max(rel * abs(old), ab)
    if name == "cell_rise":
        assert rel * abs(old) > ab
    else:
        assert rel * abs(old) < ab
    inside, _, _ = replace_entry(base, pin, ttype, name, i, j, lambda v: v + side * 0.98 * allow)
    past, _, _ = replace_entry(base, pin, ttype, name, i, j, lambda v: v + side * 1.02 * allow)
    regen = piece(lib)
    assert g8(lib, write(tmp_path / "in.lib", inside), regen, "in")["verdict"] == "pass"
    rp = g8(lib, write(tmp_path / "past.lib", past), regen, "past")
    assert rp["verdict"] == "fail" and rp["failed"] == "1", rp
    assert name in rp["first_failure"]


def test_g8_capacitance_one_percent(lib, tmp_path):
    base = read(piece(lib))
    c = attr(base, "A_T", "capacitance")
    for f, want in ((1.0098, "pass"), (1.0102, "fail"), (0.9902, "pass"), (0.9898, "fail")):
        t = base.replace("capacitance : %.10f;" % c, "capacitance : %.10f;" % (c * f), 1)
        assert t != base
        assert g8(lib, write(tmp_path / "c.lib", t), piece(lib), "cap")["verdict"] == want, f


def test_g8_garbled_and_missing_fail(lib, tmp_path):
    base = read(piece(lib))
    garbled = write(tmp_path / "g.lib", base.replace("timing_type : \"rising_edge\";", "timing_type  \"rising_edge\" ;;", 1))
    assert g8(lib, garbled, piece(lib), "garbled")["verdict"] == "fail"
    assert g8(lib, piece(lib), garbled, "garbled2")["verdict"] == "fail"
    trunc = write(tmp_path / "t.lib", base[: len(base) // 2])
    assert g8(lib, trunc, piece(lib), "trunc")["verdict"] == "fail"
    rp = g8(lib, str(tmp_path / "missing.lib"), piece(lib), "missing")
    assert rp["verdict"] == "fail" and "error" in rp


def test_g8_figure_missing_either_side_fails(lib, tmp_path):
    base = read(piece(lib))
    m = re.search(r"        leakage_power \(\) \{\n.*?\n        \}\n", base, re.S)
    fewer = write(tmp_path / "fewer.lib", base[: m.start()] + base[m.end():])
    rp = g8(lib, fewer, piece(lib), "fewer")
    assert rp["verdict"] == "fail" and rp["missing_in_committed"] != "0"
    rp = g8(lib, piece(lib), fewer, "more")
    assert rp["verdict"] == "fail" and rp["missing_in_regenerated"] != "0"
    extra = write(tmp_path / "extra.lib", base.replace("            direction : \"input\";\n",
                                                       "            direction : \"input\";\n            fanout_load : 1.0;\n", 1))
    rp = g8(lib, extra, piece(lib), "extra")
    assert rp["verdict"] == "fail" and rp["missing_in_regenerated"] == "1"


def test_g8_regenerates_and_compares(lib, tmp_path):
    """axle::g8 itself: regenerate at tt into the build tree, compare with
    a committed piece (here the fixture's piece placed as lib/pieces in a
    copy of the project)."""
    proj = tmp_path / "proj"
    for sub in ("tcl", "bench", "docs", "cells"):
        shutil.copytree(os.path.join(ROOT, sub), proj / sub)
    (proj / "lib" / "pieces").mkdir(parents=True)
    shutil.copy(piece(lib), proj / "lib" / "pieces" / ("dpl_nand2_1__%s.lib" % TT))
    env = dict(lib["env"], AXLE_BUILD=str(tmp_path / "b"))
    full = ("lappend auto_path {%s}\nif {[catch {package require axle\nputs [axle::g8 dpl_nand2 1 %s {%s}]} e]} "
            "{ puts stderr $e; exit 1 }\n" % (proj / "tcl", TT, indep.NETLIST))
    r = subprocess.run(["tclsh"], input=full, capture_output=True, text=True, env=env)
    assert r.returncode == 0, r.stderr
    rp = indep.read_report(str(tmp_path / "b" / "reports" / "G8" / ("dpl_nand2_1__%s.rpt" % TT)))
    assert rp["verdict"] == "pass" and r.stdout.strip().splitlines()[-1] == "pass", rp
    assert rp["worst_ratio"] == "0.0"


# --- D5: a Liberty delay halved fails G8 and G10 ---------------------------------

def test_d5_halved_delay_fails_g8_and_g10(lib, tmp_path):
    base = read(lib["merged"][TT])
    half, old, new = replace_entry(base, "X_T", "rising_edge", "cell_rise", resim.ARC_I, resim.ARC_J, lambda v: v / 2)
    bad = write(tmp_path / "d5.lib", half)
    assert g8(lib, bad, str(lib["merged"][TT]), "d5")["verdict"] == "fail"
    rep = tmp_path / "g10.rpt"
    r = subprocess.run([sys.executable, RESIM, "--cell", "dpl_nand2_1", "--netlist", indep.NETLIST,
                        "--lib", bad, "--corner", TT, "--report", str(rep), "--rundir", str(tmp_path / "run")],
                       capture_output=True, text=True, env=lib["env"])
    rp = indep.read_report(str(rep))
    assert r.returncode == 1 and rp["verdict"] == "fail", rp
    assert abs(float(rp["table_ns"]) - new) < 1e-6


# --- G10 ------------------------------------------------------------------------

def resim_run(lib, tmp_path, libfile, corner=None, tag="g10", netlist=indep.NETLIST, env=None):
    rep = tmp_path / (tag + ".rpt")
    cmd = [sys.executable, RESIM, "--cell", "dpl_nand2_1", "--netlist", str(netlist),
           "--lib", str(libfile), "--report", str(rep), "--rundir", str(tmp_path / ("run_" + tag))]
    if corner:
        cmd += ["--corner", corner]
    r = subprocess.run(cmd, capture_output=True, text=True, env=env or lib["env"])
    rp = indep.read_report(str(rep))
    assert r.returncode == (0 if rp["verdict"] == "pass" else 1), (r.returncode, rp)
    return rp


def evaluations(rp):
    """The eval_<period> lines of a G10 report: {period: (pair, ns)}."""
    out = {}
    for k, v in rp.items():
        if k.startswith("eval_"):
            pair, ns = v.split()
            out[int(k[len("eval_"):])] = (pair, float(ns))
    return out


@pytest.mark.parametrize("corner", CI)
def test_g10_resim_passes(lib, tmp_path, corner):
    """Without --corner the corner is the one the library names. The report
    holds every measured evaluation of the stream (every evaluation from
    period WARMUP on whose vector, 11, raises X_T: one per ordered pair
    ending in 11), and its figure is their largest. ngspice leaves HOME
    untouched (HOME here is an empty folder)."""
    home = tmp_path / "home"
    home.mkdir()
    rp = resim_run(lib, tmp_path, lib["merged"][corner], env=dict(lib["env"], HOME=str(home)))
    assert list(home.iterdir()) == []
    assert "error" not in rp, rp
    assert rp["corner"] == corner and rp["warmup_periods"] == str(resim.WARMUP)
    assert float(rp["period_ns"]) == SPEC["functional"]["period_ns"][corner]
    assert float(rp["clk_transition_ns"]) == SPEC["liberty"]["index_1_transition_ns"][resim.ARC_I]
    assert float(rp["load_pf"]) == SPEC["liberty"]["index_2_load_pf_drive1"][resim.ARC_J]
    ev = evaluations(rp)
    assert sorted(p for p, _ in ev.values()) == ["00>11", "01>11", "10>11", "11>11"], ev
    assert min(ev) >= resim.WARMUP and int(rp["evaluations"]) == len(ev)
    seq = rp["stream"].split()
    assert int(rp["vectors"]) == len(set(seq)) == 4
    assert all(seq[k] == "11" and "%s>%s" % (seq[k - 1], seq[k]) == p for k, (p, _) in ev.items())
    assert float(rp["resim_ns"]) == pytest.approx(max(v for _, v in ev.values()), abs=1e-6)
    t = read(lib["merged"][corner])
    assert float(rp["table_ns"]) == pytest.approx(table(t, "X_T", "rising_edge", "cell_rise")[resim.ARC_I][resim.ARC_J], abs=1e-6)
    assert rp["verdict"] == "pass", rp


@pytest.mark.parametrize("side", [+1, -1])
def test_g10_just_past_each_side_fails(lib, tmp_path, side):
    """The table entry moved so that the re-simulated delay lies just past
    the allowed difference (above and below) fails G10; just inside passes."""
    rel = SPEC["liberty"]["resim_tol_rel"]
    base = read(lib["merged"][TT])
    meas = float(resim_run(lib, tmp_path, lib["merged"][TT], TT, "base")["resim_ns"])
    for f, want in ((1.02, "fail"), (0.98, "pass")):
        # |meas - tab| = f * rel * tab, with the entry on the SIDE of meas
        tab = meas / (1.0 - side * f * rel)
        assert rel * tab > SPEC["liberty"]["resim_tol_abs_ns"]
        txt, _, _ = replace_entry(base, "X_T", "rising_edge", "cell_rise", resim.ARC_I, resim.ARC_J, lambda v: tab)
        rp = resim_run(lib, tmp_path, write(tmp_path / "e.lib", txt), TT, "e%s" % f)
        assert rp["verdict"] == want, (f, rp)
        assert "error" not in rp and float(rp["resim_ns"]) == pytest.approx(meas, abs=1e-6)


@pytest.mark.parametrize("table_ns", [0.3, 0.02])   # 5 % larger / 2 ps larger
def test_g10_tolerance_each_side(table_ns):
    rel, ab = SPEC["liberty"]["resim_tol_rel"], SPEC["liberty"]["resim_tol_abs_ns"]
    allow = max(rel * table_ns, ab)
    assert (rel * table_ns > ab) == (table_ns == 0.3)
    for side in (+1, -1):
        assert resim.judge(table_ns, table_ns + side * 0.99 * allow, rel, ab)
        assert not resim.judge(table_ns, table_ns + side * 1.01 * allow, rel, ab)


def test_g10_missing_or_garbled_input_fails(lib, tmp_path):
    t = read(lib["merged"][TT])
    rows = table(t, "X_T", "rising_edge", "cell_rise")
    first = ", ".join("%.10f" % v for v in rows[0])
    assert first in t
    for name, text, corner in (
            ("none", None, TT),
            ("garbled", t.replace('cell_rise ("axle_del_5x5_x1")', "cell_rise (", 1), TT),
            ("short", t[: len(t) // 2], TT),
            ("nocorner", t.replace('library ("axle__%s")' % TT, 'library ("axle__nokit")', 1), None),
            ("notanumber", t.replace(first, first.replace(",", ", x", 1), 1), TT),
            ("shortrow", t.replace(first, first.rsplit(",", 1)[0], 1), TT),
            ("notable", t.replace('cell_rise ("axle_del_5x5_x1")', 'cell_riser ("axle_del_5x5_x1")', 1), TT)):
        path = tmp_path / (name + ".lib")
        if text is not None:
            write(path, text)
        rp = resim_run(lib, tmp_path, path, corner, name)
        assert rp["verdict"] == "fail" and "error" in rp and "dpl_nand2_1" in rp["error"], (name, rp)
        assert "\n" not in rp["error"]
    # a missing netlist, a netlist without the cell, and one with an element
    # line ngspice ignores (a capacitor without its value)
    net = read(indep.NETLIST)
    for name, text, want in (
            ("nonet", None, "netlist"),
            ("nocell", net.replace(".subckt dpl_nand2_1 ", ".subckt dpl_nand2_9 ", 1).replace(".ends dpl_nand2_1", ".ends"), "ngspice"),
            ("badline", net.replace(".ends dpl_nand2_1", "Cbad X_T VGND\n.ends dpl_nand2_1", 1), "ngspice")):
        path = tmp_path / (name + ".spice")
        if text is not None:
            write(path, text)
        rp = resim_run(lib, tmp_path, lib["merged"][TT], TT, name, netlist=path)
        assert rp["verdict"] == "fail" and want in rp["error"], (name, rp)


def test_g10_stale_report_is_gone(lib, tmp_path):
    """A report left by an earlier run is deleted before anything is checked:
    a run that cannot start (an argument missing) leaves no report, and one
    without ngspice on PATH writes a failed one."""
    rep = tmp_path / "stale.rpt"
    stale = "verdict: pass\ntable_ns: 0.2\nresim_ns: 0.2\n"
    write(rep, stale)
    r = subprocess.run([sys.executable, RESIM, "--cell", "dpl_nand2_1", "--report", str(rep)],
                       capture_output=True, text=True, env=lib["env"])
    assert r.returncode != 0 and not rep.exists()
    write(rep, stale)
    bindir = tmp_path / "bin"
    bindir.mkdir()
    for tool in ("tclsh",):
        os.symlink(shutil.which(tool), bindir / tool)
    r = subprocess.run([sys.executable, RESIM, "--cell", "dpl_nand2_1", "--netlist", indep.NETLIST,
                        "--lib", str(lib["merged"][TT]), "--corner", TT, "--report", str(rep),
                        "--rundir", str(tmp_path / "run")],
                       capture_output=True, text=True, env=dict(lib["env"], PATH=str(bindir)))
    rp = indep.read_report(str(rep))
    assert r.returncode == 1 and rp["verdict"] == "fail" and "ngspice" in rp["error"], rp


# the reduction and the stream, on made-up values (no simulation)

@pytest.mark.parametrize("vals", [[0.19, 0.21, 0.2], [0.21, 0.2, 0.19], [0.2, 0.19, 0.21]])
def test_g10_figure_is_the_largest_evaluation(vals):
    """Unequal delays in each order: the figure is the largest (the table
    holds the worst over vectors), never the least."""
    assert resim.worst_over_evaluations(vals) == 0.21
    assert resim.worst_over_evaluations(iter(vals)) == 0.21
    with pytest.raises(resim.Fail):
        resim.worst_over_evaluations([])


@pytest.mark.parametrize("n", [1, 2, 4, 8])
def test_g10_stream_holds_every_pair_after_warmup(n):
    seq = resim.stream(n)
    assert len(seq) == n * n + resim.WARMUP
    pairs = [(seq[k - 1], seq[k]) for k in range(resim.WARMUP, len(seq))]
    assert sorted(pairs) == [(a, b) for a in range(n) for b in range(n)]
    # the warm-up periods are the stream's own (its closed walk continued)
    assert all(0 <= x < n for x in seq)


def test_g10_measured_periods_skip_warmup():
    seq = [3, 3, 0, 3, 1, 3]
    raises = [False, False, False, True]
    assert resim.measured(seq, raises) == [(3, 0, 3), (5, 1, 3)]
    assert resim.measured(seq, raises, 0)[0] == (0, 3, 3)


def test_g10_measurement_lines():
    """Each measured evaluation needs its own .meas line, with a value inside
    its evaluate phase; a missing or failed one fails."""
    ev = [(3, "00", "11"), (4, "11", "11")]
    log = "d3                  =  1.913218e-10 targ=  1.4e-08 trig=  1.4e-08\n" \
          "d4                  =  1.902564e-10 targ=  1.8e-08 trig=  1.8e-08\n"
    assert resim.read_measurements(log, ev, 4.0) == pytest.approx([0.1913218, 0.1902564])
    for bad in (log.splitlines()[0], log.replace("d4                  =  1.902564e-10", "d4 = failed"),
                log.replace("1.902564e-10", "2.1e-09"), log.replace("1.902564e-10", "-1e-12")):
        with pytest.raises(resim.Fail):
            resim.read_measurements(bad, ev, 4.0)


def test_g10_stream_timing_from_spec(tmp_path):
    """The deck's CLK and input rail corners follow section 7: CLK's 50 %
    points at kT + T/2 and (k+1)T, the high rail's at input_lead_ns before
    CLK's rising one; a CLK ramp longer than half the period cannot run."""
    name, d = resim.cell_definition("dpl_nand2_1")
    d["rail"] = "X_T"
    seq = resim.stream(4)
    ev = resim.measured(seq, [o[0] == 1 for _, o in d["vectors"]])
    s = SPEC["liberty"]["index_1_transition_ns"][resim.ARC_I]
    text = resim.deck("dpl_nand2_1", d, indep.NETLIST, TT, SPEC, s, 0.0016, seq, ev, lambda p: "o_" + p.lower())
    T = SPEC["functional"]["period_ns"][TT]
    vdd = SPEC["corners"][TT]["vdd"]
    frac = (SPEC["liberty"]["slew_upper_pct"] - SPEC["liberty"]["slew_lower_pct"]) / 100.0
    R, Ri = s / frac, SPEC["functional"]["input_slew_ns"] / frac
    lead = SPEC["functional"]["input_lead_ns"]

    def points(src):
        line = [l for l in text.splitlines() if l.startswith(src + " ")][0]
        return [(float(a), float(b)) for a, b in re.findall(r"([-0-9.e+]+)n ([-0-9.e+]+)", line)]
    ck = points("VCK")
    assert len(ck) == 1 + 4 * len(seq)
    for k in range(len(seq)):
        (a, va), (b, vb) = ck[1 + 4 * k], ck[2 + 4 * k]
        assert (a + b) / 2 == pytest.approx(k * T + T / 2) and b - a == pytest.approx(R) and (va, vb) == (0, vdd)
        (a, va), (b, vb) = ck[3 + 4 * k], ck[4 + 4 * k]
        assert (a + b) / 2 == pytest.approx((k + 1) * T) and (va, vb) == (vdd, 0)
    at = points("Vin_a_t")
    ones = [k for k, x in enumerate(seq) if d["vectors"][x][0][0] == 1]
    assert len(at) == 1 + 4 * len(ones)
    for n, k in enumerate(ones):
        (a, _), (b, _) = at[1 + 4 * n], at[2 + 4 * n]
        assert (a + b) / 2 == pytest.approx(k * T + T / 2 - lead) and b - a == pytest.approx(Ri)
    assert len([l for l in text.splitlines() if l.startswith(".meas")]) == len(ev)
    with pytest.raises(resim.Fail):
        resim.timing(SPEC, TT, 0.6 * T / 2 + 0.01)
    with pytest.raises(resim.Fail):
        resim.timing(SPEC, "ss_100C_1v60", s)


TINY = "* home\nv1 a 0 1\nr1 a 0 1k\n.tran 1n 10n\n.meas tran d3 AVG i(v1) FROM=0 TO=10n\n.end\n"


def home_spy(monkeypatch, module):
    """Record the environment of each subprocess.run of MODULE."""
    seen = []
    real = subprocess.run

    def run(cmd, *a, **kw):
        seen.append((cmd, kw.get("env"), kw.get("cwd")))
        return real(cmd, *a, **kw)
    monkeypatch.setattr(module.subprocess, "run", run)
    return seen


def test_indep_ngspice_home_is_its_run_folder(tmp_path, monkeypatch):
    """The tests' own benches run ngspice with HOME set to the run folder,
    and leave the caller's HOME untouched."""
    home = tmp_path / "home"
    home.mkdir()
    monkeypatch.setenv("HOME", str(home))
    seen = home_spy(monkeypatch, indep)
    log = indep.ngspice(TINY, str(tmp_path / "run"))
    assert "d3" in indep.meas_values(log)
    assert list(home.iterdir()) == []
    ng = [(env, cwd) for cmd, env, cwd in seen if cmd[0] == "ngspice"]
    assert ng and all(env and env["HOME"] == os.path.abspath(cwd) for env, cwd in ng), ng


def test_g10_ngspice_home_is_its_run_folder(tmp_path, monkeypatch):
    home = tmp_path / "home"
    home.mkdir()
    monkeypatch.setenv("HOME", str(home))
    seen = home_spy(monkeypatch, resim)
    run = tmp_path / "run"
    with pytest.raises(resim.Fail):      # the tiny deck's d3 is no delay in an evaluate phase
        resim.run_bench(TINY, str(run), [(3, "00", "11")], 4.0)
    assert (run / "resim.log").exists() and list(home.iterdir()) == []
    ng = [(env, cwd) for cmd, env, cwd in seen if cmd[0] == "ngspice"]
    assert ng and all(env and env["HOME"] == os.path.abspath(cwd) for env, cwd in ng), ng


# --- G9 -------------------------------------------------------------------------

def g9(lib, vfile, libfile, name="dpl_nand2"):
    rep = os.path.join(lib["env"]["AXLE_BUILD"], "reports", "G9", name + "_1.rpt")
    if os.path.exists(rep):
        os.remove(rep)
    return gate_call(lib, "axle::g9 %s 1 {%s} {%s}" % (name, vfile, libfile), rep)


def test_g9_verilog_equals_liberty(lib):
    # CLK to each rail, rise and fall (4), and the four evaluate-through arcs
    rp = g9(lib, lib["verilog"], lib["merged"][TT])
    assert rp["verdict"] == "pass" and rp["compared"] == "8" and rp["compared_through"] == "4", rp
    rp = g9(lib, lib["dir"] / "dpl_tap_1.v", lib["merged"][TT], "dpl_tap")
    assert rp["verdict"] == "pass"


@pytest.mark.parametrize("delta,want", [(0.0, "pass"), (2e-6, "fail"), (-2e-6, "fail")])
def test_g9_one_fs(lib, tmp_path, delta, want):
    v = read(lib["verilog"])
    m = re.search(r"\(CLK => X_F\) = \(([0-9.]+), ([0-9.]+)\);", v)
    nv = v.replace(m.group(0), "(CLK => X_F) = (%s, %.6f);" % (m.group(1), float(m.group(2)) + delta))
    assert g9(lib, write(tmp_path / "x.v", nv), lib["merged"][TT])["verdict"] == want


def test_g9_delays_are_the_liberty_middle_entries(lib):
    v = read(lib["verilog"])
    t = read(lib["merged"][TT])
    i = len(SPEC["liberty"]["index_1_transition_ns"]) // 2
    j = len(SPEC["liberty"]["index_2_load_pf_drive1"]) // 2
    for rail in ("X_T", "X_F"):
        m = re.search(r"\(CLK => %s\) = \(([0-9.]+), ([0-9.]+)\);" % rail, v)
        assert float(m.group(1)) == pytest.approx(table(t, rail, "rising_edge", "cell_rise")[i][j], abs=1e-6)
        assert float(m.group(2)) == pytest.approx(table(t, rail, "falling_edge", "cell_fall")[i][j], abs=1e-6)


def test_g9_missing_or_garbled_fails(lib, tmp_path):
    assert g9(lib, tmp_path / "none.v", lib["merged"][TT])["verdict"] == "fail"
    v = read(lib["verilog"]).replace("(CLK => X_T) = (", "(CLK => X_T) = (x", 1)
    assert g9(lib, write(tmp_path / "g.v", v), lib["merged"][TT])["verdict"] == "fail"
    assert g9(lib, lib["verilog"], tmp_path / "none.lib")["verdict"] == "fail"


def test_verilog_model_behaviour(lib, tmp_path):
    """iverilog: rails low while CLK low, complementary per function while high."""
    tb = tmp_path / "tb.v"
    write(tb, """
`timescale 1ns/1fs
module tb;
  reg at, af, bt, bf, clk;
  wire xt, xf;
  dpl_nand2_1 dut(.A_T(at), .A_F(af), .B_T(bt), .B_F(bf), .CLK(clk), .X_T(xt), .X_F(xf));
  integer v;
  initial begin
    clk = 0; at = 0; af = 0; bt = 0; bf = 0;
    for (v = 0; v < 4; v = v + 1) begin
      #2; if (xt !== 0 || xf !== 0) $display("FAIL precharge v=%0d", v);
      at = v[1]; af = !v[1]; bt = v[0]; bf = !v[0];
      #1 clk = 1;
      #2; if (xt !== (v[1] & v[0]) || xf !== !(v[1] & v[0])) $display("FAIL evaluate v=%0d xt=%b xf=%b", v, xt, xf);
      at = 0; af = 0; bt = 0; bf = 0;
      #0.5; if (xt !== (v[1] & v[0])) $display("FAIL hold v=%0d", v);
      clk = 0;
    end
    #2; if (xt !== 0 || xf !== 0) $display("FAIL final precharge");
    $display("DONE");
    $finish;
  end
endmodule
""")
    out = tmp_path / "sim"
    r = subprocess.run(["iverilog", "-o", str(out), str(tb), str(lib["verilog"])], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    r = subprocess.run(["vvp", str(out)], capture_output=True, text=True)
    assert "DONE" in r.stdout and "FAIL" not in r.stdout, r.stdout


# --- each Liberty entry type against the independent bench ------------------------

POINTS = [(1, 3), (4, 0)]   # (index_1, index_2) positions, unequal


@pytest.fixture(scope="session")
def indep_points(lib, tmp_path_factory):
    """The independent bench at each point of POINTS and each CI corner."""
    def build(d):
        out = {}
        for corner in CI:
            for i, j in POINTS:
                s = SPEC["liberty"]["index_1_transition_ns"][i]
                c = SPEC["liberty"]["index_2_load_pf_drive1"][j]
                out["%s %d %d" % (corner, i, j)] = indep.point(corner, s, c, str(d / ("%s_p%d%d" % (corner, i, j))))
        with open(d / "points.json", "w") as f:
            json.dump(out, f)
    d = shared(tmp_path_factory, "indep", build)
    with open(d / "points.json") as f:
        got = json.load(f)
    return {(k.split()[0], int(k.split()[1]), int(k.split()[2])): v for k, v in got.items()}


def worst(meas, rail, key):
    return max(m[key] for m in meas.values() if m["win"] == rail)


@pytest.mark.parametrize("corner", CI)
@pytest.mark.parametrize("ij", POINTS)
@pytest.mark.parametrize("rail", ["X_T", "X_F"])
def test_tables_match_independent(lib, indep_points, ij, rail, corner):
    """Delay and slew, both edges: within 2 % or 1 ps of the independent
    bench. A factor of 2, an edge swapped (rise for fall), axes exchanged or
    a rail swapped is far outside that (checked below for this data)."""
    i, j = ij
    t = read(piece(lib, corner))
    m = indep_points[(corner, i, j)]
    got = {
        "dr": table(t, rail, "rising_edge", "cell_rise")[i][j],
        "tr": table(t, rail, "rising_edge", "rise_transition")[i][j],
        "df": table(t, rail, "falling_edge", "cell_fall")[i][j],
        "tf": table(t, rail, "falling_edge", "fall_transition")[i][j],
    }
    for k, v in got.items():
        want = worst(m, rail, k)
        assert indep.table_close(v, want), (rail, k, v, want)
    # the comparison separates the edges: rise and fall differ by more
    # than the tolerance here
    assert not indep.table_close(worst(m, rail, "dr"), worst(m, rail, "df"))


def test_worst_vector_is_taken(lib, indep_points):
    """X_F rises for three vectors: the table holds their largest delay, not
    their least (unequal per-vector delays at this point)."""
    t = read(piece(lib))
    i, j = POINTS[1]
    m = indep_points[(TT, i, j)]
    ds = sorted(x["df"] for x in m.values() if x["win"] == "X_F")
    assert ds[-1] - ds[0] > 0.002, ds    # unequal inputs
    v = table(t, "X_F", "falling_edge", "cell_fall")[i][j]
    assert abs(v - ds[-1]) < abs(v - ds[0])


@pytest.mark.parametrize("corner", CI)
@pytest.mark.parametrize("ij", POINTS)
def test_internal_power_matches_independent(lib, indep_points, ij, corner):
    i, j = ij
    t = read(piece(lib, corner))
    vdd = SPEC["corners"][corner]["vdd"]
    c = SPEC["liberty"]["index_2_load_pf_drive1"][j]
    sw = 0.5 * c * vdd * vdd
    for rail in ("X_T", "X_F"):
        ms = [x for x in indep_points[(corner, i, j)].values() if x["win"] == rail]
        for name, key in (("rise_power", "e_eval_pj"), ("fall_power", "e_pre_pj")):
            want = sum(x[key] for x in ms) / len(ms) - sw
            got = table(t, rail, "power", name)[i][j]
            assert abs(got - want) <= max(0.03 * abs(want), 0.0005), (rail, name, got, want)


def test_pin_capacitance_matches_independent(lib, tmp_path):
    """Input rails and CLK at the middle grid point, where the Liberty's pin
    capacitance is taken (the window of an input rail's charge ends at
    CLK's rise start, so it depends on the CLK transition)."""
    t = read(piece(lib))
    vdd = SPEC["corners"][TT]["vdd"]
    mid1 = len(SPEC["liberty"]["index_1_transition_ns"]) // 2
    mid2 = len(SPEC["liberty"]["index_2_load_pf_drive1"]) // 2
    m = indep.point(TT, SPEC["liberty"]["index_1_transition_ns"][mid1],
                    SPEC["liberty"]["index_2_load_pf_drive1"][mid2], str(tmp_path / "mid"))
    for name in ("A", "B"):
        for r in ("T", "F"):
            pin = "%s_%s" % (name, r)
            qs = [x["q_" + pin] for k, x in m.items()
                  if (k[indep.INPUTS.index(name)] == "1") == (r == "T")]
            want = max(qs) / vdd * 1e12
            got = attr(t, pin, "capacitance")
            assert abs(got - want) <= 0.05 * want, (pin, got, want)
    mid = len(SPEC["liberty"]["index_1_transition_ns"]) // 2
    q = indep.clk_charge(TT, SPEC["liberty"]["index_1_transition_ns"][mid],
                         SPEC["liberty"]["index_2_load_pf_drive1"][mid], str(tmp_path / "ck"))
    got = attr(t, "CLK", "capacitance")
    assert abs(got - q / vdd * 1e12) <= 0.05 * got, (got, q / vdd * 1e12)


@pytest.mark.parametrize("corner", CI)
def test_leakage_matches_independent(lib, tmp_path, corner):
    """Each leakage_power entry and cell_leakage_power against the settled
    phases of the independent bench's clocked run (the specification,
    section 6): CLK high at the end of an evaluate phase after two full
    periods, CLK low at the end of a hold with CLK and inputs low. A CLK-high
    figure from the metastable state of the sense pair (some uA, which a
    plain `op` finds at ss_n40C_1v60) differs by orders of magnitude."""
    t = read(piece(lib, corner))
    want = indep.leakage(corner, str(tmp_path / "leak"))
    got = {}
    for m in re.finditer(r'leakage_power \(\) \{\s*when : "([^"]+)";\s*value : ([-0-9.]+);', t):
        w = m.group(1).split("&")
        if "CLK" in w:
            key = "%d%d/clk1" % ("A_T" in w, "B_T" in w)
        else:
            key = "--/clk0"
        got[key] = float(m.group(2))
    assert set(got) == set(want)
    for k in want:
        assert abs(got[k] - want[k]) <= 0.02 * abs(want[k]) + 1e-4, (k, got[k], want[k])
    cell_leak = float(re.search(r"\n        cell_leakage_power : ([-0-9.]+);", t).group(1))
    assert cell_leak == pytest.approx(sum(want.values()) / len(want), rel=0.02)


def test_setup_matches_independent(lib, tmp_path):
    """At the written setup + 4 ps every output is correct and no delay grew
    by more than setup_pushout_pct; at setup - 4 ps some delay did (the
    written value is the largest over the vectors, so the least-setup vector
    may still pass there: at least one must fail)."""
    t = read(piece(lib))
    mid1 = len(SPEC["liberty"]["index_1_transition_ns"]) // 2
    mid2 = len(SPEC["liberty"]["index_2_load_pf_drive1"]) // 2
    s = SPEC["liberty"]["index_1_transition_ns"][mid1]
    c = SPEC["liberty"]["index_2_load_pf_drive1"][mid2]
    pct = SPEC["liberty"]["setup_pushout_pct"] / 100.0
    base = indep.point(TT, s, c, str(tmp_path / "base"))
    for pin in ("A_T", "B_F"):
        st = setup_of(t, pin)
        early = indep.point(TT, s, c, str(tmp_path / ("e" + pin)), late=(pin, st + 0.004))
        late = indep.point(TT, s, c, str(tmp_path / ("l" + pin)), late=(pin, st - 0.004))
        for k, x in early.items():
            assert x["dr"] <= base[k]["dr"] * (1 + pct), (pin, k, x["dr"], base[k]["dr"])
        assert any(x["dr"] > base[k]["dr"] * (1 + pct) for k, x in late.items()), (pin, st)


# --- reductions: min and max on unequal inputs, both orders -------------------------

@pytest.mark.parametrize("vals", [[0.1, 0.3, 0.2], [0.3, 0.2, 0.1]])
def test_reductions_both_orders(lib, vals):
    r = tcl(lib, "puts [axle::char::worst_max {%s}]; puts [axle::char::least {%s}]" % (" ".join(map(str, vals)), " ".join(map(str, vals))))
    hi, lo = map(float, r.stdout.split())
    assert hi == 0.3 and lo == 0.1


@pytest.mark.parametrize("order", ["ab", "ba"])
def test_setup_search_takes_largest_vector(lib, order, tmp_path):
    """The setup bisection on two made-up vectors with thresholds -0.03 and
    0.05 ns (in both orders) finds each threshold, and the rail's setup is
    the larger one."""
    th = {"ab": [-0.03, 0.05], "ba": [0.05, -0.03]}[order]
    script = """
proc pred {th x} { expr {$x >= $th} }
set per {}
foreach th {%s} {
    lappend per [axle::char::bisect_least_pass [list pred $th] -1.0 1.0 [axle::char::setup_steps]]
}
puts "[join $per { }] [axle::char::worst_max $per]"
""" % " ".join(map(str, th))
    r = tcl(lib, script)
    a, b, w = map(float, r.stdout.split())
    res = 2.0 / 2 ** 10
    assert abs(a - th[0]) <= res and a >= th[0]
    assert abs(b - th[1]) <= res and b >= th[1]
    assert abs(w - 0.05) <= res


def test_no_netlist_or_bad_ports_fails(lib, tmp_path):
    r = tcl(lib, "axle::characterize dpl_nand2 1 %s {%s}" % (TT, tmp_path / "none.spice"), check=False)
    assert r.returncode != 0 and "missing netlist" in r.stderr
    bad = write(tmp_path / "swap.spice", read(indep.NETLIST).replace(
        ".subckt dpl_nand2_1 A_T A_F B_T B_F CLK", ".subckt dpl_nand2_1 A_F A_T B_T B_F CLK"))
    r = tcl(lib, "axle::characterize dpl_nand2 1 %s {%s}" % (TT, bad), check=False)
    assert r.returncode != 0 and "ports" in r.stderr
    r = tcl(lib, "axle::characterize dpl_nand2 1 nocorner {%s}" % indep.NETLIST, check=False)
    assert r.returncode != 0 and "corner" in r.stderr


def test_element_line_ngspice_ignores_fails(lib, tmp_path):
    # a capacitor line without its value: ngspice warns "... is not a valid
    # capacitor instance line, ignored!" and would run without it
    text = read(indep.NETLIST)
    m = re.search(r"^(C\S+\s+\S+\s+\S+)\s+\S+.*$", text, re.M)
    if m:
        bad_text = text[:m.start()] + m.group(1) + text[m.end():]
    else:
        bad_text = text.replace(".ends", "Cbad X_T VGND\n.ends", 1)
    bad = write(tmp_path / "badcap.spice", bad_text)
    r = tcl(lib, "axle::characterize dpl_nand2 1 %s {%s}" % (TT, bad), check=False)
    assert r.returncode != 0 and ("not a valid" in r.stderr or "ignored" in r.stderr), r.stderr[-500:]


def test_merge_holds_every_piece(lib):
    for c in CI:
        t = read(lib["merged"][c])
        assert t.count('library ("axle__%s")' % c) == 1
        for cell in ("dpl_nand2_1", "dpl_tap_1", "dpl_fill_1"):
            assert t.count('cell ("%s")' % cell) == 1
        tap = re.search(r'cell \("dpl_tap_1"\) \{(.*?)\n    \}', t, re.S).group(1)
        assert "pg_pin" in tap and "timing" not in tap and re.search(r'\bpin \(', tap) is None


def test_merge_refuses_mixed_headers(lib, tmp_path):
    d = tmp_path / "pieces"
    d.mkdir()
    shutil.copy(piece(lib), d / ("dpl_nand2_1__%s.lib" % TT))
    t = read(lib["pieces"] / ("dpl_tap_1__%s.lib" % TT)).replace("nom_voltage : 1.8", "nom_voltage : 1.7")
    write(d / ("dpl_tap_1__%s.lib" % TT), t)
    r = tcl(lib, "axle::merge_liberty %s {%s} {%s}" % (TT, d, tmp_path / "m.lib"), check=False)
    assert r.returncode != 0 and "differs" in r.stderr and not (tmp_path / "m.lib").exists()


# --- reductions of the grid results on made-up data, both orders ------------------

def fake_raw(values, key):
    """A one-point raw grid of dpl_nand2: per vector, every figure 1.0 but
    KEY of the vector's winning rail (or the top-level KEY), from VALUES."""
    parts = []
    for vn, val in zip(("00", "01", "10", "11"), values):
        rail = "X_T" if vn == "11" else "X_F"
        x = {"rail": rail, "rise_delay": 1.0, "rise_trans": 1.0, "fall_delay": 1.0, "fall_trans": 1.0,
             "rise_energy_pj": 1.0, "fall_energy_pj": 1.0, "losing_max_v": 0.0}
        top = {"q_CLK": 1e-15, "q_A_T": 1e-15, "q_A_F": 1e-15, "q_B_T": 1e-15, "q_B_F": 1e-15,
               "leak_eval_nw": 1.0, "leak_eval_early_nw": 1.0}
        if key in x:
            x[key] = val
        else:
            top[key] = val
        m = "X {%s} %s" % (" ".join("%s %s" % kv for kv in x.items()),
                           " ".join("%s %r" % kv for kv in top.items()))
        parts.append("%s {%s}" % (vn, m))
    return "0 {0 {%s}}" % " ".join(parts)


@pytest.mark.parametrize("order", [(0.1, 0.3, 0.2), (0.3, 0.2, 0.1)])
@pytest.mark.parametrize("key", ["rise_delay", "fall_delay", "rise_trans", "fall_trans"])
def test_tables_take_largest_over_vectors(lib, order, key):
    """X_F rises in vectors 00, 01, 10: each delay and slew entry is the
    largest of theirs, in either order."""
    raw = fake_raw(list(order) + [0.05], key)
    r = tcl(lib, "set a [axle::char::tables dpl_nand2 {%s} 1 1]\n"
                 "puts [dict get $a X_F %s %s]\nputs [dict get $a X_T %s %s]"
            % (raw, key.split("_")[0], "delay" if "delay" in key else "trans",
               key.split("_")[0], "delay" if "delay" in key else "trans"))
    xf, xt = [float(l.strip("{} ")) for l in r.stdout.split("\n")[:2]]
    assert xf == 0.3 and xt == 0.05


@pytest.mark.parametrize("order", [(0.1, 0.4, 0.7), (0.7, 0.1, 0.4)])
def test_internal_energy_is_the_mean(lib, order):
    raw = fake_raw(list(order) + [0.9], "rise_energy_pj")
    r = tcl(lib, "puts [dict get [axle::char::tables dpl_nand2 {%s} 1 1] X_F rise energy]" % raw)
    assert float(r.stdout.strip("{} \n")) == pytest.approx(0.4)


@pytest.mark.parametrize("order", [(1e-15, 3e-15), (3e-15, 1e-15)])
def test_pin_capacitance_takes_largest(lib, order):
    """A_T rises in vectors 10 and 11 (A = 1): the pin capacitance is the
    larger charge over VDD; the charges of 00 and 01 (A_T low) are not used."""
    raw = fake_raw([9e-15, 9e-15, order[0], order[1]], "q_A_T")
    r = tcl(lib, "puts [dict get [axle::char::pin_caps dpl_nand2 {%s} 0 0 2.0] A_T]" % raw)
    assert float(r.stdout) == pytest.approx(3e-15 / 2.0 * 1e12)


@pytest.mark.parametrize("early,ok", [(1.0098, True), (1.0102, False), (0.9902, True), (0.9898, False)])
def test_leakage_settle_check(lib, early, ok):
    """The CLK-high leakage is the end-of-evaluate supply power; one vector
    whose value a quarter phase earlier differs by more than 1 % fails."""
    raw = fake_raw([1.0, 1.0, early, 1.0], "leak_eval_early_nw")
    r = tcl(lib, "puts [axle::char::leak_eval dpl_nand2 {%s} 0 0]" % raw, check=False)
    assert (r.returncode == 0) == ok, r.stderr
    if not ok:
        assert "vector 10" in r.stderr and "settled" in r.stderr


def test_area_is_sites_times_height(lib):
    """area: the definition's sites x site width x cell height, which is
    the SIZE of the committed LEF."""
    for cn, piece_file in (("dpl_nand2_1", piece(lib)),
                           ("dpl_tap_1", str(lib["pieces"] / ("dpl_tap_1__%s.lib" % TT)))):
        a = float(re.search(r"area : ([0-9.]+);", read(piece_file)).group(1))
        w, h = map(float, re.search(r"SIZE ([0-9.]+) BY ([0-9.]+) ;", read(os.path.join(ROOT, "lef", cn + ".lef"))).groups())
        assert a == pytest.approx(w * h, abs=1e-9), cn


def test_garbled_netlist_fails(lib, tmp_path):
    bad = write(tmp_path / "g.spice", read(indep.NETLIST).replace(
        "XN5 NT VPWR NF VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15", "XN5 NT VPWR NF VNB sky130_fd_pr__nofet w=0.42 l=0.15"))
    r = tcl(lib, "axle::characterize dpl_nand2 1 %s {%s}" % (TT, bad), check=False)
    assert r.returncode != 0 and "dpl_nand2_1" in r.stderr, r.stderr
