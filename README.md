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

Every figure below is schematic: the cells are simulated from their xschem netlists with junction areas and estimated wire loads, and no layout is drawn yet. They come from the whole sign-off run `signoff run signoff/jasra.toml -j 6`, made on the circuits of the commit that added this table, which CI repeats with the same fixed seeds. The four corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C, R and C high), ss_cold (1.62 V, -40 C, R and C high) and ff_cold (1.98 V, -40 C, R and C low).

| row | limit | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|
| settle (ns) | at most 45 | 21.2 | 22.7 | 31.5 | 17.4 | met on the schematic, the extracted requirement is pending |
| settle_stretch (ns) | at most 35 | 21.2 | 22.7 | 31.5 | 17.4 | met on the schematic (stretch) |
| settle_yield, 40 mismatch samples at 1.62 V and 125 C | at least 0.95 | 1.0 | 1.0 | | | met, 40 of 40 at tt and at ss_hot |
| function_tt, residue error (mV) | at most 5 | 0.24 | | | | met |
| function, residue error (mV) | at most 5 | 0.24 | 0.32 | 0.27 | 0.24 | met |
| dc_gain (dB) | at least 68 | 72.6 | 70.5 | 70.9 | 72.8 | met |
| gain_error (%) | at most 0.1 | 0.062 | 0.088 | 0.071 | 0.060 | met |
| phase_margin (deg) | at least 60 | 79.3 | 86.6 | 78.5 | 74.0 | met on the schematic, the extracted requirement is pending |
| cm_phase_margin (deg) | at least 45 | 87.7 | 91.0 | 87.7 | 85.8 | met |
| noise at 125 C (V^2, estimate) | at most 7.9e-8 | 1.19e-7 | 9.77e-8 | 9.77e-8 | 1.42e-7 | missed, pending |
| bias_startup (us) | at most 5 | 1.4 | 1.4 | 2.2 | 1.3 | met |
| comparator_offset, mean and 3 sigma of 30 samples (mV) | within +/-125 | -29.6 to +9.7 | | | | met |
| power (mW) | at most 2.7 | 1.28 | | | | met |
| sizing_fit (%) | at most 10 | 5.71 | | | | met |
| model_settle | within 10% | | | | | pending, the model is not built |

The project adds rows of its own that guard the benches themselves.

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| settle_step, amplifier excursion (V) | at least 1.0 | 1.09 | 1.05 | 1.15 | 1.12 |
| settle_cm, output CM error (mV) | at most 10 | 0.42 | 3.19 | 4.25 | 4.77 |
| function_cm, output CM error (mV) | at most 10 | 0.30 | 4.14 | 4.98 | 4.47 |
| function_codes, wrong codes 65 mV from each threshold | 0 | 0 | 0 | 0 | 0 |
| amplify_window, p2 rising to p2e falling (ns) | at least 45 | 48.0 | 47.2 | 47.1 | 48.6 |
| startup_cm, output CM error after power-up (mV) | at most 10 | 0.10 | 4.39 | 5.44 | 5.02 |

The noise row is the one figure of this stage that misses. The amplify-phase term alone is close to the whole budget with a noise factor near 3.8, so the next design pass must raise the capacitors, lower the current-source gm, or both. Everything not met or not built stands in signoff/pending with its reason, and CI prints that list.

## Planted faults

| patch in tests/faults | slip | caught by |
|---|---|---|
| decode_selects_swapped | selp and seln swapped in the decoder | function_tt (residue error 1000 mV at tt) |
| bias_startup_gate_on_nb | the start-up device's gate on nb instead of st, so it never kicks the core | bias_startup (10.9 us, the whole run after the ramp, at tt) |

Each patch is applied by `signoff run` to a copy of the project, which is rebuilt with `make schematics netlists`. The figures in the table come from `signoff sim signoff/jasra.toml stage_function --corner tt` and `signoff sim signoff/jasra.toml bias_startup --corner tt` on a patched copy (schematic).

## CI time

The whole of `.ci/run` took about 7 minutes on 8 cores on a clean clone, with the sign-off run's spec group at 379 s and its faults at 28 s. The times below are from the CI log (`make run-times`, wall seconds of each run with one ngspice thread, all cores busy), against the plan's budget.

| bench | runs | plan, one run | CI, one run | CI, all runs |
|---|---|---|---|---|
| stage_settle | 4 + 80 samples | 40 s | 25.9 s | 2173 s |
| stage_function | 4 | 90 s | 27.6 s | 110 s |
| ota_ac | 4 | 10 s | 50.3 s | 201 s |
| loop | 4 | 10 s | 11.7 s | 47 s |
| noise | 4 | 10 s | 14.7 s | 59 s |
| bias_startup | 4 | 20 s | 7.5 s | 30 s |
| comparator_offset | 30 samples | 15 s | 12.2 s | 367 s |
| sizing_fit | 1 | 60 s | 1.4 s | 1 s |
| model_agreement | 4 | 120 s | not built | |
| faults | 2 | 15 min in all | | 28 s |

The benches take about 50 CPU minutes in all, half the plan's 100. ota_ac runs five times its budget, because its chord gain comes from a DC sweep of the input over plus and minus 4 mV in 4 uV steps, 2001 operating points.

## Use

| command | what it does |
|---|---|
| `make` | netlists the xschem cells and runs the whole stage at the typical corner (`signoff sim ... stage_function --corner tt`) |
| `make check` | what CI runs: the project's tests, the pending list, then `signoff run signoff/jasra.toml` |
| `make block-checks` | the block decks of benches/checks at the four corners and the two crossings, outside CI |
| `make run-times` | the wall time of every bench run in the last whole sign-off run, which CI prints at its end |
| `make yield200` | 200 mismatch samples of the settling bench at 1.62 V and 125 C, kept in doc/runs even when they fail |
| `make sizing` | refits the kit devices and writes sizing/ota_sizes.txt |
| `make schematics` | types out the generated schematics from xschem/gen |

The project needs the sign-off command `signoff`, ngspice, xschem, Tcl with tcllib and the sky130A PDK under PDK_ROOT. `signoff run` judges every row of the specification at every corner, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which CI prints.

## Departures from the nominal plan

- Cs = Cf = 0.7 pF instead of the nominal 0.55 pF, because the noise row at 125 C must hold at the low-capacitance corner (0.62 pF there) with the amplifier's real noise factor.
- The switches of the flip-around network are NMOS devices with bootstrapped gates rather than transmission gates. At ss, 1.62 V and -40 C the two thresholds add to about 1.76 V, and a transmission gate measured 62 kOhm near 0.9 V (doc/notes-switched-cap.md).

## Layout of the project

| folder | contents |
|---|---|
| xschem/ | leaf cells; xschem/gen holds the scripts that type out the generated ones |
| spice/ | the stage (jasra) and the sub-converter (subadc), hand-written |
| benches/ | ngspice decks of the sign-off benches, their Tcl measurements in benches/post, block checks in benches/checks |
| sizing/ | the charge-sheet fit and the OTA sizing script, with its emitted sizes |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tcltest files, their inputs in tests/cases, planted faults in tests/faults |
| doc/ | design review, design notes with their failures, sizing note |
