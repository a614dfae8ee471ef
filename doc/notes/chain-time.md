# Run time of the whole-modulator testbench

The chain testbench (benches/chain.sp) runs the whole modulator on transistors for 292 clock
periods at +0.3 FS DC: reset, 32 cycles of warm-up and 256 counted cycles. The circuit has 4286
equations, and ngspice runs it on one thread. This note records where the run spends its time,
what we changed in the deck, and what we tried and dropped.

Every figure here is from the schematic, with the blocks of commit b1757ec as the committed
deck's tt run simulated them. The scratch runs used a copy of those blocks, so that the
integrator and reset work in the working tree did not move under the comparison, and ran through
`signoff sim` from a scratch configuration under build/chaintime, with the kit's models and
corners.

## Where the time goes

A 24-cycle run at tt of the committed deck with `.options acct` (identical to the whole run over
those cycles, to 0.0 uV in v1 and v2) took 182 s of transient time for 11303 time points, of
which 1479 were rejected, and 50345 Newton iterations. That is 4.5 iterations and 16 ms a time
point, and 3.6 ms an iteration. Device evaluation (matrix load) took 72% of it, factoring 15% and
solving 7%. The time therefore follows the iterations, and the iterations follow the steps.

The accepted steps spread over a clock cycle as below (times in ns from the rising clock edge,
cycles 8 to 292 of the whole runs at tt). The falling edge starts at 244.14 ns.

| Window (ns) | What happens | Committed deck | New deck |
|---|---|---|---|
| 0 to 2 | clock rises | 15.4 | 15.4 |
| 2 to 12 | p2 falls (4.6), p2d falls (6.8), p1 rises (10.6), comparator decides (11.4), p1d rises (12.8) | 68.2 | 68.2 |
| 12 to 60 | both integrators settle in p1 | 23.1 | 23.0 |
| 60 to 244 | settled, at the 5 ns maximum step | 36.7 | 36.7 |
| 244.1 to 247.2 | clock falls, flip-flops capture, breakpoint train | 164.1 | 51.0 |
| 247.2 to 257 | p1 falls (248.6), p1d falls (250.8), p2 rises and the enhancer fires (254.3), p2d rises (256.5) | 63.3 | 62.2 |
| 257 to 300 | first integrator settles in p2 | 21.7 | 21.4 |
| 300 to 488 | settled, at the 5 ns maximum step | 38.4 | 38.2 |
| Whole cycle | | 431 | 316 |

Three things hold the step down:

- The breakpoint train after the falling edge. After every breakpoint ngspice restarts at first
  order with a tenth of the smaller of the last step and the gap to the next breakpoint, so each
  0.1 ns of the old train took four to five steps, 164 steps in 3 ns. Its first point sat 0.4 ps
  after the clock source's own corner, which forced steps of a few hundredths of a picosecond.
  Dropping the train altogether removed a third of the steps and a fifth of the iterations.
- The non-overlap generator. After each clock edge the dead-time chains (eight dlygate4sd3_1 and
  a buf_4), the lag chains (five and a buf_4) and the clkinv_4 drivers switch one after the other
  for about 12 ns. Each transition takes a few steps of 30 to 150 ps. That is about 130 accepted
  steps a cycle and most of the 60 to 80 rejected ones, at five or more iterations each, and it
  is now the largest cost. The comparator's decision and the enhancer's kick fall inside these
  windows and do not stand out (5 to 7 steps a nanosecond, as for the rest of the cascade).
- The settled halves of the phases, 75 steps a cycle at the 5 ns maximum step that the print
  step sets.

We found no stiff node without a reason. The kit cells carry only device capacitance on their
inner nodes, so their edges last tens of picoseconds.

## The flip-flops and the breakpoint train

The dfrtn_1 flip-flops switch during the falling clock edge. Times within the cycle, from short
runs at each corner:

