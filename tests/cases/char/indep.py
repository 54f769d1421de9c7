"""Independent benches and helpers for tests/test_30_liberty.py,
test_33_through.py (the evaluate-through arcs), test_40_func.py and
test_45_balance.py.

Written apart from tcl/char.tcl, tcl/func.tcl and tcl/balance.tcl: each
bench here is one ngspice batch deck holding one copy of the cell per
experiment (own supplies per copy), measured with .meas lines (TRIG/TARG,
INTEG, AVG, FIND). The Tcl code measures its own wrdata waveforms instead.
The Liberty benches (point, clk_charge, leakage) measure in the clocked
steady state of the specification, section 6 (see Clock below). ngspice
runs with HOME set to its run folder.
"""
import json
import os
import re
import shutil
import subprocess

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(HERE)))
NETLIST = os.path.join(HERE, "sabl_nand2_1.spice")
CELL = "dpl_nand2_1"
INPUTS = ["A", "B"]
PORTS = ["A_T", "A_F", "B_T", "B_F", "CLK", "VGND", "VNB", "VPB", "VPWR", "X_T", "X_F"]


def spec():
    with open(os.path.join(ROOT, "docs", "spec", "spec.json")) as f:
        return json.load(f)


def func(bits):
    """dpl_nand2: X = A & B (true rail)."""
    return 1 if (bits[0] and bits[1]) else 0


VECTORS = [(0, 0), (0, 1), (1, 0), (1, 1)]

# A delay or slew table entry agrees with this bench within 2 % or 1 ps
# (whichever is larger): tests/test_30_liberty.py judges every table type
# with it, tests/test_32_steady.py the Liberty of a patched copy.
TABLE_TOL_REL = 0.02
TABLE_TOL_ABS_NS = 0.001


def table_close(got_ns, want_ns):
    return abs(got_ns - want_ns) <= max(TABLE_TOL_REL * want_ns, TABLE_TOL_ABS_NS)


def run_tcl(script, env=None, check=True, tclsh="tclsh"):
    """Run SCRIPT in tclsh with the axle package loaded; tclsh reading its
    script on stdin goes on after an error, so the script is caught and
    exits non-zero with the message on stderr."""
    full = ("lappend auto_path {%s}\nif {[catch {\npackage require axle\n%s\n} e]} "
            "{ puts stderr $e; exit 1 }\nexit 0\n" % (os.path.join(ROOT, "tcl"), script))
    r = subprocess.run([tclsh], input=full, capture_output=True, text=True, env=env)
    if check and r.returncode != 0:
        raise AssertionError("tclsh failed: %s\n%s" % (r.stdout[-2000:], r.stderr[-3000:]))
    return r


def read_report(path, unique=False):
    """A gate report as a dict (verdict first; a key given twice keeps its
    last value, or fails when UNIQUE)."""
    with open(path) as f:
        lines = f.read().splitlines()
    assert lines and lines[0] in ("verdict: pass", "verdict: fail"), "bad first line in %s" % path
    d = {"verdict": lines[0].split(": ", 1)[1]}
    for line in lines[1:]:
        k, v = line.split(": ", 1)
        assert not (unique and k in d), "field %s twice in %s" % (k, path)
        d[k] = v
    return d


def write_wrdata(path, cols):
    """cols: list of (name, values); first is the scale."""
    n = len(cols[0][1])
    with open(path, "w") as f:
        f.write(" " + " ".join("%-18s" % c[0] for c in cols) + "\n")
        for i in range(n):
            f.write(" " + " ".join("%.12e" % c[1][i] for c in cols) + "\n")


# --- running ngspice ---------------------------------------------------------

def ngspice(deck, rundir):
    """Run DECK in batch mode in RUNDIR, with HOME set to RUNDIR (nothing of
    the run lands outside it); returns the output. Fails on a non-zero exit,
    an error line or an element line ngspice ignores."""
    os.makedirs(rundir, exist_ok=True)
    spinit = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "ngspice", "spinit")
    shutil.copy(spinit, os.path.join(rundir, ".spiceinit"))
    with open(os.path.join(rundir, ".spiceinit"), "a") as f:
        f.write("\nset num_threads=1\n")
    with open(os.path.join(rundir, "deck.sp"), "w") as f:
        f.write(deck)
    env = dict(os.environ, HOME=os.path.abspath(rundir))
    r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=rundir, capture_output=True, text=True, env=env)
    log = r.stdout + r.stderr
    with open(os.path.join(rundir, "log.txt"), "w") as f:
        f.write(log)
    assert r.returncode == 0, "ngspice failed in %s" % rundir
    for line in log.splitlines():
        assert not re.search(r"(^|\s)error|could not find|singular|timestep too small|not a valid|ignored",
                             line, re.I), line
    return log


