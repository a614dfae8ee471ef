# Control logic layout flow

The control logic (top module `logic` in rtl/logic.sv and rtl/phase_gen.sv) is taken from RTL to a routed GDS by the stock OpenROAD flow (ORFS) on the sky130hd platform. Nearly every cell is a hand-instantiated kit cell, so the flow mostly places and routes a fixed netlist. Only the registers, the logic of the wake-up count and the tie cell are inferred. `python3 flow/run.py` runs the flow once, times the routed block at a slow and a fast Liberty corner with the specification's 5% derate, and prints the figures of the rows flow_violations, flow_setup and flow_hold. It is the command of the bench flow, which has no corners of its own.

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

The die is 60 × 60 um with the core about 5 um inside each edge (about 2410 um² once snapped to the rows). The 95 logic cells, four added buffers and the tap cells take 1097 um², or 45% of the core, at a placement density of 0.5. The die grew from 50 × 50 um with the power-down and low-power logic, which brought the cell area from 618 to 1036 um². The power grid and tap cells are the platform's. The 21 signal pins are placed by the flow's pin placer on met2 and met3, and are not yet fixed to the sides that the modulator's layout will need.

The flow is kept from changing the generator, whose dead times and lags were simulated on the synthesized cells:

- Every hand-instantiated cell (all named `u_*`) is dont_touch from the floorplan on, so no step resizes, removes or replaces it.
- Ports are not buffered (DONT_BUFFER_PORTS). A port buffer would add delay to one line of a phase pair.
- The clock net is left without a tree. It has 18 loads (15 registers, the two NOR gates of the generator and its hold gate), and a tree would put buffers in front of the generator.
- Timing-driven placement is off. In an earlier run its only effect was a buffer on dout, whose slack is over 200 ns.

The flow may still resize the registers and add buffers on their data paths. In the run below it added two dlygate4sd3_1 for its 0.1 ns hold margin at the fast corner, one between the reset synchroniser stages armed and synced and one between the LP synchroniser stages lp_meta and lp_sync, and two buf_2 for load, on rst_n (which now reaches 9 registers) and on clear_n. None of them lies on rst or a phase line. The hold buffers take about 1 ns (at the slow corner) of the synchronisers' 244 ns of resolution time at 4.096 MHz.

The flow's own synthesis maps no adders (ADDER_MAP_FILE is left empty), as rtl/synth.ys does not. Otherwise the wake-up counter gets a half adder with an open sum output, which carries no parasitics in the final timing.

## Corners and derate

| Corner | Liberty | Extraction rules |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_100C_1v60 | rules.openrcx.sky130A.max.calibre |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | rules.openrcx.sky130A.min.calibre |

The kit has no Liberty at the specification's corners. The slow view is at 1.6 V against the specification's 1.7 V, which outweighs its lower temperature (100 C against 125 C), and the fast view is at 1.95 V against 1.9 V. The flow repairs both corners at once (CORNERS = slow fast, with SLOW_LIB_FILES and FAST_LIB_FILES), with a hold margin of 0.1 ns. The final figures come from the separate session at each corner, not from the flow's own multi-corner report, which uses the platform's single set of extraction rules. The flow's figures are printed beside them for comparison.

The SDC derates cell and net delays by 0.95 early and 1.05 late, on clock and data paths alike, so the flow's repair and the final timing both see the derate. The clock has 0.1 ns of uncertainty.

## Constraints

CLK is constrained at 4.096 MHz (244.140625 ns), the fastest rate of the modes, with a 50% duty cycle. The normal (2.048 MHz) and low-power (1.024 MHz) rates then have more slack on every path. Every input is driven by a buf_2, and every output carries 0.1 pF, which is the switch gates and wiring on the heaviest phase line (p2b).

| Port | Constraint | Reason |
|---|---|---|
| clk | clock, 244.140625 ns | |
| q | input delay 0 to 30 ns after the rising edge | the quantizer decides at the rising edge of p1 and holds q until the next one |
| dout | output delay 0 to 20 ns, against the rising edge | dout changes at the falling edge and is read half a period later |
| rst_n, pd | max delay 20 ns from the pin, no hold check | asynchronous assert. The release is synchronised by armed and synced (and running), and the bound keeps the register clears and the set of asleep close together |
| lp | max delay 20 ns from the pin, no hold check | a level from another domain, taken by the two-flop synchroniser lp_meta and lp_sync |
| p1 to p2db, rp to rnb, rst, rstb, rstq | false path | they drive switches inside the modulator and no register takes them |

