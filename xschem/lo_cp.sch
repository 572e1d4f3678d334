v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=iref}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=up}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=upb}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=dn}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=dnb}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=out}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=dum}
T {Up source} 0 280 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=Mup_src0 L=1 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 430 0 1 {name=l2 lab=up_s}
C {devices/lab_pin.sym} -20 400 0 0 {name=l3 lab=iref}
C {devices/lab_pin.sym} 20 400 0 1 {name=l4 lab=vdd}
T {40 um2 unit} 60 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 400 0 0 {name=Mup_src1 L=1 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 370 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 180 430 0 1 {name=l6 lab=up_s}
C {devices/lab_pin.sym} 140 400 0 0 {name=l7 lab=iref}
C {devices/lab_pin.sym} 180 400 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 320 400 0 0 {name=Mup_src2 L=1 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 370 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 340 430 0 1 {name=l10 lab=up_s}
C {devices/lab_pin.sym} 300 400 0 0 {name=l11 lab=iref}
C {devices/lab_pin.sym} 340 400 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 480 400 0 0 {name=Mup_src3 L=1 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 370 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 500 430 0 1 {name=l14 lab=up_s}
C {devices/lab_pin.sym} 460 400 0 0 {name=l15 lab=iref}
C {devices/lab_pin.sym} 500 400 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 640 400 0 0 {name=Mup_src4 L=1 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 370 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 660 430 0 1 {name=l18 lab=up_s}
C {devices/lab_pin.sym} 620 400 0 0 {name=l19 lab=iref}
C {devices/lab_pin.sym} 660 400 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=Mup_src5 L=1 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 820 430 0 1 {name=l22 lab=up_s}
C {devices/lab_pin.sym} 780 400 0 0 {name=l23 lab=iref}
C {devices/lab_pin.sym} 820 400 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 960 400 0 0 {name=Mup_src6 L=1 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 370 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 980 430 0 1 {name=l26 lab=up_s}
C {devices/lab_pin.sym} 940 400 0 0 {name=l27 lab=iref}
C {devices/lab_pin.sym} 980 400 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1120 400 0 0 {name=Mup_src7 L=1 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 370 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1140 430 0 1 {name=l30 lab=up_s}
C {devices/lab_pin.sym} 1100 400 0 0 {name=l31 lab=iref}
C {devices/lab_pin.sym} 1140 400 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1280 400 0 0 {name=Mup_src8 L=1 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 370 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1300 430 0 1 {name=l34 lab=up_s}
C {devices/lab_pin.sym} 1260 400 0 0 {name=l35 lab=iref}
C {devices/lab_pin.sym} 1300 400 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1440 400 0 0 {name=Mup_src9 L=1 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 370 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1460 430 0 1 {name=l38 lab=up_s}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l39 lab=iref}
C {devices/lab_pin.sym} 1460 400 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 550 0 0 {name=Mup_cas L=0.5 W=100 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 520 0 1 {name=l41 lab=up_s}
C {devices/lab_pin.sym} 20 580 0 1 {name=l42 lab=up_d}
C {devices/lab_pin.sym} -20 550 0 0 {name=l43 lab=vcp}
C {devices/lab_pin.sym} 20 550 0 1 {name=l44 lab=vdd}
T {50 um2, W/L 20 per 10 uA like its replica} 60 530 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=Mup_out L=0.15 W=32 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=l45 lab=up_d}
C {devices/lab_pin.sym} 20 730 0 1 {name=l46 lab=out}
C {devices/lab_pin.sym} -20 700 0 0 {name=l47 lab=upb}
C {devices/lab_pin.sym} 20 700 0 1 {name=l48 lab=vdd}
T {under 50 mV at 100 uA, ss_hot} 60 680 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 700 0 0 {name=Mup_dum L=0.15 W=32 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 670 0 1 {name=l49 lab=up_d}
C {devices/lab_pin.sym} 420 730 0 1 {name=l50 lab=dum}
C {devices/lab_pin.sym} 380 700 0 0 {name=l51 lab=up}
C {devices/lab_pin.sym} 420 700 0 1 {name=l52 lab=vdd}
T {Down source} 0 880 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=Mdn_out L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l53 lab=out}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l54 lab=dn_d}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l55 lab=dn}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l56 lab=vss}
T {under 50 mV at 100 uA and 0.5 V} 60 980 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=Mdn_dum L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 1 {name=l57 lab=dum}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l58 lab=dn_d}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l59 lab=dnb}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1150 0 0 {name=Mdn_cas L=0.5 W=80 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l61 lab=dn_d}
C {devices/lab_pin.sym} 20 1180 0 1 {name=l62 lab=dn_s}
C {devices/lab_pin.sym} -20 1150 0 0 {name=l63 lab=vcn}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l64 lab=vss}
T {40 um2, W/L 16 per 10 uA like its replica} 60 1130 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=Mdn_src0 L=2 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l65 lab=dn_s}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l67 lab=vbn}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l68 lab=vss}
T {40 um2 unit} 60 1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 1300 0 0 {name=Mdn_src1 L=2 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 1270 0 1 {name=l69 lab=dn_s}
C {devices/lab_pin.sym} 180 1330 0 1 {name=l70 lab=vss}
C {devices/lab_pin.sym} 140 1300 0 0 {name=l71 lab=vbn}
C {devices/lab_pin.sym} 180 1300 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 1300 0 0 {name=Mdn_src2 L=2 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1270 0 1 {name=l73 lab=dn_s}
C {devices/lab_pin.sym} 340 1330 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 300 1300 0 0 {name=l75 lab=vbn}
C {devices/lab_pin.sym} 340 1300 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 1300 0 0 {name=Mdn_src3 L=2 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1270 0 1 {name=l77 lab=dn_s}
C {devices/lab_pin.sym} 500 1330 0 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} 460 1300 0 0 {name=l79 lab=vbn}
C {devices/lab_pin.sym} 500 1300 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 1300 0 0 {name=Mdn_src4 L=2 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1270 0 1 {name=l81 lab=dn_s}
C {devices/lab_pin.sym} 660 1330 0 1 {name=l82 lab=vss}
C {devices/lab_pin.sym} 620 1300 0 0 {name=l83 lab=vbn}
C {devices/lab_pin.sym} 660 1300 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1300 0 0 {name=Mdn_src5 L=2 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1270 0 1 {name=l85 lab=dn_s}
C {devices/lab_pin.sym} 820 1330 0 1 {name=l86 lab=vss}
C {devices/lab_pin.sym} 780 1300 0 0 {name=l87 lab=vbn}
C {devices/lab_pin.sym} 820 1300 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 1300 0 0 {name=Mdn_src6 L=2 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1270 0 1 {name=l89 lab=dn_s}
C {devices/lab_pin.sym} 980 1330 0 1 {name=l90 lab=vss}
C {devices/lab_pin.sym} 940 1300 0 0 {name=l91 lab=vbn}
C {devices/lab_pin.sym} 980 1300 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1300 0 0 {name=Mdn_src7 L=2 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 1270 0 1 {name=l93 lab=dn_s}
C {devices/lab_pin.sym} 1140 1330 0 1 {name=l94 lab=vss}
C {devices/lab_pin.sym} 1100 1300 0 0 {name=l95 lab=vbn}
C {devices/lab_pin.sym} 1140 1300 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1300 0 0 {name=Mdn_src8 L=2 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1270 0 1 {name=l97 lab=dn_s}
C {devices/lab_pin.sym} 1300 1330 0 1 {name=l98 lab=vss}
C {devices/lab_pin.sym} 1260 1300 0 0 {name=l99 lab=vbn}
C {devices/lab_pin.sym} 1300 1300 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1300 0 0 {name=Mdn_src9 L=2 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1270 0 1 {name=l101 lab=dn_s}
C {devices/lab_pin.sym} 1460 1330 0 1 {name=l102 lab=vss}
C {devices/lab_pin.sym} 1420 1300 0 0 {name=l103 lab=vbn}
C {devices/lab_pin.sym} 1460 1300 0 1 {name=l104 lab=vss}
T {Replicas and cascode bias} 2000 280 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=Mr1_src L=1 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 370 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 2020 430 0 1 {name=l106 lab=r1_s}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l107 lab=iref}
C {devices/lab_pin.sym} 2020 400 0 1 {name=l108 lab=vdd}
T {pump unit, takes iref} 2060 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 550 0 0 {name=Mr1_cas L=0.5 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 520 0 1 {name=l109 lab=r1_s}
C {devices/lab_pin.sym} 2020 580 0 1 {name=l110 lab=r1_d}
C {devices/lab_pin.sym} 1980 550 0 0 {name=l111 lab=vcp}
C {devices/lab_pin.sym} 2020 550 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 700 0 0 {name=Mr1_sw L=0.15 W=3.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 670 0 1 {name=l113 lab=r1_d}
C {devices/lab_pin.sym} 2020 730 0 1 {name=l114 lab=iref}
C {devices/lab_pin.sym} 1980 700 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 2020 700 0 1 {name=l116 lab=vdd}
T {one tenth of the up stack} 2060 680 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 250 0 0 {name=Mr2_psrc0 L=1 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 220 0 1 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 2420 280 0 1 {name=l118 lab=r2_p}
C {devices/lab_pin.sym} 2380 250 0 0 {name=l119 lab=iref}
C {devices/lab_pin.sym} 2420 250 0 1 {name=l120 lab=vdd}
T {four units, so this copy matches like the pump} 2460 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2560 250 0 0 {name=Mr2_psrc1 L=1 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 220 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 2580 280 0 1 {name=l122 lab=r2_p}
C {devices/lab_pin.sym} 2540 250 0 0 {name=l123 lab=iref}
C {devices/lab_pin.sym} 2580 250 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2720 250 0 0 {name=Mr2_psrc2 L=1 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2740 220 0 1 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 2740 280 0 1 {name=l126 lab=r2_p}
C {devices/lab_pin.sym} 2700 250 0 0 {name=l127 lab=iref}
C {devices/lab_pin.sym} 2740 250 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2880 250 0 0 {name=Mr2_psrc3 L=1 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2900 220 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 2900 280 0 1 {name=l130 lab=r2_p}
C {devices/lab_pin.sym} 2860 250 0 0 {name=l131 lab=iref}
C {devices/lab_pin.sym} 2900 250 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 550 0 0 {name=Mr2_pcas L=0.5 W=40 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 520 0 1 {name=l133 lab=r2_p}
C {devices/lab_pin.sym} 2420 580 0 1 {name=l134 lab=vbn}
C {devices/lab_pin.sym} 2380 550 0 0 {name=l135 lab=vcp}
C {devices/lab_pin.sym} 2420 550 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 700 0 0 {name=Mr2_sw L=0.15 W=3.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 670 0 1 {name=l137 lab=vbn}
C {devices/lab_pin.sym} 2420 730 0 1 {name=l138 lab=r2_d}
C {devices/lab_pin.sym} 2380 700 0 0 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 2420 700 0 1 {name=l140 lab=vss}
T {four tenths of the down stack} 2460 680 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 850 0 0 {name=Mr2_cas L=0.5 W=32 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 820 0 1 {name=l141 lab=r2_d}
C {devices/lab_pin.sym} 2420 880 0 1 {name=l142 lab=r2_n}
C {devices/lab_pin.sym} 2380 850 0 0 {name=l143 lab=vcn}
C {devices/lab_pin.sym} 2420 850 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1000 0 0 {name=Mr2_src0 L=2 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 970 0 1 {name=l145 lab=r2_n}
C {devices/lab_pin.sym} 2420 1030 0 1 {name=l146 lab=vss}
C {devices/lab_pin.sym} 2380 1000 0 0 {name=l147 lab=vbn}
C {devices/lab_pin.sym} 2420 1000 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2560 1000 0 0 {name=Mr2_src1 L=2 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 970 0 1 {name=l149 lab=r2_n}
C {devices/lab_pin.sym} 2580 1030 0 1 {name=l150 lab=vss}
C {devices/lab_pin.sym} 2540 1000 0 0 {name=l151 lab=vbn}
C {devices/lab_pin.sym} 2580 1000 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2720 1000 0 0 {name=Mr2_src2 L=2 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2740 970 0 1 {name=l153 lab=r2_n}
C {devices/lab_pin.sym} 2740 1030 0 1 {name=l154 lab=vss}
C {devices/lab_pin.sym} 2700 1000 0 0 {name=l155 lab=vbn}
C {devices/lab_pin.sym} 2740 1000 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2880 1000 0 0 {name=Mr2_src3 L=2 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2900 970 0 1 {name=l157 lab=r2_n}
C {devices/lab_pin.sym} 2900 1030 0 1 {name=l158 lab=vss}
C {devices/lab_pin.sym} 2860 1000 0 0 {name=l159 lab=vbn}
C {devices/lab_pin.sym} 2900 1000 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3100 400 0 0 {name=Mgn_src L=1 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 370 0 1 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 3120 430 0 1 {name=l162 lab=vcn}
C {devices/lab_pin.sym} 3080 400 0 0 {name=l163 lab=iref}
C {devices/lab_pin.sym} 3120 400 0 1 {name=l164 lab=vdd}
T {no cascode here, so the bias loop has no zero-current state} 3160 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 700 0 0 {name=Mgn_dio L=0.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 670 0 1 {name=l165 lab=vcn}
C {devices/lab_pin.sym} 3120 730 0 1 {name=l166 lab=gn_x}
C {devices/lab_pin.sym} 3080 700 0 0 {name=l167 lab=vcn}
C {devices/lab_pin.sym} 3120 700 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3100 850 0 0 {name=Mgn_tri L=1 W=1.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 820 0 1 {name=l169 lab=gn_x}
C {devices/lab_pin.sym} 3120 880 0 1 {name=l170 lab=vss}
C {devices/lab_pin.sym} 3080 850 0 0 {name=l171 lab=vcn}
C {devices/lab_pin.sym} 3120 850 0 1 {name=l172 lab=vss}
T {sets the drop under the down cascode} 3160 830 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 400 0 0 {name=Mgp_tri L=1 W=3.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 370 0 1 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 3520 430 0 1 {name=l174 lab=gp_x}
C {devices/lab_pin.sym} 3480 400 0 0 {name=l175 lab=vcp}
C {devices/lab_pin.sym} 3520 400 0 1 {name=l176 lab=vdd}
T {sets the drop over the up cascode} 3560 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 550 0 0 {name=Mgp_dio L=0.5 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 520 0 1 {name=l177 lab=gp_x}
C {devices/lab_pin.sym} 3520 580 0 1 {name=l178 lab=vcp}
C {devices/lab_pin.sym} 3480 550 0 0 {name=l179 lab=vcp}
C {devices/lab_pin.sym} 3520 550 0 1 {name=l180 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3500 700 0 0 {name=Mgp_ndio L=0.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 670 0 1 {name=l181 lab=vcp}
C {devices/lab_pin.sym} 3520 730 0 1 {name=l182 lab=gp_y}
C {devices/lab_pin.sym} 3480 700 0 0 {name=l183 lab=vcn}
C {devices/lab_pin.sym} 3520 700 0 1 {name=l184 lab=vss}
T {copy of the vcn stack} 3560 680 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 850 0 0 {name=Mgp_ntri L=1 W=1.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 820 0 1 {name=l185 lab=gp_y}
C {devices/lab_pin.sym} 3520 880 0 1 {name=l186 lab=vss}
C {devices/lab_pin.sym} 3480 850 0 0 {name=l187 lab=vcn}
C {devices/lab_pin.sym} 3520 850 0 1 {name=l188 lab=vss}
T {Buffer bias} 3900 280 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 400 0 0 {name=Mbp_ref L=0.5 W=10.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 370 0 1 {name=l189 lab=vdd}
C {devices/lab_pin.sym} 3920 430 0 1 {name=l190 lab=bp_s}
C {devices/lab_pin.sym} 3880 400 0 0 {name=l191 lab=vbp_b}
C {devices/lab_pin.sym} 3920 400 0 1 {name=l192 lab=vdd}
T {1/24 of a top source} 3960 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 550 0 0 {name=Mbp_cas L=0.5 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 520 0 1 {name=l193 lab=bp_s}
C {devices/lab_pin.sym} 3920 580 0 1 {name=l194 lab=vbp_b}
C {devices/lab_pin.sym} 3880 550 0 0 {name=l195 lab=vcp}
C {devices/lab_pin.sym} 3920 550 0 1 {name=l196 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3900 700 0 0 {name=Mbp_ncas L=0.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 670 0 1 {name=l197 lab=vbp_b}
C {devices/lab_pin.sym} 3920 730 0 1 {name=l198 lab=bp_n}
C {devices/lab_pin.sym} 3880 700 0 0 {name=l199 lab=vcn}
C {devices/lab_pin.sym} 3920 700 0 1 {name=l200 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3900 850 0 0 {name=Mbp_nsrc L=2 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 820 0 1 {name=l201 lab=bp_n}
C {devices/lab_pin.sym} 3920 880 0 1 {name=l202 lab=vss}
C {devices/lab_pin.sym} 3880 850 0 0 {name=l203 lab=vbn}
C {devices/lab_pin.sym} 3920 850 0 1 {name=l204 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4300 400 0 0 {name=Mbn_psrc L=1 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4320 370 0 1 {name=l205 lab=vdd}
C {devices/lab_pin.sym} 4320 430 0 1 {name=l206 lab=bn_p}
C {devices/lab_pin.sym} 4280 400 0 0 {name=l207 lab=iref}
C {devices/lab_pin.sym} 4320 400 0 1 {name=l208 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4300 550 0 0 {name=Mbn_pcas L=0.5 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4320 520 0 1 {name=l209 lab=bn_p}
C {devices/lab_pin.sym} 4320 580 0 1 {name=l210 lab=vbn_b}
C {devices/lab_pin.sym} 4280 550 0 0 {name=l211 lab=vcp}
C {devices/lab_pin.sym} 4320 550 0 1 {name=l212 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4300 700 0 0 {name=Mbn_ref L=0.5 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4320 670 0 1 {name=l213 lab=vbn_b}
C {devices/lab_pin.sym} 4320 730 0 1 {name=l214 lab=vss}
C {devices/lab_pin.sym} 4280 700 0 0 {name=l215 lab=vbn_b}
C {devices/lab_pin.sym} 4320 700 0 1 {name=l216 lab=vss}
T {1/20 of the native tail} 4360 680 0 0 0.25 0.25 {}
T {Buffer, dum follows out} 0 1580 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1700 0 0 {name=Mtp L=0.5 W=105 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1670 0 1 {name=l217 lab=vdd}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l218 lab=tail_p}
C {devices/lab_pin.sym} -20 1700 0 0 {name=l219 lab=vbp_b}
C {devices/lab_pin.sym} 20 1700 0 1 {name=l220 lab=vdd}
T {100 uA tail} 60 1680 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1850 0 0 {name=Mip_p L=0.5 W=60 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1820 0 1 {name=l221 lab=tail_p}
C {devices/lab_pin.sym} 20 1880 0 1 {name=l222 lab=fb_a}
C {devices/lab_pin.sym} -20 1850 0 0 {name=l223 lab=out}
C {devices/lab_pin.sym} 20 1850 0 1 {name=l224 lab=tail_p}
T {low-Vt pair covers the bottom of the range} 60 1830 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1850 0 0 {name=Mip_m L=0.5 W=60 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1820 0 1 {name=l225 lab=tail_p}
C {devices/lab_pin.sym} 420 1880 0 1 {name=l226 lab=fb_b}
C {devices/lab_pin.sym} 380 1850 0 0 {name=l227 lab=dum}
C {devices/lab_pin.sym} 420 1850 0 1 {name=l228 lab=tail_p}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 2050 0 0 {name=Min_p L=0.6 W=100 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2020 0 1 {name=l229 lab=ft_a}
C {devices/lab_pin.sym} 20 2080 0 1 {name=l230 lab=tail_n}
C {devices/lab_pin.sym} -20 2050 0 0 {name=l231 lab=out}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l232 lab=vss}
T {native pair, wide for weak inversion, reaches 1.1 V at 1.62 V} 60 2030 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 2050 0 0 {name=Min_m L=0.6 W=100 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 420 2020 0 1 {name=l233 lab=ft_b}
C {devices/lab_pin.sym} 420 2080 0 1 {name=l234 lab=tail_n}
C {devices/lab_pin.sym} 380 2050 0 0 {name=l235 lab=dum}
C {devices/lab_pin.sym} 420 2050 0 1 {name=l236 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=Mtn L=0.5 W=100 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l237 lab=tail_n}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l238 lab=vss}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l239 lab=vbn_b}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l240 lab=vss}
T {200 uA tail, covers 1.2 x ICP on its own} 60 2180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1700 0 0 {name=Mtop_a L=0.5 W=252 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1670 0 1 {name=l241 lab=vdd}
C {devices/lab_pin.sym} 1020 1730 0 1 {name=l242 lab=ft_a}
C {devices/lab_pin.sym} 980 1700 0 0 {name=l243 lab=vbp_b}
C {devices/lab_pin.sym} 1020 1700 0 1 {name=l244 lab=vdd}
T {240 uA, above the native tail} 1060 1680 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1700 0 0 {name=Mtop_b L=0.5 W=252 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1670 0 1 {name=l245 lab=vdd}
C {devices/lab_pin.sym} 1420 1730 0 1 {name=l246 lab=ft_b}
C {devices/lab_pin.sym} 1380 1700 0 0 {name=l247 lab=vbp_b}
C {devices/lab_pin.sym} 1420 1700 0 1 {name=l248 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1850 0 0 {name=Mct_a L=0.5 W=140 nf=7 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1820 0 1 {name=l249 lab=ft_a}
C {devices/lab_pin.sym} 1020 1880 0 1 {name=l250 lab=mid_a}
C {devices/lab_pin.sym} 980 1850 0 0 {name=l251 lab=vcp}
C {devices/lab_pin.sym} 1020 1850 0 1 {name=l252 lab=vdd}
T {W/L 20 per 10 uA like the up cascode} 1060 1830 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1850 0 0 {name=Mct_b L=0.5 W=140 nf=7 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1820 0 1 {name=l253 lab=ft_b}
C {devices/lab_pin.sym} 1420 1880 0 1 {name=l254 lab=dum}
C {devices/lab_pin.sym} 1380 1850 0 0 {name=l255 lab=vcp}
C {devices/lab_pin.sym} 1420 1850 0 1 {name=l256 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2000 0 0 {name=Mcb_a L=0.5 W=112 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1970 0 1 {name=l257 lab=mid_a}
C {devices/lab_pin.sym} 1020 2030 0 1 {name=l258 lab=fb_a}
C {devices/lab_pin.sym} 980 2000 0 0 {name=l259 lab=vcn}
C {devices/lab_pin.sym} 1020 2000 0 1 {name=l260 lab=vss}
T {W/L 16 per 10 uA like the down cascode} 1060 1980 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2000 0 0 {name=Mcb_b L=0.5 W=112 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1970 0 1 {name=l261 lab=dum}
C {devices/lab_pin.sym} 1420 2030 0 1 {name=l262 lab=fb_b}
C {devices/lab_pin.sym} 1380 2000 0 0 {name=l263 lab=vcn}
C {devices/lab_pin.sym} 1420 2000 0 1 {name=l264 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2150 0 0 {name=Mbot_a L=0.5 W=100 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2120 0 1 {name=l265 lab=fb_a}
C {devices/lab_pin.sym} 1020 2180 0 1 {name=l266 lab=vss}
C {devices/lab_pin.sym} 980 2150 0 0 {name=l267 lab=mid_a}
C {devices/lab_pin.sym} 1020 2150 0 1 {name=l268 lab=vss}
T {190 uA, vdsat under the vcn drop} 1060 2130 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2150 0 0 {name=Mbot_b L=0.5 W=100 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 2120 0 1 {name=l269 lab=fb_b}
C {devices/lab_pin.sym} 1420 2180 0 1 {name=l270 lab=vss}
C {devices/lab_pin.sym} 1380 2150 0 0 {name=l271 lab=mid_a}
C {devices/lab_pin.sym} 1420 2150 0 1 {name=l272 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 2000 0 0 {name=Cc0 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1970 0 1 {name=l273 lab=dum}
C {devices/lab_pin.sym} 1800 2030 0 1 {name=l274 lab=vss}
T {eight units, about 10 pF, set the dominant pole on dum and hold it through switching} 1840 1980 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 2000 0 0 {name=Cc1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1960 1970 0 1 {name=l275 lab=dum}
C {devices/lab_pin.sym} 1960 2030 0 1 {name=l276 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 2000 0 0 {name=Cc2 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1970 0 1 {name=l277 lab=dum}
C {devices/lab_pin.sym} 2120 2030 0 1 {name=l278 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 2000 0 0 {name=Cc3 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2280 1970 0 1 {name=l279 lab=dum}
C {devices/lab_pin.sym} 2280 2030 0 1 {name=l280 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 2000 0 0 {name=Cc4 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2440 1970 0 1 {name=l281 lab=dum}
C {devices/lab_pin.sym} 2440 2030 0 1 {name=l282 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 2000 0 0 {name=Cc5 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 1970 0 1 {name=l283 lab=dum}
C {devices/lab_pin.sym} 2600 2030 0 1 {name=l284 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 2000 0 0 {name=Cc6 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2760 1970 0 1 {name=l285 lab=dum}
C {devices/lab_pin.sym} 2760 2030 0 1 {name=l286 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2920 2000 0 0 {name=Cc7 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2920 1970 0 1 {name=l287 lab=dum}
C {devices/lab_pin.sym} 2920 2030 0 1 {name=l288 lab=vss}