| Corner | clk at mid-supply (ns) | CLK_N inverter inside (ns) | Q of the first stage (ns) | Q of the second stage (ns) |
|---|---|---|---|---|
| ff_hot | 244.64 | 244.78 | 244.95 | 245.05 |
| ff_cold | 244.64 | 244.83 | 244.99 | 245.09 |
| tt | 244.64 | 244.86 | 245.07 | 245.17 |
| ss_hot | 244.64 | 244.87 | 245.16 | 245.28 |
| ss_cold | 244.64 | 245.01 | 245.29 | 245.44 |

Without a train the step through the edge grows to 0.1, 0.2 and 0.4 ns and the flip-flops are
lost. In 12-cycle runs the modulator never left reset at ff_hot and left it one cycle late (4.5
periods) at ff_cold. The deck now places nine breakpoints 0.2 ns apart from 244.140625 ns to
245.740625 ns, the first and the sixth on the clock's own corners. They cover the flip-flops at
every corner with 0.3 ns to spare and keep the steps inside the window below about 0.1 ns.

## Results

Whole runs of 292 cycles. The committed deck's tt run is the one against which the figures were
compared, and its ff runs were made for this note.

| Corner | Deck | CPU time (s) | Accepted steps a cycle | Rejected time points | Newton iterations | Density error | Power (mW) | v1 leaves zero (periods) | First DOUT rises (periods) |
|---|---|---|---|---|---|---|---|---|---|
| tt | committed | 1849 | 431 | | | 0.002344 | 0.49903 | 3.527 | 5.502, 11.502, 13.502 |
| tt | new | 1605 | 316 | 22170 | 573484 | 0.002344 | 0.49901 | 3.526 | 5.502, 11.502, 13.502 |
| ff_hot | committed | 1687 | 422 | 17538 | 619601 | 0.002344 | 0.80744 | 3.522 | 4.502, 7.502, 9.502 |
| ff_hot | new | 1644 | 315 | 19829 | 530225 | 0.002344 | 0.80752 | 3.522 | 4.502, 7.502, 9.502 |
| ff_cold | committed | 2145 | 445 | 21477 | 813437 | 0.001563 | 0.53502 | 3.520 | 5.502, 12.502, 15.502 |
| ff_cold | new | 1992 | 335 | 23470 | 714120 | 0.002344 | 0.53504 | 3.520 | 5.502, 12.502, 15.502 |

The new deck takes 12% to 16% fewer iterations. The CPU times come from a shared machine with two
to six other ngspice runs beside them, and the time an iteration takes moved by up to 15% with
that load, so they compare poorly between runs made at different hours. Two 24-cycle runs at tt
made side by side took 196 s (committed deck) and 143 s (new deck) of CPU time, 27% less, for
16% fewer iterations. The committed deck's tt run had no `.options acct`.

In every run of the new deck the logic released reset at the falling edge 3.5 periods in, and
DOUT after each of the 288 falling edges from 4.5 periods on equalled q just before the edge.

At tt the 256 counted bits of the two decks are identical. Over the sampling instants at the end
of every p2 (cycles 4 to 292), v1 differs by at most 0.10 mV (0.04 mV rms) and v2 by at most
1.28 mV (0.60 mV rms). At ff_hot the bits part at the decision of cycle 56 and at ff_cold at
cycle 122, and the next section shows why.

## Accuracy of the run

With the default tolerances the second integrator drifts away from the true solution, because it
keeps what each step loses, and the old train made it drift faster. We compared both decks with
runs of the committed deck at reltol = 1e-4 (about 2.5 times its steps):

| Corner | Cycles | Error of v2, committed deck | Error of v2, new deck | Error of v1, committed / new |
|---|---|---|---|---|
| tt | 40 | 2.4 mV | 2.1 mV | 0.57 / 0.55 mV |
| ff_hot | 56 | 14.4 mV | 8.8 mV | 1.27 / 0.76 mV |
| ff_cold | 122 | 54.0 mV | 11.9 mV | 1.69 / 0.49 mV |

