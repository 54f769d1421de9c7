#!/usr/bin/env python3
"""Speed, energy and area beside the kit (the specification, section 16).

One bench, run on a logic cell of the library and on the kit cell of the
same function and drive (speed.kit_cells + "_<drive>"), both extracted by
the same Magic flow with every parasitic capacitance: the library's cell by
its own build (build/cells/<cn>/<cn>.pex.spice), the kit cell from the kit's
own GDS by `bin/axle extract_kit` (tcl/extract.tcl) into the build tree
(nothing of the kit enters the repository or the library).

usage: compare.py --cell CN [--netlist N.pex.spice] [--lef L.lef]
                  [--kit-gds G] [--kit-spice S] [--kit-lef L] [--kit-lib LIB]
                  [--report R.rpt] [--rundir D]
       compare.py --doc OUT.md REPORT...

Bench (one ngspice deck holding both cells, each with its own supplies, in
batch mode with .meas lines; one thread, HOME set to the run folder). Times
from docs/spec/spec.json: corner speed.corner, period T =
functional.period_ns of that corner, 50 % duty; every ramp (CLK, input
rails, kit inputs) linear, of speed.slew_ns between 20 % and 80 % (the
Liberty slew thresholds), centred on its 50 % point; each output loaded by
the drive's middle table load (liberty.index_2_load_pf_drive1 at its middle
index, times the drive).

Stream: the section 7 sequence of the cell (axle::pair_sequence over
axle::vectors, closed, every ordered pair once) without its closing symbol,
preceded by its last WARMUP symbols (two warm-up periods), so that periods
WARMUP .. end hold every ordered pair of input vectors once, as pairs
(vector of period k-1, vector of period k).

- The library's cell: CLK's 50 % points at kT + T/2 (rise) and (k+1)T
  (fall); the high rail of each input of the period's vector rises with its
  50 % point input_lead_ns before CLK's rise and falls at CLK's fall
  (return-to-zero). Delay of period k: CLK's rising 50 % point to the 50 %
  point of the output rail that the function raises (the first valid
  rail), within the evaluate phase; the rail must be valid (>=
  high_min_frac_vdd over the last window_pct_of_phase of the evaluate
  phase) and the other rail must stay <= losing_rail_max_frac_vdd over the
  whole evaluate phase, or the run fails. The figure is the worst (largest)
  over every ordered pair and output; the worst per output rail is
  reported too.
- The kit cell: each input single-rail, at the bit of the period's vector,
  changing when the dual-rail input rail would rise (input_lead_ns before
  CLK's rising 50 % point); no clock. Delay of period k: the changing
  input's 50 % point to the output's 50 % point, for every period whose
  change toggles the output and changes exactly one input (the
  specification: single-input changes). A period in which two or more
  inputs change is in the stream (the same stream as the library's cell)
  but its delay is not measured; the report lists those pairs
  (kit_multi_input). The output must reach its new level (high >=
  high_min_frac_vdd, low <= low_max_frac_vdd) by the end of every period,
  or the run fails. The figure is the worst (largest) over the measured
  changes.
- Energy: VDD times the charge drawn from VPWR and VPB together, over the
  period from CLK's falling 50 % point at kT to the one at (k+1)T (the
  cycle of the specification, section 8: the precharge after vector k-1
  and the evaluate of vector k). The library's cell: the mean over every
  ordered pair (energy per cycle). The kit cell: the mean over the periods
  whose vector change toggles the output, one or more inputs changing
  (energy per output transition).
- Area: SIZE of each cell's LEF (the committed lef/<cn>.lef, the kit's
  LEF), read by OpenROAD's LEF reader.
- The kit cell's worst change is also read from the kit's own Liberty (at
  speed.corner) by OpenSTA (report_dcalc, inside OpenROAD) at the same
  input transition and load, for the arc of that change and its input and
  output edges; the bench's figure must lie within KIT_LIB_TOL_REL of it (see
  there), or the run fails: a bench that measures the kit cell wrongly
  gives no comparison.

Ratios: library cell / kit cell for delay, energy and area. Target
(the specification, section 16): delay_ratio <= speed.delay_ratio_max of
the cell; a miss is written `delay_target: missed` and goes on the unmet
list; it does not fail the report. The report
($AXLE_BUILD/reports/compare/<cn>.rpt, or --report) is deleted before
anything is checked; `verdict: pass` when the bench ran and every figure
was measured (and the kit check above holds), `verdict: fail` with an
`error:` line otherwise. Exit status 0 on pass, 1 on fail.

Report fields: cell, kit_cell, corner, vdd, slew_ns, load_pf, period_ns,
input_lead_ns, warmup_periods, the files read (netlist, lef, kit_gds,
kit_lef, kit_liberty, kit_netlist), vectors, stream (the vector of each
period); axle_eval_<k>_<rail>: <pair> <ns> per evaluation,
axle_evaluations, axle_delay_<rail>_ns (worst per output rail),
axle_delay_ns and axle_delay_at; kit_change_<k>_<out>: <pair> <input>
<edge> <out> <edge> <ns> per measured change, kit_changes,
kit_multi_input (the pairs not measured), kit_delay_ns and kit_delay_at;
axle_e_fj_<k>: <pair> <fJ> per cycle, axle_cycles, axle_energy_fj (mean);
kit_e_fj_<k>: <pair> <fJ> per output transition, kit_transitions,
kit_energy_fj (mean); axle_size_um, kit_size_um, axle_area_um2,
kit_area_um2; delay_ratio, delay_ratio_max, delay_target (met|missed),
energy_ratio, area_ratio; kit_lib_<in>_<edge>_<out>_<edge>_ns for every
arc OpenSTA gave, kit_meas_<...>_ns the bench's worst per arc measured,
kit_lib_arc, kit_lib_ns, kit_lib_diff_rel, kit_lib_tol_rel, kit_lib_check;
run_date, run_commit, run_kit, run_tools (see --doc); or error (verdict
fail).

--doc writes OUT (docs/compare.md) from the reports given, to a temporary
name renamed at the end; it fails, leaving OUT as it was, unless every
report is a pass. The file names the run that made its figures, from the
reports' run_ fields: the date (UTC), the commit checked out (HEAD), with
the files of SOURCES that held uncommitted changes, the kit (its
sky130_fd_sc_hd commit from the kit's nodeinfo.json), the tools'
versions; and the corner and the command. A later
run whose figures and conditions are the same (everything below the run's
lines) leaves OUT as it is: the file changes only where the figures
change, and a byte comparison of the file between runs is not needed.
"""
import argparse
import datetime
import json
import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from axle_report import read_report as read_any, write_report  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WARMUP = 2  # full clock periods before the first measured evaluation
TMAX = "2p"  # largest time step (ngspice's own control refines the edges)