def meas_values(log):
    out = {}
    for m in re.finditer(r"^\s*([a-z0-9_]+)\s*=\s*([-+0-9.eE]+)", log, re.M):
        out[m.group(1)] = float(m.group(2))
    return out


def need(m, names, rundir):
    """The measurements NAMES of M; a missing one fails (one line)."""
    for n in names:
        assert n in m, "no measurement %s in %s" % (n, rundir)
    return [m[n] for n in names]


def header(corner, netlist):
    sp = spec()
    c = sp["corners"][corner]
    lib = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    return ['* independent test bench, %s' % corner,
            '.lib "%s" %s' % (lib, c["models"]),
            '.include "%s"' % os.path.abspath(netlist),
            ".temp %g" % c["temp_c"]]


def pwl(points):
    return "PWL(" + " ".join("%.9gn %.6g" % p for p in points) + ")"


# --- the clocked steady state ----------------------------------------------------
#
# Every bench below drives each copy of the cell with the same vector in
# every clock period (the stimulus of the specification, section 7: CLK with
# 50 % duty, each input's high rail rising input_lead_ns before CLK's rising
# 50 % point and falling at its falling one, input ramps of input_slew_ns)
# and measures in period WARMUP, after WARMUP full periods of that stimulus
# (the specification, section 6: never the first evaluation after the DC
# operating point).
#
# Period k spans [2kH, 2(k+1)H]: CLK low, its rising 50 % point at 2kH + H,
# its falling one at 2(k+1)H; each CLK edge a linear ramp R = slew / (slew
# fraction) centred on its 50 % point. H is half the corner's functional
# period, lengthened to R + T/4 when the ramp is longer than T/4 (so that
# CLK rests at 0 and at VDD for at least T/4 in every phase: at 1.5 ns a
# ramp is 2.5 ns, longer than half the 4 ns period at tt).

WARMUP = 2


class Clock:
    def __init__(self, corner, clk_slew):
        sp = spec()
        frac = (sp["liberty"]["slew_upper_pct"] - sp["liberty"]["slew_lower_pct"]) / 100.0
        self.vdd = sp["corners"][corner]["vdd"]
        self.T = sp["functional"]["period_ns"][corner]
        self.R = clk_slew / frac
        self.Ri = sp["functional"]["input_slew_ns"] / frac
        self.lead = sp["functional"]["input_lead_ns"]
        self.H = max(self.T / 2.0, self.R + self.T / 4.0)

    def rise50(self, k):
        return 2 * k * self.H + self.H

    def fall50(self, k):
        return 2 * (k + 1) * self.H

    def ck_points(self, n):
        R, v = self.R, self.vdd
        pts = [(0, 0)]
        for k in range(n):
            pts += [(self.rise50(k) - R / 2, 0), (self.rise50(k) + R / 2, v),
                    (self.fall50(k) - R / 2, v), (self.fall50(k) + R / 2, 0)]
        return pts

    def in_rise50(self, k, setup=None):
        """An input rail's rising 50 % point in period k: input_lead_ns (or
        SETUP ns) before CLK's rising 50 % point."""
        return self.rise50(k) - (self.lead if setup is None else setup)

    def rail_points(self, n, setup=None):
        """A high input rail in each of n periods (return-to-zero)."""
        Ri, v = self.Ri, self.vdd
        pts = [(0, 0)]
        for k in range(n):
            ti = self.in_rise50(k, setup)
            pts += [(ti - Ri / 2, 0), (ti + Ri / 2, v), (self.fall50(k) - Ri / 2, v), (self.fall50(k) + Ri / 2, 0)]
        return pts


# --- one table point: every vector, both edges ---------------------------------

