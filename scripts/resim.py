#!/usr/bin/env python3
"""Gate G10: re-simulate one arc per cell with an independent bench.

The specification, section 6: one arc per cell, re-simulated by an
independent bench, lies within resim_tol_rel or resim_tol_abs_ns (whichever
is larger) of its table entry; the bench drives the cell with the clocked
vector stream of section 7 at the arc's transition and load, and every
figure is taken in the clocked steady state (at least two full clock
periods before the measured evaluation).

This bench is written apart from tcl/char.tcl and tcl/func.tcl: its own
stream (a closed walk through every ordered pair of input vectors, built
here), its own deck (one copy of the cell), ngspice in batch mode with
.meas lines, and its own Liberty reader.

Stream (the specification, section 7; times from docs/spec/spec.json):
period T = functional.period_ns of the corner, 50 % duty: CLK's 50 %
points at k*T + T/2 (rise) and (k+1)*T (fall) in period k, each edge a
linear ramp centred on its 50 % point, of the arc's CLK transition over the
slew fraction (slew_upper_pct - slew_lower_pct). In period k the high rail
of each input of the period's vector rises with its 50 % point
input_lead_ns before CLK's rising 50 % point and falls with its 50 % point
at CLK's falling one (return-to-zero, ramps of input_slew_ns over the slew
fraction); the other rail stays low. Each output rail is loaded by the
arc's load. The vectors: WARMUP periods (the last two of the walk), then the
walk, so that every ordered pair of vectors appears once from period WARMUP
on.

Arcs, each at the table point index_1[ARC_I], index_2[ARC_J] (unequal
indices, so that a table with its axes exchanged is caught), each with its
own stream bench (one ngspice run each):

- CLK -> <out>_T rising (timing_type rising_edge, cell_rise), CLK at the
  table's transition. Measured at every evaluation from period WARMUP on
  whose vector raises the rail: CLK's rising 50 % point to the rail's
  rising 50 % point, which must lie within that evaluate phase (before
  CLK's falling 50 % point).
- One evaluate-through arc (the specification, section 6: combinational,
  positive_unate, cell_rise of the output rail's timing group related to the
  input rail): the first of the cell's arcs, found here from the cell's
  truth table (through_arcs: input rail r, high under vector v, and output
  o whose value changes when r's input is flipped with the other inputs
  kept; the arc goes to the rail of o that v raises), in input order, T
  rail first. Its stream is the one above with CLK at the section 7 input
  slew (functional.input_slew_ns) and r arriving late in every period in
  which r is high: its ramp, of the table's transition, starts
  input_lead_ns after CLK's rising ramp has ended (CLK already high); it
  falls with CLK as the other rails do. Measured at every evaluation from
  period WARMUP on whose vector is one of the arc's: r's rising 50 % point
  to the output rail's rising 50 % point, which must lie after r starts to
  rise and before CLK's falling 50 % point.

The figure of each arc is the largest of its measured evaluations (the
table holds the worst over vectors); the verdict passes when both lie
within the tolerance of their table entries.

usage: resim.py --cell dpl_nand2_1 --netlist N.pex.spice --lib L.lib
                [--corner tt_025C_1v80] [--report R.rpt] [--rundir D]

--corner defaults to the corner named by the library group of L
(`library ("axle__<corner>")`); --report defaults to
$AXLE_BUILD/reports/G10/<cell>__<corner>.rpt (first line `verdict: pass`
or `verdict: fail`, then `key: value` lines); the report is deleted before
anything is checked; exit status 0 on pass, 1 on fail. ngspice runs in the
run folder with HOME set to it (nothing lands outside it).

Report fields: cell, corner, netlist, liberty, arc, clk_transition_ns,
load_pf, period_ns, input_lead_ns, input_slew_ns, warmup_periods, vectors
(the count of input vectors in the stream), stream (the vector of each
period), evaluations (the count measured), eval_<period>: <pair> <ns> for
each, table_ns, resim_ns (the largest eval), diff_ns, allowed_ns; then the
evaluate-through arc's: thru_arc, thru_input_transition_ns, thru_load_pf,
thru_clk_transition_ns, thru_late_start_ns (the start of r's ramp after
CLK's rising 50 % point), thru_vectors (the arc's vectors), thru_evaluations,
thru_eval_<period>: <pair> <ns>, thru_table_ns, thru_resim_ns, thru_diff_ns,
thru_allowed_ns; or error.
"""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from axle_report import write_report  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ARC_I = 3   # index_1 position: CLK transition
ARC_J = 1   # index_2 position: load
WARMUP = 2  # full clock periods before the first measured evaluation


