# Amplifier core failure notes

The amplifier core is a folded cascode with an NMOS input pair (M1 to M11), a switched-capacitor CMFB that drives the NMOS sinks through cmc, and a constant-gm bias on res_high_po with wide-swing cascode biases and a replica for vbcm. These notes record each failure met while bringing it up, with its cause and the fix or its status.

## Start-up PMOS rejected at the slow corner

The start-up pull-up was first drawn as pfet_01v8 with W = 0.42 um and L = 20 um. At ss the model stops with "Pclm is not positive" for that bin, so the bench never ran. We shortened it to L = 10 um, which gives about 1 uA at every corner and loads without a fatal error.

## Cascode gate below ground at ss_cold

The PMOS threshold at ss and -40 C is about 1.15 V, and with body effect the M6 gate-source voltage reached 1.37 V. At 1.62 V that asked for vcp near -0.05 V. M6 and M7 now have their bodies on their sources, and vcp is made by a drop on R2 plus an M6-density diode. Where vcp would go below a few tens of mV the vcp branch sink runs out of headroom, vcp clips just above vss, and M4 still keeps about 0.23 V.

## Output CM moved by junction leakage in the AC benches

With the cmc and summing-node DC paths at 1 GOhm, junction leakage at 125 C moved the output CM by 19 mV in ota_ac and pulled the summing nodes 46 mV below vcmi in loop and noise (output CM 11 mV off). The CMFB capacitors refresh this charge every cycle in the stage, so it is a bench artifact. The cmc pair is now 10 MOhm and the summing-node pair 100 MOhm. Both stay open at the loop frequencies (corners near 200 kHz and 1 kHz).

## Bias current spikes at the clock edges

In bias_startup the vbcm replica current shows spikes at every clock edge from switch charge in the CMFB, so a sample-by-sample 5% test never settled (10.95 us at tt). Currents are now judged as means over each 100 ns clock period.

## Noise read at nodes with small capacitance

Integrated to 100 GHz, the noise of v(outp, outn) in phase 2 and of v(xp, xn) in phase 1 was dominated by switch resistance against small node capacitances above 1 GHz (3.2e-7 and 6.7e-8 V^2). Neither is sampled charge. The bench now takes, in phase 2, the voltage across the next stage's sampling capacitor (top plate against bottom plate) and, in phase 1, our own top plate against its Cs bottom plate, and scales the phase 1 term by (Ctop/Cf)^2 with both capacitances measured by AC probes.

## Cascode-node pole bounding the input pair in the sizing model

With M8 and M9 at L = 2 um the NMOS cascode node pole fell from about 750 MHz to 200 MHz at ss_hot. The sizing model carried it in the differential loop, so the pair scan shrank the input pair to 10 um and settling missed 35 ns in the model. That node only moves with the common mode, because its pole bends the impedance below the output where CL already sets the output impedance. The model now keeps the folding-node and switch poles in the differential loop and reports the cascode pole apart.

## Gain read low by the output CM sense resistors in ota_ac

The 10 MOhm resistors that sensed the output average for the DC loop loaded each output, and with the new output resistance near 2 MOhm they took 1.4 dB off dc_gain_db at ss_hot (69.5 dB against 71 dB). The average is now formed by two controlled sources and filtered by a 1 MOhm and 1 uF low-pass before the (vbcm - vcm) source, so the outputs carry no resistive load and no leakage path. The loop and noise benches still use the resistor pair.

## Chord gain taken over half the residue swing

`chord_gain_db` used a 0.5 V differential span, so each leg moved only 0.125 V from vcm. At full-scale residue each leg sits 0.25 V from vcm, so the span is now 1.0 V differential. At tt with the old sizes this moved the figure from 71.1 dB to 69.8 dB.

## NMOS cascode left in triode at the bottom of the swing

