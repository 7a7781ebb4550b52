Design review of the stage plan
===============================

The plan was read against the requirements alone, once for each kind of failure (ordinary
operation, limits and mode changes, budgets) and once with no set focus, and each case was worked
by hand with the kit's model figures. A second reading of the plan added cases R1 to R4. Each row
gives the failing case, its severity, the fix taken and what covers it. Rows of the project's own
configuration are named by their row name.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Noise at ff with cap low and 125 C: 0.55 pF caps (0.48 pF there) with the top-plate
       parasitic and a noise factor of 3 give 8.3e-8 to 8.9e-8 V² against 7.9e-8 V².
     - high
     - Cs = Cf = 0.7 pF (0.62 pF at cap low); the sizing script carries nf = 3 and evaluates
       noise at that corner. The README records the departure from 0.55 pF.
     - noise row at every corner, at 125 C
   * - DR2
     - DC gain under 68 dB at ss_hot, because every gm follows the 19% rise of res_high_po,
       and the gain error is read at full-scale residue where the stack has least headroom.
     - high
     - 75 dB aimed at tt and 71 dB at ss_hot, L of 1 um or more on sources, sinks and
       cascodes, vcm at 0.75 V; ota_ac prints the chord gain over ±0.25 V per leg.
     - dc_gain and gain_error rows; chord_gain_db from ota_ac
   * - DR3
     - Phase margin at ff_cold: CL is 20% smaller, r falls to about 1.6, and a 1 to 2 kOhm
       flip-around switch costs 5 to 11 degrees more, leaving 55 to 57 degrees.
     - high
     - The sizing loop model carries the switch and cascode-node poles and picks r for 65
       degrees at ff_cold; in-loop switches keep Ron at 500 Ohm or less.
     - phase_margin row at every corner
   * - DR4
     - The settle bench never made a 1 V step: with the load at vcm the output moved at most
       0.5 V in the amplify phase.
     - medium
     - The next-stage caps are preset to the opposite full-scale state, and stage_settle
       reports the excursion as step_v.
     - step_v in stage_settle (see R1 for its bar)
   * - DR5
     - Slewing is worst at ss_cold, where the constant-gm core gives 0.4 to 0.6 of the hot
       current, so a 1 V step slews for 11 to 19 ns.
     - medium
     - Settling is budgeted and sized at both ss_hot and ss_cold.
     - settle row at ss_cold
   * - DR6
     - Whole-stage transients had no defined start: cmc has no DC path, the operating point
       fails silently, and the CM error decays only 0.8 per period.
     - medium
     - Every transient bench starts the CMFB caps at their settled charge by .ic and prints
       the output CM error, which a row holds to 10 mV.
     - rows settle_cm, function_cm and startup_cm
   * - DR7
     - AC benches left the CM loop open at DC, so a 0.5 mV error in cmc drove the outputs
       into triode.
     - medium
     - AC benches close the CM loop at DC through about 1 GOhm to cmc with a (vbcm - vcm)
       source, and the summing nodes to vcmi the same way.
     - CM check in ota_ac, loop and noise
   * - DR8
     - The CI time estimate was two to three times low.
     - medium
     - stage_settle keeps one warm-up and the measured conversions, faults aim at short
       benches, and a CPU budget per bench is kept.
     - CPU time per bench in the README, from the CI log
   * - DR9
     - Output headroom is worst at ss_hot, where each Vdsat is 1.4 to 1.8 times its cold
       value, so the NMOS sink falls into triode at the bottom of the swing.
     - high
     - Both stacks are budgeted at ss_hot with resistors high (2 Vdsat + 50 mV within
       0.5 V below and 0.62 V above), and the current-source gm enters the noise budget.
     - chord_gain_db from ota_ac and the gain_error row at ss_hot
   * - R1
     - With the load preset only to full scale, charge sharing at the start of phase 2 leaves
       the output about 0.27 V from vcm, so the amplifier moves about 0.77 V and a 0.8 V bar
       hides about 3 ns of slewing at ss_cold.
     - high
     - The next-stage caps are preset to 1.1 V differential of the opposite sign and reach
       the outputs in the non-overlap gap before phase 2, and a row holds step_v to at least
       1.0 V.
     - row settle_step at every corner
   * - R2
     - The gain error read from the ±0.5 V pair cannot see a Cs/Cf ratio error, since
       vin - D*vref is zero there; a 1% ratio error gave 0.5% gain error and passed.
     - high
     - stage_settle also converts ±0.1 V (D = 0), compares the residue difference with
       0.4 V, and reports the larger error of the two pairs.
     - gain_error row; stage_benches test of a ratio error
   * - R3
     - The stretched amplify phase hides the real window: with 8 ns of early phase and
       non-overlap at ss_cold the next stage samples 42 ns after p2 rises.
     - medium
     - stage_function measures p2 rising to p2e falling at the real clock in every
       conversion and prints the shortest as amplify_window_ns.
     - row amplify_window at every corner
   * - R4
     - Ladder taps one segment too far out put the thresholds at ±250 mV, and the function
       row still passed because it uses the stage's own decision.
     - medium
     - stage_function converts inputs 65 mV either side of each nominal threshold and counts
       the conversions whose code differs from the one expected.
     - row function_codes at every corner

Repairs after the review of the first stage
-------------------------------------------

