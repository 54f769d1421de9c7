"""Speed, energy and area beside the kit (the specification, section 16):
scripts/compare.py, its report, its rule in scripts/summary.py and
docs/compare.md.

- The delay target just inside and just past speed.delay_ratio_max, in the
  bench's judgement and in the summary's (both sides).
- Worst-of on unequal inputs in both orders (the library cell's evaluations,
  the kit cell's changes, the arc of the kit Liberty check that follows the
  worst change).
- The kit cell against the kit's own Liberty: the tolerance just inside and
  just past on both sides; the run's own figures with the output edge
  swapped and with a factor of 2 fail.
- A run that cannot be made fails with its report: a kit cell that is in
  neither the kit's netlist nor its GDS (the made-up name `nokit`), one in
  the netlist but not in the GDS, a missing GDS, a wrong kit, a missing or
  garbled netlist, a missing .meas result, a truncated run.
- Independent checks of every figure of the run of `make check` (its report
  in $AXLE_BUILD/reports/compare): the library cell's delay per output rail
  against the committed Liberty's CLK rising_edge entry (read by
  axle::liberty_entry, interpolated at the bench's transition and load);
  its energy per cycle against the balance report (a different deck, the
  sequence bench of tcl/func.tcl); the kit cell's energies and delays
  against tests/cases/compare/indep_kit.py (one copy per ordered pair);
  the areas against the LEF SIZE lines.
- docs/compare.md: written from the reports, left as it is by a run with
  the same figures, refused from a failing report; its rows agree with the
  reports of `make check`.

The test run of the bench uses tests/cases/char/sabl_nand2_1.spice (the
dpl_nand2_1 topology with its own sizes) as the library cell, and the kit
cell extracted by the run itself.
"""
import json
import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(HERE / "cases" / "compare"))
sys.path.insert(0, str(HERE / "cases" / "char"))
import compare  # noqa: E402
import indep  # noqa: E402  (run_tcl)
import indep_kit  # noqa: E402

BUILD = Path(os.environ.get("AXLE_BUILD") or ROOT / "build")
SCRIPT = ROOT / "scripts" / "compare.py"
SUMMARY = ROOT / "scripts" / "summary.py"
SPEC = json.loads((ROOT / "docs" / "spec" / "spec.json").read_text())
CN = "dpl_nand2_1"
NAME = "dpl_nand2"
KITCN = SPEC["speed"]["kit_cells"][NAME] + "_1"
RMAX = SPEC["speed"]["delay_ratio_max"][NAME]
TOL = compare.KIT_LIB_TOL_REL
NETLIST = HERE / "cases" / "char" / "sabl_nand2_1.spice"
PDK = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A"
KIT_SPICE = PDK / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"


def run_compare(tmp, *extra, env=None, report=None):
    report = report or tmp / "compare.rpt"
    e = dict(os.environ, AXLE_BUILD=str(tmp / "build"), **(env or {}))
    r = subprocess.run([sys.executable, str(SCRIPT), "--cell", CN, "--netlist", str(NETLIST),
                        "--report", str(report), "--rundir", str(tmp / "run"), *extra],
                       capture_output=True, text=True, env=e)
    return r, report


def rep(path):
    return compare.read_report(str(path))


@pytest.fixture(scope="module")
def passed(tmp_path_factory):
    """One full run of the bench on the test netlist."""
    tmp = tmp_path_factory.mktemp("cmp")
    r, report = run_compare(tmp)
    assert r.returncode == 0, r.stdout + r.stderr
    return {"tmp": tmp, "report": report, "r": rep(report), "run": tmp / "run"}


# --- the run ---------------------------------------------------------------------

def and2(v):
    return int(v[0] == "1" and v[1] == "1")


