Jasra output noise estimate from .noise in phase 2 and phase 1

* This is an estimate, because ngspice has no periodic noise analysis. The sampled term is the charge
* left on each isolated top plate when the top-plate switch opens, referred to the output through Cf.
* The post script takes the larger of it and 2kT(Cs + Cf + Cp)/Cf^2, because the kit's triode switch
* gives only about 0.87 kT/C in .noise.

.param vcm=0.75 vcmi=0.95 vref=0.25

* SUPPLY AND REFERENCES
vsupply vdd 0 {vdd}
vvcm vcm 0 {vcm}
vvcmi vcmi 0 {vcmi}
vvrefp vrefp 0 {vcm + vref}
vvrefn vrefn 0 {vcm - vref}

* PHASE LEVELS, SET PER RUN BELOW
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp1e p1e 0 0
vp1eb p1eb 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0
vp2e p2e 0 {vdd}
vp2eb p2eb 0 0
vselp selp 0 0
vselpb selpb 0 {vdd}
vseln seln 0 0
vselnb selnb 0 {vdd}
vselz selz 0 {vdd}
vselzb selzb 0 0

* STAGE
vinput vinput vcm dc 0 ac 1
rsourcep vinput vinp 500
rsourcen vcm vinn 500
xbias vdd 0 vbn vbp vcn vcp vbcm bias
xota vdd 0 xn xp outp outn cmc vbn vbp vcn vcp ota
xcmfb vdd 0 outp outn vcm vbcm cmc p1 p1b p2 p2b cmfb
xmdac vdd 0 vinp vinn vrefp vrefn vcm vcmi xp xn outp outn p1 p1b p1e p1eb p2 p2b
+ selp selpb seln selnb selz selzb mdac

* NEXT STAGE SAMPLING OUR OUTPUTS, PHASES SWAPPED
xload vdd 0 outp outn vrefp vrefn vcm vcmi loadxp loadxn loadoutp loadoutn p2 p2b p2e p2eb p1 p1b
+ 0 vdd 0 vdd 0 vdd mdac

* PROBE CURRENTS FOR THE CAPACITANCES
iprobep 0 xp dc 0 ac 0
iproben 0 xn dc 0 ac 0

* PHASE 2, NEXT-STAGE SAMPLING CAP, BOTTOM PLATE AGAINST TOP PLATE
* The next stage's own switches add their kT/C here, but they belong to its input budget. The noise run
* keeps a summary of every device, and the post script takes out everything under xload.
eloadp loadp 0 xload.bsp loadxp 1
eloadn loadn 0 xload.bsn loadxn 1

* PHASE 1, CHARGE ON EACH TOP PLATE
* Cs and Cf share one geometry in the mdac netlist, so q / Cf = (vx - vbs) + (vx - vbf) + (Cp / Cf) vx.
* Noiseless sources form the first part (shared) and the sum with vx (total); the post script combines
* the three noise runs for the measured Cp / Cf.
ecsp sharedp1 0 xp xmdac.bsp 1
ecfp sharedp sharedp1 xp xmdac.bfp 1
etopp totalp sharedp xp 0 1
ecsn sharedn1 0 xn xmdac.bsn 1
ecfn sharedn sharedn1 xn xmdac.bfn 1
etopn totaln sharedn xn 0 1

* DC PATHS OPEN AT LOOP FREQUENCIES
* Both pairs are lower than 1 GOhm because junction leakage at 125 C through 1 GOhm pulled the summing
* nodes 46 mV below vcmi and moved the output CM by 11 mV. Every bench path is noiseless, because a
* 100 MOhm resistor on a summing node adds up to kT/Cf of low-frequency noise at the output.
rsummingp xp vcmi 100meg noisy=0
rsummingn xn vcmi 100meg noisy=0
raveragep outp average 10meg noisy=0
raveragen outn average 10meg noisy=0
ecmdc cmc average vbcm vcm 1
rloadxp loadxp vcmi 1g noisy=0
rloadxn loadxn vcmi 1g noisy=0
rloadoutp loadoutp vcm 1g noisy=0
rloadoutn loadoutn vcm 1g noisy=0

