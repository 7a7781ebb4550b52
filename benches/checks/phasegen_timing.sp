* phasegen timing with the stage and next-stage loads
.csparam supply={vdd}

* SUPPLY AND CLOCK
vdd vdd 0 {vdd}
vclk clock 0 pulse(0 {vdd} 10n 0.2n 0.2n 49.8n 100n)
rclk clock clk 50

xdut vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb phasegen

* STAGE AND NEXT-STAGE MDAC
vin vin 0 0.75
vcm vcm 0 0.75
vcmi vcmi 0 0.95
vrefp vrefp 0 1.0
vrefn vrefn 0 0.5
xstage vdd 0 vin vin vrefp vrefn vcm vcmi xp1 xn1 outp1 outn1 p1 p1b p1e p1eb p2 p2b 0 vdd 0 vdd 0 vdd mdac
xnext vdd 0 outp1 outn1 vrefp vrefn vcm vcmi xp2 xn2 outp2 outn2 p2 p2b p2e p2eb p1 p1b 0 vdd 0 vdd 0 vdd mdac

* OTHER LOADS
* cmfb, comparators and decode of both stages, estimated with 20 to 30 fF of margin
cp1 p1 0 60f
cp1b p1b 0 100f
cp2 p2 0 75f
cp2b p2b 0 60f

.control
set num_threads=1
save v(clk) v(p1) v(p1b) v(p1e) v(p2) v(p2b) v(p2e) v(p2eb)
tran 0.02n 260n
let half = 0.5*supply
let tenth = 0.1*supply
let ninety = 0.9*supply

* MAIN PHASES
meas tran gap12 trig v(p1) val=$&half fall=1 td=150n targ v(p2) val=$&half rise=1 td=150n
meas tran gap21 trig v(p2) val=$&half fall=1 td=200n targ v(p1) val=$&half rise=1 td=200n
meas tran edge12 trig v(p1) val=$&tenth fall=1 td=150n targ v(p2) val=$&tenth rise=1 td=150n
meas tran edge21 trig v(p2) val=$&tenth fall=1 td=200n targ v(p1) val=$&tenth rise=1 td=200n
meas tran rise trig v(p1) val=$&tenth rise=2 targ v(p1) val=$&ninety rise=2
meas tran skew trig v(p2) val=$&half fall=1 td=200n targ v(p2b) val=$&half rise=1 td=200n

* EARLY PHASES
meas tran lead1 trig v(p1e) val=$&half fall=1 td=150n targ v(p1) val=$&half fall=1 td=150n
meas tran lead2 trig v(p2e) val=$&half fall=1 td=200n targ v(p2) val=$&half fall=1 td=200n
meas tran early12 trig v(p1) val=$&tenth fall=1 td=150n targ v(p2e) val=$&tenth rise=1 td=150n
meas tran early21 trig v(p2) val=$&tenth fall=1 td=200n targ v(p1e) val=$&tenth rise=1 td=200n
meas tran window trig v(p2) val=$&half rise=1 td=150n targ v(p2e) val=$&half fall=1 td=150n

* FIGURES
let overlap_main = (edge12 lt edge21) * edge12 + (edge12 ge edge21) * edge21
let overlap_early = (early12 lt early21) * early12 + (early12 ge early21) * early21
let nonoverlap = (overlap_main lt overlap_early) * overlap_main + (overlap_main ge overlap_early) * overlap_early
let nonoverlap_ns = 1e9 * nonoverlap
let early_lead_ns = 1e9 * lead1
let window_ns = 1e9 * window
let gap_ns = 1e9 * gap12
let rise_ns = 1e9 * rise
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "early_lead_ns = $&early_lead_ns"
echo "window_ns = $&window_ns"
echo "gap_ns = $&gap_ns"
echo "rise_ns = $&rise_ns"
.endc
.end
