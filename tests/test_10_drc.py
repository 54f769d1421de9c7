"""Level 10: gates G1 (Magic DRC, style drc(full)) and G2 (the kit's KLayout
deck sky130A_mr.drc) of the specification, section 11.

The cases are drawn at test run time by tests/cases/drc/pair.tcl in Magic:
two shapes of one layer at a kit spacing rule (value read from tcl/rules.tcl)
and one manufacturing-grid step below it, for a BEOL rule (met1, m1.2) and a
FEOL rule (poly, poly.2). Each is checked by the real axle::drc_magic (in
Magic) and axle::drc_klayout (KLayout in batch). Assemblies of two
subcells (pair.tcl, axle_case_join and axle_case_context) check that a gate
judges an array as a whole: shapes at the rule and one grid step closer
across the joint of two abutted subcells, and a subcell error (m1.1) that the
parent's own shape mends. Inputs that are missing or garbled must fail.
G2's rule count: the deck's own list of `output` rules for feol, beol and
offgrid on (axle::klayout_deck_rules) equals the categories of a real run;
a run-time copy of the deck with one rule Ruby skips, or one the list
cannot see, fails the gate; an unreadable deck fails. Each gate deletes a
pass left at its report's place before it checks its input. The last tests
read the reports `make check` leaves in
$AXLE_BUILD/reports/G1/ and G2/ (AXLE_BUILD defaults to build/) for the real
cells, each placed between two dpl_tap_1 and in the abutment array, and the
abutment array's row ($AXLE_BUILD/arrays/).
"""
import json
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = json.loads((ROOT / "docs" / "spec" / "spec.json").read_text())
GRID = SPEC["template"]["grid_um"]
BUILD = Path(os.environ.get("AXLE_BUILD") or ROOT / "build")
PDK = Path(os.environ["PDK_ROOT"]) / "sky130A"
MAGICRC = PDK / "libs.tech" / "magic" / "sky130A.magicrc"

# name, Magic layer, rule (tcl/rules.tcl), delta (grid steps), magic rule tag, klayout rule tag
CASES = [
    ("m1_at_rule", "metal1", "m1.2", 0, None, None),
    ("m1_below", "metal1", "m1.2", -1, "met1.2", "m1.2"),
    ("poly_at_rule", "poly", "poly.2", 0, None, None),
    ("poly_below", "poly", "poly.2", -1, "poly.2", "poly.2"),
]


def magic(script_text, tmp, name):
    script = tmp / f"{name}.tcl"
    script.write_text(script_text)
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                          capture_output=True, text=True, cwd=tmp, stdin=subprocess.DEVNULL, timeout=600)


def tclsh(script_text, tmp, name, *args):
    script = tmp / f"{name}.tcl"
    script.write_text(script_text)
    return subprocess.run(["tclsh", str(script), *map(str, args)], capture_output=True, text=True, timeout=600)


def report_dict(path):
    lines = Path(path).read_text().splitlines()
    assert lines and re.match(r"^verdict: (pass|fail)$", lines[0]), f"{path}: no verdict line"
    assert re.match(r"^errors: (\d+|unknown)$", lines[1]), f"{path}: no errors line"
    d = {"error_lines": [l for l in lines if l.startswith("error: ")]}
    for l in lines:
        k, _, v = l.partition(": ")
        d.setdefault(k, v)
    return d


HEAD = f"""
lappend auto_path {ROOT / 'tcl'}
package require axle
"""


