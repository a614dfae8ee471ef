# Mode testbenches: failures met and fixed

**Power-down current read ten times high.** The first power-down deck took the magnitude of each
pin's current at every time point and averaged the sum. The 200 pF decoupling of the references
rings with the trapezoidal integration after every clock edge, and the magnitude of a ringing
current has a mean, so the deck read 10.4 uA at tt with the clock running and 3.9 nA with it
stopped, nearly all of it from VREFP and VREFN. Each pin's current is now averaged first, over
whole cycles, and the magnitudes of the means are summed: 0.325 uA at tt with the clock running
(0.324 uA of it from VDD, the logic's first gates toggling with CLK), 1.24 uA at ff_hot.

**Phase windows scaled the wrong way.** The settle and phases decks first scaled their idle
window and their stop time by 244.14 ns over the half period instead of the other way round. At
4.096 MHz the phases run simulated 11 us in place of 2.75 us, and the settle bench took the
enhancer's idle current from 200 to 460 ns, across the step, where it read 15 to 21 uA. Both now
scale with the half period, and at 2.048 MHz every figure of both benches is as before.

**A parameter signoff could not see.** signoff refuses a row whose parameter the deck never uses
in braces on an element line, and the wake-up deck first used `off` only in a `.param` line. The
PD source now writes the expression itself.

**The wake-up bench ran three times as long as it needed.** The first deck held PD for 2 us after
eight cycles and ran 10 us past PD falling, about 4.5 minutes of CPU a run at tt; at 4.096 MHz the
decision comes 3 us after PD falls. The deck now holds PD for 1 us and ends 16 cycles after PD
falls, four cycles past the release the logic counts, so a late release leaves the measurement
without a value and fails the run.
