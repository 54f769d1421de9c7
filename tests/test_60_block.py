"""Level 60: the routed block spine3 (the specification, section 10; gate
G12 of section 11).

- The SDC, derates and limits the flow writes (flow/common/spec.tcl) are
  compared with spec.json, and again with a changed copy of spec.json (so
  no value is typed into the flow); the corner-RC pairs and rule files the
  flow uses are the specification's.
- The tiler (axle::tile, tcl/tile.tcl) is run on LEF views written here in a
  temporary folder: taps at each row end, tap centres at most
  block.tap_pitch_um apart (at the limit and one site past it), every site
  filled, rows on even unithd rows, R0; an unknown block, a cell wider than
  the tap pitch, a width off the site grid and a missing LEF fail.
- The verdicts (flow/common/verdict.py): each timing and route figure just
  past its limit on each side, a missing, truncated or garbled input, a
  wrong corner/RC pairing, and the two-corner block verdict with one corner
  failing in either order, in timing and in the block simulated after
  extraction (flow/common/blocksim.py, judged on the case files of
  tests/test_61_blocksim.py); a simulation report missing or of a missing
  corner fails the block.
- The reports `make check` leaves in build/blocks/spine3 (the real cells):
  every report passes (the simulation reports too) and the SDC and RC rules
  used are the specification's; the flow deletes old reports, the
  simulation's run folders and extraction before it checks its tools.
- The LVS reference netlist (flow/common/v2spice.py): the tap's pins joined
  in its reference take the joined pin's net, a resistor just above 0 ohm
  is a device, and a pin left open, joined pins on two nets, an unknown
  pin, an unparsed statement, a bus, a missing module, file, reference or
  .ends each fail with one line.
- The tap built by `make check` beside itself, beside its mirror image and
  under the next row's tap has no nsdm/psdm width or spacing error; the
  same check with one implant grown around its taps only fails in that
  implant alone.
- The merge (scripts/def2gds.py with Magic): two placed cells come out as
  two instances; a boundary one grid step off its LEF SIZE (each side), a
  placed cell with no GDS, a GDS without its cell, a garbled COMPONENTS
  count, a wrong design, a missing magicrc or DEF each fail and write
  nothing.
"""
import json
import os
import re
import shutil
import sys
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPECFILE = ROOT / "docs" / "spec" / "spec.json"
SPEC = json.loads(SPECFILE.read_text())
BUILD = Path(os.environ.get("AXLE_BUILD") or ROOT / "build")
CASES = ROOT / "tests" / "cases" / "block"
COMMON = ROOT / "flow" / "common"
VERDICT = COMMON / "verdict.py"
OUT = BUILD / "blocks" / "spine3"
CI = SPEC["ci_corners"]


sys.path.insert(0, str(ROOT / "tests" / "cases" / "block"))
import rpt  # noqa: E402  (the block tests' run and report helpers)


def run(cmd, **kw):
    return rpt.run(cmd, timeout=600, **kw)


report = rpt.report


# --------------------------------------------------------------------------
# SDC, derates, limits and corner-RC pairs against the specification
# --------------------------------------------------------------------------
def sdc_commands(path):
    """SDC command lines (comments dropped) as lists of words."""
    out = []
    for l in Path(path).read_text().splitlines():
        l = l.strip()
        if l and not l.startswith("#"):
            out.append(l.split())
    return out


def expected_sdc(spec):
    s = spec["sdc"]
    c = s["clock"]
    edge = ["-clock_fall"] if s["output_delay_edge"] == "fall" else []
    assert s["output_delay_edge"] in ("rise", "fall")
    return [
        ["create_clock", "-name", c["name"], "-period", repr(float(c["period_ns"])), "[get_ports", c["port"] + "]"],
        ["set_propagated_clock", "[get_clocks", c["name"] + "]"],
        ["set_input_transition", repr(float(c["transition_ns"])), "[get_ports", c["port"] + "]"],
        ["set_input_delay", repr(float(s["input_delay_ns"])), "-clock", c["name"], "[all_inputs", "-no_clocks]"],
        ["set_input_transition", repr(float(s["input_transition_ns"])), "[all_inputs", "-no_clocks]"],
        ["set_output_delay", repr(float(s["output_delay_ns"])), "-clock", c["name"]] + edge + ["[all_outputs]"],
        ["set_load", repr(float(s["output_load_pf"])), "[all_outputs]"],
        ["set_timing_derate", "-early", repr(float(spec["derate"]["early"]))],
        ["set_timing_derate", "-late", repr(float(spec["derate"]["late"]))],
        ["set_max_transition", repr(float(spec["limits"]["max_transition_ns"])), "[current_design]"],
        ["set_max_fanout", str(spec["limits"]["max_fanout"]), "[current_design]"],
    ]


def norm(cmds):
    """Numbers compared as numbers (5.0 and 5 are the same value)."""
    out = []
    for c in cmds:
        w2 = []
        for w in c:
            try:
                w2.append(float(w))
            except ValueError:
                w2.append(w)
        out.append(w2)
    return out


def write_sdc(tmp, spec_path=None):
    env = dict(os.environ)
    if spec_path:
        env["AXLE_SPEC"] = str(spec_path)
    out = tmp / "spine3.sdc"
    r = run(["tclsh", COMMON / "spec.tcl", "sdc", "spine3", out], env=env)
    assert r.returncode == 0, r.stderr
    return out


def test_sdc_matches_specification(tmp_path):
    assert norm(sdc_commands(write_sdc(tmp_path))) == norm(expected_sdc(SPEC))


