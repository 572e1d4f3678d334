v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p2 lab=clk}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=p0}
C {devices/ipin.sym} -400 160 0 0 {name=p4 lab=mod_in}
C {devices/opin.sym} -400 200 0 0 {name=p5 lab=fo}
T {A: next A = NOR(A, B), as a clocked NAND of nA and nB} -40 -260 0 0 0.25 0.25 {}
T {clock device next to a1, so a1s shares no charge with a1 while clk is high} -40 -230 0 0 0.2 0.2 {}
T {precharge and evaluate 0.84} 300 -160 0 0 0.2 0.2 {}
T {output pull-up 1.26} 500 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=Ma1ck L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l1 sig_type=std_logic lab=a1s}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l2 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l3 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Ma1pa L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l6 sig_type=std_logic lab=a1s}
C {devices/lab_pin.sym} -20 0 0 0 {name=l7 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 20 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=Ma1pb L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 30 0 0 {name=l10 sig_type=std_logic lab=a1s}
C {devices/lab_pin.sym} 80 0 0 0 {name=l11 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 120 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=Ma1na L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l13 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 20 130 0 0 {name=l14 sig_type=std_logic lab=a1m}
C {devices/lab_pin.sym} -20 100 0 0 {name=l15 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 20 100 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=Ma1nb L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l17 sig_type=std_logic lab=a1m}
C {devices/lab_pin.sym} 20 230 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 200 0 0 {name=l19 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 200 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=Ma2pck L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 30 0 0 {name=l22 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 280 0 0 0 {name=l23 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 320 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=Ma2n L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 0 {name=l25 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 320 130 0 0 {name=l26 sig_type=std_logic lab=a2m}
C {devices/lab_pin.sym} 280 100 0 0 {name=l27 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 320 100 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=Ma2ck L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=l29 sig_type=std_logic lab=a2m}
C {devices/lab_pin.sym} 320 230 0 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 200 0 0 {name=l31 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 320 200 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=Ma3p L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 30 0 0 {name=l34 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 480 0 0 0 {name=l35 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 520 0 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=Ma3ck L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 0 {name=l37 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 520 130 0 0 {name=l38 sig_type=std_logic lab=a3m}
C {devices/lab_pin.sym} 480 100 0 0 {name=l39 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 520 100 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=Ma3n L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 0 {name=l41 sig_type=std_logic lab=a3m}
C {devices/lab_pin.sym} 520 230 0 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 200 0 0 {name=l43 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 520 200 0 0 {name=l44 sig_type=std_logic lab=vss}
T {B: next B = A and p0 and mod_in} -40 340 0 0 0.25 0.25 {}
T {three-high stack at 1.0, mod_in nearest the output as it arrives last, clock device next to b1} -40 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=Mb1ck L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l45 sig_type=std_logic lab=b1s}
C {devices/lab_pin.sym} 20 530 0 0 {name=l46 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} -20 500 0 0 {name=l47 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 500 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=Mb1pm L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 630 0 0 {name=l50 sig_type=std_logic lab=b1s}
C {devices/lab_pin.sym} -20 600 0 0 {name=l51 sig_type=std_logic lab=mod_in}
C {devices/lab_pin.sym} 20 600 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 600 0 0 {name=Mb1pp L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 570 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 630 0 0 {name=l54 sig_type=std_logic lab=b1s}
C {devices/lab_pin.sym} 80 600 0 0 {name=l55 sig_type=std_logic lab=p0}
C {devices/lab_pin.sym} 120 600 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=Mb1pa L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 630 0 0 {name=l58 sig_type=std_logic lab=b1s}
C {devices/lab_pin.sym} 180 600 0 0 {name=l59 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 220 600 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=Mb1nm L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 0 {name=l61 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 20 730 0 0 {name=l62 sig_type=std_logic lab=b1m1}
C {devices/lab_pin.sym} -20 700 0 0 {name=l63 sig_type=std_logic lab=mod_in}
C {devices/lab_pin.sym} 20 700 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=Mb1np L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l65 sig_type=std_logic lab=b1m1}
C {devices/lab_pin.sym} 20 830 0 0 {name=l66 sig_type=std_logic lab=b1m2}
C {devices/lab_pin.sym} -20 800 0 0 {name=l67 sig_type=std_logic lab=p0}
C {devices/lab_pin.sym} 20 800 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=Mb1na L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l69 sig_type=std_logic lab=b1m2}
C {devices/lab_pin.sym} 20 930 0 0 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 900 0 0 {name=l71 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 900 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=Mb2pck L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 630 0 0 {name=l74 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 380 600 0 0 {name=l75 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 420 600 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=Mb2n L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 670 0 0 {name=l77 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 420 730 0 0 {name=l78 sig_type=std_logic lab=b2m}
C {devices/lab_pin.sym} 380 700 0 0 {name=l79 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 420 700 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=Mb2ck L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l81 sig_type=std_logic lab=b2m}
C {devices/lab_pin.sym} 420 830 0 0 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 800 0 0 {name=l83 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 420 800 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=Mb3p L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 630 0 0 {name=l86 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 580 600 0 0 {name=l87 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 620 600 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=Mb3ck L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 670 0 0 {name=l89 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 620 730 0 0 {name=l90 sig_type=std_logic lab=b3m}
C {devices/lab_pin.sym} 580 700 0 0 {name=l91 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 620 700 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=Mb3n L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 0 {name=l93 sig_type=std_logic lab=b3m}
C {devices/lab_pin.sym} 620 830 0 0 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 800 0 0 {name=l95 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 620 800 0 0 {name=l96 sig_type=std_logic lab=vss}
T {fo rises on the edge that samples mod_in} 880 -160 0 0 0.25 0.25 {}
T {0.64/1.28 then 1.0/2.0 for the logic clock pin and wire} 880 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=Minvap L=0.15 W=1.28 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 30 0 0 {name=l98 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 880 0 0 0 {name=l99 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 920 0 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=Minvan L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 0 {name=l101 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 920 130 0 0 {name=l102 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 100 0 0 {name=l103 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 920 100 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=Minvfop L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l106 sig_type=std_logic lab=fo}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l107 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=Minvfon L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 70 0 0 {name=l109 sig_type=std_logic lab=fo}
C {devices/lab_pin.sym} 1120 130 0 0 {name=l110 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l111 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l112 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1300 0 0 0 {name=Cwclk value=2f m=1}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l113 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l114 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1400 0 0 0 {name=Cwfo value=2f m=1}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l115 sig_type=std_logic lab=fo}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l116 sig_type=std_logic lab=vss}
T {keepers, 0.42/1, hold each floating node against leakage and coupling} 880 340 0 0 0.25 0.25 {}
T {a2 and b2 while clk is high, na and nb while clk is low} 880 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 500 0 0 {name=Mka2 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 470 0 0 {name=l201 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 530 0 0 {name=l202 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 880 500 0 0 {name=l203 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 920 500 0 0 {name=l204 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 500 0 0 {name=Mkb2 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 470 0 0 {name=l205 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 530 0 0 {name=l206 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 980 500 0 0 {name=l207 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1020 500 0 0 {name=l208 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 500 0 0 {name=Mknap L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 470 0 0 {name=l209 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 530 0 0 {name=l210 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 1080 500 0 0 {name=l211 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1120 500 0 0 {name=l212 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 600 0 0 {name=Mknan L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 570 0 0 {name=l213 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 1120 630 0 0 {name=l214 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l215 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1120 600 0 0 {name=l216 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=Minvbp L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l217 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l218 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l219 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l220 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=Minvbn L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l221 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l222 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l223 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l224 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 500 0 0 {name=Mknbp L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 470 0 0 {name=l225 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 530 0 0 {name=l226 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1280 500 0 0 {name=l227 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1320 500 0 0 {name=l228 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 600 0 0 {name=Mknbn L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 570 0 0 {name=l229 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1320 630 0 0 {name=l230 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l231 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1320 600 0 0 {name=l232 sig_type=std_logic lab=vss}
T {wire loads} 1260 -80 0 0 0.2 0.2 {}
