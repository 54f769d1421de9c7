#!/usr/bin/env python3
"""The verdict of `make check`: every expected gate report is read and judged
again from its fields (the specification, sections 11 and 13).

usage: summary.py --since STAMPFILE REPORTS_DIR REPORT...

STAMPFILE is written at the start of the run (`make check`); a REPORT whose
modification time is older than it is a report left by an earlier run and
fails ("stale report"), as does a missing stamp.

A report is `verdict: pass|fail` on its first line, then `key: value` lines.
Its gate is the first folder of its path under REPORTS_DIR (G1 ... G13,
pins, balance, yosys), or G12 for <dir>/blocks/<block>/<block>.rpt; a report of a
folder that is not a row of GATES fails. A report fails when it is missing,
empty, stale, has a line that is not `key: value`, gives a key twice, has a
key with no value, or says `verdict: fail` (but for a balance miss that
docs/unmet.tsv (or $AXLE_UNMET) lists with figures that prove the miss,
the specification, section 8). A `verdict: pass` is
taken only when the fields of its gate's row prove it: each check of the row
names the field it reads, and a missing field, a value that is not a
number where one is needed, or a value on the wrong side of its limit fails
the report with a reason naming that field. Limits are read from
docs/spec/spec.json (or $AXLE_SPEC) at run time.

The table is printed and written to REPORTS_DIR/summary.txt; exit status 1
on any failure, 2 on a bad call.
"""
import json
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from axle_report import read_report  # noqa: E402  (the shared reader)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC_PATH = os.environ.get("AXLE_SPEC") or os.path.join(ROOT, "docs", "spec", "spec.json")

# the rules of the netlist critique (the specification, section 9) that a
# G13 report must say it ran
LINT_RULES = ("gate-only", "single-connection", "no-precharge", "charge-share", "device-size")


class Miss(Exception):
    """A field that does not prove the pass; the message names the field."""


# ---- reading -------------------------------------------------------------------


def unmet_ids(path):
    ids = set()
    if not os.path.isfile(path):
        return ids
    with open(path, encoding="utf-8") as fh:
        for n, ln in enumerate(fh):
            if n == 0 or not ln.strip():
                continue
            ids.add(ln.split("\t", 1)[0].strip())
    return ids


def gate_of(reports_dir, path):
    """(gate, subject) of a report path; gate None when the folder is unknown."""
    rel = os.path.relpath(path, reports_dir)
    stem = os.path.splitext(os.path.basename(path))[0]
    if rel.startswith(".."):
        d = os.path.dirname(path)
        if os.path.basename(d) == stem and os.path.basename(os.path.dirname(d)) == "blocks":
            return "G12", stem
        return None, stem
    parts = rel.split(os.sep)
    if len(parts) != 2:
        return None, stem
    return parts[0], stem


# ---- field checks (each names its field) ------------------------------------------
def get(f, key):
    if key not in f:
        raise Miss("field %s missing" % key)
    if f[key] == "":
        raise Miss("field %s has no value" % key)
    return f[key]


def num(f, key):
    v = get(f, key)
    try:
        x = float(v)
    except ValueError:
        raise Miss("field %s is not a number: %r" % (key, v))
    if math.isnan(x):
        raise Miss("field %s is not a number: %r" % (key, v))
    return x


def cnt(f, key):
    v = get(f, key)
    try:
        return int(v)
    except ValueError:
        raise Miss("field %s is not a count: %r" % (key, v))


def close(a, b, rel=1e-6, absol=1e-12):
    return abs(a - b) <= max(rel * max(abs(a), abs(b)), absol)


def eq(key, want):
    def check(f, ctx):
        v = get(f, key)
        w = want(ctx) if callable(want) else want
        if v != str(w):
            raise Miss("field %s is %r, must be %r" % (key, v, str(w)))
    return check


def one_of(key, allowed):
    def check(f, ctx):
        v = get(f, key)
        if v not in allowed:
            raise Miss("field %s is %r, must be one of %s" % (key, v, "/".join(allowed)))
    return check


def count_eq(key, want):
    def check(f, ctx):
        v = cnt(f, key)
        if v != want:
            raise Miss("field %s is %d, must be %d" % (key, v, want))
    return check


def count_gt(key, floor):
    def check(f, ctx):
        v = cnt(f, key)
        if v <= floor:
            raise Miss("field %s is %d, must be > %d" % (key, v, floor))
    return check


def same(a, b):
    def check(f, ctx):
        va, vb = get(f, a), get(f, b)
        if va != vb:
            raise Miss("field %s (%s) differs from field %s (%s)" % (a, va[:60], b, vb[:60]))
    return check


def num_le(key, limit_key):
    """num(key) <= num(limit_key)"""
    def check(f, ctx):
        v, lim = num(f, key), num(f, limit_key)
        if not v <= lim:
            raise Miss("field %s is %s, above %s %s" % (key, f[key], limit_key, f[limit_key]))
    return check


def num_ge(key, limit_key):
    def check(f, ctx):
        v, lim = num(f, key), num(f, limit_key)
        if not v >= lim:
            raise Miss("field %s is %s, below %s %s" % (key, f[key], limit_key, f[limit_key]))
    return check


def spec_num(key, path):
    """The report's limit KEY equals the specification's value at PATH (a
    function of ctx, or a tuple of keys into spec.json)."""
    def check(f, ctx):
        v = num(f, key)
        w = path(ctx) if callable(path) else spec_at(ctx["spec"], path)
        if not close(v, float(w)):
            raise Miss("field %s is %s, the specification's value is %s" % (key, f[key], w))
    return check


def spec_at(spec, path):
    x = spec
    for k in path:
        if not isinstance(x, dict) or k not in x:
            raise Miss("the specification has no value %s" % "/".join(path))
        x = x[k]
    return x


def no_key(key):
    def check(f, ctx):
        if key in f:
            raise Miss("field %s present in a pass: %s" % (key, f[key][:80]))
    return check


def no_lines(key):
    """No line KEY (G1/G2 write one `error: ...` line per DRC error)."""
    def check(f, ctx):
        for k, v in ctx["lines"]:
            if k == key:
                raise Miss("line '%s: %s' in a pass" % (k, v[:60]))
    return check