def test_sdc_follows_a_changed_specification(tmp_path):
    """Every value is read from spec.json at run time: a copy with other
    values (the output edge flipped) gives an SDC with those values."""
    spec = json.loads(SPECFILE.read_text())
    spec["sdc"]["clock"]["period_ns"] = 7.25
    spec["sdc"]["clock"]["name"] = "pclk"
    spec["sdc"]["clock"]["transition_ns"] = 0.125
    spec["sdc"]["input_delay_ns"] = 0.45
    spec["sdc"]["output_delay_ns"] = 0.55
    spec["sdc"]["output_delay_edge"] = "rise" if SPEC["sdc"]["output_delay_edge"] == "fall" else "fall"
    spec["sdc"]["output_load_pf"] = 0.0075
    spec["sdc"]["input_transition_ns"] = 0.065
    spec["derate"] = {"early": 0.91, "late": 1.09}
    spec["limits"] = {"max_transition_ns": 1.25, "max_fanout": 7}
    p = tmp_path / "spec.json"
    p.write_text(json.dumps(spec))
    got = norm(sdc_commands(write_sdc(tmp_path, p)))
    assert got == norm(expected_sdc(spec))
    assert got != norm(expected_sdc(SPEC))


def test_sdc_bad_edge_fails(tmp_path):
    spec = json.loads(SPECFILE.read_text())
    spec["sdc"]["output_delay_edge"] = "both"
    p = tmp_path / "spec.json"
    p.write_text(json.dumps(spec))
    env = dict(os.environ, AXLE_SPEC=str(p))
    r = run(["tclsh", COMMON / "spec.tcl", "sdc", "spine3", tmp_path / "x.sdc"], env=env)
    assert r.returncode != 0 and len(r.stderr.strip().splitlines()) == 1
    assert not (tmp_path / "x.sdc").exists()


@pytest.mark.parametrize("corner", sorted(SPEC["corners"]))
def test_corner_rc_pairs(corner):
    r = run(["tclsh", COMMON / "spec.tcl", "rc", corner])
    assert r.returncode == 0, r.stderr
    rc = r.stdout.strip()
    assert rc == SPEC["corners"][corner]["rc"]
    r = run(["tclsh", COMMON / "spec.tcl", "rules", rc])
    assert r.returncode == 0, r.stderr
    f = Path(r.stdout.strip())
    assert f.name == SPEC["rc_rules"][rc]
    assert f.is_file()


def test_ci_corners_are_the_flow_corners():
    r = run(["tclsh", COMMON / "spec.tcl", "corners"])
    assert r.returncode == 0 and r.stdout.split() == CI


def test_unknown_corner_and_kit_fail():
    r = run(["tclsh", COMMON / "spec.tcl", "rc", "tt_nokit"])
    assert r.returncode != 0 and len(r.stderr.strip().splitlines()) == 1
    r = run(["tclsh", COMMON / "spec.tcl", "rules", "max"], env=dict(os.environ, AXLE_PDK="nokit"))
    assert r.returncode != 0 and "nokit" in r.stderr and len(r.stderr.strip().splitlines()) == 1


# --------------------------------------------------------------------------
# the tiler
# --------------------------------------------------------------------------
SW = SPEC["template"]["site"]["width_um"]
SH = SPEC["template"]["site"]["height_um"]
SITE = SPEC["template"]["site"]["name"]
PITCH_SITES2 = int(2 * SPEC["block"]["tap_pitch_um"] / SW + 1e-9)  # half sites


def write_lefs(d, widths):
    d.mkdir(parents=True, exist_ok=True)
    for cell, w in widths.items():
        wum = w if isinstance(w, float) else w * SW
        (d / f"{cell}.lef").write_text(
            f"MACRO {cell}\n  CLASS CORE ;\n  SIZE {wum:.3f} BY {SH:.3f} ;\n  SITE {SITE} ;\nEND {cell}\n")
    return d


def tile(tmp, lefdir, block="spine3"):
    out = tmp / f"{block}.rows.tcl"
    body = f"""lappend auto_path {ROOT / 'tcl'}
package require axle
if {{[catch {{axle::tile {block} -lefdir {lefdir} -out {out}}} e]}} {{ puts stderr $e; exit 1 }}
"""
    s = tmp / "tile.tcl"
    s.write_text(body)
    return run(["tclsh", s]), out


def parse_rows(path):
    t = path.read_text()
    core = [float(v) for v in re.search(r"set axle_core_area \{([^}]*)\}", t).group(1).split()]
    items = []
    for m in re.finditer(r"place_inst -name (\S+)(?: -cell (\S+))? -location \{(\S+) (\S+)\} "
                         r"-orientation (\S+) -status (\S+)", t):
        items.append(dict(name=m.group(1), cell=m.group(2), x=float(m.group(3)), y=float(m.group(4)),
                          orient=m.group(5)))
    return core, items


def check_rows(core, items, widths):
    x0, y0, x1, y1 = core
    rows = {}
    for it in items:
        assert it["orient"] == "R0"
        k = round((it["y"] - y0) / SH, 6)
        assert k == int(k), f"{it['name']} not on a double row"
        assert round((it["y"]) / (SH / 2)) % 2 == 0, f"{it['name']} not on an even unithd row"
        rows.setdefault(int(k), []).append(it)
    ncols = round((x1 - x0) / SW)
    for r, its in rows.items():
        its.sort(key=lambda i: i["x"])
        pos = 0
        taps = []
        for it in its:
            s = round((it["x"] - x0) / SW, 6)
            assert s == pos, f"row {r}: gap or overlap at site {pos} ({it['name']})"
            w = widths[it["cell"] or "dpl_nand2_1"]
            if it["cell"] == "dpl_tap_1":
                taps.append(2 * pos + w)
            pos += w
        assert pos == ncols, f"row {r} ends at site {pos}, core has {ncols}"
        assert its[0]["cell"] == "dpl_tap_1" and its[-1]["cell"] == "dpl_tap_1"
        for a, b in zip(taps, taps[1:]):
            assert b - a <= PITCH_SITES2, f"row {r}: taps {a / 2} and {b / 2} sites apart > pitch"
    return rows


