"""Gate G4 (functional simulation, the specification, section 7) and gate
G5 (DC test of tap and fill), with the tests of section 13.

The judgement of G4 is tested on the hand-made waveforms of
tests/cases/char/ (make_waves.py): each judged value (min high, max low,
max losing rail) just past its limit on each side, one phase or one rail
failing while the rest pass, min and max on unequal inputs in both orders,
and missing, truncated and garbled waveforms. The simulation runs for real
on tests/cases/char/sabl_nand2_1.spice at both CI corners; its figures are
recomputed in Python from the same waveform (tests/cases/sim/indep_func.py)
and, at tt, compared with an independent bench holding one copy of the cell
per ordered pair. G5 runs on synthetic netlists written from the limits.
"""
import os
import re
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "char")
sys.path.insert(0, CASES)
sys.path.insert(0, os.path.join(HERE, "cases", "sim"))
import indep  # noqa: E402
import indep_func  # noqa: E402
import make_waves  # noqa: E402

SPEC = indep.spec()
TT = "tt_025C_1v80"
VDD = SPEC["corners"][TT]["vdd"]
F = SPEC["functional"]
HI = F["high_min_frac_vdd"] * VDD
LO = F["low_max_frac_vdd"] * VDD
LOSE = F["losing_rail_max_frac_vdd"] * VDD
MV = 0.001


@pytest.fixture
def env(tmp_path):
    return dict(os.environ, AXLE_BUILD=str(tmp_path / "build"))


def judge(env, tmp_path, wave, seq=None, period=None):
    seq = seq or make_waves.SEQ
    period = period or F["period_ns"][TT]
    rep = tmp_path / "g4.rpt"
    r = indep.run_tcl("puts [axle::func_judge dpl_nand2 %s {%s} {%s} %s {%s}]"
                      % (TT, wave, " ".join(seq), period, rep), env=env)
    rp = indep.read_report(str(rep))
    assert r.stdout.strip() == rp["verdict"]
    return rp


def case(name):
    return os.path.join(CASES, name)


# --- the judgement, on hand-made waveforms ---------------------------------------

def test_cases_are_current():
    """The committed .dat files are what make_waves.py writes from the
    current specification values."""
    for name, ch in make_waves.CASES.items():
        with open(case(name)) as f:
            assert f.read() == make_waves.text(make_waves.ideal(ch)), name


def test_sequence_matches_pair_sequence(env):
    r = indep.run_tcl("puts [axle::pair_sequence 4]", env=env)
    names = ["00", "01", "10", "11"]
    assert [names[int(x)] for x in r.stdout.split()] == make_waves.SEQ


@pytest.mark.parametrize("k", [1, 2, 3, 4, 8])
def test_pair_sequence_holds_every_ordered_pair_once(env, k):
    r = indep.run_tcl("puts [axle::pair_sequence %d]" % k, env=env)
    s = [int(x) for x in r.stdout.split()]
    pairs = list(zip(s, s[1:]))
    assert len(pairs) == k * k and len(set(pairs)) == k * k


def test_ideal_passes(env, tmp_path):
    rp = judge(env, tmp_path, case("func_ideal.dat"))
    assert rp["verdict"] == "pass", rp
    assert rp["phases"] == str(2 * len(make_waves.SEQ) + 1) and rp["ordered_pairs"] == "16"
    assert rp["phases_failed"] == "0" and rp["first_failure"] == "none"
    assert float(rp["high_min_v"]) == pytest.approx(HI) and float(rp["low_max_v"]) == pytest.approx(LO)
    assert float(rp["losing_max_v"]) == pytest.approx(LOSE)


def test_high_just_under_limit_fails_one_phase(env, tmp_path):
    """One evaluate phase of 17 (k = 9) with the winning rail 1 mV under the
    high limit: that phase alone fails; 1 mV over: pass."""
    rp = judge(env, tmp_path, case("func_one_low_high.dat"))
    assert rp["verdict"] == "fail" and rp["phases_failed"] == "1", rp
    assert rp["first_failure"].startswith("evaluate 9 vector 10") and "X_F" in rp["first_failure"]
    assert float(rp["min_high_v"]) == pytest.approx(HI - MV, abs=1e-5)
    rp = judge(env, tmp_path, case("func_high_just_ok.dat"))
    assert rp["verdict"] == "pass", rp
    assert float(rp["min_high_v"]) == pytest.approx(HI + MV, abs=1e-5)


