"""Level 33: the evaluate-through arcs of the specification, section 6
(issue 6, item 1): for each input rail r and each output rail its rise can
raise, a combinational, positive_unate arc with rise tables only (cell_rise,
rise_transition), measured in the clocked steady state with CLK already
high and r rising last; written to the Liberty (tcl/liberty.tcl), carried
by the Verilog model (tcl/verilog.tcl, G9), compared by G8, read by OpenSTA
(G6) and re-simulated by G10 (scripts/resim.py), with the cases of section
13.

- The arcs from the cell's function: tcl/char.tcl's through_triples and
  through_arcs against scripts/resim.py's own derivation from the truth
  table and the tests' own (tests/cases/char/indep.py), on dpl_nand2 and on
  made-up functions (a 2:1 multiplexer, whose arcs have two vectors each, an
  exclusive or, whose input rails raise both output rails).
- The committed Liberty (lib/axle__<corner>.lib): one combinational,
  positive_unate group per arc, tables cell_rise and rise_transition only.
- Each table entry type against the tests' independent bench
  (indep.through_point: its own deck, one copy of the cell per arc vector,
  a longer evaluate phase than the characterization's), at two table points
  with unequal indices and both CI corners, on the characterization of
  tests/cases/char/sabl_nand2_1.spice that tests/test_30_liberty.py builds
  (its session fixture `lib`).
- The largest over an arc's vectors, on made-up values in both orders; the
  checks that the late rail decides the arc's rail.
- G6, G8 and G9 on committed views edited in a temporary folder: a missing,
  extra, garbled or negative_unate through group and a fall table; the G8
  tolerance and the G9 limit (1 fs) on a through entry, each side.
- G10's through arc just inside and just past its tolerance on each side,
  garbled inputs, and the summary's G10 rule on its fields.
- OpenSTA: two dpl_nand2_1 chained on one CLK, timed through both gates with
  the committed Liberty; with the through groups taken out, no such path.
- The committed model in iverilog with its specify paths: a late input
  rail's rise raises the output after the through delay.
"""
import json
import os
import re
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "cases", "char"))
sys.path.insert(0, HERE)
import indep  # noqa: E402
from test_30_liberty import lib, shared, read, write, piece, resim_run, resim  # noqa: E402,F401

ROOT = indep.ROOT
SPEC = indep.spec()
CI = SPEC["ci_corners"]
TT = "tt_025C_1v80"
CELL = "dpl_nand2_1"
SUMMARY = os.path.join(ROOT, "scripts", "summary.py")
REL_G8, ABS_G8 = SPEC["liberty"]["regen_tol_rel"], SPEC["liberty"]["regen_tol_abs_ns"]
REL_G10, ABS_G10 = SPEC["liberty"]["resim_tol_rel"], SPEC["liberty"]["resim_tol_abs_ns"]
G9_NS = float(re.search(r"^\|\s*G9\s*\|[^|]*\|\s*equal to ([0-9.eE+-]+) fs\s*\|",
                        read(os.path.join(ROOT, "docs", "spec", "SPECIFICATION.md")), re.M).group(1)) * 1e-6
# the arcs of dpl_nand2 (the specification's function X = A & B): input
# rail, output rail, vectors (A B)
NAND2_ARCS = [("A_T", "X_T", ["11"]), ("A_F", "X_F", ["01"]), ("B_T", "X_T", ["11"]), ("B_F", "X_F", ["10"])]


def committed(corner):
    return os.path.join(ROOT, "lib", "axle__%s.lib" % corner)


def model():
    return os.path.join(ROOT, "verilog", CELL + ".v")


@pytest.fixture
def env(tmp_path):
    return dict(os.environ, AXLE_BUILD=str(tmp_path / "build"))


# --- Liberty text helpers (test side) ------------------------------------------------

def group_end(text, start):
    """Index just after the '}' closing the first group opened at or after START."""
    depth = 0
    for k in range(text.index("{", start), len(text)):
        if text[k] == "{":
            depth += 1
        elif text[k] == "}":
            depth -= 1
            if depth == 0:
                return k + 1
    raise AssertionError("group not closed")


def timing_groups(text, cell=CELL):
    """[(pin, start, end, body)] of every timing group of CELL's pins."""
    m = re.search(r'\n    cell \("%s"\) \{' % cell, text)
    assert m, cell
    c0, c1 = m.start(), group_end(text, m.start())
    out = []
    for pm in re.finditer(r'\n        pin \("(\w+)"\) \{', text[c0:c1]):
        p0 = c0 + pm.start()
        p1 = group_end(text, p0)
        for tm in re.finditer(r"\n            timing \(\) \{", text[p0:p1]):
            t0 = p0 + tm.start() + 1
            t1 = group_end(text, t0)
            out.append((pm.group(1), t0, t1, text[t0:t1]))
    return out


def through_groups(text, cell=CELL):
    """{(related, pin): (start, end, body)} of the combinational groups."""
    out = {}
    for pin, t0, t1, body in timing_groups(text, cell):
        if 'timing_type : "combinational"' in body:
            rel = re.search(r'related_pin : "(\w+)";', body).group(1)
            assert (rel, pin) not in out, (rel, pin)
            out[(rel, pin)] = (t0, t1, body)
    return out


def thru_table(text, rel, pin, name):
    body = through_groups(text)[(rel, pin)][2]
    v = re.search(r'%s \("\w+"\) \{.*?values \((.*?)\);' % name, body, re.S).group(1)
    return [[float(x) for x in s.split(",")] for s in re.findall(r'"([^"]*)"', v)]


def set_thru_entry(text, rel, pin, name, i, j, value):
    """Text with entry [i][j] of table NAME of the group REL -> PIN set to VALUE."""
    t0, t1, body = through_groups(text)[(rel, pin)]
    g = re.search(r'%s \("\w+"\) \{.*?values \(' % name, body, re.S)
    v0 = t0 + g.end()
    v1 = text.index(");", v0)
    rows = re.findall(r'"([^"]*)"', text[v0:v1])
    nums = [x.strip() for x in rows[i].split(",")]
    nums[j] = "%.10f" % value
    seg = text[v0:v1].replace('"%s"' % rows[i], '"%s"' % ", ".join(nums), 1)
    return text[:v0] + seg + text[v1:]


def drop_thru(text, rel, pin):
    t0, t1, _ = through_groups(text)[(rel, pin)]
    return text[:t0] + text[t1 + 1:]


