"""blocksim.py -- the block works after extraction (the specification,
section 10.2; gate G12): ngspice on Magic's extraction of the routed GDS
(parasitic capacitance), judged phase by phase against the block's Verilog
model run by Icarus Verilog, and the latest output-rail arrival against
OpenSTA's worst path to the same output.

    python3 blocksim.py run --block B --corner C --spec SPEC --netlist PEX
            --verilog BLOCK_V --cells CELL_V... --sta FIGS --sdc SDC --out RPT
            --dir RUNDIR
        writes RUNDIR/deck.sp and runs ngspice there (batch, one thread,
        HOME set to RUNDIR, the kit's spinit as .spiceinit, the models
        loaded once), writes RUNDIR/tb.v and runs iverilog/vvp on it with
        the block's Verilog model and the cell models, then judges.
    python3 blocksim.py judge --block B --corner C --spec SPEC --wave WAVE
            --model SAMPLES --verilog BLOCK_V --sta FIGS --sdc SDC --out RPT
        the judgement alone, on files written earlier (or test cases).

Stimulus (the clocked return-to-zero stream of the specification, section
7, on the block's primary inputs): CLK period functional.period_ns of the
corner, 50 % duty, precharge first (period k: precharge kT .. kT + T/2,
evaluate kT + T/2 .. (k+1)T, at CLK's 50 % points); one rail of each
dual-rail input rises and falls when CLK falls; every edge a linear ramp
whose 20 % to 80 % time is functional.input_slew_ns (the Liberty's slew
thresholds); each output rail loaded by sdc.output_load_pf.
Vectors: every input vector in counting order (first input the most
significant bit) when there are at most block.sim_vectors of them, else
block.sim_vectors vectors drawn once by a fixed seed.
Two cases follow each other in one transient:
  lead  the input rails rise functional.input_lead_ns before CLK rises (as
        in section 7): the arrival is timed from CLK;
  sdc   the input rails rise sdc.input_delay_ns after CLK rises (the SDC's
        input delay: the gates evaluate domino style as their inputs come).
Warm-up: each vector is driven for WARMUP (2) full periods before its
measured period, so that the measured evaluation follows two full clock
periods of the same stimulus (the specification, section 6: the clocked
steady state). The arrival of the measured period is compared with the
arrival one period earlier: they must agree within the regeneration
tolerance of G8 (liberty.regen_tol_rel, regen_tol_abs_ns), as the
characterization's steady-state check does; a larger change fails.

Functional match: every phase of the whole transient (warm-up periods
included, so each change of vector is judged too), both rails of every
output: in the last functional.window_pct_of_phase % of the phase each rail
is valid (high >= high_min_frac_vdd * VDD, low <= low_max_frac_vdd * VDD)
and equals the Verilog model's value sampled at the window's start and
1 ps before its end (both samples equal, 0 or 1; in evaluate exactly one
rail of each output high, in precharge none); the rail the model holds low
stays <= losing_rail_max_frac_vdd * VDD over the whole evaluate phase.

Arrival: CLK's rising 50 % crossing to the first rising 50 % crossing of
the rail the model raises, in the same evaluate phase (linear interpolation
between ngspice's time points; the step is at most 5 ps). The latest over
the measured periods, per case and output rail, is compared with OpenSTA's
worst rise arrival at the same output port (flow/common/sta.tcl:
arrival_<case>_<port>_ns, at the same input delay: -input_lead_ns for lead,
sdc.input_delay_ns for sdc). Tolerance: block.sta_vs_sim_tol is a number
without a unit (every time in spec.json carries _ns), so it is read as a
fraction of OpenSTA's arrival: |sim - sta| <= sta_vs_sim_tol * sta, on
either side. OpenSTA's figure is the sign-off figure, with the SDC's late
derate (derate.late) on every cell and net delay of the path (the input
delay is not derated); the simulation has no derate. The report gives the
derates and OpenSTA's arrival without them (underated) beside it. The two
sides differ in these conditions, which the report names: OpenSTA times CLK
at the SDC's sdc.clock.transition_ns and the wires with the SPEF of the
corner's RC corner; the simulation drives CLK at functional.input_slew_ns
and has Magic's extraction (capacitance only, one set for both corners).

Report (`key: value`, first line `verdict: pass|fail`, last `end: blocksim`)
carries every figure its verdict rests on; scripts/summary.py re-judges it.
A check that cannot run (missing tool or file, ngspice error, waveform
short of the stimulus's end, a rail missing, an unparsed line, a missing or
garbled STA figure) fails. Exit status 0 when the report was written.
"""
import argparse
import json
import math
import os
import random
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))), "scripts"))
from axle_report import read_figures, write_report  # noqa: E402  (the shared reader and writer)

WARMUP = 2            # full periods of the same vector before the measured one
CASES = ("lead", "sdc")
MAX_STEP_NS = 0.005   # ngspice's largest time step
SEED = 1              # the vector draw when a block has more than block.sim_vectors vectors
MODEL_EPS_NS = 0.001  # the model's second sample, this much before the window's end
NGSPICE_BAD = re.compile(r"(^|\s)error|could not find|singular matrix|timestep too small|"
                         r"simulation interrupted|unknown (subckt|model|parameter)|no such vector|"
                         r"can't find|not a valid|ignored|undefined", re.I)