# assemblies of two subcells (tests/cases/drc/pair.tcl, axle_case_join)
JOINS = [
    ("join_m1_at_rule", "metal1", "m1.2", 0, None, None),
    ("join_m1_below", "metal1", "m1.2", -1, "met1.2", "m1.2"),
]


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    d = tmp_path_factory.mktemp("drc_cases")
    body = HEAD + f"source {ROOT / 'tests' / 'cases' / 'drc' / 'pair.tcl'}\n"
    body += "if {[catch {\n"
    for name, layer, rule, steps, _, _ in CASES:
        body += f"    axle_case_pair {name} {layer} {rule} [expr {{{steps} * {GRID}}}] {d}\n"
    # assemblies: shapes of two abutted subcells at the spacing rule and one
    # grid step below it across the joint; a subcell error the parent mends
    for name, layer, rule, steps, _, _ in JOINS:
        body += f"    axle_case_join {name} {layer} {rule} [expr {{{steps} * {GRID}}}] {d}\n"
    body += f"    axle_case_context context_m1 metal1 m1.1 {d}\n"
    # a parent cell using one case as a subcell (for the missing-subcell case)
    body += f"""    magic::load parent -quiet
    magic::box 0 0 0 0
    magic::getcell m1_at_rule
    cd {d}
    magic::save parent
}} e]}} {{ puts stderr $e; exit 1 }}
exit 0
"""
    r = magic(body, d, "draw")
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr
    for name, *_ in CASES + JOINS + [("context_m1",)]:
        assert (d / f"{name}.mag").is_file() and (d / f"{name}.gds").is_file()
    return d


@pytest.fixture(scope="module")
def magic_results(drawn):
    """axle::drc_magic on every case, in one Magic run; name -> (status, report)."""
    d = drawn
    # a copy of the parent whose subcell path names a missing folder
    par = (d / "parent.mag").read_text()
    par = re.sub(r"^(use m1_at_rule\s+\S+).*$", r"\1 " + str(d / "nowhere"), par, flags=re.M)
    (d / "broken").mkdir(exist_ok=True)
    (d / "broken" / "parent.mag").write_text(par)
    subjects = [(n, d / f"{n}.mag") for n, *_ in CASES + JOINS]
    subjects += [("context_m1", d / "context_m1.mag"), ("context_m1_sub", d / "context_m1_sub.mag")]
    subjects += [("missing", d / "nothere.mag"), ("broken_parent", d / "broken" / "parent.mag")]
    body = HEAD
    for n, mag in subjects:
        body += (f"puts \"RESULT {n} [catch {{axle::drc_magic {n} {mag} {d / (n + '.g1.rpt')}}} e]\"\n")
    body += "exit 0\n"
    # run from the folder of the broken copy, where Magic's search path
    # (the working folder) holds no copy of the subcell either
    script = d / "check.tcl"
    script.write_text(body)
    r = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                       capture_output=True, text=True, cwd=d / "broken", stdin=subprocess.DEVNULL,
                       timeout=600)
    res = dict(re.findall(r"^RESULT (\S+) (\d)$", r.stdout, re.M))
    assert len(res) == len(subjects), r.stdout[-3000:] + r.stderr
    return {n: (int(res[n]), d / f"{n}.g1.rpt") for n, _ in subjects}


KL = HEAD + r"""
if {[catch {axle::drc_klayout {*}$argv} e]} { puts stderr $e; exit 1 }
"""


@pytest.fixture(scope="module")
def klayout_results(drawn, tmp_path_factory):
    d = drawn
    jobs = [(n, d / f"{n}.gds", n) for n, *_ in CASES + JOINS] + [("context_m1", d / "context_m1.gds", "context_m1")]
    jobs += [("missing", d / "nothere.gds", "nothere"),
                                                            ("wrong_top", d / "m1_below.gds", "not_a_cell")]

    def run(job):
        n, gds, top = job
        rpt = d / f"{n}.g2.rpt"
        r = tclsh(KL, d, f"kl_{n}", n, gds, top, rpt)
        return n, (r.returncode, rpt)

    with ThreadPoolExecutor(max_workers=max(1, min(len(jobs), os.cpu_count() or 1))) as ex:
        return dict(ex.map(run, jobs))


@pytest.mark.parametrize("case", CASES, ids=[c[0] for c in CASES])
def test_g1_magic_pair(magic_results, case):
    name, _, _, steps, tag, _ = case
    status, rpt = magic_results[name]
    d = report_dict(rpt)
    if steps == 0:
        assert status == 0 and d["verdict"] == "pass" and d["errors"] == "0", rpt.read_text()
    else:
        assert status != 0 and d["verdict"] == "fail", rpt.read_text()
        assert int(d["errors"]) >= 1 and d["error_lines"]
        assert all(f"({tag})" in l for l in d["error_lines"]), d["error_lines"]


