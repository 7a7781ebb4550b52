* Jasra stage function at the real clock: six conversions over the range and near both thresholds
.include $ROOT/spice/jasra.spice
.include $ROOT/spice/subadc.spice

* TIMING
* A warm-up conversion, then -0.45, -0.19, -0.06, +0.06, +0.19 and +0.45 V differential.
* The inner four lie 65 mV either side of the thresholds at plus and minus 125 mV.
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
vinp sinp 0 pwl(0 {level_cm+0.15} 75n {level_cm+0.15} 76n {level_cm-0.225} 175n {level_cm-0.225} 176n {level_cm-0.095}
+ 275n {level_cm-0.095} 276n {level_cm-0.03} 375n {level_cm-0.03} 376n {level_cm+0.03} 475n {level_cm+0.03} 476n {level_cm+0.095}
+ 575n {level_cm+0.095} 576n {level_cm+0.225})
vinn sinn 0 pwl(0 {level_cm-0.15} 75n {level_cm-0.15} 76n {level_cm+0.225} 175n {level_cm+0.225} 176n {level_cm+0.095}
+ 275n {level_cm+0.095} 276n {level_cm+0.03} 375n {level_cm+0.03} 376n {level_cm-0.03} 475n {level_cm-0.03} 476n {level_cm-0.095}
+ 575n {level_cm-0.095} 576n {level_cm-0.225})
rinp sinp vinp 500
rinn sinn vinn 500

* STAGE
xstage vdd 0 clk vinp vinn vrefp vrefn vcm vcmi voutp voutn dhi dlo p1 p1b p1e p1eb p2 p2b p2e p2eb jasra

* NEXT-STAGE LOAD
* A second mdac on the swapped phases. In our phase 2 its summing nodes reach vcmi through its own
* top-plate switch. In our phase 1 it amplifies a zero residue: caps to vcm, outputs held at vcm, and
* its summing nodes held at vcmi by an ideal switch that stands in for its amplifier.
xload vdd 0 voutp voutn vrefp vrefn vcm vcmi loadxp loadxn loutp loutn p2 p2b p2e p2eb p1 p1b
+ 0 vdd 0 vdd p1 p1b mdac
rloutp vcm loutp 2k
rloutn vcm loutn 2k
sholdp loadxp vcmi p1 0 nextamp
sholdn loadxn vcmi p1 0 nextamp
.model nextamp sw vt=0.8 vh=0.05 ron=10 roff=1e12

* CMFB START
* The sense caps start at their settled charge, cmc at vbcm with the outputs at vcm. The operating point
* leaves the bootstrapped output reset without its gate charge, so the outputs are set too.
* The control block reads vbcm from an operating point and restarts with it.
.param cmc_start=0.7
.ic v(xstage.cmc)={cmc_start} v(voutp)={level_cm} v(voutn)={level_cm}

.save v(xstage.vbcm) v(voutp) v(voutn) v(p2) v(p2e) v(dhi) v(dlo) v(sinp) v(sinn) v(vrefp) v(vrefn) v(vcm) v(vdd) i(vdd)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let cmc_settled = v(xstage.vbcm)
alterparam cmc_start = $&cmc_settled
reset
tran 0.1n 705n
wrdata stage_function.txt v(voutp) v(voutn) v(p2) v(p2e) v(dhi) v(dlo) v(sinp) v(sinn) v(vrefp) v(vrefn) v(vcm) v(vdd) i(vdd)
.endc
.end