class Fail(Exception):
    """A check that cannot run: one line naming the block, the file and the value."""


# ---------------------------------------------------------------------------
# the block's ports (its Verilog model)
# ---------------------------------------------------------------------------
def block_ports(vfile, block, clock):
    """(inputs, outputs): dual-rail base names in port order, from the
    module BLOCK of VFILE (`input`/`output` declarations of scalars)."""
    if not os.path.isfile(vfile):
        raise Fail("block %s: missing Verilog model %s" % (block, vfile))
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", open(vfile).read(), flags=re.S)
    m = re.search(r"\bmodule\s+%s\s*\(([^)]*)\)\s*;(.*?)\bendmodule" % re.escape(block), text, re.S)
    if not m:
        raise Fail("block %s: no module %s in %s" % (block, block, vfile))
    order = [p.strip() for p in m.group(1).split(",") if p.strip()]
    dirs = {}
    for d, names in re.findall(r"\b(input|output)\b([^;]*);", m.group(2)):
        if "[" in names:
            raise Fail("block %s: bus port in %s: %s" % (block, vfile, names.strip()))
        for n in names.split(","):
            dirs[n.strip()] = d
    ins, outs = [], []
    for p in order:
        if p not in dirs:
            raise Fail("block %s: port %s of %s has no direction" % (block, p, vfile))
        if p == clock:
            continue
        if not re.match(r"^\w+_[TF]$", p):
            raise Fail("block %s: port %s of %s is not a dual-rail rail (<name>_T, <name>_F)" % (block, p, vfile))
        base = p[:-2]
        lst = ins if dirs[p] == "input" else outs
        if base not in lst:
            lst.append(base)
    if clock not in dirs or dirs[clock] != "input":
        raise Fail("block %s: no input %s in %s" % (block, clock, vfile))
    for base in ins + outs:
        for r in ("_T", "_F"):
            if base + r not in dirs:
                raise Fail("block %s: rail %s%s missing in %s" % (block, base, r, vfile))
    if not ins or not outs:
        raise Fail("block %s: no dual-rail input or output in %s" % (block, vfile))
    return ins, outs


def vectors(spec, nin):
    """The fixed vector list: every vector in counting order, or
    block.sim_vectors of them drawn by a fixed seed."""
    n = spec["block"]["sim_vectors"]
    if 2 ** nin <= n:
        return [format(i, "0%db" % nin) for i in range(2 ** nin)]
    rng = random.Random(SEED)
    return [format(i, "0%db" % nin) for i in sorted(rng.sample(range(2 ** nin), n))]


# ---------------------------------------------------------------------------
# the stimulus
# ---------------------------------------------------------------------------
def conditions(spec, corner):
    if corner not in spec["corners"]:
        raise Fail("corner %s is not in the specification" % corner)
    fn = spec["functional"]
    if corner not in fn["period_ns"]:
        raise Fail("corner %s: the specification gives no functional.period_ns" % corner)
    T = float(fn["period_ns"][corner])
    vdd = float(spec["corners"][corner]["vdd"])
    frac = (spec["liberty"]["slew_upper_pct"] - spec["liberty"]["slew_lower_pct"]) / 100.0
    return dict(T=T, vdd=vdd, ramp=fn["input_slew_ns"] / frac, slew=fn["input_slew_ns"],
                lead=fn["input_lead_ns"], delay=spec["sdc"]["input_delay_ns"],
                win=fn["window_pct_of_phase"] / 100.0 * T / 2.0,
                hi=fn["high_min_frac_vdd"] * vdd, lo=fn["low_max_frac_vdd"] * vdd,
                lose=fn["losing_rail_max_frac_vdd"] * vdd, load=spec["sdc"]["output_load_pf"])


def schedule(spec, corner, nin):
    """The periods in order: dicts k, case, vec, rep (0 .. WARMUP; WARMUP is
    the measured one), t0, t_rise, t_fall, t_in (ns, 50 % points)."""
    c = conditions(spec, corner)
    T = c["T"]
    out = []
    k = 0
    for case in CASES:
        for v in vectors(spec, nin):
            for rep in range(WARMUP + 1):
                tr = k * T + T / 2.0
                t_in = tr - c["lead"] if case == "lead" else tr + c["delay"]
                out.append(dict(k=k, case=case, vec=v, rep=rep, t0=k * T, t_rise=tr, t_fall=(k + 1) * T,
                                t_in=t_in))
                k += 1
    return out


def tstop(spec, corner, nin):
    c = conditions(spec, corner)
    return len(schedule(spec, corner, nin)) * c["T"] + c["T"] / 2.0


def phases(spec, corner, nin):
    """(kind, k, start, end, period) for every phase; the last precharge
    follows the last evaluate."""
    T = conditions(spec, corner)["T"]
    per = schedule(spec, corner, nin)
    out = []
    for p in per:
        out.append(("precharge", p["k"], p["t0"], p["t_rise"], p))
        out.append(("evaluate", p["k"], p["t_rise"], p["t_fall"], p))
    n = len(per)
    out.append(("precharge", n, n * T, n * T + T / 2.0, None))
    return out


