# Switched-capacitor network and sub-converter

The mdac holds Cs and Cf (1.3 pF each, cap_mim_m3_1 25.3 um square, one geometry, top plates on xp and xn) with every switch that touches them. The phase generator makes p1, p2 and their early and complementary copies from the bench clock. The sub-converter is a res_high_po ladder and two StrongARM comparators clocked by p1b, and the decoder turns their outputs into the reference selects. Phase 1 follows clk high.

Every switch whose node can sit between 0.6 and 1.0 V is a bootswitch cell: one 8 um nfet whose gate rides about 0.8 vdd above the node on its in pin, with its own bootstrap capacitor. The sampling and top-plate switches are one cell each, and the output reset, flip and reference switches two cells in parallel. The two vrefn switches only ever see 0.5 V and stay plain nfets.

## Bootswitch cell

| port | use |
|---|---|
| vdd, vss | supply; the switch body is on vss |
| in | the node the gate follows, the source side of the switch |
| out | the other side of the switch |
| ck, ckb | on while ck is high |

The cell is xschem/bootswitch.sch with its symbol xschem/bootswitch.sym, both edited in xschem. mdac names the symbol from the project root, because xschem looks for relative symbols from the folder it runs in.

## Design failures met

- **Transmission gates are off at ss, 1.62 V, -40 C.** At that corner Vthn is 0.78 V and |Vthp| 0.98 V at L = 0.15 um, so the gate of a 12/24 um pair leaves a dead band around 0.9 V where it measured 62 kOhm. Even at tt it was 850 Ohm at 1.0 V. Tying the pfet body to its source only brought it to 15 kOhm. The fix is the bootstrapped nfet described above, which gives 116 Ohm worst case at that corner. This departs from the transmission gates of the plan, and it applies to the input, top-plate and reset switches as well, because vcmi (0.95 V) sits in the middle of the dead band.
- **Comparator offset from kickback.** With the thresholds from the ladder (4.5 kOhm at the taps) and the signal through 500 Ohm, the hi comparator tripped at 88 mV instead of 125 mV. The latch kicks the common mode of both input pairs through their gate capacitance, and the pair with the softer source recovers more slowly, so it carries less gm during the decision. The 125 mV across each pair turns that gm difference into offset. With 500 Ohm on both pairs the offset is 0.2 mV. We put 200 fF MIM capacitors on thp and thn, which leaves -10 mV of systematic offset (the signal side is now the softer one). For the lo comparator it has the opposite sign, so both thresholds move toward zero.
- **Broken model bin at ff, -40 C.** An nfet_01v8 with L = 0.15 um and 3 um fingers (W = 6, nf = 2) stops ngspice with "u0 at current temperature is not positive". The comparator tail uses 4 um fingers, and no cell here uses 3 um fingers.
- **Weak output reset.** In the first whole-stage run the output common mode in phase 1 was 0.62 V, because 4 um reset switches could not sink the OTA's unbalanced current. They are now 12 um, which gives 0.71 V. The CMFB now resets cmc to vbcm in phase 1, so the phase-1 output CM no longer sets its charge (see the amplifier core notes).
- **Simulator tolerance.** At the default reltol of 1e-3 an 0.8 V node wanders by about 1 mV, which made the offset ramp chatter and scattered residues by 1.5 mV. The plain checks use reltol = 1e-4, like signoff.

Note that the bootstraps start from the operating point with their capacitors uncharged, so the first phase of a transient runs unboosted. Benches that measure must keep a warm-up conversion.

## Phase-line load

The drivers end in 4/8 um inverters, sized for about 250 fF. From the netlists of the first stage (0.7 pF, shared bootstraps), the gate and wire load on each line is estimated as follows. The bootswitch cells add about 4 um of gate on ck and 6 um on ckb per cell, and amplify_window_ns stays above 46.0 ns at every corner with them and the decision delay.

