# Sizing comparison notes

Failures met while the square-law sizing was written and run. Figures are model figures from `tclsh sizing/sizing.tcl` unless they say otherwise.

## Square-law fit caught leakage points

The first fit took every sweep point with measured gm/ID between 4 and 10 /V. At ss_hot and ss_cold the nearly-off device close to Vgs = 0, whose drain current is no longer the channel's, also falls in that range. The fitted nfet Vt came out at 0.10 to 0.22 V, and k' near 3.4e-5 A/V^2 at ss_hot. The fit now starts at the gm/ID peak and walks towards strong inversion, as the charge-sheet fit does, which gives Vt of 0.48 to 0.54 V and k' of 1.4e-4 to 1.5e-4 A/V^2 for the nfets at ss_hot.

## Overdrive floor against the tail

The square law is only trusted down to 0.2 V of overdrive, and its pair cannot keep that at the settling corners and still leave 50 mV across the tail. At ss_hot_rlow the fitted Vt of 0.542 V leaves 0.172 V for the pair, and a pair at 0.2 V at ss_hot runs at 0.25 V there. Holding 0.2 V at ss_hot and ss_cold regardless asks for 505 uA per input device and gives tail margins of -58 mV at tt and -225 mV at ss_hot_rlow. The built design takes the narrowest pair that keeps the tail margin, so its pair runs at 0.075 V at ss_cold, in moderate inversion, and the sizes file says so.

## Finger rounding broke the floor

The pair comes in multiples of four 7 um fingers. Rounded up, a pair sized for 0.2 V at low current became the 28 um minimum and sat below its floor, and the current scan then jumped from 4 to 8 fingers at 490 uA. Under the floor rule the pair now rounds down, and a current is kept only where the pair holds 0.2 V at ss_hot and ss_cold. Under the headroom rule it rounds up, which keeps the tail margin.