def rail_edges(spec, corner, ins):
    """name -> list of (t50_rise, t50_fall) for CLK and every input rail."""
    clk = spec["sdc"]["clock"]["port"]
    ed = {clk: []}
    for i in ins:
        ed[i + "_T"] = []
        ed[i + "_F"] = []
    for p in schedule(spec, corner, len(ins)):
        ed[clk].append((p["t_rise"], p["t_fall"]))
        for i, b in zip(ins, p["vec"]):
            ed[i + ("_T" if b == "1" else "_F")].append((p["t_in"], p["t_fall"]))
    return ed


def pwl(edges, vdd, ramp):
    pts = [(0.0, 0.0)]
    for r, f in edges:
        pts += [(r - ramp / 2, 0.0), (r + ramp / 2, vdd), (f - ramp / 2, vdd), (f + ramp / 2, 0.0)]
    words = ["%.6fn %.6g" % p for p in pts]
    lines, cur = [], "pwl("
    for w in words:
        if len(cur) + len(w) > 100:
            lines.append(cur)
            cur = "+"
        cur += " " + w
    lines.append(cur + " )")
    return "\n".join(lines)


def subckt_ports(netlist, name):
    lines = open(netlist).read().split("\n")
    for i, l in enumerate(lines):
        t = l.split()
        if len(t) >= 2 and t[0].lower() == ".subckt" and t[1] == name:
            words = t[2:]
            j = i + 1
            while j < len(lines) and lines[j].startswith("+"):
                words += lines[j][1:].split()
                j += 1
            return [w for w in words if "=" not in w]
    return None


def deck(spec, corner, block, netlist, ins, outs, wave):
    c = conditions(spec, corner)
    clk = spec["sdc"]["clock"]["port"]
    ports = subckt_ports(netlist, block)
    if not ports:
        raise Fail("block %s: no '.subckt %s' line in %s" % (block, block, netlist))
    known = {clk, "VPWR", "VGND"} | {b + r for b in ins + outs for r in ("_T", "_F")}
    for p in ports:
        if p not in known:
            raise Fail("block %s: port %s of %s is no rail, clock or supply of the block" % (block, p, netlist))
    for p in sorted(known):
        if p not in ports:
            raise Fail("block %s: the extraction %s has no port %s" % (block, netlist, p))
    lib = os.path.join(os.environ.get("PDK_ROOT", ""), os.environ.get("AXLE_PDK", "sky130A"),
                       "libs.tech", "combined", "sky130.lib.spice")
    if not os.path.isfile(lib):
        raise Fail("corner %s: missing model library %s" % (corner, lib))
    cs = spec["corners"][corner]
    L = ["* blocksim: %s at %s, written by flow/common/blocksim.py (the specification," % (block, corner),
         "* section 10.2): the clocked return-to-zero stream of section 7 on the",
         "* block's primary inputs, cases %s, every vector after %d warm-up periods." % (" and ".join(CASES), WARMUP),
         '.lib "%s" %s' % (lib, cs["models"]),
         '.include "%s"' % os.path.abspath(netlist),
         ".temp %g" % cs["temp_c"],
         ".options method=gear",
         "vvpwr VPWR 0 %g" % c["vdd"],
         "vvgnd VGND 0 0"]
    for name, e in rail_edges(spec, corner, ins).items():
        L.append("v%s %s 0 %s" % (name.lower(), name, pwl(e, c["vdd"], c["ramp"])))
    for o in outs:
        for r in ("_T", "_F"):
            L.append("cl_%s %s 0 %gp" % ((o + r).lower(), o + r, c["load"]))
    L.append("xblk %s %s" % (" ".join(ports), block))
    vecs = ["v(%s)" % clk.lower()] + ["v(%s)" % (o + r).lower() for o in outs for r in ("_T", "_F")]
    L += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
          "tran 0.001n %.6gn 0 %gn" % (tstop(spec, corner, len(ins)), MAX_STEP_NS),
          "wrdata %s %s" % (wave, " ".join(vecs)), "quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


# ---------------------------------------------------------------------------
# the Verilog model (Icarus Verilog)
# ---------------------------------------------------------------------------
def testbench(spec, corner, block, ins, outs):
    """A testbench driving the same 50 % edges, printing the output rails
    at the start of every judged window and MODEL_EPS_NS before its end."""
    c = conditions(spec, corner)
    clk = spec["sdc"]["clock"]["port"]
    fs = 1e6  # fs per ns
    ev = []
    for name, e in rail_edges(spec, corner, ins).items():
        for r, f in e:
            ev.append((int(round(r * fs)), 1, "%s = 1'b1;" % name))
            ev.append((int(round(f * fs)), 1, "%s = 1'b0;" % name))
    rails = [o + r for o in outs for r in ("_T", "_F")]
    fmt = "%0t" + " %b" * len(rails)
    for kind, k, s, e, p in phases(spec, corner, len(ins)):
        for t in (e - c["win"], e - MODEL_EPS_NS):
            ev.append((int(round(t * fs)), 2, '$display("%s", $realtime, %s);' % (fmt, ", ".join(rails))))
    ev.sort(key=lambda x: (x[0], x[1]))
    sigs = [clk] + [i + r for i in ins for r in ("_T", "_F")]
    L = ["// written by flow/common/blocksim.py: %s at %s, the stimulus of the ngspice deck" % (block, corner),
         "`timescale 1ns / 1fs",
         "module tb;",
         "  reg %s;" % ", ".join(sigs),
         "  wire %s;" % ", ".join(rails),
         "  %s dut (%s);" % (block, ", ".join(".%s(%s)" % (s, s) for s in sigs + rails)),
         "  initial begin",
         '    $timeformat(-9, 6, "", 1);',
         '    $display("time %s");' % " ".join(rails)]
    L += ["    %s = 1'b0;" % s for s in sigs]
    now = 0
    for t, _, stmt in ev:
        if t > now:
            L.append("    #%.6f;" % ((t - now) / fs))
            now = t
        L.append("    " + stmt)
    L += ["    $finish;", "  end", "endmodule"]
    return "\n".join(L) + "\n"