# The kit cell's worst change against the kit's own Liberty, same arc and
# edges: |bench - Liberty| / Liberty within 10 %. Measured on
# sky130_fd_sc_hd__and2_1 at tt_025C_1v80, 0.05 ns, 0.005 pF: the bench
# gives 3.6 % (B rise) to 5.4 % (A fall) more than the Liberty on its four
# arcs, 4.3 % on the worst change (B fall: 0.170052 ns against 0.163034
# ns); against the other edges of that input in the Liberty (B rise,
# 0.131724 ns) the same figure is 29 % away, and a factor of 2 is 50 % or
# 100 % away. 10 % leaves 5.7 points above the worst change's difference
# and 19 below the swapped edges (tests/test_65_compare.py).
KIT_LIB_TOL_REL = 0.10

# the files whose content the figures depend on (their uncommitted changes
# are named with the run in --doc)
SOURCES = ["tcl", "cells", "lef", "bin/axle", "scripts/compare.py", "docs/spec/spec.json"]

# ngspice lines that fail a run: errors, and an element line it ignores
BAD_LINE = re.compile(r"(^|\s)error|could not find|singular matrix|timestep too small|"
                      r"not a valid|ignored|no such|unknown|undefined", re.I)


class Fail(Exception):
    pass


def spec():
    path = os.environ.get("AXLE_SPEC") or os.path.join(ROOT, "docs", "spec", "spec.json")
    try:
        with open(path) as f:
            return json.load(f)
    except (OSError, ValueError) as e:
        raise Fail("specification values unreadable: %s: %s" % (path, e))


def build_dir(*parts):
    b = os.environ.get("AXLE_BUILD") or os.path.join(ROOT, "build")
    return os.path.join(os.path.abspath(b), *parts)


def kit_dir():
    """The kit's folder (sky130A unless AXLE_PDK names another)."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise Fail("PDK_ROOT is not set")
    pdk = os.environ.get("AXLE_PDK") or "sky130A"
    d = os.path.join(root, pdk)
    if not os.path.isdir(d):
        raise Fail("unknown kit '%s': no folder %s" % (pdk, d))
    return d


def kit_library(kit_base):
    """sky130_fd_sc_hd__and2 -> sky130_fd_sc_hd"""
    if "__" not in kit_base:
        raise Fail("kit cell %s names no library (<library>__<cell>)" % kit_base)
    return kit_base.split("__", 1)[0]


def kit_paths(sp, kit_base):
    lib = kit_library(kit_base)
    ref = os.path.join(kit_dir(), "libs.ref", lib)
    corner = sp["speed"]["corner"]
    return {"gds": os.path.join(ref, "gds", lib + ".gds"),
            "spice": os.path.join(ref, "spice", lib + ".spice"),
            "lef": os.path.join(ref, "lef", lib + ".lef"),
            "tlef": os.path.join(ref, "techlef", "%s__%s.tlef" % (lib, sp["corners"][corner]["rc"])),
            "lib": os.path.join(ref, "lib", "%s__%s.lib" % (lib, corner))}


# --- the cell's definition (cells.tcl and func.tcl, through tclsh) ----------

def cell_definition(cn):
    m = re.match(r"^(.+)_(\d+)$", cn)
    if not m:
        raise Fail("cell name %s has no drive suffix" % cn)
    name, drive = m.group(1), int(m.group(2))
    script = r"""
