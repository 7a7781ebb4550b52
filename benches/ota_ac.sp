Jasra OTA open-loop gain, chord gain and output common mode

.param vcm=0.75 vcmi=0.95

* SUPPLY AND REFERENCES
vsupply vdd 0 {vdd}
vvcm vcm 0 {vcm}
vvcmi vcmi 0 {vcmi}
vvrefp vrefp 0 {vcm + 0.25}
vvrefn vrefn 0 {vcm - 0.25}

* AMPLIFY PHASE HELD STATIC
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp1e p1e 0 0
vp1eb p1eb 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0
vp2e p2e 0 {vdd}
vp2eb p2eb 0 0

* DEVICE UNDER TEST
* The OTA and the bias cell draw through sources of their own, so that their currents are read at their
* pins on the extracted OTA too.
vsenseota vdd otavdd dc 0
vsensebias vdd biasvdd dc 0
xbias biasvdd 0 vbn vbp vcn vcp vbcm bias
xota otavdd 0 inp inn outp outn cmc vbn vbp vcn vcp ota
xcmfb vdd 0 outp outn vcm vbcm cmc p1 p1b p2 p2b cmfb

* DIFFERENTIAL DRIVE, 500 OHM PER LEG
vdiff vd 0 dc 0 ac 1
edrivep sp vcmi vd 0 0.5
edriven sn vcmi vd 0 -0.5
rsourcep sp inp 500
rsourcen sn inn 500

* NEXT STAGE SAMPLING OUR OUTPUTS, PHASES SWAPPED
* Its caps hang on our outputs through its bootstrapped input switches, and its summing nodes reach
* vcmi through its own top-plate switch. Its outputs are reset to vcm.
xload vdd 0 outp outn vrefp vrefn vcm vcmi loadxp loadxn loadoutp loadoutn p2 p2b p2e p2eb p1 p1b
+ 0 vdd 0 vdd 0 vdd mdac
rloadoutp loadoutp vcm 1g
rloadoutn loadoutn vcm 1g

* BOOTSTRAP CHARGE
* A boosted gate floats at DC, so the operating point would leave the load's switches nearly off. Each
* boost capacitor gets a source across it, set from the clocked copy below. The 100 kOhm is low because
* the boosted node leaks up to 15 nA at 125 C.
* One hold for each bootswitch cell but the four reference switches, which stay open with D = 0.
rholdssp xload.xssp.boost holdssp 100k
vholdssp holdssp xload.xssp.base dc 0
rholdsfp xload.xsfp.boost holdsfp 100k
vholdsfp holdsfp xload.xsfp.base dc 0
rholdtp xload.xtp.boost holdtp 100k
vholdtp holdtp xload.xtp.base dc 0
rholdssn xload.xssn.boost holdssn 100k
vholdssn holdssn xload.xssn.base dc 0
rholdsfn xload.xsfn.boost holdsfn 100k
vholdsfn holdsfn xload.xsfn.base dc 0
rholdtn xload.xtn.boost holdtn 100k
vholdtn holdtn xload.xtn.base dc 0
rholdrpa xload.xrpa.boost holdrpa 100k
vholdrpa holdrpa xload.xrpa.base dc 0
rholdfpa xload.xfpa.boost holdfpa 100k
vholdfpa holdfpa xload.xfpa.base dc 0
rholdzpa xload.xzpa.boost holdzpa 100k
vholdzpa holdzpa xload.xzpa.base dc 0
rholdrna xload.xrna.boost holdrna 100k
vholdrna holdrna xload.xrna.base dc 0
rholdfna xload.xfna.boost holdfna 100k
vholdfna holdfna xload.xfna.base dc 0
rholdzna xload.xzna.boost holdzna 100k
vholdzna holdzna xload.xzna.base dc 0
rholdrpb xload.xrpb.boost holdrpb 100k
vholdrpb holdrpb xload.xrpb.base dc 0
rholdfpb xload.xfpb.boost holdfpb 100k
vholdfpb holdfpb xload.xfpb.base dc 0
rholdzpb xload.xzpb.boost holdzpb 100k
vholdzpb holdzpb xload.xzpb.base dc 0
rholdrnb xload.xrnb.boost holdrnb 100k
vholdrnb holdrnb xload.xrnb.base dc 0
rholdfnb xload.xfnb.boost holdfnb 100k
vholdfnb holdfnb xload.xfnb.base dc 0
rholdznb xload.xznb.boost holdznb 100k
vholdznb holdznb xload.xznb.base dc 0

