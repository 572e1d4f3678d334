v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 80 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=vctrl}
C {devices/iopin.sym} -400 160 0 0 {name=p4 lab=ifloor}
C {devices/opin.sym} -400 200 0 0 {name=p5 lab=ph0p}
C {devices/opin.sym} -400 240 0 0 {name=p6 lab=ph0n}
C {devices/opin.sym} -400 280 0 0 {name=p7 lab=ph1p}
C {devices/opin.sym} -400 320 0 0 {name=p8 lab=ph1n}
C {devices/opin.sym} -400 360 0 0 {name=p9 lab=ph2p}
C {devices/opin.sym} -400 400 0 0 {name=p10 lab=ph2n}
C {devices/opin.sym} -400 440 0 0 {name=p11 lab=ph3p}
C {devices/opin.sym} -400 480 0 0 {name=p12 lab=ph3n}
T {Stage current} -40 -140 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=Mfloor_ref L=1 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=ifloor}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=ifloor}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {LVT keeps ifloor above 0.8 V for the lo_bias sink} -40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 160 0 0 {name=Mfloor L=1 W=5.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 20 190 0 1 {name=l6 lab=nbias}
C {devices/lab_pin.sym} -20 160 0 0 {name=l7 lab=ifloor}
C {devices/lab_pin.sym} 20 160 0 1 {name=l8 lab=vdd}
T {floor, 11 uA} -40 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 320 0 0 {name=Mceiling L=1 W=55 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 20 350 0 1 {name=l10 lab=ceiling}
C {devices/lab_pin.sym} -20 320 0 0 {name=l11 lab=ifloor}
C {devices/lab_pin.sym} 20 320 0 1 {name=l12 lab=vdd}
T {ceiling, 110 uA shared by the V-to-I mirror} -40 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 480 0 0 {name=Mvi_ref L=0.5 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l13 lab=ceiling}
C {devices/lab_pin.sym} 20 510 0 1 {name=l14 lab=vi_gate}
C {devices/lab_pin.sym} -20 480 0 0 {name=l15 lab=vi_gate}
C {devices/lab_pin.sym} 20 480 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 640 0 0 {name=Mvi_out L=0.5 W=32 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 1 {name=l17 lab=ceiling}
C {devices/lab_pin.sym} 20 670 0 1 {name=l18 lab=nbias}
C {devices/lab_pin.sym} -20 640 0 0 {name=l19 lab=vi_gate}
C {devices/lab_pin.sym} 20 640 0 1 {name=l20 lab=vdd}
T {3.2x into nbias} -40 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=Mvi L=1 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l21 lab=vi_gate}
C {devices/lab_pin.sym} 20 830 0 1 {name=l22 lab=vi_source}
C {devices/lab_pin.sym} -20 800 0 0 {name=l23 lab=vctrl}
C {devices/lab_pin.sym} 20 800 0 1 {name=l24 lab=vss}
T {regular Vt sets the turn-on point} -40 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 960 0 0 {name=Rdegen W=1.41 L=49 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 930 0 1 {name=l25 lab=vi_source}
C {devices/lab_pin.sym} 0 990 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} -20 960 0 0 {name=l27 lab=vss}
T {11 kOhm sets Kvco} -40 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1120 0 0 {name=Mnbias L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l28 lab=nbias}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l30 lab=nbias}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l31 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1280 0 0 {name=Mpmirror L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l32 lab=pbias}
C {devices/lab_pin.sym} 20 1310 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l34 lab=nbias}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l35 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1440 0 0 {name=Mpbias L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l37 lab=pbias}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l38 lab=pbias}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l39 lab=vdd}
T {Stage 0 from ph3n/ph3p, crossed} 340 -140 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 0 0 0 {name=Mtop0 L=1 W=64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 400 30 0 1 {name=l41 lab=top0}
C {devices/lab_pin.sym} 360 0 0 0 {name=l42 lab=pbias}
C {devices/lab_pin.sym} 400 0 0 1 {name=l43 lab=vdd}
T {8x pbias, 64 um2 for I/Q matching} 340 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 160 0 0 {name=Mup0n L=0.35 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 400 130 0 1 {name=l44 lab=top0}
C {devices/lab_pin.sym} 400 190 0 1 {name=l45 lab=ph0n}
C {devices/lab_pin.sym} 360 160 0 0 {name=l46 lab=ph3n}
C {devices/lab_pin.sym} 400 160 0 1 {name=l47 lab=vdd}
T {weak: loses to the keeper NMOS, so no high/high latch} 340 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 320 0 0 {name=Mdown0n L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 400 290 0 1 {name=l48 lab=ph0n}
C {devices/lab_pin.sym} 400 350 0 1 {name=l49 lab=bottom0}
C {devices/lab_pin.sym} 360 320 0 0 {name=l50 lab=ph3n}
C {devices/lab_pin.sym} 400 320 0 1 {name=l51 lab=vss}
T {beats the keeper PMOS} 340 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 480 0 0 {name=Mkeep_up0n L=0.35 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 400 450 0 1 {name=l52 lab=top0}
C {devices/lab_pin.sym} 400 510 0 1 {name=l53 lab=ph0n}
C {devices/lab_pin.sym} 360 480 0 0 {name=l54 lab=ph0p}
C {devices/lab_pin.sym} 400 480 0 1 {name=l55 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 640 0 0 {name=Mkeep_down0n L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 400 610 0 1 {name=l56 lab=ph0n}
C {devices/lab_pin.sym} 400 670 0 1 {name=l57 lab=bottom0}
C {devices/lab_pin.sym} 360 640 0 0 {name=l58 lab=ph0p}
C {devices/lab_pin.sym} 400 640 0 1 {name=l59 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 800 0 0 {name=Mup0p L=0.35 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 400 770 0 1 {name=l60 lab=top0}
C {devices/lab_pin.sym} 400 830 0 1 {name=l61 lab=ph0p}
C {devices/lab_pin.sym} 360 800 0 0 {name=l62 lab=ph3p}
C {devices/lab_pin.sym} 400 800 0 1 {name=l63 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 960 0 0 {name=Mdown0p L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 400 930 0 1 {name=l64 lab=ph0p}
C {devices/lab_pin.sym} 400 990 0 1 {name=l65 lab=bottom0}
C {devices/lab_pin.sym} 360 960 0 0 {name=l66 lab=ph3p}
C {devices/lab_pin.sym} 400 960 0 1 {name=l67 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 1120 0 0 {name=Mkeep_up0p L=0.35 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 400 1090 0 1 {name=l68 lab=top0}
C {devices/lab_pin.sym} 400 1150 0 1 {name=l69 lab=ph0p}
C {devices/lab_pin.sym} 360 1120 0 0 {name=l70 lab=ph0n}
C {devices/lab_pin.sym} 400 1120 0 1 {name=l71 lab=vdd}
T {keeper, makes the rising edge} 340 1165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 1280 0 0 {name=Mkeep_down0p L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 400 1250 0 1 {name=l72 lab=ph0p}
C {devices/lab_pin.sym} 400 1310 0 1 {name=l73 lab=bottom0}
C {devices/lab_pin.sym} 360 1280 0 0 {name=l74 lab=ph0n}
C {devices/lab_pin.sym} 400 1280 0 1 {name=l75 lab=vss}
T {keeper, 7x the main PMOS} 340 1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 1440 0 0 {name=Mbottom0 L=1 W=32 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 1410 0 1 {name=l76 lab=bottom0}
C {devices/lab_pin.sym} 400 1470 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 360 1440 0 0 {name=l78 lab=nbias}
C {devices/lab_pin.sym} 400 1440 0 1 {name=l79 lab=vss}
T {8x nbias, 32 um2} 340 1485 0 0 0.2 0.2 {}
C {devices/capa.sym} 380 1600 0 0 {name=Cw_ph0p value=2e-15 m=1}
C {devices/lab_pin.sym} 380 1570 0 1 {name=l80 lab=ph0p}
C {devices/lab_pin.sym} 380 1630 0 1 {name=l81 lab=vss}
T {wire load} 340 1645 0 0 0.2 0.2 {}
C {devices/capa.sym} 380 1760 0 0 {name=Cw_ph0n value=2e-15 m=1}
C {devices/lab_pin.sym} 380 1730 0 1 {name=l82 lab=ph0n}
C {devices/lab_pin.sym} 380 1790 0 1 {name=l83 lab=vss}
T {wire load} 340 1805 0 0 0.2 0.2 {}
T {Stage 1 from ph0p/ph0n} 720 -140 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 0 0 0 {name=Mtop1 L=1 W=64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 -30 0 1 {name=l84 lab=vdd}
C {devices/lab_pin.sym} 780 30 0 1 {name=l85 lab=top1}
C {devices/lab_pin.sym} 740 0 0 0 {name=l86 lab=pbias}
C {devices/lab_pin.sym} 780 0 0 1 {name=l87 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 160 0 0 {name=Mup1n L=0.35 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 130 0 1 {name=l88 lab=top1}
C {devices/lab_pin.sym} 780 190 0 1 {name=l89 lab=ph1n}
C {devices/lab_pin.sym} 740 160 0 0 {name=l90 lab=ph0p}
C {devices/lab_pin.sym} 780 160 0 1 {name=l91 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 320 0 0 {name=Mdown1n L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 290 0 1 {name=l92 lab=ph1n}
C {devices/lab_pin.sym} 780 350 0 1 {name=l93 lab=bottom1}
C {devices/lab_pin.sym} 740 320 0 0 {name=l94 lab=ph0p}
C {devices/lab_pin.sym} 780 320 0 1 {name=l95 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 480 0 0 {name=Mkeep_up1n L=0.35 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 450 0 1 {name=l96 lab=top1}
C {devices/lab_pin.sym} 780 510 0 1 {name=l97 lab=ph1n}
C {devices/lab_pin.sym} 740 480 0 0 {name=l98 lab=ph1p}
C {devices/lab_pin.sym} 780 480 0 1 {name=l99 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 640 0 0 {name=Mkeep_down1n L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 610 0 1 {name=l100 lab=ph1n}
C {devices/lab_pin.sym} 780 670 0 1 {name=l101 lab=bottom1}
C {devices/lab_pin.sym} 740 640 0 0 {name=l102 lab=ph1p}
C {devices/lab_pin.sym} 780 640 0 1 {name=l103 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 800 0 0 {name=Mup1p L=0.35 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 770 0 1 {name=l104 lab=top1}
C {devices/lab_pin.sym} 780 830 0 1 {name=l105 lab=ph1p}
C {devices/lab_pin.sym} 740 800 0 0 {name=l106 lab=ph0n}
C {devices/lab_pin.sym} 780 800 0 1 {name=l107 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 960 0 0 {name=Mdown1p L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 930 0 1 {name=l108 lab=ph1p}
C {devices/lab_pin.sym} 780 990 0 1 {name=l109 lab=bottom1}
C {devices/lab_pin.sym} 740 960 0 0 {name=l110 lab=ph0n}
C {devices/lab_pin.sym} 780 960 0 1 {name=l111 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 1120 0 0 {name=Mkeep_up1p L=0.35 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 1090 0 1 {name=l112 lab=top1}
C {devices/lab_pin.sym} 780 1150 0 1 {name=l113 lab=ph1p}
C {devices/lab_pin.sym} 740 1120 0 0 {name=l114 lab=ph1n}
C {devices/lab_pin.sym} 780 1120 0 1 {name=l115 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 1280 0 0 {name=Mkeep_down1p L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 1250 0 1 {name=l116 lab=ph1p}
C {devices/lab_pin.sym} 780 1310 0 1 {name=l117 lab=bottom1}
C {devices/lab_pin.sym} 740 1280 0 0 {name=l118 lab=ph1n}
C {devices/lab_pin.sym} 780 1280 0 1 {name=l119 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 760 1440 0 0 {name=Mbottom1 L=1 W=32 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1410 0 1 {name=l120 lab=bottom1}
C {devices/lab_pin.sym} 780 1470 0 1 {name=l121 lab=vss}
C {devices/lab_pin.sym} 740 1440 0 0 {name=l122 lab=nbias}
C {devices/lab_pin.sym} 780 1440 0 1 {name=l123 lab=vss}
C {devices/capa.sym} 760 1600 0 0 {name=Cw_ph1p value=2e-15 m=1}
C {devices/lab_pin.sym} 760 1570 0 1 {name=l124 lab=ph1p}
C {devices/lab_pin.sym} 760 1630 0 1 {name=l125 lab=vss}
T {wire load} 720 1645 0 0 0.2 0.2 {}
C {devices/capa.sym} 760 1760 0 0 {name=Cw_ph1n value=2e-15 m=1}
C {devices/lab_pin.sym} 760 1730 0 1 {name=l126 lab=ph1n}
C {devices/lab_pin.sym} 760 1790 0 1 {name=l127 lab=vss}
T {wire load} 720 1805 0 0 0.2 0.2 {}
T {Stage 2 from ph1p/ph1n} 1100 -140 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 0 0 0 {name=Mtop2 L=1 W=64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 -30 0 1 {name=l128 lab=vdd}
C {devices/lab_pin.sym} 1160 30 0 1 {name=l129 lab=top2}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l130 lab=pbias}
C {devices/lab_pin.sym} 1160 0 0 1 {name=l131 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 160 0 0 {name=Mup2n L=0.35 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 130 0 1 {name=l132 lab=top2}
C {devices/lab_pin.sym} 1160 190 0 1 {name=l133 lab=ph2n}
C {devices/lab_pin.sym} 1120 160 0 0 {name=l134 lab=ph1p}
C {devices/lab_pin.sym} 1160 160 0 1 {name=l135 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 320 0 0 {name=Mdown2n L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 290 0 1 {name=l136 lab=ph2n}
C {devices/lab_pin.sym} 1160 350 0 1 {name=l137 lab=bottom2}
C {devices/lab_pin.sym} 1120 320 0 0 {name=l138 lab=ph1p}
C {devices/lab_pin.sym} 1160 320 0 1 {name=l139 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 480 0 0 {name=Mkeep_up2n L=0.35 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 450 0 1 {name=l140 lab=top2}
C {devices/lab_pin.sym} 1160 510 0 1 {name=l141 lab=ph2n}
C {devices/lab_pin.sym} 1120 480 0 0 {name=l142 lab=ph2p}
C {devices/lab_pin.sym} 1160 480 0 1 {name=l143 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 640 0 0 {name=Mkeep_down2n L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 610 0 1 {name=l144 lab=ph2n}
C {devices/lab_pin.sym} 1160 670 0 1 {name=l145 lab=bottom2}
C {devices/lab_pin.sym} 1120 640 0 0 {name=l146 lab=ph2p}
C {devices/lab_pin.sym} 1160 640 0 1 {name=l147 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 800 0 0 {name=Mup2p L=0.35 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 770 0 1 {name=l148 lab=top2}
C {devices/lab_pin.sym} 1160 830 0 1 {name=l149 lab=ph2p}
C {devices/lab_pin.sym} 1120 800 0 0 {name=l150 lab=ph1n}
C {devices/lab_pin.sym} 1160 800 0 1 {name=l151 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 960 0 0 {name=Mdown2p L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 930 0 1 {name=l152 lab=ph2p}
C {devices/lab_pin.sym} 1160 990 0 1 {name=l153 lab=bottom2}
C {devices/lab_pin.sym} 1120 960 0 0 {name=l154 lab=ph1n}
C {devices/lab_pin.sym} 1160 960 0 1 {name=l155 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 1120 0 0 {name=Mkeep_up2p L=0.35 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 1090 0 1 {name=l156 lab=top2}
C {devices/lab_pin.sym} 1160 1150 0 1 {name=l157 lab=ph2p}
C {devices/lab_pin.sym} 1120 1120 0 0 {name=l158 lab=ph2n}
C {devices/lab_pin.sym} 1160 1120 0 1 {name=l159 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 1280 0 0 {name=Mkeep_down2p L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 1250 0 1 {name=l160 lab=ph2p}
C {devices/lab_pin.sym} 1160 1310 0 1 {name=l161 lab=bottom2}
C {devices/lab_pin.sym} 1120 1280 0 0 {name=l162 lab=ph2n}
C {devices/lab_pin.sym} 1160 1280 0 1 {name=l163 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1440 0 0 {name=Mbottom2 L=1 W=32 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 1410 0 1 {name=l164 lab=bottom2}
C {devices/lab_pin.sym} 1160 1470 0 1 {name=l165 lab=vss}
C {devices/lab_pin.sym} 1120 1440 0 0 {name=l166 lab=nbias}
C {devices/lab_pin.sym} 1160 1440 0 1 {name=l167 lab=vss}
C {devices/capa.sym} 1140 1600 0 0 {name=Cw_ph2p value=2e-15 m=1}
C {devices/lab_pin.sym} 1140 1570 0 1 {name=l168 lab=ph2p}
C {devices/lab_pin.sym} 1140 1630 0 1 {name=l169 lab=vss}
T {wire load} 1100 1645 0 0 0.2 0.2 {}
C {devices/capa.sym} 1140 1760 0 0 {name=Cw_ph2n value=2e-15 m=1}
C {devices/lab_pin.sym} 1140 1730 0 1 {name=l170 lab=ph2n}
C {devices/lab_pin.sym} 1140 1790 0 1 {name=l171 lab=vss}
T {wire load} 1100 1805 0 0 0.2 0.2 {}
T {Stage 3 from ph2p/ph2n} 1480 -140 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1520 0 0 0 {name=Mtop3 L=1 W=64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1540 -30 0 1 {name=l172 lab=vdd}
C {devices/lab_pin.sym} 1540 30 0 1 {name=l173 lab=top3}
C {devices/lab_pin.sym} 1500 0 0 0 {name=l174 lab=pbias}
C {devices/lab_pin.sym} 1540 0 0 1 {name=l175 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1520 160 0 0 {name=Mup3n L=0.35 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1540 130 0 1 {name=l176 lab=top3}
C {devices/lab_pin.sym} 1540 190 0 1 {name=l177 lab=ph3n}
C {devices/lab_pin.sym} 1500 160 0 0 {name=l178 lab=ph2p}
C {devices/lab_pin.sym} 1540 160 0 1 {name=l179 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1520 320 0 0 {name=Mdown3n L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1540 290 0 1 {name=l180 lab=ph3n}
C {devices/lab_pin.sym} 1540 350 0 1 {name=l181 lab=bottom3}
C {devices/lab_pin.sym} 1500 320 0 0 {name=l182 lab=ph2p}
C {devices/lab_pin.sym} 1540 320 0 1 {name=l183 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1520 480 0 0 {name=Mkeep_up3n L=0.35 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1540 450 0 1 {name=l184 lab=top3}
C {devices/lab_pin.sym} 1540 510 0 1 {name=l185 lab=ph3n}
C {devices/lab_pin.sym} 1500 480 0 0 {name=l186 lab=ph3p}
C {devices/lab_pin.sym} 1540 480 0 1 {name=l187 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1520 640 0 0 {name=Mkeep_down3n L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1540 610 0 1 {name=l188 lab=ph3n}
C {devices/lab_pin.sym} 1540 670 0 1 {name=l189 lab=bottom3}
C {devices/lab_pin.sym} 1500 640 0 0 {name=l190 lab=ph3p}
C {devices/lab_pin.sym} 1540 640 0 1 {name=l191 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1520 800 0 0 {name=Mup3p L=0.35 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1540 770 0 1 {name=l192 lab=top3}
C {devices/lab_pin.sym} 1540 830 0 1 {name=l193 lab=ph3p}
C {devices/lab_pin.sym} 1500 800 0 0 {name=l194 lab=ph2n}
C {devices/lab_pin.sym} 1540 800 0 1 {name=l195 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1520 960 0 0 {name=Mdown3p L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1540 930 0 1 {name=l196 lab=ph3p}
C {devices/lab_pin.sym} 1540 990 0 1 {name=l197 lab=bottom3}
C {devices/lab_pin.sym} 1500 960 0 0 {name=l198 lab=ph2n}
C {devices/lab_pin.sym} 1540 960 0 1 {name=l199 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1520 1120 0 0 {name=Mkeep_up3p L=0.35 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1540 1090 0 1 {name=l200 lab=top3}
C {devices/lab_pin.sym} 1540 1150 0 1 {name=l201 lab=ph3p}
C {devices/lab_pin.sym} 1500 1120 0 0 {name=l202 lab=ph3n}
C {devices/lab_pin.sym} 1540 1120 0 1 {name=l203 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1520 1280 0 0 {name=Mkeep_down3p L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1540 1250 0 1 {name=l204 lab=ph3p}
C {devices/lab_pin.sym} 1540 1310 0 1 {name=l205 lab=bottom3}
C {devices/lab_pin.sym} 1500 1280 0 0 {name=l206 lab=ph3n}
C {devices/lab_pin.sym} 1540 1280 0 1 {name=l207 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1520 1440 0 0 {name=Mbottom3 L=1 W=32 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 1410 0 1 {name=l208 lab=bottom3}
C {devices/lab_pin.sym} 1540 1470 0 1 {name=l209 lab=vss}
C {devices/lab_pin.sym} 1500 1440 0 0 {name=l210 lab=nbias}
C {devices/lab_pin.sym} 1540 1440 0 1 {name=l211 lab=vss}
C {devices/capa.sym} 1520 1600 0 0 {name=Cw_ph3p value=2e-15 m=1}
C {devices/lab_pin.sym} 1520 1570 0 1 {name=l212 lab=ph3p}
C {devices/lab_pin.sym} 1520 1630 0 1 {name=l213 lab=vss}
T {wire load} 1480 1645 0 0 0.2 0.2 {}
C {devices/capa.sym} 1520 1760 0 0 {name=Cw_ph3n value=2e-15 m=1}
C {devices/lab_pin.sym} 1520 1730 0 1 {name=l214 lab=ph3n}
C {devices/lab_pin.sym} 1520 1790 0 1 {name=l215 lab=vss}
T {wire load} 1480 1805 0 0 0.2 0.2 {}
