v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=ibias}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=iref_cp}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=ifloor}
T {Self-cascode sinks from ibias} -400 -120 0 0 0.4 0.4 {}
T {Each stack is a long mirror device under a wide cascode, all gates on ibias, so one 10 uA branch biases everything.} -400 -80 0 0 0.25 0.25 {}
T {The bottom device runs near triode and the sink holds 10 uA down to about 0.3 V.} -400 -50 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=Mcas_in L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=ibias}
C {devices/lab_pin.sym} 220 30 0 1 {name=l2 lab=n_in}
C {devices/lab_pin.sym} 180 0 0 0 {name=l3 lab=ibias}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
T {W/L 8 over the mirror device keeps it near triode} 260 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 150 0 0 {name=Mmir_in L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 120 0 1 {name=l5 lab=n_in}
C {devices/lab_pin.sym} 220 180 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 180 150 0 0 {name=l7 lab=ibias}
C {devices/lab_pin.sym} 220 150 0 1 {name=l8 lab=vss}
T {16 um2 for a few percent of current matching} 260 130 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=Mcas_cp L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l9 lab=iref_cp}
C {devices/lab_pin.sym} 720 30 0 1 {name=l10 lab=n_cp}
C {devices/lab_pin.sym} 680 0 0 0 {name=l11 lab=ibias}
C {devices/lab_pin.sym} 720 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 150 0 0 {name=Mmir_cp L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 120 0 1 {name=l13 lab=n_cp}
C {devices/lab_pin.sym} 720 180 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 680 150 0 0 {name=l15 lab=ibias}
C {devices/lab_pin.sym} 720 150 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Mcas_floor L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l17 lab=ifloor}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l18 lab=n_floor}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l19 lab=ibias}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=Mmir_floor L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l21 lab=n_floor}
C {devices/lab_pin.sym} 1220 180 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l23 lab=ibias}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 350 0 0 {name=Cflt model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 320 0 1 {name=l25 lab=ibias}
C {devices/lab_pin.sym} 200 380 0 1 {name=l26 lab=vss}
T {about 1 pF on the gate line against pickup on the ibias pin} 240 330 0 0 0.25 0.25 {}
C {devices/capa.sym} 500 350 0 0 {name=Cw_ibias value=20f m=1}
C {devices/lab_pin.sym} 500 320 0 1 {name=l27 lab=ibias}
C {devices/lab_pin.sym} 500 380 0 1 {name=l28 lab=vss}
T {wire load} 540 330 0 0 0.25 0.25 {}
C {devices/capa.sym} 800 350 0 0 {name=Cw_iref value=20f m=1}
C {devices/lab_pin.sym} 800 320 0 1 {name=l29 lab=iref_cp}
C {devices/lab_pin.sym} 800 380 0 1 {name=l30 lab=vss}
T {wire load} 840 330 0 0 0.25 0.25 {}
C {devices/capa.sym} 1100 350 0 0 {name=Cw_floor value=20f m=1}
C {devices/lab_pin.sym} 1100 320 0 1 {name=l31 lab=ifloor}
C {devices/lab_pin.sym} 1100 380 0 1 {name=l32 lab=vss}
T {wire load} 1140 330 0 0 0.25 0.25 {}
