# Whole-modulator testbench: failures met and fixed

**Four times slower than needed.** The first chain deck asked for `.tran 1n`, and ngspice caps its
step at the print step, so every cycle took at least 488 points. With a 5 ns print step the step
control picks the step, a 3-cycle run at tt went from 26 s to 11 s of transient time, and the
supply current agreed to seven digits. Seen in hand runs of the chain deck at tt with `.options acct`.

**Phase drivers sized for ten times the load.** The logic first drove every phase line with a
clkinv_16 against a 0.5 pF bench load, which made the logic 730 of the modulator's 939
transistors. Summing the switch gates on each line gives at most about 0.1 pF (p2b, 94 fF of gates
and 20 fF of wiring), so the drivers are now clkinv_4 and the phases bench loads each line with
0.2 pF. The phases bench still meets every budget at every corner (slowest edge 0.85 ns at ss_hot).

**Modulator held in reset at ff_hot.** With a 5 ns maximum step the whole-modulator run at ff_hot
never left reset, and DOUT stayed low. The logic's flip-flops switch within a fraction of a
nanosecond after the falling clock edge, ngspice stepped over that with a nanosecond step, and
the old state was a valid solution at the new point, so no step was rejected. The phases bench
had met the same effect with a 1 ns step at ff_cold and ff_hot. Instead of a small step
everywhere, the chain deck has an unconnected PWL source with breakpoints after each falling
clock edge (first every 0.1 ns for 3 ns, now every 0.2 ns for 1.6 ns, see the run-time notes of
the whole-modulator testbench). A 24-cycle run at ff_hot then left reset at the right edge.
Breakpoints after the rising edge as well, or a tighter trtol, also worked but cost two to four
times the run time.

**Power figure voided.** `.meas ... avg par('-v(vdd)*i(vsupply)')` failed once on its temporary
vector when `.save` limited the saved vectors, and signoff voids a run that prints an error. The
supply current and the average supply voltage are now measured separately in the control block.