def test_losing_rail_each_side(env, tmp_path):
    """The losing rail of evaluate 6 bumps mid-phase (outside the window)
    to 1 mV over / under the losing-rail limit."""
    rp = judge(env, tmp_path, case("func_losing_over.dat"))
    assert rp["verdict"] == "fail" and rp["phases_failed"] == "1", rp
    assert rp["first_failure"].startswith("evaluate 6 vector 11") and "losing rail X_F" in rp["first_failure"]
    assert float(rp["max_losing_v"]) == pytest.approx(LOSE + MV, abs=1e-5)
    rp = judge(env, tmp_path, case("func_losing_under.dat"))
    assert rp["verdict"] == "pass", rp
    assert float(rp["max_losing_v"]) == pytest.approx(LOSE - MV, abs=1e-5)


def test_low_in_evaluate_window_each_side(env, tmp_path):
    """The losing rail of evaluate 4 (X_T) sits 1 mV over / under the low
    limit in the last window of the phase (below the losing-rail limit)."""
    rp = judge(env, tmp_path, case("func_evlow_over.dat"))
    assert rp["verdict"] == "fail" and rp["phases_failed"] == "1", rp
    assert rp["first_failure"].startswith("evaluate 4 vector 10") and "X_T at" in rp["first_failure"]
    assert "losing rail" not in rp["first_failure"]
    assert float(rp["max_low_v"]) == pytest.approx(LO + MV, abs=1e-5)
    rp = judge(env, tmp_path, case("func_evlow_under.dat"))
    assert rp["verdict"] == "pass", rp
    assert float(rp["max_low_v"]) == pytest.approx(LO - MV, abs=1e-5)


@pytest.mark.parametrize("over,under,k,rail", [
    ("func_precharge_over.dat", "func_precharge_under.dat", 12, "X_T"),
    ("func_precharge_xf_over.dat", "func_precharge_xf_under.dat", 5, "X_F"),
])
def test_precharge_one_rail_each_side(env, tmp_path, over, under, k, rail):
    """One rail of one precharge phase 1 mV over the low limit in its
    window: that phase alone fails; 1 mV under: pass."""
    rp = judge(env, tmp_path, case(over))
    assert rp["verdict"] == "fail" and rp["phases_failed"] == "1", rp
    assert rp["first_failure"].startswith("precharge %d " % k) and rail in rp["first_failure"]
    assert float(rp["max_low_v"]) == pytest.approx(LO + MV, abs=1e-5)
    rp = judge(env, tmp_path, case(under))
    assert rp["verdict"] == "pass", rp
    assert float(rp["max_low_v"]) == pytest.approx(LO - MV, abs=1e-5)


def test_last_precharge_is_judged(env, tmp_path):
    rp = judge(env, tmp_path, case("func_precharge_last_over.dat"))
    assert rp["verdict"] == "fail" and rp["phases_failed"] == "1", rp
    assert rp["first_failure"].startswith("precharge %d " % len(make_waves.SEQ))


@pytest.mark.parametrize("name", ["func_highs_a.dat", "func_highs_b.dat"])
def test_min_high_is_the_least(env, tmp_path, name):
    rp = judge(env, tmp_path, case(name))
    assert float(rp["min_high_v"]) == pytest.approx(1.70, abs=1e-5)
    assert rp["verdict"] == "pass"


@pytest.mark.parametrize("name", ["func_lose_a.dat", "func_lose_b.dat"])
def test_max_losing_is_the_greatest(env, tmp_path, name):
    rp = judge(env, tmp_path, case(name))
    assert float(rp["max_losing_v"]) == pytest.approx(0.30, abs=1e-5)
    assert rp["verdict"] == "pass"


@pytest.mark.parametrize("name", ["func_lows_a.dat", "func_lows_b.dat"])
def test_max_low_is_the_greatest(env, tmp_path, name):
    rp = judge(env, tmp_path, case(name))
    assert float(rp["max_low_v"]) == pytest.approx(0.08, abs=1e-5)
    assert rp["verdict"] == "pass"


def test_wrong_function_fails(env, tmp_path):
    """The same waveforms judged against a sequence with two vectors
    exchanged: the outputs no longer follow the function."""
    seq = list(make_waves.SEQ)
    seq[6], seq[7] = seq[7], seq[6]
    rp = judge(env, tmp_path, case("func_ideal.dat"), seq=seq)
    assert rp["verdict"] == "fail" and rp["phases_failed"] == "2", rp