# subjects: CN, or CN__CORNER
def subject_cell(ctx):
    return ctx["subject"].split("__")[0] if "__" in ctx["subject"] and ctx["gate"] in ("G4", "G8", "G10") \
        else ctx["subject"]


def subject_corner(ctx):
    if "__" not in ctx["subject"]:
        raise Miss("subject %s names no corner" % ctx["subject"])
    c = ctx["subject"].rsplit("__", 1)[1]
    if c not in ctx["spec"]["corners"]:
        raise Miss("subject %s: corner %s is not in the specification" % (ctx["subject"], c))
    return c


def physical(ctx):
    return subject_cell(ctx) in ctx["spec"]["cells"]["physical"]


# ---- gate rules ----------------------------------------------------------------------
def g1_checks():
    return [eq("subject", lambda c: c["subject"]), count_eq("errors", 0), eq("style", "drc(full)"),
            count_gt("style_rules", 0), eq("rules", "none"), eq("reason", "ok"), no_lines("error")]


def g2_checks():
    return [eq("subject", lambda c: c["subject"]), count_eq("errors", 0),
            eq("switches", "feol=1 beol=1 offgrid=1"), count_gt("rules_expected", 0),
            count_eq_field("rules_run", "rules_expected"), eq("rules", "none"), eq("reason", "ok"),
            no_lines("error")]


def count_eq_field(a, b):
    def check(f, ctx):
        va, vb = cnt(f, a), cnt(f, b)
        if va != vb:
            raise Miss("field %s is %d, field %s is %d: must be equal" % (a, va, b, vb))
    return check


def g3_empty(f, ctx):
    if get(f, "match") == "empty":
        for k in ("layout_elements", "reference_elements"):
            if cnt(f, k) != 0:
                raise Miss("field match is empty but field %s is %s" % (k, f[k]))


def g3_sections(f, ctx):
    """Every section netgen prints on a completed comparison was found: all
    seven when devices were compared, five when neither side has one (no
    summary, no property comparison)."""
    n = 7 if get(f, "match") == "yes" else 5
    if get(f, "sections") != "%d of %d" % (n, n):
        raise Miss("field sections is %r, must be '%d of %d'" % (f["sections"], n, n))
    eq("section_missing", "none")(f, ctx)
    for s in ("setup", "contents", "pins", "classes", "final"):
        eq("section_" + s, "found")(f, ctx)
    for s in ("summary", "properties"):
        v = get(f, "section_" + s)
        if n == 7 and v != "found":
            raise Miss("field section_%s is %r, must be found" % (s, v))
        if n == 5 and not v.startswith("not expected"):
            raise Miss("field section_%s is %r for a cell without devices" % (s, v))


def g3_setup(f, ctx):
    if not get(f, "netgen_setup").endswith("scripts/netgen_setup.tcl"):
        raise Miss("field netgen_setup is %r, not the project's scripts/netgen_setup.tcl" % f["netgen_setup"])


def g3_checks():
    return [eq("subject", lambda c: c["subject"]), one_of("match", ("yes", "empty")), g3_empty,
            count_eq("property_errors", 0), eq("port_order", "same"),
            same("layout_ports", "reference_ports"), count_eq("merged_devices", 0),
            count_eq("setup_errors", 0), g3_sections, g3_setup, eq("reason", "ok")]


def g4_limits(f, ctx):
    spec = ctx["spec"]
    corner = subject_corner(ctx)
    vdd = spec["corners"][corner]["vdd"]
    fn = spec["functional"]
    if corner not in fn["period_ns"]:
        raise Miss("the specification gives no functional period for %s" % corner)
    T = fn["period_ns"][corner]
    for key, want in (("period_ns", T), ("window_ns", fn["window_pct_of_phase"] / 100.0 * T / 2.0),
                      ("high_min_v", fn["high_min_frac_vdd"] * vdd),
                      ("low_max_v", fn["low_max_frac_vdd"] * vdd),
                      ("losing_max_v", fn["losing_rail_max_frac_vdd"] * vdd)):
        if not close(num(f, key), want):
            raise Miss("field %s is %s, the specification's value is %.6g" % (key, f[key], want))


def g4_pairs(f, ctx):
    n, p, ph = cnt(f, "vectors_in_sequence"), cnt(f, "ordered_pairs"), cnt(f, "phases")
    if p <= 0 or p != n - 1:
        raise Miss("field ordered_pairs is %d for %d vectors in the sequence (must be %d, > 0)" % (p, n, n - 1))
    if ph <= 0 or ph % (2 * n + 1):
        raise Miss("field phases is %d, not a whole number of outputs times %d phases" % (ph, 2 * n + 1))


def g4_checks():
    return [eq("cell", subject_cell), eq("corner", subject_corner), g4_limits, g4_pairs,
            count_gt("phases", 0), count_eq("phases_failed", 0),
            num_ge("min_high_v", "high_min_v"), num_le("max_low_v", "low_max_v"),
            num_le("max_losing_v", "losing_max_v"), eq("first_failure", "none"), no_key("error")]


def g5_rule(f, ctx):
    spec, cn = ctx["spec"], ctx["subject"]
    eq("cell", cn)(f, ctx)
    corner = get(f, "corner")
    if corner not in spec["corners"]:
        raise Miss("field corner %s is not in the specification" % corner)
    if cn.startswith("dpl_tap_"):
        spec_num("limit_ohm", ("functional", "tap_max_ohm"))(f, ctx)
        for k in ("r_vpwr_vpb_ohm", "r_vgnd_vnb_ohm"):
            if not abs(num(f, k)) < num(f, "limit_ohm"):
                raise Miss("field %s is %s, not below limit_ohm %s" % (k, f[k], f["limit_ohm"]))
    elif cn.startswith("dpl_fill_"):
        spec_num("limit_a", ("functional", "fill_max_leak_a"))(f, ctx)
        spec_num("vdd", ("corners", corner, "vdd"))(f, ctx)
        if not abs(num(f, "leak_a")) < num(f, "limit_a"):
            raise Miss("field leak_a is %s, not below limit_a %s" % (f["leak_a"], f["limit_a"]))
    else:
        raise Miss("subject %s is neither a tap nor a fill cell" % cn)


