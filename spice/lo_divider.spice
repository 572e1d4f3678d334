* lo_divider logic in ngspice through d_cosim, with its bridges and output inverters

* The deck defines the d_cosim model lo_divider_cosim, because its sim_args
* path needs $ROOT, which is expanded in decks only, and gives it
* delay={logic_delay}. Decks also need .option minbreak=1e-15, or a run can
* stop with "Timestep too small" at an output event.

* output delay of the logic in d_cosim at the corner's supply
.param logic_delay = {vdd < 1.7 ? 770p : vdd > 1.9 ? 230p : 360p}

.subckt lo_divider_ams vdd vss clk rst_n p4 p3 p2 p1 p0 mod1 p0q div_out

* logic input pins and wire
Cclk clk vss 5f

* input bridges
Ain [clk rst_n p4 p3 p2 p1 p0] [dclk drst_n dp4 dp3 dp2 dp1 dp0] lo_divider_in
.model lo_divider_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* logic, outputs inverted
Acore [dclk drst_n dp4 dp3 dp2 dp1 dp0] [dmod1_b dp0q_b ddiv_out_b] null lo_divider_cosim

* output bridges with 50 ps edges
Aout [dmod1_b dp0q_b ddiv_out_b] [mod1_b p0q_b div_out_b] lo_divider_out
.model lo_divider_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=50p t_fall=50p)

* output inverters, about 3 fF of gate and 10 fF of wire each
XMmod1p mod1 mod1_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 mult=1 m=1
XMmod1n mod1 mod1_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 m=1
XMp0qp p0q p0q_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 mult=1 m=1
XMp0qn p0q p0q_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 m=1
XMdivp div_out div_out_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 mult=1 m=1
XMdivn div_out div_out_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 m=1

.ends lo_divider_ams