@pytest.mark.parametrize("case", CASES, ids=[c[0] for c in CASES])
def test_g2_klayout_pair(klayout_results, case):
    name, _, _, steps, _, tag = case
    status, rpt = klayout_results[name]
    d = report_dict(rpt)
    if steps == 0:
        assert status == 0 and d["verdict"] == "pass" and d["errors"] == "0", rpt.read_text()
    else:
        assert status != 0 and d["verdict"] == "fail", rpt.read_text()
        assert int(d["errors"]) >= 1
        assert all(l.startswith(f"error: {tag} |") for l in d["error_lines"]), d["error_lines"]


@pytest.mark.parametrize("case", JOINS, ids=[c[0] for c in JOINS])
def test_g1_joint_of_subcells(magic_results, case):
    """An assembly is judged as a whole: shapes of two abutted subcells, each
    clean alone, at the rule across the joint pass and one grid step closer
    fail."""
    test_g1_magic_pair(magic_results, case)


@pytest.mark.parametrize("case", JOINS, ids=[c[0] for c in JOINS])
def test_g2_joint_of_subcells(klayout_results, case):
    test_g2_klayout_pair(klayout_results, case)


def test_g1_subcell_error_mended_by_parent(magic_results):
    """The subcell alone breaks the width rule (m1.1) by one grid step and
    fails; the parent paints over it and the assembly passes: the gate checks
    the assembly's own geometry (a flat copy), not the subcell alone (as the
    tap rules of a lone logic cell must not fail the cell between taps)."""
    status, rpt = magic_results["context_m1_sub"]
    d = report_dict(rpt)
    assert status != 0 and d["verdict"] == "fail", rpt.read_text()
    assert d["error_lines"] and all("(met1.1)" in l for l in d["error_lines"]), d["error_lines"]
    status, rpt = magic_results["context_m1"]
    d = report_dict(rpt)
    assert status == 0 and d["verdict"] == "pass" and d["errors"] == "0", rpt.read_text()
    assert d["checked"].startswith("flattened copy "), d["checked"]


def test_g2_subcell_error_mended_by_parent(klayout_results):
    status, rpt = klayout_results["context_m1"]
    d = report_dict(rpt)
    assert status == 0 and d["verdict"] == "pass" and d["errors"] == "0", rpt.read_text()


def test_g1_missing_mag_fails(magic_results):
    status, rpt = magic_results["missing"]
    d = report_dict(rpt)
    assert status != 0 and d["verdict"] == "fail" and d["errors"] == "unknown"


def test_g1_unreadable_subcell_fails(magic_results):
    # Magic reads a missing subcell as an empty cell; the gate must not pass it
    status, rpt = magic_results["broken_parent"]
    d = report_dict(rpt)
    assert status != 0 and d["verdict"] == "fail" and "could not be read" in d["reason"]


@pytest.mark.parametrize("name", ["missing", "wrong_top"])
def test_g2_missing_input_fails(klayout_results, name):
    status, rpt = klayout_results[name]
    d = report_dict(rpt)
    assert status != 0 and d["verdict"] == "fail" and d["errors"] == "unknown"


PARSE = HEAD + r"""
set f [open [lindex $argv 0] r]; set t [read $f]; close $f
set p [axle::drc_magic_parse $t]
puts "COUNT [dict get $p count]"
puts "UNPARSED [dict get $p unparsed]"
"""


@pytest.mark.parametrize("text,count,ok", [
    ("{Metal1 spacing < 0.14um (met1.2)} {{99 0 100 200} {127 0 128 200}}", 2, True),
    ("", 0, True),
    ("{Metal1 spacing < 0.14um (met1.2)}", 0, False),
    ("{Metal1 spacing < 0.14um (met1.2)} {{99 0 100}}", 0, False),
    ("{Metal1 spacing < 0.14um (met1.2)} {{99 0 1.5 200}}", 0, False),
    ("{Metal1 spacing (met1.2)} {}", 0, False),
    ("{unbalanced", 0, False),
])
def test_g1_listall_parse(tmp_path, text, count, ok):
    """Every entry of `drc listall why` is parsed; any other form is unparsed
    (and the gate fails on it)."""
    f = tmp_path / "why.txt"
    f.write_text(text)
    r = tclsh(PARSE, tmp_path, "parse", f)
    assert r.returncode == 0, r.stderr
    m = re.search(r"^COUNT (\d+)$", r.stdout, re.M)
    u = re.search(r"^UNPARSED (.*)$", r.stdout, re.M)
    assert m and u
    assert (u.group(1).strip() == "") == ok
    if ok:
        assert int(m.group(1)) == count


