* ladder taps with both comparators on them
.include $ROOT/spice/subadc.spice

vdd vdd 0 {vdd}
vrefp vrefp 0 1.0
vrefn vrefn 0 0.5
vin vin 0 0.75
xsub vdd 0 vin vin vrefp vrefn 0 hi hib lo lob subadc

.control
set num_threads=1
op
let taps_mv = 1e3 * (v(xsub.thp) - v(xsub.thn))
let reference_ua = -1e6 * i(vrefp)
echo "taps_mv = $&taps_mv"
echo "reference_ua = $&reference_ua"
.endc
.end
