"""Hand-made waveforms of the block spine3 for the judgement of the block
simulated after extraction (flow/common/blocksim.py; tests in
tests/test_61_blocksim.py).

The stream is written here from the specification's values, apart from
blocksim.py: two cases one after the other (lead: the inputs rise
functional.input_lead_ns before CLK; sdc: sdc.input_delay_ns after it), in
each every vector of A B C D in counting order (A the most significant
bit), each vector driven for three periods (two warm-up, one measured).
Period k: precharge kT .. kT + T/2, evaluate kT + T/2 .. (k+1)T (CLK's
50 % points); one last precharge follows. spine3 is Y = A & B & C & D: Y_T
rises in evaluate for 1111, Y_F for every other vector.

Each waveform is piecewise linear in ngspice's wrdata layout
(wr_singlescale, wr_vecnames): time in seconds, v(clk), v(y_t), v(y_f).
CLK ramps are centred on its 50 % points; the rising rail crosses 50 % of
VDD exactly ARRIVAL ns after CLK's 50 % point, and falls 0.1 ns after CLK
falls. `python3 make_blockwaves.py` rewrites the .dat files beside it;
tests/test_61_blocksim.py checks that the committed files are what this
script writes from the current specification values.
"""
import json
import os

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(HERE)))
with open(os.path.join(ROOT, "docs", "spec", "spec.json")) as _f:
    SPEC = json.load(_f)
CORNERS = SPEC["ci_corners"]
VECTORS = [format(i, "04b") for i in range(16)]
CASES = ("lead", "sdc")
REPS = 3          # two warm-up periods and the measured one
EDGE = 0.05       # ns, output edges
FALL = 0.1        # ns, output fall after CLK falls


def scale(corner):
    """The hand-made arrivals scale with the corner's period."""
    return SPEC["functional"]["period_ns"][corner] / SPEC["functional"]["period_ns"][CORNERS[0]]


def arrivals(corner, change=None):
    """(case, vector) -> arrival in ns: lead Y_F 0.30 + 0.02 per input
    high, Y_T 0.40; sdc 0.30 ns later; scaled for the corner. CHANGE
    overrides entries."""
    s = scale(corner)
    a = {}
    for case in CASES:
        for v in VECTORS:
            base = 0.40 if v == "1111" else 0.30 + 0.02 * v.count("1")
            a[(case, v)] = round(s * (base + (0.30 if case == "sdc" else 0.0)), 6)
    a.update(change or {})
    return a


def periods():
    return [(case, v, rep) for case in CASES for v in VECTORS for rep in range(REPS)]


def ideal(corner, arr=None, wrong=None, cut_ns=None, drop=None, per_k=None):
    """arr: (case, vector) -> arrival (arrivals() by default); per_k: period
    index k -> arrival of that period alone; wrong: period index k whose
    evaluate raises both rails (the losing rail too, at the same time);
    cut_ns: the waveform ends that early; drop: a column left out."""
    arr = arr or arrivals(corner)
    T = SPEC["functional"]["period_ns"][corner]
    vdd = SPEC["corners"][corner]["vdd"]
    frac = (SPEC["liberty"]["slew_upper_pct"] - SPEC["liberty"]["slew_lower_pct"]) / 100.0
    ramp = SPEC["functional"]["input_slew_ns"] / frac
    per = periods()
    tend = len(per) * T + T / 2
    clk = [(0.0, 0.0)]
    rails = {"Y_T": [(0.0, 0.0)], "Y_F": [(0.0, 0.0)]}
    for k, (case, v, rep) in enumerate(per):
        tr, tf = k * T + T / 2, (k + 1) * T
        clk += [(tr - ramp / 2, 0), (tr + ramp / 2, vdd), (tf - ramp / 2, vdd), (tf + ramp / 2, 0)]
        up = ["Y_T"] if v == "1111" else ["Y_F"]
        if k == wrong:
            up = ["Y_T", "Y_F"]
        t50 = tr + (per_k or {}).get(k, arr[(case, v)])
        for r in up:
            rails[r] += [(t50 - EDGE / 2, 0), (t50 + EDGE / 2, vdd), (tf + FALL, vdd), (tf + FALL + EDGE, 0)]
    for w in [clk] + list(rails.values()):
        w.append((tend + 0.1, w[-1][1]))
    times = sorted(set(t for w in [clk] + list(rails.values()) for t, _ in w))
    if cut_ns is not None:
        times = [t for t in times if t <= tend - cut_ns]

    def at(w, t):
        for (ta, va), (tb, vb) in zip(w, w[1:]):
            if ta <= t <= tb:
                return va if tb == ta else va + (vb - va) * (t - ta) / (tb - ta)
        return w[-1][1]
    cols = [("time", [t * 1e-9 for t in times]), ("v(clk)", [at(clk, t) for t in times]),
            ("v(y_t)", [at(rails["Y_T"], t) for t in times]), ("v(y_f)", [at(rails["Y_F"], t) for t in times])]
    return [c for c in cols if c[0] != drop]


def text(cols):
    n = len(cols[0][1])
    lines = [" " + " ".join("%-18s" % c[0] for c in cols)]
    for i in range(n):
        lines.append(" " + " ".join("%.10e" % c[1][i] for c in cols))
    return "\n".join(lines) + "\n"


# the period of case lead, vector 0011, measured (k = 3 * 3 + 2)
WRONG_K = 11
FILES = {"sim_%s.dat" % c: dict(corner=c) for c in CORNERS}
# one evaluate phase (vector 0011 of case lead, its measured period) in
# which Y_T rises beside Y_F: one wrong rail; every other phase is right
FILES["sim_wrong_rail_%s.dat" % CORNERS[0]] = dict(corner=CORNERS[0], wrong=WRONG_K)


def write_all():
    for name, kw in FILES.items():
        with open(os.path.join(HERE, name), "w") as f:
            f.write(text(ideal(**kw)))


if __name__ == "__main__":
    write_all()