At ff_hot the reference has v2 = −11.1 mV at the end of p2 of cycle 56. The committed deck had
+3.3 mV there and took the other decision, while the new deck (−2.3 mV) followed the reference
through cycle 60. At ff_cold the reference has v2 = +45.4 mV at cycle 122, where the committed
deck had −8.6 mV and took the other decision. The new deck and the reference decided alike
through cycle 130, where the reference run ended. The density error at ff_cold moved from 0.0016
to 0.0023 (one bit in 256). The reference was not run over the whole 292 cycles, so it does not
give the density itself, but as far as it ran it sided with the new deck.

At +0.3 FS the loop passes close to a tie now and then. In the committed run at tt, v2 at the end
of p2 is −0.42 mV at cycle 202, 1.26 mV at cycle 270 and 2.17 mV at cycle 170. A bit decided
there follows the numerical error rather than the circuit, so a change of deck or options can
flip it and move the density by 1/256 (0.0039) with no change in the circuit. A comparison of
bit streams means something only together with the v2 margin and the reference at the bits that
differ.

## Tried and dropped

Iterations from 24-cycle runs at tt, against 50345 for the committed deck and 42296 for the new
one. The tolerance and bypass rows were run on the new train with a 20 ns maximum step.

| Change | Steps a cycle | Iterations | Why it was dropped |
|---|---|---|---|
| No breakpoint train | 283 | 39998 | never left reset at ff_hot, released a cycle late at ff_cold |
| 20 ns maximum step (`.tran 5n ... 0 20n`) | 264 | 38634 | a spurious reset at tt (below) |
| trtol = 10 | 196 | 28743 | v2 drifted 12 mV from the reference in 40 cycles |
| trtol = 14 | 133 | 19257 | the comparator decided 0 for v2 = +3.3 mV at cycle 13 |
| chgtol = 1e-13 | 110 | 23352 | the same wrong decision, and DOUT missed q at the edge 12.5 periods in |
| abstol = 1e-10 | 264 | 38443 | no gain over the same run without it |
| method = gear | 522 | 65269 | slower |
| bypass = 1 (16 cycles) | 265 | 24995, against 23985 without | bit stream changed on this circuit, taken later (below) |

**Spurious reset with a 20 ns maximum step.** The whole tt run with the new train and a 20 ns
maximum step went through reset again at cycle 62. Both release flip-flops fell to 0 in one
250 ps step at the start of the rising clock edge, with clk at 0.45 V and their clock inverters
not yet switched. The first step after that edge is 100 ps in every other cycle, and a 24-cycle
run had not shown it. The deck keeps the 5 ns maximum step that the print step sets.

**Device bypass.** With `.options bypass=1` the steps and iterations stay the same and device
evaluation takes 40% less time (31% less transient time over 16 cycles). But v1 swings 64 mV in
the first steps after the operating point, and the comparator, which evaluates equal inputs
through reset, falls the other way, so the bit stream differs from the first decision on. It
would need its own reference runs, and the quantizer's own reset described in Reset of the
integrators removes the tie.

The KLU result in the tool notes (no gain on this circuit) was not rerun.

## The drawn core, and device bypass

Once ota1, sre1 and cmfb1 were simulated from their extracted layouts, the whole run at tt grew to
2689 s of CPU time (new train, no bypass, with the reset switches and the quantizer's reset in
place). Magic gives every finger and every mirror unit a transistor of its own, so ota1 went from
22 devices to 169 and sre1 from 22 to 167, and device evaluation is most of the time. The
modulator's configuration now simulates the extraction with the parallel fingers of each device
merged into one instance with m (layout/merge.py, `make merged`): same models, sizes, junction
totals and every extracted capacitor, but 25 and 28 transistors. The core's own configuration
still judges Magic's extraction as it is. Note that merged fingers share one mismatch draw, as the
schematic's m= devices did. In 24-cycle runs at tt side by side, the merged core took 116 s, the
extraction as it is 157 s, and the schematic 115 s.

