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

## Mismatch

- **Output CM under mismatch.** Over the 40 mismatch samples of the yield row at 1.62 V and 125 C, out_cm_error_mv reached 10.02 mV at tt and 12.73 mV at ss_hot, one sample over 10 mV at each corner, where the nominal runs read 1.25 and 1.77 mV. Before the second revision's vbcm replica and vbp branch the same samples read 19.5 mV at tt (10 of 40 over) and 22.9 mV at ss_hot (8 of 40). The vbcm replica set most of the spread, and it now takes two twelfths of a branch (Output CM spread from the vbcm replica, below). The row settle_cm_mismatch is met at both corners, 7.58 mV at tt and 8.78 mV at ss_hot in the CI run of commit 639fdf3 (extracted).
- **Output CM in 200 samples.** `make yield200` at commit c053cd2 (schematic) puts 2 of 400 samples over 10 mV with the two-twelfths replica, 14.4 mV at worst in sample 106 at tt, against a sigma of 2.0 mV. Sample 106 was also the worst with the one-twelfth replica (19.3 mV). It lies about seven sigma out, so another device sets it, and it is not traced yet.
- **Gain error under mismatch.** In the same samples gain_error_pct averages 0.081% at tt and 0.069% at ss_hot, with a sigma of 0.0032% and 0.0043% (the reported row gain_error_spread), and no sample exceeds 0.1%.

Unless the section below says otherwise, these figures come from the whole sign-off run `signoff run signoff/jasra.toml` at commit f566290 (extracted OTA and CMFB), which runs the settle_yield, gain_error_spread and settle_cm_mismatch rows on the same 80 runs.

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

## Output CM spread from the vbcm replica

The CMFB resets cmc to vbcm in phase 1, and in phase 2 cmc follows the output CM by about 0.5, so the output CM lands about twice the difference between vbcm and the cmc that the OTA needs away from vcm. In every sample the error held the same sign and size over the four measured conversions, so it is a static offset of that difference. Sample 26 was the worst at tt and at ss_hot (10.02 and 12.73 mV, both negative).

We reran sample 26 in plain ngspice on copies of its run folder, with the kit's nfet_01v8 and pfet_01v8 copied under other names and their mismatch term multiplied by zero, and every device outside the chosen group switched to the copies. Each instance still draws in the same order, so the kept devices carry the sample's own threshold shifts, and the copy with every device kept gave the sample's figures to the last digit. The table gives the output CM error of the second conversion, which sets the figure, at tt, 1.62 V and 125 C (extracted OTA and CMFB).

| devices with mismatch | output CM error (mV) | shift (mV) |
|---|---|---|
| every device (the sample) | -10.02 | -11.18 |
| none, capacitors only | +1.16 | |
| the replica, M17 to M22 | -7.57 | -8.73 |
| M17 alone | -1.74 | -2.90 |
| M21 alone | -1.61 | -2.77 |
| M22 alone | -0.64 | -1.80 |
| M19 alone | -0.12 | -1.28 |
| M18 or M20 alone | +1.13, +1.16 | -0.03, 0.00 |
| the OTA | -0.34 | -1.50 |
| the bias without the replica | +0.44 | -0.72 |
| the CMFB, or mdac, comparators, decoder and phase generator | +1.15 | -0.01 |

The shifts add up within 0.3 mV. At ss_hot the same sample gives -1.75 mV with no transistor mismatch, a shift of -8.5 mV from the replica and -1.5 mV from the OTA. The replica's devices are a twelfth of the OTA's, and a current error in M17, M19 or M22 reaches vbcm through the gm of M21, which carries only what is left of the M17 current (10.7 of 50 uA, 135 uS). The kit's mismatch is a threshold shift of 3.36 mV um (nfet) or 5.86 mV um (pfet) over the square root of the gate area. Scaled by the sigma of each threshold, the sample's sensitivities give these contributions:

