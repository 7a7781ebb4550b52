Jasra bias start-up from a supply ramp

.param vcm=0.75 vcmi=0.95 ramp=1u
.csparam ramp_end={ramp}

* SUPPLY RAMP AND REFERENCES
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vvcm vcm 0 {vcm}
vvcmi vcmi 0 {vcmi}

* PHASES, 10 MHZ, 1 NS NON-OVERLAP, FOLLOWING THE SUPPLY
* Bias currents are judged as means over each clock period, since switch charge on vbcm gives edge spikes.
vphase1 unit1 0 pulse(0 1 0.5n 0.2n 0.2n 48.6n 100n)
vphase2 unit2 0 pulse(0 1 50.5n 0.2n 0.2n 48.6n 100n)
bp1 p1s 0 v = v(vdd) * v(unit1)
bp1b p1bs 0 v = v(vdd) * (1 - v(unit1))
bp2 p2s 0 v = v(vdd) * v(unit2)
bp2b p2bs 0 v = v(vdd) * (1 - v(unit2))
rp1 p1s p1 50
rp1b p1bs p1b 50
rp2 p2s p2 50
rp2b p2bs p2b 50

* DEVICE UNDER TEST
xbias vdd 0 vbn vbp vcn vcp vbcm bias
xota vdd 0 inp inn outp outn cmc vbn vbp vcn vcp ota
xcmfb vdd 0 outp outn vcm vbcm cmc p1 p1b p2 p2b cmfb

* INPUTS AT VCMI, LOAD AT CAP HIGH
rsourcep vcmi inp 500
rsourcen vcmi inn 500
cloadp outp 0 2.2p
cloadn outn 0 2.2p

* CMFB CAPS AT THEIR SETTLED CHARGE
.ic v(outp)=0.75 v(outn)=0.75 v(cmc)=0.70

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

save v(outp) v(outn) v(unit2)
+ @m.xbias.xm3.msky130_fd_pr__nfet_01v8[id] @m.xbias.xm9.msky130_fd_pr__nfet_01v8[id]
+ @m.xbias.xm10.msky130_fd_pr__nfet_01v8[id] @m.xbias.xm13.msky130_fd_pr__nfet_01v8[id]
+ @m.xbias.xm16.msky130_fd_pr__nfet_01v8[id] @m.xbias.xm21.msky130_fd_pr__nfet_01v8[id]
+ @m.xota.xm3.msky130_fd_pr__nfet_01v8[id] @m.xota.xm4.msky130_fd_pr__pfet_01v8[id]
+ @m.xota.xm10.msky130_fd_pr__nfet_01v8[id]
tran 1n 12u

let core = @m.xbias.xm3.msky130_fd_pr__nfet_01v8[id]
let vbn_branch = @m.xbias.xm9.msky130_fd_pr__nfet_01v8[id]
let vbp_branch = @m.xbias.xm10.msky130_fd_pr__nfet_01v8[id]
let vcp_branch = @m.xbias.xm13.msky130_fd_pr__nfet_01v8[id]
let vcn_branch = @m.xbias.xm16.msky130_fd_pr__nfet_01v8[id]
let vbcm_branch = @m.xbias.xm21.msky130_fd_pr__nfet_01v8[id]
let tail = @m.xota.xm3.msky130_fd_pr__nfet_01v8[id]
let source = @m.xota.xm4.msky130_fd_pr__pfet_01v8[id]
let sink = @m.xota.xm10.msky130_fd_pr__nfet_01v8[id]
let out_cm = (v(outp) + v(outn)) / 2
let phase2 = v(unit2)
echo "ramp_end = $&ramp_end" > ramp.txt
wrdata currents.txt core vbn_branch vbp_branch vcp_branch vcn_branch vbcm_branch tail source sink out_cm phase2
.endc

.end