def point(corner, clk_slew, load_pf, rundir, netlist=NETLIST, late=None):
    """Measure each vector in its own copy of the cell, in period WARMUP of a
    clocked run of that vector.

    late: optional (rail, setup_ns): that rail's 50 % point at setup_ns
    before CLK's 50 % point in every period (vectors that raise the rail
    only).
    Returns {vector: {win, dr, tr, df, tf, e_eval_pj, e_pre_pj, q_<rail>}}:
    delays CLK 50 % to rail 50 % and slews 20-80 % (ns) of the winning rail
    on the evaluate (r) and precharge (f) edges; energies VDD times the
    supply charge from CLK's rise start to its fall start (evaluate) and from
    there to the next rise start (precharge), in pJ; q_<rail>: the charge
    (C) drawn from a high input rail's source from its rise start over its
    ramp and then up to CLK's rise start, at most a quarter of the half
    period H further (the charge the rail's gates draw while the cell
    evaluates is CLK's); 0 for a low rail.
    """
    sp = spec()
    ck = Clock(corner, clk_slew)
    vdd, H, R, Ri = ck.vdd, ck.H, ck.R, ck.Ri
    lo = sp["liberty"]["slew_lower_pct"] / 100.0
    hi = sp["liberty"]["slew_upper_pct"] / 100.0
    h = sp["liberty"]["delay_threshold_pct"] / 100.0 * vdd
    k = WARMUP
    r0, f0, r1 = ck.rise50(k) - R / 2, ck.fall50(k) - R / 2, ck.rise50(k + 1) - R / 2
    tstop = r1 + 0.01
    lines = header(corner, netlist)
    lines.append("vck ck 0 " + pwl(ck.ck_points(k + 2)))
    meas = []
    vecs = VECTORS
    if late:
        rail = late[0]
        vecs = [v for v in VECTORS if v[INPUTS.index(rail[0])] == (1 if rail.endswith("_T") else 0)]
    for n, bits in enumerate(vecs):
        conn = {"CLK": "ck", "VGND": "0", "VNB": "0"}
        lines.append("vdd%d p%d 0 %g" % (n, n, vdd))
        conn["VPWR"] = conn["VPB"] = "p%d" % n
        qwin = {}
        for name, b in zip(INPUTS, bits):
            for r, lev in (("T", b), ("F", 1 - b)):
                node = ("i%d%s%s" % (n, name, r)).lower()
                conn["%s_%s" % (name, r)] = node
                if lev:
                    setup = late[1] if late and late[0] == "%s_%s" % (name, r) else None
                    lines.append("v%s %s 0 %s" % (node, node, pwl(ck.rail_points(k + 2, setup))))
                    t0 = ck.in_rise50(k, setup) - Ri / 2
                    qwin[node] = (t0, max(t0 + Ri, min(t0 + Ri + 0.25 * H, r0)))
                else:
                    lines.append("v%s %s 0 0" % (node, node))
        for r in ("T", "F"):
            conn["X_%s" % r] = "o%d%s" % (n, r.lower())
            lines.append("c%d%s o%d%s 0 %gp" % (n, r.lower(), n, r.lower(), load_pf))
        lines.append("x%d %s %s" % (n, " ".join(conn[p] for p in PORTS), CELL))
        win = "o%d%s" % (n, "t" if func(bits) else "f")
        # counting from mid-precharge (rail low) for the evaluate edge and
        # from mid-evaluate (rail high) for the precharge edge
        tdr = ck.rise50(k) - H / 2
        tdf = ck.fall50(k) - H / 2
        meas += [
            ".meas tran dr%d TRIG v(ck) VAL=%g TD=%gn RISE=1 TARG v(%s) VAL=%g TD=%gn RISE=1" % (n, h, tdr, win, h, tdr),
            ".meas tran tr%d TRIG v(%s) VAL=%g TD=%gn RISE=1 TARG v(%s) VAL=%g TD=%gn RISE=1"
            % (n, win, lo * vdd, tdr, win, hi * vdd, tdr),
            ".meas tran df%d TRIG v(ck) VAL=%g TD=%gn FALL=1 TARG v(%s) VAL=%g TD=%gn FALL=1" % (n, h, tdf, win, h, tdf),
            ".meas tran tf%d TRIG v(%s) VAL=%g TD=%gn FALL=1 TARG v(%s) VAL=%g TD=%gn FALL=1"
            % (n, win, hi * vdd, tdf, win, lo * vdd, tdf),
            ".meas tran qe%d INTEG i(vdd%d) FROM=%gn TO=%gn" % (n, n, r0, f0),
            ".meas tran qp%d INTEG i(vdd%d) FROM=%gn TO=%gn" % (n, n, f0, r1),
        ]
        for node, (a, b) in qwin.items():
            meas.append(".meas tran q%s INTEG i(v%s) FROM=%gn TO=%gn" % (node, node, a, b))
    lines.append(".tran 1p %.6gn 0 2p" % tstop)
    lines += meas
    lines.append(".end")
    log = ngspice("\n".join(lines) + "\n", rundir)
    m = meas_values(log)
    out = {}
    for n, bits in enumerate(vecs):
        key = "".join(map(str, bits))
        d = {"win": "X_T" if func(bits) else "X_F"}
        for q in ("dr", "tr", "df", "tf"):
            d[q] = need(m, ["%s%d" % (q, n)], rundir)[0] * 1e9
        qe, qp = need(m, ["qe%d" % n, "qp%d" % n], rundir)
        d["e_eval_pj"] = -qe * vdd * 1e12
        d["e_pre_pj"] = -qp * vdd * 1e12
        for name, b in zip(INPUTS, bits):
            for r, lev in (("T", b), ("F", 1 - b)):
                node = ("i%d%s%s" % (n, name, r)).lower()
                d["q_%s_%s" % (name, r)] = -need(m, ["q" + node], rundir)[0] if lev else 0.0
        out[key] = d
    return out