def edit_thru(text, rel, pin, old, new):
    t0, t1, body = through_groups(text)[(rel, pin)]
    assert old in body, (rel, pin, old)
    return text[:t0] + body.replace(old, new, 1) + text[t1:]


def no_through(text):
    """TEXT with every combinational group taken out (the CLK-only Liberty)."""
    for (rel, pin) in sorted(through_groups(text), key=lambda k: -through_groups(text)[k][0]):
        text = drop_thru(text, rel, pin)
    return text


def report(path):
    return indep.read_report(str(path), unique=True)


def gate(env, script, rep):
    """Run a gate proc with its old report deleted; on pass it prints pass
    and exits 0, on fail it writes its report and exits non-zero with one
    line naming it."""
    if os.path.exists(rep):
        os.remove(rep)
    r = indep.run_tcl("puts [%s]" % script, env=env, check=False)
    rp = report(rep)
    if rp["verdict"] == "pass":
        assert r.returncode == 0 and r.stdout.strip().splitlines()[-1] == "pass", (r.stdout, r.stderr)
    else:
        assert r.returncode != 0 and rep in r.stderr and len(r.stderr.strip().splitlines()) == 1, r.stderr
    return rp


def g8(env, com, regen, name):
    rep = os.path.join(env["AXLE_BUILD"], "reports", "G8", name + ".rpt")
    return gate(env, "axle::liberty_compare {%s} {%s} {%s}" % (com, regen, rep), rep)


def g6(env, name, files):
    rep = os.path.join(env["AXLE_BUILD"], "reports", "G6", name + ".rpt")
    return gate(env, "axle::g6 %s {%s}" % (name, " ".join(map(str, files))), rep)


# --- the arcs from the function ---------------------------------------------------------

def tcl_arcs(script_head, name, env=None):
    r = indep.run_tcl(script_head + """
foreach a [axle::char::through_arcs %s] {
    puts "ARC [dict get $a from] [dict get $a to] [join [lmap v [dict get $a vectors] {axle::char::vecname %s $v}] ,]"
}
foreach v [axle::vectors %s] {
    puts "TT [axle::char::vecname %s $v] [lmap o [axle::celldef %s outputs] {axle::eval_function %s $o $v}]"
}
puts "IO [axle::celldef %s inputs] / [axle::celldef %s outputs]"
""" % ((name,) * 8), env=env)
    arcs, table, io = [], [], None
    for line in r.stdout.splitlines():
        if line.startswith("ARC "):
            f, t, vs = line.split()[1:]
            arcs.append((f, t, vs.split(",")))
        elif line.startswith("TT "):
            bits, outs = line.split()[1], line.split()[2:]
            table.append(([int(c) for c in bits], [int(c) for c in outs]))
        elif line.startswith("IO "):
            ins, outs = line[3:].split(" / ")
            io = (ins.split(), outs.split())
    return arcs, {"inputs": io[0], "outputs": io[1], "vectors": table}


MADE_UP = """
axle::load_cells
axle::defcell dpl_tmux {kind logic drives {1} inputs {A0 A1 S} outputs {X} function {X {$S ? $A1 : $A0}}}
axle::defcell dpl_txor {kind logic drives {1} inputs {A B} outputs {X} function {X {$A ^ $B}}}
"""


def test_arcs_of_dpl_nand2_from_its_function():
    """char.tcl (the cell registry's function), resim.py (its own reading
    of the truth table) and the tests' own bench give the same four arcs."""
    arcs, d = tcl_arcs("", "dpl_nand2")
    assert arcs == [(f, t, v) for f, t, v in NAND2_ARCS], arcs
    names = ["".join(map(str, b)) for b, _ in d["vectors"]]
    py = [(f, t, [names[n] for n in vs]) for f, t, vs in resim.through_arcs(d)]
    assert py == arcs
    mine = [(r, to, "".join(map(str, bits))) for r, to, bits in indep.through_triples()]
    assert sorted(mine) == sorted((f, t, v[0]) for f, t, v in NAND2_ARCS)


def test_arcs_of_made_up_functions():
    """A 2:1 multiplexer X = S ? A1 : A0: A0's rails decide X when S = 0,
    whatever A1 (two vectors per arc); S's rails when A0 != A1. An exclusive
    or: each input rail raises X_T under one vector and X_F under another."""
    arcs, d = tcl_arcs(MADE_UP, "dpl_tmux")
    want = [("A0_T", "X_T", ["100", "110"]), ("A0_F", "X_F", ["000", "010"]),
            ("A1_T", "X_T", ["011", "111"]), ("A1_F", "X_F", ["001", "101"]),
            ("S_T", "X_T", ["011"]), ("S_T", "X_F", ["101"]),
            ("S_F", "X_F", ["010"]), ("S_F", "X_T", ["100"])]
    assert arcs == want, arcs
    names = ["".join(map(str, b)) for b, _ in d["vectors"]]
    assert [(f, t, [names[n] for n in vs]) for f, t, vs in resim.through_arcs(d)] == want
    arcs, d = tcl_arcs(MADE_UP, "dpl_txor")
    want = [("A_T", "X_F", ["11"]), ("A_T", "X_T", ["10"]), ("A_F", "X_T", ["01"]), ("A_F", "X_F", ["00"]),
            ("B_T", "X_F", ["11"]), ("B_T", "X_T", ["01"]), ("B_F", "X_T", ["10"]), ("B_F", "X_F", ["00"])]
    assert sorted(arcs) == sorted(want), arcs
    names = ["".join(map(str, b)) for b, _ in d["vectors"]]
    assert sorted((f, t, [names[n] for n in vs]) for f, t, vs in resim.through_arcs(d)) == sorted(want)


# --- the committed Liberty ------------------------------------------------------------