| line | own mdac | next-stage mdac | comparators, decode, cmfb | total |
|---|---|---|---|---|
| p1 | 31 fF | 17 fF | 7 fF | 55 fF |
| p1b | 41 fF | 24 fF | 56 fF | 121 fF |
| p1e | 14 fF | none | none | 14 fF |
| p2 | 17 fF | 31 fF | 30 fF | 78 fF |
| p2b | 24 fF | 41 fF | 14 fF | 79 fF |
| p2e | none | 14 fF | none | 14 fF |

The timing checks added a further 20 to 30 fF on each main line as margin.

## Measured figures

The figures below come from short ngspice decks with real loads: the mdac and a next-stage mdac on the phase lines, the decoder on the comparator outputs and the mdac on the selects. The clock has 0.2 ns edges through 50 Ohm. They were made by `tclsh benches/checks/run.tcl` on fresh netlists (`make netlists`), which runs every deck at every column below with reltol = 1e-4. These decks run outside signoff and are not part of CI.

The last two columns are the crossings that the supply and temperature ranges allow, fast and hot at low supply and slow and cold at high supply. The decks load the kit's plain ss and ff sections, so resistors and capacitors stay typical in every column.

| block | figure | tt | ss, 1.62 V, -40 C | ss, 1.62 V, 125 C | ff, 1.98 V, -40 C | ff, 1.62 V, 125 C | ss, 1.98 V, -40 C |
|---|---|---|---|---|---|---|---|
| mdac | flip and reference switch Ron, worst over 0.5 to 1.0 V | 99 Ohm | 116 Ohm | 166 Ohm | 55 Ohm | 138 Ohm | 82 Ohm |
| mdac | vrefn switch Ron at 0.5 V | 85 Ohm | 127 Ohm | 162 Ohm | 44 Ohm | 132 Ohm | 66 Ohm |
| phasegen | p1 fall to p2 rise, 50 % | 1.45 ns | 2.20 ns | 2.05 ns | 1.01 ns | 1.61 ns | 1.26 ns |
| phasegen | p1 below 10 % to p2 above 10 % | 1.29 ns | 1.99 ns | 1.83 ns | 0.88 ns | 1.43 ns | 1.11 ns |
| phasegen | p2 below 10 % to p1 above 10 % | 1.23 ns | 1.90 ns | 1.76 ns | 0.84 ns | 1.37 ns | 1.06 ns |
| phasegen | main phase below 10 % to opposite early phase above 10 % | 0.64 ns | 1.07 ns | 0.89 ns | 0.44 ns | 0.70 ns | 0.56 ns |
| phasegen | p1e fall ahead of p1 fall | 0.62 ns | 0.87 ns | 0.90 ns | 0.42 ns | 0.70 ns | 0.52 ns |
| phasegen | p2 rise to p2e fall | 47.9 ns | 46.9 ns | 47.1 ns | 48.6 ns | 47.7 ns | 48.2 ns |
| phasegen | p1 rise, 10 to 90 % | 0.22 ns | 0.31 ns | 0.27 ns | 0.17 ns | 0.23 ns | 0.21 ns |
| decode | p2 rise to selp rise | 0.21 ns | 0.28 ns | 0.28 ns | 0.16 ns | 0.21 ns | 0.20 ns |
| decode | truth table, 14 states | pass | pass | pass | pass | pass | pass |
| comparator | clk rise to decision at 10 mV overdrive | 0.68 ns | 1.32 ns | 0.67 ns | 0.68 ns | 0.45 ns | 1.29 ns |
| ladder | thp - thn, reference current | 125.0 mV, 26 uA | 125.0 mV, 27 uA | 125.0 mV, 25 uA | 125.0 mV, 26 uA | 125.0 mV, 24 uA | 125.0 mV, 27 uA |
| path | worst residue error, six conversions | 0.5 mV | 0.3 mV | 0.4 mV | 1.3 mV | 0.8 mV | 0.2 mV |
| path | p1 fall to both decisions, worst | 1.03 ns | 1.88 ns | 1.13 ns | 0.96 ns | 0.85 ns | 1.67 ns |
| path | p2 rise to select rise, worst | 0.21 ns | 0.30 ns | 0.29 ns | 0.16 ns | 0.22 ns | 0.67 ns |

