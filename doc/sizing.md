# OTA sizing

The folded-cascode OTA is sized by a Tcl script from ngspice sweeps of the kit's own devices. We fit an all-region charge-sheet model to each device type and channel length, then size the amplifier for settling from the second-order step-response envelope. The method follows "Automated Design of Operational Transconductance Amplifiers using Reversed Geometric Programming" (sections 3.1 and 4.2 for the device model, section 3.2 with equation 4 and figure 3 for settling). We keep its equations and replace its optimizer with a scan, because the OTA currents are fixed by the power and settling budgets and only widths remain free.

`tclsh sizing/sizing.tcl` regenerates `sizing/ota_sizes.txt`, which the OTA schematic must carry. It also writes `sizing/ota_sizes_squarelaw.txt`, the same OTA sized by the square law with first-order settling, which no product cell carries and which doc/sizing-comparison.md compares with this sizing. An optional argument names the run folder (default `build/sizing`). The script sweeps seven corners, two ngspice runs at a time, and takes about 40 s. The bias schematic is then written by `tclsh xschem/gen/bias.tcl xschem/bias.sch` (or `make schematics`), which reads the sizes from that file. xschem/ota.sch is edited in xschem, so a new size set must be entered in it, and tests/ota_sizes.test fails until every W, L and nf matches the file.

## Device model

Each device follows

    q^2 + 2q = I_DS / I0
    gm = gm0 * q / (1 + q / q_sat)

so gm/ID = (gm0/I0) / ((q + 2)(1 + q/q_sat)). In weak inversion gm/ID tends to gm0/(2 I0), and q_sat bends the strong-inversion end down for velocity saturation and mobility loss. I0 and gm0 are given per um of W at each fitted length, since short-channel effects keep them from scaling exactly as 1/L.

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

The specification's limit for this fit is 10%. At the other corners the worst error is 4.6% (nfet, L = 0.15 um, ff_hot), and 2.0% over the lengths that the OTA uses.

Note that the pfet is not fitted at L = 0.15 um. The kit's pfet has a shoulder in moderate inversion, where gm/ID stays near 17 /V over a decade of current before it falls, and the three-parameter model misses it by about 17% at the shortest length. No pfet in the OTA is shorter than 1 um. For the same reason the window stops at 20 /V at 27 C, since above that the pfet errors pass 10%.

## Channel noise

The first script took the long-channel noise factor, gamma = 1/2 + q/(6(q + 2)), and predicted 5.5e-8 and 7.0e-8 V^2 where the noise bench read 9.9e-8 and 1.45e-7. The kit's devices are far noisier than that. The script now runs `.noise` on the same 10 um devices at 21 gate voltages from 0.4 to 1.6 V, reads the drain current noise through a 1 ohm transresistance at 250 MHz and 1 GHz, and removes the 1/f part by taking the white level S = (f2 S2 - f1 S1)/(f2 - f1). gamma = S/(4kT gm) is then fitted for each length as

    gamma = a + b q/(q + 2)

by least squares over the points inside the gm/ID fit's window, with q from that fit. The long-channel values are a = 1/2 and b = 1/6.

| type | L (um) | tt (27 C) | tt_hot (125 C) | ff_hot (125 C) | worst fit error |
|---|---|---|---|---|---|
| nfet | 0.5 | 1.96 - 0.16 x | 2.11 - 0.16 x | 2.17 - 0.34 x | 4.6% |
| nfet | 1 | 2.10 | 2.43 - 0.44 x | 2.48 - 0.56 x | 5.0% |
| nfet | 2 | 2.27 - 0.19 x | 2.35 + 0.07 x | 2.40 - 0.07 x | 4.0% |
| pfet | 0.5 | 0.95 + 0.08 x | 0.80 + 0.43 x | 0.82 + 0.40 x | 4.3% |
| pfet | 1 | 0.94 + 0.09 x | 0.84 + 0.36 x | 0.85 + 0.34 x | 2.3% |
| pfet | 2 | 0.89 + 0.11 x | 0.82 + 0.37 x | 0.82 + 0.36 x | 1.4% |

Here x = q/(q + 2), which runs from 0 in weak inversion to 1 in strong inversion. The nfets read about 2 and the pfets about 1 in moderate inversion, the nfet figure close to the 2.05 to 2.22 that the noise bench's device summary gave for the first stage. These fits come from `tclsh sizing/sizing.tcl`, which prints one line per corner, type and length.

