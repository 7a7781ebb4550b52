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

RESULTS_TABLE

## Use

| command | what it does |
|---|---|
| `make` | netlists the xschem cells and runs the whole stage at the typical corner (`signoff sim ... stage_function --corner tt`) |
| `make check` | what CI runs: the project's tests, the pending list, then `signoff run signoff/jasra.toml` |
| `make block-checks` | the block decks of benches/checks at the four corners and the two crossings, outside CI |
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
