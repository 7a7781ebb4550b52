Comparator offset against a slow input ramp
.param vcm=0.75 threshold=0.125 span=0.3 period=20n cycles=300
.param ramp={cycles*period}
.csparam period={period}
.csparam ramp={ramp}

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vrefp vrefp 0 {vcm+0.25}
vrefn vrefn 0 {vcm-0.25}
xladder 0 vrefp vrefn thp thn ladder

* INPUT RAMP
* the differential input sweeps the threshold by span/2 either way, 1 mV per decision, through the stage's 500 Ohm source
vsigp sigp 0 pwl(0 {vcm+(threshold-span/2)/2} {ramp} {vcm+(threshold+span/2)/2})
vsign sign 0 pwl(0 {vcm-(threshold-span/2)/2} {ramp} {vcm-(threshold+span/2)/2})
rsigp sigp inp 500
rsign sign inn 500

* CLOCK
* high from 10 ns to 20 ns of every period, like p1b
vclk clock 0 pulse(0 {vdd} 10n 0.2n 0.2n {period/2-0.2n} {period})
rclk clock clk 50

xdut vdd 0 inp inn thp thn clk outp outn comparator

* LOAD
xdecode vdd 0 outp outn 0 vdd 0 selp selpb seln selnb selz selzb dhi dlo decode

.control
save v(inp) v(inn) v(thp) v(thn) v(outp) v(outn)
* one sample per decision, 4 ns after the clock rises
tran $&period $&ramp 14n 0.5n
linearize
set wr_singlescale
set wr_vecnames
let vin = v(inp) - v(inn)
let vth = v(thp) - v(thn)
let dp = v(outp)
let dn = v(outn)
wrdata ramp.txt vin vth dp dn
.endc
.end
