* Jasra bootstrapped switches: largest gate-source and gate-drain voltage of any device in a bootswitch
.include $ROOT/spice/jasra.spice
.include $ROOT/spice/subadc.spice

* TIMING
* A warm-up conversion, then +0.5, -0.5, +0.5, +0.1 and -0.1 V differential, so every sampling switch
* closes onto a bottom plate left at the far end of the range by the amplify phase before.
.param tperiod=100n
.param level_cm=0.75 level_cmi=0.95 half_ref=0.25

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vcm vcm 0 {level_cm}
vcmi vcmi 0 {level_cmi}
vrefp vrefp 0 {level_cm+half_ref}
vrefn vrefn 0 {level_cm-half_ref}

* CLOCK
vclk clk_source 0 pulse({vdd} 0 50n 0.2n 0.2n 49.8n {tperiod})
rclk clk_source clk 100

* INPUT, changed in the middle of each amplify phase
vinp sinp 0 pwl(0 {level_cm} 75n {level_cm} 76n {level_cm+0.25} 175n {level_cm+0.25} 176n {level_cm-0.25}
+ 275n {level_cm-0.25} 276n {level_cm+0.25} 375n {level_cm+0.25} 376n {level_cm+0.05} 475n {level_cm+0.05}
+ 476n {level_cm-0.05})
vinn sinn 0 pwl(0 {level_cm} 75n {level_cm} 76n {level_cm-0.25} 175n {level_cm-0.25} 176n {level_cm+0.25}
+ 275n {level_cm+0.25} 276n {level_cm-0.25} 375n {level_cm-0.25} 376n {level_cm-0.05} 475n {level_cm-0.05}
+ 476n {level_cm+0.05})
rinp sinp vinp 500
rinn sinn vinn 500

* STAGE
xstage vdd 0 clk vinp vinn vrefp vrefn vcm vcmi voutp voutn dhi dlo p1 p1b p1e p1eb p2 p2b p2e p2eb jasra

* NEXT-STAGE LOAD
* A second mdac on the swapped phases, its summing nodes at vcmi where its amplifier would hold them.
* In our phase 1 it amplifies a zero residue: caps to vcm and outputs held at vcm.
xload vdd 0 voutp voutn vrefp vrefn vcm vcmi vcmi vcmi loutp loutn p2 p2b p2e p2eb p1 p1b
+ 0 vdd 0 vdd p1 p1b mdac
rloutp vcm loutp 2k
rloutn vcm loutn 2k

* CMFB START
* The sense caps start at their settled charge, cmc at vbcm with the outputs at vcm.
.param cmc_start=0.7
.ic v(xstage.cmc)={cmc_start} v(voutp)={level_cm} v(voutn)={level_cm}

.save v(vdd) v(xstage.vbcm)

.control
set num_threads=1
op
let cmc_settled = v(xstage.vbcm)
alterparam cmc_start = $&cmc_settled
reset

* DEVICE VOLTAGES OF EVERY BOOTSWITCH IN THE STAGE
set cells = ( xssp xsfp xtp xssn xsfn xtn xrpa xfpa xzpa xrna xfna xzna xrpb xfpb xzpb xrnb xfnb xznb xppa xnna xppb xnnb )
set nfets = ( xms xmi xmj xmk xmx xmd xmb xml )
set pfets = ( xmc xmg xmh )
foreach cell $cells
  foreach device $nfets
    save @m.xstage.xmdac.{$cell}.{$device}.msky130_fd_pr__nfet_01v8[vgs] @m.xstage.xmdac.{$cell}.{$device}.msky130_fd_pr__nfet_01v8[vds]
  end
  foreach device $pfets
    save @m.xstage.xmdac.{$cell}.{$device}.msky130_fd_pr__pfet_01v8[vgs] @m.xstage.xmdac.{$cell}.{$device}.msky130_fd_pr__pfet_01v8[vds]
  end
end
tran 0.1n 605n

* LARGEST MAGNITUDES, ONE LINE A DEVICE
let supply = vecmax(v(vdd))
echo supply $&supply > stress.txt
foreach cell $cells
  foreach device $nfets
    let gate_source = @m.xstage.xmdac.{$cell}.{$device}.msky130_fd_pr__nfet_01v8[vgs]
    let gate_drain = gate_source - @m.xstage.xmdac.{$cell}.{$device}.msky130_fd_pr__nfet_01v8[vds]
    let worst_gs = vecmax(abs(gate_source))
    let worst_gd = vecmax(abs(gate_drain))
    echo device {$cell}.$device $&worst_gs $&worst_gd >> stress.txt
  end
  foreach device $pfets
    let gate_source = @m.xstage.xmdac.{$cell}.{$device}.msky130_fd_pr__pfet_01v8[vgs]
    let gate_drain = gate_source - @m.xstage.xmdac.{$cell}.{$device}.msky130_fd_pr__pfet_01v8[vds]
    let worst_gs = vecmax(abs(gate_source))
    let worst_gd = vecmax(abs(gate_drain))
    echo device {$cell}.$device $&worst_gs $&worst_gd >> stress.txt
  end
end
.endc
.end
