"""The balance report (the specification, section 8), with the tests of
section 13: NED, NSD and the vectors of Emin and Emax on unequal inputs in
both orders, met/unmet just past each side of each target, the cycle
energies of a hand-made waveform against their closed form, missing,
truncated and garbled waveforms and netlists, and the report of a real run
on tests/cases/char/sabl_nand2_1.spice against (a) the same waveform
integrated in Python (tests/cases/sim/indep_func.py) and (b) an independent
bench with one copy of the cell per ordered pair (tests/cases/char/indep.py).

A missed target gives `verdict: fail` and `target: unmet` in the report; it
does not fail CI (the cell goes on the unmet list, the specification,
sections 8 and 14). A report with `error:` is a check that could not run.
"""
import os
import statistics
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "cases", "char"))
sys.path.insert(0, os.path.join(HERE, "cases", "sim"))
import indep  # noqa: E402
import indep_func  # noqa: E402
import make_waves  # noqa: E402  (SEQ: the pair sequence of dpl_nand2, checked in test_40_func.py)

SPEC = indep.spec()
NED_MAX = SPEC["balance"]["ned_max"]
NSD_MAX = SPEC["balance"]["nsd_max"]
CORNER = SPEC["balance"]["corner"]
VDD = SPEC["corners"][CORNER]["vdd"]
T = SPEC["functional"]["period_ns"][CORNER]


@pytest.fixture
def env(tmp_path):
    return dict(os.environ, AXLE_BUILD=str(tmp_path / "build"))


def figures(env, energies):
    lst = " ".join("{%s %r}" % (k, v) for k, v in energies)
    r = indep.run_tcl("set f [axle::balance_figures {%s}]\ndict for {k v} $f { puts \"$k=$v\" }" % lst, env=env)
    return dict(l.split("=", 1) for l in r.stdout.split())


# --- the figures ------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_emin_emax_vectors_both_orders(env, order):
    e = [("00>00", 40.0), ("01>10", 38.0), ("11>01", 41.0), ("10>11", 39.5)][::order]
    f = figures(env, e)
    assert f["vec_emax"] == "11>01" and f["vec_emin"] == "01>10"
    assert float(f["emax"]) == 41.0 and float(f["emin"]) == 38.0
    assert float(f["ned"]) == pytest.approx((41.0 - 38.0) / 41.0, rel=1e-12)
    vals = [v for _, v in e]
    assert float(f["nsd"]) == pytest.approx(statistics.pstdev(vals) / statistics.mean(vals), rel=1e-12)
    assert float(f["mean"]) == pytest.approx(statistics.mean(vals), rel=1e-12)
    assert f["count"] == "4"


def write_and_read(env, tmp_path, energies):
    rep = tmp_path / "bal.rpt"
    lst = " ".join("{%s %r}" % (k, v) for k, v in energies)
    indep.run_tcl("set es {%s}\naxle::balance_write {%s} {cell test} [axle::balance_figures $es] $es 0.005"
                  % (lst, rep), env=env)
    return indep.read_report(str(rep))


def two_level(ned):
    """Energies whose NED is ned: 1 - ned and many at 1 (NSD small)."""
    return [("a>a", 1.0 - ned)] + [("b>%d" % k, 1.0) for k in range(200)]


@pytest.mark.parametrize("f,want", [(0.99, "met"), (1.01, "unmet")])
def test_ned_target_each_side(env, tmp_path, f, want):
    rp = write_and_read(env, tmp_path, two_level(f * NED_MAX))
    assert float(rp["ned"]) == pytest.approx(f * NED_MAX, rel=1e-4)
    assert float(rp["nsd"]) < NSD_MAX
    assert rp["target"] == want and rp["verdict"] == ("pass" if want == "met" else "fail")


def nsd_case(nsd):
    """Symmetric energies 1 +- d: NSD = d, NED = 2d / (1 + d)."""
    return [("p>%d" % k, 1.0 + nsd) for k in range(8)] + [("m>%d" % k, 1.0 - nsd) for k in range(8)]