lappend auto_path {%s}
if {[catch {
package require axle
lassign [axle::split_cn {%s}] n d
puts "KIND [axle::celldef $n kind]"
puts "PORTS [axle::ports $n]"
puts "INPUTS [axle::celldef $n inputs]"
puts "OUTPUTS [axle::celldef $n outputs]"
foreach v [axle::vectors $n] {
  set s {}
  foreach o [axle::celldef $n outputs] { lappend s [axle::eval_function $n $o $v] }
  puts "VEC [dict values $v] : $s"
}
puts "SEQ [axle::pair_sequence [llength [axle::vectors $n]]]"
} e]} { puts stderr $e; exit 1 }
""" % (os.path.join(ROOT, "tcl"), cn)
    r = subprocess.run(["tclsh"], input=script, capture_output=True, text=True)
    if r.returncode != 0:
        raise Fail("tclsh query failed: %s" % (r.stderr.strip().splitlines() or ["no message"])[-1])
    d = {"name": name, "drive": drive, "vectors": []}
    for line in r.stdout.splitlines():
        key, _, rest = line.partition(" ")
        if key == "KIND":
            d["kind"] = rest.strip()
        elif key in ("PORTS", "INPUTS", "OUTPUTS"):
            d[key.lower()] = rest.split()
        elif key == "VEC":
            a, b = rest.split(":")
            d["vectors"].append(([int(x) for x in a.split()], [int(x) for x in b.split()]))
        elif key == "SEQ":
            d["seq"] = [int(x) for x in rest.split()]
    if not d.get("ports") or not d["vectors"] or not d.get("seq"):
        raise Fail("no definition from the cell registry")
    if d.get("kind") != "logic":
        raise Fail("kind %s: the bench of section 16 is built for dual-rail logic cells only" % d.get("kind"))
    return d


# --- the stream ----------------------------------------------------------------

def stream(seq, warmup=WARMUP):
    """Vector indices per period: the closed section 7 sequence SEQ without
    its closing symbol, preceded by its last WARMUP symbols."""
    if len(seq) < 2 or seq[0] != seq[-1]:
        raise Fail("the pair sequence is not closed: %s" % seq)
    body = seq[:-1]
    out = [body[k % len(body)] for k in range(-warmup, 0)] + body
    pairs = set(zip(out[warmup - 1:], out[warmup:]))
    if len(pairs) != len(body):
        raise Fail("the stream repeats an ordered pair (%d distinct of %d)" % (len(pairs), len(body)))
    return out


def vname(d, i):
    return "".join(str(b) for b in d["vectors"][i][0])


def axle_evaluations(d, st, warmup=WARMUP):
    """(k, output, winning rail, losing rail, pair) of every evaluation."""
    out = []
    for k in range(warmup, len(st)):
        for j, o in enumerate(d["outputs"]):
            hi = d["vectors"][st[k]][1][j]
            w, l = ("%s_T" % o, "%s_F" % o) if hi else ("%s_F" % o, "%s_T" % o)
            out.append((k, o, w, l, "%s>%s" % (vname(d, st[k - 1]), vname(d, st[k]))))
    return out


def kit_changes(d, st, warmup=WARMUP):
    """Periods k >= WARMUP of the kit cell: (measured, multi, toggling).
    measured: (k, input, input edge, output, output edge, pair) of every
    single-input change that toggles an output; multi: pairs in which two
    or more inputs change and an output toggles (not measured);
    toggling: (k, pair) of every period in which an output toggles."""
    measured, multi, toggling = [], [], []
    for k in range(warmup, len(st)):
        (a, fa), (b, fb) = d["vectors"][st[k - 1]], d["vectors"][st[k]]
        pair = "%s>%s" % (vname(d, st[k - 1]), vname(d, st[k]))
        changed = [i for i in range(len(a)) if a[i] != b[i]]
        outs = [j for j in range(len(fa)) if fa[j] != fb[j]]
        if not outs:
            continue
        toggling.append((k, pair))
        if len(changed) == 1:
            i = changed[0]
            for j in outs:
                measured.append((k, d["inputs"][i], "rise" if b[i] else "fall",
                                 d["outputs"][j], "rise" if fb[j] else "fall", pair))
        else:
            multi.append(pair)
    return measured, multi, toggling


def timing(sp):
    corner = sp["speed"]["corner"]
    per = sp["functional"]["period_ns"]
    if corner not in per:
        raise Fail("corner %s: the specification gives no functional period (functional.period_ns)" % corner)
    frac = (sp["liberty"]["slew_upper_pct"] - sp["liberty"]["slew_lower_pct"]) / 100.0
    t = {"T": float(per[corner]), "R": sp["speed"]["slew_ns"] / frac,
         "lead": sp["functional"]["input_lead_ns"]}
    if t["R"] >= t["T"] / 2 or t["lead"] + t["R"] >= t["T"] / 2:
        raise Fail("corner %s: ramp %.4g ns or input lead %.4g ns does not fit the half period %.4g ns"
                   % (corner, t["R"], t["lead"], t["T"] / 2))
    return t


def mid_load(sp, drive):
    loads = sp["liberty"]["index_2_load_pf_drive1"]
    return loads[len(loads) // 2] * drive


def pwl(points):
    return "PWL(" + " ".join("%.9gn %.6g" % p for p in points) + ")"


def ramp(t50, v0, v1, R):
    return [(t50 - R / 2, v0), (t50 + R / 2, v1)]


# --- the deck --------------------------------------------------------------------

def deck(cn, d, netlist, kitcn, kit_netlist, kit_ports, sp, st, load_pf):
    """The bench text and the names of its measurements."""
    corner = sp["speed"]["corner"]
    c = sp["corners"][corner]
    vdd = c["vdd"]
    fn = sp["functional"]
    h = sp["liberty"]["delay_threshold_pct"] / 100.0 * vdd
    tm = timing(sp)
    T, R, lead = tm["T"], tm["R"], tm["lead"]
    n = len(st)
    tstop = n * T + T / 4
    win = fn["window_pct_of_phase"] / 100.0 * T / 2
    lib = os.path.join(kit_dir(), "libs.tech", "combined", "sky130.lib.spice")
    out = ["* compare bench (the specification, section 16): %s beside %s, %s," % (cn, kitcn, corner),
           "* %d periods of %g ns, ramps of %g ns (20-80 %%), load %g pF on each output" % (n, T, sp["speed"]["slew_ns"], load_pf),
           '.lib "%s" %s' % (lib, c["models"]),
           '.include "%s"' % os.path.abspath(netlist),
           '.include "%s"' % os.path.abspath(kit_netlist),
           ".temp %g" % c["temp_c"]]
    for s in ("a", "k"):
        out.append("VPWR_%s %s_vpwr 0 %g" % (s.upper(), s, vdd))
        out.append("VPB_%s %s_vpb 0 %g" % (s.upper(), s, vdd))
    # the library's cell: CLK and return-to-zero input rails
    ck = [(0, 0)]
    rails = {("%s_%s" % (i, r)): [(0, 0)] for i in d["inputs"] for r in "TF"}
    for k in range(n):
        tr, tf = k * T + T / 2, (k + 1) * T
        ck += ramp(tr, 0, vdd, R) + ramp(tf, vdd, 0, R)
        bits = d["vectors"][st[k]][0]
        for j, i in enumerate(d["inputs"]):
            rails["%s_%s" % (i, "T" if bits[j] else "F")] += ramp(tr - lead, 0, vdd, R) + ramp(tf, vdd, 0, R)
    out.append("VCK a_clk 0 %s" % pwl(ck))
    conn = {"VPWR": "a_vpwr", "VPB": "a_vpb", "VGND": "0", "VNB": "0", "CLK": "a_clk"}
    for rail, pts in rails.items():
        node = "a_" + rail.lower()
        conn[rail] = node
        out.append("V%s %s 0 %s" % (node, node, pwl(pts)))
    for o in d["outputs"]:
        for r in "TF":
            node = "a_%s_%s" % (o.lower(), r.lower())
            conn["%s_%s" % (o, r)] = node
            out.append("C%s %s 0 %gp" % (node, node, load_pf))
    missing = [p for p in d["ports"] if p not in conn]
    if missing:
        raise Fail("ports %s have no bench connection" % " ".join(missing))
    out.append("XA %s %s" % (" ".join(conn[p] for p in d["ports"]), cn))
    # the kit cell: single-rail inputs at the vector's bits, changing when
    # the dual-rail rail would rise
    kconn = {"VPWR": "k_vpwr", "VPB": "k_vpb", "VGND": "0", "VNB": "0"}
    for j, i in enumerate(d["inputs"]):
        v0 = vdd * d["vectors"][st[0]][0][j]
        pts = [(0, v0)]
        for k in range(1, n):
            a, b = d["vectors"][st[k - 1]][0][j], d["vectors"][st[k]][0][j]
            if a != b:
                pts += ramp(k * T + T / 2 - lead, vdd * a, vdd * b, R)
        node = "k_in_" + i.lower()
        kconn[i] = node
        out.append("V%s %s 0 %s" % (node, node, pwl(pts)))
    for o in d["outputs"]:
        node = "k_out_" + o.lower()
        kconn[o] = node
        out.append("C%s %s 0 %gp" % (node, node, load_pf))
    unknown = [p for p in kit_ports if p not in kconn]
    unused = [p for p in kconn if p not in kit_ports]
    if unknown or unused:
        raise Fail("kit cell %s: ports %s have no bench connection, bench pins %s are not its ports"
                   % (kitcn, " ".join(unknown) or "none", " ".join(unused) or "none"))
    out.append("XK %s %s" % (" ".join(kconn[p] for p in kit_ports), kitcn))
    out.append(".tran 1p %.6gn 0 %s" % (tstop, TMAX))
    names = {"axle": [], "kit": [], "kit_level": [], "q": []}
    for k, o, w, l, pair in axle_evaluations(d, st):
        td = k * T + T / 4
        nw, nl = "a_" + w.lower(), "a_" + l.lower()
        tag = "%d_%s" % (k, o.lower())
        out.append(".meas tran da%s TRIG v(a_clk) VAL=%g TD=%.6gn RISE=1 TARG v(%s) VAL=%g TD=%.6gn RISE=1"
                   % (tag, h, td, nw, h, td))
        out.append(".meas tran wa%s MIN v(%s) FROM=%.6gn TO=%.6gn" % (tag, nw, (k + 1) * T - win, (k + 1) * T))
        out.append(".meas tran la%s MAX v(%s) FROM=%.6gn TO=%.6gn" % (tag, nl, k * T + T / 2, (k + 1) * T))
        names["axle"].append((k, o, w, l, pair, tag))
    measured, multi, toggling = kit_changes(d, st)
    for k, i, ie, o, oe, pair in measured:
        td = k * T + T / 4
        tag = "%d_%s" % (k, o.lower())
        out.append(".meas tran dk%s TRIG v(k_in_%s) VAL=%g TD=%.6gn %s=1 TARG v(k_out_%s) VAL=%g TD=%.6gn %s=1"
                   % (tag, i.lower(), h, td, ie.upper(), o.lower(), h, td, oe.upper()))
        names["kit"].append((k, i, ie, o, oe, pair, tag))
    for k in range(WARMUP, n):
        for j, o in enumerate(d["outputs"]):
            tag = "%d_%s" % (k, o.lower())
            out.append(".meas tran vk%s FIND v(k_out_%s) AT=%.6gn" % (tag, o.lower(), (k + 1) * T))
            names["kit_level"].append((k, o, d["vectors"][st[k]][1][j], tag))
        for s in ("a", "k"):
            for sup in ("vpwr", "vpb"):
                out.append(".meas tran q%s_%s_%d INTEG i(%s_%s) FROM=%.6gn TO=%.6gn"
                           % (s, sup, k, sup, s, k * T, (k + 1) * T))
        names["q"].append(k)
    out.append(".end")
    return "\n".join(out) + "\n", names, multi, toggling


# --- ngspice ------------------------------------------------------------------------

def run_ngspice(text, rundir, name="compare"):
    """Run the deck in RUNDIR (batch mode); returns ngspice's output."""
    if shutil.which("ngspice") is None:
        raise Fail("missing tool: ngspice")
    os.makedirs(rundir, exist_ok=True)
    for f in (name + ".sp", name + ".log"):
        if os.path.exists(os.path.join(rundir, f)):
            os.remove(os.path.join(rundir, f))
    spinit = os.path.join(kit_dir(), "libs.tech", "ngspice", "spinit")
    if not os.path.isfile(spinit):
        raise Fail("missing file %s" % spinit)
    with open(spinit) as f:
        init = f.read()
    with open(os.path.join(rundir, ".spiceinit"), "w") as f:
        f.write(init + "\nset num_threads=1\n")
    with open(os.path.join(rundir, name + ".sp"), "w") as f:
        f.write(text)
    env = dict(os.environ, HOME=os.path.abspath(rundir))
    r = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=rundir, capture_output=True, text=True, env=env)
    log = r.stdout + r.stderr
    with open(os.path.join(rundir, name + ".log"), "w") as f:
        f.write(log)
    if r.returncode != 0:
        raise Fail("ngspice exit status %d (see %s)" % (r.returncode, os.path.join(rundir, name + ".log")))
    for line in log.splitlines():
        if BAD_LINE.search(line):
            raise Fail("ngspice: %s (see %s)" % (line.strip(), os.path.join(rundir, name + ".log")))
    return log