def test_pass_run_fields(passed):
    r = passed["r"]
    assert r["verdict"] == "pass" and r["cell"] == CN and r["kit_cell"] == KITCN
    assert r["corner"] == SPEC["speed"]["corner"]
    assert float(r["slew_ns"]) == SPEC["speed"]["slew_ns"]
    loads = SPEC["liberty"]["index_2_load_pf_drive1"]
    assert float(r["load_pf"]) == pytest.approx(loads[len(loads) // 2])
    assert int(r["axle_evaluations"]) == 16 and int(r["axle_cycles"]) == 16
    # every ordered pair once in the evaluations
    pairs = [v.split()[0] for k, v in r.items() if k.startswith("axle_eval_")]
    assert sorted(pairs) == sorted("%s>%s" % (a, b) for a in ("00", "01", "10", "11")
                                   for b in ("00", "01", "10", "11"))
    # the kit cell: the measured changes are the single-input changes that
    # toggle the output; the two-input ones are listed, not measured
    ch = [v.split() for k, v in r.items() if k.startswith("kit_change_")]
    want = sorted(p for p in pairs if and2(p[:2]) != and2(p[3:])
                  and sum(x != y for x, y in zip(p[:2], p[3:])) == 1)
    assert sorted(c[0] for c in ch) == want and len(want) == 4
    multi = sorted(p for p in pairs if and2(p[:2]) != and2(p[3:])
                   and sum(x != y for x, y in zip(p[:2], p[3:])) == 2)
    assert sorted(r["kit_multi_input"].split()) == multi == ["00>11", "11>00"]
    assert int(r["kit_transitions"]) == 6
    for c in ch:
        pair, pin, ie, out, oe = c[:5]
        assert pin == "AB"[[x != y for x, y in zip(pair[:2], pair[3:])].index(True)]
        assert ie == ("rise" if pair[3:][("AB").index(pin)] == "1" else "fall")
        assert oe == ("rise" if and2(pair[3:]) else "fall")
    assert r["kit_lib_check"] == "pass" and float(r["kit_lib_diff_rel"]) <= TOL


def summary_of(tmp, report_dict):
    d = tmp / "reports" / "compare"
    d.mkdir(parents=True, exist_ok=True)
    p = d / (CN + ".rpt")
    lines = ["verdict: %s" % report_dict["verdict"]] + ["%s: %s" % (k, v) for k, v in report_dict.items()
                                                       if k != "verdict"]
    stamp = tmp / "check.start"
    stamp.write_text("")
    t = time.time() - 100
    os.utime(stamp, (t, t))
    p.write_text("\n".join(lines) + "\n")
    r = subprocess.run([sys.executable, str(SUMMARY), "--since", str(stamp), str(tmp / "reports"), str(p)],
                       capture_output=True, text=True)
    return r


def test_summary_passes_the_run(passed, tmp_path):
    r = summary_of(tmp_path, passed["r"])
    assert r.returncode == 0 and "compare  %s" % CN in r.stdout and " pass" in r.stdout, r.stdout


def first_key(r, prefix):
    return next(k for k in r if k.startswith(prefix))


@pytest.mark.parametrize("edit", [
    ("kit_lib_check", "fail"),
    ("delay_target", "flip"),           # met for missed, or missed for met
    ("kit_cell", "sky130_fd_sc_hd__nokit_1"),
    ("corner", "ss_n40C_1v60"),
    ("load_pf", "0.0016"),
    ("axle_delay_ns", "min"),           # min for max
    ("kit_delay_ns", "min"),
    ("axle_energy_fj", "x2"),
    ("kit_lib_diff_rel", "0.5"),
    ("error", "cell dpl_nand2_1: a line"),
    ("axle_evaluations", "15"),
    ("drop", "kit_lib_ns"),
    ("drop", "axle_eval_"),
    ("drop", "delay_ratio_max"),
])
def test_summary_rejects_a_field(passed, tmp_path, edit):
    r = dict(passed["r"])
    key, val = edit
    if key == "drop":
        r.pop(first_key(r, val))
    elif val == "min":
        prefix = "axle_eval_" if key == "axle_delay_ns" else "kit_change_"
        r[key] = "%.6f" % min(float(v.split()[-1]) for k, v in r.items() if k.startswith(prefix))
    elif val == "flip":
        r[key] = {"met": "missed", "missed": "met"}[r[key]]
    elif val == "x2":
        r[key] = "%.4f" % (2 * float(r[key]))
    else:
        r[key] = val
    s = summary_of(tmp_path, r)
    assert s.returncode == 1 and "FAIL" in s.stdout, s.stdout


# --- the delay target, both sides ----------------------------------------------------

@pytest.mark.parametrize("f,want", [(1 - 1e-6, "met"), (1.0, "met"), (1 + 1e-6, "missed")])
def test_delay_target_each_side(f, want):
    assert compare.delay_target(f * RMAX, RMAX) == want


def synthetic(axle_delays, kit_delays, lib_scale=1.0, swap=False):
    """report_pairs on made-up figures: axle (k, pair, rail, ns), kit (k,
    pair, pin, edge, out, edge, ns); the Liberty equal to the worst per arc
    times LIB_SCALE (rise and fall exchanged when SWAP)."""
    d = {"inputs": ["A", "B"], "outputs": ["X"]}
    lib = {}
    for i in "AB":
        for e in ("rise", "fall"):
            sel = [x[6] for x in kit_delays if x[2] == i and x[5] == e]
            lib[(i, e, "X", e)] = (max(sel) if sel else 0.1) * lib_scale
    if swap:
        flip = {"rise": "fall", "fall": "rise"}
        lib = {(i, flip[ie], o, flip[oe]): v for (i, ie, o, oe), v in lib.items()}
    qa = {x[0]: 60.0 for x in axle_delays}
    qk = {x[0]: 20.0 for x in kit_delays}
    sizes = {CN: (5.52, 5.44), KITCN: (2.3, 2.72)}
    return compare.report_pairs(CN, KITCN, d, axle_delays, kit_delays, qa, qk, [],
                                [(x[0], x[1]) for x in kit_delays], sizes, lib, RMAX)


AXLE = [(2, "00>11", "X_T", 0.183), (3, "11>00", "X_F", 0.150), (4, "00>01", "X_F", 0.181)]
KIT = [(5, "01>11", "A", "rise", "X", "rise", 0.133), (6, "11>10", "B", "fall", "X", "fall", 0.170),
       (7, "11>01", "A", "fall", "X", "fall", 0.152)]


@pytest.mark.parametrize("f,want", [(1 - 1e-3, "met"), (1 + 1e-3, "missed")])
def test_delay_target_in_the_report_each_side(f, want):
    # the kit's changes scaled so that axle worst (0.183) / kit worst = RMAX * f
    kit = [x[:6] + (x[6] / 0.170 * 0.183 / (RMAX * f),) for x in KIT]
    out = dict(synthetic(AXLE, kit))
    assert float(out["delay_ratio"]) == pytest.approx(RMAX * f, rel=2e-4)
    assert out["delay_target"] == want


# --- worst-of, both orders --------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_both_orders(order):
    out = dict(synthetic(AXLE[::order], KIT[::order]))
    assert out["axle_delay_ns"] == "0.183000" and out["axle_delay_at"] == "00>11 X_T"
    assert out["axle_delay_X_T_ns"] == "0.183000"
    assert out["axle_delay_X_F_ns"] == "0.181000"
    assert out["kit_delay_ns"] == "0.170000" and out["kit_delay_at"] == "11>10 B fall X fall"
    assert out["kit_lib_arc"] == "B fall X fall"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_kit_arc_follows_the_worst_change_both_orders(order):
    kit = [KIT[0][:6] + (0.190,)] + KIT[1:]
    out = dict(synthetic(AXLE[::order], kit[::order]))
    assert out["kit_delay_ns"] == "0.190000" and out["kit_lib_arc"] == "A rise X rise"


# --- the kit cell against its Liberty ----------------------------------------------------

@pytest.mark.parametrize("f,ok", [(1 + 0.999 * TOL, True), (1 + 1.001 * TOL, False),
                                  (1 - 0.999 * TOL, True), (1 - 1.001 * TOL, False)])
def test_kit_liberty_tolerance_each_side(f, ok):
    assert compare.kit_lib_judge(0.16 * f, 0.16)[1] is ok


# the Liberty at 1 / (1 -+ 1.01 TOL) of the bench's figure: 1.01 TOL apart,
# relative to the Liberty, on each side
@pytest.mark.parametrize("scale,ok", [(1.0, True), (1 / (1 - 1.01 * TOL), False), (1 / (1 + 1.01 * TOL), False),
                                      (1 / (1 - 0.99 * TOL), True), (1 / (1 + 0.99 * TOL), True)])
def test_kit_liberty_check_in_the_report(scale, ok):
    if ok:
        assert dict(synthetic(AXLE, KIT, lib_scale=scale))["kit_lib_check"] == "pass"
    else:
        with pytest.raises(compare.Fail, match="kit Liberty"):
            synthetic(AXLE, KIT, lib_scale=scale)


def test_kit_liberty_swapped_edges_fail():
    with pytest.raises(compare.Fail, match="kit Liberty"):
        synthetic(AXLE, KIT, swap=True)


def test_run_figures_catch_swapped_edge_and_factor_2(passed):
    """The run's worst kit change against the Liberty's own edge, the other
    edge of the same arc, and a factor of 2 either way."""
    r = passed["r"]
    pin, ie, out, oe = r["kit_lib_arc"].split()
    flip = {"rise": "fall", "fall": "rise"}
    meas = float(r["kit_delay_ns"])
    own = float(r["kit_lib_%s_%s_%s_%s_ns" % (pin, ie, out, oe)])
    oth = float(r["kit_lib_%s_%s_%s_%s_ns" % (pin, flip[ie], out, flip[oe])])
    assert own == float(r["kit_lib_ns"])
    assert compare.kit_lib_judge(meas, own)[1]
    assert not compare.kit_lib_judge(meas, oth)[1], (meas, own, oth)
    for m in (2 * meas, meas / 2):
        assert not compare.kit_lib_judge(m, own)[1]
    for lv in (2 * own, own / 2):
        assert not compare.kit_lib_judge(meas, lv)[1]


# --- runs that cannot be made fail -------------------------------------------------------

def spec_copy(tmp, kit_base):
    s = json.loads((ROOT / "docs" / "spec" / "spec.json").read_text())
    s["speed"]["kit_cells"][NAME] = kit_base
    p = tmp / "spec.json"
    p.write_text(json.dumps(s))
    return str(p)


def failed(tmp, *extra, env=None, pre_pass=True):
    """A failing run, with a passing report left at its path before."""
    report = tmp / "compare.rpt"
    if pre_pass:
        report.write_text("verdict: pass\ncell: %s\n" % CN)
    r, report = run_compare(tmp, *extra, env=env, report=report)
    assert r.returncode == 1, r.stdout + r.stderr
    rp = rep(report)
    assert rp["verdict"] == "fail" and "error" in rp, rp
    return rp


def test_nokit_cell_fails(tmp_path):
    rp = failed(tmp_path, env={"AXLE_SPEC": spec_copy(tmp_path, "sky130_fd_sc_hd__nokit")})
    assert "sky130_fd_sc_hd__nokit_1" in rp["error"] and "not in the kit netlist" in rp["error"]


def test_kit_cell_missing_from_gds_fails(tmp_path):
    """A kit netlist that names the made-up cell, a GDS that has no such cell."""
    sp = tmp_path / "kit.spice"
    sp.write_text(KIT_SPICE.read_text() + "\n.subckt sky130_fd_sc_hd__nokit_1 A B VGND VNB VPB VPWR X\n"
                  "X0 VGND A X VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n.ends\n")
    rp = failed(tmp_path, "--kit-spice", str(sp),
                env={"AXLE_SPEC": spec_copy(tmp_path, "sky130_fd_sc_hd__nokit")})
    assert "not in the kit GDS" in rp["error"] and "nokit_1" in rp["error"]


def test_missing_gds_fails(tmp_path):
    rp = failed(tmp_path, "--kit-gds", str(tmp_path / "none.gds"))
    assert "missing kit GDS" in rp["error"]


def test_wrong_kit_fails(tmp_path):
    rp = failed(tmp_path, env={"AXLE_PDK": "nokit"})
    assert "unknown kit 'nokit'" in rp["error"]


def test_missing_netlist_fails(tmp_path):
    rp = failed(tmp_path, "--netlist", str(tmp_path / "none.spice"))
    assert "missing netlist" in rp["error"]


def test_garbled_netlist_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    txt = NETLIST.read_text()
    bad.write_text(txt.replace(".ends", "Xgarbled a b\n.ends", 1))
    rp = failed(tmp_path, "--netlist", str(bad))
    assert "ngspice" in rp["error"]


def bench_inputs(passed):
    d = compare.cell_definition(CN)
    st = compare.stream(d["seq"])
    kn = passed["run"] / "kit" / (KITCN + ".pex.spice")
    ports = compare.subckt_ports(kn.read_text(), KITCN)
    loads = SPEC["liberty"]["index_2_load_pf_drive1"]
    return d, st, kn, ports, loads[len(loads) // 2]


def test_missing_meas_result_fails(passed):
    d, st, kn, ports, load = bench_inputs(passed)
    text, names, _, _ = compare.deck(CN, d, str(NETLIST), KITCN, str(kn), ports, SPEC, st, load)
    log = (passed["run"] / "compare.log").read_text()
    vals = compare.meas_values(log)
    compare.figures(d, SPEC, names, vals)   # whole: no failure
    for drop in ("da5_x", "dk%d_x" % names["kit"][0][0], "qk_vpb_7", "vk9_x", "la3_x"):
        v = dict(vals)
        assert drop in v, drop
        del v[drop]
        with pytest.raises(compare.Fail, match="no measurement %s" % drop):
            compare.figures(d, SPEC, names, v)


def test_truncated_run_fails(passed, tmp_path):
    """The same deck stopped after half of its periods."""
    d, st, kn, ports, load = bench_inputs(passed)
    text, names, _, _ = compare.deck(CN, d, str(NETLIST), KITCN, str(kn), ports, SPEC, st, load)
    lines = text.splitlines()
    i = next(n for n, l in enumerate(lines) if l.startswith(".tran "))
    w = lines[i].split()
    T = SPEC["functional"]["period_ns"][SPEC["speed"]["corner"]]
    w[2] = "%gn" % (len(st) * T / 2)
    lines[i] = " ".join(w)
    # ngspice reports the measurements past the stop as errors (out of
    # interval); either that or a missing value fails the run
    with pytest.raises(compare.Fail, match="measure"):
        log = compare.run_ngspice("\n".join(lines) + "\n", str(tmp_path / "run"))
        compare.figures(d, SPEC, names, compare.meas_values(log))


# --- independent checks of the run of `make check` -------------------------------------

def build_report(gate, subject):
    p = BUILD / "reports" / gate / (subject + ".rpt")
    assert p.is_file(), "missing report %s (run `make check` first)" % p
    return rep(p)


def interp(i1, i2, rows, x, y):
    """Bilinear interpolation of a Liberty table (test-side)."""
    def seg(ax, v):
        for k in range(len(ax) - 1):
            if ax[k] <= v <= ax[k + 1]:
                return k
        raise AssertionError("%g outside %s" % (v, ax))
    a, b = seg(i1, x), seg(i2, y)
    tx = (x - i1[a]) / (i1[a + 1] - i1[a])
    ty = (y - i2[b]) / (i2[b + 1] - i2[b])
    z = [[float(rows[a + p][b + q]) for q in (0, 1)] for p in (0, 1)]
    return (z[0][0] * (1 - tx) * (1 - ty) + z[0][1] * (1 - tx) * ty + z[1][0] * tx * (1 - ty)
            + z[1][1] * tx * ty)


def liberty_rise(rail):
    lib = ROOT / "lib" / ("axle__%s.lib" % SPEC["speed"]["corner"])
    r = indep.run_tcl("lassign [axle::liberty_entry {%s} %s %s rising_edge cell_rise] i1 i2 rows\n"
                      "puts $i1; puts $i2; foreach row $rows { puts $row }" % (lib, CN, rail))
    ln = r.stdout.strip().splitlines()
    return [float(x) for x in ln[0].split()], [float(x) for x in ln[1].split()], [l.split() for l in ln[2:]]


def test_axle_delay_against_committed_liberty():
    """Each output rail's worst evaluation against the Liberty's CLK
    rising_edge entry at the bench's CLK transition and load: within the
    specification's re-simulation tolerance (section 6), and nearer its own
    rail's entry than the other rail's (X_T for X_F is caught)."""
    r = build_report("compare", CN)
    slew, load = float(r["slew_ns"]), float(r["load_pf"])
    lib = {rail: interp(*liberty_rise(rail), slew, load) for rail in ("X_T", "X_F")}
    rel, absn = SPEC["liberty"]["resim_tol_rel"], SPEC["liberty"]["resim_tol_abs_ns"]
    for rail, other in (("X_T", "X_F"), ("X_F", "X_T")):
        m = float(r["axle_delay_%s_ns" % rail])
        assert abs(m - lib[rail]) <= max(rel * lib[rail], absn), (rail, m, lib)
        assert abs(m - lib[rail]) < abs(m - lib[other]), (rail, m, lib)
        for bad in (2 * m, m / 2):
            assert abs(bad - lib[rail]) > max(rel * lib[rail], absn)
    assert float(r["axle_delay_ns"]) == max(float(r["axle_delay_X_T_ns"]), float(r["axle_delay_X_F_ns"]))


def test_axle_energy_against_balance_report():
    """The energy of each ordered pair against the balance report's (the
    sequence bench of tcl/func.tcl, the same stimulus at balance.corner),
    within 0.5 %; the means too."""
    r = build_report("compare", CN)
    b = build_report("balance", CN)
    assert b["corner"] == r["corner"]
    mine = {v.split()[0]: float(v.split()[1]) for k, v in r.items() if k.startswith("axle_e_fj_")}
    theirs = {k[len("e_fj_"):]: float(v) for k, v in b.items() if k.startswith("e_fj_")}
    assert sorted(mine) == sorted(theirs) and len(mine) == 16
    for p in mine:
        assert mine[p] == pytest.approx(theirs[p], rel=5e-3), p
    assert float(r["axle_energy_fj"]) == pytest.approx(float(b["mean_fj"]), rel=5e-3)
    assert float(r["axle_energy_fj"]) == pytest.approx(sum(mine.values()) / len(mine), abs=2e-4)


def test_kit_figures_against_independent_bench(passed):
    """The kit cell's energy per toggling pair and delay per single-input
    change against tests/cases/compare/indep_kit.py (one copy per pair):
    energy within 1 %, delay within 1 % or 1 ps."""
    r = passed["r"]
    kn = passed["run"] / "kit" / (KITCN + ".pex.spice")
    ind = indep_kit.bench(str(kn), KITCN, SPEC, str(passed["tmp"] / "indep"), str(PDK))
    e = {v.split()[0]: float(v.split()[1]) for k, v in r.items() if k.startswith("kit_e_fj_")}
    assert sorted(e) == sorted(ind)
    for p in e:
        assert e[p] == pytest.approx(ind[p][0], rel=1e-2), (p, e[p], ind[p])
    assert float(r["kit_energy_fj"]) == pytest.approx(sum(v[0] for v in ind.values()) / len(ind), rel=1e-2)
    ch = {v.split()[0]: float(v.split()[-1]) for k, v in r.items() if k.startswith("kit_change_")}
    for p, dl in ch.items():
        assert ind[p][1] is not None
        assert abs(dl - ind[p][1]) <= max(1e-2 * ind[p][1], 1e-3), (p, dl, ind[p])
    assert float(r["kit_delay_ns"]) == max(ch.values())


def lef_size(path, macro):
    txt = Path(path).read_text()
    body = txt.split("MACRO %s\n" % macro, 1)[1].split("END %s" % macro, 1)[0]
    line = next(l for l in body.splitlines() if l.strip().startswith("SIZE "))
    w = line.split()
    return float(w[1]), float(w[3])


def test_areas_against_lef_size(passed):
    r = passed["r"]
    aw, ah = lef_size(ROOT / "lef" / (CN + ".lef"), CN)
    kw, kh = lef_size(PDK / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef", KITCN)
    assert float(r["axle_area_um2"]) == pytest.approx(aw * ah, abs=1e-4)
    assert float(r["kit_area_um2"]) == pytest.approx(kw * kh, abs=1e-4)
    assert float(r["area_ratio"]) == pytest.approx(aw * ah / (kw * kh), abs=1e-4)


# --- docs/compare.md ----------------------------------------------------------------------

def doc_rows(text):
    lines = [l for l in text.splitlines() if l.startswith("| ") and not l.startswith("| cell ")]
    return [[c.strip() for c in l.strip("|").split("|")] for l in lines]


def row_fields(r):
    return [r["cell"], r["kit_cell"], r["load_pf"], r["axle_delay_ns"], r["kit_delay_ns"], r["delay_ratio"],
            "<= %s: %s" % (r["delay_ratio_max"], r["delay_target"]), r["axle_energy_fj"], r["kit_energy_fj"],
            r["energy_ratio"], r["axle_area_um2"], r["kit_area_um2"], r["area_ratio"]]


def test_doc_written_kept_and_refused(passed, tmp_path):
    out = tmp_path / "compare.md"
    assert compare.doc(str(out), [str(passed["report"])]) == "written"
    text = out.read_text()
    assert doc_rows(text) == [row_fields(passed["r"])]
    assert "`make compare`" in text and "commit " in text and SPEC["speed"]["corner"] in text
    # the same figures: the file stays as it is
    assert compare.doc(str(out), [str(passed["report"])]) == "unchanged"
    assert out.read_text() == text
    # a figure changes: the row changes
    changed = tmp_path / "changed.rpt"
    changed.write_text(passed["report"].read_text().replace(
        "kit_area_um2: %s" % passed["r"]["kit_area_um2"], "kit_area_um2: 7.0000"))
    assert compare.doc(str(out), [str(changed)]) == "written"
    assert doc_rows(out.read_text())[0][11] == "7.0000"
    # a failing report: refused, the file as it was
    before = out.read_text()
    bad = tmp_path / "bad.rpt"
    bad.write_text("verdict: fail\ncell: %s\nerror: cell %s: a test\n" % (CN, CN))
    with pytest.raises(compare.Fail, match="is a fail"):
        compare.doc(str(out), [str(bad)])
    assert out.read_text() == before
    with pytest.raises(compare.Fail, match="missing report"):
        compare.doc(str(out), [str(tmp_path / "none.rpt")])
    # a pass without a field the file shows: refused
    short = tmp_path / "short.rpt"
    short.write_text("".join(l + "\n" for l in passed["report"].read_text().splitlines()
                             if not l.startswith("kit_delay_ns:")))
    with pytest.raises(compare.Fail, match="has no field kit_delay_ns"):
        compare.doc(str(out), [str(short)])
    assert out.read_text() == before


def test_doc_names_a_miss_with_both_delays(passed, tmp_path):
    out = tmp_path / "compare.md"
    compare.doc(str(out), [str(passed["report"])])
    r = passed["r"]
    text = out.read_text()
    if r["delay_target"] == "missed":
        assert "misses the target: delay %s ns" % r["axle_delay_ns"] in text
        assert "kit cell's %s ns" % r["kit_delay_ns"] in text
    else:
        assert "misses the target" not in text


def test_committed_doc_agrees_with_the_reports():
    """docs/compare.md, as `make check` left it, against its reports."""
    text = (ROOT / "docs" / "compare.md").read_text()
    rows = doc_rows(text)
    assert rows, "docs/compare.md has no row"
    for row in rows:
        r = build_report("compare", row[0])
        assert row == row_fields(r), (row, row_fields(r))
        if r["delay_target"] == "missed":
            assert "%s misses the target: delay %s ns" % (r["cell"], r["axle_delay_ns"]) in text
    cells = sorted(p.stem for p in (BUILD / "reports" / "compare").glob("*.rpt"))
    assert sorted(r[0] for r in rows) == cells


def test_make_compare_runs_every_logic_cell(tmp_path):
    r = subprocess.run(["make", "-n", "--no-print-directory", "-C", str(ROOT), "compare", "VIEWS=layout",
                        "AXLE_BUILD=%s" % (tmp_path / "b")], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert "compare.py --cell %s" % CN in r.stdout and "compare.py --doc" in r.stdout
    assert "docs/compare.md" in r.stdout
