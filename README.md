# axle-duals

A standard-cell library for SkyWater SKY130 (`sky130A`), built by a Tcl
generator: dual-rail precharge gates in the sense-amplifier based logic
(SABL) style, as double-height cells (5.44 um) for 2.72 um
`sky130_fd_sc_hd` rows. Every transistor is placed by Magic's own device
generator; the cells are signed off with Magic, netgen, KLayout, ngspice,
OpenSTA, OpenROAD and Yosys. Every limit is the specification's
(`docs/spec/SPECIFICATION.md`, values in `docs/spec/spec.json`).

What is built today: the spine of the library, `dpl_nand2_1` (X_T = A & B,
X_F its complement) with the tap cell `dpl_tap_1` and the fill cell
`dpl_fill_1`, through every sign-off gate of the specification, section 11,
and the routed three-cell block `spine3`. Yosys reads every merged
Liberty file and every Verilog model as a synthesis user would (gate
`yosys`). Everything of the specification
not built yet, and every figure not met, is on `docs/unmet.tsv` with its
reason (CI prints it).

## Figures of the spine

Taken from one `make check` of the tree of issue 6 on this machine,
2026-12-17, 8 cores (before the fresh-clone runs of docs/ci-time.md), and
from the committed Liberty that run judged. Each row names its conditions
and the source it was read from; `tests/test_05_docs.py` reads every source
again after `make check` and compares it with the value printed here, at
the precision printed.