LYRDB = HEAD + r"""
set p [axle::lyrdb_parse [lindex $argv 0] [lindex $argv 1]]
puts "COUNT [dict get $p count]"
puts "ERROR [dict get $p error]"
"""


def lyrdb_parse(tmp_path, text, top):
    f = tmp_path / "x.lyrdb"
    f.write_text(text)
    r = tclsh(LYRDB, tmp_path, "lyrdb", f, top)
    assert r.returncode == 0, r.stderr
    return (int(re.search(r"^COUNT (\d+)$", r.stdout, re.M).group(1)),
            re.search(r"^ERROR (.*)$", r.stdout, re.M).group(1).strip())


def test_g2_lyrdb_parse_real(tmp_path, klayout_results):
    _, rpt = klayout_results["m1_below"]
    lyrdb = Path(report_dict(rpt)["lyrdb"])
    text = lyrdb.read_text()
    n, err = lyrdb_parse(tmp_path, text, "m1_below")
    assert err == "" and n == text.count("<item>") and n >= 1


@pytest.mark.parametrize("garble", ["truncated", "item_unclosed", "no_items", "other_top", "empty"])
def test_g2_garbled_lyrdb_fails(tmp_path, klayout_results, garble):
    _, rpt = klayout_results["m1_below"]
    text = Path(report_dict(rpt)["lyrdb"]).read_text()
    if garble == "truncated":
        text = text[: text.index("<item>") + 20]
    elif garble == "item_unclosed":
        text = text.replace("</item>", "", 1)
    elif garble == "no_items":
        text = re.sub(r"<items>.*</items>", "", text, flags=re.S)
    elif garble == "other_top":
        text = text.replace("<top-cell>m1_below</top-cell>", "<top-cell>other</top-cell>")
    elif garble == "empty":
        text = ""
    _, err = lyrdb_parse(tmp_path, text, "m1_below")
    assert err != "", garble


# --- the gates on the real cells: reports left by `make check` ----------------
REAL = ["dpl_nand2_1", "dpl_tap_1", "dpl_fill_1"]
SUBJECTS = [f"taps__{cn}" for cn in REAL] + ["abut__" + "__".join(REAL)]


@pytest.mark.parametrize("gate", ["G1", "G2"])
@pytest.mark.parametrize("subject", SUBJECTS)
def test_real_cells_report(gate, subject):
    rpt = BUILD / "reports" / gate / f"{subject}.rpt"
    assert rpt.is_file(), f"missing report {rpt} (make check runs {gate} on {subject})"
    d = report_dict(rpt)
    assert d["verdict"] == "pass" and d["errors"] == "0", rpt.read_text()[:3000]
    assert d["rules"] == "none"
    if gate == "G1":
        assert d["style"] == "drc(full)" and int(d["style_rules"]) > 0, rpt.read_text()[:3000]
    else:
        assert d["switches"] == "feol=1 beol=1 offgrid=1"
        assert int(d["rules_run"]) == int(d["rules_expected"]) > 200, rpt.read_text()[:3000]


# the orientations of the assemblies (tcl/arrays.tcl): upright, mirrored
# about the vertical axis, flipped about the horizontal axis, both
ORIENTS = ["N", "MY", "MX", "R180"]


