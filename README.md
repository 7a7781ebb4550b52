# Jasra

Jasra is a fully differential 1.5-bit multiplying DAC (MDAC) in SKY130, the first stage of a 10-bit, 10 MS/s pipelined converter with a 1 V peak-to-peak differential full scale. It samples the input, resolves it to 1.5 bits with two comparators at plus and minus a quarter of full scale, and amplifies the residue 2 vin - D vref by two with a bottom-plate flip-around network around a folded-cascode OTA. It runs from one supply of 1.62 to 1.98 V over -40 to 125 C, and its residue must settle to 1/(5*2^10) of a 1 V step inside the 45 ns amplify phase.

The OTA is sized with the all-region charge-sheet relation q^2 + 2q = I_DS/I0 fitted to the kit's devices, and its settling is sized from the second-order step-response envelope with r = omega_nd/omega_u as the design variable (sizing/, doc/sizing.md).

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

## Results

The stage benches simulate the drawn OTA and CMFB from their extracted netlists and every other block from its xschem netlist. `make extracted` takes Magic's extraction (capacitance only) and merges parallel fingers into the schematic's multi-finger devices (doc/notes-layout.md). Each cell below gives the schematic figure, then the extracted one. The extracted figures come from the whole sign-off run `signoff run signoff/jasra.toml` in the CI run of commit 639fdf3 (clean clone, empty HOME). The schematic figures come from `make schematic-corners` at the same commit (doc/runs/schematic-corners.txt). In that record four runs timed out at 30 minutes because the yield and crossings records shared the machine, so bias_startup at tt, ss_hot and ss_cold and noise at ss_hot_rlow come from `signoff sim signoff/jasra.toml BENCH --corner C --schematic` at the same commit. signoff labels every figure of this configuration, which is of kind models, as schematic, in its table and in its values.csv; the netlists of each run (cells.spice) hold the extracted OTA and CMFB.

The five corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C, R and C high), ss_cold (1.62 V, -40 C, R and C high), ff_cold (1.98 V, -40 C, R and C low) and ss_hot_rlow (1.62 V, 125 C, R and C low). Noise is judged at 125 C at every corner, so ss_hot and ss_cold read the same there.

| row | limit | tt | ss_hot | ss_cold | ff_cold | ss_hot_rlow | status |
|---|---|---|---|---|---|---|---|
| settle (ns) | at most 45 | 22.1 / 26.2 | 23.1 / 29.7 | 32.8 / 33.8 | 19.9 / 23.3 | 17.3 / 19.1 | met |
| settle_stretch (ns) | at most 35 | 22.1 / 26.2 | 23.1 / 29.7 | 32.8 / 33.8 | 19.9 / 23.3 | 17.3 / 19.1 | met (stretch) |
| function, residue error (mV) | at most 5 | 0.18 / 0.19 | 0.25 / 0.25 | 0.22 / 0.22 | 0.18 / 0.18 | 0.32 / 0.34 | met; function_tt is the tt column |
| dc_gain (dB) | at least 68 | 75.7 / 75.7 | 73.7 / 73.7 | 73.3 / 73.3 | 76.1 / 76.1 | 72.8 / 72.8 | met |
| gain_error (%) | at most 0.1 | 0.047 / 0.048 | 0.065 / 0.066 | 0.056 / 0.057 | 0.045 / 0.046 | 0.089 / 0.093 | met |
| phase_margin (deg) | at least 60 | 72.1 / 68.8 | 78.7 / 74.8 | 72.0 / 69.2 | 67.4 / 64.6 | 77.3 / 73.1 | met |
| cm_phase_margin (deg) | at least 45 | 83.4 / 84.0 | 86.8 / 86.8 | 84.0 / 84.8 | 81.3 / 82.3 | 89.0 / 88.5 | met |
| noise at 125 C (V^2, estimate) | at most 7.9e-8 | 6.09e-8 / 6.08e-8 | 5.01e-8 / 5.03e-8 | 5.01e-8 / 5.03e-8 | 7.34e-8 / 7.29e-8 | 6.26e-8 / 6.31e-8 | met |
| bias_startup (us) | at most 5 | 1.1 / 1.1 | 1.0 / 1.0 | 1.8 / 1.8 | 1.2 / 1.2 | 0.6 / 0.6 | met |
| power (mW) | at most 2.7 | 2.38 / 2.38 | | | | | met |
| model_settle (%) | at most 10 | | | | | | pending, the model is not built |

