# Control logic layout flow

The control logic (top module `logic` in rtl/logic.sv and rtl/phase_gen.sv) is taken from RTL to a routed GDS by the stock OpenROAD flow (ORFS) on the sky130hd platform. Nearly every cell is a hand-instantiated kit cell, so the flow mostly places and routes a fixed netlist. Only the four registers and the tie cell are inferred. `python3 flow/run.py` runs the flow once, times the routed block at a slow and a fast Liberty corner with the specification's 5% derate, and prints the figures of the rows flow_violations, flow_setup and flow_hold. It is the command of the bench flow, which has no corners of its own.

| File | Contents |
|---|---|
| flow/config.mk | ORFS design configuration |
| flow/constraint.sdc | clock, port constraints and derates, read by the flow and by the final timing |
| flow/keep.tcl | dont_touch on the hand-instantiated cells, before the floorplan |
| flow/cts.tcl | keeps the clock net out of the clock tree builder |
| flow/timing.tcl | extraction and slack at one corner, on the routed database |
| flow/run.py | runs the flow and the checks, prints the figures |

## What runs

The script starts in the project's root and works in `$SIGNOFF_DIR/orfs`. ORFS's WORK_HOME, RESULTS_DIR, LOG_DIR, REPORTS_DIR and OBJECTS_DIR all point there, HOME and TMPDIR point to folders inside it, and `$FLOW_HOME` is used as installed. A run takes these steps:

1. ORFS `make finish` with NUM_CORES=2: Yosys synthesis through the slang frontend against the typical Liberty, floorplan, placement, global and detailed routing, fill cells, the final report and the GDS merge in KLayout. Nothing after finish is run, because `make lvs` fails as installed (see below).
2. The detailed router's final DRC count is read from the router's log, its metrics file and its DRC report (5_2_route.log, 5_2_route.json, 5_route_drc.rpt). The three must agree.
3. For each corner, one OpenROAD session (flow/timing.tcl) reads 6_final.odb, the corner's Liberty and flow/constraint.sdc, extracts the routed wires with the PDK's OpenRCX rules, reads the SPEF back and reports the worst setup and hold slack and the count of slew, capacitance and fanout violations. Every driver must carry parasitics, except the unused output of a tie cell.
4. The routed netlist is compared with the synthesized one (below).

The script exits non-zero when a step fails, a file is missing, a count disagrees or a figure can't be read. It prints nothing under a figure's name in that case.

## Floorplan

The die is 50 × 50 um with the core about 5 um inside each edge (1506 um² once snapped to the rows). The 63 logic cells, one hold buffer and the tap cells take 648 um², or 43% of the core, at a placement density of 0.5. The power grid and tap cells are the platform's. The 19 signal pins are placed by the flow's pin placer on met2 and met3, and are not yet fixed to the sides that the modulator's layout will need.

The flow is kept from changing the generator, whose dead times and lags were simulated on the synthesized cells:

- Every hand-instantiated cell (all named `u_*`) is dont_touch from the floorplan on, so no step resizes, removes or replaces it.
- Ports are not buffered (DONT_BUFFER_PORTS). A port buffer would add delay to one line of a phase pair.
- The clock net is left without a tree. It has six loads (four registers and the two NOR gates of the generator), and a tree would put buffers in front of the generator.
- Timing-driven placement is off. In an earlier run its only effect was a buffer on dout, whose slack is over 200 ns.

The flow may still resize the registers and add buffers on their data paths. In the run below it added one dlygate4sd3_1 between the two reset synchroniser stages (armed to running) to meet its 0.1 ns hold margin at the fast corner. The buffer lies in front of running's D input, so it does not move rst or any phase, and it takes about 1 ns (at the slow corner) of the synchroniser's 244 ns of resolution time.

## Corners and derate

| Corner | Liberty | Extraction rules |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_100C_1v60 | rules.openrcx.sky130A.max.calibre |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | rules.openrcx.sky130A.min.calibre |

The kit has no Liberty at the specification's corners. The slow view is at 1.6 V against the specification's 1.7 V, which outweighs its lower temperature (100 C against 125 C), and the fast view is at 1.95 V against 1.9 V. The flow repairs both corners at once (CORNERS = slow fast, with SLOW_LIB_FILES and FAST_LIB_FILES), with a hold margin of 0.1 ns. The final figures come from the separate session at each corner, not from the flow's own multi-corner report, which uses the platform's single set of extraction rules. The flow's figures are printed beside them for comparison.

The SDC derates cell and net delays by 0.95 early and 1.05 late, on clock and data paths alike, so the flow's repair and the final timing both see the derate. The clock has 0.1 ns of uncertainty.

## Constraints