@pytest.mark.parametrize("corner", CI)
def test_committed_liberty_holds_every_arc(corner):
    """One combinational, positive_unate group per arc, related to the
    input rail, on the output rail's pin; tables cell_rise and
    rise_transition only; the CLK arcs (rising_edge, falling_edge) and the
    setup stay."""
    for path in (committed(corner), os.path.join(ROOT, "lib", "pieces", "%s__%s.lib" % (CELL, corner))):
        t = read(path)
        g = through_groups(t)
        assert sorted(g) == sorted((f, o) for f, o, _ in NAND2_ARCS), sorted(g)
        for (rel, pin), (_, _, body) in g.items():
            assert 'timing_sense : "positive_unate";' in body, (rel, pin)
            tables = re.findall(r"\n\s+(\w+) \(\"\w+\"\) \{", body)
            assert tables == ["cell_rise", "rise_transition"], (rel, pin, tables)
            rows = thru_table(t, rel, pin, "cell_rise")
            assert len(rows) == 5 and all(len(r) == 5 and all(x > 0 for x in r) for r in rows)
        types = [re.search(r'timing_type : "(\w+)"', b).group(1) for _, _, _, b in timing_groups(t)]
        assert types.count("rising_edge") == 2 and types.count("falling_edge") == 2, types
        assert types.count("setup_rising") == 4 and types.count("combinational") == 4, types


# --- each entry type against the independent bench --------------------------------------

POINTS = [(1, 3), (4, 0)]   # (index_1, index_2) positions, unequal


@pytest.fixture(scope="session")
def indep_through(tmp_path_factory):
    """The tests' own through bench at each point of POINTS and CI corner."""
    def build(d):
        out = {}
        for corner in CI:
            for i, j in POINTS:
                s = SPEC["liberty"]["index_1_transition_ns"][i]
                c = SPEC["liberty"]["index_2_load_pf_drive1"][j]
                m = indep.through_point(corner, s, c, str(d / ("%s_t%d%d" % (corner, i, j))))
                out["%s %d %d" % (corner, i, j)] = {"%s %s" % (r, "".join(map(str, b))): x for (r, b), x in m.items()}
        with open(d / "through.json", "w") as f:
            json.dump(out, f)
    d = shared(tmp_path_factory, "indep_through", build)
    with open(d / "through.json") as f:
        got = json.load(f)
    res = {}
    for k, v in got.items():
        c, i, j = k.split()
        res[(c, int(i), int(j))] = {(kk.split()[0], tuple(int(x) for x in kk.split()[1])): x for kk, x in v.items()}
    return res


@pytest.mark.parametrize("corner", CI)
@pytest.mark.parametrize("ij", POINTS)
def test_through_tables_match_independent(lib, indep_through, corner, ij):
    """cell_rise and rise_transition of every arc within 2 % or 1 ps of the
    independent bench (the largest over the arc's vectors). The bench is in
    the steady state (the period before gives the same delay). A factor of
    2, a slew for a delay and the exchange of B_T -> X_T with B_F -> X_F are
    each outside that tolerance here (checked on this data). An arc on the
    other rail (X_F for X_T), a fall table or another sense is a group or a
    table the Liberty must not hold: the set of groups is compared here, and
    their tables and sense by G8 and G9 (below). The CLK arc's delay lies
    within the tolerance of some through delays on this netlist (0.194 and
    0.192 ns at tt, point [1][3]), so the two are not told apart by value."""
    i, j = ij
    t = read(piece(lib, corner))
    m = indep_through[(corner, i, j)]
    assert sorted(through_groups(t)) == sorted((f, o) for f, o, _ in NAND2_ARCS)
    for x in m.values():
        assert indep.table_close(x["d_before"], x["d"]), x
    for rel, pin, _ in NAND2_ARCS:
        d = thru_table(t, rel, pin, "cell_rise")[i][j]
        tr = thru_table(t, rel, pin, "rise_transition")[i][j]
        want_d = indep.through_worst(m, rel, pin, "d")
        want_tr = indep.through_worst(m, rel, pin, "tr")
        assert indep.table_close(d, want_d), (rel, pin, "cell_rise", d, want_d)
        assert indep.table_close(tr, want_tr), (rel, pin, "rise_transition", tr, want_tr)
        assert not indep.table_close(2 * d, want_d) and not indep.table_close(d / 2, want_d)
        assert not indep.table_close(tr, want_d), (rel, pin, tr, want_d)
    bt, bf = indep.through_worst(m, "B_T", "X_T", "d"), indep.through_worst(m, "B_F", "X_F", "d")
    assert not indep.table_close(bt, bf) and not indep.table_close(bf, bt), (bt, bf)


# --- the largest over an arc's vectors, and the checks of a run -----------------------

def fake_arc_raw(delays, trans, rails=("X_T", "X_T"), late=0.1, losing=0.0):
    """A one-point raw result of two vectors 11 and 10 for an arc A_T ->
    X_T (made up: dpl_nand2 has one vector per arc)."""
    parts = []
    for vn, d, tr, rail in zip(("11", "10"), delays, trans, rails):
        x = "X {rail %s rise_delay 0.2 rise_trans %r thru_delay %r losing_max_v %r} late_start_to_50 %r" % (
            rail, tr, d, losing, late)
        parts.append("%s {%s}" % (vn, x))
    return "0 {0 {%s}}" % " ".join(parts)


ARC2 = "{from A_T to X_T vectors {{A 1 B 1} {A 1 B 0}}}"


@pytest.mark.parametrize("order", [(0.15, 0.25), (0.25, 0.15)])
def test_through_entry_is_the_largest_over_vectors(env, order):
    """Unequal delays and slews over an arc's two vectors, in both orders:
    each entry is the largest, never the least."""
    trans = (order[1] / 5, order[0] / 5)
    raw = fake_arc_raw(order, trans)
    r = indep.run_tcl("set a [axle::char::through_tables dpl_nand2 %s %s {%s} 1 1]\n"
                      "puts [dict get $a delay]\nputs [dict get $a trans]\nputs [dict get $a vectors]" % (TT, ARC2, raw),
                      env=env)
    d, tr, vs = r.stdout.strip().splitlines()
    assert float(d.strip("{} ")) == 0.25 and float(tr.strip("{} ")) == 0.05
    assert vs.split() == ["11", "10"]


