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

Every row of the specification is met at the five corners with the OTA and CMFB drawn and extracted, and the stage model settles within 9.3% of the transistors at every corner. One row of our own, bootswitch_overstress, is missed after nine recorded attempts and stands in signoff/pending.

The datasheet (doc/datasheet.md) gives every figure at every corner, labelled model, schematic or extracted, with the run that made it. Design notes, with each failure met and its fix, are in doc/notes-*.md, and the review of the plan is doc/design_review.rst.

## Use

| command | what it does |
|---|---|
| `make` | netlists the xschem cells, draws the OTA and CMFB, extracts them, and runs the whole stage at the typical corner (`signoff sim signoff/jasra.toml stage_function --corner tt`) |
| `make check` | what CI runs: the project's tests with the model bench, the pending list, then `signoff run` on signoff/jasra.toml and signoff/jasra_core.toml |
| `make model` | the stage model's self-checking bench in Icarus, with its reset test |
| `make layout`, `make plots` | the Magic layouts in build/gds and their plots in doc/ |
| `make crossings`, `make schematic-corners`, `make yield200` | records outside CI, kept in doc/runs/ even when they fail |
| `make records`, `make record-plots` | linearity and spectrum of a 10-bit pipeline around the stage model at tt and ss_cold, outside CI (doc/runs/linearity.txt, doc/runs/spectrum.txt, doc/notes-records.md), and their plots |
| `make datasheet-plots` | the datasheet's settling, gain, noise and yield plots from a model_agreement run and the yield200 samples |
| `make squarelaw` | the square-law OTA against the charge-sheet OTA in the stage at ss_hot and ss_cold (doc/sizing-comparison.md) |
| `make sizing`, `make schematics` | refit the devices and write sizing/ota_sizes.txt, type out the generated schematics |

The project needs the sign-off command `signoff`, ngspice, xschem, Magic, KLayout, netgen, Icarus Verilog, Tcl with tcllib and the sky130A PDK under PDK_ROOT. `signoff run` judges every row of the specification at every corner, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which CI prints.

The stage has no synthesised logic. Its decoder and phase generator are transistor cells simulated with the rest of the stage, so there is no OpenROAD flow, and the self-checking bench of the stage model in Icarus stands in for a logic bench.

## Planted faults

| patch in tests/faults | slip | caught by |
|---|---|---|
| decode_selects_swapped | selp and seln swapped in the decoder | function_tt in signoff/jasra.toml |
| bias_startup_gate_on_nb | the start-up device's gate on nb instead of st, so it never kicks the core | bias_startup in signoff/jasra.toml |
| bias_core_resistor_long | the bias core resistor drawn 36 um long instead of 26 um, which lowers every OTA current | model_settling, the model's own settling, in signoff/jasra.toml |
| ota_pair_source_uncontacted | the input pair's source strips get no via to the tail strap | lvs in signoff/jasra_core.toml |

Each patch is applied by `signoff run` to a copy of the project, which is rebuilt and run again.

## CI time

The whole of `.ci/run` passed in 45 minutes on 8 cores on a clean clone with an empty HOME (commit 5cfee84), against the aim of 30, while the model records used one or two of the cores for part of that time. signoff/jasra.toml ends SIGNOFF OPEN with bootswitch_overstress as its one open row, in 1581 s of spec and 881 s of planted faults, and signoff/jasra_core.toml ends SIGNOFF PASS in about 2.5 minutes. The table gives wall seconds of each run with one ngspice thread, from `make run-times` at the end of that run. model_agreement runs its six benches one after another in each corner's run, and `make run-times` counts each of those bench folders as a run, so its line there reads 40 runs; the table gives the five corner runs.

