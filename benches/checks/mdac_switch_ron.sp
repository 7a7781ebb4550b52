* mdac switch on-resistance in the amplify phase
.param sel=1 sel_p={sel==1} sel_n={sel==2} sel_z={sel==3} level_mv=750
.include build/xschem/mdac.spice

* SUPPLY AND SIGNAL NODE
vdd vdd 0 {vdd}
vsig sig 0 {level_mv/1000}
vin vin 0 0.75
vcmi vcmi 0 0.95

* every reference, vcm and both outputs sit on the signal node
xdut vdd 0 vin vin sig sig sig vcmi xp xn sig sig 0 vdd 0 vdd p2 p2b selp selpb seln selnb selz selzb mdac

* PHASE 2 AND SELECTS
vp2 p2 0 pulse(0 {vdd} 5n 0.2n 0.2n 1u 2u)
vp2b p2b 0 pulse({vdd} 0 5n 0.2n 0.2n 1u 2u)
vselp selp 0 pulse(0 {sel_p*vdd} 5n 0.2n 0.2n 1u 2u)
vselpb selpb 0 pulse({vdd} {(1-sel_p)*vdd} 5n 0.2n 0.2n 1u 2u)
vseln seln 0 pulse(0 {sel_n*vdd} 5n 0.2n 0.2n 1u 2u)
vselnb selnb 0 pulse({vdd} {(1-sel_n)*vdd} 5n 0.2n 0.2n 1u 2u)
vselz selz 0 pulse(0 {sel_z*vdd} 5n 0.2n 0.2n 1u 2u)
vselzb selzb 0 pulse({vdd} {(1-sel_z)*vdd} 5n 0.2n 0.2n 1u 2u)

* BOTTOM PLATES
* Each bottom plate is forced 1 mV below the signal node, so the current in its
* offset source is 1 mV over the on-resistance of whichever switch is closed.
ecfp xdut.bfp cfp sig 0 1
vcfp cfp 0 -1m
ecsp xdut.bsp csp sig 0 1
vcsp csp 0 -1m
ecfn xdut.bfn cfn sig 0 1
vcfn cfn 0 -1m
ecsn xdut.bsn csn sig 0 1
vcsn csn 0 -1m

.control
set num_threads=1
set cases = ( selp seln selz )
foreach sel 1 2 3
  alterparam sel=$sel
  foreach level 500 600 700 750 800 900 950 1000
    alterparam level_mv=$level
    reset
    tran 0.1n 30n
    unlet icfp icsp icfn icsn
    meas tran icfp avg i(vcfp) from=25n to=30n
    meas tran icsp avg i(vcsp) from=25n to=30n
    meas tran icfn avg i(vcfn) from=25n to=30n
    meas tran icsn avg i(vcsn) from=25n to=30n
    echo "current_{$cases[$sel]}_{$level}_cfp = $&icfp"
    echo "current_{$cases[$sel]}_{$level}_csp = $&icsp"
    echo "current_{$cases[$sel]}_{$level}_cfn = $&icfn"
    echo "current_{$cases[$sel]}_{$level}_csn = $&icsn"
  end
end
.endc
.end