@pytest.mark.parametrize("case,want", [
    ("ok", None),
    ("wrong_rail", "raises X_F, not X_T"),
    ("before_start", "does not decide it"),
    ("losing_high", "other rail"),
])
def test_through_run_checks(env, case, want):
    """A run whose output rail is the other one, whose rail crosses 50 %
    before the late rail starts to rise (it would not decide it), or whose
    other rail rises past the losing-rail limit, fails with one line."""
    vdd = SPEC["corners"][TT]["vdd"]
    lim = SPEC["functional"]["losing_rail_max_frac_vdd"] * vdd
    args = {"ok": dict(), "wrong_rail": dict(rails=("X_T", "X_F")),
            "before_start": dict(late=0.3), "losing_high": dict(losing=lim * 1.02)}[case]
    delays = (0.15, -0.31) if case == "before_start" else (0.15, 0.2)
    raw = fake_arc_raw(delays, (0.05, 0.05), **args)
    script = "puts [dict get [axle::char::through_tables dpl_nand2 %s %s {%%s} 1 1] delay]" % (TT, ARC2)
    r = indep.run_tcl(script % raw, env=env, check=False)
    if want is None:
        assert r.returncode == 0, r.stderr
    else:
        assert r.returncode != 0 and want in r.stderr and re.search(r"vector 1[01] ", r.stderr), r.stderr
        assert len(r.stderr.strip().splitlines()) == 1, r.stderr
    if case == "losing_high":
        raw = fake_arc_raw(delays, (0.05, 0.05), losing=lim * 0.98)
        r = indep.run_tcl(script % raw, env=env, check=False)
        assert r.returncode == 0, r.stderr


def test_through_timing_from_spec(env):
    """CLK at the section 7 input slew; the late rail starts input_lead_ns
    after CLK's ramp ends; the evaluate phase holds the late ramp and an
    eighth of the functional period after it; two warm-up periods."""
    frac = (SPEC["liberty"]["slew_upper_pct"] - SPEC["liberty"]["slew_lower_pct"]) / 100.0
    lead = SPEC["functional"]["input_lead_ns"]
    for corner in CI:
        T = SPEC["functional"]["period_ns"][corner]
        for s in SPEC["liberty"]["index_1_transition_ns"]:
            r = indep.run_tcl("set tm [axle::char::through_timing %s %r]\nputs \"[dict get $tm R] [dict get $tm Rl] "
                              "[dict get $tm late_start] [dict get $tm H] [dict get $tm warm]\"" % (corner, s), env=env)
            R, Rl, start, H, warm = map(float, r.stdout.split())
            assert R == pytest.approx(SPEC["functional"]["input_slew_ns"] / frac)
            assert Rl == pytest.approx(s / frac) and start == pytest.approx(R / 2 + lead)
            assert H == pytest.approx(max(T / 2, start + Rl + T / 8)) and warm >= 2


# --- G8 on the through groups ------------------------------------------------------

def test_g8_through_group_missing_or_extra_fails(env, tmp_path):
    base = read(committed(TT))
    fewer = write(tmp_path / "fewer.lib", drop_thru(base, "B_F", "X_F"))
    rp = g8(env, fewer, committed(TT), "thru_fewer")
    assert rp["verdict"] == "fail" and rp["missing_in_committed"] != "0", rp
    rp = g8(env, committed(TT), fewer, "thru_more")
    assert rp["verdict"] == "fail" and rp["missing_in_regenerated"] != "0", rp
    # an extra group: the A_T group copied onto X_F
    t0, t1, body = through_groups(base)[("A_T", "X_T")]
    xf = base.index('pin ("X_F")')
    end = group_end(base, xf) - len("        }")
    extra = write(tmp_path / "extra.lib", base[:end - 1] + "\n" + body + base[end - 1:])
    assert ("A_T", "X_F") in through_groups(read(extra))
    rp = g8(env, extra, committed(TT), "thru_extra")
    assert rp["verdict"] == "fail", rp


@pytest.mark.parametrize("old,new", [
    ('timing_sense : "positive_unate";', 'timing_sense : "negative_unate";'),
    ('timing_type : "combinational";', 'timing_type : "combinational_rise";'),
    ('related_pin : "A_T";', 'related_pin : "A_F";'),
])
def test_g8_through_sense_type_or_pin_changed_fails(env, tmp_path, old, new):
    base = read(committed(TT))
    bad = write(tmp_path / "b.lib", edit_thru(base, "A_T", "X_T", old, new))
    rp = g8(env, bad, committed(TT), "thru_attr")
    assert rp["verdict"] == "fail" and rp["failed"] == "1", rp


def test_g8_through_fall_table_fails(env, tmp_path):
    base = read(committed(TT))
    t0, t1, body = through_groups(base)[("A_F", "X_F")]
    rt = re.search(r"\n( +)rise_transition \(.*?\n\1\}", body, re.S).group(0)
    bad = base[:t0] + body.replace(rt, rt + rt.replace("rise_transition", "fall_transition"), 1) + base[t1:]
    rp = g8(env, write(tmp_path / "f.lib", bad), committed(TT), "thru_fall")
    assert rp["verdict"] == "fail" and rp["missing_in_regenerated"] != "0", rp


@pytest.mark.parametrize("factor,want", [(1.0102, "fail"), (1.0098, "pass"), (0.9898, "fail"), (0.9902, "pass")])
def test_g8_through_entry_tolerance_each_side(env, tmp_path, factor, want):
    """The 1 % limit on a through cell_rise entry (where 1 % is larger
    than 0.5 ps), each side."""
    base = read(committed(TT))
    v = thru_table(base, "B_T", "X_T", "cell_rise")[4][4]
    assert REL_G8 * v > ABS_G8
    com = write(tmp_path / "c.lib", set_thru_entry(base, "B_T", "X_T", "cell_rise", 4, 4, v * factor))
    rp = g8(env, com, committed(TT), "thru_tol")
    assert rp["verdict"] == want, rp
    if want == "fail":
        assert "cell_rise" in rp["first_failure"] and "pin (X_T)" in rp["first_failure"], rp


# --- G6 on the through groups ------------------------------------------------------

@pytest.mark.parametrize("old,new", [
    ('related_pin : "A_T";', 'related_pin : "NOPE";'),
    ('timing_sense : "positive_unate";', 'timing_sense : "sideways_unate";'),
    ('timing_type : "combinational";', 'timing_type : "combinatorial";'),
])
def test_g6_garbled_through_group_fails(env, tmp_path, old, new):
    base = read(committed(TT))
    bad = write(tmp_path / "w.lib", edit_thru(base, "A_T", "X_T", old, new))
    rp = g6(env, "thru", [committed(TT), bad])
    assert rp["verdict"] == "fail" and rp["failed"] == "1" and rp["file_1"].endswith(": read"), rp


