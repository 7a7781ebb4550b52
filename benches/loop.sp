Jasra amplify-phase loop gains by double injection

.param vcm=0.75 vcmi=0.95 vref=0.25

* SUPPLY AND REFERENCES
vsupply vdd 0 {vdd}
vvcm vcm 0 {vcm}
vvcmi vcmi 0 {vcmi}
vvrefp vrefp 0 {vcm + vref}
vvrefn vrefn 0 {vcm - vref}

* PHASE 2 HELD STATIC, DECISION D = 0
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
rsourcep vcm vinp 500
rsourcen vcm vinn 500
xbias vdd 0 vbn vbp vcn vcp vbcm bias
xota vdd 0 xn xp outp_ota outn_ota cmc vbn vbp vcn vcp ota
xcmfb vdd 0 outp outn vcm vbcm cmc p1 p1b p2 p2b cmfb
xmdac vdd 0 vinp vinn vrefp vrefn vcm vcmi xp xn outp outn p1 p1b p1e p1eb p2 p2b
+ selp selpb seln selnb selz selzb mdac

* NEXT STAGE SAMPLING OUR OUTPUTS, PHASES SWAPPED
xload vdd 0 outp outn vrefp vrefn vcm vcmi loadxp loadxn loadoutp loadoutn p2 p2b p2e p2eb p1 p1b
+ 0 vdd 0 vdd 0 vdd mdac

* INJECTION AT THE OTA OUTPUTS, LOADS IN PLACE
vinjectp outp outp_ota dc 0 ac 0
vinjectn outn outn_ota dc 0 ac 0
iinjectp 0 outp_ota dc 0 ac 0
iinjectn 0 outn_ota dc 0 ac 0

* DC PATHS OPEN AT LOOP FREQUENCIES
* Both pairs are lower than 1 GOhm because junction leakage at 125 C through 1 GOhm pulled the summing
* nodes 46 mV below vcmi and moved the output CM by 11 mV.
rsummingp xp vcmi 100meg
rsummingn xn vcmi 100meg
raveragep outp average 10meg
raveragen outn average 10meg
ecmdc cmc average vbcm vcm 1

