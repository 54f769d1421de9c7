"""Level 60: the block works after extraction (the specification, section
10.2; gate G12): flow/common/blocksim.py and its report, re-judged by
scripts/summary.py.

The judgement runs on the hand-made waveforms of tests/cases/block
(make_blockwaves.py, a stream written there apart from blocksim.py), the
Verilog model's samples (model_<corner>.txt, what iverilog gives; checked
here against a fresh iverilog run and against the function of spine3) and
the STA figures sta_<corner>.txt:

- the ideal waveforms pass at each corner, with the arrivals the waveforms
  were drawn with;
- OpenSTA's arrival just inside and just past block.sta_vs_sim_tol (a
  fraction of OpenSTA's arrival) on each side (OpenSTA above and below the
  simulation), for each case, output rail and corner; the summary's rule
  agrees at each point;
- one simulated phase with one wrong rail (a case file) fails; the model
  disagreeing in one phase fails;
- a truncated, garbled or missing waveform, a missing output rail, bad
  model samples, and a missing, garbled or truncated STA figure fail;
- the latest arrival on unequal arrivals in both orders (the judgement and
  the summary's rule fail when min and max change places);
- the steady-state check just inside and just past its tolerance;
- the deck's stimulus (read back from the deck of the real run) against
  the specification's values, written here;
- the real run of `make check` (build/blocks/spine3): each corner's report
  passes, and its arrivals agree with an independent ngspice deck (one
  instance of the extracted block per vector and case, measured with
  .meas) within 1 % or 1 ps;
- a copy of the Liberty without the evaluate-through arcs (a patch) makes
  the comparison fail, and the tree's Liberty passes it.
"""
import importlib.util
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPECFILE = ROOT / "docs" / "spec" / "spec.json"
SPEC = json.loads(SPECFILE.read_text())
BUILD = Path(os.environ.get("AXLE_BUILD") or ROOT / "build")
CASES = ROOT / "tests" / "cases" / "block"
COMMON = ROOT / "flow" / "common"
BLOCKSIM = COMMON / "blocksim.py"
VERILOG = ROOT / "flow" / "spine3" / "spine3.v"
OUT = BUILD / "blocks" / "spine3"
CI = SPEC["ci_corners"]
TOL = SPEC["block"]["sta_vs_sim_tol"]
PATCH = ROOT / "tests" / "patches" / "blocksim_no_through_arcs.patch"

sys.path.insert(0, str(CASES))
import make_blockwaves as mw  # noqa: E402
import make_noarcs_patch as mnp  # noqa: E402


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    m = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(m)
    return m


summary = load("summary_mod", ROOT / "scripts" / "summary.py")
blocksim = load("blocksim_mod", BLOCKSIM)


sys.path.insert(0, str(ROOT / "tests" / "cases" / "block"))
import rpt  # noqa: E402  (the block tests' run and report helpers)


def run(cmd, **kw):
    return rpt.run(cmd, timeout=900, **kw)


report = rpt.report


@pytest.fixture(scope="module")
def sdc(tmp_path_factory):
    p = tmp_path_factory.mktemp("sdc") / "spine3.sdc"
    r = run(["tclsh", COMMON / "spec.tcl", "sdc", "spine3", p])
    assert r.returncode == 0, r.stderr
    return p


def judge(tmp, sdc, corner, wave=None, model=None, sta=None, name="sim.rpt"):
    out = tmp / name
    r = run(["python3", BLOCKSIM, "judge", "--block", "spine3", "--corner", corner, "--spec", SPECFILE,
             "--verilog", VERILOG, "--sta", sta or CASES / f"sta_{corner}.txt", "--sdc", sdc,
             "--wave", wave or CASES / f"sim_{corner}.dat", "--model", model or CASES / f"model_{corner}.txt",
             "--out", out])
    assert r.returncode == 0, r.stderr
    return report(out), out


def wave(tmp, corner, name="w.dat", **kw):
    p = tmp / name
    p.write_text(mw.text(mw.ideal(corner, **kw)))
    return p


def with_lines(src, dst, changes):
    """Copy a `key: value` file with keys changed (None: line removed)."""
    out = []
    for l in Path(src).read_text().splitlines():
        k = l.split(":", 1)[0]
        if k in changes:
            if changes[k] is None:
                continue
            l = f"{k}: {changes[k]}"
        out.append(l)
    Path(dst).write_text("\n".join(out) + "\n")
    return dst


def rejudge(path, corner):
    """The summary's rule for a sim report: None when it holds, else the miss."""
    v, f, lines, why = summary.read_report(str(path))
    assert v is not None, why
    ctx = {"gate": "G12", "subject": "spine3", "spec": SPEC, "lines": lines, "path": str(path), "since": None}
    if v != "pass":
        return "verdict " + v
    try:
        summary.sim_rule(corner)(f, ctx)
    except summary.Miss as e:
        return str(e)
    return None


def sta_value(corner, case, rail):
    for l in (CASES / f"sta_{corner}.txt").read_text().splitlines():
        if l.startswith(f"arrival_{case}_{rail}_ns:"):
            return float(l.split(":")[1])
    raise AssertionError(f"no arrival_{case}_{rail}_ns in sta_{corner}.txt")


