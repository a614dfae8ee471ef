Design review
=============

The plan was read by reviewers who had no part in it, working from the
specification and the plan alone. They worked concrete cases by hand and with
short scripts; no circuit was simulated in the review itself. Each row below is
a fault they could show, what was changed, and the bench or run that now
exercises it. A row whose check does not exist yet says so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 24 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - Phase margin taken in p2 only. In p1 the first integrator has a
       feedback factor of 0.95 and less than half the load, so a loop
       placed for 65 degrees in p2 keeps 38 to 48 degrees in p1 at ff_cold,
       and the second integrator about 20. The Cs2 charge sharing also
       fires the enhancer at every p1.
     - blocks pm_int1_dm, pm_int2_dm
     - Both loop benches open the loop in the p1, p2 and reset
       configurations, differential and common mode, and report the
       lowest margin. The OTAs are budgeted at about 75 degrees in p2.
     - loop1 and loop2 at every corner. The chain bench writes v1 and v2
       for inspection of p1.
   * - DR2
     - With the OTA inputs at VCM the enhancer's PMOS pair needs 0.91 V of
       headroom at ss_cold and 1.7 V where 0.80 V is there. Its tail falls
       below Ith and the dead zone shrinks to about 40 mV.
     - weakens settling at ss_cold
     - Top plates and OTA inputs sit at VCMI, about 0.77 V, made by the
       bias block. Outputs and bottom plates stay at VCM. The settle
       bench prints both enhancer tail currents.
     - settle at ss_cold (both tails printed). The crossings at sf and fs,
       -40 C, 1.7 V were run once by hand (doc/notes/int1-design.md).
   * - DR3
     - The constant-gm bias gives the first OTA 0.58 to 0.71 of its tt
       tail current at ss_cold, so settling without the enhancer is up to
       about 210 ns there and the 150 ns row rests on the enhancer where it
       is weakest.
     - margin of settling
     - ss_cold is treated as the slewing corner. Sizing targets 120 ns
       there with the enhancer, and k and CB are chosen at ss_cold too.
     - settle at ss_cold, ``make sweep-sre``
   * - DR4
     - A 12 uA enhancer with k = 20 gives about 33% reduction by the
       paper's model and 22% to 26% with non-ideal timing. Its tails
       recharge CB slowly, so the result rests on the CB burst, which was
       not budgeted.
     - blocks settling_reduction
     - The enhancer is budgeted as a charge burst k·CB·ΔV against the
       4.9 pC of slewing, with k and CB taken from a sweep at tt and
       ss_cold.
     - reduction at tt, ``make sweep-sre``
   * - DR5
     - An open LVT reset switch across Ci1 leaks about 1 nA per side at
       125 C, which costs about 7 dB of SQNR in the ideal loop while the
       DC density does not move.
     - can block sndr at ss_hot, ff_hot
     - First answered with T-switches across Ci1 and Ci2. Since DR12 no
       switch sits across an integrating capacitor: reset ties the
       summing nodes to VCMI, and an open summing-node switch has only
       the millivolts of the virtual ground across it. Its drain junction
       leaks about 0.5 nA at 125 C, the same on both sides and
       independent of v1.
     - model and chain at every corner: the leak run of the model's
       block simulations gives each integrator's off current (zero
       differential, 0.52 nA a side at 125 C) and the model takes it;
       the switches are in the chain and the reset bench.
   * - DR6
     - The OTA output range was stated at 1.8 V. At 1.7 V an OTA built to
       that budget clips v1 at 0.75 FS, which gives 67 to 83 dB.
     - blocks sndr at ss corners
     - Output range stated at 1.7 V for both OTAs, with the PMOS stack
       within 0.45 V at ss. The model takes gain over the output range
       from a sweep at the corner.
     - model at every corner: the gain sweep of ota1 and ota2 over
       ±1 V differential sets the model's gain table and its clipping
       level, and sndr is judged on it.
   * - DR7
     - During reset the comparator never evaluates, so q and DOUT are
       unknown in a logic simulation, and in transistors the first
       decision after release sees v2 = 0 exactly.
     - blocks logic_bench, weakens model_match
     - RST_N sets q = 0 and clears DOUT, and release enters p2 first, so
       the first decision sees v2 = -b2·y.
     - logic (Icarus testbench with the model: reset test that fails
       on any unknown output, first decision after each release); chain
       and reset bench from reset at every corner, phases bench (first
       phase after release, quantizer release). The first decision's
       fault at tt was DR12.
   * - DR8
     - Integrating .noise over the band catches 0.7 uV of the OTA's white
       noise while sampling folds about 7 uV into the band, so the
       estimate reads about 12 uV against 14 to 15 uV.
     - margin of noise and sndr
     - The folded term S·(π/2)·f_u/OSR is added and every term is
       printed.
     - noise at 125 C
   * - DR9
     - The settle deck carried an enhancer-less copy in every run,
       including 80 mismatch samples, for about 40% more transistors.
     - CI time
     - The reduction is its own bench at tt, and settle holds one
       integrator.
     - the bench list of the sign-off configuration
   * - DR10
     - Settling, residual enhancer current and the first integrator's
       margins are required on the extracted layout, yet every row is
       judged in the schematic configuration. Drawn parasitics of 0.2 pF
       at the folding nodes could move settling from 120 to 170 ns at
       ss_cold unseen, and nothing asks for DRC or LVS of the core.
     - blocks settling, sre_residual, pm_int1_dm, pm_int1_cm once drawn
     - ota1, sre1 and cmfb1 are drawn. The core's configuration judges
       DRC, LVS, pm_int1_dm, pm_int1_cm and sre_residual on the extracted
       cells, and the modulator's configuration simulates the same
       extracted cells in every bench that holds them.
     - core configuration (DRC, LVS, loop1, residual at every corner and
       16 samples); settle, loop1, noise, reset and chain in the
       modulator's configuration
   * - DR11
     - No input common-mode range was given, and the OTA inputs follow it
       one for one (VCMI + VCM - VINcm). A signal centred on half of a
       1.7 V supply puts the inputs at 0.82 V, above the enhancer's limit.
     - weakens settling at ss_cold
     - The input common mode is specified as VCM +- 0.1 V. VCMI is made
       as 6/7 of VCM, so it follows the VCM pin, and the settle bench
       shifts the input common mode by incm.
     - settling_input_cm: settle at incm = -0.1 V and +0.1 V at every
       corner
   * - DR12
     - During reset the phases are held in p1, the switched-capacitor
       CMFB has no DC path, and both integrators rail (v1 and v2 at about
       0.12 V at tt). The comparator then sees a common mode of 0.2 V in
       the first p1 after release and does not decide, and the common
       mode takes about four cycles to recover.
     - blocks model_match's common start
     - Reset now pins each integrator at its operating point: the
       summing nodes to VCMI, the outputs to VCM and the CMFB node to its
       reference, by standard-Vt switches (now inside sc1 and sc2) that
       replace the T-switches across Ci. The
       summing-node switch is wide enough to keep the reset loop gain
       below 1 (peak -18 dB at ss_cold). A stale decision of the
       comparator reached q at release, so the logic gives the quantizer
       its own reset, which falls only after p1 has ended.
     - reset bench at every corner from both rails of the CMFB nodes
       (reset_cm_int1, reset_cm_int2, reset_q_held, first_decision);
       phases (quant_release); loop1 and loop2 print the reset peak loop
       gain
   * - DR13
     - settle, reduction, loop1, loop2 and noise fed the OTAs from ideal
       10 uA sources at every corner, while the bias block gives 7.4 uA
       at ss_cold and 14.4 uA at ff_hot.
     - margin of settling and margins at every corner
     - Each of these benches instantiates the bias block, which also
       makes VCMI. The gain and residual benches do the same.
     - settle, reduction, loop1, loop2, noise, gain, residual
   * - DR14
     - At ss, 1.7 V, -40 C with resistors and capacitors low,
       pm_int1_dm was 58.1 degrees with the bias block's current (hold
       phase, crossover 182 MHz).
     - misses pm_int1_dm at a crossing
     - ota1's load capacitors went from 0.5 to 0.8 pF (64.6 degrees there
       on the schematic). Every block's shortest bench ran at the five
       crossings (``make crossings``, recorded in the crossing runs). The
       case is a row of the crossings configuration, which CI runs, with
       the crossings where ota1's gain budget is missed.
     - crossings configuration (pm_int1_dm at ss cold with passives low,
       extracted ota1); ``make crossings``
   * - DR15
     - One chain run took about 28 min of CPU, so CI was near its
       30 minutes before the extracted core and the reset bench were
       added.
     - CI time
     - Steps and time were measured: device evaluation is 72% of the
       time, and the breakpoint train after each falling edge, the
       non-overlap generator's cascade and the settled half-phases set
       the steps. The train is shorter, devices are bypassed, and the
       drawn core's extraction is simulated with its parallel fingers
       merged (Magic gives 169 and 167 transistors for ota1 and sre1).
       The run at tt went from 1849 s to about 1240 s with the extracted
       core, and CI took 29.6 minutes on 8 cores. With the model's block
       simulations added, the transient's step is capped at 20 ns
       instead of 5 ns and the settle bench steps up to 0.5 ns, and CI
       took 27.9 minutes.
     - CI wall time; the whole-modulator run-time notes (CPU time,
       steps, bits and v1, v2 before and after)
   * - DR16
     - ota1's DC gain at the edge of its output range is about 61 dB at
       ss_hot against the 66 dB budget, and no row held it.
     - margin of sndr
     - A gain bench and a project row hold the lowest gain over each
       output from VCM - 0.35 V to VCM + 0.35 V at every corner. Four
       attempts to raise it are recorded in the first integrator's
       attempts; none holds the margin, so the row stays open with its
       figure. The model takes the measured curve at each corner. At
       the one tone that once judged the SNDR row it held the row; over
       the tone set the row is open at 2.47 kHz (DR18), where ota1 with
       the tt gain curve does no better at ss_hot.
     - gain at every corner (ota1_gain, open); crossings configuration;
       model (sndr) at every corner

   * - DR17
     - The rows that the specification judges extracted still rested on
       schematic parts: int1's 7.5 pF of capacitors a side, its ten
       transmission gates and its reset switches carried 10 fF wiring
       guesses, the model's summing-node parasitic was a 0.3 pF estimate,
       and the second integrator's loops ran on the schematic of ota2 and
       cmfb2.
     - weakens settling, pm_int1, pm_int2 and the model
     - sc1 and sc2 became leaf cells (capacitors, transmission gates and
       reset switches), so int1 is sc1, ota1, sre1 and cmfb1 and int2 is
       sc2, ota2 and cmfb2. All four new leaves are drawn, pass DRC and
       LVS, and every modulator bench simulates them extracted. Each has
       its own row in the drawn leaves' configuration. The model takes
       ap1 and ap2 from a run of the extracted cells at the corner
       (0.67 pF and 0.14 pF at tt, against the estimates of 0.3 pF and
       10 fF). ota2's sinks, drawn in narrow fingers, first held the
       second integrator's outputs 64 mV high in reset at ss_cold, and
       are now drawn and simulated in 0.9 um fingers.
     - core configuration: DRC and LVS of seven leaves, pm_int2_dm on
       ota2, pm_int2_cm on cmfb2, a1 and sc1_settling on sc1, a2, b2 and
       sc2_settling on sc2 (transfer bench, ideal amplifiers) at every
       corner; every dsm row; the planted layout fault
       sc1_ci_top_to_output (lvs:sc1)
   * - DR18
     - sndr was judged at one tone, bin 63 of 65536, and the model gave
       81.6 to 85.3 dB over five tones and five corners.
     - weakens sndr
     - The model bench runs five tones fixed before any result was
       read (1, 2.5, 4, 5.5 and 7 kHz, bins 31, 79, 127, 175 and 223)
       and gives sndr_db as the lowest. The tone at 2.47 kHz lies in a
       dip of the ideal loop itself (80.4 dB), and the row is missed
       there at four corners (78.9 dB at tt, the worst). Three recorded attempts
       found no mend within the architecture, so the row is open with
       its figure, and the note on the tone set names the architecture
       change (an input capacitor smaller than the DAC capacitor) that
       moves the loop away from overload.
     - model at every corner, each tone printed (sndr, open); the tone
       set's note with its attempts
   * - DR19
     - At 4.096 MHz a phase leaves about 113 ns after dead time and lag
       (sf, -40 C, 1.7 V), and the first integrator's worst mismatch
       sample settled in 111.3 ns at ss_cold with the input common mode
       at VCM - 0.1 V. The tail is the CMFB node's recovery, which
       mismatch makes differential.
     - blocks the high-resolution mode
     - Two causes were found on the worst samples. At VCM + 0.1 V the
       enhancer's NMOS pair and ota1's tail have no headroom at
       ss_cold, so the burst is one-sided and mostly common mode, and
       the common mode's recovery sets the tail. At VCM - 0.1 V the
       burst ends early and ota1 slews alone. Larger CMFB capacitors
       were worse. The bias block now gives ota1 11.9 uA and sre1
       8.75 uA (10 uA before), which costs ota1 5 dB of gain at ss_hot
       (a listed miss) and the reduction's stretch. The merged
       extraction now sizes each merged device's mismatch for all its
       fingers (mult = N), where it had given one finger's.
     - hr_settling, 16 samples at ss_cold and ss_hot, VCM +- 0.1 V, at
       4.096 MHz; the attempts in the first-integrator notes
   * - DR20
     - Tying vn to VSS in power-down turns the start-up pull-up fully
       on: with st free it fights the clamp with hundreds of
       microamps, with st clamped it still draws about 1.1 uA at tt.
     - blocks the power-down current
     - A PMOS in series with the start-up leg is off while PD is high,
       and st is clamped low. Every current line and every gate node
       of the bias block is clamped to its off rail, vcmi to VSS,
       because the summing nodes are switched to it in reset.
     - pd_current (every corner, at most 20 uA) and pd_current_tt (at
       most 1 uA), powerdown bench on the whole modulator, the clock
       running and stopped
   * - DR21
     - The VCMI divider stays connected in power-down and draws 2.0 uA
       from the VCM pin at tt.
     - misses the power-down current
     - The divider is opened at its foot by an NMOS that is off while PD
       is high, so its nodes sit at VCM. The power-down rows sum the
       mean currents of VDD, VCM, VREFP and VREFN.
     - pd_current and pd_current_tt, powerdown bench
   * - DR22
     - A wake-up count sized at 2.048 MHz gives 1.95 us at 4.096 MHz,
       under the 2.19 us bias start-up at ss_hot, and the start-up after
       power-down begins with VCMI on about 21 pF.
     - blocks the wake-up at 4.096 MHz
     - The logic keeps reset for twelve clock cycles after PD falls, and
       an LP change passes through the same reset and count. The bias
       block is back within 1.7 us of PD falling at every corner with
       21 pF on vcmi. The wake-up is measured from PD falling to the
       first decision, with PD asserted while converting.
     - wake_time, wake_decision, wake_cm_int1 and wake_cm_int2 at 2.048
       and 4.096 MHz (tt, ss_hot), wake_phases (PD asserted and released
       in p1 and p2, tt); the logic bench at three clock rates with the
       planted fault wake_count_half
   * - DR23
     - On 2 cores CI took 69.6 minutes with 137 minutes of CPU, most of
       it in the five whole-circuit runs, and the work to come adds to
       it.
     - CI time on a 2-core machine
     - CI is measured on 8 and on 2 cores (taskset) in a clean clone with
       an empty HOME, and both wall times and the CPU total are recorded
       with each change of the benches. The drawn leaves are merged by
       parallel finger in the whole-circuit runs. Open again with the
       modes: their logic doubles each whole-circuit run, and CI took
       47.4 minutes on 8 cores; the 2-core run was not made.
     - CI wall time on 8 and 2 cores with the CPU total (CI time notes);
       ci_time on the open list
   * - DR24
     - With the input and the DAC sharing Cs1, a -3 dBFS tone sits at
       0.707 of the DAC level, where the loop's own third harmonic
       (-82 dBc in the ideal loop) lands near the top of the band. The
       ideal loop gave 78.2 dB at its worst tone and the model 78.9 dB
       at 2.47 kHz at tt, and a full-scale input overloaded the loop
       (72.3 dB at -1 dBFS, 48.4 dB at 0 dBFS in the level sweep).
     - misses sndr; full scale unusable
     - The input is sampled on three of the four Cs1 units, so b1 is
       3/4 of a1 and the ones density is 0.5 + 0.375 x. The fourth unit
       has its own p1 level, which int1 ties to VCM. The model takes b1
       and a1 from the transfer run at the corner, the chain and the
       logic testbench expect the new density, and the level sweep runs
       to +1 dBFS.
     - sndr over the tone set at every corner; sndr_full_scale (0 dBFS,
       at least 74 dB, model); b1 on sc1 (drawn leaves); the level
       sweep (model sweep record)
   * - DR25
     - With the fourth unit's p1 level at VCM the settle testbench cannot
       make the 0.8 V step inside the rails (0.70 V at most at 1.7 V),
       so settling would read fast and the model's settling terms would
       be fitted to the wrong step.
     - settling row measured on another step
     - sc1 has ports for the fourth unit's p1 level. The settle and
       reduction testbenches tie them to the input, and each fails unless
       the step it made is 0.8 V within 1%.
     - settle, reduction (step_v printed); unit tests of the step check
   * - DR26
     - Most of ota1's in-band flicker came from the NMOS sinks (63%),
       and widening the pair and the sources alone left 20.5 to 21 uV
       after the input's 4/3 referral.
     - margin of noise and sndr
     - The sinks went from l = 2 um to 16 fingers of 3/3 at the same
       overdrive (the NMOS side of the stack has the headroom), the PMOS
       sources were widened, not lengthened, and the pair grew with its
       current. The noise testbench prints each term referred to the
       input through the input's three units of Cs1, and splits the
       band term by device group: pair, sources and sinks now give
       about 5.7 uV each, and the total at tt and 125 C is 18.15 uV
       extracted (first-integrator notes).
     - noise and noise_budget (at most 20 uV) at 125 C
   * - DR27
     - The 0.8 V step moves 6.4 pC with Cs1 at 2 pF instead of 4.8 pC,
       while the enhancer's burst grows only with the kick. The earlier
       core on the new step settled in 101.5 ns at ss_cold.
     - erodes settling at ss_cold; blocks the high-resolution mode
     - The tail (24 fingers, 110 uA at tt), the enhancer's currents
       and CB (0.67 pF) scale by 4/3, the pair and the load capacitors
       with them. The sources grew to 48 fingers, so the sinks carry
       1.14 times their earlier current; 52 fingers (4/3 in the sinks)
       was worse in settling, reduction, gain and noise. Settling at
       ss_cold is 77.5 ns extracted. The enhancer sweep was rerun at tt
       and ss_cold on the 0.8 V step and keeps k = 30 with CB = 0.67 pF.
       The worst mismatch sample at ss_cold then read 139 ns, with each
       merged device given one finger's mismatch; sized for all its
       fingers it was 108 ns, and the bias currents of DR19 bring it
       under 100 ns at 4.096 MHz.
     - settle at every corner with 16 samples, reduction, sre_static;
       the enhancer sweep record
   * - DR28
     - Drawn ota2 lost range at ss_hot (37.4 dB of gain within
       +-0.62 V differential, against 55.9 dB as a schematic), because
       its PMOS sources were drawn in 2 um fingers while the diode that
       sets them was a single device. With the input at 3/4 of the DAC,
       v2 reaches 0.78 V at full scale.
     - margin of sndr at full scale
     - Every ratioed device of ota2 is a whole number of its diode's
       fingers, with its nf in the schematic, and a replica cascode over
       the PMOS diode puts it at the sources' drain voltage. A gain
       testbench (an inductor-closed DC loop, 13 points over the range)
       holds the lowest gain, and fails on a failed operating point.
       The drawn ota2 gives 56.6 dB at ss_hot and 63.3 dB at tt.
     - ota2_gain (at least 50 dB over +-0.31 V per output, every corner,
       extracted ota2)
   * - DR29
     - CI took 94.4 minutes on 2 cores and 35.7 minutes on 8, over the
       30-minute aim, with the five whole-circuit runs at about 60% of
       the CPU.
     - CI time
     - The whole-circuit testbench runs on the KLU solver, which took
       30% off its tt run with the same density, power and model delta,
       and so does the phases testbench (a sixth, same figures). The
       noise testbench keeps the sparse solver. CI then took 20.9
       minutes on 8 cores and 43.4 minutes on 2 (commit 92605fa).
     - both CI wall times with the CPU total (CI time notes)