def test_abutment_row_has_every_pair():
    """The abutment array holds every cell beside every cell (both orders)
    in every orientation, so each cell beside each of its own mirror images
    (MY, the flipped MX, and R180), with a tap at each row end."""
    row_file = BUILD / "arrays" / ("abut__" + "__".join(REAL) + ".row")
    assert row_file.is_file(), f"missing {row_file}"
    row = [tuple(l.split()) for l in row_file.read_text().splitlines() if l.strip()]
    tap = [c for c in SPEC["cells"]["physical"] if c.startswith("dpl_tap_")][0]
    assert row[0] == (tap, "N") and row[-1] == (tap, "N")
    assert {o for _, o in row} == set(ORIENTS), {o for _, o in row}
    pairs = set(zip(row, row[1:]))
    for a in REAL:
        for b in REAL:
            for oa in ORIENTS:
                for ob in ORIENTS:
                    assert ((a, oa), (b, ob)) in pairs, (a, oa, b, ob)
        assert ((a, "N"), (a, "MX")) in pairs and ((a, "MX"), (a, "N")) in pairs, a


# --- flipped cells in an assembly (tests/cases/drc/flip.tcl) ------------------
# name, left item, right item, right item moved (grid steps in x), G1 and G2
# pass. Abutted pairs of a flipped cell pass; the flipped cell one grid step
# right of its place (a 0.005 um gap between the rails and the implants)
# fails both gates.
FLIPS = [
    ("n_mx", ("dpl_nand2_1", "N"), ("dpl_nand2_1", "MX"), 0, True),
    ("mx_r180", ("dpl_nand2_1", "MX"), ("dpl_nand2_1", "R180"), 0, True),
    ("tapmx_mx", ("dpl_tap_1", "MX"), ("dpl_nand2_1", "MX"), 0, True),
    ("n_mx_gap", ("dpl_nand2_1", "N"), ("dpl_nand2_1", "MX"), 1, False),
    ("mx_mx_gap", ("dpl_nand2_1", "MX"), ("dpl_nand2_1", "MX"), 1, False),
]


@pytest.fixture(scope="module")
def flips(tmp_path_factory):
    """The FLIPS assemblies of dpl_nand2_1 and dpl_tap_1 built (layout only)
    in a temporary AXLE_BUILD; G1 on each in one Magic run, G2 in tclsh:
    name -> {gate: (status, report dict)}."""
    d = tmp_path_factory.mktemp("drc_flips")
    env = dict(os.environ, AXLE_BUILD=str(d / "build"), AXLE_VIEWS=str(d / "views"))
    for name in ("dpl_tap", "dpl_nand2"):
        r = subprocess.run([str(ROOT / "bin" / "axle"), "cell", name, "-drive", "1", "-views", "layout"],
                           capture_output=True, text=True, env=env, stdin=subprocess.DEVNULL, timeout=900)
        assert r.returncode == 0, r.stderr
    body = HEAD + f"source {ROOT / 'tests' / 'cases' / 'drc' / 'flip.tcl'}\n"
    body += "set g [axle::u [axle::spec template grid_um]]\nif {[catch {\n"
    for name, left, right, steps, _ in FLIPS:
        body += (f"    axle_case_flip {name} {{{' '.join(left)}}} {{{' '.join(right)}}}"
                 f" [expr {{{steps} * $g}}] 0 {d}\n")
    body += "} e]} { puts stderr $e; exit 1 }\nexit 0\n"
    script = d / "flips.tcl"
    script.write_text(body)
    r = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                       capture_output=True, text=True, cwd=d, env=env, stdin=subprocess.DEVNULL, timeout=600)
    assert r.returncode == 0 and all((d / f"{n}.gds").is_file() for n, *_ in FLIPS), r.stdout[-3000:] + r.stderr
    # G1 in a Magic run of its own (the gate loads each assembly from its file)
    body = HEAD
    for name, *_ in FLIPS:
        body += f"puts \"RESULT {name} [catch {{axle::drc_magic {name} {d / (name + '.mag')} {d / (name + '.g1.rpt')}}} e]\"\n"
    body += "exit 0\n"
    script = d / "flips_g1.tcl"
    script.write_text(body)
    r = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                       capture_output=True, text=True, cwd=d, env=env, stdin=subprocess.DEVNULL, timeout=600)
    res = dict(re.findall(r"^RESULT (\S+) (\d)$", r.stdout, re.M))
    assert len(res) == len(FLIPS), r.stdout[-3000:] + r.stderr

    def g2(name):
        k = tclsh(KL, d, f"kl_{name}", name, d / f"{name}.gds", name, d / f"{name}.g2.rpt")
        return name, k.returncode

    with ThreadPoolExecutor(max_workers=max(1, min(len(FLIPS), os.cpu_count() or 1))) as ex:
        kl = dict(ex.map(g2, [n for n, *_ in FLIPS]))
    return {name: {"G1": (int(res[name]), report_dict(d / f"{name}.g1.rpt")),
                   "G2": (kl[name], report_dict(d / f"{name}.g2.rpt"))} for name, *_ in FLIPS}


