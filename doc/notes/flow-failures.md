# Layout flow: failures met and fixed

**Clock tree builder stopped on kept cells.** With every cell dont_touch, CTS stopped with ODB-0370 ("Attempt to disconnect term CLK of dont_touch instance started$_DFF_PN0_"). It reconnects every load of clk to its buffers, the two NOR gates of the generator included, which it counts as macro sinks. Making the clk net dont_touch did not help. The flow now skips the net (`set_cts_config -skip_nets clk` in PRE_CTS_TCL), so clk stays one net to its six loads. Seen in the first run to the finish target.

**Hold repair stopped on kept registers.** With the registers dont_touch as well, repair_timing after CTS stopped with RSZ-3009 (insert_buffer failed on armed$_DFF_NN0_/Q). The hold slack from armed to running was 0.079 ns at the fast corner, below the 0.1 ns margin, and the repair could neither size nor buffer. Only the hand-instantiated cells (u_*) are dont_touch now, and the flow adds one dlygate4sd3_1 on that path.

**Loop cut in the wrong place.** A set_disable_timing on the p1d input of the p2 NOR (u_phases.u_n2, C to Y) left OpenSTA's loop search unchanged. It still cut the arc from p2d through u_phases.u_n1, so two arcs of the generator were disabled. The SDC now disables the arc that the search picks, and report_disabled_edges lists it as "constraint, loop". Seen in a scratch STA session on the synthesized netlist.

**Unannotated driver after extraction.** report_parasitic_annotation listed one driver without parasitics at each corner, the LO pin of the tie cell, which has no net. The script accepts an unannotated driver only if it is an unconnected pin of a tie cell.

**make lvs fails as installed.** KLayout stops on the platform's CDL with "Can't find a value for a R, C or L device", at conb_1, whose two resistors have the value `short`. This is not fixed here. The flow stops at the finish target, and the checks that stand in for it are described in Control logic layout flow, section Checks in place of make lvs. Seen in one run of `make lvs` on a finished scratch run.