@pytest.mark.parametrize("f,want", [(0.99, "met"), (1.01, "unmet")])
def test_nsd_target_each_side(env, tmp_path, f, want):
    rp = write_and_read(env, tmp_path, nsd_case(f * NSD_MAX))
    assert float(rp["nsd"]) == pytest.approx(f * NSD_MAX, rel=1e-4)
    assert float(rp["ned"]) < NED_MAX
    assert rp["target"] == want and rp["verdict"] == ("pass" if want == "met" else "fail")


def test_report_names_every_figure(env, tmp_path):
    e = [("00>00", 40e-15), ("01>10", 38e-15), ("11>01", 41e-15), ("10>11", 39.5e-15)]
    rp = write_and_read(env, tmp_path, e)
    assert rp["emax_fj"] == "41.0000" and rp["vec_emax"] == "11>01"
    assert rp["emin_fj"] == "38.0000" and rp["vec_emin"] == "01>10"
    assert float(rp["mean_fj"]) == pytest.approx(39.625, abs=1e-4)
    assert rp["cycles"] == "4" and rp["load_pf"] == "0.005"
    for k, v in e:
        assert float(rp["e_fj_" + k]) == pytest.approx(v * 1e15, abs=1e-4)


def test_no_energies_or_garbled_fail(env):
    r = indep.run_tcl("axle::balance_figures {}", env=env, check=False)
    assert r.returncode != 0
    r = indep.run_tcl("axle::balance_figures {{a>a x}}", env=env, check=False)
    assert r.returncode != 0 and "not a number" in r.stderr
    r = indep.run_tcl("axle::balance_figures {{a>a 0.0} {b>b -1.0}}", env=env, check=False)
    assert r.returncode != 0 and "not positive" in r.stderr


# --- the cycle energies, on a hand-made waveform ------------------------------------

SEQ5 = ["00", "01", "11", "10", "00"]


def pulse_wave(path, a, b, n=len(SEQ5), drop=None):
    """Supply currents with one trapezoid pulse per period k (0.01 ns edges,
    1.99 ns wide at half height, in the middle of the period): i(vvpwr) =
    -a[k], i(vvpb) = -b[k] (a source that delivers reads negative). Charge
    of period k: (a[k] + b[k]) * 1.99 ns."""
    pts = [(0.0, 0.0, 0.0)]
    for k in range(n + 1):
        t0 = k * T + 1.0
        ak, bk = (a[k], b[k]) if k < n else (a[0], b[0])
        pts += [(t0, 0, 0), (t0 + 0.01, -ak, -bk), (t0 + 1.99, -ak, -bk), (t0 + 2.0, 0, 0)]
    pts.append((n * T + T / 2 + 0.5, 0, 0))
    cols = [("time", [p[0] * 1e-9 for p in pts]), ("v(clk)", [0.0] * len(pts)),
            ("i(vvpwr)", [p[1] for p in pts]), ("i(vvpb)", [p[2] for p in pts])]
    if drop:
        cols = [c for c in cols if c[0] != drop]
    indep.write_wrdata(str(path), cols)
    return str(path)


def energies(env, wave, seq=SEQ5, check=True):
    r = indep.run_tcl("foreach e [axle::balance_energies {%s} {%s} %r %r {VPWR VPB}] { puts \"[lindex $e 0]=[lindex $e 1]\" }"
                      % (wave, " ".join(seq), T, VDD), env=env, check=check)
    if not check:
        return r
    return dict(l.split("=", 1) for l in r.stdout.split())


def test_cycle_energies_closed_form(env, tmp_path):
    """Each period's energy is VDD times the charge of VPWR and VPB over that
    period, labelled with the pair it closes; period 0 (a large pulse) is not
    a cycle."""
    a = [50e-6, 1e-6, 2e-6, 3e-6, 4e-6]
    b = [50e-6, 0.1e-6, 0.3e-6, 0.2e-6, 0.4e-6]
    got = energies(env, pulse_wave(tmp_path / "p.dat", a, b))
    want = {"%s>%s" % (SEQ5[k - 1], SEQ5[k]): VDD * (a[k] + b[k]) * 1.99e-9 for k in range(1, len(SEQ5))}
    assert set(got) == set(want)
    for k in want:
        assert float(got[k]) == pytest.approx(want[k], rel=1e-9), k
    # the Python integration of the same waveform agrees
    py = indep_func.wave_energies(str(tmp_path / "p.dat"), SEQ5, CORNER, ["VPWR", "VPB"])
    for k in want:
        assert py[k] == pytest.approx(want[k], rel=1e-9), k