def spec():
    path = os.environ.get("AXLE_SPEC") or os.path.join(ROOT, "docs", "spec", "spec.json")
    with open(path) as f:
        return json.load(f)


def build_dir(*parts):
    b = os.environ.get("AXLE_BUILD") or os.path.join(ROOT, "build")
    return os.path.join(os.path.abspath(b), *parts)


class Fail(Exception):
    pass


# --- Liberty (a small reader of its own) ------------------------------------

def liberty_table(path, cell, pin, timing_type, table, related=None):
    """Rows of TABLE in the timing group of PIN with TIMING_TYPE (and
    related_pin RELATED when given); two such groups fail."""
    if not os.path.isfile(path):
        raise Fail("missing Liberty file %s" % path)
    with open(path) as f:
        text = f.read()
    text = re.sub(r"/\*.*?\*/", lambda m: " " * len(m.group(0)), text, flags=re.S)
    text = text.replace("\\\n", " ")
    m = re.search(r'\bcell\s*\(\s*"?%s"?\s*\)\s*\{' % re.escape(cell), text)
    if not m:
        raise Fail("Liberty %s: no cell %s" % (path, cell))
    body = group_body(text, m.end() - 1, path)
    found = None
    for pm in re.finditer(r'\bpin\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)\s*\{', body):
        if pm.group(1) != pin:
            continue
        pbody = group_body(body, pm.end() - 1, path)
        for tm in re.finditer(r'\btiming\s*\(\s*\)\s*\{', pbody):
            tbody = group_body(pbody, tm.end() - 1, path)
            tt = re.search(r'\btiming_type\s*:\s*"?(\w+)"?\s*;', tbody)
            if not tt or tt.group(1) != timing_type:
                continue
            if related is not None:
                rp = re.search(r'\brelated_pin\s*:\s*"?(\w+)"?\s*;', tbody)
                if not rp or rp.group(1) != related:
                    continue
            gm = re.search(r'\b%s\s*\(\s*"?[\w]*"?\s*\)\s*\{' % table, tbody)
            if not gm:
                continue
            gbody = group_body(tbody, gm.end() - 1, path)
            if found is not None:
                raise Fail("Liberty %s: two %s groups with %s of %s pin %s%s"
                           % (path, timing_type, table, cell, pin, "" if related is None else " related to " + related))
            found = parse_table(gbody, path)
    if found is None:
        raise Fail("Liberty %s: no %s of %s pin %s (%s%s)" % (path, table, cell, pin, timing_type,
                                                          "" if related is None else " from " + related))
    return found


def group_body(text, brace, path):
    depth = 0
    for k in range(brace, len(text)):
        if text[k] == "{":
            depth += 1
        elif text[k] == "}":
            depth -= 1
            if depth == 0:
                return text[brace + 1:k]
    raise Fail("Liberty %s: group not closed" % path)


def numbers(s, path):
    out = []
    for x in s.split(","):
        x = x.strip()
        try:
            out.append(float(x))
        except ValueError:
            raise Fail("Liberty %s: '%s' is not a number" % (path, x))
    return out


def parse_table(body, path):
    def attr(name):
        m = re.search(r'\b%s\s*\(((?:\s*"[^"]*"\s*,?)+)\)\s*;' % name, body)
        if not m:
            raise Fail("Liberty %s: table without %s" % (path, name))
        return [numbers(s, path) for s in re.findall(r'"([^"]*)"', m.group(1))]
    i1 = attr("index_1")[0]
    i2 = attr("index_2")[0]
    rows = attr("values")
    if len(rows) != len(i1) or any(len(r) != len(i2) for r in rows):
        raise Fail("Liberty %s: table shape does not match its indices" % path)
    return i1, i2, rows