The review of the first stage found faults in the benches and the sign-off configuration rather
than in the plan. Each repair below gives the failing case, its severity, the fix and what now
covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5
     - ``make``, the first command of the README, failed because signoff refused
       out_cm_error_mv = 0.298 as a figure that seems to lack its unit's prefix.
     - high
     - stage_function, stage_settle and bias_startup list out_cm_error_mv in ``as_printed``,
       and CI runs both commands of the README.
     - CI
   * - R6
     - The noise estimate counted the next stage's own switches in the amplify term
       (+0.98e-8 V² at tt, +1.11e-8 V² at ff_cold), and its sampled term read 7 to 8% under
       2kT(Cs + Cf + Cp)/Cf², because the kit's triode switch gives 0.87 kT/C in .noise.
     - medium
     - The amplify term leaves out every device of the next-stage instance, taken from the
       per-device summary of the phase 2 .noise run. The sampled term is the larger of the
       .noise figure and the hand formula. The bench prints the OTA-output figure beside the
       row's figure (DR11).
     - noise row, and the noise tests with a known answer for each term
   * - R7
     - The sizing script predicted 5.5e-8 and 7.0e-8 V² of noise where the bench read 9.9e-8
       and 1.45e-7, because it took the long-channel noise factor, at most 2/3. The kit's
       devices read about 2.05 (input pair), 2.11 (sinks) and 2.22 (cascodes). Its per-corner
       table also trailed the bias change.
     - medium
     - The script fits gamma = a + b q/(q + 2) for each type and length from .noise sweeps of
       the kit's devices (doc/sizing.md, Channel noise), and the table is regenerated from the
       final schematic.
     - sizing tests, among them the case that holds the model's noise within 20% of the bench
       at tt and ff_cold
   * - R8
     - The block checks ran under a runner, parser and judge of the project's own, which
       duplicated signoff.
     - medium
     - The block decks became benches of a crossings configuration with rows of their own,
       run by signoff at the five locked corners and four crossings (``make crossings``).
     - crossings run, kept with the run records
   * - R9
     - The output reset existed in both mdac and cmfb, the second only because bias_startup
       had no mdac, and that bench started the CMFB by .ic (DR13).
     - medium
     - The CMFB's reset is gone. bias_startup runs the OTA with the mdac and the next stage on
       phasegen from empty capacitors, and startup_us runs until the bias currents are within
       5% and the output common mode within 10 mV of vcm.
     - rows bias_startup and startup_cm, and the start-up tests
   * - R10
     - ota_ac and bias_startup loaded the OTA with ideal 2.2 pF capacitors, and stage_settle
       and stage_function tied the load's summing nodes to vcmi past its 356 Ω top-plate
       switch.
     - medium
     - Every bench loads the OTA with the next stage's mdac on swapped phases, its summing
       nodes reaching vcmi through its own switch. In its amplify phase an ideal switch stands
       in for its amplifier. In stage_settle the load samples from the fall of p1, so its
       preset lands before the loop closes (see R1), and ota_ac sweeps in 25 µV steps.
     - rows settle_step and dc_gain in both configurations
   * - R11
     - The settling tests used first-order steps only, so they could not tell the first
       entry into the band from the last exit (the tt waveform enters at 15.5 ns and last
       leaves at 21.2 ns after a 0.7 mV overshoot). The path residue had no limit.
     - medium
     - Underdamped known-answer cases in both directions, and a row that holds the path
       residue to 2.5 mV, half the function row.
     - settling tests, and the crossings row path_residue
   * - R12
     - The switches are bootstrapped NMOS devices, not the plan's transmission gates, because a
       transmission gate near mid-rail measured 62 kΩ at ss, 1.62 V and −40 C; the bootstrap
       was inline in the mdac, and nothing held its devices within the supply.
     - high
     - The bootstrapped switch is a leaf cell of its own (bootswitch), used 22 times by the
       mdac. bootswitch_stress prints the largest gate-source or gate-drain voltage of any of
       its devices over full-scale conversions, less the supply. The row misses after nine
       recorded attempts (doc/notes-switched-cap.md, Bootswitch overstress) and stands in the
       pending list with its figures.
     - row bootswitch_overstress at the five corners and the four crossings
   * - R13
     - Pending rows understated their misses: the output common mode under mismatch reached
       19.2 mV (10 of 40 samples over 10 mV), not 15.4 mV, and three decisions came after p2.
     - medium
     - The pending rows give the real extent. The gain error's sigma over the settle_yield
       samples is a reported figure, and the output common mode under the same samples has
       a row of its own. Both reuse the settle_yield runs.
     - rows gain_error_spread and settle_cm_mismatch, and the pending list
   * - R14
     - ``make yield200`` had never been run.
     - low
     - It runs 200 samples of the settling bench at tt and ss_hot, 1.62 V and 125 C, on the
       schematic, and keeps its report in doc/runs/yield200.txt, failures too. At commit
       c053cd2 all 400 samples settle (slowest 25.8 ns at tt and 31.1 ns at ss_hot), the gain
       error's sigma is 0.0030% and 0.0039%, and the output common mode exceeds 10 mV in 2
       samples, 14.4 mV at worst (19.3 mV and 14 samples with the one-twelfth replica).
     - doc/runs/yield200.txt
