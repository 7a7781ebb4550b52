v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Not connected inside the cell. The ports stay
so the calls keep their order} -100 410 0 0 0.2 0.2 {}
T {Sense cap of about 660 fF near the M12 and M13 gates.
cmc follows half the output CM} -100 -230 0 0 0.2 0.2 {}
T {Sense cap of about 660 fF} -180 175 0 0 0.2 0.2 {}
T {Twice the n width} 200 135 0 0 0.2 0.2 {}
T {Four times the old 2 um switch (60 kOhm at ss, 1.62 V, -40 C).
It clears 0.1 V on cmc within phase 1} 540 140 0 0 0.2 0.2 {}
T {cmc is reset to vbcm in phase 1 with the outputs at vcm.
The sense caps get their whole charge every cycle} 0 260 0 0 0.2 0.2 {}
T {Half-size dummies take back the channel charge
that M1 and M2 leave on cmc as they open} 200 -230 0 0 0.2 0.2 {}
T {Half of M1} 280 -135 0 0 0.2 0.2 {}
T {Half of M2} 580 -135 0 0 0.2 0.2 {}
N -200 300 -140 300 {lab=vcm}
N -200 420 -140 420 {lab=p2}
N -200 460 -140 460 {lab=p2b}
N -200 -160 0 -160 {lab=outp}
N 0 -160 0 -130 {lab=outp}
N -200 160 0 160 {lab=outn}
N 0 130 0 160 {lab=outn}
N 0 -70 0 70 {lab=cmc}
N 0 0 900 0 {lab=cmc}
N 320 0 320 30 {lab=cmc}
N 320 90 320 120 {lab=vbcm}
N 360 60 390 60 {lab=p1b}
N 200 60 320 60 {lab=vdd}
N 580 0 580 30 {lab=cmc}
N 580 90 580 120 {lab=vbcm}
N 510 60 540 60 {lab=p1}
N 580 60 700 60 {lab=vss}
N 320 120 580 120 {lab=vbcm}
N -200 220 420 220 {lab=vbcm}
N 420 120 420 220 {lab=vbcm}
N 260 -50 260 0 {lab=cmc}
N 260 -140 260 -110 {lab=cmc}
N 100 -140 260 -140 {lab=cmc}
N 100 -140 100 0 {lab=cmc}
N 180 -80 220 -80 {lab=p1b}
N 260 -80 380 -80 {lab=vss}
N 680 -50 680 0 {lab=cmc}
N 680 -140 680 -110 {lab=cmc}
N 680 -140 840 -140 {lab=cmc}
N 840 -140 840 0 {lab=cmc}
N 720 -80 760 -80 {lab=p1}
N 560 -80 680 -80 {lab=vdd}
C {iopin.sym} -200 -300 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 -260 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 -160 0 0 {name=p3 lab=outp}
C {ipin.sym} -200 160 0 0 {name=p4 lab=outn}
C {ipin.sym} -200 300 0 0 {name=p5 lab=vcm}
C {ipin.sym} -200 220 0 0 {name=p6 lab=vbcm}
C {opin.sym} 900 0 0 0 {name=p7 lab=cmc}
C {ipin.sym} -200 340 0 0 {name=p8 lab=p1}
C {ipin.sym} -200 380 0 0 {name=p9 lab=p1b}
C {ipin.sym} -200 420 0 0 {name=p10 lab=p2}
C {ipin.sym} -200 460 0 0 {name=p11 lab=p2b}
C {noconn.sym} -140 300 2 0 {name=l1}
C {noconn.sym} -140 420 2 0 {name=l2}
C {noconn.sym} -140 460 2 0 {name=l3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -100 2 0 {name=C1 model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 100 0 0 {name=C2 model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 340 60 0 1 {name=M2 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 390 60 2 0 {name=l4 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 200 60 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 560 60 0 0 {name=M1 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 510 60 0 0 {name=l6 sig_type=std_logic lab=p1}
C {lab_pin.sym} 700 60 2 0 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 -80 0 0 {name=M3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -80 0 0 {name=l8 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 380 -80 2 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -80 0 1 {name=M4 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 -80 2 0 {name=l10 sig_type=std_logic lab=p1}
C {lab_pin.sym} 560 -80 0 0 {name=l11 sig_type=std_logic lab=vdd}