* BOOTSTRAP CHARGE
* A boosted gate floats at DC, so the operating point left the bootstrapped switches nearly off.
* Each boost capacitor gets a source across it, set per phase from the clocked copy below, so the gate
* follows its switch at every frequency as in the stage. The 100 kOhm is low because the boosted
* node leaks 2.5 nA (tt) to 15 nA (ff) at 125 C, and 2.5 nA through 100 MOhm lowered the gate
* by 0.25 V.
* One hold for each bootswitch cell but the four reference switches, which stay open with D = 0.
rholdmdacssp xmdac.xssp.boost holdmdacssp 100k noisy=0
vholdmdacssp holdmdacssp xmdac.xssp.base dc 0
rholdmdacsfp xmdac.xsfp.boost holdmdacsfp 100k noisy=0
vholdmdacsfp holdmdacsfp xmdac.xsfp.base dc 0
rholdmdactp xmdac.xtp.boost holdmdactp 100k noisy=0
vholdmdactp holdmdactp xmdac.xtp.base dc 0
rholdmdacssn xmdac.xssn.boost holdmdacssn 100k noisy=0
vholdmdacssn holdmdacssn xmdac.xssn.base dc 0
rholdmdacsfn xmdac.xsfn.boost holdmdacsfn 100k noisy=0
vholdmdacsfn holdmdacsfn xmdac.xsfn.base dc 0
rholdmdactn xmdac.xtn.boost holdmdactn 100k noisy=0
vholdmdactn holdmdactn xmdac.xtn.base dc 0
rholdmdacrpa xmdac.xrpa.boost holdmdacrpa 100k noisy=0
vholdmdacrpa holdmdacrpa xmdac.xrpa.base dc 0
rholdmdacfpa xmdac.xfpa.boost holdmdacfpa 100k noisy=0
vholdmdacfpa holdmdacfpa xmdac.xfpa.base dc 0
rholdmdaczpa xmdac.xzpa.boost holdmdaczpa 100k noisy=0
vholdmdaczpa holdmdaczpa xmdac.xzpa.base dc 0
rholdmdacrna xmdac.xrna.boost holdmdacrna 100k noisy=0
vholdmdacrna holdmdacrna xmdac.xrna.base dc 0
rholdmdacfna xmdac.xfna.boost holdmdacfna 100k noisy=0
vholdmdacfna holdmdacfna xmdac.xfna.base dc 0
rholdmdaczna xmdac.xzna.boost holdmdaczna 100k noisy=0
vholdmdaczna holdmdaczna xmdac.xzna.base dc 0
rholdmdacrpb xmdac.xrpb.boost holdmdacrpb 100k noisy=0
vholdmdacrpb holdmdacrpb xmdac.xrpb.base dc 0
rholdmdacfpb xmdac.xfpb.boost holdmdacfpb 100k noisy=0
vholdmdacfpb holdmdacfpb xmdac.xfpb.base dc 0
rholdmdaczpb xmdac.xzpb.boost holdmdaczpb 100k noisy=0
vholdmdaczpb holdmdaczpb xmdac.xzpb.base dc 0
rholdmdacrnb xmdac.xrnb.boost holdmdacrnb 100k noisy=0
vholdmdacrnb holdmdacrnb xmdac.xrnb.base dc 0
rholdmdacfnb xmdac.xfnb.boost holdmdacfnb 100k noisy=0
vholdmdacfnb holdmdacfnb xmdac.xfnb.base dc 0
rholdmdacznb xmdac.xznb.boost holdmdacznb 100k noisy=0
vholdmdacznb holdmdacznb xmdac.xznb.base dc 0
rholdloadssp xload.xssp.boost holdloadssp 100k noisy=0
vholdloadssp holdloadssp xload.xssp.base dc 0
rholdloadsfp xload.xsfp.boost holdloadsfp 100k noisy=0
vholdloadsfp holdloadsfp xload.xsfp.base dc 0
rholdloadtp xload.xtp.boost holdloadtp 100k noisy=0
vholdloadtp holdloadtp xload.xtp.base dc 0
rholdloadssn xload.xssn.boost holdloadssn 100k noisy=0
vholdloadssn holdloadssn xload.xssn.base dc 0
rholdloadsfn xload.xsfn.boost holdloadsfn 100k noisy=0
vholdloadsfn holdloadsfn xload.xsfn.base dc 0
rholdloadtn xload.xtn.boost holdloadtn 100k noisy=0
vholdloadtn holdloadtn xload.xtn.base dc 0
rholdloadrpa xload.xrpa.boost holdloadrpa 100k noisy=0
vholdloadrpa holdloadrpa xload.xrpa.base dc 0
rholdloadfpa xload.xfpa.boost holdloadfpa 100k noisy=0
vholdloadfpa holdloadfpa xload.xfpa.base dc 0
rholdloadzpa xload.xzpa.boost holdloadzpa 100k noisy=0
vholdloadzpa holdloadzpa xload.xzpa.base dc 0
rholdloadrna xload.xrna.boost holdloadrna 100k noisy=0
vholdloadrna holdloadrna xload.xrna.base dc 0
rholdloadfna xload.xfna.boost holdloadfna 100k noisy=0
vholdloadfna holdloadfna xload.xfna.base dc 0
rholdloadzna xload.xzna.boost holdloadzna 100k noisy=0
vholdloadzna holdloadzna xload.xzna.base dc 0
rholdloadrpb xload.xrpb.boost holdloadrpb 100k noisy=0
vholdloadrpb holdloadrpb xload.xrpb.base dc 0
rholdloadfpb xload.xfpb.boost holdloadfpb 100k noisy=0
vholdloadfpb holdloadfpb xload.xfpb.base dc 0
rholdloadzpb xload.xzpb.boost holdloadzpb 100k noisy=0
vholdloadzpb holdloadzpb xload.xzpb.base dc 0
rholdloadrnb xload.xrnb.boost holdloadrnb 100k noisy=0
vholdloadrnb holdloadrnb xload.xrnb.base dc 0
rholdloadfnb xload.xfnb.boost holdloadfnb 100k noisy=0
vholdloadfnb holdloadfnb xload.xfnb.base dc 0
rholdloadznb xload.xznb.boost holdloadznb 100k noisy=0
vholdloadznb holdloadznb xload.xznb.base dc 0