def test_tile_spine3_rows(tmp_path):
    widths = {"dpl_nand2_1": 14, "dpl_tap_1": 1, "dpl_fill_1": 1}
    r, out = tile(tmp_path, write_lefs(tmp_path / "lef", widths))
    assert r.returncode == 0, r.stderr
    core, items = parse_rows(out)
    check_rows(core, items, widths)
    logic = sorted(i["name"] for i in items if i["cell"] is None)
    assert logic == ["u_ab", "u_cd", "u_y"]
    # the values route.tcl takes from the row file are the specification's
    t = out.read_text()
    tap = [c for c in SPEC["cells"]["physical"] if c.startswith("dpl_tap_")]
    assert re.search(r"^set axle_tap_cell (\S+)$", t, re.M).group(1) in tap
    assert float(re.search(r"^set axle_rail_width (\S+)$", t, re.M).group(1)) == \
        SPEC["template"]["rails"]["width_um"]
    assert re.search(r"^set axle_site (\S+)$", t, re.M).group(1) == SITE
    g = SPEC["template"]["pin_access_grid_um"]
    assert [float(v) for v in re.search(r"^set axle_li1_grid \{([^}]*)\}$", t, re.M).group(1).split()] == \
        [g["x0"], g["dx"], g["y0"], g["dy"]]


def test_tile_tap_pitch_at_and_past_limit(tmp_path):
    """With a tap two sites wide, the row holding two logic cells of width w
    has its end taps' centres 2 w + 2 sites apart: at w = pitch / 2 - 1 that
    is exactly block.tap_pitch_um and no tap goes between the cells; one
    site wider and a tap is put between them. All tap centres stay within
    the pitch in both cases."""
    half = PITCH_SITES2 // 2  # the pitch in sites
    assert half % 2 == 0, "the test needs an even pitch in sites"
    w_at = half // 2 - 1
    for w, want_mid_tap in ((w_at, False), (w_at + 1, True)):
        d = tmp_path / f"w{w}"
        widths = {"dpl_nand2_1": w, "dpl_tap_1": 2, "dpl_fill_1": 1}
        r, out = tile(d, write_lefs(d / "lef", widths))
        assert r.returncode == 0, r.stderr
        core, items = parse_rows(out)
        rows = check_rows(core, items, widths)
        row = [its for its in rows.values() if sum(1 for i in its if i["cell"] is None) == 2]
        assert len(row) == 1
        names = [i["cell"] or "L" for i in row[0]]
        first, last = names.index("L"), len(names) - 1 - names[::-1].index("L")
        assert ("dpl_tap_1" in names[first:last]) == want_mid_tap, names
        if not want_mid_tap:
            taps = [i for i in row[0] if i["cell"] == "dpl_tap_1"]
            assert len(taps) == 2
            assert abs((taps[1]["x"] - taps[0]["x"]) - SPEC["block"]["tap_pitch_um"]) < 1e-6


def test_tile_unknown_block_fails(tmp_path):
    widths = {"dpl_nand2_1": 14, "dpl_tap_1": 1, "dpl_fill_1": 1}
    lef = write_lefs(tmp_path / "lef", widths)
    for block in ("nokit_block", SPEC["block"]["name"]):
        r, out = tile(tmp_path, lef, block)
        assert r.returncode != 0
        assert len(r.stderr.strip().splitlines()) == 1 and block in r.stderr
        assert not out.exists()


@pytest.mark.parametrize("case", ["too_wide", "off_grid", "missing", "wrong_height"])
def test_tile_bad_lef_fails(tmp_path, case):
    widths = {"dpl_nand2_1": 14, "dpl_tap_1": 1, "dpl_fill_1": 1}
    if case == "too_wide":
        widths["dpl_nand2_1"] = PITCH_SITES2 // 2 + 1
    if case == "off_grid":
        widths["dpl_nand2_1"] = 14 * SW + 0.005
    lef = write_lefs(tmp_path / "lef", widths)
    if case == "missing":
        (lef / "dpl_fill_1.lef").unlink()
    if case == "wrong_height":
        p = lef / "dpl_tap_1.lef"
        p.write_text(p.read_text().replace(f"BY {SH:.3f}", f"BY {SH / 2:.3f}"))
    r, out = tile(tmp_path, lef)
    assert r.returncode != 0
    assert len(r.stderr.strip().splitlines()) == 1, r.stderr
    assert not out.exists()


# --------------------------------------------------------------------------
# verdicts
# --------------------------------------------------------------------------
def with_line(src, key, value, dst):
    """Copy a figures file with one key's value changed (None: line removed)."""
    out = []
    for l in Path(src).read_text().splitlines():
        if l.startswith(key + ":"):
            if value is None:
                continue
            l = f"{key}: {value}"
        out.append(l)
    Path(dst).write_text("\n".join(out) + "\n")
    return dst


def timing(tmp, figs, corner):
    out = tmp / f"spine3.timing.{corner}.rpt"
    r = run(["python3", VERDICT, "timing", figs, out, SPECFILE, corner])
    assert r.returncode == 0, r.stderr
    return report(out)


@pytest.mark.parametrize("corner", CI)
def test_timing_base_passes(tmp_path, corner):
    assert timing(tmp_path, CASES / f"sta_{corner}.txt", corner)["verdict"] == "pass"


