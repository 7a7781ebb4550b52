# Loop and noise benches

The loop bench measures both amplify-phase loops by double injection at the OTA outputs, with the mdac, the CMFB and a next-stage mdac (phases swapped) in place. The noise bench estimates the differential output noise at 125 C from .noise in phase 2 and phase 1. Both benches hold the stage static in one phase, so every node that the clock defines in the stage needs a DC definition in the bench that leaves it open at the loop frequencies.

## Bench setup

The floating nodes get these DC paths:

| node | path | reason |
|---|---|---|
| summing nodes xp, xn | 100 MOhm to vcmi | no DC path through the caps |
| cmc | 10 MOhm from each output to an average node, then a (vbcm - vcm) source | the CMFB finds its own balance at DC |
| next-stage top plates and outputs (noise only) | 1 GOhm to vcmi and vcm | needed in phase 1 only |
| every boost capacitor of both mdacs | source across the capacitor through 100 kOhm | the boosted gate floats at DC |

Every bench resistor in the noise deck is noiseless (`noisy=0`), so only the stage and the next stage make noise.

A boosted gate sits at its switch's level plus the charge that the boost capacitor kept from the previous phase. The benches take that charge from a clocked copy in the same deck. The copy holds a second mdac pair on the real phasegen and decode cells, with the inputs through 500 Ohm, the summing nodes on vcmi, our outputs on vcm and D = 0. It runs for 200 ns from the clock's high half. The voltage across each boost capacitor is averaged over the second phase 2 (155 to 195 ns) and the second phase 1 (105 to 145 ns), when every capacitor has been recharged once. Each bench source is then set to that voltage. Because the source sits across the capacitor, the gate follows its switch at every frequency, as it does in the stage. Capacitors of open switches read about vdd, again as in the stage.

Each bench then compares the on-resistance (1/gds of the model) of its closed switches in the operating point with the same switch in the copy's transient. It fails when any pair differs by more than 10%. The switches compared are the flip, zero and next-stage input, top-plate and reset switches in phase 2, and our top-plate and input switches in phase 1.

## Noise estimate

The sampled term is the charge left on each isolated top plate when the top-plate switch opens,

q = Cs (vx - vbs) + Cf (vx - vbf) + Cp vx,

referred to the output in phase 2 as q / Cf. Cs and Cf share one geometry in the mdac netlist, so q / Cf = (2 vx - vbs - vbf) + (Cp / Cf) vx. Cf is read in phase 2 from the output for a differential current into the summing nodes (100 kHz). The top-plate capacitance is read in phase 1 from the same probe (10 MHz), and Cp is what remains after Cs + Cf. Noiseless controlled sources form the first part, vx, and their sum, and three .noise runs give the two variances and, from the sum, their correlation. The post script combines them with the measured Cp / Cf. This is done once for one side and once differentially.

The amplify-phase term is the differential voltage across the next stage's sampling capacitors (bottom plate against top plate), from .noise in phase 2. Every spectrum is integrated from 10 kHz to 100 GHz. The figure is an estimate, since ngspice has no periodic noise analysis. Note that KLU breaks .noise, and signoff runs with the default solver.

The next stage's own switches put their kT/C across its sampling capacitors too, but that noise belongs to the next stage's input budget. The phase 2 run therefore keeps ngspice's per-device summary, and the post script takes out the share of every device under the next-stage instance (xload). The sampled term is the larger of the .noise figure and 2 kT (Cs + Cf + Cp) / Cf^2, because the kit's switch in triode gives only about 0.87 kT/C in .noise. The bench also prints the noise at the OTA output (ota_out_noise_v2), integrated over the same band, beside the row's figure. It includes the OTA noise above about 250 MHz that the next stage's switch resistance keeps off its capacitors.

## Failures met