@pytest.mark.parametrize("gate", ["G1", "G2"])
@pytest.mark.parametrize("case", FLIPS, ids=[c[0] for c in FLIPS])
def test_flipped_cell_in_an_assembly(flips, case, gate):
    name, _, _, steps, ok = case
    status, d = flips[name][gate]
    if ok:
        assert status == 0 and d["verdict"] == "pass" and d["errors"] == "0", d
    else:
        assert status != 0 and d["verdict"] == "fail" and int(d["errors"]) >= 1, d
        # the gap between the met1 rails is one of the errors
        assert ("met1.2" if gate == "G1" else "m1.2") in d["rules"], d["rules"]


# --- G2: the deck's rule count (rules run against the deck's own list) --------
DECK = PDK / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"
DECK_RULES = HEAD + r"""
if {[catch {axle::klayout_deck_rules [lindex $argv 0] [lindex $argv 1]} r]} { puts "ERROR $r"; exit 0 }
puts "RULES [llength $r]"
puts "NAMES $r"
"""


def deck_rules(tmp_path, deck, switches="feol 1 beol 1 offgrid 1"):
    r = tclsh(DECK_RULES, tmp_path, "deck_rules", deck, switches)
    assert r.returncode == 0, r.stderr
    m = re.search(r"^NAMES (.*)$", r.stdout, re.M)
    e = re.search(r"^ERROR (.*)$", r.stdout, re.M)
    return (m.group(1).split() if m else None), (e.group(1) if e else "")


def lyrdb_categories(path):
    t = Path(path).read_text()
    cats = t.split("<categories>", 1)[1].rsplit("</categories>", 1)[0]
    return re.findall(r"<category>\s*<name>([^<]*)</name>", cats)


def test_g2_deck_rules_equal_the_run_categories(tmp_path, klayout_results):
    """The deck's own list for feol, beol and offgrid on is the set of
    categories KLayout wrote in the run (over 200), and the report carries
    both counts."""
    names, err = deck_rules(tmp_path, DECK)
    assert err == "" and len(names) > 200
    _, rpt = klayout_results["m1_at_rule"]
    d = report_dict(rpt)
    cats = lyrdb_categories(d["lyrdb"])
    assert sorted(names) == sorted(cats)
    assert d["rules_run"] == d["rules_expected"] == str(len(names)), rpt.read_text()
    assert d["switches"] == "feol=1 beol=1 offgrid=1" and d["rules"] == "none"


def test_g2_deck_rules_follow_the_switches(tmp_path):
    every, _ = deck_rules(tmp_path, DECK)
    no_beol, err = deck_rules(tmp_path, DECK, "feol 1 beol 0 offgrid 1")
    assert err == "" and set(no_beol) < set(every)
    assert "m1.2" in every and "m1.2" not in no_beol
    assert "poly.2" in no_beol


@pytest.mark.parametrize("garble", ["unknown_condition", "unclosed", "missing", "no_switch"])
def test_g2_deck_rules_unreadable_deck_fails(tmp_path, garble):
    text = DECK.read_text()
    deck = tmp_path / "deck.drc"
    if garble == "unknown_condition":
        text = text.replace('if OFFGRID\n', 'if OFFGRID\nif $nosuch_switch\n'
                            'm1.width(0.1).output("x.99", "x.99")\nend\n', 1)
    elif garble == "unclosed":
        text = text.replace("end #OFFGRID", "", 1)
    if garble != "missing":
        deck.write_text(text)
    names, err = deck_rules(tmp_path, deck, "" if garble == "no_switch" else "feol 1 beol 1 offgrid 1")
    assert names is None and err, (garble, err)