With the quantizer's own reset (Reset of the integrators) the comparator's tie in reset no longer
reaches q, so bypass was tried again. 40-cycle runs with the merged core, side by side on a loaded
machine (about six ngspice runs on eight cores):

| Corner | Options | CPU time (s) | Power (mW) | Bits at cycles 4 to 39 | v1 and v2 at the end of each p2, largest difference from the default |
|---|---|---|---|---|---|
| tt | default | 217 | 0.49897 | 23 ones of 36 | |
| tt | bypass = 1 | 163 | 0.49910 | identical | 0.19 mV, 0.72 mV |
| tt | bypass = 1, trtol = 10 | 124 | 0.49917 | identical | 0.55 mV, 3.3 mV |
| ff_cold | default | 317 | 0.53665 | 23 ones of 36 | |
| ff_cold | bypass = 1 | 196 | 0.53668 | identical | 0.76 mV, 5.9 mV |
| ff_cold | bypass = 1, trtol = 10 | 183 | 0.53693 | identical | 2.5 mV, 22.8 mV |

Every run left reset at the falling edge 3.5 periods in. Bypass takes 25% to 38% off and moves v2
by less than the default tolerances already lose against the reltol = 1e-4 reference at ff_cold
over longer runs (above), so the deck uses it. trtol = 10 gains little more at ff_cold, the
slowest corner, for four times the error, and was dropped. A run with bypass and a 20 ns maximum
step (with two more breakpoints before the rising edge) never left reset at ff_cold, so the 5 ns
maximum step stays. Bypass has not been compared with a reltol = 1e-4 reference over a whole run.

## Whole runs at tt, before and after

| Run | Deck and core | CPU time | Density error | Power (mW) |
|---|---|---|---|---|
| before (b1757ec) | 0.1 ns train, schematic core, old reset | 1849 s | 0.002344 | 0.49903 |
| current circuit, no bypass | 0.2 ns train, extracted core as Magic gives it | 2689 s | 0.001563 | 0.49897 |
| CI run of commit 8cce8d3 | 0.2 ns train, bypass, extracted core merged | about 1240 s (20.6 min wall, eight runs on eight cores) | 0.001563 | 0.49912 |

The last two simulate the same circuit. Their counted bits are identical through cycle 90, with
v1 within 0.48 mV and v2 within 8.8 mV at the end of every p2. At cycle 91 v2 passes a near-tie
(+4.7 mV without bypass, -4.2 mV with it), the decisions part there and the streams differ after
it, with 166 ones of 256 in both. In the same CI run the ff_cold run took 26.7 minutes, the
slowest corner, and the whole of CI 29.6 minutes.

## What remains

What remains is mostly the logic cascade and the analog edges at five iterations a step. No
tolerance that cuts it kept the accuracy of the run.

## Model beside the chain, and an earlier start

The chain bench became a command that also runs the model's block simulations at its corner. They
run beside the transistor run at a lower priority, so they take a core only where one is free. The
whole-circuit runs can only start once signoff has cleared the rows ahead of them, which are
mostly the 95 settle runs (nominal, 16 mismatch samples and two input common modes at five
corners). With steps of up to 0.5 ns where the waveform is smooth, a settle run takes about half
as long (three settle runs at tt in 8.4 s against 15.0 s), and settling moved by under 0.1 ns at
tt, ss_cold and ff_cold. The other sign-off configurations run at a lower priority than the
modulator's, for the same reason.

The transient's largest step was the default, the 5 ns print step, which set the steps through
the settled half of every phase. With a 20 ns cap, 60 cycles from reset at ff_cold took 321 s of
CPU against 374 s, with 15743 time points against 19555. The counted bits were the same, and at the
end of every p2 v1 was within 0.34 mV and v2 within 3.7 mV of the run with the old cap.

