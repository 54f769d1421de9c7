"""Level 15: the pin check (gate `pins`, tcl/pins.tcl) of a cell's LEF
against its layout and the template of the specification, section 2
(signal pins on li1 enclosing an mcon square on the li1 track grid, power
pins on met1 over the rails, SIZE and SITE, the pin set of axle::ports),
the LEF conventions of section 4 (CLASS by cell from spec.json lef,
SYMMETRY X Y, each pin's DIRECTION, USE and SHAPE: inputs INPUT SIGNAL,
outputs OUTPUT SIGNAL, CLK INPUT CLOCK, VPWR and VGND INOUT POWER / GROUND
with SHAPE ABUTMENT, VPB and VNB INOUT POWER / GROUND), and fault D4 of
section 12 (a LEF pin moved off its shape).

The module builds dpl_nand2_1 (layout, extraction and LEF only) with
`bin/axle cell dpl_nand2 -drive 1 -views layout` into a temporary AXLE_BUILD
and AXLE_VIEWS, and checks the committed lef/dpl_nand2_1.lef against that
layout, then copies of the committed LEF changed by the test in tmp_path.
Every case runs the real axle::pins in tclsh. Grid values come from
docs/spec/spec.json. The last tests read the reports `make check` leaves in
$AXLE_BUILD/reports/pins/ (default build/reports).
"""
import json
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = json.loads((ROOT / "docs" / "spec" / "spec.json").read_text())
TPL = SPEC["template"]
GRID = TPL["grid_um"]
SITE_W = TPL["site"]["width_um"]
PA = TPL["pin_access_grid_um"]
CN = "dpl_nand2_1"
LEF = ROOT / "lef" / f"{CN}.lef"
BUILD = Path(os.environ.get("AXLE_BUILD") or ROOT / "build")

RUNNER = r"""
lappend auto_path [lindex $argv 0]
package require axle
if {[catch {axle::pins {*}[lrange $argv 1 end]} e]} { puts stderr $e; exit 1 }
puts $e
"""


@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    """dpl_nand2_1 built in a temporary build folder: (gds, mag)."""
    d = tmp_path_factory.mktemp("pins_build")
    env = dict(os.environ, AXLE_BUILD=str(d / "build"), AXLE_VIEWS=str(d / "views"))
    r = subprocess.run([str(ROOT / "bin" / "axle"), "cell", "dpl_nand2", "-drive", "1", "-views", "layout"],
                       capture_output=True, text=True, env=env, stdin=subprocess.DEVNULL, timeout=900)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr
    c = d / "build" / "cells" / CN
    assert (c / f"{CN}.gds").is_file() and (c / f"{CN}.mag").is_file()
    return c / f"{CN}.gds", c / f"{CN}.mag"


@pytest.fixture(scope="module")
def runner(tmp_path_factory):
    p = tmp_path_factory.mktemp("pins_runner") / "run.tcl"
    p.write_text(RUNNER)
    return p


def report_dict(path):
    lines = Path(path).read_text().splitlines()
    assert lines and re.match(r"^verdict: (pass|fail)$", lines[0]), f"{path}: no verdict line"
    d = {"pin": {}}
    for l in lines:
        m = re.match(r"^pin (\S+): (pass|fail)( .*)?$", l)
        if m:
            d["pin"][m.group(1)] = (m.group(2), (m.group(3) or "").strip())
            continue
        k, _, v = l.partition(": ")
        d.setdefault(k, v)
    return d


def pins(runner, tmp_path, lef, layout, cn=CN, name="case"):
    rpt = tmp_path / f"{name}.rpt"
    r = subprocess.run(["tclsh", str(runner), str(ROOT / "tcl"), cn, str(lef), str(layout), str(rpt)],
                       capture_output=True, text=True, timeout=900)
    assert rpt.is_file(), r.stderr
    return r, report_dict(rpt)


def lef_text():
    return LEF.read_text()


def pin_block(text, pin):
    m = re.search(rf"^  PIN {pin}\n.*?^  END {pin}\n", text, re.M | re.S)
    assert m, f"no PIN {pin} in {LEF}"
    return m


def li1_rects(text, pin):
    """The li1 RECT lines of PIN (um tuples), read independently of the Tcl."""
    block = pin_block(text, pin).group(0)
    out, layer = [], None
    for l in block.splitlines():
        l = l.strip()
        m = re.match(r"^LAYER (\S+) ;$", l)
        if m:
            layer = m.group(1)
        m = re.match(r"^RECT (\S+) (\S+) (\S+) (\S+) ;$", l)
        if m and layer == "li1":
            out.append(tuple(float(v) for v in m.groups()))
    return out


def fmt(v):
    return f"{v:.3f}"


def rect_line(r):
    return "RECT " + " ".join(fmt(v) for v in r) + " ;"


def replace_rect(text, pin, old, new):
    """Replace the RECT line OLD of PIN by NEW (tuples, um), once."""
    m = pin_block(text, pin)
    block = m.group(0)
    assert block.count(rect_line(old)) == 1, (pin, old)
    block = block.replace(rect_line(old), rect_line(new))
    return text[: m.start()] + block + text[m.end():]


