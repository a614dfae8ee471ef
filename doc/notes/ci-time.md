# CI time

CI runs every configuration whole: the modulator's (signoff/dsm.toml), the drawn leaves'
(signoff/core.toml) and the crossings'. It must end within 30 minutes on 8 cores and within 110
minutes on 2, because a later machine may have only 2 cores and CI's limit is 120 minutes. Each
figure below is `bash .ci/run` in a fresh clone with an empty HOME and CI=true, under
`/usr/bin/time -v`; the 2-core run is pinned with `taskset -c 0,1`, which signoff takes as its
core count.

| Commit | Drawn | Cores | Wall | CPU (user + system) |
|---|---|---|---|---|
| a81c6b5 and later | core (ota1, sre1, cmfb1) | 8 | 25.5 to 29.3 min | |
| the same | core | 2 | 69.6 min | 137 min |
| a61b5ee | both integrators | 8 | 28.7 min | 160.5 min (9489 s + 140 s) |
| a61b5ee | both integrators | 2 | 75.0 min, failed | 145.1 min (8598 s + 107 s) |
| 6572f72 | both integrators | 2 | 94.4 min | 183.6 min |
| 6572f72 | both integrators | 8 | 35.7 min | 206.6 min |
| 92605fa | both integrators, input at 3/4, core resized, KLU in the chain and phases | 8 | 20.9 min | 130.9 min (7713 s + 140 s) |
| 92605fa | the same | 2 | 43.4 min | 81.4 min (4805 s + 81 s) |

The five whole-circuit runs still set the time. On 8 cores they start about one minute in, run
side by side for about 25 minutes and are followed by the modulator's faults (82 s). The drawn
leaves' configuration runs beside them at a lower priority, and its own rows (loop1, loop2,
residual with samples, transfer, seven leaves' DRC and LVS, four faults) took 13 minutes of it.
The 23 minutes of CPU more than with the core alone drawn are in what was added with the leaves,
which was not timed item by item: the second integrator's loop bench on Magic's own extraction at
five corners (one such run took 75 s of CPU at ff_cold), the transfer bench, the seven leaves' DRC
and LVS, the faults that now rebuild the layout, the summing-node run and the model bench's five
tones at every corner, and the extracted sc1 and sc2 in every modulator bench. No row was dropped.

The 2-core run of a61b5ee ended in 75.0 minutes, but it failed: the drawn leaves' loop2 at
ff_cold had not finished after signoff's 30-minute time-out. That configuration ran at a lower
priority (nice 10) than the modulator's, and on two cores the modulator's whole-circuit runs held
both cores for most of the hour, so it got almost no CPU (on 8 cores the same run took 5.5 minutes
of wall time and, alone, 75 s of CPU). Every other row and fault of that run gave the same figures
as the 8-core run. The lower priority now applies only on eight cores or more, where the five
whole-circuit runs leave cores free, so the 8-core run is unchanged. The mend has not yet been
timed in a whole 2-core run.

The runs of 6572f72 were made for the design review of the drawn integrators and the input
scaling (DR29), not here; both ended with rc 0. The 8-core run was over its 30-minute aim, and the
five whole-circuit runs took about 60% of the CPU and the phases testbench about 10%.

Both runs of 92605fa ended with rc 0 and gave the same figure in every row of all three
configurations (240 values of the modulator's, 135 of the drawn leaves' and 4 of the crossings'
configuration). The 8-core run was made in a clone under /tmp, where there is no locked limit to
compare; the 2-core run, in a clone beside the project, compared both locks and passed. The fall
from 6572f72 comes from the KLU solver in the whole-circuit testbench, which took a tt chain from
853 s to 598 s of CPU on one core (chain-time notes), and in the phases testbench, from 102 s to
84 s. The model bench now runs ten tones and a transfer run at each corner, ota2 has a gain row at
five corners in the drawn leaves' configuration, and no row was dropped. The CPU total on 8 cores
is larger than on 2 for the same work, because the model's block simulations run beside each
chain at a lower priority and eight busy cores run slower each than two. On 2 cores the run now
leaves about 65 minutes of the 110 for the modes and the macro.

Commit b7d0f0a changes only the README, the datasheet, the notes and the plots on top of 92605fa,
and 873775c after it moves the input's share of Cs1 and the ideal density into one place in the
model's Python, with the same values. Both were run as CI runs them, each in a fresh clone beside
the project with an empty HOME (`HOME=$(mktemp -d)`), under `/usr/bin/time -v`, with both locks
compared and passed:

