# OTA sizing

The folded-cascode OTA is sized by a Tcl script from ngspice sweeps of the kit's own devices. We fit an all-region charge-sheet model to each device type and channel length, then size the amplifier for settling from the second-order step-response envelope. The method follows "Automated Design of Operational Transconductance Amplifiers using Reversed Geometric Programming" (sections 3.1 and 4.2 for the device model, section 3.2 with equation 4 and figure 3 for settling). We keep its equations and replace its optimizer with a scan, because the OTA currents are fixed by the power budget and only widths remain free.

`tclsh sizing/sizing.tcl` regenerates `sizing/ota_sizes.txt`, which the OTA schematic must carry. An optional argument names the run folder (default `build/sizing`). The script sweeps five corners, two ngspice runs at a time, and takes about 15 s. The OTA and bias schematics are then written by `tclsh xschem/gen/ota.tcl xschem/ota.sch` and `tclsh xschem/gen/bias.tcl xschem/bias.sch` (or `make schematics`), which read the sizes from that file.

## Device model

Each device follows

    q^2 + 2q = I_DS / I0
    gm = gm0 * q / (1 + q / q_sat)

so gm/ID = (gm0/I0) / ((q + 2)(1 + q/q_sat)). In weak inversion gm/ID tends to gm0/(2 I0), and q_sat bends the strong-inversion end down for velocity saturation and mobility loss. I0 and gm0 are given per um of W at each fitted length, since short-channel effects keep them from scaling exactly as 1/L. The thermal noise factor is taken from the same charge, gamma = 1/2 + q/(6(q + 2)).

The sweeps use one 10 um wide device per type and length, with nf = 1 and the symbol's junction areas. Vgs runs from 0 to 1.8 V in 10 mV steps with |Vds| = 0.6 V, and gm is the device's own `gm` from ngspice, not a numerical derivative. The pfet is biased with negative voltages so that source and bulk stay at ground. Cgg, the drain junction capacitance, the gate-drain overlap and Vgs come from the same sweep and are interpolated in log current density.

Twins of each device at |Vds| = 0.02, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6, 0.8, 1.0, 1.3, 1.6 and 2.0 V supply gds. Each device takes its gds at its own drain voltage, interpolated in log gds between the two nearest twins, because gm/gds of the current sources changes by a factor of two within 50 mV of their knee.

The fit uses every point from the gm/ID peak towards strong inversion with gm/ID between 4 /V and 20 /V. At 125 C the peak is only about 20 /V, so there the upper end is 0.75 of the peak instead (about 15 /V). The fit minimizes the squared relative error of gm/ID first and then the worst relative error. q_sat is held at 0.5 or above, and nfet L = 0.15 um lands on that bound at ss_hot, ss_cold and ff_cold. Those fits still hold within 4%, but their I0 and q_sat are not meaningful on their own.

Fit at tt (27 C), from the `sizing_fit` command bench:

| type | L (um) | I0 (A/um) | gm0 (S/um) | q_sat | worst gm/ID error |
|---|---|---|---|---|---|
| nfet | 0.15 | 7.21e-6 | 2.90e-4 | 3.1 | 3.1% |
| nfet | 0.5 | 1.65e-6 | 7.60e-5 | 5.1 | 0.2% |
| nfet | 1 | 6.26e-7 | 3.01e-5 | 8.3 | 0.7% |
| nfet | 2 | 3.07e-7 | 1.53e-5 | 7.9 | 1.1% |
| pfet | 0.5 | 4.99e-7 | 1.88e-5 | 8.0 | 5.7% |
| pfet | 1 | 2.19e-7 | 8.27e-6 | 11.7 | 4.8% |
| pfet | 2 | 1.42e-7 | 5.33e-6 | 8.7 | 5.3% |

The specification's limit for this fit is 10%. At the other four corners the worst error is 4.6% (nfet, L = 0.15 um, ff_hot), and 2.0% over the lengths that the OTA uses.