def liberty_corner(path, corners):
    """The corner named by the library group axle__<corner> of PATH."""
    if not os.path.isfile(path):
        raise Fail("missing Liberty file %s" % path)
    with open(path) as f:
        text = f.read()
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    m = re.search(r'\blibrary\s*\(\s*"?axle__([A-Za-z0-9_]+)"?\s*\)\s*\{', text)
    if not m:
        raise Fail("Liberty %s: no library group axle__<corner>" % path)
    if m.group(1) not in corners:
        raise Fail("Liberty %s: library axle__%s names no corner of the specification" % (path, m.group(1)))
    return m.group(1)


# --- the cell's definition (cells.tcl, through tclsh) -----------------------

def cell_definition(cell):
    m = re.match(r"^(.+)_(\d+)$", cell)
    if not m:
        raise Fail("cell name %s has no drive suffix" % cell)
    name = m.group(1)
    script = r"""
lappend auto_path {%s}
package require axle
set n {%s}
puts "PORTS [axle::ports $n]"
puts "INPUTS [axle::celldef $n inputs]"
puts "OUTPUTS [axle::celldef $n outputs]"
foreach v [axle::vectors $n] {
  set s {}
  foreach o [axle::celldef $n outputs] { lappend s [axle::eval_function $n $o $v] }
  puts "VEC [dict values $v] : $s"
}
""" % (os.path.join(ROOT, "tcl"), name)
    r = subprocess.run(["tclsh"], input=script, capture_output=True, text=True)
    if r.returncode != 0:
        raise Fail("cell %s: tclsh query failed: %s" % (cell, r.stderr.strip().splitlines()[-1:]))
    d = {"vectors": []}
    for line in r.stdout.splitlines():
        if line.startswith("PORTS "):
            d["ports"] = line.split()[1:]
        elif line.startswith("INPUTS "):
            d["inputs"] = line.split()[1:]
        elif line.startswith("OUTPUTS "):
            d["outputs"] = line.split()[1:]
        elif line.startswith("VEC "):
            a, b = line[4:].split(":")
            d["vectors"].append(([int(x) for x in a.split()], [int(x) for x in b.split()]))
    if not d.get("ports") or not d["vectors"]:
        raise Fail("cell %s: no definition" % cell)
    return name, d


def through_arcs(d):
    """Evaluate-through arcs from the truth table D (cell_definition): a
    list of (input rail, output rail, [vector indices]) in input order, T
    rail before F rail, vectors in binary order. Rail r of input j is high
    under vector v when v's bit j is 1 (T) or 0 (F); the arc goes to the
    rail of output o that v raises (o_T when o is 1) when o's value changes
    with bit j flipped (the Boolean difference)."""
    index = {tuple(bits): n for n, (bits, _) in enumerate(d["vectors"])}
    arcs = []
    for j, name in enumerate(d["inputs"]):
        for pol, rail in ((1, "T"), (0, "F")):
            for n, (bits, outs) in enumerate(d["vectors"]):
                if bits[j] != pol:
                    continue
                flip = list(bits)
                flip[j] = 1 - pol
                other = d["vectors"][index[tuple(flip)]][1]
                for m, o in enumerate(d["outputs"]):
                    if outs[m] != other[m]:
                        key = ("%s_%s" % (name, rail), "%s_%s" % (o, "T" if outs[m] else "F"))
                        for a in arcs:
                            if (a[0], a[1]) == key:
                                a[2].append(n)
                                break
                        else:
                            arcs.append((key[0], key[1], [n]))
    return arcs


# --- the stream --------------------------------------------------------------

def pair_walk(n):
    """A closed walk over symbols 0 .. n-1 that takes every ordered pair
    (a, b), a == b included, exactly once: an Eulerian circuit of the
    complete directed graph with loops (Hierholzer's method). n*n + 1
    symbols, the first equal to the last."""
    if n < 1:
        raise Fail("a pair walk of %d vectors" % n)
    todo = {v: list(range(n)) for v in range(n)}
    stack, walk = [0], []
    while stack:
        v = stack[-1]
        if todo[v]:
            stack.append(todo[v].pop())
        else:
            walk.append(stack.pop())
    walk.reverse()
    pairs = set(zip(walk, walk[1:]))
    if len(walk) != n * n + 1 or len(pairs) != n * n:
        raise Fail("pair walk of %d vectors: %d symbols, %d pairs" % (n, len(walk), len(pairs)))
    return walk