The OTA alone on the extracted core (`signoff run signoff/jasra_core.toml`, its one row) gives dc_gain from 72.8 dB (ss_hot_rlow) to 76.1 dB (ff_cold) against at least 68, and signoff passes that configuration whole (SIGNOFF PASS in the CI run of commit 639fdf3). Its chord gain over the residue swing is 70.7 dB at ss_hot_rlow and 75.4 dB at tt, and its unity-gain frequency with the next stage as load is 125 MHz at tt (ota_ac, extracted).

Mismatch rows, from the same runs (extracted, fixed seeds, at 1.62 V and 125 C):

| row | limit | tt | ss_hot | status |
|---|---|---|---|---|
| settle_yield, 40 samples | at least 0.95 | 40 of 40 | 40 of 40 | met; the slowest sample settles in 24.6 ns at tt and 31.2 ns at ss_hot |
| gain_error_spread, sigma of 40 samples (%) | reported | 0.0033 (mean 0.081) | 0.0044 (mean 0.069) | stretch |
| settle_cm_mismatch, worst of 40 samples (mV) | at most 10 | 7.58 | 8.78 | met |
| comparator_offset, mean and 3 sigma of 30 samples at tt (mV) | within +/-125 | -29.6 to +9.7 | | met |

The vbcm replica's mismatch set nearly all of the output CM spread, and it now copies two twelfths of an output branch instead of one. The trace and the attempts are in the stage notes.

`make yield200` ran 200 samples of the settling bench at each of tt and ss_hot, 1.62 V and 125 C, on the schematic at commit c053cd2 (doc/runs/yield200.txt). All 400 samples settle, the slowest in 25.8 ns at tt and 31.1 ns at ss_hot. The gain error's sigma is 0.0030% and 0.0039%. The output common mode has a sigma of 2.0 and 1.9 mV and exceeds 10 mV in 2 of the 400 samples, 14.4 mV at worst (sample 106 at tt, which was also the worst at 19.3 mV with the one-twelfth replica). That sample lies about seven sigma out, so something besides the replica sets it, and it has not been traced.

The project adds rows of its own that guard the benches and the switches.

| row | limit | tt | ss_hot | ss_cold | ff_cold | ss_hot_rlow | status |
|---|---|---|---|---|---|---|---|
| settle_step, amplifier excursion (V) | at least 1.0 | 1.23 / 1.19 | 1.21 / 1.18 | 1.25 / 1.21 | 1.23 / 1.18 | 1.16 / 1.12 | met |
| settle_cm, output CM error (mV) | at most 10 | 1.29 / 1.19 | 0.92 / 0.81 | 4.20 / 4.11 | 0.86 / 0.69 | 6.85 / 7.50 | met |
| function_cm, output CM error (mV) | at most 10 | 1.54 / 1.33 | 1.18 / 1.01 | 4.64 / 4.50 | 1.09 / 0.89 | 5.65 / 6.02 | met |
| function_codes, wrong codes 65 mV from each threshold | 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | met |
| amplify_window, p2 rising to p2e falling (ns) | at least 45 | 47.3 / 47.3 | 46.2 / 46.1 | 46.0 / 46.0 | 48.1 / 48.1 | 46.5 / 46.5 | met |
| startup_cm, output CM error after power-up (mV) | at most 10 | 1.41 / 1.24 | 1.09 / 0.93 | 4.19 / 4.04 | 0.99 / 0.78 | 5.52 / 5.86 | met |
| bootswitch_overstress (mV over the supply) | at most 50 | 148 / 151 | 116 / 115 | 146 / 150 | 157 / 156 | 122 / 124 | missed, pending |