Note that the pfet is not fitted at L = 0.15 um. The kit's pfet has a shoulder in moderate inversion, where gm/ID stays near 17 /V over a decade of current before it falls, and the three-parameter model misses it by about 17% at the shortest length. No pfet in the OTA is shorter than 1 um. For the same reason the window stops at 20 /V at 27 C, since above that the pfet errors pass 10%.

## Loop and settling model

The feedback factor and load follow the capacitor corner:

    beta = Cf / (Cs + Cf + Cp + Cgg(M1))
    CL,eff = 2 Cs (next stage) + Cf (1 - beta) + 0.15 pF (CMFB and junctions)

| cap corner | Cs = Cf | Cp | CL,eff |
|---|---|---|---|
| nominal | 0.70 pF | 0.15 pF | 1.95 pF |
| high | 0.78 pF | 0.16 pF | 2.15 pF |
| low | 0.62 pF | 0.14 pF | 1.75 pF |

The loop is omega_u/s (omega_u = beta gm1/CL,eff) times two real poles:

- the folding node, gm6 over Cgg6 and the junctions of M6, M4 and M1 with the overlaps of M4 and M1,
- the in-loop switch, Ron = 500 ohm driving 0.31 pF (1.03 GHz).

The NMOS cascode node (gm8 over Cgg8 and the junctions of M8, M10 and M12) is reported but left out of the differential loop. Its pole only bends the impedance looking down from the output at frequencies where CL already sets the output impedance, so it acts in the common-mode loop alone. With M8 at L = 2 um that pole sits near 120 MHz at ss_hot, and keeping it in the loop would have bounded the pair by a margin the differential loop never sees. Phase margin is found at the exact crossover of the loop. For settling, the two poles are lumped into one non-dominant pole, 1/omega_nd = sum of 1/omega_i, and r = omega_nd/omega_u is the design variable.

Settling time is

    T = t_dac + tau (dV/dV_lin - 1) + tau_env ln(dV_lin / eps)

with dV = 1 V, eps = 1 V/5120, t_dac = 1.5 ns, tau = 1/omega_u and dV_lin = I_tail/(beta gm1). The linear part is solved from the closed-loop second-order step response. For r < 4 its envelope decays at omega_nd/2 and starts at 1/sqrt(1 - zeta^2) (zeta = sqrt(r)/2). For r >= 4 the error falls monotonically and its crossing is found directly. tau_env is that linear time divided by ln(dV_lin/eps), so it is tau at r = 2, about tau/2 near r = 4, and returns to tau as r grows.

Noise is the differential output noise at 125 C: kT(Cs + Cf + Cp)/Cf^2 per side for the sampled charge, and 2kT gamma1 nf/(beta CL,eff) for the amplify phase, with nf = 1 + (gamma4 gm4 + gamma10 gm10 + gamma12 gm12)/(gamma1 gm1).

## Corners and bias currents

Currents at tt are 140 uA in each input device (tail 280 uA), 290 uA in each PMOS source and 150 uA in each output branch. Each branch sinks through two devices in parallel: M10, a copy of the tail on vbn that carries about 100 uA and follows the tail factor, and M12 on cmc, which takes the rest of the branch. A corner that leaves nothing for M12 stops the script with an error. The bias generator does not scale the tail and the sources alike, so the script takes two factors per corner, read from the schematic's operating point in ota_ac, and gives each output branch what the source leaves after the input device. The drain voltages of M4 (below vdd) and M10 are set by R2 and R3 in the bias cell and follow the overdrive. They are read from the same operating point.

