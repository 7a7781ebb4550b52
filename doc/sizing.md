# OTA sizing

The folded-cascode OTA is sized by a Tcl script from ngspice sweeps of the kit's own devices. We fit an all-region charge-sheet model to each device type and channel length, then size the amplifier for settling from the second-order step-response envelope. The method follows "Automated Design of Operational Transconductance Amplifiers using Reversed Geometric Programming" (sections 3.1 and 4.2 for the device model, section 3.2 with equation 4 and figure 3 for settling). We keep its equations and replace its optimizer with a scan, because the OTA currents are fixed by the power budget and only widths remain free.

`tclsh sizing/sizing.tcl` regenerates `sizing/ota_sizes.txt`, which the OTA schematic must carry. An optional argument names the run folder (default `build/sizing`). The script sweeps five corners, two ngspice runs at a time, and takes about 10 s.

## Device model

Each device follows

    q^2 + 2q = I_DS / I0
    gm = gm0 * q / (1 + q / q_sat)

so gm/ID = (gm0/I0) / ((q + 2)(1 + q/q_sat)). In weak inversion gm/ID tends to gm0/(2 I0), and q_sat bends the strong-inversion end down for velocity saturation and mobility loss. I0 and gm0 are given per um of W at each fitted length, since short-channel effects keep them from scaling exactly as 1/L. The thermal noise factor is taken from the same charge, gamma = 1/2 + q/(6(q + 2)).

The sweeps use one 10 um wide device per type and length, with nf = 1 and the symbol's junction areas. Vgs runs from 0 to 1.8 V in 10 mV steps with |Vds| = 0.6 V, and gm is the device's own `gm` from ngspice, not a numerical derivative. The pfet is biased with negative voltages so that source and bulk stay at ground. A twin of each device at |Vds| = 0.3 V supplies the gds of current sources and sinks. Cgg, the drain junction capacitance and the gate-drain overlap come from the same sweep and are interpolated in log current density.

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

The loop is omega_u/s (omega_u = beta gm1/CL,eff) times three real poles:

- the folding node, gm6 over Cgg6 and the junctions of M6, M4 and M1 with the overlaps of M4 and M1,
- the NMOS cascode node, gm8 over Cgg8 and the junctions of M8 and M10 with the overlap of M10,
- the in-loop switch, Ron = 500 ohm driving 0.31 pF (1.03 GHz).

The NMOS cascode node carries only common-mode signal, so including it makes the differential margin slightly pessimistic. Phase margin is found at the exact crossover of that loop. For settling, the three poles are lumped into one non-dominant pole, 1/omega_nd = sum of 1/omega_i, and r = omega_nd/omega_u is the design variable.

Settling time is

    T = t_dac + tau (dV/dV_lin - 1) + tau_env ln(dV_lin / eps)

with dV = 1 V, eps = 1 V/5120, t_dac = 1.5 ns, tau = 1/omega_u and dV_lin = I_tail/(beta gm1). The linear part is solved from the closed-loop second-order step response. For r < 4 its envelope decays at omega_nd/2 and starts at 1/sqrt(1 - zeta^2) (zeta = sqrt(r)/2). For r >= 4 the error falls monotonically and its crossing is found directly. tau_env is that linear time divided by ln(dV_lin/eps), so it is tau at r = 2, about tau/2 near r = 4, and returns to tau as r grows.

Noise is the differential output noise at 125 C: kT(Cs + Cf + Cp)/Cf^2 per side for the sampled charge, and 2kT gamma1 nf/(beta CL,eff) for the amplify phase, with nf = 1 + (gamma4 gm4 + gamma10 gm10)/(gamma1 gm1).

## Corners and bias currents

Currents at tt are 140 uA in each input device (tail 280 uA), 290 uA in each PMOS source and 150 uA in each output branch. Under the constant-gm core every current is scaled by one factor per corner:

| corner | process, temperature | caps | current factor | used for |
|---|---|---|---|---|
| tt | tt, 27 C | nominal | 1.0 | reference |
| ss_hot | ss, 125 C | high | 250/280 | settling, headroom, gain |
| ss_cold | ss, -40 C | high | 138/280 | settling (most slewing) |
| ff_cold | ff, -40 C | low | 1.0 | phase margin |
| ff_hot | ff, 125 C | low | 1.0 | noise |

The ss factors are the settling budget's. At ff we take the tt current, which is the high end for omega_u against the fixed switch pole and so the pessimistic case for phase margin.

