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
rholdmdacinp xmdac.inp_top holdmdacinp 100k
vholdmdacinp holdmdacinp xmdac.inp_bottom dc 0
rholdmdacinn xmdac.inn_top holdmdacinn 100k
vholdmdacinn holdmdacinn xmdac.inn_bottom dc 0
rholdmdactop xmdac.top_top holdmdactop 100k
vholdmdactop holdmdactop xmdac.top_bottom dc 0
rholdmdacreset xmdac.reset_top holdmdacreset 100k
vholdmdacreset holdmdacreset xmdac.reset_bottom dc 0
rholdmdacflipp xmdac.flipp_top holdmdacflipp 100k
vholdmdacflipp holdmdacflipp xmdac.flipp_bottom dc 0
rholdmdacflipn xmdac.flipn_top holdmdacflipn 100k
vholdmdacflipn holdmdacflipn xmdac.flipn_bottom dc 0
rholdmdachighp xmdac.highp_top holdmdachighp 100k
vholdmdachighp holdmdachighp xmdac.highp_bottom dc 0
rholdmdachighn xmdac.highn_top holdmdachighn 100k
vholdmdachighn holdmdachighn xmdac.highn_bottom dc 0
rholdmdaczero xmdac.zero_top holdmdaczero 100k
vholdmdaczero holdmdaczero xmdac.zero_bottom dc 0
rholdloadinp xload.inp_top holdloadinp 100k
vholdloadinp holdloadinp xload.inp_bottom dc 0
rholdloadinn xload.inn_top holdloadinn 100k
vholdloadinn holdloadinn xload.inn_bottom dc 0
rholdloadtop xload.top_top holdloadtop 100k
vholdloadtop holdloadtop xload.top_bottom dc 0
rholdloadreset xload.reset_top holdloadreset 100k
vholdloadreset holdloadreset xload.reset_bottom dc 0
rholdloadflipp xload.flipp_top holdloadflipp 100k
vholdloadflipp holdloadflipp xload.flipp_bottom dc 0
rholdloadflipn xload.flipn_top holdloadflipn 100k
vholdloadflipn holdloadflipn xload.flipn_bottom dc 0
rholdloadhighp xload.highp_top holdloadhighp 100k
vholdloadhighp holdloadhighp xload.highp_bottom dc 0
rholdloadhighn xload.highn_top holdloadhighn 100k
vholdloadhighn holdloadhighn xload.highn_bottom dc 0
rholdloadzero xload.zero_top holdloadzero 100k
vholdloadzero holdloadzero xload.zero_bottom dc 0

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
foreach name inp inn top reset flipp flipn highp highn zero
  save v(xcopy.{$name}_top) v(xcopy.{$name}_bottom) v(xcopyload.{$name}_top) v(xcopyload.{$name}_bottom)
end
save @m.xcopy.xmfp.msky130_fd_pr__nfet_01v8[gds] @m.xcopy.xmzp.msky130_fd_pr__nfet_01v8[gds]
save @m.xcopyload.xmisp.msky130_fd_pr__nfet_01v8[gds] @m.xcopyload.xmtp.msky130_fd_pr__nfet_01v8[gds]
save @m.xcopyload.xmrp.msky130_fd_pr__nfet_01v8[gds]
tran 1n 200n
foreach name inp inn top reset flipp flipn highp highn zero
  let across = v(xcopy.{$name}_top) - v(xcopy.{$name}_bottom)
  let hold_mdac_$name = 0
  meas tran hold_mdac_$name avg across from=155n to=195n
  let value = hold_mdac_$name
  alter vholdmdac$name dc = $&value
  let across = v(xcopyload.{$name}_top) - v(xcopyload.{$name}_bottom)
  let hold_load_$name = 0
  meas tran hold_load_$name avg across from=155n to=195n
  let value = hold_load_$name
  alter vholdload$name dc = $&value
end

* SWITCH CONDUCTANCE IN THE STAGE
foreach name flip zero loadin loadtop loadreset
  let stage_gds_$name = 0
end
meas tran stage_gds_flip avg @m.xcopy.xmfp.msky130_fd_pr__nfet_01v8[gds] from=155n to=195n
meas tran stage_gds_zero avg @m.xcopy.xmzp.msky130_fd_pr__nfet_01v8[gds] from=155n to=195n
meas tran stage_gds_loadin avg @m.xcopyload.xmisp.msky130_fd_pr__nfet_01v8[gds] from=155n to=195n
meas tran stage_gds_loadtop avg @m.xcopyload.xmtp.msky130_fd_pr__nfet_01v8[gds] from=155n to=195n
meas tran stage_gds_loadreset avg @m.xcopyload.xmrp.msky130_fd_pr__nfet_01v8[gds] from=155n to=195n
set copyplot = $curplot
delete all

* OPERATING POINT AND THE SAME SWITCHES IN THE BENCH
op
let out_cm = (v(outp) + v(outn)) / 2
let out_dm = v(outp) - v(outn)
wrdata op.txt out_cm out_dm
let supply = v(vdd)
let gds_flip = @m.xmdac.xmfp.msky130_fd_pr__nfet_01v8[gds]
let gds_zero = @m.xmdac.xmzp.msky130_fd_pr__nfet_01v8[gds]
let gds_loadin = @m.xload.xmisp.msky130_fd_pr__nfet_01v8[gds]
let gds_loadtop = @m.xload.xmtp.msky130_fd_pr__nfet_01v8[gds]
let gds_loadreset = @m.xload.xmrp.msky130_fd_pr__nfet_01v8[gds]
foreach name inp inn top reset flipp flipn highp highn zero
  let hold_mdac_$name = {$copyplot}.hold_mdac_$name
  let hold_load_$name = {$copyplot}.hold_load_$name
end
foreach name flip zero loadin loadtop loadreset
  let stage_gds_$name = {$copyplot}.stage_gds_$name
end
wrdata switches.txt supply hold_mdac_inp hold_mdac_inn hold_mdac_top hold_mdac_reset hold_mdac_flipp
+ hold_mdac_flipn hold_mdac_highp hold_mdac_highn hold_mdac_zero hold_load_inp hold_load_inn hold_load_top
+ hold_load_reset hold_load_flipp hold_load_flipn hold_load_highp hold_load_highn hold_load_zero
+ gds_flip gds_zero gds_loadin gds_loadtop gds_loadreset
+ stage_gds_flip stage_gds_zero stage_gds_loadin stage_gds_loadtop stage_gds_loadreset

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
