"""Level 32: characterization in the clocked steady state (the specification,
section 6; issue 5, items 1 and 8).

- The steady-state check of tcl/char.tcl (axle::char::steady_figure,
  steady_check, steady_report): a figure of the measured period and the same
  figure one period earlier agree within liberty.regen_tol_rel (and
  regen_tol_abs_ns for times) of spec.json; cases just inside and just past
  the limit on each side, for a time limited by the relative term, a time
  limited by the absolute term and an energy; a missing figure and an empty
  count fail; the largest ratio is taken in both orders.
- The leakage settle check (axle::char::leak_settled) on both sides, and a
  waveform that ends before the measured period fails.
- An evaluate-through run (issue 6, item 1): its delay from the late rail
  is one more figure of the steady-state check (each side of its limit);
  axle::char::measure on a made-up piecewise-linear waveform gives the
  output rail's 50 % rise less the late rail's, and fails when the late
  rail starts to rise before CLK is high.
- ngspice started by the package (axle::spice::start) leaves nothing in HOME:
  axle::dc_fill runs with HOME set to an empty folder, which must stay empty.
- The planted patch tests/patches/steady_dc_start.patch (the measured
  evaluation is the first one after the DC operating point): dpl_nand2
  drive 1 is characterized at tt_025C_1v80 on tests/cases/char/
  sabl_nand2_1.spice in a copy of the tree with the patch and in one
  without, each piece merged, and gate G10 (scripts/resim.py) run on each
  merged library: the patched copy must give `verdict: fail`, the unpatched
  one `verdict: pass`. The CLK arcs of each piece are also compared with
  the tests' own independent bench (tests/cases/char/indep.py, clocked
  steady state) at two table points: the unpatched piece agrees within
  indep.table_close at every arc, the patched one misses at least one.
  Both runs have HOME set to an empty folder, which must stay empty, and
  the unpatched run's steady.rpt must prove the steady state from its
  fields.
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
SPEC = json.loads((ROOT / "docs" / "spec" / "spec.json").read_text())
LIB = SPEC["liberty"]
REL = LIB["regen_tol_rel"]
ABS = LIB["regen_tol_abs_ns"]
TT = "tt_025C_1v80"
CELL = "dpl_nand2_1"
NETLIST = ROOT / "tests" / "cases" / "char" / "sabl_nand2_1.spice"
PATCH = ROOT / "tests" / "patches" / "steady_dc_start.patch"


def run_tcl(script, env=None, tree=ROOT, check=True):
    # tclsh reading its script on stdin goes on after an error: catch it and
    # exit non-zero
    full = ("lappend auto_path {%s}\nif {[catch {\npackage require axle\n%s\n} e]} "
            "{ puts stderr $e; exit 1 }\nexit 0\n" % (tree / "tcl", script))
    r = subprocess.run(["tclsh"], input=full, capture_output=True, text=True, env=env,
                       stdin=None)
    if check and r.returncode != 0:
        raise AssertionError("tclsh failed: %s\n%s" % (r.stdout[-2000:], r.stderr[-3000:]))
    return r


@pytest.fixture
def env(tmp_path):
    e = dict(os.environ)
    e["AXLE_BUILD"] = str(tmp_path / "build")
    e.pop("AXLE_VIEWS", None)
    return e


def report(path):
    lines = Path(path).read_text().splitlines()
    assert lines and re.match(r"^verdict: (pass|fail)$", lines[0]), f"{path}: no verdict line"
    d = {"verdict": lines[0].split(": ", 1)[1]}
    for line in lines[1:]:
        k, sep, v = line.partition(": ")
        assert sep, f"{path}: line '{line}' is not key: value"
        d[k] = v
    return d


# --- the steady-state check, figure by figure ----------------------------------

def figure(env, before, now, istime):
    return run_tcl("axle::char::steady_figure 10 {at a point} {X rise_delay} %r %r %d\n"
                   "puts [dict get $axle::char::steady worst_ratio]" % (before, now, int(istime)),
                   env=env, check=False)


# (before, allowance): a time where the relative term rules, a time where
# the absolute term rules, and an energy (relative term only)
CASES = {
    "time_rel": (0.1833, True),
    "time_abs": (0.0200, True),
    "energy": (0.0201, False),
}


def allowance(before, now, istime):
    a = REL * max(abs(before), abs(now))
    return max(a, ABS) if istime else a


@pytest.mark.parametrize("kind", sorted(CASES))
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("frac,ok", [(0.98, True), (1.02, False)])
def test_steady_figure_limit(env, kind, side, frac, ok):
    """Just inside the allowance passes, just past it fails, above and
    below the period before."""
    before, istime = CASES[kind]
    # the allowance depends on the larger magnitude: solve for the step
    step = allowance(before, before, istime)
    for _ in range(20):
        step = frac * allowance(before, before + side * step, istime)
    now = before + side * step
    r = figure(env, before, now, istime)
    assert (r.returncode == 0) == ok, (kind, before, now, r.stderr)
    if not ok:
        msg = r.stderr.strip().splitlines()[-1]
        assert "vector 10" in msg and "steady state" in msg, msg
        assert ("%.6g" % before) in msg and ("%.6g" % now) in msg, msg


def test_abs_term_only_for_times(env):
    """0.4 ps on a 20 ps figure is inside the time allowance (0.5 ps) and
    outside that of an energy (1 %)."""
    assert figure(env, 0.0200, 0.0204, True).returncode == 0
    assert figure(env, 0.0200, 0.0204, False).returncode != 0


@pytest.mark.parametrize("order", ["small_first", "large_first"])
def test_worst_ratio_is_the_largest(env, order):
    """Two figures with ratios about 0.2 and 0.8 of their allowance, in both
    orders: the recorded worst is the larger and names its figure."""
    a = ("{X rise_delay}", 0.2000, 0.2000 * (1 + 0.2 * REL))
    b = ("{X fall_delay}", 0.3000, 0.3000 * (1 + 0.8 * REL))
    seq = [a, b] if order == "small_first" else [b, a]
    lines = "\n".join("axle::char::steady_figure 10 {at a point} %s %r %r 1" % x for x in seq)
    r = run_tcl("axle::char::steady_reset\n%s\nputs [dict get $axle::char::steady worst_ratio]\n"
                "puts [dict get $axle::char::steady worst]\nputs [dict get $axle::char::steady compared]"
                % lines, env=env)
    worst, name, n = r.stdout.strip().splitlines()
    # the allowance is taken of the larger magnitude
    assert float(worst) == pytest.approx(0.8 / (1 + 0.8 * REL), rel=1e-9)
    assert "fall_delay" in name and int(n) == 2


def one_point(extra=None, drop=None):
    """A dict of one period's figures of dpl_nand2 for vector 11."""
    x = {"rail": "X_T", "rise_delay": 0.18, "rise_trans": 0.07, "fall_delay": 0.26,
         "fall_trans": 0.05, "rise_energy_pj": 0.02, "fall_energy_pj": 0.027, "losing_max_v": 0.0}
    top = {"q_CLK": 1e-14, "q_A_T": 1.3e-15, "q_B_T": 1.3e-15, "q_A_F": 0.0, "q_B_F": 0.0}
    if extra:
        for k, v in extra.items():
            (x if k in x else top)[k] = v
    if drop:
        (x if drop in x else top).pop(drop)
    return "X {%s} %s" % (" ".join("%s %s" % kv for kv in x.items()),
                          " ".join("%s %r" % kv for kv in top.items()))


