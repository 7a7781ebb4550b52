# Jasra datasheet

Jasra is the first stage of a 10-bit, 10 MS/s pipelined converter in SKY130: a fully differential 1.5-bit MDAC with a bottom-plate flip-around network (Cs = Cf = 1.3 pF), two comparators at plus and minus a quarter of full scale, a folded-cascode OTA with a switched-capacitor CMFB, a constant-gm bias and a non-overlapping phase generator. It samples on the clock's high half and amplifies the residue 2 vin - D vref on its low half. The OTA and the CMFB are drawn in Magic, and every other block is an xschem schematic.

```
            500 R  +----------------- mdac ------------------+        +------ load ------+
 vinp/vinn -/\/\---+ vin -> Cs,Cf        | top plates -> vcmi |  out   | next-stage Cs,Cf |
                   |   Cs -> vrefp/vcm/vrefn in phase 2 (sel) +--------+ clocked phase 2  |
                   +--------------------+---------------------+        +------------------+
                                        | xp/xn                 ^ voutp/voutn
                                   +----v-----+   cmc   +-------+--+
                     bias ---------+   ota    +<--------+   cmfb   |
                  (vbn vbp vcn vcp)+----------+         +----------+
 vinp/vinn --> subadc (ladder, 2 comparators) --> decode --> sel  (dhi, dlo out)
 clk -------> phasegen --> p1 p1e p2 p2e and complements
```

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| clk | input | 10 MHz clock; high half samples (p1), low half amplifies (p2) |
| vinp, vinn | input | differential input, 1 V peak-to-peak differential full scale around vcm |
| vrefp, vrefn | input | vcm + 0.25 V and vcm - 0.25 V (vref = 0.5 V differential) |
| vcm | input | 0.75 V, output common mode and the reference midpoint |
| vcmi | input | 0.95 V, common mode of the OTA inputs |
| voutp, voutn | output | differential residue, valid as p2e falls |
| dhi, dlo | output | thermometer decision: D = +1 with both high, 0 with dlo alone, -1 with neither |
| p1, p1b, p1e, p1eb, p2, p2b, p2e, p2eb | output | the phases and their complements, for the next stage |

## Operating conditions

| condition | range |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -40 to 125 C |
| clock | 10 MHz, 50% duty |
| source impedance | 500 Ohm per input leg |
| load | the next stage's Cs and Cf (2.6 pF per side) through its switches |

The five sign-off corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C, R and C high), ss_cold (1.62 V, -40 C, R and C high), ff_cold (1.98 V, -40 C, R and C low) and ss_hot_rlow (1.62 V, 125 C, R and C low).

## Performance

The stage benches simulate the drawn OTA and CMFB from their extracted netlists, with parallel fingers merged (doc/notes-layout.md), and every other block from its xschem netlist. Extracted figures come from the whole sign-off run `signoff run signoff/jasra.toml` in the CI run of commit 5cfee84 (clean clone, empty HOME), which gave the figures of the CI run of commit 639fdf3 to the digits shown except bootswitch_overstress at ss_cold (146 mV against 150). Schematic figures come from `make schematic-corners` at commit 639fdf3 (doc/runs/schematic-corners.txt). In that record four runs timed out at 30 minutes because other records shared the machine, so bias_startup at tt, ss_hot and ss_cold and noise at ss_hot_rlow come from `signoff sim signoff/jasra.toml BENCH --corner C --schematic` at that commit. The circuits have not changed since then. The OTA, CMFB and bootswitch schematics were redrawn with wires, and their netlists hold the same devices on the same nets. The typical figure is the tt column. Noise is judged at 125 C at every corner, so ss_hot and ss_cold read the same there. Power is 2.38 mW at tt (schematic and extracted), against at most 2.7 mW.

