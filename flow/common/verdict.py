"""verdict.py -- the verdicts of the routed block (the specification,
section 10.2, gate G12), from the figures the flow's tools wrote.

    python3 verdict.py route  FIGS DRT_RPT OUT
        FIGS: <block>.route.txt (route.tcl); DRT_RPT: the detailed router's
        violation report (-output_drc). Pass: zero violations in both the
        router's marker count and its report, every signal net routed.
    python3 verdict.py timing FIGS OUT SPEC CORNER
        FIGS: <block>.sta.<corner>.txt (sta.tcl). Pass: the corner and its RC
        corner and rule file are the specification's (corners.C.rc,
        rc_rules), setup and hold worst slack >= 0 and finite, no violating
        or unconstrained endpoint, no max_transition, max_fanout or
        max_capacitance violation.
    python3 verdict.py block  OUT SPEC REPORT...
        Pass: every report exists, is whole and passes, and a timing report
        (<block>.timing.<corner>.rpt) and a report of the block simulated
        after extraction (<block>.sim.<corner>.rpt, blocksim.py) are given
        for every corner of ci_corners.

Each report starts with `verdict: pass|fail`, then `key: value` lines, a
`reason:` line and a last line `end: <kind>`. A missing, truncated or
unparsable input fails. The exit status is 0 when the report was written,
whatever the verdict (the `block` call exits 1 on fail, for make).
"""
import json
import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))), "scripts"))
from axle_report import read_figures, write_report  # noqa: E402  (the shared reader and writer)

TIMING_KEYS = ["block", "corner", "rc", "rcx_rules", "setup_wns_ns", "hold_wns_ns",
               "setup_tns_ns", "hold_tns_ns", "setup_violations", "hold_violations",
               "endpoints", "unconstrained_endpoints", "max_slew_violations",
               "max_fanout_violations", "max_capacitance_violations"]
ROUTE_KEYS = ["block", "drc_markers", "unrouted_nets"]
COUNTS = ["setup_violations", "hold_violations", "unconstrained_endpoints",
          "max_slew_violations", "max_fanout_violations", "max_capacitance_violations"]


def number(fig, key, why):
    if key not in fig:
        why.append("no figure %s" % key)
        return None
    v = fig[key]
    if v == "inf":
        return math.inf
    try:
        return float(v)
    except ValueError:
        why.append("figure %s is not a number: '%s'" % (key, v))
        return None


def count(fig, key, why):
    v = number(fig, key, why)
    if v is None:
        return None
    if not math.isfinite(v) or v != int(v):
        why.append("figure %s is not a count: '%s'" % (key, fig[key]))
        return None
    return int(v)


def write(out, kind, verdict, figs, why):
    """The report: the figures, a `reason:` line and `end: KIND` last."""
    return write_report(out, verdict, figs,
                        [("reason", "; ".join(why) if why else "ok"), ("end", kind)])


def drt_count(path, why):
    """Violations in the detailed router's report (one 'violation type:' line
    each); an empty report is zero violations."""
    if not os.path.isfile(path):
        why.append("missing router report %s" % path)
        return None
    n = 0
    for l in open(path):
        if l.strip().startswith("violation type:"):
            n += 1
    return n


def route(figs_path, drt_path, out):
    why = []
    fig, err = read_figures(figs_path, "route")
    if err:
        why.append(err)
    for k in ROUTE_KEYS:
        if k not in fig and not err:
            why.append("no figure %s in %s" % (k, figs_path))
    markers = count(fig, "drc_markers", why) if "drc_markers" in fig else None
    unrouted = count(fig, "unrouted_nets", why) if "unrouted_nets" in fig else None
    nrpt = drt_count(drt_path, why)
    if markers is not None and markers < 0:
        why.append("router left no DRC marker count")
    elif markers is not None and markers > 0:
        why.append("%d routing violations (router markers)" % markers)
    if nrpt is not None and nrpt > 0:
        why.append("%d routing violations in %s" % (nrpt, drt_path))
    if unrouted is not None and unrouted > 0:
        why.append("%d signal nets not routed" % unrouted)
    ok = not why and markers == 0 and nrpt == 0 and unrouted == 0
    return write(out, "route", "pass" if ok else "fail",
                 [("block", fig.get("block", "unknown")),
                  ("drc_markers", "unknown" if markers is None else markers),
                  ("drt_report_violations", "unknown" if nrpt is None else nrpt),
                  ("unrouted_nets", "unknown" if unrouted is None else unrouted),
                  ("figures", figs_path), ("drt_report", drt_path)], why)