def test_judge_agrees_with_python_on_cases(env, tmp_path):
    """The Tcl figures of every hand-made case equal those recomputed in
    Python (tests/cases/sim/indep_func.py)."""
    for name in make_waves.CASES:
        rp = judge(env, tmp_path, case(name))
        py = indep_func.wave_figures(case(name), make_waves.SEQ, TT)
        assert int(rp["phases_failed"]) == py["failed"], name
        for k in ("min_high", "max_low", "max_losing"):
            assert float(rp[k + "_v"]) == pytest.approx(py[k], abs=2e-6), (name, k)


def test_missing_truncated_garbled_waves_fail(env, tmp_path):
    assert judge(env, tmp_path, str(tmp_path / "none.dat"))["verdict"] == "fail"
    with open(case("func_ideal.dat")) as f:
        lines = f.read().splitlines()
    short = tmp_path / "short.dat"
    short.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    rp = judge(env, tmp_path, str(short))
    assert rp["verdict"] == "fail" and "ends at" in rp["error"]
    cut = tmp_path / "cut.dat"
    cut.write_text("\n".join(lines[:-1] + [lines[-1][: len(lines[-1]) // 2]]) + "\n")
    rp = judge(env, tmp_path, str(cut))
    assert rp["verdict"] == "fail" and "fields" in rp["error"]
    bad = tmp_path / "bad.dat"
    garbled = list(lines)
    garbled[40] = garbled[40].replace("0e+00", "0x+00", 1)
    assert "x+00" in garbled[40]
    bad.write_text("\n".join(garbled) + "\n")
    rp = judge(env, tmp_path, str(bad))
    assert rp["verdict"] == "fail" and "not a number" in rp["error"]
    nocol = tmp_path / "nocol.dat"
    nocol.write_text("\n".join(l.rsplit(None, 1)[0] for l in lines) + "\n")
    rp = judge(env, tmp_path, str(nocol))
    assert rp["verdict"] == "fail" and "no v(x_f)" in rp["error"]
    for name, text in (("empty.dat", ""), ("head.dat", lines[0] + "\n"), ("nohead.dat", "\n".join(lines[1:]) + "\n")):
        p = tmp_path / name
        p.write_text(text)
        rp = judge(env, tmp_path, str(p))
        assert rp["verdict"] == "fail" and "error" in rp, name


# --- the real simulation ------------------------------------------------------------

def func_run(env, tmp_path, corner, netlist, name="g4.rpt"):
    rep = tmp_path / name
    r = indep.run_tcl("puts [axle::func dpl_nand2_1 %s {%s} {%s}]" % (corner, netlist, rep), env=env)
    rp = indep.read_report(str(rep))
    assert r.stdout.strip() == rp["verdict"]
    return rp


@pytest.fixture(scope="module")
def real_runs(tmp_path_factory):
    """axle::func on the test netlist at both CI corners and the independent
    pair bench at tt, all at once (one ngspice process each)."""
    import concurrent.futures as cf
    base = tmp_path_factory.mktemp("g4real")
    envs = {c: dict(os.environ, AXLE_BUILD=str(base / c)) for c in SPEC["ci_corners"]}
    # three runs; at most a quarter of the cores, other test files run beside
    workers = min(3, max(1, (os.cpu_count() or 1) // 4))
    with cf.ThreadPoolExecutor(max_workers=workers) as ex:
        fut = {c: ex.submit(indep.run_tcl, "puts [axle::func dpl_nand2_1 %s {%s} {%s}]"
                            % (c, indep.NETLIST, base / ("%s.rpt" % c)), envs[c]) for c in SPEC["ci_corners"]}
        pb = ex.submit(indep_func.pair_bench, TT, str(base / "pairs"))
        out = {}
        for c, f in fut.items():
            r = f.result()
            rp = indep.read_report(str(base / ("%s.rpt" % c)))
            assert r.stdout.strip() == rp["verdict"]
            wave = os.path.join(envs[c]["AXLE_BUILD"], "run", "func_dpl_nand2_1__%s" % c, "seq.dat")
            out[c] = (rp, wave)
        out["pairs"] = pb.result()
    return out


@pytest.mark.parametrize("corner", SPEC["ci_corners"])
def test_func_real_simulation(real_runs, corner):
    rp, wave = real_runs[corner]
    assert rp["verdict"] == "pass", rp
    vdd = SPEC["corners"][corner]["vdd"]
    assert rp["ordered_pairs"] == "16" and rp["phases"] == "35" and rp["vectors_in_sequence"] == "17"
    assert float(rp["period_ns"]) == F["period_ns"][corner]
    assert float(rp["min_high_v"]) >= F["high_min_frac_vdd"] * vdd
    # the same waveform, judged in Python
    py = indep_func.wave_figures(wave, make_waves.SEQ, corner)
    assert py["failed"] == 0
    for k in ("min_high", "max_low", "max_losing"):
        assert float(rp[k + "_v"]) == pytest.approx(py[k], abs=2e-6), k


def test_func_real_against_pair_bench(real_runs):
    """The tt figures against an independent bench with one copy of the cell
    per ordered pair: within 0.5 mV for the high rail, within 10 % (and
    0.1 mV) for the low levels, which are a few mV (the two agreed within
    0.1 mV and 3 % when this was written)."""
    rp, _ = real_runs[TT]
    pb = real_runs["pairs"]
    hi = min(v["min_high"] for v in pb.values())
    lo = max(v["max_low"] for v in pb.values())
    ls = max(v["max_losing"] for v in pb.values())
    assert float(rp["min_high_v"]) == pytest.approx(hi, abs=5e-4)
    assert float(rp["max_low_v"]) == pytest.approx(lo, rel=0.1, abs=1e-4)
    assert float(rp["max_losing_v"]) == pytest.approx(ls, rel=0.1, abs=1e-4)
    assert lo < F["low_max_frac_vdd"] * VDD and hi > F["high_min_frac_vdd"] * VDD


def test_func_missing_garbled_netlist_and_bad_corner_fail(env, tmp_path):
    with open(indep.NETLIST) as f:
        t = f.read()
    cases = {"missing": (str(tmp_path / "none.spice"), "missing netlist")}
    p = tmp_path / "ports.spice"
    p.write_text(t.replace("A_T A_F B_T B_F CLK", "A_F A_T B_T B_F CLK", 1))
    cases["ports"] = (str(p), "has ports")
    p = tmp_path / "nosub.spice"
    p.write_text(t.replace(".subckt dpl_nand2_1", ".subckt dpl_nand2_9", 1))
    cases["nosub"] = (str(p), "no subcircuit")
    script = ""
    for k, (n, _) in cases.items():
        script += "puts [axle::func dpl_nand2_1 %s {%s} {%s/%s.rpt}]\n" % (TT, n, tmp_path, k)
    script += "puts [axle::func dpl_nand2_1 nokit_corner {%s} {%s/corner.rpt}]\n" % (indep.NETLIST, tmp_path)
    script += "puts [axle::func dpl_nand9_1 %s {%s} {%s/cell.rpt}]\n" % (TT, indep.NETLIST, tmp_path)
    r = indep.run_tcl(script, env=env)
    assert r.stdout.split() == ["fail"] * (len(cases) + 2)
    for k, (_, why) in cases.items():
        rp = indep.read_report(str(tmp_path / ("%s.rpt" % k)))
        assert rp["verdict"] == "fail" and why in rp["error"], (k, rp)
    assert "unknown corner" in indep.read_report(str(tmp_path / "corner.rpt"))["error"]
    assert "unknown cell" in indep.read_report(str(tmp_path / "cell.rpt"))["error"]


def test_func_truncated_netlist_fails(env, tmp_path):
    """The netlist cut after its device lines (no .ends): ngspice refuses it."""
    with open(indep.NETLIST) as f:
        lines = f.read().splitlines()
    cut = tmp_path / "cut.spice"
    cut.write_text("\n".join(l for l in lines if not l.lower().startswith(".ends")) + "\n")
    rp = func_run(env, tmp_path, TT, str(cut))
    assert rp["verdict"] == "fail" and "error" in rp, rp


def test_func_garbled_device_line_fails(env, tmp_path):
    """A parasitic capacitor line without its value (as a cut extraction
    line): ngspice drops it with a warning and simulates the rest; the gate
    fails on the warning."""
    with open(indep.NETLIST) as f:
        t = f.read()
    bad = tmp_path / "garbled.spice"
    bad.write_text(t.replace(".ends dpl_nand2_1", "C99 X_T VGND\n.ends dpl_nand2_1", 1))
    assert "C99 X_T VGND\n" in bad.read_text()
    rp = func_run(env, tmp_path, TT, str(bad))
    assert rp["verdict"] == "fail" and "ignored" in rp["error"], rp


def test_func_broken_cell_fails(env, tmp_path):
    """The pull-down device of A_T removed: vector 11 cannot evaluate."""
    with open(indep.NETLIST) as f:
        t = f.read()
    bad = tmp_path / "broken.spice"
    bad.write_text(re.sub(r"^XNA1 .*$", "* XNA1 removed", t, flags=re.M))
    rp = func_run(env, tmp_path, TT, str(bad))
    assert rp["verdict"] == "fail" and int(rp["phases_failed"]) >= 1, rp
    assert "error" not in rp


# --- G5 -------------------------------------------------------------------------------

def tap_netlist(tmp_path, r_pb, r_nb):
    """A tap written as resistors; None leaves that tie out."""
    p = tmp_path / ("tap_%s_%s.spice" % (r_pb, r_nb))
    body = ""
    if r_pb is not None:
        body += "R1 VPWR VPB %r\n" % r_pb
    if r_nb is not None:
        body += "R2 VGND VNB %r\n" % r_nb
    p.write_text(".subckt dpl_tap_1 VGND VNB VPB VPWR\n%s.ends dpl_tap_1\n" % body)
    return str(p)


def fill_netlist(tmp_path, r):
    p = tmp_path / ("fill_%r.spice" % r)
    body = "R1 VPWR VGND %r\n" % r if r else ""
    p.write_text(".subckt dpl_fill_1 VGND VNB VPB VPWR\n%s.ends dpl_fill_1\n" % body)
    return str(p)


def test_g5_tap_limits(env, tmp_path):
    """Each tie just under / just over the limit while the other passes."""
    lim = F["tap_max_ohm"]
    cases = [((0.99 * lim, 10.0), "pass"), ((1.01 * lim, 10.0), "fail"),
             ((10.0, 1.01 * lim), "fail"), ((10.0, 0.99 * lim), "pass")]
    script = ""
    for k, ((a, b), _) in enumerate(cases):
        script += "puts [axle::dc_tap dpl_tap_1 {%s} {%s/t%d.rpt}]\n" % (tap_netlist(tmp_path, a, b), tmp_path, k)
    r = indep.run_tcl(script, env=env)
    assert r.stdout.split() == [w for _, w in cases]
    for k, ((a, b), w) in enumerate(cases):
        rp = indep.read_report(str(tmp_path / ("t%d.rpt" % k)))
        assert rp["verdict"] == w
        assert float(rp["r_vpwr_vpb_ohm"]) == pytest.approx(a, rel=1e-3)
        assert float(rp["r_vgnd_vnb_ohm"]) == pytest.approx(b, rel=1e-3)


def test_g5_tap_unconnected_missing_garbled_fail(env, tmp_path):
    ref = os.path.join(indep.ROOT, "cells", "dpl_tap", "dpl_tap_1.ref.spice")
    nosub = tmp_path / "nosub.spice"
    nosub.write_text(".subckt dpl_fill_1 VGND VNB VPB VPWR\nR1 VPWR VPB 1\n.ends\n")
    ports = tmp_path / "ports.spice"
    ports.write_text(".subckt dpl_tap_1 VGND VNB VPWR VPB\nR1 VPWR VPB 1\nR2 VGND VNB 1\n.ends\n")
    subjects = [(ref, "pass"), (tap_netlist(tmp_path, None, None), "fail"),
                (tap_netlist(tmp_path, 1.0, None), "fail"), (tap_netlist(tmp_path, None, 1.0), "fail"),
                (str(tmp_path / "none"), "fail"), (str(nosub), "fail"), (str(ports), "fail")]
    script = ""
    for k, (n, _) in enumerate(subjects):
        script += "puts [axle::dc_tap dpl_tap_1 {%s} {%s/u%d.rpt}]\n" % (n, tmp_path, k)
    r = indep.run_tcl(script, env=env)
    assert r.stdout.split() == [w for _, w in subjects]
    rp = indep.read_report(str(tmp_path / "u1.rpt"))
    assert float(rp["r_vpwr_vpb_ohm"]) > 1e9 and float(rp["r_vgnd_vnb_ohm"]) > 1e9
    rp = indep.read_report(str(tmp_path / "u2.rpt"))
    assert float(rp["r_vpwr_vpb_ohm"]) == pytest.approx(1.0, rel=1e-3) and float(rp["r_vgnd_vnb_ohm"]) > 1e9
    for k in (4, 5, 6):
        assert "error" in indep.read_report(str(tmp_path / ("u%d.rpt" % k)))


def test_g5_fill_limits(env, tmp_path):
    """Leakage just under / just over the limit at the tt VDD, none, and a
    missing or garbled netlist."""
    lim = F["fill_max_leak_a"]
    cases = [(VDD / (0.99 * lim), "pass"), (VDD / (1.01 * lim), "fail"), (0, "pass")]
    script = ""
    for k, (res, _) in enumerate(cases):
        script += "puts [axle::dc_fill dpl_fill_1 {%s} {%s/f%d.rpt}]\n" % (fill_netlist(tmp_path, res), tmp_path, k)
    garbled = tmp_path / "garbled.spice"
    # an element line without its value: ngspice drops it with a warning
    garbled.write_text(".subckt dpl_fill_1 VGND VNB VPB VPWR\nR1 VPWR VGND\n.ends dpl_fill_1\n")
    script += "puts [axle::dc_fill dpl_fill_1 {%s/none} {%s/f8.rpt}]\n" % (tmp_path, tmp_path)
    script += "puts [axle::dc_fill dpl_fill_1 {%s} {%s/f9.rpt}]\n" % (garbled, tmp_path)
    r = indep.run_tcl(script, env=env)
    assert r.stdout.split() == [w for _, w in cases] + ["fail", "fail"]
    assert float(indep.read_report(str(tmp_path / "f0.rpt"))["leak_a"]) == pytest.approx(0.99 * lim, rel=1e-3)
    assert float(indep.read_report(str(tmp_path / "f1.rpt"))["leak_a"]) == pytest.approx(1.01 * lim, rel=1e-3)
    assert float(indep.read_report(str(tmp_path / "f2.rpt"))["leak_a"]) == 0.0
    assert "missing netlist" in indep.read_report(str(tmp_path / "f8.rpt"))["error"]
    assert "ignored" in indep.read_report(str(tmp_path / "f9.rpt"))["error"]


def test_g5_fill_leak_through_vpb_counts(env, tmp_path):
    """Leakage drawn through VPB (n-well to substrate) is counted too."""
    lim = F["fill_max_leak_a"]
    p = tmp_path / "vpb.spice"
    p.write_text(".subckt dpl_fill_1 VGND VNB VPB VPWR\nR1 VPB VNB %r\n.ends dpl_fill_1\n" % (VDD / (1.01 * lim)))
    r = indep.run_tcl("puts [axle::dc_fill dpl_fill_1 {%s} {%s/v.rpt}]" % (p, tmp_path), env=env)
    assert r.stdout.split() == ["fail"]
    assert float(indep.read_report(str(tmp_path / "v.rpt"))["leak_a"]) == pytest.approx(1.01 * lim, rel=1e-3)


def test_old_reports_deleted_first(env, tmp_path):
    """Every gate deletes its old report before it checks its inputs: a pass
    left at the report's place by an earlier run is gone after a call on a
    missing netlist (G4, and G5 for the tap and the fill)."""
    calls = {"g4": "axle::func dpl_nand2_1 %s" % TT, "tap": "axle::dc_tap dpl_tap_1",
             "fill": "axle::dc_fill dpl_fill_1"}
    script = ""
    for k, call in calls.items():
        rpt = tmp_path / ("%s.rpt" % k)
        rpt.write_text("verdict: pass\nphases: 35\nphases_failed: 0\n")
        script += "puts [%s {%s} {%s}]\n" % (call, tmp_path / "none.spice", rpt)
    r = indep.run_tcl(script, env=env)
    assert r.stdout.split() == ["fail"] * len(calls), r.stdout + r.stderr
    for k in calls:
        rp = indep.read_report(str(tmp_path / ("%s.rpt" % k)))
        assert rp["verdict"] == "fail" and "missing netlist" in rp["error"] and "phases" not in rp, (k, rp)