def test_g6_unclosed_through_group_fails(env, tmp_path):
    base = read(committed(TT))
    t0, t1, body = through_groups(base)[("B_F", "X_F")]
    bad = write(tmp_path / "u.lib", base[:t1 - 1] + base[t1:])
    rp = g6(env, "thru_unclosed", [bad])
    assert rp["verdict"] == "fail", rp


# --- G9 on the through paths ------------------------------------------------------------

def g9(env, vfile, libfile):
    rep = os.path.join(env["AXLE_BUILD"], "reports", "G9", CELL + ".rpt")
    if os.path.exists(rep):
        os.remove(rep)
    r = indep.run_tcl("puts [axle::g9 dpl_nand2 1 {%s} {%s}]" % (vfile, libfile), env=env, check=False)
    rp = report(rep)
    assert (r.returncode == 0) == (rp["verdict"] == "pass"), (r.stdout, r.stderr)
    if rp["verdict"] == "fail":
        assert len(r.stderr.strip().splitlines()) == 1 and rep in r.stderr, r.stderr
    return rp


def lib_mid(rel, pin):
    i = len(SPEC["liberty"]["index_1_transition_ns"]) // 2
    j = len(SPEC["liberty"]["index_2_load_pf_drive1"]) // 2
    return thru_table(read(committed(TT)), rel, pin, "cell_rise")[i][j]


def model_with(tmp_path, offsets):
    """The committed model with each through delay written at full
    precision from the Liberty, plus OFFSETS {(rel, pin): ns}."""
    v = read(model())
    for rel, pin, _ in NAND2_ARCS:
        d = lib_mid(rel, pin) + offsets.get((rel, pin), 0.0)
        pat = r"\(posedge %s => \(%s \+: %s\)\) = \([^)]*\);" % (rel, pin, rel)
        v, n = re.subn(pat, "(posedge %s => (%s +: %s)) = (%.12f);" % (rel, pin, rel, d), v)
        assert n == 1, (rel, pin)
    return write(tmp_path / (CELL + ".v"), v)


def test_g9_committed_model_carries_every_arc(env):
    rp = g9(env, model(), committed(TT))
    assert rp["verdict"] == "pass", rp
    assert rp["compared"] == "8" and rp["compared_through"] == "4" and rp["liberty_through_groups"] == "4", rp
    v = read(model())
    i = len(SPEC["liberty"]["index_1_transition_ns"]) // 2
    j = len(SPEC["liberty"]["index_2_load_pf_drive1"]) // 2
    t = read(committed(TT))
    for rel, pin, _ in NAND2_ARCS:
        m = re.search(r"\(posedge %s => \(%s \+: %s\)\) = \(([0-9.]+)\);" % (rel, pin, rel), v)
        assert m, (rel, pin)
        assert float(m.group(1)) == pytest.approx(thru_table(t, rel, pin, "cell_rise")[i][j], abs=1e-6)


@pytest.mark.parametrize("arc", [("A_T", "X_T"), ("B_F", "X_F")])
@pytest.mark.parametrize("k,want", [(1.02, "fail"), (0.98, "pass"), (-1.02, "fail"), (-0.98, "pass")])
def test_g9_through_delay_one_fs_each_side(env, tmp_path, arc, k, want):
    """One through delay off by just over (or just under) the 1 fs limit."""
    rp = g9(env, model_with(tmp_path, {arc: k * G9_NS}), committed(TT))
    assert rp["verdict"] == want, rp
    assert rp["worst_key"] == "%s -> %s rise" % arc, rp


@pytest.mark.parametrize("a,b,want", [(0.3, 0.7, "pass"), (0.7, 0.3, "pass"), (2.0, 5.0, "fail"), (5.0, 2.0, "fail")])
def test_g9_through_worst_both_orders(env, tmp_path, a, b, want):
    """Two through delays off by unequal amounts, in both orders: the
    reported worst is the larger."""
    rp = g9(env, model_with(tmp_path, {("A_F", "X_F"): a * G9_NS, ("B_T", "X_T"): -b * G9_NS}), committed(TT))
    assert rp["verdict"] == want, rp
    assert rp["worst_key"] == ("A_F -> X_F rise" if a > b else "B_T -> X_T rise"), rp
    assert abs(float(rp["worst_diff_ns"]) - max(a, b) * G9_NS) < 0.01 * G9_NS, rp


def _bad_libs(tmp_path):
    base = read(committed(TT))
    t0, t1, body = through_groups(base)[("A_T", "X_T")]
    rt = re.search(r"\n( +)rise_transition \(.*?\n\1\}", body, re.S).group(0)
    xf = base.index('pin ("X_F")')
    end = group_end(base, xf) - len("        }")
    return {
        "missing": drop_thru(base, "B_T", "X_T"),
        "negative_unate": edit_thru(base, "B_F", "X_F", '"positive_unate"', '"negative_unate"'),
        "no_sense": edit_thru(base, "B_F", "X_F", 'timing_sense : "positive_unate";\n', ""),
        "fall_table": base[:t0] + body.replace(rt, rt + rt.replace("rise_transition", "cell_fall"), 1) + base[t1:],
        "no_slew_table": base[:t0] + body.replace(rt, "", 1) + base[t1:],
        "extra_group": base[:end - 1] + "\n" + body + base[end - 1:],
        "other_rail": edit_thru(base, "A_F", "X_F", 'related_pin : "A_F";', 'related_pin : "B_T";'),
        "garbled_entry": set_thru_entry(base, "A_T", "X_T", "cell_rise", 2, 2, 0.1234567891).replace(
            "0.1234567891", "x0.1", 1),
    }


@pytest.mark.parametrize("case", ["missing", "negative_unate", "no_sense", "fall_table", "no_slew_table",
                                  "extra_group", "other_rail", "garbled_entry"])
def test_g9_bad_through_group_fails(env, tmp_path, case):
    bad = write(tmp_path / "bad.lib", _bad_libs(tmp_path)[case])
    rp = g9(env, model(), bad)
    assert rp["verdict"] == "fail", (case, rp)


