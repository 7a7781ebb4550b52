* comparator decision time at 10 mV overdrive
.param overdrive=10m threshold=0.125
.csparam supply={vdd}

vdd vdd 0 {vdd}

* INPUT
* The differential input sits overdrive above the threshold in the first and
* third decisions and overdrive below it in the second.
.param high={0.75+(threshold+overdrive)/2} low={0.75+(threshold-overdrive)/2}
.param high_n={0.75-(threshold+overdrive)/2} low_n={0.75-(threshold-overdrive)/2}
vsigp sigp 0 pwl(0 {high} 99n {high} 100n {low} 199n {low} 200n {high})
vsign sign 0 pwl(0 {high_n} 99n {high_n} 100n {low_n} 199n {low_n} 200n {high_n})
rsigp sigp inp 500
rsign sign inn 500

* THRESHOLD
vthp thp_source 0 {0.75+threshold/2}
vthn thn_source 0 {0.75-threshold/2}
rthp thp_source thp 500
rthn thn_source thn 500

* CLOCK
vclk clock 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
rclk clock clk 50

xdut vdd 0 inp inn thp thn clk outp outn comparator
xload vdd 0 outp outn 0 vdd 0 selp selpb seln selnb selz selzb dhi dlo decode

.control
set num_threads=1
save v(clk) v(outp) v(outn)
tran 0.01n 300n
let half = 0.5*supply
meas tran delay1 trig v(clk) val=$&half rise=1 targ v(outp) val=$&half rise=1
meas tran delay2 trig v(clk) val=$&half rise=2 targ v(outn) val=$&half rise=1 td=140n
meas tran delay3 trig v(clk) val=$&half rise=3 targ v(outp) val=$&half rise=1 td=240n
meas tran wrong1 max v(outn) from=50n to=99n
meas tran wrong2 max v(outp) from=150n to=199n
meas tran wrong3 max v(outn) from=250n to=299n

* FIGURES
* A cycle with no decision leaves its delay unmeasured, which voids the run.
let slowest = (delay1 gt delay2) * delay1 + (delay1 le delay2) * delay2
let slowest = (slowest gt delay3) * slowest + (slowest le delay3) * delay3
let decision_ns = 1e9 * slowest
let wrong_decisions = (wrong1 gt half) + (wrong2 gt half) + (wrong3 gt half)
echo "decision_ns = $&decision_ns"
echo "wrong_decisions = $&wrong_decisions"
.endc
.end
