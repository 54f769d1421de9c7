#!/usr/bin/env python3
"""Gate G11 (the specification, section 11): KLayout XOR of diff (65/20),
poly (66/20), li1 (67/20) and met1 (68/20) of each half row of a cell against
every cell of the kit's sky130_fd_sc_hd GDS. The gate fails if any XOR is
empty, i.e. a half row equals a kit cell (a copy).

Run:  $PYTHON_EXE scripts/xor_hd.py --gds CN.gds --cell CN --report R.rpt
      [--kit KIT.gds] [--spec docs/spec/spec.json]
  or  klayout -b -r scripts/xor_hd.py -rd gds=... -rd cell=... -rd report=...

Alignment (what is compared with what):
- The cell's boundary is the bounding box of its areaid.standardc shape
  (81/4); its lower-left corner is the origin. Each kit cell's origin is the
  lower-left corner of its own 81/4 boundary.
- Half rows: the lower one is y = 0 .. H (H = half the specification's
  template.cell_height_um, 2.72 um) as drawn (VGND below, like a kit cell);
  the upper one is y = H .. 2H, compared twice: moved down by H as drawn
  (VPWR below) and mirrored about y = 3H/2 into row orientation (VGND below),
  as a kit cell placed in a flipped row would stand.
- Each layer of a half row is clipped to the half-row box; each kit cell's
  layer is clipped to its own box x = 0 .. w, y = 0 .. H.
- Kit cells holding diff or poly inside their box (cells with devices) are
  compared at every site offset o = 0, s, 2s, .. W - w (s = the site width,
  0.46 um; W the half-row width) where w <= W: the half row's window
  x = o .. o + w, moved to x = 0, against the kit cell as drawn and mirrored
  about its vertical axis (a kit cell placed flipped).
- Kit cells with neither diff nor poly inside their box (the fill cells and
  the tap cell, whose diffusion is on the tap layer 65/44) hold only rails,
  and every window of every cell holds rails; they are compared with the
  whole half row only, at equal width (a whole-cell copy).
- Kit cells wider than the half row cannot be contained in it and are not
  compared; the report counts them.
A comparison is skipped (counted as non-empty) only when the areas of the
two sides differ on some layer, which implies a non-empty XOR; every other
comparison is an exact KLayout Region XOR. The report gives the smallest
XOR area found and where.
"""
import json
import os
import sys
import time

try:
    import klayout.db as db
except ImportError:  # inside `klayout -b -r`
    import pya as db

LAYERS = {"diff": (65, 20), "poly": (66, 20), "li1": (67, 20), "met1": (68, 20)}
BOUNDARY = (81, 4)


def fail(report, msg, figures=None):
    """Write a failing report (when a path is known) and exit non-zero."""
    lines = ["verdict: fail"]
    for k, v in (figures or {}).items():
        lines.append(f"{k}: {v}")
    lines.append(f"reason: {msg}")
    if report:
        write_atomic(report, "\n".join(lines) + "\n")
    sys.stderr.write(f"axle: xor_hd: {msg}\n")
    sys.exit(1)


def write_atomic(path, text):
    d = os.path.dirname(os.path.abspath(path))
    os.makedirs(d, exist_ok=True)
    tmp = f"{path}.tmp{os.getpid()}"
    with open(tmp, "w") as fh:
        fh.write(text)
    os.replace(tmp, path)


def args_from_env():
    """Arguments from the command line (python) or -rd variables (klayout)."""
    keys = ("gds", "cell", "report", "kit", "spec")
    a = {k: None for k in keys}
    g = globals()
    for k in keys:
        if k in g and isinstance(g[k], str):
            a[k] = g[k]
    argv = sys.argv[1:]
    i = 0
    while i < len(argv):
        k = argv[i]
        if k.startswith("--") and k[2:] in keys and i + 1 < len(argv):
            a[k[2:]] = argv[i + 1]
            i += 2
        else:
            fail(a.get("report"), f"unknown argument '{k}'")
    return a


def layer_regions(layout, cell, box):
    out = {}
    for name, (ln, dt) in LAYERS.items():
        li = layout.find_layer(ln, dt)
        r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
        r.merge()
        out[name] = r & db.Region(box)
    return out


def boundary(layout, cell):
    li = layout.find_layer(*BOUNDARY)
    if li is None:
        return None
    r = db.Region(cell.begin_shapes_rec(li))
    if r.is_empty():
        return None
    return r.bbox()