def check(env, before, now):
    return run_tcl("axle::char::steady_reset\n"
                   "axle::char::steady_check dpl_nand2 {A 1 B 1} {at a point} {%s} {%s}\n"
                   "puts [dict get $axle::char::steady compared]" % (before, now), env=env, check=False)


def test_steady_check_counts_every_figure(env):
    r = check(env, one_point(), one_point())
    assert r.returncode == 0, r.stderr
    # six figures of the output, the charges of CLK and of the two raised rails
    assert int(r.stdout.strip()) == 9


@pytest.mark.parametrize("key", ["rise_delay", "fall_trans", "fall_energy_pj", "q_CLK", "q_B_T"])
def test_steady_check_one_figure_off(env, key):
    """One figure 3 % off while the others agree fails, naming it."""
    base = {"rise_delay": 0.18, "fall_trans": 0.05, "fall_energy_pj": 0.027, "q_CLK": 1e-14, "q_B_T": 1.3e-15}
    r = check(env, one_point(), one_point({key: base[key] * 1.03}))
    assert r.returncode != 0 and key in r.stderr and "vector 11" in r.stderr, r.stderr


@pytest.mark.parametrize("key", ["fall_delay", "q_A_T"])
def test_steady_check_missing_figure_fails(env, key):
    r = check(env, one_point(drop=key), one_point())
    assert r.returncode != 0, r.stdout