R3 put the M10 drain at 0.38 V at ss_hot, 1.8 times the sink's overdrive, which left M8 with 0.12 V when an output sat at 0.5 V. R3 is now 21 um long (0.26 V at ss_hot) and R2 24 um (M4 drain 0.28 V below vdd at ss_hot), and the current sources run at 2 ID/gm of 0.22 V (PMOS) and 0.15 V (NMOS) with L = 2 um on M4, M8 and M10. The sizing model computes the chord gain from the gds at each point of the swing, and the schematic then gave chord_gain_db 70.2 dB at ss_hot.

## Tail in triode under the input pair

At ss_hot the tail M3 sat at Vds 0.19 V with Vdsat 0.21 V. The tail is now sized for 2 ID/gm of 0.14 V, and the sizing script rejects any input pair that leaves the tail less than 50 mV above that at any corner. The script's tail voltage comes from the input device's Vgs in the sweep, which has the source on the bulk, so it adds 40 mV for the body effect of M1. At ss_hot the tail now sits at 0.236 V with Vdsat 0.12 V (schematic).

## Output CM off by 12 mV at ff, 1.98 V, 125 C

The vbcm replica drew its half-tail current (M19) from vbcm itself, at about 0.7 V, while the tail M3 sits near 0.2 V. At ff and 125 C, with M3 close to triode, M19 carried 11% more than half of M3's current per unit width, the replica sink was starved by that amount, and vbcm came out 12 to 14 mV below the sink gate voltage the OTA needed. M19 now draws from rs, the replica sink's drain, which sits within 0.1 V of the tail at every corner, and M20 is sized at M8 density for the whole M17 current, so rs tracks the NMOS cascode source. Each replica device also keeps the finger width of the OTA device it copies, since the kit's models are binned by finger width.

## Bias lines slower with the larger OTA gates

The gate area on vbp, vcn and vbcm grew two to three times with the new sizes. bias_startup at ss_cold settles in 3.3 us, where the vcn and vbcm branches (6 uA each) are the last to arrive. This is within the 5 us limit but leaves less margin than before.

## Stage output CM off by 130 mV at ss_cold

With the refresh caps C3 and C4 joining the sense caps in phase 1, stage_function gave out_cm_error_mv 136 at ss_cold and 13.9 at ff_cold, and stage_settle gave 130 mV and a settling time of 60.1 ns at ss_cold (schematic, `signoff sim signoff/jasra.toml stage_function --corner ss_cold` and `signoff sim signoff/jasra.toml stage_settle --corner ss_cold --samples 0`). The waveforms showed three causes:

- The stage benches start from an operating point in which the bootstrapped output reset has no charge. At ss_cold its gate sits at 1.39 V and the switch is off, so the outputs start at 0.59 V while cmc is set to vbcm, and the sense caps carry a 0.15 V error. Each phase 1 removed only about 21% of it, because about 0.34 pF of M12 and M13 gate sits on cmc beside the 0.42 pF of C1 and C2.
- The charge is set with the outputs at vcm, and in phase 2 the gate capacitance keeps its own share, so cmc follows the outputs by about 0.55 and a vbcm error reaches the outputs nearly doubled. The replica at 1/15 put vbcm 8.8 mV off at ss_cold, because the kit's models give a device of one to three fingers up to 4% more or less current per width than the OTA devices of 13 to 36 fingers, with opposite signs at ss and ff.
- At ff_cold the switch charge left on cmc at the end of phase 1 gave most of the 14 mV. With a plain 8/16 um reset switch from cmc to vbcm, vbcm dipped by about 60 mV as the switch opened and cmc kept about 7 mV.

The CMFB now resets cmc to vbcm in phase 1 through an 8/16 um transmission gate with half-size dummies, and it has its own bootstrapped output reset to vcm, so the sense caps get their whole charge every cycle whether or not an mdac resets the outputs. The replica runs at 2/13, which gives M22 two whole fingers of M10 and cuts the static vbcm error to 2.4 mV or less, and vbcm has 1 pF of MIM decoupling. The phase 2 CM loop is unchanged (cm_pm_deg 88.0 at tt and 89.0 at ss_cold, against 87.8 and 88.8 before, `signoff sim signoff/jasra.toml loop --corner CORNER`). The slow settling at ss_cold was the same CM error and is gone.

