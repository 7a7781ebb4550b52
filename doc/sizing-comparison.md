# OTA sizing: charge sheet against square law

The stage's OTA is sized with the all-region charge-sheet relation and the second-order step-response envelope (doc/sizing.md). To see what that buys on this stage, `tclsh sizing/sizing.tcl` also sizes the same folded cascode the textbook way and writes `sizing/ota_sizes_squarelaw.txt`. No product cell carries those sizes. `make squarelaw` simulates both OTAs in the whole stage on the schematic at ss_hot and ss_cold.

## Square-law sizing

Each device follows I = (k'/2)(W/L)(Vgs - Vt)^2 with gm = 2I/Vov. k' and Vt are fitted per type, length and corner to the same ngspice sweeps as the charge-sheet fit, as a straight line through sqrt(I/W) against Vgs over the points past the gm/ID peak whose measured gm/ID lies between 4 and 10 /V. That window is where we take the square law to hold, so its overdrive floor is 2/(10 /V) = 0.2 V. The fit holds the current within 4.6% over the window at every corner.

| type | L (um) | k' at ss_hot (A/V^2) | Vt at ss_hot (V) | k' at ss_cold (A/V^2) | Vt at ss_cold (V) |
|---|---|---|---|---|---|
| nfet | 0.5 | 1.40e-4 | 0.542 | 2.60e-4 | 0.648 |
| nfet | 1 | 1.54e-4 | 0.512 | 2.97e-4 | 0.627 |
| nfet | 2 | 1.54e-4 | 0.479 | 3.12e-4 | 0.607 |
| pfet | 1 | 4.28e-5 | 0.832 | 7.79e-5 | 1.114 |
| pfet | 2 | 4.39e-5 | 0.852 | 8.00e-5 | 1.133 |

Settling is first order, T = t_dac + t_slew + tau ln(dV_lin/eps) with tau = 1/omega_u, omega_u = beta gm1/CL,eff and dV_lin = I_tail/(beta gm1). beta, CL,eff, t_dac, the 1 V step and the band are those of the charge-sheet model, with the capacitances read from the sweeps at each device's current density. The target is the same 40 ns at ss_hot and ss_cold (`sizing::settle_max`).

The square-law design keeps these rules of the charge-sheet sizing:

- the 2 ID/gm targets at ss_hot_rlow become overdrive targets (0.153 V for M3, 0.22 V for M4 and M5, 0.20 V for M6 and M7, 0.16 V for M8 and M9);
- finger widths, the finger-count multiples that the vbcm replica needs, the fixed sink's share of the tail and the CMFB sink's finger count;
- 50 mV across the tail above the overdrive of M3 at every corner;
- the branch currents in the product's proportion to the input current (tail 2 I1, sources 2.08 I1, output branches 1.08 I1), which leaves each branch more than half the tail while slewing.

It chooses its own input current and pair width. The input current at tt is scanned in 1 uA steps, and the least one that settles within 40 ns at ss_hot and ss_cold in the square-law model is kept. The pair is the widest that keeps 0.2 V of overdrive at ss_hot and ss_cold, unless that leaves less than the tail margin, in which case it is the narrowest pair that keeps the margin.

The floor and the tail cannot both hold. With vcmi at 0.95 V, the fitted Vt of 0.542 V at ss_hot_rlow leaves the pair 0.172 V once the body shift, M3 and the margin are taken off. A pair at 0.2 V at ss_hot carries 1.59 times that current at ss_hot_rlow and runs at 0.25 V there. The tail wins, so the pair sits at 0.164 V at ss_hot_rlow, 0.130 V at ss_hot and 0.075 V at ss_cold, the last well outside the window its model was fitted in.

| device | charge sheet W / L / nf | square law W / L / nf |
|---|---|---|
| M1, M2 | 140 / 0.5 / 20 | 84 / 0.5 / 12 |
| M3 | 1152 / 2 / 144 | 768 / 2 / 96 |
| M4, M5 | 1920 / 2 / 240 | 1344 / 2 / 168 |
| M6, M7 | 712 / 1 / 89 | 424 / 1 / 53 |
| M8, M9 | 536 / 2 / 67 | 376 / 2 / 47 |
| M10, M11 | 384 / 2 / 48 | 288 / 2 / 36 |
| M12, M13 | 96 / 1 / 48 | 72 / 1 / 36 |
| input current at tt | 260 uA | 209 uA |

## Building the variant

The OTA schematic is not regenerated for the variant. `sizing/resize_netlist.tcl` writes `build/squarelaw/ota.spice` from `build/xschem/ota.spice` with the square-law W, L and nf, and `xschem/gen/bias.tcl` writes the variant's bias cell from the square-law sizes file, whose `tt currents` line sets the replica densities. `benches/squarelaw.toml` points ota and bias at those netlists and every other cell at `build/xschem/`, with the locked ss_hot and ss_cold corners and the specification's rows for the benches it runs.

## Results

Model figures come from `tclsh sizing/sizing.tcl` at commit bdd1b56 (`sizing/ota_sizes.txt` and `sizing/ota_sizes_squarelaw.txt`), each design in its own model. Schematic figures come from `make squarelaw` at commit bdd1b56, whose report is kept in doc/runs/squarelaw.txt: `signoff sim benches/squarelaw.toml stage_settle ota_ac loop --schematic --corner ss_hot,ss_cold --samples 0 -j 2` for the square law and the same on signoff/jasra.toml for the charge sheet. OTA current and power are taken from the bench, not computed: ota_ac reads the OTA's and the bias cell's supply currents at sense sources on their pins at the operating point and prints their power at vdd (`ota_supply_ua`, `ota_bias_power_mw`).

| design | corner | OTA current (uA, schematic) | OTA and bias power (mW, schematic) | settling, own model (ns) | settle_ns (schematic) | overshoot_pct (schematic) | dm_pm_deg (schematic) |
|---|---|---|---|---|---|---|---|
| charge sheet | ss_hot | 1060 | 2.12 | 33.6 | 23.1 | 0.0069 | 78.7 |
| charge sheet | ss_cold | 672 | 1.34 | 38.1 | 32.8 | 0.22 | 72.0 |
| square law | ss_hot | 854 | 1.75 | 36.4 | 35.6 | 0 | 84.2 |
| square law | ss_cold | 542 | 1.12 | 40.0 | 36.5 | 0.0008 | 77.7 |

Both designs meet every row they were run against at these two corners: settling within 45 ns, gain error, DC gain (72.4 dB for the square law against 73.3 to 73.7 dB) and both phase margins. The square law misses the 35 ns stretch row at ss_cold (36.5 ns).

| design | corner | unity-gain frequency, own model (MHz) | dm_unity_mhz (schematic) | model against bench |
|---|---|---|---|---|
| charge sheet | ss_hot | 45.5 | 47.5 | -4% |
| charge sheet | ss_cold | 43.8 | 42.4 | +3% |
| square law | ss_hot | 44.0 | 39.0 | +13% |
| square law | ss_cold | 47.4 | 35.8 | +32% |

The model frequencies are 1/(2 pi tau) with tau from the two sizes files.

## What the comparison shows

On this stage the buildable square-law design neither carries excess current nor rings. It draws about 20% less OTA current and 17% less OTA and bias power than the product at both corners, and its steps show no overshoot (at most 0.0008%) where the product's shows 0.22% at ss_cold. It pays in speed: 12.6 ns slower at ss_hot and 3.7 ns slower at ss_cold.

The square law goes wrong where the specification says it does, in its device model. The tail headroom pushes the pair into moderate inversion, where the square law overstates gm, so its unity-gain frequency lands 13% and 32% above the loop bench. The charge-sheet model of the same sizes gives gm1 = 2.57 mS at ss_cold where the square law gives 3.29 mS, and for the product it lands within 5% of the bench. The square law's settling prediction still covered the simulation, because its optimistic gm and its first-order envelope, which leaves out the faster second-order decay at r near 3, err in opposite directions. That agreement comes from two errors cancelling and not from the model.

Excess current appears when the square law is allowed to keep its pair in strong inversion. Held at 0.2 V at ss_hot and ss_cold with the tail margin left out, it asks for 505 uA per input device, 1.94 times the product's 260 uA, and leaves a tail margin of -58 mV at tt and -225 mV at ss_hot_rlow (model, from the same sizes file). That design cannot be built at vcmi = 0.95 V and 1.62 V, so it was not simulated.

Ringing did not appear because the lower currents and the narrower pair leave the non-dominant pole far out. The charge-sheet model puts r at 2.95 and 3.06 for the square-law sizes at ss_hot and ss_cold, against 2.17 and 2.25 for the product, whose r the charge-sheet sizing placed for 65 degrees at ff_cold. Nothing in the first-order model would have stopped a closer pole, but on this stage none came.

Note that the product's currents are the architecture's budget, not the least that the charge-sheet sizing allows. The charge-sheet model gives the square-law sizes 32.4 and 38.0 ns, inside the 40 ns target, so a charge-sheet design at these currents was within reach. We did not size one, so the current comparison is between a budgeted design and a minimized one.

## Not run

- The square-law design was simulated at ss_hot and ss_cold only. Its noise, start-up, function at the real clock, its margin at ff_cold and its gain at ss_hot_rlow, where its tail margin is smallest (0.058 V in its model), were not run.
- No extracted layout of the square-law OTA exists.
