Jasra bias start-up from a supply ramp, from empty capacitors

.param vcm=0.75 vcmi=0.95 vref=0.25 ramp=1u
.csparam ramp_end={ramp}

* SUPPLY RAMP AND REFERENCES
* The references follow the supply, so every node and capacitor starts at 0 V with no .ic.
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
bvcm vcm 0 v = {vcm / vdd} * v(vdd)
bvcmi vcmi 0 v = {vcmi / vdd} * v(vdd)
bvrefp vrefp 0 v = {(vcm + vref) / vdd} * v(vdd)
bvrefn vrefn 0 v = {(vcm - vref) / vdd} * v(vdd)

* CLOCK, 10 MHZ, FOLLOWING THE SUPPLY
* Phase 1 is the clock's high half.
vunit unit 0 pulse(1 0 50n 0.2n 0.2n 49.8n 100n)
bclock clocksource 0 v = v(vdd) * v(unit)
rclock clocksource clock 100
xphase vdd 0 clock p1 p1b p1e p1eb p2 p2b p2e p2eb phasegen

* STAGE AT MID-SCALE, D = 0
rsourcep vcm vinp 500
rsourcen vcm vinn 500
xbias vdd 0 vbn vbp vcn vcp vbcm bias
* The OTA is simulated from its extracted netlist, whose devices carry no schematic names, so its current is
* read at its supply pin.
vsenseota vdd otavdd dc 0
xota otavdd 0 xn xp outp outn cmc vbn vbp vcn vcp ota
xcmfb vdd 0 outp outn vcm vbcm cmc p1 p1b p2 p2b cmfb
xmdac vdd 0 vinp vinn vrefp vrefn vcm vcmi xp xn outp outn p1 p1b p1e p1eb p2 p2b
+ 0 vdd 0 vdd p2 p2b mdac

* NEXT-STAGE LOAD
* A second mdac on the swapped phases. In our phase 2 its summing nodes reach vcmi through its own
* top-plate switch. In our phase 1 it amplifies a zero residue, its outputs held at vcm and its summing
* nodes at vcmi by an ideal switch that stands in for its amplifier.
xload vdd 0 outp outn vrefp vrefn vcm vcmi loadxp loadxn loutp loutn p2 p2b p2e p2eb p1 p1b
+ 0 vdd 0 vdd p1 p1b mdac
rloutp vcm loutp 2k
rloutn vcm loutn 2k
sholdp loadxp vcmi p1 0 nextamp
sholdn loadxn vcmi p1 0 nextamp
.model nextamp sw vt=0.8 vh=0.05 ron=10 roff=1e12

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* Bias currents are judged as means over each clock period, since switch charge on vbcm gives edge spikes.
save v(outp) v(outn) v(p2e) v(vdd)
+ @m.xbias.xm3.msky130_fd_pr__nfet_01v8[id] @m.xbias.xm9.msky130_fd_pr__nfet_01v8[id]
+ @m.xbias.xm10.msky130_fd_pr__nfet_01v8[id] @m.xbias.xm13.msky130_fd_pr__nfet_01v8[id]
+ @m.xbias.xm16.msky130_fd_pr__nfet_01v8[id] @m.xbias.xm21.msky130_fd_pr__nfet_01v8[id]
+ i(vsenseota)
tran 1n 8u

let core = @m.xbias.xm3.msky130_fd_pr__nfet_01v8[id]
let vbn_branch = @m.xbias.xm9.msky130_fd_pr__nfet_01v8[id]
let vbp_branch = @m.xbias.xm10.msky130_fd_pr__nfet_01v8[id]
let vcp_branch = @m.xbias.xm13.msky130_fd_pr__nfet_01v8[id]
let vcn_branch = @m.xbias.xm16.msky130_fd_pr__nfet_01v8[id]
let vbcm_branch = @m.xbias.xm21.msky130_fd_pr__nfet_01v8[id]
let ota_supply = i(vsenseota)
let out_cm = (v(outp) + v(outn)) / 2
* The output CM is judged while p2e is high, up to the moment the next stage samples it.
let phase2 = v(p2e) gt (0.5 * v(vdd))
echo "ramp_end = $&ramp_end" > ramp.txt
wrdata currents.txt core vbn_branch vbp_branch vcp_branch vcn_branch vbcm_branch ota_supply out_cm phase2
.endc

.end