## Sizing rules

- Current sources and cascodes are sized for 2 ID/gm at ss_hot: 0.21 V for M8 to M11 and 0.27 V for M4 to M7, which keeps each stack about 30 mV inside its headroom line (2 Vdsat + 50 mV at most 0.5 V for NMOS and 0.62 V for PMOS). The tail M3 is sized for 0.20 V.
- L is 0.5 um on the input pair, 1 um on the tail, the PMOS sources and both cascodes, and 2 um on the NMOS sinks.
- The input pair is scanned from 4 to 120 um in 5% steps. A wider pair raises gm1 and omega_u, so r falls and the ff_cold margin bounds the pair from above. Among pairs that keep 65 degrees at ff_cold, we take the smallest whose settling time (the worse of ss_hot and ss_cold) is within 0.3 ns of the best.
- Widths are rounded up to whole 0.05 um fingers of at most 8 um, with an even finger count on the input pair.

The script stops with an error if the result misses any of these in the model: headroom at ss_hot, 35 ns settling at ss_hot and ss_cold, 65 degrees at ff_cold, or 7.9e-8 V^2 at ff_hot.

## Result

| device | W (um) | L (um) | nf |
|---|---|---|---|
| M1, M2 | 31.2 | 0.5 | 4 |
| M3 | 78.5 | 1 | 10 |
| M4, M5 | 171.6 | 1 | 22 |
| M6, M7 | 88.8 | 1 | 12 |
| M8, M9 | 37.5 | 1 | 5 |
| M10, M11 | 75.0 | 2 | 10 |

Model figures from `tclsh sizing/sizing.tcl`:

| corner | settling (ns) | slewing (ns) | tau (ns) | tau_env (ns) | r | phase margin (deg) | gm1 (mS) | noise at 125 C (V^2) |
|---|---|---|---|---|---|---|---|---|
| tt | 19.6 (model) | 4.5 | 2.44 | 1.81 | 2.94 | 71.1 (model) | 1.86 | |
| ss_hot | 23.8 (model) | 5.1 | 3.46 | 2.24 | 3.51 | 74.0 (model) | 1.43 | 5.2e-8 (model) |
| ss_cold | 30.6 (model) | 11.8 | 3.80 | 2.43 | 3.68 | 74.8 (model) | 1.31 | |
| ff_cold | 17.1 (model) | 4.4 | 1.88 | 1.54 | 2.63 | 69.1 (model) | 2.19 | |
| ff_hot | 20.0 (model) | 3.6 | 2.61 | 1.94 | 2.91 | 71.0 (model) | 1.58 | 6.6e-8 (model) |

At ss_hot the NMOS stack needs 0.469 V and the PMOS stack 0.589 V (model). Slewing at ss_cold remains the largest single term, as in the budget.

With r near 3.5 at the slow corners the envelope decays faster than a first-order loop would, so the model's linear settling is shorter than the budget's, which took tau_env = tau. The margin at ff_cold (r = 2.6, 69 degrees) is what limits the input pair.

## Limits of the model

- The DC gain estimate takes the gds of sources and sinks at |Vds| = 0.3 V and the others at 0.6 V. It gives 69 dB at tt and 65 dB at ss_hot (model), below the 68 dB row. gm/gds of these devices roughly doubles between 0.3 and 0.35 V, so the estimate is only a warning, and the ota_ac bench decides. Longer sources and sinks or lower Vdsat targets add less than 2 dB in the model and cost settling.
- Junction capacitances are those of a single-finger device, which overstates them for multi-finger layouts.
- Bias currents at ff are taken from tt, and at ss from the settling budget, rather than from a simulation of the bias generator.

## Checks

| what | command | figure |
|---|---|---|
| fit against the sweeps at the signoff corner | `signoff sim signoff/jasra.toml sizing_fit --corner tt` | fit_err_pct = 5.71 (schematic models, tt) |
| model, fit and sweep reading | `tclsh tests/sizing.test` | |
| schematic carries the emitted sizes | `tclsh tests/ota_sizes.test` | |

The `sizing_fit` bench (`sizing/fit_bench.tcl`) writes its sweep deck in `$SIGNOFF_DIR` with `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` included, fits every length, prints one line per fit and the worst error as `fit_err_pct`, and exits non-zero when ngspice fails or a sweep file is missing or garbled. It runs in a few seconds.