def read_model(path, rails, block):
    """[(t_ns, {rail: '0'|'1'|'x'...})] from the testbench's output."""
    if not os.path.isfile(path):
        raise Fail("block %s: missing model samples %s" % (block, path))
    lines = [l for l in open(path).read().split("\n") if l.strip()]
    if not lines or lines[0].split() != ["time"] + rails:
        raise Fail("block %s: model samples %s: header is not 'time %s'" % (block, path, " ".join(rails)))
    out = []
    for n, l in enumerate(lines[1:], start=2):
        w = l.split()
        if len(w) != len(rails) + 1:
            raise Fail("block %s: model samples %s: unparsed line %d: '%s'" % (block, path, n, l[:60]))
        try:
            t = float(w[0])
        except ValueError:
            raise Fail("block %s: model samples %s: unparsed line %d: '%s'" % (block, path, n, l[:60]))
        out.append((t, dict(zip(rails, w[1:]))))
    return out


# ---------------------------------------------------------------------------
# the waveform
# ---------------------------------------------------------------------------
def read_wave(path, block):
    """dict name -> list (the first column is 'time', in seconds)."""
    if not os.path.isfile(path):
        raise Fail("block %s: missing waveform %s" % (block, path))
    with open(path) as fh:
        head = fh.readline().split()
        if len(head) < 2 or re.match(r"^[-+0-9.]", head[0]):
            raise Fail("block %s: waveform %s has no header line" % (block, path))
        names = [h.lower() for h in head]
        cols = [[] for _ in names]
        for n, l in enumerate(fh, start=2):
            w = l.split()
            if not w:
                continue
            if len(w) != len(names):
                raise Fail("block %s: waveform %s: line %d has %d values, the header %d"
                           % (block, path, n, len(w), len(names)))
            try:
                vals = [float(x) for x in w]
            except ValueError:
                raise Fail("block %s: waveform %s: unparsed line %d: '%s'" % (block, path, n, l.strip()[:60]))
            for c, v in zip(cols, vals):
                c.append(v)
    w = dict(zip(names, cols))
    t = w[names[0]]
    if not t:
        raise Fail("block %s: waveform %s holds no point" % (block, path))
    for a, b in zip(t, t[1:]):
        if b < a:
            raise Fail("block %s: waveform %s: time runs back at %.6g s" % (block, path, b))
    w["time"] = [x * 1e9 for x in t]
    return w


def at(t, v, x):
    """v at time x (linear between points; t sorted)."""
    lo, hi = 0, len(t) - 1
    if x <= t[0]:
        return v[0]
    if x >= t[hi]:
        return v[hi]
    while hi - lo > 1:
        m = (lo + hi) // 2
        if t[m] <= x:
            lo = m
        else:
            hi = m
    if t[hi] == t[lo]:
        return v[hi]
    return v[lo] + (v[hi] - v[lo]) * (x - t[lo]) / (t[hi] - t[lo])


def index_after(t, x):
    lo, hi = 0, len(t)
    while lo < hi:
        m = (lo + hi) // 2
        if t[m] <= x:
            lo = m + 1
        else:
            hi = m
    return lo


def extrema(t, v, a, b):
    """(min, max) of v over [a, b], the interpolated ends included."""
    vals = [at(t, v, a), at(t, v, b)]
    i = index_after(t, a)
    while i < len(t) and t[i] < b:
        vals.append(v[i])
        i += 1
    return min(vals), max(vals)


def rise_cross(t, v, level, a, b):
    """First time in [a, b] at which v rises through LEVEL; None if none."""
    i = max(index_after(t, a) - 1, 0)
    while i + 1 < len(t) and t[i] <= b:
        v0, v1 = v[i], v[i + 1]
        if v0 < level <= v1 and v1 != v0:
            x = t[i] + (t[i + 1] - t[i]) * (level - v0) / (v1 - v0)
            if a <= x <= b:
                return x
        i += 1
    return None


# ---------------------------------------------------------------------------
# OpenSTA's figures
# ---------------------------------------------------------------------------
def read_sta(path, block):
    """OpenSTA's figures (flow/common/sta.tcl), read by the shared reader."""
    if not os.path.isfile(path):
        raise Fail("block %s: missing STA figures %s" % (block, path))
    fig, problem = read_figures(path, "sta")
    if problem:
        raise Fail("block %s: STA figures: %s" % (block, problem))
    return fig


