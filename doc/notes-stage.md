# Stage notes

The stage (spice/jasra.spice) wires the leaf cells as the architecture draws them: phasegen from the bench clock, the bias generator, the sub-converter and decoder on the stage inputs, and the mdac, OTA and CMFB. The OTA's inp is xn and its inn is xp, so the half that samples vinp flips its Cf to voutp. Two benches run the whole stage, both through 500 Ohm per input leg with a second mdac on the swapped phases as the next-stage load. In our phase 2 the load's summing nodes reach vcmi through its own top-plate switch. In our phase 1 an ideal switch holds them at vcmi in place of the next stage's amplifier, which lies outside the IP.

| bench | clock | conversions | figures |
|---|---|---|---|
| stage_function | 100 ns, 50 % | warm-up, then -0.45, -0.19, -0.06, +0.06, +0.19, +0.45 V | residue_err_mv, power_mw, amplify_window_ns, code_errors, out_cm_error_mv |
| stage_settle | 50 ns sample, 90 ns amplify | warm-up, +0.5, -0.5, +0.1, -0.1 V | settle_ns, settle_ok, step_v, gain_error_pct, out_cm_error_mv |

The residue is read when p2e falls, which is when the next stage samples it. The settling time runs from p2 rising until the differential output last leaves a band of 1 V/5120 around its value 0.5 ns before p2e falls. The gain error is the larger of two pairs: the full-scale pair compares its residue difference with 1 V, and the D = 0 pair compares with 0.4 V, which is the pair that sees a Cs/Cf ratio error.

## Failures met

