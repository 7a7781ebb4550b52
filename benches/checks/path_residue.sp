* switched-capacitor path with a behavioural amplifier in place of the ota and cmfb
.csparam supply={vdd}
.include build/xschem/mdac.spice
.include build/xschem/phasegen.spice
.include build/xschem/decode.spice
.include build/xschem/ladder.spice
.include build/xschem/comparator.spice
.include spice/subadc.spice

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
* inputs read late in phase 1, the rest late in phase 2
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
  echo "conversion_{$index}_vin = $&vin"
  echo "conversion_{$index}_residue = $&res"
  echo "conversion_{$index}_hi = $&hiv"
  echo "conversion_{$index}_lo = $&lov"
  echo "conversion_{$index}_gap = $&gap"
  echo "conversion_{$index}_decision_hi = $&dhi"
  echo "conversion_{$index}_decision_lo = $&dlo"
  echo "conversion_{$index}_select = $&sel"
end
.endc
.end
