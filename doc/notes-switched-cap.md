# Switched-capacitor network and sub-converter

The mdac holds Cs and Cf (0.70 pF each, cap_mim_m3_1 of one geometry, top plates on xp and xn) with every switch that touches them. The phase generator makes p1, p2 and their early and complementary copies from the bench clock. The sub-converter is a res_high_po ladder and two StrongARM comparators clocked by p1b, and the decoder turns their outputs into the reference selects. Phase 1 follows clk high.

Every switch whose node can sit between 0.6 and 1.0 V is a single nfet with a bootstrapped gate, so its gate rides about 0.8 vdd above the node it passes. Fixed-level switches share one bootstrap per control line (top plates at vcmi, output reset and the zero reference at vcm). The two vrefn switches only ever see 0.5 V and stay plain nfets.

## Design failures met

- **Transmission gates are off at ss, 1.62 V, -40 C.** At that corner Vthn is 0.78 V and |Vthp| 0.98 V at L = 0.15 um, so the gate of a 12/24 um pair leaves a dead band around 0.9 V where it measured 62 kOhm. Even at tt it was 850 Ohm at 1.0 V. Tying the pfet body to its source only brought it to 15 kOhm. The fix is the bootstrapped nfet described above, which gives 116 Ohm worst case at that corner. This departs from the transmission gates of the plan, and it applies to the input, top-plate and reset switches as well, because vcmi (0.95 V) sits in the middle of the dead band.
- **Comparator offset from kickback.** With the thresholds from the ladder (4.5 kOhm at the taps) and the signal through 500 Ohm, the hi comparator tripped at 88 mV instead of 125 mV. The latch kicks the common mode of both input pairs through their gate capacitance, and the pair with the softer source recovers more slowly, so it carries less gm during the decision. The 125 mV across each pair turns that gm difference into offset. With 500 Ohm on both pairs the offset is 0.2 mV. We put 200 fF MIM capacitors on thp and thn, which leaves -10 mV of systematic offset (the signal side is now the softer one). For the lo comparator it has the opposite sign, so both thresholds move toward zero.
- **Broken model bin at ff, -40 C.** An nfet_01v8 with L = 0.15 um and 3 um fingers (W = 6, nf = 2) stops ngspice with "u0 at current temperature is not positive". The comparator tail uses 4 um fingers, and no cell here uses 3 um fingers.
- **Weak output reset.** In the first whole-stage run the output common mode in phase 1 was 0.62 V, because 4 um reset switches could not sink the OTA's unbalanced current. They are now 12 um, which gives 0.71 V. The remaining 40 mV depends on the CMFB's phase-1 behaviour.
- **Simulator tolerance.** At the default reltol of 1e-3 an 0.8 V node wanders by about 1 mV, which made the offset ramp chatter and scattered residues by 1.5 mV. The plain checks use reltol = 1e-4, like signoff.

Note that the bootstraps start from the operating point with their capacitors uncharged, so the first phase of a transient runs unboosted. Benches that measure must keep a warm-up conversion.

## Phase-line load

The drivers end in 4/8 um inverters, sized for about 250 fF. From the netlists, the gate and wire load on each line is estimated as follows.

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

Plain ngspice runs (reltol = 1e-4) with real loads: the mdac and a next-stage mdac on the phase lines, the decoder on the comparator outputs and the mdac on the selects. The clock has 0.2 ns edges through 50 Ohm. These short decks run outside signoff and are not part of CI.

| block | figure | tt | ss, 1.62 V, -40 C | ss, 1.62 V, 125 C | ff, 1.98 V, -40 C |
|---|---|---|---|---|---|
| mdac | flip and reference switch Ron, worst over 0.5 to 1.0 V | 99 Ohm | 116 Ohm | 166 Ohm | 55 Ohm |
| mdac | vrefn switch Ron at 0.5 V | 85 Ohm | 127 Ohm | 162 Ohm | 44 Ohm |
| phasegen | p1 fall to p2 rise, 50 % | 1.45 ns | 2.20 ns | 2.05 ns | 1.01 ns |
| phasegen | p1 below 10 % to p2 above 10 % | 1.29 ns | 1.99 ns | 1.83 ns | 0.88 ns |
| phasegen | p1e fall ahead of p1 fall | 0.62 ns | 0.87 ns | 0.90 ns | 0.42 ns |
| phasegen | p2 rise to p2e fall | 47.9 ns | 46.9 ns | 47.1 ns | 48.6 ns |
| phasegen | p1 rise, 10 to 90 % | 0.22 ns | 0.31 ns | 0.27 ns | 0.17 ns |
| decode | p2 rise to selp rise | 0.21 ns | 0.28 ns | 0.28 ns | 0.16 ns |
| comparator | clk rise to decision at 10 mV overdrive | 0.68 ns | 1.32 ns | 0.67 ns | 0.68 ns |
| ladder | thp - thn, reference current | 125.0 mV, 26 uA | 125.0 mV, 27 uA | 125.0 mV, 25 uA | 125.0 mV, 26 uA |
| path | worst residue error, six conversions | 0.5 mV | 0.3 mV | 0.4 mV | 1.3 mV |

The decode truth table was checked at tt and at ss, 1.62 V, -40 C for every pair of hi and lo with p2 high and low. The early phases never overlap the opposite main phase (0.44 ns at 10 % at ff, -40 C). The path row runs phasegen, subadc, decode and the mdac with a behavioural amplifier in place of the OTA and CMFB, through 500 Ohm per input leg, and compares each residue with 2 vin - D vref. At ff, -40 C a decision reaches the selects 1.1 ns after p1 falls, which is inside the gap there.

The comparator offset comes from the comparator_offset bench, a 300 mV ramp over 300 decisions through 500 Ohm, with the ladder for the threshold and the decoder as load:

| run | offset |
|---|---|
| `signoff sim signoff/jasra.toml comparator_offset --corner tt --samples 0` | -9.8 mV |
| `signoff sim signoff/jasra.toml comparator_offset --corner tt --samples 30` | mean -10.0 mV, sigma 6.6 mV, mean - 3 sigma -29.6 mV, mean + 3 sigma +9.7 mV |

One run takes about 10 s.