def main():
    t0 = time.time()
    a = args_from_env()
    report = a["report"]
    if not report:
        fail(None, "no --report given")
    # the old report goes before the inputs are checked: a run that stops
    # leaves no report of an earlier run
    if os.path.lexists(report):
        os.remove(report)
    for k in ("gds", "cell"):
        if not a[k]:
            fail(report, f"no --{k} given")
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    spec_path = a["spec"] or os.environ.get("AXLE_SPEC") or os.path.join(root, "docs", "spec", "spec.json")
    try:
        with open(spec_path) as fh:
            spec = json.load(fh)
        height_um = float(spec["template"]["cell_height_um"])
        site_um = float(spec["template"]["site"]["width_um"])
    except (OSError, ValueError, KeyError) as e:
        fail(report, f"specification values unreadable ({spec_path}): {e}")
    kit = a["kit"]
    if not kit:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            fail(report, "PDK_ROOT is not set")
        pdk = os.environ.get("AXLE_PDK") or "sky130A"
        kit = os.path.join(pdk_root, pdk, "libs.ref", "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds")
    for what, p in (("cell GDS", a["gds"]), ("kit GDS", kit)):
        if not os.path.isfile(p):
            fail(report, f"missing {what} {p}")

    cl = db.Layout()
    try:
        cl.read(a["gds"])
    except Exception as e:  # KLayout raises RuntimeError on a bad file
        fail(report, f"unreadable GDS {a['gds']}: {e}")
    if not cl.has_cell(a["cell"]):
        fail(report, f"cell {a['cell']} not in {a['gds']}")
    cell = cl.cell(a["cell"])
    dbu = cl.dbu
    H = int(round(height_um / 2 / dbu))
    S = int(round(site_um / dbu))
    bb = boundary(cl, cell)
    if bb is None:
        fail(report, f"cell {a['cell']} in {a['gds']} has no boundary on {BOUNDARY[0]}/{BOUNDARY[1]}")
    if bb.height() != 2 * H:
        fail(report, f"cell {a['cell']} boundary height {bb.height() * dbu:.3f} um, not {height_um} um")
    W = bb.width()
    if W % S:
        fail(report, f"cell {a['cell']} boundary width {W * dbu:.3f} um is not a whole number of {site_um} um sites")

    # half rows, each moved so that its box is (0,0;W,H)
    full = {}
    for name, (ln, dt) in LAYERS.items():
        li = cl.find_layer(ln, dt)
        r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
        r.merge()
        full[name] = r.moved(-bb.left, -bb.bottom)
    lower_box = db.Box(0, 0, W, H)
    upper_box = db.Box(0, H, W, 2 * H)
    halves = {
        "lower": {k: (r & db.Region(lower_box)) for k, r in full.items()},
        "upper": {k: (r & db.Region(upper_box)).moved(0, -H) for k, r in full.items()},
        "upper_mirrored": {k: (r & db.Region(upper_box)).transformed(db.Trans(db.Trans.M0, db.Vector(0, 2 * H)))
                           for k, r in full.items()},
    }

    kl = db.Layout()
    try:
        kl.read(kit)
    except Exception as e:
        fail(report, f"unreadable kit GDS {kit}: {e}")
    if abs(kl.dbu - dbu) > 1e-12:
        fail(report, f"database units differ: cell {dbu}, kit {kl.dbu}")

    kits = []
    wider = 0
    no_boundary = 0
    for kc in kl.top_cells():
        kb = boundary(kl, kc)
        if kb is None or kb.height() != H:
            no_boundary += 1
            continue
        w = kb.width()
        if w > W:
            wider += 1
            continue
        regs = {}
        for name, (ln, dt) in LAYERS.items():
            li = kl.find_layer(ln, dt)
            r = db.Region() if li is None else db.Region(kc.begin_shapes_rec(li))
            r.merge()
            regs[name] = r.moved(-kb.left, -kb.bottom) & db.Region(db.Box(0, 0, w, H))
        mirrored = {k: r.transformed(db.Trans(db.Trans.M90, db.Vector(w, 0))) for k, r in regs.items()}
        devices = not (regs["diff"].is_empty() and regs["poly"].is_empty())
        kits.append((kc.name, w, devices, regs, mirrored))
    if not kits:
        fail(report, f"no kit cell of height {H * dbu:.2f} um in {kit}")

    window_cache = {}

    def window(hname, o, w):
        key = (hname, o, w)
        if key not in window_cache:
            box = db.Region(db.Box(o, 0, o + w, H))
            regs = {k: (r & box).moved(-o, 0) for k, r in halves[hname].items()}
            areas = {k: r.area() for k, r in regs.items()}
            window_cache[key] = (regs, areas)
        return window_cache[key]

    empty = []
    compared = 0
    xors = 0
    best = None  # (area, description)
    for kname, w, devices, regs, mirrored in kits:
        kareas = {k: r.area() for k, r in regs.items()}
        offsets = range(0, W - w + 1, S) if devices else ([0] if w == W else [])
        for hname in halves:
            for o in offsets:
                wregs, wareas = window(hname, o, w)
                for orient, kr in (("R0", regs), ("MY", mirrored)):
                    compared += 1
                    bound = sum(abs(wareas[k] - kareas[k]) for k in LAYERS)
                    if bound > 0 and best is not None and bound >= best[0]:
                        continue
                    xors += 1
                    area = 0
                    for k in LAYERS:
                        x = wregs[k] ^ kr[k]
                        area += x.area()
                    where = f"{kname} {orient} half={hname} offset_um={o * dbu:.2f}"
                    if best is None or area < best[0]:
                        best = (area, where)
                    if area == 0:
                        empty.append(where)
    figures = {
        "cell": a["cell"],
        "gds": a["gds"],
        "kit": kit,
        "half_row_width_um": f"{W * dbu:.2f}",
        "kit_cells": len(kits),
        "kit_cells_wider": wider,
        "kit_cells_without_boundary": no_boundary,
        "comparisons": compared,
        "exact_xors": xors,
        "empty_xors": len(empty),
        "min_xor_area_um2": f"{best[0] * dbu * dbu:.6f}" if best else "none",
        "min_xor_at": best[1] if best else "none",
        "seconds": f"{time.time() - t0:.1f}",
    }
    if compared == 0:
        fail(report, "no comparison was made", figures)
    lines = [f"verdict: {'fail' if empty else 'pass'}"]
    lines += [f"{k}: {v}" for k, v in figures.items()]
    lines.append(f"reason: {'empty XOR (a copy of a kit cell)' if empty else 'ok'}")
    lines += [f"empty: {e}" for e in empty]
    write_atomic(report, "\n".join(lines) + "\n")
    if empty:
        sys.stderr.write(f"axle: xor_hd {a['cell']}: {len(empty)} empty XOR, first {empty[0]}\n")
        sys.exit(1)
    return 0


if __name__ == "__main__" or "pya" in sys.modules:
    main()
