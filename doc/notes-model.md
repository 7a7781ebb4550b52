# Model notes

The stage model (model/jasra_stage.sv) is a timed real-number SystemVerilog model that runs in Icarus. Each conversion samples the input and decides the code as the clock falls, with the comparator offset added to both thresholds. The residue target is (1 + Cs/Cf) vin - D (Cs/Cf) vref plus one seeded sample of the output noise. During p2 the output follows the OTA as a current source into its load:

    vx = beta (ideal - vout)
    d(current)/dt = omega_p (clip(gm vx, I_slew) - current)
    CL d(vout)/dt = current - vout gm / A0,    CL = gm / (2 pi GBW)

Small signals see the two-pole loop omega_u/s / (1 + s/omega_p) with omega_u = beta 2 pi GBW, which is the second-order response of doc/sizing.md. A large step slews at I_slew/CL until the error falls to I_slew/(beta gm), and the non-dominant pole carries the current across that corner, so the overshoot after slewing comes out of the same equations. The model integrates these with a fourth-order Runge-Kutta step of 20 ps, cut further where omega_p times the step would pass 0.5.

## Parameters

`model_agreement` (model/agreement.tcl) is a command bench. At its corner it runs ota_ac, ota_slew, loop, noise, comparator_offset and stage_settle through signoff's header and netlist, with the extracted OTA and CMFB, and takes every parameter from them.

| parameter | source |
|---|---|
| GBW | the loop bench's loop gain: its largest f x abs(T) below the crossover, over beta |
| non-dominant pole | the loop bench's loop gain: least-squares fit of abs(T) = fu / (f sqrt(1 + (f/p)^2)) from fc/3 to 3 fc |
| A0 | ota_ac, dc_gain_db |
| slew current, gm | ota_slew, the OTA's output current with the pair fully steered and 1 mV either side of balance, outputs held at vcm |
| beta | noise, cf_pf / top_plate_pf |
| sigma of Cs/Cf | the kit's MIM matching coefficient (sw_mm_cmim) over the square root of the sampling cap's area, times the square root of 2 |
| comparator offset | comparator_offset at the corner, without mismatch |
| output noise | noise, out_noise_v2 at the corner's temperature |
| p2 delays | the transistor settling wave, p2 rising after the clock falls and p2e falling after it rises |

The model is run on the same stimulus as the transistor settling bench, with the next stage's kick taken as the transistors' step less the ideal residue. Its wave goes through the same measurement (benches/post/stage_settle.tcl), and the bench prints settle_err_pct, the model's and the transistors' settling times and every parameter.

## Agreement

From `signoff sim signoff/jasra.toml model_agreement -j 3` at commit bfb6502 (model against extracted OTA and CMFB):

| corner | transistors (ns, extracted) | model (ns) | difference | GBW (MHz) | pole (MHz) | slew current (uA) |
|---|---|---|---|---|---|---|
| tt | 26.18 | 23.75 | -9.3% | 134.1 | 159.0 | 483 |
| ss_hot | 29.71 | 29.01 | -2.4% | 102.8 | 215.6 | 505 |
| ss_cold | 33.78 | 36.17 | +7.1% | 97.2 | 113.7 | 318 |
| ff_cold | 23.26 | 23.43 | +0.7% | 174.1 | 160.6 | 489 |
| ss_hot_rlow | 19.10 | 17.58 | -8.0% | 179.2 | 471.4 | 804 |

The row allows 10%, so tt has 0.7% of margin. The transistors ring more at tt than the fitted loop does (an overshoot of 12 mV against 6 mV in the model), and the last excursion through the band sets the time. The planted bias fault (tests/faults/bias_core_resistor_long.patch) slows both views alike: 67.4 ns on transistors and 70.2 ns in the model at ss_cold, 43.0 and 44.2 ns at ss_hot (the same command on a patched copy).

## Attempts

Settling time is the last exit from a 195 uV band, so it jumps as a ringing peak crosses the band, and a model that is slightly off in damping can be off by a whole ringing period. The first form below ran as the SystemVerilog model through model_agreement. The others were computed on the same five parameter sets by a short script of the same equations outside the project, and only the last went into the model. Differences are given at tt, ss_hot, ss_cold, ff_cold and ss_hot_rlow.

1. Slew at I_slew/CL, then the analytic second-order response, with GBW from ota_ac and the pole from the loop's phase margin (p = fc / tan(90 - PM)): -7%, -21%, +10%, +12%, -31%. ota_ac loads the OTA with the next stage alone, so beta GBW differs from the amplify loop's crossover by up to 15%, in both directions. The hot corners' loop has up to 20 degrees of phase lag beyond one pole that does not show in its magnitude (f abs(T) falls only 4% at 160 MHz at ss_hot_rlow), so the margin put the pole at 244 MHz where the magnitude puts it near 470 MHz, and the model rang where the transistors did not.
2. The same with the loop's crossover in place of ota_ac's GBW: -15%, -28%, +2%, +1%, -27%. The cold corners agreed and the hot ones did not, for the reason above.
3. The analytic form with GBW and the pole from a fit of the loop's magnitude: -13%, -5%, +3%, -4%, -9%. Its hard corner between slewing and the linear response starts the linear part with the pole's node already settled, which underestimates the overshoot that follows slewing.
4. The state-space form with a tanh current law in place of the clip: -5%, +2%, +12%, -2%, -4%. The soft law slews too slowly near the end of the step at ss_cold, where slewing takes half of the time.
5. The tanh form with a loop delay fitted to the excess phase: -6%, -8%, +11%, +4%, -24%. The delay made the hot corners ring.

The clip with the fitted magnitude and no delay gave -9%, -2%, +8%, +1%, -7% in the script and the figures of the table above as the model. Adding the charge that the flip switch shares with the output as p2 starts (about 0.25 V in the first nanosecond on transistors, 0.18 V by the caps) moved tt to -16% and was left out, since the transistor bench's step already includes that movement.

## Failures met

- **Parameter path cut short.** The first reader held the +jasra_params path in a 64-character vector, so signoff's run folders came out truncated and the file did not open at four corners. The reader now uses SystemVerilog strings.
- **String case in Icarus.** A `case` on the parameter name compared a string with a 104-bit constant and failed in vvp with an operand width error. The names are now compared in an if-else chain.
- **Unknown-output check.** `$isunknown` on a concatenation returned 1 for known values in Icarus 13, so the reset test flagged every edge. The bench now tests `(^{dhi, dlo, p2, p2e}) === 1'bx`, which is x exactly when a bit is x or z.
- **Bench one conversion late.** The first self-checking bench read the residue at the next p2e fall after setting the input, which belonged to the previous conversion. It now waits for the sampling edge first.
- **Far pole unstable.** A test set with the second pole at 1 THz made the 20 ps Runge-Kutta step diverge to NaN. Each step is now cut so that omega_p times the part stays below 0.5.
- **A fault that broke the bench instead.** The first candidate for the model's planted fault halved the OTA tail's fingers. The CMFB could not absorb the extra branch current, ota_ac's output common mode fell to 0.09 V, and model_agreement stopped without a figure. The planted fault lengthens the bias core resistor instead, which scales every OTA current together and moves the model's settling (70.2 ns at ss_cold).