def on_grid(v, v0, dv):
    k = (v - v0) / dv
    return abs(k - round(k)) < 1e-6


def grid_rect(text, pin):
    """The li1 rect of PIN that holds a grid square, and that square's centre."""
    half = PA["via"] / 2
    for r in li1_rects(text, pin):
        x1, y1, x2, y2 = r
        i = 0
        while PA["x0"] + i * PA["dx"] - half < x2 + 1e-9:
            cx = PA["x0"] + i * PA["dx"]
            j = 0
            while PA["y0"] + j * PA["dy"] - half < y2 + 1e-9:
                cy = PA["y0"] + j * PA["dy"]
                if cx - half >= x1 - 1e-9 and cx + half <= x2 + 1e-9 and cy - half >= y1 - 1e-9 and cy + half <= y2 + 1e-9:
                    return r, (cx, cy)
                j += 1
            i += 1
    raise AssertionError(f"no li1 rect of {pin} in {LEF} holds a grid square")


SIGNAL = ["A_T", "A_F", "B_T", "B_F", "CLK", "X_T", "X_F"]
LEFSPEC = SPEC["lef"]
# DIRECTION USE SHAPE of each pin of dpl_nand2_1, as the specification,
# section 4, words them (`none`: no SHAPE); CLK as the kit writes its clock
# pins (DIRECTION INPUT, USE CLOCK)
CONVENTION = {"A_T": "INPUT SIGNAL none", "A_F": "INPUT SIGNAL none", "B_T": "INPUT SIGNAL none",
              "B_F": "INPUT SIGNAL none", "CLK": "INPUT CLOCK none",
              "VGND": "INOUT GROUND ABUTMENT", "VNB": "INOUT GROUND none",
              "VPB": "INOUT POWER none", "VPWR": "INOUT POWER ABUTMENT",
              "X_T": "OUTPUT SIGNAL none", "X_F": "OUTPUT SIGNAL none"}


def write(tmp_path, text, name="x.lef"):
    p = tmp_path / name
    p.write_text(text)
    return p


# --- the real cell ------------------------------------------------------------

@pytest.mark.parametrize("kind", ["gds", "mag"])
def test_real_cell_passes(runner, tmp_path, cell, kind):
    layout = cell[0] if kind == "gds" else cell[1]
    r, d = pins(runner, tmp_path, LEF, layout)
    assert r.returncode == 0 and d["verdict"] == "pass", (r.stderr, d)
    assert d["pin_set"] == "same"
    assert set(d["pin"]) == set(SIGNAL + ["VGND", "VNB", "VPB", "VPWR"])
    assert all(v[0] == "pass" for v in d["pin"].values()), d["pin"]
    assert d["signal_pins"] == str(len(SIGNAL))
    assert d["class"] == f"{LEFSPEC['logic_class']} (expected {LEFSPEC['logic_class']})"
    assert d["symmetry"] == f"{LEFSPEC['symmetry']} (expected {LEFSPEC['symmetry']})"
    for p, want in CONVENTION.items():
        assert d[f"lef_pin {p}"] == f"{want} (expected {want})", (p, d[f"lef_pin {p}"])


def test_grid_values_from_spec():
    """Every signal pin of the committed LEF holds a square on the grid of
    spec.json (read here independently of tcl/pins.tcl)."""
    text = lef_text()
    for p in SIGNAL:
        _, (cx, cy) = grid_rect(text, p)
        assert on_grid(cx, PA["x0"], PA["dx"]) and on_grid(cy, PA["y0"], PA["dy"])


# --- D4: a pin moved off its shape ---------------------------------------------

def test_d4_pin_moved_one_site_fails_alone(runner, tmp_path, cell):
    """A_T's li1 rect moved by one site: A_T fails, every other pin passes."""
    text = lef_text()
    r0, _ = grid_rect(text, "A_T")
    moved = (r0[0] + SITE_W, r0[1], r0[2] + SITE_W, r0[3])
    r, d = pins(runner, tmp_path, write(tmp_path, replace_rect(text, "A_T", r0, moved)), cell[0])
    assert r.returncode != 0 and d["verdict"] == "fail"
    assert d["failing_pins"] == "A_T"
    assert d["pin"]["A_T"][0] == "fail" and "is not on li1 of the layout" in d["pin"]["A_T"][1]
    assert all(v[0] == "pass" for k, v in d["pin"].items() if k != "A_T"), d["pin"]


@pytest.mark.parametrize("pin,onto", [("A_T", "B_T"), ("B_F", "A_F")])
def test_d4_pin_moved_onto_another_pin_fails(runner, tmp_path, cell, pin, onto):
    """A pin's rect moved onto another pin's li1 shape lies on li1 and holds a
    grid square, but on the other pin's net: it fails."""
    text = lef_text()
    r0, _ = grid_rect(text, pin)
    r1, _ = grid_rect(text, onto)
    r, d = pins(runner, tmp_path, write(tmp_path, replace_rect(text, pin, r0, r1)), cell[0])
    assert r.returncode != 0 and d["verdict"] == "fail"
    assert d["failing_pins"] == pin
    assert f"net of {onto}" in d["pin"][pin][1], d["pin"][pin]