The runner exits with an error when a deck fails to run or leaves a figure empty, and when a row misses its rule:

- every flip, reference and zero switch stays at or below 500 Ohm, and so does each vrefn switch at 0.5 V
- p1 and p2 never overlap at 10 %, and neither early phase overlaps the opposite main phase
- p1e falls before p1, and p2e falls at least 45 ns after p2 rises
- every decode output is within 10 % of a rail with the value its truth table gives, for every pair of hi and lo with p2 high and low
- the comparator decides in each of its three cycles, and the losing output stays below half the supply
- each residue of the path stays within vref, and both comparators decide before p2 rises

The path row runs phasegen, subadc, decode and the mdac with a behavioural amplifier in place of the OTA and CMFB, through 500 Ohm per input leg, and compares each residue with 2 vin - D vref. Its inputs are +0.3, -0.3, +0.1, +0.14, -0.14 and +0.4 V, so the slowest decisions are the three that lie 15 to 25 mV from a threshold.

Both crossings keep every block working, and the switch, phase and decode rules hold there. The decision rule is missed at the slow and cold crossing and, by a few picoseconds, at ff, 1.98 V, -40 C. At ss, 1.98 V, -40 C the high supply shortens the non-overlap gap to 1.18 ns in the path, while the comparator stays as slow as at ss, 1.62 V, -40 C. The hi decision for +0.1 V then comes 0.49 ns after p2 rises, and the select follows 0.67 ns after p2 instead of 0.2 ns. At ff, 1.98 V, -40 C the same decision is 12 ps after p2 rises, which the select timing does not show. Neither case affects the residue, only the settling time left after the select rises. The decision delay in phasegen (see below) has since closed both.

The comparator offset comes from the comparator_offset bench, a 300 mV ramp over 300 decisions through 500 Ohm, with the ladder for the threshold and the decoder as load:

| run | offset |
|---|---|
| `signoff sim signoff/jasra.toml comparator_offset --corner tt --samples 0` | -9.8 mV |
| `signoff sim signoff/jasra.toml comparator_offset --corner tt --samples 30` | mean -10.0 mV, sigma 6.6 mV, mean - 3 sigma -29.6 mV, mean + 3 sigma +9.7 mV |

One run takes about 10 s.

## Bootswitch overstress

bootswitch_stress runs the stage over full-scale conversions and prints the largest gate-source or gate-drain voltage of any device in the stage's 22 bootswitch cells, less the supply (overstress_mv, row bootswitch_overstress, at most 50 mV). Every figure below is schematic, from `signoff sim signoff/jasra.toml bootswitch_stress --corner CORNER`.

| attempt | change | ff_cold (mV) | ss_cold (mV) | ss_hot (mV) | device |
|---|---|---|---|---|---|
| 1 | the first stage's bootstrap, one cell per switch | 358 | | | ML and MH of the top-plate switch |
| 2 | MJ (2 um) holds the bottom plate at the input while ck is high | 327 | | 268 | MC of the zero switches |
| 3 | as 2, with MB at 4 um and the gate discharge back at 2 um | 273 | 267 | 246 | MC of the reference switches |
| 4 | as 1, with MB on the drive node instead of ckb | 535 | | 440 | ML and MH of the top-plate switch |
| 5 | as 3, MJ 0.5 um | 187 | 167 | | MC of the reference switches |
| 6 | as 3, MJ 0.42/0.5 um | 164 | 151 | | MC of the reference switches |
| 7 | as 3, MJ 0.42/1 um | 153 | 179 | | ML of the top-plate switch at ss_cold |
| 8 | as 5, MB 8 um | 175 | 156 | | MC of the reference switches |
| 9 | as 5, the discharge MD at 1 um | 163 | 144 | | MC of the reference switches |