def g6_files(f, ctx):
    n = cnt(f, "files")
    for i in range(1, n + 1):
        v = get(f, "file_%d" % i)
        if not v.endswith(": read"):
            raise Miss("field file_%d is %r, not read" % (i, v[-60:]))
    if "file_%d" % (n + 1) in f:
        raise Miss("field file_%d beyond files %d" % (n + 1, n))


def g6_cells(f, ctx):
    for i in range(1, cnt(f, "files") + 1):
        if cnt(f, "file_%d_cells" % i) <= 0:
            raise Miss("field file_%d_cells is %s, OpenSTA found no cell" % (i, f["file_%d_cells" % i]))


def g6_checks():
    return [count_gt("files", 0), count_eq("failed", 0), count_eq_field("read", "files"), g6_files,
            g6_cells, no_key("error")]


def g7_checks():
    return [eq("cell", subject_cell), eq("reason", "byte-equal"), eq("byte_equal", "yes"),
            eq("committed_macro", subject_cell), eq("regenerated_macro", subject_cell),
            same("committed_size", "expected_size"), same("regenerated_size", "expected_size"),
            count_gt("committed_bytes", 0),
            count_gt("regenerated_bytes", 0), count_eq_field("committed_bytes", "regenerated_bytes")]


def g8_subject(f, ctx):
    for k in ("committed", "regenerated"):
        b = os.path.basename(get(f, k))
        if b != ctx["subject"] + ".lib":
            raise Miss("field %s names %s, not %s.lib" % (k, b, ctx["subject"]))


def g8_worst(f, ctx):
    # worst_ratio: the largest difference over its allowance; <= 1 in a pass
    if not num(f, "worst_ratio") <= 1.0:
        raise Miss("field worst_ratio is %s, above 1 (a difference beyond its allowance)" % f["worst_ratio"])


def g8_checks():
    return [g8_subject, count_gt("compared", 0), count_eq("failed", 0),
            count_eq("missing_in_regenerated", 0), count_eq("missing_in_committed", 0),
            spec_num("tol_rel", ("liberty", "regen_tol_rel")),
            spec_num("tol_abs_ns", ("liberty", "regen_tol_abs_ns")), g8_worst,
            count_gt("cells_committed", 0), count_eq_field("cells_committed", "cells_regenerated"),
            eq("first_failure", "none"), no_key("error")]


def g9_rule(f, ctx):
    v = os.path.basename(get(f, "verilog"))
    if v != ctx["subject"] + ".v":
        raise Miss("field verilog names %s, not %s.v" % (v, ctx["subject"]))
    n = cnt(f, "compared")
    if not physical(ctx) and n <= 0:
        raise Miss("field compared is %d for logic cell %s, must be > 0" % (n, ctx["subject"]))
    if n > 0:
        num_le("worst_diff_ns", "tol_ns")(f, ctx)
        eq("first_failure", "none")(f, ctx)


def g9_checks():
    return [eq("cell", subject_cell), eq("liberty_cell", subject_cell),
            eq("liberty_pg_pins", "VGND VNB VPB VPWR"), num_gt0("liberty_area"),
            count_eq("failed", 0), g9_rule, no_key("error")]


def num_gt0(key):
    def check(f, ctx):
        if not num(f, key) > 0:
            raise Miss("field %s is %s, must be > 0" % (key, f[key]))
    return check


def g10_rule(f, ctx, pre=""):
    """The arc's figure within the specification's tolerance of its table
    entry (PRE "thru_": the evaluate-through arc's fields)."""
    spec = ctx["spec"]["liberty"]
    table, meas = num(f, pre + "table_ns"), num(f, pre + "resim_ns")
    if table <= 0 or meas <= 0:
        raise Miss("fields %stable_ns %s and %sresim_ns %s must be > 0"
                   % (pre, f[pre + "table_ns"], pre, f[pre + "resim_ns"]))
    allowed = max(spec["resim_tol_rel"] * abs(table), spec["resim_tol_abs_ns"])
    a = num(f, pre + "allowed_ns")
    if abs(a - allowed) > 1e-6:
        raise Miss("field %sallowed_ns is %s, the specification's allowance for %stable_ns %s is %.6f"
                   % (pre, f[pre + "allowed_ns"], pre, f[pre + "table_ns"], allowed))
    d = num(f, pre + "diff_ns")
    if abs(d - abs(meas - table)) > 2e-6:
        raise Miss("field %sdiff_ns is %s, |%sresim_ns - %stable_ns| is %.6f"
                   % (pre, f[pre + "diff_ns"], pre, pre, abs(meas - table)))
    if not d <= a:
        raise Miss("field %sdiff_ns is %s, above %sallowed_ns %s" % (pre, f[pre + "diff_ns"], pre, f[pre + "allowed_ns"]))


def g10_evals(f, ctx, pre=""):
    """The stream's measured evaluations: as many PREeval_ lines as the
    count, each a number, and PREresim_ns the largest of them (the table
    holds the worst over vectors)."""
    n = cnt(f, pre + "evaluations")
    vals = []
    for k, v in ctx["lines"]:
        if k.startswith(pre + "eval_"):
            parts = v.split()
            try:
                vals.append(float(parts[-1]))
            except (ValueError, IndexError):
                raise Miss("line %s: %r has no measured delay" % (k, v[:60]))
    if n <= 0 or len(vals) != n:
        raise Miss("field %sevaluations is %d, with %d %seval_ lines (must be equal, > 0)" % (pre, n, len(vals), pre))
    if abs(max(vals) - num(f, pre + "resim_ns")) > 1e-6:
        raise Miss("field %sresim_ns is %s, the largest evaluation is %.6f" % (pre, f[pre + "resim_ns"], max(vals)))