| row | limit | view | tt (typical) | ss_hot | ss_cold | ff_cold | ss_hot_rlow | minimum | maximum |
|---|---|---|---|---|---|---|---|---|---|
| settle (ns) | at most 45 | schematic | 22.1 | 23.1 | 32.8 | 19.9 | 17.3 | 17.3 | 32.8 |
|  |  | extracted | 26.2 | 29.7 | 33.8 | 23.3 | 19.1 | 19.1 | 33.8 |
| function, residue error (mV) | at most 5 | schematic | 0.18 | 0.25 | 0.22 | 0.18 | 0.32 | 0.18 | 0.32 |
|  |  | extracted | 0.19 | 0.25 | 0.22 | 0.18 | 0.34 | 0.18 | 0.34 |
| dc_gain (dB) | at least 68 | schematic | 75.7 | 73.7 | 73.3 | 76.1 | 72.8 | 72.8 | 76.1 |
|  |  | extracted | 75.7 | 73.7 | 73.3 | 76.1 | 72.8 | 72.8 | 76.1 |
| gain_error (%) | at most 0.1 | schematic | 0.047 | 0.065 | 0.056 | 0.045 | 0.089 | 0.045 | 0.089 |
|  |  | extracted | 0.048 | 0.066 | 0.057 | 0.046 | 0.093 | 0.046 | 0.093 |
| phase_margin (deg) | at least 60 | schematic | 72.1 | 78.7 | 72.0 | 67.4 | 77.3 | 67.4 | 78.7 |
|  |  | extracted | 68.8 | 74.8 | 69.2 | 64.6 | 73.1 | 64.6 | 74.8 |
| cm_phase_margin (deg) | at least 45 | schematic | 83.4 | 86.8 | 84.0 | 81.3 | 89.0 | 81.3 | 89.0 |
|  |  | extracted | 84.0 | 86.8 | 84.8 | 82.3 | 88.5 | 82.3 | 88.5 |
| noise at 125 C (V^2, estimate) | at most 7.9e-8 | schematic | 6.09e-8 | 5.01e-8 | 5.01e-8 | 7.34e-8 | 6.26e-8 | 5.01e-8 | 7.34e-8 |
|  |  | extracted | 6.08e-8 | 5.03e-8 | 5.03e-8 | 7.29e-8 | 6.31e-8 | 5.03e-8 | 7.29e-8 |
| bias_startup (us) | at most 5 | schematic | 1.1 | 1.0 | 1.8 | 1.2 | 0.6 | 0.6 | 1.8 |
|  |  | extracted | 1.1 | 1.0 | 1.8 | 1.2 | 0.6 | 0.6 | 1.8 |
| settle_step (V) | at least 1.0 | schematic | 1.23 | 1.21 | 1.25 | 1.23 | 1.16 | 1.16 | 1.25 |
|  |  | extracted | 1.19 | 1.18 | 1.21 | 1.18 | 1.12 | 1.12 | 1.21 |
| settle_cm (mV) | at most 10 | schematic | 1.29 | 0.92 | 4.2 | 0.86 | 6.85 | 0.86 | 6.85 |
|  |  | extracted | 1.19 | 0.81 | 4.11 | 0.69 | 7.5 | 0.69 | 7.5 |
| function_cm (mV) | at most 10 | schematic | 1.54 | 1.18 | 4.64 | 1.09 | 5.65 | 1.09 | 5.65 |
|  |  | extracted | 1.33 | 1.01 | 4.5 | 0.89 | 6.02 | 0.89 | 6.02 |
| function_codes | 0 | schematic | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
|  |  | extracted | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| amplify_window (ns) | at least 45 | schematic | 47.3 | 46.2 | 46.0 | 48.1 | 46.5 | 46.0 | 48.1 |
|  |  | extracted | 47.3 | 46.1 | 46.0 | 48.1 | 46.5 | 46.0 | 48.1 |
| startup_cm (mV) | at most 10 | schematic | 1.41 | 1.09 | 4.19 | 0.99 | 5.52 | 0.99 | 5.52 |
|  |  | extracted | 1.24 | 0.93 | 4.04 | 0.78 | 5.86 | 0.78 | 5.86 |
| bootswitch_overstress (mV) | at most 50 | schematic | 148 | 116 | 146 | 157 | 122 | 116 | 157 |
|  |  | extracted | 151 | 115 | 146 | 156 | 124 | 115 | 156 |

bootswitch_overstress is a row of our own and the one row missed. It stays in signoff/pending after nine recorded attempts (doc/notes-switched-cap.md).

The OTA alone on the extracted core (`signoff run signoff/jasra_core.toml`, its one row) gives dc_gain from 72.8 dB (ss_hot_rlow) to 76.1 dB (ff_cold) against at least 68, and signoff passes that configuration whole (SIGNOFF PASS in the CI run of commit 5cfee84). Its chord gain over the residue swing is 70.7 dB at ss_hot_rlow and 75.4 dB at tt, and its unity-gain frequency with the next stage as load is 125 MHz at tt (ota_ac, extracted).

## Mismatch

The mismatch rows come from the CI run of commit 5cfee84 (extracted, fixed seeds, at 1.62 V and 125 C).

| row | limit | tt | ss_hot | status |
|---|---|---|---|---|
| settle_yield, 40 samples | at least 0.95 | 40 of 40 | 40 of 40 | met; the slowest sample settles in 24.6 ns at tt and 31.2 ns at ss_hot |
| gain_error_spread, sigma of 40 samples (%) | reported | 0.0033 (mean 0.081) | 0.0044 (mean 0.069) | stretch |
| settle_cm_mismatch, worst of 40 samples (mV) | at most 10 | 7.60 | 8.77 | met |
| comparator_offset, mean and 3 sigma of 30 samples at tt (mV) | within +/-125 | -29.6 to +9.7 | | met |