## Loop and settling model

The feedback factor and load follow the capacitor corner:

    beta = Cf / (Cs + Cf + Cp + Cgg(M1))
    CL,eff = 2 Cs (next stage) + Cf (1 - beta) + 0.45 pF + the drain junctions and overlaps of M6 and M8

The 0.45 pF holds the CMFB sense cap, the switch junctions and the wire. Without the output junctions the first model put the unity-gain frequency at 101 MHz where the loop bench read 80 MHz.

| cap corner | Cs = Cf | Cp |
|---|---|---|
| nominal | 1.30 pF | 0.27 pF |
| high | 1.45 pF | 0.30 pF |
| low | 1.15 pF | 0.24 pF |

The loop is omega_u/s (omega_u = beta gm1/CL,eff) times two real poles and a zero:

- the folding node, gm6 over the gate of M6 less its drain overlap (its body is on its source, so its source junction is shorted and its drain sits on the output) and the junctions and overlaps of M4 and M1,
- the flip switch, 200 ohm (ss, 1.62 V, -40 C) in series with Cf,
- a zero from the next stage's sampling switch, 60 ohm (ff_cold, the least lead) in series with its two capacitors.

The NMOS cascode node (gm8 over Cgg8 and the junctions of M8, M10 and M12) is reported but left out of the differential loop. Its pole only bends the impedance looking down from the output at frequencies where CL already sets the output impedance, so it acts in the common-mode loop alone. With M8 at L = 2 um that pole sits near 120 MHz at ss_hot, and keeping it in the loop would have bounded the pair by a margin the differential loop never sees. Phase margin is found at the exact crossover of the loop. For settling, the two poles are lumped into one non-dominant pole, 1/omega_nd = sum of 1/omega_i, and r = omega_nd/omega_u is the design variable. The zero is left out of settling, which keeps r on the safe side.

Settling time is

    T = t_dac + tau (dV/dV_lin - 1) + tau_env ln(dV_lin / eps)

with dV = 1 V, eps = 1 V/5120, t_dac = 1.5 ns, tau = 1/omega_u and dV_lin = I_tail/(beta gm1). The linear part is solved from the closed-loop second-order step response. For r < 4 its envelope decays at omega_nd/2 and starts at 1/sqrt(1 - zeta^2) (zeta = sqrt(r)/2). For r >= 4 the error falls monotonically and its crossing is found directly. tau_env is that linear time divided by ln(dV_lin/eps), so it is tau at r = 2, about tau/2 near r = 4, and returns to tau as r grows.

Noise is the differential output noise at 125 C: kT(Cs + Cf + Cp)/Cf^2 per side for the sampled charge, and 2kT gamma1 nf/(beta CL,eff) for the amplify phase, with nf = 1 + (gamma4 gm4 + gamma10 gm10 + gamma12 gm12)/(gamma1 gm1) and each gamma from the fit above.

## Corners and bias currents

Currents at tt are 260 uA in each input device (tail 520 uA), 540 uA in each PMOS source and 280 uA in each output branch. Each branch sinks through two devices in parallel: M10, a copy of the tail on vbn that carries a third of the tail, and M12 on cmc, which takes the rest of the branch. A corner that leaves nothing for M12 stops the script with an error. The bias generator does not scale the tail and the sources alike, so the script takes two factors per corner, read from the schematic's operating point in ota_ac, and gives each output branch what the source leaves after the input device. The drain voltages of M4 (below vdd) and M10 are set by R2 and R3 in the bias cell and follow the overdrive. They are read from the same operating point.

| corner | process, temperature, vdd | caps | tail factor | source factor | M4 drain drop (V) | M10 drain (V) |
|---|---|---|---|---|---|---|
| tt | tt, 27 C, 1.8 V | nominal | 0.905 | 0.953 | 0.226 | 0.204 |
| ss_hot | ss, 125 C, 1.62 V | high | 0.951 | 0.983 | 0.274 | 0.248 |
| ss_cold | ss, -40 C, 1.62 V | high | 0.594 | 0.624 | 0.159 | 0.148 |
| ff_cold | ff, -40 C, 1.98 V | low | 0.908 | 0.978 | 0.196 | 0.178 |
| ss_hot_rlow | ss, 125 C, 1.62 V | low | 1.509 | 1.562 | 0.314 | 0.296 |
| tt_hot | tt, 125 C, 1.8 V | nominal | 1.155 | 1.205 | 0.304 | 0.272 |
| ff_hot | ff, 125 C, 1.98 V | low | 1.485 | 1.562 | 0.347 | 0.308 |

