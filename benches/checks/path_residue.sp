* switched-capacitor path with a behavioural amplifier in place of the ota and cmfb
.csparam supply={vdd}
.include $ROOT/spice/subadc.spice

* SUPPLY, REFERENCES AND CLOCK
vdd vdd 0 {vdd}
vrefp vrefp 0 1.0
vrefn vrefn 0 0.5
vcm vcm 0 0.75
vcmi vcmi 0 0.95
vclk clock 0 pulse(0 {vdd} 10n 0.2n 0.2n 49.8n 100n)
rclk clock clk 50

* INPUT
* steps at every clock rise through +0.3, -0.3, +0.1, +0.14, -0.14 and +0.4 V differential
vsigp sigp 0 pwl(0 0.9 110n 0.9 110.2n 0.6 210n 0.6 210.2n 0.8 310n 0.8 310.2n 0.82 410n 0.82 410.2n 0.68 510n 0.68 510.2n 0.95)
vsign sign 0 pwl(0 0.6 110n 0.6 110.2n 0.9 210n 0.9 210.2n 0.7 310n 0.7 310.2n 0.68 410n 0.68 410.2n 0.82 510n 0.82 510.2n 0.55)
rsigp sigp vinp 500
rsign sign vinn 500

* STAGE
xphase vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb phasegen
xsub vdd 0 vinp vinn vrefp vrefn p1b hi hib lo lob subadc
xdecode vdd 0 hi hib lo lob p2 selp selpb seln selnb selz selzb dhi dlo decode
xmdac vdd 0 vinp vinn vrefp vrefn vcm vcmi xp xn outp outn p1 p1b p1e p1eb p2 p2b selp selpb seln selnb selz selzb mdac

* AMPLIFIER
* ideal high-gain stand-in, 100 Ohm output
bampp ampp 0 v={0.75 - 0.6*tanh(5000*(v(xp)-v(xn)))}
bampn ampn 0 v={0.75 + 0.6*tanh(5000*(v(xp)-v(xn)))}
routp ampp outp 100
routn ampn outn 100

* NEXT STAGE
* phases swapped, its own selects idle
xnext vdd 0 outp outn vrefp vrefn vcm vcmi xp2 xn2 outp2 outn2 p2 p2b p2e p2eb p1 p1b 0 vdd 0 vdd 0 vdd mdac

.control
set num_threads=1
save v(sigp) v(sign) v(outp) v(outn) v(p1) v(p2) v(hi) v(hib) v(lo) v(lob) v(selp) v(seln) v(selz)
tran 0.05n 620n 0 0.5n
let input = v(sigp) - v(sign)
let residue = v(outp) - v(outn)
let half = 0.5*supply

* Both comparator outputs rest low until the latch decides, and the selects never
* overlap, so each sum below rises exactly once per conversion.
let decided_hi = v(hi) + v(hib)
let decided_lo = v(lo) + v(lob)
let selected = v(selp) + v(seln) + v(selz)

* CONVERSIONS
* Inputs read late in phase 1, the rest late in phase 2. The code D is hi + lo - 1 on the thermometer
* pair, and the ideal residue 2 vin - D vref with vref = 0.5 V.
let residue_err = 0
let residue_peak = 0
let decision_margin = 1
let select_delay = 0
foreach index 0 1 2 3 4 5
  let sampled = $index*100n + 58n
  let settled = $index*100n + 108n
  let start = $index*100n + 50n
  unlet vin res hiv lov gap dhi dlo sel
  meas tran vin find input at=$&sampled
  meas tran res find residue at=$&settled
  meas tran hiv find v(hi) at=$&settled
  meas tran lov find v(lo) at=$&settled
  meas tran gap trig v(p1) val=$&half fall=1 td=$&start targ v(p2) val=$&half rise=1 td=$&start
  meas tran dhi trig v(p1) val=$&half fall=1 td=$&start targ decided_hi val=$&half rise=1 td=$&start
  meas tran dlo trig v(p1) val=$&half fall=1 td=$&start targ decided_lo val=$&half rise=1 td=$&start
  meas tran sel trig v(p2) val=$&half rise=1 td=$&start targ selected val=$&half rise=1 td=$&start
  let code = (hiv gt half) + (lov gt half) - 1
  let error = abs(res - (2 * vin - 0.5 * code))
  let residue_err = (error gt residue_err) * error + (error le residue_err) * residue_err
  let size = abs(res)
  let residue_peak = (size gt residue_peak) * size + (size le residue_peak) * residue_peak
  let decided = (dhi gt dlo) * dhi + (dhi le dlo) * dlo
  let margin = gap - decided
  let decision_margin = (margin lt decision_margin) * margin + (margin ge decision_margin) * decision_margin
  let select_delay = (sel gt select_delay) * sel + (sel le select_delay) * select_delay
end

* FIGURES
let residue_err_mv = 1e3 * residue_err
let decision_margin_ns = 1e9 * decision_margin
let select_ns = 1e9 * select_delay
echo "residue_err_mv = $&residue_err_mv"
echo "residue_peak_v = $&residue_peak"
echo "decision_margin_ns = $&decision_margin_ns"
echo "select_ns = $&select_ns"
.endc
.end