def fake_kit(tmp_path, text):
    """A PDK_ROOT whose sky130A holds only a run-time copy of the kit's deck
    (edited), for the gate's call."""
    d = tmp_path / "kit" / "sky130A" / "libs.tech" / "klayout" / "drc"
    d.mkdir(parents=True)
    (d / "sky130A_mr.drc").write_text(text)
    return tmp_path / "kit"


@pytest.mark.parametrize("edit", ["one_rule_skipped", "one_rule_unlisted"])
def test_g2_rules_run_differ_from_the_deck_fails(tmp_path, drawn, edit):
    """A run whose categories are not the deck's list fails: one output that
    the deck lists but Ruby skips (a modifier `if false`), or one that the
    deck's list cannot see (a name in a variable)."""
    text = DECK.read_text()
    anchor = 'if OFFGRID\n'
    if edit == "one_rule_skipped":
        add = 'm1.width(0.01).output("x.skipped", "x.skipped : not run") if false\n'
    else:
        add = 'axle_name = "x.unlisted"\nm1.width(0.01).output(axle_name, "x.unlisted : run")\n'
    assert anchor in text
    kit = fake_kit(tmp_path, text.replace(anchor, anchor + add, 1))
    rpt = tmp_path / "g2.rpt"
    script = tmp_path / "kl.tcl"
    script.write_text(KL)
    r = subprocess.run(["tclsh", str(script), "m1_at_rule", str(drawn / "m1_at_rule.gds"), "m1_at_rule", str(rpt)],
                       capture_output=True, text=True, timeout=600, env=dict(os.environ, PDK_ROOT=str(kit)))
    d = report_dict(rpt)
    assert r.returncode != 0 and d["verdict"] == "fail", rpt.read_text()
    assert d["errors"] == "0" and d["rules_run"] != d["rules_expected"], rpt.read_text()
    assert ("x.skipped" if edit == "one_rule_skipped" else "x.unlisted") in d["reason"], d["reason"]


def test_g2_garbled_lyrdb_categories_fail(tmp_path, klayout_results):
    _, rpt = klayout_results["m1_below"]
    text = Path(report_dict(rpt)["lyrdb"]).read_text()
    text = re.sub(r"<categories>.*?</categories>\s*(?=<cells>)", "", text, count=1, flags=re.S)
    _, err = lyrdb_parse(tmp_path, text, "m1_below")
    assert "categories" in err


@pytest.mark.parametrize("gate", ["G1", "G2"])
def test_old_report_deleted_first(tmp_path, gate):
    """A pass left by an earlier run at the report's place is gone: the
    call on a missing input leaves its own fail."""
    rpt = tmp_path / "old.rpt"
    rpt.write_text("verdict: pass\nerrors: 0\n")
    if gate == "G1":
        body = HEAD + f"puts \"RESULT [catch {{axle::drc_magic x {tmp_path / 'nothere.mag'} {rpt}}} e]\"\nexit 0\n"
        r = magic(body, tmp_path, "old")
        assert "RESULT 1" in r.stdout, r.stdout[-2000:]
    else:
        r = tclsh(KL, tmp_path, "old", "x", tmp_path / "nothere.gds", "x", rpt)
        assert r.returncode != 0
    d = report_dict(rpt)
    assert d["verdict"] == "fail" and d["errors"] == "unknown", rpt.read_text()


def test_g1_report_carries_the_style_rule_count(magic_results):
    """`style_rules` is Magic's own count for drc(full); `rules` names the
    rules that found errors, `none` on a pass."""
    _, rpt = magic_results["m1_at_rule"]
    d = report_dict(rpt)
    assert d["style"] == "drc(full)" and int(d["style_rules"]) > 0 and d["rules"] == "none", rpt.read_text()
    _, rpt = magic_results["m1_below"]
    d = report_dict(rpt)
    assert "met1.2" in d["rules"] and d["style_rules"] != "", rpt.read_text()
