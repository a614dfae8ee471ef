# Control logic

The logic turns CLK, RST_N, the mode pins PD and LP and the quantizer's decision q into the switch phases, the DAC selects, the reset of the analog blocks and DOUT. The source is SystemVerilog in rtl/ (top module `logic`, written as the escaped identifier `\logic` because `logic` is a keyword). `make logic` synthesises it with Yosys against the kit's typical Liberty and rtl/netlist.py writes build/logic/logic.spice, a subcircuit of kit cells with an estimated wire load on every net. The kit cell file is not included: signoff supplies the cells, and a hand run of ngspice must include sky130_fd_sc_hd.spice itself.

| Port | Direction | Use |
|---|---|---|
| vdd, vss | supply | VPWR/VPB and VGND/VNB of every cell |
| clk | input | 1.024, 2.048 or 4.096 MHz, high gives p1, low gives p2 |
| rst_n | input | asynchronous assert, low resets |
| pd | input | power-down, high resets (see below) |
| lp | input | low-power mode, a change resets (see below) |
| q | input | quantizer decision, changes at the rising edge of p1 |
| p1, p1b, p1d, p1db | output | early and delayed p1 with complements |
| p2, p2b, p2d, p2db | output | early and delayed p2 with complements |
| rp, rpb | output | p2d and q, with complement |
| rn, rnb | output | p2d and not q, with complement |
| rst, rstb | output | reset of the integrators and the quantizer |
| rstq | output | reset of the quantizer's SR latch |
| dout | output | q registered at the falling edge of clk |

## Phase generator

The generator (rtl/phase_gen.sv) is the usual cross-coupled pair of NOR gates. Each NOR output runs through a dead-time chain of eight dlygate4sd3_1 cells and a buf_4, which gives the early phase, and then through a lag chain of five more, which gives the delayed phase. The delayed phase, taken from the output pin itself, gates the other NOR. So p2 can only start once p1d has fallen through the NOR's threshold, and the dead time is the NOR, the dead-time chain and the output driver. The bottom-plate lag is the lag chain alone.

We use dlygate4sd3_1 because its delay changes least over the corners (0.27 to 0.40 ns a cell in a scratch run at tt, ff_cold and ss_cold). Note that it is slightly faster at ss_cold than at tt, so ff_cold and ss_cold both set the minimum. The clkdlybuf4s50_1 is twice as slow at ss_cold as at ff_cold.

Every phase line, DAC select and the reset lines are driven by a clkinv_4, since the heaviest line (p2b) carries only about 0.1 pF of switch gates and wiring. A phase and its complement each come through one inverter from a common node, the true phase through an extra clkinv_4, so the complement leads by about 0.1 ns. The DAC selects are NAND2 gates of the lag chain's output and q. They fall one gate after p2d, which the dead time measurement includes.

Hold is asynchronous, so it does not go to the NOR gates directly. An o31a gate (u_hold_latch) passes it only while clk is high or p2d is high, and its output feeds back to one of its own inputs, so that once set it stays set until hold falls. Without it a hold that arrives in the dead time between p1d falling and p2 rising cuts the rising p2 into a runt of about a nanosecond, and p1 returns while p2d is still high (see logic-failures). With it the generator first opens p2 fully and then returns to p1 with both dead times intact. In normal running hold is low and the gate output stays low, so the phase timing is that of the two NOR gates as before.

All cells of the generator are instantiated by name with the keep attribute, so Yosys maps only the flip-flops and a tie cell. In Icarus the sources compile against the kit's Verilog models, which give every cell zero delay, so the logic testbench and the model testbench annotate each kit cell with its typical Liberty delays through SDF (model/celldelays.py) before they run.

## Reset and DOUT

rst_n low clears the release flip-flops at once through u_clear (a nor3b of pd, renew and rst_n), which raises rst and the generator's hold input. Hold forces the generator into p1 (p1 and p1d high, p2, p2d, rp and rn low) through the same NOR gates, so entering reset from p2 still keeps the dead time. After rst_n rises, the second falling edge of clk releases rst. At that edge clk is already low, so the generator enters p2 straight away and p2 is the first phase after reset.

