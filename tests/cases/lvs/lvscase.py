"""Helper of tests/test_20_lvs.py and tests/test_22_lvs_array.py."""


def stale(rpt):
    """A passing G3 report and netgen folder of an earlier run at RPT (a
    pathlib.Path); returns the folder."""
    rpt.write_text("verdict: pass\nmatch: yes\nproperty_errors: 0\nport_order: same\nreason: ok\n")
    work = rpt.with_suffix(".netgen")
    work.mkdir(exist_ok=True)
    (work / "comp.out").write_text("Final result: Circuits match uniquely.\n")
    return work