def test_d4_moved_by_one_grid_step_fails(runner, tmp_path, cell):
    """The smallest move (one manufacturing-grid step) off the layout's li1
    shape fails: X_F's rect, whose right edge lies on the shape's edge."""
    text = lef_text()
    r0, _ = grid_rect(text, "X_F")
    moved = (r0[0] + GRID, r0[1], r0[2] + GRID, r0[3])
    r, d = pins(runner, tmp_path, write(tmp_path, replace_rect(text, "X_F", r0, moved)), cell[0])
    assert r.returncode != 0 and d["failing_pins"] == "X_F", d


# --- the mcon square on the track grid ----------------------------------------

def square(c):
    h = PA["via"] / 2
    return (round(c[0] - h, 3), round(c[1] - h, 3), round(c[0] + h, 3), round(c[1] + h, 3))


@pytest.mark.parametrize("side", ["x1", "y1", "x2", "y2"])
def test_rect_exactly_the_square_passes_one_step_less_fails(runner, tmp_path, cell, side):
    """A pin rect exactly the 0.17 um square on the grid point passes; the
    same rect one grid step smaller on any side cannot hold the square and
    fails (the rest of the pin's rects hold no other grid square)."""
    text = lef_text()
    r0, c = grid_rect(text, "A_T")
    sq = square(c)
    # only A_T's single li1 rect is changed
    assert li1_rects(text, "A_T") == [r0]
    r, d = pins(runner, tmp_path, write(tmp_path, replace_rect(text, "A_T", r0, sq), "exact.lef"), cell[0], name="exact")
    assert r.returncode == 0 and d["verdict"] == "pass", d
    k = ["x1", "y1", "x2", "y2"].index(side)
    small = list(sq)
    small[k] = round(small[k] + (GRID if k < 2 else -GRID), 3)
    r, d = pins(runner, tmp_path, write(tmp_path, replace_rect(text, "A_T", r0, tuple(small)), "small.lef"), cell[0],
                name="small")
    assert r.returncode != 0 and d["verdict"] == "fail"
    assert d["failing_pins"] == "A_T"
    assert "encloses a whole" in d["pin"]["A_T"][1], d["pin"]["A_T"]


def test_square_off_the_grid_fails(runner, tmp_path, cell):
    """A rect holding a whole 0.17 um square on the layout's li1, but centred
    one grid step off the track grid and too small for a grid square, fails."""
    text = lef_text()
    r0, c = grid_rect(text, "A_T")
    sq = square((c[0] + GRID, c[1]))
    assert sq[0] >= r0[0] and sq[2] <= r0[2]
    r, d = pins(runner, tmp_path, write(tmp_path, replace_rect(text, "A_T", r0, sq)), cell[0])
    assert r.returncode != 0 and d["failing_pins"] == "A_T"


# --- power pins, size, site, pin set ------------------------------------------

@pytest.mark.parametrize("pin,rail_y", [("VPWR", TPL["rails"]["VPWR_y_um"][0]), ("VGND", TPL["rails"]["VGND_y_um"][-1])])
def test_power_rect_one_step_short_fails(runner, tmp_path, cell, pin, rail_y):
    text = lef_text()
    hw = TPL["rails"]["width_um"] / 2
    w = float(re.search(r"SIZE (\S+) BY", text).group(1))
    rail = (0.0, round(rail_y - hw, 3), w, round(rail_y + hw, 3))
    short = (rail[0], rail[1], round(w - GRID, 3), rail[3])
    r, d = pins(runner, tmp_path, write(tmp_path, replace_rect(text, pin, rail, short)), cell[0])
    assert r.returncode != 0 and d["failing_pins"] == pin
    assert "covers the rail" in d["pin"][pin][1]


@pytest.mark.parametrize("what", ["wider", "narrower", "taller", "shorter"])
def test_size_one_step_off_fails(runner, tmp_path, cell, what):
    text = lef_text()
    m = re.search(r"^  SIZE (\S+) BY (\S+) ;$", text, re.M)
    w, h = float(m.group(1)), float(m.group(2))
    assert abs(h - TPL["cell_height_um"]) < 1e-9
    w2, h2 = {"wider": (w + GRID, h), "narrower": (w - GRID, h), "taller": (w, h + GRID), "shorter": (w, h - GRID)}[what]
    bad = text.replace(m.group(0), f"  SIZE {fmt(w2)} BY {fmt(h2)} ;")
    r, d = pins(runner, tmp_path, write(tmp_path, bad), cell[0])
    assert r.returncode != 0 and d["verdict"] == "fail" and "SIZE" in d["reason"]


def test_other_site_fails(runner, tmp_path, cell):
    bad = lef_text().replace(f"SITE {TPL['site']['name']} ;", "SITE unithd ;")
    r, d = pins(runner, tmp_path, write(tmp_path, bad), cell[0])
    assert r.returncode != 0 and "SITE is 'unithd'" in d["reason"]