def g10_through(f, ctx):
    """The evaluate-through arc (the specification, section 6): a
    combinational positive_unate cell_rise, CLK at the section 7 input
    slew, its rail starting after CLK's rise; its evaluations and figure
    judged as the CLK arc's."""
    arc = get(f, "thru_arc").split()
    if len(arc) != 4 or arc[1:] != ["combinational", "positive_unate", "cell_rise"] or "->" not in arc[0]:
        raise Miss("field thru_arc is %r, not '<rail>-><rail> combinational positive_unate cell_rise'" % f["thru_arc"])
    spec_num("thru_clk_transition_ns", ("functional", "input_slew_ns"))(f, ctx)
    if not num(f, "thru_late_start_ns") > 0:
        raise Miss("field thru_late_start_ns is %s, must be > 0 (the rail after CLK's rise)" % f["thru_late_start_ns"])
    g10_evals(f, ctx, "thru_")
    g10_rule(f, ctx, "thru_")


def g10_checks():
    return [eq("cell", subject_cell), eq("corner", subject_corner), count_gt("vectors", 0),
            spec_num("input_lead_ns", ("functional", "input_lead_ns")),
            count_ge("warmup_periods", 2), g10_evals, g10_rule, g10_through, no_key("error")]


def count_ge(key, floor):
    """An integer field at least FLOOR (the specification, section 6: at
    least two full periods before the measured evaluation)."""
    def check(f, ctx):
        if cnt(f, key) < floor:
            raise Miss("field %s is %d, must be >= %d" % (key, cnt(f, key), floor))
    return check


def g11_least(f, ctx):
    # the least XOR area found: a pass has none empty, so it is > 0
    if not num(f, "min_xor_area_um2") > 0:
        raise Miss("field min_xor_area_um2 is %s, must be > 0" % f["min_xor_area_um2"])
    if cnt(f, "exact_xors") > cnt(f, "comparisons"):
        raise Miss("field exact_xors %s exceeds field comparisons %s" % (f["exact_xors"], f["comparisons"]))


def g11_checks():
    return [eq("cell", subject_cell), count_eq("empty_xors", 0), count_gt("comparisons", 0),
            count_gt("kit_cells", 0), g11_least, eq("reason", "ok")]


def g13_rule(f, ctx):
    finds = [k for k, _ in ctx["lines"] if k.split(" ")[0] in ("error", "info")]
    if cnt(f, "findings") != len(finds):
        raise Miss("field findings is %s, the report lists %d" % (f["findings"], len(finds)))
    errs = [k for k in finds if k.startswith("error ")]
    if cnt(f, "errors") != len(errs):
        raise Miss("field errors is %s, the report lists %d error findings" % (f["errors"], len(errs)))
    ran = get(f, "rules_run").split()
    for r in LINT_RULES:
        if r not in ran:
            raise Miss("field rules_run lacks rule %s" % r)


def g13_checks():
    return [eq("cell", subject_cell), count_eq("errors", 0), g13_rule,
            spec_num("charge_share_max", ("lint", "charge_share_max")), eq("reason", "ok")]


def pins_rule(f, ctx):
    for k in ("size", "site"):
        v = get(f, k)
        if "(expected " not in v or not v.endswith(")"):
            raise Miss("field %s is %r, not '<value> (expected <value>)'" % (k, v))
        have, want = v[:-1].split(" (expected ", 1)
        if have.strip() != want.strip():
            raise Miss("field %s: %s, expected %s" % (k, have.strip(), want.strip()))
    w, h = [x.strip() for x in f["size"].split("(expected")[0].split(" x ")]
    b = get(f, "boundary").split()
    if b[:4] != ["0.000", "0.000", w, h]:
        raise Miss("field boundary %s is not 0.000 0.000 %s %s" % (" ".join(b[:4]), w, h))
    pins = {k[4:]: v for k, v in ctx["lines"] if k.startswith("pin ")}
    for p in get(f, "pins_expected").split():
        if p not in pins:
            raise Miss("no line 'pin %s' for expected pin %s" % (p, p))
        if not pins[p].startswith("pass"):
            raise Miss("line 'pin %s' is %r" % (p, pins[p][:60]))
    # the LEF conventions of the specification, section 4: CLASS by the
    # cell (spec.json lef), SYMMETRY (as a set), and each pin's DIRECTION,
    # USE and SHAPE (`lef_pin P: <d> <u> <s> (expected <d> <u> <s>)`; `any`:
    # a tied port written as its partner's pin, whose SHAPE is the partner's)
    lef, cell = ctx["spec"]["lef"], subject_cell(ctx)
    want_class = lef["tap_class"] if cell.startswith("dpl_tap_") else \
        lef["fill_class"] if cell.startswith("dpl_fill_") else lef["logic_class"]
    have, want = expected_pair(f, "class")
    if have != want or want != want_class:
        raise Miss("field class: %s, expected %s (the specification: %s)" % (have, want, want_class))
    have, want = expected_pair(f, "symmetry")
    if sorted(have.split()) != sorted(set(have.split())) or set(have.split()) != set(want.split()) \
            or set(want.split()) != set(lef["symmetry"].split()):
        raise Miss("field symmetry: %s, expected %s (the specification: %s)" % (have, want, lef["symmetry"]))
    supply = {"VPWR": ("INOUT", "POWER", ("ABUTMENT",)), "VGND": ("INOUT", "GROUND", ("ABUTMENT",)),
              "VPB": ("INOUT", "POWER", ("none", "any")), "VNB": ("INOUT", "GROUND", ("none", "any"))}
    # the port order (as in sky130_fd_sc_hd): inputs, CLK, VGND VNB VPB VPWR,
    # outputs: a pin after VPWR is an output, one before VGND an input
    order = get(f, "pins_expected").split()
    if "VGND" not in order or "VPWR" not in order:
        raise Miss("field pins_expected %r lacks VGND or VPWR" % f["pins_expected"])
    for p in order:
        have, want = expected_pair(f, "lef_pin " + p)
        h, w = have.split(), want.split()
        if len(h) != 3 or len(w) != 3:
            raise Miss("field lef_pin %s is %r, not '<d> <u> <s> (expected <d> <u> <s>)'" % (p, f["lef_pin " + p]))
        if any(b != "any" and a != b for a, b in zip(h, w)):
            raise Miss("field lef_pin %s: %s, expected %s" % (p, have, want))
        if p in supply:
            ok = (w[0], w[1]) == supply[p][:2] and w[2] in supply[p][2]
        elif p == "CLK":
            ok = w == ["INPUT", "CLOCK", "none"]
        else:
            d = "OUTPUT" if order.index(p) > order.index("VPWR") else \
                "INPUT" if order.index(p) < order.index("VGND") else "?"
            ok = w == [d, "SIGNAL", "none"]
        if not ok:
            raise Miss("field lef_pin %s expects %s, not the specification's (section 4)" % (p, want))