def steady_report(env, tmp_path, compared, ratio):
    d = tmp_path / "run"
    d.mkdir(exist_ok=True)
    r = run_tcl("set axle::char::steady [dict create compared %d worst_ratio %r worst {vector 11 x}]\n"
                "axle::char::steady_report {%s} %s %s" % (compared, ratio, d, CELL, TT),
                env=env, check=False)
    return r, d / "steady.rpt"


@pytest.mark.parametrize("compared,ratio,ok", [(900, 0.5, True), (900, 1.0, True),
                                                (900, 1.001, False), (0, 0.0, False)])
def test_steady_report(env, tmp_path, compared, ratio, ok):
    """The report passes only with figures compared and none past its
    allowance; its fields carry the verdict."""
    r, rpt = steady_report(env, tmp_path, compared, ratio)
    assert (r.returncode == 0) == ok, r.stderr
    d = report(rpt)
    assert d["verdict"] == ("pass" if ok else "fail")
    assert int(d["compared"]) == compared and float(d["worst_ratio"]) == ratio
    assert float(d["tol_rel"]) == REL and float(d["tol_abs_ns"]) == ABS
    assert int(d["warm_periods"]) >= 2


# --- leakage settle check, and a waveform without the measured period --------------

@pytest.mark.parametrize("early,ok", [(1.0098, True), (1.0102, False), (0.9902, True), (0.9898, False)])
def test_leak_settled(env, early, ok):
    r = run_tcl("axle::char::leak_settled 01 {a held precharge} 1.0 %r" % early, env=env, check=False)
    assert (r.returncode == 0) == ok, r.stderr
    if not ok:
        assert "vector 01" in r.stderr and "settled" in r.stderr


def test_wave_ending_before_the_measured_period_fails(env):
    """A waveform that stops inside the warm-up periods cannot be measured."""
    r = run_tcl("""
set tm [axle::char::timing tt_025C_1v80 0.05]
set t {0 1e-9 2e-9}
set z {0 0 0}
set w [dict create time $t v(clk) {0 1.8 0} v(x_t) $z v(x_f) $z i(vvpwr) $z i(vvpb) $z \
    i(vin_clk) $z i(vin_a_t) $z i(vin_a_f) $z i(vin_b_t) $z i(vin_b_f) $z]
axle::char::measure dpl_nand2 tt_025C_1v80 $tm $w {A 1 B 1} 0.005 {at a point}
""", env=env, check=False)
    assert r.returncode != 0 and "ends at" in r.stderr, r.stderr


def test_bench_timing_from_spec(env):
    """The period is the functional one of the corner, with two warm-up
    periods before the measured one, and the run ends at the CLK rise
    after the measured precharge."""
    for corner, per in SPEC["functional"]["period_ns"].items():
        s = LIB["index_1_transition_ns"][0]
        r = run_tcl("set tm [axle::char::timing %s %r]\nputs \"[dict get $tm T] [dict get $tm warm] "
                    "[dict get $tm tstop] [dict get $tm R]\"" % (corner, s), env=env)
        T, warm, tstop, R = map(float, r.stdout.split())
        assert T == pytest.approx(per) and warm >= 2
        assert tstop == pytest.approx((warm + 1) * T + T / 2 - R / 2)