def meas_values(log):
    """Every `name = number` line of ngspice's .meas output (lower case)."""
    out = {}
    for m in re.finditer(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?=\s|$)", log, re.M):
        out[m.group(1).lower()] = float(m.group(2))
    return out


def need(vals, key, what):
    if key not in vals:
        raise Fail("ngspice: no measurement %s (%s): a failed .meas or a truncated run" % (key, what))
    return vals[key]


def figures(d, sp, names, vals):
    """The bench's figures from the .meas values; fails on a missing value,
    an edge outside its phase, or an invalid output."""
    corner = sp["speed"]["corner"]
    vdd = sp["corners"][corner]["vdd"]
    fn = sp["functional"]
    T = timing(sp)["T"]
    hi, lo, lose = fn["high_min_frac_vdd"] * vdd, fn["low_max_frac_vdd"] * vdd, fn["losing_rail_max_frac_vdd"] * vdd
    axle = []
    for k, o, w, l, pair, tag in names["axle"]:
        what = "period %d, %s, %s" % (k, pair, w)
        dl = need(vals, "da" + tag, what) * 1e9
        wv = need(vals, "wa" + tag, what)
        lv = need(vals, "la" + tag, what)
        if not 0.0 < dl < T / 2:
            raise Fail("%s: the rail's rise comes %.6g ns after CLK's, outside the evaluate phase" % (what, dl))
        if wv < hi:
            raise Fail("%s: the winning rail is at %.4g V in the last window of evaluate (< %.4g V)" % (what, wv, hi))
        if lv > lose:
            raise Fail("%s: the losing rail %s reaches %.4g V in evaluate (> %.4g V)" % (what, l, lv, lose))
        axle.append((k, pair, w, dl))
    kit = []
    for k, i, ie, o, oe, pair, tag in names["kit"]:
        what = "kit period %d, %s, %s %s to %s %s" % (k, pair, i, ie, o, oe)
        dl = need(vals, "dk" + tag, what) * 1e9
        if not 0.0 < dl < T / 2:
            raise Fail("%s: the output edge comes %.6g ns after the input's, outside the half period" % (what, dl))
        kit.append((k, pair, i, ie, o, oe, dl))
    for k, o, want, tag in names["kit_level"]:
        v = need(vals, "vk" + tag, "kit period %d level of %s" % (k, o))
        if (want and v < hi) or (not want and v > lo):
            raise Fail("kit period %d: output %s is at %.4g V at the end of the period, the function gives %d"
                       % (k, o, v, want))
    qa, qk = {}, {}
    for k in names["q"]:
        for s, dst in (("a", qa), ("k", qk)):
            q = 0.0
            for sup in ("vpwr", "vpb"):
                q -= need(vals, "q%s_%s_%d" % (s, sup, k), "charge of period %d" % k)
            dst[k] = q * vdd * 1e15   # fJ
    if not axle or not kit:
        raise Fail("no measured evaluation (library cell %d, kit cell %d)" % (len(axle), len(kit)))
    return axle, kit, qa, qk