dout is a negative-edge flip-flop on q, cleared with the release flip-flops. At the falling edge of clk, q has been held by the quantizer's SR latch for half a cycle.

## Power-down, low power and the wake-up count

PD high resets the logic at once, exactly as RST_N low does. rst and rstq go high, rstb goes low, dout is cleared and the generator is held in p1, so no phase line toggles while CLK keeps running. When PD falls, the logic keeps reset for twelve CLK cycles and then releases it as after RST_N, at a falling edge of CLK with p2 as the first phase. The bias block needs this time to restart. The logic cannot tell 4.096 MHz from 2.048 MHz, so the count is sized at the faster rate, where twelve cycles are 2.9 us. At 2.048 MHz the same count gives 5.9 us, and about 7 us to the first decision.

The count is held in a flag and a counter. asleep (a dfbbn, u_asleep) is set by PD and cleared by RST_N, which wins because u_sleep holds the set input high whenever RST_N is low. While asleep is set, running only rises once the counter has reached its last value. The counter starts only after the two release stages (armed, then synced), so PD falling close to a clock edge can only move the count by the synchroniser's own cycle, as for RST_N. For example, PD falling 0.3 periods after a rising edge gives armed at the first falling edge, synced at the second, the counter from the third, and rst falls at the twelfth.

LP goes to the bias block directly and to the logic through a two-flop synchroniser on the falling edge (lp_meta, lp_sync). When lp_sync differs from the mode the logic last took (lp_mode), the flip-flop renew rises at the next rising edge of CLK and stays high for one cycle. renew enters u_clear and u_sleep beside PD, so an LP change is a one-cycle internal power-down. It passes through the same reset and count, and a change during a count starts the count again. renew is taken at the rising edge because CLK high already holds the generator in p1, so the reset it asserts cannot clip a phase. The count starts when renew falls, one cycle after rst rose, so rst is released at the thirteenth falling edge after it rose. The mode follows lp_sync freely until the first falling edge after a release by RST_N (primed), so LP already high when RST_N is released is no change.

With PD and LP held low, asleep and renew stay low and the RST_N path is the one described above, cycle for cycle, with the release at the second falling edge after RST_N rises. A RST_N pulse during a wake-up count ends the count, since RST_N clears asleep.

| Register | Clock edge | Cleared by | Use |
|---|---|---|---|
| armed, synced | falling | rst_n, pd, renew | release synchroniser |
| running | falling | rst_n, pd, renew | not rst |
| elapsed (4 bits) | falling | rst_n, pd, renew | wake-up counter |
| asleep | falling | rst_n (set by pd, renew) | a wake-up count is due |
| lp_meta, lp_sync | falling | rst_n | LP synchroniser |
| lp_mode, primed | falling | rst_n | mode taken, and the first cycle after release |
| renew | rising | rst_n | one-cycle reset for an LP change |
| started | rising | rstb | rstq held until the first p1 ends |
| dout | falling | rst_n, pd, renew | output register |

The logic testbench (benches/logic_tb.sv) runs the same sequence at 2.048, 4.096 and 1.024 MHz, eleven releases at each rate: the four RST_N pulses, PD asserted and released in p1, in p2 and in each dead time (1 ns after p1d or p2d falls), LP raised, a RST_N pulse with LP high, and LP lowered. Besides the checks of normal running it requires that every reset entry gives rst, rstq, a held p1 and a cleared dout within 25 ns, that no output moves until the release, that rst falls at the second falling edge after RST_N rises, the twelfth after PD falls and the thirteenth after the reset for an LP change rose, that the reset for an LP change rises at the rising edge after two falling edges have taken LP, and that rst never rises without a cause. The first 16 decisions after every release must equal those after the first release with the same input, at any rate. The planted fault wake_count_half (a count of six) gives 18 failures there.

