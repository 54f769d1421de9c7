#!/usr/bin/env python3
"""Write the planted-fault patches of this folder (the specification,
section 12) from the project's current sources.

Each patch is a header (the lines before the first `---`, which `patch`
skips: it says the patch is a deliberate test bug and which gate must catch
it) and the unified diff of one edit of the sources, made here on a copy of
the file's text. The layout, device-table and schematic edits are fixed
text replacements; D4 and D5 edit the committed views, which change each
time the views are regenerated, so their edit is computed from the current
file (D4: the first li1 RECT of pin A_T moves up one li1 track; D5: the
CLK -> X_T rising_edge cell_rise entry at index_1[3], index_2[1], the point
scripts/resim.py re-simulates, is halved) and their header carries the
values read.

    python3 tests/patches/refresh.py            # every patch
    python3 tests/patches/refresh.py D4 D5      # only these

An edit whose text is no longer in its source stops the script with one
line naming the fault and the file: that fault needs a new edit by hand
(and its header a new reading). tests/test_70_faults.py applies each patch
to a copy of the project and checks that its gates catch it.
"""
import difflib
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
TAIL = "Applied with `patch -p1` to a copy of the project by tests/test_70_faults.py.\n"
LAYOUT = "cells/dpl_nand2/layout.tcl"
TABLE = "cells/dpl_nand2/dpl_nand2.tcl"
REF = "cells/dpl_nand2/dpl_nand2_1.ref.spice"
LEF = "lef/dpl_nand2_1.lef"
LIBS = ["lib/pieces/dpl_nand2_1__tt_025C_1v80.lib", "lib/axle__tt_025C_1v80.lib"]


class Stop(Exception):
    pass


def replace(fid, path, text, old, new):
    n = text.count(old)
    if n != 1:
        raise Stop(f"fault {fid}: {path} holds the edit's text {n} times, not once: {old.strip()[:70]!r}")
    return text.replace(old, new)


def fixed(fid, edits):
    """Edits [(path, old, new)] -> {path: new text}."""
    out = {}
    for path, old, new in edits:
        text = out.get(path) or (ROOT / path).read_text()
        out[path] = replace(fid, path, text, old, new)
    return out, {}


def d4():
    text = (ROOT / LEF).read_text()
    m = re.search(r"^  PIN A_T\n(.*?)^  END A_T\n", text, re.S | re.M)
    if not m:
        raise Stop(f"fault D4: {LEF} has no PIN A_T")
    body = m.group(1)
    r = re.search(r"LAYER li1 ;\n\s*RECT ([0-9.]+) ([0-9.]+) ([0-9.]+) ([0-9.]+) ;", body)
    if not r:
        raise Stop(f"fault D4: {LEF} pin A_T has no li1 RECT")
    x1, y1, x2, y2 = (float(v) for v in r.groups())
    step = 0.34
    moved = f"RECT {x1:.3f} {y1 + step:.3f} {x2:.3f} {y2 + step:.3f} ;"
    new_body = body[:r.start()] + r.group(0).replace(r.group(0)[r.group(0).index("RECT"):], moved) + body[r.end():]
    new = text[:m.start(1)] + new_body + text[m.end(1):]
    return {LEF: new}, dict(old=f"{x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f}",
                            new=f"{x1:.3f} {y1 + step:.3f} {x2:.3f} {y2 + step:.3f}",
                            y1=f"{y1:.3f}", y2=f"{y2:.3f}")


def halve(path):
    text = (ROOT / path).read_text()
    m = re.search(r'cell \("dpl_nand2_1"\)', text)
    try:
        p = text.index('pin ("X_T")', m.end())
        q = text.index('timing_type : "rising_edge";', p)
        c = text.index("cell_rise", q)
        v = text.index("values (", c)
        e = text.index(");", v)
    except (ValueError, AttributeError):
        raise Stop(f"fault D5: {path} has no CLK -> X_T rising_edge cell_rise table of dpl_nand2_1")
    rows = re.findall(r'"([^"]*)"', text[v:e])
    if len(rows) < 4:
        raise Stop(f"fault D5: {path}: the cell_rise table has {len(rows)} rows")
    cols = [x.strip() for x in rows[3].split(",")]
    old = cols[1]
    cols[1] = "%.10f" % (float(old) / 2)
    seg = text[v:e].replace('"%s"' % rows[3], '"%s"' % ", ".join(cols), 1)
    return text[:v] + seg + text[e:], old, cols[1]