def worst(items, key):
    """The item with the largest KEY (the first such in stream order)."""
    items = list(items)
    if not items:
        raise Fail("no value to take the worst of")
    best = items[0]
    for it in items[1:]:
        if key(it) > key(best):
            best = it
    return best


def mean(xs):
    xs = list(xs)
    if not xs:
        raise Fail("no value to take the mean of")
    return sum(xs) / len(xs)


def ratio(a, b, what):
    if not b > 0:
        raise Fail("%s of the kit cell is %r, not > 0" % (what, b))
    return a / b


def delay_target(r, rmax):
    return "met" if r <= rmax else "missed"


def kit_lib_judge(meas_ns, lib_ns, tol=KIT_LIB_TOL_REL):
    """(relative difference, pass) of the bench's kit figure against the
    kit's Liberty."""
    if not lib_ns > 0:
        raise Fail("kit Liberty delay %r is not > 0" % lib_ns)
    rel = abs(meas_ns - lib_ns) / lib_ns
    return rel, rel <= tol


# --- OpenROAD: LEF sizes and the kit's Liberty ---------------------------------------

EDGE = {"^": "rise", "v": "fall"}


def openroad_query(rundir, kitcn, d, kp, lef, cn, slew, load_pf):
    """SIZE (um) of CN and KITCN from their LEFs; the kit Liberty's delay
    of every input -> output arc, both output edges, at SLEW and LOAD_PF
    (OpenSTA's report_dcalc). Returns (sizes, lib) with lib[(input, input
    edge, output, output edge)] = ns."""
    if shutil.which("openroad") is None:
        raise Fail("missing tool: openroad")
    for k in ("tlef", "lef", "lib"):
        if not os.path.isfile(kp[k]):
            raise Fail("missing kit file %s" % kp[k])
    site = os.path.join(os.path.dirname(os.path.abspath(lef)), "axle_dh.site.lef")
    for f in (lef, site):
        if not os.path.isfile(f):
            raise Fail("missing LEF %s" % f)
    os.makedirs(rundir, exist_ok=True)
    ins, outs = d["inputs"], d["outputs"]
    v = ["module compare_kit (%s);" % ", ".join(ins + outs),
         "  input %s;" % ", ".join(ins), "  output %s;" % ", ".join(outs),
         "  %s u (%s);" % (kitcn, ", ".join(".%s(%s)" % (p, p) for p in ins + outs)), "endmodule"]
    with open(os.path.join(rundir, "compare_kit.v"), "w") as f:
        f.write("\n".join(v) + "\n")
    tcl = ["read_lef {%s}" % kp["tlef"], "read_lef {%s}" % kp["lef"], "read_lef {%s}" % site,
           "read_lef {%s}" % lef,
           "set db [ord::get_db]", "set dbu [[$db getTech] getDbUnitsPerMicron]",
           "foreach m {%s %s} {" % (cn, kitcn),
           "  set mm [$db findMaster $m]",
           "  if {$mm eq \"NULL\" || $mm eq \"\"} { puts \"NOMASTER $m\"; continue }",
           "  puts \"SIZE $m [expr {[$mm getWidth] / double($dbu)}] [expr {[$mm getHeight] / double($dbu)}]\"",
           "}",
           "read_liberty {%s}" % kp["lib"], "read_verilog compare_kit.v", "link_design compare_kit",
           "set_input_transition %.9g [get_ports {%s}]" % (slew, " ".join(ins)),
           "set_load %.9g [get_ports {%s}]" % (load_pf, " ".join(outs))]
    for i in ins:
        for o in outs:
            tcl.append("puts \"ARCS %s %s\"" % (i, o))
            tcl.append("report_dcalc -from [get_pins u/%s] -to [get_pins u/%s] -digits 6" % (i, o))
    tcl.append("puts END")
    with open(os.path.join(rundir, "compare_kit.tcl"), "w") as f:
        f.write("\n".join(tcl) + "\n")
    env = dict(os.environ, HOME=os.path.abspath(rundir))
    r = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "compare_kit.tcl"], cwd=rundir,
                       capture_output=True, text=True, env=env)
    log = r.stdout + r.stderr
    with open(os.path.join(rundir, "compare_kit.log"), "w") as f:
        f.write(log)
    if r.returncode != 0 or "\nEND" not in "\n" + log:
        raise Fail("openroad exit status %d, no END (see %s)" % (r.returncode, os.path.join(rundir, "compare_kit.log")))
    for line in log.splitlines():
        if re.match(r"^\[?(ERROR|Error)", line) or line.startswith("NOMASTER"):
            raise Fail("openroad: %s" % line.strip())
    return parse_openroad(log, [cn, kitcn], ins, outs, slew, load_pf)


def parse_openroad(log, masters, ins, outs, slew, load_pf):
    sizes, lib = {}, {}
    for m in re.finditer(r"^SIZE (\S+) ([0-9.eE+-]+) ([0-9.eE+-]+)$", log, re.M):
        sizes[m.group(1)] = (float(m.group(2)), float(m.group(3)))
    for mst in masters:
        if mst not in sizes:
            raise Fail("no LEF SIZE of %s" % mst)
    arc = None
    tr = cap = None
    for line in log.splitlines():
        m = re.match(r"^(\S+) ([\^v]) -> (\S+) ([\^v])$", line.strip())
        if m:
            arc = (m.group(1), EDGE[m.group(2)], m.group(3), EDGE[m.group(4)])
            tr = cap = None
            continue
        m = re.match(r"^\|?\s*-*\s*input_net_transition = ([0-9.eE+-]+)", line.strip())
        if m:
            tr = float(m.group(1))
            continue
        m = re.match(r"^\|?\s*total_output_net_capacitance = ([0-9.eE+-]+)", line.strip())
        if m:
            cap = float(m.group(1))
            continue
        m = re.match(r"^Delay = ([0-9.eE+-]+)$", line.strip())
        if m and arc is not None:
            if tr is None or cap is None or abs(tr - slew) > 1e-6 or abs(cap - load_pf) > 1e-7:
                raise Fail("kit Liberty arc %s %s -> %s %s read at transition %s, load %s (the bench's: %g, %g)"
                           % (arc + (tr, cap, slew, load_pf)))
            if arc in lib:
                raise Fail("kit Liberty arc %s %s -> %s %s given twice" % arc)
            lib[arc] = float(m.group(1))
            arc = None
    for i in ins:
        for o in outs:
            if not any(a[0] == i and a[2] == o for a in lib):
                raise Fail("kit Liberty: no delay of an arc %s -> %s (OpenSTA report_dcalc)" % (i, o))
    return sizes, lib