def sta_number(fig, key, path, block):
    if key not in fig:
        raise Fail("block %s: STA figures %s: no figure %s" % (block, path, key))
    try:
        x = float(fig[key])
    except ValueError:
        raise Fail("block %s: STA figures %s: %s is not a number: '%s'" % (block, path, key, fig[key]))
    if not math.isfinite(x):
        raise Fail("block %s: STA figures %s: %s is not finite: '%s'" % (block, path, key, fig[key]))
    return x


def sdc_derates(path, block, clock):
    """(early, late, clock transition) of the SDC's set_timing_derate and
    set_input_transition ... [get_ports CLOCK] lines."""
    if not os.path.isfile(path):
        raise Fail("block %s: missing SDC %s" % (block, path))
    d = {}
    for l in open(path):
        w = l.split()
        try:
            if len(w) == 3 and w[0] == "set_timing_derate" and w[1] in ("-early", "-late"):
                d[w[1][1:]] = float(w[2])
            if len(w) == 4 and w[0] == "set_input_transition" and w[2:] == ["[get_ports", clock + "]"]:
                d["clock"] = float(w[1])
        except ValueError:
            raise Fail("block %s: SDC %s: unparsed line '%s'" % (block, path, l.strip()[:60]))
    for k, what in (("early", "set_timing_derate -early"), ("late", "set_timing_derate -late"),
                    ("clock", "set_input_transition of " + clock)):
        if k not in d:
            raise Fail("block %s: SDC %s has no %s" % (block, path, what))
    return d["early"], d["late"], d["clock"]


# ---------------------------------------------------------------------------
# the judgement
# ---------------------------------------------------------------------------
def f6(x):
    return "%.6f" % x