# --------------------------------------------------------------------------
# the case files
# --------------------------------------------------------------------------
def test_waves_are_current():
    """The committed .dat files are what make_blockwaves.py writes from the
    current specification values."""
    for name, kw in mw.FILES.items():
        assert (CASES / name).read_text() == mw.text(mw.ideal(**kw)), name


def model_times(corner):
    """Sample times of every judged window and the model value spine3's
    function gives there, from the stream of make_blockwaves.py."""
    T = SPEC["functional"]["period_ns"][corner]
    win = SPEC["functional"]["window_pct_of_phase"] / 100.0 * T / 2
    out = []
    per = mw.periods()
    for k, (case, v, rep) in enumerate(per):
        for end, vals in ((k * T + T / 2, "0 0"), ((k + 1) * T, "1 0" if v == "1111" else "0 1")):
            out += [(end - win, vals), (end - 0.001, vals)]
    end = len(per) * T + T / 2
    out += [(end - win, "0 0"), (end - 0.001, "0 0")]
    return out


@pytest.mark.parametrize("corner", CI)
def test_model_samples_are_the_function(corner):
    """model_<corner>.txt holds, at every judged window's start and 1 ps
    before its end, the rails of Y = A & B & C & D (both low in precharge)."""
    lines = (CASES / f"model_{corner}.txt").read_text().splitlines()
    assert lines[0].split() == ["time", "Y_T", "Y_F"]
    want = model_times(corner)
    assert len(lines) - 1 == len(want)
    for l, (t, vals) in zip(lines[1:], want):
        w = l.split()
        assert abs(float(w[0]) - t) < 1e-6 and " ".join(w[1:]) == vals, (l, t, vals)


@pytest.mark.parametrize("corner", CI)
def test_model_samples_are_what_iverilog_gives(tmp_path, corner):
    """The block's Verilog model and the committed cell models, run now by
    iverilog/vvp on blocksim.py's testbench, print model_<corner>.txt."""
    tb = tmp_path / "tb.v"
    ins, outs = blocksim.block_ports(str(VERILOG), "spine3", SPEC["sdc"]["clock"]["port"])
    tb.write_text(blocksim.testbench(SPEC, corner, "spine3", ins, outs))
    exe = tmp_path / "tb.vvp"
    r = run(["iverilog", "-g2005", "-gspecify", "-o", exe, tb, VERILOG, ROOT / "verilog" / "dpl_nand2_1.v"])
    assert r.returncode == 0 and not r.stderr.strip(), r.stderr
    r = run(["vvp", "-n", exe])
    assert r.returncode == 0, r.stderr
    got = [l for l in r.stdout.splitlines() if l.strip() and "$finish called" not in l]
    assert got == (CASES / f"model_{corner}.txt").read_text().splitlines()


# --------------------------------------------------------------------------
# the judgement on hand-made waveforms
# --------------------------------------------------------------------------
@pytest.mark.parametrize("corner", CI)
def test_ideal_passes(tmp_path, sdc, corner):
    rep, out = judge(tmp_path, sdc, corner)
    assert rep["verdict"] == "pass", rep["reason"]
    n_per = len(mw.periods())
    assert rep["periods"] == str(n_per) and rep["phases"] == str(2 * n_per + 1)
    assert rep["phases_failed"] == "0" and rep["vectors"] == "16" and rep["comparisons"] == "4"
    assert rep["comparisons_failed"] == "0" and rep["arrivals"] == "32"
    arr = mw.arrivals(corner)
    for case in mw.CASES:
        ys = [a for (c, v), a in arr.items() if c == case and v != "1111"]
        assert abs(float(rep[f"sim_{case}_Y_F_ns"]) - max(ys)) < 2e-6
        assert abs(float(rep[f"sim_{case}_Y_T_ns"]) - arr[(case, "1111")]) < 2e-6
        for r in ("Y_T", "Y_F"):
            assert float(rep[f"sta_{case}_{r}_ns"]) == sta_value(corner, case, r)
    assert rep["derate_late"] == "%g" % SPEC["derate"]["late"]
    assert rep["derate_early"] == "%g" % SPEC["derate"]["early"]
    assert rejudge(out, corner) is None


def ceil6(x):
    return round(x + 0.5e-6, 6)


def floor6(x):
    return round(x - 0.5e-6, 6)