- **Phase margin of 5.6 deg at ss_cold.** The flip switch gate sat at 1.39 V in the operating point, because a boosted gate has no DC definition, and at ss, 1.62 V and -40 C that leaves the switch nearly off (unity 24.6 MHz). The boost holds described above fix this. The flip switch now reads 85 Ohm at ss_cold.
- **Next-stage switches off in both benches.** The same floating gates left the next stage's input, top-plate and reset switches nearly off (top-plate switch gds 6e-12 S). In the noise bench the next stage's top plate followed its bottom plate, so the voltage across its sampling capacitor read low. The holds cover both mdacs.
- **Boost voltage pulled down by leakage at 125 C.** The first holds used 100 MOhm. The boosted node leaks 2.5 nA (tt) to 15 nA (ff) at 125 C, which lowered the gate by 0.25 V at tt, and the switches read 55 to 160% above the copy. At 100 kOhm the drop is under 2 mV. The leakage flows into the switched node as it does in the stage, and the output CM stays within 4 mV of vcm.
- **Sampled term counted kT/Cs.** The old phase 1 term took the voltage across Cs and scaled it by (Ctop / Cf)^2. That counts kT/Cs rather than the charge frozen on the top plate and read about twice kT Ctop / Cf^2 per side (7.9e-8 to 9.8e-8 V^2 in all). The charge estimate above replaced it.
- **Next-stage switches in the amplify term.** The reading across the next stage's sampling capacitors included that stage's own input and top-plate switches, 0.98e-8 V^2 at tt and 1.11e-8 at ff_cold. They belong to the next stage's budget, and the post script now takes out every device of the next-stage instance from the per-device summary.
- **Sampled term under kT/C.** The frozen-charge figure read 7 to 9% under 2 kT (Cs + Cf + Cp) / Cf^2, because .noise gives the kit's triode switch about 0.87 kT/C. The sampled term is now the larger of the two.
- **Probes left behind by the bootswitch cell.** When the bootstrap moved into its own cell, the loop, noise and ota_ac decks still named the mdac's old boost nodes (xmdac.inp_top and the like) and switch devices (xmdac.xmfp), so ngspice stopped. Each deck now holds the boost capacitor of every bootswitch cell but the four reference switches, which stay open with D = 0, from xmdac.xssp.boost to xmdac.xssp.base and so on, and reads the switch conductance from the cell's own device (xmdac.xfpa.xms).
- **Bench resistors made noise.** A 100 MOhm resistor on a summing node puts kT/Cf of noise on the output below about 2 kHz, part of which lands above the 10 kHz start. Every bench resistor in the noise deck is now noiseless.

## Results (schematic)

The figures were made by

```
signoff sim signoff/jasra.toml loop --corner C --out build/signoff/loopnoise-loop -j 1
signoff sim signoff/jasra.toml noise --corner C --out build/signoff/loopnoise-noise -j 1
```

for C = tt, ss_hot, ss_cold and ff_cold, after `make netlists`. The noise row runs at 125 C at every corner, so ss_hot and ss_cold give the same noise figures.

| corner | dm_pm_deg | dm unity | cm_pm_deg | cm unity | output CM |
|---|---|---|---|---|---|
| tt | 79.1 | 62.7 MHz | 100.2 | 6.3 MHz | 0.7494 V |
| ss_hot | 87.0 | 51.9 MHz | 100.1 | 5.8 MHz | 0.7491 V |
| ss_cold | 78.4 | 46.0 MHz | 96.5 | 4.5 MHz | 0.7485 V |
| ff_cold | 73.5 | 78.0 MHz | 102.0 | 6.9 MHz | 0.7498 V |

The noise figures below are estimates, in V^2, differential and output-referred at 125 C.

| corner | Cf | top plate | Cp | sampled, one side | sampled | hand, 2 kT Ctop / Cf^2 | amplify phase | out_noise_v2 |
|---|---|---|---|---|---|---|---|---|
| tt | 0.700 pF | 1.595 pF | 0.195 pF | 1.93e-8 | 3.30e-8 | 3.58e-8 | 8.76e-8 | 1.21e-7 |
| ss_hot, ss_cold | 0.788 pF | 1.767 pF | 0.190 pF | 1.64e-8 | 2.86e-8 | 3.13e-8 | 7.02e-8 | 9.88e-8 |
| ff_cold | 0.617 pF | 1.433 pF | 0.200 pF | 2.30e-8 | 3.85e-8 | 4.14e-8 | 1.06e-7 | 1.45e-7 |

The noise row (7.9e-8 V^2) is missed at every corner. The phase margin rows are met.

The boost voltages from the copy and the switch resistances in phase 2 are as follows (bench against copy, all within 0.04%).