`make yield200` ran 200 samples of the settling bench at each of tt and ss_hot, 1.62 V and 125 C, on the schematic at commit c053cd2 (doc/runs/yield200.txt). All 400 samples settle, the slowest in 25.8 ns at tt and 31.1 ns at ss_hot. The gain error's sigma is 0.0030% and 0.0039%. The output common mode has a sigma of 2.0 and 1.9 mV and exceeds 10 mV in 2 of the 400 samples, 14.4 mV at worst (sample 106 at tt, which was also the worst at 19.3 mV with the one-twelfth replica). That sample lies about seven sigma out, so something besides the replica sets it, and it has not been traced.

![Yield histogram](plot-yield-settle.png)

## Crossings

The block rows run at the five corners and at four crossings (ss at 1.98 V and -40 C; ff at 1.62 V and 125 C with R low; ff with R and C high; tt at 1.62 V and 125 C) in `make crossings` (doc/runs/crossings.txt, schematic, commit c053cd2). Every block row holds there. bootswitch_overstress misses at every corner and crossing, worst 170.5 mV at ss, 1.98 V, -40 C, and stands pending, so the record ends in SIGNOFF OPEN.

## Model

The stage model (model/jasra_stage.sv) is a timed real-number SystemVerilog model for the chip's simulations, described in doc/notes-model.md. The `model_agreement` bench takes its parameters at each corner from the block benches on the extracted OTA and CMFB, runs it on the settling bench's stimulus and compares its settling time with the transistors'. The figures below come from `signoff sim signoff/jasra.toml model_agreement -j 3` at commit bfb6502, and the whole sign-off run in the CI run of commit 5cfee84 gave the same settle_err_pct and model_settle_ns at every corner. The model's own settling is also held to 45 ns (model_settling, a row of ours).

| figure | view | tt | ss_hot | ss_cold | ff_cold | ss_hot_rlow | minimum | maximum |
|---|---|---|---|---|---|---|---|---|
| settle_err_pct, model against transistors (at most 10) | model | 9.29 | 2.37 | 7.09 | 0.71 | 7.95 | 0.71 | 9.29 |
| model_settle_ns (at most 45) | model | 23.75 | 29.01 | 36.17 | 23.43 | 17.58 | 17.58 | 36.17 |
| transistor_settle_ns | extracted | 26.18 | 29.71 | 33.78 | 23.26 | 19.10 | 19.10 | 33.78 |
| GBW in the amplify loop (MHz) | extracted | 134.1 | 102.8 | 97.2 | 174.1 | 179.2 | 97.2 | 179.2 |
| open-loop GBW, next stage as load (MHz) | extracted | 125.4 | 113.3 | 91.4 | 149.1 | 201.3 | 91.4 | 201.3 |
| non-dominant pole (MHz) | extracted | 159.0 | 215.6 | 113.7 | 160.6 | 471.4 | 113.7 | 471.4 |
| A0 (dB) | extracted | 75.7 | 73.7 | 73.3 | 76.1 | 72.8 | 72.8 | 76.1 |
| slew current (uA) | extracted | 483 | 505 | 318 | 489 | 804 | 318 | 804 |
| gm (mS) | extracted | 4.07 | 3.48 | 3.27 | 4.72 | 4.95 | 3.27 | 4.95 |
| beta | extracted | 0.423 | 0.433 | 0.431 | 0.411 | 0.414 | 0.411 | 0.433 |
| comparator offset without mismatch (mV) | schematic | -9.78 | -6.76 | -9.88 | -12.82 | -9.81 | -12.82 | -6.76 |
| output noise at the corner's temperature (V^2) | extracted | 4.67e-8 | 5.03e-8 | 3.12e-8 | 4.47e-8 | 6.31e-8 | 3.12e-8 | 6.31e-8 |

vkick is the differential output at which the amplify phase starts, read as clk falls: the charge that the next stage's Cs and Cf bring back to our reset outputs. A chip simulation sets it to k (Cs2 vs2 + Cf2 vf2)/(Cs2 + Cf2), with vs2 = D2 vref and vf2 the next stage's residue, which is about k times our residue at the previous fall of p2e. With the load of the operating conditions k is 0.625 at tt, kick_v over the settling bench's 1.1 V preset, and 0.617 at a 0.5 V preset (extracted, `signoff sim signoff/jasra.toml model_agreement --corner tt` and `signoff sim signoff/jasra.toml stage_settle --corner tt --samples 0 --at preset=0.25` at commit 9ffb3de); model_agreement prints kick_v at every corner. With vkick at 0 the model settles early, in 16.9 ns at tt (model, that run's model bench with +kick_v=0) against the table's model_settle_ns and transistor_settle_ns, and is not held to model_settle.

