#!/usr/bin/env python3
"""Write tests/patches/blocksim_no_through_arcs.patch from the committed
merged Liberty files (lib/axle__<corner>.lib of the CI corners): the unified
diff of a copy of each without its evaluate-through arcs (every timing group
whose timing_type is combinational and whose related pin is an input rail of
a dual-rail cell; the specification, section 6). The header says that it is
a deliberate test bug and which check must catch it.

    python3 tests/cases/block/make_noarcs_patch.py

The committed views change when they are regenerated: run this again then
(tests/test_61_blocksim.py applies the patch to a copy of lib/ and fails
when it no longer applies or removes nothing).
"""
import difflib
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
PATCH = ROOT / "tests" / "patches" / "blocksim_no_through_arcs.patch"
SPEC = json.loads((ROOT / "docs" / "spec" / "spec.json").read_text())

HEAD = """DELIBERATE TEST BUG: a Liberty without its evaluate-through arcs. Never apply to the product.
Fault: every timing group with timing_type combinational whose related pin is
an input rail (the evaluate-through arcs of the specification, section 6) is
removed from the merged Liberty files {files}
({n} groups in all); the CLK arcs and the setup arcs stay. OpenSTA then sees
each dual-rail gate as a register and times no path through two gates.
Must be caught by: G12, the block simulated after extraction (the
specification, section 10.2): the latest simulated output arrival is then
outside block.sta_vs_sim_tol of OpenSTA's worst path at each CI corner.
Written by tests/cases/block/make_noarcs_patch.py from the committed files;
applied with `patch -p1` to a copy of lib/ by tests/test_61_blocksim.py.
"""


def groups(lines):
    """(start, end) line ranges of `timing () { ... }` groups whose
    timing_type is combinational and whose related pin is a rail (_T, _F)."""
    out = []
    i = 0
    while i < len(lines):
        if re.match(r"^\s*timing\s*\(\s*\)\s*\{", lines[i]):
            depth, j = 0, i
            while j < len(lines):
                depth += lines[j].count("{") - lines[j].count("}")
                if depth == 0:
                    break
                j += 1
            body = "".join(lines[i:j + 1])
            if re.search(r'timing_type\s*:\s*"?combinational"?\s*;', body) and \
                    re.search(r'related_pin\s*:\s*"\w+_[TF]"\s*;', body):
                out.append((i, j))
            i = j + 1
        else:
            i += 1
    return out


def main():
    diff = []
    files = []
    n = 0
    for c in SPEC["ci_corners"]:
        rel = "lib/axle__%s.lib" % c
        lines = (ROOT / rel).read_text().splitlines(keepends=True)
        g = groups(lines)
        if not g:
            print("make_noarcs_patch: %s holds no evaluate-through arc" % rel, file=sys.stderr)
            return 1
        drop = set()
        for a, b in g:
            drop.update(range(a, b + 1))
        new = [l for k, l in enumerate(lines) if k not in drop]
        diff += difflib.unified_diff(lines, new, "a/" + rel, "b/" + rel)
        files.append(rel)
        n += len(g)
    PATCH.write_text(HEAD.format(files=" and ".join(files), n=n) + "".join(diff))
    print("make_noarcs_patch: wrote %s (%d groups removed)" % (PATCH, n))
    return 0


if __name__ == "__main__":
    sys.exit(main())