CLK is 2.048 MHz (488.28125 ns) with a 50% duty cycle. Every input is driven by a buf_2, and every output carries 0.1 pF, which is the switch gates and wiring on the heaviest phase line (p2b).

| Port | Constraint | Reason |
|---|---|---|
| clk | clock, 488.28125 ns | |
| q | input delay 0 to 30 ns after the rising edge | the quantizer decides at the rising edge of p1 and holds q until the next one |
| dout | output delay 0 to 20 ns, against the rising edge | dout changes at the falling edge and is read half a period later |
| rst_n | max delay 20 ns from the pin, no hold check | asynchronous assert. The release is synchronised by armed and running, and the bound keeps the four register clears close together |
| p1 to p2db, rp to rnb, rst, rstb, rstq | false path | they drive switches inside the modulator and no register takes them |

The phases and DAC selects come from the self-timed non-overlap generator. Their order, dead times, lags and edges are set by the delay chains and judged at transistor level by the phases testbench at every corner, so STA gives them no clocked check. Slew and capacitance limits still apply to them. The generator is a loop through its two NOR gates. The SDC disables the arc from the p2d input of the p1 NOR (u_phases.u_n1, B to Y), which is where OpenSTA's own search cuts it. OpenSTA still reports the loop, because it finds loops before it applies the SDC's disabled arcs.

The clocked paths are then armed to running (falling to falling edge), running to started (falling to rising), q to dout, dout to its output, and rst_n to the four clears. The q and dout paths have over 200 ns of slack, so the exact q budget does not matter here. Note that STA can't see the path by which p1 rises after the rising edge, because the loop is cut on it.

## Results

From the flow bench in `bash .ci/run` on a fresh clone of commit a81c6b5 (the sign-off run of
signoff/dsm.toml); scratch runs before it gave the same figures. A run takes 71 to 87 s of wall
time on two threads, about half of it in the flow's own steps.

| Figure | slow | fast | Worst (row figure) |
|---|---|---|---|
| setup slack (ns) | 20.386 | 20.049 | 20.049 |
| hold slack (ns) | 1.465 | 0.424 | 0.424 |
| slew, capacitance and fanout violations | 0 | 0 | |

| Figure | Value |
|---|---|
| route_violations | 0 |
| antenna_violations | 0 |
| setup_slack_flow_ns, hold_slack_flow_ns (flow's own final report) | 20.052, 0.424 |
| netlist_cells, netlist_added_buffers, netlist_resized_cells, netlist_mismatches | 63, 1, 0, 0 |

The worst setup slack is that of the 20 ns bound on rst_n. The worst clocked setup path is q to dout, with 213.7 ns at the slow corner. The worst hold path is armed to running at the fast corner, through the added buffer. The flow's own figures are within 3 ps of the separate sessions.

## Checks in place of make lvs

ORFS's `make lvs` stops as installed. KLayout can't read the platform's CDL, in which conb_1 holds two resistors with the value `short` ("Can't find a value for a R, C or L device"). The script therefore stops at the finish target and runs these checks instead:

- Netlist comparison. The routed netlist that OpenROAD writes (6_final.v, without physical-only cells) is compared with the synthesized netlist (1_2_yosys.v). Every synthesized cell must be present under the same name, and a kept cell with the same master. The only cells that may be added are buffers and delay cells, each of which is treated as a wire. Tie cells are compared by the pins they drive, since the flow renames them. Then every net, as the set of cell pins and ports on it, must be the same in both. The script prints the number of cells compared, added buffers, resized cells and differing nets, and exits non-zero if a net differs, a cell is missing or a kept cell has changed. On a copy of an earlier run's 6_final.v with the drivers of p1 and p1b swapped it found 4 differing nets, with one pin left open it found 2, and with u_phases.u_n2 changed to a nor3_4 it stopped on the kept cell.
- The flow's own checks. Detailed routing must leave no unrouted net (ORFS stops otherwise). The router's DRC count is printed as route_violations, which the row flow_violations holds to 0, and the antenna count after routing is printed beside it.
- Every driver of the routed block carries extracted parasitics at both corners, except the unused output of the tie cell.

These show that the routed database connects the synthesized cells as synthesis did. They do not compare the GDS with a schematic. Nothing here extracts devices or connectivity from the GDS, checks the GDS against the kit's DRC deck, or checks the well and supply connections. The comparison also trusts the routed database to match the GDS that KLayout merged from it.

The transistor-level testbenches simulate the netlist from rtl/synth.ys (`make logic`), a separate Yosys run. When checked once by hand against an earlier run of the flow, it had the same number of cells of each type as the flow's synthesis, but the two netlists are not compared in the script. The layout also holds the hold buffer that the simulated netlist lacks.