@pytest.mark.parametrize("case", ["no_path", "two_paths", "extra_path", "garbled", "negedge", "other_source"])
def test_g9_bad_through_path_fails(env, tmp_path, case):
    v = read(model())
    line = re.search(r"(?m)^.*posedge B_T => .*\n", v).group(0)
    edits = {
        "no_path": v.replace(line, "", 1),
        "two_paths": v.replace(line, line + line, 1),
        "extra_path": v.replace(line, line + line.replace("(X_T +: B_T)", "(X_F +: B_T)"), 1),
        "garbled": v.replace(line, line.replace("= (", "= (x", 1), 1),
        "negedge": v.replace(line, line.replace("posedge", "negedge"), 1),
        "other_source": v.replace(line, line.replace("+: B_T", "+: A_T"), 1),
    }
    assert edits[case] != v
    rp = g9(env, write(tmp_path / (CELL + ".v"), edits[case]), committed(TT))
    assert rp["verdict"] == "fail", (case, rp)


# --- G10: the through arc ------------------------------------------------------------------

def thru_evaluations(rp):
    out = {}
    for k, v in rp.items():
        if k.startswith("thru_eval_"):
            pair, ns = v.split()
            out[int(k[len("thru_eval_"):])] = (pair, float(ns))
    return out


@pytest.mark.parametrize("corner", CI)
def test_g10_through_arc_passes(lib, tmp_path, corner):
    """The first arc of the function (A_T -> X_T, vector 11) at the G10
    point, CLK at the section 7 slew, A_T starting input_lead_ns after CLK's
    ramp ends; every evaluation from period WARMUP on whose vector is 11,
    the figure their largest."""
    rp = resim_run(lib, tmp_path, lib["merged"][corner], corner, "thru")
    assert rp["verdict"] == "pass" and "error" not in rp, rp
    assert rp["thru_arc"] == "A_T->X_T combinational positive_unate cell_rise", rp
    assert float(rp["thru_input_transition_ns"]) == SPEC["liberty"]["index_1_transition_ns"][resim.ARC_I]
    assert float(rp["thru_load_pf"]) == SPEC["liberty"]["index_2_load_pf_drive1"][resim.ARC_J]
    assert float(rp["thru_clk_transition_ns"]) == SPEC["functional"]["input_slew_ns"]
    frac = (SPEC["liberty"]["slew_upper_pct"] - SPEC["liberty"]["slew_lower_pct"]) / 100.0
    assert float(rp["thru_late_start_ns"]) == pytest.approx(
        SPEC["functional"]["input_slew_ns"] / frac / 2 + SPEC["functional"]["input_lead_ns"], abs=1e-6)
    ev = thru_evaluations(rp)
    assert sorted(p for p, _ in ev.values()) == ["00>11", "01>11", "10>11", "11>11"], ev
    assert min(ev) >= resim.WARMUP and int(rp["thru_evaluations"]) == len(ev) and rp["thru_vectors"] == "11"
    assert float(rp["thru_resim_ns"]) == pytest.approx(max(v for _, v in ev.values()), abs=1e-6)
    t = read(lib["merged"][corner])
    assert float(rp["thru_table_ns"]) == pytest.approx(
        thru_table(t, "A_T", "X_T", "cell_rise")[resim.ARC_I][resim.ARC_J], abs=1e-6)
    # the through arc's stream is not the CLK arc's
    assert abs(float(rp["thru_resim_ns"]) - float(rp["resim_ns"])) > 0.01, rp


@pytest.mark.parametrize("side", [+1, -1])
def test_g10_through_just_past_each_side(lib, tmp_path, side):
    """The through entry moved so that the re-simulated delay lies just past
    the allowed difference (above and below the entry) fails G10, just
    inside passes; the CLK arc is untouched and passes in each run."""
    base = read(lib["merged"][TT])
    meas = float(resim_run(lib, tmp_path, lib["merged"][TT], TT, "tbase")["thru_resim_ns"])
    for f, want in ((1.02, "fail"), (0.98, "pass")):
        tab = meas / (1.0 - side * f * REL_G10)
        assert REL_G10 * tab > ABS_G10
        txt = set_thru_entry(base, "A_T", "X_T", "cell_rise", resim.ARC_I, resim.ARC_J, tab)
        rp = resim_run(lib, tmp_path, write(tmp_path / "e.lib", txt), TT, "te%s" % f)
        assert rp["verdict"] == want, (f, rp)
        assert "error" not in rp and float(rp["thru_resim_ns"]) == pytest.approx(meas, abs=1e-6)
        assert float(rp["diff_ns"]) <= float(rp["allowed_ns"]), rp


def test_g10_through_group_missing_or_garbled_fails(lib, tmp_path):
    base = read(lib["merged"][TT])
    first = ", ".join("%.10f" % v for v in thru_table(base, "A_T", "X_T", "cell_rise")[0])
    for name, text in (("nogroup", drop_thru(base, "A_T", "X_T")),
                       ("twogroups", base.replace('related_pin : "B_T";', 'related_pin : "A_T";', 1)),
                       ("notable", edit_thru(base, "A_T", "X_T", "cell_rise (", "cell_riser (")),
                       ("notanumber", base.replace(first, first.replace(",", ", x", 1), 1))):
        rp = resim_run(lib, tmp_path, write(tmp_path / (name + ".lib"), text), TT, name)
        assert rp["verdict"] == "fail" and "error" in rp and "dpl_nand2_1" in rp["error"], (name, rp)
        assert "thru_resim_ns" not in rp, rp


def test_g10_through_measurement_window():
    """A through delay outside its window (before the late rail starts, or
    after CLK's fall) fails; inside passes."""
    ev = [(3, "00", "11")]
    log = "t3                  =  2.861790e-10 targ=  1.4e-08 trig=  1.4e-08\n"
    assert resim.read_measurements(log, ev, 4.0, "t", (-0.5, 1.2)) == pytest.approx([0.286179])
    for bad in (log.replace("2.861790e-10", "-6e-10"), log.replace("2.861790e-10", "1.3e-09"),
                log.replace("t3 ", "d3 ")):
        with pytest.raises(resim.Fail):
            resim.read_measurements(bad, ev, 4.0, "t", (-0.5, 1.2))