# --- the run ----------------------------------------------------------------------

def run(a, sp, pairs):
    name_drive = re.match(r"^(.+)_(\d+)$", a.cell)
    if not name_drive:
        raise Fail("cell name has no drive suffix")
    name, drive = name_drive.group(1), int(name_drive.group(2))
    corner = sp["speed"]["corner"]
    if corner not in sp["corners"]:
        raise Fail("speed.corner %s is not a corner of the specification" % corner)
    kits = sp["speed"]["kit_cells"]
    if name not in kits:
        raise Fail("speed.kit_cells names no kit cell for %s" % name)
    kitcn = "%s_%d" % (kits[name], drive)
    rmax = sp["speed"]["delay_ratio_max"].get(name)
    if rmax is None:
        raise Fail("speed.delay_ratio_max has no value for %s" % name)
    kp = kit_paths(sp, kits[name])
    for k, v in (("gds", a.kit_gds), ("spice", a.kit_spice), ("lef", a.kit_lef), ("lib", a.kit_lib)):
        if v:
            kp[k] = os.path.abspath(v)
    netlist = os.path.abspath(a.netlist or build_dir("cells", a.cell, a.cell + ".pex.spice"))
    lef = os.path.abspath(a.lef or os.path.join(ROOT, "lef", a.cell + ".lef"))
    rundir = os.path.abspath(a.rundir or build_dir("run", "compare_" + a.cell))
    load_pf = mid_load(sp, drive)
    tm = timing(sp)
    pairs += [("kit_cell", kitcn), ("corner", corner), ("vdd", sp["corners"][corner]["vdd"]),
              ("slew_ns", sp["speed"]["slew_ns"]), ("load_pf", "%.6g" % load_pf), ("period_ns", "%g" % tm["T"]),
              ("input_lead_ns", tm["lead"]), ("warmup_periods", WARMUP), ("netlist", netlist), ("lef", lef),
              ("kit_gds", kp["gds"]), ("kit_lef", kp["lef"]), ("kit_liberty", kp["lib"])]
    if not os.path.isfile(netlist):
        raise Fail("missing netlist %s" % netlist)
    d = cell_definition(a.cell)
    st = stream(d["seq"])
    pairs += [("vectors", len(d["vectors"])), ("stream", " ".join(vname(d, x) for x in st))]
    # the kit cell, extracted into the run folder by the library's flow
    kdir = os.path.join(rundir, "kit")
    if os.path.isdir(kdir):
        shutil.rmtree(kdir)
    say("%s: extracting %s from %s" % (a.cell, kitcn, kp["gds"]))
    r = subprocess.run([os.path.join(ROOT, "bin", "axle"), "extract_kit", kitcn, kp["gds"], kp["spice"], kdir],
                       capture_output=True, text=True)
    if r.returncode != 0:
        msg = [l for l in r.stderr.splitlines() if l.strip()]
        raise Fail("kit extraction failed: %s" % (msg[-1] if msg else "status %d" % r.returncode))
    kit_netlist = os.path.join(kdir, kitcn + ".pex.spice")
    if not os.path.isfile(kit_netlist):
        raise Fail("kit extraction wrote no %s" % kit_netlist)
    with open(kit_netlist) as f:
        kit_ports = subckt_ports(f.read(), kitcn)
    if not kit_ports:
        raise Fail("no '.subckt %s' line with ports in %s" % (kitcn, kit_netlist))
    pairs.append(("kit_netlist", kit_netlist))
    date, commit, kit, tools = run_name()
    pairs += [("run_date", date), ("run_commit", commit), ("run_kit", kit), ("run_tools", tools)]
    text, names, multi, toggling = deck(a.cell, d, netlist, kitcn, kit_netlist, kit_ports, sp, st, load_pf)
    say("%s: bench at %s (%d periods of %g ns)" % (a.cell, corner, len(st), tm["T"]))
    log = run_ngspice(text, rundir)
    axle, kit, qa, qk = figures(d, sp, names, meas_values(log))
    say("%s: kit Liberty and LEF sizes (OpenROAD)" % a.cell)
    sizes, lib = openroad_query(os.path.join(rundir, "openroad"), kitcn, d, kp, lef, a.cell,
                                sp["speed"]["slew_ns"], load_pf)
    return report_pairs(a.cell, kitcn, d, axle, kit, qa, qk, multi, toggling, sizes, lib, rmax)