def judge(spec, block, corner, wave_path, model_path, vfile, sta_path, sdc_path, extra=()):
    """Returns (verdict, [(key, value)], why)."""
    clk = spec["sdc"]["clock"]["port"]
    c = conditions(spec, corner)
    tol = float(spec["block"]["sta_vs_sim_tol"])
    ins, outs = block_ports(vfile, block, clk)
    rails = [o + r for o in outs for r in ("_T", "_F")]
    per = schedule(spec, corner, len(ins))
    ph = phases(spec, corner, len(ins))
    why = []
    figs = [("block", block), ("corner", corner), ("vdd", "%g" % c["vdd"])] + list(extra) + [
        ("waveform", wave_path), ("model_samples", model_path), ("verilog", vfile),
        ("inputs", " ".join(ins)), ("outputs", " ".join(outs)),
        ("period_ns", "%g" % c["T"]), ("input_slew_ns", "%g" % c["slew"]),
        ("input_lead_ns", "%g" % c["lead"]), ("input_delay_ns", "%g" % c["delay"]),
        ("output_load_pf", "%g" % c["load"]), ("window_ns", "%.6g" % c["win"]),
        ("high_min_v", "%.6g" % c["hi"]), ("low_max_v", "%.6g" % c["lo"]),
        ("losing_max_v", "%.6g" % c["lose"])]
    vecs = vectors(spec, len(ins))
    figs += [("vectors", len(vecs)), ("vector_order", " ".join(vecs)), ("warmup_periods", WARMUP),
             ("cases", " ".join(CASES)), ("periods", len(per))]

    w = read_wave(wave_path, block)
    t = w["time"]
    end = tstop(spec, corner, len(ins))
    if t[-1] < end - 1e-6:
        raise Fail("block %s: waveform %s ends at %.4f ns, before the stimulus ends at %.4f ns"
                   % (block, wave_path, t[-1], end))
    for r in [clk] + rails:
        if "v(%s)" % r.lower() not in w:
            raise Fail("block %s: waveform %s has no v(%s)" % (block, wave_path, r.lower()))
    vc = w["v(%s)" % clk.lower()]
    vr = {r: w["v(%s)" % r.lower()] for r in rails}

    # the model's value of each rail in each judged window
    samples = read_model(model_path, rails, block)
    want = 2 * len(ph)
    if len(samples) != want:
        raise Fail("block %s: model samples %s: %d samples, the stimulus judges %d"
                   % (block, model_path, len(samples), want))
    model = []
    for n, (kind, k, s, e, p) in enumerate(ph):
        (ta, a), (tb, b) = samples[2 * n], samples[2 * n + 1]
        if abs(ta - (e - c["win"])) > 1e-5 or abs(tb - (e - MODEL_EPS_NS)) > 1e-5:
            raise Fail("block %s: model samples %s: %s %d sampled at %.6f and %.6f ns, not %.6f and %.6f"
                       % (block, model_path, kind, k, ta, tb, e - c["win"], e - MODEL_EPS_NS))
        model.append((a, b))

    # every phase, both rails of every output
    nph = failed = 0
    first = "none"
    min_high = max_low = max_lose = None
    for (kind, k, s, e, p), (ma, mb) in zip(ph, model):
        ws = e - c["win"]
        for o in outs:
            nph += 1
            bad = []
            exp = {}
            for r in (o + "_T", o + "_F"):
                if ma[r] not in ("0", "1") or ma[r] != mb[r]:
                    bad.append("model %s is %s then %s in the window" % (r, ma[r], mb[r]))
                exp[r] = ma[r]
            if not bad:
                highs = [r for r in exp if exp[r] == "1"]
                if kind == "precharge" and highs:
                    bad.append("model holds %s high in precharge" % highs[0])
                if kind == "evaluate" and len(highs) != 1:
                    bad.append("model holds %d rails of %s high in evaluate" % (len(highs), o))
            for r in (o + "_T", o + "_F"):
                if exp[r] not in ("0", "1"):
                    continue
                lo, hi = extrema(t, vr[r], ws, e)
                if exp[r] == "1":
                    min_high = lo if min_high is None else min(min_high, lo)
                    if lo < c["hi"]:
                        bad.append("%s at %.4f V < %.4f V (model 1)" % (r, lo, c["hi"]))
                else:
                    max_low = hi if max_low is None else max(max_low, hi)
                    if hi > c["lo"]:
                        bad.append("%s at %.4f V > %.4f V (model 0)" % (r, hi, c["lo"]))
                    if kind == "evaluate":
                        _, lh = extrema(t, vr[r], s, e)
                        max_lose = lh if max_lose is None else max(max_lose, lh)
                        if lh > c["lose"]:
                            bad.append("losing rail %s reaches %.4f V > %.4f V" % (r, lh, c["lose"]))
            if bad:
                failed += 1
                if first == "none":
                    v = " vector %s case %s" % (p["vec"], p["case"]) if p else ""
                    first = "%s %d%s (%.4f..%.4f ns): %s" % (kind, k, v, ws, e, "; ".join(bad))
    figs += [("phases", nph), ("phases_failed", failed),
             ("min_high_v", "none" if min_high is None else f6(min_high)),
             ("max_low_v", "none" if max_low is None else f6(max_low)),
             ("max_losing_v", "none" if max_lose is None else f6(max_lose)), ("first_failure", first)]
    if failed:
        why.append("%d of %d phases failed; first: %s" % (failed, nph, first))
    if nph != len(ph) * len(outs):
        why.append("%d phases judged, the stimulus has %d" % (nph, len(ph) * len(outs)))

    # arrivals: the measured period and the one before it
    ev = {(kind, k): (ma, mb) for (kind, k, s, e, p), (ma, mb) in zip(ph, model)}
    arr = {}        # (case, rail) -> [(ns, vec)]
    lines = []
    steady_worst = 0.0
    unsteady = []
    for p in per:
        if p["rep"] != WARMUP:
            continue
        vals = {}
        for q in (p, per[p["k"] - 1]):
            tc = rise_cross(t, vc, c["vdd"] / 2, q["t0"], q["t_fall"])
            if tc is None:
                raise Fail("block %s: waveform %s: CLK does not rise in period %d" % (block, wave_path, q["k"]))
            for o in outs:
                ma = ev[("evaluate", q["k"])][0]
                win = [r for r in (o + "_T", o + "_F") if ma[r] == "1"]
                if len(win) != 1:
                    vals.setdefault(o, {})[q["k"]] = None
                    continue
                r = win[0]
                tx = rise_cross(t, vr[r], c["vdd"] / 2, tc, q["t_fall"])
                vals.setdefault(o, {})[q["k"]] = None if tx is None else (r, tx - tc)
        for o in outs:
            cur, prev = vals[o][p["k"]], vals[o][p["k"] - 1]
            key = "arrival_%s_%s_%s" % (p["case"], p["vec"], o)
            if cur is None or prev is None or cur[0] != prev[0]:
                why.append("%s: no rising %s in the measured period %d or the one before"
                           % (key, "rail of " + o, p["k"]))
                lines.append((key, "none"))
                continue
            r, a = cur
            d = abs(a - prev[1])
            allow = max(spec["liberty"]["regen_tol_rel"] * abs(a), spec["liberty"]["regen_tol_abs_ns"])
            steady_worst = max(steady_worst, d)
            if d > allow:
                unsteady.append("%s %s: %.6f ns, one period earlier %.6f ns" % (key, r, a, prev[1]))
            lines.append((key, "%s %s %s" % (r, f6(a), f6(prev[1]))))
            arr.setdefault((p["case"], r), []).append((a, p["vec"]))
    figs += [("arrivals", len(lines))] + lines
    figs += [("steady_tol_rel", "%g" % spec["liberty"]["regen_tol_rel"]),
             ("steady_tol_abs_ns", "%g" % spec["liberty"]["regen_tol_abs_ns"]),
             ("steady_worst_change_ns", f6(steady_worst)), ("steady_failed", len(unsteady))]
    if unsteady:
        why.append("not in the steady state: %s" % unsteady[0])

    # against OpenSTA (a figure that cannot be read fails the comparison,
    # the functional figures above stay in the report)
    try:
        ncmp, nbad = compare(spec, corner, c, sta_path, sdc_path, block, rails, arr, figs, why)
    except Fail as e:
        ncmp, nbad = 0, 0
        figs.append(("sta_error", str(e)))
        why.append(str(e))
    figs += [("comparisons", ncmp), ("comparisons_failed", nbad)]
    return ("pass" if not why else "fail"), figs, why


