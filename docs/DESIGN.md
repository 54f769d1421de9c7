# axle-duals: how the pieces fit

This file says where each part of the flow lives and what it reads and
writes. Limits are the specification's (`docs/spec/spec.json`, read at run
time with `axle::spec KEY ...` in Tcl or `json.load` in Python).

## Calls
- `bin/axle CALL ARGS...` runs one call of the `axle` package inside
  `magic -dnull -noconsole` with the kit's magicrc (`tcl/main.tcl` is the
  entry; it exits non-zero with one line `axle: ...` on stderr on a bad call).
- Procedures that need no layout engine also load in plain `tclsh`
  (`lappend auto_path tcl; package require axle`).
- `make check` builds the spine cells and block and runs every gate at the
  CI corners; `make test` runs `make check`, then pytest (`tests/`), whose
  last tests read the reports `make check` left.

## Gates in `make check` (the specification, section 11)
One target per gate (`make G3`, ...); each call writes
`build/reports/<gate>/<subject>.rpt`, and `scripts/summary.py` judges every
expected report (a missing or garbled one fails the run).

| gate | subjects | call |
|---|---|---|
| G1, G2 | each cell between two `dpl_tap_1` (`taps__<cn>`), and the abutment array of all cells in the four orientations N, MY, MX and R180, every ordered pair side by side (`abut__<cells>`) | `axle::drc_magic`, `axle::drc_klayout` |
| G3 | each cell, and each assembly of G1 | `axle::lvs` (Magic extraction against `cells/<cell>/<cn>.ref.spice`, netgen with `scripts/netgen_setup.tcl`: the kit's sky130A setup, then parallel merging off for the template fets, so that each device of a parallel pair is compared on its own); `axle::lvs_array` for an assembly (reference written from the cells' schematics) |
| G4 | each logic cell at each CI corner | `axle::func` |
| G5 | tap and fill | `axle::dc_tap`, `axle::dc_fill` |
| G6 | the committed merged Liberty files | `axle::g6` |
| G7 | each cell's committed LEF against the regenerated one | `axle::g7` |
| G8 | each committed Liberty piece and each merged `lib/axle__<corner>.lib` against the regenerated one | `axle::liberty_compare` |
| G9 | each committed Verilog model against the committed tt Liberty: the CLK paths and one `posedge` path per evaluate-through arc; the Liberty's combinational groups checked against the arcs of the cell's function (positive_unate, `cell_rise` and `rise_transition` only) | `axle::g9` |
| G10 | one arc per logic cell and CI corner, re-simulated by an independent bench: the clocked vector stream of section 7 (every ordered pair, two warm-up periods) at the arc's CLK transition and load, the worst evaluation of the arc's rail against the table entry; and the first evaluate-through arc of the cell's function, on its own stream with that input rail late (CLK at the section 7 slew); the verdict rests on both | `scripts/resim.py` |
| G11 | each cell's GDS against every sky130_fd_sc_hd cell | `axle::xor_hd` |
| G12 | the block spine3: route, OpenSTA, Magic DRC, KLayout DRC, LVS, and the block after extraction (`flow/common/blocksim.py`: ngspice on Magic's extraction of the routed GDS with parasitic capacitance at each CI corner, every phase against the block's Verilog model run by Icarus Verilog, the latest output arrival within `block.sta_vs_sim_tol` of OpenSTA's) | `make -C flow spine3` |
| G13 | each cell's generator netlist | `axle::lint` |
| pins | each cell's committed LEF against its layout (section 2 pin rules) and the LEF conventions of section 4 (CLASS, SYMMETRY, each pin's DIRECTION, USE and the rails' SHAPE ABUTMENT) | `axle::pins` |
| compare | each logic cell beside its kit cell (section 16); a missed delay target is a field of a passing report and a row of docs/unmet.tsv | `scripts/compare.py` (the kit cell extracted by `axle::extract_kit`); writes docs/compare.md |
| balance | each logic cell (section 8; a miss is listed, not failed) | `axle::balance` |
| yosys | the merged Liberty files and the Verilog models, read as a synthesis user reads them (`read_liberty -lib`, `read_verilog`, `read_slang`, `hierarchy -check`) | `axle::yosys` |

G1 and G2 run on the assemblies because a lone cell shows the kit's tap
rules; G3 runs on each cell and on the assemblies (a short or cut made by
abutment). The other gates judge a cell's netlist or views, which do not
change with the neighbours.

## Package files (`tcl/`), one concern each
| file | concern |
|---|---|
| axle.tcl | paths, `axle::spec`, `axle::fail`, `axle::write_atomic`, units |
| rules.tcl | every DRC number, named by the kit's rule |
| cells.tcl | the cell registry, port order, function, generator netlist (.cdl) |
| calls.tcl | the user calls of section 1 and their argument checks |
| devices.tcl, draw.tcl | device placement through `magic::gencell`, wiring, rails, pins |
| views.tcl | `.mag`, GDS, LEF (Magic's `lef write`; class, symmetry and port use set on the layout) |
| extract.tcl | extraction (`axle::extract_cell`), and the kit cell of section 16 from the kit's GDS (`axle::extract_kit`, into the run folder only) |
| drc.tcl, lvs.tcl, xor (scripts/) | gates G1, G2, G3, G11 |
| char.tcl, liberty.tcl, verilog.tcl | characterization (section 6), Liberty, Verilog model |
| func.tcl, balance.tcl, dc.tcl | gates G4, G5 and the balance report (sections 7, 8) |
| lint.tcl | `axle::lint` (section 9) |
| yosys.tcl | the Yosys gate |
| tile.tcl | `axle::tile` (section 10) |

Per-cell sources: `cells/<cell>/<cell>.tcl` (definition, device table,
layout recipe) and `cells/<cell>/<cell>_<drive>.ref.spice` (reference
schematic written from the circuit).

## Build tree (`build/`, never committed; `AXLE_BUILD` moves it)
- `build/cells/<cn>/`: `<cn>.mag` (flattened), `<cn>.gds`, `<cn>.cdl`
  (generator netlist), `<cn>.ext`, `<cn>.pex.spice` (flattened extraction
  with parasitic capacitance, for simulation), `<cn>.lvs.spice` (extraction
  for LVS).
- `build/reports/<gate>/<subject>.rpt`: one report per gate and subject;
  first line `verdict: pass` or `verdict: fail`, then one `key: value` line
  per figure. Each gate deletes its old report before it checks its tools
  and inputs. `scripts/summary.py` judges each expected report again from
  the fields its verdict rests on (one row per gate in its table `GATES`):
  a missing, garbled or stale report (older than `build/check.start`,
  written when `make check` starts), a missing field, or a field that
  contradicts a `pass` fails the run.
- `build/arrays/`: cells between two taps, abutment arrays.
- `build/blocks/<block>/`: the routed block; `magic/pex/<block>.pex.spice` (the extraction for simulation), `sim/<corner>/` (deck, waveform, Verilog testbench, model samples), `<block>.sim.<corner>.rpt`.
- `build/run/compare_<cn>/`: the section 16 bench of one cell (deck, log), `kit/` (the kit cell's extraction) and `openroad/` (the LEF sizes and kit Liberty figures read by OpenROAD).

## Placement
`tests/test_62_place.py` runs OpenROAD's own `global_placement` and
`detailed_placement` on a netlist of the library's cells on `axle_dh` rows
(both row orientations in use) and checks the placed DEF; with a copy of the
LEF whose symmetry is `Y` alone, `detailed_placement` fails (DPL-0036).

## Characterization (tcl/char.tcl)
One ngspice per cell and corner (`ngspice -p`, driven through `alter`).
Every transient repeats the same stimulus (vector, CLK transition, load;
for the setup search, the same late rail) at the corner's functional
period: two full warm-up periods, then the measured evaluation and the
precharge after it. The input rails rise `functional.input_lead_ns` before
CLK, as in the stream of section 7 that G10 drives. Each figure is checked
against the same figure one period earlier, within the regeneration
tolerance of G8 (`steady.rpt` in the run folder); a miss fails the
characterization. Leakage: CLK high from the end of the measured evaluate
phase; CLK low from a clocked run whose clock is then held low until the
supply current settles (at the functional period it does not settle
within a phase). ngspice runs with HOME set to its run folder.

## Evaluate-through arcs (tcl/char.tcl)
For each input rail and each output rail its rise can raise (the Boolean
difference of the function in the cell registry), one run per input rail,
vector and grid point, in the same clocked steady state: CLK at
`functional.input_slew_ns`; the other rails of the vector rise at the
section 7 lead; the late rail's ramp starts `input_lead_ns` after CLK's ramp
ends; the half period is stretched to hold that ramp and the output's rise.
Delay from the rail's 50 % to the output rail's 50 %, the worst over the
arc's vectors; written as combinational, positive_unate timing groups with
`cell_rise` and `rise_transition` only, beside the CLK arcs and setup.

## Committed views
`lef/<cn>.lef`, `verilog/<cn>.v`, `lib/pieces/<cn>__<corner>.lib`, merged
`lib/axle__<corner>.lib`, `lef/axle_dh.site.lef` (the site).

## Port order
As in sky130_fd_sc_hd: inputs (`A_T A_F B_T B_F`), `CLK`, `VGND VNB VPB
VPWR`, outputs (`X_T X_F`). `dpl_tap_1` and `dpl_fill_1`: `VGND VNB VPB VPWR`.