- **CMFB start.** cmc has no DC path, so the operating point leaves it wherever gmin puts it and the first conversions spend themselves on the common mode. Each stage bench now runs an operating point, reads vbcm, and restarts the transient with `.ic` on cmc at that value (cmc at vbcm with the outputs at vcm is the settled charge of the sense caps). The clock starts high, so the operating point is taken in phase 1 with the outputs held at vcm.
- **Guards that voided runs.** The first post scripts stopped with an error when the output common mode or a code was wrong. A run that stops gives no figure, so a planted fault that upsets the common mode was reported as a failed run rather than a failed row. The guards are now figures (out_cm_error_mv, code_errors, amplify_window_ns, step_v) held by rows of the project's own configuration.
- **A stuck bias core voided its own run.** bias_startup stopped with an error when a current never started or never settled, so the planted start-up fault (M7's gate on nb instead of st) gave no figure. The post script now reports the whole run after the ramp (10.9 us at tt for that fault, a lower bound) and says on its log which current never started, so the fault is a measured miss of the bias_startup row (`signoff sim signoff/jasra.toml bias_startup --corner tt` on a patched copy, schematic). Its output CM check became the startup_cm row for the same reason.
- **Load preset through a plain switch.** The next-stage load was preset through its selp switches alone, with the sign carried by the bench references. Its vrefn-side reference switches are plain NMOS devices meant for 0.5 V, and at ss, 1.62 V and -40 C they could not pass the 1.2 V preset, so the step was 0.96 V. The bench now keeps the load's vrefp port high and its vrefn port low and picks selp or seln by the sign of the preset, as the next stage's own decoder would (step 1.07 V at ss_cold, `signoff sim signoff/jasra.toml stage_settle --corner ss_cold --samples 0`, schematic).
- **Step under 1 V after the CMFB change.** With the preset at 0.9 V differential the step read 0.98 V at tt after the CMFB's refresh caps moved to phase 1 (`signoff sim signoff/jasra.toml stage_settle --corner tt --samples 0`, schematic), below the settle_step row. The preset is now 1.1 V differential, which gives 1.05 to 1.16 V over the corners (same command at each corner, schematic).

- **Load top plates tied to vcmi.** The next-stage mdac had its summing nodes on vcmi, which skipped its top-plate switch (356 Ohm at tt, 713 Ohm at ss_hot). The load now has summing nodes of its own. Its kick at the start of phase 2 then reaches our output through that switch over one to two nanoseconds, and the OTA answers it before it is whole. The step fell to 0.95 V at tt with the 1.1 V preset (`signoff sim signoff/jasra.toml stage_settle --corner tt --samples 2`, schematic). At 1.4 V differential, the largest preset that the load's low reference allows, the step is 1.12 V at tt, 1.16 V at ss_cold and 1.19 V at ff_cold, but 0.96 V at ss_hot and 0.69 V at ss_hot_rlow, where the faster OTA cuts the kick short (`--samples 0` at each corner, schematic). The excursion no longer shows the charge that the OTA moves, so settle_step stays pending until the guard gets another stimulus.
- **Settling slower with the real load.** With the load's top plates on their own switch, the output common mode dips to 0.72 V at the start of phase 2 at ss_hot and recovers over about 30 ns, and the last half millivolt of the residue follows it. settle_ns is now 23.9 ns at tt, 34.7 ns at ss_hot, 35.2 ns at ss_cold, 18.3 ns at ff_cold and 22.0 ns at ss_hot_rlow, against 21.2, 22.6, 31.5, 17.4 and 18.6 ns with the tied load (the Results section of the README, and the earlier deck at ss_hot and ss_hot_rlow, schematic). The settle row (45 ns) holds, and the settle_stretch row (35 ns) is missed at ss_cold.
- **Start-up without the CMFB's own start.** bias_startup had an OTA with ideal 2.2 pF loads and no mdac, so the CMFB kept an output reset of its own, and the sense caps started at their settled charge by .ic. The CMFB's reset is gone. The bench now runs the bias, OTA, CMFB and mdac with the next-stage mdac on phasegen, with the references following the supply ramp and no .ic, so every capacitor starts empty. startup_us is the later of the bias currents within 5% of their final means and the output common mode at the end of each amplify phase within 10 mV of vcm. It reads 1.4 us at tt (common mode 1.2 us) and 2.2 us at ss_cold (2.1 us) (`signoff sim signoff/jasra.toml bias_startup --corner C`, schematic). One run takes about 2 minutes.
- **Output common mode off by up to 136 mV.** The first switched-capacitor CMFB refreshed its sense caps slowly against the gate capacitance on cmc, and the operating point started them 0.15 V off at ss_cold, so stage_function read 136 mV of CM error there. The CMFB now resets cmc to vbcm in phase 1 and the vbcm replica runs at 2/13 of a branch (amplifier core notes).
- **Settling set by the common mode.** At ss_hot the differential residue was in its band after about 25 ns, but the output CM dipped 45 mV during the step and the residue followed its slow recovery, so settle_ns read 53.4. The cause was vcp, which the cascode gates kicked while the pair slewed. The vcp branch now runs at 40 uA with 5 pF to vdd, and settle_ns is 22.7 at ss_hot (amplifier core notes).

## Open

- **Output CM under mismatch.** Over the 40 mismatch samples of the yield row at 1.62 V and 125 C, out_cm_error_mv reaches 10.02 mV at tt and 12.73 mV at ss_hot, one sample over 10 mV at each corner, where the nominal runs read 1.25 and 1.77 mV. The row settle_cm_mismatch holds every sample to 10 mV and stands pending. Before the second revision's vbcm replica and vbp branch the same samples read 19.5 mV at tt (10 of 40 over) and 22.9 mV at ss_hot (8 of 40).
- **Gain error under mismatch.** In the same samples gain_error_pct averages 0.081% at tt and 0.069% at ss_hot, with a sigma of 0.0032% and 0.0043% (the reported row gain_error_spread), and no sample exceeds 0.1%.

These figures come from the whole sign-off run `signoff run signoff/jasra.toml` at commit f566290 (extracted OTA and CMFB), which runs the settle_yield, gain_error_spread and settle_cm_mismatch rows on the same 80 runs.

## Start-up CM read across the p2e edge

bias_startup judged the output common mode at the last sample with p2 high. p2e falls ahead of p2, and the next stage's top plates open on that edge and kick the outputs by about 10 mV, so the gated samples read 0.739 V at tt while the CM before the edge was 0.7485 V, and cm_us never entered its 10 mV band. The bench now gates on p2e, the moment the next stage samples, which the row's name promises.

## OTA currents unreadable in the extracted OTA

bias_startup read the tail, source and sink currents from the OTA's named devices (xota.xm3 and the like). The extracted OTA has no such devices, so the bench now reads the OTA's whole supply current through a 0 V source in its vdd pin, which settles with the slowest of its branches.

## Settling step under 1 V at the hot slow corners

settle_step holds the amplifier's own excursion in the measured steps to at least 1 V, so that the settle row sees a whole 1 V step. The stage resets its outputs in phase 1, so a residue alone moves them by at most 0.5 V. The bench therefore presets the next stage's capacitors opposite to the coming residue, and their charge kicks the outputs as phase 2 begins. While the load sampled on our p2, the kick came through its switches over one to two nanoseconds, and the faster the OTA, the more of it the OTA answered before it was whole.

The load's sampling phases are now made in the bench from our own phases. They rise when p1 falls, in the 2.6 ns gap before p2 (ss_hot_rlow), and fall with p2e and p2 as before. The preset then lands on the open outputs, which reach -0.76 V differential before the feedback cap closes the loop at ss_hot_rlow. The OTA moves the whole step, the excursion depends little on its speed, and the preset could come back down to 1.1 V differential.

| attempt | stimulus | tt (V) | ss_hot (V) | ss_cold (V) | ff_cold (V) | ss_hot_rlow (V) | run |
|---|---|---|---|---|---|---|---|
| 1 | preset 1.1 V differential, load on our p2 | 0.95 | | | | | stage_settle, schematic, before the real next-stage load (bench comment) |
| 2 | preset 1.4 V differential, the largest the load's reference switches allow, load on our p2 | 1.04 | 0.947 | 1.07 | 1.08 | 0.750 | `signoff run signoff/jasra.toml` at commit f566290, extracted |
| 3 | preset 1.4 V differential, load sampling from the fall of p1 | 1.36 | 1.34 | 1.40 | 1.36 | 1.26 | `signoff sim signoff/jasra.toml stage_settle --corner C --samples 0` on commit cf3e534 with the new bench, extracted |
| 4 | preset 1.1 V differential, load sampling from the fall of p1 | 1.19 | 1.18 | 1.21 | 1.18 | 1.12 | the same command, extracted (1.23, 1.21, 1.25, 1.23 and 1.16 V on the schematic with `--schematic`) |

The bench keeps attempt 4, and the row is met at every corner. The settling figures at the hot slow corners were optimistic before. With the whole step, settle_ns reads 26.2, 29.7, 33.8, 23.3 and 19.0 ns at tt, ss_hot, ss_cold, ff_cold and ss_hot_rlow (extracted), against 24.6, 30.3, 36.8, 24.6 and 15.7 ns with attempt 2. On the schematic it reads 22.1, 23.0, 32.8, 19.9 and 17.2 ns. ss_cold now meets the 35 ns stretch row because the OTA no longer fights a kick that arrives after the loop has closed.