def test_g10_through_deck_timing(tmp_path):
    """The through stream: CLK at the section 7 slew; the late rail's ramp
    (of the arc's transition) starts input_lead_ns after CLK's ramp ends in
    each period where it is high, and falls with CLK; the other rails at
    the section 7 lead; one .meas line per measured evaluation."""
    name, d = resim.cell_definition(CELL)
    r, o, vecs = resim.through_arcs(d)[0]
    d = dict(d, rail=o)
    seq = resim.stream(4)
    ev = resim.measured(seq, [n in vecs for n in range(4)])
    s = SPEC["liberty"]["index_1_transition_ns"][resim.ARC_I]
    cs = SPEC["functional"]["input_slew_ns"]
    text = resim.deck(CELL, d, indep.NETLIST, TT, SPEC, cs, 0.0016, seq, ev, lambda p: "o_" + p.lower(), late=(r, s))
    T = SPEC["functional"]["period_ns"][TT]
    vdd = SPEC["corners"][TT]["vdd"]
    frac = (SPEC["liberty"]["slew_upper_pct"] - SPEC["liberty"]["slew_lower_pct"]) / 100.0
    R, Rl = cs / frac, s / frac
    lead = SPEC["functional"]["input_lead_ns"]

    def points(src):
        line = [ln for ln in text.splitlines() if ln.startswith(src + " ")][0]
        return [(float(a), float(b)) for a, b in re.findall(r"([-0-9.e+]+)n ([-0-9.e+]+)", line)]
    ck = points("VCK")
    assert ck[2][0] - ck[1][0] == pytest.approx(R)
    at = points("Vin_a_t")
    ones = [k for k, x in enumerate(seq) if d["vectors"][x][0][0] == 1]
    assert len(at) == 1 + 4 * len(ones)
    for n, k in enumerate(ones):
        (a, va), (b, vb), (c, _), (e, _) = at[1 + 4 * n: 5 + 4 * n]
        assert a == pytest.approx(k * T + T / 2 + R / 2 + lead) and b - a == pytest.approx(Rl) and (va, vb) == (0, vdd)
        assert (c + e) / 2 == pytest.approx((k + 1) * T)
    bt = points("Vin_b_t")
    k = next(k for k, x in enumerate(seq) if d["vectors"][x][0][1] == 1)
    (a, _), (b, _) = bt[1], bt[2]
    assert (a + b) / 2 == pytest.approx(k * T + T / 2 - lead)
    meas = [ln for ln in text.splitlines() if ln.startswith(".meas")]
    assert len(meas) == len(ev) and all("TRIG v(in_a_t)" in ln and "TARG v(o_x_t)" in ln for ln in meas)
    with pytest.raises(resim.Fail):
        resim.timing(SPEC, TT, cs, T)        # a late ramp longer than the evaluate phase


# --- the summary's G10 rule on the through fields ------------------------------------

GREEN = """verdict: pass
cell: dpl_nand2_1
corner: tt_025C_1v80
vectors: 4
input_lead_ns: %(lead)s
warmup_periods: 2
evaluations: 2
eval_3: 00>11 0.190000
eval_4: 11>11 0.191000
table_ns: 0.190500
resim_ns: 0.191000
diff_ns: 0.000500
allowed_ns: %(allow_clk).6f
thru_arc: A_T->X_T combinational positive_unate cell_rise
thru_clk_transition_ns: %(slew)s
thru_late_start_ns: 0.241667
thru_evaluations: 2
thru_eval_3: 00>11 %(e1).6f
thru_eval_4: 11>11 %(e2).6f
thru_table_ns: 0.286000
thru_resim_ns: %(resim).6f
thru_diff_ns: %(diff).6f
thru_allowed_ns: %(allow).6f
"""


def green(e1=0.286100, e2=0.286300, resim_ns=None, table=0.286):
    resim_ns = max(e1, e2) if resim_ns is None else resim_ns
    return GREEN % dict(lead=SPEC["functional"]["input_lead_ns"], slew=SPEC["functional"]["input_slew_ns"],
                        allow_clk=max(REL_G10 * 0.1905, ABS_G10), e1=e1, e2=e2, resim=resim_ns,
                        diff=abs(resim_ns - table), allow=max(REL_G10 * table, ABS_G10))


def summary(tmp_path, text):
    d = tmp_path / "reports" / "G10"
    d.mkdir(parents=True, exist_ok=True)
    stamp = tmp_path / "start"
    stamp.write_text("")
    os.utime(stamp, (1, 1))
    rpt = d / ("%s__%s.rpt" % (CELL, TT))
    rpt.write_text(text)
    r = subprocess.run([sys.executable, SUMMARY, "--since", str(stamp), str(tmp_path / "reports"), str(rpt)],
                       capture_output=True, text=True)
    return r.returncode, r.stdout


def test_summary_g10_through_green_passes(tmp_path):
    rc, out = summary(tmp_path, green())
    assert rc == 0, out


@pytest.mark.parametrize("f,want", [(0.98, 0), (1.02, 1)])
@pytest.mark.parametrize("side", [+1, -1])
def test_summary_g10_through_tolerance_each_side(tmp_path, f, want, side):
    table = 0.286
    m = table + side * f * REL_G10 * table
    rc, out = summary(tmp_path, green(e1=m - 0.0001 if side > 0 else m, e2=m if side > 0 else m - 0.0001,
                                      table=table))
    assert rc == want, out
    if want:
        assert "thru_diff_ns" in out, out


@pytest.mark.parametrize("order", ["small_first", "large_first"])
def test_summary_g10_through_resim_is_the_largest(tmp_path, order):
    """thru_resim_ns must be the largest evaluation: the least, in either
    order of the two evaluations, fails."""
    e = (0.2861, 0.2869) if order == "small_first" else (0.2869, 0.2861)
    assert summary(tmp_path, green(*e))[0] == 0
    rc, out = summary(tmp_path, green(*e, resim_ns=min(e)))
    assert rc == 1 and "largest evaluation" in out, out


@pytest.mark.parametrize("drop", ["thru_arc", "thru_table_ns", "thru_resim_ns", "thru_eval_4", "thru_clk_transition_ns",
                                  "thru_late_start_ns"])
def test_summary_g10_through_field_missing_fails(tmp_path, drop):
    text = "\n".join(ln for ln in green().splitlines() if not ln.startswith(drop + ":")) + "\n"
    rc, out = summary(tmp_path, text)
    assert rc == 1, out


@pytest.mark.parametrize("old,new", [("combinational positive_unate", "combinational negative_unate"),
                                     ("positive_unate cell_rise", "positive_unate cell_fall"),
                                     ("thru_late_start_ns: 0.241667", "thru_late_start_ns: -0.1"),
                                     ("thru_clk_transition_ns: %s" % SPEC["functional"]["input_slew_ns"],
                                      "thru_clk_transition_ns: 0.6")])
