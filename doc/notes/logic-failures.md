# Control logic: failures met and fixed

**Delay chains too short.** Two dlygate4sd3_1 cells per chain gave a dead time of 1.25 ns and a lag of 0.91 ns at tt. The cell is about 0.4 ns at tt and 0.27 ns at its fastest corner, not the 0.8 ns we had assumed. The chains are now eight cells for the dead time and five for the lag. Seen in the first phases run at tt.

**Flip-flops missed edges at ff corners.** At ff_hot the release of rst came two cycles late and at ff_cold one cycle late, and dout did not follow q. A standalone dfrtn_1 at ff_hot worked, and a rerun of the same deck with a 20 ps step captured at the first edge. The fast internal edges of the flip-flop were lost to a 1 ns maximum time step. The deck now uses 0.2 ns, which doubles its run time.

**Comparisons in the control block.** `let x = (a > b)` in an ngspice control block is a redirection, not a comparison, and writes a file named after the right-hand side. The deck uses `gt` and `lt`.

**Scratch files in the signoff output folder.** signoff refuses an output folder that holds files it did not write, and empties the folder it runs in. Because build/logic holds the generated netlist and the scratch decks, the benches run with `--out build/logic/sim` (or another folder under build/logic) instead.

**Runt p2 when power-down came in a dead time.** With hold wired straight into the NOR gates, pd asserted 1 ns after p1d fell (in the dead time before p2) withdrew the p2 request that was already running down the dead-time chain. p2 came out as a runt of about 1.5 ns, p1 rose again before p2d had fallen, rn pulsed outside p2, and the model's quantizer went unknown for the rest of that run. RST_N can do the same, but the testbench had kept its edges away from the clock edges. Hold now reaches the NOR gates through an o31a that passes it only while clk or p2d is high and then holds itself set until hold falls (see logic-design). Seen in the first logic bench run with pd.

**rstq rose ahead of rst.** Once the release flip-flops were cleared through the new nor3b, a RST_N fall inside p1 cleared started (still on RST_N directly) before running, and rstq rose one gate before rst. started is now cleared by rstb, which also keeps renew away from a removal check on that rising-edge flip-flop.

**Multi-supply cells from ABC.** With the wake-up counter and the LP comparison to map, ABC picked lpflow_inputiso1p_1 and lpflow_isobufsrc_1, which are on the platform's don't-use list. rtl/synth.ys now excludes the lpflow cells in dfflibmap and abc.

**A latch cell that Icarus could not annotate.** The first hold gate was a dlrtp_1 latch. Its Liberty has a RESET_B to Q arc in both directions, while the kit's Verilog model declares it for the falling edge only, so the SDF annotation stopped with "Unable to match ModPath RESET_B -> Q". The self-holding o31a replaced it.

**Open outputs in the routed block.** The first flow run stopped because two drivers had no parasitics: the unused Q_N of the dfbbn, and the unused SUM of a half adder that the flow's own synthesis had put in the counter. Q_N now drives the release condition (awake), and the flow's adder mapping is switched off (ADDER_MAP_FILE left empty), as rtl/synth.ys never maps adders.
