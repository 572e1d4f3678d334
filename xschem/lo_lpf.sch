v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Loop filter, 0.3 to 0.7 MHz crossover over the Kvco spread} 0 -300 0 0 0.4 0.4 {}
T {R1 about 1.8k: two 3.6k res_high_po segments in parallel, 1.41 um wide for low noise} 0 -260 0 0 0.25 0.25 {}
T {zero near 130 kHz with C1, zeta at least 0.9 at ff_hot} 0 -235 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 -100 0 0 {name=p1 lab=vctrl}
C {devices/iopin.sym} -200 -60 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -200 -20 0 0 {name=p3 lab=zero}
T {zero is brought out for lo_preset, which charges C1 while rst_n is low} -200 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 -100 0 0 {name=R1A W=1.41 L=14.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -130 0 1 {name=l1 lab=vctrl}
C {devices/lab_pin.sym} 100 -70 0 1 {name=l2 lab=zero}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 20 0 0 {name=R1B W=1.41 L=14.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -10 0 1 {name=l4 lab=vctrl}
C {devices/lab_pin.sym} 100 50 0 1 {name=l5 lab=zero}
C {devices/lab_pin.sym} 80 20 0 0 {name=l6 lab=vss}
T {C1 700 pF: 389 units of 30 x 30 um, top plate on the zero node} 240 -70 0 0 0.25 0.25 {}
T {about 15 x C2, for 45 degrees in the sampled loop at every corner} 240 -45 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 20 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=389 spiceprefix=X}
C {devices/lab_pin.sym} 300 -10 0 1 {name=l7 lab=zero}
C {devices/lab_pin.sym} 300 50 0 1 {name=l8 lab=vss}
T {C2 45 pF: 25 units; a locked cycle's worst pump charge, 100 uA x 0.75 ns, moves vctrl under 2 mV} 500 -170 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -100 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=25 spiceprefix=X}
C {devices/lab_pin.sym} 560 -130 0 1 {name=l9 lab=vctrl}
C {devices/lab_pin.sym} 560 -70 0 1 {name=l10 lab=vss}
T {wire load, estimated: vctrl route to pump and VCO} 700 -170 0 0 0.25 0.25 {}
C {devices/capa.sym} 760 -100 0 0 {name=Cwire value=30f m=1}
C {devices/lab_pin.sym} 760 -130 0 1 {name=l11 lab=vctrl}
C {devices/lab_pin.sym} 760 -70 0 1 {name=l12 lab=vss}