def stream(n, warmup=WARMUP):
    """Vector indices per clock period: WARMUP periods, then the walk
    without its closing symbol. The walk is closed, so the warm-up is its
    last WARMUP symbols (taken cyclically): the evaluations from period
    WARMUP on hold every ordered pair once."""
    body = pair_walk(n)[:-1]
    return [body[k % len(body)] for k in range(-warmup, 0)] + body


def measured(seq, raises, warmup=WARMUP):
    """Periods k >= WARMUP whose vector raises the rail (for an
    evaluate-through arc: is one of the arc's vectors), with their pairs."""
    return [(k, seq[k - 1], seq[k]) for k in range(warmup, len(seq)) if raises[seq[k]]]


def worst_over_evaluations(values):
    """The figure: the largest delay over the measured evaluations."""
    vals = list(values)
    if not vals:
        raise Fail("no measured evaluation")
    return max(vals)


def timing(sp, corner, clk_slew, late_slew=None):
    """Times of the stream (ns): dict T, R (CLK ramp), Ri (input ramp), lead;
    with LATE_SLEW (an evaluate-through arc's input transition) also Rl (the
    late rail's ramp) and start (its start after CLK's rising 50 % point:
    CLK's half ramp, then input_lead_ns)."""
    per = sp["functional"]["period_ns"]
    if corner not in per:
        raise Fail("corner %s: the specification gives no functional period (functional.period_ns)" % corner)
    frac = (sp["liberty"]["slew_upper_pct"] - sp["liberty"]["slew_lower_pct"]) / 100.0
    t = {"T": float(per[corner]), "R": clk_slew / frac,
         "Ri": sp["functional"]["input_slew_ns"] / frac, "lead": sp["functional"]["input_lead_ns"]}
    # CLK must reach both rails in every phase, and the input rails must
    # fall before they rise again
    if t["R"] >= t["T"] / 2 or t["lead"] + t["Ri"] >= t["T"] / 2:
        raise Fail("corner %s: CLK ramp %.4g ns or input lead %.4g ns does not fit the half period %.4g ns"
                   % (corner, t["R"], t["lead"], t["T"] / 2))
    if late_slew is not None:
        t["Rl"] = late_slew / frac
        t["start"] = t["R"] / 2 + t["lead"]
        # the late ramp ends inside the evaluate phase, before CLK's fall
        # ramp starts
        if t["start"] + t["Rl"] >= t["T"] / 2 - t["R"] / 2:
            raise Fail("corner %s: a late rail of %.4g ns transition starting %.4g ns after CLK does not fit "
                       "the half period %.4g ns" % (corner, late_slew, t["start"], t["T"] / 2))
    return t


def pwl(points):
    return "PWL(" + " ".join("%.9gn %.6g" % p for p in points) + ")"


