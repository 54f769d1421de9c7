# Rules for every helper working on axle-duals

- Read first: docs/DESIGN.md, docs/spec/SPECIFICATION.md, and the issue in
  work (`issues show N`; only read issues, never call `issues
  resolved/blocked/note`).
- Edit only the files and folders assigned to you. A problem found in a file
  you cannot touch goes in your final message (the lead adds it to
  docs/unmet.tsv). Scratch work only under /tmp/<your-name>/.
- Never run git commands that write (commit, add, stash, checkout, reset);
  the lead commits.
- Registries: ask PyPI or Debian only for packages the project imports;
  never for another project's source or test data. What was refused is not
  asked for again by another name, route or site.
- Never compile with -march=native.
- Tools on PATH: magic, netgen, klayout, ngspice, sta, openroad, yosys.
  PDK_ROOT as set on this machine, kit sky130A. $PYTHON_EXE has the klayout module.
  ngspice: `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt`
  (or ss, ff) loads fastest; `set num_threads=1`; copy the kit's
  `libs.tech/ngspice/spinit` as `.spiceinit` in the run folder; load the
  models once per process (7 to 11 s).
- `magic -dnull` exits 0 after a Tcl error: catch and exit non-zero.
  netgen exits 0 always: parse its output. Magic `gencell` needs `box 0 0 0 0`
  first.
- Copy no kit cell or kit file into the repository (make run-time copies in
  a temporary folder). Name no process or kit that is not on this machine; a
  wrong-kit test uses the made-up name `nokit`.
- Every limit comes from docs/spec/spec.json at run time (`axle::spec ...`
  in Tcl, json in Python), never retyped. Errors are one line naming the
  cell, the file and the value.
- A check that cannot run fails: missing tool, file or report section,
  unparsed line, crash, time-out by count. Never a pass, a zero or a skip.
- Tests are pytest files in tests/ numbered by level (00 format, 10 DRC,
  20 LVS, 30 devices/Liberty, 40 gates/function, 50 lint, 60 blocks, 70
  faults). For every gate: a case just past its limit on each side that must
  fail, and a case that removes or garbles its input that must fail. For a
  check over several corners/ports/layers: one case where a single item fails
  while the rest pass. Each worst/least/greatest value judged or written has
  a test on unequal inputs in both orders that fails if min and max swap.
  Inputs the project writes go in tests/cases/<topic>/; files taken from
  elsewhere in tests/fixtures/.
- One run folder per worker, one thread per ngspice run, fixed seeds,
  limits by count, not seconds. Use `nproc` for parallelism, never a fixed
  count.
- Words: comments and docs say what was run or read; never claim a check
  that was not done in full; name no actor for work done here (write
  "labelled by reading each record"). Cite the specification as "the specification,
  section N"; reference documents by title and section.
- Write as the field does: Magic Tcl, KLayout Python, SPICE benches,
  Makefiles. Prefer a tool's own writer/reader to one of ours.
- Commit nothing that is build output: GDS, .ext, .spef, .def, logs, build/.
- Keep every run of a slow tool short; CI's whole limit is the
  specification's ci.max_minutes on 2 cores as on 8, with many gates.
- Build into your own folder: `AXLE_BUILD=/tmp/<your-name>/build` for every
  make, bin/axle or pytest run (never the tree's build/, which the lead's
  runs use). Run only the pytest files you touch (`-n 4` at most).
- Every gate deletes its old report before it checks its tools and inputs,
  and writes a report whose fields carry its verdict (the summary re-judges
  them). Planted faults are patches in tests/patches applied to a copy;
  a patch's first lines say it is a deliberate test bug.
- A test case that fails (a real miss of the product) stays in; say so in
  your final message, with the case, so that the lead lists it on
  docs/unmet.tsv. Never weaken a check or a design to make a case pass.
- Facts and figures from elsewhere carry over; sentences and code do not.