def test_cycle_energies_missing_truncated_garbled_fail(env, tmp_path):
    a = [1e-6] * 5
    r = energies(env, str(tmp_path / "none.dat"), check=False)
    assert r.returncode != 0
    r = energies(env, pulse_wave(tmp_path / "novpb.dat", a, a, drop="i(vvpb)"), check=False)
    assert r.returncode != 0 and "no i(vvpb)" in r.stderr
    full = pulse_wave(tmp_path / "full.dat", a, a)
    with open(full) as f:
        lines = f.read().splitlines()
    short = tmp_path / "short.dat"
    short.write_text("\n".join(lines[: len(lines) * 2 // 3]) + "\n")
    r = energies(env, str(short), check=False)
    assert r.returncode != 0 and "before the last cycle" in r.stderr
    bad = tmp_path / "bad.dat"
    lines[5] = lines[5].replace("e", "q", 1)
    bad.write_text("\n".join(lines) + "\n")
    r = energies(env, str(bad), check=False)
    assert r.returncode != 0 and "not a number" in r.stderr


def test_missing_garbled_netlist_report_fails(env, tmp_path):
    with open(indep.NETLIST) as f:
        t = f.read()
    ports = tmp_path / "ports.spice"
    ports.write_text(t.replace("X_T X_F", "X_F X_T", 1))
    script = ("puts [axle::balance dpl_nand2_1 {%s} {%s/a.rpt}]\nputs [axle::balance dpl_nand2_1 {%s} {%s/b.rpt}]\n"
              "puts [axle::balance dpl_tap_1 {%s} {%s/c.rpt}]"
              % (tmp_path / "none", tmp_path, ports, tmp_path, indep.NETLIST, tmp_path))
    r = indep.run_tcl(script, env=env)
    assert r.stdout.split() == ["fail", "fail", "fail"]
    for k, why in (("a", "missing netlist"), ("b", "has ports"), ("c", "no sequence bench")):
        rp = indep.read_report(str(tmp_path / ("%s.rpt" % k)))
        assert rp["verdict"] == "fail" and why in rp["error"] and "target" not in rp, (k, rp)


# --- the real run ------------------------------------------------------------------------

@pytest.fixture(scope="module")
def real(tmp_path_factory):
    """axle::balance on the test netlist and the independent pair bench, at
    once (at most a quarter of the cores: other test files run beside)."""
    import concurrent.futures as cf
    base = tmp_path_factory.mktemp("balreal")
    env = dict(os.environ, AXLE_BUILD=str(base / "build"))
    rep = base / "bal.rpt"
    workers = min(2, max(1, (os.cpu_count() or 1) // 4))
    with cf.ThreadPoolExecutor(max_workers=workers) as ex:
        fr = ex.submit(indep.run_tcl, "puts [axle::balance dpl_nand2_1 {%s} {%s}]" % (indep.NETLIST, rep), env)
        fi = ex.submit(indep.pair_energies, CORNER, str(base / "ind"))
        r = fr.result()
        ref = {k: v * 1e15 for k, v in fi.result().items()}
    rp = indep.read_report(str(rep))
    assert r.stdout.strip() == rp["verdict"]
    wave = os.path.join(env["AXLE_BUILD"], "run", "balance_dpl_nand2_1__%s" % CORNER, "seq.dat")
    return rp, ref, wave


def test_balance_real_report(real):
    rp, _, _ = real
    assert "error" not in rp, rp
    assert rp["cycles"] == "16" and rp["corner"] == CORNER
    assert rp["supplies"] == " ".join(SPEC["balance"]["supplies"])
    mid = SPEC["liberty"]["index_2_load_pf_drive1"]
    assert float(rp["load_pf"]) == mid[len(mid) // 2]
    mine = {k[len("e_fj_"):]: float(v) for k, v in rp.items() if k.startswith("e_fj_")}
    assert len(mine) == 16
    vals = list(mine.values())
    # the figures follow from the energies written
    assert float(rp["emax_fj"]) == pytest.approx(max(vals), abs=1e-3)
    assert float(rp["emin_fj"]) == pytest.approx(min(vals), abs=1e-3)
    assert mine[rp["vec_emax"]] == max(vals) and mine[rp["vec_emin"]] == min(vals)
    assert float(rp["mean_fj"]) == pytest.approx(statistics.mean(vals), abs=1e-3)
    assert float(rp["ned"]) == pytest.approx((max(vals) - min(vals)) / max(vals), rel=1e-3)
    assert float(rp["nsd"]) == pytest.approx(statistics.pstdev(vals) / statistics.mean(vals), rel=1e-3)
    met = float(rp["ned"]) <= NED_MAX and float(rp["nsd"]) <= NSD_MAX
    assert rp["target"] == ("met" if met else "unmet")
    assert rp["verdict"] == ("pass" if met else "fail")


def test_balance_real_against_same_wave_in_python(real):
    """The Tcl cycle energies equal the Python integration of the same
    waveform to 1e-5 (fJ rounding), pair by pair; so do Emin, Emax, their
    pairs, NED and NSD."""
    rp, _, wave = real
    py = {k: v * 1e15 for k, v in indep_func.wave_energies(wave, make_waves.SEQ, CORNER,
                                                          SPEC["balance"]["supplies"]).items()}
    mine = {k[len("e_fj_"):]: float(v) for k, v in rp.items() if k.startswith("e_fj_")}
    assert set(py) == set(mine)
    for k in py:
        assert mine[k] == pytest.approx(py[k], rel=1e-5, abs=1e-4), k
    pv = list(py.values())
    assert max(py, key=py.get) == rp["vec_emax"] and min(py, key=py.get) == rp["vec_emin"]
    assert float(rp["ned"]) == pytest.approx((max(pv) - min(pv)) / max(pv), rel=1e-3)
    assert float(rp["nsd"]) == pytest.approx(statistics.pstdev(pv) / statistics.mean(pv), rel=1e-3)


def test_balance_real_against_independent_bench(real):
    """Each cycle energy within 0.2 % of the independent bench (one copy of
    the cell per ordered pair, .meas INTEG; the two agreed within 0.05 %
    when this was written): a factor of 2, a missing supply or a window
    shifted by a phase is caught; NED and NSD within 10 % of the
    independent ones; the report's Emax pair is higher than its Emin pair
    in the independent energies (Emin and Emax swapped is caught)."""
    rp, ref, _ = real
    mine = {k[len("e_fj_"):]: float(v) for k, v in rp.items() if k.startswith("e_fj_")}
    assert set(mine) == set(ref)
    for k in ref:
        assert mine[k] == pytest.approx(ref[k], rel=0.002), k
    rv = list(ref.values())
    rned = (max(rv) - min(rv)) / max(rv)
    rnsd = statistics.pstdev(rv) / statistics.mean(rv)
    assert float(rp["ned"]) == pytest.approx(rned, rel=0.1)
    assert float(rp["nsd"]) == pytest.approx(rnsd, rel=0.1)
    assert ref[rp["vec_emax"]] > ref[rp["vec_emin"]]
    assert float(rp["emax_fj"]) == pytest.approx(max(rv), rel=0.002)
    assert float(rp["emin_fj"]) == pytest.approx(min(rv), rel=0.002)
    assert float(rp["mean_fj"]) == pytest.approx(statistics.mean(rv), rel=0.002)


def test_old_report_deleted_first(env, tmp_path):
    """A pass left by an earlier run at the report's place is gone after a
    call on a missing netlist."""
    rpt = tmp_path / "old.rpt"
    rpt.write_text("verdict: pass\ntarget: met\nned: 0.0\nnsd: 0.0\n")
    r = indep.run_tcl("puts [axle::balance dpl_nand2_1 {%s} {%s}]" % (tmp_path / "none", rpt), env=env)
    assert r.stdout.split() == ["fail"]
    rp = indep.read_report(str(rpt))
    assert rp["verdict"] == "fail" and "missing netlist" in rp["error"] and "target" not in rp, rp