The factors and drops come from `signoff sim signoff/jasra.toml ota_ac --corner CORNER` on the final schematic (with `--at temp=125` for tt_hot and ff_hot), read from the operating point of the run's deck. ss_hot_rlow sets the sizes, because the constant-gm bias gives the largest overdrive there. Settling is held at ss_hot and ss_cold, the margin at ff_cold, and noise at ff_hot. tt_hot and ff_hot are the noise row's own points (it runs at 125 C). These rows must be refreshed when the bias cell changes, and the sizes recomputed.

## Gain model

The tail sits one input Vgs below vcmi, with 40 mV added for the body effect of M1 (the sweep holds the source at the bulk). That places the tail within 8 mV of the schematic at every corner. The folding node is at vdd less the M4 drop, so every device has a drain voltage and takes its gds there:

    R_up   = (1 + gm6/gds6) / (gds4 + gds1)
    R_down = (1 + gm8/gds8) / (gds10 + gds12)
    A0     = gm1 (R_up || R_down)

The chord gain moves one output over vcm +/- 0.25 V, recomputes gds6 and gds8 at each point, and takes the harmonic mean of the gain over that range, which is the chord of the transfer curve. Note that gm is held at its saturation value, so the chord is optimistic where a cascode nears triode. The body effect of the NMOS cascode is left out, which is pessimistic for R_down.

## Sizing rules

- Every device but the input pair and the sinks is sized for 2 ID/gm at ss_hot_rlow: 0.153 V for the tail M3, 0.22 V for M4 and M5, 0.20 V for M6 and M7 and 0.16 V for M8 and M9. These are below the headroom lines (2 Vdsat + 50 mV at most 0.5 V for NMOS and 0.62 V for PMOS) with room to spare, because the gain at ss_hot_rlow needed the margin above each device's knee rather than the headroom itself.
- Finger widths are fixed (8 um, 7 um on the input pair and 2 um on the CMFB sink) and only counts change, so the layout follows by count. The bias cell copies whole twelfths of an output branch (two at present) for vbcm in whole fingers of the OTA devices, so the source count is a multiple of 12, the tail's a multiple of 24 and the fixed sink's a multiple of 12, the nearest to 186 uA at tt. The CMFB sink gets as many fingers as the fixed sink.
- L is 0.5 um on the input pair, 1 um on the PMOS cascodes and the CMFB sink, and 2 um on the tail, the fixed sink, the PMOS sources and the NMOS cascodes.
- The input pair is scanned from 8 um up to 140 um (20 fingers) in 5% steps, in multiples of four fingers for the common-centroid layout. A pair is dropped when the tail is less than 50 mV above the 2 ID/gm of M3 at any corner. Among pairs that keep 65 degrees at ff_cold, we take the widest whose settling time (the worse of ss_hot and ss_cold) is within 0.3 ns of the best. The upper bound is the stage's: the pair's gate is most of Cp, and stage_settle gave gain_error_pct at ss_hot_rlow of 0.090% at 20 fingers against 0.097% at 24 (schematic).

