Design review
=============

.. list-table::
   :header-rows: 1
   :widths: 5 35 7 33 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Noise at ff, cap low, 125 C: 0.55 pF caps give 8.3e-8 to 8.9e-8 V² against 7.9e-8.
     - high
     - Larger Cs = Cf (now 1.3 pF); the sizing script holds noise at that corner.
     - noise row
   * - DR2
     - DC gain under 68 dB at ss_hot, read at full-scale residue.
     - high
     - 75 dB aimed at tt, L of 1 um or more on sources, sinks and cascodes; chord gain printed.
     - dc_gain and gain_error rows
   * - DR3
     - Phase margin at ff_cold falls to 55 to 57 degrees with a 1 to 2 kOhm flip switch.
     - high
     - Sizing carries the switch and cascode poles and aims at 65 degrees at ff_cold.
     - phase_margin row
   * - DR4
     - The settling bench never made a 1 V step.
     - medium
     - Next-stage caps preset opposite; step_v printed.
     - settle_step row
   * - DR5
     - A 1 V step slews 11 to 19 ns at ss_cold.
     - medium
     - Settling sized at ss_hot and ss_cold.
     - settle row at ss_cold
   * - DR6
     - Transients had no defined start: cmc has no DC path.
     - medium
     - CMFB caps start at their settled charge; output CM printed.
     - settle_cm, function_cm, startup_cm rows
   * - DR7
     - AC benches left the CM loop open at DC and the outputs fell into triode.
     - medium
     - The CM loop is closed at DC through 1 GOhm.
     - CM check in ota_ac, loop, noise
   * - DR8
     - CI time estimated two to three times low.
     - medium
     - Short benches, faults on short benches, run times printed.
     - ``make run-times`` in CI
   * - DR9
     - The NMOS sink falls into triode at ss_hot at the bottom of the swing.
     - high
     - Both stacks budgeted at ss_hot with resistors high.
     - chord gain, gain_error row
   * - R1
     - Charge sharing left a 0.77 V step, and a 0.8 V bar hid 3 ns of slewing.
     - high
     - Preset 1.1 V opposite, landing before p2; step held to 1.0 V.
     - settle_step row
   * - R2
     - The ±0.5 V pair cannot see a Cs/Cf error.
     - high
     - A D = 0 pair (±0.1 V) added to the gain error.
     - gain_error row, stage_benches test
   * - R3
     - The stretched amplify phase hides the real window.
     - medium
     - p2 rise to p2e fall measured at the real clock.
     - amplify_window row
   * - R4
     - Misplaced ladder taps passed the function row.
     - medium
     - Codes checked 65 mV either side of each threshold.
     - function_codes row
   * - R5
     - ``make`` failed on a figure signoff read as lacking its prefix.
     - high
     - Such figures listed in ``as_printed``; CI runs both README commands.
     - CI
   * - R6
     - Noise counted the next stage's switches; sampled term read 7 to 8% low.
     - medium
     - Next-stage devices left out; sampled term is the larger of .noise and 2kT(Cs + Cf + Cp)/Cf².
     - noise row and tests
   * - R7
     - Sizing noise used the long-channel factor and read 40% low.
     - medium
     - gamma fitted per type and length from .noise sweeps.
     - sizing tests
   * - R8
     - Block checks ran under a runner and judge of our own.
     - medium
     - A crossings configuration run by signoff.
     - ``make crossings``
   * - R9
     - The output reset existed twice; bias_startup started by .ic.
     - medium
     - One reset in the mdac; start-up from empty caps with the mdac and next stage.
     - bias_startup, startup_cm rows
   * - R10
     - Ideal load caps and an ideal summing-node tie.
     - medium
     - Every bench loads the OTA with the next stage's mdac.
     - settle_step, dc_gain rows
   * - R11
     - Settling tests could not tell first entry from last exit.
     - medium
     - Underdamped known-answer cases; path residue held to 2.5 mV.
     - settling tests, path_residue row
   * - R12
     - Bootstrapped switches replaced transmission gates with nothing holding their stress.
     - high
     - bootswitch cell and its stress bench. Missed after nine attempts.
     - bootswitch_overstress row, pending
   * - R13
     - Pending rows understated the output CM spread.
     - medium
     - The real extent listed; CM and gain spread rows on the yield samples.
     - gain_error_spread, settle_cm_mismatch rows
   * - R14
     - ``make yield200`` had never run.
     - low
     - Run at c053cd2: all 400 settle, 2 over 10 mV of CM.
     - doc/runs/yield200.txt
   * - R15
     - Docs left vkick unexplained and said per-finger netlists match merged ones beyond tt (function_cm 13.2 mV at ss_hot_rlow).
     - medium
     - vkick and its share k stated; the per-finger claim narrowed to tt, with its cause.
     - datasheet Model, README departures