@pytest.mark.parametrize("corner", CI)
@pytest.mark.parametrize("case", mw.CASES)
@pytest.mark.parametrize("rail", ["Y_T", "Y_F"])
@pytest.mark.parametrize("side", ["sta_above", "sta_below"])
def test_tolerance_each_side(tmp_path, sdc, corner, case, rail, side):
    """OpenSTA's arrival one microsecond of a ns inside and outside the
    limit |sim - sta| <= tol * sta: above the simulation (sta <= sim /
    (1 - tol)) and below it (sta >= sim / (1 + tol)). Only that comparison
    changes; the summary's rule agrees."""
    arr = mw.arrivals(corner)
    sim = arr[(case, "1111")] if rail == "Y_T" else max(a for (c, v), a in arr.items() if c == case and v != "1111")
    if side == "sta_above":
        edge = sim / (1 - TOL)
        inside, past = floor6(edge) - 1e-6, ceil6(edge) + 1e-6
    else:
        edge = sim / (1 + TOL)
        inside, past = ceil6(edge) + 1e-6, floor6(edge) - 1e-6
    key = f"arrival_{case}_{rail}_ns"
    for value, ok in ((inside, True), (past, False)):
        sta = with_lines(CASES / f"sta_{corner}.txt", tmp_path / "sta.txt", {key: "%.6f" % value})
        rep, out = judge(tmp_path, sdc, corner, sta=sta, name=f"{ok}.rpt")
        assert (rep["verdict"] == "pass") == ok, (value, rep["reason"])
        assert rep["comparisons_failed"] == ("0" if ok else "1")
        if not ok:
            assert f"{case}_{rail}:" in rep["reason"]
        assert (rejudge(out, corner) is None) == ok
    # the summary's rule alone, on the passing report with the figure moved past
    good = tmp_path / "True.rpt"
    bad = with_lines(good, tmp_path / "edited.rpt", {f"sta_{case}_{rail}_ns": "%.6f" % past,
                                                    f"diff_{case}_{rail}_ns": "%.6f" % (sim - past),
                                                    f"allowed_{case}_{rail}_ns": "%.6f" % (TOL * past)})
    miss = rejudge(bad, corner)
    assert miss is not None and f"sim_{case}_{rail}_ns" in miss, miss


def test_wrong_rail_phase_fails(tmp_path, sdc):
    """sim_wrong_rail: in one evaluate phase (case lead, vector 0011, its
    measured period) Y_T rises beside Y_F; that phase alone fails."""
    corner = CI[0]
    rep, out = judge(tmp_path, sdc, corner, wave=CASES / f"sim_wrong_rail_{corner}.dat")
    assert rep["verdict"] == "fail"
    assert rep["phases_failed"] == "1"
    assert rep["first_failure"].startswith(f"evaluate {mw.WRONG_K} vector 0011 case lead")
    assert "Y_T" in rep["first_failure"]
    assert rejudge(out, corner) is not None


@pytest.mark.parametrize("corner", CI)
def test_model_disagreeing_fails(tmp_path, sdc, corner):
    """A valid simulated phase that is not what the model gives fails: the
    model's samples of one evaluate phase (vector 0000 of case sdc) swapped
    to Y_T high."""
    lines = (CASES / f"model_{corner}.txt").read_text().splitlines()
    T = SPEC["functional"]["period_ns"][corner]
    k = 16 * 3  # the first period of case sdc, vector 0000
    end = (k + 1) * T
    n = 0
    for i, l in enumerate(lines[1:], start=1):
        t = float(l.split()[0])
        if end - T / 2 < t < end:
            assert l.endswith(" 0 1"), l
            lines[i] = l[:-4] + " 1 0"
            n += 1
    assert n == 2
    m = tmp_path / "model.txt"
    m.write_text("\n".join(lines) + "\n")
    rep, _ = judge(tmp_path, sdc, corner, model=m)
    assert rep["verdict"] == "fail" and rep["phases_failed"] == "1"
    assert rep["first_failure"].startswith(f"evaluate {k} vector 0000 case sdc")


@pytest.mark.parametrize("case", ["truncated", "no_y_f", "no_y_t", "no_clk", "garbled", "missing", "no_header",
                                  "short_row"])
def test_bad_waveform_fails(tmp_path, sdc, case):
    corner = CI[0]
    if case == "truncated":
        w = wave(tmp_path, corner, cut_ns=1.0)
    elif case in ("no_y_f", "no_y_t", "no_clk"):
        w = wave(tmp_path, corner, drop={"no_y_f": "v(y_f)", "no_y_t": "v(y_t)", "no_clk": "v(clk)"}[case])
    elif case == "missing":
        w = tmp_path / "none.dat"
    else:
        w = wave(tmp_path, corner)
        lines = w.read_text().splitlines()
        if case == "garbled":
            lines[100] = lines[100].replace("e-", "x-", 1)
        elif case == "no_header":
            lines = lines[1:]
        elif case == "short_row":
            lines[100] = " ".join(lines[100].split()[:-1])
        w.write_text("\n".join(lines) + "\n")
    rep, _ = judge(tmp_path, sdc, corner, wave=w)
    assert rep["verdict"] == "fail" and "error" in rep, rep
    assert len(rep["error"].splitlines()) == 1 and "spine3" in rep["error"]


@pytest.mark.parametrize("case", ["missing", "truncated", "garbled", "x_value", "moved", "header"])
def test_bad_model_samples_fail(tmp_path, sdc, case):
    corner = CI[0]
    src = (CASES / f"model_{corner}.txt").read_text().splitlines()
    m = tmp_path / "model.txt"
    if case == "missing":
        m = tmp_path / "none.txt"
    else:
        if case == "truncated":
            src = src[:-2]
        elif case == "garbled":
            src[5] = src[5].replace(".", ",", 1)
        elif case == "x_value":
            src[5] = src[5][:-1] + "x"
        elif case == "moved":
            w = src[5].split()
            src[5] = " ".join(["%.6f" % (float(w[0]) + 0.01)] + w[1:])
        elif case == "header":
            src[0] = "time Y_F Y_T"
        m.write_text("\n".join(src) + "\n")
    rep, _ = judge(tmp_path, sdc, corner, model=m)
    assert rep["verdict"] == "fail"