@pytest.mark.parametrize("pin", ["B_F", "VNB"])
def test_missing_pin_fails(runner, tmp_path, cell, pin):
    text = lef_text()
    m = pin_block(text, pin)
    r, d = pins(runner, tmp_path, write(tmp_path, text[: m.start()] + text[m.end():]), cell[0])
    assert r.returncode != 0 and d["verdict"] == "fail"
    assert d["pin_set"].startswith(f"differs (missing: {pin};"), d["pin_set"]
    assert d["pin"][pin] == ("fail", "not in the LEF")


def test_extra_pin_fails(runner, tmp_path, cell):
    text = lef_text()
    m = pin_block(text, "A_T")
    extra = m.group(0).replace("PIN A_T", "PIN C_T").replace("END A_T", "END C_T")
    r, d = pins(runner, tmp_path, write(tmp_path, text[: m.end()] + extra + text[m.end():]), cell[0])
    assert r.returncode != 0 and "extra: C_T" in d["pin_set"]


# --- inputs missing or garbled --------------------------------------------------

def test_missing_lef_fails(runner, tmp_path, cell):
    r, d = pins(runner, tmp_path, tmp_path / "nothere.lef", cell[0])
    assert r.returncode != 0 and d["verdict"] == "fail" and "missing LEF" in d["reason"]


@pytest.mark.parametrize("garble", ["rect_three_numbers", "rect_word", "unknown_statement", "truncated", "empty"])
def test_garbled_lef_fails(runner, tmp_path, cell, garble):
    text = lef_text()
    r0, _ = grid_rect(text, "B_T")
    line = rect_line(r0)
    new = None
    if garble == "rect_three_numbers":
        new = line.rsplit(" ", 2)[0] + " ;"
        bad = text.replace(line, new, 1)
    elif garble == "rect_word":
        new = line.replace(fmt(r0[2]), "abc")
        bad = text.replace(line, new, 1)
    elif garble == "unknown_statement":
        new = "FROB 1 ;"
        bad = text.replace(line, line + "\n        " + new, 1)
    elif garble == "truncated":
        bad = text[: text.index(line)]
    else:
        bad = ""
    r, d = pins(runner, tmp_path, write(tmp_path, bad), cell[0])
    assert r.returncode != 0 and d["verdict"] == "fail", garble
    if new:
        n = [l.strip() for l in bad.splitlines()].index(new.strip()) + 1
        assert f"line {n}: unparsed LEF line '{new.strip()}'" in d["reason"], d["reason"]


def test_missing_layout_fails(runner, tmp_path):
    r, d = pins(runner, tmp_path, LEF, tmp_path / "nothere.gds")
    assert r.returncode != 0 and "missing layout" in d["reason"]


