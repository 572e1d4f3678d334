v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 80 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=ph0p}
C {devices/ipin.sym} -400 160 0 0 {name=p4 lab=ph0n}
C {devices/ipin.sym} -400 200 0 0 {name=p5 lab=ph1p}
C {devices/ipin.sym} -400 240 0 0 {name=p6 lab=ph1n}
C {devices/ipin.sym} -400 280 0 0 {name=p7 lab=ph2p}
C {devices/ipin.sym} -400 320 0 0 {name=p8 lab=ph2n}
C {devices/ipin.sym} -400 360 0 0 {name=p9 lab=ph3p}
C {devices/ipin.sym} -400 400 0 0 {name=p10 lab=ph3n}
C {devices/opin.sym} -400 440 0 0 {name=p11 lab=i_p}
C {devices/opin.sym} -400 480 0 0 {name=p12 lab=i_n}
C {devices/opin.sym} -400 520 0 0 {name=p13 lab=q_p}
C {devices/opin.sym} -400 560 0 0 {name=p14 lab=q_n}
C {devices/opin.sym} -400 600 0 0 {name=p15 lab=clk_div}
T {ph0p to i_n} -40 -140 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mfirst_p0p L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=first0p}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=ph0p}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=Mfirst_n0p L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 1 {name=l5 lab=first0p}
C {devices/lab_pin.sym} 20 190 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 160 0 0 {name=l7 lab=ph0p}
C {devices/lab_pin.sym} 20 160 0 1 {name=l8 lab=vss}
T {same on all eight ring nodes} -40 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=Msecond_p0p L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 20 350 0 1 {name=l10 lab=second0p}
C {devices/lab_pin.sym} -20 320 0 0 {name=l11 lab=first0p}
C {devices/lab_pin.sym} 20 320 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=Msecond_n0p L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l13 lab=second0p}
C {devices/lab_pin.sym} 20 510 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} -20 480 0 0 {name=l15 lab=first0p}
C {devices/lab_pin.sym} 20 480 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=Mout_p0p L=0.15 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 20 670 0 1 {name=l18 lab=i_n}
C {devices/lab_pin.sym} -20 640 0 0 {name=l19 lab=second0p}
C {devices/lab_pin.sym} 20 640 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=Mout_n0p L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l21 lab=i_n}
C {devices/lab_pin.sym} 20 830 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} -20 800 0 0 {name=l23 lab=second0p}
C {devices/lab_pin.sym} 20 800 0 1 {name=l24 lab=vss}
T {drives 100 fF} -40 845 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 960 0 0 {name=Cw_first0p value=1e-15 m=1}
C {devices/lab_pin.sym} 0 930 0 1 {name=l25 lab=first0p}
C {devices/lab_pin.sym} 0 990 0 1 {name=l26 lab=vss}
T {wire load} -40 1005 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1120 0 0 {name=Cw_second0p value=1e-15 m=1}
C {devices/lab_pin.sym} 0 1090 0 1 {name=l27 lab=second0p}
C {devices/lab_pin.sym} 0 1150 0 1 {name=l28 lab=vss}
T {wire load} -40 1165 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1280 0 0 {name=Cw_i_n value=2e-15 m=1}
C {devices/lab_pin.sym} 0 1250 0 1 {name=l29 lab=i_n}
C {devices/lab_pin.sym} 0 1310 0 1 {name=l30 lab=vss}
T {wire load} -40 1325 0 0 0.2 0.2 {}
T {ph0n to i_p} 340 -140 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 380 0 0 0 {name=Mfirst_p0n L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 400 30 0 1 {name=l32 lab=first0n}
C {devices/lab_pin.sym} 360 0 0 0 {name=l33 lab=ph0n}
C {devices/lab_pin.sym} 400 0 0 1 {name=l34 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 380 160 0 0 {name=Mfirst_n0n L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 130 0 1 {name=l35 lab=first0n}
C {devices/lab_pin.sym} 400 190 0 1 {name=l36 lab=vss}
C {devices/lab_pin.sym} 360 160 0 0 {name=l37 lab=ph0n}
C {devices/lab_pin.sym} 400 160 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 380 320 0 0 {name=Msecond_p0n L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 290 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 400 350 0 1 {name=l40 lab=second0n}
C {devices/lab_pin.sym} 360 320 0 0 {name=l41 lab=first0n}
C {devices/lab_pin.sym} 400 320 0 1 {name=l42 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 380 480 0 0 {name=Msecond_n0n L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 450 0 1 {name=l43 lab=second0n}
C {devices/lab_pin.sym} 400 510 0 1 {name=l44 lab=vss}
C {devices/lab_pin.sym} 360 480 0 0 {name=l45 lab=first0n}
C {devices/lab_pin.sym} 400 480 0 1 {name=l46 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 380 640 0 0 {name=Mout_p0n L=0.15 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 610 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 400 670 0 1 {name=l48 lab=i_p}
C {devices/lab_pin.sym} 360 640 0 0 {name=l49 lab=second0n}
C {devices/lab_pin.sym} 400 640 0 1 {name=l50 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 380 800 0 0 {name=Mout_n0n L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 770 0 1 {name=l51 lab=i_p}
C {devices/lab_pin.sym} 400 830 0 1 {name=l52 lab=vss}
C {devices/lab_pin.sym} 360 800 0 0 {name=l53 lab=second0n}
C {devices/lab_pin.sym} 400 800 0 1 {name=l54 lab=vss}
C {devices/capa.sym} 380 960 0 0 {name=Cw_first0n value=1e-15 m=1}
C {devices/lab_pin.sym} 380 930 0 1 {name=l55 lab=first0n}
C {devices/lab_pin.sym} 380 990 0 1 {name=l56 lab=vss}
T {wire load} 340 1005 0 0 0.2 0.2 {}
C {devices/capa.sym} 380 1120 0 0 {name=Cw_second0n value=1e-15 m=1}
C {devices/lab_pin.sym} 380 1090 0 1 {name=l57 lab=second0n}
C {devices/lab_pin.sym} 380 1150 0 1 {name=l58 lab=vss}
T {wire load} 340 1165 0 0 0.2 0.2 {}
C {devices/capa.sym} 380 1280 0 0 {name=Cw_i_p value=2e-15 m=1}
C {devices/lab_pin.sym} 380 1250 0 1 {name=l59 lab=i_p}
C {devices/lab_pin.sym} 380 1310 0 1 {name=l60 lab=vss}
T {wire load} 340 1325 0 0 0.2 0.2 {}
T {ph1p to clk_div} 720 -140 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 0 0 0 {name=Mfirst_p1p L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -30 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 780 30 0 1 {name=l62 lab=first1p}
C {devices/lab_pin.sym} 740 0 0 0 {name=l63 lab=ph1p}
C {devices/lab_pin.sym} 780 0 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 760 160 0 0 {name=Mfirst_n1p L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 130 0 1 {name=l65 lab=first1p}
C {devices/lab_pin.sym} 780 190 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 740 160 0 0 {name=l67 lab=ph1p}
C {devices/lab_pin.sym} 780 160 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 760 320 0 0 {name=Msecond_p1p L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 290 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 780 350 0 1 {name=l70 lab=second1p}
C {devices/lab_pin.sym} 740 320 0 0 {name=l71 lab=first1p}
C {devices/lab_pin.sym} 780 320 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 760 480 0 0 {name=Msecond_n1p L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 450 0 1 {name=l73 lab=second1p}
C {devices/lab_pin.sym} 780 510 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 740 480 0 0 {name=l75 lab=first1p}
C {devices/lab_pin.sym} 780 480 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 760 640 0 0 {name=Mout_p1p L=0.15 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 610 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 780 670 0 1 {name=l78 lab=clk_div}
C {devices/lab_pin.sym} 740 640 0 0 {name=l79 lab=second1p}
C {devices/lab_pin.sym} 780 640 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 760 800 0 0 {name=Mout_n1p L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 770 0 1 {name=l81 lab=clk_div}
C {devices/lab_pin.sym} 780 830 0 1 {name=l82 lab=vss}
C {devices/lab_pin.sym} 740 800 0 0 {name=l83 lab=second1p}
C {devices/lab_pin.sym} 780 800 0 1 {name=l84 lab=vss}
C {devices/capa.sym} 760 960 0 0 {name=Cw_first1p value=1e-15 m=1}
C {devices/lab_pin.sym} 760 930 0 1 {name=l85 lab=first1p}
C {devices/lab_pin.sym} 760 990 0 1 {name=l86 lab=vss}
T {wire load} 720 1005 0 0 0.2 0.2 {}
C {devices/capa.sym} 760 1120 0 0 {name=Cw_second1p value=1e-15 m=1}
C {devices/lab_pin.sym} 760 1090 0 1 {name=l87 lab=second1p}
C {devices/lab_pin.sym} 760 1150 0 1 {name=l88 lab=vss}
T {wire load} 720 1165 0 0 0.2 0.2 {}
C {devices/capa.sym} 760 1280 0 0 {name=Cw_clk_div value=2e-15 m=1}
C {devices/lab_pin.sym} 760 1250 0 1 {name=l89 lab=clk_div}
C {devices/lab_pin.sym} 760 1310 0 1 {name=l90 lab=vss}
T {wire load} 720 1325 0 0 0.2 0.2 {}
T {ph1n, unused} 1100 -140 0 0 0.35 0.35 {}
T {Nothing reads this tap, so it has no output stage.
The first two inverters stay so that this ring
node is loaded like the others.} 1100 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 0 0 0 {name=Mfirst_p1n L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -30 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1160 30 0 1 {name=l92 lab=first1n}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l93 lab=ph1n}
C {devices/lab_pin.sym} 1160 0 0 1 {name=l94 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1140 160 0 0 {name=Mfirst_n1n L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 130 0 1 {name=l95 lab=first1n}
C {devices/lab_pin.sym} 1160 190 0 1 {name=l96 lab=vss}
C {devices/lab_pin.sym} 1120 160 0 0 {name=l97 lab=ph1n}
C {devices/lab_pin.sym} 1160 160 0 1 {name=l98 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1140 320 0 0 {name=Msecond_p1n L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 290 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 1160 350 0 1 {name=l100 lab=second1n}
C {devices/lab_pin.sym} 1120 320 0 0 {name=l101 lab=first1n}
C {devices/lab_pin.sym} 1160 320 0 1 {name=l102 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1140 480 0 0 {name=Msecond_n1n L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 450 0 1 {name=l103 lab=second1n}
C {devices/lab_pin.sym} 1160 510 0 1 {name=l104 lab=vss}
C {devices/lab_pin.sym} 1120 480 0 0 {name=l105 lab=first1n}
C {devices/lab_pin.sym} 1160 480 0 1 {name=l106 lab=vss}
C {devices/capa.sym} 1140 960 0 0 {name=Cw_first1n value=1e-15 m=1}
C {devices/lab_pin.sym} 1140 930 0 1 {name=l115 lab=first1n}
C {devices/lab_pin.sym} 1140 990 0 1 {name=l116 lab=vss}
T {wire load} 1100 1005 0 0 0.2 0.2 {}
C {devices/capa.sym} 1140 1120 0 0 {name=Cw_second1n value=1e-15 m=1}
C {devices/lab_pin.sym} 1140 1090 0 1 {name=l117 lab=second1n}
C {devices/lab_pin.sym} 1140 1150 0 1 {name=l118 lab=vss}
T {wire load} 1100 1165 0 0 0.2 0.2 {}
T {ph2p to q_n} 1480 -140 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 0 0 0 {name=Mfirst_p2p L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 -30 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 1540 30 0 1 {name=l122 lab=first2p}
C {devices/lab_pin.sym} 1500 0 0 0 {name=l123 lab=ph2p}
C {devices/lab_pin.sym} 1540 0 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1520 160 0 0 {name=Mfirst_n2p L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 130 0 1 {name=l125 lab=first2p}
C {devices/lab_pin.sym} 1540 190 0 1 {name=l126 lab=vss}
C {devices/lab_pin.sym} 1500 160 0 0 {name=l127 lab=ph2p}
C {devices/lab_pin.sym} 1540 160 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1520 320 0 0 {name=Msecond_p2p L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 290 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 1540 350 0 1 {name=l130 lab=second2p}
C {devices/lab_pin.sym} 1500 320 0 0 {name=l131 lab=first2p}
C {devices/lab_pin.sym} 1540 320 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1520 480 0 0 {name=Msecond_n2p L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 450 0 1 {name=l133 lab=second2p}
C {devices/lab_pin.sym} 1540 510 0 1 {name=l134 lab=vss}
C {devices/lab_pin.sym} 1500 480 0 0 {name=l135 lab=first2p}
C {devices/lab_pin.sym} 1540 480 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1520 640 0 0 {name=Mout_p2p L=0.15 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 610 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 1540 670 0 1 {name=l138 lab=q_n}
C {devices/lab_pin.sym} 1500 640 0 0 {name=l139 lab=second2p}
C {devices/lab_pin.sym} 1540 640 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1520 800 0 0 {name=Mout_n2p L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 770 0 1 {name=l141 lab=q_n}
C {devices/lab_pin.sym} 1540 830 0 1 {name=l142 lab=vss}
C {devices/lab_pin.sym} 1500 800 0 0 {name=l143 lab=second2p}
C {devices/lab_pin.sym} 1540 800 0 1 {name=l144 lab=vss}
C {devices/capa.sym} 1520 960 0 0 {name=Cw_first2p value=1e-15 m=1}
C {devices/lab_pin.sym} 1520 930 0 1 {name=l145 lab=first2p}
C {devices/lab_pin.sym} 1520 990 0 1 {name=l146 lab=vss}
T {wire load} 1480 1005 0 0 0.2 0.2 {}
C {devices/capa.sym} 1520 1120 0 0 {name=Cw_second2p value=1e-15 m=1}
C {devices/lab_pin.sym} 1520 1090 0 1 {name=l147 lab=second2p}
C {devices/lab_pin.sym} 1520 1150 0 1 {name=l148 lab=vss}
T {wire load} 1480 1165 0 0 0.2 0.2 {}
C {devices/capa.sym} 1520 1280 0 0 {name=Cw_q_n value=2e-15 m=1}
C {devices/lab_pin.sym} 1520 1250 0 1 {name=l149 lab=q_n}
C {devices/lab_pin.sym} 1520 1310 0 1 {name=l150 lab=vss}
T {wire load} 1480 1325 0 0 0.2 0.2 {}
T {ph2n to q_p} 1860 -140 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=Mfirst_p2n L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l152 lab=first2n}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l153 lab=ph2n}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l154 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 160 0 0 {name=Mfirst_n2n L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 130 0 1 {name=l155 lab=first2n}
C {devices/lab_pin.sym} 1920 190 0 1 {name=l156 lab=vss}
C {devices/lab_pin.sym} 1880 160 0 0 {name=l157 lab=ph2n}
C {devices/lab_pin.sym} 1920 160 0 1 {name=l158 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 320 0 0 {name=Msecond_p2n L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 290 0 1 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 1920 350 0 1 {name=l160 lab=second2n}
C {devices/lab_pin.sym} 1880 320 0 0 {name=l161 lab=first2n}
C {devices/lab_pin.sym} 1920 320 0 1 {name=l162 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 480 0 0 {name=Msecond_n2n L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 450 0 1 {name=l163 lab=second2n}
C {devices/lab_pin.sym} 1920 510 0 1 {name=l164 lab=vss}
C {devices/lab_pin.sym} 1880 480 0 0 {name=l165 lab=first2n}
C {devices/lab_pin.sym} 1920 480 0 1 {name=l166 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 640 0 0 {name=Mout_p2n L=0.15 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 610 0 1 {name=l167 lab=vdd}
C {devices/lab_pin.sym} 1920 670 0 1 {name=l168 lab=q_p}
C {devices/lab_pin.sym} 1880 640 0 0 {name=l169 lab=second2n}
C {devices/lab_pin.sym} 1920 640 0 1 {name=l170 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 800 0 0 {name=Mout_n2n L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 770 0 1 {name=l171 lab=q_p}
C {devices/lab_pin.sym} 1920 830 0 1 {name=l172 lab=vss}
C {devices/lab_pin.sym} 1880 800 0 0 {name=l173 lab=second2n}
C {devices/lab_pin.sym} 1920 800 0 1 {name=l174 lab=vss}
C {devices/capa.sym} 1900 960 0 0 {name=Cw_first2n value=1e-15 m=1}
C {devices/lab_pin.sym} 1900 930 0 1 {name=l175 lab=first2n}
C {devices/lab_pin.sym} 1900 990 0 1 {name=l176 lab=vss}
T {wire load} 1860 1005 0 0 0.2 0.2 {}
C {devices/capa.sym} 1900 1120 0 0 {name=Cw_second2n value=1e-15 m=1}
C {devices/lab_pin.sym} 1900 1090 0 1 {name=l177 lab=second2n}
C {devices/lab_pin.sym} 1900 1150 0 1 {name=l178 lab=vss}
T {wire load} 1860 1165 0 0 0.2 0.2 {}
C {devices/capa.sym} 1900 1280 0 0 {name=Cw_q_p value=2e-15 m=1}
C {devices/lab_pin.sym} 1900 1250 0 1 {name=l179 lab=q_p}
C {devices/lab_pin.sym} 1900 1310 0 1 {name=l180 lab=vss}
T {wire load} 1860 1325 0 0 0.2 0.2 {}
T {ph3p, unused} 2240 -140 0 0 0.35 0.35 {}
T {Nothing reads this tap, so it has no output stage.
The first two inverters stay so that this ring
node is loaded like the others.} 2240 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 0 0 0 {name=Mfirst_p3p L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -30 0 1 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 2300 30 0 1 {name=l182 lab=first3p}
C {devices/lab_pin.sym} 2260 0 0 0 {name=l183 lab=ph3p}
C {devices/lab_pin.sym} 2300 0 0 1 {name=l184 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2280 160 0 0 {name=Mfirst_n3p L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 130 0 1 {name=l185 lab=first3p}
C {devices/lab_pin.sym} 2300 190 0 1 {name=l186 lab=vss}
C {devices/lab_pin.sym} 2260 160 0 0 {name=l187 lab=ph3p}
C {devices/lab_pin.sym} 2300 160 0 1 {name=l188 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2280 320 0 0 {name=Msecond_p3p L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 290 0 1 {name=l189 lab=vdd}
C {devices/lab_pin.sym} 2300 350 0 1 {name=l190 lab=second3p}
C {devices/lab_pin.sym} 2260 320 0 0 {name=l191 lab=first3p}
C {devices/lab_pin.sym} 2300 320 0 1 {name=l192 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2280 480 0 0 {name=Msecond_n3p L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 450 0 1 {name=l193 lab=second3p}
C {devices/lab_pin.sym} 2300 510 0 1 {name=l194 lab=vss}
C {devices/lab_pin.sym} 2260 480 0 0 {name=l195 lab=first3p}
C {devices/lab_pin.sym} 2300 480 0 1 {name=l196 lab=vss}
C {devices/capa.sym} 2280 960 0 0 {name=Cw_first3p value=1e-15 m=1}
C {devices/lab_pin.sym} 2280 930 0 1 {name=l205 lab=first3p}
C {devices/lab_pin.sym} 2280 990 0 1 {name=l206 lab=vss}
T {wire load} 2240 1005 0 0 0.2 0.2 {}
C {devices/capa.sym} 2280 1120 0 0 {name=Cw_second3p value=1e-15 m=1}
C {devices/lab_pin.sym} 2280 1090 0 1 {name=l207 lab=second3p}
C {devices/lab_pin.sym} 2280 1150 0 1 {name=l208 lab=vss}
T {wire load} 2240 1165 0 0 0.2 0.2 {}
T {ph3n, unused} 2620 -140 0 0 0.35 0.35 {}
T {Nothing reads this tap, so it has no output stage.
The first two inverters stay so that this ring
node is loaded like the others.} 2620 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2660 0 0 0 {name=Mfirst_p3n L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2680 -30 0 1 {name=l211 lab=vdd}
C {devices/lab_pin.sym} 2680 30 0 1 {name=l212 lab=first3n}
C {devices/lab_pin.sym} 2640 0 0 0 {name=l213 lab=ph3n}
C {devices/lab_pin.sym} 2680 0 0 1 {name=l214 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2660 160 0 0 {name=Mfirst_n3n L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2680 130 0 1 {name=l215 lab=first3n}
C {devices/lab_pin.sym} 2680 190 0 1 {name=l216 lab=vss}
C {devices/lab_pin.sym} 2640 160 0 0 {name=l217 lab=ph3n}
C {devices/lab_pin.sym} 2680 160 0 1 {name=l218 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2660 320 0 0 {name=Msecond_p3n L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2680 290 0 1 {name=l219 lab=vdd}
C {devices/lab_pin.sym} 2680 350 0 1 {name=l220 lab=second3n}
C {devices/lab_pin.sym} 2640 320 0 0 {name=l221 lab=first3n}
C {devices/lab_pin.sym} 2680 320 0 1 {name=l222 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2660 480 0 0 {name=Msecond_n3n L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2680 450 0 1 {name=l223 lab=second3n}
C {devices/lab_pin.sym} 2680 510 0 1 {name=l224 lab=vss}
C {devices/lab_pin.sym} 2640 480 0 0 {name=l225 lab=first3n}
C {devices/lab_pin.sym} 2680 480 0 1 {name=l226 lab=vss}
C {devices/capa.sym} 2660 960 0 0 {name=Cw_first3n value=1e-15 m=1}
C {devices/lab_pin.sym} 2660 930 0 1 {name=l235 lab=first3n}
C {devices/lab_pin.sym} 2660 990 0 1 {name=l236 lab=vss}
T {wire load} 2620 1005 0 0 0.2 0.2 {}
C {devices/capa.sym} 2660 1120 0 0 {name=Cw_second3n value=1e-15 m=1}
C {devices/lab_pin.sym} 2660 1090 0 1 {name=l237 lab=second3n}
C {devices/lab_pin.sym} 2660 1150 0 1 {name=l238 lab=vss}
T {wire load} 2620 1165 0 0 0.2 0.2 {}