@pytest.mark.parametrize("case", ["missing_line", "not_number", "none", "truncated", "wrong_corner",
                                  "missing_file", "delay_sdc", "delay_lead", "no_delay"])
def test_bad_sta_figure_fails(tmp_path, sdc, case):
    corner = CI[0]
    src = CASES / f"sta_{corner}.txt"
    f = tmp_path / "sta.txt"
    if case == "missing_line":
        with_lines(src, f, {"arrival_sdc_Y_T_ns": None})
    elif case == "not_number":
        with_lines(src, f, {"arrival_lead_Y_F_ns": "0.4x"})
    elif case == "none":
        with_lines(src, f, {"arrival_sdc_Y_F_ns": "none"})
    elif case == "truncated":
        f.write_text("\n".join(src.read_text().splitlines()[:-1]) + "\n")
    elif case == "wrong_corner":
        with_lines(src, f, {"corner": CI[1]})
    elif case == "missing_file":
        f = tmp_path / "none.txt"
    elif case == "delay_sdc":
        with_lines(src, f, {"input_delay_sdc_ns": "%.6f" % (SPEC["sdc"]["input_delay_ns"] + 0.01)})
    elif case == "delay_lead":
        with_lines(src, f, {"input_delay_lead_ns": "%.6f" % SPEC["functional"]["input_lead_ns"]})
    elif case == "no_delay":
        with_lines(src, f, {"input_delay_lead_ns": None})
    rep, out = judge(tmp_path, sdc, corner, sta=f)
    assert rep["verdict"] == "fail"
    # the functional figures stay in the report
    assert rep["phases_failed"] == "0"
    assert rejudge(out, corner) is not None


def test_sdc_derate_not_the_specification_fails(tmp_path, sdc):
    s = tmp_path / "x.sdc"
    s.write_text(sdc.read_text().replace("set_timing_derate -late %s" % SPEC["derate"]["late"],
                                         "set_timing_derate -late 1.0"))
    assert s.read_text() != sdc.read_text()
    rep, _ = judge(tmp_path, s, CI[0])
    assert rep["verdict"] == "fail" and "derate" in rep["reason"]


@pytest.mark.parametrize("order", ["first", "last"])
def test_latest_arrival_is_the_greatest(tmp_path, sdc, order):
    """Y_F of case lead at 0.30 ns for every vector but one at 0.36 ns, that
    one first (0000) or last (1110) of the Y_F vectors: the judged arrival
    is 0.36 ns. OpenSTA at 0.36 ns passes, at 0.30 ns fails (with min taken
    for max both would change). The summary's rule fails a report whose
    figure is the least of its lines, in both orders."""
    corner = CI[0]
    s = mw.scale(corner)
    hi_vec = "0000" if order == "first" else "1110"
    arr = mw.arrivals(corner, {("lead", v): round(0.30 * s, 6) for v in mw.VECTORS if v != "1111"})
    arr[("lead", hi_vec)] = round(0.36 * s, 6)
    w = wave(tmp_path, corner, arr=arr)
    for sta_v, ok in ((0.36 * s, True), (0.30 * s, False)):
        sta = with_lines(CASES / f"sta_{corner}.txt", tmp_path / "sta.txt", {"arrival_lead_Y_F_ns": "%.6f" % sta_v})
        rep, out = judge(tmp_path, sdc, corner, wave=w, sta=sta, name=f"{ok}.rpt")
        assert abs(float(rep["sim_lead_Y_F_ns"]) - 0.36 * s) < 2e-6
        assert rep["sim_lead_Y_F_vector"] == hi_vec
        assert (rep["verdict"] == "pass") == ok, rep["reason"]
    good = tmp_path / "True.rpt"
    assert rejudge(good, corner) is None
    lo = "%.6f" % (0.30 * s)
    bad = with_lines(good, tmp_path / "min.rpt", {"sim_lead_Y_F_ns": lo,
                                                 "diff_lead_Y_F_ns": "%.6f" % (0.30 * s - 0.36 * s)})
    miss = rejudge(bad, corner)
    assert miss is not None and "greatest" in miss, miss


@pytest.mark.parametrize("side", ["inside", "past"])
def test_steady_state_each_side(tmp_path, sdc, side):
    """The measured period's arrival against the one a period earlier: a
    change just inside max(regen_tol_rel * a, regen_tol_abs_ns) passes, just
    past it fails (case lead, vector 0101, Y_F)."""
    corner = CI[0]
    arr = mw.arrivals(corner)
    a = arr[("lead", "0101")]
    allow = max(SPEC["liberty"]["regen_tol_rel"] * a, SPEC["liberty"]["regen_tol_abs_ns"])
    k = 5 * 3 + 1  # the period before the measured one of vector 0101, case lead
    prev = a - allow + 2e-6 if side == "inside" else a - allow - 2e-6
    w = wave(tmp_path, corner, per_k={k: prev})
    rep, out = judge(tmp_path, sdc, corner, wave=w)
    assert rep["arrival_lead_0101_Y"].split()[0] == "Y_F"
    assert abs(float(rep["arrival_lead_0101_Y"].split()[2]) - prev) < 2e-6
    assert (rep["verdict"] == "pass") == (side == "inside"), rep["reason"]
    assert rep["steady_failed"] == ("0" if side == "inside" else "1")
    assert (rejudge(out, corner) is None) == (side == "inside")


