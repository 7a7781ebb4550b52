# Layout notes

The OTA and its CMFB are drawn in Magic by layout/ota.tcl and layout/cmfb.tcl, which `make layout` runs into build/gds. Every transistor and capacitor is the kit's own device, placed by `magic::gencell`, and the scripts paint the wiring, the tap rings and the port labels at coordinates of their own. The OTA script reads sizing/ota_sizes.txt, so a new size set is drawn by rerunning it. `make plots` redraws doc/layout-ota.png and doc/layout-cmfb.png.

## OTA

Each device is cut into units of about four fingers, each unit a gencell of its own. The units stand in rows with a two-finger dummy at each end, and each row has a tap ring on its four sides. The rows of a PMOS block also sit in their own n-well.

| block | devices | order in a row | ring and well tied to |
|---|---|---|---|
| PMOS sources | M4, M5 | A B B A, folded over several rows | vdd |
| PMOS cascodes | M6, then M7 | one device a row | fp, fn (their sources) |
| input pair | M1, M2 | A B B A over B A A B, in one ring | vss |
| tail | M3 | one device | vss |
| NMOS cascodes | M8, M9 | A B B A | vss |
| sinks | M10, M11 and M12, M13 | A B B A | vss |

M6 and M7 have their bodies on their sources, so each needs a well of its own and they are not interdigitated. The input pair is common-centroid in two dimensions, because each of its rows is symmetric and the lower row swaps the devices.

Inside a row every source and drain strip of metal1 has a via to a metal2 strap that runs along the row at its net's height. The gates are joined by a metal1 bar over their contacts and reach a metal2 gate line beyond the row. Every strap and gate line runs out to the left, where each net has a vertical metal3 trunk, and the ports are labelled on the trunks. The trunks of inp and inn stand nearest to the rows, and the input pair is the shortest block, so the summing-node lines are short. A dummy's gate, source and drain are shorted to the row's rail by a metal1 bar, so LVS drops it.

## CMFB

The four switches stand in one row, each with the kit's own guard ring, and two metal2 straps along the row carry cmc and vbcm. The gates of these 0.15 um devices have their contacts on alternate ends, so each device joins its top and bottom gate bars in a metal1 spine outside its ring. The two sense capacitors are equal square MIM units in one orientation above the row, with their top plates joined in metal4 below them and their bottom plates labelled outp and outn. vcm, p2 and p2b reach the cell but no device in it, so they are labelled on small metal2 pads.

## Results

The cells as drawn at commit f566290 (`signoff run signoff/jasra_core.toml`), DRC clean in Magic and KLayout and matched by LVS. Wiring is the extracted capacitance between nets, 6083 fF in the OTA and 108 fF in the CMFB.

| cell | width (um) | height (um) | area (um^2) |
|---|---|---|---|
| ota | 203.1 | 279.0 | 56673 |
| cmfb | 44.9 | 31.6 | 1420 |

## Failures

### Wire-load capacitors refused by LVS

LVS refused the schematics of both cells because they held ideal capacitors (C5 in cmfb, C1 and C2 in ota) for the estimated wiring. The generators no longer write them, since the extracted netlists carry the real wiring.

### Via pads too close on a single-finger device

The two strips of the single-finger M3 of the CMFB stand 0.44 um apart, not 0.48 um as in the multi-finger devices of the same length, and two via pads of 0.32 um left 0.12 um of metal1 between them (met1.2). Strips of one net closer than 0.46 um now share one pad, and the strip pitch follows the kit's rule for one finger.

### Magic script stopped inside the device generator

A procedure named `split` in layout/ota.tcl replaced Tcl's own, which `magic::gencell` uses, and the generator failed with "can't use empty string as operand". The procedure is now called `units`. Magic exits with status 0 after such an error, so `make layout` deletes the old GDS first and fails when none is written.

### Summing-node lines coupled along the whole cell

The first OTA layout had its bus on the right, so the inp and inn lines ran side by side from the left edge of the pair to the far side of the widest row, about 185 um at a 0.6 um pitch. The extraction (`signoff extract signoff/jasra_core.toml ota`) gave 36 fF between inp and inn and 17.5 fF from each to vss, about 90 fF on each summing node in differential operation. With that layout stage_settle at tt settled in 18.3 ns extracted against 15.8 ns on the schematic. The bus now stands left of the rows with the inp and inn trunks nearest, which brings the coupling down to 7.4 fF and 6.8 fF.

### ota_ac stopped at the time limit on the extracted OTA

The extracted OTA of the first size set had 769 transistors, one for each finger and dummy, against 13 in the schematic. ota_ac sweeps the input over 2001 DC points, and on the extracted netlist nearly every point needs dynamic gmin stepping (1659 times at ss_hot, against 726 on the schematic), so one corner takes 29 to 31 minutes on one thread. In the first whole run of signoff/jasra_core.toml, tt, ss_cold and ff_cold were stopped at signoff's 30-minute limit. A sweep of 321 points in 25 uV steps fared little better: raising the iteration limit to 400 cut the gmin fallbacks to four in a plain ngspice run, but under signoff's HSPICE compatibility mode (ngbehavior=hsa) nearly every point still fell back, and one corner ran over 10 minutes. The sweep now covers only the chord: after the operating point and the AC run, the deck takes the input that nulls the output from the gain at 1 Hz and sweeps 41 points over twice the chord's input range around it, so each step moves the output by about 50 mV. ota_ac on the extracted OTA then took 2 min 54 s at tt (`signoff sim signoff/jasra.toml ota_ac --corner tt`), with chord gain 75.0 dB against 75.4 dB at DC, and the configuration needs no longer time limit.

### The CMFB's cmc drop missed its metal4 bar

With the sense caps at the schematic's 18 um square (the first layout drew 10 um), the caps moved right and the metal4 bar that joins their top plates began right of the via stack that brings cmc up from the switch row. DRC found a lone metal4 square under the minimum area and LVS an unconnected cmc. The bar now starts at whichever of the two lies further left.

### Stage runs four to five times slower on the extracted OTA

Magic writes one transistor per finger, 1252 in the OTA against 13 in the schematic, and the stage benches on that netlist ran four to five times longer than on the schematic (stage_settle at tt took 3 min 29 s against 43 s). The 40-sample yield rows at two corners put the whole sign-off run past 90 minutes. `make extracted` now takes Magic's netlist from `signoff extract` and merges the fingers that share model, length, finger width, gate, bulk and the same pair of drain and source nets into one device with nf fingers, as the schematic draws them. Drain and source areas and perimeters are summed with swapped fingers turned round, and every wiring capacitor is kept. signoff checks the merged netlist against the schematic, and it is what both configurations simulate (`extracted` in the cells' entries).

| stage_settle at tt | per-finger netlist | merged netlist |
|---|---|---|
| settle_ns | 24.67 | 24.58 |
| gain_error_pct | 0.0498 | 0.0482 |
| out_cm_error_mv | 1.25 | 1.25 |
| wall time, one thread | 3 min 29 s | 43 s |

The per-finger figures come from `signoff sim signoff/jasra.toml stage_settle --corner tt --samples 0` before the change (commit a31120c), the merged ones from the same command after it (commit 9fba2dd, which also runs the vbp line at four core currents). Every figure is extracted. A per-finger netlist draws mismatch for each finger, and the merged device draws it once for its whole area, which has the same spread.
