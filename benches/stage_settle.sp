* Jasra stage settling: 1 V residue steps with a stretched amplify phase
.include $ROOT/spice/jasra.spice
.include $ROOT/spice/subadc.spice

* TIMING
* One warm-up conversion, the full-scale pair (+0.5 V, -0.5 V) and the D = 0 pair (+0.1 V, -0.1 V).
* Phase 1 is the clock's high half (50 ns); phase 2 is stretched to 90 ns so the residue is final.
.param tsample=50n tamplify=90n tperiod={tsample+tamplify}
.param level_cm=0.75 level_cmi=0.95 half_ref=0.25
* Next-stage caps are preset opposite to the coming residue, so the output travels over 1 V.
.param preset=0.55

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vcm vcm 0 {level_cm}
vcmi vcmi 0 {level_cmi}
vrefp vrefp 0 {level_cm+half_ref}
vrefn vrefn 0 {level_cm-half_ref}

* CLOCK
vclk clk_source 0 pulse({vdd} 0 {tsample} 0.2n 0.2n {tamplify-0.2n} {tperiod})
rclk clk_source clk 100

* INPUT, changed in the middle of each amplify phase
vinp sinp 0 pwl(0 {level_cm+0.15} 100n {level_cm+0.15} 101n {level_cm+0.25} 240n {level_cm+0.25} 241n {level_cm-0.25}
+ 380n {level_cm-0.25} 381n {level_cm+0.05} 520n {level_cm+0.05} 521n {level_cm-0.05})
vinn sinn 0 pwl(0 {level_cm-0.15} 100n {level_cm-0.15} 101n {level_cm-0.25} 240n {level_cm-0.25} 241n {level_cm+0.25}
+ 380n {level_cm+0.25} 381n {level_cm-0.05} 520n {level_cm-0.05} 521n {level_cm+0.05})
rinp sinp vinp 500
rinn sinn vinn 500

* STAGE
xstage vdd 0 clk vinp vinn vrefp vrefn vcm vcmi voutp voutn dhi dlo p1 p1b p1e p1eb p2 p2b p2e p2eb jasra

* NEXT-STAGE LOAD
* A second mdac on the swapped phases. In our phase 2 its summing nodes reach vcmi through its own
* top-plate switch. In our phase 1 an ideal switch holds them at vcmi in place of its amplifier, and its
* caps are driven through its own switches to the preset, as its decoder would. The preset sign picks
* selp or seln, because only the vrefp side of its reference switches is bootstrapped.
xload vdd 0 voutp voutn lrefp lrefn vcm vcmi loadxp loadxn loutp loutn lp1 lp1b lp1e lp1eb p1 p1b
+ lselp lselpb lseln lselnb 0 vdd mdac
sholdp loadxp vcmi p1 0 nextamp
sholdn loadxn vcmi p1 0 nextamp
.model nextamp sw vt=0.8 vh=0.05 ron=10 roff=1e12
vlrefp lrefp 0 {level_cm+preset}
vlrefn lrefn 0 {level_cm-preset}
vsign sign 0 pwl(0 -1 240n -1 241n 1 380n 1 381n -1 520n -1 521n 1)
blselp lselp 0 v = v(p1) * u(v(sign))
blselpb lselpb 0 v = v(vdd) - v(lselp)
blseln lseln 0 v = v(p1) * u(-v(sign))
blselnb lselnb 0 v = v(vdd) - v(lseln)
bloutp loutp_source 0 v = {level_cm} + {preset} * v(sign)
bloutn loutn_source 0 v = {level_cm} - {preset} * v(sign)
rloutp loutp_source loutp 2k
rloutn loutn_source loutn 2k

* LOAD SAMPLING PHASES
* The load starts sampling as our p1 falls, in the gap before our p2, and stops with our p2e and p2
* as its own phases would. Its preset charge then lands on our open outputs before our feedback cap
* closes the loop, so the amplifier moves the whole step at every corner. Tied to our p2, the kick
* came through the load's switches over 1 to 2 ns, and a fast amplifier answered half of it.
.func high(x, supply) {0.5 * (1 + tanh((x - 0.5 * supply) / 0.05))}
.func either(a, b) {1 - (1 - a) * (1 - b)}
bgap gap 0 v = high(v(p1b), v(vdd)) * (1 - high(v(clk), v(vdd)))
blp1 lp1_source 0 v = v(vdd) * either(high(v(p2), v(vdd)), v(gap))
blp1e lp1e_source 0 v = v(vdd) * either(high(v(p2e), v(vdd)), v(gap))
blp1b lp1b_source 0 v = v(vdd) - v(lp1_source)
blp1eb lp1eb_source 0 v = v(vdd) - v(lp1e_source)
rlp1 lp1_source lp1 100
rlp1b lp1b_source lp1b 100
rlp1e lp1e_source lp1e 100
rlp1eb lp1eb_source lp1eb 100

* CMFB START
* The sense caps start at their settled charge, cmc at vbcm with the outputs at vcm. The operating point
* leaves the bootstrapped output reset without its gate charge, so the outputs are set too.
* The control block reads vbcm from an operating point and restarts with it.
.param cmc_start=0.7
.ic v(xstage.cmc)={cmc_start} v(voutp)={level_cm} v(voutn)={level_cm}

.save v(xstage.vbcm) v(voutp) v(voutn) v(p2) v(p2e) v(dhi) v(dlo) v(sinp) v(sinn) v(vrefp) v(vrefn) v(vcm) v(vdd)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let cmc_settled = v(xstage.vbcm)
alterparam cmc_start = $&cmc_settled
reset
tran 0.1n 705n
wrdata stage_settle.txt v(voutp) v(voutn) v(p2) v(p2e) v(dhi) v(dlo) v(sinp) v(sinn) v(vrefp) v(vrefn) v(vcm) v(vdd)
.endc
.end