TIMING_EDGES = [
    # key, value that passes, value just past the limit
    ("setup_wns_ns", "0.000000", "-0.001000"),
    ("hold_wns_ns", "0.000000", "-0.001000"),
    ("setup_wns_ns", "0.000000", "inf"),
    ("hold_wns_ns", "0.000000", "inf"),
    ("setup_tns_ns", "0.000000", "-0.001000"),
    ("hold_tns_ns", "0.000000", "-0.001000"),
    ("setup_violations", "0", "1"),
    ("hold_violations", "0", "1"),
    ("unconstrained_endpoints", "0", "1"),
    ("max_slew_violations", "0", "1"),
    ("max_fanout_violations", "0", "1"),
    ("max_capacitance_violations", "0", "1"),
    ("endpoints", "1", "0"),
]


@pytest.mark.parametrize("corner", CI)
@pytest.mark.parametrize("key,good,bad", TIMING_EDGES)
def test_timing_limit_each_side(tmp_path, corner, key, good, bad):
    src = CASES / f"sta_{corner}.txt"
    assert timing(tmp_path, with_line(src, key, good, tmp_path / "g.txt"), corner)["verdict"] == "pass"
    rb = timing(tmp_path, with_line(src, key, bad, tmp_path / "b.txt"), corner)
    assert rb["verdict"] == "fail" and key in rb["reason"]


@pytest.mark.parametrize("case", ["missing", "truncated", "garbled", "not_number", "no_key",
                                  "wrong_corner", "wrong_rc", "wrong_rules"])
def test_timing_bad_input_fails(tmp_path, case):
    corner = CI[0]
    src = CASES / f"sta_{corner}.txt"
    f = tmp_path / "f.txt"
    other = [c for c in SPEC["corners"] if SPEC["corners"][c]["rc"] != SPEC["corners"][corner]["rc"]][0]
    other_rc = SPEC["corners"][other]["rc"]
    if case == "missing":
        f = tmp_path / "none.txt"
    elif case == "truncated":
        f.write_text("\n".join(src.read_text().splitlines()[:-3]) + "\n")
    elif case == "garbled":
        f.write_text(src.read_text().replace("setup_wns_ns: ", "setup_wns_ns "))
    elif case == "not_number":
        with_line(src, "setup_wns_ns", "NaNx", f)
    elif case == "no_key":
        with_line(src, "max_slew_violations", None, f)
    elif case == "wrong_corner":
        with_line(src, "corner", other, f)
    elif case == "wrong_rc":
        with_line(src, "rc", other_rc, f)
    elif case == "wrong_rules":
        with_line(src, "rcx_rules", "/x/" + SPEC["rc_rules"][other_rc], f)
    assert timing(tmp_path, f, corner)["verdict"] == "fail"


def route(tmp, figs, drt):
    out = tmp / "spine3.route.rpt"
    r = run(["python3", VERDICT, "route", figs, drt, out])
    assert r.returncode == 0, r.stderr
    return report(out)


def test_route_limit_each_side(tmp_path):
    assert route(tmp_path, CASES / "route.txt", CASES / "drt_empty.rpt")["verdict"] == "pass"
    for key in ("drc_markers", "unrouted_nets"):
        assert route(tmp_path, with_line(CASES / "route.txt", key, "1", tmp_path / "r.txt"),
                     CASES / "drt_empty.rpt")["verdict"] == "fail"
    # one violation in the router's own report, none in its marker count
    rb = route(tmp_path, CASES / "route.txt", CASES / "drt_one.rpt")
    assert rb["verdict"] == "fail" and rb["drt_report_violations"] == "1"
    # the router left no marker count
    assert route(tmp_path, with_line(CASES / "route.txt", "drc_markers", "-1", tmp_path / "r.txt"),
                 CASES / "drt_empty.rpt")["verdict"] == "fail"


@pytest.mark.parametrize("case", ["missing_figures", "missing_drt", "truncated", "garbled"])
def test_route_bad_input_fails(tmp_path, case):
    figs, drt = CASES / "route.txt", CASES / "drt_empty.rpt"
    f = tmp_path / "r.txt"
    if case == "missing_figures":
        figs = tmp_path / "none.txt"
    elif case == "missing_drt":
        drt = tmp_path / "none.rpt"
    elif case == "truncated":
        f.write_text("\n".join(figs.read_text().splitlines()[:2]) + "\n")
        figs = f
    elif case == "garbled":
        f.write_text(figs.read_text().replace("drc_markers: 0", "drc_markers 0"))
        figs = f
    assert route(tmp_path, figs, drt)["verdict"] == "fail"


def sim(tmp, corner, sta=None):
    """The report of the block simulated after extraction
    (flow/common/blocksim.py), judged on the hand-made waveform and model
    samples of tests/cases/block (see tests/test_61_blocksim.py)."""
    sdc = write_sdc(tmp) if not (tmp / "spine3.sdc").exists() else tmp / "spine3.sdc"
    out = tmp / f"spine3.sim.{corner}.rpt"
    r = run(["python3", COMMON / "blocksim.py", "judge", "--block", "spine3", "--corner", corner,
             "--spec", SPECFILE, "--verilog", ROOT / "flow" / "spine3" / "spine3.v",
             "--sta", sta or CASES / f"sta_{corner}.txt", "--sdc", sdc, "--wave", CASES / f"sim_{corner}.dat",
             "--model", CASES / f"model_{corner}.txt", "--out", out])
    assert r.returncode == 0, r.stderr
    return out