| corner | stage_function out_cm_error_mv | stage_settle out_cm_error_mv | settle_ns | ota_ac out_cm_err_mv | bias_startup startup_us | bias_startup out_cm_error_mv |
|---|---|---|---|---|---|---|
| tt | 0.32 | 2.6 | 36.3 | -0.02 | 1.6 | 0.17 |
| ss_hot | 4.1 | 3.0 | 53.4 | -1.9 | 1.3 | 4.5 |
| ss_cold | 5.9 | 4.7 | 33.8 | -2.4 | 2.5 | 5.5 |
| ff_cold | 4.6 | 6.4 | 18.2 | 2.1 | 1.7 | 5.1 |

These are schematic figures from `signoff sim signoff/jasra.toml BENCH --corner CORNER` (stage_settle with `--samples 0`). For bias_startup the bench still named the old C3 and C4 nodes in its `.ic` line at that time, and signoff stopped on ngspice's warning, so those figures were read by `tclsh benches/post/bias_startup.tcl` on that run's folder. The bench now sets only the outputs and cmc, and `signoff sim signoff/jasra.toml bias_startup --corner ff_cold` gives startup_us 1.7 and out_cm_error_mv 5.1. Residue errors (0.24 to 0.33 mV), gain errors (0.062% to 0.092%) and dc_gain_db (70.2 to 72.7 dB) are unchanged. Start-up is 0.2 us slower at every corner from the larger replica and the vbcm capacitor.

## Output CM dip from vcp during slewing

At ss_hot stage_settle gave settle_ns 53.4 (schematic, `signoff sim signoff/jasra.toml stage_settle --corner ss_hot --samples 0`). The differential output was within 0.2 mV of its final value 20 to 25 ns after p2 rose, but the output CM dipped from 0.749 V to 0.706 V and came back with a time constant near 15 ns, and the residue followed it by about 1 mV. A copy of the deck with the OTA's inner nodes and device currents saved (plain ngspice at ss, 1.62 V, 125 C) showed the cause:

- While the pair slews, one folding node falls by 0.33 V because its input device takes nearly the whole tail, and the other folding node follows vcp. The gates of M6 and M7 couple that common fall onto vcp, which then had only the 10 uA diode M14 and R2 behind it (R2 alone about 27 kOhm). vcp fell from 0.335 V to 0.143 V and then overshot to 0.420 V at 15 to 18 ns.
- With vcp 85 mV high both folding nodes sat 65 mV above their settled 1.357 V, so M4 and M5 kept only 0.20 V across them, and vbp rose 5 mV as well. Each source lost about 18 uA (263 uA against 282 uA), the output CM fell, and the CMFB pulled it back at the speed of vcp.

The drain of M4 was not pushed toward triode by the cascode current alone, as first supposed. The folding-node rise and the source current loss both followed vcp, and an ideal 20 pF from vcp to vdd in the copy gave settle_ns 22.3 with the CMFB unchanged. The bias now runs the vcp branch at four core currents (M13 as four units, M14 at M6 density for 40 uA, R2 as four 0.35 by 24 um strips in parallel so that its drop stays that of the old single strip at every corner), and C2 (cap_mim_m3_1, 50 by 50 um, about 5 pF) goes from vcp to vdd. vcp now moves by about 13 mV during the step and is back within 12 ns, the output CM dips 20 mV and settles with the differential output, and the branch costs 30 uA more (power_mw 1.28 at tt).

| corner | settle_ns before | settle_ns | step_v | gain_error_pct | stage_settle out_cm_error_mv | residue_err_mv | stage_function out_cm_error_mv | amplify_window_ns | dc_gain_db | dm_pm_deg | cm_pm_deg | startup_us | bias_startup out_cm_error_mv |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 36.3 | 21.2 | 1.094 | 0.062 | 0.42 | 0.24 | 0.30 | 48.0 | 72.6 | 79.3 | 87.7 | 1.4 | 0.10 |
| ss_hot | 53.4 | 22.7 | 1.050 | 0.088 | 3.2 | 0.32 | 4.1 | 47.2 | 70.5 | 86.6 | 91.0 | 1.4 | 4.4 |
| ss_cold | 33.8 | 31.5 | 1.153 | 0.071 | 4.3 | 0.27 | 5.0 | 47.1 | 70.9 | 78.5 | 87.7 | 2.2 | 5.4 |
| ff_cold | 18.2 | 17.4 | 1.121 | 0.060 | 4.8 | 0.24 | 4.5 | 48.6 | 72.8 | 74.0 | 85.8 | 1.3 | 5.0 |