@pytest.mark.parametrize("edit", ["phases_failed", "vectors", "warmup", "tol", "comparisons", "arrival_garbled",
                                  "arrival_missing", "allowed", "error_line", "liberty", "first_failure",
                                  "min_high"])
def test_summary_rejudges_each_field(tmp_path, sdc, edit):
    """A passing report with one field changed fails the summary's rule."""
    corner = CI[0]
    _, good = judge(tmp_path, sdc, corner)
    assert rejudge(good, corner) is None
    lines = good.read_text().splitlines()
    ch = {"phases_failed": {"phases_failed": "1"}, "vectors": {"vectors": "15"},
          "warmup": {"warmup_periods": "1"}, "tol": {"sta_vs_sim_tol": "0.2"},
          "comparisons": {"comparisons": "3"}, "arrival_garbled": {"arrival_lead_0001_Y": "Y_F 0.3x 0.32"},
          "arrival_missing": {"arrival_sdc_0101_Y": None}, "allowed": {"allowed_sdc_Y_F_ns": "0.100000"},
          "liberty": {"liberty": "lib/other.lib"}, "first_failure": {"first_failure": "evaluate 3"},
          "min_high": {"min_high_v": "0.100000"}}
    if edit == "error_line":
        lines.insert(3, "error: block spine3: something")
        bad = tmp_path / "bad.rpt"
        bad.write_text("\n".join(lines) + "\n")
    else:
        bad = with_lines(good, tmp_path / "bad.rpt", ch[edit])
    assert rejudge(bad, corner) is not None


# --------------------------------------------------------------------------
# the deck and the model run, on the real run (build/blocks/spine3)
# --------------------------------------------------------------------------
def deck_sources(deck):
    """name -> list of (t_ns, v) of each pwl source; other element lines."""
    text = Path(deck).read_text().replace("\n+", " ")
    src, other = {}, []
    for l in text.splitlines():
        m = re.match(r"^(v\S+)\s+(\S+)\s+0\s+pwl\((.*)\)\s*$", l, re.I)
        if m:
            w = m.group(3).split()
            src[m.group(2)] = [(float(w[i][:-1]), float(w[i + 1])) for i in range(0, len(w), 2)]
        else:
            other.append(l)
    return src, other


@pytest.mark.parametrize("corner", CI)
def test_real_deck_stimulus(corner):
    """The deck the flow ran: CLK and every input rail are the stream of
    section 7 computed here (50 % points, ramps of input_slew_ns / 0.6),
    each output rail loaded by sdc.output_load_pf, the corner's models,
    temperature and VDD, and one ngspice thread."""
    deck = OUT / "sim" / corner / "deck.sp"
    assert deck.is_file(), f"missing {deck} (make check runs the flow)"
    src, other = deck_sources(deck)
    T = SPEC["functional"]["period_ns"][corner]
    vdd = SPEC["corners"][corner]["vdd"]
    frac = (SPEC["liberty"]["slew_upper_pct"] - SPEC["liberty"]["slew_lower_pct"]) / 100.0
    ramp = SPEC["functional"]["input_slew_ns"] / frac
    lead, delay = SPEC["functional"]["input_lead_ns"], SPEC["sdc"]["input_delay_ns"]
    want = {"CLK": []}
    for i in "ABCD":
        want[i + "_T"] = []
        want[i + "_F"] = []
    for k, (case, v, rep) in enumerate(mw.periods()):
        tr, tf = k * T + T / 2, (k + 1) * T
        want["CLK"].append((tr, tf))
        ti = tr - lead if case == "lead" else tr + delay
        for i, b in zip("ABCD", v):
            want[i + ("_T" if b == "1" else "_F")].append((ti, tf))
    assert sorted(src) == sorted(want)
    for name, edges in want.items():
        pts = [(0.0, 0.0)]
        for r, f in edges:
            pts += [(r - ramp / 2, 0), (r + ramp / 2, vdd), (f - ramp / 2, vdd), (f + ramp / 2, 0)]
        got = src[name]
        assert len(got) == len(pts), name
        for (ta, va), (tb, vb) in zip(got, pts):
            assert abs(ta - tb) < 2e-6 and abs(va - vb) < 1e-9, (name, ta, tb)
    text = "\n".join(other)
    load = SPEC["sdc"]["output_load_pf"]
    for r in ("Y_T", "Y_F"):
        m = re.search(r"^c\S+\s+%s\s+0\s+(\S+)p$" % r, text, re.M)
        assert m and abs(float(m.group(1)) - load) < 1e-12, r
    cs = SPEC["corners"][corner]
    assert re.search(r'^\.lib "\S+/sky130\.lib\.spice" %s$' % cs["models"], text, re.M)
    assert re.search(r"^\.temp %g$" % cs["temp_c"], text, re.M)
    assert re.search(r"^vvpwr VPWR 0 %g$" % vdd, text, re.M)
    assert re.search(r"^set num_threads=1$", text, re.M)
    assert "num_threads=1" in (OUT / "sim" / corner / ".spiceinit").read_text()