* CLOCKED COPY
* The same mdac pair on the real phase generator and decoder, with every signal node on its bench level
* (D = 0), run for two clock periods. Phase 1 is the clock's high half.
vclock clocksource 0 pulse({vdd} 0 50n 0.2n 0.2n 49.8n 100n)
rclock clocksource clock 100
xcopyphase vdd 0 clock copyp1 copyp1b copyp1e copyp1eb copyp2 copyp2b copyp2e copyp2eb phasegen
vcopyhigh copyhigh 0 0
vcopyhighb copyhighb 0 {vdd}
vcopylow copylow 0 {vdd}
vcopylowb copylowb 0 0
xcopydecode vdd 0 copyhigh copyhighb copylow copylowb copyp2 copyselp copyselpb copyseln copyselnb
+ copyselz copyselzb copydhi copydlo decode
rcopyp vcm copyinp 500
rcopyn vcm copyinn 500
xcopy vdd 0 copyinp copyinn vrefp vrefn vcm vcmi vcmi vcmi vcm vcm copyp1 copyp1b copyp1e copyp1eb
+ copyp2 copyp2b copyselp copyselpb copyseln copyselnb copyselz copyselzb mdac
xcopyload vdd 0 vcm vcm vrefp vrefn vcm vcmi vcmi vcmi copyloadoutp copyloadoutn copyp2 copyp2b copyp2e
+ copyp2eb copyp1 copyp1b 0 vdd 0 vdd 0 vdd mdac
rcopyloadoutp copyloadoutp vcm 2k
rcopyloadoutn copyloadoutn vcm 2k

