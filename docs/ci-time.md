# CI wall time (gate G14, the specification, sections 11 and 15)

G14 holds `.ci/run` to `ci.max_minutes` on the machine that runs it, with 2
to 8 cores. The green runs of issue 5, each on a fresh clone of main with a
copy of shared/ beside it and an empty HOME
(`d=$(mktemp -d); git clone . $d/c && cp -r ../shared $d/shared && cd $d/c && env HOME=$d CI=true <prefix> bash .ci/run`):

| date | commit | cores | prefix | wall time | `make check` | pytest | limit (`ci.max_minutes`) |
|---|---|---|---|---|---|---|---|
| 2026-12-17 | 377f287 | 8 | (none) | 10 min 41 s | 48 reports, 0 failed | 892 passed in 7 min 23 s | 60 min |
| 2026-12-17 | 074403d | 2 (`taskset -c 0,1`; `nproc` 2, so make -j2 and pytest -n 2) | `taskset -c 0,1` | 14 min 41 s | 48 reports, 0 failed | 892 passed in 11 min 32 s | 60 min |

The two commits differ only in `.ci/run`, which calls pip at the second one
only when pytest or pytest-xdist is missing. In both runs the longest step
of `make check` was the steady-state characterization of dpl_nand2_1
(tt_025C_1v80 102.9 s and ss_n40C_1v60 177.7 s on 8 cores; 109.0 s and
147.0 s on 2 cores, the two corners running side by side). `.ci/run` itself
fails the run when its wall time passes `ci.max_minutes`.

The green runs of issue 6 (evaluate-through arcs, the block simulated after
extraction, the LEF conventions, the comparison with the kit), the same way:

| date | commit | cores | prefix | wall time | `make check` | pytest | limit (`ci.max_minutes`) |
|---|---|---|---|---|---|---|---|
| 2026-12-17 | 0aff1ae | 8 | (none) | 17 min 34 s | 49 reports, 0 failed | 1241 passed in 10 min 54 s | 60 min |
| 2026-12-17 | 67d21e5 | 2 (`taskset -c 0,1`) | `taskset -c 0,1` | 23 min 46 s | 49 reports, 0 failed | 1241 passed in 16 min 6 s | 60 min |

67d21e5 differs from 0aff1ae in the report reader and writer of the Python
gates only (one shared module). The characterization of dpl_nand2_1 now
runs 280 transients per corner (the 100 of the evaluate-through arcs among
them): 175.9 s at tt_025C_1v80 and 332.2 s at ss_n40C_1v60 in the 2-core
run. The longest test set-ups are the tests' own characterization of their
SABL netlist at both corners (test_30, 373 s on 2 cores) and the
characterization of the patched copy of the DC-start case (test_32, 295 s).