| Commit | Cores | Wall | CPU (user + system) | rc |
|---|---|---|---|---|
| b7d0f0a | 8 | 19.6 min | 116.3 min (6839 s + 136 s) | 0 |
| 873775c | 8 | 20.2 min | 126.0 min (7423 s + 140 s) | 0 |
| 873775c | 2 (`taskset -c 0,1`) | 53.9 min | 101.9 min (6021 s + 91 s) | 0 |

All three gave the same verdicts and the same text for every item of all three configurations'
reports (39 of the modulator's, 41 of the drawn leaves' and 4 of the crossings'). The 2-core run of
873775c took 10.5 minutes and 20.5 minutes of CPU more than the 2-core run of 92605fa for the same
figures; the modulator's spec check took 2912 s of its wall time. The runs were not timed item by
item and the cause was not found; this machine was started after the runs of 92605fa were made. The
2-core run still leaves 56 minutes of the 110 for the modes and the macro.

## With the modes

Two runs on 8 cores, as CI runs them, each in a fresh clone beside the project with an empty HOME,
under `/usr/bin/time -v`, with both locks compared and passed:

| Commit | Cores | Wall | CPU (user + system) | rc | Verdicts |
|---|---|---|---|---|---|
| 7c66016 | 8 | 36.6 min | 227.6 min (13477 s + 182 s) | 2 | dsm FAIL (pd_current 23.7 uA at ss_hot), core PASS, crossings OPEN |
| b61bbc4 | 8 | 47.4 min | 306.5 min (18146 s + 245 s) | 0 | dsm OPEN (ota1_gain), modes PASS, core PASS, crossings OPEN |

In 7c66016 the modes' rows were part of the modulator's configuration. b61bbc4 has them in a
configuration of their own, which runs beside the others at a lower priority on 8 cores, the phase
generator on clkdlybuf4s50_1, the reset bench with bypass and KLU, and the power bench one
simulation at a time on 42 cycles. Both runs are over the 30 minutes that CI aims at on 8 cores.
The 2-core run was not made; at 306 minutes of CPU it would take over 150 minutes on 2 cores, over
the 110 minutes that leave room within CI's 120.

The modulator's spec check took 2637 s in b61bbc4, and its five whole-circuit runs set it: each
took about 30 minutes of CPU (34 minutes of wall time), against 10 to 16 minutes before the modes.
A 40-cycle chain deck at tt (8 cycles of warm-up, 24 measured, the deck that signoff prepared, each
run with `ngspice -b` under `/usr/bin/time`) shows where it comes from. Run side by side on an
otherwise idle machine, the deck as committed took 182 s of CPU and the same deck with the logic of
873775c in place of the logic of the modes (pd and lp left open) 91 s, with the supply power within
0.2%. Three runs side by side, the deck as committed, the deck without the merged extraction's
mult = N, and the deck with the bias block of 873775c (at the new output widths), took 166, 185
and 187 s, so neither of those costs time. CPU times taken while CI loaded the machine read up to
1.5 times higher and are not used here. The logic of the modes doubles the whole-circuit runs. Its ten registers that
hold still once the logic is awake (the LP synchroniser, the mode and its change detector, the
wake-up counter and its flag) are not the cause: with their clock pins tied off in a copy of the
deck, which leaves its bits as they are with PD and LP low, the run took 174 s against 160 s for
the deck as committed, side by side. Nor is the self-holding o31a on the generator's hold
(173 s with hold wired straight to the NOR gates, against 162 s). The run with the logic of the
modes takes only 7.5% more time points than with the earlier logic (10475 against 9739), so the
time goes into each point, where the logic now has half as many transistors again as before and
most of the modulator's devices. Without device bypass the two decks took 279 s and 168 s, so the
logic of the modes costs 1.66 times the time even where every device is evaluated at every point,
and it also gains less from the bypass (35% against 46%). Which of its cells keep the Newton
iterations or the bypass busy was not found. That and the extra parallel load of the modes' rows, under which every run's CPU
time grows, are what CI's time must come back from.

A 2-core run of 98ebab3 (`taskset -c 0,1`, fresh clone beside the project, empty HOME, under
`/usr/bin/time -v`) was started and stopped by hand after 38 minutes, because it could not end
within the session. By then the drawn leaves' configuration had passed (SIGNOFF PASS) and the
crossings had ended OPEN as in the 8-core run, and the modulator had started two of its five
whole-circuit runs (tt and ss_hot, 12 and 11 minutes of CPU each, neither finished), while the
modes' configuration was in its power bench. It gives no wall time; at the CPU total of the 8-core
run it would need more than 150 minutes.