# --- item 8: nothing of an ngspice run in HOME ---------------------------------------

def test_ngspice_leaves_home_empty(tmp_path):
    """axle::dc_fill starts ngspice through axle::spice::start; HOME is an
    empty folder before and must be empty after."""
    home = tmp_path / "home"
    home.mkdir()
    net = tmp_path / "fill.spice"
    net.write_text("* a fill cell: no devices\n.subckt dpl_fill_1 VGND VNB VPB VPWR\n.ends\n")
    e = dict(os.environ, HOME=str(home), AXLE_BUILD=str(tmp_path / "build"))
    r = run_tcl("axle::dc_fill dpl_fill_1 {%s} {%s}" % (net, tmp_path / "g5.rpt"), env=e, check=False)
    assert (tmp_path / "build" / "run").is_dir(), f"no ngspice run folder: {r.stderr[-500:]}"
    assert r.returncode == 0, r.stderr[-800:]
    left = sorted(p.name for p in home.iterdir())
    assert left == [], f"ngspice left {left} in HOME"


# --- the planted DC start, caught by G10 -----------------------------------------------

def copy_tree(dst):
    tree.copy_tree(ROOT, dst)


def dc_start_case(folder, patched):
    """Copy (and patch), characterize at tt into the copy's build, merge,
    run G10; returns a dict of what was done."""
    copy = folder / "tree"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    copy_tree(copy)
    home = folder / "home"
    home.mkdir()
    build = copy / "build"
    res = {"copy": copy, "build": build, "home": home, "patch_rc": None, "patch_out": ""}
    if patched:
        r = subprocess.run(["patch", "-p1", "--batch", "--no-backup-if-mismatch", "-i", str(PATCH)],
                           cwd=copy, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        res["patch_rc"], res["patch_out"] = r.returncode, r.stdout + r.stderr
        if r.returncode != 0:
            return res
    env = {k: v for k, v in os.environ.items() if k not in ("AXLE_VIEWS", "MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    env.update(HOME=str(home), AXLE_BUILD=str(build))
    pieces = build / "pieces"
    merged = build / f"axle__{TT}.lib"
    r = run_tcl("axle::char_corners dpl_nand2 1 {%s} {%s} {%s}\naxle::merge_liberty %s {%s} {%s}"
                % (NETLIST, TT, pieces, TT, pieces, merged), env=env, tree=copy, check=False)
    res["char_rc"], res["char_out"] = r.returncode, r.stdout + r.stderr
    rpt = build / "reports" / "G10" / f"{CELL}__{TT}.rpt"
    r = subprocess.run([os.environ.get("PYTHON", "python3"), str(copy / "scripts" / "resim.py"),
                        "--cell", CELL, "--netlist", str(NETLIST), "--lib", str(merged),
                        "--corner", TT, "--report", str(rpt)],
                       env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    res["g10_rc"], res["g10_out"], res["g10_report"] = r.returncode, r.stdout + r.stderr, rpt
    res["steady"] = build / "run" / f"char_{CELL}__{TT}" / "steady.rpt"
    res["merged"] = merged
    return res


def dc_start_once(root, case):
    """Each case runs once per session: under pytest-xdist every worker may
    ask for it; the first takes the lock and runs it, the others read its
    result file."""
    with open(root / f"{case}.lock", "w") as fh:
        fcntl.flock(fh, fcntl.LOCK_EX)
        done = root / f"{case}.json"
        if not done.exists():
            res = dc_start_case(root / case, case == "patched")
            tmp = done.with_suffix(".tmp")
            tmp.write_text(json.dumps({k: str(v) for k, v in res.items()}))
            tmp.rename(done)
        res = json.loads(done.read_text())
    for k in ("copy", "build", "home", "steady", "merged", "g10_report"):
        if k in res:
            res[k] = Path(res[k])
    for k in ("patch_rc", "char_rc", "g10_rc"):
        if res.get(k) not in (None, "None"):
            res[k] = int(res[k])
    return res


@pytest.fixture(scope="module")
def dc_start(tmp_path_factory):
    base = tmp_path_factory.getbasetemp()
    # under pytest-xdist the workers' folders share one parent
    root = (base.parent if os.environ.get("PYTEST_XDIST_WORKER") else base) / "dc_start32"
    root.mkdir(exist_ok=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        futs = {k: pool.submit(dc_start_once, root, k) for k in ("patched", "plain")}
        return {k: f.result() for k, f in futs.items()}


def test_dc_start_patch_header():
    head = []
    for line in PATCH.read_text().splitlines():
        if line.startswith("--- "):
            break
        head.append(line)
    assert head and head[0].startswith("DELIBERATE TEST BUG"), f"{PATCH.name}: first line"
    assert any(l.startswith("Must be caught by:") and "G10" in l for l in head), f"{PATCH.name}: no G10"
    targets = [l.split()[1] for l in PATCH.read_text().splitlines() if l.startswith("+++ ")]
    assert targets == ["b/tcl/char.tcl"], targets


def test_dc_start_plain_copy_passes_g10(dc_start):
    res = dc_start["plain"]
    assert res["char_rc"] == 0, res["char_out"][-1500:]
    assert re.search(r"characterization %s %s: \d+ transients, \d+ figures in the clocked steady state" % (CELL, TT),
                     res["char_out"]), res["char_out"][-800:]
    d = report(res["steady"])
    assert d["verdict"] == "pass" and int(d["compared"]) > 0 and float(d["worst_ratio"]) <= 1.0, d
    assert int(d["warm_periods"]) >= 2, d
    g = report(res["g10_report"])
    assert g["verdict"] == "pass", (g, res["g10_out"][-800:])
    assert res["g10_rc"] == 0, res["g10_out"][-800:]


def test_dc_start_patch_fails_g10(dc_start):
    res = dc_start["patched"]
    assert res["patch_rc"] == 0, f"{PATCH.name} does not apply:\n{res['patch_out']}"
    assert res["char_rc"] == 0, res["char_out"][-1500:]
    d = report(res["steady"])
    assert int(d["warm_periods"]) == 0 and int(d["compared"]) == 0, d
    g = report(res["g10_report"])
    assert g["verdict"] == "fail", (g, res["g10_out"][-800:])
    assert res["g10_rc"] != 0


# --- the DC start against the tests' own independent bench ----------------------
# tests/cases/char/indep.py measures each vector in the clocked steady state
# (tests/test_30_liberty.py compares every table type with it). The patched
# copy's CLK arcs must miss it at the points of DC_POINTS, where the plain
# copy's match it within indep.table_close.

DC_POINTS = [(1, 3), (4, 0)]   # (index_1, index_2) positions, unequal


@pytest.fixture(scope="module")
def indep_tt(tmp_path_factory):
    sys.path.insert(0, str(ROOT / "tests" / "cases" / "char"))
    sys.path.insert(0, str(ROOT / "scripts"))
    import indep  # noqa: E402
    import resim  # noqa: E402
    d = tmp_path_factory.mktemp("indep_dc")
    out = {}
    for i, j in DC_POINTS:
        s = LIB["index_1_transition_ns"][i]
        c = LIB["index_2_load_pf_drive1"][j]
        out[(i, j)] = indep.point(TT, s, c, str(d / ("p%d%d" % (i, j))))
    return indep, resim, out


def arc_misses(indep, resim, piece, meas):
    """(entry, table, bench) of the CLK arcs of both rails and edges that
    lie outside indep.table_close."""
    misses, n = [], 0
    for (i, j), m in meas.items():
        for rail in ("X_T", "X_F"):
            for ttype, name, key in (("rising_edge", "cell_rise", "dr"), ("falling_edge", "cell_fall", "df")):
                _, _, rows = resim.liberty_table(str(piece), CELL, rail, ttype, name)
                want = max(v[key] for v in m.values() if v["win"] == rail)
                n += 1
                if not indep.table_close(rows[i][j], want):
                    misses.append(("%s %s [%d][%d]" % (rail, name, i, j), rows[i][j], want))
    assert n == 4 * len(meas)
    return misses


def test_dc_start_plain_copy_matches_independent(dc_start, indep_tt):
    indep, resim, meas = indep_tt
    res = dc_start["plain"]
    assert res["char_rc"] == 0, res["char_out"][-1500:]
    piece = res["build"] / "pieces" / f"{CELL}__{TT}.lib"
    assert arc_misses(indep, resim, piece, meas) == []


def test_dc_start_patch_fails_independent(dc_start, indep_tt):
    indep, resim, meas = indep_tt
    res = dc_start["patched"]
    assert res["patch_rc"] == 0 and res["char_rc"] == 0, res.get("char_out", "")[-1500:]
    piece = res["build"] / "pieces" / f"{CELL}__{TT}.lib"
    misses = arc_misses(indep, resim, piece, meas)
    assert misses, "the DC-start Liberty agrees with the steady-state bench at every compared CLK arc"
    print("DC-start misses:", misses)


@pytest.mark.parametrize("case", ["plain", "patched"])
def test_dc_start_runs_leave_home_empty(dc_start, case):
    left = sorted(p.name for p in dc_start[case]["home"].iterdir())
    assert left == [], f"{case}: the characterization and G10 left {left} in HOME"


# --- evaluate-through runs: the steady-state check and the late rail ----------------

def thru_point(d):
    """one_point() of an evaluate-through run: X's figures hold thru_delay D."""
    p = one_point()
    assert p.startswith("X {rail X_T ")
    return p.replace("X {rail X_T ", "X {rail X_T thru_delay %r " % d, 1)


def test_steady_check_counts_the_through_delay(env):
    """A run with a late rail (an evaluate-through run) also compares its
    delay from the late rail: one figure more than a CLK run."""
    r = check(env, thru_point(0.19), thru_point(0.19))
    assert r.returncode == 0, r.stderr
    assert int(r.stdout.strip()) == 10


@pytest.mark.parametrize("f,ok", [(1.0098, True), (1.0102, False), (0.9902, True), (0.9898, False)])
def test_steady_check_through_delay_limit(env, f, ok):
    """The through delay of the measured period against the period before:
    just inside and just past the relative allowance (1 % of 0.19 ns is
    larger than 0.5 ps), each side."""
    r = check(env, thru_point(0.19), thru_point(0.19 * f))
    assert (r.returncode == 0) == ok, r.stderr
    if not ok:
        assert "thru_delay" in r.stderr and "vector 11" in r.stderr, r.stderr


def late_wave(corner, slew, delay, late_start=None):
    """A made-up waveform of a through run of dpl_nand2, vector 11, A_T
    late: piecewise linear (exact at its breakpoints), in the bench's
    timing (axle::char::through_timing); X_T crosses 50 % DELAY ns after
    A_T does in every period. LATE_START overrides the start of A_T's ramp
    after CLK's 50 % point. Returns (tm-script, wave-script)."""
    vdd = SPEC["corners"][corner]["vdd"]
    frac = (LIB["slew_upper_pct"] - LIB["slew_lower_pct"]) / 100.0
    T0 = SPEC["functional"]["period_ns"][corner]
    R = SPEC["functional"]["input_slew_ns"] / frac
    Rl = slew / frac
    start = R / 2 + SPEC["functional"]["input_lead_ns"] if late_start is None else late_start
    H = max(T0 / 2, R / 2 + SPEC["functional"]["input_lead_ns"] + Rl + T0 / 8)
    T = 2 * H
    tr = 0.05
    sig = {"clk": [(0, 0)], "a_t": [(0, 0)], "b_t": [(0, 0)], "x_t": [(0, 0)]}
    for k in range(3):
        r50, f50 = k * T + H, (k + 1) * T
        sig["clk"] += [(r50 - R / 2, 0), (r50 + R / 2, vdd), (f50 - R / 2, vdd), (f50 + R / 2, 0)]
        a0 = r50 + start
        sig["a_t"] += [(a0, 0), (a0 + Rl, vdd), (f50 - R / 2, vdd), (f50 + R / 2, 0)]
        b50 = r50 - SPEC["functional"]["input_lead_ns"]
        sig["b_t"] += [(b50 - R / 2, 0), (b50 + R / 2, vdd), (f50 - R / 2, vdd), (f50 + R / 2, 0)]
        x50 = a0 + Rl / 2 + delay
        sig["x_t"] += [(x50 - tr / 2, 0), (x50 + tr / 2, vdd), (f50 + 0.1 - tr / 2, vdd), (f50 + 0.1 + tr / 2, 0)]
    tend = 3 * T + H
    times = sorted({t for pts in sig.values() for t, _ in pts} | {tend})

    def at(pts, t):
        for (ta, va), (tb, vb) in zip(pts, pts[1:]):
            if ta <= t <= tb:
                return va if tb == ta else va + (vb - va) * (t - ta) / (tb - ta)
        return pts[-1][1]
    cols = {"time": [t * 1e-9 for t in times]}
    for n, pts in sig.items():
        cols["v(%s)" % n] = [at(pts, t) for t in times]
    zero = [0.0] * len(times)
    cols["v(x_f)"] = zero
    for n in ("i(vvpwr)", "i(vvpb)", "i(vin_clk)", "i(vin_a_t)", "i(vin_a_f)", "i(vin_b_t)", "i(vin_b_f)"):
        cols[n] = zero
    w = "set w [dict create %s]" % " ".join("{%s} {%s}" % (k, " ".join(repr(x) for x in v)) for k, v in cols.items())
    tm = "set tm [axle::char::through_timing %s %r]\ndict set tm late A_T\n" % (corner, slew)
    if late_start is not None:
        tm += "dict set tm late_start %r\n" % late_start
    return tm, w


@pytest.mark.parametrize("delay", [0.19, -0.1])
def test_through_delay_is_from_the_late_rail(env, delay):
    """measure (both periods) gives thru_delay = the output rail's 50 %
    rise less the late rail's 50 % rise (a negative one too: a slow input
    ramp may cross 50 % after the output does), and the late rail's start
    to its 50 % point."""
    tm, w = late_wave(TT, 0.6, delay)
    r = run_tcl(tm + w + "\nset m [axle::char::measure dpl_nand2 %s $tm $w {A 1 B 1} 0.005 {at a point}]\n"
                "puts \"[dict get $m X thru_delay] [dict get $m late_start_to_50]\"" % TT, env=env)
    d, s50 = map(float, r.stdout.split())
    frac = (LIB["slew_upper_pct"] - LIB["slew_lower_pct"]) / 100.0
    assert d == pytest.approx(delay, abs=1e-9)
    assert s50 == pytest.approx(0.6 / frac * 0.49, abs=1e-9)


def test_late_rail_before_clk_is_high_fails(env):
    """A late rail that starts to rise while CLK is still on its ramp (its
    start at CLK's 50 % point) fails."""
    tm, w = late_wave(TT, 0.6, 0.19, late_start=0.0)
    r = run_tcl(tm + w + "\naxle::char::measure dpl_nand2 %s $tm $w {A 1 B 1} 0.005 {at a point}" % TT,
                env=env, check=False)
    assert r.returncode != 0 and "before CLK is high" in r.stderr and "A_T" in r.stderr, r.stderr