| corner | process, temperature, vdd | caps | tail factor | source factor | M4 drain drop (V) | M10 drain (V) |
|---|---|---|---|---|---|---|
| tt | tt, 27 C, 1.8 V | nominal | 0.972 | 1.022 | 0.242 | 0.223 |
| ss_hot | ss, 125 C, 1.62 V | high | 1.001 | 1.035 | 0.281 | 0.264 |
| ss_cold | ss, -40 C, 1.62 V | high | 0.653 | 0.679 | 0.170 | 0.164 |
| ff_cold | ff, -40 C, 1.98 V | low | 0.984 | 1.059 | 0.215 | 0.196 |
| ff_hot | ff, 125 C, 1.98 V | low | 1.546 | 1.639 | 0.363 | 0.327 |

ss_hot sets the sizes, settling is held at ss_hot and ss_cold, the margin at ff_cold and noise at ff_hot. The constant-gm core gives 183 uA of tail current at ss_cold, more than the 138 uA of the settling budget, so the model's slewing at ss_cold is shorter than the budget's. These rows must be refreshed when the bias cell changes, and the sizes recomputed.

## Gain model

The tail sits one input Vgs below vcmi, with 40 mV added for the body effect of M1 (the sweep holds the source at the bulk). That places the tail within 8 mV of the schematic at every corner. The folding node is at vdd less the M4 drop, so every device has a drain voltage and takes its gds there:

    R_up   = (1 + gm6/gds6) / (gds4 + gds1)
    R_down = (1 + gm8/gds8) / (gds10 + gds12)
    A0     = gm1 (R_up || R_down)

The chord gain moves one output over vcm +/- 0.25 V, recomputes gds6 and gds8 at each point, and takes the harmonic mean of the gain over that range, which is the chord of the transfer curve. Note that gm is held at its saturation value, so the chord is optimistic where a cascode nears triode. The body effect of the NMOS cascode is left out, which is pessimistic for R_down.

## Sizing rules

- Every device but the input pair and the sinks is sized for 2 ID/gm at ss_hot: 0.14 V for the tail M3, 0.22 V for M4 to M7 and 0.15 V for M8 and M9. These are below the headroom lines (2 Vdsat + 50 mV at most 0.5 V for NMOS and 0.62 V for PMOS), so that both stacks keep their gain out to 0.25 V either side of vcm. The tail gets 0.14 V so that it stays saturated under the input pair at vcmi.
- The fixed sink M10 is a whole number of tail fingers (13 of 36, the nearest to 100 uA), at the tail's length and finger width, so it copies the tail's density. The CMFB sink M12 is a fixed 30 um in 2 um fingers at L = 1 um, so that its gate (152 to 163 fF across the corners) stays below the 210 fF sense cap that drives cmc. Its 2 ID/gm follows from the rest of the branch and is held by the headroom check, which takes the larger of the two sinks.
- L is 0.5 um on the input pair, 1 um on the tail, the PMOS cascodes and both sinks, and 2 um on the PMOS sources and the NMOS cascodes.
- The input pair is scanned from 4 to 120 um in 5% steps. A pair is dropped when the tail is less than 50 mV above the 2 ID/gm of M3 at any corner. A wider pair raises gm1 and omega_u, so r falls and the ff_cold margin bounds the pair from above. Among pairs that keep 65 degrees at ff_cold, we take the widest whose settling time (the worse of ss_hot and ss_cold) is within 0.3 ns of the best, since gm1 sets the gain once the output resistance is fixed.
- Widths are rounded up to whole 0.05 um fingers of at most 8 um, with an even finger count on the input pair.

The script stops with an error if the result misses any of these in the model: headroom at ss_hot, 35 ns settling at ss_hot and ss_cold, 65 degrees at ff_cold, 7.9e-8 V^2 at ff_hot, 70 dB of gain at ss_hot, 68 dB of chord gain at tt, ss_hot, ss_cold and ff_cold, or 50 mV of tail margin at any corner.

## Result

| device | W (um) | L (um) | nf |
|---|---|---|---|
| M1, M2 | 56.0 | 0.5 | 8 |
| M3 | 286.2 | 1 | 36 |
| M4, M5 | 680.0 | 2 | 85 |
| M6, M7 | 186.0 | 1 | 24 |
| M8, M9 | 240.0 | 2 | 30 |
| M10, M11 | 103.35 | 1 | 13 |
| M12, M13 | 30.0 | 1 | 15 |