.csparam supply={vdd}

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* BOOST VOLTAGES FROM THE CLOCKED COPY
* Every boost capacitor has been charged once by the second period, whose two halves are the windows.
foreach name ssp sfp tp ssn sfn tn rpa fpa zpa rna fna zna rpb fpb zpb rnb fnb znb
  save v(xcopy.x{$name}.boost) v(xcopy.x{$name}.base) v(xcopyload.x{$name}.boost) v(xcopyload.x{$name}.base)
end
save @m.xcopy.xfpa.xms.msky130_fd_pr__nfet_01v8[gds] @m.xcopyload.xssp.xms.msky130_fd_pr__nfet_01v8[gds]
save @m.xcopy.xtp.xms.msky130_fd_pr__nfet_01v8[gds] @m.xcopy.xssp.xms.msky130_fd_pr__nfet_01v8[gds]
tran 1n 200n
foreach name ssp sfp tp ssn sfn tn rpa fpa zpa rna fna zna rpb fpb zpb rnb fnb znb
  let across = v(xcopy.x{$name}.boost) - v(xcopy.x{$name}.base)
  let hold_mdac_$name = 0
  meas tran hold_mdac_$name avg across from=155n to=195n
  let sample_mdac_$name = 0
  meas tran sample_mdac_$name avg across from=105n to=145n
  let across = v(xcopyload.x{$name}.boost) - v(xcopyload.x{$name}.base)
  let hold_load_$name = 0
  meas tran hold_load_$name avg across from=155n to=195n
  let sample_load_$name = 0
  meas tran sample_load_$name avg across from=105n to=145n
end

* SWITCH CONDUCTANCE IN THE STAGE
foreach name flip loadin top in
  let stage_gds_$name = 0
end
meas tran stage_gds_flip avg @m.xcopy.xfpa.xms.msky130_fd_pr__nfet_01v8[gds] from=155n to=195n
meas tran stage_gds_loadin avg @m.xcopyload.xssp.xms.msky130_fd_pr__nfet_01v8[gds] from=155n to=195n
meas tran stage_gds_top avg @m.xcopy.xtp.xms.msky130_fd_pr__nfet_01v8[gds] from=105n to=145n
meas tran stage_gds_in avg @m.xcopy.xssp.xms.msky130_fd_pr__nfet_01v8[gds] from=105n to=145n
set copyplot = $curplot
delete all

* PHASE 2, AMPLIFY
foreach name ssp sfp tp ssn sfn tn rpa fpa zpa rna fna zna rpb fpb zpb rnb fnb znb
  let value = {$copyplot}.hold_mdac_$name
  alter vholdmdac$name dc = $&value
  let value = {$copyplot}.hold_load_$name
  alter vholdload$name dc = $&value
end
op
let out_cm = (v(outp) + v(outn)) / 2
wrdata op.txt out_cm
let gds_flip = @m.xmdac.xfpa.xms.msky130_fd_pr__nfet_01v8[gds]
let gds_loadin = @m.xload.xssp.xms.msky130_fd_pr__nfet_01v8[gds]
set phase2plot = $curplot
noise v(loadp, loadn) vinput dec 50 10k 100g 1
print all > phase2_totals.txt
setplot previous
wrdata phase2_noise.txt onoise_spectrum
noise v(outp, outn) vinput dec 50 10k 100g
setplot previous
wrdata ota_noise.txt onoise_spectrum
alter vinput acmag=0
alter iprobep acmag=0.5
alter iproben acmag=0.5
alter iproben acphase=180
ac lin 1 100k 100k
let out_re = real(v(outp) - v(outn))
let out_im = imag(v(outp) - v(outn))
wrdata phase2_probe.txt out_re out_im

* PHASE 1, SAMPLE
alter vp1 dc = $&supply
alter vp1b dc = 0
alter vp1e dc = $&supply
alter vp1eb dc = 0
alter vp2 dc = 0
alter vp2b dc = $&supply
alter vp2e dc = 0
alter vp2eb dc = $&supply
alter vselz dc = 0
alter vselzb dc = $&supply
foreach name ssp sfp tp ssn sfn tn rpa fpa zpa rna fna zna rpb fpb zpb rnb fnb znb
  let value = {$copyplot}.sample_mdac_$name
  alter vholdmdac$name dc = $&value
  let value = {$copyplot}.sample_load_$name
  alter vholdload$name dc = $&value