As the cell turns on, MG shares the boosted charge with the switch gate while the bottom plate floats, so the plate dips about 0.36 V below vss at ff_cold and ML and MH see the supply plus the dip. MJ removes the dip, but a strong MJ lifts the plate to the input before the gate has risen, and MC sees the boosted plate against its low gate. A weak MJ trades the two, and the least overstress at both ff_cold and ss_cold came from attempt 6, which the cell keeps. Attempt 9 was a little lower but slows the gate discharge, which the top-plate switch needs fast for the gain error. The row misses at every corner and stands in signoff/pending. What remains to try is a drive for the gate of MC that never falls more than vdd below the boosted plate, at turn-on as well as turn-off.

## Decision delay

The comparators are clocked by p1b and must decide before p2 rises, when the decoder drives the reference selects. At ss, 1.98 V, -40 C (the ss_cold_hv crossing) the high supply shortened the gates' gap from p1 falling to p2 rising to 1.25 ns in path_residue, while the slowest decision (hi for +0.1 V) still took 1.52 ns. The StrongARM decides about as slowly at 1.98 V as at 1.62 V at that process and temperature, but the gates speed up with the supply, so path_decision read -0.28 ns there and only 0.06 ns at ff_cold.

The phase 2 side of the non-overlap latch now waits for p1b_late, a copy of p1b through RD (res_high_po, 0.35 by 10 um, about 10 kOhm) into CD (a 5 um MIM square, about 60 fF) and two minimum inverters. Only the edge from p1 to p2 moves, so the p1 phase and the gap from p2 to p1 are unchanged. The delay is an RC because gate delay at ss, -40 C grows about 1.75 times from 1.98 to 1.62 V, and more gates would take that much more from the p2 window at ss_cold, where it is shortest. The RC adds 0.58 ns at ss_cold_hv and 0.89 ns at ss_cold, where the resistor and capacitor corners are both high.

| attempt | change | path_decision at ss_cold_hv | phase_window at ss_cold | amplify_window at ss_cold | amplify_window at ff_cold |
|---|---|---|---|---|---|
| 0 | none | -0.276 ns | 46.83 ns | 46.93 ns | 48.56 ns |
| 1 | RD and CD on the phase 2 side of the latch | +0.296 ns | 45.94 ns | 46.03 ns | 48.14 ns |

Attempt 1 is kept. The figures come from `signoff sim benches/crossings.toml path_residue --corner ss_cold_hv`, `signoff sim benches/crossings.toml phasegen_timing --corner ss_cold` and `signoff sim signoff/jasra.toml stage_function --corner ss_cold --schematic` (and `--corner ff_cold`), and function_codes stays at 0 at both corners. The nine corners below come from `signoff run benches/crossings.toml -j 1 --only spec`, stopped after path_residue, and the figures before it from `signoff sim` of each bench at each corner. Phase_nonoverlap is set by the edge from p2 to p1 and did not change.

| corner | path_decision before | path_decision after | phase_window before | phase_window after | phase_nonoverlap after |
|---|---|---|---|---|---|
| tt | 0.409 ns | 0.998 ns | 47.87 ns | 47.27 ns | 0.676 ns |
| ss_hot | 0.754 ns | 1.680 ns | 46.99 ns | 46.08 ns | 0.941 ns |
| ss_cold | 0.430 ns | 1.310 ns | 46.83 ns | 45.94 ns | 1.133 ns |
| ff_cold | 0.055 ns | 0.467 ns | 48.52 ns | 48.09 ns | 0.460 ns |
| ss_hot_rlow | 0.880 ns | 1.448 ns | 46.98 ns | 46.39 ns | 0.942 ns |
| ss_cold_hv | -0.276 ns | 0.296 ns | 48.14 ns | 47.56 ns | 0.589 ns |
| ff_hot_rlow | 0.722 ns | 1.229 ns | 47.64 ns | 47.13 ns | 0.733 ns |
| ff_hot_rhigh | 0.768 ns | 1.570 ns | 47.64 ns | 46.83 ns | 0.733 ns |
| tt_hot | 0.768 ns | 1.449 ns | 47.35 ns | 46.66 ns | 0.828 ns |