Model figures from `tclsh sizing/sizing.tcl`:

| corner | settling (ns) | slewing (ns) | tau (ns) | tau_env (ns) | r | phase margin (deg) | gm1 (mS) | noise at 125 C (V^2) | gain (dB) | chord gain (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 21.7 (model) | 5.0 | 2.16 | 2.07 | 2.20 | 66.4 (model) | 2.19 | | 72.9 (model) | 72.4 (model) |
| ss_hot | 24.2 (model) | 4.9 | 2.79 | 2.36 | 2.52 | 69.0 (model) | 1.84 | 5.5e-8 (model) | 70.4 (model) | 69.0 (model) |
| ss_cold | 26.8 (model) | 9.0 | 2.78 | 2.29 | 2.61 | 69.6 (model) | 1.86 | | 71.3 (model) | 71.1 (model) |
| ff_cold | 18.4 (model) | 4.7 | 1.68 | 1.69 | 2.09 | 65.2 (model) | 2.58 | | 73.8 (model) | 73.5 (model) |
| ff_hot | 17.3 (model) | 2.4 | 1.68 | 1.75 | 2.01 | 64.4 (model) | 2.56 | 7.0e-8 (model) | 72.0 (model) | 67.8 (model) |

At ss_hot the NMOS stack needs 0.367 V and the PMOS stack 0.490 V (model). The sinks at L = 1 um cost 0.7 to 1.0 dB of gain against a single L = 2 um sink, which leaves 0.4 dB over the script's 70 dB target at ss_hot. The chord gain at ff_hot (67.8 dB) is below 68 dB, and the script does not hold that corner to it, since ff_hot is a noise corner and not one of the specification's. The noise factor is about 3.8, above the budget's 3, because the current sources now run at a lower 2 ID/gm. The pair is bounded by the 65 degree margin at ff_cold. The phase margin of the model is pessimistic against the loop bench, which gave 76 degrees at ff_cold for the 32.7 um pair that the model put at 68 degrees.

The model against ota_ac on the schematic:

| corner | gain, model (dB) | dc_gain_db, schematic | chord gain, model (dB) | chord_gain_db, schematic |
|---|---|---|---|---|
| tt | 72.9 | 72.3 | 72.4 | 72.0 |
| ss_hot | 70.4 | 70.2 | 69.0 | 69.1 |
| ss_cold | 71.3 | 70.3 | 71.1 | 70.0 |
| ff_cold | 73.8 | 72.7 | 73.5 | 72.5 |

The schematic figures come from `signoff sim signoff/jasra.toml ota_ac --corner CORNER`. The model stays within 1.1 dB of them at every corner, and is optimistic at the cold corners.

## Limits of the model

- The corner currents and the two drain drops are copied from the schematic, so the model does not predict a change in the bias cell. It does not model the headroom of the bias branches either.
- gm is taken in saturation over the whole swing, so the chord gain is optimistic where a cascode nears triode, and the NMOS cascode's body effect is left out.
- Junction capacitances are those of a single-finger device, which overstates them for multi-finger layouts.

## Checks

| what | command | figure |
|---|---|---|
| fit against the sweeps at the signoff corner | `signoff sim signoff/jasra.toml sizing_fit --corner tt` | fit_err_pct = 5.71 (schematic models, tt) |
| model, fit and sweep reading | `tclsh tests/sizing.test` | |
| schematic carries the emitted sizes | `tclsh tests/ota_sizes.test` | |

The `sizing_fit` bench (`sizing/fit_bench.tcl`) writes its sweep deck in `$SIGNOFF_DIR` with `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` included, fits every length, prints one line per fit and the worst error as `fit_err_pct`, and exits non-zero when ngspice fails or a sweep file is missing or garbled. It runs in a few seconds.