@pytest.mark.parametrize("corner", CI)
def test_real_sim_report_passes(corner):
    """The report the flow wrote at each corner passes and the summary's
    rule holds."""
    p = OUT / f"spine3.sim.{corner}.rpt"
    rep = report(p)
    assert rep["verdict"] == "pass", rep.get("reason")
    assert rejudge(p, corner) is None


INDEP = """* independent arrival bench of spine3 (tests/test_61_blocksim.py): one
* instance of the extracted block per (vector, case), three periods of the
* same vector each, the third measured with .meas
.lib "{lib}" {section}
.include "{netlist}"
.temp {temp}
.options method=gear
vdd vdd 0 {vdd}
vck ck 0 pwl({clk})
{body}
.tran 0.001n {tstop}n 0 0.005n
{meas}
.end
"""


@pytest.mark.parametrize("corner", CI)
def test_real_arrivals_against_an_independent_deck(tmp_path, corner):
    """The reported arrivals of vectors 1111 (Y_T) and 0111, 1110 (Y_F), in
    both cases, against a deck written here: each (vector, case) its own
    instance of the extraction, driven three periods, measured with .meas
    (CLK 50 % rise to the rail's 50 % rise in the third period). They agree
    within 1 % or 1 ps."""
    rpt = OUT / f"spine3.sim.{corner}.rpt"
    netlist = OUT / "magic" / "pex" / "spine3.pex.spice"
    assert rpt.is_file() and netlist.is_file(), "make check runs the flow"
    rep = report(rpt)
    cs = SPEC["corners"][corner]
    T = SPEC["functional"]["period_ns"][corner]
    vdd = cs["vdd"]
    frac = (SPEC["liberty"]["slew_upper_pct"] - SPEC["liberty"]["slew_lower_pct"]) / 100.0
    ramp = SPEC["functional"]["input_slew_ns"] / frac
    load = SPEC["sdc"]["output_load_pf"]
    ports = None
    for l in netlist.read_text().splitlines():
        if l.startswith(".subckt spine3 "):
            ports = l.split()[2:]
    assert ports, "no .subckt spine3 line"

    def pwl(edges):
        pts = [(0, 0)]
        for r, f in edges:
            pts += [(r - ramp / 2, 0), (r + ramp / 2, vdd), (f - ramp / 2, vdd), (f + ramp / 2, 0)]
        return " ".join("%.6fn %g" % p for p in pts)

    body, meas, keys = [], [], []
    items = [(v, c) for v in ("1111", "0111", "1110") for c in ("lead", "sdc")]
    for n, (v, case) in enumerate(items):
        conn = {"VPWR": "vdd", "VGND": "0", "CLK": "ck"}
        for i, b in zip("ABCD", v):
            for r in "TF":
                node = "n%d%s%s" % (n, i, r)
                conn[f"{i}_{r}"] = node
                edges = []
                if (b == "1") == (r == "T"):
                    for k in range(3):
                        tr = k * T + T / 2
                        edges.append((tr - SPEC["functional"]["input_lead_ns"] if case == "lead"
                                      else tr + SPEC["sdc"]["input_delay_ns"], (k + 1) * T))
                body.append("v%s %s 0 pwl(%s)" % (node, node, pwl(edges)))
        rail = "Y_T" if v == "1111" else "Y_F"
        for r in ("Y_T", "Y_F"):
            conn[r] = "o%d%s" % (n, r.lower())
            body.append("c%d%s o%d%s 0 %gp" % (n, r.lower(), n, r.lower(), load))
        body.append("x%d %s spine3" % (n, " ".join(conn[p] for p in ports)))
        meas.append(".meas tran a%d TRIG v(ck) VAL=%g RISE=3 TARG v(o%d%s) VAL=%g RISE=3"
                    % (n, vdd / 2, n, rail.lower(), vdd / 2))
        keys.append((n, v, case, rail))
    lib = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    deck = INDEP.format(lib=lib, section=cs["models"], netlist=netlist, temp=cs["temp_c"], vdd=vdd,
                        clk=pwl([(k * T + T / 2, (k + 1) * T) for k in range(3)]), body="\n".join(body),
                        tstop="%g" % (3 * T), meas="\n".join(meas))
    (tmp_path / "deck.sp").write_text(deck)
    spinit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "ngspice" / "spinit"
    (tmp_path / ".spiceinit").write_text(spinit.read_text() + "\nset num_threads=1\n")
    r = run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, env=dict(os.environ, HOME=str(tmp_path)))
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    got = {}
    for m in re.finditer(r"^a(\d+)\s*=\s*(\S+)", r.stdout, re.M):
        got[int(m.group(1))] = float(m.group(2)) * 1e9
    for n, v, case, rail in keys:
        assert n in got, f"no measure a{n} ({v} {case}): {r.stdout[-1500:]}"
        line = rep[f"arrival_{case}_{v}_Y"].split()
        assert line[0] == rail
        a = float(line[1])
        assert abs(a - got[n]) <= max(0.01 * got[n], 0.001), (v, case, a, got[n])


