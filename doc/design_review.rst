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
     - The next-stage caps are preset to 1.1 V differential of the opposite sign, and a row
       holds step_v to at least 1.0 V.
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