The block rows run at the five corners and at four crossings (ss at 1.98 V and -40 C; ff at 1.62 V and 125 C with R low; ff with R and C high; tt at 1.62 V and 125 C) in `make crossings` (doc/runs/crossings.txt, schematic, commit c053cd2). Every block row holds there. bootswitch_overstress misses at every corner and crossing, worst 170.5 mV at ss, 1.98 V, -40 C, and stands pending, so the record ends in SIGNOFF OPEN.

One row of the stage stays open, in signoff/pending with its figures. bootswitch_overstress is missed by 65 to 121 mV at the corners and crossings after nine attempts (doc/notes-switched-cap.md). MC of the reference switches sees the boosted plate against its low gate as the cell turns on.

The settling bench presets the next stage's capacitors to 1.1 V differential, opposite to the coming residue, and the load samples from the fall of p1, so its charge lands on the open outputs before the feedback cap closes the loop. The amplifier then moves 1.12 to 1.25 V at every corner, schematic and extracted (settle_step). While the load sampled on p2 only, the fast OTA answered its kick before it was whole, the step fell to 0.75 V at ss_hot_rlow, and the settling figures there were optimistic (doc/notes-stage.md).

## Layout

The OTA and the CMFB are drawn by one Magic script each (layout/ota.tcl, layout/cmfb.tcl), placing the kit's own devices with magic::gencell. The input pair is common-centroid (ABBA over two rows) with dummies and a guard ring, and the PMOS sources, the NMOS cascodes and the sinks are interdigitated pairs with dummies. The CMFB's sense capacitors are equal 18 um MIM units in one orientation. Both cells are DRC clean in Magic and KLayout and match their schematics in LVS (`signoff run signoff/jasra_core.toml`).

| cell | size (um) | area (um^2) | wiring (fF) |
|---|---|---|---|
| ota | 203.1 x 279.0 | 56673 | 6083 |
| cmfb | 44.9 x 31.6 | 1420 | 108 |

![OTA layout](doc/layout-ota.png) ![CMFB layout](doc/layout-cmfb.png)

## Planted faults

| patch in tests/faults | slip | caught by |
|---|---|---|
| decode_selects_swapped | selp and seln swapped in the decoder | function_tt in signoff/jasra.toml |
| bias_startup_gate_on_nb | the start-up device's gate on nb instead of st, so it never kicks the core | bias_startup in signoff/jasra.toml |
| ota_pair_source_uncontacted | the input pair's source strips get no via to the tail strap | lvs in signoff/jasra_core.toml |

Each patch is applied by `signoff run` to a copy of the project, which is rebuilt and run again. The fault that must move a figure of the model comes with the model.

## CI time

The whole of `.ci/run` took 38 minutes on 8 cores on a clean clone with an empty HOME (commit 5ef88f1), against the aim of 30. The sign-off run of signoff/jasra.toml took 1363 s in its spec group and 750 s in its faults, and signoff/jasra_core.toml about 2 minutes. A low-priority yield run shared the machine. The times below are wall seconds of each run with one ngspice thread, from `make run-times` at the end of that CI run. The CI run of commit 639fdf3 also passed, in 91 minutes, but the yield, crossings and schematic records ran beside it on the same 8 cores, so its times are not comparable.

| bench | runs | one run (s) | all runs (s) |
|---|---|---|---|
| stage_settle | 5 + 80 samples | 71.4 | 6068 |
| stage_function | 5 | 75.7 | 379 |
| ota_ac | 5 | 39.8 | 199 |
| loop | 5 | 59.9 | 299 |
| noise | 5 | 82.2 | 411 |
| bias_startup | 5 | 384.1 | 1920 |
| bootswitch_stress | 5 | 73.6 | 368 |
| comparator_offset | 30 samples | 11.7 | 351 |
| sizing_fit | 1 | 2.2 | 2 |

bias_startup is the longest run, 8 us of the whole stage from a supply ramp, and its planted fault runs it again at every corner.

## Use

