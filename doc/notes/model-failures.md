# Model: failures met and fixed

**DAC select lost at the end of p2.** The first model testbench compiled the logic against the kit's Verilog models as they are, with zero delay in every cell. At the falling edge of p2 the model read rp and rn, but in the same time step the lag chain had already taken them low, so the model saw neither select and drove q unknown from the second decision on. The model now counts the rising edges of rp and rn within each p2 and needs exactly one of them, which does not depend on the order of events in one time step. Seen in the first Icarus run at DC +0.3 FS.

**First decision after reset lost.** With zero cell delays, the quantizer's reset (rstq = p1 and not started, or rst) pulsed at the first rising CLK edge after release, because p1 rose in the same time step as the started flip-flop. The model then cleared q, and the first decision after release read 0 where the logic and the transistors give 1. In the circuit the flip-flop switches about 0.5 ns after the edge and p1 several nanoseconds later, so there is no pulse. The model testbench now annotates every kit cell with its typical Liberty delays through SDF, as the logic testbench does (model/celldelays.py), and a unit test holds the first decision at 1. Seen as a failing unit test of the model.

**Chain bench without the logic's cells.** The first run of the chain as a command bench stopped at the operating point with "unknown subckt" on the first flip-flop. signoff's netlist holds the listed cells only, and a plain deck gets the kit cells it uses added by signoff. The deck preparation (model/characterise.py) now includes the kit's standard-cell netlist whenever a deck uses a kit cell. Seen in the first chain bench run at tt.

**A gain slip that the SNDR does not see.** The first candidate for the planted model fault was ota2's NMOS cascode gate tied to its sink gate. It takes ota2's gain from 64 to 52 dB at tt, and the model's SNDR needs the second integrator's gain below about 30 dB before it falls under 80 dB. Even ota1 at 30 dB kept 82.6 dB in the ideal loop, because the integrator's leak moves the noise transfer function's zeros by far less than the band's width. A slip in the second integrator's capacitor ratio (three units in Cs2) moves the SNDR to 67.9 dB at tt, so that became the planted fault. Seen in scratch model runs with single parameters changed.