These are schematic figures from `signoff sim signoff/jasra.toml BENCH --corner CORNER` for stage_settle (with `--samples 0`), stage_function, ota_ac, loop and bias_startup. The settle_ns before column is that of the previous section's table. At tt, 1.62 V and 125 C (`signoff sim signoff/jasra.toml stage_settle --corner tt --at temp=125 --at vdd=1.62 --samples 0`) settle_ns fell to 22.1 and gain_error_pct is 0.104. The deck of that run on the old netlists (plain ngspice) gave 44.8 ns and 0.108%. That point is only held by the settling yield row, but its gain error is over the 0.1% of the four corners and is left open below. With ten fixed-seed mismatch samples (`--samples 10` on the same command, and on `--corner ss_hot`) every sample settles, in 16.5 to 24.2 ns at tt and 22.4 to 28.8 ns at ss_hot. In the same samples out_cm_error_mv reaches 15.4 at tt and 9.9 at ss_hot. The full 40-sample yield run was not made.

## Figures on the schematic

From the whole sign-off run `signoff run signoff/jasra.toml -j 6` (ota_ac and bias_startup benches), after the vcp change:

| corner | dc_gain_db | chord_gain_db | gbw_mhz | out_cm_err_mv (ota_ac) | startup_us | out_cm_error_mv (bias_startup) |
|---|---|---|---|---|---|---|
| tt | 72.6 | 72.2 | 108 | 0.0 | 1.4 | 0.1 |
| ss_hot | 70.5 | 69.4 | 93 | -1.9 | 1.4 | 4.4 |
| ss_cold | 70.9 | 70.6 | 85 | -2.3 | 2.2 | 5.4 |
| ff_cold | 72.8 | 72.6 | 126 | 2.1 | 1.3 | 5.0 |

The ff, 1.98 V, 125 C and ff, 1.62 V, -40 C points of the earlier table were not rerun after the sink split.

## Open problems

| case | figure | cause | status |
|---|---|---|---|
| dc_gain and chord gain at ss_hot | dc_gain_db 71.2 dB, chord_gain_db 70.2 dB (schematic, `signoff sim signoff/jasra.toml ota_ac --corner ss_hot`) | M4, M8, M10 at L = 2 um, lower 2 ID/gm targets, R2 and R3 reset | closed |
| output CM at ff, 1.98 V, 125 C | out_cm_err_mv 1.2 mV (schematic, `signoff sim signoff/jasra.toml ota_ac --corner ff_cold --at temp=125`), 2.1 mV in bias_startup at the same point | vbcm replica half tail drew from vbcm at 0.7 V | closed in ota_ac and bias_startup; loop at the same point gives out_cm_v 0.7511 V (`signoff sim signoff/jasra.toml loop --corner ff_cold --at temp=125`), noise not rerun |
| loop at ss_cold | dm_pm_deg 5.6 deg | the mdac flip switch is bootstrapped, and its boosted gate has no DC definition, so the operating point leaves it at 1.39 V and nearly off | closed, the loop and noise benches hold each boost capacitor at its clocked value; 69.2 deg extracted at commit f566290 (`signoff run signoff/jasra.toml`) |
| noise at 125 C | out_noise_v2 9.8e-8 (ss_hot, ss_cold) to 1.42e-7 (ff_cold) V^2 against 7.9e-8 (schematic estimate, `signoff run signoff/jasra.toml -j 6`) | the amplify-phase term alone is 7.0e-8 to 1.1e-7 with a noise factor near 3.8, and the sampled term adds 2.9e-8 to 3.9e-8 (loop and noise notes) | closed by the second revision (1.3 pF caps, OTA scaled by 1.86): 5.0e-8 to 7.3e-8 V^2 extracted at commit f566290 |
| vbp, vcn, vbcm settling after power-up | startup_us 3.3 at ss_cold against 5 (schematic, `signoff sim signoff/jasra.toml bias_startup --corner ss_cold`) | larger OTA gates on 6 uA bias branches | met, margin reduced |
| stage output CM at ss_cold | out_cm_error_mv 136 in stage_function and 130 in stage_settle (schematic, `signoff sim signoff/jasra.toml stage_function --corner ss_cold`) | sense caps started 0.15 V off and refreshed slowly, vbcm replica 8.8 mV off, switch charge on vbcm | closed, 5.9 and 4.7 mV |
| settling at ss_hot | settle_ns 53.4 against 45 (schematic, `signoff sim signoff/jasra.toml stage_settle --corner ss_hot --samples 0`) | vcp kicked by the M6 and M7 gates during slewing, the folding nodes and the M4 current followed it and the output CM dipped 45 mV | closed, vcp branch at 40 uA with 5 pF to vdd, 22.7 ns |
| gain error at tt, 1.62 V, 125 C | gain_error_pct 0.104 (schematic, `signoff sim signoff/jasra.toml stage_settle --corner tt --at temp=125 --at vdd=1.62 --samples 0`), 0.108 before the vcp change | not examined then | closed, 0.081% mean over the 40 mismatch samples there, none over 0.1% (extracted, commit f566290) |