def expected_pair(f, key):
    """(have, want) of a field `<have> (expected <want>)`."""
    v = get(f, key)
    if " (expected " not in v or not v.endswith(")"):
        raise Miss("field %s is %r, not '<value> (expected <value>)'" % (key, v))
    have, want = v[:-1].split(" (expected ", 1)
    return have.strip(), want.strip()


def pins_checks():
    return [eq("cell", subject_cell), eq("macro", subject_cell), eq("pin_set", "same"),
            eq("failing_pins", "none"), pins_rule, eq("reason", "ok")]


def balance_figures(f, ctx):
    """The figures of a balance report, re-computed from its per-cycle lines;
    returns (ned, nsd)."""
    spec = ctx["spec"]["balance"]
    eq("cell", subject_cell)(f, ctx)
    eq("corner", spec["corner"])(f, ctx)
    eq("supplies", " ".join(spec["supplies"]))(f, ctx)
    spec_num("ned_max", ("balance", "ned_max"))(f, ctx)
    spec_num("nsd_max", ("balance", "nsd_max"))(f, ctx)
    cyc = [(k[len("e_fj_"):], v) for k, v in ctx["lines"] if k.startswith("e_fj_")]
    es = []
    for lab, v in cyc:
        try:
            es.append((lab, float(v)))
        except ValueError:
            raise Miss("field e_fj_%s is not a number: %r" % (lab, v))
    n = cnt(f, "cycles")
    if n <= 0 or n != len(es):
        raise Miss("field cycles is %d, the report lists %d cycle energies (must be equal, > 0)" % (n, len(es)))
    emin = min(es, key=lambda e: e[1])
    emax = max(es, key=lambda e: e[1])
    for key, lab_key, want in (("emin_fj", "vec_emin", emin), ("emax_fj", "vec_emax", emax)):
        if not close(num(f, key), want[1], 1e-6, 1e-4):
            raise Miss("field %s is %s, the cycles give %.4f" % (key, f[key], want[1]))
        labs = [lab for lab, e in es if close(e, want[1], 1e-9, 1e-9)]
        if get(f, lab_key) not in labs:
            raise Miss("field %s is %s, the cycles give %s" % (lab_key, f[lab_key], " ".join(labs)))
    vals = [e for _, e in es]
    mean = sum(vals) / len(vals)
    sd = math.sqrt(sum((e - mean) ** 2 for e in vals) / len(vals))
    ned, nsd = (emax[1] - emin[1]) / emax[1], sd / mean
    # the per-cycle energies carry 4 decimals of fJ
    tol = 2e-4 / max(mean, 1e-9) * 4 + 2e-6
    if not abs(num(f, "ned") - ned) <= tol:
        raise Miss("field ned is %s, the cycles give %.6f" % (f["ned"], ned))
    if not abs(num(f, "nsd") - nsd) <= tol:
        raise Miss("field nsd is %s, the cycles give %.6f" % (f["nsd"], nsd))
    return num(f, "ned"), num(f, "nsd")


def balance_pass(f, ctx):
    ned, nsd = balance_figures(f, ctx)
    eq("target", "met")(f, ctx)
    num_le("ned", "ned_max")(f, ctx)
    num_le("nsd", "nsd_max")(f, ctx)


def balance_miss(f, ctx):
    """A fail that is a miss of the target (figures whole, target unmet)."""
    no_key("error")(f, ctx)
    ned, nsd = balance_figures(f, ctx)
    eq("target", "unmet")(f, ctx)
    if ned <= num(f, "ned_max") and nsd <= num(f, "nsd_max"):
        raise Miss("fields ned %s and nsd %s are within ned_max and nsd_max, but target is unmet"
                   % (f["ned"], f["nsd"]))


# G12: the block report and every sub-report it names
def route_checks():
    return [eq("block", lambda c: c["subject"]), count_eq("drc_markers", 0),
            count_eq("drt_report_violations", 0), count_eq("unrouted_nets", 0), eq("reason", "ok"),
            eq("end", "route")]


def timing_rule(corner):
    def check(f, ctx):
        spec = ctx["spec"]
        eq("corner", corner)(f, ctx)
        rc = spec["corners"][corner]["rc"]
        eq("rc", rc)(f, ctx)
        if os.path.basename(get(f, "rcx_rules")) != spec["rc_rules"][rc]:
            raise Miss("field rcx_rules names %s, the specification's is %s"
                       % (os.path.basename(f["rcx_rules"]), spec["rc_rules"][rc]))
        for k in ("setup_wns_ns", "hold_wns_ns"):
            v = num(f, k)
            if not math.isfinite(v) or v < 0:
                raise Miss("field %s is %s, must be finite and >= 0" % (k, f[k]))
        for k in ("setup_tns_ns", "hold_tns_ns"):
            if num(f, k) != 0:
                raise Miss("field %s is %s, must be 0" % (k, f[k]))
        count_gt("endpoints", 0)(f, ctx)
        for k in ("setup_violations", "hold_violations", "unconstrained_endpoints",
                  "max_slew_violations", "max_fanout_violations", "max_capacitance_violations"):
            count_eq(k, 0)(f, ctx)
        eq("reason", "ok")(f, ctx)
        eq("end", "timing")(f, ctx)
    return check