The script stops with an error if the result misses any of these in the model: headroom at ss_hot_rlow, 40 ns settling at ss_hot and ss_cold (the 45 ns row less the model's error), 65 degrees at ff_cold, 7.9e-8 V^2 at ff_hot, 70 dB of gain at ss_hot_rlow, 68 dB of chord gain at the five signoff corners, or 50 mV of tail margin at any corner.

## Result

| device | W (um) | L (um) | nf |
|---|---|---|---|
| M1, M2 | 140 | 0.5 | 20 |
| M3 | 1152 | 2 | 144 |
| M4, M5 | 1920 | 2 | 240 |
| M6, M7 | 704 | 1 | 88 |
| M8, M9 | 536 | 2 | 67 |
| M10, M11 | 384 | 2 | 48 |
| M12, M13 | 96 | 1 | 48 |

Model figures from `tclsh sizing/sizing.tcl` (model, all of them):

| corner | settling (ns) | slewing (ns) | tau (ns) | tau_env (ns) | r | phase margin (deg) | gm1 (mS) | noise at 125 C (V^2) | gain (dB) | chord gain (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 30.3 | 7.0 | 2.74 | 2.99 | 1.91 | 66.4 | 4.13 | | 74.8 | 74.5 |
| ss_hot | 33.6 | 6.7 | 3.50 | 3.40 | 2.17 | 68.6 | 3.51 | 5.07e-8 | 73.4 | 72.4 |
| ss_cold | 38.1 | 12.6 | 3.63 | 3.42 | 2.25 | 69.3 | 3.37 | | 72.9 | 72.7 |
| ff_cold | 25.3 | 6.6 | 2.16 | 2.41 | 1.87 | 66.1 | 4.81 | | 75.0 | 74.8 |
| ss_hot_rlow | 23.8 | 3.3 | 2.14 | 2.50 | 1.78 | 65.0 | 5.01 | 6.19e-8 | 72.4 | 70.3 |
| tt_hot | 28.2 | 4.9 | 2.76 | 2.90 | 1.99 | 67.1 | 4.12 | 5.56e-8 | 74.4 | 73.2 |
| ff_hot | 23.1 | 3.3 | 2.08 | 2.41 | 1.79 | 65.3 | 5.02 | 6.31e-8 | 75.1 | 72.5 |

At ss_hot_rlow the NMOS stack needs 0.378 V and the PMOS stack 0.469 V (model).

The model against the benches on the final schematic:

| corner | gain, model (dB) | dc_gain_db | chord, model (dB) | chord_gain_db | margin, model (deg) | dm_pm_deg | settling, model (ns) | settle_ns |
|---|---|---|---|---|---|---|---|---|
| tt | 74.8 | 75.4 | 74.5 | 75.1 | 66.4 | 72.8 | 30.3 | 21.4 |
| ss_hot | 73.4 | 73.7 | 72.4 | 72.9 | 68.6 | 79.4 | 33.6 | 28.0 |
| ss_cold | 72.9 | 73.2 | 72.7 | 73.1 | 69.3 | 72.5 | 38.1 | 32.1 |
| ff_cold | 75.0 | 75.4 | 74.8 | 75.2 | 66.1 | 68.1 | 25.3 | 21.2 |
| ss_hot_rlow | 72.4 | 72.8 | 70.3 | 70.8 | 65.0 | 78.2 | 23.8 | 17.5 |

| noise at 125 C (V^2) | model | out_noise_v2 | model against bench |
|---|---|---|---|
| tt (tt_hot in the model) | 5.56e-8 | 6.44e-8 | -13.7% |
| ff_cold (ff_hot in the model) | 6.31e-8 | 7.73e-8 | -18.4% |

The schematic figures come from `signoff sim signoff/jasra.toml BENCH --corner CORNER --samples 0` for ota_ac, loop, noise and stage_settle. loop and noise ran on copies of their decks that name the bootswitch cells' nodes, since the decks on this branch still name the old inline bootstraps. The gain stays within 0.6 dB of the schematic, the margin and settling are pessimistic by 2 to 13 degrees and 4 to 9 ns, and the noise lands 14% and 18% under the bench, inside the 20% that tests/sizing.test holds (the bench's 1/f noise and the next stage's switches are not in the model).

## Limits of the model

- The corner currents and the two drain drops are copied from the schematic, so the model does not predict a change in the bias cell. It does not model the headroom of the bias branches either.
- gm is taken in saturation over the whole swing, so the chord gain is optimistic where a cascode nears triode, and the NMOS cascode's body effect is left out.
- Junction capacitances are those of a single-finger device, which overstates them for multi-finger layouts.
- The noise leaves out 1/f noise, the cascodes' own noise above the sink-drain pole and the switches, which is why it reads low.

## Checks

| what | command | figure |
|---|---|---|
| fit against the sweeps at the signoff corner | `signoff sim signoff/jasra.toml sizing_fit --corner tt` | fit_err_pct (kit models, tt) |
| model, fit and sweep reading | `tclsh tests/sizing.test` | |
| schematic carries the emitted sizes | `tclsh tests/ota_sizes.test` | |

The `sizing_fit` bench (`sizing/fit_bench.tcl`) writes its sweep deck in `$SIGNOFF_DIR` with `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` included, fits every length, prints one line per fit and the worst error as `fit_err_pct`, and exits non-zero when ngspice fails or a sweep file is missing or garbled. It runs in a few seconds.