The sigma of Cs/Cf is 263 ppm from the kit's MIM matching figure. The model's self-checking bench in Icarus (`make model`, run by CI) checks 42 codes and residues against 2 vin - D vref and a reset in the middle of an amplify phase, and fails on any unknown output.

![Settling at ss_cold, transistors and model](plot-settle-ss_cold.png)

The plot shows the first full-scale step at ss_cold, the slowest corner, from the same run.

## Sizing method

The OTA is sized by the charge-sheet relation and the second-order envelope (doc/sizing.md). doc/sizing-comparison.md sizes the same OTA by square law with first-order settling for the same 40 ns target and simulates both in the stage (`make squarelaw`, schematic, commit bdd1b56; model figures from `tclsh sizing/sizing.tcl` at that commit).

| design | corner | OTA current (uA, schematic) | OTA and bias power (mW, schematic) | settling, own model (ns) | settle_ns (schematic) | overshoot_pct (schematic) | dm_pm_deg (schematic) |
|---|---|---|---|---|---|---|---|
| charge sheet | ss_hot | 1060 | 2.12 | 33.6 | 23.1 | 0.0069 | 78.7 |
| charge sheet | ss_cold | 672 | 1.34 | 38.1 | 32.8 | 0.22 | 72.0 |
| square law | ss_hot | 854 | 1.75 | 36.4 | 35.6 | 0 | 84.2 |
| square law | ss_cold | 542 | 1.12 | 40.0 | 36.5 | 0.0008 | 77.7 |

On this stage the square-law design that can be built draws less current and does not ring, and it settles 12.6 ns slower at ss_hot. Its device law overstates gm in moderate inversion, where the tail's headroom puts its pair, so its unity-gain frequency lands 13% and 32% above the loop bench. A square-law pair held in strong inversion asks for 1.94 times the product's input current and leaves no tail headroom, so it was not simulated.

## Linearity and spectrum

Linearity and spectrum need tens of thousands of conversions, so they run on the stage model as the first stage of a 10-bit pipeline whose later stages are ideal, with digital correction (`make records`, doc/notes-records.md). The parameter sets come from model_agreement at tt and ss_cold, the slowest corner in the model. The figures are model figures from the records doc/runs/linearity.txt and doc/runs/spectrum.txt, run at commit 7d7e786 on parameter sets that model_agreement wrote at commit 568130f, whose model and benches are the same.

| corner | DNL (LSB) | INL (LSB) | missing codes | SNDR (dB) | SFDR (dB) | ENOB |
|---|---|---|---|---|---|---|
| tt | +0.147 / -0.155 | +0.097 / -0.153 | 0 | 60.73 | 82.52 | 9.80 |
| ss_cold | +0.131 / -0.155 | +0.155 / -0.140 | 0 | 60.90 | 80.82 | 9.82 |

| Cs/Cf mismatch at tt, 40 fixed seeds | minimum | median | maximum |
|---|---|---|---|
| SNDR (dB) | 60.57 | 60.73 | 60.77 |
| SFDR (dB) | 76.72 | 82.63 | 83.98 |
| ENOB | 9.77 | 9.80 | 9.80 |

The ramp has 65536 conversions from -0.51 to +0.51 V, and the sine is a 4096-point coherent tone of 1031 cycles at -0.5 dBFS. The SNDR is set by quantization and the stage's noise. The records leave out the next stage's kick and the input switch's distortion.

![INL and DNL at tt](plot-inl-dnl.png)

![Spectrum at tt](plot-spectrum.png)

## Plots

The curves come from the model_agreement run of the model section (`make datasheet-plots` makes them again), at tt and 27 C, on the extracted OTA and CMFB.

![OTA gain and phase at tt](plot-ota-ac-tt.png)

![Amplify-phase noise density at tt](plot-noise-tt.png)

## Layout

| cell | size (um) | area (um^2) | wiring (fF) |
|---|---|---|---|
| ota | 203.1 x 279.0 | 56673 | 6083 |
| cmfb | 44.9 x 31.6 | 1420 | 108 |

The input pair is common-centroid (ABBA over two rows) with dummies and a guard ring. Both cells are DRC clean and match their schematics in LVS (`signoff run signoff/jasra_core.toml`, SIGNOFF PASS).

![OTA layout](layout-ota.png) ![CMFB layout](layout-cmfb.png)