def sim_rule(corner):
    """<block>.sim.<corner>.rpt (flow/common/blocksim.py, the specification,
    section 10.2): every phase matched the Verilog model, every figure is
    re-judged from its lines; the latest arrival is the greatest of the
    per-vector lines and lies within block.sta_vs_sim_tol (a fraction of
    OpenSTA's arrival) of OpenSTA's, on either side."""
    def check(f, ctx):
        spec = ctx["spec"]
        eq("corner", corner)(f, ctx)
        eq("block", ctx["subject"])(f, ctx)
        fn, vdd = spec["functional"], spec["corners"][corner]["vdd"]
        T = fn["period_ns"][corner]
        for key, want in (("period_ns", T), ("window_ns", fn["window_pct_of_phase"] / 100.0 * T / 2.0),
                          ("high_min_v", fn["high_min_frac_vdd"] * vdd), ("low_max_v", fn["low_max_frac_vdd"] * vdd),
                          ("losing_max_v", fn["losing_rail_max_frac_vdd"] * vdd),
                          ("input_slew_ns", fn["input_slew_ns"]), ("input_lead_ns", fn["input_lead_ns"]),
                          ("input_delay_ns", spec["sdc"]["input_delay_ns"]),
                          ("output_load_pf", spec["sdc"]["output_load_pf"]),
                          ("sta_vs_sim_tol", spec["block"]["sta_vs_sim_tol"]),
                          ("derate_early", spec["derate"]["early"]), ("derate_late", spec["derate"]["late"]),
                          ("steady_tol_rel", spec["liberty"]["regen_tol_rel"]),
                          ("steady_tol_abs_ns", spec["liberty"]["regen_tol_abs_ns"]),
                          ("sta_input_delay_sdc_ns", spec["sdc"]["input_delay_ns"]),
                          ("sta_input_delay_lead_ns", -fn["input_lead_ns"])):
            if not close(num(f, key), want):
                raise Miss("field %s is %s, the specification's value is %.6g" % (key, f[key], want))
        if os.path.basename(get(f, "liberty")) != "axle__%s.lib" % corner:
            raise Miss("field liberty names %s, not axle__%s.lib" % (os.path.basename(f["liberty"]), corner))
        eq("cases", "lead sdc")(f, ctx)
        cases = f["cases"].split()
        ins, outs = get(f, "inputs").split(), get(f, "outputs").split()
        nv = cnt(f, "vectors")
        want_v = min(2 ** len(ins), spec["block"]["sim_vectors"])
        if nv != want_v or len(get(f, "vector_order").split()) != nv or not ins or not outs:
            raise Miss("field vectors is %d with %d in vector_order, for %d inputs must be %d"
                       % (nv, len(f["vector_order"].split()), len(ins), want_v))
        warm = cnt(f, "warmup_periods")
        if warm < 2:
            raise Miss("field warmup_periods is %d, must be >= 2" % warm)
        per = cnt(f, "periods")
        if per != len(cases) * nv * (warm + 1):
            raise Miss("field periods is %d, must be %d" % (per, len(cases) * nv * (warm + 1)))
        if cnt(f, "phases") != (2 * per + 1) * len(outs):
            raise Miss("field phases is %s, must be %d" % (f["phases"], (2 * per + 1) * len(outs)))
        count_eq("phases_failed", 0)(f, ctx)
        eq("first_failure", "none")(f, ctx)
        num_ge("min_high_v", "high_min_v")(f, ctx)
        num_le("max_low_v", "low_max_v")(f, ctx)
        num_le("max_losing_v", "losing_max_v")(f, ctx)
        # the per-vector arrivals: rail, measured period, one period earlier
        arr = {}
        n = 0
        for k, v in ctx["lines"]:
            if not k.startswith("arrival_"):
                continue
            n += 1
            w = v.split()
            try:
                rail, a, prev = w[0], float(w[1]), float(w[2])
            except (ValueError, IndexError):
                raise Miss("line %s: %r is not '<rail> <ns> <ns one period earlier>'" % (k, v[:60]))
            if len(w) != 3:
                raise Miss("line %s: %r is not '<rail> <ns> <ns one period earlier>'" % (k, v[:60]))
            allow = max(spec["liberty"]["regen_tol_rel"] * abs(a), spec["liberty"]["regen_tol_abs_ns"])
            if abs(a - prev) > allow + 1e-9:
                raise Miss("line %s: %s ns, one period earlier %s ns: not in the steady state" % (k, w[1], w[2]))
            case = k.split("_")[1]
            arr.setdefault((case, rail), []).append(a)
        if n != len(cases) * nv * len(outs) or cnt(f, "arrivals") != n:
            raise Miss("field arrivals is %s with %d arrival lines, must be %d"
                       % (f["arrivals"], n, len(cases) * nv * len(outs)))
        count_eq("steady_failed", 0)(f, ctx)
        ncmp = 0
        for case in cases:
            for o in outs:
                for r in (o + "_T", o + "_F"):
                    ncmp += 1
                    key = "%s_%s" % (case, r)
                    got = arr.get((case, r), [])
                    if not got:
                        raise Miss("no arrival line of case %s raises %s" % (case, r))
                    sim, sta = num(f, "sim_%s_ns" % key), num(f, "sta_%s_ns" % key)
                    if abs(sim - max(got)) > 1e-6:
                        raise Miss("field sim_%s_ns is %s, the greatest of its arrival lines is %.6f"
                                   % (key, f["sim_%s_ns" % key], max(got)))
                    count_eq("sim_%s_count" % key, len(got))(f, ctx)
                    if not sta > 0:
                        raise Miss("field sta_%s_ns is %s, must be > 0" % (key, f["sta_%s_ns" % key]))
                    allowed = spec["block"]["sta_vs_sim_tol"] * sta
                    if abs(num(f, "allowed_%s_ns" % key) - allowed) > 2e-6:
                        raise Miss("field allowed_%s_ns is %s, sta_vs_sim_tol times sta_%s_ns is %.6f"
                                   % (key, f["allowed_%s_ns" % key], key, allowed))
                    if abs(num(f, "diff_%s_ns" % key) - (sim - sta)) > 2e-6:
                        raise Miss("field diff_%s_ns is %s, sim - sta is %.6f" % (key, f["diff_%s_ns" % key], sim - sta))
                    if not abs(sim - sta) <= allowed:
                        raise Miss("fields sim_%s_ns %s and sta_%s_ns %s differ by more than allowed %.6f"
                                   % (key, f["sim_%s_ns" % key], key, f["sta_%s_ns" % key], allowed))
        count_eq("comparisons", ncmp)(f, ctx)
        count_eq("comparisons_failed", 0)(f, ctx)
        no_key("error")(f, ctx)
        no_key("sta_error")(f, ctx)
        eq("reason", "ok")(f, ctx)
        eq("end", "blocksim")(f, ctx)
    return check