The phases and DAC selects come from the self-timed non-overlap generator. Their order, dead times, lags and edges are set by the delay chains and judged at transistor level by the phases testbench at every corner, so STA gives them no clocked check. Slew and capacitance limits still apply to them. The generator is a loop through its two NOR gates. The SDC disables the arc from the p2d input of the p1 NOR (u_phases.u_n1, B to Y), which is where OpenSTA's own search cuts it. The hold gate u_phases.u_hold_latch (an o31a) keeps itself set through its own A3 input, and that one-cell loop is cut at A3 to X. OpenSTA still reports the loop, because it finds loops before it applies the SDC's disabled arcs.

The clocked paths are then the release synchroniser (armed, synced and running, falling to falling edge), the wake-up counter and asleep, the LP synchroniser and lp_mode, renew (rising edge) to the clears of the falling-edge registers and to the set of asleep (half a period), running to started (falling to rising), q to dout, dout to its output, and rst_n and pd to the clears. The q and dout paths have over 100 ns of slack, so the exact q budget does not matter here. Note that STA can't see the path by which p1 rises after the rising edge, because the loop is cut on it.

## Results

From `signoff sim signoff/dsm.toml flow --corner tt` with the power-down and low-power logic and the clock at 4.096 MHz. A run takes about a minute of wall time on two threads.

| Figure | slow | fast | Worst (row figure) |
|---|---|---|---|
| setup slack (ns) | 19.521 | 19.739 | 19.521 |
| hold slack (ns) | 0.706 | 0.142 | 0.142 |
| slew, capacitance and fanout violations | 0 | 0 | |

| Figure | Value |
|---|---|
| route_violations | 0 |
| antenna_violations | 0 |
| setup_slack_flow_ns, hold_slack_flow_ns (flow's own final report) | 19.528, 0.141 |
| netlist_cells, netlist_added_buffers, netlist_resized_cells, netlist_mismatches | 95, 4, 0, 0 |

The worst setup slack is that of the 20 ns bound on rst_n and pd, at the clears of armed, synced and the counter. The paths from renew to the clears of the falling-edge registers have half a period and 120.5 ns of slack at the slow corner. The worst hold path is armed to running at the fast corner. The flow's own figures are within 7 ps of the separate sessions.

The figures before the mode pins, with the clock at 2.048 MHz, were 20.049 ns of setup slack and 0.424 ns of hold slack (63 cells, one added buffer).

## Checks in place of make lvs

ORFS's `make lvs` stops as installed. KLayout can't read the platform's CDL, in which conb_1 holds two resistors with the value `short` ("Can't find a value for a R, C or L device"). The script therefore stops at the finish target and runs these checks instead:

- Netlist comparison. The routed netlist that OpenROAD writes (6_final.v, without physical-only cells) is compared with the synthesized netlist (1_2_yosys.v). Every synthesized cell must be present under the same name, and a kept cell with the same master. The only cells that may be added are buffers and delay cells, each of which is treated as a wire. Tie cells are compared by the pins they drive, since the flow renames them. Then every net, as the set of cell pins and ports on it, must be the same in both. The script prints the number of cells compared, added buffers, resized cells and differing nets, and exits non-zero if a net differs, a cell is missing or a kept cell has changed. On a copy of an earlier run's 6_final.v with the drivers of p1 and p1b swapped it found 4 differing nets, with one pin left open it found 2, and with u_phases.u_n2 changed to a nor3_4 it stopped on the kept cell.
- The flow's own checks. Detailed routing must leave no unrouted net (ORFS stops otherwise). The router's DRC count is printed as route_violations, which the row flow_violations holds to 0, and the antenna count after routing is printed beside it.
- Every driver of the routed block carries extracted parasitics at both corners, except the unused output of the tie cell.

These show that the routed database connects the synthesized cells as synthesis did. They do not compare the GDS with a schematic. Nothing here extracts devices or connectivity from the GDS, checks the GDS against the kit's DRC deck, or checks the well and supply connections. The comparison also trusts the routed database to match the GDS that KLayout merged from it.

The transistor-level testbenches simulate the netlist from rtl/synth.ys (`make logic`), a separate Yosys run. When checked once by hand against an earlier run of the flow, it had the same number of cells of each type as the flow's synthesis, but the two netlists are not compared in the script. The layout also holds the hold buffer that the simulated netlist lacks.