def compare(spec, corner, c, sta_path, sdc_path, block, rails, arr, figs, why):
    """The latest simulated arrival per case and output rail against
    OpenSTA's; appends figures and reasons; returns (compared, failed)."""
    tol = float(spec["block"]["sta_vs_sim_tol"])
    early, late, ctr = sdc_derates(sdc_path, block, spec["sdc"]["clock"]["port"])
    if not (math.isclose(early, spec["derate"]["early"]) and math.isclose(late, spec["derate"]["late"])):
        why.append("SDC %s derates early %g late %g, the specification's are %g and %g"
                   % (sdc_path, early, late, spec["derate"]["early"], spec["derate"]["late"]))
    sta = read_sta(sta_path, block)
    if sta.get("corner") != corner:
        raise Fail("block %s: STA figures %s are for corner '%s', not %s" % (block, sta_path, sta.get("corner"), corner))
    figs += [("sta_figures", sta_path), ("liberty", sta.get("liberty", "unknown")),
             ("sdc", sdc_path), ("derate_early", "%g" % early), ("derate_late", "%g" % late),
             ("derate_use", "OpenSTA's arrivals are the sign-off figures of the latest (max) path: derate_late "
                            "on every cell and net delay of the path, none on the input delay; derate_early (min "
                            "paths) does not enter; the simulation has no derate; compared as they are, the "
                            "underated arrival beside them"),
             ("sta_rc", sta.get("rc", "unknown")),
             ("sta_clock_transition_ns", "%g" % ctr),
             ("conditions", "the simulation: Magic's extraction (capacitance, no resistance), CLK and "
                            "inputs at input_slew_ns; OpenSTA: the SPEF of sta_rc, CLK at "
                            "sta_clock_transition_ns, inputs at sdc.input_transition_ns"),
             ("sta_vs_sim_tol", "%g" % tol),
             ("tol_rule", "relative: |sim - sta| <= sta_vs_sim_tol * sta")]
    want_delay = {"lead": -c["lead"], "sdc": c["delay"]}
    ncmp = nbad = 0
    for case in CASES:
        d = sta_number(sta, "input_delay_%s_ns" % case, sta_path, block)
        figs.append(("sta_input_delay_%s_ns" % case, f6(d)))
        if abs(d - want_delay[case]) > 1e-6:
            why.append("STA case %s ran at input delay %s ns, the simulation's is %s ns"
                       % (case, f6(d), f6(want_delay[case])))
        for r in rails:
            ncmp += 1
            key = "%s_%s" % (case, r)
            got = arr.get((case, r), [])
            s = sta_number(sta, "arrival_%s_%s_ns" % (case, r), sta_path, block)
            und = sta.get("arrival_%s_%s_underated_ns" % (case, r), "unknown")
            start = sta.get("arrival_%s_%s_start" % (case, r), "unknown")
            figs += [("sta_%s_ns" % key, f6(s)), ("sta_%s_underated_ns" % key, und),
                     ("sta_%s_start" % key, start)]
            if not got:
                nbad += 1
                why.append("%s: the simulation raised %s in no measured period" % (key, r))
                figs += [("sim_%s_ns" % key, "none"), ("sim_%s_vector" % key, "none"),
                         ("sim_%s_count" % key, 0)]
                continue
            worst = max(got, key=lambda x: x[0])
            allowed = tol * s
            diff = worst[0] - s
            figs += [("sim_%s_ns" % key, f6(worst[0])), ("sim_%s_vector" % key, worst[1]),
                     ("sim_%s_count" % key, len(got)), ("diff_%s_ns" % key, f6(diff)),
                     ("allowed_%s_ns" % key, f6(allowed))]
            if not s > 0:
                nbad += 1
                why.append("%s: OpenSTA's arrival %s ns is not > 0" % (key, f6(s)))
            elif abs(diff) > allowed:
                nbad += 1
                why.append("%s: simulation %s ns, OpenSTA %s ns: |difference| %s ns > %s ns (%g of OpenSTA's)"
                           % (key, f6(worst[0]), f6(s), f6(abs(diff)), f6(allowed), tol))
    return ncmp, nbad


def write(out, verdict, figs, why):
    """The report: the figures, a `reason:` line and `end: blocksim` last."""
    return write_report(out, verdict, figs,
                        [("reason", "; ".join(why) if why else "ok"), ("end", "blocksim")])


def judge_to(out, spec, a, extra=()):
    try:
        v, figs, why = judge(spec, a.block, a.corner, a.wave, a.model, a.verilog, a.sta, a.sdc, extra)
    except Fail as e:
        v, figs, why = "fail", [("block", a.block), ("corner", a.corner)] + list(extra) + [("error", str(e))], [str(e)]
    except (OSError, ValueError, KeyError, IndexError) as e:
        msg = "block %s: judgement could not run: %s" % (a.block, e)
        v, figs, why = "fail", [("block", a.block), ("corner", a.corner)] + list(extra) + [("error", msg)], [msg]
    return write(out, v, figs, why)


# ---------------------------------------------------------------------------
# the runs
# ---------------------------------------------------------------------------
def tool(name, block):
    p = shutil.which(name)
    if not p:
        raise Fail("block %s: missing tool: %s" % (block, name))
    return p