end
op
let supply = v(vdd)
let gds_top = @m.xmdac.xtp.xms.msky130_fd_pr__nfet_01v8[gds]
let gds_in = @m.xmdac.xssp.xms.msky130_fd_pr__nfet_01v8[gds]
let gds_flip = {$phase2plot}.gds_flip
let gds_loadin = {$phase2plot}.gds_loadin
foreach name ssp sfp tp ssn sfn tn rpa fpa zpa rna fna zna rpb fpb zpb rnb fnb znb
  let hold_mdac_$name = {$copyplot}.hold_mdac_$name
  let hold_load_$name = {$copyplot}.hold_load_$name
  let sample_mdac_$name = {$copyplot}.sample_mdac_$name
  let sample_load_$name = {$copyplot}.sample_load_$name
end
foreach name flip loadin top in
  let stage_gds_$name = {$copyplot}.stage_gds_$name
end
wrdata switches.txt supply hold_mdac_ssp hold_mdac_sfp hold_mdac_tp hold_mdac_ssn hold_mdac_sfn hold_mdac_tn
+ hold_mdac_rpa hold_mdac_fpa hold_mdac_zpa hold_mdac_rna hold_mdac_fna hold_mdac_zna
+ hold_mdac_rpb hold_mdac_fpb hold_mdac_zpb hold_mdac_rnb hold_mdac_fnb hold_mdac_znb
+ hold_load_ssp hold_load_sfp hold_load_tp hold_load_ssn hold_load_sfn hold_load_tn hold_load_rpa
+ hold_load_fpa hold_load_zpa hold_load_rna hold_load_fna hold_load_zna hold_load_rpb
+ hold_load_fpb hold_load_zpb hold_load_rnb hold_load_fnb hold_load_znb sample_mdac_ssp
+ sample_mdac_sfp sample_mdac_tp sample_mdac_ssn sample_mdac_sfn sample_mdac_tn sample_mdac_rpa
+ sample_mdac_fpa sample_mdac_zpa sample_mdac_rna sample_mdac_fna sample_mdac_zna sample_mdac_rpb
+ sample_mdac_fpb sample_mdac_zpb sample_mdac_rnb sample_mdac_fnb sample_mdac_znb sample_load_ssp
+ sample_load_sfp sample_load_tp sample_load_ssn sample_load_sfn sample_load_tn sample_load_rpa
+ sample_load_fpa sample_load_zpa sample_load_rna sample_load_fna sample_load_zna sample_load_rpb
+ sample_load_fpb sample_load_zpb sample_load_rnb sample_load_fnb sample_load_znb gds_flip
+ gds_loadin gds_top gds_in stage_gds_flip stage_gds_loadin stage_gds_top stage_gds_in
ac lin 1 10meg 10meg
let top_re = real(v(xp) - v(xn))
let top_im = imag(v(xp) - v(xn))
wrdata phase1_probe.txt top_re top_im

* SAMPLED CHARGE, ONE SIDE AND DIFFERENTIAL
alter iprobep acmag=0
alter iproben acmag=0
alter vinput acmag=1
noise v(sharedp) vinput dec 50 10k 100g
setplot previous
wrdata side_shared_noise.txt onoise_spectrum
noise v(xp) vinput dec 50 10k 100g
setplot previous
wrdata side_top_noise.txt onoise_spectrum
noise v(totalp) vinput dec 50 10k 100g
setplot previous
wrdata side_total_noise.txt onoise_spectrum
noise v(sharedp, sharedn) vinput dec 50 10k 100g
setplot previous
wrdata shared_noise.txt onoise_spectrum
noise v(xp, xn) vinput dec 50 10k 100g
setplot previous
wrdata top_noise.txt onoise_spectrum
noise v(totalp, totaln) vinput dec 50 10k 100g
setplot previous
wrdata total_noise.txt onoise_spectrum
.endc

.end
