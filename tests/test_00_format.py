"""Level 00: the project's frame. The specification's copy, the calls' error
handling (the specification, section 1), the unmet list (section 14), the
site LEF (section 2) and the CI script (section 15)."""
import hashlib
import json
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = json.loads((ROOT / "docs" / "spec" / "spec.json").read_text())
SHARED = ROOT.parent / "shared" / "spec"
AXLE = ROOT / "bin" / "axle"


# ---- the specification's copy ----------------------------------------------
@pytest.mark.parametrize("name", ["SPECIFICATION.md", "spec.json"])
def test_spec_copy_is_byte_equal(name):
    src = SHARED / name
    assert src.is_file(), f"no shared specification {src} to compare the copy with"
    assert (ROOT / "docs" / "spec" / name).read_bytes() == src.read_bytes()


# ---- bad calls: one line, non-zero, earlier outputs untouched ------------------
def views_digest():
    h = hashlib.sha256()
    for d in ("lef", "lib", "verilog"):
        for p in sorted((ROOT / d).rglob("*")):
            if p.is_file():
                h.update(str(p.relative_to(ROOT)).encode())
                h.update(p.read_bytes())
    return h.hexdigest()


BAD_CALLS = [
    (["cell", "dpl_nosuch", "-drive", "1"], {}, "unknown cell 'dpl_nosuch'"),
    (["cell", "dpl_nand2", "-drive", "3"], {}, "no drive '3'"),
    (["cell", "dpl_nand2", "-drive", "1", "-corners", "tt_099C_9v99"], {}, "unknown corner 'tt_099C_9v99'"),
    (["cell", "dpl_nand2", "-drive", "1"], {"AXLE_PDK": "nokit"}, "unknown kit 'nokit'"),
    (["nosuchcall"], {}, "unknown call 'nosuchcall'"),
    (["cell", "dpl_nand2", "-drive"], {}, "has no value"),
]


@pytest.mark.parametrize("args,env,text", BAD_CALLS, ids=[" ".join(c[0]) + str(c[1]) for c in BAD_CALLS])
def test_bad_call(tmp_path, args, env, text):
    before = views_digest()
    e = dict(os.environ, AXLE_BUILD=str(tmp_path / "build"), **env)
    e.pop("AXLE_VIEWS", None)
    r = subprocess.run([str(AXLE), *args], capture_output=True, text=True, env=e, timeout=300)
    assert r.returncode != 0
    lines = [ln for ln in r.stderr.splitlines() if ln.strip()]
    assert len(lines) == 1, r.stderr
    assert lines[0].startswith("axle: ") and text in lines[0], lines[0]
    assert views_digest() == before


# ---- the unmet list ---------------------------------------------------------------
def unmet_rows():
    lines = (ROOT / "docs" / "unmet.tsv").read_text().splitlines()
    assert lines[0].split("\t") == ["id", "item", "figure", "limit", "reason"]
    rows = [ln.split("\t") for ln in lines[1:] if ln.strip()]
    for r in rows:
        assert len(r) == 5 and all(f.strip() for f in r), r
    return rows


def built_cells():
    return {p.stem for p in (ROOT / "lef").glob("dpl_*.lef")}


def test_unmet_ids_unique():
    ids = [r[0] for r in unmet_rows()]
    assert len(ids) == len(set(ids))


def test_unmet_lists_every_cell_not_built():
    ids = {r[0] for r in unmet_rows()}
    built = built_cells()
    for c in SPEC["cells"]["first_delivery"]:
        for d in SPEC["cells"]["drives"]:
            cn = f"{c}_{d}"
            assert cn in built or f"cell-{cn}" in ids, f"{cn} neither built nor on the unmet list"
    for c in SPEC["cells"]["physical"]:
        assert c in built or f"cell-{c}" in ids


def test_unmet_lists_every_corner_not_committed():
    ids = {r[0] for r in unmet_rows()}
    for c in SPEC["corners"]:
        committed = (ROOT / "lib" / f"axle__{c}.lib").is_file()
        assert committed or f"corner-{c}" in ids, f"corner {c} neither committed nor on the unmet list"


