Jasra OTA open-loop gain, chord gain and output common mode

.param vcm=0.75 vcmi=0.95

* SUPPLY AND REFERENCES
vsupply vdd 0 {vdd}
vvcm vcm 0 {vcm}
vvcmi vcmi 0 {vcmi}

* AMPLIFY PHASE HELD STATIC
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0

* DEVICE UNDER TEST
xbias vdd 0 vbn vbp vcn vcp vbcm bias
xota vdd 0 inp inn outp outn cmc vbn vbp vcn vcp ota
xcmfb vdd 0 outp outn vcm vbcm cmc p1 p1b p2 p2b cmfb

* DIFFERENTIAL DRIVE, 500 OHM PER LEG
vdiff vd 0 dc 0 ac 1
edrivep sp vcmi vd 0 0.5
edriven sn vcmi vd 0 -0.5
rsourcep sp inp 500
rsourcen sn inn 500

* LOAD, CL EFFECTIVE AT CAP HIGH
cloadp outp 0 2.2p
cloadn outn 0 2.2p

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

op
let out_cm = (v(outp) + v(outn)) / 2
let bias_vbcm = v(vbcm)
let cmc_op = v(cmc)
wrdata op.txt out_cm bias_vbcm cmc_op

ac dec 40 1 1g
let gain_re = real(v(outp) - v(outn))
let gain_im = imag(v(outp) - v(outn))
wrdata ac.txt gain_re gain_im

dc vdiff -4m 4m 4u
let out_diff = v(outp) - v(outn)
let out_cm_dc = (v(outp) + v(outn)) / 2
wrdata dc.txt out_diff out_cm_dc
.endc

.end