def g12_rule(f, ctx):
    block = ctx["subject"]
    d = os.path.dirname(ctx["path"])
    eq("reason", "ok")(f, ctx)
    eq("end", "block")(f, ctx)
    kinds = {"route": route_checks(), "drc_magic": g1_checks(), "drc_klayout": g2_checks(),
             "lvs": g3_checks()}
    for c in ctx["spec"]["ci_corners"]:
        kinds["timing." + c] = [timing_rule(c)]
        kinds["sim." + c] = [sim_rule(c)]
    named = {k: v for k, v in ctx["lines"] if k.endswith(".rpt")}
    for kind, checks in kinds.items():
        name = "%s.%s.rpt" % (block, kind)
        if name not in named:
            raise Miss("field %s missing (the block report names no %s report)" % (name, kind))
        if named[name] != "pass":
            raise Miss("field %s is %s" % (name, named[name]))
        sub = os.path.join(d, name)
        v, sf, lines, why = read_report(sub)
        if v is None:
            raise Miss("%s: %s" % (name, why))
        if ctx["since"] is not None and os.path.getmtime(sub) < ctx["since"]:
            raise Miss("%s: stale report (older than the start of the run)" % name)
        if v != "pass":
            raise Miss("%s: verdict %s" % (name, v))
        sctx = dict(ctx, lines=lines, path=sub)
        for chk in checks:
            try:
                chk(sf, sctx)
            except Miss as e:
                raise Miss("%s: %s" % (name, e))
    extra = [k for k in named if k[len(block) + 1:-4] not in kinds]
    if extra:
        raise Miss("field %s: a report the rule does not know" % extra[0])


def yosys_rule(f, ctx):
    n = cnt(f, "files")
    if n <= 0 or cnt(f, "files_read") != n:
        raise Miss("field files_read is %s of files %s (must be equal, > 0)" % (f.get("files_read"), n))
    for i in range(1, n + 1):
        v = get(f, "file_%d" % i)
        if not v.endswith(": present"):
            raise Miss("field file_%d is %r, not present" % (i, v[-60:]))
    tags = [k[len("run_"):-len("_source")] for k, _ in ctx["lines"]
            if k.startswith("run_") and k.endswith("_source")]
    runs = cnt(f, "runs")
    if runs <= 0 or runs != len(tags) or cnt(f, "runs_ok") != runs:
        raise Miss("fields runs %s and runs_ok %s for %d runs listed (must be equal, > 0)"
                   % (f.get("runs"), f.get("runs_ok"), len(tags)))
    for t in tags:
        eq("run_" + t, "ok")(f, ctx)
        c = get(f, "run_%s_cells" % t).split()
        if len(c) != 3 or c[1] != "of" or c[0] != c[2] or not c[0].isdigit() or int(c[0]) <= 0:
            raise Miss("field run_%s_cells is %r, not 'N of N' with N > 0" % (t, f["run_%s_cells" % t]))
        for k in ("missing", "extra", "ports"):
            eq("run_%s_%s" % (t, k), "none")(f, ctx)
    count_eq("errors", 0)(f, ctx)
    count_eq("warnings", 0)(f, ctx)
    eq("first_error", "none")(f, ctx)


# compare: the comparison with the kit (the specification, section 16;
# scripts/compare.py). A pass is a bench that ran with the specification's
# conditions, every figure measured and re-computed here from its lines, and
# the kit cell within its Liberty; the delay target is a field (a miss goes
# on the unmet list, it does not fail the report).
def compare_lines(ctx, prefix):
    vals = []
    for k, v in ctx["lines"]:
        if k.startswith(prefix):
            try:
                vals.append(float(v.split()[-1]))
            except (ValueError, IndexError):
                raise Miss("line %s: %r has no figure" % (k, v[:60]))
    return vals