def test_garbled_gds_fails(runner, tmp_path, cell):
    g = tmp_path / f"{CN}.gds"
    data = cell[0].read_bytes()
    g.write_bytes(data[: len(data) // 2])
    r, d = pins(runner, tmp_path, LEF, g)
    assert r.returncode != 0 and d["verdict"] == "fail"


def test_other_cell_name_fails(runner, tmp_path, cell):
    r, d = pins(runner, tmp_path, LEF, cell[0], cn="dpl_fill_1")
    assert r.returncode != 0 and d["verdict"] == "fail"


# --- the gate on the real cells: reports left by `make check` ---------------
REAL = ["dpl_nand2_1", "dpl_tap_1", "dpl_fill_1"]


@pytest.mark.parametrize("cn", REAL)
def test_pins_real_cell_report(cn):
    rpt = BUILD / "reports" / "pins" / f"{cn}.rpt"
    assert rpt.is_file(), f"missing report {rpt} (make check runs pins on {cn})"
    d = report_dict(rpt)
    assert d["verdict"] == "pass", rpt.read_text()
    assert d["pin_set"] == "same" and all(v[0] == "pass" for v in d["pin"].values())


# ---- the tap: ports tied inside the cell, one LEF pin per net ----------------
@pytest.fixture(scope="module")
def tap(tmp_path_factory):
    d = tmp_path_factory.mktemp("pins_tap")
    env = dict(os.environ, AXLE_BUILD=str(d / "build"), AXLE_VIEWS=str(d / "views"))
    r = subprocess.run([str(ROOT / "bin" / "axle"), "cell", "dpl_tap", "-drive", "1", "-views", "layout"],
                       capture_output=True, text=True, env=env, stdin=subprocess.DEVNULL, timeout=900)
    assert r.returncode == 0, r.stderr
    return d / "build" / "cells" / "dpl_tap_1" / "dpl_tap_1.gds"


def lef_pin_block(text, pin):
    m = re.search(r"^  PIN %s\n.*?^  END %s\n" % (pin, pin), text, re.S | re.M)
    assert m, pin
    return m


def test_tap_tied_pins_pass(runner, tmp_path, tap):
    r, d = pins(runner, tmp_path, ROOT / "lef" / "dpl_tap_1.lef", tap, cn="dpl_tap_1")
    assert r.returncode == 0 and d["verdict"] == "pass", d
    # the LEF names each tied net once (the rail): the body pins stand on it
    for body, rail in (("VPB", "VPWR"), ("VNB", "VGND")):
        assert d["pin"][rail][0] == "pass" and d["pin"][body][0] == "pass"
        assert ("written as pin %s" % rail) in d["pin"][body][1], d["pin"][body]


def test_tap_without_the_tied_pin_fails(runner, tmp_path, tap):
    # the pin that carries VPWR and VPB removed: both are missing
    t = (ROOT / "lef" / "dpl_tap_1.lef").read_text()
    for p in ("VPB", "VPWR"):
        if re.search(r"^  PIN %s$" % p, t, re.M):
            m = lef_pin_block(t, p)
            t = t[:m.start()] + t[m.end():]
    lef = tmp_path / "dpl_tap_1.lef"
    lef.write_text(t)
    r, d = pins(runner, tmp_path, lef, tap, cn="dpl_tap_1")
    assert r.returncode != 0 and d["verdict"] == "fail"
    assert "VPWR" in d["pin_set"] and "VPB" in d["pin_set"]


def test_tap_tied_pin_off_the_rail_fails(runner, tmp_path, tap):
    # the met1 of the pin that stands for VPWR loses its rail: VPWR alone fails
    t = (ROOT / "lef" / "dpl_tap_1.lef").read_text()
    name = "VPB" if re.search(r"^  PIN VPB$", t, re.M) else "VPWR"
    m = lef_pin_block(t, name)
    block = m.group(0)
    blk2 = re.sub(r"(LAYER met1 ;\n)(\s+RECT [^\n]*\n)+", r"\1        RECT 0.100 3.000 0.360 3.100 ;\n", block)
    assert blk2 != block
    lef = tmp_path / "dpl_tap_1.lef"
    lef.write_text(t[:m.start()] + blk2 + t[m.end():])
    r, d = pins(runner, tmp_path, lef, tap, cn="dpl_tap_1")
    assert r.returncode != 0 and d["verdict"] == "fail"
    assert d["pin"]["VPWR"][0] == "fail", d["pin"]


def test_old_report_deleted_first(runner, tmp_path):
    """A pass left by an earlier run at the report's place is gone after a
    call on a missing LEF."""
    rpt = tmp_path / "old.rpt"
    rpt.write_text("verdict: pass\npin_set: same\nfailing_pins: none\n")
    r = subprocess.run(["tclsh", str(runner), str(ROOT / "tcl"), CN, str(tmp_path / "nothere.lef"),
                        str(LEF), str(rpt)], capture_output=True, text=True, timeout=600)
    assert r.returncode != 0
    t = rpt.read_text()
    assert t.startswith("verdict: fail\n") and "pin_set" not in t and "missing LEF" in t, t


# ---- the LEF conventions of the specification, section 4 ----------------------
@pytest.fixture(scope="module")
def fill(tmp_path_factory):
    d = tmp_path_factory.mktemp("pins_fill")
    env = dict(os.environ, AXLE_BUILD=str(d / "build"), AXLE_VIEWS=str(d / "views"))
    r = subprocess.run([str(ROOT / "bin" / "axle"), "cell", "dpl_fill", "-drive", "1", "-views", "layout"],
                       capture_output=True, text=True, env=env, stdin=subprocess.DEVNULL, timeout=900)
    assert r.returncode == 0, r.stderr
    return d / "build" / "cells" / "dpl_fill_1" / "dpl_fill_1.gds"


def layout_of(cn, cell, tap, fill):
    return {"dpl_nand2_1": cell[0], "dpl_tap_1": tap, "dpl_fill_1": fill}[cn]


def set_statement(text, pin, word, value):
    """In PIN's block: the line `<word> ... ;` set to `<word> <value> ;`
    (added after the PIN line when the pin has none; removed when value is
    None)."""
    m = pin_block(text, pin)
    block = m.group(0)
    old = re.search(rf"^    {word} [^\n]*;\n", block, re.M)
    new = "" if value is None else f"    {word} {value} ;\n"
    if old:
        block = block[: old.start()] + new + block[old.end():]
    else:
        assert value is not None, (pin, word)
        block = block.replace(f"  PIN {pin}\n", f"  PIN {pin}\n" + new, 1)
    return text[: m.start()] + block + text[m.end():]


def set_macro(text, word, value):
    t2, n = re.subn(rf"^  {word} [^\n]*;$", f"  {word} {value} ;", text, flags=re.M)
    assert n == 1, (word, n)
    return t2


@pytest.mark.parametrize("cn", REAL)
def test_committed_lef_follows_the_conventions(runner, tmp_path, cell, tap, fill, cn):
    """The committed LEF of each cell passes, with its class (spec.json lef,
    by cell) and SYMMETRY in the report."""
    r, d = pins(runner, tmp_path, ROOT / "lef" / f"{cn}.lef", layout_of(cn, cell, tap, fill), cn=cn)
    assert r.returncode == 0 and d["verdict"] == "pass", d
    want = {"dpl_nand2_1": LEFSPEC["logic_class"], "dpl_tap_1": LEFSPEC["tap_class"],
            "dpl_fill_1": LEFSPEC["fill_class"]}[cn]
    assert d["class"] == f"{want} (expected {want})"
    assert d["symmetry"] == f"{LEFSPEC['symmetry']} (expected {LEFSPEC['symmetry']})"
    for p in ("VGND", "VPWR", "VPB", "VNB"):
        assert f"lef_pin {p}" in d, (cn, p)


# one pin wrong, every other pin passes: (pin, LEF word, value or None to drop,
# what the report says)
ONE_PIN = [
    ("VPB", "USE", "GROUND", "USE GROUND, expected POWER"),
    ("VPB", "USE", None, "USE missing, expected POWER"),
    ("VPB", "DIRECTION", "INPUT", "DIRECTION INPUT, expected INOUT"),
    ("VNB", "DIRECTION", None, "DIRECTION missing, expected INOUT"),
    ("VNB", "USE", "POWER", "USE POWER, expected GROUND"),
    ("VNB", "SHAPE", "ABUTMENT", "SHAPE ABUTMENT, expected none"),
    ("X_T", "DIRECTION", "INPUT", "DIRECTION INPUT, expected OUTPUT"),
    ("X_F", "DIRECTION", "INOUT", "DIRECTION INOUT, expected OUTPUT"),
    ("A_T", "DIRECTION", "OUTPUT", "DIRECTION OUTPUT, expected INPUT"),
    ("B_F", "USE", "CLOCK", "USE CLOCK, expected SIGNAL"),
    ("A_F", "SHAPE", "ABUTMENT", "SHAPE ABUTMENT, expected none"),
    ("CLK", "USE", "SIGNAL", "USE SIGNAL, expected CLOCK"),
    ("CLK", "DIRECTION", "INOUT", "DIRECTION INOUT, expected INPUT"),
    ("VPWR", "SHAPE", None, "SHAPE missing, expected ABUTMENT"),
    ("VPWR", "USE", "GROUND", "USE GROUND, expected POWER"),
    ("VGND", "SHAPE", "RING", "SHAPE RING, expected ABUTMENT"),
    ("VGND", "USE", "POWER", "USE POWER, expected GROUND"),
    ("VGND", "DIRECTION", "INPUT", "DIRECTION INPUT, expected INOUT"),
]


@pytest.mark.parametrize("pin,word,value,says", ONE_PIN,
                         ids=[f"{p}-{w}-{v}" for p, w, v, _ in ONE_PIN])
def test_one_pin_convention_wrong_fails_alone(runner, tmp_path, cell, pin, word, value, says):
    bad = set_statement(lef_text(), pin, word, value)
    r, d = pins(runner, tmp_path, write(tmp_path, bad), cell[0])
    assert r.returncode != 0 and d["verdict"] == "fail", d
    assert d["failing_pins"] == pin, d["failing_pins"]
    assert d["pin"][pin][0] == "fail" and says in d["pin"][pin][1], d["pin"][pin]
    assert all(v[0] == "pass" for k, v in d["pin"].items() if k != pin), d["pin"]
    have = d[f"lef_pin {pin}"]
    assert have.endswith(f"(expected {CONVENTION[pin]})") and not have.startswith(CONVENTION[pin] + " ("), have
    # the macro terms still pass
    assert d["class"].split(" (")[0] == LEFSPEC["logic_class"] and d["pin_set"] == "same"


@pytest.mark.parametrize("sym,ok", [("X Y", True), ("Y X", True), ("Y", False), ("X", False),
                                    ("X Y R90", False), ("X X Y", False)])
def test_symmetry(runner, tmp_path, cell, sym, ok):
    """SYMMETRY's words as a set equal lef.symmetry (X Y): Y alone, X alone,
    an extra R90 or a word twice fail; the order does not count."""
    r, d = pins(runner, tmp_path, write(tmp_path, set_macro(lef_text(), "SYMMETRY", sym)), cell[0])
    assert d["symmetry"] == f"{sym} (expected {LEFSPEC['symmetry']})", d["symmetry"]
    if ok:
        assert r.returncode == 0 and d["verdict"] == "pass", d
    else:
        assert r.returncode != 0 and d["verdict"] == "fail" and "SYMMETRY" in d["reason"], d
        assert d["failing_pins"] == "none"


def test_symmetry_missing_fails(runner, tmp_path, cell):
    bad = re.sub(r"^  SYMMETRY [^\n]*\n", "", lef_text(), flags=re.M)
    r, d = pins(runner, tmp_path, write(tmp_path, bad), cell[0])
    assert r.returncode != 0 and d["symmetry"].startswith("none (expected"), d


@pytest.mark.parametrize("cn,cls", [
    ("dpl_tap_1", "CORE"), ("dpl_tap_1", "CORE SPACER"),
    ("dpl_fill_1", "CORE"), ("dpl_fill_1", "CORE WELLTAP"),
    ("dpl_nand2_1", "CORE WELLTAP"), ("dpl_nand2_1", "BLOCK"),
])
def test_wrong_class_fails(runner, tmp_path, cell, tap, fill, cn, cls):
    """Each cell's CLASS is its own of spec.json lef (logic, tap, fill): the
    class of another kind fails, while every pin passes."""
    t = (ROOT / "lef" / f"{cn}.lef").read_text()
    lef = tmp_path / f"{cn}.lef"
    lef.write_text(set_macro(t, "CLASS", cls))
    r, d = pins(runner, tmp_path, lef, layout_of(cn, cell, tap, fill), cn=cn)
    assert r.returncode != 0 and d["verdict"] == "fail", d
    assert d["class"].startswith(f"{cls} (expected ") and f"CLASS is '{cls}'" in d["reason"], d
    assert d["failing_pins"] == "none"


def test_class_missing_fails(runner, tmp_path, tap):
    t = re.sub(r"^  CLASS [^\n]*\n", "", (ROOT / "lef" / "dpl_tap_1.lef").read_text(), flags=re.M)
    lef = tmp_path / "dpl_tap_1.lef"
    lef.write_text(t)
    r, d = pins(runner, tmp_path, lef, tap, cn="dpl_tap_1")
    assert r.returncode != 0 and d["class"] == f"none (expected {LEFSPEC['tap_class']})", d


def test_tap_tied_pin_use_judged_for_both(runner, tmp_path, tap):
    """The tap's VPWR pin carries VPB (one net): USE GROUND on it fails
    VPWR and VPB, and VGND (with VNB) still passes."""
    t = (ROOT / "lef" / "dpl_tap_1.lef").read_text()
    lef = tmp_path / "dpl_tap_1.lef"
    lef.write_text(set_statement(t, "VPWR", "USE", "GROUND"))
    r, d = pins(runner, tmp_path, lef, tap, cn="dpl_tap_1")
    assert r.returncode != 0 and d["verdict"] == "fail"
    assert set(d["failing_pins"].split()) == {"VPWR", "VPB"}, d["failing_pins"]
    assert d["pin"]["VGND"][0] == "pass" and d["pin"]["VNB"][0] == "pass"
    assert d["lef_pin VPB"] == "INOUT GROUND ABUTMENT (expected INOUT POWER any)", d["lef_pin VPB"]


def test_tap_rail_shape_judged_on_the_rail(runner, tmp_path, tap):
    """SHAPE ABUTMENT dropped from the tap's VGND pin fails VGND; VNB,
    written as that pin, is judged on DIRECTION and USE only."""
    t = (ROOT / "lef" / "dpl_tap_1.lef").read_text()
    lef = tmp_path / "dpl_tap_1.lef"
    lef.write_text(set_statement(t, "VGND", "SHAPE", None))
    r, d = pins(runner, tmp_path, lef, tap, cn="dpl_tap_1")
    assert r.returncode != 0 and d["failing_pins"] == "VGND", d
    assert "SHAPE missing, expected ABUTMENT" in d["pin"]["VGND"][1]


@pytest.mark.parametrize("pin,word,value", [
    ("VPB", "USE", "POWR"), ("VNB", "DIRECTION", "INOUTT"), ("VPWR", "SHAPE", "ABUT"),
    ("X_T", "DIRECTION", "OUTPUT INPUT"), ("CLK", "USE", "CLOCK SIGNAL"),
])
def test_garbled_convention_line_fails(runner, tmp_path, cell, pin, word, value):
    """A DIRECTION, USE or SHAPE line that is not LEF fails the check with
    its line number."""
    bad = set_statement(lef_text(), pin, word, value)
    new = f"{word} {value} ;"
    r, d = pins(runner, tmp_path, write(tmp_path, bad), cell[0])
    assert r.returncode != 0 and d["verdict"] == "fail"
    n = [l.strip() for l in bad.splitlines()].index(new) + 1
    assert f"line {n}: unparsed LEF line '{new}'" in d["reason"], d["reason"]


@pytest.mark.parametrize("word,value", [("SYMMETRY", "X Z"), ("SYMMETRY", "XY"), ("CLASS", "CORE WELL TAP"),
                                        ("CLASS", "core")])
def test_garbled_macro_line_fails(runner, tmp_path, cell, word, value):
    bad = set_macro(lef_text(), word, value)
    r, d = pins(runner, tmp_path, write(tmp_path, bad), cell[0])
    assert r.returncode != 0 and d["verdict"] == "fail"
    new = f"{word} {value} ;"
    n = [l.strip() for l in bad.splitlines()].index(new) + 1
    assert f"line {n}: unparsed LEF line '{new}'" in d["reason"], d["reason"]


@pytest.mark.parametrize("where", ["DIRECTION", "USE", "SHAPE", "CLASS", "SYMMETRY"])
def test_statement_given_twice_fails(runner, tmp_path, cell, where):
    """A second DIRECTION, USE or SHAPE in one pin, or a second CLASS or
    SYMMETRY in the macro, fails (which one counts would be a guess)."""
    t = lef_text()
    if where in ("CLASS", "SYMMETRY"):
        line = re.search(rf"^  {where} [^\n]*\n", t, re.M).group(0)
        bad = t.replace(line, line + line, 1)
    else:
        m = pin_block(t, "VPWR")
        line = re.search(rf"^    {where} [^\n]*\n", m.group(0), re.M).group(0)
        bad = t[: m.start()] + m.group(0).replace(line, line + line, 1) + t[m.end():]
    r, d = pins(runner, tmp_path, write(tmp_path, bad), cell[0])
    assert r.returncode != 0 and d["verdict"] == "fail"
    assert f"{where} given twice" in d["reason"], d["reason"]


# ---- the summary (scripts/summary.py) re-judges the convention fields ----------
def summary_of(tmp_path, rpt, cn):
    d = tmp_path / "sum"
    (d / "reports" / "pins").mkdir(parents=True, exist_ok=True)
    dst = d / "reports" / "pins" / f"{cn}.rpt"
    dst.write_text(Path(rpt).read_text())
    stamp = d / "check.start"
    stamp.write_text("")
    t = os.path.getmtime(dst) - 100
    os.utime(stamp, (t, t))
    r = subprocess.run(["python3", str(ROOT / "scripts" / "summary.py"), "--since", str(stamp),
                        str(d / "reports"), str(dst)], capture_output=True, text=True, timeout=120)
    return r


@pytest.fixture(scope="module")
def real_reports(tmp_path_factory, runner, cell, tap, fill):
    d = tmp_path_factory.mktemp("pins_real")
    out = {}
    for cn in REAL:
        r, rep = pins(runner, d, ROOT / "lef" / f"{cn}.lef", layout_of(cn, cell, tap, fill), cn=cn, name=cn)
        assert r.returncode == 0, rep
        out[cn] = d / f"{cn}.rpt"
    return out


def edited(tmp_path, rpt, key, value):
    lines = Path(rpt).read_text().splitlines()
    hits = [i for i, l in enumerate(lines) if l.split(": ", 1)[0] == key]
    assert len(hits) == 1, (key, hits)
    if value is None:
        del lines[hits[0]]
    else:
        lines[hits[0]] = f"{key}: {value}"
    p = tmp_path / "edited.rpt"
    p.write_text("\n".join(lines) + "\n")
    return p


@pytest.mark.parametrize("cn", REAL)
def test_summary_passes_the_real_reports(tmp_path, real_reports, cn):
    r = summary_of(tmp_path, real_reports[cn], cn)
    assert r.returncode == 0 and "1 reports, 0 failed" in r.stdout, r.stdout + r.stderr


# a `verdict: pass` report whose field contradicts the convention:
# (cell, field, value, the summary's reason names)
SUMMARY_CASES = [
    ("dpl_tap_1", "class", f"{LEFSPEC['logic_class']} (expected {LEFSPEC['logic_class']})", "class"),
    ("dpl_fill_1", "class", f"{LEFSPEC['fill_class']} (expected {LEFSPEC['tap_class']})", "class"),
    ("dpl_nand2_1", "class", None, "class missing"),
    ("dpl_nand2_1", "symmetry", "Y (expected Y)", "symmetry"),
    ("dpl_nand2_1", "symmetry", f"X (expected {LEFSPEC['symmetry']})", "symmetry"),
    ("dpl_nand2_1", "symmetry", None, "symmetry missing"),
    ("dpl_nand2_1", "lef_pin VPB", "INOUT GROUND none (expected INOUT GROUND none)", "lef_pin VPB"),
    ("dpl_nand2_1", "lef_pin VNB", "none GROUND none (expected INOUT GROUND none)", "lef_pin VNB"),
    ("dpl_nand2_1", "lef_pin X_T", "INPUT SIGNAL none (expected OUTPUT SIGNAL none)", "lef_pin X_T"),
    ("dpl_nand2_1", "lef_pin X_T", "INPUT SIGNAL none (expected INPUT SIGNAL none)", "lef_pin X_T"),
    ("dpl_nand2_1", "lef_pin A_F", "OUTPUT SIGNAL none (expected OUTPUT SIGNAL none)", "lef_pin A_F"),
    ("dpl_nand2_1", "lef_pin CLK", "INPUT SIGNAL none (expected INPUT SIGNAL none)", "lef_pin CLK"),
    ("dpl_nand2_1", "lef_pin VPWR", "INOUT POWER none (expected INOUT POWER none)", "lef_pin VPWR"),
    ("dpl_nand2_1", "lef_pin VGND", None, "lef_pin VGND missing"),
    ("dpl_nand2_1", "lef_pin A_T", "INPUT SIGNAL (expected INPUT SIGNAL none)", "lef_pin A_T"),
    ("dpl_tap_1", "lef_pin VPB", "INOUT GROUND ABUTMENT (expected INOUT GROUND any)", "lef_pin VPB"),
]


@pytest.mark.parametrize("cn,key,value,says", SUMMARY_CASES,
                         ids=[f"{c}-{k}-{'drop' if v is None else v.split(' (')[0]}" for c, k, v, _ in SUMMARY_CASES])
def test_summary_rejudges_the_convention(tmp_path, real_reports, cn, key, value, says):
    """The summary fails a pass whose class, symmetry or lef_pin field is
    off the specification (section 4), even when have equals expected (an
    output's direction from the port order of pins_expected: inputs, CLK,
    VGND VNB VPB VPWR, outputs)."""
    r = summary_of(tmp_path, edited(tmp_path, real_reports[cn], key, value), cn)
    assert r.returncode == 1 and "FAIL (verdict pass, but" in r.stdout and says in r.stdout, r.stdout