def test_summary_g10_through_wrong_field_fails(tmp_path, old, new):
    g = green()
    assert old in g
    rc, out = summary(tmp_path, g.replace(old, new, 1))
    assert rc == 1, out


# --- OpenSTA: a path through two gates -----------------------------------------------

CHAIN = """module chain (CLK, a_t, a_f, b_t, b_f, c_t, c_f, y_t, y_f);
  input CLK, a_t, a_f, b_t, b_f, c_t, c_f;
  output y_t, y_f;
  wire m_t, m_f;
  dpl_nand2_1 g1 (.A_T(a_t), .A_F(a_f), .B_T(b_t), .B_F(b_f), .CLK(CLK), .X_T(m_t), .X_F(m_f));
  dpl_nand2_1 g2 (.A_T(m_t), .A_F(m_f), .B_T(c_t), .B_F(c_f), .CLK(CLK), .X_T(y_t), .X_F(y_f));
endmodule
"""


def sta_chain(tmp_path, libfile, tag):
    sdc = SPEC["sdc"]
    (tmp_path / "chain.v").write_text(CHAIN)
    script = tmp_path / ("%s.tcl" % tag)
    script.write_text("""read_liberty {%s}
read_verilog {%s}
link_design chain
create_clock -name %s -period %g [get_ports %s]
set_input_delay %g -clock %s [get_ports {a_t a_f b_t b_f c_t c_f}]
set_output_delay %g -clock %s [get_ports {y_t y_f}]
puts "AXLE_FROM_CLK"
report_checks -from [get_pins g1/CLK] -through [get_pins g1/X_T] -through [get_pins g2/X_T] -format full
puts "AXLE_FROM_INPUT"
report_checks -through [get_pins g1/X_F] -through [get_pins g2/X_T]
puts "AXLE_END"
""" % (libfile, tmp_path / "chain.v", sdc["clock"]["name"], sdc["clock"]["period_ns"], sdc["clock"]["port"],
       sdc["input_delay_ns"], sdc["clock"]["name"], sdc["output_delay_ns"], sdc["clock"]["name"]))
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    out = r.stdout + r.stderr
    assert r.returncode == 0 and "AXLE_END" in out, out
    assert not re.search(r"(?i)\b(error|warning)\b", out), out
    a = out.index("AXLE_FROM_CLK")
    b = out.index("AXLE_FROM_INPUT")
    return out[a:b], out[b:]


def test_sta_times_a_path_through_two_gates(tmp_path):
    """With the committed Liberty OpenSTA reports the path CLK -> g1/X_T ->
    g2/X_T (g1's rising_edge arc, then g2's combinational arc A_T -> X_T).
    g1's X_F drives g2's A_F, whose only arc raises g2's X_F: there is no
    path from g1/X_F to g2/X_T (an arc on the wrong rail would make one)."""
    clk, inp = sta_chain(tmp_path, committed(TT), "with")
    assert "No paths found" not in clk, clk
    assert re.search(r"\^ g1/X_T \(dpl_nand2_1\)", clk) and re.search(r"\^ g2/X_T \(dpl_nand2_1\)", clk), clk
    assert "g1 (rising edge-triggered" in clk, clk
    assert "No paths found" in inp, inp


def test_sta_clk_only_liberty_finds_no_path_through_two_gates(tmp_path):
    t = read(committed(TT))
    clk_only = write(tmp_path / "clk_only.lib", no_through(t))
    assert not through_groups(read(clk_only)) and 'timing_type : "rising_edge"' in read(clk_only)
    clk, _ = sta_chain(tmp_path, clk_only, "without")
    assert "No paths found" in clk, clk


# --- the model's through paths in a simulator ------------------------------------------

def test_model_through_delay_in_simulation(tmp_path):
    """iverilog with specify paths on (-gspecify), the committed model: with
    CLK high and B_T up, A_T rising last raises X_T after the A_T -> X_T
    delay; with every input up before CLK, X_F rises after the CLK -> X_F
    delay; X_T falls after CLK's fall by the precharge delay (the CLK path,
    not the through path)."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("missing tool: iverilog/vvp")
    v = read(model())
    thru = float(re.search(r"\(posedge A_T => \(X_T \+: A_T\)\) = \(([0-9.]+)\);", v).group(1))
    clk_xt_fall = float(re.search(r"\(CLK => X_T\) = \(([0-9.]+), ([0-9.]+)\);", v).group(2))
    clk_xf_rise = float(re.search(r"\(CLK => X_F\) = \(([0-9.]+), ([0-9.]+)\);", v).group(1))
    tb = tmp_path / "tb.v"
    tb.write_text("""`timescale 1ns/1fs
module tb;
  reg at, af, bt, bf, clk;
  wire xt, xf;
  dpl_nand2_1 dut(.A_T(at), .A_F(af), .B_T(bt), .B_F(bf), .CLK(clk), .X_T(xt), .X_F(xf));
  initial begin
    clk = 0; at = 0; af = 0; bt = 0; bf = 0;
    #2 bt = 1;
    #0.2 clk = 1;
    #0.8 at = 1;
    #2 at = 0; bt = 0; clk = 0;
    #2 af = 1; bt = 1;
    #0.2 clk = 1;
    #2 $finish;
  end
  always @(xt) $display("XT %0.6f %b", $realtime, xt);
  always @(xf) $display("XF %0.6f %b", $realtime, xf);
endmodule
""")
    out = tmp_path / "sim"
    r = subprocess.run(["iverilog", "-gspecify", "-o", str(out), str(tb), model()], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    r = subprocess.run(["vvp", str(out)], capture_output=True, text=True)
    ev = [(ln.split()[0], float(ln.split()[1]), ln.split()[2]) for ln in r.stdout.splitlines()
          if ln.startswith(("XT ", "XF "))]
    xt1 = [t for n, t, b in ev if n == "XT" and b == "1"]
    assert xt1 and xt1[0] == pytest.approx(3.0 + thru, abs=1e-6), (ev, thru)
    xt0 = [t for n, t, b in ev if n == "XT" and b == "0" and t > 4]
    assert xt0 and xt0[0] == pytest.approx(5.0 + clk_xt_fall, abs=1e-6), ev
    xf1 = [t for n, t, b in ev if n == "XF" and b == "1"]
    assert xf1 and xf1[0] == pytest.approx(7.2 + clk_xf_rise, abs=1e-6), ev