def run_ngspice(spec, a, ins, outs):
    d = os.path.abspath(a.dir)
    exe = tool("ngspice", a.block)
    spinit = os.path.join(os.environ.get("PDK_ROOT", ""), os.environ.get("AXLE_PDK", "sky130A"),
                          "libs.tech", "ngspice", "spinit")
    if not os.path.isfile(spinit):
        raise Fail("corner %s: missing kit file %s" % (a.corner, spinit))
    if not os.path.isfile(a.netlist):
        raise Fail("block %s: missing extraction %s" % (a.block, a.netlist))
    with open(os.path.join(d, ".spiceinit"), "w") as fh:
        fh.write(open(spinit).read() + "\nset num_threads=1\n")
    with open(os.path.join(d, "deck.sp"), "w") as fh:
        fh.write(deck(spec, a.corner, a.block, a.netlist, ins, outs, "wave.dat"))
    env = dict(os.environ, HOME=d)
    with open(os.path.join(d, "ngspice.log"), "w") as log:
        r = subprocess.run([exe, "-b", "deck.sp"], cwd=d, env=env, stdout=log, stderr=subprocess.STDOUT,
                           stdin=subprocess.DEVNULL)
    text = open(os.path.join(d, "ngspice.log")).read()
    bad = [l.strip() for l in text.split("\n") if NGSPICE_BAD.search(l)]
    if r.returncode != 0:
        raise Fail("block %s: ngspice exit %d in %s: %s" % (a.block, r.returncode, d,
                                                           bad[0][:120] if bad else "see ngspice.log"))
    if bad:
        raise Fail("block %s: ngspice in %s: %s" % (a.block, d, bad[0][:120]))
    return os.path.join(d, "wave.dat")


def run_model(spec, a, ins, outs):
    d = os.path.abspath(a.dir)
    iv, vvp = tool("iverilog", a.block), tool("vvp", a.block)
    for f in [a.verilog] + a.cells:
        if not os.path.isfile(f):
            raise Fail("block %s: missing Verilog model %s" % (a.block, f))
    tb = os.path.join(d, "tb.v")
    with open(tb, "w") as fh:
        fh.write(testbench(spec, a.corner, a.block, ins, outs))
    exe = os.path.join(d, "tb.vvp")
    r = subprocess.run([iv, "-g2005", "-gspecify", "-o", exe, tb, a.verilog] + a.cells, capture_output=True,
                       text=True, stdin=subprocess.DEVNULL)
    if r.returncode != 0 or r.stderr.strip():
        raise Fail("block %s: iverilog on %s: %s" % (a.block, tb, (r.stderr.strip() or "exit %d" % r.returncode)
                                                    .split("\n")[0]))
    r = subprocess.run([vvp, "-n", exe], capture_output=True, text=True, cwd=d, stdin=subprocess.DEVNULL)
    if r.returncode != 0:
        raise Fail("block %s: vvp on %s: exit %d" % (a.block, exe, r.returncode))
    out = os.path.join(d, "model.txt")
    # vvp prints its own '... $finish called at ...' line: dropped
    lines = [l for l in r.stdout.split("\n") if l.strip() and "$finish called" not in l]
    with open(out, "w") as fh:
        fh.write("\n".join(lines) + "\n")
    return out


def main(argv):
    ap = argparse.ArgumentParser(prog="blocksim.py")
    ap.add_argument("what", choices=("run", "judge"))
    ap.add_argument("--block", required=True)
    ap.add_argument("--corner", required=True)
    ap.add_argument("--spec", required=True)
    ap.add_argument("--verilog", required=True)
    ap.add_argument("--sta", required=True)
    ap.add_argument("--sdc", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--netlist")
    ap.add_argument("--cells", nargs="*", default=[])
    ap.add_argument("--dir")
    ap.add_argument("--wave")
    ap.add_argument("--model")
    a = ap.parse_args(argv[1:])
    # the old report goes first: a run that stops early leaves none
    for f in (a.out, a.out + ".tmp"):
        if os.path.exists(f):
            os.remove(f)
    with open(a.spec) as fh:
        spec = json.load(fh)
    extra = []
    if a.what == "run":
        if not (a.netlist and a.dir and a.cells):
            raise SystemExit("blocksim: run needs --netlist, --dir and --cells")
        extra = [("netlist", os.path.abspath(a.netlist)), ("cell_models", " ".join(a.cells))]
        try:
            if os.path.isdir(a.dir):
                shutil.rmtree(a.dir)
            os.makedirs(a.dir)
            ins, outs = block_ports(a.verilog, a.block, spec["sdc"]["clock"]["port"])
            print("blocksim: %s %s: ngspice (%d periods)" % (a.block, a.corner,
                                                            len(schedule(spec, a.corner, len(ins)))), flush=True)
            a.wave = run_ngspice(spec, a, ins, outs)
            print("blocksim: %s %s: Verilog model (iverilog)" % (a.block, a.corner), flush=True)
            a.model = run_model(spec, a, ins, outs)
        except Fail as e:
            write(a.out, "fail", [("block", a.block), ("corner", a.corner)] + extra + [("error", str(e))], [str(e)])
            print("blocksim: %s %s: fail: %s" % (a.block, a.corner, e), flush=True)
            return 0
    elif not (a.wave and a.model):
        raise SystemExit("blocksim: judge needs --wave and --model")
    v = judge_to(a.out, spec, a, extra)
    print("blocksim: %s %s: %s (%s)" % (a.block, a.corner, v, a.out), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