In the CI run of 7b8b5cc the five whole-circuit runs took 23.7 (tt) to 27.5 (ff_cold) minutes of
wall time, and CI 31.1 minutes, of which the planted faults, run after every row, took 2.5. Two
changes answer that: the 20 ns cap, and the model's block runs taking int2's loop from its p2
differential configuration alone (a model bench run at ff_cold now takes about 30 s), so that the
faults that run the model bench end sooner.

In the CI run of a81c6b5, with both changes, the whole-circuit runs took 21.4 (ss_hot) to 25.1
(ff_cold) minutes of wall time, the faults 1.6 minutes after them, and CI 27.9 minutes.

## The KLU solver

The matrix of the whole modulator is small and very sparse, and ngspice's KLU solver refactors it
faster than the default sparse solver. We ran the chain testbench at tt on one dedicated core
each, with sc1 drawn in its four-unit form and the rest of the leaves as in commit d73b3f8
(extracted and merged), once as committed and once with `.options klu`, through
`signoff sim signoff/dsm.toml chain --corner tt` under `/usr/bin/time -v` (the model's block
simulations run beside the transistor run on the same core in both).

| Solver | Wall time | CPU time | Density | Power | Model delta |
|---|---|---|---|---|---|
| sparse | 14.3 min | 853 s | 0.61328 | 0.51238 mW | 0 |
| KLU | 10.0 min | 598 s | 0.61328 | 0.51240 mW | 0 |

The first transistor decision that differs is cycle 151. Up to it, sampled at the same instant of
every cycle away from the edges, v1 agrees within 0.27 mV and v2 within 8.4 mV. The v2 difference
grows steadily from zero at about 0.085 mV a cycle, because the second integrator accumulates the
two solvers' small differences in charge until the loop corrects them, which it does only through
a decision. After the first differing decision the bit sequences part, as any run of a loop does
on a numerical difference, and the density over 256 cycles stays the same. The chain testbench
now runs with KLU. The noise testbench keeps the sparse solver, because KLU breaks `.noise`.

The phases testbench (the logic on its switch loads, 5.5 us at a 0.2 ns maximum step) took 102 s
at tt with the sparse solver through `signoff sim`, and its deck run alone with `.options klu`
took 84 s with every figure the same to four digits (dead time 3.786 ns, lags 2.383 and 2.362 ns,
edge 0.6055 ns, supply current 10.24 uA). It now runs with KLU. Device bypass moved the dead time
by 0.08 ns and the p2 lag by 0.13 ns, so we left it out there.

## The logic of the modes

The power-down and low-power logic has 96 kit cells against 64 before, and 15 registers against 4,
most of them clocked at every edge (the LP synchroniser, the mode and its change detector, the
wake-up counter). A
40-cycle chain deck at tt (`ngspice -b` on the deck that signoff prepared, 8 cycles of warm-up and
24 measured), run side by side with the same deck holding the logic of 873775c in place of the
logic of the modes (pd and lp left open), took 182 s against 91 s of CPU, with the supply power
within 0.2% (0.6685 and 0.6674 mW). The same deck with dlygate4sd3_1 in place of clkdlybuf4s50_1
in the delay chains took the same time as the deck as committed, so the cell change of the phase
generator costs nothing, and tying off the clocks of the ten registers that hold still once the
logic is awake saved nothing either (CI time notes). The reset testbench got device bypass and KLU as the chain has, which took
its runs at tt and ss_cold from about 2 minutes each to 218 s of CPU for the four (CMFB nodes from
either rail), with the common modes at release within 0.05 mV of the CI run of 7c66016, which had
neither these options nor the new delay cells (-1.097 and -19.88 mV for int1, 0.211 and 4.78 mV
for int2, rail 0, at tt and ss_cold).
