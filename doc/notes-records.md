# Model records

The converter's linearity and spectrum need tens of thousands of conversions, far beyond what the transistors can run, so they are run on the stage model. model/pipeline_tb.sv builds a 10-bit pipeline whose first stage is jasra_stage on the parameter set that model_agreement writes at a corner. Every later stage is ideal, so the figures belong to the first stage alone.

| stage | resolution | what it is | samples as |
|---|---|---|---|
| 1 | 1.5 bit | jasra_stage, thresholds at ±vref/4 with the comparator offset | clk falls |
| 2 to 8 | 1.5 bit | residue 2 vin − D vref, thresholds at ±vref/4 | the previous stage's p2e falls |
| flash | 2 bit | thresholds at −vref/2, 0 and +vref/2 | stage 8's p2e falls |

Each stage's code D + 1 passes through one register per later stage, each clocked as that stage samples, so the codes of one sample meet at the flash. The output code is the flash code plus stage k's code weighted by 2^(9 − k), which gives 0 to 1023 with the offsets of D cancelled. An index travels with the first stage's code, and the bench stops if a conversion arrives out of turn. Full scale is ±vref (0.5 V differential peak), so 1 LSB is 0.977 mV. The next stage is ideal, so vkick is 0.

## Running

`make records` runs `make linearity` and then `make spectrum`. Each record writes its report to doc/runs/ even when a step fails. The report gives the commit, both parameter sets with their model_agreement settling times, and every vvp command. The parameter sets come from `signoff sim signoff/jasra.toml model_agreement --corner tt,ss_cold -j 2 --out build/signoff/agreement`, which a record runs for any corner that lacks one. `AGREEMENT=folder` takes an earlier run instead. `make record-plots` draws doc/plot-inl-dnl.png and doc/plot-spectrum.png from the tt runs of the last records.

| record | input | runs |
|---|---|---|
| linearity | ramp of 65536 conversions from −0.51 to +0.51 V | tt, ss_cold, ss_cold at half the step |
| spectrum | 4096-point coherent sine of 1031 cycles (2.517 MHz) at 0.472 V peak (−0.5 dBFS) | tt, ss_cold, ss_cold at half the step, tt with mismatch_seed 1 to 40 |

The step is 0.1 ns. Every run uses noise_seed 1, so the seeded runs differ only in their Cs/Cf ratio. Two vvp runs go at a time. On this machine the linearity record took 16 minutes and the spectrum record 10, and model_agreement at the two corners took 5.

model/linearity.tcl measures by code density. It takes the transition levels from the cumulative histogram (through −cos(πp) for a sine), and gives the DNL of codes 1 to 1022 against the mean code width and the endpoint INL. model/spectrum.tcl takes a radix-2 FFT without a window. SNDR counts every bin but DC and the signal's, SFDR is taken against the largest other bin, and ENOB is (SNDR − 1.76)/6.02. Their tests are tests/linearity.test and tests/spectrum.test, and tests/pipeline.test checks the bench against an ideal quantizer.

## Results (model)

Both records ran at commit 7d7e786 (doc/runs/linearity.txt, doc/runs/spectrum.txt) on parameter sets that model_agreement wrote at commit 568130f, whose model and benches are those of 7d7e786. The first records at 568130f gave the same figures.

| corner | DNL (LSB) | INL (LSB) | missing codes | SNDR (dB) | SFDR (dB) | ENOB |
|---|---|---|---|---|---|---|
| tt | +0.147 / −0.155 | +0.097 / −0.153 | 0 | 60.73 | 82.52 | 9.80 |
| ss_cold | +0.131 / −0.155 | +0.155 / −0.140 | 0 | 60.90 | 80.82 | 9.82 |

| Cs/Cf mismatch at tt, 40 seeds | min | median | max |
|---|---|---|---|
| SNDR (dB) | 60.57 | 60.73 | 60.77 |
| SFDR (dB) | 76.72 | 82.63 | 83.98 |
| ENOB | 9.77 | 9.80 | 9.80 |

- The ramp puts 62.8 hits in each code, so a single code's DNL carries histogram noise of about 0.04 LSB rms. The INL steps down by about 0.1 LSB at codes 394 and 650, where the first stage changes its decision (±vref/4 less the −9.8 mV comparator offset). The finite loop gain makes the residue short by 1/(βA0), which is 3.9e-4 at tt and 5.0e-4 at ss_cold, and narrows those two codes by 256/(βA0) LSB, 0.10 and 0.13 LSB. Code 650 reads −0.155 at ss_cold.
- The SNDR is set by quantization and the stage's noise. The quantization noise is 0.282 mV rms and the output noise referred to the input is 0.108 mV at tt and 0.088 mV at ss_cold, so a −0.5 dBFS sine should read 60.87 and 61.06 dB. The records read 60.73 and 60.90 dB. ss_cold reads higher than tt because its noise is lower.
- Without mismatch the largest spur sits in bin 1747, which is none of harmonics 2 to 9, 82.5 dB below the signal at tt. In 11 of the 40 seeds the third harmonic (bin 1003) is the largest spur, 76.7 dB down at worst (seed 28). A Cs/Cf ratio error of δ adds δ(vin − D vref)/2 to the input-referred transfer. That error is odd about mid-scale, so it shows as odd harmonics.
- Halving the step at ss_cold changed no code in either record.

## Worst corner

ss_cold settles slowest in the model, so it is the records' second corner. model_agreement gave model_settle_ns 23.7 at tt, 29.0 at ss_hot, 36.2 at ss_cold, 23.4 at ff_cold and 17.6 at ss_hot_rlow. The figures of ss_hot, ff_cold and ss_hot_rlow come from `signoff sim signoff/jasra.toml model_agreement --corner ss_hot,ff_cold,ss_hot_rlow -j 1 --out build/signoff/agreement_others` at commit bfb6502, whose model and benches are also unchanged.

## Limits

- vkick is 0. A real second stage puts its own charge on our outputs as p2 starts (0.69 V of kick in model_agreement at tt), and these records leave that out.
- The model holds its input at the clock edge without a sampling switch, so the input frequency changes nothing here and the switch's distortion is absent from these figures.

## Failures met

- **Step check comparing a run with itself.** The half-step runs passed +step_ns twice, the record's step first and their own second. $value$plusargs takes the first match, so they would have run at the full step. This was seen in records.tcl before any record ran, and each run now gets a single +step_ns.
- **Agreement rerun for one corner.** The driver first ran model_agreement only for the corners that lacked a parameter set. signoff empties its --out folder first, so that run would have deleted the other corner's set. This was seen in records.tcl, not met in a run, and the driver now runs every corner again when one lacks its set.
- **Redirected pipe.** Tcl refuses `open |vvp ... >& log r` because nothing would be left to read. The driver now reads each run's output through the pipe and writes the log itself.
- **Input on a transition.** In the first check against an ideal quantizer, the ramp point at 0 V read code 511 where the quantizer gives 512, because the bench's ramp arithmetic lands a hair below 0 V. tests/pipeline.test now leaves out inputs within 1e-3 LSB of a transition.
