# Speed, energy and area beside the kit

Written by `make compare` (scripts/compare.py; `make check` runs it) from the
reports `build/reports/compare/<cell>.rpt`: the comparison of the specification,
section 16.

## Run

- 2026-12-17, `make compare` at tt_025C_1v80, commit 5bb65da52f45
- kit sky130A, sky130_fd_sc_hd 2a8fc299668d; ngspice 45, Magic 8.3.629, OpenROAD 26Q2

These lines name the run that made the figures below. A later run whose
figures and conditions are the same leaves this file as it is, so the file
changes only where the figures change.

## Conditions

- Corner tt_025C_1v80; input and CLK transition 0.05 ns (20 % to 80 %); each output
  loaded by the drive's middle table load (the specification, section 6); clock
  period 4 ns, input rails rising 0.2 ns before CLK; 2 warm-up periods, then
  every ordered pair of input vectors once (the stream of section 7).
- Library cell: CLK 50 % to the 50 % point of the output rail that the function
  raises, in the clocked steady state; the worst over every ordered pair of input
  vectors. Energy per cycle: VDD times the charge from VPWR and VPB over one
  period (precharge, then evaluate), the mean over the ordered pairs.
- Kit cell, extracted from the kit's GDS by the same Magic flow (parasitic
  capacitance): the same vector stream as single-rail inputs, each input
  changing when the dual-rail input rail would rise; input 50 % to output 50 %,
  the worst over every single-input change that toggles the output (a change of
  two inputs is in the stream but its delay is not measured). Energy per output
  transition: the mean over the periods whose change toggles the output.
- Area: each LEF `SIZE`. Ratios: library cell over kit cell.
- The kit cell's worst change against the kit's own Liberty (OpenSTA, same
  transition and load, same arc and edges): within 10 % of the Liberty figure.

## Figures

| cell | kit cell | load (pF) | delay (ns) | kit delay (ns) | ratio | target | energy (fJ/cycle) | kit energy (fJ/transition) | ratio | area (um2) | kit area (um2) | ratio |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| dpl_nand2_1 | sky130_fd_sc_hd__and2_1 | 0.005 | 0.183254 | 0.170052 | 1.0776 | <= 0.8: missed | 60.8649 | 18.4682 | 3.2957 | 30.0288 | 6.2560 | 4.8000 |

## Notes

- dpl_nand2_1: worst evaluation 00>11 X_T; kit cell sky130_fd_sc_hd__and2_1: worst change 11>10 B fall X fall, the kit's Liberty gives 0.163034 ns for that arc and its edges (4.30 % apart).
- dpl_nand2_1 misses the target: delay 0.183254 ns, above 0.8 times the kit cell's 0.170052 ns (sky130_fd_sc_hd__and2_1); listed on the unmet list.