def timing(figs_path, out, spec, corner):
    why = []
    fig, err = read_figures(figs_path, "sta")
    if err:
        why.append(err)
    for k in TIMING_KEYS:
        if k not in fig and not err:
            why.append("no figure %s in %s" % (k, figs_path))
    if corner not in spec["corners"]:
        why.append("corner %s is not in the specification" % corner)
        rc_spec, rules_spec = None, None
    else:
        rc_spec = spec["corners"][corner]["rc"]
        rules_spec = spec["rc_rules"].get(rc_spec)
    if fig.get("corner") != corner:
        why.append("figures are for corner '%s', not %s" % (fig.get("corner"), corner))
    if rc_spec is not None and fig.get("rc") != rc_spec:
        why.append("RC corner '%s', the specification's is %s" % (fig.get("rc"), rc_spec))
    if rules_spec is not None and os.path.basename(fig.get("rcx_rules", "")) != rules_spec:
        why.append("RC rules '%s', the specification's are %s" % (fig.get("rcx_rules"), rules_spec))
    res = []
    for k in ("setup_wns_ns", "hold_wns_ns"):
        v = number(fig, k, why) if k in fig else None
        if v is not None:
            if not math.isfinite(v):
                why.append("%s is infinite (no timed path)" % k)
            elif v < 0:
                why.append("%s %s < 0" % (k, fig[k]))
        res.append((k, fig.get(k, "unknown")))
    for k in ("setup_tns_ns", "hold_tns_ns"):
        v = number(fig, k, why) if k in fig else None
        if v is not None and v != 0:
            why.append("%s %s is not 0" % (k, fig[k]))
        res.append((k, fig.get(k, "unknown")))
    n_end = count(fig, "endpoints", why) if "endpoints" in fig else None
    if n_end is not None and n_end <= 0:
        why.append("endpoints %d: no timing endpoint" % n_end)
    res.append(("endpoints", fig.get("endpoints", "unknown")))
    for k in COUNTS:
        v = count(fig, k, why) if k in fig else None
        if v is not None and v != 0:
            why.append("%s %d" % (k, v))
        res.append((k, fig.get(k, "unknown")))
    ok = not why
    head = [("block", fig.get("block", "unknown")), ("corner", corner),
            ("rc", fig.get("rc", "unknown")), ("rcx_rules", fig.get("rcx_rules", "unknown")),
            ("liberty", fig.get("liberty", "unknown")), ("spef", fig.get("spef", "unknown")),
            ("sdc", fig.get("sdc", "unknown"))]
    return write(out, "timing", "pass" if ok else "fail", head + res + [("figures", figs_path)], why)


def sub_report(path):
    """(verdict, error) of a gate report: first line verdict, a reason line,
    and when it carries an `end:` line, that line last."""
    if not os.path.isfile(path):
        return None, "missing report %s" % path
    lines = [l for l in open(path).read().split("\n")]
    while lines and lines[-1] == "":
        lines.pop()
    if not lines or lines[0] not in ("verdict: pass", "verdict: fail"):
        return None, "report %s has no first line 'verdict: pass|fail'" % path
    if not any(l.startswith("reason:") for l in lines):
        return None, "report %s is truncated (no reason line)" % path
    ends = [i for i, l in enumerate(lines) if l.startswith("end:")]
    if ends and ends[-1] != len(lines) - 1:
        return None, "report %s is truncated after its end line" % path
    for l in lines:
        if ":" not in l:
            return None, "report %s has an unparsed line '%s'" % (path, l[:60])
    return lines[0].split(": ", 1)[1], ""


def block(out, spec, reports):
    why = []
    figs = []
    corners_seen = set()
    sim_seen = set()
    for r in reports:
        v, err = sub_report(r)
        if err:
            why.append(err)
            figs.append((os.path.basename(r), "unreadable"))
            continue
        figs.append((os.path.basename(r), v))
        if v != "pass":
            why.append("%s: %s" % (os.path.basename(r), v))
        for l in open(r):
            if l.startswith("corner: ") and ".timing." in os.path.basename(r):
                corners_seen.add(l.split(": ", 1)[1].strip())
            if l.startswith("corner: ") and ".sim." in os.path.basename(r):
                sim_seen.add(l.split(": ", 1)[1].strip())
    for c in spec["ci_corners"]:
        if c not in corners_seen:
            why.append("no timing report for corner %s" % c)
        if c not in sim_seen:
            why.append("no report of the block simulated after extraction for corner %s" % c)
    if not reports:
        why.append("no report given")
    return write(out, "block", "pass" if not why else "fail", figs, why)


def load_spec(path):
    with open(path) as fh:
        return json.load(fh)


def main(argv):
    if len(argv) < 2:
        raise SystemExit("verdict: usage: verdict.py route|timing|block ...")
    kind = argv[1]
    if kind == "route" and len(argv) == 5:
        route(argv[2], argv[3], argv[4])
        return 0
    if kind == "timing" and len(argv) == 6:
        timing(argv[2], argv[3], load_spec(argv[4]), argv[5])
        return 0
    if kind == "block" and len(argv) >= 4:
        v = block(argv[2], load_spec(argv[3]), argv[4:])
        print("verdict: %s (%s)" % (v, argv[2]))
        return 0 if v == "pass" else 1
    raise SystemExit("verdict: bad call: %s" % " ".join(argv[1:]))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
