* gerfalcon-lo top level: leaves, divider logic and estimated wire loads

.include $ROOT/spice/lo_ring_wires.spice

.subckt lo_pll vdd vss ibias ref_in rst_n p4 p3 p2 p1 p0 i_p i_n q_p q_n vctrl

* bias
xbias vdd vss ibias iref_cp ifloor lo_bias

* phase detector and pump
xpfd vdd vss rst_n ref_in fb up upb dn dnb lo_pfd
xcp vdd vss iref_cp up upb dn dnb vctrl dum lo_cp
xlpf vctrl vss lo_lpf

* oscillator and LO buffers
xvco vdd vss vctrl ifloor ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n lo_vco
xring vss ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n lo_ring_wires
xlobuf vdd vss ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n i_p i_n q_p q_n clk_div lo_lobuf

* modulus chain
xpresc vdd vss clk_div p0q mod1 fo lo_presc
xdiv vdd vss fo rst_n p4 p3 p2 p1 p0 mod1 p0q fb lo_divider_ams

* wire loads, estimated at 0.1 fF/um of minimum-width metal 2 to 3
* steering lines, about 60 um each, matched
cw_up up vss 6f
cw_upb upb vss 6f
cw_dn dn vss 6f
cw_dnb dnb vss 6f
* bias lines across the macro, about 300 um
cw_iref iref_cp vss 30f
cw_ifloor ifloor vss 30f
* vctrl from the filter to the pump and VCO, about 200 um
cw_vctrl vctrl vss 20f
* idle branch, inside the pump core
cw_dum dum vss 3f
* prescaler clock, about 100 um
cw_clk clk_div vss 10f
* divider feedback and program lines to the logic, about 150 um
cw_fo fo vss 15f
cw_fb fb vss 15f
cw_mod mod1 vss 15f
cw_p0q p0q vss 15f

.ends lo_pll