def deck(cell, d, netlist, corner, sp, clk_slew, load_pf, seq, evals, node_of, late=None):
    """The bench text: one copy of the cell, the stream SEQ (vector indices
    per period), .meas lines d<k> for each measured period k of EVALS (CLK
    to d["rail"]). LATE: (input rail, its transition) of an
    evaluate-through arc: that rail rises late (timing()), and the .meas
    lines are t<k>, from its rise to d["rail"]'s."""
    c = sp["corners"][corner]
    vdd = c["vdd"]
    h = sp["liberty"]["delay_threshold_pct"] / 100.0 * vdd
    tm = timing(sp, corner, clk_slew, None if late is None else late[1])
    T, R, Ri, lead = tm["T"], tm["R"], tm["Ri"], tm["lead"]
    n = len(seq)
    ck = [(0, 0)]
    for k in range(n):
        tr, tf = k * T + T / 2, (k + 1) * T
        ck += [(tr - R / 2, 0), (tr + R / 2, vdd), (tf - R / 2, vdd), (tf + R / 2, 0)]
    rails = {}
    for j, name in enumerate(d["inputs"]):
        for rail in ("T", "F"):
            pts = [(0, 0)]
            for k in range(n):
                bit = d["vectors"][seq[k]][0][j]
                if (bit == 1) == (rail == "T"):
                    tf = (k + 1) * T
                    if late is not None and late[0] == "%s_%s" % (name, rail):
                        t0 = k * T + T / 2 + tm["start"]
                        pts += [(t0, 0), (t0 + tm["Rl"], vdd), (tf - Ri / 2, vdd), (tf + Ri / 2, 0)]
                    else:
                        ti = k * T + T / 2 - lead
                        pts += [(ti - Ri / 2, 0), (ti + Ri / 2, vdd), (tf - Ri / 2, vdd), (tf + Ri / 2, 0)]
            rails["%s_%s" % (name, rail)] = pts
    tstop = n * T + T / 4
    lib = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    out = ["* G10 independent bench: %s %s, clocked vector stream of %d periods of %g ns," % (cell, corner, n, T),
           "* CLK transition %g ns, load %g pF on each output rail" % (clk_slew, load_pf)
           + ("" if late is None else ", %s late (transition %g ns)" % late),
           '.lib "%s" %s' % (lib, c["models"]),
           '.include "%s"' % os.path.abspath(netlist),
           ".temp %g" % c["temp_c"],
           "VPWR vpwr 0 %g" % vdd,
           "VCK ck 0 %s" % pwl(ck)]
    conn = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0", "CLK": "ck"}
    for rail, pts in rails.items():
        node = "in_" + rail.lower()
        conn[rail] = node
        out.append("V%s %s 0 %s" % (node, node, pwl(pts)))
    for o in d["outputs"]:
        for rail in ("T", "F"):
            node = node_of("%s_%s" % (o, rail))
            conn["%s_%s" % (o, rail)] = node
            out.append("C%s %s 0 %gp" % (node, node, load_pf))
    missing = [p for p in d["ports"] if p not in conn]
    if missing:
        raise Fail("cell %s: ports %s have no bench connection" % (cell, " ".join(missing)))
    out.append("XDUT %s %s" % (" ".join(conn[p] for p in d["ports"]), cell))
    out.append(".tran 1p %.6gn 0 %s" % (tstop, TMAX))
    for k, _, _ in evals:
        # counting starts a quarter period into period k (CLK low, the rail
        # precharged low, the late rail low), so RISE=1 is this
        # evaluation's edge
        td = k * T + T / 4
        if late is None:
            out.append(".meas tran d%d TRIG v(ck) VAL=%g TD=%.6gn RISE=1 TARG v(%s) VAL=%g TD=%.6gn RISE=1"
                       % (k, h, td, node_of(d["rail"]), h, td))
        else:
            out.append(".meas tran t%d TRIG v(%s) VAL=%g TD=%.6gn RISE=1 TARG v(%s) VAL=%g TD=%.6gn RISE=1"
                       % (k, conn[late[0]], h, td, node_of(d["rail"]), h, td))
    out.append(".end")
    return "\n".join(out) + "\n"


# Largest time step (ngspice's own control refines the edges).
TMAX = "2p"

# ngspice lines that fail a run: errors, and an element line it ignores
# (it reads a bad line with a warning and runs without the element)
BAD_LINE = re.compile(r"(^|\s)error|could not find|singular matrix|timestep too small|"
                      r"not a valid|ignored|no such|unknown", re.I)


def run_bench(text, rundir, evals, T, prefix="d", window=None):
    """Run the deck in RUNDIR; returns the delay (ns) per measured period
    (read_measurements with PREFIX and WINDOW)."""
    if shutil.which("ngspice") is None:
        raise Fail("missing tool: ngspice")
    os.makedirs(rundir, exist_ok=True)
    for f in ("resim.sp", "resim.log"):
        if os.path.exists(os.path.join(rundir, f)):
            os.remove(os.path.join(rundir, f))
    spinit = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "ngspice", "spinit")
    with open(spinit) as f:
        init = f.read()
    with open(os.path.join(rundir, ".spiceinit"), "w") as f:
        f.write(init + "\nset num_threads=1\n")
    with open(os.path.join(rundir, "resim.sp"), "w") as f:
        f.write(text)
    env = dict(os.environ, HOME=os.path.abspath(rundir))
    r = subprocess.run(["ngspice", "-b", "resim.sp"], cwd=rundir, capture_output=True, text=True, env=env)
    log = r.stdout + r.stderr
    with open(os.path.join(rundir, "resim.log"), "w") as f:
        f.write(log)
    if r.returncode != 0:
        raise Fail("ngspice exit status %d (see %s)" % (r.returncode, os.path.join(rundir, "resim.log")))
    for line in log.splitlines():
        if BAD_LINE.search(line):
            raise Fail("ngspice: %s" % line.strip())
    return read_measurements(log, evals, T, prefix, window)