def report_pairs(cn, kitcn, d, axle, kit, qa, qk, multi, toggling, sizes, lib, rmax,
                 tol=KIT_LIB_TOL_REL):
    """The report's figures (pairs) and its verdict from the measured values."""
    out = []
    for k, pair, w, dl in axle:
        out.append(("axle_eval_%d_%s" % (k, w), "%s %.6f" % (pair, dl)))
    out.append(("axle_evaluations", len(axle)))
    for o in d["outputs"]:
        for r in ("T", "F"):
            rail = "%s_%s" % (o, r)
            sel = [x for x in axle if x[2] == rail]
            if not sel:
                raise Fail("no evaluation raises %s" % rail)
            wr = worst(sel, key=lambda x: x[3])
            out.append(("axle_delay_%s_ns" % rail, "%.6f" % wr[3]))
    wa = worst(axle, key=lambda x: x[3])
    out += [("axle_delay_ns", "%.6f" % wa[3]), ("axle_delay_at", "%s %s" % (wa[1], wa[2]))]
    for k, pair, i, ie, o, oe, dl in kit:
        out.append(("kit_change_%d_%s" % (k, o), "%s %s %s %s %s %.6f" % (pair, i, ie, o, oe, dl)))
    out.append(("kit_changes", len(kit)))
    out.append(("kit_multi_input", " ".join(multi) if multi else "none"))
    wk = worst(kit, key=lambda x: x[6])
    out += [("kit_delay_ns", "%.6f" % wk[6]), ("kit_delay_at", "%s %s %s %s %s" % wk[1:6])]
    pair_of = {x[0]: x[1] for x in axle}
    for k in sorted(qa):
        out.append(("axle_e_fj_%d" % k, "%s %.4f" % (pair_of[k], qa[k])))
    ea = mean(qa.values())
    out += [("axle_cycles", len(qa)), ("axle_energy_fj", "%.4f" % ea)]
    tk = [k for k, _ in toggling]
    for k, pair in toggling:
        out.append(("kit_e_fj_%d" % k, "%s %.4f" % (pair, qk[k])))
    ek = mean(qk[k] for k in tk)
    out += [("kit_transitions", len(tk)), ("kit_energy_fj", "%.4f" % ek)]
    (aw, ah), (kw, kh) = sizes[cn], sizes[kitcn]
    area_a, area_k = aw * ah, kw * kh
    out += [("axle_size_um", "%.3f x %.3f" % (aw, ah)), ("kit_size_um", "%.3f x %.3f" % (kw, kh)),
            ("axle_area_um2", "%.4f" % area_a), ("kit_area_um2", "%.4f" % area_k)]
    rd = ratio(float("%.6f" % wa[3]), float("%.6f" % wk[6]), "the delay")
    re_ = ratio(float("%.4f" % ea), float("%.4f" % ek), "the energy")
    rarea = ratio(float("%.4f" % area_a), float("%.4f" % area_k), "the area")
    out += [("delay_ratio", "%.4f" % rd), ("delay_ratio_max", rmax), ("delay_target", delay_target(rd, rmax)),
            ("energy_ratio", "%.4f" % re_), ("area_ratio", "%.4f" % rarea)]
    # the kit cell against its Liberty: every arc read and the worst of
    # every arc measured (information), and the arc of the worst change
    # with its edges judged
    for arc, v in sorted(lib.items()):
        out.append(("kit_lib_%s_%s_%s_%s_ns" % arc, "%.6f" % v))
    arcs = sorted(set(x[2:6] for x in kit))
    for arc in arcs:
        if arc not in lib:
            raise Fail("kit Liberty: no delay of arc %s %s -> %s %s, a change the bench measured" % arc)
        sel = [x for x in kit if x[2:6] == arc]
        out.append(("kit_meas_%s_%s_%s_%s_ns" % arc, "%.6f" % worst(sel, key=lambda x: x[6])[6]))
    arc = wk[2:6]
    lv = lib[arc]
    rel, ok = kit_lib_judge(float("%.6f" % wk[6]), float("%.6f" % lv), tol)
    out += [("kit_lib_arc", "%s %s %s %s" % arc), ("kit_lib_ns", "%.6f" % lv),
            ("kit_lib_diff_rel", "%.4f" % rel), ("kit_lib_tol_rel", "%g" % tol),
            ("kit_lib_check", "pass" if ok else "fail")]
    if not ok:
        raise Fail("kit cell %s: the bench's worst change %s %s -> %s %s, %.6f ns, differs from the kit Liberty's"
                   " %.6f ns by %.1f %% (> %g %%)" % ((kitcn,) + arc + (wk[6], lv, 100 * rel, 100 * tol)), out)
    return out


def subckt_ports(txt, name):
    lines = txt.replace("\r", "").split("\n")
    for n, l in enumerate(lines):
        m = re.match(r"^\s*\.subckt\s+(\S+)(.*)$", l, re.I)
        if not m or m.group(1) != name:
            continue
        words = m.group(2).split()
        j = n + 1
        while j < len(lines) and lines[j].lstrip().startswith("+"):
            words += lines[j].lstrip()[1:].split()
            j += 1
        return [w for w in words if "=" not in w]
    return []


def say(msg):
    print("compare: %s" % msg, flush=True)


def remove(path):
    if os.path.lexists(path):
        os.remove(path)


# --- docs/compare.md --------------------------------------------------------------

def read_report(path):
    """The fields of a report (the shared reader), with its verdict under
    the key `verdict`; a missing or garbled report raises Fail."""
    verdict, fields, _, problem = read_any(path)
    if problem:
        raise Fail("report %s: %s" % (path, problem))
    r = {"verdict": verdict}
    r.update(fields)
    return r


def git(args):
    try:
        r = subprocess.run(["git", "-C", ROOT] + args, capture_output=True, text=True)
    except OSError:
        return None
    return r.stdout if r.returncode == 0 else None


def tool_version(cmd, pattern):
    try:
        r = subprocess.run(cmd, capture_output=True, text=True, input="")
    except OSError:
        return "not found"
    m = re.search(pattern, r.stdout + r.stderr)
    return m.group(1).strip() if m else "unknown"


def run_name():
    """The run: its date, the commit checked out (and the files of SOURCES
    with uncommitted changes), the kit, the tools."""
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    head = (git(["rev-parse", "HEAD"]) or "").strip()
    if not head:
        commit = "none (%s is not a git work tree with history)" % ROOT
    else:
        commit = head[:12]
        dirty = git(["status", "--porcelain", "--untracked-files=all", "--"] + SOURCES) or ""
        files = sorted(set(l[3:] for l in dirty.splitlines() if len(l) > 3))
        if files:
            commit += " with uncommitted changes to %s" % ", ".join(files)
    kit = "unknown"
    try:
        with open(os.path.join(kit_dir(), ".config", "nodeinfo.json")) as f:
            info = json.load(f)
        kit = "%s, sky130_fd_sc_hd %s" % (info.get("node", "?"), info.get("stdcells", {}).get("sky130_fd_sc_hd", "?")[:12])
    except (OSError, ValueError, Fail):
        pass
    tools = "ngspice %s, Magic %s, OpenROAD %s" % (
        tool_version(["ngspice", "-v"], r"ngspice-([0-9A-Za-z.+-]+)"),
        tool_version(["magic", "-dnull", "-noconsole", "--version"], r"([0-9]+\.[0-9]+\.[0-9]+)"),
        tool_version(["openroad", "-version"], r"^\s*(\S+)"))
    return date, commit, kit, tools


BODY_MARK = "## Conditions"
# the fields of a report that the file shows
DOC_FIELDS = ("cell", "kit_cell", "corner", "slew_ns", "load_pf", "period_ns", "input_lead_ns", "warmup_periods",
              "axle_delay_ns", "axle_delay_at", "kit_delay_ns", "kit_delay_at", "delay_ratio", "delay_ratio_max",
              "delay_target", "axle_energy_fj", "kit_energy_fj", "energy_ratio", "axle_area_um2", "kit_area_um2",
              "area_ratio", "kit_lib_ns", "kit_lib_diff_rel", "kit_lib_tol_rel", "run_date", "run_commit",
              "run_kit", "run_tools")


def pct(x):
    """A relative figure of a report as a percentage: 0.0430 -> 4.30"""
    return "%.2f" % (100 * float(x))