| bench | runs | one run (s) | all runs (s) |
|---|---|---|---|
| stage_settle | 5 + 80 samples | 83.0 | 7059 |
| stage_function | 5 | 71.4 | 357 |
| ota_ac | 5 | 52.9 | 265 |
| loop | 5 | 67.1 | 335 |
| noise | 5 | 86.9 | 435 |
| bias_startup | 5 | 323.0 | 1615 |
| bootswitch_stress | 5 | 53.2 | 266 |
| comparator_offset | 30 samples | 10.6 | 318 |
| model_agreement | 5 | 243 | 1213 |
| sizing_fit | 1 | 1.6 | 2 |

## Departures from the plan

- Cs = Cf = 1.3 pF (25.3 um square MIM) instead of the nominal 0.55 pF. The noise row allows 7.9e-8 V^2 at 125 C, where kT is 5.5e-21 J. The sampled charge alone gives 2kT(Cs + Cf + Cp)/Cf^2, which with 0.55 pF caps and the input pair's Cp near 0.25 pF is 4.9e-8 V^2 and leaves 3e-8 for the amplify phase. The first stage, with 0.7 pF caps, measured 6.0e-8 to 9.3e-8 V^2 in the amplify phase alone (schematic). At 1.3 pF, with Cp at 0.47 pF, the sampled term is 1.7e-8 to 2.3e-8 and the amplify term 3.3e-8 to 5.0e-8 V^2 over the corners (noise, extracted, commit f566290). The OTA's currents and widths were scaled by 1.86 to keep the settling time. Power at tt was then 2.31 mW, and it is 2.38 mW with the larger vbcm replica.
- The switches are NMOS devices with bootstrapped gates (the bootswitch cell, 22 in the mdac) rather than transmission gates. At ss, 1.62 V and -40 C the two thresholds add to about 1.76 V, and a transmission gate measured 62 kOhm near mid-rail (doc/notes-switched-cap.md).
- The phase generator holds p2 back behind p1 through an RC delay, so the comparators decide before p2 rises at ss, 1.98 V, -40 C. It costs 0.9 ns of the amplify window at ss_cold.
- The model takes its GBW and non-dominant pole from the loop bench's loop gain rather than GBW from ota_ac, whose load lacks the feedback network, so that it follows the amplify loop at every corner (doc/notes-model.md).
- The stage benches simulate the drawn cells with their parallel fingers merged, which signoff checks against the schematic. Magic's own netlist has one device per finger and ran four to five times slower; at tt it gave the same figures within 0.1 ns and 0.002% (Layout notes, Stage runs four to five times slower on the extracted OTA). At the slow and fast corners the two forms differ: the kit's corner models scale a device's threshold shift by a factor that falls with W, the width of all its fingers, so a lone finger shifts further than a finger of a multi-finger device, which moves the output common mode. On Magic's netlists of the OTA and CMFB, function_cm fails at ss_hot_rlow with 13.2 mV (at most 10) where the merged ones give 6.0 mV, and both give 1.33 mV at tt (extracted, `signoff sim signoff/jasra.toml stage_function --corner C` at commit 9ffb3de, with the cells' `extracted` entries set to Magic's netlists for the per-finger runs).

## Layout of the project

| folder | contents |
|---|---|
| xschem/ | leaf cells. The OTA, the CMFB and the bootstrapped switch are drawn in xschem, and xschem/gen holds the scripts that type out the others |
| spice/ | the stage (jasra) and the sub-converter (subadc), hand-written |
| model/ | the stage model and its benches, the model_agreement command, the pipeline bench of the records with their measurements and plot scripts |
| layout/ | the Magic scripts of the OTA and the CMFB, the finger merger of their extracted netlists, the plot script |
| benches/ | ngspice decks of the sign-off benches, their Tcl measurements in benches/post, the block decks of the crossings run in benches/checks |
| sizing/ | the charge-sheet fit and the OTA sizing script, with its emitted sizes and the square-law comparison |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | tcltest files, their inputs in tests/cases, planted faults in tests/faults |
| doc/ | datasheet, design review, design notes with their failures, sizing notes, run records in doc/runs, plots and their gnuplot scripts |