| command | what it does |
|---|---|
| `make` | netlists the xschem cells, draws the OTA and CMFB, and runs the whole stage at the typical corner (`signoff sim signoff/jasra.toml stage_function --corner tt`) |
| `make check` | what CI runs: the project's tests, the pending list, then `signoff run` on signoff/jasra.toml and signoff/jasra_core.toml |
| `make layout` | writes build/gds/ota.gds and build/gds/cmfb.gds from the Magic scripts in layout/ |
| `make plots` | the layout plots doc/layout-ota.png and doc/layout-cmfb.png |
| `make crossings` | the block benches at the five corners and four crossings, outside CI (doc/runs/crossings.txt) |
| `make schematic-corners` | the stage benches on the schematic at the five corners, outside CI (doc/runs/schematic-corners.txt) |
| `make yield200` | 200 mismatch samples of the settling bench at 1.62 V and 125 C on the schematic, outside CI (doc/runs/yield200.txt) |
| `make records` | linearity and spectrum of a 10-bit pipeline around the stage model at tt and ss_cold, outside CI (`make linearity` and `make spectrum`, doc/runs/linearity.txt and doc/runs/spectrum.txt, doc/notes-records.md) |
| `make record-plots` | doc/plot-inl-dnl.png and doc/plot-spectrum.png from the last records |
| `make run-times` | the wall time of every bench run in the last whole sign-off run, which CI prints at its end |
| `make sizing` | refits the kit devices and writes sizing/ota_sizes.txt |
| `make schematics` | types out the generated schematics from xschem/gen |

The project needs the sign-off command `signoff`, ngspice, xschem, Magic, KLayout, netgen, Tcl with tcllib and the sky130A PDK under PDK_ROOT. `signoff run` judges every row of the specification at every corner, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which CI prints.

## Departures from the plan

- Cs = Cf = 1.3 pF (25.3 um square MIM) instead of the nominal 0.55 pF. The noise row allows 7.9e-8 V^2 at 125 C, where kT is 5.5e-21 J. The sampled charge alone gives 2kT(Cs + Cf + Cp)/Cf^2, which with 0.55 pF caps and the input pair's Cp near 0.25 pF is 4.9e-8 V^2 and leaves 3e-8 for the amplify phase. The first stage, with 0.7 pF caps, measured 6.0e-8 to 9.3e-8 V^2 in the amplify phase alone (schematic). At 1.3 pF, with Cp at 0.47 pF, the sampled term is 1.7e-8 to 2.3e-8 and the amplify term 3.3e-8 to 5.0e-8 V^2 over the corners (noise, extracted, commit f566290). The OTA's currents and widths were scaled by 1.86 to keep the settling time. Power at tt was then 2.31 mW, and it is 2.38 mW with the larger vbcm replica.
- The switches are NMOS devices with bootstrapped gates (the bootswitch cell, 22 in the mdac) rather than transmission gates. At ss, 1.62 V and -40 C the two thresholds add to about 1.76 V, and a transmission gate measured 62 kOhm near mid-rail (doc/notes-switched-cap.md).
- The phase generator holds p2 back behind p1 through an RC delay, so the comparators decide before p2 rises at ss, 1.98 V, -40 C. It costs 0.9 ns of the amplify window at ss_cold.
- The stage benches simulate the drawn cells with their parallel fingers merged, which signoff checks against the schematic. Magic's own netlist has one device per finger and ran four to five times slower with the same figures within 0.1 ns and 0.002% (doc/notes-layout.md).

## Layout of the project

| folder | contents |
|---|---|
| xschem/ | leaf cells; xschem/gen holds the scripts that type out the generated ones |
| spice/ | the stage (jasra) and the sub-converter (subadc), hand-written |
| model/ | the stage model and its benches, the model_agreement command, the pipeline bench of the records with their measurements and plot scripts |
| layout/ | the Magic scripts of the OTA and the CMFB, the finger merger of their extracted netlists, the plot script |
| benches/ | ngspice decks of the sign-off benches, their Tcl measurements in benches/post, the block decks of the crossings run in benches/checks |
| sizing/ | the charge-sheet fit and the OTA sizing script, with its emitted sizes |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | tcltest files, their inputs in tests/cases, planted faults in tests/faults |
| doc/ | design review, design notes with their failures, sizing note, run records in doc/runs, layout and model record plots |
