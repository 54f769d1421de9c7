"""Helpers of tests/test_31_views_gates.py and tests/test_35_yosys.py: the
gate calls in tclsh and the edits that make the cases (each edit starts from
a committed view: lib/, lef/, verilog/, so that the cases follow the views
when they are regenerated)."""
import json
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(HERE)))
TCL = os.path.join(ROOT, "tcl")
sys.path.insert(0, os.path.join(ROOT, "tests", "cases", "char"))
import indep  # noqa: E402  (the tclsh runner and report reader of the tests)


def spec():
    with open(os.path.join(ROOT, "docs", "spec", "spec.json")) as f:
        return json.load(f)


SPEC = spec()
TT = "tt_025C_1v80"
CORNERS = SPEC["ci_corners"]


def merged(corner):
    return os.path.join(ROOT, "lib", "axle__%s.lib" % corner)


def piece(cell, corner):
    return os.path.join(ROOT, "lib", "pieces", "%s__%s.lib" % (cell, corner))


def lef(cell):
    return os.path.join(ROOT, "lef", "%s.lef" % cell)


def model(cell):
    return os.path.join(ROOT, "verilog", "%s.v" % cell)


def committed_cells():
    """The cells with a committed Verilog model (verilog/<cell>.v)."""
    d = os.path.join(ROOT, "verilog")
    return sorted(f[:-2] for f in os.listdir(d) if f.endswith(".v"))


def read(path):
    with open(path) as f:
        return f.read()


def write(path, text):
    with open(path, "w") as f:
        f.write(text)
    return str(path)


def run_tcl(script, env, check=False, tclsh="tclsh"):
    return indep.run_tcl(script, env=env, check=check, tclsh=tclsh)


def read_report(path):
    return indep.read_report(path, unique=True)


def gate(env, script, rep):
    """Run a gate proc (its report deleted first by the test): on pass it
    prints pass and exits 0; on fail it writes its report and exits non-zero
    with one line naming the report."""
    if os.path.exists(rep):
        os.remove(rep)
    r = run_tcl("puts [%s]" % script, env)
    assert os.path.exists(rep), "no report %s: %s" % (rep, r.stderr)
    rp = read_report(rep)
    if rp["verdict"] == "pass":
        assert r.returncode == 0 and r.stdout.strip().splitlines()[-1] == "pass", (r.stdout, r.stderr)
    else:
        assert r.returncode != 0, r.stdout
        assert str(rep) in r.stderr and len(r.stderr.strip().splitlines()) == 1, r.stderr
    return rp


# --- Liberty edits ---------------------------------------------------------------

def _group_end(text, start):
    """Index just after the '}' closing the group whose '{' is the first one
    at or after START."""
    i = text.index("{", start)
    depth = 0
    for k in range(i, len(text)):
        if text[k] == "{":
            depth += 1
        elif text[k] == "}":
            depth -= 1
            if depth == 0:
                return k + 1
    raise AssertionError("group not closed")


def cell_span(text, cell):
    m = re.search(r'\n    cell \("%s"\) \{' % re.escape(cell), text)
    assert m, cell
    return m.start() + 1, _group_end(text, m.start())


def table_span(text, cell, pin, ttype, name):
    """(start, end) of the values list of table NAME in the timing group of
    TTYPE of PIN of CELL (the text between 'values (' and ');')."""
    c0, c1 = cell_span(text, cell)
    m = re.search(r'\n        pin \("%s"\) \{' % pin, text[c0:c1])
    assert m, (cell, pin)
    p0 = c0 + m.start()
    p1 = _group_end(text, p0)
    for t in re.finditer(r"timing \(\) \{", text[p0:p1]):
        t0 = p0 + t.start()
        t1 = _group_end(text, t0)
        if 'timing_type : "%s"' % ttype in text[t0:t1]:
            g = re.search(r'%s \("\w+"\) \{.*?values \(' % name, text[t0:t1], re.S)
            assert g, (cell, pin, ttype, name)
            v0 = t0 + g.end()
            return v0, text.index(");", v0)
    raise AssertionError((cell, pin, ttype))


def entries(text, cell, pin, ttype, name):
    v0, v1 = table_span(text, cell, pin, ttype, name)
    return [[float(x) for x in row.split(",")] for row in re.findall(r'"([^"]*)"', text[v0:v1])]


def set_entry(text, cell, pin, ttype, name, i, j, value):
    """Text with entry [i][j] of the table replaced by VALUE (%.10f)."""
    v0, v1 = table_span(text, cell, pin, ttype, name)
    rows = re.findall(r'"([^"]*)"', text[v0:v1])
    nums = [x.strip() for x in rows[i].split(",")]
    nums[j] = "%.10f" % value
    rows[i] = ", ".join(nums)
    body = text[v0:v1]
    k = -1
    out = []
    last = 0
    for m in re.finditer(r'"([^"]*)"', body):
        k += 1
        out.append(body[last:m.start()])
        out.append('"%s"' % rows[k])
        last = m.end()
    out.append(body[last:])
    return text[:v0] + "".join(out) + text[v1:]


def drop_cell(text, cell):
    c0, c1 = cell_span(text, cell)
    return text[:c0] + text[c1 + 1:]


def drop_cell_attr(text, cell, pattern):
    """Text with the lines of CELL's group matching PATTERN removed."""
    c0, c1 = cell_span(text, cell)
    body = "\n".join(ln for ln in text[c0:c1].split("\n") if not re.search(pattern, ln))
    return text[:c0] + body + text[c1:]


def header_only(text):
    i = text.index("\n    cell (")
    return text[:i + 1] + "}\n"


def drop_group(text, cell, head):
    """Text with the first group of CELL whose line starts with HEAD (e.g.
    'pg_pin ("VNB")', 'pin ("X_F")') removed, with its lines."""
    c0, c1 = cell_span(text, cell)
    m = re.search(r'\n( *)%s \{' % re.escape(head), text[c0:c1])
    assert m, (cell, head)
    g0 = c0 + m.start() + 1
    g1 = _group_end(text, g0)
    return text[:g0] + text[g1 + 1:]