def block_reports(tmp, fail_corner=None, kind="timing"):
    """A full set of passing sub-reports, one corner failing if asked (its
    timing report, or with KIND "sim" its simulation report: OpenSTA's
    arrival 0.5 ns off the simulated one)."""
    reps = [tmp / "spine3.route.rpt"]
    route(tmp, CASES / "route.txt", CASES / "drt_empty.rpt")
    for c in CI:
        src = CASES / f"sta_{c}.txt"
        if c == fail_corner and kind == "timing":
            src = with_line(src, "setup_wns_ns", "-0.001000", tmp / f"f_{c}.txt")
        timing(tmp, src, c)
        reps.append(tmp / f"spine3.timing.{c}.rpt")
    for n in ("drc_pass.rpt", "lvs_pass.rpt"):
        shutil.copy(CASES / n, tmp / n)
        reps.append(tmp / n)
    for c in CI:
        sta = None
        if c == fail_corner and kind == "sim":
            v = float(report_line(CASES / f"sta_{c}.txt", "arrival_sdc_Y_T_ns")) + 0.5
            sta = with_line(CASES / f"sta_{c}.txt", "arrival_sdc_Y_T_ns", "%.6f" % v, tmp / f"s_{c}.txt")
        reps.append(sim(tmp, c, sta))
    return reps


def report_line(path, key):
    for l in Path(path).read_text().splitlines():
        if l.startswith(key + ": "):
            return l.split(": ", 1)[1]
    raise AssertionError(f"no {key} in {path}")


def block(tmp, reps):
    out = tmp / "spine3.rpt"
    r = run(["python3", VERDICT, "block", out, SPECFILE, *reps])
    rep = report(out)
    assert (r.returncode == 0) == (rep["verdict"] == "pass")
    return rep


def test_block_all_pass(tmp_path):
    assert block(tmp_path, block_reports(tmp_path))["verdict"] == "pass"


@pytest.mark.parametrize("kind", ["timing", "sim"])
@pytest.mark.parametrize("corner", CI)
def test_block_one_corner_fails(tmp_path, corner, kind):
    """One corner failing while the other passes fails the block, for each
    corner in turn (both orders), in timing and in the simulation after
    extraction."""
    reps = block_reports(tmp_path, fail_corner=corner, kind=kind)
    rep = block(tmp_path, reps)
    assert rep["verdict"] == "fail"
    assert rep[f"spine3.{kind}.{corner}.rpt"] == "fail"
    for c in CI:
        for k in ("timing", "sim"):
            if (c, k) != (corner, kind):
                assert rep[f"spine3.{k}.{c}.rpt"] == "pass"


@pytest.mark.parametrize("case", ["missing", "truncated", "no_verdict", "lvs_fail", "corner_absent",
                                  "sim_corner_absent", "sim_missing"])
def test_block_bad_report_fails(tmp_path, case):
    reps = block_reports(tmp_path)
    if case == "sim_corner_absent":
        reps = [r for r in reps if not r.name.startswith("spine3.sim.%s" % CI[0])]
    elif case == "sim_missing":
        (tmp_path / f"spine3.sim.{CI[-1]}.rpt").unlink()
    elif case == "missing":
        reps[-1].unlink()
    elif case == "truncated":
        t = reps[1].read_text().splitlines()
        reps[1].write_text("\n".join(t[:5]) + "\n")
    elif case == "no_verdict":
        reps[-2].write_text(reps[-2].read_text().replace("verdict: pass", "verdict pass"))
    elif case == "lvs_fail":
        reps[-1].write_text(reps[-1].read_text().replace("verdict: pass", "verdict: fail"))
    elif case == "corner_absent":
        reps = [r for r in reps if CI[-1] not in r.name]
    assert block(tmp_path, reps)["verdict"] == "fail"


# --------------------------------------------------------------------------
# the block built by `make check` (real cells)
# --------------------------------------------------------------------------
def test_block_built_and_passes():
    rep = report(OUT / "spine3.rpt")
    assert rep["verdict"] == "pass", rep.get("reason")
    for n in ["spine3.route.rpt", "spine3.drc_magic.rpt", "spine3.drc_klayout.rpt", "spine3.lvs.rpt"] + \
            [f"spine3.timing.{c}.rpt" for c in CI] + [f"spine3.sim.{c}.rpt" for c in CI]:
        assert report(OUT / n)["verdict"] == "pass", n


def test_flow_deletes_old_reports_before_it_checks_tools(tmp_path):
    """The review's case: G12 judged a report left by an earlier run when a
    tool was missing. The flow deletes the block's reports (and the RCX
    step's done-marks) before it checks its tools: a missing tool leaves no
    report, and the summary fails the block as missing."""
    out = tmp_path / "build" / "blocks" / "spine3"
    out.mkdir(parents=True)
    old = ["spine3.rpt", "spine3.route.rpt", "spine3.lvs.rpt", "spine3.drc_magic.rpt",
           "spine3.drc_klayout.rpt"] + [f"spine3.timing.{c}.rpt" for c in CI] + \
        [f"spine3.sim.{c}.rpt" for c in CI]
    for n in old:
        (out / n).write_text("verdict: pass\nreason: ok\n")
    (out / "spine3.nom.spef.done").write_text("")
    # the simulation's run folders and extraction of an earlier run
    for d in [out / "sim" / c for c in CI] + [out / "magic" / "pex"]:
        d.mkdir(parents=True)
        (d / "old").write_text("")
    r = run(["make", "--no-print-directory", "-C", ROOT / "flow", "spine3", f"BUILD={tmp_path / 'build'}",
             "KLAYOUT=nokit_klayout_missing"])
    assert r.returncode != 0 and "flow: missing tool: nokit_klayout_missing" in r.stderr, r.stderr
    assert not list(out.glob("*.rpt")) and not list(out.glob("*.spef.done")), sorted(os.listdir(out))
    assert not (out / "sim").exists() and not (out / "magic" / "pex").exists()