* CLOCKED COPY
* The same load on the real phase generator, its inputs at vcm, run for two clock periods. Phase 1 is
* the clock's high half. The copy has supplies of its own, which are turned off after its transient,
* because its floating boost nodes made every point of the DC sweep fall back to gmin stepping.
vcopysupply copyvdd 0 {vdd}
vcopycm copycm 0 {vcm}
vcopycmi copycmi 0 {vcmi}
vcopyrefp copyrefp 0 {vcm + 0.25}
vcopyrefn copyrefn 0 {vcm - 0.25}
vclock clocksource 0 pulse({vdd} 0 50n 0.2n 0.2n 49.8n 100n)
rclock clocksource clock 100
xcopyphase copyvdd 0 clock copyp1 copyp1b copyp1e copyp1eb copyp2 copyp2b copyp2e copyp2eb phasegen
xcopyload copyvdd 0 copycm copycm copyrefp copyrefn copycm copycmi copyloadxp copyloadxn copyloadoutp
+ copyloadoutn copyp2 copyp2b copyp2e copyp2eb copyp1 copyp1b 0 copyvdd 0 copyvdd 0 copyvdd mdac
rcopyloadoutp copyloadoutp copycm 2k
rcopyloadoutn copyloadoutn copycm 2k

* CM LOOP CLOSED AT DC ONLY
* The (vbcm - vcm) offset gives cmc the balance the switched-capacitor loop reaches. The output average is
* taken by controlled sources, because resistors from the outputs load the differential gain (10 MOhm cost
* 1.4 dB) and at 125 C pass enough junction leakage to move the output CM.
ehalfp halfp 0 outp 0 0.5
ehalfn average halfp outn 0 0.5
rfilter average filtered 1meg
cfilter filtered 0 1u
ecmdc cmc filtered vbcm vcm 1

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* BOOST VOLTAGES FROM THE CLOCKED COPY, IN ITS SECOND SAMPLING PHASE
foreach name ssp sfp tp ssn sfn tn rpa fpa zpa rna fna zna rpb fpb zpb rnb fnb znb
  save v(xcopyload.x{$name}.boost) v(xcopyload.x{$name}.base)
end
tran 1n 200n
foreach name ssp sfp tp ssn sfn tn rpa fpa zpa rna fna zna rpb fpb zpb rnb fnb znb
  let across = v(xcopyload.x{$name}.boost) - v(xcopyload.x{$name}.base)
  let hold_$name = 0
  meas tran hold_$name avg across from=155n to=195n
  let value = hold_$name
  alter vhold$name dc = $&value
end
foreach source vcopysupply vcopycm vcopycmi vcopyrefp vcopyrefn
  alter $source dc = 0
end
delete all

op
let ron_loadin_ohm = 1 / @m.xload.xssp.xms.msky130_fd_pr__nfet_01v8[gds]
echo "ron_loadin_ohm = $&ron_loadin_ohm"
let out_cm = (v(outp) + v(outn)) / 2
let bias_vbcm = v(vbcm)
let cmc_op = v(cmc)
let supply_v = v(vdd)
let ota_supply = i(vsenseota)
let bias_supply = i(vsensebias)
wrdata op.txt out_cm bias_vbcm cmc_op supply_v ota_supply bias_supply
let out_dm0 = v(outp) - v(outn)
set opplot = $curplot

ac dec 40 1 1g
let gain_re = real(v(outp) - v(outn))
let gain_im = imag(v(outp) - v(outn))
wrdata ac.txt gain_re gain_im

* CHORD SWEEP
* The chord runs between the inputs that give -0.5 V and +0.5 V differential out. The sweep spans twice
* that input range either side of the input that nulls the output, in steps that move the output by
* about 50 mV, from the operating point's output and the gain at 1 Hz. A fixed sweep over plus and
* minus 4 mV in 25 uV steps moved the output 125 mV a step, and on the extracted OTA nearly every
* point fell back to gmin stepping (10 to 30 minutes a corner).
let gain_dc = gain_re[0]
let null_input = -{$opplot}.out_dm0 / gain_dc
let half_chord = 0.5 / abs(gain_dc)
let sweep_low = null_input - 2 * half_chord
let sweep_high = null_input + 2 * half_chord
let sweep_step = half_chord / 10
dc vdiff $&sweep_low $&sweep_high $&sweep_step
let out_diff = v(outp) - v(outn)
let out_cm_dc = (v(outp) + v(outn)) / 2
wrdata dc.txt out_diff out_cm_dc
.endc

.end