def d5():
    out, vals = {}, set()
    for path in LIBS:
        out[path], old, new = halve(path)
        vals.add((old, new))
    if len(vals) != 1:
        raise Stop(f"fault D5: the piece and the merged Liberty hold different entries: {sorted(vals)}")
    old, new = vals.pop()
    return out, dict(old=old, new=new)


FAULTS = {
    "F2": ("no_precharge_pfet", lambda: fixed("F2", [
        (TABLE, "    lappend d {P1  p QT   CLK  VPWR VPB 0.42 1}\n", ""),
        (LAYOUT, "    device P1  p $wp  top $xP1 [expr {$ypu+$wp}]\n", "")]), """\
DELIBERATE TEST BUG: planted fault F2 of the specification, section 12. Never apply to the product.
Fault: one rail's precharge pfet removed. The precharge pfet P1 of node QT (true
rail) is deleted from the dpl_nand2 device table and from its layout recipe; the
reference schematic keeps it.
Must be caught by: G3 (netgen LVS: the layout has one pfet fewer than the
reference) and G13 (axle::lint rule no-precharge on QT).
"""),
    "F3": ("cross_couple_cut", lambda: fixed("F3", [
        (LAYOUT, "    hwire metal1 $xQT [expr {$xC-0.155}] $yR2 $mw\n",
         "    hwire metal1 $xQT 2.35 $yR2 $mw\n    hwire metal1 2.63 [expr {$xC-0.155}] $yR2 $mw\n")]), """\
DELIBERATE TEST BUG: planted fault F3 of the specification, section 12. Never apply to the product.
Fault: one cross-coupled node cut. In the dpl_nand2 layout recipe the met1 row
that carries QT to the gate of the sense pair P4/N4 (row y 3.64) is drawn as
two wires with a 0.14 um gap between them (x 2.42 to 2.56 um), so the gate of
P4/N4 is no longer QT.
Must be caught by: G3 (netgen LVS against the reference schematic).
"""),
    "F4": ("output_stub", lambda: fixed("F4", [
        (LAYOUT, "    # CLK landings on the P1 and P2 pads\n",
         "    # F4 (deliberate test bug): an extra met1 stub on the X_T column\n"
         "    rect metal1 0.435 3.10 1.20 3.945\n"
         "    rect metal1 0.435 3.945 0.805 4.455\n"
         "    rect metal1 0.435 4.455 1.575 5.06\n"
         "    # CLK landings on the P1 and P2 pads\n")]), """\
DELIBERATE TEST BUG: planted fault F4 of the specification, section 12. Never apply to the product.
Fault: an extra met1 stub loads one output rail. In the dpl_nand2 layout recipe
three met1 rectangles (about 1.5 um2) are added against the right edge
(x 0.435 um) of the met1 column of the output X_T, in the free met1 area
between that column, the middle VPWR rail, the QT column and the top VGND
rail. X_F gets no stub, so X_T carries more capacitance than X_F.
Must be caught by: the balance report (the specification, section 8): its
verdict fails (NED or NSD past balance.ned_max / balance.nsd_max of spec.json).
The test also checks that G3, G1 and G2 pass it (the stub joins no other net
and breaks no spacing rule).
Measured by tests/test_70_faults.py on the working tree of 2026-12-17 (commit
411395d and uncommitted work): unpatched NED 0.0197, NSD 0.0054 (target met);
patched NED 0.0625, NSD 0.0181 (target missed).
"""),
    "D1": ("spacing_below_rule", lambda: fixed("D1", [
        (LAYOUT, "    set yA 0.495; set yB 0.82\n", "    set yA 0.495; set yB 0.815\n")]), """\
DELIBERATE TEST BUG: planted fault D1 of the specification, section 12. Never apply to the product.
Fault: a spacing cut below the rule. In the dpl_nand2 layout recipe the met1
track B (node NX) moves down one 0.005 um grid step, from y 0.82 to 0.815 um.
Its wire then passes 0.135 um from the met1 pads of the M contacts on track A
(x 1.50 and 2.62 um), one grid step below the met1 spacing rule m1.2 (0.14 um).
Must be caught by: G1 (Magic DRC, drc(full)) and G2 (the kit's KLayout deck).
"""),
    "D2": ("contact_removed", lambda: fixed("D2", [
        (LAYOUT, "    mcon $xVG 0.0 h\n", "")]), """\
DELIBERATE TEST BUG: planted fault D2 of the specification, section 12. Never apply to the product.
Fault: the only contact of a node removed. In the dpl_nand2 layout recipe the
one mcon that joins the clocked foot's shared source (the li1 stripe of NFT and
NFF at x 2.04 um) to the VGND rail at y = 0 is deleted; the li1 stripe stays.
The foot's source then connects to nothing.
Must be caught by: G3 (netgen LVS against the reference schematic).
"""),
    "D3": ("inner_node_cut", lambda: fixed("D3", [
        (LAYOUT, "    hwire metal1 $xNXa $xNXb $yB $mw\n",
         "    hwire metal1 $xNXa 3.53 $yB $mw\n    hwire metal1 3.81 $xNXb $yB $mw\n")]), """\
DELIBERATE TEST BUG: planted fault D3 of the specification, section 12 (the
"inner node cut" case; dpl_nand2 has no asymmetric input pair to swap). Never
apply to the product.
Fault: an inner node cut. In the dpl_nand2 layout recipe the met1 track B
(y 0.82) that joins the two halves of the pull-down network's inner node NX
(the NA1/NB1 junction and the drain of NA0) is drawn as two wires with a
0.14 um gap between them (x 3.60 to 3.74 um).
Must be caught by: G3 (netgen LVS against the reference schematic).
"""),
    "D4": ("lef_pin_moved", d4, """\
DELIBERATE TEST BUG: planted fault D4 of the specification, section 12. Never apply to the product.
Fault: a LEF pin moved off its shape. In the committed lef/dpl_nand2_1.lef the
li1 rectangle of pin A_T moves up 0.34 um (one li1 track), from
({old}) to ({new}) um; the layout has no
li1 there (its A_T pad stays at y {y1} to {y2} um).
Must be caught by: G7 (the committed LEF is no longer byte-equal to the LEF
regenerated from the layout) and the pin check (gate pins: the A_T pin no
longer lies on an li1 shape of the layout).
"""),
    "D5": ("liberty_delay_halved", d5, """\
DELIBERATE TEST BUG: planted fault D5 of the specification, section 12. Never apply to the product.
Fault: a Liberty delay halved. In the committed tt_025C_1v80 Liberty of
dpl_nand2_1 (the piece lib/pieces/dpl_nand2_1__tt_025C_1v80.lib and the merged
lib/axle__tt_025C_1v80.lib) one entry of the CLK -> X_T rising_edge cell_rise
table, at index_1 0.6 ns (CLK transition) and index_2 0.0016 pF (load), goes
from {old} ns to half of it, {new} ns. That is the table point
that scripts/resim.py re-simulates (ARC_I = 3, ARC_J = 1).
Must be caught by: G8 (committed Liberty within 1 % or 0.5 ps of the
regenerated one) and G10 (the re-simulated arc within 5 % or 2 ps of its
table entry).
"""),
    "D6": ("width_past_tolerance", lambda: fixed("D6", [
        (LAYOUT, "    device P1  p $wp  top $xP1 [expr {$ypu+$wp}]\n",
         "    device P1  p 0.425 top $xP1 [expr {$ypu+$wp}]\n")]), """\
DELIBERATE TEST BUG: planted fault D6 of the specification, section 12. Never apply to the product.
Fault: one device's W just past the LVS setup's tolerance. In the dpl_nand2
layout recipe the precharge pfet P1 is drawn with W = 0.425 um instead of the
0.42 um of the device table and the reference schematic. The kit's netgen setup
($PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl) gives
sky130_fd_pr__pfet_01v8 the tolerance {{w 0.01}} {{l 0.01}} (1 %): 0.42 um x 1.01
= 0.4242 um, and 0.425 um is the nearest value of the 0.005 um grid past it
(+1.19 %). The diffusion keeps its top edge; its bottom edge moves down 0.005 um.
Must be caught by: G3 alone (netgen property error on W); G1, G2, G11 and G13
pass.
"""),
    "D6p": ("parallel_width", lambda: fixed("D6p", [
        (LAYOUT, "    device NFT n $wn top $g2 $ynt\n", "    device NFT n 0.65 top $g2 $ynt\n")]), """\
DELIBERATE TEST BUG: planted fault D6p (fault D6 of the specification, section 12, on one device of a parallel pair). Never apply to the product.
Fault: one device of a parallel pair with its W just past the LVS setup's
tolerance. The clocked foot of dpl_nand2 is two nfets in parallel, NFT and
NFF (both M CLK VGND VNB, W = 0.64 um in the device table and the reference
schematic). In the layout recipe NFT is drawn with W = 0.65 um; NFF keeps
0.64 um. The kit's netgen setup
($PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl) gives
sky130_fd_pr__nfet_01v8 the tolerance {{w 0.01}} {{l 0.01}} (1 %): 0.64 um x 1.01
= 0.6464 um, and 0.65 um is the nearest value of the 0.005 um grid past it
(+1.56 %; 0.645 um, +0.78 %, is within it). The diffusion of NFT keeps its top
edge; its bottom edge moves down 0.01 um. With parallel merging on (the kit's
setup alone) netgen compares the summed W, 1.29 um against 1.28 um (+0.78 %),
within the tolerance; the project's setup (scripts/netgen_setup.tcl) turns the
merging off, so the W of each device is compared alone.
Must be caught by: G3 alone (netgen property error on W); G1, G2, G11 and G13
pass.
"""),
    "D7": ("ports_swapped", lambda: fixed("D7", [
        (REF, ".subckt dpl_nand2_1 A_T A_F B_T B_F CLK", ".subckt dpl_nand2_1 A_F A_T B_T B_F CLK")]), """\
DELIBERATE TEST BUG: planted fault D7 of the specification, section 12. Never apply to the product.
Fault: two ports swapped in the subcircuit line. In the reference schematic of
dpl_nand2_1 the ports A_T and A_F change places in the `.subckt` line; the
devices are unchanged. netgen matches pins by name, so only the port-order
comparison of the LVS gate sees it.
Must be caught by: G3 alone (port_order differs); G1, G2 and G13 pass.
"""),
}


def write(fid):
    short, edit, header = FAULTS[fid]
    files, fields = edit()
    out = header.format(**fields) + TAIL + "\n"
    for path in sorted(files):
        a = (ROOT / path).read_text().splitlines(keepends=True)
        b = files[path].splitlines(keepends=True)
        out += "".join(difflib.unified_diff(a, b, fromfile="a/" + path, tofile="b/" + path, n=3))
    for old in HERE.glob(f"{fid}_*.patch"):
        old.unlink()
    dst = HERE / f"{fid}_{short}.patch"
    dst.write_text(out)
    return dst


def main(ids):
    for fid in ids or FAULTS:
        if fid not in FAULTS:
            print(f"refresh: unknown fault '{fid}' (faults: {' '.join(FAULTS)})", file=sys.stderr)
            return 1
    try:
        for fid in ids or FAULTS:
            print(f"refresh: wrote {write(fid).relative_to(ROOT)}")
    except Stop as e:
        print(f"refresh: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