def test_block_used_spec_sdc_and_rc(tmp_path):
    """The SDC the flow used equals one written now from spec.json; each
    corner was timed with its Liberty, its RC corner's SPEF and rule file."""
    assert norm(sdc_commands(OUT / "spine3.sdc")) == norm(expected_sdc(SPEC))
    for c in CI:
        rep = report(OUT / f"spine3.timing.{c}.rpt")
        rc = SPEC["corners"][c]["rc"]
        assert rep["rc"] == rc
        assert Path(rep["rcx_rules"]).name == SPEC["rc_rules"][rc]
        assert Path(rep["spef"]).name == f"spine3.{rc}.spef"
        assert Path(rep["liberty"]).name == f"axle__{c}.lib"
        assert Path(rep["sdc"]) == OUT / "spine3.sdc"


# --------------------------------------------------------------------------
# the LVS reference netlist of the block (flow/common/v2spice.py)
# --------------------------------------------------------------------------
V2SPICE = COMMON / "v2spice.py"
REFS = sorted((ROOT / "cells").glob("*/*.ref.spice"))
PWR_V = CASES / "v2spice_pwr.v"
LAY_SP = CASES / "v2spice_layout.spice"


def v2spice(tmp, vfile=PWR_V, layout=LAY_SP, refs=None, top="pair"):
    out = tmp / "ref.spice"
    r = run(["python3", V2SPICE, top, vfile, layout, out] + list(REFS if refs is None else refs))
    return r, out


def subckt_lines(path, name):
    """Element and port lines of one .subckt (continuations joined)."""
    lines, cur = [], None
    for l in Path(path).read_text().splitlines():
        t = l.split()
        if t and t[0].lower() == ".subckt" and t[1] == name:
            cur = [l]
        elif cur is not None:
            if t and t[0].lower() == ".ends":
                return cur
            cur.append(l)
    raise AssertionError(f"no .subckt {name} in {path}")


def test_v2spice_tap_pins_joined_in_the_cell(tmp_path):
    """A tap whose routed netlist names one pin per tied net (VGND and VPB in
    this case; the committed LEF names VGND and VPWR): the other two take the
    nets of the pins its reference joins them to (0 ohm). Tap and fill hold no
    device and are left out; the logic cell's pins follow its reference's
    port order; the top port order is the layout's."""
    r, out = v2spice(tmp_path)
    assert r.returncode == 0, r.stderr
    top = subckt_lines(out, "pair")
    assert top[0].split()[2:] == "A_F B_F B_T X_T A_T CLK X_F VGND VPWR".split()
    xs = [l.split() for l in top if l.startswith("X")]
    assert xs == [["Xu_x", "A_T", "A_F", "B_T", "B_F", "CLK", "VGND", "VGND", "VPWR", "VPWR",
                   "X_T", "X_F", "dpl_nand2_1"]]
    assert any("tap_0_0 (dpl_tap_1): no device" in l for l in top)
    assert any("fill_0_1 (dpl_fill_1): no device" in l for l in top)
    text = out.read_text()
    assert ".subckt dpl_nand2_1" in text and ".subckt dpl_tap_1" not in text


def test_v2spice_layout_names_differ_uses_verilog_order(tmp_path):
    lay = tmp_path / "lay.spice"
    lay.write_text(LAY_SP.read_text().replace(" VPWR", " VDD"))
    r, out = v2spice(tmp_path, layout=lay)
    assert r.returncode == 0, r.stderr
    assert subckt_lines(out, "pair")[0].split()[2:] == \
        "A_F A_T B_F B_T CLK X_F X_T VGND VPWR".split()


def edit(src, dst, old, new, count=1):
    t = Path(src).read_text()
    assert old in t, old
    Path(dst).write_text(t.replace(old, new, count))
    return dst


@pytest.mark.parametrize("case", ["pin_missing", "joined_on_two_nets", "extra_pin", "unparsed",
                                  "bus", "no_module", "missing_file", "no_reference", "no_ends"])
def test_v2spice_bad_input_fails(tmp_path, case):
    v = tmp_path / "in.v"
    refs = None
    vfile = v
    if case == "pin_missing":            # a logic pin joined to nothing
        edit(PWR_V, v, "    .CLK(CLK),\n", "")
    elif case == "joined_on_two_nets":   # the tap's VNB put on another net than its VGND
        edit(PWR_V, v, "dpl_tap_1 tap_0_0 (.VGND(VGND),", "dpl_tap_1 tap_0_0 (.VGND(VGND), .VNB(CLK),")
    elif case == "extra_pin":
        edit(PWR_V, v, "    .CLK(CLK),\n", "    .CLK(CLK),\n    .SET(CLK),\n")
    elif case == "unparsed":
        edit(PWR_V, v, " dpl_fill_1 fill_0_1", " assign X_T = A_T;\n dpl_fill_1 fill_0_1")
    elif case == "bus":
        edit(PWR_V, v, " input A_F;", " input [1:0] A_F;")
    elif case == "no_module":
        edit(PWR_V, v, "module pair", "module other")
    elif case == "missing_file":
        vfile = tmp_path / "none.v"
    elif case == "no_reference":
        shutil.copy(PWR_V, v)
        refs = [p for p in REFS if "dpl_fill" not in p.name]
    elif case == "no_ends":
        shutil.copy(PWR_V, v)
        bad = tmp_path / "dpl_nand2_1.ref.spice"
        bad.write_text("\n".join(l for l in next(p for p in REFS if "nand2" in p.name)
                                 .read_text().splitlines() if not l.startswith(".ends")) + "\n")
        refs = [p for p in REFS if "nand2" not in p.name] + [bad]
    r, out = v2spice(tmp_path, vfile=vfile, refs=refs)
    assert r.returncode != 0
    assert len(r.stderr.strip().splitlines()) == 1 and r.stderr.startswith("v2spice: "), r.stderr
    assert not out.exists()