* BOOTSTRAP CHARGE
* A boosted gate floats at DC, so the operating point left the bootstrapped switches nearly off.
* Each boost capacitor gets a source across it, set from the clocked copy below, so the gate
* follows its switch at every frequency as in the stage. The 100 kOhm is low because the boosted
* node leaks 2.5 nA (tt) to 15 nA (ff) at 125 C, and 2.5 nA through 100 MOhm lowered the gate
* by 0.25 V.
* One hold for each bootswitch cell but the four reference switches, which stay open with D = 0.
rholdmdacssp xmdac.xssp.boost holdmdacssp 100k
vholdmdacssp holdmdacssp xmdac.xssp.base dc 0
rholdmdacsfp xmdac.xsfp.boost holdmdacsfp 100k
vholdmdacsfp holdmdacsfp xmdac.xsfp.base dc 0
rholdmdactp xmdac.xtp.boost holdmdactp 100k
vholdmdactp holdmdactp xmdac.xtp.base dc 0
rholdmdacssn xmdac.xssn.boost holdmdacssn 100k
vholdmdacssn holdmdacssn xmdac.xssn.base dc 0
rholdmdacsfn xmdac.xsfn.boost holdmdacsfn 100k
vholdmdacsfn holdmdacsfn xmdac.xsfn.base dc 0
rholdmdactn xmdac.xtn.boost holdmdactn 100k
vholdmdactn holdmdactn xmdac.xtn.base dc 0
rholdmdacrpa xmdac.xrpa.boost holdmdacrpa 100k
vholdmdacrpa holdmdacrpa xmdac.xrpa.base dc 0
rholdmdacfpa xmdac.xfpa.boost holdmdacfpa 100k
vholdmdacfpa holdmdacfpa xmdac.xfpa.base dc 0
rholdmdaczpa xmdac.xzpa.boost holdmdaczpa 100k
vholdmdaczpa holdmdaczpa xmdac.xzpa.base dc 0
rholdmdacrna xmdac.xrna.boost holdmdacrna 100k
vholdmdacrna holdmdacrna xmdac.xrna.base dc 0
rholdmdacfna xmdac.xfna.boost holdmdacfna 100k
vholdmdacfna holdmdacfna xmdac.xfna.base dc 0
rholdmdaczna xmdac.xzna.boost holdmdaczna 100k
vholdmdaczna holdmdaczna xmdac.xzna.base dc 0
rholdmdacrpb xmdac.xrpb.boost holdmdacrpb 100k
vholdmdacrpb holdmdacrpb xmdac.xrpb.base dc 0
rholdmdacfpb xmdac.xfpb.boost holdmdacfpb 100k
vholdmdacfpb holdmdacfpb xmdac.xfpb.base dc 0
rholdmdaczpb xmdac.xzpb.boost holdmdaczpb 100k
vholdmdaczpb holdmdaczpb xmdac.xzpb.base dc 0
rholdmdacrnb xmdac.xrnb.boost holdmdacrnb 100k
vholdmdacrnb holdmdacrnb xmdac.xrnb.base dc 0
rholdmdacfnb xmdac.xfnb.boost holdmdacfnb 100k
vholdmdacfnb holdmdacfnb xmdac.xfnb.base dc 0
rholdmdacznb xmdac.xznb.boost holdmdacznb 100k
vholdmdacznb holdmdacznb xmdac.xznb.base dc 0
rholdloadssp xload.xssp.boost holdloadssp 100k
vholdloadssp holdloadssp xload.xssp.base dc 0
rholdloadsfp xload.xsfp.boost holdloadsfp 100k
vholdloadsfp holdloadsfp xload.xsfp.base dc 0
rholdloadtp xload.xtp.boost holdloadtp 100k
vholdloadtp holdloadtp xload.xtp.base dc 0
rholdloadssn xload.xssn.boost holdloadssn 100k
vholdloadssn holdloadssn xload.xssn.base dc 0
rholdloadsfn xload.xsfn.boost holdloadsfn 100k
vholdloadsfn holdloadsfn xload.xsfn.base dc 0
rholdloadtn xload.xtn.boost holdloadtn 100k
vholdloadtn holdloadtn xload.xtn.base dc 0
rholdloadrpa xload.xrpa.boost holdloadrpa 100k
vholdloadrpa holdloadrpa xload.xrpa.base dc 0
rholdloadfpa xload.xfpa.boost holdloadfpa 100k
vholdloadfpa holdloadfpa xload.xfpa.base dc 0
rholdloadzpa xload.xzpa.boost holdloadzpa 100k
vholdloadzpa holdloadzpa xload.xzpa.base dc 0
rholdloadrna xload.xrna.boost holdloadrna 100k
vholdloadrna holdloadrna xload.xrna.base dc 0
rholdloadfna xload.xfna.boost holdloadfna 100k
vholdloadfna holdloadfna xload.xfna.base dc 0
rholdloadzna xload.xzna.boost holdloadzna 100k
vholdloadzna holdloadzna xload.xzna.base dc 0
rholdloadrpb xload.xrpb.boost holdloadrpb 100k
vholdloadrpb holdloadrpb xload.xrpb.base dc 0
rholdloadfpb xload.xfpb.boost holdloadfpb 100k
vholdloadfpb holdloadfpb xload.xfpb.base dc 0
rholdloadzpb xload.xzpb.boost holdloadzpb 100k
vholdloadzpb holdloadzpb xload.xzpb.base dc 0
rholdloadrnb xload.xrnb.boost holdloadrnb 100k
vholdloadrnb holdloadrnb xload.xrnb.base dc 0
rholdloadfnb xload.xfnb.boost holdloadfnb 100k
vholdloadfnb holdloadfnb xload.xfnb.base dc 0
rholdloadznb xload.xznb.boost holdloadznb 100k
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

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* BOOST VOLTAGES FROM THE CLOCKED COPY
* Every boost capacitor has been charged once by the second amplify phase, which is the window.
* Capacitors of open switches read about vdd, as they do in the stage.
foreach name ssp sfp tp ssn sfn tn rpa fpa zpa rna fna zna rpb fpb zpb rnb fnb znb
  save v(xcopy.x{$name}.boost) v(xcopy.x{$name}.base) v(xcopyload.x{$name}.boost) v(xcopyload.x{$name}.base)
end
save @m.xcopy.xfpa.xms.msky130_fd_pr__nfet_01v8[gds] @m.xcopy.xzpa.xms.msky130_fd_pr__nfet_01v8[gds]
save @m.xcopyload.xssp.xms.msky130_fd_pr__nfet_01v8[gds] @m.xcopyload.xtp.xms.msky130_fd_pr__nfet_01v8[gds]
save @m.xcopyload.xrpa.xms.msky130_fd_pr__nfet_01v8[gds]
tran 1n 200n
foreach name ssp sfp tp ssn sfn tn rpa fpa zpa rna fna zna rpb fpb zpb rnb fnb znb
  let across = v(xcopy.x{$name}.boost) - v(xcopy.x{$name}.base)
  let hold_mdac_$name = 0
  meas tran hold_mdac_$name avg across from=155n to=195n
  let value = hold_mdac_$name
  alter vholdmdac$name dc = $&value
  let across = v(xcopyload.x{$name}.boost) - v(xcopyload.x{$name}.base)
  let hold_load_$name = 0
  meas tran hold_load_$name avg across from=155n to=195n
  let value = hold_load_$name
  alter vholdload$name dc = $&value
end

* SWITCH CONDUCTANCE IN THE STAGE
foreach name flip zero loadin loadtop loadreset
  let stage_gds_$name = 0