def clk_charge(corner, clk_slew, load_pf, rundir, netlist=NETLIST):
    """Charge (C) from the CLK source during its rise in period WARMUP (from
    the rise start, for the ramp plus half the half period H), one copy,
    vector 11."""
    ck = Clock(corner, clk_slew)
    k = WARMUP
    a = ck.rise50(k) - ck.R / 2
    b = a + ck.R + 0.5 * ck.H
    lines = header(corner, netlist)
    lines += ["vp p 0 %g" % ck.vdd,
              "vck ck 0 " + pwl(ck.ck_points(k + 1)),
              "va a 0 " + pwl(ck.rail_points(k + 1)),
              "xd a 0 a 0 ck 0 0 p p ot of %s" % CELL,
              "cot ot 0 %gp" % load_pf, "cof of 0 %gp" % load_pf,
              ".tran 1p %.6gn 0 2p" % (b + 0.01),
              ".meas tran qck INTEG i(vck) FROM=%gn TO=%gn" % (a, b),
              ".end"]
    rundir = str(rundir)
    m = meas_values(ngspice("\n".join(lines) + "\n", rundir))
    return -need(m, ["qck"], rundir)[0]


def leakage(corner, rundir, netlist=NETLIST, clk_slew=None):
    """Leakage power (nW) per state, read in settled phases of a clocked run
    of each vector (one copy per vector, own supply; WARMUP full periods,
    then period WARMUP):

    - vector with CLK high: the supply power averaged over the last
      LEAK_WINDOW of the evaluate phase of period WARMUP (CLK at VDD, inputs
      high), where the winning rail is high and the other low (the
      evaluated latch state); largest step 5 ps;
    - CLK low, every input rail low ("--/clk0"): a second run in which CLK
      and the input rails stay low after period WARMUP for
      LEAK_HOLD_PERIODS functional periods; the supply power averaged over
      the last LEAK_WINDOW of that hold (the mean over the copies, each
      within LEAK_SETTLE of it). Within one CLK-low phase of the stream the
      supply current does not settle (on the test netlist at tt: some 30 to
      45 nA at the end of the phase, against 0.58 nA held; nodes of the
      pull-down network coupled below ground by the falling CLK and inputs
      recover for microseconds).
    Each figure must be settled: the averages over the first and the last
    tenth of its window agree within LEAK_SETTLE. Gear integration (the
    trapezoidal rule rings on the supply current from step to step).
    CLK slew: the middle table transition unless given. Keys: '<vector>/clk1'
    and '--/clk0'."""
    sp = spec()
    if clk_slew is None:
        idx = sp["liberty"]["index_1_transition_ns"]
        clk_slew = idx[len(idx) // 2]
    ck = Clock(corner, clk_slew)
    out = {}
    high = _leak_run(ck, corner, os.path.join(str(rundir), "clk1"), netlist, hold=False)
    for bits, x in zip(VECTORS, high):
        out["%s/clk1" % "".join(map(str, bits))] = x
    lows = _leak_run(ck, corner, os.path.join(str(rundir), "clk0"), netlist, hold=True)
    mean = sum(lows) / len(lows)
    for x in lows:
        assert abs(x - mean) <= LEAK_SETTLE * abs(mean), "CLK-low leakage differs by vector: %s" % lows
    out["--/clk0"] = mean
    return out


def _leak_run(ck, corner, rundir, netlist, hold):
    """Supply power (nW) per vector at the end of the evaluate phase of
    period WARMUP (hold False) or at the end of the CLK-low hold after it."""
    vdd, H, R = ck.vdd, ck.H, ck.R
    k = WARMUP
    if hold:
        end = ck.fall50(k) + R / 2 + LEAK_HOLD_PERIODS * ck.T
        w = LEAK_WINDOW * LEAK_HOLD_PERIODS * ck.T
        tmax = LEAK_TMAX_NS
    else:
        end = ck.fall50(k) - R / 2                  # CLK leaves VDD
        w = LEAK_WINDOW * H
        tmax = 0.005
    lines = header(corner, netlist)
    lines.append("vck ck 0 " + pwl(ck.ck_points(k + 1)))
    # time points at the window's edges (breakpoints of a PWL source on a
    # node of its own)
    marks = [end - f * w for f in (1.0, 0.9, 0.1, 0.0)]
    lines.append("vmark mark 0 " + pwl([(0, 0)] + [(t, i % 2) for i, t in enumerate(marks, 1)]))
    meas = []
    for n, bits in enumerate(VECTORS):
        lines.append("vdd%d p%d 0 %g" % (n, n, vdd))
        conn = {"VPWR": "p%d" % n, "VPB": "p%d" % n, "VGND": "0", "VNB": "0", "CLK": "ck",
                "X_T": "ot%d" % n, "X_F": "of%d" % n}
        for j, name in enumerate(INPUTS):
            for r in ("T", "F"):
                node = "n%d%s%s" % (n, name.lower(), r.lower())
                conn["%s_%s" % (name, r)] = node
                high = bits[j] if r == "T" else 1 - bits[j]
                lines.append("v%s %s 0 %s" % (node, node, pwl(ck.rail_points(k + 1)) if high else "0"))
        lines.append("x%d %s %s" % (n, " ".join(conn[p] for p in PORTS), CELL))
        meas += [".meas tran i%d AVG i(vdd%d) FROM=%gn TO=%gn" % (n, n, end - w, end),
                 ".meas tran ia%d AVG i(vdd%d) FROM=%gn TO=%gn" % (n, n, end - w, end - 0.9 * w),
                 ".meas tran ib%d AVG i(vdd%d) FROM=%gn TO=%gn" % (n, n, end - 0.1 * w, end)]
        for r in ("t", "f"):
            meas.append(".meas tran v%s%d FIND v(o%s%d) AT=%gn" % (r, n, r, n, end))
    lines += [".options method=gear", ".tran 1p %.6gn 0 %gn" % (end + 0.01, tmax)]
    lines += meas + [".end"]
    m = meas_values(ngspice("\n".join(lines) + "\n", rundir))
    out = []
    state = "CLK low" if hold else "CLK high"
    for n, bits in enumerate(VECTORS):
        i, ia, ib, vt, vf = need(m, ["i%d" % n, "ia%d" % n, "ib%d" % n, "vt%d" % n, "vf%d" % n], rundir)
        assert abs(ia - ib) <= LEAK_SETTLE * abs(i), \
            "leakage %s vector %s: supply current not settled (%.4g A, then %.4g A)" % (state, bits, ia, ib)
        if hold:
            assert max(vt, vf) < 0.1 * vdd, "leakage vector %s: rails not precharged low" % (bits,)
        else:
            win, lose = (vt, vf) if func(bits) else (vf, vt)
            assert win > 0.9 * vdd and lose < 0.1 * vdd, \
                "leakage vector %s: not the evaluated state (%.3g V, %.3g V)" % (bits, win, lose)
        out.append(-i * vdd * 1e9)
    return out


# the leakage bench: window (fraction of the phase), settle limit, hold
# with CLK low (a count of functional periods), largest time step (ns)
LEAK_WINDOW = 0.05
LEAK_SETTLE = 0.01
LEAK_HOLD_PERIODS = 5000
LEAK_TMAX_NS = 1.0


# --- balance: one copy per ordered pair ---------------------------------------

def pair_energies(corner, rundir, netlist=NETLIST):
    """Energy (J) of the second period of a two-cycle run a -> b, per pair."""
    sp = spec()
    vdd = sp["corners"][corner]["vdd"]
    T = sp["functional"]["period_ns"][corner]
    lead = sp["functional"]["input_lead_ns"]
    frac = (sp["liberty"]["slew_upper_pct"] - sp["liberty"]["slew_lower_pct"]) / 100.0
    R = sp["functional"]["input_slew_ns"] / frac
    mid = sp["liberty"]["index_2_load_pf_drive1"][len(sp["liberty"]["index_2_load_pf_drive1"]) // 2]
    lines = header(corner, netlist)
    ck = [(0, 0)]
    for c in range(3):
        tr, tf = c * T + T / 2, (c + 1) * T
        ck += [(tr - R / 2, 0), (tr + R / 2, vdd), (tf - R / 2, vdd), (tf + R / 2, 0)]
    lines.append("vck ck 0 " + pwl(ck))
    pairs = [(a, b) for a in VECTORS for b in VECTORS]
    meas = []
    for k, (a, b) in enumerate(pairs):
        lines.append("vdd%d p%d 0 %g" % (k, k, vdd))
        conn = {"VPWR": "p%d" % k, "VPB": "p%d" % k, "VGND": "0", "VNB": "0", "CLK": "ck",
                "X_T": "ot%d" % k, "X_F": "of%d" % k}
        # cycles: a, b, then b again (the third only closes the window)
        seq = [a, b, b]
        for j, name in enumerate(INPUTS):
            for r in ("T", "F"):
                pts = [(0, 0)]
                for c, v in enumerate(seq):
                    high = v[j] if r == "T" else 1 - v[j]
                    if high:
                        ti, tf = c * T + T / 2 - lead, (c + 1) * T
                        pts += [(ti - R / 2, 0), (ti + R / 2, vdd), (tf - R / 2, vdd), (tf + R / 2, 0)]
                node = "n%d%s%s" % (k, name.lower(), r.lower())
                conn["%s_%s" % (name, r)] = node
                lines.append("v%s %s 0 %s" % (node, node, pwl(pts)))
        lines.append("cot%d ot%d 0 %gp" % (k, k, mid))
        lines.append("cof%d of%d 0 %gp" % (k, k, mid))
        lines.append("x%d %s %s" % (k, " ".join(conn[p] for p in PORTS), CELL))
        meas.append(".meas tran q%d INTEG i(vdd%d) FROM=%gn TO=%gn" % (k, k, T, 2 * T))
    lines.append(".tran 1p %gn 0 5p" % (2.5 * T))
    lines += meas + [".end"]
    m = meas_values(ngspice("\n".join(lines) + "\n", rundir))
    out = {}
    for k, (a, b) in enumerate(pairs):
        out["%s>%s" % ("".join(map(str, a)), "".join(map(str, b)))] = -m["q%d" % k] * vdd
    return out


# --- evaluate-through arcs (the specification, section 6) -------------------------
#
# The arcs of dpl_nand2 from the tests' own function (func): input rail r
# (of input j, high under vector v) to the output rail v raises, wherever
# flipping input j changes the output. Bench of one arc point: the clocked
# steady state above, CLK at the section 7 input slew, the other rails of
# the vector at the section 7 lead, and r rising late in every period: its
# ramp (the table's transition over the slew fraction) starts input_lead_ns
# after CLK's rising ramp has ended (the convention of the specification's
# "CLK already high", as tcl/char.tcl writes it in its head comment). Here
# H = max(T/2, R/2 + lead + Rl + T/4): a longer evaluate phase than the
# characterization's (an eighth of the period after the late ramp), so that
# the bench's own timing differs from the deck's.

def through_triples():
    """[(rail, out_rail, bits)] of dpl_nand2 from func()."""
    out = []
    for j, name in enumerate(INPUTS):
        for pol, r in ((1, "T"), (0, "F")):
            for bits in VECTORS:
                if bits[j] != pol:
                    continue
                flip = list(bits)
                flip[j] = 1 - pol
                if func(bits) != func(tuple(flip)):
                    out.append(("%s_%s" % (name, r), "X_T" if func(bits) else "X_F", bits))
    return out


def through_point(corner, in_slew, load_pf, rundir, netlist=NETLIST, wait=None):
    """Each (rail, vector) of through_triples in its own copy of the cell,
    measured in period WARMUP (and WARMUP - 1). WAIT: the time from the end
    of CLK's rising ramp to the start of the late rail's (default
    functional.input_lead_ns). Returns {(rail, bits): {to, d, tr, d_before}}:
    the late rail's 50 % rise to the output rail's 50 % rise, the output
    rail's 20-80 % rise (ns), and the delay one period earlier."""
    sp = spec()
    vdd = sp["corners"][corner]["vdd"]
    frac = (sp["liberty"]["slew_upper_pct"] - sp["liberty"]["slew_lower_pct"]) / 100.0
    T = sp["functional"]["period_ns"][corner]
    lead = sp["functional"]["input_lead_ns"]
    R = sp["functional"]["input_slew_ns"] / frac
    Ri = R
    Rl = in_slew / frac
    wait = lead if wait is None else wait
    start = R / 2 + wait
    H = max(T / 2.0, start + Rl + T / 4.0)
    h = sp["liberty"]["delay_threshold_pct"] / 100.0 * vdd
    lo = sp["liberty"]["slew_lower_pct"] / 100.0 * vdd
    hi = sp["liberty"]["slew_upper_pct"] / 100.0 * vdd
    n = WARMUP + 1
    lines = header(corner, netlist)
    ck = [(0, 0)]
    for k in range(n):
        r50, f50 = 2 * k * H + H, 2 * (k + 1) * H
        ck += [(r50 - R / 2, 0), (r50 + R / 2, vdd), (f50 - R / 2, vdd), (f50 + R / 2, 0)]
    lines.append("vck ck 0 " + pwl(ck))
    meas = []
    cases = through_triples()
    for c, (rail, to, bits) in enumerate(cases):
        conn = {"CLK": "ck", "VGND": "0", "VNB": "0", "VPWR": "p%d" % c, "VPB": "p%d" % c}
        lines.append("vdd%d p%d 0 %g" % (c, c, vdd))
        for name, b in zip(INPUTS, bits):
            for r, lev in (("T", b), ("F", 1 - b)):
                pin = "%s_%s" % (name, r)
                node = ("j%d%s" % (c, pin)).lower()
                conn[pin] = node
                if not lev:
                    lines.append("v%s %s 0 0" % (node, node))
                    continue
                pts = [(0, 0)]
                for k in range(n):
                    r50, f50 = 2 * k * H + H, 2 * (k + 1) * H
                    if pin == rail:
                        t0, ramp = r50 + start, Rl
                    else:
                        t0, ramp = r50 - lead - Ri / 2, Ri
                    pts += [(t0, 0), (t0 + ramp, vdd), (f50 - Ri / 2, vdd), (f50 + Ri / 2, 0)]
                lines.append("v%s %s 0 %s" % (node, node, pwl(pts)))
        for r in ("T", "F"):
            conn["X_%s" % r] = "y%d%s" % (c, r.lower())
            lines.append("cy%d%s y%d%s 0 %gp" % (c, r.lower(), c, r.lower(), load_pf))
        lines.append("x%d %s %s" % (c, " ".join(conn[p] for p in PORTS), CELL))
        late = conn[rail]
        out = "y%d%s" % (c, to[-1].lower())
        for k in (WARMUP - 1, WARMUP):
            td = 2 * k * H + H / 2          # mid-precharge: every rail low
            meas += [
                ".meas tran d%d_%d TRIG v(%s) VAL=%g TD=%gn RISE=1 TARG v(%s) VAL=%g TD=%gn RISE=1"
                % (c, k, late, h, td, out, h, td),
                ".meas tran s%d_%d TRIG v(%s) VAL=%g TD=%gn RISE=1 TARG v(%s) VAL=%g TD=%gn RISE=1"
                % (c, k, out, lo, td, out, hi, td)]
    lines.append(".tran 1p %.6gn 0 2p" % (2 * n * H))
    lines += meas + [".end"]
    m = meas_values(ngspice("\n".join(lines) + "\n", rundir))
    res = {}
    for c, (rail, to, bits) in enumerate(cases):
        d, tr, db = need(m, ["d%d_%d" % (c, WARMUP), "s%d_%d" % (c, WARMUP), "d%d_%d" % (c, WARMUP - 1)], rundir)
        res[(rail, bits)] = {"to": to, "d": d * 1e9, "tr": tr * 1e9, "d_before": db * 1e9}
    return res


def through_worst(meas, rail, to, key):
    """The largest figure KEY over the vectors of arc RAIL -> TO."""
    vals = [x[key] for (r, _), x in meas.items() if r == rail and x["to"] == to]
    assert vals, "no vector of arc %s -> %s" % (rail, to)
    return max(vals)