@pytest.mark.parametrize("value,joined", [("0", True), ("0.000000", True), ("0.001", False), ("1", False)])
def test_v2spice_zero_ohm_is_a_join_and_no_more(tmp_path, value, joined):
    """A 0 ohm resistor joins two pins; one just above 0 ohm is a device, and
    the cell holding it is then an instance of the reference."""
    tap = next(p for p in REFS if "dpl_tap" in p.name)
    t = tmp_path / "dpl_tap_1.ref.spice"
    edit(tap, t, "R2 VGND VNB 0", f"R2 VGND VNB {value}")
    refs = [p for p in REFS if "dpl_tap" not in p.name] + [t]
    v = tmp_path / "in.v"
    edit(PWR_V, v, "dpl_tap_1 tap_0_0 (.VGND(VGND),", "dpl_tap_1 tap_0_0 (.VGND(VGND), .VNB(VGND), .VPWR(VPWR),")
    r, out = v2spice(tmp_path, vfile=v, refs=refs)
    assert r.returncode == 0, r.stderr
    xs = [l.split()[0] for l in subckt_lines(out, "pair") if l.startswith("X")]
    assert ("Xtap_0_0" in xs) == (not joined)


# --------------------------------------------------------------------------
# the tap's implants in abutment (cells/dpl_tap/layout.tcl), on the tap
# that `make check` built
# --------------------------------------------------------------------------

def klayout_py(tmp, body, **rd):
    s = tmp / "k.py"
    s.write_text(body)
    cmd = ["klayout", "-b", "-r", s]
    for k, v in rd.items():
        cmd += ["-rd", f"{k}={v}"]
    return run(cmd)


TAP_ABUT = r'''
import pya
ly = pya.Layout()
ly.read(gds)
c = ly.cell(cell)
if c is None:
    raise SystemExit("no cell " + cell)
dbu = ly.dbu
w, h = int(round(float(width) / dbu)), int(round(float(height) / dbu))
sp = int(round(float(space) / dbu))
grow = int(round(float(grow_from_tap) / dbu))
res = []
for name, (l, d) in (("psdm", (94, 20)), ("nsdm", (93, 44))):
    li = ly.find_layer(l, d)
    if grow and name in grow_layers.split(","):
        # stand-in: the implant Magic writes around the tap alone (tap 65/44)
        t = pya.Region(c.begin_shapes_rec(ly.find_layer(65, 44)))
        ptap = t & pya.Region(c.begin_shapes_rec(ly.find_layer(94, 20))) if li is not None else t
        one = (ptap if name == "psdm" else (t - ptap)).sized(grow)
    else:
        one = pya.Region(c.begin_shapes_rec(li)) if li is not None else pya.Region()
    # a 2 x 2 block: beside itself, beside its mirror image, under the next row
    r = pya.Region()
    for t in (pya.Trans(0, 0), pya.Trans(w, 0), pya.Trans(pya.Trans.M90, 3 * w, 0),
              pya.Trans(0, h), pya.Trans(w, h)):
        r += one.transformed(t)
    r.merge()
    res.append("%s pieces=%d width=%d space=%d" % (name, one.count(), r.width_check(sp).count(),
                                                  r.space_check(sp).count()))
print("\n".join(res))
'''


def tap_abut(tmp, gds, grow=0.0, layers="psdm,nsdm"):
    cn = "dpl_tap_1"
    sw = SPEC["template"]["site"]["width_um"]
    r = klayout_py(tmp, TAP_ABUT, gds=gds, cell=cn, width=sw, height=SPEC["template"]["cell_height_um"],
                   space=0.38, grow_from_tap=grow, grow_layers=layers)
    assert r.returncode == 0, r.stdout + r.stderr
    out = {}
    for l in r.stdout.split("\n"):
        if l.startswith(("psdm", "nsdm")):
            k, *kv = l.split()
            out[k] = dict(x.split("=") for x in kv)
    assert set(out) == {"psdm", "nsdm"}, r.stdout
    return out


TAP_GDS = BUILD / "cells" / "dpl_tap_1" / "dpl_tap_1.gds"


def test_tap_implants_merge_in_abutment(tmp_path):
    """The built tap beside itself, beside its mirror image and under the
    next row's tap: psdm and nsdm (the kit's nsdm.1/psdm.1, 0.38 um) have no
    width or spacing error; each implant is drawn (not empty)."""
    assert TAP_GDS.is_file(), f"missing {TAP_GDS} (make check builds it)"
    out = tap_abut(tmp_path, TAP_GDS)
    for k in ("psdm", "nsdm"):
        assert int(out[k]["pieces"]) > 0, k
        assert out[k]["width"] == "0" and out[k]["space"] == "0", (k, out[k])


@pytest.mark.parametrize("short", ["psdm", "nsdm"])
def test_tap_implant_check_catches_short_implants(tmp_path, short):
    """The same check with one implant replaced by the implant grown 0.125 um
    around its taps only (what Magic writes without the tap's mask hints)
    finds spacing errors in that implant alone, for each implant in turn."""
    assert TAP_GDS.is_file(), f"missing {TAP_GDS} (make check builds it)"
    out = tap_abut(tmp_path, TAP_GDS, grow=0.125, layers=short)
    assert int(out[short]["space"]) > 0
    other = "nsdm" if short == "psdm" else "psdm"
    assert out[other]["width"] == "0" and out[other]["space"] == "0"


