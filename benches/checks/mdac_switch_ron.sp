* mdac switch on-resistance in the amplify phase
.param sel=1 sel_p={sel==1} sel_n={sel==2} sel_z={sel==3} level_mv=750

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

* WORST ON-RESISTANCE
* Each switch's Ron is 1 mV over its current. The Cs plate that selp or seln sends to vrefn sees 0.5 V only,
* so it is judged at 500 mV alone. Every other plate is in the loop at every level.
set ron_loop = 0
set ron_vrefn = 0
foreach sel 1 2 3
  alterparam sel=$sel
  foreach level 500 600 700 750 800 900 950 1000
    alterparam level_mv=$level
    reset
    tran 0.1n 30n
    foreach plate cfp csp cfn csn
      unlet current
      meas tran current avg i(v$plate) from=25n to=30n
      let ron = 1e-3 / abs(current)
      set on_vrefn = 0
      if $sel = 1
        if $plate = csn
          set on_vrefn = 1
        end
      end
      if $sel = 2
        if $plate = csp
          set on_vrefn = 1
        end
      end
      if $on_vrefn = 1
        if $level = 500
          let worst = $ron_vrefn
          let larger = (ron gt worst) * ron + (ron le worst) * worst
          set ron_vrefn = $&larger
        end
      else
        let worst = $ron_loop
        let larger = (ron gt worst) * ron + (ron le worst) * worst
        set ron_loop = $&larger
      end
    end
  end
end
echo "ron_loop_ohm = $ron_loop"
echo "ron_vrefn_ohm = $ron_vrefn"
.endc
.end
