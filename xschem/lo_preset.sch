v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=ibias}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=rst_n}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=out}
T {Filter preset while rst_n is low} -400 -160 0 0 0.4 0.4 {}
T {A 600 uA source from ibias feeds a scaled replica of the VCO's V-to-I (Mvi with its degeneration),} -400 -120 0 0 0.25 0.25 {}
T {so the preset follows the lock point's threshold and sheet resistance; Rser sets about 1.1 us with the filter.} -400 -95 0 0 0.25 0.25 {}
T {With rst_n high the source and the replica are cut off and out sees only Rser.} -400 -70 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=Mcas_ref L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=pgate}
C {devices/lab_pin.sym} 220 30 0 1 {name=l2 lab=n_ref}
C {devices/lab_pin.sym} 180 0 0 0 {name=l3 lab=ibias}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
T {copy of lo_bias's sink: 10 uA} 260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 150 0 0 {name=Mmir_ref L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 120 0 1 {name=l5 lab=n_ref}
C {devices/lab_pin.sym} 220 180 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 180 150 0 0 {name=l7 lab=ibias}
C {devices/lab_pin.sym} 220 150 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=Mpd L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 620 30 0 1 {name=l10 lab=pgate}
C {devices/lab_pin.sym} 580 0 0 0 {name=l11 lab=pgate}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=vdd}
T {diode, 10 uA} 660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 150 0 0 {name=Mpo L=1 W=4 nf=1 mult=60
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 120 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 620 180 0 1 {name=l14 lab=src}
C {devices/lab_pin.sym} 580 150 0 0 {name=l15 lab=pgate}
C {devices/lab_pin.sym} 620 150 0 1 {name=l16 lab=vdd}
T {60 units, 600 uA: vctrl to 0.8 V in about 2 us} 660 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=Msw L=0.5 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 1 {name=l17 lab=src}
C {devices/lab_pin.sym} 620 330 0 1 {name=l18 lab=p}
C {devices/lab_pin.sym} 580 300 0 0 {name=l19 lab=rst_n}
C {devices/lab_pin.sym} 620 300 0 1 {name=l20 lab=vdd}
T {source switch; L = 0.5 for low leakage when off} 660 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=Mrep L=1 W=3 nf=1 mult=90
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l21 lab=p}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l22 lab=rs}
C {devices/lab_pin.sym} 980 0 0 0 {name=l23 lab=p}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l24 lab=vss}
T {90 units of Mvi (3/1): 6.7 uA each, near Mvi's current at 450 to 500 MHz} 1060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 150 0 0 {name=Rrep W=1.41 L=12.25 model=res_high_po spiceprefix=X mult=22}
C {devices/lab_pin.sym} 1000 120 0 1 {name=l25 lab=rs}
C {devices/lab_pin.sym} 1000 180 0 1 {name=l26 lab=rb}
C {devices/lab_pin.sym} 980 150 0 0 {name=l27 lab=vss}
T {22 quarter-length units of Rdegen, 1/90 of its 11 kOhm} 1060 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=Mbot L=0.15 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l28 lab=rb}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 980 300 0 0 {name=l30 lab=rst}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l31 lab=vss}
T {cuts the replica off with rst_n high, so it draws nothing from the filter} 1060 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 0 0 0 {name=Rser W=1.41 L=4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -30 0 1 {name=l32 lab=p}
C {devices/lab_pin.sym} 1400 30 0 1 {name=l33 lab=out}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l34 lab=vss}
T {940 Ohm: the filter settles with about 1.1 us; 100 ns of reset moves vctrl under 3 mV} 1460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 150 0 0 {name=Minvp L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 120 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1420 180 0 1 {name=l36 lab=rst}
C {devices/lab_pin.sym} 1380 150 0 0 {name=l37 lab=rst_n}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l38 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=Minvn L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l39 lab=rst}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l40 lab=vss}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l41 lab=rst_n}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l42 lab=vss}
T {rst for Mbot} 1460 130 0 0 0.2 0.2 {}