def compare_rule(f, ctx):
    spec = ctx["spec"]
    sp = spec["speed"]
    cn = ctx["subject"]
    eq("cell", cn)(f, ctx)
    name, _, drive = cn.rpartition("_")
    if name not in sp["kit_cells"] or name not in sp["delay_ratio_max"] or not drive.isdigit():
        raise Miss("subject %s: the specification's speed block names no kit cell or target for it" % cn)
    eq("kit_cell", "%s_%s" % (sp["kit_cells"][name], drive))(f, ctx)
    eq("corner", sp["corner"])(f, ctx)
    spec_num("slew_ns", ("speed", "slew_ns"))(f, ctx)
    spec_num("delay_ratio_max", ("speed", "delay_ratio_max", name))(f, ctx)
    loads = spec["liberty"]["index_2_load_pf_drive1"]
    spec_num("load_pf", lambda c: loads[len(loads) // 2] * int(drive))(f, ctx)
    spec_num("period_ns", ("functional", "period_ns", sp["corner"]))(f, ctx)
    spec_num("input_lead_ns", ("functional", "input_lead_ns"))(f, ctx)
    count_ge("warmup_periods", 2)(f, ctx)
    nv = cnt(f, "vectors")
    count_eq("axle_cycles", nv * nv)(f, ctx)
    for prefix, count, fig, pick in (("axle_eval_", "axle_evaluations", "axle_delay_ns", max),
                                     ("kit_change_", "kit_changes", "kit_delay_ns", max),
                                     ("axle_e_fj_", "axle_cycles", "axle_energy_fj", None),
                                     ("kit_e_fj_", "kit_transitions", "kit_energy_fj", None)):
        vals = compare_lines(ctx, prefix)
        n = cnt(f, count)
        if n <= 0 or n != len(vals):
            raise Miss("field %s is %d, with %d %s lines (must be equal, > 0)" % (count, n, len(vals), prefix))
        want = pick(vals) if pick else sum(vals) / len(vals)
        # lines and figure carry 6 decimals (ns) or 4 (fJ): a mean of
        # rounded lines lies within 1e-4 of the rounded mean
        if not close(num(f, fig), want, 1e-6, 2e-4 if pick is None else 1e-6):
            raise Miss("field %s is %s, its lines give %.6f" % (fig, f[fig], want))
    for a, b, r in (("axle_delay_ns", "kit_delay_ns", "delay_ratio"), ("axle_energy_fj", "kit_energy_fj", "energy_ratio"),
                    ("axle_area_um2", "kit_area_um2", "area_ratio")):
        if not num(f, b) > 0 or not num(f, a) > 0:
            raise Miss("fields %s %s and %s %s must be > 0" % (a, f[a], b, f[b]))
        if not close(num(f, r), num(f, a) / num(f, b), 1e-3, 1e-4):
            raise Miss("field %s is %s, %s / %s is %.4f" % (r, f[r], a, b, num(f, a) / num(f, b)))
    want = "met" if num(f, "delay_ratio") <= num(f, "delay_ratio_max") else "missed"
    eq("delay_target", want)(f, ctx)
    # the kit cell against its own Liberty, with the bench's tolerance
    try:
        from compare import KIT_LIB_TOL_REL
    except ImportError as e:
        raise Miss("the bench's tolerance (scripts/compare.py KIT_LIB_TOL_REL) unreadable: %s" % e)
    spec_num("kit_lib_tol_rel", lambda c: KIT_LIB_TOL_REL)(f, ctx)
    eq("kit_lib_check", "pass")(f, ctx)
    lib = num(f, "kit_lib_ns")
    if not lib > 0 or not close(num(f, "kit_lib_diff_rel"), abs(num(f, "kit_delay_ns") - lib) / lib, 1e-3, 1e-4):
        raise Miss("field kit_lib_diff_rel is %s, |kit_delay_ns - kit_lib_ns| / kit_lib_ns is %.4f"
                   % (f["kit_lib_diff_rel"], abs(num(f, "kit_delay_ns") - lib) / max(lib, 1e-12)))
    num_le("kit_lib_diff_rel", "kit_lib_tol_rel")(f, ctx)
    no_key("error")(f, ctx)


# gate folder -> the checks a `verdict: pass` must meet. The rows of G3, G6,
# G7, G8, G9, G10 and yosys follow the fields their writers give today.
GATES = {
    "G1": g1_checks(),
    "G2": g2_checks(),
    "G3": g3_checks(),
    "G4": g4_checks(),
    "G5": [g5_rule, no_key("error")],
    "G6": g6_checks(),
    "G7": g7_checks(),
    "G8": g8_checks(),
    "G9": g9_checks(),
    "G10": g10_checks(),
    "G11": g11_checks(),
    "G12": [g12_rule],
    "G13": g13_checks(),
    "pins": pins_checks(),
    "balance": [balance_pass],
    "yosys": [eq("subject", lambda c: c["subject"]), yosys_rule, no_key("error")],
    "compare": [compare_rule],
}


def judge(path, gate, subject, spec, since, unmet):
    """(state, failed) for one report."""
    if gate not in GATES:
        return "FAIL (no rule for gate folder %r)" % gate, True
    verdict, f, lines, why = read_report(path)
    if verdict is None:
        return "FAIL (%s)" % why, True
    if since is not None and os.path.getmtime(path) < since:
        return "FAIL (stale report: older than the start of the run)", True
    ctx = {"gate": gate, "subject": subject, "spec": spec, "lines": lines, "path": path,
           "since": since}
    if verdict == "pass":
        for chk in GATES[gate]:
            try:
                chk(f, ctx)
            except Miss as e:
                return "FAIL (verdict pass, but %s)" % e, True
        return "pass", False
    if gate == "balance":
        if ("balance-" + subject) not in unmet:
            return "FAIL (not listed on docs/unmet.tsv)", True
        try:
            balance_miss(f, ctx)
        except Miss as e:
            return "FAIL (balance miss not proved: %s)" % e, True
        return "miss (listed on docs/unmet.tsv as balance-%s)" % subject, False
    reason = f.get("reason") or f.get("error") or f.get("first_failure") or ""
    return "FAIL" + (" (%s)" % reason[:100] if reason else ""), True


def main(argv):
    args = argv[1:]
    since_file = None
    if len(args) >= 2 and args[0] == "--since":
        since_file, args = args[1], args[2:]
    if since_file is None or len(args) < 2:
        print("summary: usage: summary.py --since STAMPFILE REPORTS_DIR REPORT...", file=sys.stderr)
        return 2
    reports_dir = os.path.abspath(args[0])
    try:
        with open(SPEC_PATH) as fh:
            spec = json.load(fh)
    except (OSError, ValueError) as e:
        print("summary: specification %s unreadable: %s" % (SPEC_PATH, e), file=sys.stderr)
        return 2
    unmet = unmet_ids(os.environ.get("AXLE_UNMET") or os.path.join(ROOT, "docs", "unmet.tsv"))
    rows, bad = [], 0
    if not os.path.isfile(since_file):
        rows.append("%-8s %-48s %s" % ("stamp", os.path.basename(since_file),
                                       "FAIL (missing stamp %s: the start of the run is unknown)" % since_file))
        bad += 1
        since = float("inf")
    else:
        since = os.path.getmtime(since_file)
    for p in args[1:]:
        gate, subject = gate_of(reports_dir, os.path.abspath(p))
        state, failed = judge(os.path.abspath(p), gate, subject, spec, since, unmet)
        bad += failed
        rows.append("%-8s %-48s %s" % (gate or "?", subject, state))
    text = "\n".join(["gate     subject                                          verdict"] + rows)
    text += "\n%d reports, %d failed\n" % (len(args) - 1, bad)
    os.makedirs(reports_dir, exist_ok=True)
    with open(os.path.join(reports_dir, "summary.txt"), "w") as fh:
        fh.write(text)
    print(text, end="")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