def read_measurements(log, evals, T, prefix="d", window=None):
    """Delay (ns) of each measured period from the ngspice output (lines
    <PREFIX><k>); an evaluation without its measurement, or whose rail edge
    falls outside the WINDOW (lo, hi) of delays (default: 0 to T/2, within
    the evaluate phase after CLK's rise), fails."""
    lo, hi = window if window is not None else (0.0, T / 2)
    vals = []
    for k, a, b in evals:
        m = re.search(r"^\s*%s%d\s*=\s*([-+0-9.eE]+)\b" % (prefix, k), log, re.M)
        if not m:
            raise Fail("ngspice: no measurement %s%d (period %d, %s>%s)" % (prefix, k, k, a, b))
        v = float(m.group(1)) * 1e9
        if not lo < v < hi:
            raise Fail("period %d (%s>%s): the rail's rise comes %.6g ns after its reference, outside %.6g to %.6g ns"
                       % (k, a, b, v, lo, hi))
        vals.append(v)
    return vals


# --- judgement ---------------------------------------------------------------

def allowed(table_ns, rel, abs_ns):
    return max(rel * abs(table_ns), abs_ns)


def judge(table_ns, measured_ns, rel, abs_ns):
    """True when MEASURED lies within REL or ABS_NS (whichever larger) of TABLE."""
    return abs(measured_ns - table_ns) <= allowed(table_ns, rel, abs_ns)


def remove(path):
    if os.path.lexists(path):
        os.remove(path)


