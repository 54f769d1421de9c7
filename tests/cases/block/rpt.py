"""The block tests' own helpers (tests/test_60_block.py,
tests/test_61_blocksim.py): a tool run, and a report read by the tests
apart from the product's reader (scripts/axle_report.py)."""
import re
import subprocess
from pathlib import Path


def run(cmd, timeout=900, **kw):
    return subprocess.run([str(c) for c in cmd], capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=timeout, **kw)


def report(path):
    lines = Path(path).read_text().splitlines()
    assert lines and re.match(r"^verdict: (pass|fail)$", lines[0]), f"{path}: no verdict line"
    d = {}
    for l in lines:
        k, _, v = l.partition(": ")
        d.setdefault(k, v)
    return d