| figure | conditions | value | source |
|---|---|---|---|
| dpl_nand2_1 evaluate delay, CLK rise to X_T rise (Liberty, worst vector) | tt_025C_1v80, CLK transition 0.05 ns, 0.005 pF on each rail, clocked steady state | 0.183 ns | Liberty lib/axle__tt_025C_1v80.lib, dpl_nand2_1 X_T rising_edge cell_rise at index_1 0.05, index_2 0.005 |
| the same | ss_n40C_1v60, CLK transition 0.05 ns, 0.005 pF on each rail, clocked steady state | 0.267 ns | Liberty lib/axle__ss_n40C_1v60.lib, dpl_nand2_1 X_T rising_edge cell_rise at index_1 0.05, index_2 0.005 |
| dpl_nand2_1 evaluate-through delay, A_T rise to X_T rise (section 6; CLK already high, A_T last) | tt_025C_1v80, input transition 0.05 ns, 0.005 pF on each rail, clocked steady state | 0.188 ns | Liberty lib/axle__tt_025C_1v80.lib, dpl_nand2_1 X_T combinational cell_rise from A_T at index_1 0.05, index_2 0.005 |
| the same | ss_n40C_1v60, input transition 0.05 ns, 0.005 pF on each rail, clocked steady state | 0.279 ns | Liberty lib/axle__ss_n40C_1v60.lib, dpl_nand2_1 X_T combinational cell_rise from A_T at index_1 0.05, index_2 0.005 |
| dpl_nand2_1 NED (section 8; target 0.05) | tt_025C_1v80, 0.005 pF on each rail, the stream of section 7 (16 ordered pairs) | 0.0197 | report reports/balance/dpl_nand2_1 field ned |
| dpl_nand2_1 NSD (section 8; target 0.01) | the same run | 0.0054 | report reports/balance/dpl_nand2_1 field nsd |
| dpl_nand2_1 least energy per cycle (vector pair) | the same run | 60.13 fJ (11>01) | report reports/balance/dpl_nand2_1 fields emin_fj, vec_emin |
| dpl_nand2_1 greatest energy per cycle (vector pair) | the same run | 61.34 fJ (10>10) | report reports/balance/dpl_nand2_1 fields emax_fj, vec_emax |
| spine3 setup slack (worst; the output rails against CLK's fall less the output delay) | tt_025C_1v80, RC nom, the SDC, derates and limits of spec.json | 1.51 ns | report blocks/spine3/spine3.timing.tt_025C_1v80 field setup_wns_ns |
| spine3 setup slack (worst) | ss_n40C_1v60, RC max, the SDC, derates and limits of spec.json | 1.32 ns | report blocks/spine3/spine3.timing.ss_n40C_1v60 field setup_wns_ns |
| spine3 detailed-route violations | OpenROAD detailed_placement and detailed_route on the committed LEF | 0 | report blocks/spine3/spine3.route field drt_report_violations |
| spine3 after extraction: phases matching the Verilog model (section 10.2) | tt_025C_1v80, Magic extraction of the routed GDS with parasitic capacitance, every input vector, inputs 0.2 ns before CLK and 0.3 ns after it | 193 | report blocks/spine3/spine3.sim.tt_025C_1v80 field phases |
| the same, phases failed | the same run | 0 | report blocks/spine3/spine3.sim.tt_025C_1v80 field phases_failed |
| spine3 latest Y_T arrival from CLK rise, simulated (vector) | tt_025C_1v80, the inputs at the SDC's input delay (0.3 ns after CLK), 0.005 pF on each output rail | 0.716 ns (1111) | report blocks/spine3/spine3.sim.tt_025C_1v80 fields sim_sdc_Y_T_ns, sim_sdc_Y_T_vector |
| the same path, OpenSTA (late derate 1.05; tolerance 10 % of it) | tt_025C_1v80, RC nom, the SDC of spec.json | 0.686 ns | report blocks/spine3/spine3.sim.tt_025C_1v80 field sta_sdc_Y_T_ns |
| spine3 latest Y_T arrival from CLK rise, simulated (vector) | ss_n40C_1v60, the same stimulus at the 8 ns period | 0.921 ns (1111) | report blocks/spine3/spine3.sim.ss_n40C_1v60 fields sim_sdc_Y_T_ns, sim_sdc_Y_T_vector |
| the same path, OpenSTA (late derate 1.05) | ss_n40C_1v60, RC max, the SDC of spec.json | 0.878 ns | report blocks/spine3/spine3.sim.ss_n40C_1v60 field sta_sdc_Y_T_ns |
| spine3 latest Y_T arrival, inputs 0.2 ns before CLK, simulated | tt_025C_1v80, the same run | 0.402 ns (1111) | report blocks/spine3/spine3.sim.tt_025C_1v80 fields sim_lead_Y_T_ns, sim_lead_Y_T_vector |
| the same path, OpenSTA (late derate 1.05) | tt_025C_1v80, RC nom, inputs at -0.2 ns | 0.386 ns | report blocks/spine3/spine3.sim.tt_025C_1v80 field sta_lead_Y_T_ns |
| dpl_nand2_1 evaluate delay beside the kit (section 16; CLK 50 % to the rising rail, worst ordered pair) | tt_025C_1v80, CLK and input transition 0.05 ns, 0.005 pF on each output, the stream of section 7, `make compare` | 0.183 ns (00>11 X_T) | report reports/compare/dpl_nand2_1 fields axle_delay_ns, axle_delay_at |
| sky130_fd_sc_hd__and2_1 delay (kit GDS, the same Magic extraction; worst single-input change) | the same run | 0.170 ns (11>10 B fall X fall) | report reports/compare/dpl_nand2_1 fields kit_delay_ns, kit_delay_at |
| delay ratio (target <= 0.8; missed, on docs/unmet.tsv) | the same run | 1.08 | report reports/compare/dpl_nand2_1 field delay_ratio |
| dpl_nand2_1 mean energy per cycle (VPWR and VPB) | the same run | 60.9 fJ | report reports/compare/dpl_nand2_1 field axle_energy_fj |
| sky130_fd_sc_hd__and2_1 mean energy per output transition | the same run | 18.47 fJ | report reports/compare/dpl_nand2_1 field kit_energy_fj |
| energy ratio | the same run | 3.30 | report reports/compare/dpl_nand2_1 field energy_ratio |
| dpl_nand2_1 area in um2 (LEF SIZE 5.52 x 5.44) | the committed LEF | 30.03 | report reports/compare/dpl_nand2_1 field axle_area_um2 |
| sky130_fd_sc_hd__and2_1 area in um2 (LEF SIZE 2.30 x 2.72) | the kit's LEF | 6.256 | report reports/compare/dpl_nand2_1 field kit_area_um2 |
| area ratio | the same LEFs | 4.800 | report reports/compare/dpl_nand2_1 field area_ratio |

With the evaluate-through arcs OpenSTA times the chain CLK (or an input)
-> first gate -> second gate -> output; the simulated arrivals lie above
OpenSTA's by 4 to 6 % at both corners (docs/unmet.tsv, find-sta-early).
The comparison table of section 16 is docs/compare.md.

## Set up and run on a fresh machine

The machine needs the tools named above on PATH and the kit under
the folder named by `PDK_ROOT`. Two commands:

    make check        # the main job: builds the spine cells and the block
                      # and runs every gate at tt_025C_1v80 and ss_n40C_1v60
    make test         # the test command: `make check`, then pytest (tests/)

`make test` needs pytest and pytest-xdist (`python3 -m pip install pytest
pytest-xdist`); `.ci/run` installs them, checks the tools (installing
Debian packages for any that are missing), runs `make test`, and prints
`docs/unmet.tsv`.

## Calls

    bin/axle cell dpl_nand2 -drive 1       # layout, netlists, LEF, Liberty, Verilog
    bin/axle lint dpl_nand2_1              # the netlist critique (section 9)
    bin/axle tile spine3                   # the block's row file for OpenROAD
    make corners                           # Liberty at every corner of section 5
    make -C flow spine3                    # the routed block alone

`bin/axle` runs one call of the `axle` package (`tcl/`) inside
`magic -dnull -noconsole` with the kit's magicrc (calls that need no layout
run in tclsh); a bad call (unknown cell, drive or corner, the kit `nokit`)
ends with one line naming what was wrong and a non-zero status, and leaves
earlier outputs as they were.

## Where things are

| folder | what |
|---|---|
| `tcl/` | the package, one file per concern (docs/DESIGN.md) |
| `cells/` | per-cell device tables, layout recipes and reference schematics |
| `lef/`, `lib/`, `verilog/` | the committed views |
| `bench/` | SPICE benches |
| `flow/` | the OpenROAD block flow |
| `scripts/` | KLayout and Python helpers, the check summary |
| `tests/` | pytest, numbered by level; `tests/cases/` inputs written here, `tests/patches/` the planted faults |
| `build/` | everything built (never committed) |