end
meas tran stage_gds_flip avg @m.xcopy.xfpa.xms.msky130_fd_pr__nfet_01v8[gds] from=155n to=195n
meas tran stage_gds_zero avg @m.xcopy.xzpa.xms.msky130_fd_pr__nfet_01v8[gds] from=155n to=195n
meas tran stage_gds_loadin avg @m.xcopyload.xssp.xms.msky130_fd_pr__nfet_01v8[gds] from=155n to=195n
meas tran stage_gds_loadtop avg @m.xcopyload.xtp.xms.msky130_fd_pr__nfet_01v8[gds] from=155n to=195n
meas tran stage_gds_loadreset avg @m.xcopyload.xrpa.xms.msky130_fd_pr__nfet_01v8[gds] from=155n to=195n
set copyplot = $curplot
delete all

* OPERATING POINT AND THE SAME SWITCHES IN THE BENCH
op
let out_cm = (v(outp) + v(outn)) / 2
let out_dm = v(outp) - v(outn)
wrdata op.txt out_cm out_dm
let supply = v(vdd)
let gds_flip = @m.xmdac.xfpa.xms.msky130_fd_pr__nfet_01v8[gds]
let gds_zero = @m.xmdac.xzpa.xms.msky130_fd_pr__nfet_01v8[gds]
let gds_loadin = @m.xload.xssp.xms.msky130_fd_pr__nfet_01v8[gds]
let gds_loadtop = @m.xload.xtp.xms.msky130_fd_pr__nfet_01v8[gds]
let gds_loadreset = @m.xload.xrpa.xms.msky130_fd_pr__nfet_01v8[gds]
foreach name ssp sfp tp ssn sfn tn rpa fpa zpa rna fna zna rpb fpb zpb rnb fnb znb
  let hold_mdac_$name = {$copyplot}.hold_mdac_$name
  let hold_load_$name = {$copyplot}.hold_load_$name
end
foreach name flip zero loadin loadtop loadreset
  let stage_gds_$name = {$copyplot}.stage_gds_$name
end
wrdata switches.txt supply hold_mdac_ssp hold_mdac_sfp hold_mdac_tp hold_mdac_ssn hold_mdac_sfn hold_mdac_tn
+ hold_mdac_rpa hold_mdac_fpa hold_mdac_zpa hold_mdac_rna hold_mdac_fna hold_mdac_zna
+ hold_mdac_rpb hold_mdac_fpb hold_mdac_zpb hold_mdac_rnb hold_mdac_fnb hold_mdac_znb
+ hold_load_ssp hold_load_sfp hold_load_tp hold_load_ssn hold_load_sfn hold_load_tn hold_load_rpa
+ hold_load_fpa hold_load_zpa hold_load_rna hold_load_fna hold_load_zna hold_load_rpb
+ hold_load_fpb hold_load_zpb hold_load_rnb hold_load_fnb hold_load_znb gds_flip gds_zero
+ gds_loadin gds_loadtop gds_loadreset stage_gds_flip stage_gds_zero stage_gds_loadin
+ stage_gds_loadtop stage_gds_loadreset

* DIFFERENTIAL, VOLTAGE THEN CURRENT
alter vinjectp acmag=0.5
alter vinjectn acmag=0.5
alter vinjectn acphase=180
ac dec 20 10k 10g
let ota_re = real(v(outp_ota) - v(outn_ota))
let ota_im = imag(v(outp_ota) - v(outn_ota))
let load_re = real(v(outp) - v(outn))
let load_im = imag(v(outp) - v(outn))
wrdata dm_voltage.txt ota_re ota_im load_re load_im

alter vinjectp acmag=0
alter vinjectn acmag=0
alter iinjectp acmag=0.5
alter iinjectn acmag=0.5
alter iinjectn acphase=180
ac dec 20 10k 10g
let probe_re = real(i(vinjectp) - i(vinjectn))
let probe_im = imag(i(vinjectp) - i(vinjectn))
wrdata dm_current.txt probe_re probe_im

* COMMON MODE, VOLTAGE THEN CURRENT
alter iinjectp acmag=0
alter iinjectn acmag=0
alter vinjectp acmag=0.5
alter vinjectn acmag=0.5
alter vinjectn acphase=0
ac dec 20 10k 10g
let ota_re = real(v(outp_ota) + v(outn_ota))
let ota_im = imag(v(outp_ota) + v(outn_ota))
let load_re = real(v(outp) + v(outn))
let load_im = imag(v(outp) + v(outn))
wrdata cm_voltage.txt ota_re ota_im load_re load_im

alter vinjectp acmag=0
alter vinjectn acmag=0
alter iinjectp acmag=0.5
alter iinjectn acmag=0.5
alter iinjectn acphase=0
ac dec 20 10k 10g
let probe_re = real(i(vinjectp) + i(vinjectn))
let probe_im = imag(i(vinjectp) + i(vinjectn))
wrdata cm_current.txt probe_re probe_im
.endc

.end