def test_unmet_lists_every_fault_without_patch():
    ids = {r[0] for r in unmet_rows()}
    text = (ROOT / "docs" / "spec" / "SPECIFICATION.md").read_text()
    sec = text.split("## 12.")[1].split("## 13.")[0]
    faults = re.findall(r"^\| ([FD]\d+) \|", sec, re.M)
    assert len(faults) == 11
    patches = {p.name.split("_")[0] for p in (ROOT / "tests" / "patches").glob("*.patch")}
    for f in faults:
        assert f in patches or f"fault-{f}" in ids, f"fault {f} has no patch and no unmet row"


def test_unmet_lists_next_release():
    ids = {r[0] for r in unmet_rows()}
    for n in ("dpl_nor2", "dpl_xnor2", "dpl_oa21", "dpl_fa", "dpl_mcc"):
        assert f"next-{n}" in ids
    assert "block-blca8" in ids or (ROOT / "flow" / "blca8").is_dir()


# ---- the site ------------------------------------------------------------------------
def test_site_lef_matches_the_specification():
    t = (ROOT / "lef" / "axle_dh.site.lef").read_text()
    site = SPEC["template"]["site"]
    m = re.search(r"SITE\s+(\S+)(.*?)END\s+\1", t, re.S)
    assert m and m.group(1) == site["name"]
    body = m.group(2)
    assert re.search(r"CLASS\s+CORE\s*;", body)
    assert re.search(r"SYMMETRY\s+Y\s*;", body)
    w, h = map(float, re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", body).groups())
    assert w == pytest.approx(site["width_um"], abs=1e-6)
    assert h == pytest.approx(SPEC["template"]["cell_height_um"], abs=1e-6)


# ---- CI and the build -----------------------------------------------------------------
def test_makefile_ci_corners_are_the_specifications():
    r = subprocess.run(["make", "-s", "-C", str(ROOT), "-f", "Makefile", "--eval",
                        "print-corners: ; @echo $(CORNERS)", "print-corners"],
                       capture_output=True, text=True, timeout=60)
    assert r.returncode == 0, r.stderr
    assert r.stdout.split() == SPEC["ci_corners"]


def test_gitignore_hides_build_outputs():
    t = (ROOT / ".gitignore").read_text().split()
    for pat in ("build/", "*.gds", "*.ext", "*.spef", "*.def", "*.log", "*.raw"):
        assert pat in t, pat


def test_readme_gives_the_two_commands():
    t = (ROOT / "README.md").read_text()
    assert "make check" in t and "make test" in t
    ci = (ROOT / ".ci" / "run").read_text()
    assert "make test" in ci and "docs/unmet.tsv" in ci


# ---- the summary (scripts/summary.py): fields, not the first line --------------
# tests/cases/summary/green holds the reports of one green `make check` of
# the spine (machine paths replaced by <build>, <root>, <pdk_root>); each
# test copies it, writes the run's stamp before it and gives every report a
# fresh time.
SUMMARY = ROOT / "scripts" / "summary.py"
GREEN = ROOT / "tests" / "cases" / "summary" / "green"


def green_copy(tmp_path):
    d = tmp_path / "g"
    shutil.copytree(GREEN, d)
    stamp = tmp_path / "check.start"
    stamp.write_text("")
    t = time.time() - 100
    os.utime(stamp, (t, t))
    for p in d.rglob("*.rpt"):
        os.utime(p, None)
    return d, stamp


def expected_reports(d):
    reps = sorted(p for p in (d / "reports").glob("*/*.rpt"))
    return reps + [d / "blocks" / "spine3" / "spine3.rpt"]


def run_summary(d, stamp, reports=None, env=None, since=True):
    reports = expected_reports(d) if reports is None else reports
    args = ["python3", str(SUMMARY)] + (["--since", str(stamp)] if since else []) + [str(d / "reports")]
    r = subprocess.run(args + [str(p) for p in reports], capture_output=True, text=True,
                       env=dict(os.environ, **(env or {})))
    return r


def row_of(r, path):
    """The summary's row for one report."""
    gate, subject = Path(path).parent.name, Path(path).stem
    for ln in r.stdout.splitlines():
        f = ln.split(None, 2)
        if len(f) == 3 and f[1] == subject and (f[0] == gate or f[0] == "G12"):
            return f[2]
    raise AssertionError(f"no row for {path} in:\n{r.stdout}")


def set_field(path, key, value):
    lines = Path(path).read_text().splitlines()
    hits = [i for i, l in enumerate(lines) if l.split(":", 1)[0] == key]
    assert len(hits) == 1, (path, key, hits)
    lines[hits[0]] = f"{key}: {value}"
    Path(path).write_text("\n".join(lines) + "\n")


def drop_field(path, key):
    lines = Path(path).read_text().splitlines()
    keep = [l for l in lines if l.split(":", 1)[0] != key]
    assert len(keep) == len(lines) - 1, (path, key)
    Path(path).write_text("\n".join(keep) + "\n")


def field(path, key):
    for l in Path(path).read_text().splitlines():
        k, _, v = l.partition(":")
        if k == key:
            return v.strip()
    raise KeyError(key)


def test_summary_green_set_passes(tmp_path):
    d, stamp = green_copy(tmp_path)
    r = run_summary(d, stamp)
    assert r.returncode == 0, r.stdout + r.stderr
    n = len(expected_reports(d))
    assert f"{n} reports, 0 failed" in r.stdout
    assert r.stdout.count(" pass\n") == n, r.stdout


# one row per gate of the summary's table: the report edited, a field set to
# a value that contradicts the pass, and a field whose absence must fail
ROWS = {
    "G1": ("reports/G1/taps__dpl_nand2_1.rpt", ("errors", "1"), "style_rules"),
    "G2": ("reports/G2/taps__dpl_nand2_1.rpt", ("rules_run", "0"), "rules_expected"),
    "G3": ("reports/G3/dpl_nand2_1.rpt", ("match", "no"), "property_errors"),
    "G4": ("reports/G4/dpl_nand2_1__tt_025C_1v80.rpt", ("phases_failed", "1"), "phases"),
    "G5": ("reports/G5/dpl_tap_1.rpt", ("r_vpwr_vpb_ohm", "1e12"), "r_vgnd_vnb_ohm"),
    "G6": ("reports/G6/axle.rpt", ("failed", "1"), "files"),
    "G7": ("reports/G7/dpl_nand2_1.rpt", ("regenerated_bytes", "1"), "committed_bytes"),
    "G8": ("reports/G8/dpl_nand2_1__tt_025C_1v80.rpt", ("missing_in_committed", "1"), "compared"),
    "G9": ("reports/G9/dpl_nand2_1.rpt", ("compared", "0"), "failed"),
    "G10": ("reports/G10/dpl_nand2_1__tt_025C_1v80.rpt", ("allowed_ns", "1.0"), "diff_ns"),
    "G11": ("reports/G11/dpl_nand2_1.rpt", ("empty_xors", "1"), "comparisons"),
    "G12": ("blocks/spine3/spine3.timing.ss_n40C_1v60.rpt", ("setup_violations", "1"), "hold_wns_ns"),
    "G13": ("reports/G13/dpl_nand2_1.rpt", ("errors", "1"), "rules_run"),
    "pins": ("reports/pins/dpl_nand2_1.rpt", ("pin_set", "differs"), "failing_pins"),
    "balance": ("reports/balance/dpl_nand2_1.rpt", ("target", "unmet"), "nsd"),
    "yosys": ("reports/yosys/axle.rpt", ("run_slang", "failed"), "runs_ok"),
    "compare": ("reports/compare/dpl_nand2_1.rpt", ("kit_lib_check", "fail"), "kit_lib_ns"),
}


def judged(d, gate):
    """The report whose row the summary prints for GATE (G12: the block)."""
    return d / "blocks" / "spine3" / "spine3.rpt" if gate == "G12" else d / ROWS[gate][0]


def test_summary_table_has_every_gate():
    src = SUMMARY.read_text()
    table = src.split("GATES = {", 1)[1].split("}", 1)[0]
    assert sorted(re.findall(r'"([^"]+)":', table)) == sorted(ROWS)


@pytest.mark.parametrize("gate", sorted(ROWS))
def test_summary_pass_contradicted_by_a_field_fails(tmp_path, gate):
    d, stamp = green_copy(tmp_path)
    rel, (key, value), _ = ROWS[gate]
    set_field(d / rel, key, value)
    r = run_summary(d, stamp)
    assert r.returncode == 1, r.stdout
    row = row_of(r, judged(d, gate))
    assert row.startswith("FAIL") and key in row, row


@pytest.mark.parametrize("gate", sorted(ROWS))
def test_summary_pass_missing_a_field_fails(tmp_path, gate):
    d, stamp = green_copy(tmp_path)
    rel, _, key = ROWS[gate]
    drop_field(d / rel, key)
    r = run_summary(d, stamp)
    assert r.returncode == 1, r.stdout
    row = row_of(r, judged(d, gate))
    assert row.startswith("FAIL") and f"{key} missing" in row, row


@pytest.mark.parametrize("gate", sorted(ROWS))
def test_summary_stale_report_fails(tmp_path, gate):
    """A report older than the start of the run (left by an earlier run)."""
    d, stamp = green_copy(tmp_path)
    t = os.path.getmtime(stamp) - 10
    os.utime(d / ROWS[gate][0], (t, t))
    r = run_summary(d, stamp)
    assert r.returncode == 1, r.stdout
    row = row_of(r, judged(d, gate))
    assert row.startswith("FAIL") and "stale report" in row, row


def test_summary_pass_then_match_no_fails(tmp_path):
    """The review's case: `verdict: pass` and then `match: no`."""
    d, stamp = green_copy(tmp_path)
    p = d / ROWS["G3"][0]
    p.write_text(p.read_text() + "match: no\n")
    r = run_summary(d, stamp)
    assert r.returncode == 1 and "match given twice" in row_of(r, p), r.stdout


@pytest.mark.parametrize("case", ["missing", "fail", "garbled", "unparsed", "empty", "no_value"])
def test_summary_fails_missing_garbled_and_fail(tmp_path, case):
    d, stamp = green_copy(tmp_path)
    p = d / ROWS["G7"][0]
    reports = expected_reports(d)
    if case == "missing":
        p.unlink()
    elif case == "fail":
        set_field(p, "verdict", "fail")
    elif case == "garbled":
        p.write_text(p.read_text().replace("verdict: pass", "verdict pass"))
    elif case == "unparsed":
        p.write_text(p.read_text() + "this line has no key\n")
    elif case == "empty":
        p.write_text("")
    elif case == "no_value":
        set_field(p, "cell", "")
    r = run_summary(d, stamp, reports)
    assert r.returncode == 1, r.stdout
    assert row_of(r, p).startswith("FAIL"), r.stdout


def test_summary_needs_the_stamp(tmp_path):
    d, stamp = green_copy(tmp_path)
    r = run_summary(d, stamp, since=False)
    assert r.returncode == 2 and "--since" in r.stderr
    stamp.unlink()
    r = run_summary(d, stamp)
    assert r.returncode == 1 and "missing stamp" in r.stdout, r.stdout
    assert r.stdout.count("stale report") == len(expected_reports(d)), r.stdout


def test_summary_stale_block_sub_report_fails(tmp_path):
    d, stamp = green_copy(tmp_path)
    t = os.path.getmtime(stamp) - 10
    os.utime(d / "blocks" / "spine3" / "spine3.lvs.rpt", (t, t))
    r = run_summary(d, stamp)
    row = row_of(r, d / "blocks" / "spine3" / "spine3.rpt")
    assert r.returncode == 1 and "spine3.lvs.rpt: stale report" in row, row


@pytest.mark.parametrize("where", ["reports/G99/x.rpt", "elsewhere/x.rpt", "reports/G3/sub/x.rpt"])
def test_summary_unknown_gate_folder_fails(tmp_path, where):
    d, stamp = green_copy(tmp_path)
    p = d / where
    p.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(d / ROWS["G7"][0], p)
    r = run_summary(d, stamp, expected_reports(d) + [p])
    assert r.returncode == 1 and "FAIL" in r.stdout.splitlines()[-2], r.stdout


# limits just past each side (values beside the limit the report carries or
# the specification gives): (gate, field, value, passes)
def edge_cases():
    spec = SPEC
    tt = "tt_025C_1v80"
    vdd = spec["corners"][tt]["vdd"]
    fn = spec["functional"]
    hi, lo, lose = fn["high_min_frac_vdd"] * vdd, fn["low_max_frac_vdd"] * vdd, fn["losing_rail_max_frac_vdd"] * vdd
    tap, leak = fn["tap_max_ohm"], fn["fill_max_leak_a"]
    return [
        ("G4", "min_high_v", "%.6f" % hi, True), ("G4", "min_high_v", "%.6f" % (hi - 1e-5), False),
        ("G4", "max_low_v", "%.6f" % lo, True), ("G4", "max_low_v", "%.6f" % (lo + 1e-5), False),
        ("G4", "max_losing_v", "%.6f" % lose, True), ("G4", "max_losing_v", "%.6f" % (lose + 1e-5), False),
        ("G4", "high_min_v", "%.6g" % (hi * 0.99), False),
        ("G5", "r_vpwr_vpb_ohm", "%.6g" % (tap * 0.999), True), ("G5", "r_vpwr_vpb_ohm", "%.6g" % tap, False),
        ("G5", "r_vgnd_vnb_ohm", "%.6g" % (-tap * 0.999), True), ("G5", "r_vgnd_vnb_ohm", "%.6g" % -tap, False),
        ("G5", "limit_ohm", "%.6g" % (tap * 10), False),
        ("G5fill", "leak_a", "%.6g" % (leak * 0.999), True), ("G5fill", "leak_a", "%.6g" % leak, False),
        ("G5fill", "leak_a", "%.6g" % (-leak), False),
        ("G8", "worst_ratio", "1.0", True), ("G8", "worst_ratio", "1.000001", False),
        ("G8", "tol_rel", "%.6g" % (spec["liberty"]["regen_tol_rel"] * 2), False),
        ("G2", "rules_run", "+1", False), ("G2", "rules_run", "-1", False),
        ("G11", "min_xor_area_um2", "0.000000", False),
        ("G12", "setup_wns_ns", "0.000000", True), ("G12", "setup_wns_ns", "-0.000001", False),
    ]


EDGE_FILES = {"G4": "reports/G4/dpl_nand2_1__tt_025C_1v80.rpt", "G5": "reports/G5/dpl_tap_1.rpt",
              "G5fill": "reports/G5/dpl_fill_1.rpt", "G8": "reports/G8/dpl_nand2_1__tt_025C_1v80.rpt",
              "G2": "reports/G2/taps__dpl_nand2_1.rpt", "G11": "reports/G11/dpl_nand2_1.rpt",
              "G12": "blocks/spine3/spine3.timing.tt_025C_1v80.rpt"}


@pytest.mark.parametrize("gate,key,value,ok", edge_cases(),
                         ids=[f"{c[0]}-{c[1]}-{c[2]}" for c in edge_cases()])
def test_summary_limit_edges(tmp_path, gate, key, value, ok):
    d, stamp = green_copy(tmp_path)
    p = d / EDGE_FILES[gate]
    if value[0] in "+-" and gate == "G2":
        value = str(int(field(p, "rules_expected")) + int(value))
    set_field(p, key, value)
    r = run_summary(d, stamp)
    judged_p = d / "blocks" / "spine3" / "spine3.rpt" if gate == "G12" else p
    row = row_of(r, judged_p)
    assert (r.returncode == 0) == ok and row.startswith("pass" if ok else "FAIL"), row


def test_summary_g10_both_sides(tmp_path):
    """G10: the re-simulated delay at table +- allowed passes; 2 fs past it
    on either side fails (diff_ns written as resim.py writes it)."""
    for sign in (+1, -1):
        for extra, ok in ((0.0, True), (2e-6, False)):
            d, stamp = green_copy(tmp_path / f"{sign}_{extra}")
            p = d / ROWS["G10"][0]
            table, allowed = float(field(p, "table_ns")), float(field(p, "allowed_ns"))
            resim = table + sign * (allowed + extra)
            set_field(p, "resim_ns", "%.6f" % resim)
            set_field(p, "diff_ns", "%.6f" % abs(resim - table))
            # the stream's evaluations: the worst of them is resim_ns
            lines = p.read_text().splitlines()
            lines = [re.sub(r"^(eval_\d+: \S+) \S+$", r"\g<1> %.6f" % resim, ln) for ln in lines]
            p.write_text("\n".join(lines) + "\n")
            r = run_summary(d, stamp)
            assert (r.returncode == 0) == ok, (sign, extra, row_of(r, p))


@pytest.mark.parametrize("order", ["low_first", "high_first"])
def test_summary_g10_worst_evaluation_is_resim(tmp_path, order):
    """G10: resim_ns must be the largest evaluation of the stream: with two
    unequal evaluations, in both orders, resim_ns at the larger passes and
    at the smaller (min taken for max) fails."""
    for pick, ok in (("max", True), ("min", False)):
        d, stamp = green_copy(tmp_path / f"{order}_{pick}")
        p = d / ROWS["G10"][0]
        table = float(field(p, "table_ns"))
        lo, hi = table, table * 1.01          # both within the allowance
        vals = [lo, hi] if order == "low_first" else [hi, lo]
        lines, k = [], 0
        for ln in p.read_text().splitlines():
            if ln.startswith("eval_"):
                if k >= 2:
                    continue
                ln = re.sub(r"^(eval_\d+: \S+) \S+$", r"\g<1> %.6f" % vals[k], ln)
                k += 1
            lines.append(ln)
        assert k == 2, "the green G10 report has fewer than two evaluations"
        p.write_text("\n".join(lines) + "\n")
        set_field(p, "evaluations", "2")
        resim = max(vals) if pick == "max" else min(vals)
        set_field(p, "resim_ns", "%.6f" % resim)
        set_field(p, "diff_ns", "%.6f" % abs(resim - table))
        r = run_summary(d, stamp)
        assert (r.returncode == 0) == ok, (order, pick, row_of(r, p))


# ---- balance: figures recomputed from the cycle lines; a listed miss -----------
def balance_text(energies, ned_max=None, nsd_max=None, cell="dpl_nand2_1", swap=False):
    """A balance report as tcl/balance.tcl writes it, from (label, fJ) pairs."""
    b = SPEC["balance"]
    es = [(lab, round(e, 4)) for lab, e in energies]
    vals = [e for _, e in es]
    mn, mx = min(es, key=lambda x: x[1]), max(es, key=lambda x: x[1])
    mean = sum(vals) / len(vals)
    sd = (sum((e - mean) ** 2 for e in vals) / len(vals)) ** 0.5
    ned, nsd = (mx[1] - mn[1]) / mx[1], sd / mean
    met = ned <= b["ned_max"] and nsd <= b["nsd_max"]
    if swap:
        mn, mx = mx, mn
    lines = ["verdict: %s" % ("pass" if met else "fail"), f"cell: {cell}", f"corner: {b['corner']}",
             "netlist: <build>/cells/x.pex.spice",
             f"ned_max: {ned_max if ned_max is not None else b['ned_max']}",
             f"nsd_max: {nsd_max if nsd_max is not None else b['nsd_max']}",
             "vdd: 1.8", "period_ns: 4.0", "supplies: " + " ".join(b["supplies"]), "load_pf: 0.005",
             f"cycles: {len(es)}", "emin_fj: %.4f" % mn[1], f"vec_emin: {mn[0]}",
             "emax_fj: %.4f" % mx[1], f"vec_emax: {mx[0]}", "mean_fj: %.4f" % mean,
             "ned: %.6f" % ned, "nsd: %.6f" % nsd, "target: %s" % ("met" if met else "unmet")]
    lines += ["e_fj_%s: %.4f" % (lab, e) for lab, e in es]
    return "\n".join(lines) + "\n", met


def energies_with(ned, n=16, emax=60.0):
    """Cycle energies: one at emax, one at emax (1 - ned), the rest between."""
    labs = [f"{a:02b}>{b:02b}" for a in range(4) for b in range(4)][:n]
    emin = emax * (1 - ned)
    es = [emax, emin] + [(emax + emin) / 2] * (n - 2)
    return list(zip(labs, es))


@pytest.mark.parametrize("delta,ok", [(-2e-4, True), (+2e-4, False)])
def test_summary_balance_ned_edges(tmp_path, delta, ok):
    d, stamp = green_copy(tmp_path)
    p = d / ROWS["balance"][0]
    text, met = balance_text(energies_with(SPEC["balance"]["ned_max"] + delta))
    assert met == ok
    p.write_text(text)
    r = run_summary(d, stamp)
    assert (r.returncode == 0) == ok, row_of(r, p)


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_summary_balance_min_max_both_orders(tmp_path, order):
    """Unequal energies in either order pass; emin and emax changing places
    (fields swapped) fails."""
    es = energies_with(0.02)
    if order == "reversed":
        es = es[::-1]
    d, stamp = green_copy(tmp_path)
    p = d / ROWS["balance"][0]
    p.write_text(balance_text(es)[0])
    r = run_summary(d, stamp)
    assert r.returncode == 0, row_of(r, p)
    p.write_text(balance_text(es, swap=True)[0])
    r = run_summary(d, stamp)
    row = row_of(r, p)
    assert r.returncode == 1 and "emin_fj" in row, row


def test_summary_balance_real_report_swapped_fails(tmp_path):
    d, stamp = green_copy(tmp_path)
    p = d / ROWS["balance"][0]
    a, b = field(p, "emin_fj"), field(p, "emax_fj")
    set_field(p, "emin_fj", b)
    set_field(p, "emax_fj", a)
    r = run_summary(d, stamp)
    assert r.returncode == 1 and "emin_fj" in row_of(r, p), r.stdout


@pytest.mark.parametrize("case", ["listed", "not_listed", "within_target", "error", "ned_max_loosened"])
def test_summary_balance_miss(tmp_path, case):
    """A missed target does not fail the run when the unmet list holds its row
    and the report's figures prove the miss (the specification, section 8)."""
    d, stamp = green_copy(tmp_path)
    p = d / ROWS["balance"][0]
    unmet = tmp_path / "unmet.tsv"
    unmet.write_text("id\titem\tfigure\tlimit\treason\n" +
                     ("" if case == "not_listed" else "balance-dpl_nand2_1\tx\tx\tx\tx\n"))
    text, met = balance_text(energies_with(SPEC["balance"]["ned_max"] * 2))
    assert not met
    if case == "within_target":
        text = balance_text(energies_with(SPEC["balance"]["ned_max"] / 2))[0]
        text = text.replace("verdict: pass", "verdict: fail").replace("target: met", "target: unmet")
    elif case == "error":
        text = text + "error: ngspice did not run\n"
    elif case == "ned_max_loosened":
        text = balance_text(energies_with(SPEC["balance"]["ned_max"] * 2), ned_max=1.0)[0]
        text = text.replace("verdict: pass", "verdict: fail").replace("target: met", "target: unmet")
    p.write_text(text)
    r = run_summary(d, stamp, env={"AXLE_UNMET": str(unmet)})
    row = row_of(r, p)
    if case == "listed":
        assert r.returncode == 0 and row.startswith("miss"), row
    else:
        assert r.returncode == 1 and row.startswith("FAIL"), row


def test_summary_g4_min_max_swapped_fails(tmp_path):
    """G4's least high level and greatest low level changing places fails."""
    d, stamp = green_copy(tmp_path)
    p = d / ROWS["G4"][0]
    a, b = field(p, "min_high_v"), field(p, "max_low_v")
    set_field(p, "min_high_v", b)
    set_field(p, "max_low_v", a)
    r = run_summary(d, stamp)
    assert r.returncode == 1 and "min_high_v" in row_of(r, p), r.stdout


@pytest.mark.parametrize("key", ["spine3.route.rpt", "spine3.lvs.rpt", "spine3.timing.tt_025C_1v80.rpt"])
def test_summary_block_needs_every_sub_report(tmp_path, key):
    d, stamp = green_copy(tmp_path)
    (d / "blocks" / "spine3" / key).unlink()
    r = run_summary(d, stamp)
    row = row_of(r, d / "blocks" / "spine3" / "spine3.rpt")
    assert r.returncode == 1 and key in row and "missing report" in row, row
