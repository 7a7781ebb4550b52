v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Charged to vdd while the switch is open.
In the on phase its bottom follows the input
and its top drives the gate. About 165 fF,
roughly six times the gate load, so the gate
rides 0.8 vdd above in} 140 -165 0 0 0.2 0.2 {}
T {Recharges the capacitor from vdd
while the gate is low} 140 -345 0 0 0.2 0.2 {}
T {Pulls the bottom plate down ahead
of the gate as the switch opens} 140 180 0 0 0.2 0.2 {}
T {Cascode that keeps
the discharge device
under vdd} -200 45 0 0 0.2 0.2 {}
T {Holds MG on once
the gate is up} -660 90 0 0 0.2 0.2 {}
T {Puts the input on the bottom plate} 380 60 0 0 0.2 0.2 {}
T {Weak. Lifts the bottom plate toward
the input while MI waits for the gate,
to avoid a dip below vss} 620 90 0 0 0.2 0.2 {}
T {Sampling switch of 8 um. Its Ron against the
next stage's caps also filters the amplifier's noise} 760 -210 0 0 0.2 0.2 {}
N -1200 -400 0 -400 {lab=vdd}
N -1200 400 120 400 {lab=vss}
N 0 -250 0 -130 {lab=boost}
N -300 -180 0 -180 {lab=boost}
N 0 -180 120 -180 {lab=boost}
N 0 -70 0 120 {lab=base}
N 0 40 680 40 {lab=base}
N 0 -400 0 -310 {lab=vdd}
N -80 -280 -40 -280 {lab=gate}
N 0 -280 120 -280 {lab=boost}
N 120 -280 120 -180 {lab=boost}
N -80 150 -40 150 {lab=ckb}
N 0 180 0 400 {lab=vss}
N 0 150 120 150 {lab=vss}
N 120 150 120 400 {lab=vss}
N -300 -150 -180 -150 {lab=boost}
N -180 -180 -180 -150 {lab=boost}
N -300 -120 -300 -30 {lab=gate}
N -380 0 -340 0 {lab=vdd}
N -300 0 -180 0 {lab=vss}
N -300 30 -300 120 {lab=middle}
N -1200 250 -400 250 {lab=ckb}
N -400 150 -400 250 {lab=ckb}
N -400 150 -340 150 {lab=ckb}
N -300 180 -300 400 {lab=vss}
N -300 150 -180 150 {lab=vss}
N -180 150 -180 400 {lab=vss}
N -980 -400 -980 -230 {lab=vdd}
N -980 -200 -860 -200 {lab=vdd}
N -860 -400 -860 -200 {lab=vdd}
N -980 0 -860 0 {lab=vss}
N -1200 -100 -1060 -100 {lab=ck}
N -1060 -200 -1060 0 {lab=ck}
N -1060 -200 -1020 -200 {lab=ck}
N -1060 0 -1020 0 {lab=ck}
N -980 -170 -980 -30 {lab=drive}
N -980 -150 -340 -150 {lab=drive}
N -980 30 -980 60 {lab=base}
N -980 60 -640 60 {lab=base}
N -640 -150 -640 -30 {lab=drive}
N -640 30 -640 60 {lab=base}
N -720 0 -680 0 {lab=gate}
N -640 0 -520 0 {lab=vss}
N 400 -250 400 -60 {lab=in}
N 400 0 400 40 {lab=base}
N 320 -30 360 -30 {lab=gate}
N 400 -30 680 -30 {lab=vss}
N 680 -250 680 -60 {lab=in}
N 680 0 680 40 {lab=base}
N 720 -30 760 -30 {lab=ck}
N 300 -250 900 -250 {lab=in}
N 900 -270 900 -250 {lab=in}
N 900 -360 900 -330 {lab=out}
N 900 -360 1100 -360 {lab=out}
N 820 -300 860 -300 {lab=gate}
N 900 -300 1020 -300 {lab=vss}
C {iopin.sym} -1200 -400 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1200 400 0 1 {name=p2 lab=vss}
C {iopin.sym} 300 -250 0 1 {name=p3 lab=in}
C {iopin.sym} 1100 -360 0 0 {name=p4 lab=out}
C {ipin.sym} -1200 -100 0 0 {name=p5 lab=ck}
C {ipin.sym} -1200 250 0 0 {name=p6 lab=ckb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -100 0 0 {name=CB model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {lab_pin.sym} -60 -180 0 0 {name=l1 sig_type=std_logic lab=boost}
C {lab_pin.sym} 200 40 2 0 {name=l2 sig_type=std_logic lab=base}
C {sky130_fd_pr/pfet_01v8.sym} -20 -280 0 0 {name=MC L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -280 0 0 {name=l3 sig_type=std_logic lab=gate}
C {sky130_fd_pr/nfet_01v8.sym} -20 150 0 0 {name=MB L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 150 0 0 {name=l4 sig_type=std_logic lab=ckb}
C {sky130_fd_pr/pfet_01v8.sym} -320 -150 0 0 {name=MG L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -300 -75 2 0 {name=l5 sig_type=std_logic lab=gate}
C {sky130_fd_pr/nfet_01v8.sym} -320 0 0 0 {name=MX L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 0 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 0 2 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -300 75 2 0 {name=l8 sig_type=std_logic lab=middle}
C {sky130_fd_pr/nfet_01v8.sym} -320 150 0 0 {name=MD L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -200 0 0 {name=MH L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1000 0 0 0 {name=ML L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -860 0 2 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} -340 -150 0 0 {name=l10 sig_type=std_logic lab=drive}
C {lab_pin.sym} -640 60 2 0 {name=l11 sig_type=std_logic lab=base}
C {sky130_fd_pr/nfet_01v8.sym} -660 0 0 0 {name=MK L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -720 0 0 0 {name=l12 sig_type=std_logic lab=gate}
C {lab_pin.sym} -520 0 2 0 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 380 -30 0 0 {name=MI L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l14 sig_type=std_logic lab=gate}
C {lab_pin.sym} 540 -30 2 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 -30 0 1 {name=MJ L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 -30 2 0 {name=l16 sig_type=std_logic lab=ck}
C {sky130_fd_pr/nfet_01v8.sym} 880 -300 0 0 {name=MS L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -300 0 0 {name=l17 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1020 -300 2 0 {name=l18 sig_type=std_logic lab=vss}
