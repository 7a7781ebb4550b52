Jasra OTA slew current and transconductance

.param vcm=0.75 vcmi=0.95

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
vvcm vcm 0 {vcm}
vvcmi vcmi 0 {vcmi}

* CMFB HELD IN ITS RESET PHASE
* With p1 high the sense node cmc sits on vbcm, where the CMFB returns it every conversion, so the OTA
* carries its quiescent currents while its outputs are held.
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}

* DEVICE UNDER TEST
xbias vdd 0 vbn vbp vcn vcp vbcm bias
xota vdd 0 inp inn outp outn cmc vbn vbp vcn vcp ota
xcmfb vdd 0 outp outn vcm vbcm cmc p1 p1b p2 p2b cmfb

* OUTPUTS HELD AT VCM
* Each source takes the current that the OTA drives into its output.
vholdp outp vcm 0
vholdn outn vcm 0

* DIFFERENTIAL DRIVE, 500 OHM PER LEG
vdiff vd 0 dc 0
edrivep sp vcmi vd 0 0.5
edriven sn vcmi vd 0 -0.5
rsourcep sp inp 500
rsourcen sn inn 500

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* small signal: 1 mV either side of balance
dc vdiff -1m 1m 1m
let out_current = i(vholdp) - i(vholdn)
wrdata small.txt out_current

* pair fully steered either way
dc vdiff -1 1 2
let out_current = i(vholdp) - i(vholdn)
wrdata steered.txt out_current
.endc
.end