| device | copies | W/L (um) | sigma of Vth (mV) | Vth shift in sample 26 (mV) | output CM per Vth (mV/mV) | sigma of output CM (mV) |
|---|---|---|---|---|---|---|
| M17 | source M4 | 160/2 | 0.33 | +0.37 | -7.8 | 2.5 |
| M21 | CMFB sink M12 | 8/1 | 1.26 | +1.36 | -2.0 | 2.6 |
| M19 | tail M3, half | 48/2 | 0.34 | +0.25 | -5.0 | 1.7 |
| M22 | fixed sink M10 | 32/2 | 0.42 | +0.54 | -3.3 | 1.4 |

Together they give 4.2 mV rms. The 40 samples spread by 3.7 mV rms at tt and 3.6 mV at ss_hot, and the 14 of 400 samples over 10 mV in `make yield200` fit about 4.3 mV. The small M21 makes about a third of the replica's variance and the current errors of the larger devices the rest. A larger replica costs current, because the density of every device must stay that of the OTA device it copies. We kept the sense caps and the CMFB sink as they are, since larger caps load the outputs and the sink is drawn.

| attempt | change | tt worst (mV) | tt sigma (mV) | ss_hot worst (mV) | ss_hot sigma (mV) | power at tt (mW) |
|---|---|---|---|---|---|---|
| 0 | replica at one twelfth of a branch, 45 uA at tt | 10.02 (1 over) | 3.67 | 12.73 (1 over) | 3.59 | 2.31 |
| 1 | replica at two twelfths (M17 40, M18 29, M19 12, M20 22, M21 8, M22 8 fingers) | 7.53 | 2.56 | 8.80 | 2.47 | 2.38 |
| 2 | replica at three twelfths | 6.37 | 2.12 | 7.59 | 2.03 | 2.46 |

The worst figures come from `signoff sim signoff/jasra.toml stage_settle --corner C -j 3` (C tt and ss_hot, extracted OTA and CMFB), and the sigma is that of the signed output CM error of the second conversion over the 40 samples, read from the same runs' waveforms. Power comes from `signoff sim signoff/jasra.toml stage_function --corner tt -j 1` (extracted), and for attempt 0 from the whole sign-off run at commit f566290. Sample 26 stays the worst at ss_hot, and at tt sample 12 takes over at two twelfths. The spread falls as the square root of the replica current, which shows that the replica set nearly all of it.

The replica runs at two twelfths. It meets the row at both corners and costs 45 uA at tt. Three twelfths would leave 1.2 mV more margin for 0.08 mW more. Nominal figures after the change, on the settling bench of commit cf3e534 before its load phases changed (`signoff sim signoff/jasra.toml stage_settle --corner C --samples 0 -j 1`, extracted):

| corner | settle_ns | step_v | gain_error_pct | out_cm_error_mv | out_cm_error_mv before |
|---|---|---|---|---|---|
| tt | 24.58 | 1.041 | 0.048 | 1.18 | 1.25 |
| ss_hot | 30.25 | 0.947 | 0.067 | 0.85 | 1.77 |
| ss_cold | 36.84 | 1.070 | 0.057 | 4.18 | 6.13 |
| ff_cold | 24.60 | 1.082 | 0.046 | 0.69 | 0.72 |
| ss_hot_rlow | 15.75 | 0.750 | 0.093 | 7.33 | 6.90 |

The before column is the same command on the one-twelfth replica (ff_cold from the whole sign-off run at commit f566290). That replica gave 36.83 ns at ss_cold and 15.75 ns at ss_hot_rlow, so settling moves by 0.01 ns at most. The output CM improves at four corners and rises by 0.43 mV at ss_hot_rlow, which was not traced. At tt and ss_cold, bias_startup still reads 1.1 and 1.8 us, dc_gain_db in ota_ac 75.7 and 73.3 dB, and the loop bench 68.8 and 69.2 degrees differential and 84.0 and 84.8 degrees common-mode phase margin (`signoff sim signoff/jasra.toml BENCH --corner C -j 1`, extracted). Power at tt is 2.38 mW on the schematic and extracted (stage_function). Noise was not rerun, because the replica only sets the DC level of cmc.