# Second revision: 1.3 pF capacitors and the fifth corner

The capacitors went to 1.3 pF (cap_mim_m3_1, 25.3 um square) and the OTA currents to 1.86 times the first stage's: 260 uA in each input device (tail 520 uA), 540 uA in each PMOS source and 280 uA in each output branch at tt. The notes below follow the order in which the failures were met. Unless a note says otherwise, each figure is schematic and comes from `signoff sim signoff/jasra.toml BENCH --corner CORNER --samples 0`.

## Gain at ss_hot_rlow with the sizes only scaled

Scaling every OTA width and finger count by 1.86 kept every density, so dc_gain_db stayed at 67.5 dB at ss_hot_rlow and gain_error_pct read 0.152%. At that corner the constant-gm bias puts 1.48 times the tt current through the tail and 1.54 times through the sources. The operating point showed M4 0.08 V above its Vdsat with gm/gds of 41, and the 2 um-finger CMFB sink M12 at gm/gds of 23, so the PMOS side gave 0.80 MOhm and the NMOS side 1.14 MOhm.

One change at a time on that corner (ota_ac, dc_gain_db from 67.5 dB): M4 from 159 to 230 fingers gave +1.3 dB, M6 from 44 to 66 fingers +1.8 dB, M10 and M12 up by half +0.9 dB, M12 alone from 24 to 40 fingers +0.4 dB, M8 from 56 to 84 fingers +0.3 dB, and the input pair from 16 to 24 fingers +1.1 dB. The cascode and pair changes cost the most phase margin and the source and sink changes the most noise.

The sizing script now sizes the sources at ss_hot_rlow (2 ID/gm of 0.22 V for M4, 0.20 V for M6, 0.16 V for M8 and 0.153 V for the tail), and the tail and the fixed sink moved to L = 2 um. dc_gain_db at ss_hot_rlow is now 72.8 dB.

## Gain error at ss_hot_rlow above the OTA's chord gain

With 70.0 dB of chord gain at ss_hot_rlow (ota_ac) the stage still read gain_error_pct 0.110%, where 2.46/A predicts 0.08%. Saving the summing nodes in a copy of the stage_settle deck (plain ngspice) showed the OTA's own gain in the stage within 0.1 dB of ota_ac, so the loss is in the feedback factor. The input pair's gate is most of Cp, and the top-plate charge balance fitted a Cp near Cf. Widening the pair therefore does not help: 24 fingers gave 0.101%, 32 fingers 0.107%, 16 fingers 0.098% and 12 fingers 0.100% (with M8 100 and M12 48 fingers). The tail and fixed sink at L = 2 um gave another 0.007%. The pair has 20 fingers, and the script stops its scan there. gain_error_pct at ss_hot_rlow is now 0.090%.

