* decode truth table with the mdac select load
.csparam supply={vdd}

vdd vdd 0 {vdd}

* DECISIONS AND PHASE 2
* hi and lo step through every pair every 20 ns while p2 toggles every 10 ns
vhi hi_source 0 pwl(0 0 40n 0 40.2n {vdd} 80n {vdd} 80.2n 0 120n 0 120.2n {vdd})
vlo lo_source 0 pwl(0 0 20n 0 20.2n {vdd} 60n {vdd} 60.2n 0 100n 0 100.2n {vdd})
vp2 p2_source 0 pulse(0 {vdd} 5n 0.2n 0.2n 9.8n 20n)
rhi hi_source hi 200
rlo lo_source lo 200
rp2 p2_source p2 50
ehib hib 0 value={vdd - v(hi)}
elob lob 0 value={vdd - v(lo)}

xdut vdd 0 hi hib lo lob p2 selp selpb seln selnb selz selzb dhi dlo decode

* MDAC LOAD
vin vin 0 0.75
vcm vcm 0 0.75
vcmi vcmi 0 0.95
vrefp vrefp 0 1.0
vrefn vrefn 0 0.5
xstage vdd 0 vin vin vrefp vrefn vcm vcmi xp xn outp outn 0 vdd 0 vdd p2 0 selp selpb seln selnb selz selzb mdac

.control
set num_threads=1
save v(hi) v(lo) v(p2) v(selp) v(seln) v(selz) v(selpb) v(selnb) v(selzb) v(dhi) v(dlo)
tran 0.02n 140n

* STATES
* Sampled 2 ns before each p2 edge. An input off its rail, or an output off the rail its truth table
* gives by more than 10% of the supply, counts as a wrong state.
let high = 0.9 * supply
let low = 0.1 * supply
let half = 0.5 * supply
let wrong_states = 0
foreach sample 3n 13n 23n 33n 43n 53n 63n 73n 83n 93n 103n 113n 123n 133n
  foreach node hi lo p2
    unlet level
    meas tran level find v($node) at=$sample
    let bit_$node = level gt half
    let wrong_states = wrong_states + (level gt low) * (level lt high)
  end
  let expect_selp = bit_p2 * bit_hi
  let expect_seln = bit_p2 * (1 - bit_lo)
  let expect_selz = bit_p2 * bit_lo * (1 - bit_hi)
  let expect_selpb = 1 - expect_selp
  let expect_selnb = 1 - expect_seln
  let expect_selzb = 1 - expect_selz
  let expect_dhi = bit_hi
  let expect_dlo = bit_lo
  foreach node selp seln selz selpb selnb selzb dhi dlo
    unlet level
    meas tran level find v($node) at=$sample
    let expected = expect_$node
    let good = expected * (level gt high) + (1 - expected) * (level lt low)
    let wrong_states = wrong_states + 1 - good
  end
end

* DELAY
meas tran delay_rise trig v(p2) val=$&half rise=1 td=120n targ v(selp) val=$&half rise=1 td=120n
meas tran delay_fall trig v(p2) val=$&half fall=1 td=130n targ v(selp) val=$&half fall=1 td=130n
let select_ns = 1e9 * delay_rise
echo "select_ns = $&select_ns"
echo "wrong_states = $&wrong_states"
.endc
.end
