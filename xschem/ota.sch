v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {540 uA source. L 2 um and 2 ID/gm of 0.22 V at ss_hot_rlow
are chosen for output resistance} -1110 -470 0 0 0.2 0.2 {}
T {Matched to M4} 820 -445 0 0 0.2 0.2 {}
T {Cascode at 2 ID/gm of 0.20 V at ss_hot_rlow. The body is tied
to the source to keep vcp above vss at ss_cold} -1110 -310 0 0 0.2 0.2 {}
T {Matched to M6} 820 -285 0 0 0.2 0.2 {}
T {Input pair of 20 fingers. A wider gate
adds to Cp and raises the gain error
at ss_hot_rlow} -520 -150 0 0 0.2 0.2 {}
T {Matched to M1} 300 -150 0 0 0.2 0.2 {}
T {520 uA tail with L 2 um and 2 ID/gm of 0.15 V
at ss_hot_rlow. It stays saturated under the pair,
and the vbcm replica copies it exactly} -110 180 0 0 0.2 0.2 {}
T {Cascode with L 2 um and 2 ID/gm of 0.16 V at ss_hot_rlow.
The outputs can then reach 0.5 V} -1110 -110 0 0 0.2 0.2 {}
T {Matched to M8} 820 -85 0 0 0.2 0.2 {}
T {Fixed sink that copies the tail's current density
and finger width} -1110 30 0 0 0.2 0.2 {}
T {Matched to M10} 820 55 0 0 0.2 0.2 {}
T {CMFB sink for the rest of the branch.
Its 2 um fingers keep the gate
near the sense caps} -560 180 0 0 0.2 0.2 {}
T {Matched to M12} 330 180 0 0 0.2 0.2 {}
N -1150 -500 680 -500 {lab=vdd}
N -1150 160 680 160 {lab=vss}
N -1150 -420 -720 -420 {lab=vbp}
N -680 -500 -680 -450 {lab=vdd}
N -680 -420 -560 -420 {lab=vdd}
N -560 -500 -560 -420 {lab=vdd}
N 720 -420 760 -420 {lab=vbp}
N 680 -500 680 -450 {lab=vdd}
N 560 -420 680 -420 {lab=vdd}
N 560 -500 560 -420 {lab=vdd}
N -680 -390 -680 -290 {lab=fp}
N -680 -340 -230 -340 {lab=fp}
N -230 -340 -230 -90 {lab=fp}
N 680 -390 680 -290 {lab=fn}
N 230 -340 680 -340 {lab=fn}
N 230 -340 230 -90 {lab=fn}
N -1150 -260 -720 -260 {lab=vcp}
N -680 -260 -560 -260 {lab=fp}
N -560 -340 -560 -260 {lab=fp}
N 720 -260 760 -260 {lab=vcp}
N 560 -260 680 -260 {lab=fn}
N 560 -340 560 -260 {lab=fn}
N -680 -230 -680 -90 {lab=outn}
N -900 -160 -680 -160 {lab=outn}
N 680 -230 680 -90 {lab=outp}
N 680 -160 900 -160 {lab=outp}
N -340 -60 -270 -60 {lab=inp}
N -230 -60 -110 -60 {lab=vss}
N 270 -60 340 -60 {lab=inn}
N 110 -60 230 -60 {lab=vss}
N -230 -30 -230 0 {lab=tail}
N -230 0 230 0 {lab=tail}
N 230 -30 230 0 {lab=tail}
N 0 0 0 50 {lab=tail}
N -80 80 -40 80 {lab=vbn}
N 0 110 0 160 {lab=vss}
N 0 80 120 80 {lab=vss}
N 120 80 120 160 {lab=vss}
N -1150 -60 -720 -60 {lab=vcn}
N -680 -60 -560 -60 {lab=vss}
N 720 -60 760 -60 {lab=vcn}
N 560 -60 680 -60 {lab=vss}
N -680 -30 -680 50 {lab=sn}
N -680 20 -380 20 {lab=sn}
N -380 20 -380 50 {lab=sn}
N 680 -30 680 50 {lab=sp}
N 380 20 680 20 {lab=sp}
N 380 20 380 50 {lab=sp}
N -1150 80 -720 80 {lab=vbn}
N -680 110 -680 160 {lab=vss}
N -680 80 -560 80 {lab=vss}
N -560 80 -560 160 {lab=vss}
N 720 80 760 80 {lab=vbn}
N 680 110 680 160 {lab=vss}
N 560 80 680 80 {lab=vss}
N 560 80 560 160 {lab=vss}
N -480 80 -420 80 {lab=cmc}
N -380 110 -380 160 {lab=vss}
N -380 80 -260 80 {lab=vss}
N -260 80 -260 160 {lab=vss}
N 420 80 460 80 {lab=cmc}
N 380 110 380 160 {lab=vss}
N 260 80 380 80 {lab=vss}
N 260 80 260 160 {lab=vss}
C {iopin.sym} -1150 -500 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1150 160 0 1 {name=p2 lab=vss}
C {ipin.sym} -340 -60 0 0 {name=p3 lab=inp}
C {ipin.sym} 340 -60 0 1 {name=p4 lab=inn}
C {opin.sym} 900 -160 0 0 {name=p5 lab=outp}
C {opin.sym} -900 -160 0 1 {name=p6 lab=outn}
C {ipin.sym} -480 80 0 0 {name=p7 lab=cmc}
C {ipin.sym} -1150 80 0 0 {name=p8 lab=vbn}
C {ipin.sym} -1150 -420 0 0 {name=p9 lab=vbp}
C {ipin.sym} -1150 -60 0 0 {name=p10 lab=vcn}
C {ipin.sym} -1150 -260 0 0 {name=p11 lab=vcp}
C {sky130_fd_pr/pfet_01v8.sym} -700 -420 0 0 {name=M4 L=2 W=1920 nf=240 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 -420 0 1 {name=M5 L=2 W=1920 nf=240 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 -420 2 0 {name=l1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -230 -340 0 0 {name=l2 sig_type=std_logic lab=fp}
C {lab_pin.sym} 230 -340 2 0 {name=l3 sig_type=std_logic lab=fn}
C {sky130_fd_pr/pfet_01v8.sym} -700 -260 0 0 {name=M6 L=1 W=712 nf=89 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 -260 0 1 {name=M7 L=1 W=712 nf=89 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 -260 2 0 {name=l4 sig_type=std_logic lab=vcp}
C {sky130_fd_pr/nfet_01v8.sym} -250 -60 0 0 {name=M1 L=0.5 W=140 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -110 -60 2 0 {name=l5 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 250 -60 0 1 {name=M2 L=0.5 W=140 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 110 -60 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 0 0 0 {name=l7 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} -20 80 0 0 {name=M3 L=2 W=1152 nf=144 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 80 0 0 {name=l8 sig_type=std_logic lab=vbn}
C {sky130_fd_pr/nfet_01v8.sym} -700 -60 0 0 {name=M8 L=2 W=536 nf=67 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -560 -60 2 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 -60 0 1 {name=M9 L=2 W=536 nf=67 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 -60 2 0 {name=l10 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 560 -60 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 20 0 0 {name=l12 sig_type=std_logic lab=sn}
C {lab_pin.sym} 380 20 2 0 {name=l13 sig_type=std_logic lab=sp}
C {sky130_fd_pr/nfet_01v8.sym} -700 80 0 0 {name=M10 L=2 W=384 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 80 0 1 {name=M11 L=2 W=384 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 80 2 0 {name=l14 sig_type=std_logic lab=vbn}
C {sky130_fd_pr/nfet_01v8.sym} -400 80 0 0 {name=M12 L=1 W=96 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 80 0 1 {name=M13 L=1 W=96 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 80 2 0 {name=l15 sig_type=std_logic lab=cmc}