# --------------------------------------------------------------------------
# a Liberty without the evaluate-through arcs (a patch) fails the comparison
# --------------------------------------------------------------------------
def sta_figures(tmp, corner, lib):
    """sta.tcl on the real run's routed netlist, SPEF and SDC with LIB."""
    d = tmp / "out"
    d.mkdir(exist_ok=True)
    rc = SPEC["corners"][corner]["rc"]
    for n in ("spine3.routed.v", f"spine3.{rc}.spef", "spine3.sdc"):
        assert (OUT / n).is_file(), f"missing {OUT / n} (make check runs the flow)"
        shutil.copy(OUT / n, d / n)
    rules = run(["tclsh", COMMON / "spec.tcl", "rules", rc]).stdout.strip()
    env = dict(os.environ, AXLE_BLOCK="spine3", AXLE_OUT=str(d), AXLE_CORNER=corner, AXLE_RC=rc,
               AXLE_RCX_RULES=rules, AXLE_LIB=str(lib), AXLE_SDC=str(d / "spine3.sdc"),
               AXLE_INPUT_DELAY=str(SPEC["sdc"]["input_delay_ns"]),
               AXLE_INPUT_LEAD=str(SPEC["functional"]["input_lead_ns"]))
    r = run(["sta", "-no_init", "-exit", COMMON / "sta.tcl"], env=env)
    assert r.returncode == 0, r.stderr
    return d / f"spine3.sta.{corner}.txt", d / "spine3.sdc"


def judge_real(tmp, corner, sta, sdc_path, name):
    w = OUT / "sim" / corner / "wave.dat"
    m = OUT / "sim" / corner / "model.txt"
    assert w.is_file() and m.is_file(), "make check runs the flow"
    rep, _ = judge(tmp, sdc_path, corner, wave=w, model=m, sta=sta, name=name)
    return rep


@pytest.mark.parametrize("corner", CI)
def test_liberty_without_through_arcs_fails(tmp_path, corner):
    """The patch removes every evaluate-through arc from a copy of the
    merged Liberty: OpenSTA then times no path through two gates and the
    comparison fails at the corner; the tree's Liberty passes it."""
    lib = ROOT / "lib" / f"axle__{corner}.lib"
    sta, sdc_path = sta_figures(tmp_path, corner, lib)
    rep = judge_real(tmp_path, corner, sta, sdc_path, "tree.rpt")
    assert rep["verdict"] == "pass", "the tree's Liberty: " + rep["reason"]
    assert PATCH.is_file(), f"{PATCH.name} not written: lib/ holds no evaluate-through arcs to remove"
    work = tmp_path / "tree"
    (work / "lib").mkdir(parents=True)
    for c in CI:
        shutil.copy(ROOT / "lib" / f"axle__{c}.lib", work / "lib")
    r = run(["patch", "-p1", "-d", work, "-i", PATCH])
    assert r.returncode == 0, r.stdout + r.stderr
    patched = (work / "lib" / f"axle__{corner}.lib").read_text()
    assert patched != lib.read_text()
    # every evaluate-through arc is gone, the CLK arcs stay
    assert mnp.groups(lib.read_text().splitlines(keepends=True))
    assert not mnp.groups(patched.splitlines(keepends=True)) and "rising_edge" in patched
    d2 = tmp_path / "patched"
    d2.mkdir()
    sta2, sdc2 = sta_figures(d2, corner, work / "lib" / f"axle__{corner}.lib")
    rep2 = judge_real(d2, corner, sta2, sdc2, "patched.rpt")
    assert rep2["verdict"] == "fail" and int(rep2["comparisons_failed"]) > 0
    assert rep2["phases_failed"] == "0"


# --------------------------------------------------------------------------
# the summary's G12 rule on a block folder holding the simulation reports
# --------------------------------------------------------------------------
GREEN = ROOT / "tests" / "cases" / "summary" / "green" / "blocks" / "spine3"


def g12_folder(tmp, sdc, fail_corner=None):
    """build/blocks/spine3 of a run: the green set's route, DRC, LVS and
    timing reports, the simulation reports judged here (one corner failing
    if asked: OpenSTA's sdc Y_T arrival 0.5 ns off), the block report of
    verdict.py; and the stamp of the run's start, older than all of them."""
    d = tmp / "blocks" / "spine3"
    d.mkdir(parents=True)
    stamp = tmp / "check.start"
    stamp.write_text("")
    t0 = os.path.getmtime(stamp) - 100
    os.utime(stamp, (t0, t0))
    reps = []
    for n in ["spine3.route.rpt"] + [f"spine3.timing.{c}.rpt" for c in CI] + \
            ["spine3.drc_magic.rpt", "spine3.drc_klayout.rpt", "spine3.lvs.rpt"]:
        shutil.copy(GREEN / n, d / n)
        reps.append(d / n)
    for c in CI:
        sta = None
        if c == fail_corner:
            sta = with_lines(CASES / f"sta_{c}.txt", tmp / f"sta_{c}.txt",
                             {"arrival_sdc_Y_T_ns": "%.6f" % (sta_value(c, "sdc", "Y_T") + 0.5)})
        rep, out = judge(d, sdc, c, sta=sta, name=f"spine3.sim.{c}.rpt")
        reps.append(out)
    r = run(["python3", COMMON / "verdict.py", "block", d / "spine3.rpt", SPECFILE, *reps])
    return d, stamp, r


