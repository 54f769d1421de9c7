"""The project's `key: value` reports and figure files: one reader and one
writer, shared by the Python gates (scripts/resim.py, scripts/compare.py,
scripts/summary.py, flow/common/verdict.py, flow/common/blocksim.py).

A report: first line `verdict: pass` or `verdict: fail`, then one
`key: value` line per figure (docs/DESIGN.md, build tree). A figure file
(OpenSTA's figures written by flow/common/sta.tcl, say): `key: value` lines,
the last one `end: <kind>`, no verdict line.
"""
import os


def write_report(path, verdict, pairs, tail=()):
    """Write PATH to a temporary name and rename it: the verdict line, one
    line per (key, value) of PAIRS and of TAIL (a value's newlines become
    spaces)."""
    if verdict not in ("pass", "fail"):
        raise ValueError("report %s: verdict %r is neither pass nor fail" % (path, verdict))
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    tmp = path + ".tmp%d" % os.getpid()
    with open(tmp, "w") as fh:
        fh.write("verdict: %s\n" % verdict)
        for k, v in list(pairs) + list(tail):
            fh.write("%s: %s\n" % (k, str(v).replace("\n", " ")))
    os.replace(tmp, path)
    return verdict


def read_report(path):
    """(verdict, fields, pairs, problem). fields: key -> value (first line
    excluded; the first of a repeated key); pairs: the `key: value` lines in
    order. problem is "" for a well-formed report, else what is wrong (then
    verdict is None): missing or empty file, no verdict line, an unparsed
    line, a key given twice in a passing report."""
    if not os.path.isfile(path):
        return None, {}, [], "missing report"
    with open(path, encoding="utf-8", errors="replace") as fh:
        lines = fh.read().splitlines()
    if not lines:
        return None, {}, [], "empty report"
    first = lines[0].strip()
    if first not in ("verdict: pass", "verdict: fail"):
        return None, {}, [], "first line is not a verdict: %r" % first[:60]
    verdict = first.split(": ", 1)[1]
    fields, pairs, dup = {}, [], ""
    for n, ln in enumerate(lines[1:], start=2):
        if not ln.strip():
            continue
        if ":" not in ln:
            return None, {}, [], "unparsed line %d: %r" % (n, ln[:60])
        k, _, v = ln.partition(":")
        k, v = k.strip(), v.strip()
        if not k:
            return None, {}, [], "line %d has no key: %r" % (n, ln[:60])
        if k in fields:
            # a fail may list several lines of one kind (`error:` per DRC
            # error); a pass gives each field once
            dup = dup or "field %s given twice (%r, then %r)" % (k, fields[k][:40], v[:40])
        else:
            fields[k] = v
        pairs.append((k, v))
    if dup and verdict == "pass":
        return None, {}, [], dup
    return verdict, fields, pairs, ""


def read_figures(path, end):
    """(fields, problem) of a figure file whose last line is `end: END`;
    problem is "" when it is whole, else what is wrong (missing file, an
    unparsed line, no end line)."""
    if not os.path.isfile(path):
        return {}, "missing %s" % path
    with open(path, encoding="utf-8", errors="replace") as fh:
        lines = fh.read().split("\n")
    while lines and lines[-1] == "":
        lines.pop()
    fig = {}
    for i, ln in enumerate(lines):
        if ": " not in ln and not ln.endswith(":"):
            return fig, "unparsed line %d of %s: '%s'" % (i + 1, path, ln[:60])
        k, _, v = ln.partition(":")
        fig[k.strip()] = v.strip()
    if not lines or lines[-1] != "end: " + end:
        return fig, "truncated %s (no last line 'end: %s')" % (path, end)
    return fig, ""