def main(argv=None):
    # the old report goes first, before the arguments are checked: a run
    # that cannot start leaves no stale pass
    ap0 = argparse.ArgumentParser(add_help=False)
    for o in ("--report", "--cell", "--corner"):
        ap0.add_argument(o)
    a0, _ = ap0.parse_known_args(argv)
    if a0.report:
        remove(a0.report)
    elif a0.cell and a0.corner:
        remove(build_dir("reports", "G10", "%s__%s.rpt" % (a0.cell, a0.corner)))
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--cell", required=True)
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--lib", required=True)
    ap.add_argument("--corner")
    ap.add_argument("--report")
    ap.add_argument("--rundir")
    a = ap.parse_args(argv)
    corner = a.corner
    err = None
    try:
        sp = spec()
        if corner is None:
            corner = liberty_corner(a.lib, sp["corners"])
    except (Fail, OSError, ValueError) as e:
        err = str(e)
    if corner is None:
        # the report still goes where the Makefile looks for it
        m = re.search(r"__([A-Za-z0-9_]+)\.lib$", os.path.basename(a.lib))
        corner = m.group(1) if m else "unknown"
    report = a.report or build_dir("reports", "G10", "%s__%s.rpt" % (a.cell, corner))
    remove(report)
    rundir = a.rundir or build_dir("run", "resim_%s__%s" % (a.cell, corner))
    pairs = [("cell", a.cell), ("corner", corner), ("netlist", os.path.abspath(a.netlist)),
             ("liberty", os.path.abspath(a.lib))]
    try:
        if err is not None:
            raise Fail(err)
        if corner not in sp["corners"]:
            raise Fail("unknown corner '%s'" % corner)
        if not os.path.isfile(a.netlist):
            raise Fail("missing netlist %s" % a.netlist)
        name, d = cell_definition(a.cell)
        out = d["outputs"][0]
        d["rail"] = out + "_T"
        i1, i2, rows = liberty_table(a.lib, a.cell, d["rail"], "rising_edge", "cell_rise")
        slew, load = i1[ARC_I], i2[ARC_J]
        table = rows[ARC_I][ARC_J]
        # the evaluate-through arc's entry, read before any bench runs
        arcs = through_arcs(d)
        if not arcs:
            raise Fail("cell %s: its truth table gives no evaluate-through arc" % a.cell)
        r, o, vecs = arcs[0]
        j1, j2, trows = liberty_table(a.lib, a.cell, o, "combinational", "cell_rise", related=r)
        tslew, tload = j1[ARC_I], j2[ARC_J]
        ttable = trows[ARC_I][ARC_J]
        names = ["".join(map(str, bits)) for bits, _ in d["vectors"]]
        raises = [outs[0] == 1 for _, outs in d["vectors"]]
        seq = stream(len(d["vectors"]))
        evals = measured(seq, raises)
        ev = [(k, names[x], names[y]) for k, x, y in evals]
        if not ev:
            raise Fail("cell %s: no evaluation of the stream raises %s" % (a.cell, d["rail"]))
        tm = timing(sp, corner, slew)
        text = deck(a.cell, d, a.netlist, corner, sp, slew, load, seq, evals, lambda p: "out_" + p.lower())
        vals = run_bench(text, rundir, ev, tm["T"])
        meas = worst_over_evaluations(vals)
        rel = sp["liberty"]["resim_tol_rel"]
        tol = sp["liberty"]["resim_tol_abs_ns"]
        ok = judge(table, meas, rel, tol)
        pairs += [("arc", "CLK->%s rising_edge cell_rise" % d["rail"]), ("clk_transition_ns", slew),
                  ("load_pf", load), ("period_ns", tm["T"]), ("input_lead_ns", tm["lead"]),
                  ("input_slew_ns", sp["functional"]["input_slew_ns"]), ("warmup_periods", WARMUP),
                  ("vectors", len(names)), ("stream", " ".join(names[x] for x in seq)),
                  ("evaluations", len(vals))]
        pairs += [("eval_%d" % k, "%s>%s %.6f" % (x, y, v)) for (k, x, y), v in zip(ev, vals)]
        pairs += [("table_ns", "%.6f" % table), ("resim_ns", "%.6f" % meas),
                  ("diff_ns", "%.6f" % abs(meas - table)), ("allowed_ns", "%.6f" % allowed(table, rel, tol))]
        # the evaluate-through arc, with its own stream
        dt = dict(d, rail=o)
        cslew = sp["functional"]["input_slew_ns"]
        tevals = measured(seq, [n in vecs for n in range(len(names))])
        tev = [(k, names[x], names[y]) for k, x, y in tevals]
        if not tev:
            raise Fail("cell %s: no evaluation of the stream is one of arc %s->%s's vectors" % (a.cell, r, o))
        ttm = timing(sp, corner, cslew, tslew)
        ttext = deck(a.cell, dt, a.netlist, corner, sp, cslew, tload, seq, tevals,
                     lambda p: "out_" + p.lower(), late=(r, tslew))
        # the output rail crosses 50 % after r starts to rise and before
        # CLK's falling 50 % point
        r50 = ttm["start"] + ttm["Rl"] / 2
        tvals = run_bench(ttext, os.path.join(rundir, "through"), tev, ttm["T"], "t",
                          (-ttm["Rl"] / 2, ttm["T"] / 2 - r50))
        tmeas = worst_over_evaluations(tvals)
        tok = judge(ttable, tmeas, rel, tol)
        pairs += [("thru_arc", "%s->%s combinational positive_unate cell_rise" % (r, o)),
                  ("thru_input_transition_ns", tslew), ("thru_load_pf", tload),
                  ("thru_clk_transition_ns", cslew), ("thru_late_start_ns", "%.6f" % ttm["start"]),
                  ("thru_vectors", " ".join(names[n] for n in vecs)), ("thru_evaluations", len(tvals))]
        pairs += [("thru_eval_%d" % k, "%s>%s %.6f" % (x, y, v)) for (k, x, y), v in zip(tev, tvals)]
        pairs += [("thru_table_ns", "%.6f" % ttable), ("thru_resim_ns", "%.6f" % tmeas),
                  ("thru_diff_ns", "%.6f" % abs(tmeas - ttable)),
                  ("thru_allowed_ns", "%.6f" % allowed(ttable, rel, tol))]
        ok = ok and tok
        write_report(report, "pass" if ok else "fail", pairs)
        return 0 if ok else 1
    except Exception as e:   # noqa: BLE001 (a crash is a failed gate with its report)
        msg = str(e) if isinstance(e, Fail) else "%s: %s" % (type(e).__name__, e)
        write_report(report, "fail", pairs + [("error", "cell %s: %s" % (a.cell, msg))])
        return 1


if __name__ == "__main__":
    sys.exit(main())