## Output CM from the vbcm replica

With M12 at 36 or 48 fingers and the sense caps at 330 fF, function_cm reached 13.7 mV at ss_cold. cmc settles about 4 mV below vbcm there (ota_ac out_cm_err_mv -4.3), and the stage multiplies that by the ratio of the sense caps and the M12 and M13 gates on cmc. Two faults of the replica made most of the 4 mV. Its devices had finger widths of 7.7 to 8.4 um against the OTA's 8 um, and its copy of the input current (M19) drew from rs, 60 mV below the tail, where the tail at L = 1 um carried 2.4% less current.

The replica now takes exactly one twelfth of an output branch in whole fingers of the OTA devices, so the sizing script rounds the sources to multiples of 12 fingers and the tail to 24, and the fixed sink to a multiple of 12. The tail and its copies are at L = 2 um, and the sense caps are 660 fF (18 um square). cmc now sits 2.4 mV off at ss_cold and 2.1 mV at ss_hot_rlow, and function_cm is 7.1 mV at worst.

Under mismatch the one-twelfth replica set nearly all of the output CM spread (3.7 mV rms over the 40 samples at tt, 1.62 V and 125 C, extracted, `signoff sim signoff/jasra.toml stage_settle --corner tt` at commit cf3e534), and it now takes two twelfths of a branch. The trace and the attempts are in the stage notes.

## Noise from the switch size

The first bootswitch cell carried one 16 um switch, and out_noise_v2 at ff_cold (125 C) rose from 6.85e-8 to 8.38e-8 V^2 with the same OTA. The amplify term is read across the next stage's capacitors through its sampling switch, so a lower Ron there widens the band of the OTA's noise that reaches them. The cell now carries one 8 um switch. The sampling and top-plate switches are one cell each, and the reset, flip and reference switches two in parallel, which keeps their Ron in the loop.

## NMOS cascode noise

A noise summary of the noise deck (ngspice `.noise` with a summary point, ff_cold at 125 C) put the NMOS cascodes at 19% of the amplify term with M8 at 97 fingers of L = 2 um. Their 1550 um^2 of gate put about 9 pF on the sink drains, so above 100 MHz the cascodes pass their own noise. M8 is at 67 fingers. The same summary gave the input pair 26% (a third of it 1/f), the sinks M10 16%, the sources 14%, M12 11% and the next stage's switches 8%.

## Bias lines after the longer tail

The tail and fixed sink at L = 2 um put about 18 pF of gate on vbn, and the NMOS cascodes about 12 pF on vcn. The vbn and vcn branches now run at three core currents (M8 and M15 as 24 um mirrors, R3 as three strips), which costs 40 uA at tt. bias_startup itself cannot judge this yet: the CMFB no longer resets the outputs and the bench has no mdac, so the outputs sit near 0 V until about 4 us at ss_cold and the OTA currents with them (startup_us 5.4 and out_cm_error_mv 52). At the commit before this work the same bench gave startup_us 2.2 and out_cm_error_mv 582 at ss_cold.

## OTA started 2.5 us after the bias core

With the R9 start-up bench (the stage from empty capacitors on phasegen), bias_startup read 7 us at tt, ff_cold and ss_cold on the schematic (`make schematic-corners` at commit 9ff8be0). The core was up 1 us after the supply ramp, but the OTA's supply current crept up until 3.5 us and the vbcm replica, which hangs on vbp, followed at 3.75 us. The M4 and M5 gates on vbp are 2 x 3840 um^2, about 60 pF, and the vbp branch ran at one core current (10 uA), so the line took about 3 us to slew. The branch now runs at four core currents (M10 four units, M11 and M12 replicas at 40 uA), for 54 uW at tt. bias_startup then read 1.1 us at tt and 1.8 us at ss_cold (`signoff sim signoff/jasra.toml bias_startup --corner C --schematic`).