| corner | flip boost | flip | zero | next-stage input | next-stage top plate | next-stage reset |
|---|---|---|---|---|---|---|
| tt | 1.430 V | 80.5 Ohm | 70.0 Ohm | 116.7 Ohm | 355.8 Ohm | 72.8 Ohm |
| ss_hot | 1.304 V | 143.3 Ohm | 120.6 Ohm | 204.3 Ohm | 712.9 Ohm | 127.2 Ohm |
| ss_cold | 1.369 V | 84.5 Ohm | 76.8 Ohm | 123.9 Ohm | 398.0 Ohm | 77.8 Ohm |
| ff_cold | 1.537 V | 38.6 Ohm | 33.4 Ohm | 62.8 Ohm | 174.3 Ohm | 34.8 Ohm |

In phase 1 at 125 C our top-plate switch reads 468 Ohm (tt), 713 Ohm (ss) and 356 Ohm (ff), and our input switch 154, 209 and 125 Ohm, all within 0.3% of the copy. One loop run takes about 17 s and one noise run about 11 s.

## Sampled term against the hand formula

For a passive RC network at one temperature the charge frozen on a node has a variance of exactly kT times the node's total capacitance, whatever the resistances. The differential figure is 7 to 9% under 2 kT (Cs + Cf + Cp) / Cf^2 with the measured top-plate capacitance, and each side alone is 5 to 11% above kT (Cs + Cf + Cp) / Cf^2. Both gaps come from what is not passive. Part of Cp is the gate capacitance of the OTA input devices to their tail and drains, which are driven by active devices and are not quiet grounds. Their noise reaches both top plates in common mode, so it raises the per-side figure and cancels in the differential one. We take the differential figure, which is what the next stage sees. The measured Cp of 0.19 to 0.20 pF is above the 0.15 pF of the budget, and the sampled term sits 6% (tt) and 1% (ff, cap low) under the budget's 3.5e-8 and 3.9e-8 V^2.

## Amplify-phase term

The amplify-phase term is 3.5 times the budget's 2.5e-8 V^2 at tt and 3.8 times its 2.8e-8 V^2 at ff, cap low, and at those corners it exceeds the row on its own. ngspice's per-device totals at tt (8.7e-8 V^2 in all) give this split:

| source | V^2 |
|---|---|
| OTA input pair M1, M2 | 2.6e-8 |
| NMOS sinks M10, M11 | 2.6e-8 |
| PMOS sources M4, M5 | 1.2e-8 |
| NMOS cascodes M8, M9 | 1.0e-8 |
| PMOS cascodes M6, M7 | 0.2e-8 |
| next stage's own input and top-plate switches | 0.98e-8 |
| our flip and zero switches | 0.09e-8 |

The OTA as a whole is 2.9 times its input pair, close to the budget's nf = 3. The input pair itself is about three times the budget's share. Its channel noise (1.8e-8) corresponds to a noise factor near 1.5 rather than 2/3, with β = 0.44 and about 2 pF per side, and its flicker noise from 10 kHz adds 0.8e-8 (L = 0.5 um). The next stage's own switch noise reaches the reading because it is taken across the next stage's sampling capacitor, and it is that stage's kT/C rather than noise of this stage.

## Results after the noise repairs (schematic)

The figures below were made by `signoff sim signoff/jasra.toml noise --corner C --out /tmp/bench/...` for C = tt, ss_hot and ff_cold, on the schematic at 125 C, after the next stage's switches left the amplify term and the sampled term became the larger of the two estimates. They are in V^2, differential and output-referred.

| corner | sampled, .noise | sampled, hand | next-stage switches, left out | amplify phase | out_noise_v2 | at the OTA output |
|---|---|---|---|---|---|---|
| tt | 3.28e-8 | 3.56e-8 | 0.98e-8 | 7.61e-8 | 1.12e-7 | 2.23e-7 |
| ss_hot | 2.84e-8 | 3.11e-8 | 0.90e-8 | 6.04e-8 | 9.15e-8 | 2.04e-7 |
| ff_cold | 3.82e-8 | 4.12e-8 | 1.11e-8 | 9.30e-8 | 1.34e-7 | 2.59e-7 |

The hand formula is the larger sampled term at every corner, by 8 to 9%. The row is still missed at every corner, by 16% at ss_hot and 70% at ff_cold.

## Open problems

| case | figure | cause | status |
|---|---|---|---|
| noise at 125 C | 9.1e-8 to 1.34e-7 V^2 against 7.9e-8 | amplify-phase term 6.0e-8 to 9.3e-8, mostly OTA channel noise | closed by the second revision: 5.0e-8 to 7.3e-8 V^2 extracted (sampled term 1.7e-8 to 2.3e-8, amplify term 3.3e-8 to 5.0e-8) at commit f566290 |