def summarize(tmp, d, stamp):
    r = run(["python3", ROOT / "scripts" / "summary.py", "--since", stamp, tmp / "reports", d / "spine3.rpt"])
    row = [l for l in r.stdout.splitlines() if l.startswith("G12")]
    assert len(row) == 1, r.stdout + r.stderr
    return r.returncode, row[0]


def test_summary_g12_with_simulation_passes(tmp_path, sdc):
    d, stamp, r = g12_folder(tmp_path, sdc)
    assert r.returncode == 0, r.stdout
    rc, row = summarize(tmp_path, d, stamp)
    assert rc == 0 and row.endswith(" pass"), row


@pytest.mark.parametrize("corner", CI)
def test_summary_g12_one_corner_simulation_fails(tmp_path, sdc, corner):
    """One corner's simulation report failing, the other passing: the block
    verdict and the summary fail, naming that corner's report (each corner
    in turn)."""
    d, stamp, r = g12_folder(tmp_path, sdc, fail_corner=corner)
    assert r.returncode == 1
    blk = report(d / "spine3.rpt")
    for c in CI:
        assert blk[f"spine3.sim.{c}.rpt"] == ("fail" if c == corner else "pass")
    rc, row = summarize(tmp_path, d, stamp)
    assert rc == 1 and "FAIL" in row, row


@pytest.mark.parametrize("case", ["stale", "missing", "field", "unknown_kind"])
def test_summary_g12_bad_simulation_report_fails(tmp_path, sdc, case):
    d, stamp, r = g12_folder(tmp_path, sdc)
    assert r.returncode == 0
    p = d / f"spine3.sim.{CI[-1]}.rpt"
    if case == "stale":
        t = os.path.getmtime(stamp) - 10
        os.utime(p, (t, t))
    elif case == "missing":
        p.unlink()
    elif case == "field":
        with_lines(p, p, {"comparisons_failed": None})
    elif case == "unknown_kind":
        # a block report naming a simulation report of a corner the rule does not know
        b = d / "spine3.rpt"
        b.write_text(b.read_text().replace("reason: ok", "spine3.sim.nokit_corner.rpt: pass\nreason: ok"))
    rc, row = summarize(tmp_path, d, stamp)
    assert rc == 1 and "FAIL" in row, row
    if case != "unknown_kind":
        assert f"spine3.sim.{CI[-1]}.rpt" in row, row


# --------------------------------------------------------------------------
# runs that cannot run fail (blocksim.py run)
# --------------------------------------------------------------------------
PORTS = "A_F A_T B_F B_T CLK C_F C_T D_F D_T VGND VPWR Y_F Y_T"


def sim_run(tmp, sdc, netlist, env=None):
    out = tmp / "spine3.sim.rpt"
    r = run([sys.executable, BLOCKSIM, "run", "--block", "spine3", "--corner", CI[0], "--spec", SPECFILE,
             "--verilog", VERILOG, "--cells", ROOT / "verilog" / "dpl_nand2_1.v",
             "--sta", CASES / f"sta_{CI[0]}.txt", "--sdc", sdc, "--netlist", netlist,
             "--dir", tmp / "run", "--out", out], env=env)
    assert r.returncode == 0, r.stderr
    return report(out)


@pytest.mark.parametrize("case", ["no_y_f_port", "extra_port", "no_subckt", "missing_netlist", "no_ngspice",
                                  "bad_device"])
def test_run_that_cannot_run_fails(tmp_path, sdc, case):
    """An extraction without an output rail, with a port that is no rail of
    the block, without the block's subcircuit, or missing; ngspice missing
    from PATH; a device ngspice cannot read: the report fails with one
    error line naming the block."""
    net = tmp_path / "spine3.pex.spice"
    ports = PORTS
    env = None
    body = ""
    if case == "no_y_f_port":
        ports = PORTS.replace(" Y_F", "")
    elif case == "extra_port":
        ports = PORTS + " SET"
    elif case == "no_ngspice":
        env = dict(os.environ, PATH=str(tmp_path / "nobin"))
    elif case == "bad_device":
        body = "Xbad Y_T VGND VGND VGND nokit_fet w=1 l=0.15\n"
    name = "other" if case == "no_subckt" else "spine3"
    net.write_text(f".subckt {name} {ports}\n{body}.ends\n")
    if case == "missing_netlist":
        net = tmp_path / "none.spice"
    rep = sim_run(tmp_path, sdc, net, env)
    assert rep["verdict"] == "fail" and "error" in rep, rep
    assert rep["error"].startswith("block spine3: ") and len(rep["error"].splitlines()) == 1
    assert "phases" not in rep


def test_patch_says_it_is_a_deliberate_test_bug():
    head = PATCH.read_text().split("\n--- ", 1)[0].splitlines()
    assert head[0].startswith("DELIBERATE TEST BUG"), head[0]
    assert any(l.startswith("Must be caught by: G12") for l in head)
    # a patch of the Liberty alone
    files = re.findall(r"^\+\+\+ b/(\S+)", PATCH.read_text(), re.M)
    assert files and all(re.match(r"^lib/axle__\w+\.lib$", f) for f in files), files