# --------------------------------------------------------------------------
# the merge of DEF and cell GDS (scripts/def2gds.py, Magic's merge)
# --------------------------------------------------------------------------
PDK_ROOT = os.environ["PDK_ROOT"]  # a run without the kit fails
TLEF = Path(PDK_ROOT) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "techlef" / "sky130_fd_sc_hd__nom.tlef"
MAGICRC = Path(PDK_ROOT) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
# a routed DEF of two placed cells, one pin, one met1/met2 route with a kit
# via; written into each test's folder (a DEF is never committed)
ONE_DEF_TEXT = """VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN one ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 2000 6000 ) ;
COMPONENTS 2 ;
    - c1 cella + FIXED ( 460 0 ) N ;
    - c2 cella + FIXED ( 920 0 ) N ;
END COMPONENTS
PINS 1 ;
    - P + NET P + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -140 ) ( 70 140 )
        + PLACED ( 690 140 ) N ;
END PINS
NETS 1 ;
    - P ( PIN P ) + USE SIGNAL
      + ROUTED met2 ( 690 140 ) ( 690 2720 )
      NEW met1 ( 690 2720 ) ( 1150 2720 ) M1M2_PR ;
END NETS
END DESIGN
"""


def one_def(tmp):
    p = tmp / "one.def"
    if not p.exists():
        p.write_text(ONE_DEF_TEXT)
    return p

MAKE_CELL = r'''
import pya
ly = pya.Layout()
ly.dbu = 0.001
c = ly.create_cell(name)
w = float(width)
c.shapes(ly.layer(81, 4)).insert(pya.DBox(0, 0, w, 5.44))
c.shapes(ly.layer(68, 20)).insert(pya.DBox(0, 2.48, w, 2.96))
c.shapes(ly.layer(67, 20)).insert(pya.DBox(0.085, 1.0, 0.375, 2.0))
ly.write(out)
'''


def one_cell(tmp, name="cella", gds_name="cella", width="0.46", lef_width=0.46):
    """The cell of ONE_DEF_TEXT: its GDS (boundary WIDTH wide) and LEF."""
    gds = tmp / f"{gds_name}.gds"
    r = klayout_py(tmp, MAKE_CELL, name=name, width=width, out=gds)
    assert r.returncode == 0, r.stderr
    lef = tmp / "cella.lef"
    lef.write_text(f"MACRO cella\n  CLASS CORE ;\n  SIZE {lef_width:.3f} BY {SH:.3f} ;\n"
                   f"  SITE {SITE} ;\nEND cella\n")
    return gds, lef


def def2gds(tmp, gds, lef, deffile=None, magicrc=MAGICRC, top="one"):
    deffile = deffile or one_def(tmp)
    out = tmp / "one.gds"
    r = run(["klayout", "-b", "-r", ROOT / "scripts" / "def2gds.py", "-rd", f"def={deffile}",
             "-rd", f"top={top}", "-rd", f"out={out}", "-rd", f"magicrc={magicrc}",
             "-rd", f"lefs={TLEF} {lef}", "-rd", f"gds={gds}"])
    return r, out


COUNT_INSTS = r'''
import pya
ly = pya.Layout()
ly.read(gds)
t = ly.cell(top)
print("insts", sum(i.size() for i in t.each_inst()))
print("cells", " ".join(sorted(c.name for c in ly.each_cell())))
'''


def test_def2gds_merges_by_magic(tmp_path):
    gds, lef = one_cell(tmp_path)
    r, out = def2gds(tmp_path, gds, lef)
    assert r.returncode == 0, r.stderr
    assert "def2gds: wrote" in r.stdout
    k = klayout_py(tmp_path, COUNT_INSTS, gds=out, top="one")
    assert "insts 2" in k.stdout and "cells cella one" in k.stdout, k.stdout + k.stderr


@pytest.mark.parametrize("case", ["boundary_one_step_wide", "boundary_one_step_narrow", "no_gds_for_cell",
                                  "gds_without_its_cell", "garbled_components", "wrong_design",
                                  "missing_magicrc", "missing_def"])
def test_def2gds_bad_input_fails(tmp_path, case):
    kw = {}
    deffile = one_def(tmp_path)
    magicrc = MAGICRC
    if case == "boundary_one_step_wide":
        kw = dict(width="0.465")
    elif case == "boundary_one_step_narrow":
        kw = dict(width="0.455")
    elif case == "no_gds_for_cell":
        kw = dict(name="cellb", gds_name="cellb")
    elif case == "gds_without_its_cell":
        kw = dict(name="cellb", gds_name="cella")
    gds, lef = one_cell(tmp_path, **kw)
    if case == "garbled_components":
        deffile = edit(one_def(tmp_path), tmp_path / "g.def", "COMPONENTS 2 ;", "COMPONENTS 3 ;")
    elif case == "wrong_design":
        deffile = edit(one_def(tmp_path), tmp_path / "g.def", "DESIGN one ;", "DESIGN two ;")
    elif case == "missing_magicrc":
        magicrc = tmp_path / "nokit.magicrc"
    elif case == "missing_def":
        deffile = tmp_path / "none.def"
    r, out = def2gds(tmp_path, gds, lef, deffile=deffile, magicrc=magicrc)
    assert r.returncode != 0
    errs = r.stderr.strip().splitlines()
    assert errs and re.match(r"^def2gds: \d+ errors$", errs[-1]), r.stderr
    assert all(l.startswith("def2gds: ") for l in errs), r.stderr
    assert not out.exists()
