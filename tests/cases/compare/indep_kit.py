"""Independent bench of the kit cell for tests/test_65_compare.py.

Written apart from scripts/compare.py: one ngspice batch deck holding one
copy of the extracted kit cell per ordered pair of input vectors whose
change toggles the output (own supplies per copy). Copy a>b holds vector a
from the start and changes to vector b at the time the stream of
scripts/compare.py changes its inputs in a period (input_lead_ns before
the half period), here in the third period; measured with .meas lines:
the charge drawn from the copy's VPWR and VPB over that period (energy =
VDD times the charge) and, for a change of one input, the input's 50 %
point to the output's 50 % point. The function is the test's own (AND of
the two inputs, sky130_fd_sc_hd__and2 X = A & B).
"""
import os
import re
import shutil
import subprocess


def spinit(pdk_dir):
    return os.path.join(pdk_dir, "libs.tech", "ngspice", "spinit")


def subckt_ports(path, cell):
    with open(path) as f:
        for line in f:
            w = line.split()
            if len(w) > 2 and w[0].lower() == ".subckt" and w[1] == cell:
                return [x for x in w[2:] if "=" not in x]
    raise AssertionError("no .subckt %s in %s" % (cell, path))


def bench(kit_netlist, cell, sp, rundir, pdk_dir, inputs=("A", "B"), output="X"):
    """{pair: (energy_fj, delay_ns or None)} of every toggling pair."""
    corner = sp["speed"]["corner"]
    c = sp["corners"][corner]
    vdd = c["vdd"]
    T = sp["functional"]["period_ns"][corner]
    lead = sp["functional"]["input_lead_ns"]
    frac = (sp["liberty"]["slew_upper_pct"] - sp["liberty"]["slew_lower_pct"]) / 100.0
    R = sp["speed"]["slew_ns"] / frac
    loads = sp["liberty"]["index_2_load_pf_drive1"]
    drive = int(cell.rsplit("_", 1)[1])
    load = loads[len(loads) // 2] * drive
    ports = subckt_ports(kit_netlist, cell)
    vecs = [(a, b) for a in (0, 1) for b in (0, 1)]
    pairs = [(u, v) for u in vecs for v in vecs if (u[0] & u[1]) != (v[0] & v[1])]
    t0 = 2 * T + T / 2 - lead
    lines = ["* independent kit bench: %s, one copy per toggling pair" % cell,
             '.lib "%s" %s' % (os.path.join(pdk_dir, "libs.tech", "combined", "sky130.lib.spice"), c["models"]),
             '.include "%s"' % kit_netlist, ".temp %g" % c["temp_c"]]
    meas = []
    for j, (u, v) in enumerate(pairs):
        conn = {"VGND": "0", "VNB": "0", "VPWR": "p%d" % j, "VPB": "b%d" % j, output: "o%d" % j}
        lines += ["Vp%d p%d 0 %g" % (j, j, vdd), "Vb%d b%d 0 %g" % (j, j, vdd),
                  "Co%d o%d 0 %gp" % (j, j, load)]
        for i, name in enumerate(inputs):
            node = "i%d_%s" % (j, name.lower())
            conn[name] = node
            a, b = vdd * u[i], vdd * v[i]
            lines.append("Vi%d_%s %s 0 PWL(0 %g %.6gn %g %.6gn %g)"
                         % (j, name.lower(), node, a, t0 - R / 2, a, t0 + R / 2, b))
        lines.append("X%d %s %s" % (j, " ".join(conn[p] for p in ports), cell))
        lines.append(".meas tran qp%d INTEG i(Vp%d) FROM=%gn TO=%gn" % (j, j, 2 * T, 3 * T))
        lines.append(".meas tran qb%d INTEG i(Vb%d) FROM=%gn TO=%gn" % (j, j, 2 * T, 3 * T))
        changed = [i for i in range(len(inputs)) if u[i] != v[i]]
        if len(changed) == 1:
            i = changed[0]
            lines.append(".meas tran d%d TRIG v(i%d_%s) VAL=%g %s=1 TARG v(o%d) VAL=%g %s=1"
                         % (j, j, inputs[i].lower(), vdd / 2, "RISE" if v[i] else "FALL",
                            j, vdd / 2, "RISE" if (v[0] & v[1]) else "FALL"))
        meas.append(("%d%d>%d%d" % (u + v), j, len(changed) == 1))
    lines += [".tran 1p %gn 0 2p" % (3 * T + T / 4), ".end"]
    os.makedirs(rundir, exist_ok=True)
    shutil.copy(spinit(pdk_dir), os.path.join(rundir, ".spiceinit"))
    with open(os.path.join(rundir, ".spiceinit"), "a") as f:
        f.write("\nset num_threads=1\n")
    with open(os.path.join(rundir, "indep_kit.sp"), "w") as f:
        f.write("\n".join(lines) + "\n")
    r = subprocess.run(["ngspice", "-b", "indep_kit.sp"], cwd=rundir, capture_output=True, text=True,
                       env=dict(os.environ, HOME=rundir))
    log = r.stdout + r.stderr
    assert r.returncode == 0, log[-3000:]
    vals = {m.group(1): float(m.group(2)) for m in
            re.finditer(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s", log, re.M)}
    out = {}
    for pair, j, single in meas:
        q = -(vals["qp%d" % j] + vals["qb%d" % j])
        out[pair] = (q * vdd * 1e15, vals["d%d" % j] * 1e9 if single else None)
    return out
