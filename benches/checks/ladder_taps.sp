* ladder taps with both comparators on them
.include build/xschem/ladder.spice
.include build/xschem/comparator.spice
.include spice/subadc.spice

vdd vdd 0 {vdd}
vrefp vrefp 0 1.0
vrefn vrefn 0 0.5
vin vin 0 0.75
xsub vdd 0 vin vin vrefp vrefn 0 hi hib lo lob subadc

.control
set num_threads=1
op
let thp = v(xsub.thp)
let thn = v(xsub.thn)
let current = i(vrefp)
echo "thp = $&thp"
echo "thn = $&thn"
echo "current = $&current"
.endc
.end