The logic has 95 cells and a conb tie cell from `make logic` (1036 um²), against 63 and the tie cell (618 um²) before the mode pins.

## Testbench

benches/phases.sp loads every phase line with 0.5 pF and the DAC selects and resets with 0.25 pF, as lumped capacitors standing for the switch gates. Clock, q and rst_n come through 50 Ohm and 1 kOhm with 1 ns edges. rst_n is released after 2.3 cycles, asserted again at 7.7 cycles (during p2) and released at 8.6 cycles. The figures are taken in cycles 5 and 6. Times are taken at mid-rail.

| Figure | Definition |
|---|---|
| dead_p1_p2_ns | first of p2 rising and p2b falling, less the last of p1d falling and p1db rising |
| dead_p2_p1_ns | as above for p2d, p2db and the active DAC select against p1, worst of a cycle with q = 0 and one with q = 1 |
| lag_p1_ns, lag_p2_ns | first of p1d falling and p1db rising, less the last of p1 falling and p1b rising |
| edge_ns | slowest 10% to 90% edge of the eight phase lines and four DAC selects |
| skew_ns | largest mid-rail skew between a line and its complement |
| first_p2 | 1 if p2 rises before p1 after both releases |
| hold_ok, dout_ok | 1 if reset holds p1 and clears p2, rp and dout, and dout follows q |
| idd_ua | average supply current over two cycles |

The deck runs with a maximum time step of 0.2 ns. With 1 ns the flip-flops at ff_hot missed their first edges after reset (see logic-failures). A run takes 4.5 to 5.5 minutes on a shared machine.

## Results

From `signoff sim signoff/dsm.toml phases --corner CORNER` on the schematic netlist built by `make logic`. Every corner gave first_p2 = 1, hold_ok = 1 and dout_ok = 1.

| Corner | dead p1 to p2 (ns) | dead p2 to p1 (ns) | lag p1 (ns) | lag p2 (ns) | edge (ns) | skew (ns) | rst after rst_n (ns) | idd (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | 3.94 | 3.69 | 2.26 | 2.28 | 0.45 | 0.12 | 0.66 | 20.7 |
| ss_hot | 4.03 | 3.77 | 2.23 | 2.33 | 0.58 | 0.20 | 0.84 | 43.0 |
| ff_cold | 2.86 | 2.56 | 1.62 | 1.60 | 0.41 | 0.10 | 0.53 | 21.9 |
| ss_cold | 3.67 | 3.44 | 1.98 | 2.07 | 0.54 | 0.16 | 0.93 | 20.6 |
| ff_hot | 3.13 | 3.06 | 1.94 | 1.88 | 0.40 | 0.10 | 0.54 | 23.1 |

The same deck was also run by hand once at crossings outside the five corners, and once at ff_cold with lighter loads (0.2 pF on the phase lines, 0.1 pF on the DAC selects). Each gave first_p2 = 1, hold_ok = 1 and dout_ok = 1.

| Case | dead time (ns) | lag (ns) | edge (ns) | skew (ns) |
|---|---|---|---|---|
| sf, -40 C, 1.7 V | 5.07 | 2.88 | 0.57 | 0.23 |
| fs, -40 C, 1.7 V | 4.10 | 2.07 | 0.44 | 0.16 |
| ff, 125 C, 1.7 V | 3.52 | 2.16 | 0.44 | 0.12 |
| ff_cold, light loads | 2.61 | 1.52 | 0.29 | 0.08 |

The budgets are a dead time of at least 2 ns, a lag of at least 1 ns and edges of at most 1 ns, so ff_cold sets the margin (0.56 ns of dead time). The supply current at ss_hot is not switching current. In the ss models at 125 C a pfet_01v8_hvt of w = 0.42 um and l = 0.5 um leaks 0.93 uA with its gate at its source (0.15 pA at ff_hot), and every dlygate4sd3_1 has two of them, one of which is always off. This is about 23 uA for the 26 delay cells. We take it as a defect of that model bin, since it does not appear at ff_hot or tt.