def doc(out, reports):
    """Write OUT from REPORTS; returns 'written' or 'unchanged'."""
    sp = spec()
    reps = [read_report(p) for p in reports]
    if not reps:
        raise Fail("no report")
    for p, r in zip(reports, reps):
        if r["verdict"] != "pass":
            raise Fail("report %s is a fail (%s)" % (p, r.get("error", "no error line")[:200]))
        for k in DOC_FIELDS:
            if not r.get(k):
                raise Fail("report %s has no field %s" % (p, k))
    c = sp["speed"]["corner"]
    r0 = reps[0]
    for r in reps[1:]:
        for k in ("corner", "slew_ns", "period_ns", "input_lead_ns", "warmup_periods", "kit_lib_tol_rel"):
            if r.get(k) != r0.get(k):
                raise Fail("reports differ in %s (%s, %s)" % (k, r0.get(k), r.get(k)))
    body = [BODY_MARK,
            "",
            "- Corner %s; input and CLK transition %s ns (20 %% to 80 %%); each output" % (c, r0["slew_ns"]),
            "  loaded by the drive's middle table load (the specification, section 6); clock",
            "  period %s ns, input rails rising %s ns before CLK; %s warm-up periods, then"
            % (r0["period_ns"], r0["input_lead_ns"], r0["warmup_periods"]),
            "  every ordered pair of input vectors once (the stream of section 7).",
            "- Library cell: CLK 50 % to the 50 % point of the output rail that the function",
            "  raises, in the clocked steady state; the worst over every ordered pair of input",
            "  vectors. Energy per cycle: VDD times the charge from VPWR and VPB over one",
            "  period (precharge, then evaluate), the mean over the ordered pairs.",
            "- Kit cell, extracted from the kit's GDS by the same Magic flow (parasitic",
            "  capacitance): the same vector stream as single-rail inputs, each input",
            "  changing when the dual-rail input rail would rise; input 50 % to output 50 %,",
            "  the worst over every single-input change that toggles the output (a change of",
            "  two inputs is in the stream but its delay is not measured). Energy per output",
            "  transition: the mean over the periods whose change toggles the output.",
            "- Area: each LEF `SIZE`. Ratios: library cell over kit cell.",
            "- The kit cell's worst change against the kit's own Liberty (OpenSTA, same",
            "  transition and load, same arc and edges): within %s %% of the Liberty figure."
            % ("%g" % (100 * float(r0["kit_lib_tol_rel"]))),
            "",
            "## Figures",
            "",
            "| cell | kit cell | load (pF) | delay (ns) | kit delay (ns) | ratio | target | energy (fJ/cycle) | kit energy (fJ/transition) | ratio | area (um2) | kit area (um2) | ratio |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    notes = []
    for r in reps:
        body.append("| %s | %s | %s | %s | %s | %s | <= %s: %s | %s | %s | %s | %s | %s | %s |" % (
            r["cell"], r["kit_cell"], r["load_pf"], r["axle_delay_ns"], r["kit_delay_ns"], r["delay_ratio"],
            r["delay_ratio_max"], r["delay_target"], r["axle_energy_fj"], r["kit_energy_fj"],
            r["energy_ratio"], r["axle_area_um2"], r["kit_area_um2"], r["area_ratio"]))
        notes.append("- %s: worst evaluation %s; kit cell %s: worst change %s, the kit's Liberty gives"
                     " %s ns for that arc and its edges (%s %% apart)." % (
                         r["cell"], r["axle_delay_at"], r["kit_cell"], r["kit_delay_at"],
                         r["kit_lib_ns"], pct(r["kit_lib_diff_rel"])))
        if r["delay_target"] != "met":
            notes.append("- %s misses the target: delay %s ns, above %s times the kit cell's %s ns"
                         " (%s); listed on the unmet list." % (
                             r["cell"], r["axle_delay_ns"], r["delay_ratio_max"], r["kit_delay_ns"],
                             r["kit_cell"]))
    body += ["", "## Notes", ""] + notes
    body_text = "\n".join(body) + "\n"
    if os.path.isfile(out):
        with open(out) as f:
            old = f.read()
        k = old.find("\n" + BODY_MARK + "\n")
        if k >= 0 and old[k + 1:] == body_text:
            return "unchanged"
    runs = []
    for r in reps:
        line = "- %s, `make compare` at %s, commit %s" % (r["run_date"], r["corner"], r["run_commit"])
        line2 = "- kit %s; %s" % (r["run_kit"], r["run_tools"])
        for x in (line, line2):
            if x not in runs:
                runs.append(x)
    head = ["# Speed, energy and area beside the kit",
            "",
            "Written by `make compare` (scripts/compare.py; `make check` runs it) from the",
            "reports `build/reports/compare/<cell>.rpt`: the comparison of the specification,",
            "section 16.",
            "",
            "## Run",
            ""]
    head += runs
    head += ["",
             "These lines name the run that made the figures below. A later run whose",
             "figures and conditions are the same leaves this file as it is, so the file",
             "changes only where the figures change.",
             ""]
    text = "\n".join(head) + "\n" + body_text
    tmp = out + ".tmp%d" % os.getpid()
    with open(tmp, "w") as f:
        f.write(text)
    os.replace(tmp, out)
    return "written"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["--doc"]:
        if len(argv) < 3:
            print("compare: usage: compare.py --doc OUT.md REPORT...", file=sys.stderr)
            return 2
        try:
            how = doc(argv[1], argv[2:])
        except Fail as e:
            print("compare: %s: %s" % (argv[1], e), file=sys.stderr)
            return 1
        say("%s: %s" % (argv[1], how if how == "written" else "figures unchanged, left as it is"))
        return 0
    # the old report goes first, before the arguments are checked
    ap0 = argparse.ArgumentParser(add_help=False)
    ap0.add_argument("--report")
    ap0.add_argument("--cell")
    a0, _ = ap0.parse_known_args(argv)
    if a0.report:
        remove(a0.report)
    elif a0.cell:
        remove(build_dir("reports", "compare", a0.cell + ".rpt"))
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--cell", required=True)
    for o in ("--netlist", "--lef", "--kit-gds", "--kit-spice", "--kit-lef", "--kit-lib", "--report", "--rundir"):
        ap.add_argument(o)
    a = ap.parse_args(argv)
    report = a.report or build_dir("reports", "compare", a.cell + ".rpt")
    remove(report)
    pairs = [("cell", a.cell)]
    try:
        sp = spec()
        pairs += run(a, sp, pairs)
        write_report(report, "pass", pairs)
        say("%s: pass (%s)" % (a.cell, report))
        return 0
    except Exception as e:   # noqa: BLE001 (a crash is a failed run with its report)
        if isinstance(e, Fail):
            msg = str(e.args[0])
            if len(e.args) > 1:
                pairs += e.args[1]
        else:
            msg = "%s: %s" % (type(e).__name__, e)
        write_report(report, "fail", pairs + [("error", "cell %s: %s" % (a.cell, msg))])
        print("compare: cell %s: %s (report %s)" % (a.cell, msg, report), file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
