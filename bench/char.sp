* axle characterization bench: {{CELL}} at {{CORNER}}
* (the specification, sections 5 to 8). One ngspice process per cell and
* corner loads this deck once; the driving Tcl process (tcl/char.tcl) then
* sets every source and load with `alter` and runs each point. The source
* and load values written here are only the starting values: for each point
* CLK and the input rails become pulse sources with the clock period, so
* that each transient, started from the DC operating point, drives the same
* stimulus for two full periods before the measured evaluation and the
* precharge after it (the clocked steady state of the specification,
* section 6; the timing is written at the head of tcl/char.tcl).
* Models: the kit's combined library, one section per corner.
.lib "{{MODELS}}" {{SECTION}}
.include "{{NETLIST}}"
.temp {{TEMP}}
.options method=gear
* supplies: VPWR and VPB at VDD, VGND and VNB at 0 (as in a row)
vvpwr VPWR 0 {{VDD}}
vvpb VPB 0 {{VDD}}
vvgnd VGND 0 0
vvnb VNB 0 0
* clock and input rails: pulse sources (v1 v2 td tr tf pw per; tcl/char.tcl
* adds np, the count of pulses, for its leakage runs)
{{SOURCES}}
* output loads, one capacitor per output rail
{{LOADS}}
xdut {{PORTS}} {{CELL}}
.end
